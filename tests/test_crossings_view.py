"""Crossing configuration and table."""

import shutil
import tomllib

import pytest

from tiara.sizing import corners as corner_list
from tiara.views import crossings
from tiara.views.crossings import CrossingError
from conftest import ROOT, make_dry_run

CONFIG = ROOT / "signoff" / "crossings" / "opamp_nmos.toml"
DUAL_CONFIG = ROOT / "signoff" / "crossings" / "opamp_pmos.toml"
HEADER = "row,where,value,unit,netlist\n"
HEALTHY = {"supply_current": 6.0, "dc_gain": 65.0, "unity_gain_freq": 1.3, "phase_margin": 65.0}
UNITS = {"supply_current": "uA", "dc_gain": "dB", "unity_gain_freq": "MHz", "phase_margin": "deg"}


def crossing_names():
    return [corner.name for corner in corner_list.crossings({"cload": 5e-12, "vcm": 0.6})]


def ac_file(path, changes=None, drop=None):
    lines = []
    for row in crossings.AC_ROWS:
        for name in crossing_names() + ["tt_room"]:
            if (row, name) == drop:
                continue
            value = (changes or {}).get((row, name), HEALTHY[row])
            lines.append(f"{row},{name},{value},{UNITS[row]},schematic")
    path.write_text(HEADER + "\n".join(lines) + "\n")
    return path


def startup_files(folder, errors=None, rests=None, drop_log=None):
    folder.mkdir(parents=True, exist_ok=True)
    lines = []
    for name in crossings.STARTUP_CORNERS:
        lines.append(f"startup_error,{name},{(errors or {}).get(name, -0.02)},%,schematic")
        log = folder / "startup" / name / "run.log"
        log.parent.mkdir(parents=True, exist_ok=True)
        if name != drop_log:
            log.write_text(f"startup_error = -0.02\nstartup_rest = {(rests or {}).get(name, -0.02)}\n")
    values = folder / "values.csv"
    values.write_text(HEADER + "\n".join(lines) + "\n")
    return values


def table(tmp_path, ac, startup, block="opamp_nmos"):
    out = tmp_path / "table.rst"
    status = crossings.main(["table", block, str(ac), str(startup), str(out), "--commit", "abcdef0",
                             "--run", "signoff sim"])
    return status, out


def decks_of(data):
    return {entry["name"]: entry["deck"] for entry in data["bench"]}


def project_with_decks(tmp_path, block, sources):
    """A project root with a block's limits and the given decks in its deck folder."""
    (tmp_path / "signoff").mkdir()
    shutil.copy(ROOT / "signoff" / f"{block}.limits.toml", tmp_path / "signoff")
    folder = tmp_path / crossings.DECK_FOLDERS[block]
    folder.mkdir(parents=True)
    for name, source in sources.items():
        shutil.copy(source, folder / name)
    return tmp_path


# configuration
def test_committed_configuration_is_the_generators():
    assert CONFIG.read_text() == crossings.config_text("opamp_nmos")


def test_configuration_holds_every_crossing_with_its_passives():
    data = tomllib.loads(CONFIG.read_text())
    corners = {entry["name"]: entry for entry in data["corner"]}
    print(f"{len(corners)} crossings")
    assert list(corners) == crossing_names()
    assert len(corners) == 40
    for corner in corner_list.crossings({"cload": 5e-12, "vcm": 0.6}):
        entry = corners[corner.name]
        if corner.passives == "typical":
            assert "res" not in entry and "cap" not in entry
        else:
            assert entry["res"] == entry["cap"] == corner.passives
        assert (entry["process"], entry["temp"], entry["vdd"]) == (corner.process, corner.temp, corner.vdd)
        assert entry["params"] == {"cload": 5e-12, "vcm": 0.6}
    assert data["include"] == "signoff/opamp_nmos.limits.toml"


def test_configuration_names_the_nmos_decks():
    data = tomllib.loads(CONFIG.read_text())
    print(decks_of(data))
    assert decks_of(data) == {"ac": "benches/ac.sp", "startup": "benches/startup.sp"}
    assert data["library"]["cells"] == ["opamp_nmos"]


def test_dual_configuration_names_its_own_decks_and_limits():
    text = crossings.config_text("opamp_pmos")
    data = tomllib.loads(text)
    print(text[:400])
    assert decks_of(data) == {"ac": "benches/opamp_pmos/ac.sp", "startup": "benches/opamp_pmos/startup.sp"}
    assert data["include"] == "signoff/opamp_pmos.limits.toml"
    assert data["name"] == "opamp_pmos_crossings"
    assert data["library"]["cells"] == ["opamp_pmos"] and data["library"]["layout"] == ""
    assert [entry["name"] for entry in data["corner"]] == crossing_names()
    assert "run by make crossings BLOCK=opamp_pmos" in text
    assert "opamp_nmos" not in text


def test_written_dual_configuration_is_the_generators():
    if not DUAL_CONFIG.exists():
        pytest.fail(f"{DUAL_CONFIG} is missing; write it with python -m tiara.views.crossings config opamp_pmos")
    assert DUAL_CONFIG.read_text() == crossings.config_text("opamp_pmos")


def test_unknown_block_has_no_decks():
    with pytest.raises(CrossingError, match="no crossing decks for nokit"):
        crossings.config_text("nokit")


def test_missing_deck_fails(tmp_path):
    root = project_with_decks(tmp_path, "opamp_pmos", {"ac.sp": ROOT / "benches" / "opamp_pmos" / "ac.sp"})
    with pytest.raises(CrossingError, match="startup.sp: No such file"):
        crossings.config_text("opamp_pmos", root=root)


def test_deck_of_the_other_block_fails(tmp_path):
    # the NMOS decks copied into the dual's folder without the cell renamed
    root = project_with_decks(tmp_path, "opamp_pmos", {"ac.sp": ROOT / "benches" / "ac.sp",
                                                       "startup.sp": ROOT / "benches" / "startup.sp"})
    with pytest.raises(CrossingError, match="ac.sp: no instance of opamp_pmos"):
        crossings.config_text("opamp_pmos", root=root)


def test_renamed_decks_pass_in_a_copy(tmp_path):
    root = project_with_decks(tmp_path, "opamp_pmos", {name: ROOT / "benches" / "opamp_pmos" / name
                                                       for name in ("ac.sp", "startup.sp")})
    assert crossings.config_text("opamp_pmos", root=root) == crossings.config_text("opamp_pmos")


# judging a crossing
@pytest.mark.parametrize("row, value, missed", [
    ("supply_current", 8.001, "supply_current over 8 uA"),
    ("supply_current", 7.999, None),
    ("dc_gain", 59.99, "dc_gain under 60 dB"),
    ("dc_gain", 60.01, None),
    ("unity_gain_freq", 0.999, "unity_gain_freq under 1 MHz"),
    ("unity_gain_freq", 1.001, None),
    ("phase_margin", 54.99, "phase_margin under 55 deg"),
    ("phase_margin", 55.01, None),
])
def test_value_just_past_each_limit_is_a_miss(row, value, missed):
    bounds = {name: crossings.row_bounds("opamp_nmos", name) for name in crossings.AC_ROWS}
    found = crossings.misses({**HEALTHY, row: value}, bounds)
    print(f"{row} = {value}: {found or 'holds'}")
    assert found == ([missed] if missed else [])


def test_every_missed_row_is_named():
    bounds = {name: crossings.row_bounds("opamp_nmos", name) for name in crossings.AC_ROWS}
    found = crossings.misses({**HEALTHY, "supply_current": 9.0, "unity_gain_freq": 0.8}, bounds)
    assert found == ["supply_current over 8 uA", "unity_gain_freq under 1 MHz"]


# whole table
def test_healthy_runs_hold(tmp_path):
    status, out = table(tmp_path, ac_file(tmp_path / "ac.csv"), startup_files(tmp_path / "startup"))
    text = out.read_text()
    print(text[-600:])
    assert status == 0
    assert "40 of 40 crossings hold every row" in text
    for name in crossing_names():
        assert f"\n{name} " in text


def test_dual_table_names_its_make_command(tmp_path):
    status, out = table(tmp_path, ac_file(tmp_path / "ac.csv"), startup_files(tmp_path / "startup"), "opamp_pmos")
    first = out.read_text().splitlines()[0]
    print(first)
    assert status == 0
    assert first == ".. Generated by python -m tiara.views.crossings table from make crossings BLOCK=opamp_pmos " \
                    "at commit abcdef0."


def test_nmos_table_names_plain_make_crossings(tmp_path):
    _, out = table(tmp_path, ac_file(tmp_path / "ac.csv"), startup_files(tmp_path / "startup"))
    assert out.read_text().startswith(".. Generated by python -m tiara.views.crossings table from make crossings "
                                      "at commit abcdef0.\n")


@pytest.mark.parametrize("order", [("ss_hot_1v08_high", "fs_hot_1v32_low"), ("fs_hot_1v32_low", "ss_hot_1v08_high")])
def test_missed_crossings_are_named_in_either_order(tmp_path, capsys, order):
    changes = {("unity_gain_freq", order[0]): 0.8, ("supply_current", order[1]): 9.3}
    status, out = table(tmp_path, ac_file(tmp_path / "ac.csv", changes), startup_files(tmp_path / "startup"))
    printed = capsys.readouterr().out
    assert status == 1
    assert "miss: ss_hot_1v08_high" in printed and "miss: fs_hot_1v32_low" in printed
    assert "38 of 40 crossings hold every row" in out.read_text()


@pytest.mark.parametrize("error, holds", [(0.0999, True), (-0.0999, True), (0.1001, False), (-0.1001, False),
                                          (-100.0, False)])
def test_start_up_just_past_the_limit_misses(tmp_path, capsys, error, holds):
    startup = startup_files(tmp_path / "startup", errors={"ss_cold": error})
    status, _ = table(tmp_path, ac_file(tmp_path / "ac.csv"), startup)
    printed = capsys.readouterr().out
    print(f"ss_cold start-up error {error} %: exit {status}")
    assert status == (0 if holds else 1)
    assert ("start-up miss: ss_cold" in printed) != holds


@pytest.mark.parametrize("drop", [("dc_gain", "tt_hot_1v08_high"), ("supply_current", "tt_room")])
def test_missing_ac_value_fails(tmp_path, capsys, drop):
    status, _ = table(tmp_path, ac_file(tmp_path / "ac.csv", drop=drop), startup_files(tmp_path / "startup"))
    assert status == 2
    assert f"row {drop[0]} has no value at {drop[1]}" in capsys.readouterr().err


def test_garbled_ac_value_fails(tmp_path, capsys):
    ac = ac_file(tmp_path / "ac.csv", {("phase_margin", "ff_room_high"): "n/a"})
    status, _ = table(tmp_path, ac, startup_files(tmp_path / "startup"))
    assert status == 2
    assert "not a number" in capsys.readouterr().err


def test_missing_start_up_log_fails(tmp_path, capsys):
    status, _ = table(tmp_path, ac_file(tmp_path / "ac.csv"), startup_files(tmp_path / "startup", drop_log="ss_cold"))
    assert status == 2
    assert "file missing" in capsys.readouterr().err


def test_missing_values_file_fails(tmp_path, capsys):
    status, _ = table(tmp_path, tmp_path / "none.csv", startup_files(tmp_path / "startup"))
    assert status == 2
    assert "file missing" in capsys.readouterr().err


def test_bad_commit_is_refused(tmp_path):
    with pytest.raises(SystemExit):
        crossings.main(["table", "opamp_nmos", "a.csv", "b.csv", str(tmp_path / "t.rst"), "--commit", "main",
                        "--run", "signoff sim"])


def test_read_runs_names_the_file(tmp_path):
    with pytest.raises(CrossingError, match="no value at"):
        crossings.read_runs(ac_file(tmp_path / "ac.csv", drop=("dc_gain", "tt_room")), ["tt_room"])


def test_reference_without_common_mode_fails(tmp_path):
    limits = (ROOT / "signoff" / "opamp_nmos.limits.toml").read_text().replace(", vcm = 0.6", "")
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "opamp_nmos.limits.toml").write_text(limits)
    with pytest.raises(CrossingError, match="tt_room has no vcm"):
        crossings.crossing_corners("opamp_nmos", root=tmp_path)


# make crossings by block
def dry_run(*arguments):
    return make_dry_run("crossings", *arguments)


def test_make_crossings_keeps_the_nmos_pages():
    commands = dry_run()
    print(commands)
    assert "tiara.views.crossings config opamp_nmos signoff/crossings/opamp_nmos.toml" in commands
    assert "startup/spec/values.csv doc/crossings_table.rst --commit" in commands
    assert "> doc/crossings_placement.txt" in commands
    assert "Generated by make crossings from python -m tiara.sizing opamp_nmos --crossings" in commands
    assert "opamp_pmos" not in commands


def test_make_crossings_writes_the_dual_pages_beside_them():
    commands = dry_run("BLOCK=opamp_pmos")
    print(commands)
    assert "tiara.views.crossings config opamp_pmos signoff/crossings/opamp_pmos.toml" in commands
    assert 'run="signoff sim signoff/crossings/opamp_pmos.toml ac --schematic -j 3"' in commands
    assert "startup/spec/values.csv doc/opamp_pmos_crossings_table.rst --commit" in commands
    assert "python3 -m tiara.sizing opamp_pmos --tables build/gmid --jobs 3" in commands
    assert "> doc/opamp_pmos_crossings_placement.txt" in commands
    assert "Generated by make crossings BLOCK=opamp_pmos from python -m tiara.sizing opamp_pmos" in commands
    assert "opamp_nmos" not in commands
