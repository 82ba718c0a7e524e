import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

# the design values of the outputs are those that the benches judge
sys.path.insert(0, ROOT)
from spec.ramp import DESIGN  # noqa: E402

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MODELS = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "ngspice", "models")
SPICEINIT = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
LIMITS = os.path.join(ROOT, "signoff", "bias.limits.toml")
TEMPERATURES = (-40, 27, 125)

# targets
TAIL_A = DESIGN["tail"]
# The input device's source must sit 0.38 V up at every corner and
# temperature: the tail sink's 0.3 V at the signal trough and the source
# swing of about 0.08 V (finding DR15).
SOURCE_LEVEL_V = 0.38

# The replica copies the oscillator's input device, four fingers of
# 5/0.5 um at its 15 uA tail current.
INPUT_DEVICE = "w=20u l=0.5u ng=4"
INPUT_A = 15e-6

# units, um
NMOS = (10.0, 2.0)
PMOS = (8.0, 4.0)
REPLICA = (0.33, 0.5)
START = (1.0, 1.0)
KICK = (5.0, 10.0)
# DC start-up path: the drop diode and the pull-up pair, whose gates are on cref
DROP = (0.3, 10.0)
PULL = (0.35, 10.0)
RSIL = (0.5, 50.0)
RPPD = (0.5, 50.0)

# fingers of each mirror branch
SINK = {"reference": 2, "iclk": 4, "pulldown": 2}
CORE = {"reference": 4, "multiplier": 16}
CASCODE = {"reference": 1, "output": 16}
SOURCE = {"reference": 2, "gate": 2, "itail": 6, "ireg": 6, "replica": 2}
START_FINGERS = {"reference": 1, "injector": 4}
# two fingers a branch, so that both branches of each set centre
REPLICA_FINGERS = 4
KICK_FINGERS = 4
# drop diode in three fingers; each device of the pair in two, A and B in series
DROP_FINGERS = 3
PULL_FINGERS = 2
# cref sits about 0.25 V over vbn for the upper booster of wien_amp
CREF_UNITS = 10

# loads, V
TAIL_LOAD = 0.8
CLOCK_LOAD = 0.5
REGULATOR_DROP = 0.6


class SizingError(RuntimeError):
    pass


def corners():
    """Corners of the bias limits, each with its process, supply and resistor corner."""
    try:
        with open(LIMITS, "rb") as handle:
            entries = tomllib.load(handle).get("corner", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SizingError(f"{LIMITS}: {error}") from None
    result = []
    for entry in entries:
        try:
            result.append({"name": entry["name"], "process": entry["process"],
                           "vdd": float(entry["vdd"]), "res": entry.get("res", "typ")})
        except (KeyError, TypeError, ValueError):
            raise SizingError(f"{LIMITS}: corner {entry.get('name', '?')} lacks a process"
                              " or a supply") from None
    if not any(corner["name"] == "tt" for corner in result):
        raise SizingError(f"{LIMITS}: no corner tt")
    return result


def typical():
    return next(corner for corner in corners() if corner["name"] == "tt")


def ngspice(deck, folder):
    path = os.path.join(folder, "sizing.sp")
    with open(path, "w", encoding="ascii") as handle:
        handle.write(deck)
    try:
        # the kit's .spiceinit finds its compiled models through these two
        environment = dict(os.environ, PDK_ROOT=PDK_ROOT, PDK="ihp-sg13g2")
        run = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True,
                             text=True, timeout=300, env=environment)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise SizingError(f"ngspice did not run: {error}") from None
    values = {}
    for line in run.stdout.splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    if run.returncode != 0 or not values:
        raise SizingError(f"ngspice failed:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
    return values


def mos(name, kind, drain, gate, source, bulk, size, count):
    model = "sg13_hv_nmos" if kind == "n" else "sg13_hv_pmos"
    return f"x{name} {drain} {gate} {source} {bulk} {model} w={size[0]}u l={size[1]}u ng=1 m={count}"


def string(name, kind, size, count, top, bottom):
    lines = []
    node = top
    for index in range(count):
        after = bottom if index == count - 1 else f"{name}{index}"
        lines.append(f"x{name}{index} {node} {after} 0 {kind} w={size[0]}u l={size[1]}u b=0")
        node = after
    return lines


def block(core_units, replica_units):
    """The bias block flat, with an ammeter in each branch that the table reports."""
    lines = [
        # sink mirror, source at vss
        mos("sink_reference", "n", "reference_drain", "nmos_gate", "0", "0", NMOS, SINK["reference"]),
        "vsink nmos_gate reference_drain 0",
        mos("sink_clock", "n", "clock", "nmos_gate", "0", "0", NMOS, SINK["iclk"]),
        mos("sink_pulldown", "n", "start", "nmos_gate", "0", "0", NMOS, SINK["pulldown"]),
        # multiplier, source on the resistor
        mos("core_reference", "n", "core_drain", "nmos_gate", "resistor", "0", NMOS, CORE["reference"]),
        "vcore nmos_gate core_drain 0",
        mos("core_multiplier", "n", "multiplier_drain", "nmos_gate", "resistor", "0", NMOS,
            CORE["multiplier"]),
        mos("cascode_reference", "n", "vbn", "vbn", "multiplier_drain", "0", NMOS, CASCODE["reference"]),
        mos("cascode_output", "n", "pmos_gate", "vbn", "multiplier_drain", "0", NMOS, CASCODE["output"]),
        # source mirror
        mos("source_reference", "p", "source_drain", "pmos_gate", "vdd", "vdd", PMOS, SOURCE["reference"]),
        "vbranch source_drain pmos_gate 0",
        mos("source_gate", "p", "gate_feed", "pmos_gate", "vdd", "vdd", PMOS, SOURCE["gate"]),
        "vgate gate_feed nmos_gate 0",
        mos("source_tail", "p", "tail", "pmos_gate", "vdd", "vdd", PMOS, SOURCE["itail"]),
        mos("source_regulator", "p", "regulator", "pmos_gate", "vdd", "vdd", PMOS, SOURCE["ireg"]),
        mos("source_replica", "p", "replica_feed", "pmos_gate", "vdd", "vdd", PMOS, SOURCE["replica"]),
        "vreplica replica_feed cref 0",
        # replica of the input device, under the cref string
        mos("replica", "n", "vbn", "vbn", "replica_source", "0", REPLICA, REPLICA_FINGERS),
        # start-up
        mos("start_reference", "n", "start", "start", "0", "0", START, START_FINGERS["reference"]),
        mos("start_injector", "n", "injector_drain", "start", "0", "0", START, START_FINGERS["injector"]),
        "vstart pmos_gate injector_drain 0",
        mos("kick", "p", "start", "start", "start", "vdd", KICK, KICK_FINGERS),
        # DC start-up path, from vdd through the drop diode and the pair into start
        "vpath vdd path_top 0",
        mos("drop", "p", "drop", "drop", "path_top", "vdd", DROP, DROP_FINGERS),
        mos("pull_a", "p", "pull_mid", "cref", "drop", "vdd", PULL, PULL_FINGERS),
        mos("pull_b", "p", "start", "cref", "pull_mid", "vdd", PULL, PULL_FINGERS),
    ]
    lines += string("core", "rsil", RSIL, core_units, "resistor", "0")
    lines += string("replica", "rppd", RPPD, replica_units, "replica_source", "0")
    lines += string("cref", "rppd", RPPD, CREF_UNITS, "cref", "vbn")
    return lines


def bench(core_units, replica_units, corner, temperatures):
    supply = corner["vdd"]
    lines = ["bias block sizing",
             f".lib {MODELS}/cornerMOShv.lib mos_{corner['process']}",
             f".lib {MODELS}/cornerRES.lib res_{corner['res']}",
             f"vdd vdd 0 {supply}",
             "* loads as in the benches",
             f"vtail tail 0 {TAIL_LOAD}", f"vclock clock 0 {CLOCK_LOAD}",
             f"vregulator regulator 0 {supply - REGULATOR_DROP}",
             "* input device at its tail current, source at the wanted level",
             f"iinput 0 input_gate {INPUT_A}",
             f"xinput input_gate input_gate input_source 0 sg13_hv_nmos {INPUT_DEVICE}",
             f"vinput input_source 0 {SOURCE_LEVEL_V}",
             "* one unit of each resistor at 1 V",
             f"xunit_rsil rsil_probe 0 0 rsil w={RSIL[0]}u l={RSIL[1]}u b=0",
             "vunit_rsil rsil_probe 0 1",
             f"xunit_rppd rppd_probe 0 0 rppd w={RPPD[0]}u l={RPPD[1]}u b=0",
             "vunit_rppd rppd_probe 0 1"]
    lines += block(core_units, replica_units)
    lines += [".nodeset v(nmos_gate)=0.6 v(pmos_gate)=2.5 v(vbn)=1 v(cref)=1.3",
              ".control", "set num_threads=1"]
    # Each temperature starts from a reset. An op that starts from the last
    # temperature's solution reads the start-up leakage up to fifty times high.
    for index, temperature in enumerate(temperatures):
        lines += ["reset", f"option temp={temperature}", "op",
                  f"let itail_{index} = i(vtail)", f"let iclk_{index} = -i(vclock)",
                  f"let ireg_{index} = i(vregulator)",
                  f"let branch_{index} = i(vbranch)", f"let gate_{index} = i(vgate)",
                  f"let replica_{index} = i(vreplica)", f"let start_{index} = i(vstart)",
                  f"let path_{index} = i(vpath)",
                  f"let sinkreference_{index} = i(vsink)", f"let corereference_{index} = i(vcore)",
                  f"let vbn_{index} = v(vbn)", f"let cref_{index} = v(cref)",
                  f"let inputgate_{index} = v(input_gate)",
                  f"let resistor_{index} = v(resistor)",
                  f"let replicasource_{index} = v(replica_source)",
                  f"let rsilunit_{index} = -1 / i(vunit_rsil)",
                  f"let rppdunit_{index} = -1 / i(vunit_rppd)",
                  f"print itail_{index} iclk_{index} ireg_{index} branch_{index} gate_{index}"
                  f" replica_{index} start_{index} path_{index} sinkreference_{index}"
                  f" corereference_{index}"
                  f" vbn_{index} cref_{index} inputgate_{index} resistor_{index}"
                  f" replicasource_{index} rsilunit_{index} rppdunit_{index}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def solve(folder, corner, temperatures, core_units, replica_units):
    values = ngspice(bench(core_units, replica_units, corner, temperatures), folder)
    rows = []
    for index, temperature in enumerate(temperatures):
        row = {"corner": corner["name"], "temp": temperature}
        for key, value in values.items():
            name, _, suffix = key.rpartition("_")
            if suffix == str(index):
                row[name] = value
        if "itail" not in row:
            raise SizingError(f"no operating point at {corner['name']}, {temperature} C")
        # the input device's source with its gate on vbn at its tail current
        row["source"] = row["vbn"] - row["inputgate"] + SOURCE_LEVEL_V
        rows.append(row)
    return rows


def every_point(folder, core, replica):
    rows = []
    for corner in corners():
        rows += solve(folder, corner, TEMPERATURES, core, replica)
    return rows


def worst(rows):
    return min(rows, key=lambda row: row["source"])


def size_core(folder, core, replica):
    """Core string for itail at tt and 27 C. In weak inversion the multiplier's
    voltage hardly moves with current, so the current goes as 1/R and the unit
    count converges in a few steps."""
    for _ in range(8):
        row = solve(folder, typical(), (27,), core, replica)[0]
        better = max(1, round(core * row["itail"] / TAIL_A))
        if better == core:
            return core
        core = better
    raise SizingError(f"core unit count did not settle ({core})")


def size_replica(folder, core, replica):
    """Fewest replica units that put the input device's source at least
    SOURCE_LEVEL_V up at every corner and temperature."""
    row = worst(every_point(folder, core, replica))
    # the replica's source level goes as its unit count, its current being fixed
    wanted = row["replicasource"] + SOURCE_LEVEL_V - row["source"]
    replica = max(1, math.ceil(replica * wanted / row["replicasource"] - 1e-3))
    while worst(every_point(folder, core, replica))["source"] < SOURCE_LEVEL_V:
        replica += 1
    while replica > 1 and worst(every_point(folder, core, replica - 1))["source"] >= SOURCE_LEVEL_V:
        replica -= 1
    return replica


def size(folder):
    """Core string for the tail current, then replica string for the source level."""
    core, replica = 50, 12
    for _ in range(8):
        better = size_core(folder, core, replica)
        again = size_replica(folder, better, replica)
        if (better, again) == (core, replica):
            return core, replica
        core, replica = better, again
    raise SizingError(f"unit counts did not settle (core {core}, replica {replica})")


def print_table(header, lines):
    width = max(len(name) for name, _ in lines + [header])
    print(f"{header[0]:<{width}}  {header[1]}")
    print(f"{'-' * width}  {'-' * 30}")
    for name, value in lines:
        print(f"{name:<{width}}  {value}")


def table(folder, core, replica):
    rows = solve(folder, typical(), TEMPERATURES, core, replica)
    cold, room, hot = rows
    # each multiplier finger carries what a reference finger of its set does
    per_reference = room["sinkreference"] / SINK["reference"]
    per_multiplier = room["corereference"] / CORE["reference"]
    resistance = core * room["rsilunit"]
    lines = [
        ("nmos unit (sink, multiplier, cascode)", f"{NMOS[0]}/{NMOS[1]} um"),
        ("pmos unit (source mirror)", f"{PMOS[0]}/{PMOS[1]} um"),
        ("replica fingers", f"{REPLICA_FINGERS} x {REPLICA[0]}/{REPLICA[1]} um"),
        ("K, multiplier to reference fingers", f"{CORE['multiplier']}/{SINK['reference']}"
         f" = {CORE['multiplier'] / SINK['reference']:g}"),
        ("current density ratio, reference to multiplier", f"{per_reference / per_multiplier:.2f}"),
        ("multiplier voltage across R", f"{1e3 * room['resistor']:.1f} mV"),
        ("rsil unit", f"{RSIL[0]}/{RSIL[1]} um, {room['rsilunit']:.1f} Ohm"),
        ("rppd unit", f"{RPPD[0]}/{RPPD[1]} um, {room['rppdunit'] / 1e3:.2f} kOhm"),
        ("core R", f"{core} rsil units, {resistance / 1e3:.2f} kOhm"),
        ("rsil share of core R", "100 %"),
        ("replica R", f"{replica} rppd units, {replica * room['rppdunit'] / 1e3:.0f} kOhm"),
        ("cref R", f"{CREF_UNITS} rppd units, {CREF_UNITS * room['rppdunit'] / 1e3:.0f} kOhm"),
        ("core current (two branches)", f"{1e6 * (room['branch'] + room['gate']):.2f} uA"),
        ("replica current", f"{1e6 * room['replica']:.2f} uA"),
        ("start-up injector current in operation, 27 / 125 C",
         f"{1e12 * room['start']:.3g} / {1e12 * hot['start']:.3g} pA"),
        ("DC start-up path current in operation, -40 / 27 / 125 C",
         f"{1e9 * cold['path']:.3g} / {1e9 * room['path']:.3g} / {1e9 * hot['path']:.3g} nA"),
    ]
    ports = {"itail": ("tail", SOURCE), "iclk": ("clock", SINK), "ireg": ("regulator", SOURCE)}
    for name, (output, mirror) in ports.items():
        current = DESIGN[output]
        lines.append((f"{name}, {mirror[name]} to {mirror['reference']} fingers,"
                      f" design {1e6 * current:g} uA",
                      f"{1e6 * room[name]:.2f} uA ({100 * (room[name] / current - 1):+.1f} %)"))
    lines += [
        ("vbn", f"{room['vbn']:.3f} V"),
        ("cref", f"{room['cref']:.3f} V, {room['cref'] - room['vbn']:.3f} V over vbn"),
        (f"input gate at {1e6 * INPUT_A:g} uA, source {SOURCE_LEVEL_V:g} V",
         f"{room['inputgate']:.3f} V"),
        ("input source level, vbn - Vgs(input)", f"{room['source']:.3f} V"),
        ("itail at -40 / 125 C against 27 C",
         f"{100 * (cold['itail'] / room['itail'] - 1):+.2f} / "
         f"{100 * (hot['itail'] / room['itail'] - 1):+.2f} %"),
    ]
    print_table(("quantity", "value"), lines)

    # the replica's rule at every corner and temperature
    points = every_point(folder, core, replica)
    print()
    print_table(("corner, temperature", "vbn, cref, input source level, itail"), [
        (f"{row['corner']}, {row['temp']} C",
         f"{row['vbn']:.3f} V, {row['cref']:.3f} V, {row['source']:.3f} V,"
         f" {1e6 * row['itail']:.3f} uA") for row in points])
    low = worst(points)
    print(f"\nlowest source level {low['source']:.3f} V at {low['corner']}, {low['temp']} C,"
          f" {1e3 * (low['source'] - SOURCE_LEVEL_V):.1f} mV over {SOURCE_LEVEL_V:g} V;"
          f" with {replica - 1} units "
          f"{worst(every_point(folder, core, replica - 1))['source']:.3f} V")


def main(arguments):
    if arguments:
        print("usage: sizing.py", file=sys.stderr)
        return 2
    if shutil.which("ngspice") is None:
        print("sizing: ngspice is not on the path", file=sys.stderr)
        return 1
    if not os.path.isfile(SPICEINIT):
        print(f"sizing: {SPICEINIT} is missing (set PDK_ROOT)", file=sys.stderr)
        return 1
    folder = tempfile.mkdtemp(prefix="bias_sizing_")
    try:
        shutil.copy(SPICEINIT, os.path.join(folder, ".spiceinit"))
        core, replica = size(folder)
        table(folder, core, replica)
    except SizingError as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    finally:
        shutil.rmtree(folder, ignore_errors=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
