import os
import sys

import numpy

# run as a script from the project root, so the root goes on the path
if __package__ in (None, ""):
    sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from spec.ramp import BAND, DESIGN
from spec.waves import post

CURRENTS = ("tail", "clock", "regulator")
SUPPLIES = (3.0, 3.3, 3.6)
DATA_FILE = "biasline.dat"
# a sweep point counts as a supply when it lies this close, in V
SUPPLY_TOLERANCE = 1e-3


class LineError(ValueError):
    pass


def column_names():
    return list(CURRENTS) + [f"{name}_reference" for name in CURRENTS]


def spread(supply, columns):
    """Largest change of an output current over the supplies, in percent of its
    value at the corner's own supply, which the deck writes as NAME_reference."""
    rows = []
    for wanted in SUPPLIES:
        match = numpy.nonzero(numpy.abs(supply - wanted) <= SUPPLY_TOLERANCE)[0]
        if match.size != 1:
            raise LineError(f"{match.size} sweep points at {wanted:g} V, one needed")
        rows.append(match[0])
    worst = None
    for name in CURRENTS:
        values = columns[name][rows]
        reference = columns[f"{name}_reference"]
        if numpy.ptp(reference) > 0:
            raise LineError(f"{name}_reference is not one value")
        reference = reference[0]
        # a block that is not running has no meaningful spread
        if abs(reference / DESIGN[name] - 1.0) > BAND:
            raise LineError(f"{name} is {reference:.3g} A at the corner's supply, outside "
                            f"{100 * BAND:g} % of its design {DESIGN[name]:.3g} A")
        change = 100.0 * (values.max() - values.min()) / abs(reference)
        worst = change if worst is None else max(worst, change)
    return worst


def main(arguments):
    return post("biasline", arguments, DATA_FILE, "v-sweep", column_names(),
                lambda supply, columns: [("spread_pct", spread(supply, columns))],
                (LineError,))

if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
