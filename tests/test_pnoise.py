import math
import os
import subprocess
import sys
from pathlib import Path

import numpy
import pytest
from kit_ngspice import run_deck
from sweep_files import DAMAGES, damage, figure_lines

from spec import noise_hand, pnoise

ROOT = Path(__file__).resolve().parent.parent
FREQUENCY = 6.28e6
AMPLITUDE = 0.535
OFFSET = 1e5
STEP = 10e-9
LOGGED = {"rs_arm_kohm": 38.18, "rp_arm_kohm": 38.18, "temp_k": 300.15, "g_us": 78.5,
          "gm_us": 277.0, "gmb_us": 57.0, "white_a2_hz": 2.5e-24, "flicker_a2": 5.8e-19,
          "sample_ns": 10, "amplifier_white_a": 1e-8, "amplifier_flicker_a": 1e-9,
          "drain_white_a": 1e-8, "parallel_white_a": 1e-8}


def log_text(values=LOGGED):
    lines = "".join(f"{name} = {value:.6g}\n" for name, value in values.items())
    return f"\nCircuit: * pnoise bench\n\n{lines}\nNo. of Data Rows : 5201\n"


# synthetic runs

def random_walk(level, length, step=STEP, seed=11, time=None):
    """outp and outn of a carrier whose phase is a random walk with L at
    OFFSET of LEVEL dBc/Hz: a diffusion D has L(f) = D / (4 pi^2 f^2)."""
    time = numpy.arange(0.0, length, step) if time is None else time
    diffusion = 4 * math.pi ** 2 * OFFSET ** 2 * 10 ** (level / 10)
    steps = numpy.random.default_rng(seed).normal(size=time.size - 1)
    phase = numpy.concatenate(([0.0], numpy.cumsum(steps * numpy.sqrt(diffusion * numpy.diff(time)))))
    differential = AMPLITUDE * numpy.sin(2 * math.pi * FREQUENCY * time + 0.3 + phase)
    return time, {"outp": 2.7 + differential / 2, "outn": 2.7 - differential / 2}


def write_run(folder, time, columns, log=None):
    table = numpy.column_stack([time, columns["outp"], columns["outn"]])
    numpy.savetxt(folder / "pnoise.dat", table, fmt="%.12e", header="time outp outn", comments="")
    (folder / "run.log").write_text(log_text() if log is None else log)
    return folder


def run(capsys, folder):
    status = pnoise.main([str(folder)])
    captured = capsys.readouterr()
    lines = figure_lines(captured.out)
    figures = dict(lines)
    assert len(figures) == len(lines)
    return status, figures, captured.err


@pytest.fixture(scope="module")
def long_run():
    # 1 ms holds 951 bins of 1 kHz in the band
    return random_walk(-90.0, 1e-3)


# known answers

def test_known_random_walk(tmp_path, capsys, long_run):
    status, figures, err = run(capsys, write_run(tmp_path, *long_run))
    assert status == 0, err
    assert list(figures) == list(pnoise.FIGURES)
    assert figures["pn_100k_dbc"] == pytest.approx(-90.0, abs=1.0)
    assert figures["freq_mhz"] == pytest.approx(FREQUENCY / 1e6, rel=1e-4)
    assert figures["amp_vpk"] == pytest.approx(AMPLITUDE, rel=1e-3)


def test_irregular_grid(tmp_path, capsys):
    steps = numpy.random.default_rng(3).uniform(0.5 * STEP, 1.5 * STEP, 60000)
    time = numpy.concatenate(([0.0], numpy.cumsum(steps)))
    status, figures, err = run(capsys, write_run(tmp_path, *random_walk(-90.0, None, time=time)))
    assert status == 0, err
    assert figures["pn_100k_dbc"] == pytest.approx(-90.0, abs=1.0)


def test_hand_figure_in_the_output(tmp_path, capsys, long_run):
    status, figures, err = run(capsys, write_run(tmp_path, *long_run))
    values = pnoise.hand_values(LOGGED, 1e6 * figures["freq_mhz"])
    expected = noise_hand.estimate(values, OFFSET, figures["amp_vpk"])["total"]
    assert figures["hand_100k_dbc"] == pytest.approx(expected, abs=1e-4)


def test_hand_figure_needs_g_below_gm(tmp_path, capsys):
    # a log whose G exceeds gm has no degeneration, and only the hand figure lacks
    log = log_text({**LOGGED, "g_us": 300.0})
    status, figures, err = run(capsys, write_run(tmp_path, *random_walk(-90.0, 60e-6), log))
    assert status == 0
    assert set(figures) == set(pnoise.FIGURES) - {"hand_100k_dbc"}
    assert "hand_100k_dbc has no value" in err and "not between 0 and gm" in err


def test_offset_in_the_differential(tmp_path, capsys):
    # a constant difference between the outputs moves rising and falling
    # crossings apart but not the carrier's peak
    time, columns = random_walk(-90.0, 200e-6)
    columns["outp"] = columns["outp"] + 0.02
    status, figures, err = run(capsys, write_run(tmp_path, time, columns))
    assert status == 0, err
    assert figures["amp_vpk"] == pytest.approx(AMPLITUDE, rel=2e-3)


# limits

@pytest.mark.parametrize("spacing, bins", [(47.6e3, 20), (47.7e3, 19)])
def test_minimum_bins(spacing, bins):
    # bins at multiples of the spacing between 50 kHz and 1 MHz
    frequency = spacing * numpy.arange(1, 100)
    single_sideband = 1e-9 * (OFFSET / frequency) ** 2
    inside = numpy.count_nonzero((frequency >= 50e3) & (frequency <= 1e6))
    assert inside == bins
    if bins >= pnoise.MINIMUM_BINS:
        assert pnoise.at_offset(frequency, single_sideband) == pytest.approx(-90.0, abs=1e-9)
    else:
        with pytest.raises(pnoise.FigureError, match="19 bins"):
            pnoise.at_offset(frequency, single_sideband)


def test_short_record_has_no_phase_noise(tmp_path, capsys):
    # 20 us hold bins of 50.4 kHz, 19 of them in the band
    status, figures, err = run(capsys, write_run(tmp_path, *random_walk(-90.0, 20e-6)))
    assert status == 0
    assert set(figures) == {"freq_mhz", "amp_vpk", "jitter_ps", "hand_100k_dbc"}
    assert "pn_100k_dbc has no value" in err and "record is too short" in err


@pytest.mark.parametrize("stretch, passes", [(1.24, True), (1.26, False),
                                             (0.76, True), (0.74, False)])
def test_half_period_band(stretch, passes):
    halves = numpy.full(200, 80e-9)
    halves[100] *= stretch
    times = numpy.concatenate(([0.0], numpy.cumsum(halves)))
    if passes:
        half_period, deviation = pnoise.jitter(times)
        assert half_period == pytest.approx(80e-9, rel=0.01)
    else:
        with pytest.raises(pnoise.FigureError, match="missed or doubled"):
            pnoise.jitter(times)


def test_dead_oscillator(tmp_path, capsys):
    time = numpy.arange(0.0, 50e-6, STEP)
    columns = {"outp": numpy.full(time.size, 2.7), "outn": numpy.full(time.size, 2.69)}
    status, figures, err = run(capsys, write_run(tmp_path, time, columns))
    assert status == 0
    assert set(figures) == {"amp_vpk"}
    assert figures["amp_vpk"] == pytest.approx(0.0, abs=1e-12)
    assert "crosses zero 0 times" in err


def test_crossings_both_edges():
    time = numpy.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = numpy.array([-1.0, 3.0, 1.0, -1.0, -2.0])
    assert pnoise.crossings(time, values) == pytest.approx([0.25, 2.5])


# files that must fail

@pytest.mark.parametrize("kind", DAMAGES)
def test_damaged_data(tmp_path, capsys, kind):
    folder = write_run(tmp_path, *random_walk(-90.0, 60e-6))
    damage(folder / "pnoise.dat", kind)
    status, figures, err = run(capsys, folder)
    assert status == 1 and figures == {}
    assert str(folder / "pnoise.dat") in err


def drop(name):
    return log_text({key: value for key, value in LOGGED.items() if key != name})


@pytest.mark.parametrize("log, message", [
    (drop("gm_us"), "no line 'gm_us = NUMBER'"),
    (drop("drain_white_a"), "no line 'drain_white_a = NUMBER'"),
    (log_text() + "white_a2_hz = 2e-24\n", "white_a2_hz is printed 2 times"),
    (log_text({**LOGGED, "rs_arm_kohm": 0}), "not a positive finite number"),
    (log_text({**LOGGED, "g_us": -78.5}), "not a positive finite number"),
    (log_text().replace("flicker_a2 = 5.8e-19", "flicker_a2 = 5.8x-19"), "not a number"),
    (log_text().replace("temp_k = 300.15", "temp_k = nan"), "not a positive finite number"),
    (log_text()[:log_text().index("sample_ns")], "no line 'sample_ns = NUMBER'"),
    ("\n \n", "empty"),
], ids=["no_gm", "no_drain", "repeated", "zero", "negative", "garbled", "nan", "truncated",
        "empty"])
def test_bad_log(tmp_path, capsys, log, message):
    folder = write_run(tmp_path, *random_walk(-90.0, 60e-6), log)
    status, figures, err = run(capsys, folder)
    assert status == 1 and figures == {}
    assert str(folder / "run.log") in err and message in err


def test_missing_log(tmp_path, capsys):
    folder = write_run(tmp_path, *random_walk(-90.0, 60e-6))
    (folder / "run.log").unlink()
    status, figures, err = run(capsys, folder)
    assert status == 1 and figures == {}
    assert "no such file" in err


# equation (22) by hand

HAND = {"gm": 277e-6, "gmb": 57e-6, "g": 78.5e-6, "r": 38.18e3, "kelvin": 300.15,
        "flicker": 5.8e-19, "frequency": 6.28e6}


def test_equation_22_by_hand():
    # 1 + (gm + gmb) Rdeg = 277 / 78.5 = 3.52866, Rdeg = 2.52866 / 334 uS = 7570.8 ohm
    # 4kT = 1.65761e-20 J. Near the carrier |H_n2|^2 = 5 R^2 f0^2 / (4 df^2) = 7.1862e12
    # and |H_n1|^2 is twice that, with R = 38.18 kOhm, f0 = 6.28 MHz and df = 100 kHz.
    expected = {
        # 5.8e-19 / 1e5 = 5.8e-24 A^2/Hz per half
        "flicker": 5.8e-24 * 2 * 7.1862e12,
        # 4kT Rdeg (gm + gmb)^2 / 3.52866^2 = 1.1243e-24 A^2/Hz
        "degeneration": 1.1243e-24 * 2 * 7.1862e12,
        # 8kT gm / (3 * 3.52866^2) = 2.4584e-25 A^2/Hz
        "channel": 2.4584e-25 * 2 * 7.1862e12,
        # 4kT / R = 4.3416e-25 A^2/Hz, through |H_n2|^2 and |H_n1|^2
        "drain": 4.3416e-25 * 2 * 7.1862e12,
        "parallel": 4.3416e-25 * 2 * 2 * 7.1862e12,
    }
    terms = noise_hand.output_noise(HAND, OFFSET)
    assert set(terms) == set(expected)
    for name, value in expected.items():
        assert terms[name] == pytest.approx(value, rel=1e-3), name
    # L = S_v / A^2 of the sum, 1.2177e-10 V^2/Hz on 0.535 V, -93.72 dBc/Hz
    assert noise_hand.estimate(HAND, OFFSET, AMPLITUDE)["total"] == pytest.approx(-93.72, abs=0.01)


def network(frequency, node, resistance, capacitance, conductance):
    """|v(xa) - v(xb)|^2 for 1 A into NODE of the ideal differential network:
    R and C in series from each x to its n, R and C from n to ground, R from
    x to ground, and G / 2 (v(na) - v(nb)) out of xa, the opposite into xb."""
    s = 2j * math.pi * frequency
    matrix = numpy.zeros((4, 4), dtype=complex)
    for x, n in ((0, 1), (2, 3)):
        matrix[x, x] += 1 / resistance + s * capacitance
        matrix[x, n] -= s * capacitance
        matrix[n, x] -= s * capacitance
        matrix[n, n] += 2 * s * capacitance + 1 / resistance
    # xa is driven by gate nb, xb by gate na
    matrix[0, 3] += conductance / 2
    matrix[0, 1] -= conductance / 2
    matrix[2, 1] += conductance / 2
    matrix[2, 3] -= conductance / 2
    source = numpy.zeros(4, dtype=complex)
    source[node] = 1.0
    voltage = numpy.linalg.solve(matrix, source)
    return abs(voltage[0] - voltage[2]) ** 2


@pytest.mark.parametrize("arm, node", [("drain", 0), ("parallel", 1)])
@pytest.mark.parametrize("sign", [1, -1])
def test_transfer_against_network(arm, node, sign):
    # equations (20) and (21) against a nodal solution with G R = 3
    resistance = 38.18e3
    capacitance = 1 / (2 * math.pi * FREQUENCY * resistance)
    frequency = FREQUENCY + sign * OFFSET
    solved = network(frequency, node, resistance, capacitance, 3 / resistance)
    assert noise_hand.transfer(frequency / FREQUENCY, resistance, arm) == pytest.approx(solved, rel=1e-9)


@pytest.mark.parametrize("g", [277e-6, 300e-6, 0.0])
def test_degeneration_needs_g_below_gm(g):
    with pytest.raises(ValueError, match="not between 0 and gm"):
        noise_hand.degeneration(277e-6, 57e-6, g)


# trnoise normalisation

TRNOISE_DECK = """trnoise into 1 ohm
iwhite 0 white trnoise(1 {sample} 0 0)
rwhite white 0 1
iflicker 0 flicker trnoise(0 {sample} 1 1)
rflicker flicker 0 1
.control
set num_threads=1
tran {step} {stop} 0 {step}
linearize v(white) v(flicker)
set wr_singlescale
set wr_vecnames
wrdata trnoise.dat v(white) v(flicker)
.endc
.end
"""


def averaged_density(values, step, segment):
    """One-sided density by Welch's method, Hann window, half overlap."""
    window = numpy.hanning(segment)
    starts = range(0, values.size - segment + 1, segment // 2)
    power = numpy.mean([numpy.abs(numpy.fft.rfft((values[start:start + segment]
                                                  - values[start:start + segment].mean())
                                                 * window)) ** 2 for start in starts], axis=0)
    return (numpy.fft.rfftfreq(segment, step),
            2 * step * power / numpy.sum(window ** 2))


def test_trnoise_densities(tmp_path):
    # White noise of 1 A rms and 1/f noise of amplitude 1 A at the deck's
    # sample, each into 1 ohm, are read at a fifth of the sample. Trnoise
    # takes no seed, and the white mean spreads by about 1.3% from run to run.
    sample = 10e-9
    step = sample / 5
    deck = TRNOISE_DECK.format(sample=sample, step=step, stop=2 ** 17 * step)
    (tmp_path / "trnoise.sp").write_text(deck)
    result = run_deck(tmp_path, "trnoise.sp", "resistors_mod.lib")
    if result.returncode != 0 or not (tmp_path / "trnoise.dat").is_file():
        pytest.fail(f"ngspice failed:\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}")
    table = numpy.loadtxt(tmp_path / "trnoise.dat", skiprows=1)
    frequency, white = averaged_density(table[:, 1], step, 2048)
    band = (frequency > 1e6) & (frequency < 30e6)
    # 2 NA^2 NT, times the power transform of the triangle that linear
    # interpolation between samples draws
    expected = 2 * sample * numpy.sinc(frequency[band] * sample) ** 4
    assert numpy.mean(white[band] / expected) == pytest.approx(1.0, abs=0.05)
    frequency, flicker = averaged_density(table[:, 2], step, 16384)
    band = (frequency > 100e3) & (frequency < 3e6)
    # NAMP^2 / (pi f), whose mean spreads by about 3% from run to run
    assert numpy.mean(flicker[band] * frequency[band] * math.pi) == pytest.approx(1.0, abs=0.15)


# command line

def test_usage(tmp_path, monkeypatch, capsys):
    assert pnoise.main([str(tmp_path), str(tmp_path)]) == 2
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert pnoise.main([]) == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "SIGNOFF_DIR" in captured.err


def test_script_reads_signoff_folder(tmp_path):
    write_run(tmp_path, *random_walk(-90.0, 60e-6))
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, "spec/pnoise.py"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert [name for name, _ in figure_lines(result.stdout)] == list(pnoise.FIGURES)
