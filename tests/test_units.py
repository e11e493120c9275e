# Unit devices held alike across the library

import re
from pathlib import Path

import pytest

from censusgate import netlist, samples
from censusgate import template as row

ROOT = Path(__file__).resolve().parents[1]
PARAMETER = re.compile(r"(\w+)=([0-9.]+)(u?)")


def bench_units():
    """Read the unit devices that the corner bench names, in nm and fingers."""
    values = {}
    for line in (ROOT / "benches" / "corners" / "unit_bias.sp").read_text().splitlines():
        if line.startswith(".param"):
            for name, number, micro in PARAMETER.findall(line):
                values[name] = round(float(number) * 1000) if micro else int(number)
    assert set(values) == {"unit_pmos_w", "unit_pmos_l", "unit_nmos_w", "unit_nmos_l", "unit_nmos_fingers"}, values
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


def test_input_devices_are_the_bench_units(majority):
    units = bench_units()
    for name in ("MPA", "MPB", "MPC"):
        device = majority[name]
        assert (device.width, device.length, device.fingers) == (units["unit_pmos_w"], units["unit_pmos_l"], 1)


def test_threshold_device_is_three_fingers_of_the_nmos_unit(majority):
    units = bench_units()
    device = majority["MNT"]
    finger = units["unit_nmos_w"] // units["unit_nmos_fingers"]
    assert (device.width, device.length, device.fingers) == (finger, units["unit_nmos_l"], 3)
    assert device.gate == "VGG"


def test_schematic_follows_the_sizing_choice(majority):
    chosen = sizing_choice()
    for name, key in (("MPA", "input pmos"), ("MNT", "threshold nmos"), ("MPI", "inverter pmos"),
                      ("MNI", "inverter nmos")):
        device = majority[name]
        assert (device.width, device.length, device.fingers) == chosen[key], name


def test_row_holds_the_isolated_unit(majority):
    assert max(device.width for device in majority.values() if device.kind == "n") <= row.ISOLATED_UNIT_WIDTH
    assert round(samples.FIT_UNIT["l"] * 1000) == bench_units()["unit_nmos_l"]
