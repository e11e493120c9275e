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
    """Column and gate positions of a multi-finger MOS, in nm from its Activ's lower left."""

    def __init__(self, rules, width, length, gates):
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
        return 2 * self.end_extension(self.rules) + self.gates * self.length + (self.gates - 1) * self.column_space(self.rules)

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
        """Return the lower and upper edge of the Metal1 over a column."""
        rows = self.contact_rows()
        return rows[0] - self.rules.M1_c1, rows[-1] + self.rules.Cnt_a + self.rules.M1_c1


def box(left, bottom, right, top):
    return db.Box(int(left), int(bottom), int(right), int(top))


def draw_mos(layout, cell, rules, kind, width, length, gates, left_contact=True, right_contact=True):
    """Draw a straight-gate MOS with its Activ's lower left at the origin."""
    if kind not in ("n", "p"):
        raise DeviceError(f"device type {kind!r} is neither n nor p")
    geometry = MosGeometry(rules, width, length, gates)
    layer = {name: layout.layer(*numbers) for name, numbers in rules.layers.items()}
    shapes = lambda name: cell.shapes(layer[name])

    # Draw Activ and gates
    shapes("Activ").insert(box(0, 0, geometry.extent, width))
    for index in range(gates):
        left = geometry.gate_left(index)
        shapes("GatPoly").insert(box(left, -rules.Gat_c, left + length, width + rules.Gat_c))

    # Draw contacted columns
    strip_low, strip_high = geometry.strip()
    for index in range(gates + 1):
        if (index == 0 and not left_contact) or (index == gates and not right_contact):
            continue
        centre = geometry.column_centre(index)
        left, right = kit_rules.span(centre, rules.Cnt_a)
        for bottom in geometry.contact_rows():
            shapes("Cont").insert(box(left, bottom, right, bottom + rules.Cnt_a))
        left, right = kit_rules.span(centre, max(rules.M1_a, rules.Cnt_a))
        shapes("Metal1").insert(box(left, strip_low, right, strip_high))

    # Draw implant and well of a pMOS
    if kind == "p":
        shapes("pSD").insert(box(-rules.pSD_c, -rules.pSD_i, geometry.extent + rules.pSD_c, width + rules.pSD_i))
        shapes("NWell").insert(box(-rules.NW_c, -rules.NW_c, geometry.extent + rules.NW_c, width + rules.NW_c))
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

    def display_text_impl(self):
        return f"unit_mos {self.type} {self.w}/{self.l} x{self.gates}"

    def produce_impl(self):
        draw_mos(self.layout, self.cell, self.rules, self.type, to_nm(self.w), to_nm(self.l),
                 self.gates, self.left_contact, self.right_contact)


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


class CensusgateLibrary(db.Library):
    """The censusgate PCell library."""

    def __init__(self, rules):
        self.description = "censusgate subthreshold threshold-logic devices"
        self.layout().register_pcell("unit_mos", UnitMos(rules))
        self.layout().register_pcell("tap", Tap(rules))
        self.register(LIBRARY_NAME)


def register(rules=None):
    """Register the library once and return it."""
    existing = db.Library.library_by_name(LIBRARY_NAME)
    if existing is not None:
        return existing
    return CensusgateLibrary(rules or kit_rules.load())


# Register on import, as the kit's SG13_dev library does
library = register()
