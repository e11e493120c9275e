# Cell build

import argparse
import sys
import time
from pathlib import Path

from censusgate import compose, draw, lef, netlist, pcells, rules as kit_rules, solver

COMMAND = "make cells (python -m censusgate.build)"

# Row cells of the library, with the drawing of those that have no devices
CELLS = ["INV_1", "INV_2", "TIEHI", "TIELO", "MAJ3_1", "FA_1", "TAP", "FILL"]
FIXED = {"TAP": (draw.draw_tap_cell, 2), "FILL": (draw.draw_fill_cell, 1)}

# Give the tap, the filler and the tie cells the LEF classes of their kind, which OpenROAD reads as each
# master's type
CLASSES = {"TAP": "CORE WELLTAP", "FILL": "CORE SPACER", "TIEHI": "CORE TIEHIGH", "TIELO": "CORE TIELOW"}


def build_cell(name, rules, cells_folder, out, conflict_limit=solver.CONFLICT_LIMIT, blocks=None):
    """Solve, draw and abstract one cell, keeping the solved cells that composed cells place as blocks."""
    path = Path(cells_folder) / f"{name}.cdl"
    composed = netlist.instance_cells(path)
    cell = netlist.read_composition(path, cells_folder) if composed else netlist.read(path)
    if cell.name != name:
        raise netlist.NetlistError(f"{cell.path}: holds {cell.name}, not {name}")

    # Draw a fixed cell, compose a cell of solved blocks or solve a cell with devices
    if composed:
        solution, solved = compose.solve(cell, rules, conflict_limit, blocks)
        canvas = compose.draw_composed(cell, solution, solved, rules)
        metal3 = sum(layer == "Metal3" for layer, *_ in solution.wires.values())
        status = f"{solution.status}, {solution.sites} sites, {metal3} of {len(solution.wires)} wires on Metal3"
    elif name in FIXED:
        if cell.devices:
            raise netlist.NetlistError(f"{cell.path}: {name} is drawn without devices")
        function, sites = FIXED[name]
        canvas = function(name, sites, rules)
        status = "fixed"
    else:
        block = compose.solved_block(cell, rules, conflict_limit, {} if blocks is None else blocks)
        placement, canvas = block.placement, block.canvas
        status = f"{placement.status}, {placement.sites} sites"

    # Write GDS and LEF
    gds = Path(out) / "gds" / f"{name}.gds"
    lef_path = Path(out) / "lef" / f"{name}.lef"
    gds.parent.mkdir(parents=True, exist_ok=True)
    lef_path.parent.mkdir(parents=True, exist_ok=True)
    draw.write_gds(canvas, gds)
    lef_path.write_text(lef.cell_lef(name, canvas.layout, canvas.cell, rules, cell.directions, canvas.width, COMMAND,
                                     CLASSES.get(name, "CORE")))
    return status


def main(argv=None):
    parser = argparse.ArgumentParser(description="Build the row cells' GDS and LEF")
    parser.add_argument("cells", nargs="*", default=CELLS)
    parser.add_argument("--cells-folder", default="cells")
    parser.add_argument("--out", default="build")
    args = parser.parse_args(argv)
    rules = kit_rules.load()

    # Write the site
    site = Path(args.out) / "lef" / "censusgate_site.lef"
    site.parent.mkdir(parents=True, exist_ok=True)
    site.write_text(lef.site_lef(COMMAND))

    blocks = {}
    for name in args.cells:
        try:
            start = time.monotonic()
            status = build_cell(name, rules, args.cells_folder, args.out, blocks=blocks)
        except (netlist.NetlistError, solver.SolveError, pcells.DeviceError, lef.AbstractError) as error:
            print(f"cells: {name} failed: {error}", file=sys.stderr)
            return 1
        print(f"cells: {name} {status}, {time.monotonic() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
