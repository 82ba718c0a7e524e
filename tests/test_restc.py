import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from kit_ngspice import run_deck
from spec import restc
from spec.boxtc import box_coefficient
from spec.waves import read_table

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
NAMES = restc.column_names()
FIGURES = [f"tc_ppm_{cell}_rsil{count}" for cell in restc.CELLS for count in restc.RSIL_COUNTS] + [
    f"rsil_pct_{cell}_rsil{count}" for cell in restc.CELLS for count in restc.RSIL_COUNTS[1:]]


def run_main(capsys, path):
    status = restc.main([str(path)])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def parse(text):
    result = {}
    for line in text.splitlines():
        name, equals, number = line.partition(" = ")
        assert equals, f"not a figure line: {line!r}"
        assert name not in result
        result[name] = float(number)
    return result


def rsil_share(count):
    # the case files hold R(27) = base (1 + 0.00625 n) for n rsil units
    return 100.0 * (1.0 - 1.0 / (1.0 + 0.00625 * count))


# synthetic sweeps with known answers

def test_linear_case(capsys):
    status, out, err = run_main(capsys, CASES / "restc_linear.dat")
    assert status == 0, err
    figures = parse(out)
    assert list(figures) == FIGURES
    for index, name in enumerate(NAMES):
        slope = (index - 7.5) * 20e-6
        assert figures["tc_ppm_" + name[2:]] == pytest.approx(abs(slope) * 1e6, rel=1e-5)
    for cell in restc.CELLS:
        for count in restc.RSIL_COUNTS[1:]:
            assert figures[f"rsil_pct_{cell}_rsil{count}"] == pytest.approx(rsil_share(count), rel=1e-5)


def test_parabolic_case(capsys):
    status, out, err = run_main(capsys, CASES / "restc_parabolic.dat")
    assert status == 0, err
    figures = parse(out)
    for index, name in enumerate(NAMES):
        curvature = (index - 7.5) * 0.1e-6
        expected = abs(curvature) * 98 ** 2 / 165 * 1e6
        assert figures["tc_ppm_" + name[2:]] == pytest.approx(expected, rel=1e-5)


def test_script_reads_signoff_folder(tmp_path):
    shutil.copy(CASES / "restc_linear.dat", tmp_path / restc.DATA_FILE)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, "spec/restc.py"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert list(parse(result.stdout)) == FIGURES


def test_script_without_folder():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, "spec/restc.py"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "SIGNOFF_DIR" in result.stderr


# files that must fail

@pytest.mark.parametrize("case, message", [
    ("restc_empty.dat", "empty"),
    ("restc_header_only.dat", "0 rows of data"),
    ("restc_truncated.dat", "fields"),
    ("restc_truncated_rows.dat", "span"),
    ("restc_garbled.dat", "not a number"),
    ("restc_missing_column.dat", "lacks r_4sq_rsil8"),
    ("restc_short_span.dat", "span"),
    ("restc_gap.dat", "too few points"),
    ("restc_coarse.dat", "too few points"),
    ("restc_absent.dat", "no such file"),
])
def test_bad_file(capsys, case, message):
    path = CASES / case
    status, out, err = run_main(capsys, path)
    assert status != 0
    assert out == ""
    assert str(path) in err
    assert message in err


def test_bad_file_by_script():
    path = CASES / "restc_garbled.dat"
    result = subprocess.run([sys.executable, "spec/restc.py", str(path)], cwd=ROOT,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert result.stdout == ""
    assert str(path) in result.stderr


def test_wrong_scale(tmp_path, capsys):
    text = (CASES / "restc_linear.dat").read_text().replace("temp-sweep", "v-sweep", 1)
    path = tmp_path / "restc.dat"
    path.write_text(text)
    status, out, err = run_main(capsys, path)
    assert status != 0 and out == ""
    assert "temp-sweep" in err


def test_value_not_a_resistance(tmp_path, capsys):
    lines = (CASES / "restc_linear.dat").read_text().splitlines()
    fields = lines[10].split()
    fields[5] = "nan"
    lines[10] = " ".join(fields)
    path = tmp_path / "restc.dat"
    path.write_text("\n".join(lines) + "\n")
    status, out, err = run_main(capsys, path)
    assert status != 0 and out == ""
    assert "finite" in err


# one kit unit against the model coefficients



def hand_resistance(kind, width, length, temperature):
    """Resistance of one unit from the kit's r3_cmc parameters, sizes in um.

    The subcircuit widens the body by xw and passes that width to r3_cmc,
    whose model card adds xw again. Each of the two ends is rz = rzspec / w
    of the drawn width, with the end coefficients tc1rc and tc2rc. Depletion
    and velocity saturation are left out, since they move R by about 0.03%
    at 1 V.
    """
    delta = temperature - 27.0
    if kind == "rppd":
        body = 260.0 * length / (width + 2 * 0.006) * (1 + 170e-6 * delta + 0.4e-6 * delta ** 2)
        ends = 2 * 35e-6 / (width * 1e-6) * (1 - 950e-6 * delta)
    else:
        body = 7.0 * length / (width + 2 * 0.01) * (1 + 3100e-6 * delta + 0.3e-6 * delta ** 2)
        ends = 2 * 4.5e-6 / (width * 1e-6) * (1 + 3100e-6 * delta + 0.3e-6 * delta ** 2)
    return body + ends


UNITS = [
    ("rppd_2sq", "rppd", 0.5, 1.0),
    ("rppd_3sq", "rppd", 0.5, 1.5),
    ("rsil_2sq", "rsil", 0.5, 3.7),
]


@pytest.fixture(scope="module")
def kit_sweep(tmp_path_factory):
    folder = tmp_path_factory.mktemp("kit_units")
    deck = ["kit units over temperature", ".lib cornerRES.lib res_typ"]
    for name, kind, width, length in UNITS:
        deck.append(f"x{name} p_{name} 0 0 {kind} w={width}u l={length}u b=0 m=1")
        deck.append(f"v{name} p_{name} 0 1")
    deck += [".control", "set num_threads=1", "dc temp -40 125 1"]
    deck += [f"let r_{name} = -1 / i(v{name})" for name, *_ in UNITS]
    deck += ["set wr_singlescale", "set wr_vecnames",
             "wrdata units.dat " + " ".join(f"r_{name}" for name, *_ in UNITS), ".endc", ".end"]
    (folder / "units.sp").write_text("\n".join(deck) + "\n")
    result = run_deck(folder, "units.sp", "cornerRES.lib")
    if result.returncode != 0 or not (folder / "units.dat").is_file():
        pytest.fail(f"ngspice failed in {folder}:\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}")
    return read_table(folder / "units.dat", restc.SCALE, [f"r_{name}" for name, *_ in UNITS])


@pytest.mark.parametrize("name, kind, width, length", UNITS)
def test_unit_against_model(kit_sweep, name, kind, width, length):
    temperature, columns = kit_sweep
    simulated = columns[f"r_{name}"]
    grid = [float(t) for t in range(-40, 126)]
    assert list(temperature) == pytest.approx(grid)
    hand = [hand_resistance(kind, width, length, t) for t in grid]
    hand_box = (max(hand) - min(hand)) / (hand_resistance(kind, width, length, 27.0) * 165) * 1e6
    simulated_box = box_coefficient(temperature, simulated, -40, 125)
    assert simulated[grid.index(27.0)] == pytest.approx(hand_resistance(kind, width, length, 27.0), rel=1e-3)
    assert simulated_box == pytest.approx(hand_box, rel=0.02)
