# Composed cells

from pathlib import Path

import klayout.db as db
import pytest

from censusgate import compose, netlist, solver
from censusgate import rules as kit_rules
from censusgate import template as row

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells"
CASES = ROOT / "tests" / "cases" / "compose"


@pytest.fixture(scope="module")
def rules():
    return kit_rules.load()


@pytest.fixture(scope="module")
def blocks():
    return {}


def composed(name, rules, blocks, folder=CASES):
    """Solve and draw a composition, with its blocks solved once for the module."""
    print(f"compose: solving {name}")
    composition = netlist.read_composition(folder / f"{name}.cdl", CELLS)
    solution, solved = compose.solve(composition, rules, cache=blocks)
    return composition, solution, solved, compose.draw_composed(composition, solution, solved, rules)


def region(canvas, layer):
    return db.Region(canvas.cell.begin_shapes_rec(canvas.layer[layer])).merged()


def pin_box(block, port, x, mirrored):
    """Return a block's pin wire where the composition put the block."""
    placement = block.placement
    left, right = placement.spans[port]
    y = row.track_y(placement.tracks[port])
    low = y - placement.heights[port] // 2
    return db.Box(left, low, right, low + placement.heights[port]).transformed(compose.block_transform(block, x, mirrored))


@pytest.fixture(scope="module")
def full_adder(rules, blocks):
    return composed("FA_1", rules, blocks, CELLS)


def test_buffer_joins_its_inverters_on_one_wire(rules, blocks):
    composition, solution, solved, canvas = composed("BUFFER", rules, blocks)
    assert solution.status == "OPTIMAL"
    assert solution.sites == 2 * solved["INV_1"].sites
    assert list(solution.wires) == ["MIDDLE"]

    # Expect one stub on each inverter's pin of the inner net
    stubs = sorted((stub.x, stub.pin_y) for stub in solution.stubs)
    instances = {instance.name: instance for instance in composition.instances}
    expected = []
    for name, port in (("XFIRST", "Y"), ("XSECOND", "A")):
        x, mirrored = solution.blocks[name]
        block = solved[instances[name].subcircuit]
        point = compose.block_transform(block, x, mirrored) * db.Point(block.placement.access[port],
                                                                       row.track_y(block.placement.tracks[port]))
        expected.append((point.x, point.y))
    assert stubs == sorted(expected)

    # Expect the ports labelled and the inner net not
    labels = {text.text.string for text in canvas.cell.shapes(canvas.layer["Metal1.text"]).each()}
    assert labels == {"A", "Y", "VDD", "VSS"}


def test_full_adder_is_optimal_and_packed(full_adder):
    composition, solution, solved, _ = full_adder
    assert solution.status == "OPTIMAL"
    assert solution.sites == 3 * solved["MAJ3_1"].sites + 2 * solved["INV_1"].sites

    # Expect the blocks side by side, each inside the cell
    spans = sorted((x, x + solved[instance.subcircuit].placement.width)
                   for instance in composition.instances for x in [solution.blocks[instance.name][0]])
    assert spans[0][0] == 0 and spans[-1][1] == solution.width
    assert all(first[1] == second[0] for first, second in zip(spans, spans[1:]))
    assert set(solution.wires) == {"A", "B", "CI", "CARRY", "NOT_CARRY", "INNER"}


def test_full_adder_stubs_land_on_their_pins(full_adder):
    composition, solution, solved, canvas = full_adder
    metal1 = region(canvas, "Metal1")
    vias = region(canvas, "Via1")
    pins = []
    for instance in composition.instances:
        x, mirrored = solution.blocks[instance.name]
        block = solved[instance.subcircuit]
        for port, net in composition.connections(instance).items():
            if net in solution.wires:
                pins.append(pin_box(block, port, x, mirrored))
    assert len(solution.stubs) == len(pins) == 14

    # Expect each stub's Via1 inside its own pin's wire
    for stub in solution.stubs:
        via = db.Box(stub.x - rules_half(canvas, "V1_a"), stub.pin_y - rules_half(canvas, "V1_a"),
                     stub.x + rules_half(canvas, "V1_a"), stub.pin_y + rules_half(canvas, "V1_a"))
        assert any(pin.contains(via.p1) and pin.contains(via.p2) for pin in pins), stub
        assert not (db.Region(via) & vias).is_empty()
        assert (db.Region(via) - metal1).is_empty()


def rules_half(canvas, name):
    return canvas.rules[name] // 2


def test_full_adder_wires_keep_their_spaces(full_adder, rules):
    _, solution, _, canvas = full_adder
    for layer in ("Metal2", "Metal3"):
        metal = region(canvas, layer)
        print(f"compose: {layer} pieces {metal.count()}")
        assert metal.space_check(rules.Mn_b).is_empty(), layer
        assert metal.width_check(rules.Mn_a).is_empty(), layer
    assert region(canvas, "Via1").space_check(rules.V1_b).is_empty()
    assert region(canvas, "Via2").space_check(rules.Vn_b).is_empty()

    # Keep every wire's ends half a space inside the cell
    for layer, track, left, right in solution.wires.values():
        assert left >= rules.Mn_b // 2 and solution.width - right >= rules.Mn_b // 2


def test_full_adder_metal_keeps_its_area(full_adder, rules):
    _, _, _, canvas = full_adder
    for layer in ("Metal2", "Metal3"):
        for piece in region(canvas, layer).each():
            assert piece.area() >= rules.Mn_d, (layer, piece)


def test_full_adder_labels_its_ports_and_no_inner_net(full_adder):
    _, _, _, canvas = full_adder
    labels = set()
    for layer in ("Metal1.text", "Metal2.text", "Metal3.text"):
        labels |= {text.text.string for text in canvas.cell.shapes(canvas.layer[layer]).each()}
    assert labels == {"A", "B", "CI", "S", "CO", "VDD", "VSS", "VGG", "VBB"}


def test_stubs_fit_at_the_metal2_space(rules):
    # Widen the stubs through the Metal2 enclosure of Via1, which the row's tracks do not see
    widest = (row.METAL2_PITCH - rules.Mn_b - rules.V1_a) // 2
    compose.Metrics(rules.replace(Mn_c=widest))
    with pytest.raises(solver.SolveError, match="Metal2 stubs"):
        compose.Metrics(rules.replace(Mn_c=widest + kit_rules.GRID_NM))


def test_vias_fit_at_their_space(rules):
    with pytest.raises(solver.SolveError, match="Via2"):
        compose.Metrics(rules.replace(Vn_b=row.METAL2_PITCH - rules.Vn_a + kit_rules.GRID_NM))


def test_metal3_stub_keeps_the_metal2_area(rules):
    metrics = compose.Metrics(rules)

    # Stretch a stub of one track to the least length, upward and downward
    for pin, wire in ((5, 6), (6, 5)):
        low, high = metrics.stub_span(pin, wire, "Metal3")
        assert high - low == metrics.least_length
        assert low <= row.track_y(min(pin, wire)) - metrics.via2_reach
        assert high >= row.track_y(max(pin, wire)) + metrics.via2_reach

    # Leave a longer stub its own length
    low, high = metrics.stub_span(5, 8, "Metal3")
    assert high - low == 3 * row.TRACK_PITCH + 2 * metrics.via2_reach > metrics.least_length


def test_metal2_stub_ends_inside_its_wire(rules):
    metrics = compose.Metrics(rules)
    assert metrics.stub_span(5, 5, "Metal2") is None
    low, high = metrics.stub_span(5, 8, "Metal2")
    assert (low, high) == (row.track_y(5) - metrics.via1_reach, metrics.wire_span(8, "Metal2")[1])
    low, high = metrics.stub_span(8, 5, "Metal2")
    assert (low, high) == (metrics.wire_span(5, "Metal2")[0], row.track_y(8) + metrics.via1_reach)


def test_spans_are_near_within_the_space(rules):
    metrics = compose.Metrics(rules)
    assert not metrics.near((0, 100), (100 + rules.Mn_b, 400))
    assert metrics.near((0, 100), (100 + rules.Mn_b - kit_rules.GRID_NM, 400))
    assert not metrics.near((100 + rules.Mn_b, 400), (0, 100))
    assert metrics.near((100 + rules.Mn_b - kit_rules.GRID_NM, 400), (0, 100))


@pytest.mark.parametrize("case, error, message", [
    ("dangling", solver.SolveError, "net MIDDLE reaches only XFIRST's Y"),
    ("unheld", solver.SolveError, r"no block holds port \['B'\]"),
    ("bias_swapped", netlist.NetlistError, "XFIRST puts its VGG on VBB"),
    ("unknown", netlist.NetlistError, "INV_9.cdl: no such file"),
    ("mixed", netlist.NetlistError, "must hold instances of row cells and nothing else"),
    ("wrong_count", netlist.NetlistError, "XFIRST has 5 nets, INV_1 has 6 ports"),
])
def test_bad_compositions_stop(case, error, message, rules, blocks):
    print(f"compose: {case}")
    with pytest.raises(error, match=message):
        composition = netlist.read_composition(CASES / f"{case}.cdl", CELLS)
        compose.solve(composition, rules, cache=blocks)


def test_missing_composition_stops():
    with pytest.raises(netlist.NetlistError, match="no such file"):
        netlist.read_composition(CASES / "absent.cdl", CELLS)


def test_conflict_limit_stops_the_composer(full_adder, rules, blocks):
    composition = netlist.read_composition(CELLS / "FA_1.cdl", CELLS)
    with pytest.raises(solver.SolveError, match="FA_1: solver status"):
        compose.solve(composition, rules, conflict_limit=1, cache=blocks)


def test_full_adder_needs_one_metal3_wire(full_adder, rules, blocks):
    composition, solution, _, _ = full_adder
    assert [net for net, wire in solution.wires.items() if wire[0] == "Metal3"] == ["NOT_CARRY"]

    # Prove that no drawing holds every wire on Metal2
    print("compose: solving FA_1 with every wire on Metal2")
    model = compose.CompositionModel(composition, blocks, rules)
    model.add()
    for upper in model.upper.values():
        model.model.Add(upper == 0)
    with pytest.raises(solver.SolveError, match="INFEASIBLE"):
        model.solve(solver.CONFLICT_LIMIT)
