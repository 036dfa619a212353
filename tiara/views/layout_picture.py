"""Picture of a built layout with the kit's layer colours."""

import argparse
import sys
from pathlib import Path

import klayout.lay as lay

from tiara import kit

# layers left out, because their fill hides the wiring
HIDDEN = ("lvtn", "npc", "psdm", "nsdm", "rpm", "nwell")


def layer_properties():
    path = kit.tech_dir() / "klayout" / "tech" / f"{kit.tech_dir().parent.name}.lyp"
    if not path.is_file():
        raise FileNotFoundError(f"layer properties missing: {path}")
    return path


def draw(gds, png, width, height):
    """Write a PNG of the whole top cell, flattened to every level."""
    gds, png = Path(gds), Path(png)
    if not gds.is_file():
        raise FileNotFoundError(f"layout missing: {gds}")
    view = lay.LayoutView()
    view.load_layout(str(gds), str(layer_properties()), True)
    view.max_hier()
    hidden = {kit.layers()[name] for name in HIDDEN}
    shown = 0
    for node in view.each_layer():
        if (node.source_layer, node.source_datatype) in hidden:
            node.visible = False
        elif node.visible:
            shown += 1
    if not shown:
        raise ValueError("no layer of the kit's properties is visible")
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), width, height)
    return png


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tiara.views.layout_picture", description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    parser.add_argument("--height", type=int, default=1000)
    args = parser.parse_args(argv)
    try:
        png = draw(args.gds, args.png, args.width, args.height)
    except (FileNotFoundError, ValueError, kit.KitError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"wrote {png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
