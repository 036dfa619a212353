"""Sizing of the PMOS-input dual against hand values and ngspice."""

import os
import re
import shutil
import subprocess
import sys
import tomllib

import pytest

from conftest import ROOT
import test_sizing_design as nmos_checks
from follower import run, shifted_netlist
from tiara import kit
from tiara.sizing import budget, corners, evaluate, sizes
from tiara.sizing import opamp as opamp_module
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
    nmos_checks.test_gb_against_gm1_over_cc(dual)


def test_copy_of_iref(dual):
    tables, chosen, locked = dual
    for name in ("tt_room", "sf_cold", "fs_hot"):
        point = operating_point(tables, chosen, locked[name])
        ratio = point.branch / point.iref
        print(f"{name}: Iref {point.iref * 1e6:.4f} uA, M9 {point.branch * 1e6:.4f} uA, ratio {ratio:.4f}")
        assert 0.95 < ratio < 1.10
        assert point.total == pytest.approx(point.iref + point.branch + point.tail + point.stage)


# figure, unit scale, and the largest difference: relative where the flag is set, else absolute
AGREEMENT = {
    "total": (1e6, 0.01, True), "tail": (1e6, 0.01, True), "gm1": (1e6, 0.03, True), "gm6": (1e6, 0.03, True),
    "VGS3": (1e3, 0.005, False), "VGS6": (1e3, 0.005, False), "VSD5": (1e3, 0.005, False),
    "offset": (1e3, 0.1e-3, False), "gain": (1, 1.5, False), "GB": (1e-6, 0.08, True), "PM": (1, 3, False),
}


def test_operating_point_and_loop_against_ngspice(dual, tmp_path):
    tables, chosen, locked = dual
    corner = locked["tt_room"]
    figures = evaluate.corner_figures(tables, chosen, corner)
    point = figures.point
    values = run(tmp_path, corner, opamp(chosen).render(), cell=CELL,
                 devices=[("xm1", kit.DEVICES["p"], "gm"), ("xm6", kit.DEVICES["n"], "gm"),
                          ("xm5", kit.DEVICES["p"], "id")])

    # pair each predicted figure with its simulated one, voltages from the pair's rail
    pairs = {
        "total": (point.total, values["total"]), "tail": (point.tail, abs(values["xm5_id"])),
        "gm1": (point.devices["M1"].gm, values["xm1_gm"]), "gm6": (point.devices["M6"].gm, values["xm6_gm"]),
        "VGS3": (point.vsg3, values["v_n1"]), "VGS6": (point.vsg6, values["v_out1"]),
        "VSD5": (point.vds5, corner.vdd - values["v_tail"]),
        "offset": (point.offset, values["v_out"] - corner.params["vcm"]),
        "gain": (figures.gain, values["gain"]), "GB": (figures.gb, values["unity"]),
        "PM": (figures.pm, values["phase_margin"]),
    }
    for name, (predicted, simulated) in pairs.items():
        scale, limit, relative = AGREEMENT[name]
        difference = predicted / simulated - 1 if relative else predicted - simulated
        print(f"tt_room {name}: predicted {predicted * scale:.4g}, ngspice {simulated * scale:.4g}")
        assert abs(difference) < limit, name


def test_second_pole_against_hand_expression(dual):
    nmos_checks.test_second_pole_against_hand_expression(dual)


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


def test_command_chooses_the_committed_sizes(sizing_tables, dual_parts_folder, tmp_path):
    written = tmp_path / "opamp_pmos.toml"
    options = {"--tables": sizing_tables, "--parts": dual_parts_folder, "--jobs": len(os.sched_getaffinity(0)),
               "--write": written}
    line = [sys.executable, "-m", "tiara.sizing", CELL] + [str(word) for pair in options.items() for word in pair]
    print("running", " ".join(line), flush=True)
    result = subprocess.run(line, cwd=ROOT, capture_output=True, text=True, timeout=1800,
                            env={**os.environ, "OMP_NUM_THREADS": "1"})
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


def test_share_by_iteration_and_by_bracket(dual):
    tables, chosen, locked = dual
    corner = locked["tt_room"]
    point = operating_point(tables, chosen, corner)
    table = tables.fets(corner.process, corner.temp)
    load, sink, tail_fingers = chosen.load, chosen.sink, 2 * chosen.tail_units
    vcm = chosen.roles.vcm(corner)

    # solve the first stage both ways on the same bias
    def tail_voltage(share):
        def error(vtail):
            m2 = table.current(chosen.pair, vcm - vtail, vds=corner.vdd - point.vsg6 - vtail, vsb=vtail)
            return m2 * chosen.pair_fingers - share * table.current(sink, point.vbias, vds=vtail) * tail_fingers
        return opamp_module.root(error, opamp_module.LOWEST_VDS, vcm - 0.01, "tail voltage")

    found = [method(table, sink, load, point.vbias, point.vsg6, tail_fingers, 0.0, tail_voltage)
             for method in (opamp_module.iterate_share, opamp_module.bracket_share)]
    print(f"tt_room: share {found[0][0]:.6f} / {found[1][0]:.6f}, tail {found[0][1] * 1e6:.5f} / "
          f"{found[1][1] * 1e6:.5f} uA, tail voltage {found[0][2] * 1e3:.3f} / {found[1][2] * 1e3:.3f} mV")
    assert found[0][0] == pytest.approx(found[1][0], abs=1e-5)
    assert found[0][1] == pytest.approx(point.tail, rel=1e-6) and found[1][1] == pytest.approx(point.tail, rel=1e-4)


def test_budget_carries_the_gate_line_of_the_sources(dual_parts_folder, parts_folder):
    dual_budget, nmos_budget = budget.load(dual_parts_folder), budget.load(parts_folder)
    rows = {name: total for name, _, _, total in dual_budget.rows()}
    print(f"dual PBIAS {rows['PBIAS'] * 1e15:.1f} fF; NMOS nets {[name for name, *_ in nmos_budget.rows()][:8]}")
    assert "PBIAS" in rows and rows["PBIAS"] > budget.DUAL_ROUTING["PBIAS"]
    assert "PBIAS" not in {name for name, *_ in nmos_budget.rows()}


def test_budget_refuses_a_dual_table_without_its_gate_line(dual_parts_folder, tmp_path):
    copy = tmp_path / "parts"
    shutil.copytree(dual_parts_folder, copy)
    table = copy / "capacitance.csv"
    table.write_text("\n".join(line for line in table.read_text().splitlines() if "PBIAS" not in line) + "\n")
    with pytest.raises(budget.BudgetError, match="no capacitance on PBIAS"):
        budget.load(copy)
    print("a dual table without PBIAS is refused")
