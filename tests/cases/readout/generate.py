import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from meridian_mac.design import RF_BITS  # noqa: E402
from meridian_mac.bench.readout import COLUMNS  # noqa: E402
from meridian_mac.bench.rf_stimulus import EDGE_NS, HIGH_NS, end_ns, reads  # noqa: E402

VDD = 1.4
DELAY_NS = 1.5  # every bit that changes, unless a case says otherwise
HERE = Path(__file__).resolve().parent


# WAVEFORMS
def rclk():
    points = [(0.0, 0.0)]
    for read in reads():
        for centre, level in ((read.edge_ns, VDD), (read.edge_ns + HIGH_NS, 0.0)):
            points += [(centre - EDGE_NS / 2, VDD - level), (centre + EDGE_NS / 2, level)]
    return points + [(end_ns(), 0.0)]


def rdata(bit, delays=None, shapes=None):
    """RDATA bit stepping to each word read, with its own delay or shape (time after the edge, fraction of VDD)."""
    level = float(reads()[0].value >> bit & 1 ^ 1) * VDD  # the first read always changes the bit
    points = [(0.0, level)]
    for index, read in enumerate(reads()):
        new = (read.value >> bit & 1) * VDD
        if (index, bit) in (shapes or {}):
            points += [(read.edge_ns + time, fraction * VDD) for time, fraction in shapes[index, bit]]
        elif new != level:
            centre = read.edge_ns + (delays or {}).get((index, bit), DELAY_NS)
            points += [(centre - EDGE_NS / 2, level), (centre + EDGE_NS / 2, new)]
        level = points[-1][1]
    return points + [(end_ns(), level)]


def interpolate(points, time):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= time <= t1:
            return v0 if t1 == t0 else v0 + (time - t0) / (t1 - t0) * (v1 - v0)
    return points[-1][1]


def waveform(delays=None, shapes=None, stop_ns=None):
    """The file that rf_read writes, for an ideal register file with the given delays and shapes."""
    return table([rclk()] + [rdata(bit, delays, shapes) for bit in range(RF_BITS)], stop_ns)


def table(signals, stop_ns=None):
    """The wrdata file of RCLK and the RDATA bits, each given as points (ns, volts), at every point of any."""
    times = sorted({round(time, 9) for signal in signals for time, _ in signal})
    if stop_ns is not None:
        times = [time for time in times if time <= stop_ns]
    lines = [" ".join(f"{name:<14}" for name in COLUMNS)]
    for time in times:
        row = [time * 1e-9] + [interpolate(signal, time) for signal in signals]
        lines.append(" " + "  ".join(f"{value: .7e}" for value in row))
    return "\n".join(lines) + "\n"


# COMMITTED CASES
# In hand.txt, RDATA3 falls on the read of 0x55 (edge at 14.25 ns) through 1.0 V at 1.95 ns and 0.2 V at
# 2.35 ns after the edge. It passes 0.7 V at 1.95 + (1.0 - 0.7) / 2.0 = 2.1 ns, later than every other bit.
HAND_SHAPE = {(1, 3): [(1.75, 1.0), (1.95, 1.0 / VDD), (2.35, 0.2 / VDD), (2.55, 0.0)]}


def garbled(text):
    lines = text.splitlines()
    lines[20] = lines[20].replace("e-", "x-", 1)
    return "\n".join(lines) + "\n"


# The cut leaves 1.40000 of the last 1.4000000e+00, the same value, so only the missing newline tells.
def cut(text):
    return text[:-7]


def underscored(text):
    lines = text.splitlines()
    lines[29] = lines[29].replace(" 0.0000000e+00", " 0.000_000e+00", 1)
    return "\n".join(lines) + "\n"


def not_utf8(text):
    lines = text.encode().splitlines()
    lines[12] = lines[12].replace(b"e+00", b"e\xff00", 1)
    return b"\n".join(lines) + b"\n"


def cases():
    clean = waveform()
    return {
        "clean.txt": clean,
        "hand.txt": waveform(shapes=HAND_SHAPE),
        "garbled.txt": garbled(clean),
        "short.txt": waveform(stop_ns=30.0),
        "cut.txt": cut(clean),
        "underscored.txt": underscored(clean),
    }


def byte_cases():
    return {"not_utf8.txt": not_utf8(waveform())}


def main():
    for name, text in cases().items():
        (HERE / name).write_text(text)
    for name, data in byte_cases().items():
        (HERE / name).write_bytes(data)
    return 0


if __name__ == "__main__":
    sys.exit(main())
