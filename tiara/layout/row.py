"""Finger rows, bars and links shared by the matched structures."""

from dataclasses import dataclass, field

from tiara.layout.fet import IMPLANT, sd_width
from tiara.layout.shapes import Box, add, cut_array, cuts_along, rule, to_nm

# clearances beyond the kit's minimum, in nm
HEAD_GAP = 60
BAR_GAP = 200
LINK_GAP = 300
OUTWARD_GAP = 300
STRAP_OVERRUN = 30


def strap_width():
    """A met1 strap or met2 bar that holds one via with the side enclosure."""
    return rule("via") + 2 * max(rule("met1_via"), rule("met2_via"))


def via_end():
    """How far a strap runs past its via at the end that stops there."""
    return max(rule("met1_via_end"), rule("met2_via_end"))


@dataclass
class Island:
    """One diffusion: a gate net for each finger and a net for each region between them.

    ties lists (finger, region) pairs whose gate is joined to that region on met1 at the head,
    as for a shorted dummy or a diode.
    """

    gates: list
    regions: list
    ties: list = field(default_factory=list)

    def __post_init__(self):
        if len(self.regions) != len(self.gates) + 1:
            raise ValueError(f"an island of {len(self.gates)} fingers needs {len(self.gates) + 1} region nets")


@dataclass
class Strap:
    """A met1 strap of one net, centred at x, for bars and links to land on."""

    net: str
    x: int
    box: Box


@dataclass
class RowPlan:
    """Where a drawn row's straps lie, in the cell's frame."""

    regions: list
    gates: list


class Frame:
    """Local row coordinates: the diffusion starts at y = 0 and outward is +y."""

    def __init__(self, base, flipped):
        self.base, self.flipped = base, flipped

    def box(self, x0, y0, x1, y1):
        if self.flipped:
            return Box(x0, self.base - y0, x1, self.base - y1)
        return Box(x0, self.base + y0, x1, self.base + y1)


def head_levels():
    """Inward depths of a gate head's poly contact, its mcon and the bottom of its met1 pad."""
    licon_top = rule("pc_diff_space") + HEAD_GAP
    mcon_top = licon_top + rule("licon") + rule("li_licon_end")
    return licon_top, mcon_top, mcon_top + rule("mcon") + rule("met1_mcon_end")


def head_depth():
    """Inward depth of a gate head below the diffusion, to the bottom of its met1 pad."""
    return head_levels()[2]


def stack_bars(nets, y):
    """Horizontal bar boxes from y outward, one for each net, and the y just past the last."""
    bar, boxes = strap_width(), {}
    for net in nets:
        boxes[net] = Box(0, y, 0, y + bar)
        y += bar + BAR_GAP
    return boxes, y - BAR_GAP + STRAP_OVERRUN


def row_width(islands, l):
    """Length of a row of islands in nm."""
    strip, length = sd_width(), to_nm(l)
    total = 0
    for island in islands:
        total += len(island.gates) * length + (len(island.gates) + 1) * strip
    return total + (len(islands) - 1) * island_space()


def island_space():
    return rule("difftap_space")


def draw_row(cell, kind, w, l, islands, x0, frame, region_reach, gate_reach):
    """Draw islands of fingers in a row, with every gate contacted on its own head.

    region_reach and gate_reach give, for each net, the local y that its straps run to:
    outward (positive) for source and drain regions, inward (negative) for gates. A region
    net missing from region_reach is strapped over its contacts only, and a gate net missing
    from gate_reach gets a bare pad, which suits a tied dummy or diode.
    """
    width, length, strip = to_nm(w), to_nm(l), sd_width()
    pitch = strip + length
    licon, mcon = rule("licon"), rule("mcon")
    strap = strap_width()
    regions, gates, diffusions = [], [], []

    licon_top, mcon_top, pad_bottom = head_levels()
    x = x0
    for island in islands:
        fingers = len(island.gates)
        diff = add(cell, "diff", frame.box(x, 0, x + fingers * length + (fingers + 1) * strip, width))
        diffusions.append(diff)
        region_straps = []

        # source and drain strips, strapped outward on met1
        tied = {region for _, region in island.ties}
        for index, net in enumerate(island.regions):
            if net not in region_reach and index not in tied:
                raise ValueError(f"region {index} on {net} has neither a strap reach nor a tie")
            centre = x + index * pitch + strip // 2
            column = Box(centre - licon // 2, 0, centre + licon // 2, width)
            cut_array(cell, "licon", frame.box(column.x0, column.y0, column.x1, column.y1), licon,
                      rule("licon_space"), 0, rule("diff_licon_end"))
            li_strip = Box(column.x0, rule("diff_licon_end") - rule("li_licon_end"), column.x1,
                           width - rule("diff_licon_end") + rule("li_licon_end"))
            add(cell, "li", frame.box(li_strip.x0, li_strip.y0, li_strip.x1, li_strip.y1))
            mcon_rows = cuts_along(li_strip.y0, li_strip.y1, mcon, rule("mcon_space"), 0)
            for y in mcon_rows:
                add(cell, "mcon", frame.box(centre - mcon // 2, y, centre + mcon // 2, y + mcon))
            low = mcon_rows[0] - rule("met1_mcon_end")
            high = region_reach.get(net, mcon_rows[-1] + mcon + rule("met1_mcon_end"))
            metal = add(cell, "met1", frame.box(centre - strap // 2, low, centre + strap // 2, high))
            region_straps.append(Strap(net, centre, metal))

        # gate fingers, each with a contacted head inward of the diffusion
        for index, net in enumerate(island.gates):
            left = x + strip + index * pitch
            add(cell, "poly", frame.box(left, -(licon_top + licon + rule("poly_licon_end")), left + length,
                                        width + rule("poly_overhang")))
            cut_array(cell, "licon", frame.box(left, -(licon_top + licon), left + length, -licon_top), licon,
                      rule("licon_space"), rule("poly_licon_end"), 0)
            centre = left + length // 2
            add(cell, "li", frame.box(left + rule("poly_licon_end") - rule("li_licon_end"), -(mcon_top + mcon),
                                      left + length - rule("poly_licon_end") + rule("li_licon_end"), -licon_top))
            add(cell, "mcon", frame.box(centre - mcon // 2, -(mcon_top + mcon), centre + mcon // 2, -mcon_top))
            reach = gate_reach.get(net, -pad_bottom)
            pad = add(cell, "met1", frame.box(centre - strap // 2, reach, centre + strap // 2,
                                              -(mcon_top - rule("met1_mcon_end"))))
            gates.append(Strap(net, centre, pad))

        # ties from a gate head to a region strap
        for finger, region in island.ties:
            if island.gates[finger] != island.regions[region]:
                raise ValueError(f"finger {finger} on {island.gates[finger]} cannot tie to region {region} "
                                 f"on {island.regions[region]}")
            gate_x = x + strip + finger * pitch + length // 2
            region_x = region_straps[region].x
            low, high = min(gate_x, region_x) - strap // 2, max(gate_x, region_x) + strap // 2
            add(cell, "met1", frame.box(low, -pad_bottom, high, -(mcon_top - rule("met1_mcon_end"))))
            add(cell, "met1", frame.box(region_x - strap // 2, -pad_bottom, region_x + strap // 2, width // 2))

        regions.extend(region_straps)
        x = diff.x1 + island_space()

    # implant and threshold marker over the whole row
    whole = diffusions[0]
    for diff in diffusions[1:]:
        whole = whole.union(diff)
    add(cell, IMPLANT[kind], whole.grown(rule("implant_diff")))
    add(cell, "lvtn", whole.grown(rule("lvtn_gate")))
    npc_local = Box(whole.x0, -(licon_top + licon + rule("npc_licon")), whole.x1, -(licon_top - rule("npc_licon")))
    add(cell, "npc", frame.box(npc_local.x0 + strip - rule("npc_licon"), npc_local.y0,
                               npc_local.x1 - strip + rule("npc_licon"), npc_local.y1))
    return RowPlan(regions=regions, gates=gates)


def draw_via(cell, x, y):
    """Draw one via centred at (x, y)."""
    half = rule("via") // 2
    add(cell, "via", Box(x - half, y - half, x + half, y + half))


def draw_bar(cell, net, y0, straps, x_range=None):
    """Draw a met2 bar from y0 upward with a via on every strap of its net; return the bar."""
    bar = strap_width()
    size = rule("via")
    xs = [strap.x for strap in straps if strap.net == net]
    if not xs:
        raise ValueError(f"bar {net} has no strap to land on")
    low = min(xs) - size // 2 - via_end()
    high = max(xs) + size // 2 + via_end()
    if x_range:
        low, high = min(low, x_range[0]), max(high, x_range[1])
    box = add(cell, "met2", Box(low, y0, high, y0 + bar))
    for x in xs:
        draw_via(cell, x, y0 + bar // 2)
    return box


def draw_link(cell, x, bars):
    """Draw a met1 riser at x joining bars of one net, with a via on each."""
    strap = strap_width()
    low = min(bar.y0 for bar in bars)
    high = max(bar.y1 for bar in bars)
    add(cell, "met1", Box(x - strap // 2, low - STRAP_OVERRUN, x + strap // 2, high + STRAP_OVERRUN))
    for bar in bars:
        draw_via(cell, x, (bar.y0 + bar.y1) // 2)
