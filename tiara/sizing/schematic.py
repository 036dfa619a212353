"""Schematic writer of the NMOS-input op-amp."""

from dataclasses import asdict
from pathlib import Path

from tiara.layout.fet import fet
from tiara.layout.mim import mim
from tiara.layout.mirror import mirror
from tiara.layout.pair import pair
from tiara.layout.resistor import resistor
from tiara.netlist import Device, Subcircuit
from tiara.sizing.sizes import PAIR, SINK, STAGE

ROOT = Path(__file__).resolve().parents[2]
SIZES = ROOT / "cells" / "opamp_nmos.toml"
PORTS = ["VDD", "VSS", "INP", "INN", "OUT"]


def place(subcircuit, nets, names, prefix):
    """The devices of a generator's subcircuit with its ports on the op-amp's nets and its own nets prefixed."""
    mapping = dict(zip(subcircuit.ports, nets))
    devices = []
    for device in subcircuit.devices:
        renamed = [mapping.get(net, f"{prefix}{net}") for net in device.nets]
        devices.append(Device(names[device.name], device.model, renamed, device.w, device.l, device.nf))
    return devices


def string_names(count, prefix):
    return {f"R{index}": f"{prefix}{index}" for index in range(1, count + 1)}


def opamp_nmos(sizes, name="opamp_nmos"):
    """The op-amp's subcircuit, each device split as its generator draws it."""
    devices = []

    # input pair, load mirror and second stage
    _, cell = pair("in_pair", "n", w=PAIR.w, l=PAIR.l, fingers=sizes.pair_fingers)
    devices += place(cell, ["N1", "INN", "OUT1", "INP", "TAIL", "VSS"], {"M1": "M1", "M2": "M2"}, "")
    _, cell = mirror("load", "p", w=sizes.load_w, l=sizes.load.l, ratio=(1, 1))
    devices += place(cell, ["N1", "OUT1", "VDD"], {"M1": "M3", "M2": "M4"}, "")
    _, cell = fet("stage", "p", w=STAGE.w, l=STAGE.l, fingers=sizes.stage_fingers)
    devices += place(cell, ["OUT", "OUT1", "VDD", "VDD"], {"M1": "M6"}, "")

    # bias diode and both sinks
    _, cell = mirror("sinks", "n", w=2 * SINK.w, l=SINK.l, ratio=sizes.ratio)
    devices += place(cell, ["BIAS", "TAIL", "OUT", "VSS"], {"M1": "M8", "M2": "M5", "M3": "M7"}, "")

    # compensation, then the bias reference
    _, cell = resistor("rz", length=sizes.rz_length, count=sizes.rz_count)
    devices += place(cell, ["OUT1", "CZ", "VSS"], string_names(sizes.rz_count, "RZ"), "RZ_")
    _, cell = mim("cc", size=sizes.cc_size, count=sizes.cc_count)
    devices += place(cell, ["CZ", "OUT", "VSS"], {f"C{index}": f"CC{index}" for index in range(1, sizes.cc_count + 1)}, "")
    _, cell = resistor("rref", length=sizes.rref_length, count=sizes.rref_count)
    devices += place(cell, ["VDD", "BIAS", "VSS"], string_names(sizes.rref_count, "RR"), "RR_")

    return Subcircuit(name, PORTS, devices, generator="tiara.sizing.schematic", parameters=asdict(sizes))
