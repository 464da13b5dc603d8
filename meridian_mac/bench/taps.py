import sys
from dataclasses import dataclass
from pathlib import Path

from meridian_mac.bench.files import MeasureError, bench_main, read_text, read_values
from meridian_mac.bench import readout
from meridian_mac.bench.readout import (
    END_TOLERANCE_NS, MIN_SWING_V, SETTLED, ReadoutError, crossings, rclk_edges, value_at)
from meridian_mac.bench.rf_stimulus import CYCLE_NS, EDGE_NS, clock_points, edge_ns, input_points, source_lines
from meridian_mac.bench.stimulus import value_code
from meridian_mac.design import BITS, RF_BITS, RF_WORDS, tap_values

TRIM_BITS = 3
NIBBLE = RF_BITS // 2
TRIM_WORD = 15
TRIM_VALUE = 0xA5  # trim code 101, with a high nibble that is not zero
CLEAR_WORD = 12  # words 12 to 14 hold zero
PRESET_TRIM = 2 ** TRIM_BITS - 1
# PRESETN is low at edges 0 to 3 and rises just after edge 3, where no trim load is due, since its release
# must not meet the master latch closing on a load
PRESET_EDGES = 4
FIRST_TAP_READ = 4
HOLD_NS = 1.0  # RDATA keeps the old word this long after RCLK rises
VALID_NS = 4.0  # and shows the new word from then on
SAMPLE_NS = CYCLE_NS / 2
COMPARED_TAP = 12
COMPARED_BIT = 3
MEASURE_TOLERANCE_V = 0.01
WAVEFORM = "taps.txt"
COLUMNS = (("time", "v(rclk)") + tuple(f"v(b{bit})" for bit in range(BITS))
           + tuple(f"v(trim{bit})" for bit in range(TRIM_BITS)))
B_COLUMNS = range(BITS)  # of Waveform.bits
TRIM_COLUMNS = range(BITS, BITS + TRIM_BITS)


# SCHEDULE
@dataclass(frozen=True)
class Read:
    word: int
    nsel: int
    tload: int


def tap_codes():
    return [value_code(value) for value in tap_values()]


def memory():
    """The register file's words: the taps two to a word with the even tap in the low nibble, and the trim word."""
    codes = tap_codes()
    words = [0] * RF_WORDS
    for index in range(0, len(codes), 2):
        words[index // 2] = codes[index] | codes[index + 1] << NIBBLE
    words[TRIM_WORD] = TRIM_VALUE
    return words


def reads():
    """Read k of the sequencer, presented for RCLK edge k. Reads 0 and 1 ask for a trim load while PRESETN is
    low, which the preset must override. The last edge repeats the read before it and only loads the last tap."""
    found = [Read(CLEAR_WORD, 0, 1), Read(CLEAR_WORD, 0, 1), Read(CLEAR_WORD, 0, 0), Read(TRIM_WORD, 0, 1)]
    found += [Read(tap // 2, tap % 2, 0) for tap in range(len(tap_values()))]
    return found + [found[-1]]


EDGES = len(reads())
END_NS = edge_ns(EDGES)  # the last edge's cycle is sampled in its middle
TAP_CYCLES = range(FIRST_TAP_READ + 1, EDGES)
TRIM_CYCLES = range(EDGES)
COMPARED_NS = edge_ns(TAP_CYCLES[COMPARED_TAP]) + SAMPLE_NS


def presetn_levels():
    return [int(edge >= PRESET_EDGES) for edge in range(EDGES)]


def nibble(value, select):
    return value >> NIBBLE * select & 2 ** NIBBLE - 1


def expected(schedule=None, presetn=None):
    """(B, TRIM) of a working tapreg in each cycle, from its RCLK edge to the next; B is None in cycle 0.

    At edge k + 1 the tap register loads the nibble of read k that its NSEL picked, and the trim register loads
    RDATA[2:0] where read k had TLOAD. PRESETN low at an edge, or after it in the cycle, sets TRIM to 111.
    """
    schedule = reads() if schedule is None else schedule
    presetn = presetn_levels() if presetn is None else presetn
    words = memory()
    taps, trims = [], []
    tap, trim = None, None
    for cycle in range(len(schedule)):
        if cycle:
            read = schedule[cycle - 1]
            tap = nibble(words[read.word], read.nsel)
            if read.tload:
                trim = words[read.word] & PRESET_TRIM
        if not presetn[cycle] or not presetn[min(cycle + 1, len(schedule) - 1)]:
            trim = PRESET_TRIM
        taps.append(tap)
        trims.append(trim)
    return taps, trims


def check_schedule():
    taps, trims = expected()
    if [taps[cycle] for cycle in TAP_CYCLES] != tap_codes():
        raise ValueError("the tap register does not show the 24 tap codes in order")
    if trims[FIRST_TAP_READ - 1] != PRESET_TRIM or trims[-1] != TRIM_VALUE & PRESET_TRIM:
        raise ValueError("TRIM does not keep the preset up to the trim load and the trim word after it")
    if len(set(trims[cycle] for cycle in TAP_CYCLES)) != 1:
        raise ValueError("TRIM changes while the taps are read")
    if taps[TAP_CYCLES[COMPARED_TAP]] >> COMPARED_BIT & 1 != 1:
        raise ValueError(f"tap {COMPARED_TAP} leaves B{COMPARED_BIT} low, so its measure does not tell a rail")


# STIMULUS
def rdata_points(bit):
    """RDATA bit: the old word until HOLD_NS after each edge, the complement of the new word until VALID_NS,
    then the new word, so a register that samples in between loads a wrong value."""
    words = memory()
    values = [words[read.word] for read in reads()]
    level = values[0] >> bit & 1
    points = [(0.0, level)]
    for index, value in enumerate(values):
        edge = edge_ns(index)
        for start, new in ((edge + HOLD_NS, ~value >> bit & 1), (edge + VALID_NS - EDGE_NS, value >> bit & 1)):
            if new != level:
                points += [(start, level), (start + EDGE_NS, new)]
                level = new
    return points + [(END_NS, level)]


def stimulus():
    check_schedule()
    edges = [edge_ns(index) for index in range(EDGES)]
    schedule = reads()
    lines = ["* MEASURE", f".csparam b3_mid_at = {round(COMPARED_NS, 6):g}e-9", "", "* CLOCK"]
    lines += source_lines("rclk", clock_points(edges, END_NS))

    lines += ["", "* SEQUENCER"]
    lines += source_lines("nsel", input_points([read.nsel for read in schedule], edges, END_NS))
    lines += source_lines("tload", input_points([read.tload for read in schedule], edges, END_NS))
    lines += source_lines("presetn", input_points(presetn_levels(), edges, END_NS))

    lines += ["", "* REGISTER FILE"]
    for bit in range(RF_BITS):
        lines += source_lines(f"rdata{bit}", rdata_points(bit))
    return lines


# WAVEFORM
def parse_waveform(text):
    """RCLK, then B0 to B3 and TRIM0 to TRIM2 in bits, from the file that tapreg_taps writes."""
    return readout.parse_waveform(text, COLUMNS)


def read_waveform(path):
    return parse_waveform(read_text(path, ReadoutError, named=True))


def read_measure(path):
    return read_values(read_text(path, MeasureError, named=True), ["b3_mid"])["b3_mid"]


# READOUT
@dataclass(frozen=True)
class Clock:
    edges: list  # RCLK rising at 50 %, ns
    level: float  # mid-rail
    low: float
    high: float
    stop: float = END_NS  # the run's end, which closes the last cycle

    @property
    def settled(self):
        return SETTLED * (self.high - self.low)

    def sample(self, cycle):
        return self.edges[cycle] + SAMPLE_NS

    def end(self, cycle):
        return self.edges[cycle + 1] if cycle + 1 < len(self.edges) else self.stop


def clock(wave, edges=None, stop=END_NS):
    """RCLK's edges and rails; edges and stop default to tapreg_taps' schedule."""
    edges = [edge_ns(index) for index in range(EDGES)] if edges is None else edges
    low, high = min(wave.rclk), max(wave.rclk)
    if high - low < MIN_SWING_V:
        raise ReadoutError(f"RCLK swings {high - low:.3g} V only")
    if wave.times[-1] < stop - END_TOLERANCE_NS:
        raise ReadoutError(f"the waveform ends at {wave.times[-1]:.4g} ns, before the schedule ends at {stop:g} ns")
    level = (low + high) / 2
    return Clock(rclk_edges(wave, level, edges), level, low, high, stop)


def wrong_bits(wave, timing, columns, value, cycle):
    """The bits of value, one for each column, that lie outside the settled band of their rail at the cycle's
    sample, or cross mid-rail between the sample and the next edge."""
    time = timing.sample(cycle)
    bad = 0
    for bit, column in enumerate(columns):
        volts = wave.bits[column]
        rail = timing.high if value >> bit & 1 else timing.low
        late = [point for point, _ in crossings(wave.times, volts, timing.level) if time < point < timing.end(cycle)]
        if abs(value_at(wave.times, volts, time) - rail) > timing.settled or late:
            bad |= 1 << bit
    return bad


def sample_errors(wave, timing, outputs=None, tap_cycles=TAP_CYCLES, trim_cycles=TRIM_CYCLES):
    """tap_errors and trim_errors, and a line for every sub-interval with a wrong B or TRIM. outputs is
    (B, TRIM) of each cycle as expected() gives them, and tap_cycles holds the taps in order."""
    taps, trims = expected() if outputs is None else outputs
    wrong = []
    tap_errors = 0
    for cycle in tap_cycles:
        if bad := wrong_bits(wave, timing, B_COLUMNS, taps[cycle], cycle):
            tap_errors += 1
            wrong.append(f"cycle {cycle}, tap {cycle - tap_cycles[0]}: B bits {bad:#x} wrong against {taps[cycle]:#x}")
    trim_errors = 0
    for cycle in trim_cycles:
        if bad := wrong_bits(wave, timing, TRIM_COLUMNS, trims[cycle], cycle):
            trim_errors += 1
            wrong.append(f"cycle {cycle}: TRIM bits {bad:#x} wrong against {trims[cycle]:#05b}")
    return {"tap_errors": tap_errors, "trim_errors": trim_errors}, wrong


def check_measure(wave, b3_mid):
    own = value_at(wave.times, wave.bits[B_COLUMNS[COMPARED_BIT]], COMPARED_NS)
    if abs(own - b3_mid) > MEASURE_TOLERANCE_V:
        raise ReadoutError(f"the deck measures B{COMPARED_BIT} at {b3_mid:.4f} V at {COMPARED_NS:g} ns "
                           f"and the waveform gives {own:.4f} V")


def delays(wave, timing, cycles=range(2, EDGES)):
    """The largest delay of each B bit and the largest spread of the bits that one RCLK edge moves, over the
    edges that cycles names.

    A bit moves at an edge where it crosses mid-rail between the edge and the sample, and its last crossing
    there times the change. Edge 1 is left out, since B is unknown before it.
    """
    found = [[] for _ in B_COLUMNS]
    spreads = []
    for cycle in cycles:
        moved = []
        for bit, column in enumerate(B_COLUMNS):
            passes = [time for time, _ in crossings(wave.times, wave.bits[column], timing.level)
                      if timing.edges[cycle] <= time <= timing.sample(cycle)]
            if passes:
                found[bit].append(passes[-1] - timing.edges[cycle])
                moved.append(found[bit][-1])
        if len(moved) > 1:
            spreads.append(max(moved) - min(moved))
    for bit, times in enumerate(found):
        if not times:
            raise ReadoutError(f"B{bit} never changes between an RCLK edge and the middle of its cycle")
    if not spreads:
        raise ReadoutError("no RCLK edge moves two bits of B")
    figures = {f"b{bit}_delay_ns": max(times) for bit, times in enumerate(found)}
    return figures | {"b_skew_ps": max(spreads) * 1000}


def judge(wave, b3_mid, report=None):
    """Figures of a run. Each line of the wrong sub-intervals goes to report before a later check can fail."""
    timing = clock(wave)
    found, wrong = sample_errors(wave, timing)
    for line in wrong if report else []:
        report(line)
    check_measure(wave, b3_mid)
    return found | delays(wave, timing)


# POST STEP
def figures(folder):
    folder = Path(folder)
    measured = read_measure(folder / "run.log")
    return judge(read_waveform(folder / WAVEFORM), measured, lambda line: print(line, file=sys.stderr))


def main(argv=None):
    return bench_main(argv, "taps", "tapreg_taps", f"* {EDGES} RCLK edges of {CYCLE_NS} ns, {END_NS:g} ns in all.",
                      stimulus, figures, (ReadoutError, MeasureError), "tap and trim errors of a run")


if __name__ == "__main__":
    sys.exit(main())
