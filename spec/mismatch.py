import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from collections import namedtuple

import numpy

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = os.path.join(ROOT, "signoff", "prims.toml")
REPORT = os.path.join(ROOT, "build", "signoff", "prims", "report.json")
CELLS = os.path.join(ROOT, "build", "spice")
RUNS = os.path.join(ROOT, "build", "mismatch")
KIT = "ihp-sg13g2"

# simulated sigma over the hand figure; a factor of two misses at either end
LOW = 0.6
HIGH = 1.6

# rows with samples in signoff/prims.toml: kind, bench, cell, and the
# output, or the strings or groups whose ratio the bench prints
Row = namedtuple("Row", "kind bench cell compared")
ROWS = {
    "mirror_bias_sink_out1_sigma": Row("mirror", "mirror_bias", "mirror_bias_sink", "out1"),
    "mirror_bias_core_out1_sigma": Row("mirror", "mirror_bias", "mirror_bias_core", "out1"),
    "mirror_bias_source_out1_sigma": Row("mirror", "mirror_bias", "mirror_bias_source", "out1"),
    "mirror_bias_source_out2_sigma": Row("mirror", "mirror_bias", "mirror_bias_source", "out2"),
    "mirror_bias_source_out3_sigma": Row("mirror", "mirror_bias", "mirror_bias_source", "out3"),
    "mirror_bias_source_out4_sigma": Row("mirror", "mirror_bias", "mirror_bias_source", "out4"),
    "mirror_cc_tail_out1_sigma": Row("mirror", "mirror_centroid", "mirror_cc_tail", "out1"),
    "mirror_cc_tail_out2_sigma": Row("mirror", "mirror_centroid", "mirror_cc_tail", "out2"),
    "mirror_id_tail_out1_sigma": Row("mirror", "mirror_interdigitated", "mirror_id_tail", "out1"),
    "mirror_id_tail_out2_sigma": Row("mirror", "mirror_interdigitated", "mirror_id_tail", "out2"),
    "diffpair_osc_offset_sigma": Row("pair", "diffpair_offset_osc", "diffpair_osc", None),
    "diffpair_large_p_offset_sigma": Row("pair", "diffpair_offset_large_p", "diffpair_large_p",
                                         None),
    "resarray_osc_arm2_sigma": Row("resistor", "ratio_resarray", "resarray_osc", (1, 2)),
    "resarray_osc_arm3_sigma": Row("resistor", "ratio_resarray", "resarray_osc", (1, 3)),
    "resarray_osc_arm4_sigma": Row("resistor", "ratio_resarray", "resarray_osc", (1, 4)),
    "caparray_osc_ratio_sigma": Row("capacitor", "ratio_cap_osc", "caparray_osc", (1, 2)),
    "caparray_osc_arms_sigma": Row("capacitor", "ratio_cap_osc", "caparray_osc", (3, 4)),
}
UNITS = {"mirror": "%", "pair": "mV", "resistor": "%", "capacitor": "%"}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15}

Device = namedtuple("Device", "name nets model params")


class MismatchError(RuntimeError):
    pass


# kit files

def models_folder():
    return os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), KIT, "libs.tech", "ngspice",
                        "models")


def read_text(path):
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            return handle.read()
    except FileNotFoundError:
        raise MismatchError(f"{path}: no such file") from None
    except OSError as error:
        raise MismatchError(f"{path}: unreadable: {error}") from None


def section(text, path, kind, name):
    """Lines of one .subckt, .lib or .model of a kit file."""
    lines = text.splitlines()
    start = re.compile(rf"^\s*\.{kind}\s+{re.escape(name)}\b", re.I)
    for index, line in enumerate(lines):
        if start.match(line):
            break
    else:
        raise MismatchError(f"{path}: no .{kind} {name}")
    if kind == "model":
        end = index + 1
        while end < len(lines) and lines[end].lstrip().startswith("+"):
            end += 1
        return "\n".join(lines[index:end])
    closing = {"subckt": r"\.ends\b", "lib": r"\.endl\b"}[kind]
    for stop in range(index + 1, len(lines)):
        if re.match(rf"^\s*{closing}", lines[stop], re.I):
            return "\n".join(lines[index:stop])
    raise MismatchError(f"{path}: .{kind} {name} has no end")


def kit_parameter(path, name, within=None, form=None):
    """One number of a kit file, NAME = NUMBER unless form gives the pattern,
    optionally inside one (kind, name) section."""
    text = read_text(path)
    where = ""
    if within:
        text = section(text, path, *within)
        where = f" in .{within[0]} {within[1]}"
    pattern = form or rf"(?<![\w.]){re.escape(name)}\s*=\s*([^\s),;']+)"
    found = re.findall(pattern, text, re.I)
    if not found:
        raise MismatchError(f"{path}: no parameter {name}{where}")
    if len(found) > 1:
        raise MismatchError(f"{path}: parameter {name} given {len(found)} times{where}")
    if not re.fullmatch(NUMBER, found[0]):
        raise MismatchError(f"{path}: parameter {name}{where} is '{found[0]}', not a number")
    return float(found[0])


def mos_mismatch(kind):
    """Per-instance spreads of an hv device: delvto in V um, factuo in um
    (relative), dw and dl in um."""
    path = os.path.join(models_folder(), "sg13g2_moshv_mismatch.lib")
    prefix = f"sg13g2_hv_{kind}_"
    return {
        "delvto": kit_parameter(path, prefix + "delvto_mm"),
        "factuo": kit_parameter(path, prefix + "factuo_mm"),
        "dw": kit_parameter(path, prefix + "dw_mm") * 1e6,
        "dl": kit_parameter(path, prefix + "dl_mm") * 1e6,
    }


def resistor_mismatch(kind):
    """Local spreads of rsh (% um), w and l (um^1.5), the contact head per
    width (Ohm m) and the sheet resistance (Ohm) of a kit resistor."""
    models = models_folder()
    path = os.path.join(models, "resistors_mod_mismatch.lib")
    within = ("subckt", kind)
    return {
        "rsh_spread": kit_parameter(path, "smm_rsh", within),
        "w_spread": kit_parameter(path, "smm_w", within),
        "l_spread": kit_parameter(path, "smm_l", within),
        "head": kit_parameter(path, "rzspec", within),
        "rsh": kit_parameter(os.path.join(models, "cornerRES.lib"), f"rsh_{kind}",
                             ("lib", "res_typ_mismatch")),
    }


def capacitor_mismatch():
    """Relative spread of a cap_cmim over its area (um), and its area (F/um2)
    and edge (F/um) terms."""
    models = models_folder()
    path = os.path.join(models, "capacitors_mod_mismatch.lib")
    return {
        "spread": kit_parameter(path, "cap_carea_mm", ("subckt", "cap_cmim"),
                                form=r"cap_carea_mm\s*=\s*'agauss\(\s*1\s*,\s*([^,\s]+)"),
        "edge": kit_parameter(path, "CJSW", ("model", "cmim_core")),
        "area": kit_parameter(os.path.join(models, "cornerCAP.lib"), "cap_carea",
                              ("lib", "cap_typ_mismatch")),
    }


# cell netlists

def spice_number(text):
    match = re.fullmatch(rf"({NUMBER})(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise MismatchError(f"'{text}' is not a number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def cell_devices(cell, folder=CELLS):
    path = os.path.join(folder, f"{cell}.spice")
    text = section(read_text(path), path, "subckt", cell)
    devices = []
    for number, line in enumerate(text.splitlines()[1:], 2):
        fields = line.split()
        if not fields or fields[0].startswith("*") or not fields[0].lower().startswith("x"):
            continue
        plain = [field for field in fields[1:] if "=" not in field]
        if len(plain) < 2:
            raise MismatchError(f"{path}: line {number} of {cell}: no nets and model")
        try:
            params = {key.lower(): spice_number(value) for key, value in
                      (field.split("=", 1) for field in fields[1:] if "=" in field)}
        except MismatchError as error:
            raise MismatchError(f"{path}: line {number} of {cell}: {error}") from None
        devices.append(Device(fields[0].lower(), plain[:-1], plain[-1].lower(), params))
    if not devices:
        raise MismatchError(f"{path}: {cell} holds no device")
    return devices


def mos_fingers(devices, cell, drains):
    """Fingers of each drain net, all of one model and size, one gate each."""
    fingers = {drain: [d for d in devices if d.model.startswith("sg13_hv_")
                       and d.nets[0] == drain] for drain in drains}
    chosen = [d for group in fingers.values() for d in group]
    for drain, group in fingers.items():
        if not group:
            raise MismatchError(f"{cell}: no finger with its drain on {drain}")
    sizes = {(d.model, d.params.get("w"), d.params.get("l"), d.params.get("ng", 1.0))
             for d in chosen}
    if len(sizes) != 1:
        raise MismatchError(f"{cell}: the compared fingers differ in model or size")
    model, width, length, gates = sizes.pop()
    if width is None or length is None:
        raise MismatchError(f"{cell}: a finger has no w or l")
    # the kit draws one spread per instance, so a finger must have one gate
    if gates != 1:
        raise MismatchError(f"{cell}: fingers have ng={gates:g}, one gate each expected")
    return fingers, model.removeprefix("sg13_hv_"), width * 1e6, length * 1e6


def mos_spreads(kind, width, length):
    """Threshold and current-factor spread of one finger, V and relative."""
    kit = mos_mismatch(kind)
    root_area = math.sqrt(width * length)
    threshold = kit["delvto"] / root_area
    factor = math.sqrt((kit["factuo"] / root_area) ** 2 + (kit["dw"] / width) ** 2
                       + (kit["dl"] / length) ** 2)
    return threshold, factor


# hand figures

def mirror_sigma(devices, cell, output, gm_over_id):
    """Sigma of one output's ratio error in %."""
    fingers, kind, width, length = mos_fingers(devices, cell, ("in", output))
    threshold, factor = mos_spreads(kind, width, length)
    share = 1.0 / len(fingers["in"]) + 1.0 / len(fingers[output])
    return 100.0 * math.sqrt(share * ((gm_over_id * threshold) ** 2 + factor ** 2))


def pair_sigma(devices, cell, gm_over_id):
    """Sigma of the input offset in mV."""
    fingers, kind, width, length = mos_fingers(devices, cell, ("da", "db"))
    threshold, factor = mos_spreads(kind, width, length)
    share = 1.0 / len(fingers["da"]) + 1.0 / len(fingers["db"])
    return 1000.0 * math.sqrt(share * (threshold ** 2 + (factor / gm_over_id) ** 2))


def resistor_strings(devices):
    """Units of each string, by the nets that the units join, keyed by the
    string's number from its port pN."""
    units = [d for d in devices if d.model in ("rppd", "rsil")]
    parent = {}

    def root(net):
        parent.setdefault(net, net)
        while parent[net] != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    for unit in units:
        if "sub" not in unit.nets[:2]:
            parent[root(unit.nets[0])] = root(unit.nets[1])
    strings = {}
    for unit in units:
        if "sub" in unit.nets[:2]:
            continue
        strings.setdefault(root(unit.nets[0]), []).append(unit)
    numbered = {}
    for group in strings.values():
        ports = {net for unit in group for net in unit.nets[:2] if re.fullmatch(r"p\d+", net)}
        if len(ports) == 1:
            numbered[int(ports.pop()[1:])] = group
    return numbered


def resistor_sigma(devices, cell, compared):
    """Sigma of the ratio of two strings in %. The spreads act on each unit's
    body, rsh l/w, and not on its two contact heads."""
    strings = resistor_strings(devices)
    terms = []
    for number in compared:
        if number not in strings:
            raise MismatchError(f"{cell}: no string from p{number}")
        total = variance = 0.0
        for unit in strings[number]:
            width, length = unit.params.get("w"), unit.params.get("l")
            if width is None or length is None:
                raise MismatchError(f"{cell}: unit {unit.name} has no w or l")
            kit = resistor_mismatch(unit.model)
            w, l = width * 1e6, length * 1e6
            body = kit["rsh"] * l / w
            spread = math.sqrt((kit["rsh_spread"] / 100.0 / math.sqrt(w * l)) ** 2
                               + (kit["w_spread"] / math.sqrt(l) / w) ** 2
                               + (kit["l_spread"] / math.sqrt(w) / l) ** 2)
            total += body + 2.0 * kit["head"] / width
            variance += (spread * body) ** 2
        terms.append(variance / total ** 2)
    return 100.0 * math.sqrt(sum(terms))


def capacitor_sigma(devices, cell, compared):
    """Sigma of the ratio of two groups in %."""
    kit = capacitor_mismatch()
    terms = []
    for number in compared:
        plates = {f"p{number}", f"n{number}"}
        units = [d for d in devices if d.model == "cap_cmim" and set(d.nets[:2]) == plates]
        if not units:
            raise MismatchError(f"{cell}: no unit between p{number} and n{number}")
        total = variance = 0.0
        for unit in units:
            w, l = unit.params["w"] * 1e6, unit.params["l"] * 1e6
            value = kit["area"] * w * l + kit["edge"] * 2.0 * (w + l)
            total += value
            variance += (value * kit["spread"] / math.sqrt(w * l)) ** 2
        terms.append(variance / total ** 2)
    return 100.0 * math.sqrt(sum(terms))


# operating point

def typical_corner(config_path=CONFIG):
    for corner in configuration(config_path, "corner"):
        if corner.get("name") == "tt":
            return corner
    raise MismatchError(f"{config_path}: no corner tt")


def load_toml(path):
    try:
        return tomllib.loads(read_text(path))
    except tomllib.TOMLDecodeError as error:
        raise MismatchError(f"{path}: {error}") from None


def configuration(config_path, key):
    """Entries of one kind from a configuration and the files it includes."""
    data = load_toml(config_path)
    included = data.get("include", [])
    included = [included] if isinstance(included, str) else included
    entries = list(data.get(key, []))
    for path in included:
        entries += load_toml(os.path.join(ROOT, path)).get(key, [])
    return entries


def bench_circuit(path):
    """The deck's element lines, without its title and control block."""
    lines = read_text(path).splitlines()[1:]
    kept, control = [], False
    for line in lines:
        word = line.strip().lower()
        if word.startswith(".control"):
            control = True
        elif word.startswith(".endc"):
            control = False
        elif not control and word != ".end":
            kept.append(line)
    return kept


def cell_of(line):
    """The subcircuit of an instance line, or None for another line."""
    fields = [field.lower() for field in line.split() if "=" not in field]
    if len(fields) > 1 and fields[0].startswith("x"):
        return fields[-1]
    return None


def instance_of(circuit, cell, bench):
    for line in circuit:
        if cell_of(line) == cell:
            return line.split()[0].lower()
    raise MismatchError(f"bench {bench}: no instance of {cell}")


def gm_over_id(bench, deck, probes, corner, folder, cells_folder=CELLS):
    """gm/Id of each (instance, finger, model) probe, 1/V, from an operating
    point of the bench's own circuit on the schematic cells at the corner."""
    circuit = bench_circuit(deck)
    cells_folder = os.path.abspath(cells_folder)
    cells = sorted({cell_of(line) for line in circuit if cell_of(line)})
    for cell in cells:
        path = os.path.join(cells_folder, cell + ".spice")
        if not os.path.exists(path):
            raise MismatchError(f"{path}: no such file; run make cells first")
    models = models_folder()
    lines = [f"operating point of bench {bench} for the hand mismatch figures",
             f".lib {models}/cornerMOShv.lib mos_{corner['process']}",
             f".temp {corner['temp']}",
             f".param vdd={corner['vdd']}"]
    lines += [f".include {os.path.join(cells_folder, cell + '.spice')}" for cell in cells]
    lines += circuit + [".control", "set num_threads=1", "op"]
    names = []
    for instance, finger, model in probes:
        for quantity in ("gm", "ids"):
            name = f"@n.{instance}.{finger}.n{model}[{quantity}]"
            names.append(name)
            lines.append(f"print {name}")
    lines += [".endc", ".end", ""]
    shutil.rmtree(folder, ignore_errors=True)
    os.makedirs(folder)
    spiceinit = os.path.join(os.path.dirname(models), ".spiceinit")
    try:
        shutil.copy(spiceinit, folder)
    except FileNotFoundError:
        raise MismatchError(f"{spiceinit}: no such file") from None
    with open(os.path.join(folder, "op.sp"), "w", encoding="ascii") as handle:
        handle.write("\n".join(lines))
    environment = dict(os.environ, PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"), PDK=KIT)
    try:
        run = subprocess.run(["ngspice", "-b", "op.sp"], cwd=folder, capture_output=True,
                             text=True, timeout=300, env=environment)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise MismatchError(f"ngspice did not run for bench {bench}: {error}") from None
    with open(os.path.join(folder, "op.log"), "w", encoding="utf-8") as handle:
        handle.write(run.stdout + run.stderr)
    values = {}
    for line in run.stdout.splitlines():
        match = re.match(r"^\s*(@\S+)\s+=\s+(\S+)\s*$", line)
        if match:
            try:
                values[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                pass
    missing = [name for name in names if name not in values]
    if run.returncode != 0 or missing:
        raise MismatchError(f"ngspice failed for bench {bench}, see {folder}/op.log"
                            + (f"; no value of {missing[0]}" if missing else ""))
    result = []
    for instance, finger, model in probes:
        gm = abs(values[f"@n.{instance}.{finger}.n{model}[gm]"])
        current = abs(values[f"@n.{instance}.{finger}.n{model}[ids]"])
        if not (math.isfinite(gm) and math.isfinite(current)) or gm <= 0 or current <= 0:
            raise MismatchError(f"bench {bench}: {instance}.{finger} has gm {gm:g} S, "
                                f"Id {current:g} A")
        result.append(gm / current)
    return result


# rows

def bench_decks(config_path=CONFIG):
    return {bench["name"]: os.path.join(ROOT, bench["deck"])
            for bench in configuration(config_path, "bench")}


def sampled_rows(config_path=CONFIG):
    """Rows of the configuration with samples, each of which must have a
    hand figure and take the sigma."""
    rows = {spec["name"]: spec for spec in configuration(config_path, "spec")
            if "samples" in spec}
    unknown = sorted(set(rows) - set(ROWS))
    absent = sorted(set(ROWS) - set(rows))
    if unknown:
        raise MismatchError(f"{config_path}: no hand figure for row {unknown[0]}")
    if absent:
        raise MismatchError(f"{config_path}: no row {absent[0]} with samples")
    for name, spec in rows.items():
        if spec.get("statistic") != "sigma":
            raise MismatchError(f"{config_path}: row {name} does not take the sigma")
    return rows


def hand_figures(config_path=CONFIG):
    """Hand sigma of every row, with the gm/Id used for MOS rows."""
    benches = bench_decks(config_path)
    corner = typical_corner(config_path)
    figures = {}
    by_bench = {}
    for name, row in ROWS.items():
        if row.kind in ("mirror", "pair"):
            by_bench.setdefault(row.bench, []).append(name)
    for bench, names in by_bench.items():
        if bench not in benches:
            raise MismatchError(f"{config_path}: no bench {bench}")
        circuit = bench_circuit(benches[bench])
        probes, owners = [], []
        for name in names:
            row = ROWS[name]
            devices = cell_devices(row.cell)
            drains = ("in", row.compared) if row.kind == "mirror" else ("da", "db")
            fingers, kind, _, _ = mos_fingers(devices, row.cell, drains)
            instance = instance_of(circuit, row.cell, bench)
            for drain in drains:
                probes.append((instance, fingers[drain][0].name, f"sg13_hv_{kind}"))
                owners.append(name)
        ratios = gm_over_id(bench, benches[bench], probes, corner, os.path.join(RUNS, bench))
        for name in names:
            row = ROWS[name]
            mean = float(numpy.mean([r for r, owner in zip(ratios, owners) if owner == name]))
            devices = cell_devices(row.cell)
            if row.kind == "mirror":
                sigma = mirror_sigma(devices, row.cell, row.compared, mean)
            else:
                sigma = pair_sigma(devices, row.cell, mean)
            figures[name] = (sigma, mean)
    for name, row in ROWS.items():
        if row.kind == "resistor":
            figures[name] = (resistor_sigma(cell_devices(row.cell), row.cell, row.compared), None)
        elif row.kind == "capacitor":
            figures[name] = (capacitor_sigma(cell_devices(row.cell), row.cell, row.compared), None)
    return {name: figures[name] for name in ROWS}


# report and comparison

def simulated_sigmas(path, rows):
    """Sigma of each row from signoff's report, checked to come from the
    row's samples."""
    try:
        report = json.loads(read_text(path))
        spec = report["checks"]["spec"]
        figures, items = spec["figures"], spec["items"]
        texts = {item["name"]: item["text"] for item in items}
    except json.JSONDecodeError as error:
        raise MismatchError(f"{path}: not JSON: {error}") from None
    except (KeyError, TypeError) as error:
        raise MismatchError(f"{path}: no spec check with figures and items ({error})") from None
    result = {}
    for name, spec_row in rows.items():
        entry = figures.get(f"spec.{name}")
        value = entry.get("value") if isinstance(entry, dict) else None
        if not isinstance(value, (int, float)) or isinstance(value, bool) \
                or not math.isfinite(value) or value < 0:
            raise MismatchError(f"{path}: no sigma of row {name}")
        wanted = f"sigma of {spec_row['samples']} samples"
        if wanted not in str(texts.get(name, "")):
            raise MismatchError(f"{path}: row {name} is not the {wanted}")
        result[name] = float(value)
    return result


def compare(hand, simulated):
    """Ratio of simulated to hand sigma of each row, the rows outside the
    band, and the row whose ratio lies furthest from one."""
    ratios = {}
    for name, figure in hand.items():
        if not figure > 0:
            raise MismatchError(f"hand figure of {name} is {figure:g}")
        if name not in simulated:
            raise MismatchError(f"no simulated sigma of {name}")
        ratios[name] = simulated[name] / figure
    misses = [name for name, ratio in ratios.items() if not LOW <= ratio <= HIGH]
    widest = max(ratios, key=lambda name: abs(math.log(ratios[name])) if ratios[name] > 0
                 else math.inf)
    return ratios, misses, widest


def main(arguments):
    parser = argparse.ArgumentParser(prog="spec/mismatch.py")
    parser.add_argument("--hand", action="store_true", help="print the hand figures only")
    parser.add_argument("--report", default=REPORT)
    options = parser.parse_args(arguments)
    try:
        if options.hand:
            for name, (sigma, ratio) in hand_figures().items():
                unit = UNITS[ROWS[name].kind]
                extra = f", gm/Id {ratio:.1f} /V" if ratio is not None else ""
                print(f"check-mismatch: {name}: hand {sigma:.3g} {unit}{extra}")
            return 0
        # the report first, so that a missing sign-off stops before ngspice runs
        simulated = simulated_sigmas(options.report, sampled_rows())
        hand = hand_figures()
        ratios, misses, widest = compare({name: figure[0] for name, figure in hand.items()},
                                         simulated)
    except MismatchError as error:
        print(f"check-mismatch: error: {error}", file=sys.stderr)
        return 1
    for name, ratio in ratios.items():
        unit = UNITS[ROWS[name].kind]
        mark = "" if name not in misses else ", outside the band"
        print(f"check-mismatch: {name}: hand {hand[name][0]:.3g} {unit}, simulated "
              f"{simulated[name]:.3g} {unit}, {ratio:.2f} times{mark}")
    verdict = "FAIL" if misses else "pass"
    print(f"check-mismatch: {verdict}, {len(ratios) - len(misses)} of {len(ratios)} rows "
          f"within {LOW:g} to {HIGH:g} times the hand figure, widest {widest} at "
          f"{ratios[widest]:.2f}")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
