"""Sizing command and the op-amp schematic writer."""

import os
import re
import shutil
import subprocess
import sys
import tomllib

from types import SimpleNamespace

import pytest

from conftest import ROOT
from tiara import kit
from tiara.layout.mirror import mirror
from tiara.layout.pair import pair
from tiara.sizing import corners, evaluate, schematic, sizes
from tiara.sizing.__main__ import CROSSING_HEADER, crossing_rows, drawn_elsewhere, print_table
from tiara.sizing.sizes import PAIR, SINK, STAGE, SizesError

SIZES = ROOT / "cells" / "opamp_nmos.toml"
NETLIST = ROOT / "cells" / "opamp_nmos.spice"


def command(*arguments, timeout=1800):
    line = [sys.executable, "-m", "tiara.sizing", "opamp_nmos", *arguments]
    print("running", " ".join(line), flush=True)
    return subprocess.run(line, cwd=ROOT, capture_output=True, text=True, timeout=timeout,
                          env=dict(os.environ, OMP_NUM_THREADS="1"))


def test_command_chooses_the_committed_sizes(sizing_tables, parts_folder, tmp_path):
    written = tmp_path / "opamp_nmos.toml"
    cores = str(len(os.sched_getaffinity(0)))
    result = command("--tables", str(sizing_tables), "--parts", str(parts_folder), "--jobs", cores,
                     "--write", str(written))
    print(result.stdout)

    # read the budget table
    budget = result.stdout.split("Parasitic budget")[1].split("scanning")[0]
    rows = re.findall(r"^\s+(.+?)\s+(\d+\.\d)\s+(\d+\.\d)\s+(\d+\.\d)$", budget, re.M)
    print(rows)
    assert [row[0] for row in rows] == ["OUT1", "N1", "INP", "INN", "CZ", "TAIL", "BIAS", "OUT", "CZ to OUT",
                                        "OUT to OUT1", "CZ to OUT in the MiM array"]
    assert all(abs(float(primitives) + float(routing) - float(total)) < 0.11 for _, primitives, routing, total in rows)
    assert [row[2] for row in rows[:8]] == ["15.0", "15.0", "10.0", "10.0", "10.0", "15.0", "20.0", "50.0"]

    # read the corner table
    rows = re.findall(r"^\s+(\w+_(?:cold|room|hot))\s+\d+\.\d+\s", result.stdout.split("Predicted figures")[1].split(
        "Placement")[0], re.M)
    assert len(rows) == 15
    assert "Total with the tail ratio doubled" in result.stdout

    # read the placement and the crossing table
    assert result.returncode == 0, result.stderr[-2000:]
    assert "T_min" in result.stdout and "T_max" in result.stdout
    crossings = result.stdout.split("Crossings at the design point")[1].split("Total with")[0].strip().splitlines()
    assert crossings[0].split() == "crossing ratio total uA GB MHz PM deg gain dB state".split()
    assert len(crossings) == 41
    assert all(re.match(r"\s*\w+\s+\d+\.\d{3}\s+\d+\.\d{3}\s+\d+\.\d{3}\s+\d+\.\d\s+\d+\.\d{2}\s+\S", row)
               for row in crossings[1:]), crossings
    report = result.stdout.split("Refusal checks")[-1]
    assert "every check passes" in report and "design margin missed" not in report
    assert "The parts were drawn at other sizes" not in result.stdout

    # compare the chosen sizes with the committed ones
    assert tomllib.loads(written.read_text()) == tomllib.loads(SIZES.read_text())


def test_command_fails_when_no_size_passes(sizing_tables, parts_folder):
    cores = str(len(os.sched_getaffinity(0)))
    result = command("--tables", str(sizing_tables), "--parts", str(parts_folder), "--jobs", cores, "--gb", "5")
    report = result.stdout.split("Refusal checks")[-1]
    print(report.strip())
    assert result.returncode == 1
    assert "no size passes every check" in report and "design margin missed: GB" in report
    assert "Sizes" in result.stdout and "no total from 5 to 8 uA passes" in result.stdout


@pytest.mark.parametrize("changes, expected", [
    ({}, []),
    ({"cc_size": 10.1}, ["cc_size 10.1 against DRAWN"]),
    ({"stage_units": 11, "rz_count": 5}, ["stage_units 11 against DRAWN", "rz_count 5 against DRAWN"]),
])
def test_sizes_that_the_parts_were_not_drawn_at(changes, expected):
    drawn = sizes.read(SIZES)
    found = drawn_elsewhere(SimpleNamespace(drawn=drawn), drawn.with_changes(**changes))
    expected = [text.replace("DRAWN", repr(getattr(drawn, text.split()[0]))) for text in expected]
    print(f"{changes}: {found}")
    assert found == expected


@pytest.mark.parametrize("damage", ["missing", "garbled"])
def test_command_refuses_a_damaged_parts_table(sizing_tables, parts_folder, tmp_path, damage):
    copy = tmp_path / "parts"
    shutil.copytree(parts_folder, copy)
    table = copy / "capacitance.csv"
    if damage == "missing":
        table.unlink()
    else:
        table.write_text(table.read_text().replace("cc,CZ,OUT,", "cc,CZ,OUT,x"))
    result = command("--tables", str(sizing_tables), "--parts", str(copy))
    print(result.stderr.strip())
    assert result.returncode == 2
    assert ("capacitance table missing" if damage == "missing" else "garbled capacitance") in result.stderr


# crossing table

BASE = 7.07e-6


def crossing(name, total=5.0e-6, gb=1.2e6, pm=66.0, gain=63.0):
    return SimpleNamespace(corner=SimpleNamespace(name=name), point=SimpleNamespace(total=total), gb=gb, pm=pm,
                           gain=gain)


def state(item, listed=()):
    [row] = crossing_rows([item.corner], [item], BASE, listed)
    print(f"{item.corner.name}: GB {item.gb / 1e6:g} MHz, PM {item.pm:g} deg, gain {item.gain:g} dB, "
          f"total {item.point.total * 1e6:g} uA -> {row[-1]}")
    return row[-1]


@pytest.mark.parametrize("changes, expected", [
    (dict(gain=60.0), "holds"),
    (dict(gain=59.99), "gain under 60 dB"),
    (dict(gb=1.0e6), "holds"),
    (dict(gb=0.999e6), "GB under 1 MHz"),
    (dict(pm=55.0), "holds"),
    (dict(pm=54.99), "PM under 55 deg"),
    (dict(total=8.0e-6), "holds"),
    (dict(total=8.01e-6), "total over 8 uA"),
], ids=["gain-at-row", "gain-past", "gb-at-row", "gb-past", "pm-at-row", "pm-past", "total-at-limit", "total-past"])
def test_crossing_state_at_each_row(changes, expected):
    assert state(crossing("tt_room_1v32", **changes)) == expected


def test_crossing_row_names_the_gain_under_the_row():
    # the fs_hot crossing at 1.08 V and high passives of a review run
    item = crossing("fs_hot_1v08_high", total=5.367e-6, gb=1.05e6, pm=70.1, gain=59.4)
    [row] = crossing_rows([item.corner], [item], BASE)
    print_table(CROSSING_HEADER, [row])
    assert len(row) == len(CROSSING_HEADER)
    assert row == ("fs_hot_1v08_high", "0.759", "5.367", "1.050", "70.1", "59.40", "gain under 60 dB")


def test_crossing_row_names_every_row_it_misses():
    item = crossing("fs_hot_1v08_high", gb=0.767e6, pm=54.0, gain=59.4)
    assert state(item) == "GB under 1 MHz; PM under 55 deg; gain under 60 dB"
    assert state(crossing("fs_hot_1v08_high", gb=0.767e6, gain=59.4)) == "GB under 1 MHz; gain under 60 dB"
    assert state(crossing("ss_room_low", total=8.2e-6, gain=59.9), listed=("ss_room_low",)) == (
        "listed: r T_min over 8 uA; total over 8 uA; gain under 60 dB")


def test_crossing_rows_keep_the_crossing_order_and_a_missing_point():
    names = ["fs_hot_1v08_high", "ss_hot_1v08_high", "tt_room_1v32"]
    figures = [crossing("tt_room_1v32", gain=64.0), crossing("fs_hot_1v08_high", gain=59.4)]
    for order in (figures, figures[::-1]):
        rows = crossing_rows([SimpleNamespace(name=name) for name in names], order, BASE)
        print_table(CROSSING_HEADER, rows)
        assert [row[0] for row in rows] == names
        assert all(len(row) == len(CROSSING_HEADER) for row in rows)
        assert rows[0][-1] == "gain under 60 dB" and rows[2][-1] == "holds"
        assert rows[1] == ("ss_hot_1v08_high", "", "", "", "", "", "no operating point")


def test_rows_are_the_locked_limits():
    _, data = corners.limits_file("opamp_nmos")
    rows = {entry["name"]: entry for entry in data["spec"]}
    print(f"dc_gain {rows['dc_gain']['min']} dB, unity_gain_freq {rows['unity_gain_freq']['min']} MHz, "
          f"phase_margin {rows['phase_margin']['min']} deg, supply_current {rows['supply_current']['max']} uA")
    assert (rows["dc_gain"]["min"], rows["dc_gain"]["unit"]) == (evaluate.ROW_GAIN, "dB")
    assert (rows["unity_gain_freq"]["min"] * 1e6, rows["unity_gain_freq"]["unit"]) == (evaluate.ROW_GB, "MHz")
    assert (rows["phase_margin"]["min"], rows["phase_margin"]["unit"]) == (evaluate.ROW_PM, "deg")
    assert (rows["supply_current"]["max"] * 1e-6, rows["supply_current"]["unit"]) == (evaluate.TOTAL_LIMIT, "uA")


@pytest.mark.parametrize("option, value", [("--gb", "0"), ("--gb", "-1.1"), ("--pm", "nan"), ("--pm", "sixty")])
def test_command_refuses_a_bad_target(option, value):
    result = command("--tables", "build/gmid", option, value)
    print(result.stderr.strip().splitlines()[-1])
    assert result.returncode == 2
    assert option in result.stderr


def test_command_refuses_a_missing_table_folder(parts_folder, tmp_path):
    result = command("--tables", str(tmp_path / "none"), "--parts", str(parts_folder))
    print(result.stderr.strip())
    assert result.returncode == 2
    assert "table folder missing" in result.stderr and "python -m tiara.sizing.gmid" in result.stderr


@pytest.mark.parametrize("damage", ["garbled", "missing"])
def test_command_refuses_a_damaged_table(sizing_tables, parts_folder, tmp_path, damage):
    copy = tmp_path / "gmid"
    shutil.copytree(sizing_tables, copy)
    target = copy / "sf_125_typical" / "fets.npz"
    if damage == "garbled":
        target.write_bytes(target.read_bytes()[:1000])
    else:
        target.unlink()
    result = command("--tables", str(copy), "--parts", str(parts_folder))
    print(result.stderr.strip())
    assert result.returncode == 2
    assert "sf_125_typical" in result.stderr and ("garbled" if damage == "garbled" else "table missing") in result.stderr


def test_schematic_is_the_writer_output():
    written = schematic.opamp_nmos(sizes.read(SIZES)).render()
    print(f"{NETLIST.name}: {len(written.splitlines())} lines written from {SIZES.name}")
    assert NETLIST.read_text() == written


def test_schematic_holds_kit_devices_split_as_drawn():
    chosen = sizes.read(SIZES)
    text = NETLIST.read_text()
    lines = text.splitlines()
    assert "tiara.sizing.schematic" in lines[0]
    assert lines[2] == ".subckt opamp_nmos VDD VSS INP INN OUT"
    assert not re.search(r"\bm\s*=", text, re.I)
    devices = [line.split() for line in lines if line.startswith("X")]
    allowed = set(kit.DEVICES.values()) | set(kit.PASSIVES.values())
    models = {next(word for word in words if word.startswith("sky130_")) for words in devices}
    assert models <= allowed, models - allowed

    # compare the fingers of each device with its generator's own subcircuit
    _, pair_cell = pair("check", "n", w=PAIR.w, l=PAIR.l, fingers=chosen.pair_fingers)
    _, load_cell = mirror("check", "p", w=chosen.load_w, l=chosen.load.l, ratio=(1, 1))
    _, sink_cell = mirror("check", "n", w=2 * SINK.w, l=SINK.l, ratio=chosen.ratio)
    for name, device in (("M1", pair_cell.devices[0]), ("M2", pair_cell.devices[1]), ("M3", load_cell.devices[0]),
                         ("M4", load_cell.devices[1]), ("M8", sink_cell.devices[0]), ("M5", sink_cell.devices[1]),
                         ("M7", sink_cell.devices[2])):
        fingers = [words for words in devices if re.fullmatch(rf"X{name}_\d+", words[0])]
        print(f"{name}: {len(fingers)} instances of {fingers[0][-2]} {fingers[0][-1]}, the generator's W={device.w:g} "
              f"nf={device.nf}")
        assert len(fingers) == device.nf
        assert all(words[-2:] == [f"W={device.w / device.nf:g}", "nf=1"] for words in fingers)
    stage = [words for words in devices if re.fullmatch(r"XM6_\d+", words[0])]
    assert len(stage) == chosen.stage_fingers and all(words[-2:] == [f"W={STAGE.w:g}", "nf=1"] for words in stage)
    assert not any(re.fullmatch(r"XM\d+", words[0]) for words in devices)
    counts = {prefix: sum(1 for words in devices if re.fullmatch(rf"X{prefix}\d+", words[0])) for prefix in ("CC", "RZ", "RR")}
    print(f"{len(devices)} kit devices; Cc {counts['CC']} units, Rz {counts['RZ']} units, Rref {counts['RR']} units; "
          f"models {sorted(models)}")
    assert counts == {"CC": chosen.cc_count, "RZ": chosen.rz_count, "RR": chosen.rref_count}


@pytest.mark.parametrize("text, message", [
    ("pair_fingers = 13", "must be even"),
    ("load_w = 18", "characterised"),
    ("cc_size = -1.0", "above zero"),
    ("rz_count = 0", "1 or more"),
    ("stage_units = true", "whole number"),
    ("extra = 1", "unknown keys"),
    ("pair_fingers = [", "Invalid value"),
])
def test_sizes_file_refuses_bad_values(tmp_path, text, message):
    lines = SIZES.read_text().splitlines()
    key = text.split("=")[0].strip()
    lines = [line for line in lines if not line.startswith(f"{key} ")] + [text]
    path = tmp_path / "bad.toml"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(SizesError) as error:
        sizes.read(path)
    print(f"{text}: {error.value}")
    assert message in str(error.value)


def test_sizes_file_missing(tmp_path):
    with pytest.raises(SizesError, match="missing"):
        sizes.read(tmp_path / "none.toml")
