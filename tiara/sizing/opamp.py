"""Operating point of the op-amps from the gm/Id tables."""

import math
from dataclasses import dataclass, field

from scipy import optimize

from tiara.sizing.tables import OutsideTable

VOLTAGE_TOLERANCE = 1e-7
SINK_FINGERS = 2
LOAD_FINGERS = 2

# the tables start at 5 mV across the drain
LOWEST_VDS = 0.005


class DesignError(ValueError):
    """A design that has no operating point inside the tables."""


@dataclass
class Device:
    """One device at its operating point, scaled to its fingers."""

    fingers: int
    point: dict

    def __getattr__(self, name):
        point = self.__dict__.get("point", {})
        if name not in point:
            raise AttributeError(name)
        if name in ("vgs", "vth"):
            return point[name]
        return point[name] * self.fingers


@dataclass
class Point:
    corner: object
    dvn: float
    dvp: float
    iref: float
    tail: float
    stage: float
    vbias: float
    vtail: float
    vn1: float
    vout1: float
    vsg3: float
    vsg6: float
    offset: float
    devices: dict = field(repr=False)
    branch: float = 0.0    # the dual's copy of Iref, from M9 into the pfet diode M10

    @property
    def total(self):
        return self.iref + self.branch + self.tail + self.stage

    @property
    def vds1(self):
        return self.vn1 - self.vtail

    @property
    def vds2(self):
        return self.vout1 - self.vtail

    @property
    def vds5(self):
        return self.vtail


def root(function, low, high, what, tolerance=VOLTAGE_TOLERANCE):
    """Root of a function that changes sign once between low and high."""
    f_low, f_high = function(low), function(high)
    if f_low == 0:
        return low
    if f_high == 0:
        return high
    if (f_low > 0) == (f_high > 0):
        raise DesignError(f"no {what} between {low:.4g} and {high:.4g}")
    return optimize.brentq(function, low, high, xtol=tolerance, rtol=1e-10)


def diode(table, geometry, current, shift):
    """A diode-connected finger: its inner gate voltage, with the drain at the gate plus the shift."""
    if not current > 0:
        raise OutsideTable(f"a diode current of {current:.4g} A per finger of {geometry.label} is not above zero")
    lowest = max(table.vgs[0], LOWEST_VDS - shift)
    vgs = root(lambda vgs: math.log(table.current(geometry, vgs, vds=vgs + shift) / current),
               lowest, table.vgs[-1] - max(shift, 0), f"diode voltage of {geometry.label}")
    return table.at(geometry, vgs, vds=vgs + shift)


def operating_point(tables, sizes, corner, dvn=0.0, dvp=0.0):
    """The follower's operating point at vcm, with every nfet shifted by dvn and every pfet by dvp.

    A shift moves the threshold as a gate-series source would: an nfet's inner gate sits dvn below its node,
    and a pfet's dvp above it. Every voltage is a magnitude measured from the input pair's rail (VSS for an nfet
    pair, VDD for a pfet pair), so VDS1, VDS5, VSG3 and VSG6 mean the same in both op-amps.
    """
    try:
        return _operating_point(tables, sizes, corner, dvn, dvp)
    except OutsideTable as error:
        raise DesignError(f"{corner.name} at dVn {dvn * 1e3:+.0f} mV, dVp {dvp * 1e3:+.0f} mV: {error}") from None


@dataclass
class Bias:
    """The bias branch and the second stage, which the first stage does not load."""

    vgs8: float      # inner gate voltage of the sources' diode: M8 in the NMOS op-amp, M10 in the dual
    iref: float
    stage: float
    vsg6: float
    m8: dict
    m7: dict
    m6: dict
    branch: float = 0.0   # the dual's M9 current
    copies: dict = field(default_factory=dict)   # the dual's M9 and M10


def bias_point(tables, sizes, corner, dvn=0.0, dvp=0.0):
    """Iref, M7's current and VSG6, with the follower's output at vcm."""
    try:
        return _bias_point(tables, sizes, corner, dvn, dvp)
    except OutsideTable as error:
        raise DesignError(f"{corner.name} at dVn {dvn * 1e3:+.0f} mV, dVp {dvp * 1e3:+.0f} mV: {error}") from None


def _bias_point(tables, sizes, corner, dvn, dvp):
    table = tables.fets(corner.process, corner.temp)
    passives = tables.passives(corner.process, corner.temp, corner.passives)
    roles = sizes.roles
    same, other = roles.shifts(dvn, dvp)
    vdd, vcm = corner.vdd, roles.vcm(corner)
    reference, sink = sizes.reference, sizes.sink

    # bias branch, solved on the diode's inner gate voltage; the diode on Rref is an nfet in both op-amps
    rref = passives.resistance(sizes.rref_length, sizes.rref_count)
    shift = dvn

    def reference_error(vgs):
        current = table.current(reference, vgs, vds=vgs + shift) * SINK_FINGERS
        return vdd - shift - vgs - current * rref

    vgs8 = root(reference_error, max(table.vgs[0], LOWEST_VDS - shift), min(table.vgs[-1], vdd - shift), "bias voltage")
    m8 = table.at(reference, vgs8, vds=vgs8 + shift)
    iref = m8["id"] * SINK_FINGERS

    # copy Iref into the pfet diode M10 of the dual's sources
    gate, branch, copies = vgs8, 0.0, {}
    if sizes.roles.reference is not None:
        def copy_error(vgs):
            m10 = table.current(sink, vgs, vds=vgs + same)
            m9 = table.current(reference, vgs8, vds=vdd - vgs - same)
            return math.log(m10 / m9)

        gate = root(copy_error, max(table.vgs[0], LOWEST_VDS - same, vdd - same - table.vds[-1]),
                    min(table.vgs[-1] - max(same, 0), vdd - same - LOWEST_VDS), "source diode voltage")
        copies = {"M9": table.at(reference, vgs8, vds=vdd - gate - same), "M10": table.at(sink, gate, vds=gate + same)}
        branch = copies["M10"]["id"] * SINK_FINGERS

    # second stage
    m7 = table.at(sink, gate, vds=vcm)
    stage = m7["id"] * SINK_FINGERS * sizes.stage_units
    m6 = table.solve(sizes.stage, stage / sizes.stage_fingers, vds=vdd - vcm)
    return Bias(gate, iref, stage, m6["vgs"] + other, m8, m7, m6, branch, copies)


def iterate_share(table, sink, load, vgs5, vsg6, tail_fingers, other, tail_voltage):
    """M2's share of the tail, the tail current and the tail voltage, by a damped fixed-point iteration."""
    share, tail = 0.5, table.current(sink, vgs5, vds=0.2) * tail_fingers
    for _ in range(20):
        m3 = diode(table, load, tail * (1 - share) / LOAD_FINGERS, other)
        vtail = tail_voltage(share)
        new_tail = table.current(sink, vgs5, vds=vtail) * tail_fingers
        new_share = table.current(load, m3["vgs"], vds=vsg6) * LOAD_FINGERS / new_tail
        settled = abs(new_share - share) < 1e-7 and abs(new_tail - tail) < 1e-7 * new_tail

        # The share swings about its answer from step to step, so half of each step is taken.
        share, tail = 0.5 * (share + new_share), new_tail
        if settled:
            return share, tail, vtail
    raise DesignError("the first stage does not settle")


SHARE_LIMITS = (0.02, 0.98)


def bracket_share(table, sink, load, vgs5, vsg6, tail_fingers, other, tail_voltage):
    """M2's share of the tail, the tail current and the tail voltage, by a bracketed root on the share.

    Where the tail has nearly no voltage left, its current follows the share so steeply that the iteration
    swings past it; the share at which M4 gives what M2 takes is then found between the limits.
    """
    def balance(share):
        tail = table.current(sink, vgs5, vds=tail_voltage(share)) * tail_fingers
        m3 = diode(table, load, tail * (1 - share) / LOAD_FINGERS, other)
        return table.current(load, m3["vgs"], vds=vsg6) * LOAD_FINGERS / tail - share

    share = root(balance, *SHARE_LIMITS, "share of the tail", tolerance=1e-9)
    vtail = tail_voltage(share)
    return share, table.current(sink, vgs5, vds=vtail) * tail_fingers, vtail


def _operating_point(tables, sizes, corner, dvn, dvp):
    table = tables.fets(corner.process, corner.temp)
    roles = sizes.roles
    same, other = roles.shifts(dvn, dvp)
    vdd, vcm = corner.vdd, roles.vcm(corner)
    pair, load, sink = sizes.pair, sizes.load, sizes.sink
    tail_fingers, stage_fingers = SINK_FINGERS * sizes.tail_units, SINK_FINGERS * sizes.stage_units
    bias = _bias_point(tables, sizes, corner, dvn, dvp)
    vgs5, iref, stage, vsg6, m8, m7, m6 = bias.vgs8, bias.iref, bias.stage, bias.vsg6, bias.m8, bias.m7, bias.m6

    # first stage, balanced by the loop so that M2 carries what M4 gives
    def tail_voltage(share):
        """The tail voltage at which M2 carries its share of M5's current."""
        def pair_error(vtail):
            m5 = table.current(sink, vgs5, vds=vtail)
            m2 = table.current(pair, vcm - same - vtail, vds=vdd - vsg6 - vtail, vsb=vtail)
            return m2 * sizes.pair_fingers - share * m5 * tail_fingers

        highest = min(vcm - same - table.vgs[0] - 0.01, table.vsb[-1], vdd - vsg6 - LOWEST_VDS)
        return root(pair_error, LOWEST_VDS, highest, "tail voltage")

    try:
        share, tail, vtail = iterate_share(table, sink, load, vgs5, vsg6, tail_fingers, other, tail_voltage)
    except (DesignError, OutsideTable):
        try:
            share, tail, vtail = bracket_share(table, sink, load, vgs5, vsg6, tail_fingers, other, tail_voltage)
        except DesignError as error:
            raise DesignError(f"{corner.name}: the first stage does not settle ({error})") from None
    m3 = diode(table, load, tail * (1 - share) / LOAD_FINGERS, other)
    m4 = table.at(load, m3["vgs"], vds=vsg6)
    m5 = table.at(sink, vgs5, vds=vtail)

    vsg3 = m3["vgs"] + other
    vn1, vout1 = vdd - vsg3, vdd - vsg6
    if vn1 - vtail < LOWEST_VDS or vout1 - vtail < LOWEST_VDS:
        raise OutsideTable(f"the input pair is in triode (vds {vn1 - vtail:.3f} and {vout1 - vtail:.3f} V)")
    m2 = table.at(pair, vcm - same - vtail, vds=vout1 - vtail, vsb=vtail)
    m1 = table.solve(pair, tail * (1 - share) / sizes.pair_fingers, vds=vn1 - vtail, vsb=vtail)

    # the follower's input offset, out minus in
    offset = roles.offset_sign * (m1["vgs"] - m2["vgs"])

    devices = {
        "M1": Device(sizes.pair_fingers, m1), "M2": Device(sizes.pair_fingers, m2),
        "M3": Device(LOAD_FINGERS, m3), "M4": Device(LOAD_FINGERS, m4),
        "M5": Device(tail_fingers, m5), "M6": Device(sizes.stage_fingers, m6),
        "M7": Device(stage_fingers, m7), "M8": Device(SINK_FINGERS, m8),
    }
    devices.update({name: Device(SINK_FINGERS, values) for name, values in bias.copies.items()})
    return Point(corner, dvn, dvp, iref, tail, stage, vgs5 + same, vtail, vn1, vout1, vsg3, vsg6, offset, devices,
                 bias.branch)
