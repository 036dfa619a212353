"""Roles of each polarity, sizes files and T_min helpers."""

import random
from types import SimpleNamespace

import pytest

from conftest import ROOT
from tiara.sizing import design, sizes
from tiara.sizing.corners import Corner
from tiara.sizing.design import Follow
from tiara.sizing.sizes import POLARITIES, SizesError

NMOS = POLARITIES["n"]
DUAL = POLARITIES["p"]
DUAL_SIZES = ROOT / "cells" / "opamp_pmos.toml"


def grid_points(seed):
    nfet = [round(-0.1 + 0.025 * index, 9) for index in range(7)]
    pfet = [round(0.025 * index, 9) for index in range(5)]
    grid = [(dvn, dvp) for dvn in nfet for dvp in pfet]
    random.Random(seed).shuffle(grid)
    return grid


def follow_of(name, slope, totals=(1e-6, 2e-6)):
    """A crossing whose GB grows with the total at the given slope."""
    gb = 0.25e6
    return Follow(name, totals, (gb, gb * (totals[1] / totals[0]) ** slope))


def dual_file(tmp_path, **changes):
    """The committed dual's sizes file with keys replaced, or left out when None."""
    lines = []
    for line in DUAL_SIZES.read_text().splitlines():
        key = line.split(" = ")[0]
        if key in changes:
            if changes[key] is not None:
                lines.append(f"{key} = {changes[key]}")
            continue
        lines.append(line)
    path = tmp_path / "opamp_pmos.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


# check the roles

@pytest.mark.parametrize("roles, dvn, dvp, expected", [
    (NMOS, -0.1, 0.075, (-0.1, 0.075)),
    (NMOS, 0.075, -0.1, (0.075, -0.1)),
    (DUAL, -0.1, 0.075, (0.075, -0.1)),
    (DUAL, 0.075, -0.1, (-0.1, 0.075)),
], ids=["nmos", "nmos swapped", "dual", "dual swapped"])
def test_shifts_round_trip(roles, dvn, dvp, expected):
    found = roles.shifts(dvn, dvp)
    print(f"{roles.block}: dVn {dvn}, dVp {dvp} give (same, other) {found}")
    assert found == expected
    assert roles.grid_shift(*found) == (dvn, dvp)


def test_vcm_from_pair_rail():
    for vdd, expected in ((1.2, 0.6), (1.08, 0.48)):
        corner = SimpleNamespace(vdd=vdd, params={"vcm": 0.6})
        print(f"vdd {vdd} V, vcm 0.6 V: opamp_nmos {NMOS.vcm(corner)} V, opamp_pmos {DUAL.vcm(corner):.3f} V")
        assert NMOS.vcm(corner) == 0.6
        assert DUAL.vcm(corner) == pytest.approx(expected)


def test_offset_sign():
    print(f"offset signs: opamp_nmos {NMOS.offset_sign}, opamp_pmos {DUAL.offset_sign}")
    assert (NMOS.offset_sign, DUAL.offset_sign) == (1, -1)


@pytest.mark.parametrize("temp", [-40, 125])
def test_vds_floor(temp):
    corner = Corner(f"tt_{temp}", "tt", temp, 1.2)
    expected = 4 * 8.617333e-5 * (temp + 273.15)
    print(f"VDS floor at {temp} C: opamp_nmos {NMOS.vds_floor(corner) * 1e3:.2f} mV, "
          f"opamp_pmos {DUAL.vds_floor(corner) * 1e3:.2f} mV against {expected * 1e3:.2f} mV")
    assert NMOS.vds_floor(corner) == 0.080
    assert DUAL.vds_floor(corner) == pytest.approx(expected, rel=1e-12)


def test_labels():
    names = ("VDS1", "VDS5", "VSG3", "VSG6", "total")
    found = [DUAL.label(name) for name in names]
    print(f"dual labels of {names}: {found}")
    assert [NMOS.label(name) for name in names] == list(names)
    assert found == ["VSD1", "VSD5", "VGS3", "VGS6", "total"]


# read and write sizes files

def test_nmos_sizes_write_back_identical(tmp_path):
    committed = ROOT / "cells" / "opamp_nmos.toml"
    read = sizes.read(committed)
    written = tmp_path / "opamp_nmos.toml"
    sizes.write(written, read, "opamp_nmos sizes")
    print(f"{committed.name}: polarity {read.polarity}, {len(written.read_text().splitlines())} lines written back")
    assert read.polarity == "n"
    assert written.read_text() == committed.read_text()


def test_dual_sizes_round_trip(tmp_path):
    read = sizes.read(DUAL_SIZES)
    written = tmp_path / "opamp_pmos.toml"
    sizes.write(written, read, "opamp_pmos sizes")
    print(f"{DUAL_SIZES.name}: polarity {read.polarity}, pair_l {read.pair_l}, load_l {read.load_l}")
    assert read.polarity == "p"
    assert sizes.read(written) == read
    assert written.read_text() == DUAL_SIZES.read_text()


@pytest.mark.parametrize("changes, message", [
    (dict(pair_l=None), "pair_l is missing"),
    (dict(pair_l=0.9), "characterised lengths"),
    (dict(polarity='"x"'), "must be one of n, p"),
], ids=["no pair_l", "pair_l 0.9", "polarity x"])
def test_dual_sizes_refused(tmp_path, changes, message):
    path = dual_file(tmp_path, **changes)
    with pytest.raises(SizesError, match=message) as error:
        sizes.read(path)
    print(f"refused {changes}: {error.value}")


def test_dual_geometry_types():
    read = sizes.read(DUAL_SIZES)
    found = [getattr(read, role).kind for role in ("pair", "load", "sink", "stage", "reference")]
    print(f"dual types of pair, load, sink, stage and reference: {found}")
    assert found == ["p", "n", "p", "n", "n"]


# pick screening points

@pytest.mark.parametrize("roles, expected", [
    (NMOS, [(-0.1, 0.1), (0.05, 0.0)]),
    (DUAL, [(0.05, 0.0), (-0.1, 0.1)]),
], ids=["nmos", "dual"])
def test_screening_grid_of_each_polarity(roles, expected):
    for seed in (3, 11):
        grid = grid_points(seed)
        found = design.screening_grid(grid, roles)
        print(f"{roles.block}, grid shuffled with seed {seed}: {found}")
        assert len(grid) == 35
        assert found == expected


# leave out flat crossings

def test_flat_crossing_left_out():
    flat = Follow("ss_hot", (3.91e-6, 6.81e-6), (0.240e6, 0.268e6))
    follows = [follow_of("ff_cold", 1.0), flat, follow_of("sf_room", 0.8)]
    dropped = design.left_out(follows)
    print(f"left out: {[item.describe() for item in dropped]}")
    assert dropped == [flat]
    assert flat.slope == pytest.approx(0.199, abs=0.001)


def test_falling_gb_left_out():
    reversed_total = Follow("ss_hot", (6.81e-6, 3.91e-6), (0.240e6, 0.268e6))
    print(f"total falling while GB rises: slope {reversed_total.slope:.3f}")
    assert reversed_total.slope < 0
    assert design.left_out([reversed_total]) == [reversed_total]


def test_following_crossings_kept():
    follows = [follow_of("ff_cold", 1.0), follow_of("sf_room", 0.8), follow_of("fs_hot", 0.6)]
    print(f"slopes {[round(item.slope, 3) for item in follows]} leave out {design.left_out(follows)}")
    assert design.left_out(follows) == []


def test_crossing_without_point_left_out():
    missing = Follow("ss_cold", (None, 6.2e-6), (None, 0.3e6))
    print(missing.describe())
    assert missing.slope is None
    assert design.left_out([follow_of("ff_cold", 1.0), missing]) == [missing]
    assert "no operating point" in missing.describe()


@pytest.mark.parametrize("slope, follows", [(0.501, True), (0.499, False)])
def test_slope_threshold(slope, follows):
    item = follow_of("tt_hot", slope)
    print(f"slope {item.slope:.4f}: follows {item.follows}")
    assert item.slope == pytest.approx(slope)
    assert item.follows is follows
    assert design.left_out([item]) == ([] if follows else [item])


def test_left_out_keeps_input_order():
    first, second = follow_of("ss_hot", 0.1), follow_of("sf_cold", 0.2)
    kept = follow_of("ff_room", 0.9)
    print(f"left out in order: {[item.name for item in design.left_out([first, kept, second])]}")
    assert design.left_out([first, kept, second]) == [first, second]
    assert design.left_out([second, kept, first]) == [second, first]


def test_describe_names_gb_and_slope():
    text = Follow("ss_hot", (3.91e-6, 6.81e-6), (0.240e6, 0.268e6)).describe()
    print(text)
    for part in ("ss_hot", "0.240 to 0.268 MHz", "3.910 to 6.810 uA", "slope 0.20", "0.5 needed"):
        assert part in text


@pytest.mark.parametrize("totals, gbs", [((2e-6, 2e-6), (0.3e6, 0.4e6)), ((1e-6, 2e-6), (0.0, 0.4e6))],
                         ids=["total-not-moved", "gb-zero"])
def test_degenerate_crossing_left_out(totals, gbs):
    item = Follow("sf_cold_1v08_high", totals, gbs)
    print(f"totals {totals}, GB {gbs}: slope {item.slope}, {item.describe()}")
    assert item.slope is None and not item.follows
    assert design.left_out([item]) == [item]
    assert "did not move" in item.describe()


def test_partial_operating_point_named():
    item = Follow("sf_cold_1v08_high", (3.6e-6, None), (0.26e6, None))
    print(item.describe())
    assert design.left_out([item]) == [item]
    assert "no operating point at 7.5 uA" in item.describe() and "6.0 uA" not in item.describe()


# window ranking

@pytest.mark.parametrize("order", [(24, 32), (32, 24)], ids=["narrow-first", "wide-first"])
def test_window_holding_the_gain_comes_first(monkeypatch, order):
    ranks = {24: (0.0, -0.9), 32: (-0.001, -0.2)}
    monkeypatch.setattr(design, "window_choices", lambda sizes: [dict(pair_fingers=fingers) for fingers in order])
    monkeypatch.setattr(design, "window_margin", lambda tables, trial, *args: ranks[trial.pair_fingers])
    chosen = design.input_window(None, design.SPACES["p"].start, [], [])
    print(f"order {order}: {chosen.pair_fingers} fingers chosen, ranks {ranks}")
    assert chosen.pair_fingers == 24


@pytest.mark.parametrize("order", [(24, 32), (32, 24)], ids=["narrow-first", "wide-first"])
def test_equal_windows_keep_the_first(monkeypatch, order):
    monkeypatch.setattr(design, "window_choices", lambda sizes: [dict(pair_fingers=fingers) for fingers in order])
    monkeypatch.setattr(design, "window_margin", lambda *args: (0.0, -0.5))
    chosen = design.input_window(None, design.SPACES["p"].start, [], [])
    print(f"order {order}: {chosen.pair_fingers} fingers chosen")
    assert chosen.pair_fingers == order[0]


def test_window_choices_cover_the_lengths():
    choices = design.window_choices(design.SPACES["p"].start)
    lengths = sorted({choice["pair_l"] for choice in choices})
    loads = sorted({(choice["load_w"], choice["load_l"]) for choice in choices})
    print(f"{len(choices)} windows: pair lengths {lengths}, loads {loads}")
    assert lengths[0] == 0.35 and lengths[-1] == 3 and len(lengths) == len(DUAL.pair_lengths)
    assert len(loads) == len(DUAL.load_widths) * len(DUAL.load_lengths)
    assert all(choice["pair_l"] is None for choice in design.window_choices(design.START))
