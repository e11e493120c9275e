# PCell sample block

from pathlib import Path

import klayout.db as db
import pytest

from censusgate import lef, netlist, samples, solver, units
from censusgate import template as row

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def built(rules):
    print("samples: drawing PCELL_SAMPLES")
    return samples.build_block(rules)


def test_every_port_is_labelled_once_per_piece(built):
    block, _ = built
    ports = netlist.read_ports(ROOT / "cells" / "PCELL_SAMPLES.cdl").ports
    assert set(block.labels) == set(ports)


def drawn(block, rules, name):
    """Return the block's merged shapes on one layer."""
    layout, cell = block.canvas.layout, block.canvas.cell
    return db.Region(cell.begin_shapes_rec(layout.layer(*rules.layers[name]))).merged()


def port_metal(block, rules, port):
    """Return the Metal1 that carries a port's label."""
    layout, cell = block.canvas.layout, block.canvas.cell
    texts = [shape.text for shape in cell.shapes(layout.layer(*rules.layers["Metal1.text"])).each()
             if shape.is_text() and shape.text.string == port]
    assert len(texts) == 1, port
    probe = db.Region(db.Box(texts[0].x - 1, texts[0].y - 1, texts[0].x + 1, texts[0].y + 1))
    return drawn(block, rules, "Metal1").interacting(probe)


@pytest.mark.parametrize("suffix, unit, fingers", [
    ("SN2", units.NMOS, 2),
    ("SN6", units.NMOS, 6),
    ("SP2", units.PMOS, 2),
    ("SP6", units.PMOS, 6),
])
def test_block_holds_the_stacked_units(built, rules, suffix, unit, fingers):
    print(f"samples: checking the stacked {unit.kind}MOS {suffix} of {fingers} fingers")
    block, _ = built
    activ = drawn(block, rules, "Activ")

    # Expect one strip a finger, each reached by the source and the drain
    strips = activ.interacting(port_metal(block, rules, f"S_{suffix}"))
    assert strips.count() == fingers
    assert (activ.interacting(port_metal(block, rules, f"D_{suffix}")) ^ strips).is_empty()
    assert {strip.bbox().height() for strip in strips.each()} == {unit.finger_width}

    # Expect one straight poly across every strip, at the unit's length
    poly = drawn(block, rules, "GatPoly").interacting(strips)
    assert poly.count() == 1
    channels = strips & poly
    assert channels.count() == fingers
    assert {channel.bbox().width() for channel in channels.each()} == {unit.length}
    assert len({channel.bbox().left for channel in channels.each()}) == 1

    # Expect pSD over a pMOS's strips only
    implant = strips & drawn(block, rules, "pSD")
    assert (implant ^ (strips if unit.kind == "p" else db.Region())).is_empty()


def test_block_lef(built, rules):
    block, _ = built
    schematic = netlist.read_ports(ROOT / "cells" / "PCELL_SAMPLES.cdl")
    text = lef.block_lef(samples.NAME, block.canvas.layout, block.canvas.cell, rules, schematic.directions, "test")
    assert "  CLASS BLOCK ;" in text
    assert "SITE" not in text
    for port in schematic.ports:
        assert f"  PIN {port}\n" in text
    assert "    USE POWER ;" in text.split("  PIN VDD_A")[1].split("END VDD_A")[0]


def test_block_lef_refuses_a_block_off_the_origin(built, rules):
    block, _ = built
    block.canvas.cell.transform(samples.db.Trans(5, 0))
    try:
        with pytest.raises(lef.AbstractError, match="not at the origin"):
            lef.block_lef(samples.NAME, block.canvas.layout, block.canvas.cell, rules, {}, "test")
    finally:
        block.canvas.cell.transform(samples.db.Trans(-5, 0))


def test_drawn_fit_equals_the_template_stack(built, rules):
    _, fit = built
    stack = solver.RowGeometry(rules).isolated
    drawn = fit["drawn"]
    assert drawn["nbulay_bottom"] == stack.nbulay_bottom
    assert drawn["ring_bottom"] == stack.nbulay_bottom
    assert drawn["activ_bottom"] == stack.activ_bottom
    assert drawn["activ_top"] == stack.activ_top
    assert drawn["well_edge"] == stack.well_edge
    assert drawn["nbulay_top"] == stack.nbulay_top
    assert drawn["nbulay_top"] < row.HEIGHT


def test_committed_fit_report_is_current(built, rules):
    _, fit = built
    committed = (ROOT / "doc" / "isolated_fit.txt").read_text()
    assert committed == samples.fit_text(rules, fit), "run make views and commit doc/isolated_fit.txt"


def test_unlabelled_port_stops_the_build(tmp_path):
    print("samples: building with a port the drawing lacks")
    status = samples.main(["--out", str(tmp_path), "--cells-folder", str(CASES / "samples"),
                           "--fit-report", str(tmp_path / "fit.txt")])
    assert status == 1
    assert not (tmp_path / "gds" / "PCELL_SAMPLES.gds").exists()


def test_block_schematic_is_no_row_cell():
    with pytest.raises(netlist.NetlistError, match="every row cell has VDD, VSS, VGG and VBB"):
        netlist.read(ROOT / "cells" / "PCELL_SAMPLES.cdl")


@pytest.mark.parametrize("case, problem", [
    ("pininfo_unknown_port.cdl", r"PININFO names \['Z'\], which are not ports"),
    ("block_without_direction.cdl", r"no PININFO direction for \['B'\]"),
])
def test_block_ports_refuse_a_garbled_schematic(case, problem):
    with pytest.raises(netlist.NetlistError, match=problem):
        netlist.read_ports(CASES / "netlist" / case)
