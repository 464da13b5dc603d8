import re
import shutil

import pytest

from cases.pattern import generate
from cases.readout import generate as read_generate
from conftest import CASES, ROOT
from meridian_mac.bench import pattern
from meridian_mac.bench.pattern import (
    ALL_ONES, Cycle, bit_errors, caught, compare, cycles, main, missed_pairs, pattern_value)
from meridian_mac.bench.readout import ReadoutError, parse_waveform, read_waveform
from meridian_mac.bench.rf_stimulus import INPUT_DELAY_NS, edge_ns

PATTERN_CASES = CASES / "pattern"
VDD = generate.VDD
SETTLED_V = pattern.SETTLED * VDD


def figures(levels=None):
    found, _ = bit_errors(parse_waveform(generate.waveform(levels=levels)))
    return found


def run_main(tmp_path, text, capsys):
    (tmp_path / "rdata.txt").write_text(text)
    code = main(["figures", str(tmp_path)])
    return code, capsys.readouterr()


def read_cycles():
    return [index for index, cycle in enumerate(cycles()) if cycle.read is not None]


def schedule(writes, reads, length):
    """A schedule of (cycle, word, value) writes and {cycle: word} reads; a cycle without a write holds the last
    one with WE low."""
    enabled = {index: (word, value) for index, word, value in writes}
    found = []
    for index in range(length):
        write = enabled.get(index, found[-1].write if found else None)
        found.append(Cycle(write, index in enabled, reads.get(index)))
    return found


def plan_schedule():
    """The plan's 49 cycles: write ascending in 0 to 15, read descending in 16 to 31, write the complements
    descending in 17 to 32, read ascending in 33 to 48."""
    writes = [(word, word, pattern_value(word)) for word in range(16)]
    writes += [(32 - word, word, pattern_value(word) ^ ALL_ONES) for word in range(16)]
    reads = {31 - word: word for word in range(16)} | {33 + word: word for word in range(16)}
    return schedule(writes, reads, 49)


def first_plan_schedule():
    """The first plan's 41 cycles: each word read nine cycles after its write, the two passes back to back."""
    writes = [(word, word, pattern_value(word)) for word in range(16)]
    writes += [(16 + word, word, pattern_value(word) ^ ALL_ONES) for word in range(16)]
    reads = {9 + word: word for word in range(16)} | {25 + word: word for word in range(16)}
    return schedule(writes, reads, 41)


# SCHEDULE
def test_every_word_gets_its_address_and_the_address_plus_one():
    assert [pattern_value(word) for word in (0, 1, 9, 14, 15)] == [0x10, 0x21, 0xA9, 0xFE, 0x0F]


def test_schedule_writes_and_reads_each_word_with_both_values():
    expected = pattern.run(cycles())
    values = {}
    for index in read_cycles():
        values.setdefault(cycles()[index].read, set()).add(expected[index])
    assert values == {word: {pattern_value(word), pattern_value(word) ^ ALL_ONES} for word in range(16)}
    assert len(cycles()) == 50 and len(read_cycles()) == 48


def test_no_word_is_read_and_written_in_one_cycle():
    for cycle in cycles():
        assert not (cycle.enabled and cycle.write[0] == cycle.read)


def test_schedule_catches_every_aliased_write():
    assert missed_pairs(cycles()) == []


def test_schedule_catches_a_write_port_that_ignores_we():
    assert caught(cycles(), enable_ignored=True)


def test_plan_schedule_rests_on_reads_of_undefined_data():
    # A write to j that also reaches j - 1 is read back in the cycle that writes the complement of j, where the
    # data are undefined, so the plan's 49 cycles leave these 15 pairs unproven.
    assert missed_pairs(plan_schedule()) == [(word, word - 1) for word in range(1, 16)]


def test_first_plan_schedule_misses_aliased_writes():
    missed = missed_pairs(first_plan_schedule())
    assert (3, 4) in missed and (15, 0) in missed
    assert len(missed) == 112


def test_schedule_check_refuses_a_read_and_write_of_one_word():
    bad = cycles()
    bad[20] = Cycle((bad[20].read, 0x55), True, bad[20].read)
    with pytest.raises(ValueError, match="cycle 20 reads word"):
        pattern.check_schedule(bad)


def test_schedule_check_refuses_a_schedule_that_misses_an_alias():
    with pytest.raises(ValueError, match="15 aliased writes go unseen"):
        pattern.check_schedule(plan_schedule())


# STIMULUS AND DECK
def test_committed_stimulus_matches_the_schedule(tmp_path):
    main(["stimulus", str(tmp_path / "stimulus.inc")])
    assert (tmp_path / "stimulus.inc").read_text() == (ROOT / "benches" / "rf_pattern_stimulus.inc").read_text()


def test_deck_runs_exactly_the_schedule():
    deck = (ROOT / "benches" / "rf_pattern.sp").read_text()
    stop = re.search(r"^\.tran\s+\S+\s+(\S+)n", deck, re.MULTILINE)
    assert stop and float(stop[1]) == pattern.END_NS == edge_ns(50) + 0.5
    options = re.search(r"^\.options (.*)$", deck, re.MULTILINE)[1].split()
    assert "trtol=7" in options and "reltol=3e-3" in options


def test_inputs_change_just_after_their_rising_edge():
    text = (ROOT / "benches" / "rf_pattern_stimulus.inc").read_text()
    for source in re.findall(r"^v(waddr\d|wdata\d|raddr\d|we) .*?\)", text, re.MULTILINE | re.DOTALL):
        block = re.search(rf"^v{source} .*?\)", text, re.MULTILINE | re.DOTALL)[0]
        times = [float(time) for time in re.findall(r"([\d.]+)n", block)]
        for start, stop in zip(times[1:-1:2], times[2:-1:2]):
            centre = (start + stop) / 2 - INPUT_DELAY_NS
            assert abs((centre - edge_ns(0)) / 6.25 - round((centre - edge_ns(0)) / 6.25)) < 1e-9, source


# COMMITTED CASES
@pytest.mark.parametrize("name", sorted(generate.cases()))
def test_committed_cases_match_their_generator(name):
    assert (PATTERN_CASES / name).read_text() == generate.cases()[name]


def test_clean_case():
    found, wrong = bit_errors(read_waveform(PATTERN_CASES / "clean.txt"))
    assert found == {"bit_errors": 0, "margin_v": pytest.approx(VDD / 2), "reads": 48}
    assert wrong == []


# WRONG BITS
def flipped(cycle, bit):
    return {(cycle, bit): 1 - (pattern.run(cycles())[cycle] >> bit & 1)}


@pytest.mark.parametrize("cycle, word", [(2, 0), (49, 15)])
def test_one_wrong_bit_in_the_first_and_last_read(cycle, word):
    found, wrong = bit_errors(parse_waveform(generate.waveform(levels=flipped(cycle, 5))))
    assert found["bit_errors"] == 1
    assert found["margin_v"] == pytest.approx(-VDD / 2)
    assert wrong == [f"cycle {cycle}, word {word}: bits 0x20 wrong against {pattern.run(cycles())[cycle]:#04x}"]


@pytest.mark.parametrize("first, second", [(10, 40), (40, 10)])
def test_errors_in_two_words(first, second):
    levels = flipped(first, 0) | flipped(second, 3) | flipped(second, 7) | flipped(second, 6)
    assert figures(levels)["bit_errors"] == 4


@pytest.mark.parametrize("worse, better", [(12, 30), (30, 12)])
def test_least_margin_of_two_unsettled_reads(worse, better):
    expected = pattern.run(cycles())
    levels = {(worse, 2): 0.45 if expected[worse] >> 2 & 1 else 0.55,
              (better, 2): 0.6 if expected[better] >> 2 & 1 else 0.4}
    found = figures(levels)
    assert found["bit_errors"] == 2
    assert found["margin_v"] == pytest.approx(-0.05 * VDD)


def test_read_with_no_settled_value_is_an_error():
    high = pattern.run(cycles())[25] >> 1 & 1
    found = figures({(25, 1): 0.7 if high else 0.3})
    assert found["bit_errors"] == 1
    assert found["margin_v"] == pytest.approx(0.2 * VDD)


@pytest.mark.parametrize("past, errors", [(-1e-4, 0), (1e-4, 1)])
def test_settled_band_edge(past, errors):
    high = pattern.run(cycles())[33] >> 4 & 1
    away = (SETTLED_V + past * VDD) / VDD
    assert figures({(33, 4): 1 - away if high else away})["bit_errors"] == errors


# FAILURES
def test_main_prints_figures_and_names_wrong_reads(tmp_path, capsys):
    code, output = run_main(tmp_path, generate.waveform(levels=flipped(44, 2)), capsys)
    assert code == 0
    assert "bit_errors = 1\n" in output.out and "reads = 48\n" in output.out
    assert "cycle 44, word 10: bits 0x04 wrong" in output.err


def test_missing_file_exits_non_zero(tmp_path, capsys):
    assert main(["figures", str(tmp_path)]) == 1
    output = capsys.readouterr()
    assert output.out == "" and "can't read" in output.err


@pytest.mark.parametrize("name, message", [
    ("garbled.txt", "line 41 holds something that is not a number"),
    ("short.txt", "not at the 49 edges of the schedule"),
])
def test_committed_bad_files_exit_non_zero(tmp_path, capsys, name, message):
    shutil.copy(PATTERN_CASES / name, tmp_path / "rdata.txt")
    assert main(["figures", str(tmp_path)]) == 1
    output = capsys.readouterr()
    assert output.out == "" and message in output.err


def test_rclk_edge_off_the_schedule_fails():
    text = generate.waveform().replace(f"{(edge_ns(30) - 0.05) * 1e-9: .7e}", f"{(edge_ns(30) + 0.05) * 1e-9: .7e}")
    with pytest.raises(ReadoutError, match="not at the 49 edges"):
        bit_errors(parse_waveform(text))


def test_flat_rclk_fails():
    lines = generate.waveform().splitlines()
    flat = [lines[0]] + [" " + "  ".join([words[0], " 0.0000000e+00", *words[2:]])
                         for words in (line.split() for line in lines[1:])]
    with pytest.raises(ReadoutError, match="RCLK swings"):
        bit_errors(parse_waveform("\n".join(flat) + "\n"))


# SECOND SIMULATION
# Word 6 is read in cycle 26 after word 7 (0x87 to 0x76) and in rf_read after 0xAA (0xAA to 0x55), so RDATA4
# and RDATA6 rise and RDATA7 falls in both.
COMPARED_CYCLE = 26
READ_CLEAN = parse_waveform(read_generate.waveform())


def test_compared_read_is_word_6_after_word_7():
    expected = pattern.run(cycles())
    assert cycles()[COMPARED_CYCLE].read == 6 and cycles()[COMPARED_CYCLE - 1].read == 7
    assert (expected[COMPARED_CYCLE - 1], expected[COMPARED_CYCLE]) == (0x87, 0x76)


def test_second_simulation_agrees_on_an_ideal_register_file():
    rows, faults = compare(parse_waveform(generate.waveform()), READ_CLEAN)
    assert faults == []
    assert rows[4] == (4, (pytest.approx(1.5), True), (pytest.approx(1.5), True))
    assert rows[0] == (0, (pytest.approx(1.5), False), (pytest.approx(1.5), True))
    assert rows[1] == (1, None, (pytest.approx(1.5), False))


@pytest.mark.parametrize("delay, faults", [(1.59, 0), (1.61, 1)])
def test_second_simulation_timing_tolerance(delay, faults):
    wave = parse_waveform(generate.waveform(delays={(COMPARED_CYCLE, 7): delay}))
    assert len(compare(wave, READ_CLEAN)[1]) == faults


def test_second_simulation_finds_a_swapped_bit_order():
    lines = generate.waveform().splitlines()
    swapped = [lines[0]] + [" " + "  ".join(words[:2] + words[:1:-1]) for words in (line.split() for line in lines[1:])]
    _, faults = compare(parse_waveform("\n".join(swapped) + "\n"), READ_CLEAN)
    assert "rf_pattern: RDATA1 does not move as the read of word 6 asks" in faults


def test_second_simulation_finds_a_read_one_cycle_late():
    late = {(cycle, bit): generate.DELAY_NS + 6.25 for cycle in range(50) for bit in range(8)}
    _, faults = compare(parse_waveform(generate.waveform(delays=late)), READ_CLEAN)
    assert any(fault.startswith("rf_pattern: RDATA") for fault in faults)


def test_compare_command(tmp_path, capsys):
    (tmp_path / "pattern").mkdir()
    (tmp_path / "read").mkdir()
    (tmp_path / "pattern" / "rdata.txt").write_text(generate.waveform(delays={(COMPARED_CYCLE, 4): 1.8}))
    (tmp_path / "read" / "rdata.txt").write_text(read_generate.waveform())
    assert main(["compare", str(tmp_path / "pattern"), str(tmp_path / "read")]) == 1
    output = capsys.readouterr()
    assert "RDATA4: rf_pattern 1.800 ns rising, rf_read 1.500 ns rising\n" in output.out
    assert "faults = 1\n" in output.out
    assert "RDATA4 crosses 1.800 ns after RCLK in rf_pattern and 1.500 ns in rf_read" in output.err
    assert main(["compare", str(tmp_path / "pattern"), str(tmp_path / "missing")]) == 1
