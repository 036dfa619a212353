"""Build every primitive layout and netlist, and the op-amp schematics."""

import argparse
import sys
from pathlib import Path

from tiara.layout import files
from tiara.layout.fet import fet
from tiara.layout.mim import mim
from tiara.layout.mirror import mirror
from tiara.layout import opamp
from tiara.layout.pair import pair
from tiara.layout.resistor import resistor
from tiara.sizing import schematic, sizes
from tiara.sizing.parts import parts

CELLS = {
    "fet_n": lambda: fet("fet_n", "n", w=2.5, l=1, fingers=8),
    "fet_p": lambda: fet("fet_p", "p", w=2.5, l=1, fingers=8),
    "fet_n_min": lambda: fet("fet_n_min", "n", w=0.42, l=0.35, fingers=1),
    "fet_p_min": lambda: fet("fet_p_min", "p", w=0.42, l=0.35, fingers=1),
    "pair_n": lambda: pair("pair_n", "n", w=2, l=2, fingers=4),
    "pair_p": lambda: pair("pair_p", "p", w=2, l=2, fingers=4),
    "mirror_n": lambda: mirror("mirror_n", "n", w=2, l=2, ratio=(1, 4)),
    "mirror_p": lambda: mirror("mirror_p", "p", w=2, l=2, ratio=(1, 4)),
    "pair_n_min": lambda: pair("pair_n_min", "n", w=0.42, l=0.35, fingers=2),
    "pair_p_min": lambda: pair("pair_p_min", "p", w=0.42, l=0.35, fingers=2),
    "mirror_n_min": lambda: mirror("mirror_n_min", "n", w=0.84, l=0.35, ratio=(1, 1)),
    "mirror_p_min": lambda: mirror("mirror_p_min", "p", w=0.84, l=0.35, ratio=(1, 3)),
    "mirror3_n": lambda: mirror("mirror3_n", "n", w=2, l=2, ratio=(1, 3, 10)),
    "mirror2_n": lambda: mirror("mirror2_n", "n", w=2, l=2, ratio=(1, 3, 12), rows=2),
    "mirror2_p": lambda: mirror("mirror2_p", "p", w=2, l=2, ratio=(1, 3, 13), rows=2),
    "mim_1p": lambda: mim("mim_1p", size=11, count=4),
    "res_200k": lambda: resistor("res_200k", length=19.135, count=10),
    "mim_min": lambda: mim("mim_min", size=2, count=1),
    "mim3": lambda: mim("mim3", size=5, count=3),
    "res_min": lambda: resistor("res_min", length=0.51, count=1),
    "res3_bare": lambda: resistor("res3_bare", length=2, count=3, dummies=False),
}


# schematics written from their committed sizes, before their layouts exist
SCHEMATICS = {
    "opamp_nmos": lambda: schematic.opamp_nmos(sizes.read(schematic.SIZES)),
    "opamp_pmos": lambda: schematic.opamp(sizes.read(schematic.sizes_path("opamp_pmos"))),
}


# layouts placed from the primitives at the same committed sizes
def write_layout(name, out):
    chosen = sizes.read(schematic.sizes_path(name))
    return opamp.write(parts(chosen, name), out, chosen.polarity, name)[0]


LAYOUTS = {
    "opamp_nmos": lambda out: write_layout("opamp_nmos", out),
    "opamp_pmos": lambda out: write_layout("opamp_pmos", out),
}


def write_schematic(name, out):
    spice = out / "cells" / f"{name}.spice"
    spice.parent.mkdir(parents=True, exist_ok=True)
    spice.write_text(SCHEMATICS[name]().render())
    return spice


def write_cell(name, out):
    return files.write_cell(*CELLS[name](), out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="*", help="cells to build (default: all)")
    parser.add_argument("--out", default="build", help="output folder")
    args = parser.parse_args(argv)
    known = list(CELLS) + list(SCHEMATICS)
    unknown = [name for name in args.cells if name not in known]
    if unknown:
        parser.error(f"unknown cell {', '.join(unknown)}; known: {', '.join(known)}")
    for name in args.cells or known:
        if name in SCHEMATICS:
            print(f"built {name}: {write_schematic(name, Path(args.out))}")
            if name in LAYOUTS:
                print(f"built {name}: {LAYOUTS[name](Path(args.out))}")
            continue
        gds, spice = write_cell(name, Path(args.out))
        print(f"built {name}: {gds} {spice}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
