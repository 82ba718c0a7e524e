import math
import os
import re
import shutil
import subprocess
import sys
import tempfile

# the design values of the outputs are those that the benches judge
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))
from spec.ramp import DESIGN  # noqa: E402

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MODELS = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "ngspice", "models")
SPICEINIT = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")

# targets
TAIL_A = DESIGN["tail1"]
HEADROOM_V = 0.3
VDD = 3.3

# The replica copies the oscillator's input device, four fingers of
# 5/0.5 um at the tail current, with its source 0.3 V above vss.
INPUT_DEVICE = "w=20u l=0.5u ng=4"

# units, um
NMOS = (10.0, 2.0)
PMOS = (8.0, 4.0)
REPLICA = (0.33, 0.5)
START = (1.0, 1.0)
KICK = (5.0, 10.0)
RSIL = (0.5, 50.0)
RPPD = (0.5, 50.0)

# fingers of each mirror branch
SINK = {"reference": 2, "itail1": 40, "itail2": 40, "iclk": 4, "pulldown": 2}
CORE = {"reference": 4, "multiplier": 16}
CASCODE = {"reference": 1, "output": 16}
SOURCE = {"reference": 2, "gate": 2, "iboost1": 4, "iboost2": 4, "ireg": 6, "replica": 2}
START_FINGERS = {"reference": 1, "injector": 4}
# two fingers a branch, so that both branches of each set centre
REPLICA_FINGERS = 4
KICK_FINGERS = 4


class SizingError(RuntimeError):
    pass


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
        mos("sink_tail1", "n", "tail1", "nmos_gate", "0", "0", NMOS, SINK["itail1"]),
        mos("sink_tail2", "n", "tail2", "nmos_gate", "0", "0", NMOS, SINK["itail2"]),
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
        mos("source_boost1", "p", "boost1", "pmos_gate", "vdd", "vdd", PMOS, SOURCE["iboost1"]),
        mos("source_boost2", "p", "boost2", "pmos_gate", "vdd", "vdd", PMOS, SOURCE["iboost2"]),
        mos("source_regulator", "p", "regulator", "pmos_gate", "vdd", "vdd", PMOS, SOURCE["ireg"]),
        mos("source_replica", "p", "replica_feed", "pmos_gate", "vdd", "vdd", PMOS, SOURCE["replica"]),
        "vreplica replica_feed vbn 0",
        # replica of the input device
        mos("replica", "n", "vbn", "vbn", "replica_source", "0", REPLICA, REPLICA_FINGERS),
        # start-up
        mos("start_reference", "n", "start", "start", "0", "0", START, START_FINGERS["reference"]),
        mos("start_injector", "n", "injector_drain", "start", "0", "0", START, START_FINGERS["injector"]),
        "vstart pmos_gate injector_drain 0",
        mos("kick", "p", "start", "start", "start", "vdd", KICK, KICK_FINGERS),
    ]
    lines += string("core", "rsil", RSIL, core_units, "resistor", "0")
    lines += string("replica", "rppd", RPPD, replica_units, "replica_source", "0")
    return lines


def bench(core_units, replica_units, corner, temperatures):
    res = {"tt": "typ", "ss": "wcs", "ff": "bcs", "sf": "typ", "fs": "typ"}[corner]
    lines = ["bias block sizing",
             f".lib {MODELS}/cornerMOShv.lib mos_{corner}",
             f".lib {MODELS}/cornerRES.lib res_{res}",
             f"vdd vdd 0 {VDD}",
             "* loads, sinks at 0.5 V and sources at vdd - 0.6 V",
             "vtail1 tail1 0 0.5", "vtail2 tail2 0 0.5", "vclock clock 0 0.5",
             f"vboost1 boost1 0 {VDD - 0.6}", f"vboost2 boost2 0 {VDD - 0.6}",
             f"vregulator regulator 0 {VDD - 0.6}",
             "* input device at the tail current, source 0.3 V up",
             f"iinput 0 input_gate {TAIL_A}",
             f"xinput input_gate input_gate input_source 0 sg13_hv_nmos {INPUT_DEVICE}",
             f"vinput input_source 0 {HEADROOM_V}",
             "* one unit of each resistor at 1 V",
             f"xunit_rsil rsil_probe 0 0 rsil w={RSIL[0]}u l={RSIL[1]}u b=0",
             "vunit_rsil rsil_probe 0 1",
             f"xunit_rppd rppd_probe 0 0 rppd w={RPPD[0]}u l={RPPD[1]}u b=0",
             "vunit_rppd rppd_probe 0 1"]
    lines += block(core_units, replica_units)
    lines += [".nodeset v(nmos_gate)=0.6 v(pmos_gate)=2.5 v(vbn)=1",
              ".control", "set num_threads=1"]
    for index, temperature in enumerate(temperatures):
        lines += [f"option temp={temperature}", "op",
                  f"let itail1_{index} = -i(vtail1)", f"let itail2_{index} = -i(vtail2)",
                  f"let iclk_{index} = -i(vclock)", f"let iboost1_{index} = i(vboost1)",
                  f"let iboost2_{index} = i(vboost2)", f"let ireg_{index} = i(vregulator)",
                  f"let branch_{index} = i(vbranch)", f"let gate_{index} = i(vgate)",
                  f"let replica_{index} = i(vreplica)", f"let start_{index} = i(vstart)",
                  f"let sinkreference_{index} = i(vsink)", f"let corereference_{index} = i(vcore)",
                  f"let vbn_{index} = v(vbn)", f"let inputgate_{index} = v(input_gate)",
                  f"let resistor_{index} = v(resistor)",
                  f"let replicasource_{index} = v(replica_source)",
                  f"let rsilunit_{index} = -1 / i(vunit_rsil)",
                  f"let rppdunit_{index} = -1 / i(vunit_rppd)",
                  f"print itail1_{index} itail2_{index} iclk_{index} iboost1_{index} iboost2_{index}"
                  f" ireg_{index} branch_{index} gate_{index} replica_{index} start_{index}"
                  f" sinkreference_{index} corereference_{index} vbn_{index} inputgate_{index}"
                  f" resistor_{index} replicasource_{index} rsilunit_{index} rppdunit_{index}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def solve(folder, corner="tt", temperatures=(27,), core_units=54, replica_units=13):
    values = ngspice(bench(core_units, replica_units, corner, temperatures), folder)
    rows = []
    for index, temperature in enumerate(temperatures):
        row = {"temp": temperature}
        for key, value in values.items():
            name, _, suffix = key.rpartition("_")
            if suffix == str(index):
                row[name] = value
        if "itail1" not in row:
            raise SizingError(f"no operating point at {corner}, {temperature} C")
        rows.append(row)
    return rows


def size(folder):
    """Core string for the tail current, then replica string for the headroom.

    In weak inversion the multiplier's voltage hardly moves with current, so
    the current goes as 1/R and the unit count converges in a few steps. The
    replica count is rounded up, so that the headroom is at least its target.
    """
    core, replica = 50, 12
    for _ in range(8):
        row = solve(folder, core_units=core, replica_units=replica)[0]
        better = max(1, round(core * row["itail1"] / TAIL_A))
        target = row["inputgate"] - (row["vbn"] - row["replicasource"])
        again = max(1, math.ceil(replica * target / row["replicasource"] - 1e-3))
        if (better, again) == (core, replica):
            return core, replica
        core, replica = better, again
    raise SizingError(f"unit counts did not settle (core {core}, replica {replica})")


def table(folder, core, replica):
    rows = solve(folder, temperatures=(-40, 27, 125), core_units=core, replica_units=replica)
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
        ("core current (two branches)", f"{1e6 * (room['branch'] + room['gate']):.2f} uA"),
        ("replica current", f"{1e6 * room['replica']:.2f} uA"),
        ("start-up current in operation, 27 / 125 C",
         f"{1e12 * room['start']:.3g} / {1e12 * hot['start']:.3g} pA"),
    ]
    ports = {"itail1": ("tail1", SINK), "itail2": ("tail2", SINK), "iclk": ("clock", SINK),
             "iboost1": ("boost1", SOURCE), "iboost2": ("boost2", SOURCE),
             "ireg": ("regulator", SOURCE)}
    for name, (output, mirror) in ports.items():
        current = DESIGN[output]
        lines.append((f"{name}, {mirror[name]} to {mirror['reference']} fingers,"
                      f" design {1e6 * current:g} uA",
                      f"{1e6 * room[name]:.2f} uA ({100 * (room[name] / current - 1):+.1f} %)"))
    lines += [
        ("vbn", f"{room['vbn']:.3f} V"),
        ("input gate at 15 uA, source 0.3 V", f"{room['inputgate']:.3f} V"),
        ("tail headroom vbn - Vgs(input)",
         f"{room['vbn'] - room['inputgate'] + HEADROOM_V:.3f} V"),
        ("itail1 at -40 / 125 C against 27 C",
         f"{100 * (cold['itail1'] / room['itail1'] - 1):+.2f} / "
         f"{100 * (hot['itail1'] / room['itail1'] - 1):+.2f} %"),
    ]
    width = max(len(name) for name, _ in lines)
    print(f"{'quantity':<{width}}  value")
    print(f"{'-' * width}  {'-' * 30}")
    for name, value in lines:
        print(f"{name:<{width}}  {value}")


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
