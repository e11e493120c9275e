# PCell sample block

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from censusgate import lef, netlist, pcells, rules as kit_rules, units
from censusgate import template as row
from censusgate.draw import Canvas, write_gds
from censusgate.pcells import IsolatedGeometry, MosGeometry, area_side, box
from censusgate.lef import um
from censusgate.rules import half, span
from censusgate.solver import RowGeometry

NAME = "PCELL_SAMPLES"
COMMAND = "make cells (python -m censusgate.samples)"
FIT_REPORT = Path("build") / "isolated_fit.txt"

# Space between samples and between bands, wide enough for NBL.c between isolated wells of different nets
SAMPLE_SPACE = 4000
BAND_SPACE = 5000


@dataclass(frozen=True)
class Sample:
    """One PCell placed in the block, with the suffix of its port names."""

    suffix: str
    pcell: str
    params: dict


SMALL_MOS = {"w": 0.3, "l": 0.13, "gates": 1}
LARGE_MOS = {"w": 2.0, "l": 4.0, "gates": 4}

# Stack the library units' fingers at the least count and at a large one
STACKED_COUNTS = (2, 6)


def stacked_samples(unit):
    """Return a unit's stacked samples, named by type and finger count."""
    finger = {"type": unit.kind, "w": unit.finger_width / 1000.0, "l": unit.length / 1000.0, "stacked": True}
    return [Sample(f"S{unit.kind.upper()}{count}", "unit_mos", dict(finger, gates=count)) for count in STACKED_COUNTS]


# Tie each band between the large and the stacked devices too, so that no device lies more than 20 um
# from a tie (LU.a and LU.b)
PMOS_BAND = [
    Sample("NTS", "tap", {"kind": "ntap", "sites": 2}),
    Sample("PS", "unit_mos", dict(SMALL_MOS, type="p")),
    Sample("PL", "unit_mos", dict(LARGE_MOS, type="p")),
    Sample("NTM", "tap", {"kind": "ntap", "sites": 2}),
    *stacked_samples(units.PMOS),
    Sample("NTL", "tap", {"kind": "ntap", "sites": 8}),
]
NMOS_BAND = [
    Sample("PTS", "tap", {"kind": "ptap", "sites": 2}),
    Sample("NS", "unit_mos", dict(SMALL_MOS, type="n")),
    Sample("NL", "unit_mos", dict(LARGE_MOS, type="n")),
    Sample("PTM", "tap", {"kind": "ptap", "sites": 2}),
    *stacked_samples(units.NMOS),
    Sample("PTL", "tap", {"kind": "ptap", "sites": 8}),
]
ISOLATED_BAND = [
    Sample("IS", "isolated_nmos", dict(SMALL_MOS, ring=0.85, ring_tie=True)),
    Sample("IL", "isolated_nmos", dict(LARGE_MOS, ring=1.5, ring_tie=True)),
]

# Draw the row-fit unit as MAJ3B_1 would, two fingers at the unit's length and the row's widest finger,
# with the ring joined to the row's NWell
FIT_UNIT = {"w": row.ISOLATED_UNIT_WIDTH / 1000.0, "l": 6.36, "gates": 2}


def nm(value_um):
    return pcells.to_nm(value_um)


class Block:
    """The sample block being drawn, with its wiring helpers."""

    def __init__(self, rules):
        self.rules = rules
        self.canvas = Canvas(rules, NAME, 0)
        self.labels = []

    def metal(self, shape):
        self.canvas.add("Metal1", shape)

    def label(self, text, shape):
        """Label a port on Metal1 at the middle of a shape."""
        centre = shape.center()
        self.canvas.label("Metal1.text", text, centre.x, centre.y)
        self.canvas.add("Metal1.pin", shape)
        self.labels.append(text)

    def bus(self, left, right, low):
        """Return a horizontal Metal1 bus from its lower edge, tall enough for the Metal1 area."""
        height = max(self.rules.M1_a, area_side(self.rules.M1_d, right - left))
        return box(left, low, right, low + height)

    def wire_mos(self, geometry, x, y, kind, suffix):
        """Join a device's sources below it, its drains above it, and its gates to a contact at its right."""
        rules = self.rules
        metal_half = half(max(rules.M1_a, rules.Cnt_a))
        strip_low, strip_high = geometry.strip()

        # Join the gates with a poly bar under the Activ and contact it right of the device
        pad = rules.Cnt_a + 2 * rules.Cnt_d
        bar_top = y - rules.Gat_c
        last_column = x + geometry.column_centre(geometry.columns - 1)
        contact_left = last_column + metal_half + rules.M1_b + rules.M1_c1
        pad_box = box(contact_left - rules.Cnt_d, bar_top - pad, contact_left - rules.Cnt_d + pad, bar_top)
        self.canvas.add("GatPoly", box(x + geometry.gate_left(0), bar_top - rules.Gat_a, pad_box.right, bar_top))
        self.canvas.add("GatPoly", pad_box)
        contact = box(contact_left, pad_box.bottom + rules.Cnt_d, contact_left + rules.Cnt_a,
                      pad_box.bottom + rules.Cnt_d + rules.Cnt_a)
        self.canvas.add("Cont", contact)
        gate_metal = contact.enlarged(rules.M1_c1, rules.M1_c1)
        gate_metal = box(gate_metal.left, gate_metal.bottom,
                         gate_metal.left + area_side(rules.M1_d, gate_metal.height()), gate_metal.top)
        self.metal(gate_metal)
        self.label(f"G_{suffix}", gate_metal)

        # Run sources down and drains up to their buses
        source_low = pad_box.bottom - rules.M1_b - rules.M1_a
        drain_low = y + geometry.height + rules.Gat_c + rules.M1_b
        sources = [x + geometry.column_centre(index) for index in range(0, geometry.columns, 2)]
        drains = [x + geometry.column_centre(index) for index in range(1, geometry.columns, 2)]
        source_bus = self.bus(sources[0] - metal_half, sources[-1] + metal_half, source_low)
        source_bus = box(source_bus.left, source_low - (source_bus.height() - rules.M1_a), source_bus.right,
                         source_low + rules.M1_a)
        drain_bus = self.bus(drains[0] - metal_half, drains[-1] + metal_half, drain_low)
        for centre in sources:
            self.metal(box(centre - metal_half, source_bus.bottom, centre + metal_half, y + strip_high))
        for centre in drains:
            self.metal(box(centre - metal_half, y + strip_low, centre + metal_half, drain_bus.top))
        self.metal(source_bus)
        self.metal(drain_bus)
        self.label(f"S_{suffix}", source_bus)
        self.label(f"D_{suffix}", drain_bus)

        # Cover a pMOS's gate contact with pSD, as its gate has
        if kind == "p":
            self.canvas.add("pSD", (pad_box + box(x, bar_top - rules.Gat_a, x, bar_top)).enlarged(
                rules.pSD_i, rules.pSD_i))
        return source_bus.bottom, drain_bus.top, gate_metal.right

    def place_sample(self, sample, x, y):
        """Place one PCell with its Activ's lower left at (x, y), wire it and return its extent."""
        rules = self.rules
        self.canvas.place(sample.pcell, sample.params, x, y)
        if sample.pcell == "tap":
            margin, length, columns = pcells.tap_geometry(rules, sample.params["sites"])
            metal_low, metal_high = span(y, max(rules.M1_a, rules.Cnt_a))
            strip = box(x + columns[0] - rules.M1_c1, metal_low, x + columns[-1] + rules.Cnt_a + rules.M1_c1,
                        metal_high)
            self.label("VDD" if sample.params["kind"] == "ntap" else "VSS", strip)
            return db.Box(x + margin, y - half(rules.Cnt_a + 2 * rules.Cnt_c), x + margin + length,
                          y + half(rules.Cnt_a + 2 * rules.Cnt_c))

        width, length = nm(sample.params["w"]), nm(sample.params["l"])
        gates = sample.params["gates"]
        geometry = MosGeometry(rules, width, length, gates, sample.params.get("stacked", False))
        kind = sample.params.get("type", "n")
        bottom, top, right = self.wire_mos(geometry, x, y, kind, sample.suffix)
        extent = db.Box(x, bottom, right, top)
        if sample.pcell == "isolated_nmos":
            isolated = IsolatedGeometry(rules, width, length, gates, nm(sample.params["ring"]))
            tie = isolated.tap_box().moved(x, y)
            self.label(f"B_{sample.suffix}", tie_metal(rules, tie))
            if sample.params["ring_tie"]:
                self.label(f"R_{sample.suffix}", tie_metal(rules, isolated.ring_tie_box().moved(x, y)))
            extent += isolated.outer().moved(x, y)
        return extent

    def place_band(self, samples, y):
        """Place samples left to right, their Activ's lower edges at y, and return the band's extent."""
        x = 0
        extent = db.Box()
        for sample in samples:
            # Measure the sample at the origin, then place its left edge at x
            reach = Block(self.rules).place_sample(sample, 0, 0)
            placed = self.place_sample(sample, x - reach.left, y)
            extent += placed
            x = placed.right + SAMPLE_SPACE
        return extent


def tie_metal(rules, activ):
    """Return the Metal1 that draw_tie puts over a tie's Activ."""
    layout = db.Layout()
    cell = layout.create_cell("tie")
    layer = {name: layout.layer(*numbers) for name, numbers in rules.layers.items()}
    pcells.draw_tie(lambda name: cell.shapes(layer[name]), rules, activ, None)
    return cell.bbox_per_layer(layer["Metal1"])


def draw_fit_rows(block, rules, y):
    """Draw two template rows flipped about one VSS rail, each with an isolated unit nMOS at its place."""
    geometry = RowGeometry(rules)
    stack = geometry.isolated
    unit = IsolatedGeometry(rules, nm(FIT_UNIT["w"]), nm(FIT_UNIT["l"]), FIT_UNIT["gates"],
                            IsolatedGeometry.least_ring(rules))
    tap_sites = 2
    _, tap_length, _ = pcells.tap_geometry(rules, tap_sites)
    unit_left = tap_sites * row.SITE_WIDTH + half(rules.NBL_c) - unit.outer().left
    width = unit_left + unit.outer().right + half(rules.NBL_c)
    width += -width % row.SITE_WIDTH
    half_rail = row.RAIL_WIDTH // 2
    fit = {"width": width, "stack": stack, "unit": unit}

    # Draw the shared VSS rail
    vss = box(0, y - half_rail, width, y + half_rail)
    block.metal(vss)
    block.label("VSS", vss)

    for sign, suffix in ((1, "FA"), (-1, "FB")):
        # Mirror the row below about the VSS rail
        def flip(low, high):
            return (y + low, y + high) if sign > 0 else (y - high, y - low)

        # Draw the VDD rail, the NWell and a TAP's ties
        low, high = flip(row.HEIGHT - half_rail, row.HEIGHT + half_rail)
        vdd = box(0, low, width, high)
        block.metal(vdd)
        block.label(f"VDD_{suffix[1]}", vdd)
        overhang = max(rules.NW_c - geometry.activ_margin, 0)
        low, high = flip(geometry.well_edge, row.HEIGHT + overhang)
        block.canvas.add("NWell", box(-overhang, low, width + overhang, high))
        margin = pcells.tap_geometry(rules, tap_sites)[0]
        tie_height = rules.Cnt_a + 2 * rules.Cnt_c
        for kind, centre, rail in (("ptap", margin + tie_height // 2, 0),
                                   ("ntap", row.HEIGHT - margin - tie_height + tie_height // 2, row.HEIGHT)):
            tap_y = y + sign * centre
            block.canvas.place("tap", {"kind": kind, "sites": tap_sites}, 0, tap_y)

            # Join the tie's Metal1 to its rail
            metal_low, metal_high = span(tap_y, max(rules.M1_a, rules.Cnt_a))
            low, high = sorted((y + sign * rail, metal_high if (rail == 0) == (sign > 0) else metal_low))
            block.metal(box(margin, low, margin + tap_length, high))

        # Run the substrate tie's pSD to the VSS edge, as the TAP cell does, so that both rows' implants merge
        low, high = flip(0, margin + tie_height + rules.pSD_c1)
        block.canvas.add("pSD", box(0, low, tap_sites * row.SITE_WIDTH, high))

        # Place the isolated unit at the template's height, its ring joined to the row's NWell
        params = dict(FIT_UNIT, ring=IsolatedGeometry.least_ring(rules) / 1000.0, ring_tie=False)
        activ_low, activ_high = flip(stack.activ_bottom, stack.activ_top)
        sample = Sample(suffix, "isolated_nmos", params)
        if sign > 0:
            block.place_sample(sample, unit_left, activ_low)
        else:
            mirrored_fit_unit(block, rules, sample, unit_left, activ_high)
    return fit


def mirrored_fit_unit(block, rules, sample, x, activ_top):
    """Draw the lower row's unit upside down, so that its gate contact faces its row's VSS rail."""
    sub = Block(rules)
    sub.place_sample(sample, 0, 0)
    sub.canvas.cell.flatten(True)
    transform = db.Trans(db.Trans.M0, x, activ_top)
    for layer_index in sub.canvas.layout.layer_indexes():
        info = sub.canvas.layout.get_info(layer_index)
        target = block.canvas.layout.layer(info)
        for shape in sub.canvas.cell.shapes(layer_index).each():
            if shape.is_text():
                block.canvas.cell.shapes(target).insert(shape.text.transformed(transform))
            else:
                block.canvas.cell.shapes(target).insert(shape.polygon.transformed(transform))
    block.labels += sub.labels


def measure_fit(layout, cell, rules, width):
    """Measure the upper fit row's heights from the drawn shapes, its VSS edge at y = 0."""
    def region(name):
        return db.Region(cell.begin_shapes_rec(layout.layer(*rules.layers[name]))).merged()

    row_box = db.Region(box(0, 0, width, row.HEIGHT))
    nbulay = (region("nBuLay") & row_box).bbox()
    nwell = region("NWell") & row_box
    isolated_activ = ((region("Activ") & region("nBuLay")) - region("NWell")) & row_box
    device_activ = isolated_activ - region("pSD")
    outside_ring = nwell & db.Region(box(0, 0, rules.NW_a, row.HEIGHT))
    return {
        "nbulay_bottom": nbulay.bottom,
        "ring_bottom": nwell.bbox().bottom,
        "activ_bottom": device_activ.bbox().bottom,
        "activ_top": device_activ.bbox().top,
        "well_edge": outside_ring.bbox().bottom,
        "nbulay_top": nbulay.top,
    }


def build_block(rules):
    """Draw the sample block and return its canvas and the row fit's numbers."""
    block = Block(rules)

    # Stack the bands from the row fit up, measuring the fit before anything else is drawn
    fit = draw_fit_rows(block, rules, 0)
    fit["drawn"] = measure_fit(block.canvas.layout, block.canvas.cell, rules, fit["width"])
    top = row.HEIGHT + BAND_SPACE
    for band in (ISOLATED_BAND, NMOS_BAND, PMOS_BAND):
        probe = Block(rules)
        extent = probe.place_band(band, 0)
        y = top - extent.bottom
        placed = block.place_band(band, y)
        if band is PMOS_BAND:
            block.canvas.add("NWell", placed.enlarged(rules.NW_c, rules.NW_c))
        top = placed.top + BAND_SPACE

    # Move the block's lower left to the origin and frame it with its boundary
    block.canvas.cell.flatten(True)
    drawn = block.canvas.cell.bbox()
    block.canvas.cell.transform(db.Trans(-drawn.left, -drawn.bottom))
    block.canvas.add("prBoundary", box(0, 0, drawn.width(), drawn.height()))
    return block, fit


def fit_text(rules, fit):
    """Describe the isolated unit's heights in its row, as measured on the drawing."""
    drawn, unit = fit["drawn"], fit["unit"]
    geometry = RowGeometry(rules)
    rows = [
        ("nBuLay bottom", "nbulay_bottom",
         f"NBL.c, {um(rules.NBL_c)} um to the nBuLay of the facing row across the VSS edge"),
        ("NWell ring, outer edge", "ring_bottom", "the least ring reaches the nBuLay's edge"),
        ("isolated Activ, bottom", "activ_bottom", f"nmosi.b, {um(rules.nmosi_b)} um of nBuLay enclosure"),
        ("isolated Activ, top", "activ_top", "the unit's width"),
        ("row NWell edge", "well_edge", f"nmosi.c, {um(rules.nmosi_c)} um from NWell to the isolated Activ"),
        ("nBuLay top", "nbulay_top", "nmosi.b again, under the row's NWell"),
    ]
    lines = [
        f"Written by {COMMAND}",
        "",
        f"Isolated unit nMOS in one row of the template, {row.TRACK_COUNT} tracks or {um(row.HEIGHT)} um high.",
        f"An nMOS of {unit.device.gates} fingers, each {um(unit.device.width)} um wide (the widest isolated finger "
        f"the row holds) and {um(unit.device.length)} um long (the nMOS unit's length),",
        f"in an NWell ring {um(unit.ring)} um wide that joins the row's NWell.",
        "Heights in um above the row's VSS edge, measured on the upper of the two facing rows in PCELL_SAMPLES.",
        "",
        f"{'item':24} {'height':>7}  set by",
    ]
    for label, key, reason in rows:
        lines.append(f"{label:24} {um(drawn[key]):>7}  {reason}")
    lines += [
        f"{'VDD edge':24} {um(row.HEIGHT):>7}  the template",
        "",
        f"The pMOS row keeps {um(geometry.p_top - geometry.p_limit)} um between the NWell's enclosure of P+Activ "
        f"and the VDD rail's space.",
    ]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Build the PCell sample block's GDS and LEF")
    parser.add_argument("--out", default="build")
    parser.add_argument("--cells-folder", default="cells")
    parser.add_argument("--fit-report", default=str(FIT_REPORT))
    args = parser.parse_args(argv)
    rules = kit_rules.load()

    try:
        block, fit = build_block(rules)
        schematic = netlist.read_ports(Path(args.cells_folder) / f"{NAME}.cdl")
        missing = set(schematic.ports) - set(block.labels)
        if missing:
            raise lef.AbstractError(f"{NAME}: ports {sorted(missing)} have no label")
        text = lef.block_lef(NAME, block.canvas.layout, block.canvas.cell, rules, schematic.directions, COMMAND)
    except (pcells.DeviceError, netlist.NetlistError, lef.AbstractError) as error:
        print(f"cells: {NAME} failed: {error}", file=sys.stderr)
        return 1

    # Write GDS, LEF and the row fit
    gds = Path(args.out) / "gds" / f"{NAME}.gds"
    lef_path = Path(args.out) / "lef" / f"{NAME}.lef"
    gds.parent.mkdir(parents=True, exist_ok=True)
    lef_path.parent.mkdir(parents=True, exist_ok=True)
    write_gds(block.canvas, gds)
    lef_path.write_text(text)
    Path(args.fit_report).parent.mkdir(parents=True, exist_ok=True)
    Path(args.fit_report).write_text(fit_text(rules, fit))
    size = block.canvas.cell.bbox()
    print(f"cells: {NAME} drawn, {um(size.width())} um by {um(size.height())} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
