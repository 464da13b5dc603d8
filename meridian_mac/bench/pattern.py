import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from meridian_mac.bench import rf_stimulus
from meridian_mac.bench.files import post
from meridian_mac.bench.readout import (
    MIN_SWING_V, SETTLED, ReadoutError, crossings, rclk_edges, read_waveform, value_at)
from meridian_mac.bench.rf_stimulus import CYCLE_NS, bit_levels, clock_points, edge_ns, input_points, source_lines
from meridian_mac.design import RF_ADDRESS_BITS, RF_BITS, RF_WORDS

NIBBLE = RF_BITS // 2
ALL_ONES = 2 ** RF_BITS - 1
LOOK_BACK = 2  # the first pass reads each word this many cycles after its write
FIRST_READ = LOOK_BACK
CYCLES = 3 * RF_WORDS + LOOK_BACK
END_NS = edge_ns(CYCLES) + 0.5  # just after the RCLK edge that samples the last read
COMPARED_WORD = 6  # read in both rf_pattern and rf_read
TIMING_TOLERANCE_NS = 0.1


def pattern_value(word):
    """The word's address in the low nibble and the address plus one in the high nibble."""
    return word % 2 ** NIBBLE | (word + 1) % 2 ** NIBBLE << NIBBLE


# SCHEDULE
@dataclass(frozen=True)
class Cycle:
    write: tuple = None  # (word, value) on the write port
    enabled: bool = False  # WE; with WE low the write port shows a write that must not happen
    read: int = None  # word on RADDR


def cycles():
    """Write ascending in cycles 0 to 15, read back the word written two cycles before in 2 to 16, read descending
    in 17 to 32, write the complements descending in 18 to 33 and read ascending in 34 to 49.

    A cycle without a write shows the word read in the next cycle on the write port, with every bit flipped from
    what that word holds, so a write that WE does not stop is read back wrong. A cycle between the first and the
    last read that has no read of its own reads the highest word that it does not write.
    """
    writes, reads = [None] * CYCLES, [None] * CYCLES
    for word in range(RF_WORDS):
        writes[word] = (word, pattern_value(word))
        if word < RF_WORDS - 1:
            reads[word + LOOK_BACK] = word
        reads[2 * RF_WORDS + LOOK_BACK - 2 - word] = word
        writes[2 * RF_WORDS + LOOK_BACK - 1 - word] = (word, pattern_value(word) ^ ALL_ONES)
        reads[2 * RF_WORDS + LOOK_BACK + word] = word
    for index in range(FIRST_READ, CYCLES):
        if reads[index] is None:
            reads[index] = max(word for word in range(RF_WORDS) if writes[index] is None or writes[index][0] != word)
    held = run([Cycle(write, True, read) for write, read in zip(writes, reads)])
    found = []
    for index, (write, read) in enumerate(zip(writes, reads)):
        following = reads[index + 1] if index + 1 < CYCLES else None
        if write is not None:
            found.append(Cycle(write, True, read))
        elif following is None:
            found.append(Cycle(found[-1].write, False, read))
        else:
            found.append(Cycle((following, held[index + 1] ^ ALL_ONES), False, read))
    return found


def run(schedule, alias=None, enable_ignored=False):
    """The word returned by each cycle's read (None where no read) for a register file in which a write to word
    alias[0] also writes word alias[1].

    A read returns None as well where its word was never written, or is written in the same cycle, whose data is
    undefined.
    """
    memory = [None] * RF_WORDS
    found = []
    for cycle in schedule:
        written = {}
        if cycle.write is not None and (cycle.enabled or enable_ignored):
            word, value = cycle.write
            written[word] = value
            if alias is not None and alias[0] == word:
                written[alias[1]] = value
        if cycle.read is None or cycle.read in written:
            found.append(None)
        else:
            found.append(memory[cycle.read])
        for word, value in written.items():
            memory[word] = value
    return found


def caught(schedule, **fault):
    """Whether some read returns a defined word that differs from the clean register file's."""
    return any(None not in (clean, faulty) and clean != faulty
               for clean, faulty in zip(run(schedule), run(schedule, **fault)))


def missed_pairs(schedule):
    """The ordered pairs (j, n) for which a write to word j that also writes word n goes unseen."""
    return [(word, other) for word in range(RF_WORDS) for other in range(RF_WORDS)
            if other != word and not caught(schedule, alias=(word, other))]


def check_schedule(schedule):
    expected = run(schedule)
    for index, cycle in enumerate(schedule):
        if cycle.read is not None and expected[index] is None:
            raise ValueError(f"cycle {index} reads word {cycle.read}, which is unwritten or written in that cycle")
        if cycle.write is None:
            raise ValueError(f"cycle {index} shows nothing on the write port")
        word, value = cycle.write
        if not (0 <= word < RF_WORDS and 0 <= value <= ALL_ONES):
            raise ValueError(f"cycle {index}: word {word} or value {value:#x} is out of range")
    if missed := missed_pairs(schedule):
        raise ValueError(f"{len(missed)} aliased writes go unseen, the first a write to {missed[0][0]} "
                         f"that also reaches {missed[0][1]}")
    if not caught(schedule, enable_ignored=True):
        raise ValueError("a write port that ignores WE goes unseen")


# STIMULUS
def read_edges():
    """RCLK rises in every cycle from the first read on, and once more to sample the last read."""
    return [edge_ns(index) for index in range(FIRST_READ, CYCLES + 1)]


def stimulus():
    schedule = cycles()
    check_schedule(schedule)
    write_edges = [edge_ns(index) for index in range(CYCLES)]
    lines = ["* CLOCKS"]
    lines += source_lines("wclk", clock_points(write_edges, END_NS))
    lines += source_lines("rclk", clock_points(read_edges(), END_NS))

    lines += ["", "* WRITE PORT"]
    lines += source_lines("we", input_points([int(cycle.enabled) for cycle in schedule], write_edges, END_NS))
    words = [cycle.write[0] for cycle in schedule]
    values = [cycle.write[1] for cycle in schedule]
    for bit in range(RF_ADDRESS_BITS):
        lines += source_lines(f"waddr{bit}", input_points(bit_levels(words, bit), write_edges, END_NS))
    for bit in range(RF_BITS):
        lines += source_lines(f"wdata{bit}", input_points(bit_levels(values, bit), write_edges, END_NS))

    lines += ["", "* READ PORT"]
    addresses = [cycle.read for cycle in schedule[FIRST_READ:]]
    addresses.append(addresses[-1])
    for bit in range(RF_ADDRESS_BITS):
        lines += source_lines(f"raddr{bit}", input_points(bit_levels(addresses, bit), read_edges(), END_NS))
    return lines


# READOUT
def sampled_reads(wave):
    """(cycle, word, expected value, volts of each bit) of every read, sampled at the next RCLK edge, where the tap
    register loads it."""
    schedule = cycles()
    expected = run(schedule)
    low, high = min(wave.rclk), max(wave.rclk)
    if high - low < MIN_SWING_V:
        raise ReadoutError(f"RCLK swings {high - low:.3g} V only")
    edges = rclk_edges(wave, (low + high) / 2, read_edges())
    found = []
    for index, cycle in enumerate(schedule):
        if cycle.read is None:
            continue
        time = edges[index + 1 - FIRST_READ]
        found.append((index, cycle.read, expected[index], [value_at(wave.times, volts, time) for volts in wave.bits]))
    return found, low, high


def bit_errors(wave):
    """Bits that are not settled at their right rail where they are sampled, the least distance of a sampled bit
    from mid-rail on its right side (negative on the wrong side), and the reads with a wrong bit."""
    reads, low, high = sampled_reads(wave)
    level, settled = (low + high) / 2, SETTLED * (high - low)
    errors, margin, wrong = 0, math.inf, []
    for index, word, value, volts in reads:
        bad = 0
        for bit, volt in enumerate(volts):
            want = value >> bit & 1
            margin = min(margin, volt - level if want else level - volt)
            if abs(volt - (high if want else low)) > settled:
                bad |= 1 << bit
        errors += bin(bad).count("1")
        if bad:
            wrong.append(f"cycle {index}, word {word}: bits {bad:#04x} wrong against {value:#04x}")
    return {"bit_errors": errors, "margin_v": margin, "reads": len(reads)}, wrong


# SECOND SIMULATION
def column_edges(wave, edge, level):
    """The last crossing of each RDATA bit in the cycle after an RCLK edge, as (ns after the edge, rising), or None."""
    found = []
    for volts in wave.bits:
        passes = [(time - edge, up) for time, up in crossings(wave.times, volts, level) if edge <= time < edge + CYCLE_NS]
        found.append(passes[-1] if passes else None)
    return found


def moves(previous, value):
    return [(value >> bit & 1 == 1) if (previous ^ value) >> bit & 1 else None for bit in range(RF_BITS)]


def compare(pattern_wave, read_wave, word=COMPARED_WORD):
    """The read of word in the descending pass of rf_pattern against its read in rf_read, column by column.

    Gives rows of (bit, rf_pattern crossing, rf_read crossing) and the faults found: a column that does not move
    the way the word read asks, and one whose crossing differs by more than TIMING_TOLERANCE_NS between the runs
    where both move it the same way.
    """
    schedule, expected = cycles(), run(cycles())
    cycle = 2 * RF_WORDS + LOOK_BACK - 2 - word
    if schedule[cycle].read != word or schedule[cycle - 1].read is None:
        raise ValueError(f"cycle {cycle} is not a read of word {word} after another read")
    low, high = min(pattern_wave.rclk), max(pattern_wave.rclk)
    pattern_edge = rclk_edges(pattern_wave, (low + high) / 2, read_edges())[cycle - FIRST_READ]
    pattern_found = column_edges(pattern_wave, pattern_edge, (low + high) / 2)

    low, high = min(read_wave.rclk), max(read_wave.rclk)
    reads = rf_stimulus.reads()
    index = next((index for index, read in enumerate(reads) if read.word == word and read.judged), None)
    if index is None:
        raise ValueError(f"rf_read has no judged read of word {word}")
    read_edge = rclk_edges(read_wave, (low + high) / 2, [read.edge_ns for read in reads])[index]
    read_found = column_edges(read_wave, read_edge, (low + high) / 2)

    faults = []
    wanted = (moves(expected[cycle - 1], expected[cycle]), moves(reads[index].previous, reads[index].value))
    for name, found, want in zip(("rf_pattern", "rf_read"), (pattern_found, read_found), wanted):
        for bit in range(RF_BITS):
            if (found[bit] and found[bit][1]) != want[bit]:
                faults.append(f"{name}: RDATA{bit} does not move as the read of word {word} asks")
    for bit in range(RF_BITS):
        both = pattern_found[bit], read_found[bit]
        if all(both) and both[0][1] == both[1][1] and abs(both[0][0] - both[1][0]) > TIMING_TOLERANCE_NS:
            faults.append(f"RDATA{bit} crosses {both[0][0]:.3f} ns after RCLK in rf_pattern "
                          f"and {both[1][0]:.3f} ns in rf_read")
    return list(zip(range(RF_BITS), pattern_found, read_found)), faults


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meridian_mac.bench.pattern")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("stimulus", help="write the include of rf_pattern").add_argument("path")
    commands.add_parser("figures", help="bit errors of a run").add_argument("folder", help="the run's folder")
    second = commands.add_parser("compare", help=f"the read of word {COMPARED_WORD} against rf_read's")
    second.add_argument("pattern_folder")
    second.add_argument("read_folder")
    args = parser.parse_args(argv)
    if args.command == "stimulus":
        header = [
            "* Written by python3 -m meridian_mac.bench.pattern stimulus; the schedule is in meridian_mac/bench/pattern.py.",
            f"* {CYCLES} cycles of writes and reads, {END_NS:g} ns in all.",
        ]
        Path(args.path).write_text("\n".join(header + stimulus()) + "\n")
        return 0
    if args.command == "compare":
        try:
            rows, faults = compare(read_waveform(Path(args.pattern_folder) / "rdata.txt"),
                                   read_waveform(Path(args.read_folder) / "rdata.txt"))
        except (ReadoutError, ValueError) as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        shown = lambda edge: f"{edge[0]:.3f} ns {'rising' if edge[1] else 'falling'}" if edge else "no crossing"
        for bit, pattern_edge, read_edge in rows:
            print(f"RDATA{bit}: rf_pattern {shown(pattern_edge)}, rf_read {shown(read_edge)}")
        for fault in faults:
            print(fault, file=sys.stderr)
        print(f"faults = {len(faults)}")
        return 1 if faults else 0

    def figures():
        found, wrong = bit_errors(read_waveform(Path(args.folder) / "rdata.txt"))
        for line in wrong:
            print(line, file=sys.stderr)
        return found

    return post(figures, ReadoutError)


if __name__ == "__main__":
    sys.exit(main())
