import os
import sys
from pathlib import Path

import klayout.lay as lay

from .structure import Parser

# layers that hide the devices under a flat wash of colour
HIDDEN = {(235, 4), (75, 20), (81, 4)}


def layer_properties():
    """the kit's KLayout layer colours, from PDK_ROOT"""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ValueError("PDK_ROOT is not set, so the kit's layer colours cannot be found")
    path = Path(root) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
    if not path.is_file():
        raise ValueError(f"no layer properties file at {path}")
    return path


def render(gds, png, width=1600, height=1200):
    """Draw the top cell of gds, every level of the hierarchy, with the kit's colours into png."""
    gds, png = Path(gds), Path(png)
    if not gds.is_file():
        raise ValueError(f"{gds}: no such file")
    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.load_layer_props(str(layer_properties()))
    for layer in view.each_layer():
        if (layer.source_layer, layer.source_datatype) in HIDDEN:
            layer.visible = False
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), width, height)
    return png


def main(argv=None):
    parser = Parser(prog="python -m oshmirror.picture", description="Render a GDS file to PNG with the kit's colours.")
    parser.add_argument("gds", metavar="GDS")
    parser.add_argument("png", metavar="PNG")
    parser.add_argument("--width", type=int, default=1600)
    parser.add_argument("--height", type=int, default=1200)
    arguments = parser.parse_args(argv)
    try:
        print(render(arguments.gds, arguments.png, arguments.width, arguments.height))
    except ValueError as error:
        print(f"python -m oshmirror.picture: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
