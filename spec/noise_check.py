import argparse
import math
import os
import sys

import numpy

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
# run as a script from the project root, so the root goes on the path
if __package__ in (None, ""):
    sys.path.insert(0, ROOT)

from spec import noise_hand, pnoise
from spec.waves import WaveError, read_files, read_table

RUN = os.path.join(ROOT, "build", "signoff", "wien", "spec", "pnoise", "tt")
NOISE_FILE = "amplifier.dat"
# Bench and hand must lie strictly within this factor of each other, so
# that a factor of two fails.
TOLERANCE = 2.0
# the deck's white + flicker / f against its own .noise sweep, up to the
# carrier's third harmonic
FIT_BAND = (1e3, 20e6)
FIT_TOLERANCE = 0.1
PENDING = os.path.join(ROOT, "signoff", "pending")
# a failing comparison listed on signoff/pending under this prefix and its
# key is a known miss, which is printed and does not fail the check
MISS = "miss:noise:"


class CheckError(RuntimeError):
    pass


def injected(logged):
    """Density per half that the deck gave each trnoise source in A^2/Hz,
    and the 1/f coefficient per half in A^2, from the amplitudes it printed.
    The source between the outputs carries half of each half's density."""
    sample = 1e-9 * logged["sample_ns"]

    def white(name):
        return 2 * logged[name] ** 2 * sample

    return {"white": 2 * white("amplifier_white_a"),
            "flicker": 2 * logged["amplifier_flicker_a"] ** 2 / math.pi,
            "drain": white("drain_white_a"), "parallel": white("parallel_white_a")}


def fit_error(frequency, density, logged):
    """Largest relative departure of the .noise sweep of the differential
    output current from the deck's two-part fit within FIT_BAND."""
    inside = (frequency >= FIT_BAND[0]) & (frequency <= FIT_BAND[1])
    if numpy.count_nonzero(inside) < 2:
        raise CheckError(f"the .noise sweep has {numpy.count_nonzero(inside)} points within "
                         f"{FIT_BAND[0]:g} to {FIT_BAND[1]:g} Hz")
    if numpy.any(density[inside] <= 0):
        raise CheckError("the .noise sweep holds a density that is not positive")
    model = 2 * (logged["white_a2_hz"] + logged["flicker_a2"] / frequency[inside])
    return float(numpy.max(numpy.abs(density[inside] / model - 1)))


def comparisons(logged, time, columns):
    """(what, hand, bench) of each term of equation (22) and of the total,
    as L at 100 kHz in dBc/Hz."""
    differential = columns["outp"] - columns["outn"]
    amplitude = pnoise.carrier(time, differential)
    try:
        half_period, deviation = pnoise.jitter(pnoise.crossings(time, differential))
        bench_total = pnoise.at_offset(*pnoise.phase_noise(half_period, deviation))
        values = pnoise.hand_values(logged, 1 / (2 * half_period))
        hand = noise_hand.output_noise(values, pnoise.OFFSET)
    except (pnoise.FigureError, ValueError) as error:
        raise CheckError(f"the transient gives no phase noise: {error}") from None
    sources = injected(logged)
    drain = 2 * noise_hand.sidebands(pnoise.OFFSET, values["frequency"], values["r"], "drain")
    parallel = 2 * noise_hand.sidebands(pnoise.OFFSET, values["frequency"], values["r"], "parallel")
    bench = {"white": sources["white"] * drain,
             "flicker": sources["flicker"] / pnoise.OFFSET * drain,
             "drain": sources["drain"] * drain,
             "parallel": sources["parallel"] * parallel}

    def level(density):
        return noise_hand.phase_noise(density, amplitude)

    return [
        ("white", "amplifier white, eq. (17) + (19) against the .noise density",
         level(hand["degeneration"] + hand["channel"]), level(bench["white"])),
        ("flicker", "amplifier flicker, .noise fit against the trnoise source",
         level(hand["flicker"]), level(bench["flicker"])),
        ("drain", "drain arms, 4kT/R against the trnoise sources",
         level(hand["drain"]), level(bench["drain"])),
        ("parallel", "parallel arms, 4kT/R against the trnoise sources",
         level(hand["parallel"]), level(bench["parallel"])),
        ("total", "total, eq. (22) against the transient", level(sum(hand.values())), bench_total),
    ]


def listed_misses(path):
    """Keys of the comparisons that signoff/pending lists as known misses."""
    try:
        with open(path, encoding="utf-8") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise CheckError(f"{path}: {error}") from None
    return {line.split()[0][len(MISS):] for line in lines if line.startswith(MISS)}


def judge(key, what, hand, bench, misses=frozenset()):
    """State of one comparison: pass, fail, or miss where a failing one is
    listed. trnoise draws new noise in every run, so a listed comparison
    near its limit may pass in one run, which is noted and not failed."""
    difference = bench - hand
    limit = 10 * math.log10(TOLERANCE)
    within = abs(difference) < limit
    state = "pass" if within else ("miss" if key in misses else "fail")
    note = ""
    if key in misses:
        note = f", listed as {MISS}{key}" if state == "miss" else f", though listed as {MISS}{key}"
    return state, (f"check-noise: {state}, {what} at 100 kHz, {hand:.2f} dBc/Hz by hand "
                   f"against {bench:.2f} from the bench, {difference:+.2f} dB "
                   f"(within {limit:.2f} dB){note}")


def read_run(folder):
    """The deck's printed values, the transient and the .noise sweep of a run."""
    readers = ((pnoise.LOG_FILE, pnoise.read_values),
               (pnoise.DATA_FILE, lambda path: read_table(path, "time", pnoise.COLUMNS)),
               (NOISE_FILE, lambda path: read_table(path, "frequency", ("density",))))
    try:
        logged, (time, columns), (frequency, sweep) = read_files(folder, readers)
    except WaveError as error:
        raise CheckError(f"{error}; run signoff on signoff/wien.toml first") from None
    return logged, time, columns, frequency, sweep["density"]


def main(arguments):
    parser = argparse.ArgumentParser(prog="spec/noise_check.py")
    parser.add_argument("--run", default=RUN, help="a pnoise run folder")
    parser.add_argument("--pending", default=PENDING, help="the list of known misses")
    options = parser.parse_args(arguments)
    try:
        misses = listed_misses(options.pending)
        logged, time, columns, frequency, density = read_run(options.run)
        worst = fit_error(frequency, density, logged)
        lines = [judge(*row, misses) for row in comparisons(logged, time, columns)]
    except CheckError as error:
        print(f"check-noise: {error}", file=sys.stderr)
        return 1
    fit = "pass" if worst <= FIT_TOLERANCE else "fail"
    lines.insert(0, (fit, f"check-noise: {fit}, white + flicker / f within {100 * worst:.1f}% "
                          f"of the .noise sweep from {FIT_BAND[0]:g} to {FIT_BAND[1]:g} Hz "
                          f"(within {100 * FIT_TOLERANCE:.0f}%)"))
    for _, line in lines:
        print(line)
    return 0 if all(state in ("pass", "miss") for state, _ in lines) else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
