# MAJ3_1 row figures

import dataclasses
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


# FA_1's rows against MAJ3_1's
def fa1_changed(values, change):
    """Change the value of every FA_1 row, given the row, the place and MAJ3_1's value of the same figure."""
    majority = {(value.row, value.where): value.value for value in values}
    names = {row: majority_row for row, majority_row, *_ in rows.FA1_ROWS}
    return [dataclasses.replace(value, value=change(value.row, value.where, majority[(names[value.row], value.where)]))
            if value.row in names else value for value in values]


def test_fa1_table_from_saved_values(values, limits):
    print("rows: tabulating FA_1's saved values")
    text = rows.fa1_text(values, limits, "saved")
    assert "fa1_sum_line_margin          mV" in text
    assert text.endswith("Every difference lies within its allowance.\n")


def test_committed_fa1_table_is_current(values, limits):
    committed = (ROOT / "doc" / "fa1_rows.txt").read_text()
    assert committed == rows.fa1_text(values, limits, "build/signoff/central/spec/values.csv")


# Compare FA_1's figures with MAJ3_1's at each corner, a second simulation of the same gate
def test_fa1_agrees_with_majority(values):
    for row, majority_row, factor, unit, allowed in rows.FA1_ROWS:
        corner, difference = rows.greatest_difference(rows.differences(values, row, majority_row, factor))
        print(f"rows: {row} less {majority_row}: greatest {difference:+.4f} {unit} at {corner}, allowed {allowed:g}")
    assert rows.disagreements(values) == []


# Catch a factor of 2 either way and a swapped sense in each FA_1 row
@pytest.mark.parametrize("scale", [2.0, 0.5, -1.0])
def test_fa1_factor_or_sense_disagrees(values, scale):
    changed = fa1_changed(values, lambda row, where, majority: majority * scale)
    found = rows.disagreements(changed)
    print(f"rows: FA_1 rows at {scale:g} of MAJ3_1's: {len(found)} disagreements")
    assert [line.split()[0] for line in found] == [row for row, *_ in rows.FA1_ROWS]


@pytest.mark.parametrize("row", [row for row, *_ in rows.FA1_ROWS])
@pytest.mark.parametrize("share, agrees", [(0.99, True), (1.01, False), (-0.99, True), (-1.01, False)])
def test_fa1_difference_just_either_side(values, row, share, agrees):
    _, _, factor, _, allowed = next(entry for entry in rows.FA1_ROWS if entry[0] == row)

    # Move one row at one corner by a share of its allowance, and hold every other at MAJ3_1's value
    def change(changed_row, where, majority):
        moved = changed_row == row and where == "ss_m40"
        return majority + share * allowed / factor if moved else majority

    assert (rows.disagreements(fa1_changed(values, change)) == []) == agrees


@pytest.mark.parametrize("order", [(("tt_27", 0.2), ("ss_125", -0.5)), (("ss_125", -0.5), ("tt_27", 0.2))])
def test_greatest_difference_either_order(order):
    assert rows.greatest_difference(dict(order)) == ("ss_125", -0.5)


def test_greatest_difference_of_nothing():
    with pytest.raises(rows.RowsError, match="no difference"):
        rows.greatest_difference({})


def test_fa1_corner_missing_from_a_row(tmp_path, limits):
    path = copy_with(tmp_path, lambda text: "\n".join(
        line for line in text.splitlines() if not line.startswith("fa1_threshold_ratio_two_high,ss_m40,")) + "\n")
    with pytest.raises(rows.RowsError, match="fa1_threshold_ratio_two_high has no value at ss_m40"):
        rows.fa1_text(rows.read_values(path), limits, "changed")


def test_majority_corner_missing_from_a_compared_row(tmp_path):
    path = copy_with(tmp_path, lambda text: "\n".join(
        line for line in text.splitlines() if not line.startswith("sum_line_margin,fs_125,")) + "\n")
    with pytest.raises(rows.RowsError, match="sum_line_margin has no value at fs_125"):
        rows.disagreements(rows.read_values(path))


# BIASGEN's rows
CORNER_STUDY = ROOT / "doc" / "corner_study.txt"
BIASGEN_VALUES = VALUES.parent / "biasgen_values.csv"
BIASGEN_LIMITS = ROOT / "signoff" / "biasgen.limits.toml"


@pytest.fixture(scope="module")
def biasgen_values():
    return rows.read_values(BIASGEN_VALUES)


@pytest.fixture(scope="module")
def biasgen_limits():
    return rows.read_limits(BIASGEN_LIMITS)


def copy_biasgen_with(tmp_path, change):
    """Copy BIASGEN's saved values and change their text."""
    path = tmp_path / "biasgen_values.csv"
    path.write_text(change(BIASGEN_VALUES.read_text()))
    return path


@pytest.mark.parametrize("order", [(-0.03, 0.02), (0.02, -0.03)])
def test_worst_of_a_band_is_the_nearer_a_bound(order):
    assert rows.Limit(-0.05, 0.05).worst(list(order)) == -0.03


@pytest.mark.parametrize("value, holds", [(0.0499, True), (0.0501, False), (-0.0499, True), (-0.0501, False)])
def test_band_just_either_side(value, holds):
    assert rows.Limit(-0.05, 0.05).holds(value) == holds


def test_biasgen_table_from_saved_values(biasgen_values, biasgen_limits):
    print("rows: tabulating BIASGEN's saved values")
    text = rows.biasgen_text(biasgen_values, biasgen_limits, "saved")
    assert "i0_tracking              %      1.08 rated" in text
    assert text.count("\ntarget_bias_vdd ") == 4


def test_biasgen_corner_missing_from_a_row(tmp_path, biasgen_limits):
    path = copy_biasgen_with(tmp_path, lambda text: "\n".join(
        line for line in text.splitlines() if not line.startswith("i0_tracking,ss_125 load=1 vddx=1.08,")) + "\n")
    with pytest.raises(rows.RowsError, match="i0_tracking has no value at VDDX 1.08 V, load 1, at ss_125"):
        rows.biasgen_text(rows.read_values(path), biasgen_limits, "changed")


def test_biasgen_place_without_its_supply(tmp_path, biasgen_limits):
    path = copy_biasgen_with(tmp_path, lambda text: text.replace("i0_tracking,tt_27 load=0 vddx=1.08,", "i0_tracking,tt_27 load=0,"))
    with pytest.raises(rows.RowsError, match="is not a corner, VDDX and load"):
        rows.biasgen_text(rows.read_values(path), biasgen_limits, "changed")


def test_committed_biasgen_table_is_current(biasgen_values, biasgen_limits):
    committed = (ROOT / "doc" / "biasgen_rows.txt").read_text()
    hot = rows.read_values(VALUES.parent / "extended_values.csv")
    assert rows.biasgen_text(biasgen_values, biasgen_limits, "build/signoff/biasgen/spec/values.csv", hot,
                             "build/signoff/extended/spec/values.csv") == committed


def test_steps_table_from_saved_values(biasgen_values, biasgen_limits):
    print("rows: tabulating BIASGEN's saved step values")
    lines = rows.steps_table(biasgen_values, biasgen_limits)
    assert sum(line.startswith("biasgen_vgg_disturbance ") for line in lines) == 6
    assert any(line.startswith("biasgen_quiet_margin") and "0 to 3 high" in line for line in lines)


def test_steps_corner_missing_from_a_row(tmp_path, biasgen_limits):
    path = copy_biasgen_with(tmp_path, lambda text: "\n".join(
        line for line in text.splitlines()
        if not line.startswith("biasgen_vgg_disturbance,ss_125 pair=2 vddx=1.08,")) + "\n")
    with pytest.raises(rows.RowsError, match="biasgen_vgg_disturbance has no value at VDDX 1.08 V, pair 2, at ss_125"):
        rows.steps_table(rows.read_values(path), biasgen_limits)


def test_steps_place_without_its_pair(tmp_path, biasgen_limits):
    path = copy_biasgen_with(tmp_path, lambda text: text.replace(
        "biasgen_quiet_margin,tt_27 pair=1 vddx=1.08,", "biasgen_quiet_margin,tt_27 vddx=1.08,"))
    with pytest.raises(rows.RowsError, match="is not a corner, VDDX and pair of steps"):
        rows.steps_table(rows.read_values(path), biasgen_limits)


@pytest.mark.parametrize("first, second, worst", [(0.4, 1.7, "ss_125"), (1.7, 0.4, "tt_27")])
def test_steps_worst_in_both_orders(tmp_path, biasgen_limits, first, second, worst):
    def change(text):
        lines = []
        for line in text.splitlines():
            if line.startswith("biasgen_vgg_disturbance,") and "pair=1 vddx=1.08," in line:
                value = {"tt_27": first, "ss_125": second}.get(line.split(",")[1].split()[0], 0.1)
                fields = line.split(",")
                fields[2] = str(value)
                line = ",".join(fields)
            lines.append(line)
        return "\n".join(lines) + "\n"
    path = copy_biasgen_with(tmp_path, change)
    (line,) = [item for item in rows.steps_table(rows.read_values(path), biasgen_limits)
               if item.startswith("biasgen_vgg_disturbance") and " 1.08 2 to 1 high" in item]
    assert line.split()[-2:] == ["1.70", worst]


STEP_CASES = Path(__file__).parent / "cases" / "rows"


def test_step_runs_read_each_figure_and_skip_a_stopped_run():
    values = rows.read_step_runs(STEP_CASES / "steps_runs")
    assert {value.where for value in values} == {"tt_27 pair=1 vddx=1.08"}
    found = {value.row: value.value for value in values}
    assert found["biasgen_vgg_disturbance"] == pytest.approx(0.67578)
    assert found["biasgen_quiet_margin"] == pytest.approx(0.133)
    assert len(found) == 5


@pytest.mark.parametrize("case, message", [
    ("steps_partial", "not all of"),
    ("steps_misnamed", "not a folder of corner, pair and VDDX"),
    ("steps_no_log", "run.log: missing"),
    ("missing", "no run folders"),
])
def test_step_runs_refuse_a_broken_folder(case, message):
    with pytest.raises(rows.RowsError, match=message):
        rows.read_step_runs(STEP_CASES / case)


def test_before_table_marks_a_run_without_figures(biasgen_limits):
    values = rows.read_values(VALUES.parent / "biasgen_steps_before_values.csv")
    values = [value for value in values if value.where != "tt_27 pair=1 vddx=1.08"]
    lines = rows.steps_table(values, biasgen_limits, allow_missing=True)
    assert any(line.startswith("biasgen_vgg_disturbance") and " 1.08 2 to 1 high     n/a" in line for line in lines)
    with pytest.raises(rows.RowsError, match="has no value at VDDX 1.08 V, pair 1, at tt_27"):
        rows.steps_table(values, biasgen_limits)


def test_committed_steps_before_table_is_current(biasgen_limits):
    before = rows.read_values(VALUES.parent / "biasgen_steps_before_values.csv")
    committed = (ROOT / "doc" / "biasgen_steps_before.txt").read_text()
    source = "build/signoff/biasgen_before.sim.biasgen_steps/spec/biasgen_steps"
    assert rows.steps_before_text(before, biasgen_limits, source) == committed


def study_line(corner, fields):
    """Read a corner's line of the corner study's table whose lines have that many fields."""
    for line in CORNER_STUDY.read_text().splitlines():
        if line.split()[:1] == [corner] and len(line.split()) == fields:
            return line.split()
    raise AssertionError(f"no line of {fields} fields for {corner} in the corner study")


# Compare the probe's current with a hand calculation, once, at tt_27 with no load and VDDX 1.08 V
def test_i0_tracking_against_hand_calculation(biasgen_values):
    where = "tt_27 load=0 vddx=1.08"
    measured = {value.row: value.value for value in biasgen_values if value.where == where}

    # Read the VDD step for 10% more current, the VDD limit and the unit's current at the array's VDD
    vdd_step = float(study_line("tt_27", 9)[7]) * 1e-3
    vdd_limit = float(study_line("tt_27", 5)[1]) * 1e-3
    unit_at_array_vdd = float(study_line("tt_27", 8)[5])

    # Move that current by 10% for each step of BIASGEN's VDD error
    vdd_error = measured["target_bias_vdd"] * vdd_limit
    hand = unit_at_array_vdd * 1.1 ** (vdd_error / vdd_step) - 1
    print(f"rows: I0 error {measured['i0_tracking']:.4f} measured, {hand:.4f} by hand")
    assert measured["i0_tracking"] == pytest.approx(hand, abs=0.003)
