import numpy

# window edges may sit this far inside the samples, for rounding in sweeps
SPAN_TOLERANCE = 1e-3
MINIMUM_POINTS = 3


class BoxError(ValueError):
    pass


def _samples(temperature, value):
    temperature = numpy.asarray(temperature, dtype=float)
    value = numpy.asarray(value, dtype=float)
    if temperature.ndim != 1 or value.ndim != 1:
        raise BoxError("temperature and value must be one-dimensional")
    if temperature.size != value.size:
        raise BoxError(f"{temperature.size} temperatures but {value.size} values")
    if temperature.size < MINIMUM_POINTS:
        raise BoxError(f"too few points: {temperature.size}, at least {MINIMUM_POINTS} needed")
    if not numpy.all(numpy.isfinite(temperature)):
        raise BoxError("a temperature is not a finite number")
    if not numpy.all(numpy.isfinite(value)):
        raise BoxError("a value is not a finite number")
    if numpy.any(numpy.diff(temperature) <= 0):
        raise BoxError("temperatures do not rise strictly")
    return temperature, value


def value_at(temperature, value, reference):
    """Value at the reference temperature, linear between the two nearest samples."""
    temperature, value = _samples(temperature, value)
    if not temperature[0] - SPAN_TOLERANCE <= reference <= temperature[-1] + SPAN_TOLERANCE:
        raise BoxError(
            f"reference {reference:g} C lies outside the samples, "
            f"{temperature[0]:g} to {temperature[-1]:g} C")
    return float(numpy.interp(reference, temperature, value))


def box_coefficient(temperature, value, low, high, reference=27.0, max_step=None):
    """Box temperature coefficient in ppm/C.

    The coefficient is (max - min) / (value(reference) * (high - low)) * 1e6,
    where max and min are taken over the samples from low to high and
    value(reference) is interpolated linearly where the reference is not a
    sample. The samples must span low to high, and with max_step no two
    neighbours inside the window may lie further apart than max_step.
    """
    temperature, value = _samples(temperature, value)
    if not low < high:
        raise BoxError(f"window {low:g} to {high:g} C is empty")
    if not low <= reference <= high:
        raise BoxError(f"reference {reference:g} C lies outside the window {low:g} to {high:g} C")
    if temperature[0] > low + SPAN_TOLERANCE or temperature[-1] < high - SPAN_TOLERANCE:
        raise BoxError(
            f"samples span {temperature[0]:g} to {temperature[-1]:g} C, "
            f"not the window {low:g} to {high:g} C")
    inside = (temperature >= low - SPAN_TOLERANCE) & (temperature <= high + SPAN_TOLERANCE)
    window_temperature = temperature[inside]
    window_value = value[inside]
    if window_temperature.size < MINIMUM_POINTS:
        raise BoxError(
            f"too few points in the window: {window_temperature.size}, "
            f"at least {MINIMUM_POINTS} needed")
    if max_step is not None:
        steps = numpy.diff(window_temperature)
        widest = int(numpy.argmax(steps))
        if steps[widest] > max_step + SPAN_TOLERANCE:
            raise BoxError(
                f"too few points: {steps[widest]:g} C between {window_temperature[widest]:g} "
                f"and {window_temperature[widest + 1]:g} C, more than {max_step:g} C")
    nominal = value_at(temperature, value, reference)
    if nominal <= 0:
        raise BoxError(f"value at {reference:g} C is {nominal:g}, not positive")
    spread = float(numpy.max(window_value) - numpy.min(window_value))
    return spread / (nominal * (high - low)) * 1e6
