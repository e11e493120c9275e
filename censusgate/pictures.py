# Layout pictures

import argparse
import sys
from pathlib import Path

import klayout.lay as lay

from censusgate import build, rules as kit_rules

PICTURE_HEIGHT = 900


def layer_properties():
    """Return the kit's layer properties file, or stop naming it."""
    path = kit_rules.kit_root() / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    if not path.is_file():
        raise kit_rules.RuleError(f"layer properties {path} do not exist")
    return path


def render(gds, png, properties):
    """Draw one cell's GDS with the kit's colours, its width scaled with its height."""
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(gds))
    view.load_layer_props(str(properties))
    view.max_hier()

    # Size the picture to the cell, then fit the cell in it
    box = view.cellview(0).cell.bbox()
    width = max(200, int(PICTURE_HEIGHT * box.width() / box.height()))
    view.resize(width, PICTURE_HEIGHT)
    view.zoom_fit()
    view.save_image(str(png), width, PICTURE_HEIGHT)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Render each row cell's layout to a PNG")
    parser.add_argument("cells", nargs="*", default=build.CELLS)
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--out", default="doc/pictures")
    args = parser.parse_args(argv)

    try:
        properties = layer_properties()
    except kit_rules.RuleError as error:
        print(f"pictures: {error}", file=sys.stderr)
        return 1
    Path(args.out).mkdir(parents=True, exist_ok=True)

    # Render each cell, stopping at a missing GDS
    for name in args.cells:
        gds = Path(args.gds) / f"{name}.gds"
        if not gds.is_file():
            print(f"pictures: {gds} is missing; run make cells first", file=sys.stderr)
            return 1
        png = Path(args.out) / f"{name}.png"
        render(gds, png, properties)
        print(f"pictures: {png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
