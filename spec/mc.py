import os
import sys

# run as a script from the project root, so the root goes on the path
if __package__ in (None, ""):
    sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from spec.frequency import record_frequency
from spec.osc import FigureError
from spec.waves import WaveError, print_figures, run_folder

DATA_FILE = "mc.dat"


def main(arguments):
    values, reasons = {}, {}
    try:
        folder = run_folder("mc", arguments)
        values["freq_mhz"] = 1e-6 * record_frequency(os.path.join(folder, DATA_FILE))[0]
    except WaveError as error:
        print(f"mc: {error}", file=sys.stderr)
        return 1
    except FigureError as error:
        reasons["freq_mhz"] = str(error)
    # A lacking figure is left out and the run still exits 0, as in osc.py.
    print_figures("mc", folder, values, reasons, digits=9)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
