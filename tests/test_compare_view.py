"""Schematic against extracted layout page: hand values, the moved threshold and bad inputs."""

import re

import pytest

from tiara.sizing import corners as corner_list
from tiara.views import compare
from tiara.views.compare import CompareError, Pair
from conftest import ROOT

CONFIG = ROOT / "signoff" / "opamp_nmos.toml"
HEADER = "row,where,value,unit,netlist"
COMMIT = "abcdef1"
NAMES = [corner.name for corner in corner_list.locked()]


def rows():
    return compare.spec_rows(CONFIG, "opamp_nmos")


def values_text(netlist, changes=None, drop=(), extra=()):
    """A spec/values.csv holding every row of the configuration at 10.0, with changes by (row, where)."""
    lines = [HEADER]
    for row in rows():
        if row.layout_only:
            continue
        places = list(row.corners)
        if row.spread:
            places = [f'"{name}, 3sigma of 40 samples"' for name in row.corners for _ in (0, 1)]
        for index, where in enumerate(places):
            if (row.name, where) in drop:
                continue
            value = (changes or {}).get((row.name, where), (-2.0 if index % 2 == 0 else 3.0) if row.spread else 10.0)
            lines.append(f"{row.name},{where},{value},{row.unit},{netlist}")
    lines += extra
    return "\n".join(lines) + "\n"


def write_page(tmp_path, schematic, extracted, block="opamp_nmos"):
    paths = []
    for name, text in (("schematic", schematic), ("extracted", extracted)):
        path = tmp_path / f"{name}.csv"
        path.write_text(text)
        paths.append(str(path))
    out = tmp_path / "compare.rst"
    code = compare.main([block, *paths, str(out), "--commit", COMMIT, "--schematic-run", "sim schematic",
                         "--run", "sim extracted"])
    return code, out


def test_every_row_of_the_configuration_is_compared(tmp_path):
    code, out = write_page(tmp_path, values_text("schematic"), values_text("layout"))
    text = out.read_text()
    print(text)
    assert code == 0
    for row in rows():
        if not row.layout_only:
            assert f"\n{row.name} " in text
    assert "tail_current" in [row.name for row in rows()]
    assert "No row moved by more than 2 percent." in text
    assert "\narea " not in text and "Not compared: area, a figure of the drawn layout" in text
    assert f"commit {COMMIT}" in text and "``sim schematic``" in text and "``sim extracted``" in text


@pytest.mark.parametrize("block, make", [("opamp_nmos", "make compare"), ("opamp_pmos", "make compare BLOCK=opamp_pmos")])
def test_page_names_its_make_command(tmp_path, block, make):
    # the dual's rows carry the same names and corners as the NMOS op-amp's
    assert [row.name for row in compare.spec_rows(ROOT / "signoff" / f"{block}.toml", block)] == [row.name for row in rows()]
    code, out = write_page(tmp_path, values_text("schematic"), values_text("layout"), block)
    text = out.read_text()
    assert code == 0
    assert f"rebuild with {make}." in text and f"The tables of {block} were made by ``{make}`` at commit" in text


def test_drawn_row_of_a_whole_run_is_left_out(tmp_path):
    # a whole signoff run also holds the bounding box; signoff sim does not
    extracted = values_text("layout", extra=["area,the bounding box of opamp_nmos,9000,um2,layout"])
    code, out = write_page(tmp_path, values_text("schematic"), extracted)
    assert code == 0
    assert "9000" not in out.read_text() and "Not compared: area" in out.read_text()


def test_change_by_hand(tmp_path):
    # GB at fs_hot from 1.130 to 1.068 MHz: -0.062 MHz, -5.487 percent
    pair = Pair("fs_hot", 1.130, 1.068)
    print(f"difference {pair.difference:.4f}, change {pair.percent:.3f} %")
    assert pair.difference == pytest.approx(-0.062, abs=1e-12)
    assert pair.percent == pytest.approx(-5.4867, abs=1e-4)
    assert pair.moved

    # a negative figure moves against its own size
    assert Pair("tt_room", -3.0, -3.3).percent == pytest.approx(-10.0)
    assert Pair("tt_room", -3.0, -2.7).percent == pytest.approx(10.0)


@pytest.mark.parametrize("extracted, moved", [(10.2001, True), (10.1999, False), (9.7999, True), (9.8001, False)])
def test_moved_threshold(tmp_path, extracted, moved):
    code, out = write_page(tmp_path, values_text("schematic"),
                           values_text("layout", {("unity_gain_freq", "ss_hot"): extracted}))
    text = out.read_text()
    print(f"10 to {extracted}: {'moved' if moved else 'held'}")
    assert code == 0
    assert ("Rows that moved by more than 2 percent: unity_gain_freq." in text) == moved
    line = [item for item in text.split("\nunity_gain_freq (MHz)")[1].splitlines() if item.startswith("ss_hot")][0]
    assert line.rstrip().endswith("yes") == moved


@pytest.mark.parametrize("first, second", [(("a", 10.0, 9.7), ("b", 10.0, 10.5)), (("b", 10.0, 10.5), ("a", 10.0, 9.7))])
def test_largest_change_in_either_order(first, second):
    pairs = [Pair(*first), Pair(*second)]
    assert compare.largest_change(pairs).where == "b"


def test_largest_change_of_a_negative_move(tmp_path):
    code, out = write_page(tmp_path, values_text("schematic"), values_text("layout", {
        ("phase_margin", "tt_cold"): 10.5, ("phase_margin", "ff_hot"): 9.0}))
    summary = out.read_text().split("\nphase_margin ")[1].splitlines()[0]
    print(summary)
    assert code == 0
    assert "-10.00 %" in summary and "ff_hot" in summary


def test_spread_ends_are_compared_apart(tmp_path):
    code, out = write_page(tmp_path, values_text("schematic"), values_text("layout", {
        ("input_offset", '"tt_room, 3sigma of 40 samples"'): -2.5}))
    text = out.read_text()
    print(text.split("\ninput_offset (mV)")[1])
    assert code == 0
    assert "tt_room, mean - 3 sigma" in text and "tt_room, mean + 3 sigma" in text
    assert "Rows that moved by more than 2 percent: input_offset." in text


@pytest.mark.parametrize("schematic, extracted, message", [
    (values_text("schematic", drop={("dc_gain", "sf_cold")}), values_text("layout"), "no figure at \\['sf_cold'\\]"),
    (values_text("schematic"), values_text("layout", {("phase_margin", "tt_room"): "6O.1"}), "not a number"),
    (values_text("schematic"), values_text("layout", {("phase_margin", "tt_room"): "nan"}), "not a finite number"),
    (values_text("layout"), values_text("layout"), "is of the layout netlist, not the schematic"),
    (values_text("schematic"), values_text("schematic"), "row supply_current is of the schematic netlist, not the layout"),
    (values_text("schematic", drop={("tail_current", name) for name in NAMES}), values_text("layout"),
     "no values of row tail_current"),
    (values_text("schematic"), values_text("layout", extra=["dc_gain,tt_room,10.0,dB,layout"]),
     "more than one figure at \\['tt_room'\\]"),
    (values_text("schematic").replace('input_offset,"tt_room, 3sigma of 40 samples",-2.0,mV,schematic\n', ""),
     values_text("layout"), "holds 1 values at tt_room"),
    (values_text("schematic"), values_text("layout", extra=['input_offset,"tt_hot, 3sigma of 40 samples",1,mV,layout']),
     "spread at tt_hot"),
    ("", values_text("layout"), "empty"),
    ("row,where\n", values_text("layout"), "header"),
])
def test_bad_runs_fail(tmp_path, capsys, schematic, extracted, message):
    code, _ = write_page(tmp_path, schematic, extracted)
    error = capsys.readouterr().err
    print(error)
    assert code == 2
    assert re.search(message, error)


def test_missing_run_fails(tmp_path, capsys):
    out = tmp_path / "compare.rst"
    (tmp_path / "extracted.csv").write_text(values_text("layout"))
    code = compare.main(["opamp_nmos", str(tmp_path / "none.csv"), str(tmp_path / "extracted.csv"), str(out),
                         "--commit", COMMIT, "--schematic-run", "sim", "--run", "sim"])
    assert code == 2
    assert "file missing" in capsys.readouterr().err
    assert not out.exists()


def test_garbled_configuration_fails(tmp_path, capsys):
    config = tmp_path / "opamp_nmos.toml"
    config.write_text(CONFIG.read_text().replace('name = "tail_current"', 'name = "tail_current'))
    (tmp_path / "schematic.csv").write_text(values_text("schematic"))
    (tmp_path / "extracted.csv").write_text(values_text("layout"))
    code = compare.main(["opamp_nmos", str(tmp_path / "schematic.csv"), str(tmp_path / "extracted.csv"),
                         str(tmp_path / "out.rst"), "--config", str(config), "--commit", COMMIT,
                         "--schematic-run", "sim", "--run", "sim"])
    assert code == 2
    assert str(config) in capsys.readouterr().err


@pytest.mark.parametrize("include, message", [('include = "signoff/nokit.limits.toml"', "not signoff/opamp_nmos.limits.toml"),
                                              ("", "includes None")])
def test_configuration_without_the_locked_file_fails(tmp_path, include, message):
    config = tmp_path / "opamp_nmos.toml"
    config.write_text(CONFIG.read_text().replace('include = "signoff/opamp_nmos.limits.toml"', include))
    with pytest.raises(CompareError, match=message):
        compare.spec_rows(config, "opamp_nmos")


def test_bound_that_is_not_a_number_fails(tmp_path):
    config = tmp_path / "opamp_nmos.toml"
    config.write_text(CONFIG.read_text().replace("min = 0.99", 'min = "0.99"'))
    with pytest.raises(CompareError, match="row tail_current has min = '0.99'"):
        compare.spec_rows(config, "opamp_nmos")
