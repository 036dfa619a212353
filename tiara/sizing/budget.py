"""Parasitic budget of the op-amps."""

import csv
import functools
import math
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

from tiara import kit
from tiara.layout.mim import mim
from tiara.sizing import parts as parts_module
from tiara.sizing import sizes as sizes_file

# routing allowance of each net from the floorplan, in F
ROUTING = {"OUT1": 15e-15, "N1": 15e-15, "INP": 10e-15, "INN": 10e-15, "CZ": 10e-15, "TAIL": 15e-15, "BIAS": 20e-15,
           "OUT": 50e-15}

# the dual's gate line of its pfet sources, from M10 to M5 and M7, like BIAS
DUAL_ROUTING = {**ROUTING, "PBIAS": 20e-15}
ROUTINGS = {"n": ROUTING, "p": DUAL_ROUTING}

# routing allowance in parallel with Cc, in F
COUPLING = {("CZ", "OUT"): 5e-15, ("OUT", "OUT1"): 5e-15}

# the MiM array's plates: top (met4) on CZ, bottom (met3) on OUT
PLATES = ("CZ", "OUT")
NETS = ("VDD", "VSS", "INP", "INN", "OUT", "N1", "OUT1", "TAIL", "BIAS", "PBIAS", "CZ")

# the follower's nodes in the loop model; the other nets hold an AC ground
LOOP_NODES = {"N1": "n1", "OUT1": "out1", "TAIL": "tail", "OUT": "out", "INN": "inn", "CZ": "cz"}


class BudgetError(ValueError):
    """A capacitance table that is missing, garbled or short of a net."""


@functools.lru_cache(maxsize=None)
def top_area(size, count):
    """Area in um2 of the met4 that the mim generator draws over its bottom plate: tops and bridges."""
    cell, _ = mim("area", size=size, count=count)
    layer, datatype = kit.layers()["met4"]
    shapes = [polygon for polygon in cell.polygons if polygon.layer == layer and polygon.datatype == datatype]
    return sum(polygon.area() for polygon in gdstk.boolean(shapes, [], "or"))


@dataclass(frozen=True)
class Budget:
    """The primitives' capacitance between the op-amp's nets, and the routing allowance, in F."""

    terms: dict          # sorted net pair -> F, summed over the parts, the MiM plate term left out
    plate: float         # extracted capacitance between the MiM plates, beyond the kit's model
    plate_area: float    # met4 area of the extracted array, in um2
    drawn: object        # the sizes the parts were drawn at
    routing: dict = field(default_factory=lambda: dict(ROUTING))
    coupling: dict = field(default_factory=lambda: dict(COUPLING))

    def plate_at(self, size, count):
        """The plate term of an array of other units, scaled by its met4 area."""
        return self.plate * top_area(size, count) / self.plate_area

    def cc(self, model, size, count):
        """Cc as extraction gives it: the kit's MiM model value and the plate term."""
        return model + self.plate_at(size, count)

    def primitives(self, net):
        """All the primitives' capacitance on a net, the plate term included."""
        total = sum(value for pair, value in self.terms.items() if net in pair)
        return total + (self.plate if net in PLATES else 0.0)

    def node_caps(self):
        """Capacitance from each loop node to AC ground: the primitives' and the routing allowance."""
        caps = {}
        for net, node in LOOP_NODES.items():
            grounded = sum(value for (a, b), value in self.terms.items()
                           if net in (a, b) and (b if a == net else a) not in LOOP_NODES)
            caps[node] = grounded + self.routing.get(net, 0.0)
        return caps

    def branch_caps(self):
        """Capacitance between two loop nodes: the primitives' and the coupling allowance; Cc's plate term apart."""
        branches = {}
        for (a, b), value in list(self.terms.items()) + list(self.coupling.items()):
            if a in LOOP_NODES and b in LOOP_NODES:
                key = tuple(sorted((LOOP_NODES[a], LOOP_NODES[b])))
                branches[key] = branches.get(key, 0.0) + value
        return tuple((a, b, value) for (a, b), value in sorted(branches.items()))

    def rows(self):
        """(net, primitives, routing, total) of every budgeted net and coupling, in F."""
        found = [(net, self.primitives(net), self.routing[net]) for net in self.routing]
        for pair, allowance in self.coupling.items():
            found.append((" to ".join(pair), self.terms.get(tuple(sorted(pair)), 0.0), allowance))
        found.append((f"{PLATES[0]} to {PLATES[1]} in the MiM array", self.plate, 0.0))
        return [(name, primitives, routing, primitives + routing) for name, primitives, routing in found]


def read_table(path):
    """Capacitance of each part between the op-amp's nets, in F, from the table of python -m tiara.sizing.parts."""
    path = Path(path)
    if not path.is_file():
        raise BudgetError(f"capacitance table missing: {path}; run python -m tiara.sizing.parts BLOCK")
    try:
        rows = list(csv.reader(path.read_text().splitlines(), strict=True))
    except csv.Error as error:
        raise BudgetError(f"{path}: garbled table ({error})") from None
    if not rows or rows[0] != parts_module.TABLE_HEADER:
        raise BudgetError(f"{path}: header {rows[:1]} is not {parts_module.TABLE_HEADER}")
    terms = {}
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(parts_module.TABLE_HEADER):
            raise BudgetError(f"{path}:{number}: garbled row {row}")
        part, net, other, text = row
        if part not in parts_module.PART_NAMES:
            raise BudgetError(f"{path}:{number}: unknown part {part!r}")
        for name in (net, other):
            if name not in NETS:
                raise BudgetError(f"{path}:{number}: unknown net {name!r}")
        try:
            value = float(text) * 1e-15
        except ValueError:
            raise BudgetError(f"{path}:{number}: garbled capacitance {text!r}") from None
        if not math.isfinite(value) or value < 0 or net == other:
            raise BudgetError(f"{path}:{number}: {text} fF from {net} to {other} is not a capacitance")
        key = (part, tuple(sorted((net, other))))
        if key in terms:
            raise BudgetError(f"{path}:{number}: {part} lists {net} to {other} twice")
        terms[key] = value
    return terms


def load(folder):
    """The budget from a folder of python -m tiara.sizing.parts: its table and the sizes it was drawn at."""
    folder = Path(folder)
    terms = read_table(folder / "capacitance.csv")
    try:
        drawn = sizes_file.read(folder / "sizes.toml")
    except sizes_file.SizesError as error:
        raise BudgetError(str(error)) from None

    # every budgeted net and the plate term must be there
    routing = ROUTINGS[drawn.polarity]
    nets = {net for _, pair in terms for net in pair}
    missing = [net for net in routing if net not in nets]
    if missing:
        raise BudgetError(f"{folder / 'capacitance.csv'}: no capacitance on {', '.join(missing)}")
    plate_key = ("cc", tuple(sorted(PLATES)))
    if plate_key not in terms:
        raise BudgetError(f"{folder / 'capacitance.csv'}: no capacitance between the MiM plates {' and '.join(PLATES)}")
    plate = terms.pop(plate_key)

    # sum the parts
    summed = {}
    for (_, pair), value in terms.items():
        summed[pair] = summed.get(pair, 0.0) + value
    return Budget(summed, plate, top_area(drawn.cc_size, drawn.cc_count), drawn, dict(routing))
