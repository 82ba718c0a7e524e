import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BUILT = ROOT / "build" / "test"


def symbols():
    found = sorted((BUILT / "xschem").glob("*.sym"))
    if not found:
        pytest.fail(f"no symbols under {BUILT / 'xschem'}: run make test-tcl first")
    return found


def subcircuit_ports(cell):
    text = (BUILT / "spice" / f"{cell}.spice").read_text()
    match = re.search(rf"^\.subckt {cell} (.*)$", text, re.M)
    assert match, f"no .subckt line in {cell}.spice"
    return match.group(1).split()


def pins_of(symbol):
    pins = []
    for line in symbol.read_text().splitlines():
        match = re.match(r"B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\S+) dir=(\S+) ", line)
        if match:
            x0, y0, x1, y1 = map(float, match.group(1, 2, 3, 4))
            pins.append((match.group(5), match.group(6), (x0 + x1) / 2, (y0 + y1) / 2))
    return pins


def netlisted_pins(symbol, folder):
    # a port of the schematic on each pin names its net after the pin and
    # drives it, so that xschem's netlist checks pass
    port = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}
    labels = "".join(f"C {{{port[direction]}}} {x:g} {y:g} 0 0 {{name=p{i} lab={name}}}\n"
                     for i, (name, direction, x, y) in enumerate(pins_of(symbol)))
    schematic = folder / "one.sch"
    schematic.write_text(
        "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
        f"C {{{symbol}}} 0 0 0 0 {{name=x1}}\n" + labels)
    home = folder / "home"
    (home / ".xschem").mkdir(parents=True)
    env = dict(os.environ, HOME=str(home))
    subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--tcl", "set undo_type memory",
                    "-o", str(folder), str(schematic)],
                   check=True, capture_output=True, timeout=120, env=env)
    text = (folder / "one.spice").read_text()
    match = re.search(r"^x1 (.*)$", text, re.M)
    assert match, f"xschem wrote no instance line for {symbol.name}"
    *nets, name = match.group(1).split()
    return name, nets


def test_every_symbol_netlists_in_subcircuit_order(tmp_path):
    for symbol in symbols():
        cell = symbol.stem
        folder = tmp_path / cell
        folder.mkdir()
        name, nets = netlisted_pins(symbol, folder)
        assert name == cell
        assert nets == subcircuit_ports(cell), cell
