"""Worst corner of each arc."""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

COMMAND = "python -m censusgate.char.worst"

DELAY_TABLES = ("cell_rise", "cell_fall")


class LibertyError(RuntimeError):
    """A Liberty file that cannot be read as the characteriser writes it."""


@dataclass(frozen=True)
class Arc:
    """One delay arc of a cell: from a related pin to an output, on one output edge, in one side state."""
    cell: str
    output: str
    related: str
    edge: str
    when: str


@dataclass(frozen=True)
class Corner:
    name: str
    temperature: float
    delays: dict


def strip_comments(text):
    return re.sub(r"/\*.*?\*/", " ", text, flags=re.S)


def groups(text, name):
    """Yield (argument, body) of each top-level group called name in a block of Liberty text."""
    pattern = re.compile(rf"\b{name}\s*\(([^)]*)\)\s*{{")
    position = 0
    while True:
        match = pattern.search(text, position)
        if not match:
            return
        depth, index = 1, match.end()
        while depth:
            if index >= len(text):
                raise LibertyError(f"group {name} ({match[1].strip()}) is not closed")
            depth += {"{": 1, "}": -1}.get(text[index], 0)
            index += 1
        yield match[1].strip().strip('"'), text[match.end():index - 1]
        position = index


def attribute(text, name):
    """Return a simple attribute's value, or None where the block has none."""
    match = re.search(rf"\b{name}\s*:\s*(\"[^\"]*\"|[^;]+);", text)
    return match[1].strip().strip('"') if match else None


def table_values(body):
    """Read every number of a table's values attribute."""
    match = re.search(r"\bvalues\s*\((.*?)\)\s*;", body, re.S)
    if not match:
        raise LibertyError("a delay table has no values")
    numbers = []
    for part in re.findall(r'"([^"]*)"', match[1]):
        for item in part.split(","):
            try:
                numbers.append(float(item))
            except ValueError:
                raise LibertyError(f"unparsed table value {item.strip()!r}") from None
    if not numbers:
        raise LibertyError("a delay table is empty")
    return numbers


def top_level(text):
    """Return a block's text without its nested groups, so attributes are read at that level only."""
    depth = 0
    kept = []
    for character in text:
        if character == "{":
            depth += 1
        elif character == "}":
            depth -= 1
        elif depth == 0:
            kept.append(character)
    return "".join(kept)


def library_group(path):
    """Return the name and body of the one library group of a Liberty file, without comments."""
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"{path}: missing")
    libraries = list(groups(strip_comments(path.read_text()), "library"))
    if len(libraries) != 1:
        raise LibertyError(f"{path}: {len(libraries)} library groups, expected one")
    return libraries[0]


def read_library(path):
    """Read a Liberty file into its corner name, temperature and each arc's largest delay."""
    name, body = library_group(path)
    temperature = attribute(top_level(body), "nom_temperature")
    if temperature is None:
        raise LibertyError(f"{path}: no nom_temperature")
    try:
        temperature = float(temperature)
    except ValueError:
        raise LibertyError(f"{path}: nom_temperature {temperature!r} is not a number") from None

    # Collect each arc's largest delay over its table
    delays = {}
    for cell, cell_body in groups(body, "cell"):
        for pin, pin_body in groups(cell_body, "pin"):
            for _, timing in groups(pin_body, "timing"):
                level = top_level(timing)
                related = attribute(level, "related_pin")
                if related is None:
                    raise LibertyError(f"{path}: {cell}/{pin}: a timing group has no related_pin")
                when = attribute(level, "when") or ""
                for edge in DELAY_TABLES:
                    for _, table in groups(timing, edge):
                        try:
                            values = table_values(table)
                        except LibertyError as error:
                            raise LibertyError(f"{path}: {cell}/{pin} from {related}: {error}") from None
                        arc = Arc(cell, pin, related, edge, when)
                        if arc in delays:
                            raise LibertyError(f"{path}: {cell}/{pin} from {related} {edge} when {when!r} twice")
                        delays[arc] = max(values)
    if not delays:
        raise LibertyError(f"{path}: no delay table")
    corner = name.removeprefix("censusgate_")
    return Corner(corner, temperature, delays)


def worst_corners(corners):
    """Pick, for each arc, the corner with the largest delay; on equal delays, the first corner given."""
    arcs = {}
    for corner in corners:
        for arc, delay in corner.delays.items():
            if arc not in arcs or delay > arcs[arc][1]:
                arcs[arc] = (corner, delay)
    missing = [(corner.name, arc) for corner in corners for arc in arcs if arc not in corner.delays]
    if missing:
        name, arc = missing[0]
        raise LibertyError(f"corner {name} has no arc {arc.cell}/{arc.output} from {arc.related} {arc.edge}")
    return arcs


def table_text(corners, worst):
    lines = [
        f"Written by {COMMAND} from the Liberty of {', '.join(corner.name for corner in corners)}.",
        "Each arc's delay is the largest of its table; the worst corner has the largest of those.",
        "",
        f"{'cell':8} {'arc':12} {'edge':9} {'when':30} {'worst':8} {'temp C':>6} {'delay ns':>10}",
    ]
    for arc in sorted(worst, key=lambda arc: (arc.cell, arc.output, arc.related, arc.edge, arc.when)):
        corner, delay = worst[arc]
        lines.append(f"{arc.cell:8} {arc.related + ' to ' + arc.output:12} {arc.edge:9} {arc.when or '-':30} "
                     f"{corner.name:8} {corner.temperature:6.0f} {delay:10.4g}")
    return "\n".join(lines) + "\n"


def main(arguments=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description=__doc__)
    parser.add_argument("libraries", nargs="+", type=Path)
    parser.add_argument("--out", type=Path)
    options = parser.parse_args(arguments)
    try:
        corners = [read_library(path) for path in options.libraries]
        text = table_text(corners, worst_corners(corners))
    except LibertyError as error:
        print(f"worst: error: {error}", file=sys.stderr)
        return 1
    print(text, end="")
    if options.out:
        options.out.write_text(text)
        print(f"wrote {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
