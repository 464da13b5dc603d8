import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from meridian_mac.design import RF_ADDRESS_BITS, RF_BITS

CYCLE_NS = 6.25
HIGH_NS = 4.5
FIRST_EDGE_NS = 1.75  # the first cycle keeps its low phase, like every other
INPUT_DELAY_NS = 0.2  # from a clock's rising edge to its inputs, both at 50 %
EDGE_NS = 0.1  # 0 to 100 % of every clock and input edge

# RF_READ
# (word, value) in the order they are read. Each is written one cycle before its read, with WCLK and RCLK
# in phase, so a write overlaps the read of the word before it. The first read only sets a known previous
# word. Rows 0 and 15 are both read, and the address changes in every bit three times.
READS = ((9, 0xAA), (6, 0x55), (15, 0xAA), (0, 0x00), (10, 0x00), (5, 0xFF), (12, 0xFF))
LAST_RADDR = 0  # after the last read edge, a word of another value, so that RADDR must be held
LAST_WRITE = (3, 0x00)  # after the last write edge, a write that never gets a clock


@dataclass(frozen=True)
class Read:
    edge_ns: float  # RCLK at 50 %
    word: int
    value: int
    previous: int  # the value that RDATA holds before this edge, or -1 if unknown
    judged: bool


def edge_ns(cycle):
    return FIRST_EDGE_NS + cycle * CYCLE_NS


def reads():
    found = []
    for index, (word, value) in enumerate(READS):
        previous = READS[index - 1][1] if index else -1
        found.append(Read(edge_ns(index + 1), word, value, previous, judged=index > 0))
    return found


def end_ns():
    return edge_ns(len(READS) + 1)


def check_schedule():
    words = [word for word, _ in READS]
    if len(set(words)) != len(words):
        raise ValueError("every read must have a word of its own")
    if LAST_WRITE[0] in words:
        raise ValueError(f"the write after the last edge must name a word that is not read, not {LAST_WRITE[0]}")
    if dict(READS).get(LAST_RADDR, READS[-1][1]) == READS[-1][1]:
        raise ValueError(f"RADDR after the last read must name a word read earlier with another value, not {LAST_RADDR}")
    for word, value in READS + (LAST_WRITE,):
        if not (0 <= word < 2 ** RF_ADDRESS_BITS and 0 <= value < 2 ** RF_BITS):
            raise ValueError(f"word {word} or value {value:#x} is out of range")


# PWL SOURCES
def clock_points(edges, end):
    points = [(0.0, 0)]
    for edge in edges:
        for centre, level in ((edge, 1), (edge + HIGH_NS, 0)):
            points += [(centre - EDGE_NS / 2, 1 - level), (centre + EDGE_NS / 2, level)]
    kept = [point for point in points if point[0] < end]
    return kept + [(end, kept[-1][1])]


def input_points(levels, edges, end):
    """A level for each clock edge, set before it, changing INPUT_DELAY_NS after the edge before."""
    points = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            centre = edges[index - 1] + INPUT_DELAY_NS
            points += [(centre - EDGE_NS / 2, levels[index - 1]), (centre + EDGE_NS / 2, levels[index])]
    return points + [(end, levels[-1])]


def source_lines(node, points):
    words = [f"{round(time, 6):g}n {'{vdd}' if level else '0'}" for time, level in points]
    lines = [f"v{node} {node} 0 pwl("]
    for start in range(0, len(words), 6):
        lines.append("+ " + " ".join(words[start:start + 6]))
    lines[-1] += ")"
    return lines


def bit_levels(values, bit):
    return [value >> bit & 1 for value in values]


def stimulus():
    check_schedule()
    write_edges = [edge_ns(cycle) for cycle in range(len(READS))]
    read_edges = [read.edge_ns for read in reads()]
    lines = ["* CLOCKS"]
    lines += source_lines("wclk", clock_points(write_edges, end_ns()))
    lines += source_lines("rclk", clock_points(read_edges, end_ns()))

    lines += ["", "* WRITE PORT", "vwe we 0 {vdd}"]
    writes = list(READS) + [LAST_WRITE]
    for bit in range(RF_ADDRESS_BITS):
        lines += source_lines(f"waddr{bit}", input_points(bit_levels([word for word, _ in writes], bit), write_edges, end_ns()))
    for bit in range(RF_BITS):
        lines += source_lines(f"wdata{bit}", input_points(bit_levels([value for _, value in writes], bit), write_edges, end_ns()))

    lines += ["", "* READ PORT"]
    addresses = [word for word, _ in READS] + [LAST_RADDR]
    for bit in range(RF_ADDRESS_BITS):
        lines += source_lines(f"raddr{bit}", input_points(bit_levels(addresses, bit), read_edges, end_ns()))
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meridian_mac.bench.rf_stimulus")
    parser.add_argument("path", help="the include file to write")
    args = parser.parse_args(argv)
    header = [
        "* Written by python3 -m meridian_mac.bench.rf_stimulus; the schedule is in meridian_mac/bench/rf_stimulus.py.",
        f"* {len(READS)} writes and {len(READS)} reads in cycles of {CYCLE_NS} ns, {end_ns():g} ns in all.",
    ]
    Path(args.path).write_text("\n".join(header + stimulus()) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
