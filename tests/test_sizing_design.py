"""Sizing predictions against hand values and ngspice runs of the schematic."""

import math
import os
from concurrent.futures import ThreadPoolExecutor

import pytest

from conftest import ROOT
from follower import run, shifted_netlist
from tiara import kit
from tiara.sizing import corners, evaluate, loop, sizes
from tiara.sizing.opamp import operating_point
from tiara.sizing.schematic import opamp_nmos
from tiara.sizing.sizes import PAIR
from tiara.sizing.tables import Tables

SIZES = ROOT / "cells" / "opamp_nmos.toml"
HEADROOM_TOLERANCE = 0.015


@pytest.fixture(scope="module")
def design(sizing_tables):
    locked = {corner.name: corner for corner in corners.locked()}
    return Tables(sizing_tables), sizes.read(SIZES), locked


def subthreshold_slope(table, geometry, vds, vsb, thermal):
    """n from the gate voltage that one decade of current takes, deep in weak inversion."""
    low = table.solve(geometry, 1e-11, vds, vsb)["vgs"]
    high = table.solve(geometry, 1e-10, vds, vsb)["vgs"]
    return (high - low) / (thermal * math.log(10))


def test_gm1_against_weak_inversion_limit(design):
    tables, chosen, locked = design
    corner = locked["tt_room"]
    point = operating_point(tables, chosen, corner)
    m1 = point.devices["M1"]

    # hand value Id / (n UT) from the slope of the current alone
    n = subthreshold_slope(tables.fets("tt", 27), PAIR, point.vds1, point.vtail, corner.thermal_voltage)
    hand = m1.id / (n * corner.thermal_voltage)
    ratio = m1.gm / hand
    print(f"tt_room: gm1 {m1.gm * 1e6:.3f} uS, Id/(n UT) {hand * 1e6:.3f} uS with n = {n:.3f}, ratio {ratio:.3f}")
    assert 1.1 < n < 1.6
    assert 0.75 < ratio <= 1.0


def test_gb_against_gm1_over_cc(design):
    tables, chosen, locked = design
    corner = locked["tt_room"]
    figures = evaluate.corner_figures(tables, chosen, corner)
    cc, _ = evaluate.passives_of(tables, chosen, corner)
    hand = figures.point.devices["M1"].gm / (2 * math.pi * cc)
    print(f"tt_room: GB {figures.gb / 1e6:.4f} MHz, gm1/(2 pi Cc) {hand / 1e6:.4f} MHz, Cc {cc * 1e12:.4f} pF")
    assert 0.8 < figures.gb / hand < 1.05


def test_second_pole_against_hand_expression(design):
    tables, chosen, locked = design
    corner = locked["tt_room"]
    figures = evaluate.corner_figures(tables, chosen, corner)
    d = figures.point.devices
    cc, _ = evaluate.passives_of(tables, chosen, corner)

    # type out C1 and CL' from the device capacitances
    c1 = d["M6"].cgg + d["M2"].cdd + d["M2"].capbd + d["M4"].cdd + d["M4"].capbd
    cl = corner.params["cload"] + d["M6"].cdd + d["M6"].capbd + d["M7"].cdd + d["M7"].capbd + d["M1"].cgg
    gm6 = d["M6"].gm
    hand = gm6 * cc / (2 * math.pi * (c1 * cc + c1 * cl + cc * cl))
    simple = loop.second_pole_simple(gm6, cl)
    print(f"tt_room: p2 {figures.p2 / 1e6:.4f} MHz, by hand {hand / 1e6:.4f} MHz, gm6/(2 pi CL) {simple / 1e6:.4f} MHz, "
          f"C1 {c1 * 1e15:.1f} fF, CL' {cl * 1e12:.3f} pF")
    assert figures.p2 == pytest.approx(hand, rel=1e-12)
    assert simple > figures.p2


@pytest.mark.parametrize("name, dvn, dvp, figure", [("fs_cold", 0.05, 0.0, "vds5"), ("sf_cold", -0.1, 0.1, "vds1")])
def test_headroom_against_ngspice(design, tmp_path, name, dvn, dvp, figure):
    tables, chosen, locked = design
    corner = locked[name]
    predicted = getattr(operating_point(tables, chosen, corner, dvn, dvp), figure)

    # simulate the schematic with every gate behind its grid shift
    text = shifted_netlist(opamp_nmos(chosen).render(), "opamp_nmos", dvn, dvp)
    values = run(tmp_path, corner, text)
    simulated = values["v_tail"] if figure == "vds5" else values["v_n1"] - values["v_tail"]
    print(f"{name} at dVn {dvn * 1e3:+.0f} mV, dVp {dvp * 1e3:+.0f} mV: {figure.upper()} predicted "
          f"{predicted * 1e3:.1f} mV, ngspice {simulated * 1e3:.1f} mV")
    assert abs(predicted - simulated) < HEADROOM_TOLERANCE


def test_operating_point_and_loop_against_ngspice(design, tmp_path):
    tables, chosen, locked = design
    corner = locked["tt_room"]
    figures = evaluate.corner_figures(tables, chosen, corner)
    point = figures.point
    nfet, pfet = kit.DEVICES["n"], kit.DEVICES["p"]
    values = run(tmp_path, corner, opamp_nmos(chosen).render(),
                 devices=[("xm1", nfet, "gm"), ("xm6", pfet, "gm"), ("xm5", nfet, "id")])

    # compare each kind of predicted figure
    vsg3 = corner.vdd - values["v_n1"]
    vsg6 = corner.vdd - values["v_out1"]
    offset = values["v_out"] - corner.params["vcm"]
    print(f"tt_room total {point.total * 1e6:.4f} / {values['total'] * 1e6:.4f} uA, "
          f"tail {point.tail * 1e6:.4f} / {values['xm5_id'] * 1e6:.4f} uA, "
          f"gm1 {point.devices['M1'].gm * 1e6:.3f} / {values['xm1_gm'] * 1e6:.3f} uS, "
          f"gm6 {point.devices['M6'].gm * 1e6:.3f} / {values['xm6_gm'] * 1e6:.3f} uS, "
          f"VSG3 {point.vsg3 * 1e3:.1f} / {vsg3 * 1e3:.1f} mV, VSG6 {point.vsg6 * 1e3:.1f} / {vsg6 * 1e3:.1f} mV, "
          f"offset {point.offset * 1e3:+.3f} / {offset * 1e3:+.3f} mV")
    print(f"tt_room gain {figures.gain:.2f} / {values['gain']:.2f} dB, GB {figures.gb / 1e6:.4f} / "
          f"{values['unity'] / 1e6:.4f} MHz, phase margin {figures.pm:.2f} / {values['phase_margin']:.2f} deg")
    assert point.total == pytest.approx(values["total"], rel=0.01)
    assert point.tail == pytest.approx(values["xm5_id"], rel=0.01)
    assert point.devices["M1"].gm == pytest.approx(values["xm1_gm"], rel=0.03)
    assert point.devices["M6"].gm == pytest.approx(values["xm6_gm"], rel=0.03)
    assert abs(point.vsg3 - vsg3) < 0.005 and abs(point.vsg6 - vsg6) < 0.005
    assert abs(point.offset - offset) < 0.05e-3
    assert abs(figures.gain - values["gain"]) < 1.5
    assert figures.gb == pytest.approx(values["unity"], rel=0.08)
    assert abs(figures.pm - values["phase_margin"]) < 3


def test_loop_figures_against_ngspice_at_every_corner(design, tmp_path):
    tables, chosen, locked = design
    text = opamp_nmos(chosen).render()

    # simulate the fifteen corners, one ngspice a thread
    with ThreadPoolExecutor(max_workers=len(os.sched_getaffinity(0))) as pool:
        runs = {name: pool.submit(run, tmp_path / name, corner, text) for name, corner in locked.items()}
        simulated = {name: future.result() for name, future in runs.items()}

    # compare each corner's predicted figures
    worst = {"total": 0.0, "gain": 0.0, "gb": 0.0, "pm": 0.0}
    for name, corner in locked.items():
        figures = evaluate.corner_figures(tables, chosen, corner)
        values = simulated[name]
        errors = {"total": figures.point.total / values["total"] - 1, "gain": figures.gain - values["gain"],
                  "gb": figures.gb / values["unity"] - 1, "pm": figures.pm - values["phase_margin"]}
        print(f"{name}: total {errors['total']:+.2%}, gain {errors['gain']:+.2f} dB, GB {errors['gb']:+.2%}, "
              f"phase margin {errors['pm']:+.2f} deg")
        worst = {key: max(worst[key], abs(value), key=abs) for key, value in errors.items()}
    print(f"largest differences: total {worst['total']:.2%}, gain {worst['gain']:.2f} dB, GB {worst['gb']:.2%}, "
          f"phase margin {worst['pm']:.2f} deg")
    assert worst["total"] < 0.02 and worst["gain"] < 2 and worst["gb"] < 0.10 and worst["pm"] < 3
