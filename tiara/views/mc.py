"""Monte Carlo offset table of an op-amp."""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from tiara.results import ResultError, read_spreads, row_netlist
from tiara.sizing import corners as corner_list
from tiara.sizing.corners import CornerError

ROOT = Path(__file__).resolve().parents[2]
ROW = "input_offset"
COMMIT = re.compile(r"^[0-9a-f]{7,40}(-dirty)?$")
DEFAULT_BLOCK = "opamp_nmos"
HEADER = ("Corner", "Samples", "Mean (mV)", "Sigma (mV)", "Mean - 3 sigma (mV)", "Mean + 3 sigma (mV)", "State")


class TableError(ValueError):
    """Offsets or limits that the table cannot be written from."""


@dataclass(frozen=True)
class Limits:
    low: float
    high: float
    unit: str
    samples: int = 0
    corners: tuple = ()


def row_entry(block, row, keys, root=ROOT):
    """A spec row of a block's locked limits file, with a number for each key."""
    try:
        path, data = corner_list.limits_file(block, root)
    except CornerError as error:
        raise TableError(str(error)) from None
    entries = [entry for entry in data.get("spec", []) if entry.get("name") == row]
    if len(entries) != 1:
        raise TableError(f"{path}: {len(entries)} [[spec]] rows named {row}")
    entry = entries[0]
    for key in keys:
        value = entry.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise TableError(f"{path}: row {row} has no number for {key}")
    return path, entry


def entry_bounds(path, entry):
    """The min and max of a spec entry, None where it has none; a value that is not a number fails."""
    bounds = []
    for key in ("min", "max"):
        value = entry.get(key)
        if value is not None and (isinstance(value, bool) or not isinstance(value, (int, float))):
            raise TableError(f"{path}: row {entry.get('name')} has {key} = {value!r}")
        bounds.append(value)
    return bounds


def row_bounds(block, row, root=ROOT):
    """The min and max of a locked spec row, None where the row has none."""
    path, entry = row_entry(block, row, (), root)
    bounds = entry_bounds(path, entry)
    if bounds == [None, None]:
        raise TableError(f"{path}: row {row} has no min or max")
    return tuple(bounds), entry.get("unit", "")


def row_min(block, row, root=ROOT):
    """The min of a spec row in a block's locked limits file."""
    return float(row_entry(block, row, ("min",), root)[1]["min"])


def row_limits(block, row=ROW, root=ROOT):
    """The min and max of a spec row in a block's locked limits file."""
    path, entry = row_entry(block, row, ("min", "max"), root)
    if entry["min"] >= entry["max"]:
        raise TableError(f"{path}: row {row} has min {entry['min']} at or above max {entry['max']}")
    return Limits(float(entry["min"]), float(entry["max"]), entry.get("unit", ""), entry.get("samples", 0),
                  tuple(entry.get("corners", ())))


def spreads_at(path, corners, samples):
    """The row's spread at each corner, in the corners' order; every corner must hold the sample count."""
    try:
        spreads = read_spreads(path, ROW)
    except ResultError as error:
        raise TableError(str(error)) from None
    names = [corner.name for corner in corners]
    missing = [name for name in names if name not in spreads]
    unknown = sorted(set(spreads) - set(names))
    if missing or unknown:
        raise TableError(f"{path}: corners missing {missing}, corners not locked {unknown}")
    short = [f"{name} ({spreads[name].samples})" for name in names if spreads[name].samples != samples]
    if short:
        raise TableError(f"{path}: not {samples} samples at {', '.join(short)}")
    return [spreads[name] for name in names]


def holds(spread, limits):
    return limits.low <= spread.low and spread.high <= limits.high


def worst(spreads, limits):
    """The spread whose mean minus or plus three sigma comes nearest its limit, or passes it furthest."""
    if not spreads:
        raise TableError("no corner to judge")
    return min(spreads, key=lambda item: min(item.low - limits.low, limits.high - item.high))


def rst_table(header, rows):
    """A reStructuredText simple table."""
    widths = [max(len(str(row[index])) for row in [header] + rows) for index in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(value).ljust(width) for value, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(value).ljust(width) for value, width in zip(row, widths)).rstrip() for row in rows]
    lines.append(rule)
    return lines


def make_command(target, block):
    """The make command that rebuilds a block's page, with BLOCK only where it is not the Makefile's default."""
    return f"make {target}" if block == DEFAULT_BLOCK else f"make {target} BLOCK={block}"


def add_run_options(parser, run_help):
    """The --run and --commit options that name the run behind a view."""
    parser.add_argument("--run", required=True, help=run_help)
    parser.add_argument("--commit", required=True, help="commit of the project that ran")


def check_run(parser, args):
    """Refuse a commit that is not a hash and an empty run."""
    if not COMMIT.match(args.commit):
        parser.error(f"--commit {args.commit!r} is not a short or full commit hash")
    if not args.run.strip():
        parser.error("--run is empty")


def write_page(path, text):
    """Write a generated page and print it; False when the file cannot be written."""
    try:
        Path(path).write_text(text)
    except OSError as error:
        print(f"error: {path}: {error.strerror or error}", file=sys.stderr)
        return False
    print(text)
    print(f"wrote {path}")
    return True


def signoff_samples(limits):
    """What the locked row has sign-off run, as a sentence after the row's description."""
    if not limits.samples:
        return ""
    where = f" at {', '.join(limits.corners)}" if limits.corners else " at every corner"
    return f" Sign-off itself runs {limits.samples} samples{where}."


NETLISTS = {"layout": "the extracted layout", "schematic": "the schematic"}


def netlist_of(path):
    """What the offset row was taken on, in words."""
    try:
        kind = row_netlist(path, ROW)
    except ResultError as error:
        raise TableError(str(error)) from None
    if kind not in NETLISTS:
        raise TableError(f"{path}: {ROW} was taken on an unknown netlist {kind!r}")
    return NETLISTS[kind]


def document(block, spreads, limits, samples, command, commit, netlist):
    """The page: how it was made, one row a corner, and the verdict."""
    title = f"Input offset of {block} over {samples} mismatch samples"
    make = make_command("mc", block)
    rows = []
    for item in spreads:
        rows.append((item.corner, str(item.samples), f"{item.mean:+.3f}", f"{item.sigma:.3f}", f"{item.low:+.3f}",
                     f"{item.high:+.3f}", "holds" if holds(item, limits) else "misses"))
    lines = [title, "=" * len(title), "",
             f".. Generated by python -m tiara.views.mc from signoff sim's spec/values.csv; rebuild with {make}.", "",
             f"Made by ``{make}`` at commit {commit}, which ran ``{command}`` on {netlist}. "
             f"input_offset is vout - vin of the unity-gain follower at vcm, one mismatch sample a run, "
             f"and the row holds where the mean minus and plus three sigma lie within {limits.low:g} to "
             f"{limits.high:g} {limits.unit}.{signoff_samples(limits)}", ""]
    lines += rst_table(HEADER, rows)
    misses = [item.corner for item in spreads if not holds(item, limits)]
    least = worst(spreads, limits)
    margin = min(least.low - limits.low, limits.high - least.high)
    lines.append("")
    if misses:
        lines.append(f"The row misses at {', '.join(misses)}.")
    else:
        lines.append(f"Every corner holds {limits.low:g} to {limits.high:g} {limits.unit}.")
    lines.append(f"The least margin is {margin:.3f} {limits.unit}, at {least.corner}.")
    return "\n".join(lines) + "\n", misses


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tiara.views.mc", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    listing = commands.add_parser("corners", help="print the block's locked corners, comma separated")
    listing.add_argument("block")
    table = commands.add_parser("table", help="write the offset table from a signoff sim run")
    table.add_argument("block")
    table.add_argument("values", help="spec/values.csv of signoff sim's offset bench")
    table.add_argument("out", help="reStructuredText page to write")
    table.add_argument("--samples", type=int, required=True, help="samples that every corner must hold")
    add_run_options(table, "the signoff sim command that made the values")
    args = parser.parse_args(argv)

    try:
        corners = corner_list.locked(args.block)
    except CornerError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    if args.command == "corners":
        print(",".join(corner.name for corner in corners))
        return 0

    # check the run's description
    if args.samples < 2:
        parser.error(f"--samples {args.samples} must be 2 or more")
    check_run(parser, args)

    # read limits and offsets
    try:
        limits = row_limits(args.block)
        spreads = spreads_at(args.values, corners, args.samples)
        netlist = netlist_of(args.values)
    except TableError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    # write the page
    text, misses = document(args.block, spreads, limits, args.samples, args.run.strip(), args.commit, netlist)
    if not write_page(args.out, text):
        return 2
    for name in misses:
        print(f"miss: input_offset at {name}")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
