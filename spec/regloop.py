import math
import os
import sys

import numpy

# run as a script from the project root, so the root goes on the path
if __package__ in (None, ""):
    sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from spec import osc, startup
from spec.waves import WaveError, print_figures, read_files, read_table, run_folder

DATA_FILE = "regloop.dat"
LOG_FILE = "run.log"
COLUMNS = ("clk", "outp", "outn", "vdd", "step")
# string 2 and both capacitors of the regulator, as the deck prints them
LOG_VALUES = ("string_kohm", "integrator_pf", "ripple_pf")
FIGURES = ("amp_vpk", "step_na", "rise_change_mv", "fall_change_mv", "change_ratio",
           "detector_ua_per_v", "overshoot_pct", "settle_us", "envelope_gain_khz",
           "envelope_pole_khz", "crossover_khz", "phase_margin_deg", "fit_rms_pct")
# cycles averaged for the level before the first edge and at the end of each edge
LEVEL_SPAN = 1e-6
LEAST_CYCLES = 4
# an edge has settled once its response stays within this fraction of its change
SETTLE_BAND = 0.1
# the fit's grid in rad/s: the loop's mid-band crossover G R and the envelope pole
FIT_LOW = 1e4
FIT_HIGH = 1e9
FIT_POINTS = 41
FIT_PASSES = 4


class FigureError(ValueError):
    pass


# log values

def read_values(path):
    """String 2 in ohm and the integrator and ripple capacitors in F, from
    the deck's log."""
    lines = osc.read_log(path)
    places = {name: [] for name in LOG_VALUES}
    for number, line in enumerate(lines, 1):
        match = osc.LOG_VALUE.fullmatch(line)
        if match and match[1] in places:
            places[match[1]].append((number, match[2]))
    values = {}
    for name, found in places.items():
        if len(found) != 1:
            raise WaveError(f"{len(found)} lines '{name} = NUMBER', one needed")
        number, text = found[0]
        try:
            value = float(text)
        except ValueError:
            raise WaveError(f"line {number}: {name} is '{text}', not a number") from None
        if not (math.isfinite(value) and value > 0):
            raise WaveError(f"line {number}: {name} is {text}, not a positive finite number")
        values[name] = value
    return (1e3 * values["string_kohm"], 1e-12 * values["integrator_pf"],
            1e-12 * values["ripple_pf"])


# edges and responses

def step_edges(time, step):
    """Size of the step in A and the times of its rising and falling edges,
    where it crosses half its size."""
    size = float(step.max())
    if not size > 0:
        raise FigureError("the step current never rises above 0")
    level = step - 0.5 * size
    if level[0] >= 0:
        raise FigureError("the step current is on at the start of the record")
    rising = numpy.nonzero((level[:-1] < 0) & (level[1:] >= 0))[0]
    falling = numpy.nonzero((level[:-1] >= 0) & (level[1:] < 0))[0]
    if rising.size != 1 or falling.size != 1 or falling[0] < rising[0]:
        raise FigureError(f"the step current rises {rising.size} and falls {falling.size} "
                          "times, once each in that order needed")
    edges = []
    for index in (rising[0], falling[0]):
        fraction = level[index] / (level[index] - level[index + 1])
        edges.append(float(time[index] + fraction * (time[index + 1] - time[index])))
    return size, edges


def level(middles, amplitudes, start, stop, what):
    """Mean and spread of the amplitudes of the cycles whose middles lie from
    START to STOP."""
    inside = (middles >= start) & (middles < stop)
    if inside.sum() < LEAST_CYCLES:
        raise FigureError(f"{inside.sum()} cycles of clk {what}, from {start * 1e6:.6g} to "
                          f"{stop * 1e6:.6g} us, at least {LEAST_CYCLES} needed")
    return float(amplitudes[inside].mean()), float(numpy.ptp(amplitudes[inside]))


def responses(time, columns):
    """Amplitude before the step, the step in A, and for each edge its time,
    its final change in V, the times after the edge of the cycles that follow
    it, their responses as fractions of the final change and the ends of
    those cycles after the edge."""
    size, edges = step_edges(time, columns["step"])
    crossings = osc.rising_crossings(time, columns["clk"], columns["vdd"])
    if crossings.size < 2:
        raise FigureError(f"clk rises through vdd/2 {crossings.size} times")
    amplitudes = startup.cycle_amplitudes(time, columns["outp"] - columns["outn"], crossings)
    middles = 0.5 * (crossings[:-1] + crossings[1:])
    before, _ = level(middles, amplitudes, edges[0] - LEVEL_SPAN, edges[0], "before the step")
    stops = (edges[1], time[-1])
    found = []
    start_level = before
    for name, edge, stop, sign in zip(("rising", "falling"), edges, stops, (1, -1)):
        final, spread = level(middles, amplitudes, stop - LEVEL_SPAN, stop,
                              f"at the end of the {name} edge")
        change = final - start_level
        if not sign * change > 0:
            raise FigureError(f"the {name} edge of the step changes the amplitude by "
                              f"{1e3 * change:+.4g} mV, against the step's sign")
        if spread > SETTLE_BAND * abs(change):
            raise FigureError(f"the {name} edge has not settled: its last "
                              f"{LEVEL_SPAN * 1e6:g} us spread over {100 * spread / abs(change):.3g}% "
                              f"of its change, more than {100 * SETTLE_BAND:g}%")
        inside = (middles > edge) & (middles < stop)
        found.append((edge, change, middles[inside] - edge,
                      (amplitudes[inside] - start_level) / change, crossings[1:][inside] - edge))
        start_level = final
    return before, size, found


def overshoot(response):
    return 100.0 * max(0.0, float(response.max()) - 1.0)


def settle_time(response, ends):
    """End of the last cycle whose response lies outside the band, after the edge."""
    outside = numpy.nonzero(numpy.abs(response - 1.0) > SETTLE_BAND)[0]
    return float(ends[outside[-1]]) if outside.size else 0.0


# loop model

def envelope_step(gain, pole, string, integrator, ripple, times):
    """Envelope after a current step into the integrator, as a fraction of its
    final change, for the loop G Z(s) / (s + pole): Z is the string in series
    with the integrator, both beside the ripple capacitor, and G the detector
    gain times the envelope gain."""
    matrix = numpy.array([
        [-1.0 / (string * ripple), 1.0 / (string * ripple), -1.0 / ripple],
        [1.0 / (string * integrator), -1.0 / (string * integrator), 0.0],
        [gain, 0.0, -pole]])
    drive = numpy.array([0.0, 1.0 / integrator, 0.0])
    final = -numpy.linalg.solve(matrix, drive)
    rates, vectors = numpy.linalg.eig(matrix)
    weights = numpy.linalg.solve(vectors, -final)
    state = (vectors[2] * weights) @ numpy.exp(numpy.outer(rates, times))
    return numpy.real(state) / final[2] + 1.0


def fit_loop(edges, string, integrator, ripple):
    """G and the pole of the loop that fit both edges' responses best, and the
    rms misfit as a fraction of the change. The grid of G R and the pole is
    narrowed around the best point on each pass."""
    times = numpy.concatenate([edge[2] for edge in edges])
    measured = numpy.concatenate([edge[3] for edge in edges])
    low_band = numpy.log10([FIT_LOW, FIT_LOW])
    high_band = numpy.log10([FIT_HIGH, FIT_HIGH])
    best = None
    for _ in range(FIT_PASSES):
        for crossing in numpy.logspace(low_band[0], high_band[0], FIT_POINTS):
            for pole in numpy.logspace(low_band[1], high_band[1], FIT_POINTS):
                model = envelope_step(crossing / string, pole, string, integrator, ripple, times)
                misfit = float(numpy.sqrt(numpy.mean((model - measured) ** 2)))
                if best is None or misfit < best[0]:
                    best = (misfit, crossing, pole)
        width = (high_band - low_band) / (FIT_POINTS - 1) * 2
        centre = numpy.log10([best[1], best[2]])
        low_band, high_band = centre - width, centre + width
    misfit, crossing, pole = best
    return crossing / string, pole, misfit


def loop_gain(omega, gain, pole, string, integrator, ripple):
    impedance = 1.0 / (1j * omega * ripple + 1.0 / (string + 1.0 / (1j * omega * integrator)))
    return gain * impedance / (1j * omega + pole)


def crossover(gain, pole, string, integrator, ripple):
    """Highest crossing of unity in rad/s, by bisection in log omega, and the
    phase margin in degrees."""
    omegas = numpy.logspace(2, 11, 901)
    above = numpy.abs(loop_gain(omegas, gain, pole, string, integrator, ripple)) > 1.0
    falls = numpy.nonzero(above[:-1] & ~above[1:])[0]
    if not falls.size:
        raise FigureError("the fitted loop does not cross unity between 1e2 and 1e11 rad/s")
    low, high = omegas[falls[-1]], omegas[falls[-1] + 1]
    for _ in range(60):
        middle = math.sqrt(low * high)
        if abs(loop_gain(middle, gain, pole, string, integrator, ripple)) > 1.0:
            low = middle
        else:
            high = middle
    value = loop_gain(low, gain, pole, string, integrator, ripple)
    return low, 180.0 + math.degrees(math.atan2(value.imag, value.real))


# figures

def figures(time, columns, logged):
    string, integrator, ripple = logged
    before, size, edges = responses(time, columns)
    rise, fall = edges[0][1], edges[1][1]
    detector = size / (0.5 * (rise - fall))
    gain, pole, misfit = fit_loop(edges, string, integrator, ripple)
    omega, margin = crossover(gain, pole, string, integrator, ripple)
    two_pi = 2.0 * math.pi
    return {
        "amp_vpk": before,
        "step_na": 1e9 * size,
        "rise_change_mv": 1e3 * rise,
        "fall_change_mv": 1e3 * fall,
        "change_ratio": -fall / rise,
        "detector_ua_per_v": 1e6 * detector,
        "overshoot_pct": max(overshoot(edge[3]) for edge in edges),
        "settle_us": 1e6 * max(settle_time(edge[3], edge[4]) for edge in edges),
        "envelope_gain_khz": gain / detector / two_pi / 1e3,
        "envelope_pole_khz": pole / two_pi / 1e3,
        "crossover_khz": omega / two_pi / 1e3,
        "phase_margin_deg": margin,
        "fit_rms_pct": 100.0 * misfit,
    }


# command line

def main(arguments):
    try:
        folder = run_folder("regloop", arguments)
    except WaveError as error:
        print(f"regloop: {error}", file=sys.stderr)
        return 2
    readers = ((LOG_FILE, read_values),
               (DATA_FILE, lambda path: read_table(path, "time", COLUMNS)))
    try:
        logged, (time, columns) = read_files(folder, readers)
        values = figures(time, columns, logged)
    except WaveError as error:
        print(f"regloop: {error}", file=sys.stderr)
        return 1
    except FigureError as error:
        print(f"regloop: {folder}: {error}", file=sys.stderr)
        return 1
    print_figures("regloop", folder, values, {})
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
