import os
import sys

# run as a script from the project root, so the root goes on the path
if __package__ in (None, ""):
    sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from spec.boxtc import BoxError, box_coefficient
from spec.frequency import analysis_temperatures, record_frequency
from spec.osc import FigureError
from spec.waves import WaveError, print_figures, run_folder

TEMPERATURES = (-20, 0, 27, 50, 85)
LOW, HIGH, REFERENCE = -20.0, 85.0, 27.0
LOG_FILE = "run.log"


def data_file(temperature):
    return f"tempco_{temperature}.dat"


def figure_name(temperature):
    return f"freq_mhz_{'m' if temperature < 0 else ''}{abs(temperature)}"


def check_temperatures(path):
    """The log must show one analysis at each temperature, in order, after
    the first, which signoff's .temp sets."""
    found = analysis_temperatures(path)[-len(TEMPERATURES):]
    if found != [float(temperature) for temperature in TEMPERATURES]:
        shown = ", ".join(f"{value:g}" for value in found) or "none"
        raise WaveError(f"{path}: the last analyses ran at {shown} C, not at "
                        f"{', '.join(str(value) for value in TEMPERATURES)} C")


def figures(folder):
    values, reasons = {}, {}
    for temperature in TEMPERATURES:
        name = figure_name(temperature)
        try:
            values[name] = 1e-6 * record_frequency(os.path.join(folder, data_file(temperature)))[0]
        except FigureError as error:
            reasons[name] = f"at {temperature} C, {error}"
    lacking = [name for name in map(figure_name, TEMPERATURES) if name not in values]
    if lacking:
        reasons["tc_ppm"] = f"{lacking[0]} has no value"
    else:
        try:
            values["tc_ppm"] = box_coefficient(
                TEMPERATURES, [values[figure_name(value)] for value in TEMPERATURES],
                LOW, HIGH, REFERENCE)
        except BoxError as error:
            reasons["tc_ppm"] = str(error)
    return values, reasons


def main(arguments):
    try:
        folder = run_folder("tempco", arguments)
        check_temperatures(os.path.join(folder, LOG_FILE))
        values, reasons = figures(folder)
    except WaveError as error:
        print(f"tempco: {error}", file=sys.stderr)
        return 1
    # A lacking figure is left out and the run still exits 0, as in osc.py.
    print_figures("tempco", folder, values, reasons, digits=9)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
