"""Schematic writer of the op-amps."""

from pathlib import Path

from tiara.netlist import Device, Subcircuit
from tiara.sizing.parts import parts

ROOT = Path(__file__).resolve().parents[2]
PORTS = ["VDD", "VSS", "INP", "INN", "OUT"]


def sizes_path(block):
    """The committed sizes file of an op-amp."""
    return ROOT / "cells" / f"{block}.toml"


SIZES = sizes_path("opamp_nmos")


def finger_name(name, index):
    """Instance name of one finger of a device."""
    return f"{name}_{index}"


def split(device):
    """One kit instance a finger at the finger's width with nf = 1, as Magic extracts it; a passive stays whole."""
    if device.nf is None:
        return [device]
    width = device.w / device.nf
    return [Device(finger_name(device.name, index), device.model, list(device.nets), width, device.l, 1)
            for index in range(1, device.nf + 1)]


def place(part):
    """The fingers of a part's devices, with its ports on the op-amp's nets and its own nets prefixed."""
    mapping = part.mapping
    devices = []
    for device in part.subcircuit.devices:
        renamed = [mapping.get(net, f"{part.prefix}{net}") for net in device.nets]
        devices += split(Device(part.names[device.name], device.model, renamed, device.w, device.l, device.nf))
    return devices


def fingers_of(subcircuit, name):
    """The finger instances of one device of a written schematic."""
    prefix = f"{name}_"
    return [device for device in subcircuit.devices
            if device.name.startswith(prefix) and device.name[len(prefix):].isdigit()]


def opamp(sizes, name=None):
    """The op-amp's subcircuit, each device split into the fingers its generator draws; named by its polarity."""
    name = name or sizes.roles.block
    devices = []
    for part in parts(sizes, name):
        devices += place(part)
    return Subcircuit(name, PORTS, devices, generator="tiara.sizing.schematic", parameters=sizes.written())


def opamp_nmos(sizes, name="opamp_nmos"):
    """The NMOS-input op-amp's subcircuit."""
    return opamp(sizes, name)
