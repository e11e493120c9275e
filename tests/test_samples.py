# PCell sample block

from pathlib import Path

import pytest

from censusgate import lef, netlist, samples, solver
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
