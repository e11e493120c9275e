"""BIASGEN's driven load checks."""

from dataclasses import dataclass
from pathlib import Path

from censusgate import biasgen, corners, netlist
from censusgate.corners import BenchError

ROOT = corners.ROOT
LIBRARY = ROOT / "benches" / "biasgen" / "driven_load.lib"
STEPS = ROOT / "benches" / "biasgen" / "steps.sp"
SUBCIRCUIT = "DRIVEN_LOAD"

# Take the kit's cmim perimeter capacitance, CJSW = 40 aF per um of edge in cap_cmim's cmim_core card, in F/m
CMIM_PERIMETER_CAPACITANCE = 40e-18 / 1e-6

# Hold the model to 0.1 mV on VDD, 10 uV on VGG and 5% on VDD's greatest excursion after the step. Its
# copies see the real nets' voltages, so it differs from explicit gates only by the solver's rounding,
# while a model of 4 or 16 gates in place of 8 misses each limit by four times or more.
VDD_DIFFERENCE_LIMIT = 0.1e-3
VGG_DIFFERENCE_LIMIT = 10e-6
EXCURSION_LIMIT = 0.05

# Hold VDD's first slope to the step's current over VDD's capacitance within 10%, and require BIASGEN's
# VDDX current to move by less than 5% of the load's step in the window, so the loop has not yet answered
SLOPE_TOLERANCE = 0.10
LOOP_SHARE_LIMIT = 0.05

SIDES = ("model", "explicit")
MODEL_FIGURES = ("vdd_difference", "vgg_difference") + tuple(
    f"vdd_{name}_{side}" for side in SIDES for name in ("start", "high", "low")
)
SLOPE_FIGURES = (
    "vdd_window_start", "vdd_window_end", "load_before", "load_window", "load_settled",
    "supply_before", "supply_high", "supply_low",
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


def biasgen_top(path):
    """Read BIASGEN's schematic and return its subcircuits, refusing one without BIASGEN."""
    try:
        return netlist.read_with_top(path, "BIASGEN")
    except netlist.NetlistError as error:
        raise BenchError(str(error)) from None


def vdd_decoupling(path=biasgen.SCHEMATIC):
    """Return the capacitance in F of BIASGEN's cmim devices from VDD to VSS at cap_typ, by area and by edge."""
    capacitors = netlist.capacitors_between(biasgen_top(path)["BIASGEN"], "VDD", "VSS")
    if not capacitors:
        raise BenchError(f"{path}: no cmim from VDD to VSS")

    # Sum the areas in nm2 and the edges in nm, into m2 and m
    area = sum(item.width * item.length for item in capacitors) * 1e-18
    edge = sum(2 * (item.width + item.length) for item in capacitors) * 1e-9
    return area * biasgen.CMIM_AREA_CAPACITANCE, edge * CMIM_PERIMETER_CAPACITANCE


def bare_schematic(path=biasgen.SCHEMATIC):
    """Return BIASGEN's schematic for ngspice with a second top, BIASGEN_BARE, that lacks VDD's cmim devices."""
    subcircuits = biasgen_top(path)
    dropped = {item.name for item in netlist.capacitors_between(subcircuits["BIASGEN"], "VDD", "VSS")}

    # Copy the top's lines under the new name, leaving out the dropped devices
    text = netlist.ngspice_text(path)
    bare = []
    inside = False
    for line in text.splitlines():
        fields = line.split()
        if fields[:2] == [".SUBCKT", "BIASGEN"]:
            inside = True
            bare.append(" ".join([".SUBCKT", "BIASGEN_BARE"] + fields[2:]))
        elif inside:
            if fields[:1] == [".ENDS"]:
                inside = False
            if not fields or fields[0] not in dropped:
                bare.append(line)
    return text + "\n" + "\n".join(bare) + "\n"


@dataclass(frozen=True)
class Slope:
    """VDD's first slope after a load step, with the figures of its hand check, in V, s, A and F."""
    window: float
    vdd_start: float
    vdd_end: float
    load_before: float
    load_window: float
    load_settled: float
    supply_excursion: float
    decoupling: float
    rest: float

    @property
    def simulated(self):
        return (self.vdd_end - self.vdd_start) / self.window

    @property
    def step_current(self):
        """Return the load's step as its mean current over the window less its current before the step.

        The load's settled current after the step is less, because the gates' sum lines still charge from
        VDD in the window. This current holds the load's own capacitance too, since the load's ammeter
        carries its copies' charge gates times, so the capacitance below leaves the load out.
        """
        return self.load_window - self.load_before

    @property
    def capacitance(self):
        """Return VDD's cmim capacitance and the rest of BIASGEN's on VDD."""
        return self.decoupling + self.rest

    @property
    def hand(self):
        return -self.step_current / self.capacitance

    @property
    def loop_share(self):
        return abs(self.supply_excursion / self.step_current)


def read_slope(folder, window, gates, decoupling, rest):
    """Read the slope's run folder into a Slope, with VDD's cmim capacitance and the rest of the node's, in F.

    The deck prints the load copy's currents, which gates scales to the load's.
    """
    values = corners.read_values(folder, SLOPE_FIGURES)
    if values["load_window"] == values["load_before"]:
        raise BenchError(f"{folder}: the load's current did not step")

    return Slope(
        window=window, vdd_start=values["vdd_window_start"], vdd_end=values["vdd_window_end"],
        load_before=gates * values["load_before"], load_window=gates * values["load_window"],
        load_settled=gates * values["load_settled"],
        supply_excursion=greatest_excursion(values["supply_before"], values["supply_high"], values["supply_low"]),
        decoupling=decoupling, rest=rest,
    )


def slope_misses(slope):
    """List each figure of a slope check that is past its limit."""
    misses = []
    if abs(slope.simulated / slope.hand - 1) > SLOPE_TOLERANCE:
        misses.append(f"VDD's slope is {slope.simulated * 1e-3:.2f} mV/us against {slope.hand * 1e-3:.2f} mV/us "
                      f"by hand, {abs(slope.simulated / slope.hand - 1):.1%} apart, above {SLOPE_TOLERANCE:.0%}")
    if slope.loop_share > LOOP_SHARE_LIMIT:
        misses.append(f"BIASGEN's VDDX current moved by {slope.loop_share:.1%} of the load's step in the window, "
                      f"above {LOOP_SHARE_LIMIT:.0%}")
    return misses
