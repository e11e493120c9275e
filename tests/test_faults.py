# Seeded fault patches

import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from censusgate import rules as kit_rules

ROOT = Path(__file__).resolve().parents[1]
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def build_copy(folder, patch=None):
    """Copy the generator and cells, plant a patch, and build INV_1."""
    shutil.copytree(ROOT / "censusgate", folder / "censusgate")
    shutil.copytree(ROOT / "cells", folder / "cells")
    if patch is not None:
        subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=folder, check=True, capture_output=True)
    subprocess.run([sys.executable, "-m", "censusgate.build", "--out", "build", "INV_1"], cwd=folder, check=True,
                   capture_output=True)
    layout = db.Layout()
    layout.read(str(folder / "build" / "gds" / "INV_1.gds"))
    return layout


def metal1(layout):
    layer = layout.layer(*kit_rules.load().layers["Metal1"])
    return db.Region(layout.top_cell().begin_shapes_rec(layer)).merged()


@pytest.mark.parametrize("patch", PATCHES, ids=[patch.stem for patch in PATCHES])
def test_patch_says_it_is_a_test_bug(patch):
    first = patch.read_text().splitlines()[0]
    assert first.startswith("Deliberate test bug"), first


def test_rail_space_patch_changes_the_drawn_cell(tmp_path):
    clean = metal1(build_copy(tmp_path / "clean"))
    planted = metal1(build_copy(tmp_path / "planted", ROOT / "tests" / "faults" / "solver_rail_space.patch"))

    # Check the patch binds: the drawn Metal1 moves
    assert not (clean ^ planted).is_empty()

    # Check the planted cell now breaks M1.b and the clean one does not
    space = kit_rules.load().M1_b
    assert clean.space_check(space).is_empty()
    assert not planted.space_check(space).is_empty()
