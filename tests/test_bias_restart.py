import numpy
import pytest

from spec import ramp, restart

STOP = 37e-6
# xheld is released at 2 us; xbrief is stopped at 2 us and released at 7 us.
# Each hold signal falls from 1 to 0 in 10 ns from its release time, and the
# post takes the release where it passes 0.5.
RELEASE = {"held": 2e-6, "brief": 7e-6}
SWITCH = {copy: time + 0.005e-6 for copy, time in RELEASE.items()}
# every output rises linearly from HELD of its design value to its design
# value within RISE of its copy's release, unless a case reshapes it
RISE = 2e-6
HELD = 0.01
# the band is entered at this fraction of a rise from HELD
ENTER = (1.0 - ramp.BAND - HELD) / (1.0 - HELD)


def times(extra=()):
    base = numpy.arange(0.0, STOP + 1e-12, 0.02e-6)
    edges = [time + offset for time in RELEASE.values() for offset in (0.0, 0.01e-6)]
    return numpy.unique(numpy.round(numpy.concatenate([base, edges, list(extra)]), 12))


def hold_signal(copy, time):
    release = RELEASE[copy]
    if copy == "held":
        return numpy.interp(time, [0.0, release, release + 0.01e-6, STOP], [1.0, 1.0, 0.0, 0.0])
    start = 2e-6
    return numpy.interp(time, [0.0, start, start + 0.01e-6, release, release + 0.01e-6, STOP],
                        [0.0, 0.0, 1.0, 1.0, 0.0, 0.0])


def output_shape(copy, time, design, rise):
    fraction = numpy.clip((time - RELEASE[copy]) / rise, 0.0, 1.0)
    values = design * (HELD + (1.0 - HELD) * fraction)
    if copy == "brief":
        # running before the stop
        values = numpy.where(time < 2e-6, design, values)
    return values


def write(path, time, columns):
    names = list(columns)
    with open(path, "w", encoding="ascii") as handle:
        handle.write(" ".join(["time"] + names) + "\n")
        for index in range(time.size):
            fields = [time[index]] + [columns[name][index] for name in names]
            handle.write(" ".join(f"{field:.9e}" for field in fields) + "\n")
    return path


def restart_file(path, rise=None, shapes=None, time=None, stop=None, holds=None):
    """rise and shapes are keyed by OUTPUT_COPY, holds by copy."""
    time = times() if time is None else time
    if stop is not None:
        time = time[time <= stop]
    rise = rise or {}
    shapes = shapes or {}
    holds = holds or {}
    columns = {}
    for copy in restart.COPIES:
        for output, design in ramp.DESIGN.items():
            name = f"{output}_{copy}"
            values = output_shape(copy, time, design, rise.get(name, RISE))
            shape = shapes.get(name)
            columns[name] = values if shape is None else shape(time, values)
        hold = holds.get(copy)
        columns[f"hold_{copy}_v"] = hold_signal(copy, time) if hold is None else hold(time)
    return write(path, time, columns)


def run(capsys, path):
    status = restart.main([str(path)])
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return status, figures, captured.err


def expected_us(copy, rise):
    return (RELEASE[copy] + ENTER * rise - SWITCH[copy]) * 1e6


def test_restart_clean(tmp_path, capsys):
    status, figures, err = run(capsys, restart_file(tmp_path / "restart.dat"))
    assert status == 0, err
    for copy in restart.COPIES:
        assert figures[f"restart_{copy}_us"] == pytest.approx(expected_us(copy, RISE), rel=1e-3)
    assert figures["restart_us"] == pytest.approx(expected_us("held", RISE), rel=1e-3)


@pytest.mark.parametrize("held, brief", [(3e-6, 5e-6), (5e-6, 3e-6)])
def test_restart_takes_the_later_copy(tmp_path, capsys, held, brief):
    rise = {"tail_held": held, "tail_brief": brief}
    status, figures, err = run(capsys, restart_file(tmp_path / "restart.dat", rise=rise))
    assert status == 0, err
    assert figures["restart_us"] == pytest.approx(
        max(expected_us("held", held), expected_us("brief", brief)), rel=1e-3)


@pytest.mark.parametrize("rise, slowest", [
    ({"tail_held": 9.9e-6, "vbn_held": 10.1e-6}, 10.1e-6),
    ({"tail_held": 10.1e-6, "vbn_held": 9.9e-6}, 10.1e-6),
])
def test_restart_takes_the_last_output(tmp_path, capsys, rise, slowest):
    status, figures, err = run(capsys, restart_file(tmp_path / "restart.dat", rise=rise))
    assert status == 0, err
    assert figures["restart_held_us"] == pytest.approx(expected_us("held", slowest), rel=1e-3)


@pytest.mark.parametrize("copy", restart.COPIES)
@pytest.mark.parametrize("output", list(ramp.DESIGN))
def test_restart_every_output_counts(tmp_path, capsys, output, copy):
    rise = {f"{output}_{copy}": 8e-6}
    status, figures, err = run(capsys, restart_file(tmp_path / "restart.dat", rise=rise))
    assert status == 0, err
    assert figures[f"restart_{copy}_us"] == pytest.approx(expected_us(copy, 8e-6), rel=1e-3)


@pytest.mark.parametrize("copy", restart.COPIES)
@pytest.mark.parametrize("factor, inside", [(0.99, True), (1.01, False)])
def test_restart_either_side_of_10_us(tmp_path, capsys, copy, factor, inside):
    # from 0, so the band is entered at 0.7 of the rise, which lands the
    # restart just inside or just past 10 us
    rise = (10e-6 + SWITCH[copy] - RELEASE[copy]) / 0.7 * factor

    def shape(time, values):
        result = ramp.DESIGN["clock"] * numpy.clip((time - RELEASE[copy]) / rise, 0.0, 1.0)
        return numpy.where(time < 2e-6, values, result)
    path = restart_file(tmp_path / "restart.dat", shapes={f"clock_{copy}": shape},
                        time=times([RELEASE[copy] + 0.7 * rise]))
    status, figures, err = run(capsys, path)
    assert status == 0, err
    value = figures["restart_us"]
    assert value == pytest.approx((RELEASE[copy] + 0.7 * rise - SWITCH[copy]) * 1e6, abs=0.011)
    assert (value <= 10.0) == inside


def test_restart_band_edges(tmp_path, capsys):
    # an output that settles 29 % low counts as back, one 31 % low does not
    def low(factor):
        def shape(time, values):
            return numpy.where(time > RELEASE["held"] + RISE, values * factor, values)
        return shape
    status, figures, err = run(capsys, restart_file(tmp_path / "a.dat",
                                                    shapes={"cref_held": low(0.71)}))
    assert status == 0, err
    status, figures, err = run(capsys, restart_file(tmp_path / "b.dat",
                                                    shapes={"cref_held": low(0.69)}))
    assert status == 1 and figures == {}
    assert "record's end" in err


def test_restart_drops_out_again(tmp_path, capsys):
    # back at first, out again from 25 us on, then back from 26 us
    def shape(time, values):
        return numpy.where((time >= 25e-6) & (time < 26e-6), values * 0.5, values)
    status, figures, err = run(capsys, restart_file(tmp_path / "restart.dat",
                                                    shapes={"regulator_brief": shape}))
    assert status == 0, err
    assert figures["restart_brief_us"] == pytest.approx((26e-6 - SWITCH["brief"]) * 1e6, abs=0.021)


@pytest.mark.parametrize("copy", restart.COPIES)
def test_restart_never_back(tmp_path, capsys, copy):
    def dead(time, values):
        return numpy.full(time.size, ramp.DESIGN["tail"] * HELD)
    status, figures, err = run(capsys, restart_file(tmp_path / "restart.dat",
                                                    shapes={f"tail_{copy}": dead}))
    assert status == 1 and figures == {}
    assert "restart_us has no value" in err


@pytest.mark.parametrize("copy", restart.COPIES)
def test_restart_hold_that_did_not_hold(tmp_path, capsys, copy):
    # every output of the copy at its design value throughout
    def running(time, values):
        return numpy.full(time.size, values[-1])
    shapes = {f"{output}_{copy}": running for output in ramp.DESIGN}
    status, figures, err = run(capsys, restart_file(tmp_path / "restart.dat", shapes=shapes))
    assert status == 1 and figures == {}
    assert f"copy {copy}" in err and "did not stop the core" in err


def test_restart_no_release(tmp_path, capsys):
    path = restart_file(tmp_path / "restart.dat", holds={"held": lambda time: numpy.ones(time.size)})
    status, figures, err = run(capsys, path)
    assert status == 1 and figures == {}
    assert "never released" in err


def test_restart_no_hold(tmp_path, capsys):
    path = restart_file(tmp_path / "restart.dat", holds={"brief": lambda time: numpy.zeros(time.size)})
    status, figures, err = run(capsys, path)
    assert status == 1 and figures == {}
    assert "never held" in err


def test_restart_record_too_short(tmp_path, capsys):
    path = restart_file(tmp_path / "restart.dat",
                        stop=RELEASE["brief"] + restart.RECORD_AFTER - 1e-6)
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
    lines[0] = lines[0].replace("hold_brief_v", "hold_brief_x")
    path.write_text("\n".join(lines) + "\n")
    status, figures, err = run(capsys, path)
    assert status == 1 and figures == {}
    assert "lacks hold_brief_v" in err


def test_restart_no_signoff_dir(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert restart.main([]) == 2
