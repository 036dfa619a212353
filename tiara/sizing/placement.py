"""The design's place in the supply and resistor window."""

import math
from dataclasses import dataclass

from tiara.sizing.evaluate import TOTAL_LIMIT


class PlacementError(ValueError):
    """Totals or ratios that cannot place a design."""


@dataclass(frozen=True)
class Placement:
    t_min: float
    t_max: float
    total: float
    limits: dict     # the tt_room total that each corner allows
    listed: tuple    # crossings left out because r T_min is over the limit, highest ratio first
    binding: str     # the corner whose limit sets T_max

    @property
    def crossed(self):
        """T_min above T_max: the binding rows come first and the design sits at T_min."""
        return self.t_min > self.t_max


def ratios(totals, reference):
    """Each corner's total over the tt_room total of the same design."""
    if reference not in totals:
        raise PlacementError(f"no total at the reference corner {reference}")
    base = totals[reference]
    for name, value in totals.items():
        if not math.isfinite(value) or value <= 0:
            raise PlacementError(f"total {value!r} at {name} is not a current above zero")
    return {name: value / base for name, value in totals.items()}


def place(t_min, locked_ratios, crossing_ratios, limit=TOTAL_LIMIT):
    """T_max from every corner that can hold, and the geometric mean of T_min and T_max."""
    if not math.isfinite(t_min) or t_min <= 0:
        raise PlacementError(f"T_min = {t_min!r} is not a current above zero")
    if not locked_ratios:
        raise PlacementError("no locked corner to place the design against")
    for name, ratio in {**locked_ratios, **crossing_ratios}.items():
        if not math.isfinite(ratio) or ratio <= 0:
            raise PlacementError(f"ratio {ratio!r} at {name} is not above zero")
    overlap = set(locked_ratios) & set(crossing_ratios)
    if overlap:
        raise PlacementError(f"corners both locked and crossing: {', '.join(sorted(overlap))}")

    # leave out the crossings that T_min already takes over the limit
    listed = sorted((name for name, ratio in crossing_ratios.items() if ratio * t_min > limit),
                    key=lambda name: (-crossing_ratios[name], name))
    kept = {**locked_ratios, **{name: ratio for name, ratio in crossing_ratios.items() if name not in listed}}

    # take the lowest limit, the first name of equal ones
    limits = {name: limit / ratio for name, ratio in kept.items()}
    binding = min(sorted(limits), key=lambda name: limits[name])
    t_max = limits[binding]
    total = math.sqrt(t_min * t_max) if t_min <= t_max else t_min
    return Placement(t_min, t_max, total, limits, tuple(listed), binding)
