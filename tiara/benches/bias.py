"""Tail current bench of opamp_nmos."""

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

# Every finger is drawn on the 5 nm grid at exactly W / nf, so an extraction gives the
# schematic's width. Half a grid step absorbs the printed decimals and no more.
WIDTH_TOLERANCE = 0.0025


def schematic_width(name=DEVICE):
    """Total width of one device in um, summed over the fingers that the schematic writer draws from the sizes file."""
    cell = schematic.opamp_nmos(sizes.read(schematic.SIZES))
    found = schematic.fingers_of(cell, name)
    if not found:
        raise BenchError(f"the schematic of {CELL} holds no finger of {name}")
    return float(sum(device.w for device in found))


def finger_width(finger):
    """Width of one finger in um; W is the total over nf in the kit's convention, and m repeats it."""
    width = finger.parameter("w")
    if any(word.lower().startswith("m=") for word in finger.params):
        width *= finger.parameter("m")
    return width


def find_tail(netlist):
    fingers = reader.find_fingers(netlist, CELL, KIND, GATE, DRAIN, SOURCE)
    if not fingers:
        raise BenchError(f"{netlist.source}: no {KIND}fet of {CELL} has its gate on {GATE} and its channel "
                         f"between {DRAIN} and {SOURCE}")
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


def read_currents(log, sensors):
    """Current of every sensor in A, each read back exactly once."""
    currents = ngspice.echoed(log, "sensor_current")
    if sorted(currents) != sorted(sensors):
        raise BenchError(f"{len(currents)} sensor currents read back for {len(sensors)} fingers")
    wrong = [name for name in sensors if not currents[name] > 0]
    if wrong:
        raise BenchError(f"no current flows from {DRAIN} into {', '.join(wrong)}")
    return currents


def main():
    folder, header, netlist_path = ngspice.command_files()
    folder, header = folder.resolve(), header.resolve()
    expected = schematic_width()

    # find and sense the fingers
    netlist = reader.Netlist(netlist_path.read_text(), netlist_path.name)
    fingers = find_tail(netlist)
    width = check_width(fingers, expected)
    flipped = sum(finger.flipped for finger in fingers)
    print(f"{DEVICE} fingers: {len(fingers)}, listed source first: {flipped}, width {width:g} um "
          f"against {expected:g} um", flush=True)
    sensed_path = sense(netlist, fingers, folder)

    # run the operating point
    sensors = [finger.sensor(INSTANCE) for finger in fingers]
    deck = ngspice.render(TEMPLATE, folder / "bias.sp", header=header, netlist=sensed_path.resolve(), cell=CELL,
                          sensors=sensors)
    log = ngspice.run(deck, folder / "bias.log")
    ngspice.check_kit_mode(log, deck.name)
    currents = read_currents(log, sensors)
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
