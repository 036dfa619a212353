"""Netlist reader for threshold shifts."""

import pytest

from tiara.netlist import reader
from tiara.netlist.reader import ReaderError
from conftest import CASES

TID = CASES / "tid"
MIXED_PORTS = ("a", "b", "c", "vdd", "0")


def netlist(name):
    path = TID / name
    return reader.Netlist(path.read_text(), path.name)


def gate_shift(source, value):
    # V(plus) - V(minus) = value, so the gate moves by +value when it is on plus
    return value if source.shifted == source.plus else -value


@pytest.mark.parametrize("name", ["two_types.spice", "two_types_swapped.spice"])
def test_types_follow_each_device(name):
    cell = netlist(name)
    fets = reader.list_fets(cell, "mixed", "xdut", MIXED_PORTS)
    found = {fet.element.lower(): fet.kind for fet in fets}
    print(name, found)
    assert found == {"x1": "n", "x2": "n", "x3": "p"}
    assert {fet.element.lower(): fet.gate for fet in fets} == {"x1": "b", "x2": "b", "x3": "a"}


@pytest.mark.parametrize("name", ["two_types.spice", "two_types_swapped.spice"])
def test_one_source_on_each_gate(name):
    shifted = reader.Netlist(reader.shift_gates(netlist(name), "_tid"), "shifted")
    sources = reader.list_sources(shifted, "mixed_tid", "xdut", MIXED_PORTS)
    fets = reader.list_fets(shifted, "mixed_tid", "xdut", MIXED_PORTS)
    assert sorted(source.element.lower() for source in sources) == ["vtid_x1", "vtid_x2", "vtid_x3"]
    assert sorted(fet.gate for fet in fets) == sorted(source.shifted for source in sources)
    for source in sources:
        assert source.gate in ("a", "b")
        assert source.shifted.startswith("xdut.")


def test_nfet_gate_sees_minus_shift():
    shifted = reader.Netlist(reader.shift_gates(netlist("two_types.spice")), "shifted")
    sources = [s for s in reader.list_sources(shifted, "mixed", "xdut", MIXED_PORTS) if s.kind == "n"]
    assert len(sources) == 2
    for source in sources:
        # dVn = +50 mV must put the gate 50 mV below Vg
        assert gate_shift(source, 0.05) == pytest.approx(-0.05)


def test_pfet_gate_sees_plus_shift():
    shifted = reader.Netlist(reader.shift_gates(netlist("two_types.spice")), "shifted")
    sources = [s for s in reader.list_sources(shifted, "mixed", "xdut", MIXED_PORTS) if s.kind == "p"]
    assert len(sources) == 1
    # a magnitude increase of 100 mV must put the gate 100 mV above Vg
    assert gate_shift(sources[0], 0.1) == pytest.approx(0.1)


def test_source_lines_in_netlist():
    text = reader.shift_gates(netlist("two_types.spice"))
    print(text)
    assert "X1 A B__tid_X1 VSS VSS sky130_fd_pr__nfet_01v8_lvt" in text
    assert "Vtid_X1 B B__tid_X1 dc 0" in text
    assert "Vtid_X3 A__tid_X3 A dc 0" in text
    joined = next(line for line in text.splitlines() if line.startswith("X2 "))
    assert joined.endswith("ps=2.29 w=2 l=2")


def test_device_names_carry_the_instance():
    cell = netlist("two_types.spice")
    fets = reader.list_fets(cell, "mixed", "xdut", MIXED_PORTS)
    assert fets[0].device() == "m.xdut.x1.msky130_fd_pr__nfet_01v8_lvt"
    assert fets[2].device() == "m.xdut.x3.msky130_fd_pr__pfet_01v8_lvt"
    shifted = reader.Netlist(reader.shift_gates(cell), "shifted")
    devices = [source.device() for source in reader.list_sources(shifted, "mixed", "xdut", MIXED_PORTS)]
    assert devices == ["v.xdut.vtid_x1", "v.xdut.vtid_x2", "v.xdut.vtid_x3"]


def test_hierarchy_flattens_paths_and_ports():
    cell = netlist("hierarchy.spice")
    fets = reader.list_fets(cell, "top", "xamp", ("in", "out", "vdd", "0"))
    found = {".".join(fet.path): (fet.kind, fet.gate) for fet in fets}
    print(found)
    assert found == {
        "xamp.xleft.x0": ("n", "in"),
        "xamp.xleft.x1": ("p", "xamp.xleft.mid"),
        "xamp.xright.x0": ("n", "xamp.m"),
        "xamp.xright.x1": ("p", "xamp.xright.mid"),
    }
    shifted = reader.Netlist(reader.shift_gates(cell), "shifted")
    sources = reader.list_sources(shifted, "top", "xamp", ("in", "out", "vdd", "0"))
    assert sorted(source.device() for source in sources) == [
        "v.xamp.xleft.vtid_x0", "v.xamp.xleft.vtid_x1", "v.xamp.xright.vtid_x0", "v.xamp.xright.vtid_x1"]


def test_instance_parameters():
    fet = reader.list_fets(netlist("two_types.spice"), "mixed", "xdut", MIXED_PORTS)[2]
    assert fet.parameter("w") == pytest.approx(2)
    assert fet.parameter("l") == pytest.approx(1)
    with pytest.raises(ReaderError, match="no parameter nf"):
        fet.parameter("nf")


def test_netlist_without_fet_fails():
    with pytest.raises(ReaderError, match="holds no fet"):
        reader.list_fets(netlist("no_fet.spice"), "passives", "xdut", ("p", "m", "0"))


@pytest.mark.parametrize("name, message", [
    ("unknown_device.spice", "unknown device made_up_device"),
    ("unknown_element.spice", "unknown device E1"),
])
def test_unknown_device_fails(name, message):
    with pytest.raises(ReaderError, match=message):
        netlist(name)


@pytest.mark.parametrize("name, message", [
    ("garbled_continuation.spice", "continuation line"),
    ("garbled_ends.spice", ".ends other closes cell"),
    ("garbled_open.spice", "has no .ends"),
    ("garbled_nodes.spice", "has 3 nodes, not 4"),
    ("garbled_param.spice", "cannot read parameter 'stray'"),
    ("garbled_card.spice", "cannot read card .include"),
])
def test_garbled_netlist_fails(name, message):
    with pytest.raises(ReaderError, match=message):
        netlist(name)


def test_existing_shifted_name_fails():
    with pytest.raises(ReaderError, match="already exists"):
        reader.shift_gates(netlist("collision.spice"))


def test_wrong_connection_count_fails():
    with pytest.raises(ReaderError, match="5 ports, 4 connections"):
        reader.list_fets(netlist("two_types.spice"), "mixed", "xdut", MIXED_PORTS[:4])


def test_missing_cell_fails():
    with pytest.raises(ReaderError, match="no subcircuit absent"):
        reader.list_fets(netlist("two_types.spice"), "absent", "xdut", MIXED_PORTS)


def test_instance_loop_fails():
    with pytest.raises(ReaderError, match="instantiates itself"):
        reader.list_fets(netlist("garbled_loop.spice"), "first", "xdut", ("d", "g", "0", "0"))
