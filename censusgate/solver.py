# Placement and track solver

from dataclasses import dataclass, field

from ortools.sat.python import cp_model

from censusgate import template as row
from censusgate.netlist import SUPPLIES
from censusgate.pcells import IsolatedGeometry, MosGeometry
from censusgate.rules import GRID_NM, half, half_down

CONFLICT_LIMIT = 200000
SEED = 1
WIDTH_WEIGHT = 1000000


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


def solve(cell, rules, conflict_limit=CONFLICT_LIMIT):
    """Place a cell's devices and assign its tracks, or stop naming the status."""
    geometry = RowGeometry(rules)
    check_devices(cell, geometry)
    model = cp_model.CpModel()
    grid = GRID_NM
    inset = MosGeometry.column_inset(rules)
    devices = {device.name: device for device in cell.devices}
    shapes = {name: MosGeometry(rules, device.width, device.length, device.fingers) for name, device in devices.items()}

    # Bound the cell width
    total = sum(shape.extent + rules.Act_b for shape in shapes.values()) + 2 * geometry.activ_margin
    most_sites = max(1, -(-total // row.SITE_WIDTH)) + 2 * max(1, len(cell.signal_ports()))
    limit = most_sites * row.SITE_WIDTH // grid
    sites = model.NewIntVar(1, most_sites, "sites")

    # Place devices along each row
    x = {}
    flip = {}
    for name, device in devices.items():
        x[name] = model.NewIntVar(geometry.activ_margin // grid, limit, f"x_{name}")
        flip[name] = model.NewBoolVar(f"flip_{name}")
        model.Add((x[name] * grid + shapes[name].extent + geometry.activ_margin) <= sites * row.SITE_WIDTH)

    shared = {}
    for kind in ("n", "p"):
        members = [device.name for device in cell.row(kind)]
        count = len(members)
        if count == 0:
            continue
        position = {name: model.NewIntVar(0, count - 1, f"position_{name}") for name in members}
        model.AddAllDifferent(list(position.values()))
        for first in members:
            for second in members:
                if first == second:
                    continue
                before = model.NewBoolVar(f"before_{first}_{second}")
                model.Add(position[first] < position[second]).OnlyEnforceIf(before)
                model.Add(position[first] > position[second]).OnlyEnforceIf(before.Not())
                adjacent = model.NewBoolVar(f"next_{first}_{second}")
                model.Add(position[second] == position[first] + 1).OnlyEnforceIf(adjacent)
                model.Add(position[second] != position[first] + 1).OnlyEnforceIf(adjacent.Not())

                # Keep order with the least overlap a shared column allows
                overlap = 2 * inset
                model.Add(x[second] * grid >= x[first] * grid + shapes[first].extent - overlap).OnlyEnforceIf(before)

                # Share a column or keep the Activ space
                share = model.NewBoolVar(f"share_{first}_{second}")
                shared[(first, second)] = share
                model.AddImplication(share, adjacent)
                model.Add(x[second] * grid == x[first] * grid + shapes[first].extent - overlap).OnlyEnforceIf(share)
                model.Add(x[second] * grid >= x[first] * grid + shapes[first].extent + rules.Act_b).OnlyEnforceIf(
                    [adjacent, share.Not()])
                a, b = devices[first], devices[second]
                if a.width != b.width:
                    model.Add(share == 0)
                    continue
                for flip_first in (False, True):
                    for flip_second in (False, True):
                        if end_nets(a, flip_first)[1] != end_nets(b, flip_second)[0]:
                            model.AddBoolOr([share.Not(),
                                             flip[first] if not flip_first else flip[first].Not(),
                                             flip[second] if not flip_second else flip[second].Not()])

    # List columns and gates with their positions as expressions
    columns = []
    gates = []
    for name, device in devices.items():
        shape = shapes[name]
        for index in range(device.fingers + 1):
            source_side = index % 2 == 0
            net_plain = device.source if source_side else device.drain
            net_flipped = device.drain if source_side else device.source
            centre = x[name] * grid + shape.column_centre(index)
            columns.append((name, index, net_plain, net_flipped, centre))
        for index in range(device.fingers):
            left = x[name] * grid + shape.gate_left(index)
            gates.append((name, index, device.gate, left, device.length))

    # Give each column its net under the flip
    column_net = {}
    for name, index, net_plain, net_flipped, _ in columns:
        for net in {net_plain, net_flipped}:
            literal = model.NewBoolVar(f"column_{name}_{index}_{net}")
            if net_plain == net_flipped:
                model.Add(literal == 1)
            elif net == net_plain:
                model.Add(literal == flip[name].Not())
            else:
                model.Add(literal == flip[name])
            column_net[(name, index, net)] = literal

    # Choose a track and a span for every net that needs the channel
    routed = sorted({net for _, _, a, b, _ in columns for net in (a, b)} |
                    {gate[2] for gate in gates} | set(cell.signal_ports()))
    routed = [net for net in routed if net not in SUPPLIES]
    pins = set(cell.signal_ports())
    track = {}
    span_left = {}
    span_right = {}
    heights = {}
    access = {}
    for net in routed:
        height = geometry.pin_height if net in pins else geometry.wire_height
        candidates = geometry.template.pin_tracks() if net in pins else geometry.template.metal1_tracks()
        allowed = geometry.usable_tracks(cell.devices, height, candidates)
        if not allowed:
            raise SolveError(f"{cell.name}: no track in the channel can carry {net}")
        heights[net] = height
        track[net] = model.NewIntVarFromDomain(cp_model.Domain.FromValues(allowed), f"track_{net}")
        span_left[net] = model.NewIntVar(geometry.metal_margin // grid, limit, f"left_{net}")
        span_right[net] = model.NewIntVar(geometry.metal_margin // grid, limit, f"right_{net}")
        model.Add(span_right[net] * grid + geometry.metal_margin <= sites * row.SITE_WIDTH)
        model.Add(span_left[net] <= span_right[net])

        # Give each pin a landing on a vertical Metal2 track
        if net in pins:
            landing = half(geometry.template.access_pad[0])
            access[net] = model.NewIntVar(0, most_sites - 1, f"access_{net}")
            centre = row.METAL2_OFFSET + access[net] * row.METAL2_PITCH
            model.Add(span_left[net] * grid <= centre - landing)
            model.Add(span_right[net] * grid >= centre + landing)

    if len(access) > 1:
        model.AddAllDifferent(list(access.values()))

    # Cover every terminal with its net's span
    strip_half = half(row.WIRE_WIDTH)
    gate_half = half(rules.Cnt_a) + rules.M1_c1
    has_strip = {net: False for net in routed}
    for name, index, net_plain, net_flipped, centre in columns:
        for net in {net_plain, net_flipped}:
            if net in SUPPLIES:
                continue
            has_strip[net] = True
            literal = column_net[(name, index, net)]
            model.Add(span_left[net] * grid <= centre - strip_half).OnlyEnforceIf(literal)
            model.Add(span_right[net] * grid >= centre + strip_half).OnlyEnforceIf(literal)
    for name, index, net, left, length in gates:
        centre = left + half_down(length)
        model.Add(span_left[net] * grid <= centre - gate_half)
        model.Add(span_right[net] * grid >= centre + gate_half)

    # Give a wire without strips its least area
    for net in routed:
        if not has_strip[net]:
            least = -(-rules.M1_d // heights[net])
            model.Add((span_right[net] - span_left[net]) * grid >= least)

    # Keep wires on one track apart
    for index, first in enumerate(routed):
        for second in routed[index + 1:]:
            same = model.NewBoolVar(f"same_track_{first}_{second}")
            model.Add(track[first] != track[second]).OnlyEnforceIf(same.Not())
            first_left = model.NewBoolVar("")
            model.Add(span_right[first] * grid + rules.M1_b <= span_left[second] * grid).OnlyEnforceIf(first_left)
            second_left = model.NewBoolVar("")
            model.Add(span_right[second] * grid + rules.M1_b <= span_left[first] * grid).OnlyEnforceIf(second_left)
            model.AddBoolOr([same.Not(), first_left, second_left])

    # Keep strips clear of wires they pass
    def strip_clear(net, literal, centre, kind):
        for other in routed:
            if other == net:
                continue
            passes = model.NewBoolVar("")
            if kind == "n":
                model.Add(track[other] < track[net]).OnlyEnforceIf(passes)
                model.Add(track[other] >= track[net]).OnlyEnforceIf(passes.Not())
            else:
                model.Add(track[other] > track[net]).OnlyEnforceIf(passes)
                model.Add(track[other] <= track[net]).OnlyEnforceIf(passes.Not())
            side = model.NewBoolVar("")
            model.Add(span_right[other] * grid + rules.M1_b <= centre - strip_half).OnlyEnforceIf([literal, passes, side])
            model.Add(span_left[other] * grid >= centre + strip_half + rules.M1_b).OnlyEnforceIf(
                [literal, passes, side.Not()])

    for name, index, net_plain, net_flipped, centre in columns:
        for net in {net_plain, net_flipped}:
            if net not in SUPPLIES:
                strip_clear(net, column_net[(name, index, net)], centre, devices[name].kind)

    # Keep facing strips of two nets on separate tracks
    reach = 2 * strip_half + rules.M1_b
    n_columns = [column for column in columns if devices[column[0]].kind == "n"]
    p_columns = [column for column in columns if devices[column[0]].kind == "p"]
    for n_name, n_index, n_plain, n_flipped, n_centre in n_columns:
        for p_name, p_index, p_plain, p_flipped, p_centre in p_columns:
            for n_net in {n_plain, n_flipped} - SUPPLIES:
                for p_net in {p_plain, p_flipped} - SUPPLIES:
                    if n_net == p_net:
                        continue
                    both = [column_net[(n_name, n_index, n_net)], column_net[(p_name, p_index, p_net)]]
                    near = model.NewBoolVar("")
                    far_left = model.NewBoolVar("")
                    model.Add(n_centre + reach <= p_centre).OnlyEnforceIf(far_left)
                    far_right = model.NewBoolVar("")
                    model.Add(p_centre + reach <= n_centre).OnlyEnforceIf(far_right)
                    model.AddBoolOr([far_left, far_right, near])
                    model.Add(track[n_net] < track[p_net]).OnlyEnforceIf(both + [near])

    # Align gates of one net where both rows can share a straight poly
    aligned = set()
    for n_device in cell.row("n"):
        for p_device in cell.row("p"):
            if (n_device.gate == p_device.gate and n_device.length == p_device.length
                    and n_device.fingers == p_device.fingers):
                together = model.NewBoolVar(f"align_{n_device.name}_{p_device.name}")
                model.Add(x[n_device.name] == x[p_device.name]).OnlyEnforceIf(together)
                aligned.add((n_device.name, p_device.name, together))

    # Keep poly of gates in the two rows apart
    pad = geometry.pad_half
    for n_name, n_index, n_net, n_left, n_length in [gate for gate in gates if devices[gate[0]].kind == "n"]:
        for p_name, p_index, p_net, p_left, p_length in [gate for gate in gates if devices[gate[0]].kind == "p"]:
            reach_x = max(half(n_length), pad) + max(half(p_length), pad) + rules.Gat_b
            n_centre = n_left + half_down(n_length)
            p_centre = p_left + half_down(p_length)
            options = []
            far_left = model.NewBoolVar("")
            model.Add(n_centre + reach_x <= p_centre).OnlyEnforceIf(far_left)
            far_right = model.NewBoolVar("")
            model.Add(p_centre + reach_x <= n_centre).OnlyEnforceIf(far_right)
            options += [far_left, far_right]
            stacked = model.NewBoolVar("")
            model.Add(track[p_net] - track[n_net] >= 2).OnlyEnforceIf(stacked)
            options.append(stacked)
            for a_name, b_name, together in aligned:
                if a_name == n_name and b_name == p_name and n_index == p_index:
                    options.append(together)
            model.AddBoolOr(options)

    # Minimise width, then wire length
    length = sum(span_right[net] - span_left[net] for net in routed)
    model.Minimize(sites * WIDTH_WEIGHT + length)

    # Solve deterministically with a conflict limit
    solver = cp_model.CpSolver()
    solver.parameters.num_workers = 1
    solver.parameters.random_seed = SEED
    solver.parameters.max_number_of_conflicts = conflict_limit
    status = solver.Solve(model)
    if status != cp_model.OPTIMAL:
        raise SolveError(f"{cell.name}: solver status {solver.StatusName(status)}, not OPTIMAL")

    # Read the solution
    placement = Placement(name=cell.name, sites=solver.Value(sites), width=solver.Value(sites) * row.SITE_WIDTH,
                          status=solver.StatusName(status))
    for name in devices:
        placement.devices[name] = {"x": solver.Value(x[name]) * grid, "flipped": bool(solver.Value(flip[name]))}
    for name, index, net_plain, net_flipped, _ in columns:
        flipped = placement.devices[name]["flipped"]
        net = net_flipped if flipped else net_plain
        centre = placement.devices[name]["x"] + shapes[name].column_centre(index)
        placement.columns.append(Column(device=name, index=index, net=net, centre=centre))
    for name, index, net, _, length in gates:
        left = placement.devices[name]["x"] + shapes[name].gate_left(index)
        placement.gates.append(Gate(device=name, index=index, net=net, left=left, length=length))
    for net in routed:
        placement.tracks[net] = solver.Value(track[net])
        placement.spans[net] = (solver.Value(span_left[net]) * grid, solver.Value(span_right[net]) * grid)
        placement.heights[net] = heights[net]
        if net in access:
            placement.access[net] = row.metal2_x(solver.Value(access[net]))
    mark_shared_contacts(placement, shared, solver)
    return placement


def mark_shared_contacts(placement, shared, solver):
    """Draw each shared column's contacts once, from the left device."""
    for (first, second), share in shared.items():
        if solver.Value(share):
            for column in placement.columns:
                if column.device == second and column.index == 0:
                    column.contact = False
