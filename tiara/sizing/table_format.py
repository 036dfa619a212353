"""Contents of the gm/Id and passive tables."""

from dataclasses import dataclass

from tiara import kit

QUANTITIES = ("id", "gm", "gds", "gmbs", "cgg", "cgd", "cgs", "cdg", "cdd", "cds", "csg", "csd", "css", "capbd", "capbs",
              "vth")
RES_LENGTHS = (10, 100)
MIM_SIZES = (10, 20)


class TableError(ValueError):
    """A table is missing, garbled or asked for a point it does not hold."""


@dataclass(frozen=True)
class Geometry:
    """One finger of a drawn device: type, finger width and length in um."""

    kind: str
    w: float
    l: float

    @property
    def model(self):
        return kit.DEVICES[self.kind]

    @property
    def label(self):
        return f"{self.kind.upper()}{format_size(self.w)}_{format_size(self.l)}"

    @property
    def inner(self):
        return f"m{self.model}"


def format_size(value):
    return f"{value:g}".replace(".", "p")
