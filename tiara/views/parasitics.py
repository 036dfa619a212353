"""Extracted change split by kind of parasitic."""

import argparse
import re
import sys
from pathlib import Path

from tiara.netlist.extracted import ExtractedError
from tiara.results import ResultError, has_row, read_row_values
from tiara.sizing.budget import COUPLING
from tiara.sizing.extracted import read_netlist
from tiara.views.compare import ROOT, CompareError, Pair, figures, signed_percent, spec_rows
from tiara.views.mc import add_run_options, check_run, make_command, rst_table, write_page

# netlists of the study, with the slot of the configuration that each one takes
VARIANTS = {
    "couplings": "schematic",
    "no_capacitors": "schematic",
    "no_junctions": "extracted",
}
SLOT_LINES = {
    "schematic": 'schematic = "cells/{cell}.spice"',
    "extracted": 'extracted = "build/extracted/{cell}.spice"',
}
# run folders of the table, with the netlist column that each run writes
RUNS = (
    ("schematic", "schematic", "Schematic"),
    ("couplings", "schematic", "Schematic with the two couplings"),
    ("no_capacitors", "schematic", "Extracted, no capacitors"),
    ("no_junctions", "layout", "Extracted, no junctions"),
    ("extracted", "layout", "Extracted layout"),
)
BENCHES = ("ac", "tran")
JUNCTION_KEYS = ("ad", "as", "pd", "ps")
FET = re.compile(r"sky130_fd_pr__[np]fet_")


class StudyError(ValueError):
    """A netlist, configuration or run that the study cannot be made from."""


def cards(text, where):
    """The netlist's lines; a continuation line is refused, since the rewrites read one card a line."""
    lines = text.splitlines()
    for number, line in enumerate(lines, 1):
        if line.startswith("+"):
            raise StudyError(f"{where}:{number}: continuation lines are not read")
    return lines


def without_junctions(text, where="netlist"):
    """The netlist with the drain and source area and perimeter of every fet set to zero."""
    lines, count = [], 0
    for number, line in enumerate(cards(text, where), 1):
        words = line.split()
        if words and words[0][0] in "Xx" and any(FET.match(word) for word in words):
            for key in JUNCTION_KEYS:
                pattern = re.compile(rf"(?<=\s){key}=\S+", re.IGNORECASE)
                if len(pattern.findall(line)) != 1:
                    raise StudyError(f"{where}:{number}: a fet without one {key}= value")
                line = pattern.sub(f"{key}=0", line)
            count += 1
        lines.append(line)
    if not count:
        raise StudyError(f"{where}: no fet")
    return "\n".join(lines) + "\n", count


def without_capacitors(text, where="netlist"):
    """The netlist with every capacitor card dropped."""
    lines = cards(text, where)
    kept = [line for line in lines if not line[:1] in "Cc"]
    dropped = len(lines) - len(kept)
    if not dropped:
        raise StudyError(f"{where}: no capacitor")
    return "\n".join(kept) + "\n", dropped


def with_couplings(text, couplings, where="schematic"):
    """The schematic with one capacitor for each coupling, in F, before its last .ends."""
    lines = cards(text, where)
    ends = [index for index, line in enumerate(lines) if line.strip().lower().startswith(".ends")]
    if not ends:
        raise StudyError(f"{where}: no .ends")
    nets = {word for line in lines if line[:1] in "XxMmRrCc" for word in line.split()[1:]}
    added = []
    for (first, second), farads in sorted(couplings.items()):
        missing = [net for net in (first, second) if net not in nets]
        if missing:
            raise StudyError(f"{where}: no net {', '.join(missing)}")
        if not farads > 0:
            raise StudyError(f"coupling {first} to {second} is {farads} F, not above zero")
        added.append(f"Ccouple_{first}_{second} {first} {second} {farads:.6g}")
    lines[ends[-1]:ends[-1]] = added
    return "\n".join(lines) + "\n", added


def extracted_couplings(path):
    """The budgeted couplings of the extracted netlist, in F."""
    try:
        between = read_netlist(path)
    except (ExtractedError, OSError) as error:
        raise StudyError(str(error)) from None
    found = {}
    for pair in COUPLING:
        key = tuple(sorted(pair))
        if key not in between:
            raise StudyError(f"{path}: no capacitance between {key[0]} and {key[1]}")
        found[key] = between[key]
    return found


def config_for(text, slot, netlist):
    """The configuration with one slot's netlist replaced."""
    line = SLOT_LINES[slot]
    if text.count(line) != 1:
        raise StudyError(f"the configuration has no line {line}")
    return text.replace(line, f'{slot} = "{netlist}"')


def shown(path):
    """A path as the project names it."""
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def write_netlists(config, schematic, extracted, out):
    """Each variant's netlist and configuration in out."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        schematic_text = Path(schematic).read_text()
        extracted_text = Path(extracted).read_text()
        config_text = Path(config).read_text()
    except OSError as error:
        raise StudyError(f"{error.filename}: {error.strerror}") from None
    header = f"* Generated by python -m tiara.views.parasitics netlists: {{}}\n"
    coupled, added = with_couplings(schematic_text, extracted_couplings(extracted), str(schematic))
    plain, dropped = without_capacitors(extracted_text, str(extracted))
    bare, fets = without_junctions(extracted_text, str(extracted))
    texts = {
        "couplings": header.format(f"{shown(schematic)} with {', '.join(added)}") + coupled,
        "no_capacitors": header.format(f"{shown(extracted)} with its {dropped} capacitors dropped") + plain,
        "no_junctions": header.format(f"{shown(extracted)} with ad, as, pd and ps of its {fets} fets at 0") + bare,
    }
    for name, slot in VARIANTS.items():
        netlist = out / f"{name}.spice"
        netlist.write_text(texts[name])
        (out / f"{name}.toml").write_text(config_for(config_text, slot, netlist.resolve()))
        print(f"wrote {netlist} and {name}.toml ({slot})")
    return texts


def not_run_pairs(items):
    """The (run, bench) pairs that a table is told were not run; only a netlist between the ends may lack one."""
    pairs = set()
    variants = [name for name, _, _ in RUNS[1:-1]]
    for item in items:
        name, _, bench = item.partition(":")
        if name not in variants or bench not in BENCHES:
            raise StudyError(f"--not-run {item!r} is not RUN:BENCH with RUN in {variants} and BENCH in {list(BENCHES)}")
        pairs.add((name, bench))
    return pairs


def read_runs(block, folder, config, not_run=frozenset()):
    """Each compared row's figure at each corner in every run of the study.

    A row of a (run, bench) pair in not_run is left out of that run, and must not be in it.
    """
    rows = [row for row in spec_rows(config, block)
            if not row.spread and not row.layout_only and row.bench in BENCHES]
    if not rows:
        raise StudyError(f"{config}: no row of the {' or '.join(BENCHES)} testbench")
    runs = {}
    for name, netlist, _ in RUNS:
        path = Path(folder) / name / "spec" / "values.csv"
        found = {}
        for row in rows:
            if (name, row.bench) in not_run:
                try:
                    present = has_row(path, row.name)
                except ResultError as error:
                    raise StudyError(str(error)) from None
                if present:
                    raise StudyError(f"{path}: row {row.name} is there, but its {row.bench} bench was said not to "
                                     f"run on {name}")
                continue
            try:
                found[row.name] = figures(read_row_values(path, row.name, netlist), row, path)
            except (ResultError, CompareError) as error:
                raise StudyError(str(error)) from None
        runs[name] = found
    return rows, runs


def change_span(pairs):
    """The least and greatest change in percent over the pairs, as 'low to high'."""
    if not pairs:
        raise StudyError("no figure to compare")
    changes = [pair.percent for pair in pairs]
    low, high = min(changes), max(changes)
    return signed_percent(low) if low == high else f"{signed_percent(low)} to {signed_percent(high)}"


def document(block, rows, runs, run, commit):
    """The study's table: each row's change against the schematic, least to greatest over the corners."""
    make = make_command("parasitics", block)
    lines = [".. Generated by python -m tiara.views.parasitics from five spec/values.csv files; "
             f"rebuild with {make}.", "",
             f"Made by ``{make}`` at commit {commit}, which runs ``{run}`` on each netlist. Each cell "
             f"is the change against the schematic in percent, least to greatest over the corners of the row.",
             ""]
    header = ("Row",) + tuple(title for name, _, title in RUNS[1:])
    table = []
    for row in rows:
        base = runs["schematic"][row.name]
        cells = [row.name]
        for name, _, _ in RUNS[1:]:
            other = runs[name].get(row.name)
            cells.append("not run" if other is None else
                         change_span([Pair(where, base[where], other[where]) for where in base]))
        table.append(tuple(cells))
    lines += rst_table(header, table)
    skipped = [(title, bench) for name, _, title in RUNS for bench in BENCHES
               if any(row.bench == bench and row.name not in runs[name] for row in rows)]
    if skipped:
        lines += [""] + [f"Not run: the {bench} testbench on the netlist {title}, whose cells read not run."
                         for title, bench in skipped]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tiara.views.parasitics", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    netlists = commands.add_parser("netlists", help="write the study's netlists and configurations")
    netlists.add_argument("block")
    netlists.add_argument("extracted", help="the extracted netlist with its supplies joined")
    netlists.add_argument("out", help="folder for the netlists and configurations")
    table = commands.add_parser("table", help="write the study's table from its runs")
    table.add_argument("block")
    table.add_argument("runs", help="folder holding one signoff sim run folder a netlist")
    table.add_argument("out", help="reStructuredText fragment to write")
    table.add_argument("--not-run", action="append", default=[], metavar="RUN:BENCH",
                       help="a testbench that was not run on one of the netlists between the ends")
    add_run_options(table, "the signoff sim command run on each netlist")
    args = parser.parse_args(argv)
    config = ROOT / "signoff" / f"{args.block}.toml"

    try:
        if args.command == "netlists":
            write_netlists(config, ROOT / "cells" / f"{args.block}.spice", args.extracted, args.out)
            return 0
        check_run(table, args)
        rows, runs = read_runs(args.block, args.runs, config, not_run_pairs(args.not_run))
        text = document(args.block, rows, runs, args.run.strip(), args.commit)
    except (StudyError, CompareError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return 0 if write_page(args.out, text) else 2


if __name__ == "__main__":
    sys.exit(main())
