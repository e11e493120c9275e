"""Bench runs of the characteriser."""

import statistics
from dataclasses import dataclass
from pathlib import Path

from censusgate.char.cells import SUPPLIES
from censusgate.corners import BenchError, fill, read_values, run_deck

ROOT = Path(__file__).resolve().parents[2]
ARC_TEMPLATE = ROOT / "benches" / "char" / "arc.sp"
LEAKAGE_TEMPLATE = ROOT / "benches" / "char" / "leakage.sp"

# Time every edge by these shares of the rail-to-rail swing, which the Liberty files state
SLEW_LOWER = 0.2
MIDDLE = 0.5
SLEW_UPPER = 0.8

# Take an output as settled within this share of the swing from its rail
SETTLED_SHARE = 0.05

# Take the internal nodes as settled where the supply current at the end of a transient is back within this
# share of the current at its start, or within the floor for the inverters' picoamperes of leakage
CURRENT_SHARE = 0.01
CURRENT_FLOOR = 1e-12

# Hold each input edge to the asked slew within this share
SLEW_SHARE = 1e-3

EDGES = ("rise", "fall")
SOURCES = ("vvdd", "vvgg", "vinput")
CROSSINGS = tuple(
    f"{node}_{edge}_{level}"
    for node in ("input", "output") for edge in EDGES for level in ("lower", "middle", "upper")
)
LEVELS = ("output_start", "output_between", "output_end")
SOURCE_FIGURES = tuple(
    f"{source}_{figure}"
    for source in SOURCES
    for figure in ("current_start", "current_between", "current_end", "charge_first", "charge_second")
)
TIMES = ("first_start", "second_start", "stop_time")
ARC_FIGURES = CROSSINGS + LEVELS + SOURCE_FIGURES + TIMES


@dataclass(frozen=True)
class Bias:
    """A corner's process, temperature and voltages, from signoff/corners.toml."""
    name: str
    process: str
    temperature: float
    vdd: float
    vgg: float
    vbb: float


def corner_bias(entry):
    """Read one [[corner]] entry of signoff/corners.toml."""
    try:
        params = entry["params"]
        return Bias(
            name=entry["name"], process=entry["process"], temperature=float(entry["temp"]), vdd=float(entry["vdd"]),
            vgg=float(params["vgg"]), vbb=float(params["vbb"]),
        )
    except (KeyError, TypeError, ValueError) as error:
        raise BenchError(f"corner entry {entry!r}: missing or unreadable {error}") from None


@dataclass(frozen=True)
class Point:
    slew: float
    load: float


@dataclass(frozen=True)
class Transient:
    """One point of one side state: the input rises, then falls. Keys are the output's edges, but for charge."""
    point: Point
    delay: dict
    transition: dict
    energy: dict
    charge: dict


def corner_values(bias, cell):
    """Give the corner's models, rails and the cell's netlist as template values."""
    return {
        "process": bias.process,
        "temperature": number(bias.temperature),
        "netlist": cell.netlist,
        "vdd": number(bias.vdd),
        "vgg": number(bias.vgg),
        "vbb": number(bias.vbb),
    }


def number(value):
    """Write a value for a deck with nine significant digits."""
    return f"{value:.9g}"


def arc_deck(cell, bias, arc, side, points, settle):
    """Fill the arc bench for one input of a cell in one side state, over a list of points."""
    nodes = {arc.related: "input", arc.output: "output"}
    nodes.update({port: port.lower() for port in SUPPLIES if port != "VSS"} | {"VSS": "0"})
    sources = []

    # Leave the cell's other outputs unloaded, as signoff's arcs check tries them before it fails a table
    for pin in cell.outputs:
        if pin != arc.output:
            nodes[pin] = f"other_{pin.lower()}"
    for pin, level in side.items():
        nodes[pin] = f"side_{pin.lower()}"
        sources.append(f"Vside_{pin.lower()} side_{pin.lower()} 0 {number(bias.vdd * level)}")
    unknown = [port for port in cell.ports if port not in nodes]
    if unknown:
        raise BenchError(f"{cell.name}: ports {', '.join(unknown)} have no node in the arc bench")
    return fill(ARC_TEMPLATE, {
        **corner_values(bias, cell),
        "side_sources": "\n".join(sources),
        "ports": " ".join(nodes[port] for port in cell.ports) + f" {cell.name}",
        "high": number(bias.vdd),
        "lower": number(bias.vdd * SLEW_LOWER),
        "middle": number(bias.vdd * MIDDLE),
        "upper": number(bias.vdd * SLEW_UPPER),
        "settle": number(settle),
        "slews": " ".join(number(point.slew) for point in points),
        "loads": " ".join(number(point.load) for point in points),
        "points": " ".join(str(index) for index in range(len(points))),
        "slew_span": number(SLEW_UPPER - SLEW_LOWER),
        "figures": " ".join(ARC_FIGURES),
    })


def arc_names(points):
    return [f"{figure}_{index}" for index in range(len(points)) for figure in ARC_FIGURES]


def within(value, start, end):
    return start < value < end


def read_transient(values, arc, point, bias, where):
    """Turn one transient's figures into delays, transitions, energies and input charges, refusing doubtful runs."""
    first, second, stop = (values[name] for name in TIMES)
    windows = {"first": (first, second), "second": (second, stop)}
    swing = bias.vdd

    # Check that each input edge lies in its window with the asked slew
    input_edges = {"rise": "first", "fall": "second"}
    for edge, window in input_edges.items():
        if not within(values[f"input_{edge}_middle"], *windows[window]):
            raise BenchError(f"{where}: input {edge} at {values[f'input_{edge}_middle']:.6e} s lies outside its edge")
        slew = abs(values[f"input_{edge}_upper"] - values[f"input_{edge}_lower"])
        if abs(slew / point.slew - 1) > SLEW_SHARE:
            raise BenchError(f"{where}: input {edge} slew {slew:.6e} s, asked {point.slew:.6e} s")

    # Pair each output edge with the input edge that makes it
    output_edges = {"rise": "first", "fall": "second"} if arc.positive else {"rise": "second", "fall": "first"}
    causes = {output: next(edge for edge, window in input_edges.items() if window == output_edges[output])
              for output in EDGES}
    for edge, window in output_edges.items():
        for level in ("lower", "middle", "upper"):
            crossing = values[f"output_{edge}_{level}"]
            if not within(crossing, *windows[window]):
                raise BenchError(f"{where}: output {edge} crosses {level} at {crossing:.6e} s, outside its edge")

    # Check that the output settled at its rails between and after the edges
    start_level = 0.0 if arc.positive else swing
    for name, wanted in (("output_start", start_level), ("output_between", swing - start_level),
                         ("output_end", start_level)):
        if abs(values[name] - wanted) > SETTLED_SHARE * swing:
            raise BenchError(f"{where}: {name} = {values[name]:.6e} V, not settled at {wanted:.6e} V")

    # Check that the cell came back to its starting state, by its supply current
    start_current, end_current = values["vvdd_current_start"], values["vvdd_current_end"]
    if abs(end_current - start_current) > CURRENT_SHARE * abs(start_current) + CURRENT_FLOOR:
        raise BenchError(
            f"{where}: supply current {end_current:.6e} A at the end, {start_current:.6e} A at the start; "
            "the inner nodes did not settle"
        )

    # Take each edge's charge from each source, less the current where that edge ends
    def delivered(source, window):
        start, end = windows[window]
        closing = "current_between" if window == "first" else "current_end"
        return -(values[f"{source}_charge_{window}"] - values[f"{source}_{closing}"] * (end - start))

    energy = {edge: bias.vdd * delivered("vvdd", window) + bias.vgg * delivered("vvgg", window)
              for edge, window in output_edges.items()}
    return Transient(
        point=point,
        delay={edge: values[f"output_{edge}_middle"] - values[f"input_{causes[edge]}_middle"] for edge in EDGES},
        transition={
            "rise": values["output_rise_upper"] - values["output_rise_lower"],
            "fall": values["output_fall_lower"] - values["output_fall_upper"],
        },
        energy=energy,
        charge={edge: delivered("vinput", window) for edge, window in input_edges.items()},
    )


def read_arc(folder, arc, points, bias):
    """Read an arc bench's output into one transient for each point."""
    values = read_values(folder, arc_names(points))
    transients = []
    for index, point in enumerate(points):
        named = {figure: values[f"{figure}_{index}"] for figure in ARC_FIGURES}
        where = f"{folder}: point {index} (slew {point.slew:.4g} s, load {point.load:.4g} F)"
        transients.append(read_transient(named, arc, point, bias, where))
    return transients


def run_arc(cell, bias, arc, side, points, settle, folder):
    """Run the arc bench for one input of a cell in one side state."""
    deck = arc_deck(cell, bias, arc, side, points, settle)
    run_deck(deck, folder, arc_names(points))
    return read_arc(folder, arc, points, bias)


def checked_delay(value, where):
    """Refuse a delay that is not positive, since Liberty and Verilog specify delays cannot be negative."""
    if not value > 0:
        raise BenchError(f"{where}: delay {value:.6e} s is not positive; keep the grid where delays are positive")
    return value


def slowest(values):
    """Return the slowest of the side states' values."""
    return max(values)


@dataclass(frozen=True)
class ArcTables:
    """An arc's tables over slews (rows) by loads (columns), and its input's capacitance."""
    slews: tuple
    loads: tuple
    delay: dict
    transition: dict
    energy: dict
    capacitance: dict


def arc_tables(cell, arc, slews, loads, sides, bias):
    """Combine the side states' transients: the slowest delay and transition, the mean energy and capacitance.

    sides holds one list of transients for each side state, in the order of the grid's points, slews outermost.
    """
    count = len(slews) * len(loads)
    if any(len(transients) != count for transients in sides):
        raise BenchError(f"{cell.name} {arc.related}: expected {count} points in every side state")

    def grid(figure):
        return tuple(tuple(figure(row * len(loads) + column) for column in range(len(loads))) for row in range(len(slews)))

    def delay(edge, index):
        point = sides[0][index].point
        where = f"{cell.name} {arc.related} to {arc.output} {edge}, slew {point.slew:.4g} s, load {point.load:.4g} F"
        return slowest([checked_delay(transients[index].delay[edge], where) for transients in sides])

    def transition(edge, index):
        values = [transients[index].transition[edge] for transients in sides]
        if not all(value > 0 for value in values):
            raise BenchError(f"{cell.name} {arc.related}: {edge} transition {min(values):.6e} s is not positive")
        return slowest(values)

    # Leave the load's own C V2 out of the output's rising edge, which draws it from VDD
    def energy(edge, index):
        load_energy = sides[0][index].point.load * bias.vdd ** 2 if edge == "rise" else 0.0
        return statistics.fmean(transients[index].energy[edge] for transients in sides) - load_energy

    # Take the input's charge over swing at the first point, the fastest edge into the lightest load
    capacitance = {edge: statistics.fmean(abs(transients[0].charge[edge]) for transients in sides) / bias.vdd
                   for edge in EDGES}
    return ArcTables(
        slews=tuple(slews),
        loads=tuple(loads),
        delay={edge: grid(lambda index, edge=edge: delay(edge, index)) for edge in EDGES},
        transition={edge: grid(lambda index, edge=edge: transition(edge, index)) for edge in EDGES},
        energy={edge: grid(lambda index, edge=edge: energy(edge, index)) for edge in EDGES},
        capacitance=capacitance,
    )


def leakage_deck(cell, bias):
    """Fill the leakage bench with one copy of the cell for each input state."""
    states, figures = [], []
    for index, levels in enumerate(cell.states()):
        nodes = {port: f"{port.lower()}_{index}" for port in cell.ports}
        nodes["VSS"] = "0"
        states.append(f"* State {index}: " + (" ".join(f"{pin}={level}" for pin, level in levels.items()) or "no input"))
        sources = [port for port in cell.ports if port in SUPPLIES and port != "VSS"] + list(cell.inputs)
        for port in sources:
            level = "{" + SUPPLIES[port] + "_level}" if port in SUPPLIES else ("{vdd_level}" if levels[port] else "0")
            states.append(f"V{nodes[port]} {nodes[port]} 0 {level}")
        states.append(f"X{index} {' '.join(nodes[port] for port in cell.ports)} {cell.name}")
        power = " + ".join(f"v({nodes[port]}) * i(V{nodes[port]})" for port in sources)
        figures += [f"let power_{index} = -({power})", f"print power_{index}"]
        for output in cell.outputs:
            figures += [f"let level_{index}_{output.lower()} = v({nodes[output]})", f"print level_{index}_{output.lower()}"]
    return fill(LEAKAGE_TEMPLATE, {
        **corner_values(bias, cell),
        "states": "\n".join(states),
        "figures": "\n".join(figures),
    })


def leakage_names(cell):
    return [name for index in range(len(cell.states()))
            for name in [f"power_{index}"] + [f"level_{index}_{output.lower()}" for output in cell.outputs]]


def read_leakage(folder, cell, bias):
    """Read each input state's static power, refusing an output away from its function's rail."""
    values = read_values(folder, leakage_names(cell))
    powers = []
    for index, levels in enumerate(cell.states()):
        for output in cell.outputs:
            wanted = bias.vdd * cell.level(output, levels)
            found = values[f"level_{index}_{output.lower()}"]
            if abs(found - wanted) > SETTLED_SHARE * bias.vdd:
                raise BenchError(f"{folder}: {output} = {found:.6e} V in state {levels}, expected {wanted:.6e} V")
        power = values[f"power_{index}"]
        if not power > 0:
            raise BenchError(f"{folder}: static power {power:.6e} W in state {levels} is not positive")
        powers.append(power)
    return tuple(powers)


def run_leakage(cell, bias, folder):
    """Run the leakage bench of one cell at one corner."""
    run_deck(leakage_deck(cell, bias), folder, leakage_names(cell))
    return read_leakage(folder, cell, bias)
