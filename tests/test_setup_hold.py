import re

import pytest

from conftest import CASES, ROOT
from cases.setup_hold import generate
from meridian_mac.bench import setup_hold
from meridian_mac.bench.setup_hold import Point, SetupHoldError, boundary_ps, expected, figures, main, read_sweeps

SETUP_HOLD_CASES = CASES / "setup_hold"


def case(name):
    return (SETUP_HOLD_CASES / name).read_text()


def run(tmp_path, text, capsys):
    (tmp_path / "run.log").write_text(text)
    code = main(["figures", str(tmp_path)])
    return code, capsys.readouterr()


# DECK AND SCHEDULE
def test_committed_deck_matches_the_generator(tmp_path):
    assert main(["deck", str(tmp_path / "deck.sp")]) == 0
    assert (tmp_path / "deck.sp").read_text() == (ROOT / "benches" / "study" / "rf_setup_hold.sp").read_text()


def test_deck_runs_klu_with_a_100_ps_step():
    deck = setup_hold.deck()
    assert re.search(r"^\.options klu\b", deck, re.MULTILINE)
    assert re.search(r"^\.tran 10p 13\.5n 0 100p$", deck, re.MULTILINE)
    assert deck.startswith("rf_setup_hold: ")


def test_ideal_register_file():
    assert [found.rdata for found in expected("raddr", "setup")] == [0xAA, 0x55]
    assert [found.rdata for found in expected("raddr", "hold")] == [0x55, 0xAA]
    setup, hold = expected("we", "setup"), expected("we", "hold")
    assert (setup[0].array[5], setup[1].array[10]) == (0x55, 0x55)  # no write, then a write
    assert (hold[0].array[5], hold[1].array[10]) == (0xAA, 0xAA)  # a write, then none
    assert expected("waddr", "setup")[0].array[10] == 0x0F and expected("waddr", "hold")[0].array[5] == 0x0F


def test_groups_refuse_a_change_of_some_bits_only(monkeypatch):
    setup_hold.check_schedule()
    monkeypatch.setitem(setup_hold.GROUPS, "wdata", dict(setup_hold.GROUPS["wdata"], wdata=(0x55, 0xAB, 0x55)))
    with pytest.raises(ValueError, match="flip every bit"):
        setup_hold.check_schedule()


def test_schedule_refuses_an_offset_range_past_the_first_edge(monkeypatch):
    monkeypatch.setattr(setup_hold, "OFFSET_RANGE_PS", (-2000, 1500))
    with pytest.raises(ValueError, match="inside the run"):
        setup_hold.check_schedule()


# Clock edges of 0.5 ns give limits that are exact in binary: the reach of the offset range is the larger
# end plus 0.25 ns, and a quiet change must lie between 0.5 ns and 4.0 ns after the edge.
@pytest.mark.parametrize("offsets, stop, fits", [
    ((-1749, 1500), None, True),
    ((-1750, 1500), None, False),
    ((-1500, 1749), None, True),
    ((-1500, 1750), None, False),
    ((-1000, 1249), 9.75, True),
    ((-1000, 1250), 9.75, False),
    ((-1249, 1000), 9.75, True),
    ((-1250, 1000), 9.75, False),
])
def test_offset_range_either_side_of_the_run(monkeypatch, offsets, stop, fits):
    monkeypatch.setattr(setup_hold, "EDGE_NS", 0.5)
    monkeypatch.setattr(setup_hold, "OFFSET_RANGE_PS", offsets)
    if stop is not None:
        monkeypatch.setattr(setup_hold, "STOP_NS", stop)  # 1.5 ns after the last edge
    if fits:
        setup_hold.check_schedule()
    else:
        with pytest.raises(ValueError, match="inside the run"):
            setup_hold.check_schedule()


@pytest.mark.parametrize("quiet, fits", [(500, False), (501, True), (3999, True), (4000, False)])
def test_quiet_change_either_side_of_the_high_phase(monkeypatch, quiet, fits):
    monkeypatch.setattr(setup_hold, "EDGE_NS", 0.5)
    monkeypatch.setattr(setup_hold, "QUIET_PS", quiet)
    if fits:
        setup_hold.check_schedule()
    else:
        with pytest.raises(ValueError, match="while the clocks are high"):
            setup_hold.check_schedule()


def test_starts_lie_on_the_coarse_grid_inside_the_range():
    low, high = setup_hold.OFFSET_RANGE_PS
    for start in setup_hold.START_PS.values():
        assert low <= start <= high and (start - low) % setup_hold.COARSE_PS == 0
    assert setup_hold.COARSE_PS % setup_hold.FINE_PS == 0 and setup_hold.FINE_PS <= setup_hold.RESOLUTION_PS


# COMMITTED CASES
@pytest.mark.parametrize("name", sorted(generate.cases()))
def test_committed_cases_match_their_generator(name):
    assert case(name) == generate.cases()[name]


def test_complete_run(tmp_path, capsys):
    code, output = run(tmp_path, case("complete.txt"), capsys)
    assert code == 0
    for name, limit in generate.LIMITS_PS.items():
        assert f"{name}_ns = {limit / 1000:.10g}\n" in output.out


def test_boundary_found_stepping_down_and_up():
    sweeps = read_sweeps(case("complete.txt"))
    assert [point.offset_ps for point in sweeps["raddr_setup"]][:3] == [500, 480, 460]  # started failing at 300
    assert boundary_ps("raddr_setup", sweeps["raddr_setup"]) == 440
    assert boundary_ps("waddr_hold", sweeps["waddr_hold"]) == -60  # started passing at 300


# LIMITS OF THE SWEEP
@pytest.mark.parametrize("name, message", [
    ("past_safe_end.txt", r"we_setup: fails at every offset up to 1500 ps"),
    ("past_unsafe_end.txt", r"wdata_hold: passes at every offset down to -1500 ps"),
    ("coarse_only.txt", r"waddr_hold: passes at -20 ps and fails at -100 ps"),
])
def test_no_figure_without_a_boundary(tmp_path, capsys, name, message):
    code, output = run(tmp_path, case(name), capsys)
    assert code == 1
    assert re.search(message, output.err)
    assert "_ns =" not in output.out


@pytest.mark.parametrize("last_pass, figure", [(125, 125), (126, None)])
def test_resolution_limit_of_25_ps(last_pass, figure):
    points = [Point(300, (0,) * 8), Point(last_pass, (0,) * 8), Point(100, (0, 1, 0, 0, 0, 0, 0, 0))]
    if figure is None:
        with pytest.raises(SetupHoldError, match="more than 25 ps apart"):
            boundary_ps("wdata_setup", points)
    else:
        assert boundary_ps("wdata_setup", points) == figure


# WORST BIT
@pytest.mark.parametrize("name", ["worst_bit_first.txt", "worst_bit_last.txt"])
def test_worst_bit_decides(name):
    assert figures(case(name))["raddr_hold_ns"] == pytest.approx(0.18)


# MISSING OR GARBLED
@pytest.mark.parametrize("name, message", [
    ("missing_sweep.txt", "no results for wdata_setup"),
    ("short_line.txt", "is not 'sweep NAME OFFSET"),
    ("verdict_mismatch.txt", "says pass with wrong bits 0 0 0 1"),
    ("empty.txt", "no results for raddr_setup"),
])
def test_missing_or_garbled_results_fail(tmp_path, capsys, name, message):
    code, output = run(tmp_path, case(name), capsys)
    assert code == 1
    assert message in output.err
    assert output.out == ""


def test_an_offset_run_twice_fails():
    text = case("complete.txt") + "sweep we_setup 240 fail 0 0 1 0 0 0 0 0\n"
    with pytest.raises(SetupHoldError, match="we_setup is run at 240 ps a second time"):
        figures(text)


def test_an_unknown_sweep_fails():
    with pytest.raises(SetupHoldError, match="there is no sweep rclk_setup"):
        read_sweeps("sweep rclk_setup 100 pass 0 0 0 0 0 0 0 0\n")


def test_a_missing_log_fails(tmp_path, capsys):
    assert main(["figures", str(tmp_path)]) == 1
    assert "can't read run.log" in capsys.readouterr().err
