"""Lookups in the gm/Id and passive tables."""

import bisect
import csv
import functools
import math
import zipfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from tiara.sizing.corners import format_temp
from tiara.sizing.sizes import GEOMETRIES
from tiara.sizing.table_format import MIM_SIZES, QUANTITIES, RES_LENGTHS, TableError


# log of the current first, so that it interpolates as an exponential
STACKED = ("log_id",) + QUANTITIES[1:]


class OutsideTable(TableError):
    """A lookup past the edge of the swept grid."""


class Tables:
    """Every table of one characterisation folder, read once each, and the parasitic budget that the loop carries.

    With no budget the loop model is the schematic's, which has no wiring.
    """

    def __init__(self, folder, budget=None):
        self.folder = Path(folder)
        self.budget = budget
        if not self.folder.is_dir():
            raise TableError(f"table folder missing: {self.folder}; run python -m tiara.sizing.gmid --out {self.folder}")

    @functools.lru_cache(maxsize=None)
    def fets(self, process, temp):
        return FetTable(self.folder / f"{process}_{format_temp(temp)}_typical" / "fets.npz")

    @functools.lru_cache(maxsize=None)
    def passives(self, process, temp, passives):
        return Passives(self.folder / f"{process}_{format_temp(temp)}_{passives}" / "passives.csv")


class FetTable:
    """Per-finger quantities of each geometry over gate, drain and bulk voltage magnitudes."""

    def __init__(self, path):
        self.path = Path(path)
        if not self.path.is_file():
            raise TableError(f"{self.path}: table missing; run python -m tiara.sizing.gmid")
        try:
            with np.load(self.path) as data:
                arrays = {key: np.array(data[key]) for key in data.files}
        except (OSError, ValueError, zipfile.BadZipFile, EOFError) as error:
            raise TableError(f"{self.path}: garbled table ({error})") from None
        for axis in ("vgs", "vds", "vsb"):
            if axis not in arrays or arrays[axis].ndim != 1 or len(arrays[axis]) < 2 or not np.all(np.diff(arrays[axis]) > 0):
                raise TableError(f"{self.path}: garbled table, axis {axis} missing or not rising")
        for axis in ("vgs", "vsb"):
            if not np.allclose(np.diff(arrays[axis]), arrays[axis][1] - arrays[axis][0]):
                raise TableError(f"{self.path}: garbled table, axis {axis} is not evenly spaced")
        self.vgs, self.vds, self.vsb = arrays["vgs"], arrays["vds"], arrays["vsb"]
        shape = (len(self.vsb), len(self.vds), len(self.vgs))
        self.vgs_axis, self.vds_axis, self.vsb_axis = (axis.tolist() for axis in (self.vgs, self.vds, self.vsb))
        self.stacks, self.flat = {}, {}
        for geometry in GEOMETRIES:
            found = {}
            for name in QUANTITIES:
                key = f"{geometry.label}/{name}"
                if key not in arrays:
                    raise TableError(f"{self.path}: garbled table, {key} missing")
                if arrays[key].shape != shape or not np.all(np.isfinite(arrays[key])):
                    raise TableError(f"{self.path}: garbled table, {key} has shape {arrays[key].shape} or a value that is not finite")
                found[name] = arrays[key]
            if not np.all(found["id"] > 0) or not np.all(np.diff(found["id"], axis=2) > 0):
                raise TableError(f"{self.path}: garbled table, the current of {geometry.label} does not rise with the gate")
            found["log_id"] = np.log(found["id"])
            self.stacks[geometry] = np.stack([found[name] for name in STACKED], axis=-1)
            self.flat[geometry] = found["log_id"].ravel().tolist()

    def _index(self, axis, value, what):
        """Lower grid index and fraction of a value on an axis."""
        if not axis[0] - 1e-12 <= value <= axis[-1] + 1e-12:
            raise OutsideTable(f"{what} = {value:.4g} V is outside the table's {axis[0]:g} to {axis[-1]:g} V")
        if axis is self.vds_axis:
            upper = min(max(bisect.bisect_left(axis, value), 1), len(axis) - 1)
        else:
            upper = min(max(int((value - axis[0]) / (axis[1] - axis[0])) + 1, 1), len(axis) - 1)
        lower = upper - 1
        return lower, min(max((value - axis[lower]) / (axis[upper] - axis[lower]), 0.0), 1.0)

    def _stack(self, geometry):
        if geometry not in self.stacks:
            raise TableError(f"{self.path}: no geometry {geometry}")
        return self.stacks[geometry]

    def at(self, geometry, vgs, vds, vsb=0.0):
        """Quantities of one finger at a gate, drain and bulk voltage (magnitudes)."""
        stack = self._stack(geometry)
        b, fb = self._index(self.vsb_axis, vsb, "vsb")
        d, fd = self._index(self.vds_axis, vds, "vds")
        g, fg = self._index(self.vgs_axis, vgs, "vgs")
        cube = stack[b:b + 2, d:d + 2, g:g + 2]
        square = cube[0] + fb * (cube[1] - cube[0])
        line = square[0] + fd * (square[1] - square[0])
        values = line[0] + fg * (line[1] - line[0])
        point = dict(zip(STACKED, values.tolist()))
        point["id"] = math.exp(point.pop("log_id"))
        point["vgs"] = vgs
        return point

    def current(self, geometry, vgs, vds, vsb=0.0):
        """The current of one finger alone, for the solvers' inner loops."""
        flat = self.flat.get(geometry)
        if flat is None:
            raise TableError(f"{self.path}: no geometry {geometry}")
        b, fb = self._index(self.vsb_axis, vsb, "vsb")
        d, fd = self._index(self.vds_axis, vds, "vds")
        g, fg = self._index(self.vgs_axis, vgs, "vgs")
        size_d, size_g = len(self.vds_axis), len(self.vgs_axis)
        values = []
        for bulk in (b, b + 1):
            for drain in (d, d + 1):
                start = (bulk * size_d + drain) * size_g + g
                values.append(flat[start] + fg * (flat[start + 1] - flat[start]))
        low = values[0] + fd * (values[1] - values[0])
        high = values[2] + fd * (values[3] - values[2])
        return math.exp(low + fb * (high - low))

    def solve(self, geometry, current, vds, vsb=0.0):
        """Quantities of one finger that carries a current (A) at a drain and bulk voltage."""
        if not current > 0 or not math.isfinite(current):
            raise TableError(f"a finger current of {current!r} A cannot be looked up")
        stack = self._stack(geometry)
        b, fb = self._index(self.vsb_axis, vsb, "vsb")
        d, fd = self._index(self.vds_axis, vds, "vds")
        weights = np.multiply.outer([1 - fb, fb], [1 - fd, fd])
        curve = np.tensordot(weights, stack[b:b + 2, d:d + 2, :, 0], axes=2)
        target = math.log(current)
        if not curve[0] <= target <= curve[-1]:
            raise OutsideTable(f"{current:.4g} A per finger of {geometry.label} is outside the table at vds = {vds:.3g} V")
        vgs = float(np.interp(target, curve, self.vgs))
        return self.at(geometry, vgs, vds, vsb)


@dataclass(frozen=True)
class Passives:
    """The kit's resistor and MiM units at one corner, as straight-line fits."""

    res_intercept: float
    res_slope: float
    mim_root: float
    mim_offset: float

    def __init__(self, path):
        path = Path(path)
        if not path.is_file():
            raise TableError(f"{path}: table missing; run python -m tiara.sizing.gmid")
        values = {}
        try:
            rows = list(csv.reader(path.read_text().splitlines(), strict=True))
        except csv.Error as error:
            raise TableError(f"{path}: garbled table ({error})") from None
        if not rows or rows[0] != ["device", "size", "value"]:
            raise TableError(f"{path}: garbled table, header {rows[:1]}")
        for number, row in enumerate(rows[1:], start=2):
            try:
                kind, size, value = row
                values[(kind, float(size))] = float(value)
            except ValueError:
                raise TableError(f"{path}:{number}: garbled row {row}") from None
        try:
            short, long = (values[("res", float(length))] for length in RES_LENGTHS)
            small, large = (values[("mim", float(size))] for size in MIM_SIZES)
        except KeyError as error:
            raise TableError(f"{path}: garbled table, no value for {error}") from None
        if not all(math.isfinite(value) and value > 0 for value in (short, long, small, large)) or long <= short or large <= small:
            raise TableError(f"{path}: garbled table, values that do not rise with size")
        slope = (long - short) / (RES_LENGTHS[1] - RES_LENGTHS[0])
        root = (math.sqrt(large) - math.sqrt(small)) / (MIM_SIZES[1] - MIM_SIZES[0])
        object.__setattr__(self, "res_slope", slope)
        object.__setattr__(self, "res_intercept", short - slope * RES_LENGTHS[0])
        object.__setattr__(self, "mim_root", root)
        object.__setattr__(self, "mim_offset", math.sqrt(small) / root - MIM_SIZES[0])

    def resistance(self, length, count=1):
        """Ohms of a series string of res_high_po_0p35 units."""
        return count * (self.res_intercept + self.res_slope * length)

    def capacitance(self, size, count=1):
        """Farads of square cap_mim_m3_1 units in parallel."""
        return count * (self.mim_root * (size + self.mim_offset)) ** 2


INVERSION_LEVELS = (0.01, 0.1, 0.3, 1, 3, 10)
SUMMARY_VDS = 0.6


def slope_factor(gm_over_id, thermal_voltage):
    """n from the largest gm/Id of a sweep, reached in deep weak inversion."""
    return 1 / (thermal_voltage * max(gm_over_id))


def inversion_level(gm_over_id, slope, thermal_voltage):
    """EKV inversion coefficient from gm/Id: gm n UT / Id = 2 / (1 + sqrt(1 + 4 IC))."""
    ratio = gm_over_id * slope * thermal_voltage
    if not 0 < ratio <= 1 + 1e-9:
        raise TableError(f"gm/Id of {gm_over_id:.4g} /V is above the weak-inversion limit 1/(n UT)")
    return max(((2 / min(ratio, 1.0) - 1) ** 2 - 1) / 4, 0.0)


def summary_rows(table, geometry, thermal_voltage, vds=SUMMARY_VDS):
    """VGS, current density, gm/Id, gds/Id and gate capacitance per area at each listed inversion level."""
    points = [table.at(geometry, vgs, vds) for vgs in table.vgs_axis if vgs > 0]
    ratios = [point["gm"] / point["id"] for point in points]
    slope = slope_factor(ratios, thermal_voltage)
    levels = [inversion_level(ratio, slope, thermal_voltage) for ratio in ratios]
    rows = []
    for target in INVERSION_LEVELS:
        index = next((number for number, level in enumerate(levels) if level >= target), None)
        if index is None or index == 0:
            continue
        low, high = levels[index - 1], levels[index]
        fraction = (target - low) / (high - low) if high > low else 0.0
        vgs = points[index - 1]["vgs"] + fraction * (points[index]["vgs"] - points[index - 1]["vgs"])
        point = table.at(geometry, vgs, vds)
        rows.append(dict(level=target, slope=slope, vgs=vgs, density=point["id"] * geometry.l / geometry.w,
                         gm_id=point["gm"] / point["id"], gds_id=point["gds"] / point["id"],
                         cgg_area=point["cgg"] / (geometry.w * geometry.l)))
    return rows
