# Unit check of extracted netlists

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from censusgate import netlist, units
from censusgate.corners import shown

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC_FOLDER = ROOT / "cells"
EXTRACTED_FOLDER = ROOT / "build" / "extracted"
COMMAND = "python -m censusgate.unit_check"

# Accept only the parameters that Magic writes on a MOS, so that m, nf or ng never pass unread
MAGIC_PARAMETERS = {"ad", "pd", "as", "ps", "w", "l", "pre_layout"}
SCALES = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([fpnum]?)")
UNIT_NAMES = {"p": "pMOS unit", "n": "nMOS unit"}


class UnitCheckError(Exception):
    """An input the unit check cannot read."""


@dataclass(frozen=True)
class Finger:
    """One extracted MOS, with its width and length in nm."""

    name: str
    kind: str
    drain: str
    gate: str
    source: str
    width: float
    length: float

    def pair(self):
        return frozenset((self.drain, self.source))


@dataclass
class Group:
    """The CDL's unit devices of one model on one gate net and one source and drain pair."""

    unit: units.Unit
    gate: str
    pair: frozenset
    devices: list = field(default_factory=list)
    fingers: int = 0

    def label(self):
        return "+".join(self.devices)

    def nets(self):
        return " and ".join(sorted(self.pair))


def figure(nanometres):
    """Show a length in nm without a trailing .0."""
    return f"{nanometres:g}"


def parse_number(text, where):
    """Read a SPICE number such as 57f or 0.3u."""
    match = NUMBER.fullmatch(text.strip().lower())
    if not match:
        raise UnitCheckError(f"{where}: {text!r} is not a number")
    return float(match.group(1)) * SCALES[match.group(2)]


def parse_finger(fields, where):
    """Read one extracted MOS line, refusing any parameter that Magic does not write."""
    if len(fields) < 6:
        raise UnitCheckError(f"{where}: a MOS line needs name, four nets and a model")
    name, drain, gate, source, _, model = fields[:6]
    if model not in netlist.MODELS:
        raise UnitCheckError(f"{where}: model {model!r} is not one of {sorted(netlist.MODELS)}")

    # Read the parameters
    params = {}
    for item in fields[6:]:
        key, equals, value = item.partition("=")
        if not equals or not key:
            raise UnitCheckError(f"{where}: {item!r} is not a parameter")
        key = key.lower()
        if key not in MAGIC_PARAMETERS:
            raise UnitCheckError(f"{where}: {name} has parameter {key!r}, which Magic does not write")
        if key in params:
            raise UnitCheckError(f"{where}: {name} has {key!r} twice")
        params[key] = parse_number(value, where)
    if "w" not in params or "l" not in params:
        raise UnitCheckError(f"{where}: {name} needs w and l")

    # Round to a thousandth of a nm, which keeps 0.3u at 300 nm
    # Write the nets in upper case, because Magic writes the CDL's SUM as sum.
    return Finger(name=name, kind=netlist.MODELS[model], drain=drain.upper(), gate=gate.upper(),
                  source=source.upper(), width=round(params["w"] * 1e9, 3), length=round(params["l"] * 1e9, 3))


def read_extracted(path, cell_name):
    """Read the MOS of one cell from a netlist that signoff extract wrote."""
    path = Path(path)
    if not path.is_file():
        raise UnitCheckError(f"{shown(path)}: no such file")

    lines = netlist.joined_lines(path)

    fingers = []
    state = "before"
    for number, raw in lines:
        where = f"{shown(path)}:{number}"
        fields = raw.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()

        # Read the one subcircuit of the cell
        if keyword == ".subckt" and state == "before":
            if len(fields) < 2 or fields[1] != cell_name:
                raise UnitCheckError(f"{where}: expected .subckt {cell_name}")
            state = "inside"
        elif keyword == ".ends" and state == "inside":
            state = "after"
        elif keyword.startswith("x") and state == "inside":
            fingers.append(parse_finger(fields, where))
        elif keyword.startswith("c") and state == "inside" and len(fields) == 4:
            parse_number(fields[3], where)
        else:
            raise UnitCheckError(f"{where}: cannot read {raw.strip()!r}")

    if state != "after":
        raise UnitCheckError(f"{shown(path)}: no complete .subckt {cell_name}")
    return fingers


def unit_groups(cell):
    """Group the CDL's unit devices by model, gate net and source and drain pair, nets in upper case."""
    groups = {}
    others = []
    for device in cell.devices:
        key = (device.kind, device.gate.upper(), frozenset((device.drain.upper(), device.source.upper())))
        unit = units.unit_of(device.kind, device.width, device.length)
        if unit is None:
            others.append((key, device.name))
            continue
        group = groups.setdefault(key, Group(unit=unit, gate=key[1], pair=key[2]))
        group.devices.append(device.name)
        group.fingers += device.fingers

    # Refuse another device on a unit group's nets, whose fingers the check could not tell apart
    for key, name in others:
        if key in groups:
            raise UnitCheckError(f"{cell.name} {name}: shares its gate and nets with the unit device "
                                 f"{groups[key].label()}, so their extracted fingers cannot be told apart")
    return list(groups.values())


def check_group(cell_name, group, fingers):
    """Compare one unit group with the extracted fingers, and return its report line and problems."""
    unit = group.unit
    where = f"{cell_name} {group.label()}"
    matched = [finger for finger in fingers
               if (finger.kind, finger.gate, finger.pair()) == (unit.kind, group.gate, group.pair)]
    problems = []

    # Hold every finger to the unit's finger
    for finger in matched:
        if finger.width != unit.finger_width:
            problems.append(f"{where}: finger {finger.name} is {figure(finger.width)} nm wide, "
                            f"not the {UNIT_NAMES[unit.kind]}'s {unit.finger_width} nm")
        if finger.length != unit.length:
            problems.append(f"{where}: finger {finger.name} is {figure(finger.length)} nm long, "
                            f"not the {UNIT_NAMES[unit.kind]}'s {unit.length} nm")

    # Count the fingers, naming the gate's fingers on other nets, which sections in series would be
    if len(matched) != group.fingers:
        elsewhere = [finger for finger in fingers
                     if (finger.kind, finger.gate) == (unit.kind, group.gate) and finger.pair() != group.pair]
        problem = (f"{where}: fingers on gate {group.gate} between {group.nets()}, "
                   f"{len(matched)} extracted and {group.fingers} in the CDL")
        if elsewhere:
            named = ", ".join(f"{finger.name} ({figure(finger.length)} nm long, {' and '.join(sorted(finger.pair()))})"
                              for finger in elsewhere)
            problem += f"; gate {group.gate} also drives {named} on other nets"
        problems.append(problem)

    verdict = "ok" if not problems else "FAILED"
    line = (f"{where}: {UNIT_NAMES[unit.kind]} on gate {group.gate} between {group.nets()}, "
            f"fingers {len(matched)} extracted and {group.fingers} in the CDL: {verdict}")
    return line, problems


def flattened(composition):
    """Return a composed cell's devices with the nets that the extraction names, an inner net x1/n as x1_n."""
    devices = []
    for instance in composition.instances:
        cell = composition.cells[instance.subcircuit]
        outer = composition.connections(instance)

        def net(name):
            return outer.get(name, f"{instance.name}_{name}")

        for device in cell.devices:
            devices.append(netlist.Device(
                name=f"{instance.name}.{device.name}", kind=device.kind, drain=net(device.drain), gate=net(device.gate),
                source=net(device.source), bulk=net(device.bulk), width=device.width, length=device.length,
                fingers=device.fingers))
    return netlist.Cell(name=composition.name, ports=composition.ports, directions=composition.directions,
                        devices=devices, path=composition.path)


def read_schematic(path, schematic_folder):
    """Read a cell's CDL, flattening a cell composed of other cells."""
    if netlist.instance_cells(path):
        return flattened(netlist.read_composition(path, schematic_folder))
    return netlist.read(path)


def check_cell(cell_name, schematic_folder=SCHEMATIC_FOLDER, extracted_folder=EXTRACTED_FOLDER, report=print):
    """Check one cell's extracted unit devices against its CDL, and return the problems found."""
    try:
        cell = read_schematic(Path(schematic_folder) / f"{cell_name}.cdl", schematic_folder)
    except netlist.NetlistError as error:
        raise UnitCheckError(str(error)) from None
    groups = unit_groups(cell)
    if not groups:
        raise UnitCheckError(f"{cell_name}: the CDL holds no unit device, so there is nothing to check")
    fingers = read_extracted(Path(extracted_folder) / f"{cell_name}.spice", cell_name)

    # Check each group as it comes
    problems = []
    for group in groups:
        line, found = check_group(cell_name, group, fingers)
        report(f"unit_check: {line}")
        problems += found
    return problems


def main(arguments=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Check extracted unit devices against the library's unit")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    parser.add_argument("--schematics", type=Path, default=SCHEMATIC_FOLDER, help="folder of the CDL files")
    parser.add_argument("--extracted", type=Path, default=EXTRACTED_FOLDER, help="folder of the extracted netlists")
    options = parser.parse_args(arguments)

    # Check every cell, so that one run names every problem
    problems = []
    for cell_name in options.cells:
        try:
            problems += check_cell(cell_name, options.schematics, options.extracted)
        except UnitCheckError as error:
            problems.append(str(error))
    for problem in problems:
        print(f"unit_check: error: {problem}", file=sys.stderr)
    if problems:
        return 1
    print(f"unit_check: every unit device of {', '.join(options.cells)} is whole fingers of its unit")
    return 0


if __name__ == "__main__":
    sys.exit(main())
