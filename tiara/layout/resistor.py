"""Poly resistor string generator."""

import gdstk

from tiara import kit
from tiara.layout.guard import draw_guard
from tiara.layout.shapes import Box, add, check_count, check_size, cut_array, label, rule, to_nm
from tiara.netlist import Device, Subcircuit

PORTS = ["P", "M", "B"]


def length_floor():
    """Shortest body in um: the generator's floor, or the body that Magic still reads as wide enough.

    Magic's GDS reader gives the contact head 0.08 um of the marked body at each end, so a
    body at the generator's own floor of 0.5 um reads as 0.34 um and fails the width rule.
    """
    enclosure = kit.res_contact()[0]
    return max(kit.unit_limits("res")["lmin"], round(kit.rules()["res_width"] + 2 * enclosure, 4))


def check_parameters(length, count):
    """Refuse a unit shorter than the kit can draw, or no unit at all."""
    check_size("length", length, length_floor())
    check_count("count", count)


def head_length():
    """Poly beyond the body: the contact slot and its enclosure, at least the kit's head rule."""
    enclosure, _, slot = (to_nm(value) for value in kit.res_contact())
    return max(slot + enclosure, rule("res_head") - enclosure)


def draw_strip(cell, x, length):
    """One unit: poly body under the resistor marker, a slot contact and li at each end."""
    width = to_nm(kit.unit_limits("res")["w"])
    enclosure, slot_width, slot = (to_nm(value) for value in kit.res_contact())
    head = head_length()
    add(cell, "poly", Box(x, -head, x + width, length + head))
    add(cell, "poly_res", Box(x, 0, x + width, length))

    # slot contacts start at the marker's edge
    margin = (width - slot_width) // 2
    add(cell, "licon", Box(x + margin, -slot, x + width - margin, 0))
    add(cell, "licon", Box(x + margin, length, x + width - margin, length + slot))

    # li heads reach the body by the slot's own enclosure
    bottom = add(cell, "li", Box(x, -head, x + width, enclosure))
    top = add(cell, "li", Box(x, length - enclosure, x + width, length + head))
    return bottom, top


def draw_terminal(cell, head, net):
    """Contact a head up to met1 and label it."""
    pad = Box(head.center[0] - rule("mcon") // 2 - rule("met1_mcon_end"), head.y0,
              head.center[0] + rule("mcon") // 2 + rule("met1_mcon_end"), head.y1)
    cut_array(cell, "mcon", pad, rule("mcon"), rule("mcon_space"), rule("met1_mcon_end"), rule("met1_mcon_end"))
    add(cell, "met1", pad)
    label(cell, "met1_label", net, pad)


def resistor(name, length, count, dummies=True):
    """res_high_po_0p35 units in series, joined on li, with a shorted dummy at each end, in a p-tap ring."""
    check_parameters(length, count)
    cell = gdstk.Cell(name)
    body = to_nm(length)
    width = to_nm(kit.unit_limits("res")["w"])
    pitch = width + rule("res_space")
    extra = 1 if dummies else 0

    # strips, dummies at both ends
    heads = []
    for index in range(count + 2 * extra):
        heads.append(draw_strip(cell, index * pitch, body))
    units = heads[extra:extra + count]
    poly = Box(0, -head_length(), (count + 2 * extra) * pitch - rule("res_space"), body + head_length())

    # series joins, tops then bottoms in turn
    for index in range(count - 1):
        side = 1 if index % 2 == 0 else 0
        add(cell, "li", units[index][side].union(units[index + 1][side]))

    # implants and markers over every strip
    add(cell, "npc", poly.grown(rule("npc_res")))
    rpm = poly.grown(rule("rpm_res"))
    short = max(0, rule("rpm_width") - rpm.width)
    add(cell, "rpm", rpm.grown((short + 1) // 2, 0))
    inner = poly.grown(rule("res_space"))
    add(cell, "psdm", inner)

    # ring, with the dummies' heads tied to it on li
    draw_guard(cell, "p", inner, net="B")
    if dummies:
        for strip, edge in ((heads[0], inner.x0), (heads[-1], inner.x1)):
            for head in strip:
                add(cell, "li", head.union(Box(edge, head.y0, edge, head.y1)))

    # terminals at the string's free ends
    draw_terminal(cell, units[0][0], "P")
    draw_terminal(cell, units[-1][1 if count % 2 else 0], "M")

    nets = ["P"] + [f"n{index}" for index in range(1, count)] + ["M"]
    devices = [Device(f"R{index + 1}", kit.PASSIVES["res"], [nets[index], nets[index + 1], "B"], w=None, l=length, nf=None)
               for index in range(count)]
    return cell, Subcircuit(name, PORTS, devices, generator="tiara.layout.resistor",
                            parameters=dict(length=length, count=count, dummies=dummies))
