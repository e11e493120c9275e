# Unit check of extracted netlists

from pathlib import Path

import pytest

from censusgate import unit_check
from censusgate.unit_check import UnitCheckError

CASES = Path(__file__).parent / "cases" / "unit_check"
CELLS = Path(__file__).parents[1] / "cells"


def check(case, cell="MAJ3_1", schematics=CELLS):
    """Check one case's netlist, printing each group's line, and return the problems."""
    return unit_check.check_cell(cell, schematics, CASES / case)


def test_good_extraction_passes():
    lines = []
    assert unit_check.check_cell("MAJ3_1", CELLS, CASES / "good", report=lines.append) == []
    assert len(lines) == 4
    assert all(line.endswith(": ok") for line in lines)
    assert "MNT: nMOS unit on gate VGG between SUM and VSS, fingers 3 extracted and 3 in the CDL" in lines[3]


@pytest.mark.parametrize("case, expected", [
    ("wide_finger", "MAJ3_1 MPA: finger X6 is 305 nm wide, not the pMOS unit's 300 nm"),
    ("long_finger", "MAJ3_1 MNT: finger X7 is 6365 nm long, not the nMOS unit's 6360 nm"),
    ("missing_finger", "MAJ3_1 MNT: fingers on gate VGG between SUM and VSS, 2 extracted and 3 in the CDL"),
    ("extra_finger", "MAJ3_1 MPB: fingers on gate B between SUM and VDD, 2 extracted and 1 in the CDL"),
    ("series_sections", "MAJ3_1 MNT: fingers on gate VGG between SUM and VSS, 2 extracted and 3 in the CDL; "
                        "gate VGG also drives X7 (3180 nm long, MID and SUM), "
                        "X8 (3180 nm long, MID and VSS) on other nets"),
])
def test_bad_extraction_fails(case, expected):
    assert check(case) == [expected]


@pytest.mark.parametrize("case, expected", [
    ("unknown_parameter", r"MAJ3_1.spice:7: X2 has parameter 'm', which Magic does not write"),
    ("garbled_line", r"MAJ3_1.spice:8: 'as' is not a parameter"),
    ("no_such_case", r"MAJ3_1.spice: no such file"),
])
def test_unreadable_extraction_fails(case, expected):
    with pytest.raises(UnitCheckError, match=expected):
        check(case)


def test_cell_without_unit_devices_fails():
    with pytest.raises(UnitCheckError, match="INV_1: the CDL holds no unit device"):
        check("good", cell="INV_1")


def test_unit_beside_another_device_on_its_nets_fails():
    with pytest.raises(UnitCheckError, match="MIXED MPO: shares its gate and nets with the unit device MPU"):
        check("good", cell="MIXED", schematics=CASES)


def test_command_exit_status(capsys):
    assert unit_check.main(["--extracted", str(CASES / "good"), "MAJ3_1"]) == 0
    assert unit_check.main(["--extracted", str(CASES / "wide_finger"), "MAJ3_1"]) == 1
    errors = capsys.readouterr().err
    assert "unit_check: error: MAJ3_1 MPA: finger X6 is 305 nm wide" in errors


def test_composed_cell_checks_each_block_on_its_own_nets():
    lines = []
    extracted = Path(__file__).parent / "fixtures" / "unit_check"
    assert unit_check.check_cell("FA_1", CELLS, extracted, report=lines.append) == []

    # Expect four unit groups in each of the three majority gates, on their own sum lines
    assert len(lines) == 12
    assert all(line.endswith(": ok") for line in lines)
    assert any("FA_1 XINNER.MNT: nMOS unit on gate VGG between VSS and XINNER_SUM, fingers 3" in line for line in lines)
    assert any("FA_1 XSUM.MPA: pMOS unit on gate NOT_CARRY between VDD and XSUM_SUM" in line for line in lines)


def test_composed_cell_names_the_block_of_a_long_finger():
    assert check("fa1_long_finger", cell="FA_1") == [
        "FA_1 XINNER.MNT: finger X3 is 6365 nm long, not the nMOS unit's 6360 nm"]
