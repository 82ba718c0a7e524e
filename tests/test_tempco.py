import pytest
from short_records import write_record
from sweep_files import DAMAGES, damage, run

from spec import tempco

NOMINAL = 6.28e6


def write_log(folder, temperatures=(27,) + tempco.TEMPERATURES):
    lines = [f"Doing analysis at TEMP = {value:.6f} and TNOM = 27.000000" for value in temperatures]
    (folder / "run.log").write_text("\n".join(["Circuit: * tempco"] + lines) + "\n")


def write_runs(folder, frequencies, changes=None):
    write_log(folder)
    for temperature, value in zip(tempco.TEMPERATURES, frequencies):
        write_record(folder / tempco.data_file(temperature), value,
                     **(changes or {}).get(temperature, {}))
    return folder


def linear(slope_ppm):
    return [NOMINAL * (1 + 1e-6 * slope_ppm * (value - 27)) for value in tempco.TEMPERATURES]


@pytest.mark.parametrize("slope", [-100.0, 100.0], ids=["falling", "rising"])
def test_linear_slope(tmp_path, capsys, slope):
    status, lines, err = run(tempco, capsys, write_runs(tmp_path, linear(slope)))
    figures = dict(lines)
    assert status == 0, err
    assert figures["tc_ppm"] == pytest.approx(100.0, abs=0.01)
    assert figures["freq_mhz_m20"] == pytest.approx(1e-6 * linear(slope)[0], rel=1e-6)
    assert [name for name, _ in lines] == ["freq_mhz_m20", "freq_mhz_0", "freq_mhz_27",
                                          "freq_mhz_50", "freq_mhz_85", "tc_ppm"]


@pytest.mark.parametrize("peak", [0, 4], ids=["peak_at_-20", "peak_at_85"])
def test_box_takes_the_extremes(tmp_path, capsys, peak):
    # one sample 1% high, the rest flat: 10000 ppm over 105 C
    values = [NOMINAL] * 5
    values[peak] *= 1.01
    status, lines, err = run(tempco, capsys, write_runs(tmp_path, values))
    assert status == 0, err
    assert dict(lines)["tc_ppm"] == pytest.approx(1e4 / 105, rel=1e-4)


def test_dead_at_one_temperature(tmp_path, capsys):
    folder = write_runs(tmp_path, linear(-50.0), {85: {"high": 0.5}})
    status, lines, err = run(tempco, capsys, folder)
    assert status == 0
    assert [name for name, _ in lines] == ["freq_mhz_m20", "freq_mhz_0", "freq_mhz_27", "freq_mhz_50"]
    assert "freq_mhz_85 has no value: at 85 C" in err
    assert "tc_ppm has no value: freq_mhz_85 has no value" in err


@pytest.mark.parametrize("temperatures", [
    (27, -20, 0, 27, 50),
    (27, -20, 0, 50, 85),
    (27, 0, -20, 27, 50, 85),
], ids=["one_short", "one_missing", "out_of_order"])
def test_wrong_temperatures(tmp_path, capsys, temperatures):
    folder = write_runs(tmp_path, linear(-50.0))
    write_log(folder, temperatures)
    status, lines, err = run(tempco, capsys, folder)
    assert status == 1 and lines == []
    assert "the last analyses ran at" in err


def test_missing_log(tmp_path, capsys):
    folder = write_runs(tmp_path, linear(-50.0))
    (folder / "run.log").unlink()
    status, lines, err = run(tempco, capsys, folder)
    assert status == 1 and lines == []
    assert "run.log: no such file" in err


@pytest.mark.parametrize("kind", DAMAGES)
def test_damaged_record(tmp_path, capsys, kind):
    folder = write_runs(tmp_path, linear(-50.0))
    damage(folder / tempco.data_file(50), kind)
    status, lines, err = run(tempco, capsys, folder)
    assert status == 1 and lines == []
    assert tempco.data_file(50) in err
