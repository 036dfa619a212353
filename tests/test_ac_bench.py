"""AC bench of the op-amp on kit-free loops against hand values."""

import math
import re

import pytest

import numpy as np

from tiara import ngspice
from tiara.results import ResultError, read_printed
from tiara.views.bode import read_loop
from conftest import CASES, ROOT
from signoff_sim import edited

BENCH = ROOT / "benches" / "ac.sp"
MACROMODEL = CASES / "ac_macromodel.spice"
LOADED = CASES / "ac_loaded_loop.spice"

# what signoff puts ahead of the bench body, less the kit
TEMP_C = 27
HEADER = f"""ac bench on a kit-free loop
.param vdd=1.2
.param cload=5e-12
.param vcm=0.6
.temp {TEMP_C}
.include {{model}}
"""
KELVIN = 273.15
BOLTZMANN = 1.380649e-23

NAMES = ["supply_current", "dc_gain", "unity_gain_freq", "phase_margin", "psrr_1k", "input_noise_10k"]

# allowed deviation of each figure from its hand value
DC_GAIN_DB = 1.0
UNITY_GAIN_REL = 0.05
PHASE_MARGIN_DEG = 2.0
CURRENT_REL = 0.01
PSRR_DB = 1.0
NOISE_REL = 0.05

PROBE = "vprobe out inn dc 0 ac 0"
VOLTAGE_RATIO = "let tv = -v(out) / v(inn)"
CURRENT_RATIO = "let ti = -i(vprobe) / i(vgate)"
LOOP = "let loop = (tv * ti - 1) / (tv + ti + 2)"
SECOND_POLE = "f2=1.5e6"

# the loaded loop against its closed form, from 1 Hz to 100 MHz
LOOP_DB = 0.1
LOOP_DEG = 0.2
LOOP_BAND = (1.0, 1e8)
VOLTAGE_ALONE_DEG = 1.0


def parameters(text):
    """The macromodel's parameters, from its .subckt opamp_nmos line."""
    lines = [line for line in text.splitlines() if line.lower().startswith(".subckt opamp_nmos ")]
    if len(lines) != 1:
        pytest.fail(f"{len(lines)} .subckt opamp_nmos lines in the macromodel")
    return {name: float(value) for name, value in re.findall(r"(\w+)=(\S+)", lines[0])}


def open_loop(model, freq):
    return model["a0"] / ((1 + 1j * freq / model["f1"]) * (1 + 1j * freq / model["f2"]))


def crossing(model):
    # |A|^2 = 1 is a quadratic in u = f^2: u^2 / (f1 f2)^2 + u (1/f1^2 + 1/f2^2) + 1 - a0^2 = 0
    a = 1 / (model["f1"] * model["f2"]) ** 2
    b = 1 / model["f1"] ** 2 + 1 / model["f2"] ** 2
    c = 1 - model["a0"] ** 2
    assert c < 0, "a loop gain of 1 or less has no crossing"
    return math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))


def hand(model):
    unity = crossing(model)
    return {
        "supply_current": (model["itail"] + model["iother"]) * 1e6,
        "dc_gain": 20 * math.log10(abs(open_loop(model, 1.0))),
        "unity_gain_freq": unity / 1e6,
        "phase_margin": 180 - math.degrees(math.atan(unity / model["f1"]) + math.atan(unity / model["f2"])),
        # The follower gives vout = A (vinp - vout) + ksup vdd, so vout / vdd = ksup / (1 + A). The bench
        # prints vdd / vout, which refers vout to the input through a closed-loop gain of 1 rather than
        # A / (1 + A); the open-loop ratio |A| / ksup is 20 log10 |1 + 1/A| lower, 0.01 dB here.
        "psrr_1k": 20 * math.log10(abs(1 + open_loop(model, 1e3)) / model["ksup"]),
        # rin is the only noise in the signal path and sits in series with INP
        "input_noise_10k": math.sqrt(4 * BOLTZMANN * (TEMP_C + KELVIN) * model["rin"]) * 1e9,
    }


def allowed(hand_values):
    return {
        "supply_current": CURRENT_REL * abs(hand_values["supply_current"]),
        "dc_gain": DC_GAIN_DB,
        "unity_gain_freq": UNITY_GAIN_REL * abs(hand_values["unity_gain_freq"]),
        "phase_margin": PHASE_MARGIN_DEG,
        "psrr_1k": PSRR_DB,
        "input_noise_10k": NOISE_REL * abs(hand_values["input_noise_10k"]),
    }


def misses(simulated, hand_values):
    """Names of the figures outside their tolerance."""
    limits = allowed(hand_values)
    return [name for name in NAMES if abs(simulated[name] - hand_values[name]) > limits[name]]


def run_bench(folder, bench_edits=None, model_edits=None, model=True, fixture=MACROMODEL):
    """Figures the bench prints on a copy of a kit-free loop, and the copy's parameters."""
    folder.mkdir(parents=True, exist_ok=True)
    text = edited(fixture.read_text(), model_edits or {})
    if model:
        (folder / fixture.name).write_text(text)
    # signoff drops the bench's title line and puts its own header first
    body = BENCH.read_text().split("\n", 1)[1]
    deck = folder / "ac.sp"
    deck.write_text(HEADER.format(model=fixture.name) + edited(body, bench_edits or {}))
    log = folder / "run.log"
    ngspice.run(deck, log)
    return read_printed(log, NAMES), parameters(text)


def run_macromodel(folder, bench_edits=None, model_edits=None, model=True):
    simulated, model_parameters = run_bench(folder, bench_edits, model_edits, model)
    return simulated, hand(model_parameters)


def loaded_loop(model, freqs):
    """Closed-form return ratio of the loaded loop."""
    freqs = np.asarray(freqs)
    cload = float(re.search(r"cload=(\S+)", HEADER).group(1))
    pole = 1 + 2j * np.pi * freqs * model["rout"] * (cload + model["cin"])
    return model["a0"] / ((1 + 1j * freqs / model["f1"]) * pole)


def loaded_crossing(model):
    """Unity-gain frequency and phase margin of the closed form, by bisection on log frequency."""
    low, high = math.log10(model["f1"]), 9.0
    for _ in range(200):
        middle = (low + high) / 2
        if abs(loaded_loop(model, [10 ** middle])[0]) > 1:
            low = middle
        else:
            high = middle
    unity = 10 ** low
    return unity, 180 + math.degrees(np.angle(loaded_loop(model, [unity])[0]))


def loop_errors(folder, model):
    """Largest gain and phase error of the written loop against the closed form within the band."""
    freqs, gain_db, phase = read_loop(folder / "loop.txt")
    inside = (freqs >= LOOP_BAND[0]) & (freqs <= LOOP_BAND[1])
    exact = loaded_loop(model, freqs[inside])
    gain_error = np.abs(gain_db[inside] - 20 * np.log10(np.abs(exact)))
    phase_error = np.abs((phase[inside] - np.degrees(np.angle(exact)) + 180) % 360 - 180)
    return float(gain_error.max()), float(phase_error.max())


def show(simulated, hand_values):
    limits = allowed(hand_values)
    for name in NAMES:
        print(f"  {name}: {simulated[name]:.6g} simulated, {hand_values[name]:.6g} by hand, "
              f"off by {simulated[name] - hand_values[name]:+.3g}, allowed {limits[name]:.3g}")


@pytest.fixture(scope="module")
def plain(tmp_path_factory):
    return run_macromodel(tmp_path_factory.mktemp("ac_plain"))


@pytest.mark.parametrize("name", NAMES)
def test_figure_matches_hand(plain, name):
    simulated, hand_values = plain
    error = simulated[name] - hand_values[name]
    limit = allowed(hand_values)[name]
    print(f"{name}: {simulated[name]:.6g} simulated, {hand_values[name]:.6g} by hand, off by {error:+.3g}, "
          f"allowed {limit:.3g}")
    assert abs(error) <= limit


def test_loop_sign_error_is_caught(plain, tmp_path):
    simulated, hand_values = run_macromodel(tmp_path, bench_edits={VOLTAGE_RATIO: "let tv = v(out) / v(inn)"})
    print("voltage ratio read as +v(out)/v(inn):")
    show(simulated, hand_values)
    assert misses(simulated, hand_values) == ["phase_margin"]
    assert simulated["phase_margin"] - hand_values["phase_margin"] == pytest.approx(180, abs=PHASE_MARGIN_DEG)


def test_swapped_probe_ratio_fails(tmp_path):
    # 1/A rises through 0 dB, so the falling crossing is never found
    with pytest.raises(ngspice.BenchError, match="crossing_hz") as error:
        run_macromodel(tmp_path, bench_edits={VOLTAGE_RATIO: "let tv = -v(inn) / v(out)"})
    print("voltage ratio read as -v(inn)/v(out):", error.value)


def test_moved_second_pole_is_caught(plain, tmp_path):
    simulated, moved = run_macromodel(tmp_path, model_edits={SECOND_POLE: "f2=3e6"})
    print("second pole at twice its frequency, against the committed hand values:")
    show(simulated, plain[1])
    assert "phase_margin" in misses(simulated, plain[1])
    print("and against its own hand values:")
    show(simulated, moved)
    assert misses(simulated, moved) == []


def test_no_crossing_fails(tmp_path):
    with pytest.raises((ngspice.BenchError, ResultError), match="crossing_hz") as error:
        run_macromodel(tmp_path, model_edits={"a0=1000": "a0=0.5"})
    print("loop gain of 0.5:", error.value)


def test_missing_macromodel_fails(tmp_path):
    with pytest.raises((ngspice.BenchError, ResultError)) as error:
        run_macromodel(tmp_path, model=False)
    print("no macromodel to include:", error.value)


@pytest.fixture(scope="module")
def loaded(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ac_loaded")
    simulated, model = run_bench(folder, fixture=LOADED)
    return folder, simulated, model


def test_loaded_loop_matches_the_closed_form(loaded):
    folder, simulated, model = loaded
    gain_error, phase_error = loop_errors(folder, model)
    unity, margin = loaded_crossing(model)
    print(f"loaded loop from {LOOP_BAND[0]:g} to {LOOP_BAND[1]:g} Hz: largest error {gain_error:.2e} dB and "
          f"{phase_error:.2e} deg, allowed {LOOP_DB} dB and {LOOP_DEG} deg")
    print(f"crossing {simulated['unity_gain_freq']:.5f} MHz and {simulated['phase_margin']:.3f} deg simulated, "
          f"{unity / 1e6:.5f} MHz and {margin:.3f} deg by hand")
    assert gain_error <= LOOP_DB and phase_error <= LOOP_DEG
    assert abs(simulated["phase_margin"] - margin) <= LOOP_DEG
    assert simulated["unity_gain_freq"] * 1e6 == pytest.approx(unity, rel=0.005)


def test_voltage_injection_alone_reads_the_loaded_loop_high(loaded, tmp_path):
    _, simulated, model = loaded
    alone, _ = run_bench(tmp_path, bench_edits={LOOP: "let loop = tv"}, fixture=LOADED)
    _, margin = loaded_crossing(model)
    print(f"phase margin {alone['phase_margin']:.3f} deg by voltage injection alone, {margin:.3f} deg by hand, "
          f"{simulated['phase_margin']:.3f} deg by the bench")
    assert alone["phase_margin"] - margin > VOLTAGE_ALONE_DEG


@pytest.mark.parametrize("label, edits", [
    ("current ratio inverted", {CURRENT_RATIO: "let ti = i(vgate) / -i(vprobe)"}),
    # The voltage ratio does not see the probe's polarity, but the current on into OUT changes sign.
    ("probe reversed", {PROBE: "vprobe inn out dc 0 ac 0"}),
])
def test_broken_current_injection_fails(loaded, tmp_path, label, edits):
    _, _, model = loaded
    try:
        run_bench(tmp_path, bench_edits=edits, fixture=LOADED)
    except (ngspice.BenchError, ResultError) as error:
        print(f"{label}: the bench stops: {error}")
        return
    gain_error, phase_error = loop_errors(tmp_path, model)
    print(f"{label}: largest error {gain_error:.3g} dB and {phase_error:.3g} deg against the closed form")
    assert gain_error > LOOP_DB or phase_error > LOOP_DEG
