"""Primitive instances of the NMOS-input op-amp."""

from dataclasses import dataclass

from tiara.layout.fet import fet
from tiara.layout.mim import mim
from tiara.layout.mirror import mirror
from tiara.layout.pair import pair
from tiara.layout.resistor import resistor
from tiara.sizing.sizes import PAIR, SINK, STAGE

# nets that hold an AC ground in the unity-gain follower
AC_GROUND = ("VDD", "VSS", "INP", "BIAS")


@dataclass(frozen=True)
class Part:
    """One generator call of the op-amp: its cell, its subcircuit and the op-amp net on each port."""

    name: str
    cell: object
    subcircuit: object
    nets: tuple
    names: dict
    prefix: str

    @property
    def mapping(self):
        return dict(zip(self.subcircuit.ports, self.nets))


def string_names(count, prefix):
    return {f"R{index}": f"{prefix}{index}" for index in range(1, count + 1)}


def parts(sizes, block="opamp_nmos"):
    """Every primitive instance of the op-amp at its sizes, named block_part."""

    def part(name, drawn, nets, names, prefix=""):
        cell, subcircuit = drawn
        return Part(name, cell, subcircuit, tuple(nets), names, prefix)

    found = []

    # input pair, load mirror and second stage
    found.append(part("pair", pair(f"{block}_pair", "n", w=PAIR.w, l=PAIR.l, fingers=sizes.pair_fingers),
                      ["N1", "INN", "OUT1", "INP", "TAIL", "VSS"], {"M1": "M1", "M2": "M2"}))
    found.append(part("load", mirror(f"{block}_load", "p", w=sizes.load_w, l=sizes.load.l, ratio=(1, 1)),
                      ["N1", "OUT1", "VDD"], {"M1": "M3", "M2": "M4"}))
    found.append(part("stage", fet(f"{block}_stage", "p", w=STAGE.w, l=STAGE.l, fingers=sizes.stage_fingers),
                      ["OUT", "OUT1", "VDD", "VDD"], {"M1": "M6"}))

    # bias diode and both sinks
    found.append(part("sinks", mirror(f"{block}_sinks", "n", w=2 * SINK.w, l=SINK.l, ratio=sizes.ratio),
                      ["BIAS", "TAIL", "OUT", "VSS"], {"M1": "M8", "M2": "M5", "M3": "M7"}))

    # compensation, then the bias reference
    found.append(part("rz", resistor(f"{block}_rz", length=sizes.rz_length, count=sizes.rz_count),
                      ["OUT1", "CZ", "VSS"], string_names(sizes.rz_count, "RZ"), "RZ_"))
    found.append(part("cc", mim(f"{block}_cc", size=sizes.cc_size, count=sizes.cc_count),
                      ["CZ", "OUT", "VSS"], {f"C{index}": f"CC{index}" for index in range(1, sizes.cc_count + 1)}))
    found.append(part("rref", resistor(f"{block}_rref", length=sizes.rref_length, count=sizes.rref_count),
                      ["VDD", "BIAS", "VSS"], string_names(sizes.rref_count, "RR"), "RR_"))
    return found
