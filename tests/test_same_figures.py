# Spec figures of two runs

import tomllib
from pathlib import Path

import pytest

from censusgate import same_figures
from censusgate.same_figures import Figure, FiguresError

FIXTURES = Path(__file__).parent / "fixtures" / "pivot"
BEFORE = FIXTURES / "biasgen_before.csv"
AFTER = FIXTURES / "biasgen_after.csv"
HEADER = "row,where,value,unit,netlist\n"
LIMITS = Path(__file__).resolve().parents[1] / "signoff" / "biasgen.limits.toml"


def write(tmp_path, name, lines):
    path = tmp_path / name
    path.write_text(HEADER + "".join(line + "\n" for line in lines))
    return path


# Hold BIASGEN's figures to the run before the pivot threshold was lowered
def test_saved_runs_hold():
    figures = same_figures.pair(same_figures.read(BEFORE), same_figures.read(AFTER))
    print("\n".join(same_figures.row_lines(figures)))
    assert len(figures) == 198
    assert all(figure.holds for figure in figures)


# Expect every row of BIASGEN's regulation and lowest-supply benches, whose decks set pivtol, at every
# corner, supply and load, in the saved runs
def test_saved_runs_cover_every_row_and_place():
    figures = same_figures.pair(same_figures.read(BEFORE), same_figures.read(AFTER))
    places = {}
    for figure in figures:
        places.setdefault(figure.row, set()).add(figure.where)
    specs = tomllib.loads(LIMITS.read_text())["spec"]
    benches = ("biasgen_regulation.", "biasgen_dropout.")
    assert set(places) == {spec["name"] for spec in specs if spec["figure"].startswith(benches)}
    assert {row: len(found) for row, found in places.items()} == {
        "target_bias_vdd": 36, "target_bias_vgg": 36, "i0_tracking": 36, "biasgen_vgg_floor": 36,
        "biasgen_replica_headroom": 36, "biasgen_lowest_vddx": 18}


@pytest.mark.parametrize("after, holds", [(0.0500999, True), (0.0501001, False), (0.0499001, True), (0.0498999, False)])
def test_volts_floor_just_either_side(after, holds):
    assert Figure("vgg_floor", "tt_27", "V", 0.05, after).holds == holds


@pytest.mark.parametrize("after, holds", [(0.50049, True), (0.50051, False), (0.49951, True), (0.49949, False)])
def test_volts_share_just_either_side(after, holds):
    assert Figure("vgg_floor", "tt_27", "V", 0.5, after).holds == holds


@pytest.mark.parametrize("after, holds", [(0.0209, True), (0.0211, False)])
def test_plain_floor_just_either_side(after, holds):
    assert Figure("i0_tracking", "tt_27", "", 0.02, after).holds == holds


@pytest.mark.parametrize("after, holds", [(-3.5034, True), (-3.5036, False)])
def test_plain_share_of_a_negative_value(after, holds):
    assert Figure("decision", "tt_27", "", -3.5, after).holds == holds


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_is_the_greatest_share(order):
    figures = [Figure("a", "tt_27", "V", 0.05, 0.05004), Figure("b", "tt_27", "V", 0.05, 0.05007)]
    assert same_figures.worst([figures[at] for at in order]).row == "b"


def test_worst_of_nothing():
    with pytest.raises(FiguresError, match="no figure"):
        same_figures.worst([])


def test_missing_file(tmp_path):
    with pytest.raises(FiguresError, match="missing"):
        same_figures.read(tmp_path / "values.csv")


def test_wrong_header(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,place,value,unit,netlist\nvgg_floor,tt_27,0.1,V,layout\n")
    with pytest.raises(FiguresError, match="header"):
        same_figures.read(path)


def test_garbled_value(tmp_path):
    with pytest.raises(FiguresError, match="unparsed value"):
        same_figures.read(write(tmp_path, "values.csv", ["vgg_floor,tt_27,0.1x,V,layout"]))


def test_value_not_finite(tmp_path):
    with pytest.raises(FiguresError, match="not finite"):
        same_figures.read(write(tmp_path, "values.csv", ["vgg_floor,tt_27,nan,V,layout"]))


def test_short_line(tmp_path):
    with pytest.raises(FiguresError, match="4 fields"):
        same_figures.read(write(tmp_path, "values.csv", ["vgg_floor,tt_27,0.1,V"]))


def test_unknown_unit(tmp_path):
    with pytest.raises(FiguresError, match="unit 'mV' has no floor"):
        same_figures.read(write(tmp_path, "values.csv", ["vgg_floor,tt_27,100,mV,layout"]))


def test_place_given_twice(tmp_path):
    with pytest.raises(FiguresError, match="given twice"):
        same_figures.read(write(tmp_path, "values.csv", ["vgg_floor,tt_27,0.1,V,layout", "vgg_floor,tt_27,0.2,V,layout"]))


def test_no_figure(tmp_path):
    with pytest.raises(FiguresError, match="no figure"):
        same_figures.read(write(tmp_path, "values.csv", []))


def test_place_missing_after(tmp_path):
    before = same_figures.read(write(tmp_path, "before.csv", ["vgg_floor,tt_27,0.1,V,layout", "vgg_floor,ss_m40,0.2,V,layout"]))
    after = same_figures.read(write(tmp_path, "after.csv", ["vgg_floor,tt_27,0.1,V,layout"]))
    with pytest.raises(FiguresError, match="missing after, first vgg_floor at ss_m40"):
        same_figures.pair(before, after)


def test_place_new_after(tmp_path):
    before = same_figures.read(write(tmp_path, "before.csv", ["vgg_floor,tt_27,0.1,V,layout"]))
    after = same_figures.read(write(tmp_path, "after.csv", ["vgg_floor,tt_27,0.1,V,layout", "vgg_floor,ss_m40,0.2,V,layout"]))
    with pytest.raises(FiguresError, match="new after, first vgg_floor at ss_m40"):
        same_figures.pair(before, after)


def test_unit_differs(tmp_path):
    before = same_figures.read(write(tmp_path, "before.csv", ["vgg_floor,tt_27,0.1,V,layout"]))
    after = same_figures.read(write(tmp_path, "after.csv", ["vgg_floor,tt_27,0.1,,layout"]))
    with pytest.raises(FiguresError, match="in 'V' before and '' after"):
        same_figures.pair(before, after)


def test_command_fails_on_a_moved_figure(tmp_path, capsys):
    before = write(tmp_path, "before.csv", ["vgg_floor,tt_27,0.1,V,layout", "vgg_floor,ss_m40,0.2,V,layout"])
    after = write(tmp_path, "after.csv", ["vgg_floor,tt_27,0.1,V,layout", "vgg_floor,ss_m40,0.2003,V,layout"])
    assert same_figures.main([str(before), str(after)]) == 1
    assert "worst vgg_floor at ss_m40: 0.2 to 0.2003" in capsys.readouterr().err


def test_command_passes_on_the_saved_runs(capsys):
    assert same_figures.main([str(BEFORE), str(AFTER), "--all"]) == 0
    assert "every figure within 0.1% or its unit's floor" in capsys.readouterr().out


def test_command_fails_on_a_garbled_file(tmp_path, capsys):
    garbled = write(tmp_path, "after.csv", ["vgg_floor,tt_27,x,V,layout"])
    assert same_figures.main([str(BEFORE), str(garbled)]) == 1
    assert "unparsed value" in capsys.readouterr().err
