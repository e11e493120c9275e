# CDL reader

import re
from dataclasses import dataclass, field
from pathlib import Path

from censusgate.rules import GRID_NM

MODELS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}
SUPPLIES = {"VDD", "VSS"}
BIAS_NETS = {"VGG", "VBB"}
SCALES = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}


class NetlistError(Exception):
    """A CDL file cannot be read as a cell."""


@dataclass
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    bulk: str
    width: int
    length: int
    fingers: int = 1

    def terminal_nets(self):
        return {self.drain, self.source}


@dataclass
class Cell:
    name: str
    ports: list
    directions: dict
    devices: list = field(default_factory=list)
    path: str = ""

    def signal_ports(self):
        return [port for port in self.ports if port not in SUPPLIES | BIAS_NETS]

    def row(self, kind):
        return [device for device in self.devices if device.kind == kind]


def parse_length(text, where):
    """Read a SPICE length such as 0.5u or 500n into nm."""
    match = re.fullmatch(r"([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([munp]?)", text.strip().lower())
    if not match:
        raise NetlistError(f"{where}: {text!r} is not a length")
    metres = float(match.group(1)) * SCALES[match.group(2)]
    nanometres = metres * 1e9
    if abs(nanometres - round(nanometres)) > 1e-6 or round(nanometres) <= 0:
        raise NetlistError(f"{where}: {text!r} is not a whole positive number of nm")
    if round(nanometres) % GRID_NM:
        raise NetlistError(f"{where}: {text!r} is off the {GRID_NM} nm grid")
    return int(round(nanometres))


def parse_device(fields, where):
    """Read one MOS line."""
    if len(fields) < 6:
        raise NetlistError(f"{where}: a MOS line needs name, four nets and a model")
    name, drain, gate, source, bulk, model = fields[:6]
    if model not in MODELS:
        raise NetlistError(f"{where}: model {model!r} is not one of {sorted(MODELS)}")

    # Read parameters
    params = {}
    for item in fields[6:]:
        if "=" not in item:
            raise NetlistError(f"{where}: {item!r} is not a parameter")
        key, value = item.split("=", 1)
        params[key.lower()] = value
    unknown = set(params) - {"w", "l", "m", "ng"}
    if unknown:
        raise NetlistError(f"{where}: unknown parameters {sorted(unknown)}")
    if "w" not in params or "l" not in params:
        raise NetlistError(f"{where}: w and l are both needed")
    try:
        multiplier = int(params.get("m", "1"))
        fingers = int(params.get("ng", "1"))
    except ValueError:
        raise NetlistError(f"{where}: m and ng must be whole numbers") from None
    if multiplier != 1:
        raise NetlistError(f"{where}: write each device on its own line instead of m={multiplier}")
    if fingers < 1:
        raise NetlistError(f"{where}: ng must be at least 1")

    # Split the total width over the fingers
    width = parse_length(params["w"], where)
    if width % (fingers * GRID_NM):
        raise NetlistError(f"{where}: w does not split over {fingers} fingers on the {GRID_NM} nm grid")
    return Device(name=name, kind=MODELS[model], drain=drain, gate=gate, source=source, bulk=bulk,
                  width=width // fingers, length=parse_length(params["l"], where), fingers=fingers)


def joined_lines(path):
    """Return a SPICE file's lines with their numbers, each continuation line joined to the line it continues."""
    lines = []
    for number, raw in enumerate(Path(path).read_text().splitlines(), start=1):
        if raw.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + raw[1:])
        else:
            lines.append((number, raw))
    return lines


def read(path, row_cell=True):
    """Read one cell from a CDL file, checked as a row cell unless told it is a block."""
    path = Path(path)
    subcircuits = read_hierarchy(path)
    if len(subcircuits) != 1:
        raise NetlistError(f"{path}: one .SUBCKT per file")
    (subcircuit,) = subcircuits.values()
    if subcircuit.instances or subcircuit.capacitors:
        raise NetlistError(f"{path}: {subcircuit.name} holds instances or capacitors, which a cell's CDL cannot")
    cell = Cell(name=subcircuit.name, ports=subcircuit.ports, directions=subcircuit.directions,
                devices=subcircuit.devices, path=str(path))
    if row_cell:
        check(cell)
    else:
        check_ports(cell)
    return cell


@dataclass
class Composition:
    """A row cell made of instances of other row cells, each drawn as that cell's solved layout."""

    name: str
    ports: list
    directions: dict
    instances: list
    cells: dict
    path: str = ""

    def signal_ports(self):
        return [port for port in self.ports if port not in SUPPLIES | BIAS_NETS]

    def connections(self, instance):
        """Return an instance's nets by its cell's ports."""
        return dict(zip(self.cells[instance.subcircuit].ports, instance.nets))


def instance_cells(path):
    """Return the cells that a CDL file's instance lines name, capacitors aside."""
    if not Path(path).is_file():
        raise NetlistError(f"{path}: no such file")
    names = set()
    for _, raw in joined_lines(path):
        fields = raw.split()
        if fields and fields[0].upper().startswith("X") and not (len(fields) > 3 and fields[3] in CAPACITOR_MODELS):
            names.add(fields[-2] if "=" in fields[-1] else fields[-1])
    return names


def read_composition(path, cells_folder):
    """Read a cell made of instances of other row cells, each read from its own CDL in the cells folder."""
    path = Path(path)
    cells = {name: read(Path(cells_folder) / f"{name}.cdl") for name in sorted(instance_cells(path))}
    subcircuits = read_hierarchy(path, outside={name: cell.ports for name, cell in cells.items()})
    if len(subcircuits) != 1:
        raise NetlistError(f"{path}: one .SUBCKT per file")
    (top,) = subcircuits.values()
    if top.devices or top.capacitors or top.resistors or not top.instances:
        raise NetlistError(f"{path}: {top.name} must hold instances of row cells and nothing else")
    composition = Composition(name=top.name, ports=top.ports, directions=top.directions, instances=top.instances,
                              cells=cells, path=str(path))
    check_ports(composition)

    # Share the rails and bias lines, which every block draws in the same place
    missing = (SUPPLIES | BIAS_NETS) - set(top.ports)
    if missing:
        raise NetlistError(f"{path}: every row cell has VDD, VSS, VGG and VBB; {sorted(missing)} missing")
    for instance in top.instances:
        for port, net in composition.connections(instance).items():
            if port in SUPPLIES | BIAS_NETS and net != port:
                raise NetlistError(f"{path}: {instance.name} puts its {port} on {net}, and a block's {port} "
                                   f"runs on the row's own {port}")
    return composition


def read_ports(path):
    """Read a block's CDL for its ports and their directions."""
    return read(path, row_cell=False)


def check_ports(cell):
    """Stop on a port listed twice or without a direction."""
    where = cell.path
    if len(set(cell.ports)) != len(cell.ports):
        raise NetlistError(f"{where}: a port is listed twice")
    undirected = set(cell.ports) - set(cell.directions)
    if undirected:
        raise NetlistError(f"{where}: no PININFO direction for {sorted(undirected)}")
    unknown = set(cell.directions) - set(cell.ports)
    if unknown:
        raise NetlistError(f"{where}: PININFO names {sorted(unknown)}, which are not ports")


def check(cell):
    """Stop on a cell the generator cannot draw."""
    where = cell.path
    missing = (SUPPLIES | BIAS_NETS) - set(cell.ports)
    if missing:
        raise NetlistError(f"{where}: every row cell has VDD, VSS, VGG and VBB; {sorted(missing)} missing")
    check_ports(cell)

    # Check bulks and device names
    names = set()
    for device in cell.devices:
        if device.name in names:
            raise NetlistError(f"{where}: device {device.name} is listed twice")
        names.add(device.name)
        expected = "VSS" if device.kind == "n" else "VDD"
        if device.bulk != expected:
            raise NetlistError(f"{where}: {device.name} has bulk {device.bulk}, the row ties it to {expected}")
        wrong_supply = "VDD" if device.kind == "n" else "VSS"
        if wrong_supply in device.terminal_nets() or device.gate in SUPPLIES:
            raise NetlistError(f"{where}: {device.name} reaches {wrong_supply if wrong_supply in device.terminal_nets() else device.gate}, "
                               f"which its row cannot reach")
        if device.terminal_nets() & BIAS_NETS:
            raise NetlistError(f"{where}: {device.name} has a source or drain on a bias net, which only a gate may reach")


@dataclass
class Instance:
    name: str
    nets: list
    subcircuit: str
    multiplier: int = 1


@dataclass
class Capacitor:
    name: str
    plus: str
    minus: str
    width: int
    length: int


@dataclass
class Subcircuit:
    name: str
    ports: list
    directions: dict
    devices: list = field(default_factory=list)
    instances: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)
    resistors: list = field(default_factory=list)


CAPACITOR_MODELS = {"cap_cmim"}
RESISTOR_MODELS = {"rhigh"}


@dataclass
class Resistor:
    name: str
    plus: str
    minus: str
    bulk: str
    width: int
    length: int


def parse_size(items, where, kind):
    """Read a passive device's w and l, refusing any other field."""
    params = dict(item.split("=", 1) for item in items if "=" in item)
    if set(params) != {"w", "l"} or len(items) != 2:
        raise NetlistError(f"{where}: {kind} needs w and l and nothing else")
    return parse_length(params["w"], where), parse_length(params["l"], where)


def parse_resistor(fields, where):
    """Read one resistor line: name, two nets, bulk, model, w and l."""
    if len(fields) < 5 or fields[4] not in RESISTOR_MODELS:
        raise NetlistError(f"{where}: a resistor line is name, two nets, bulk, {sorted(RESISTOR_MODELS)}, w and l")
    width, length = parse_size(fields[5:], where, "a resistor")
    return Resistor(name=fields[0], plus=fields[1], minus=fields[2], bulk=fields[3], width=width, length=length)


def parse_instance(fields, where):
    """Read one instance line: name, nets, subcircuit and at most a whole multiplier m."""
    multiplier = 1
    if "=" in fields[-1]:
        key, _, value = fields[-1].partition("=")
        if key.lower() != "m" or not value.isdigit() or int(value) < 1:
            raise NetlistError(f"{where}: an instance takes no parameter but a whole multiplier m, not {fields[-1]!r}")
        multiplier = int(value)
        fields = fields[:-1]
    if len(fields) < 2 or "=" in fields[-1]:
        raise NetlistError(f"{where}: an instance line is name, nets, subcircuit and at most m")
    return Instance(name=fields[0], nets=fields[1:-1], subcircuit=fields[-1], multiplier=multiplier)


def capacitors_between(subcircuit, first, second):
    """List a subcircuit's capacitors from one net to another, either way round."""
    return [item for item in subcircuit.capacitors if {item.plus, item.minus} == {first, second}]


def parse_capacitor(fields, where):
    """Read one capacitor line: name, plus, minus, model, w and l."""
    if len(fields) < 4 or fields[3] not in CAPACITOR_MODELS:
        raise NetlistError(f"{where}: a capacitor line is name, two nets, {sorted(CAPACITOR_MODELS)}, w and l")
    width, length = parse_size(fields[4:], where, "a capacitor")
    return Capacitor(name=fields[0], plus=fields[1], minus=fields[2], width=width, length=length)


def read_hierarchy(path, outside=None):
    """Read a block's CDL of several subcircuits into a table by name, in file order.

    outside gives the ports of subcircuits that other files define, which instances may name too.
    """
    outside = outside or {}
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such file")
    subcircuits = {}
    current = None

    for number, raw in joined_lines(path):
        where = f"{path}:{number}"
        text = raw.strip()
        if not text:
            continue

        # Read pin directions and skip comments
        if text.upper().startswith("*.PININFO"):
            if current is None:
                raise NetlistError(f"{where}: PININFO outside a .SUBCKT")
            for item in text.split()[1:]:
                port, _, direction = item.partition(":")
                if direction not in ("I", "O", "B"):
                    raise NetlistError(f"{where}: {item!r} is not PORT:I, PORT:O or PORT:B")
                current.directions[port] = direction
            continue
        if text.startswith("*"):
            continue

        # Open and close subcircuits
        fields = text.split()
        keyword = fields[0].upper()
        if keyword == ".SUBCKT":
            if current is not None:
                raise NetlistError(f"{where}: .SUBCKT inside {current.name}")
            if len(fields) < 2 or fields[1] in subcircuits:
                raise NetlistError(f"{where}: .SUBCKT needs a new name")
            current = Subcircuit(name=fields[1], ports=fields[2:], directions={})
            subcircuits[current.name] = current
            continue
        if keyword == ".ENDS":
            if current is None:
                raise NetlistError(f"{where}: .ENDS without .SUBCKT")
            current = None
            continue
        if current is None:
            raise NetlistError(f"{where}: {text!r} outside a .SUBCKT")

        # Read devices, capacitors and instances
        if keyword.startswith("M"):
            current.devices.append(parse_device(fields, where))
        elif keyword.startswith("X") and len(fields) > 3 and fields[3] in CAPACITOR_MODELS:
            current.capacitors.append(parse_capacitor(fields, where))
        elif keyword.startswith("X") and len(fields) > 4 and fields[4] in RESISTOR_MODELS:
            current.resistors.append(parse_resistor(fields, where))
        elif keyword.startswith("X") and len(fields) >= 2:
            current.instances.append(parse_instance(fields, where))
        else:
            raise NetlistError(f"{where}: cannot read {text!r}")

    if current is not None:
        raise NetlistError(f"{path}: no complete .SUBCKT: {current.name} has no .ENDS")
    if not subcircuits:
        raise NetlistError(f"{path}: no .SUBCKT")

    # Check every instance against its subcircuit's ports
    for subcircuit in subcircuits.values():
        for instance in subcircuit.instances:
            target = subcircuits.get(instance.subcircuit)
            ports = target.ports if target is not None else outside.get(instance.subcircuit)
            if ports is None:
                raise NetlistError(f"{path}: {subcircuit.name}.{instance.name} names unknown {instance.subcircuit}")
            if len(ports) != len(instance.nets):
                raise NetlistError(f"{path}: {subcircuit.name}.{instance.name} has {len(instance.nets)} nets, "
                                   f"{instance.subcircuit} has {len(ports)} ports")
    return subcircuits


def read_with_top(path, top):
    """Read a block's CDL as read_hierarchy does, refusing one without the named top subcircuit."""
    subcircuits = read_hierarchy(path)
    if top not in subcircuits:
        raise NetlistError(f"{path}: no {top} subcircuit")
    return subcircuits


def flat_devices(subcircuits, top):
    """List every MOS device under a subcircuit as (hierarchical name, device), with its nets seen from the top."""
    devices = []

    def walk(name, prefix, nets):
        subcircuit = subcircuits[name]
        local = dict(zip(subcircuit.ports, nets))

        def net(local_name):
            return local.get(local_name, f"{prefix}{local_name}")

        for device in subcircuit.devices:
            devices.append((prefix + device.name, Device(
                name=prefix + device.name, kind=device.kind, drain=net(device.drain), gate=net(device.gate),
                source=net(device.source), bulk=net(device.bulk), width=device.width, length=device.length,
                fingers=device.fingers)))
        # Expand a multiplied instance into its copies, named INSTANCE[1] and on
        for instance in subcircuit.instances:
            nets = [net(item) for item in instance.nets]
            if instance.multiplier == 1:
                walk(instance.subcircuit, f"{prefix}{instance.name}.", nets)
                continue
            for copy in range(1, instance.multiplier + 1):
                walk(instance.subcircuit, f"{prefix}{instance.name}[{copy}].", nets)

    walk(top, "", subcircuits[top].ports)
    return devices


def ngspice_text(path):
    """Return a CDL file as ngspice reads it, each kit MOS line made an instance of the kit's subcircuit."""
    lines = []
    for _, raw in joined_lines(path):
        fields = raw.split()
        if fields and fields[0].upper().startswith("M") and len(fields) > 5 and fields[5] in MODELS:
            raw = "X" + raw.lstrip()
        lines.append(raw)
    return "\n".join(lines) + "\n"
