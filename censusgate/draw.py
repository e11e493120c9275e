# Cell drawing

import klayout.db as db

from censusgate import pcells
from censusgate import template as row
from censusgate.netlist import SUPPLIES
from censusgate.pcells import MosGeometry, box, tap_geometry
from censusgate.rules import half, half_down, span
from censusgate.solver import RowGeometry

LABEL_SIZE = 200


class Canvas:
    """One row cell being drawn, with its layers by name."""

    def __init__(self, rules, name, width):
        self.rules = rules
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.width = width
        self.layer = {key: self.layout.layer(*numbers) for key, numbers in rules.layers.items()}

    def add(self, layer, shape):
        self.cell.shapes(self.layer[layer]).insert(shape)

    def label(self, layer, text, x, y):
        """Put a port's pin text on metal."""
        self.cell.shapes(self.layer[layer]).insert(db.Text(text, db.Trans(int(x), int(y)), LABEL_SIZE, -1))

    def pin(self, metal, text, shape, x, y):
        self.add(metal + ".pin", shape)
        self.label(metal + ".text", text, x, y)

    def place(self, pcell, params, x, y):
        """Place a variant of a library PCell."""
        variant = self.layout.create_cell(pcell, pcells.LIBRARY_NAME, params)

        # Stop on an empty variant, because KLayout only prints a PCell's error
        if variant is None or variant.bbox().empty():
            raise pcells.DeviceError(f"{self.cell.name}: the PCell {pcell} drew nothing with {params}")
        self.cell.insert(db.CellInstArray(variant.cell_index(), db.Trans(int(x), int(y))))


def draw_frame(canvas, geometry):
    """Draw what every row cell has: boundary, rails, bias lines and well."""
    width = canvas.width
    half_rail = row.RAIL_WIDTH // 2

    # Draw boundary and rails
    canvas.add("prBoundary", box(0, 0, width, row.HEIGHT))
    for net, y in (("VSS", 0), ("VDD", row.HEIGHT)):
        rail = box(0, y - half_rail, width, y + half_rail)
        canvas.add("Metal1", rail)
        canvas.pin("Metal1", net, rail, width // 2, y)

    # Draw VGG and VBB across the cell
    for net, track in (("VGG", row.VGG_TRACK), ("VBB", row.VBB_TRACK)):
        low, high = geometry.template.bias_span(track)
        line = box(0, low, width, high)
        canvas.add("Metal2", line)
        canvas.pin("Metal2", net, line, width // 2, row.track_y(track))

    # Draw NWell over the upper half
    overhang = nwell_overhang(geometry)
    canvas.add("NWell", box(-overhang, geometry.well_edge, width + overhang, row.HEIGHT + overhang))


def nwell_overhang(geometry):
    """Return how far NWell reaches past a cell's sides and top."""
    rules = geometry.rules
    tap_margin, _, _ = tap_geometry(rules, 2)
    return max(rules.NW_c - geometry.activ_margin, rules.NW_e - tap_margin, 0)


def draw_implant(canvas, geometry):
    canvas.add("pSD", box(0, geometry.well_edge, canvas.width, row.HEIGHT))


def draw_cell(cell, placement, rules):
    """Draw a solved cell and return its canvas."""
    geometry = RowGeometry(rules)
    canvas = Canvas(rules, cell.name, placement.width)
    draw_frame(canvas, geometry)
    draw_implant(canvas, geometry)
    devices = {device.name: device for device in cell.devices}

    # Place each device from the PCell library
    contacts = {(column.device, column.index): column.contact for column in placement.columns}
    shapes = {}
    for name, solved in placement.devices.items():
        device = devices[name]
        shape = MosGeometry(rules, device.width, device.length, device.fingers, solved["stacked"])
        shapes[name] = shape
        params = {"type": device.kind, "w": device.width / 1000.0, "l": device.length / 1000.0,
                  "gates": device.fingers, "left_contact": contacts[(name, 0)],
                  "right_contact": contacts[(name, shape.columns - 1)], "stacked": shape.stacked}
        canvas.place("unit_mos", params, solved["x"], geometry.activ_bottom(device.kind, shape))

    # Run each column's strip to its rail or track
    for column in placement.columns:
        device = devices[column.device]
        shape = shapes[column.device]
        low, high = shape.strip()
        activ = geometry.activ_bottom(device.kind, shape)
        bottom, top = activ + low, activ + high
        if column.net in SUPPLIES:
            if device.kind == "n":
                bottom = 0
            else:
                top = row.HEIGHT
        elif device.kind == "n":
            top = max(top, row.track_y(placement.tracks[column.net]))
        else:
            bottom = min(bottom, row.track_y(placement.tracks[column.net]))
        crossed = [bridge.track for bridge in placement.bridges
                   if (bridge.device, bridge.index) == (column.device, column.index)]
        draw_strip(canvas, geometry, column.centre, bottom, top, crossed)

    # Bring each gate to its net's track with a contacted pad
    for gate in placement.gates:
        device = devices[gate.device]
        shape = shapes[gate.device]
        activ = geometry.activ_bottom(device.kind, shape)
        y = row.track_y(placement.tracks[gate.net])
        if device.kind == "n":
            canvas.add("GatPoly", box(gate.left, activ + shape.height, gate.left + gate.length, y))
        else:
            canvas.add("GatPoly", box(gate.left, y, gate.left + gate.length, activ))
        pad_left, pad_right = span(gate.centre, geometry.pad_size)
        pad_low, pad_high = span(y, geometry.pad_size)
        canvas.add("GatPoly", box(pad_left, pad_low, pad_right, pad_high))
        contact_left, contact_right = span(gate.centre, rules.Cnt_a)
        contact_low, contact_high = span(y, rules.Cnt_a)
        canvas.add("Cont", box(contact_left, contact_low, contact_right, contact_high))

    # Draw each net's wire and label its pins
    for net, (left, right) in placement.spans.items():
        y = row.track_y(placement.tracks[net])
        low, high = span(y, placement.heights[net])
        wire = box(left, low, right, high)
        canvas.add("Metal1", wire)
        if net in placement.access:
            canvas.pin("Metal1", net, wire, placement.access[net], y)

    # Drop each bias net's wire to its Metal2 line through a Via1
    for net, x in placement.drops.items():
        draw_drop(canvas, geometry, x, row.track_y(placement.tracks[net]), net)

    canvas.cell.flatten(True)
    return canvas


def draw_strip(canvas, geometry, x, bottom, top, crossed):
    """Draw a column's Metal1 strip, crossing the wires on some tracks over Metal2 bridges."""
    rules = geometry.rules
    along, across = geometry.template.access_pad[0], geometry.template.access_pad[1]

    # Join crossings that share a pad into one bridge
    spans = []
    for track in sorted(crossed):
        if spans and spans[-1][1] == track - 1:
            spans[-1][1] = track + 1
        else:
            spans.append([track - 1, track + 1])

    pieces = [(bottom, top)]
    for low_track, high_track in spans:
        low_pad, high_pad = row.track_y(low_track), row.track_y(high_track)

        # Cut the strip between the pads and join the cut on Metal2
        start, end = pieces.pop()
        pieces += [(start, low_pad + half(along)), (high_pad - half(along), end)]
        for y in (low_pad, high_pad):
            left, right = span(x, across)
            low, high = span(y, along)
            canvas.add("Metal1", box(left, low, right, high))
            left, right = span(x, rules.V1_a)
            low, high = span(y, rules.V1_a)
            canvas.add("Via1", box(left, low, right, high))
        width = max(rules.Mn_a, rules.V1_a + 2 * rules.Mn_c)
        left, right = span(x, width)
        canvas.add("Metal2", box(left, low_pad - half(rules.V1_a) - rules.Mn_c1, right,
                                 high_pad + half(rules.V1_a) + rules.Mn_c1))
    for start, end in pieces:
        left, right = span(x, row.WIRE_WIDTH)
        canvas.add("Metal1", box(left, start, right, end))


def draw_drop(canvas, geometry, x, y, net):
    """Join a wire at (x, y) to the VGG or VBB line with a Via1 and a vertical Metal2."""
    rules = geometry.rules
    line = row.VGG_TRACK if net == "VGG" else row.VBB_TRACK
    left, right = span(x, rules.V1_a)
    low, high = span(y, rules.V1_a)
    canvas.add("Via1", box(left, low, right, high))

    # Run the Metal2 from the via's far end to the middle of the line
    width = max(rules.Mn_a, rules.V1_a + 2 * rules.Mn_c)
    line_y = row.track_y(line)
    if line_y < y:
        bottom, top = line_y, high + rules.Mn_c1
    else:
        bottom, top = low - rules.Mn_c1, line_y
    left, right = span(x, width)
    canvas.add("Metal2", box(left, bottom, right, top))


def draw_tap_cell(name, sites, rules):
    """Draw the well and substrate tap cell."""
    geometry = RowGeometry(rules)
    canvas = Canvas(rules, name, sites * row.SITE_WIDTH)
    draw_frame(canvas, geometry)
    margin, _, columns = tap_geometry(rules, sites)
    height = rules.Cnt_a + 2 * rules.Cnt_c
    metal_low, metal_high = span(0, max(rules.M1_a, rules.Cnt_a))
    left = columns[0] - rules.M1_c1
    right = columns[-1] + rules.Cnt_a + rules.M1_c1

    # Keep the substrate tie's pSD half a pSD space from the VSS edge, so that taps facing each other
    # across the edge from staggered places never meet at a corner
    psd_bottom = half(rules.pSD_b)
    ptap_centre = psd_bottom + rules.pSD_c1 + half_down(height)

    # Lower the well tie under a pSD band along the VDD edge, which joins the pSD of every neighbour there
    psd_band = max(rules.pSD_a, half(rules.pSD_b))
    ntap_centre = row.HEIGHT - psd_band - rules.pSD_d1 - height + half_down(height)

    # Draw a substrate tap on VSS and a well tap on VDD, inside the cell
    for kind, centre, rail in (("ptap", ptap_centre, 0), ("ntap", ntap_centre, row.HEIGHT)):
        canvas.place("tap", {"kind": kind, "sites": sites}, 0, centre)
        low, high = sorted((rail, centre + (metal_high if rail == 0 else metal_low)))
        canvas.add("Metal1", box(left, low, right, high))

    # Run both pSD regions to the cell's sides, so that abutted taps and their neighbours merge
    canvas.add("pSD", box(0, psd_bottom, canvas.width, ptap_centre - half_down(height) + height + rules.pSD_c1))
    canvas.add("pSD", box(0, row.HEIGHT - psd_band, canvas.width, row.HEIGHT))

    canvas.cell.flatten(True)
    return canvas


def draw_fill_cell(name, sites, rules):
    """Draw a filler that keeps rails, bias lines, well and implant continuous."""
    geometry = RowGeometry(rules)
    canvas = Canvas(rules, name, sites * row.SITE_WIDTH)
    draw_frame(canvas, geometry)
    draw_implant(canvas, geometry)
    canvas.cell.flatten(True)
    return canvas


def write_gds(canvas, path):
    """Write a flat GDS without KLayout's context cell."""
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.write_context_info = False
    canvas.layout.write(str(path), options)
