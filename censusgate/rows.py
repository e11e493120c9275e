"""MAJ3_1 and FA_1 row figures."""

import argparse
import csv
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from censusgate.corners import CI_CORNERS, shown

ROOT = Path(__file__).resolve().parent.parent
VALUES_FILE = ROOT / "build" / "signoff" / "central" / "spec" / "values.csv"
LIMITS_FILE = ROOT / "signoff" / "censusgate.limits.toml"
TABLE_FILE = ROOT / "doc" / "maj3_rows.txt"
FA1_FILE = ROOT / "doc" / "fa1_rows.txt"
BIASGEN_FILE = ROOT / "doc" / "biasgen_rows.txt"
BIASGEN_VALUES_FILE = ROOT / "build" / "signoff" / "biasgen" / "spec" / "values.csv"
BIASGEN_LIMITS_FILE = ROOT / "signoff" / "biasgen.limits.toml"
EXTENDED_VALUES_FILE = ROOT / "build" / "signoff" / "extended" / "spec" / "values.csv"
HOT_CORNERS = ("tt_150", "ff_150")
COMMAND = "python -m censusgate.rows"
HEADER = ["row", "where", "value", "unit", "netlist"]

# Rows of each corner, with the factor and unit they are shown in
CORNER_ROWS = (
    ("sum_line_margin", 1e3, "mV"),
    ("threshold_ratio_one_high", 1.0, ""),
    ("threshold_ratio_two_high", 1.0, ""),
    ("vgg_floor", 1e3, "mV"),
    ("replica_headroom", 1e3, "mV"),
    ("static_current", 1.0, "Iref"),
)
# FA_1's rows, each with MAJ3_1's row of the same figure, the factor and unit they are shown in, and the
# greatest difference from MAJ3_1's figure that the adder may show, in that unit
FA1_ROWS = (
    ("fa1_sum_line_margin", "sum_line_margin", 1e3, "mV", 1.0),
    ("fa1_threshold_ratio_one_high", "threshold_ratio_one_high", 1.0, "", 0.01),
    ("fa1_threshold_ratio_two_high", "threshold_ratio_two_high", 1.0, "", 0.01),
)
SAMPLE_ROWS = ("sum_line_mismatch",)
SPREAD_ROWS = ("threshold_ratio_one_high_spread", "threshold_ratio_two_high_spread")
STRETCH_ROWS = (
    ("margin_150", 1e3, "mV"), ("vgg_floor_150", 1e3, "mV"), ("headroom_150", 1e3, "mV"),
    ("static_current_150", 1.0, "Iref"), ("margin_10n", 1e3, "mV"), ("vgg_floor_10n", 1e3, "mV"),
    ("headroom_10n", 1e3, "mV"),
)
# BIASGEN's rows on each corner, supply and load, with the factor and unit they are shown in
BIASGEN_ROWS = (
    ("target_bias_vdd", 1.0, "limit"),
    ("target_bias_vgg", 1.0, "limit"),
    ("i0_tracking", 100.0, "%"),
    ("biasgen_vgg_floor", 1e3, "mV"),
    ("biasgen_replica_headroom", 1e3, "mV"),
)
# BIASGEN's step rows on each corner, supply and pair of steps, with the factor and unit they are shown in
STEP_ROWS = (
    ("biasgen_stability_overshoot", 100.0, "%"),
    ("biasgen_stability_undershoot", 100.0, "%"),
    ("biasgen_quiet_margin", 1e3, "mV"),
    ("biasgen_quiet_low_output_rise", 1.0, "limit"),
    ("biasgen_vgg_disturbance", 1.0, "limit"),
)
STEP_PAIRS = (("1", "2 to 1 high"), ("2", "0 to 3 high"), ("3", "VDDX move"))
BEFORE_FILE = ROOT / "doc" / "biasgen_steps_before.txt"
BEFORE_VALUES_FILE = ROOT / "tests" / "fixtures" / "rows" / "biasgen_steps_before_values.csv"
BIASGEN_SUPPLIES = ("1.08", "1.32")
BIASGEN_LOADS = ("0", "1")
LOWEST_SUPPLY_ROW = "biasgen_lowest_vddx"
LOW_IREF_GROUPS = ("cold", "hot")
LOW_IREF_FIGURES = ("margin", "vgg_floor", "headroom")

SAMPLE_WHERE = re.compile(r"^(\w+) sample (\d+)$")
SPREAD_WHERE = re.compile(r"^(\w+), sigma/mean of (\d+) samples$")
AT_WHERE = re.compile(r"^(\w+)((?: \w+=\S+)+)$")


class RowsError(RuntimeError):
    """A values file or limits file that cannot be read as the rows expect."""


@dataclass(frozen=True)
class Value:
    row: str
    where: str
    value: float
    unit: str = ""


@dataclass(frozen=True)
class Limit:
    least: float | None
    most: float | None

    def holds(self, value):
        return (self.least is None or value >= self.least) and (self.most is None or value <= self.most)

    def slack(self, value):
        """Return how far a value lies inside the nearer bound, negative outside."""
        sides = [value - self.least] if self.least is not None else []
        sides += [self.most - value] if self.most is not None else []
        if not sides:
            raise RowsError("a limit with neither bound")
        return min(sides)

    def worst(self, values):
        """Return the value with the least slack: least for a minimum, greatest for a maximum, nearer a bound for both."""
        if not values:
            raise RowsError("no value to take a worst of")
        return min(values, key=self.slack)


def read_values(path):
    """Read signoff's values file, refusing anything it cannot parse."""
    path = Path(path)
    if not path.is_file():
        raise RowsError(f"{path}: missing; run make first")
    with path.open(newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != HEADER:
        raise RowsError(f"{path}: header {lines[0] if lines else None} is not {HEADER}")
    values = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(HEADER):
            raise RowsError(f"{path}:{number}: {len(fields)} fields, expected {len(HEADER)}")
        try:
            value = float(fields[2])
        except ValueError:
            raise RowsError(f"{path}:{number}: unparsed value {fields[2]!r}") from None
        if not math.isfinite(value):
            raise RowsError(f"{path}:{number}: value {fields[2]!r} is not finite")
        values.append(Value(fields[0], fields[1], value, fields[3]))
    return values


STEP_FIGURES = {
    "vdd_overshoot": "biasgen_stability_overshoot",
    "vdd_undershoot": "biasgen_stability_undershoot",
    "quiet_margin": "biasgen_quiet_margin",
    "low_output_rise_share": "biasgen_quiet_low_output_rise",
    "vgg_kick_share": "biasgen_vgg_disturbance",
}
STEP_RUN = re.compile(r"^(\w+?)_pair_(\d)_vddx_([\d.]+)$")
FIGURE_LINE = re.compile(r"^(\w+) = ([-+0-9.eE]+)\s*$")


def read_step_runs(folder):
    """Read the step figures that each run of benches/biasgen/steps.sp printed, one run folder each.

    A run that printed none of them, as one that ngspice stopped does, gives no value; one that printed
    some of them only is refused.
    """
    folder = Path(folder)
    runs = sorted(path for path in folder.glob("*") if path.is_dir()) if folder.is_dir() else []
    if not runs:
        raise RowsError(f"{folder}: no run folders")
    values = []
    for run in runs:
        match = STEP_RUN.match(run.name)
        if not match:
            raise RowsError(f"{run}: not a folder of corner, pair and VDDX")
        log = run / "run.log"
        if not log.is_file():
            raise RowsError(f"{log}: missing")
        printed = {}
        for line in log.read_text(errors="replace").splitlines():
            found = FIGURE_LINE.match(line)
            if found and found[1] in STEP_FIGURES:
                printed[found[1]] = float(found[2])
        if printed and set(printed) != set(STEP_FIGURES):
            raise RowsError(f"{log}: printed {sorted(printed)}, not all of {sorted(STEP_FIGURES)}")
        where = f"{match[1]} pair={match[2]} vddx={match[3]}"
        values += [Value(STEP_FIGURES[name], where, value, "") for name, value in printed.items()]
    return values


def write_values(values, path):
    """Write values in signoff's values format, for a test that tabulates them again."""
    with Path(path).open("w", newline="") as stream:
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(HEADER)
        for value in values:
            writer.writerow([value.row, value.where, repr(value.value), value.unit, "schematic"])


def read_limits(path):
    """Read each spec row's bounds from the limits file."""
    path = Path(path)
    try:
        rows = tomllib.loads(path.read_text())["spec"]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise RowsError(f"{path}: unreadable limits: {error!r}") from None
    return {row["name"]: Limit(row.get("min"), row.get("max")) for row in rows}


def of_row(values, row):
    found = [value for value in values if value.row == row]
    if not found:
        raise RowsError(f"no value of row {row}")
    return found


def at_corners(values, row):
    """Give a row's value at each corner, refusing a row that lacks a corner."""
    names = [corner.name for corner in CI_CORNERS]
    by_corner = {value.where: value.value for value in of_row(values, row)}
    missing = [name for name in names if name not in by_corner]
    if missing:
        raise RowsError(f"row {row} has no value at {', '.join(missing)}")
    return by_corner


def corner_table(values, limits, corner_rows=CORNER_ROWS):
    """Tabulate each corner row at each corner, with its worst and where."""
    names = [corner.name for corner in CI_CORNERS]
    width = max(26, *(len(row) for row, _, _ in corner_rows))
    lines = [f"{'row':{width}} {'unit':5} " + " ".join(f"{name:>8}" for name in names) + f" {'worst':>8}  at"]
    for row, factor, unit in corner_rows:
        by_corner = at_corners(values, row)
        worst = limits[row].worst(list(by_corner.values()))
        where = next(name for name in names if by_corner[name] == worst)
        lines.append(f"{row:{width}} {unit:5} " + " ".join(f"{by_corner[name] * factor:8.2f}" for name in names)
                     + f" {worst * factor:8.2f}  {where}")
    return lines


def differences(values, adder_row, majority_row, factor):
    """Give FA_1's row less MAJ3_1's at each corner, in the unit the rows are shown in."""
    adder, majority = at_corners(values, adder_row), at_corners(values, majority_row)
    return {corner.name: (adder[corner.name] - majority[corner.name]) * factor for corner in CI_CORNERS}


def greatest_difference(by_corner):
    """Return the corner whose difference is greatest either way, and that difference."""
    if not by_corner:
        raise RowsError("no difference to take a greatest of")
    corner = max(by_corner, key=lambda name: abs(by_corner[name]))
    return corner, by_corner[corner]


def disagreements(values):
    """List each FA_1 row whose difference from MAJ3_1's passes its allowance at some corner."""
    found = []
    for row, majority_row, factor, _, allowed in FA1_ROWS:
        corner, difference = greatest_difference(differences(values, row, majority_row, factor))
        if abs(difference) > allowed:
            found.append(f"{row} differs from {majority_row} by {difference:+.4f} at {corner}, "
                         f"more than the {allowed:g} allowed")
    return found


def difference_table(values):
    """Tabulate FA_1's rows less MAJ3_1's at each corner, with the greatest either way and the allowance."""
    names = [corner.name for corner in CI_CORNERS]
    lines = [f"{'row':28} {'unit':5} " + " ".join(f"{name:>8}" for name in names)
             + f" {'greatest':>8}  {'at':7} {'allowed':>7}"]
    for row, majority_row, factor, unit, allowed in FA1_ROWS:
        by_corner = differences(values, row, majority_row, factor)
        corner, greatest = greatest_difference(by_corner)
        lines.append(f"{row:28} {unit:5} " + " ".join(f"{by_corner[name]:+8.4f}" for name in names)
                     + f" {greatest:+8.4f}  {corner:7} {allowed:7.3f}")
    return lines


def sample_lines(values, limits):
    """Give the least margin over the mismatch samples at each sampled corner, and each spread."""
    lines = []
    for row in SAMPLE_ROWS:
        by_corner = {}
        for value in of_row(values, row):
            match = SAMPLE_WHERE.match(value.where)
            if not match:
                raise RowsError(f"row {row}: unparsed place {value.where!r}")
            by_corner.setdefault(match[1], []).append(value.value)
        for corner, samples in by_corner.items():
            worst = limits[row].worst(samples)
            lines.append(f"{row} at {corner}: least {worst * 1e3:.2f} mV over {len(samples)} samples")
    for row in SPREAD_ROWS:
        for value in of_row(values, row):
            match = SPREAD_WHERE.match(value.where)
            if not match:
                raise RowsError(f"row {row}: unparsed place {value.where!r}")
            lines.append(f"{row} at {match[1]}: sigma/mean {value.value:.3f} over {match[2]} samples, "
                         f"so the headroom is {1 / value.value:.2f} sigma")
    return lines


def stretch_lines(values):
    """List the stretch rows' values where they ran."""
    lines = []
    for row, factor, unit in STRETCH_ROWS:
        for value in of_row(values, row):
            lines.append(f"{row:18} {value.where:40} {value.value * factor:8.2f} {unit}")
    return lines


def parse_at(where):
    """Split a place such as 'tt_27 iref=10n self_bias=1' into the corner and its settings."""
    match = AT_WHERE.match(where)
    if not match:
        raise RowsError(f"unparsed place {where!r}")
    settings = dict(item.split("=", 1) for item in match[2].split())
    return match[1], settings


def current(text):
    """Read a current written as 10n into amperes."""
    match = re.fullmatch(r"([0-9.]+)n", text)
    if not match:
        raise RowsError(f"unparsed current {text!r}")
    return float(match[1]) * 1e-9


def lowest_iref(values, limits):
    """Give, for each corner, the lowest reference current of the grid at which every low-Iref row holds."""
    held = {}
    for group in LOW_IREF_GROUPS:
        for figure in LOW_IREF_FIGURES:
            row = f"{figure}_low_iref_{group}"
            for value in of_row(values, row):
                corner, settings = parse_at(value.where)
                key = (corner, current(settings["iref"]))
                held[key] = held.get(key, True) and limits[row].holds(value.value)
    corners = sorted({corner for corner, _ in held}, key=[corner.name for corner in CI_CORNERS].index)
    lines = []
    for corner in corners:
        currents = sorted(iref for name, iref in held if name == corner)
        lowest = lowest_holding(currents, lambda iref: held[(corner, iref)])
        text = f"{lowest * 1e9:g} nA" if lowest else "none of the grid"
        lines.append(f"{corner:8} grid {', '.join(f'{iref * 1e9:g}' for iref in currents)} nA: lowest holding {text}")
    return lines


def lowest_holding(currents, holds):
    """Walk down the grid from its highest current and return the last that holds before the first that fails."""
    lowest = None
    for iref in sorted(currents, reverse=True):
        if not holds(iref):
            break
        lowest = iref
    return lowest


def supply_table(values, limits, table_rows, setting, choices, layout, allow_missing=False):
    """Tabulate rows at each corner, supply and choice of a second setting, with the worst and where.

    setting names the second setting and its words in messages, choices pairs its values with their
    labels, and layout gives the row name's width, the second column's heading and the label's format.
    With allow_missing, a run that gave no value shows as n/a, for the earlier circuit's record.
    """
    name, noun, short = setting
    width, heading, label_format = layout
    names = [corner.name for corner in CI_CORNERS]
    lines = [f"{'row':{width}} {'unit':5} {'VDDX':>5} {heading:{label_format}} " + " ".join(f"{item:>7}" for item in names)
             + f" {'worst':>7}  at"]
    for row, factor, unit in table_rows:
        found = {}
        for value in of_row(values, row):
            corner, settings = parse_at(value.where)
            if set(settings) != {"vddx", name}:
                raise RowsError(f"row {row}: place {value.where!r} is not a corner, VDDX and {noun}")
            found[(corner, settings["vddx"], settings[name])] = value.value
        for vddx in BIASGEN_SUPPLIES:
            for choice, label in choices:
                keys = [(item, vddx, choice) for item in names]
                missing = [key[0] for key in keys if key not in found]
                if missing and not allow_missing:
                    raise RowsError(f"row {row} has no value at VDDX {vddx} V, {short} {choice}, at {', '.join(missing)}")
                present = [key for key in keys if key in found]
                if not present:
                    raise RowsError(f"row {row} has no value at all at VDDX {vddx} V, {short} {choice}")
                worst_key = min(present, key=lambda key: limits[row].slack(found[key]))
                lines.append(
                    f"{row:{width}} {unit:5} {vddx:>5} {label:{label_format}} "
                    + " ".join(f"{found[key] * factor:7.2f}" if key in found else f"{'n/a':>7}" for key in keys)
                    + f" {found[worst_key] * factor:7.2f}  {worst_key[0]}"
                )
    return lines


def biasgen_table(values, limits):
    """Tabulate each BIASGEN row at each corner, supply and load, with the worst and where."""
    loads = [(load, "rated" if load == "1" else "none") for load in BIASGEN_LOADS]
    return supply_table(values, limits, BIASGEN_ROWS, ("load", "load", "load"), loads, (24, "load", ">5"))


def steps_table(values, limits, allow_missing=False):
    """Tabulate each step row at each corner, supply and pair of steps, with the worst and where.

    With allow_missing, a run that gave no value shows as n/a, for the earlier circuit's record.
    """
    return supply_table(values, limits, STEP_ROWS, ("pair", "pair of steps", "pair"), STEP_PAIRS, (30, "steps", "11"),
                        allow_missing)


STEPS_LEGEND = (
    "Steps (benches/biasgen/steps.sp): each from steady state and back again 100 us later, on the rated load",
    "driven through INV_1 drivers, at each corner and VDDX; the VDDX move goes to the other end of 1.08 V",
    "to 1.32 V in 1 us. Each figure is the worse of the step and its reverse.",
    "Overshoot and undershoot: VDD's excursion over its value before the step (at most 10%).",
    "Quiet margin: the least sum-line margin of a quiet MAJ3_1 with one and with two inputs high (above 0).",
    "Low-output rise and VGG disturbance: over the corner's rise_limit and kick_limit (at most 1).",
)


def steps_before_text(values, limits, source):
    """Tabulate the step rows of BIASGEN's earlier single-loop circuit, the cases the redesign must pass."""
    lines = [
        f"Written by {COMMAND} --before from {source}, which signoff sim wrote on the single-loop",
        "schematic of commit 6607361 (blocks/biasgen/BIASGEN.cdl there), with the rated load's gates extracted.",
        "",
        *STEPS_LEGEND,
        "n/a: ngspice stopped that run with a timestep too small, so it gave no figure.",
        "",
        *steps_table(values, limits, allow_missing=True),
    ]
    return "\n".join(lines) + "\n"


def lowest_supply_lines(values, limits):
    """Give the lowest VDDX that regulates at each corner, with no rail load and with the rated load."""
    names = [corner.name for corner in CI_CORNERS]
    found = {}
    for value in of_row(values, LOWEST_SUPPLY_ROW):
        corner, settings = parse_at(value.where)
        if set(settings) != {"load"}:
            raise RowsError(f"row {LOWEST_SUPPLY_ROW}: place {value.where!r} is not a corner and load")
        found[(corner, settings["load"])] = value.value
    lines = [f"{'load':6} " + " ".join(f"{name:>7}" for name in names) + f" {'worst':>7}  at"]
    for load in BIASGEN_LOADS:
        keys = [(name, load) for name in names]
        missing = [key[0] for key in keys if key not in found]
        if missing:
            raise RowsError(f"row {LOWEST_SUPPLY_ROW} has no value with load {load} at {', '.join(missing)}")
        worst_key = min(keys, key=lambda key: limits[LOWEST_SUPPLY_ROW].slack(found[key]))
        lines.append(f"{'rated' if load == '1' else 'none':6} " + " ".join(f"{found[key]:7.3f}" for key in keys)
                     + f" {found[worst_key]:7.3f}  {worst_key[0]}")
    return lines


def hot_lines(values):
    """List BIASGEN's rows at 150 C, each at every supply and load, from the extended configuration's run."""
    lines = [f"{'row':24} {'unit':5} {'VDDX':>5} {'load':>5} " + " ".join(f"{name:>7}" for name in HOT_CORNERS)]
    for row, factor, unit in BIASGEN_ROWS:
        found = {}
        for value in of_row(values, f"{row}_150"):
            corner, settings = parse_at(value.where)
            found[(corner, settings.get("vddx"), settings.get("load"))] = value.value
        for vddx in BIASGEN_SUPPLIES:
            for load in BIASGEN_LOADS:
                keys = [(name, vddx, load) for name in HOT_CORNERS]
                missing = [key[0] for key in keys if key not in found]
                if missing:
                    raise RowsError(f"row {row}_150 has no value at VDDX {vddx} V, load {load}, at {', '.join(missing)}")
                lines.append(f"{row:24} {unit:5} {vddx:>5} {'rated' if load == '1' else 'none':>5} "
                             + " ".join(f"{found[key] * factor:7.2f}" for key in keys))
    lowest = {}
    for value in of_row(values, f"{LOWEST_SUPPLY_ROW}_150"):
        corner, settings = parse_at(value.where)
        lowest[(corner, settings.get("load"))] = value.value
    for load in BIASGEN_LOADS:
        keys = [(name, load) for name in HOT_CORNERS]
        missing = [key[0] for key in keys if key not in lowest]
        if missing:
            raise RowsError(f"row {LOWEST_SUPPLY_ROW}_150 has no value with load {load} at {', '.join(missing)}")
        lines.append(f"{LOWEST_SUPPLY_ROW:24} {'V':5} {'':>5} {'rated' if load == '1' else 'none':>5} "
                     + " ".join(f"{lowest[key]:7.3f}" for key in keys))
    return lines


def biasgen_text(values, limits, source, hot=None, hot_source=None):
    lines = [
        f"Written by {COMMAND} from {source}, which signoff run signoff/biasgen.toml wrote.",
        "",
        "BIASGEN's rows on its schematic, with the rated load's gates extracted (benches/biasgen/regulation.sp).",
        "target_bias rows: the output less the corner's target, over the corner's limit (at most 1 either way).",
        "i0_tracking: the unit pMOS probe's current over Iref, less 1, in percent.",
        "",
        *biasgen_table(values, limits),
        "",
        "Lowest VDDX in V from which up to 1.32 V the probe carries Iref within 5% (benches/biasgen/dropout.sp):",
        *lowest_supply_lines(values, limits),
        "",
        *STEPS_LEGEND,
        "",
        *steps_table(values, limits),
    ]
    if hot is not None:
        lines += [
            "",
            f"At 150 C, reported and not gating, from {hot_source}, which signoff run signoff/extended.toml wrote,",
            "each against the corner's own targets in signoff/extended_corners.toml:",
            *hot_lines(hot),
        ]
    return "\n".join(lines) + "\n"


def table_text(values, limits, source):
    lines = [
        f"Written by {COMMAND} from {source}, which signoff run signoff/central.toml wrote.",
        "",
        "MAJ3_1 rows on the extracted cell with the corners' ideal bias (benches/maj3/maj3_dc.sp).",
        "threshold_ratio rows: natural log of the threshold-current factor at which a decision turns.",
        "",
        *corner_table(values, limits),
        "",
        "Mismatch, 30 fixed-seed samples:",
        *sample_lines(values, limits),
        "",
        "Stretch rows, with the bias solved in the bench from Iref at the run's temperature:",
        *stretch_lines(values),
        "",
        "Lowest Iref of the grid at which the margin, VGG floor and replica headroom rows all hold:",
        *lowest_iref(values, limits),
    ]
    return "\n".join(lines) + "\n"


def fa1_text(values, limits, source):
    lines = [
        f"Written by {COMMAND} from {source}, which signoff run signoff/central.toml wrote.",
        "",
        "FA_1 rows on the extracted cell with the corners' ideal bias (benches/fa1/fa1_dc.sp), each the least",
        "over the adder's three majority gates. The threshold current is read from a MAJ3_1 beside the adder.",
        "threshold_ratio rows: natural log of the threshold-current factor at which a decision turns.",
        "",
        *corner_table(values, limits, [(row, factor, unit) for row, _, factor, unit, _ in FA1_ROWS]),
        "",
        "FA_1's rows less MAJ3_1's rows of the same figure, from the same run:",
        *difference_table(values),
    ]
    found = disagreements(values)
    lines += ["", *found] if found else ["", "Every difference lies within its allowance."]
    return "\n".join(lines) + "\n"


def main(arguments=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description=__doc__)
    parser.add_argument("--values", type=Path, default=VALUES_FILE)
    parser.add_argument("--limits", type=Path, default=LIMITS_FILE)
    parser.add_argument("--out", type=Path, default=TABLE_FILE)
    parser.add_argument("--fa1-out", type=Path, default=FA1_FILE)
    parser.add_argument("--biasgen-values", type=Path, default=BIASGEN_VALUES_FILE)
    parser.add_argument("--biasgen-limits", type=Path, default=BIASGEN_LIMITS_FILE)
    parser.add_argument("--biasgen-out", type=Path, default=BIASGEN_FILE)
    parser.add_argument("--extended-values", type=Path, default=EXTENDED_VALUES_FILE)
    parser.add_argument("--before", type=Path, metavar="FOLDER",
                        help="tabulate only the step rows of the earlier circuit's runs, one folder each under FOLDER, "
                             "into doc/biasgen_steps_before.txt")
    options = parser.parse_args(arguments)

    # Tabulate the earlier circuit's steps alone
    if options.before:
        try:
            values = read_step_runs(options.before)
            text = steps_before_text(values, read_limits(options.biasgen_limits), shown(options.before))
        except RowsError as error:
            print(f"rows: error: {error}", file=sys.stderr)
            return 1
        BEFORE_FILE.write_text(text)
        write_values(values, BEFORE_VALUES_FILE)
        print(f"wrote {shown(BEFORE_VALUES_FILE)}")
        print(text, end="")
        print(f"wrote {shown(BEFORE_FILE)}")
        return 0

    try:
        values, limits = read_values(options.values), read_limits(options.limits)
        biasgen_values, biasgen_limits = read_values(options.biasgen_values), read_limits(options.biasgen_limits)
        hot = read_values(options.extended_values)
        texts = {
            options.out: table_text(values, limits, shown(options.values)),
            options.fa1_out: fa1_text(values, limits, shown(options.values)),
            options.biasgen_out: biasgen_text(biasgen_values, biasgen_limits, shown(options.biasgen_values), hot,
                                              shown(options.extended_values)),
        }
    except RowsError as error:
        print(f"rows: error: {error}", file=sys.stderr)
        return 1
    for path, text in texts.items():
        path.write_text(text)
        print(text, end="")
        print(f"wrote {shown(path)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
