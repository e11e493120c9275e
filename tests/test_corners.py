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
    assert values["vdd"] == 0.44752554877
    assert values["vgg"] == 0.25635114772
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


# Solve the tt_27 bias once for the tests that check it with a second simulation
@pytest.fixture(scope="module")
def bias(tmp_path_factory):
    return corners.target_bias("tt", 27, tmp_path_factory.mktemp("bias"))


def test_tt_27_against_second_simulation(bias, tmp_path):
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


def test_tt_27_step_against_second_simulation(bias, tmp_path):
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


# Run the check in the test's own folder, so that parallel workers share no run folder
def test_corners_file_rebuilds(tmp_path):
    completed = subprocess.run(
        [sys.executable, "-m", "censusgate.corners", "--check", "--runs", str(tmp_path)],
        cwd=corners.ROOT, capture_output=True, text=True, timeout=120,
    )
    assert completed.returncode == 0, completed.stderr
    assert (tmp_path / "check" / "tt_27").is_dir()


def bias_with(**steps):
    """Make a tt_27-like bias with every step 1 mV unless given."""
    values = {name: 1e-3 for name in corners.STEP_VALUES}
    values.update(steps)
    return corners.Bias(vdd=0.4684, vgg=0.2640, **values)


@pytest.mark.parametrize("up, down", [(4.0e-3, 4.2e-3), (4.2e-3, 4.0e-3)])
def test_derived_limits_take_the_tighter_side(up, down):
    limits = corners.derived_limits(bias_with(
        vdd_up5=up, vdd_down5=down, vgg_up5=up / 2, vgg_down5=down / 2, vgg_up2=up / 4, vgg_down2=down / 4,
    ))
    assert limits.target_vdd == 4.0e-3
    assert limits.target_vgg == 2.0e-3
    assert limits.vgg_kick == 1.0e-3


def test_low_output_rise_is_the_step_for_ten_percent_less():
    assert corners.derived_limits(bias_with(vdd_down10=8.4e-3, vdd_down5=4.1e-3)).low_output_rise == 8.4e-3


def test_bench_refuses_a_step_of_the_wrong_sign(tmp_path, monkeypatch):
    good = corners.read_values(CASES / "good", corners.BIAS_VALUES)
    monkeypatch.setattr(corners, "run_deck", lambda deck, folder, names: dict(good, vgg_down2=-1.08e-3))
    with pytest.raises(corners.BenchError, match="vgg_down2 = -1.080000e-03 V, expected a positive step"):
        corners.target_bias("tt", 27, tmp_path)


@pytest.mark.parametrize("device, share, step_name", [
    ("pmos", 1.05, "vdd_up5"), ("pmos", 0.95, "vdd_down5"), ("pmos", 0.90, "vdd_down10"),
    ("nmos", 1.05, "vgg_up5"), ("nmos", 0.95, "vgg_down5"), ("nmos", 1.02, "vgg_up2"), ("nmos", 0.98, "vgg_down2"),
])
def test_limit_steps_against_second_simulation(bias, tmp_path, device, share, step_name):
    step = getattr(bias, step_name)
    base = bias.vdd if device == "pmos" else bias.vgg
    moved = base + step if share > 1 else base - step

    # Drive the unit device at the moved voltage, the other at its bias, and expect the share of Iref
    voltages = {"@vdd@": bias.vdd, "@vdd_below@": bias.vdd, "@vgg@": bias.vgg, "@vgg_below@": bias.vgg}
    voltages["@vdd@" if device == "pmos" else "@vgg@"] = moved
    deck = (CASES / "unit_current.sp").read_text()
    for placeholder, voltage in voltages.items():
        deck = deck.replace(placeholder, f"{voltage:.7f}")
    name = "pmos_at_vdd" if device == "pmos" else "nmos_at_vgg"
    currents = corners.run_deck(deck, tmp_path / "currents", (name,))
    assert currents[name] == pytest.approx(share * IREF, rel=0.002)


def test_derived_limits_against_hand_calculation():
    bias = corners.Bias(**{
        name: value for name, value in corners.read_values(CASES / "good", corners.BIAS_VALUES).items()
        if name in ("vdd", "vgg") + corners.STEP_VALUES
    })
    limits = corners.derived_limits(bias)

    # Scale the 10% steps by ln(1 + share) / ln(1.1), as an exponential law gives
    # The unit devices sit in moderate inversion, so allow 10%: a factor of 2 still fails.
    def scaled(step, share):
        return step * math.log(1 + share) / math.log(1.1)

    assert limits.target_vdd == pytest.approx(scaled(bias.vdd_step, 0.05), rel=0.1)
    assert limits.target_vgg == pytest.approx(scaled(bias.vgg_step, 0.05), rel=0.1)
    assert limits.vgg_kick == pytest.approx(scaled(bias.vgg_step, 0.02), rel=0.1)
    assert limits.low_output_rise == pytest.approx(-scaled(bias.vdd_step, -0.10), rel=0.1)


def test_extended_corners_file_rebuilds(tmp_path):
    completed = subprocess.run(
        [sys.executable, "-m", "censusgate.corners", "--extended", "--check", "--runs", str(tmp_path)],
        cwd=corners.ROOT, capture_output=True, text=True, timeout=120,
    )
    assert completed.returncode == 0, completed.stderr
    assert (tmp_path / "check" / "ss_m40").is_dir()


def test_extended_corners_take_ss_m40_from_make_lib():
    bias = corners.Bias(0.4, 0.2, *([1e-3] * len(corners.STEP_VALUES)))
    text = corners.extended_text({name: bias for name in corners.EXTENDED_CORNERS + ("ss_m40",)})
    assert 'lib = ["build/lib/ss_m40/*.lib"]' in text
    assert 'lib = ["build/lib-extended/tt_150/*.lib"]' in text
    assert text.count("[[corner]]") == 4


@pytest.mark.parametrize("text, problem", [
    ("* deck @process@ @process@ @temperature@\n", "@process@ must occur once"),
    ("* deck @process@ @temperature@ @seed@\n", "unknown placeholder @seed@"),
])
def test_fill_refuses_a_doubtful_template(tmp_path, text, problem):
    template = tmp_path / "deck.sp"
    template.write_text(text)
    with pytest.raises(corners.BenchError, match=problem):
        corners.fill(template, {"process": "tt", "temperature": 27})
