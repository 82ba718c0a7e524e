import math
import os
import subprocess
import sys
from pathlib import Path

import numpy
import pytest
from sweep_files import DAMAGES, damage, figure_lines

from spec import osc

ROOT = Path(__file__).resolve().parent.parent
VDD = 3.3
FREQUENCY = 6e6
PERIOD = 1.0 / FREQUENCY
# the first rising edge of clk starts here, and each edge lasts EDGE of a period
START = 40e-9
EDGE = 0.03
CYCLES = 25
STEP = 1e-9
RS_KOHM, RP_KOHM, CS_FF = 38.18, 37.5, 700.0
RS, CS = 1e3 * RS_KOHM, 1e-15 * CS_FF
TAIL = 15e-6
SWING = 6e-6
VDSAT = 0.185
LOG = f"""
Circuit: * osc bench

Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
rs_arm_kohm = {RS_KOHM:.6e}
rp_arm_kohm = {RP_KOHM:.6e}
cs_arm_ff = {CS_FF:.6e}
sink_vdsat_v = {VDSAT:.6e}

No. of Data Rows : 4209
"""


# synthetic runs

def grid(frequency=FREQUENCY, cycles=CYCLES, step=STEP):
    return numpy.arange(0.0, START + cycles / frequency, step)


def clock_wave(time, cycles=CYCLES, frequency=FREQUENCY, lows=None, highs=None):
    """clk in V. Cycle k rises to highs[k] and falls half a period later to
    lows[k], as fractions of vdd, 1 and 0 unless given."""
    lows, highs = lows or {}, highs or {}
    period = 1.0 / frequency
    points, levels, low = [], [], 0.0
    for cycle in range(cycles):
        begin = START + cycle * period
        high = highs.get(cycle, 1.0)
        points += [begin, begin + EDGE * period, begin + 0.5 * period,
                   begin + (0.5 + EDGE) * period]
        levels += [low, high, high, lows.get(cycle, 0.0)]
        low = lows.get(cycle, 0.0)
    return VDD * numpy.interp(time, points, levels)


def crossing(cycle, frequency=FREQUENCY):
    """Where clk of full swing rises through vdd/2 in CYCLE."""
    return START + (cycle + 0.5 * EDGE) / frequency


def half(time, sign, inphase=SWING, quadrature=0.0, frequency=FREQUENCY):
    """Output and gate node of a half whose drain current is
    TAIL + sign (inphase sin - quadrature cos) of the oscillation."""
    omega = 2 * math.pi * frequency
    wave = numpy.sin(omega * (time - START))
    output = VDD - RS * (TAIL + sign * inphase * wave)
    return output, output - 1.0 - sign * quadrature / (CS * omega) * wave


def record(time, frequency=FREQUENCY, **changes):
    wave = numpy.sin(2 * math.pi * frequency * (time - START))
    outp, na = half(time, 1.0, frequency=frequency)
    outn, nb = half(time, -1.0, frequency=frequency)
    columns = {"clk": clock_wave(time, frequency=frequency), "outp": outp, "outn": outn,
               "na": na, "nb": nb, "sa": 0.6 - 0.2 * wave, "sb": 0.6 + 0.2 * wave,
               "vdd": numpy.full(time.size, VDD), "idd": numpy.full(time.size, 450e-6)}
    columns.update(changes)
    return columns


def write_table(path, scale, values, columns):
    numpy.savetxt(path, numpy.column_stack([values, *columns.values()]), fmt="%.12e",
                  header=" ".join([scale, *columns]), comments="")


def write_run(folder, time=None, columns=None, log=LOG):
    time = grid() if time is None else time
    write_table(folder / "osc.dat", "time", time, record(time) if columns is None else columns)
    (folder / "run.log").write_text(log)
    return folder


def run(capsys, folder):
    status = osc.main([str(folder)])
    captured = capsys.readouterr()
    lines = figure_lines(captured.out)
    figures = dict(lines)
    assert len(figures) == len(lines)
    return status, figures, captured.err


def lacking(capsys, folder, present):
    """Figures of a run that must lack every figure but PRESENT, and still
    exit 0, so that signoff judges those it has."""
    status, figures, err = run(capsys, folder)
    assert status == 0
    assert set(figures) == set(present)
    for name in osc.FIGURES:
        assert (f"{name} has no value" in err) == (name not in present)
    return figures, err


# known answers

def irregular_grid():
    steps = numpy.random.default_rng(7).uniform(0.5e-9, 1.5e-9, 5000)
    time = numpy.concatenate(([0.0], numpy.cumsum(steps)))
    return time[time < START + CYCLES * PERIOD]


@pytest.mark.parametrize("time", [grid(), irregular_grid()], ids=["1ns", "irregular"])
def test_clean_run(tmp_path, capsys, time):
    status, figures, err = run(capsys, write_run(tmp_path, time))
    assert status == 0, err
    assert list(figures) == list(osc.FIGURES)
    assert figures["freq_mhz"] == pytest.approx(6.0, rel=1e-6)
    rc_frequency = 1.0 / (2 * math.pi * math.sqrt(RS * 1e3 * RP_KOHM) * CS)
    assert figures["rc_dev_pct"] == pytest.approx(100 * (6e6 / rc_frequency - 1), abs=1e-4)
    # sampled peaks read low by at most 1 - cos(pi f step)
    assert figures["amp_vpk"] == pytest.approx(2 * RS * SWING, rel=5e-4)
    assert figures["amp_drift_pct"] == pytest.approx(0.0, abs=0.05)
    assert figures["idd_ua"] == pytest.approx(450.0, rel=1e-9)
    assert figures["ratio_peak_tail"] == pytest.approx(SWING / TAIL, rel=1e-3)
    assert figures["tail_vds_min_v"] == pytest.approx(0.4, abs=1e-4)


def test_rc_deviation_by_hand(tmp_path, capsys):
    # 38.18 and 37.5 kOhm with 700 fF give 6.008810 MHz
    status, figures, err = run(capsys, write_run(tmp_path))
    assert status == 0, err
    assert figures["rc_dev_pct"] == pytest.approx(-0.14662, abs=1e-5)


@pytest.mark.parametrize("levels, passes", [
    ({"lows": {12: 0.09}}, True),
    ({"lows": {12: 0.11}}, False),
    ({"highs": {12: 0.91}}, True),
    ({"highs": {12: 0.89}}, False),
])
def test_rail_band(tmp_path, capsys, levels, passes):
    time = grid()
    folder = write_run(tmp_path, time, record(time, clk=clock_wave(time, **levels)))
    if passes:
        status, figures, err = run(capsys, folder)
        assert status == 0, err
        assert figures["freq_mhz"] == pytest.approx(6.0, rel=1e-6)
    else:
        # cycle 12 of the record is cycle 9 of the window, which starts at cycle 4
        _, err = lacking(capsys, folder, set(osc.FIGURES) - {"freq_mhz", "rc_dev_pct"})
        assert "in cycle 9 of 20" in err


@pytest.mark.parametrize("cycles", [20, 21])
def test_cycle_count(tmp_path, capsys, cycles):
    time = grid(cycles=cycles)
    folder = write_run(tmp_path, time, record(time, clk=clock_wave(time, cycles)))
    if cycles == 21:
        status, figures, err = run(capsys, folder)
        assert status == 0, err
        assert figures["freq_mhz"] == pytest.approx(6.0, rel=1e-6)
    else:
        _, err = lacking(capsys, folder, {"amp_vpk", "tail_vdsat_v"})
        assert "rises through vdd/2 20 times" in err


@pytest.mark.parametrize("levels", [{"lows": {12: 1.0}}, {"highs": {12: 0.0}}],
                         ids=["stays_high", "stays_low"])
def test_missed_pulse(tmp_path, capsys, levels):
    # the merged cycle still touches both rails but lasts two periods
    time = grid()
    folder = write_run(tmp_path, time, record(time, clk=clock_wave(time, **levels)))
    _, err = lacking(capsys, folder, set(osc.FIGURES) - {"freq_mhz", "rc_dev_pct"})
    assert "a cycle is missed or split" in err


@pytest.mark.parametrize("stretch, passes", [(1.24, True), (1.26, False),
                                             (0.76, True), (0.74, False)])
def test_period_band(tmp_path, capsys, stretch, passes):
    # cycle 12 of the record lasts STRETCH periods, the rest are shifted
    edges = [START + cycle * PERIOD + (stretch - 1.0) * PERIOD * (cycle > 12)
             for cycle in range(CYCLES)]
    time = grid()
    points, levels = [], []
    for begin, end in zip(edges, edges[1:] + [edges[-1] + PERIOD]):
        half_period = 0.5 * (end - begin)
        points += [begin, begin + EDGE * PERIOD, begin + half_period,
                   begin + half_period + EDGE * PERIOD]
        levels += [0.0, 1.0, 1.0, 0.0]
    clock = VDD * numpy.interp(time, points, levels)
    status, figures, err = run(capsys, write_run(tmp_path, time, record(time, clk=clock)))
    assert ("freq_mhz" in figures) == passes, err
    if not passes:
        assert "a cycle is missed or split" in err


@pytest.mark.parametrize("levels, rail", [({"lows": {12: 0.4}}, "vss"),
                                          ({"highs": {12: 0.6}}, "vdd")])
def test_runt_pulse(tmp_path, capsys, levels, rail):
    time = grid()
    folder = write_run(tmp_path, time, record(time, clk=clock_wave(time, **levels)))
    _, err = lacking(capsys, folder, set(osc.FIGURES) - {"freq_mhz", "rc_dev_pct"})
    assert "in cycle 9 of 20" in err
    assert f"away from {rail}\n" in err


@pytest.mark.parametrize("supply", [0.0, -0.1])
def test_supply_not_above_zero(tmp_path, capsys, supply):
    time = grid()
    vdd = numpy.full(time.size, VDD)
    vdd[100] = supply
    _, err = lacking(capsys, write_run(tmp_path, time, record(time, vdd=vdd)),
                     {"amp_vpk", "tail_vdsat_v"})
    assert "not above 0" in err


def test_dead_oscillator(tmp_path, capsys):
    # clk never toggles; the swing is taken over the whole record
    time = grid()
    outp, na = half(time, 1.0, inphase=1e-9)
    outn, nb = half(time, -1.0, inphase=1e-9)
    columns = record(time, clk=numpy.zeros(time.size), outp=outp, outn=outn, na=na, nb=nb)
    figures, err = lacking(capsys, write_run(tmp_path, time, columns),
                           {"amp_vpk", "tail_vdsat_v"})
    assert figures["amp_vpk"] == pytest.approx(2 * RS * 1e-9, rel=5e-4)
    assert "rises through vdd/2 0 times" in err


@pytest.mark.parametrize("growth", [0.1, -0.1])
def test_amplitude_drift(tmp_path, capsys, growth):
    # At 5 MHz on a 1 ns grid every peak falls on a sample. A cycle's peak
    # and trough lie a quarter period either side of its middle, so with a
    # linear envelope its amplitude is the envelope at the middle.
    frequency, period = 5e6, 200e-9
    time = grid(frequency)

    def envelope(when):
        return SWING * (1.0 + growth * (when - START) / (CYCLES * period))

    outp, na = half(time, 1.0, envelope(time), frequency=frequency)
    outn, nb = half(time, -1.0, envelope(time), frequency=frequency)
    columns = record(time, frequency, outp=outp, outn=outn, na=na, nb=nb)
    status, figures, err = run(capsys, write_run(tmp_path, time, columns))
    assert status == 0, err
    # the window's first cycle is cycle 4 of the record and its last cycle 23
    first = envelope(START + 4.5 * period)
    last = envelope(START + 23.5 * period)
    expected = 100 * (last - first) / (0.5 * (first + last))
    assert math.copysign(1.0, expected) == math.copysign(1.0, growth)
    assert figures["amp_drift_pct"] == pytest.approx(expected, rel=1e-5)
    # the largest swing in the window, not in the record around it
    assert figures["amp_vpk"] == pytest.approx(2 * RS * max(first, last), rel=1e-5)


def test_supply_current_is_time_weighted(tmp_path, capsys):
    # samples four times denser in the second half, where idd is higher, so
    # a plain mean of the samples would read high
    stop = START + CYCLES * PERIOD
    time = numpy.concatenate((numpy.arange(0.0, stop / 2, 2e-9),
                              numpy.arange(stop / 2, stop, 0.5e-9)))
    idd = 400e-6 + 200e-6 * time / stop
    status, figures, err = run(capsys, write_run(tmp_path, time, record(time, idd=idd)))
    assert status == 0, err
    middle = 0.5 * (crossing(4) + crossing(24))
    assert figures["idd_ua"] == pytest.approx(400 + 200 * middle / stop, rel=1e-6)


@pytest.mark.parametrize("worse", ["a", "b"])
def test_ratio_takes_the_worse_half(tmp_path, capsys, worse):
    # 6 uA in phase and 8 uA in quadrature peak at 10 uA on 15 uA; 3 and 4 uA at 5 uA
    large, small = (6e-6, 8e-6), (3e-6, 4e-6)
    first, second = (large, small) if worse == "a" else (small, large)
    time = grid()
    outp, na = half(time, 1.0, *first)
    outn, nb = half(time, -1.0, *second)
    columns = record(time, outp=outp, outn=outn, na=na, nb=nb)
    status, figures, err = run(capsys, write_run(tmp_path, time, columns))
    assert status == 0, err
    assert figures["ratio_peak_tail"] == pytest.approx(10 / 15, rel=1e-3)


@pytest.mark.parametrize("lower", ["sa", "sb"])
def test_tail_vds_takes_the_lower_sink(tmp_path, capsys, lower):
    # both dip to 0.05 V before the window, which does not count
    time = grid()
    wave = numpy.sin(2 * math.pi * FREQUENCY * (time - START))
    other = "sb" if lower == "sa" else "sa"
    sinks = {lower: 0.6 - 0.25 * wave, other: 0.6 + 0.2 * wave}
    for values in sinks.values():
        values[time < 30e-9] = 0.05
    status, figures, err = run(capsys, write_run(tmp_path, time, record(time, **sinks)))
    assert status == 0, err
    assert figures["tail_vds_min_v"] == pytest.approx(0.35, abs=1e-4)
    assert figures["tail_margin_v"] == pytest.approx(
        figures["tail_vds_min_v"] - figures["tail_vdsat_v"], abs=2e-6)


def test_saturation_voltage_from_the_log(tmp_path, capsys):
    status, figures, err = run(capsys, write_run(tmp_path))
    assert status == 0, err
    assert figures["tail_vdsat_v"] == pytest.approx(VDSAT)
    assert figures["tail_margin_v"] == pytest.approx(0.4 - VDSAT, abs=1e-4)


# files that must fail

@pytest.mark.parametrize("kind", DAMAGES)
@pytest.mark.parametrize("name", ["osc.dat"])
def test_damaged_data(tmp_path, capsys, name, kind):
    folder = write_run(tmp_path)
    damage(folder / name, kind)
    status, figures, err = run(capsys, folder)
    assert status == 1 and figures == {}
    assert str(folder / name) in err


@pytest.mark.parametrize("name, column", [("osc.dat", "idd"), ("osc.dat", "nb")])
def test_missing_column(tmp_path, capsys, name, column):
    path = write_run(tmp_path) / name
    path.write_text(path.read_text().replace(column, "other", 1))
    status, figures, err = run(capsys, tmp_path)
    assert status == 1 and figures == {}
    assert f"lacks {column}" in err


def cut_after(marker):
    return lambda text: text[:text.index(marker) + len(marker)]


def replace(old, new):
    return lambda text: text.replace(old, new)


RS_LINE = f"rs_arm_kohm = {RS_KOHM:.6e}\n"
RP_LINE = f"rp_arm_kohm = {RP_KOHM:.6e}\n"
CS_LINE = f"cs_arm_ff = {CS_FF:.6e}\n"
VDSAT_LINE = f"sink_vdsat_v = {VDSAT:.6e}\n"


@pytest.mark.parametrize("change, message", [
    (replace(RS_LINE, ""), "no line 'rs_arm_kohm = NUMBER'"),
    (replace(RP_LINE, ""), "no line 'rp_arm_kohm = NUMBER'"),
    (replace(CS_LINE, ""), "no line 'cs_arm_ff = NUMBER'"),
    (replace(VDSAT_LINE, ""), "no line 'sink_vdsat_v = NUMBER'"),
    (replace(VDSAT_LINE, "sink_vdsat_v = -0.1\n"), "not a positive finite number"),
    (replace(RP_LINE, RP_LINE + "note\n" + RP_LINE), "rp_arm_kohm is printed 2 times"),
    (replace(RS_LINE, "rs_arm_kohm = 0\n"), "not a positive finite number"),
    (replace(RP_LINE, "rp_arm_kohm = -37.5\n"), "not a positive finite number"),
    (replace(CS_LINE, "cs_arm_ff = nan\n"), "not a positive finite number"),
    (replace(CS_LINE, "cs_arm_ff = inf\n"), "not a positive finite number"),
    (replace(RS_LINE, "rs_arm_kohm = 3.8x18e+01\n"), "not a number"),
    (cut_after("cs_arm_ff ="), "cs_arm_ff is '', not a number"),
    (cut_after("rp_arm_kohm = 3.7"), "no line 'cs_arm_ff = NUMBER'"),
    (lambda text: "\n \n", "empty"),
], ids=["no_rs", "no_rp", "no_cs", "no_vdsat", "negative_vdsat", "repeated", "zero", "negative", "nan", "inf",
        "garbled", "truncated_value", "truncated_file", "empty"])
def test_bad_log(tmp_path, capsys, change, message):
    folder = write_run(tmp_path, log=change(LOG))
    status, figures, err = run(capsys, folder)
    assert status == 1 and figures == {}
    assert str(folder / "run.log") in err
    assert message in err


def test_missing_log(tmp_path, capsys):
    folder = write_run(tmp_path)
    (folder / "run.log").unlink()
    status, figures, err = run(capsys, folder)
    assert status == 1 and figures == {}
    assert "no such file" in err


def test_dropped_initial_condition(tmp_path, capsys):
    warnings = "".join(f"Warning : IC on non-existent node - {node}, ignored\n"
                       for node in ("xdut.na", "xdut.nb"))
    folder = write_run(tmp_path, log=warnings + LOG)
    status, figures, err = run(capsys, folder)
    assert status == 1 and figures == {}
    assert "initial condition on xdut.na, xdut.nb" in err


# command line

def test_usage(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    assert osc.main([str(tmp_path), str(tmp_path)]) == 2
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert osc.main([]) == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "SIGNOFF_DIR" in captured.err


def test_script_reads_signoff_folder(tmp_path):
    write_run(tmp_path)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, "spec/osc.py"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert [name for name, _ in figure_lines(result.stdout)] == list(osc.FIGURES)
