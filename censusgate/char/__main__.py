"""Characterise the row cells into one Liberty file per corner."""

import argparse
import concurrent.futures
import os
import sys
import time
from pathlib import Path

from censusgate import rules as kit_rules
from censusgate.char import benches, grid, liberty, verilog
from censusgate.char.cells import VERILOG_FOLDER, load_cell, load_kit_cell, probed_arcs
from censusgate.corners import CORNERS_FILE, BenchError, read_corners

ROOT = Path(__file__).resolve().parents[2]
RUN_ROOT = ROOT / "build" / "char"
OUT_FOLDER = ROOT / "lib"
KIT_OUT_FOLDER = ROOT / "build" / "lib-kit"
MODEL_FOLDER = ROOT / "build" / "verilog"
COMMAND = "python -m censusgate.char"

CELLS = ("INV_1", "INV_2", "TIEHI", "TIELO", "MAJ3_1", "FA_1", "TAP", "FILL")
CORNERS = ("tt_27", "ss_125", "ff_125", "ss_m40")
# Run one ngspice process on each core that the run may use
WORKERS = len(os.sched_getaffinity(0))

# Take the Verilog models' specify delays from this corner, as the architecture asks
SPECIFY_CORNER = "tt_27"

# Name the kit's cells' Liberty apart from the library's, so that no flow takes them for library cells
KIT_LIBRARY = "kit"


def shown(path):
    """Show a path from the project root where it lies inside it."""
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def recorded_command(arguments):
    """Give the command that the views' headers name, without the worker count, which changes no figure.

    Leave it out so that a run on fewer workers writes the same views as make lib.
    """
    kept = []
    skip = False
    for argument in arguments:
        name = argument.split("=", 1)[0]
        if skip:
            skip = False
        elif len(name) > 2 and "--workers".startswith(name):
            skip = "=" not in argument
        else:
            kept.append(argument)
    return " ".join([COMMAND, *kept])


def side_name(side):
    return "".join(f"{pin}{level}" for pin, level in side.items()) or "alone"


class Characteriser:
    """Runs every bench of the chosen cells and corners on a pool, each ngspice process in its own folder."""

    def __init__(self, cells, biases, workers, run_root, report):
        self.cells, self.biases, self.workers, self.run_root, self.report = cells, biases, workers, run_root, report
        self.leakage, self.probes, self.transients, self.grids = {}, {}, {}, {}
        self.failures = []

    def folder(self, bias, cell, job):
        return self.run_root / bias.name / cell.name / job

    def probed_arcs(self, cell):
        return probed_arcs(cell)

    def probed_cells(self):
        """List the cells with an input, those with the most side states first, since their tables take longest."""
        return [cell for cell in sorted(self.cells, key=lambda cell: -sum(len(arc.sides) for arc in cell.arcs))
                if cell.arcs]

    def probe_count(self):
        return sum(len(self.probed_arcs(cell)) for cell in self.cells) * len(self.biases)

    def first_jobs(self):
        """List the jobs that need nothing else: the probe of each input, then each cell's leakage."""
        jobs = []
        for cell in self.probed_cells():
            for bias in self.biases:
                for pin, arc in self.probed_arcs(cell).items():
                    folder = self.folder(bias, cell, f"probe_{pin}")
                    arguments = (cell, bias, arc, dict(arc.sides[0]), grid.probe_points(), grid.PROBE_SETTLE, folder)
                    jobs.append((("probe", bias, cell, pin), shown(folder), benches.run_arc, arguments))
        for cell in self.cells:
            for bias in self.biases:
                if cell.outputs:
                    folder = self.folder(bias, cell, "leakage")
                    jobs.append((("leakage", bias, cell), shown(folder), benches.run_leakage, (cell, bias, folder)))
        return jobs

    def table_jobs(self, bias, cell):
        """List the table jobs of a cell at a corner, one for each arc and side state, once its grid is chosen.

        Name each run folder by input, output and side state, since a cell of two outputs runs both from one state.
        """
        chosen = self.grids[cell.name]
        jobs = []
        for arc in cell.arcs:
            for side in arc.sides:
                levels = dict(side)
                folder = self.folder(bias, cell, f"table_{arc.related}_{arc.output}_{side_name(levels)}")
                arguments = (cell, bias, arc, levels, chosen.points(), chosen.settle, folder)
                jobs.append((("table", bias, cell, arc, side), shown(folder), benches.run_arc, arguments))
        return jobs

    def job_count(self):
        return sum(
            int(bool(cell.outputs)) + len(self.probed_arcs(cell)) + sum(len(arc.sides) for arc in cell.arcs)
            for cell in self.cells
        ) * len(self.biases)

    def finish(self, key, result):
        """Keep a job's result, and return the jobs that it makes ready."""
        kind, bias, cell = key[:3]
        if kind == "leakage":
            self.leakage[bias.name, cell.name] = result
            return []
        if kind == "table":
            self.transients[bias.name, cell.name, key[3], key[4]] = result
            return []

        # Choose every cell's grid once every input of every cell is probed at every corner, since each grid
        # reaches the slowest slew that any cell of the library gives
        self.probes[cell.name, bias.name, key[3]] = result
        if len(self.probes) < self.probe_count():
            return []
        probed = self.probed_cells()
        corners = {
            cell.name: [(corner.vdd, [self.probes[cell.name, corner.name, pin] for pin in self.probed_arcs(cell)])
                        for corner in self.biases]
            for cell in probed
        }
        library = grid.library_slew(corners)
        self.report(f"library: slowest slew {library * 1e9:.4g} ns")
        grids = {}
        for cell in probed:
            try:
                grids[cell.name] = grid.choose_grid(corners[cell.name], library)
            except BenchError as error:
                raise BenchError(f"{cell.name}: {error}") from None

        # Keep the grids only once every cell has one, so that no cell holds a grid without its tables
        self.grids.update(grids)
        jobs = []
        for cell in probed:
            chosen = grids[cell.name]
            self.report(
                f"{cell.name}: slews {chosen.slews[0] * 1e9:.4g} to {chosen.slews[-1] * 1e9:.4g} ns, "
                f"loads {chosen.loads[0] * 1e15:.4g} to {chosen.loads[-1] * 1e15:.4g} fF, "
                f"settle {chosen.settle * 1e9:.4g} ns"
            )
            jobs += [job for corner in self.biases for job in self.table_jobs(corner, cell)]
        return jobs

    def run(self):
        """Run every job, each as soon as what it needs is done."""
        total = self.job_count()
        finished = 0
        with concurrent.futures.ThreadPoolExecutor(max_workers=self.workers) as pool:
            running = {}

            def submit(jobs):
                for key, label, function, arguments in jobs:
                    running[pool.submit(function, *arguments)] = key, label

            submit(self.first_jobs())

            # Wait once for each job at most, since each wait returns at least one finished job
            for _ in range(total):
                if not running:
                    break
                done, _ = concurrent.futures.wait(running, return_when=concurrent.futures.FIRST_COMPLETED)
                for future in done:
                    key, label = running.pop(future)
                    finished += 1
                    try:
                        submit(self.finish(key, future.result()))
                    except BenchError as error:
                        self.failures.append((key[1].name, f"{label}: {error}"))
                        self.report(f"{label} failed: {error}")
                        continue
                    self.report(f"{label} done ({finished}/{total})")
        return self.failures

    def results(self, bias):
        """Gather one corner's results, cell by cell."""
        found = []
        for cell in self.cells:
            tables = []
            if cell.arcs:
                if cell.name not in self.grids:
                    raise BenchError(f"{cell.name} has no grid, since a probe of the library failed")
                chosen = self.grids[cell.name]
                for arc in cell.arcs:
                    sides = [self.transients[bias.name, cell.name, arc, side] for side in arc.sides]
                    tables.append((arc, benches.arc_tables(cell, arc, chosen.slews, chosen.loads, sides, bias)))
            found.append(liberty.CellResult(cell, self.leakage.get((bias.name, cell.name), ()), tuple(tables)))
        return found


def main(arguments=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description=__doc__)
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), help="corners of the corners file")
    parser.add_argument("--corners-file", type=Path, default=CORNERS_FILE,
                        help="file of [[corner]] entries (default signoff/corners.toml)")
    parser.add_argument("--cells", nargs="+", default=list(CELLS), help="cells, each in build/extracted/CELL.spice")
    parser.add_argument("--out", type=Path,
                        help="folder of the Liberty files (default lib, or build/lib-kit with --kit)")
    parser.add_argument("--kit", action="store_true",
                        help="characterise cells of the kit's sg13g2_stdcell, each in build/extracted/CELL.spice, "
                             "into Liberty named kit_CORNER.lib, with no Verilog models")
    parser.add_argument("--models", type=Path, default=MODEL_FOLDER,
                        help="folder of the Verilog models with specify delays (default build/verilog)")
    parser.add_argument("--workers", type=int, default=WORKERS,
                        help="ngspice processes at once (default one for each core the run may use)")
    options = parser.parse_args(arguments)
    command = recorded_command(sys.argv[1:] if arguments is None else arguments)

    # Stop before writing anything when the kit is missing
    kit_rules.kit_root()

    started = time.monotonic()

    def report(line):
        print(f"{time.monotonic() - started:7.1f} s  {line}", flush=True)

    try:
        # Read the corners and the cells
        entries = read_corners(options.corners_file)
        unknown = [name for name in options.corners if name not in entries]
        if unknown:
            raise BenchError(f"corners not in {shown(options.corners_file)}: {', '.join(unknown)}")
        biases = [benches.corner_bias(entries[name]) for name in options.corners]
        cells = [(load_kit_cell if options.kit else load_cell)(name) for name in options.cells]
        library = KIT_LIBRARY if options.kit else liberty.LIBRARY
        out = options.out or (KIT_OUT_FOLDER if options.kit else OUT_FOLDER)
        if options.workers < 1:
            raise BenchError("--workers must be at least 1")

        # Run every bench
        characteriser = Characteriser(cells, biases, options.workers, RUN_ROOT, report)
        failures = characteriser.run()

        # Write one Liberty file for each corner whose benches all passed and whose tables hold
        written = {}
        for bias in biases:
            if any(corner == bias.name for corner, _ in failures):
                continue
            try:
                results = characteriser.results(bias)
            except BenchError as error:
                failures.append((bias.name, str(error)))
                report(f"{bias.name} failed: {error}")
                continue
            path = out / bias.name / f"{library}_{bias.name}.lib"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(liberty.library_text(bias, results, command, library))
            written[bias.name] = (path, results)
            report(f"wrote {shown(path)}")

        # Write the Verilog models with the specify delays of one corner
        if options.kit:
            report("wrote no Verilog models, since the kit has its own")
        elif SPECIFY_CORNER in written:
            path, results = written[SPECIFY_CORNER]
            options.models.mkdir(parents=True, exist_ok=True)
            for result in results:
                source = (VERILOG_FOLDER / f"{result.cell.name}.v").read_text()
                model = options.models / f"{result.cell.name}.v"
                model.write_text(verilog.model_text(result.cell, source, result.tables, command, shown(path)))
            report(f"wrote the Verilog models of {len(results)} cells into {shown(options.models)}")
        else:
            report(f"wrote no Verilog models, since {SPECIFY_CORNER} was not written")
    except (BenchError, OSError) as error:
        print(f"char: error: {error}", file=sys.stderr)
        return 1

    report(f"{len(biases)} corners, {len(cells)} cells on {options.workers} workers")
    if failures:
        for _, failure in failures:
            print(f"char: failed: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
