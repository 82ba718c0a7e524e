import argparse
import csv
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
VALUES = os.path.join(ROOT, "build", "signoff", "wien", "spec", "values.csv")
SIZING = ["tclsh", os.path.join(ROOT, "blocks", "wien", "sizing.tcl"), "--point", "tt,27"]
ROW = "startup_gain"
WHERE = "tt temp=27"
NETLIST = "schematic"
SIZING_LABEL = "GR/3 on"
# the hand figure against the loopgain bench, finding DR2
TOLERANCE = 0.05
# the regulator loop against the regloop bench, which make check-sizing runs
# at tt 27 C through signoff sim
REGLOOP = os.path.join(ROOT, "build", "signoff", "wien.sim.regloop", "spec", "regloop", "tt")
REGLOOP_DECK = "run.sp"
REGLOOP_FIGURES = "post.log"
REGLOOP_HEADER = "* run at tt, 3.3 V, 27 C"
# sizing label, bench figure, words, unit
LOOP_FIGURES = (
    ("detector gain, uA/V", "detector_ua_per_v", "detector gain", "uA/V"),
    ("integrator step, settling, us", "settle_us", "settling of the integrator step", "us"),
    ("crossover, kHz", "crossover_khz", "crossover", "kHz"),
)
# hand over bench, tight enough to catch a factor of two
LOOP_BAND = (0.7, 1.4)
PENDING = os.path.join(ROOT, "signoff", "pending")
# a failing loop comparison listed on signoff/pending as this prefix and its
# bench figure is a known miss, which is printed and does not fail the check
MISS = "miss:sizing:"
NUMBER = re.compile(r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?")


class CheckError(RuntimeError):
    pass


def sizing_value(text, label):
    """The value of the row LABEL in the table of one sizing point."""
    found = [line for line in text.splitlines() if line.startswith(label)]
    if len(found) != 1:
        raise CheckError(f"the sizing table has {len(found)} lines of '{label}', one needed")
    match = re.search(rf"\s({NUMBER.pattern})\s*$", found[0])
    if not match:
        raise CheckError(f"no value in the sizing line '{found[0].strip()}'")
    return float(match.group(1))


def sizing_gain(text):
    """GR/3 with the bridge fully on, from the table of one sizing point."""
    return sizing_value(text, SIZING_LABEL)


def read_text(path, what):
    try:
        with open(path, encoding="utf-8") as handle:
            return handle.read()
    except FileNotFoundError:
        raise CheckError(f"{path}: no such file; {what}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"{path}: unreadable: {error}") from None


def bench_loop(folder):
    """The regloop figures of LOOP_FIGURES from the post's output of one run,
    which must be the run at tt 27 C."""
    again = "run make check-sizing, which runs the regloop bench first"
    deck = read_text(os.path.join(folder, REGLOOP_DECK), again)
    first = deck.splitlines()[0].strip() if deck.strip() else ""
    if first != REGLOOP_HEADER:
        raise CheckError(f"{os.path.join(folder, REGLOOP_DECK)}: starts '{first}', "
                         f"not '{REGLOOP_HEADER}'")
    path = os.path.join(folder, REGLOOP_FIGURES)
    lines = read_text(path, again).splitlines()
    values = {}
    for _, name, _, _ in LOOP_FIGURES:
        found = [line.split("=", 1)[1].strip() for line in lines
                 if "=" in line and line.split("=", 1)[0].strip() == name]
        if len(found) != 1:
            raise CheckError(f"{path}: {len(found)} lines '{name} = NUMBER', one needed")
        if not NUMBER.fullmatch(found[0]) or not float(found[0]) > 0:
            raise CheckError(f"{path}: {name} is '{found[0]}', not a positive number")
        values[name] = float(found[0])
    return values


def compare_loop(hand, bench, words, unit, key="", misses=frozenset()):
    low, high = LOOP_BAND
    if hand <= 0:
        raise CheckError(f"the sizing's {words} {hand:g} {unit} is not positive")
    ratio = hand / bench
    within = low <= ratio <= high
    state = "pass" if within else ("miss" if key in misses else "fail")
    note = ""
    if key in misses:
        note = f", listed as {MISS}{key}" if state == "miss" else f", though listed as {MISS}{key}"
    return state, (f"check-sizing: {state}, {words} at tt 27 C {hand:.4g} {unit} by hand sizing "
                   f"against {bench:.4g} from regloop, {ratio:.3f} times "
                   f"(within {low:g} to {high:g}){note}")


def listed_misses(path):
    """Bench figures whose comparison signoff/pending lists as a known miss."""
    try:
        with open(path, encoding="utf-8") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise CheckError(f"{path}: {error}") from None
    return {line.split()[0][len(MISS):] for line in lines if line.startswith(MISS)}


def bench_gain(path):
    """loopgain.gain at tt, 27 C on the schematic, from signoff's values.csv."""
    try:
        with open(path, newline="", encoding="utf-8") as handle:
            rows = list(csv.DictReader(handle))
    except FileNotFoundError:
        raise CheckError(f"{path}: no such file; run signoff on signoff/wien.toml first") from None
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise CheckError(f"{path}: unreadable: {error}") from None
    if rows and not {"row", "where", "value", "netlist"} <= set(rows[0]):
        raise CheckError(f"{path}: the header lacks row, where, value or netlist")
    found = [row for row in rows
             if row["row"] == ROW and row["where"] == WHERE and row["netlist"] == NETLIST]
    if len(found) != 1:
        raise CheckError(f"{path}: {len(found)} values of {ROW} at {WHERE} on the {NETLIST}, one needed")
    try:
        return float(found[0]["value"])
    except ValueError:
        raise CheckError(f"{path}: {ROW} at {WHERE} is '{found[0]['value']}', not a number") from None


def compare(hand, bench):
    if bench <= 0:
        raise CheckError(f"the bench's gain {bench:g} is not positive")
    ratio = hand / bench
    state = "pass" if abs(ratio - 1) <= TOLERANCE else "fail"
    return state, (f"check-sizing: {state}, GR/3 at tt 27 C {hand:.3f} by hand sizing against "
                   f"{bench:.3f} from loopgain, {100 * (ratio - 1):+.1f}% "
                   f"(within {100 * TOLERANCE:.0f}%)")


def run_sizing():
    try:
        run = subprocess.run(SIZING, capture_output=True, text=True, timeout=600)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise CheckError(f"the sizing script did not run: {error}") from None
    if run.returncode != 0:
        raise CheckError(f"the sizing script failed:\n{run.stdout[-1500:]}{run.stderr[-1500:]}")
    return run.stdout


def main(arguments):
    parser = argparse.ArgumentParser(prog="spec/sizing_check.py")
    parser.add_argument("--values", default=VALUES)
    parser.add_argument("--regloop", default=REGLOOP, help="the folder of the regloop run")
    parser.add_argument("--table", help="a sizing table already written, instead of a run")
    parser.add_argument("--pending", default=PENDING, help="the list of known misses")
    options = parser.parse_args(arguments)
    try:
        misses = listed_misses(options.pending)
        bench = bench_gain(options.values)
        loop = bench_loop(options.regloop)
        if options.table:
            try:
                with open(options.table, encoding="utf-8") as handle:
                    text = handle.read()
            except OSError as error:
                raise CheckError(f"{options.table}: {error}") from None
        else:
            text = run_sizing()
        results = [compare(sizing_gain(text), bench)]
        for label, name, words, unit in LOOP_FIGURES:
            results.append(compare_loop(sizing_value(text, label), loop[name], words, unit,
                                        name, misses))
    except CheckError as error:
        print(f"check-sizing: {error}", file=sys.stderr)
        return 1
    for _, line in results:
        print(line)
    return 0 if all(state != "fail" for state, _ in results) else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
