import os
import sys

import numpy

# run as a script from the project root, so the root goes on the path
if __package__ in (None, ""):
    sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from spec.ac import SCALE, SweepError, complex_column, complex_names, log_frequency
from spec.waves import post

DATA_FILE = "loopgain.dat"


def falling_crossings(frequency, gain):
    """(frequency, |T|) at each place where T falls through the positive real
    axis going up in frequency, its unwrapped phase through 0 or any other
    multiple of 360 degrees.

    Between two sweep points the crossing and |T| there are taken linearly in
    log frequency. A phase of exactly such a multiple at a sweep point, with
    the phase above it before and below it after, is one crossing at that
    point; at the first or last point it is none, since the phase is not seen
    on both sides.
    """
    phase = numpy.unwrap(numpy.degrees(numpy.angle(gain)), period=360.0)
    position = log_frequency(frequency)
    magnitude = numpy.abs(gain)
    turns = range(int(numpy.floor(phase.min() / 360.0)), int(numpy.ceil(phase.max() / 360.0)) + 1)
    result = []
    for turn in turns:
        shifted = phase - 360.0 * turn
        signed = numpy.nonzero(shifted)[0]
        for before, after in zip(signed[:-1], signed[1:]):
            if not shifted[before] > 0 > shifted[after]:
                continue
            if after > before + 1:
                result.append((frequency[before + 1], magnitude[before + 1]))
                continue
            fraction = shifted[before] / (shifted[before] - shifted[after])
            result.append((
                numpy.exp(position[before] + fraction * (position[after] - position[before])),
                magnitude[before] + fraction * (magnitude[after] - magnitude[before])))
    return sorted(result)


def figures(frequency, columns):
    gain = complex_column(columns, "gain")
    zero = numpy.nonzero(gain == 0)[0]
    if zero.size:
        raise SweepError(f"the loop gain is zero at {frequency[zero[0]] / 1e6:.7g} MHz")
    crossings = falling_crossings(frequency, gain)
    if not crossings:
        raise SweepError(f"the phase does not fall through zero between "
                         f"{frequency[0] / 1e6:.7g} and {frequency[-1] / 1e6:.7g} MHz")
    if len(crossings) > 1:
        places = ", ".join(f"{where / 1e6:.5g}" for where, _ in crossings)
        raise SweepError(f"the phase falls through zero {len(crossings)} times, at "
                         f"{places} MHz, so the loop gain is undecided")
    where, magnitude = crossings[0]
    return [("gain", magnitude), ("freq_mhz", where / 1e6)]


def main(arguments):
    return post("loopgain", arguments, DATA_FILE, SCALE, complex_names("gain"),
                figures, (SweepError,), digits=6)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
