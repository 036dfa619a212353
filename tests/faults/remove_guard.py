#!/usr/bin/env python3
"""Deliberate test bug for the layout check's faults: delete the guard ring.

Apply it only to a built copy of a cell, never to the product. It deletes every
tap shape in the top cell of the GDS file, or in the cell named by --cell, and
rewrites the file in place. Every instance of that cell loses its ring.
"""

import argparse
import sys
from pathlib import Path

# the script is run by file name and the package is not installed, so the repository goes on the path
sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from tiara import kit  # noqa: E402
from tiara.checks.layout import LayoutError, read_layout  # noqa: E402


def remove_guard(path, name=None):
    """Delete the tap shapes of the top cell or of a named cell; return the cell name and the count."""
    layout, top = read_layout(path)
    target = top if name is None else layout.cell(name)
    if target is None:
        raise LayoutError(f"no cell {name} in the file")
    shapes = target.shapes(layout.layer(*kit.layers()["tap"]))
    count = shapes.size()
    if count == 0:
        raise LayoutError(f"{'top ' if name is None else ''}cell {target.name} holds no tap shape to delete")
    shapes.clear()
    layout.write(str(path))
    return target.name, count


def main(argv=None):
    parser = argparse.ArgumentParser(description="Delete every tap shape of the top cell or of one cell, in place.")
    parser.add_argument("gds", help="built copy of a cell")
    parser.add_argument("--cell", help="cell under the top whose ring goes (default: the top cell)")
    args = parser.parse_args(argv)
    try:
        cell, count = remove_guard(args.gds, args.cell)
    except (LayoutError, kit.KitError) as error:
        print(f"remove_guard: {args.gds}: {error}", file=sys.stderr)
        return 2
    print(f"remove_guard: deleted {count} tap shapes of {cell} in {args.gds}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
