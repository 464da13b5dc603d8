import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from meridian_mac.bench.files import MeasureError, read_file
from meridian_mac.design import TRIM_BITS

STABLE_MARGIN = 0.10
TEMPERATURES = ("cold", "corner", "hot")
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
    points: dict  # temperature name -> Point
    c_dm: float  # pF per output, at the corner's temperature

    @property
    def corner(self):
        return self.points["corner"]

    @property
    def stable(self):
        return all(point.margin >= STABLE_MARGIN for point in self.points.values())

    @property
    def worst_margin(self):
        return min(point.margin for point in self.points.values())

    @property
    def gain_db(self):
        return self.corner.gain_db

    @property
    def tau_ns(self):
        return self.c_dm / self.corner.g_dm * 1e3


def table_names():
    names = []
    for code in CODES:
        for temperature in TEMPERATURES:
            names += [f"{figure}_k{code}_{temperature}" for figure in FIGURES + ("ocm_mv",)]
        names.append(f"c_dm_pf_k{code}")
    return names


def read_table(path):
    found = read_file(path, table_names(), every_line=True)
    codes = []
    for code in CODES:
        points = {}
        for temperature in TEMPERATURES:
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


def choose(codes):
    """The stable code with the highest gain at the corner's temperature, the higher code on a tie.

    Stable means G_dm of at least STABLE_MARGIN of gm2 at every temperature of the table, the
    corner's own as well as both ends.
    """
    stable = [code for code in codes if code.stable]
    if not stable:
        best = max(codes, key=lambda code: code.worst_margin)
        raise TrimError(
            f"no trim code keeps G_dm at {STABLE_MARGIN:.0%} of gm2 at every temperature; "
            f"the best is code {best.code} with {best.worst_margin:.3f}"
        )
    return max(stable, key=lambda code: (code.gain_db, code.code))


# REPORT TABLE
def rst_table(codes, chosen):
    """Every code as rows of an RST list-table, for doc/reports/trim.rst."""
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
    output.add_argument("--ngspice", metavar="SCRIPT", help="write the chosen code as an ngspice script that sets trim_code")
    args = parser.parse_args(argv)
    try:
        codes = read_table(args.table)
        code = codes[args.code] if args.code is not None else choose(codes)
    except MeasureError as error:
        print(f"error: {args.table}: {error}", file=sys.stderr)
        return 1
    if args.rst:
        print(rst_table(codes, code), end="")
        return 0
    if args.ngspice:
        Path(args.ngspice).write_text(f"*ng_script\nset trim_code = {code.code}\n")
        return 0
    for name, value in figures(code):
        print(f"{name} = {value:.10g}")
    if args.code is not None:
        print(f"stable = {int(code.stable)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
