"""Verilog models with specify delays."""

import re

from censusgate.char.cells import split_pairs
from censusgate.corners import BenchError

SPECIFY_PLACE = re.compile(r"^endmodule\b", re.MULTILINE)


def specify_delay(grid):
    """Take the delay at the middle of a table; signoff's liberty check holds it within every corner's tables."""
    return grid[len(grid) // 2][len(grid[0]) // 2]


def model_text(cell, source, tables, command, liberty_path):
    """Write a cell's Verilog model with a specify block from one corner's tables.

    source is the text of the hand-written model; tables pairs each arc with its tables.
    """
    lines = source.splitlines()
    body = "\n".join(lines[1:] if lines and lines[0].startswith("//") else lines).strip("\n")
    specify = []
    split = split_pairs(arc for arc, _ in tables)
    for arc, arc_tables in tables:
        rise, fall = (specify_delay(arc_tables.delay[edge]) * 1e9 for edge in ("rise", "fall"))
        path = f"({arc.related} => {arc.output}) = ({rise:.4f}, {fall:.4f});"

        # Give an arc of either sense as a state-dependent path under its when, whose ! & | Verilog reads as
        # Liberty does on single bits
        if (arc.related, arc.output) in split:
            path = f"if ({arc.when}) {path}"
        specify.append(f"        {path}")
    if specify:
        block = "    specify\n" + "\n".join(specify) + "\n    endspecify\n"
        if len(SPECIFY_PLACE.findall(body)) != 1:
            raise BenchError(f"{cell.name}: the model needs exactly one endmodule at the start of a line")
        body = SPECIFY_PLACE.sub(lambda match: block + match[0], body)
    title = f"// {cell.name} function" + (f", with specify delays from {liberty_path}" if specify else "")
    header = [title, f"// Written by {command} from cells/{cell.name}.v; do not edit", "`timescale 1ns/1ps", "", ""]
    return "\n".join(header) + body + "\n"
