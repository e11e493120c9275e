"""BIASGEN's driven load checks."""

from pathlib import Path

from censusgate import corners
from censusgate.corners import BenchError

ROOT = corners.ROOT
LIBRARY = ROOT / "benches" / "biasgen" / "driven_load.lib"
STEPS = ROOT / "benches" / "biasgen" / "steps.sp"
SUBCIRCUIT = "DRIVEN_LOAD"


def subcircuit_text(path):
    """Return the DRIVEN_LOAD subcircuit of a file, from its .subckt line to its .ends line."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: missing")
    lines = path.read_text().splitlines()

    # Find the one opening line
    starts = [number for number, line in enumerate(lines)
              if [field.lower() for field in line.split()[:2]] == [".subckt", SUBCIRCUIT.lower()]]
    if not starts:
        raise BenchError(f"{path}: no {SUBCIRCUIT} subcircuit")
    if len(starts) > 1:
        raise BenchError(f"{path}: {len(starts)} {SUBCIRCUIT} subcircuits")

    # Take every line up to its .ends, refusing a copy cut short by another section
    start = starts[0]
    for number in range(start + 1, len(lines)):
        keyword = lines[number].split()[0].lower() if lines[number].split() else ""
        if keyword == ".ends":
            return "\n".join(lines[start:number + 1]) + "\n"
        if keyword in (".subckt", ".end", ".control"):
            break
    raise BenchError(f"{path}:{start + 1}: {SUBCIRCUIT} has no .ends")


def check_copy(path, library=LIBRARY):
    """Refuse a deck whose DRIVEN_LOAD differs from the library's, naming the first line that differs.

    Both copies end at their first .ends, so two unequal copies always differ in a line that both have.
    """
    copy = subcircuit_text(path).splitlines()
    original = subcircuit_text(library).splitlines()
    for number, (line, expected) in enumerate(zip(copy, original), start=1):
        if line != expected:
            raise BenchError(f"{path}: line {number} of its {SUBCIRCUIT} is {line!r}, "
                             f"not {expected!r} as in {Path(library).name}")
