"""Common-centroid differential pair generator."""

import gdstk

from tiara import kit
from tiara.layout.fet import RING, RING_CLEARANCE, check_parameters
from tiara.layout.guard import draw_guard, ring_width
from tiara.layout.row import (BAR_GAP, LINK_GAP, OUTWARD_GAP, STRAP_OVERRUN, Frame, Island, draw_bar, draw_link,
                              draw_row, head_depth, row_width, stack_bars, strap_width)
from tiara.layout.shapes import Box, label, to_nm
from tiara.netlist import Device, Subcircuit

PORTS = ["D1", "G1", "D2", "G2", "S", "B"]
RING_NET = "B"
SOURCE = "S"


def abba(fingers, first, second):
    """Gate nets of one row, A B B A A B B A ..., so that each drain is shared by one side only."""
    return [first if ((index + 1) // 2) % 2 == 0 else second for index in range(fingers)]


def regions_of(gates, drain_of):
    """Region nets between the fingers: a drain, then source and drain in turn."""
    regions = [drain_of[gates[0]]]
    for gate in gates:
        regions.append(SOURCE if regions[-1] != SOURCE else drain_of[gate])
    for index, gate in enumerate(gates):
        if {regions[index], regions[index + 1]} != {SOURCE, drain_of[gate]}:
            raise ValueError(f"finger {index} of {gates} has no source beside its drain")
    return regions


def dummy(side):
    """One shorted finger on its own diffusion, tied at its outer region."""
    return Island(gates=[RING_NET], regions=[RING_NET, RING_NET], ties=[(0, 0 if side == "left" else 1)])


def row_islands(gates):
    drains = {"G1": "D1", "G2": "D2"}
    return [dummy("left"), Island(gates=gates, regions=regions_of(gates, drains)), dummy("right")]


def check_pair(kind, w, l, fingers):
    check_parameters(kind, w, l, fingers)
    if fingers < 2:
        raise ValueError(f"fingers = {fingers} per side is below the limit 2 of a common-centroid pair")
    # an odd count puts more of one side in the top row, which moves its centroid in y
    if fingers % 2:
        raise ValueError(f"fingers = {fingers} per side must be even to keep both sides' centroids together")


def draw_pair(cell, kind, w, l, fingers):
    """Draw the two rows, their bars and links, and the ring; return the ring's outer box."""
    check_pair(kind, w, l, fingers)
    bar, gap = strap_width(), BAR_GAP
    width = to_nm(w)
    top_gates = abba(fingers, "G1", "G2")
    bottom_gates = [{"G1": "G2", "G2": "G1"}[gate] for gate in top_gates]
    top_islands, bottom_islands = row_islands(top_gates), row_islands(bottom_gates)
    length = row_width(top_islands, l)

    # middle channel: G2 shared, G1 once for each row
    g2 = Box(0, -bar // 2, 0, bar // 2)
    g1_top = Box(0, g2.y1 + gap, 0, g2.y1 + gap + bar)
    base = g1_top.y1 + gap + head_depth()

    # outward bars of the top row; the bottom row mirrors them
    outward, top = stack_bars(("S", "D1", "D2"), base + width + OUTWARD_GAP)

    # risers beside the rows
    inner_left = -LINK_GAP - bar // 2
    outer_left = inner_left - bar - LINK_GAP
    inner_right = length + LINK_GAP + bar // 2
    outer_right = inner_right + bar + LINK_GAP
    links = {"D1": inner_left, "G1": outer_left, "S": inner_right, "D2": outer_right}

    inner = Box(outer_left - bar // 2, -top, outer_right + bar // 2, top).grown(RING_CLEARANCE)
    ring_reach = inner.y1 + ring_width() // 2

    plans = []
    for frame, islands in ((Frame(base, False), top_islands), (Frame(-base, True), bottom_islands)):
        region_reach = {net: box.y1 + STRAP_OVERRUN - base for net, box in outward.items()}
        region_reach[RING_NET] = ring_reach - base
        gate_reach = {"G1": -(base - g1_top.y0 + STRAP_OVERRUN), "G2": -(base - g2.y0 + STRAP_OVERRUN)}
        plans.append(draw_row(cell, kind, w, l, islands, 0, frame, region_reach, gate_reach))

    # bars with their vias, reaching the risers
    bars = {}
    for plan, flipped in zip(plans, (False, True)):
        for net, box in outward.items():
            y0 = -box.y1 if flipped else box.y0
            bars.setdefault(net, []).append(draw_bar(cell, net, y0, plan.regions, reach_x(links.get(net))))
        y0 = -g1_top.y1 if flipped else g1_top.y0
        bars.setdefault("G1", []).append(draw_bar(cell, "G1", y0, plan.gates, reach_x(links["G1"])))
    bars["G2"] = [draw_bar(cell, "G2", g2.y0, plans[0].gates + plans[1].gates)]
    for net, x in links.items():
        draw_link(cell, x, bars[net])

    # port labels on the top row's bars
    for net in ("D1", "G1", "D2", "S"):
        label(cell, "met2_label", net, bars[net][0])
    label(cell, "met2_label", "G2", bars["G2"][0])
    return draw_guard(cell, RING[kind], inner, net=RING_NET)


def reach_x(x):
    """x range that a bar must cover to land a via on a riser at x."""
    if x is None:
        return None
    half = strap_width() // 2 + STRAP_OVERRUN
    return (x - half, x + half)


def pair(name, kind, w, l, fingers):
    """An A B B A pair of fingers per side, with end dummies and a ring; returns the cell and its subcircuit."""
    check_pair(kind, w, l, fingers)
    cell = gdstk.Cell(name)
    draw_pair(cell, kind, w, l, fingers)
    model = kit.DEVICES[kind]
    devices = [Device("M1", model, ["D1", "G1", "S", "B"], w * fingers, l, fingers),
               Device("M2", model, ["D2", "G2", "S", "B"], w * fingers, l, fingers)]
    parameters = dict(kind=kind, w=w, l=l, fingers=fingers)
    return cell, Subcircuit(name, PORTS, devices, generator="tiara.layout.pair", parameters=parameters)
