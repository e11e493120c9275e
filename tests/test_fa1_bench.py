# FA_1 static bench

from pathlib import Path

import pytest

from censusgate import corners, netlist
from censusgate.corners import BenchError

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "fa1" / "fa1_dc.sp"
CELLS = ROOT / "cells"
TT_27 = corners.read_corners(ROOT / "signoff" / "corners.toml")["tt_27"]
GATES = ("carry", "inner", "sum")
NAMES = tuple(f"{gate}_{figure}" for gate in GATES for figure in ("one", "two", "margin")) + (
    "decision_one", "decision_two", "margin", "input_error",
)

# Threshold devices of 1.67 and 1.33 units in place of MAJ3_1's 1.5
STRONG_WIDTH = "1.0u"
WEAK_WIDTH = "0.8u"


def majority(name, width):
    """Return MAJ3_1's schematic under another name, with its threshold device of another width."""
    text = netlist.ngspice_text(CELLS / "MAJ3_1.cdl")
    assert text.count("w=0.9u l=6.36u") == 1
    return text.replace("MAJ3_1", name).replace("w=0.9u l=6.36u", f"w={width} l=6.36u")


def run_bench(folder, changes=()):
    """Run the bench at tt_27 on the schematic cells, with FA_1's instance lines changed as given."""
    adder = netlist.ngspice_text(CELLS / "FA_1.cdl")
    for old, new in changes:
        assert adder.count(old) == 1, old
        adder = adder.replace(old, new)
    cells = "".join(netlist.ngspice_text(CELLS / f"{cell}.cdl") for cell in ("MAJ3_1", "INV_1"))
    cells += majority("MAJ3_STRONG", STRONG_WIDTH) + majority("MAJ3_WEAK", WEAK_WIDTH) + adder

    # Put the corner's models and bias where signoff puts them, after the deck's title
    title, body = DECK.read_text().split("\n", 1)
    header = (
        f".lib cornerMOSlv.lib mos_{TT_27['process']}\n.temp {TT_27['temp']}\n"
        f".param vdd={TT_27['vdd']} vgg={TT_27['params']['vgg']}\n.include cells.sp\n"
    )
    return corners.run_deck(f"{title}\n{header}{body}", folder, NAMES, files={"cells.sp": cells})


def with_gates(strong, weak):
    """Change two of FA_1's gates into the strong and the weak majority gate."""
    lines = {
        "carry": "XCARRY A B CI CARRY VDD VSS VGG VBB MAJ3_1",
        "sum": "XSUM NOT_CARRY CI INNER S VDD VSS VGG VBB MAJ3_1",
    }
    return (
        (lines[strong], lines[strong].replace("MAJ3_1", "MAJ3_STRONG")),
        (lines[weak], lines[weak].replace("MAJ3_1", "MAJ3_WEAK")),
    )


def least_gate(values, figure):
    return min(GATES, key=lambda gate: values[f"{gate}_{figure}"])


# Take each least from the gate that sets it, with the strong and weak gates in both places
@pytest.mark.parametrize("strong, weak", [("carry", "sum"), ("sum", "carry")])
def test_least_over_the_gates(tmp_path, strong, weak):
    values = run_bench(tmp_path / "run", with_gates(strong, weak))
    print(f"fa1 bench: strong {strong}, weak {weak}: " + ", ".join(f"{name} {values[name]:.4f}" for name in NAMES))

    # Expect the strong gate's one-high decision and the weak gate's two-high decision to be the least
    assert least_gate(values, "one") == strong
    assert least_gate(values, "two") == weak
    assert values["decision_one"] == min(values[f"{gate}_one"] for gate in GATES)
    assert values["decision_two"] == min(values[f"{gate}_two"] for gate in GATES)
    # Expect the weak gate's sum line to stand nearest its threshold
    assert least_gate(values, "margin") == weak
    assert values["margin"] == min(values[f"{gate}_margin"] for gate in GATES)


# Judge a gate on the wrong side when the adder computes another function
def test_wrong_function_gives_negative_margin(tmp_path):
    changes = (("XSUM NOT_CARRY CI INNER S", "XSUM CARRY CI INNER S"),)
    values = run_bench(tmp_path / "run", changes)
    print(f"fa1 bench: XSUM on CARRY: sum margin {values['sum_margin'] * 1e3:.1f} mV, "
          f"carry {values['carry_margin'] * 1e3:.1f} mV")
    assert values["sum_margin"] < 0
    assert values["margin"] == values["sum_margin"]


# Refuse a run in which a gate never turns
def test_gate_that_never_turns_fails(tmp_path):
    changes = (("XSUM NOT_CARRY CI INNER S VDD VSS VGG VBB", "XSUM NOT_CARRY CI INNER S VDD VSS VSS VBB"),)
    print("fa1 bench: XSUM's threshold device on VSS")
    with pytest.raises(BenchError, match="error"):
        run_bench(tmp_path / "run", changes)
