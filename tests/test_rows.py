# MAJ3_1 row figures

import shutil
from pathlib import Path

import pytest

from censusgate import rows, sizing

ROOT = Path(__file__).resolve().parents[1]
VALUES = Path(__file__).parent / "fixtures" / "rows" / "values.csv"
LIMITS = ROOT / "signoff" / "censusgate.limits.toml"


@pytest.fixture(scope="module")
def values():
    return rows.read_values(VALUES)


@pytest.fixture(scope="module")
def limits():
    return rows.read_limits(LIMITS)


def copy_with(tmp_path, change):
    """Copy the saved values and change their text."""
    path = tmp_path / "values.csv"
    path.write_text(change(VALUES.read_text()))
    return path


def test_table_from_saved_values(values, limits):
    print("rows: tabulating the saved values of signoff run")
    text = rows.table_text(values, limits, "saved")
    assert "sum_line_margin            mV" in text
    assert "ff_125   grid 10, 20, 50 nA: lowest holding none of the grid" in text


@pytest.mark.parametrize("order", [(0.070, 0.061), (0.061, 0.070)])
def test_worst_of_a_minimum_is_the_least(order):
    assert rows.Limit(0.060, None).worst(list(order)) == 0.061


@pytest.mark.parametrize("order", [(1.5, 1.7), (1.7, 1.5)])
def test_worst_of_a_maximum_is_the_greatest(order):
    assert rows.Limit(None, 3.5).worst(list(order)) == 1.7


@pytest.mark.parametrize("value, holds", [(0.0601, True), (0.0599, False)])
def test_minimum_just_either_side(value, holds):
    assert rows.Limit(0.060, None).holds(value) == holds


@pytest.mark.parametrize("value, holds", [(3.49, True), (3.51, False)])
def test_maximum_just_either_side(value, holds):
    assert rows.Limit(None, 3.5).holds(value) == holds


@pytest.mark.parametrize("currents", [[1e-9, 5e-9, 20e-9], [20e-9, 5e-9, 1e-9]])
def test_lowest_holding_stops_at_the_first_failure_from_the_top(currents):
    holding = {20e-9: True, 5e-9: False, 1e-9: True}
    assert rows.lowest_holding(currents, holding.get) == 20e-9


def test_lowest_holding_is_none_when_the_top_fails():
    assert rows.lowest_holding([10e-9, 20e-9], lambda iref: iref < 15e-9) is None


def test_missing_values_file(tmp_path):
    with pytest.raises(rows.RowsError, match="missing"):
        rows.read_values(tmp_path / "values.csv")


def test_garbled_value(tmp_path):
    path = copy_with(tmp_path, lambda text: text.replace("sum_line_margin,tt_27,0.", "sum_line_margin,tt_27,x0.", 1))
    with pytest.raises(rows.RowsError, match="unparsed value"):
        rows.read_values(path)


def test_wrong_header(tmp_path):
    path = copy_with(tmp_path, lambda text: text.replace("row,where,value", "row,place,value", 1))
    with pytest.raises(rows.RowsError, match="header"):
        rows.read_values(path)


def test_corner_missing_from_a_row(tmp_path, limits):
    path = copy_with(tmp_path, lambda text: "\n".join(
        line for line in text.splitlines() if not line.startswith("static_current,sf_m40,")) + "\n")
    with pytest.raises(rows.RowsError, match="static_current has no value at sf_m40"):
        rows.table_text(rows.read_values(path), limits, "changed")


def test_unparsed_place(tmp_path, limits):
    path = copy_with(tmp_path, lambda text: text.replace("tt_27 sample 1,", "tt_27 draw 1,", 1))
    with pytest.raises(rows.RowsError, match="unparsed place"):
        rows.table_text(rows.read_values(path), limits, "changed")


def test_committed_table_is_current(values, limits):
    committed = (ROOT / "doc" / "maj3_rows.txt").read_text()
    assert committed == rows.table_text(values, limits, "build/signoff/central/spec/values.csv")


def test_margin_against_the_sizing_bench(values, tmp_path):
    # Compare the extracted cell's margin at tt_27 with the sizing bench's schematic run, a second simulation
    # that finds the inverter's threshold on a lone inverter instead of through the gate
    spreads = sizing.read_spreads(sizing.model_folder())
    corner = next(corner for corner in sizing.study_corners() if corner.name == "tt_27")
    design = sizing.Design("chosen", 300, 2295, 300, 6360, inverter_pmos_width=905)
    figures = sizing.run_corner(design, corner, spreads, tmp_path / "corner")
    extracted = next(value.value for value in values if value.row == "sum_line_margin" and value.where == "tt_27")
    assert extracted == pytest.approx(figures.margin, abs=0.005)


def test_static_current_against_hand_calculation(values):
    # Expect the threshold device's 1.5 units with no input high to set the worst static current
    extracted = next(value.value for value in values if value.row == "static_current" and value.where == "tt_27")
    assert extracted == pytest.approx(1.5, rel=0.1)
