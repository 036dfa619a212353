"""Guard-ring generator."""

import gdstk

from tiara.layout.shapes import Box, add, cut_array, label, rule, snap_up

RING_KINDS = {
    # ring kind -> (implant over the tap, well under the ring)
    "p": ("psdm", None),
    "n": ("nsdm", "nwell"),
}


def ring_width():
    return snap_up(rule("licon") + 2 * rule("tap_licon_end"))


def _sides(outer, width):
    """Top and bottom rows run the full width, the columns fill between them."""
    rows = [Box(outer.x0, outer.y1 - width, outer.x1, outer.y1), Box(outer.x0, outer.y0, outer.x1, outer.y0 + width)]
    columns = [Box(outer.x0, outer.y0 + width, outer.x0 + width, outer.y1 - width),
               Box(outer.x1 - width, outer.y0 + width, outer.x1, outer.y1 - width)]
    return rows, columns


def draw_guard(cell, kind, inner, net="B"):
    """Draw a closed tap ring around inner; return the ring's outer box."""
    if kind not in RING_KINDS:
        raise ValueError(f"ring kind = {kind!r} is not one of {', '.join(RING_KINDS)}")
    implant, well = RING_KINDS[kind]
    width = ring_width()
    outer = inner.grown(width)
    rows, columns = _sides(outer, width)

    # tap, li and met1 over the whole ring
    for side in rows + columns:
        for layer in ("tap", "li", "met1"):
            add(cell, layer, side)

    # implant on both edges of the tap
    grow = rule("implant_diff")
    implant_rows, implant_columns = _sides(outer.grown(grow), width + 2 * grow)
    for side in implant_rows + implant_columns:
        add(cell, implant, side)

    # contacts, kept clear of the corners on the columns
    margin_licon = (width - rule("licon")) // 2
    margin_mcon = (width - rule("mcon")) // 2
    for side in rows:
        cut_array(cell, "licon", side, rule("licon"), rule("licon_space"), margin_licon, margin_licon)
        cut_array(cell, "mcon", side, rule("mcon"), rule("mcon_space"), margin_mcon, margin_mcon)
    for side in columns:
        cut_array(cell, "licon", side, rule("licon"), rule("licon_space"), margin_licon, rule("licon_space"))
        cut_array(cell, "mcon", side, rule("mcon"), rule("mcon_space"), margin_mcon, rule("mcon_space"))

    if well:
        add(cell, well, outer.grown(rule("nwell_ntap")))
    label(cell, "met1_label", net, rows[1])
    return outer


def guard(name, kind, inner_width, inner_height):
    """A lone ring around an empty box of the given size in um, with its subcircuit."""
    from tiara.netlist import Subcircuit

    inner = Box(0, 0, snap_up(round(inner_width * 1000)), snap_up(round(inner_height * 1000)))
    cell = gdstk.Cell(name)
    draw_guard(cell, kind, inner)
    return cell, Subcircuit(name, ["B"], [], generator="tiara.layout.guard", parameters=dict(kind=kind, inner_width=inner_width, inner_height=inner_height))
