import pytest
from short_records import write_record
from sweep_files import DAMAGES, damage, run

from spec import line

NOMINAL = 6.28e6


def write_runs(folder, frequencies, ends=None, changes=None):
    for supply, value in zip(line.SUPPLIES, frequencies):
        level = (ends or {}).get(supply, float(supply))
        write_record(folder / f"line_{supply}.dat", value, level, **(changes or {}).get(supply, {}))
    return folder


@pytest.mark.parametrize("sign", [-1.0, 1.0], ids=["falling", "rising"])
def test_slope(tmp_path, capsys, sign):
    # 1000 ppm from 3.0 to 3.6 V about the 3.3 V value
    frequencies = [NOMINAL * (1 - sign * 5e-4), NOMINAL, NOMINAL * (1 + sign * 5e-4)]
    status, lines, err = run(line, capsys, write_runs(tmp_path, frequencies))
    figures = dict(lines)
    assert status == 0, err
    assert figures["ppm_per_v"] == pytest.approx(sign * 1e3 / 0.6, rel=1e-4)
    assert [name for name, _ in lines] == ["freq_mhz_3v0", "freq_mhz_3v3", "freq_mhz_3v6",
                                          "ppm_per_v"]


@pytest.mark.parametrize("end, passes", [(3.6009, True), (3.6011, False), (3.5991, True),
                                         (3.5989, False)])
def test_supply_tolerance(tmp_path, capsys, end, passes):
    folder = write_runs(tmp_path, [NOMINAL] * 3, ends={"3.6": end})
    status, lines, err = run(line, capsys, folder)
    if passes:
        assert status == 0, err
        assert dict(lines)["ppm_per_v"] == pytest.approx(0.0, abs=0.01)
    else:
        assert status == 1 and lines == []
        assert "line_3.6.dat: the supply ends at" in err


def test_dead_at_one_supply(tmp_path, capsys):
    folder = write_runs(tmp_path, [NOMINAL] * 3, changes={"3.0": {"high": 0.5}})
    status, lines, err = run(line, capsys, folder)
    assert status == 0
    assert [name for name, _ in lines] == ["freq_mhz_3v3", "freq_mhz_3v6"]
    assert "freq_mhz_3v0 has no value: at 3.0 V" in err
    assert "ppm_per_v has no value" in err


@pytest.mark.parametrize("kind", DAMAGES)
def test_damaged_record(tmp_path, capsys, kind):
    folder = write_runs(tmp_path, [NOMINAL] * 3)
    damage(folder / "line_3.3.dat", kind)
    status, lines, err = run(line, capsys, folder)
    assert status == 1 and lines == []
    assert "line_3.3.dat" in err
