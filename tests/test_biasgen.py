# BIASGEN loop-gain tests

import math
import re
from pathlib import Path

import pytest

from censusgate import biasgen, corners
from censusgate.biasgen import LoopError, LoopFigures

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "biasgen"
BENCHES = ROOT / "benches" / "biasgen"


def opened_lines():
    """Return the opened schematic's BIASGEN_OPEN lines by their first field."""
    text = biasgen.opened_netlist()
    body = text.split(".SUBCKT BIASGEN_OPEN", 1)[1].split(".ENDS", 1)[0]
    header = ".SUBCKT BIASGEN_OPEN" + body.splitlines()[0]
    lines = {line.split()[0]: line.split() for line in body.splitlines()[1:] if line.strip() and not line.startswith("*")}
    return header.split(), lines


def test_opened_schematic_moves_only_the_pass_drain_and_compensation():
    header, lines = opened_lines()
    assert header[2:] == ["VDDX", "VSS", "IREF", "VDD", "VGG", "VBB", "VDDP", "Q"]

    # Move the pass device's drain and both compensation capacitors to VDDP
    assert lines["XMPASS"][1:5] == ["VDDP", "Q", "VDDX", "VDDX"]
    for name in ("XCC1", "XCC2"):
        assert lines[name][1:3] == ["Q", "VDDP"], name

    # Keep the monitor and the replica on VDD
    assert lines["XPMON"][1:5] == ["MON", "VSS", "VDD", "VDD"]
    assert lines["XPREP"][1:5] == ["VGG", "VSS", "VDD", "VDD"]


@pytest.mark.parametrize("case, message", [
    ("two_pass_devices", "2 pMOS from VDDX to VDD"),
    ("no_compensation", "no compensation capacitor"),
    ("no_top", "no BIASGEN subcircuit"),
    ("missing", "no such file"),
])
def test_opening_refuses_a_schematic_it_cannot_open(case, message):
    with pytest.raises(LoopError, match=message):
        biasgen.opened_netlist(CASES / f"{case}.cdl")


def rows_of(points):
    """Make response rows from (frequency, gain dB, phase) points."""
    return [tuple(point) for point in points]


def test_margin_of_one_crossing():
    rows = rows_of([(1, 40, -10), (10, 20, -90), (100, -20, -130)])
    unity, margin, where = biasgen.margins(rows)

    # Interpolate halfway in log frequency between 10 Hz and 100 Hz
    assert unity == pytest.approx(math.sqrt(1000))
    assert margin == pytest.approx(180 - 110)
    assert where == pytest.approx(unity)


# Cross 0 dB three times: the phases there are 0.8 first, (first - 50) / 2 and (second - 50) / 2
@pytest.mark.parametrize("first, second, least, early", [(-100, -150, 80, False), (-150, -100, 60, True)])
def test_margin_is_the_least_over_every_crossing(first, second, least, early):
    rows = rows_of([(1, 40, 0), (10, -10, first), (100, 10, -50), (1000, -10, second)])
    unity, margin, where = biasgen.margins(rows)
    assert unity < 10
    assert margin == pytest.approx(least)
    assert (where < 10) == early


@pytest.mark.parametrize("rows, message", [
    ([(1, -1, 0), (10, -20, -90)], "not above 0 dB"),
    ([(1, 40, 0), (10, 0.5, -90)], "sweep higher"),
])
def test_margin_refuses_a_response_without_its_crossing(rows, message):
    with pytest.raises(LoopError, match=message):
        biasgen.margins(rows)


@pytest.mark.parametrize("case, message", [
    ("response_garbled", "unparsed line"),
    ("response_columns", "expected frequency, gain, frequency, phase"),
    ("response_falling", "do not rise"),
    ("missing", "missing"),
])
def test_response_reader_refuses_a_broken_file(case, message):
    with pytest.raises(LoopError, match=message):
        biasgen.read_response(CASES / f"{case}.txt")


def test_nodesets_from_written_node_voltages(tmp_path):
    path = tmp_path / "nodes.txt"
    path.write_text("* Intermediate Transient Solution\n.ic v(vdd) = 0.448\n.ic v(xdut.xs1.n1) = 1.2e-01\n")
    assert biasgen.read_nodesets(path) == [".nodeset v(vdd)=0.448", ".nodeset v(xdut.xs1.n1)=1.2e-01"]


@pytest.mark.parametrize("case, message", [
    ("nodes_garbled", "unparsed line"), ("nodes_empty", "no node voltage"), ("missing", "missing"),
])
def test_nodesets_refuse_a_broken_file(case, message):
    with pytest.raises(LoopError, match=message):
        biasgen.read_nodesets(CASES / f"{case}.txt")


def loop_folder(folder, loop_real=615.0, note=""):
    """Write a loop-gain run folder as ngspice leaves it, with one crossing at 10 kHz."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "ngspice.out").write_text(
        f"{note}vdd_closed = 4.48e-01\nq_closed = 7.26e-01\nloop_real = {loop_real}\n"
    )
    (folder / "ngspice.err").write_text("")
    (folder / "loop.txt").write_text(
        " 1.0e-01  5.5e+01  1.0e-01 -1.0e-01\n 1.0e+04  5.0e+00  1.0e+04 -1.1e+02\n"
        " 1.0e+05 -1.5e+01  1.0e+05 -1.6e+02\n"
    )
    return folder


def test_run_folder_reads_into_figures(tmp_path):
    figures = biasgen.read_loop(loop_folder(tmp_path / "run"))
    assert figures.dc_gain_db == 55.0
    assert 1e4 < figures.unity_hz < 1e5
    assert figures.phase_margin == pytest.approx(180 - 110 - 50 * 0.25, abs=1)


def test_run_folder_refuses_a_positive_feedback_loop(tmp_path):
    with pytest.raises(LoopError, match="feeds back positively"):
        biasgen.read_loop(loop_folder(tmp_path / "run", loop_real=-615.0))


def test_run_folder_refuses_the_transient_fallback(tmp_path):
    with pytest.raises(LoopError, match="transient fallback"):
        biasgen.read_loop(loop_folder(tmp_path / "run", note="Note: Transient op started\n"))


def test_run_folder_refuses_a_missing_figure(tmp_path):
    folder = loop_folder(tmp_path / "run")
    (folder / "ngspice.out").write_text("vdd_closed = 4.48e-01\nq_closed = 7.26e-01\n")
    with pytest.raises(LoopError, match="missing value loop_real"):
        biasgen.read_loop(folder)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_run_in_both_orders(order):
    results = {
        ("tt_27", 1.08, 0): LoopFigures(55.0, 1.4e4, 68.7, 1.4e4),
        ("ss_m40", 1.08, 0): LoopFigures(56.0, 1.7e4, 68.9, 1.7e4),
    }
    results = dict(list(results.items())[::order])
    assert biasgen.worst(results) == ("tt_27", 1.08, 0)
    assert "Least phase margin: 68.7 degrees at tt_27" in biasgen.loop_text(results, "abc1234")


def rated_load_copy(text):
    """Cut the rated-load subcircuit out of a deck."""
    match = re.search(r"^\.subckt RATED_LOAD.*?^\.ends$", text, re.M | re.S)
    assert match, "no RATED_LOAD subcircuit"
    return match.group(0)


@pytest.mark.parametrize("deck", ["regulation.sp", "dropout.sp"])
def test_decks_carry_the_rated_load_unchanged(deck):
    assert rated_load_copy((BENCHES / deck).read_text()) == rated_load_copy((BENCHES / "rated_load.lib").read_text())


def test_loop_deck_takes_the_rated_load_from_its_file():
    corner = {"name": "tt_27", "process": "tt", "temp": 27, "vdd": 0.4481, "params": {"vgg": 0.258}}
    deck = biasgen.loop_deck(corner, 1.08, 1)
    assert rated_load_copy(deck) == rated_load_copy((BENCHES / "rated_load.lib").read_text())
    assert ".param vddx=1.08 load=1 iref=100n" in deck


# Compare the return ratio's DC gain with the product of the loop's DC stage gains, once, at tt_27
def test_loop_gain_against_its_stage_gains(tmp_path):
    corner = {corner["name"]: corner for corner in biasgen.read_corners_file()}["tt_27"]
    figures = biasgen.run_loop(corner, 1.08, 0, tmp_path, gates=biasgen.gate_schematics(), stage_gains=True)

    # Expect negative feedback: VDD up pushes current into Q, and Q up pulls VDD down
    assert figures.stages["sense_conductance"] > 0
    assert figures.stages["q_conductance"] > 0
    assert figures.stages["pass_gain"] > 0

    # Expect the two within 15%, which a factor of 2 or an injection formula off by a sign breaks
    assert 20 * math.log10(figures.hand_gain) == pytest.approx(figures.dc_gain_db, abs=20 * math.log10(1.15))
    assert figures.phase_margin >= biasgen.PHASE_MARGIN_LEAST


def test_compensation_study_redraws_the_capacitors():
    assert biasgen.compensation_side(10, 2) == pytest.approx(57.735)
    lines = [line for line in biasgen.opened_netlist(compensation_pf=1).splitlines() if line.startswith("XCC")]
    assert lines == ["XCC1 Q VDDP cap_cmim w=18.255u l=18.255u", "XCC2 Q VDDP cap_cmim w=18.255u l=18.255u"]


@pytest.mark.parametrize("order", [1, -1])
def test_compensation_table_takes_each_total_s_least_margin(order):
    results = {
        (3.0, "tt_27", 1.08, 0): LoopFigures(55.0, 4e4, 41.0, 4e4),
        (3.0, "ss_m40", 1.08, 0): LoopFigures(56.0, 6e4, 39.0, 6e4),
        (3.0, "tt_27", 1.08, 1): LoopFigures(40.0, 2e4, 94.0, 2e4),
        (3.0, "ss_m40", 1.08, 1): LoopFigures(40.0, 3e4, 93.0, 3e4),
    }
    text = biasgen.compensation_text(dict(list(results.items())[::order]), "abc1234")
    assert "     3      39.0      ss_m40      93.0      ss_m40" in text
