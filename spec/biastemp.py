import os
import sys

import numpy

# run as a script from the project root, so the root goes on the path
if __package__ in (None, ""):
    sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from spec.ramp import BAND, DESIGN
from spec.waves import post

# itail, which sets the tails of the oscillator
TAILS = ("tail",)
LOW = -40.0
HIGH = 125.0
REFERENCE = 27.0
DATA_FILE = "biastemp.dat"
# sweep ends may sit this far inside the wanted span, for rounding, in C
SPAN_TOLERANCE = 1e-3


class TemperatureError(ValueError):
    pass


def worst_deviation(temperature, columns):
    """Signed deviation, in percent, of the tail current and temperature that
    lie furthest from their tail's value at the reference temperature."""
    if temperature[0] > LOW + SPAN_TOLERANCE or temperature[-1] < HIGH - SPAN_TOLERANCE:
        raise TemperatureError(f"the sweep covers {temperature[0]:g} to {temperature[-1]:g} C,"
                               f" not {LOW:g} to {HIGH:g} C")
    span = (temperature >= LOW - SPAN_TOLERANCE) & (temperature <= HIGH + SPAN_TOLERANCE)
    worst = None
    for name in TAILS:
        at_reference = float(numpy.interp(REFERENCE, temperature, columns[name]))
        # a block that is not running has no meaningful deviation
        if abs(at_reference / DESIGN[name] - 1.0) > BAND:
            raise TemperatureError(f"{name} is {at_reference:.3g} A at {REFERENCE:g} C, outside "
                                   f"{100 * BAND:g} % of its design {DESIGN[name]:.3g} A")
        deviation = 100.0 * (columns[name][span] / at_reference - 1.0)
        extreme = deviation[numpy.argmax(numpy.abs(deviation))]
        if worst is None or abs(extreme) > abs(worst):
            worst = float(extreme)
    return worst


def main(arguments):
    return post("biastemp", arguments, DATA_FILE, "temp-sweep", TAILS,
                lambda temperature, columns: [
                    ("tail_dev_pct", worst_deviation(temperature, columns))],
                (TemperatureError,))

if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
