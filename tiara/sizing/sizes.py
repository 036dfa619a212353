"""Drawn sizes of the op-amps."""

import math
import tomllib
from dataclasses import dataclass, fields, replace
from pathlib import Path

from tiara.sizing.table_format import Geometry

# finger sizes of each role of the NMOS-input op-amp, in um
PAIR = Geometry("n", 4, 3)
SINK = Geometry("n", 4, 4)
STAGE = Geometry("p", 2.5, 1)
LOAD_L = 4
LOAD_WIDTHS = (16, 20, 24)

# the PMOS-input dual: a pfet pair in 8 um fingers, an nfet load and M6, pfet sources on the pfet diode M10,
# and the nfet diode M8 on Rref with its copy M9
DUAL_PAIR_W = 8
DUAL_PAIR_LENGTHS = (0.35, 0.5, 0.7, 1, 1.5, 2, 3)
DUAL_SINK = Geometry("p", 4, 4)
DUAL_STAGE = Geometry("n", 8, 1)
DUAL_LOAD_WIDTHS = (20, 40)
DUAL_LOAD_LENGTHS = (1, 2, 4)
DUAL_REFERENCE = Geometry("n", 4, 4)

# VDS1 and VDS5 floors: the NMOS op-amp's fixed 80 mV, the dual's 4 UT
VDS_FLOOR = 0.080
DUAL_FLOOR_UT = 4


class SizesError(ValueError):
    """A sizes file or a size that the generators cannot draw."""


@dataclass(frozen=True)
class Polarity:
    """The roles of one op-amp, each voltage a magnitude measured from the input pair's rail.

    The pair, the tail and the current sources are of the pair's type (the same type); the load mirror and M6
    are of the other. The pair's rail is VSS for an nfet pair and VDD for a pfet pair, and its bulk sits there.
    """

    name: str                   # the input pair's type, n or p
    block: str
    pair_w: float               # finger width of the pair
    pair_lengths: tuple         # pair lengths that the sizing may choose
    sink: Geometry              # half unit of the current-source mirror
    stage: Geometry             # finger of M6
    load_widths: tuple          # load mirror units, two fingers of half the width
    load_lengths: tuple
    reference: Geometry = None  # half unit of the nfet diode M8 and its copy M9, when the sources are pfets
    floor_ut: float = None      # VDS1 and VDS5 floor in UT, or None for VDS_FLOOR

    @property
    def other(self):
        return "p" if self.name == "n" else "n"

    def shifts(self, dvn, dvp):
        """The grid's threshold shifts as (the pair's type, the other type)."""
        return (dvn, dvp) if self.name == "n" else (dvp, dvn)

    def grid_shift(self, same, other):
        """(dVn, dVp) from the shifts of the pair's type and the other type."""
        return (same, other) if self.name == "n" else (other, same)

    def vcm(self, corner):
        """The input common mode measured from the pair's rail."""
        vcm = corner.params["vcm"]
        return vcm if self.name == "n" else corner.vdd - vcm

    @property
    def offset_sign(self):
        """The sign of the follower's offset, out minus in, against VGS1 - VGS2 of the pair's magnitudes."""
        return 1 if self.name == "n" else -1

    def vds_floor(self, corner):
        """The least VDS1 and VDS5 at a corner, in V."""
        return VDS_FLOOR if self.floor_ut is None else self.floor_ut * corner.thermal_voltage

    def label(self, name):
        """The printed name of a node voltage: VDS1, VDS5, VSG3 and VSG6 of the NMOS op-amp, their senses in the dual."""
        if self.name == "n":
            return name
        return {"VDS1": "VSD1", "VDS5": "VSD5", "VSG3": "VGS3", "VSG6": "VGS6"}.get(name, name)


POLARITIES = {
    "n": Polarity("n", "opamp_nmos", PAIR.w, (PAIR.l,), SINK, STAGE, LOAD_WIDTHS, (LOAD_L,)),
    "p": Polarity("p", "opamp_pmos", DUAL_PAIR_W, DUAL_PAIR_LENGTHS, DUAL_SINK, DUAL_STAGE, DUAL_LOAD_WIDTHS,
                  DUAL_LOAD_LENGTHS, reference=DUAL_REFERENCE, floor_ut=DUAL_FLOOR_UT),
}
BLOCKS = {polarity.block: name for name, polarity in POLARITIES.items()}


def role_geometries(roles):
    """Every finger that one polarity's roles read from the tables: pair, sources, load halves, M6, reference."""
    found = [Geometry(roles.name, roles.pair_w, length) for length in roles.pair_lengths]
    found.append(roles.sink)
    found += [Geometry(roles.other, width / 2, length) for width in roles.load_widths for length in roles.load_lengths]
    found.append(roles.stage)
    if roles.reference is not None:
        found.append(roles.reference)
    return found


# the finger sizes that the tables hold, each once
GEOMETRIES = tuple(dict.fromkeys(geometry for roles in POLARITIES.values() for geometry in role_geometries(roles)))

# keys that a sizes file may leave out, with the value that stands for them
OPTIONAL = ("polarity", "pair_l", "load_l")


@dataclass(frozen=True)
class Sizes:
    """Finger and unit counts of every device; the finger sizes are the roles' own."""

    pair_fingers: int      # fingers of each input device
    load_w: float          # load mirror unit, two fingers of load_w / 2
    stage_fingers: int     # M6 fingers
    tail_units: int        # M5 units of the source mirror, a unit being two fingers of its half unit
    stage_units: int       # M7 units; the diode is one unit
    cc_size: float         # MiM unit side
    cc_count: int
    rz_length: float       # resistor unit length
    rz_count: int
    rref_length: float
    rref_count: int
    polarity: str = "n"    # the input pair's type
    pair_l: float = None   # pair length, where the polarity has more than one
    load_l: float = None   # load length, where the polarity has more than one

    def __post_init__(self):
        if self.polarity not in POLARITIES:
            raise SizesError(f"polarity = {self.polarity!r} must be one of {', '.join(POLARITIES)}")
        for item in fields(self):
            value = getattr(self, item.name)
            if item.name in OPTIONAL:
                continue
            if item.type in (int, "int"):
                if isinstance(value, bool) or not isinstance(value, int) or value < 1:
                    raise SizesError(f"{item.name} = {value!r} must be a whole number of 1 or more")
            elif isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise SizesError(f"{item.name} = {value!r} must be a size above zero in um")
        if self.pair_fingers % 2:
            raise SizesError(f"pair_fingers = {self.pair_fingers} must be even for the common-centroid pair")
        roles = self.roles
        if self.load_w not in roles.load_widths:
            raise SizesError(f"load_w = {self.load_w} um is not one of the characterised widths {roles.load_widths}")
        for name, choices in (("pair_l", roles.pair_lengths), ("load_l", roles.load_lengths)):
            value = getattr(self, name)
            if value is None and len(choices) > 1:
                raise SizesError(f"{name} is missing; the {roles.block} sizes choose it from {choices}")
            if value is not None and value not in choices:
                raise SizesError(f"{name} = {value!r} um is not one of the characterised lengths {choices}")

    @property
    def roles(self):
        return POLARITIES[self.polarity]

    @property
    def pair(self):
        roles = self.roles
        return Geometry(roles.name, roles.pair_w, roles.pair_lengths[0] if self.pair_l is None else self.pair_l)

    @property
    def load(self):
        roles = self.roles
        return Geometry(roles.other, self.load_w / 2, roles.load_lengths[0] if self.load_l is None else self.load_l)

    @property
    def sink(self):
        return self.roles.sink

    @property
    def stage(self):
        return self.roles.stage

    @property
    def reference(self):
        """Half unit of the diode on Rref: the sources' own, or the dual's nfet diode."""
        return self.roles.reference or self.roles.sink

    @property
    def ratio(self):
        return (1, self.tail_units, self.stage_units)

    def with_changes(self, **changes):
        return replace(self, **changes)

    def written(self):
        """Every key and value of a sizes file; an optional key at its default is left out."""
        found = {}
        for item in fields(self):
            value = getattr(self, item.name)
            if item.name in OPTIONAL and value == item.default:
                continue
            found[item.name] = value
        return found


def read(path):
    path = Path(path)
    if not path.is_file():
        raise SizesError(f"sizes file missing: {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SizesError(f"{path}: {error}") from None
    names = {item.name for item in fields(Sizes)}
    unknown, missing = sorted(set(data) - names), sorted(names - set(data) - set(OPTIONAL))
    if unknown or missing:
        raise SizesError(f"{path}: unknown keys {unknown}, missing keys {missing}")
    return Sizes(**data)


def write(path, sizes, title):
    lines = [f"# {title}", "# Generated by python -m tiara.sizing; the schematic is written from these sizes."]
    for name, value in sizes.written().items():
        lines.append(f"{name} = {value!r}")
    Path(path).write_text("\n".join(lines) + "\n")
