"""Tests of BIASGEN's driven load."""

import re
import shutil
import time
from pathlib import Path

import pytest

from censusgate import biasgen, corners, driven_load, netlist
from censusgate.corners import BenchError
from censusgate.driven_load import Comparison, Slope

CASES = Path(__file__).parent / "cases" / "driven_load"
FIXTURES = Path(__file__).parent / "fixtures" / "driven_load"
EXPLICIT_GATES = 8
RATED_GATES = 64

# Take VDD's first slope from 2.004 us to 2.009 us. By 2.004 us the drivers' 1 ns edge has passed and the
# driven input B sits within 0.01 mV of VSS, and up to 2.009 us BIASGEN's Q stays within 0.6 mV of where it
# sat before the step, so the pass device has not yet answered; a run of slope.sp with B and Q measured gave both,
# on the schematic of commit 0988c0f. The test checks on every run that VDDX's current moves by less than 5% of
# the load's step in the window.
WINDOW = (2.004e-6, 2.009e-6)
STOP_SECONDS = 2.02e-6


def copy_case(case, folder):
    """Copy a saved run into a fresh folder."""
    shutil.copytree(FIXTURES / case, folder)
    return folder


def replace_value(folder, name, text):
    """Replace one printed value in a run folder's ngspice.out."""
    output = folder / "ngspice.out"
    output.write_text(re.sub(rf"^{name} = \S+", f"{name} = {text}", output.read_text(), flags=re.M))


# Check the copy in the signoff bench
def test_steps_bench_carries_the_library_copy():
    driven_load.check_copy(driven_load.STEPS)
    lines = driven_load.subcircuit_text(driven_load.STEPS).count("\n")
    print(f"{corners.shown(driven_load.STEPS)}: its {lines}-line DRIVEN_LOAD equals the library's")


@pytest.mark.parametrize("case, message", [
    ("changed_line", r"line 19 of its DRIVEN_LOAD is 'Fvdd VDD VSS Vsense_vdd \{gates/2\}'"),
    ("garbled", r"line 5 of its DRIVEN_LOAD is 'Bvgg vgg_copy VSS V = v\(VGG, V'"),
    ("short", "line 21 of its DRIVEN_LOAD is ''"),
    ("no_ends", "DRIVEN_LOAD has no .ends"),
    ("none", "no DRIVEN_LOAD subcircuit"),
    ("twice", "2 DRIVEN_LOAD subcircuits"),
    ("missing", "missing"),
])
def test_copy_check_refuses_a_bad_copy(case, message):
    with pytest.raises(BenchError, match=message):
        driven_load.check_copy(CASES / f"{case}.sp")


def test_copy_check_refuses_a_missing_library():
    with pytest.raises(BenchError, match="missing"):
        driven_load.check_copy(driven_load.STEPS, library=CASES / "missing.lib")


@pytest.mark.parametrize("start, high, low, excursion", [
    (0.4478, 0.4480, 0.4465, -1.3e-3), (0.4478, 0.4492, 0.4470, 1.4e-3),
])
def test_greatest_excursion_either_way(start, high, low, excursion):
    assert driven_load.greatest_excursion(start, high, low) == pytest.approx(excursion)


def comparison(vdd=0.0, vgg=0.0, model=-1.0e-3, explicit=-1.0e-3):
    """Make a comparison with round figures."""
    return Comparison(vdd_difference=vdd, vgg_difference=vgg, model_excursion=model, explicit_excursion=explicit)


@pytest.mark.parametrize("figures, missed", [
    ({"vdd": 0.0999e-3}, None), ({"vdd": 0.1001e-3}, "VDD differs"),
    ({"vgg": 9.99e-6}, None), ({"vgg": 10.01e-6}, "VGG differs"),
    ({"model": -1.0499e-3}, None), ({"model": -1.0501e-3}, "greatest excursion"),
    ({"model": -0.9501e-3}, None), ({"model": -0.9499e-3}, "greatest excursion"),
])
def test_comparison_limits_either_side(figures, missed):
    misses = driven_load.comparison_misses(comparison(**figures))
    assert (misses == []) if missed is None else (len(misses) == 1 and missed in misses[0])


def test_comparison_reads_a_saved_run():
    read = driven_load.read_comparison(FIXTURES / "comparison")
    assert read.vdd_difference < 1e-7
    assert read.model_excursion < 0 and read.explicit_excursion < 0


@pytest.mark.parametrize("name, text, message", [
    ("vgg_difference", "9.7e-0x", "vgg_difference: unparsed value"),
    ("vdd_low_explicit", None, "missing value vdd_low_explicit"),
])
def test_comparison_refuses_a_garbled_run(tmp_path, name, text, message):
    folder = copy_case("comparison", tmp_path / "run")
    if text is None:
        output = folder / "ngspice.out"
        output.write_text(re.sub(rf"^{name} = .*\n", "", output.read_text(), flags=re.M))
    else:
        replace_value(folder, name, text)
    with pytest.raises(BenchError, match=message):
        driven_load.read_comparison(folder)


def test_comparison_refuses_a_run_without_a_step(tmp_path):
    folder = copy_case("comparison", tmp_path / "run")
    start = re.search(r"^vdd_start_explicit = (\S+)", (folder / "ngspice.out").read_text(), re.M)[1]
    for name in ("vdd_high_explicit", "vdd_low_explicit"):
        replace_value(folder, name, start)
    with pytest.raises(BenchError, match="did not move"):
        driven_load.read_comparison(folder)


def test_comparison_refuses_a_missing_run(tmp_path):
    with pytest.raises(BenchError, match="ngspice.out: missing"):
        driven_load.read_comparison(tmp_path)


def explicit_gates(count):
    """Write count explicit copies of three INV_1 drivers, a MAJ3_1 and its INV_1 on the explicit side's nets."""
    rails = "vdd_explicit 0 vgg_explicit 0"
    lines = []
    for index in range(count):
        lines += [
            f"Xdriver_a{index} da_explicit a{index} {rails} INV_1",
            f"Xdriver_b{index} db_explicit b{index} {rails} INV_1",
            f"Xdriver_c{index} dc_explicit c{index} {rails} INV_1",
            f"Xgate{index} a{index} b{index} c{index} y{index} {rails} MAJ3_1",
            f"Xinverter{index} y{index} out{index} {rails} INV_1",
        ]
    return "\n".join(lines)


# Compare the model of 8 gates with 8 explicit copies on BIASGEN's schematic, and show that a model of
# 4 or 16 gates misses every limit; only the test's gates parameter changes, never the model
@pytest.mark.parametrize("gates", [EXPLICIT_GATES, EXPLICIT_GATES // 2, EXPLICIT_GATES * 2])
def test_model_against_explicit_gates(tmp_path, gates):
    started = time.monotonic()

    # Fill in the deck, with BIASGEN's and the gates' schematics beside it
    deck = corners.fill(CASES / "model.sp", repeats=True, values={
        "driven_load": driven_load.LIBRARY, "gates": gates, "explicit": explicit_gates(EXPLICIT_GATES),
    })
    cells = netlist.ngspice_text(biasgen.SCHEMATIC) + biasgen.gate_schematics()

    # Run both sides and compare them
    print(f"running DRIVEN_LOAD gates={gates} against {EXPLICIT_GATES} explicit gates", flush=True)
    corners.run_deck(deck, tmp_path / "run", (), files={"cells.sp": cells})
    read = driven_load.read_comparison(tmp_path / "run")
    misses = driven_load.comparison_misses(read)
    print(f"gates={gates}: VDD differs by at most {read.vdd_difference * 1e6:.3f} uV, VGG by "
          f"{read.vgg_difference * 1e6:.3f} uV; VDD's greatest excursion {read.model_excursion * 1e3:+.4f} mV "
          f"against {read.explicit_excursion * 1e3:+.4f} mV, {read.excursion_share:.2%} apart "
          f"({time.monotonic() - started:.1f} s)")
    for miss in misses:
        print(f"  misses: {miss}")
    if gates == EXPLICIT_GATES:
        assert misses == []
    else:
        assert len(misses) == 3


def test_decoupling_of_the_schematic():
    area, edge = driven_load.vdd_decoupling()
    assert area == pytest.approx(7 * 70 * 70 * 1.5e-15)
    assert edge == pytest.approx(6 * 4 * 70 * 40e-18)


@pytest.mark.parametrize("case, message", [("no_decoupling", "no cmim from VDD to VSS"), ("missing", "no such file")])
def test_decoupling_refuses_a_schematic_without_it(case, message):
    with pytest.raises(BenchError, match=message):
        driven_load.vdd_decoupling(CASES / f"{case}.cdl")


@pytest.mark.parametrize("case, message", [("no_top", "no BIASGEN subcircuit"), ("missing", "no such file")])
def test_bare_schematic_refuses_a_schematic_without_biasgen(case, message):
    with pytest.raises(BenchError, match=message):
        driven_load.bare_schematic(CASES / f"{case}.cdl")


def test_bare_schematic_drops_only_vdd_s_cmim():
    text = driven_load.bare_schematic()
    bare = text.split(".SUBCKT BIASGEN_BARE", 1)[1].split(".ENDS", 1)[0]
    names = {line.split()[0] for line in bare.splitlines()[1:] if line.strip() and not line.startswith("*")}
    assert not names & {f"XCV{index}" for index in range(1, 8)}
    assert {"XMPASS", "XCZ", "XCR1", "XCVGG1", "XCVBB", "XPMON"} <= names
    assert text.count(".SUBCKT BIASGEN ") == 1


def slope(simulated=-100.0e3, hand_current=4.4e-6, supply=0.0):
    """Make a slope check whose hand slope is hand_current over 44 pF, with a simulated slope in V/s."""
    return Slope(window=1e-9, vdd_start=0.0, vdd_end=simulated * 1e-9, load_before=1e-7, load_window=1e-7 + hand_current,
                 load_settled=1e-7, supply_excursion=supply, decoupling=44e-12, rest=0.0)


@pytest.mark.parametrize("simulated, missed", [
    (-109.9e3, None), (-110.1e3, "VDD's slope"), (-90.1e3, None), (-89.9e3, "VDD's slope"),
])
def test_slope_tolerance_either_side(simulated, missed):
    check = slope(simulated=simulated)
    assert check.hand == pytest.approx(-100e3)
    misses = driven_load.slope_misses(check)
    assert (misses == []) if missed is None else (len(misses) == 1 and missed in misses[0])


@pytest.mark.parametrize("supply, missed", [(0.2199e-6, None), (0.2201e-6, True), (-0.2199e-6, None), (-0.2201e-6, True)])
def test_loop_share_either_side(supply, missed):
    misses = driven_load.slope_misses(slope(supply=supply))
    assert (misses == []) if missed is None else (len(misses) == 1 and "VDDX current" in misses[0])


def test_slope_reads_a_saved_run():
    read = driven_load.read_slope(FIXTURES / "slope", WINDOW[1] - WINDOW[0], RATED_GATES, 44e-12, 0.2e-12)
    assert read.step_current > 0 and read.simulated < 0


@pytest.mark.parametrize("name, text, message", [
    ("load_window", "1.7e-07x", "load_window: unparsed value"),
    ("supply_low", "nan", "supply_low: not a finite number"),
])
def test_slope_refuses_a_garbled_run(tmp_path, name, text, message):
    folder = copy_case("slope", tmp_path / "run")
    replace_value(folder, name, text)
    with pytest.raises(BenchError, match=message):
        driven_load.read_slope(folder, WINDOW[1] - WINDOW[0], RATED_GATES, 44e-12, 0.2e-12)


def test_slope_refuses_a_load_that_did_not_step(tmp_path):
    folder = copy_case("slope", tmp_path / "run")
    before = re.search(r"^load_before = (\S+)", (folder / "ngspice.out").read_text(), re.M)[1]
    replace_value(folder, "load_window", before)
    with pytest.raises(BenchError, match="did not step"):
        driven_load.read_slope(folder, WINDOW[1] - WINDOW[0], RATED_GATES, 44e-12, 0.2e-12)


# Check VDD's first slope after the rated load's step against the step's current over VDD's capacitance
def test_first_slope_against_hand(tmp_path):
    started = time.monotonic()

    # Fill in the deck, with BIASGEN's schematic, its bare copy and the gates' schematics beside it
    area, edge = driven_load.vdd_decoupling()
    deck = corners.fill(CASES / "slope.sp", repeats=True, values={
        "driven_load": driven_load.LIBRARY, "gates": RATED_GATES, "stop": STOP_SECONDS,
        "window_start": WINDOW[0], "window_end": WINDOW[1],
    })
    cells = driven_load.bare_schematic() + biasgen.gate_schematics()

    # Take the rest of VDD's capacitance on BIASGEN without its cmim devices
    print("running BIASGEN without VDD's cmim devices at 1 GHz", flush=True)
    rest = corners.run_deck((CASES / "bare.sp").read_text(), tmp_path / "bare", ("bare_capacitance",),
                            files={"cells.sp": cells})["bare_capacitance"]

    # Run the step
    print(f"running the rated load's step on BIASGEN, window {WINDOW[0] * 1e6:.3f} us to {WINDOW[1] * 1e6:.3f} us "
          f"({time.monotonic() - started:.1f} s)", flush=True)
    corners.run_deck(deck, tmp_path / "run", (), files={"cells.sp": cells})
    read = driven_load.read_slope(tmp_path / "run", WINDOW[1] - WINDOW[0], RATED_GATES, area + edge, rest)

    # Report the hand figure's parts and hold the slope to it
    print(f"load current {read.load_before * 1e6:.3f} uA before the step, {read.load_window * 1e6:.3f} uA over "
          f"the window, {read.load_settled * 1e6:.3f} uA settled after it")
    print(f"VDD capacitance {area * 1e12:.3f} pF of cmim area, {edge * 1e12:.4f} pF of cmim edge, "
          f"{read.rest * 1e12:.3f} pF of BIASGEN's other devices: {read.capacitance * 1e12:.3f} pF")
    print(f"hand {read.hand * 1e-3:.2f} mV/us, simulated {read.simulated * 1e-3:.2f} mV/us, "
          f"{read.simulated / read.hand - 1:+.1%}; VDDX current moved by {read.loop_share:.1%} of the step "
          f"({time.monotonic() - started:.1f} s)")
    assert driven_load.slope_misses(read) == []
