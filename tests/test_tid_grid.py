"""Threshold-shift grid bench: the grid, its checks, deliberate bugs and a second simulation."""

import csv
import math
import re
import tomllib

import pytest

from tiara.benches import tid
from tiara.netlist import reader
from tiara.ngspice import BenchError
from tiara.views import tid_map
from conftest import CASES, ROOT
from project_copy import patched_copy
from follower import run as run_follower
from command_bench import locked_corner, run_command, write_kit_files

FAULTS = ROOT / "tests" / "faults"
SCHEMATIC = ROOT / "cells" / "opamp_nmos.spice"
LIMITS = ROOT / "signoff" / "opamp_nmos.limits.toml"
COMMAND = "python3 -m tiara.benches.tid"
NFET = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8_lvt"

# the corner with the least unity-gain frequency over the grid
CORNER = "fs_hot"
LOCKED = {"tid_n_low": -0.1, "tid_n_high": 0.05, "tid_p_high": 0.1, "tid_step": 0.025}


def parameters(**changes):
    return {**LOCKED, **changes}


def environ(values):
    return {"SIGNOFF_" + name.upper(): str(value) for name, value in values.items()}


# grid reader
def test_locked_grid_has_both_ends_of_both_types():
    points = tid.grid(parameters())
    nfet = sorted({point.dvn for point in points})
    pfet = sorted({point.dvp for point in points})
    print("nfet", nfet, "pfet", pfet)
    assert len(points) == 35
    assert nfet == [-0.1, -0.075, -0.05, -0.025, 0.0, 0.025, 0.05]
    assert pfet == [0.0, 0.025, 0.05, 0.075, 0.1]
    assert [point.index for point in points] == list(range(35))
    assert len({(point.dvn, point.dvp) for point in points}) == 35


@pytest.mark.parametrize("name, value", [
    ("tid_n_low", -0.1 - 2e-6), ("tid_n_high", 0.05 + 2e-6), ("tid_p_high", 0.1 + 2e-6),
    ("tid_n_low", -0.1 + 2e-6), ("tid_n_high", 0.05 - 2e-6), ("tid_p_high", 0.1 - 2e-6),
])
def test_end_just_off_a_whole_step_fails(name, value):
    with pytest.raises(BenchError, match="whole number"):
        tid.grid(parameters(**{name: value}))


@pytest.mark.parametrize("name, value", [("tid_n_low", -0.1 - 5e-7), ("tid_n_high", 0.05 + 5e-7),
                                         ("tid_p_high", 0.1 + 5e-7)])
def test_end_within_the_tolerance_passes(name, value):
    assert len(tid.grid(parameters(**{name: value}))) == 35


@pytest.mark.parametrize("changes, message", [
    ({"tid_n_low": 0.001, "tid_n_high": 0.051}, "does not hold 0"),
    ({"tid_n_high": -0.001, "tid_n_low": -0.101}, "does not hold 0"),
    ({"tid_p_high": -0.025}, "down to"),
    ({"tid_step": 0.0}, "not positive"),
    ({"tid_step": -0.025}, "not positive"),
])
def test_grid_past_its_ends_fails(changes, message):
    with pytest.raises(BenchError, match=message):
        tid.grid(parameters(**changes))


def test_parameters_are_read_from_the_corner():
    values = tid.read_parameters(environ(LOCKED))
    assert values == LOCKED


@pytest.mark.parametrize("name, text, message", [
    ("tid_step", None, "lacks SIGNOFF_TID_STEP"), ("tid_p_high", "", "lacks SIGNOFF_TID_P_HIGH"),
    ("tid_n_low", "-100m", "cannot read"), ("tid_n_high", "nan", "is nan"),
])
def test_missing_or_garbled_parameter_fails(name, text, message):
    variables = environ(LOCKED)
    if text is None:
        del variables["SIGNOFF_" + name.upper()]
    else:
        variables["SIGNOFF_" + name.upper()] = text
    with pytest.raises(BenchError, match=message):
        tid.read_parameters(variables)


# counts, read-backs and the worst point
def fet(kind, name):
    return reader.Fet(kind, NFET if kind == "n" else PFET, name, "opamp_nmos", ("xdut", name.lower()), "g", None)


def source(kind, name):
    return reader.Source(kind, f"Vtid_{name}", ("xdut", f"vtid_{name.lower()}"), "a", "b", "g", "g_shifted")


def test_counts_of_sources_are_checked():
    fets = [fet("n", "XM1"), fet("p", "XM3")]
    tid.check_counts("opamp_nmos", fets, [source("n", "XM1"), source("p", "XM3")])
    with pytest.raises(BenchError, match="no gate-series source"):
        tid.check_counts("opamp_nmos", fets, [])
    with pytest.raises(BenchError, match="1 sources for 2 fets"):
        tid.check_counts("opamp_nmos", fets, [source("n", "XM1")])
    with pytest.raises(BenchError, match="2 sources on nfets for 1 nfets"):
        tid.check_counts("opamp_nmos", fets, [source("n", "XM1"), source("n", "XM3")])


def read_backs(point, sources, offset=0.0, sense=None):
    values, shifts = {}, {}
    for item in sources:
        key = f"{point.key}:{item.device()}"
        shift = point.shift(item.kind)
        values[key] = shift + offset
        shifts[key] = (sense or {"n": -1, "p": +1})[item.kind] * shift + offset
    return values, shifts


@pytest.mark.parametrize("offset, passes", [(0.99e-3, True), (-0.99e-3, True), (1.01e-3, False), (-1.01e-3, False)])
def test_read_back_tolerance(offset, passes):
    point = tid.Point(3, -0.05, 0.075)
    sources = [source("n", "XM1"), source("p", "XM3")]
    values, shifts = read_backs(point, sources, offset)
    if passes:
        tid.check_read_back(point, sources, values, shifts)
    else:
        with pytest.raises(BenchError, match="reads"):
            tid.check_read_back(point, sources, values, shifts)


def test_read_back_in_the_wrong_sense_or_missing_fails():
    point = tid.Point(3, -0.05, 0.075)
    sources = [source("n", "XM1"), source("p", "XM3")]
    values, shifts = read_backs(point, sources, sense={"n": -1, "p": -1})
    with pytest.raises(BenchError, match="vtid_xm3 gate shift reads -75.000 mV, the grid gives 75.000 mV"):
        tid.check_read_back(point, sources, values, shifts)
    values, shifts = read_backs(point, sources)
    del values[f"p3:{sources[0].device()}"]
    with pytest.raises(BenchError, match="source value was not read back"):
        tid.check_read_back(point, sources, values, shifts)


@pytest.mark.parametrize("first, second", [(0.9, 1.1), (1.1, 0.9)])
def test_worst_is_the_least_in_either_order(first, second):
    rows = [{"unity_gain_freq": first, "dc_gain": second}, {"unity_gain_freq": second, "dc_gain": first}]
    assert tid.worst(rows, "unity_gain_freq")["unity_gain_freq"] == min(first, second)
    assert tid.worst(rows, "dc_gain")["dc_gain"] == min(first, second)
    with pytest.raises(BenchError, match="no grid point"):
        tid.worst([], "dc_gain")


def point_readings(point, fingers, drop=None):
    readings = {tag: {} for tag in tid.READINGS}
    for name, value in (("supply_current", 7e-6), ("dc_gain", 65.0), ("unity_gain_freq", 1.2), ("phase_margin", 66.0)):
        readings["point_value"][f"{point.key}:{name}"] = value
    for finger in fingers["M5"]:
        readings["sensor_current"][f"{point.key}:{finger.sensor('xdut')}"] = 0.7e-6
    for name in ("M1", "M5", "M6"):
        for finger in fingers[name]:
            readings["finger_gm"][f"{point.key}:{finger.device('xdut')}"] = 10e-6
            readings["finger_vds"][f"{point.key}:{finger.device('xdut')}"] = -0.2 if finger.flipped else 0.2
    for name, value in (("M2", 3e-9), ("M4", 5e-9), ("M6", 20e-9), ("M7", 30e-9)):
        for finger in fingers[name]:
            readings["finger_gds"][f"{point.key}:{finger.device('xdut')}"] = value
    if drop:
        tag, key = drop
        del readings[tag][f"{point.key}:{key}"]
    return readings


def finger(name, kind, flipped):
    return reader.Finger(kind, NFET if kind == "n" else PFET, name, "opamp_nmos_tid", (name.lower(),), flipped,
                         "d", "s", ("w=4",), "m" + (NFET if kind == "n" else PFET))


def read_fingers(tail="n"):
    other = "p" if tail == "n" else "n"
    return {"M1": [finger("X1", tail, False), finger("X2", tail, True)], "M2": [finger("X6", tail, False), finger("X7", tail, True)],
            "M4": [finger("X8", other, True)], "M5": [finger("X3", tail, True), finger("X4", tail, False)],
            "M6": [finger("X5", other, False)], "M7": [finger("X9", tail, False), finger("X10", tail, False), finger("X11", tail, True)]}


def test_point_row_adds_fingers_and_signs_vds():
    fingers = read_fingers()
    point = tid.Point(0, 0.0, 0.0)
    row = tid.point_row(point, point_readings(point, fingers), fingers)
    print(row)
    assert row["tail_current"] == pytest.approx(1.4)
    assert row["gm1"] == pytest.approx(20)
    assert row["gm6"] == pytest.approx(10)
    assert row["vds1"] == pytest.approx(200)
    assert row["vds5"] == pytest.approx(200)
    assert row["supply_current"] == pytest.approx(7)
    assert [row[name] for name in ("gds2", "gds4", "gds6", "gds7")] == pytest.approx([6, 5, 20, 90])

    # untouched, part-measured and reversed points
    assert tid.point_row(tid.Point(1, 0.0, 0.025), point_readings(point, fingers), fingers) is None
    with pytest.raises(BenchError, match="measured in part"):
        tid.point_row(point, point_readings(point, fingers, ("finger_gm", fingers["M6"][0].device("xdut"))), fingers)
    with pytest.raises(BenchError, match="measured in part"):
        tid.point_row(point, point_readings(point, fingers, ("finger_gds", fingers["M7"][2].device("xdut"))), fingers)
    readings = point_readings(point, fingers)
    readings["sensor_current"][f"p0:{fingers['M5'][1].sensor('xdut')}"] = -0.7e-6
    with pytest.raises(BenchError, match="no current flows from TAIL into"):
        tid.point_row(point, readings, fingers)
    readings = point_readings(point, fingers)
    readings["finger_gds"][f"p0:{fingers['M4'][0].device('xdut')}"] = -1e-12
    with pytest.raises(BenchError, match="a finger of M4 reads a negative gds"):
        tid.point_row(point, readings, fingers)


def test_pfet_tail_current_turns_sign():
    fingers = read_fingers("p")
    point = tid.Point(0, 0.0, 0.0)
    readings = point_readings(point, fingers)
    for item in fingers["M5"]:
        readings["sensor_current"][f"p0:{item.sensor('xdut')}"] = -0.7e-6
    row = tid.point_row(point, readings, fingers)
    print(f"pfet tail: {row['tail_current']:g} uA")
    assert row["tail_current"] == pytest.approx(1.4)
    readings["sensor_current"][f"p0:{fingers['M5'][0].sensor('xdut')}"] = 0.7e-6
    with pytest.raises(BenchError, match="no current flows into TAIL from"):
        tid.point_row(point, readings, fingers)


# runs of the bench
@pytest.fixture(scope="module")
def corner():
    return locked_corner(CORNER)


@pytest.fixture(scope="module")
def kit_files(corner, tmp_path_factory):
    return write_kit_files(corner, tmp_path_factory.mktemp("tid_kit"))


def run_bench(kit_files, corner, folder, netlist=SCHEMATIC, root=ROOT, **changes):
    """Run the bench as signoff would at the corner; changes override or, when None, drop variables."""
    variables = {"SIGNOFF_CORNER": corner.name, **environ({key: corner.params[key] for key in LOCKED})}
    return run_command(COMMAND, kit_files, folder, netlist, root, variables, changes)


def figures(result):
    if result.returncode:
        pytest.fail(f"the bench exited {result.returncode}: {result.stderr.strip()}")
    found = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    assert sorted(found) == ["dc_gain", "grid_points", "unity_gain_freq"]
    return {name: float(value) for name, value in found.items()}


def table(folder):
    with open(folder / "run" / "tid_points.csv") as rows:
        return [{key: (value if key == "corner" else float(value)) for key, value in row.items()} for row in csv.DictReader(rows)]




@pytest.fixture(scope="module")
def schematic_run(kit_files, corner, tmp_path_factory):
    folder = tmp_path_factory.mktemp("tid_schematic")
    values = figures(run_bench(kit_files, corner, folder))
    return {"figures": values, "rows": table(folder), "folder": folder}


def test_schematic_grid_is_whole(schematic_run):
    rows = schematic_run["rows"]
    assert tid_map.read_points(schematic_run["folder"] / "run" / tid.POINTS_FILE, CORNER, 35) == rows
    assert schematic_run["figures"]["grid_points"] == 35 == len(rows)
    assert {(row["dvn_mv"], row["dvp_mv"]) for row in rows} == {
        (round(point.dvn * 1000, 6), round(point.dvp * 1000, 6)) for point in tid.grid(LOCKED)}
    assert schematic_run["figures"]["unity_gain_freq"] == pytest.approx(min(row["unity_gain_freq"] for row in rows), rel=1e-5)
    assert schematic_run["figures"]["dc_gain"] == pytest.approx(min(row["dc_gain"] for row in rows), rel=1e-5)


def test_shifts_move_the_operating_point_in_their_sense(schematic_run):
    rows = {(row["dvn_mv"], row["dvp_mv"]): row for row in schematic_run["rows"]}
    # a lower nfet threshold raises the reference current and the tail node
    assert rows[(-100, 0)]["tail_current"] > rows[(0, 0)]["tail_current"] > rows[(50, 0)]["tail_current"]
    assert rows[(-100, 0)]["vds5"] > rows[(0, 0)]["vds5"] > rows[(50, 0)]["vds5"]
    # a higher pfet threshold magnitude lowers the first-stage output, so VDS1 shrinks
    assert rows[(0, 0)]["vds1"] - rows[(0, 100)]["vds1"] == pytest.approx(100, abs=10)


def hand_shifted(text, dvn, dvp):
    """The schematic with a source typed in series with every fet gate: Vg - dVn on an nfet, Vg + dVp on a pfet."""
    lines = []
    for line in text.splitlines():
        words = line.split()
        if len(words) > 5 and words[0].upper().startswith("X") and words[5] in (NFET, PFET):
            name, drain, gate, source, bulk = words[:5]
            moved = f"{gate}_hand_{name}"
            lines.append(" ".join([name, drain, moved, source, bulk, *words[5:]]))
            if words[5] == NFET:
                lines.append(f"Vhand_{name} {gate} {moved} dc {dvn}")
            else:
                lines.append(f"Vhand_{name} {moved} {gate} dc {dvp}")
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


# probes of the hand-shifted deck, each summed over the device's fingers
HAND_PROBES = (("xm1", "gm"), ("xm6", "gm"), ("xm5", "id"), ("xm2", "gds"), ("xm4", "gds"), ("xm6", "gds"), ("xm7", "gds"))


def hand_figures(corner, folder, text, cell, pair):
    """The tid table's columns from a follower run of a hand-shifted schematic whose input pair is of type pair.

    M1, M2, M5 and M7 are of the pair's type and M4 and M6 of the other, and VDS1 and VDS5 are read from the pair's
    rail, so a pfet pair gives VSD1 and VSD5.
    """
    model = {"n": NFET, "p": PFET}
    other = "p" if pair == "n" else "n"
    kinds = {"xm1": pair, "xm2": pair, "xm5": pair, "xm7": pair, "xm4": other, "xm6": other}
    values = run_follower(folder, corner, text, cell=cell,
                          devices=[(name, model[kinds[name]], quantity) for name, quantity in HAND_PROBES])
    sign, rail = (1, 0.0) if pair == "n" else (-1, corner.vdd)
    return {"dc_gain": values["gain"], "unity_gain_freq": values["unity"] / 1e6, "phase_margin": values["phase_margin"],
            "supply_current": values["total"] * 1e6, "tail_current": values["xm5_id"] * 1e6,
            "gm1": values["xm1_gm"] * 1e6, "gm6": values["xm6_gm"] * 1e6,
            "vds1": sign * (values["v_n1"] - values["v_tail"]) * 1000, "vds5": sign * (values["v_tail"] - rail) * 1000,
            **{f"gds{index}": values[f"xm{index}_gds"] * 1e9 for index in (2, 4, 6, 7)}}


def second_simulation(corner, folder, dvn_mv, dvp_mv):
    text = hand_shifted(SCHEMATIC.read_text(), dvn_mv / 1000, dvp_mv / 1000)
    # one source a finger: 14 + 14 of the pair, 2 + 2 of the load, 8 of M6, and 2 + 6 + 24 of the sinks
    assert text.count("Vhand_") == 72
    return hand_figures(corner, folder, text, "opamp_nmos", "n")


@pytest.mark.parametrize("which", ["worst", "zero"])
def test_point_matches_a_hand_shifted_deck(schematic_run, corner, tmp_path, which):
    rows = schematic_run["rows"]
    row = (tid.worst(rows, "unity_gain_freq") if which == "worst"
           else next(row for row in rows if row["dvn_mv"] == 0 and row["dvp_mv"] == 0))
    hand = second_simulation(corner, tmp_path, row["dvn_mv"], row["dvp_mv"])
    print(f"{which} point at {CORNER}, nfet {row['dvn_mv']:+g} mV, pfet {row['dvp_mv']:+g} mV")
    for name, value in hand.items():
        print(f"  {name}: bench {row[name]:.6g}, hand-shifted deck {value:.6g}")
    assert row["unity_gain_freq"] == pytest.approx(hand["unity_gain_freq"], rel=0.02)
    for name in ("unity_gain_freq", "supply_current", "tail_current", "gm1", "gm6", "gds2", "gds4", "gds6", "gds7"):
        assert row[name] == pytest.approx(hand[name], rel=1e-3), name
    for name in ("dc_gain", "phase_margin"):
        assert row[name] == pytest.approx(hand[name], abs=0.01), name
    for name in ("vds1", "vds5"):
        assert row[name] == pytest.approx(hand[name], abs=0.1), name


def test_gain_matches_the_printed_conductances(schematic_run):
    # A0 = gm1 / (gds2 + gds4) * gm6 / (gds6 + gds7), closed form from the printed operating data
    row = next(row for row in schematic_run["rows"] if row["dvn_mv"] == 0 and row["dvp_mv"] == 0)
    first = row["gm1"] * 1e3 / (row["gds2"] + row["gds4"])
    second = row["gm6"] * 1e3 / (row["gds6"] + row["gds7"])
    hand = 20 * math.log10(first * second)
    print(f"unshifted point at {CORNER}: first stage {first:.1f}, second stage {second:.1f}, {hand:.2f} dB "
          f"by hand against {row['dc_gain']:.2f} dB simulated")
    assert row["dc_gain"] == pytest.approx(hand, abs=1.0)


def test_device_that_cannot_be_found_fails():
    text, count = re.subn(r"^(XM7_\d+ OUT) BIAS ", r"\1 BIAS_CUT ", SCHEMATIC.read_text(), flags=re.M)
    assert count == 24
    netlist = reader.Netlist(text, "cut.spice")
    with pytest.raises(BenchError, match="no nfet of opamp_nmos has its gate on BIAS and its channel between OUT and VSS, "
                                         "so M7 is not found") as error:
        tid.find_devices(netlist, "opamp_nmos")
    print(f"refused: {error.value}")


def split_fingers(text, name, reverse):
    """The schematic with the fingers of one device on net pieces, every second one listed source first if reverse."""
    lines = []
    for line in text.splitlines():
        words = line.split()
        match = re.fullmatch(rf"{name}_(\d+)", words[0]) if words else None
        if not match:
            lines.append(line)
            continue
        index = int(match.group(1))
        drain, gate, source, bulk, model = words[1:6]
        width = re.search(r"W=(\S+)", line).group(1)
        length = re.search(r"L=(\S+)", line).group(1)
        pieces = [f"{net}__{name}p{index}" for net in (drain, gate, source)]
        for net, piece in zip((drain, gate, source), pieces):
            lines.append(f"Rw{name}p{index}{net} {net} {piece} 0.5")
        nodes = (pieces[2], pieces[1], pieces[0]) if reverse and index % 2 else tuple(pieces)
        lines.append(f"X{name}f{index} {' '.join(nodes)} {bulk} {model} w={width} l={length}")
    return "\n".join(lines) + "\n"


def split_run(kit_files, corner, folder, reverse):
    text = SCHEMATIC.read_text()
    for name in ("XM1", "XM2", "XM4", "XM5", "XM6", "XM7"):
        text = split_fingers(text, name, reverse)
    folder.mkdir()
    netlist = folder / "split.spice"
    netlist.write_text(text)
    result = run_bench(kit_files, corner, folder, netlist)
    figures(result)
    return result, {(row["dvn_mv"], row["dvp_mv"]): row for row in table(folder)}


def test_reversed_fingers_read_as_forward_ones(kit_files, corner, tmp_path):
    # The fingers on net pieces are compared with the same fingers listed drain first.
    forward, forward_rows = split_run(kit_files, corner, tmp_path / "forward", reverse=False)
    reversed_, reversed_rows = split_run(kit_files, corner, tmp_path / "reversed", reverse=True)
    assert "M1: 14 fingers, 0 listed source first" in forward.stdout
    for line in ("M1: 14 fingers, 7 listed source first", "M2: 14 fingers, 7 listed source first",
                 "M4: 2 fingers, 1 listed source first", "M5: 6 fingers, 3 listed source first",
                 "M6: 8 fingers, 4 listed source first", "M7: 24 fingers, 12 listed source first"):
        assert line in reversed_.stdout
    assert sorted(forward_rows) == sorted(reversed_rows)
    for key, expected in forward_rows.items():
        row = reversed_rows[key]
        for name in ("vds1", "vds5"):
            assert row[name] == pytest.approx(expected[name], abs=0.1), name
            assert row[name] > 50, name
        for name in ("tail_current", "gm1", "gm6", "gds2", "gds4", "gds6", "gds7", "unity_gain_freq", "dc_gain"):
            assert row[name] == pytest.approx(expected[name], rel=1e-3), name


# read devices of the extracted layout: gate, and drain and source as a pair, by base name
READ_DEVICES = {"M1": ("INN", {"N1", "TAIL"}), "M2": ("INP", {"OUT1", "TAIL"}), "M4": ("N1", {"OUT1", "VDD"}),
                "M5": ("BIAS", {"TAIL", "VSS"}), "M6": ("OUT1", {"OUT", "VDD"}), "M7": ("BIAS", {"OUT", "VSS"})}
READ_COUNTS = {"M1": 14, "M2": 14, "M4": 2, "M5": 6, "M6": 8, "M7": 24}
SMALL_GRID = {"SIGNOFF_TID_N_LOW": -0.025, "SIGNOFF_TID_N_HIGH": 0, "SIGNOFF_TID_P_HIGH": 0.025}


def swap_read_fingers(text):
    """The extracted netlist with drain and source of every finger of the read devices listed the other way."""
    lines, swapped = [], 0
    for line in text.splitlines():
        words = line.split()
        if len(words) > 5 and words[5] in (NFET, PFET):
            base = [word.split("__")[0].upper() for word in words[1:4]]
            if any(base[1] == gate and {base[0], base[2]} == pair for gate, pair in READ_DEVICES.values()):
                words[1], words[3] = words[3], words[1]
                line = " ".join(words)
                swapped += 1
        lines.append(line)
    return "\n".join(lines) + "\n", swapped


def source_first(stdout):
    return {name: int(count) for name, count in re.findall(r"^(M\d): \d+ fingers, (\d+) listed source first$", stdout, re.M)}


def test_extracted_layout_with_swapped_fingers(extracted, kit_files, corner, tmp_path):
    # Magic lists some fingers source first; the same netlist with every read finger turned reads the same.
    _, joined = extracted
    text, swapped = swap_read_fingers(joined.read_text())
    assert swapped == sum(READ_COUNTS.values())
    turned = tmp_path / "turned.spice"
    turned.write_text(text)
    runs = {}
    for name, netlist in (("magic", joined), ("turned", turned)):
        folder = tmp_path / name
        folder.mkdir()
        result = run_bench(kit_files, corner, folder, netlist, **SMALL_GRID)
        assert figures(result)["grid_points"] == 4
        runs[name] = (source_first(result.stdout), {(row["dvn_mv"], row["dvp_mv"]): row for row in table(folder)})
    (magic, magic_rows), (turned_counts, turned_rows) = runs["magic"], runs["turned"]
    print(f"listed source first: Magic {magic}, turned {turned_counts}")
    assert 0 < magic["M5"] < 6
    assert {name: count + turned_counts[name] for name, count in magic.items()} == READ_COUNTS
    assert sorted(magic_rows) == sorted(turned_rows) == [(-25, 0), (-25, 25), (0, 0), (0, 25)]
    for key, expected in magic_rows.items():
        row = turned_rows[key]
        print(f"  {key}: vds1 {row['vds1']:.2f} and {expected['vds1']:.2f} mV, vds5 {row['vds5']:.2f} and "
              f"{expected['vds5']:.2f} mV, GB {row['unity_gain_freq']:.5g} and {expected['unity_gain_freq']:.5g} MHz")
        for name in ("vds1", "vds5"):
            assert row[name] == pytest.approx(expected[name], abs=0.1), name
            assert row[name] > 50, name
        for name in ("tail_current", "gm1", "gm6", "gds2", "gds4", "gds6", "gds7", "unity_gain_freq", "dc_gain"):
            assert row[name] == pytest.approx(expected[name], rel=1e-3), name


def test_dummies_on_the_ground_port_are_read_back(kit_files, corner, tmp_path):
    # an extracted layout keeps its shorted dummies, whose gates sit on VSS, the bench's ground
    text = SCHEMATIC.read_text().replace(".ends opamp_nmos", "XD1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt L=4 W=4 nf=1\n"
                                         "XD2 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt L=4 W=10 nf=1\n.ends opamp_nmos")
    netlist = tmp_path / "dummies.spice"
    netlist.write_text(text)
    result = run_bench(kit_files, corner, tmp_path, netlist)
    assert result.returncode == 0, result.stderr
    assert figures(result)["grid_points"] == 35


# deliberate bugs and missing inputs
def limit(name):
    rows = [row for row in tomllib.loads(LIMITS.read_text())["spec"] if row["name"] == name]
    assert len(rows) == 1
    return rows[0]


def test_grid_that_skips_a_point_fails_its_row(kit_files, corner, tmp_path):
    copy = patched_copy(tmp_path, FAULTS / "tid_grid_skip.patch")
    values = figures(run_bench(kit_files, corner, tmp_path, root=copy))
    row = limit("tid_grid_points")
    print(f"grid_points {values['grid_points']:g} against {row['min']} to {row['max']}")
    assert values["grid_points"] == 34
    assert not row["min"] <= values["grid_points"] <= row["max"]


@pytest.mark.parametrize("patch, message", [
    ("tid_dropped_prefix.patch", "no such device|missing vector or device|ngspice error"),
    ("tid_pfet_sign.patch", "gate shift reads -25.000 mV, the grid gives 25.000 mV"),
    ("tid_failed_measure.patch", "failed step or measure|ngspice error"),
    ("tid_no_operating_point.patch", "ngspice exited|singular matrix|failed step"),
])
def test_deliberate_bug_fails_the_bench(kit_files, corner, tmp_path, patch, message):
    copy = patched_copy(tmp_path, FAULTS / patch)
    result = run_bench(kit_files, corner, tmp_path, root=copy)
    assert result.returncode != 0
    assert "grid_points" not in result.stdout
    assert re.search(message, result.stderr), result.stderr


@pytest.mark.parametrize("name", ["SIGNOFF_NETLIST", "SIGNOFF_TID_STEP"])
def test_missing_environment_fails(kit_files, corner, tmp_path, name):
    result = run_bench(kit_files, corner, tmp_path, **{name: None})
    assert result.returncode != 0
    assert re.search(f"lacks {name}", result.stderr)


def test_netlist_without_the_cell_fails(kit_files, corner, tmp_path):
    result = run_bench(kit_files, corner, tmp_path, CASES / "tid" / "two_types.spice")
    assert result.returncode != 0
    assert "no subcircuit opamp_nmos" in result.stderr


def test_width_off_the_schematic_fails(kit_files, corner, tmp_path):
    text, count = re.subn(r"^(XM6_1 .* W=)(\S+)", lambda match: f"{match.group(1)}{float(match.group(2)) - 0.01:g}",
                          SCHEMATIC.read_text(), flags=re.M)
    assert count == 1
    netlist = tmp_path / "narrow.spice"
    netlist.write_text(text)
    result = run_bench(kit_files, corner, tmp_path, netlist)
    assert result.returncode != 0
    assert re.search(r"fingers of M6 add up to \S+ um, the schematic has", result.stderr)


def test_timing_sums_the_corners(tmp_path):
    for corner, seconds in (("tt_room", 30), ("fs_hot", 60)):
        (tmp_path / corner).mkdir()
        (tmp_path / corner / "tid.json").write_text(f'{{"corner": "{corner}", "seconds": {seconds}}}')
    assert tid.timing(tmp_path) == f"{'tid bench, runs summed':<28}    1.5 min over 2 corners"
    (tmp_path / "fs_hot" / "tid.json").write_text('{"corner": "fs_hot"}')
    with pytest.raises(BenchError, match="cannot read the run's time"):
        tid.timing(tmp_path)
    with pytest.raises(BenchError, match="no tid run recorded its time"):
        tid.timing(tmp_path / "absent")


# the PMOS-input dual
DUAL = ROOT / "cells" / "opamp_pmos.spice"
DUAL_COMMAND = "python3 -m tiara.benches.tid opamp_pmos"
DUAL_CORNER = "sf_cold"
DUAL_COUNTS = {"M1": 48, "M2": 48, "M4": 2, "M5": 6, "M6": 16, "M7": 26}

# nfet 0 and +50 mV by pfet 0, +50 and +100 mV, which holds the dual's least GB point at sf_cold
DUAL_GRID = {"SIGNOFF_TID_N_LOW": "0", "SIGNOFF_TID_N_HIGH": "0.05", "SIGNOFF_TID_P_HIGH": "0.1", "SIGNOFF_TID_STEP": "0.05"}


def test_dual_devices_are_found_by_their_nets():
    devices = tid.find_devices(reader.Netlist(DUAL.read_text(), DUAL.name), "opamp_pmos", "opamp_pmos", "p")
    counts = {name: len(fingers) for name, fingers in devices.items()}
    kinds = {name: fingers[0].kind for name, fingers in devices.items()}
    print(f"dual: {counts}, {kinds}")
    assert counts == DUAL_COUNTS
    assert kinds == {"M1": "p", "M2": "p", "M4": "n", "M5": "p", "M6": "n", "M7": "p"}


def test_dual_device_that_cannot_be_found_fails():
    text, count = re.subn(r"^(XM4_\d+ OUT1 N1) VSS ", r"\1 VSS_CUT ", DUAL.read_text(), flags=re.M)
    assert count == 2
    with pytest.raises(BenchError, match="no nfet of opamp_pmos has its gate on N1 and its channel between OUT1 and VSS, "
                                         "so M4 is not found") as error:
        tid.find_devices(reader.Netlist(text, "cut.spice"), "opamp_pmos", "opamp_pmos", "p")
    print(f"refused: {error.value}")


@pytest.fixture(scope="module")
def dual_corner():
    return locked_corner(DUAL_CORNER)


@pytest.fixture(scope="module")
def dual_kit_files(dual_corner, tmp_path_factory):
    return write_kit_files(dual_corner, tmp_path_factory.mktemp("tid_dual_kit"))


def dual_run(kit_files, corner, folder, netlist=DUAL):
    folder.mkdir(parents=True, exist_ok=True)
    variables = {"SIGNOFF_CORNER": corner.name, **environ({key: corner.params[key] for key in LOCKED}), **DUAL_GRID}
    result = run_command(DUAL_COMMAND, kit_files, folder, netlist, ROOT, variables)
    assert figures(result)["grid_points"] == 6
    return result, {(row["dvn_mv"], row["dvp_mv"]): row for row in table(folder)}


def dual_second_simulation(corner, folder, dvn_mv, dvp_mv):
    text = hand_shifted(DUAL.read_text(), dvn_mv / 1000, dvp_mv / 1000)
    # one source a finger: 48 + 48 of the pair, 2 + 2 of the load, 16 of M6, 6 + 26 of the sources, and 2 each of M8 to M10
    assert text.count("Vhand_") == 154
    return hand_figures(corner, folder, text, "opamp_pmos", "p")


@pytest.mark.parametrize("point", [(0, 0), (50, 100)], ids=["unshifted", "least GB"])
def test_dual_point_matches_a_hand_shifted_deck(dual_kit_files, dual_corner, tmp_path, point):
    # VSD1 and VSD5 of the pfet pair and tail are read from the pair's rail, as the sizing reads them
    _, rows = dual_run(dual_kit_files, dual_corner, tmp_path / "bench")
    row = rows[point]
    hand = dual_second_simulation(dual_corner, tmp_path / "hand", *point)
    print(f"dual at {DUAL_CORNER}, nfet {point[0]:+d} mV, pfet {point[1]:+d} mV")
    for name, value in hand.items():
        print(f"  {name}: bench {row[name]:.6g}, hand-shifted deck {value:.6g}")
    for name in ("unity_gain_freq", "supply_current", "tail_current", "gm1", "gm6", "gds2", "gds4", "gds6", "gds7"):
        assert row[name] == pytest.approx(hand[name], rel=1e-3), name
    for name in ("dc_gain", "phase_margin"):
        assert row[name] == pytest.approx(hand[name], abs=0.01), name
    for name in ("vds1", "vds5"):
        assert row[name] == pytest.approx(hand[name], abs=0.1), name
        assert row[name] > 0, name


def test_dual_reversed_fingers_read_as_forward_ones(dual_kit_files, dual_corner, tmp_path):
    runs = {}
    for reverse in (False, True):
        text = DUAL.read_text()
        for name in ("XM1", "XM2", "XM4", "XM5", "XM6", "XM7"):
            text = split_fingers(text, name, reverse)
        folder = tmp_path / ("reversed" if reverse else "forward")
        folder.mkdir()
        netlist = folder / "split.spice"
        netlist.write_text(text)
        runs[reverse] = dual_run(dual_kit_files, dual_corner, folder, netlist)
    (forward, forward_rows), (turned, turned_rows) = runs[False], runs[True]
    assert source_first(forward.stdout) == dict.fromkeys(DUAL_COUNTS, 0)
    assert source_first(turned.stdout) == {name: count // 2 for name, count in DUAL_COUNTS.items()}
    assert sorted(forward_rows) == sorted(turned_rows)
    for key, expected in forward_rows.items():
        row = turned_rows[key]
        for name in ("vds1", "vds5"):
            assert row[name] == pytest.approx(expected[name], abs=0.1), name
        for name in ("tail_current", "gm1", "gm6", "gds2", "gds4", "gds6", "gds7", "unity_gain_freq", "dc_gain"):
            assert row[name] == pytest.approx(expected[name], rel=1e-3), name
