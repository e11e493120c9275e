# Datasheet of the row cells

import os
import re
import shutil
from pathlib import Path

import pytest

from censusgate import corners
from censusgate.char import benches, cells, datasheet, liberty, worst
from censusgate.char.datasheet import EXTENDED_SET, KIT_SET, LIBRARY_SET, LibertyError, Table
from censusgate.corners import BenchError

ROOT = Path(__file__).resolve().parents[1]
FIXTURES = Path(__file__).parent / "fixtures" / "datasheet"
CASES = Path(__file__).parent / "cases" / "datasheet"

# Give each set the folder that the test reads it from
SAVED = {LIBRARY_SET: ROOT / "lib", EXTENDED_SET: FIXTURES / "lib-extended", KIT_SET: FIXTURES / "lib-kit"}

# A two-by-two table; the hand calculation below interpolates it
SMALL = Table(slews=(1.0, 2.0), loads=(10.0, 20.0), values=((1.0, 3.0), (5.0, 11.0)))


def quiet(line):
    """Take the progress lines of read_all, which the tests do not print."""


def library_copy(tmp_path):
    """Copy the committed library set, for a test that damages one of its files."""
    folder = tmp_path / "lib"
    shutil.copytree(ROOT / "lib", folder)
    return folder


def damaged(folder, corner, change):
    """Change the text of one corner's file of a copied set."""
    path = LIBRARY_SET.path(folder, corner)
    text = path.read_text()
    changed = change(text)
    assert changed != text
    path.write_text(changed)


def without_group(text, marker, header):
    """Remove the group that starts at the last header before marker, up to its closing brace."""
    start = text.rindex(header, 0, text.index(marker) + len(header))
    depth, index = 0, text.index("{", start)
    for index in range(index, len(text)):
        depth += {"{": 1, "}": -1}.get(text[index], 0)
        if depth == 0:
            break
    return text[:start] + text[index + 1:]


def without_arc(text, pin):
    """Remove MAJ3_1's timing and internal_power groups of one input."""
    text = without_group(text, f'related_pin : "{pin}";\n        when', "timing ()")
    return without_group(text, f'related_pin : "{pin}";\n        related_pg_pin', "internal_power ()")


# Interpolation

def test_bilinear_between_grid_values():
    """At slew 1.5, load 12.5: along the slews, 3 at load 10 and 7 at load 20; a quarter of the way gives 4."""
    assert datasheet.bilinear(SMALL, 1.5, 12.5) == pytest.approx(4.0)


@pytest.mark.parametrize("slew, load, wanted", [
    (1.0, 10.0, 1.0), (2.0, 10.0, 5.0), (1.0, 20.0, 3.0), (2.0, 20.0, 11.0),
])
def test_bilinear_at_grid_points(slew, load, wanted):
    assert datasheet.bilinear(SMALL, slew, load) == wanted


@pytest.mark.parametrize("slew, load", [(0.99, 15.0), (2.01, 15.0), (1.5, 9.9), (1.5, 20.1)])
def test_bilinear_refuses_a_point_outside(slew, load):
    with pytest.raises(LibertyError, match="lies outside the table"):
        datasheet.bilinear(SMALL, slew, load)


# Greatest and least

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_spread_in_either_order(order):
    values = [("cold", 2.0), ("hot", 5.0)]
    assert datasheet.spread([values[index] for index in order]) == ("hot", "cold", 2.5)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_spread_of_a_negative_figure_compares_sizes(order):
    values = [("cold", -0.3), ("hot", -0.1)]
    largest, smallest, ratio = datasheet.spread([values[index] for index in order])
    assert (largest, smallest, ratio) == ("cold", "hot", pytest.approx(3.0))


@pytest.mark.parametrize("values", [[("a", -0.1), ("b", 0.2)], [("a", 0.0), ("b", 0.2)]])
def test_spread_refuses_zero_or_a_change_of_sign(values):
    with pytest.raises(LibertyError, match="reach zero or change sign"):
        datasheet.spread(values)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_largest_leakage_state_in_either_order(order):
    states = [("!A", 19.7), ("A", 2.16)]
    assert datasheet.largest_state([states[index] for index in order]) == ("!A", 19.7)


@pytest.mark.parametrize("value, text", [(1234.0, "1230"), (0.04221, "0.0422"), (-0.2809, "-0.281"), (4.0, "4.00")])
def test_figures_keep_three_digits(value, text):
    assert datasheet.figure(value) == text


# Missing and garbled Liberty

def test_missing_liberty_fails(tmp_path):
    folder = library_copy(tmp_path)
    LIBRARY_SET.path(folder, "ss_125").unlink()
    with pytest.raises(LibertyError, match="censusgate_ss_125.lib: missing"):
        datasheet.read_set(LIBRARY_SET, folder, datasheet.LOGIC_CELLS)


def test_command_refuses_to_run_without_a_set(tmp_path, monkeypatch, capsys):
    shutil.copytree(ROOT / "lib", tmp_path / "lib")
    monkeypatch.setattr(datasheet, "ROOT", tmp_path)
    monkeypatch.setattr(datasheet, "PAGE", tmp_path / "datasheet.rst")
    assert datasheet.main([]) == 1
    assert "censusgate_tt_m40.lib: missing" in capsys.readouterr().err
    assert not (tmp_path / "datasheet.rst").exists()


# Garble figures of the tt_27 Liberty in lib/, which python -m censusgate.char wrote on the array targets of
# signoff/corners.toml (python -m censusgate.corners, benches/corners/array_bias.sp)
@pytest.mark.parametrize("change, problem", [
    (lambda text: text.replace('"2.291, ', '"2.2x91, ', 1), "'2.2x91' is not a number"),
    (lambda text: text.replace('"2.291, ', '"', 1), "values are not 6 rows of 6"),
    (lambda text: text.replace("nom_voltage : 0.4481;", "", 1), "no nom_voltage"),
    (lambda text: text.replace("voltage_map (VDD, 0.4481);", "", 1), "no voltage_map of VDD"),
    (lambda text: text.replace("voltage_map (VDD, 0.4481);", "voltage_map (VDD, 0.4x481);", 1),
     "voltage_map of VDD: '0.4x481' is not a number"),
    (lambda text: text.replace("voltage_map (VDD, 0.4481);", "voltage_map (VDD, 0.4482);", 1),
     "voltage_map of VDD 0.4482 differs from nom_voltage 0.4481"),
    (lambda text: text.replace("rise_capacitance : 6.60647;", "", 1), "cell INV_1 pin A: no rise_capacitance"),
    (lambda text: text.replace("fall_capacitance : 4.30808;", "fall_capacitance : 4.3y0808;", 1),
     "cell MAJ3_1 pin C fall_capacitance: '4.3y0808' is not a number"),
    (lambda text: text.replace("rise_capacitance : 3.51564;", "rise_capacitance : 0;", 1),
     "cell MAJ3_1 pin A: rise_capacitance 0.0 is not positive"),
    (lambda text: text.rstrip().removesuffix("}"), "is not closed"),
    (lambda text: text.replace("value : 20.0851;", "value : 30.0851;", 1), "is not the mean"),
])
def test_garbled_liberty_fails(tmp_path, change, problem):
    folder = library_copy(tmp_path)
    damaged(folder, "tt_27", change)
    with pytest.raises(LibertyError, match=re.escape(problem)):
        datasheet.read_set(LIBRARY_SET, folder, datasheet.LOGIC_CELLS)


def test_file_of_another_corner_fails(tmp_path):
    folder = library_copy(tmp_path)
    shutil.copy(LIBRARY_SET.path(folder, "tt_27"), LIBRARY_SET.path(folder, "ss_125"))
    with pytest.raises(LibertyError, match="holds corner tt_27, expected ss_125"):
        datasheet.read_set(LIBRARY_SET, folder, datasheet.LOGIC_CELLS)


@pytest.mark.parametrize("change, problem", [
    (lambda text: without_group(text, "cell (TIELO)", "cell (TIELO)"), "no cell TIELO"),
    (lambda text: without_arc(text, "B"), "MAJ3_1 differs between tt_27 and ff_125: arc B to Y"),
    (lambda text: without_group(text, 'related_pin : "B";\n        when', "timing ()"), "from B has no cell_rise"),
    (lambda text: without_group(text, "rise_power (INV_2_energy)", "rise_power"), "from A has no rise_power"),
    (lambda text: without_group(text, "fall_transition (INV_1_delay)", "fall_transition"),
     "censusgate_ff_125.lib: INV_1/Y from A has no fall_transition"),
])
def test_cell_or_arc_missing_from_one_corner_fails(tmp_path, change, problem):
    folder = library_copy(tmp_path)
    damaged(folder, "ff_125", change)
    with pytest.raises(LibertyError, match=re.escape(problem)):
        datasheet.read_set(LIBRARY_SET, folder, datasheet.LOGIC_CELLS)


# Move the kit's tt_27 VDD off 0.4481 V, the array target of signoff/corners.toml that make datasheet ran at
def test_kit_at_another_vdd_fails(tmp_path):
    folders = SAVED | {KIT_SET: tmp_path / "lib-kit"}
    shutil.copytree(FIXTURES / "lib-kit", folders[KIT_SET])
    path = KIT_SET.path(folders[KIT_SET], "tt_27")
    text = path.read_text().replace("nom_voltage : 0.4481;", "nom_voltage : 0.45;")
    path.write_text(text.replace("voltage_map (VDD, 0.4481);", "voltage_map (VDD, 0.45);"))
    with pytest.raises(LibertyError, match="vdd 0.45 differs from 0.4481"):
        datasheet.page_text(datasheet.read_all(folders, quiet), "0000000")


# The kit's inverter

def test_kit_cell_reads_the_kits_views():
    cell = cells.load_kit_cell("sg13g2_inv_1", netlist_folder=CASES)
    assert (cell.ports, cell.inputs, cell.outputs) == (("Y", "A", "VDD", "VSS"), ("A",), ("Y",))
    assert cells.liberty_text(cell.function("Y")) == "!A"
    assert cell.area == pytest.approx(1.44 * 3.78)


def test_kit_liberty_is_named_apart_and_has_only_the_kits_rails():
    cell = cells.load_kit_cell("sg13g2_inv_1", netlist_folder=CASES)
    bias = benches.corner_bias(corners.read_corners(corners.CORNERS_FILE)["tt_27"])
    grid = {edge: ((1e-9,),) for edge in ("rise", "fall")}
    tables = benches.ArcTables((1e-9,), (1e-15,), grid, grid, grid, {"rise": 2e-15, "fall": 2e-15})
    result = liberty.CellResult(cell, (4e-12, 11e-12), ((cell.arcs[0], tables),))
    text = liberty.library_text(bias, [result], "kit run", "kit")
    assert "library (kit_tt_27) {" in text
    assert re.findall(r"pg_pin \((\w+)\)", text) == ["VDD", "VSS"]


def test_kit_verilog_puts_wires_in_place():
    path = Path(os.environ["PDK_ROOT"]) / cells.KIT_CELLS / cells.KIT_VERILOG
    _, functions = cells.read_kit_verilog(path, "sg13g2_a21o_1")
    assert cells.liberty_text(functions["X"]) == "(A1 & A2) | B1"
    with pytest.raises(BenchError, match="gate primitive ihp_mux2 is not read"):
        cells.read_kit_verilog(path, "sg13g2_mux2_1")


# Figures at the table point

def tt_27_figures(cell):
    """Read one cell of the committed tt_27 Liberty at its own table point."""
    library = datasheet.read_liberty(LIBRARY_SET.path(ROOT / "lib", "tt_27"), "tt_27")
    found = library.cells[cell]
    point = datasheet.table_point(found) if found.arcs else None
    return found, datasheet.cell_figures(found, point, library.vdd)


def test_static_current_of_majority_by_hand():
    """MAJ3_1 at tt_27: 52870.2 pW over 0.4481 V is 117,987 pA, and 72379.6 pW in !A & !B & !C is 161,526 pA."""
    print("datasheet: MAJ3_1's static current at tt_27")
    _, found = tt_27_figures("MAJ3_1")
    assert found.average_current == pytest.approx(117.987, rel=1e-5)
    assert found.largest_current == pytest.approx(161.526, rel=1e-5)
    assert datasheet.static_row(found) == ["72400", "162", "``!A & !B & !C``", "52900", "118"]


@pytest.mark.parametrize("vdd", [0.0, -0.4481])
def test_static_current_refuses_a_vdd_that_is_not_positive(vdd):
    with pytest.raises(LibertyError, match="is not positive"):
        datasheet.static_current(52870.2, vdd)


def test_capacitance_of_every_input_on_both_edges():
    """MAJ3_1 at tt_27 gives A 3.51564 and 3.51713 fF, B 3.59551 and 3.59729 fF, C 4.3035 and 4.30808 fF."""
    print("datasheet: MAJ3_1's input capacitance at tt_27")
    _, found = tt_27_figures("MAJ3_1")
    assert datasheet.capacitance_rows([("tt_27", found)]) == [["tt_27", "3.52", "3.52", "3.60", "3.60", "4.30", "4.31"]]
    assert datasheet.capacitance_header(found)[1:3] == ["A rise (fF)", "A fall (fF)"]


def test_transition_at_the_table_point_is_the_middle_entry():
    """The point is the middle entry of each axis at tt_27, so the transition there is that entry of its table."""
    print("datasheet: INV_1's output transition at its table point")
    cell, found = tt_27_figures("INV_1")
    for edge in datasheet.EDGES:
        table = cell.arcs[0].tables[f"{edge}_transition"]
        middle = table.values[len(table.slews) // 2][len(table.loads) // 2]
        assert found.transition["A to Y", edge] == pytest.approx(middle)
    row = datasheet.timing_rows([("tt_27", found)])[0]
    assert row[:6] == ["tt_27", "A to Y", "14.4", "4.68", "12.5", "6.15"]


# The page

def committed_page():
    return (ROOT / "doc" / "datasheet.rst").read_text()


def test_every_logic_cell_has_its_timing_and_static_rows():
    print("datasheet: each logic cell in the delay and static tables")
    text = committed_page()
    timing = text[text.index("Delay, transition and energy"):text.index("Static power and current")]
    tables = [name for name in datasheet.LOGIC_CELLS if f".. table:: {name}\n" in timing]
    assert tables == ["INV_1", "INV_2", "MAJ3_1", "FA_1"]
    static = text[text.index("Static power and current"):text.index("Spread from")]
    for name in datasheet.LOGIC_CELLS:
        assert len(re.findall(rf"^{name} ", static, re.M)) == len(datasheet.CORNERS)


def test_the_sums_arcs_are_named_by_their_when_on_the_page():
    print("datasheet: FA_1's arcs in the delay table and the worst corners")
    text = committed_page()
    start = text.index(".. table:: FA_1\n", text.index("Delay, transition and energy"))
    timing = text[start:text.index("Static power and current")]
    arcs = sorted(set(re.findall(r"^   \S+ +(\w+ to \w+(?: when [^|]+\| \([^)]+\))?)  ", timing, re.M)))
    assert arcs == [
        "A to CO", "A to S when (!B & !CI) | (B & CI)", "A to S when (!B & CI) | (B & !CI)",
        "B to CO", "B to S when (!A & !CI) | (A & CI)", "B to S when (!A & CI) | (A & !CI)",
        "CI to CO", "CI to S when (!A & !B) | (A & B)", "CI to S when (!A & B) | (A & !B)",
    ]
    worst = text[text.index("Worst corner of each arc"):]
    assert len(re.findall(r"^FA_1 +A to S when ", worst, re.M)) == 4


def test_page_names_its_command_and_commit():
    pattern = (r"``make datasheet`` wrote the page with ``(.+?)`` at commit [0-9a-f]{7,}"
               r"( \(with changes not yet committed\))?, from")
    match = re.search(pattern, committed_page())
    assert match and match[1] == datasheet.COMMAND


def test_committed_page_is_fresh():
    """Render the page from the committed lib/ and the saved extended and kit Liberty, at the commit it names."""
    text = committed_page()
    commit = re.search(r" at commit (.+?), from the Liberty", text)[1]
    assert datasheet.page_text(datasheet.read_all(SAVED, quiet), commit) == text


def test_command_refuses_to_run_outside_a_checkout(tmp_path, monkeypatch, capsys):
    """Give the command every set in a folder that git does not know, so it cannot name its commit."""
    for liberty_set, folder in SAVED.items():
        shutil.copytree(folder, tmp_path / liberty_set.folder)
    monkeypatch.setattr(datasheet, "ROOT", tmp_path)
    monkeypatch.setattr(datasheet, "PAGE", tmp_path / "datasheet.rst")
    assert datasheet.main([]) == 1
    assert "is not a git checkout" in capsys.readouterr().err
    assert not (tmp_path / "datasheet.rst").exists()


# Spread rows

@pytest.mark.parametrize("order", [0, 1])
def test_energy_that_changes_sign_has_no_ratio(order):
    print(f"datasheet: an energy that changes sign over the corners, order {order}")
    values = [("tt_27", -0.31), ("ff_125", 0.008), ("ss_m40", -0.34)]
    values = values if order == 0 else list(reversed(values))
    row = datasheet.spread_row("INV_1", "A to Y rise energy", values)
    assert row == ["INV_1", "A to Y rise energy", "ss_m40", "ff_125", "none, the sign changes"]


def test_energy_of_one_sign_keeps_its_ratio():
    print("datasheet: an energy negative at every corner keeps its ratio of sizes")
    row = datasheet.spread_row("INV_1", "A to Y rise energy", [("tt_27", -0.3), ("ff_125", -0.1)])
    assert row == ["INV_1", "A to Y rise energy", "tt_27", "ff_125", "3.00"]


def test_delay_that_reaches_zero_is_refused():
    print("datasheet: a delay of zero at one corner fails")
    with pytest.raises(LibertyError, match="reach zero or change sign"):
        datasheet.spread_row("INV_1", "A to Y rise delay", [("tt_27", 1.0), ("ff_125", 0.0)])


# Arcs of either sense

def adder_liberty(tmp_path, change=None):
    """Write tt_27's Liberty of FA_1, from the hand-flattened netlist and synthetic tables, and read it back.

    Each arc's delay is its place among the arcs in ns, at every point of a grid of two slews and two loads.
    """
    bias = benches.corner_bias(corners.read_corners(corners.CORNERS_FILE)["tt_27"])
    directions, functions = cells.read_verilog(ROOT / "cells" / "FA_1.v")
    cell = cells.gathered_cell("FA_1", ROOT / "tests" / "cases" / "char" / "FA_1.spice", directions, functions, 1.0)
    tables = []
    for index, arc in enumerate(cell.arcs, start=1):
        found = benches.Transient(benches.Point(1e-9, 1e-15), {"rise": index * 1e-9, "fall": index * 1e-9},
                                  {"rise": 1e-9, "fall": 1e-9}, {"rise": 2e-15, "fall": 1e-15},
                                  {"rise": 4e-15, "fall": -4e-15})
        tables.append((arc, benches.arc_tables(cell, arc, [1e-9, 2e-9], [1e-15, 2e-15], [[found] * 4] * len(arc.sides),
                                               bias)))
    text = liberty.library_text(bias, [liberty.CellResult(cell, (1e-11,) * 8, tuple(tables))], "test")
    path = tmp_path / "censusgate_tt_27.lib"
    path.write_text(change(text) if change else text)
    return datasheet.read_liberty(path, "tt_27").cells["FA_1"]


def test_arcs_of_either_sense_are_named_by_their_when(tmp_path):
    print("datasheet: FA_1's arcs from synthetic Liberty")
    cell = adder_liberty(tmp_path)
    assert [arc.name for arc in cell.arcs] == [
        "A to S when (!B & !CI) | (B & CI)", "A to S when (!B & CI) | (B & !CI)",
        "B to S when (!A & !CI) | (A & CI)", "B to S when (!A & CI) | (A & !CI)",
        "CI to S when (!A & !B) | (A & B)", "CI to S when (!A & B) | (A & !B)",
        "A to CO", "B to CO", "CI to CO",
    ]

    # Pair each energy with the timing of its own when
    figures = datasheet.cell_figures(cell, (1.5, 1.5), 0.4481)
    assert figures.delay["A to S when (!B & CI) | (B & !CI)", "fall"] == pytest.approx(2.0)
    assert figures.delay["CI to CO", "rise"] == pytest.approx(9.0)
    rows = datasheet.timing_rows([("tt_27", figures)])
    assert [row[1] for row in rows][:3] == ["A to CO", "A to S when (!B & !CI) | (B & CI)",
                                            "A to S when (!B & CI) | (B & !CI)"]


NEGATIVE_A = 'related_pin : "A";\n        when : "(!B & CI) | (B & !CI)";'


@pytest.mark.parametrize("change, problem", [
    (lambda text: text.replace(f"{NEGATIVE_A}\n        related_pg_pin", 'related_pin : "A";\n        related_pg_pin', 1),
     "FA_1/S internal_power from A has no when, and 2 timing groups match it"),
    (lambda text: text.replace(f"{NEGATIVE_A}\n        timing_sense",
                               'related_pin : "A";\n        when : "(!B & !CI) | (B & CI)";\n        timing_sense', 1),
     "FA_1/S timing from A when (!B & !CI) | (B & CI) twice"),
    (lambda text: without_group(text, f"{NEGATIVE_A}\n        timing_sense", "timing ()"),
     "FA_1/S from A when (!B & CI) | (B & !CI) has no cell_rise, cell_fall, rise_transition, fall_transition"),
    (lambda text: without_group(text, f"{NEGATIVE_A}\n        related_pg_pin", "internal_power ()"),
     "FA_1/S from A when (!B & CI) | (B & !CI) has no rise_power, fall_power"),
])
def test_a_garbled_or_missing_arc_of_either_sense_fails(tmp_path, change, problem):
    print(f"datasheet: FA_1's Liberty with {problem}")
    with pytest.raises(LibertyError, match=re.escape(problem)):
        adder_liberty(tmp_path, change)



def test_worst_corner_rows_name_the_when_of_either_sense():
    print("datasheet: worst corners of FA_1's arcs")
    cold, hot = (worst.Corner(name, temperature, {}) for name, temperature in (("ss_m40", -40.0), ("ss_125", 125.0)))
    picked = {
        worst.Arc("FA_1", "S", "A", "cell_fall", "(!B & CI) | (B & !CI)"): (hot, 2.0),
        worst.Arc("FA_1", "CO", "A", "cell_rise", "(!B & CI) | (B & !CI)"): (cold, 3.0),
        worst.Arc("FA_1", "S", "A", "cell_rise", "(!B & !CI) | (B & CI)"): (cold, 1.0),
        worst.Arc("MAJ3_1", "Y", "A", "cell_rise", "(!B & C) | (B & !C)"): (hot, 4.0),
    }
    assert datasheet.worst_rows(picked) == [
        ["MAJ3_1", "A to Y", "rise", "ss_125", "125"],
        ["FA_1", "A to CO", "rise", "ss_m40", "-40"],
        ["FA_1", "A to S when (!B & !CI) | (B & CI)", "rise", "ss_m40", "-40"],
        ["FA_1", "A to S when (!B & CI) | (B & !CI)", "fall", "ss_125", "125"],
    ]


def test_kit_inverter_and_its_partner_are_read_at_the_kit_point():
    print("datasheet: INV_1 beside the kit's inverter at the kit's table point")
    kit = datasheet.read_liberty(KIT_SET.path(FIXTURES / "lib-kit", "tt_27"), "tt_27").cells[datasheet.KIT_CELL]
    slew, load = datasheet.table_point(kit)
    assert f"That is an input slew of {slew:g} ns and a load of {load:g} fF." in committed_page()

    # Refuse a point before the start of INV_1's slews, as the kit's first entry is
    library = datasheet.read_liberty(LIBRARY_SET.path(ROOT / "lib", "tt_27"), "tt_27")
    with pytest.raises(LibertyError, match="input slew .* lies outside the table"):
        datasheet.cell_figures(library.cells["INV_1"], (kit.arcs[0].tables["cell_rise"].slews[0], load), library.vdd)
