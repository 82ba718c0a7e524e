import math
import os
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy
import pytest
from sweep_files import DAMAGES, damage, figure_lines

from spec import osc, startup

ROOT = Path(__file__).resolve().parent.parent
VDD = 3.3
RAMP = 1e-6
FREQUENCY = 6e6
PERIOD = 1.0 / FREQUENCY
# first rise of clk, placed so that no cycle starts on the window's edge at 40 us
START = 3.05e-6
STOP = 40e-6
# 4 ns does not divide the period, so the samples drift across the peaks
STEP = 4e-9
# each edge of clk lasts a tenth of a period, so that the samples either
# side of a crossing lie on the edge even at the 6 ns steps of the irregular grid
EDGE = 0.1
AMPLITUDE = 0.55
# a clean start grows by a fortieth of AMPLITUDE a cycle, so cycle 36 is the
# first at 90%
GROWTH_CYCLES = 40
SETTLED_CYCLE = 36
# and cycle 40 is the first within 1% of it
BAND_CYCLE = 40
# first cycle in the window
WINDOW_CYCLE = math.ceil((STOP - startup.WINDOW - START) * FREQUENCY)


# synthetic runs

def cycle_start(cycle):
    return START + cycle * PERIOD


def cycle_count():
    return int((STOP - START) * FREQUENCY) + 1


def grid(step=STEP, stop=STOP):
    return numpy.linspace(0.0, stop, int(round(stop / step)) + 1)


def growing():
    """Amplitude of each cycle of a clean start."""
    return [AMPLITUDE * min(1.0, (cycle + 0.5) / GROWTH_CYCLES) for cycle in range(cycle_count())]


def steady(value, changes=None):
    amplitudes = [value] * cycle_count()
    for cycle, amplitude in (changes or {}).items():
        amplitudes[cycle] = amplitude
    return amplitudes


def differential_wave(time, amplitudes, starts=None):
    """outp - outn, a whole sine of the given amplitude in each cycle, 0 before
    the first cycle."""
    starts = [cycle_start(cycle) for cycle in range(len(amplitudes))] if starts is None else starts
    wave = numpy.zeros(time.size)
    ends = list(starts[1:]) + [starts[-1] + PERIOD]
    for begin, end, amplitude in zip(starts, ends, amplitudes):
        inside = (time >= begin) & (time < end)
        wave[inside] = amplitude * numpy.sin(2 * math.pi * (time[inside] - begin) / (end - begin))
    return wave


def clock_wave(time, starts=None, lows=None, highs=None):
    """clk in V, rising through vdd/2 at each start and falling half a period
    later. Cycle k rises to highs[k] and falls to lows[k], as fractions of vdd."""
    starts = [cycle_start(cycle) for cycle in range(cycle_count())] if starts is None else starts
    lows, highs = lows or {}, highs or {}
    points, levels, low = [0.0], [0.0], 0.0
    ends = list(starts[1:]) + [starts[-1] + PERIOD]
    for cycle, (begin, end) in enumerate(zip(starts, ends)):
        half_period, edge = 0.5 * (end - begin), 0.5 * EDGE * PERIOD
        high = highs.get(cycle, 1.0)
        points += [begin - edge, begin + edge, begin + half_period - edge,
                   begin + half_period + edge]
        levels += [low, high, high, lows.get(cycle, 0.0)]
        low = lows.get(cycle, 0.0)
    return VDD * numpy.interp(time, points, levels)


def record(time, amplitudes=None, **changes):
    amplitudes = growing() if amplitudes is None else amplitudes
    differential = differential_wave(time, amplitudes)
    columns = {"clk": clock_wave(time), "outp": 2.7 + 0.5 * differential,
               "outn": 2.7 - 0.5 * differential,
               "vdd": VDD * numpy.minimum(time / RAMP, 1.0)}
    columns.update(changes)
    return columns


def write_run(folder, time=None, columns=None):
    time = grid() if time is None else time
    columns = record(time) if columns is None else columns
    numpy.savetxt(folder / startup.DATA_FILE, numpy.column_stack([time, *columns.values()]),
                  fmt="%.12e", header=" ".join(["time", *columns]), comments="")
    return folder


def run(capsys, folder):
    status = startup.main([str(folder)])
    captured = capsys.readouterr()
    lines = figure_lines(captured.out)
    figures = dict(lines)
    assert len(figures) == len(lines)
    return status, figures, captured.err


def started(capsys, folder):
    status, figures, err = run(capsys, folder)
    assert status == 0, err
    assert figures["started"] == 1, err
    assert err == ""
    return figures


def not_started(capsys, folder, message):
    status, figures, err = run(capsys, folder)
    assert status == 0, err
    assert figures["started"] == 0
    assert "t90_us" not in figures
    assert message in err
    return figures, err


# known answers

def irregular_grid():
    steps = numpy.random.default_rng(11).uniform(2e-9, 6e-9, 20000)
    time = numpy.concatenate(([0.0], numpy.cumsum(steps)))
    return numpy.append(time[time < STOP], STOP)


@pytest.mark.parametrize("time", [grid(), irregular_grid()], ids=["4ns", "irregular"])
def test_clean_start(tmp_path, capsys, time):
    figures = started(capsys, write_run(tmp_path, time, record(time)))
    assert list(figures) == ["started", "t90_us", "amp_vpk", "peak_spread_pct",
                             "clk_swing_min_v", "settle_us", "envelope_min_ratio"]
    assert figures["t90_us"] == pytest.approx(1e6 * cycle_start(SETTLED_CYCLE), abs=2e-3)
    # the sampled peaks alone would read up to 0.28% low at 4 ns
    assert figures["amp_vpk"] == pytest.approx(AMPLITUDE, rel=1e-4)
    assert figures["peak_spread_pct"] == pytest.approx(0.0, abs=0.01)
    assert figures["clk_swing_min_v"] == pytest.approx(VDD, rel=1e-9)
    assert figures["settle_us"] == pytest.approx(1e6 * cycle_start(BAND_CYCLE), abs=2e-3)
    # the envelope rises to AMPLITUDE and stays there
    assert figures["envelope_min_ratio"] == pytest.approx(1.0, abs=1e-4)


def test_t90_by_hand(tmp_path, capsys):
    # 3.05 us and 36 cycles of 166.67 ns
    figures = started(capsys, write_run(tmp_path))
    assert figures["t90_us"] == pytest.approx(9.05, abs=1e-6)


def test_vertex_of_a_parabola():
    time = numpy.array([0.0, 1.0, 3.0])
    values = 2.0 - (time - 1.4) ** 2
    assert startup.vertex(time, values, 1) == pytest.approx(2.0, abs=1e-12)
    assert startup.vertex(time, numpy.array([1.0, 0.0, 1.0]), 1) == 0.0
    assert startup.vertex(time, values, 0) == values[0]


@pytest.mark.parametrize("level, passes", [
    ({"lows": {WINDOW_CYCLE + 30: 0.09}}, True),
    ({"lows": {WINDOW_CYCLE + 30: 0.11}}, False),
    ({"highs": {WINDOW_CYCLE + 30: 0.91}}, True),
    ({"highs": {WINDOW_CYCLE + 30: 0.89}}, False),
], ids=["low_inside", "low_past", "high_inside", "high_past"])
def test_rail_band(tmp_path, capsys, level, passes):
    time = grid()
    folder = write_run(tmp_path, time, record(time, clk=clock_wave(time, **level)))
    if passes:
        started(capsys, folder)
    else:
        # the second group of 20 starts at cycle 20 of the window
        _, err = not_started(capsys, folder, "more than 10% of vdd away from")
        group = 1e6 * cycle_start(WINDOW_CYCLE + 20)
        assert f"20 cycles from {group:.6g} us: in cycle 11 of 20" in err


def test_rail_band_in_the_last_cycles(tmp_path, capsys):
    # the last group of 20 overlaps the one before it
    time = grid()
    last = cycle_count() - 2
    folder = write_run(tmp_path, time, record(time, clk=clock_wave(time, lows={last: 0.2})))
    not_started(capsys, folder, "away from vss")


def test_rail_band_before_the_window(tmp_path, capsys):
    # runt cycles before the window
    time = grid()
    clock = clock_wave(time, lows={WINDOW_CYCLE - 3: 0.5}, highs={WINDOW_CYCLE - 2: 0.6})
    started(capsys, write_run(tmp_path, time, record(time, clk=clock)))


@pytest.mark.parametrize("first, second", [(0.95, 0.97), (0.97, 0.95)])
def test_least_clock_swing(tmp_path, capsys, first, second):
    time = grid()
    clock = clock_wave(time, highs={WINDOW_CYCLE + 10: first, WINDOW_CYCLE + 50: second})
    figures = started(capsys, write_run(tmp_path, time, record(time, clk=clock)))
    assert figures["clk_swing_min_v"] == pytest.approx(0.95 * VDD, rel=1e-9)


@pytest.mark.parametrize("value, passes", [(0.401, True), (0.399, False),
                                           (0.799, True), (0.801, False)])
def test_amplitude_band(tmp_path, capsys, value, passes):
    time = grid()
    folder = write_run(tmp_path, time, record(time, steady(value)))
    if passes:
        figures = started(capsys, folder)
        assert figures["amp_vpk"] == pytest.approx(value, rel=1e-4)
    else:
        figures, _ = not_started(capsys, folder, f"{value:.4g} V, outside 0.4 to 0.8 V")
        assert figures["amp_vpk"] == pytest.approx(value, rel=1e-4)


@pytest.mark.parametrize("order", ["deeper_first", "deeper_second"])
def test_least_amplitude(tmp_path, capsys, order):
    # both dips lie within the 2% spread of the 0.404 V around them
    dips = [0.3995, 0.402] if order == "deeper_first" else [0.402, 0.3995]
    changes = {WINDOW_CYCLE + 10: dips[0], WINDOW_CYCLE + 70: dips[1]}
    time = grid()
    folder = write_run(tmp_path, time, record(time, steady(0.404, changes)))
    _, err = not_started(capsys, folder, "least cycle amplitude in the window is 0.3995 V")
    assert "vary" not in err


@pytest.mark.parametrize("order", ["higher_first", "higher_second"])
def test_greatest_amplitude(tmp_path, capsys, order):
    peaks = [0.8005, 0.798] if order == "higher_first" else [0.798, 0.8005]
    changes = {WINDOW_CYCLE + 10: peaks[0], WINDOW_CYCLE + 70: peaks[1]}
    time = grid()
    folder = write_run(tmp_path, time, record(time, steady(0.796, changes)))
    _, err = not_started(capsys, folder, "greatest cycle amplitude in the window is 0.8005 V")
    assert "vary" not in err


@pytest.mark.parametrize("spread, passes", [(0.0199, True), (0.0201, False)])
@pytest.mark.parametrize("order", ["high_first", "low_first"])
def test_peak_spread(tmp_path, capsys, spread, passes, order):
    # one cycle above and one below by half the spread keep the mean at AMPLITUDE
    high, low = AMPLITUDE * (1 + spread / 2), AMPLITUDE * (1 - spread / 2)
    first, second = (high, low) if order == "high_first" else (low, high)
    changes = {WINDOW_CYCLE + 20: first, WINDOW_CYCLE + 80: second}
    time = grid()
    folder = write_run(tmp_path, time, record(time, steady(AMPLITUDE, changes)))
    if passes:
        figures = started(capsys, folder)
    else:
        figures, _ = not_started(capsys, folder, "vary by 2.01%, not less than 2%")
    assert figures["peak_spread_pct"] == pytest.approx(100 * spread, abs=2e-3)


def test_missed_cycle(tmp_path, capsys):
    # clk stays high through one cycle, which then lasts two periods
    time = grid()
    clock = clock_wave(time, lows={WINDOW_CYCLE + 40: 1.0})
    not_started(capsys, write_run(tmp_path, time, record(time, clk=clock)),
                "a cycle is missed or split")


def test_missed_cycle_before_the_window_delays_t90(tmp_path, capsys):
    time = grid()
    missed = 100
    clock = clock_wave(time, lows={missed: 1.0})
    figures = started(capsys, write_run(tmp_path, time, record(time, clk=clock)))
    assert figures["t90_us"] == pytest.approx(1e6 * cycle_start(missed + 2), abs=2e-3)


def test_long_first_cycle_is_not_settled(tmp_path, capsys):
    # clk rises once at 0.5 us and then not again until 3.05 us, while the
    # output grows to full swing, and that first cycle must not count as settled
    time = grid()
    starts = [0.5e-6] + [cycle_start(cycle) for cycle in range(cycle_count())]
    amplitudes = [AMPLITUDE] + steady(AMPLITUDE)
    columns = record(time, clk=clock_wave(time, starts=starts))
    differential = differential_wave(time, amplitudes, starts)
    columns.update(outp=2.7 + 0.5 * differential, outn=2.7 - 0.5 * differential)
    figures = started(capsys, write_run(tmp_path, time, columns))
    assert figures["t90_us"] == pytest.approx(1e6 * START, abs=2e-3)


@pytest.mark.parametrize("order", ["deeper_first", "deeper_second"])
def test_t90_follows_the_last_dip(tmp_path, capsys, order):
    # two cycles under 90% after the clean start, of which the later one counts
    dips = (0.3, 0.45) if order == "deeper_first" else (0.45, 0.3)
    amplitudes = growing()
    amplitudes[50], amplitudes[80] = dips
    time = grid()
    figures = started(capsys, write_run(tmp_path, time, record(time, amplitudes)))
    assert figures["t90_us"] == pytest.approx(1e6 * cycle_start(81), abs=2e-3)


@pytest.mark.parametrize("fraction, later", [(0.899, True), (0.901, False)])
def test_t90_threshold(tmp_path, capsys, fraction, later):
    amplitudes = growing()
    amplitudes[70] = fraction * AMPLITUDE
    time = grid()
    figures = started(capsys, write_run(tmp_path, time, record(time, amplitudes)))
    expected = cycle_start(71) if later else cycle_start(SETTLED_CYCLE)
    assert figures["t90_us"] == pytest.approx(1e6 * expected, abs=2e-3)


def test_flat_outputs(tmp_path, capsys):
    time = grid()
    figures, _ = not_started(capsys, write_run(tmp_path, time, record(time, steady(0.0))),
                             "outp - outn does not swing in the window")
    assert figures == {"started": 0}


def test_dead_oscillator(tmp_path, capsys):
    time = grid()
    columns = record(time, steady(1e-9), clk=numpy.zeros(time.size))
    figures, _ = not_started(capsys, write_run(tmp_path, time, columns),
                             "clk rises through vdd/2 0 times in the last 20 us")
    assert figures == {"started": 0}


def test_late_start_that_never_settles(tmp_path, capsys):
    # growth starts at 23 us and is still going at the end
    time = grid()
    amplitudes = [AMPLITUDE * min(1.0, max(1e-3, (cycle - 120) / 200))
                  for cycle in range(cycle_count())]
    figures, _ = not_started(capsys, write_run(tmp_path, time, record(time, amplitudes)),
                             "not less than 2%")
    assert figures["peak_spread_pct"] > 2


# settling time and least envelope

def envelope_row():
    with open(ROOT / "signoff" / "wien.toml", "rb") as handle:
        rows = [row for row in tomllib.load(handle)["spec"]
                if row["name"] == "envelope_min_ratio"]
    assert len(rows) == 1
    return rows[0]


def dipped(dips, length=4):
    """A clean start with LENGTH cycles from each cycle of DIPS at the fraction
    of AMPLITUDE that DIPS gives it."""
    amplitudes = growing()
    for first, fraction in dips.items():
        for cycle in range(first, first + length):
            amplitudes[cycle] = fraction * AMPLITUDE
    return amplitudes


def test_envelope_row():
    row = envelope_row()
    assert row["figure"] == "startup.envelope_min_ratio"
    assert row["min"] == 0.3 and "max" not in row
    assert row["at"] == {"temp": [-40, 125]}


@pytest.mark.parametrize("fraction, passes", [(0.31, True), (0.29, False)])
def test_envelope_ratio_limit(tmp_path, capsys, fraction, passes):
    time = grid()
    figures = started(capsys, write_run(tmp_path, time, record(time, dipped({60: fraction}))))
    assert figures["envelope_min_ratio"] == pytest.approx(fraction, abs=1e-4)
    assert (figures["envelope_min_ratio"] >= envelope_row()["min"]) == passes
    # the dip's last cycle is the last one outside 1%
    assert figures["settle_us"] == pytest.approx(1e6 * cycle_start(64), abs=2e-3)


@pytest.mark.parametrize("time", [grid(), irregular_grid()], ids=["4ns", "irregular"])
@pytest.mark.parametrize("order", ["deeper_first", "deeper_second"])
def test_least_envelope(tmp_path, capsys, order, time):
    depths = (0.2, 0.6) if order == "deeper_first" else (0.6, 0.2)
    amplitudes = dipped({50: depths[0], 80: depths[1]})
    figures = started(capsys, write_run(tmp_path, time, record(time, amplitudes)))
    assert figures["envelope_min_ratio"] == pytest.approx(0.2, abs=1e-4)
    assert figures["settle_us"] == pytest.approx(1e6 * cycle_start(84), abs=2e-3)


def test_envelope_dip_without_crossings(tmp_path, capsys):
    # for 12 cycles outp - outn is 0.3 uV with 0.1 uV of swing on it, so it
    # crosses neither 0 nor clk vdd/2, and clk stays low
    first, stop = 60, 72
    time = grid()
    inside = (time >= cycle_start(first)) & (time < cycle_start(stop))
    differential = differential_wave(time, growing())
    differential[inside] = 3e-7 + 1e-7 * numpy.sin(2 * math.pi * FREQUENCY * time[inside])
    clock = clock_wave(time, highs={cycle: 0.0 for cycle in range(first, stop)})
    columns = record(time, clk=clock, outp=2.7 + 0.5 * differential,
                     outn=2.7 - 0.5 * differential)
    assert osc.rising_crossings(time, clock, columns["vdd"]).size == cycle_count() - 12
    figures = started(capsys, write_run(tmp_path, time, columns))
    assert figures["envelope_min_ratio"] == pytest.approx(4e-7 / AMPLITUDE, rel=1e-3)
    # the one cycle of clk that spans the dip is unsettled
    assert figures["settle_us"] == pytest.approx(1e6 * cycle_start(stop), abs=2e-3)


@pytest.mark.parametrize("offset, later", [(0.0099, False), (-0.0099, False),
                                           (0.011, True), (-0.011, True)])
def test_settling_band(tmp_path, capsys, offset, later):
    # at exactly 1.0% the cycle amplitudes' own error of about 5e-6 of the
    # amplitude decides the side, so the inside case is at 0.99%
    amplitudes = growing()
    amplitudes[70] = (1 + offset) * AMPLITUDE
    time = grid()
    figures = started(capsys, write_run(tmp_path, time, record(time, amplitudes)))
    expected = cycle_start(71) if later else cycle_start(BAND_CYCLE)
    assert figures["settle_us"] == pytest.approx(1e6 * expected, abs=2e-3)
    assert figures["t90_us"] == pytest.approx(1e6 * cycle_start(SETTLED_CYCLE), abs=2e-3)


def test_settling_in_the_window(tmp_path, capsys):
    # 1.5% off is within the 2% spread of started but outside the 1% band
    cycle = WINDOW_CYCLE + 50
    amplitudes = growing()
    amplitudes[cycle] = 1.015 * AMPLITUDE
    time = grid()
    figures = started(capsys, write_run(tmp_path, time, record(time, amplitudes)))
    assert figures["settle_us"] == pytest.approx(1e6 * cycle_start(cycle + 1), abs=2e-3)


def test_no_settling_time_when_not_started(tmp_path, capsys):
    time = grid()
    figures, err = not_started(capsys, write_run(tmp_path, time, record(time, steady(0.399))),
                               "outside 0.4 to 0.8 V")
    assert "settle_us" not in figures
    assert "settle_us has no value: the window is not settled" in err
    # amp_vpk exists, so the least envelope is printed
    assert figures["envelope_min_ratio"] == pytest.approx(1.0, abs=1e-4)


@pytest.mark.parametrize("kind, message", [("dead", "clk rises through vdd/2 0 times"),
                                           ("flat", "does not swing in the window")],
                         ids=["dead", "flat"])
def test_no_new_figures_without_amplitude(tmp_path, capsys, kind, message):
    time = grid()
    if kind == "dead":
        columns = record(time, steady(1e-9), clk=numpy.zeros(time.size))
    else:
        columns = record(time, steady(0.0))
    figures, err = not_started(capsys, write_run(tmp_path, time, columns), message)
    assert figures == {"started": 0}
    for name in ("settle_us", "envelope_min_ratio"):
        assert f"{name} has no value: no amp_vpk" in err


def test_envelope_that_keeps_rising(tmp_path, capsys):
    # growth from 23 us to the end: amp_vpk exists but the envelope has no peak
    time = grid()
    amplitudes = [AMPLITUDE * min(1.0, max(1e-3, (cycle - 120) / 200))
                  for cycle in range(cycle_count())]
    figures, err = not_started(capsys, write_run(tmp_path, time, record(time, amplitudes)),
                               "not less than 2%")
    assert "amp_vpk" in figures
    assert "envelope_min_ratio" not in figures and "settle_us" not in figures
    assert "envelope_min_ratio has no value: the envelope of outp - outn does not fall" in err


def test_envelope_under_half(capsys):
    # amp_vpk never exceeds the largest |outp - outn| of the window, so a run
    # can't show this; the function is given a settled amplitude it never nears
    time = grid()
    differential = differential_wave(time, steady(0.49 * AMPLITUDE))
    with pytest.raises(osc.FigureError, match="never exceeds 0.5 of amp_vpk"):
        startup.envelope_ratio(time, differential, PERIOD, AMPLITUDE)
    differential = differential_wave(time, steady(0.51 * AMPLITUDE))
    assert startup.envelope_ratio(time, differential, PERIOD, AMPLITUDE) == pytest.approx(
        0.51, abs=1e-4)


def test_envelope_by_hand():
    # |sin| of period 2 over 0 to 10 s in steps of 0.25 s and windows of 2 s
    time = numpy.arange(0.0, 10.0001, 0.25)
    starts, values = startup.envelope(time, numpy.sin(math.pi * time), 2.0)
    assert starts[-1] == 8.0 and starts.size == 33
    assert values == pytest.approx(1.0, abs=1e-2)


@pytest.mark.parametrize("kind", DAMAGES)
def test_damaged_data_with_a_dip(tmp_path, capsys, kind):
    # a run that would print both new figures prints none once its file is spoilt
    time = grid()
    folder = write_run(tmp_path, time, record(time, dipped({100: 0.29})))
    damage(folder / startup.DATA_FILE, kind)
    status, figures, err = run(capsys, folder)
    assert status == 1 and figures == {}
    assert str(folder / startup.DATA_FILE) in err


# files that must fail

@pytest.mark.parametrize("kind", DAMAGES)
def test_damaged_data(tmp_path, capsys, kind):
    folder = write_run(tmp_path)
    damage(folder / startup.DATA_FILE, kind)
    status, figures, err = run(capsys, folder)
    assert status == 1 and figures == {}
    assert str(folder / startup.DATA_FILE) in err


def test_record_ends_early(tmp_path, capsys):
    time = grid(stop=39.9e-6)
    status, figures, err = run(capsys, write_run(tmp_path, time, record(time)))
    assert status == 1 and figures == {}
    assert "the record ends at 39.9 us, before 40 us" in err


@pytest.mark.parametrize("column", ["clk", "outn", "vdd"])
def test_missing_column(tmp_path, capsys, column):
    path = write_run(tmp_path) / startup.DATA_FILE
    path.write_text(path.read_text().replace(column, "other", 1))
    status, figures, err = run(capsys, tmp_path)
    assert status == 1 and figures == {}
    assert f"lacks {column}" in err


def test_supply_lost_in_the_window(tmp_path, capsys):
    time = grid()
    vdd = record(time)["vdd"]
    vdd[time > 30e-6] = 0.0
    status, figures, err = run(capsys, write_run(tmp_path, time, record(time, vdd=vdd)))
    assert status == 1 and figures == {}
    assert "in the last 20 us" in err


# command line

def test_usage(tmp_path, monkeypatch, capsys):
    assert startup.main([str(tmp_path), str(tmp_path)]) == 2
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert startup.main([]) == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "SIGNOFF_DIR" in captured.err


def test_script_reads_signoff_folder(tmp_path):
    write_run(tmp_path)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, "spec/startup.py"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert dict(figure_lines(result.stdout))["started"] == 1
