import pytest
from short_records import write_record
from sweep_files import DAMAGES, damage, run

from spec import mc


def test_frequency(tmp_path, capsys):
    write_record(tmp_path / mc.DATA_FILE, 6.21e6, jitter=2e-9)
    status, lines, err = run(mc, capsys, tmp_path)
    assert status == 0, err
    assert lines == [("freq_mhz", pytest.approx(6.21, rel=1e-6))]


def test_dead(tmp_path, capsys):
    write_record(tmp_path / mc.DATA_FILE, 6.21e6, high=0.5)
    status, lines, err = run(mc, capsys, tmp_path)
    assert status == 0 and lines == []
    assert "freq_mhz has no value" in err


@pytest.mark.parametrize("kind", DAMAGES)
def test_damaged_record(tmp_path, capsys, kind):
    damage(write_record(tmp_path / mc.DATA_FILE, 6.21e6), kind)
    status, lines, err = run(mc, capsys, tmp_path)
    assert status == 1 and lines == []
    assert mc.DATA_FILE in err


def test_no_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert mc.main([]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err
