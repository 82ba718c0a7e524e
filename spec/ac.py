import numpy

SCALE = "frequency"
# the oscillator's frequency, in Hz
DESIGN_FREQUENCY = 6e6
# A sweep point within this fraction of 6 MHz is taken as 6 MHz. A sweep
# that ends at 6 MHz may end a rounding step away from it, and wrdata writes
# nine digits.
POINT_TOLERANCE = 1e-6


class SweepError(ValueError):
    pass


def complex_column(columns, name):
    """The vector that the deck writes as the two real columns NAME_re and NAME_im."""
    return columns[f"{name}_re"] + 1j * columns[f"{name}_im"]


def complex_names(*names):
    return [f"{name}_{part}" for name in names for part in ("re", "im")]


def log_frequency(frequency):
    if frequency[0] <= 0:
        raise SweepError(f"the sweep starts at {frequency[0]:g} Hz, not above 0")
    return numpy.log(frequency)


def at_design_frequency(frequency, values):
    """VALUES at 6 MHz: at the sweep point there, or else linear in log
    frequency between the two sweep points on either side."""
    point = numpy.nonzero(numpy.abs(frequency / DESIGN_FREQUENCY - 1.0) <= POINT_TOLERANCE)[0]
    if point.size:
        return float(values[point[0]])
    if not frequency[0] < DESIGN_FREQUENCY < frequency[-1]:
        raise SweepError(f"the sweep covers {frequency[0] / 1e6:.7g} to "
                         f"{frequency[-1] / 1e6:.7g} MHz, not {DESIGN_FREQUENCY / 1e6:g} MHz")
    return float(numpy.interp(numpy.log(DESIGN_FREQUENCY), log_frequency(frequency), values))
