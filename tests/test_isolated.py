# Isolated nMOS PCell and its row fit

import klayout.db as db
import pytest

from censusgate import pcells, solver
from censusgate import template as row
from censusgate.pcells import DeviceError, IsolatedGeometry, area_side, tie_length


@pytest.fixture
def layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def region(layout, cell, rules, name):
    return db.Region(cell.begin_shapes_rec(layout.layer(*rules.layers[name]))).merged()


def variant(layout, **params):
    cell = layout.create_cell("isolated_nmos", pcells.LIBRARY_NAME, params)
    assert cell is not None and not cell.bbox().empty()
    return cell


@pytest.mark.parametrize("params", [
    {"w": 0.3, "l": 0.13, "gates": 1, "ring": 0.85},
    {"w": 2.0, "l": 4.0, "gates": 4, "ring": 1.5},
])
def test_isolated_nmos_from_the_library(layout, rules, params):
    print(f"isolated: drawing {params}")
    cell = variant(layout, **params)
    isolated_activ = region(layout, cell, rules, "Activ") - region(layout, cell, rules, "NWell")
    activ_box = isolated_activ.bbox()

    # Check the nBuLay and the ring against the rules
    enclosure = max(rules.nmosi_b, rules.nmosi_c + rules.nmosi_d)
    assert region(layout, cell, rules, "nBuLay").bbox() == activ_box.enlarged(enclosure, enclosure)
    nwell = region(layout, cell, rules, "NWell")
    hole = activ_box.enlarged(rules.nmosi_c, rules.nmosi_c)
    ring = pcells.to_nm(params["ring"])
    assert nwell.bbox() == hole.enlarged(ring, ring)
    assert (nwell & db.Region(hole)).is_empty()
    assert nwell.count() == 1 and nwell.holes().count() == 1

    # Check the NWell-nBuLay ring is as wide as nmosi.d asks all round
    overlap = nwell & region(layout, cell, rules, "nBuLay")
    assert overlap.width_check(rules.nmosi_d).is_empty()


def test_isolated_nmos_has_its_device_and_two_ties(layout, rules):
    cell = variant(layout, w=0.5, l=5.0, gates=2, ring=0.85)
    activ = region(layout, cell, rules, "Activ")
    nwell = region(layout, cell, rules, "NWell")
    psd = region(layout, cell, rules, "pSD")
    assert (activ - nwell - psd).count() == 1
    assert ((activ & psd) - nwell).count() == 1
    assert (activ & nwell).count() == 1
    assert region(layout, cell, rules, "GatPoly").count() == 2


def test_ring_tie_can_be_left_out(layout, rules):
    cell = variant(layout, w=0.5, l=5.0, gates=2, ring=0.85, ring_tie=False)
    assert (region(layout, cell, rules, "Activ") & region(layout, cell, rules, "NWell")).is_empty()


def test_least_ring_from_the_rules(rules):
    assert IsolatedGeometry.least_ring(rules) == max(
        rules.NW_a, max(rules.nmosi_b, rules.nmosi_c + rules.nmosi_d) - rules.nmosi_c, 300 + 2 * rules.NW_e)


def test_ring_just_under_the_least(rules):
    least = IsolatedGeometry.least_ring(rules)
    IsolatedGeometry(rules, 500, 5000, 1, least)
    with pytest.raises(DeviceError, match="under the least"):
        IsolatedGeometry(rules, 500, 5000, 1, least - 5)


def test_off_grid_ring(rules):
    with pytest.raises(DeviceError, match="off the 5 nm grid"):
        IsolatedGeometry(rules, 500, 5000, 1, 852)


def test_off_grid_ring_in_um():
    with pytest.raises(DeviceError, match="off the 5 nm grid"):
        pcells.to_nm(0.8525)


@pytest.mark.parametrize("area, side, length", [(90000, 300, 300), (90001, 300, 305), (122000, 500, 245)])
def test_area_side_rounds_up_to_the_grid(area, side, length):
    assert area_side(area, side) == length


@pytest.mark.parametrize("height", [300, 500, 2000])
def test_tie_meets_its_areas(rules, height):
    length = tie_length(rules, height, "pSD")
    assert length * height >= rules.Act_d
    assert (length + 2 * rules.pSD_c1) * (height + 2 * rules.pSD_c1) >= rules.pSD_k

    # Check one grid step shorter breaks an area or the contact width
    shorter = length - 5
    assert (shorter * height < rules.Act_d
            or (shorter + 2 * rules.pSD_c1) * (height + 2 * rules.pSD_c1) < rules.pSD_k
            or shorter < rules.Cnt_a + 2 * rules.Cnt_c)


def test_isolated_stack_from_the_rules(rules):
    stack = solver.isolated_stack(rules, 300)
    assert stack.nbulay_bottom == rules.NBL_c // 2
    assert stack.activ_bottom == stack.nbulay_bottom + max(rules.nmosi_b, rules.nmosi_c + rules.nmosi_d)
    assert stack.activ_top == stack.activ_bottom + row.ISOLATED_UNIT_WIDTH
    assert stack.well_edge == stack.activ_top + rules.nmosi_c


@pytest.mark.parametrize("changes, bottom", [
    ({"NBL_c": 3200, "NBL_e": 1000}, 1600),
    ({"NBL_c": 1000, "NBL_e": 2500}, 2200),
])
def test_isolated_stack_takes_the_greatest_clearance(rules, changes, bottom):
    assert solver.isolated_stack(rules.replace(**changes), 300).nbulay_bottom == bottom


@pytest.mark.parametrize("changes, edge", [
    ({}, 3730),
    ({"NBL_c": 200, "NBL_b": 200, "NW_b1": 200, "NBL_e": 300, "NW_d": 300}, row.HEIGHT // 2),
])
def test_well_edge_is_the_higher_of_half_the_row_and_the_isolated_unit(rules, changes, edge):
    assert solver.RowGeometry(rules.replace(**changes)).well_edge == edge
