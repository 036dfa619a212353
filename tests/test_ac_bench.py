"""AC bench of the op-amp on a two-pole macromodel against hand values."""

import math
import re

import pytest

from tiara.results import ResultError, read_printed
from tiara.tid import ngspice
from conftest import CASES, ROOT

BENCH = ROOT / "benches" / "ac.sp"
MACROMODEL = CASES / "ac_macromodel.spice"

# what signoff puts ahead of the bench body, less the kit
TEMP_C = 27
HEADER = f"""ac bench on the two-pole macromodel
.param vdd=1.2
.param cload=5e-12
.param vcm=0.6
.temp {TEMP_C}
.include {MACROMODEL.name}
"""
KELVIN = 273.15
BOLTZMANN = 1.380649e-23

NAMES = ["supply_current", "tail_current", "dc_gain", "unity_gain_freq", "phase_margin", "psrr_1k", "input_noise_10k"]

# allowed deviation of each figure from its hand value
DC_GAIN_DB = 1.0
UNITY_GAIN_REL = 0.05
PHASE_MARGIN_DEG = 2.0
CURRENT_REL = 0.01
PSRR_DB = 1.0
NOISE_REL = 0.05

PROBE = "vprobe out inn dc 0 ac 1"
LOOP = "let loop = -v(out) / v(inn)"
SECOND_POLE = "f2=1.5e6"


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
        "tail_current": model["itail"] * 1e6,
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
        "tail_current": CURRENT_REL * abs(hand_values["tail_current"]),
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


def edited(text, edits):
    for old, new in edits.items():
        if text.count(old) != 1:
            pytest.fail(f"{old!r} is not found exactly once")
        text = text.replace(old, new)
    return text


def run_bench(folder, bench_edits=None, model_edits=None, model=True):
    """Figures the bench prints on a copy of the macromodel, and the copy's hand values."""
    folder.mkdir(parents=True, exist_ok=True)
    text = edited(MACROMODEL.read_text(), model_edits or {})
    if model:
        (folder / MACROMODEL.name).write_text(text)
    # signoff drops the bench's title line and puts its own header first
    body = BENCH.read_text().split("\n", 1)[1]
    deck = folder / "ac.sp"
    deck.write_text(HEADER + edited(body, bench_edits or {}))
    log = folder / "run.log"
    ngspice.run(deck, log)
    return read_printed(log, NAMES), hand(parameters(text))


def show(simulated, hand_values):
    limits = allowed(hand_values)
    for name in NAMES:
        print(f"  {name}: {simulated[name]:.6g} simulated, {hand_values[name]:.6g} by hand, "
              f"off by {simulated[name] - hand_values[name]:+.3g}, allowed {limits[name]:.3g}")


@pytest.fixture(scope="module")
def plain(tmp_path_factory):
    return run_bench(tmp_path_factory.mktemp("ac_plain"))


@pytest.mark.parametrize("name", NAMES)
def test_figure_matches_hand(plain, name):
    simulated, hand_values = plain
    error = simulated[name] - hand_values[name]
    limit = allowed(hand_values)[name]
    print(f"{name}: {simulated[name]:.6g} simulated, {hand_values[name]:.6g} by hand, off by {error:+.3g}, "
          f"allowed {limit:.3g}")
    assert abs(error) <= limit


def test_reversed_probe_reads_the_same_loop(plain, tmp_path):
    # V(out) = -A V(inn) whatever the sign of the injected volt, so -v(out)/v(inn) stays A: the
    # probe's polarity is no error the figures can show, and none that needs catching.
    simulated, _ = run_bench(tmp_path, bench_edits={PROBE: "vprobe inn out dc 0 ac 1"})
    print("probe reversed:")
    show(simulated, plain[1])
    assert simulated == pytest.approx(plain[0], rel=1e-9)


def test_loop_sign_error_is_caught(plain, tmp_path):
    simulated, hand_values = run_bench(tmp_path, bench_edits={LOOP: "let loop = v(out) / v(inn)"})
    print("loop read as +v(out)/v(inn):")
    show(simulated, hand_values)
    assert misses(simulated, hand_values) == ["phase_margin"]
    assert simulated["phase_margin"] - hand_values["phase_margin"] == pytest.approx(180, abs=PHASE_MARGIN_DEG)


def test_swapped_probe_ratio_fails(tmp_path):
    # 1/A rises through 0 dB, so the falling crossing is never found
    with pytest.raises(ngspice.BenchError, match="crossing_hz") as error:
        run_bench(tmp_path, bench_edits={LOOP: "let loop = -v(inn) / v(out)"})
    print("loop read as -v(inn)/v(out):", error.value)


def test_moved_second_pole_is_caught(plain, tmp_path):
    simulated, moved = run_bench(tmp_path, model_edits={SECOND_POLE: "f2=3e6"})
    print("second pole at twice its frequency, against the committed hand values:")
    show(simulated, plain[1])
    assert "phase_margin" in misses(simulated, plain[1])
    print("and against its own hand values:")
    show(simulated, moved)
    assert misses(simulated, moved) == []


def test_no_crossing_fails(tmp_path):
    with pytest.raises((ngspice.BenchError, ResultError), match="crossing_hz") as error:
        run_bench(tmp_path, model_edits={"a0=1000": "a0=0.5"})
    print("loop gain of 0.5:", error.value)


def test_missing_tail_device_fails(tmp_path):
    with pytest.raises((ngspice.BenchError, ResultError), match="xm5") as error:
        run_bench(tmp_path, model_edits={"xm5 tail": "xm6 tail"})
    print("no xm5 in the op-amp:", error.value)


def test_missing_macromodel_fails(tmp_path):
    with pytest.raises((ngspice.BenchError, ResultError)) as error:
        run_bench(tmp_path, model=False)
    print("no macromodel to include:", error.value)
