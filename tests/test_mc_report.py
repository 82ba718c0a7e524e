import numpy
import pytest

from spec import mc_report

VALUES = [6.21, 6.22, 6.20, 6.23]


def write_samples(folder, values=VALUES):
    for number, value in enumerate(values, 1):
        sample = folder / f"tt_sample_{number}"
        sample.mkdir()
        (sample / "post.log").write_text(f"freq_mhz = {value}\n")
    return folder


def test_statistics(tmp_path, capsys):
    (tmp_path / "runs").mkdir()
    runs = write_samples(tmp_path / "runs")
    status = mc_report.main([str(runs), str(tmp_path / "report")])
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert status == 0
    assert float(figures["samples"]) == 4
    assert float(figures["mean_mhz"]) == pytest.approx(6.215)
    assert float(figures["sigma_over_mean"]) == pytest.approx(
        numpy.std(VALUES, ddof=1) / 6.215, rel=1e-6)
    assert float(figures["least_mhz"]) == 6.20 and float(figures["greatest_mhz"]) == 6.23
    assert "<svg" in (tmp_path / "report/histogram.svg").read_text()
    assert "Sigma/mean" in (tmp_path / "report/report.rst").read_text()


@pytest.mark.parametrize("text, reason", [
    ("", "give no single"),
    ("freq_mhz = 6.2x\n", "give no single"),
    ("freq_mhz = 6.2\nfreq_mhz = 6.3\n", "give no single"),
    ("freq_mhz = -6.2\n", "give no single"),
    ("freq_mhz = nan\n", "give no single"),
])
def test_bad_sample(tmp_path, capsys, text, reason):
    runs = tmp_path / "runs"
    runs.mkdir()
    write_samples(runs)
    (runs / "tt_sample_3" / "post.log").write_text(text)
    assert mc_report.main([str(runs), str(tmp_path / "report")]) == 1
    err = capsys.readouterr().err
    assert reason in err and "samples 3" in err
    assert not (tmp_path / "report").exists()


def test_missing_log(tmp_path, capsys):
    runs = tmp_path / "runs"
    runs.mkdir()
    write_samples(runs)
    (runs / "tt_sample_2" / "post.log").unlink()
    assert mc_report.main([str(runs), str(tmp_path / "report")]) == 1
    assert "samples 2" in capsys.readouterr().err


def test_gap_in_samples(tmp_path, capsys):
    runs = tmp_path / "runs"
    runs.mkdir()
    write_samples(runs)
    (runs / "tt_sample_4").rename(runs / "tt_sample_5")
    assert mc_report.main([str(runs), str(tmp_path / "report")]) == 1
    assert "not 1 to 4" in capsys.readouterr().err


@pytest.mark.parametrize("values", [[], [6.2]], ids=["none", "one"])
def test_too_few(tmp_path, capsys, values):
    runs = tmp_path / "runs"
    runs.mkdir()
    write_samples(runs, values)
    assert mc_report.main([str(runs), str(tmp_path / "report")]) == 1


def test_no_folder(tmp_path, capsys):
    assert mc_report.main([str(tmp_path / "none"), str(tmp_path / "report")]) == 1
