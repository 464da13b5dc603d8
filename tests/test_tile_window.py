import re

import pytest

from conftest import CASES, ROOT
from meridian_mac.bench import tile_window
from meridian_mac.bench.files import MeasureError, read_text, read_values
from meridian_mac.bench.readout import ReadoutError
from meridian_mac.bench.rf_stimulus import CYCLE_NS, EDGE_NS, INPUT_DELAY_NS, clock_points, edge_ns
from meridian_mac.bench.taps import Read, memory, tap_codes
from meridian_mac.bench.tile_window import (
    COLUMNS, END_NS, TAP_CYCLES, WINDOW_NS, check_schedule, expected, judge, main, parse_waveform, reads,
    reference_codes, swapped_window_error_pct)
from meridian_mac.design import code_value

VDD = 1.4
DELAY_NS = 0.3  # RCLK edge to every change of B and TRIM, unless a case says otherwise
REFERENCE_V = 0.05
TAPS, TRIMS = expected()
STIMULUS = ROOT / "benches" / "tile_window_stimulus.inc"
SWAP_CASE = CASES / "tile_window" / "swap_tap_bits_tt.txt"


# SYNTHETIC WAVEFORMS
def interpolate(points, time):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= time <= t1:
            return v0 if t1 == t0 else v0 + (time - t0) / (t1 - t0) * (v1 - v0)
    return points[-1][1]


def output(values, bit, delays):
    """One output bit that takes each cycle's value its delay after the cycle's RCLK edge."""
    level = 0.0
    points = [(0.0, level)]
    for cycle, value in enumerate(values):
        new = ((value or 0) >> bit & 1) * VDD
        centre = edge_ns(cycle) + delays.get((cycle, bit), DELAY_NS)
        if new != level:
            points += [(centre - EDGE_NS / 2, level), (centre + EDGE_NS / 2, new)]
        level = new
    return points + [(END_NS + 1.0, level)]


def ramp(end_v):
    """An output held at zero through the reset, then integrating evenly up to the window's end."""
    return [(0.0, 0.0), (edge_ns(tile_window.RESET_EDGE), 0.0), (WINDOW_NS, end_v), (END_NS + 1.0, end_v)]


def waveform(b=None, trim=None, delays=None, tile_v=REFERENCE_V, reference_v=REFERENCE_V, stop_ns=END_NS):
    """What tile_window writes for a tile whose B and TRIM follow the schedule but for the values that b and
    trim give for a cycle, with windows that end at tile_v and reference_v."""
    b_values = [(b or {}).get(cycle, value) for cycle, value in enumerate(TAPS)]
    trim_values = [(trim or {}).get(cycle, value) for cycle, value in enumerate(TRIMS)]
    edges = tile_window.edges()
    signals = [[(time, level * VDD) for time, level in clock_points(edges, END_NS + 1.0)]]
    signals += [output(b_values, bit, delays or {}) for bit in range(4)]
    signals += [output(trim_values, bit, {}) for bit in range(3)]
    signals += [ramp(tile_v), ramp(reference_v)]
    times = sorted({round(time, 9) for signal in signals for time, _ in signal if time <= stop_ns} | {stop_ns})
    lines = [" ".join(f"{name:<14}" for name in COLUMNS)]
    for time in times:
        row = [time * 1e-9] + [interpolate(signal, time) for signal in signals]
        lines.append(" " + "  ".join(f"{value: .12e}" for value in row))
    return "\n".join(lines) + "\n"


def log(tile_end=REFERENCE_V):
    return (f"No. of Data Rows : 17731\ntile_end            =  {tile_end:.6e}\n"
            "Note: Simulation executed from .control section\n")


def figures(tile_end=None, report=None, **options):
    wave = parse_waveform(waveform(**options))
    return judge(wave, options.get("tile_v", REFERENCE_V) if tile_end is None else tile_end, report)


def run_main(tmp_path, capsys, text=None, run_log=None):
    if text is not None:
        (tmp_path / "window.txt").write_text(text)
    if run_log is not None:
        (tmp_path / "run.log").write_text(run_log)
    code = main(["figures", str(tmp_path)])
    return code, capsys.readouterr()


def printed(output):
    return dict(line.split(" = ") for line in output.out.splitlines())


# SCHEDULE
def test_reads_per_edge():
    schedule = reads()
    assert len(schedule) == 29
    assert schedule[:3] == [Read(12, 0, 0), Read(12, 0, 0), Read(15, 0, 1)]
    assert schedule[3:27] == [Read(tap // 2, tap % 2, 0) for tap in range(24)]
    assert schedule[27] == schedule[28] == schedule[26]


def test_expected_outputs():
    assert [TAPS[cycle] for cycle in TAP_CYCLES] == tap_codes()
    # read 2 puts the trim word's low nibble on B in cycle 3, while RST is still high
    assert TAPS[:4] == [None, 0, 0, 0x5] and TAPS[28] == tap_codes()[-1]
    assert TRIMS == [0b111] * 3 + [0b101] * 26


def test_window_timing():
    assert WINDOW_NS == edge_ns(28) == 176.75
    assert END_NS == 177.25
    assert list(TAP_CYCLES) == list(range(4, 28))


def test_reference_codes_follow_the_tile():
    codes = reference_codes()
    assert codes[:4] == [0] * 4 and codes[4:28] == tap_codes() and codes[28] == tap_codes()[-1]
    assert codes[4:] == TAPS[4:]


def test_schedule_refuses_a_preset_release_on_a_trim_load():
    check_schedule()
    # released just after edge 3, where read 2 loads TRIM
    with pytest.raises(ValueError, match="PRESETN rises just after edge 3, where a trim load is due"):
        check_schedule(presetn=[0] * 4 + [1] * 25)
    schedule = reads()
    schedule[0] = Read(15, 0, 1)
    with pytest.raises(ValueError, match="PRESETN rises just after edge 1, where a trim load is due"):
        check_schedule(schedule)


def test_schedule_refuses_taps_out_of_place():
    schedule = reads()
    schedule[8], schedule[9] = schedule[9], schedule[8]
    with pytest.raises(ValueError, match="24 tap codes in order"):
        check_schedule(schedule)
    with pytest.raises(ValueError, match="one for each RCLK edge"):
        check_schedule(reads()[:-1])


def test_hand_swap_prediction():
    # bits 1 and 2 swapped: codes 3, 2, 4, 12 and 13 become 5, 4, 2, 10 and 11, so the taps sum to 63, not 57
    assert sum(code_value(code) for code in tap_codes()) == 57
    assert swapped_window_error_pct() == pytest.approx(100 * 6 / 57)
    assert swapped_window_error_pct() == pytest.approx(10.53, abs=0.005)


def test_hand_swap():
    found = read_values(read_text(SWAP_CASE, MeasureError, named=True), ["window_error_signed_pct"])
    predicted = swapped_window_error_pct()
    assert abs(found["window_error_signed_pct"] - predicted) <= 0.25 * abs(predicted)


# STIMULUS AND DECK
def source(name):
    block = re.search(rf"^v{name} {name} 0 pwl\((.*?)\)", STIMULUS.read_text(), re.MULTILINE | re.DOTALL)[1]
    words = block.replace("+", " ").split()
    return [(float(time[:-1]), VDD if level == "{vdd}" else 0.0) for time, level in zip(words[::2], words[1::2])]


def level(name, time):
    return round(interpolate(source(name), time) / VDD)


def test_committed_stimulus_matches_the_schedule(tmp_path):
    main(["stimulus", str(tmp_path / "stimulus.inc")])
    text = (tmp_path / "stimulus.inc").read_text()
    assert text == STIMULUS.read_text()
    assert text.startswith("* Written by python3 -m meridian_mac.bench.tile_window stimulus")
    assert "the run ends at 177.25 ns" in text.splitlines()[1]
    assert ".csparam window_at = 176.75e-9\n" in text
    assert ".tran" not in text


@pytest.mark.parametrize("edge", range(29))
def test_sequencer_inputs_per_edge(edge):
    read = reads()[edge]
    at = edge_ns(edge)
    assert sum(level(f"raddr{bit}", at) << bit for bit in range(4)) == read.word
    assert level("nsel", at) == read.nsel and level("tload", at) == read.tload
    # each input settles INPUT_DELAY_NS after the edge before
    if edge:
        before = edge_ns(edge - 1) + INPUT_DELAY_NS + EDGE_NS / 2
        assert sum(level(f"raddr{bit}", before) << bit for bit in range(4)) == read.word


def test_presetn_rises_just_after_edge_1():
    assert level("presetn", 0.0) == level("presetn", edge_ns(1)) == 0
    assert interpolate(source("presetn"), edge_ns(1) + INPUT_DELAY_NS - 0.05) == 0.0
    assert interpolate(source("presetn"), edge_ns(1) + INPUT_DELAY_NS + 0.05) == VDD
    assert not reads()[0].tload
    assert level("presetn", END_NS) == 1


def test_rst_falls_on_edge_5():
    points = source("rst")
    edge = edge_ns(5)
    assert interpolate(points, 0.0) == interpolate(points, edge - 0.05) == VDD
    assert interpolate(points, edge) == pytest.approx(VDD / 2)
    assert interpolate(points, edge + 0.05) == interpolate(points, END_NS) == 0.0


@pytest.mark.parametrize("cycle", range(29))
def test_reference_b_changes_on_the_rclk_edges(cycle):
    middle = edge_ns(cycle) + CYCLE_NS / 2 if cycle < 28 else END_NS
    assert sum(level(f"refb{bit}", middle) << bit for bit in range(4)) == reference_codes()[cycle]
    if cycle:
        for bit in range(4):
            assert level(f"refb{bit}", edge_ns(cycle) - 0.05) == reference_codes()[cycle - 1] >> bit & 1
            assert level(f"refb{bit}", edge_ns(cycle) + 0.05) == reference_codes()[cycle] >> bit & 1


def test_reference_trim_is_the_trim_word():
    text = STIMULUS.read_text()
    assert re.findall(r"^vreftrim(\d) reftrim\1 0 (\S+)$", text, re.MULTILINE) == [
        ("0", "{vdd}"), ("1", "0"), ("2", "{vdd}")]


def test_storage_nodes_hold_the_memory():
    text = STIMULUS.read_text().replace("\n+ ", " ")
    found = dict(re.findall(r"v\((xtile\.xregfile_xbit\d+_\d_qb?)\)=(\S+)", text))
    assert len(found) == 16 * 8 * 2
    for word, value in enumerate(memory()):
        for bit in range(8):
            high = value >> bit & 1
            assert found[f"xtile.xregfile_xbit{word}_{bit}_q"] == ("{vdd}" if high else "0")
            assert found[f"xtile.xregfile_xbit{word}_{bit}_qb"] == ("0" if high else "{vdd}")


# CLEAN RUN
def test_clean_run():
    wrong = []
    found = figures(report=wrong.append)
    assert found["tap_errors"] == 0 and found["trim_errors"] == 0
    assert wrong == []
    assert found["b_skew_ps"] == pytest.approx(0, abs=1e-6)
    assert all(found[f"b{bit}_delay_ns"] == pytest.approx(DELAY_NS) for bit in range(4))
    assert found["window_error_pct"] == pytest.approx(0, abs=1e-9)


def test_main_prints_the_figures(tmp_path, capsys):
    code, output = run_main(tmp_path, capsys, waveform(delays={(9, 1): 0.34}, tile_v=0.0498), log(0.0498))
    assert code == 0
    assert output.out.splitlines() == [
        "tap_errors = 0", "trim_errors = 0", "b0_delay_ns = 0.3", "b1_delay_ns = 0.34", "b2_delay_ns = 0.3",
        "b3_delay_ns = 0.3", "b_skew_ps = 40", "tile_window_mv = 49.8", "ref_window_mv = 50",
        "window_error_signed_pct = -0.4", "window_error_pct = 0.4"]
    assert output.err == ""


# WRONG TAPS AND TRIM
@pytest.mark.parametrize("cycle", [TAP_CYCLES[0], 17, TAP_CYCLES[-1]])
def test_one_wrong_tap(cycle):
    wrong = []
    found = figures(b={cycle: TAPS[cycle] ^ 0b0100}, report=wrong.append)
    assert found["tap_errors"] == 1 and found["trim_errors"] == 0
    assert wrong == [f"cycle {cycle}, tap {cycle - 4}: B bits 0x4 wrong against {TAPS[cycle]:#x}"]


def test_wrong_b_outside_the_window_is_not_a_tap_error():
    assert figures(b={3: 0})["tap_errors"] == 0


def test_swapped_b1_and_b2():
    swapped = {cycle: tile_window.swap_bits(TAPS[cycle]) for cycle in TAP_CYCLES}
    assert figures(b=swapped)["tap_errors"] == sum(swapped[cycle] != TAPS[cycle] for cycle in TAP_CYCLES) == 11


@pytest.mark.parametrize("cycle, value", [(1, 0b101), (20, 0b100), (27, 0b111)])
def test_wrong_trim_bit(cycle, value):
    wrong = []
    found = figures(trim={cycle: value}, report=wrong.append)
    assert found["trim_errors"] > 0 and found["tap_errors"] == 0
    assert f"cycle {cycle}: TRIM bits" in wrong[0]


def test_trim_loaded_one_cycle_late():
    assert figures(trim={3: 0b111})["trim_errors"] == 1


def test_wrong_lines_are_printed_before_a_later_failure(tmp_path, capsys):
    code, output = run_main(tmp_path, capsys, waveform(b={10: 0}, reference_v=0.0), log())
    assert code == 1 and output.out == ""
    assert output.err.splitlines()[0] == "cycle 10, tap 6: B bits 0x2 wrong against 0x2"
    assert output.err.splitlines()[1].startswith("error: the reference window ends at 0.000 mV")


# SKEW
@pytest.mark.parametrize("slow, fast", [(0, 1), (1, 0)])
def test_skew_is_the_spread_at_one_edge(slow, fast):
    # edge 9 moves B0 and B1 (tap 5, 0x0 to 0x3)
    found = figures(delays={(9, slow): 0.8, (9, fast): 0.3})
    assert (TAPS[8], TAPS[9]) == (0x0, 0x3)
    assert found["b_skew_ps"] == pytest.approx(500)
    assert found[f"b{slow}_delay_ns"] == pytest.approx(0.8)


def test_skew_over_bits_2_and_3():
    # edge 14 (0x4 to 0x8) moves B2 down and B3 up
    found = figures(delays={(14, 3): 0.45, (14, 2): 0.3})
    assert (TAPS[13], TAPS[14]) == (0x4, 0x8)
    assert found["b_skew_ps"] == pytest.approx(150)


@pytest.mark.parametrize("extra_ps, shown", [(50.5, "50.5"), (49.5, "49.5")])
def test_skew_near_50_ps_is_printed(tmp_path, capsys, extra_ps, shown):
    code, output = run_main(tmp_path, capsys, waveform(delays={(9, 1): DELAY_NS + extra_ps / 1000}), log())
    assert code == 0
    assert printed(output)["b_skew_ps"] == shown


def test_edge_28_is_left_out():
    # B moving on the last edge of the run is not timed
    found = figures(b={28: 0b0110}, delays={(28, 0): 0.45})
    assert found["b_skew_ps"] == pytest.approx(0, abs=1e-6)


# WINDOW
@pytest.mark.parametrize("tile_v, signed", [(0.0505, 1.0), (0.0495, -1.0), (0.050505, 1.01), (0.04995, -0.1)])
def test_window_error_both_signs(tile_v, signed):
    found = figures(tile_v=tile_v)
    assert found["tile_window_mv"] == pytest.approx(tile_v * 1e3)
    assert found["ref_window_mv"] == pytest.approx(50)
    assert found["window_error_signed_pct"] == pytest.approx(signed)
    assert found["window_error_pct"] == pytest.approx(abs(signed))


@pytest.mark.parametrize("tile_v, shown", [(0.050505, "1.01"), (0.049505, "0.99")])
def test_window_error_near_1_percent_is_printed(tmp_path, capsys, tile_v, shown):
    code, output = run_main(tmp_path, capsys, waveform(tile_v=tile_v), log(tile_v))
    assert code == 0
    assert printed(output)["window_error_pct"] == shown


@pytest.mark.parametrize("reference_v, fails", [(0.0101, False), (0.010, True), (0.005, True), (-0.05, True)])
def test_reference_window_must_integrate(reference_v, fails):
    if fails:
        with pytest.raises(ReadoutError, match="not above 10 mV, so it never integrated"):
            figures(reference_v=reference_v)
    else:
        assert figures(reference_v=reference_v)["ref_window_mv"] == pytest.approx(10.1)


@pytest.mark.parametrize("offset, code", [(0.0009, 0), (-0.0009, 0), (0.0011, 1), (-0.0011, 1)])
def test_deck_measure_against_the_waveform(tmp_path, capsys, offset, code):
    result, output = run_main(tmp_path, capsys, waveform(), log(REFERENCE_V + offset))
    assert result == code
    if code:
        assert output.out == "" and "the deck measures the tile's window at" in output.err


# FAILURES
def expect_failure(tmp_path, capsys, message, text=None, run_log=None):
    code, output = run_main(tmp_path, capsys, text, run_log)
    assert code == 1
    assert output.out == ""
    assert output.err.startswith("error: ") and output.err.count("\n") == 1
    assert message in output.err


CLEAN = waveform()
HEADER, *ROWS = CLEAN.splitlines()


def with_line(line, words):
    lines = CLEAN.splitlines()
    lines[line] = words
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("text, message", [
    ("", "the file is empty"),
    (CLEAN.replace("v(xtile.b2)", "v(b2)"), "the header is"),
    (CLEAN.replace("ref_vd", "refvd"), "the header is"),
    (with_line(40, ROWS[39].rsplit(None, 1)[0]), "line 41 has 10 columns, not 11"),
    (with_line(40, ROWS[39].replace("e-", "x-", 1)), "line 41 holds something that is not a number"),
    (CLEAN[:-1], "the last line has no newline"),
    (waveform(stop_ns=170.0), "ends at 170 ns, before the schedule ends at 177.25 ns"),
])
def test_bad_waveform_fails(tmp_path, capsys, text, message):
    expect_failure(tmp_path, capsys, message, text, log())


def test_missing_waveform_fails(tmp_path, capsys):
    expect_failure(tmp_path, capsys, "can't read", None, log())


def test_missing_run_log_fails(tmp_path, capsys):
    expect_failure(tmp_path, capsys, "run.log", CLEAN, None)


@pytest.mark.parametrize("run_log, message", [
    ("No. of Data Rows : 17731\n", "no value for tile_end"),
    ("tile_end            =  failed\n", "tile_end = 'failed' is not a finite number"),
    ("tile_end = 0.05\ntile_end = 0.05\n", "tile_end is given a second time"),
])
def test_bad_run_log_fails(tmp_path, capsys, run_log, message):
    expect_failure(tmp_path, capsys, message, CLEAN, run_log)


def test_rclk_off_the_schedule_fails():
    shifted = CLEAN.splitlines()
    rows = [line.split() for line in shifted[1:]]
    late = [" " + "  ".join([f"{float(words[0]) + 0.2e-9: .12e}", *words[1:]]) for words in rows]
    with pytest.raises(ReadoutError, match="not at the 29 edges"):
        judge(parse_waveform("\n".join([shifted[0]] + late) + "\n"), REFERENCE_V)
