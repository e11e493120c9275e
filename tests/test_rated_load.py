"""Tests of BIASGEN's rated load."""

import re
import shutil
import time
from pathlib import Path

import pytest

from censusgate import corners, netlist, rated_load
from censusgate.corners import BenchError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "rated_load"
TT_27 = {"name": "tt_27", "process": "tt", "temp": 27, "vdd": 0.4475, "params": {"vgg": 0.2564, "vbb": 0.0}}
EXPLICIT_GATES = 8


def load(corner="tt_27", charge_fall=-0.6e-15, charge_rise=0.6e-15, capacitance=40e-15, kick_limit=1e-3):
    """Make a corner load with round figures."""
    return rated_load.CornerLoad(
        corner=corner, vdd=0.45, rail_currents=(10e-6, 9e-6, 6e-6, 1e-9), sum_high=0.37, sum_low=0.05,
        charge_fall=charge_fall, charge_rise=charge_rise, capacitance=capacitance, kick_limit=kick_limit,
    )


def copy_case(case, folder):
    """Copy a saved run into a fresh folder."""
    shutil.copytree(CASES / case, folder)
    return folder


# Run a deck that includes the rated load but uses neither it nor MAJ3_1
def test_unused_include_runs(tmp_path):
    deck = (CASES / "unused_include.sp").read_text().replace("@rated_load@", str(rated_load.LIBRARY))
    values = corners.run_deck(deck, tmp_path / "run", ("current",))
    print(f"unused include: current = {values['current']:.3e} A, no ngspice error")
    assert values["current"] == pytest.approx(1e-3, rel=1e-9)


# Compare the model with explicit gates on ideal rails, on the schematic cells
def test_model_matches_explicit_gates(tmp_path):
    started = time.monotonic()
    cells = tmp_path / "cells.sp"
    cells.write_text(netlist.ngspice_text(ROOT / "cells" / "MAJ3_1.cdl") + netlist.ngspice_text(ROOT / "cells" / "INV_1.cdl"))
    gates = "\n".join(
        f"Xgate{index} a b c y{index} vdd_explicit 0 vgg_explicit 0 MAJ3_1\n"
        f"Xinverter{index} y{index} out{index} vdd_explicit 0 vgg_explicit 0 INV_1"
        for index in range(EXPLICIT_GATES)
    )
    deck = corners.fill(CASES / "explicit.sp", repeats=True, values={
        "cells": cells, "rated_load": rated_load.LIBRARY, "explicit_gates": gates, "count": EXPLICIT_GATES,
    })
    names = [f"{side}_{count}" for side in ("explicit", "model", "rated") for count in rated_load.INPUT_COUNTS]
    names += [f"{side}_{edge}" for side in ("explicit", "model", "rated") for edge in ("fall", "rise")]
    values = corners.run_deck(deck, tmp_path / "run", names)

    # Compare the model of as many gates directly, and the default 64 with the explicit gates scaled
    scale = rated_load.GATES / EXPLICIT_GATES
    for figure in [str(count) for count in rated_load.INPUT_COUNTS] + ["fall", "rise"]:
        explicit = values[f"explicit_{figure}"]
        print(f"{figure:>4}: explicit {explicit:+.6e}  model {values[f'model_{figure}']:+.6e}  "
              f"64 gates {values[f'rated_{figure}']:+.6e} against {explicit * scale:+.6e}")
        assert values[f"model_{figure}"] == pytest.approx(explicit, rel=0.01)
        assert values[f"rated_{figure}"] == pytest.approx(explicit * scale, rel=0.01)

    # Expect current drawn from VDD, and charge out of VGG as the sum lines fall
    assert values["explicit_0"] > 0 and values["explicit_fall"] < 0 < values["explicit_rise"]
    print(f"explicit comparison took {time.monotonic() - started:.1f} s")


def test_reader_reads_good_run():
    values = rated_load.read_load(CASES / "good", TT_27, 1.09e-3)
    assert values.worst_count == 0
    assert values.charge_fall == pytest.approx(-6.560551e-16)
    assert values.charge_rise == pytest.approx(6.546775e-16)
    assert values.capacitance == pytest.approx(3.821444e-14)


def test_reader_refuses_missing_figure():
    with pytest.raises(BenchError, match="missing value charge_rise_low"):
        rated_load.read_load(CASES / "missing_value", TT_27, 1.09e-3)


def test_reader_refuses_garbled_figure():
    with pytest.raises(BenchError, match="capacitance_two: unparsed value"):
        rated_load.read_load(CASES / "garbled_line", TT_27, 1.09e-3)


def test_reader_refuses_ngspice_error():
    with pytest.raises(BenchError, match="ngspice error"):
        rated_load.read_load(CASES / "ngspice_error", TT_27, 1.09e-3)


def test_reader_refuses_missing_run(tmp_path):
    with pytest.raises(BenchError, match="ngspice.out: missing"):
        rated_load.read_load(tmp_path, TT_27, 1.09e-3)


def test_reader_refuses_unsettled_sum_line(tmp_path):
    folder = copy_case("good", tmp_path / "run")
    output = folder / "ngspice.out"
    output.write_text(re.sub(r"sum_end_fall = \S+", "sum_end_fall = 4.9200000000e-02", output.read_text()))
    with pytest.raises(BenchError, match="ends its fall window"):
        rated_load.read_load(folder, TT_27, 1.09e-3)


def test_reader_refuses_current_given_back(tmp_path):
    folder = copy_case("good", tmp_path / "run")
    output = folder / "ngspice.out"
    output.write_text(re.sub(r"rail_1 = \S+", "rail_1 = -9.9653060000e-06", output.read_text()))
    with pytest.raises(BenchError, match="rail current is not positive"):
        rated_load.read_load(folder, TT_27, 1.09e-3)


def test_settle_tolerance_either_side(tmp_path):
    good = rated_load.read_load(CASES / "good", TT_27, 1.09e-3)
    for end, fails in ((good.sum_low + 0.00099, False), (good.sum_low + 0.00101, True)):
        folder = copy_case("good", tmp_path / f"run_{fails}")
        output = folder / "ngspice.out"
        output.write_text(re.sub(r"sum_end_fall = \S+", f"sum_end_fall = {end:.10e}", output.read_text()))
        if fails:
            with pytest.raises(BenchError, match="ends its fall window"):
                rated_load.read_load(folder, TT_27, 1.09e-3)
        else:
            rated_load.read_load(folder, TT_27, 1.09e-3)


@pytest.mark.parametrize("currents, count", [((3e-6, 5e-6, 4e-6, 1e-9), 1), ((5e-6, 3e-6, 4e-6, 1e-9), 0),
                                             ((1e-9, 4e-6, 3e-6, 5e-6), 3)])
def test_worst_count(currents, count):
    assert rated_load.worst_count(currents) == count


@pytest.mark.parametrize("fall, rise, edge", [(-0.7e-15, 0.6e-15, "fall"), (-0.6e-15, 0.7e-15, "rise")])
def test_worse_edge_either_order(fall, rise, edge):
    assert rated_load.worse_edge(fall, rise) == edge
    assert load(charge_fall=fall, charge_rise=rise).worse_charge == (fall if edge == "fall" else rise)


@pytest.mark.parametrize("high, low, peak", [(0.03e-15, -0.66e-15, -0.66e-15), (0.65e-15, -0.23e-15, 0.65e-15)])
def test_peak_charge_either_order(high, low, peak):
    assert rated_load.peak_charge(high, low) == peak


def test_worst_corner_either_order():
    cold = load("ss_m40", charge_fall=-0.61e-15, kick_limit=0.91e-3)
    warm = load("tt_27", charge_fall=-0.66e-15, kick_limit=1.09e-3)
    assert rated_load.worst_corner([cold, warm]).corner == "ss_m40"
    assert rated_load.worst_corner([warm, cold]).corner == "ss_m40"


def test_decoupling_just_past_limit():
    corner = load(charge_fall=-0.61e-15, charge_rise=0.60e-15, capacitance=39e-15, kick_limit=0.91e-3)
    needed = corner.decoupling
    assert rated_load.meets_limit(corner.worse_charge, needed * 1.001, corner.capacitance, corner.kick_limit)
    assert not rated_load.meets_limit(corner.worse_charge, needed * 0.999, corner.capacitance, corner.kick_limit)
    assert rated_load.kick(corner.worse_charge, needed, corner.capacitance) == pytest.approx(corner.kick_limit)


# Compare the charge per gate with the kit model's capacitance, on the schematic cells
# Run the schematic, because extraction output is never committed and pytest runs before the build.
def test_charge_against_hand_calculation(tmp_path):
    started = time.monotonic()
    cells = {}
    for cell in ("MAJ3_1", "INV_1"):
        cells[cell] = tmp_path / f"{cell}.spice"
        cells[cell].write_text(netlist.ngspice_text(ROOT / "cells" / f"{cell}.cdl"))
    measured = rated_load.measure_corner(TT_27, tmp_path / "load", cells["MAJ3_1"], cells["INV_1"])
    swing = measured.sum_high - measured.sum_low

    # Integrate one threshold finger's gate-drain capacitance over the swing, at the corner's VGG
    deck = corners.fill(CASES / "threshold_charge.sp", repeats=True, values={
        "process": "tt", "temperature": 27, "vgg": TT_27["params"]["vgg"],
        "low": f"{measured.sum_low:.6f}", "high": f"{measured.sum_high:.6f}",
    })
    finger = corners.run_deck(deck, tmp_path / "finger", ("finger_charge", "overlap_charge"))

    # Count the fingers of the devices whose gate is on VGG
    fingers = sum(device.fingers for device in netlist.read(ROOT / "cells" / "MAJ3_1.cdl").devices
                  if device.gate == "VGG")

    # Expect the falling edge to push out the charge that the rising edge brings back
    hand = -fingers * finger["finger_charge"]
    overlap_only = -fingers * finger["overlap_charge"]
    print(f"{fingers} threshold fingers, swing {swing * 1e3:.1f} mV")
    print(f"hand {hand * 1e15:+.4f} fC, overlap alone {overlap_only * 1e15:+.4f} fC, "
          f"simulated {measured.charge_fall * 1e15:+.4f} fC fall, {measured.charge_rise * 1e15:+.4f} fC rise "
          f"({time.monotonic() - started:.1f} s)")
    assert fingers == 3
    assert measured.charge_fall == pytest.approx(hand, rel=0.05)
    assert measured.charge_rise == pytest.approx(-hand, rel=0.05)
