import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy
import pytest
from kit_ngspice import run_deck
from sweep_files import DAMAGES, complex_columns, damage, figure_lines, log_sweep, run, write_sweep

from spec import nodecap

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
# node: (capacitance, arms), in F
NODES = {
    "sa": (45e-15, 0.0),
    "sb": (48e-15, 0.0),
    "na": (22e-15, 663e-15),
    "nb": (23.5e-15, 663e-15),
    "xa": (12e-15, 100e-15),
    "xb": (12.5e-15, 100e-15),
}


def node_columns(frequency, node, capacitance, arms, slope=0.0, conductance=25e-6):
    """The deck's columns for NODE: the voltage for 1 A into a conductance
    and a capacitance, which moves by SLOPE per unit of ln(f / 6 MHz), and
    the arms' capacitance."""
    total = capacitance * (1.0 + slope * numpy.log(frequency / 6e6)) + arms
    voltage = 1.0 / (conductance + 2j * numpy.pi * frequency * total)
    return {**complex_columns(node, voltage), f"{node}_arm": numpy.full(frequency.size, arms)}


def nodecap_file(path, nodes=NODES, frequency=None, slope=0.0):
    frequency = log_sweep(1e6, 100e6) if frequency is None else frequency
    columns = {}
    for node, (capacitance, arms) in nodes.items():
        columns.update(node_columns(frequency, node, capacitance, arms, slope))
    return write_sweep(path, frequency, columns)


def figures_of(capsys, path):
    status, figures, err = run(nodecap, capsys, path)
    assert status == 0, err
    return figures


def refused(capsys, path, message):
    status, figures, err = run(nodecap, capsys, path)
    assert status == 1 and figures == []
    assert message in err


def femtofarads(*nodes):
    return [pytest.approx(NODES[node][0] * 1e15, rel=1e-3) for node in nodes]


# known answers

def loads(*halves, nodes=NODES):
    """cx + cn/2 of each half in fF, by hand."""
    return [pytest.approx(1e15 * (nodes[f"x{half}"][0] + 0.5 * nodes[f"n{half}"][0]), rel=1e-3)
            for half in halves]


@pytest.mark.parametrize("slope", [0.0, 0.3])
def test_every_pair(tmp_path, capsys, slope):
    figures = figures_of(capsys, nodecap_file(tmp_path / "nodecap.dat", slope=slope))
    assert [name for name, _ in figures] == ["cs_ff", "cs_ff", "cn_ff", "cn_ff", "cx_ff", "cx_ff",
                                             "load_ff", "load_ff"]
    assert [value for _, value in figures] == femtofarads("sa", "sb", "na", "nb", "xa", "xb") \
        + loads("a", "b")


def test_load_by_hand(tmp_path, capsys):
    # 12 + 22/2 = 23 fF and 12.5 + 23.5/2 = 24.25 fF
    figures = figures_of(capsys, nodecap_file(tmp_path / "nodecap.dat"))
    assert figures[-2:] == [("load_ff", pytest.approx(23.0, rel=1e-3)),
                            ("load_ff", pytest.approx(24.25, rel=1e-3))]


@pytest.mark.parametrize("larger", ["a", "b"])
def test_load_keeps_each_half(tmp_path, capsys, larger):
    # the halves differ in both orders; each prints its own load, a first
    other = "b" if larger == "a" else "a"
    nodes = dict(NODES, **{f"x{larger}": (30e-15, 100e-15), f"x{other}": (10e-15, 100e-15)})
    figures = figures_of(capsys, nodecap_file(tmp_path / "nodecap.dat", nodes))
    assert [value for name, value in figures if name == "load_ff"] == loads("a", "b", nodes=nodes)


def test_no_load_without_outputs(tmp_path, capsys):
    nodes = {node: NODES[node] for node in ("sa", "sb", "na", "nb")}
    figures = figures_of(capsys, nodecap_file(tmp_path / "nodecap.dat", nodes))
    assert "load_ff" not in [name for name, _ in figures]


def test_sweep_point(tmp_path, capsys):
    frequency = numpy.array([5e6, 6e6, 7e6])
    figures = figures_of(capsys, nodecap_file(tmp_path / "nodecap.dat", frequency=frequency, slope=0.5))
    assert [value for _, value in figures] == femtofarads("sa", "sb", "na", "nb", "xa", "xb") \
        + loads("a", "b")


@pytest.mark.parametrize("pair, figure", [(("sa", "sb"), "cs_ff"), (("na", "nb"), "cn_ff"),
                                          (("xa", "xb"), "cx_ff")])
def test_one_pair(tmp_path, capsys, pair, figure):
    nodes = {node: NODES[node] for node in pair}
    figures = figures_of(capsys, nodecap_file(tmp_path / "nodecap.dat", nodes))
    assert figures == [(figure, value) for value in femtofarads(*pair)]


def test_nodes_swapped(tmp_path, capsys):
    # b's values under a's names print b's value first
    nodes = {"na": NODES["nb"], "nb": NODES["na"]}
    figures = figures_of(capsys, nodecap_file(tmp_path / "nodecap.dat", nodes))
    assert figures == [("cn_ff", value) for value in femtofarads("nb", "na")]


def test_column_order(tmp_path, capsys):
    # the file's column order does not change what is printed, nor its order
    path = nodecap_file(tmp_path / "nodecap.dat")
    rows = [line.split() for line in path.read_text().splitlines()]
    order = [0] + list(range(len(rows[0]) - 1, 0, -1))
    path.write_text("\n".join(" ".join(row[index] for index in order) for row in rows) + "\n")
    assert path.read_text().split()[1] == "xb_arm"
    figures = figures_of(capsys, path)
    assert [value for _, value in figures] == femtofarads("sa", "sb", "na", "nb", "xa", "xb") \
        + loads("a", "b")


def test_negative_after_removal(tmp_path, capsys):
    # arms larger than the node's whole capacitance are printed as they come out
    nodes = {"xa": (12e-15, 100e-15), "xb": (-3e-15, 100e-15)}
    figures = figures_of(capsys, nodecap_file(tmp_path / "nodecap.dat", nodes))
    assert figures == [("cx_ff", pytest.approx(12.0, rel=1e-3)), ("cx_ff", pytest.approx(-3.0, rel=1e-3))]


# columns that must fail

@pytest.mark.parametrize("old, new, message", [
    ("sb_im", "qb_im", "column qb_im belongs to no known node"),
    ("na_arm", "na_cap", "column na_cap belongs to no known node"),
    ("xa_re", "xa", "column xa belongs to no known node"),
])
def test_unknown_column(tmp_path, capsys, old, new, message):
    path = nodecap_file(tmp_path / "nodecap.dat")
    path.write_text(path.read_text().replace(old, new, 1))
    refused(capsys, path, message)


@pytest.mark.parametrize("dropped, message", [
    ("nb_im", "node nb lacks nb_im"),
    ("sa_arm", "node sa lacks sa_arm"),
    ("xb_re xb_im", "node xb lacks xb_re, xb_im"),
])
def test_orphan_column(tmp_path, capsys, dropped, message):
    path = nodecap_file(tmp_path / "nodecap.dat")
    rows = [line.split() for line in path.read_text().splitlines()]
    keep = [index for index, name in enumerate(rows[0]) if name not in dropped.split()]
    path.write_text("\n".join(" ".join(row[index] for index in keep) for row in rows) + "\n")
    refused(capsys, path, message)


@pytest.mark.parametrize("present, absent", [("na", "nb"), ("nb", "na"), ("xa", "xb")])
def test_lone_node(tmp_path, capsys, present, absent):
    nodes = {"sa": NODES["sa"], "sb": NODES["sb"], present: NODES[present]}
    refused(capsys, nodecap_file(tmp_path / "nodecap.dat", nodes), f"node {present} has no partner")


def test_no_pair(tmp_path, capsys):
    refused(capsys, nodecap_file(tmp_path / "nodecap.dat", {}), "holds no pair")


@pytest.mark.parametrize("value, message", [("0.0", "zero voltage"), ("1e-320", "not a finite number")])
def test_voltage_without_capacitance(tmp_path, capsys, value, message):
    path = nodecap_file(tmp_path / "nodecap.dat")
    rows = [line.split() for line in path.read_text().splitlines()]
    for name in ("nb_re", "nb_im"):
        rows[7][rows[0].index(name)] = value
    path.write_text("\n".join(" ".join(row) for row in rows) + "\n")
    refused(capsys, path, message)


@pytest.mark.parametrize("start, stop", [(1e6, 5.9999e6), (6.0001e6, 100e6)])
def test_outside_sweep(tmp_path, capsys, start, stop):
    path = nodecap_file(tmp_path / "nodecap.dat", frequency=numpy.geomspace(start, stop, 20))
    refused(capsys, path, "not 6 MHz")


@pytest.mark.parametrize("kind", DAMAGES)
def test_damaged_file(tmp_path, capsys, kind):
    path = nodecap_file(tmp_path / "nodecap.dat")
    status, figures, err = run(nodecap, capsys, damage(path, kind))
    assert status == 1 and figures == []
    assert str(path) in err

def test_script_reads_signoff_folder(tmp_path):
    nodecap_file(tmp_path / nodecap.DATA_FILE, {node: NODES[node] for node in ("na", "nb")})
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, "spec/nodecap.py"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert result.stdout == "cn_ff = 22\ncn_ff = 23.5\n"



# one kit capacitor and one kit MOS gate against hand values

EPSILON_0 = 8.854e-12
CHARGE = 1.602e-19
THERMAL_VOLTAGE = 1.380649e-23 * 300.15 / 1.602176634e-19


def cap_cmim_hand(width, length):
    """cap_cmim at cap_typ, sizes in um: cmim_core in capacitors_mod.lib has
    CJ = cap_carea, which cornerCAP.lib sets to 1.5e-15 F/um2 in cap_typ, and
    CJSW = 40e-18 F/um over the perimeter 2 (w + l). The subcircuit hands the
    sizes over in um (sf = 1e-6, scale = 1). 6.6 x 6.6 um gives 66.40 fF."""
    return 1.5e-15 * width * length + 40e-18 * 2 * (width + length)


def hv_nmos_hand(width, length, fingers, current):
    """Gate capacitance of sg13_hv_nmos in saturation with source, bulk and
    drain at AC ground, sizes in um, as (intrinsic, total) in F.

    The numbers are those of sg13g2_hv_nmos_psp in sg13g2_moshv_parm.lib;
    every factor that mos_tt sets on them is 1. 20/0.5 um with 4 fingers at
    15 uA gives 19.3 fF intrinsic and 32.8 fF in all.
    """
    oxide = 3.9 * EPSILON_0 / 7.4256e-9                                  # epsroxo, toxo: 4.65 fF/um2
    finger = width / fingers
    # effective length and width, and those of the charge
    length_effective = length + 0.03499 * (1 - 0.09125 / length) - 2 * 0.063866   # lvaro, lvarl, lap
    length_charge = length_effective + 0.052202                         # dlq
    width_effective = finger - 2 * 0.03                                  # wot
    width_charge = width_effective + 0.03                                # dwq
    channel = oxide * width_charge * length_charge * fingers * 1e-12     # 41.9 fF
    # each overlap, lov at toxovo = toxo; with swjunasym = 0 the drain side takes the source's values
    overlap = oxide * width_charge * 0.063866 * fingers * 1e-12          # 5.90 fF
    # outer fringe, cfrw = pre_layout * 1.2e-16 / ng per um of finger width, each side
    fringe = 1.2e-16 / fingers * finger * fingers                        # 0.60 fF
    # gate-bulk overlap, cgbovl per um of length and finger
    gate_bulk = 2.522e-16 * length * fingers                             # 0.50 fF

    # Moderate inversion, so the channel part follows the EKV charge model
    # with the slope factor from nsubo and the mobility uo. In strong
    # inversion it would be the usual 2/3 of the channel, 27.9 fF, which
    # alone puts the total 36% above the model.
    doping = 1.8552e23                                                   # nsubo, 1/m3
    fermi = THERMAL_VOLTAGE * math.log(doping / 1e16)                    # 0.433 V
    body = math.sqrt(2 * CHARGE * 11.7 * EPSILON_0 * doping) / oxide     # 0.534 V^0.5
    slope = 1 + body / (2 * math.sqrt(2 * fermi))                        # 1.29
    specific = (2 * slope * 0.046687 * oxide * width_effective * fingers / length_effective
                * THERMAL_VOLTAGE ** 2)                                  # uo: 18.4 uA
    inversion = current / specific                                       # 0.81
    charge = (math.sqrt(1 + 4 * inversion) - 1) / 2                      # source charge, 0.53
    # Q_G = W L Cox (VG - VFB - psi_p) + |Q_I| / n, differentiated in VG,
    # with the mean channel charge q (4q + 3) / (6 (q + 1)) in saturation
    intrinsic = channel * ((1 - 1 / slope) + 2 / slope * charge / (2 * charge + 1)
                           * (4 * charge ** 2 + 8 * charge + 3) / (6 * (charge + 1) ** 2))
    return intrinsic, intrinsic + 2 * overlap + 2 * fringe + gate_bulk


@pytest.fixture(scope="module")
def kit_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("nodecap_kit")
    shutil.copy(CASES / "nodecap_kit.sp", folder)
    result = run_deck(folder, "nodecap_kit.sp", "cornerMOShv.lib")
    if result.returncode != 0 or not (folder / nodecap.DATA_FILE).is_file():
        pytest.fail(f"ngspice failed in {folder}:\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}")
    model = dict(re.findall(r"^(cgg_\w+) = (\S+)$", result.stdout, re.MULTILINE))
    if set(model) != {"cgg_intrinsic", "cgg_model"}:
        pytest.fail(f"ngspice printed no gate capacitance of the model:\n{result.stdout[-2000:]}")
    post = subprocess.run([sys.executable, "spec/nodecap.py"], cwd=ROOT,
                          env=dict(os.environ, SIGNOFF_DIR=str(folder)),
                          capture_output=True, text=True, timeout=60)
    if post.returncode != 0:
        pytest.fail(f"nodecap.py failed on {folder}:\n{post.stderr}")
    figures = figure_lines(post.stdout)
    assert [name for name, _ in figures] == ["cn_ff", "cn_ff"]
    return [value * 1e-15 for _, value in figures], {name: float(value) for name, value in model.items()}


def test_kit_capacitor(kit_run):
    (capacitor, _), _ = kit_run
    assert cap_cmim_hand(6.6, 6.6) == pytest.approx(66.40e-15, rel=1e-3)
    assert capacitor == pytest.approx(cap_cmim_hand(6.6, 6.6), rel=0.02)


def test_kit_mos_gate(kit_run):
    (_, gate), model = kit_run
    intrinsic, total = hv_nmos_hand(20.0, 0.5, 4, 15e-6)
    assert gate == pytest.approx(total, rel=0.15)
    assert model["cgg_intrinsic"] == pytest.approx(intrinsic, rel=0.15)
    assert gate == pytest.approx(model["cgg_model"], rel=0.01)
