"""Small-signal loop model of the Miller op-amp."""

import math
import numbers
from collections.abc import Mapping
from dataclasses import dataclass
from types import MappingProxyType

import numpy as np
from scipy import optimize

NODES = ("n1", "out1", "tail", "out", "inn", "cz")
TERMINALS = ("g", "d", "s")
CHARGES = tuple(f"c{x}{y}" for x in TERMINALS for y in TERMINALS)

# gate, drain and source of each follower device; None is AC ground
CONNECTIONS = {
    "M1": ("inn", "n1", "tail"),
    "M2": (None, "out1", "tail"),
    "M3": ("n1", "n1", None),
    "M4": ("n1", "out1", None),
    "M5": (None, "tail", None),
    "M6": ("out1", "out", None),
    "M7": (None, "out", None),
}


class LoopError(ValueError):
    """A small-signal set or sweep that the loop model cannot solve."""


@dataclass(frozen=True)
class Transistor:
    """One device at its bias point: conductances in S, charge derivatives C_xy = dQ_x/dV_y in F."""

    name: str
    gate: str | None
    drain: str | None
    source: str | None
    gm: float
    gmb: float
    gds: float
    cgg: float
    cgd: float
    cgs: float
    cdg: float
    cdd: float
    cds: float
    csg: float
    csd: float
    css: float

    def __post_init__(self):
        if not isinstance(self.name, str) or not self.name:
            raise LoopError(f"transistor name {self.name!r} is not a name")
        for terminal in ("gate", "drain", "source"):
            check_node(f"{self.name} {terminal}", getattr(self, terminal))
        check_number(f"{self.name} gm", self.gm)
        check_number(f"{self.name} gmb", self.gmb, positive=False)
        check_number(f"{self.name} gds", self.gds, positive=False)
        for charge in CHARGES:
            check_number(f"{self.name} {charge}", getattr(self, charge), signed=True)

    @property
    def nodes(self):
        return dict(zip(TERMINALS, (self.gate, self.drain, self.source)))


@dataclass(frozen=True)
class SmallSignal:
    """Small-signal model of the follower at one bias point, in S, F and ohm."""

    transistors: tuple
    node_caps: Mapping
    cc: float
    rz: float
    branch_caps: tuple = ()

    def __post_init__(self):
        # check the devices
        object.__setattr__(self, "transistors", tuple(self.transistors))
        check_transistors(self.transistors)

        # check the capacitors
        if not isinstance(self.node_caps, Mapping):
            raise LoopError(f"node_caps must map node names to capacitances, not {type(self.node_caps).__name__}")
        object.__setattr__(self, "node_caps", MappingProxyType(dict(self.node_caps)))
        for node, value in self.node_caps.items():
            check_node("node_caps key", node, ground=False)
            check_number(f"node_caps[{node!r}]", value, positive=False)
        if "out" not in self.node_caps:
            raise LoopError("node_caps has no 'out' entry for the load capacitance")
        check_number("node_caps['out']", self.node_caps["out"])
        object.__setattr__(self, "branch_caps", tuple(tuple(item) for item in self.branch_caps))
        for item in self.branch_caps:
            if len(item) != 3:
                raise LoopError(f"branch_caps entry {item!r} is not (node, node, capacitance)")
            a, b, value = item
            check_node("branch_caps node", a)
            check_node("branch_caps node", b)
            if a == b:
                raise LoopError(f"branch_caps entry {item!r} has both ends on the same node")
            check_number(f"branch_caps[{a!r}, {b!r}]", value, positive=False)

        # check the compensation
        check_number("cc", self.cc)
        check_number("rz", self.rz, positive=False)

    def transistor(self, name):
        for device in self.transistors:
            if device.name == name:
                return device
        raise LoopError(f"no transistor {name!r} in the model")


@dataclass(frozen=True)
class Figures:
    """Loop figures of the follower: gain at 1 Hz in dB, unity frequency in Hz, phase margin in degrees."""

    dc_gain_db: float
    unity_freq: float
    phase_margin: float


def check_number(name, value, positive=True, signed=False):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise LoopError(f"{name} = {value!r} is not a finite number")
    if signed:
        return
    if positive and value <= 0:
        raise LoopError(f"{name} = {value!r} is not above zero")
    if value < 0:
        raise LoopError(f"{name} = {value!r} is below zero")


def check_node(name, node, ground=True):
    if node is None and ground:
        return
    if not isinstance(node, str) or node not in NODES:
        raise LoopError(f"{name} {node!r} is not one of the nodes {', '.join(NODES)}")


def describe(nodes):
    return ", ".join(f"{terminal} {'AC ground' if node is None else node}"
                     for terminal, node in zip(("gate", "drain", "source"), nodes))


def check_transistors(transistors):
    names = []
    for device in transistors:
        if not isinstance(device, Transistor):
            raise LoopError(f"transistors holds {device!r}, which is not a Transistor")
        if device.name in names:
            raise LoopError(f"transistor {device.name} appears twice")
        names.append(device.name)
    if set(names) != set(CONNECTIONS):
        missing = sorted(set(CONNECTIONS) - set(names))
        extra = sorted(set(names) - set(CONNECTIONS))
        raise LoopError(f"the follower needs exactly {', '.join(CONNECTIONS)}; "
                        f"missing {missing or 'none'}, not in the loop {extra or 'none'}")
    for device in transistors:
        found = (device.gate, device.drain, device.source)
        if found != CONNECTIONS[device.name]:
            raise LoopError(f"{device.name} has {describe(found)}; the follower needs "
                            f"{describe(CONNECTIONS[device.name])}")


def nmos_follower(devices, node_caps, cc, rz, branch_caps=()):
    """Model of the follower from a mapping of device name to its gm, gmbs or gmb, gds and nine charge derivatives."""
    transistors = []
    for name, (gate, drain, source) in CONNECTIONS.items():
        if name not in devices:
            raise LoopError(f"no values for {name}")
        values = devices[name]
        if "gmb" in values and "gmbs" in values and values["gmb"] != values["gmbs"]:
            raise LoopError(f"{name} has gmb = {values['gmb']!r} and gmbs = {values['gmbs']!r}")
        quantities = {"gmb": values["gmb"] if "gmb" in values else values.get("gmbs")}
        for key in ("gm", "gds") + CHARGES:
            quantities[key] = values.get(key)
        missing = [key for key, value in quantities.items() if value is None]
        if missing:
            raise LoopError(f"{name} has no {', '.join(missing)}")
        transistors.append(Transistor(name, gate, drain, source, **quantities))
    return SmallSignal(tuple(transistors), node_caps, cc, rz, branch_caps)


def add_branch(matrix, index, a, b, value):
    """Stamp a two-terminal admittance between nodes a and b; None is ground."""
    for row, row_sign in ((a, 1), (b, -1)):
        for column, column_sign in ((a, 1), (b, -1)):
            if row is not None and column is not None:
                matrix[index[row], index[column]] += row_sign * column_sign * value


def add_current(matrix, index, drain, source, terms):
    """Stamp a current from drain to source that is a sum of coefficients times node voltages."""
    for node, sign in ((drain, 1), (source, -1)):
        if node is None:
            continue
        for control, value in terms:
            if control is not None:
                matrix[index[node], index[control]] += sign * value


def add_transistor(conductance, capacitance, index, device):
    """Stamp the drain current and the charging currents of one device; its bulk is at AC ground."""
    add_current(conductance, index, device.drain, device.source,
                ((device.gate, device.gm), (device.drain, device.gds),
                 (device.source, -(device.gm + device.gmb + device.gds))))
    nodes = device.nodes
    for x in TERMINALS:
        for y in TERMINALS:
            if nodes[x] is not None and nodes[y] is not None:
                capacitance[index[nodes[x]], index[nodes[y]]] += getattr(device, f"c{x}{y}")


def node_matrices(ss):
    # Merge cz into out1 when Rz is zero, since 1/Rz has no finite stamp.
    names = [name for name in NODES if not (name == "cz" and ss.rz == 0)]
    index = {name: number for number, name in enumerate(names)}
    index.setdefault("cz", index["out1"])
    conductance = np.zeros((len(names), len(names)))
    capacitance = np.zeros((len(names), len(names)))

    # stamp the transistors
    for device in ss.transistors:
        add_transistor(conductance, capacitance, index, device)

    # stamp the wiring and junctions
    for node, value in ss.node_caps.items():
        add_branch(capacitance, index, node, None, value)
    for a, b, value in ss.branch_caps:
        add_branch(capacitance, index, a, b, value)

    # stamp compensation
    if ss.rz > 0:
        add_branch(conductance, index, "out1", "cz", 1 / ss.rz)
    add_branch(capacitance, index, "cz", "out", ss.cc)
    return index, conductance, capacitance


def injection_ratios(ss, freqs):
    """Tv and Ti of Middlebrook's double injection at INN, at each frequency in Hz.

    A zero-volt source from OUT to INN carries the injected volt (Tv = -V(out)/V(inn)); with it at zero, an
    ampere injected into INN splits into the current on into OUT and the current into the gate (Ti, their ratio).
    """
    freqs = np.asarray(freqs, dtype=float)
    if freqs.ndim != 1 or not freqs.size:
        raise LoopError(f"frequencies must be a 1-D array with at least one point, not shape {freqs.shape}")
    if not np.all(np.isfinite(freqs)) or np.any(freqs <= 0):
        raise LoopError("frequencies must be finite and above zero")
    index, conductance, capacitance = node_matrices(ss)
    size = len(conductance)

    # add the probe row; its current flows from out to inn
    system = np.zeros((len(freqs), size + 1, size + 1), dtype=complex)
    system[:, :size, :size] = conductance + 2j * np.pi * freqs[:, None, None] * capacitance
    system[:, index["out"], size] = 1
    system[:, index["inn"], size] = -1
    system[:, size, index["out"]] = 1
    system[:, size, index["inn"]] = -1

    # drive a volt in the probe, then an ampere into inn
    drive = np.zeros((len(freqs), size + 1, 2), dtype=complex)
    drive[:, size, 0] = 1
    drive[:, index["inn"], 1] = 1

    # solve each frequency
    try:
        solution = np.linalg.solve(system, drive)
    except np.linalg.LinAlgError as error:
        raise LoopError(f"singular loop matrix ({error})") from None
    voltages, currents = solution[:, :, 0], solution[:, :, 1]
    probe = currents[:, size]
    with np.errstate(divide="ignore", invalid="ignore"):
        return -voltages[:, index["out"]] / voltages[:, index["inn"]], -probe / (1 + probe)


def combine(tv, ti):
    """Middlebrook's loop gain from the voltage and current injection ratios."""
    return (tv * ti - 1) / (tv + ti + 2)


def loop_gain(ss, freqs):
    """Loop gain T of the follower broken at INN, by double injection, at each frequency in Hz."""
    tv, ti = injection_ratios(ss, freqs)
    with np.errstate(divide="ignore", invalid="ignore"):
        return combine(tv, ti)


def figures(ss, start=1.0, stop=1e9, points_per_decade=200):
    """Gain at 1 Hz, unity-gain frequency and phase margin of the follower loop."""
    check_number("start", start)
    check_number("stop", stop)
    check_number("points_per_decade", points_per_decade)
    if stop <= start:
        raise LoopError(f"stop frequency {stop:g} Hz is not above start frequency {start:g} Hz")

    # sweep and solve
    count = max(2, math.ceil(math.log10(stop / start) * points_per_decade) + 1)
    freqs = np.logspace(math.log10(start), math.log10(stop), count)
    gain = loop_gain(ss, freqs)
    gain_1hz = loop_gain(ss, [1.0])[0]
    if not np.all(np.isfinite(gain)) or not np.isfinite(gain_1hz) or np.any(gain == 0) or gain_1hz == 0:
        raise LoopError("loop gain is not finite over the sweep")
    magnitude_db = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))

    # find the unity crossing
    if magnitude_db[0] <= 0:
        raise LoopError(f"|T| = {abs(gain[0]):.4g} at {start:g} Hz is not above 1")
    below = np.flatnonzero(magnitude_db <= 0)
    if not below.size:
        raise LoopError(f"|T| stays above 1 up to {stop:g} Hz ({abs(gain[-1]):.4g} there)")
    after = below[0]
    before = after - 1

    # refine the crossing between the two points
    def decibels(log_freq):
        return 20 * math.log10(abs(loop_gain(ss, [10 ** log_freq])[0]))

    log_freqs = np.log10(freqs)
    log_unity = optimize.brentq(decibels, log_freqs[before], log_freqs[after], xtol=1e-9)
    unity_freq = 10 ** log_unity

    # carry the unwrapped phase across the last step
    step = loop_gain(ss, [unity_freq])[0] / gain[before]
    phase_unity = phase[before] + math.degrees(np.angle(step))
    return Figures(dc_gain_db=float(20 * math.log10(abs(gain_1hz))), unity_freq=float(unity_freq),
                   phase_margin=float(180 + phase_unity))


def second_pole_full(gm6, cc, c1, cl):
    """Non-dominant pole in Hz with c1, cc and the whole output capacitance cl."""
    for name, value in (("gm6", gm6), ("cc", cc), ("c1", c1), ("cl", cl)):
        check_number(name, value)
    return gm6 * cc / (2 * math.pi * (c1 * cc + c1 * cl + cc * cl))


def second_pole_simple(gm6, cl):
    """Non-dominant pole in Hz when c1 is small against cc and cl."""
    for name, value in (("gm6", gm6), ("cl", cl)):
        check_number(name, value)
    return gm6 / (2 * math.pi * cl)


def nulling_resistor(gm6, cc, cl):
    """Rz in ohm that moves the Miller zero onto the second pole."""
    for name, value in (("gm6", gm6), ("cc", cc), ("cl", cl)):
        check_number(name, value)
    return (1 / gm6) * (1 + cl / cc)
