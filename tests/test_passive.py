"""MiM array and poly resistor string generators."""

import gdstk
import pytest

from tiara import kit
from tiara.layout.mim import grid_shape, mim
from tiara.layout.resistor import length_floor, resistor
from conftest import CASES

GARBLED = CASES / "kit_garbled" / "sky130A" / "libs.tech"


def polygons_on(cell, name):
    layer, datatype = kit.layers()[name]
    return [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == (layer, datatype)]


def boxes_on(cell, name):
    return [tuple(round(value, 4) for corner in polygon.bounding_box() for value in corner) for polygon in polygons_on(cell, name)]


def label_at(cell, text):
    found = [item for item in cell.labels if item.text == text]
    assert len(found) == 1, f"{text}: {len(found)} labels"
    return found[0]


def inside(point, box):
    x, y = point
    return box[0] <= x <= box[2] and box[1] <= y <= box[3]


# kit limits

def test_unit_limits_from_the_device_generator():
    print("mim", kit.unit_limits("mim"), "res", kit.unit_limits("res"))
    assert kit.unit_limits("mim")["wmin"] == pytest.approx(2.0)
    assert kit.unit_limits("mim")["wmax"] == pytest.approx(30.0)
    assert kit.unit_limits("res")["w"] == pytest.approx(0.35)
    assert kit.unit_limits("res")["lmin"] == pytest.approx(0.5)
    assert kit.res_contact() == pytest.approx((0.08, 0.19, 2.0))


def test_resistor_floor_keeps_the_body_wide_enough():
    # 0.35 um wide body plus the 0.08 um that each head takes in Magic's reading
    assert length_floor() == pytest.approx(0.51)


def test_unknown_passive_fails():
    with pytest.raises(kit.KitError, match="'q'"):
        kit.unit_limits("q")


def test_generator_without_defaults_fails():
    with pytest.raises(kit.KitError, match="no defaults for sky130_fd_pr__cap_mim_m3_1"):
        kit._unit_limits(GARBLED, "sky130_fd_pr__cap_mim_m3_1")


def test_garbled_contact_slot_fails():
    with pytest.raises(kit.KitError, match="no slot rule"):
        kit._res_contact(GARBLED)


# refused parameters

@pytest.mark.parametrize("size, count, message", [
    (1.995, 1, "below the limit 2.0 um"),
    (30.005, 1, "above the limit 30.0 um"),
    (11.001, 4, "off the 0.005 um"),
    ("11", 4, "must be a number"),
    (True, 4, "must be a number"),
    (11, 0, "below the limit 1"),
    (11, -1, "below the limit 1"),
    (11, 4.0, "whole number"),
    (11, True, "whole number"),
])
def test_mim_refuses(size, count, message):
    with pytest.raises(ValueError, match=message):
        mim("bad", size, count)


@pytest.mark.parametrize("length, count, message", [
    (0.505, 1, "below the limit 0.51 um"),
    (1.001, 2, "off the 0.005 um"),
    (None, 2, "must be a number"),
    (False, 2, "must be a number"),
    (2, 0, "below the limit 1"),
    (2, 2.5, "whole number"),
    (2, True, "whole number"),
])
def test_resistor_refuses(length, count, message):
    with pytest.raises(ValueError, match=message):
        resistor("bad", length, count)


@pytest.mark.parametrize("size", [2.0, 30])
def test_mim_accepts_its_limits(size):
    cell, subcircuit = mim("edge", size, 1)
    assert len(polygons_on(cell, "capm")) == 1
    assert subcircuit.devices[0].w == size


def test_resistor_accepts_its_floor():
    cell, subcircuit = resistor("edge", 0.51, 1)
    assert len(subcircuit.devices) == 1
    assert len(polygons_on(cell, "poly_res")) == 3


# MiM array

@pytest.mark.parametrize("count, shape", [(1, (1, 1)), (2, (2, 1)), (3, (2, 2)), (4, (2, 2)), (5, (3, 2)), (10, (4, 3))])
def test_grid_is_the_squarest(count, shape):
    assert grid_shape(count) == shape


def test_mim_plates_and_bottom():
    cell, _ = mim("mim_1p", 11, 4)
    plates = boxes_on(cell, "capm")
    print("capm boxes", plates)
    assert len(plates) == 4
    for box in plates:
        assert (box[2] - box[0], box[3] - box[1]) == pytest.approx((11, 11))

    # one bottom plate enclosing every unit by the kit's margin
    bottoms = boxes_on(cell, "met3")
    assert len(bottoms) == 1
    margin = kit.rules()["met3_capm"]
    for box in plates:
        assert bottoms[0][0] <= box[0] - margin and bottoms[0][1] <= box[1] - margin
        assert bottoms[0][2] >= box[2] + margin and bottoms[0][3] >= box[3] + margin


def test_mim_labels_sit_on_their_plates():
    cell, _ = mim("mim_1p", 11, 4)
    plates = boxes_on(cell, "capm")
    top = label_at(cell, "TOP")
    bottom = label_at(cell, "BOT")
    assert (top.layer, top.texttype) == kit.layers()["met4_label"]
    assert (bottom.layer, bottom.texttype) == kit.layers()["met3_label"]
    assert any(inside(top.origin, box) for box in plates)

    # a met3 label over a capm would name the top plate in Magic
    assert not any(inside(bottom.origin, box) for box in plates)


def test_mim_tops_are_joined_on_met4():
    cell, _ = mim("mim3", 5, 3)
    merged = gdstk.boolean(polygons_on(cell, "met4"), [], "or")
    print(f"mim3: {len(merged)} met4 polygon(s) after merging")
    assert len(merged) == 1


def test_mim_netlist_puts_the_top_plate_first():
    _, subcircuit = mim("mim_1p", 11, 4)
    text = subcircuit.render()
    print(text)
    assert ".subckt mim_1p TOP BOT B" in text
    assert text.count("XC") == 4
    assert all(device.nets == ["TOP", "BOT"] for device in subcircuit.devices)
    assert "sky130_fd_pr__cap_mim_m3_1 L=11 W=11\n" in text


# resistor string

def test_resistor_strips_and_dummies():
    cell, subcircuit = resistor("res_200k", 19.135, 10)
    bodies = boxes_on(cell, "poly_res")
    assert len(bodies) == 12
    for box in bodies:
        assert (box[2] - box[0], box[3] - box[1]) == pytest.approx((0.35, 19.135))
    assert len(subcircuit.devices) == 10

    cell, subcircuit = resistor("bare", 19.135, 10, dummies=False)
    assert len(boxes_on(cell, "poly_res")) == 10


def test_resistor_chain_runs_from_p_to_m():
    _, subcircuit = resistor("res3", 2, 3)
    chain = [device.nets for device in subcircuit.devices]
    print(chain)
    assert chain == [["P", "n1", "B"], ["n1", "n2", "B"], ["n2", "M", "B"]]
    assert "sky130_fd_pr__res_high_po_0p35 L=2\n" in subcircuit.render()


@pytest.mark.parametrize("count, m_on_top", [(1, True), (2, False), (3, True), (4, False)])
def test_resistor_ends_follow_the_count(count, m_on_top):
    cell, _ = resistor("ends", 2, count)
    p, m = label_at(cell, "P"), label_at(cell, "M")
    print(f"{count} units: P at {p.origin}, M at {m.origin}")
    assert p.origin[1] < 0
    assert (m.origin[1] > 2) == m_on_top
    assert m.origin[0] > p.origin[0] or count == 1


def test_resistor_joins_alternate_ends():
    # four units need joins on top, bottom, top: three li bridges wider than one head
    cell, _ = resistor("joins", 2, 4, dummies=False)
    width = kit.unit_limits("res")["w"]
    bridges = [box for box in boxes_on(cell, "li") if box[0] >= 0 and box[2] - box[0] > 2 * width]
    print("bridges", bridges)
    assert len(bridges) == 3
    assert [box[1] > 0 for box in sorted(bridges)] == [True, False, True]
