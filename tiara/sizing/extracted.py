"""Parasitic budget against the extracted op-amp."""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from tiara.sizing import budget as budget_module
from tiara.sizing.budget import COUPLING, NETS, PLATES, ROUTING, BudgetError

RESISTOR = "res_high_po"


class ExtractedError(ValueError):
    """An extracted netlist that cannot be read or folded onto the op-amp's nets."""


def base_net(name):
    return name.split("__")[0]


def named(net):
    """The op-amp's net of a name, whatever its case, or None for an inner net."""
    upper = net.upper()
    return upper if upper in NETS else None


def read_netlist(path):
    """Capacitance between the op-amp's nets in an extracted netlist, in F, keyed by sorted net pair.

    A resistor string's inner nets are shared equally between the named nets at its ends.
    """
    path = Path(path)
    if not path.is_file():
        raise ExtractedError(f"extracted netlist missing: {path}")
    pieces, links, header = {}, {}, None
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        first = words[0].lower()
        if first == ".subckt":
            header = words[2:]
            continue
        if first.startswith("x") and any(RESISTOR in word for word in words):
            a, b = base_net(words[1]), base_net(words[2])
            links.setdefault(a, set()).add(b)
            links.setdefault(b, set()).add(a)
            continue
        if not first.startswith("c"):
            continue
        if len(words) != 4:
            raise ExtractedError(f"{path}:{number}: cannot read capacitor line {line.strip()!r}")
        try:
            value = float(words[3])
        except ValueError:
            raise ExtractedError(f"{path}:{number}: garbled capacitance {words[3]!r}") from None
        if not math.isfinite(value) or value < 0:
            raise ExtractedError(f"{path}:{number}: capacitance {words[3]} is not a value of zero or more")
        key = (base_net(words[1]), base_net(words[2]))
        pieces[key] = pieces.get(key, 0.0) + value
    if header is None:
        raise ExtractedError(f"{path}: no .subckt line")
    if not pieces:
        raise ExtractedError(f"{path}: no capacitance extracted")
    return fold(pieces, links, path)


def ends_of(net, links):
    """The named nets that a chain of resistors joins an inner net to."""
    seen, stack, ends = {net}, [net], set()
    while stack:
        for other in links.get(stack.pop(), ()):
            if named(other):
                ends.add(named(other))
            elif other not in seen:
                seen.add(other)
                stack.append(other)
    return sorted(ends)


def fold(pieces, links, where):
    found = {}
    for (a, b), value in pieces.items():
        sides = []
        for net in (a, b):
            if named(net):
                sides.append([named(net)])
                continue
            ends = ends_of(net, links)
            if not ends:
                raise ExtractedError(f"{where}: net {net} is neither the op-amp's nor inside a resistor string")
            sides.append(ends)
        for first in sides[0]:
            for second in sides[1]:
                if first != second:
                    key = tuple(sorted((first, second)))
                    found[key] = found.get(key, 0.0) + value / (len(sides[0]) * len(sides[1]))
    return found


@dataclass
class Row:
    """One budget line against the extracted layout, in F."""

    name: str
    primitives: float
    allowance: float
    extracted: float

    @property
    def budget(self):
        return self.primitives + self.allowance

    @property
    def routing(self):
        return self.extracted - self.primitives

    @property
    def over(self):
        return self.extracted > self.budget


def compare(budget, extracted):
    """Each budgeted net and coupling against the extraction; CZ to OUT holds the MiM plate term on both sides."""
    rows = []
    for net in ROUTING:
        total = sum(value for pair, value in extracted.items() if net in pair)
        rows.append(Row(net, budget.primitives(net), budget.routing[net], total))
    for pair, allowance in COUPLING.items():
        key = tuple(sorted(pair))
        primitives = budget.terms.get(key, 0.0) + (budget.plate if set(pair) == set(PLATES) else 0.0)
        rows.append(Row(" to ".join(pair), primitives, allowance, extracted.get(key, 0.0)))
    return rows


def render(rows, title):
    lines = [title, "",
             f"{'net':<12} {'primitives':>10} {'allowance':>9} {'budget':>8} {'extracted':>9} {'routing':>8}  verdict",
             f"{'':<12} {'(fF)':>10} {'(fF)':>9} {'(fF)':>8} {'(fF)':>9} {'(fF)':>8}"]
    for row in rows:
        verdict = f"over by {(row.extracted - row.budget) * 1e15:.1f} fF" if row.over else "within"
        lines.append(f"{row.name:<12} {row.primitives * 1e15:>10.1f} {row.allowance * 1e15:>9.1f} "
                     f"{row.budget * 1e15:>8.1f} {row.extracted * 1e15:>9.1f} {row.routing * 1e15:>8.1f}  {verdict}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tiara.sizing.extracted", description=__doc__)
    parser.add_argument("block", choices=("opamp_nmos",))
    parser.add_argument("--parts", default="build/parts/{block}", help="folder of python -m tiara.sizing.parts")
    parser.add_argument("--netlist", default="build/extracted/{block}.spice", help="extracted netlist of the block")
    parser.add_argument("--write", help="text file for the table, stamped with --commit")
    parser.add_argument("--commit", help="commit that the table was made at")
    args = parser.parse_args(argv)
    if args.write and not args.commit:
        parser.error("--write needs --commit")
    netlist = Path(args.netlist.format(block=args.block))
    try:
        budget = budget_module.load(args.parts.format(block=args.block))
        rows = compare(budget, read_netlist(netlist))
    except (BudgetError, ExtractedError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    table = render(rows, f"Parasitic budget of {args.block} against {netlist}")
    print(table, end="")
    if args.write:
        Path(args.write).write_text(f"Generated by make budget at commit {args.commit}.\n\n{table}")
    over = [row.name for row in rows if row.over]
    if over:
        print(f"over budget: {', '.join(over)}")
        return 1
    print("every net within its budget")
    return 0


if __name__ == "__main__":
    sys.exit(main())
