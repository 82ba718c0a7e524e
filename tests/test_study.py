import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "blocks" / "wien"))

import study  # noqa: E402

ARRAY = """* resarray_wien, written by elaprim from its parameter set
.subckt resarray_wien p1 n1 sub
XRu1 p1 n1 sub rppd w=0.5u l=1.5u b=0 m=1
.ends resarray_wien
"""
VARIANT = """* resarray_study_rsil4, written by elaprim from its parameter set
.subckt resarray_study_rsil4 p1 n1 sub
XRu1 p1 s1 sub rppd w=0.5u l=1.5u b=0 m=1
XRu2 s1 n1 sub rsil w=0.5u l=10.0u b=0 m=1
.ends resarray_study_rsil4
"""
BLOCK = ".subckt wien_res vdd xa vss\nxresistors xa vdd vss resarray_wien\n.ends\n\n"


@pytest.fixture
def tree(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(study, "ROOT", tmp_path)
    (tmp_path / "build/spice").mkdir(parents=True)
    (tmp_path / "build/study/spice").mkdir(parents=True)
    (tmp_path / "signoff").mkdir()
    (tmp_path / "build/spice/wien_res.spice").write_text(BLOCK + ARRAY)
    (tmp_path / "build/spice/wien_amp.spice").write_text(".subckt wien_amp a b\n.ends\n")
    (tmp_path / "build/study/spice/resarray_study_rsil4.spice").write_text(VARIANT)
    (tmp_path / study.CONFIG).write_text('[library]\nschematic = "build/spice/{cell}.spice"\n')
    return tmp_path


def test_variant_takes_the_array_name(tree):
    folder = study.variant_netlists(4)
    text = (folder / "wien_res.spice").read_text()
    assert text.startswith(BLOCK)
    assert ".subckt resarray_wien p1 n1 sub\n" in text and "rsil w=0.5u" in text
    assert "resarray_study_rsil4" not in text and text.count(".subckt resarray_wien") == 1
    assert (folder / "wien_amp.spice").read_text() == ".subckt wien_amp a b\n.ends\n"


def test_no_array_in_the_build(tree):
    (tree / "build/spice/wien_res.spice").write_text(BLOCK)
    with pytest.raises(study.StudyError, match="no netlist in build/spice holds"):
        study.variant_netlists(4)


def test_config_points_at_the_variant(tree):
    path = study.variant_config(4, Path("build/study/rsil4"))
    assert 'schematic = "build/study/rsil4/{cell}.spice"' in path.read_text()


def test_config_without_the_schematic_line(tree):
    (tree / study.CONFIG).write_text("[library]\n")
    with pytest.raises(study.StudyError, match="has no line"):
        study.variant_config(4, Path("build/study/rsil4"))


def test_no_study_arrays(tree, capsys):
    (tree / "build/study/spice/resarray_study_rsil4.spice").unlink()
    assert study.main() == 1
    assert "no resarray_study_rsil*.spice" in capsys.readouterr().err
