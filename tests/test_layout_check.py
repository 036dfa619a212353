"""Layout check: guard rings and end dummies."""

import os
import shutil
import subprocess
import sys

import gdstk
import klayout.db as db
import pytest

from conftest import CASES, ROOT
from tiara import build, kit
from tiara.checks.layout import extract_nets
from tiara.layout.fet import IMPLANT, RING, fet, sd_width
from tiara.layout.guard import draw_guard, guard, ring_width
from tiara.layout.shapes import NM, Box, add, bounds, cut_array, grid_nm, rule, to_nm

FAULTS = ROOT / "tests" / "faults"

# synthetic rows, in nm
GATE_LENGTH = 500
DIFF_HEIGHT = 1000
ISLAND_GAP = 500
GATE_DROP = 600
BUS_OFFSET = 400
BUS_PITCH = 500
BUS_WIDTH = 300
ROW_GAP = 600
RING_CLEARANCE = 400

# an island is a sequence of nets: s/d, gate, s/d, gate, ..., s/d
DUMMY = ("B", "B", "B")
ABBA = ("DA", "GA", "S", "GB", "DB", "GB", "S", "GA", "DA")
BAAB = ("DB", "GB", "S", "GA", "DA", "GA", "S", "GB", "DB")
MIRROR = ("S", "G", "D1", "G", "S", "G", "D2", "G", "S")
SINGLE = ("S", "G", "D", "G", "S", "G", "D", "G", "S")


def draw_bus(cell, nodes, y, reach):
    """Join the li columns of one net by a met1 bus at height y."""
    mcon, half = rule("mcon"), BUS_WIDTH // 2
    xs = [x for x, _ in nodes]
    x0, x1 = reach if reach else (min(xs) - half, max(xs) + half)
    add(cell, "met1", Box(x0, y - half, x1, y + half))
    for x, li_end in nodes:
        add(cell, "mcon", Box(x - mcon // 2, y - mcon // 2, x + mcon // 2, y + mcon // 2))
        add(cell, "li", Box(x - mcon // 2, min(y - mcon // 2, li_end), x + mcon // 2, max(y + mcon // 2, li_end)))


def draw_row(cell, kind, islands, y):
    """Draw one row of islands with its bottom at y; return its buses and extent."""
    strip, licon = sd_width(), rule("licon")
    above, below, drawn = {}, {}, []
    x = 0
    for nodes in islands:
        gates = len(nodes) // 2
        diff = add(cell, "diff", Box(x, y, x + gates * GATE_LENGTH + (gates + 1) * strip, y + DIFF_HEIGHT))
        add(cell, IMPLANT[kind], diff.grown(rule("implant_diff")))
        drawn.append(diff)
        for index, net in enumerate(nodes):
            left = x + (index // 2) * (strip + GATE_LENGTH) + (index % 2) * strip

            # source or drain column
            if index % 2 == 0:
                center = left + strip // 2
                column = Box(center - licon // 2, y, center + licon // 2, y + DIFF_HEIGHT)
                cuts = cut_array(cell, "licon", column, licon, rule("licon_space"), 0, rule("diff_licon_end"))
                above.setdefault(net, []).append((center, bounds(cuts).y0 - rule("li_licon_end")))
                continue

            # gate with its contact below the diffusion
            center = left + GATE_LENGTH // 2
            poly = add(cell, "poly", Box(left, y - GATE_DROP, left + GATE_LENGTH, y + DIFF_HEIGHT + rule("poly_overhang")))
            contact = Box(center - licon // 2, poly.y0 + rule("poly_licon"), center + licon // 2, poly.y0 + rule("poly_licon") + licon)
            add(cell, "licon", contact)
            below.setdefault(net, []).append((center, contact.y1 + rule("li_licon_end")))
            drawn.append(poly)
        x = diff.x1 + ISLAND_GAP

    top = y + DIFF_HEIGHT + BUS_OFFSET + len(above) * BUS_PITCH
    bottom = y - GATE_DROP - BUS_OFFSET - len(below) * BUS_PITCH
    drawn.append(Box(0, bottom, x - ISLAND_GAP, top))
    return above, below, bounds(drawn)


def gate_nets(islands):
    return {net for nodes in islands for net in nodes[1::2]}


def draw_rows(name, kind, rows, ring_kind=None, ring_net="B", ring=True):
    """Rows of islands in one ring, each net joined on met1 and the ring net tied to the ring."""
    cell = gdstk.Cell(name)
    placed, y = [], 0
    for islands in rows:
        above, below, extent = draw_row(cell, kind, islands, y)
        placed.append((above, below, y, extent))

        # leave room below the next row for its gate buses
        if len(placed) < len(rows):
            y = extent.y1 + ROW_GAP + GATE_DROP + BUS_OFFSET + BUS_PITCH * len(gate_nets(rows[len(placed)]))
    inner = bounds(item[3] for item in placed).grown(RING_CLEARANCE)
    to_ring = (inner.x0 - ring_width() // 2, inner.x1 + ring_width() // 2)

    # buses of every row, the ring net reaching into the ring's met1
    for above, below, row_y, _ in placed:
        for order, (net, nodes) in enumerate(above.items()):
            bus_y = row_y + DIFF_HEIGHT + BUS_OFFSET + order * BUS_PITCH + BUS_WIDTH // 2
            draw_bus(cell, nodes, bus_y, to_ring if net == ring_net else None)
        for order, (net, nodes) in enumerate(below.items()):
            bus_y = row_y - GATE_DROP - BUS_OFFSET - order * BUS_PITCH - BUS_WIDTH // 2
            draw_bus(cell, nodes, bus_y, to_ring if net == ring_net else None)

    if ring:
        draw_guard(cell, ring_kind or RING[kind], inner, net=ring_net)
    return cell


def ring_around(cell, kind):
    """Add a ring of the given tap type around everything in the cell."""
    (x0, y0), (x1, y1) = cell.bounding_box()
    inner = Box(to_nm(x0), to_nm(y0), to_nm(x1), to_nm(y1)).grown(RING_CLEARANCE)
    return draw_guard(cell, kind, inner)


def primitive(name):
    return lambda: build.CELLS[name]()[0]


# the check covers transistor cells; capacitors and resistors have no gate to find
PASSIVE_CELLS = sorted(name for name in build.CELLS if name.startswith(("mim", "res")))
TRANSISTOR_CELLS = sorted(name for name in build.CELLS if name not in PASSIVE_CELLS)


# cells with matched rows and an end dummy at each row end
MATCHED_CELLS = {
    "abba_n": lambda: draw_rows("abba_n", "n", [[DUMMY, ABBA, DUMMY], [DUMMY, BAAB, DUMMY]]),
    "abba_p": lambda: draw_rows("abba_p", "p", [[DUMMY, ABBA, DUMMY], [DUMMY, BAAB, DUMMY]]),
    "row_mirror_n": lambda: draw_rows("row_mirror_n", "n", [[DUMMY, MIRROR, DUMMY]]),
    **{name: primitive(name) for name in build.CELLS if name.startswith(("pair_", "mirror"))},
}

CLEAN_CELLS = {
    **{name: primitive(name) for name in TRANSISTOR_CELLS},
    **MATCHED_CELLS,
    "single_n": lambda: draw_rows("single_n", "n", [[SINGLE]]),
}


def write_gds(path, *cells):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    for cell in cells:
        library.add(cell, *cell.dependencies(True))
    library.write_gds(path)
    return path


def run(command, *arguments, env=None):
    words = [sys.executable, *command, *map(str, arguments)]
    print("running", " ".join(words[1:]))
    result = subprocess.run(words, cwd=ROOT, capture_output=True, text=True, timeout=300,
                            env=dict(os.environ, **(env or {})))
    print(result.stdout + result.stderr, end="")
    print(f"exit {result.returncode}")
    return result


def check(*files, env=None):
    return run(["-m", "tiara.checks.layout"], *files, env=env)


def fault(script, *arguments):
    return run([str(FAULTS / script)], *arguments)


def lines_with(result, words):
    return [line for line in (result.stdout + result.stderr).splitlines() if words in line]


@pytest.fixture
def built_copy(tmp_path):
    """Write a cell from its building function to a fresh GDS file."""
    def write(builder):
        cell = builder()
        return write_gds(tmp_path / f"{cell.name}.gds", cell)
    return write


# clean cells

@pytest.mark.parametrize("name", sorted(CLEAN_CELLS))
def test_clean_cell_passes(built_copy, name):
    result = check(built_copy(CLEAN_CELLS[name]))
    assert result.returncode == 0
    assert result.stdout.splitlines()[-1].startswith("layout check clean:")


def test_matched_rows_are_counted(built_copy):
    result = check(built_copy(MATCHED_CELLS["abba_n"]))
    assert result.returncode == 0
    assert "12 devices, 1 ring and 2 matched rows checked" in result.stdout


def test_built_primitives_pass(built):
    files = [built / "gds" / f"{name}.gds" for name in TRANSISTOR_CELLS]
    blocks = [built / "gds" / f"{name}.gds" for name in build.LAYOUTS]
    passive = [built / "gds" / f"{name}.gds" for name in PASSIVE_CELLS]
    assert sorted((built / "gds").glob("*.gds")) == sorted(files + blocks + passive)
    result = check(*files)
    assert result.returncode == 0
    assert f"checked in {len(files)} files" in result.stdout


# the op-amps, flattened from their parts

OPAMP_PARTS = {"opamp_nmos": ("pair", "load", "stage", "sinks"),
               "opamp_pmos": ("pair", "load", "stage", "sinks", "reference")}

# devices counted from the sizes: the NMOS op-amp's pair of 2 x 14 fingers and 4 end dummies, load of 4 fingers
# and 2 dummies, M6 of 8 fingers, sources of 16 units of 2 fingers and 4 dummies; the dual's pair of 2 x 48 and 4,
# load and reference of 4 and 2 each, M6 of 16, sources of 17 units, one dummy unit and 4 dummies
OPAMP_COUNTS = {"opamp_nmos": "82 devices, 7 rings and 5 matched rows", "opamp_pmos": "168 devices, 8 rings and 6 matched rows"}


@pytest.mark.parametrize("block", sorted(OPAMP_PARTS))
def test_built_opamp_passes(built, block):
    result = check(built / "gds" / f"{block}.gds")
    assert result.returncode == 0
    assert f"{OPAMP_COUNTS[block]} checked in 1 file" in result.stdout


@pytest.mark.parametrize("block, part", [(block, part) for block, parts in OPAMP_PARTS.items() for part in parts])
def test_opamp_with_a_ring_cut_fails(built, tmp_path, block, part):
    path = tmp_path / f"{block}.gds"
    shutil.copy(built / "gds" / f"{block}.gds", path)
    assert fault("remove_guard.py", path, "--cell", f"{block}_{part}").returncode == 0
    result = check(path)
    assert result.returncode == 1
    assert lines_with(result, "guard ring missing around")
    assert not lines_with(result, "dummy missing")


@pytest.mark.parametrize("block, part, end", [("opamp_nmos", "pair", "left"), ("opamp_nmos", "sinks", "right"),
                                              ("opamp_nmos", "load", "left"), ("opamp_pmos", "pair", "right"),
                                              ("opamp_pmos", "sinks", "left"), ("opamp_pmos", "load", "right"),
                                              ("opamp_pmos", "reference", "left")])
def test_opamp_with_a_dummy_dropped_fails(built, tmp_path, block, part, end):
    path = tmp_path / f"{block}.gds"
    shutil.copy(built / "gds" / f"{block}.gds", path)
    assert fault("remove_dummy.py", path, "--cell", f"{block}_{part}", "--end", end).returncode == 0
    result = check(path)
    assert result.returncode == 1
    missing = lines_with(result, "dummy missing")
    assert len(missing) == 1
    assert f"dummy missing at the {end} end of the row" in missing[0]


@pytest.mark.parametrize("script", ["remove_guard.py", "remove_dummy.py"])
def test_fault_script_on_unknown_cell_fails(built, tmp_path, script):
    path = tmp_path / "opamp_nmos.gds"
    shutil.copy(built / "gds" / "opamp_nmos.gds", path)
    before = path.read_bytes()
    result = fault(script, path, "--cell", "opamp_nmos_nothing")
    assert result.returncode != 0
    assert "no cell opamp_nmos_nothing in the file" in result.stderr
    assert path.read_bytes() == before


@pytest.mark.parametrize("name", PASSIVE_CELLS)
def test_passive_cell_cannot_be_checked(built_copy, name):
    result = check(built_copy(primitive(name)))
    assert result.returncode == 2
    assert "holds no device" in result.stdout + result.stderr


def test_hierarchical_cell_passes(tmp_path):
    device = fet("unit", "n", w=1, l=0.5, fingers=2, ring=False)[0]
    top = gdstk.Cell("top")
    top.add(gdstk.Reference(device), gdstk.Reference(device, (0, 10)))
    ring_around(top, "p")
    result = check(write_gds(tmp_path / "top.gds", top))
    assert result.returncode == 0
    assert "4 devices, 1 ring and 0 matched rows" in result.stdout


def test_instances_of_one_cell_keep_their_own_nets(tmp_path):
    # two unconnected units of one cell in one row are two transistors, so the row needs dummies
    unit = draw_rows("unit", "n", [[("S", "G", "D", "G", "S")]], ring=False)
    top = gdstk.Cell("top")
    top.add(gdstk.Reference(unit), gdstk.Reference(unit, (5, 0)))
    ring_around(top, "p")
    result = check(write_gds(tmp_path / "top.gds", top))
    assert result.returncode == 1
    assert "4 devices, 1 ring and 1 matched row" in result.stdout
    assert len(lines_with(result, "dummy missing")) == 2


@pytest.mark.parametrize("stack, joined", [
    (("met1", "via", "met2", "via2"), True),
    (("met1", "via", "met2"), False),
])
def test_nets_run_through_the_via_stack(stack, joined):
    # two met1 pads joined by a met3 strip, through the stack drawn over each pad
    layers = kit.layers()
    layout = db.Layout()
    top = layout.create_cell("stack")
    pads = [db.Box(0, 0, 1000, 1000), db.Box(5000, 0, 6000, 1000)]
    for pad in pads:
        for name in stack:
            top.shapes(layout.layer(*layers[name])).insert(pad.enlarged(-300, -300) if "via" in name else pad)
    top.shapes(layout.layer(*layers["met3"])).insert(db.Box(0, 0, 6000, 1000))
    l2n, shapes = extract_nets(layout, top, layers)
    nets = {l2n.probe_net(shapes["met1"], pad.center()).cluster_id for pad in pads}
    print(f"pads with {', '.join(stack)} under met3: {len(nets)} nets")
    assert (len(nets) == 1) == joined


# guard ring

@pytest.mark.parametrize("name", sorted(CLEAN_CELLS))
def test_removed_ring_fails(built_copy, name):
    path = built_copy(CLEAN_CELLS[name])
    assert fault("remove_guard.py", path).returncode == 0
    result = check(path)
    assert result.returncode == 1
    assert lines_with(result, "guard ring missing around")
    assert result.stdout.splitlines()[-1].startswith("layout check failed:")


def test_removed_ring_of_built_cell_fails(built, tmp_path):
    path = tmp_path / "fet_n.gds"
    shutil.copy(built / "gds" / "fet_n.gds", path)
    assert fault("remove_guard.py", path).returncode == 0
    result = check(path)
    assert result.returncode == 1
    assert len(lines_with(result, "guard ring missing around nfet at (")) == 8


def open_ring(cell, gap):
    """Shorten the tap of the ring's left column by gap nm at its top end."""
    tap = kit.layers()["tap"]
    pieces = [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == tap]
    # the left column is the piece whose right edge lies furthest left
    column = min(pieces, key=lambda piece: piece.bounding_box()[1][0])
    (x0, y0), (x1, y1) = column.bounding_box()
    cell.remove(column)
    cell.add(gdstk.rectangle((x0, y0), (x1, y1 - gap / NM), layer=tap[0], datatype=tap[1]))
    return cell


@pytest.mark.parametrize("name", ["fet_n", "abba_n"])
@pytest.mark.parametrize("steps, code", [(0, 0), (1, 1)])
def test_ring_gap_of_one_grid_step(built_copy, name, steps, code):
    gap = steps * grid_nm()
    print(f"{name}: ring with a gap of {gap} nm")
    result = check(built_copy(lambda: open_ring(CLEAN_CELLS[name](), gap)))
    assert result.returncode == code
    assert bool(lines_with(result, "guard ring missing")) == bool(steps)


def test_pfet_in_ntap_ring_passes(tmp_path):
    cell = fet("pfet_ntap", "p", w=1, l=0.5, fingers=2, ring=False)[0]
    ring_around(cell, "n")
    result = check(write_gds(tmp_path / "pfet_ntap.gds", cell))
    assert result.returncode == 0


@pytest.mark.parametrize("kind, tap, name", [("p", "p", "pfet"), ("n", "n", "nfet")])
def test_fet_in_ring_of_wrong_tap_fails(tmp_path, kind, tap, name):
    cell = fet("wrong_ring", kind, w=1, l=0.5, fingers=2, ring=False)[0]
    ring_around(cell, tap)
    result = check(write_gds(tmp_path / "wrong_ring.gds", cell))
    assert result.returncode == 1
    assert len(lines_with(result, f"guard ring missing around {name} at")) == 2


def test_pfet_row_in_ptap_ring_fails(built_copy):
    result = check(built_copy(lambda: draw_rows("row_p", "p", [[DUMMY, ABBA, DUMMY]], ring_kind="p")))
    assert result.returncode == 1
    assert len(lines_with(result, "guard ring missing around pfet")) == 6


# end dummies

# mirror2_p's lower row ends on the right in the dummy unit that evens its 17 units, behind the end dummy
DUMMY_UNIT_ENDS = {("mirror2_p", "right")}


@pytest.mark.parametrize("name, end", [(name, end) for end in ("left", "right") for name in sorted(MATCHED_CELLS)
                                       if (name, end) not in DUMMY_UNIT_ENDS])
def test_removed_dummy_fails(built_copy, name, end):
    path = built_copy(MATCHED_CELLS[name])
    assert fault("remove_dummy.py", path, "--end", end).returncode == 0
    result = check(path)
    assert result.returncode == 1
    missing = lines_with(result, "dummy missing")
    assert len(missing) == 1
    assert f"dummy missing at the {end} end of the row at y = " in missing[0]


def test_dummy_unit_at_the_row_end_stands_as_a_dummy(built_copy):
    path = built_copy(MATCHED_CELLS["mirror2_p"])

    # the end dummy and then each finger of the dummy unit go; the row is short of a dummy only after all three
    for removed in range(1, 4):
        assert fault("remove_dummy.py", path, "--end", "right").returncode == 0
        result = check(path)
        missing = lines_with(result, "dummy missing")
        if removed < 3:
            assert result.returncode == 0 and not missing
        else:
            assert result.returncode == 1
            assert len(missing) == 1 and "dummy missing at the right end of the row" in missing[0]


def test_removed_dummy_names_the_lowest_row(built_copy):
    path = built_copy(MATCHED_CELLS["abba_n"])
    assert fault("remove_dummy.py", path).returncode == 0
    result = check(path)
    assert lines_with(result, "dummy missing at the left end of the row at y = 0.500 um")


def test_removed_finger_of_single_transistor_passes(built, tmp_path):
    path = tmp_path / "fet_n.gds"
    shutil.copy(built / "gds" / "fet_n.gds", path)
    assert fault("remove_dummy.py", path).returncode == 0
    result = check(path)
    assert result.returncode == 0
    assert "7 devices" in result.stdout


def test_mirror_row_without_dummies_fails(built_copy):
    result = check(built_copy(lambda: draw_rows("bare_mirror", "n", [[MIRROR]])))
    assert result.returncode == 1
    assert len(lines_with(result, "dummy missing at the left end")) == 1
    assert len(lines_with(result, "dummy missing at the right end")) == 1


def test_end_gate_tied_off_the_ring_is_no_dummy(built_copy):
    # the left end gate and its sides share one net, but that net is not the ring's
    result = check(built_copy(lambda: draw_rows("tied_off", "n", [[("Z", "Z", "Z"), ABBA, DUMMY]])))
    assert result.returncode == 1
    assert len(lines_with(result, "dummy missing at the left end")) == 1
    assert not lines_with(result, "right end")


def test_floating_dummy_gate_fails(built_copy):
    result = check(built_copy(lambda: draw_rows("floating", "n", [[DUMMY, ABBA, ("B", "X", "B")]])))
    assert result.returncode == 1
    assert len(lines_with(result, "dummy missing at the right end")) == 1


# inputs that cannot be checked

def test_garbled_file_fails():
    result = check(CASES / "garbled.gds")
    assert result.returncode == 2
    assert lines_with(result, "not a GDS file")


def test_missing_file_fails(tmp_path):
    result = check(tmp_path / "nothing.gds")
    assert result.returncode == 2
    assert lines_with(result, "file not found")


def test_empty_file_fails():
    assert (CASES / "empty.gds").stat().st_size == 0
    result = check(CASES / "empty.gds")
    assert result.returncode == 2
    assert lines_with(result, "file is empty (0 bytes)")


def test_truncated_file_fails(built, tmp_path):
    data = (built / "gds" / "fet_n.gds").read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(data[: len(data) // 2])
    result = check(path)
    assert result.returncode == 2
    assert lines_with(result, "GDS cannot be read")


def test_library_without_cells_fails(tmp_path):
    result = check(write_gds(tmp_path / "no_cell.gds"))
    assert result.returncode == 2
    assert lines_with(result, "no top cell")


def test_cell_without_shapes_fails(tmp_path):
    result = check(write_gds(tmp_path / "blank.gds", gdstk.Cell("blank")))
    assert result.returncode == 2
    assert lines_with(result, "top cell blank holds no shapes")


def test_ring_without_device_fails(tmp_path):
    result = check(write_gds(tmp_path / "ring.gds", guard("ring", "p", 2, 3)[0]))
    assert result.returncode == 2
    assert lines_with(result, "holds no device")


def test_two_top_cells_fail(tmp_path):
    first, second = (build.CELLS[name]()[0] for name in ("fet_n", "fet_p"))
    result = check(write_gds(tmp_path / "two.gds", first, second))
    assert result.returncode == 2
    assert lines_with(result, "2 top cells (fet_n, fet_p), expected exactly one")


def test_unknown_kit_fails(built):
    result = check(built / "gds" / "fet_n.gds", env={"PDK": "nokit"})
    assert result.returncode == 2
    assert lines_with(result, "nokit")


def test_no_file_given_fails():
    assert check().returncode == 2


def test_one_bad_file_fails_the_run(built, tmp_path):
    clean = built / "gds" / "fet_n.gds"
    result = check(clean, tmp_path / "nothing.gds")
    assert result.returncode == 2
    assert result.stdout.splitlines()[-1] == "layout check failed: 1 of 2 files could not be checked"

    broken = tmp_path / "fet_p.gds"
    shutil.copy(built / "gds" / "fet_p.gds", broken)
    assert fault("remove_guard.py", broken).returncode == 0
    result = check(clean, broken)
    assert result.returncode == 1
    assert result.stdout.splitlines()[-1] == "layout check failed: 8 problems in 1 of 2 files"


# fault scripts on inputs they cannot use

@pytest.mark.parametrize("script", ["remove_guard.py", "remove_dummy.py"])
def test_fault_script_states_its_purpose(script):
    lines = (FAULTS / script).read_text().splitlines()
    assert lines[0].startswith("#!")
    assert "Deliberate test bug for the layout check's faults" in lines[1]


@pytest.mark.parametrize("script", ["remove_guard.py", "remove_dummy.py"])
def test_fault_script_on_missing_file_fails(tmp_path, script):
    result = fault(script, tmp_path / "nothing.gds")
    assert result.returncode != 0
    assert "file not found" in result.stderr


def test_remove_guard_without_tap_fails(tmp_path):
    path = write_gds(tmp_path / "bare.gds", fet("bare", "n", w=1, l=0.5, fingers=1, ring=False)[0])
    before = path.read_bytes()
    result = fault("remove_guard.py", path)
    assert result.returncode != 0
    assert "no tap shape to delete" in result.stderr
    assert path.read_bytes() == before


def test_remove_dummy_without_gate_fails(tmp_path):
    path = write_gds(tmp_path / "ring.gds", guard("ring", "p", 2, 3)[0])
    result = fault("remove_dummy.py", path)
    assert result.returncode != 0
    assert "no gate to delete" in result.stderr


def test_fault_script_on_garbled_file_fails():
    result = fault("remove_guard.py", CASES / "garbled.gds")
    assert result.returncode != 0
    assert "not a GDS file" in result.stderr
