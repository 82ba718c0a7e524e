import os
import shutil
import stat
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
RCFILE = Path(PDK_ROOT) / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
CELL = "mirror_team"
VIEWS = {"mag": "mag", "gds": "gds", "spice": "spice", "xschem": "sym"}

# a product team's Magic script, with its own settings in place of SETUP
SCRIPT = """\
if {[catch {
    lappend auto_path {LIBRARY}
    package require elaprim
    SETUP
    elaprim::define mirror team {w 1.0 l 1.0 fingers 2 ratio {1} dummies 0}
    elaprim::build mirror_team
} message]} {
    puts stderr "team: $message"
    exit 1
}
exit 0
"""

OWN_LAYOUT = """\
magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< metal1 >>
rect 9000 9000 9100 9100
<< end >>
"""


def snapshot(folder):
    """Paths, sizes and modification times of everything under a folder."""
    entries = {}
    for path in [folder, *folder.rglob("*")]:
        info = path.lstat()
        entries[str(path.relative_to(folder))] = (stat.S_IFMT(info.st_mode), info.st_size,
                                                  info.st_mtime_ns)
    return entries


@pytest.fixture
def library(tmp_path):
    """A read-only copy of lib/ outside the repository, and its snapshot."""
    if ROOT in tmp_path.parents:
        pytest.fail(f"the scratch folder {tmp_path} lies inside the repository")
    folder = tmp_path / "library"
    shutil.copytree(ROOT / "lib", folder / "lib",
                    ignore=shutil.ignore_patterns("__pycache__"))
    paths = [folder, *folder.rglob("*")]
    for path in paths:
        path.chmod(path.stat().st_mode & ~0o222)
    # root may write into a read-only folder, so the snapshot decides
    before = snapshot(folder)
    yield folder / "lib", before
    for path in paths:
        path.chmod(path.stat().st_mode | 0o200)


@pytest.fixture
def team(tmp_path):
    folder = tmp_path / "team"
    folder.mkdir()
    return folder


def run_magic(team, library, setup, environment):
    if not RCFILE.is_file():
        pytest.fail(f"no Magic start-up file {RCFILE}")
    script = team / "layout.tcl"
    script.write_text(SCRIPT.replace("LIBRARY", str(library)).replace("SETUP", setup))
    before = sorted(path.name for path in team.iterdir())
    # no ELAPRIM_* variables, and python only where the case puts it
    base = {"PATH": os.environ["PATH"], "HOME": os.environ.get("HOME", str(team)),
            "PDK_ROOT": PDK_ROOT}
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(RCFILE), str(script)],
                         cwd=team, capture_output=True, text=True, timeout=300,
                         stdin=subprocess.DEVNULL, env=base | environment)
    return run, before


def python_with_klayout():
    check = subprocess.run([sys.executable, "-c", "import klayout.db"], env={},
                           capture_output=True, text=True)
    if check.returncode:
        pytest.fail(f"{sys.executable} cannot import klayout.db: {check.stderr.strip()}")
    return sys.executable


def assert_views(build, run):
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr
    for folder, suffix in VIEWS.items():
        assert (build / folder / f"{CELL}.{suffix}").stat().st_size > 0
    assert f".subckt {CELL} " in (build / "spice" / f"{CELL}.spice").read_text()
    # views and device cells only, and an empty scratch folder
    others = [path for path in build.rglob("*")
              if path.is_file() and path.parent.name not in VIEWS]
    assert others == []
    assert list((build / "tmp").iterdir()) == []


def test_views_land_in_the_named_folder(tmp_path, library, team):
    lib, before = library
    build = tmp_path / "views"
    setup = f"elaprim::configure -build {{{build}}} -python {{{python_with_klayout()}}}"
    run, entries = run_magic(team, lib, setup, {})
    assert_views(build, run)
    assert sorted(path.name for path in team.iterdir()) == entries
    assert snapshot(lib.parent) == before


def test_views_land_in_build_of_the_working_folder_by_default(library, team):
    lib, before = library
    # a layout of the team's own with the cell's name, which Magic would load
    own = team / f"{CELL}.mag"
    own.write_text(OWN_LAYOUT)
    run, entries = run_magic(team, lib, "", {"PYTHON_EXE": python_with_klayout()})
    assert_views(team / "build", run)
    assert sorted(path.name for path in team.iterdir()) == sorted(entries + ["build"])
    assert own.read_text() == OWN_LAYOUT
    assert "rect 9000 9000 9100 9100" not in (team / "build" / "mag" / f"{CELL}.mag").read_text()
    assert snapshot(lib.parent) == before


def test_python_without_klayout_stops_the_build_with_no_view(tmp_path, library, team):
    lib, before = library
    # both PYTHON_EXE and python3 on PATH start python without its site folders
    folder = tmp_path / "bin"
    folder.mkdir()
    python = folder / "python3"
    python.write_text(f"#!/bin/sh\nexec '{python_with_klayout()}' -I -S \"$@\"\n")
    python.chmod(0o755)
    path = f"{folder}:{os.environ['PATH']}"
    run, entries = run_magic(team, lib, "", {"PYTHON_EXE": str(python), "PATH": path})
    assert run.returncode == 1
    assert f"neither PYTHON_EXE '{python}'" in run.stderr
    assert "nor python3" in run.stderr
    assert "No module named 'klayout'" in run.stderr
    assert sorted(path.name for path in team.iterdir()) == entries
    assert snapshot(lib.parent) == before
