"""BIASGEN's driven load checks."""

from dataclasses import dataclass
from pathlib import Path

from censusgate import corners
from censusgate.corners import BenchError

ROOT = corners.ROOT
LIBRARY = ROOT / "benches" / "biasgen" / "driven_load.lib"
STEPS = ROOT / "benches" / "biasgen" / "steps.sp"
SUBCIRCUIT = "DRIVEN_LOAD"

# Hold the model to 0.1 mV on VDD, 10 uV on VGG and 5% on VDD's greatest excursion after the step. Its
# copies see the real nets' voltages, so it differs from explicit gates only by the solver's rounding,
# while a model of 4 or 16 gates in place of 8 misses each limit by four times or more.
VDD_DIFFERENCE_LIMIT = 0.1e-3
VGG_DIFFERENCE_LIMIT = 10e-6
EXCURSION_LIMIT = 0.05

SIDES = ("model", "explicit")
MODEL_FIGURES = ("vdd_difference", "vgg_difference") + tuple(
    f"vdd_{name}_{side}" for side in SIDES for name in ("start", "high", "low")
)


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


def greatest_excursion(start, high, low):
    """Return the signed excursion from start to high or to low, whichever is the greater."""
    rise, fall = high - start, low - start
    return rise if abs(rise) >= abs(fall) else fall


@dataclass(frozen=True)
class Comparison:
    """DRIVEN_LOAD against explicit gates, each side on its own BIASGEN."""
    vdd_difference: float
    vgg_difference: float
    model_excursion: float
    explicit_excursion: float

    @property
    def excursion_share(self):
        return abs(self.model_excursion / self.explicit_excursion - 1)


def read_comparison(folder):
    """Read the comparison's run folder, refusing a run in which the explicit side saw no step."""
    values = corners.read_values(folder, MODEL_FIGURES)
    excursions = {side: greatest_excursion(*(values[f"vdd_{name}_{side}"] for name in ("start", "high", "low")))
                  for side in SIDES}
    if excursions["explicit"] == 0:
        raise BenchError(f"{folder}: the explicit side's VDD did not move after the step")
    return Comparison(values["vdd_difference"], values["vgg_difference"], excursions["model"], excursions["explicit"])


def comparison_misses(comparison):
    """List each figure of a comparison that is past its limit."""
    misses = []
    if comparison.vdd_difference > VDD_DIFFERENCE_LIMIT:
        misses.append(f"VDD differs by {comparison.vdd_difference * 1e6:.1f} uV, "
                      f"above {VDD_DIFFERENCE_LIMIT * 1e6:.0f} uV")
    if comparison.vgg_difference > VGG_DIFFERENCE_LIMIT:
        misses.append(f"VGG differs by {comparison.vgg_difference * 1e6:.2f} uV, "
                      f"above {VGG_DIFFERENCE_LIMIT * 1e6:.0f} uV")
    if comparison.excursion_share > EXCURSION_LIMIT:
        misses.append(f"VDD's greatest excursion is {comparison.model_excursion * 1e3:+.4f} mV against "
                      f"{comparison.explicit_excursion * 1e3:+.4f} mV, {comparison.excursion_share:.1%} apart, "
                      f"above {EXCURSION_LIMIT:.0%}")
    return misses
