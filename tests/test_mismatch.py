import math
import shutil
from pathlib import Path

import pytest

from spec import mismatch
from spec.mismatch import MismatchError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
KIT_FILES = {
    "mismatch_moshv.lib": "sg13g2_moshv_mismatch.lib",
    "mismatch_resistors.lib": "resistors_mod_mismatch.lib",
    "mismatch_corner_res.lib": "cornerRES.lib",
    "mismatch_capacitors.lib": "capacitors_mod_mismatch.lib",
    "mismatch_corner_cap.lib": "cornerCAP.lib",
}


def kit(tmp_path, monkeypatch, files=KIT_FILES):
    """A kit tree under tmp_path that holds the named case files."""
    folder = tmp_path / "pdk" / mismatch.KIT / "libs.tech" / "ngspice" / "models"
    folder.mkdir(parents=True)
    for case, name in files.items():
        shutil.copy(CASES / case, folder / name)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    return folder


# kit parameters

def test_mos_parameters(tmp_path, monkeypatch):
    kit(tmp_path, monkeypatch)
    assert mismatch.mos_mismatch("nmos") == pytest.approx(
        {"delvto": 0.010, "factuo": 0.004, "dw": 0.002, "dl": 0.002})
    assert mismatch.mos_mismatch("pmos") == pytest.approx(
        {"delvto": 0.005, "factuo": 0.002, "dw": 0.001, "dl": 0.001})


def test_passive_parameters_from_their_sections(tmp_path, monkeypatch):
    kit(tmp_path, monkeypatch)
    # rsil, res_typ and cap_rfcmim hold other values of the same names
    assert mismatch.resistor_mismatch("rppd") == pytest.approx(
        {"rsh_spread": 2.0, "w_spread": 0.02, "l_spread": 0.02, "head": 50e-6, "rsh": 200.0})
    assert mismatch.capacitor_mismatch() == pytest.approx(
        {"spread": 0.02, "edge": 50e-18, "area": 2e-15})


def test_missing_model_file(tmp_path, monkeypatch):
    folder = kit(tmp_path, monkeypatch, {})
    with pytest.raises(MismatchError, match="sg13g2_moshv_mismatch.lib: no such file") as caught:
        mismatch.mos_mismatch("nmos")
    assert str(folder) in str(caught.value)


def test_garbled_model_parameter(tmp_path, monkeypatch):
    kit(tmp_path, monkeypatch, {"mismatch_moshv_garbled.lib": "sg13g2_moshv_mismatch.lib"})
    with pytest.raises(MismatchError, match="sg13g2_hv_nmos_delvto_mm is '0.0l0', not a number"):
        mismatch.mos_mismatch("nmos")


def test_missing_model_parameter(tmp_path, monkeypatch):
    kit(tmp_path, monkeypatch, {"mismatch_moshv_missing.lib": "sg13g2_moshv_mismatch.lib"})
    with pytest.raises(MismatchError, match="no parameter sg13g2_hv_nmos_factuo_mm"):
        mismatch.mos_mismatch("nmos")


def test_missing_section(tmp_path, monkeypatch):
    kit(tmp_path, monkeypatch)
    with pytest.raises(MismatchError, match=r"no \.subckt rhigh"):
        mismatch.resistor_mismatch("rhigh")


# hand figures with known answers

def test_mirror_sigma(tmp_path, monkeypatch):
    kit(tmp_path, monkeypatch)
    devices = mismatch.cell_devices("mismatch_mirror", CASES)
    # 5 mV per finger of 4 um2, current factor 0.2 %, 0.05 % and 0.2 %
    factor = 0.002 ** 2 + 0.0005 ** 2 + 0.002 ** 2
    wanted = {"out1": 100 * math.sqrt((1 / 2 + 1 / 6) * ((20 * 0.005) ** 2 + factor)),
              "out2": 100 * math.sqrt((1 / 2 + 1 / 2) * ((20 * 0.005) ** 2 + factor))}
    for output, value in wanted.items():
        assert mismatch.mirror_sigma(devices, "mismatch_mirror", output, 20.0) == \
            pytest.approx(value, rel=1e-9)


def test_pair_sigma(tmp_path, monkeypatch):
    kit(tmp_path, monkeypatch)
    devices = mismatch.cell_devices("mismatch_pair", CASES)
    # 2.5 mV per finger of 4 um2, current factor 0.1 %, 0.05 % and 0.05 %
    factor = 0.001 ** 2 + 0.0005 ** 2 + 0.0005 ** 2
    wanted = 1000 * math.sqrt((1 / 4 + 1 / 4) * (0.0025 ** 2 + factor / 10 ** 2))
    assert mismatch.pair_sigma(devices, "mismatch_pair", 10.0) == pytest.approx(wanted, rel=1e-9)


def test_resistor_sigma(tmp_path, monkeypatch):
    kit(tmp_path, monkeypatch)
    devices = mismatch.cell_devices("mismatch_resarray", CASES)
    # 800 Ohm body with 1.5 % spread and 100 Ohm of heads a unit
    strings = mismatch.resistor_strings(devices)
    assert sorted(strings) == [1, 2]
    assert [len(strings[1]), len(strings[2])] == [4, 2]
    wanted = 100 * math.sqrt(4 * 12.0 ** 2 / 3600.0 ** 2 + 2 * 12.0 ** 2 / 1800.0 ** 2)
    for compared in ((1, 2), (2, 1)):
        assert mismatch.resistor_sigma(devices, "mismatch_resarray", compared) == \
            pytest.approx(wanted, rel=1e-9)


def test_capacitor_sigma(tmp_path, monkeypatch):
    kit(tmp_path, monkeypatch)
    devices = mismatch.cell_devices("mismatch_caparray", CASES)
    # 0.4 % a unit of 25 um2, four units in group 1 and one in group 2
    wanted = 100 * math.sqrt(0.004 ** 2 / 4 + 0.004 ** 2)
    assert mismatch.capacitor_sigma(devices, "mismatch_caparray", (1, 2)) == \
        pytest.approx(wanted, rel=1e-9)


def test_fingers_with_two_gates(tmp_path, monkeypatch):
    kit(tmp_path, monkeypatch)
    devices = mismatch.cell_devices("mismatch_mirror_gates", CASES)
    with pytest.raises(MismatchError, match="ng=2"):
        mismatch.mirror_sigma(devices, "mismatch_mirror_gates", "out1", 20.0)


def test_missing_branch(tmp_path, monkeypatch):
    kit(tmp_path, monkeypatch)
    devices = mismatch.cell_devices("mismatch_mirror", CASES)
    with pytest.raises(MismatchError, match="no finger with its drain on out3"):
        mismatch.mirror_sigma(devices, "mismatch_mirror", "out3", 20.0)


def test_missing_cell():
    with pytest.raises(MismatchError, match="mismatch_absent_cell.spice: no such file"):
        mismatch.cell_devices("mismatch_absent_cell", CASES)


@pytest.mark.parametrize("text, value", [
    ("10u", 10e-6), ("0.45u", 0.45e-6), ("6.6U", 6.6e-6), ("1.5meg", 1.5e6), ("2k", 2e3),
    ("40e-18", 40e-18), ("3", 3.0), ("5m", 5e-3),
])
def test_spice_number(text, value):
    assert mismatch.spice_number(text) == pytest.approx(value)


def test_spice_number_garbled():
    with pytest.raises(MismatchError, match="not a number"):
        mismatch.spice_number("u10")


# operating point

TYPICAL = {"process": "tt", "temp": 27, "vdd": 3.3}


def test_gm_over_id(tmp_path):
    probes = [("xweak", "xf", "sg13_hv_nmos"), ("xstrong", "xf", "sg13_hv_nmos")]
    weak, strong = mismatch.gm_over_id("mismatch_bench", CASES / "mismatch_bench.sp", probes,
                                       TYPICAL, tmp_path / "run", CASES)
    # 1/(n UT) with n from 1.1 to 1.9 at 27 C in weak inversion
    assert 20.3 < weak < 35.2
    assert strong < 10.0
    assert (tmp_path / "run" / ".spiceinit").exists()


def test_gm_over_id_failed_run(tmp_path):
    probes = [("xweak", "xf", "sg13_hv_nmos")]
    with pytest.raises(MismatchError, match="ngspice failed for bench mismatch_bench_broken"):
        mismatch.gm_over_id("mismatch_bench_broken", CASES / "mismatch_bench_broken.sp", probes,
                            TYPICAL, tmp_path / "run", CASES)


def test_gm_over_id_absent_cell(tmp_path):
    probes = [("xweak", "xf", "sg13_hv_nmos")]
    with pytest.raises(MismatchError, match="mismatch_absent_cell.spice: no such file"):
        mismatch.gm_over_id("mismatch_bench_absent", CASES / "mismatch_bench_absent.sp", probes,
                            TYPICAL, tmp_path / "run", CASES)


# report

ROWS = {"first_sigma": {"samples": 20}, "second_sigma": {"samples": 20}}


def test_report():
    assert mismatch.simulated_sigmas(CASES / "mismatch_report.json", ROWS) == \
        {"first_sigma": 1.2, "second_sigma": 0.3}


@pytest.mark.parametrize("case, message", [
    ("mismatch_report_absent.json", "no such file"),
    ("mismatch_report_garbled.json", "not JSON"),
    ("mismatch_report_no_spec.json", "no spec check"),
    ("mismatch_report_no_row.json", "no sigma of row second_sigma"),
    ("mismatch_report_text_value.json", "no sigma of row second_sigma"),
    ("mismatch_report_nominal.json", "row second_sigma is not the sigma of 20 samples"),
])
def test_bad_report(case, message):
    path = CASES / case
    with pytest.raises(MismatchError, match=message) as caught:
        mismatch.simulated_sigmas(path, ROWS)
    assert str(path) in str(caught.value)


def test_other_sample_count():
    with pytest.raises(MismatchError, match="not the sigma of 40 samples"):
        mismatch.simulated_sigmas(CASES / "mismatch_report.json",
                                  {"first_sigma": {"samples": 40}})


def test_garbled_report_by_main(capsys):
    path = CASES / "mismatch_report_garbled.json"
    assert mismatch.main(["--report", str(path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert str(path) in captured.err


# band

@pytest.mark.parametrize("simulated, inside", [
    (0.59, False), (0.61, True), (1.59, True), (1.61, False), (0.0, False),
])
def test_band(simulated, inside):
    ratios, misses, widest = mismatch.compare({"row": 2.0}, {"row": 2.0 * simulated})
    assert ratios["row"] == pytest.approx(simulated)
    assert misses == ([] if inside else ["row"])
    assert widest == "row"


@pytest.mark.parametrize("order", [("low", "high"), ("high", "low")])
def test_widest_in_both_orders(order):
    # 0.7 lies further from one than 1.3 in ratio
    simulated = {"low": 0.7, "high": 1.3}
    hand = {name: 1.0 for name in order}
    ratios, misses, widest = mismatch.compare(hand, simulated)
    assert misses == []
    assert widest == "low"


@pytest.mark.parametrize("order", [("inside", "outside"), ("outside", "inside")])
def test_miss_in_both_orders(order):
    simulated = {"inside": 1.0, "outside": 0.5}
    ratios, misses, widest = mismatch.compare({name: 1.0 for name in order}, simulated)
    assert misses == ["outside"]
    assert widest == "outside"


def test_zero_hand_figure():
    with pytest.raises(MismatchError, match="hand figure of row is 0"):
        mismatch.compare({"row": 0.0}, {"row": 1.0})


def test_row_without_simulated_sigma():
    with pytest.raises(MismatchError, match="no simulated sigma of second"):
        mismatch.compare({"first": 1.0, "second": 1.0}, {"first": 1.0})


# rows of the configuration

def test_rows_match_configuration():
    rows = mismatch.sampled_rows()
    assert sorted(rows) == sorted(mismatch.ROWS)
    assert {row["samples"] for row in rows.values()} == {20}


def test_row_without_hand_figure():
    with pytest.raises(MismatchError, match="no hand figure for row unknown_sigma"):
        mismatch.sampled_rows(CASES / "mismatch_config_extra.toml")


def test_row_with_other_statistic(tmp_path):
    text = (ROOT / "signoff" / "prims.toml").read_text()
    marked = 'name = "diffpair_osc_offset_sigma"'
    head, tail = text.split(marked)
    path = tmp_path / "prims.toml"
    path.write_text(head + marked + tail.replace('statistic = "sigma"', 'statistic = "mean"', 1))
    with pytest.raises(MismatchError, match="row diffpair_osc_offset_sigma does not take the sigma"):
        mismatch.sampled_rows(path)


def test_garbled_configuration():
    with pytest.raises(MismatchError, match="mismatch_config_garbled.toml"):
        mismatch.sampled_rows(CASES / "mismatch_config_garbled.toml")
