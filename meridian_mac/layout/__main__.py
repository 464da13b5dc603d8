import sys
from pathlib import Path

from . import gm, mac, regfile, reset, switches, tapreg, tile, trim

CELLS = {**gm.CELLS, **switches.CELLS, **trim.CELLS, **reset.CELLS, **mac.CELLS, **regfile.CELLS, **tapreg.CELLS, **tile.CELLS}


def main(argv):
    if len(argv) < 2:
        sys.exit("usage: python -m meridian_mac.layout OUTDIR CELL [CELL ...]")
    folder = Path(argv[0])
    unknown = [name for name in argv[1:] if name not in CELLS]
    if unknown:
        sys.exit(f"no layout generator for {', '.join(unknown)}; known cells: {', '.join(CELLS)}")
    folder.mkdir(parents=True, exist_ok=True)
    for name in argv[1:]:
        CELLS[name]().write(folder / f"{name}.gds")
        print(f"wrote {folder / name}.gds")


if __name__ == "__main__":
    main(sys.argv[1:])
