import os
import sys

import numpy

# run as a script from the project root, so the root goes on the path
if __package__ in (None, ""):
    sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from spec import osc
from spec.waves import WaveError, read_table, run_folder

DATA_FILE = "startup.dat"
COLUMNS = ("clk", "outp", "outn", "vdd")
RUN = 60e-6
WINDOW = 20e-6
AMPLITUDE_LOW = 0.4
AMPLITUDE_HIGH = 0.8
# largest (max - min) / mean of the cycle amplitudes in the window
PEAK_SPREAD = 0.02
SETTLED_FRACTION = 0.9


# cycle amplitudes

def vertex(time, values, index):
    """Largest value of the parabola through the samples either side of INDEX,
    or the sample itself at the record's ends or where the three are not concave."""
    if index == 0 or index == time.size - 1:
        return float(values[index])
    before, here, after = time[index - 1:index + 2]
    low, middle, high = values[index - 1:index + 2]
    first = (middle - low) / (here - before)
    second = (high - middle) / (after - here)
    curvature = (second - first) / (after - before)
    if curvature >= 0:
        return float(middle)
    top = 0.5 * (before + here) - first / (2.0 * curvature)
    top = min(max(top, before), after)
    return float(low + first * (top - before) + curvature * (top - before) * (top - here))


def cycle_amplitudes(time, differential, crossings):
    """Half the peak-to-peak of DIFFERENTIAL between each pair of neighbouring
    crossings, each extreme refined by a parabola through its three samples."""
    starts = numpy.searchsorted(time, crossings[:-1], side="right")
    stops = numpy.searchsorted(time, crossings[1:], side="left")
    negative = -differential
    amplitudes = []
    for start, stop, begin, end in zip(starts, stops, crossings[:-1], crossings[1:]):
        if stop <= start:
            # no sample inside the cycle, only its ends
            amplitudes.append(osc.half_swing(time, differential, begin, end))
            continue
        inside = differential[start:stop]
        highest = vertex(time, differential, start + int(numpy.argmax(inside)))
        lowest = -vertex(time, negative, start + int(numpy.argmin(inside)))
        amplitudes.append(0.5 * (highest - lowest))
    return numpy.array(amplitudes)


def clock_swings(time, clock, crossings):
    return numpy.array([numpy.ptp(osc.segment(time, clock, begin, end)[1])
                        for begin, end in zip(crossings[:-1], crossings[1:])])


# window

def window_crossings(time, columns, crossings):
    """Rising crossings of clk in the last WINDOW of the record."""
    start = time[-1] - WINDOW
    inside = time >= start
    low = numpy.nonzero(inside & (columns["vdd"] <= 0))[0]
    if low.size:
        raise WaveError(f"vdd is {columns['vdd'][low[0]]:.3g} V at "
                        f"{time[low[0]] * 1e6:.6g} us, in the last "
                        f"{WINDOW * 1e6:g} us")
    return crossings[crossings >= start]


def clock_faults(time, columns, window):
    """Why clk fails in the window, or an empty list. osc.check_clock counts
    the cycles of its messages out of 20, so the window is judged in groups of
    20, the last group overlapping the one before."""
    cycles = window.size - 1
    if cycles < osc.CYCLES:
        return [f"clk rises through vdd/2 {window.size} times in the last "
                f"{WINDOW * 1e6:g} us, at least {osc.CYCLES + 1} are needed"]
    for first in range(0, cycles, osc.CYCLES):
        first = min(first, cycles - osc.CYCLES)
        group = window[first:first + osc.CYCLES + 1]
        try:
            osc.check_clock(time, columns, group)
        except osc.FigureError as error:
            return [f"clk in the {osc.CYCLES} cycles from {group[0] * 1e6:.6g} us: {error}"]
    return []


def amplitude_faults(amplitudes, spread):
    faults = []
    for name, worst, passes in (
            ("least", amplitudes.min(), amplitudes.min() >= AMPLITUDE_LOW),
            ("greatest", amplitudes.max(), amplitudes.max() <= AMPLITUDE_HIGH)):
        if not passes:
            faults.append(f"the {name} cycle amplitude in the window is {worst:.4g} V, "
                          f"outside {AMPLITUDE_LOW:g} to {AMPLITUDE_HIGH:g} V")
    if not spread < PEAK_SPREAD:
        faults.append(f"the cycle amplitudes in the window vary by {100 * spread:.4g}%, "
                      f"not less than {100 * PEAK_SPREAD:g}%")
    return faults


# figures

def settle_time(time, differential, crossings, settled, period):
    """Start of the first cycle from which every later cycle reaches
    SETTLED_FRACTION of the settled amplitude. A cycle outside the period band
    of the window counts as unsettled, so that a long stretch before clk first
    toggles cannot pass for one large cycle."""
    amplitudes = cycle_amplitudes(time, differential, crossings)
    periods = numpy.diff(crossings)
    regular = numpy.abs(periods - period) <= osc.PERIOD_BAND * period
    unsettled = numpy.nonzero(~regular | (amplitudes < SETTLED_FRACTION * settled))[0]
    return float(crossings[unsettled[-1] + 1 if unsettled.size else 0])


def figures(time, columns):
    """Printed figures in order, and the reasons for started = 0 or a lacking figure."""
    if time[-1] < RUN * (1.0 - 1e-9):
        raise WaveError(f"the record ends at {time[-1] * 1e6:.6g} us, before {RUN * 1e6:g} us")
    differential = columns["outp"] - columns["outn"]
    crossings = osc.rising_crossings(time, columns["clk"], columns["vdd"])
    window = window_crossings(time, columns, crossings)
    faults = clock_faults(time, columns, window)
    if window.size < osc.CYCLES + 1:
        return {"started": 0}, faults

    # amplitude in the window
    amplitudes = cycle_amplitudes(time, differential, window)
    settled = float(amplitudes.mean())
    if settled <= 0:
        return {"started": 0}, faults + ["outp - outn does not swing in the window"]
    spread = float((amplitudes.max() - amplitudes.min()) / settled)
    faults += amplitude_faults(amplitudes, spread)
    values = {"started": 0 if faults else 1}
    if not faults:
        period = float(numpy.median(numpy.diff(window)))
        values["t90_us"] = 1e6 * settle_time(time, differential, crossings, settled, period)
    values["amp_vpk"] = settled
    values["peak_spread_pct"] = 100.0 * spread
    values["clk_swing_min_v"] = float(clock_swings(time, columns["clk"], window).min())
    return values, faults


# command line


def main(arguments):
    try:
        folder = run_folder("startup", arguments)
    except WaveError as error:
        print(f"startup: {error}", file=sys.stderr)
        return 2
    path = os.path.join(folder, DATA_FILE)
    try:
        time, columns = read_table(path, "time", COLUMNS)
        values, faults = figures(time, columns)
    except WaveError as error:
        print(f"startup: {path}: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    # A dead or unsettled oscillator prints started = 0 and exits 0, because
    # signoff voids every figure of a run whose post exits non-zero.
    for fault in faults:
        print(f"startup: {folder}: not started: {fault}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
