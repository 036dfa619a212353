"""Op-amp layout from the primitives: floorplan, wiring, labels, DRC and LVS at other sizes."""

import csv
import dataclasses
import subprocess
import sys

import klayout.db as db
import pytest

from conftest import ROOT, signoff, signoff_config
from tiara import kit
from tiara.layout import opamp
from tiara.views import layout_picture
from tiara.sizing import schematic, sizes
from tiara.sizing.parts import parts
from layout_reader import load

PARTS = {"pair", "load", "stage", "sinks", "rz", "cc", "rref"}
PORTS = {"VDD": "met2", "VSS": "met2", "INP": "met2", "INN": "met2", "OUT": "met2"}
INNER = {"N1": "met3", "OUT1": "met3", "TAIL": "met3", "BIAS": "met3", "CZ": "met4"}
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


@pytest.fixture(scope="module")
def built_opamp(built):
    layout, top = load(built / "gds" / "opamp_nmos.gds")
    return layout, top


def test_parts_are_references(built_opamp):
    layout, top = built_opamp
    names = sorted(layout.cell(instance.cell_index).name for instance in top.each_inst())
    print(names)
    assert names == sorted(f"opamp_nmos_{part}" for part in PARTS)

    # the top cell draws wiring only
    drawn = {name for name in kit.layers() if own_shapes(layout, top, name)}
    assert drawn <= WIRING, f"top cell draws {sorted(drawn - WIRING)}"


def test_ports_and_inner_nets_are_labelled_on_their_metal(built_opamp):
    layout, top = built_opamp
    found = top_labels(layout, top)
    print(found)
    assert {net: layer for net, (layer, _) in found.items()} == {**PORTS, **INNER}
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


def test_other_sizes_move_both_views(tmp_path):
    chosen = dataclasses.replace(sizes.read(schematic.SIZES), pair_fingers=10, stage_fingers=10, stage_units=11,
                                 rz_count=6, cc_count=8)
    gds, _ = opamp.write(parts(chosen), tmp_path)
    spice = tmp_path / "opamp_nmos.spice"
    spice.write_text(schematic.opamp_nmos(chosen).render())
    config = signoff_config(tmp_path, gds, spice)
    result = signoff("run", config, "--only", "drc,lvs", "--out", tmp_path / "signoff")
    assert result.returncode == 0
    assert "PASS  lvs" in result.stdout and "PASS  drc" in result.stdout


def test_extraction_within_the_budget(extracted, parts_folder):
    _, joined = extracted
    result = subprocess.run([sys.executable, "-m", "tiara.sizing.extracted", "opamp_nmos", "--parts", str(parts_folder),
                             "--netlist", str(joined)], cwd=ROOT, capture_output=True, text=True)
    print(result.stdout + result.stderr)
    assert result.returncode == 0
    assert result.stdout.splitlines()[-1] == "every net within its budget"


def test_joined_supplies_simulate_as_the_full_mesh(extracted, built, tmp_path):
    # second simulation: the ac bench at tt_room on Magic's whole rc netlist and on the joined one
    figures = {}
    for name, netlist in zip(("full", "joined"), extracted):
        text = (ROOT / "signoff" / "opamp_nmos.toml").read_text()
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


def test_picture_and_instance_table(built, tmp_path):
    png = layout_picture.draw(built / "gds" / "opamp_nmos.gds", tmp_path / "layout.png", 300, 350)
    assert png.read_bytes().startswith(b"\x89PNG")
    _, plan = opamp.opamp_nmos(parts(sizes.read(schematic.SIZES)))
    table = opamp.instance_table(plan, "abc1234", "test")
    print(table)
    assert table.startswith(".. Generated by test at commit abc1234")
    assert sum(line.startswith(tuple(PARTS)) for line in table.splitlines()) == len(PARTS)


def test_picture_of_a_missing_layout_fails(tmp_path):
    assert layout_picture.main([str(tmp_path / "none.gds"), str(tmp_path / "out.png")]) == 1
    assert not (tmp_path / "out.png").exists()


def test_missing_part_is_refused():
    found = [part for part in parts(sizes.read(schematic.SIZES)) if part.name != "rz"]
    with pytest.raises(opamp.LayoutError, match="the parts lack rz"):
        opamp.opamp_nmos(found)
