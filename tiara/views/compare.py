"""Schematic against extracted layout, every row at every corner."""

import argparse
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from tiara.results import ResultError, SPREAD_WHERE, read_row_values
from tiara.sizing import corners as corner_list
from tiara.sizing.corners import CornerError
from tiara.views.mc import TableError, add_run_options, check_run, entry_bounds, make_command, rst_table, write_page

ROOT = Path(__file__).resolve().parents[2]

# a row moved when its extracted figure differs from the schematic's by more than this
MOVED_PERCENT = 2.0
SPREAD_ENDS = ("mean - 3 sigma", "mean + 3 sigma")
SUMMARY_HEADER = ("Row", "Limit", "Schematic", "Extracted layout", "Largest change", "At")
DETAIL_HEADER = ("Corner", "Schematic", "Extracted", "Difference", "Change (%)", "Moved")


class CompareError(ValueError):
    """Runs or a configuration that the comparison cannot be made from."""


@dataclass(frozen=True)
class Row:
    name: str
    unit: str
    low: float | None
    high: float | None
    stretch: bool
    corners: tuple
    spread: bool
    layout_only: bool
    bench: str = ""

    @property
    def limit(self):
        unit = f" {self.unit}" if self.unit else ""
        if self.low is not None and self.high is not None:
            return f"{self.low:g} to {self.high:g}{unit}"
        if self.low is not None:
            return f"at least {self.low:g}{unit}"
        if self.high is not None:
            return f"at most {self.high:g}{unit}"
        return "none"


@dataclass(frozen=True)
class Pair:
    where: str
    schematic: float
    extracted: float

    @property
    def difference(self):
        return self.extracted - self.schematic

    @property
    def percent(self):
        """The change against the schematic's figure, in percent; infinite from a zero figure."""
        if self.schematic == 0:
            return 0.0 if self.extracted == 0 else math.inf
        return 100 * self.difference / abs(self.schematic)

    @property
    def moved(self):
        return abs(self.percent) > MOVED_PERCENT


def read_config(path, block, root=ROOT):
    """The spec rows of the block's locked limits file, which the configuration must include, then its own."""
    path = Path(path)
    if not path.is_file():
        raise CompareError(f"configuration missing: {path}")
    try:
        data = tomllib.loads(path.read_text())
        limits, locked = corner_list.limits_file(block, root)
    except tomllib.TOMLDecodeError as error:
        raise CompareError(f"{path}: {error}") from None
    except CornerError as error:
        raise CompareError(str(error)) from None
    include = data.get("include")
    if not isinstance(include, str) or Path(root) / include != limits:
        raise CompareError(f"{path} includes {include!r}, not {limits.relative_to(root)}")
    entries = locked.get("spec", []) + data.get("spec", [])
    if not entries:
        raise CompareError(f"{path}: no [[spec]] row")
    return entries


def spec_rows(config, block, root=ROOT):
    """Every spec row of a block's configuration, with its corners."""
    try:
        names = tuple(corner.name for corner in corner_list.locked(block, root))
    except CornerError as error:
        raise CompareError(str(error)) from None
    rows = []
    for entry in read_config(config, block, root):
        name = entry.get("name")
        figure = entry.get("figure", "")
        if not name or not figure:
            raise CompareError(f"{config}: a [[spec]] row lacks its name or figure")
        try:
            bounds = entry_bounds(config, entry)
        except TableError as error:
            raise CompareError(str(error)) from None
        unknown = sorted(set(entry.get("corners", ())) - set(names))
        if unknown:
            raise CompareError(f"{config}: row {name} names corners that are not locked: {unknown}")
        rows.append(Row(name, entry.get("unit", ""), bounds[0], bounds[1], bool(entry.get("stretch")),
                        tuple(entry.get("corners", names)), "samples" in entry, figure.endswith(".area_um2"),
                        figure.split(".")[0]))
    return rows


def spread_key(where):
    """The corner of a mismatch row's 'CORNER, 3sigma of N samples' entry."""
    match = SPREAD_WHERE.match(where)
    if not match:
        raise CompareError(f"{where!r} is not 'CORNER, 3sigma of N samples'")
    return match.group(1)


def figures(values, row, path):
    """A row's figures at each corner, or at each end of the spread for a mismatch row."""
    if not row.spread:
        missing = [name for name in row.corners if name not in values]
        unknown = sorted(set(values) - set(row.corners))
        if missing or unknown:
            raise CompareError(f"{path}: row {row.name} has no figure at {missing}, and one at corners "
                               f"it does not hold {unknown}")
        doubled = [name for name in row.corners if len(values[name]) != 1]
        if doubled:
            raise CompareError(f"{path}: row {row.name} has more than one figure at {doubled}")
        return {name: values[name][0] for name in row.corners}
    found = {}
    for where, items in values.items():
        corner = spread_key(where)
        if corner not in row.corners:
            raise CompareError(f"{path}: row {row.name} has a spread at {corner}, which it does not hold")
        if len(items) != 2:
            raise CompareError(f"{path}: row {row.name} holds {len(items)} values at {corner}, not 2")
        low, high = sorted(items)
        found[f"{corner}, {SPREAD_ENDS[0]}"] = low
        found[f"{corner}, {SPREAD_ENDS[1]}"] = high
    missing = [name for name in row.corners if f"{name}, {SPREAD_ENDS[0]}" not in found]
    if missing:
        raise CompareError(f"{path}: row {row.name} has no spread at {missing}")
    return found


def read_run(path, netlist, rows):
    """Each simulated row's figures in one run's spec/values.csv, all of them from the named netlist."""
    found = {}
    for row in rows:
        if row.layout_only:
            continue
        try:
            values = read_row_values(path, row.name, netlist)
        except ResultError as error:
            raise CompareError(str(error)) from None
        found[row.name] = figures(values, row, path)
    return found


def pairs_of(row, schematic, extracted):
    """Schematic and extracted figure of a row at each place, in the schematic's order."""
    if set(schematic) != set(extracted):
        raise CompareError(f"row {row.name}: the runs hold it at different places")
    return [Pair(where, schematic[where], extracted[where]) for where in schematic]


def largest_change(pairs):
    """The pair with the largest change in percent either way; the first of equal ones."""
    if not pairs:
        raise CompareError("no figure to compare")
    return max(pairs, key=lambda pair: abs(pair.percent))


def number(value):
    return f"{value:.5g}"


def span(values):
    low, high = min(values), max(values)
    return number(low) if low == high else f"{number(low)} to {number(high)}"


def signed_percent(value):
    return "inf" if math.isinf(value) else f"{value:+.2f}"


def compare(rows, schematic, extracted):
    """The pairs of every simulated row, and the drawn rows that signoff sim does not make."""
    compared, drawn = [], []
    for row in rows:
        if row.layout_only:
            drawn.append(row)
            continue
        compared.append((row, pairs_of(row, schematic[row.name], extracted[row.name])))
    return compared, drawn


def document(block, compared, drawn, schematic_run, extracted_run, commit):
    """The section's body: the runs, one summary line a row, then every corner of each row under its heading."""
    make = make_command("compare", block)
    lines = [f".. Generated by python -m tiara.views.compare from two spec/values.csv files; rebuild with {make}.",
             "",
             f"The tables of {block} were made by ``{make}`` at commit {commit}. The schematic's figures are "
             f"from ``{schematic_run}``, and the extracted layout's from ``{extracted_run}``. The change is the "
             f"extracted figure less the schematic's, in percent of the schematic's, and a row moved where it "
             f"changed by more than {MOVED_PERCENT:g} percent at any corner.", ""]
    summary = []
    for row, pairs in compared:
        worst = largest_change(pairs)
        summary.append((row.name + (" (stretch)" if row.stretch else ""), row.limit,
                        span([pair.schematic for pair in pairs]), span([pair.extracted for pair in pairs]),
                        f"{signed_percent(worst.percent)} %", worst.where))
    lines += rst_table(SUMMARY_HEADER, summary)
    if drawn:
        names = ", ".join(row.name for row in drawn)
        lines += ["", f"Not compared: {names}, a figure of the drawn layout that signoff sim does not make; "
                  f"the whole signoff run judges it."]
    moved = [row.name for row, pairs in compared if any(pair.moved for pair in pairs)]
    lines.append("")
    if moved:
        lines.append(f"Rows that moved by more than {MOVED_PERCENT:g} percent: {', '.join(moved)}.")
    else:
        lines.append(f"No row moved by more than {MOVED_PERCENT:g} percent.")
    for row, pairs in compared:
        heading = f"{row.name} ({row.unit})" if row.unit else row.name
        lines += ["", heading, "~" * len(heading), ""]
        lines += rst_table(DETAIL_HEADER, [(pair.where, number(pair.schematic), number(pair.extracted),
                                            f"{pair.difference:+.4g}", signed_percent(pair.percent),
                                            "yes" if pair.moved else "") for pair in pairs])
    return "\n".join(lines) + "\n", moved


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tiara.views.compare", description=__doc__)
    parser.add_argument("block")
    parser.add_argument("schematic", help="spec/values.csv of signoff sim --schematic")
    parser.add_argument("extracted", help="spec/values.csv of signoff sim on the extracted layout")
    parser.add_argument("out", help="reStructuredText page to write")
    parser.add_argument("--config", help="configuration whose rows are compared (signoff/BLOCK.toml)")
    parser.add_argument("--schematic-run", required=True, help="the signoff sim command that made the schematic's")
    add_run_options(parser, "the signoff sim command that made the extracted layout's")
    args = parser.parse_args(argv)
    check_run(parser, args)
    if not args.schematic_run.strip():
        parser.error("--schematic-run is empty")

    # read both runs
    config = Path(args.config) if args.config else ROOT / "signoff" / f"{args.block}.toml"
    try:
        rows = spec_rows(config, args.block)
        schematic = read_run(args.schematic, "schematic", rows)
        extracted = read_run(args.extracted, "layout", rows)
        compared, drawn = compare(rows, schematic, extracted)
    except CompareError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    # write the page
    text, moved = document(args.block, compared, drawn, args.schematic_run.strip(), args.run.strip(), args.commit)
    if not write_page(args.out, text):
        return 2
    for name in moved:
        print(f"moved: {name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
