# Yardstick areas on the kit's cells

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "yardstick"
FIXTURES = Path(__file__).parent / "fixtures" / "yardstick"
LIBERTY = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"

# Stand in for Yosys by writing a saved stat output where the script expects it
# The variable STAT_CELL names the saved output for CELL, and "none" writes nothing.
FAKE_YOSYS = """#!/bin/sh
while [ $# -gt 0 ]; do
    [ "$1" = -s ] && script=$2
    shift
done
statistics=$(sed -n 's/^tee -o \\([^ ]*\\) .*/\\1/p' "$script")
cell=$(basename "$statistics" .stat)
eval "case=\\${STAT_$cell:-}"
[ -n "$case" ] || { echo "fake yosys: no stat case for $cell" >&2; exit 1; }
echo "fake yosys: $cell from $case"
mkdir -p "$(dirname "$statistics")"
[ "$case" = none ] || cp "$case" "$statistics"
"""

FULL_ADDER_LINE = ("yardstick: FA_1 area_um2=48.951000 cells=sg13g2_a21oi_1x1,sg13g2_a22oi_1x1,sg13g2_inv_1x1,"
                   "sg13g2_nand3_1x1,sg13g2_nor2_1x2")
MAJORITY_LINE = "yardstick: MAJ3_1 area_um2=23.587200 cells=sg13g2_nand2_1x2,sg13g2_o21ai_1x1"


def run(folder, cells, environment=None):
    print(f"yardstick: running run.sh {' '.join(cells)}")
    completed = subprocess.run(["bash", str(folder / "flow" / "yardstick" / "run.sh"), *cells],
                               capture_output=True, text=True, timeout=300,
                               env=environment or dict(os.environ))
    return completed.returncode, completed.stdout + completed.stderr


@pytest.fixture
def copy(tmp_path):
    """Copy the yardstick scripts and the cells' models into an empty project folder."""
    shutil.copytree(ROOT / "flow" / "yardstick", tmp_path / "flow" / "yardstick")
    (tmp_path / "cells").mkdir()
    for cell in ("MAJ3_1", "FA_1"):
        shutil.copy(ROOT / "cells" / f"{cell}.v", tmp_path / "cells" / f"{cell}.v")
    return tmp_path


def with_fake_yosys(folder, **cases):
    bin_folder = folder / "bin"
    bin_folder.mkdir()
    (bin_folder / "yosys").write_text(FAKE_YOSYS)
    (bin_folder / "yosys").chmod(0o755)
    environment = dict(os.environ, PATH=f"{bin_folder}:{os.environ['PATH']}")
    for cell, case in cases.items():
        environment[f"STAT_{cell}"] = str(case)
    return environment


def liberty_area(cell):
    """Read one cell's area from the kit's typical Liberty."""
    text = LIBERTY.read_text()
    match = re.search(r"cell\s*\(\s*\"?" + cell + r"\"?\s*\)\s*\{\s*area\s*:\s*([0-9.]+)", text)
    assert match, cell
    return float(match.group(1))


@pytest.mark.parametrize("cell", ["MAJ3_1", "FA_1"])
def test_mapping_against_the_liberty_areas(copy, cell):
    print(f"yardstick: mapping {cell} with Yosys and ABC")
    status, output = run(copy, [cell])
    assert status == 0, output
    match = re.search(rf"yardstick: {cell} area_um2=([0-9.]+) cells=(\S+)", output)
    assert match, output

    # Add up the chosen cells' areas from the Liberty file
    total = 0.0
    for item in match.group(2).split(","):
        name, count = item.rsplit("x", 1)
        total += int(count) * liberty_area(name)
    assert float(match.group(1)) == pytest.approx(total, abs=1e-4)


def prove(cell, netlist):
    """Prove a mapped netlist equal to the cell's model on the Liberty's functions."""
    script = (f"read_verilog {ROOT / 'cells' / cell}.v; rename {cell} gold; "
              f"read_verilog {netlist}; rename {cell} gate; "
              f"read_liberty -ignore_miss_func {LIBERTY}; "
              "miter -equiv -flatten -make_assert gold gate miter; hierarchy -top miter; "
              "sat -verify -prove-asserts miter")
    completed = subprocess.run(["yosys", "-p", script], capture_output=True, text=True, timeout=300)
    return completed.returncode, completed.stdout + completed.stderr


@pytest.mark.parametrize("cell", ["MAJ3_1", "FA_1"])
def test_mapping_computes_the_model(copy, cell):
    print(f"yardstick: mapping {cell} and proving it against its model")
    status, output = run(copy, [cell])
    assert status == 0, output
    status, output = prove(cell, copy / "build" / "yardstick" / f"{cell}.mapped.v")
    assert status == 0, output
    assert "SAT proof finished - no model found: SUCCESS!" in output


def test_proof_finds_a_wrong_cell(copy):
    print("yardstick: proving FA_1 with its nand3 swapped for a nor3")
    status, output = run(copy, ["FA_1"])
    assert status == 0, output

    # Swap one chosen cell for another of the same pins
    mapped = (copy / "build" / "yardstick" / "FA_1.mapped.v").read_text()
    assert mapped.count("sg13g2_nand3_1 ") == 1, mapped
    wrong = copy / "wrong.v"
    wrong.write_text(mapped.replace("sg13g2_nand3_1 ", "sg13g2_nor3_1 "))

    status, output = prove("FA_1", wrong)
    assert status != 0
    assert "SAT proof finished - model found: FAIL!" in output


def test_both_cells_in_order(copy):
    print("yardstick: reading saved outputs of MAJ3_1 and FA_1")
    status, output = run(copy, ["MAJ3_1", "FA_1"],
                         with_fake_yosys(copy, MAJ3_1=CASES / "good.stat", FA_1=FIXTURES / "FA_1.stat"))
    assert status == 0, output
    lines = [line for line in output.splitlines() if "area_um2=" in line]
    assert lines == [MAJORITY_LINE, FULL_ADDER_LINE]


def test_saved_majority_output_parses(copy):
    status, output = run(copy, ["MAJ3_1"], with_fake_yosys(copy, MAJ3_1=CASES / "good.stat"))
    assert status == 0, output
    assert MAJORITY_LINE in output


def test_saved_full_adder_output_parses(copy):
    status, output = run(copy, ["FA_1"], with_fake_yosys(copy, FA_1=FIXTURES / "FA_1.stat"))
    assert status == 0, output
    assert FULL_ADDER_LINE in output


def test_area_just_above_zero_parses(copy):
    status, output = run(copy, ["FA_1"], with_fake_yosys(copy, FA_1=CASES / "FA_1_tiny_area.stat"))
    assert status == 0, output
    assert "yardstick: FA_1 area_um2=0.000001 " in output


@pytest.mark.parametrize("case, problem", [
    ("garbled_cell.stat", "cannot parse cell line"),
    ("no_area.stat", "no chip area line"),
    ("miscounted.stat", "cell counts add up to 2, not 3"),
])
def test_bad_majority_output_fails(copy, case, problem):
    status, output = run(copy, ["MAJ3_1"], with_fake_yosys(copy, MAJ3_1=CASES / case))
    assert status != 0
    assert problem in output


@pytest.mark.parametrize("case, problem", [
    ("none", "yosys wrote no stat output"),
    ("/dev/null", "yosys wrote no stat output"),
    (CASES / "FA_1_garbled_cell.stat", "cannot parse cell line: '        1    5.4#3   sg13g2_inv_1'"),
    (CASES / "FA_1_garbled_area.stat", "cannot parse area line"),
    (CASES / "FA_1_two_points.stat", "cannot parse area line"),
    (CASES / "FA_1_no_area.stat", "no chip area line"),
    (CASES / "FA_1_no_total.stat", "no cell total"),
    (CASES / "FA_1_no_cells.stat", "no cells in"),
    (CASES / "FA_1_no_section.stat", "no stat section for FA_1"),
    (CASES / "FA_1_two_sections.stat", "second stat section for FA_1"),
    (CASES / "good.stat", "unexpected stat section 'MAJ3_1'"),
    (CASES / "FA_1_undercounted.stat", "cell counts add up to 5, not 6"),
    (CASES / "FA_1_overcounted.stat", "cell counts add up to 7, not 6"),
    (CASES / "FA_1_zero_area.stat", "chip area is zero"),
])
def test_bad_full_adder_output_fails(copy, case, problem):
    status, output = run(copy, ["FA_1"], with_fake_yosys(copy, FA_1=case))
    assert status != 0, output
    assert problem in output
    assert "area_um2=" not in output


def test_second_cell_failure_fails_the_run(copy):
    status, output = run(copy, ["MAJ3_1", "FA_1"],
                         with_fake_yosys(copy, MAJ3_1=CASES / "good.stat", FA_1=CASES / "FA_1_zero_area.stat"))
    assert status != 0
    assert MAJORITY_LINE in output
    assert "chip area is zero" in output


def test_failing_yosys_fails(copy):
    status, output = run(copy, ["FA_1"], with_fake_yosys(copy))
    assert status != 0
    assert "yosys failed on FA_1" in output


@pytest.mark.parametrize("cells", [["FA_1"], ["MAJ3_1", "FA_1"]])
def test_missing_kit_fails(copy, cells):
    status, output = run(copy, cells, dict(os.environ, PDK_ROOT=str(copy / "nokit")))
    assert status != 0
    assert "no Liberty file" in output


def test_unset_kit_fails(copy):
    environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    status, output = run(copy, ["FA_1"], environment)
    assert status != 0
    assert "PDK_ROOT is not set" in output


def test_cell_without_model_fails_before_yosys(copy):
    (copy / "cells" / "FA_1.v").unlink()
    status, output = run(copy, ["MAJ3_1", "FA_1"], with_fake_yosys(copy, MAJ3_1=CASES / "good.stat"))
    assert status != 0
    assert "no Verilog model cells/FA_1.v for FA_1" in output
    assert "fake yosys" not in output


@pytest.mark.parametrize("cells, problem", [
    ([], "name at least one cell"),
    (["FA-1"], "bad cell name 'FA-1'"),
])
def test_bad_cell_names_fail(copy, cells, problem):
    status, output = run(copy, cells)
    assert status != 0
    assert problem in output
