import re
import shutil

import pytest

from conftest import CASES, ROOT
from cases.readout import generate
from meridian_mac.bench import rf_stimulus
from meridian_mac.bench.readout import ReadoutError, crossings, main, parse_waveform, read_waveform, rf_read

READOUT_CASES = CASES / "readout"


def figures(**options):
    return rf_read(parse_waveform(generate.waveform(**options)))


def run(tmp_path, text, capsys):
    (tmp_path / "rdata.txt").write_text(text)
    code = main(["rf_read", str(tmp_path)])
    return code, capsys.readouterr()


# SCHEDULE AND STIMULUS
def test_committed_stimulus_matches_the_schedule(tmp_path):
    rf_stimulus.main([str(tmp_path / "stimulus.inc")])
    assert (tmp_path / "stimulus.inc").read_text() == (ROOT / "benches" / "rf_read_stimulus.inc").read_text()


def test_deck_runs_exactly_the_schedule():
    deck = (ROOT / "benches" / "rf_read.sp").read_text()
    stop = re.search(r"^\.tran\s+\S+\s+(\S+)n", deck, re.MULTILINE)
    assert stop and float(stop[1]) == rf_stimulus.end_ns() == 51.75


def test_judged_reads_follow_a_known_word():
    schedule = rf_stimulus.reads()
    assert [read.value for read in schedule if read.judged] == [0x55, 0xAA, 0x00, 0x00, 0xFF, 0xFF]
    assert not schedule[0].judged and schedule[0].previous == -1
    assert all(read.previous == before.value for before, read in zip(schedule, schedule[1:]))
    assert len({read.word for read in schedule}) == len(schedule)
    assert [read.edge_ns for read in schedule] == [8.0 + 6.25 * index for index in range(7)]


def test_schedule_refuses_a_last_address_of_the_same_value(monkeypatch):
    monkeypatch.setattr(rf_stimulus, "LAST_RADDR", 5)
    with pytest.raises(ValueError, match="RADDR after the last read"):
        rf_stimulus.stimulus()


# COMMITTED CASES
@pytest.mark.parametrize("name", sorted(generate.cases()))
def test_committed_cases_match_their_generator(name):
    assert (READOUT_CASES / name).read_text() == generate.cases()[name]


@pytest.mark.parametrize("name", sorted(generate.byte_cases()))
def test_committed_byte_cases_match_their_generator(name):
    assert (READOUT_CASES / name).read_bytes() == generate.byte_cases()[name]


def test_clean_case():
    assert rf_read(read_waveform(READOUT_CASES / "clean.txt")) == {
        "access_ns": pytest.approx(1.5), "hold_ns": pytest.approx(1.5), "extra_transitions": 0}


def test_hand_calculated_edge():
    found = rf_read(read_waveform(READOUT_CASES / "hand.txt"))
    assert found["access_ns"] == pytest.approx(2.1, abs=1e-6)
    assert found["hold_ns"] == pytest.approx(1.5, abs=1e-6)
    assert found["extra_transitions"] == 0


def test_crossing_is_interpolated():
    assert crossings([0.0, 1.0, 2.0, 3.0], [0.0, 0.4, 1.2, 1.4], 0.7) == [(pytest.approx(1.375), True)]
    assert crossings([0.0, 1.0], [0.7, 0.0], 0.7) == []


# LIMITS
def test_access_just_over_4_ns_is_reported(tmp_path, capsys):
    code, output = run(tmp_path, generate.waveform(delays={(3, 7): 4.001}), capsys)
    assert code == 0
    assert "access_ns = 4.001\n" in output.out


def test_hold_just_under_1_ns_is_reported(tmp_path, capsys):
    code, output = run(tmp_path, generate.waveform(delays={(5, 2): 0.999}), capsys)
    assert code == 0
    assert "hold_ns = 0.999\n" in output.out


# WORST AND LEAST
@pytest.mark.parametrize("slow, fast", [(1, 6), (6, 1)])
def test_two_bits_of_unequal_delay(slow, fast):
    found = figures(delays={(2, slow): 2.3, (2, fast): 1.8})
    assert found["access_ns"] == pytest.approx(2.3)
    assert found["hold_ns"] == pytest.approx(1.5)


@pytest.mark.parametrize("slow, fast", [(1, 5), (5, 1)])
def test_two_reads_of_unequal_delay(slow, fast):
    delays = {(read, bit): 2.6 if read == slow else 1.1 for read in (slow, fast) for bit in range(8)}
    found = figures(delays=delays)
    assert found["access_ns"] == pytest.approx(2.6)
    assert found["hold_ns"] == pytest.approx(1.1)


@pytest.mark.parametrize("early, late", [(0, 7), (7, 0)])
def test_hold_is_the_earliest_bit(early, late):
    found = figures(delays={(1, early): 1.2, (1, late): 2.0})
    assert found["hold_ns"] == pytest.approx(1.2)
    assert found["access_ns"] == pytest.approx(2.0)


# GLITCHES
def test_glitch_on_an_unchanged_bit_shortens_the_hold():
    shape = {(4, 2): [(1.2, 0.0), (1.25, 1.0), (1.35, 1.0), (1.4, 0.0)]}
    found = figures(shapes=shape)
    assert found["hold_ns"] == pytest.approx(1.225)
    assert found["extra_transitions"] == 2
    assert found["access_ns"] == pytest.approx(1.5)


def test_glitch_on_a_changed_bit_counts_and_delays_the_access():
    shape = {(2, 0): [(1.0, 1.0), (1.05, 0.0), (1.15, 0.0), (1.2, 1.0), (1.6, 1.0), (1.65, 0.0)]}
    found = figures(shapes=shape)
    assert found["hold_ns"] == pytest.approx(1.025)
    assert found["access_ns"] == pytest.approx(1.625)
    assert found["extra_transitions"] == 2


def test_precharge_reaching_rdata_after_the_clock_falls_is_an_extra_transition():
    shape = {(3, 1): [(1.45, 1.0), (1.55, 0.0), (4.7, 0.0), (4.8, 1.0), (5.0, 1.0), (5.2, 0.0)]}
    assert figures(shapes=shape)["extra_transitions"] == 2


# FAILURES
@pytest.mark.parametrize("options, message", [
    (dict(shapes={(1, 0): [(1.45, 0.0), (1.55, 0.45)]}), "RDATA0 never settles"),
    (dict(shapes={(3, 5): [(1.45, 1.0)]}), "RDATA5 settles at 1.400 V, the wrong value"),
    (dict(shapes={(0, 4): [(1.45, 1.0)]}), "read of word 9 at 8 ns: RDATA4 settles"),
    (dict(shapes={(6, 6): [(3.0, 1.0), (3.1, 0.0)]}), "read of word 12 at 45.5 ns: RDATA6 settles"),
])
def test_bit_that_fails_to_settle_exits_non_zero(tmp_path, capsys, options, message):
    code, output = run(tmp_path, generate.waveform(**options), capsys)
    assert code == 1
    assert output.out == ""
    assert message in output.err


def test_missing_file_exits_non_zero(tmp_path, capsys):
    assert main(["rf_read", str(tmp_path)]) == 1
    output = capsys.readouterr()
    assert output.out == "" and "can't read" in output.err


@pytest.mark.parametrize("name, message", [
    ("garbled.txt", "line 21 holds something that is not a number"),
    ("short.txt", "ends at 28.3 ns, before the last read ends at 51.75 ns"),
    ("cut.txt", "the last line has no newline, so the file is cut short"),
    ("underscored.txt", "line 30 holds something that is not a number"),
    ("not_utf8.txt", "holds the byte 0xff, which is not UTF-8"),
])
def test_committed_bad_files_exit_non_zero(tmp_path, capsys, name, message):
    shutil.copy(READOUT_CASES / name, tmp_path / "rdata.txt")
    assert main(["rf_read", str(tmp_path)]) == 1
    output = capsys.readouterr()
    assert output.out == "" and message in output.err
    assert output.err.startswith("error: ") and output.err.count("\n") == 1


def test_byte_that_is_not_utf8_is_found_on_its_line():
    with pytest.raises(ReadoutError, match=r"^line 13 of .*not_utf8\.txt holds the byte 0xff"):
        read_waveform(READOUT_CASES / "not_utf8.txt")


def with_column(text, column, value):
    lines = text.splitlines()
    rows = [lines[0]] + [" " + "  ".join(words[:column] + [value] + words[column + 1:])
                         for words in (line.split() for line in lines[1:])]
    return "\n".join(rows) + "\n"


def with_line(text, line, words):
    lines = text.splitlines()
    lines[line] = words
    return "\n".join(lines) + "\n"


CLEAN = generate.waveform()
HEADER, *ROWS = CLEAN.splitlines()


@pytest.mark.parametrize("text, message", [
    ("", "the file is empty"),
    (HEADER + "\n", "fewer than two time points"),
    (CLEAN.replace("v(rdata7)", "v(rdata8)"), "the header is"),
    (CLEAN.replace("time ", "     ", 1), "the header is"),
    (with_line(CLEAN, 12, ROWS[11] + "  0.0"), "line 13 has 11 columns"),
    (with_line(CLEAN, 12, ROWS[11].rsplit(None, 1)[0]), "line 13 has 9 columns"),
    (with_line(CLEAN, 12, ROWS[11].rsplit(None, 1)[0] + "  nan"), "line 13 holds a value that is not finite"),
    (with_line(CLEAN, 12, ROWS[13]), "line 14: time runs backwards"),
    (with_column(CLEAN, 1, "0.0"), "RCLK swings 0 V only"),
    (CLEAN[:-1], "the last line has no newline"),
    (with_line(CLEAN, 12, ROWS[11].replace("e+00", "e+0_0", 1)), "line 13 holds something that is not a number"),
    (with_column(CLEAN, 2, "\u0661.4e+00"), "line 2 holds something that is not a number"),
])
def test_garbled_input_exits_non_zero(text, message):
    with pytest.raises(ReadoutError, match=re.escape(message)):
        rf_read(parse_waveform(text))


def test_file_of_another_schedule_is_refused():
    late = generate.waveform()
    lines = late.splitlines()
    shifted = [lines[0]] + [" " + "  ".join([f"{float(line.split()[0]) + 0.2e-9: .7e}"] + line.split()[1:])
                            for line in lines[1:]]
    with pytest.raises(ReadoutError, match="RCLK rises at 8.200"):
        rf_read(parse_waveform("\n".join(shifted) + "\n"))


def test_schedule_without_a_changed_bit_is_refused(monkeypatch):
    monkeypatch.setattr(rf_stimulus, "READS", ((9, 0xAA), (6, 0xAA), (15, 0xAA)))
    text = generate.waveform()
    with pytest.raises(ReadoutError, match="no judged read changes a bit"):
        rf_read(parse_waveform(text))
