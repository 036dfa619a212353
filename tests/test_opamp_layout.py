"""Op-amp layouts from the primitives: floorplan, wiring, labels, DRC and LVS at other sizes, for both op-amps."""

import csv
import dataclasses
import subprocess
import sys

import klayout.db as db
import pytest

from conftest import ROOT, signoff, signoff_config
from tiara import kit
from tiara.layout import opamp
from tiara.views import floorplan, layout_picture
from tiara.sizing import schematic, sizes
from tiara.sizing.parts import parts
from layout_reader import load

BLOCKS = ("opamp_nmos", "opamp_pmos")
PARTS = {"opamp_nmos": {"pair", "load", "stage", "sinks", "rz", "cc", "rref"},
         "opamp_pmos": {"pair", "load", "stage", "sinks", "reference", "rz", "cc", "rref"}}
PORTS = {"VDD": "met2", "VSS": "met2", "INP": "met2", "INN": "met2", "OUT": "met2"}
INNER = {"opamp_nmos": {"N1": "met3", "OUT1": "met3", "TAIL": "met3", "BIAS": "met3", "CZ": "met4"},
         "opamp_pmos": {"N1": "met3", "OUT1": "met3", "TAIL": "met3", "BIAS": "met3", "PBIAS": "met3", "CZ": "met4"}}
WIRING = {"met1", "via", "met2", "via2", "met3", "via3", "met4"}
PAD = 500


def own_shapes(layout, top, name):
    index = layout.find_layer(*kit.layers()[name])
    if index is None:
        return []
    return [shape.bbox() for shape in top.shapes(index).each() if not shape.is_text()]


def top_labels(layout, top):
    found = {}
    for name in ("met1_label", "met2_label", "met3_label", "met4_label"):
        index = layout.find_layer(*kit.layers()[name])
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                found[shape.text.string] = (name.removesuffix("_label"), shape.text.trans.disp)
    return found


def committed(block):
    return sizes.read(schematic.sizes_path(block))


def block_parts(block, chosen=None):
    return parts(chosen or committed(block), block)


@pytest.fixture(scope="module", params=BLOCKS)
def built_opamp(built, request):
    layout, top = load(built / "gds" / f"{request.param}.gds")
    return layout, top


def block_of(top):
    return top.name


def test_parts_are_references(built_opamp):
    layout, top = built_opamp
    block = block_of(top)
    names = sorted(layout.cell(instance.cell_index).name for instance in top.each_inst())
    print(names)
    assert names == sorted(f"{block}_{part}" for part in PARTS[block])

    # the top cell draws wiring only
    drawn = {name for name in kit.layers() if own_shapes(layout, top, name)}
    assert drawn <= WIRING, f"top cell draws {sorted(drawn - WIRING)}"


def test_ports_and_inner_nets_are_labelled_on_their_metal(built_opamp):
    layout, top = built_opamp
    found = top_labels(layout, top)
    print(found)
    assert {net: layer for net, (layer, _) in found.items()} == {**PORTS, **INNER[block_of(top)]}
    for net, (layer, point) in found.items():
        under = [box for box in own_shapes(layout, top, layer) if box.contains(point)]
        assert under, f"label {net} lies on no {layer} shape of the top cell"


def test_outline_within_aspect_two(built_opamp):
    layout, top = built_opamp
    box = top.dbbox()
    aspect = max(box.width(), box.height()) / min(box.width(), box.height())
    print(f"outline {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2, aspect {aspect:.2f}")
    assert aspect <= 2


def test_wiring_directions(built_opamp):
    layout, top = built_opamp
    pad = PAD / 1000 / layout.dbu

    # met2 runs across and met3 up and down, apart from via pads
    for layer, along in (("met2", "width"), ("met3", "height")):
        for box in own_shapes(layout, top, layer):
            if box.width() <= pad and box.height() <= pad:
                continue
            across = box.height() if along == "width" else box.width()
            assert getattr(box, along)() >= across, f"{layer} shape {box} runs the wrong way"

    # met4 carries CZ alone
    index = layout.find_layer(*kit.layers()["met4"])
    met4 = db.Region(top.shapes(index)).merged()
    point = top_labels(layout, top)["CZ"][1]
    assert met4.count() == 1
    assert met4.interacting(db.Region(db.Box(point, point).enlarged(1))).count() == 1


def test_met1_stays_inside_the_parts(built_opamp):
    layout, top = built_opamp
    outlines = [instance.bbox() for instance in top.each_inst()]
    for box in own_shapes(layout, top, "met1"):
        assert any(outline.contains(box.p1) and outline.contains(box.p2) for outline in outlines), \
            f"met1 at {box} lies outside every part"


OTHER_SIZES = {"opamp_nmos": dict(pair_fingers=10, stage_fingers=10, stage_units=11, rz_count=6, cc_count=8),
               "opamp_pmos": dict(pair_fingers=40, stage_fingers=12, tail_units=4, stage_units=12, rz_count=6,
                                  cc_count=8)}


@pytest.mark.parametrize("block", BLOCKS)
def test_other_sizes_move_both_views(tmp_path, block):
    chosen = dataclasses.replace(committed(block), **OTHER_SIZES[block])
    gds, _ = opamp.write(block_parts(block, chosen), tmp_path, chosen.polarity, block)
    spice = tmp_path / f"{block}.spice"
    spice.write_text(schematic.opamp(chosen, block).render())
    config = signoff_config(tmp_path, gds, spice, cell=block)
    result = signoff("run", config, "--only", "drc,lvs", "--out", tmp_path / "signoff")
    assert result.returncode == 0
    assert "PASS  lvs" in result.stdout and "PASS  drc" in result.stdout


@pytest.mark.parametrize("block, fixtures", [("opamp_nmos", ("extracted", "parts_folder")),
                                             ("opamp_pmos", ("dual_extracted", "dual_parts_folder"))])
def test_extraction_within_the_budget(request, block, fixtures):
    (_, joined), parts_folder = (request.getfixturevalue(name) for name in fixtures)
    result = subprocess.run([sys.executable, "-m", "tiara.sizing.extracted", block, "--parts", str(parts_folder),
                             "--netlist", str(joined)], cwd=ROOT, capture_output=True, text=True)
    print(result.stdout + result.stderr)
    assert result.returncode == 0
    assert result.stdout.splitlines()[-1] == "every net within its budget"
    assert ("PBIAS " in result.stdout) is (block == "opamp_pmos")


@pytest.mark.parametrize("block, fixture", [("opamp_nmos", "extracted"), ("opamp_pmos", "dual_extracted")])
def test_joined_supplies_simulate_as_the_full_mesh(request, built, tmp_path, block, fixture):
    # second simulation: the ac bench at tt_room on Magic's whole rc netlist and on the joined one
    figures = {}
    for name, netlist in zip(("full", "joined"), request.getfixturevalue(fixture)):
        text = (ROOT / "signoff" / f"{block}.toml").read_text()
        for line, replacement in (('layout = "build/gds/{cell}.gds"', f'layout = "{built}/gds/{{cell}}.gds"'),
                                  ('extracted = "build/extracted/{cell}.spice"', f'extracted = "{netlist}"')):
            assert text.count(line) == 1, f"the configuration has no line {line}"
            text = text.replace(line, replacement)
        config = tmp_path / f"{name}.toml"
        config.write_text(text)
        result = signoff("sim", config, "ac", "--corner", "tt_room", "-j", "1", "--out", tmp_path / name)
        assert result.returncode in (0, 1)
        with open(tmp_path / name / "spec" / "values.csv") as handle:
            figures[name] = {row["row"]: float(row["value"]) for row in csv.DictReader(handle)
                             if row["netlist"] != "schematic"}
    print(figures)

    # the supply meshes move no figure by more than a rounding of the rows
    full, joined = figures["full"], figures["joined"]
    assert set(full) == set(joined) >= {"unity_gain_freq", "phase_margin", "dc_gain", "supply_current"}
    assert joined["unity_gain_freq"] == pytest.approx(full["unity_gain_freq"], rel=0.005)
    assert joined["supply_current"] == pytest.approx(full["supply_current"], rel=0.005)
    assert joined["phase_margin"] == pytest.approx(full["phase_margin"], abs=0.5)
    assert joined["dc_gain"] == pytest.approx(full["dc_gain"], abs=0.1)


@pytest.mark.parametrize("block", BLOCKS)
def test_picture_and_instance_table(built, tmp_path, block):
    png = layout_picture.draw(built / "gds" / f"{block}.gds", tmp_path / "layout.png", 300, 350)
    assert png.read_bytes().startswith(b"\x89PNG")
    _, plan = opamp.opamp(block_parts(block), committed(block).polarity, block)
    table = opamp.instance_table(plan, "abc1234", "test")
    print(table)
    assert table.startswith(".. Generated by test at commit abc1234")
    assert sum(line.startswith(tuple(PARTS[block])) for line in table.splitlines()) == len(PARTS[block])


@pytest.mark.parametrize("block", BLOCKS)
def test_floorplan_command_writes_the_block_table(tmp_path, block):
    out = tmp_path / "floorplan.rst"
    assert floorplan.main([block, str(out), "--commit", "abc1234"]) == 0
    text = out.read_text()
    assert text.startswith(f".. Generated by python -m tiara.views.floorplan {block} at commit abc1234")
    assert (f"{block}_reference" in text) is (block == "opamp_pmos")


def test_floorplan_command_refuses_an_unknown_block(tmp_path):
    with pytest.raises(SystemExit):
        floorplan.main(["opamp_none", str(tmp_path / "floorplan.rst"), "--commit", "abc1234"])
    assert not (tmp_path / "floorplan.rst").exists()


def test_picture_of_a_missing_layout_fails(tmp_path):
    assert layout_picture.main([str(tmp_path / "none.gds"), str(tmp_path / "out.png")]) == 1
    assert not (tmp_path / "out.png").exists()


@pytest.mark.parametrize("block, part", [("opamp_nmos", "rz"), ("opamp_pmos", "reference")])
def test_missing_part_is_refused(block, part):
    found = [item for item in block_parts(block) if item.name != part]
    with pytest.raises(opamp.LayoutError, match=f"the parts lack {part}"):
        opamp.opamp(found, committed(block).polarity, block)


def test_parts_of_the_other_polarity_are_refused():
    # the dual's parts hold a reference the NMOS floorplan has no place for
    with pytest.raises(opamp.LayoutError, match="the parts hold reference"):
        opamp.opamp(block_parts("opamp_pmos"), "n")
    with pytest.raises(opamp.LayoutError, match="the parts lack reference"):
        opamp.opamp(block_parts("opamp_nmos"), "p")

    # a p pair among the NMOS op-amp's other parts
    dual_pair = next(item for item in block_parts("opamp_pmos") if item.name == "pair")
    found = [dual_pair if item.name == "pair" else item for item in block_parts("opamp_nmos")]
    with pytest.raises(opamp.LayoutError, match="the pair is p, not the polarity n"):
        opamp.opamp(found, "n")
    with pytest.raises(opamp.LayoutError, match="polarity 'x' is neither n nor p"):
        opamp.opamp(block_parts("opamp_nmos"), "x")


def test_dual_floorplan_keeps_the_rules():
    _, plan = opamp.opamp(block_parts("opamp_pmos"), "p")
    placed, outline = plan.placed, plan.outline
    rings = {name: item.ring() for name, item in placed.items()}

    # p parts under the VDD rail, the n row below them, passives on the VSS rail
    assert rings["sinks"].y0 > rings["pair"].y1 > rings["pair"].y0
    assert min(rings[name].y0 for name in ("reference", "load", "stage")) > max(rings["rref"].y1, rings["rz"].y1)
    assert rings["pair"].y0 > max(rings[name].y1 for name in ("reference", "load", "stage"))
    assert rings["rref"].y0 < 2 * opamp.RAIL and rings["cc"].y0 < 2 * opamp.RAIL
    assert outline.y1 - rings["sinks"].y1 < opamp.RAIL

    # OUT on the right edge, clear of the pair and OUT1 by the stage's width
    trunks = opamp.trunk_columns(placed, "p")
    assert trunks["OUT"] - trunks["OUT1"] > rings["stage"].width
    assert trunks["OUT1"] > rings["pair"].x1 and trunks["OUT1"] > rings["load"].x1
    width, height = outline.width / 1000, outline.height / 1000
    print(f"dual outline {width:.2f} x {height:.2f} um, {width * height:.0f} um2")
    assert width * height <= 15000
