"""Primitive instances of the op-amps."""

import argparse
import csv
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from tiara.layout import files
from tiara.netlist import extracted as extracted_netlist
from tiara.layout.fet import fet
from tiara.layout.mim import mim
from tiara.layout.mirror import mirror
from tiara.layout.pair import pair
from tiara.layout.resistor import resistor
from tiara.sizing import sizes as sizes_file
from tiara.sizing.sizes import BLOCKS

ROOT = Path(__file__).resolve().parents[2]
PART_NAMES = ("pair", "load", "stage", "sinks", "reference", "rz", "cc", "rref")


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


def rails(sizes):
    """The pair's rail, where its bulk, tail and sources sit, and the other rail, where the load and M6 sit."""
    return ("VSS", "VDD") if sizes.polarity == "n" else ("VDD", "VSS")


def parts(sizes, block="opamp_nmos"):
    """Every primitive instance of the op-amp at its sizes, named block_part."""

    def part(name, drawn, nets, names, prefix=""):
        cell, subcircuit = drawn
        return Part(name, cell, subcircuit, tuple(nets), names, prefix)

    found = []
    own, far = rails(sizes)
    same, other = sizes.roles.name, sizes.roles.other
    pair_geometry, stage, sink = sizes.pair, sizes.stage, sizes.sink

    # input pair, load mirror and second stage
    found.append(part("pair", pair(f"{block}_pair", same, w=pair_geometry.w, l=pair_geometry.l,
                                   fingers=sizes.pair_fingers),
                      ["N1", "INN", "OUT1", "INP", "TAIL", own], {"M1": "M1", "M2": "M2"}))
    found.append(part("load", mirror(f"{block}_load", other, w=sizes.load_w, l=sizes.load.l, ratio=(1, 1)),
                      ["N1", "OUT1", far], {"M1": "M3", "M2": "M4"}))
    found.append(part("stage", fet(f"{block}_stage", other, w=stage.w, l=stage.l, fingers=sizes.stage_fingers),
                      ["OUT", "OUT1", far, far], {"M1": "M6"}))

    # the sources on their diode: M8 on Rref, or in the dual the pfet diode M10 that M9 feeds
    copied = sizes.roles.reference is not None
    diode_net, diode = ("PBIAS", "M10") if copied else ("BIAS", "M8")
    found.append(part("sinks", mirror(f"{block}_sinks", same, w=2 * sink.w, l=sink.l, ratio=sizes.ratio, rows=2),
                      [diode_net, "TAIL", "OUT", own], {"M1": diode, "M2": "M5", "M3": "M7"}))

    # the dual's nfet diode M8 on Rref and its copy M9
    if copied:
        reference = sizes.reference
        found.append(part("reference", mirror(f"{block}_reference", reference.kind, w=2 * reference.w,
                                              l=reference.l, ratio=(1, 1)),
                          ["BIAS", "PBIAS", "VSS"], {"M1": "M8", "M2": "M9"}))

    # compensation, then the bias reference
    found.append(part("rz", resistor(f"{block}_rz", length=sizes.rz_length, count=sizes.rz_count),
                      ["OUT1", "CZ", "VSS"], string_names(sizes.rz_count, "RZ"), "RZ_"))
    found.append(part("cc", mim(f"{block}_cc", size=sizes.cc_size, count=sizes.cc_count),
                      ["CZ", "OUT", "VSS"], {f"C{index}": f"CC{index}" for index in range(1, sizes.cc_count + 1)}))
    found.append(part("rref", resistor(f"{block}_rref", length=sizes.rref_length, count=sizes.rref_count),
                      ["VDD", "BIAS", "VSS"], string_names(sizes.rref_count, "RR"), "RR_"))
    return found


# Extraction of each part

class PartsError(ValueError):
    """A part that cannot be drawn, extracted or read back."""


# Magic's name for the p substrate of a part that holds no p-tap, which is VSS in the op-amp
SUBSTRATE = "untied_substrate"
TABLE_HEADER = ["part", "net", "other", "capacitance_ff"]
RESISTOR_PARTS = ("rz", "rref")


def draw(parts_list, out):
    """Write each part's GDS, its subcircuit and a configuration that signoff extract reads."""
    out = Path(out).resolve()
    for part in parts_list:
        files.write_cell(part.cell, part.subcircuit, out)
    cells = ", ".join(f'"{part.cell.name}"' for part in parts_list)
    config = out / "extract.toml"
    config.write_text(CONFIG.format(cells=cells, gds=out / "gds", cells_folder=out / "cells"))
    return config


CONFIG = """# Primitive instances of the op-amp, for signoff extract only; written by python -m tiara.sizing.parts.
kind = "analog"
kit = "sky130"
name = "parts"

[library]
cells = [{cells}]
layout = "{gds}/{{cell}}.gds"
schematic = "{cells_folder}/{{cell}}.spice"
parasitics = "rc"
"""


def extract(config, out, root=ROOT):
    """Run signoff extract on the parts' configuration, from the project's root."""
    try:
        result = subprocess.run(["signoff", "extract", str(config), "--to", str(out)], cwd=root, capture_output=True,
                                text=True)
    except FileNotFoundError:
        raise PartsError("signoff is not on PATH") from None
    if result.returncode != 0:
        raise PartsError(f"signoff extract exited {result.returncode}: {(result.stdout + result.stderr).strip()[-2000:]}")
    return Path(out)


def read_extracted(path, part):
    """Capacitance between the op-amp's nets from one part's extracted netlist, in F, keyed by sorted net pair.

    A resistor string's inner nets are shared equally between the op-amp's nets at its two ends.
    """
    try:
        extracted = extracted_netlist.read(path)
    except extracted_netlist.ExtractedError as error:
        raise PartsError(str(error)) from None
    if extracted.ports != list(part.subcircuit.ports):
        raise PartsError(f"{path}: ports {extracted.ports} are not the part's {list(part.subcircuit.ports)}")
    mapping = dict(part.mapping)
    mapping.setdefault(SUBSTRATE, "VSS")
    ends = [mapping["P"], mapping["M"]] if part.name in RESISTOR_PARTS else []

    def resolve(net):
        if net in mapping:
            return [mapping[net]]
        if ends:
            return ends
        raise PartsError(f"{path}: net {net} is neither a port of {part.cell.name} nor a resistor's inner net")

    return extracted_netlist.fold(extracted.pieces, resolve)


def write_table(path, terms):
    """The capacitance table: one row a part and pair of the op-amp's nets, in fF."""
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(TABLE_HEADER)
        for part, values in terms.items():
            for (net, other), value in sorted(values.items()):
                writer.writerow([part, net, other, f"{value * 1e15:.4f}"])
    return Path(path)


def characterise(sizes, out, block="opamp_nmos", root=ROOT):
    """Draw and extract every part at the sizes, and write capacitance.csv and sizes.toml under out."""
    out = Path(out).resolve()
    found = parts(sizes, block)
    config = draw(found, out)
    extracted = extract(config, out / "extracted", root)
    terms = {part.name: read_extracted(extracted / f"{part.cell.name}.spice", part) for part in found}
    sizes_file.write(out / "sizes.toml", sizes, f"{block} sizes that the parts were drawn at")
    return write_table(out / "capacitance.csv", terms)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tiara.sizing.parts", description=__doc__)
    parser.add_argument("block", choices=tuple(BLOCKS))
    parser.add_argument("--sizes", default="cells/{block}.toml", help="sizes to draw the parts at")
    parser.add_argument("--out", default="build/parts/{block}", help="folder of the drawings and the table")
    args = parser.parse_args(argv)
    try:
        chosen = sizes_file.read(args.sizes.format(block=args.block))
        table = characterise(chosen, args.out.format(block=args.block), args.block)
    except (PartsError, sizes_file.SizesError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"wrote {table}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
