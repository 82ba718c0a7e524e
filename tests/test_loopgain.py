import os
import subprocess
import sys
from pathlib import Path

import numpy
import pytest
from sweep_files import DAMAGES, complex_columns, damage, log_sweep, run, write_sweep

from spec import loopgain

ROOT = Path(__file__).resolve().parent.parent
CROSSING = 6.2e6


def straight(frequency, gain=1.4, gain_slope=-0.1, phase_slope=-30.0, crossing=CROSSING):
    """T with |T| and phase, in degrees, linear in ln(f / crossing), so that
    the interpolated crossing is exact."""
    position = numpy.log(frequency / crossing)
    return gain * (1.0 + gain_slope * position) * numpy.exp(1j * numpy.radians(phase_slope * position))


def wien(frequency, gain=1.4, centre=CROSSING):
    """GR/3 times the Wien network, sRC / (1 + 3 sRC + (sRC)^2)."""
    s = 1j * frequency / centre
    return gain * 3.0 * s / (1.0 + 3.0 * s + s * s)


def with_phase(phase):
    return 1.3 * numpy.exp(1j * numpy.radians(phase))


def loopgain_file(path, frequency, gain):
    return write_sweep(path, frequency, complex_columns("gain", gain))


def figures_of(capsys, path):
    status, figures, err = run(loopgain, capsys, path)
    assert status == 0, err
    assert [name for name, _ in figures] == ["gain", "freq_mhz"]
    return dict(figures)


def refused(capsys, path, message):
    status, figures, err = run(loopgain, capsys, path)
    assert status == 1 and figures == []
    assert message in err


# known answers

def test_between_points(tmp_path, capsys):
    frequency = log_sweep(1e5, 100e6)
    assert not numpy.any(numpy.isclose(frequency, CROSSING, rtol=1e-3))
    figures = figures_of(capsys, loopgain_file(tmp_path / "loopgain.dat", frequency, straight(frequency)))
    assert figures["gain"] == pytest.approx(1.4, rel=1e-6)
    assert figures["freq_mhz"] == pytest.approx(6.2, rel=1e-6)


def test_wien_network(tmp_path, capsys):
    frequency = log_sweep(1e5, 100e6, per_decade=200)
    figures = figures_of(capsys, loopgain_file(tmp_path / "loopgain.dat", frequency, wien(frequency)))
    assert figures["gain"] == pytest.approx(1.4, rel=1e-3)
    assert figures["freq_mhz"] == pytest.approx(6.2, rel=1e-4)


def test_at_sweep_point(tmp_path, capsys):
    # the phase is exactly zero at 6.2 MHz, which counts once
    frequency = numpy.geomspace(1e6, 38.44e6, 5)
    assert frequency[2] == pytest.approx(CROSSING, rel=1e-12)
    frequency[2] = CROSSING
    gain = straight(frequency)
    gain[2] = 1.4
    path = loopgain_file(tmp_path / "loopgain.dat", frequency, gain)
    assert " 0.000000000e+00" in path.read_text().splitlines()[3]
    figures = figures_of(capsys, path)
    assert figures["gain"] == pytest.approx(1.4, rel=1e-9)
    assert figures["freq_mhz"] == pytest.approx(6.2, rel=1e-9)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_rising_crossing_is_ignored(tmp_path, capsys, sign):
    # the phase falls and then rises through zero, or rises and then falls
    frequency = log_sweep(1e5, 100e6)
    position = numpy.log10(frequency / 1e5) / 3.0
    phase = sign * (20.0 - 100.0 * numpy.sin(numpy.pi * position))
    figures = figures_of(capsys, loopgain_file(tmp_path / "loopgain.dat", frequency,
                                                with_phase(phase)))
    assert figures["gain"] == pytest.approx(1.3, rel=1e-9)
    falls = numpy.arcsin(0.2) / numpy.pi if sign > 0 else 1.0 - numpy.arcsin(0.2) / numpy.pi
    assert figures["freq_mhz"] == pytest.approx(0.1 * 1000 ** falls, rel=1e-3)


def test_first_point_past_180(tmp_path, capsys):
    # The phase starts at 185 degrees, which the wrapped angle gives as -175.
    frequency = log_sweep(1e5, 100e6)
    phase = 185.0 - 90.0 * numpy.log10(frequency / 1e5)
    figures = figures_of(capsys, loopgain_file(tmp_path / "loopgain.dat", frequency,
                                                with_phase(phase)))
    assert figures["freq_mhz"] == pytest.approx(0.1 * 10 ** (185.0 / 90.0), rel=1e-5)


# the crossing at the edges of the sweep

@pytest.mark.parametrize("start, stop, inside", [
    (1e5, CROSSING * 1.001, True),
    (1e5, CROSSING * 0.999, False),
    (CROSSING * 0.999, 100e6, True),
    (CROSSING * 1.001, 100e6, False),
])
def test_sweep_edges(tmp_path, capsys, start, stop, inside):
    frequency = log_sweep(start, stop)
    path = loopgain_file(tmp_path / "loopgain.dat", frequency, straight(frequency))
    if inside:
        figures = figures_of(capsys, path)
        assert figures["freq_mhz"] == pytest.approx(6.2, rel=1e-6)
    else:
        refused(capsys, path, "does not fall through zero")


def test_zero_at_sweep_end(tmp_path, capsys):
    # the phase reaches zero on the last point but is never seen below it
    frequency = log_sweep(1e5, CROSSING)
    frequency[-1] = CROSSING
    gain = straight(frequency)
    gain[-1] = 1.4
    refused(capsys, loopgain_file(tmp_path / "loopgain.dat", frequency, gain),
            "does not fall through zero")


# undecided

@pytest.mark.parametrize("phase", [
    lambda position: 45.0 + 0 * position,
    lambda position: -45.0 + 0 * position,
    lambda position: -60.0 + 40.0 * position,
    lambda position: 0.0 * position,
])
def test_never_crosses(tmp_path, capsys, phase):
    frequency = log_sweep(1e5, 100e6)
    position = numpy.log10(frequency / 1e5)
    refused(capsys, loopgain_file(tmp_path / "loopgain.dat", frequency,
                                  with_phase(phase(position))),
            "does not fall through zero")


@pytest.mark.parametrize("stop, count", [(10 ** 1.6 * 1e6, 2), (10 ** 2.6 * 1e6, 3)])
def test_falls_more_than_once(tmp_path, capsys, stop, count):
    frequency = log_sweep(1e6, stop)
    phase = 30.0 * numpy.cos(2.0 * numpy.pi * numpy.log10(frequency / 1e6))
    refused(capsys, loopgain_file(tmp_path / "loopgain.dat", frequency,
                                  with_phase(phase)),
            f"falls through zero {count} times")


def test_falls_through_minus_360(tmp_path, capsys):
    # T is real and positive again where the phase passes -360 degrees
    frequency = log_sweep(1e5, 100e6)
    phase = 90.0 - 160.0 * numpy.log10(frequency / 1e5)
    refused(capsys, loopgain_file(tmp_path / "loopgain.dat", frequency,
                                  with_phase(phase)),
            "falls through zero 2 times")


def test_zero_gain(tmp_path, capsys):
    frequency = log_sweep(1e5, 100e6)
    gain = straight(frequency)
    gain[10] = 0.0
    refused(capsys, loopgain_file(tmp_path / "loopgain.dat", frequency, gain),
            "loop gain is zero")


# files that must fail

@pytest.mark.parametrize("kind", DAMAGES)
def test_damaged_file(tmp_path, capsys, kind):
    frequency = log_sweep(1e5, 100e6)
    path = loopgain_file(tmp_path / "loopgain.dat", frequency, straight(frequency))
    status, figures, err = run(loopgain, capsys, damage(path, kind))
    assert status == 1 and figures == []
    assert str(path) in err


def test_wrong_scale(tmp_path, capsys):
    frequency = log_sweep(1e5, 100e6)
    path = loopgain_file(tmp_path / "loopgain.dat", frequency, straight(frequency))
    path.write_text(path.read_text().replace("frequency", "time", 1))
    refused(capsys, path, "does not start with 'frequency'")


def test_script_reads_signoff_folder(tmp_path):
    frequency = log_sweep(1e5, 100e6)
    loopgain_file(tmp_path / loopgain.DATA_FILE, frequency, straight(frequency))
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, "spec/loopgain.py"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert result.stdout == "gain = 1.4\nfreq_mhz = 6.2\n"
