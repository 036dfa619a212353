"""Transient bench on a slew-limited loop and a second THD computation by ngspice."""

import math
import re

import pytest

from tiara import ngspice
from tiara.benches import waveform
from conftest import CASES, ROOT
from signoff_sim import edited

BENCH = ROOT / "benches" / "tran.sp"
MACROMODEL = CASES / "tran_macromodel.spice"
NAMES = ["thd", "slew_rate", "settling_time", "slew_rise", "slew_fall", "settling_rise", "settling_fall"]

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


def run_bench(folder, model_edits=None):
    """Run the deck and its post script on a copy of the macromodel; the post script prints to stdout."""
    folder.mkdir(parents=True, exist_ok=True)
    text = edited(MACROMODEL.read_text(), model_edits or {})
    (folder / MACROMODEL.name).write_text(text)
    body = BENCH.read_text().split("\n", 1)[1]
    deck = folder / "tran.sp"
    deck.write_text(HEADER.format(model=MACROMODEL.name) + body)
    ngspice.run(deck, folder / "run.log")
    assert waveform.main([str(folder)]) == 0
    return parameters(text)


@pytest.mark.parametrize("source, sink", [(1e-6, 0.6e-6), (0.6e-6, 1e-6)])
def test_slew_and_settling_match_hand_in_both_orders(tmp_path, capsys, source, sink):
    model = run_bench(tmp_path, {"isource=1e-6 isink=1e-6": f"isource={source:g} isink={sink:g}"})
    values = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    found = {name: float(values[name]) for name in NAMES}
    rise, fall = hand_edge(model, source), hand_edge(model, sink)
    print(f"source {source * 1e6:g} uA, sink {sink * 1e6:g} uA")
    for name, value, hand in (("slew_rise", found["slew_rise"], rise[0]), ("slew_fall", found["slew_fall"], fall[0]),
                              ("settling_rise", found["settling_rise"], rise[1]),
                              ("settling_fall", found["settling_fall"], fall[1]),
                              ("slew_rate", found["slew_rate"], min(rise[0], fall[0])),
                              ("settling_time", found["settling_time"], max(rise[1], fall[1]))):
        print(f"  {name}: {value:.5g} from the bench, {hand:.5g} by hand")
        assert value == pytest.approx(hand, rel=0.02)
    print(f"  thd: {found['thd']:.3g} %, a linear loop at 10 kHz")
    assert found["thd"] < 1e-3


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
    text = edited(MACROMODEL.read_text(), {"(v(INP) - v(INN))": f"(v(INP) - v(INN) + {offset:g})"})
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
