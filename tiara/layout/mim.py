"""MiM capacitor array generator."""

import math

import gdstk

from tiara import kit
from tiara.layout.guard import draw_guard
from tiara.layout.shapes import Box, add, bounds, check_count, check_size, cut_array, label, rule, to_nm
from tiara.netlist import Device, Subcircuit

PORTS = ["TOP", "BOT", "B"]

# clearances beyond the kit's minimum, in nm
BRIDGE_WIDTH = 2000
TAB_WIDTH = 1000
RING_CLEARANCE = 1000


def check_parameters(size, count):
    """Refuse a unit the kit's generator would not draw, or no unit at all."""
    limits = kit.unit_limits("mim")
    floor = max(limits["wmin"], limits["lmin"], kit.rules()["capm_width"])
    ceiling = min(limits["wmax"], limits["lmax"])
    check_size("size", size, floor, ceiling)
    check_count("count", count)


def grid_shape(count):
    """Columns and rows of the squarest grid that holds count units."""
    columns = math.ceil(math.sqrt(count))
    return columns, math.ceil(count / columns)


def plate_boxes(size, count):
    """Top-plate (capm) boxes in nm, filled row by row from the lower left."""
    side = to_nm(size)
    pitch = side + rule("capm_plate_space")
    columns, _ = grid_shape(count)
    boxes = []
    for index in range(count):
        row, column = divmod(index, columns)
        boxes.append(Box(column * pitch, row * pitch, column * pitch + side, row * pitch + side))
    return boxes


def draw_bridges(cell, tops, columns):
    """Join each top plate to its right and upper neighbours on met4."""
    half = BRIDGE_WIDTH // 2
    for index, top in enumerate(tops):
        right = index + 1
        if right < len(tops) and right % columns:
            y = top.center[1]
            add(cell, "met4", Box(top.x1, y - half, tops[right].x0, y + half))
        above = index + columns
        if above < len(tops):
            x = top.center[0]
            add(cell, "met4", Box(x - half, top.y1, x + half, tops[above].y0))


def mim(name, size, count):
    """Square grid of cap_mim_m3_1 units, tops tied on met4 and bottoms on met3, in a p-tap ring."""
    check_parameters(size, count)
    cell = gdstk.Cell(name)
    plates = plate_boxes(size, count)
    columns, _ = grid_shape(count)

    # top plates with their via3 fields
    inset = rule("capm_via3") - rule("met4_via3")
    tops = []
    for plate in plates:
        add(cell, "capm", plate)
        cut_array(cell, "via3", plate, rule("via3"), rule("via3_space"), rule("capm_via3"), rule("capm_via3"))
        tops.append(add(cell, "met4", plate.grown(-inset)))
    draw_bridges(cell, tops, columns)

    # one bottom plate under the array, with a tab for its label
    bottom = bounds(plates).grown(rule("met3_capm"))
    tab = Box(bottom.x0 - TAB_WIDTH, bottom.y0, bottom.x0, bottom.y1)
    add(cell, "met3", bottom.union(tab))

    # ring and labels
    draw_guard(cell, "p", bottom.union(tab).grown(RING_CLEARANCE), net="B")
    label(cell, "met4_label", "TOP", tops[0])
    label(cell, "met3_label", "BOT", tab)

    devices = [Device(f"C{index + 1}", kit.PASSIVES["mim"], ["TOP", "BOT"], w=size, l=size, nf=None)
               for index in range(count)]
    return cell, Subcircuit(name, PORTS, devices, generator="tiara.layout.mim",
                            parameters=dict(size=size, count=count))
