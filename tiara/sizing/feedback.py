"""Simulated crossings fed back into the placement."""

import math
from dataclasses import dataclass

from tiara.results import ResultError, read_corner_rows
from tiara.sizing import evaluate, placement
from tiara.sizing.design import FINE_STEP
from tiara.sizing.opamp import DesignError

# values.csv row, scale from the printed unit to SI
TOTAL_ROW, GB_ROW = ("supply_current", 1e-6), ("unity_gain_freq", 1e6)


class FeedbackError(ValueError):
    """A crossing run that cannot be fed back."""


@dataclass(frozen=True)
class CornerRun:
    """Predicted and simulated total and GB of the committed sizes at one corner."""

    name: str
    locked: bool
    predicted_total: float
    total: float
    predicted_gb: float
    gb: float

    @property
    def scale(self):
        return self.gb / self.predicted_gb


def simulated(path, names):
    """Total and GB in SI units at each named corner of a spec/values.csv."""
    fields = (("total", TOTAL_ROW), ("gb", GB_ROW))
    try:
        table = read_corner_rows(path, [row for _, (row, _) in fields], names)
    except ResultError as error:
        raise FeedbackError(str(error)) from None
    found = {}
    for key, (row, unit) in fields:
        for name in names:
            value = table[name][row]
            if not value > 0:
                raise FeedbackError(f"{path}: row {row} reads {value} at {name}")
            found.setdefault(name, {})[key] = value * unit
    return found


def corner_runs(tables, sizes, locked, crossings, path):
    """Each corner's run set against the model at the same sizes."""
    figures = simulated(path, [corner.name for corner in list(locked) + list(crossings)])
    runs = []
    for corner in list(locked) + list(crossings):
        try:
            model = evaluate.corner_figures(tables, sizes, corner)
        except DesignError as error:
            raise FeedbackError(f"no prediction at {corner.name}: {error}") from None
        runs.append(CornerRun(corner.name, corner in locked, model.point.total, figures[corner.name]["total"],
                              model.gb, figures[corner.name]["gb"]))
    return runs


def gb_scales(runs):
    """(corner, simulated over predicted GB) pairs for the sizing's targets."""
    return tuple((run.name, run.scale) for run in runs)


def simulated_placement(t_min, runs, reference):
    """T_max and the design total from the simulated totals' ratios, for a given T_min."""
    totals = {run.name: run.total for run in runs}
    ratios = placement.ratios(totals, reference)
    locked = {run.name for run in runs if run.locked}
    return placement.place(t_min, {name: value for name, value in ratios.items() if name in locked},
                           {name: value for name, value in ratios.items() if name not in locked})


def moved(before, after, step=FINE_STEP):
    """The change of the design total, or zero within the scan's finest step."""
    if not all(math.isfinite(value) and value > 0 for value in (before, after)):
        raise FeedbackError(f"design totals {before!r} and {after!r} are not currents above zero")
    change = after - before
    return 0.0 if abs(change) < step else change
