"""Follower loop of the Miller op-amp against hand values."""

import math
from dataclasses import replace

import numpy as np
import pytest

from tiara.sizing.loop import (CONNECTIONS, LoopError, SmallSignal, Transistor, combine, figures, injection_ratios,
                               loop_gain, nmos_follower, nulling_resistor, second_pole_full, second_pole_simple)

TERMINALS = ("g", "d", "s", "b")

HAND = dict(
    gm1=17e-6, gmb1=4e-6, gds1=3e-9, cgs1=20e-15, cgd1=2e-15, cgb1=3e-15,
    gm2=17e-6, gmb2=4e-6, gds2=3e-9, cgs2=20e-15, cgd2=2e-15,
    gm3=12e-6, gds3=2e-9, c_n1=60e-15, gm4=12e-6, gds4=5e-9,
    gm5=30e-6, gds5=1e-9, c_tail=30e-15, c1=0.2e-12,
    gm6=70e-6, gds6=8e-9, cgd6=10e-15, gm7=60e-6, gds7=6e-9, c_out=5.5e-12,
    cc=2e-12, rz=50e3,
)

# The first pole of the hand set sits near 0.1 Hz, so its gain is read a
# decade and more below that, not at the 1 Hz of Figures.dc_gain_db.
DC_FREQ = 1e-3

# second pole at about twice the unity frequency, mirror pole near 20 GHz
TWO_POLE = dict(gm6=100e-6, c_n1=0.1e-15, cgs1=1e-15, cgd1=0.1e-15, cgb1=0.1e-15, cgd6=0, rz=0)


def charge_matrix(cgs=0.0, cgd=0.0, cgb=0.0, cdb=0.0, csb=0.0):
    """Reciprocal C_xy over gate, drain, source and bulk from two-terminal capacitors."""
    pairs = {("g", "s"): cgs, ("g", "d"): cgd, ("g", "b"): cgb, ("d", "b"): cdb, ("s", "b"): csb}
    matrix = np.zeros((4, 4))
    for (x, y), value in pairs.items():
        i, j = TERMINALS.index(x), TERMINALS.index(y)
        matrix[i, i] += value
        matrix[j, j] += value
        matrix[i, j] -= value
        matrix[j, i] -= value
    return matrix


def quantities(gm, gds, gmb=0.0, matrix=None):
    matrix = charge_matrix() if matrix is None else matrix
    values = dict(gm=gm, gds=gds, gmb=gmb)
    for i, x in enumerate(TERMINALS[:3]):
        for j, y in enumerate(TERMINALS[:3]):
            values[f"c{x}{y}"] = float(matrix[i, j])
    return values


def hand_devices(values):
    return {
        "M1": quantities(values["gm1"], values["gds1"], values["gmb1"],
                         charge_matrix(cgs=values["cgs1"], cgd=values["cgd1"], cgb=values["cgb1"])),
        "M2": quantities(values["gm2"], values["gds2"], values["gmb2"],
                         charge_matrix(cgs=values["cgs2"], cgd=values["cgd2"])),
        "M3": quantities(values["gm3"], values["gds3"]),
        "M4": quantities(values["gm4"], values["gds4"]),
        "M5": quantities(values["gm5"], values["gds5"]),
        "M6": quantities(values["gm6"], values["gds6"], matrix=charge_matrix(cgd=values["cgd6"])),
        "M7": quantities(values["gm7"], values["gds7"]),
    }


def follower(**changes):
    """Follower of reciprocal devices from the hand set with some of its values changed."""
    values = {**HAND, **changes}
    node_caps = {"n1": values["c_n1"], "tail": values["c_tail"], "out1": values["c1"], "out": values["c_out"]}
    return nmos_follower(hand_devices(values), node_caps, values["cc"], values["rz"])


def with_device(ss, device):
    return replace(ss, transistors=tuple(device if item.name == device.name else item for item in ss.transistors))


def gain_bandwidth(ss):
    return ss.transistor("M1").gm / (2 * math.pi * ss.cc)


def test_double_injection_hangs_the_gate_on_out():
    # A gate whose only capacitance goes to AC ground is a plain load on the feedback wire, so the
    # loop gain equals the voltage ratio of the same follower with that load moved onto OUT.
    gate = 1e-12
    ss = follower(**{**TWO_POLE, "cgs1": 0.0, "cgd1": 0.0, "cgb1": gate})
    moved = follower(**{**TWO_POLE, "cgs1": 0.0, "cgd1": 0.0, "cgb1": 0.0, "c_out": HAND["c_out"] + gate})
    freqs = np.logspace(0, 9, 181)
    loaded, _ = injection_ratios(moved, freqs)
    np.testing.assert_allclose(loop_gain(ss, freqs), loaded, rtol=1e-9)

    # read the same loop by voltage injection alone
    unity = figures(ss).unity_freq
    voltage, current = injection_ratios(ss, [unity])
    alone = math.degrees(np.angle(voltage[0])) - math.degrees(np.angle(loop_gain(ss, [unity])[0]))
    print(f"1 pF gate: at {unity / 1e6:.4f} MHz the voltage ratio leads the loop gain by {alone:.3f} deg")
    assert alone > 1


@pytest.mark.parametrize("tv, ti, expected", [
    (1e3, 1e12, 1e3),       # no load on the wire: the voltage ratio
    (1e12, 1e3, 1e3),       # no source impedance: the current ratio
    (3.0, 3.0, 1.0),        # equal ratios: (9 - 1) / (3 + 3 + 2)
    (-1.0, 5.0, -1.0),      # (-5 - 1) / (-1 + 5 + 2)
])
def test_combine_by_hand(tv, ti, expected):
    found = combine(complex(tv), complex(ti))
    print(f"Tv {tv:g}, Ti {ti:g}: T = {found.real:.6g}, {expected:.6g} by hand")
    assert found == pytest.approx(expected, rel=1e-6)


def test_one_pole_crosses_at_gain_bandwidth():
    # push the second pole and the mirror pole far out, cancel the zero
    ss = follower(gm6=1e-2, c1=1e-15, c_out=1e-15, c_n1=1e-15, rz=1 / 1e-2)
    result = figures(ss)
    hand = gain_bandwidth(ss)
    print(f"one pole: unity at {result.unity_freq / 1e6:.4f} MHz, gm1/(2 pi cc) = {hand / 1e6:.4f} MHz")
    assert result.unity_freq == pytest.approx(hand, rel=0.03)


def test_dc_gain_matches_two_stage_product():
    ss, v = follower(), HAND
    hand = 20 * math.log10((v["gm1"] / (v["gds2"] + v["gds4"])) * (v["gm6"] / (v["gds6"] + v["gds7"])))
    model = 20 * math.log10(abs(loop_gain(ss, [DC_FREQ])[0]))
    print(f"dc gain: {model:.3f} dB at {DC_FREQ:g} Hz, {hand:.3f} dB by hand, "
          f"{figures(ss).dc_gain_db:.3f} dB at 1 Hz")
    assert model == pytest.approx(hand, abs=0.5)


def test_two_pole_phase_margin_matches_hand():
    ss, v = follower(**TWO_POLE), {**HAND, **TWO_POLE}
    result = figures(ss)
    pole = second_pole_full(v["gm6"], v["cc"], v["c1"], v["c_out"])
    zero = v["gm6"] / (2 * math.pi * v["cc"])
    hand = 90 - math.degrees(math.atan(result.unity_freq / pole)) - math.degrees(math.atan(result.unity_freq / zero))
    print(f"two poles: margin {result.phase_margin:.2f} deg, {hand:.2f} deg by hand, "
          f"p2/fu = {pole / result.unity_freq:.2f}, mirror pole {v['gm3'] / (2 * math.pi * v['c_n1']) / 1e9:.1f} GHz")
    assert 1.5 < pole / result.unity_freq < 3
    assert result.phase_margin == pytest.approx(hand, abs=2)


def test_nulling_resistor_raises_margin():
    v = {**HAND, **TWO_POLE}
    resistor = nulling_resistor(v["gm6"], v["cc"], v["c_out"])
    plain = figures(follower(**TWO_POLE)).phase_margin
    nulled = figures(follower(**{**TWO_POLE, "rz": resistor})).phase_margin
    print(f"nulling: margin {plain:.2f} deg with rz = 0, {nulled:.2f} deg with rz = {resistor / 1e3:.2f} kOhm")
    assert nulled > plain + 10


def test_second_pole_formulas():
    gm6, cc, c1, cl = 70e-6, 2e-12, 0.2e-12, 5.5e-12
    full = second_pole_full(gm6, cc, c1, cl)
    hand = 70e-6 * 2e-12 / (2 * math.pi * (0.2e-12 * 2e-12 + 0.2e-12 * 5.5e-12 + 2e-12 * 5.5e-12))
    simple = second_pole_simple(gm6, cl)
    print(f"second pole: {full / 1e6:.4f} MHz full, {hand / 1e6:.4f} MHz by hand, {simple / 1e6:.4f} MHz simple")
    assert full == hand
    assert simple > full


def test_phase_starts_near_zero():
    # leak the outputs so that the first pole sits well above 1 Hz
    ss = follower(gds1=1e-6, gds2=1e-6, gds4=1e-6, gds6=1e-6, gds7=1e-6)
    gain = loop_gain(ss, [1.0])[0]
    phase = math.degrees(np.angle(gain))
    print(f"sign: T(1 Hz) = {gain.real:.2f} {gain.imag:+.4f}j, phase {phase:.4f} deg")
    assert abs(phase) < 1


# every device with all five capacitors, so that each stamp entry is exercised
SPREAD = {name: dict(cgs=(10 + number) * 1e-15, cgd=(2 + number) * 1e-15, cgb=(3 + number) * 1e-15,
                     cdb=(5 + number) * 1e-15, csb=(7 + number) * 1e-15)
          for number, name in enumerate(CONNECTIONS)}


@pytest.mark.parametrize("name", list(CONNECTIONS))
def test_reciprocal_stamp_matches_two_terminal_capacitors(name):
    # stamp every device's capacitors
    devices = hand_devices(HAND)
    for device, caps in SPREAD.items():
        devices[device] = {**devices[device], **quantities(devices[device]["gm"], devices[device]["gds"],
                                                           devices[device]["gmb"], charge_matrix(**caps))}
    node_caps = {"n1": 60e-15, "tail": 30e-15, "out1": 0.2e-12, "out": 5.5e-12}
    stamped = nmos_follower(devices, node_caps, HAND["cc"], HAND["rz"])

    # move the device's capacitors out of its stamp
    gate, drain, source = CONNECTIONS[name]
    caps = SPREAD[name]
    ends = {"cgs": (gate, source), "cgd": (gate, drain), "cgb": (gate, None), "cdb": (drain, None),
            "csb": (source, None)}
    placed_nodes, placed_branches = dict(node_caps), []
    for key, (a, b) in ends.items():
        if a == b:
            continue
        if a is None or b is None:
            node = a if b is None else b
            placed_nodes[node] = placed_nodes.get(node, 0.0) + caps[key]
        else:
            placed_branches.append((a, b, caps[key]))
    devices[name] = {**devices[name], **quantities(devices[name]["gm"], devices[name]["gds"], devices[name]["gmb"])}
    placed = nmos_follower(devices, placed_nodes, HAND["cc"], HAND["rz"], branch_caps=tuple(placed_branches))

    # compare over the whole sweep
    freqs = np.logspace(0, 9, 181)
    first, second = loop_gain(stamped, freqs), loop_gain(placed, freqs)
    worst = float(np.max(np.abs(first - second) / np.abs(first)))
    print(f"{name} ({gate}, {drain}, {source}): {len(placed_branches)} branch capacitors, "
          f"worst relative difference {worst:.2e} over 1 Hz to 1 GHz")
    np.testing.assert_allclose(second, first, rtol=1e-12, atol=0)


def test_drain_share_of_second_stage_lags_phase():
    # Compare the phase of T at 1 MHz with M6 reciprocal (cdg = cgd) and with
    # 40 fF more drain share (cdg < cgd); the extra -j*omega*40 fF*v(out1) into
    # the drain works against gm6*v(out1), so T should lag further.
    share = 40e-15
    ss = follower()
    m6 = ss.transistor("M6")
    reciprocal = charge_matrix(cgd=HAND["cgd6"])
    shared = reciprocal.copy()
    for (x, y), step in {("d", "g"): -share, ("d", "s"): share, ("s", "g"): share, ("s", "s"): -share}.items():
        shared[TERMINALS.index(x), TERMINALS.index(y)] += step
    for matrix in (reciprocal, shared):
        assert np.allclose(matrix.sum(axis=0), 0, rtol=0, atol=1e-30)
        assert np.allclose(matrix.sum(axis=1), 0, rtol=0, atol=1e-30)
    nonreciprocal = with_device(ss, Transistor(m6.name, m6.gate, m6.drain, m6.source,
                                               **quantities(m6.gm, m6.gds, m6.gmb, shared)))
    assert nonreciprocal.transistor("M6").cdg < nonreciprocal.transistor("M6").cgd

    # compare the phases
    before = math.degrees(np.angle(loop_gain(ss, [1e6])[0]))
    after = math.degrees(np.angle(loop_gain(nonreciprocal, [1e6])[0]))
    print(f"drain share: phase of T at 1 MHz {before:.4f} deg with cdg = cgd = {m6.cgd * 1e15:.1f} fF, "
          f"{after:.4f} deg with cdg = {nonreciprocal.transistor('M6').cdg * 1e15:.1f} fF ({after - before:+.4f} deg)")
    assert after < before - 0.01


def test_bad_connection_fails():
    ss = follower()
    moved = replace(ss.transistor("M2"), gate="inn")
    transistors = tuple(moved if item.name == "M2" else item for item in ss.transistors)
    with pytest.raises(LoopError, match="M2 has gate inn") as caught:
        SmallSignal(transistors, ss.node_caps, ss.cc, ss.rz)
    print(f"M2 gate on inn: {caught.value}")


def missing_device():
    devices = hand_devices(HAND)
    del devices["M5"]
    return nmos_follower(devices, {"out": 5e-12}, 2e-12, 0.0)


def extra_device():
    ss = follower()
    return SmallSignal(ss.transistors + (replace(ss.transistor("M7"), name="M8"),), ss.node_caps, ss.cc, ss.rz)


@pytest.mark.parametrize("label, build, match", [
    ("c1 below zero", lambda: follower(c1=-1e-15), "out1"),
    ("gm1 not a number", lambda: follower(gm1=math.nan), "M1 gm"),
    ("gds5 a bool", lambda: follower(gds5=True), "M5 gds"),
    ("cc zero", lambda: follower(cc=0.0), "cc"),
    ("no load", lambda: follower(c_out=0.0), "'out'"),
    ("cgd infinite", lambda: replace(follower().transistor("M6"), cgd=math.inf), "M6 cgd"),
    ("unknown node", lambda: replace(follower().transistor("M4"), drain="vdd"), "M4 drain"),
    ("unknown node cap", lambda: replace(follower(), node_caps={"out": 5e-12, "vdd": 1e-15}), "vdd"),
    ("M5 missing", missing_device, "M5"),
    ("M8 in the loop", extra_device, "M8"),
])
def test_bad_small_signal_fails(label, build, match):
    with pytest.raises(LoopError, match=match) as caught:
        build()
    print(f"{label}: {caught.value}")


def test_gain_below_one_at_start_fails():
    ss = follower(gm1=1e-12, gm2=1e-12)
    with pytest.raises(LoopError, match="not above 1") as caught:
        figures(ss)
    print(f"tiny gm1: {caught.value}")


def test_crossing_beyond_stop_fails():
    with pytest.raises(LoopError, match="stays above 1") as caught:
        figures(follower(), stop=1e3)
    print(f"stop at 1 kHz: {caught.value}")


@pytest.mark.parametrize("call", [lambda: second_pole_full(70e-6, 0.0, 0.2e-12, 5.5e-12),
                                  lambda: second_pole_simple(70e-6, math.inf)])
def test_bad_pole_inputs_fail(call):
    with pytest.raises(LoopError) as caught:
        call()
    print(f"pole input: {caught.value}")
