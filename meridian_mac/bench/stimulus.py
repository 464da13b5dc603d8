import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

from meridian_mac.design import BITS, SUB_INTERVALS, code_value, tap_values

SUB_INTERVAL_NS = 6.25
EDGE_NS = 0.1
TIME_STEP_NS = 0.25  # largest step of the transient

# MAC_INL
# Tap values in the order they are integrated: high and low alternate, so each value follows a
# different one and a reset that leaves part of the last charge shows as INL.
INL_VALUES = (13, -2, 12, -1, 11, 0, 10, 1, 9, 2, 8, 3, 7, 4, 6, 5)
INL_SUB_INTERVALS = 2  # integration after each reset
STATIC_SUB_INTERVALS = 3  # each static code of the dynamic case; the last one is the settled step
DYNAMIC_VALUES = (5, 6)
DYNAMIC_SUB_INTERVALS = 8
FIRST_RESET_SUB_INTERVALS = 2  # clears the outputs from wherever the operating point left them


def value_code(value):
    codes = [code for code in range(2 ** BITS) if code_value(code) == value]
    if len(codes) != 1:
        raise ValueError(f"tap value {value} has {len(codes)} codes")
    return codes[0]


@dataclass
class Schedule:
    """(RST, code) of every sub-interval, and the boundaries at which the output is read.

    Boundary b is the start of sub-interval b. The first sub-interval has code 13 and RST low,
    the state of the trim search at the operating point.
    """

    steps: list = field(default_factory=lambda: [(0, value_code(13))])
    reads: dict = field(default_factory=dict)

    def reset(self, count=1):
        self.steps += [(1, value_code(0))] * count

    def hold(self, value, count):
        """Integrate one value for count sub-intervals; the first and last boundary of the run."""
        start = len(self.steps)
        self.steps += [(0, value_code(value))] * count
        return start, len(self.steps)

    @property
    def boundaries(self):
        return len(self.steps) + 1


def inl_schedule():
    schedule = Schedule()
    schedule.reset(FIRST_RESET_SUB_INTERVALS)
    schedule.reads["inl"] = []
    for value in INL_VALUES:
        schedule.reads["inl"].append((value, *schedule.hold(value, INL_SUB_INTERVALS)))
        schedule.reset()
    schedule.reads["static"] = {}
    for value in DYNAMIC_VALUES:
        _, end = schedule.hold(value, STATIC_SUB_INTERVALS)
        schedule.reads["static"][value] = (end - 1, end)
        schedule.reset()
    schedule.reads["dynamic"] = []
    for index in range(DYNAMIC_SUB_INTERVALS):
        value = DYNAMIC_VALUES[index % len(DYNAMIC_VALUES)]
        start, end = schedule.hold(value, 1)
        if index:  # the first follows the reset, not the other code
            schedule.reads["dynamic"].append((value, start, end))
    return schedule


def window_schedule():
    """A window with every bit parked, a window of the tap vector, and the reset that starts the next.

    Each window begins with its reset, in the sub-interval of tap 0.
    """
    schedule = Schedule()
    schedule.reset(FIRST_RESET_SUB_INTERVALS)
    schedule.reset()
    _, schedule.reads["parked"] = schedule.hold(0, SUB_INTERVALS - 1)
    schedule.reset()
    taps = tap_values()
    if taps[0] != 0:
        raise ValueError("tap 0 must be 0, since its sub-interval holds the reset")
    for tap in taps[1:]:
        schedule.hold(tap, 1)
    schedule.reads["window"] = len(schedule.steps)
    schedule.reset()
    schedule.reads["residue"] = len(schedule.steps)
    return schedule


# PWL SOURCES
def pwl(levels):
    """Points of a PWL source that holds each level for a sub-interval and moves at its start."""
    points = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            start = index * SUB_INTERVAL_NS
            points += [(start, levels[index - 1]), (start + EDGE_NS, levels[index])]
    points.append((len(levels) * SUB_INTERVAL_NS, levels[-1]))
    return points


def source_lines(name, node, levels):
    words = [f"{time:g}n {'{vdd}' if level else '0'}" for time, level in pwl(levels)]
    lines = [f"{name} {node} 0 pwl("]
    for start in range(0, len(words), 6):
        lines.append("+ " + " ".join(words[start:start + 6]))
    lines[-1] += ")"
    return lines


def stimulus(schedule, step_ns=TIME_STEP_NS):
    steps = schedule.steps
    lines = [f".tran {step_ns:g}n {len(steps) * SUB_INTERVAL_NS:g}n"]
    lines += source_lines("vrst", "rst", [rst for rst, _ in steps])
    for bit in range(BITS):
        lines += source_lines(f"vb{bit}", f"b{bit}", [code >> bit & 1 for _, code in steps])
    return lines


SCHEDULES = {"mac_inl": inl_schedule, "mac_window": window_schedule}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meridian_mac.bench.stimulus")
    parser.add_argument("bench", choices=sorted(SCHEDULES))
    parser.add_argument("path", help="the include file to write")
    parser.add_argument("--step", type=float, default=TIME_STEP_NS, help="largest step of the transient in ns")
    args = parser.parse_args(argv)
    schedule = SCHEDULES[args.bench]()
    options = "" if args.step == TIME_STEP_NS else f" --step {args.step:g}"
    header = [
        f"* Written by python3 -m meridian_mac.bench.stimulus {args.bench}{options}; the schedule is in meridian_mac/bench/stimulus.py.",
        f"* {len(schedule.steps)} sub-intervals of {SUB_INTERVAL_NS} ns: the run, RST and B[3:0].",
    ]
    Path(args.path).write_text("\n".join(header + stimulus(schedule, args.step)) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
