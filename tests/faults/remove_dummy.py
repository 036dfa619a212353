#!/usr/bin/env python3
"""Deliberate test bug for the layout check's faults: delete one end dummy.

Apply it only to a built copy of a cell, never to the product. It deletes the
poly shape of the leftmost gate (or the rightmost, with --end right) of the
lowest row in the top cell, or in the cell named by --cell, and rewrites the
GDS file in place.
"""

import argparse
import sys
from pathlib import Path

import klayout.db as db

# the script is run by file name and the package is not installed, so the repository goes on the path
sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from tiara import kit  # noqa: E402
from tiara.checks.layout import LayoutError, read_layout  # noqa: E402


def end_gate(gates, end):
    """The gate polygon at one end of the lowest row."""
    polygons = list(gates.each())
    lowest = min((polygon.bbox().bottom, polygon.bbox().top) for polygon in polygons)
    row = [polygon for polygon in polygons if (polygon.bbox().bottom, polygon.bbox().top) == lowest]
    if end == "left":
        return min(row, key=lambda polygon: polygon.bbox().left)
    return max(row, key=lambda polygon: polygon.bbox().right)


def remove_dummy(path, end, name=None):
    """Delete the poly of the end gate; return the cell name and the gate's box in um."""
    layout, top = read_layout(path)
    if name is not None:
        top = layout.cell(name)
        if top is None:
            raise LayoutError(f"no cell {name} in the file")
    layers = kit.layers()
    poly = layout.layer(*layers["poly"])
    diff = layout.layer(*layers["diff"])
    gates = (db.Region(top.begin_shapes_rec(poly)) & db.Region(top.begin_shapes_rec(diff))).merged()
    if gates.is_empty():
        raise LayoutError(f"cell {top.name} holds no gate to delete")

    # find the top cell's poly shapes over the end gate
    target = db.Region(end_gate(gates, end))
    others = gates - target
    found = []
    for shape in top.shapes(poly).each():
        if shape.is_text() or (db.Region(shape.polygon) & target).is_empty():
            continue
        if not (db.Region(shape.polygon) & others).is_empty():
            raise LayoutError(f"the poly shape of the {end} end gate also forms other gates, so it cannot be deleted alone")
        found.append(shape)
    if not found:
        raise LayoutError(f"the poly of the {end} end gate is not drawn in cell {top.name}")

    for shape in found:
        top.shapes(poly).erase(shape)
    layout.write(str(path))
    return top.name, target.bbox().to_dtype(layout.dbu)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Delete the poly of an end gate of the lowest row, in place.")
    parser.add_argument("gds", help="built copy of a cell")
    parser.add_argument("--end", choices=("left", "right"), default="left", help="which end of the row (default: left)")
    parser.add_argument("--cell", help="cell under the top whose row loses its dummy (default: the top cell)")
    args = parser.parse_args(argv)
    try:
        cell, box = remove_dummy(args.gds, args.end, args.cell)
    except (LayoutError, kit.KitError) as error:
        print(f"remove_dummy: {args.gds}: {error}", file=sys.stderr)
        return 2
    print(f"remove_dummy: deleted the poly of the {args.end} end gate of {cell} at {box} um in {args.gds}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
