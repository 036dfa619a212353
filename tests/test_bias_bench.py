"""Tail current bench: the finger finder, the sensed netlist and the bench's runs."""

import dataclasses
import os
import re
import subprocess
import tomllib

import pytest

from tiara.benches import bias
from tiara.netlist import reader
from tiara.ngspice import BenchError, echoed
from tiara.sizing import spice
from conftest import CASES, ROOT
from project_copy import patched_copy
from command_bench import header_text, locked_corner, run_command, write_kit_files
from signoff_sim import edited, simulate

BIAS = CASES / "bias"
SCHEMATIC = ROOT / "cells" / "opamp_nmos.spice"
RC = BIAS / "opamp_nmos_rc.spice"
CONFIG = ROOT / "signoff" / "opamp_nmos.toml"
COMMAND = "python3 -m tiara.benches.bias"
CORNER = "tt_room"
PORTS = ("VDD", "VSS", "BIAS", "OUT")
MODEL = "msky130_fd_pr__nfet_01v8_lvt"
CARD_END = "ad=0.58 pd=4.58 as=0.58 ps=4.58 w=4 l=4"

# allowed deviation of the bench from the second simulation
AGREEMENT = 0.005

# tail current of the committed design at tt_room, in uA
DESIGN_TT_ROOM = 1.320

SECOND = """second simulation of the tail current
.include {header}
.include {netlist}
vdd vdd 0 {{vdd}}
vinp inp 0 {{vcm}}
xdut vdd 0 inp inn out opamp_nmos
vloop out inn 0
cload out 0 {{cload}}
.control
set numdgt = 10
op
let value = {current}
echo value tail $&value
.endc
.end
"""


def cell(name):
    path = BIAS / name
    return reader.Netlist(path.read_text(), path.name)


@pytest.fixture(scope="module")
def corner():
    return locked_corner(CORNER)


@pytest.fixture(scope="module")
def kit_files(corner, tmp_path_factory):
    return write_kit_files(corner, tmp_path_factory.mktemp("bias_kit"))


def run_bench(kit_files, folder, netlist, root=ROOT, **changes):
    """Run the bench as signoff would; changes override or, when None, drop environment variables."""
    return run_command(COMMAND, kit_files, folder, netlist, root, changes=changes, timeout=300)


def tail_current(result):
    """The one figure line of a passing run, in uA."""
    if result.returncode:
        pytest.fail(f"the bench exited {result.returncode}: {result.stderr.strip()}")
    figures = re.findall(r"^tail_current = (\S+)$", result.stdout, re.M)
    if len(figures) != 1:
        pytest.fail(f"the bench printed {len(figures)} tail_current lines")
    return float(figures[0])


def assert_fails(result, message):
    assert result.returncode != 0
    assert "tail_current" not in result.stdout
    assert re.search(message, result.stderr), result.stderr


@pytest.fixture(scope="module")
def second(kit_files, tmp_path_factory):
    """Drain current of M5 in uA, summed over the schematic's own fingers, in a deck of its own."""
    folder = tmp_path_factory.mktemp("bias_second")
    deck = folder / "second.sp"
    fingers = re.findall(r"^(XM5_\d+) ", SCHEMATIC.read_text(), re.M)
    assert fingers, "the schematic holds no finger of M5"
    current = " + ".join(f"@m.xdut.{finger.lower()}.{MODEL}[id]" for finger in fingers)
    deck.write_text(SECOND.format(header=kit_files["header"], netlist=SCHEMATIC, current=current))
    values = echoed(spice.run(deck, folder / "second.log"), "value")
    if "tail" not in values:
        pytest.fail("the second simulation printed no tail current")
    current = values["tail"] * 1e6
    print(f"second simulation: M5 drain current summed over {len(fingers)} fingers = {current:.6g} uA")
    return current


def test_finder_reads_split_nets_in_both_orders():
    fingers = reader.find_fingers(cell("fingers.spice"), "cell", "n", "BIAS", "TAIL", "VSS")
    found = {".".join(finger.path): (finger.flipped, finger.drain, finger.source) for finger in fingers}
    print(found)
    assert found == {
        "x0": (False, "TAIL__label1xt0", "VSS__label3xt0"),
        "x1": (True, "TAIL__label1xt1", "VSS__label3xt2"),
        "x2": (False, "tail", "vss"),
        "xrow.x0": (True, "D", "S"),
    }


def test_finder_skips_dummies_nested_nets_and_other_fets():
    fingers = reader.find_fingers(cell("fingers.spice"), "cell", "n", "BIAS", "TAIL", "VSS")
    found = {".".join(finger.path) for finger in fingers}
    # x3 dummy, x4 pfet, x5 other drain, x6 other gate, x7 other net, xnest.x0 nested TAIL
    for path in ("x3", "x4", "x5", "x6", "x7", "xnest.x0"):
        assert path not in found


def test_finder_takes_a_pfet_only_as_a_pfet():
    fingers = reader.find_fingers(cell("fingers.spice"), "cell", "p", "BIAS", "TAIL", "VSS")
    print([finger.element for finger in fingers])
    assert [(finger.kind, finger.element) for finger in fingers] == [("p", "X4")]


def test_finder_refuses_unclear_requests():
    netlist = cell("fingers.spice")
    with pytest.raises(reader.ReaderError, match="orientation is unknown"):
        reader.find_fingers(netlist, "cell", "n", "BIAS", "VSS", "vss")
    with pytest.raises(reader.ReaderError, match="fet type 'x'"):
        reader.find_fingers(netlist, "cell", "x", "BIAS", "TAIL", "VSS")
    with pytest.raises(reader.ReaderError, match="no subcircuit absent"):
        reader.find_fingers(netlist, "absent", "n", "BIAS", "TAIL", "VSS")


def test_fets_carry_drain_source_and_bulk():
    fets = {".".join(fet.path): fet for fet in reader.list_fets(cell("fingers.spice"), "cell", "xdut", PORTS)}
    first = fets["xdut.x0"]
    assert (first.drain, first.gate, first.source, first.bulk) == (
        "xdut.tail__label1xt0", "xdut.bias__label2xt0", "xdut.vss__label3xt0", "xdut.vss__label3xt1")
    assert (fets["xdut.x5"].drain, fets["xdut.x5"].source) == ("out", "vss")
    assert fets["xdut.xrow.x0"].source == "xdut.tail__label1xt4"


def test_sensors_sit_on_the_tail_side():
    netlist = cell("fingers.spice")
    fingers = reader.find_fingers(netlist, "cell", "n", "BIAS", "TAIL", "VSS")
    text = reader.insert_sensors(netlist, fingers)
    print(text)
    lines = text.splitlines()
    for card in ("X1 VSS__label3xt2 BIAS__label2xt1 TAIL__label1xt1__sense_X1 VSS__label3xt3",
                 "Vsense_X1 TAIL__label1xt1 TAIL__label1xt1__sense_X1 dc 0",
                 "X0 S G D__sense_X0 S", "Vsense_X0 D D__sense_X0 dc 0",
                 "Vsense_X0 TAIL__label1xt0 TAIL__label1xt0__sense_X0 dc 0"):
        assert any(line.startswith(card) for line in lines), card

    # check the joined card and the kept lines
    assert not any(line.startswith("+") for line in lines)
    assert "Rw8 VSS VSS__label3xt0 3.5" in lines
    assert [finger.parameter("w") for finger in fingers] == [4, 4, 4, 2]

    # find the top fingers again behind their sensors
    # The nested finger's sensed node is a net inside outer, so it no longer reaches TAIL by name.
    sensed = reader.Netlist(text, "sensed")
    again = {finger.path: finger.drain for finger in reader.find_fingers(sensed, "cell", "n", "BIAS", "TAIL", "VSS")}
    assert again == {("x0",): "TAIL__label1xt0__sense_X0", ("x1",): "TAIL__label1xt1__sense_X1",
                     ("x2",): "tail__sense_X2"}
    assert [finger.sensor("xdut") for finger in fingers] == [
        "v.xdut.vsense_x0", "v.xdut.vsense_x1", "v.xdut.vsense_x2", "v.xdut.xrow.vsense_x0"]


def test_sensor_on_a_card_in_both_orders_fails():
    netlist = cell("fingers_both_orders.spice")
    fingers = reader.find_fingers(netlist, "cell", "n", "BIAS", "TAIL", "VSS")
    assert sorted(finger.flipped for finger in fingers) == [False, True]
    with pytest.raises(reader.ReaderError, match="in both orders"):
        reader.insert_sensors(netlist, fingers)


def test_finger_width_counts_repeats():
    finger = reader.Finger("n", "sky130_fd_pr__nfet_01v8_lvt", "X0", "cell", ("x0",), False, "TAIL", "VSS",
                           ("w=4", "l=4", "m=3"))
    assert bias.finger_width(finger) == pytest.approx(12)
    assert bias.finger_width(dataclasses.replace(finger, params=("w=4", "nf=2"))) == pytest.approx(4)


@pytest.mark.parametrize("readings, message", [
    ([("x0", "1e-7")], "1 sensor currents read back for 2 fingers"),
    ([("x0", "1e-7"), ("x1", "1e-7"), ("x2", "1e-7")], "3 sensor currents read back for 2 fingers"),
    ([("x0", "1e-7"), ("x0", "1e-7")], "printed twice"),
    ([("x0", "1e-7"), ("x1", "nan")], "cannot read"),
    ([("x0", "1e-7"), ("x1", "-1e-7")], "no current flows"),
])
def test_sensor_read_backs_are_checked(readings, message):
    log = "".join(f"sensor_current v.xdut.vsense_{finger} {value}\n" for finger, value in readings)
    with pytest.raises(BenchError, match=message):
        bias.read_currents(log, ["v.xdut.vsense_x0", "v.xdut.vsense_x1"])


def test_schematic_matches_second_simulation(kit_files, second, tmp_path):
    current = tail_current(run_bench(kit_files, tmp_path, SCHEMATIC))
    print(f"schematic: bench {current:.6g} uA, second simulation {second:.6g} uA")
    assert current == pytest.approx(second, rel=AGREEMENT)


def test_rc_netlist_reads_every_finger(kit_files, second, tmp_path):
    result = run_bench(kit_files, tmp_path, RC)
    current = tail_current(result)
    print(f"rc netlist: bench {current:.6g} uA, second simulation {second:.6g} uA, "
          f"off by {(current / second - 1) * 100:+.3f} %")
    assert "M5 fingers: 6, listed source first: 3, width 24 um" in result.stdout
    assert current == pytest.approx(second, rel=AGREEMENT)


def test_dropped_finger_fails(kit_files, tmp_path):
    lines = RC.read_text().splitlines()
    kept = [line for line in lines if not line.startswith("X5 ")]
    assert len(kept) == len(lines) - 1
    netlist = tmp_path / "dropped.spice"
    netlist.write_text("\n".join(kept) + "\n")
    assert_fails(run_bench(kit_files, tmp_path, netlist), r"add up to 20 um, the schematic has 24 um")


@pytest.mark.parametrize("share, passes", [(0.8, True), (1.2, False)])
def test_width_tolerance(kit_files, tmp_path, share, passes):
    width = 4 + share * bias.WIDTH_TOLERANCE
    print(f"one finger at w={width:.4f}, tolerance {bias.WIDTH_TOLERANCE} um")
    card = "X0 TAIL__label5xt0 BIAS__label2xt0 VSS__label1xt0 VSS__label1xt1 sky130_fd_pr__nfet_01v8_lvt "
    netlist = tmp_path / "wide.spice"
    netlist.write_text(edited(RC.read_text(), {card + CARD_END: card + CARD_END.replace("w=4 ", f"w={width:.4f} ")}))
    result = run_bench(kit_files, tmp_path, netlist)
    if passes:
        tail_current(result)
    else:
        assert_fails(result, f"add up to {20 + width:g} um")


def test_no_matching_finger_fails(kit_files, tmp_path):
    netlist = tmp_path / "no_tail.spice"
    text, count = re.subn(r"^(XM5_\d+ TAIL) BIAS ", r"\1 VSS ", SCHEMATIC.read_text(), flags=re.M)
    assert count == 6
    netlist.write_text(text)
    assert_fails(run_bench(kit_files, tmp_path, netlist), "no nfet of opamp_nmos has its gate on BIAS")


def test_garbled_netlist_fails(kit_files, tmp_path):
    assert_fails(run_bench(kit_files, tmp_path, BIAS / "garbled.spice"), "has 3 nodes, not 4")


@pytest.mark.parametrize("name", ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"])
def test_missing_environment_fails(kit_files, tmp_path, name):
    assert_fails(run_bench(kit_files, tmp_path, SCHEMATIC, **{name: None}), f"environment lacks {name}")


@pytest.mark.parametrize("name", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST"])
def test_missing_file_fails(kit_files, tmp_path, name):
    assert_fails(run_bench(kit_files, tmp_path, SCHEMATIC, **{name: tmp_path / "absent.spice"}), "no file")


def test_header_without_models_fails(kit_files, corner, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(header_text(corner, models=False))
    assert_fails(run_bench(kit_files, tmp_path, SCHEMATIC, SIGNOFF_HEADER=header), r"ngspice exited \d|ngspice error")


def test_run_without_kit_mode_fails(kit_files, tmp_path):
    empty = tmp_path / "home"
    empty.mkdir()
    assert_fails(run_bench(kit_files, tmp_path, SCHEMATIC, SPICE_USERINIT_DIR=empty, HOME=empty),
                 "compatibility mode")




@pytest.fixture
def doubled(tmp_path):
    """A copy of the project with the tail units doubled in its sizes file, and its schematic."""
    copy = patched_copy(tmp_path, BIAS / "tail_double.patch")
    written = subprocess.run(["python3", "-c", "from tiara.sizing import schematic, sizes; "
                              "print(schematic.opamp_nmos(sizes.read(schematic.SIZES)).render(), end='')"],
                             cwd=copy, capture_output=True, text=True, env=dict(os.environ, PYTHONPATH=str(copy)))
    assert written.returncode == 0, written.stderr
    netlist = copy / "cells" / "opamp_nmos.spice"
    netlist.write_text(written.stdout)
    return copy, netlist


def test_doubled_tail_follows_the_sizes_file(kit_files, second, tmp_path, doubled):
    copy, netlist = doubled
    result = run_bench(kit_files, tmp_path, netlist, root=copy)
    current = tail_current(result)
    print(f"tail units doubled: {current:.6g} uA against {second:.6g} uA")
    assert "width 48 um against 48 um" in result.stdout
    assert current == pytest.approx(2 * second, rel=0.1)

    # check the committed schematic against the doubled sizes
    assert_fails(run_bench(kit_files, tmp_path, SCHEMATIC, root=copy), "add up to 24 um, the schematic has 48 um")


def test_missing_sizes_file_fails(kit_files, tmp_path, doubled):
    copy, netlist = doubled
    (copy / "cells" / "opamp_nmos.toml").unlink()
    assert_fails(run_bench(kit_files, tmp_path, netlist, root=copy), "sizes file missing")


def test_sensor_on_the_source_side_fails(kit_files, tmp_path):
    copy = patched_copy(tmp_path, BIAS / "sensor_source_side.patch")
    assert_fails(run_bench(kit_files, tmp_path, RC, root=copy), "no current flows from TAIL into")


def test_signoff_runs_the_command(second, tmp_path):
    text = CONFIG.read_text()
    benches = {entry.get("name"): entry for entry in tomllib.loads(text).get("bench", [])}
    if "bias" in benches:
        assert benches["bias"].get("command") == COMMAND and benches["bias"].get("cell") == "opamp_nmos"
    else:
        text += f'\n[[bench]]\nname = "bias"\ncommand = "{COMMAND}"\ncell = "opamp_nmos"\n'
    config = tmp_path / CONFIG.name
    config.write_text(text)
    result = simulate(config, ["bias"], tmp_path / "out")
    figures = re.findall(r"\btail_current=(\S+)", result.stdout)
    if len(figures) != 1:
        pytest.fail(f"signoff sim printed {len(figures)} tail_current figures")
    current = float(figures[0])
    print(f"signoff sim at {CORNER}: {current:.5g} uA, second simulation {second:.6g} uA, design {DESIGN_TT_ROOM} uA")
    assert current == pytest.approx(second, rel=AGREEMENT)
    assert current == pytest.approx(DESIGN_TT_ROOM, rel=0.02)
