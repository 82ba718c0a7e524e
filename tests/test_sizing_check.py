import pytest

from spec import sizing_check

CASES = "tests/cases"
HEADER = "row,where,value,unit,netlist\n"


def values(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return str(path)


def gain_row(value, where="tt temp=27", netlist="schematic"):
    return f"startup_gain,{where},{value},,{netlist}\n"


# the loop rows of the case table, and bench figures that pass against them
HAND = {"detector_ua_per_v": 0.513, "settle_us": 0.82, "crossover_khz": 1146.6}
BENCH = {"detector_ua_per_v": 0.5439, "settle_us": 1.109, "crossover_khz": 951.4}


def regloop(tmp_path, figures=None, header=sizing_check.REGLOOP_HEADER, post=None):
    folder = tmp_path / "regloop"
    folder.mkdir(exist_ok=True)
    (folder / sizing_check.REGLOOP_DECK).write_text(header + "\n.lib models\n")
    if post is None:
        post = "".join(f"{name} = {value}\n" for name, value in (figures or BENCH).items())
    (folder / sizing_check.REGLOOP_FIGURES).write_text("amp_vpk = 0.538\n" + post)
    return str(folder)


def pending(tmp_path, text=""):
    path = tmp_path / "pending"
    path.write_text(text)
    return str(path)


def run(tmp_path, text, capsys, loop=None, listed=""):
    status = sizing_check.main(["--values", values(tmp_path, text),
                                "--regloop", loop or regloop(tmp_path),
                                "--pending", pending(tmp_path, listed),
                                "--table", f"{CASES}/sizing_table_tt27.txt"])
    out = capsys.readouterr()
    return status, out.out, out.err


# 1.394 by hand against the bench: 5% either way, just inside and just past
@pytest.mark.parametrize("bench, status", [
    (1.394 / 1.0499, 0), (1.394 / 1.0501, 1),
    (1.394 / 0.9501, 0), (1.394 / 0.9499, 1),
])
def test_band_edges(tmp_path, capsys, bench, status):
    code, out, _ = run(tmp_path, HEADER + gain_row(f"{bench:.6f}"), capsys)
    assert code == status
    assert out.startswith("check-sizing: " + ("pass" if status == 0 else "fail"))
    assert out.count("check-sizing: pass") == 4 - status


# each loop figure by hand over the bench: 0.7 to 1.4, just inside and just past
@pytest.mark.parametrize("name", list(HAND))
@pytest.mark.parametrize("ratio, status", [
    (0.7001, 0), (0.6999, 1), (1.3999, 0), (1.4001, 1),
])
def test_loop_band_edges(tmp_path, capsys, name, ratio, status):
    figures = dict(BENCH, **{name: HAND[name] / ratio})
    code, out, _ = run(tmp_path, HEADER + gain_row("1.40"), capsys, regloop(tmp_path, figures))
    assert code == status
    words = [words for _, figure, words, _ in sizing_check.LOOP_FIGURES if figure == name][0]
    line = [line for line in out.splitlines() if f", {words} at" in line][0]
    assert line.startswith("check-sizing: " + ("pass" if status == 0 else "fail"))
    assert out.count("check-sizing: fail") == status


def test_other_points_are_ignored(tmp_path, capsys):
    text = (HEADER + gain_row("9.9", where="ss temp=-40") + gain_row("1.40")
            + gain_row("0.1", netlist="layout"))
    code, out, _ = run(tmp_path, text, capsys)
    assert code == 0
    assert "1.400 from loopgain" in out


@pytest.mark.parametrize("text, words", [
    (HEADER, "0 values of startup_gain"),
    (HEADER + gain_row("1.40") + gain_row("1.41"), "2 values of startup_gain"),
    (HEADER + gain_row("none"), "not a number"),
    ("row,value\nstartup_gain,1.4\n", "header lacks"),
    (HEADER + gain_row("-1.4"), "not positive"),
])
def test_bad_values_fail(tmp_path, capsys, text, words):
    code, out, err = run(tmp_path, text, capsys)
    assert code == 1
    assert out == ""
    assert words in err


def test_missing_values_fail(tmp_path, capsys):
    code = sizing_check.main(["--values", str(tmp_path / "none.csv"),
                              "--table", f"{CASES}/sizing_table_tt27.txt"])
    assert code == 1
    assert "no such file" in capsys.readouterr().err


@pytest.mark.parametrize("table, words", [
    ("GR/3 fully on\n", "0 lines of 'GR/3 on'"),
    ("GR/3 on [1.2 to 1.6]     nan\n", "no value"),
    ("GR/3 on [1.2 to 1.6]     1.3\nGR/3 on [1.2 to 1.6]     1.3\n", "2 lines"),
])
def test_garbled_table_fails(table, words):
    with pytest.raises(sizing_check.CheckError, match=words.replace("[", r"\[").replace("]", r"\]")):
        sizing_check.sizing_gain(table)


def test_missing_table_fails(tmp_path, capsys):
    code = sizing_check.main(["--values", values(tmp_path, HEADER + gain_row("1.4")),
                              "--regloop", regloop(tmp_path), "--pending", pending(tmp_path),
                              "--table", str(tmp_path / "none.txt")])
    assert code == 1
    assert "none.txt" in capsys.readouterr().err


@pytest.mark.parametrize("change, words", [
    ({"header": "* run at ss, 3.0 V, -40 C"}, "not '* run at tt, 3.3 V, 27 C'"),
    ({"header": ""}, "starts ''"),
    ({"post": "detector_ua_per_v = 0.54\nsettle_us = 1.1\n"}, "0 lines 'crossover_khz = NUMBER'"),
    ({"post": "".join(f"{k} = {v}\n" for k, v in BENCH.items()) + "settle_us = 1.2\n"},
     "2 lines 'settle_us = NUMBER'"),
    ({"post": "detector_ua_per_v = 0.54\nsettle_us = nan\ncrossover_khz = 951\n"},
     "settle_us is 'nan', not a positive number"),
    ({"post": "detector_ua_per_v = 0.54\nsettle_us = 1.1\ncrossover_khz = 9x1\n"},
     "crossover_khz is '9x1'"),
    ({"post": "detector_ua_per_v = 0\nsettle_us = 1.1\ncrossover_khz = 951\n"},
     "detector_ua_per_v is '0', not a positive number"),
])
def test_bad_regloop_fails(tmp_path, capsys, change, words):
    code, out, err = run(tmp_path, HEADER + gain_row("1.40"), capsys, regloop(tmp_path, **change))
    assert code == 1
    assert out == ""
    assert words in err


@pytest.mark.parametrize("missing", [sizing_check.REGLOOP_DECK, sizing_check.REGLOOP_FIGURES])
def test_missing_regloop_fails(tmp_path, capsys, missing):
    folder = regloop(tmp_path)
    (tmp_path / "regloop" / missing).unlink()
    code, out, err = run(tmp_path, HEADER + gain_row("1.40"), capsys, folder)
    assert code == 1
    assert out == ""
    assert f"{missing}: no such file" in err


@pytest.mark.parametrize("label", [label for label, _, _, _ in sizing_check.LOOP_FIGURES])
def test_garbled_loop_row_fails(label):
    with pytest.raises(sizing_check.CheckError, match="no value"):
        sizing_check.sizing_value(f"{label}   nan\n", label)
    with pytest.raises(sizing_check.CheckError, match="0 lines"):
        sizing_check.sizing_value("GR/3 on   1.4\n", label)


def test_negative_hand_figure_fails(tmp_path, capsys):
    table = tmp_path / "table.txt"
    with open(f"{CASES}/sizing_table_tt27.txt", encoding="utf-8") as handle:
        text = handle.read()
    table.write_text(text.replace("1146.6", "-1146.6"))
    code = sizing_check.main(["--values", values(tmp_path, HEADER + gain_row("1.40")),
                              "--regloop", regloop(tmp_path), "--pending", pending(tmp_path),
                              "--table", str(table)])
    assert code == 1
    assert "the sizing's crossover -1146.6 kHz is not positive" in capsys.readouterr().err


# a failing loop comparison listed on signoff/pending is a miss, not a failure

@pytest.mark.parametrize("listed, code, state", [
    ("", 1, "fail"),
    ("miss:sizing:settle_us    slow step\n", 0, "miss"),
    ("miss:sizing:crossover_khz    other figure\n", 1, "fail"),
])
def test_listed_settling_miss(tmp_path, capsys, listed, code, state):
    figures = dict(BENCH, settle_us=1.272)
    status, out, _ = run(tmp_path, HEADER + gain_row("1.394"), capsys,
                         loop=regloop(tmp_path, figures), listed=listed)
    assert status == code
    assert f"check-sizing: {state}, settling of the integrator step" in out


def test_listed_figure_that_passes(tmp_path, capsys):
    status, out, _ = run(tmp_path, HEADER + gain_row("1.394"), capsys,
                         listed="miss:sizing:settle_us    slow step\n")
    assert status == 0
    assert "pass, settling of the integrator step" in out and "though listed" in out


def test_missing_pending_fails(tmp_path, capsys):
    code = sizing_check.main(["--values", values(tmp_path, HEADER + gain_row("1.394")),
                              "--regloop", regloop(tmp_path), "--pending", str(tmp_path / "none"),
                              "--table", f"{CASES}/sizing_table_tt27.txt"])
    assert code == 1
    assert "none" in capsys.readouterr().err
