import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from meridian_mac.design import RF_BITS  # noqa: E402
from meridian_mac.bench.setup_hold import COARSE_PS, FINE_PS, OFFSET_RANGE_PS, SWEEPS  # noqa: E402

HERE = Path(__file__).resolve().parent
START_PS = 300
CHATTER = [
    "Reset re-loads circuit * run at tt, 1.4 v, 27 c",
    "",
    "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
    "Using KLU as Direct Linear Solver",
    "No. of Data Rows : 213",
]

# least passing offset of every bit, in ps; the search of complete.txt starts below the boundary of
# raddr_setup and we_hold, so these two step up
LIMITS_PS = {
    "raddr_setup": 440, "raddr_hold": 120, "we_setup": 260, "we_hold": 320,
    "waddr_setup": 180, "waddr_hold": -60, "wdata_setup": 200, "wdata_hold": 40,
}


# SEARCH
def search(start, limits):
    """(offset, wrong counts) in the order that the bench's search runs them, for bits that fail below
    their own least passing offset."""
    low, high = OFFSET_RANGE_PS
    offset, phase, first, found = start, 1, None, []
    while phase:
        wrong = tuple(int(offset < limits[bit]) for bit in range(RF_BITS))
        passed = not any(wrong)
        found.append((offset, wrong))
        if first is None:
            first, direction = passed, -1 if passed else 1
        if phase == 1:
            if passed == first:
                offset += direction * COARSE_PS
                phase = 0 if offset < low or offset > high else 1
            else:
                phase, pass_side = 2, offset + (0 if passed else COARSE_PS)
                fail_side, offset = pass_side - COARSE_PS, pass_side - FINE_PS
        else:
            offset -= FINE_PS
            phase = 0 if not passed or offset <= fail_side else 2
    return found


def sweep_lines(name, limits, start=START_PS):
    lines = []
    for offset, wrong in search(start, limits):
        verdict = "fail" if any(wrong) else "pass"
        lines += CHATTER + [f"sweep {name} {offset} {verdict} {' '.join(map(str, wrong))}"]
    return lines


def log(limits=None, skip=(), replace=None):
    """A run.log of the bench, every bit of a sweep failing below the same offset unless limits gives
    one for each bit; replace maps a line to the line written in its place."""
    lines = ["* Written by python3 tests/cases/setup_hold/generate.py, in the form of the bench's run.log.",
             "Note: Compatibility modes selected: hs a", "Circuit: * run at tt, 1.4 v, 27 c"]
    for name in SWEEPS:
        if name in skip:
            continue
        bits = (limits or {}).get(name, [LIMITS_PS[name]] * RF_BITS)
        lines += sweep_lines(name, bits)
    lines = [(replace or {}).get(line, line) for line in lines]
    return "\n".join(lines + ["Note: Simulation executed from .control section", ""])


def cases():
    worst_first = [120] * RF_BITS
    worst_first[1], worst_first[6] = 180, 130
    worst_last = [120] * RF_BITS
    worst_last[1], worst_last[6] = 130, 180
    return {
        "complete.txt": log(),
        "past_safe_end.txt": log({"we_setup": [1600] * RF_BITS}),
        "past_unsafe_end.txt": log({"wdata_hold": [-1600] * RF_BITS}),
        "worst_bit_first.txt": log({"raddr_hold": worst_first}),
        "worst_bit_last.txt": log({"raddr_hold": worst_last}),
        "coarse_only.txt": log(replace={"sweep waddr_hold -40 pass 0 0 0 0 0 0 0 0": "",
                                        "sweep waddr_hold -60 pass 0 0 0 0 0 0 0 0": "",
                                        "sweep waddr_hold -80 fail 1 1 1 1 1 1 1 1": ""}),
        "missing_sweep.txt": log(skip={"wdata_setup"}),
        "short_line.txt": log(replace={"sweep we_hold 300 fail 1 1 1 1 1 1 1 1": "sweep we_hold 300 fail 1 1 1 1 1 1 1"}),
        "verdict_mismatch.txt": log(replace={"sweep wdata_hold 100 pass 0 0 0 0 0 0 0 0": "sweep wdata_hold 100 pass 0 0 0 1 0 0 0 0"}),
        "empty.txt": "",
    }


if __name__ == "__main__":
    for name, text in cases().items():
        (HERE / name).write_text(text)
