# Worst corner of each arc

from pathlib import Path

import pytest

from censusgate.char import worst

CASES = Path(__file__).parent / "cases" / "worst"
RISE = worst.Arc("INV_1", "Y", "A", "cell_rise", "")
FALL = worst.Arc("INV_1", "Y", "A", "cell_fall", "")


def corner(name, temperature, rise, fall):
    return worst.Corner(name, temperature, {RISE: rise, FALL: fall})


def test_reads_largest_delay_and_temperature():
    cold = worst.read_library(CASES / "cold.lib")
    assert (cold.name, cold.temperature) == ("cold", -40)
    assert cold.delays == {RISE: 0.9, FALL: 2.0}


@pytest.mark.parametrize("order", [("cold", "hot"), ("hot", "cold")])
def test_worst_corner_in_either_order(order):
    corners = [worst.read_library(CASES / f"{name}.lib") for name in order]
    picked = worst.worst_corners(corners)
    assert picked[RISE][0].name == "hot" and picked[RISE][1] == 1.1
    assert picked[FALL][0].name == "cold" and picked[FALL][1] == 2.0


def test_equal_delays_take_the_first_corner():
    picked = worst.worst_corners([corner("first", 27, 1.0, 1.0), corner("second", 125, 1.0, 1.0)])
    assert picked[RISE][0].name == "first" and picked[FALL][0].name == "first"


def test_corner_missing_an_arc():
    partial = worst.Corner("partial", 27, {RISE: 1.0})
    with pytest.raises(worst.LibertyError, match="corner partial has no arc INV_1/Y from A cell_fall"):
        worst.worst_corners([corner("full", 125, 1.0, 1.0), partial])


def test_missing_library(tmp_path):
    with pytest.raises(worst.LibertyError, match="missing"):
        worst.read_library(tmp_path / "none.lib")


@pytest.mark.parametrize("damage, problem", [
    (("0.3, 1.1", "0.3, 1.x1"), "unparsed table value"),
    (("nom_temperature : 125;", ""), "no nom_temperature"),
    (('related_pin : "A";', ""), "no related_pin"),
    (("values (", "value ("), "has no values"),
    (("  }\n}\n", "  }\n"), "not closed"),
])
def test_garbled_library_fails(tmp_path, damage, problem):
    path = tmp_path / "hot.lib"
    text = (CASES / "hot.lib").read_text()
    assert damage[0] in text
    path.write_text(text.replace(damage[0], damage[1], 1))
    with pytest.raises(worst.LibertyError, match=problem):
        worst.read_library(path)


def test_command_fails_on_a_bad_library(tmp_path):
    assert worst.main([str(tmp_path / "none.lib")]) == 1
