"""Pair, mirror and passive benches against hand values."""

import math

import pytest

from tiara import build
from tiara.results import ResultError, read_printed, read_spreads, read_values
from conftest import CASES, ROOT
from signoff_sim import config_with, edited_deck, simulate

CONFIG = ROOT / "signoff" / "primitives.toml"
PAIR_DECK = ROOT / "benches" / "pair.sp"
MIRROR_DECK = ROOT / "benches" / "mirror.sp"
PASSIVE_DECK = ROOT / "benches" / "passive.sp"
RESULTS = CASES / "results"

SAMPLES = 40
PELGROM_MV_UM = {"n": 5.456, "p": 10.89}
GATE_AREA_UM2 = 4 * 2 * 2

# Forty samples put the sample sigma within 0.65 to 1.38 of the true one in 999
# draws of 1000 (chi-square, 39 degrees of freedom). Bounds of 0.65 and 1.4 keep
# that spread in and still fail a sigma that is off by a factor of 2, which
# lands at 0.5 or 2. The tighter 95 percent bounds (0.78 to 1.22) would fail the
# fixed draw of seeds 1 to 40, whose pfet sigma is 0.73 of the hand value.
SIGMA_LOW = 0.65
SIGMA_HIGH = 1.4

# passive cells and the kit's nominal model values (continuous models, nominal res and cap)
MIM_UNITS = 4
MIM_SIZE_UM = 11
MIM_FF_PER_UM2 = 2.0
MIM_EDGE_UM = 0.15
RES_UNITS = 10
RES_LENGTH_UM = 19.135
RES_OHM_PER_SQUARE = 325.0
RES_HEAD_OHM_PER_SQUARE = 345.8312
RES_WIDTH_UM = 0.35 - 0.001 - 0.0672 * (0.69 - 0.35)
RES_HEAD_WIDTH_UM = RES_WIDTH_UM + 0.1558
RES_LENGTH_GAIN_UM = 0.247
RES_TC1, RES_TC2, RES_TNOM = 0.514e-3, 0.122e-5, 30.0

NFET_PAIR = "xpair_n drain1_n gate1 drain2_n gate2 source_n 0 pair_n"
OUTPUT_N = "vsense_n follow_n out_n 0"
OUTPUT_P = "vsense_p out_p follow_p 0"
PASSIVE_CAP = "xcap top bot 0 mim_1p"


def printed(out, bench, names):
    return read_printed(out / "spec" / bench / "tt_room" / "run.log", names)


@pytest.fixture(scope="module")
def mismatch_values(tmp_path_factory):
    out = tmp_path_factory.mktemp("pair_mismatch")
    simulate(CONFIG, ["pair"], out, "--samples", str(SAMPLES))
    return out / "spec" / "values.csv"


@pytest.mark.parametrize("kind", ["n", "p"])
def test_pair_sigma_matches_pelgrom(mismatch_values, kind):
    simulated = read_spreads(mismatch_values, f"pair_offset_{kind}")["tt_room"].sigma
    hand = math.sqrt(2) * PELGROM_MV_UM[kind] / math.sqrt(GATE_AREA_UM2)
    print(f"pair_{kind}: sigma {simulated:.3f} mV over {SAMPLES} samples, {hand:.3f} mV by Pelgrom, "
          f"ratio {simulated / hand:.3f}, bounds {SIGMA_LOW} to {SIGMA_HIGH}")
    assert SIGMA_LOW * hand < simulated < SIGMA_HIGH * hand


def test_offset_sign_follows_gate1_source(tmp_path):
    # Raising the G1 pin by 5 mV is balanced by a differential input 5 mV lower,
    # so offset_n moves by -5 mV.
    deck = edited_deck(PAIR_DECK, tmp_path / "pair_shifted.sp", {
        NFET_PAIR: NFET_PAIR.replace(" gate1 ", " gate1_shifted ") + "\nvshift gate1_shifted gate1 5m"})
    out = tmp_path / "out"
    simulate(config_with(CONFIG, tmp_path, {"shifted": deck}), ["pair", "shifted"], out, "--samples", "0")

    names = ["offset_n", "offset_p"]
    plain, shifted = printed(out, "pair", names), printed(out, "shifted", names)
    print(f"offset_n {plain['offset_n']:.4f} mV plain, {shifted['offset_n']:.4f} mV with 5 mV on G1")
    print(f"offset_p {plain['offset_p']:.4f} mV plain, {shifted['offset_p']:.4f} mV with 5 mV on pair_n's G1")
    assert shifted["offset_n"] - plain["offset_n"] == pytest.approx(-5, abs=0.1)
    assert shifted["offset_p"] == pytest.approx(plain["offset_p"], abs=0.01)


def test_balance_beyond_sweep_prints_no_offset(tmp_path):
    # put 100 mV on G1, past the 60 mV sweep
    deck = edited_deck(PAIR_DECK, tmp_path / "pair_far.sp", {
        NFET_PAIR: NFET_PAIR.replace(" gate1 ", " gate1_shifted ") + "\nvshift gate1_shifted gate1 100m"})
    out = tmp_path / "out"
    result = simulate(config_with(CONFIG, tmp_path, {"far": deck}), ["far"], out, "--samples", "0", check=False)
    print(f"signoff sim exited {result.returncode}")

    with pytest.raises(ResultError, match="offset_n"):
        printed(out, "far", ["offset_n"])
    print("offset_n has no number, offset_p =", printed(out, "far", ["offset_p"])["offset_p"])


def test_mirror_ratio_near_four(tmp_path):
    simulate(CONFIG, ["mirror"], tmp_path)
    for kind in ("n", "p"):
        values = read_values(tmp_path / "spec" / "values.csv", f"mirror_ratio_{kind}")
        print(f"mirror_{kind}: ratio {values} at tt_room, 4 by hand")
        assert len(values) == 1
        assert values[0] == pytest.approx(4, rel=0.02)


def test_mirror_ratio_rises_with_output_voltage(tmp_path):
    # hold each output drain 0.1 V further from its source
    deck = edited_deck(MIRROR_DECK, tmp_path / "mirror_moved.sp", {
        OUTPUT_N: "vsense_n follow_n out_n -0.1", OUTPUT_P: "vsense_p out_p follow_p -0.1"})
    out = tmp_path / "out"
    simulate(config_with(CONFIG, tmp_path, {"moved": deck}), ["mirror", "moved"], out)

    names = ["ratio_n", "ratio_p"]
    plain, moved = printed(out, "mirror", names), printed(out, "moved", names)
    for name in names:
        print(f"{name}: {plain[name]:.5f} at V(IN), {moved[name]:.5f} with 0.1 V more across the output")
        assert moved[name] > plain[name] + 1e-4


def test_values_of_one_row():
    values = read_values(RESULTS / "values_pair.csv", "pair_offset_n")
    print("pair_offset_n values", values)
    assert values == [-7.20784380841806, 6.48026186841806]
    assert read_spreads(RESULTS / "values_pair.csv", "pair_offset_n")["tt_room"].sigma == pytest.approx(2.281, abs=1e-3)
    assert read_values(RESULTS / "values_mirror.csv", "mirror_ratio_p") == [4.0, 4.0, 4.0]


def test_row_missing_from_values_fails():
    with pytest.raises(ResultError, match="no values of row pair_offset_n"):
        read_values(RESULTS / "values_mirror.csv", "pair_offset_n")


def test_garbled_value_fails():
    with pytest.raises(ResultError, match="'6.48O26' is not a number"):
        read_values(RESULTS / "values_garbled.csv", "pair_offset_n")


def test_truncated_values_fail():
    with pytest.raises(ResultError, match="values_truncated.csv"):
        read_values(RESULTS / "values_truncated.csv", "pair_offset_n")


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(ResultError, match="file missing"):
        read_values(tmp_path / "values.csv", "pair_offset_n")


def test_wrong_header_fails():
    with pytest.raises(ResultError, match="header"):
        read_values(RESULTS / "run_no_balance.log", "pair_offset_n")


def test_one_sided_3sigma_row_fails(tmp_path):
    one = tmp_path / "values.csv"
    one.write_text('row,where,value,unit,netlist\npair_offset_n,"tt_room, 3sigma of 40 samples",6.48,mV,schematic\n')
    with pytest.raises(ResultError, match="holds 1 values at tt_room, not 2"):
        read_spreads(one, "pair_offset_n")


def test_failed_measure_prints_no_figure():
    with pytest.raises(ResultError, match="offset_n.* is not a number"):
        read_printed(RESULTS / "run_no_balance.log", ["offset_n"])


def test_figure_never_printed_fails():
    with pytest.raises(ResultError, match="nothing printed for ratio_n"):
        read_printed(RESULTS / "run_no_balance.log", ["ratio_n"])


def hand_capacitance_pf():
    side = MIM_SIZE_UM + MIM_EDGE_UM
    return MIM_UNITS * MIM_FF_PER_UM2 * side * side / 1000


def hand_resistance_kohm(temp=27.0):
    squares = (RES_LENGTH_UM + RES_LENGTH_GAIN_UM) / RES_WIDTH_UM
    rise = temp - RES_TNOM
    body = RES_OHM_PER_SQUARE * squares * (1 + RES_TC1 * rise + RES_TC2 * rise * rise)
    heads = RES_HEAD_OHM_PER_SQUARE / RES_HEAD_WIDTH_UM
    return RES_UNITS * (body + heads) / 1000


@pytest.fixture(scope="module")
def passive_values(tmp_path_factory):
    # lay out both cells, since the extracted run reads build/gds
    for name in ("mim_1p", "res_200k"):
        print("built", *build.write_cell(name, ROOT / "build"))
    found = {}
    for netlist in ("schematic", "extracted"):
        out = tmp_path_factory.mktemp(f"passive_{netlist}")
        simulate(CONFIG, ["passive"], out, schematic=netlist == "schematic")
        found[netlist] = printed(out, "passive", ["capacitance", "resistance"])
    return found


def test_capacitance_matches_area(passive_values):
    hand = hand_capacitance_pf()
    schematic = passive_values["schematic"]["capacitance"]
    extracted = passive_values["extracted"]["capacitance"]
    print(f"mim_1p: {schematic:.4f} pF on the schematic, {extracted:.4f} pF extracted, {hand:.4f} pF by hand")
    assert schematic == pytest.approx(hand, rel=0.005)

    # wiring between the plates only adds
    assert hand < extracted < 1.06 * hand


def test_resistance_matches_squares(passive_values):
    hand = hand_resistance_kohm()
    for netlist, values in passive_values.items():
        print(f"res_200k: {values['resistance']:.3f} kOhm on the {netlist} netlist, {hand:.3f} kOhm by hand")
        assert values["resistance"] == pytest.approx(hand, rel=0.005)


def test_capacitance_counts_only_the_plates(tmp_path):
    # 100 fF across the plates must show, 100 fF from the top plate to ground must not
    deck = PASSIVE_DECK
    across = edited_deck(deck, tmp_path / "across.sp", {PASSIVE_CAP: PASSIVE_CAP + "\ncextra top bot 100f"})
    grounded = edited_deck(deck, tmp_path / "grounded.sp", {PASSIVE_CAP: PASSIVE_CAP + "\ncextra top 0 100f"})
    out = tmp_path / "out"
    simulate(config_with(CONFIG, tmp_path, {"across": across, "grounded": grounded}), ["passive", "across", "grounded"], out)

    plain, added, beside = (printed(out, bench, ["capacitance"])["capacitance"] for bench in ("passive", "across", "grounded"))
    print(f"capacitance {plain:.4f} pF plain, {added:.4f} pF with 100 fF across, {beside:.4f} pF with 100 fF to ground")
    assert added - plain == pytest.approx(0.1, abs=1e-4)
    assert beside == pytest.approx(plain, abs=1e-6)
