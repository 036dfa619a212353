"""gm/Id characterisation of the lvt devices and the passives."""

import argparse
import csv
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from tiara import kit, ngspice
from tiara.ngspice import BenchError
from tiara.sizing import spice
from tiara.sizing.corners import format_temp, thermal_voltage
from tiara.sizing.sizes import GEOMETRIES
from tiara.sizing.table_format import MIM_SIZES, QUANTITIES, RES_LENGTHS, TableError
from tiara.sizing.tables import Tables, summary_rows

ROOT = Path(__file__).resolve().parents[2]
TEMPLATE = ROOT / "benches" / "gmid.sp.j2"

CHARGES = ("cgg", "cgd", "cgs", "cdg", "cdd", "cds", "csg", "csd", "css")
# The gate sweep starts below zero, because a wide pfet pair at the hot fast corners carries its share with
# its gate above its source.
VGS_START, VGS_STOP, VGS_STEP = -0.3, 1.2, 0.01
VSB_STOP, VSB_STEP = 0.8, 0.1
VDS_VALUES = (0.005, 0.01, 0.015, 0.025, 0.05, 0.075, 0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 1.0, 1.2)
TEMPS = (-40, 27, 125)


@dataclass(frozen=True)
class Run:
    """One ngspice run: transistors at typical passives, or the passives alone."""

    process: str
    temp: float
    passives: str

    @property
    def name(self):
        return f"{self.process}_{format_temp(self.temp)}_{self.passives}"

    @property
    def fets(self):
        return self.passives == "typical"


def all_runs():
    return [Run(process, temp, passives) for passives in spice.PASSIVES for process in spice.PROCESSES for temp in TEMPS]


def render(run, folder, geometries):
    return ngspice.render(
        TEMPLATE, folder / "gmid.sp", corner=run.name, models=spice.model_lines(run.process, run.passives),
        temp=run.temp, fets=list(geometries) if run.fets else [], quantities=QUANTITIES, vds_values=VDS_VALUES,
        vgs_start=VGS_START, vgs_stop=VGS_STOP, vgs_step=VGS_STEP, vsb_stop=VSB_STOP, vsb_step=VSB_STEP,
        res_lengths=RES_LENGTHS, res_model=kit.PASSIVES["res"], mim_sizes=MIM_SIZES, mim_model=kit.PASSIVES["mim"])


def characterise_run(run, out, geometries=GEOMETRIES):
    """Run one corner and write its fets.csv and passives.csv."""
    folder = out / run.name
    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("fets.npz", "passives.csv"):
        (folder / stale).unlink(missing_ok=True)
    log = spice.run(render(run, folder, geometries), folder / "gmid.log")
    passives = read_passives(log, folder / "gmid.log")
    write_passives(folder / "passives.csv", passives)
    if run.fets:
        arrays = {"vgs": grid_values(VGS_STOP, VGS_STEP, VGS_START), "vsb": grid_values(VSB_STOP, VSB_STEP),
                  "vds": np.array(VDS_VALUES)}
        for kind in ("n", "p"):
            chosen = [geometry for geometry in geometries if geometry.kind == kind]
            if chosen:
                arrays |= read_sweeps(folder, kind, chosen, log)
        np.savez_compressed(folder / "fets.npz", **arrays)
        for path in folder.glob("[np]_*.txt"):
            path.unlink()
    return folder


def read_passives(log, where):
    found = {}
    for line in log.splitlines():
        words = line.split()
        if words[:1] != ["passive"]:
            continue
        if len(words) != 4 or not all(is_number(word) for word in words[2:]):
            raise TableError(f"{where}: cannot read passive line: {line.strip()}")
        found[(words[1], float(words[2]))] = float(words[3])
    expected = [("res", float(length)) for length in RES_LENGTHS] + [("mim", float(size)) for size in MIM_SIZES]
    missing = [f"{kind} {size:g}" for kind, size in expected if (kind, size) not in found]
    if missing:
        raise TableError(f"{where}: no value printed for {', '.join(missing)}")
    return found


def write_passives(path, found):
    with open(path, "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(["device", "size", "value"])
        for (kind, size), value in sorted(found.items()):
            writer.writerow([kind, f"{size:g}", f"{value:.9e}"])


def is_number(text):
    try:
        return math.isfinite(float(text))
    except ValueError:
        return False


def read_sweeps(folder, kind, geometries, log):
    """Arrays of one device type from its wrdata files, one file a drain voltage, by geometry label."""
    for index in range(1, len(VDS_VALUES) + 1):
        if f"sweep {kind} {index} " not in log:
            raise TableError(f"{folder}: sweep {kind} {index} did not finish")
    gates, bulks = grid_values(VGS_STOP, VGS_STEP, VGS_START), grid_values(VSB_STOP, VSB_STEP)
    sign = 1 if kind == "n" else -1
    arrays = {f"{geometry.label}/{name}": np.zeros((len(bulks), len(VDS_VALUES), len(gates)))
              for geometry in geometries for name in QUANTITIES}
    for index, vds in enumerate(VDS_VALUES):
        path = folder / f"{kind}_{index + 1}.txt"
        data = read_wrdata(path, 3 + len(QUANTITIES) * len(geometries))
        if len(data) != len(gates) * len(bulks):
            raise TableError(f"{path}: {len(data)} rows, expected {len(gates) * len(bulks)}")
        vgs, vsb = sign * data[:, 1], -sign * data[:, 2]
        if not (np.allclose(vgs, np.tile(gates, len(bulks)), atol=1e-6)
                and np.allclose(vsb, np.repeat(bulks, len(gates)), atol=1e-6)):
            raise TableError(f"{path}: the sweep points are not the table's grid")
        for number, geometry in enumerate(geometries):
            first = 3 + number * len(QUANTITIES)
            for offset, name in enumerate(QUANTITIES):
                column = to_magnitude(name, data[:, first + offset])
                arrays[f"{geometry.label}/{name}"][:, index, :] = column.reshape(len(bulks), len(gates))
    return arrays


def to_magnitude(name, values):
    """Values of one quantity of a single-finger device."""
    # The charge derivatives keep their signs, which a pfet shares with an nfet; a pfet's current is negative.
    if name in CHARGES:
        return values
    return np.abs(values)


def grid_values(stop, step, start=0.0):
    return np.round(start + np.arange(0, round((stop - start) / step) + 1) * step, 9)


def read_wrdata(path, columns):
    if not path.is_file():
        raise TableError(f"{path}: file missing")
    lines = path.read_text().splitlines()
    if len(lines) < 2:
        raise TableError(f"{path}: empty")
    header = lines[0].split()
    if len(header) != columns:
        raise TableError(f"{path}: {len(header)} columns, expected {columns}")
    # read every number at once, then name the first line that cannot be read
    body = lines[1:]
    counts = [len(line.split()) for line in body]
    try:
        values = np.array(" ".join(body).split(), dtype=float) if all(count == columns for count in counts) else None
    except ValueError:
        values = None
    if values is not None and np.all(np.isfinite(values)):
        return values.reshape(len(body), columns)
    for number, line in enumerate(body, start=2):
        words = line.split()
        if len(words) != columns or not all(is_number(word) for word in words):
            raise TableError(f"{path}:{number}: cannot read line {line.strip()[:80]!r}")
    raise AssertionError(f"{path}: no line refused, yet the numbers could not be read")


def characterise(out, runs=None, jobs=None, geometries=GEOMETRIES):
    """Run every corner, one ngspice process on one thread each, and return their folders."""
    runs = list(runs or all_runs())
    jobs = jobs or min(len(runs), len(os.sched_getaffinity(0)))
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    print(f"characterising {len(runs)} corners on {jobs} threads into {out}", flush=True)
    with ThreadPoolExecutor(jobs) as pool:
        futures = [(run, pool.submit(characterise_run, run, out, geometries)) for run in runs]
        failed = []
        for number, (run, future) in enumerate(futures, start=1):
            try:
                future.result()
                print(f"[{number}/{len(runs)}] {run.name} done", flush=True)
            except (BenchError, TableError) as error:
                failed.append(f"{run.name}: {error}")
                print(f"[{number}/{len(runs)}] {run.name} failed: {error}", flush=True)
    if failed:
        raise TableError("characterisation failed:\n" + "\n".join(failed))
    return [out / run.name for run in runs]


def write_summary(out, geometries=GEOMETRIES):
    """The tables against inversion level, one row a corner, geometry and level."""
    tables = Tables(out)
    path = Path(out) / "summary.csv"
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "device", "w_um", "l_um", "vds_v", "inversion", "slope_n", "vgs_v",
                         "density_a_per_square", "gm_over_id_per_v", "gds_over_id_per_v", "cgg_ff_per_um2"])
        for process in spice.PROCESSES:
            for temp in TEMPS:
                table = tables.fets(process, temp)
                thermal = thermal_voltage(temp)
                for geometry in geometries:
                    for row in summary_rows(table, geometry, thermal):
                        writer.writerow([f"{process}_{format_temp(temp)}", geometry.model, geometry.w, geometry.l, 0.6,
                                         row["level"], f"{row['slope']:.4f}", f"{row['vgs']:.4f}",
                                         f"{row['density']:.4e}", f"{row['gm_id']:.3f}", f"{row['gds_id']:.4f}",
                                         f"{row['cgg_area'] * 1e15:.4f}"])
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gmid", help="table folder")
    parser.add_argument("--jobs", type=int, help="ngspice runs at once (default: one a core)")
    args = parser.parse_args(argv)
    try:
        characterise(args.out, jobs=args.jobs)
        print(f"wrote {write_summary(args.out)}")
    except (BenchError, TableError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
