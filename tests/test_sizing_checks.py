"""Refusal checks, placement and sizing helpers at their edges."""

import math
import random
from types import SimpleNamespace

import pytest

from tiara.sizing import design, evaluate, placement
from tiara.sizing.design import ScanPoint, SizingError
from tiara.sizing.evaluate import MARGIN_GAIN, MARGIN_GB, MARGIN_PM, TOTAL_LIMIT
from tiara.sizing.placement import PlacementError

UT = 25.69e-3
FIVE_UT = evaluate.VSG_THERMAL * UT
COMFORTABLE = dict(ratio=2.0, vsg3=0.2, vsg6=0.2, total=6e-6, vds1=0.15, vds5=0.15)


def figures_item(name="tt_room", grid_error="", **changes):
    values = {**COMFORTABLE, **changes}
    worst_vds1 = SimpleNamespace(vds1=values["vds1"], vds5=0.3, dvn=-0.1, dvp=0.1)
    worst_vds5 = SimpleNamespace(vds1=0.3, vds5=values["vds5"], dvn=0.05, dvp=0.0)
    return SimpleNamespace(
        corner=SimpleNamespace(name=name, thermal_voltage=UT),
        ratio=values["ratio"],
        point=SimpleNamespace(vsg3=values["vsg3"], vsg6=values["vsg6"], total=values["total"]),
        grid_error=grid_error,
        worst_vds1=None if grid_error else worst_vds1,
        worst_vds5=None if grid_error else worst_vds5,
    )


def named(found, name):
    matches = [check for check in found if check.name == name]
    assert len(matches) == 1, [check.name for check in found]
    return matches[0]


def reversed_dict(values):
    return dict(reversed(list(values.items())))


# refusal checks

@pytest.mark.parametrize("name, field, failing, passing, where", [
    ("p2/GB", "ratio", 1.1999, 1.2001, ""),
    ("VSG3", "vsg3", FIVE_UT - 0.1e-3, FIVE_UT + 0.1e-3, ""),
    ("VSG6", "vsg6", FIVE_UT - 0.1e-3, FIVE_UT + 0.1e-3, ""),
    ("total", "total", 8.001e-6, 7.999e-6, ""),
    ("VDS1", "vds1", 79.9e-3, 80.1e-3, "dVn -100 mV, dVp +100 mV"),
    ("VDS5", "vds5", 79.9e-3, 80.1e-3, "dVn +50 mV, dVp +0 mV"),
])
def test_refusal_check_edges(name, field, failing, passing, where):
    failed = evaluate.checks([figures_item(**{field: failing})])
    held = evaluate.checks([figures_item(**{field: passing})])
    print(f"{name}: {failing:.6g} fails and {passing:.6g} passes at UT {UT * 1e3:.2f} mV")

    assert not named(failed, name).passed
    assert named(held, name).passed
    assert named(failed, name).where == where


def test_grid_error_fails():
    error = "no operating point at dVn -100 mV, dVp +100 mV"
    found = evaluate.checks([figures_item(grid_error=error)])
    print(f"grid error gives a failing grid check at {named(found, 'grid').corner}: {error}")

    assert not named(found, "grid").passed
    assert named(found, "grid").where == error


# design goals

@pytest.mark.parametrize("name, field, limit", [
    ("GB", "gb", MARGIN_GB),
    ("phase margin", "pm", MARGIN_PM),
    ("DC gain", "gain", MARGIN_GAIN),
])
def test_goal_edges(name, field, limit):
    comfortable = dict(gb=2 * MARGIN_GB, pm=MARGIN_PM + 10, gain=MARGIN_GAIN + 10)

    def found(value):
        item = SimpleNamespace(corner=SimpleNamespace(name="tt_room"), **{**comfortable, field: value})
        return evaluate.goals([item], MARGIN_GB, MARGIN_PM, MARGIN_GAIN)

    failing, passing = limit * (1 - 1e-4), limit * (1 + 1e-4)
    print(f"{name}: {failing:.6g} fails and {passing:.6g} passes against {limit:.6g}")

    assert not named(found(failing), name).passed
    assert named(found(passing), name).passed


# worst picks

def test_worst_of_unequal_items():
    low, high = SimpleNamespace(vds1=0.09), SimpleNamespace(vds1=0.12)
    first = evaluate.worst([low, high], lambda item: item.vds1)
    second = evaluate.worst([high, low], lambda item: item.vds1)
    print(f"worst of VDS1 {low.vds1} and {high.vds1} in both orders: {first.vds1} and {second.vds1}")

    assert first is low and second is low


def test_least_of_unequal_checks():
    tight = evaluate.Check("VSG6", "tt_room", 0.13, FIVE_UT, "mV", 0.13 / FIVE_UT - 1)
    loose = evaluate.Check("total", "tt_room", 6e-6, TOTAL_LIMIT, "uA", 1 - 6e-6 / TOTAL_LIMIT)
    first, second = evaluate.least([tight, loose]), evaluate.least([loose, tight])
    print(f"least of margins {tight.margin:+.4f} and {loose.margin:+.4f} in both orders: {first.name}, {second.name}")

    assert first is tight and second is tight


def test_least_over_two_corners():
    comfortable = figures_item("tt_room")
    tight = figures_item("ss_cold", vsg6=FIVE_UT - 1e-3)
    first = evaluate.least(evaluate.checks([comfortable, tight]))
    second = evaluate.least(evaluate.checks([tight, comfortable]))
    print(f"least over two corners in both orders: {first.name} at {first.corner}, {second.name} at {second.corner}")

    assert (first.name, first.corner) == ("VSG6", "ss_cold")
    assert first == second


def test_worst_of_equal_items_is_first():
    one, other = SimpleNamespace(vds5=0.1), SimpleNamespace(vds5=0.1)
    print("worst of two equal VDS5 values is the first in each order")

    assert evaluate.worst([one, other], lambda item: item.vds5) is one
    assert evaluate.worst([other, one], lambda item: item.vds5) is other


def test_worst_of_nothing_raises():
    print("worst and least of an empty list raise ValueError")

    with pytest.raises(ValueError):
        evaluate.worst([], lambda item: item)
    with pytest.raises(ValueError):
        evaluate.least([])


# placement

def placed(t_min, locked, crossing):
    """The placement, the same for every order of both dicts."""
    results = [placement.place(t_min, locked_order, crossing_order)
               for locked_order in (locked, reversed_dict(locked))
               for crossing_order in (crossing, reversed_dict(crossing))]
    fields = [(item.t_min, item.t_max, item.total, item.limits, item.listed, item.binding, item.crossed)
              for item in results]
    assert all(field == fields[0] for field in fields), fields
    return results[0]


def test_place_below_window():
    locked = {"tt_room": 1.0, "ss_cold": 1.1, "ff_hot": 1.25}
    crossing = {"ss_hot_1v08_high": 1.3, "ff_room_high": 1.6}
    result = placed(4e-6, locked, crossing)
    print(f"T_min 4 uA below the window: T_max {result.t_max * 1e6:.4f} uA at {result.binding}, "
          f"total {result.total * 1e6:.4f} uA")

    assert result.t_max == pytest.approx(5e-6, rel=1e-12)
    assert result.binding == "ff_room_high"
    assert result.total == pytest.approx(4.47213595e-6, rel=1e-8)
    assert result.listed == ()
    assert not result.crossed
    assert result.limits == pytest.approx({name: TOTAL_LIMIT / ratio for name, ratio in {**locked, **crossing}.items()})


def test_place_inside_window():
    locked = {"tt_room": 1.0, "ss_cold": 1.2}
    crossing = {"ss_hot_1v08_high": 1.7, "ff_room_high": 1.5, "ff_hot_1v08_low": 2.0}
    result = placed(5e-6, locked, crossing)
    print(f"T_min 5 uA inside the window: listed {', '.join(result.listed)}, "
          f"T_max {result.t_max * 1e6:.4f} uA at {result.binding}, total {result.total * 1e6:.4f} uA")

    assert result.listed == ("ff_hot_1v08_low", "ss_hot_1v08_high")
    assert set(result.limits) == {"tt_room", "ss_cold", "ff_room_high"}
    assert result.t_max == pytest.approx(5.33333333e-6, rel=1e-8)
    assert result.binding == "ff_room_high"
    assert result.total == pytest.approx(5.16397779e-6, rel=1e-8)
    assert not result.crossed


def test_place_at_the_limit():
    t_min = 5e-6
    edge = TOTAL_LIMIT / t_min
    assert edge * t_min == TOTAL_LIMIT
    locked = {"tt_room": 1.0, "ss_cold": 1.2}
    crossing = {"fs_hot_1v08_high": edge * (1 + 1e-9), "ss_hot_1v08_high": edge}
    result = placed(t_min, locked, crossing)
    print(f"ratio {edge:.6g} at the limit is kept and {edge * (1 + 1e-9):.10g} is listed: "
          f"listed {', '.join(result.listed)}, binding {result.binding}")

    assert result.listed == ("fs_hot_1v08_high",)
    assert result.binding == "ss_hot_1v08_high"
    assert result.t_max == pytest.approx(t_min, rel=1e-12)
    assert result.total == pytest.approx(t_min, rel=1e-12)


def test_place_above_window():
    locked = {"tt_room": 1.0, "ff_hot": 1.5}
    crossing = {"ss_room_low": 1.1, "ff_room_high": 1.4}
    result = placed(6e-6, locked, crossing)
    print(f"T_min 6 uA above T_max {result.t_max * 1e6:.4f} uA at {result.binding}: "
          f"crossed {result.crossed}, total {result.total * 1e6:.4f} uA")

    assert result.crossed
    assert result.binding == "ff_hot"
    assert result.t_max == pytest.approx(5.33333333e-6, rel=1e-8)
    assert result.total == 6e-6
    assert result.listed == ("ff_room_high",)


def test_place_tie_binds_first_name():
    locked = {"tt_room": 1.0, "ss_cold": 1.25}
    crossing = {"ff_hot_1v08_low": 1.25}
    result = placed(4e-6, locked, crossing)
    print(f"equal limits at ss_cold and ff_hot_1v08_low bind at {result.binding}")

    assert result.binding == "ff_hot_1v08_low"
    assert result.t_max == pytest.approx(6.4e-6, rel=1e-12)


@pytest.mark.parametrize("label, t_min, locked, crossing", [
    ("T_min zero", 0.0, {"tt_room": 1.0}, {}),
    ("T_min negative", -1e-6, {"tt_room": 1.0}, {}),
    ("T_min NaN", math.nan, {"tt_room": 1.0}, {}),
    ("ratio zero", 5e-6, {"tt_room": 1.0, "ss_cold": 0.0}, {}),
    ("ratio NaN", 5e-6, {"tt_room": 1.0}, {"ff_room_high": math.nan}),
    ("locked and crossing", 5e-6, {"tt_room": 1.0, "ss_cold": 1.1}, {"ss_cold": 1.1}),
    ("no locked corner", 5e-6, {}, {"ff_room_high": 1.4}),
])
def test_place_refuses(label, t_min, locked, crossing):
    print(f"place refuses {label}")

    with pytest.raises(PlacementError):
        placement.place(t_min, locked, crossing)


@pytest.mark.parametrize("label, totals", [
    ("a missing reference", {"ss_cold": 5e-6}),
    ("a total of zero", {"tt_room": 5e-6, "ss_cold": 0.0}),
])
def test_ratios_refuse(label, totals):
    print(f"ratios refuse {label}")

    with pytest.raises(PlacementError):
        placement.ratios(totals, "tt_room")


# scan

def scan_point(total, meets_rows, meets_locked):
    return ScanPoint(total, meets_rows, meets_locked, "", "", 0.1 if meets_locked else -0.1, {})


@pytest.mark.parametrize("with_rows, expected", [(True, 6.0e-6), (False, 5.5e-6)])
def test_lowest_in_both_orders(with_rows, expected):
    points = [scan_point(6.5e-6, True, True), scan_point(5.0e-6, False, False),
              scan_point(6.0e-6, True, True), scan_point(5.5e-6, False, True)]
    forward = design.lowest({point.total: point for point in points}, with_rows)
    backward = design.lowest({point.total: point for point in reversed(points)}, with_rows)
    print(f"lowest with rows {with_rows} in both orders: {forward * 1e6:.2f} and {backward * 1e6:.2f} uA")

    assert forward == expected and backward == expected


def test_lowest_none_meets():
    points = {total: scan_point(total, False, False) for total in (5.0e-6, 5.5e-6, 6.0e-6)}
    print("lowest of a scan where none meets is None with and without rows")

    assert design.lowest(points, True) is None
    assert design.lowest(points, False) is None


# sizing helpers

def test_screening_grid_of_shuffled_grid():
    nfet = [round(-0.1 + 0.025 * index, 9) for index in range(7)]
    pfet = [round(0.025 * index, 9) for index in range(5)]
    grid = [(dvn, dvp) for dvn in nfet for dvp in pfet]
    random.Random(3).shuffle(grid)
    found = design.screening_grid(grid)
    print(f"screening points of the shuffled {len(grid)}-point grid: {found}")

    assert len(grid) == 35
    assert found == [(-0.1, 0.1), (0.05, 0.0)]


def test_snap():
    print(f"snap of 12.3456 um on the 0.005 um grid: {design.snap(12.3456)}")

    assert design.snap(12.3456) == 12.345


def test_length_for():
    passives = SimpleNamespace(res_intercept=963, res_slope=995)
    length = design.length_for(passives, 60e3, 4)
    print(f"unit length of 4 units for 60 kohm: {length} um against 14.11 um")

    # 15000 ohm a unit, (15000 - 963) / 995 = 14.1075 um
    assert length == 14.11

    with pytest.raises(SizingError):
        design.length_for(passives, 3e3, 4)


def test_reference_corner_missing():
    def corner(name, process, temp, passives):
        return SimpleNamespace(name=name, process=process, temp=temp, passives=passives)

    locked = [corner("tt_room_high", "tt", 27, "high"), corner("tt_warm", "tt", 25, "typical"),
              corner("ss_room", "ss", 27, "typical")]
    print(f"reference corner refused among {', '.join(item.name for item in locked)}")

    with pytest.raises(SizingError):
        design.reference_corner(locked)
    assert design.reference_corner(locked + [corner("tt_room", "tt", 27, "typical")]).name == "tt_room"
