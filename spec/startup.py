import os
import sys

import numpy

# run as a script from the project root, so the root goes on the path
if __package__ in (None, ""):
    sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from spec import osc
from spec.waves import WaveError, print_figures, read_table, run_folder

DATA_FILE = "startup.dat"
COLUMNS = ("clk", "outp", "outn", "vdd")
RUN = 40e-6
WINDOW = 20e-6
AMPLITUDE_LOW = 0.4
AMPLITUDE_HIGH = 0.8
# largest (max - min) / mean of the cycle amplitudes in the window
PEAK_SPREAD = 0.02
SETTLED_FRACTION = 0.9
# a cycle whose amplitude lies further than this fraction from amp_vpk is unsettled
SETTLED_BAND = 0.01
# the envelope's first peak is sought once it exceeds this fraction of amp_vpk
PEAK_FRACTION = 0.5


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


def band_settling_time(time, differential, crossings, settled, period):
    """End of the last cycle of clk whose amplitude lies more than SETTLED_BAND
    of the settled amplitude away from it, or whose period lies outside the
    period band of the window, so that a cycle in which clk stops counts as
    unsettled. The span before the first rising crossing counts as unsettled,
    so that with no unsettled cycle the time is that of the first crossing."""
    amplitudes = cycle_amplitudes(time, differential, crossings)
    periods = numpy.diff(crossings)
    regular = numpy.abs(periods - period) <= osc.PERIOD_BAND * period
    outside = numpy.abs(amplitudes - settled) > SETTLED_BAND * settled
    unsettled = numpy.nonzero(~regular | outside)[0]
    return float(crossings[unsettled[-1] + 1 if unsettled.size else 0])


def envelope(time, differential, period):
    """Start times and values of the envelope of DIFFERENTIAL: for a window of
    one PERIOD starting at each sample, holding its start but not its end, the
    largest |DIFFERENTIAL| in it, each local maximum of |DIFFERENTIAL| first
    refined by a parabola through it and its neighbours. Only windows that end
    within the record count. It needs no crossing of clk or of DIFFERENTIAL,
    so it follows the outputs while clk stops, and it does not depend on where
    the windows are laid."""
    magnitude = numpy.abs(differential)
    refined = magnitude.copy()
    middle = magnitude[1:-1]
    tops = 1 + numpy.nonzero((middle >= magnitude[:-2]) & (middle > magnitude[2:]))[0]
    for index in tops:
        refined[index] = vertex(time, magnitude, index)
    count = int(numpy.searchsorted(time, time[-1] - period, side="right"))
    stops = numpy.searchsorted(time, time[:count] + period, side="left")
    values = numpy.array([refined[start:stop].max() for start, stop in enumerate(stops)])
    return time[:count], values


def envelope_ratio(time, differential, period, settled):
    """Least envelope after its first peak over the settled amplitude SETTLED.
    The envelope is that of envelope() with windows of PERIOD. Its first peak
    is the first window, from the first whose value exceeds PEAK_FRACTION of
    SETTLED on, whose value is greater than that of the next window, and the
    least envelope is the least value of the windows after it, to the end of
    the record."""
    starts, values = envelope(time, differential, period)
    above = numpy.nonzero(values > PEAK_FRACTION * settled)[0]
    if not above.size:
        raise osc.FigureError(f"the envelope of outp - outn never exceeds "
                              f"{PEAK_FRACTION:g} of amp_vpk, {PEAK_FRACTION * settled:.4g} V")
    falling = numpy.nonzero(values[above[0]:-1] > values[above[0] + 1:])[0]
    if not falling.size:
        raise osc.FigureError(f"the envelope of outp - outn does not fall after "
                              f"{starts[above[0]] * 1e6:.6g} us, so it has no first peak")
    peak = above[0] + int(falling[0])
    return float(values[peak + 1:].min() / settled)


def figures(time, columns):
    """Printed figures in order, the reasons for started = 0, and the reason
    for each figure that lacks a value."""
    if time[-1] < RUN * (1.0 - 1e-9):
        raise WaveError(f"the record ends at {time[-1] * 1e6:.6g} us, before {RUN * 1e6:g} us")
    differential = columns["outp"] - columns["outn"]
    crossings = osc.rising_crossings(time, columns["clk"], columns["vdd"])
    window = window_crossings(time, columns, crossings)
    faults = clock_faults(time, columns, window)
    if window.size < osc.CYCLES + 1:
        reason = "no amp_vpk, since clk does not cycle in the window"
        return {"started": 0}, faults, {"settle_us": reason, "envelope_min_ratio": reason}

    # amplitude in the window
    amplitudes = cycle_amplitudes(time, differential, window)
    settled = float(amplitudes.mean())
    if settled <= 0:
        reason = "no amp_vpk, since outp - outn does not swing in the window"
        return ({"started": 0}, faults + ["outp - outn does not swing in the window"],
                {"settle_us": reason, "envelope_min_ratio": reason})
    spread = float((amplitudes.max() - amplitudes.min()) / settled)
    faults += amplitude_faults(amplitudes, spread)
    values = {"started": 0 if faults else 1}
    reasons = {}
    period = float(numpy.median(numpy.diff(window)))
    if not faults:
        values["t90_us"] = 1e6 * settle_time(time, differential, crossings, settled, period)
    values["amp_vpk"] = settled
    values["peak_spread_pct"] = 100.0 * spread
    values["clk_swing_min_v"] = float(clock_swings(time, columns["clk"], window).min())
    if faults:
        reasons["settle_us"] = "the window is not settled, started = 0"
    else:
        values["settle_us"] = 1e6 * band_settling_time(time, differential, crossings,
                                                       settled, period)
    try:
        values["envelope_min_ratio"] = envelope_ratio(time, differential, period, settled)
    except osc.FigureError as error:
        reasons["envelope_min_ratio"] = str(error)
    return values, faults, reasons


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
        values, faults, reasons = figures(time, columns)
    except WaveError as error:
        print(f"startup: {path}: {error}", file=sys.stderr)
        return 1
    # A dead or unsettled oscillator prints started = 0 and exits 0, because
    # signoff voids every figure of a run whose post exits non-zero; a
    # figure without a value is left out, which fails its row.
    print_figures("startup", folder, values, reasons)
    for fault in faults:
        print(f"startup: {folder}: not started: {fault}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
