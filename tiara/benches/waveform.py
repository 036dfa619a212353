"""Transient figures of the follower and the inverting unity-gain circuit."""

import cmath
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy

# All must match benches/tran.sp.
SINE_FILE, STEP_FILE, INVERTING_FILE = "tran_sine.txt", "tran_step.txt", "tran_inverting.txt"
FOLLOWER_COLUMNS = ("v(inp)", "v(out)")
INVERTING_COLUMNS = ("v(drive)", "v(out_inv)")
FREQUENCY = 10e3
SINE_PEAK = 0.4
STEP = 0.4

# thd is taken over the last whole periods, after the start-up of the run.
PERIODS = 2
SAMPLES_PER_PERIOD = 4096
HARMONICS = 5

SETTLE_BAND = 1e-3
SLEW_LOW, SLEW_HIGH = 0.1, 0.9

# an amplitude in V below this is rounding noise
NUMERICAL_ZERO = 1e-12

# The input must be the deck's own within this, or the deck and this script disagree.
INPUT_TOLERANCE = 0.01

# The output must move by at least this share of the input, or it has stuck.
FOLLOW_SHARE = 0.5

# The inverting circuit's output fundamental must equal the input's in size within this
# share, and lie within this phase of the inverted input. The loop leaves about 1 degree
# of lag at 10 kHz, and a follower's output reads 180 degrees off.
INVERT_TOLERANCE = 0.01
INVERT_PHASE = 10.0

# The output must hold inside its band for this share of an edge's window at its end,
# or the settling is not decided.
SETTLED_SHARE = 0.2

# An edge's window ends this share of its length before the next input step, so the next
# step's own rise is never in it.
GUARD_SHARE = 0.01


class WaveError(ValueError):
    """A waveform that the figures cannot be taken from."""


@dataclass(frozen=True)
class Wave:
    time: numpy.ndarray
    inp: numpy.ndarray
    out: numpy.ndarray


@dataclass(frozen=True)
class Edge:
    """One output transition after an input step."""

    start: float
    rising: bool
    slew: float       # V/s
    settling: float   # s from the input step


def read_wave(path, columns=FOLLOWER_COLUMNS):
    """Time, input and output from an ngspice wrdata file with vector names."""
    path = Path(path)
    expected = ["time", *columns]
    if not path.is_file():
        raise WaveError(f"{path}: file missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise WaveError(f"{path}: empty")
    header = lines[0].split()
    if header != expected:
        raise WaveError(f"{path}: header {header}, expected {' '.join(expected)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise WaveError(f"{path}:{number}: {line.strip()!r} is not three numbers") from None
        if len(values) != 3 or not all(math.isfinite(value) for value in values):
            raise WaveError(f"{path}:{number}: {line.strip()!r} is not three finite numbers")
        rows.append(values)
    if len(rows) < 2:
        raise WaveError(f"{path}: fewer than two time points")
    table = numpy.array(rows)
    if numpy.any(numpy.diff(table[:, 0]) < 0):
        raise WaveError(f"{path}: time goes backwards")
    return Wave(table[:, 0], table[:, 1], table[:, 2])


def phasors(time, values, frequency, periods=PERIODS, count=HARMONICS + 1):
    """Complex peak amplitudes of harmonics 1 to count over the last whole periods, as cosine minus j sine."""
    period = 1 / frequency
    end = time[-1]
    start = end - periods * period
    if start < time[0] - 1e-12 * period:
        raise WaveError(f"the run holds {(end - time[0]) / period:.2f} periods, fewer than {periods}")

    # resample the last periods evenly
    samples = periods * SAMPLES_PER_PERIOD
    grid = start + numpy.arange(samples) * (periods * period / samples)
    level = numpy.interp(grid, time, values)

    # project on each harmonic
    phase = 2 * math.pi * frequency * (grid - start)
    found = []
    for order in range(1, count + 1):
        cosine = 2 * numpy.mean(level * numpy.cos(order * phase))
        sine = 2 * numpy.mean(level * numpy.sin(order * phase))
        found.append(complex(cosine, -sine))
    return found


def harmonics(time, values, frequency, periods=PERIODS, count=HARMONICS + 1):
    """Peak amplitudes of harmonics 1 to count over the last whole periods."""
    return [abs(value) for value in phasors(time, values, frequency, periods, count)]


def thd(time, values, frequency=FREQUENCY):
    """Distortion in percent: harmonics 2 to 6 against the fundamental."""
    amplitudes = harmonics(time, values, frequency)
    if amplitudes[0] < NUMERICAL_ZERO:
        raise WaveError("the fundamental is zero")
    return 100 * math.sqrt(sum(value ** 2 for value in amplitudes[1:])) / amplitudes[0]


def crossing(time, values, level, rising, after):
    """The first time after a given time when values pass a level in one sense, interpolated."""
    begin = int(numpy.searchsorted(time, after, side="left"))
    for index in range(max(begin, 1), len(time)):
        before, now = values[index - 1], values[index]
        passed = before < level <= now if rising else before > level >= now
        if passed:
            share = (level - before) / (now - before)
            return time[index - 1] + share * (time[index] - time[index - 1])
    return None


def step_times(wave, step=STEP):
    """Times of the input steps, where the input passes its middle level."""
    low, high = float(numpy.min(wave.inp)), float(numpy.max(wave.inp))
    if abs((high - low) - step) > INPUT_TOLERANCE * step:
        raise WaveError(f"the input steps by {(high - low) * 1e3:.1f} mV, not {step * 1e3:.0f} mV")
    middle = (low + high) / 2
    times, after = [], wave.time[0]
    while True:
        rising = not times or not times[-1][1]
        found = crossing(wave.time, wave.inp, middle, rising, after)
        if found is None:
            return times
        times.append((found, rising))
        after = found


def edge(wave, start, end, rising, step=STEP):
    """Slew rate from 10 to 90 percent and settling to 0.1 percent of one output transition."""
    before = wave.time < start
    if not numpy.any(before):
        raise WaveError(f"no output before the step at {start * 1e6:.3f} us")
    initial = float(wave.out[before][-1])
    inside = (wave.time >= start) & (wave.time <= end)
    if numpy.count_nonzero(inside) < 2:
        raise WaveError(f"no output after the step at {start * 1e6:.3f} us")
    final = float(numpy.interp(end, wave.time, wave.out))
    swing = final - initial
    if (swing > 0) != rising or abs(swing) < FOLLOW_SHARE * step:
        raise WaveError(f"the output moves by {swing * 1e3:+.1f} mV after the {'rising' if rising else 'falling'} "
                        f"step at {start * 1e6:.3f} us")

    # slew between the 10 and 90 percent levels
    low = crossing(wave.time, wave.out, initial + SLEW_LOW * swing, rising, start)
    high = crossing(wave.time, wave.out, initial + SLEW_HIGH * swing, rising, start)
    if low is None or high is None or high <= low:
        raise WaveError(f"the output does not pass 10 and 90 percent in order after the step at {start * 1e6:.3f} us")
    slew = (SLEW_HIGH - SLEW_LOW) * abs(swing) / (high - low)

    # settle into the band around the final level
    band = SETTLE_BAND * abs(swing)
    time, out = wave.time[inside], wave.out[inside]
    outside = numpy.nonzero(numpy.abs(out - final) > band)[0]
    if len(outside) == 0:
        settled = start
    else:
        last = outside[-1]
        if last + 1 >= len(time):
            raise WaveError(f"the output is still outside its band at {end * 1e6:.3f} us")
        level = final + band if out[last] > final else final - band
        share = (level - out[last]) / (out[last + 1] - out[last])
        settled = time[last] + share * (time[last + 1] - time[last])
    if settled > end - SETTLED_SHARE * (end - start):
        raise WaveError(f"the output settles at {settled * 1e6:.3f} us, too near the end of its window at "
                        f"{end * 1e6:.3f} us to be decided")
    return Edge(start, rising, slew, settled - start)


def edges(wave, step=STEP):
    """Every output transition, each up to just before the next input step or to the end of the run."""
    times = step_times(wave, step)
    if not any(rising for _, rising in times) or all(rising for _, rising in times):
        raise WaveError(f"the input does not step both ways ({len(times)} steps)")
    found = []
    for index, (start, rising) in enumerate(times):
        if index + 1 < len(times):
            following = times[index + 1][0]
            end = following - GUARD_SHARE * (following - start)
        else:
            end = float(wave.time[-1])
        found.append(edge(wave, start, end, rising, step))
    return found


def slowest(found):
    """Least slew rate and longest settling over the edges, with the edge of each."""
    if not found:
        raise WaveError("no edges")
    slew = min(found, key=lambda item: item.slew)
    settling = max(found, key=lambda item: item.settling)
    return slew, settling


def check_input_sine(wave):
    """The deck's input sine, as a phasor."""
    given = phasors(wave.time, wave.inp, FREQUENCY)[0]
    if abs(abs(given) - SINE_PEAK) > INPUT_TOLERANCE * SINE_PEAK:
        raise WaveError(f"the input sine is {abs(given) * 1e3:.1f} mV peak, not {SINE_PEAK * 1e3:.0f} mV")
    return given


def check_sine(wave):
    """The deck's input sine, and an output that follows it."""
    check_input_sine(wave)
    answer = harmonics(wave.time, wave.out, FREQUENCY)[0]
    if answer < FOLLOW_SHARE * SINE_PEAK:
        raise WaveError(f"the output's fundamental is {answer * 1e3:.1f} mV peak against {SINE_PEAK * 1e3:.0f} mV in")


def check_inverted(wave):
    """The deck's input sine, and an output that is that sine inverted; gives the gain and the lag in degrees."""
    given = check_input_sine(wave)
    ratio = phasors(wave.time, wave.out, FREQUENCY)[0] / given
    lag = -math.degrees(cmath.phase(-ratio))
    if abs(abs(ratio) - 1) > INVERT_TOLERANCE or abs(lag) > INVERT_PHASE:
        raise WaveError(f"the output's fundamental is {abs(ratio):.4f} times the input and lags the inverted "
                        f"input by {lag:+.1f} degrees, not the inverted input within "
                        f"{INVERT_TOLERANCE * 100:g} percent and {INVERT_PHASE:g} degrees")
    return abs(ratio), lag


def figures(folder):
    """thd of each circuit in percent, slew_rate in V/us and settling_time in us, with the inverting gain, its
    lag behind the inverted input in degrees and each edge's figures."""
    folder = Path(folder)
    inverting = read_wave(folder / INVERTING_FILE, INVERTING_COLUMNS)
    gain, lag = check_inverted(inverting)
    sine = read_wave(folder / SINE_FILE)
    check_sine(sine)
    found = edges(read_wave(folder / STEP_FILE))
    slew, settling = slowest(found)
    printed = {"thd": thd(inverting.time, inverting.out), "thd_follower": thd(sine.time, sine.out),
               "slew_rate": slew.slew / 1e6, "settling_time": settling.settling * 1e6,
               "inverting_gain": gain, "inverting_lag": lag}
    for item in found:
        sense = "rise" if item.rising else "fall"
        printed.setdefault(f"slew_{sense}", item.slew / 1e6)
        printed.setdefault(f"settling_{sense}", item.settling * 1e6)
    return printed


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("error: give the run folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        printed = figures(folder)
    except WaveError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in printed.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
