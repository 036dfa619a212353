"""Predicted figures and refusal checks of the op-amps."""

import math
from dataclasses import dataclass

from tiara.sizing import loop
from tiara.sizing.opamp import DesignError, operating_point
from tiara.sizing.sizes import POLARITIES, VDS_FLOOR

# refusal checks
P2_RATIO = 1.2
VSG_THERMAL = 5
TOTAL_LIMIT = 8e-6

# design margins at the locked corners, and the rows at the crossings
# The gain margin is 1 dB over the row, which covers the 0.7 dB that the model reads below ngspice at fs_hot,
# where the gain is least.
MARGIN_GB, MARGIN_PM, MARGIN_GAIN = 1.1e6, 60.0, 61.0
ROW_GB, ROW_PM = 1.0e6, 55.0
ROW_GAIN = 60.0

SWEEP = dict(start=1.0, stop=1e9, points_per_decade=10)

# tail_current row
# The window is the predicted spread of the locked corners widened by 15 percent. That holds the
# 3-sigma mismatch of the M8 to M5 mirror (about 10 percent) and the model's 1 percent against
# ngspice, and leaves a doubled tail ratio well above the top at every corner.
TAIL_MARGIN = 0.15
TAIL_STEP = 0.01e-6


@dataclass(frozen=True)
class Check:
    name: str
    corner: str
    value: float
    limit: float
    unit: str
    margin: float
    where: str = ""

    @property
    def passed(self):
        return self.margin >= 0

    def describe(self):
        scale = {"uA": 1e6, "mV": 1e3, "MHz": 1e-6}.get(self.unit, 1)
        place = f" at {self.where}" if self.where else ""
        return (f"{self.name} {self.value * scale:.4g} {self.unit} against {self.limit * scale:.4g} {self.unit} "
                f"at {self.corner}{place} (margin {self.margin:+.1%})")


@dataclass
class CornerFigures:
    corner: object
    point: object
    small: object
    loop: object
    p2: float
    worst_vds1: object = None
    worst_vds5: object = None
    grid_error: str = ""

    @property
    def gb(self):
        return self.loop.unity_freq

    @property
    def pm(self):
        return self.loop.phase_margin

    @property
    def gain(self):
        return self.loop.dc_gain_db

    @property
    def ratio(self):
        return self.p2 / self.gb


def scaled(device):
    """A device's table values times its fingers."""
    return {name: value if name in ("vgs", "vth") else value * device.fingers for name, value in device.point.items()}


def junctions(point, cload):
    """Diffusion junctions on each node, and the load on OUT."""
    d = point.devices
    return {
        "n1": d["M1"].capbd + d["M3"].capbd,
        "out1": d["M2"].capbd + d["M4"].capbd,
        "tail": d["M1"].capbs + d["M2"].capbs + d["M5"].capbd,
        "out": cload + d["M6"].capbd + d["M7"].capbd,
    }


def small_signal(point, cc, rz, cload, budget=None):
    """The follower's loop model; a budget adds the primitives' and the routing's capacitance."""
    devices = {name: scaled(device) for name, device in point.devices.items()}
    caps, branches = junctions(point, cload), ()
    if budget is not None:
        for node, value in budget.node_caps().items():
            caps[node] = caps.get(node, 0.0) + value
        branches = budget.branch_caps()
    return loop.nmos_follower(devices, caps, cc, rz, branches)


def budget_between(budget, first, second):
    """The budget's capacitance between two loop nodes, or zero without a budget."""
    if budget is None:
        return 0.0
    return sum(value for a, b, value in budget.branch_caps() if {a, b} == {first, second})


def first_stage_capacitance(point, budget=None):
    """C1 of the second pole: the gate of M6, the drains of M2 and M4, and the budget on OUT1 but for OUT."""
    d = point.devices
    own = d["M6"].cgg + d["M2"].cdd + d["M2"].capbd + d["M4"].cdd + d["M4"].capbd
    if budget is None:
        return own
    wired = budget.node_caps()["out1"] + sum(value for a, b, value in budget.branch_caps()
                                             if "out1" in (a, b) and "out" not in (a, b))
    return own + wired


def output_capacitance(point, cload, budget=None):
    """CL' of the second pole: the load, the drains on OUT, the input gate that the follower hangs on it, and the
    budget on OUT."""
    d = point.devices
    own = cload + d["M6"].cdd + d["M6"].capbd + d["M7"].cdd + d["M7"].capbd + d["M1"].cgg
    return own + (budget.node_caps()["out"] + budget.node_caps()["inn"] if budget is not None else 0.0)


def passives_of(tables, sizes, corner):
    """Cc and Rz at a corner; with a budget, Cc is the extracted value, the kit's model and the plate term."""
    passives = tables.passives(corner.process, corner.temp, corner.passives)
    return cc_value(tables, passives, sizes.cc_size, sizes.cc_count), passives.resistance(sizes.rz_length, sizes.rz_count)


def cc_value(tables, passives, size, count):
    """Cc of an array; with a budget, as extraction gives it."""
    cc = passives.capacitance(size, count)
    return cc if tables.budget is None else tables.budget.cc(cc, size, count)


def corner_figures(tables, sizes, corner, grid=None, point=None):
    """Operating point and loop figures at a corner, and the worst grid points when a grid is given.

    A point given by the caller must be the operating point of the same sizes, which the compensation does not move.
    """
    point = point or operating_point(tables, sizes, corner)
    cload = corner.params["cload"]
    cc, rz = passives_of(tables, sizes, corner)
    budget = tables.budget
    small = small_signal(point, cc, rz, cload, budget)
    try:
        figures = loop.figures(small, **SWEEP)
    except loop.LoopError as error:
        raise DesignError(f"{corner.name}: {error}") from None
    parallel = cc + budget_between(budget, "out1", "out") + budget_between(budget, "cz", "out")
    p2 = loop.second_pole_full(point.devices["M6"].gm, parallel, first_stage_capacitance(point, budget),
                               output_capacitance(point, cload, budget))
    result = CornerFigures(corner, point, small, figures, p2)
    if grid:
        points, error = grid_points(tables, sizes, corner, grid)
        result.grid_error = error
        if points:
            result.worst_vds1 = worst(points, lambda item: item.vds1)
            result.worst_vds5 = worst(points, lambda item: item.vds5)
    return result


def dc_gain(tables, sizes, corner, point=None):
    """The loop gain at 1 Hz in dB, without the sweep."""
    point = point or operating_point(tables, sizes, corner)
    cc, rz = passives_of(tables, sizes, corner)
    gain = loop.loop_gain(small_signal(point, cc, rz, corner.params["cload"], tables.budget), [1.0])[0]
    return 20 * math.log10(abs(gain))


def grid_points(tables, sizes, corner, grid):
    """Operating points at each grid point; the first point with no operating point ends the list."""
    points = []
    for dvn, dvp in grid:
        try:
            points.append(operating_point(tables, sizes, corner, dvn, dvp))
        except DesignError as error:
            return points, str(error)
    return points, ""


def worst(items, key):
    """The item of least key; the first of equal ones."""
    items = list(items)
    if not items:
        raise ValueError("no items to pick the worst of")
    return min(items, key=key)


def shift_label(point):
    return f"dVn {point.dvn * 1e3:+.0f} mV, dVp {point.dvp * 1e3:+.0f} mV"


def checks(figures, roles=POLARITIES["n"]):
    """The refusal checks at the locked corners, one item a check and corner, with the floors of the roles."""
    found = []
    for item in figures:
        name, ut = item.corner.name, item.corner.thermal_voltage
        found.append(Check("p2/GB", name, item.ratio, P2_RATIO, "", item.ratio / P2_RATIO - 1))
        for label, value in (("VSG3", item.point.vsg3), ("VSG6", item.point.vsg6)):
            found.append(Check(roles.label(label), name, value, VSG_THERMAL * ut, "mV",
                               value / (VSG_THERMAL * ut) - 1))
        total = item.point.total
        found.append(Check("total", name, total, TOTAL_LIMIT, "uA", 1 - total / TOTAL_LIMIT))
        if item.grid_error:
            found.append(Check("grid", name, 0.0, 1.0, "", -1.0, item.grid_error))
            continue
        floor = roles.vds_floor(item.corner)
        for label, point, value in (("VDS1", item.worst_vds1, item.worst_vds1.vds1),
                                    ("VDS5", item.worst_vds5, item.worst_vds5.vds5)):
            found.append(Check(roles.label(label), name, value, floor, "mV", value / floor - 1, shift_label(point)))
    return found


def goals(figures, gb, pm, gain=None, scale=lambda name: 1.0):
    """GB, phase margin and optionally gain bounds (design margins or rows) at each corner.

    scale gives each corner's factor from the model's GB to the simulated one, where a run has set it.
    """
    found = []
    for item in figures:
        name = item.corner.name
        value = item.gb * scale(name)
        found.append(Check("GB", name, value, gb, "MHz", value / gb - 1))
        found.append(Check("phase margin", name, item.pm, pm, "deg", item.pm / pm - 1))
        if gain is not None:
            found.append(Check("DC gain", name, item.gain, gain, "dB", item.gain / gain - 1))
    return found


def least(items):
    return worst(items, lambda item: item.margin)


def tail_window(tails):
    """Bounds of the tail_current row from the predicted tail current at each locked corner.

    Fails when a doubled tail ratio at the corner of least current would still fall inside.
    """
    if not tails:
        raise DesignError("no tail current to bound")
    for name, value in tails.items():
        if not math.isfinite(value) or value <= 0:
            raise DesignError(f"{name}: tail current {value!r} is not above zero")
    low = math.floor(min(tails.values()) * (1 - TAIL_MARGIN) / TAIL_STEP) * TAIL_STEP
    high = math.ceil(max(tails.values()) * (1 + TAIL_MARGIN) / TAIL_STEP) * TAIL_STEP
    least = min(tails, key=lambda name: (tails[name], name))
    if 2 * tails[least] <= high:
        raise DesignError(f"a doubled tail at {least} ({2 * tails[least] * 1e6:.3f} uA) stays inside the window "
                          f"of {low * 1e6:.2f} to {high * 1e6:.2f} uA")
    return round(low, 12), round(high, 12)
