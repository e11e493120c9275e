"""Cells to characterise."""

import collections
import itertools
import re
from dataclasses import dataclass
from pathlib import Path

from censusgate import rules as kit_rules
from censusgate.corners import BenchError

ROOT = Path(__file__).resolve().parents[2]
VERILOG_FOLDER = ROOT / "cells"
NETLIST_FOLDER = ROOT / "build" / "extracted"
LEF_FOLDER = ROOT / "build" / "lef"

# Find the kit's standard cells under $PDK_ROOT, for the comparison with the kit's own gates
KIT_CELLS = Path("ihp-sg13g2") / "libs.ref" / "sg13g2_stdcell"
KIT_VERILOG = Path("verilog") / "sg13g2_stdcell.v"
KIT_LEF = Path("lef") / "sg13g2_stdcell.lef"

# Read the kit's gate primitives as the operators of parse_expression; a NOT or BUF has one input
PRIMITIVES = {"not": "!", "buf": None, "and": "&", "or": "|", "xor": "^"}

# Name the ports that are no signal: the rails and the bias lines, with the corner's key of each voltage
SUPPLIES = {"VDD": "vdd", "VSS": None, "VGG": "vgg", "VBB": "vbb"}

PORT_LINE = re.compile(r"^\s*\.subckt\s+(\S+)\s+(.*)$", re.IGNORECASE | re.MULTILINE)
SIZE_LINE = re.compile(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", re.MULTILINE)
MACRO_BLOCK = r"^\s*MACRO\s+{name}\s*$(.*?)^\s*END\s+{name}\s*$"
DIRECTION_WORD = re.compile(r"\b(input|output)\s+(\w+)")
ASSIGN_LINE = re.compile(r"\bassign\s+(\w+)\s*=\s*([^;]+);")
DIRECTION_LIST = re.compile(r"\b(input|output|wire)\s+([\w\s,]+);")
PRIMITIVE_LINE = re.compile(r"^\s*(\w+)\s*(?:\w+\s*)?\(([^)]*)\)\s*;", re.MULTILINE)
TOKEN = re.compile(r"1'b[01]|\w+|[~&|^()]|\S")


@dataclass(frozen=True)
class Arc:
    """One input to one output in one sense, with every side state in which the input moves the output that way.

    sides holds each side state as (pin, level) pairs.
    """
    related: str
    output: str
    positive: bool
    sides: tuple
    when: str

    @property
    def sense(self):
        return "positive_unate" if self.positive else "negative_unate"


@dataclass(frozen=True)
class Cell:
    name: str
    ports: tuple
    inputs: tuple
    outputs: tuple
    functions: tuple
    area: float
    netlist: Path

    @property
    def arcs(self):
        return tuple(arc for output in self.outputs for related in self.inputs for arc in self.arcs_of(related, output))

    def function(self, output):
        return dict(self.functions)[output]

    def level(self, output, levels):
        """Evaluate an output's function at the given input levels."""
        return evaluate(self.function(output), levels)

    def states(self):
        """List every input vector as a dictionary of levels."""
        return [dict(zip(self.inputs, vector)) for vector in itertools.product((0, 1), repeat=len(self.inputs))]

    def arcs_of(self, related, output):
        """Find the side states in which the related input moves the output, one arc for each sense.

        An output that is not unate in the input, as a sum in each of its inputs, gets two arcs, each with the side
        states of its own sense under its when, in the order in which the side states first show each sense.
        """
        others = [pin for pin in self.inputs if pin != related]
        senses = {}
        for vector in itertools.product((0, 1), repeat=len(others)):
            side = dict(zip(others, vector))
            low, high = (self.level(output, side | {related: level}) for level in (0, 1))
            if low != high:
                senses.setdefault(high == 1, []).append(tuple(side.items()))
        return tuple(Arc(related, output, positive, tuple(sides), when_text(others, sides))
                     for positive, sides in senses.items())


def split_pairs(arcs):
    """List the (input, output) pairs that have an arc of each sense, which Liberty and Verilog tell apart by state."""
    counts = collections.Counter((arc.related, arc.output) for arc in arcs)
    return {pair for pair, count in counts.items() if count > 1}


def when_text(others, sides):
    """Write the side states as a Liberty condition, or 1 where every side state counts."""
    if len(sides) == 2 ** len(others):
        return "1"
    terms = [" & ".join(pin if level else f"!{pin}" for pin, level in side) for side in sides]
    return " | ".join(f"({term})" if len(others) > 1 and len(sides) > 1 else term for term in terms)


def parse_expression(text):
    """Parse a Verilog expression of ~ & ^ | into a tree of (operator, parts), names and 0 or 1."""
    tokens = TOKEN.findall(text)
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else ""

    def take():
        nonlocal position
        token = peek()
        position += 1
        return token

    def atom():
        token = take()
        if token == "~":
            return ("!", atom())
        if token == "(":
            inner = either()
            if take() != ")":
                raise BenchError(f"unbalanced parenthesis in {text!r}")
            return inner
        if token in ("1'b0", "1'b1"):
            return int(token[-1])
        if re.fullmatch(r"[A-Za-z_]\w*", token):
            return token
        raise BenchError(f"cannot read {token!r} in {text!r}")

    def chain(operator, part):
        def parse():
            parts = [part()]
            for _ in range(len(tokens)):
                if peek() != operator:
                    break
                take()
                parts.append(part())
            return parts[0] if len(parts) == 1 else (operator, *parts)
        return parse

    # Bind as Verilog does: ~ first, then &, then ^, then |
    both = chain("&", atom)
    unequal = chain("^", both)
    either = chain("|", unequal)
    tree = either()
    if position != len(tokens):
        raise BenchError(f"cannot read {text!r} past {peek()!r}")
    return tree


def evaluate(tree, levels):
    if isinstance(tree, int):
        return tree
    if isinstance(tree, str):
        if tree not in levels:
            raise BenchError(f"{tree} is no input")
        return levels[tree]
    parts = [evaluate(part, levels) for part in tree[1:]]
    if tree[0] == "!":
        return 1 - parts[0]
    if tree[0] == "&":
        return int(all(parts))
    if tree[0] == "|":
        return int(any(parts))
    return sum(parts) % 2


def liberty_text(tree, top=True):
    """Write a tree as a Liberty function, with parentheses around every inner operation."""
    if isinstance(tree, int):
        return str(tree)
    if isinstance(tree, str):
        return tree
    if tree[0] == "!":
        return "!" + liberty_text(tree[1], False)
    text = f" {tree[0]} ".join(liberty_text(part, False) for part in tree[1:])
    return text if top else f"({text})"


def read_verilog(path):
    """Read a cell's ports with their directions and each output's function from its Verilog model."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"{path}: unreadable: {error}") from None
    text = re.sub(r"//[^\n]*", "", text)
    directions = {name: direction for direction, name in DIRECTION_WORD.findall(text)}
    functions = {output: parse_expression(expression) for output, expression in ASSIGN_LINE.findall(text)}
    missing = [name for name, direction in directions.items() if direction == "output" and name not in functions]
    if missing:
        raise BenchError(f"{path}: no assign for output {', '.join(missing)}")
    return directions, functions


def read_ports(path, name):
    """Read the port order of a netlist's subcircuit."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"{path}: unreadable: {error}") from None
    for found, ports in PORT_LINE.findall(text):
        if found.upper() == name.upper():
            return tuple(ports.split())
    raise BenchError(f"{path}: no .subckt {name}")


def read_area(path, name):
    """Read a cell's area in um2 from the SIZE of its LEF macro, in a file of one macro or of many."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"{path}: unreadable: {error}") from None
    blocks = re.findall(MACRO_BLOCK.format(name=re.escape(name)), text, re.MULTILINE | re.DOTALL)
    if len(blocks) != 1:
        raise BenchError(f"{path}: expected one MACRO {name} with its END, found {len(blocks)}")
    sizes = SIZE_LINE.findall(blocks[0])
    if len(sizes) != 1:
        raise BenchError(f"{path}: MACRO {name}: expected one SIZE, found {len(sizes)}")
    width, height = (float(value) for value in sizes[0])
    return width * height


def read_kit_verilog(path, name):
    """Read a kit cell's pin directions and each output's function from its module of gate primitives.

    An internal wire's primitive is put in place of the wire, so each output's function names inputs only.
    """
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"{path}: unreadable: {error}") from None
    modules = re.findall(rf"^\s*module\s+{re.escape(name)}\s*\(.*?^\s*endmodule\b", text, re.MULTILINE | re.DOTALL)
    if len(modules) != 1:
        raise BenchError(f"{path}: expected one module {name}, found {len(modules)}")

    # Leave out comments and the timing, which hold no function
    body = re.sub(r"//[^\n]*", "", modules[0])
    body = re.sub(r"\bspecify\b.*?\bendspecify\b", "", body, flags=re.DOTALL)
    directions = {}
    for direction, names in DIRECTION_LIST.findall(body):
        for pin in names.replace(",", " ").split():
            directions[pin] = direction

    # Read each primitive as a tree on its output net
    driven = {}
    for primitive, nets in PRIMITIVE_LINE.findall(body):
        if primitive in ("module", "input", "output", "wire"):
            continue
        if primitive not in PRIMITIVES:
            raise BenchError(f"{path}: module {name}: gate primitive {primitive} is not read")
        output, *inputs = (net.strip() for net in nets.split(","))
        operator = PRIMITIVES[primitive]
        if operator in (None, "!") and len(inputs) != 1:
            raise BenchError(f"{path}: module {name}: {primitive} with {len(inputs)} inputs")
        if output in driven:
            raise BenchError(f"{path}: module {name}: {output} is driven twice")
        driven[output] = inputs[0] if operator is None else (operator, *inputs)

    # Put each internal wire's tree in place of its name, and a constant's value in place of its literal
    def expanded(tree, seen=()):
        if isinstance(tree, str) and tree in ("1'b0", "1'b1"):
            return int(tree[-1])
        if isinstance(tree, str):
            if directions.get(tree) != "wire":
                return tree
            if tree in seen:
                raise BenchError(f"{path}: module {name}: wire {tree} drives itself")
            if tree not in driven:
                raise BenchError(f"{path}: module {name}: wire {tree} is not driven")
            return expanded(driven[tree], seen + (tree,))
        return (tree[0], *(expanded(part, seen) for part in tree[1:]))

    # Check that a primitive drives each output
    outputs = [pin for pin, direction in directions.items() if direction == "output"]
    missing = [output for output in outputs if output not in driven]
    if missing:
        raise BenchError(f"{path}: module {name}: no primitive drives {', '.join(missing)}")
    pins = {pin: direction for pin, direction in directions.items() if direction != "wire"}
    return pins, {output: expanded(driven[output]) for output in outputs}


def probed_arcs(cell):
    """Take the first arc of each input, by input, which the characteriser's probe runs in its first side state."""
    found = {}
    for arc in cell.arcs:
        found.setdefault(arc.related, arc)
    return found


def load_cell(name, netlist_folder=NETLIST_FOLDER, verilog_folder=VERILOG_FOLDER, lef_folder=LEF_FOLDER):
    """Gather a cell's ports, function and area from its extracted netlist, Verilog model and LEF."""
    directions, functions = read_verilog(Path(verilog_folder) / f"{name}.v")
    area = read_area(Path(lef_folder) / f"{name}.lef", name)
    return gathered_cell(name, Path(netlist_folder) / f"{name}.spice", directions, functions, area)


def load_kit_cell(name, netlist_folder=NETLIST_FOLDER, pdk_root=None):
    """Gather a kit cell's ports from its extracted netlist, and its function and area from the kit's own views."""
    views = kit_rules.kit_root(pdk_root=pdk_root).parent / KIT_CELLS
    directions, functions = read_kit_verilog(views / KIT_VERILOG, name)
    area = read_area(views / KIT_LEF, name)
    return gathered_cell(name, Path(netlist_folder) / f"{name}.spice", directions, functions, area)


def gathered_cell(name, netlist, directions, functions, area):
    """Check a netlist's ports against a model's pins, and make the cell."""
    netlist = netlist.resolve()
    ports = read_ports(netlist, name)

    # Check that every port is a supply or a pin of the model, and every pin a port
    strangers = [port for port in ports if port not in SUPPLIES and port not in directions]
    absent = [pin for pin in directions if pin not in ports]
    if strangers or absent:
        raise BenchError(
            f"{name}: netlist ports {' '.join(ports)} and model pins {' '.join(directions)} disagree "
            f"({', '.join(strangers + absent)})"
        )
    inputs = tuple(pin for pin in ports if directions.get(pin) == "input")
    outputs = tuple(pin for pin in ports if directions.get(pin) == "output")
    return Cell(
        name=name,
        ports=ports,
        inputs=inputs,
        outputs=outputs,
        functions=tuple((output, functions[output]) for output in outputs),
        area=area,
        netlist=netlist,
    )
