"""Bode plot of the loop gain."""

import argparse
import math
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure
from matplotlib.ticker import MultipleLocator

from tiara.results import ResultError, read_printed

HEADER = ("frequency", "loop_db", "loop_phase")
LOOP_FILE = "loop.txt"
RUN_LOG = "run.log"
FREQ_RANGE = (1.0, 1e9)
SIZE = (6.0, 4.5)
DPI = 100


class PlotError(ValueError):
    """A loop file or loop that cannot be plotted."""


class Crossing(NamedTuple):
    frequency: float
    phase_margin: float


def read_loop(path):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: file missing")
    lines = path.read_text().rstrip().splitlines()

    # check the header
    if not lines or tuple(lines[0].split()) != HEADER:
        found = lines[0].strip() if lines else ""
        raise PlotError(f"{path.name}: header {found!r} is not {' '.join(HEADER)!r}")

    # read the rows
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(HEADER):
            raise PlotError(f"{path.name} line {number}: {len(fields)} fields, not {len(HEADER)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise PlotError(f"{path.name} line {number}: {line.strip()!r} is not numeric") from None
        if not all(math.isfinite(value) for value in values):
            raise PlotError(f"{path.name} line {number}: {line.strip()!r} is not finite")
        rows.append(values)

    # check the sweep
    if len(rows) < 2:
        raise PlotError(f"{path.name}: needs at least 2 rows, has {len(rows)}")
    freq, mag, phase = np.array(rows).T
    if freq[0] <= 0:
        raise PlotError(f"{path.name}: first frequency {freq[0]:g} Hz is not above zero")
    falls = np.nonzero(np.diff(freq) <= 0)[0]
    if falls.size:
        line = falls[0] + 3
        raise PlotError(f"{path.name} line {line}: frequency {freq[falls[0] + 1]:g} Hz does not rise "
                        f"from {freq[falls[0]]:g} Hz")
    return freq, mag, phase


def bench_crossing(folder):
    """Unity-gain frequency and phase margin as the ac bench printed them in its run.log."""
    try:
        printed = read_printed(Path(folder) / RUN_LOG, ["unity_gain_freq", "phase_margin"])
    except ResultError as error:
        raise PlotError(str(error)) from None
    return Crossing(printed["unity_gain_freq"] * 1e6, printed["phase_margin"])


def draw_bode(loops, out):
    figure = Figure(figsize=SIZE, dpi=DPI, layout="constrained")
    FigureCanvasAgg(figure)
    magnitude, phase_axes = figure.subplots(2, 1, sharex=True)

    # draw one line a corner
    for name, (freq, mag, phase, point) in loops.items():
        label = f"{name}: {point.frequency / 1e6:.2f} MHz, PM {point.phase_margin:.1f}°"
        line, = magnitude.semilogx(freq, mag, linewidth=1.2, label=label)
        phase_axes.semilogx(freq, phase, linewidth=1.2, color=line.get_color())
        magnitude.plot(point.frequency, 0, "o", markersize=4, color=line.get_color())
        phase_axes.plot(point.frequency, point.phase_margin - 180, "o", markersize=4, color=line.get_color())

    # mark 0 dB and -180 deg
    magnitude.axhline(0, color="0.4", linewidth=0.8, linestyle="--")
    phase_axes.axhline(-180, color="0.4", linewidth=0.8, linestyle="--")

    # set the axes
    lowest = min(min(values[2].min() for values in loops.values()), -180)
    highest = max(max(values[2].max() for values in loops.values()), 0)
    phase_axes.set_ylim(45 * math.floor(lowest / 45) - 20, 45 * math.ceil(highest / 45) + 10)
    phase_axes.set_yticks(np.arange(45 * math.floor(lowest / 45), highest + 45, 45))
    phase_axes.set_xlim(*FREQ_RANGE)
    magnitude.yaxis.set_major_locator(MultipleLocator(20))
    magnitude.set_ylabel("loop gain (dB)")
    phase_axes.set_ylabel("phase (deg)")
    phase_axes.set_xlabel("frequency (Hz)")
    for axes in (magnitude, phase_axes):
        axes.grid(True, which="major", linewidth=0.5, alpha=0.5)
    magnitude.legend(loc="upper right", fontsize="small", framealpha=0.9)

    figure.savefig(out, dpi=DPI)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tiara.views.bode", description=__doc__)
    parser.add_argument("out", help="PNG to write")
    parser.add_argument("runs", help="folder that holds one run folder a corner")
    parser.add_argument("corners", nargs="+", help="corner names, as in the run folders")
    args = parser.parse_args(argv)
    repeated = sorted({name for name in args.corners if args.corners.count(name) > 1})
    if repeated:
        parser.error(f"corner {', '.join(repeated)} given more than once")

    # read each corner
    loops = {}
    try:
        for name in args.corners:
            path = Path(args.runs) / name / LOOP_FILE
            freq, mag, phase = read_loop(path)
            point = bench_crossing(path.parent)
            loops[name] = (freq, mag, phase, point)
            print(f"read {path}: {freq.size} points, {freq[0]:g} to {freq[-1]:g} Hz, "
                  f"unity gain {point.frequency / 1e6:.4f} MHz, phase margin {point.phase_margin:.2f} deg")
    except PlotError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    # write the plot
    try:
        draw_bode(loops, args.out)
    except OSError as error:
        print(f"error: {args.out}: {error.strerror or error}", file=sys.stderr)
        return 2
    print(f"wrote {args.out}: {Path(args.out).stat().st_size} bytes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
