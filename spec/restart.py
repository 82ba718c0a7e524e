import os
import sys

import numpy

# run as a script from the project root, so the root goes on the path
if __package__ in (None, ""):
    sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from spec.ramp import BAND, DESIGN, in_band, settle_time
from spec.waves import WaveError, data_path, read_table

DATA_FILE = "restart.dat"
# xheld is held off from the operating point, xbrief stopped for a while
# from running; each column is OUTPUT_COPY, with the hold signal hold_COPY_v
COPIES = ("held", "brief")
OUTPUTS = ("tail", "clock", "regulator", "vbn", "cref")
# the record must run this long after each release
RECORD_AFTER = 20e-6


class RestartError(ValueError):
    pass


def column_names():
    return [f"{output}_{copy}" for copy in COPIES for output in OUTPUTS] + [
        f"hold_{copy}_v" for copy in COPIES]


def release_time(time, hold):
    """The time the hold signal falls through half its peak after the peak,
    linearly between the samples either side."""
    peak = int(numpy.argmax(hold))
    top = hold[peak]
    if top <= 0.0:
        raise RestartError(f"the hold signal peaks at {top:.3g} V, so the core is never held")
    half = top / 2.0
    fallen = numpy.nonzero(hold[peak:] < half)[0]
    if fallen.size == 0:
        raise RestartError("the hold signal never falls, so the core is never released")
    after = peak + fallen[0]
    before = after - 1
    fraction = (hold[before] - half) / (hold[before] - hold[after])
    return float(time[before] + fraction * (time[after] - time[before]))


def restart(time, columns, hold):
    """Time from the release until every output stays within BAND of its design
    value to the record's end, in s, or None when the last sample is out."""
    release = release_time(time, hold)
    if time[-1] < release + RECORD_AFTER * (1.0 - 1e-9):
        raise RestartError(f"the record ends {(time[-1] - release) * 1e6:.3g} us after the release,"
                           f" before {RECORD_AFTER * 1e6:.3g} us")
    before = time < release
    if not numpy.any(before):
        raise RestartError("the record holds no sample before the release")
    last_held = numpy.nonzero(before)[0][-1]
    held = {output: values[last_held:last_held + 1] for output, values in columns.items()}
    if bool(in_band(held)[0]):
        raise RestartError("every output lies within its band at the release, so the hold did not"
                           " stop the core")
    return settle_time(time, columns, release)


def figures(time, data):
    """The restart time of each copy, restart_held_us and restart_brief_us,
    and the later of the two, restart_us, in us; None when either copy is
    not back at the record's end."""
    result = {}
    for copy in COPIES:
        columns = {output: data[f"{output}_{copy}"] for output in OUTPUTS}
        try:
            seconds = restart(time, columns, data[f"hold_{copy}_v"])
        except RestartError as error:
            raise RestartError(f"copy {copy}: {error}") from None
        if seconds is None:
            return None
        result[f"restart_{copy}_us"] = seconds * 1e6
    result["restart_us"] = max(result.values())
    return result


def main(arguments):
    try:
        path = data_path(arguments, DATA_FILE, "restart.py")
    except WaveError as error:
        print(f"restart: {error}", file=sys.stderr)
        return 2
    try:
        time, data = read_table(path, "time", column_names())
        result = figures(time, data)
    except (WaveError, RestartError) as error:
        print(f"restart: {path}: {error}", file=sys.stderr)
        return 1
    if result is None:
        print(f"restart: {path}: an output is out of its band ({100 * BAND:g}% of"
              " its design value) at the record's end, so restart_us has no value",
              file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
