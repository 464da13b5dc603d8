import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
for folder in (ROOT, ROOT / "tests"):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

from cases.readout.generate import VDD, table  # noqa: E402
from meridian_mac.bench.pattern import END_NS, cycles, read_edges, run  # noqa: E402
from meridian_mac.bench.rf_stimulus import EDGE_NS, HIGH_NS, edge_ns  # noqa: E402
from meridian_mac.design import RF_BITS  # noqa: E402

DELAY_NS = 1.5  # RCLK edge to the new word on RDATA
HERE = Path(__file__).resolve().parent


# WAVEFORMS
def rclk():
    points = [(0.0, 0.0)]
    for edge in read_edges():
        for centre, level in ((edge, VDD), (edge + HIGH_NS, 0.0)):
            points += [(centre - EDGE_NS / 2, VDD - level), (centre + EDGE_NS / 2, level)]
    return points + [(END_NS, 0.0)]


def rdata(bit, levels=None, delays=None):
    """RDATA bit of an ideal register file: each read's word DELAY_NS after its edge, or the delay that delays gives
    for (cycle, bit), or the fraction of VDD that levels gives, held until the next read changes it."""
    level = 0.0
    points = [(0.0, level)]
    for cycle, value in enumerate(run(cycles())):
        if value is None:
            continue
        new = (levels or {}).get((cycle, bit), value >> bit & 1) * VDD
        centre = edge_ns(cycle) + (delays or {}).get((cycle, bit), DELAY_NS)
        if new != level:
            points += [(centre - EDGE_NS / 2, level), (centre + EDGE_NS / 2, new)]
        level = new
    return points + [(END_NS, level)]


def waveform(levels=None, delays=None, stop_ns=None):
    """The file that rf_pattern writes, for an ideal register file with the given levels and delays."""
    return table([rclk()] + [rdata(bit, levels, delays) for bit in range(RF_BITS)], stop_ns)


# COMMITTED CASES
def garbled(text):
    lines = text.splitlines()
    lines[40] = lines[40].replace("e-", "x-", 1)
    return "\n".join(lines) + "\n"


def cases():
    clean = waveform()
    return {
        "clean.txt": clean,
        "garbled.txt": garbled(clean),
        "short.txt": waveform(stop_ns=300.0),
    }


def main():
    for name, text in cases().items():
        (HERE / name).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
