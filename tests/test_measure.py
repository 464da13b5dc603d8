import shutil

import pytest

from conftest import CASES as ALL_CASES
from meridian_mac.design import code_value
from meridian_mac.bench.files import MeasureError, read_file, read_values
from meridian_mac.bench.measure import endpoint_linearity, main, row_linearity

CASES = ALL_CASES / "measure"

LOG = """
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
No. of Data Rows : 1
vc_v = 7.5682390107e-01
i_ua = 3.7772603910e+00
option SCALE: Scale is set to 1e-06 for instance and model parameters
gm_us = 4.2564209248e+01
"""


def line(step=1.0, values=range(-2, 14)):
    return {value: step * (value + 2) for value in values}


# READING BENCH OUTPUT
def test_log_values_among_other_lines():
    assert read_values(LOG, ["gm_us", "VC_V"]) == {"gm_us": 42.564209248, "vc_v": 0.75682390107}


def test_log_missing_name_fails():
    with pytest.raises(MeasureError, match="gds_us"):
        read_values(LOG, ["gm_us", "gds_us"])


@pytest.mark.parametrize("word", ["nan", "failed", "1.2.3", "", "4.2e+01,0.0", "1e999", "4.256_4209248e+01", "\u0664\u0662"])
def test_log_garbled_value_fails(word):
    with pytest.raises(MeasureError, match="gm_us"):
        read_values(LOG.replace("4.2564209248e+01", word), ["gm_us"])


def test_log_name_twice_fails():
    with pytest.raises(MeasureError, match="second time"):
        read_values(LOG + "gm_us = 1.0\n", ["gm_us"])


def test_file_with_unexpected_line_fails():
    with pytest.raises(MeasureError, match="not 'name = number'"):
        read_values("a = 1\nNote: something\n", ["a"], every_line=True)


def test_file_with_unexpected_name_fails():
    with pytest.raises(MeasureError, match="gives b, which is not expected"):
        read_values("a = 1\nb = 2\n", ["a"], every_line=True)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="can't read"):
        read_file(tmp_path / "absent.txt", ["a"])


@pytest.mark.parametrize("every_line", [False, True])
def test_text_cut_inside_its_last_number_fails(every_line):
    assert read_values("a = 1\nb = 2.5\n", ["a", "b"], every_line) == {"a": 1.0, "b": 2.5}
    with pytest.raises(MeasureError, match="no newline"):
        read_values("a = 1\nb = 2.5", ["a", "b"], every_line)


# ENDPOINT INL AND DNL
def test_straight_line():
    lsb, inl, dnl = endpoint_linearity(line(step=2.0))
    assert (lsb, inl, dnl) == (2.0, 0.0, 0.0)


def test_offset_drops_out():
    currents = {value: current + 5.0 for value, current in line(step=0.5).items()}
    assert endpoint_linearity(currents) == (0.5, 0.0, 0.0)


def test_one_code_off_the_line():
    currents = line()
    currents[5] += 0.25  # steps of 1.25 and 0.75 on either side
    assert endpoint_linearity(currents) == (1.0, 0.25, 0.25)


def test_error_just_past_half_lsb():
    currents = line()
    currents[5] += 0.5009765625
    _, inl, dnl = endpoint_linearity(currents)
    assert inl == dnl == 0.5009765625


def test_error_just_under_half_lsb():
    currents = line()
    currents[5] -= 0.4990234375
    _, inl, dnl = endpoint_linearity(currents)
    assert inl == dnl == 0.4990234375


def test_worst_code_first_or_last():
    early, late = line(), line()
    early[-1] += 0.375
    early[12] += 0.125
    late[-1] += 0.125
    late[12] += 0.375
    assert endpoint_linearity(early)[1:] == endpoint_linearity(late)[1:] == (0.375, 0.375)


@pytest.mark.parametrize("high", [-2.0, 0.0])
def test_lsb_not_positive_fails(high):
    currents = line()
    currents[13] = high
    with pytest.raises(MeasureError, match="LSB"):
        endpoint_linearity(currents)


@pytest.mark.parametrize("value", [-2, 5, 13])
def test_nan_current_fails(value):
    currents = line()
    currents[value] = float("nan")
    with pytest.raises(MeasureError, match="finite"):
        endpoint_linearity(currents)


def test_gap_in_values_fails():
    currents = line()
    del currents[4]
    with pytest.raises(MeasureError, match="gaps"):
        endpoint_linearity(currents)


# CODE CURRENTS OF THE ROW
def test_every_value_once():
    assert sorted(map(code_value, range(16))) == list(range(-2, 14))


def test_ideal_row():
    assert row_linearity(CASES / "ideal.txt") == (2.0, 0.0, 0.0)


def test_row_with_one_msb_unit_dropped():
    lsb, inl, dnl = row_linearity(CASES / "msb_dropped.txt")
    assert lsb == pytest.approx(28 / 15, rel=1e-12)
    assert inl == pytest.approx(0.5, abs=1e-12)
    assert dnl == pytest.approx(1.0, abs=1e-12)


@pytest.mark.parametrize("case, message", [
    ("missing_code.txt", "i_code9_ua"),
    ("nan_code.txt", "i_code7_ua"),
    ("garbled_line.txt", "line 6"),
    ("flat.txt", "LSB"),
    ("absent.txt", "can't read"),
    ("cut_last_number.txt", "the last line has no newline"),
    ("underscored.txt", "line 10: i_code8_ua = '1_6' is not a finite number"),
    ("not_utf8.txt", "line 13 holds the byte 0xb5, which is not UTF-8"),
])
def test_bad_code_file_fails(case, message):
    with pytest.raises(MeasureError, match=message):
        row_linearity(CASES / case)


def test_post_step_prints_figures(capsys):
    assert main(["gm_weights", str(CASES / "msb_dropped.txt")]) == 0
    printed = capsys.readouterr().out
    assert read_values(printed, ["inl_lsb", "dnl_lsb"], every_line=False) == pytest.approx({"inl_lsb": 0.5, "dnl_lsb": 1.0})


@pytest.mark.parametrize("case", ["missing_code.txt", "garbled_line.txt", "absent.txt", "cut_last_number.txt",
                                  "underscored.txt", "not_utf8.txt"])
def test_post_step_fails(case, capsys):
    assert main(["gm_weights", str(CASES / case)]) == 1
    streams = capsys.readouterr()
    assert streams.out == ""
    assert streams.err.startswith("error: ")


# A RUN OF MAC_WINDOW
# figures that the sign-off post step printed for this folder
WINDOW_TT = {"trim_code": 3, "offset_mv": 0.0666611, "window_mv": 107.774, "window_gain": 0.9308748802,
             "reset_residue_pct": 0.0005302559059, "tau_ns": 998.4220857}


def test_post_step_of_a_mac_window_run(capsys):
    assert main(["mac_window", str(CASES / "mac_window_tt")]) == 0
    streams = capsys.readouterr()
    assert streams.err == ""
    assert read_values(streams.out, list(WINDOW_TT), every_line=True) == pytest.approx(WINDOW_TT, rel=1e-9)


@pytest.mark.parametrize("table", ["boundaries.txt", "gain_table.txt"])
def test_mac_window_run_without_a_table_fails(tmp_path, capsys, table):
    for name in ("boundaries.txt", "gain_table.txt"):
        if name != table:
            shutil.copy(CASES / "mac_window_tt" / name, tmp_path / name)
    assert main(["mac_window", str(tmp_path)]) == 1
    streams = capsys.readouterr()
    assert streams.out == "" and streams.err.startswith("error: ")
