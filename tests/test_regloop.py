import math

import numpy
import pytest

from spec import regloop

FREQUENCY = 6e6
PERIOD = 1.0 / FREQUENCY
START = 17e-6
STOP = 26e-6
STEP = 2.5e-9
VDD = 3.3
RISE = 19e-6
FALL = 22.5e-6
CURRENT = 2e-9
AMPLITUDE = 0.54
CHANGE = 0.0037
STRING = 185e3
INTEGRATOR = 1.85e-12
RIPPLE = 0.218e-12
# a loop of 1 MHz mid-band crossover and a pole at 500 kHz
GAIN = 2 * math.pi * 1e6 / STRING
POLE = 2 * math.pi * 5e5
LOG = "string_kohm = 185\nintegrator_pf = 1.85\nripple_pf = 0.218\n"


# synthetic runs

def cycle_starts():
    first = START + 0.3 * PERIOD
    return first + PERIOD * numpy.arange(int((STOP - first) / PERIOD))


def model_amplitudes(starts, rising=None, falling=None):
    """Amplitude of each cycle from the response of the loop above, or from
    the given responses of each edge, functions of the time after the edge."""
    model = (lambda after: regloop.envelope_step(GAIN, POLE, STRING, INTEGRATOR, RIPPLE,
                                                 numpy.array([after]))[0])
    rising, falling = rising or model, falling or model
    middles = starts + PERIOD / 2
    amplitudes = numpy.full(starts.size, AMPLITUDE)
    for index, middle in enumerate(middles):
        if RISE < middle < FALL:
            amplitudes[index] += CHANGE * rising(middle - RISE)
        elif middle >= FALL:
            amplitudes[index] += CHANGE * (1.0 - falling(middle - FALL))
    return amplitudes


def record(amplitudes=None, step=None):
    time = numpy.arange(START, STOP + STEP / 2, STEP)
    starts = cycle_starts()
    amplitudes = model_amplitudes(starts) if amplitudes is None else amplitudes
    index = numpy.clip(numpy.searchsorted(starts, time, side="right") - 1, 0, starts.size - 1)
    phase = 2 * math.pi * (time - starts[index]) / PERIOD
    differential = numpy.where(time >= starts[0], amplitudes[index] * numpy.sin(phase), 0.0)
    clock = numpy.clip(VDD / 2 + 4 * VDD * numpy.sin(phase), 0.0, VDD)
    clock = numpy.where(time >= starts[0], clock, 0.0)
    if step is None:
        step = numpy.where((time > RISE) & (time < FALL), CURRENT, 0.0)
    columns = {"clk": clock, "outp": 2.7 + differential / 2, "outn": 2.7 - differential / 2,
               "vdd": numpy.full(time.size, VDD), "step": step}
    return time, columns


def write_run(folder, time, columns, log=LOG):
    names = regloop.COLUMNS
    lines = ["time " + " ".join(names)]
    for index in range(time.size):
        lines.append(" ".join(f"{value:.12e}" for value in
                              [time[index]] + [columns[name][index] for name in names]))
    (folder / regloop.DATA_FILE).write_text("\n".join(lines) + "\n")
    (folder / regloop.LOG_FILE).write_text(log)
    return str(folder)


def logged():
    return STRING, INTEGRATOR, RIPPLE


# figures of a known loop

def test_known_loop_is_found():
    values = regloop.figures(*record(), logged())
    omega, margin = regloop.crossover(GAIN, POLE, STRING, INTEGRATOR, RIPPLE)
    assert values["amp_vpk"] == pytest.approx(AMPLITUDE, rel=1e-5)
    assert values["step_na"] == pytest.approx(2.0)
    assert values["rise_change_mv"] == pytest.approx(1e3 * CHANGE, rel=0.01)
    assert values["fall_change_mv"] == pytest.approx(-1e3 * CHANGE, rel=0.01)
    assert values["change_ratio"] == pytest.approx(1.0, rel=0.01)
    assert values["detector_ua_per_v"] == pytest.approx(1e6 * CURRENT / CHANGE, rel=0.01)
    assert values["crossover_khz"] == pytest.approx(omega / 2 / math.pi / 1e3, rel=0.03)
    assert values["phase_margin_deg"] == pytest.approx(margin, abs=2.0)
    assert values["envelope_pole_khz"] == pytest.approx(500, rel=0.05)
    assert values["fit_rms_pct"] < 0.5


def test_loop_without_pole_margin():
    # the string alone above the zero: L = G R / (j w), 90 deg
    omega, margin = regloop.crossover(1e6 / 1e5, 0.0, 1e5, 1.0, 0.0)
    assert omega == pytest.approx(1e6, rel=1e-6)
    assert margin == pytest.approx(90.0, abs=1e-6)


def test_loop_without_crossing_fails():
    with pytest.raises(regloop.FigureError, match="does not cross unity"):
        regloop.crossover(1e-12, 1e9, 1.0, 1e-12, 0.0)


# settling band and overshoot

def first_order(settle):
    """A response that reaches the band's edge at SETTLE and stays inside."""
    return lambda after: 1.0 - math.exp(-after / settle * math.log(1.0 / regloop.SETTLE_BAND))


@pytest.mark.parametrize("offset, outside", [(1.101, True), (1.099, False)])
def test_settle_band_edge(offset, outside):
    # every cycle within the band but one at 1.5 us after the rising edge
    starts = cycle_starts()
    middles = starts + PERIOD / 2
    after = middles - RISE
    late = int(numpy.argmin(numpy.abs(after - 1.5e-6)))

    def rising(time_after):
        return offset if abs(time_after - after[late]) < 1e-12 else 1.0
    amplitudes = model_amplitudes(starts, rising=rising, falling=lambda _: 1.0)
    values = regloop.figures(*record(amplitudes), logged())
    end = starts[late + 1] - RISE
    if outside:
        # clk's crossings are interpolated across its clipped edge
        assert values["settle_us"] == pytest.approx(1e6 * end, abs=5e-3)
    else:
        assert values["settle_us"] < 1e6 * end - 0.1


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_worst_edge_in_both_orders(order):
    slow, fast = first_order(1.6e-6), first_order(0.4e-6)

    def overshooting(after):
        return 1.0 + 0.2 * math.exp(-((after - 0.8e-6) / 0.1e-6) ** 2) if after > 0.3e-6 else 0.0
    rising, falling = (slow, fast) if order == "rising" else (fast, slow)
    amplitudes = model_amplitudes(cycle_starts(), rising=rising, falling=falling)
    values = regloop.figures(*record(amplitudes), logged())
    assert 1.4 < values["settle_us"] < 1.8
    rising, falling = ((overshooting, fast) if order == "rising" else (fast, overshooting))
    amplitudes = model_amplitudes(cycle_starts(), rising=rising, falling=falling)
    values = regloop.figures(*record(amplitudes), logged())
    assert values["overshoot_pct"] == pytest.approx(20.0, abs=2.0)


def test_edge_unsettled_at_its_end_fails():
    amplitudes = model_amplitudes(cycle_starts(), rising=first_order(6e-6))
    with pytest.raises(regloop.FigureError, match="rising edge has not settled"):
        regloop.figures(*record(amplitudes), logged())


# refused runs

def test_change_against_the_step_fails():
    amplitudes = model_amplitudes(cycle_starts(), rising=lambda after: -1.0 if after > 0 else 0.0)
    with pytest.raises(regloop.FigureError, match="rising edge .* against the step's sign"):
        regloop.figures(*record(amplitudes), logged())


@pytest.mark.parametrize("shape, words", [
    ("never", "never rises above 0"),
    ("twice", "rises 2 and falls 2 times"),
    ("on", "on at the start"),
])
def test_bad_step_fails(shape, words):
    time, _ = record()
    step = numpy.zeros(time.size)
    if shape == "twice":
        step[(time > 19e-6) & (time < 20e-6) | (time > 21e-6) & (time < 22e-6)] = CURRENT
    elif shape == "on":
        step[time < 22.5e-6] = CURRENT
    time, columns = record(step=step)
    with pytest.raises(regloop.FigureError, match=words):
        regloop.figures(time, columns, logged())


def test_too_few_cycles_before_the_step_fails():
    time, columns = record()
    late = time > RISE - 0.5e-6
    time, columns = time[late], {name: values[late] for name, values in columns.items()}
    with pytest.raises(regloop.FigureError, match="cycles of clk before the step"):
        regloop.figures(time, columns, logged())


# files

def test_main_prints_every_figure(tmp_path, capsys):
    folder = write_run(tmp_path, *record())
    assert regloop.main([folder]) == 0
    out = capsys.readouterr().out
    assert [line.split(" = ")[0] for line in out.splitlines()] == list(regloop.FIGURES)


@pytest.mark.parametrize("log, words", [
    ("string_kohm = 185\nintegrator_pf = 1.85\n", "0 lines 'ripple_pf = NUMBER'"),
    (LOG + "ripple_pf = 0.2\n", "2 lines 'ripple_pf = NUMBER'"),
    (LOG.replace("185", "abc"), "not a number"),
    (LOG.replace("185", "-185"), "not a positive finite number"),
    ("", "empty"),
])
def test_bad_log_fails(tmp_path, capsys, log, words):
    folder = write_run(tmp_path, *record(), log=log)
    assert regloop.main([folder]) == 1
    error = capsys.readouterr().err
    assert regloop.LOG_FILE in error and words in error


@pytest.mark.parametrize("damage, words", [
    ("missing", "no such file"),
    ("garbled", "not a number"),
    ("header", "header lacks step"),
])
def test_bad_data_fails(tmp_path, capsys, damage, words):
    folder = write_run(tmp_path, *record())
    path = tmp_path / regloop.DATA_FILE
    if damage == "missing":
        path.unlink()
    elif damage == "garbled":
        lines = path.read_text().splitlines()
        lines[50] = lines[50].replace("e", "x", 1)
        path.write_text("\n".join(lines) + "\n")
    else:
        lines = path.read_text().splitlines()
        lines[0] = lines[0].replace(" step", " other")
        path.write_text("\n".join(lines) + "\n")
    assert regloop.main([folder]) == 1
    error = capsys.readouterr().err
    assert regloop.DATA_FILE in error and words in error


def test_no_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert regloop.main([]) == 2
    assert "SIGNOFF_DIR" in capsys.readouterr().err
