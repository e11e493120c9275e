# PCell library censusgate

import klayout.db as db

from censusgate import rules as kit_rules
from censusgate.template import SITE_WIDTH

LIBRARY_NAME = "censusgate"


class DeviceError(Exception):
    """A device parameter breaks a rule."""


def to_nm(value_um):
    """Convert a PCell parameter in um to whole nm on the grid."""
    nanometres = int(round(value_um * 1000.0))
    if nanometres % kit_rules.GRID_NM:
        raise DeviceError(f"{value_um} um is off the {kit_rules.GRID_NM} nm grid")
    return nanometres


class MosGeometry:
    """Column and gate positions of a multi-finger MOS, in nm from its Activ's lower left.

    Fingers lie side by side along the row, or, when stacked, each on its own strip of Activ under one straight
    poly, the strips stacked across the row with the sources on the left column and the drains on the right.
    """

    def __init__(self, rules, width, length, gates, stacked=False):
        if not (kit_rules.on_grid(width) and kit_rules.on_grid(length)):
            raise DeviceError(f"width {width} nm or length {length} nm is off the {kit_rules.GRID_NM} nm grid")
        if length < rules.Gat_a:
            raise DeviceError(f"gate length {length} nm is under Gat.a {rules.Gat_a} nm")
        if width < self.least_width(rules):
            raise DeviceError(f"width {width} nm cannot hold a contact, at least {self.least_width(rules)} nm")
        if gates < 1:
            raise DeviceError(f"a device needs at least one gate, not {gates}")
        self.rules = rules
        self.width = width
        self.length = length
        self.gates = gates
        self.stacked = stacked and gates > 1

    @property
    def strips(self):
        return self.gates if self.stacked else 1

    @property
    def polys(self):
        return 1 if self.stacked else self.gates

    @property
    def columns(self):
        return self.polys + 1

    @property
    def height(self):
        """Return the Activ height across the row, all strips included."""
        return self.strips * self.width + (self.strips - 1) * self.rules.Act_b

    def strip_bottoms(self):
        """Return the lower edges of the Activ strips."""
        return [strip * (self.width + self.rules.Act_b) for strip in range(self.strips)]

    @staticmethod
    def least_width(rules):
        return max(rules.Act_a, rules.Cnt_a + 2 * rules.Cnt_c)

    @staticmethod
    def end_extension(rules):
        """Return the Activ from its end to the first gate."""
        return max(rules.Act_c, rules.Cnt_c + rules.Cnt_a + rules.Cnt_f)

    @staticmethod
    def column_space(rules):
        """Return the space between gates around a contacted column."""
        return max(rules.Gat_b, 2 * rules.Cnt_f + rules.Cnt_a)

    @staticmethod
    def column_inset(rules):
        """Return the centre of an end column from the Activ's end."""
        return MosGeometry.end_extension(rules) - rules.Cnt_f - rules.Cnt_a + kit_rules.half_down(rules.Cnt_a)

    @property
    def pitch(self):
        return self.length + self.column_space(self.rules)

    @property
    def extent(self):
        """Return the Activ length along the row."""
        return 2 * self.end_extension(self.rules) + self.polys * self.length + (self.polys - 1) * self.column_space(self.rules)

    def gate_left(self, index):
        return self.end_extension(self.rules) + index * self.pitch

    def column_centre(self, index):
        return self.column_inset(self.rules) + index * self.pitch

    def contact_rows(self):
        """Return the lower edges of the contacts of one column."""
        rules = self.rules
        room = self.width - 2 * rules.Cnt_c - rules.Cnt_a
        count = room // (rules.Cnt_a + rules.Cnt_b) + 1
        span = count * rules.Cnt_a + (count - 1) * rules.Cnt_b
        first = (self.width - span) // 2
        first -= first % kit_rules.GRID_NM
        return [first + row * (rules.Cnt_a + rules.Cnt_b) for row in range(count)]

    def strip(self):
        """Return the lower and upper edge of the Metal1 over a column, across every strip."""
        rows = self.contact_rows()
        return rows[0] - self.rules.M1_c1, self.height - self.width + rows[-1] + self.rules.Cnt_a + self.rules.M1_c1


def box(left, bottom, right, top):
    return db.Box(int(left), int(bottom), int(right), int(top))


def draw_mos(layout, cell, rules, kind, width, length, gates, left_contact=True, right_contact=True, stacked=False):
    """Draw a straight-gate MOS with its Activ's lower left at the origin, its fingers side by side or stacked."""
    if kind not in ("n", "p"):
        raise DeviceError(f"device type {kind!r} is neither n nor p")
    geometry = MosGeometry(rules, width, length, gates, stacked)
    layer = {name: layout.layer(*numbers) for name, numbers in rules.layers.items()}
    shapes = lambda name: cell.shapes(layer[name])
    height = geometry.height

    # Draw Activ strips and gates
    for bottom in geometry.strip_bottoms():
        shapes("Activ").insert(box(0, bottom, geometry.extent, bottom + width))
    for index in range(geometry.polys):
        left = geometry.gate_left(index)
        shapes("GatPoly").insert(box(left, -rules.Gat_c, left + length, height + rules.Gat_c))

    # Draw contacted columns, each over every strip
    strip_low, strip_high = geometry.strip()
    last = geometry.columns - 1
    for index in range(geometry.columns):
        if (index == 0 and not left_contact) or (index == last and not right_contact):
            continue
        centre = geometry.column_centre(index)
        left, right = kit_rules.span(centre, rules.Cnt_a)
        for strip in geometry.strip_bottoms():
            for bottom in geometry.contact_rows():
                shapes("Cont").insert(box(left, strip + bottom, right, strip + bottom + rules.Cnt_a))
        left, right = kit_rules.span(centre, max(rules.M1_a, rules.Cnt_a))
        shapes("Metal1").insert(box(left, strip_low, right, strip_high))

    # Draw implant and well of a pMOS
    if kind == "p":
        shapes("pSD").insert(box(-rules.pSD_c, -rules.pSD_i, geometry.extent + rules.pSD_c, height + rules.pSD_i))
        shapes("NWell").insert(box(-rules.NW_c, -rules.NW_c, geometry.extent + rules.NW_c, height + rules.NW_c))
    return geometry


def tap_geometry(rules, sites):
    """Return the Activ length and contact positions of a tap row."""
    margin = kit_rules.half(rules.Act_b)
    length = sites * SITE_WIDTH - 2 * margin
    room = length - 2 * rules.Cnt_c - rules.Cnt_a
    if room < 0:
        raise DeviceError(f"a tap of {sites} sites cannot hold a contact")
    count = room // (rules.Cnt_a + rules.Cnt_b) + 1
    span = count * rules.Cnt_a + (count - 1) * rules.Cnt_b
    first = margin + (length - span) // 2
    first -= first % kit_rules.GRID_NM
    return margin, length, [first + index * (rules.Cnt_a + rules.Cnt_b) for index in range(count)]


def draw_tap(layout, cell, rules, kind, sites):
    """Draw a tap row about y = 0 across a number of sites."""
    if kind not in ("ntap", "ptap"):
        raise DeviceError(f"tap kind {kind!r} is neither ntap nor ptap")
    margin, length, columns = tap_geometry(rules, sites)
    layer = {name: layout.layer(*numbers) for name, numbers in rules.layers.items()}
    shapes = lambda name: cell.shapes(layer[name])
    low, high = kit_rules.span(0, rules.Cnt_a + 2 * rules.Cnt_c)

    # Draw Activ, contacts and Metal1
    shapes("Activ").insert(box(margin, low, margin + length, high))
    contact_low, contact_high = kit_rules.span(0, rules.Cnt_a)
    for left in columns:
        shapes("Cont").insert(box(left, contact_low, left + rules.Cnt_a, contact_high))
    metal_low, metal_high = kit_rules.span(0, max(rules.M1_a, rules.Cnt_a))
    shapes("Metal1").insert(box(columns[0] - rules.M1_c1, metal_low, columns[-1] + rules.Cnt_a + rules.M1_c1, metal_high))

    # Draw implant or well
    if kind == "ptap":
        shapes("pSD").insert(box(margin - rules.pSD_c1, low - rules.pSD_c1, margin + length + rules.pSD_c1,
                                 high + rules.pSD_c1))
    else:
        shapes("NWell").insert(box(margin - rules.NW_e, low - rules.NW_e, margin + length + rules.NW_e, high + rules.NW_e))
    return margin, length, columns


def tie_width(rules):
    """Return the Activ width of a tie that holds one column of contacts."""
    return rules.Cnt_a + 2 * rules.Cnt_c


def area_side(area, side):
    """Return the least grid length that gives a rectangle of one known side its area."""
    return kit_rules.GRID_NM * -(-area // (side * kit_rules.GRID_NM))


def tie_length(rules, height, implant):
    """Return the least Activ length of a tie whose Activ and implant meet their areas."""
    length = max(tie_width(rules), area_side(rules.Act_d, height))
    if implant:
        enclosure = 2 * rules.pSD_c1
        length = max(length, area_side(rules.pSD_k, height + enclosure) - enclosure)
    return length


def tie_contacts(rules, length):
    """Return the lower edges of the contacts along a tie of a given length."""
    room = length - 2 * rules.Cnt_c - rules.Cnt_a
    if room < 0:
        raise DeviceError(f"a tie of {length} nm cannot hold a contact")
    count = room // (rules.Cnt_a + rules.Cnt_b) + 1
    span = count * rules.Cnt_a + (count - 1) * rules.Cnt_b
    first = (length - span) // 2
    first -= first % kit_rules.GRID_NM
    return [first + index * (rules.Cnt_a + rules.Cnt_b) for index in range(count)]


class IsolatedGeometry:
    """Shapes of an nMOS in an isolated PWell, in nm from the device's Activ lower left."""

    def __init__(self, rules, width, length, gates, ring):
        self.rules = rules
        self.device = MosGeometry(rules, width, length, gates)
        self.ring = ring
        if not kit_rules.on_grid(ring):
            raise DeviceError(f"ring width {ring} nm is off the {kit_rules.GRID_NM} nm grid")
        if ring < self.least_ring(rules):
            raise DeviceError(f"ring width {ring} nm is under the least {self.least_ring(rules)} nm "
                              f"that reaches past the nBuLay and holds a ring tie")

    @staticmethod
    def nbulay_enclosure(rules):
        """Return the nBuLay past the isolated Activ, so that the NWell-nBuLay ring is wide enough."""
        return max(rules.nmosi_b, rules.nmosi_c + rules.nmosi_d)

    @staticmethod
    def least_ring(rules):
        """Return the least NWell ring that covers the nBuLay's edge and holds a ring tie."""
        return max(rules.NW_a, IsolatedGeometry.nbulay_enclosure(rules) - rules.nmosi_c,
                   tie_width(rules) + 2 * rules.NW_e)

    def tap_gap(self):
        """Return the space from the PWell tie's Activ to the device's Activ."""
        rules = self.rules
        metal = max(rules.M1_a, rules.Cnt_a)
        tie_metal_right = kit_rules.half(tie_width(rules)) + kit_rules.half(metal)
        device_metal_left = self.device.column_centre(0) - kit_rules.half_down(metal)
        return max(rules.Act_b, rules.pSD_c1 + rules.pSD_d,
                   rules.pSD_j + rules.pSD_c1 - self.device.gate_left(0),
                   rules.M1_b + tie_metal_right - tie_width(rules) - device_metal_left)

    def tap_box(self):
        """Return the PWell tie's Activ, left of the device and as tall as it."""
        right = -self.tap_gap()
        return box(right - tie_length(self.rules, self.device.width, "pSD"), 0, right, self.device.width)

    def isolated_box(self):
        """Return the box around every Activ in the isolated PWell."""
        return self.tap_box() + box(0, 0, self.device.extent, self.device.width)

    def hole(self):
        """Return the inner edge of the NWell ring."""
        return self.isolated_box().enlarged(self.rules.nmosi_c, self.rules.nmosi_c)

    def outer(self):
        return self.hole().enlarged(self.ring, self.ring)

    def nbulay(self):
        enclosure = self.nbulay_enclosure(self.rules)
        return self.isolated_box().enlarged(enclosure, enclosure)

    def ring_tie_box(self):
        """Return the ring tie's Activ, in the middle of the ring's left side."""
        hole = self.hole()
        centre = hole.left - kit_rules.half_down(self.ring)
        left = centre - kit_rules.half_down(tie_width(self.rules))
        return box(left, hole.bottom, left + tie_width(self.rules), hole.top)


def draw_tie(shapes, rules, activ, implant):
    """Draw a tie's Activ, a row of contacts along its long side and Metal1 of Metal1 area over them."""
    shapes("Activ").insert(activ)
    vertical = activ.height() >= activ.width()
    length, side = (activ.height(), activ.width()) if vertical else (activ.width(), activ.height())
    edges = tie_contacts(rules, length)
    centre = activ.center().x if vertical else activ.center().y
    low, high = kit_rules.span(centre, rules.Cnt_a)
    for edge in edges:
        start = (activ.bottom if vertical else activ.left) + edge
        shapes("Cont").insert(box(low, start, high, start + rules.Cnt_a) if vertical
                              else box(start, low, start + rules.Cnt_a, high))

    # Widen the Metal1 across the tie until it meets the Metal1 area
    first = (activ.bottom if vertical else activ.left) + edges[0] - rules.M1_c1
    last = (activ.bottom if vertical else activ.left) + edges[-1] + rules.Cnt_a + rules.M1_c1
    across = max(rules.M1_a, rules.Cnt_a, area_side(rules.M1_d, last - first))
    across += across % (2 * kit_rules.GRID_NM)
    low, high = kit_rules.span(centre, across)
    shapes("Metal1").insert(box(low, first, high, last) if vertical else box(first, low, last, high))
    if implant:
        shapes(implant).insert(activ.enlarged(rules.pSD_c1, rules.pSD_c1))


def draw_isolated_nmos(layout, cell, rules, width, length, gates, ring, ring_tie=True):
    """Draw an nMOS in an isolated PWell with its PWell tie, nBuLay and NWell ring."""
    geometry = IsolatedGeometry(rules, width, length, gates, ring)
    layer = {name: layout.layer(*numbers) for name, numbers in rules.layers.items()}
    shapes = lambda name: cell.shapes(layer[name])

    # Draw the device and the PWell tie beside it
    draw_mos(layout, cell, rules, "n", width, length, gates)
    draw_tie(shapes, rules, geometry.tap_box(), "pSD")

    # Draw the nBuLay and the NWell ring around both
    shapes("nBuLay").insert(geometry.nbulay())
    ring = db.Region(geometry.outer()) - db.Region(geometry.hole())
    shapes("NWell").insert(ring)

    # Tie the ring where it is not joined to a row's NWell
    if ring_tie:
        draw_tie(shapes, rules, geometry.ring_tie_box(), None)
    return geometry


class UnitMos(db.PCellDeclarationHelper):
    """A straight-gate MOS of one or more fingers."""

    def __init__(self, rules):
        super().__init__()
        self.rules = rules
        self.param("type", self.TypeString, "Type", default="n", choices=[["nMOS", "n"], ["pMOS", "p"]])
        self.param("w", self.TypeDouble, "Width (um)", default=0.5)
        self.param("l", self.TypeDouble, "Length (um)", default=5.0)
        self.param("gates", self.TypeInt, "Gates", default=1)
        self.param("left_contact", self.TypeBoolean, "Left contact", default=True)
        self.param("right_contact", self.TypeBoolean, "Right contact", default=True)
        self.param("stacked", self.TypeBoolean, "Fingers stacked across the row", default=False)

    def display_text_impl(self):
        arrangement = " stacked" if self.stacked and self.gates > 1 else ""
        return f"unit_mos {self.type} {self.w}/{self.l} x{self.gates}{arrangement}"

    def produce_impl(self):
        draw_mos(self.layout, self.cell, self.rules, self.type, to_nm(self.w), to_nm(self.l),
                 self.gates, self.left_contact, self.right_contact, self.stacked)


class Tap(db.PCellDeclarationHelper):
    """A well or substrate tap across whole sites."""

    def __init__(self, rules):
        super().__init__()
        self.rules = rules
        self.param("kind", self.TypeString, "Kind", default="ptap", choices=[["ntap", "ntap"], ["ptap", "ptap"]])
        self.param("sites", self.TypeInt, "Width in sites", default=2)

    def display_text_impl(self):
        return f"tap {self.kind} {self.sites} sites"

    def produce_impl(self):
        draw_tap(self.layout, self.cell, self.rules, self.kind, self.sites)


class IsolatedNmos(db.PCellDeclarationHelper):
    """An nMOS in an isolated PWell, with its PWell tie and an NWell ring on nBuLay."""

    def __init__(self, rules):
        super().__init__()
        self.rules = rules
        least_ring = IsolatedGeometry.least_ring(rules) / 1000.0
        self.param("w", self.TypeDouble, "Width (um)", default=0.5)
        self.param("l", self.TypeDouble, "Length (um)", default=5.0)
        self.param("gates", self.TypeInt, "Gates", default=1)
        self.param("ring", self.TypeDouble, "Ring width (um)", default=least_ring)
        self.param("ring_tie", self.TypeBoolean, "Ring tie", default=True)

    def display_text_impl(self):
        return f"isolated_nmos {self.w}/{self.l} x{self.gates} ring {self.ring}"

    def produce_impl(self):
        draw_isolated_nmos(self.layout, self.cell, self.rules, to_nm(self.w), to_nm(self.l), self.gates,
                           to_nm(self.ring), self.ring_tie)


class CensusgateLibrary(db.Library):
    """The censusgate PCell library."""

    def __init__(self, rules):
        self.description = "censusgate subthreshold threshold-logic devices"
        self.layout().register_pcell("unit_mos", UnitMos(rules))
        self.layout().register_pcell("tap", Tap(rules))
        self.layout().register_pcell("isolated_nmos", IsolatedNmos(rules))
        self.register(LIBRARY_NAME)


def register(rules=None):
    """Register the library once and return it."""
    existing = db.Library.library_by_name(LIBRARY_NAME)
    if existing is not None:
        return existing
    return CensusgateLibrary(rules or kit_rules.load())


# Register on import, as the kit's SG13_dev library does
library = register()
