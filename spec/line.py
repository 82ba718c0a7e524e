import os
import sys

# run as a script from the project root, so the root goes on the path
if __package__ in (None, ""):
    sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from spec.frequency import record_frequency
from spec.osc import FigureError
from spec.waves import WaveError, print_figures, run_folder

SUPPLIES = ("3.0", "3.3", "3.6")
LOW, NOMINAL, HIGH = SUPPLIES
# the record's final supply must equal the file's within this
SUPPLY_TOLERANCE = 1e-3


def figure_name(supply):
    return f"freq_mhz_{supply.replace('.', 'v')}"


def frequency_at(folder, supply):
    path = os.path.join(folder, f"line_{supply}.dat")
    frequency, level = record_frequency(path)
    if abs(level - float(supply)) > SUPPLY_TOLERANCE:
        raise WaveError(f"{path}: the supply ends at {level:.6g} V, not at {supply} V")
    return 1e-6 * frequency


def figures(folder):
    values, reasons = {}, {}
    for supply in SUPPLIES:
        try:
            values[figure_name(supply)] = frequency_at(folder, supply)
        except FigureError as error:
            reasons[figure_name(supply)] = f"at {supply} V, {error}"
    lacking = [figure_name(supply) for supply in SUPPLIES if figure_name(supply) not in values]
    if lacking:
        reasons["ppm_per_v"] = f"{lacking[0]} has no value"
    else:
        low, nominal, high = (values[figure_name(supply)] for supply in SUPPLIES)
        values["ppm_per_v"] = 1e6 * (high - low) / (nominal * (float(HIGH) - float(LOW)))
    return values, reasons


def main(arguments):
    try:
        folder = run_folder("line", arguments)
        values, reasons = figures(folder)
    except WaveError as error:
        print(f"line: {error}", file=sys.stderr)
        return 1
    # A lacking figure is left out and the run still exits 0, as in osc.py.
    print_figures("line", folder, values, reasons, digits=9)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
