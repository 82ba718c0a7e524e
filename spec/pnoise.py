import math
import os
import re
import sys

import numpy

# run as a script from the project root, so the root goes on the path
if __package__ in (None, ""):
    sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from spec import noise_hand
from spec.waves import WaveError, print_figures, read_files, read_table, run_folder

DATA_FILE = "pnoise.dat"
LOG_FILE = "run.log"
COLUMNS = ("outp", "outn")
# what the deck prints, densities per half
LOG_VALUES = ("rs_arm_kohm", "rp_arm_kohm", "temp_k", "g_us", "gm_us", "gmb_us",
              "white_a2_hz", "flicker_a2", "sample_ns", "amplifier_white_a",
              "amplifier_flicker_a", "drain_white_a", "parallel_white_a")
FIGURES = ("pn_100k_dbc", "hand_100k_dbc", "freq_mhz", "amp_vpk", "jitter_ps")
OFFSET = 100e3
# Each bin of L(f) in the band is scaled to 100 kHz by the 1/f^2 law and
# the scaled bins are averaged. The band is wide because a record of 52 us
# gives bins of 19 kHz, and its 49 bins leave the figure a spread of about
# 0.6 dB.
BAND = (50e3, 1e6)
MINIMUM_BINS = 20
# a crossing is missed or doubled where a half period lies this far from the median
HALF_PERIOD_BAND = 0.25
LOG_VALUE = re.compile(r"\s*(\w+)\s*=\s*(.*?)\s*")


class FigureError(ValueError):
    pass


# data files

def read_values(path):
    """The values that the deck prints into its log, each once and each a
    positive finite number."""
    try:
        # ngspice echoes titles and paths, which may hold any byte, so only
        # the value lines are parsed strictly
        with open(path, encoding="utf-8", errors="replace") as handle:
            lines = handle.read().splitlines()
    except FileNotFoundError:
        raise WaveError("no such file") from None
    except OSError as error:
        raise WaveError(f"unreadable: {error}") from None
    if not any(line.strip() for line in lines):
        raise WaveError("empty")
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
    return values


def hand_values(logged, frequency):
    """The inputs of noise_hand.output_noise in SI units."""
    return {"gm": 1e-6 * logged["gm_us"], "gmb": 1e-6 * logged["gmb_us"],
            "g": 1e-6 * logged["g_us"], "r": 1e3 * logged["rs_arm_kohm"],
            "kelvin": logged["temp_k"], "flicker": logged["flicker_a2"],
            "frequency": frequency}


# crossings and jitter

def crossings(time, differential):
    """Times at which outp - outn crosses zero either way, each taken
    linearly between the samples on either side."""
    above = differential >= 0
    before = numpy.nonzero(above[:-1] != above[1:])[0]
    fraction = differential[before] / (differential[before] - differential[before + 1])
    return time[before] + fraction * (time[before + 1] - time[before])


def jitter(times):
    """Half period and the deviation of each crossing from a straight line
    fitted through all of them."""
    if times.size < 3:
        raise FigureError(f"outp - outn crosses zero {times.size} times")
    halves = numpy.diff(times)
    median = float(numpy.median(halves))
    far = numpy.nonzero(numpy.abs(halves - median) > HALF_PERIOD_BAND * median)[0]
    if far.size:
        raise FigureError(f"half period {far[0] + 1} lasts {halves[far[0]] * 1e9:.6g} ns against "
                          f"a median of {median * 1e9:.6g} ns, so a crossing is missed or doubled")
    index = numpy.arange(times.size)
    slope, start = numpy.polyfit(index, times, 1)
    return slope, times - (start + slope * index)


def phase_noise(half_period, deviation):
    """Offset frequencies and single-sideband L(f) in 1/Hz from the jitter.

    The phase is sampled at every crossing. Its first differences are nearly
    white for a random-walk phase, so their periodogram needs no window, and
    S_phi = S_diff / (4 sin^2(pi f T/2)). L = S_phi / 2.
    """
    phase = math.pi * deviation / half_period
    steps = numpy.diff(phase)
    steps = steps - steps.mean()
    count = steps.size
    spectrum = numpy.abs(numpy.fft.rfft(steps)) ** 2 * 2 * half_period / count
    frequency = numpy.arange(spectrum.size) / (count * half_period)
    frequency, spectrum = frequency[1:], spectrum[1:]
    return frequency, spectrum / (4 * numpy.sin(math.pi * frequency * half_period) ** 2) / 2


def at_offset(frequency, single_sideband):
    """L at OFFSET in dBc/Hz from the bins in BAND, each scaled by (f/OFFSET)^2."""
    inside = (frequency >= BAND[0]) & (frequency <= BAND[1])
    if numpy.count_nonzero(inside) < MINIMUM_BINS:
        raise FigureError(f"{numpy.count_nonzero(inside)} bins of {frequency[0] / 1e3:.4g} kHz "
                          f"lie within {BAND[0] / 1e3:g} to {BAND[1] / 1e3:g} kHz, "
                          f"{MINIMUM_BINS} are needed; the record is too short")
    scaled = single_sideband[inside] * (frequency[inside] / OFFSET) ** 2
    return 10 * math.log10(float(scaled.mean()))


# figures

def carrier(time, differential):
    """Peak of the carrier, sqrt(2) times the rms of outp - outn about its
    mean over the record. The peaks themselves would read high by the noise
    that rides on them."""
    span = time[-1] - time[0]
    mean = numpy.trapezoid(differential, time) / span
    return math.sqrt(2 * numpy.trapezoid((differential - mean) ** 2, time) / span)


def figures(time, columns, logged):
    """Value of each figure that can be computed, and the reason for each that can't."""
    differential = columns["outp"] - columns["outn"]
    values, reasons = {}, {}

    def attempt(name, compute, *needs):
        lacking = [need for need in needs if need not in values]
        if lacking:
            reasons[name] = reasons[lacking[0]]
            return
        try:
            values[name] = compute()
        except (FigureError, ValueError) as error:
            reasons[name] = str(error)

    attempt("amp_vpk", lambda: carrier(time, differential))
    attempt("fit", lambda: jitter(crossings(time, differential)))
    attempt("freq_mhz", lambda: 1e-6 / (2 * values["fit"][0]), "fit")
    attempt("jitter_ps", lambda: 1e12 * float(numpy.std(values["fit"][1])), "fit")
    attempt("pn_100k_dbc", lambda: at_offset(*phase_noise(*values["fit"])), "fit")
    attempt("hand_100k_dbc", lambda: noise_hand.estimate(
        hand_values(logged, 1e6 * values["freq_mhz"]), OFFSET, values["amp_vpk"])["total"],
        "freq_mhz", "amp_vpk")
    return ({name: values[name] for name in FIGURES if name in values},
            {name: reasons[name] for name in FIGURES if name in reasons})


# command line


def main(arguments):
    try:
        folder = run_folder("pnoise", arguments)
    except WaveError as error:
        print(f"pnoise: {error}", file=sys.stderr)
        return 2
    readers = ((LOG_FILE, read_values),
               (DATA_FILE, lambda path: read_table(path, "time", COLUMNS)))
    try:
        logged, (time, columns) = read_files(folder, readers)
    except WaveError as error:
        print(f"pnoise: {error}", file=sys.stderr)
        return 1
    values, reasons = figures(time, columns, logged)
    print_figures("pnoise", folder, values, reasons)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
