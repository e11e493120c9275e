"""Tests of the MAJ3_1 sizing study."""

import math
import statistics
from dataclasses import replace
from pathlib import Path

import pytest

from censusgate import corners, sizing

CASES = Path(__file__).parent / "cases" / "sizing"
IREF = 100e-9
CORNERS = {corner.name: corner for corner in sizing.study_corners()}
CHOSEN = sizing.Design("c-pw", 300, 2295, 300, 6360, inverter_pmos_width=905)


def good_figures(**changes):
    """Read the saved tt_27 run of the chosen point, with some figures changed."""
    return replace(sizing.read_figures(CASES / "good", CORNERS["tt_27"]), **changes)


def result_with(figures, one_high=None, two_high=None):
    """Attach the chosen point's decision spread, with either spread changed."""
    decision = sizing.decision_spread(CHOSEN, figures, sizing.read_spreads(sizing.model_folder()))
    changes = {name: value for name, value in (("one_high", one_high), ("two_high", two_high)) if value is not None}
    return sizing.CornerResult(figures, replace(decision, **changes))


def hot(**changes):
    """Move the saved figures to ff_125, keeping every bound met unless changed."""
    return good_figures(corner="ff_125", temperature=125, **changes)


@pytest.fixture(scope="module")
def spreads():
    return sizing.read_spreads(sizing.model_folder())


@pytest.fixture(scope="module")
def tt_27(tmp_path_factory, spreads):
    """Run the corner bench on the chosen point at tt_27."""
    folder = tmp_path_factory.mktemp("sizing") / "tt_27"
    return sizing.run_corner(CHOSEN, CORNERS["tt_27"], spreads, folder)


def test_reader_reads_good_output():
    figures = sizing.read_figures(CASES / "good", CORNERS["tt_27"])
    assert figures.vdd == 0.44752554877
    assert figures.vgg == 0.25635114773
    assert figures.vgg_low == 0.25354904907
    assert figures.levels == (0.40753894465, 0.37445761237, 0.048211587778, 1.3244024475e-06)
    assert figures.threshold == 0.1842448
    assert figures.margin == pytest.approx(0.1842448 - 0.048211587778)
    assert figures.static_currents[0] == pytest.approx(1.5693939138, rel=1e-9)
    assert figures.pmos_slope == pytest.approx(math.log(1.01 / 0.99) / (0.44824127084 - 0.44680528824))
    assert figures.one_high_headroom == pytest.approx(math.log(2.00687e-07 / 1.483502e-07))


def test_reader_refuses_missing_value():
    with pytest.raises(corners.BenchError, match="missing value supply_2"):
        sizing.read_figures(CASES / "missing_value", CORNERS["tt_27"])


def test_reader_refuses_garbled_line():
    with pytest.raises(corners.BenchError, match="level_1: unparsed value"):
        sizing.read_figures(CASES / "garbled_line", CORNERS["tt_27"])


def test_reader_refuses_ngspice_error():
    with pytest.raises(corners.BenchError, match="ngspice error: Error: measure  inverter_crossing"):
        sizing.read_figures(CASES / "ngspice_error", CORNERS["tt_27"])


@pytest.mark.parametrize("name, value, message", [
    ("supply_3", -4.5e-11, "supply_3 = -4.500000e-11 A flows into VDD"),
    ("vgg_up", 0.2530, "vgg_up = 2.530000e-01 V is not above vgg_down"),
    ("reference_current", -1.48e-07, "reference_current = -1.480000e-07, expected a positive value"),
    ("threshold", 0.45, "threshold 4.500000e-01 V is not below VDD"),
])
def test_reader_refuses_a_swapped_sense(monkeypatch, name, value, message):
    good = corners.read_values(CASES / "good", sizing.CORNER_NAMES)
    monkeypatch.setattr(sizing, "read_values", lambda folder, names: dict(good, **{name: value}))
    with pytest.raises(corners.BenchError, match=message):
        sizing.read_figures(CASES / "good", CORNERS["tt_27"])


@pytest.mark.parametrize("corner, margin, fails", [
    ("ff_125", 0.0601, False), ("ff_125", 0.0599, True), ("ss_m40", 0.0599, True), ("sf_125", 0.0599, False),
])
def test_margin_limit_either_side(corner, margin, fails):
    figures = good_figures(corner=corner, temperature=CORNERS[corner].temperature)
    figures = replace(figures, threshold=figures.levels[2] + margin)
    assert figures.margin == pytest.approx(margin, abs=1e-12)
    failures = sizing.bound_failures([result_with(figures)])
    assert bool(failures) == fails
    assert all(failure.startswith("margin") for failure in failures)


@pytest.mark.parametrize("step, fails", [(1e-4, False), (-1e-4, True)])
def test_vgg_floor_either_side(step, fails):
    floor = corners.thermal_floor(125)
    failures = sizing.bound_failures([result_with(hot(vgg_low=floor + step, vgg_high=0.2, vdd_low=0.5))])
    assert failures == (["VGG floor short by 0.10 mV at ff_125"] if fails else [])


@pytest.mark.parametrize("step, fails", [(1e-4, False), (-1e-4, True)])
def test_replica_headroom_either_side(step, fails):
    floor = corners.thermal_floor(125)
    failures = sizing.bound_failures([result_with(hot(vgg_low=0.15, vgg_high=0.15, vdd_low=0.15 + floor + step))])
    assert failures == (["replica headroom short by 0.10 mV at ff_125"] if fails else [])


def test_floors_take_the_bias_off_by_the_guard_band():
    floor = corners.thermal_floor(125)

    # Expect the nominal VGG to clear the floor while the guarded one does not
    failures = sizing.bound_failures([result_with(hot(vgg=floor + 0.01, vgg_low=floor - 0.001))])
    assert failures == ["VGG floor short by 1.00 mV at ff_125"]


def test_guard_band_against_the_slopes():
    figures = good_figures()

    # Compare each guard step with the slope at the bias times ln of the current share
    low, high = math.log(1 / (1 - sizing.BIAS_TOLERANCE)), math.log(1 + sizing.BIAS_TOLERANCE)
    assert figures.vgg - figures.vgg_low == pytest.approx(low / figures.nmos_slope, rel=0.1)
    assert figures.vgg_high - figures.vgg == pytest.approx(high / figures.nmos_slope, rel=0.1)
    assert figures.vdd - figures.vdd_low == pytest.approx(low / figures.pmos_slope, rel=0.1)


@pytest.mark.parametrize("current, fails", [(3.49, False), (3.51, True)])
def test_static_limit_either_side(current, fails):
    figures = good_figures(supplies=(1.5e-7, current * IREF, 1.0e-7, 0.0))
    assert bool(sizing.bound_failures([result_with(figures)])) == fails


@pytest.mark.parametrize("sigmas, fails", [(4.01, False), (3.99, True)])
def test_sigma_limit_either_side(sigmas, fails):
    figures = good_figures()
    one = sizing.bound_failures([result_with(figures, one_high=figures.one_high_headroom / sigmas)])
    two = sizing.bound_failures([result_with(figures, two_high=figures.two_high_headroom / sigmas)])
    assert bool(one) == fails and bool(two) == fails


@pytest.mark.parametrize("levels, expected", [
    ((0.40, 0.30, 0.05, 0.0), 0.10), ((0.40, 0.35, 0.10, 0.0), 0.10),
])
def test_margin_takes_the_nearer_level(levels, expected):
    assert sizing.sum_line_margin(levels, 0.20) == pytest.approx(expected)


@pytest.mark.parametrize("supplies, expected", [((1.6e-7, 1.5e-7, 1e-7, 0), 1.6), ((1.5e-7, 1.6e-7, 1e-7, 0), 1.6)])
def test_worst_static_takes_the_largest_count(supplies, expected):
    assert good_figures(supplies=supplies).worst_static == pytest.approx(expected)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_picks_in_either_order(order):
    low = result_with(good_figures(corner="ff_125", threshold=0.115))
    high = result_with(good_figures(corner="tt_27", supplies=(2e-7, 1e-7, 1e-7, 0)))
    results = [low, high] if order == 0 else [high, low]
    assert sizing.least(results, lambda result: result.figures.margin)[0] is low
    assert sizing.greatest(results, lambda result: result.figures.worst_static)[0] is high


@pytest.mark.parametrize("order", [0, 1])
def test_choose_takes_the_least_area_that_meets_every_bound(order):
    passing = [result_with(good_figures())]
    failing = [result_with(good_figures(threshold=0.1))]
    small, large = replace(CHOSEN, name="small"), replace(CHOSEN, name="large", pmos_length=3000)
    smallest_failing = replace(CHOSEN, name="failing", pmos_length=1000)
    evaluations = [(small, passing), (large, passing), (smallest_failing, failing)]
    assert sizing.choose(evaluations if order == 0 else evaluations[::-1]) is small


def test_choose_gives_none_when_nothing_passes():
    assert sizing.choose([(CHOSEN, [result_with(good_figures(threshold=0.1))])]) is None


@pytest.mark.parametrize("order", [0, 1])
def test_search_reports_the_least_slack_over_corners(order):
    slacks = {"ff_125": -0.002, "sf_125": 0.001} if order == 0 else {"sf_125": 0.001, "ff_125": -0.002}
    found = sizing.search("size", "bound", 500, 10000, lambda value: slacks if value < 10000 else {"tt_27": 0.0}, print)
    assert found.found == 10000
    assert found.steps[0] == sizing.SearchStep(500, -0.002, "ff_125")


@pytest.mark.parametrize("boundary", [500, 505, 1990, 5965, 9995, 10000])
def test_shortest_finds_the_boundary_within_its_count(boundary):
    calls = []

    def passes(value):
        calls.append(value)
        return value >= boundary

    assert sizing.shortest(passes, 500, 10000) == boundary
    assert len(calls) <= math.ceil(math.log2((10000 - 500) / 5)) + 3


def test_shortest_refuses_a_bound_nothing_meets():
    with pytest.raises(corners.BenchError, match="no value up to 10000 meets the bound"):
        sizing.shortest(lambda value: False, 500, 10000)


@pytest.mark.parametrize("change, message", [
    ({"pmos_width": 295}, "finger 295 nm is narrower than 300 nm"),
    ({"nmos_finger_width": 505}, "nMOS unit finger 505 nm is wider than the isolated unit"),
    ({"inverter_pmos_width": 1545}, "pMOS finger 1545 nm does not fit the row"),
    ({"inverter_nmos_width": 3125}, "nMOS finger 3125 nm does not fit the row"),
    ({"nmos_length": 5962}, "off the 5 nm grid"),
    ({"pmos_length": 10005}, "outside the model's range"),
])
def test_design_check_refuses_what_the_row_cannot_draw(change, message):
    with pytest.raises(corners.BenchError, match=message):
        sizing.check_design(replace(CHOSEN, **change))


def test_design_check_passes_the_limits_themselves():
    sizing.check_design(replace(CHOSEN, pmos_width=1540, nmos_finger_width=500, inverter_nmos_width=3120))
    sizing.check_design(replace(CHOSEN, pmos_width=300, nmos_length=10000))


def test_area_is_the_sum_of_width_times_length():
    expected = 3 * 0.3 * 2.295 + 3 * 0.3 * 6.36 + 0.905 * 0.5 + 0.3 * 0.5
    assert CHOSEN.area() == pytest.approx(expected)


def test_kit_mismatch_parameters(spreads):
    assert spreads["nmos"] == sizing.Spread(threshold=3.9e-3, current_factor=5e-3, width=4e-9, length=2e-9)
    assert spreads["pmos"] == sizing.Spread(threshold=2.2e-3, current_factor=3.3e-3, width=4e-9, length=2e-9)


@pytest.mark.parametrize("damage, message", [
    (("sg13g2_lv_pmos_factuo_mm", "sg13g2_lv_pmos_factor_mm"), "missing sg13g2_lv_pmos_factuo_mm"),
    (("= 0.0039", "= 0.00x39"), "unparsed value"),
])
def test_mismatch_reader_refuses_a_damaged_file(tmp_path, damage, message):
    for name in (sizing.MISMATCH_FILE, sizing.MISMATCH_MODEL_FILE):
        (tmp_path / name).write_text((sizing.model_folder() / name).read_text())
    path = tmp_path / sizing.MISMATCH_FILE
    path.write_text(path.read_text().replace(*damage))
    with pytest.raises(corners.BenchError, match=message):
        sizing.read_spreads(tmp_path)


def test_mismatch_reader_refuses_another_area_scaling(tmp_path):
    for name in (sizing.MISMATCH_FILE, sizing.MISMATCH_MODEL_FILE):
        (tmp_path / name).write_text((sizing.model_folder() / name).read_text())
    path = tmp_path / sizing.MISMATCH_MODEL_FILE
    path.write_text(path.read_text().replace("_delvto_mm/sqrt(m*l*w*1e12)", "_delvto_mm/sqrt(m*l*w*1e6)"))
    with pytest.raises(corners.BenchError, match="not found"):
        sizing.read_spreads(tmp_path)


def test_decision_spread_against_hand_calculation(spreads):
    figures = good_figures()
    decision = sizing.decision_spread(CHOSEN, figures, spreads)

    # Take each device's threshold term by hand, in % per mV, mV um and um2
    # The threshold term dominates, so a factor of 2 in area or slope moves the result far past 15%.
    pmos = 1.39 * 2.2 / math.sqrt(0.3 * 2.295) / 100
    threshold = 1.82 * 3.9 / math.sqrt(3 * 0.3 * 6.36) / 100
    assert decision.pmos_unit == pytest.approx(pmos, rel=0.15)
    assert decision.threshold == pytest.approx(threshold, rel=0.15)
    assert decision.one_high_local == pytest.approx(math.sqrt(pmos ** 2 / 2 + threshold ** 2), rel=0.15)
    assert decision.two_high_local == pytest.approx(math.sqrt(pmos ** 2 + threshold ** 2), rel=0.15)
    assert decision.monitors < decision.one_high_local / 4


def test_static_current_against_second_simulation(tt_27, tmp_path):
    figures = tt_27
    currents = second_simulation(figures, tmp_path)

    # Expect the threshold device's current and the inverter's leak, and about 1.5 units by hand
    expected = currents["threshold_current"] + currents["inverter_current"]
    assert figures.supplies[0] == pytest.approx(expected, rel=0.005)
    assert figures.static_currents[0] == pytest.approx(1.5, rel=0.1)
    assert figures.static_currents[2] == pytest.approx(1.0, rel=0.1)
    assert figures.static_currents[3] < 0.01


def test_threshold_against_second_simulation(tt_27, tmp_path):
    figures = tt_27
    outputs = second_simulation(figures, tmp_path)

    # Expect half of VDD at the threshold, and the inverting sense 10 mV either side
    assert outputs["output_at_threshold"] == pytest.approx(figures.vdd / 2, abs=2e-3)
    assert outputs["output_below"] > figures.vdd / 2 + 0.02
    assert outputs["output_above"] < figures.vdd / 2 - 0.02


def second_simulation(figures, folder):
    """Drive the chosen point's devices at the operating point the corner bench reported."""
    values = {
        "level": figures.levels[0], "vgg": figures.vgg, "vdd": figures.vdd, "output": figures.outputs[0],
        "threshold": figures.threshold, "threshold_below": figures.threshold - 0.01,
        "threshold_above": figures.threshold + 0.01,
        "threshold_width": "0.9u", "nmos_length": "6.36u",
        "inverter_pmos_width": "0.905u", "inverter_pmos_length": "0.5u",
        "inverter_nmos_width": "0.3u", "inverter_nmos_length": "0.5u",
    }
    deck = sizing.fill(CASES / "operating_point.sp", values)
    names = ("threshold_current", "inverter_current", "output_at_threshold", "output_below", "output_above")
    return corners.run_deck(deck, folder / "operating_point", names)


def test_bias_bench_solves_as_the_single_unit_bench(tmp_path):
    bias = sizing.run_bias(CHOSEN, CORNERS["tt_27"], tmp_path / "bias")
    unit = corners.run_deck(corners.unit_deck("tt", 27, 0.448, 0.258), tmp_path / "unit", corners.UNIT_VALUES)
    assert bias["vdd"] == pytest.approx(unit["unit_vdd"], abs=1e-6)
    assert bias["vgg"] == pytest.approx(unit["unit_vgg"], abs=1e-6)


@pytest.mark.parametrize("kind, area, slope, share", [
    ("pmos", 0.3 * 2.295, "pmos_slope", "pmos"), ("nmos", 3 * 0.3 * 6.36, "nmos_slope", "threshold"),
])
def test_device_spread_against_mismatch_samples(tmp_path, spreads, kind, area, slope, share):
    figures = good_figures()
    hand = sizing.device_spread(
        spreads[kind], area, getattr(figures, slope),
        getattr(figures, f"{share}_width_share"), getattr(figures, f"{share}_length_share"),
    )

    # Draw 200 devices from the kit's mismatch section at the tt_27 bias, each its own instance
    bias = figures.vdd if kind == "pmos" else figures.vgg
    lines = [".lib cornerMOSlv.lib mos_tt_mismatch", ".temp 27", f"Vbias bias 0 {bias}"]
    for index in range(200):
        lines.append(f"Vsample{index} bias drain{index} 0")
        if kind == "pmos":
            lines.append(f"XM{index} 0 0 drain{index} drain{index} sg13_lv_pmos w=0.3u l=2.295u ng=1 m=1")
        else:
            lines.append(f"XM{index} drain{index} bias 0 0 sg13_lv_nmos w=0.9u l=6.36u ng=3 m=1")
    lines += [".control", "set num_threads=1", "set numdgt=10", "setseed 7", "mc_source", "op"]
    lines += [f"let current_{index} = i(Vsample{index})\nprint current_{index}" for index in range(200)]
    lines += [".endc", ".end"]
    names = tuple(f"current_{index}" for index in range(200))
    currents = corners.run_deck("* Device spread\n" + "\n".join(lines) + "\n", tmp_path / kind, names)

    # Allow three standard errors of a 200-sample deviation
    deviation = statistics.stdev(math.log(currents[name]) for name in names)
    assert deviation == pytest.approx(hand, rel=0.15)


def test_mismatch_sample_repeats_with_its_seed(tmp_path):
    first = sizing.run_sample(CHOSEN, CORNERS["tt_27"], 1, tmp_path / "first")
    again = sizing.run_sample(CHOSEN, CORNERS["tt_27"], 1, tmp_path / "again")
    other = sizing.run_sample(CHOSEN, CORNERS["tt_27"], 2, tmp_path / "other")
    assert first == again
    assert first != other
