"""Read built layouts back with KLayout."""

import klayout.db as db

from tiara import kit


def load(path):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    return layout, top


def region(layout, top, name):
    number, datatype = kit.layers()[name]
    index = layout.find_layer(number, datatype)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def area_um2(layout, shapes):
    return shapes.area() * layout.dbu ** 2


def labels(layout, top, name):
    number, datatype = kit.layers()[name]
    index = layout.find_layer(number, datatype)
    found = {}
    for shape in top.shapes(index).each():
        if shape.is_text():
            found[shape.text.string] = shape.text.trans.disp
    return found


def encloses(ring, inner):
    """True when one polygon of ring has a single hole that holds all of inner."""
    for polygon in ring.each():
        if polygon.holes() != 1:
            continue
        hole = db.Region(db.Polygon(list(polygon.each_point_hole(0))))
        if (inner - hole).is_empty():
            return True
    return False
