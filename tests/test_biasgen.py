# BIASGEN loop-gain tests

import math
import re
from pathlib import Path

import pytest

from censusgate import biasgen, netlist
from censusgate.biasgen import LoopError, LoopFigures, RunFigures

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


def test_opened_schematic_moves_only_the_pass_drain_and_the_common_gate_s_gate():
    header, lines = opened_lines()
    assert header[2:] == ["VDDX", "VSS", "IREF", "VDD", "VGG", "VBB", "VDDP", "Q", "R", "RG"]

    # Move the pass device's drain to VDDP and the common gate's gate to RG
    assert lines["XMPASS"][1:5] == ["VDDP", "Q", "VDDX", "VDDX"]
    assert lines["XMCG"][1:5] == ["Q", "RG", "VDD", "VSS"]

    # Keep the outer loop's error node on E, and its reference array, replica stack and capacitor on R
    assert lines["XPSRC"][1] == "E"
    assert lines["XNSINK"][1] == "E"
    assert lines["XPE"][1:3] == ["R", "E"]
    assert lines["XPRR"][3] == "R"
    assert lines["XCR1"][1:3] == ["R", "VSS"]

    # Keep the monitor, the replica, the bleed and the decoupling on VDD
    assert lines["XPMON"][1:5] == ["MON", "VSS", "VDD", "VDD"]
    assert lines["XPREP"][1:5] == ["VGG", "VSS", "VDD", "VDD"]
    assert lines["XMBLEED"][1] == "VDD"
    for number in range(1, 8):
        assert lines[f"XCV{number}"][1:3] == ["VDD", "VSS"], number


def test_opened_schematic_leaves_every_other_line_alone():
    drawn = set(netlist.ngspice_text(biasgen.SCHEMATIC).splitlines())
    opened = set(biasgen.opened_netlist().splitlines())
    assert sorted(line.split()[0] for line in opened - drawn) == [".SUBCKT", "XMCG", "XMPASS"]
    assert sorted(line.split()[0] for line in drawn - opened) == [".SUBCKT", "XMCG", "XMPASS"]


@pytest.mark.parametrize("case, message", [
    ("two_pass_devices", "2 pMOS from VDDX to VDD"),
    ("no_pass_device", "0 pMOS from VDDX to VDD"),
    ("two_common_gates", "2 nMOS from Q to VDD"),
    ("no_common_gate", "0 nMOS from Q to VDD"),
    ("undriven_reference", "no array of the outer loop drives R, the gate of MCG"),
    ("no_top", "no BIASGEN subcircuit"),
    ("garbled", "not a length"),
    ("missing", "no such file"),
])
def test_opening_refuses_a_schematic_it_cannot_open(case, message):
    with pytest.raises(LoopError, match=message):
        biasgen.opened_netlist(CASES / f"{case}.cdl")


def test_decoupling_study_refuses_a_schematic_without_decoupling():
    assert "BIASGEN_OPEN" in biasgen.opened_netlist(CASES / "no_decoupling.cdl")
    with pytest.raises(LoopError, match="no decoupling capacitor from VDD to VSS"):
        biasgen.opened_netlist(CASES / "no_decoupling.cdl", decoupling_pf=44)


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


def loop_folder(folder, vdd_real=323.0, r_real=312.0, note="", stages=None):
    """Write a loop-gain run folder as ngspice leaves it, crossing 0 dB near 10 kHz at VDD and near 1 kHz at R."""
    folder.mkdir(parents=True, exist_ok=True)
    values = {"vdd_closed": 4.48e-01, "q_closed": 7.72e-01, "r_closed": 7.09e-01,
              "loop_vdd_real": vdd_real, "loop_r_real": r_real, **(stages or {})}
    (folder / "ngspice.out").write_text(note + "".join(f"{name} = {value}\n" for name, value in values.items()))
    (folder / "ngspice.err").write_text("")
    (folder / "loop_vdd.txt").write_text(
        " 1.0e-01  5.0e+01  1.0e-01 -1.0e-01\n 1.0e+04  5.0e+00  1.0e+04 -1.1e+02\n"
        " 1.0e+05 -1.5e+01  1.0e+05 -1.6e+02\n"
    )
    (folder / "loop_r.txt").write_text(
        " 1.0e-01  4.9e+01  1.0e-01 -1.0e-01\n 1.0e+03  5.0e+00  1.0e+03 -9.0e+01\n"
        " 1.0e+04 -1.5e+01  1.0e+04 -1.1e+02\n"
    )
    return folder


STAGES = {"inner_real": 128.4, "sense_conductance": 2.96e-05, "q_conductance": 1.03e-06,
          "pass_transconductance": 2.39e-05, "vdd_resistance": 1.89e05}


def test_run_folder_reads_into_both_loops_figures(tmp_path):
    run = biasgen.read_loop(loop_folder(tmp_path / "run"))
    assert run.vdd.dc_gain_db == 50.0
    assert 1e4 < run.vdd.unity_hz < 1e5
    assert run.vdd.phase_margin == pytest.approx(180 - 110 - 50 * 0.25, abs=1)
    assert run.r.dc_gain_db == 49.0
    assert 1e3 < run.r.unity_hz < 1e4
    assert run.r.phase_margin == pytest.approx(180 - 90 - 20 * 0.25, abs=1)
    assert run.stages is None


def test_run_folder_reads_the_stage_gains_when_asked(tmp_path):
    run = biasgen.read_loop(loop_folder(tmp_path / "run", stages=STAGES), stage_gains=True)
    assert run.stages == STAGES
    assert run.hand_gain == pytest.approx(2.96e-05 / 1.03e-06 * 2.39e-05 * 1.89e05)


def test_hand_gain_needs_the_stage_gains(tmp_path):
    with pytest.raises(LoopError, match="took no stage gains"):
        biasgen.read_loop(loop_folder(tmp_path / "run")).hand_gain


@pytest.mark.parametrize("loop, name", [("vdd", "VDD"), ("r", "R")])
@pytest.mark.parametrize("real", [-300.0, 0.0])
def test_run_folder_refuses_a_positive_feedback_loop(tmp_path, loop, name, real):
    folder = loop_folder(tmp_path / "run", **{f"{loop}_real": real})
    with pytest.raises(LoopError, match=f"return ratio at {name} is {real:g} .* feeds back positively"):
        biasgen.read_loop(folder)


def test_run_folder_refuses_an_inner_loop_that_feeds_back_positively(tmp_path):
    folder = loop_folder(tmp_path / "run", stages=dict(STAGES, inner_real=-128.4))
    with pytest.raises(LoopError, match="inner loop's return ratio with R held is -128.4"):
        biasgen.read_loop(folder, stage_gains=True)


def test_run_folder_refuses_the_transient_fallback(tmp_path):
    with pytest.raises(LoopError, match="transient fallback"):
        biasgen.read_loop(loop_folder(tmp_path / "run", note="Note: Transient op started\n"))


@pytest.mark.parametrize("name", ["loop_r_real", "r_closed"])
def test_run_folder_refuses_a_missing_figure(tmp_path, name):
    folder = loop_folder(tmp_path / "run")
    lines = (folder / "ngspice.out").read_text().splitlines()
    (folder / "ngspice.out").write_text("\n".join(line for line in lines if not line.startswith(name)) + "\n")
    with pytest.raises(LoopError, match=f"missing value {name}"):
        biasgen.read_loop(folder)


def test_run_folder_refuses_a_missing_stage_gain(tmp_path):
    folder = loop_folder(tmp_path / "run", stages={"inner_real": 128.4})
    with pytest.raises(LoopError, match="missing value sense_conductance"):
        biasgen.read_loop(folder, stage_gains=True)


@pytest.mark.parametrize("loop", ["vdd", "r"])
def test_run_folder_refuses_a_missing_response(tmp_path, loop):
    folder = loop_folder(tmp_path / "run")
    (folder / f"loop_{loop}.txt").unlink()
    with pytest.raises(LoopError, match=f"loop_{loop}.txt: missing"):
        biasgen.read_loop(folder)


def figures(margin):
    """Make a return ratio's figures with a phase margin and plausible other figures."""
    return LoopFigures(50.0, 1e4, margin, 1e4)


def runs(margins):
    """Make runs by key from (VDD margin, R margin) pairs."""
    return {key: RunFigures(vdd=figures(vdd), r=figures(r)) for key, (vdd, r) in margins.items()}


# Give tt_27 the least margin at VDD and ss_m40 the least at R, so that a worst that mixes the loops fails
@pytest.mark.parametrize("order", [1, -1])
def test_worst_run_of_each_loop_in_both_orders(order):
    results = runs({("tt_27", 1.08, 0): (68.7, 78.9), ("ss_m40", 1.32, 1): (68.9, 77.1)})
    results = dict(list(results.items())[::order])
    assert biasgen.worst(results, "vdd") == ("tt_27", 1.08, 0)
    assert biasgen.worst(results, "r") == ("ss_m40", 1.32, 1)
    text = biasgen.loop_text(results, "abc1234")
    assert "Least phase margin at VDD: 68.7 degrees at tt_27, VDDX 1.08 V, no rail load (at least 60)." in text
    assert "Least phase margin at R: 77.1 degrees at ss_m40, VDDX 1.32 V, rated load (at least 60)." in text


def test_loop_table_gives_both_loops_of_each_run():
    text = biasgen.loop_text(runs({("tt_27", 1.08, 0): (68.7, 78.9)}), "abc1234")
    assert "Written by python -m censusgate.biasgen at commit abc1234" in text
    assert text.count("tt_27     1.08  none      50.0       10.0     68.7      10.0") == 1
    assert text.count("tt_27     1.08  none      50.0       10.0     78.9      10.0") == 1
    assert text.index("Opened at VDD") < text.index("68.7") < text.index("Opened at R") < text.index("78.9")


# Count the runs under the least phase margin in the table, at it and just under it
@pytest.mark.parametrize("vdd, r, lines", [
    (60.0, 60.0, []),
    (59.9, 60.0, ["Below 60 degrees at VDD: 1 of 2 runs."]),
    (60.0, 59.9, ["Below 60 degrees at R: 1 of 2 runs."]),
])
def test_loop_table_counts_the_runs_below_the_least_margin(vdd, r, lines):
    text = biasgen.loop_text(runs({("tt_27", 1.08, 0): (75.0, 78.0), ("fs_m40", 1.32, 1): (vdd, r)}), "abc1234")
    assert [line for line in text.splitlines() if line.startswith("Below")] == lines


def test_worst_refuses_no_results():
    with pytest.raises(LoopError, match="no result"):
        biasgen.worst({}, "vdd")


# Hold each loop to the least phase margin, at it and just under it
@pytest.mark.parametrize("vdd, r, missed", [
    (60.0, 60.0, []), (59.9, 60.0, ["VDD"]), (60.0, 59.9, ["R"]), (59.9, 59.9, ["VDD", "R"]),
])
def test_least_margin_holds_both_loops(vdd, r, missed):
    results = runs({("tt_27", 1.08, 0): (75.0, 78.0), ("fs_m40", 1.32, 1): (vdd, r)})
    misses = biasgen.least_margin_misses(results)
    assert [miss.split()[3] for miss in misses] == missed
    for miss in misses:
        assert "59.9 degrees at fs_m40, VDDX 1.32 V, rated load, below 60" in miss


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


# Compare the inner loop's return ratio at VDD at 0.1 Hz, with R held, against its DC stage gains, once, at
# tt_27 with no rail load: Q's gain from VDD (the common gate's transconductance with Q held over Q's own
# conductance with VDD held), the pass device's transconductance, and VDD's resistance with the pass device's
# current held and Q free. Q must be free there, because the pull-up then holds the common gate's current, so
# that its source does not load VDD. With Q held it would, and the product would fall to a sixth.
def test_inner_loop_gain_against_its_stage_gains(tmp_path):
    corner = {corner["name"]: corner for corner in biasgen.read_corners_file()}["tt_27"]
    print("running the loop deck at tt_27 with its stage gains", flush=True)
    run = biasgen.run_loop(corner, 1.08, 0, tmp_path, gates=biasgen.gate_schematics(), stage_gains=True)
    stages = run.stages

    # Expect negative feedback: VDD up pushes current into Q, which raises Q, which cuts the pass device's current
    assert stages["sense_conductance"] > 0
    assert stages["q_conductance"] > 0
    assert stages["pass_transconductance"] > 0
    assert stages["vdd_resistance"] > 0
    assert stages["inner_real"] > 0

    # Expect the two within 15%, which a factor of 2 or an injection formula off by a sign breaks
    assert run.hand_gain == pytest.approx(stages["inner_real"], rel=0.15)
    assert run.vdd.phase_margin >= biasgen.PHASE_MARGIN_LEAST
    assert run.r.phase_margin >= biasgen.PHASE_MARGIN_LEAST


# Keep six devices while each fits MIM.g's 5625 um2, which 50.625 pF fills exactly, and add devices past it
@pytest.mark.parametrize("total, count, side", [
    (30, 6, 57.735), (44, 6, 69.92), (50.625, 6, 75.0), (50.7, 7, 69.49), (60, 8, 70.71),
])
def test_decoupling_count_and_side(total, count, side):
    assert biasgen.decoupling_count(total) == count
    assert biasgen.cmim_side(total, count) == pytest.approx(side)
    assert biasgen.cmim_side(total, count) ** 2 <= biasgen.CMIM_AREA_MOST


@pytest.mark.parametrize("total", [0, -44, math.nan, math.inf])
def test_decoupling_count_refuses_a_total_that_is_not_positive(total):
    with pytest.raises(LoopError, match="not a positive number"):
        biasgen.decoupling_count(total)


def test_decoupling_study_refuses_a_bad_total_before_any_run(capsys):
    assert biasgen.main(["--decoupling", "44", "0"]) == 1
    assert "decoupling of 0.0 pF: not a positive number" in capsys.readouterr().err


@pytest.mark.parametrize("total, count, side", [(30, 6, "57.735u"), (60, 8, "70.710u")])
def test_decoupling_study_redraws_the_capacitors(total, count, side):
    lines = [line.split() for line in biasgen.opened_netlist(decoupling_pf=total).splitlines()
             if line.startswith("XCV")]
    assert [line[0] for line in lines if line[1] == "VDD"] == [f"XCV{number}" for number in range(1, count + 1)]
    for line in lines[:count]:
        assert line[1:] == ["VDD", "VSS", "cap_cmim", f"w={side}", f"l={side}"]

    # Leave VGG's and VBB's decoupling as drawn
    drawn = [line.split() for line in netlist.ngspice_text(biasgen.SCHEMATIC).splitlines() if line.startswith("XCV")]
    assert lines[count:] == [line for line in drawn if line[1] != "VDD"]


# Give each loop its least margin at a different corner and load, so that a table that mixes them fails
@pytest.mark.parametrize("order", [1, -1])
def test_decoupling_table_takes_each_total_s_least_margins(order):
    results = {(44.0, name, 1.08, load): run for (name, _, load), run in runs({
        ("tt_27", 1.08, 0): (61.0, 79.0), ("ss_m40", 1.08, 0): (62.0, 77.5),
        ("tt_27", 1.08, 1): (80.0, 78.0), ("ff_125", 1.08, 1): (79.0, 78.5),
    }).items()}
    text = biasgen.decoupling_text(dict(list(results.items())[::order]), "abc1234")
    assert "Written by python -m censusgate.biasgen --decoupling at commit abc1234" in text
    assert "    44       6  69.920    61.0      tt_27   77.5     ss_m40    79.0     ff_125   78.0      tt_27" in text
    assert all(line == line.rstrip() for line in text.splitlines())
