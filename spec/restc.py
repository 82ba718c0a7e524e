import os
import sys

import numpy

# run as a script from the project root, so the root goes on the path
if __package__ in (None, ""):
    sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from spec.boxtc import BoxError, box_coefficient, value_at
from spec.waves import post

CELLS = ("2sq", "2p5sq", "3sq", "4sq")
RSIL_COUNTS = (0, 2, 4, 8)
SCALE = "temp-sweep"
DATA_FILE = "restc.dat"
LOW = -40.0
HIGH = 125.0
REFERENCE = 27.0
MAX_STEP = 5.0


class SweepError(ValueError):
    pass


def column_names():
    return [f"r_{cell}_rsil{count}" for cell in CELLS for count in RSIL_COUNTS]


def figures(temperature, columns):
    """Box coefficient of every string and the rsil share of each mixed string.

    The rsil share is 1 - R0/Rn at 27 C, with R0 the string of the same cell
    without rsil, since every string of a cell holds the same rppd units.
    """
    result = []
    for cell in CELLS:
        for count in RSIL_COUNTS:
            name = f"r_{cell}_rsil{count}"
            try:
                coefficient = box_coefficient(
                    temperature, columns[name], LOW, HIGH, REFERENCE, MAX_STEP)
            except BoxError as error:
                raise SweepError(f"{name}: {error}") from None
            result.append((f"tc_ppm_{cell}_rsil{count}", coefficient))
    for cell in CELLS:
        plain = value_at(temperature, columns[f"r_{cell}_rsil0"], REFERENCE)
        for count in RSIL_COUNTS[1:]:
            mixed = value_at(temperature, columns[f"r_{cell}_rsil{count}"], REFERENCE)
            result.append((f"rsil_pct_{cell}_rsil{count}", 100.0 * (1.0 - plain / mixed)))
    return result


def main(arguments):
    return post("restc", arguments, DATA_FILE, SCALE, column_names(), figures,
                (SweepError, BoxError), digits=6)

if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
