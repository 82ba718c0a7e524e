import re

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
