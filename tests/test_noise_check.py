import math
import shutil

import numpy
import pytest
from sweep_files import DAMAGES, damage
from test_pnoise import AMPLITUDE, FREQUENCY, LOGGED, log_text, random_walk, write_run

from spec import noise_check, noise_hand, pnoise

SAMPLE = 1e-9 * LOGGED["sample_ns"]
KELVIN = LOGGED["temp_k"]


def consistent_log(white_factor=1.0):
    """Values as the deck prints them, with the amplifier's white density
    WHITE_FACTOR times equations (17) + (19) and every trnoise amplitude
    sized from its density as the deck sizes it."""
    values = pnoise.hand_values(LOGGED, FREQUENCY)
    rdeg = noise_hand.degeneration(values["gm"], values["gmb"], values["g"])
    white = white_factor * sum(noise_hand.amplifier_white(values["gm"], values["gmb"], rdeg, KELVIN))
    thermal = 4 * noise_hand.BOLTZMANN * KELVIN / values["r"]
    return {**LOGGED, "white_a2_hz": white,
            "amplifier_white_a": math.sqrt(2 * white / 4 / (2 * SAMPLE)),
            "amplifier_flicker_a": math.sqrt(math.pi * 2 * LOGGED["flicker_a2"] / 4),
            "drain_white_a": math.sqrt(thermal / (2 * SAMPLE)),
            "parallel_white_a": math.sqrt(thermal / (2 * SAMPLE))}


def sweep(logged, bump=0.0):
    """The .noise sweep of the differential output current, 1 kHz to 100 MHz,
    with one point near 1 MHz BUMP above the two-part model."""
    frequency = numpy.geomspace(1e3, 1e8, 51)
    density = 2 * (logged["white_a2_hz"] + logged["flicker_a2"] / frequency)
    density[30] *= 1 + bump
    return frequency, density


def make_run(folder, logged, level, bump=0.0):
    time, columns = random_walk(level, 0.3e-3)
    write_run(folder, time, columns, log_text(logged))
    frequency, density = sweep(logged, bump)
    numpy.savetxt(folder / "amplifier.dat", numpy.column_stack([frequency, density]),
                  fmt="%.9e", header="frequency density", comments="")
    return folder


def hand_total(logged):
    values = pnoise.hand_values(logged, FREQUENCY)
    return noise_hand.estimate(values, pnoise.OFFSET, AMPLITUDE)["total"]


@pytest.fixture(scope="module")
def agreeing(tmp_path_factory):
    logged = consistent_log()
    return make_run(tmp_path_factory.mktemp("agreeing"), logged, hand_total(logged))


def check(capsys, folder, pending=""):
    listed = folder.parent / f"{folder.name}_pending"
    listed.write_text(pending)
    status = noise_check.main(["--run", str(folder), "--pending", str(listed)])
    captured = capsys.readouterr()
    return status, captured.out.splitlines(), captured.err


def test_agreeing_run_passes(capsys, agreeing):
    status, lines, err = check(capsys, agreeing)
    assert status == 0, err
    assert len(lines) == 6
    assert all(line.startswith("check-noise: pass") for line in lines)


@pytest.mark.parametrize("difference, state", [(3.0, "pass"), (3.02, "fail"),
                                               (-3.0, "pass"), (-3.02, "fail")])
def test_tolerance_edges(difference, state):
    # a factor of two is 3.01 dB
    assert noise_check.judge("term", "term", -100.0, -100.0 + difference)[0] == state


@pytest.mark.parametrize("difference, state", [(3.02, "miss"), (-3.02, "miss"), (3.0, "pass")])
def test_listed_miss(difference, state):
    # a listed comparison that fails is a miss, and one that passes is noted
    assert noise_check.judge("total", "total", -100.0, -100.0 + difference, {"total"})[0] == state


def test_listed_row_that_passes_is_noted(tmp_path, capsys, agreeing):
    status, lines, err = check(capsys, agreeing, "miss:noise:white  listed for the test\n")
    assert status == 0, err
    assert lines[1].endswith("though listed as miss:noise:white")


def test_missing_pending_fails(tmp_path, capsys, agreeing):
    status = noise_check.main(["--run", str(agreeing), "--pending", str(tmp_path / "none")])
    assert status == 1
    assert "none" in capsys.readouterr().err


@pytest.mark.parametrize("factor, passes", [(1.99, True), (2.01, False),
                                            (1 / 1.99, True), (1 / 2.01, False)])
def test_amplifier_white_against_equations_17_and_19(tmp_path, capsys, factor, passes):
    logged = consistent_log(white_factor=factor)
    status, lines, _ = check(capsys, make_run(tmp_path, logged, hand_total(logged)))
    assert lines[1].startswith("check-noise: " + ("pass" if passes else "fail"))
    assert "amplifier white" in lines[1]
    assert status == (0 if passes else 1)


@pytest.mark.parametrize("name, line", [("drain_white_a", 3), ("parallel_white_a", 4),
                                        ("amplifier_flicker_a", 2)])
@pytest.mark.parametrize("factor, passes", [(1.99, True), (2.01, False), (1 / 2.01, False)])
def test_source_sized_wrong(tmp_path, capsys, agreeing, name, line, factor, passes):
    # a trnoise amplitude whose density is FACTOR times what the deck should give
    shutil.copytree(agreeing, tmp_path, dirs_exist_ok=True)
    logged = consistent_log()
    logged[name] *= math.sqrt(factor)
    (tmp_path / "run.log").write_text(log_text(logged))
    status, lines, _ = check(capsys, tmp_path)
    assert lines[line].startswith("check-noise: " + ("pass" if passes else "fail"))
    assert status == (0 if passes else 1)


@pytest.mark.parametrize("offset", [6.0, -6.0])
def test_transient_off_by_a_factor_of_four(tmp_path, capsys, offset):
    logged = consistent_log()
    status, lines, _ = check(capsys, make_run(tmp_path, logged, hand_total(logged) + offset))
    assert status == 1
    assert lines[5].startswith("check-noise: fail, total")


def test_listed_total_is_a_miss(tmp_path, capsys):
    logged = consistent_log()
    (tmp_path / "run").mkdir()
    folder = make_run(tmp_path / "run", logged, hand_total(logged) - 6.0)
    status, lines, _ = check(capsys, folder, "miss:noise:total  listed for the test\n")
    assert status == 0
    assert lines[5].startswith("check-noise: miss, total")


@pytest.mark.parametrize("bump, passes", [(0.09, True), (0.11, False), (-0.09, True), (-0.11, False)])
def test_fit_against_sweep(tmp_path, capsys, agreeing, bump, passes):
    shutil.copytree(agreeing, tmp_path, dirs_exist_ok=True)
    frequency, density = sweep(consistent_log(), bump)
    numpy.savetxt(tmp_path / "amplifier.dat", numpy.column_stack([frequency, density]),
                  fmt="%.9e", header="frequency density", comments="")
    status, lines, _ = check(capsys, tmp_path)
    assert lines[0].startswith("check-noise: " + ("pass" if passes else "fail"))
    assert status == (0 if passes else 1)


def test_missing_run_fails(tmp_path, capsys):
    status, lines, err = check(capsys, tmp_path / "none")
    assert status == 1 and lines == []
    assert "no such file" in err and "run signoff" in err


@pytest.mark.parametrize("name", ["amplifier.dat", "pnoise.dat"])
@pytest.mark.parametrize("kind", DAMAGES)
def test_damaged_files_fail(tmp_path, capsys, agreeing, name, kind):
    shutil.copytree(agreeing, tmp_path, dirs_exist_ok=True)
    damage(tmp_path / name, kind)
    status, lines, err = check(capsys, tmp_path)
    assert status == 1 and lines == []
    assert "check-noise:" in err


def test_damaged_log_fails(tmp_path, capsys, agreeing):
    shutil.copytree(agreeing, tmp_path, dirs_exist_ok=True)
    (tmp_path / "run.log").write_text(log_text()[:log_text().index("g_us")])
    status, lines, err = check(capsys, tmp_path)
    assert status == 1 and lines == []
    assert "no line 'g_us = NUMBER'" in err


def test_dead_oscillator_fails(tmp_path, capsys, agreeing):
    shutil.copytree(agreeing, tmp_path, dirs_exist_ok=True)
    time = numpy.arange(0.0, 50e-6, 10e-9)
    write_run(tmp_path, time, {"outp": numpy.full(time.size, 2.7), "outn": numpy.full(time.size, 2.7)},
              log_text(consistent_log()))
    status, lines, err = check(capsys, tmp_path)
    assert status == 1 and lines == []
    assert "no phase noise" in err
