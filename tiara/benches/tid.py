"""Threshold-shift grid bench of the op-amps."""

import argparse
import csv
import json
import math
import os
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from tiara import kit as pdk
from tiara import ngspice
from tiara.benches import bias
from tiara.benches.vth_shift import PLAN_GATE, check_counts
from tiara.netlist import reader
from tiara.ngspice import BenchError
from tiara.sizing import schematic, sizes

ROOT = Path(__file__).resolve().parents[2]
TEMPLATE = ROOT / "benches" / "tid.sp.j2"

CELL = "opamp_nmos"
INSTANCE = "xdut"
SUFFIX = "_tid"
CONNECTIONS = ["vdd", "0", "inp", "gate", "out"]
PARAMETERS = ("tid_n_low", "tid_n_high", "tid_p_high", "tid_step")

# A grid end must lie on a whole number of steps; 1 uV absorbs the decimals of the corner's parameters.
GRID_TOLERANCE = 1e-6
READ_BACK_TOLERANCE = 1e-3

# devices read at each point of either polarity: type, gate, drain and source nets
DEVICES = {
    "n": {"M1": ("n", "INN", "N1", "TAIL"), "M2": ("n", "INP", "OUT1", "TAIL"), "M4": ("p", "N1", "OUT1", "VDD"),
          "M5": bias.TAILS["n"], "M6": ("p", "OUT1", "OUT", "VDD"), "M7": ("n", "BIAS", "OUT", "VSS")},
    "p": {"M1": ("p", "INN", "N1", "TAIL"), "M2": ("p", "INP", "OUT1", "TAIL"), "M4": ("n", "N1", "OUT1", "VSS"),
          "M5": bias.TAILS["p"], "M6": ("n", "OUT1", "OUT", "VSS"), "M7": ("p", "PBIAS", "OUT", "VDD")},
}

# operating values read on every finger of each device; BSIM4 gives vds of a pfet from its source, as VSD
READS = {"M1": ("gm", "vds"), "M2": ("gds",), "M4": ("gds",), "M5": ("vds",), "M6": ("gm", "gds"), "M7": ("gds",)}
OUTPUT_DEVICES = ("M2", "M4", "M6", "M7")

# per-point columns, in the units of the table: uA, uS for gm, mV and nS for gds
COLUMNS = ("dvn_mv", "dvp_mv", "dc_gain", "unity_gain_freq", "phase_margin", "supply_current", "tail_current",
           "gm1", "gm6", "vds1", "vds5", "gds2", "gds4", "gds6", "gds7")
LOOP_VALUES = ("dc_gain", "unity_gain_freq", "phase_margin")
POINTS_FILE = "tid_points.csv"
FIELDS = ("corner",) + COLUMNS


@dataclass(frozen=True)
class Point:
    index: int
    dvn: float
    dvp: float

    @property
    def key(self):
        return f"p{self.index}"

    def shift(self, kind):
        return self.dvn if kind == "n" else self.dvp


def read_parameters(environ):
    """The grid's parameters of the corner, in V, from SIGNOFF_TID_*."""
    values = {}
    for name in PARAMETERS:
        variable = "SIGNOFF_" + name.upper()
        text = environ.get(variable)
        if not text:
            raise BenchError(f"environment lacks {variable}")
        try:
            values[name] = float(text)
        except ValueError as error:
            raise BenchError(f"cannot read {variable} {text!r}") from error
        if not math.isfinite(values[name]):
            raise BenchError(f"{variable} is {text}")
    return values


def steps(low, high, step, what):
    """Values from low to high, step apart, both ends included; the span must be whole steps."""
    if not step > 0:
        raise BenchError(f"grid step {step:g} V is not positive")
    if high < low:
        raise BenchError(f"{what} grid runs from {low:g} V down to {high:g} V")
    count = (high - low) / step
    if abs(count - round(count)) * step > GRID_TOLERANCE:
        raise BenchError(f"{what} grid from {low:g} to {high:g} V is not a whole number of {step:g} V steps")
    return [round(low + index * step, 9) for index in range(round(count) + 1)]


def grid(parameters):
    """Every point of the grid: nfet shifts from tid_n_low to tid_n_high, pfet magnitude shifts from 0 to tid_p_high."""
    if parameters["tid_n_low"] > 0 or parameters["tid_n_high"] < 0:
        raise BenchError(f"nfet grid from {parameters['tid_n_low']:g} to {parameters['tid_n_high']:g} V does not hold 0")
    nfet = steps(parameters["tid_n_low"], parameters["tid_n_high"], parameters["tid_step"], "nfet")
    pfet = steps(0.0, parameters["tid_p_high"], parameters["tid_step"], "pfet")
    return [Point(index, dvn, dvp) for index, (dvn, dvp) in enumerate((n, p) for n in nfet for p in pfet)]


def find_devices(netlist, cell, block=CELL, polarity="n"):
    """The fingers of every read device of cell, each matched to its width in the schematic of block."""
    found = {}
    for name, (kind, gate, drain, source) in DEVICES[polarity].items():
        fingers = reader.find_fingers(netlist, cell, kind, gate, drain, source)
        if not fingers:
            raise BenchError(f"{netlist.source}: no {kind}fet of {cell} has its gate on {gate} and its channel "
                             f"between {drain} and {source}, so {name} is not found")
        bias.check_width(fingers, bias.schematic_width(name, block), name)
        found[name] = fingers
    return found


def finger_probes(devices):
    """Every finger's operating value that the deck reads, as its device name and the quantity."""
    return [(finger.device(INSTANCE), quantity) for name, quantities in READS.items()
            for finger in devices[name] for quantity in quantities]


def check_read_back(point, sources, values, shifts):
    """Every source of one point read back at its grid value, and its gate moved in the plan's sense."""
    for source in sources:
        key = f"{point.key}:{source.device()}"
        expected = point.shift(source.kind)
        for what, table, want in (("source value", values, expected),
                                  ("gate shift", shifts, PLAN_GATE[source.kind] * expected)):
            read = table.get(key)
            if read is None:
                raise BenchError(f"{key} {what} was not read back")
            if not abs(read - want) <= READ_BACK_TOLERANCE:
                raise BenchError(f"{key} {what} reads {read * 1000:.3f} mV, the grid gives {want * 1000:.3f} mV")


def finger_reads(table, point, fingers, signed=False):
    """One reading of every finger of a device at one point; a missing reading is None."""
    values = []
    for finger in fingers:
        read = table.get(f"{point.key}:{finger.device(INSTANCE)}")
        if read is None:
            return None
        values.append(-read if signed and finger.flipped else read)
    return values


def point_row(point, readings, devices):
    """The table row of one point, or None when it was not measured; a part-measured point fails.

    A sensor reads the current from TAIL into the finger, which a pfet tail gives rather than takes, so its sign is
    turned for a pfet.
    """
    values = {name: readings["point_value"].get(f"{point.key}:{name}") for name in ("supply_current",) + LOOP_VALUES}
    sign = 1 if devices["M5"][0].kind == "n" else -1
    currents = [readings["sensor_current"].get(f"{point.key}:{finger.sensor(INSTANCE)}") for finger in devices["M5"]]
    gm1 = finger_reads(readings["finger_gm"], point, devices["M1"])
    gm6 = finger_reads(readings["finger_gm"], point, devices["M6"])
    vds1 = finger_reads(readings["finger_vds"], point, devices["M1"], signed=True)
    vds5 = finger_reads(readings["finger_vds"], point, devices["M5"], signed=True)
    gds = {name: finger_reads(readings["finger_gds"], point, devices[name]) for name in OUTPUT_DEVICES}
    parts = list(values.values()) + [None if None in currents else currents, gm1, gm6, vds1, vds5, *gds.values()]
    if all(part is None for part in parts):
        return None
    if any(part is None for part in parts):
        raise BenchError(f"point {point.key} (nfet {point.dvn * 1000:g} mV, pfet {point.dvp * 1000:g} mV) "
                         "was measured in part")
    currents = [sign * current for current in currents]
    if min(currents) <= 0:
        sense = "from TAIL into" if sign > 0 else "into TAIL from"
        raise BenchError(f"point {point.key}: no current flows {sense} a finger of M5")
    negative = [name for name, reads in gds.items() if min(reads) < 0]
    if negative:
        raise BenchError(f"point {point.key}: a finger of {', '.join(negative)} reads a negative gds")
    return {"dvn_mv": point.dvn * 1000, "dvp_mv": point.dvp * 1000, **values,
            "supply_current": values["supply_current"] * 1e6, "tail_current": sum(currents) * 1e6,
            "gm1": sum(gm1) * 1e6, "gm6": sum(gm6) * 1e6, "vds1": min(vds1) * 1000, "vds5": min(vds5) * 1000,
            **{f"gds{name[1:]}": sum(reads) * 1e9 for name, reads in gds.items()}}


def worst(rows, column):
    """The row with the least value of one column; the first of equal ones."""
    if not rows:
        raise BenchError("no grid point was measured")
    return min(rows, key=lambda row: row[column])


def write_table(path, rows):
    """Grid points as a CSV table, each row with its corner."""
    with open(path, "w", newline="") as out:
        writer = csv.DictWriter(out, fieldnames=FIELDS)
        writer.writeheader()
        for row in rows:
            writer.writerow({"corner": row["corner"], **{name: f"{row[name]:.6g}" for name in COLUMNS}})


READINGS = ("source_value", "gate_shift", "point_value", "sensor_current", "finger_gm", "finger_vds", "finger_gds")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tiara.benches.tid", description=__doc__)
    parser.add_argument("cell", nargs="?", default=CELL, choices=tuple(sizes.BLOCKS), help="op-amp in the netlist")
    cell = parser.parse_args(argv).cell
    started = time.monotonic()
    folder, header, netlist_path = ngspice.command_files()
    folder, header = folder.resolve(), header.resolve()
    points = grid(read_parameters(os.environ))
    polarity = sizes.read(schematic.sizes_path(cell)).polarity

    # shift every gate
    netlist = reader.Netlist(netlist_path.read_text(), netlist_path.name)
    fets = reader.list_fets(netlist, cell, INSTANCE, CONNECTIONS)
    shifted = reader.Netlist(reader.shift_gates(netlist, SUFFIX), "shifted netlist")
    sources = reader.list_sources(shifted, cell + SUFFIX, INSTANCE, CONNECTIONS)
    check_counts(cell, fets, sources)
    print(f"gate-series sources: {len(sources)} on {len(fets)} fets, {len(points)} grid points", flush=True)

    # find the read devices and sense the tail
    devices = find_devices(shifted, cell + SUFFIX, cell, polarity)
    shifted_path = folder / "shifted.spice"
    shifted_path.write_text(reader.insert_sensors(shifted, devices["M5"], side="drain"))
    reader.Netlist(shifted_path.read_text(), shifted_path.name)
    for name, fingers in devices.items():
        print(f"{name}: {len(fingers)} fingers, {sum(finger.flipped for finger in fingers)} listed source first",
              flush=True)

    # run the grid
    deck = ngspice.render(TEMPLATE, folder / "tid.sp", header=header, netlist=shifted_path.resolve(),
                          cell=cell + SUFFIX, points=points, sources=sources, probes=finger_probes(devices),
                          sensors=[finger.sensor(INSTANCE) for finger in devices["M5"]])
    log = ngspice.run(deck, folder / "tid.log")
    ngspice.check_kit_mode(log, deck.name)
    readings = {tag: ngspice.echoed(log, tag) for tag in READINGS}

    # check and tabulate every point
    corner = os.environ.get("SIGNOFF_CORNER", "")
    rows = []
    for point in points:
        row = point_row(point, readings, devices)
        if row is not None:
            check_read_back(point, sources, readings["source_value"], readings["gate_shift"])
            rows.append({"corner": corner, **row})
    write_table(folder / POINTS_FILE, rows)
    seconds = time.monotonic() - started
    (folder / "tid.json").write_text(json.dumps({"corner": corner, "points": len(points), "measured": len(rows),
                                                 "seconds": round(seconds, 2)}))

    for column in ("unity_gain_freq", "dc_gain"):
        row = worst(rows, column)
        print(f"worst {column} at nfet {row['dvn_mv']:+.0f} mV, pfet {row['dvp_mv']:+.0f} mV", flush=True)
    print(f"unity_gain_freq = {worst(rows, 'unity_gain_freq')['unity_gain_freq']:.6g}")
    print(f"dc_gain = {worst(rows, 'dc_gain')['dc_gain']:.6g}")
    print(f"grid_points = {len(rows)}")
    return 0


def timing(folder):
    """The minutes of every corner's run of a signoff tid folder, summed, as a stage line."""
    records = sorted(Path(folder).glob("*/tid.json"))
    if not records:
        raise BenchError(f"{folder}: no tid run recorded its time")
    seconds = 0.0
    for path in records:
        try:
            record = json.loads(path.read_text())
            seconds += float(record["seconds"])
        except (ValueError, KeyError, TypeError) as error:
            raise BenchError(f"{path}: cannot read the run's time ({error})") from None
    return f"{'tid bench, runs summed':<28} {seconds / 60:6.1f} min over {len(records)} corners"


if __name__ == "__main__":
    try:
        if sys.argv[1:2] == ["--timing"] and len(sys.argv) == 3:
            print(timing(sys.argv[2]))
            sys.exit(0)
        sys.exit(main())
    except (BenchError, reader.ReaderError, sizes.SizesError, pdk.KitError) as error:
        print(f"tid: {error}", file=sys.stderr)
        sys.exit(1)
