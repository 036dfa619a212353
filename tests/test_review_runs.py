"""Bias branch run of the design review, against a hand calculation."""

import os
import subprocess

import pytest

from conftest import ROOT

SCRIPT = ROOT / "benches" / "review" / "iref_supply.sh"
SHEET_OHMS = 325
RREF_LENGTH_UM = 1708
RREF_WIDTH_UM = 0.35


def run(corners):
    return subprocess.run(["sh", str(SCRIPT)], capture_output=True, text=True, timeout=300,
                          env=dict(os.environ, CORNERS=corners))


def test_iref_matches_hand_calculation():
    result = run("tt")
    assert result.returncode == 0, result.stderr[-2000:]
    rows = [line.split() for line in result.stdout.splitlines()[1:]]
    assert len(rows) == 9
    point = next(row for row in rows if row[2] == "27" and row[3] == "1.2")
    iref, vgs8 = float(point[4]), float(point[6])

    # Iref = (VDD - VGS8) / Rref with Rref from the sheet resistance alone
    rref = SHEET_OHMS * RREF_LENGTH_UM / RREF_WIDTH_UM
    hand = (1.2 - vgs8) / rref * 1e6
    print(f"tt_room, 1.2 V: Iref {iref:.4f} uA simulated, {hand:.4f} uA by hand")
    assert iref == pytest.approx(hand, rel=0.10)
    assert float(point[5]) == pytest.approx(14 * iref, rel=1e-3)


def test_unknown_section_fails():
    result = run("nosuch")
    print(result.stderr[-300:])
    assert result.returncode != 0
