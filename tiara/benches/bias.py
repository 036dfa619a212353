"""Tail current bench of the op-amps."""

import argparse
import sys
from pathlib import Path

from tiara import kit as pdk
from tiara import ngspice
from tiara.netlist import reader
from tiara.ngspice import BenchError
from tiara.sizing import schematic, sizes

ROOT = Path(__file__).resolve().parents[2]
TEMPLATE = ROOT / "benches" / "bias.sp.j2"

CELL = "opamp_nmos"
INSTANCE = "xdut"
DEVICE = "M5"
KIND, GATE, DRAIN, SOURCE = "n", "BIAS", "TAIL", "VSS"

# M5 of each polarity: type, gate, drain and source nets; the dual's pfet tail hangs from VDD on the gate line of M10
TAILS = {"n": (KIND, GATE, DRAIN, SOURCE), "p": ("p", "PBIAS", "TAIL", "VDD")}

# Every finger is drawn on the 5 nm grid at exactly W / nf, so an extraction gives the
# schematic's width. Half a grid step absorbs the printed decimals and no more.
WIDTH_TOLERANCE = 0.0025


def schematic_width(name=DEVICE, cell=CELL):
    """Total width of one device in um, summed over the fingers that the schematic writer draws from the sizes file."""
    written = schematic.opamp(sizes.read(schematic.sizes_path(cell)), cell)
    found = schematic.fingers_of(written, name)
    if not found:
        raise BenchError(f"the schematic of {cell} holds no finger of {name}")
    return float(sum(device.w for device in found))


def tail_nets(cell):
    """Type, gate, drain and source of M5, from the polarity of the cell's sizes."""
    return TAILS[sizes.read(schematic.sizes_path(cell)).polarity]


def finger_width(finger):
    """Width of one finger in um; W is the total over nf in the kit's convention, and m repeats it."""
    width = finger.parameter("w")
    if any(word.lower().startswith("m=") for word in finger.params):
        width *= finger.parameter("m")
    return width


def find_tail(netlist, cell=CELL, nets=TAILS["n"]):
    kind, gate, drain, source = nets
    fingers = reader.find_fingers(netlist, cell, kind, gate, drain, source)
    if not fingers:
        raise BenchError(f"{netlist.source}: no {kind}fet of {cell} has its gate on {gate} and its channel "
                         f"between {drain} and {source}")
    return fingers


def check_width(fingers, expected, name=DEVICE):
    width = sum(finger_width(finger) for finger in fingers)
    if not abs(width - expected) <= WIDTH_TOLERANCE:
        raise BenchError(f"fingers of {name} add up to {width:g} um, the schematic has {expected:g} um "
                         f"(tolerance {WIDTH_TOLERANCE:g} um)")
    return width


def sense(netlist, fingers, folder):
    """Write the netlist with a sensor on the TAIL side of every finger, and read it back."""
    sensed_path = folder / "sensed.spice"
    sensed_path.write_text(reader.insert_sensors(netlist, fingers, side="drain"))
    reader.Netlist(sensed_path.read_text(), sensed_path.name)
    return sensed_path


def read_currents(log, sensors, kind=KIND):
    """Drain current of every sensor in A, each read back exactly once.

    A sensor reads the current from TAIL into the finger's drain: an nfet tail takes current from TAIL, and a pfet
    tail gives it, so the pfet's current is the sensor's with its sign turned.
    """
    found = ngspice.echoed(log, "sensor_current")
    if sorted(found) != sorted(sensors):
        raise BenchError(f"{len(found)} sensor currents read back for {len(sensors)} fingers")
    sign = 1 if kind == "n" else -1
    currents = {name: sign * value for name, value in found.items()}
    wrong = [name for name in sensors if not currents[name] > 0]
    if wrong:
        sense = f"from {DRAIN} into" if kind == "n" else f"into {DRAIN} from"
        raise BenchError(f"no current flows {sense} {', '.join(wrong)}")
    return currents


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tiara.benches.bias", description=__doc__)
    parser.add_argument("cell", nargs="?", default=CELL, choices=tuple(sizes.BLOCKS), help="op-amp in the netlist")
    cell = parser.parse_args(argv).cell
    folder, header, netlist_path = ngspice.command_files()
    folder, header = folder.resolve(), header.resolve()
    expected = schematic_width(cell=cell)
    nets = tail_nets(cell)

    # find and sense the fingers
    netlist = reader.Netlist(netlist_path.read_text(), netlist_path.name)
    fingers = find_tail(netlist, cell, nets)
    width = check_width(fingers, expected)
    flipped = sum(finger.flipped for finger in fingers)
    print(f"{DEVICE} fingers: {len(fingers)}, listed source first: {flipped}, width {width:g} um "
          f"against {expected:g} um", flush=True)
    sensed_path = sense(netlist, fingers, folder)

    # run the operating point
    sensors = [finger.sensor(INSTANCE) for finger in fingers]
    deck = ngspice.render(TEMPLATE, folder / "bias.sp", header=header, netlist=sensed_path.resolve(), cell=cell,
                          sensors=sensors)
    log = ngspice.run(deck, folder / "bias.log")
    ngspice.check_kit_mode(log, deck.name)
    currents = read_currents(log, sensors, nets[0])
    for finger, sensor in zip(fingers, sensors):
        print(f"{'.'.join(finger.path)}: {currents[sensor] * 1e6:.6g} uA", flush=True)

    print(f"tail_current = {sum(currents.values()) * 1e6:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, reader.ReaderError, sizes.SizesError, pdk.KitError) as error:
        print(f"bias: {error}", file=sys.stderr)
        sys.exit(1)
