import math
import re

import pytest

from conftest import ROOT
from meridian_mac.design import code_value, tap_values
from meridian_mac.bench.measure import (
    MeasureError, boundary_names, dynamic_errors, inl_figures, main, read_boundaries, window_figures,
)
from meridian_mac.bench.stimulus import SUB_INTERVAL_NS, inl_schedule, main as write_stimulus, value_code, window_schedule

SCHEDULE = inl_schedule()
G_DM_US, C_DM_PF = 8.0, 5.0
LEAK = math.exp(-SUB_INTERVAL_NS * 1e-9 * G_DM_US * 1e-6 / (C_DM_PF * 1e-12))
UNIT_V = 1e-3  # one tap unit over one sub-interval, without leak


def integrate(step_error=None, unit=UNIT_V):
    """An ideal leaky integrator through the schedule; step_error[b] adds volts to the step that ends at b."""
    volts, level = [0.0], 0.0
    for boundary, (rst, code) in enumerate(SCHEDULE.steps, 1):
        level = 0.0 if rst else level * LEAK + code_value(code) * unit
        level += (step_error or {}).get(boundary, 0.0)
        volts.append(level)
    return volts


def errors(volts, lsb):
    return dynamic_errors(volts, SCHEDULE.reads["static"], SCHEDULE.reads["dynamic"], LEAK, lsb)


# THE SCHEDULE
def test_every_value_once_each_after_a_reset():
    values = [value for value, _, _ in SCHEDULE.reads["inl"]]
    assert sorted(values) == list(range(-2, 14))
    for _, start, _ in SCHEDULE.reads["inl"]:
        assert SCHEDULE.steps[start - 1][0] == 1


def test_each_value_follows_another_and_the_order_is_not_monotonic():
    values = [value for value, _, _ in SCHEDULE.reads["inl"]]
    assert len(set(values[:-1])) == len(values) - 1
    assert values != sorted(values) and values != sorted(values, reverse=True)


def test_operating_point_has_code_13_and_reset_open():
    assert SCHEDULE.steps[0] == (0, value_code(13))


def test_dynamic_steps_alternate_after_the_reset():
    steps = SCHEDULE.reads["dynamic"]
    assert [value for value, _, _ in steps] == [6, 5, 6, 5, 6, 5, 6]
    assert all(SCHEDULE.steps[start][0] == 0 and SCHEDULE.steps[start - 1][0] == 0 for _, start, _ in steps)


@pytest.mark.parametrize("arguments, committed", [
    (["mac_inl"], "benches/mac_inl_stimulus.inc"),
    (["mac_window"], "benches/mac_window_stimulus.inc"),
    (["mac_inl", "--step", "0.05"], "benches/study/mac_inl_fine_stimulus.inc"),
])
def test_committed_stimulus_is_the_generators(tmp_path, arguments, committed):
    written = tmp_path / "stimulus.inc"
    assert write_stimulus([arguments[0], str(written), *arguments[1:]]) == 0
    assert written.read_text() == (ROOT / committed).read_text()


# DYNAMIC ERROR
def test_ideal_leaky_integrator_reads_zero():
    volts = integrate()
    assert max(abs(error) for error in errors(volts, UNIT_V)) < 1e-12


def test_leak_is_not_taken_for_switching_error():
    # Against static steps taken from reset, the same integrator would show the leak of each start level.
    volts = integrate()
    no_leak = dynamic_errors(volts, SCHEDULE.reads["static"], SCHEDULE.reads["dynamic"], 1.0, UNIT_V)
    assert max(abs(error) for error in no_leak) > 0.05


@pytest.mark.parametrize("first, second", [(0.3, 0.2), (0.2, 0.3)])
def test_largest_error_whichever_step_has_it(first, second):
    (_, _, end_a), (_, _, end_b) = SCHEDULE.reads["dynamic"][1:3]
    volts = integrate({end_a: first * UNIT_V, end_b: -second * UNIT_V})
    found = errors(volts, UNIT_V)
    # each step is predicted from its own start level, so an error does not carry into the next step
    assert found[1:3] == pytest.approx([first, -second])
    assert max(abs(error) for error in found) == pytest.approx(max(first, second))


@pytest.mark.parametrize("leak", [0.0, 1.0001, float("nan")])
def test_leak_factor_out_of_range_fails(leak):
    with pytest.raises(MeasureError, match="leak"):
        dynamic_errors(integrate(), SCHEDULE.reads["static"], SCHEDULE.reads["dynamic"], leak, UNIT_V)


# INL AND DNL OF THE CHARGES
def test_ideal_charges_are_linear():
    figures = inl_figures(integrate(), SCHEDULE, G_DM_US, C_DM_PF)
    assert figures["inl_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert figures["dnl_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert figures["dyn_err_lsb"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("extra, expected", [(0.5009765625, 0.5009765625), (-0.4990234375, 0.4990234375)])
def test_code_error_either_side_of_half_lsb(extra, expected):
    volts = integrate()
    end = dict((value, end) for value, _, end in SCHEDULE.reads["inl"])[5]
    lsb = (volts[dict((v, e) for v, _, e in SCHEDULE.reads["inl"])[13]] - volts[dict((v, e) for v, _, e in SCHEDULE.reads["inl"])[-2]]) / 15
    volts[end] += extra * lsb
    figures = inl_figures(volts, SCHEDULE, G_DM_US, C_DM_PF)
    assert figures["inl_lsb"] == pytest.approx(expected)
    assert figures["dnl_lsb"] == pytest.approx(expected)


def test_endpoints_out_of_order_fail():
    volts = [-v for v in integrate()]
    with pytest.raises(MeasureError, match="LSB"):
        inl_figures(volts, SCHEDULE, G_DM_US, C_DM_PF)


def test_charge_not_monotonic_at_the_low_end():
    volts = integrate()
    ends = {value: end for value, _, end in SCHEDULE.reads["inl"]}
    volts[ends[-2]], volts[ends[-1]] = volts[ends[-1]], volts[ends[-2]]
    assert inl_figures(volts, SCHEDULE, G_DM_US, C_DM_PF)["dnl_lsb"] > 1


# THE TABLE THAT MAC_INL WRITES
def table(volts, code=3):
    return "\n" + f"trim_code = {code}\n" + "".join(f"{name} = {v!r}\n" for name, v in zip(boundary_names(SCHEDULE), volts))


def test_table_is_read_back(tmp_path):
    path = tmp_path / "boundaries.txt"
    path.write_text(table(integrate()))
    code, volts = read_boundaries(path, SCHEDULE)
    assert code == 3 and volts == integrate()


@pytest.mark.parametrize("edit", ["drop", "twice", "garble"])
def test_broken_table_fails(tmp_path, edit):
    lines = table(integrate()).splitlines(True)
    index = next(number for number, line in enumerate(lines) if line.startswith("v_b10 "))
    if edit == "drop":
        del lines[index]
    elif edit == "twice":
        lines.append(lines[index])
    else:
        lines[index] = "v_b10 = 1.2.3\n"
    path = tmp_path / "boundaries.txt"
    path.write_text("".join(lines))
    with pytest.raises(MeasureError, match="v_b10"):
        read_boundaries(path, SCHEDULE)


def test_post_step_fails_without_the_trim_table(tmp_path, capsys):
    (tmp_path / "boundaries.txt").write_text(table(integrate()))
    assert main(["mac_inl", str(tmp_path)]) == 1
    assert capsys.readouterr().err.startswith("error: ")


# WINDOW
WINDOW = window_schedule()
GM13_US = 13 * 36.0


def window_volts(offset_v=0.0, residue_v=0.0, gain=1.0):
    unit = GM13_US * 1e-6 / 13 * 0.05 * SUB_INTERVAL_NS * 1e-9 / (C_DM_PF * 1e-12)
    volts = [0.0] * WINDOW.boundaries
    volts[WINDOW.reads["parked"]] = offset_v
    volts[WINDOW.reads["window"]] = gain * sum(tap_values()) * unit
    volts[WINDOW.reads["residue"]] = residue_v
    return volts


def test_window_against_hand_figures():
    # 36 uS per unit, 50 mV and 6.25 ns on 5 pF is 2.25 mV a tap unit; the taps add up to 57
    assert sum(tap_values()) == 57
    figures = window_figures(window_volts(offset_v=-0.012, residue_v=0.0011, gain=0.9), WINDOW, GM13_US, C_DM_PF)
    assert figures["window_mv"] == pytest.approx(0.9 * 57 * 2.25)
    assert figures["window_gain"] == pytest.approx(0.9)
    assert figures["offset_mv"] == pytest.approx(-12.0)
    assert figures["reset_residue_pct"] == pytest.approx(0.0011 / (0.9 * 57 * 2.25e-3) * 100)


@pytest.mark.parametrize("residue", [-0.01001, 0.00999])
def test_residue_either_side_of_one_percent(residue):
    volts = window_volts(gain=1.0)
    volts[WINDOW.reads["residue"]] = residue * volts[WINDOW.reads["window"]]
    found = window_figures(volts, WINDOW, GM13_US, C_DM_PF)["reset_residue_pct"]
    assert found == pytest.approx(abs(residue) * 100)


def test_window_that_ends_below_zero_fails():
    with pytest.raises(MeasureError, match="not above zero"):
        window_figures(window_volts(gain=-0.5), WINDOW, GM13_US, C_DM_PF)


def test_window_schedule_resets_in_tap_zero():
    assert tap_values()[0] == 0
    window_start = WINDOW.reads["window"] - (len(tap_values()) - 1)
    assert WINDOW.steps[window_start - 1][0] == 1
    assert WINDOW.steps[WINDOW.reads["window"]][0] == 1


def test_post_step_fails_when_the_deck_ran_another_code(tmp_path, capsys):
    (tmp_path / "gain_table.txt").write_text((ROOT / "tests/cases/trim/tt_gain_table.txt").read_text())
    (tmp_path / "boundaries.txt").write_text(table(integrate(), code=4))
    assert main(["mac_inl", str(tmp_path)]) == 1
    assert "ran trim code 4" in capsys.readouterr().err
    (tmp_path / "boundaries.txt").write_text(table(integrate(), code=3))
    assert main(["mac_inl", str(tmp_path)]) == 0


def test_post_step_reads_the_table_of_a_lazy_search(tmp_path, capsys):
    # At tt the search runs the ends of code 3 alone, its first candidate.
    lines = (ROOT / "tests/cases/trim/tt_gain_table.txt").read_text().splitlines()
    lazy = [line for line in lines if not re.match(r"\w+_k[0-24-7]_(cold|hot) ", line)]
    (tmp_path / "gain_table.txt").write_text("\n".join(lazy) + "\n")
    (tmp_path / "boundaries.txt").write_text(table(integrate(), code=3))
    assert main(["mac_inl", str(tmp_path)]) == 0
    assert "trim_code = 3" in capsys.readouterr().out
    undecided = [line for line in lazy if not re.match(r"\w+_k3_(cold|hot) ", line)]
    (tmp_path / "gain_table.txt").write_text("\n".join(undecided) + "\n")
    assert main(["mac_inl", str(tmp_path)]) == 1
    assert "table can't decide" in capsys.readouterr().err
