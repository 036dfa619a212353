"""Sizing of the PMOS-input dual against hand values and ngspice."""

import math
import os
import re
import sys
import subprocess
import tomllib

import pytest

from conftest import ROOT
from follower import run, shifted_netlist
from tiara import kit
from tiara.sizing import corners, evaluate, sizes
from tiara.sizing.opamp import operating_point
from tiara.sizing.schematic import opamp
from tiara.sizing.tables import Tables

SIZES = ROOT / "cells" / "opamp_pmos.toml"
NETLIST = ROOT / "cells" / "opamp_pmos.spice"
CELL = "opamp_pmos"
HEADROOM_TOLERANCE = 0.015


@pytest.fixture(scope="module")
def dual(sizing_tables):
    locked = {corner.name: corner for corner in corners.locked(CELL)}
    return Tables(sizing_tables), sizes.read(SIZES), locked


def test_window_voltages_from_the_pair_rail(dual):
    tables, chosen, locked = dual
    for name in ("sf_cold", "fs_hot"):
        corner = locked[name]
        point = operating_point(tables, chosen, corner)
        vsg2 = point.devices["M2"].vgs
        vgs3 = point.vsg3
        vcm = corner.params["vcm"]

        # type out both floors from the pair device whose gate is at vcm
        vsd5 = corner.vdd - vcm - vsg2
        vsd1 = vcm + vsg2 - vgs3
        print(f"{name}: VSG2 {vsg2 * 1e3:.1f} mV, VGS3 {vgs3 * 1e3:.1f} mV; VSD5 {point.vds5 * 1e3:.1f} / "
              f"{vsd5 * 1e3:.1f} mV, VSD1 {point.vds1 * 1e3:.1f} / {vsd1 * 1e3:.1f} mV")
        assert point.vds5 == pytest.approx(vsd5, abs=1e-6)
        assert point.vds1 == pytest.approx(vsd1, abs=1e-6)


def test_gb_against_gm1_over_cc(dual):
    tables, chosen, locked = dual
    corner = locked["tt_room"]
    figures = evaluate.corner_figures(tables, chosen, corner)
    cc, _ = evaluate.passives_of(tables, chosen, corner)
    hand = figures.point.devices["M1"].gm / (2 * math.pi * cc)
    print(f"tt_room: GB {figures.gb / 1e6:.4f} MHz, gm1/(2 pi Cc) {hand / 1e6:.4f} MHz, Cc {cc * 1e12:.4f} pF")
    assert 0.8 < figures.gb / hand < 1.05


def test_copy_of_iref(dual):
    tables, chosen, locked = dual
    for name in ("tt_room", "sf_cold", "fs_hot"):
        point = operating_point(tables, chosen, locked[name])
        ratio = point.branch / point.iref
        print(f"{name}: Iref {point.iref * 1e6:.4f} uA, M9 {point.branch * 1e6:.4f} uA, ratio {ratio:.4f}")
        assert 0.95 < ratio < 1.10
        assert point.total == pytest.approx(point.iref + point.branch + point.tail + point.stage)


def test_operating_point_and_loop_against_ngspice(dual, tmp_path):
    tables, chosen, locked = dual
    corner = locked["tt_room"]
    figures = evaluate.corner_figures(tables, chosen, corner)
    point = figures.point
    nfet, pfet = kit.DEVICES["n"], kit.DEVICES["p"]
    values = run(tmp_path, corner, opamp(chosen).render(), cell=CELL,
                 devices=[("xm1", pfet, "gm"), ("xm6", nfet, "gm"), ("xm5", pfet, "id")])

    # compare each kind of predicted figure
    vgs3, vgs6 = values["v_n1"], values["v_out1"]
    vsd5 = corner.vdd - values["v_tail"]
    offset = values["v_out"] - corner.params["vcm"]
    tail = abs(values["xm5_id"])
    print(f"tt_room total {point.total * 1e6:.4f} / {values['total'] * 1e6:.4f} uA, tail {point.tail * 1e6:.4f} / "
          f"{tail * 1e6:.4f} uA, gm1 {point.devices['M1'].gm * 1e6:.3f} / {values['xm1_gm'] * 1e6:.3f} uS, "
          f"gm6 {point.devices['M6'].gm * 1e6:.3f} / {values['xm6_gm'] * 1e6:.3f} uS, "
          f"VGS3 {point.vsg3 * 1e3:.1f} / {vgs3 * 1e3:.1f} mV, VGS6 {point.vsg6 * 1e3:.1f} / {vgs6 * 1e3:.1f} mV, "
          f"VSD5 {point.vds5 * 1e3:.1f} / {vsd5 * 1e3:.1f} mV, offset {point.offset * 1e3:+.3f} / {offset * 1e3:+.3f} mV")
    print(f"tt_room gain {figures.gain:.2f} / {values['gain']:.2f} dB, GB {figures.gb / 1e6:.4f} / "
          f"{values['unity'] / 1e6:.4f} MHz, phase margin {figures.pm:.2f} / {values['phase_margin']:.2f} deg")
    assert point.total == pytest.approx(values["total"], rel=0.01)
    assert point.tail == pytest.approx(tail, rel=0.01)
    assert point.devices["M1"].gm == pytest.approx(values["xm1_gm"], rel=0.03)
    assert point.devices["M6"].gm == pytest.approx(values["xm6_gm"], rel=0.03)
    assert abs(point.vsg3 - vgs3) < 0.005 and abs(point.vsg6 - vgs6) < 0.005
    assert abs(point.vds5 - vsd5) < 0.005
    assert abs(point.offset - offset) < 0.1e-3
    assert abs(figures.gain - values["gain"]) < 1.5
    assert figures.gb == pytest.approx(values["unity"], rel=0.08)
    assert abs(figures.pm - values["phase_margin"]) < 3


@pytest.mark.parametrize("name, dvn, dvp, figure", [("sf_cold", -0.1, 0.1, "vds5"), ("fs_hot", 0.05, 0.0, "vds1")])
def test_headroom_against_ngspice(dual, tmp_path, name, dvn, dvp, figure):
    tables, chosen, locked = dual
    corner = locked[name]
    predicted = getattr(operating_point(tables, chosen, corner, dvn, dvp), figure)

    # simulate the schematic with every gate behind its grid shift
    text = shifted_netlist(opamp(chosen).render(), CELL, dvn, dvp)
    values = run(tmp_path, corner, text, cell=CELL)
    simulated = corner.vdd - values["v_tail"] if figure == "vds5" else values["v_tail"] - values["v_n1"]
    print(f"{name} at dVn {dvn * 1e3:+.0f} mV, dVp {dvp * 1e3:+.0f} mV: {figure.upper()} predicted "
          f"{predicted * 1e3:.1f} mV, ngspice {simulated * 1e3:.1f} mV")
    assert abs(predicted - simulated) < HEADROOM_TOLERANCE


def command(*arguments, timeout=1800):
    line = [sys.executable, "-m", "tiara.sizing", CELL, *arguments]
    print("running", " ".join(line), flush=True)
    return subprocess.run(line, cwd=ROOT, capture_output=True, text=True, timeout=timeout,
                          env=dict(os.environ, OMP_NUM_THREADS="1"))


def test_command_chooses_the_committed_sizes(sizing_tables, dual_parts_folder, tmp_path):
    written = tmp_path / "opamp_pmos.toml"
    cores = str(len(os.sched_getaffinity(0)))
    result = command("--tables", str(sizing_tables), "--parts", str(dual_parts_folder), "--jobs", cores,
                     "--write", str(written))
    print(result.stdout)

    # read both floors at every corner
    table = result.stdout.split("Predicted figures")[1].split("Placement")[0]
    assert "VSD1 mV (dVn, dVp)" in table and "VSD5 mV (dVn, dVp)" in table and "floor mV" in table
    rows = re.findall(r"^\s+(\w+_(?:cold|room|hot))\s+\d+\.\d+\s.*\s(\d+) \([+-]\d+, [+-]\d+\)\s+(\d+) \([+-]\d+, "
                      r"[+-]\d+\)\s+(\d+)\s", table, re.M)
    print(rows)
    assert len(rows) == 15

    # read the crossing left out of T_min and the refusal
    assert re.search(r"left out of T_min.*sf_cold_1v08_high", result.stdout)
    report = result.stdout.split("Refusal checks")[-1]
    assert result.returncode == 1, result.stderr[-2000:]
    assert "no size passes every check" in report and "VSD5" in report
    assert "The parts were drawn at other sizes" not in result.stdout

    # compare the chosen sizes with the committed ones
    assert tomllib.loads(written.read_text()) == tomllib.loads(SIZES.read_text())


def test_schematic_is_the_writer_output():
    written = opamp(sizes.read(SIZES)).render()
    print(f"{NETLIST.name}: {len(written.splitlines())} lines written from {SIZES.name}")
    assert NETLIST.read_text() == written
    assert not re.search(r"\bm\s*=", written, re.I)
