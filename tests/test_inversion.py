"""Inversion level of fet_n and fet_p at 10 uA, from ngspice."""

import os
import re
import shutil
import subprocess

import pytest

from conftest import ROOT

DECK = """gm over id of {cell} at 10 uA
.lib {library} tt
.include {netlist}
X1 drain gate source bulk {cell}
Vd drain 0 {vd}
Vs source 0 {vs}
Vb bulk 0 {vs}
Vg gate 0 0
.control
* sweep gate
dc Vg {start} {stop} {step}
let current = abs(i(Vd))
let ratio = abs(deriv(current)) / current
* read ratio at 10 uA
meas dc gate_10u when current=10u
meas dc gm_id_10u find ratio when current=10u
.endc
.end
"""

BIAS = {
    "fet_n": dict(vd=0.6, vs=0, start=0.2, stop=0.9, step=0.005),
    "fet_p": dict(vd=0.6, vs=1.2, start=1.0, stop=0.3, step=-0.005),
}


def simulate(cell, folder):
    library = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "combined", "sky130.lib.spice")
    deck = folder / f"{cell}.sp"
    deck.write_text(DECK.format(cell=cell, library=library, netlist=ROOT / "cells" / f"{cell}.spice", **BIAS[cell]))
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=120,
                         env=dict(os.environ, OMP_NUM_THREADS="1"))
    log = run.stdout + run.stderr
    match = re.search(r"^gm_id_10u\s*=\s*([-+0-9.eE]+)", log, re.M)
    if run.returncode or not match or re.search(r"^error|failed", log, re.M | re.I):
        pytest.fail(f"ngspice run of {cell} failed:\n{log[-2000:]}")
    return float(match.group(1))


@pytest.mark.parametrize("cell, floor", [("fet_n", 15), ("fet_p", 10)])
def test_ten_microamps_stay_out_of_strong_inversion(cell, floor, tmp_path):
    # gm/Id falls below about 10 /V in strong inversion
    ratio = simulate(cell, tmp_path)
    print(f"{cell}: gm/Id at 10 uA = {ratio:.2f} /V")
    assert ratio > floor
