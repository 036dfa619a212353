"""Threshold-shift method bench: arithmetic, failures and the extracted run."""

import json
import os
import shutil
import subprocess

import numpy as np
import pytest

from tiara import build, ngspice
from tiara.benches import vth_shift
from tiara.ngspice import BenchError
from conftest import CASES, ROOT
from project_copy import patched_copy

TID = CASES / "tid"
FAULTS = ROOT / "tests" / "faults"
CONFIG = ROOT / "signoff" / "primitives.toml"
CORNER, TEMP = "ss_cold", -40.0

# kit delvto at ss of a 2.5 x 1 um finger, from the expressions of the kit's lvt subcircuits
NFET_SS_DELVTO = 0.019 * (0.020 * 8 / 1 + 0.980) * (0.017 * 7 / 2.5 + 0.983) * (0.0007 * 56 / 2.5 + 0.9993)
PFET_SS_DELVTO = -0.09 * (0.005 * 8 / 1 + 0.995) * (0.008 * 7 / 2.5 + 0.992) * (0.0006 * 56 / 2.5 + 0.9994)

CARD = {"lmin": 1e-6, "lmax": 1.5e-6, "wmin": 1e-6, "wmax": 3e-6, "mobmod": 0, "tempmod": 0, "tnom": 300.15,
        "toxe": 4e-9, "ua": -2e-9, "ub": 3e-18, "uc": 0, "ud": 0, "ua1": 0, "ub1": 0, "uc1": 0, "ud1": 0,
        "lua": 0, "wua": 0, "pua": 0, "lub": 0, "wub": 0, "pub": 0, "luc": 0, "wuc": 0, "puc": 0,
        "lud": 0, "wud": 0, "pud": 0}


@pytest.fixture(scope="module")
def extracted_run(tmp_path_factory):
    # lay out both cells, since the extracted run reads build/gds
    for name in ("fet_n", "fet_p"):
        print("built", *build.write_cell(name, ROOT / "build"))
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    out = tmp_path_factory.mktemp("vth_shift")
    command = ["signoff", "sim", str(CONFIG), "vth_shift", "--corner", CORNER, "--out", str(out)]
    print("running", " ".join(command))
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(result.stdout.strip())
    if result.returncode:
        pytest.fail(f"signoff sim exited {result.returncode}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    folder = out / "spec" / "vth_shift" / CORNER
    report = json.loads((folder / "vth_shift.json").read_text())
    return {"out": out, "folder": folder, "report": report}


def run_copy(extracted_run, tmp_path, patch=None, netlist=None):
    """Run the bench from a copy of the package, with a deliberate-bug patch applied."""
    copy = patched_copy(tmp_path, patch)
    folder = extracted_run["folder"]
    run_dir = tmp_path / "run"
    env = dict(os.environ, SIGNOFF_DIR=str(run_dir), SIGNOFF_HEADER=str(folder / "header.spice"),
               SIGNOFF_NETLIST=str(netlist or folder / "cells.spice"), SIGNOFF_TEMP=str(TEMP),
               SPICE_USERINIT_DIR=str(extracted_run["out"] / "spice"), PYTHONPATH=str(copy))
    result = subprocess.run(["python3", "-m", "tiara.benches.vth_shift"], cwd=copy, capture_output=True, text=True, env=env)
    print(result.stdout.strip(), result.stderr.strip())
    return result


def test_kit_delvto_is_kept_and_shifted(extracted_run):
    report = extracted_run["report"]
    kit = report["kit_delvto"]
    nfets = [device for device in kit if ".xnd." in device]
    pfets = [device for device in kit if ".xpd." in device]
    assert len(nfets) == len(pfets) == 8
    print(f"kit delvto at {CORNER}: nfet {kit[nfets[0]]:.6f} V (hand {NFET_SS_DELVTO:.6f}), "
          f"pfet {kit[pfets[0]]:.6f} V (hand {PFET_SS_DELVTO:.6f})")
    for device in nfets:
        assert kit[device] != 0
        assert kit[device] == pytest.approx(NFET_SS_DELVTO, abs=1e-6)
    for device in pfets:
        assert kit[device] != 0
        assert kit[device] == pytest.approx(PFET_SS_DELVTO, abs=1e-6)

    # each shift adds to the kit value
    for case, devices, hand in (("n_m100", nfets, NFET_SS_DELVTO - 0.1), ("n_p50", nfets, NFET_SS_DELVTO + 0.05),
                                ("p_p100", pfets, PFET_SS_DELVTO - 0.1)):
        readings = report["cases"][case]["readings"]["delvto"]
        for device in devices:
            assert readings[f"{case}:{device}"] == pytest.approx(hand, abs=1e-6)


def test_gate_sources_read_back_with_plan_sense(extracted_run):
    cases = extracted_run["report"]["cases"]
    for case, shift, sign in (("n_m100", -0.1, -1), ("n_p50", 0.05, -1), ("p_p100", 0.1, +1)):
        shifts = cases[case]["readings"]["gate_shift"]
        assert len(shifts) == 8
        for value in shifts.values():
            assert value == pytest.approx(sign * shift, abs=1e-6)


def test_mobility_correction_holds_weak_inversion(extracted_run):
    # the correction is exact at Vgsteff = 0, so 10 nA must agree closely with it and
    # sit near n UT ln(1 / mulu0) off without it
    cases = extracted_run["report"]["cases"]
    corrected = cases["p_p100"]["difference_mv"]["1e-08"]
    uncorrected = cases["p_p100_uncorrected"]["difference_mv"]["1e-08"]
    mulu0 = list(extracted_run["report"]["mulu0"]["p_p100"].values())
    print(f"pfet at 10 nA: {corrected:+.3f} mV corrected (mulu0 {mulu0[0]:.4f}), {uncorrected:+.3f} mV without")
    assert all(value == pytest.approx(mulu0[0]) for value in mulu0)
    assert 0.8 < mulu0[0] < 0.95
    assert abs(corrected) < 0.3
    assert uncorrected < -4


def test_clean_copy_runs(extracted_run, tmp_path):
    result = run_copy(extracted_run, tmp_path)
    assert result.returncode == 0
    assert "error_p = " in result.stdout


def test_dropped_instance_prefix_fails(extracted_run, tmp_path):
    result = run_copy(extracted_run, tmp_path, FAULTS / "tid_dropped_prefix.patch")
    assert result.returncode != 0
    assert "error_n = " not in result.stdout
    assert "no such device" in result.stderr or "missing vector or device" in result.stderr


def test_flipped_pfet_sign_fails(extracted_run, tmp_path):
    result = run_copy(extracted_run, tmp_path, FAULTS / "tid_pfet_sign.patch")
    assert result.returncode != 0
    assert "error_p = " not in result.stdout
    assert "gate shift reads" in result.stderr


def test_netlist_without_fet_fails(extracted_run, tmp_path):
    result = run_copy(extracted_run, tmp_path, netlist=TID / "fets_without_devices.spice")
    assert result.returncode != 0
    assert "fet_n holds no fet" in result.stderr


def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(BenchError, match="SIGNOFF_NETLIST"):
        vth_shift.environment()


# log checks
def test_clean_log_passes():
    ngspice.check_log((TID / "log_clean.log").read_text())


@pytest.mark.parametrize("name, meaning", [
    ("log_no_convergence.log", "singular matrix"),
    ("log_no_device.log", "ngspice error"),
    ("log_failed_measure.log", "failed step or measure"),
    ("log_truncated.log", "did not finish"),
])
def test_bad_log_fails(name, meaning):
    with pytest.raises(BenchError, match=meaning):
        ngspice.check_log((TID / name).read_text(), name)


def test_echoed_values():
    found = ngspice.echoed((TID / "log_clean.log").read_text(), "gate_shift")
    assert found == {"n_m100:v.xns.vtid_x0": pytest.approx(0.1)}


def test_echoed_twice_fails():
    text = "gate_shift a:v.x 0.1\ngate_shift a:v.x 0.1\n"
    with pytest.raises(BenchError, match="printed twice"):
        ngspice.echoed(text, "gate_shift")


def test_echoed_garbled_fails():
    with pytest.raises(BenchError, match="cannot read gate_shift"):
        ngspice.echoed("gate_shift a:v.x nan-ish\n", "gate_shift")


# read-back and count checks
def test_read_back_just_inside_passes():
    vth_shift.check_near("source", 0.1009, 0.1)
    vth_shift.check_near("source", -0.1009, -0.1)


@pytest.mark.parametrize("read", [0.1011, 0.0989, -0.1, None])
def test_read_back_past_one_millivolt_fails(read):
    with pytest.raises(BenchError):
        vth_shift.check_near("source", read, 0.1)


def test_counts():
    fets = [type("Fet", (), {"kind": "n"})() for _ in range(8)]
    sources = [type("Source", (), {"kind": "n", "element": f"Vtid_X{i}"})() for i in range(8)]
    vth_shift.check_counts("fet_n", fets, sources)
    with pytest.raises(BenchError, match="no gate-series source"):
        vth_shift.check_counts("fet_n", fets, [])
    with pytest.raises(BenchError, match="7 sources for 8 fets"):
        vth_shift.check_counts("fet_n", fets, sources[:7])
    sources[3].kind = "p"
    with pytest.raises(BenchError, match="wrong type"):
        vth_shift.check_counts("fet_n", fets, sources)


# sweep arithmetic
def exponential_sweep(offset=0.0):
    gate = np.arange(-0.4, 1.2 + 1e-9, 0.0005)
    return gate, 1e-12 * np.exp((gate + 0.4 - offset) / 0.05)


def test_gate_at_matches_hand_values():
    gate, current = exponential_sweep()
    targets = np.array([1e-8, 1e-6, 1e-5])
    hand = 0.05 * np.log(targets / 1e-12) - 0.4
    assert vth_shift.gate_at(gate, current, targets) == pytest.approx(hand, abs=1e-5)


def test_difference_has_the_sense_of_the_shift():
    # a device that needs 10 mV more gate for the same current reads +10 mV
    gate, reference = exponential_sweep()
    _, later = exponential_sweep(offset=0.01)
    targets = vth_shift.CURRENTS
    difference = (vth_shift.gate_at(gate, later, targets) - vth_shift.gate_at(gate, reference, targets)) * 1000
    assert difference == pytest.approx(np.full(targets.size, 10.0), abs=0.01)


def test_sweep_short_of_the_range_fails():
    gate, current = exponential_sweep()
    with pytest.raises(BenchError, match="sweep spans"):
        vth_shift.gate_at(gate[:1500], current[:1500], vth_shift.CURRENTS)
    with pytest.raises(BenchError, match="sweep spans"):
        vth_shift.gate_at(gate[1000:], current[1000:], vth_shift.CURRENTS)


def test_current_that_falls_fails():
    gate, current = exponential_sweep()
    current[1800] = current[1790]
    with pytest.raises(BenchError, match="does not rise"):
        vth_shift.gate_at(gate, current, vth_shift.CURRENTS)


@pytest.mark.parametrize("values, expected", [([1.0, -3.0, 2.0], -3.0), ([-3.0, 1.0, 2.0], -3.0),
                                              ([0.5, -0.2], 0.5), ([-0.2, 0.5], 0.5)])
def test_worst_keeps_sign_in_either_order(values, expected):
    assert vth_shift.worst(values) == expected


def test_worst_of_nothing_fails():
    with pytest.raises(BenchError):
        vth_shift.worst([])
    with pytest.raises(BenchError):
        vth_shift.worst([1.0, float("nan")])


def test_sweep_file_checks(tmp_path):
    with pytest.raises(BenchError, match="was not written"):
        vth_shift.read_sweep(tmp_path / "absent.txt", 3201)
    with pytest.raises(BenchError, match="cannot read"):
        vth_shift.read_sweep(TID / "sweep_garbled.txt", 3201)
    with pytest.raises(BenchError, match="shape"):
        vth_shift.read_sweep(TID / "sweep_short.txt", 3201)


# mobility correction
def test_correction_matches_hand_values():
    # D = 1 + (2 Vth / toxe)(ua + ub 2 Vth / toxe): D(0.4) = 0.72, D(0.5) = 0.6875
    assert vth_shift.mobility_correction(CARD, 0.4, 0.1, 27.0, 1.0, 2.5) == pytest.approx(0.6875 / 0.72, rel=1e-9)

    # ua1 = 1e-9 at T / tnom = 0.8 gives ua = -2.2e-9: D(0.4) = 0.68, D(0.5) = 0.6375
    cold = dict(CARD, ua1=1e-9)
    assert vth_shift.mobility_correction(cold, 0.4, 0.1, 0.8 * 300.15 - 273.15, 1.0, 2.5) == pytest.approx(0.6375 / 0.68)

    # lua = 1e-16 at L = 1 um gives ua = -1.9e-9: D(0.4) = 0.74, D(0.5) = 0.7125
    binned = dict(CARD, lua=1e-16)
    assert vth_shift.mobility_correction(binned, 0.4, 0.1, 27.0, 1.0, 2.5) == pytest.approx(0.7125 / 0.74)


@pytest.mark.parametrize("change, vth, message", [
    ({"mobmod": 1}, 0.4, "mobMod 0"),
    ({"tempmod": 1}, 0.4, "tempMod 0"),
    ({"lmax": 0.9e-6, "lmin": 0.5e-6}, 0.4, "bin"),
    ({}, -0.05, "no weak inversion"),
])
def test_correction_refusals(change, vth, message):
    with pytest.raises(BenchError, match=message):
        vth_shift.mobility_correction(dict(CARD, **change), vth, 0.1, 27.0, 1.0, 2.5)


def test_model_cards_must_be_complete():
    text = "      model xpd.x0:plowvt_model.26\n\n" + "".join(f"   {name}   {value}\n" for name, value in CARD.items())
    cards = vth_shift.read_model_cards(text, ["m.xpd.x0.dev"])
    assert cards["m.xpd.x0.dev"]["ua"] == pytest.approx(-2e-9)
    with pytest.raises(BenchError, match="2 devices"):
        vth_shift.read_model_cards(text, ["a", "b"])
    with pytest.raises(BenchError, match="lacks ub"):
        vth_shift.read_model_cards(text.replace("   ub   3e-18\n", ""), ["a"])


def test_garbled_temperature_fails(monkeypatch, tmp_path):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, str(TID / "two_types.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "cold")
    with pytest.raises(BenchError, match="SIGNOFF_TEMP"):
        vth_shift.environment()


def test_cell_holding_the_other_type_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(""".subckt fet_n D G S B
X0 D G S B sky130_fd_pr__nfet_01v8_lvt w=2 l=1
X1 D G S B sky130_fd_pr__pfet_01v8_lvt w=2 l=1
.ends fet_n
.subckt fet_p D G S B
X0 D G S B sky130_fd_pr__pfet_01v8_lvt w=2 l=1
.ends fet_p
""")
    with pytest.raises(BenchError, match="fet_n holds a fet that is not a nfet"):
        vth_shift.read_cells(netlist)
