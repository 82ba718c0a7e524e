import os
import sys

import numpy

# run as a script from the project root, so the root goes on the path
if __package__ in (None, ""):
    sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from spec.ac import SCALE, SweepError, at_design_frequency, complex_column, complex_names
from spec.waves import post

DATA_FILE = "ampphase.dat"


def figures(frequency, columns):
    """Phase in degrees and magnitude in uS of iout/vin at 6 MHz. Between sweep
    points the magnitude and the phase, unwrapped over the sweep, are each
    taken linearly in log frequency."""
    current = complex_column(columns, "iout")
    voltage = complex_column(columns, "vin")
    for name, values in (("vin", voltage), ("iout", current)):
        zero = numpy.nonzero(values == 0)[0]
        if zero.size:
            raise SweepError(f"{name} is zero at {frequency[zero[0]] / 1e6:.7g} MHz")
    ratio = current / voltage
    phase = at_design_frequency(frequency, numpy.degrees(numpy.unwrap(numpy.angle(ratio))))
    magnitude = at_design_frequency(frequency, numpy.abs(ratio))
    return [("phase_deg", (phase + 180.0) % 360.0 - 180.0), ("g_us", 1e6 * magnitude)]


def main(arguments):
    return post("ampphase", arguments, DATA_FILE, SCALE, complex_names("iout", "vin"),
                figures, (SweepError,), digits=6)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
