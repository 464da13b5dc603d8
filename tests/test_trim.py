import math

import pytest

from conftest import CASES
from meridian_mac.bench.files import MeasureError
from meridian_mac.bench.trim import STABLE_MARGIN, TEMPERATURES, TrimError, choose, main, read_table, table_names

GM2 = 30.0
GM13 = 460.0


def figures(margins, gm13=GM13, c_dm=5.0):
    """A table in the bench's form: margins[code] gives G_dm / gm2 at cold, corner and hot."""
    lines = []
    for code, by_temperature in enumerate(margins):
        for temperature, margin in zip(TEMPERATURES, by_temperature):
            g_dm = margin * GM2
            lines += [f"g_dm_us_k{code}_{temperature} = {g_dm!r}",
                      f"g_cm_us_k{code}_{temperature} = {2 * GM2 + g_dm!r}",
                      f"gm13_us_k{code}_{temperature} = {gm13}",
                      f"idd_ua_k{code}_{temperature} = {100.0 + code}",
                      f"ocm_mv_k{code}_{temperature} = -10.0"]
        lines.append(f"c_dm_pf_k{code} = {c_dm}")
    return "\n" + "\n".join(lines) + "\n"


def write(tmp_path, text):
    path = tmp_path / "gain_table.txt"
    path.write_text(text)
    return path


def chosen(tmp_path, margins):
    return choose(read_table(write(tmp_path, figures(margins))))


# Codes 0 to 7 with G_dm / gm2 rising with the code, as gm3 grows; the lowest codes latch.
RISING = [(m - 0.05, m, m + 0.1) for m in (-0.3, -0.2, -0.1, 0.0, 0.2, 0.3, 0.4, 0.5)]


def test_lowest_stable_code_has_the_highest_gain(tmp_path):
    assert chosen(tmp_path, RISING).code == 4


# THE 10 % MARGIN AT EACH TEMPERATURE, AND A NEGATIVE G_DM
# Code 3 has more gain than code 4 (G_dm / gm2 of 0.15 or less against 0.2 at the corner) and is chosen
# only if it is stable.
@pytest.mark.parametrize("where", range(3), ids=TEMPERATURES)
@pytest.mark.parametrize("margin, code", [(STABLE_MARGIN * 1.001, 3), (STABLE_MARGIN * 0.999, 4), (-0.2, 4)],
                         ids=["just_inside", "just_outside", "negative"])
def test_margin_decides_stability(tmp_path, where, margin, code):
    margins = [list(m) for m in RISING]
    margins[3] = [0.15, 0.15, 0.15]
    margins[3][where] = margin
    assert chosen(tmp_path, margins).code == code


# UNEQUAL GAINS IN BOTH ORDERS
def test_higher_gain_wins_whichever_code_has_it(tmp_path):
    low_g = [(0.3, 0.3, 0.3)]
    high_g = [(0.5, 0.5, 0.5)]
    latch = [(-0.3, -0.3, -0.3)]
    assert chosen(tmp_path, latch * 2 + low_g + high_g + latch * 4).code == 2
    assert chosen(tmp_path, latch * 2 + high_g + low_g + latch * 4).code == 3


def test_equal_gains_keep_the_higher_code(tmp_path):
    same = [(0.3, 0.3, 0.3)]
    latch = [(-0.3, -0.3, -0.3)]
    assert chosen(tmp_path, latch * 5 + same * 2 + latch).code == 6


def test_gain_is_gm13_over_g_dm_at_the_corner(tmp_path):
    code = chosen(tmp_path, [(0.2, 0.25, 0.4)] * 8)
    assert code.gain_db == pytest.approx(20 * math.log10(GM13 / (0.25 * GM2)))
    assert code.tau_ns == pytest.approx(5.0 / (0.25 * GM2) * 1e3)


# NOTHING STABLE
def test_no_stable_code_fails_with_its_reason(tmp_path):
    margins = [(m, 0.5, 0.5) for m in (-0.3, -0.2, -0.1, 0.0, 0.02, 0.04, 0.06, 0.08)]
    with pytest.raises(TrimError, match="no trim code .* best is code 7 with 0.080"):
        chosen(tmp_path, margins)


def test_no_stable_code_prints_no_figure(tmp_path, capsys):
    path = write(tmp_path, figures([(-0.1, 0.5, 0.5)] * 8))
    assert main([str(path)]) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert "no trim code" in err


# BROKEN TABLES
def test_missing_line_fails(tmp_path):
    text = figures(RISING).replace("g_dm_us_k5_hot = ", "g_dm_us_k5_hat = ")
    with pytest.raises(MeasureError, match="g_dm_us_k5_hat"):
        read_table(write(tmp_path, text))


def test_dropped_line_fails(tmp_path):
    text = "\n".join(line for line in figures(RISING).splitlines() if not line.startswith("gm13_us_k2_hot "))
    with pytest.raises(MeasureError, match="no value for gm13_us_k2_hot"):
        read_table(write(tmp_path, text))


@pytest.mark.parametrize("word", ["nan", "-", "3.1.4", "1e999"])
def test_garbled_value_fails(tmp_path, word):
    text = figures(RISING).replace("gm13_us_k0_corner = 460.0", f"gm13_us_k0_corner = {word}")
    with pytest.raises(MeasureError, match="gm13_us_k0_corner"):
        read_table(write(tmp_path, text))


def test_ngspice_error_line_fails(tmp_path):
    text = figures(RISING) + "Error: no such vector g_dm\n"
    with pytest.raises(MeasureError, match="not 'name = number'"):
        read_table(write(tmp_path, text))


def test_g_cm_below_g_dm_fails(tmp_path):
    text = figures(RISING).replace(f"g_cm_us_k1_cold = {2 * GM2 + RISING[1][0] * GM2!r}", "g_cm_us_k1_cold = -10.0")
    with pytest.raises(TrimError, match="code 1 at cold"):
        read_table(write(tmp_path, text))


def test_missing_file_fails(tmp_path, capsys):
    assert main([str(tmp_path / "absent.txt")]) == 1
    assert "can't read" in capsys.readouterr().err


def test_every_name_is_read():
    assert len(table_names()) == len(set(table_names())) == 8 * (3 * 5 + 1)


# A TABLE OF THE BENCH ITSELF
def test_bench_table_at_tt(capsys):
    assert main([str(CASES / "trim" / "tt_gain_table.txt")]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["trim_code"] == "3"
    # 20 log10(466.752 / 5.5326) from the table's lines for code 3 at the corner
    assert float(printed["gain_db"]) == pytest.approx(38.523, abs=0.001)
    assert float(printed["idd_ua"]) == pytest.approx(112.51)


def test_rst_table_marks_the_chosen_code(capsys):
    assert main([str(CASES / "trim" / "tt_gain_table.txt"), "--rst"]) == 0
    rows = capsys.readouterr().out.split("   * - ")[1:]
    assert len(rows) == 9
    status = {row.split("\n")[0]: row.rstrip().split("\n")[-1].split("- ")[-1] for row in rows[1:]}
    assert status == {"0": "unstable", "1": "unstable", "2": "unstable", "3": "chosen",
                      "4": "stable", "5": "stable", "6": "stable", "7": "stable"}
    # code 0 has a negative G_dm at the corner, so neither gain nor tau is given
    assert rows[1].split("\n")[5:7] == ["     -", "     -"]


def test_one_code_is_printed_stable_or_not(capsys):
    assert main([str(CASES / "trim" / "tt_gain_table.txt"), "--code", "1"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["trim_code"] == "1"
    assert printed["stable"] == "0"
    # G_dm of code 1 is negative at the corner and at -40 °C, so only the gain at 85 °C is given
    assert "gain_db" not in printed and "gain_cold_db" not in printed and "tau_ns" not in printed
    assert float(printed["gain_hot_db"]) > 0


def test_one_code_needs_no_stable_code(tmp_path, capsys):
    path = write(tmp_path, figures([(-0.1, 0.5, 0.5)] * 8))
    assert main([str(path), "--code", "7"]) == 0
    assert "stable = 0" in capsys.readouterr().out


def test_code_out_of_range_is_refused(capsys):
    with pytest.raises(SystemExit):
        main([str(CASES / "trim" / "tt_gain_table.txt"), "--code", "8"])


def test_chosen_code_as_an_ngspice_script(tmp_path):
    script = tmp_path / "trim_code.ngs"
    assert main([str(CASES / "trim" / "tt_gain_table.txt"), "--ngspice", str(script)]) == 0
    assert script.read_text() == "*ng_script\nset trim_code = 3\n"


def test_no_script_without_a_stable_code(tmp_path):
    script = tmp_path / "trim_code.ngs"
    assert main([str(write(tmp_path, figures([(-0.1, 0.5, 0.5)] * 8))), "--ngspice", str(script)]) == 1
    assert not script.exists()
