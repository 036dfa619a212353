"""Threshold-shift grid views: reading a run, the worst points and the written files."""

import csv

import pytest

from tiara.benches import tid
from tiara.sizing import corners
from tiara.views import tid_map
from tiara.views.mc import TableError

POINTS = tid.grid({"tid_n_low": -0.1, "tid_n_high": 0.05, "tid_p_high": 0.1, "tid_step": 0.025})


def point_rows(corner, frequency=1.2, gain=65.0, low=None):
    """Rows of one corner, every value even except the low ones given as {(dvn_mv, dvp_mv): (column, value)}."""
    rows = []
    for point in POINTS:
        row = {"corner": corner, "dvn_mv": round(point.dvn * 1000), "dvp_mv": round(point.dvp * 1000), "dc_gain": gain,
               "unity_gain_freq": frequency, "phase_margin": 66.0, "supply_current": 7.0, "tail_current": 1.3,
               "gm1": 15.0, "gm6": 60.0, "vds1": 400.0, "vds5": 200.0, "gds2": 20.0, "gds4": 15.0, "gds6": 900.0,
               "gds7": 600.0}
        for column, value in (low or {}).get((row["dvn_mv"], row["dvp_mv"]), ()):
            row[column] = value
        rows.append(row)
    return rows


def write_corner(folder, corner, rows, columns=tid_map.COLUMNS):
    (folder / corner).mkdir(parents=True, exist_ok=True)
    with open(folder / corner / tid_map.POINTS_FILE, "w", newline="") as out:
        writer = csv.DictWriter(out, fieldnames=columns, extrasaction="ignore")
        writer.writeheader()
        writer.writerows(rows)


@pytest.fixture
def run(tmp_path):
    folder = tmp_path / "tid"
    for corner in corners.locked():
        low = {}
        if corner.name == "fs_hot":
            low = {(50, 0): [("unity_gain_freq", 0.99)]}
        if corner.name == "sf_cold":
            low = {(-100, 100): [("dc_gain", 57.9)], (-100, 75): [("vds1", 88.0)]}
        write_corner(folder, corner.name, point_rows(corner.name, low=low))
    return folder


def test_run_reads_and_finds_the_worst_points(run):
    data = tid_map.read_run(run, corners.locked(), 35)
    assert list(data) == [corner.name for corner in corners.locked()]
    assert tid_map.worst_corner(data, "unity_gain_freq") == "fs_hot"
    assert tid_map.worst_corner(data, "dc_gain") == "sf_cold"
    rows = {row[0]: row for row in tid_map.table_rows(data)}
    assert rows["fs_hot"][1:3] == ("0.990", "+50, +0")
    assert rows["sf_cold"][3:7] == ("57.9", "-100, +100", "88", "200")
    text = tid_map.document("opamp_nmos", data, "signoff sim x", "abc1234")
    print(text)
    assert "0.990 MHz at fs_hot (nfet +50 mV, pfet +0 mV), against 0.5 MHz" in text
    assert "57.9 dB at sf_cold (nfet -100 mV, pfet +100 mV), against 50 dB" in text


@pytest.mark.parametrize("first, second", [(0.9, 1.1), (1.1, 0.9)])
def test_worst_corner_in_either_order(first, second):
    data = {"a": point_rows("a", frequency=first), "b": point_rows("b", frequency=second)}
    assert tid_map.worst_corner(data, "unity_gain_freq") == ("a" if first < second else "b")
    rows = [{"vds1": first}, {"vds1": second}]
    assert tid_map.least(rows, "vds1")["vds1"] == min(first, second)


def test_missing_or_extra_corner_fails(run):
    (run / "fs_hot" / tid_map.POINTS_FILE).unlink()
    with pytest.raises(TableError, match="file missing"):
        tid_map.read_run(run, corners.locked(), 35)
    (run / "fs_hot").rmdir()
    with pytest.raises(TableError, match=r"corners missing \['fs_hot'\]"):
        tid_map.read_run(run, corners.locked(), 35)
    (run / "fs_hot").mkdir()
    (run / "nokit_hot").mkdir()
    with pytest.raises(TableError, match=r"corners not locked \['nokit_hot'\]"):
        tid_map.read_run(run, corners.locked(), 35)


def test_garbled_tables_fail(tmp_path):
    rows = point_rows("tt_room")
    write_corner(tmp_path, "tt_room", rows[:34])
    with pytest.raises(TableError, match="34 grid points, not 35"):
        tid_map.read_points(tmp_path / "tt_room" / tid_map.POINTS_FILE, "tt_room", 35)
    write_corner(tmp_path, "tt_room", rows[:34] + rows[:1])
    with pytest.raises(TableError, match="appears twice"):
        tid_map.read_points(tmp_path / "tt_room" / tid_map.POINTS_FILE, "tt_room", 35)
    write_corner(tmp_path, "tt_room", rows[:10] + [dict(rows[10], gm1="x")] + rows[11:])
    with pytest.raises(TableError, match="line 12: a value is missing or not a number"):
        tid_map.read_points(tmp_path / "tt_room" / tid_map.POINTS_FILE, "tt_room", 35)
    write_corner(tmp_path, "tt_room", rows[:10] + [dict(rows[10], dc_gain="nan")] + rows[11:])
    with pytest.raises(TableError, match="not finite"):
        tid_map.read_points(tmp_path / "tt_room" / tid_map.POINTS_FILE, "tt_room", 35)
    write_corner(tmp_path, "tt_room", rows, columns=tid_map.COLUMNS[:-1])
    with pytest.raises(TableError, match="columns"):
        tid_map.read_points(tmp_path / "tt_room" / tid_map.POINTS_FILE, "tt_room", 35)
    write_corner(tmp_path, "tt_room", rows, columns=tid_map.COLUMNS[:-4])
    with pytest.raises(TableError, match="columns"):
        tid_map.read_points(tmp_path / "tt_room" / tid_map.POINTS_FILE, "tt_room", 35)
    write_corner(tmp_path, "tt_room", point_rows("tt_hot"))
    with pytest.raises(TableError, match="in the folder of tt_room"):
        tid_map.read_points(tmp_path / "tt_room" / tid_map.POINTS_FILE, "tt_room", 35)


def test_command_writes_its_files(run, tmp_path):
    out = tmp_path / "out"
    out.mkdir()
    files = [out / "table.rst", out / "map.png", out / "points.csv"]
    assert tid_map.main(["opamp_nmos", str(run), *map(str, files), "--commit", "abc1234", "--run", "make tid"]) == 0
    assert files[1].stat().st_size > 10000
    with open(files[2]) as table:
        written = list(csv.DictReader(table))
    assert [row["corner"] for row in written] == ["fs_hot"] * 35 + ["sf_cold"] * 35
    assert "Made by ``make tid`` at commit abc1234" in files[0].read_text()


def test_dual_page_names_its_make_command(run):
    text = tid_map.document("opamp_pmos", tid_map.read_run(run, corners.locked("opamp_pmos"), 35), "signoff sim x", "abc1234")
    print(text.splitlines()[2])
    assert "rebuild with make tid BLOCK=opamp_pmos." in text
    assert "Made by ``make tid BLOCK=opamp_pmos`` at commit abc1234" in text
    assert "Least VSD1 (mV)  Least VSD5 (mV)" in text and "VDS" not in text
    assert "Least VDS1 (mV)  Least VDS5 (mV)" in tid_map.document("opamp_nmos", tid_map.read_run(run, corners.locked(), 35),
                                                                  "signoff sim x", "abc1234")


def test_command_refuses_a_bad_commit_or_run(run, tmp_path):
    files = [str(tmp_path / name) for name in ("table.rst", "map.png", "points.csv")]
    with pytest.raises(SystemExit):
        tid_map.main(["opamp_nmos", str(run), *files, "--commit", "latest", "--run", "make tid"])
    (run / "tt_room" / tid_map.POINTS_FILE).write_text("corner\n")
    assert tid_map.main(["opamp_nmos", str(run), *files, "--commit", "abc1234", "--run", "make tid"]) == 1
    assert not (tmp_path / "table.rst").exists()
