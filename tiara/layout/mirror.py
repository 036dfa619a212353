"""Interdigitated current-mirror generator."""

import gdstk

from tiara import kit
from tiara.layout.fet import RING, RING_CLEARANCE, check_parameters
from tiara.layout.guard import draw_guard, ring_width
from tiara.layout.row import (BAR_GAP, LINK_GAP, OUTWARD_GAP, STRAP_OVERRUN, Frame, Island, draw_bar, draw_link,
                              draw_row, head_depth, row_width, stack_bars, strap_width)
from tiara.layout.shapes import Box, label, to_nm
from tiara.netlist import Device, Subcircuit

RING_NET = "S"
GATE = "IN"
UNIT_FINGERS = 2


def branch_nets(count):
    """Drain net of each branch: the diode first, then the outputs."""
    return ["IN"] + [f"OUT{index}" for index in range(1, count)]


def check_ratio(ratio):
    """Refuse a ratio that is not 1:k or 1:k:m in positive whole numbers."""
    if isinstance(ratio, (str, bytes)) or not hasattr(ratio, "__len__"):
        raise ValueError(f"ratio = {ratio!r} must be a sequence such as (1, 4) or (1, 3, 10)")
    if len(ratio) not in (2, 3):
        raise ValueError(f"ratio = {tuple(ratio)!r} must have two or three terms (1:k or 1:k:m)")
    for term in ratio:
        if isinstance(term, bool) or not isinstance(term, int):
            raise ValueError(f"ratio term {term!r} of {tuple(ratio)!r} is not a whole number")
        if term < 1:
            raise ValueError(f"ratio term {term} of {tuple(ratio)!r} is not a positive whole number")
    if ratio[0] != 1:
        raise ValueError(f"ratio = {tuple(ratio)!r} must start with 1, the diode's single unit")


def arrange(ratio):
    """Branch of every unit from left to right, the diode in the middle and each output spread about it."""
    check_ratio(ratio)
    count = sum(ratio)
    centre = (count - 1) // 2
    order = [None] * count
    order[centre] = 0

    # symmetric slot pairs from the centre outward, then any slot left over at the right end
    pairs = [(centre - step, centre + step) for step in range(1, centre + 1)]
    singles = list(range(2 * centre + 1, count))
    remaining = {branch: ratio[branch] for branch in range(1, len(ratio))}

    # give each pair to the branch furthest behind its share, so that the branches interleave
    wanted = {branch: remaining[branch] // 2 for branch in remaining}
    given = {branch: 0 for branch in remaining}
    total = sum(wanted.values())
    for index, slots in enumerate(pairs[:total]):
        branch = max(wanted, key=lambda b: (wanted[b] * (index + 1) / total - given[b], -b))
        given[branch] += 1
        for slot in slots:
            order[slot] = branch
        remaining[branch] -= 2

    # odd units fill a single slot or share the outermost pair
    leftover = [slot for slots in pairs[total:] for slot in slots] + singles
    odd = [branch for branch in remaining for _ in range(remaining[branch])]
    if len(odd) != len(leftover):
        raise AssertionError(f"arrangement of {ratio} left {len(leftover)} slots for {len(odd)} units")
    for slot, branch in zip(sorted(leftover, key=lambda s: (abs(s - centre), s)), odd):
        order[slot] = branch
    return balance(order)


def centroid_errors(order):
    """Offset of each output branch's centroid from the middle of the row, in units."""
    middle = (len(order) - 1) / 2
    branches = sorted(set(order) - {0})
    return [sum(slot for slot, b in enumerate(order) if b == branch) / order.count(branch) - middle
            for branch in branches]


def balance(order):
    """Swap output units while that lowers the worst centroid error, then the sum of squares.

    An odd unit count cannot sit symmetrically about the diode, and this moves it inward.
    """
    def cost(candidate):
        errors = centroid_errors(candidate)
        return (round(max(map(abs, errors), default=0), 9), round(sum(e * e for e in errors), 9))

    order, best = list(order), cost(order)
    improved = True
    while improved:
        improved = False
        for first in range(len(order)):
            for second in range(first + 1, len(order)):
                if 0 in (order[first], order[second]) or order[first] == order[second]:
                    continue
                order[first], order[second] = order[second], order[first]
                trial = cost(order)
                if trial < best:
                    best, improved = trial, True
                else:
                    order[first], order[second] = order[second], order[first]
    return order


def fold(order):
    """Two rows from a row order: even slots on top, odd slots below, and a dummy unit (None) to even them.

    A row order that is symmetric about its middle folds into rows that are symmetric about the
    array's centre point, so each branch keeps its centroid in both x and y.
    """
    top, bottom = order[0::2], order[1::2]
    return [top, bottom + [None] * (len(top) - len(bottom))]


def grid_errors(rows):
    """Offset of each output branch's centroid from the array's centre, as (columns, rows) in units."""
    columns = len(rows[0])
    slots = [(column, row) for row, order in enumerate(rows) for column in range(columns)]
    branches = sorted({branch for order in rows for branch in order} - {0, None})
    errors = []
    for branch in branches:
        held = [(column, row) for column, row in slots if rows[row][column] == branch]
        errors.append((sum(column for column, _ in held) / len(held) - (columns - 1) / 2,
                       sum(row for _, row in held) / len(held) - (len(rows) - 1) / 2))
    return errors


def balance_rows(rows):
    """Swap output units between any two slots while that lowers the worst centroid error, then the sum of squares."""
    def cost(candidate):
        errors = [value for pair in grid_errors(candidate) for value in pair]
        return (round(max(map(abs, errors), default=0), 9), round(sum(e * e for e in errors), 9))

    rows = [list(order) for order in rows]
    slots = [(row, column) for row in range(len(rows)) for column in range(len(rows[row]))]
    best, improved = cost(rows), True
    while improved:
        improved = False
        for index, (row, column) in enumerate(slots):
            for other_row, other_column in slots[index + 1:]:
                first, second = rows[row][column], rows[other_row][other_column]
                if {0, None} & {first, second} or first == second:
                    continue
                rows[row][column], rows[other_row][other_column] = second, first
                trial = cost(rows)
                if trial < best:
                    best, improved = trial, True
                else:
                    rows[row][column], rows[other_row][other_column] = first, second
    return rows


def arrange_rows(ratio, rows=1):
    """Branch of every unit in each row, top row first."""
    check_rows(ratio, rows)
    order = arrange(ratio)
    if rows == 1:
        return [order]
    return balance_rows(fold(order))


def check_rows(ratio, rows):
    check_ratio(ratio)
    if rows not in (1, 2) or isinstance(rows, bool):
        raise ValueError(f"rows = {rows!r} must be 1 or 2")


def mirror_island(order):
    """One diffusion: a dummy, two fingers a unit with the drain between them, a dummy.

    A unit of branch None is a dummy unit, shorted to the ring like the end dummies.
    """
    drains = branch_nets(max(branch for branch in order if branch is not None) + 1)
    gates = [RING_NET]
    regions = [RING_NET, RING_NET]
    ties = [(0, 0)]
    for index, branch in enumerate(order):
        gates += [GATE if branch is not None else RING_NET] * UNIT_FINGERS
        regions += [drains[branch] if branch is not None else RING_NET, RING_NET]
        if branch in (0, None):
            ties += [(1 + 2 * index, 2 + 2 * index), (2 + 2 * index, 2 + 2 * index)]
    gates.append(RING_NET)
    regions.append(RING_NET)
    ties.append((len(gates) - 1, len(regions) - 1))
    return Island(gates=gates, regions=regions, ties=ties)


def check_mirror(kind, w, l, ratio, rows=1):
    check_rows(ratio, rows)
    if isinstance(w, bool) or not isinstance(w, (int, float)):
        raise ValueError(f"w = {w!r} must be a number in um")
    try:
        check_parameters(kind, w / UNIT_FINGERS, l, UNIT_FINGERS)
    except ValueError as error:
        raise ValueError(f"unit w = {w} um is drawn as {UNIT_FINGERS} fingers of w / {UNIT_FINGERS}: {error}") from None


def draw_mirror(cell, kind, w, l, ratio):
    """Draw the row, its bars and ring; return the ring's outer box."""
    check_mirror(kind, w, l, ratio)
    order = arrange(ratio)
    island = mirror_island(order)
    finger = w / UNIT_FINGERS
    bar, gap = strap_width(), BAR_GAP
    drains = branch_nets(len(ratio))

    # gate bar inward, output bars outward; the diode's drain reaches the gate bar through its tie
    gate_bar = Box(0, -(head_depth() + gap + bar), 0, -(head_depth() + gap))
    outward, top = stack_bars(drains[1:], to_nm(finger) + OUTWARD_GAP)
    length = row_width([island], l)
    inner = Box(-bar, gate_bar.y0 - STRAP_OVERRUN, length + bar, top).grown(RING_CLEARANCE)

    region_reach = {net: box.y1 + STRAP_OVERRUN for net, box in outward.items()}
    region_reach[RING_NET] = inner.y1 + ring_width() // 2
    gate_reach = {GATE: gate_bar.y0 - STRAP_OVERRUN}
    plan = draw_row(cell, kind, finger, l, [island], 0, Frame(0, False), region_reach, gate_reach)

    # bars and port labels
    label(cell, "met2_label", GATE, draw_bar(cell, GATE, gate_bar.y0, plan.gates))
    for net, box in outward.items():
        label(cell, "met2_label", net, draw_bar(cell, net, box.y0, plan.regions))
    return draw_guard(cell, RING[kind], inner, net=RING_NET)


def draw_mirror_rows(cell, kind, w, l, ratio):
    """Draw two rows about a shared gate bar, output bars outward of each and joined beside them; return the ring."""
    check_mirror(kind, w, l, ratio, rows=2)
    top_order, bottom_order = arrange_rows(ratio, rows=2)
    islands = [mirror_island(top_order), mirror_island(bottom_order)]
    finger = w / UNIT_FINGERS
    bar, gap = strap_width(), BAR_GAP
    drains = branch_nets(len(ratio))

    # gate bar in the middle, rows above and below it
    gate_bar = Box(0, -bar // 2, 0, bar // 2)
    base = gate_bar.y1 + gap + head_depth()
    outward, top = stack_bars(drains[1:], base + to_nm(finger) + OUTWARD_GAP)
    length = row_width(islands[:1], l)

    # risers beside the rows, alternating sides
    risers, left, right = {}, -LINK_GAP - bar // 2, length + LINK_GAP + bar // 2
    for index, net in enumerate(drains[1:]):
        if index % 2 == 0:
            risers[net], left = left, left - bar - LINK_GAP
        else:
            risers[net], right = right, right + bar + LINK_GAP
    inner = Box(left + LINK_GAP, -top, right - LINK_GAP, top).grown(RING_CLEARANCE)
    ring_reach = inner.y1 + ring_width() // 2

    plans = []
    for frame, island in ((Frame(base, False), islands[0]), (Frame(-base, True), islands[1])):
        region_reach = {net: box.y1 + STRAP_OVERRUN - base for net, box in outward.items()}
        region_reach[RING_NET] = ring_reach - base
        gate_reach = {GATE: -(base - gate_bar.y0 + STRAP_OVERRUN)}
        plans.append(draw_row(cell, kind, finger, l, [island], 0, frame, region_reach, gate_reach))

    # bars of both rows, joined on the risers
    label(cell, "met2_label", GATE, draw_bar(cell, GATE, gate_bar.y0, plans[0].gates + plans[1].gates))
    for net, box in outward.items():
        half = bar // 2 + STRAP_OVERRUN
        reach = (risers[net] - half, risers[net] + half)
        bars = [draw_bar(cell, net, box.y0, plans[0].regions, reach),
                draw_bar(cell, net, -box.y1, plans[1].regions, reach)]
        draw_link(cell, risers[net], bars)
        label(cell, "met2_label", net, bars[0])
    return draw_guard(cell, RING[kind], inner, net=RING_NET)


def mirror(name, kind, w, l, ratio, rows=1):
    """An interdigitated 1:k or 1:k:m mirror of units W/L with end dummies, in one row or two about a common
    centroid; returns the cell and its subcircuit."""
    check_mirror(kind, w, l, ratio, rows)
    cell = gdstk.Cell(name)
    if rows == 1:
        draw_mirror(cell, kind, w, l, ratio)
    else:
        draw_mirror_rows(cell, kind, w, l, ratio)
    model = kit.DEVICES[kind]
    nets = branch_nets(len(ratio))
    devices = [Device(f"M{index + 1}", model, [net, GATE, RING_NET, RING_NET], w * units, l, UNIT_FINGERS * units)
               for index, (net, units) in enumerate(zip(nets, ratio))]
    parameters = dict(kind=kind, w=w, l=l, ratio=":".join(str(term) for term in ratio))
    if rows != 1:
        parameters["rows"] = rows
    ports = nets + [RING_NET]
    return cell, Subcircuit(name, ports, devices, generator="tiara.layout.mirror", parameters=parameters)
