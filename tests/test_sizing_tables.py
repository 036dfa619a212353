"""gm/Id tables, passive fits and corner grids."""

import ast
import math
import os
import re
import runpy
import shutil
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT
from tiara import kit
from tiara.sizing import corners, gmid, spice
from tiara.sizing.corners import CornerError
from tiara.sizing.gmid import VDS_VALUES, VGS_START, VSB_STOP, Run
from tiara.sizing.table_format import Geometry, TableError
from tiara.sizing.tables import (INVERSION_LEVELS, OutsideTable, Tables, inversion_level, slope_factor,
                                 summary_rows)
from tiara.ngspice import NUMBER

PAIR = Geometry("n", 4, 3)
LOAD = Geometry("p", 8, 4)
THERMAL = 8.617333e-5 * (27 + 273.15)

# hand values of the kit's res_high_po_0p35 and cap_mim_m3_1 at typical, the
# head being 345.8 ohm/sq over 0.51 um; the model narrows the 0.35 um body, so
# the fit reads about 7 percent above them
SHEET = 325.0
HEAD = 680.0
BODY_WIDTH = 0.35
END_LENGTH = 0.247
MIM_AREA = 2e-15
MIM_GROWTH = 0.15


@pytest.fixture(scope="module")
def characterised(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gmid")
    gmid.characterise(folder, runs=[Run("tt", 27, "typical"), Run("tt", 27, "low")], jobs=2)
    return folder


@pytest.fixture(scope="module")
def table(characterised):
    return Tables(characterised).fets("tt", 27)


def simulate(folder, decks):
    """Run small decks at once in hsa mode and return the values each printed."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\n")
    started = {}
    for name, text in decks.items():
        (folder / f"{name}.sp").write_text(text)
        log = open(folder / f"{name}.log", "w")
        started[name] = (log, subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                               stderr=subprocess.STDOUT, env=dict(os.environ, OMP_NUM_THREADS="1")))
    values = {}
    for name, (log, process) in started.items():
        assert process.wait() == 0, f"ngspice failed on {name}.sp"
        log.close()
        text = (folder / f"{name}.log").read_text(errors="replace")
        assert "Compatibility modes selected: hs" in text, f"{name}.sp ran without hsa mode"
        values[name] = {key: float(value) for key, value in re.findall(rf"^(\w+) = ({NUMBER})\s*$", text, re.M)}
    return values


def control(prints):
    lines = [".control", "set numdgt = 12", "op"]
    lines += [f"let {name} = {vector}" for name, vector in prints.items()]
    lines += [f"print {name}" for name in prints]
    return "\n".join(lines + [".endc", ".end", ""])


def inner(kind, instance):
    return f"@m.{instance}.m{kit.DEVICES[kind]}"


def copy_file(characterised, tmp_path, name, run="tt_27_typical"):
    (tmp_path / run).mkdir()
    return shutil.copy(characterised / run / name, tmp_path / run / name)


def rewrite(path, change):
    with np.load(path) as data:
        arrays = {key: np.array(data[key]) for key in data.files}
    change(arrays)
    np.savez(path, **arrays)


# trimmed models

def test_trimmed_models_match_the_full_library(tmp_path):
    devices = "\n".join([
        "vgn ng 0 0.45", "vdn nd 0 0.6",
        f"xn nd ng 0 0 {PAIR.model} L=3 W=8 nf=2",
        "vgp pg 0 -0.45", "vdp pd 0 -0.6",
        f"xp pd pg 0 0 {LOAD.model} L=4 W=16 nf=2",
    ])
    prints = control({"nfet": f"{inner('n', 'xn')}[id]", "pfet": f"{inner('p', 'xp')}[id]"})
    trimmed = "\n".join(["* trimmed models", *spice.model_lines("tt"), devices, prints])
    full = "\n".join(["* full library", f".lib {spice.library()} tt", devices, prints])
    values = simulate(tmp_path, {"trimmed": trimmed, "full": full})
    worst = max(abs(values["trimmed"][kind] / values["full"][kind] - 1) for kind in ("nfet", "pfet"))
    print(f"trimmed against full tt library: nfet {values['trimmed']['nfet']:.6g} A, "
          f"pfet {values['trimmed']['pfet']:.6g} A, worst difference {worst:.1e}")
    for kind in ("nfet", "pfet"):
        assert values["trimmed"][kind] == pytest.approx(values["full"][kind], rel=1e-6)


# tables against ngspice

def test_table_matches_an_operating_point(table, tmp_path):
    between = dict(vgs=0.455, vds=0.55, vsb=0.25)
    devices = "\n".join([
        "vgn ng 0 0.45", "vdn nd 0 0.6", "vbn nb 0 -0.2",
        f"xn nd ng 0 nb {PAIR.model} L=3 W=4 nf=1",
        f"vgm mg 0 {between['vgs']}", f"vdm md 0 {between['vds']}", f"vbm mb 0 {-between['vsb']}",
        f"xm md mg 0 mb {PAIR.model} L=3 W=4 nf=1",
        "vgp pg 0 -0.45", "vdp pd 0 -0.6", "vbp pb 0 0.2",
        f"xp pd pg 0 pb {LOAD.model} L=4 W=8 nf=1",
    ])
    prints = control({"nid": f"{inner('n', 'xn')}[id]", "ngm": f"{inner('n', 'xn')}[gm]",
                      "mid": f"{inner('n', 'xm')}[id]",
                      "pid": f"{inner('p', 'xp')}[id]", "pgm": f"{inner('p', 'xp')}[gm]"})
    values = simulate(tmp_path, {"point": "\n".join(["* table check", *spice.model_lines("tt"), devices, prints])})["point"]
    pair, load = table.at(PAIR, 0.45, 0.6, 0.2), table.at(LOAD, 0.45, 0.6, 0.2)
    middle = table.at(PAIR, **between)
    print(f"table against ngspice at 0.45/0.6/0.2 V: nfet id {pair['id']:.6g} A, pfet id {load['id']:.6g} A; "
          f"between grid points {middle['id']:.6g} A against {values['mid']:.6g} A")
    assert 0.6 in VDS_VALUES
    assert pair["id"] == pytest.approx(values["nid"], rel=1e-4)
    assert pair["gm"] == pytest.approx(values["ngm"], rel=1e-4)
    assert load["id"] == pytest.approx(abs(values["pid"]), rel=1e-4)
    assert load["gm"] == pytest.approx(abs(values["pgm"]), rel=1e-4)
    assert middle["id"] == pytest.approx(values["mid"], rel=0.02)


# solver

@pytest.mark.parametrize("geometry", [PAIR, LOAD], ids=lambda geometry: geometry.label)
def test_solve_inverts_current(table, geometry):
    cases = [(current, vds, vsb) for current in (1e-11, 1e-9, 1e-7, 2e-6) for vds, vsb in ((0.6, 0.1), (0.55, 0.15))]
    for current, vds, vsb in cases:
        vgs = table.solve(geometry, current, vds, vsb)["vgs"]
        assert table.current(geometry, vgs, vds, vsb) == pytest.approx(current, rel=1e-9)
    print(f"{geometry.label}: current(solve(i)) equals i at {len(cases)} points")


# lookups past the edges

@pytest.mark.parametrize("vgs, vds, vsb", [
    (0.45, 1.201, 0.0),
    (0.45, VDS_VALUES[0] - 0.001, 0.0),
    (0.45, 0.6, VSB_STOP + 0.001),
    (VGS_START - 0.001, 0.6, 0.0),
    (1.201, 0.6, 0.0),
])
def test_lookup_past_an_edge_fails(table, vgs, vds, vsb):
    print(f"lookup at vgs {vgs}, vds {vds}, vsb {vsb} V refused")
    with pytest.raises(OutsideTable):
        table.at(PAIR, vgs, vds, vsb)
    with pytest.raises(OutsideTable):
        table.current(PAIR, vgs, vds, vsb)


@pytest.mark.parametrize("vds, vsb", [(1.201, 0.0), (VDS_VALUES[0] - 0.001, 0.0), (0.6, VSB_STOP + 0.001)])
def test_solve_past_an_edge_fails(table, vds, vsb):
    print(f"solve at vds {vds}, vsb {vsb} V refused")
    with pytest.raises(OutsideTable):
        table.solve(PAIR, 1e-7, vds, vsb)


def test_current_past_the_table_fails(table):
    largest = table.current(PAIR, 1.2, 0.6, 0.1)
    smallest = table.current(PAIR, table.vgs[0], 0.6, 0.1)
    print(f"currents just past {smallest:.3g} to {largest:.3g} A refused")
    with pytest.raises(OutsideTable, match="outside the table"):
        table.solve(PAIR, largest * 1.001, 0.6, 0.1)
    with pytest.raises(OutsideTable, match="outside the table"):
        table.solve(PAIR, smallest * 0.999, 0.6, 0.1)


@pytest.mark.parametrize("current", [0.0, -1e-7, math.nan])
def test_current_that_is_not_a_current_fails(table, current):
    print(f"finger current {current} A refused")
    with pytest.raises(TableError, match="cannot be looked up"):
        table.solve(PAIR, current, 0.6, 0.1)


# passives

def test_passives_match_hand_values(characterised):
    tables = Tables(characterised)
    typical, low = tables.passives("tt", 27, "typical"), tables.passives("tt", 27, "low")
    hand = SHEET * (40 + END_LENGTH) / BODY_WIDTH + HEAD
    resistance = typical.resistance(40)
    capacitance = typical.capacitance(10)
    print(f"res 40 um {resistance:.0f} ohm against {hand:.0f}, low {low.resistance(40):.0f}; "
          f"mim 10 um {capacitance * 1e15:.2f} fF, low {low.capacitance(10) * 1e15:.2f}")
    assert resistance == pytest.approx(hand, rel=0.1)
    assert 0.8 <= low.resistance(40) / resistance <= 0.9
    assert typical.resistance(40, 3) == pytest.approx(3 * resistance)
    assert capacitance == pytest.approx(MIM_AREA * (10 + MIM_GROWTH) ** 2, rel=0.01, abs=0)
    assert low.capacitance(10) < capacitance
    assert typical.capacitance(10, 4) == pytest.approx(4 * capacitance, abs=0)


# garbled fet tables

def test_fet_table_missing_fails(tmp_path):
    (tmp_path / "tt_27_typical").mkdir()
    print("missing fets.npz refused")
    with pytest.raises(TableError, match="table missing"):
        Tables(tmp_path).fets("tt", 27)


def test_fet_table_truncated_fails(characterised, tmp_path):
    path = copy_file(characterised, tmp_path, "fets.npz")
    data = path.read_bytes()
    path.write_bytes(data[:len(data) // 2])
    print(f"fets.npz cut to {len(data) // 2} bytes refused")
    with pytest.raises(TableError, match="garbled table"):
        Tables(tmp_path).fets("tt", 27)


def change_fets(characterised, tmp_path, change):
    path = copy_file(characterised, tmp_path, "fets.npz")
    rewrite(path, change)
    return Tables(tmp_path)


def test_fet_table_without_a_quantity_fails(characterised, tmp_path):
    tables = change_fets(characterised, tmp_path, lambda arrays: arrays.pop("N4_3/gm"))
    print("fets.npz without N4_3/gm refused")
    with pytest.raises(TableError, match="N4_3/gm missing"):
        tables.fets("tt", 27)


def test_fet_table_with_nan_fails(characterised, tmp_path):
    def change(arrays):
        arrays["P8_4/cgg"][2, 3, 40] = math.nan

    tables = change_fets(characterised, tmp_path, change)
    print("fets.npz with a NaN in P8_4/cgg refused")
    with pytest.raises(TableError, match="P8_4/cgg .*not finite"):
        tables.fets("tt", 27)


def test_fet_table_with_flat_current_fails(characterised, tmp_path):
    def change(arrays):
        arrays["N4_3/id"][:, :, 60] = arrays["N4_3/id"][:, :, 59]

    tables = change_fets(characterised, tmp_path, change)
    print("fets.npz with a current that stops rising refused")
    with pytest.raises(TableError, match="N4_3 does not rise"):
        tables.fets("tt", 27)


def test_fet_table_with_uneven_axis_fails(characterised, tmp_path):
    def change(arrays):
        arrays["vgs"][5] += 0.003

    tables = change_fets(characterised, tmp_path, change)
    print("fets.npz with an uneven vgs axis refused")
    with pytest.raises(TableError, match="vgs is not evenly spaced"):
        tables.fets("tt", 27)


# garbled passive tables

def test_passive_table_missing_fails(tmp_path):
    (tmp_path / "tt_27_low").mkdir()
    print("missing passives.csv refused")
    with pytest.raises(TableError, match="table missing"):
        Tables(tmp_path).passives("tt", 27, "low")


@pytest.mark.parametrize("what, pattern, new, message", [
    ("a wrong header", r"^device,size,value$", "device,length,value", "header"),
    ("a word for a value", r"^res,10,.*$", "res,10,many", "garbled row"),
    ("no mim 20 row", r"^mim,20,.*\n", "", r"no value for \('mim', 20.0\)"),
], ids=["header", "word", "missing-row"])
def test_garbled_passive_table_fails(characterised, tmp_path, what, pattern, new, message):
    path = copy_file(characterised, tmp_path, "passives.csv", "tt_27_low")
    text, count = re.subn(pattern, new, path.read_text(), flags=re.M)
    assert count == 1
    path.write_text(text)
    print(f"passives.csv with {what} refused")
    with pytest.raises(TableError, match=message):
        Tables(tmp_path).passives("tt", 27, "low")


# wrdata and log readers

@pytest.mark.parametrize("text, message", [
    (None, "file missing"),
    ("", "empty"),
    ("a b c\n1 2 3\n", "3 columns, expected 4"),
    ("a b c d\n1 2 3 4\n1 2 banana 4\n", ":3: cannot read line"),
], ids=["missing", "empty", "columns", "word"])
def test_garbled_wrdata_fails(tmp_path, text, message):
    path = tmp_path / "n_1.txt"
    if text is not None:
        path.write_text(text)
    print(f"wrdata file refused: {message}")
    with pytest.raises(TableError, match=message):
        gmid.read_wrdata(path, 4)


def test_log_without_passives_fails():
    print("log without passive lines refused")
    with pytest.raises(TableError, match="no value printed for res 10, res 100, mim 10, mim 20"):
        gmid.read_passives("Note: Simulation executed from .control section\n", "gmid.log")


def test_garbled_passive_line_fails():
    print("garbled passive line refused")
    with pytest.raises(TableError, match="cannot read passive line: passive res 10 lots"):
        gmid.read_passives("passive res 10 lots\n", "gmid.log")


def test_missing_table_folder_names_the_generator(tmp_path):
    print("missing table folder refused with the command that writes it")
    with pytest.raises(TableError, match=r"python -m tiara\.sizing\.gmid"):
        Tables(tmp_path / "absent")


def test_relative_output_folder_runs(monkeypatch, tmp_path):
    # make tables names its folder from the project's root
    monkeypatch.chdir(tmp_path)
    folders = gmid.characterise("build/gmid", runs=[Run("tt", 27, "low")], jobs=1)
    print("passives of tt_27_low written under a relative folder:", folders)
    assert (tmp_path / "build" / "gmid" / "tt_27_low" / "passives.csv").is_file()


# runpy warns that the module it runs as __main__ is imported already, which is the case under test
@pytest.mark.filterwarnings("ignore:'tiara.sizing.gmid' found in sys.modules:RuntimeWarning")
def test_command_writes_summary(monkeypatch, sizing_tables, tmp_path):
    # run the module as python -m does, on a copy of the session's tables and with no corner to characterise
    out = tmp_path / "gmid"
    shutil.copytree(sizing_tables, out)
    (out / "summary.csv").unlink()
    monkeypatch.setattr(spice, "PASSIVES", ())
    monkeypatch.setattr(sys, "argv", ["gmid", "--out", str(out), "--jobs", "1"])
    with pytest.raises(SystemExit) as exit_info:
        runpy.run_module("tiara.sizing.gmid", run_name="__main__")
    print(f"python -m tiara.sizing.gmid exited {exit_info.value.code}")
    assert exit_info.value.code == 0
    assert (out / "summary.csv").read_bytes() == (sizing_tables / "summary.csv").read_bytes()


def test_failed_ngspice_run_names_the_run(monkeypatch, tmp_path):
    missing = tmp_path / "nokit" / "models.spice"
    monkeypatch.setattr(gmid.spice, "model_lines", lambda process, passives="typical": [f".include {missing}"])
    print(f"characterisation with {missing.name} absent refused")
    with pytest.raises(TableError, match="tt_27_low"):
        gmid.characterise(tmp_path / "out", runs=[Run("tt", 27, "low")], jobs=1)


# module imports

SIZING = ROOT / "tiara" / "sizing"


def imported(path):
    """Every module that a source file of tiara.sizing imports, at module or function level."""
    names = set()
    for node in ast.walk(ast.parse(path.read_text(), str(path))):
        if isinstance(node, ast.Import):
            names.update(alias.name for alias in node.names)
        elif isinstance(node, ast.ImportFrom):
            base = node.module or ""
            if node.level:
                base = ".".join(["tiara", "sizing"][:3 - node.level] + ([base] if base else []))
            names.add(base)
            names.update(f"{base}.{alias.name}" for alias in node.names)
    return names


@pytest.mark.parametrize("arguments", [
    ["-c", "import tiara.sizing.tables"],
    ["-c", "import tiara.sizing.gmid"],
    ["-c", "import tiara.sizing.table_format"],
    ["-m", "tiara.sizing.gmid", "--help"],
], ids=["tables", "gmid", "table_format", "gmid-command"])
def test_module_loads_in_a_fresh_interpreter(arguments):
    result = subprocess.run([sys.executable, *arguments], cwd=ROOT, capture_output=True, text=True, timeout=120)
    print(f"python {' '.join(arguments)} exited {result.returncode}")
    assert result.returncode == 0, result.stderr[-2000:]


def test_tables_and_characterisation_import_one_way():
    found = {name: imported(SIZING / f"{name}.py") for name in ("gmid", "tables", "table_format")}
    for name, modules in found.items():
        print(f"{name}.py imports " + ", ".join(sorted(module for module in modules if module.startswith("tiara"))))
    assert {"tiara.sizing.table_format", "tiara.sizing.tables"} <= found["gmid"]
    assert "tiara.sizing.table_format" in found["tables"]

    # check that only gmid reaches over, and nothing reaches back
    assert "tiara.sizing.gmid" not in found["gmid"]
    assert "tiara.sizing.gmid" not in found["tables"]
    assert not {"tiara.sizing.gmid", "tiara.sizing.tables"} & found["table_format"]


@pytest.mark.parametrize("source, expected", [
    ("def write():\n    from tiara.sizing.tables import Tables\n", "tiara.sizing.tables"),
    ("from tiara.sizing import gmid\n", "tiara.sizing.gmid"),
    ("from .gmid import TableError\n", "tiara.sizing.gmid"),
    ("def run():\n    import tiara.sizing.gmid as gmid\n", "tiara.sizing.gmid"),
], ids=["function-level", "package-attribute", "relative", "plain"])
def test_import_reader_sees_every_form(tmp_path, source, expected):
    path = tmp_path / "module.py"
    path.write_text(source)
    print(f"{source.strip()!r} reads as an import of {expected}")
    assert expected in imported(path)


# inversion level

@pytest.mark.parametrize("ratio, level", [(1.0, 0.0), (0.5, 2.0), (2 / (1 + math.sqrt(5)), 1.0)])
def test_inversion_level_matches_ekv(ratio, level):
    slope = 1.3
    found = inversion_level(ratio / (slope * THERMAL), slope, THERMAL)
    print(f"gm n UT / Id = {ratio:.4f} gives level {found:.6f} against {level}")
    assert found == pytest.approx(level, abs=1e-9)


def test_inversion_level_above_weak_inversion_fails():
    print("gm n UT / Id = 1.01 refused")
    with pytest.raises(TableError, match="weak-inversion limit"):
        inversion_level(1.01 / (1.3 * THERMAL), 1.3, THERMAL)


@pytest.mark.parametrize("ratios", [[12.0, 20.0, 31.0], [31.0, 20.0, 12.0]])
def test_slope_factor_takes_the_largest_ratio(ratios):
    print(f"slope factor of {ratios} /V")
    assert slope_factor(ratios, THERMAL) == pytest.approx(1 / (31.0 * THERMAL))


def test_summary_of_the_pair(table):
    rows = summary_rows(table, PAIR, THERMAL)
    print("pair summary: " + ", ".join(f"IC {row['level']:g} at {row['vgs']:.3f} V" for row in rows)
          + f", n {rows[0]['slope']:.3f}")
    assert [row["level"] for row in rows] == list(INVERSION_LEVELS)
    assert all(low["vgs"] < high["vgs"] for low, high in zip(rows, rows[1:]))
    assert all(low["gm_id"] > high["gm_id"] for low, high in zip(rows, rows[1:]))
    assert 1.1 < rows[0]["slope"] < 1.6


# locked corners

def test_locked_corners():
    found = corners.locked("opamp_nmos")
    print(f"opamp_nmos: {len(found)} locked corners")
    assert len(found) == 15
    assert all(corner.params["vcm"] == 0.6 and corner.params["cload"] == 5e-12 for corner in found)


CORNER = 'name = "x_room"\nprocess = "tt"\ntemp = 27\nvdd = 1.2\n'


@pytest.mark.parametrize("what, text, message", [
    ("missing", None, "limits file missing"),
    ("not TOML", "[[corner]\nname = \n", r"x\.limits\.toml: "),
    ("without [[corner]]", 'kind = "analog"\n', r"no \[\[corner\]\]"),
    ("without vdd", "[[corner]]\n" + CORNER.replace("vdd = 1.2\n", ""), "a corner lacks 'vdd'"),
    ("with process nokit", "[[corner]]\n" + CORNER.replace('"tt"', '"nokit"'), "process 'nokit'"),
], ids=["missing", "not-toml", "no-corner", "no-vdd", "nokit"])
def test_bad_limits_file_fails(tmp_path, what, text, message):
    if text is not None:
        (tmp_path / "signoff").mkdir()
        (tmp_path / "signoff" / "x.limits.toml").write_text(text)
    print(f"limits file {what} refused")
    with pytest.raises(CornerError, match=message):
        corners.locked("x", root=tmp_path)


def test_crossings():
    found = corners.crossings(corners.locked("opamp_nmos")[0].params)
    print(f"{len(found)} crossings, passives {sorted({corner.passives for corner in found})}")
    assert len(found) == 40
    assert len({corner.name for corner in found}) == 40
    assert all(corner.passives in ("typical", "low", "high") for corner in found)


# threshold-shift grid

def test_grid_of_the_locked_parameters():
    points = corners.grid(corners.locked("opamp_nmos")[0].params)
    nfet = [round(-0.1 + 0.025 * index, 9) for index in range(7)]
    pfet = [round(0.025 * index, 9) for index in range(5)]
    print(f"{len(points)} grid points, nfet {nfet[0]} to {nfet[-1]} V, pfet {pfet[0]} to {pfet[-1]} V")
    assert points == [(dvn, dvp) for dvn in nfet for dvp in pfet]
    assert (0.0, 0.0) in points


@pytest.mark.parametrize("change, message", [
    (dict(tid_step=0), "must be above zero"),
    (dict(tid_step=-0.025), "must be above zero"),
    (dict(tid_n_low=0.001), "must hold zero"),
    (dict(tid_n_high=-0.001), "must hold zero"),
    (dict(tid_p_high=-0.001), "must not be below zero"),
    (dict(tid_step=0.03), "not a whole number"),
    (dict(tid_n_low=-0.125), "not 35"),
    (dict(tid_step=None), "missing: tid_step"),
    (dict(tid_p_high="0.1"), "is not a number"),
    (dict(tid_step=True), "is not a number"),
], ids=["step-zero", "step-negative", "n-low-above-zero", "n-high-below-zero", "p-high-below-zero",
        "step-uneven", "point-count", "missing", "string", "bool"])
def test_grid_past_an_end_fails(change, message):
    params = {key: value for key, value in (corners.locked("opamp_nmos")[0].params | change).items() if value is not None}
    print("grid with " + ", ".join(f"{key} removed" if value is None else f"{key} = {value!r}"
                                   for key, value in change.items()) + " refused")
    with pytest.raises(CornerError, match=message):
        corners.grid(params)
