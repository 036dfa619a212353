"""Transient bench on a slew-limited loop with a known cubic, and a second THD computation by ngspice."""

import cmath
import math
import os
import re
import subprocess
import sys

import pytest

from tiara import ngspice
from tiara.benches import waveform
from conftest import CASES, ROOT
from project_copy import patched_copy
from signoff_sim import edited, edited_deck, simulate

BENCH = ROOT / "benches" / "tran.sp"
MACROMODEL = CASES / "tran_macromodel.spice"
FAULTS = ROOT / "tests" / "faults"
CONFIG = ROOT / "signoff" / "opamp_nmos.toml"
NAMES = ["thd", "thd_follower", "slew_rate", "settling_time", "slew_rise", "slew_fall", "settling_rise", "settling_fall"]

# what signoff puts ahead of the bench body, less the kit
HEADER = """tran bench on a kit-free loop
.param vdd=1.2
.param cload=5e-12
.param vcm=0.6
.include {model}
"""


def parameters(text):
    lines = [line for line in text.splitlines() if line.lower().startswith(".subckt opamp_nmos ")]
    assert len(lines) == 1, f"{len(lines)} .subckt opamp_nmos lines in the macromodel"
    return {name: float(value) for name, value in re.findall(r"(\w+)=(\S+)", lines[0])}


def hand_edge(model, current, step=waveform.STEP):
    """Slew from 10 to 90 percent and settling to 0.1 percent of the clipped one-pole follower.

    The integrator slews at I/C until the error falls to I/gm, then settles with tau = C/gm.
    """
    rate, tau, knee = current / model["cint"], model["cint"] / model["gm"], current / model["gm"]
    low, high = (1 - waveform.SLEW_LOW) * step, (1 - waveform.SLEW_HIGH) * step
    band = waveform.SETTLE_BAND * step
    assert high < knee < low, "the knee must lie between the 10 and 90 percent levels"
    slew = (low - high) / ((low - knee) / rate + tau * math.log(knee / high))
    settling = (step - knee) / rate + tau * math.log(knee / band)
    return slew / 1e6, settling * 1e6


def hand_distortion(model, feedback):
    """thd in percent of the loop that holds the input offset at cubic times the output's cube.

    With feedback share b of the output at INN (1 for the follower, 1/2 for the inverting
    circuit), the loop holds u = x + (c / b) u^3, where u is the output's swing and x the
    input's, inverted for the inverting circuit. To second order in c, with p = c X^2 / b:
    H3 / H1 = (p / 4) (1 + 15 p / 4) / (1 + 3 p / 4).
    Each harmonic then passes the loop's T / (1 + T) with T = b gm / (j w cint).
    """
    peak = waveform.SINE_PEAK
    share = model["cubic"] * peak ** 2 / feedback
    static = share / 4 * (1 + 15 * share / 4) / (1 + 3 * share / 4)

    def passed(order):
        loop = feedback * model["gm"] / (1j * 2 * math.pi * order * waveform.FREQUENCY * model["cint"])
        return abs(loop / (1 + loop))

    return 100 * static * passed(3) / passed(1)


def write_deck(folder, text, bench=BENCH):
    """The bench deck in folder with a header for a kit-free macromodel."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / MACROMODEL.name).write_text(text)
    body = bench.read_text().split("\n", 1)[1]
    deck = folder / "tran.sp"
    deck.write_text(HEADER.format(model=MACROMODEL.name) + body)
    return deck


def run_bench(folder, model_edits=None):
    """Run the deck and its post script on a copy of the macromodel; the post script prints to stdout."""
    text = edited(MACROMODEL.read_text(), model_edits or {})
    ngspice.run(write_deck(folder, text), folder / "run.log")
    assert waveform.main([str(folder)]) == 0
    return parameters(text)


def printed(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}


@pytest.mark.parametrize("source, sink", [(1e-6, 0.6e-6), (0.6e-6, 1e-6)])
def test_slew_and_settling_match_hand_in_both_orders(tmp_path, capsys, source, sink):
    model = run_bench(tmp_path, {"isource=1e-6 isink=1e-6": f"isource={source:g} isink={sink:g}"})
    values = printed(capsys.readouterr().out)
    found = {name: values[name] for name in NAMES}
    rise, fall = hand_edge(model, source), hand_edge(model, sink)
    print(f"source {source * 1e6:g} uA, sink {sink * 1e6:g} uA")
    for name, value, hand in (("slew_rise", found["slew_rise"], rise[0]), ("slew_fall", found["slew_fall"], fall[0]),
                              ("settling_rise", found["settling_rise"], rise[1]),
                              ("settling_fall", found["settling_fall"], fall[1]),
                              ("slew_rate", found["slew_rate"], min(rise[0], fall[0])),
                              ("settling_time", found["settling_time"], max(rise[1], fall[1]))):
        print(f"  {name}: {value:.5g} from the bench, {hand:.5g} by hand")
        assert value == pytest.approx(hand, rel=0.02)
    print(f"  thd: {found['thd']:.3g} % inverting, {found['thd_follower']:.3g} % follower, a linear loop at 10 kHz")
    assert found["thd"] < 1e-3
    assert found["thd_follower"] < 1e-3

    # inverting loop T = gm / (2 j w cint) at 10 kHz
    loop = model["gm"] / (2j * 2 * math.pi * waveform.FREQUENCY * model["cint"])
    closed = loop / (1 + loop)
    lag = -math.degrees(cmath.phase(closed))
    print(f"  inverting gain {values['inverting_gain']:.5f} at {values['inverting_lag']:.3f} deg lag, "
          f"{abs(closed):.5f} at {lag:.3f} deg by hand")
    assert values["inverting_gain"] == pytest.approx(abs(closed), abs=1e-4)
    assert values["inverting_lag"] == pytest.approx(lag, abs=0.02)


def test_distortion_of_each_circuit_matches_hand(tmp_path, capsys):
    model = run_bench(tmp_path, {"cubic=0": "cubic=0.01"})
    values = printed(capsys.readouterr().out)
    inverting, follower = hand_distortion(model, 0.5), hand_distortion(model, 1.0)
    print(f"cubic {model['cubic']:g} /V2: thd {values['thd']:.5f} % inverting against {inverting:.5f} % by hand, "
          f"thd_follower {values['thd_follower']:.5f} % against {follower:.5f} % by hand")
    assert values["thd"] == pytest.approx(inverting, rel=0.02)
    assert values["thd_follower"] == pytest.approx(follower, rel=0.02)
    assert values["thd"] == pytest.approx(2 * values["thd_follower"], rel=0.05)




@pytest.mark.parametrize("patch, message", [
    ("tran_thd_from_follower.patch", "degrees, not the inverted input"),
    ("tran_inverting_nodes.patch", "expected time v(drive) v(out_inv)"),
])
def test_bench_that_reads_the_follower_for_thd_fails(tmp_path, patch, message):
    copy = patched_copy(tmp_path, FAULTS / patch)
    folder = tmp_path / "run"
    ngspice.run(write_deck(folder, MACROMODEL.read_text(), copy / "benches" / "tran.sp"), folder / "run.log")
    result = subprocess.run([sys.executable, "-m", "tiara.benches.waveform", str(folder)], cwd=copy,
                            capture_output=True, text=True, env=dict(os.environ, PYTHONPATH=str(copy)))
    print(f"exit {result.returncode}: {result.stderr.strip()}")
    assert result.returncode == 1
    assert message in result.stderr


def test_schematic_thd_matches_ngspice_fourier(tmp_path):
    """thd of the inverting run at tt_room, and ngspice's fourier over the last period of the same run."""
    deck = edited_deck(BENCH, tmp_path / "tran_fourier.sp", {
        "wrdata tran_inverting.txt v(drive) v(out_inv)\n":
            "wrdata tran_inverting.txt v(drive) v(out_inv)\nset nfreqs = 7\nset fourgridsize = 4096\n"
            "fourier 10k v(out_inv)\n"})
    config = tmp_path / CONFIG.name
    config.write_text(edited(CONFIG.read_text(), {'deck = "benches/tran.sp"': f'deck = "{deck}"'}, CONFIG.name))
    out = tmp_path / "out"
    simulate(config, ["tran"], out)
    folder = out / "spec" / "tran" / "tt_room"
    match = re.search(r"THD:\s*([-+0-9.eE]+)\s*%", (folder / "run.log").read_text())
    assert match, "ngspice printed no THD"
    by_ngspice = float(match.group(1))
    found = waveform.figures(folder)
    print(f"tt_room inverting: thd {found['thd']:.5f} % by the post script, {by_ngspice:.5f} % by ngspice fourier")
    assert found["thd"] == pytest.approx(by_ngspice, rel=0.10)


def test_thd_matches_ngspice_fourier(tmp_path):
    """A sine with 1 percent third and 0.5 percent fifth harmonic, read by this script and by ngspice."""
    deck = tmp_path / "fourier.sp"
    deck.write_text("""thd of a known waveform
vin inp 0 sin(0.6 0.4 10k)
bout out 0 v = 0.6 + 0.4 * sin(2 * pi * 10k * time) + 0.004 * sin(6 * pi * 10k * time + 0.3)
+ + 0.002 * sin(10 * pi * 10k * time)
rload out 0 1k
.control
set wr_singlescale
set wr_vecnames
tran 20n 500u 0 50n
wrdata tran_sine.txt v(inp) v(out)
set nfreqs = 6
linearize v(out)
fourier 10k v(out)
.endc
.end
""")
    text = ngspice.run(deck, tmp_path / "run.log")
    match = re.search(r"THD:\s*([-+0-9.eE]+)\s*%", text)
    assert match, "ngspice printed no THD"
    by_ngspice = float(match.group(1))
    wave = waveform.read_wave(tmp_path / waveform.SINE_FILE)
    found = waveform.thd(wave.time, wave.out)
    hand = math.hypot(1.0, 0.5)
    print(f"thd {found:.5f} % by this script, {by_ngspice:.5f} % by ngspice fourier, {hand:.5f} % by hand")
    assert found == pytest.approx(hand, rel=0.01)
    assert found == pytest.approx(by_ngspice, rel=0.05)


@pytest.mark.parametrize("offset", [0.3e-3, -0.9e-3])
def test_start_up_error_matches_hand(tmp_path, offset):
    """The start-up deck on the macromodel with an input offset, which the output keeps at the end."""
    text = edited(MACROMODEL.read_text(), {"+ v(off, VSS))": f"+ v(off, VSS) + {offset:g})"})
    (tmp_path / MACROMODEL.name).write_text(text)
    body = (ROOT / "benches" / "startup.sp").read_text().split("\n", 1)[1]
    deck = tmp_path / "startup.sp"
    deck.write_text(HEADER.format(model=MACROMODEL.name) + body)
    log = ngspice.run(deck, tmp_path / "run.log")
    printed = {name: float(value) for name, value in re.findall(r"^(startup_\w+) = (\S+)$", log, re.M)}
    hand = 100 * offset / 0.6
    print(f"offset {offset * 1e3:+.1f} mV: startup_error {printed['startup_error']:+.4f} %, "
          f"startup_rest {printed['startup_rest']:+.4f} %, hand {hand:+.4f} %")
    assert printed["startup_error"] == pytest.approx(hand, rel=0.01)
    assert printed["startup_rest"] == pytest.approx(hand, rel=0.01)
    assert printed["startup_drift"] == pytest.approx(0, abs=1e-3)
