import math
import random
import re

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
    """The choice from the full table, checked against the lazy search on the same table."""
    text = figures(margins)
    code = choose(read_table(write(tmp_path, text)))
    assert lazy_choice(tmp_path, text)[0] == code.code
    return code


# THE LAZY SEARCH
# The choice as it was made before the ends were run lazily, on a full table.
def choose_every_code(codes):
    stable = [code for code in codes if all(point.margin >= STABLE_MARGIN for point in code.points.values())]
    return max(stable, key=lambda code: (code.gain_db, code.code)).code if stable else None


def lazy_choice(tmp_path, text):
    """The deck's search replayed on a full table: every code at the corner, then a code's ends
    only when --ngspice names it. The code chosen (None if none) and the codes whose ends were run."""
    lines = [line for line in text.splitlines() if line.strip()]
    shown = [line for line in lines if re.match(r"c_dm_pf_k\d |\w+_k\d_corner ", line)]
    path, script = tmp_path / "lazy_table.txt", tmp_path / "trim_next.ngs"
    ended = []
    while True:
        path.write_text("\n" + "\n".join(shown) + "\n")
        script.unlink(missing_ok=True)
        if main([str(path), "--ngspice", str(script)]):
            assert not script.exists()
            return None, ended
        head, line = script.read_text().splitlines()
        assert head == "*ng_script"
        if decided := re.fullmatch(r"set trim_code = (\d)", line):
            return int(decided[1]), ended
        code = int(re.fullmatch(r"set trim_codes = \( (\d) \)", line)[1])
        assert code not in ended, f"code {code} is asked for a second time"
        ended.append(code)
        shown += [line for line in lines if re.match(rf"\w+_k{code}_(cold|hot) ", line)]


TABLES = sorted(CASES.glob("trim/*.txt"))


@pytest.mark.parametrize("table", TABLES, ids=[path.stem for path in TABLES])
def test_lazy_search_chooses_as_the_full_one(tmp_path, table):
    text = table.read_text()
    full = read_table(table)
    assert all(not code.missing for code in full)
    old = choose_every_code(full)
    code, ended = lazy_choice(tmp_path, text)
    assert code == old
    assert choose(full).code == old
    # the replayed table is what the deck leaves, and the post step reads it alike
    assert choose(read_table(tmp_path / "lazy_table.txt")).code == old
    assert len(ended) <= 3


def test_lazy_search_on_random_tables(tmp_path):
    # Margins sit on and either side of the limit, and gm13 takes two values, so gains tie too.
    draw = random.Random(15)
    levels = (-0.2, 0.05, STABLE_MARGIN * 0.999, STABLE_MARGIN, STABLE_MARGIN * 1.001, 0.2, 0.3)
    decided = 0
    for _ in range(300):
        margins = [tuple(draw.choice(levels) for _ in TEMPERATURES) for _ in range(8)]
        text = figures(margins, gm13=draw.choice((460.0, 470.0)))
        old = choose_every_code(read_table(write(tmp_path, text)))
        assert lazy_choice(tmp_path, text)[0] == old, margins
        decided += old is not None
    assert 50 < decided < 300


def test_no_stable_code_ends_the_lazy_search(tmp_path, capsys):
    code, ended = lazy_choice(tmp_path, figures([(m, 0.5, 0.5) for m in (-0.3, -0.2, -0.1, 0.0, 0.02, 0.04, 0.06, 0.08)]))
    assert code is None
    # every code has the same gain at the corner, so each is a candidate once, the higher code first
    assert ended == [7, 6, 5, 4, 3, 2, 1, 0]
    assert "the best is code 7 with 0.080" in capsys.readouterr().err


def partial(margins, ended):
    """The table of the bench after a search that ran the ends of the codes in ended."""
    return "\n".join(line for line in figures(margins).splitlines()
                     if not re.match(r"\w+_k\d_(cold|hot) ", line) or int(re.search(r"_k(\d)_", line)[1]) in ended) + "\n"


def next_script(tmp_path, text):
    script = tmp_path / "trim_next.ngs"
    assert main([str(write(tmp_path, text)), "--ngspice", str(script)]) == 0
    return script.read_text()


def test_corner_table_asks_for_the_highest_gain_first(tmp_path):
    assert next_script(tmp_path, partial(RISING, [])) == "*ng_script\nset trim_codes = ( 4 )\n"
    assert next_script(tmp_path, partial(RISING, [4])) == "*ng_script\nset trim_code = 4\n"


# UNEQUAL GAINS IN BOTH ORDERS, AND A TIE, FOR THE FIRST CODE ASKED FOR
@pytest.mark.parametrize("gains, first", [((0.3, 0.5), 2), ((0.5, 0.3), 3), ((0.3, 0.3), 3)],
                         ids=["lower_code_higher_gain", "higher_code_higher_gain", "tie"])
def test_first_code_asked_for(tmp_path, gains, first):
    latch = [(-0.3, -0.3, -0.3)]
    margins = latch * 2 + [(margin, margin, margin) for margin in gains] + latch * 4
    assert next_script(tmp_path, partial(margins, [])) == f"*ng_script\nset trim_codes = ( {first} )\n"


def test_unstable_end_moves_to_the_next_code(tmp_path):
    margins = [list(m) for m in RISING]
    margins[4][0] = STABLE_MARGIN * 0.999
    assert next_script(tmp_path, partial(margins, [4])) == "*ng_script\nset trim_codes = ( 5 )\n"
    assert next_script(tmp_path, partial(margins, [4, 5])) == "*ng_script\nset trim_code = 5\n"


def test_partial_table_gives_the_figures_of_the_chosen_code(tmp_path, capsys):
    assert main([str(write(tmp_path, partial(RISING, [4])))]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["trim_code"] == "4"
    assert float(printed["margin_worst"]) == pytest.approx(0.15)


def test_table_that_cannot_decide_is_refused(tmp_path, capsys):
    # code 4 comes before code 5 in the order of the choice, and its ends are missing
    with pytest.raises(TrimError, match="code 4 comes before .* not run at -40 °C and 85 °C"):
        choose(read_table(write(tmp_path, partial(RISING, [5]))))
    assert main([str(tmp_path / "gain_table.txt")]) == 1
    assert capsys.readouterr().out == ""


def test_corner_lines_are_needed_for_every_code(tmp_path):
    text = "\n".join(line for line in figures(RISING).splitlines() if not line.startswith("g_cm_us_k6_corner "))
    with pytest.raises(MeasureError, match="no value for g_cm_us_k6_corner"):
        read_table(write(tmp_path, text))


def test_end_with_a_line_missing_fails(tmp_path):
    text = "\n".join(line for line in partial(RISING, [4]).splitlines() if not line.startswith("ocm_mv_k4_cold "))
    with pytest.raises(MeasureError, match="no value for ocm_mv_k4_cold"):
        read_table(write(tmp_path, text))


def test_report_table_needs_a_full_search(tmp_path, capsys):
    assert main([str(write(tmp_path, partial(RISING, [4]))), "--rst"]) == 1
    assert "code 0 was not run at -40 °C and 85 °C" in capsys.readouterr().err


def test_one_code_needs_its_ends(tmp_path, capsys):
    path = write(tmp_path, partial(RISING, [4]))
    assert main([str(path), "--code", "5"]) == 1
    assert "code 5 was not run" in capsys.readouterr().err
    assert main([str(path), "--code", "4"]) == 0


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


def test_table_not_in_utf8_fails(tmp_path):
    path = tmp_path / "gain_table.txt"
    path.write_bytes(figures(RISING).encode().replace(b"-10.0", b"-10\xb50", 1))
    with pytest.raises(MeasureError, match="not UTF-8"):
        read_table(path)


def test_cut_table_fails(tmp_path):
    with pytest.raises(MeasureError, match="cut short"):
        read_table(write(tmp_path, figures(RISING).rstrip("\n")[:-1]))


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
