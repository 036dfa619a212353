"""Capacitance and resistor strings of an extracted netlist."""

import math
from dataclasses import dataclass
from pathlib import Path

RESISTOR = "res_high_po"


class ExtractedError(ValueError):
    """An extracted netlist that cannot be read."""


def base_net(name):
    """The net of an rc-extracted piece: the part of its name before '__'."""
    return name.split("__")[0]


@dataclass
class Extracted:
    """What a Magic netlist holds between its nets: capacitance in F and the resistor devices' joins."""

    ports: list
    pieces: dict    # (net, net) as listed, by base name -> F
    links: dict     # base net -> base nets that a resistor device joins it to


def read(path):
    """Read the capacitors and resistor devices of an extracted netlist."""
    path = Path(path)
    if not path.is_file():
        raise ExtractedError(f"extracted netlist missing: {path}")
    ports, pieces, links = None, {}, {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        first = words[0].lower()
        if first == ".subckt":
            ports = words[2:]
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
    if ports is None:
        raise ExtractedError(f"{path}: no .subckt line")
    if not pieces:
        raise ExtractedError(f"{path}: no capacitance extracted")
    return Extracted(ports, pieces, links)


def ends_of(net, links, named):
    """The named nets that a chain of resistor devices joins an inner net to; named(net) gives a name or None."""
    seen, stack, ends = {net}, [net], set()
    while stack:
        for other in links.get(stack.pop(), ()):
            if named(other):
                ends.add(named(other))
            elif other not in seen:
                seen.add(other)
                stack.append(other)
    return sorted(ends)


def fold(pieces, resolve):
    """Capacitance between resolved nets, keyed by sorted pair; resolve(net) gives the nets that share a piece's net.

    A capacitor whose ends resolve to several nets is shared equally among them, and one within a net is dropped.
    """
    found = {}
    for (a, b), value in pieces.items():
        sides = [resolve(a), resolve(b)]
        for first in sides[0]:
            for second in sides[1]:
                if first != second:
                    key = tuple(sorted((first, second)))
                    found[key] = found.get(key, 0.0) + value / (len(sides[0]) * len(sides[1]))
    return found
