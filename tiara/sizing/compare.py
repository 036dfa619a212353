"""Predicted against simulated op-amp figures."""

from dataclasses import dataclass

from tiara.results import ResultError, read_corner_rows
from tiara.sizing import evaluate

# The sizing keeps 10 percent of GB above the 1 MHz row at the locked corners. A prediction more
# than that factor away from ngspice would let a predicted pass be a simulated miss, so the two
# must agree within it.
GB_FACTOR = 1.10

# figure, values.csv row, scale from the printed unit to SI
FIGURES = (
    ("total", "supply_current", 1e-6),
    ("tail", "tail_current", 1e-6),
    ("gb", "unity_gain_freq", 1e6),
    ("pm", "phase_margin", 1.0),
    ("gain", "dc_gain", 1.0),
)


class CompareError(ValueError):
    """Simulated figures that cannot be set against the prediction."""


@dataclass(frozen=True)
class Comparison:
    corner: str
    predicted: dict
    simulated: dict

    @property
    def gb_ratio(self):
        return self.predicted["gb"] / self.simulated["gb"]

    @property
    def gb_within(self):
        return 1 / GB_FACTOR <= self.gb_ratio <= GB_FACTOR


def simulated_figures(path, corners):
    """Figures of the ac rows at each named corner, in SI units."""
    try:
        table = read_corner_rows(path, [row for _, row, _ in FIGURES], corners)
    except ResultError as error:
        raise CompareError(str(error)) from None
    found = {name: {} for name in corners}
    for figure, row, scale in FIGURES:
        for name in corners:
            value = table[name][row]
            if value <= 0 and figure != "pm":
                raise CompareError(f"{path}: row {row} reads {value} at {name}")
            found[name][figure] = value * scale
    return found


def predicted_figures(tables, sizes, corner):
    figures = evaluate.corner_figures(tables, sizes, corner)
    return {"total": figures.point.total, "tail": figures.point.tail, "gb": figures.gb, "pm": figures.pm,
            "gain": figures.gain}


def compare(tables, sizes, locked, path):
    simulated = simulated_figures(path, [corner.name for corner in locked])
    return [Comparison(corner.name, predicted_figures(tables, sizes, corner), simulated[corner.name])
            for corner in locked]


def gb_misses(comparisons):
    return [item for item in comparisons if not item.gb_within]


def table_rows(comparisons):
    rows = []
    for item in comparisons:
        predicted, simulated = item.predicted, item.simulated
        rows.append((item.corner,
                     f"{predicted['total'] * 1e6:.3f}", f"{simulated['total'] * 1e6:.3f}",
                     f"{predicted['tail'] * 1e6:.3f}", f"{simulated['tail'] * 1e6:.3f}",
                     f"{predicted['gb'] / 1e6:.3f}", f"{simulated['gb'] / 1e6:.3f}", f"{item.gb_ratio:.3f}",
                     f"{predicted['pm']:.1f}", f"{simulated['pm']:.1f}",
                     f"{predicted['gain']:.1f}", f"{simulated['gain']:.1f}"))
    return rows


HEADER = ("corner", "total uA", "sim", "tail uA", "sim", "GB MHz", "sim", "ratio", "PM deg", "sim", "gain dB", "sim")
