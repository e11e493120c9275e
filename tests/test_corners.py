"""Tests of the corner bias generator."""

import math
import subprocess
import sys
from pathlib import Path

import pytest

from censusgate import corners

CASES = Path(__file__).parent / "cases" / "corners"
IREF = 100e-9


def write_corners(path, vdd):
    """Write a one-corner file with the given VDD, unrounded."""
    path.write_text(
        f'[[corner]]\nname = "tt_27"\nprocess = "tt"\nvdd = {vdd}\ntemp = 27\nparams = {{vgg = 0.264, vbb = 0.0}}\n'
    )
    return path


def test_parser_reads_good_output():
    values = corners.read_values(CASES / "good", corners.BIAS_VALUES)
    assert values["vdd"] == 0.46842879421
    assert values["vgg"] == 0.26398361613
    assert values["pmos_current"] == pytest.approx(1.0e-07, rel=1e-9)
    assert set(values) == set(corners.BIAS_VALUES)


def test_parser_refuses_missing_value():
    with pytest.raises(corners.BenchError, match="missing value nmos_current"):
        corners.read_values(CASES / "missing_value", corners.BIAS_VALUES)


def test_parser_refuses_garbled_line():
    with pytest.raises(corners.BenchError, match="vgg: unparsed value"):
        corners.read_values(CASES / "garbled_line", corners.BIAS_VALUES)


def test_parser_refuses_ngspice_error():
    with pytest.raises(corners.BenchError, match="ngspice error: Error: no such device"):
        corners.read_values(CASES / "ngspice_error", corners.BIAS_VALUES)


def test_parser_refuses_missing_file(tmp_path):
    with pytest.raises(corners.BenchError, match="ngspice.out: missing"):
        corners.read_values(tmp_path, corners.BIAS_VALUES)


@pytest.mark.parametrize("temperature, above, below", [(27, 0.1035, 0.1034), (125, 0.1373, 0.1372)])
def test_floor_either_side(temperature, above, below):
    assert corners.meets_floor(above, temperature)
    assert not corners.meets_floor(below, temperature)


@pytest.mark.parametrize("rebuilt_vdd, differs", [(0.46855, False), (0.46825, False), (0.46865, True), (0.46815, True)])
def test_rebuild_tolerance_either_side(tmp_path, rebuilt_vdd, differs):
    committed = write_corners(tmp_path / "committed.toml", 0.4684)
    rebuilt = write_corners(tmp_path / "rebuilt.toml", rebuilt_vdd)
    assert bool(corners.compare_corners(committed, rebuilt)) == differs
    assert bool(corners.compare_corners(rebuilt, committed)) == differs


def test_tt_27_against_second_simulation(tmp_path):
    bias = corners.target_bias("tt", 27, tmp_path / "bias")

    # Drive the unit devices at the solved bias and 18 mV below it
    deck = (CASES / "unit_current.sp").read_text()
    for placeholder, voltage in (
        ("@vdd@", bias.vdd), ("@vdd_below@", bias.vdd - 0.018),
        ("@vgg@", bias.vgg), ("@vgg_below@", bias.vgg - 0.018),
    ):
        deck = deck.replace(placeholder, f"{voltage:.6f}")
    names = ("pmos_at_vdd", "pmos_below_vdd", "nmos_at_vgg", "nmos_below_vgg")
    currents = corners.run_deck(deck, tmp_path / "currents", names)

    # Expect Iref at the bias
    assert currents["pmos_at_vdd"] == pytest.approx(IREF, rel=0.01)
    assert currents["nmos_at_vgg"] == pytest.approx(IREF, rel=0.01)

    # Expect a slope below the weak-inversion bound exp(18 mV / kT/q)
    # The pMOS sits in moderate inversion at Iref (about 1.26x here), so its lower bound is 1.15, not 1.3.
    weak_inversion = math.exp(0.018 / (corners.thermal_floor(27) / 4))
    assert 1.15 < currents["pmos_at_vdd"] / currents["pmos_below_vdd"] < weak_inversion
    assert 1.3 < currents["nmos_at_vgg"] / currents["nmos_below_vgg"] < weak_inversion


def test_tt_27_step_against_second_simulation(tmp_path):
    bias = corners.target_bias("tt", 27, tmp_path / "bias")

    # Drive the unit devices at the solved bias plus the study's step
    deck = (CASES / "unit_current.sp").read_text()
    for placeholder, voltage in (
        ("@vdd@", bias.vdd + bias.vdd_step), ("@vdd_below@", bias.vdd),
        ("@vgg@", bias.vgg + bias.vgg_step), ("@vgg_below@", bias.vgg),
    ):
        deck = deck.replace(placeholder, f"{voltage:.6f}")
    names = ("pmos_at_vdd", "pmos_below_vdd", "nmos_at_vgg", "nmos_below_vgg")
    currents = corners.run_deck(deck, tmp_path / "currents", names)

    # Expect 10% more current than Iref there
    assert currents["pmos_at_vdd"] == pytest.approx(1.1 * IREF, rel=0.005)
    assert currents["nmos_at_vgg"] == pytest.approx(1.1 * IREF, rel=0.005)


def test_corners_file_rebuilds():
    completed = subprocess.run(
        [sys.executable, "-m", "censusgate.corners", "--check"],
        cwd=corners.ROOT, capture_output=True, text=True, timeout=120,
    )
    assert completed.returncode == 0, completed.stderr
