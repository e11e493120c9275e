# PCell library tests

import math

import klayout.db as db
import pytest

from censusgate import pcells
from censusgate.pcells import DeviceError, draw_mos, draw_tap, to_nm

SITE_WIDTH = 480


@pytest.fixture
def layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def union(boxes):
    return (min(box[0] for box in boxes), min(box[1] for box in boxes),
            max(box[2] for box in boxes), max(box[3] for box in boxes))


def count(layout, cell, rules, name):
    return cell.shapes(layout.layer(*rules.layers[name])).size()


def bounds(cell):
    box = cell.bbox()
    return box.left, box.bottom, box.right, box.top


def expected_mos(rules, kind, width, length, gates):
    """Return the bounding box, contacts and gates of a MOS, from the drawing rules."""
    end = max(rules.Act_c, rules.Cnt_c + rules.Cnt_a + rules.Cnt_f)
    space = max(rules.Gat_b, 2 * rules.Cnt_f + rules.Cnt_a)
    extent = 2 * end + gates * length + (gates - 1) * space

    # Count contact rows and place the first
    step = rules.Cnt_a + rules.Cnt_b
    rows = (width - 2 * rules.Cnt_c - rules.Cnt_a) // step + 1
    span = rows * rules.Cnt_a + (rows - 1) * rules.Cnt_b
    first = (width - span) // 2 // 5 * 5

    # Collect Activ, gates, Metal1 strips, implant and well
    inset = end - rules.Cnt_f - rules.Cnt_a // 2
    metal_half = max(rules.M1_a, rules.Cnt_a) // 2
    boxes = [(0, 0, extent, width), (0, -rules.Gat_c, extent, width + rules.Gat_c),
             (inset - metal_half, first - rules.M1_c1,
              extent - inset + metal_half, first + span + rules.M1_c1)]
    if kind == "p":
        boxes.append((-rules.pSD_c, -rules.pSD_i, extent + rules.pSD_c, width + rules.pSD_i))
        boxes.append((-rules.NW_c, -rules.NW_c, extent + rules.NW_c, width + rules.NW_c))
    return union(boxes), (gates + 1) * rows, gates


def expected_tap(rules, kind, sites):
    """Return the bounding box and contacts of a tap, from the drawing rules."""
    margin = math.ceil(rules.Act_b / 10) * 5
    length = sites * SITE_WIDTH - 2 * margin
    height = rules.Cnt_a + 2 * rules.Cnt_c

    # Count contacts and place the first
    step = rules.Cnt_a + rules.Cnt_b
    contacts = (length - 2 * rules.Cnt_c - rules.Cnt_a) // step + 1
    span = contacts * rules.Cnt_a + (contacts - 1) * rules.Cnt_b
    first = (margin + (length - span) // 2) // 5 * 5

    # Collect Activ, Metal1 and implant or well
    enclosure = rules.pSD_c1 if kind == "ptap" else rules.NW_e
    metal_half = max(rules.M1_a, rules.Cnt_a) // 2
    boxes = [(margin, -height // 2, margin + length, height // 2),
             (first - rules.M1_c1, -metal_half, first + span + rules.M1_c1, metal_half),
             (margin - enclosure, -height // 2 - enclosure, margin + length + enclosure, height // 2 + enclosure)]
    return union(boxes), contacts


def test_import_registers_the_library():
    library = db.Library.library_by_name("censusgate")
    assert library is not None
    assert sorted(library.layout().pcell_names()) == ["isolated_nmos", "tap", "unit_mos"]


def test_register_again_returns_the_same_library():
    assert pcells.register() is db.Library.library_by_name("censusgate")


@pytest.mark.parametrize("kind", ["n", "p"])
@pytest.mark.parametrize("width, length, gates", [(0.3, 0.13, 1), (2.0, 10, 8)])
def test_unit_mos_from_the_library(layout, rules, kind, width, length, gates):
    cell = layout.create_cell("unit_mos", "censusgate", {"type": kind, "w": width, "l": length, "gates": gates})
    box, contacts, gate_count = expected_mos(rules, kind, round(width * 1000), round(length * 1000), gates)
    assert bounds(cell) == box
    assert count(layout, cell, rules, "Cont") == contacts
    assert count(layout, cell, rules, "GatPoly") == gate_count
    assert count(layout, cell, rules, "Activ") == 1


def test_smallest_nmos_in_numbers(layout):
    cell = layout.create_cell("unit_mos", "censusgate", {"type": "n", "w": 0.3, "l": 0.13, "gates": 1})
    assert bounds(cell) == (0, -180, 810, 480)


def test_largest_nmos_has_six_contact_rows(layout, rules):
    cell = layout.create_cell("unit_mos", "censusgate", {"type": "n", "w": 2.0, "l": 10, "gates": 8})
    assert count(layout, cell, rules, "Cont") == 9 * 6


def test_unit_mos_without_end_contacts(layout, rules):
    cell = layout.create_cell("unit_mos", "censusgate", {"type": "n", "w": 0.3, "l": 0.13, "gates": 2,
                                                        "left_contact": False, "right_contact": False})
    assert count(layout, cell, rules, "Cont") == 1
    assert count(layout, cell, rules, "Metal1") == 1


@pytest.mark.parametrize("kind", ["ntap", "ptap"])
@pytest.mark.parametrize("sites", [2, 20])
def test_tap_from_the_library(layout, rules, kind, sites):
    cell = layout.create_cell("tap", "censusgate", {"kind": kind, "sites": sites})
    box, contacts = expected_tap(rules, kind, sites)
    assert bounds(cell) == box
    assert count(layout, cell, rules, "Cont") == contacts
    assert count(layout, cell, rules, "GatPoly") == 0


def test_smallest_ptap_in_numbers(layout):
    cell = layout.create_cell("tap", "censusgate", {"kind": "ptap", "sites": 2})
    assert bounds(cell) == (75, -180, 885, 180)


def test_width_under_the_least_contactable(layout, rules):
    with pytest.raises(DeviceError, match="width 295 nm cannot hold a contact, at least 300 nm"):
        draw_mos(layout, layout.create_cell("device"), rules, "n", 295, 130, 1)


def test_length_under_gat_a(layout, rules):
    with pytest.raises(DeviceError, match="gate length 125 nm is under Gat.a 130 nm"):
        draw_mos(layout, layout.create_cell("device"), rules, "n", 300, 125, 1)


def test_no_gates(layout, rules):
    with pytest.raises(DeviceError, match="at least one gate, not 0"):
        draw_mos(layout, layout.create_cell("device"), rules, "n", 300, 130, 0)


def test_off_grid_width(layout, rules):
    with pytest.raises(DeviceError, match="grid"):
        draw_mos(layout, layout.create_cell("device"), rules, "n", 302, 130, 1)


def test_off_grid_width_in_um():
    with pytest.raises(DeviceError, match="0.302 um is off the 5 nm grid"):
        to_nm(0.302)


def test_unknown_device_type(layout, rules):
    with pytest.raises(DeviceError, match="device type 'x' is neither n nor p"):
        draw_mos(layout, layout.create_cell("device"), rules, "x", 300, 130, 1)


def test_unknown_tap_kind(layout, rules):
    with pytest.raises(DeviceError, match="tap kind 'xtap' is neither ntap nor ptap"):
        draw_tap(layout, layout.create_cell("tap"), rules, "xtap", 2)


def test_one_site_tap_holds_no_contact(layout, rules):
    with pytest.raises(DeviceError, match="a tap of 1 sites cannot hold a contact"):
        draw_tap(layout, layout.create_cell("tap"), rules, "ptap", 1)
