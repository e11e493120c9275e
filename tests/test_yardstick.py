# Yardstick area of the kit's majority

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "yardstick"
LIBERTY = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"

# Stand in for Yosys by writing a saved stat output where the script expects it
FAKE_YOSYS = """#!/bin/sh
mkdir -p build/yardstick
cp "$STAT_CASE" build/yardstick/maj3.stat
"""


def run(folder, environment=None):
    completed = subprocess.run(["bash", str(folder / "flow" / "yardstick" / "run.sh")], capture_output=True,
                               text=True, timeout=300, env=environment or dict(os.environ))
    return completed.returncode, completed.stdout + completed.stderr


@pytest.fixture
def copy(tmp_path):
    """Copy the yardstick scripts into an empty project folder."""
    shutil.copytree(ROOT / "flow" / "yardstick", tmp_path / "flow" / "yardstick")
    (tmp_path / "cells").mkdir()
    shutil.copy(ROOT / "cells" / "MAJ3_1.v", tmp_path / "cells" / "MAJ3_1.v")
    return tmp_path


def with_fake_yosys(folder, case):
    bin_folder = folder / "bin"
    bin_folder.mkdir()
    (bin_folder / "yosys").write_text(FAKE_YOSYS)
    (bin_folder / "yosys").chmod(0o755)
    return dict(os.environ, PATH=f"{bin_folder}:{os.environ['PATH']}", STAT_CASE=str(CASES / case))


def liberty_area(cell):
    """Read one cell's area from the kit's typical Liberty."""
    text = LIBERTY.read_text()
    match = re.search(r"cell\s*\(\s*\"?" + cell + r"\"?\s*\)\s*\{\s*area\s*:\s*([0-9.]+)", text)
    assert match, cell
    return float(match.group(1))


def test_maj3_against_the_liberty_areas(copy):
    print("yardstick: mapping MAJ3_1 with Yosys and ABC")
    status, output = run(copy)
    assert status == 0, output
    match = re.search(r"yardstick: MAJ3_1 area_um2=([0-9.]+) cells=(\S+)", output)
    assert match, output

    # Add up the chosen cells' areas from the Liberty file
    total = 0.0
    for item in match.group(2).split(","):
        cell, count = item.rsplit("x", 1)
        total += int(count) * liberty_area(cell)
    assert float(match.group(1)) == pytest.approx(total, abs=1e-4)


def test_saved_output_parses(copy):
    status, output = run(copy, with_fake_yosys(copy, "good.stat"))
    assert status == 0, output
    assert "area_um2=23.587200 cells=sg13g2_nand2_1x2,sg13g2_o21ai_1x1" in output


@pytest.mark.parametrize("case, problem", [
    ("garbled_cell.stat", "cannot parse cell line"),
    ("no_area.stat", "no chip area line"),
    ("miscounted.stat", "cell counts add up to 2, not 3"),
])
def test_bad_output_fails(copy, case, problem):
    status, output = run(copy, with_fake_yosys(copy, case))
    assert status != 0
    assert problem in output


def test_missing_kit_fails(copy):
    status, output = run(copy, dict(os.environ, PDK_ROOT=str(copy / "nokit")))
    assert status != 0
    assert "no Liberty file" in output
