import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from meridian_mac.bench.files import post
from meridian_mac.bench.rf_stimulus import CYCLE_NS, EDGE_NS, HIGH_NS
from meridian_mac.design import RF_ADDRESS_BITS, RF_BITS, RF_WORDS

EDGES_NS = (2.0, 2.0 + CYCLE_NS)  # RCLK and WCLK rise together, both judged
QUIET_PS = 2500  # a bus not under test changes this long after each edge, while its latches are closed
WINDOW_NS = (4.6, CYCLE_NS)  # after each edge, from just after the clock falls to the next edge
STOP_NS = EDGES_NS[-1] + 5.25
TOLERANCE = 0.1  # a judged node lies within this fraction of the supply from its rail
STEP_PS = 10  # .tran step, and the grid that linearize samples
MAX_STEP_PS = 100

COARSE_PS = 100
FINE_PS = 20
RESOLUTION_PS = 25  # the widest gap between the last pass and the first fail that gives a figure
OFFSET_RANGE_PS = (-1500, 1500)

# BUSES AND GROUPS
BUSES = {"raddr": RF_ADDRESS_BITS, "we": 1, "waddr": RF_ADDRESS_BITS, "wdata": RF_BITS}

# The level of each bus before its first change, between its changes and after its second. The bus that
# names the group changes at each edge plus the swept delay, every other bus at each edge plus QUIET_PS.
# Words 5 and 10 differ in every address bit and hold 0x55 and 0xAA, so each change flips every bit of the
# bus one way and then the other. The write port writes nothing while RADDR is under test, and the read
# port reads word 0, which is never written, while a write input is.
GROUPS = {
    "raddr": {"raddr": (5, 10, 5), "we": (0, 0, 0), "waddr": (0, 0, 0), "wdata": (0, 0, 0)},
    "we": {"raddr": (0, 0, 0), "we": (1, 0, 1), "waddr": (5, 10, 10), "wdata": (0xAA, 0x55, 0x55)},
    "waddr": {"raddr": (0, 0, 0), "we": (1, 1, 1), "waddr": (5, 10, 5), "wdata": (0x0F, 0xF0, 0xF0)},
    "wdata": {"raddr": (0, 0, 0), "we": (1, 1, 1), "waddr": (5, 5, 5), "wdata": (0x55, 0xAA, 0x55)},
}
MODES = ("setup", "hold")

# first offset of each sweep (ps)
START_PS = {f"{group}_setup": 500 for group in GROUPS} | {f"{group}_hold": -500 for group in GROUPS}
SWEEPS = tuple(f"{group}_{mode}" for group in GROUPS for mode in MODES)


class SetupHoldError(ValueError):
    pass


def preset(word):
    return word * 0x11


def port(bus, bit):
    return bus if BUSES[bus] == 1 else f"{bus}{bit}"


# IDEAL REGISTER FILE
@dataclass(frozen=True)
class Expected:
    array: tuple  # every word after the edge's write
    rdata: int  # the word read at the edge


def taken(group, bus, mode):
    """The levels that an ideal register takes at the two edges: the new ones when a change comes
    before the edge (setup), the old ones when it comes after (hold)."""
    first, second, third = GROUPS[group][bus]
    if bus == group and mode == "setup":
        return second, third
    return first, second


def expected(group, mode):
    array = [preset(word) for word in range(RF_WORDS)]
    found = []
    for edge in range(len(EDGES_NS)):
        levels = {bus: taken(group, bus, mode)[edge] for bus in BUSES}
        rdata = array[levels["raddr"]]
        if levels["we"]:
            if levels["waddr"] == levels["raddr"]:
                raise ValueError(f"{group} {mode}: edge {edge + 1} reads and writes word {levels['raddr']}")
            array[levels["waddr"]] = levels["wdata"]
        found.append(Expected(tuple(array), rdata))
    return found


def check_schedule():
    reach = max(-OFFSET_RANGE_PS[0], OFFSET_RANGE_PS[1]) / 1000 + EDGE_NS / 2
    if EDGES_NS[0] - reach <= 0 or EDGES_NS[-1] + reach >= STOP_NS:
        raise ValueError("a change at the ends of the offset range must fall inside the run")
    if not EDGE_NS < QUIET_PS / 1000 < HIGH_NS - EDGE_NS:
        raise ValueError("a bus not under test must change while the clocks are high")
    every = 2 ** RF_BITS - 1
    for group, levels in GROUPS.items():
        if set(levels) != set(BUSES):
            raise ValueError(f"{group}: levels for {sorted(levels)}, not for every bus")
        for bus, values in levels.items():
            if any(not 0 <= value < 2 ** BUSES[bus] for value in values):
                raise ValueError(f"{group}: a level of {bus} is out of range")
        first, second, third = levels[group]
        if first ^ second != 2 ** BUSES[group] - 1 or second ^ third != 2 ** BUSES[group] - 1:
            raise ValueError(f"{group}: each change must flip every bit of the bus")
        setup, hold = expected(group, "setup"), expected(group, "hold")
        for edge in range(len(EDGES_NS)):
            differ = setup[edge].rdata ^ hold[edge].rdata
            for new, old in zip(setup[edge].array, hold[edge].array):
                differ |= new ^ old
            if differ != every:
                raise ValueError(f"{group}: edge {edge + 1} does not tell the new level from the old on every bit")


# DECK
def clock_points(edges=None, stop=None):
    edges, stop = edges or EDGES_NS, stop or STOP_NS
    points = [(0.0, "0")]
    for edge in edges:
        points += [(edge - EDGE_NS / 2, "0"), (edge + EDGE_NS / 2, "{vdd}")]
        points += [(edge + HIGH_NS - EDGE_NS / 2, "{vdd}"), (edge + HIGH_NS + EDGE_NS / 2, "0")]
    return [(f"{time:g}n", level) for time, level in points + [(stop, "0")]]


def bus_points(bus, bit, edges=None, stop=None):
    edges, stop = edges or EDGES_NS, stop or STOP_NS
    level = [f"{{vdd*bit({bus}_{index}, {bit})}}" for index in (1, 2, 3)]
    points = [("0", level[0])]
    for index, edge in enumerate(edges):
        for side, after in ((-1, index), (1, index + 1)):
            points.append((f"{{{edge:g}n + {bus}_delay*1p {'-' if side < 0 else '+'} {EDGE_NS / 2:g}n}}", level[after]))
    return points + [(f"{stop:g}n", level[2])]


def pwl_lines(name, node, points, per_line=4):
    words = [f"{time} {level}" for time, level in points]
    lines = [f"{name} {node} 0 pwl("]
    for start in range(0, len(words), per_line):
        lines.append("+ " + " ".join(words[start:start + per_line]))
    lines[-1] += ")"
    return lines


def cells():
    return [(word, bit) for word in range(RF_WORDS) for bit in range(RF_BITS)]


def grid_index(time_ns):
    return round(time_ns * 1000 / STEP_PS)


def windows():
    found = []
    for index, edge in enumerate(EDGES_NS):
        end = EDGES_NS[index + 1] if index + 1 < len(EDGES_NS) else STOP_NS
        found.append((grid_index(edge + WINDOW_NS[0]), grid_index(min(edge + WINDOW_NS[1], end))))
    return found


def expected_bits(found):
    bits = [found.array[word] >> bit & 1 for word, bit in cells()]
    return bits + [found.rdata >> bit & 1 for bit in range(RF_BITS)]


def netlist_lines():
    ports = " ".join(["wclk", "we"] + [f"waddr{bit}" for bit in range(RF_ADDRESS_BITS)]
                     + [f"wdata{bit}" for bit in range(RF_BITS)])
    read = " ".join(["rclk"] + [f"raddr{bit}" for bit in range(RF_ADDRESS_BITS)] + [f"rdata{bit}" for bit in range(RF_BITS)])
    lines = [".func bit(word, index) {floor(word/pow(2, index)) - 2*floor(word/pow(2, index + 1))}"]
    lines += [f".param {bus}_delay={QUIET_PS} {bus}_1=0 {bus}_2=0 {bus}_3=0" for bus in BUSES]
    lines += ["", "vsupply vdd 0 {vdd}", f"xdut {ports}", f"+ {read} vdd 0 regfile", "", "* RDATA LOAD"]
    lines += [f"crdata{bit} rdata{bit} 0 5f" for bit in range(RF_BITS)]
    lines += ["", "* CLOCKS"]
    lines += pwl_lines("vwclk", "wclk", clock_points(), 6)
    lines += pwl_lines("vrclk", "rclk", clock_points(), 6)
    for bus, width in BUSES.items():
        lines += ["", f"* {bus.upper()}"]
        for bit in range(width):
            lines += pwl_lines(f"v{port(bus, bit)}", port(bus, bit), bus_points(bus, bit), 2)

    lines += ["", "* ARRAY PRESET"]
    for word in range(RF_WORDS):
        values = []
        for bit in range(RF_BITS):
            high = preset(word) >> bit & 1
            values += [f"v(xdut.xbit{word}_{bit}_q)={'{vdd}' if high else 0}",
                       f"v(xdut.xbit{word}_{bit}_qb)={0 if high else '{vdd}'}"]
        lines += [".ic " + " ".join(values[:8]), "+ " + " ".join(values[8:])]

    saved = ["v(vdd)"] + [f"v(rdata{bit})" for bit in range(RF_BITS)]
    saved += [f"v(xdut.xbit{word}_{bit}_q)" for word, bit in cells()]
    lines += ["", ".save " + " ".join(saved[:9])]
    lines += ["+ " + " ".join(saved[start:start + 8]) for start in range(9, len(saved), 8)]
    lines += ["", ".options klu noinit", f".tran {STEP_PS}p {STOP_NS:g}n 0 {MAX_STEP_PS}p"]
    return lines


def sweep_setup(number, sweep):
    group, mode = sweep.rsplit("_", 1)
    lines = [f"  if sweep eq {number}", f"    set name = {sweep}", f"    set swept = {group}_delay",
             f"    let sign = {-1 if mode == 'setup' else 1}", f"    let offset = {START_PS[sweep]}"]
    lines += [f"    alterparam {bus}_delay = {QUIET_PS}" for bus in BUSES]
    for bus, levels in GROUPS[group].items():
        lines += [f"    alterparam {bus}_{index} = {level}" for index, level in enumerate(levels, 1)]
    for name, found in zip(("expect1", "expect2"), expected(group, mode)):
        lines.append(f"    compose {name} values " + " ".join(str(bit) for bit in expected_bits(found)))
    return lines + ["  end"]


def judge_lines():
    lines = ["    let rail = vecmax(v(vdd))", f"    let tolerance = {TOLERANCE}*rail"]
    lines += [f"    let wrong{bit} = 0" for bit in range(RF_BITS)]
    nodes = [(f"xdut.xbit{word}_{bit}_q", bit) for word, bit in cells()] + [(f"rdata{bit}", bit) for bit in range(RF_BITS)]
    for edge, (start, stop) in enumerate(windows(), 1):
        lines.append(f"    * after edge {edge}")
        for index, (node, bit) in enumerate(nodes):
            deviation = f"vecmax(abs(v({node})[{start},{stop}] - rail*expect{edge}[{index}]))"
            lines.append(f"    let wrong{bit} = wrong{bit} + ({deviation} gt tolerance)")
    counts = " ".join(f"$&wrong{bit}" for bit in range(RF_BITS))
    lines += ["    let wrong = " + " + ".join(f"wrong{bit}" for bit in range(RF_BITS)),
              "    if wrong eq 0", f"      echo sweep $name $&offset pass {counts}",
              "    else", f"      echo sweep $name $&offset fail {counts}", "    end"]
    return lines


def control_lines(setups=None, judge=None):
    """The search over every sweep; setups holds the lines that start each sweep and judge the lines that
    check one run, by default those of the register file."""
    setups = [sweep_setup(number, sweep) for number, sweep in enumerate(SWEEPS)] if setups is None else setups
    low, high = OFFSET_RANGE_PS
    lines = [".control", f"let coarse = {COARSE_PS}", f"let fine = {FINE_PS}"]
    # A vector that a let first makes after a run lives in that run's plot and goes with destroy all, so
    # the search state is made here, in the constant plot.
    state = ("sign", "offset", "delay", "phase", "passed", "first_passed", "direction", "pass_side", "fail_side")
    lines += [f"let {name} = 0" for name in state]
    lines += ["let sweep = 0", f"while sweep lt {len(setups)}"]
    for setup in setups:
        lines += setup
    lines += [
        "",
        "  * coarse steps from the start towards the boundary, then fine steps back from the coarse pass",
        "  let phase = 1",
        "  let first_passed = -1",
        "  while phase gt 0",
        "    let delay = sign*offset",
        "    alterparam $swept = $&delay",
        "    reset",
        "    run",
        "    linearize",
    ]
    lines += judge_lines() if judge is None else judge
    lines += [
        "    let passed = wrong eq 0",
        "    destroy all",
        "",
        "    if first_passed lt 0",
        "      let first_passed = passed",
        "      let direction = 1 - 2*passed",
        "    end",
        "    if phase eq 1",
        "      if passed eq first_passed",
        "        let offset = offset + direction*coarse",
        f"        if (offset lt {low}) + (offset gt {high})",
        "          let phase = 0",
        "        end",
        "      else",
        "        let phase = 2",
        "        let pass_side = offset + (1 - passed)*coarse",
        "        let fail_side = pass_side - coarse",
        "        let offset = pass_side - fine",
        "      end",
        "    else",
        "      let offset = offset - fine",
        "      if (passed eq 0) + (offset le fail_side)",
        "        let phase = 0",
        "      end",
        "    end",
        "  end",
        "  let sweep = sweep + 1",
        "end",
        ".endc",
    ]
    return lines


def deck():
    check_schedule()
    lines = [
        "rf_setup_hold: setup and hold of RADDR to RCLK and of WE, WADDR and WDATA to WCLK on regfile",
        "* Written by python3 -m meridian_mac.bench.setup_hold deck; the schedule is in meridian_mac/bench/setup_hold.py.",
        "",
    ]
    return "\n".join(lines + netlist_lines() + [""] + control_lines() + [".end"]) + "\n"


# SWEEP RESULTS
def line_pattern(width):
    return re.compile(r"sweep\s+(\S+)\s+(-?\d+)\s+(pass|fail)((?:\s+\d+){%d})" % width)


@dataclass(frozen=True)
class Point:
    offset_ps: int
    wrong: tuple  # wrong samples of each data bit

    @property
    def passed(self):
        return not any(self.wrong)


def read_sweeps(text, names=SWEEPS, width=RF_BITS):
    """The points of every sweep in run.log, by default those of the register file."""
    pattern = line_pattern(width)
    sweeps = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.lstrip().startswith("sweep"):
            continue
        match = pattern.fullmatch(line.strip())
        if not match:
            raise SetupHoldError(f"line {number} is not 'sweep NAME OFFSET pass|fail' and {width} counts: {line.strip()!r}")
        name, offset, verdict, counts = match[1], int(match[2]), match[3], tuple(int(word) for word in match[4].split())
        if name not in names:
            raise SetupHoldError(f"line {number}: there is no sweep {name}")
        point = Point(offset, counts)
        if (verdict == "pass") != point.passed:
            raise SetupHoldError(f"line {number}: {name} at {offset} ps says {verdict} with wrong bits {' '.join(match[4].split())}")
        points = sweeps.setdefault(name, {})
        if offset in points:
            raise SetupHoldError(f"line {number}: {name} is run at {offset} ps a second time")
        points[offset] = point
    return {name: sorted(points.values(), key=lambda point: -point.offset_ps) for name, points in sweeps.items()}


def boundary_ps(name, points):
    """The least offset that passes with every larger offset that was run passing too."""
    if not points:
        raise SetupHoldError(f"{name}: no offsets were run")
    safest, least = points[0], points[-1]
    if not safest.passed:
        raise SetupHoldError(f"{name}: fails at every offset up to {safest.offset_ps} ps, so the boundary is not in the sweep")
    if least.passed:
        raise SetupHoldError(f"{name}: passes at every offset down to {least.offset_ps} ps, so the boundary is not in the sweep")
    for before, point in zip(points, points[1:]):
        if not point.passed:
            if before.offset_ps - point.offset_ps > RESOLUTION_PS:
                raise SetupHoldError(f"{name}: passes at {before.offset_ps} ps and fails at {point.offset_ps} ps, "
                                     f"more than {RESOLUTION_PS} ps apart")
            return before.offset_ps
    raise AssertionError("a failing point was found above")


def figures(text):
    sweeps = read_sweeps(text)
    if missing := [name for name in SWEEPS if name not in sweeps]:
        raise SetupHoldError(f"no results for {', '.join(missing)}")
    return {f"{name}_ns": boundary_ps(name, sweeps[name]) / 1000 for name in SWEEPS}


def command_line(prog, write_deck, read_figures, argv=None):
    """The deck and figures commands of a setup and hold bench."""
    parser = argparse.ArgumentParser(prog=prog)
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("deck", help="write the bench").add_argument("path")
    commands.add_parser("figures", help="setup and hold from a run").add_argument("folder", help="the run's folder")
    args = parser.parse_args(argv)
    if args.command == "deck":
        Path(args.path).write_text(write_deck())
        return 0

    def from_log():
        try:
            text = (Path(args.folder) / "run.log").read_text()
        except OSError as error:
            raise SetupHoldError(f"can't read run.log in {args.folder} ({error.strerror})") from None
        return read_figures(text)

    return post(from_log, SetupHoldError)


def main(argv=None):
    return command_line("python3 -m meridian_mac.bench.setup_hold", deck, figures, argv)


if __name__ == "__main__":
    sys.exit(main())
