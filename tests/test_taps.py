import re

import pytest

from conftest import ROOT
from meridian_mac.bench import taps
from meridian_mac.bench.readout import ReadoutError, value_at
from meridian_mac.bench.rf_stimulus import EDGE_NS, HIGH_NS, INPUT_DELAY_NS, edge_ns
from meridian_mac.bench.taps import (
    COLUMNS, COMPARED_NS, END_NS, TAP_CYCLES, Read, expected, judge, main, memory, parse_waveform, reads, tap_codes)

VDD = 1.8
DELAY_NS = 0.3  # RCLK edge to every change of B and TRIM, unless a case says otherwise
TAPS, TRIMS = expected()
STIMULUS = ROOT / "benches" / "tapreg_taps_stimulus.inc"


# SYNTHETIC WAVEFORMS
def interpolate(points, time):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= time <= t1:
            return v0 if t1 == t0 else v0 + (time - t0) / (t1 - t0) * (v1 - v0)
    return points[-1][1]


def rclk(late=None):
    points = [(0.0, 0.0)]
    for index in range(taps.EDGES):
        edge = edge_ns(index) + (late or {}).get(index, 0.0)
        for centre, level in ((edge, VDD), (edge + HIGH_NS, 0.0)):
            points += [(centre - EDGE_NS / 2, VDD - level), (centre + EDGE_NS / 2, level)]
    return points + [(END_NS, 0.0)]


def output(values, bit, levels, delays, shift):
    """One output bit that takes each cycle's value (or the fraction of VDD that levels gives for (cycle, bit))
    its delay after the cycle's RCLK edge, shift cycles late."""
    level = 0.0
    points = [(0.0, level)]
    for cycle, value in enumerate(values):
        new = levels.get((cycle, bit), (value or 0) >> bit & 1) * VDD
        centre = edge_ns(cycle + shift) + delays.get((cycle, bit), DELAY_NS)
        if new != level:
            points += [(centre - EDGE_NS / 2, level), (centre + EDGE_NS / 2, new)]
        level = new
    return points + [(END_NS + 1.0, level)]


def waveform(b=None, trim=None, levels=None, trim_levels=None, delays=None, shapes=None, shift=0, late=None,
             stop_ns=END_NS):
    """What tapreg_taps writes for a tapreg whose B and TRIM follow the schedule, but for the values that b and
    trim give for a cycle, and the shapes of B bits (points in ns after the cycle's edge, fractions of VDD) that
    shapes gives for (cycle, bit)."""
    b_values = [(b or {}).get(cycle, value) for cycle, value in enumerate(TAPS)]
    trim_values = [(trim or {}).get(cycle, value) for cycle, value in enumerate(TRIMS)]
    signals = [rclk(late)]
    signals += [output(b_values, bit, levels or {}, delays or {}, shift) for bit in range(4)]
    signals += [output(trim_values, bit, trim_levels or {}, {}, 0) for bit in range(3)]
    for (cycle, bit), shape in (shapes or {}).items():
        edge = edge_ns(cycle)
        kept = [point for point in signals[1 + bit] if not edge <= point[0] <= edge + taps.CYCLE_NS]
        start = interpolate(signals[1 + bit], edge)
        stop = interpolate(signals[1 + bit], edge + taps.CYCLE_NS)
        added = [(edge, start)] + [(edge + time, fraction * VDD) for time, fraction in shape]
        signals[1 + bit] = sorted(kept + added + [(edge + taps.CYCLE_NS, stop)])
    times = sorted({round(time, 9) for signal in signals for time, _ in signal if time <= stop_ns} | {stop_ns})
    lines = [" ".join(f"{name:<14}" for name in COLUMNS)]
    for time in times:
        row = [time * 1e-9] + [interpolate(signal, time) for signal in signals]
        lines.append(" " + "  ".join(f"{value: .7e}" for value in row))
    return "\n".join(lines) + "\n"


def log(b3_mid=VDD):
    return (f"No. of Data Rows : 18305\nb3_mid              =  {b3_mid:.6e}\n"
            "Note: Simulation executed from .control section\n")


def judged(text, report=None):
    """judge with the deck's measure taken from the waveform itself."""
    wave = parse_waveform(text)
    return judge(wave, value_at(wave.times, wave.bits[3], COMPARED_NS), report)


def figures(**options):
    return judged(waveform(**options))


def run_main(tmp_path, capsys, text=None, run_log=None):
    if text is not None:
        (tmp_path / "taps.txt").write_text(text)
    if run_log is not None:
        (tmp_path / "run.log").write_text(run_log)
    code = main(["figures", str(tmp_path)])
    return code, capsys.readouterr()


def flipped(cycle, mask=0b1000):
    return {cycle: TAPS[cycle] ^ mask}


# SCHEDULE
def test_words_hold_the_taps_two_to_a_word_and_the_trim_code():
    assert tap_codes() == [0, 1, 1, 1, 0, 3, 2, 2, 0, 4, 8, 12, 13, 12, 8, 4, 0, 2, 2, 3, 0, 1, 1, 1]
    assert memory() == [0x10, 0x11, 0x30, 0x22, 0x40, 0xC8, 0xCD, 0x48, 0x20, 0x32, 0x10, 0x11, 0, 0, 0, 0xA5]
    assert memory()[15] & 0b111 == 0b101


def test_reads_per_edge():
    schedule = reads()
    assert len(schedule) == 29
    assert schedule[:4] == [Read(12, 0, 1), Read(12, 0, 1), Read(12, 0, 0), Read(15, 0, 1)]
    assert [(read.word, read.nsel) for read in schedule[4:28]] == [(tap // 2, tap % 2) for tap in range(24)]
    assert [read.tload for read in schedule] == [1, 1, 0, 1] + [0] * 25
    assert schedule[28] == schedule[27]


def test_expected_outputs():
    assert [TAPS[cycle] for cycle in TAP_CYCLES] == tap_codes()
    assert TAPS[1:5] == [0, 0, 0, 5]
    # read 3 loads TRIM at edge 4
    assert TRIMS == [0b111] * 4 + [0b101] * 25


def test_preset_overrides_a_trim_load():
    schedule = reads()
    schedule[1] = Read(15, 0, 1)
    assert expected(schedule)[1][:4] == [0b111] * 4
    assert expected(schedule, presetn=[1] * 29)[1][2] == 0b101


def test_compared_sample_is_the_middle_of_tap_12():
    assert COMPARED_NS == pytest.approx(edge_ns(17) + 3.125) == pytest.approx(111.125)
    assert TAPS[17] == tap_codes()[12] == 13


# STIMULUS AND DECK
def source(name):
    block = re.search(rf"^v{name} {name} 0 pwl\((.*?)\)", STIMULUS.read_text(), re.MULTILINE | re.DOTALL)[1]
    words = block.replace("+", " ").split()
    return [(float(time[:-1]), VDD if level == "{vdd}" else 0.0) for time, level in zip(words[::2], words[1::2])]


def word_at(time):
    return sum(round(interpolate(source(f"rdata{bit}"), time) / VDD) << bit for bit in range(8))


def test_committed_stimulus_matches_the_schedule(tmp_path):
    main(["stimulus", str(tmp_path / "stimulus.inc")])
    text = (tmp_path / "stimulus.inc").read_text()
    assert text == STIMULUS.read_text()
    assert text.startswith("* Written by python3 -m meridian_mac.bench.taps stimulus")
    assert ".csparam b3_mid_at = 111.125e-9\n" in text


def test_deck_runs_exactly_the_schedule():
    deck = (ROOT / "benches" / "tapreg_taps.sp").read_text()
    stop = re.search(r"^\.tran\s+\S+\s+(\S+)n", deck, re.MULTILINE)
    assert stop and float(stop[1]) == END_NS == edge_ns(29)
    assert re.search(r"^meas tran b3_mid find v\(b3\) at=\$&b3_mid_at$", deck, re.MULTILINE)
    assert re.search(r"^wrdata taps\.txt " + re.escape(" ".join(COLUMNS[1:])) + "$", deck, re.MULTILINE)


@pytest.mark.parametrize("edge", [3, 4, 10, 17, 27])
def test_rdata_shows_old_complement_and_new_word(edge):
    words = memory()
    old, new = words[reads()[edge - 1].word], words[reads()[edge].word]
    assert word_at(edge_ns(edge) + 0.5) == old
    assert word_at(edge_ns(edge) + 2.0) == new ^ 0xFF
    assert word_at(edge_ns(edge) + 4.5) == new


def test_rdata_keeps_the_old_word_until_1_ns_and_the_new_from_4_ns():
    edge = edge_ns(10)
    old, new = memory()[reads()[9].word], memory()[reads()[10].word]
    assert word_at(edge + 1.0) == old and word_at(edge + 4.0) == new
    assert word_at(edge + 1.1) == new ^ 0xFF == word_at(edge + 3.9)


@pytest.mark.parametrize("name, field", [("nsel", "nsel"), ("tload", "tload")])
def test_sequencer_inputs_per_edge(name, field):
    points = source(name)
    for index, read in enumerate(reads()):
        assert interpolate(points, edge_ns(index)) == getattr(read, field) * VDD, index
        assert interpolate(points, edge_ns(index) + INPUT_DELAY_NS - EDGE_NS / 2 - 1e-6) == getattr(read, field) * VDD
    changes = [(start + stop) / 2 for (start, before), (stop, after) in zip(points, points[1:]) if before != after]
    assert changes
    assert all(min(abs(time - INPUT_DELAY_NS - edge_ns(index)) for index in range(29)) < 1e-9 for time in changes)


def test_presetn_rises_just_after_edge_3_where_no_trim_load_is_due():
    points = source("presetn")
    assert interpolate(points, 0.0) == 0.0
    assert interpolate(points, edge_ns(3) + 0.15) == 0.0
    assert interpolate(points, edge_ns(3) + 0.25) == VDD
    assert not reads()[2].tload
    assert interpolate(points, END_NS) == VDD


# CLEAN RUN
def test_clean_run():
    wrong = []
    found = judge(parse_waveform(waveform()), VDD, wrong.append)
    assert found["tap_errors"] == 0 and found["trim_errors"] == 0
    assert wrong == []
    assert found["b_skew_ps"] == pytest.approx(0, abs=1e-6)
    for bit in range(4):
        assert found[f"b{bit}_delay_ns"] == pytest.approx(DELAY_NS)


def test_main_prints_the_figures(tmp_path, capsys):
    code, output = run_main(tmp_path, capsys, waveform(), log())
    assert code == 0
    assert output.out.splitlines() == [
        "tap_errors = 0", "trim_errors = 0", "b0_delay_ns = 0.3", "b1_delay_ns = 0.3", "b2_delay_ns = 0.3",
        "b3_delay_ns = 0.3", "b_skew_ps = 0"]
    assert output.err == ""


# WRONG TAPS
@pytest.mark.parametrize("cycle", [TAP_CYCLES[0], TAP_CYCLES[-1]])
def test_one_wrong_tap_first_and_last(cycle):
    wrong = []
    found = judged(waveform(b=flipped(cycle)), wrong.append)
    assert found["tap_errors"] == 1 and found["trim_errors"] == 0
    assert wrong == [f"cycle {cycle}, tap {cycle - 5}: B bits 0x8 wrong against {TAPS[cycle]:#x}"]


@pytest.mark.parametrize("first, second", [(7, 22), (22, 7)])
def test_errors_in_two_taps(first, second):
    assert figures(b=flipped(first, 0b0001) | flipped(second, 0b0110))["tap_errors"] == 2


def test_swapped_pair_of_taps():
    # taps 4 and 5 (codes 0 and 3) are word 2's low and high nibble
    assert figures(b={9: TAPS[10], 10: TAPS[9]})["tap_errors"] == 2


def test_nsel_ignored_picks_the_other_nibble():
    other = {cycle: taps.nibble(memory()[reads()[cycle - 1].word], 1 - reads()[cycle - 1].nsel) for cycle in TAP_CYCLES}
    assert figures(b=other)["tap_errors"] == sum(other[cycle] != TAPS[cycle] for cycle in TAP_CYCLES) == 18


def test_taps_one_cycle_late():
    assert figures(shift=1)["tap_errors"] > 0


@pytest.mark.parametrize("fraction, errors", [(0.5, 1), (0.85, 1), (0.95, 0)])
def test_unsettled_bit_is_an_error(fraction, errors):
    # B3 is high in cycle 17; a sample more than a tenth of the swing from its rail is wrong
    assert figures(levels={(17, 3): fraction})["tap_errors"] == errors


def test_settled_band_edge():
    assert figures(levels={(12, 1): 1 - 0.1 + 1e-4})["tap_errors"] == 0
    assert figures(levels={(12, 1): 1 - 0.1 - 1e-4})["tap_errors"] == 1


# TRIM
def test_trim_not_preset():
    found = figures(trim={cycle: 0 for cycle in range(4)})
    assert found["trim_errors"] == 4 and found["tap_errors"] == 0


def test_trim_loaded_one_cycle_late():
    assert figures(trim={4: 0b111})["trim_errors"] == 1


def test_trim_that_loads_every_read():
    loaded = {cycle: memory()[reads()[cycle - 1].word] & 7 for cycle in range(5, 29)}
    assert figures(trim=loaded)["trim_errors"] == sum(value != 0b101 for value in loaded.values()) > 0


def test_unsettled_trim_bit_is_an_error():
    assert figures(trim_levels={(26, 1): 0.5})["trim_errors"] == 1


# DELAYS
def test_hand_calculated_delays():
    # At edge 15 (0x4 to 0x8) B2 falls on a ramp from edge + 0.2 to edge + 0.6 ns, so it crosses mid-rail at
    # 0.4 ns, and B3 rises 0.55 ns after the edge. B3 falls 0.7 ns after edge 20 (0x8 to 0x4). B0 and B1 change
    # 0.3 ns after their edges.
    shapes = {(15, 2): [(0.2, 1.0), (0.6, 0.0)]}
    found = figures(shapes=shapes, delays={(15, 3): 0.55, (20, 3): 0.7})
    assert (TAPS[14], TAPS[15], TAPS[19], TAPS[20]) == (0x4, 0x8, 0x8, 0x4)
    assert found["b2_delay_ns"] == pytest.approx(0.4)
    assert found["b3_delay_ns"] == pytest.approx(0.7)
    assert found["b0_delay_ns"] == pytest.approx(0.3) and found["b1_delay_ns"] == pytest.approx(0.3)
    # edge 15 moves B2 and B3 0.15 ns apart, and edge 20 moves them 0.4 ns apart
    assert found["b_skew_ps"] == pytest.approx(400)


@pytest.mark.parametrize("slow, fast", [(0, 1), (1, 0)])
def test_skew_is_the_spread_at_one_edge(slow, fast):
    # edge 6 moves B0 only, edge 10 moves B0 and B1 (0x0 to 0x3)
    found = figures(delays={(10, slow): 0.9, (10, fast): 0.25})
    assert found["b_skew_ps"] == pytest.approx(650)
    assert found[f"b{slow}_delay_ns"] == pytest.approx(0.9)


def test_b_that_changes_before_its_edge_fails():
    # a latch that is open while RCLK is low passes the samples but changes B before the edge
    early = {(cycle, bit): -1.5 for cycle in range(29) for bit in range(4)}
    wrong = []
    with pytest.raises(ReadoutError, match="B0 never changes between an RCLK edge and the middle"):
        judged(waveform(delays=early), wrong.append)
    # each change lands after the sample of the cycle before
    assert len(wrong) == sum(TAPS[cycle] != TAPS[cycle + 1] for cycle in range(5, 28)) == 17


# DECK MEASURE
@pytest.mark.parametrize("offset, code", [(0.0099, 0), (-0.0099, 0), (0.0101, 1), (0.02, 1), (-0.02, 1)])
def test_deck_measure_against_the_waveform(tmp_path, capsys, offset, code):
    result, output = run_main(tmp_path, capsys, waveform(), log(VDD + offset))
    assert result == code
    if code:
        assert output.out == "" and "the deck measures B3 at" in output.err


def test_deck_measure_catches_a_waveform_on_the_other_rail(tmp_path, capsys):
    code, output = run_main(tmp_path, capsys, waveform(), log(0.0))
    assert code == 1 and "the deck measures B3 at 0.0000 V" in output.err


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


def without_column(column):
    rows = [line.split() for line in CLEAN.splitlines()]
    return "\n".join(" ".join(words[:column] + words[column + 1:]) for words in rows) + "\n"


@pytest.mark.parametrize("text, message", [
    ("", "the file is empty"),
    (HEADER + "\n", "fewer than two time points"),
    (without_column(8), "the header is"),
    (CLEAN.replace("v(b2)", "v(b5)"), "the header is"),
    (with_line(40, ROWS[39].rsplit(None, 1)[0]), "line 41 has 8 columns, not 9"),
    (with_line(40, ROWS[39].replace("e-", "x-", 1)), "line 41 holds something that is not a number"),
    (with_line(40, ROWS[39].replace(ROWS[39].split()[4], "nan")), "line 41 holds a value that is not finite"),
    (with_line(40, ROWS[39].replace(ROWS[39].split()[4], "1_0")), "line 41 holds something that is not a number"),
    (with_line(40, ROWS[39].replace(ROWS[39].split()[0], ROWS[37].split()[0], 1)), "line 41: time runs backwards"),
    (CLEAN[:-1], "the last line has no newline"),
    (waveform(stop_ns=150.0), "ends at 150 ns, before the schedule ends at 183 ns"),
])
def test_bad_waveform_fails(tmp_path, capsys, text, message):
    expect_failure(tmp_path, capsys, message, text, log())


def test_missing_waveform_fails(tmp_path, capsys):
    expect_failure(tmp_path, capsys, "can't read", None, log())


def test_missing_run_log_fails(tmp_path, capsys):
    expect_failure(tmp_path, capsys, "run.log", CLEAN, None)


@pytest.mark.parametrize("run_log, message", [
    ("No. of Data Rows : 18305\n", "no value for b3_mid"),
    ("b3_mid              =  failed\n", "b3_mid = 'failed' is not a finite number"),
    ("b3_mid = 1.8\nb3_mid = 1.8\n", "b3_mid is given a second time"),
    ("b3_mid = nan\n", "is not a finite number"),
])
def test_bad_run_log_fails(tmp_path, capsys, run_log, message):
    expect_failure(tmp_path, capsys, message, CLEAN, run_log)


def test_flat_rclk_fails():
    lines = CLEAN.splitlines()
    flat = [lines[0]] + [" " + "  ".join([words[0], " 0.0000000e+00", *words[2:]])
                         for words in map(str.split, lines[1:])]
    with pytest.raises(ReadoutError, match="RCLK swings"):
        judge(parse_waveform("\n".join(flat) + "\n"), VDD)


@pytest.mark.parametrize("late, fails", [(0.049, False), (0.051, True)])
def test_rclk_edge_off_the_schedule_fails(late, fails):
    if fails:
        with pytest.raises(ReadoutError, match="not at the 29 edges"):
            figures(late={12: late})
    else:
        assert figures(late={12: late})["tap_errors"] == 0
