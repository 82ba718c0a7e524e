import re
import shutil
import sys
from collections import Counter
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "blocks"))

import netlist  # noqa: E402
from kit_ngspice import run_deck  # noqa: E402

# the generator tests write the library cells here (make test-tcl)
BUILT = ROOT / "build" / "test"
WIEN = ROOT / "blocks" / "wien"
CASES = ROOT / "tests" / "cases"

# instance, the parameter set or kit device it places, and its nets; each
# booster pair senses the source of a cascode with its gate and drives that
# cascode's gate from its drain, on the same half
INSTANCES = {
    "xcascode_high": ("diffpair_wien_cascode_high", "xa g2a ca xb g2b cb vss"),
    "xcascode_low": ("diffpair_wien_cascode_low", "ca g1a da cb g1b db vss"),
    "xinput": ("diffpair_osc", "da ga sa db gb sb vss"),
    "xtail": ("mirror_wien_tail", "itail sa sb vss vss"),
    "xboost_tail": ("mirror_wien_boost_tail", "itail t1 t2 vss vss"),
    "xbooster_high": ("diffpair_wien_boost_pair", "g2a ca g2b cb t2 vss"),
    "xbooster_low": ("diffpair_wien_boost_pair", "g1a da g1b db t1 vss"),
    "xload_high": ("mirror_wien_boost_load_high", "p2 g2a g2b vdd vdd"),
    "xload_low": ("mirror_wien_boost_load_low", "p1 g1a g1b vdd vdd"),
    "xcommon_high_1": ("sg13_hv_nmos", "p2 cref t2 vss"),
    "xcommon_high_2": ("sg13_hv_nmos", "p2 cref t2 vss"),
    "xcommon_low": ("sg13_hv_nmos", "p1 vbn t1 vss"),
    "xswitch": ("sg13_hv_nmos", "ba bridge bb vss"),
    "xcap_g1a": ("cap_cmim", "g1a vss"),
    "xcap_g1b": ("cap_cmim", "g1b vss"),
    "xcap_g2a": ("cap_cmim", "g2a vss"),
    "xcap_g2b": ("cap_cmim", "g2b vss"),
}
KIT_DEVICES = {"sg13_hv_nmos", "cap_cmim"}
SETS = {cell for cell, _ in INSTANCES.values()} - KIT_DEVICES

# fingers of the designer's prototype, by device and size in um
PROTOTYPE = {
    ("sg13_hv_nmos", "0.75", "1.5"): 39,   # tails 2 + 16 + 16, booster tails 1 + 2 + 2
    ("sg13_hv_nmos", "5", "0.5"): 8,       # input pair
    ("sg13_hv_nmos", "3", "0.5"): 4,       # lower cascodes
    ("sg13_hv_nmos", "4", "0.5"): 5,       # upper cascodes and the bridge switch
    ("sg13_hv_nmos", "2", "1"): 10,        # both booster pairs and the upper common-mode pair
    ("sg13_hv_nmos", "1", "4"): 1,         # lower common-mode device
    ("sg13_hv_pmos", "1", "2"): 6,         # lower booster load
    ("sg13_hv_pmos", "2", "2"): 6,         # upper booster load
    ("cap_cmim", "2.6", "2.6"): 4,         # compensation
}
# dummy fingers that the library cells add
DUMMIES = {
    ("sg13_hv_nmos", "0.75", "1.5"): 6,    # tails 4, booster tails 2
    ("sg13_hv_nmos", "5", "0.5"): 4,
    ("sg13_hv_nmos", "3", "0.5"): 4,
    ("sg13_hv_nmos", "4", "0.5"): 4,
    ("sg13_hv_nmos", "2", "1"): 8,         # four per booster pair
    ("sg13_hv_pmos", "1", "2"): 4,
    ("sg13_hv_pmos", "2", "2"): 4,
}

# node voltages of the prototype at tt and 27 C between the same stand-ins,
# from one run of both in one deck
PROTOTYPE_OP = {
    "sa": 0.441780, "sb": 0.441780, "xamp.da": 1.010400, "xamp.db": 1.010400,
    "xamp.ca": 1.474770, "xamp.cb": 1.474770, "xa": 2.714840, "xb": 2.714840,
    "xamp.g1a": 1.958060, "xamp.g1b": 1.958060, "xamp.g2a": 2.464670, "xamp.g2b": 2.464670,
    "xamp.t1": 0.315161, "xamp.t2": 0.688611,
}


@pytest.fixture(scope="module")
def netlisted(tmp_path_factory):
    for cell in SETS:
        for path in (BUILT / "spice" / f"{cell}.spice", BUILT / "xschem" / f"{cell}.sym"):
            if not path.is_file():
                pytest.fail(f"no {path}: run make test-tcl first")
    output = tmp_path_factory.mktemp("wien_amp") / "wien_amp.spice"
    status = netlist.main([str(WIEN / "wien_amp.sch"), str(WIEN / "xschemrc"), str(BUILT / "spice"),
                           str(output)])
    assert status == 0
    return output


def subcircuits(text):
    """Ports and instance lines of every subcircuit in a netlist."""
    found = {}
    for match in re.finditer(r"^\.subckt (\S+) (.*?)$(.*?)^\.ends", text, re.M | re.S):
        lines = [line.split() for line in match.group(3).splitlines() if re.match(r"^x", line, re.I)]
        found[match.group(1)] = (match.group(2).split(), lines)
    return found


def size(line):
    values = dict(word.split("=") for word in line if "=" in word)
    return tuple(str(float(values[key].rstrip("u"))).removesuffix(".0") for key in ("w", "l"))


def kit_devices(text):
    """Active and dummy kit devices of wien_amp, each finger once, by
    device and size; a dummy has its drain, gate and source on one net."""
    cells = subcircuits(text)
    active, dummy = Counter(), Counter()
    for line in cells["wien_amp"][1]:
        model = [word for word in line if "=" not in word][-1]
        devices = [line] if model not in cells else cells[model][1]
        for device in devices:
            nets = [word for word in device[1:] if "=" not in word]
            key = (nets[-1],) + size(device)
            (dummy if len(set(nets[:3])) == 1 else active)[key] += 1
    return active, dummy


# ports and instances

def test_ports_follow_the_symbol(netlisted):
    ports = re.search(r"^\.subckt wien_amp (.*)$", netlisted.read_text(), re.M).group(1).split()
    pins = re.findall(r"^B 5 \S+ \S+ \S+ \S+ \{name=(\S+) ", (WIEN / "wien_amp.sym").read_text(), re.M)
    assert ports == pins == "ga gb xa xb sa sb ba bb bridge vbn cref itail vdd vss".split()


def test_every_instance_is_a_set_or_a_kit_device_on_its_nets(netlisted):
    text = netlisted.read_text()
    lines = subcircuits(text)["wien_amp"][1]
    placed = {}
    for line in lines:
        *nets, cell = [word for word in line[1:] if "=" not in word]
        placed[line[0]] = (cell, " ".join(nets))
    assert placed == INSTANCES
    # each set is appended once and takes no parameter, and no line has m=
    for cell in SETS:
        assert len(re.findall(rf"^\.subckt {cell} ", text, re.M)) == 1
    assert all("=" not in word for line in lines if line[-1] in SETS for word in line)
    assert not re.search(r"\bm=", text)


def test_fingers_match_the_prototype(netlisted):
    active, dummy = kit_devices(netlisted.read_text())
    assert dict(active) == PROTOTYPE
    assert dict(dummy) == DUMMIES


# operating point

def test_operating_point_holds_the_prototype(netlisted, tmp_path):
    shutil.copy(CASES / "wien_amp_op.sp", tmp_path)
    shutil.copy(netlisted, tmp_path / "wien_amp.spice")
    result = run_deck(tmp_path, "wien_amp_op.sp", "cornerMOShv.lib")
    voltages = {name: float(value) for name, value in
                re.findall(r"^v\((\S+)\) = (\S+)$", result.stdout, re.M)}
    if result.returncode != 0 or not set(PROTOTYPE_OP) <= set(voltages):
        pytest.fail(f"ngspice failed in {tmp_path}:\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}")
    for node, value in PROTOTYPE_OP.items():
        assert voltages[node] == pytest.approx(value, abs=5e-3), node
