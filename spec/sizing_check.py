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


class CheckError(RuntimeError):
    pass


def sizing_gain(text):
    """GR/3 with the bridge fully on, from the table of one sizing point."""
    found = [line for line in text.splitlines() if line.startswith(SIZING_LABEL)]
    if len(found) != 1:
        raise CheckError(f"the sizing table has {len(found)} lines of '{SIZING_LABEL}', one needed")
    match = re.search(r"\s(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)\s*$", found[0])
    if not match:
        raise CheckError(f"no value in the sizing line '{found[0].strip()}'")
    return float(match.group(1))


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
    parser.add_argument("--table", help="a sizing table already written, instead of a run")
    options = parser.parse_args(arguments)
    try:
        bench = bench_gain(options.values)
        if options.table:
            try:
                with open(options.table, encoding="utf-8") as handle:
                    text = handle.read()
            except OSError as error:
                raise CheckError(f"{options.table}: {error}") from None
        else:
            text = run_sizing()
        state, line = compare(sizing_gain(text), bench)
    except CheckError as error:
        print(f"check-sizing: {error}", file=sys.stderr)
        return 1
    print(line)
    return 0 if state == "pass" else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
