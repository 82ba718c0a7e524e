import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "blocks" / "bias"))
sys.path.insert(0, str(ROOT / "blocks"))

import compare_cells  # noqa: E402
import netlist  # noqa: E402

# the generator tests write the library cells here (make test-tcl)
BUILT = ROOT / "build" / "test"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MAGIC = ["magic", "-dnull", "-noconsole", "-rcfile",
         f"{PDK_ROOT}/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"]
SUB_CELLS = ["mirror_bias_sink", "mirror_bias_core", "mirror_bias_cascode", "mirror_bias_source",
             "mirror_bias_replica", "mirror_bias_start", "mirror_bias_kick", "mirror_bias_drop",
             "diffpair_bias_pull", "resarray_bias"]


def build_copy(folder, leave_out=()):
    """A build folder with the built cells, less those left out."""
    for kind in ("mag", "gds"):
        source = BUILT / kind
        for cell in SUB_CELLS:
            if not (source / f"{cell}.{kind}").is_file():
                pytest.fail(f"no {cell}.{kind} under {source}: run make test-tcl first")
        (folder / kind).mkdir(parents=True)
        for path in source.glob(f"*.{kind}"):
            if path.stem not in leave_out:
                shutil.copy(path, folder / kind / path.name)
    return folder


def run_layout(folder):
    environment = dict(os.environ, ELAPRIM_BUILD=str(folder), PDK_ROOT=PDK_ROOT)
    return subprocess.run(MAGIC + [str(ROOT / "blocks" / "bias" / "layout.tcl")], cwd=ROOT,
                          capture_output=True, text=True, timeout=300, env=environment)


def layout_ports(path):
    ports = []
    name = None
    for line in path.read_text().splitlines():
        label = re.match(r"^[fr]?label \S+ .* (\S+)$", line)
        if label:
            name = label.group(1)
            continue
        port = re.match(r"^port (\d+) ", line)
        if port and name:
            ports.append((int(port.group(1)), name))
            name = None
    return [name for _, name in sorted(ports)]


# layout script

def test_missing_sub_cell_stops_the_layout_and_leaves_no_view(tmp_path):
    folder = build_copy(tmp_path / "build", leave_out={"mirror_bias_kick"})
    # views of an earlier run must not survive a failed one
    (folder / "mag" / "bias_gen.mag").write_text("magic\n")
    (folder / "gds" / "bias_gen.gds").write_bytes(b"old")
    run = run_layout(folder)
    assert run.returncode == 1
    assert "sub-cell mirror_bias_kick is missing" in run.stdout + run.stderr
    assert not (folder / "mag" / "bias_gen.mag").exists()
    assert not (folder / "gds" / "bias_gen.gds").exists()
    assert not (folder / "tmp" / "bias_gen").exists()


def test_pin_off_metal2_stops_the_layout(tmp_path):
    folder = build_copy(tmp_path / "build")
    path = folder / "mag" / "mirror_bias_start.mag"
    text, count = re.subn(r"^rlabel metal2 (.*) in$", r"rlabel metal1 \1 in", path.read_text(),
                          flags=re.M)
    assert count == 1
    path.write_text(text)
    run = run_layout(folder)
    assert run.returncode == 1
    assert "mirror_bias_start: port in is not on metal2" in run.stdout + run.stderr
    assert not (folder / "mag" / "bias_gen.mag").exists()
    assert not (folder / "gds" / "bias_gen.gds").exists()


def test_pair_pin_off_metal3_stops_the_layout(tmp_path):
    # a diffpair's pins are reached on its Metal3 risers
    folder = build_copy(tmp_path / "build")
    path = folder / "mag" / "diffpair_bias_pull.mag"
    text, count = re.subn(r"^rlabel metal3 (.*) db$", r"rlabel metal2 \1 db", path.read_text(),
                          flags=re.M)
    assert count == 1
    path.write_text(text)
    run = run_layout(folder)
    assert run.returncode == 1
    assert "diffpair_bias_pull: port db is not on metal3" in run.stdout + run.stderr
    assert not (folder / "mag" / "bias_gen.mag").exists()
    assert not (folder / "gds" / "bias_gen.gds").exists()


def test_changed_sub_cell_stops_the_layout(tmp_path):
    folder = build_copy(tmp_path / "build")
    # the GDS that the generator wrote no longer matches the layout placed
    layout = db.Layout()
    layout.read(str(folder / "gds" / "mirror_bias_start.gds"))
    top = layout.top_cells()[0]
    top.shapes(layout.layer(14, 0)).insert(db.DBox(0, 0, 1, 1))
    layout.write(str(folder / "gds" / "mirror_bias_start.gds"))
    run = run_layout(folder)
    assert run.returncode == 1
    assert "mirror_bias_start differs" in run.stdout + run.stderr
    assert not (folder / "mag" / "bias_gen.mag").exists()
    assert not (folder / "gds" / "bias_gen.gds").exists()
    assert not (folder / "tmp" / "bias_gen").exists()


def test_layout_writes_both_views_with_ports_in_subcircuit_order(tmp_path):
    folder = build_copy(tmp_path / "build")
    run = run_layout(folder)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    magic = folder / "mag" / "bias_gen.mag"
    assert (folder / "gds" / "bias_gen.gds").is_file()
    assert not re.search(r"^use \S+ +\S+ +\S", magic.read_text(), re.M), "a use line keeps a folder"
    spice = tmp_path / "bias_gen.spice"
    assert netlist.main([str(ROOT / "blocks" / "bias" / "bias_gen.sch"),
                         str(ROOT / "blocks" / "bias" / "xschemrc"), str(BUILT / "spice"),
                         str(spice)]) == 0
    subcircuit = re.search(r"^\.subckt bias_gen (.*)$", spice.read_text(), re.M).group(1).split()
    assert layout_ports(magic) == subcircuit
    assert compare_cells.compare(str(folder / "gds" / "bias_gen.gds"),
                                 str(folder / "gds")) == sorted(SUB_CELLS)


# sub-cell comparison

def write_gds(path, cells, top=None):
    """cells: name to list of (layer, datatype, box); top places each once."""
    layout = db.Layout()
    layout.dbu = 0.001
    made = {}
    for name, boxes in cells.items():
        cell = layout.create_cell(name)
        for layer, datatype, box in boxes:
            cell.shapes(layout.layer(layer, datatype)).insert(db.DBox(*box))
        made[name] = cell
    if top is not None:
        parent = layout.create_cell(top)
        for index, cell in enumerate(made.values()):
            parent.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(10 * index, 0))))
    layout.write(str(path))
    return path


UNIT = [(8, 0, (0, 0, 2, 1)), (14, 0, (0, 0, 1, 1))]


def test_compare_passes_equal_cells(tmp_path):
    write_gds(tmp_path / "unit.gds", {"unit": UNIT})
    top = write_gds(tmp_path / "top.gds", {"unit": UNIT}, top="top")
    assert compare_cells.compare(str(top), str(tmp_path)) == ["unit"]


@pytest.mark.parametrize("placed, layer", [
    ([UNIT[0]], "14/0"),
    (UNIT + [(111, 0, (0, 0, 1, 1))], "111/0"),
    ([(8, 0, (0, 0, 2.005, 1)), UNIT[1]], "8/0"),
])
def test_compare_fails_a_changed_cell(tmp_path, placed, layer):
    folder = tmp_path / "cells"
    folder.mkdir()
    write_gds(folder / "unit.gds", {"unit": UNIT})
    top = write_gds(tmp_path / "top.gds", {"unit": placed}, top="top")
    with pytest.raises(compare_cells.CompareError, match=f"unit differs .* {layer}"):
        compare_cells.compare(str(top), str(folder))


def test_compare_fails_without_a_reference(tmp_path):
    folder = tmp_path / "cells"
    folder.mkdir()
    top = write_gds(tmp_path / "top.gds", {"unit": UNIT}, top="top")
    with pytest.raises(compare_cells.CompareError, match="sub-cell unit has no GDS"):
        compare_cells.compare(str(top), str(folder))


def test_compare_fails_a_garbled_or_empty_top(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02garbage")
    with pytest.raises(compare_cells.CompareError, match="cannot read"):
        compare_cells.compare(str(garbled), str(tmp_path))
    empty = write_gds(tmp_path / "empty.gds", {"lonely": UNIT})
    with pytest.raises(compare_cells.CompareError, match="places no sub-cell"):
        compare_cells.compare(str(empty), str(tmp_path))
    assert compare_cells.main([str(empty), str(tmp_path)]) == 1
    assert compare_cells.main([str(empty)]) == 2

