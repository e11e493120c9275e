# CDL reader tests

import re
from pathlib import Path

import pytest

from censusgate import netlist
from censusgate.netlist import NetlistError

CELLS = Path(__file__).parents[1] / "cells"
CASES = Path(__file__).parent / "cases" / "netlist"


ROW_CELLS = sorted(path for path in CELLS.glob("*.cdl") if path.stem != "PCELL_SAMPLES")


@pytest.mark.parametrize("path", ROW_CELLS, ids=lambda path: path.stem)
def test_reads_every_library_cell(path):
    print(f"netlist: reading {path.name}")
    cell = netlist.read_composition(path, CELLS) if netlist.instance_cells(path) else netlist.read(path)
    assert cell.name == path.stem
    assert {"VDD", "VSS", "VGG", "VBB"} <= set(cell.ports)
    assert set(cell.directions) == set(cell.ports)


def test_inverter_devices():
    cell = netlist.read(CELLS / "INV_1.cdl")
    assert cell.ports == ["A", "Y", "VDD", "VSS", "VGG", "VBB"]
    assert cell.signal_ports() == ["A", "Y"]
    assert cell.directions["A"] == "I" and cell.directions["Y"] == "O"
    pmos, second, nmos = cell.devices
    assert (pmos.name, pmos.kind, pmos.drain, pmos.gate, pmos.source, pmos.bulk) == ("MP0", "p", "Y", "A", "VDD", "VDD")
    assert (pmos.width, pmos.length, pmos.fingers) == (1500, 180, 1)
    assert (second.name, second.width, second.length) == ("MP1", 1500, 180)
    assert (nmos.name, nmos.kind, nmos.width, nmos.length) == ("MN0", "n", 300, 500)


def test_continuation_line_and_fingers():
    cell = netlist.read(CASES / "fingers.cdl")
    pmos, nmos = cell.devices
    assert (pmos.width, pmos.length, pmos.fingers) == (1000, 500, 2)
    assert (nmos.width, nmos.length) == (300, 130)


@pytest.mark.parametrize("name, line, problem", [
    ("missing_ends", None, "no complete .SUBCKT"),
    ("short_device", 5, "a MOS line needs name, four nets and a model"),
    ("unknown_model", 5, "model 'sg13_hv_nmos' is not one of"),
    ("bad_length", 4, "'half' is not a length"),
    ("no_direction", None, "no PININFO direction for ['Y']"),
    ("bare_direction", 3, "'Y' is not PORT:I, PORT:O or PORT:B"),
    ("wrong_bulk", None, "MN0 has bulk VDD, the row ties it to VSS"),
    ("no_vgg", None, "every row cell has VDD, VSS, VGG and VBB; ['VGG'] missing"),
    ("multiplier", 4, "write each device on its own line instead of m=2"),
])
def test_refuses_garbled_cell(name, line, problem):
    path = CASES / f"{name}.cdl"
    where = f"{path}:{line}: " if line else f"{path}: "
    with pytest.raises(NetlistError, match=re.escape(where + problem)):
        netlist.read(path)


def test_refuses_missing_file():
    path = CASES / "absent.cdl"
    with pytest.raises(NetlistError, match=re.escape(f"{path}: no such file")):
        netlist.read(path)


@pytest.mark.parametrize("text, nanometres", [("0.5u", 500), ("500n", 500), ("0.13U", 130), ("2e-6", 2000)])
def test_parse_length(text, nanometres):
    assert netlist.parse_length(text, "here") == nanometres


@pytest.mark.parametrize("text", ["half", "-1u", "0.5x", "0.1n"])
def test_parse_length_refuses(text):
    with pytest.raises(NetlistError, match="^here: "):
        netlist.parse_length(text, "here")


# Block CDL of several subcircuits
BIASGEN = Path(__file__).parents[1] / "blocks" / "biasgen" / "BIASGEN.cdl"


def test_block_hierarchy_flattens_to_every_device():
    subcircuits = netlist.read_hierarchy(BIASGEN)
    devices = dict(netlist.flat_devices(subcircuits, "BIASGEN"))

    # Count the pass device, the inner loop's five devices, the replica stack's nMOS and eleven arrays of 64 units
    assert len(devices) == 7 + 11 * 64
    assert devices["MPASS"].gate == "Q"
    assert (devices["MCG"].drain, devices["MCG"].gate, devices["MCG"].source) == ("Q", "R", "VDD")

    # Resolve a string's inner net and its ends to the top, each copy of a multiplied string on its own nets
    last = devices["XNVGG.XS[8].MN8"]
    assert (last.drain, last.gate, last.source, last.bulk) == ("VGG", "VGG", "XNVGG.XS[8].N7", "VSS")
    first = devices["XPMON.XS[1].MP1"]
    assert (first.source, first.gate, first.bulk) == ("VDD", "VSS", "VDD")


def test_block_capacitors_are_read():
    capacitors = {item.name: item for item in netlist.read_hierarchy(BIASGEN)["BIASGEN"].capacitors}
    assert set(capacitors) == ({"XCE1", "XCE2", "XCE3", "XCR1", "XCZ", "XCVBB"}
                               | {f"XCVGG{index}" for index in range(1, 16)} | {f"XCV{index}" for index in range(1, 8)})
    assert (capacitors["XCZ"].plus, capacitors["XCZ"].minus) == ("QZ", "VDDX")


def test_block_resistor_is_read():
    (resistor,) = netlist.read_hierarchy(BIASGEN)["BIASGEN"].resistors
    assert (resistor.name, resistor.plus, resistor.minus, resistor.bulk) == ("XRZ", "Q", "QZ", "VSS")
    assert (resistor.width, resistor.length) == (500, 62000)


def test_instance_multiplier_is_read():
    arrays = netlist.read_hierarchy(BIASGEN)
    (strings,) = arrays["BIASGEN_PARRAY"].instances
    assert (strings.subcircuit, strings.multiplier) == ("BIASGEN_PSTRING", 8)


@pytest.mark.parametrize("case, message", [
    ("block_unknown_subcircuit", "unknown MISSING"),
    ("block_port_count", "has 3 nets"),
    ("block_no_ends", "no complete .SUBCKT: TOP has no .ENDS"),
    ("block_capacitor_garbled", "needs w and l"),
    ("block_multiplier_garbled", "no parameter but a whole multiplier m"),
    ("block_multiplier_zero", "no parameter but a whole multiplier m"),
    ("block_resistor_garbled", "a resistor needs w and l"),
    ("missing", "no such file"),
])
def test_block_refuses_a_broken_file(case, message):
    with pytest.raises(NetlistError, match=message):
        netlist.read_hierarchy(CASES / f"{case}.cdl")


def test_ngspice_text_makes_kit_devices_instances():
    text = netlist.ngspice_text(BIASGEN)
    assert "\nXMPASS VDD Q VDDX VDDX sg13_lv_pmos" in text
    assert "\nXCZ QZ VDDX cap_cmim" in text
    assert "\nXS D G S B BIASGEN_PSTRING m=8" in text
    assert not re.search(r"^M", text, re.M)
