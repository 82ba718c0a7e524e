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


def run(tmp_path, text, capsys):
    status = sizing_check.main(["--values", values(tmp_path, text),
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
                              "--table", str(tmp_path / "none.txt")])
    assert code == 1
    assert "none.txt" in capsys.readouterr().err
