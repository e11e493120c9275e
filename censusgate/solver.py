# Placement and track solver

from dataclasses import dataclass, field

from ortools.sat.python import cp_model

from censusgate import template as row
from censusgate.netlist import BIAS_NETS, SUPPLIES
from censusgate.pcells import IsolatedGeometry, MosGeometry
from censusgate.rules import GRID_NM, half, half_down

CONFLICT_LIMIT = 200000
SEED = 1
WIDTH_WEIGHT = 1000000
BRIDGE_WEIGHT = 10000


class SolveError(Exception):
    """The solver found no optimal layout for a cell."""


@dataclass
class Column:
    device: str
    index: int
    net: str
    centre: int
    contact: bool = True


@dataclass
class Gate:
    device: str
    index: int
    net: str
    left: int
    length: int

    @property
    def centre(self):
        return self.left + half_down(self.length)


@dataclass
class Bridge:
    """A column strip that crosses the wire on a track over Metal2."""

    device: str
    index: int
    net: str
    track: int


@dataclass
class Placement:
    """The solved layout of one cell, in nm."""

    name: str
    sites: int
    width: int
    devices: dict = field(default_factory=dict)
    columns: list = field(default_factory=list)
    gates: list = field(default_factory=list)
    tracks: dict = field(default_factory=dict)
    spans: dict = field(default_factory=dict)
    heights: dict = field(default_factory=dict)
    access: dict = field(default_factory=dict)
    drops: dict = field(default_factory=dict)
    bridges: list = field(default_factory=list)
    status: str = ""


@dataclass(frozen=True)
class IsolatedStack:
    """Heights of an isolated unit nMOS in a row, from the VSS edge up, in nm."""

    nbulay_bottom: int
    activ_bottom: int
    activ_top: int
    well_edge: int
    nbulay_top: int


def isolated_stack(rules, n_bottom, width=row.ISOLATED_UNIT_WIDTH):
    """Stack an isolated unit nMOS above the VSS edge, clear of whatever the row below puts there."""

    # Keep the nBuLay from the facing row's nBuLay, NWell ring and nMOS across the VSS edge
    nbulay_bottom = max(half(rules.NBL_c), half(rules.NBL_b), half(rules.NW_b1),
                        rules.NBL_e - n_bottom, rules.NW_d - n_bottom)
    activ_bottom = nbulay_bottom + IsolatedGeometry.nbulay_enclosure(rules)
    activ_top = activ_bottom + width
    return IsolatedStack(nbulay_bottom, activ_bottom, activ_top, activ_top + rules.nmosi_c,
                         activ_top + IsolatedGeometry.nbulay_enclosure(rules))


class RowGeometry:
    """Vertical positions shared by every cell, derived from the rules."""

    def __init__(self, rules):
        self.rules = rules
        self.template = row.Template(rules).check()
        rail = self.template.rail_edge

        # Keep contact strips their space from the rails
        strip_inset = rules.Cnt_c - rules.M1_c1
        self.n_bottom = rail + rules.M1_b - strip_inset
        self.p_top = row.HEIGHT - max(rail + rules.M1_b - strip_inset, rules.pSD_i)

        # Split the row between substrate and NWell, high enough for an isolated unit nMOS below
        self.isolated = isolated_stack(rules, self.n_bottom)
        self.well_edge = max(row.HEIGHT // 2, self.isolated.well_edge)
        self.n_limit = self.well_edge - rules.NW_d
        self.p_limit = self.well_edge + max(rules.NW_c, rules.pSD_c)

        # Keep Activ clear of the cell's sides and of a neighbour's implant
        self.activ_margin = max(half(rules.Act_b), rules.pSD_c, rules.pSD_d - self.tap_implant_inset())
        self.metal_margin = half(rules.M1_b)
        self.pad_size = rules.Cnt_a + 2 * rules.Cnt_d
        self.pad_half = half(self.pad_size)
        self.wire_height = rules.M1_a
        self.pin_height = self.template.access_pad[1]

    def tap_implant_inset(self):
        """Return how far a tap's pSD stays inside its cell."""
        return half(self.rules.Act_b) - self.rules.pSD_c1

    def strip_offsets(self, width):
        """Return the Metal1 strip of a column relative to its Activ."""
        return MosGeometry(self.rules, width, self.rules.Gat_a, 1).strip()

    def channel(self, devices):
        """Return the tops of the nMOS row's Activ and strips and the bottoms of the pMOS row's."""
        n_widths = [device.width for device in devices if device.kind == "n"]
        p_widths = [device.width for device in devices if device.kind == "p"]
        rail = self.template.rail_edge
        n_top = self.n_bottom + max(n_widths, default=0)
        p_bottom = self.p_top - max(p_widths, default=0)
        strip_top = rail
        if n_widths:
            strip_top = self.n_bottom + max(self.strip_offsets(width)[1] for width in n_widths)
        strip_bottom = row.HEIGHT - rail
        if p_widths:
            strip_bottom = self.p_top - max(width - self.strip_offsets(width)[0] for width in p_widths)
        return n_top, p_bottom, strip_top, strip_bottom

    def usable_tracks(self, devices, height, candidates):
        """Return the tracks where a wire, a gate contact and its poly pad all fit between the rows."""
        rules = self.rules
        n_top, p_bottom, strip_top, strip_bottom = self.channel(devices)
        usable = []
        for track in candidates:
            y = row.track_y(track)
            wire_fits = y - half(height) >= strip_top + rules.M1_b and y + half(height) <= strip_bottom - rules.M1_b
            contact_fits = y - half(rules.Cnt_a) >= n_top + rules.Cnt_e and y + half(rules.Cnt_a) <= p_bottom - rules.Cnt_e
            pad_fits = y - self.pad_half >= n_top + rules.Gat_d and y + self.pad_half <= p_bottom - rules.Gat_d
            if wire_fits and contact_fits and pad_fits:
                usable.append(track)
        return usable


def check_devices(cell, geometry):
    """Stop on devices that do not fit their half of the row."""
    for device in cell.devices:
        MosGeometry(geometry.rules, device.width, device.length, device.fingers)
        if device.kind == "n" and geometry.n_bottom + device.width > geometry.n_limit:
            raise SolveError(f"{cell.name}: {device.name} is {device.width} nm wide, the nMOS row holds "
                             f"{geometry.n_limit - geometry.n_bottom} nm")
        if device.kind == "p" and geometry.p_top - device.width < geometry.p_limit:
            raise SolveError(f"{cell.name}: {device.name} is {device.width} nm wide, the pMOS row holds "
                             f"{geometry.p_top - geometry.p_limit} nm")


def end_nets(device, flipped):
    """Return the left and right end nets of a device."""
    left = device.drain if flipped else device.source
    if device.fingers % 2:
        right = device.source if flipped else device.drain
    else:
        right = left
    return left, right


class CellModel:
    """The CP-SAT model of one cell, built in named steps."""

    def __init__(self, cell, rules):
        self.cell = cell
        self.rules = rules
        self.geometry = RowGeometry(rules)
        check_devices(cell, self.geometry)
        check_bias_gates(cell, self.geometry)
        self.model = cp_model.CpModel()
        self.devices = {device.name: device for device in cell.devices}
        self.shapes = {name: MosGeometry(rules, device.width, device.length, device.fingers)
                       for name, device in self.devices.items()}
        self.strip_half = half(row.WIRE_WIDTH)

        # Bound the cell width
        total = sum(shape.extent + rules.Act_b for shape in self.shapes.values()) + 2 * self.geometry.activ_margin
        self.most_sites = max(1, -(-total // row.SITE_WIDTH)) + 2 * max(1, len(cell.signal_ports()))
        self.limit = self.most_sites * row.SITE_WIDTH // GRID_NM
        self.sites = self.model.NewIntVar(1, self.most_sites, "sites")

    def place_devices(self):
        """Order each row, choose orientations and share diffusion columns."""
        model, rules, grid, geometry = self.model, self.rules, GRID_NM, self.geometry
        inset = MosGeometry.column_inset(rules)
        self.x = {}
        self.flip = {}
        for name in self.devices:
            self.x[name] = model.NewIntVar(geometry.activ_margin // grid, self.limit, f"x_{name}")
            self.flip[name] = model.NewBoolVar(f"flip_{name}")
            model.Add(self.x[name] * grid + self.shapes[name].extent + geometry.activ_margin
                      <= self.sites * row.SITE_WIDTH)

        self.shared = {}
        for kind in ("n", "p"):
            members = [device.name for device in self.cell.row(kind)]
            if not members:
                continue
            position = {name: model.NewIntVar(0, len(members) - 1, f"position_{name}") for name in members}
            model.AddAllDifferent(list(position.values()))
            for first in members:
                for second in members:
                    if first != second:
                        self.order_pair(first, second, position, inset)

    def order_pair(self, first, second, position, inset):
        """Keep two devices of one row in order, sharing a column or keeping the Activ space."""
        model, rules, grid, x, flip = self.model, self.rules, GRID_NM, self.x, self.flip
        before = model.NewBoolVar(f"before_{first}_{second}")
        model.Add(position[first] < position[second]).OnlyEnforceIf(before)
        model.Add(position[first] > position[second]).OnlyEnforceIf(before.Not())
        adjacent = model.NewBoolVar(f"next_{first}_{second}")
        model.Add(position[second] == position[first] + 1).OnlyEnforceIf(adjacent)
        model.Add(position[second] != position[first] + 1).OnlyEnforceIf(adjacent.Not())

        # Keep order with the least overlap a shared column allows
        overlap = 2 * inset
        extent = self.shapes[first].extent
        model.Add(x[second] * grid >= x[first] * grid + extent - overlap).OnlyEnforceIf(before)

        # Share a column or keep the Activ space
        share = model.NewBoolVar(f"share_{first}_{second}")
        self.shared[(first, second)] = share
        model.AddImplication(share, adjacent)
        model.Add(x[second] * grid == x[first] * grid + extent - overlap).OnlyEnforceIf(share)
        model.Add(x[second] * grid >= x[first] * grid + extent + rules.Act_b).OnlyEnforceIf([adjacent, share.Not()])
        a, b = self.devices[first], self.devices[second]
        if a.width != b.width:
            model.Add(share == 0)
            return
        for flip_first in (False, True):
            for flip_second in (False, True):
                if end_nets(a, flip_first)[1] != end_nets(b, flip_second)[0]:
                    model.AddBoolOr([share.Not(),
                                     flip[first] if not flip_first else flip[first].Not(),
                                     flip[second] if not flip_second else flip[second].Not()])

    def list_terminals(self):
        """List columns and gates with their positions as expressions, and each column's net under the flip."""
        model, grid = self.model, GRID_NM
        self.columns = []
        self.gates = []
        for name, device in self.devices.items():
            shape = self.shapes[name]
            for index in range(device.fingers + 1):
                source_side = index % 2 == 0
                net_plain = device.source if source_side else device.drain
                net_flipped = device.drain if source_side else device.source
                self.columns.append((name, index, net_plain, net_flipped, self.x[name] * grid + shape.column_centre(index)))
            for index in range(device.fingers):
                self.gates.append((name, index, device.gate, self.x[name] * grid + shape.gate_left(index), device.length))

        self.column_net = {}
        for name, index, net_plain, net_flipped, _ in self.columns:
            for net in {net_plain, net_flipped}:
                literal = model.NewBoolVar(f"column_{name}_{index}_{net}")
                if net_plain == net_flipped:
                    model.Add(literal == 1)
                elif net == net_plain:
                    model.Add(literal == self.flip[name].Not())
                else:
                    model.Add(literal == self.flip[name])
                self.column_net[(name, index, net)] = literal

    def assign_tracks(self):
        """Choose a track and a span for every net that needs the channel, and Metal2 landings."""
        model, grid, geometry, cell = self.model, GRID_NM, self.geometry, self.cell
        routed = sorted({net for _, _, a, b, _ in self.columns for net in (a, b)} |
                        {gate[2] for gate in self.gates} | set(cell.signal_ports()))
        self.routed = [net for net in routed if net not in SUPPLIES]
        self.pins = set(cell.signal_ports())
        self.bias = {net for net in self.routed if net in BIAS_NETS}
        self.track = {}
        self.span_left = {}
        self.span_right = {}
        self.heights = {}
        self.access = {}
        self.drops = {}
        for net in self.routed:
            landed = net in self.pins or net in self.bias
            height = geometry.pin_height if landed else geometry.wire_height
            if net in self.pins:
                candidates = geometry.template.pin_tracks()
            elif net in self.bias:
                candidates = geometry.template.via_tracks()
            else:
                candidates = geometry.template.metal1_tracks()
            allowed = geometry.usable_tracks(cell.devices, height, candidates)
            if not allowed:
                raise SolveError(f"{cell.name}: no track in the channel can carry {net}")
            self.heights[net] = height
            self.track[net] = model.NewIntVarFromDomain(cp_model.Domain.FromValues(allowed), f"track_{net}")
            self.span_left[net] = model.NewIntVar(geometry.metal_margin // grid, self.limit, f"left_{net}")
            self.span_right[net] = model.NewIntVar(geometry.metal_margin // grid, self.limit, f"right_{net}")
            model.Add(self.span_right[net] * grid + geometry.metal_margin <= self.sites * row.SITE_WIDTH)
            model.Add(self.span_left[net] <= self.span_right[net])

            # Land a pin's router via, or a bias net's drop to its Metal2 line, on a vertical Metal2 track
            if landed:
                column = model.NewIntVar(0, self.most_sites - 1, f"column_{net}")
                (self.access if net in self.pins else self.drops)[net] = column
                self.cover_landing(net, column)

        # Keep every landing on its own vertical Metal2 track
        landings = list(self.access.values()) + list(self.drops.values())
        if len(landings) > 1:
            model.AddAllDifferent(landings)

    def cover_landing(self, net, column):
        """Make a net's wire hold a Via1 landing on a vertical Metal2 track."""
        landing = half(self.geometry.template.access_pad[0])
        centre = row.METAL2_OFFSET + column * row.METAL2_PITCH
        self.model.Add(self.span_left[net] * GRID_NM <= centre - landing)
        self.model.Add(self.span_right[net] * GRID_NM >= centre + landing)
        self.model.Add(centre + half(self.geometry.template.metal2_pad[1]) <= self.sites * row.SITE_WIDTH)

    def cover_terminals(self):
        """Cover every terminal with its net's span, and give a wire without strips its least area."""
        model, rules, grid = self.model, self.rules, GRID_NM
        gate_half = half(rules.Cnt_a) + rules.M1_c1
        has_strip = {net: False for net in self.routed}
        for name, index, net_plain, net_flipped, centre in self.columns:
            for net in {net_plain, net_flipped} - SUPPLIES:
                has_strip[net] = True
                literal = self.column_net[(name, index, net)]
                model.Add(self.span_left[net] * grid <= centre - self.strip_half).OnlyEnforceIf(literal)
                model.Add(self.span_right[net] * grid >= centre + self.strip_half).OnlyEnforceIf(literal)
        for name, index, net, left, length in self.gates:
            centre = left + half_down(length)
            model.Add(self.span_left[net] * grid <= centre - gate_half)
            model.Add(self.span_right[net] * grid >= centre + gate_half)
        for net in self.routed:
            if not has_strip[net]:
                least = -(-rules.M1_d // self.heights[net])
                model.Add((self.span_right[net] - self.span_left[net]) * grid >= least)

    def separate_wires(self):
        """Keep wires on one track apart."""
        model, rules, grid = self.model, self.rules, GRID_NM
        for index, first in enumerate(self.routed):
            for second in self.routed[index + 1:]:
                same = model.NewBoolVar(f"same_track_{first}_{second}")
                model.Add(self.track[first] != self.track[second]).OnlyEnforceIf(same.Not())
                first_left = model.NewBoolVar("")
                model.Add(self.span_right[first] * grid + rules.M1_b <= self.span_left[second] * grid).OnlyEnforceIf(
                    first_left)
                second_left = model.NewBoolVar("")
                model.Add(self.span_right[second] * grid + rules.M1_b <= self.span_left[first] * grid).OnlyEnforceIf(
                    second_left)
                model.AddBoolOr([same.Not(), first_left, second_left])

    def clear_strips(self):
        """Keep strips clear of the wires they pass, or let them cross a wire on a Metal2 bridge."""
        model, rules, grid = self.model, self.rules, GRID_NM
        self.bridges = []
        for name, index, net_plain, net_flipped, centre in self.columns:
            kind = self.devices[name].kind
            for net in {net_plain, net_flipped} - SUPPLIES:
                literal = self.column_net[(name, index, net)]
                for other in self.routed:
                    if other == net:
                        continue
                    passes = model.NewBoolVar("")
                    if kind == "n":
                        model.Add(self.track[other] < self.track[net]).OnlyEnforceIf(passes)
                        model.Add(self.track[other] >= self.track[net]).OnlyEnforceIf(passes.Not())
                    else:
                        model.Add(self.track[other] > self.track[net]).OnlyEnforceIf(passes)
                        model.Add(self.track[other] <= self.track[net]).OnlyEnforceIf(passes.Not())
                    left = model.NewBoolVar("")
                    model.Add(self.span_right[other] * grid + rules.M1_b <= centre - self.strip_half).OnlyEnforceIf(
                        [literal, passes, left])
                    right = model.NewBoolVar("")
                    model.Add(self.span_left[other] * grid >= centre + self.strip_half + rules.M1_b).OnlyEnforceIf(
                        [literal, passes, right])
                    bridge = model.NewBoolVar(f"bridge_{name}_{index}_{net}_{other}")
                    model.AddBoolOr([literal.Not(), passes.Not(), left, right, bridge])
                    model.AddImplication(bridge, literal)
                    model.AddImplication(bridge, passes)
                    self.bridges.append((name, index, net, other, centre, bridge))

    def place_bridges(self):
        """Land each Metal2 bridge on Via1 pads one track either side of the wire it crosses."""
        model, rules, grid, template = self.model, self.rules, GRID_NM, self.geometry.template
        pad_half = half(template.access_pad[1])
        pins = template.pin_tracks()
        metal2_reach = 2 * half(template.metal2_pad[1]) + rules.Mn_b
        for name, index, net, other, centre, bridge in self.bridges:
            # Keep both pads where their Metal2 clears the VGG and VBB lines
            model.Add(self.track[other] - 1 >= pins[0]).OnlyEnforceIf(bridge)
            model.Add(self.track[other] + 1 <= pins[-1]).OnlyEnforceIf(bridge)

            # Keep other nets' wires clear of the pads
            for third in self.routed:
                if third in (net, other):
                    continue
                beside = model.NewBoolVar("")
                distance = model.NewIntVar(0, row.TRACK_COUNT, "")
                model.AddAbsEquality(distance, self.track[third] - self.track[other])
                model.Add(distance == 1).OnlyEnforceIf(beside)
                model.Add(distance != 1).OnlyEnforceIf(beside.Not())
                left = model.NewBoolVar("")
                model.Add(self.span_right[third] * grid + rules.M1_b <= centre - pad_half).OnlyEnforceIf(
                    [bridge, beside, left])
                right = model.NewBoolVar("")
                model.Add(self.span_left[third] * grid >= centre + pad_half + rules.M1_b).OnlyEnforceIf(
                    [bridge, beside, right])
                model.AddBoolOr([bridge.Not(), beside.Not(), left, right])

            # Keep the bridge's Metal2 from pin landings, bias drops and other bridges
            landings = list(self.access.values()) + list(self.drops.values())
            for column in landings:
                self.keep_apart(bridge, centre, row.METAL2_OFFSET + column * row.METAL2_PITCH,
                                metal2_reach + half(template.metal2_pad[0]) - half(template.metal2_pad[1]))
        for first, second in ((a, b) for position, a in enumerate(self.bridges) for b in self.bridges[position + 1:]):
            if first[:2] != second[:2]:
                self.keep_apart(model.NewBoolVar(""), first[4], second[4], metal2_reach, both=(first[5], second[5]))

    def keep_apart(self, literal, first, second, distance, both=None):
        """Keep two x positions a distance apart while a literal, or both of two literals, hold."""
        model = self.model
        condition = list(both) if both else [literal]
        before = model.NewBoolVar("")
        model.Add(first + distance <= second).OnlyEnforceIf(condition + [before])
        model.Add(second + distance <= first).OnlyEnforceIf(condition + [before.Not()])

    def separate_facing_strips(self):
        """Keep facing strips of two nets on separate tracks."""
        model, rules = self.model, self.rules
        reach = 2 * self.strip_half + rules.M1_b
        n_columns = [column for column in self.columns if self.devices[column[0]].kind == "n"]
        p_columns = [column for column in self.columns if self.devices[column[0]].kind == "p"]
        for n_name, n_index, n_plain, n_flipped, n_centre in n_columns:
            for p_name, p_index, p_plain, p_flipped, p_centre in p_columns:
                for n_net in {n_plain, n_flipped} - SUPPLIES:
                    for p_net in {p_plain, p_flipped} - SUPPLIES:
                        if n_net == p_net:
                            continue
                        both = [self.column_net[(n_name, n_index, n_net)], self.column_net[(p_name, p_index, p_net)]]
                        near = model.NewBoolVar("")
                        far_left = model.NewBoolVar("")
                        model.Add(n_centre + reach <= p_centre).OnlyEnforceIf(far_left)
                        far_right = model.NewBoolVar("")
                        model.Add(p_centre + reach <= n_centre).OnlyEnforceIf(far_right)
                        model.AddBoolOr([far_left, far_right, near])
                        model.Add(self.track[n_net] < self.track[p_net]).OnlyEnforceIf(both + [near])

    def align_gates(self):
        """Let gates of one net share a straight poly where both rows can, and keep other gate poly apart."""
        model, rules = self.model, self.rules
        aligned = set()
        for n_device in self.cell.row("n"):
            for p_device in self.cell.row("p"):
                if (n_device.gate == p_device.gate and n_device.length == p_device.length
                        and n_device.fingers == p_device.fingers):
                    together = model.NewBoolVar(f"align_{n_device.name}_{p_device.name}")
                    model.Add(self.x[n_device.name] == self.x[p_device.name]).OnlyEnforceIf(together)
                    aligned.add((n_device.name, p_device.name, together))

        pad = self.geometry.pad_half
        n_gates = [gate for gate in self.gates if self.devices[gate[0]].kind == "n"]
        p_gates = [gate for gate in self.gates if self.devices[gate[0]].kind == "p"]
        for n_name, n_index, n_net, n_left, n_length in n_gates:
            for p_name, p_index, p_net, p_left, p_length in p_gates:
                reach_x = max(half(n_length), pad) + max(half(p_length), pad) + rules.Gat_b
                n_centre = n_left + half_down(n_length)
                p_centre = p_left + half_down(p_length)
                far_left = model.NewBoolVar("")
                model.Add(n_centre + reach_x <= p_centre).OnlyEnforceIf(far_left)
                far_right = model.NewBoolVar("")
                model.Add(p_centre + reach_x <= n_centre).OnlyEnforceIf(far_right)
                stacked = model.NewBoolVar("")
                model.Add(self.track[p_net] - self.track[n_net] >= 2).OnlyEnforceIf(stacked)
                options = [far_left, far_right, stacked]
                for a_name, b_name, together in aligned:
                    if a_name == n_name and b_name == p_name and n_index == p_index:
                        options.append(together)
                model.AddBoolOr(options)

    def minimise(self):
        """Minimise width, then bridges, then wire length."""
        length = sum(self.span_right[net] - self.span_left[net] for net in self.routed)
        bridges = sum(bridge for *_, bridge in self.bridges)
        self.model.Minimize(self.sites * WIDTH_WEIGHT + bridges * BRIDGE_WEIGHT + length)

    def solve(self, conflict_limit):
        """Solve deterministically with a conflict limit and read the placement."""
        solver = cp_model.CpSolver()
        solver.parameters.num_workers = 1
        solver.parameters.random_seed = SEED
        solver.parameters.max_number_of_conflicts = conflict_limit
        status = solver.Solve(self.model)
        if status != cp_model.OPTIMAL:
            raise SolveError(f"{self.cell.name}: solver status {solver.StatusName(status)}, not OPTIMAL")
        return self.read(solver, status)

    def read(self, solver, status):
        """Read the solution into a placement."""
        sites = solver.Value(self.sites)
        placement = Placement(name=self.cell.name, sites=sites, width=sites * row.SITE_WIDTH,
                              status=solver.StatusName(status))
        for name in self.devices:
            placement.devices[name] = {"x": solver.Value(self.x[name]) * GRID_NM,
                                       "flipped": bool(solver.Value(self.flip[name]))}
        for name, index, net_plain, net_flipped, _ in self.columns:
            net = net_flipped if placement.devices[name]["flipped"] else net_plain
            centre = placement.devices[name]["x"] + self.shapes[name].column_centre(index)
            placement.columns.append(Column(device=name, index=index, net=net, centre=centre))
        for name, index, net, _, length in self.gates:
            left = placement.devices[name]["x"] + self.shapes[name].gate_left(index)
            placement.gates.append(Gate(device=name, index=index, net=net, left=left, length=length))
        for net in self.routed:
            placement.tracks[net] = solver.Value(self.track[net])
            placement.spans[net] = (solver.Value(self.span_left[net]) * GRID_NM,
                                    solver.Value(self.span_right[net]) * GRID_NM)
            placement.heights[net] = self.heights[net]
            if net in self.access:
                placement.access[net] = row.metal2_x(solver.Value(self.access[net]))
            if net in self.drops:
                placement.drops[net] = row.metal2_x(solver.Value(self.drops[net]))
        for name, index, net, other, _, bridge in self.bridges:
            if solver.Value(bridge):
                placement.bridges.append(Bridge(device=name, index=index, net=net,
                                                track=solver.Value(self.track[other])))
        mark_shared_contacts(placement, self.shared, solver)
        return placement


def check_bias_gates(cell, geometry):
    """Stop on a gate on VGG or VBB that has no via track in the channel to reach its Metal2 line."""
    via_tracks = geometry.template.via_tracks()
    for device in cell.devices:
        if device.gate in BIAS_NETS and not geometry.usable_tracks(cell.devices, geometry.pin_height, via_tracks):
            raise SolveError(f"{cell.name}: the gate of {device.name} on {device.gate} cannot reach the "
                             f"{device.gate} line, because no via track is left in the channel")


def solve(cell, rules, conflict_limit=CONFLICT_LIMIT):
    """Place a cell's devices and assign its tracks, or stop naming the status."""
    cell_model = CellModel(cell, rules)
    cell_model.place_devices()
    cell_model.list_terminals()
    cell_model.assign_tracks()
    cell_model.cover_terminals()
    cell_model.separate_wires()
    cell_model.clear_strips()
    cell_model.place_bridges()
    cell_model.separate_facing_strips()
    cell_model.align_gates()
    cell_model.minimise()
    return cell_model.solve(conflict_limit)


def mark_shared_contacts(placement, shared, solver):
    """Draw each shared column's contacts once, from the left device."""
    for (first, second), share in shared.items():
        if solver.Value(share):
            for column in placement.columns:
                if column.device == second and column.index == 0:
                    column.contact = False
