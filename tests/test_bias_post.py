import numpy
import pytest

from spec import biasline, biastemp, ramp
from spec.waves import WaveError, read_table

FAST_END = 1e-6
SLOW_END = 100e-6
STOP = 171e-6


def write_table(path, scale, values, columns):
    """A wrdata file as the decks write it: the scale, then one column per vector."""
    with open(path, "w", encoding="ascii") as handle:
        handle.write(" ".join([scale] + list(columns)) + "\n")
        for index in range(len(values)):
            fields = [values[index]] + [column[index] for column in columns.values()]
            handle.write(" ".join(f"{field:.9e}" for field in fields) + "\n")
    return path


def parse(text):
    result = {}
    for line in text.splitlines():
        name, equals, number = line.partition(" = ")
        assert equals, f"not a figure line: {line!r}"
        result[name] = float(number)
    return result


def run(module, capsys, path):
    status = module.main([str(path)])
    captured = capsys.readouterr()
    return status, parse(captured.out), captured.err


# ramp bench
# Every output rises linearly to its design value within RISE of its ramp's
# end, unless a case reshapes it.

RISE = 2e-6


def times(extra=()):
    base = numpy.arange(0.0, STOP + 1e-12, 0.1e-6)
    edges = [FAST_END + ramp.SETTLE, FAST_END + ramp.SETTLE + ramp.HOLD,
             SLOW_END + ramp.SETTLE, SLOW_END + ramp.SETTLE + ramp.HOLD]
    return numpy.unique(numpy.round(numpy.concatenate([base, edges, list(extra)]), 12))


def settled(time, end, design, rise=RISE):
    return design * numpy.clip((time - end) / rise, 0.0, 1.0)


def ramp_file(path, shapes=None, rise=None, time=None, stop=None):
    time = times() if time is None else time
    if stop is not None:
        time = time[time <= stop]
    shapes = shapes or {}
    rise = rise or {}
    columns = {}
    for name, end in (("fast", FAST_END), ("slow", SLOW_END)):
        for output, design in ramp.DESIGN.items():
            shape = shapes.get(f"{output}_{name}")
            values = settled(time, end, design, rise.get(name, RISE))
            columns[f"{output}_{name}"] = values if shape is None else shape(time, values)
    for name, end in (("fast", FAST_END), ("slow", SLOW_END)):
        columns[f"vdd_{name}"] = 3.3 * numpy.clip(time / end, 0.0, 1.0)
    return write_table(path, "time", time, columns)


def scaled_in_window(factor, end):
    first, last = end + ramp.SETTLE, end + ramp.SETTLE + ramp.HOLD

    def shape(time, values):
        return numpy.where((time >= first) & (time <= last), values * factor, values)
    return shape


def test_ramp_clean(tmp_path, capsys):
    status, figures, err = run(ramp, capsys, ramp_file(tmp_path / "ramp.dat"))
    assert status == 0, err
    assert figures["started"] == 1
    # the rise crosses 70 % of its design at 0.7 RISE
    assert figures["t_start_us"] == pytest.approx(0.7 * RISE * 1e6, rel=1e-6)


@pytest.mark.parametrize("factor, expected", [(1.29, 1), (1.31, 0), (0.71, 1), (0.69, 0)])
@pytest.mark.parametrize("ramp_name, end", [("fast", FAST_END), ("slow", SLOW_END)])
def test_ramp_band_edges(tmp_path, capsys, factor, expected, ramp_name, end):
    shapes = {f"tail_{ramp_name}": scaled_in_window(factor, end)}
    status, figures, err = run(ramp, capsys, ramp_file(tmp_path / "ramp.dat", shapes))
    assert figures["started"] == expected
    assert status == 0, err


@pytest.mark.parametrize("output", list(ramp.DESIGN))
def test_ramp_every_output_counts(tmp_path, capsys, output):
    shapes = {f"{output}_slow": scaled_in_window(1.31, SLOW_END)}
    status, figures, _ = run(ramp, capsys, ramp_file(tmp_path / "ramp.dat", shapes))
    assert figures["started"] == 0


def late(settle, end):
    """Out of the band until SETTLE after the ramp's end, in the band from then on."""
    def shape(time, values):
        return numpy.where(time < end + settle, values * 0.5, values)
    return shape


@pytest.mark.parametrize("settle, expected", [(ramp.SETTLE - 0.2e-6, 1), (ramp.SETTLE + 0.2e-6, 0)])
def test_ramp_hold_start(tmp_path, capsys, settle, expected):
    extra = [FAST_END + settle, SLOW_END + settle]
    shapes = {"clock_fast": late(settle, FAST_END), "clock_slow": late(settle, SLOW_END)}
    path = ramp_file(tmp_path / "ramp.dat", shapes, time=times(extra))
    status, figures, err = run(ramp, capsys, path)
    assert status == 0, err
    assert figures["started"] == expected
    assert figures["t_start_us"] == pytest.approx(settle * 1e6, abs=0.11)


@pytest.mark.parametrize("leave, expected", [(ramp.SETTLE + ramp.HOLD + 0.2e-6, 1),
                                             (ramp.SETTLE + ramp.HOLD - 0.2e-6, 0)])
def test_ramp_hold_end(tmp_path, capsys, leave, expected):
    # drops out just after or just before the hold ends
    def shape(time, values):
        return numpy.where(time >= SLOW_END + leave, values * 0.5, values)
    path = ramp_file(tmp_path / "ramp.dat", {"cref_slow": shape},
                     time=times([SLOW_END + leave]))
    status, figures, _ = run(ramp, capsys, path)
    assert figures["started"] == expected


@pytest.mark.parametrize("fast, slow", [(3e-6, 5e-6), (5e-6, 3e-6)])
def test_ramp_start_time_takes_the_later_ramp(tmp_path, capsys, fast, slow):
    path = ramp_file(tmp_path / "ramp.dat", rise={"fast": fast, "slow": slow})
    status, figures, err = run(ramp, capsys, path)
    assert status == 0, err
    assert figures["t_start_us"] == pytest.approx(0.7 * max(fast, slow) * 1e6, rel=1e-6)


def test_ramp_dead_block(tmp_path, capsys):
    shapes = {f"{output}_{name}": (lambda time, values: values * 1e-6)
              for output in ramp.DESIGN for name in ("fast", "slow")}
    status, figures, err = run(ramp, capsys, ramp_file(tmp_path / "ramp.dat", shapes))
    assert figures == {"started": 0}
    assert "t_start_us has no value" in err
    assert status == 0


def test_ramp_out_at_the_end_after_starting(tmp_path, capsys):
    # in the band for the hold, out of it at the record's end
    def shape(time, values):
        return numpy.where(time >= STOP - 1e-6, values * 0.5, values)
    path = ramp_file(tmp_path / "ramp.dat", {"regulator_fast": shape})
    status, figures, err = run(ramp, capsys, path)
    assert figures == {"started": 1}
    assert status == 1


def test_ramp_record_too_short(tmp_path, capsys):
    path = ramp_file(tmp_path / "ramp.dat", stop=SLOW_END + ramp.SETTLE + ramp.HOLD - 1e-6)
    status, figures, err = run(ramp, capsys, path)
    assert status == 1
    assert figures == {}
    assert "before" in err


def test_ramp_no_supply(tmp_path, capsys):
    path = ramp_file(tmp_path / "ramp.dat")
    text = path.read_text().splitlines()
    header = text[0].split()
    rows = [line.split() for line in text[1:]]
    column = header.index("vdd_slow")
    for row in rows:
        row[column] = "0.0"
    path.write_text("\n".join([" ".join(header)] + [" ".join(row) for row in rows]) + "\n")
    status, figures, err = run(ramp, capsys, path)
    assert status == 1 and figures == {}


def test_ramp_missing_file(tmp_path, capsys):
    status, figures, err = run(ramp, capsys, tmp_path / "none.dat")
    assert status == 1 and figures == {}
    assert "no such file" in err


def test_ramp_garbled_file(tmp_path, capsys):
    path = ramp_file(tmp_path / "ramp.dat")
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    status, figures, err = run(ramp, capsys, path)
    assert status == 1 and figures == {}
    assert "not a number" in err


def test_ramp_missing_column(tmp_path, capsys):
    path = ramp_file(tmp_path / "ramp.dat")
    lines = path.read_text().splitlines()
    lines[0] = lines[0].replace("vbn_slow", "vbn_other")
    path.write_text("\n".join(lines) + "\n")
    status, figures, err = run(ramp, capsys, path)
    assert status == 1 and figures == {}
    assert "lacks vbn_slow" in err


def test_ramp_no_signoff_dir(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert ramp.main([]) == 2


# biasline bench

def line_file(path, changes=None, supplies=(3.0, 3.3, 3.6), reference=None):
    """Each current changes by CHANGES[name] of its design value from 3.0 to 3.6 V."""
    changes = changes or {}
    reference = reference or {}
    supply = numpy.array(supplies)
    columns = {}
    for name in biasline.CURRENTS:
        slope = changes.get(name, 0.0)
        columns[name] = ramp.DESIGN[name] * (1.0 + slope * (supply - 3.3) / 0.6)
    for name in biasline.CURRENTS:
        columns[f"{name}_reference"] = numpy.full(supply.size, reference.get(name, ramp.DESIGN[name]))
    return write_table(path, "v-sweep", supply, columns)


def test_line_spread(tmp_path, capsys):
    status, figures, err = run(biasline, capsys, line_file(tmp_path / "line.dat", {"clock": 0.02}))
    assert status == 0, err
    assert figures["spread_pct"] == pytest.approx(2.0, rel=1e-6)


@pytest.mark.parametrize("first, second", [(0.01, 0.03), (0.03, 0.01)])
def test_line_takes_the_largest(tmp_path, capsys, first, second):
    path = line_file(tmp_path / "line.dat", {"tail": first, "regulator": -second})
    status, figures, err = run(biasline, capsys, path)
    assert status == 0, err
    assert figures["spread_pct"] == pytest.approx(100 * max(first, second), rel=1e-6)


def test_line_dead_block(tmp_path, capsys):
    path = line_file(tmp_path / "line.dat", reference={"clock": 1e-12})
    status, figures, err = run(biasline, capsys, path)
    assert status == 1 and figures == {}
    assert "clock" in err


def test_line_missing_supply(tmp_path, capsys):
    path = line_file(tmp_path / "line.dat", supplies=(3.0, 3.25, 3.6))
    status, figures, err = run(biasline, capsys, path)
    assert status == 1 and figures == {}
    assert "3.3 V" in err


def test_line_missing_file(tmp_path, capsys):
    status, figures, err = run(biasline, capsys, tmp_path / "none.dat")
    assert status == 1 and figures == {}


def test_line_garbled_file(tmp_path, capsys):
    path = line_file(tmp_path / "line.dat")
    lines = path.read_text().splitlines()
    lines[2] = " ".join(lines[2].split()[:-1])
    path.write_text("\n".join(lines) + "\n")
    status, figures, err = run(biasline, capsys, path)
    assert status == 1 and figures == {}
    assert "fields" in err


# biastemp bench

def temperature_file(path, tail=(0.0, 0.0), low=-40.0, high=125.0, scale=1.0):
    """The tail deviates linearly to (cold, hot) percent at -40 and 125 C."""
    temperature = numpy.arange(low, high + 0.5, 1.0)
    cold, hot = tail
    deviation = numpy.where(temperature < 27.0, cold * (27.0 - temperature) / 67.0,
                            hot * (temperature - 27.0) / 98.0)
    columns = {"tail": scale * ramp.DESIGN["tail"] * (1.0 + deviation / 100.0)}
    return write_table(path, "temp-sweep", temperature, columns)


@pytest.mark.parametrize("tail, expected", [
    ((-4.0, 3.0), -4.0),
    ((-3.0, 4.0), 4.0),
    ((1.0, -2.5), -2.5),
    ((-2.5, 1.0), -2.5),
    ((4.9, 5.1), 5.1),
    ((5.1, 4.9), 5.1),
])
def test_temperature_worst_signed(tmp_path, capsys, tail, expected):
    path = temperature_file(tmp_path / "temp.dat", tail)
    status, figures, err = run(biastemp, capsys, path)
    assert status == 0, err
    assert figures["tail_dev_pct"] == pytest.approx(expected, abs=1e-6)


def test_temperature_short_sweep(tmp_path, capsys):
    status, figures, err = run(biastemp, capsys, temperature_file(tmp_path / "temp.dat", high=100.0))
    assert status == 1 and figures == {}
    assert "covers" in err


def test_temperature_dead_block(tmp_path, capsys):
    status, figures, err = run(biastemp, capsys, temperature_file(tmp_path / "temp.dat", scale=1e-6))
    assert status == 1 and figures == {}


def test_temperature_missing_file(tmp_path, capsys):
    status, figures, _ = run(biastemp, capsys, tmp_path / "none.dat")
    assert status == 1 and figures == {}


def test_temperature_garbled_file(tmp_path, capsys):
    path = temperature_file(tmp_path / "temp.dat")
    path.write_text(path.read_text().replace("temp-sweep", "time", 1))
    status, figures, err = run(biastemp, capsys, path)
    assert status == 1 and figures == {}
    assert "header" in err


# the shared reader

@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("time a\n0 1\n", "1 rows"),
    ("time a\n0 1\n1 nan\n", "finite"),
    ("time a\n1 1\n0 2\n", "rise strictly"),
    ("time a a\n0 1 1\n1 2 2\n", "repeats"),
])
def test_reader_refuses(tmp_path, text, message):
    path = tmp_path / "wave.dat"
    path.write_text(text)
    with pytest.raises(WaveError, match=message):
        read_table(path, "time", ["a"])


def test_reader_every_column(tmp_path):
    path = tmp_path / "wave.dat"
    path.write_text("time a b\n0 1 2\n1 3 4\n")
    scale, columns = read_table(path, "time", None)
    assert list(scale) == [0, 1]
    assert list(columns) == ["a", "b"]
    assert list(columns["b"]) == [2, 4]
