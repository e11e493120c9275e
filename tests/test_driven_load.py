"""Tests of BIASGEN's driven load."""

from pathlib import Path

import pytest

from censusgate import corners, driven_load
from censusgate.corners import BenchError

CASES = Path(__file__).parent / "cases" / "driven_load"


# Check the copy in the signoff bench
def test_steps_bench_carries_the_library_copy():
    driven_load.check_copy(driven_load.STEPS)
    lines = driven_load.subcircuit_text(driven_load.STEPS).count("\n")
    print(f"{corners.shown(driven_load.STEPS)}: its {lines}-line DRIVEN_LOAD equals the library's")


@pytest.mark.parametrize("case, message", [
    ("changed_line", r"line 19 of its DRIVEN_LOAD is 'Fvdd VDD VSS Vsense_vdd \{gates/2\}'"),
    ("garbled", r"line 5 of its DRIVEN_LOAD is 'Bvgg vgg_copy VSS V = v\(VGG, V'"),
    ("short", "line 21 of its DRIVEN_LOAD is ''"),
    ("no_ends", "DRIVEN_LOAD has no .ends"),
    ("none", "no DRIVEN_LOAD subcircuit"),
    ("twice", "2 DRIVEN_LOAD subcircuits"),
    ("missing", "missing"),
])
def test_copy_check_refuses_a_bad_copy(case, message):
    with pytest.raises(BenchError, match=message):
        driven_load.check_copy(CASES / f"{case}.sp")


def test_copy_check_refuses_a_missing_library():
    with pytest.raises(BenchError, match="missing"):
        driven_load.check_copy(driven_load.STEPS, library=CASES / "missing.lib")
