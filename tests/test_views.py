# Views that OpenROAD and OpenSTA read

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from censusgate import build
from censusgate.char.worst import LibertyError, attribute, groups, library_group, table_values, top_level

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "views"
LEF_FOLDER = ROOT / "lef"
LIBERTY_FILES = sorted((ROOT / "lib").glob("*/*.lib"))
TT_27 = ROOT / "lib" / "tt_27" / "censusgate_tt_27.lib"

# Supplies as OpenROAD's global connections and OpenSTA's pg_pins read them
USES = {"VDD": "POWER", "VSS": "GROUND", "VGG": "POWER", "VBB": "GROUND"}
PG_TYPES = {"VDD": "primary_power", "VSS": "primary_ground", "VGG": "primary_power", "VBB": "pwell"}

# LEF classes of the cells with a duty of their own; every other row cell is plain CORE
CLASSES = {"TAP": "CORE WELLTAP", "FILL": "CORE SPACER", "TIEHI": "CORE TIEHIGH", "TIELO": "CORE TIELOW"}

# Drive INV_1 one percent past and one percent inside its slowest table slew
PAST, INSIDE = 1.01, 0.99


def macro_lines(name):
    return (LEF_FOLDER / f"{name}.lef").read_text().splitlines()


def pin_uses(lines):
    """Return each PIN's USE in a macro."""
    uses, pin = {}, None
    for line in lines:
        words = line.split()
        if words[:1] == ["PIN"]:
            pin = words[1]
        elif words[:1] == ["USE"] and pin is not None:
            uses[pin] = words[1]
        elif words[:1] == ["END"] and words[1:] == [pin]:
            pin = None
    return uses


def indices(body, template, number):
    """Return the values of one index of a table template."""
    found = [text for name, text in groups(body, "lu_table_template") if name == template]
    if len(found) != 1:
        raise LibertyError(f"{len(found)} templates {template}, expected one")
    match = re.search(rf'\bindex_{number}\s*\(\s*"([^"]*)"\s*\)', found[0])
    if not match:
        raise LibertyError(f"template {template} has no index_{number}")
    return [item.strip() for item in match[1].split(",")]


def slowest_slew(path):
    """Return the last slew index of INV_1's tables in a Liberty file, in ns."""
    _, body = library_group(path)
    return float(indices(body, "INV_1_delay", 1)[-1])


# LEF

@pytest.mark.parametrize("name", build.CELLS)
def test_lef_gives_the_supplies_their_uses(name):
    uses = pin_uses(macro_lines(name))
    print(f"views: {name} uses {uses}")
    assert {pin: uses.get(pin) for pin in USES} == USES
    assert all(use == "SIGNAL" for pin, use in uses.items() if pin not in USES)


@pytest.mark.parametrize("name", build.CELLS)
def test_lef_class(name):
    classes = [line.strip() for line in macro_lines(name) if line.strip().startswith("CLASS ")]
    assert classes == [f"CLASS {CLASSES.get(name, 'CORE')} ;"]


# Liberty

@pytest.mark.parametrize("path", LIBERTY_FILES, ids=[path.parent.name for path in LIBERTY_FILES])
def test_liberty_supplies(path):
    _, body = library_group(path)
    assert re.search(r"\bvoltage_map \(VGG, [0-9.]+\);", body)
    for cell, cell_body in groups(body, "cell"):
        types = {pin: attribute(pin_body, "pg_type") for pin, pin_body in groups(cell_body, "pg_pin")}
        assert types == PG_TYPES, cell
        for pin, pin_body in groups(cell_body, "pin"):
            assert attribute(top_level(pin_body), "related_power_pin") == "VDD", (cell, pin)
            assert attribute(top_level(pin_body), "related_ground_pin") == "VSS", (cell, pin)


@pytest.mark.parametrize("path", LIBERTY_FILES, ids=[path.parent.name for path in LIBERTY_FILES])
def test_liberty_limits_end_at_the_tables(path):
    _, body = library_group(path)
    cells = dict(groups(body, "cell"))
    templates = [name for name, _ in groups(body, "lu_table_template")]
    library_slowest = max((indices(body, name, 1)[-1] for name in templates), key=float)
    assert attribute(top_level(body), "default_max_transition") == library_slowest
    print(f"views: {path.parent.name} default_max_transition {library_slowest} ns")

    # Check each pin against its own cell's tables
    for cell, cell_body in cells.items():
        template = f"{cell}_delay"
        for pin, pin_body in groups(cell_body, "pin"):
            level = top_level(pin_body)
            direction = attribute(level, "direction")
            if direction == "input":
                assert attribute(level, "max_transition") == indices(body, template, 1)[-1], (cell, pin)
            else:
                assert attribute(level, "max_transition") == library_slowest, (cell, pin)
                if template in templates:
                    assert attribute(level, "max_capacitance") == indices(body, template, 2)[-1], (cell, pin)


def slowest_transition(body):
    """Return the slowest output slew that any transition table of a library gives, in ns."""
    slews = [value for _, cell_body in groups(body, "cell") for kind in ("rise_transition", "fall_transition")
             for _, table in groups(cell_body, kind) for value in table_values(table)]
    if not slews:
        raise LibertyError("the library has no transition table")
    return max(slews)


def input_limits(body, cell):
    """Return the max_transition of each input pin of a cell, in ns."""
    cell_body = dict(groups(body, "cell"))[cell]
    return {pin: float(attribute(top_level(pin_body), "max_transition")) for pin, pin_body in groups(cell_body, "pin")
            if attribute(top_level(pin_body), "direction") == "input"}


@pytest.mark.parametrize("cell", ["INV_1", "INV_2"])
@pytest.mark.parametrize("path", LIBERTY_FILES, ids=[path.parent.name for path in LIBERTY_FILES])
def test_inverters_take_every_slew_of_the_library(path, cell):
    _, body = library_group(path)
    slowest = slowest_transition(body)
    print(f"views: {path.parent.name} slowest table slew {slowest} ns, {cell} inputs {input_limits(body, cell)}")
    assert all(limit >= slowest for limit in input_limits(body, cell).values())


@pytest.mark.xfail(strict=True, reason="listed miss censusgate:todo:majority_slew_range: MAJ3_1's and FA_1's "
                                        "tables end where their delays halve, before the library's slowest slew")
@pytest.mark.parametrize("cell", ["MAJ3_1", "FA_1"])
@pytest.mark.parametrize("path", LIBERTY_FILES, ids=[path.parent.name for path in LIBERTY_FILES])
def test_majority_gate_takes_every_slew_of_the_library(path, cell):
    _, body = library_group(path)
    slowest = slowest_transition(body)
    print(f"views: {path.parent.name} slowest table slew {slowest} ns, {cell} inputs {input_limits(body, cell)}")
    assert all(limit >= slowest for limit in input_limits(body, cell).values())


@pytest.mark.parametrize("order", [0, 1])
def test_slowest_transition_takes_the_slower_cell_in_either_order(order):
    cells = ['cell (SLOW) { rise_transition (t) { values ("1, 40"); } }',
             'cell (FAST) { fall_transition (t) { values ("2, 3"); } }']
    body = "\n".join(cells if order == 0 else reversed(cells))
    assert slowest_transition(body) == 40


def test_slowest_transition_of_a_garbled_table_fails():
    with pytest.raises(LibertyError):
        slowest_transition('cell (BAD) { rise_transition (t) { values ("1, x4"); } }')


def test_slowest_transition_without_tables_fails():
    with pytest.raises(LibertyError, match="no transition table"):
        slowest_transition("cell (TIEHI) { area : 1; }")


def test_slowest_slew_of_a_garbled_liberty_fails(tmp_path):
    path = tmp_path / "garbled.lib"
    path.write_text(TT_27.read_text().replace("lu_table_template (INV_1_delay)", "lu_table_template (INV_9_delay)"))
    with pytest.raises(LibertyError, match="0 templates INV_1_delay"):
        slowest_slew(path)


# OpenROAD

def connect(lef_folder, netlist=CASES / "maj3_inverter.v"):
    """Run the global-connection script and return its exit status and output."""
    variables = dict(os.environ, LEF_FOLDER=str(lef_folder), LIBERTY=str(TT_27), NETLIST=str(netlist))
    completed = subprocess.run(["openroad", "-exit", "-no_init", str(CASES / "global_connect.tcl")],
                               env=variables, capture_output=True, text=True, timeout=120)
    output = completed.stdout + completed.stderr
    print(output)
    return completed.returncode, output


def changed_lef(tmp_path, name, old, new):
    """Copy the committed LEF and change one macro's text."""
    folder = tmp_path / "lef"
    shutil.copytree(LEF_FOLDER, folder)
    path = folder / f"{name}.lef"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    return folder


def test_openroad_joins_the_bias_lines_as_supplies():
    status, output = connect(LEF_FOLDER)
    assert status == 0
    assert "connect: every supply term and class as expected" in output
    assert "WARNING" not in output
    for instance in ("majority", "inverter", "tap"):
        for pin, use in USES.items():
            assert f"connect: {instance}/{pin}, pin {use}, on net {pin}, net {use}" in output
    for name, kind in CLASSES.items():
        assert f"class: {name} {kind.replace(' ', '_')}" in output


def test_openroad_refuses_an_analog_bias_pin(tmp_path):
    folder = changed_lef(tmp_path, "MAJ3_1", "  PIN VGG\n    DIRECTION INOUT ;\n    USE POWER ;",
                         "  PIN VGG\n    DIRECTION INOUT ;\n    USE ANALOG ;")
    status, output = connect(folder)
    assert status == 1
    assert "connect: majority/VGG should be POWER on net VGG" in output


def test_openroad_refuses_a_plain_tap(tmp_path):
    folder = changed_lef(tmp_path, "TAP", "CLASS CORE WELLTAP ;", "CLASS CORE ;")
    status, output = connect(folder)
    assert status == 1
    assert "class: TAP should be CORE_WELLTAP" in output


def test_openroad_fails_without_its_netlist(tmp_path):
    status, output = connect(LEF_FOLDER, tmp_path / "missing.v")
    assert status != 0
    assert "connect: every supply term" not in output


# OpenSTA

def input_slew(slew, liberty=TT_27):
    """Time INV_1 with a given input slew and return OpenSTA's exit status and output."""
    variables = dict(os.environ, LIBERTY=str(liberty), NETLIST=str(CASES / "inverter.v"), SLEW=f"{slew:.4f}")
    completed = subprocess.run(["sta", "-no_init", "-exit", str(CASES / "input_slew.tcl")],
                               env=variables, capture_output=True, text=True, timeout=120)
    output = completed.stdout + completed.stderr
    print(output)
    return completed.returncode, output


def test_slew_just_past_the_inverters_table_is_a_violation():
    status, output = input_slew(slowest_slew(TT_27) * PAST)
    assert status == 0
    assert "slew: done" in output
    assert re.search(r"^inverter/A\s+[0-9.]+\s+[0-9.]+\s+-[0-9.]+ \(VIOLATED\)$", output, re.M)


def test_slew_just_inside_the_inverters_table_is_none():
    status, output = input_slew(slowest_slew(TT_27) * INSIDE)
    assert status == 0
    assert "slew: done" in output
    assert "VIOLATED" not in output


def test_slew_check_fails_without_its_liberty(tmp_path):
    status, output = input_slew(1.0, tmp_path / "missing.lib")
    assert status != 0
    assert "slew: done" not in output
