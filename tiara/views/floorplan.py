"""Instance table of the op-amp layout."""

import argparse
import sys
from pathlib import Path

from tiara.layout import opamp
from tiara.sizing import schematic, sizes
from tiara.sizing.parts import parts
from tiara.sizing.sizes import BLOCKS


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tiara.views.floorplan", description=__doc__)
    parser.add_argument("block", choices=tuple(BLOCKS))
    parser.add_argument("table", help="rst file to write")
    parser.add_argument("--commit", required=True)
    args = parser.parse_args(argv)
    try:
        chosen = sizes.read(schematic.sizes_path(args.block))
        _, plan = opamp.opamp(parts(chosen, args.block), chosen.polarity, args.block)
    except (opamp.LayoutError, sizes.SizesError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    text = opamp.instance_table(plan, args.commit, f"python -m tiara.views.floorplan {args.block}")
    Path(args.table).write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
