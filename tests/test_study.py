"""Threshold-shift study: ranking, mechanism split, breaking points, the page and bad runs."""

import csv
import math

import pytest

from tiara.benches import tid
from tiara.sizing import corners
from tiara.study import __main__ as command
from tiara.study import grid, mechanism, report
from tiara.study.grid import StudyError
from tiara.views import tid_map
from conftest import CASES, make_dry_run

STUDY_CASES = CASES / "study"
COMMIT = "abc1234"
NAMES = [corner.name for corner in corners.locked()]
LOCKED = {"tid_n_low": -0.1, "tid_n_high": 0.05, "tid_p_high": 0.1, "tid_step": 0.025}
PAST = {**LOCKED, **grid.PAST}
EVEN = {"dc_gain": 66.0, "unity_gain_freq": 1.2, "phase_margin": 64.0, "supply_current": 7.0, "tail_current": 1.2,
        "gm1": 15.0, "gm6": 80.0, "vds1": 300.0, "vds5": 150.0, "gds2": 200.0, "gds4": 50.0, "gds6": 1300.0,
        "gds7": 1100.0}


def point_rows(corner, params=LOCKED, low=None):
    """Rows of one corner's grid, every value even except those given as {(dvn_mv, dvp_mv): {column: value}}."""
    rows = []
    for point in tid.grid(params):
        key = (round(point.dvn * 1000), round(point.dvp * 1000))
        rows.append({"corner": corner, "dvn_mv": key[0], "dvp_mv": key[1], **EVEN, **(low or {}).get(key, {})})
    return rows


def write_run(folder, corner_rows, params=None, netlist="layout", command_text=None):
    """A signoff sim --out folder of the tid bench, and the command file beside it."""
    suffix = grid.folder_suffix(params or {})
    values = ["row,where,value,unit,netlist"]
    for corner, rows in corner_rows.items():
        table = folder / "spec" / "tid" / (corner + suffix)
        table.mkdir(parents=True)
        with open(table / tid.POINTS_FILE, "w", newline="") as out:
            writer = csv.DictWriter(out, fieldnames=tid_map.COLUMNS)
            writer.writeheader()
            writer.writerows(rows)
        values.append(f"tid_grid_points,{corner},{len(rows)},,{netlist}")
    (folder / "spec" / "values.csv").write_text("\n".join(values) + "\n")
    (folder.parent / f"{folder.name}.run").write_text(command_text or f"signoff sim signoff/x.toml tid --out {folder}\n")
    return folder


def read_case(name):
    return tid_map.read_points(STUDY_CASES / f"{name}.csv", "sf_cold", 35)


def at(rows, dvn, dvp):
    return next(row for row in rows if row["dvn_mv"] == dvn and row["dvp_mv"] == dvp)


def shifted(**changes):
    before = {"corner": "tt_room", "dvn_mv": 0, "dvp_mv": 0, **EVEN}
    return before, {**before, "dvn_mv": -50, "dvp_mv": 50, **changes}


# the NMOS op-amp's least gain point on its extracted layout
def test_nmos_least_gain_point_is_headroom():
    rows = read_case("opamp_nmos_sf_cold")
    worst = tid_map.least(rows, "dc_gain")
    before = grid.unshifted(rows)
    split = mechanism.split("dc_gain", before, worst)
    print(f"gain {before['dc_gain']:.2f} -> {worst['dc_gain']:.2f} dB at {worst['dvn_mv']:+.0f}, {worst['dvp_mv']:+.0f}; "
          f"tail {before['tail_current']:.3f} -> {worst['tail_current']:.3f} uA; vds1 {before['vds1']:.0f} -> "
          f"{worst['vds1']:.0f} mV; {split.mechanisms}")
    assert (worst["dvn_mv"], worst["dvp_mv"]) == (-100, 100)
    assert worst["tail_current"] > 1.1 * before["tail_current"]
    assert worst["vds1"] < 0.5 * before["vds1"]
    assert split.mechanisms["current"] > 0
    assert split.mechanism == "headroom"
    shares = mechanism.device_shares(before, worst)
    assert min(shares, key=shares.get) == "gds2"
    assert "through M2, whose output conductance gds2" in report.cause_sentence("opamp_nmos", split)


def test_only_the_tail_current_moves():
    before, after = shifted(tail_current=0.84, gm1=10.5, supply_current=6.64, unity_gain_freq=0.84,
                            dc_gain=66.0 + 20 * math.log10(0.7))
    for figure in grid.FIGURES:
        split = mechanism.split(figure, before, after)
        print(figure, split.mechanisms, split.rest)
        assert split.mechanism == "current"
        assert split.mechanisms["current"] == pytest.approx(20 * math.log10(0.7), abs=1e-9)
        assert split.mechanisms["gm"] == pytest.approx(0, abs=1e-9)
        assert split.rest == pytest.approx(0, abs=1e-9)


def test_only_gm_over_id_moves():
    before, after = shifted(gm1=12.0, unity_gain_freq=0.96, dc_gain=66.0 + 20 * math.log10(0.8))
    for figure in grid.FIGURES:
        split = mechanism.split(figure, before, after)
        print(figure, split.mechanisms)
        assert split.mechanism == "gm"
        assert split.mechanisms["gm"] == pytest.approx(20 * math.log10(0.8), abs=1e-9)


def test_the_largest_part_in_the_sense_of_the_change_names_it():
    # a large rise of the tail current against a smaller loss of output resistance, in both senses
    before, after = shifted(tail_current=1.8, gm1=22.5, supply_current=7.6, gds2=400.0)
    after = {**after, "dc_gain": 66.0 + 20 * math.log10(1.5 * 250 / 450)}
    falls = mechanism.split("dc_gain", before, after)
    rises = mechanism.split("dc_gain", after, before)
    print(falls.mechanisms, rises.mechanisms)
    assert falls.total < 0 and falls.mechanism == "headroom"
    assert rises.total > 0 and rises.mechanism == "headroom"
    lifted = mechanism.split("dc_gain", before, {**after, "gds2": 260.0, "dc_gain": 66.0 + 3.0})
    assert lifted.total > 0 and lifted.mechanism == "current"


def test_unmoved_figure_names_no_mechanism():
    before, after = shifted()
    split = mechanism.split("dc_gain", before, after)
    assert split.mechanism is None
    assert "unshifted" in report.cause_sentence("opamp_nmos", split)


def test_device_shares_add_up_to_the_stage_factors():
    before, after = shifted(gds2=600.0, gds4=60.0, gds6=1500.0, gds7=1000.0)
    split = mechanism.split("dc_gain", before, {**after, "dc_gain": 50.0})
    shares = mechanism.device_shares(before, after)
    stages = [part.db for part in split.parts if part.mechanism == "headroom"]
    print(shares, stages)
    assert shares["gds2"] + shares["gds4"] == pytest.approx(stages[0], abs=1e-9)
    assert shares["gds6"] + shares["gds7"] == pytest.approx(stages[1], abs=1e-9)
    assert shares["gds7"] > 0 > shares["gds2"]


def test_headroom_names_the_device_that_lost_most_in_either_arrangement():
    for rises, other, device in (({"gds2": 900.0, "gds6": 1500.0}, "gds6", "M2"),
                                 ({"gds2": 230.0, "gds6": 3000.0}, "gds2", "M6")):
        before, after = shifted(**rises)
        split = mechanism.split("dc_gain", before, {**after, "dc_gain": 55.0})
        text = report.cause_sentence("opamp_nmos", split)
        print(text)
        assert split.mechanism == "headroom"
        assert f"through {device}, whose output conductance" in text
        assert f"through M{other[3:]}," not in text


def test_a_point_without_current_fails():
    before, after = shifted(tail_current=0.0)
    with pytest.raises(StudyError, match="tail_current"):
        mechanism.split("unity_gain_freq", before, after)
    before, after = shifted(supply_current=1.0)
    with pytest.raises(StudyError, match="not less than the supply"):
        mechanism.split("dc_gain", before, after)


# the hand figure GB = gm1 / (2 pi Cc) and the gain from the conductances
def test_split_against_the_hand_figures():
    cc = 9 * (2.00e-15 * 8.9 ** 2 + 0.19e-15 * 4 * 8.9)
    assert report.miller_capacitance("opamp_pmos") == pytest.approx(cc, rel=1e-9)
    rows = read_case("opamp_pmos_sf_cold")
    before, worst = grid.unshifted(rows), tid_map.least(rows, "unity_gain_freq")
    for row in (before, worst):
        hand = row["gm1"] * 1e-6 / (2 * math.pi * cc) / 1e6
        print(f"{row['dvn_mv']:+.0f}, {row['dvp_mv']:+.0f}: gm1 {row['gm1']:.3f} uS, gm1/(2 pi Cc) {hand:.3f} MHz, "
              f"GB {row['unity_gain_freq']:.3f} MHz")
        # the second pole and the extracted plate term hold the loop's GB 10 to 20 percent under the hand figure
        assert 0.75 * hand < row["unity_gain_freq"] < hand
    split = mechanism.split("unity_gain_freq", before, worst)
    hand_db = 20 * math.log10(worst["gm1"] / before["gm1"])
    print(f"GB {split.total:+.3f} dB, gm1 {hand_db:+.3f} dB, rest {split.rest:+.3f} dB")
    assert sum(part.db for part in split.parts) == pytest.approx(hand_db, abs=1e-9)
    assert split.rest == pytest.approx(0, abs=0.2)
    assert split.mechanism == "current"

    # the gain typed out from the conductances
    nmos = grid.unshifted(read_case("opamp_nmos_sf_cold"))
    gain = nmos["gm1"] / (nmos["gds2"] + nmos["gds4"]) * nmos["gm6"] / (nmos["gds6"] + nmos["gds7"]) * 1e6
    print(f"gain {20 * math.log10(gain):.2f} dB from the conductances, {nmos['dc_gain']:.2f} dB from the loop")
    assert 20 * math.log10(gain) == pytest.approx(nmos["dc_gain"], abs=1.0)


# ranking and worst points
def worst_at(block, fraction):
    rows = point_rows("tt_room")
    return grid.Worst(block, "tt_room", "dc_gain", 50.0, {**rows[0], "dc_gain": 50.0 * fraction}, rows[0])


def test_ranking_in_either_order():
    nmos, dual = worst_at("opamp_nmos", 1.10), worst_at("opamp_pmos", 1.04)
    for order in ([nmos, dual], [dual, nmos]):
        assert [item.block for item in grid.rank(order)] == ["opamp_pmos", "opamp_nmos"]
    nmos, dual = worst_at("opamp_nmos", 1.02), worst_at("opamp_pmos", 1.04)
    for order in ([nmos, dual], [dual, nmos]):
        assert [item.block for item in grid.rank(order)] == ["opamp_nmos", "opamp_pmos"]


def test_worst_point_over_corners_and_figures_in_either_order():
    bounds = {"unity_gain_freq": 0.5, "dc_gain": 50.0}
    gain_low = point_rows("sf_cold", low={(-100, 100): {"dc_gain": 56.0}})
    gb_low = point_rows("fs_hot", low={(50, 0): {"unity_gain_freq": 0.55}})
    for order in (("sf_cold", "fs_hot"), ("fs_hot", "sf_cold")):
        tables = {"sf_cold": gain_low, "fs_hot": gb_low}
        run = grid.Run("opamp_nmos", "grid", "signoff sim x", {name: tables[name] for name in order}, {})
        worst = grid.worst_point(run, bounds)
        print(order, worst.corner, worst.figure, worst.fraction)
        assert (worst.corner, worst.figure) == ("fs_hot", "unity_gain_freq")
        assert grid.worst_of(run, "dc_gain", bounds).corner == "sf_cold"
        assert set(grid.study_corners(run, bounds)) == {"sf_cold", "fs_hot"}

    # the gain's fraction lower
    deeper = point_rows("sf_cold", low={(-100, 100): {"dc_gain": 52.0}})
    run = grid.Run("opamp_nmos", "grid", "signoff sim x", {"fs_hot": gb_low, "sf_cold": deeper}, {})
    assert grid.worst_point(run, bounds).figure == "dc_gain"


def test_unshifted_point_missing_fails():
    rows = [row for row in point_rows("tt_room") if (row["dvn_mv"], row["dvp_mv"]) != (0, 0)]
    with pytest.raises(StudyError, match="no unshifted point"):
        grid.unshifted(rows)


def test_least_in_either_order():
    rows = point_rows("tt_room", low={(-100, 0): {"dc_gain": 60.0}, (50, 100): {"dc_gain": 59.0}})
    for order in (rows, rows[::-1]):
        assert (tid_map.least(order, "dc_gain")["dvn_mv"], tid_map.least(order, "dc_gain")["dvp_mv"]) == (50, 100)


# breaking points past the grid
def test_breaking_points_just_past_the_row():
    rows = point_rows("sf_cold", PAST, low={(-200, 50): {"unity_gain_freq": 0.5},
                                            (-200, 75): {"unity_gain_freq": 0.4999},
                                            (-200, 100): {"unity_gain_freq": 0.6},
                                            (-25, 200): {"unity_gain_freq": 0.3},
                                            (100, 25): {"unity_gain_freq": 0.2}})
    found = grid.breaks(rows, "unity_gain_freq", 0.5)
    print(found)
    assert found[-200] == 75 and found[-25] == 200 and found[100] == 25 and found[0] is None
    assert len(found) == 13
    first = grid.first_break(rows, "unity_gain_freq", 0.5)
    assert (first["dvn_mv"], first["dvp_mv"]) == (100, 25)
    assert grid.first_break(rows, "dc_gain", 50.0) is None
    nearer = point_rows("sf_cold", PAST, low={(-200, 75): {"unity_gain_freq": 0.4}, (-25, 150): {"unity_gain_freq": 0.4}})
    for order in (nearer, nearer[::-1]):
        first = grid.first_break(order, "unity_gain_freq", 0.5)
        assert (first["dvn_mv"], first["dvp_mv"]) == (-25, 150)


def test_nearest_break_over_corners_in_either_order():
    bounds = {"unity_gain_freq": 0.5, "dc_gain": 50.0}
    near = point_rows("sf_cold", PAST, low={(-25, 100): {"unity_gain_freq": 0.45}})
    far = point_rows("fs_hot", PAST, low={(-200, 175): {"unity_gain_freq": 0.40}})
    for order in (("sf_cold", "fs_hot"), ("fs_hot", "sf_cold")):
        tables = {"sf_cold": near, "fs_hot": far}
        run = grid.Run("opamp_pmos", "past", "signoff sim x", {name: tables[name] for name in order}, grid.PAST)
        row = grid.run_first_break(run, "unity_gain_freq", bounds["unity_gain_freq"])
        assert (row["corner"], row["dvn_mv"], row["dvp_mv"]) == ("sf_cold", -25, 100)
        assert grid.run_first_break(run, "dc_gain", bounds["dc_gain"]) is None
        text = report.past_text(run, bounds)
        print(text)
        assert "GB first falls under its row at sf_cold, nfet -25 mV, pfet +100 mV (0.450 MHz)" in text
        assert f"DC gain holds at every point at {order[0]} and {order[1]}" in text


def test_thesis_order_both_ways():
    bounds = {block: grid.limits(block) for block in report.BLOCKS}
    past = [grid.Run(block, "past", "signoff sim x", {"sf_cold": point_rows("sf_cold", PAST)}, grid.PAST)
            for block in report.BLOCKS]
    for fractions, expected in (((1.10, 1.04), "the same order as in the thesis"),
                                ((1.02, 1.04), "the reverse of the thesis's order")):
        worsts = [worst_at("opamp_nmos", fractions[0]), worst_at("opamp_pmos", fractions[1])]
        splits = {item.block: mechanism.split(item.figure, item.unshifted, item.point) for item in worsts}
        for order in (worsts, worsts[::-1]):
            text = report.thesis_section(grid.rank(order), splits, past, bounds)[0]
            print(text)
            assert expected in text
            assert "Both op-amps hold every row at every point of the locked grid" in text
    at_row = [worst_at("opamp_nmos", 1.0), worst_at("opamp_pmos", 1.04)]
    splits = {item.block: mechanism.split(item.figure, item.unshifted, item.point) for item in at_row}
    assert "Both op-amps hold every row" in report.thesis_section(grid.rank(at_row), splits, past, bounds)[0]
    below = [worst_at("opamp_nmos", 0.9999), worst_at("opamp_pmos", 1.04)]
    splits = {item.block: mechanism.split(item.figure, item.unshifted, item.point) for item in below}
    assert "Not every point of the locked grid holds its row" in report.thesis_section(grid.rank(below), splits, past,
                                                                                      bounds)[0]


# reading the runs
@pytest.fixture
def study(tmp_path):
    folder = tmp_path / "study"
    lows = {"opamp_nmos": {"sf_cold": {(-100, 100): {"dc_gain": 54.7, "gds2": 1500.0, "vds1": 88.0},
                                       (-100, 0): {"unity_gain_freq": 1.0}}},
            "opamp_pmos": {"sf_cold": {(50, 100): {"unity_gain_freq": 0.52, "tail_current": 0.52, "gm1": 6.5,
                                                   "supply_current": 6.32, "vds5": 21.0}},
                           "fs_hot": {(50, 0): {"dc_gain": 60.4}}}}
    for block in report.BLOCKS:
        tables = {name: point_rows(name, low=lows[block].get(name)) for name in NAMES}
        run = grid.read_run(block, "grid", write_run(folder / block / "grid", tables), corners.locked(block))
        past = {name: point_rows(name, PAST, low={(-200, 100): {"dc_gain": 45.0}, (75, 150): {"unity_gain_freq": 0.45}})
                for name in grid.study_corners(run, grid.limits(block))}
        write_run(folder / block / "past", past, grid.PAST)
    vcm = {name: point_rows(name, low={(0, 100): {"unity_gain_freq": 0.6}}) for name in NAMES}
    write_run(folder / "opamp_pmos" / "vcm", vcm, grid.VCM)
    return folder


def test_page_from_the_runs(study, tmp_path):
    out = tmp_path / "study.rst"
    assert command.main(["report", str(study), str(out), "--commit", COMMIT]) == 0
    text = out.read_text()
    print(text)
    assert f"at commit {COMMIT}" in text
    ranking = text[text.index("Ranking"):text.index("The least point")]
    assert ranking.index("opamp_pmos") < ranking.index("opamp_nmos")
    assert "so the mechanism is headroom" in text and "so the mechanism is a tail-current change" in text
    assert "GB first breaks at nfet +75 mV, pfet +150 mV (0.450 MHz)" in text
    assert "DC gain first breaks at nfet -200 mV, pfet +100 mV (45.00 dB)" in text
    assert "At vcm = 0.4 V the worst point is the GB at" in text
    assert "the same order as in the thesis" in text
    assert "VSD5 goes from 150 to 21 mV" in text


def test_corners_of_a_grid_run(study, capsys):
    assert command.main(["corners", "opamp_nmos", str(study / "opamp_nmos" / "grid")]) == 0
    assert capsys.readouterr().out.strip() == "sf_cold"
    assert command.main(["at", "past"]) == 0
    assert capsys.readouterr().out.strip() == "--at tid_n_high=0.1 --at tid_n_low=-0.2 --at tid_p_high=0.2"


def break_table(folder):
    path = folder / "spec" / "tid" / "sf_cold" / tid.POINTS_FILE
    return path, path.read_text()


@pytest.mark.parametrize("damage", ["missing table", "garbled value", "missing corner", "extra corner",
                                    "schematic", "missing command", "off the grid",
                                    "missing values", "past without --at"])
def test_bad_run_fails(study, tmp_path, damage):
    run = study / "opamp_nmos" / "grid"
    path, text = break_table(run)
    if damage == "missing table":
        path.unlink()
    elif damage == "garbled value":
        path.write_text(text.replace(",54.7,", ",5x.7,"))
    elif damage == "missing corner":
        for item in path.parent.iterdir():
            item.unlink()
        path.parent.rmdir()
    elif damage == "extra corner":
        (run / "spec" / "tid" / "nokit_room").mkdir()
    elif damage == "schematic":
        values = run / "spec" / "values.csv"
        values.write_text(values.read_text().replace(",layout", ",schematic"))
    elif damage == "missing command":
        (study / "opamp_nmos" / "grid.run").unlink()
    elif damage == "off the grid":
        path.write_text(text.replace("sf_cold,-100,100,", "sf_cold,-125,100,"))
    elif damage == "missing values":
        (run / "spec" / "values.csv").unlink()
    elif damage == "past without --at":
        past = study / "opamp_pmos" / "past" / "spec" / "tid"
        (past / ("sf_cold" + grid.folder_suffix(grid.PAST))).rename(past / "sf_cold")
    out = tmp_path / "study.rst"
    code = command.main(["report", str(study), str(out), "--commit", COMMIT])
    print(damage, code)
    assert code == 2
    assert not out.exists()


def test_missing_folder_and_bad_commit_fail(tmp_path, study):
    assert command.main(["report", str(tmp_path / "none"), str(tmp_path / "study.rst"), "--commit", COMMIT]) == 2
    with pytest.raises(SystemExit):
        command.main(["report", str(study), str(tmp_path / "study.rst"), "--commit", "main"])


def test_missing_kit_file_fails(tmp_path):
    with pytest.raises(StudyError, match="kit file missing"):
        report.mim_density(tmp_path)
    (tmp_path / "ngspice" / "r+c").mkdir(parents=True)
    (tmp_path / report.MIM_FILE).write_text("* no MiM densities\n")
    with pytest.raises(StudyError, match="no camimc"):
        report.mim_density(tmp_path)


def test_make_study_runs_each_block_past_the_grid():
    text = make_dry_run("study")
    print(text)
    assert f"for block in {' '.join(report.BLOCKS)}; do" in text
    assert 'signoff sim signoff/$block.toml tid -j 3' in text
    assert "tiara.study corners $block $out/grid" in text and "out=build/study/$block" in text
    assert "signoff sim signoff/opamp_pmos.toml tid $(python3 -m tiara.study at vcm) -j 3" in text
    assert "tiara.study at past" in text and "tiara.study at vcm" in text
    assert "tiara.study report build/study doc/study.rst" in text
