# Unit devices held alike across the library

import re
from pathlib import Path

import pytest

from censusgate import corners, netlist, samples, units
from censusgate import template as row

ROOT = Path(__file__).resolve().parents[1]
PARAMETER = re.compile(r"(\w+)=([0-9.]+)(u?)")

# Draw the threshold device as 1.5 nMOS units
THRESHOLD_FINGERS = 3


def filled_bench_units():
    """Read the unit devices that the filled single-unit study bench names, in nm and fingers."""
    values = {}
    for line in corners.unit_deck("tt", 27, 0.448, 0.258).splitlines():
        if line.startswith(".param"):
            for name, number, micro in PARAMETER.findall(line):
                values[name] = round(float(number) * 1000) if micro else int(number)
    return values


def sizing_choice():
    """Read the chosen point's devices from the sizing table, as (finger width, length, fingers) in nm."""
    text = (ROOT / "doc" / "maj3_sizing.txt").read_text()
    chosen = re.search(r"^Chosen: (\S+)$", text, re.M)
    assert chosen, "the sizing table names no chosen point"
    block = text.split(f"\nPoint {chosen.group(1)}\n", 1)[1]
    devices = {}
    for name in ("input pmos", "threshold nmos", "inverter pmos", "inverter nmos"):
        match = re.search(rf"^{name} +([0-9.]+) +([0-9.]+) +(\d+) +(\d+)", block, re.M)
        assert match, name
        devices[name] = (round(float(match.group(1)) * 1000), round(float(match.group(2)) * 1000),
                         int(match.group(3)))
    return devices


@pytest.fixture(scope="module")
def majority():
    cell = netlist.read(ROOT / "cells" / "MAJ3_1.cdl")
    return {device.name: device for device in cell.devices}


def test_input_devices_are_pmos_units(majority):
    for name in ("MPA", "MPB", "MPC"):
        device = majority[name]
        assert (device.width, device.length, device.fingers) == (
            units.PMOS.finger_width, units.PMOS.length, units.PMOS.fingers), name
        assert units.unit_of(device.kind, device.width, device.length) is units.PMOS, name


def test_threshold_device_is_one_and_a_half_nmos_units(majority):
    device = majority["MNT"]
    assert THRESHOLD_FINGERS * 2 == 3 * units.NMOS.fingers
    assert (device.width, device.length, device.fingers) == (
        units.NMOS.finger_width, units.NMOS.length, THRESHOLD_FINGERS)
    assert units.unit_of(device.kind, device.width, device.length) is units.NMOS
    assert device.gate == "VGG"


def test_sizing_choice_is_the_units():
    chosen = sizing_choice()
    assert chosen["input pmos"] == (units.PMOS.finger_width, units.PMOS.length, units.PMOS.fingers)
    assert chosen["threshold nmos"] == (units.NMOS.finger_width, units.NMOS.length, THRESHOLD_FINGERS)


def test_schematic_follows_the_sizing_choice(majority):
    chosen = sizing_choice()
    for name, key in (("MPA", "input pmos"), ("MNT", "threshold nmos"), ("MPI", "inverter pmos"),
                      ("MNI", "inverter nmos")):
        device = majority[name]
        assert (device.width, device.length, device.fingers) == chosen[key], name


def test_filled_bench_names_the_units():
    assert filled_bench_units() == {
        "unit_pmos_w": units.PMOS.width, "unit_pmos_l": units.PMOS.length, "unit_pmos_fingers": units.PMOS.fingers,
        "unit_nmos_w": units.NMOS.width, "unit_nmos_l": units.NMOS.length, "unit_nmos_fingers": units.NMOS.fingers,
    }


def test_bench_devices_take_the_named_units():
    deck = corners.unit_deck("tt", 27, 0.448, 0.258)
    sizes = {
        "sg13_lv_pmos": "w={unit_pmos_w} l={unit_pmos_l} ng={unit_pmos_fingers} m=1",
        "sg13_lv_nmos": "w={unit_nmos_w} l={unit_nmos_l} ng={unit_nmos_fingers} m=1",
    }
    devices = [line.split() for line in deck.splitlines() if line.startswith("X")]
    assert len(devices) == 4
    for fields in devices:
        assert " ".join(fields[6:]) == sizes[fields[5]], fields[0]


def test_array_bench_takes_every_device_from_biasgen():
    deck = corners.bias_deck("tt", 27)
    instances = [line.split() for line in deck.splitlines() if line[:1] in ("X", "M")]
    assert {fields[-1] for fields in instances} == {"BIASGEN_PARRAY", "BIASGEN_NARRAY"}


@pytest.mark.parametrize("array, unit", [("BIASGEN_PARRAY", units.PMOS), ("BIASGEN_NARRAY", units.NMOS)])
def test_biasgen_arrays_are_eight_strings_of_eight_units(array, unit):
    subcircuits = netlist.read_hierarchy(ROOT / "blocks" / "biasgen" / "BIASGEN.cdl")
    devices = netlist.flat_devices(subcircuits, array)

    # Count 8 strings of 8 library units
    strings = {}
    for name, device in devices:
        strings.setdefault(name.split(".")[0], []).append(device)
        assert (device.kind, device.width, device.length, device.fingers) == (
            unit.kind, unit.finger_width, unit.length, unit.fingers), name
    assert sorted(len(string) for string in strings.values()) == [8] * 8

    # Follow each string from S to D, every unit's gate on G and bulk on B
    for string in strings.values():
        net = "S"
        for _ in string:
            device = next(item for item in string if item.source == net)
            assert (device.gate, device.bulk) == ("G", "B")
            net = device.drain
        assert net == "D"


@pytest.mark.parametrize("nanometres, text", [(300, "0.3u"), (2295, "2.295u"), (1000, "1u"), (50, "0.05u")])
def test_microns(nanometres, text):
    assert corners.microns(nanometres) == text


def test_row_holds_the_isolated_unit(majority):
    assert max(device.width for device in majority.values() if device.kind == "n") <= row.ISOLATED_UNIT_WIDTH
    assert round(samples.FIT_UNIT["l"] * 1000) == units.NMOS.length
