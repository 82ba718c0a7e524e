import os
import subprocess
import sys
from pathlib import Path

import numpy
import pytest
from sweep_files import DAMAGES, complex_columns, damage, log_sweep, run, write_sweep

from spec import nodecap

ROOT = Path(__file__).resolve().parent.parent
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

@pytest.mark.parametrize("slope", [0.0, 0.3])
def test_every_pair(tmp_path, capsys, slope):
    figures = figures_of(capsys, nodecap_file(tmp_path / "nodecap.dat", slope=slope))
    assert [name for name, _ in figures] == ["cs_ff", "cs_ff", "cn_ff", "cn_ff", "cx_ff", "cx_ff"]
    assert [value for _, value in figures] == femtofarads("sa", "sb", "na", "nb", "xa", "xb")


def test_sweep_point(tmp_path, capsys):
    frequency = numpy.array([5e6, 6e6, 7e6])
    figures = figures_of(capsys, nodecap_file(tmp_path / "nodecap.dat", frequency=frequency, slope=0.5))
    assert [value for _, value in figures] == femtofarads("sa", "sb", "na", "nb", "xa", "xb")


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
    assert [value for _, value in figures] == femtofarads("sa", "sb", "na", "nb", "xa", "xb")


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
