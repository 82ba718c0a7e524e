import math
from pathlib import Path

import pytest
from kit_ngspice import run_deck
from test_restc import hand_resistance

ROOT = Path(__file__).resolve().parent.parent
SPICE = ROOT / "build" / "spice"
# drain arm: 42 rppd units of 0.5/1.515 um
ARM = [("rppd", 0.5, 1.515, 42)]
# series arm: 10 cap_cmim units of 6.6/6.6 um
UNIT_SIDE = 6.6
UNITS = 10


def hand_capacitance(side):
    """One cap_cmim unit in F from the kit's area and perimeter terms at tt."""
    return 1.5e-15 * side * side + 2 * 40e-18 * (side + side)


def measured_arms(folder):
    """Series and parallel arm resistance and series arm capacitance of the
    built cells at tt and 27 C, connected as the osc bench connects them."""
    cells = [SPICE / "wien_res.spice", SPICE / "wien_cap.spice"]
    for path in cells:
        if not path.is_file():
            pytest.fail(f"{path} is not built: run make all")
    deck = ["arms as the osc bench measures them", ".lib cornerRES.lib res_typ",
            ".lib cornerCAP.lib cap_typ", *[f".include {path}" for path in cells],
            "xarms arms_vdd arms_vbn arms_xa arms_xa arms_na arms_na 0 0 0 0 0 wien_res",
            "vdrain_top arms_vdd 0 3.3", "vdrain arms_xa 0 2.7",
            "vparallel_bottom arms_vbn 0 1.2", "vparallel arms_na 0 1.3",
            "xseries series_x series_n series_x series_n 0 wien_cap",
            "vseries_top series_x 0 dc 2.7 ac 1", "vseries_bottom series_n 0 1.2",
            ".control", "set num_threads=1", "op",
            "let rs = 2 * (v(arms_vdd) - v(arms_xa)) / -i(vdrain_top)",
            "let rp = 2 * (v(arms_na) - v(arms_vbn)) / -i(vparallel)",
            "print rs rp", "ac lin 1 6meg 6meg",
            "let cs = imag(i(vseries_bottom)) / (2 * 2 * pi * 6e6)", "print cs",
            ".endc", ".end"]
    (folder / "arms.sp").write_text("\n".join(deck) + "\n")
    result = run_deck(folder, "arms.sp", "cornerRES.lib")
    values = {}
    for line in result.stdout.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[1] == "=" and fields[0] in ("rs", "rp", "cs"):
            values[fields[0]] = float(fields[2])
    if result.returncode != 0 or len(values) != 3:
        pytest.fail(f"ngspice failed in {folder}:\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}")
    return values["rs"], values["rp"], values["cs"]


def test_rc_frequency_against_unit_values(tmp_path):
    # 1/(2 pi R C) from the resistor study's unit formula and the kit's
    # capacitance terms, against the arms that the bench measures
    resistance = sum(count * hand_resistance(kind, width, length, 27.0)
                     for kind, width, length, count in ARM)
    capacitance = UNITS * hand_capacitance(UNIT_SIDE)
    hand = 1.0 / (2 * math.pi * resistance * capacitance)
    rs, rp, cs = measured_arms(tmp_path)
    measured = 1.0 / (2 * math.pi * math.sqrt(rs * rp) * cs)
    assert measured == pytest.approx(hand, rel=0.005)
