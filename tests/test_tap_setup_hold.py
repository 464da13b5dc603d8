import re

import pytest

from cases.setup_hold import generate
from conftest import ROOT
from meridian_mac.bench import tap_setup_hold
from meridian_mac.bench.setup_hold import SetupHoldError
from meridian_mac.bench.tap_setup_hold import (
    NO_CHANGE_PS, OUTPUTS, SWEEPS, check_schedule, expected, figures, main, read_paths, read_sweeps)
from meridian_mac.design import RF_BITS

# least passing offset of each sweep (ps); tap_low_setup and trim_hold start on the wrong side, so they step up
LIMITS_PS = {
    "tap_low_setup": 640, "tap_low_hold": -420, "tap_high_setup": 460, "tap_high_hold": -380,
    "trim_setup": 560, "trim_hold": -340, "nsel_setup": 320, "nsel_hold": -260,
    "tload_setup": 300, "tload_hold": -180,
}
DATA_PS = (250, 240, 240, 260)
SELECT_PS = (930, 1390, 910, 1390)


# SYNTHETIC RUN.LOG
def search(start, limit):
    """The offsets in the order that the bench runs them, and whether each passes, from the register-file
    cases' model of the search with every bit failing below limit."""
    return [(offset, not any(wrong)) for offset, wrong in generate.search(start, [limit] * RF_BITS)]


def sweep_lines(name, points):
    group = name.rsplit("_", 1)[0]
    judged = range(4) if tap_setup_hold.JUDGED[group] == "b" else range(4, len(OUTPUTS))
    lines = []
    for offset, passed in points:
        counts = " ".join("0" if passed or index not in judged else "2" for index in range(len(OUTPUTS)))
        lines += ["Circuit: * run at tt, 1.4 v, 27 c", "Note: Dynamic gmin stepping completed",
                  f"sweep {name} {offset} {'pass' if passed else 'fail'} {counts}"]
        if group in tap_setup_hold.DATA_PATH + tap_setup_hold.SELECT_PATH:
            delays = DATA_PS if group in tap_setup_hold.DATA_PATH else SELECT_PS
            if group in tap_setup_hold.SELECT_PATH and not passed:
                delays = (NO_CHANGE_PS,) * 4
            lines.append(f"path {name} {offset} {' '.join(map(str, delays))}")
    return lines


def log(points=None, skip=(), replace=None):
    lines = ["Note: Compatibility modes selected: hs a"]
    for name in SWEEPS:
        if name not in skip:
            lines += sweep_lines(name, (points or {}).get(name) or search(tap_setup_hold.START_PS[name], LIMITS_PS[name]))
    lines = [(replace or {}).get(line, line) for line in lines]
    return "\n".join(lines + ["Note: Simulation executed from .control section", ""])


def run(tmp_path, text, capsys):
    (tmp_path / "run.log").write_text(text)
    code = main(["figures", str(tmp_path)])
    return code, capsys.readouterr()


# DECK AND SCHEDULE
def test_committed_deck_matches_the_generator(tmp_path):
    assert main(["deck", str(tmp_path / "deck.sp")]) == 0
    assert (tmp_path / "deck.sp").read_text() == (ROOT / "benches" / "study" / "tapreg_setup_hold.sp").read_text()


def test_deck_names_itself_and_runs_klu():
    lines = tap_setup_hold.deck().splitlines()
    assert lines[0].startswith("tapreg_setup_hold: ")
    assert lines[1].startswith("* Written by python3 -m meridian_mac.bench.tap_setup_hold deck ")
    assert ".options klu noinit" in lines and ".tran 10p 26n 0 100p" in lines


def test_ideal_tap_register():
    def b(group, mode, **flip):
        return [found.b for found in expected(group, mode, **flip)]

    def trim(group, mode):
        return [found.trim for found in expected(group, mode)]

    assert b("tap_low", "setup") == [10, 5, 5] and b("tap_low", "hold") == [5, 10, 5]
    assert b("tap_high", "setup") == [10, 5, 5] and b("tap_high", "hold") == [5, 10, 5]
    assert trim("trim", "setup") == [2, 5, 5] and trim("trim", "hold") == [5, 2, 5]
    assert trim("tap_low", "setup") == [7, 7, 7]  # never loaded after the preset
    assert b("nsel", "setup") == [5, 10, 5] and b("nsel", "hold") == [5, 5, 10]  # one edge late
    assert b("nsel", "setup", flipped=1) == [5, 5, 5]
    assert trim("tload", "setup") == [7, 0, 0] and trim("tload", "hold") == [7, 0, 0]


def test_tload_hold_needs_its_own_levels(monkeypatch):
    check_schedule()
    monkeypatch.setattr(tap_setup_hold, "HOLD_LEVELS", {})
    with pytest.raises(ValueError, match="tload hold: a wrong level at edge 2 does not show on every bit of TRIM"):
        check_schedule()


def test_groups_refuse_a_change_of_some_bits_only(monkeypatch):
    levels = dict(tap_setup_hold.GROUPS["tap_high"], rdata_high=(5, 11, 5))
    monkeypatch.setitem(tap_setup_hold.GROUPS, "tap_high", levels)
    with pytest.raises(ValueError, match="flip every bit"):
        check_schedule()


def test_groups_refuse_a_nibble_that_hides_the_select(monkeypatch):
    monkeypatch.setitem(tap_setup_hold.GROUPS, "nsel", dict(tap_setup_hold.GROUPS["nsel"], rdata_high=(13, 13, 13)))
    with pytest.raises(ValueError, match="nsel setup: a wrong level at edge 1 does not show on every bit of B"):
        check_schedule()


# The window of the path to D starts 1.75 ns before the edge, and a change reaches half an input edge
# (0.05 ns) past its offset.
@pytest.mark.parametrize("offsets, fits", [
    ((-1699, 1500), True), ((-1700, 1500), False), ((-1500, 1699), True), ((-1500, 1700), False),
])
def test_offset_range_inside_the_window_of_the_path(monkeypatch, offsets, fits):
    monkeypatch.setattr(tap_setup_hold, "OFFSET_RANGE_PS", offsets)
    if fits:
        check_schedule()
    else:
        with pytest.raises(ValueError, match="inside the window of the path to D"):
            check_schedule()


# The window of the path to D ends 2.2 ns after the edge, before a quiet change that starts at QUIET_PS
# less half an edge; a quiet change must end before RCLK starts to fall at 4.45 ns.
@pytest.mark.parametrize("quiet, message", [
    (2250, "lie between quiet changes"), (2251, None), (4399, None), (4400, "while RCLK is high"),
])
def test_quiet_change_either_side(monkeypatch, quiet, message):
    monkeypatch.setattr(tap_setup_hold, "QUIET_PS", quiet)
    if message is None:
        check_schedule()
    else:
        with pytest.raises(ValueError, match=message):
            check_schedule()


@pytest.mark.parametrize("stop, fits", [(25.35, False), (25.36, True)])
def test_run_ends_after_the_last_window(monkeypatch, stop, fits):
    monkeypatch.setattr(tap_setup_hold, "STOP_NS", stop)
    if fits:
        check_schedule()
    else:
        with pytest.raises(ValueError, match="end after the last edge's window"):
            check_schedule()


# FIGURES
def test_complete_run(tmp_path, capsys):
    code, output = run(tmp_path, log(), capsys)
    assert code == 0, output.err
    for name, limit in LIMITS_PS.items():
        assert f"{name}_ns = {limit / 1000:.10g}\n" in output.out
    assert "select_to_d_ns = 0.91\n" in output.out
    assert "rdata_to_d_ns = 0.26\n" in output.out
    assert "select_hold_margin_ns = 1.03\n" in output.out  # 0.91 - 0.26 + 0.38


def test_boundary_found_stepping_down_and_up():
    sweeps = read_sweeps(log(), SWEEPS, len(OUTPUTS))
    assert [point.offset_ps for point in sweeps["tap_low_setup"]][:3] == [700, 680, 660]
    assert [point.offset_ps for point in sweeps["nsel_hold"]] == [-200, -220, -240, -260, -280, -300, -400, -500]
    found = figures(log())
    assert found["tap_low_setup_ns"] == pytest.approx(0.64) and found["nsel_hold_ns"] == pytest.approx(-0.26)


@pytest.mark.parametrize("last_pass, figure", [(125, 0.125), (126, None)])
def test_resolution_limit_of_25_ps(last_pass, figure):
    text = log({"tload_setup": [(300, True), (last_pass, True), (100, False)]})
    if figure is None:
        with pytest.raises(SetupHoldError, match="tload_setup: passes at 126 ps and fails at 100 ps, more than 25 ps apart"):
            figures(text)
    else:
        assert figures(text)["tload_setup_ns"] == pytest.approx(figure)


@pytest.mark.parametrize("points, message", [
    ([(1400, False), (1500, False)], "fails at every offset up to 1500 ps"),
    ([(-1400, True), (-1500, True)], "passes at every offset down to -1500 ps"),
])
def test_no_figure_without_a_boundary(points, message):
    with pytest.raises(SetupHoldError, match=f"nsel_setup: {message}"):
        figures(log({"nsel_setup": points}))


# MISSING OR GARBLED
@pytest.mark.parametrize("text, message", [
    (log(skip={"trim_hold"}), "no results for trim_hold"),
    ("", "no results for tap_low_setup"),
    (log(replace={"sweep tload_hold -500 fail 0 0 0 0 2 2 2": "sweep tload_hold -500 fail 0 0 0 0 2 2"}),
     "is not 'sweep NAME OFFSET pass|fail' and 7 counts"),
    (log(replace={"sweep nsel_setup 500 pass 0 0 0 0 0 0 0": "sweep nsel_setup 500 pass 0 0 1 0 0 0 0"}),
     "nsel_setup at 500 ps says pass with wrong bits 0 0 1 0 0 0 0"),
    (log(replace={"path tap_high_hold -400 250 240 240 260": ""}), "tap_high_hold at -400 ps has no path line"),
    (log(replace={"path tap_high_hold -400 250 240 240 260": "path tap_high_hold -400 250 240 260"}),
     "is not 'path NAME OFFSET' and 4 delays"),
    (log(replace={"path nsel_hold -200 930 1390 910 1390": "path nsel_hold -200 930 999999 910 1390"}),
     "nsel_hold at -200 ps passes, but D of the tap register does not move"),
    (log(replace={"path nsel_hold -200 930 1390 910 1390": "path nsel_hold -210 930 1390 910 1390"}),
     "nsel_hold has no run at -210 ps"),
])
def test_missing_or_garbled_results_fail(tmp_path, capsys, text, message):
    code, output = run(tmp_path, text, capsys)
    assert code == 1
    assert message in output.err
    assert output.out == ""


def test_a_path_line_given_twice_or_for_a_trim_sweep_fails():
    text = log()
    sweeps = read_sweeps(text, SWEEPS, len(OUTPUTS))
    with pytest.raises(SetupHoldError, match="the path of nsel_setup at 500 ps is given a second time"):
        read_paths(text + "path nsel_setup 500 930 1390 910 1390\n", sweeps)
    with pytest.raises(SetupHoldError, match="sweep trim_setup measures no path"):
        read_paths(text + "path trim_setup 500 250 240 240 260\n", sweeps)


def test_a_failing_run_need_not_move_d():
    assert re.search(r"path nsel_setup 300 999999", log())
    assert figures(log())["select_to_d_ns"] == pytest.approx(0.91)


def test_a_missing_log_fails(tmp_path, capsys):
    assert main(["figures", str(tmp_path)]) == 1
    assert "can't read run.log" in capsys.readouterr().err
