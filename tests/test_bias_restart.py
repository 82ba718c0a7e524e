import numpy
import pytest

from spec import ramp, restart

RELEASE = 2e-6
# the hold signal falls from 1 to 0 in 10 ns from RELEASE, so the post takes
# the release where it passes 0.5
SWITCH = RELEASE + 0.005e-6
STOP = 32e-6
# every output rises linearly from its held value to its design value within
# RISE of the release, unless a case reshapes it
RISE = 2e-6
HELD = 0.01


def times(extra=()):
    base = numpy.arange(0.0, STOP + 1e-12, 0.02e-6)
    return numpy.unique(numpy.round(numpy.concatenate([base, [RELEASE, RELEASE + 0.01e-6],
                                                       list(extra)]), 12))


def hold_signal(time):
    return numpy.interp(time, [0.0, RELEASE, RELEASE + 0.01e-6, STOP], [1.0, 1.0, 0.0, 0.0])


def write(path, time, columns):
    names = list(columns)
    with open(path, "w", encoding="ascii") as handle:
        handle.write(" ".join(["time"] + names) + "\n")
        for index in range(time.size):
            fields = [time[index]] + [columns[name][index] for name in names]
            handle.write(" ".join(f"{field:.9e}" for field in fields) + "\n")
    return path


def restart_file(path, rise=None, shapes=None, time=None, stop=None, hold=None):
    time = times() if time is None else time
    if stop is not None:
        time = time[time <= stop]
    rise = rise or {}
    shapes = shapes or {}
    columns = {}
    for output, design in ramp.DESIGN.items():
        fraction = numpy.clip((time - RELEASE) / rise.get(output, RISE), 0.0, 1.0)
        values = design * (HELD + (1.0 - HELD) * fraction)
        shape = shapes.get(output)
        columns[restart.COLUMNS[output]] = values if shape is None else shape(time, values)
    columns[restart.HOLD] = hold_signal(time) if hold is None else hold(time)
    return write(path, time, columns)


def run(capsys, path):
    status = restart.main([str(path)])
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return status, figures, captured.err


def test_restart_clean(tmp_path, capsys):
    status, figures, err = run(capsys, restart_file(tmp_path / "restart.dat"))
    assert status == 0, err
    # each output crosses 70 % of its design value (1 - BAND) at
    # (0.7 - HELD) / (1 - HELD) of its rise
    expected = RELEASE + (1.0 - ramp.BAND - HELD) / (1.0 - HELD) * RISE - SWITCH
    assert figures["restart_us"] == pytest.approx(expected * 1e6, rel=1e-3)


@pytest.mark.parametrize("rise, expected_output", [
    ({"tail": 9.9e-6, "vbn": 10.1e-6}, "vbn"),
    ({"tail": 10.1e-6, "vbn": 9.9e-6}, "tail"),
])
def test_restart_takes_the_last_output(tmp_path, capsys, rise, expected_output):
    status, figures, err = run(capsys, restart_file(tmp_path / "restart.dat", rise=rise))
    assert status == 0, err
    slowest = rise[expected_output]
    expected = RELEASE + (1.0 - ramp.BAND - HELD) / (1.0 - HELD) * slowest - SWITCH
    assert figures["restart_us"] == pytest.approx(expected * 1e6, rel=1e-3)


@pytest.mark.parametrize("output", list(ramp.DESIGN))
def test_restart_every_output_counts(tmp_path, capsys, output):
    status, figures, err = run(capsys, restart_file(tmp_path / "restart.dat",
                                                    rise={output: 8e-6}))
    assert status == 0, err
    expected = RELEASE + (1.0 - ramp.BAND - HELD) / (1.0 - HELD) * 8e-6 - SWITCH
    assert figures["restart_us"] == pytest.approx(expected * 1e6, rel=1e-3)


@pytest.mark.parametrize("rise", [10e-6 / 0.7 * 0.99, 10e-6 / 0.7 * 1.01])
def test_restart_either_side_of_10_us(tmp_path, capsys, rise):
    # HELD = 0 here, so the band is entered at 0.7 of the rise
    def shape(time, values):
        return ramp.DESIGN["clock"] * numpy.clip((time - RELEASE) / rise, 0.0, 1.0)
    path = restart_file(tmp_path / "restart.dat", shapes={"clock": shape},
                        time=times([RELEASE + 0.7 * rise]))
    status, figures, err = run(capsys, path)
    assert status == 0, err
    assert figures["restart_us"] == pytest.approx((RELEASE + 0.7 * rise - SWITCH) * 1e6, abs=0.011)
    assert (figures["restart_us"] <= 10.0) == (rise < 10e-6 / 0.7)


def test_restart_band_edges(tmp_path, capsys):
    # an output that settles 29 % low counts as back, one 31 % low does not
    def low(factor):
        def shape(time, values):
            return numpy.where(time > RELEASE + RISE, values * factor, values)
        return shape
    status, figures, err = run(capsys, restart_file(tmp_path / "a.dat", shapes={"cref": low(0.71)}))
    assert status == 0, err
    status, figures, err = run(capsys, restart_file(tmp_path / "b.dat", shapes={"cref": low(0.69)}))
    assert status == 1 and figures == {}
    assert "record's end" in err


def test_restart_drops_out_again(tmp_path, capsys):
    # back at first, out again from 25 us on, then back from 26 us
    def shape(time, values):
        return numpy.where((time >= 25e-6) & (time < 26e-6), values * 0.5, values)
    status, figures, err = run(capsys, restart_file(tmp_path / "restart.dat",
                                                    shapes={"regulator": shape}))
    assert status == 0, err
    assert figures["restart_us"] == pytest.approx((26e-6 - SWITCH) * 1e6, abs=0.021)


def test_restart_never_back(tmp_path, capsys):
    def dead(time, values):
        return values * 0.0 + ramp.DESIGN["tail"] * HELD
    status, figures, err = run(capsys, restart_file(tmp_path / "restart.dat", shapes={"tail": dead}))
    assert status == 1 and figures == {}
    assert "restart_us has no value" in err


def test_restart_hold_that_did_not_hold(tmp_path, capsys):
    # every output already at its design value while held
    def running(time, values):
        return numpy.full(time.size, values[-1])
    shapes = {output: running for output in ramp.DESIGN}
    status, figures, err = run(capsys, restart_file(tmp_path / "restart.dat", shapes=shapes))
    assert status == 1 and figures == {}
    assert "did not stop the core" in err


def test_restart_no_release(tmp_path, capsys):
    path = restart_file(tmp_path / "restart.dat", hold=lambda time: numpy.ones(time.size))
    status, figures, err = run(capsys, path)
    assert status == 1 and figures == {}
    assert "never released" in err


def test_restart_no_hold(tmp_path, capsys):
    path = restart_file(tmp_path / "restart.dat", hold=lambda time: numpy.zeros(time.size))
    status, figures, err = run(capsys, path)
    assert status == 1 and figures == {}
    assert "never held" in err


def test_restart_record_too_short(tmp_path, capsys):
    path = restart_file(tmp_path / "restart.dat", stop=RELEASE + restart.RECORD_AFTER - 1e-6)
    status, figures, err = run(capsys, path)
    assert status == 1 and figures == {}
    assert "before" in err


def test_restart_missing_file(tmp_path, capsys):
    status, figures, err = run(capsys, tmp_path / "none.dat")
    assert status == 1 and figures == {}
    assert "no such file" in err


def test_restart_empty_file(tmp_path, capsys):
    path = tmp_path / "restart.dat"
    path.write_text("")
    status, figures, err = run(capsys, path)
    assert status == 1 and figures == {}
    assert "empty" in err


def test_restart_garbled_file(tmp_path, capsys):
    path = restart_file(tmp_path / "restart.dat")
    lines = path.read_text().splitlines()
    lines[50] = lines[50].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    status, figures, err = run(capsys, path)
    assert status == 1 and figures == {}
    assert "not a number" in err


def test_restart_missing_column(tmp_path, capsys):
    path = restart_file(tmp_path / "restart.dat")
    lines = path.read_text().splitlines()
    lines[0] = lines[0].replace("hold_v", "hold_x")
    path.write_text("\n".join(lines) + "\n")
    status, figures, err = run(capsys, path)
    assert status == 1 and figures == {}
    assert "lacks hold_v" in err


def test_restart_no_signoff_dir(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert restart.main([]) == 2
