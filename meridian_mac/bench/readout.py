import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from meridian_mac.bench.files import post, read_text
from meridian_mac.bench.rf_stimulus import CYCLE_NS, end_ns, reads
from meridian_mac.design import RF_BITS

COLUMNS = ("time", "v(rclk)") + tuple(f"v(rdata{bit})" for bit in range(RF_BITS))
EDGE_TOLERANCE_NS = 0.05  # RCLK edges found in the file against the schedule's
END_TOLERANCE_NS = 1e-3
SETTLED = 0.1  # a settled bit lies within this fraction of the RCLK swing from its rail
MIN_SWING_V = 0.5

# float() alone would also take underscores and the digits of other scripts. nan and inf match, so that
# they are refused as not finite rather than as not a number.
NUMBER = re.compile(r"[-+]?(?:(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?|nan|inf(?:inity)?)", re.ASCII | re.IGNORECASE)


class ReadoutError(ValueError):
    pass


# WAVEFORM
@dataclass
class Waveform:
    times: list  # ns
    rclk: list
    bits: list  # one list of volts for each RDATA bit


def parse_waveform(text, columns=COLUMNS):
    """Time, RCLK and then one list of volts per further column, from a file that wrdata wrote."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise ReadoutError("the file is empty")
    if not text.endswith("\n"):
        raise ReadoutError("the last line has no newline, so the file is cut short")
    if tuple(word.lower() for word in lines[0]) != columns:
        raise ReadoutError(f"the header is {' '.join(lines[0])!r}, not {' '.join(columns)!r}")
    rows = []
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(columns):
            raise ReadoutError(f"line {number} has {len(words)} columns, not {len(columns)}")
        if not all(NUMBER.fullmatch(word) for word in words):
            raise ReadoutError(f"line {number} holds something that is not a number: {' '.join(words)!r}")
        row = [float(word) for word in words]
        if not all(math.isfinite(value) for value in row):
            raise ReadoutError(f"line {number} holds a value that is not finite")
        if rows and row[0] < rows[-1][0]:
            raise ReadoutError(f"line {number}: time runs backwards")
        rows.append(row)
    if len(rows) < 2:
        raise ReadoutError("the file holds fewer than two time points")
    values = list(zip(*rows))
    return Waveform([time * 1e9 for time in values[0]], list(values[1]), [list(column) for column in values[2:]])


def read_waveform(path):
    return parse_waveform(read_text(path, ReadoutError, named=True))


def crossings(times, values, level):
    """(time, rising) where values pass level, interpolated linearly; a sample on the level counts as below it."""
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1] > level, values[index] > level
        if before != after:
            fraction = (level - values[index - 1]) / (values[index] - values[index - 1])
            found.append((times[index - 1] + fraction * (times[index] - times[index - 1]), after))
    return found


def value_at(times, values, time):
    for index in range(1, len(times)):
        if times[index] >= time:
            span = times[index] - times[index - 1]
            if span <= 0:
                return values[index]
            return values[index - 1] + (time - times[index - 1]) / span * (values[index] - values[index - 1])
    return values[-1]


# RF_READ
def rclk_edges(wave, level, expected):
    """The rising crossings of RCLK, which must be the expected edges."""
    rising = [time for time, up in crossings(wave.times, wave.rclk, level) if up]
    if len(rising) != len(expected) or any(abs(found - want) > EDGE_TOLERANCE_NS for found, want in zip(rising, expected)):
        shown = ", ".join(f"{time:.3f}" for time in rising) or "none"
        raise ReadoutError(f"RCLK rises at {shown} ns, not at the {len(expected)} edges of the schedule")
    return rising


def rf_read(wave):
    """access_ns, hold_ns and extra_transitions over the judged reads; every read must settle on its word."""
    low, high = min(wave.rclk), max(wave.rclk)
    if high - low < MIN_SWING_V:
        raise ReadoutError(f"RCLK swings {high - low:.3g} V only")
    level = (low + high) / 2
    settled = SETTLED * (high - low)
    if wave.times[-1] < end_ns() - END_TOLERANCE_NS:
        raise ReadoutError(f"the waveform ends at {wave.times[-1]:.4g} ns, before the last read ends at {end_ns():g} ns")

    edges = rclk_edges(wave, level, [read.edge_ns for read in reads()])
    access, hold, extra = [], [], 0
    for index, read in enumerate(reads()):
        start = edges[index]
        stop = edges[index + 1] if index + 1 < len(edges) else start + CYCLE_NS
        where = f"read of word {read.word} at {read.edge_ns:g} ns"
        for bit, volts in enumerate(wave.bits):
            want = read.value >> bit & 1
            final = value_at(wave.times, volts, stop)
            if abs(final - (high if want else low)) > settled:
                if abs(final - (low if want else high)) <= settled:
                    raise ReadoutError(f"{where}: RDATA{bit} settles at {final:.3f} V, the wrong value")
                raise ReadoutError(f"{where}: RDATA{bit} never settles, {final:.3f} V at {stop:.3f} ns")
            if not read.judged:
                continue
            before = read.previous >> bit & 1
            if (value_at(wave.times, volts, start) > level) != bool(before):
                raise ReadoutError(f"{where}: RDATA{bit} does not hold the previous word at the edge")
            passes = [time - start for time, _ in crossings(wave.times, volts, level) if start <= time < stop]
            changed = before != want
            extra += len(passes) - 1 if changed else len(passes)
            if passes:
                hold.append(passes[0])
            if changed:
                access.append(passes[-1])
    if not access:
        raise ReadoutError("no judged read changes a bit")
    return {"access_ns": max(access), "hold_ns": min(hold), "extra_transitions": extra}


# POST STEP
BENCHES = {"rf_read": ("rdata.txt", rf_read)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meridian_mac.bench.readout")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("folder", help="the run's folder")
    args = parser.parse_args(argv)
    name, figures = BENCHES[args.bench]
    return post(lambda: figures(read_waveform(Path(args.folder) / name)), ReadoutError)


if __name__ == "__main__":
    sys.exit(main())
