# Spec figures of two runs

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from censusgate import rows

COMMAND = "python -m censusgate.same_figures"

# Let a figure move by 0.1% of its value, or by its unit's floor where that is more.
# A figure with no unit is a share of a millivolt limit, a current over Iref less 1, or the log of a
# current ratio, so 0.001 of it is at most 0.1% of a current, or 5 uV at the limits of 2.2 to 4.5 mV.
RELATIVE = 0.001
FLOORS = {"V": 1e-4, "": 1e-3}


class FiguresError(RuntimeError):
    """A values file that cannot be read, or two runs that do not hold the same places."""


@dataclass(frozen=True)
class Figure:
    row: str
    where: str
    unit: str
    before: float
    after: float

    @property
    def moved(self):
        return self.after - self.before

    @property
    def allowed(self):
        return max(RELATIVE * abs(self.before), FLOORS[self.unit])

    @property
    def share(self):
        """Return the share of its allowance that the figure used."""
        return abs(self.moved) / self.allowed

    @property
    def holds(self):
        return abs(self.moved) <= self.allowed


def read(path):
    """Return {(row, where): (value, unit)} of a values file that signoff wrote, refusing anything garbled."""
    try:
        values = rows.read_values(path)
    except rows.RowsError as error:
        raise FiguresError(str(error)) from None
    found = {}
    for number, value in enumerate(values, start=2):
        if value.unit not in FLOORS:
            raise FiguresError(f"{path}:{number}: unit {value.unit!r} has no floor; known units are {sorted(FLOORS)}")
        if (value.row, value.where) in found:
            raise FiguresError(f"{path}:{number}: {value.row} at {value.where} is given twice")
        found[(value.row, value.where)] = (value.value, value.unit)
    if not found:
        raise FiguresError(f"{path}: no figure")
    return found


def pair(before, after):
    """Return a Figure for each row and place, refusing a place that one run lacks or a unit that differs."""
    lost = sorted(set(before) - set(after))
    if lost:
        raise FiguresError(f"{len(lost)} figures are missing after, first {lost[0][0]} at {lost[0][1]}")
    added = sorted(set(after) - set(before))
    if added:
        raise FiguresError(f"{len(added)} figures are new after, first {added[0][0]} at {added[0][1]}")
    figures = []
    for key in sorted(before):
        (old, unit), (new, new_unit) = before[key], after[key]
        if unit != new_unit:
            raise FiguresError(f"{key[0]} at {key[1]} is in {unit!r} before and {new_unit!r} after")
        figures.append(Figure(key[0], key[1], unit, old, new))
    return figures


def worst(figures):
    """Return the figure that used the greatest share of its allowance."""
    if not figures:
        raise FiguresError("no figure to take a worst of")
    return max(figures, key=lambda figure: figure.share)


def row_lines(figures):
    """Return a line for each row with its places and its worst move against the allowance there."""
    rows = {}
    for figure in figures:
        rows.setdefault(figure.row, []).append(figure)
    lines = [f"{'row':34} {'places':>6} {'largest move':>14} {'allowed there':>14}  where"]
    for row, found in rows.items():
        largest = worst(found)
        unit = f" {largest.unit}" if largest.unit else ""
        lines.append(f"{row:34} {len(found):6d} {largest.moved:+14.3e} {largest.allowed:14.3e}  {largest.where}{unit}")
    return lines


def figure_lines(figures):
    """Return a line for each figure."""
    lines = [f"{'row':34} {'where':34} {'before':>16} {'after':>16} {'moved':>11}"]
    for figure in figures:
        lines.append(f"{figure.row:34} {figure.where:34} {figure.before:16.9e} {figure.after:16.9e} {figure.moved:+11.2e}")
    return lines


def main(arguments=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Compare the spec figures of two runs.")
    parser.add_argument("before", type=Path)
    parser.add_argument("after", type=Path)
    parser.add_argument("--all", action="store_true", help="print every figure as well as each row's worst")
    options = parser.parse_args(arguments)

    # Pair the two runs' figures
    try:
        figures = pair(read(options.before), read(options.after))
    except FiguresError as error:
        print(f"same_figures: error: {error}", file=sys.stderr)
        return 1

    # Print each row's worst move, then every figure if asked
    print(f"same_figures: {len(figures)} figures of {options.before} and {options.after}")
    print("\n".join(row_lines(figures)))
    if options.all:
        print("\n".join(figure_lines(figures)))

    # Fail on any figure that moved past its allowance
    moved = [figure for figure in figures if not figure.holds]
    if moved:
        first = worst(moved)
        print(f"same_figures: {len(moved)} figures moved past 0.1% or their unit's floor, worst {first.row} at "
              f"{first.where}: {first.before:.9g} to {first.after:.9g}", file=sys.stderr)
        return 1
    print(f"same_figures: every figure within 0.1% or its unit's floor, at most {worst(figures).share:.1%} of it")
    return 0


if __name__ == "__main__":
    sys.exit(main())
