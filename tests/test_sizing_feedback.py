"""Simulated crossings fed back into the sizing's targets and placement."""

from types import SimpleNamespace

import pytest

from tiara.sizing import evaluate, feedback
from tiara.sizing.design import SizingError, Targets
from tiara.sizing.evaluate import MARGIN_GB, MARGIN_PM, TOTAL_LIMIT
from tiara.sizing.feedback import CornerRun, FeedbackError
from test_sizing_command import command

HEADER = "row,where,value,unit,netlist\n"


def values_file(path, totals, gbs):
    lines = [f"supply_current,{name},{value},uA,schematic" for name, value in totals.items()]
    lines += [f"unity_gain_freq,{name},{value},MHz,schematic" for name, value in gbs.items()]
    path.write_text(HEADER + "\n".join(lines) + "\n")
    return path


def run(name, total, gb=1.2e6, locked=False, predicted_gb=1.25e6):
    return CornerRun(name, locked, total, total, predicted_gb, gb)


# reading the run
def test_values_are_read_in_si_units(tmp_path):
    path = values_file(tmp_path / "values.csv", {"tt_room": 7.0, "hot_1v08": 5.5}, {"tt_room": 1.4, "hot_1v08": 0.85})
    found = feedback.simulated(path, ["tt_room", "hot_1v08"])
    print(found)
    assert found["tt_room"] == pytest.approx({"total": 7.0e-6, "gb": 1.4e6})
    assert found["hot_1v08"] == pytest.approx({"total": 5.5e-6, "gb": 0.85e6})


@pytest.mark.parametrize("totals, gbs, message", [
    ({"tt_room": 7.0}, {"tt_room": 1.4, "hot_1v08": 0.85}, "supply_current has no value at hot_1v08"),
    ({"tt_room": 7.0, "hot_1v08": 5.5}, {"tt_room": 1.4}, "unity_gain_freq has no value at hot_1v08"),
    ({"tt_room": 7.0, "hot_1v08": "five"}, {"tt_room": 1.4, "hot_1v08": 0.85}, "not a number"),
    ({"tt_room": 7.0, "hot_1v08": 5.5}, {"tt_room": 1.4, "hot_1v08": 0}, "reads 0.0 at hot_1v08"),
    ({"tt_room": 7.0, "hot_1v08": -5.5}, {"tt_room": 1.4, "hot_1v08": 0.85}, "reads -5.5 at hot_1v08"),
])
def test_missing_or_garbled_run_fails(tmp_path, totals, gbs, message):
    path = values_file(tmp_path / "values.csv", totals, gbs)
    with pytest.raises(FeedbackError, match=message):
        feedback.simulated(path, ["tt_room", "hot_1v08"])


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(FeedbackError, match="file missing"):
        feedback.simulated(tmp_path / "values.csv", ["tt_room"])


# GB scales in the targets
def test_scale_is_one_at_an_unnamed_corner():
    targets = Targets(gb_scale=(("fs_hot", 0.976),))
    assert targets.scale("fs_hot") == 0.976
    assert targets.scale("tt_room") == 1.0


@pytest.mark.parametrize("pairs, message", [
    ((("fs_hot", 0.97), ("fs_hot", 0.98)), "two GB scales"),
    ((("fs_hot", 0.0),), "above zero"),
    ((("fs_hot", -1.0),), "above zero"),
    ((("fs_hot", "low"),), "above zero"),
    ((("fs_hot", float("inf")),), "above zero"),
])
def test_bad_scale_is_refused(pairs, message):
    with pytest.raises(SizingError, match=message):
        Targets(gb_scale=pairs)


@pytest.mark.parametrize("scale, passes", [(0.9168, True), (0.9165, False)])
def test_scaled_gb_is_held_to_the_margin(scale, passes):
    # 1.2 MHz on the model at a corner whose run reads GB lower by the scale
    item = SimpleNamespace(corner=SimpleNamespace(name="fs_hot"), gb=1.2e6, pm=MARGIN_PM + 5, gain=70.0)
    targets = Targets(gb_scale=(("fs_hot", scale),))
    check = [found for found in evaluate.goals([item], MARGIN_GB, MARGIN_PM, scale=targets.scale)
             if found.name == "GB"][0]
    print(f"model 1.2 MHz times {scale}: {check.value / 1e6:.5f} MHz against {MARGIN_GB / 1e6:g} MHz, "
          f"{'passes' if check.passed else 'fails'}")
    assert check.passed == passes
    assert check.value == pytest.approx(1.2e6 * scale)


def test_scale_of_another_corner_changes_nothing():
    item = SimpleNamespace(corner=SimpleNamespace(name="tt_room"), gb=1.2e6, pm=MARGIN_PM + 5, gain=70.0)
    targets = Targets(gb_scale=(("fs_hot", 0.5),))
    check = [found for found in evaluate.goals([item], MARGIN_GB, MARGIN_PM, scale=targets.scale)
             if found.name == "GB"][0]
    assert check.value == 1.2e6 and check.passed


# placement on the simulated totals
def test_simulated_placement_against_hand():
    runs = [run("tt_room", 7.0e-6, locked=True), run("sf_hot", 7.4e-6, locked=True),
            run("fs_hot_1v32", 7.8e-6), run("sf_hot_1v32_low", 9.8e-6)]
    place = feedback.simulated_placement(7.2e-6, runs, "tt_room")

    # By hand: ratios 1, 1.0571, 1.1143 and 1.4. Both crossings take 7.2 uA over 8 uA (8.02 and 10.08 uA),
    # so both are listed, highest ratio first, and the locked sf_hot binds T_max at 8 / 1.0571 = 7.5676 uA.
    hand_t_max = TOTAL_LIMIT / (7.4 / 7.0)
    print(f"T_max {place.t_max * 1e6:.4f} uA by {place.binding}, hand {hand_t_max * 1e6:.4f} uA; listed {place.listed}")
    assert place.t_max == pytest.approx(hand_t_max)
    assert place.binding == "sf_hot"
    assert place.listed == ("sf_hot_1v32_low", "fs_hot_1v32")
    assert not place.crossed
    assert place.total == pytest.approx((7.2e-6 * hand_t_max) ** 0.5)


@pytest.mark.parametrize("order", ["as given", "reversed"])
def test_simulated_placement_in_both_orders(order):
    runs = [run("tt_room", 7.0e-6, locked=True), run("a_1v32", 7.7e-6), run("b_1v32", 7.9e-6), run("c_1v32", 7.6e-6)]
    if order == "reversed":
        runs = list(reversed(runs))
    place = feedback.simulated_placement(6.5e-6, runs, "tt_room")
    hand_t_max = TOTAL_LIMIT / (7.9 / 7.0)
    print(f"{order}: T_max {place.t_max * 1e6:.4f} uA by {place.binding}, hand {hand_t_max * 1e6:.4f}, "
          f"design {place.total * 1e6:.4f} uA")
    assert place.binding == "b_1v32"
    assert place.t_max == pytest.approx(hand_t_max)
    assert place.total == pytest.approx((6.5e-6 * hand_t_max) ** 0.5)


def test_simulated_placement_needs_the_reference():
    with pytest.raises(Exception, match="reference corner tt_room"):
        feedback.simulated_placement(7e-6, [run("sf_hot", 7.4e-6, locked=True)], "tt_room")


@pytest.mark.parametrize("before, after, expected", [
    (7.071e-6, 7.306e-6, 0.235e-6),
    (7.306e-6, 7.071e-6, -0.235e-6),
    (7.071e-6, 7.0889e-6, 0.0),
    (7.071e-6, 7.0911e-6, 0.0201e-6),
])
def test_design_point_moves_only_past_the_scan_step(before, after, expected):
    assert feedback.moved(before, after) == pytest.approx(expected, abs=1e-12)


@pytest.mark.parametrize("before, after", [(0.0, 7e-6), (7e-6, float("nan")), (-7e-6, 7e-6)])
def test_garbled_design_total_fails(before, after):
    with pytest.raises(FeedbackError, match="not currents above zero"):
        feedback.moved(before, after)


# command
def test_command_refuses_a_run_without_every_crossing(sizing_tables, tmp_path):
    path = values_file(tmp_path / "values.csv", {"tt_room": 7.0}, {"tt_room": 1.4})
    result = command("--tables", str(sizing_tables), "--crossings", str(path), timeout=300)
    print(result.stdout[-500:], result.stderr[-500:])
    assert result.returncode == 2
    assert "has no value at" in result.stderr
