"""The ac bench's loop against a plain double-injection deck and an inductor break."""

import pytest

from conftest import ROOT
from follower import run, run_inductor_break
from signoff_sim import simulate
from tiara.results import read_corner_values
from tiara.sizing import corners

CONFIG = ROOT / "signoff" / "opamp_nmos.toml"
SCHEMATIC = ROOT / "cells" / "opamp_nmos.spice"
COMPARED = ("tt_room", "fs_hot")

# the bench against a plain deck of the same schematic
SAME_DEG = 0.5
SAME_REL = 0.01

# the bench against the inductor break
BREAK_DEG = 1.0


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    out = tmp_path_factory.mktemp("loop_bench")
    simulate(CONFIG, ["ac"], out, corners=",".join(COMPARED))
    values = out / "spec" / "values.csv"
    return {name: read_corner_values(values, name) for name in ("unity_gain_freq", "phase_margin")}


@pytest.fixture(scope="module")
def locked():
    return {corner.name: corner for corner in corners.locked()}


@pytest.mark.parametrize("name", COMPARED)
def test_bench_matches_a_plain_double_injection_deck(bench, locked, tmp_path, name):
    plain = run(tmp_path, locked[name], SCHEMATIC.read_text())
    unity, margin = bench["unity_gain_freq"][name] * 1e6, bench["phase_margin"][name]
    print(f"{name}: bench {unity / 1e6:.4f} MHz and {margin:.3f} deg, plain deck {plain['unity'] / 1e6:.4f} MHz "
          f"and {plain['phase_margin']:.3f} deg")
    assert abs(margin - plain["phase_margin"]) <= SAME_DEG
    assert unity == pytest.approx(plain["unity"], rel=SAME_REL)


def test_inductor_break_matches_the_bench(bench, locked, tmp_path):
    corner = locked["tt_room"]
    margin = bench["phase_margin"]["tt_room"]
    loaded = run_inductor_break(tmp_path / "replica", corner, SCHEMATIC.read_text())
    bare = run_inductor_break(tmp_path / "bare", corner, SCHEMATIC.read_text(), replica=False)
    print(f"tt_room: bench {margin:.3f} deg, inductor break with the replica gate on OUT "
          f"{loaded['phase_margin']:.3f} deg at {loaded['unity'] / 1e6:.4f} MHz")
    print(f"tt_room: inductor break alone {bare['phase_margin']:.3f} deg at {bare['unity'] / 1e6:.4f} MHz, "
          f"{bare['phase_margin'] - margin:+.3f} deg from the bench, because the inductor also takes the pair's "
          f"gate off OUT")
    assert abs(loaded["phase_margin"] - margin) <= BREAK_DEG
    assert bare["phase_margin"] - margin > abs(loaded["phase_margin"] - margin)
