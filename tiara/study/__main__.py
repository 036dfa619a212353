"""Threshold-shift study command."""

import argparse
import sys
from pathlib import Path

from tiara.study import grid, report
from tiara.study.grid import StudyError
from tiara.views.mc import COMMIT, write_page

DUAL = "opamp_pmos"
AT = {"past": grid.PAST, "vcm": grid.VCM}


def at_options(name):
    return " ".join(f"--at {key}={value:g}" for key, value in sorted(AT[name].items()))


def read_block(folder, block):
    """A block's locked-grid run and its run past the grid, at the corners that the locked grid gives."""
    corners = grid.locked_corners(block)
    base = grid.read_run(block, "grid", Path(folder) / block / "grid", corners)
    names = grid.study_corners(base, grid.limits(block))
    past = grid.read_run(block, "past", Path(folder) / block / "past", grid.locked_corners(block, names), grid.PAST)
    return base, past


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tiara.study", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    at = commands.add_parser("at", help="print the --at options of a run of the study")
    at.add_argument("run", choices=tuple(AT))
    corners = commands.add_parser("corners", help="print the corners of a block's worst points, comma separated")
    corners.add_argument("block", choices=report.BLOCKS)
    corners.add_argument("folder", help="signoff sim's --out folder of the block's locked-grid run")
    page = commands.add_parser("report", help="write the study page from make study's runs")
    page.add_argument("folder", help="the study's folder, with BLOCK/grid, BLOCK/past and opamp_pmos/vcm")
    page.add_argument("out", help="reStructuredText page to write")
    page.add_argument("--commit", required=True, help="commit of the project that ran")
    args = parser.parse_args(argv)

    if args.command == "at":
        print(at_options(args.run))
        return 0
    try:
        if args.command == "corners":
            run = grid.read_run(args.block, "grid", args.folder, grid.locked_corners(args.block))
            print(",".join(grid.study_corners(run, grid.limits(args.block))))
            return 0
        if not COMMIT.match(args.commit):
            parser.error(f"--commit {args.commit!r} is not a short or full commit hash")
        grids, pasts = zip(*(read_block(args.folder, block) for block in report.BLOCKS))
        vcm = grid.read_run(DUAL, "vcm", Path(args.folder) / DUAL / "vcm", grid.locked_corners(DUAL), grid.VCM)
        text = report.document(list(grids), list(pasts), vcm, args.commit)
    except StudyError as error:
        print(f"study: {error}", file=sys.stderr)
        return 2
    return 0 if write_page(args.out, text) else 2


if __name__ == "__main__":
    sys.exit(main())
