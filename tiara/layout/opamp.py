"""Op-amp layouts from the primitives: the NMOS-input op-amp and its PMOS-input dual."""

import math
from dataclasses import dataclass

import gdstk

from tiara import kit
from tiara.layout.guard import ring_width
from tiara.layout.shapes import NM, Box, add, label, rule

# clearances and widths of the top cell's wiring, in nm
ROW_GAP = 2000
TRUNK_GAP = 1500
TRUNK_PITCH = 1200
LEFT = 1600
DUAL_LEFT = 2200
RAIL = 1200
WIRE = 400
TRUNK = 600
PAD = 500
VIA_PITCH = 600
LOAD_INSET = 4000
VIA_CLEARANCE = 400
PBIAS_X = 1200
PLATE_OVERLAP = 1000

DRAWING = {"met1_label": "met1", "met2_label": "met2", "met3_label": "met3", "met4_label": "met4"}


class LayoutError(ValueError):
    """A floorplan that the parts at these sizes cannot fill."""


def boxes_of(cell, layer):
    """Bounding boxes in nm of a cell's own polygons on one named layer."""
    number, datatype = kit.layers()[layer]
    found = []
    for polygon in cell.polygons:
        if polygon.layer == number and polygon.datatype == datatype:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found.append(Box(round(x0 * NM), round(y0 * NM), round(x1 * NM), round(y1 * NM)))
    return found


class Placed:
    """One part's cell in the block: reflected about x, turned, then moved."""

    def __init__(self, part, rotation=0, reflect=False):
        if rotation not in (0, 90, -90, 180):
            raise ValueError(f"rotation = {rotation} is not a quarter turn")
        self.part, self.cell = part, part.cell
        self.rotation, self.reflect = rotation, reflect
        self.origin = (0, 0)

    def point(self, x, y):
        if self.reflect:
            y = -y
        x, y = {0: (x, y), 90: (-y, x), -90: (y, -x), 180: (-x, -y)}[self.rotation]
        return x + self.origin[0], y + self.origin[1]

    def box(self, box):
        corners = [self.point(box.x0, box.y0), self.point(box.x1, box.y1)]
        return Box(corners[0][0], corners[0][1], corners[1][0], corners[1][1])

    def ring(self):
        taps = boxes_of(self.cell, "tap")
        if not taps:
            raise LayoutError(f"{self.cell.name} holds no ring")
        whole = taps[0]
        for tap in taps[1:]:
            whole = whole.union(tap)
        return self.box(whole)

    def outline(self):
        (x0, y0), (x1, y1) = self.cell.bounding_box()
        return self.box(Box(round(x0 * NM), round(y0 * NM), round(x1 * NM), round(y1 * NM)))

    def port(self, text):
        """The widest shape under a port's label, in the block's frame."""
        for item in self.cell.labels:
            if item.text != text:
                continue
            layer = next((name for name, value in kit.layers().items()
                          if value == (item.layer, item.texttype) and name in DRAWING), None)
            if layer is None:
                continue
            x, y = round(item.origin[0] * NM), round(item.origin[1] * NM)
            under = [box for box in boxes_of(self.cell, DRAWING[layer])
                     if box.x0 <= x <= box.x1 and box.y0 <= y <= box.y1]
            if under:
                return self.box(max(under, key=lambda box: (box.width, box.height)))
        raise LayoutError(f"{self.cell.name} has no port {text}")

    def vias(self, layer, within):
        """x centres of the cell's cuts on a layer that lie inside a block-frame box."""
        found = []
        for cut in boxes_of(self.cell, layer):
            moved = self.box(cut)
            x, y = moved.center
            if within.x0 <= x <= within.x1 and within.y0 <= y <= within.y1:
                found.append(x)
        return sorted(found)

    def move(self, x0=None, y0=None, x1=None, y1=None):
        """Move the part so that its ring's edges land where given."""
        ring = self.ring()
        dx = 0 if x0 is None and x1 is None else (x0 - ring.x0 if x0 is not None else x1 - ring.x1)
        dy = 0 if y0 is None and y1 is None else (y0 - ring.y0 if y0 is not None else y1 - ring.y1)
        self.origin = (self.origin[0] + dx, self.origin[1] + dy)

    def shift(self, dx=0, dy=0):
        self.origin = (self.origin[0] + dx, self.origin[1] + dy)

    def reference(self):
        return gdstk.Reference(self.cell, origin=(self.origin[0] / NM, self.origin[1] / NM),
                               rotation=math.radians(self.rotation), x_reflection=self.reflect)


@dataclass
class Floorplan:
    """The placed parts, the block's outline and the pair's polarity."""

    placed: dict
    outline: Box
    polarity: str = "n"


# Wiring helpers

def square(x, y, side):
    return Box(x - side // 2, y - side // 2, x + side // 2, y + side // 2)


def pad_side(cut, enclosure):
    return cut + 2 * enclosure


def via1(cell, x, y):
    """A via between met1 and met2 with its pads."""
    side = pad_side(rule("via"), max(rule("met1_via_end"), rule("met2_via_end")))
    add(cell, "via", square(x, y, rule("via")))
    add(cell, "met1", square(x, y, side))
    add(cell, "met2", square(x, y, side))


def via2(cell, x, y):
    """A via between met2 and met3 with its pads."""
    add(cell, "via2", square(x, y, rule("via2")))
    add(cell, "met2", square(x, y, pad_side(rule("via2"), max(rule("met2_via_end"), rule("met2_via2")))))
    add(cell, "met3", square(x, y, PAD))


def via3(cell, x, y):
    """A via between met3 and met4 with its pads."""
    add(cell, "via3", square(x, y, rule("via3")))
    add(cell, "met3", square(x, y, PAD))
    add(cell, "met4", square(x, y, PAD))


def horizontal(cell, layer, y, x0, x1, width=WIRE):
    return add(cell, layer, Box(min(x0, x1) - width // 2, y - width // 2, max(x0, x1) + width // 2, y + width // 2))


def vertical(cell, layer, x, y0, y1, width=WIRE):
    return add(cell, layer, Box(x - width // 2, min(y0, y1) - width // 2, x + width // 2, max(y0, y1) + width // 2))


def extend(cell, bar, x):
    """Carry a met2 bar sideways to x at its own height, so that a via2 can land there."""
    reach = PAD // 2
    return add(cell, "met2", Box(min(bar.x0, x - reach), bar.y0, max(bar.x1, x + reach), bar.y1))


def via_row(cell, side):
    """Cuts along the middle of a horizontal met1 strip, for a rail or tab above it."""
    size = rule("via")
    y = side.center[1]
    margin = max(rule("met1_via_end"), rule("met2_via_end"))
    x = side.x0 + margin + size // 2
    while x + size // 2 + margin <= side.x1:
        add(cell, "via", square(x, y, size))
        x += VIA_PITCH


def free_x(start, stop, blocked, clearance=VIA_CLEARANCE, prefer=None):
    """An x on the grid in [start, stop] at least clearance from every blocked x, nearest prefer."""
    step = round(kit.grid() * NM)
    target = (start + stop) // 2 if prefer is None else prefer
    candidates = sorted(range(start - start % step + step, stop, step), key=lambda x: abs(x - target))
    for x in candidates:
        if all(abs(x - other) >= clearance for other in blocked):
            return x
    raise LayoutError(f"no free x between {start / NM} and {stop / NM} um")


# Floorplan

# turn and flip of each part, in the order of the instance table: the NMOS op-amp's faces its PMOS row down to the
# pair, and the dual turns over its pair, load and sources so that each pair of joined bars faces the other
ORIENTATIONS = {
    "n": {"rref": (0, True), "cc": (0, False), "rz": (-90, False), "sinks": (0, False), "pair": (0, False),
          "load": (0, False), "stage": (0, True)},
    "p": {"rref": (0, True), "cc": (0, False), "rz": (-90, False), "reference": (0, False), "load": (0, True),
          "stage": (0, False), "pair": (0, True), "sinks": (0, True)},
}


def oriented(found, polarity):
    """Every part at the origin, turned and flipped as its floorplan places it."""
    return {name: Placed(found[name], rotation, reflect) for name, (rotation, reflect) in ORIENTATIONS[polarity].items()}


def place(found, polarity="n"):
    """Place every part for the pair's polarity; the NMOS op-amp's floorplan is drawn here."""
    if polarity == "p":
        return place_dual(found)
    rw = ring_width()
    placed = oriented(found, "n")

    # bottom row on the VSS rail, left column aligned
    placed["rref"].move(x0=LEFT, y0=RAIL - rw)
    placed["sinks"].move(x0=LEFT, y0=0)
    placed["pair"].move(x0=LEFT, y0=0)
    right = placed["sinks"].ring().x1
    placed["cc"].move(x1=right, y0=RAIL - rw)

    # Rz above Cc, its first terminal under the OUT1 trunk
    trunks = trunk_columns(placed, "n")
    rz = placed["rz"]
    rz.move(y0=placed["cc"].ring().y1 + ROW_GAP)
    rz.shift(dx=trunks["OUT1"] - rz.port("P").center[0])

    # NMOS rows, then the PMOS row under the VDD rail
    placed["sinks"].move(y0=max(placed["rref"].ring().y1, rz.ring().y1) + ROW_GAP)
    placed["pair"].move(y0=placed["sinks"].ring().y1 + ROW_GAP)
    placed["load"].move(x0=LEFT + LOAD_INSET, y0=placed["pair"].ring().y1 + ROW_GAP)
    placed["stage"].move(x0=trunks["TAIL"] + TRUNK_GAP, y1=placed["load"].ring().y1)
    check_floorplan(placed, trunks)
    return enclose(placed, placed["load"].ring().y1 - rw + RAIL, "n")


def enclose(placed, top, polarity):
    """The floorplan with its outline from the origin to the rightmost part and the top rail's edge."""
    outline = placed["rref"].outline()
    for item in placed.values():
        outline = outline.union(item.outline())
    return Floorplan(placed, Box(0, 0, outline.x1, top), polarity)


def trunk_columns(placed, polarity):
    """x of each vertical trunk on met3: OUT1 and TAIL right of the pair and the load, the ring column on the left edge."""
    rw = ring_width()
    out1 = max(placed["pair"].ring().x1, placed["load"].ring().x1) + TRUNK_GAP
    plate = placed["cc"].port("BOT")
    columns = {
        "VDD": TRUNK // 2,
        "RINGS": (DUAL_LEFT if polarity == "p" else LEFT) + rw // 2,
        "OUT1": out1,
        "TAIL": out1 + TRUNK_PITCH,
        "OUT": plate.x1 - TRUNK,
    }
    if polarity == "p":
        columns["PBIAS"] = PBIAS_X
    return columns


def check_floorplan(placed, trunks):
    """Refuse parts that overlap or crowd a trunk."""
    names = list(placed)
    for index, first in enumerate(names):
        for second in names[index + 1:]:
            a, b = placed[first].outline(), placed[second].outline()
            if a.x0 < b.x1 and b.x0 < a.x1 and a.y0 < b.y1 and b.y0 < a.y1:
                raise LayoutError(f"{first} and {second} overlap")
    if placed["stage"].ring().x1 + TRUNK_GAP > trunks["OUT"]:
        raise LayoutError("the second stage reaches the OUT trunk")
    if placed["rz"].ring().x1 + TRUNK_GAP > trunks["OUT"]:
        raise LayoutError("Rz reaches the OUT trunk")


def place_dual(found):
    """Place the dual: its p sources under the VDD rail, the p pair below them, the n parts, passives over VSS.

    The n parts share one row whose rings stand on a VSS strap; the p rings share the left column with the
    n rings below them, each set on its own trunk.
    """
    rw = ring_width()
    placed = oriented(found, "p")

    # columns first: the pair and the sources on the left edge, the load beside the reference
    for name in ("rref", "reference", "pair", "sinks"):
        placed[name].move(x0=DUAL_LEFT)
    placed["load"].move(x0=placed["reference"].ring().x1 + ROW_GAP)
    placed["cc"].move(x1=placed["sinks"].ring().x1)
    trunks = trunk_columns(placed, "p")
    placed["stage"].move(x0=trunks["OUT1"] + TRUNK_GAP)

    # passives on the VSS rail, Rz above Cc with its first terminal under the OUT1 trunk
    placed["rref"].move(y0=RAIL - rw)
    placed["cc"].move(y0=RAIL - rw)
    rz = placed["rz"]
    rz.move(y0=placed["cc"].ring().y1 + ROW_GAP)
    rz.shift(dx=trunks["OUT1"] - rz.port("P").center[0])

    # n row on its strap, then the pair and the sources under the VDD rail
    row = max(placed["rref"].ring().y1, rz.ring().y1) + ROW_GAP + RAIL - rw
    for name in ("reference", "load", "stage"):
        placed[name].move(y0=row)
    placed["pair"].move(y0=max(placed[name].ring().y1 for name in ("reference", "load", "stage")) + ROW_GAP)
    placed["sinks"].move(y0=placed["pair"].ring().y1 + ROW_GAP)
    check_floorplan(placed, trunks)
    return enclose(placed, placed["sinks"].ring().y1 - rw + RAIL, "p")


# Wiring

def draw_rails(cell, plan):
    """The VSS rail along the bottom edge over the rings of Rref and Cc, and the VDD rail along the top, labelled at
    their left ends."""
    width, top, rw = plan.outline.x1, plan.outline.y1, ring_width()
    vss = add(cell, "met2", Box(0, 0, width, RAIL))
    vdd = add(cell, "met2", Box(0, top - RAIL, width, top))
    label(cell, "met2_label", "VSS", Box(0, 0, 2 * RAIL, RAIL))
    label(cell, "met2_label", "VDD", Box(0, top - RAIL, 2 * RAIL, top))
    for name in ("rref", "cc"):
        ring = plan.placed[name].ring()
        via_row(cell, Box(ring.x0, ring.y0, ring.x1, ring.y0 + rw))
    return vss, vdd


def draw_rz_riser(cell, placed, y, onto_ring):
    """Rz's ring up a met3 riser to a VSS ring side above it, or to a met2 strap, since met3 keeps clear of the MiM."""
    rz, rw = placed["rz"].ring(), ring_width()
    x = rz.x1 - 2 * PAD
    via1(cell, x, rz.y1 - rw // 2)
    via2(cell, x, rz.y1 - rw // 2)
    if onto_ring:
        via1(cell, x, y)
    via2(cell, x, y)
    vertical(cell, "met3", x, rz.y1 - rw // 2, y, PAD)


def ring_column(cell, x, rail_y, rings, rw, landings=()):
    """A met3 trunk from a rail along a column of ring sides, with a via stack at each ring corner and a via2 on
    each met2 landing."""
    ends = [rail_y, *landings]
    for ring, corners in rings:
        for y in corners:
            via1(cell, x, y)
            via2(cell, x, y)
            ends.append(y)
    for y in (rail_y, *landings):
        via2(cell, x, y)
    vertical(cell, "met3", x, min(ends), max(ends), TRUNK)


def draw_rref_supply(cell, placed, x, vdd):
    """Rref's supply end out to the VDD trunk at the left edge and up to the rail."""
    terminal = placed["rref"].port("P")
    y = terminal.center[1]
    via1(cell, terminal.center[0], y)
    horizontal(cell, "met2", y, x, terminal.center[0])
    via2(cell, x, y)
    vertical(cell, "met3", x, y, vdd.center[1], TRUNK)
    via2(cell, x, vdd.center[1])


def draw_supplies(cell, plan, trunks):
    """Rails over the outer rings, left trunks down to the middle rings and Rref."""
    if plan.polarity == "p":
        return draw_dual_supplies(cell, plan, trunks)
    placed, rw = plan.placed, ring_width()
    vss, vdd = draw_rails(cell, plan)

    # ring sides under the VDD rail
    for name in ("load", "stage"):
        ring = placed[name].ring()
        via_row(cell, Box(ring.x0, ring.y1 - rw, ring.x1, ring.y1))

    # source bar of the second stage up to the rail
    source = placed["stage"].port("S")
    add(cell, "met2", Box(source.x0, source.y0, source.x1, vdd.y0 + rw))
    via_row(cell, source)

    # VSS trunk over the aligned left ring columns; Rref's lower corner is on the rail already
    rings = [placed[name].ring() for name in ("rref", "sinks", "pair")]
    ring_column(cell, trunks["RINGS"], vss.center[1], [(rings[0], (rings[0].y1 - rw // 2,))] +
                [(ring, (ring.y0 + rw // 2, ring.y1 - rw // 2)) for ring in rings[1:]], rw)

    # Rref's supply end up the VDD trunk
    draw_rref_supply(cell, placed, trunks["VDD"], vdd)

    # Rz's ring up to the sinks' ring
    draw_rz_riser(cell, placed, placed["sinks"].ring().y0 + rw // 2, onto_ring=True)


def draw_dual_supplies(cell, plan, trunks):
    """The dual's rails, its two ring columns on the left edge, the n row's VSS strap and Rref's supply end."""
    placed, rw = plan.placed, ring_width()
    vss, vdd = draw_rails(cell, plan)

    # ring side under the VDD rail
    ring = placed["sinks"].ring()
    via_row(cell, Box(ring.x0, ring.y1 - rw, ring.x1, ring.y1))

    # VSS strap under the n row, on the bottom sides of its rings
    row = [placed[name].ring() for name in ("reference", "load", "stage")]
    strap = add(cell, "met2", Box(row[0].x0, row[0].y0 + rw - RAIL, row[-1].x1, row[0].y0 + rw))
    for ring in row:
        via_row(cell, Box(ring.x0, ring.y0, ring.x1, ring.y0 + rw))

    # source bar of the second stage down to the strap
    source = placed["stage"].port("S")
    add(cell, "met2", Box(source.x0, strap.y0, source.x1, source.y1))
    via_row(cell, source)

    # VSS column over Rref and the reference, VDD column over the pair and the sources
    x = trunks["RINGS"]
    rref, reference = placed["rref"].ring(), placed["reference"].ring()
    ring_column(cell, x, vss.center[1], [(rref, (rref.y1 - rw // 2,)), (reference, (reference.y1 - rw // 2,))], rw,
                landings=(strap.center[1],))
    pair, sinks = placed["pair"].ring(), placed["sinks"].ring()
    ring_column(cell, x, vdd.center[1], [(pair, (pair.y0 + rw // 2, pair.y1 - rw // 2)),
                                         (sinks, (sinks.y0 + rw // 2,))], rw)

    # Rref's supply end up the VDD trunk
    draw_rref_supply(cell, placed, trunks["VDD"], vdd)

    # Rz's ring up to the strap
    draw_rz_riser(cell, placed, strap.center[1], onto_ring=False)


def draw_signals(cell, plan, trunks):
    """Every signal net between the parts, with its label in the top cell."""
    placed = plan.placed
    pair, load, stage, sinks = (placed[name] for name in ("pair", "load", "stage", "sinks"))
    dual = plan.polarity == "p"

    # inputs out to the left edge
    for port, net in (("G1", "INN"), ("G2", "INP")):
        bar = pair.port(port)
        add(cell, "met2", Box(0, bar.y0, bar.x0 + PAD, bar.y1))
        label(cell, "met2_label", net, Box(0, bar.y0, 2 * PAD, bar.y1))

    # N1 from the pair's drain bar to the load's gate bar
    drain, gate = pair.port("D1"), load.port("IN")
    blocked = pair.vias("via", drain) + load.vias("via", gate)
    x = free_x(max(drain.x0, gate.x0) + PAD, min(drain.x1, gate.x1) - PAD, blocked)
    via2(cell, x, drain.center[1])
    via2(cell, x, gate.center[1])
    n1 = vertical(cell, "met3", x, drain.center[1], gate.center[1], PAD)
    label(cell, "met3_label", "N1", n1)

    # OUT1 trunk from the pair, the load and the second-stage gate down to Rz
    x = trunks["OUT1"]
    drain, mirror_out = pair.port("D2"), load.port("OUT1")
    extend(cell, drain, x)
    extend(cell, mirror_out, x)
    gate = stage.port("G")
    via1(cell, gate.center[0], gate.center[1])
    horizontal(cell, "met2", gate.center[1], x, gate.center[0])
    terminal = placed["rz"].port("P")
    via1(cell, x, terminal.center[1])
    for y in (drain.center[1], mirror_out.center[1], gate.center[1], terminal.center[1]):
        via2(cell, x, y)
    top = max(drain.center[1], mirror_out.center[1], gate.center[1])
    out1 = vertical(cell, "met3", x, terminal.center[1], top, PAD)
    lower, upper = sorted((drain, mirror_out), key=lambda bar: bar.y0)
    label(cell, "met3_label", "OUT1", Box(out1.x0, lower.y1 + PAD, out1.x1, upper.y0 - PAD))

    # TAIL from the pair's source bar to the M5 bar
    x = trunks["TAIL"]
    source, sink = pair.port("S"), sinks.port("OUT1")
    extend(cell, source, x)
    extend(cell, sink, x)
    via2(cell, x, source.center[1])
    via2(cell, x, sink.center[1])
    tail = vertical(cell, "met3", x, sink.center[1], source.center[1], PAD)
    label(cell, "met3_label", "TAIL", tail)

    # BIAS from Rref's end up to the gate bar of M8, beside the end or along the bar
    diode = placed["reference"] if dual else sinks
    terminal, gate = placed["rref"].port("M"), diode.port("IN")
    start, stop = terminal.center[0] - 4 * PAD, terminal.center[0] + 4 * PAD
    if stop < gate.x0 + PAD or start > gate.x1 - PAD:
        start, stop = gate.x0 + PAD, gate.x1 - PAD
    x = free_x(start, stop, diode.vias("via", gate), prefer=terminal.center[0])
    via1(cell, terminal.center[0], terminal.center[1])
    horizontal(cell, "met2", terminal.center[1], terminal.center[0], x)
    via2(cell, x, terminal.center[1])
    via2(cell, x, gate.center[1])
    bias = vertical(cell, "met3", x, terminal.center[1], gate.center[1], PAD)
    label(cell, "met3_label", "BIAS", bias)

    # PBIAS from M9 up the left edge to the gate bar of M10, M5 and M7
    if dual:
        x = trunks["PBIAS"]
        copy, gate = placed["reference"].port("OUT1"), sinks.port("IN")
        for bar in (copy, gate):
            extend(cell, bar, x)
            via2(cell, x, bar.center[1])
        pbias = vertical(cell, "met3", x, copy.center[1], gate.center[1], PAD)
        label(cell, "met3_label", "PBIAS", pbias)

    # OUT trunk from M6 and M7 down onto the bottom plate of Cc
    x = trunks["OUT"]
    drain, sink, plate = stage.port("D"), sinks.port("OUT2"), placed["cc"].port("BOT")
    wire = add(cell, "met2", Box(drain.x0, drain.y0, plan.outline.x1, drain.y1))
    via_row(cell, drain)
    extend(cell, sink, x)
    via2(cell, x, drain.center[1])
    via2(cell, x, sink.center[1])
    vertical(cell, "met3", x, plate.y1 - PLATE_OVERLAP, max(drain.center[1], sink.center[1]), TRUNK)
    label(cell, "met2_label", "OUT", Box(wire.x1 - 2 * PAD, wire.y0, wire.x1, wire.y1))

    # CZ from Rz's other end down to the nearest top plate of Cc on met4
    terminal = placed["rz"].port("M")
    x, y = trunks["OUT1"], terminal.center[1]
    via1(cell, x, y)
    via2(cell, x, y)
    via3(cell, x, y)
    tops = [placed["cc"].box(box) for box in boxes_of(placed["cc"].cell, "met4")]
    highest = max(box.y1 for box in tops)
    row = [box for box in tops if box.y1 == highest and box.width > 4 * PAD]
    plate = min(row, key=lambda box: abs(box.center[0] - x))
    landing = min(max(x, plate.x0 + PAD), plate.x1 - PAD)
    horizontal(cell, "met4", y, x, landing, PAD)
    cz = vertical(cell, "met4", landing, y, plate.y1 - PLATE_OVERLAP, PAD)
    label(cell, "met4_label", "CZ", cz)


BLOCK_NAMES = {"n": "opamp_nmos", "p": "opamp_pmos"}


def opamp(parts, polarity="n", block=None):
    """An op-amp's top cell from its parts (name and cell of each), as references, for the pair's polarity (n or p);
    returns the cell and its floorplan."""
    if polarity not in DEVICES:
        raise LayoutError(f"polarity {polarity!r} is neither n nor p")
    found = {part.name: part for part in parts}
    missing = sorted(set(DEVICES[polarity]) - set(found))
    if missing:
        raise LayoutError(f"the parts lack {', '.join(missing)}")
    extra = sorted(set(found) - set(DEVICES[polarity]))
    if extra:
        raise LayoutError(f"the parts hold {', '.join(extra)}, which the {polarity} op-amp does not place")
    kind = found["pair"].subcircuit.parameters.get("kind")
    if kind != polarity:
        raise LayoutError(f"the pair is {kind}, not the polarity {polarity}")
    plan = place(found, polarity)
    trunks = trunk_columns(plan.placed, polarity)
    cell = gdstk.Cell(block or BLOCK_NAMES[polarity])
    for item in plan.placed.values():
        cell.add(item.reference())
    draw_supplies(cell, plan, trunks)
    draw_signals(cell, plan, trunks)
    return cell, plan


def write(parts, out, polarity="n", block=None):
    """Write out/gds/BLOCK.gds with the top cell and every part under it."""
    cell, plan = opamp(parts, polarity, block)
    gds = out / "gds" / f"{cell.name}.gds"
    gds.parent.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell, *cell.dependencies(True))
    library.write_gds(gds)
    return gds, plan


# Instance table

SHARED = {"pair": "M1, M2", "load": "M3 (diode), M4", "stage": "M6", "rz": "Rz", "cc": "Cc", "rref": "Rref"}
DEVICES = {"n": {**SHARED, "sinks": "M8 (diode), M5, M7"},
           "p": {**SHARED, "sinks": "M10 (diode), M5, M7", "reference": "M8 (diode), M9"}}


def orientation(item):
    turns = {0: "", 90: "turned 90 deg", -90: "turned -90 deg", 180: "turned 180 deg"}[item.rotation]
    return ", ".join(word for word in ("flipped top to bottom" if item.reflect else "", turns) if word) or "as drawn"


def instance_table(plan, commit, run):
    """The placed parts as an rst table, with the block's outline and the run that made it."""
    rows = [("Instance", "Devices", "Cell", "Ring (um, lower left to upper right)", "Orientation")]
    for name, item in plan.placed.items():
        ring = item.ring()
        corners = f"({ring.x0 / NM:.2f}, {ring.y0 / NM:.2f}) to ({ring.x1 / NM:.2f}, {ring.y1 / NM:.2f})"
        devices = DEVICES[plan.polarity]
        rows.append((name, devices[name], item.cell.name, corners, orientation(item)))
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    rule_line = "  ".join("=" * width for width in widths)
    lines = [f".. Generated by {run} at commit {commit}; do not edit.", "", rule_line,
             "  ".join(text.ljust(width) for text, width in zip(rows[0], widths)).rstrip(), rule_line]
    lines += ["  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in rows[1:]]
    outline = plan.outline
    width, height = outline.width / NM, outline.height / NM
    lines += [rule_line, "", f"The outline is {width:.2f} um by {height:.2f} um, {width * height:.0f} um2, "
              f"with an aspect ratio of {max(width, height) / min(width, height):.2f}."]
    return "\n".join(lines) + "\n"
