"""Guard-ring and end-dummy check."""

import argparse
import sys
import traceback
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from tiara import kit

GDS_HEADER = b"\x00\x06\x00\x02"

CONDUCTORS = ("poly", "tap", "licon", "li", "mcon", "met1", "via", "met2", "via2", "met3")

CONNECTIONS = (
    ("poly", "licon"),
    ("sd", "licon"),
    ("tap", "licon"),
    ("licon", "li"),
    ("li", "mcon"),
    ("mcon", "met1"),
    ("met1", "via"),
    ("via", "met2"),
    ("met2", "via2"),
    ("via2", "met3"),
)

# device type -> tap type of its guard ring
RING_KIND = {"nfet": "p-tap", "pfet": "n-tap"}


class LayoutError(Exception):
    """The file cannot be checked."""


@dataclass
class Enclosure:
    """One hole of a closed tap ring."""

    ring: int
    kind: str
    hole: db.Region
    area: int
    net: object


@dataclass
class Device:
    kind: str
    box: db.Box
    gate: object
    left: object
    right: object
    enclosure: Enclosure | None

    @property
    def dummy(self):
        # without a ring the device is flagged already, so the ring is left out
        nets = {self.gate, self.left, self.right}
        if self.enclosure is not None:
            nets.add(self.enclosure.net)
        return len(nets) == 1 and None not in nets

    @property
    def signature(self):
        return self.gate, frozenset((self.left, self.right))


@dataclass
class Report:
    cell: str
    devices: int
    rings: int
    matched_rows: int
    problems: list


def read_layout(path):
    """Read one GDS file and return its layout and single top cell."""
    path = Path(path)
    if not path.exists():
        raise LayoutError("file not found")
    if not path.is_file():
        raise LayoutError("not a file")
    if path.stat().st_size == 0:
        raise LayoutError("file is empty (0 bytes)")
    with path.open("rb") as stream:
        if stream.read(len(GDS_HEADER)) != GDS_HEADER:
            raise LayoutError("not a GDS file (it does not start with a GDS header record)")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"GDS cannot be read: {str(error).removesuffix(' in Layout.read')}") from None

    tops = layout.top_cells()
    if not tops:
        raise LayoutError("GDS holds no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise LayoutError(f"GDS holds {len(tops)} top cells ({names}), expected exactly one")
    top = tops[0]
    if top.bbox().empty():
        raise LayoutError(f"top cell {top.name} holds no shapes")
    return layout, top


def layer_index(layout, layers, name):
    number, datatype = layers[name]
    return layout.layer(number, datatype)


def flat_region(layout, top, layers, name):
    return db.Region(top.begin_shapes_rec(layer_index(layout, layers, name))).merged()


def inner_point(polygon):
    """A point inside a polygon, for probing nets."""
    center = polygon.bbox().center()
    if polygon.inside(center):
        return center
    pieces = polygon.decompose_trapezoids()
    return max(pieces, key=lambda piece: piece.area()).bbox().center()


def extract_nets(layout, top, layers):
    """Extract the nets of the sky130 stack from poly and diffusion up to met3."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    shapes = {name: l2n.make_layer(layer_index(layout, layers, name), name) for name in CONDUCTORS + ("diff",)}

    # split the diffusion at every gate into its source and drain pieces
    shapes["sd"] = shapes["diff"] - shapes["poly"]
    l2n.register(shapes["sd"], "sd")

    for name in CONDUCTORS + ("sd",):
        l2n.connect(shapes[name])
    for lower, upper in CONNECTIONS:
        l2n.connect(shapes[lower], shapes[upper])
    l2n.extract_netlist()
    return l2n, shapes


def probe(l2n, shapes, point):
    net = l2n.probe_net(shapes, point)
    return None if net is None else net.cluster_id


def find_rings(l2n, shapes, taps):
    """Every hole of every closed tap ring, with the ring's net."""
    enclosures, count = [], 0
    for kind, region in taps.items():
        for polygon in region.each():
            if polygon.holes() == 0:
                continue
            net = probe(l2n, shapes["tap"], inner_point(polygon))
            for index in range(polygon.holes()):
                hole = db.Polygon(list(polygon.each_point_hole(index)))
                enclosures.append(Enclosure(count, kind, db.Region(hole), hole.area(), net))
            count += 1
    return enclosures, count


def um(layout, value):
    return f"{value * layout.dbu:.3f}"


def where(layout, box):
    center = box.center()
    return f"({um(layout, center.x)}, {um(layout, center.y)}) um"


def find_devices(layout, l2n, shapes, gates, implants, enclosures, problems):
    """One device per gate polygon, with its type, nets and innermost ring."""
    devices = []
    for polygon in gates.each():
        box = polygon.bbox()
        gate = db.Region(polygon)
        kinds = [kind for kind, implant in implants.items() if not (gate & implant).is_empty()]
        if len(kinds) != 1:
            problems.append(f"device at {where(layout, box)} is not under exactly one of nsdm and psdm")
            continue
        kind = kinds[0]

        # probe one database unit outside the gate, on the split diffusion
        middle = box.center().y
        left = probe(l2n, shapes["sd"], db.Point(box.left - 1, middle))
        right = probe(l2n, shapes["sd"], db.Point(box.right + 1, middle))
        for side, net in (("left", left), ("right", right)):
            if net is None:
                problems.append(f"no diffusion at the {side} of the {kind} at {where(layout, box)}")

        holders = [enclosure for enclosure in enclosures
                   if enclosure.kind == RING_KIND[kind] and (gate - enclosure.hole).is_empty()]
        enclosure = min(holders, key=lambda holder: holder.area, default=None)
        if enclosure is None:
            problems.append(f"guard ring missing around {kind} at {where(layout, box)}")

        net = probe(l2n, shapes["poly"], inner_point(polygon))
        devices.append(Device(kind, box, net, left, right, enclosure))
    return devices


def check_dummies(layout, devices, problems):
    """Flag every matched row whose end gates are not dummies; return the matched row count."""
    rows = defaultdict(list)
    for device in devices:
        ring = None if device.enclosure is None else id(device.enclosure)
        rows[ring, device.box.bottom, device.box.top].append(device)

    matched = 0
    for (_, bottom, top), row in sorted(rows.items(), key=lambda item: (item[0][1], item[0][2])):
        row.sort(key=lambda device: device.box.left)
        if len({device.signature for device in row if not device.dummy}) < 2:
            continue
        matched += 1
        middle = um(layout, (bottom + top) / 2)
        for end, device in (("left", row[0]), ("right", row[-1])):
            if not device.dummy:
                x = um(layout, device.box.center().x)
                problems.append(f"dummy missing at the {end} end of the row at y = {middle} um "
                                f"(end gate at x = {x} um is not tied to the ring)")
    return matched


def check_layout(path, layers):
    """Check one GDS file and return its report."""
    layout, top = read_layout(path)

    # flatten in memory, because a net probed in a child cell is the same object for every instance
    top.flatten(True)

    region = {name: flat_region(layout, top, layers, name)
              for name in ("nwell", "diff", "tap", "psdm", "nsdm", "poly")}
    gates = (region["poly"] & region["diff"]).merged()
    if gates.is_empty():
        raise LayoutError(f"top cell {top.name} holds no device (no poly over diffusion)")
    taps = {
        "p-tap": (region["tap"] & region["psdm"]).merged(),
        "n-tap": (region["tap"] & region["nsdm"] & region["nwell"]).merged(),
    }
    implants = {"nfet": region["nsdm"], "pfet": region["psdm"]}

    l2n, shapes = extract_nets(layout, top, layers)
    problems = []
    enclosures, rings = find_rings(l2n, shapes, taps)
    devices = find_devices(layout, l2n, shapes, gates, implants, enclosures, problems)
    matched = check_dummies(layout, devices, problems)
    return Report(top.name, gates.count(), rings, matched, problems)


def plural(count, word):
    return f"{count} {word}{'' if count == 1 else 's'}"


def counts(devices, rings, matched):
    return f"{plural(devices, 'device')}, {plural(rings, 'ring')} and {plural(matched, 'matched row')}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tiara.checks.layout",
                                     description="Check the guard ring and end dummies of every device in GDS files.")
    parser.add_argument("files", nargs="+", metavar="FILE.gds")
    args = parser.parse_args(argv)

    try:
        layers = kit.layers()
    except kit.KitError as error:
        print(f"layout check cannot run: {error}", file=sys.stderr)
        return 2

    # check every file, counting problems and files that cannot be checked
    devices = rings = matched = problems = failed = broken = 0
    for name in args.files:
        try:
            report = check_layout(name, layers)
        except LayoutError as error:
            print(f"{name}: cannot check: {error}", file=sys.stderr, flush=True)
            broken += 1
            continue
        except Exception:
            traceback.print_exc()
            print(f"{name}: cannot check: the check crashed", file=sys.stderr, flush=True)
            broken += 1
            continue
        for line in report.problems:
            print(f"{name}: {report.cell}: {line}")
        print(f"{name}: {report.cell}: {counts(report.devices, report.rings, report.matched_rows)}, "
              f"{plural(len(report.problems), 'problem')}", flush=True)
        devices, rings, matched = devices + report.devices, rings + report.rings, matched + report.matched_rows
        problems += len(report.problems)
        failed += bool(report.problems)

    files = plural(len(args.files), "file")
    if broken:
        print(f"layout check failed: {broken} of {files} could not be checked")
        return 2
    if problems:
        print(f"layout check failed: {plural(problems, 'problem')} in {failed} of {files}")
        return 1
    print(f"layout check clean: {counts(devices, rings, matched)} checked in {files}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
