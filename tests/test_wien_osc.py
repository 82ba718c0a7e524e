import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "blocks" / "wien"))

import stubs  # noqa: E402

SYMBOLS = ROOT / "build" / "xschem"
SPICE = ROOT / "build" / "spice"


def subcircuit(cell):
    """Ports and instance lines of CELL's own subcircuit in its built netlist."""
    path = SPICE / f"{cell}.spice"
    if not path.is_file():
        pytest.fail(f"{path} is not built: run make all")
    text = path.read_text()
    match = re.search(rf"^\.subckt {cell} (.*)\n((?:.*\n)*?)\.ends", text, re.M)
    assert match, f"no .subckt {cell} in {path}"
    lines = [line.split() for line in match[2].splitlines() if line and line[0] in "xX"]
    return match[1].split(), {fields[0]: fields[1:] for fields in lines}


# schematics typed out by stubs.py

@pytest.mark.parametrize("cell", sorted(stubs.CELLS))
def test_committed_schematic_is_the_generator_output(cell):
    if not (SYMBOLS / "resarray_reg.sym").is_file():
        pytest.fail("build/xschem holds no library symbols: run make all")
    groups, ports = stubs.CELLS[cell]
    assert (ROOT / "blocks" / "wien" / f"{cell}.sch").read_text() == \
        stubs.schematic(groups, ports, SYMBOLS)


def test_generator_refuses_a_port_that_no_device_reaches():
    groups, ports = stubs.CELLS["wien_buf"]
    with pytest.raises(ValueError, match="no device reaches port spare"):
        stubs.schematic(groups, ports + ("spare",), SYMBOLS)


def test_generator_refuses_a_wrong_net_count():
    groups = [("pair", [{"name": "xstrings", "cell": "resarray_reg", "nets": ("vdd", "vrep")}])]
    with pytest.raises(ValueError, match="2 nets for 5 pins of resarray_reg"):
        stubs.schematic(groups, ("vdd",), SYMBOLS)


@pytest.mark.parametrize("arguments", [[], ["nocell", "a", "b"], ["wien_reg", "a"]])
def test_generator_usage(arguments, capsys):
    assert stubs.main(arguments) == 2
    assert "usage" in capsys.readouterr().err


def test_generator_names_a_missing_symbol_folder(tmp_path, capsys):
    output = tmp_path / "wien_reg.sch"
    assert stubs.main(["wien_reg", str(tmp_path / "none"), str(output)]) == 1
    assert "wien_reg" in capsys.readouterr().err
    assert not output.exists()


# netlists

def test_regulator_ports_and_feedback():
    ports, instances = subcircuit("wien_reg")
    assert ports == ["xa", "xb", "bridge", "integrator", "itail", "vdd", "vss"]
    # each peak detector's source is an output, its drain the mirror's diode
    assert instances["xpeak_a"][:3] == ["det", "vpk", "xa"]
    assert instances["xpeak_b"][:3] == ["det", "vpk", "xb"]
    # the pull-down reaches the bridge gate through the limit on the tail line
    assert instances["xpulldown"][:3] == ["limited", "det", "vss"]
    assert instances["xlimit"][:3] == ["bridge", "itail", "limited"]
    assert instances["xpullup"][:3] == ["bridge", "vpk", "vrep"]
    # the integrator's top plate on the zero string, its bottom plate on vdd
    assert instances["xintegrator"] == ["integrator", "vdd", "vss", "caparray_reg"]
    assert instances["xstrings"] == ["vdd", "vrep", "bridge", "integrator", "vss", "resarray_reg"]


def test_buffer_ports():
    ports, instances = subcircuit("wien_buf")
    assert ports == ["xa", "xb", "clk", "iclk", "vdd", "vss"]
    assert instances["xinput_a"][:3] == ["pa", "xa", "iclk"]
    assert instances["xinverter3_p"][:3] == ["clk", "o2", "vdd"]


def test_oscillator_crosses_each_gate_to_the_other_network():
    ports, instances = subcircuit("wien_osc")
    assert ports == ["vdd", "vss", "outp", "outn", "clk"]
    amp = instances["xamp"]
    assert amp[:4] == ["nb", "na", "outp", "outn"]
    assert instances["xres"][:6] == ["vdd", "vbn", "outp", "outn", "na", "nb"]
    assert instances["xcap"][:4] == ["outp", "na", "outn", "nb"]
    assert instances["xreg"][:4] == ["outp", "outn", "bridge", "integrator"]
    assert amp[8] == "bridge"
    assert instances["xbias"][-1] == "bias_gen"
