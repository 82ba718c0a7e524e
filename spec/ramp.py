import os
import sys

import numpy

# run as a script from the project root, so the root goes on the path
if __package__ in (None, ""):
    sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from spec.waves import WaveError, data_path, read_table

# design value of each output of bias_gen, currents in A and vbn and cref in V
DESIGN = {
    "tail": 3e-6,
    "clock": 1.5e-6,
    "regulator": 3e-6,
    "vbn": 1.19,
    "cref": 1.44,
}
RAMPS = ("fast", "slow")
DATA_FILE = "ramp.dat"
BAND = 0.30
SETTLE = 50e-6
HOLD = 20e-6
# the ramp ends where the supply first comes within this fraction of its final value
SUPPLY_TOLERANCE = 1e-6
MINIMUM_SUPPLY = 1.0


class RampError(ValueError):
    pass


def column_names():
    return [f"{output}_{ramp}" for ramp in RAMPS for output in DESIGN] + [
        f"vdd_{ramp}" for ramp in RAMPS]


def ramp_end(time, supply):
    final = supply[-1]
    if final < MINIMUM_SUPPLY:
        raise RampError(f"the supply ends at {final:.3g} V, under {MINIMUM_SUPPLY:g} V")
    reached = numpy.nonzero(supply >= final * (1.0 - SUPPLY_TOLERANCE))[0]
    return float(time[reached[0]])


def in_band(columns):
    """True where every output lies within the band around its design value."""
    inside = True
    for output, design in DESIGN.items():
        values = numpy.asarray(columns[output], dtype=float)
        inside = inside & (numpy.abs(values / design - 1.0) <= BAND)
    return inside


def at(time, columns, when):
    return {output: numpy.interp(when, time, values) for output, values in columns.items()}


def started(time, columns, end):
    """1 when every output stays in the band from SETTLE to SETTLE + HOLD after the ramp."""
    first = end + SETTLE
    last = first + HOLD
    if time[-1] < last * (1.0 - 1e-9):
        raise RampError(f"the record ends at {time[-1] * 1e6:.3g} us, before "
                        f"{last * 1e6:.3g} us")
    window = (time >= first) & (time <= last)
    inside = in_band({output: values[window] for output, values in columns.items()})
    edges = [in_band(at(time, columns, when)) for when in (first, last)]
    return int(bool(numpy.all(inside) and all(edges)))


def settle_time(time, columns, end):
    """Time after the ramp's end from which every output stays in the band to the
    record's end, in s, or None when the last sample is out of the band."""
    after = time >= end
    inside = in_band(columns)
    outside = numpy.nonzero(after & ~inside)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == time.size - 1:
        return None
    # each output that is out at the last bad sample crosses into the band
    # before the next one, linearly
    crossing = time[last]
    for output, design in DESIGN.items():
        values = columns[output]
        low, high = design * (1.0 - BAND), design * (1.0 + BAND)
        before, after_value = values[last], values[last + 1]
        if low <= before <= high:
            continue
        edge = low if before < low else high
        fraction = (edge - before) / (after_value - before)
        crossing = max(crossing, time[last] + fraction * (time[last + 1] - time[last]))
    return max(0.0, crossing - end)


def figures(time, data):
    result = {"started": 1, "t_start_us": 0.0}
    for ramp in RAMPS:
        columns = {output: data[f"{output}_{ramp}"] for output in DESIGN}
        end = ramp_end(time, data[f"vdd_{ramp}"])
        result["started"] = min(result["started"], started(time, columns, end))
        settle = settle_time(time, columns, end)
        if settle is None or result["t_start_us"] is None:
            result["t_start_us"] = None
        else:
            result["t_start_us"] = max(result["t_start_us"], settle * 1e6)
    return result


def main(arguments):
    try:
        path = data_path(arguments, DATA_FILE, "ramp.py")
    except WaveError as error:
        print(f"ramp: {error}", file=sys.stderr)
        return 2
    try:
        time, data = read_table(path, "time", column_names())
        result = figures(time, data)
    except (WaveError, RampError) as error:
        print(f"ramp: {path}: {error}", file=sys.stderr)
        return 1
    print(f"started = {result['started']}")
    if result["t_start_us"] is None:
        print(f"ramp: {path}: an output is out of its band at the record's end,"
              " so t_start_us has no value", file=sys.stderr)
        # A block that did not start already fails on started = 0. The exit
        # stays 0 then, because signoff voids every figure of a run whose post
        # exits non-zero, and the fault no_startup would read as an error.
        return 0 if result["started"] == 0 else 1
    print(f"t_start_us = {result['t_start_us']:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
