# Composed cells

import math
from dataclasses import dataclass, field

import klayout.db as db
from ortools.sat.python import cp_model

from censusgate import draw, solver
from censusgate import template as row
from censusgate.netlist import BIAS_NETS, SUPPLIES
from censusgate.pcells import box
from censusgate.rules import half, span

# Weigh a Metal3 wire above any length of wire, since it takes a track from the router
METAL3_WEIGHT = 10 ** 7
LAYERS = ("Metal2", "Metal3")

# Leave the boundary, pins and labels out of a block's copy, since the composed cell draws its own boundary
# and labels its own ports
SKIPPED = ("prBoundary", "Metal1.pin", "Metal1.text", "Metal2.pin", "Metal2.text", "Metal3.pin", "Metal3.text")


@dataclass
class Block:
    """The solved layout of one cell, placed as a fixed block."""

    cell: object
    placement: object
    canvas: object
    pins: dict
    obstacles: list

    @property
    def sites(self):
        return self.placement.sites


@dataclass
class Stub:
    """A vertical Metal2 from a block's pin up or down to its net's wire."""

    net: str
    x: int
    pin_y: int
    low: int
    high: int


@dataclass
class Composed:
    """The solved composition of one cell, in nm."""

    name: str
    sites: int
    width: int
    blocks: dict = field(default_factory=dict)
    wires: dict = field(default_factory=dict)
    stubs: list = field(default_factory=list)
    status: str = ""


def solved_block(cell, rules, conflict_limit, cache):
    """Solve and draw a block's cell once, and list its pins and its Metal2 apart from the bias lines."""
    if cell.name in cache:
        return cache[cell.name]
    placement = solver.solve(cell, rules, conflict_limit)
    canvas = draw.draw_cell(cell, placement, rules)

    # Take each pin's landing column and track
    pins = {}
    for port, x in placement.access.items():
        column, rest = divmod(x - row.METAL2_OFFSET, row.METAL2_PITCH)
        if rest:
            raise solver.SolveError(f"{cell.name}: the landing of {port} lies off the Metal2 tracks")
        pins[port] = (column, placement.tracks[port])

    # List the block's own Metal2, the bias lines aside, as boxes in nm
    template = solver.RowGeometry(rules).template
    lines = db.Region()
    for track in (row.VGG_TRACK, row.VBB_TRACK):
        low, high = template.bias_span(track)
        lines.insert(box(0, low, placement.width, high))
    metal2 = db.Region(canvas.cell.begin_shapes_rec(canvas.layer["Metal2"])).merged() - lines
    obstacles = [(piece.bbox().left, piece.bbox().right, piece.bbox().bottom, piece.bbox().top)
                 for piece in metal2.each()]
    cache[cell.name] = Block(cell, placement, canvas, pins, obstacles)
    return cache[cell.name]


class Metrics:
    """The lengths that the wires between blocks keep, from the rules, in nm."""

    def __init__(self, rules):
        self.rules = rules
        self.template = solver.RowGeometry(rules).template
        self.stub_width = max(rules.Mn_a, rules.V1_a + 2 * rules.Mn_c)
        self.wire_width = {"Metal2": rules.Mn_a, "Metal3": max(rules.Mn_a, rules.Vn_a + 2 * rules.Vn_c)}
        self.via1_reach = half(rules.V1_a) + rules.Mn_c1
        self.via2_reach = half(rules.Vn_a) + max(rules.Mn_c1, rules.Vn_c1)
        self.space = rules.Mn_b
        self.least_length = -(-rules.Mn_d // self.stub_width)
        self.check()

    def check(self):
        """Stop where stubs and vias on neighbouring Metal2 columns would break their spaces.

        The model keeps every stub on its own column and checks nothing between neighbouring columns.
        """
        rules = self.rules
        for name, width, space in (("Metal2 stubs", self.stub_width, rules.Mn_b), ("Via1", rules.V1_a, rules.V1_b),
                                   ("Via2", rules.Vn_a, rules.Vn_b)):
            if row.METAL2_PITCH - width < space:
                raise solver.SolveError(f"{name} of {width} nm on neighbouring columns {row.METAL2_PITCH} nm apart "
                                        f"come closer than their space of {space} nm")

    def wire_reach(self, layer):
        """Return how far a wire runs past the centre of its outermost stub."""
        return self.via2_reach if layer == "Metal3" else self.via1_reach

    def stub_span(self, pin_track, wire_track, layer):
        """Return the low and high edge of a stub's Metal2, or None where the pin lies on its Metal2 wire."""
        pin_y, wire_y = row.track_y(pin_track), row.track_y(wire_track)
        if layer == "Metal2":
            if pin_track == wire_track:
                return None
            if wire_y > pin_y:
                return pin_y - self.via1_reach, wire_y + half(self.wire_width[layer])
            return wire_y - half(self.wire_width[layer]), pin_y + self.via1_reach

        # Reach a Metal3 wire through a Via2, and keep the stub the Metal2 area on its own
        low = min(pin_y, wire_y) - max(self.via1_reach, self.via2_reach)
        high = max(pin_y, wire_y) + max(self.via1_reach, self.via2_reach)
        if high - low < self.least_length:
            if wire_y >= pin_y:
                high = low + self.least_length
            else:
                low = high - self.least_length
        return low, high

    def wire_span(self, track, layer):
        return span(row.track_y(track), self.wire_width[layer])

    def near(self, first, second):
        """Tell whether two vertical spans come closer than the Metal2 space."""
        return first[0] < second[1] + self.space and second[0] < first[1] + self.space

    def bias_clear(self, vertical):
        """Tell whether a Metal2 span keeps its space from the VGG and VBB lines."""
        return not any(self.near(vertical, self.template.bias_span(track)) for track in (row.VGG_TRACK, row.VBB_TRACK))

    def columns_apart(self, reach):
        """Return the least column step between two shapes whose half widths and space add up to reach."""
        return -(-reach // row.METAL2_PITCH)


class CompositionModel:
    """The CP-SAT model that orders the blocks and assigns the wires between them."""

    def __init__(self, composition, blocks, rules):
        self.composition = composition
        self.blocks = blocks
        self.metrics = Metrics(rules)
        self.model = cp_model.CpModel()
        self.total = sum(blocks[instance.subcircuit].sites for instance in composition.instances)
        self.instances = {instance.name: instance for instance in composition.instances}

        # Gather each net's pins, and leave alone the nets that one pin holds
        self.pins = {}
        for instance in composition.instances:
            for port, net in composition.connections(instance).items():
                if net not in SUPPLIES | BIAS_NETS:
                    self.pins.setdefault(net, []).append((instance.name, port))
        self.routed = [net for net, pins in self.pins.items() if len(pins) > 1]
        self.lone = [net for net, pins in self.pins.items() if len(pins) == 1]
        unheld = set(composition.signal_ports()) - set(self.pins)
        if unheld:
            raise solver.SolveError(f"{composition.name}: no block holds port {sorted(unheld)}")
        for net in self.lone:
            if net not in composition.ports:
                name, port = self.pins[net][0]
                raise solver.SolveError(f"{composition.name}: net {net} reaches only {name}'s {port}")
        for net in self.pins:
            for name, port in self.pins[net]:
                if port not in self.block(name).pins:
                    raise solver.SolveError(f"{composition.name}: {name}'s {port} has no landing for a wire")

    def block(self, name):
        return self.blocks[self.instances[name].subcircuit]

    def add(self):
        self.place_blocks()
        self.list_obstacles()
        self.choose_wires()
        self.separate_wires()
        self.clear_stubs()
        self.clear_wires()
        self.minimise()

    def place_blocks(self):
        """Pack the blocks side by side, each either way round."""
        model = self.model
        self.offset, self.mirror = {}, {}
        intervals = []
        for name in self.instances:
            sites = self.block(name).sites
            self.offset[name] = model.NewIntVar(0, self.total - sites, f"offset_{name}")
            self.mirror[name] = model.NewBoolVar(f"mirror_{name}")
            intervals.append(model.NewFixedSizeIntervalVar(self.offset[name], sites, f"block_{name}"))
        model.AddNoOverlap(intervals)

    def column(self, name, port):
        """Return a pin's Metal2 column in the composed cell as a model expression."""
        local, _ = self.block(name).pins[port]
        sites = self.block(name).sites
        return self.offset[name] + local + (sites - 1 - 2 * local) * self.mirror[name]

    def track(self, name, port):
        return self.block(name).pins[port][1]

    def list_obstacles(self):
        """List the blocks' own Metal2 and the router's landings on the ports that no wire of ours reaches.

        Each obstacle is (instance, left, right, low, high) in the block's own nm, before any mirroring.
        """
        metrics = self.metrics
        self.obstacles = []
        for name in self.instances:
            block = self.block(name)
            for left, right, low, high in block.obstacles:
                self.obstacles.append((name, left, right, low, high, ("Metal2",)))

            # Keep a square landing free in both layers, since the router may turn its pads either way
            for port, net in self.composition.connections(self.instances[name]).items():
                if net in self.lone:
                    column, track = block.pins[port]
                    x, y = row.metal2_x(column), row.track_y(track)
                    reach = metrics.via1_reach
                    self.obstacles.append((name, x - reach, x + reach, y - reach, y + reach, LAYERS))

    def choose_wires(self):
        """Give each net a track, a layer and a span of columns over its pins."""
        model, metrics = self.model, self.metrics
        self.wire_track, self.upper, self.left, self.right, self.on_track = {}, {}, {}, {}, {}

        # Keep a wire's ends half a space inside the cell, so that an abutting cell keeps the space
        side = half(metrics.space)
        tracks = [track for track in range(1, row.TRACK_COUNT)
                  if any(metrics.bias_clear(metrics.wire_span(track, layer)) for layer in LAYERS)]
        self.tracks = tracks
        for net in self.routed:
            first_column = max(metrics.columns_apart(side + metrics.wire_reach(layer) - row.METAL2_OFFSET)
                               for layer in LAYERS)
            self.wire_track[net] = model.NewIntVar(min(tracks), max(tracks), f"track_{net}")
            self.upper[net] = model.NewBoolVar(f"metal3_{net}")
            self.left[net] = model.NewIntVar(first_column, self.total - 1 - first_column, f"left_{net}")
            self.right[net] = model.NewIntVar(first_column, self.total - 1 - first_column, f"right_{net}")
            model.Add(self.right[net] >= self.left[net] + 1)
            for track in tracks:
                literal = model.NewBoolVar(f"on_{net}_{track}")
                model.Add(self.wire_track[net] == track).OnlyEnforceIf(literal)
                model.Add(self.wire_track[net] != track).OnlyEnforceIf(literal.Not())
                self.on_track[(net, track)] = literal

                # Keep each layer's wire and every stub to it clear of VGG and VBB
                for layer in LAYERS:
                    spans = [metrics.wire_span(track, "Metal2")] if layer == "Metal2" else []
                    spans += [metrics.stub_span(self.track(name, port), track, layer) for name, port in self.pins[net]]
                    if not all(metrics.bias_clear(vertical) for vertical in spans if vertical is not None):
                        model.AddBoolOr([literal.Not(), self.layer_literal(net, layer).Not()])
            model.AddExactlyOne([self.on_track[(net, track)] for track in tracks])
            for name, port in self.pins[net]:
                model.Add(self.left[net] <= self.column(name, port))
                model.Add(self.right[net] >= self.column(name, port))

    def layer_literal(self, net, layer):
        """Return the literal that puts a net's wire on a layer."""
        return self.upper[net] if layer == "Metal3" else self.upper[net].Not()

    def span_clear(self, net, column, reach):
        """Return literals, one of which keeps a column reach steps outside a net's span."""
        model = self.model
        after, before = model.NewBoolVar(""), model.NewBoolVar("")
        model.Add(column >= self.right[net] + reach).OnlyEnforceIf(after)
        model.Add(column <= self.left[net] - reach).OnlyEnforceIf(before)
        return [after, before]

    def separate_wires(self):
        """Keep wires of one track and layer apart."""
        model, metrics = self.model, self.metrics
        for index, first in enumerate(self.routed):
            for second in self.routed[index + 1:]:
                for layer in LAYERS:
                    reach = metrics.columns_apart(2 * metrics.wire_reach(layer) + metrics.space)
                    after, before = model.NewBoolVar(""), model.NewBoolVar("")
                    model.Add(self.left[second] >= self.right[first] + reach).OnlyEnforceIf(after)
                    model.Add(self.left[first] >= self.right[second] + reach).OnlyEnforceIf(before)
                    for track in self.tracks:
                        model.AddBoolOr([self.on_track[(first, track)].Not(), self.on_track[(second, track)].Not(),
                                         self.layer_literal(first, layer).Not(),
                                         self.layer_literal(second, layer).Not(), after, before])

    def clear_stubs(self):
        """Keep each stub clear of other nets' Metal2 wires and of the obstacles."""
        model, metrics = self.model, self.metrics
        for net in self.routed:
            for name, port in self.pins[net]:
                column, pin_track = self.column(name, port), self.track(name, port)
                reach = metrics.columns_apart(half(metrics.stub_width) + metrics.wire_reach("Metal2") + metrics.space)
                outside = {other: self.span_clear(other, column, reach) for other in self.routed if other != net}
                for track in self.tracks:
                    for layer in LAYERS:
                        vertical = metrics.stub_span(pin_track, track, layer)
                        if vertical is None:
                            continue
                        chosen = [self.on_track[(net, track)].Not(), self.layer_literal(net, layer).Not()]

                        # Pass other nets' Metal2 wires only beyond their ends
                        for other, literals in outside.items():
                            for other_track in self.tracks:
                                if metrics.near(vertical, metrics.wire_span(other_track, "Metal2")):
                                    model.AddBoolOr(chosen + [self.on_track[(other, other_track)].Not(),
                                                              self.upper[other]] + literals)

                        # Pass obstacles only beside them
                        stub_reach = half(metrics.stub_width)
                        for obstacle in self.obstacles:
                            _, _, _, low, high, layers = obstacle
                            if "Metal2" in layers and metrics.near(vertical, (low, high)):
                                model.AddBoolOr(chosen + self.beside(column, column, stub_reach, obstacle))

    def beside(self, first, last, reach, obstacle):
        """Return literals, one of which keeps a span of columns clear of an obstacle.

        The span runs from column first to column last and reaches reach past the centres of both.
        """
        model, space = self.model, self.metrics.space
        owner, left, right, _, _, _ = obstacle
        width = self.block(owner).sites * row.SITE_WIDTH
        literals = []
        for mirrored in (False, True):
            near, far = (width - right, width - left) if mirrored else (left, right)
            last_before = math.floor((near - space - reach - row.METAL2_OFFSET) / row.METAL2_PITCH)
            first_after = math.ceil((far + space + reach - row.METAL2_OFFSET) / row.METAL2_PITCH)
            turned = self.mirror[owner] if mirrored else self.mirror[owner].Not()
            before, after = model.NewBoolVar(""), model.NewBoolVar("")
            model.Add(last <= self.offset[owner] + last_before).OnlyEnforceIf(before)
            model.Add(first >= self.offset[owner] + first_after).OnlyEnforceIf(after)
            model.AddImplication(before, turned)
            model.AddImplication(after, turned)
            literals += [before, after]
        return literals

    def clear_wires(self):
        """Keep each wire clear of the obstacles on its layer."""
        model, metrics = self.model, self.metrics
        for net in self.routed:
            for track in self.tracks:
                for layer in LAYERS:
                    chosen = [self.on_track[(net, track)].Not(), self.layer_literal(net, layer).Not()]
                    for obstacle in self.obstacles:
                        _, _, _, low, high, layers = obstacle
                        if layer in layers and metrics.near(metrics.wire_span(track, layer), (low, high)):
                            model.AddBoolOr(chosen + self.beside(self.left[net], self.right[net],
                                                                 metrics.wire_reach(layer), obstacle))

    def minimise(self):
        """Minimise Metal3 wires, then the length of wire."""
        model = self.model
        self.stub_tracks = []
        for net in self.routed:
            for name, port in self.pins[net]:
                distance = model.NewIntVar(0, row.TRACK_COUNT, "")
                model.AddAbsEquality(distance, self.wire_track[net] - self.track(name, port))
                self.stub_tracks.append(distance)
        length = (sum(self.right[net] - self.left[net] for net in self.routed) * row.METAL2_PITCH
                  + sum(self.stub_tracks) * row.TRACK_PITCH)
        model.Minimize(sum(self.upper.values()) * METAL3_WEIGHT + length)

    def solve(self, conflict_limit):
        """Solve deterministically with a conflict limit, and read the composition."""
        engine = cp_model.CpSolver()
        engine.parameters.num_workers = 1
        engine.parameters.random_seed = solver.SEED
        engine.parameters.max_number_of_conflicts = conflict_limit
        status = engine.Solve(self.model)
        if status != cp_model.OPTIMAL:
            raise solver.SolveError(f"{self.composition.name}: solver status {engine.StatusName(status)}, not OPTIMAL")
        return self.read(engine, status)

    def read(self, engine, status):
        """Read the solution into block places, wires and stubs."""
        metrics = self.metrics
        composed = Composed(name=self.composition.name, sites=self.total, width=self.total * row.SITE_WIDTH,
                            status=engine.StatusName(status))
        for name in self.instances:
            x = engine.Value(self.offset[name]) * row.SITE_WIDTH
            composed.blocks[name] = (x, bool(engine.Value(self.mirror[name])))
        for net in self.routed:
            layer = "Metal3" if engine.Value(self.upper[net]) else "Metal2"
            track = engine.Value(self.wire_track[net])
            reach = metrics.wire_reach(layer)
            left = row.metal2_x(engine.Value(self.left[net])) - reach
            right = row.metal2_x(engine.Value(self.right[net])) + reach
            composed.wires[net] = (layer, track, left, right)
            for name, port in self.pins[net]:
                x = row.metal2_x(engine.Value(self.column(name, port)))
                pin_track = self.track(name, port)
                vertical = metrics.stub_span(pin_track, track, layer)
                low, high = vertical if vertical is not None else (None, None)
                composed.stubs.append(Stub(net, x, row.track_y(pin_track), low, high))
        return composed


def solve(composition, rules, conflict_limit=solver.CONFLICT_LIMIT, cache=None):
    """Solve each block's cell, then order the blocks and assign the wires between them."""
    cache = {} if cache is None else cache
    blocks = {name: solved_block(cell, rules, conflict_limit, cache) for name, cell in composition.cells.items()}
    composition_model = CompositionModel(composition, blocks, rules)
    composition_model.add()
    return composition_model.solve(conflict_limit), blocks


def block_transform(block, x, mirrored):
    """Return the transformation that places a block with its left side at x."""
    if mirrored:
        return db.Trans(db.Trans.M90, block.placement.width + x, 0)
    return db.Trans(x, 0)


def draw_composed(composition, composed, blocks, rules):
    """Draw a composed cell: its frame, its blocks, the wires between them and its port labels."""
    geometry = solver.RowGeometry(rules)
    metrics = Metrics(rules)
    canvas = draw.Canvas(rules, composition.name, composed.width)
    draw.draw_frame(canvas, geometry)
    draw.draw_implant(canvas, geometry)

    # Copy each block's shapes on every layer that its devices drew
    skipped = {rules.layers[layer] for layer in SKIPPED}
    instances = {instance.name: instance for instance in composition.instances}
    for name, (x, mirrored) in composed.blocks.items():
        block = blocks[instances[name].subcircuit]
        transform = block_transform(block, x, mirrored)
        source = block.canvas.layout
        for index in source.layer_indexes():
            info = source.get_info(index)
            if (info.layer, info.datatype) in skipped:
                continue
            target = canvas.cell.shapes(canvas.layout.layer(info.layer, info.datatype))
            for shape in block.canvas.cell.shapes(index).each():
                if shape.is_text():
                    raise solver.SolveError(f"{composition.name}: {block.cell.name} has a label off the pin layers")
                target.insert(shape.polygon.transformed(transform))

    # Draw each stub with its Via1 on the pin, and each wire with the Via2 of a Metal3 wire
    for stub in composed.stubs:
        layer, track, _, _ = composed.wires[stub.net]
        draw_via(canvas, "Via1", stub.x, stub.pin_y, rules.V1_a)
        if stub.low is not None:
            left, right = span(stub.x, metrics.stub_width)
            canvas.add("Metal2", box(left, stub.low, right, stub.high))
        if layer == "Metal3":
            draw_via(canvas, "Via2", stub.x, row.track_y(track), rules.Vn_a)
    for net, (layer, track, left, right) in composed.wires.items():
        low, high = metrics.wire_span(track, layer)
        canvas.add(layer, box(left, low, right, high))

    # Label each port on every piece of its metal
    for instance in composition.instances:
        block = blocks[instance.subcircuit]
        x, mirrored = composed.blocks[instance.name]
        transform = block_transform(block, x, mirrored)
        for port, net in composition.connections(instance).items():
            if net not in composition.ports or net in SUPPLIES | BIAS_NETS:
                continue
            left, right = block.placement.spans[port]
            y = row.track_y(block.placement.tracks[port])
            low, high = span(y, block.placement.heights[port])
            wire = box(left, low, right, high).transformed(transform)
            label = transform * db.Point(block.placement.access[port], y)
            canvas.pin("Metal1", net, wire, label.x, label.y)
    # Label a Metal3 wire's stubs apart, since they join it only through their vias
    for stub in composed.stubs:
        layer = composed.wires[stub.net][0]
        if stub.net in composition.ports and layer == "Metal3":
            left, right = span(stub.x, metrics.stub_width)
            canvas.pin("Metal2", stub.net, box(left, stub.low, right, stub.high), stub.x, (stub.low + stub.high) // 2)
    for net, (layer, track, left, right) in composed.wires.items():
        if net in composition.ports:
            low, high = metrics.wire_span(track, layer)
            canvas.pin(layer, net, box(left, low, right, high), (left + right) // 2, row.track_y(track))
    return canvas


def draw_via(canvas, layer, x, y, size):
    left, right = span(x, size)
    low, high = span(y, size)
    canvas.add(layer, box(left, low, right, high))
