import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from meridian_mac.bench.files import LINE, MeasureError, read_text, read_values
from meridian_mac.design import TRIM_BITS

STABLE_MARGIN = 0.10
TEMPERATURES = ("cold", "corner", "hot")
ENDS = {"cold": "-40 °C", "hot": "85 °C"}
FIGURES = ("g_dm_us", "g_cm_us", "gm13_us", "idd_ua")  # the fields of Point, in order
CODES = range(2**TRIM_BITS)


class TrimError(MeasureError):
    pass


@dataclass(frozen=True)
class Point:
    """One code at one temperature; conductances in uS, current in uA."""

    g_dm: float
    g_cm: float
    gm13: float
    idd: float

    @property
    def gm2(self):
        return (self.g_cm - self.g_dm) / 2

    @property
    def margin(self):
        """G_dm over gm2."""
        return self.g_dm / self.gm2

    @property
    def gain_db(self):
        return 20 * math.log10(self.gm13 / self.g_dm)


@dataclass(frozen=True)
class Code:
    code: int
    points: dict  # temperature name -> Point, for the temperatures that were run
    c_dm: float  # pF per output, at the corner's temperature

    @property
    def corner(self):
        return self.points["corner"]

    @property
    def missing(self):
        """The ends at which the code was not run."""
        return [name for name in TEMPERATURES if name not in self.points]

    @property
    def missing_ends(self):
        return " and ".join(ENDS[name] for name in self.missing)

    @property
    def unstable(self):
        """Under the margin at some temperature that was run."""
        return any(point.margin < STABLE_MARGIN for point in self.points.values())

    @property
    def stable(self):
        return not self.missing and not self.unstable

    @property
    def worst_margin(self):
        """Over the temperatures that were run."""
        return min(point.margin for point in self.points.values())

    @property
    def gain_db(self):
        return self.corner.gain_db

    @property
    def tau_ns(self):
        return self.c_dm / self.corner.g_dm * 1e3


def point_names(code, temperature):
    return [f"{figure}_k{code}_{temperature}" for figure in FIGURES + ("ocm_mv",)]


def table_names():
    """The lines of a full search."""
    names = []
    for code in CODES:
        for temperature in TEMPERATURES:
            names += point_names(code, temperature)
        names.append(f"c_dm_pf_k{code}")
    return names


def read_table(path):
    """Every code at the corner's temperature, and the ends that were run.

    An end is there with all its lines or with none.
    """
    text = read_text(path, MeasureError)
    given = {match[1].lower() for match in map(LINE.match, text.splitlines()) if match}
    names = []
    for code in CODES:
        names.append(f"c_dm_pf_k{code}")
        for temperature in TEMPERATURES:
            point = point_names(code, temperature)
            if temperature == "corner" or given & set(point):
                names += point
    found = read_values(text, names, every_line=True)
    codes = []
    for code in CODES:
        points = {}
        for temperature in TEMPERATURES:
            if f"g_dm_us_k{code}_{temperature}" not in found:
                continue
            point = Point(*(found[f"{figure}_k{code}_{temperature}"] for figure in FIGURES))
            if not point.gm2 > 0:
                raise TrimError(
                    f"code {code} at {temperature}: G_cm {point.g_cm:.4g} uS is not above G_dm {point.g_dm:.4g} uS, "
                    "so gm2 is not positive and the table can't be right"
                )
            if not point.gm13 > 0:
                raise TrimError(f"code {code} at {temperature}: gm13 {point.gm13:.4g} uS is not positive")
            points[temperature] = point
        c_dm = found[f"c_dm_pf_k{code}"]
        if not c_dm > 0:
            raise TrimError(f"code {code}: C {c_dm:.4g} pF is not positive")
        codes.append(Code(code, points, c_dm))
    return codes


# CHOICE
def candidates(codes):
    """The codes stable at the corner's temperature, in the order of the choice.

    The highest gain at the corner's temperature comes first, the higher code on a tie.
    """
    stable = [code for code in codes if code.corner.margin >= STABLE_MARGIN]
    return sorted(stable, key=lambda code: (code.gain_db, code.code), reverse=True)


def search(codes):
    """(chosen code, None), or (None, the next code whose ends must be run before a choice).

    The first candidate that is stable at both ends is chosen, so a code's ends are needed only
    when every candidate before it is known to be unstable.
    """
    for code in candidates(codes):
        if code.unstable:
            continue
        if code.missing:
            return None, code
        return code, None
    best = max(codes, key=lambda code: code.worst_margin)
    raise TrimError(
        f"no trim code keeps G_dm at {STABLE_MARGIN:.0%} of gm2 at every temperature; "
        f"the best is code {best.code} with {best.worst_margin:.3f}"
    )


def choose(codes):
    """The stable code with the highest gain at the corner's temperature, the higher code on a tie.

    Stable means G_dm of at least STABLE_MARGIN of gm2 at every temperature of the table, the
    corner's own as well as both ends.
    """
    chosen, pending = search(codes)
    if pending:
        raise TrimError(f"code {pending.code} comes before any stable code in the order of the choice, "
                        f"but it was not run at {pending.missing_ends}, so the table can't decide")
    return chosen


def complete(code):
    if code.missing:
        raise TrimError(f"code {code.code} was not run at {code.missing_ends}; "
                        "a full search has every code at every temperature")
    return code


# REPORT TABLE
def rst_table(codes, chosen):
    """Every code as rows of an RST list-table, for doc/reports/trim.rst."""
    for code in codes:
        complete(code)
    head = ("Code", "G_dm at -40 °C (uS)", "G_dm at the corner (uS)", "G_dm at 85 °C (uS)",
            "Least G_dm / gm2", "Gain (dB)", "tau (ns)", "idd (uA)", "Status")
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for code in [None] + list(codes):
        if code is None:
            cells = head
        else:
            corner = code.corner
            positive = corner.g_dm > 0
            if code is chosen:
                status = "chosen"
            elif code.stable:
                status = "stable"
            else:
                status = "unstable"
            cells = (str(code.code), *(f"{code.points[name].g_dm:.3f}" for name in ("cold", "corner", "hot")),
                     f"{code.worst_margin:.3f}", f"{code.gain_db:.2f}" if positive else "",
                     f"{code.tau_ns:.0f}" if positive else "", f"{corner.idd:.1f}", status)
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" if cell else "     -" for cell in cells[1:]]
    return "\n".join(lines) + "\n"


def figures(code):
    """The bench's figures for one code; a gain only where its G_dm is positive."""
    corner = code.corner
    found = [("trim_code", code.code)]
    if corner.g_dm > 0:
        found.append(("gain_db", code.gain_db))
    found += [("g_dm_us", corner.g_dm), ("g_cm_us", corner.g_cm), ("idd_ua", corner.idd), ("gm13_us", corner.gm13)]
    for name in ("cold", "hot"):
        point = code.points[name]
        found.append((f"g_dm_{name}_us", point.g_dm))
        if point.g_dm > 0:
            found.append((f"gain_{name}_db", point.gain_db))
    found.append(("margin_worst", code.worst_margin))
    if corner.g_dm > 0:
        found.append(("tau_ns", code.tau_ns))
    return found


# POST STEP
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meridian_mac.bench.trim")
    parser.add_argument("table", help="the table that mac_gain writes")
    output = parser.add_mutually_exclusive_group()
    output.add_argument("--rst", action="store_true", help="print every code as an RST table instead of the figures")
    output.add_argument("--code", type=int, choices=CODES, help="print this code's figures, stable or not, instead of choosing")
    output.add_argument("--ngspice", metavar="SCRIPT",
                        help="write an ngspice script that sets trim_code to the chosen code, "
                             "or trim_codes to the code whose ends the choice needs next")
    args = parser.parse_args(argv)
    try:
        codes = read_table(args.table)
        if args.ngspice:
            code, pending = search(codes)
        elif args.code is not None:
            code = complete(codes[args.code])
        else:
            code = choose(codes)
        if args.rst:
            table = rst_table(codes, code)
    except MeasureError as error:
        print(f"error: {args.table}: {error}", file=sys.stderr)
        return 1
    if args.rst:
        print(table, end="")
        return 0
    if args.ngspice:
        line = f"set trim_codes = ( {pending.code} )" if pending else f"set trim_code = {code.code}"
        Path(args.ngspice).write_text(f"*ng_script\n{line}\n")
        return 0
    for name, value in figures(code):
        print(f"{name} = {value:.10g}")
    if args.code is not None:
        print(f"stable = {int(code.stable)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
