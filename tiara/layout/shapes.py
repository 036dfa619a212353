"""Drawing helpers in integer nanometres."""

import gdstk

from tiara import kit

NM = 1000


def grid_nm():
    return round(kit.grid() * NM)


def to_nm(value_um):
    return round(value_um * NM)


def rule(name):
    return to_nm(kit.rules()[name])


def snap_up(value):
    step = grid_nm()
    return -(-value // step) * step


def snap_down(value):
    step = grid_nm()
    return (value // step) * step


def check_size(name, value, floor, ceiling=None):
    """Refuse a size in um that is not a number, lies outside its limits or is off the grid."""
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{name} = {value!r} must be a number in um")
    if value < floor - 1e-9:
        raise ValueError(f"{name} = {value} um is below the limit {floor} um")
    if ceiling is not None and value > ceiling + 1e-9:
        raise ValueError(f"{name} = {value} um is above the limit {ceiling} um")
    step = kit.grid()
    if abs(value / step - round(value / step)) > 1e-6:
        raise ValueError(f"{name} = {value} um is off the {step} um manufacturing grid")


def check_count(name, value, floor=1):
    """Refuse a count that is not a whole number or lies below its floor."""
    if isinstance(value, bool) or not isinstance(value, int):
        raise ValueError(f"{name} = {value!r} must be a whole number")
    if value < floor:
        raise ValueError(f"{name} = {value} is below the limit {floor}")


class Box:
    """Axis-aligned rectangle in nm."""

    def __init__(self, x0, y0, x1, y1):
        self.x0, self.y0, self.x1, self.y1 = min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    @property
    def center(self):
        return ((self.x0 + self.x1) // 2, (self.y0 + self.y1) // 2)

    def grown(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def union(self, other):
        return Box(min(self.x0, other.x0), min(self.y0, other.y0), max(self.x1, other.x1), max(self.y1, other.y1))

    def moved(self, dx, dy):
        return Box(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def __repr__(self):
        return f"Box({self.x0}, {self.y0}, {self.x1}, {self.y1})"


def add(cell, layer, box):
    """Draw one rectangle on a named kit layer."""
    number, datatype = kit.layers()[layer]
    cell.add(gdstk.rectangle((box.x0 / NM, box.y0 / NM), (box.x1 / NM, box.y1 / NM), layer=number, datatype=datatype))
    return box


def label(cell, layer, text, box):
    number, datatype = kit.layers()[layer]
    x, y = box.center
    cell.add(gdstk.Label(text, (x / NM, y / NM), layer=number, texttype=datatype))


def cuts_along(start, stop, size, space, margin):
    """Positions of a row of square cuts centred in [start, stop] with a margin at each end."""
    room = stop - start - 2 * margin
    if room < size:
        return []
    count = (room - size) // (size + space) + 1
    used = count * size + (count - 1) * space
    first = snap_down(start + (stop - start - used) // 2)
    return [first + i * (size + space) for i in range(count)]


def cut_array(cell, layer, box, size, space, margin_x, margin_y):
    """Fill a box with cuts on a pitch, keeping the margins from its edges."""
    cuts = []
    for x in cuts_along(box.x0, box.x1, size, space, margin_x):
        for y in cuts_along(box.y0, box.y1, size, space, margin_y):
            cuts.append(add(cell, layer, Box(x, y, x + size, y + size)))
    return cuts


def bounds(boxes):
    boxes = list(boxes)
    total = boxes[0]
    for box in boxes[1:]:
        total = total.union(box)
    return total
