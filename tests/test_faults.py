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


def build_copy(folder, patch=None, cell="INV_1"):
    """Copy the generator and cells, plant a patch, and build one cell."""
    print(f"faults: building {cell} in {folder.name}")
    shutil.copytree(ROOT / "censusgate", folder / "censusgate")
    shutil.copytree(ROOT / "cells", folder / "cells")
    if patch is not None:
        subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=folder, check=True, capture_output=True)
    subprocess.run([sys.executable, "-m", "censusgate.build", "--out", "build", cell], cwd=folder, check=True,
                   capture_output=True)
    layout = db.Layout()
    layout.read(str(folder / "build" / "gds" / f"{cell}.gds"))
    return layout


def shapes(layout, name):
    layer = layout.layer(*kit_rules.load().layers[name])
    return db.Region(layout.top_cell().begin_shapes_rec(layer)).merged()


def metal1(layout):
    return shapes(layout, "Metal1")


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


@pytest.fixture(scope="module")
def clean_majority(tmp_path_factory):
    return build_copy(tmp_path_factory.mktemp("clean"), cell="MAJ3_1")


def test_threshold_width_patch_widens_only_the_threshold_device(clean_majority, tmp_path):
    planted = build_copy(tmp_path / "planted", ROOT / "tests" / "faults" / "threshold_width.patch", "MAJ3_1")
    clean_activ, planted_activ = shapes(clean_majority, "Activ"), shapes(planted, "Activ")

    # Expect each strip of the threshold device one grid step taller at the same length, and every other Activ alike
    clean_boxes = sorted((shape.bbox() for shape in clean_activ.each()), key=lambda box: (box.left, box.bottom))
    planted_boxes = sorted((shape.bbox() for shape in planted_activ.each()), key=lambda box: (box.left, box.bottom))
    assert len(clean_boxes) == len(planted_boxes)
    grown = [(clean, planted) for clean, planted in zip(clean_boxes, planted_boxes) if clean != planted]
    assert len(grown) == 3
    for clean, planted in grown:
        assert planted.height() - clean.height() == kit_rules.GRID_NM
        assert (planted.left, planted.right) == (clean.left, clean.right)


def test_vgg_cut_patch_removes_only_the_drop_via(clean_majority, tmp_path):
    planted = build_copy(tmp_path / "planted", ROOT / "tests" / "faults" / "vgg_cut.patch", "MAJ3_1")
    clean_vias = shapes(clean_majority, "Via1")
    planted_vias = shapes(planted, "Via1")
    assert clean_vias.count() - planted_vias.count() == 1
    assert (planted_vias - clean_vias).is_empty()
    assert (shapes(planted, "Metal2") ^ shapes(clean_majority, "Metal2")).is_empty()


def test_carry_wire_patch_removes_only_the_carry_wire(tmp_path):
    clean = build_copy(tmp_path / "clean", cell="FA_1")
    planted = build_copy(tmp_path / "planted", ROOT / "tests" / "faults" / "fa1_carry_wire.patch", "FA_1")

    # Expect the two Via1 on the carry's pins gone, and only Metal2 taken away
    clean_vias, planted_vias = shapes(clean, "Via1"), shapes(planted, "Via1")
    assert clean_vias.count() - planted_vias.count() == 2
    assert (planted_vias - clean_vias).is_empty()
    removed = shapes(clean, "Metal2") - shapes(planted, "Metal2")
    assert removed.count() == 1
    assert (shapes(planted, "Metal2") - shapes(clean, "Metal2")).is_empty()

    # Expect the removed Metal2 to hold both removed vias, and nothing else to change
    print(f"faults: removed Metal2 {removed.bbox()}")
    assert ((clean_vias - planted_vias) - removed).is_empty()
    for layer in ("Metal1", "Metal3", "Via2"):
        assert (shapes(clean, layer) ^ shapes(planted, layer)).is_empty()
