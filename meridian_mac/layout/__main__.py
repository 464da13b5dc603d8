import sys
from pathlib import Path

from . import gm, implants, mac, regfile, reset, switches, tapreg, tile, trim

CELLS = {**gm.CELLS, **switches.CELLS, **trim.CELLS, **reset.CELLS, **mac.CELLS, **regfile.CELLS, **tapreg.CELLS, **tile.CELLS}


def main(argv):
    if len(argv) < 2:
        sys.exit("usage: python -m meridian_mac.layout OUTDIR CELL [CELL ...]")
    folder = Path(argv[0])
    unknown = [name for name in argv[1:] if name not in CELLS]
    if unknown:
        sys.exit(f"no layout generator for {', '.join(unknown)}; known cells: {', '.join(CELLS)}")
    folder.mkdir(parents=True, exist_ok=True)
    faults = []
    for name in argv[1:]:
        CELLS[name]().write(folder / f"{name}.gds")
        print(f"wrote {folder / name}.gds")
        faults += implants.describe(name, implants.unenclosed(folder / f"{name}.gds"))
    if faults:
        sys.exit("\n".join(["implant enclosure (nsd.5a, psd.5a), which the kit's KLayout deck does not check:", *faults]))


if __name__ == "__main__":
    main(sys.argv[1:])
