# Rule table

import json
import math
import os
import xml.etree.ElementTree as ElementTree
from pathlib import Path

KIT = "ihp-sg13g2"
GRID_NM = 5

# Rules the generator uses, by the kit's names, with their meaning
NEEDED = {
    "Act_a": "Activ width",
    "Act_b": "Activ space",
    "Act_c": "Activ extension past the gate",
    "Act_d": "Activ area (kept in nm2)",
    "Gat_a": "GatPoly width",
    "Gat_b": "GatPoly space",
    "Gat_c": "GatPoly extension past Activ",
    "Gat_d": "GatPoly space to Activ",
    "Gat_e": "GatPoly area (kept in nm2)",
    "Cnt_a": "Cont size",
    "Cnt_b": "Cont space",
    "Cnt_c": "Activ enclosure of Cont",
    "Cnt_d": "GatPoly enclosure of Cont",
    "Cnt_e": "Cont on GatPoly space to Activ",
    "Cnt_f": "Cont on Activ space to GatPoly",
    "M1_a": "Metal1 width",
    "M1_b": "Metal1 space",
    "M1_c1": "Metal1 endcap enclosure of Cont",
    "M1_d": "Metal1 area (kept in nm2)",
    "M1_e_w": "Metal1 width where the wide-line space starts",
    "Mn_a": "Metal2 width (the kit's Mn rules hold for Metal2 to Metal5)",
    "Mn_b": "Metal2 space",
    "Mn_c": "Metal2 enclosure of Via1",
    "Mn_c1": "Metal2 endcap enclosure of Via1",
    "Mn_d": "Metal2 area (kept in nm2)",
    "Vn_a": "Via2 size (the kit's Vn rules hold for Via2 to Via4)",
    "Vn_b": "Via2 space",
    "Vn_c": "Metal2 and Metal3 enclosure of Via2",
    "Vn_c1": "Metal2 and Metal3 endcap enclosure of Via2",
    "V1_a": "Via1 size",
    "V1_b": "Via1 space",
    "V1_c": "Metal1 enclosure of Via1",
    "V1_c1": "Metal1 endcap enclosure of Via1",
    "NW_a": "NWell width",
    "NW_b": "NWell space",
    "NW_b1": "PWell width between NWell regions of different nets",
    "NW_c": "NWell enclosure of P+Activ",
    "NW_d": "NWell space to N+Activ",
    "NW_e": "NWell enclosure of an NWell tie",
    "NW_f": "NWell space to a substrate tie",
    "pSD_a": "pSD width",
    "pSD_b": "pSD space",
    "pSD_c": "pSD enclosure of P+Activ in NWell",
    "pSD_c1": "pSD enclosure of P+Activ in PWell",
    "pSD_d": "pSD space to N+Activ in PWell",
    "pSD_d1": "pSD space to N+Activ in NWell",
    "pSD_i": "pSD enclosure of a PFET gate",
    "pSD_j": "pSD space to an NFET gate",
    "pSD_k": "pSD area (kept in nm2)",
    "NBL_a": "nBuLay width",
    "NBL_b": "nBuLay space of one net",
    "NBL_c": "PWell width between nBuLay regions of different nets",
    "NBL_e": "nBuLay space to unrelated N+Activ",
    "NBL_f": "nBuLay space to an unrelated substrate tie",
    "nmosi_b": "nBuLay enclosure of Activ in an isolated PWell",
    "nmosi_c": "NWell space to Activ in an isolated PWell",
    "nmosi_d": "NWell-nBuLay ring width around an isolated PWell",
}

# Layers the generator draws, by the kit's layer-properties names
LAYERS = {
    "Activ": "Activ.drawing",
    "GatPoly": "GatPoly.drawing",
    "Cont": "Cont.drawing",
    "Metal1": "Metal1.drawing",
    "Metal1.pin": "Metal1.pin",
    "Metal1.text": "Metal1.text",
    "Via1": "Via1.drawing",
    "Metal2": "Metal2.drawing",
    "Metal2.pin": "Metal2.pin",
    "Metal2.text": "Metal2.text",
    "Via2": "Via2.drawing",
    "Metal3": "Metal3.drawing",
    "Metal3.pin": "Metal3.pin",
    "Metal3.text": "Metal3.text",
    "NWell": "NWell.drawing",
    "nBuLay": "nBuLay.drawing",
    "pSD": "pSD.drawing",
    "nSD": "nSD.drawing",
    "prBoundary": "prBoundary.boundary",
}


# Rules that are areas rather than lengths
AREAS = {"Act_d", "Gat_e", "M1_d", "Mn_d", "pSD_k"}


class RuleError(Exception):
    """A rule file or rule is missing or unusable."""


class KitMissing(RuleError):
    """PDK_ROOT does not lead to the kit; a command reports it in one line."""


def kit_root(kit=KIT, pdk_root=None):
    """Return the kit's folder, or stop when it is not there."""
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    remedy = f"set it to the folder that holds {KIT}"
    if not pdk_root:
        raise KitMissing(f"PDK_ROOT is not set; {remedy}")
    if kit != KIT:
        raise RuleError(f"kit {kit!r} is not supported, only {KIT}")

    # Tell a missing folder from one without the kit
    if not Path(pdk_root).is_dir():
        raise KitMissing(f"PDK_ROOT is {pdk_root}, which does not exist; {remedy}")
    root = Path(pdk_root) / kit
    if not root.is_dir():
        raise KitMissing(f"PDK_ROOT is {pdk_root}, which holds no {kit}; {remedy}")
    return root


def tech_params_path(root):
    return root / "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json"


def deck_defaults_path(root):
    return root / "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"


def layer_properties_path(root):
    return root / "libs.tech/klayout/tech/sg13g2.lyp"


def read_json(path, key):
    """Read one table of a kit JSON file."""
    if not path.is_file():
        raise RuleError(f"rule file {path} does not exist")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise RuleError(f"rule file {path} is not valid JSON: {error}") from None
    table = data.get(key) if isinstance(data, dict) else None
    if not isinstance(table, dict):
        raise RuleError(f"rule file {path} has no table {key!r}")
    return table


def to_grid_nm(name, value):
    """Convert a rule in um to whole nm, rounded up to the grid."""
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise RuleError(f"rule {name} is {value!r}, not a number")
    if not math.isfinite(value) or value <= 0:
        raise RuleError(f"rule {name} is {value!r}, not a positive number")

    # Convert an area in um2 to whole nm2
    if name in AREAS:
        return int(math.ceil(round(value * 1e6, 3)))

    # Round away float noise before rounding up, so 0.21 stays 210 nm
    nanometres = round(value * 1000.0, 6)
    return int(math.ceil(nanometres / GRID_NM) * GRID_NM)


def half(value):
    """Return half a length, rounded up to the grid."""
    return int(math.ceil(value / 2 / GRID_NM) * GRID_NM)


def half_down(value):
    """Return half a length, rounded down to the grid."""
    return int(math.floor(value / 2 / GRID_NM) * GRID_NM)


def span(centre, size):
    """Return the edges of a shape of exact size about a centre on the grid."""
    low = centre - half_down(size)
    return low, low + size


def on_grid(value):
    return value % GRID_NM == 0


class Rules:
    """The kit's rules in nm on the 5 nm grid, and its layers."""

    def __init__(self, values, layers, source):
        self.values = values
        self.layers = layers
        self.source = source

    def __getattr__(self, name):
        try:
            return self.__dict__["values"][name]
        except KeyError:
            raise AttributeError(name) from None

    def __getitem__(self, name):
        return self.values[name]

    def replace(self, **changes):
        """Return a copy with some rules changed, for studies and tests."""
        values = dict(self.values)
        for name, value in changes.items():
            if name not in values:
                raise RuleError(f"rule {name} is not in the table")
            values[name] = value
        return Rules(values, self.layers, self.source)


def read_layers(root):
    """Read layer numbers by name from the kit's layer properties."""
    path = layer_properties_path(root)
    if not path.is_file():
        raise RuleError(f"layer file {path} does not exist")
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as error:
        raise RuleError(f"layer file {path} is not valid XML: {error}") from None

    # Collect name to layer/datatype
    found = {}
    for entry in tree.getroot().iter("properties"):
        name = entry.findtext("name")
        source = entry.findtext("source") or ""
        if not name or "/" not in source:
            continue
        number, datatype = source.split("@")[0].split("/")
        found[name.strip()] = (int(number), int(datatype))

    # Keep the ones the generator draws
    layers = {}
    for key, name in LAYERS.items():
        if name not in found:
            raise RuleError(f"layer {name} is missing from {path}")
        layers[key] = found[name]
    return layers


def load(kit=KIT, pdk_root=None):
    """Read the rule table from the kit, or stop naming what is wrong."""
    root = kit_root(kit, pdk_root)
    params = read_json(tech_params_path(root), "techParams")
    defaults = read_json(deck_defaults_path(root), "drc_rules")

    # Take techParams first, the deck's defaults for the rest
    values = {}
    for name in NEEDED:
        if name in params:
            values[name] = to_grid_nm(name, params[name])
        elif name in defaults:
            values[name] = to_grid_nm(name, defaults[name])
        else:
            raise RuleError(f"rule {name} ({NEEDED[name]}) is in neither "
                            f"{tech_params_path(root)} nor {deck_defaults_path(root)}")

    # Check the grid itself
    grid = to_grid_nm("grid", defaults.get("grid", params.get("grid")))
    if grid != GRID_NM:
        raise RuleError(f"the kit's grid is {grid} nm, the generator draws on {GRID_NM} nm")

    return Rules(values, read_layers(root), str(root))
