import pytest
from short_records import record, write_record

from spec import frequency, osc
from spec.waves import WaveError


def test_outputs_time_the_period(tmp_path):
    # clk edges scattered by 2 ns, as a 2 ns step leaves them
    path = write_record(tmp_path / "run.dat", 6.28e6, jitter=2e-9)
    value, supply = frequency.record_frequency(path)
    assert value == pytest.approx(6.28e6, rel=1e-6)
    assert supply == pytest.approx(3.3)


def test_clock_alone_is_scattered():
    time, columns = record(6.28e6, jitter=2e-9)
    window = osc.clock_window(time, columns)
    from_clock = osc.CYCLES / (window[-1] - window[0])
    assert abs(from_clock / 6.28e6 - 1) > 1e-5


def test_flat_outputs_give_no_frequency():
    time, columns = record(6.28e6)
    columns["outp"] = columns["outn"].copy()
    window = osc.clock_window(time, columns)
    with pytest.raises(osc.FigureError, match="rises through 0 0 times"):
        osc.clock_frequency(time, columns, window)


@pytest.mark.parametrize("high, passes", [(0.91, True), (0.89, False)])
def test_clock_rail_band(tmp_path, high, passes):
    path = write_record(tmp_path / "run.dat", 6.28e6, high=high)
    if passes:
        assert frequency.record_frequency(path)[0] == pytest.approx(6.28e6, rel=1e-6)
    else:
        with pytest.raises(osc.FigureError, match="away from vdd"):
            frequency.record_frequency(path)


def test_damaged_record_names_the_file(tmp_path):
    with pytest.raises(WaveError, match="run.dat: no such file"):
        frequency.record_frequency(tmp_path / "run.dat")


def test_log_temperatures(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
                    "Doing analysis at TEMP = -20.000000 and TNOM = 27.000000\n")
    assert frequency.analysis_temperatures(path) == [27.0, -20.0]
    path.write_text("Doing analysis at TEMP = x27 and TNOM = 27.000000\n")
    with pytest.raises(WaveError, match="does not give a number"):
        frequency.analysis_temperatures(path)
