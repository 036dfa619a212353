"""Input offset spread of the op-amps."""

import math
from dataclasses import dataclass

from tiara.results import ResultError, read_spreads
from tiara.sizing.opamp import operating_point

# Threshold mismatch coefficient of one device, mV um, from the plan's section Offset budget.
PELGROM_MV_UM = {"n": 5.456, "p": 10.89}

# Forty samples put the sample sigma within a factor of 1.4 of the true one, either way, in 995
# draws of 1000 (chi-square, 39 degrees of freedom), and a prediction off by a factor of 2 still
# falls outside it.
SIGMA_FACTOR = 1.4

ROW = "input_offset"


class MismatchError(ValueError):
    """Sizes or simulated offsets that the spread cannot be worked from."""


def pair_sigma(kind, w, l):
    """Sigma of the threshold difference of two W/L devices in um, in V."""
    if kind not in PELGROM_MV_UM:
        raise MismatchError(f"device kind {kind!r} is not one of {', '.join(PELGROM_MV_UM)}")
    for name, value in (("w", w), ("l", l)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise MismatchError(f"{name} = {value!r} must be a size above zero in um")
    return math.sqrt(2) * PELGROM_MV_UM[kind] * 1e-3 / math.sqrt(w * l)


@dataclass(frozen=True)
class OffsetSpread:
    """Predicted follower offset, out minus in: its systematic part and the sigma of each pair, in V."""

    corner: str
    systematic: float
    pair: float
    load: float
    gm_ratio: float

    @property
    def sigma(self):
        return math.hypot(self.pair, self.load)


def offset_spread(point, sizes):
    """The input pair's sigma, and the load mirror's sigma referred to the input by gm3 / gm1."""
    gm1, gm3 = point.devices["M1"].gm, point.devices["M3"].gm
    if not gm1 > 0 or not gm3 > 0:
        raise MismatchError(f"{point.corner.name}: gm1 = {gm1} S and gm3 = {gm3} S must be above zero")
    ratio = gm3 / gm1
    geometry = sizes.pair
    pair = pair_sigma(geometry.kind, geometry.w * sizes.pair_fingers, geometry.l)
    load = pair_sigma(sizes.load.kind, sizes.load_w, sizes.load.l) * ratio
    return OffsetSpread(point.corner.name, point.offset, pair, load, ratio)


@dataclass(frozen=True)
class OffsetComparison:
    predicted: OffsetSpread
    samples: int
    mean: float
    sigma: float

    @property
    def corner(self):
        return self.predicted.corner

    @property
    def ratio(self):
        return self.predicted.sigma / self.sigma

    @property
    def within(self):
        return within(self.predicted.sigma, self.sigma)


def within(predicted, simulated):
    """Whether a predicted sigma lies within SIGMA_FACTOR of a simulated one, either way."""
    if not predicted > 0 or not simulated > 0:
        raise MismatchError(f"sigmas {predicted} and {simulated} must be above zero")
    return 1 / SIGMA_FACTOR <= predicted / simulated <= SIGMA_FACTOR


def compare(tables, sizes, locked, path):
    """Predicted offset spread against the offset bench's 3sigma values at each corner they hold."""
    try:
        spreads = read_spreads(path, ROW)
    except ResultError as error:
        raise MismatchError(str(error)) from None
    corners = {corner.name: corner for corner in locked}
    unknown = sorted(set(spreads) - set(corners))
    if unknown:
        raise MismatchError(f"{path}: {', '.join(unknown)} not among the locked corners")
    comparisons = []
    for corner in locked:
        spread = spreads.get(corner.name)
        if spread is None:
            continue
        if spread.samples < 2 or not spread.sigma > 0:
            raise MismatchError(f"{path}: {corner.name} has {spread.samples} samples and sigma {spread.sigma} mV")
        predicted = offset_spread(operating_point(tables, sizes, corner), sizes)
        comparisons.append(OffsetComparison(predicted, spread.samples, spread.mean * 1e-3, spread.sigma * 1e-3))
    return comparisons


def table_rows(comparisons):
    rows = []
    for item in comparisons:
        predicted = item.predicted
        rows.append((item.corner, f"{predicted.gm_ratio:.3f}", f"{predicted.pair * 1e3:.3f}",
                     f"{predicted.load * 1e3:.3f}", f"{predicted.sigma * 1e3:.3f}", f"{item.sigma * 1e3:.3f}",
                     f"{item.ratio:.3f}", f"{predicted.systematic * 1e3:+.3f}", f"{item.mean * 1e3:+.3f}",
                     str(item.samples)))
    return rows


HEADER = ("corner", "gm3/gm1", "pair mV", "load mV", "sigma mV", "sim", "ratio", "mean mV", "sim", "samples")
