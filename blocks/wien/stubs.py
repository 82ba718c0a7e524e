import sys
from pathlib import Path

KIT = "sg13g2_pr"

# pin offsets of the kit symbols at rotation 0, flip 0
PINS = {
    "sg13_hv_nmos": {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)},
    "sg13_hv_pmos": {"d": (20, 30), "g": (-20, 0), "s": (20, -30), "b": (20, 0)},
    "cap_cmim": {"c0": (0, -30), "c1": (0, 30)},
}
# pin order of each kit device's nets in the tables below
ORDER = {"sg13_hv_nmos": "dgsb", "sg13_hv_pmos": "dgsb", "cap_cmim": ("c0", "c1")}
STUB = 40
COLUMN = 260
ROW = 160


def library_pins(symbol_folder, cell):
    """Pin names and places of a library symbol that cells/ writes, in its
    subcircuit order."""
    pins = []
    for line in (symbol_folder / f"{cell}.sym").read_text().splitlines():
        if line.startswith("B 5 "):
            fields = line.split()
            x = (float(fields[2]) + float(fields[4])) / 2
            y = (float(fields[3]) + float(fields[5])) / 2
            name = line.split("name=")[1].split()[0].rstrip("}")
            pins.append((name, (round(x), round(y))))
    if not pins:
        raise ValueError(f"{cell}.sym has no pins")
    return pins


def stub(x, y, dx, net, ports, counter):
    """A wire from a pin and the label or port at its end."""
    end = x + dx
    lines = [f"N {x} {y} {end} {y} {{lab={net}}}"]
    counter[0] += 1
    flip = 1 if dx < 0 else 0
    if net in ports and net not in counter[1]:
        counter[1].add(net)
        lines.append(f"C {{iopin.sym}} {end} {y} 0 {flip} {{name=p{counter[0]} lab={net}}}")
    else:
        lines.append(f"C {{lab_pin.sym}} {end} {y} 0 {1 - flip} "
                     f"{{name=l{counter[0]} sig_type=std_logic lab={net}}}")
    return lines


def device_lines(device, x, y, ports, counter):
    name, model, nets = device["name"], device["model"], device["nets"]
    values = f"w={device['w']} l={device['l']}"
    fmt = "@name @pinlist @model w=@w l=@l"
    if model != "cap_cmim":
        values += " ng=1"
        fmt += " ng=@ng"
    pins = dict(zip(ORDER[model], nets))
    offsets = PINS[model]
    lines = [f"C {{{KIT}/{model}.sym}} {x} {y} 0 0 {{name={name} "
             f"lvs_format=\"{fmt}\" {values} model={model}}}"]
    for pin, net in pins.items():
        dx, dy = offsets[pin]
        lines += stub(x + dx, y + dy, STUB if dx >= 0 else -STUB, net, ports, counter)
    return lines


def cell_lines(device, x, y, ports, counter, symbol_folder):
    pins = library_pins(symbol_folder, device["cell"])
    if len(pins) != len(device["nets"]):
        raise ValueError(f"{device['name']}: {len(device['nets'])} nets for "
                         f"{len(pins)} pins of {device['cell']}")
    lines = [f"C {{{device['cell']}.sym}} {x} {y} 0 0 {{name={device['name']}}}"]
    for (pin, (dx, dy)), net in zip(pins, device["nets"]):
        lines += stub(x + dx, y + dy, STUB if dx > 0 else -STUB, net, ports, counter)
    return lines


def schematic(groups, ports, symbol_folder):
    """Text of an xschem schematic: each group of devices a column under its
    title, each pin a short wire to the label of its net."""
    counter = [0, set()]
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             f"T {{written by blocks/wien/stubs.py from its device table}} 0 -200 0 0 0.3 0.3 {{}}"]
    for column, (title, devices) in enumerate(groups):
        x = column * COLUMN
        lines.append(f"T {{{title}}} {x - 60} -120 0 0 0.3 0.3 {{}}")
        for row, device in enumerate(devices):
            y = row * ROW
            if "cell" in device:
                lines += cell_lines(device, x, y, ports, counter, symbol_folder)
            else:
                lines += device_lines(device, x, y, ports, counter)
    missing = [port for port in ports if port not in counter[1]]
    if missing:
        raise ValueError(f"no device reaches port {', '.join(missing)}")
    return "\n".join(lines) + "\n"


def nmos(name, d, g, s, w, l):
    return {"name": name, "model": "sg13_hv_nmos", "nets": (d, g, s, "vss"), "w": w, "l": l}


def pmos(name, d, g, s, w, l):
    return {"name": name, "model": "sg13_hv_pmos", "nets": (d, g, s, "vdd"), "w": w, "l": l}


REGULATOR = [
    ("replica and threshold", [
        {"name": "xstrings", "cell": "resarray_reg", "nets": ("vdd", "vrep", "bridge", "integrator", "vss")},
        nmos("xreplica_sink", "vrep", "itail", "vss", "0.75u", "1.5u"),
        pmos("xthreshold", "vpk", "vpk", "vrep", "2u", "1u"),
        nmos("xthreshold_sink", "vpk", "itail", "vss", "0.5u", "10u"),
    ]),
    ("peak detectors", [
        pmos("xpeak_a", "det", "vpk", "xa", "1u", "1u"),
        pmos("xpeak_b", "det", "vpk", "xb", "1u", "1u"),
        nmos("xdiode", "det", "det", "vss", "0.5u", "2u"),
    ]),
    ("integrator and bridge gate", [
        pmos("xpullup", "bridge", "vpk", "vrep", "1u", "1u"),
        nmos("xlimit", "bridge", "itail", "limited", "2u", "2.5u"),
        nmos("xpulldown", "limited", "det", "vss", "2u", "2u"),
        {"name": "xintegrator", "cell": "caparray_reg", "nets": ("integrator", "vdd", "vss")},
        {"name": "xripple", "model": "cap_cmim", "nets": ("bridge", "vdd"), "w": "12u", "l": "12u"},
    ]),
]

BUFFER = [
    ("input pair and loads", [
        nmos("xinput_a", "pa", "xa", "iclk", "1u", "0.5u"),
        nmos("xinput_b", "pb", "xb", "iclk", "1u", "0.5u"),
        pmos("xload_a", "pa", "pa", "vdd", "1u", "1u"),
        pmos("xload_b", "pb", "pb", "vdd", "1u", "1u"),
    ]),
    ("output mirrors", [
        pmos("xsource", "o", "pb", "vdd", "1u", "1u"),
        pmos("xturn", "nd", "pa", "vdd", "1u", "1u"),
        nmos("xturn_diode", "nd", "nd", "vss", "0.5u", "1u"),
        nmos("xsink", "o", "nd", "vss", "0.5u", "1u"),
    ]),
    ("inverters", [
        pmos("xinverter1_p", "o1", "o", "vdd", "0.5u", "1u"),
        nmos("xinverter1_n", "o1", "o", "vss", "0.5u", "1u"),
        pmos("xinverter2_p", "o2", "o1", "vdd", "0.5u", "0.5u"),
        nmos("xinverter2_n", "o2", "o1", "vss", "0.5u", "0.5u"),
    ]),
    ("clock driver", [
        pmos("xinverter3_p", "clk", "o2", "vdd", "2u", "0.5u"),
        nmos("xinverter3_n", "clk", "o2", "vss", "1u", "0.5u"),
    ]),
]

CELLS = {
    "wien_reg": (REGULATOR, ("xa", "xb", "bridge", "integrator", "itail", "vdd", "vss")),
    "wien_buf": (BUFFER, ("xa", "xb", "clk", "iclk", "vdd", "vss")),
}


def main(arguments):
    if len(arguments) != 3 or arguments[0] not in CELLS:
        print(f"usage: stubs.py {{{'|'.join(CELLS)}}} SYMBOL_FOLDER OUTPUT", file=sys.stderr)
        return 2
    groups, ports = CELLS[arguments[0]]
    folder = Path(arguments[1])
    try:
        text = schematic(groups, ports, folder)
    except (OSError, ValueError) as error:
        print(f"stubs.py: {arguments[0]}: {error}", file=sys.stderr)
        return 1
    output = Path(arguments[2])
    partial = output.with_suffix(".partial")
    partial.write_text(text)
    partial.replace(output)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
