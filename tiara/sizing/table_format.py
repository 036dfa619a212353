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


# the finger sizes that the op-amps are drawn from
GEOMETRIES = (
    Geometry("n", 4, 3),    # input pair
    Geometry("n", 4, 4),    # current sources, a half unit; the dual's nfet reference
    Geometry("p", 8, 4),    # load mirror, half units of 16, 20 and 24 um
    Geometry("p", 10, 4),
    Geometry("p", 12, 4),
    Geometry("p", 2.5, 1),  # second stage
) + (
    # the PMOS-input dual: input pair, nfet load half units, second stage and pfet sources
    tuple(Geometry("p", 8, length) for length in (0.35, 0.5, 0.7, 1, 1.5, 2, 3))
    + tuple(Geometry("n", half, length) for half in (10, 20) for length in (1, 2, 4))
    + (Geometry("n", 8, 1), Geometry("p", 4, 4))
)
