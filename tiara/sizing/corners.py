"""Locked corners, corner crossings and the threshold-shift grid."""

import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from tiara.sizing.spice import PASSIVES, PROCESSES

ROOT = Path(__file__).resolve().parents[2]
GRID_KEYS = ("tid_n_low", "tid_n_high", "tid_p_high", "tid_step")
GRID_POINTS = 35


class CornerError(ValueError):
    """A corner or grid that the sizing cannot use."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    vdd: float
    passives: str = "typical"
    params: dict = field(default_factory=dict, compare=False, hash=False)

    @property
    def thermal_voltage(self):
        return thermal_voltage(self.temp)

    @property
    def table_key(self):
        return f"{self.process}_{format_temp(self.temp)}"


def thermal_voltage(temp):
    """kT/q in V at a temperature in C."""
    return 8.617333e-5 * (temp + 273.15)


def format_temp(temp):
    return f"m{-temp:g}" if temp < 0 else f"{temp:g}"


def check_corner(corner):
    if corner.process not in PROCESSES:
        raise CornerError(f"corner {corner.name}: process {corner.process!r} is not one of {', '.join(PROCESSES)}")
    if corner.passives not in PASSIVES:
        raise CornerError(f"corner {corner.name}: passive corner {corner.passives!r} is not one of {', '.join(PASSIVES)}")
    for name in ("temp", "vdd"):
        value = getattr(corner, name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise CornerError(f"corner {corner.name}: {name} = {value!r} is not a number")
    if corner.vdd <= 0:
        raise CornerError(f"corner {corner.name}: vdd = {corner.vdd} V must be above zero")
    return corner


def limits_file(block="opamp_nmos", root=ROOT):
    """A block's locked limits file, its path and its parsed tables."""
    path = Path(root) / "signoff" / f"{block}.limits.toml"
    if not path.is_file():
        raise CornerError(f"limits file missing: {path}")
    try:
        return path, tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CornerError(f"{path}: {error}") from None


def locked(block="opamp_nmos", root=ROOT):
    """The corners of a block's locked limits file, in its order."""
    path, data = limits_file(block, root)
    entries = data.get("corner")
    if not entries:
        raise CornerError(f"{path} has no [[corner]]")
    corners = []
    for entry in entries:
        try:
            passives = {"typ": "typical"}.get(entry.get("res", "typ"), entry.get("res", "typ"))
            corners.append(check_corner(Corner(entry["name"], entry["process"], entry["temp"], entry["vdd"], passives,
                                               dict(entry.get("params", {})))))
        except KeyError as error:
            raise CornerError(f"{path}: a corner lacks {error}") from None
    return corners


def crossings(params):
    """The plan's corner crossings, each with the locked corners' own parameters."""
    found = []

    def add(name, process, temp, vdd, passives):
        found.append(check_corner(Corner(name, process, temp, vdd, passives, dict(params))))

    # slow and cold
    for process in ("ss", "sf", "fs"):
        add(f"{process}_cold_1v08_high", process, -40, 1.08, "high")

    # slow and hot at low supply
    for process in ("ss", "sf", "fs", "tt"):
        add(f"{process}_hot_1v08_high", process, 125, 1.08, "high")

    # fast and hot at low supply
    add("ff_hot_1v08_low", "ff", 125, 1.08, "low")

    # passives against transistors
    add("ss_room_low", "ss", 27, 1.2, "low")
    add("ff_room_high", "ff", 27, 1.2, "high")

    # high supply
    for passives in ("typical", "low"):
        for process in PROCESSES:
            for temp, label in ((-40, "cold"), (27, "room"), (125, "hot")):
                suffix = "" if passives == "typical" else "_low"
                add(f"{process}_{label}_1v32{suffix}", process, temp, 1.32, passives)
    return found


def grid(params):
    """The 35 threshold shifts (dVn, dVp) in V, nfet shift outer, from a corner's parameters."""
    missing = [key for key in GRID_KEYS if key not in params]
    if missing:
        raise CornerError(f"grid parameters missing: {', '.join(missing)}")
    values = {}
    for key in GRID_KEYS:
        value = params[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise CornerError(f"grid parameter {key} = {value!r} is not a number")
        values[key] = float(value)
    step = values["tid_step"]
    if step <= 0:
        raise CornerError(f"tid_step = {step} V must be above zero")
    if values["tid_n_low"] > 0 or values["tid_n_high"] < 0:
        raise CornerError(f"the nfet range {values['tid_n_low']} to {values['tid_n_high']} V must hold zero")
    if values["tid_p_high"] < 0:
        raise CornerError(f"tid_p_high = {values['tid_p_high']} V must not be below zero")
    nfet = steps(values["tid_n_low"], values["tid_n_high"], step, "nfet")
    pfet = steps(0.0, values["tid_p_high"], step, "pfet")
    points = [(dvn, dvp) for dvn in nfet for dvp in pfet]
    if len(points) != GRID_POINTS:
        raise CornerError(f"the grid holds {len(points)} points, not {GRID_POINTS}")
    return points


def steps(low, high, step, what):
    count = (high - low) / step
    if abs(count - round(count)) > 1e-6:
        raise CornerError(f"the {what} range {low} to {high} V is not a whole number of {step} V steps")
    return [round(low + index * step, 9) for index in range(round(count) + 1)]
