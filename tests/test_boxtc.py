import math

import numpy
import pytest

from spec.boxtc import SPAN_TOLERANCE, BoxError, box_coefficient, value_at

LOW = -40.0
HIGH = 125.0


def grid(step=5.0, low=LOW, high=HIGH, extra=(27.0,)):
    count = int(round((high - low) / step))
    points = {low + step * index for index in range(count + 1)} | set(extra)
    return numpy.array(sorted(points))


# known answers

@pytest.mark.parametrize("slope", [150e-6, -150e-6, 3100e-6, -950e-6])
def test_linear(slope):
    temperature = grid()
    value = 900.0 * (1 + slope * (temperature - 27))
    assert box_coefficient(temperature, value, LOW, HIGH) == pytest.approx(abs(slope) * 1e6, rel=1e-9)


@pytest.mark.parametrize("curvature", [0.4e-6, -0.4e-6])
def test_parabolic(curvature):
    temperature = grid()
    value = 900.0 * (1 + curvature * (temperature - 27) ** 2)
    expected = abs(curvature) * 98 ** 2 / 165 * 1e6
    assert box_coefficient(temperature, value, LOW, HIGH) == pytest.approx(expected, rel=1e-9)


def test_parabola_with_slope():
    # vertex at 77 C, max at -40 C
    temperature = grid(step=1.0)
    value = 1000.0 * (1 - 100e-6 * (temperature - 27) + 1e-6 * (temperature - 27) ** 2)
    high = 1000.0 * (1 + 100e-6 * 67 + 1e-6 * 67 ** 2)
    low = 1000.0 * (1 - 100e-6 * 50 + 1e-6 * 50 ** 2)
    expected = (high - low) / (1000.0 * 165) * 1e6
    assert box_coefficient(temperature, value, LOW, HIGH) == pytest.approx(expected, rel=1e-9)


def test_reference_interpolated():
    temperature = grid(extra=())
    assert 27.0 not in temperature
    value = 900.0 * (1 + 200e-6 * (temperature - 27))
    assert value_at(temperature, value, 27.0) == pytest.approx(900.0, rel=1e-12)
    assert box_coefficient(temperature, value, LOW, HIGH) == pytest.approx(200.0, rel=1e-9)


def test_mean_is_not_the_reference():
    temperature = numpy.array([-40.0, 27.0, 125.0])
    value = numpy.array([100.0, 110.0, 130.0])
    assert box_coefficient(temperature, value, LOW, HIGH) == pytest.approx(30 / (110 * 165) * 1e6)


def test_other_window():
    temperature = numpy.array([-20.0, 0.0, 27.0, 50.0, 85.0])
    value = numpy.array([6.01, 6.00, 6.02, 5.99, 6.03])
    expected = (6.03 - 5.99) / (6.02 * 105) * 1e6
    assert box_coefficient(temperature, value, -20, 85) == pytest.approx(expected)


# worst-of picks, in both orders

@pytest.mark.parametrize("value", [
    [1.00, 1.03, 0.98, 1.01, 1.00],
    [1.00, 0.98, 1.03, 1.01, 1.00],
    [1.03, 1.00, 1.01, 1.00, 0.98],
    [0.98, 1.00, 1.01, 1.00, 1.03],
])
def test_extremes_in_any_order(value):
    temperature = numpy.array([-40.0, 0.0, 27.0, 80.0, 125.0])
    nominal = value[2]
    expected = 0.05 / (nominal * 165) * 1e6
    assert box_coefficient(temperature, value, LOW, HIGH) == pytest.approx(expected)


def test_samples_outside_window_ignored():
    temperature = numpy.array([-50.0, -40.0, 27.0, 125.0, 135.0])
    value = numpy.array([5.0, 1.0, 1.0, 1.1, 0.1])
    assert box_coefficient(temperature, value, LOW, HIGH) == pytest.approx(0.1 / 165 * 1e6)


# span of the window

def test_span_edges_exact():
    temperature = grid()
    value = numpy.ones_like(temperature)
    assert box_coefficient(temperature, value, LOW, HIGH) == 0.0


@pytest.mark.parametrize("edge", ["low", "high"])
def test_span_just_inside(edge):
    temperature = grid()
    if edge == "low":
        temperature[0] += 0.5 * SPAN_TOLERANCE
    else:
        temperature[-1] -= 0.5 * SPAN_TOLERANCE
    value = 1 + 1e-4 * temperature
    assert math.isfinite(box_coefficient(temperature, value, LOW, HIGH))


@pytest.mark.parametrize("edge", ["low", "high"])
def test_span_just_past(edge):
    temperature = grid()
    if edge == "low":
        temperature[0] += 2 * SPAN_TOLERANCE
    else:
        temperature[-1] -= 2 * SPAN_TOLERANCE
    value = 1 + 1e-4 * temperature
    with pytest.raises(BoxError, match="span"):
        box_coefficient(temperature, value, LOW, HIGH)


def test_span_short_by_five_degrees():
    temperature = grid(high=120.0)
    with pytest.raises(BoxError, match="span"):
        box_coefficient(temperature, numpy.ones_like(temperature), LOW, HIGH)


# step and number of points

def test_step_at_limit():
    temperature = grid(step=5.0)
    value = 1 + 1e-4 * temperature
    assert box_coefficient(temperature, value, LOW, HIGH, max_step=5.0) == pytest.approx(
        1e-4 * 165 / ((1 + 27e-4) * 165) * 1e6)


def test_step_just_inside_limit():
    temperature = grid(step=5.0)
    temperature[temperature == 0.0] = 0.5 * SPAN_TOLERANCE
    value = 1 + 1e-4 * temperature
    assert math.isfinite(box_coefficient(temperature, value, LOW, HIGH, max_step=5.0))


def test_step_just_past_limit():
    temperature = grid(step=5.0)
    temperature[temperature == 0.0] = 2 * SPAN_TOLERANCE
    value = 1 + 1e-4 * temperature
    with pytest.raises(BoxError, match="too few points"):
        box_coefficient(temperature, value, LOW, HIGH, max_step=5.0)


def test_three_points():
    temperature = numpy.array([-40.0, 27.0, 125.0])
    assert box_coefficient(temperature, [1.0, 1.0, 1.0], LOW, HIGH) == 0.0


def test_two_points():
    with pytest.raises(BoxError, match="too few points"):
        box_coefficient([-40.0, 125.0], [1.0, 1.1], LOW, HIGH, reference=-40.0)


def test_empty():
    with pytest.raises(BoxError, match="too few points"):
        box_coefficient([], [], LOW, HIGH)


# bad input

def test_lengths_differ():
    with pytest.raises(BoxError, match="temperatures but"):
        box_coefficient([-40.0, 27.0, 125.0], [1.0, 1.0], LOW, HIGH)


@pytest.mark.parametrize("bad", [math.nan, math.inf])
def test_value_not_finite(bad):
    with pytest.raises(BoxError, match="finite"):
        box_coefficient([-40.0, 27.0, 125.0], [1.0, bad, 1.0], LOW, HIGH)


def test_temperature_not_finite():
    with pytest.raises(BoxError, match="finite"):
        box_coefficient([-40.0, math.nan, 125.0], [1.0, 1.0, 1.0], LOW, HIGH)


@pytest.mark.parametrize("temperature", [[-40.0, 27.0, 27.0, 125.0], [-40.0, 80.0, 27.0, 125.0]])
def test_temperature_not_rising(temperature):
    with pytest.raises(BoxError, match="rise"):
        box_coefficient(temperature, [1.0, 1.0, 1.0, 1.0], LOW, HIGH)


def test_two_dimensional():
    with pytest.raises(BoxError, match="one-dimensional"):
        box_coefficient([[-40.0, 27.0, 125.0]], [[1.0, 1.0, 1.0]], LOW, HIGH)


@pytest.mark.parametrize("nominal", [0.0, -1.0])
def test_reference_value_not_positive(nominal):
    with pytest.raises(BoxError, match="not positive"):
        box_coefficient([-40.0, 27.0, 125.0], [1.0, nominal, 1.0], LOW, HIGH)


def test_reference_outside_window():
    with pytest.raises(BoxError, match="outside the window"):
        box_coefficient(grid(), numpy.ones(grid().size), LOW, HIGH, reference=130.0)


def test_empty_window():
    with pytest.raises(BoxError, match="empty"):
        box_coefficient(grid(), numpy.ones(grid().size), HIGH, LOW)


def test_value_at_outside_samples():
    with pytest.raises(BoxError, match="outside the samples"):
        value_at([0.0, 10.0, 20.0], [1.0, 1.0, 1.0], 27.0)
