import os
import subprocess
import sys
from pathlib import Path

import numpy
import pytest
from sweep_files import DAMAGES, complex_columns, damage, log_sweep, run, write_sweep

from spec import ampphase
from spec.ac import DESIGN_FREQUENCY, POINT_TOLERANCE

ROOT = Path(__file__).resolve().parent.parent
# the input voltage of every case, so that a swapped ratio shows
VIN = 0.5 * numpy.exp(1j * numpy.radians(30.0))


def transconductor(frequency, conductance, phase, conductance_slope=0.0, phase_slope=0.0):
    """iout/vin with magnitude and phase, in S and degrees, linear in
    ln(f / 6 MHz), so that interpolation at 6 MHz is exact."""
    position = numpy.log(frequency / DESIGN_FREQUENCY)
    magnitude = conductance * (1.0 + conductance_slope * position)
    return magnitude * numpy.exp(1j * numpy.radians(phase + phase_slope * position))


def ampphase_file(path, frequency, ratio, vin=VIN):
    vin = numpy.full(frequency.size, vin, dtype=complex)
    columns = {**complex_columns("iout", ratio * vin), **complex_columns("vin", vin)}
    return write_sweep(path, frequency, columns)


def figures_of(capsys, path):
    status, figures, err = run(ampphase, capsys, path)
    assert status == 0, err
    assert [name for name, _ in figures] == ["phase_deg", "g_us"]
    return dict(figures)


# known answers

def test_sweep_point(tmp_path, capsys):
    frequency = numpy.arange(1e6, 11.01e6, 0.5e6)
    ratio = transconductor(frequency, 75e-6, -0.25, 0.3, 2.0)
    figures = figures_of(capsys, ampphase_file(tmp_path / "ampphase.dat", frequency, ratio))
    assert figures["phase_deg"] == pytest.approx(-0.25, abs=1e-6)
    assert figures["g_us"] == pytest.approx(75.0, rel=1e-6)


def test_between_points(tmp_path, capsys):
    frequency = log_sweep(1e6, 100e6)
    assert not numpy.any(numpy.isclose(frequency, DESIGN_FREQUENCY, rtol=1e-3))
    ratio = transconductor(frequency, 72e-6, 0.4, -0.2, -3.0)
    figures = figures_of(capsys, ampphase_file(tmp_path / "ampphase.dat", frequency, ratio))
    assert figures["phase_deg"] == pytest.approx(0.4, abs=1e-6)
    assert figures["g_us"] == pytest.approx(72.0, rel=1e-6)


def test_lag_is_negative(tmp_path, capsys):
    # an RC pole at 60 MHz lags by atan(0.1)
    frequency = log_sweep(1e6, 100e6, per_decade=2000)
    ratio = 75e-6 / (1 + 1j * frequency / 60e6)
    figures = figures_of(capsys, ampphase_file(tmp_path / "ampphase.dat", frequency, ratio))
    assert figures["phase_deg"] == pytest.approx(-numpy.degrees(numpy.arctan(0.1)), abs=1e-4)
    assert figures["g_us"] == pytest.approx(75.0 / numpy.sqrt(1.01), rel=1e-6)


@pytest.mark.parametrize("phase", [179.9, -179.9])
def test_phase_through_180(tmp_path, capsys, phase):
    # the phase passes 180 inside the sweep, so only the unwrapped phase interpolates
    frequency = log_sweep(1e6, 100e6)
    ratio = transconductor(frequency, 75e-6, phase, 0.0, 1.0)
    figures = figures_of(capsys, ampphase_file(tmp_path / "ampphase.dat", frequency, ratio))
    assert figures["phase_deg"] == pytest.approx(phase, abs=1e-6)


# 6 MHz at the edges of the sweep

@pytest.mark.parametrize("start, stop, inside", [
    (1e6, 6.0001e6, True),
    (1e6, 5.9999e6, False),
    (5.9999e6, 20e6, True),
    (6.0001e6, 20e6, False),
    (1e6, DESIGN_FREQUENCY * (1 - 0.5 * POINT_TOLERANCE), True),
    (DESIGN_FREQUENCY * (1 + 0.5 * POINT_TOLERANCE), 20e6, True),
    (1e6, DESIGN_FREQUENCY * (1 - 2 * POINT_TOLERANCE), False),
])
def test_sweep_edges(tmp_path, capsys, start, stop, inside):
    frequency = numpy.geomspace(start, stop, 30)
    ratio = transconductor(frequency, 75e-6, -0.3, 0.1, 1.0)
    status, figures, err = run(ampphase, capsys,
                               ampphase_file(tmp_path / "ampphase.dat", frequency, ratio))
    if inside:
        assert status == 0, err
        assert dict(figures)["phase_deg"] == pytest.approx(-0.3, abs=1e-4)
    else:
        assert status == 1 and figures == []
        assert "not 6 MHz" in err


# files that must fail

@pytest.mark.parametrize("kind", DAMAGES)
def test_damaged_file(tmp_path, capsys, kind):
    frequency = log_sweep(1e6, 100e6)
    path = ampphase_file(tmp_path / "ampphase.dat", frequency,
                         transconductor(frequency, 75e-6, 0.0))
    status, figures, err = run(ampphase, capsys, damage(path, kind))
    assert status == 1 and figures == []
    assert str(path) in err


@pytest.mark.parametrize("name", ["iout_im", "vin_re"])
def test_missing_column(tmp_path, capsys, name):
    frequency = log_sweep(1e6, 100e6)
    path = ampphase_file(tmp_path / "ampphase.dat", frequency,
                         transconductor(frequency, 75e-6, 0.0))
    path.write_text(path.read_text().replace(name, "other", 1))
    status, figures, err = run(ampphase, capsys, path)
    assert status == 1 and figures == []
    assert f"lacks {name}" in err


@pytest.mark.parametrize("ratio, vin, message", [(75e-6, 0.0, "vin is zero"),
                                                 (0.0, VIN, "iout is zero")])
def test_zero_vector(tmp_path, capsys, ratio, vin, message):
    frequency = log_sweep(1e6, 100e6)
    path = ampphase_file(tmp_path / "ampphase.dat", frequency,
                         numpy.full(frequency.size, ratio, dtype=complex), vin)
    status, figures, err = run(ampphase, capsys, path)
    assert status == 1 and figures == []
    assert message in err


def test_script_reads_signoff_folder(tmp_path):
    frequency = log_sweep(1e6, 100e6)
    ampphase_file(tmp_path / ampphase.DATA_FILE, frequency, transconductor(frequency, 75e-6, -0.2))
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, "spec/ampphase.py"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert result.stdout == "phase_deg = -0.2\ng_us = 75\n"
