"""Mechanism of a figure's change on the grid."""

import math
from dataclasses import dataclass

from tiara.study.grid import StudyError

DB = 20 / math.log(10)

# the parts add up to each mechanism, in this order where two contribute equally
MECHANISMS = {"current": "a tail-current change", "gm": "a gm shift", "headroom": "headroom"}
STAGES = {"first": ("gds2", "gds4"), "second": ("gds6", "gds7")}


@dataclass(frozen=True)
class Part:
    """One factor of the figure, as its value at the shifted point over the unshifted one."""

    name: str
    mechanism: str
    factor: float

    @property
    def db(self):
        return DB * math.log(self.factor)


@dataclass(frozen=True)
class Split:
    figure: str
    before: dict
    after: dict
    parts: tuple
    total: float        # the figure's change in dB
    mechanisms: dict    # dB of each mechanism, its parts summed
    mechanism: str      # the key of MECHANISMS that moved the figure most, None where it did not move

    @property
    def rest(self):
        """What the parts leave of the change, in dB: poles and zeros for GB, the gain formula's error for gain."""
        return self.total - sum(part.db for part in self.parts)


def positive(row, column):
    value = row[column]
    if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
        raise StudyError(f"{row.get('corner', 'a point')} at nfet {row.get('dvn_mv')} mV, pfet {row.get('dvp_mv')} mV: "
                         f"{column} is {value!r}, not a positive number")
    return value


def second_stage(row):
    """The current of M6 and the reference, the supply current less the tail's, in uA."""
    current = positive(row, "supply_current") - positive(row, "tail_current")
    if current <= 0:
        raise StudyError(f"{row.get('corner', 'a point')}: the tail current is not less than the supply current")
    return current


def gm_over_id(row, gm, current):
    return positive(row, gm) / current


def gm_over_id1(row):
    """gm/Id of M1, at half the tail current, in 1/V."""
    return gm_over_id(row, "gm1", positive(row, "tail_current") / 2)


def figure_ratio(figure, before, after):
    if figure == "dc_gain":
        return 10 ** ((after["dc_gain"] - before["dc_gain"]) / 20)
    if figure == "unity_gain_freq":
        return positive(after, figure) / positive(before, figure)
    raise StudyError(f"no split for the figure {figure!r}")


def parts(figure, before, after):
    """The factors of GB = gm1 / (2 pi Cc), or of the gain gm1 / (gds2 + gds4) times gm6 / (gds6 + gds7).

    gm1 is gm/Id times half the tail current, and gm6 gm/Id times the second-stage current. A conductance that
    rises lowers the gain, so its factor is the unshifted sum over the shifted one.
    """
    tail = [positive(row, "tail_current") / 2 for row in (before, after)]
    found = [Part("tail current, in gm1", "current", tail[1] / tail[0]),
             Part("gm/Id of M1", "gm", gm_over_id1(after) / gm_over_id1(before))]
    if figure == "unity_gain_freq":
        return tuple(found)
    stage = [second_stage(row) for row in (before, after)]
    found[1:1] = [Part("second-stage current, in gm6", "current", stage[1] / stage[0])]
    found.append(Part("gm/Id of M6", "gm", gm_over_id(after, "gm6", stage[1]) / gm_over_id(before, "gm6", stage[0])))
    for name, devices in STAGES.items():
        sums = [sum(positive(row, device) for device in devices) for row in (before, after)]
        found.append(Part(f"{' + '.join(devices)}, {name} stage", "headroom", sums[0] / sums[1]))
    return tuple(found)


def split(figure, before, after):
    """The change of a figure from the unshifted point, split by mechanism.

    The mechanism is the one whose parts add up to the largest contribution in the sense that the figure moved.
    """
    found = parts(figure, before, after)
    total = DB * math.log(figure_ratio(figure, before, after))
    mechanisms = {key: sum(part.db for part in found if part.mechanism == key) for key in MECHANISMS}
    mechanism = None
    if total != 0:
        sense = 1 if total > 0 else -1
        mechanism = max(MECHANISMS, key=lambda key: sense * mechanisms[key])
    return Split(figure, before, after, found, total, mechanisms, mechanism)


def device_shares(before, after):
    """Each output device's part of the conductance factors in dB; a stage's shares add up to its factor.

    A device takes its change of conductance over the logarithmic mean of its stage's sum.
    """
    shares = {}
    for devices in STAGES.values():
        sums = [sum(positive(row, device) for device in devices) for row in (before, after)]
        mean = sums[0] if sums[0] == sums[1] else (sums[1] - sums[0]) / math.log(sums[1] / sums[0])
        for device in devices:
            shares[device] = -DB * (after[device] - before[device]) / mean
    return shares
