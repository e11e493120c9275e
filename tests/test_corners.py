"""Tests of the corner bias generator."""

import math
import subprocess
import sys
from pathlib import Path

import pytest

from censusgate import corners, netlist

CASES = Path(__file__).parent / "cases" / "corners"
IREF = 100e-9


def write_corners(path, vdd, vdd_limit=0.00353, kick_limit=0.00109):
    """Write a one-corner file with the given VDD, VDD limit and VGG kick limit, unrounded."""
    path.write_text(
        f'[[corner]]\nname = "tt_27"\nprocess = "tt"\nvdd = {vdd}\ntemp = 27\n'
        f'params = {{vgg = 0.264, vbb = 0.0, vdd_limit = {vdd_limit}, vgg_limit = 0.00271, '
        f'kick_limit = {kick_limit}, rise_limit = 0.00745}}\n'
    )
    return path


@pytest.fixture(scope="module")
def tt_27(tmp_path_factory):
    """Solve the tt_27 target bias once for the tests that drive the arrays at it."""
    folder = tmp_path_factory.mktemp("tt_27")
    return folder, corners.target_bias("tt", 27, folder)


def array_currents(folder, voltages):
    """Drive the arrays written again in the test case, two pMOS and two nMOS, and return their currents."""
    deck = (CASES / "array_current.sp").read_text()
    for name, voltage in voltages.items():
        deck = deck.replace(f"@{name}@", f"{voltage:.7f}")
    return corners.run_deck(deck, folder, ("pmos_a", "pmos_b", "nmos_a", "nmos_b"))


def test_parser_reads_good_output():
    values = corners.read_values(CASES / "good", corners.BIAS_VALUES)
    assert values["vdd"] == 0.44807947362
    assert values["vgg"] == 0.25797307908
    assert values["vdd_down10"] == 0.0074478885244
    assert set(values) == set(corners.BIAS_VALUES)


def test_parser_refuses_missing_value():
    with pytest.raises(corners.BenchError, match="missing value vdd_down10"):
        corners.read_values(CASES / "missing_value", corners.BIAS_VALUES)


def test_parser_refuses_garbled_line():
    with pytest.raises(corners.BenchError, match="vgg: unparsed value"):
        corners.read_values(CASES / "garbled_line", corners.BIAS_VALUES)


def test_parser_refuses_ngspice_error():
    with pytest.raises(corners.BenchError, match="ngspice error: Error: no such device or model name irfe"):
        corners.read_values(CASES / "ngspice_error", corners.BIAS_VALUES)


def test_parser_refuses_missing_file(tmp_path):
    with pytest.raises(corners.BenchError, match="ngspice.out: missing"):
        corners.read_values(tmp_path, corners.BIAS_VALUES)


@pytest.mark.parametrize("temperature, above, below", [(27, 0.1035, 0.1034), (125, 0.1373, 0.1372)])
def test_floor_either_side(temperature, above, below):
    assert corners.meets_floor(above, temperature)
    assert not corners.meets_floor(below, temperature)


@pytest.mark.parametrize("rebuilt_vdd, differs", [(0.46855, False), (0.46825, False), (0.46865, True), (0.46815, True)])
def test_rebuild_tolerance_either_side(tmp_path, rebuilt_vdd, differs):
    committed = write_corners(tmp_path / "committed.toml", 0.4684)
    rebuilt = write_corners(tmp_path / "rebuilt.toml", rebuilt_vdd)
    assert bool(corners.compare_corners(committed, rebuilt)) == differs
    assert bool(corners.compare_corners(rebuilt, committed)) == differs


def test_bench_includes_biasgen_schematic(tt_27):
    folder, _ = tt_27
    for run in ("bias", "check"):
        assert (folder / run / "biasgen.sp").read_text() == netlist.ngspice_text(corners.BIASGEN_FILE), run


def test_tt_27_against_second_simulation(tt_27, tmp_path):
    _, bias = tt_27

    # Drive the arrays at the solved bias and 18 mV below it
    currents = array_currents(tmp_path, {
        "pmos_a": bias.vdd, "pmos_b": bias.vdd - 0.018, "nmos_a": bias.vgg, "nmos_b": bias.vgg - 0.018,
    })

    # Expect Iref at the bias
    assert currents["pmos_a"] == pytest.approx(IREF, rel=0.01)
    assert currents["nmos_a"] == pytest.approx(IREF, rel=0.01)

    # Expect a slope below the weak-inversion bound exp(18 mV / kT/q)
    # The pMOS sits in moderate inversion at Iref (about 1.26x here), so its lower bound is 1.15, not 1.3.
    weak_inversion = math.exp(0.018 / (corners.thermal_floor(27) / 4))
    assert 1.15 < currents["pmos_a"] / currents["pmos_b"] < weak_inversion
    assert 1.3 < currents["nmos_a"] / currents["nmos_b"] < weak_inversion


def test_tt_27_step_against_second_simulation(tt_27, tmp_path):
    _, bias = tt_27

    # Drive the arrays at the solved bias plus the study's step
    currents = array_currents(tmp_path, {
        "pmos_a": bias.vdd + bias.vdd_step, "pmos_b": bias.vdd,
        "nmos_a": bias.vgg + bias.vgg_step, "nmos_b": bias.vgg,
    })

    # Expect 10% more current than Iref there
    assert currents["pmos_a"] == pytest.approx(1.1 * IREF, rel=0.005)
    assert currents["nmos_a"] == pytest.approx(1.1 * IREF, rel=0.005)


# Run the check in the test's own folder, so that parallel workers share no run folder
def test_corners_file_rebuilds(tmp_path):
    completed = subprocess.run(
        [sys.executable, "-m", "censusgate.corners", "--check", "--runs", str(tmp_path)],
        cwd=corners.ROOT, capture_output=True, text=True, timeout=120,
    )
    assert completed.returncode == 0, completed.stderr
    assert (tmp_path / "check" / "tt_27").is_dir()


def bias_with(**steps):
    """Make a tt_27-like bias with every step 1 mV unless given."""
    values = {name: 1e-3 for name in corners.STEP_VALUES}
    values.update(steps)
    return corners.Bias(vdd=0.4684, vgg=0.2640, **values)


@pytest.mark.parametrize("up, down", [(4.0e-3, 4.2e-3), (4.2e-3, 4.0e-3)])
def test_derived_limits_take_the_tighter_side(up, down):
    limits = corners.derived_limits(bias_with(
        vdd_up5=up, vdd_down5=down, vgg_up5=up / 2, vgg_down5=down / 2, vgg_up2=up / 4, vgg_down2=down / 4,
    ))
    assert limits.target_vdd == 4.0e-3
    assert limits.target_vgg == 2.0e-3
    assert limits.vgg_kick == 1.0e-3


def test_low_output_rise_is_the_step_for_ten_percent_less():
    assert corners.derived_limits(bias_with(vdd_down10=8.4e-3, vdd_down5=4.1e-3)).low_output_rise == 8.4e-3


def good_run(names, **changes):
    """Give the values of a good tt_27 run for either deck, with some changed."""
    values = corners.read_values(CASES / "good", corners.BIAS_VALUES)
    values |= {"pmos_current": IREF, "pmos_drain_current": 0.9997 * IREF, "nmos_current": 0.9997 * IREF}
    return {name: value for name, value in (values | changes).items() if name in names}


def test_bench_refuses_a_step_of_the_wrong_sign(tmp_path, monkeypatch):
    monkeypatch.setattr(corners, "run_deck", lambda deck, folder, names, files=None: good_run(names, vgg_down2=-1.08e-3))
    with pytest.raises(corners.BenchError, match="vgg_down2 = -1.080000e-03 V, expected a positive step"):
        corners.target_bias("tt", 27, tmp_path)


@pytest.mark.parametrize("name, reference", [
    ("pmos_current", IREF), ("nmos_current", 0.9997 * IREF),
])
@pytest.mark.parametrize("share, refused", [(1.000101, True), (1.000099, False), (0.999899, True), (0.999901, False)])
def test_bench_refuses_a_current_past_the_tolerance(tmp_path, monkeypatch, name, reference, share, refused):
    changed = {name: share * reference}
    monkeypatch.setattr(corners, "run_deck", lambda deck, folder, names, files=None: good_run(names, **changed))
    if refused:
        with pytest.raises(corners.BenchError, match="at the solved voltage"):
            corners.target_bias("tt", 27, tmp_path)
    else:
        assert corners.target_bias("tt", 27, tmp_path).vdd == 0.44807947362


@pytest.mark.parametrize("steps", [
    {"pmos_a": ("vdd_up5", 1.05), "pmos_b": ("vdd_down5", 0.95), "nmos_a": ("vgg_up5", 1.05), "nmos_b": ("vgg_down5", 0.95)},
    {"pmos_a": ("vdd_down10", 0.90), "nmos_a": ("vgg_up2", 1.02), "nmos_b": ("vgg_down2", 0.98)},
], ids=["target bias", "low-output rise and VGG kick"])
def test_limit_steps_against_second_simulation(tt_27, tmp_path, steps):
    _, bias = tt_27

    # Drive each array at its bias moved by a step, or at its bias where no step is given
    voltages = {"pmos_a": bias.vdd, "pmos_b": bias.vdd, "nmos_a": bias.vgg, "nmos_b": bias.vgg}
    for array, (step_name, share) in steps.items():
        step = getattr(bias, step_name)
        voltages[array] += step if share > 1 else -step
    currents = array_currents(tmp_path, voltages)

    # Expect the share of Iref that each step names
    for array, (step_name, share) in steps.items():
        assert currents[array] == pytest.approx(share * IREF, rel=0.002), step_name


def test_derived_limits_against_hand_calculation():
    bias = corners.Bias(**{
        name: value for name, value in corners.read_values(CASES / "good", corners.BIAS_VALUES).items()
        if name in ("vdd", "vgg") + corners.STEP_VALUES
    })
    limits = corners.derived_limits(bias)

    # Scale the 10% steps by ln(1 + share) / ln(1.1), as an exponential law gives
    # The unit devices sit in moderate inversion, so allow 10%: a factor of 2 still fails.
    def scaled(step, share):
        return step * math.log(1 + share) / math.log(1.1)

    assert limits.target_vdd == pytest.approx(scaled(bias.vdd_step, 0.05), rel=0.1)
    assert limits.target_vgg == pytest.approx(scaled(bias.vgg_step, 0.05), rel=0.1)
    assert limits.vgg_kick == pytest.approx(scaled(bias.vgg_step, 0.02), rel=0.1)
    assert limits.low_output_rise == pytest.approx(-scaled(bias.vdd_step, -0.10), rel=0.1)


def test_extended_corners_file_rebuilds(tmp_path):
    completed = subprocess.run(
        [sys.executable, "-m", "censusgate.corners", "--extended", "--check", "--runs", str(tmp_path)],
        cwd=corners.ROOT, capture_output=True, text=True, timeout=120,
    )
    assert completed.returncode == 0, completed.stderr
    assert (tmp_path / "check" / "ss_m40").is_dir()


def test_extended_corners_take_ss_m40_from_make_lib():
    bias = corners.Bias(0.4, 0.2, *([1e-3] * len(corners.STEP_VALUES)))
    text = corners.extended_text({name: bias for name in corners.EXTENDED_CORNERS + ("ss_m40",)})
    assert 'lib = ["build/lib/ss_m40/*.lib"]' in text
    assert 'lib = ["build/lib-extended/tt_150/*.lib"]' in text
    assert text.count("[[corner]]") == 4


def test_corners_file_writes_the_target_bias_limits():
    bias = bias_with(vdd_up5=3.54812e-3, vdd_down5=3.66176e-3, vgg_up5=2.80600e-3, vgg_down5=2.70904e-3,
                     vgg_up2=1.09100e-3, vgg_down2=1.10200e-3, vdd_down10=7.45300e-3)
    text = corners.corners_text({corner.name: bias for corner in corners.CI_CORNERS})
    assert text.count("params = {vgg = 0.2640, vbb = 0.0, vdd_limit = 0.00355, vgg_limit = 0.00271, "
                      "kick_limit = 0.00109, rise_limit = 0.00745}") == 9


@pytest.mark.parametrize("rebuilt_kick, differs", [(0.001105, False), (0.001075, False), (0.001115, True), (0.001065, True)])
def test_kick_limit_rebuild_tolerance_either_side(tmp_path, rebuilt_kick, differs):
    committed = write_corners(tmp_path / "committed.toml", 0.4684, kick_limit=0.00109)
    rebuilt = write_corners(tmp_path / "rebuilt.toml", 0.4684, kick_limit=rebuilt_kick)
    assert bool(corners.compare_corners(committed, rebuilt)) == differs
    assert bool(corners.compare_corners(rebuilt, committed)) == differs


@pytest.mark.parametrize("rebuilt_limit, differs", [(0.003545, False), (0.003515, False), (0.003555, True), (0.003505, True)])
def test_limit_rebuild_tolerance_either_side(tmp_path, rebuilt_limit, differs):
    committed = write_corners(tmp_path / "committed.toml", 0.4684, vdd_limit=0.00353)
    rebuilt = write_corners(tmp_path / "rebuilt.toml", 0.4684, vdd_limit=rebuilt_limit)
    assert bool(corners.compare_corners(committed, rebuilt)) == differs
    assert bool(corners.compare_corners(rebuilt, committed)) == differs


def test_compare_refuses_a_committed_file_without_limits(tmp_path):
    committed = tmp_path / "committed.toml"
    committed.write_text('[[corner]]\nname = "tt_27"\nprocess = "tt"\nvdd = 0.4684\ntemp = 27\n'
                         'params = {vgg = 0.264, vbb = 0.0}\n')
    rebuilt = write_corners(tmp_path / "rebuilt.toml", 0.4684)
    assert corners.compare_corners(committed, rebuilt) == [
        "tt_27: vdd_limit missing in the committed file", "tt_27: vgg_limit missing in the committed file",
        "tt_27: kick_limit missing in the committed file", "tt_27: rise_limit missing in the committed file",
    ]


def test_workers_must_be_at_least_one():
    with pytest.raises(SystemExit):
        corners.main(["--check", "--workers", "0"])


@pytest.mark.parametrize("text, problem", [
    ("* deck @process@ @process@ @temperature@\n", "@process@ must occur once"),
    ("* deck @process@ @temperature@ @seed@\n", "unknown placeholder @seed@"),
])
def test_fill_refuses_a_doubtful_template(tmp_path, text, problem):
    template = tmp_path / "deck.sp"
    template.write_text(text)
    with pytest.raises(corners.BenchError, match=problem):
        corners.fill(template, {"process": "tt", "temperature": 27})


def test_fill_with_repeats_takes_a_placeholder_twice_and_refuses_a_missing_one(tmp_path):
    template = tmp_path / "deck.sp"
    template.write_text("* deck @process@ @process@ @temperature@\n")
    assert corners.fill(template, {"process": "tt", "temperature": 27}, repeats=True) == "* deck tt tt 27\n"
    with pytest.raises(corners.BenchError, match="@seed@ must occur at least once"):
        corners.fill(template, {"process": "tt", "temperature": 27, "seed": 1}, repeats=True)


# Arrays of the bench held to BIASGEN's schematic
ARRAY_BENCH_CHANGES = {
    "own subcircuit": (".include biasgen.sp", ".include biasgen.sp\n.subckt BIASGEN_PARRAY D G S B\n.ends",
                       "defines BIASGEN_PARRAY instead of taking it from BIASGEN's schematic"),
    "other include": (".include biasgen.sp", ".include arrays.sp", "must include biasgen.sp alone"),
    "another array": ("XNMON vgg vgg 0 0 BIASGEN_NARRAY", "XNMON vgg vgg 0 0 BIASGEN_NSTRING",
                      "XNMON is BIASGEN_NSTRING, not one of BIASGEN's monitor arrays"),
    "bulk on 0": ("XPMON vgg 0 vdd vdd BIASGEN_PARRAY", "XPMON vgg 0 vdd 0 BIASGEN_PARRAY",
                  "XPMON vgg 0 vdd 0 is not biased as BIASGEN's XPMON"),
    "gate not on 0": ("XPMON vgg 0 vdd vdd BIASGEN_PARRAY", "XPMON vgg vgg vdd vdd BIASGEN_PARRAY",
                      "is not biased as BIASGEN's XPMON"),
    "unit device": ("XNMON vgg vgg 0 0 BIASGEN_NARRAY",
                    "XNMON vgg vgg 0 0 BIASGEN_NARRAY\nMN1 vgg vgg 0 0 sg13_lv_nmos w=0.6u l=6.36u ng=2",
                    "MN1 is a device, not one of BIASGEN's arrays"),
    "unit instance": ("XNMON vgg vgg 0 0 BIASGEN_NARRAY",
                      "XNMON vgg vgg 0 0 BIASGEN_NARRAY\nXMN1 vgg vgg 0 0 sg13_lv_nmos w=0.6u l=6.36u ng=2",
                      "XMN1 is a device, not one of BIASGEN's arrays"),
    "drain apart": ("XNMON vgg vgg 0 0 BIASGEN_NARRAY", "XNMON mon mon 0 0 BIASGEN_NARRAY",
                    "XPMON and XNMON are not BIASGEN's monitor from vdd into vgg"),
    "vdd and vgg swapped": ("XPMON vgg 0 vdd vdd BIASGEN_PARRAY\nXNMON vgg vgg 0 0 BIASGEN_NARRAY",
                            "XPMON vdd 0 vgg vgg BIASGEN_PARRAY\nXNMON vdd vdd 0 0 BIASGEN_NARRAY",
                            "XPMON and XNMON are not BIASGEN's monitor from vdd into vgg"),
    "no nMOS monitor": ("XNMON vgg vgg 0 0 BIASGEN_NARRAY", "XNLOAD vgg vgg 0 0 BIASGEN_NARRAY", "no XNMON"),
}


def test_filled_bench_takes_biasgen_arrays():
    deck = corners.bias_deck("tt", 27)
    assert corners.check_arrays(deck, "bench", chain=True)["BIASGEN"].instances


@pytest.mark.parametrize("change", sorted(ARRAY_BENCH_CHANGES))
def test_bench_with_arrays_not_biasgen_is_refused(change):
    old, new, message = ARRAY_BENCH_CHANGES[change]
    deck = corners.bias_deck("tt", 27)
    assert old in deck
    with pytest.raises(corners.BenchError, match=message):
        corners.check_arrays(deck.replace(old, new), "bench", chain=True)


def test_current_bench_takes_biasgen_arrays():
    deck = corners.current_deck("tt", 27, 0.448, 0.258, 0.258)
    assert "XPDRIVE pmos_drain 0 pmos_source pmos_source BIASGEN_PARRAY" in deck
    with pytest.raises(corners.BenchError, match="XPDRIVE pmos_drain 0 pmos_source 0 is not biased"):
        corners.check_arrays(deck.replace("pmos_source pmos_source BIASGEN", "pmos_source 0 BIASGEN"), "bench")


@pytest.mark.parametrize("case, message", [
    ("replica_off", "XPREP and XNVGG are not biased as XPMON and XNMON"),
    ("no_replica", "BIASGEN has no XNVGG"),
    ("missing", "no such file"),
])
def test_biasgen_schematic_that_cannot_serve_is_refused(monkeypatch, case, message):
    monkeypatch.setattr(corners, "BIASGEN_FILE", CASES / f"{case}.cdl")
    with pytest.raises(corners.BenchError, match=message):
        corners.bias_deck("tt", 27)


def test_missing_biasgen_schematic_writes_no_include(monkeypatch):
    monkeypatch.setattr(corners, "BIASGEN_FILE", CASES / "missing.cdl")
    with pytest.raises(corners.BenchError, match="BIASGEN's schematic"):
        corners.biasgen_files()


# Arrays against a single unit
def test_array_to_unit_against_hand_calculation(tt_27, tmp_path):
    _, bias = tt_27
    compared = corners.array_to_unit("tt", 27, bias, tmp_path)

    # Expect the single unit's targets that signoff/corners.toml held before the arrays (commit fb2ee8c), within 0.1 mV
    assert compared.unit_vdd == pytest.approx(0.4475, abs=1e-4)
    assert compared.unit_vgg == pytest.approx(0.2564, abs=1e-4)

    # Move each current by the voltage difference at the arrays' 10% step, as an exponential law gives
    # The units and the arrays differ in slope by a few percent, so allow 5% of each log: a sign or factor 2 fails.
    rise = math.log(1.1)
    assert math.log(compared.pmos_array) == pytest.approx(rise * (compared.unit_vdd - bias.vdd) / bias.vdd_step, rel=0.05)
    assert math.log(compared.nmos_array) == pytest.approx(rise * (compared.unit_vgg - bias.vgg) / bias.vgg_step, rel=0.05)
    assert math.log(compared.pmos_unit) == pytest.approx(rise * (bias.vdd - compared.unit_vdd) / bias.vdd_step, rel=0.05)
    assert math.log(compared.nmos_unit) == pytest.approx(rise * (bias.vgg - compared.unit_vgg) / bias.vgg_step, rel=0.05)


def test_study_tabulates_the_arrays_against_a_unit():
    bias = bias_with()
    compared = corners.ArrayToUnit(unit_vdd=0.4475, unit_vgg=0.2564, pmos_array=0.9923, nmos_array=0.9706,
                                   pmos_unit=1.0077, nmos_unit=1.0298, pmos_gate=288e-6)
    results = {corner.name: (bias, compared) for corner in corners.CI_CORNERS + corners.STUDY_CORNERS}
    lines = corners.study_text(results).splitlines()
    header = next(line for line in lines if line.startswith("corner") and "unit VDD" in line)
    for column in ("pMOS array", "nMOS array", "unit pMOS", "unit nMOS", "pMOS gate"):
        assert column in header
        assert any(line.startswith(f"{column}: ") for line in lines), column
    rows = lines[lines.index(header) + 1:]
    assert len(rows) == 12
    assert rows[0].split() == ["tt_27", "447.5", "256.4", "0.9923", "0.9706", "1.0077", "1.0298", "288"]


@pytest.mark.parametrize("fill", [
    lambda process: corners.bias_deck(process, 27),
    lambda process: corners.current_deck(process, 27, 0.448, 0.258, 0.258),
    lambda process: corners.unit_deck(process, 27, 0.448, 0.258),
], ids=["array bias", "array current", "single unit"])
def test_benches_refuse_an_unknown_process(fill):
    assert fill("tt")
    with pytest.raises(corners.BenchError, match="unknown process 'nokit'"):
        fill("nokit")


def test_biasgen_corners_are_the_corners_without_liberty():
    committed = corners.BIASGEN_CORNERS_FILE.read_text()
    assert committed == corners.without_liberty(corners.CORNERS_FILE.read_text())
    assert "lib = " not in committed
    assert corners.read_corners(corners.BIASGEN_CORNERS_FILE).keys() == corners.read_corners(corners.CORNERS_FILE).keys()
