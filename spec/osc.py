import math
import os
import re
import sys

import numpy

# run as a script from the project root, so the root goes on the path
if __package__ in (None, ""):
    sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from spec.waves import WaveError, print_figures, read_files, read_table, run_folder

DATA_FILE = "osc.dat"
LOG_FILE = "run.log"
COLUMNS = ("clk", "outp", "outn", "na", "nb", "sa", "sb", "vdd", "idd")
# series arm resistance, parallel arm resistance, series arm capacitance and
# the tail sink's saturation voltage, as the deck prints them
LOG_VALUES = ("rs_arm_kohm", "rp_arm_kohm", "cs_arm_ff", "sink_vdsat_v")
FIGURES = ("freq_mhz", "rc_dev_pct", "amp_vpk", "amp_drift_pct", "idd_ua",
           "ratio_peak_tail", "tail_vds_min_v", "tail_vdsat_v", "tail_margin_v")
CYCLES = 20
# clk must reach within this fraction of vdd of each rail in every cycle
RAIL_BAND = 0.1
# a cycle is missed where a period lies this far from the median of the window
PERIOD_BAND = 0.25
DROPPED_IC = re.compile(r"IC on non-existent node\s*-?\s*([^\s,]*)", re.IGNORECASE)
LOG_VALUE = re.compile(r"\s*(\w+)\s*=\s*(.*?)\s*")


class FigureError(ValueError):
    pass


# data files

def read_log(path):
    try:
        # ngspice echoes titles and paths, which may hold any byte; only the
        # value lines are parsed strictly
        with open(path, encoding="utf-8", errors="replace") as handle:
            lines = handle.read().splitlines()
    except FileNotFoundError:
        raise WaveError("no such file") from None
    except OSError as error:
        raise WaveError(f"unreadable: {error}") from None
    if not any(line.strip() for line in lines):
        raise WaveError("empty")
    return lines


def read_values(path):
    """Resistance of the series and parallel arms in ohm, capacitance of the
    series arm in F and the sink's saturation voltage in V, from the deck's
    log, which must show that ngspice kept every initial condition."""
    lines = read_log(path)

    # dropped initial conditions
    dropped = []
    for line in lines:
        match = DROPPED_IC.search(line)
        if match:
            dropped.append(match[1] or line.strip())
    if dropped:
        raise WaveError(f"ngspice ignored the initial condition on {', '.join(dropped)}, "
                        "so the run is void")

    # arm values
    places = {name: [] for name in LOG_VALUES}
    for number, line in enumerate(lines, 1):
        match = LOG_VALUE.fullmatch(line)
        if match and match[1] in places:
            places[match[1]].append((number, match[2]))
    values = {}
    for name, found in places.items():
        if not found:
            raise WaveError(f"no line '{name} = NUMBER'")
        if len(found) > 1:
            lines_found = ", ".join(str(number) for number, _ in found)
            raise WaveError(f"{name} is printed {len(found)} times, on lines {lines_found}")
        number, text = found[0]
        try:
            value = float(text)
        except ValueError:
            raise WaveError(f"line {number}: {name} is '{text}', not a number") from None
        if not (math.isfinite(value) and value > 0):
            raise WaveError(f"line {number}: {name} is {text}, not a positive finite number")
        values[name] = value
    return (1e3 * values["rs_arm_kohm"], 1e3 * values["rp_arm_kohm"], 1e-15 * values["cs_arm_ff"],
            values["sink_vdsat_v"])


# waveforms

def rising_crossings(time, clock, supply):
    """Times at which clk rises through vdd/2, each taken linearly between
    the samples on either side."""
    level = clock - 0.5 * supply
    before = numpy.nonzero((level[:-1] < 0) & (level[1:] >= 0))[0]
    fraction = level[before] / (level[before] - level[before + 1])
    return time[before] + fraction * (time[before + 1] - time[before])


def clock_window(time, columns):
    """The last CYCLES + 1 rising crossings of clk, which bound the window."""
    low = numpy.nonzero(columns["vdd"] <= 0)[0]
    if low.size:
        raise FigureError(f"vdd is {columns['vdd'][low[0]]:.3g} V at "
                          f"{time[low[0]] * 1e6:.6g} us, not above 0")
    crossings = rising_crossings(time, columns["clk"], columns["vdd"])
    if crossings.size < CYCLES + 1:
        raise FigureError(f"clk rises through vdd/2 {crossings.size} times, "
                          f"{CYCLES + 1} are needed for {CYCLES} cycles")
    return crossings[-(CYCLES + 1):]


def segment(time, values, start, stop):
    """Time and values from START to STOP, with the ends taken linearly."""
    inside = (time > start) & (time < stop)
    ends = numpy.interp([start, stop], time, values)
    return (numpy.concatenate(([start], time[inside], [stop])),
            numpy.concatenate(([ends[0]], values[inside], [ends[1]])))


def half_swing(time, values, start, stop):
    _, part = segment(time, values, start, stop)
    return 0.5 * float(part.max() - part.min())


def time_mean(time, values, start, stop):
    span, part = segment(time, values, start, stop)
    return float(numpy.sum(0.5 * (part[1:] + part[:-1]) * numpy.diff(span)) / (stop - start))


# figures

def check_clock(time, columns, window):
    """Refuse a window in which clk misses or splits a cycle, or stays out of
    the rail band of either rail in a cycle."""
    clock, supply = columns["clk"], columns["vdd"]
    periods = numpy.diff(window)
    median = float(numpy.median(periods))
    for cycle, period in enumerate(periods, 1):
        if abs(period - median) > PERIOD_BAND * median:
            raise FigureError(f"cycle {cycle} of {CYCLES} lasts {period * 1e9:.6g} ns against a "
                              f"median of {median * 1e9:.6g} ns, so a cycle is missed or split")
    for cycle, (start, stop) in enumerate(zip(window[:-1], window[1:]), 1):
        inside = (time > start) & (time < stop)
        missed = []
        if not numpy.any(clock[inside] <= RAIL_BAND * supply[inside]):
            missed.append("vss")
        if not numpy.any(clock[inside] >= (1.0 - RAIL_BAND) * supply[inside]):
            missed.append("vdd")
        if missed:
            raise FigureError(f"in cycle {cycle} of {CYCLES}, from {start * 1e6:.6g} us, clk stays "
                              f"more than {100 * RAIL_BAND:g}% of vdd away from "
                              f"{' and '.join(missed)}")


def output_frequency(time, columns, window):
    """Frequency in Hz of outp - outn from its rising zero crossings inside the
    window. clk jumps rail to rail within one time step of 2 ns, so its own
    crossings scatter by up to a step; the outputs cross zero slowly and time
    the period to about 1 ps."""
    differential = columns["outp"] - columns["outn"]
    before = numpy.nonzero((differential[:-1] < 0) & (differential[1:] >= 0))[0]
    fraction = differential[before] / (differential[before] - differential[before + 1])
    crossings = time[before] + fraction * (time[before + 1] - time[before])
    inside = crossings[(crossings >= window[0]) & (crossings <= window[-1])]
    if inside.size < CYCLES:
        raise FigureError(f"outp - outn rises through 0 {inside.size} times in the "
                          f"{CYCLES} cycles of clk, {CYCLES} are needed")
    return (inside.size - 1) / (inside[-1] - inside[0])


def clock_frequency(time, columns, window):
    """Frequency of the clock over the window in Hz: counted on clk, which must
    come within the rail band of both rails in every cycle and miss none,
    and timed on the outputs."""
    check_clock(time, columns, window)
    return output_frequency(time, columns, window)


def amplitude_drift(time, differential, window):
    first = half_swing(time, differential, window[0], window[1])
    last = half_swing(time, differential, window[-2], window[-1])
    if first + last <= 0:
        raise FigureError("outp - outn does not swing in the first or the last cycle")
    return 100.0 * (last - first) / (0.5 * (first + last))


def peak_over_tail(time, columns, window, output, node, resistance, capacitance):
    """Half the peak-to-peak over the mean, in the window, of the drain current
    of one half: its drain arm's current less its series arm's."""
    current = ((columns["vdd"] - columns[output]) / resistance
               - capacitance * numpy.gradient(columns[output] - columns[node], time))
    tail = time_mean(time, current, window[0], window[-1])
    if tail <= 0:
        raise FigureError(f"the mean current of the {output} half is {tail:.3g} A")
    return half_swing(time, current, window[0], window[-1]) / tail


def figures(time, columns, logged):
    """Value of each figure that can be computed, and the reason for each that can't."""
    resistance, parallel, capacitance, saturation = logged
    differential = columns["outp"] - columns["outn"]
    values, reasons = {}, {}

    def attempt(name, compute, *needs):
        lacking = [need for need in needs if need not in values]
        if lacking:
            reasons[name] = reasons[lacking[0]]
            return
        try:
            values[name] = compute()
        except FigureError as error:
            reasons[name] = str(error)

    attempt("window", lambda: clock_window(time, columns))
    window = values.get("window", time[[0, -1]])
    rc_frequency = 1.0 / (2.0 * math.pi * math.sqrt(resistance * parallel) * capacitance)
    attempt("freq_mhz", lambda: 1e-6 * clock_frequency(time, columns, window), "window")
    attempt("rc_dev_pct", lambda: 100.0 * (1e6 * values["freq_mhz"] / rc_frequency - 1.0),
            "freq_mhz")
    # without a window, the whole record, so that a dead oscillator shows its swing
    attempt("amp_vpk", lambda: half_swing(time, differential, window[0], window[-1]))
    attempt("amp_drift_pct", lambda: amplitude_drift(time, differential, window), "window")
    attempt("idd_ua", lambda: 1e6 * time_mean(time, columns["idd"], window[0], window[-1]),
            "window")
    attempt("ratio_peak_tail", lambda: max(
        peak_over_tail(time, columns, window, output, node, resistance, capacitance)
        for output, node in (("outp", "na"), ("outn", "nb"))), "window")
    attempt("tail_vds_min_v", lambda: min(
        float(segment(time, columns[name], window[0], window[-1])[1].min())
        for name in ("sa", "sb")), "window")
    attempt("tail_vdsat_v", lambda: saturation)
    attempt("tail_margin_v", lambda: values["tail_vds_min_v"] - values["tail_vdsat_v"],
            "tail_vds_min_v", "tail_vdsat_v")
    return ({name: values[name] for name in FIGURES if name in values},
            {name: reasons[name] for name in FIGURES if name in reasons})


# command line


def main(arguments):
    try:
        folder = run_folder("osc", arguments)
    except WaveError as error:
        print(f"osc: {error}", file=sys.stderr)
        return 2
    readers = ((LOG_FILE, read_values),
               (DATA_FILE, lambda path: read_table(path, "time", COLUMNS)))
    try:
        logged, (time, columns) = read_files(folder, readers)
    except WaveError as error:
        print(f"osc: {error}", file=sys.stderr)
        return 1
    values, reasons = figures(time, columns, logged)
    # A lacking figure is left out, which fails its row, and the run still
    # exits 0: signoff voids every figure of a run whose post exits non-zero,
    # and a dead oscillator must fail the amplitude row by its small value.
    print_figures("osc", folder, values, reasons)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
