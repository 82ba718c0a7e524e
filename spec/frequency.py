import os
import re
import sys

# run as a script from the project root, so the root goes on the path
if __package__ in (None, ""):
    sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from spec import osc
from spec.waves import WaveError, read_table

COLUMNS = ("clk", "outp", "outn", "vdd")
ANALYSIS_TEMPERATURE = re.compile(r"Doing analysis at TEMP\s*=\s*(\S+)")


def record_frequency(path):
    """Frequency in Hz of the record of one run of the short form, counted on
    clk and timed on the outputs as osc's freq_mhz is. A damaged file raises
    WaveError, a record without a clean clock FigureError."""
    try:
        time, columns = read_table(path, "time", COLUMNS)
    except WaveError as error:
        raise WaveError(f"{path}: {error}") from None
    window = osc.clock_window(time, columns)
    return osc.clock_frequency(time, columns, window), float(columns["vdd"][-1])


def analysis_temperatures(path):
    """Temperature of each analysis in the order of the log, as ngspice states it."""
    temperatures = []
    try:
        lines = osc.read_log(path)
    except WaveError as error:
        raise WaveError(f"{path}: {error}") from None
    for line in lines:
        match = ANALYSIS_TEMPERATURE.search(line)
        if match:
            try:
                temperatures.append(float(match[1]))
            except ValueError:
                raise WaveError(f"{path}: '{line.strip()}' does not give a number") from None
    return temperatures


def run_folder(name, arguments):
    """The folder named on the command line, or the run's own from signoff."""
    if len(arguments) > 1:
        raise WaveError(f"usage: {name}.py [FOLDER]")
    if arguments:
        return arguments[0]
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise WaveError("no folder given and SIGNOFF_DIR is not set")
    return folder


def print_figures(name, folder, values, reasons):
    for figure, value in values.items():
        print(f"{figure} = {value:.9g}")
    for figure, reason in reasons.items():
        print(f"{name}: {folder}: {figure} has no value: {reason}", file=sys.stderr)
