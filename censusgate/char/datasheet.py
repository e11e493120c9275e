"""Datasheet of the row cells."""

import argparse
import collections
import math
import re
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from censusgate.char import worst
from censusgate.char.worst import LibertyError, attribute, groups, top_level

ROOT = Path(__file__).resolve().parents[2]
PAGE = ROOT / "doc" / "datasheet.rst"
COMMAND = "python -m censusgate.char.datasheet"

# List the corners from cold to hot, which is the order of the page's tables
CORNERS = ("tt_m40", "ss_m40", "tt_27", "ss_125", "ff_125", "tt_150", "ff_150")

LOGIC_CELLS = ("INV_1", "INV_2", "TIEHI", "TIELO", "MAJ3_1", "FA_1")
AREA_CELLS = ("TAP", "FILL")
KIT_CELL = "sg13g2_inv_1"
KIT_PARTNER = "INV_1"

# Read every table at the middle entry of each axis of the cell's table at this corner
POINT_CORNER = "tt_27"

# Hold a Liberty's average static power to the mean of its states within the rounding of its six digits
AVERAGE_SHARE = 1e-4

# Read the shares of the swing at which the Liberty times its edges, the same for both edges and in every file
THRESHOLDS = ("input", "output", "slew_lower", "slew_upper")

TABLE_KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")
EDGES = ("rise", "fall")
DIGITS = 3

# Convert pW over V, which is pA, into nA
NANOAMPERES_PER_PICOWATT_VOLT = 1e-3


@dataclass(frozen=True)
class LibertySet:
    """The Liberty files of one folder: FOLDER/CORNER/PREFIX_CORNER.lib for each corner."""
    name: str
    folder: str
    prefix: str
    corners: tuple

    def path(self, folder, corner):
        return Path(folder) / corner / f"{self.prefix}_{corner}.lib"


LIBRARY_SET = LibertySet("library", "lib", "censusgate", ("tt_27", "ss_125", "ff_125", "ss_m40"))
EXTENDED_SET = LibertySet("extended corners", "build/lib-extended", "censusgate", ("tt_m40", "tt_150", "ff_150"))
KIT_SET = LibertySet("kit inverter", "build/lib-kit", "kit", CORNERS)


@dataclass(frozen=True)
class Table:
    """A table over input slews (rows) by loads (columns), in the Liberty's units."""
    slews: tuple
    loads: tuple
    values: tuple


@dataclass(frozen=True)
class ArcData:
    """One timing group with its energy; split marks an input and output that have an arc of each sense."""
    related: str
    output: str
    when: str
    tables: dict
    split: bool = False

    @property
    def name(self):
        """Name the arc by its input and output, and by its when where the pair has an arc of each sense."""
        return f"{self.related} to {self.output}" + (f" when {self.when}" if self.split else "")


@dataclass(frozen=True)
class CellData:
    """One cell of one Liberty file.

    states pairs each input state's when with its static power, and capacitance gives each input's
    capacitance on its rising and its falling edge.
    """
    name: str
    area: float
    average: float
    states: tuple
    capacitance: dict
    arcs: tuple


@dataclass(frozen=True)
class Library:
    path: Path
    corner: str
    temperature: float
    vdd: float
    vgg: float
    command: str
    thresholds: tuple
    cells: dict


def number(text, where):
    try:
        return float(text)
    except (TypeError, ValueError):
        raise LibertyError(f"{where}: {text!r} is not a number") from None


def required(block, name, where):
    """Return a simple attribute of a block's own level, refusing a block without it."""
    value = attribute(top_level(block), name)
    if value is None:
        raise LibertyError(f"{where}: no {name}")
    return value


def numbers(text, where):
    """Read the comma-separated numbers of one quoted Liberty row."""
    return tuple(number(item.strip(), where) for item in text.split(","))


def read_templates(body, where):
    """Read each table template's two axes."""
    templates = {}
    for kind in ("lu_table_template", "power_lut_template"):
        for name, template in groups(body, kind):
            axes = []
            for index in ("index_1", "index_2"):
                match = re.search(rf'\b{index}\s*\(\s*"([^"]*)"\s*\)\s*;', template)
                if not match:
                    raise LibertyError(f"{where}: template {name} has no {index}")
                axis = numbers(match[1], f"{where}: template {name} {index}")
                if any(later <= earlier for earlier, later in zip(axis, axis[1:])):
                    raise LibertyError(f"{where}: template {name} {index} does not rise")
                axes.append(axis)
            templates[name] = tuple(axes)
    return templates


def read_table(template, body, templates, where):
    """Read a table's values over its template's axes, refusing a wrong count of rows or columns."""
    if template not in templates:
        raise LibertyError(f"{where}: no template {template}")
    slews, loads = templates[template]
    match = re.search(r"\bvalues\s*\((.*?)\)\s*;", body, re.S)
    if not match:
        raise LibertyError(f"{where}: no values")
    rows = tuple(numbers(row, where) for row in re.findall(r'"([^"]*)"', match[1]))
    if len(rows) != len(slews) or any(len(row) != len(loads) for row in rows):
        raise LibertyError(f"{where}: values are not {len(slews)} rows of {len(loads)}")
    return Table(slews, loads, rows)


def read_arcs(cell, cell_body, templates, where):
    """Read each arc's delay, transition and energy tables, from its timing group and its internal_power group.

    A pair of input and output has one timing group, or one for each sense under its own when. An internal_power
    group names the when of its timing group, or no when where the pair has one timing group.
    """
    timings, powers = {}, []
    for pin, pin_body in groups(cell_body, "pin"):
        for _, body in groups(pin_body, "timing"):
            related = required(body, "related_pin", f"{where}: {cell}/{pin} timing")
            key = (related, pin, attribute(top_level(body), "when") or "1")
            if key in timings:
                raise LibertyError(f"{where}: {cell}/{pin} timing from {related} when {key[2]} twice")
            timings[key] = body
        for _, body in groups(pin_body, "internal_power"):
            related = required(body, "related_pin", f"{where}: {cell}/{pin} internal_power")
            powers.append((related, pin, attribute(top_level(body), "when"), body))

    # Give each internal_power group to its timing group, or to an arc of its own that then lacks its delays
    bodies = {key: [body] for key, body in timings.items()}
    for related, pin, when, body in powers:
        matching = [key for key in timings if key[:2] == (related, pin) and when in (None, key[2])]
        if len(matching) > 1:
            raise LibertyError(f"{where}: {cell}/{pin} internal_power from {related} has no when, "
                               f"and {len(matching)} timing groups match it")
        bodies.setdefault(matching[0] if matching else (related, pin, when or "1"), []).append(body)

    # Read the tables, and refuse an arc that lacks one
    pairs = collections.Counter((related, pin) for related, pin, _ in bodies)
    arcs = []
    for (related, pin, when), found in bodies.items():
        split = pairs[related, pin] > 1
        source = related + (f" when {when}" if split else "")
        tables = {}
        for body in found:
            for kind in TABLE_KINDS:
                for template, table_body in groups(body, kind):
                    place = f"{where}: {cell}/{pin} from {source} {kind}"
                    if kind in tables:
                        raise LibertyError(f"{place} twice")
                    tables[kind] = read_table(template, table_body, templates, place)
        missing = [kind for kind in TABLE_KINDS if kind not in tables]
        if missing:
            raise LibertyError(f"{where}: {cell}/{pin} from {source} has no {', '.join(missing)}")
        arcs.append(ArcData(related, pin, when, tables, split))
    return tuple(arcs)


def read_cell(cell, body, templates, where):
    """Read one cell's area, static power of each state, input capacitances and arcs."""
    place = f"{where}: cell {cell}"
    area = number(required(body, "area", place), f"{place} area")

    # Read the static power of each input state
    states = tuple(
        (required(group, "when", f"{place} leakage_power"), number(required(group, "value", place), f"{place} leakage"))
        for _, group in groups(body, "leakage_power")
    )
    average = attribute(top_level(body), "cell_leakage_power")
    if average is not None:
        average = number(average, f"{place} cell_leakage_power")

        # Take a cell without input states as one state, and hold the average to the states' mean
        states = states or (("", average),)
        mean = sum(value for _, value in states) / len(states)
        if abs(mean - average) > AVERAGE_SHARE * abs(average):
            raise LibertyError(f"{place}: cell_leakage_power {average} is not the mean {mean:.6g} of its states")
    elif states:
        raise LibertyError(f"{place}: leakage states without cell_leakage_power")

    # Read each input's capacitance on its rising and its falling edge
    capacitance = {}
    for pin, pin_body in groups(body, "pin"):
        pin_place = f"{place} pin {pin}"
        if required(pin_body, "direction", pin_place) != "input":
            continue
        capacitance[pin] = {}
        for edge in EDGES:
            name = f"{edge}_capacitance"
            value = number(required(pin_body, name, pin_place), f"{pin_place} {name}")
            if not value > 0:
                raise LibertyError(f"{pin_place}: {name} {value} is not positive")
            capacitance[pin][edge] = value
    return CellData(cell, area, average, states, capacitance, read_arcs(cell, body, templates, where))


def read_thresholds(body, path):
    """Read each threshold's share of the swing, refusing one that differs between rising and falling edges."""
    shares = []
    for kind in THRESHOLDS:
        rise, fall = (number(required(body, f"{kind}_threshold_pct_{edge}", str(path)), f"{path} {kind}")
                      for edge in EDGES)
        if rise != fall:
            raise LibertyError(f"{path}: {kind} threshold {rise}% rising but {fall}% falling")
        shares.append(rise)
    return tuple(shares)


def read_vdd(body, path):
    """Read VDD from the voltage map, refusing one that differs from nom_voltage or is not positive."""
    match = re.search(r"\bvoltage_map\s*\(\s*VDD\s*,\s*([^)\s]+)\s*\)\s*;", body)
    if not match:
        raise LibertyError(f"{path}: no voltage_map of VDD")
    vdd = number(match[1], f"{path} voltage_map of VDD")
    nominal = number(required(body, "nom_voltage", str(path)), f"{path} nom_voltage")
    if vdd != nominal:
        raise LibertyError(f"{path}: voltage_map of VDD {vdd} differs from nom_voltage {nominal}")
    if not vdd > 0:
        raise LibertyError(f"{path}: VDD {vdd} is not positive")
    return vdd


def read_liberty(path, corner):
    """Read one Liberty file as the characteriser writes it, refusing anything missing or garbled."""
    path = Path(path)
    _, body = worst.library_group(path)

    # Check that the file is the corner's
    found = required(body, "default_operating_conditions", str(path))
    if found != corner:
        raise LibertyError(f"{path}: holds corner {found}, expected {corner}")
    vgg = re.search(r"\bvoltage_map\s*\(\s*VGG\s*,\s*([^)\s]+)\s*\)\s*;", body)
    if not vgg:
        raise LibertyError(f"{path}: no voltage_map of VGG")
    comment = required(body, "comment", str(path))
    if not comment.startswith("Written by "):
        raise LibertyError(f"{path}: the comment {comment!r} names no command")

    # Read the cells over the templates' axes
    templates = read_templates(body, str(path))
    cells = {name: read_cell(name, cell_body, templates, str(path)) for name, cell_body in groups(body, "cell")}
    return Library(
        path=path,
        corner=corner,
        temperature=number(required(body, "nom_temperature", str(path)), f"{path} nom_temperature"),
        vdd=read_vdd(body, path),
        vgg=number(vgg[1], f"{path} VGG"),
        command=comment.removeprefix("Written by "),
        thresholds=read_thresholds(body, path),
        cells=cells,
    )


def read_set(liberty_set, folder, cells):
    """Read every corner of one set, and check that each holds the given cells with the same arcs."""
    libraries = {corner: read_liberty(liberty_set.path(folder, corner), corner) for corner in liberty_set.corners}
    return checked(libraries, cells)


def checked(libraries, cells):
    """Refuse a corner that lacks a cell, or whose cell lacks an arc or a table that another corner has."""
    for corner, library in libraries.items():
        missing = [cell for cell in cells if cell not in library.cells]
        if missing:
            raise LibertyError(f"{library.path}: no cell {', '.join(missing)}")
    for cell in cells:
        shapes = {corner: cell_shape(library.cells[cell]) for corner, library in libraries.items()}
        first, shape = next(iter(shapes.items()))
        for corner, other in shapes.items():
            if other != shape:
                difference = sorted(set(shape) ^ set(other)) or ["its input states"]
                raise LibertyError(f"{cell} differs between {first} and {corner}: {', '.join(difference)}")
    return libraries


def cell_shape(cell):
    """List what a cell holds, so that two corners can be compared."""
    arcs = [f"arc {arc.name}" for arc in cell.arcs]
    pins = [f"input {pin}" for pin in cell.capacitance]
    power = ["static power"] if cell.average is not None else []
    return tuple(sorted(arcs + pins + power)) + tuple(when for when, _ in cell.states)


def bilinear(table, slew, load):
    """Interpolate a table linearly in slew and in load between its four nearest entries, never past its edges."""

    def bracket(axis, value, name):
        for index in range(len(axis) - 1):
            if axis[index] <= value <= axis[index + 1]:
                return index, (value - axis[index]) / (axis[index + 1] - axis[index])
        raise LibertyError(f"{name} {value:.4g} lies outside the table's {axis[0]:.4g} to {axis[-1]:.4g}")

    row, across = bracket(table.slews, slew, "input slew")
    column, down = bracket(table.loads, load, "load")
    corners = table.values
    return (
        (1 - across) * (1 - down) * corners[row][column]
        + across * (1 - down) * corners[row + 1][column]
        + (1 - across) * down * corners[row][column + 1]
        + across * down * corners[row + 1][column + 1]
    )


def table_point(cell):
    """Take the middle entry of each axis, as the Verilog models' specify delays do."""
    table = cell.arcs[0].tables["cell_rise"]
    return table.slews[len(table.slews) // 2], table.loads[len(table.loads) // 2]


def largest_state(states):
    """Return the input state with the largest static power; on equal powers, the first given."""
    best = states[0]
    for state in states[1:]:
        if state[1] > best[1]:
            best = state
    return best


def spread(values):
    """Return the corners of the largest and smallest magnitude and their ratio, from (corner, value) pairs.

    An edge's energy is negative where the edge returns charge to the supply, so the spread compares magnitudes
    of one sign. A series that reaches zero or changes sign has no ratio and is refused. On equal magnitudes the
    first corner given wins.
    """
    if any(value == 0 for _, value in values) or len({value > 0 for _, value in values}) != 1:
        shown = ", ".join(f"{corner} {value:.4g}" for corner, value in values)
        raise LibertyError(f"values {shown} reach zero or change sign; no spread can be formed")
    largest = smallest = values[0]
    for pair in values[1:]:
        if abs(pair[1]) > abs(largest[1]):
            largest = pair
        if abs(pair[1]) < abs(smallest[1]):
            smallest = pair
    return largest[0], smallest[0], abs(largest[1] / smallest[1])


def figure(value):
    """Write a value with three significant digits and no exponent."""
    if value == 0:
        return "0"
    places = DIGITS - 1 - math.floor(math.log10(abs(value)))
    return f"{round(value, places):.{max(places, 0)}f}"


def millivolts(volts):
    """Write a corner's voltage in mV with every digit that the Liberty gives."""
    return f"{round(volts * 1e3, 3):g}"


def listed(items):
    """Join words as a sentence does, with and before the last."""
    items = list(items)
    return items[0] if len(items) == 1 else f"{', '.join(items[:-1])} and {items[-1]}"


def ratio(ours, theirs, where):
    """Divide two figures, refusing any that is not positive, since such a ratio says nothing."""
    if not (ours > 0 and theirs > 0):
        raise LibertyError(f"{where}: {ours:.4g} over {theirs:.4g} has no meaning as a ratio")
    return ours / theirs


def state_name(when):
    return f"``{when}``" if when else "no input"


def table(header, rows, title=None):
    """Write a simple reStructuredText table, with every cell filled."""
    rows = [[str(item) for item in row] for row in rows]
    for row in rows:
        if len(row) != len(header) or not all(row):
            raise LibertyError(f"table {title or header[0]}: row {row} is not filled")
    widths = [max(len(line[index]) for line in [header] + rows) for index in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def line(items):
        return "  ".join(item.ljust(width) for item, width in zip(items, widths)).rstrip()

    lines = [f".. table:: {title}", ""] if title else []
    indent = "   " if title else ""
    body = [rule, line(header), rule] + [line(row) for row in rows] + [rule]
    return lines + [indent + text for text in body] + [""]


class PageError(RuntimeError):
    """A page that cannot name the run that makes it."""


@dataclass(frozen=True)
class Figures:
    """One cell's figures at one corner, at its table point, with its static currents in nA."""
    delay: dict
    transition: dict
    energy: dict
    largest: tuple
    average: float
    largest_current: float
    average_current: float
    capacitance: dict


def static_current(power, vdd):
    """Return the current in nA that draws a static power in pW from a VDD in V."""
    if not vdd > 0:
        raise LibertyError(f"VDD {vdd} V is not positive, so no static current can be formed")
    return power / vdd * NANOAMPERES_PER_PICOWATT_VOLT


def cell_figures(cell, point, vdd):
    """Read a cell's figures at a point, each arc's by (arc name, edge), and its static power and current."""
    if cell.average is None:
        raise LibertyError(f"cell {cell.name} has no static power")
    delay, transition, energy = {}, {}, {}
    if cell.arcs:
        slew, load = point
        for arc in cell.arcs:
            for edge in EDGES:
                delay[arc.name, edge] = bilinear(arc.tables[f"cell_{edge}"], slew, load)
                transition[arc.name, edge] = bilinear(arc.tables[f"{edge}_transition"], slew, load)
                energy[arc.name, edge] = bilinear(arc.tables[f"{edge}_power"], slew, load)
    largest = largest_state(cell.states)
    return Figures(
        delay=delay,
        transition=transition,
        energy=energy,
        largest=largest,
        average=cell.average,
        largest_current=static_current(largest[1], vdd),
        average_current=static_current(cell.average, vdd),
        capacitance=cell.capacitance,
    )


def arc_names(found):
    """List a cell's arcs by name, in order."""
    return sorted({name for name, _ in found.delay})


def git(*arguments):
    """Run git in ROOT and return its output, refusing a folder that git does not know."""
    try:
        result = subprocess.run(["git", "-C", str(ROOT), *arguments], capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError):
        raise PageError(f"{ROOT} is not a git checkout, and the page must name the commit of its run") from None
    return result.stdout.strip()


def source_commit():
    """Name the commit checked out in ROOT, and say so where tracked files other than the outputs differ from it."""
    commit = git("rev-parse", "--short", "HEAD")
    outputs = [f":!{PAGE.relative_to(ROOT)}", ":!tests/fixtures/datasheet"]
    if git("status", "--porcelain", "--untracked-files=no", "--", ".", *outputs):
        commit += " (with changes not yet committed)"
    return commit


def intro_section(found, commit, thresholds):
    start, end, lower, upper = (f"{share:g}%" for share in thresholds)
    return [
        f".. Generated by {COMMAND} (make datasheet) from the Liberty in "
        f"{listed(s.folder + '/' for s in found)}. Do not edit.",
        "",
        "Datasheet",
        "=========",
        "",
        "This page gives you each cell's area and, at seven corners, the capacitance of its inputs, the delay, "
        "output transition and energy of each arc, and its static power and current. It also sets "
        f"{KIT_PARTNER} beside the kit's inverter ``{KIT_CELL}``, which went through the same characteriser. "
        f"``make datasheet`` wrote the page with ``{COMMAND}`` at commit {commit}, from the Liberty files that "
        "the last section names.",
        "",
        f"Delays run from {start} of the input's swing to {end} of the output's, and transitions from {lower} to "
        f"{upper}. Times are in ns, capacitances in fF, energies in fJ, static power in pW and static current "
        "in nA.",
        "",
    ]


def runs_section(sets):
    """Name each set's folder and corners, and the commands that wrote it."""
    lines = [
        "Where the figures come from",
        "---------------------------",
        "",
        "Every figure on this page is read from Liberty files that ``python -m censusgate.char`` wrote from "
        "the extracted netlists in ``build/extracted``. ``signoff extract signoff/central.toml`` writes those "
        "netlists, for the row cells and for the kit's ``sg13g2_inv_1`` alike. This page reads three sets of "
        "Liberty files.",
        "",
    ]
    lines += table(
        ["set", "folder", "corners"],
        [[liberty_set.name, f"``{liberty_set.folder}/``", ", ".join(libraries)] for liberty_set, libraries in sets],
    )
    lines += [
        "Each file states the command that wrote it. ``make lib`` writes the library set into ``build/lib/``, and "
        "``make views`` copies it into ``lib/`` for a commit. These are the commands.",
        "",
    ]

    # Name each command once, with the corners that it wrote
    for liberty_set, libraries in sets:
        commands = {}
        for corner, library in libraries.items():
            commands.setdefault(library.command, []).append(corner)
        for command, corners in commands.items():
            lines += [f"* The {liberty_set.name} at {listed(corners)} came from", "", f"  ``{command}``", ""]
    lines += [
        f"``{COMMAND}`` interpolates the tables, divides the static power by VDD, takes the spreads and calls "
        "``censusgate/char/worst.py`` for each arc's worst corner.",
        "",
    ]
    return lines


def corners_section(libraries):
    lines = [
        "Corners",
        "-------",
        "",
        "Each corner's name gives its process and its temperature in C, with m for minus. The bias is the "
        "corner's target from ``signoff/corners.toml`` and ``signoff/extended_corners.toml``, as each Liberty "
        "file states it in its ``voltage_map``.",
        "",
    ]
    rows = [[corner, millivolts(libraries[corner].vdd), millivolts(libraries[corner].vgg)] for corner in CORNERS]
    return lines + table(["corner", "VDD (mV)", "VGG (mV)"], rows)


def points_section(points):
    lines = [
        "Table points",
        "------------",
        "",
        "Each cell's tables have a grid of their own, and the run of the extended corners chose its own "
        "grid. This page therefore reads every delay, transition and energy at one input slew and one load for "
        "each cell, the same at every corner. The point is the middle entry of each axis of the cell's "
        f"{POINT_CORNER} table, where the Verilog models take their specify delays. Between entries the page "
        "interpolates bilinearly, in slew and in load, and it refuses a point outside a table. TIEHI and TIELO "
        "have no input and no table. If you need a figure at another slew or load, read the Liberty tables "
        "themselves.",
        "",
    ]
    rows = [[cell, f"{slew:g}", f"{load:g}"] for cell, (slew, load) in points.items()]
    return lines + table(["cell", "input slew (ns)", "load (fF)"], rows)


def area_section(library, kit):
    lines = [
        "Area",
        "----",
        "",
        "The area comes from each cell's LEF, through the Liberty.",
        "",
    ]
    rows = [[cell, f"{library.cells[cell].area:g}"] for cell in LOGIC_CELLS + AREA_CELLS]
    rows.append([f"{KIT_CELL} (the kit's)", f"{kit.cells[KIT_CELL].area:g}"])
    return lines + table(["cell", "area (um2)"], rows)


def capacitance_rows(by_corner):
    """List one row for each corner, with each input's capacitance on its rising and its falling edge."""
    rows = []
    for corner, found in by_corner:
        rows.append([corner] + [figure(found.capacitance[pin][edge]) for pin in found.capacitance for edge in EDGES])
    return rows


def capacitance_header(found):
    return ["corner"] + [f"{pin} {edge} (fF)" for pin in found.capacitance for edge in EDGES]


def capacitance_section(figures):
    lines = [
        "Input capacitance",
        "-----------------",
        "",
        "An input's capacitance is the charge that its source delivers over one edge, divided by VDD. The "
        "characteriser takes it on the fastest edge into the lightest load of each arc's table and averages it "
        "over the arcs that the input drives, as the Liberty's ``rise_capacitance`` and ``fall_capacitance`` "
        "give it. A rise is the input's rising edge. The tables give every corner, since the capacitance moves "
        "with VDD and temperature.",
        "",
    ]
    for cell in LOGIC_CELLS:
        first = figures[CORNERS[0], cell]
        if not first.capacitance:
            continue
        rows = capacitance_rows((corner, figures[corner, cell]) for corner in CORNERS)
        lines += table(capacitance_header(first), rows, cell)
    return lines


TIMING_HEADER = ["corner", "arc", "rise delay (ns)", "rise transition (ns)", "fall delay (ns)",
                 "fall transition (ns)", "rise energy (fJ)", "fall energy (fJ)"]


def timing_rows(by_corner):
    """List one row for each corner and arc, each output edge's delay beside its transition, then the energies."""
    rows = []
    for corner, found in by_corner:
        for arc in arc_names(found):
            row = [corner, arc]
            for edge in EDGES:
                row += [figure(found.delay[arc, edge]), figure(found.transition[arc, edge])]
            rows.append(row + [figure(found.energy[arc, edge]) for edge in EDGES])
    return rows


def timing_section(figures):
    lines = [
        "Delay, transition and energy",
        "----------------------------",
        "",
        "Each row gives one arc at one corner, at the cell's table point. A rise is the output's rising edge, "
        "and its transition is the output's slew on that edge. The energy is the internal energy of one output "
        "edge, drawn from VDD and VGG, without the energy that charges the load. An energy may be negative, "
        "where the supplies take back more charge during the edge than they give, as when an inverter's rising "
        "input turns its pMOS off and pushes charge through its gate capacitance into VDD. Each MAJ3_1 arc has "
        "two side states under its ``when``, and the table gives the slower delay and the slower transition of "
        "the two and their mean energy. FA_1's carry CO has such an arc from each input. Its sum S follows an "
        "input in two side states and opposes it in the other two, so each input has two arcs to S, one for each "
        "sense. Each of these is named by its ``when``, which holds its two side states, and the table gives it "
        "by the same rule.",
        "",
    ]
    for cell in LOGIC_CELLS:
        if not figures[CORNERS[0], cell].delay:
            continue
        lines += table(TIMING_HEADER, timing_rows((corner, figures[corner, cell]) for corner in CORNERS), cell)
    return lines


def static_row(found):
    """Give the largest static power with its current and state, then the average with its current."""
    when, largest = found.largest
    return [figure(largest), figure(found.largest_current), state_name(when), figure(found.average),
            figure(found.average_current)]


STATIC_HEADER = ["largest (pW)", "largest (nA)", "in state", "average (pW)", "average (nA)"]


def static_section(figures):
    lines = [
        "Static power and current",
        "------------------------",
        "",
        "The static power is what a cell draws from its supplies, its bias lines and its inputs while the "
        "inputs hold. The static current is that power divided by the corner's VDD, which the Liberty gives "
        "in its ``voltage_map``. The table gives the input state with the largest static power and the average "
        "over all input states, which is the Liberty's ``cell_leakage_power``.",
        "",
    ]
    rows = [[cell, corner] + static_row(figures[corner, cell]) for cell in LOGIC_CELLS for corner in CORNERS]
    return lines + table(["cell", "corner"] + STATIC_HEADER, rows)


def spread_rows(figures, cell):
    """List a cell's figures over the corners, each with its label."""
    series = []
    for arc in arc_names(figures[CORNERS[0], cell]):
        for edge in EDGES:
            series.append((f"{arc} {edge} delay", [(c, figures[c, cell].delay[arc, edge]) for c in CORNERS]))
        for edge in EDGES:
            series.append((f"{arc} {edge} energy", [(c, figures[c, cell].energy[arc, edge]) for c in CORNERS]))
    series.append(("largest static power", [(c, figures[c, cell].largest[1]) for c in CORNERS]))
    series.append(("average static power", [(c, figures[c, cell].average) for c in CORNERS]))
    series.append(("average static current", [(c, figures[c, cell].average_current) for c in CORNERS]))
    return series


def spread_section(figures, libraries):
    temperatures = sorted(libraries[corner].temperature for corner in CORNERS)
    title = f"Spread from {temperatures[0]:g} C to {temperatures[-1]:g} C"
    lines = [
        title,
        "-" * len(title),
        "",
        "The spread of a figure is its largest magnitude over the seven corners divided by its smallest. For a "
        "figure that is positive at every corner, that is its greatest value over its least. For an energy that "
        "is negative at every corner, it compares sizes. An energy that changes sign over the corners has no ratio, "
        "and its row names only the corners of its largest and smallest size. The largest static power may come "
        "from different input states at different corners.",
        "",
    ]
    rows = [spread_row(cell, label, values) for cell in LOGIC_CELLS for label, values in spread_rows(figures, cell)]
    return lines + table(["cell", "figure", "largest at", "smallest at", "largest over smallest"], rows)


def spread_row(cell, label, values):
    """Give one figure's spread, or, for an energy that changes sign over the corners, where it peaks and dips.

    An energy near zero, where an edge's charge drawn and returned nearly cancel, can change sign between corners
    and then has no ratio, so its row names the corners of its largest and smallest magnitude only.
    """
    changes_sign = any(value == 0 for _, value in values) or len({value > 0 for _, value in values}) != 1
    if changes_sign and label.endswith("energy"):
        largest = max(values, key=lambda pair: abs(pair[1]))[0]
        smallest = min(values, key=lambda pair: abs(pair[1]))[0]
        return [cell, label, largest, smallest, "none, the sign changes"]
    largest, smallest, ratio = spread(values)
    return [cell, label, largest, smallest, figure(ratio)]


def worst_section(libraries):
    # Pick each arc's worst corner as worst.py does, from the same files
    corners = [worst.read_library(libraries[corner].path) for corner in CORNERS]
    picked = worst.worst_corners(corners)
    lines = [
        "Worst corner of each arc",
        "------------------------",
        "",
        "``censusgate/char/worst.py`` takes each arc's largest delay anywhere in its table at each corner, and "
        "the worst corner is the one where that delay is largest. It reads the same seven files as this page.",
        "",
    ]
    return lines + table(["cell", "arc", "output edge", "worst corner", "temperature (C)"], worst_rows(picked))


def worst_rows(picked):
    """List each arc's worst corner cell by cell, rise before fall.

    Name an arc by its when where its input and output have an arc of each sense.
    """
    def order(arc):
        edge = EDGES.index(arc.edge.removeprefix("cell_"))
        return LOGIC_CELLS.index(arc.cell), arc.related, arc.output, arc.when, edge

    whens = collections.defaultdict(set)
    for arc in picked:
        whens[arc.cell, arc.related, arc.output].add(arc.when)
    rows = []
    for arc in sorted(picked, key=order):
        corner, _ = picked[arc]
        name = f"{arc.related} to {arc.output}"
        if len(whens[arc.cell, arc.related, arc.output]) > 1:
            name += f" when {arc.when}"
        rows.append([arc.cell, name, arc.edge.removeprefix("cell_"), corner.name, f"{corner.temperature:g}"])
    return rows


def kit_section(partner_figures, kit_figures, point):
    """Set the kit's inverter beside its partner, both read at the kit inverter's table point, by corner."""
    title = f"{KIT_PARTNER} beside the kit's inverter"
    slew, load = point
    lines = [
        title,
        "-" * len(title),
        "",
        f"The kit's ``{KIT_CELL}`` went through the same characteriser at the same seven corners, with the same "
        f"VDD, as {KIT_PARTNER}, on its netlist from ``signoff extract signoff/central.toml {KIT_CELL}``. Its "
        "ports, function and area come from the kit's own Verilog and LEF. It has no VGG or VBB, and its "
        "Liberty is named ``kit_CORNER.lib``, so that no flow takes it for a library cell. Its tables below have "
        f"the layout of {KIT_PARTNER}'s above. {KIT_PARTNER}'s tables reach the library's slowest slew, far past "
        f"the end of the kit inverter's, so both cells are read here at the kit inverter's own table point, the "
        f"middle entry of each axis of its {POINT_CORNER} table. That is an input slew of {slew:g} ns and a load "
        f"of {load:g} fF.",
        "",
    ]
    kit_rows = [(corner, kit_figures[corner]) for corner in CORNERS]
    lines += table(TIMING_HEADER, timing_rows(kit_rows), f"{KIT_CELL}, delay, transition and energy")
    header = capacitance_header(kit_figures[CORNERS[0]]) + STATIC_HEADER
    rows = [row + static_row(found) for row, (_, found) in zip(capacitance_rows(kit_rows), kit_rows)]
    lines += table(header, rows, f"{KIT_CELL}, inputs and static power")

    # Give each ratio, with a whole cycle's energy, since a single edge's energy may be negative or near zero
    lines += [
        f"Each ratio below is {KIT_PARTNER}'s figure over the kit's at that point. The energy's ratio compares a "
        "whole cycle, "
        "a rise and a fall. The static currents have the ratios of the static powers, since both cells run on "
        "the same VDD.",
        "",
    ]
    arc = "A to Y"
    timing = {
        "rise delay": lambda found: found.delay[arc, "rise"],
        "rise transition": lambda found: found.transition[arc, "rise"],
        "fall delay": lambda found: found.delay[arc, "fall"],
        "fall transition": lambda found: found.transition[arc, "fall"],
        "energy of a cycle": lambda found: sum(found.energy[arc, edge] for edge in EDGES),
    }
    static = {
        "A rise capacitance": lambda found: found.capacitance["A"]["rise"],
        "A fall capacitance": lambda found: found.capacitance["A"]["fall"],
        "largest static power": lambda found: found.largest[1],
        "average static power": lambda found: found.average,
    }
    for title, series in ((f"{KIT_PARTNER} over {KIT_CELL}, timing and energy", timing),
                          (f"{KIT_PARTNER} over {KIT_CELL}, inputs and static power", static)):
        rows = []
        for corner in CORNERS:
            row = [corner]
            for name, value in series.items():
                ours, theirs = value(partner_figures[corner]), value(kit_figures[corner])
                row.append(figure(ratio(ours, theirs, f"{corner} {name}")))
            rows.append(row)
        lines += table(["corner"] + list(series), rows, title)
    return lines


def check_kit(libraries, kit):
    """Refuse a kit corner whose VDD, VGG or temperature differs from the library's at that corner."""
    for corner in CORNERS:
        ours, theirs = libraries[corner], kit[corner]
        for name in ("vdd", "vgg", "temperature"):
            if getattr(ours, name) != getattr(theirs, name):
                raise LibertyError(
                    f"{theirs.path}: {name} {getattr(theirs, name)} differs from {getattr(ours, name)} in {ours.path}"
                )


def page_text(found, commit):
    """Write the page from the libraries of each set, by corner, naming the commit of its run."""
    # Gather the seven corners of the row cells, and check them against each other and the kit's
    libraries = {corner: library for liberty_set, corners in found.items() if liberty_set != KIT_SET
                 for corner, library in corners.items()}
    missing = [corner for corner in CORNERS if corner not in libraries]
    if missing:
        raise LibertyError(f"no Liberty of corner {', '.join(missing)}")
    checked(libraries, LOGIC_CELLS + AREA_CELLS)
    kit = found[KIT_SET]
    check_kit(libraries, kit)

    # Take the thresholds that every file shares
    every = list(libraries.values()) + list(kit.values())
    for library in every:
        if library.thresholds != every[0].thresholds:
            raise LibertyError(f"{library.path}: thresholds differ from those of {every[0].path}")

    # Read every table at each cell's point
    reference = libraries[POINT_CORNER].cells
    points = {cell: table_point(reference[cell]) for cell in LOGIC_CELLS if reference[cell].arcs}
    figures = {(corner, cell): cell_figures(libraries[corner].cells[cell], points.get(cell), libraries[corner].vdd)
               for corner in CORNERS for cell in LOGIC_CELLS}

    # Read the kit's inverter and its partner at the kit inverter's point, which lies inside both cells' tables
    kit_point = table_point(kit[POINT_CORNER].cells[KIT_CELL])
    kit_figures = {corner: cell_figures(kit[corner].cells[KIT_CELL], kit_point, kit[corner].vdd) for corner in CORNERS}
    partner_figures = {corner: cell_figures(libraries[corner].cells[KIT_PARTNER], kit_point, libraries[corner].vdd)
                       for corner in CORNERS}

    # Write the sections, the results first and the runs last
    lines = intro_section(found, commit, every[0].thresholds)
    lines += corners_section(libraries)
    lines += points_section(points)
    lines += area_section(libraries[POINT_CORNER], kit[POINT_CORNER])
    lines += capacitance_section(figures)
    lines += timing_section(figures)
    lines += static_section(figures)
    lines += spread_section(figures, libraries)
    lines += worst_section(libraries)
    lines += kit_section(partner_figures, kit_figures, kit_point)
    lines += runs_section(list(found.items()))
    return "\n".join(lines).rstrip("\n") + "\n"


def read_all(folders, report):
    """Read each set from its folder, every corner of it, and check that each corner holds the same cells."""
    found = {}
    for liberty_set, folder in folders.items():
        cells = (KIT_CELL,) if liberty_set == KIT_SET else LOGIC_CELLS + AREA_CELLS
        found[liberty_set] = read_set(liberty_set, folder, cells)
        report(f"read the {liberty_set.name} at {', '.join(liberty_set.corners)} from {liberty_set.folder}/")
    return found


def main(arguments=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description=__doc__)
    parser.parse_args(arguments)
    started = time.monotonic()

    def report(line):
        print(f"{time.monotonic() - started:7.1f} s  {line}", flush=True)

    folders = {liberty_set: ROOT / liberty_set.folder for liberty_set in (LIBRARY_SET, EXTENDED_SET, KIT_SET)}
    try:
        found = read_all(folders, report)
        commit = source_commit()
        report(f"naming commit {commit}")
        text = page_text(found, commit)
    except (LibertyError, PageError) as error:
        print(f"datasheet: error: {error}", file=sys.stderr)
        return 1
    PAGE.write_text(text)
    report(f"wrote {PAGE.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
