import argparse
from pathlib import Path

import hdl21 as h

from .gm import CELLS as GM_CELLS
from .mac import CELLS as MAC_CELLS
from .regfile import CELLS as REGFILE_CELLS
from .tapreg import CELLS as TAPREG_CELLS
from .tile import CELLS as TILE_CELLS

CELLS = {**GM_CELLS, **MAC_CELLS, **REGFILE_CELLS, **TAPREG_CELLS, **TILE_CELLS}


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m meridian_mac.netlist",
        description="Write OUTDIR/CELL.spice for each cell.",
    )
    parser.add_argument("outdir", type=Path, help="output folder, relative to the working directory")
    parser.add_argument("cells", nargs="+", metavar="cell", help=f"one of {', '.join(CELLS)}")
    args = parser.parse_args(argv)

    unknown = [cell for cell in args.cells if cell not in CELLS]
    if unknown:
        parser.error(f"unknown cell {', '.join(unknown)} (known cells: {', '.join(CELLS)})")
    if args.outdir.is_absolute():
        parser.error(f"{args.outdir} is absolute; give the output folder as a relative path")

    args.outdir.mkdir(parents=True, exist_ok=True)
    for cell in args.cells:
        path = args.outdir / f"{cell}.spice"
        with open(path, "w") as dest:
            h.netlist(CELLS[cell](), dest, fmt="spice")
        print(path)


if __name__ == "__main__":
    main()
