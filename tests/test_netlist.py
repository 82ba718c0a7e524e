import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "blocks"))

import netlist  # noqa: E402

# the generator tests write the library cells here (make test-tcl)
BUILT = ROOT / "build" / "test"
BIAS = ROOT / "blocks" / "bias"
WIEN = ROOT / "blocks" / "wien"
# block, its library cell and the instance that places it
BLOCKS = [("wien_res", "resarray_wien", "xresistors"), ("wien_cap", "caparray_osc", "xcapacitors")]


def symbol_pins(path):
    return re.findall(r"^B 5 \S+ \S+ \S+ \S+ \{name=(\S+) ", path.read_text(), re.M)


def run_netlist(schematic, rcfile, output, folder=BUILT / "spice"):
    return netlist.main([str(schematic), str(rcfile), str(folder), str(output)])


def built(cell):
    for path in (BUILT / "spice" / f"{cell}.spice", BUILT / "xschem" / f"{cell}.sym"):
        if not path.is_file():
            pytest.fail(f"no {path}: run make test-tcl first")


# arguments

def test_bad_arguments_are_named(tmp_path, capsys):
    schematic = BIAS / "bias_gen.sch"
    rcfile = BIAS / "xschemrc"
    output = tmp_path / "out.spice"
    assert netlist.main([str(schematic)]) == 2
    assert "usage: netlist.py SCHEMATIC RCFILE SPICE_FOLDER OUTPUT" in capsys.readouterr().err
    assert run_netlist(tmp_path / "absent.sch", rcfile, output) == 1
    assert f"cannot read {tmp_path / 'absent.sch'}" in capsys.readouterr().err
    assert run_netlist(BIAS / "bias_gen.sym", rcfile, output) == 1
    assert "bias_gen.sym is not an xschem schematic (.sch)" in capsys.readouterr().err
    garbled = tmp_path / "garbled.sch"
    garbled.write_text("C {resarray_bias.sym} 0 0 0 0 {name=x1}\n")
    assert run_netlist(garbled, rcfile, output) == 1
    assert "garbled.sch is not an xschem schematic: no version line" in capsys.readouterr().err
    assert run_netlist(schematic, tmp_path / "xschemrc", output) == 1
    assert f"no xschem rc file {tmp_path / 'xschemrc'}" in capsys.readouterr().err
    assert run_netlist(schematic, rcfile, output, folder=tmp_path / "cells" / "spice") == 1
    assert f"no symbol folder {tmp_path / 'cells' / 'xschem'}: run make cells" in capsys.readouterr().err
    assert not output.exists()


# network cells

@pytest.mark.parametrize("block, cell, instance", BLOCKS)
def test_block_netlists_in_symbol_order_with_one_library_cell(tmp_path, block, cell, instance):
    built(cell)
    output = tmp_path / f"{block}.spice"
    assert run_netlist(WIEN / f"{block}.sch", WIEN / "xschemrc", output) == 0
    text = output.read_text()
    ports = re.search(rf"^\.subckt {block} (.*)$", text, re.M).group(1).split()
    assert ports == symbol_pins(WIEN / f"{block}.sym")
    body = re.search(rf"^\.subckt {block} .*?^\.ends$", text, re.M | re.S).group(0)
    lines = [line.split() for line in body.splitlines() if re.match(r"^x", line, re.I)]
    assert [(line[0], line[-1]) for line in lines] == [(instance, cell)]
    assert len(re.findall(rf"^\.subckt {cell} ", text, re.M)) == 1
    # every pin of the library cell is wired to a port of the block
    cell_ports = re.search(rf"^\.subckt {cell} (.*)$", text, re.M).group(1).split()
    assert len(lines[0]) == len(cell_ports) + 2
    assert set(lines[0][1:-1]) == set(ports)


def test_network_resistors_join_each_string_to_its_nodes(tmp_path):
    built("resarray_wien")
    output = tmp_path / "wien_res.spice"
    assert run_netlist(WIEN / "wien_res.sch", WIEN / "xschemrc", output) == 0
    nets = re.search(r"^xresistors (.*) resarray_wien$", output.read_text(), re.M).group(1).split()
    assert nets == ["xa", "vdd", "na", "vbn", "xb", "vdd", "nb", "vbn",
                    "sa", "sb", "sa", "ba", "sb", "bb", "vss"]


def test_network_capacitors_face_their_bottom_plates_to_n_and_vss(tmp_path):
    built("caparray_osc")
    output = tmp_path / "wien_cap.spice"
    assert run_netlist(WIEN / "wien_cap.sch", WIEN / "xschemrc", output) == 0
    nets = re.search(r"^xcapacitors (.*) caparray_osc$", output.read_text(), re.M).group(1).split()
    # caparray_osc puts every group's bottom plates on its n port
    assert nets == ["xa", "na", "na", "vss", "xb", "nb", "nb", "vss", "vss"]


def test_missing_symbol_stops_the_netlist_and_writes_nothing(tmp_path, capsys):
    built("resarray_wien")
    schematic = tmp_path / "wien_res.sch"
    schematic.write_text((WIEN / "wien_res.sch").read_text()
                         .replace("{resarray_wien.sym}", "{resarray_missing.sym}"))
    output = tmp_path / "out" / "wien_res.spice"
    assert run_netlist(schematic, WIEN / "xschemrc", output) == 1
    assert "xschem found no symbol for resarray_missing (xresistors): run make cells" \
        in capsys.readouterr().err
    assert not output.exists()
    assert not output.with_name("wien_res.spice.partial").exists()


# assembly, on small made-up inputs

SCHEMATIC = """v {xschem version=3.4.7 file_version=1.2}
C {iopin.sym} -400 -560 0 0 {name=p1 lab=vdd}
C {mirror_bias_start.sym} 200 200 0 0 {name=xstart}
C {lab_pin.sym} 100 200 0 0 {name=l33 sig_type=std_logic lab=start}
C {resarray_bias.sym} 920 -360 0 0 {name=xresistor}
"""
NETLIST = """** sch_path: bias_gen.sch
.subckt bias_gen vdd vss
xstart start pmos_gate vss vss mirror_bias_start
xresistor resistor vss replica_source vss vss resarray_bias
.ends
"""


def spice_folder(tmp_path, cells=("mirror_bias_start", "resarray_bias")):
    folder = tmp_path / "spice"
    folder.mkdir()
    for cell in cells:
        (folder / f"{cell}.spice").write_text(f".subckt {cell} a b\nR1 a b 1k\n.ends {cell}\n")
    return folder


def test_netlist_appends_each_cell_once(tmp_path):
    wanted = netlist.schematic_instances(SCHEMATIC)
    assert wanted == [("xstart", "mirror_bias_start", False), ("xresistor", "resarray_bias", False)]
    text = netlist.assemble(NETLIST, wanted, str(spice_folder(tmp_path)), "bias_gen")
    assert re.findall(r"^\.subckt (\S+)", text, re.M) == ["bias_gen", "mirror_bias_start",
                                                          "resarray_bias"]


def test_netlist_fails_a_missing_symbol(tmp_path):
    missing = NETLIST.replace("xresistor resistor vss replica_source vss vss resarray_bias",
                              "*  xresistor -  resarray_bias  IS MISSING !!!!")
    with pytest.raises(netlist.NetlistError, match=r"no symbol for resarray_bias \(xresistor\)"):
        netlist.assemble(missing, netlist.schematic_instances(SCHEMATIC), str(spice_folder(tmp_path)),
                         "bias_gen")


def test_netlist_fails_a_missing_or_garbled_cell(tmp_path):
    wanted = netlist.schematic_instances(SCHEMATIC)
    folder = spice_folder(tmp_path, cells=("mirror_bias_start",))
    with pytest.raises(netlist.NetlistError, match="resarray_bias.spice"):
        netlist.assemble(NETLIST, wanted, str(folder), "bias_gen")
    (folder / "resarray_bias.spice").write_text("R1 a b 1k\n")
    with pytest.raises(netlist.NetlistError, match="no whole .subckt resarray_bias"):
        netlist.assemble(NETLIST, wanted, str(folder), "bias_gen")


def test_netlist_fails_a_wrong_or_absent_line(tmp_path):
    wanted = netlist.schematic_instances(SCHEMATIC)
    folder = str(spice_folder(tmp_path))
    with pytest.raises(netlist.NetlistError, match="no line for xstart"):
        netlist.assemble(NETLIST.replace("vss mirror_bias_start", "vss mirror_bias_kick"), wanted,
                         folder, "bias_gen")
    with pytest.raises(netlist.NetlistError, match="no .subckt bias_gen"):
        netlist.assemble(NETLIST.replace(".subckt bias_gen", "*.subckt bias_gen"), wanted, folder,
                         "bias_gen")
    with pytest.raises(netlist.NetlistError, match="no .subckt wien_res"):
        netlist.assemble(NETLIST, wanted, folder, "wien_res")
    with pytest.raises(netlist.NetlistError, match="places no cell or device"):
        netlist.schematic_instances("v {xschem version=3.4.7 file_version=1.2}\n")


# kit devices beside the library cells

KIT_SCHEMATIC = SCHEMATIC + """C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=xswitch
lvs_format="@name @pinlist @model w=@w l=@l ng=@ng" w=4u l=0.5u ng=1 model=sg13_hv_nmos}
"""
KIT_NETLIST = NETLIST.replace(".ends", "xswitch a g b vss sg13_hv_nmos w=4u l=0.5u ng=1\n.ends")


def test_netlist_keeps_kit_devices_and_appends_no_cell_for_them(tmp_path):
    wanted = netlist.schematic_instances(KIT_SCHEMATIC)
    assert wanted[-1] == ("xswitch", "sg13_hv_nmos", True)
    text = netlist.assemble(KIT_NETLIST, wanted, str(spice_folder(tmp_path)), "bias_gen")
    assert "xswitch a g b vss sg13_hv_nmos w=4u l=0.5u ng=1" in text
    assert re.findall(r"^\.subckt (\S+)", text, re.M) == ["bias_gen", "mirror_bias_start",
                                                          "resarray_bias"]


def test_netlist_fails_a_kit_device_without_its_symbol(tmp_path):
    wanted = netlist.schematic_instances(KIT_SCHEMATIC)
    missing = KIT_NETLIST.replace("xswitch a g b vss sg13_hv_nmos", "xswitch sg13_hv_nmos")
    with pytest.raises(netlist.NetlistError, match=r"no symbol for sg13_hv_nmos \(xswitch\): is the kit"):
        netlist.assemble(missing, wanted, str(spice_folder(tmp_path)), "bias_gen")


def test_netlist_fails_multipliers_and_parameters_on_cells(tmp_path):
    wanted = netlist.schematic_instances(KIT_SCHEMATIC)
    folder = str(spice_folder(tmp_path))
    with pytest.raises(netlist.NetlistError, match="m=2 on xswitch of sg13_hv_nmos: repeat the instance"):
        netlist.assemble(KIT_NETLIST.replace("ng=1\n", "ng=1 m=2\n"), wanted, folder, "bias_gen")
    assert "ng=1 m=1" in netlist.assemble(KIT_NETLIST.replace("ng=1\n", "ng=1 m=1\n"), wanted,
                                          folder, "bias_gen")
    with pytest.raises(netlist.NetlistError, match="parameters on xstart of mirror_bias_start"):
        netlist.assemble(KIT_NETLIST.replace("vss mirror_bias_start", "vss mirror_bias_start m=2"),
                         wanted, folder, "bias_gen")
    with pytest.raises(netlist.NetlistError, match="parameters on xresistor of resarray_bias"):
        netlist.assemble(KIT_NETLIST.replace("vss resarray_bias", "vss resarray_bias w=1u"),
                         wanted, folder, "bias_gen")
