import sys
from pathlib import Path

from meridian_mac.bench import readout, taps
from meridian_mac.bench.files import MeasureError, bench_main, read_text, read_values
from meridian_mac.bench.readout import ReadoutError, value_at
from meridian_mac.bench.rf_stimulus import CYCLE_NS, EDGE_NS, clock_points, edge_ns, input_points, source_lines
from meridian_mac.bench.stimulus import value_code
from meridian_mac.bench.taps import CLEAR_WORD, PRESET_TRIM, TRIM_BITS, TRIM_VALUE, TRIM_WORD, Read, memory, tap_codes
from meridian_mac.design import BITS, RF_ADDRESS_BITS, RF_BITS, RF_WORDS, code_value, tap_values

PRESET_EDGES = 2  # PRESETN low at edges 0 and 1
TRIM_CYCLE = 3  # first cycle with the loaded trim code
TAP_CYCLES = range(4, 28)  # tap n in cycle n + 4
RESET_EDGE = 5  # RST falls here, after the reset cycle of tap 0
SKEW_CYCLES = range(2, 28)
WINDOW_NS = edge_ns(TAP_CYCLES[-1] + 1)
END_NS = WINDOW_NS + 0.5
STORAGE_NODE = "xtile.xregfile_xbit{word}_{bit}_{side}"  # side q or qb
SWAPPED_BITS = (1, 2)
MIN_REFERENCE_V = 0.01
MEASURE_TOLERANCE_V = 1e-3
WAVEFORM = "window.txt"
COLUMNS = (("time", "v(rclk)") + tuple(f"v(xtile.b{bit})" for bit in range(BITS))
           + tuple(f"v(xtile.trim{bit})" for bit in range(TRIM_BITS)) + ("tile_vd", "ref_vd"))
TILE_COLUMN = BITS + TRIM_BITS  # of Waveform.bits
REFERENCE_COLUMN = TILE_COLUMN + 1


# SCHEDULE
def reads():
    """Read k of the sequencer, presented for RCLK edge k. The trim word is read first, then the 24 taps, and
    the last two edges repeat the last tap."""
    found = [Read(CLEAR_WORD, 0, 0), Read(CLEAR_WORD, 0, 0), Read(TRIM_WORD, 0, 1)]
    found += [Read(tap // 2, tap % 2, 0) for tap in range(len(tap_values()))]
    return found + [found[-1]] * 2


EDGES = len(reads())
TRIM_CYCLES = range(EDGES - 1)  # the run ends half a nanosecond into the last cycle


def edges():
    return [edge_ns(index) for index in range(EDGES)]


def presetn_levels():
    return [int(edge >= PRESET_EDGES) for edge in range(EDGES)]


def expected():
    return taps.expected(reads(), presetn_levels())


def reference_codes():
    """B[3:0] of the reference MAC in each cycle: zero up to the window, then the taps, and the last tap after
    it."""
    codes = tap_codes()
    return [0] * TAP_CYCLES[0] + codes + [codes[-1]] * (EDGES - TAP_CYCLES[-1] - 1)


def check_schedule(schedule=None, presetn=None):
    schedule = reads() if schedule is None else schedule
    presetn = presetn_levels() if presetn is None else presetn
    if len(schedule) != EDGES or len(presetn) != EDGES:
        raise ValueError(f"the schedule must give {EDGES} reads and PRESETN levels, one for each RCLK edge")
    for read in schedule:
        if not (0 <= read.word < RF_WORDS and read.nsel in (0, 1) and read.tload in (0, 1)):
            raise ValueError(f"{read} is out of range")

    # PRESETN rises just after the edge before its first high level
    release = presetn.index(1) - 1 if 1 in presetn else -1
    if release > 0 and schedule[release - 1].tload:
        raise ValueError(f"PRESETN rises just after edge {release}, where a trim load is due")

    outputs, trims = taps.expected(schedule, presetn)
    if [outputs[cycle] for cycle in TAP_CYCLES] != tap_codes():
        raise ValueError("the tap register does not show the 24 tap codes in order")
    if outputs[-1] != tap_codes()[-1]:
        raise ValueError("B does not keep the last tap up to the end of the window")
    if code_value(outputs[RESET_EDGE - 1]) != 0 or RESET_EDGE != TAP_CYCLES[0] + 1:
        raise ValueError("RST must fall at the end of the cycle of tap 0, which must be zero")
    loaded = TRIM_VALUE & PRESET_TRIM
    if trims[:TRIM_CYCLE] != [PRESET_TRIM] * TRIM_CYCLE or trims[TRIM_CYCLE:] != [loaded] * (EDGES - TRIM_CYCLE):
        raise ValueError(f"TRIM does not keep the preset up to cycle {TRIM_CYCLE} and the trim word from there on")
    if reference_codes()[TAP_CYCLES[0]:TAP_CYCLES[-1] + 1] != tap_codes():
        raise ValueError("the reference B does not play the taps in the tile's cycles")


# STIMULUS
def edge_points(levels, edges, end):
    """A level for each cycle, changing on a ramp centred on the cycle's clock edge."""
    points = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            centre = edges[index]
            points += [(centre - EDGE_NS / 2, levels[index - 1]), (centre + EDGE_NS / 2, levels[index])]
    return points + [(end, levels[-1])]


def storage_lines():
    lines = []
    for word, value in enumerate(memory()):
        values = []
        for bit in range(RF_BITS):
            high = value >> bit & 1
            values += [f"v({STORAGE_NODE.format(word=word, bit=bit, side='q')})={'{vdd}' if high else 0}",
                       f"v({STORAGE_NODE.format(word=word, bit=bit, side='qb')})={0 if high else '{vdd}'}"]
        lines += [".ic " + " ".join(values[:8]), "+ " + " ".join(values[8:])]
    return lines


def stimulus():
    check_schedule()
    clock = edges()
    schedule = reads()
    lines = ["* MEASURE", f".csparam window_at = {round(WINDOW_NS, 6):g}e-9", "", "* CLOCK"]
    lines += source_lines("rclk", clock_points(clock, END_NS))

    lines += ["", "* SEQUENCER"]
    for bit in range(RF_ADDRESS_BITS):
        lines += source_lines(f"raddr{bit}", input_points([read.word >> bit & 1 for read in schedule], clock, END_NS))
    lines += source_lines("nsel", input_points([read.nsel for read in schedule], clock, END_NS))
    lines += source_lines("tload", input_points([read.tload for read in schedule], clock, END_NS))
    lines += source_lines("presetn", input_points(presetn_levels(), clock, END_NS))

    lines += ["", "* RESET"]
    lines += source_lines("rst", edge_points([int(edge < RESET_EDGE) for edge in range(EDGES)], clock, END_NS))

    lines += ["", "* REFERENCE MAC"]
    codes = reference_codes()
    for bit in range(BITS):
        lines += source_lines(f"refb{bit}", edge_points([code >> bit & 1 for code in codes], clock, END_NS))
    trim = TRIM_VALUE & PRESET_TRIM
    lines += [f"vreftrim{bit} reftrim{bit} 0 {'{vdd}' if trim >> bit & 1 else 0}" for bit in range(TRIM_BITS)]

    lines += ["", "* REGISTER FILE"]
    return lines + storage_lines()


# HAND CALCULATION
def swap_bits(code, bits=SWAPPED_BITS):
    first, second = bits
    if (code >> first & 1) == (code >> second & 1):
        return code
    return code ^ (1 << first | 1 << second)


def swapped_window_error_pct(values=None):
    """window_error_signed_pct of a tile whose B1 and B2 are swapped between tapreg and the MAC, taking each
    window as the sum of its tap values."""
    values = tap_values() if values is None else values
    swapped = [code_value(swap_bits(value_code(value))) for value in values]
    return 100 * (sum(swapped) - sum(values)) / sum(values)


# WAVEFORM
def parse_waveform(text):
    """RCLK, B0 to B3 and TRIM0 to TRIM2 at the MAC's inputs, and the two windows, from tile_window's file."""
    return readout.parse_waveform(text, COLUMNS)


def read_waveform(path):
    return parse_waveform(read_text(path, ReadoutError, named=True))


def read_measure(path):
    return read_values(read_text(path, MeasureError, named=True), ["tile_end"])["tile_end"]


# READOUT
def windows(wave, tile_end):
    tile = value_at(wave.times, wave.bits[TILE_COLUMN], WINDOW_NS)
    reference = value_at(wave.times, wave.bits[REFERENCE_COLUMN], WINDOW_NS)
    if not reference > MIN_REFERENCE_V:
        raise ReadoutError(f"the reference window ends at {reference * 1e3:.3f} mV, "
                           f"not above {MIN_REFERENCE_V * 1e3:g} mV, so it never integrated")
    if abs(tile_end - tile) > MEASURE_TOLERANCE_V:
        raise ReadoutError(f"the deck measures the tile's window at {tile_end * 1e3:.3f} mV at {WINDOW_NS:g} ns "
                           f"and the waveform gives {tile * 1e3:.3f} mV")
    # sign-off takes a lone max, which a negative error would meet, so the row gets the magnitude
    signed = 100 * (tile - reference) / reference
    return {"tile_window_mv": tile * 1e3, "ref_window_mv": reference * 1e3,
            "window_error_signed_pct": signed, "window_error_pct": abs(signed)}


def judge(wave, tile_end, report=None):
    """Figures of a run. Each line of the wrong sub-intervals goes to report before a later check can fail."""
    timing = taps.clock(wave, edges(), END_NS)
    found, wrong = taps.sample_errors(wave, timing, expected(), TAP_CYCLES, TRIM_CYCLES)
    for line in wrong if report else []:
        report(line)
    found |= taps.delays(wave, timing, SKEW_CYCLES)
    return found | windows(wave, tile_end)


# POST STEP
def figures(folder):
    folder = Path(folder)
    measured = read_measure(folder / "run.log")
    return judge(read_waveform(folder / WAVEFORM), measured, lambda line: print(line, file=sys.stderr))


def main(argv=None):
    summary = f"* {EDGES} RCLK edges of {CYCLE_NS} ns. The window is read at {WINDOW_NS:g} ns, and the run ends at {END_NS:g} ns."
    return bench_main(argv, "tile_window", "tile_window", summary, stimulus, figures, (ReadoutError, MeasureError),
                      "tap and trim errors, B skew and window error of a run")


if __name__ == "__main__":
    sys.exit(main())
