"""Multi-finger lvt transistor generator."""

from dataclasses import dataclass

import gdstk

from tiara import kit
from tiara.layout.guard import draw_guard
from tiara.layout.shapes import Box, add, bounds, check_count, check_size, cut_array, cuts_along, label, rule, snap_up, to_nm
from tiara.netlist import Device, Subcircuit

IMPLANT = {"n": "nsdm", "p": "psdm"}
RING = {"n": "p", "p": "n"}

# clearances beyond the kit's minimum, in nm
RING_CLEARANCE = 400
CONTACT_MARGIN = 60
STRAP_GAP = 200
BAR_WIDTH = 400
DRAIN_BAR_GAP = 450
PAD_EXTENSION = 100


@dataclass
class FetPorts:
    """Where the straps of one drawn device lie, for labels and routing."""

    drain: Box
    gate: Box
    source: Box
    extent: Box


def check_parameters(kind, w, l, fingers):
    """Refuse a size the kit cannot model or draw."""
    if kind not in kit.DEVICES:
        raise ValueError(f"kind = {kind!r} is not one of {', '.join(kit.DEVICES)}")
    check_count("fingers", fingers)
    l_floor, w_floor = kit.floors()
    check_size("l", l, l_floor)
    check_size("w", w, w_floor)


def sd_width():
    """Source or drain strip: one contact with the gate spacing on each side."""
    return snap_up(rule("licon") + 2 * max(rule("licon_gate"), rule("diff_licon_end")))


def draw_fet(cell, kind, w, l, fingers, origin=(0, 0)):
    """Draw one device without its ring; diffusion starts at origin (nm)."""
    check_parameters(kind, w, l, fingers)
    ox, oy = origin
    width, length, strip = to_nm(w), to_nm(l), sd_width()
    pitch = strip + length
    licon, mcon = rule("licon"), rule("mcon")

    # diffusion, implant and threshold marker
    diff = add(cell, "diff", Box(ox, oy, ox + fingers * length + (fingers + 1) * strip, oy + width))
    add(cell, IMPLANT[kind], diff.grown(rule("implant_diff")))
    add(cell, "lvtn", diff.grown(rule("lvtn_gate")))

    # gate fingers joined by a poly bar below the diffusion
    licon_top = oy - rule("pc_diff_space") - CONTACT_MARGIN
    bar = Box(ox + strip, licon_top - licon - rule("poly_licon"), ox + strip + (fingers - 1) * pitch + length,
              licon_top + rule("poly_licon"))
    gates = []
    for finger in range(fingers):
        x = ox + strip + finger * pitch
        gates.append(add(cell, "poly", Box(x, bar.y1, x + length, oy + width + rule("poly_overhang"))))
    add(cell, "poly", bar)

    # poly contacts, npc and the li gate strap
    contact_row = Box(bar.x0, licon_top - licon, bar.x1, licon_top)
    poly_cuts = cut_array(cell, "licon", contact_row, licon, rule("licon_space"), rule("poly_licon_end"), 0)
    add(cell, "npc", bounds(poly_cuts).grown(rule("npc_licon")))
    pad_x1 = ox - STRAP_GAP
    gate_mcon = Box(pad_x1 - rule("met1_mcon_end") - mcon, contact_row.y0, pad_x1 - rule("met1_mcon_end"), contact_row.y1)
    add(cell, "li", Box(gate_mcon.x0, contact_row.y0, bounds(poly_cuts).x1 + rule("li_licon_end"), contact_row.y1))
    add(cell, "mcon", gate_mcon)
    # pad made taller than the contact to meet the met1 area rule
    gate_pad = add(cell, "met1", gate_mcon.grown(rule("met1_mcon_end"), rule("met1_mcon") + PAD_EXTENSION))

    # source and drain strips on li and met1
    drain_bar = Box(diff.x0, oy + width + DRAIN_BAR_GAP, diff.x1, oy + width + DRAIN_BAR_GAP + BAR_WIDTH)
    source_top = min(gate_pad.y0, bar.y0) - STRAP_GAP
    source_bar = Box(diff.x0, source_top - BAR_WIDTH, diff.x1, source_top)
    for region in range(fingers + 1):
        x = ox + region * pitch + (strip - licon) // 2
        column = Box(x, oy, x + licon, oy + width)
        cuts = cut_array(cell, "licon", column, licon, rule("licon_space"), 0, rule("diff_licon_end"))
        strip_li = add(cell, "li", bounds(cuts).grown(0, rule("li_licon_end")))
        mcons = [Box(x, y, x + mcon, y + mcon)
                 for y in cuts_along(strip_li.y0, strip_li.y1, mcon, rule("mcon_space"), 0)]
        for cut in mcons:
            add(cell, "mcon", cut)
        metal = bounds(mcons).grown(rule("met1_mcon"), rule("met1_mcon_end"))
        if region % 2:
            add(cell, "met1", Box(metal.x0, metal.y0, metal.x1, drain_bar.y1))
        else:
            add(cell, "met1", Box(metal.x0, source_bar.y0, metal.x1, metal.y1))
    add(cell, "met1", drain_bar)
    add(cell, "met1", source_bar)

    extent = bounds([diff, gate_pad, drain_bar, source_bar, bar] + gates)
    return FetPorts(drain=drain_bar, gate=gate_pad, source=source_bar, extent=extent)


def fet(name, kind, w, l, fingers, ring=True):
    """One device with its own ring; returns the gdstk cell and its subcircuit."""
    check_parameters(kind, w, l, fingers)
    cell = gdstk.Cell(name)
    ports = draw_fet(cell, kind, w, l, fingers)
    for net, box in (("D", ports.drain), ("G", ports.gate), ("S", ports.source)):
        label(cell, "met1_label", net, box)
    names = ["D", "G", "S", "B"]
    if ring:
        inner = ports.extent.grown(RING_CLEARANCE)
        draw_guard(cell, RING[kind], inner, net="B")
    device = Device("M1", kit.DEVICES[kind], ["D", "G", "S", "B"], w * fingers, l, fingers)
    parameters = dict(kind=kind, w=w, l=l, fingers=fingers, ring=ring)
    return cell, Subcircuit(name, names, [device], generator="tiara.layout.fet", parameters=parameters)
