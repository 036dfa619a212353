"""Tail window and predicted against simulated figures."""

import csv
import os
import shutil
import subprocess
import sys
import tomllib

import pytest

from conftest import ROOT
from tiara.results import ResultError, read_corner_values
from tiara.sizing import compare, corners, evaluate, sizes
from tiara.sizing.opamp import DesignError, operating_point
from tiara.sizing.tables import Tables

CONFIG = ROOT / "signoff" / "opamp_nmos.toml"
SIZES = ROOT / "cells" / "opamp_nmos.toml"
HEADER = ["row", "where", "value", "unit", "netlist"]
FIGURES = {"total": 7e-6, "tail": 1.3e-6, "gb": 1.4e6, "pm": 70.0, "gain": 70.0}


def command(*arguments):
    line = [sys.executable, "-m", "tiara.sizing", "opamp_nmos", *arguments]
    print("running", " ".join(line), flush=True)
    return subprocess.run(line, cwd=ROOT, capture_output=True, text=True, timeout=600,
                          env=dict(os.environ, OMP_NUM_THREADS="1"))


def write_values(path, rows):
    with open(path, "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(HEADER)
        writer.writerows(rows)
    return path


def values_rows(corner_names, gb_mhz=1.4):
    rows = []
    for name in corner_names:
        rows += [("supply_current", name, 7.0, "uA", "schematic"), ("tail_current", name, 1.3, "uA", "schematic"),
                 ("unity_gain_freq", name, gb_mhz, "MHz", "schematic"), ("phase_margin", name, 70, "deg", "schematic"),
                 ("dc_gain", name, 70, "dB", "schematic")]
    return rows


@pytest.fixture(scope="module")
def simulated_values(tmp_path_factory):
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    out = tmp_path_factory.mktemp("ac_sim")
    line = ["signoff", "sim", str(CONFIG), "ac", "bias", "--schematic", "-j", str(len(os.sched_getaffinity(0))),
            "--out", str(out)]
    print("running", " ".join(line), flush=True)
    result = subprocess.run(line, cwd=ROOT, capture_output=True, text=True, timeout=900,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    print(result.stdout.strip().splitlines()[-1])
    if result.returncode:
        pytest.fail(f"signoff sim exited {result.returncode}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return out / "spec" / "values.csv"


# tail window

def test_tail_window_widens_the_spread():
    low, high = evaluate.tail_window({"a": 1.2e-6, "b": 1.45e-6})
    print(f"window {low * 1e6:.2f} to {high * 1e6:.2f} uA")
    assert low == pytest.approx(1.02e-6) and high == pytest.approx(1.67e-6)


def test_tail_window_ignores_corner_order():
    forward = evaluate.tail_window({"a": 1.2e-6, "b": 1.45e-6, "c": 1.3e-6})
    backward = evaluate.tail_window({"c": 1.3e-6, "b": 1.45e-6, "a": 1.2e-6})
    assert forward == backward


def test_tail_window_refuses_a_spread_that_hides_a_doubled_tail():
    # 2 x 1.0 = 2.0 uA against a top of 1.74 x 1.15 = 2.001 uA stays inside
    with pytest.raises(DesignError, match="doubled tail at a"):
        evaluate.tail_window({"a": 1.0e-6, "b": 1.74e-6})
    # 1.73 x 1.15 = 1.9895, rounded up to 1.99 uA, leaves 2.0 uA just outside
    low, high = evaluate.tail_window({"a": 1.0e-6, "b": 1.73e-6})
    print(f"window {low * 1e6:.2f} to {high * 1e6:.2f} uA catches 2.00 uA")
    assert high == pytest.approx(1.99e-6)


@pytest.mark.parametrize("tails", [{}, {"a": 0.0}, {"a": -1e-6}, {"a": float("nan")}])
def test_tail_window_refuses_bad_currents(tails):
    with pytest.raises(DesignError):
        evaluate.tail_window(tails)


def test_config_window_is_the_sizing_window(sizing_tables):
    tables = Tables(sizing_tables)
    committed = sizes.read(SIZES)
    tails = {corner.name: operating_point(tables, committed, corner).tail for corner in corners.locked("opamp_nmos")}
    low, high = evaluate.tail_window(tails)
    rows = [row for row in tomllib.loads(CONFIG.read_text())["spec"] if row["name"] == "tail_current"]
    print(f"sizing window {low * 1e6:.2f} to {high * 1e6:.2f} uA, configuration {rows}")
    assert len(rows) == 1
    assert rows[0]["min"] == pytest.approx(low * 1e6) and rows[0]["max"] == pytest.approx(high * 1e6)


# values reader

def test_reader_maps_each_corner(tmp_path):
    path = write_values(tmp_path / "values.csv", values_rows(["tt_room", "fs_hot"]))
    assert read_corner_values(path, "unity_gain_freq") == {"tt_room": 1.4, "fs_hot": 1.4}


def test_reader_refuses_a_corner_given_twice(tmp_path):
    path = write_values(tmp_path / "values.csv", values_rows(["tt_room", "tt_room"]))
    with pytest.raises(ResultError, match="second value at tt_room"):
        read_corner_values(path, "dc_gain")


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("row,where,value\n", "header"),
    ("row,where,value,unit,netlist\ndc_gain,tt_room,high,dB,schematic\n", "not a number"),
    ("row,where,value,unit,netlist\ndc_gain,tt_room,70,dB\n", "fields"),
    ("row,where,value,unit,netlist\nphase_margin,tt_room,70,deg,schematic\n", "no values of row dc_gain"),
])
def test_reader_refuses_a_garbled_file(tmp_path, text, message):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(ResultError, match=message):
        read_corner_values(path, "dc_gain")


def test_reader_refuses_a_missing_file(tmp_path):
    with pytest.raises(ResultError, match="file missing"):
        read_corner_values(tmp_path / "values.csv", "dc_gain")


# GB factor

@pytest.mark.parametrize("ratio, within", [(1.0999, True), (1.1001, False), (1 / 1.0999, True), (1 / 1.1001, False)])
def test_gb_factor_edges(ratio, within):
    item = compare.Comparison("tt_room", dict(FIGURES, gb=1.4e6 * ratio), dict(FIGURES))
    print(f"predicted over simulated {item.gb_ratio:.4f}: {'within' if item.gb_within else 'outside'}")
    assert item.gb_within is within
    assert compare.gb_misses([item]) == ([] if within else [item])


def test_simulated_figures_need_every_corner(tmp_path):
    path = write_values(tmp_path / "values.csv", values_rows(["tt_room"]))
    with pytest.raises(compare.CompareError, match="no value at fs_hot"):
        compare.simulated_figures(path, ["tt_room", "fs_hot"])


def test_simulated_figures_refuse_a_zero_current(tmp_path):
    rows = [row if row[0] != "supply_current" else (row[0], row[1], 0, "uA", "schematic")
            for row in values_rows(["tt_room"])]
    with pytest.raises(compare.CompareError, match="supply_current reads 0"):
        compare.simulated_figures(write_values(tmp_path / "values.csv", rows), ["tt_room"])


def test_simulated_figures_are_in_si_units(tmp_path):
    found = compare.simulated_figures(write_values(tmp_path / "values.csv", values_rows(["tt_room"])), ["tt_room"])
    assert found["tt_room"] == pytest.approx({"total": 7e-6, "tail": 1.3e-6, "gb": 1.4e6, "pm": 70, "gain": 70})


# command on a signoff sim run

def test_simulated_column_agrees_with_the_prediction(sizing_tables, simulated_values):
    result = command("--tables", str(sizing_tables), "--simulated", str(simulated_values))
    print(result.stdout)
    assert result.returncode == 0, result.stderr[-2000:]
    table = result.stdout.split("Predicted against simulated")[1].split("tail_current row")[0]
    rows = [line.split() for line in table.splitlines() if line.strip().endswith(tuple("0123456789"))]
    assert [row[0] for row in rows] == [corner.name for corner in corners.locked("opamp_nmos")]
    for row in rows:
        ratio = float(row[7])
        assert 1 / compare.GB_FACTOR <= ratio <= compare.GB_FACTOR
        assert float(row[1]) == pytest.approx(float(row[2]), rel=0.02)
        assert float(row[3]) == pytest.approx(float(row[4]), rel=0.02)


def test_simulated_column_catches_a_halved_gb(sizing_tables, simulated_values, tmp_path):
    # halve the simulated unity-gain frequency at one corner
    rows = list(csv.reader(simulated_values.read_text().splitlines()))
    halved = [fields[:2] + [str(float(fields[2]) / 2)] + fields[3:]
              if fields[:2] == ["unity_gain_freq", "sf_hot"] else fields for fields in rows[1:]]
    path = write_values(tmp_path / "values.csv", halved)
    result = command("--tables", str(sizing_tables), "--simulated", str(path))
    print(result.stdout.strip().splitlines()[-1])
    assert result.returncode == 1
    assert "GB outside the factor at sf_hot" in result.stdout


def test_simulated_column_refuses_a_missing_file(sizing_tables, tmp_path):
    result = command("--tables", str(sizing_tables), "--simulated", str(tmp_path / "values.csv"))
    print(result.stderr.strip())
    assert result.returncode == 2
    assert "file missing" in result.stderr


def test_simulated_column_refuses_write():
    result = command("--simulated", "--write", "sizes.toml")
    assert result.returncode == 2
    print(result.stderr.strip())
    assert "not allowed with argument --simulated" in result.stderr
