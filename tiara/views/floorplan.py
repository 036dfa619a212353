"""Instance table of the op-amp layout."""

import argparse
import sys
from pathlib import Path

from tiara.layout import opamp
from tiara.sizing import schematic, sizes
from tiara.sizing.parts import parts


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tiara.views.floorplan", description=__doc__)
    parser.add_argument("table", help="rst file to write")
    parser.add_argument("--commit", required=True)
    args = parser.parse_args(argv)
    try:
        _, plan = opamp.opamp_nmos(parts(sizes.read(schematic.SIZES)))
    except (opamp.LayoutError, sizes.SizesError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    text = opamp.instance_table(plan, args.commit, "python -m tiara.views.floorplan")
    Path(args.table).write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
