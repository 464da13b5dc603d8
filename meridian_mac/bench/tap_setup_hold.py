import re
import sys
from dataclasses import dataclass

from meridian_mac.bench.rf_stimulus import CYCLE_NS, EDGE_NS, HIGH_NS
from meridian_mac.bench.setup_hold import (
    MAX_STEP_PS, OFFSET_RANGE_PS, QUIET_PS, STEP_PS, TOLERANCE, WINDOW_NS, SetupHoldError, boundary_ps, bus_points,
    clock_points, command_line, control_lines, grid_index, pwl_lines, read_sweeps)
from meridian_mac.tapreg import DATA_BITS, TAP_BITS, TRIM_BITS

# Edge 0 only loads the select and load flip-flops, with PRESETN still low. The buses change after edges 1
# and 2, and the registers are judged after edges 1 to 3, because NSEL and TLOAD show one edge late.
EDGES_NS = tuple(2.0 + index * CYCLE_NS for index in range(4))
CHANGES_NS = EDGES_NS[1:3]
JUDGED_NS = EDGES_NS[1:]
STOP_NS = EDGES_NS[-1] + 5.25
TRIM_LOAD_F = "20f"

# windows of the paths to D of the tap register, from each edge
DATA_WINDOW_NS = (-1.75, 2.2)
SELECT_WINDOW_NS = (-0.5, 2.2)
NO_CHANGE_PS = 999999  # a path whose node does not move in its window, the most that echo prints as an integer

# BUSES AND GROUPS
BUSES = {"rdata_low": TAP_BITS, "rdata_high": TAP_BITS, "nsel": 1, "tload": 1}
OUTPUTS = tuple(f"b{bit}" for bit in range(TAP_BITS)) + tuple(f"trim{bit}" for bit in range(TRIM_BITS))

# The bus under test in each group, and the register whose outputs show whether it was taken
SWEPT = {"tap_low": "rdata_low", "tap_high": "rdata_high", "trim": "rdata_low", "nsel": "nsel", "tload": "tload"}
JUDGED = {"tap_low": "b", "tap_high": "b", "trim": "trim", "nsel": "b", "tload": "trim"}

# The level of each bus before its first change, between its changes and after its second, as for the
# register file. The bus under test changes at each edge plus the swept delay, every other bus at each edge
# plus QUIET_PS. In the tap groups the nibble not selected is the complement of the one selected. The trim
# and TLOAD groups select a constant high nibble, so B holds still while RDATA[2:0] moves.
GROUPS = {
    "tap_low": {"rdata_low": (5, 10, 5), "rdata_high": (10, 5, 10), "nsel": (0, 0, 0), "tload": (0, 0, 0)},
    "tap_high": {"rdata_low": (10, 5, 10), "rdata_high": (5, 10, 5), "nsel": (1, 1, 1), "tload": (0, 0, 0)},
    "trim": {"rdata_low": (5, 10, 5), "rdata_high": (10, 10, 10), "nsel": (1, 1, 1), "tload": (1, 1, 1)},
    "nsel": {"rdata_low": (5, 5, 5), "rdata_high": (10, 10, 10), "nsel": (0, 1, 0), "tload": (0, 0, 0)},
    "tload": {"rdata_low": (15, 0, 15), "rdata_high": (10, 10, 10), "nsel": (1, 1, 1), "tload": (0, 1, 0)},
}

# TLOAD decides whether the trim register loads or keeps, so the word kept depends on the last decision.
# With the same levels in both sweeps, a hold sweep would load 111 over a kept 111 at edge 3, and its
# second change would not show.
HOLD_LEVELS = {"tload": {"tload": (1, 0, 1)}}
MODES = ("setup", "hold")

START_PS = {f"{group}_setup": 500 for group in GROUPS} | {f"{group}_hold": -500 for group in GROUPS}
SWEEPS = tuple(f"{group}_{mode}" for group in GROUPS for mode in MODES)
DATA_PATH = ("tap_low", "tap_high")  # RDATA to D of the tap register
SELECT_PATH = ("nsel",)  # RCLK through the NSEL flip-flop and the multiplexer to D


def pins(bus):
    if bus == "rdata_low":
        return [f"rdata{bit}" for bit in range(TAP_BITS)]
    if bus == "rdata_high":
        return [f"rdata{bit}" for bit in range(TAP_BITS, DATA_BITS)]
    return [bus]


def levels(group, mode):
    return GROUPS[group] | (HOLD_LEVELS.get(group, {}) if mode == "hold" else {})


# IDEAL TAP REGISTER
@dataclass(frozen=True)
class Expected:
    b: int
    trim: int


def taken(group, mode, bus, edge, flipped=None):
    """The level that an ideal cell takes at an edge. The bus under test gives its new level when its change
    comes before the edge (setup) and its old one when it comes after (hold), except at the edge flipped."""
    first, second, third = levels(group, mode)[bus]
    if bus != SWEPT[group]:
        return (first, first, second, third)[edge]
    if edge in (0, 3):
        return first if edge == 0 else third
    new = (mode == "setup") != (edge == flipped)
    return (second if new else first) if edge == 1 else (third if new else second)


def expected(group, mode, flipped=None):
    """B and TRIM after edges 1 to 3. PRESETN holds TRIM at 111 through edge 0."""
    nsel = tload = None
    trim = 2 ** TRIM_BITS - 1
    found = []
    for edge in range(len(EDGES_NS)):
        level = {bus: taken(group, mode, bus, edge, flipped) for bus in BUSES}
        rdata = level["rdata_low"] | level["rdata_high"] << TAP_BITS
        if edge:
            b = rdata >> TAP_BITS * nsel & 2 ** TAP_BITS - 1
            if tload:
                trim = rdata & 2 ** TRIM_BITS - 1
            found.append(Expected(b, trim))
        nsel, tload = level["nsel"], level["tload"]
    return found


def expected_bits(found):
    return [found.b >> bit & 1 for bit in range(TAP_BITS)] + [found.trim >> bit & 1 for bit in range(TRIM_BITS)]


def check_schedule():
    reach = max(-OFFSET_RANGE_PS[0], OFFSET_RANGE_PS[1]) / 1000 + EDGE_NS / 2
    if EDGES_NS[0] <= EDGE_NS / 2 or STOP_NS <= EDGES_NS[-1] + WINDOW_NS[0]:
        raise ValueError("the run must start with RCLK low and end after the last edge's window")
    if not EDGE_NS < QUIET_PS / 1000 < HIGH_NS - EDGE_NS:
        raise ValueError("a bus not under test must change while RCLK is high")

    # Each window lies between two quiet changes, which also keeps every change under test between the
    # edges either side of its own.
    quiet = QUIET_PS / 1000 - EDGE_NS / 2
    for window in (DATA_WINDOW_NS, SELECT_WINDOW_NS):
        if not quiet - CYCLE_NS + EDGE_NS < window[0] < 0 < window[1] < quiet:
            raise ValueError("the windows of the paths to D must start before the edge and lie between quiet changes")
    if not DATA_WINDOW_NS[0] < -reach < reach < DATA_WINDOW_NS[1]:
        raise ValueError("a change at the ends of the offset range must fall inside the window of the path to D")
    for group in GROUPS:
        for mode in MODES:
            check_group(group, mode)


def check_group(group, mode):
    group_levels = levels(group, mode)
    if set(group_levels) != set(BUSES):
        raise ValueError(f"{group}: levels for {sorted(group_levels)}, not for every bus")
    for bus, values in group_levels.items():
        if len(values) != 3 or any(not 0 <= value < 2 ** BUSES[bus] for value in values):
            raise ValueError(f"{group}: a level of {bus} is out of range")
    first, second, third = group_levels[SWEPT[group]]
    every = 2 ** BUSES[SWEPT[group]] - 1
    if first ^ second != every or second ^ third != every:
        raise ValueError(f"{group}: each change must flip every bit of the bus")

    # a wrong level taken at either change must show on every bit of the judged register
    width = TAP_BITS if JUDGED[group] == "b" else TRIM_BITS
    right = expected(group, mode)
    for change in (1, 2):
        differ = 0
        for good, bad in zip(right, expected(group, mode, flipped=change)):
            differ |= good.b ^ bad.b if JUDGED[group] == "b" else good.trim ^ bad.trim
        if differ != 2 ** width - 1:
            raise ValueError(f"{group} {mode}: a wrong level at edge {change} does not show on every bit "
                             f"of {JUDGED[group].upper()}")


# DECK
def windows():
    found = []
    for index, edge in enumerate(JUDGED_NS):
        end = JUDGED_NS[index + 1] if index + 1 < len(JUDGED_NS) else STOP_NS
        found.append((grid_index(edge + WINDOW_NS[0]), grid_index(min(edge + WINDOW_NS[1], end))))
    return found


def netlist_lines():
    ports = " ".join([f"rdata{bit}" for bit in range(DATA_BITS)] + ["rclk", "nsel", "tload", "presetn"])
    outputs = " ".join(OUTPUTS)
    lines = [".func bit(word, index) {floor(word/pow(2, index)) - 2*floor(word/pow(2, index + 1))}"]
    lines += [f".param {bus}_delay={QUIET_PS} {bus}_1=0 {bus}_2=0 {bus}_3=0" for bus in BUSES]
    lines += ["", "vsupply vdd 0 {vdd}", f"xdut {ports}", f"+ {outputs} vdd 0 tapreg"]

    lines += ["", "* B LOAD", "* The switch slices of the MAC, as in tapreg_taps, with their analog ports at mid-supply.",
              "vinp inp 0 {vdd/2}", "vinn inn 0 {vdd/2}", "vvcm vcm 0 {vdd/2}",
              "xload inp inn vcm b0 b1 b2 b3 sa0 sa1 sa2 sa3 sb0 sb1 sb2 sb3 vdd 0 switch_boxes"]
    lines += ["", "* TRIM LOAD"] + [f"ctrim{bit} trim{bit} 0 {TRIM_LOAD_F}" for bit in range(TRIM_BITS)]

    lines += ["", "* RCLK"] + pwl_lines("vrclk", "rclk", clock_points(EDGES_NS, STOP_NS), 6)
    rise = EDGES_NS[0] + QUIET_PS / 1000
    lines += ["", "* PRESETN", "* Low through edge 0, so TRIM starts at 111 whatever the load flip-flop held."]
    lines += pwl_lines("vpresetn", "presetn", [("0", "0"), (f"{rise - EDGE_NS / 2:g}n", "0"),
                                               (f"{rise + EDGE_NS / 2:g}n", "{vdd}"), (f"{STOP_NS:g}n", "{vdd}")])
    for bus in BUSES:
        lines += ["", f"* {bus.upper()}"]
        for bit, pin in enumerate(pins(bus)):
            lines += pwl_lines(f"v{pin}", pin, bus_points(bus, bit, CHANGES_NS, STOP_NS), 2)

    saved = ["v(vdd)"] + [f"v({node})" for node in OUTPUTS] + [f"v(rdata{bit})" for bit in range(DATA_BITS)]
    saved += [f"v(xdut.tap{bit}_d)" for bit in range(TAP_BITS)]
    lines += ["", ".save " + " ".join(saved[:8])]
    lines += ["+ " + " ".join(saved[start:start + 8]) for start in range(8, len(saved), 8)]
    lines += ["", ".options klu noinit", f".tran {STEP_PS}p {STOP_NS:g}n 0 {MAX_STEP_PS}p"]
    return lines


def sweep_setup(number, sweep):
    group, mode = sweep.rsplit("_", 1)
    lines = [f"  if sweep eq {number}", f"    set name = {sweep}", f"    set swept = {SWEPT[group]}_delay",
             f"    let sign = {-1 if mode == 'setup' else 1}", f"    let offset = {START_PS[sweep]}"]
    lines += [f"    alterparam {bus}_delay = {QUIET_PS}" for bus in BUSES]
    for bus, values in levels(group, mode).items():
        lines += [f"    alterparam {bus}_{index} = {level}" for index, level in enumerate(values, 1)]
    for edge, found in enumerate(expected(group, mode), 1):
        lines.append(f"    compose expect{edge} values " + " ".join(str(bit) for bit in expected_bits(found)))
    return lines + ["  end"]


def sweeps_of(groups):
    return " + ".join(f"(sweep eq {SWEEPS.index(f'{group}_{mode}')})" for group in groups for mode in MODES)


def first_change(name, node, edge, window):
    """The first sample of node that has left the level it held at the start of the window."""
    start, stop = grid_index(edge + window[0]), grid_index(edge + window[1])
    level = f"v({node})[{start},{stop}] gt half"
    return f"      let {name} = vecmin(time[{start},{stop}] + (({level}) eq (v({node})[{start}] gt half)))"


def path_lines():
    lines = ["    let half = rail/2", f"    if {sweeps_of(DATA_PATH)}"]
    for bit in range(TAP_BITS):
        for change, edge in enumerate(CHANGES_NS, 1):
            lines.append(f"      * RDATA to D of bit {bit} at edge {change}")
            lines.append(first_change("input", f"$source{bit}", edge, DATA_WINDOW_NS))
            lines.append(first_change("output", f"xdut.tap{bit}_d", edge, DATA_WINDOW_NS))
            lines.append(f"      let change{change} = output - input + (input gt 1) + (output gt 1)")
        lines.append(f"      let path{bit} = floor((change1 + change2 + abs(change1 - change2))/2/1p + 0.5)")
        lines.append(f"      let path{bit} = (path{bit} + {NO_CHANGE_PS} - abs(path{bit} - {NO_CHANGE_PS}))/2")
    lines += ["    end", f"    if {sweeps_of(SELECT_PATH)}"]
    for bit in range(TAP_BITS):
        lines.append(f"      let path{bit} = {NO_CHANGE_PS}")
        for index, edge in enumerate(JUDGED_NS, 1):
            lines.append(f"      * RCLK to D of bit {bit} at edge {index}")
            lines.append(first_change("output", f"xdut.tap{bit}_d", edge, SELECT_WINDOW_NS))
            lines.append(f"      let lag = floor((output - {edge:g}n)/1p + 0.5)")
            lines.append(f"      let path{bit} = (path{bit} + lag - abs(path{bit} - lag))/2")
    paths = " ".join(f"$&path{bit}" for bit in range(TAP_BITS))
    return lines + ["    end", f"    if {sweeps_of(DATA_PATH + SELECT_PATH)}", f"      echo path $name $&offset {paths}",
                    "    end"]


def judge_lines():
    lines = ["    let rail = vecmax(v(vdd))", f"    let tolerance = {TOLERANCE}*rail"]
    lines += [f"    let wrong{index} = 0" for index in range(len(OUTPUTS))]
    for edge, (start, stop) in enumerate(windows(), 1):
        lines.append(f"    * after edge {edge}")
        for index, node in enumerate(OUTPUTS):
            deviation = f"vecmax(abs(v({node})[{start},{stop}] - rail*expect{edge}[{index}]))"
            lines.append(f"    let wrong{index} = wrong{index} + ({deviation} gt tolerance)")
    counts = " ".join(f"$&wrong{index}" for index in range(len(OUTPUTS)))
    lines += ["    let wrong = " + " + ".join(f"wrong{index}" for index in range(len(OUTPUTS))),
              "    if wrong eq 0", f"      echo sweep $name $&offset pass {counts}",
              "    else", f"      echo sweep $name $&offset fail {counts}", "    end"]
    return lines + path_lines()


def setups():
    found = []
    for number, sweep in enumerate(SWEEPS):
        lines = sweep_setup(number, sweep)
        group = sweep.rsplit("_", 1)[0]
        if group in DATA_PATH:
            lines[-1:-1] = [f"    set source{bit} = {pin}" for bit, pin in enumerate(pins(SWEPT[group]))]
        found.append(lines)
    return found


def deck():
    check_schedule()
    lines = [
        "tapreg_setup_hold: setup and hold of RDATA, NSEL and TLOAD to RCLK on tapreg",
        "* Written by python3 -m meridian_mac.bench.tap_setup_hold deck benches/study/tapreg_setup_hold.sp; "
        "the schedule is in meridian_mac/bench/tap_setup_hold.py.",
        "",
    ]
    return "\n".join(lines + netlist_lines() + [""] + control_lines(setups(), judge_lines()) + [".end"]) + "\n"


# SWEEP RESULTS
PATH_LINE = re.compile(r"path\s+(\S+)\s+(-?\d+)((?:\s+-?\d+){%d})" % TAP_BITS)


def read_paths(text, sweeps):
    """The path delays of every run of a sweep that measures them, in ps, by sweep and offset."""
    paths = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.lstrip().startswith("path"):
            continue
        match = PATH_LINE.fullmatch(line.strip())
        if not match:
            raise SetupHoldError(f"line {number} is not 'path NAME OFFSET' and {TAP_BITS} delays: {line.strip()!r}")
        name, offset = match[1], int(match[2])
        if name.rsplit("_", 1)[0] not in DATA_PATH + SELECT_PATH:
            raise SetupHoldError(f"line {number}: sweep {name} measures no path")
        if offset not in {point.offset_ps for point in sweeps.get(name, [])}:
            raise SetupHoldError(f"line {number}: {name} has no run at {offset} ps")
        found = paths.setdefault(name, {})
        if offset in found:
            raise SetupHoldError(f"line {number}: the path of {name} at {offset} ps is given a second time")
        found[offset] = tuple(int(word) for word in match[3].split())
    return paths


def path_ps(groups, sweeps, paths, pick):
    """pick (min or max) of every bit's delay over the passing runs of the groups' sweeps."""
    found = []
    for name in (f"{group}_{mode}" for group in groups for mode in MODES):
        for point in sweeps[name]:
            if point.offset_ps not in paths.get(name, {}):
                raise SetupHoldError(f"{name} at {point.offset_ps} ps has no path line")
            delays = paths[name][point.offset_ps]
            if not point.passed:
                continue
            if any(delay >= NO_CHANGE_PS for delay in delays):
                raise SetupHoldError(f"{name} at {point.offset_ps} ps passes, but D of the tap register does not move")
            found += delays
    return pick(found)


def figures(text):
    sweeps = read_sweeps(text, SWEEPS, len(OUTPUTS))
    if missing := [name for name in SWEEPS if name not in sweeps]:
        raise SetupHoldError(f"no results for {', '.join(missing)}")
    paths = read_paths(text, sweeps)
    found = {f"{name}_ns": boundary_ps(name, sweeps[name]) / 1000 for name in SWEEPS}
    select = path_ps(SELECT_PATH, sweeps, paths, min) / 1000
    data = path_ps(DATA_PATH, sweeps, paths, max) / 1000
    hold = max(found[f"{group}_hold_ns"] for group in DATA_PATH)
    return found | {"select_to_d_ns": select, "rdata_to_d_ns": data, "select_hold_margin_ns": select - data - hold}


def main(argv=None):
    return command_line("python3 -m meridian_mac.bench.tap_setup_hold", deck, figures, argv)


if __name__ == "__main__":
    sys.exit(main())
