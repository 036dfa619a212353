"""Transient figures on waveforms of known distortion, slew and settling."""

import math

import numpy as np
import pytest

from tiara.benches import waveform
from tiara.benches.waveform import WaveError

FREQUENCY = 10e3
VCM = 0.6
RELATIVE = 0.05


def uneven_times(end, steps, seed=7):
    """Time points with random steps, as a variable-step simulator writes them."""
    rng = np.random.default_rng(seed)
    spans = rng.uniform(0.5, 1.5, steps)
    return np.concatenate(([0.0], np.cumsum(spans) / spans.sum() * end))


def sine_wave(orders, periods=5.0, steps=20000):
    """vcm plus a 0.4 V fundamental and the given harmonics, each a peak in V."""
    time = uneven_times(periods / FREQUENCY, steps)
    phase = 2 * math.pi * FREQUENCY * time
    out = VCM + 0.4 * np.sin(phase)
    for order, peak in orders.items():
        out = out + peak * np.sin(order * phase + 0.3)
    return time, out


def write(path, time, inp, out, columns=waveform.FOLLOWER_COLUMNS):
    lines = [" time              " + "  ".join(f"{name:<16}" for name in columns)]
    lines += [f" {t:.10e}  {i:.10e}  {o:.10e}" for t, i, o in zip(time, inp, out)]
    path.write_text("\n".join(lines) + "\n")
    return path


# thd
def test_third_harmonic_of_one_percent_reads_one_percent():
    time, out = sine_wave({3: 0.004})
    found = waveform.thd(time, out)
    print(f"1 percent third harmonic: thd {found:.5f} %")
    assert found == pytest.approx(1.0, rel=RELATIVE)
    assert found == pytest.approx(1.0, rel=1e-3)


def test_two_harmonics_add_as_rms():
    time, out = sine_wave({2: 0.004, 5: 0.002})
    found = waveform.thd(time, out)
    print(f"1 percent second and 0.5 percent fifth harmonic: thd {found:.5f} %, hand {math.hypot(1, 0.5):.5f} %")
    assert found == pytest.approx(math.hypot(1.0, 0.5), rel=1e-3)


def test_sixth_harmonic_counts_and_seventh_does_not():
    sixth = waveform.thd(*sine_wave({6: 0.004}))
    seventh = waveform.thd(*sine_wave({7: 0.004}))
    print(f"1 percent sixth harmonic: {sixth:.5f} %; 1 percent seventh: {seventh:.2e} %")
    assert sixth == pytest.approx(1.0, rel=1e-3)
    assert seventh < 1e-3


def test_start_up_before_the_last_two_periods_is_left_out():
    time, out = sine_wave({3: 0.004})
    out = np.where(time < 2.5 / FREQUENCY, VCM, out)
    found = waveform.thd(time, out)
    print(f"flat first 2.5 periods, then the distorted sine: thd {found:.5f} %")
    assert found == pytest.approx(1.0, rel=1e-3)


@pytest.mark.parametrize("periods, passes", [(2.0, True), (1.95, False)])
def test_thd_needs_two_whole_periods(periods, passes):
    time, out = sine_wave({3: 0.004}, periods=periods, steps=8000)
    if passes:
        assert waveform.thd(time, out) == pytest.approx(1.0, rel=1e-3)
    else:
        with pytest.raises(WaveError, match="periods"):
            waveform.thd(time, out)


def test_zero_fundamental_fails():
    time = uneven_times(5 / FREQUENCY, 2000)
    with pytest.raises(WaveError, match="fundamental is zero"):
        waveform.thd(time, np.full_like(time, VCM))


# slew and settling
def ramp_wave(rise, fall, tail_rise=0.0, tail_fall=0.0, tau=0.2e-6, step=0.4, end=205e-6, steps=40000):
    """A follower's answer to a step up at 5 us and down at 105 us: ramps at the given V/s, then optional tails."""
    time = np.unique(np.concatenate((uneven_times(end, steps), [5e-6, 5e-6 + 1e-9, 105e-6, 105e-6 + 1e-9])))
    low, high = VCM - step / 2, VCM + step / 2
    inp = np.where((time > 5e-6) & (time <= 105e-6), high, low)
    out = np.full_like(time, low)
    for start, rate, tail, origin, sense in ((5e-6, rise, tail_rise, low, 1), (105e-6, fall, tail_fall, high, -1)):
        after = time >= start
        span = step - tail
        ramp_end = start + span / rate
        decay = np.exp(-np.clip(time - ramp_end, 0, None) / tau)
        level = np.where(time < ramp_end, origin + sense * rate * (time - start),
                         origin + sense * (step - tail * decay))
        out = np.where(after, level, out)
    return waveform.Wave(time, inp, out)


def hand_slew(rate, tail, tau, step=0.4):
    """10 to 90 percent slew of a ramp that turns into an exponential tail of the given height."""
    low, high = waveform.SLEW_LOW * step, waveform.SLEW_HIGH * step
    span = step - tail
    if high <= span:
        return rate
    time = (span - low) / rate + tau * math.log(tail / (step - high))
    return (high - low) / time


def hand_settling(rate, tail, tau, step=0.4):
    band = waveform.SETTLE_BAND * step
    if tail <= band:
        return (step - band) / rate
    return (step - tail) / rate + tau * math.log(tail / band)


def test_linear_ramp_reads_its_slope():
    found = waveform.edges(ramp_wave(1e6, 1e6))
    for item in found:
        print(f"{'rising' if item.rising else 'falling'}: slew {item.slew / 1e6:.4f} V/us, "
              f"settling {item.settling * 1e6:.4f} us, hand 1 V/us and {hand_settling(1e6, 0, 0) * 1e6:.4f} us")
        assert item.slew == pytest.approx(1e6, rel=RELATIVE)
        assert item.slew == pytest.approx(1e6, rel=1e-3)
        assert item.settling == pytest.approx(hand_settling(1e6, 0, 0), rel=1e-2)


def test_ramp_with_exponential_tail():
    tau = 0.2e-6
    found = waveform.edges(ramp_wave(0.8e6, 0.8e6, tail_rise=0.1, tail_fall=0.1, tau=tau))
    slew, settling = hand_slew(0.8e6, 0.1, tau), hand_settling(0.8e6, 0.1, tau)
    for item in found:
        print(f"slew {item.slew / 1e6:.4f} V/us against {slew / 1e6:.4f}, settling {item.settling * 1e6:.4f} us "
              f"against {settling * 1e6:.4f}")
        assert item.slew == pytest.approx(slew, rel=1e-2)
        assert item.settling == pytest.approx(settling, rel=1e-2)


@pytest.mark.parametrize("rise, fall", [(1e6, 0.5e6), (0.5e6, 1e6)])
def test_slower_edge_is_reported_in_both_orders(rise, fall):
    found = waveform.edges(ramp_wave(rise, fall, tail_rise=0.05, tail_fall=0.05))
    slew, settling = waveform.slowest(found)
    print(f"rise {rise / 1e6:g} V/us, fall {fall / 1e6:g} V/us: slew_rate {slew.slew / 1e6:.4f} V/us on the "
          f"{'rising' if slew.rising else 'falling'} edge, settling {settling.settling * 1e6:.4f} us")
    assert slew.slew == pytest.approx(hand_slew(min(rise, fall), 0.05, 0.2e-6), rel=1e-2)
    assert slew.rising == (rise < fall)
    assert settling.rising == (rise < fall)
    assert settling.settling == pytest.approx(hand_settling(min(rise, fall), 0.05, 0.2e-6), rel=1e-2)


def test_stuck_output_fails():
    wave = ramp_wave(1e6, 1e6)
    stuck = waveform.Wave(wave.time, wave.inp, np.minimum(wave.out, VCM - 0.2 + 0.1))
    with pytest.raises(WaveError, match="output moves by"):
        waveform.edges(stuck)


def test_output_still_moving_at_the_end_fails():
    wave = ramp_wave(1e6, 1e6)
    drift = waveform.Wave(wave.time, wave.inp, wave.out + 1e-3 * np.sin(2 * math.pi * 5e5 * wave.time))
    with pytest.raises(WaveError, match="still outside its band|to be decided"):
        waveform.edges(drift)


@pytest.mark.parametrize("share, passes", [(0.75, True), (0.85, False)])
def test_settling_near_the_end_of_its_window_fails(share, passes):
    # The falling edge's window runs from 105 us to the end at 205 us.
    rate = 0.4 / (share * 100e-6)
    wave = ramp_wave(1e6, rate)
    if passes:
        found = waveform.edges(wave)
        assert found[-1].settling == pytest.approx(hand_settling(rate, 0, 0), rel=1e-2)
    else:
        with pytest.raises(WaveError, match="to be decided"):
            waveform.edges(wave)


@pytest.mark.parametrize("step, passes", [(0.403, True), (0.405, False), (0.397, True), (0.395, False)])
def test_input_step_must_be_the_decks(step, passes):
    wave = ramp_wave(1e6, 1e6, step=step)
    if passes:
        assert len(waveform.edges(wave)) == 2
    else:
        with pytest.raises(WaveError, match="input steps by"):
            waveform.edges(wave)


def test_input_stepping_one_way_fails():
    wave = ramp_wave(1e6, 1e6)
    up = wave.time < 100e-6
    with pytest.raises(WaveError, match="both ways"):
        waveform.edges(waveform.Wave(wave.time[up], wave.inp[up], wave.out[up]))


@pytest.mark.parametrize("peak, passes", [(0.403, True), (0.405, False)])
def test_input_sine_must_be_the_decks(peak, passes):
    time, out = sine_wave({})
    inp = VCM + peak * np.sin(2 * math.pi * FREQUENCY * time)
    wave = waveform.Wave(time, inp, out)
    if passes:
        waveform.check_sine(wave)
    else:
        with pytest.raises(WaveError, match="input sine"):
            waveform.check_sine(wave)


@pytest.mark.parametrize("gain, passes", [(0.51, True), (0.49, False)])
def test_output_that_does_not_follow_the_sine_fails(gain, passes):
    time, _ = sine_wave({})
    inp = VCM + 0.4 * np.sin(2 * math.pi * FREQUENCY * time)
    wave = waveform.Wave(time, inp, VCM + gain * (inp - VCM))
    if passes:
        waveform.check_sine(wave)
    else:
        with pytest.raises(WaveError, match="output's fundamental"):
            waveform.check_sine(wave)


def inverting_wave(gain=1.0, lag=1.5, orders=None):
    """The inverting circuit's input sine and its output, the given times larger and lagging in degrees."""
    time, _ = sine_wave({})
    phase = 2 * math.pi * FREQUENCY * time
    inp = VCM + 0.4 * np.sin(phase)
    out = VCM - gain * 0.4 * np.sin(phase - math.radians(lag))
    for order, peak in (orders or {}).items():
        out = out + peak * np.sin(order * phase + 0.3)
    return waveform.Wave(time, inp, out)


@pytest.mark.parametrize("gain, lag, passes", [
    (1.0, 1.5, True), (0.991, 0.0, True), (1.009, 0.0, True), (0.989, 0.0, False), (1.011, 0.0, False),
    (1.0, 9.5, True), (1.0, -9.5, True), (1.0, 10.5, False), (1.0, -10.5, False)])
def test_inverted_output_within_its_tolerance(gain, lag, passes):
    wave = inverting_wave(gain, lag)
    if passes:
        waveform.check_inverted(wave)
    else:
        with pytest.raises(WaveError, match="not the inverted input"):
            waveform.check_inverted(wave)


def test_follower_output_is_not_inverted():
    time, out = sine_wave({})
    wave = waveform.Wave(time, VCM + 0.4 * np.sin(2 * math.pi * FREQUENCY * time), out)
    with pytest.raises(WaveError, match=r"lags the inverted input by [+-]180.0 degrees"):
        waveform.check_inverted(wave)


@pytest.mark.parametrize("peak, passes", [(0.403, True), (0.405, False)])
def test_inverting_input_sine_must_be_the_decks(peak, passes):
    wave = inverting_wave()
    wave = waveform.Wave(wave.time, VCM + peak / 0.4 * (wave.inp - VCM), wave.out - (peak - 0.4) / 0.4 * (wave.inp - VCM))
    if passes:
        waveform.check_inverted(wave)
    else:
        with pytest.raises(WaveError, match="input sine"):
            waveform.check_inverted(wave)


# files
def write_run(folder, follower_orders, inverting_orders):
    """One run folder: the follower's sine and step, and the inverting circuit's sine."""
    time, out = sine_wave(follower_orders)
    write(folder / waveform.SINE_FILE, time, VCM + 0.4 * np.sin(2 * math.pi * FREQUENCY * time), out)
    wave = ramp_wave(1e6, 0.5e6)
    write(folder / waveform.STEP_FILE, wave.time, wave.inp, wave.out)
    wave = inverting_wave(orders=inverting_orders)
    write(folder / waveform.INVERTING_FILE, wave.time, wave.inp, wave.out, waveform.INVERTING_COLUMNS)
    return folder


@pytest.mark.parametrize("follower, inverting", [(0.012, 0.004), (0.004, 0.012)])
def test_run_folder_prints_every_figure(tmp_path, capsys, follower, inverting):
    write_run(tmp_path, {3: follower}, {3: inverting})
    assert waveform.main([str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    print(printed)
    values = dict(line.split(" = ") for line in printed.splitlines())
    assert float(values["thd"]) == pytest.approx(100 * inverting / 0.4, rel=1e-3)
    assert float(values["thd_follower"]) == pytest.approx(100 * follower / 0.4, rel=1e-3)
    assert float(values["slew_rate"]) == pytest.approx(0.5, rel=1e-2)
    assert float(values["slew_rise"]) == pytest.approx(1.0, rel=1e-2)
    assert float(values["inverting_gain"]) == pytest.approx(1.0, rel=1e-4)
    assert float(values["inverting_lag"]) == pytest.approx(1.5, abs=1e-2)


@pytest.mark.parametrize("name", [waveform.SINE_FILE, waveform.STEP_FILE, waveform.INVERTING_FILE])
def test_run_folder_missing_one_wave_fails(tmp_path, capsys, name):
    write_run(tmp_path, {3: 0.004}, {3: 0.004})
    (tmp_path / name).unlink()
    assert waveform.main([str(tmp_path)]) == 1
    assert f"{name}: file missing" in capsys.readouterr().err


def test_inverting_wave_under_follower_names_fails(tmp_path, capsys):
    write_run(tmp_path, {3: 0.004}, {3: 0.004})
    wave = waveform.read_wave(tmp_path / waveform.INVERTING_FILE, waveform.INVERTING_COLUMNS)
    write(tmp_path / waveform.INVERTING_FILE, wave.time, wave.inp, wave.out)
    assert waveform.main([str(tmp_path)]) == 1
    assert "expected time v(drive) v(out_inv)" in capsys.readouterr().err


def test_garbled_inverting_wave_fails(tmp_path, capsys):
    write_run(tmp_path, {3: 0.004}, {3: 0.004})
    path = tmp_path / waveform.INVERTING_FILE
    lines = path.read_text().splitlines()
    lines[100] = lines[100].rsplit(maxsplit=1)[0] + " 0.6x"
    path.write_text("\n".join(lines) + "\n")
    assert waveform.main([str(tmp_path)]) == 1
    assert "is not three numbers" in capsys.readouterr().err


@pytest.mark.parametrize("text, message", [
    (None, "file missing"),
    ("", "empty"),
    ("time v(out)\n0 0.6\n", "header"),
    ("time v(inp) v(out)\n0 0.6 0.6\n1e-6 0.6 oops\n", "not three numbers"),
    ("time v(inp) v(out)\n0 0.6 0.6\n1e-6 0.6\n", "not three finite numbers"),
    ("time v(inp) v(out)\n0 0.6 0.6\n1e-6 0.6 nan\n", "not three finite numbers"),
    ("time v(inp) v(out)\n0 0.6 0.6\n", "fewer than two"),
    ("time v(inp) v(out)\n0 0.6 0.6\n2e-6 0.6 0.6\n1e-6 0.6 0.6\n", "backwards"),
])
def test_missing_or_garbled_wave_fails(tmp_path, text, message):
    path = tmp_path / "wave.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(WaveError, match=message):
        waveform.read_wave(path)


def test_missing_run_folder_exits_non_zero(tmp_path, capsys):
    assert waveform.main([str(tmp_path / "nothing")]) == 1
    assert "file missing" in capsys.readouterr().err
