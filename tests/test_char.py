"""Tests of the Liberty characteriser."""

import math
import re
import shutil
from pathlib import Path

import pytest

from censusgate import corners
from censusgate.char import __main__ as command
from censusgate.char import benches, cells, grid, liberty, verilog
from censusgate.corners import BenchError
from censusgate.sizing import fill

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "char"
IREF = 100e-9

# Name the points of the saved INV_1 run in tests/cases/char/arc_good
SAVED_POINTS = [benches.Point(0.5e-9, 2e-15), benches.Point(0.5e-9, 20e-15)]

# Take MAJ3_1's sum-line levels and inverter threshold at tt_27 from benches/maj3/maj3_dc.sp on the extracted cell
# (signoff sim signoff/probe.toml maj3_dc --corner tt_27)
LEVEL_ONE_HIGH = 0.37428
LEVEL_TWO_HIGH = 0.04812
INVERTER_THRESHOLD = 0.18735

# Give the synthetic probes a swing of half a volt
SWING = 0.5


@pytest.fixture(scope="module")
def tt_27():
    return benches.corner_bias(corners.read_corners(corners.CORNERS_FILE)["tt_27"])


def saved_cell(name):
    """Load a cell from the saved copy of its extracted netlist and the committed LEF."""
    return cells.load_cell(name, netlist_folder=CASES, lef_folder=ROOT / "lef")


def changed_copy(tmp_path, case, change):
    """Copy a saved run and change the text of its ngspice.out."""
    folder = tmp_path / case
    shutil.copytree(CASES / case, folder)
    path = folder / "ngspice.out"
    path.write_text(change(path.read_text()))
    return folder


def with_value(name, value):
    """Replace one printed value."""
    def change(text):
        lines = [f"{name} = {value:.10e}" if line.startswith(f"{name} = ") else line for line in text.splitlines()]
        assert lines != text.splitlines()
        return "\n".join(lines) + "\n"
    return change


def printed(name):
    """Read one printed value of the saved good run."""
    for line in (CASES / "arc_good" / "ngspice.out").read_text().splitlines():
        if line.startswith(f"{name} = "):
            return float(line.split("=")[1])
    raise AssertionError(f"{name} is not in the saved run")


def transient(delay, transition=1e-9, energy=1e-15, charge=4e-15):
    """Make one synthetic transient with the same figures on both edges."""
    return benches.Transient(
        point=benches.Point(1e-9, 1e-15),
        delay={"rise": delay, "fall": delay},
        transition={"rise": transition, "fall": transition},
        energy={"rise": energy, "fall": energy},
        charge={"rise": charge, "fall": -charge},
    )


# Command

@pytest.mark.parametrize("workers", [["--workers", "3"], ["--workers=3"], ["--work", "3"]])
def test_recorded_command_leaves_out_the_workers(workers):
    arguments = ["--corners", "tt_27", *workers, "--out", "build/lib"]
    assert command.recorded_command(arguments) == "python -m censusgate.char --corners tt_27 --out build/lib"


def test_recorded_command_keeps_every_other_argument():
    arguments = ["--kit", "--corners-file", "signoff/extended_corners.toml", "--cells", "sg13g2_inv_1"]
    assert command.recorded_command(arguments) == "python -m censusgate.char " + " ".join(arguments)


def test_command_refuses_an_unknown_corner(capsys):
    assert command.main(["--corners", "tt_99", "--cells", "INV_1"]) == 1
    assert "corners not in signoff/corners.toml: tt_99" in capsys.readouterr().err


# Cells and arcs

def test_arcs_follow_the_verilog_functions():
    inverter = saved_cell("INV_1")
    assert [(arc.related, arc.output, arc.sense, arc.when) for arc in inverter.arcs] == [("A", "Y", "negative_unate", "1")]

    # Sensitise each majority input by the other two being unequal
    majority = saved_cell("MAJ3_1")
    assert [(arc.related, arc.sense) for arc in majority.arcs] == [(pin, "positive_unate") for pin in "ABC"]
    assert majority.arcs[0].sides == ((("B", 0), ("C", 1)), (("B", 1), ("C", 0)))
    assert majority.arcs[0].when == "(!B & C) | (B & !C)"
    assert cells.liberty_text(majority.function("Y")) == "(A & B) | (B & C) | (A & C)"


def test_area_comes_from_the_lef_size():
    assert saved_cell("MAJ3_1").area == pytest.approx(10.08 * 5.88)


def test_expression_reader_refuses_a_stray_token():
    with pytest.raises(BenchError, match="cannot read"):
        cells.parse_expression("A & ? B")


# Reading an arc bench's output

def test_reader_reads_good_output(tt_27):
    arc = saved_cell("INV_1").arcs[0]
    first, second = benches.read_arc(CASES / "arc_good", arc, SAVED_POINTS, tt_27)

    # Pair Y's rise with A's fall and Y's fall with A's rise, since INV_1 inverts
    assert first.delay["rise"] == pytest.approx(printed("output_rise_middle_0") - printed("input_fall_middle_0"), rel=1e-9)
    assert first.delay["fall"] == pytest.approx(printed("output_fall_middle_0") - printed("input_rise_middle_0"), rel=1e-9)
    assert first.delay["rise"] == pytest.approx(1.5385e-9, rel=1e-4)
    assert second.delay["fall"] == pytest.approx(2.41607e-9, rel=1e-4)
    rising = printed("output_rise_upper_1") - printed("output_rise_lower_1")
    assert second.transition["rise"] == pytest.approx(rising, rel=1e-9)
    assert first.charge["rise"] / tt_27.vdd == pytest.approx(4.7476e-15, rel=1e-3)


def test_reader_refuses_missing_value(tt_27):
    with pytest.raises(BenchError, match="missing value output_fall_middle_1"):
        benches.read_arc(CASES / "arc_missing_value", saved_cell("INV_1").arcs[0], SAVED_POINTS, tt_27)


def test_reader_refuses_garbled_line(tt_27):
    with pytest.raises(BenchError, match="output_rise_middle_0: unparsed value"):
        benches.read_arc(CASES / "arc_garbled_line", saved_cell("INV_1").arcs[0], SAVED_POINTS, tt_27)


def test_reader_refuses_ngspice_error(tt_27):
    with pytest.raises(BenchError, match="ngspice error: Error: measure  output_rise_lower"):
        benches.read_arc(CASES / "arc_ngspice_error", saved_cell("INV_1").arcs[0], SAVED_POINTS, tt_27)


def test_reader_refuses_missing_output(tmp_path, tt_27):
    shutil.copytree(CASES / "arc_good", tmp_path / "run")
    (tmp_path / "run" / "ngspice.out").unlink()
    with pytest.raises(BenchError, match="ngspice.out: missing"):
        benches.read_arc(tmp_path / "run", saved_cell("INV_1").arcs[0], SAVED_POINTS, tt_27)


def test_reader_refuses_an_unsettled_output(tmp_path, tt_27):
    folder = changed_copy(tmp_path, "arc_good", with_value("output_between_1", tt_27.vdd / 2))
    with pytest.raises(BenchError, match="output_between = .* not settled"):
        benches.read_arc(folder, saved_cell("INV_1").arcs[0], SAVED_POINTS, tt_27)


def test_reader_refuses_unsettled_inner_nodes(tmp_path, tt_27):
    folder = changed_copy(tmp_path, "arc_good", with_value("vvdd_current_end_0", 2 * printed("vvdd_current_start_0")))
    with pytest.raises(BenchError, match="the inner nodes did not settle"):
        benches.read_arc(folder, saved_cell("INV_1").arcs[0], SAVED_POINTS, tt_27)


def test_reader_refuses_a_crossing_outside_its_edge(tmp_path, tt_27):
    folder = changed_copy(tmp_path, "arc_good", with_value("output_rise_middle_0", printed("input_rise_middle_0")))
    with pytest.raises(BenchError, match="output rise crosses middle .* outside its edge"):
        benches.read_arc(folder, saved_cell("INV_1").arcs[0], SAVED_POINTS, tt_27)


def test_reader_refuses_a_wrong_input_slew(tmp_path, tt_27):
    folder = changed_copy(tmp_path, "arc_good", with_value("input_rise_upper_0", printed("input_rise_upper_0") + 1e-12))
    with pytest.raises(BenchError, match="input rise slew"):
        benches.read_arc(folder, saved_cell("INV_1").arcs[0], SAVED_POINTS, tt_27)


# Delays kept positive

@pytest.mark.parametrize("offset, refused", [(-1e-15, True), (1e-15, False)])
def test_delay_just_past_zero_is_refused(tmp_path, tt_27, offset, refused):
    cell = saved_cell("INV_1")
    arc = cell.arcs[0]
    folder = changed_copy(tmp_path, "arc_good", with_value("output_fall_middle_0", printed("input_rise_middle_0") + offset))
    transients = benches.read_arc(folder, arc, SAVED_POINTS, tt_27)
    slews, loads = [SAVED_POINTS[0].slew], [point.load for point in SAVED_POINTS]
    if refused:
        with pytest.raises(BenchError, match="fall, slew .* delay -1.0+e-15 s is not positive"):
            benches.arc_tables(cell, arc, slews, loads, [transients], tt_27)
    else:
        tables = benches.arc_tables(cell, arc, slews, loads, [transients], tt_27)
        assert tables.delay["fall"][0][0] == pytest.approx(1e-15, abs=1e-18)


@pytest.mark.parametrize("order", [(-1e-15, 5e-9), (5e-9, -1e-15)])
def test_a_negative_side_state_is_refused_behind_a_slower_one(tt_27, order):
    cell = saved_cell("MAJ3_1")
    sides = [[transient(delay)] for delay in order]
    with pytest.raises(BenchError, match="is not positive"):
        benches.arc_tables(cell, cell.arcs[0], [1e-9], [1e-15], sides, tt_27)


def test_checked_delay_either_side_of_zero():
    assert benches.checked_delay(1e-15, "here") == 1e-15
    for delay in (0.0, -1e-15):
        with pytest.raises(BenchError, match="here: delay .* is not positive"):
            benches.checked_delay(delay, "here")


@pytest.mark.parametrize("shares, wanted", [
    ((1.0, 0.8, 0.4), 2 ** 1.75),
    ((1.0, 0.9, 0.6), 4.0),
])
def test_slowest_slew_where_the_delay_keeps_half(shares, wanted):
    assert grid.positive_slew((1.0, 2.0, 4.0), shares) == pytest.approx(wanted)


def test_slowest_slew_refuses_a_delay_below_half_at_once():
    with pytest.raises(BenchError, match="falls below 50%"):
        grid.positive_slew((1.0, 2.0), (0.4, 0.3))


# Worst of the side states

@pytest.mark.parametrize("order", [(4e-8, 5e-8), (5e-8, 4e-8)])
def test_slowest_of_two_side_states(order):
    assert benches.slowest(list(order)) == 5e-8


@pytest.mark.parametrize("order", [((4e-8, 2e-8), (5e-8, 1e-8)), ((5e-8, 1e-8), (4e-8, 2e-8))])
def test_tables_take_the_slowest_side_state(tt_27, order):
    cell = saved_cell("MAJ3_1")
    sides = [[transient(delay, transition=transition)] for delay, transition in order]
    tables = benches.arc_tables(cell, cell.arcs[0], [1e-9], [1e-15], sides, tt_27)
    assert tables.delay["rise"] == ((5e-8,),)
    assert tables.delay["fall"] == ((5e-8,),)
    assert tables.transition["rise"] == ((2e-8,),)


# Grid

def probe(slew_where_half, capacitance, seconds_per_farad):
    """Make a synthetic probe whose delay halves at a slew, with its input capacitance and its slew per load."""
    transients = []
    for index, point in enumerate(grid.probe_points()):
        delay = 10e-9 * (1 - 0.5 * point.slew / slew_where_half) if index < len(grid.PROBE_SLEWS) else 10e-9
        found = transient(delay, transition=1e-9 + point.load * seconds_per_farad, charge=capacitance * SWING)
        transients.append(benches.Transient(point, found.delay, found.transition, found.energy, found.charge))
    return transients


def own_grid(corners):
    """Choose the grid of a cell that is the library's only cell."""
    return grid.choose_grid(corners, grid.library_slew({"cell": corners}))


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_grid_takes_the_largest_input_and_the_slowest_output(order):
    """Load up to FANOUT copies of the largest input, and end the slews at the cell's own slowest slew there."""
    probes = [probe(1e-6, 2e-15, 1e5), probe(20e-9, 3e-15, 2e5)]
    chosen = own_grid([(SWING, [probes[index] for index in order])])
    heaviest = grid.FANOUT * 3e-15
    assert chosen.loads[-1] == pytest.approx(heaviest, rel=1e-3)
    assert chosen.loads[0] == pytest.approx(heaviest / 32, rel=1e-3)
    assert chosen.slews[-1] == pytest.approx(1e-9 + heaviest * 2e5, rel=1e-3)
    assert len(chosen.points()) == grid.AXIS_POINTS ** 2


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_grid_ends_the_slews_where_any_delay_halves(order):
    probes = [probe(1e-6, 2e-15, 1e5), probe(1e-9, 2e-15, 1e5)]
    chosen = own_grid([(SWING, [probes[index] for index in order])])
    assert chosen.slews[-1] == pytest.approx(1e-9, rel=0.05)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_grid_serves_every_corner(order):
    """Share one grid over the corners: the largest input of any corner, the least halving slew of any corner."""
    corners = [(SWING, [probe(1e-6, 2e-15, 1e5)]), (2 * SWING, [probe(1e-9, 6e-15, 1e5)])]
    chosen = own_grid([corners[index] for index in order])
    assert chosen.loads[-1] == pytest.approx(grid.FANOUT * 3e-15, rel=1e-3)
    assert chosen.slews[-1] == pytest.approx(1e-9, rel=0.05)


# Grid reaching the library's slowest slew: a slow driver gives 1 + 32 = 33 ns into its 32 fF, a fast one
# 1 + 1.6 = 2.6 ns into its 16 fF

SLOW_DRIVER = [(SWING, [probe(1e-6, 4e-15, 1e6)])]
FAST_DRIVER = [(SWING, [probe(1e-6, 2e-15, 1e5)])]
SLOWEST = 33e-9


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_library_takes_the_slowest_driver_in_either_order(order):
    drivers = {"slow": SLOW_DRIVER, "fast": FAST_DRIVER}
    assert grid.library_slew({name: drivers[name] for name in order}) == pytest.approx(SLOWEST, rel=1e-6)


def test_library_takes_the_slowest_corner_of_a_driver():
    corners = [FAST_DRIVER[0], (SWING, SLOW_DRIVER[0][1])]
    assert grid.library_slew({"cell": corners}) == pytest.approx(SLOWEST, rel=1e-6)


def test_the_slowest_driver_reaches_its_own_slew():
    library = grid.library_slew({"slow": SLOW_DRIVER, "fast": FAST_DRIVER})
    assert grid.choose_grid(SLOW_DRIVER, library).slews[-1] == pytest.approx(SLOWEST, rel=1e-3)


def test_a_fast_driver_reaches_the_slower_drivers_slew():
    library = grid.library_slew({"slow": SLOW_DRIVER, "fast": FAST_DRIVER})
    chosen = grid.choose_grid(FAST_DRIVER, library)
    assert chosen.slews[-1] == pytest.approx(SLOWEST, rel=1e-3)
    assert chosen.loads[-1] == pytest.approx(grid.FANOUT * 2e-15, rel=1e-3)


def test_a_cell_stops_where_its_delay_halves_before_the_library_slew():
    """The cell gives itself 2.6 ns and the library 33 ns, but its delay halves at a probe slew of 8.192 ns."""
    halving = grid.PROBE_SLEWS[13]
    halves = [(SWING, [probe(halving, 2e-15, 1e5)])]
    library = grid.library_slew({"slow": SLOW_DRIVER, "halves": halves})
    assert library == pytest.approx(SLOWEST, rel=1e-6)
    assert grid.choose_grid(halves, library).slews[-1] == pytest.approx(halving, rel=1e-3)


def changed_transition(transients, index, value):
    """Give one point of a probe another slew on both edges."""
    changed = list(transients)
    found = changed[index]
    changed[index] = benches.Transient(found.point, found.delay, {"rise": value, "fall": value}, found.energy,
                                       found.charge)
    return changed


@pytest.mark.parametrize("change, message", [
    (lambda transients: transients[:-1], "holds 30 points, not the 31"),
    (lambda transients: changed_transition(transients, 25, math.nan), "not a number"),
    (lambda transients: changed_transition(transients, 25, -1e-9), "slew that is not positive"),
])
def test_a_missing_or_garbled_probe_fails(change, message):
    broken = [(SWING, [change(FAST_DRIVER[0][1][0])])]
    with pytest.raises(BenchError, match=f"fast: a probe .*{message}"):
        grid.library_slew({"slow": SLOW_DRIVER, "fast": broken})
    with pytest.raises(BenchError, match=message):
        grid.choose_grid(broken, SLOWEST)


def test_characteriser_chooses_no_grid_before_every_probe_of_the_library(tmp_path, tt_27):
    inverter, majority = saved_cell("INV_1"), saved_cell("MAJ3_1")
    characteriser = command.Characteriser([inverter, majority], [tt_27], 1, tmp_path, lambda line: None)
    assert characteriser.finish(("probe", tt_27, inverter, "A"), FAST_DRIVER[0][1][0]) == []
    for pin in "AB":
        assert characteriser.finish(("probe", tt_27, majority, pin), SLOW_DRIVER[0][1][0]) == []

    # With MAJ3_1's C unprobed, no cell has a grid; a garbled C gives none either
    with pytest.raises(BenchError, match="INV_1 has no grid, since a probe of the library failed"):
        characteriser.results(tt_27)
    garbled = changed_transition(SLOW_DRIVER[0][1][0], 25, math.nan)
    with pytest.raises(BenchError, match="MAJ3_1: a probe .* not a number"):
        characteriser.finish(("probe", tt_27, majority, "C"), garbled)
    assert characteriser.grids == {}

    # With C probed, the inverter reaches MAJ3_1's slower slew
    jobs = characteriser.finish(("probe", tt_27, majority, "C"), SLOW_DRIVER[0][1][0])
    assert len(jobs) == 1 + 3 * 2
    assert characteriser.grids["INV_1"].slews == characteriser.grids["MAJ3_1"].slews
    assert characteriser.grids["INV_1"].slews[-1] > 10 * characteriser.grids["INV_1"].slews[0]


# Leakage

def test_leakage_reader_reads_good_output(tt_27):
    powers = benches.read_leakage(CASES / "leakage_good", saved_cell("INV_1"), tt_27)
    assert powers == (1.9746511943e-11, 2.1590841872e-12)


def test_leakage_reader_refuses_a_wrong_level(tmp_path, tt_27):
    folder = changed_copy(tmp_path, "leakage_good", with_value("level_1_y", tt_27.vdd))
    with pytest.raises(BenchError, match=re.escape("V in state {'A': 1}")):
        benches.read_leakage(folder, saved_cell("INV_1"), tt_27)


def test_leakage_reader_refuses_power_into_the_sources(tmp_path, tt_27):
    folder = changed_copy(tmp_path, "leakage_good", with_value("power_0", -1e-12))
    with pytest.raises(BenchError, match="static power .* is not positive"):
        benches.read_leakage(folder, saved_cell("INV_1"), tt_27)


# Liberty and Verilog

def inverter_result(tt_27):
    cell = saved_cell("INV_1")
    tables = benches.arc_tables(cell, cell.arcs[0], [1e-9], [1e-15, 2e-15], [[transient(2e-9), transient(3e-9)]], tt_27)
    return liberty.CellResult(cell, (2e-11, 3e-12), ((cell.arcs[0], tables),))


# Expect tt_27's VDD 0.4481 V and VGG 0.258 V, the array targets that python -m censusgate.corners wrote
# into signoff/corners.toml
def test_liberty_states_the_corner_and_the_command(tt_27):
    results = [inverter_result(tt_27), liberty.CellResult(saved_cell("TAP"), (), ())]
    text = liberty.library_text(tt_27, results, "python -m censusgate.char --corners tt_27")
    assert text.startswith("/* censusgate cells at tt_27: process tt, 27 C, VDD 0.4481 V, VGG 0.258 V, VBB 0 V */")
    for line in (
        'comment : "Written by python -m censusgate.char --corners tt_27";',
        "nom_voltage : 0.4481;", "nom_temperature : 27;", 'time_unit : "1ns";', "capacitive_load_unit (1, ff);",
        'leakage_power_unit : "1pW";', "slew_lower_threshold_pct_rise : 20;", "input_threshold_pct_fall : 50;",
        "voltage_map (VGG, 0.258);", "cell_leakage_power : 11.5;", 'when : "!A";',
        'index_1 ("1");', 'index_2 ("1, 2");', 'values ( \\\n            "2, 3" \\\n          );',
        f"rise_capacitance : {4e-15 / tt_27.vdd / 1e-15:.6g};",
    ):
        assert line in text

    # Give TAP its area and its rails and bias lines, and nothing else
    tap = text.split("cell (TAP) {")[1]
    assert "area : 5.6448;" in tap
    assert tap.count("pg_pin (") == 4
    assert "pin (" not in tap.replace("pg_pin (", "")
    assert "leakage" not in tap


def result_with_slews(tt_27, name, slews):
    """Give every arc of a saved cell the same synthetic tables over slews and two loads."""
    cell = saved_cell(name)
    count = len(slews) * 2
    tables = tuple((arc, benches.arc_tables(cell, arc, slews, [1e-15, 2e-15],
                                            [[transient(2e-9)] * count] * len(arc.sides), tt_27))
                   for arc in cell.arcs)
    return liberty.CellResult(cell, (), tables)


def pin_text(text, cell, pin):
    """Return the text of one pin group of a cell, up to the next pin or cell."""
    body = text.split(f"  cell ({cell}) {{")[1].split("\n  cell (")[0]
    return body.split(f"    pin ({pin}) {{")[1].split("\n    pin (")[0]


@pytest.mark.parametrize("order", [1, -1])
def test_liberty_limits_slews_at_the_tables_end(tt_27, order):
    inverter = result_with_slews(tt_27, "INV_1", [1e-9, 4e-9])
    majority = result_with_slews(tt_27, "MAJ3_1", [1e-9, 9e-9])
    text = liberty.library_text(tt_27, [inverter, majority][::order], "python -m censusgate.char")
    assert "\n  default_max_transition : 9;\n" in text

    # Limit an input at its own tables' end and an output at the library's
    assert "max_transition : 4;" in pin_text(text, "INV_1", "A")
    assert "max_transition : 9;" in pin_text(text, "INV_1", "Y")
    assert "max_capacitance : 2;" in pin_text(text, "INV_1", "Y")
    for pin in ("A", "B", "C", "Y"):
        assert "max_transition : 9;" in pin_text(text, "MAJ3_1", pin)


def test_liberty_without_tables_has_no_slew_limit(tt_27):
    text = liberty.library_text(tt_27, [liberty.CellResult(saved_cell("TAP"), (), ())], "python -m censusgate.char")
    assert "max_transition" not in text


def test_specify_gives_rise_then_fall(tt_27):
    cell = saved_cell("INV_1")
    rising, falling = transient(2e-9), transient(7e-9)
    falling = benches.Transient(falling.point, {"rise": 2e-9, "fall": 7e-9}, rising.transition, rising.energy, rising.charge)
    tables = benches.arc_tables(cell, cell.arcs[0], [1e-9], [1e-15], [[falling]], tt_27)
    source = (ROOT / "cells" / "INV_1.v").read_text()
    text = verilog.model_text(cell, source, ((cell.arcs[0], tables),), "python -m censusgate.char", "lib/tt_27/x.lib")
    assert "        (A => Y) = (2.0000, 7.0000);\n    endspecify\nendmodule" in text
    assert text.startswith("// INV_1 function, with specify delays from lib/tt_27/x.lib\n")
    assert "// Written by python -m censusgate.char from cells/INV_1.v; do not edit\n" in text


# Delays against hand calculations

def test_inv_1_delay_against_hand_calculation(tmp_path, tt_27):
    """Extra load C adds C times half the swing over the current that moves Y, for each edge."""
    cell = saved_cell("INV_1")
    light, heavy = benches.Point(0.5e-9, 10e-15), benches.Point(0.5e-9, 40e-15)
    transients = benches.run_arc(cell, tt_27, cell.arcs[0], {}, [light, heavy], 200e-9, tmp_path / "arc")

    # Read the currents into and out of Y at half of VDD, from the corner's bias
    half = tt_27.vdd * benches.MIDDLE
    deck = fill(CASES / "output_current.sp", {"netlist": cell.netlist, "vdd": tt_27.vdd, "half": half})
    currents = corners.run_deck(deck, tmp_path / "currents", ("pull_up", "pull_down"))
    for edge, current in (("rise", currents["pull_up"]), ("fall", currents["pull_down"])):
        hand = (heavy.load - light.load) * half / current
        assert transients[1].delay[edge] - transients[0].delay[edge] == pytest.approx(hand, rel=0.1), edge


def test_maj3_1_delay_against_hand_calculation(tmp_path, tt_27):
    """Extra sum-line capacitance C adds C times the sum line's swing to the inverter's threshold over Iref / 2.

    At the corner's bias one input unit carries Iref and the threshold device 1.5 Iref, so half of Iref moves the
    sum line either way. The swing is from the level with one input high down to the threshold for Y's rise, and
    from the level with two inputs high up to it for Y's fall.
    """
    extra = 10e-15
    loaded = tmp_path / "netlist"
    loaded.mkdir()
    text = (CASES / "MAJ3_1.spice").read_text()
    assert text.count(".ends MAJ3_1") == 1
    (loaded / "MAJ3_1.spice").write_text(text.replace(".ends MAJ3_1", f"Cextra sum VSS {extra}\n.ends MAJ3_1"))

    # Run the arc of A with B high and C low, with and without the extra capacitance
    delays = {}
    for name, folder in (("drawn", CASES), ("loaded", loaded)):
        cell = cells.load_cell("MAJ3_1", netlist_folder=folder, lef_folder=ROOT / "lef")
        arc = cell.arcs[0]
        point = benches.Point(1e-9, 2e-15)
        found, = benches.run_arc(cell, tt_27, arc, dict(arc.sides[1]), [point], 2e-6, tmp_path / f"run_{name}")
        delays[name] = found.delay

    swings = {"rise": LEVEL_ONE_HIGH - INVERTER_THRESHOLD, "fall": INVERTER_THRESHOLD - LEVEL_TWO_HIGH}
    for edge, swing in swings.items():
        hand = extra * swing / (IREF / 2)
        assert delays["loaded"][edge] - delays["drawn"][edge] == pytest.approx(hand, rel=0.2), edge


# Arcs of either sense

def adder(verilog_folder=ROOT / "cells", netlist=CASES / "FA_1.spice"):
    """Gather FA_1 from a model and the hand-flattened netlist, with an area of no meaning here."""
    directions, functions = cells.read_verilog(Path(verilog_folder) / "FA_1.v")
    return cells.gathered_cell("FA_1", netlist, directions, functions, 1.0)


def two_input_cell(expression):
    """Make a cell of inputs A and B and output Y from an expression, with no netlist behind it."""
    return cells.Cell("GATE", ("A", "B", "Y"), ("A", "B"), ("Y",), (("Y", cells.parse_expression(expression)),), 1.0,
                      None)


@pytest.mark.parametrize("expression, wanted", [
    ("A ^ B", [("A", "positive_unate", "!B"), ("A", "negative_unate", "B"),
               ("B", "positive_unate", "!A"), ("B", "negative_unate", "A")]),
    ("~(A ^ B)", [("A", "negative_unate", "!B"), ("A", "positive_unate", "B"),
                  ("B", "negative_unate", "!A"), ("B", "positive_unate", "A")]),
])
def test_a_difference_splits_into_its_two_senses(expression, wanted):
    assert [(arc.related, arc.sense, arc.when) for arc in two_input_cell(expression).arcs] == wanted


def test_a_sum_splits_into_its_two_senses_and_its_carry_keeps_one():
    found = [(arc.related, arc.output, arc.sense, arc.when) for arc in adder().arcs]
    assert found == [
        ("A", "S", "positive_unate", "(!B & !CI) | (B & CI)"),
        ("A", "S", "negative_unate", "(!B & CI) | (B & !CI)"),
        ("B", "S", "positive_unate", "(!A & !CI) | (A & CI)"),
        ("B", "S", "negative_unate", "(!A & CI) | (A & !CI)"),
        ("CI", "S", "positive_unate", "(!A & !B) | (A & B)"),
        ("CI", "S", "negative_unate", "(!A & B) | (A & !B)"),
        ("A", "CO", "positive_unate", "(!B & CI) | (B & !CI)"),
        ("B", "CO", "positive_unate", "(!A & CI) | (A & !CI)"),
        ("CI", "CO", "positive_unate", "(!A & B) | (A & !B)"),
    ]


def test_each_when_holds_exactly_the_side_states_of_its_sense():
    cell = adder()
    for arc in cell.arcs:
        others = [pin for pin in cell.inputs if pin != arc.related]
        when = cells.parse_expression(arc.when.replace("!", "~"))
        for state in cell.states():
            side = {pin: state[pin] for pin in others}
            moves = [cell.level(arc.output, side | {arc.related: level}) for level in (0, 1)]
            this_sense = moves == ([0, 1] if arc.positive else [1, 0])
            assert cells.evaluate(when, side) == int(this_sense), (arc.related, arc.output, arc.when, side)
            assert (tuple(side.items()) in arc.sides) == this_sense


def test_the_probe_takes_each_inputs_first_arc_of_the_sum():
    arcs = cells.probed_arcs(adder())
    assert [(pin, arc.output, arc.sense, arc.sides[0]) for pin, arc in arcs.items()] == [
        ("A", "S", "positive_unate", (("B", 0), ("CI", 0))),
        ("B", "S", "positive_unate", (("A", 0), ("CI", 0))),
        ("CI", "S", "positive_unate", (("A", 0), ("B", 0))),
    ]


@pytest.mark.parametrize("folder, problem", [
    ("fa_1_garbled", "cannot read '^'"),
    ("fa_1_no_carry", "no assign for output CO"),
])
def test_a_garbled_or_incomplete_adder_model_fails(folder, problem):
    with pytest.raises(BenchError, match=re.escape(problem)):
        adder(verilog_folder=CASES / folder)


def test_a_sum_of_a_stranger_pin_fails():
    cell = adder(verilog_folder=CASES / "fa_1_stranger")
    with pytest.raises(BenchError, match="C is no input"):
        cell.arcs


def test_an_adder_netlist_without_a_port_fails():
    with pytest.raises(BenchError, match=r"netlist ports A B S CO VDD VSS VGG VBB and model pins .* disagree \(CI\)"):
        adder(netlist=CASES / "fa_1_no_ci" / "FA_1.spice")


@pytest.mark.parametrize("sense", [0, 1])
@pytest.mark.parametrize("order", [(4e-8, 5e-8), (5e-8, 4e-8)])
def test_each_sense_takes_its_slowest_side_state(tt_27, sense, order):
    cell = adder()
    arc = cell.arcs_of("A", "S")[sense]
    sides = [[transient(delay, transition=delay / 2, energy=delay * 1e-7)] for delay in order]
    tables = benches.arc_tables(cell, arc, [1e-9], [1e-15], sides, tt_27)
    assert tables.delay["rise"] == tables.delay["fall"] == ((5e-8,),)
    assert tables.transition["rise"] == tables.transition["fall"] == ((2.5e-8,),)

    # Average the energy over the side states, and leave the load's C V2 out of the rise only
    assert tables.energy["fall"][0][0] == pytest.approx(4.5e-15)
    assert tables.energy["rise"][0][0] == pytest.approx(4.5e-15 - 1e-15 * tt_27.vdd ** 2)


def test_a_side_state_of_the_sum_without_its_points_fails(tt_27):
    cell = adder()
    arc = cell.arcs_of("B", "S")[1]
    with pytest.raises(BenchError, match="FA_1 B: expected 2 points in every side state"):
        benches.arc_tables(cell, arc, [1e-9], [1e-15, 2e-15], [[transient(4e-8)] * 2, [transient(5e-8)]], tt_27)


def test_the_arc_bench_leaves_the_other_output_unloaded(tt_27):
    cell = adder()
    arc = cell.arcs_of("A", "S")[1]
    deck = benches.arc_deck(cell, tt_27, arc, dict(arc.sides[0]), [benches.Point(1e-9, 1e-15)], 1e-6)
    assert "Xcell input side_b side_ci output other_co vdd 0 vgg vbb FA_1" in deck
    assert "Vside_ci side_ci 0 0.4481" in deck and "Vside_b side_b 0 0" in deck
    assert "other_co 0" not in deck


def test_leakage_bench_of_the_adder_holds_eight_states(tt_27):
    deck = benches.leakage_deck(adder(), tt_27)
    assert deck.count(" FA_1\n") == 8
    assert "* State 5: A=1 B=0 CI=1" in deck
    assert benches.leakage_names(adder())[:3] == ["power_0", "level_0_s", "level_0_co"]


def adder_result(tt_27):
    """Give every arc of FA_1 synthetic tables, each arc's delay its place among the arcs in ns."""
    cell = adder()
    tables = []
    for index, arc in enumerate(cell.arcs, start=1):
        sides = [[transient(index * 1e-9)] for _ in arc.sides]
        tables.append((arc, benches.arc_tables(cell, arc, [1e-9], [1e-15], sides, tt_27)))
    return liberty.CellResult(cell, tuple(1e-11 * (index + 1) for index in range(8)), tuple(tables))


def groups_of(text, kind):
    """Split a pin's text into its groups of one kind, each up to its closing brace at the group's indent."""
    return [part.split("\n      }")[0] for part in text.split(f"      {kind} () {{")[1:]]


def test_liberty_gives_each_sense_its_own_timing_and_energy(tt_27):
    text = liberty.library_text(tt_27, [adder_result(tt_27)], "python -m censusgate.char")
    timings = groups_of(pin_text(text, "FA_1", "S"), "timing")
    assert len(timings) == 6
    assert ('related_pin : "A";\n        when : "(!B & CI) | (B & !CI)";\n        timing_sense : negative_unate;'
            in timings[1])
    assert 'values ( \\\n            "2" \\\n          );' in timings[1]
    powers = groups_of(pin_text(text, "FA_1", "S"), "internal_power")
    assert [re.search(r'when : "([^"]*)"', power)[1] for power in powers] == [
        "(!B & !CI) | (B & CI)", "(!B & CI) | (B & !CI)", "(!A & !CI) | (A & CI)", "(!A & CI) | (A & !CI)",
        "(!A & !B) | (A & B)", "(!A & B) | (A & !B)",
    ]

    # Give the carry, of one sense in each input, its energy without a when, as MAJ3_1 has it
    carry = pin_text(text, "FA_1", "CO")
    assert len(groups_of(carry, "timing")) == 3
    assert all("when" not in power for power in groups_of(carry, "internal_power"))
    assert text.count("leakage_power () {") == 8
    assert "cell_leakage_power : 45;" in text


def test_verilog_times_each_sense_under_its_when(tt_27):
    result = adder_result(tt_27)
    source = (ROOT / "cells" / "FA_1.v").read_text()
    text = verilog.model_text(result.cell, source, result.tables, "python -m censusgate.char", "lib/tt_27/x.lib")
    assert ("        if ((!B & !CI) | (B & CI)) (A => S) = (1.0000, 1.0000);\n"
            "        if ((!B & CI) | (B & !CI)) (A => S) = (2.0000, 2.0000);\n") in text
    assert "        (A => CO) = (7.0000, 7.0000);\n" in text
    assert text.count("if (") == 6


def test_an_arc_of_one_sense_is_written_as_before(tt_27):
    """MAJ3_1's arcs have a when but one sense, so its energy names no when and its specify path no condition."""
    result = result_with_slews(tt_27, "MAJ3_1", [1e-9])
    text = liberty.library_text(tt_27, [result], "python -m censusgate.char")
    output = pin_text(text, "MAJ3_1", "Y")
    assert [power.split("\n")[:3] for power in groups_of(output, "internal_power")] == [
        ["", f'        related_pin : "{pin}";', "        related_pg_pin : VDD;"] for pin in "ABC"
    ]
    assert [timing.split("\n")[1:4] for timing in groups_of(output, "timing")][0] == [
        '        related_pin : "A";', '        when : "(!B & C) | (B & !C)";', "        timing_sense : positive_unate;"
    ]
    source = (ROOT / "cells" / "MAJ3_1.v").read_text()
    model = verilog.model_text(result.cell, source, result.tables, "python -m censusgate.char", "lib/tt_27/x.lib")
    assert re.findall(r"^        (.*) = ", model, re.M) == ["(A => Y)", "(B => Y)", "(C => Y)"]


# Arcs of either sense in ngspice

def test_adder_sum_of_either_sense_in_ngspice(tmp_path, tt_27):
    """Run A to S in one side state of each sense on the hand-flattened FA_1: S follows A, then opposes it."""
    cell = adder()
    point = benches.Point(2e-9, 4e-15)
    for arc in cell.arcs_of("A", "S"):
        side = dict(arc.sides[0])
        print(f"char: FA_1 A to S, {arc.sense}, with {command.side_name(side)}", flush=True)
        found, = benches.run_arc(cell, tt_27, arc, side, [point], 4e-6, tmp_path / arc.sense)
        for edge in benches.EDGES:
            assert 10e-9 < found.delay[edge] < 1e-6, (arc.sense, edge)
            assert found.transition[edge] > 0
        assert found.charge["rise"] > 0 > found.charge["fall"]


def test_adder_leakage_in_ngspice(tmp_path, tt_27):
    print("char: FA_1 static power in its eight input states", flush=True)
    powers = benches.run_leakage(adder(), tt_27, tmp_path / "leakage")
    assert len(powers) == 8
    assert all(power > 0 for power in powers)
