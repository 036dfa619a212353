"""Offset bench of the op-amp: sign, fixed seeds and the predicted spread."""

import math

import pytest

from tiara.results import read_printed, read_spreads
from tiara.sizing import __main__ as sizing_command
from tiara.sizing import corners, mismatch, sizes as sizes_file
from tiara.sizing.mismatch import MismatchError
from tiara.sizing.tables import Tables
from conftest import ROOT
from signoff_sim import config_with, edited_deck, simulate

CONFIG = ROOT / "signoff" / "opamp_nmos.toml"
DECK = ROOT / "benches" / "offset.sp"
SIZES = ROOT / "cells" / "opamp_nmos.toml"
SAMPLES = 40
FOLLOWER = "xdut vdd 0 inp out out opamp_nmos"
DIFFERENCE = "let input_offset = (v(out) - v(inp)) * 1000"
SHIFT_MV = 5.0


def sample_offset(out, sample):
    return read_printed(out / "spec" / "offset" / f"tt_room_sample_{sample}" / "run.log", ["input_offset"])["input_offset"]


@pytest.fixture(scope="module")
def forty(tmp_path_factory):
    out = tmp_path_factory.mktemp("offset40")
    simulate(CONFIG, ["offset"], out, "--samples", str(SAMPLES))
    return out


# sign of vout - vin

def shifted_offsets(folder, difference=DIFFERENCE):
    """input_offset without and with 5 mV in series with INP, with no mismatch."""
    plain = edited_deck(DECK, folder / "plain.sp", {DIFFERENCE: difference})
    shifted = edited_deck(DECK, folder / "shifted.sp", {
        DIFFERENCE: difference, FOLLOWER: FOLLOWER.replace(" inp ", " inp_dut ") + f"\nvshift inp_dut inp {SHIFT_MV}m"})
    simulate(config_with(CONFIG, folder, {"plain": plain, "shifted": shifted}), ["plain", "shifted"], folder / "out",
             "--samples", "0")
    out = folder / "out"
    return [read_printed(out / "spec" / name / "tt_room" / "run.log", ["input_offset"])["input_offset"]
            for name in ("plain", "shifted")]


def test_offset_moves_with_source_on_inp(tmp_path):
    # 5 mV more on the INP pin raises vout by 5 mV, so vout - vin rises by 5 mV
    plain, shifted = shifted_offsets(tmp_path)
    print(f"input_offset {plain:.4f} mV plain, {shifted:.4f} mV with {SHIFT_MV} mV in series with INP")
    assert shifted - plain == pytest.approx(SHIFT_MV, abs=0.05)


def test_swapped_difference_moves_the_other_way(tmp_path):
    # the same run with vin - vout printed, which the test above must refuse
    plain, shifted = shifted_offsets(tmp_path, "let input_offset = (v(inp) - v(out)) * 1000")
    print(f"vin - vout {plain:.4f} mV plain, {shifted:.4f} mV with {SHIFT_MV} mV in series with INP")
    assert shifted - plain == pytest.approx(-SHIFT_MV, abs=0.05)


# fixed seeds

def test_same_sample_gives_same_offset(forty, tmp_path):
    again = tmp_path / "again"
    simulate(CONFIG, ["offset"], again, "--samples", "2")
    first = [sample_offset(forty, sample) for sample in (1, 2)]
    second = [sample_offset(again, sample) for sample in (1, 2)]
    print(f"samples 1 and 2: {first} mV in the 40-sample run, {second} mV run again")
    assert first == second
    assert abs(first[0] - first[1]) > 0.01


# predicted spread

def test_pair_sigma_by_hand():
    # sqrt(2) 5.456 mV um / sqrt(56 um x 3 um), and sqrt(2) 10.89 mV um / sqrt(20 um x 4 um)
    nfet, pfet = mismatch.pair_sigma("n", 56, 3), mismatch.pair_sigma("p", 20, 4)
    print(f"sigma of dVth: {nfet * 1e3:.4f} mV for a 56/3 nfet pair, {pfet * 1e3:.4f} mV for a 20/4 pfet pair")
    assert nfet == pytest.approx(0.5953e-3, abs=1e-7)
    assert pfet == pytest.approx(1.7219e-3, abs=1e-7)


class FakeDevice:
    def __init__(self, gm):
        self.gm = gm


class FakeCorner:
    name = "tt_room"


class FakePoint:
    corner = FakeCorner()
    offset = -1e-4

    def __init__(self, gm1, gm3):
        self.devices = {"M1": FakeDevice(gm1), "M3": FakeDevice(gm3)}


def test_load_referred_by_gm_ratio():
    sizes = sizes_file.read(SIZES)
    spread = mismatch.offset_spread(FakePoint(20e-6, 10e-6), sizes)
    pair = math.sqrt(2) * 5.456e-3 / math.sqrt(4 * sizes.pair_fingers * 3)
    load = math.sqrt(2) * 10.89e-3 / math.sqrt(sizes.load_w * 4) * 0.5
    print(f"pair {spread.pair * 1e3:.4f} mV, load {spread.load * 1e3:.4f} mV at gm3/gm1 = 0.5, "
          f"total {spread.sigma * 1e3:.4f} mV")
    assert spread.pair == pytest.approx(pair, rel=1e-9)
    assert spread.load == pytest.approx(load, rel=1e-9)
    assert spread.sigma == pytest.approx(math.hypot(pair, load), rel=1e-9)


def test_zero_gm_fails():
    with pytest.raises(MismatchError, match="above zero"):
        mismatch.offset_spread(FakePoint(0.0, 10e-6), sizes_file.read(SIZES))


@pytest.mark.parametrize("kind, w, l, message", [("x", 56, 3, "kind"), ("n", 0, 3, "w = 0"), ("n", 56, float("nan"), "l = nan")])
def test_bad_pair_size_fails(kind, w, l, message):
    with pytest.raises(MismatchError, match=message):
        mismatch.pair_sigma(kind, w, l)


@pytest.mark.parametrize("predicted, simulated, inside", [
    (1.39, 1.0, True), (1.41, 1.0, False), (1.0, 1.39, True), (1.0, 1.41, False)])
def test_sigma_factor_edges(predicted, simulated, inside):
    print(f"predicted {predicted}, simulated {simulated}: within {mismatch.SIGMA_FACTOR} is {inside}")
    assert mismatch.within(predicted, simulated) is inside


def offset_command(tables, values):
    return sizing_command.main(["opamp_nmos", "--tables", str(tables), "--offset", str(values), "--sizes", str(SIZES)])


def test_prediction_within_factor_of_forty_samples(forty, sizing_tables):
    values = forty / "spec" / "values.csv"
    spread = read_spreads(values, "input_offset")["tt_room"]
    assert offset_command(sizing_tables, values) == 0
    [item] = mismatch.compare(Tables(sizing_tables), sizes_file.read(SIZES), corners.locked(), values)
    print(f"tt_room: predicted sigma {item.predicted.sigma * 1e3:.3f} mV, {spread.samples} samples give "
          f"{spread.sigma:.3f} mV, ratio {item.ratio:.3f}")
    assert item.within


def scaled_values(source, target, factor):
    """A copy of values.csv with the spread about the mean scaled by a factor."""
    spread = read_spreads(source, "input_offset")["tt_room"]
    where = f"tt_room, 3sigma of {spread.samples} samples"
    low = spread.mean - factor * 3 * spread.sigma
    high = spread.mean + factor * 3 * spread.sigma
    target.write_text("row,where,value,unit,netlist\n"
                      f'input_offset,"{where}",{low},mV,schematic\ninput_offset,"{where}",{high},mV,schematic\n')
    return target


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_spread_off_by_two_fails(forty, sizing_tables, tmp_path, factor):
    values = scaled_values(forty / "spec" / "values.csv", tmp_path / "values.csv", factor)
    print(f"simulated spread scaled by {factor}")
    assert offset_command(sizing_tables, values) == 1


@pytest.mark.parametrize("text, message", [
    (None, "file missing"),
    ("row,where,value,unit,netlist\ninput_offset,\"tt_room, 3sigma of 40 samples\",-3.0x,mV,schematic\n", "not a number"),
    ("row,where,value,unit,netlist\ninput_offset,\"tt_room, 3sigma of 40 samples\",-3.0,mV,schematic\n", "1 values"),
    ("row,where,value,unit,netlist\ninput_offset,\"nokit_room, 3sigma of 40 samples\",-3.0,mV,schematic\n"
     "input_offset,\"nokit_room, 3sigma of 40 samples\",3.0,mV,schematic\n", "not among the locked corners"),
    ("row,where,value,unit,netlist\ninput_offset,tt_room,-3.0,mV,schematic\n", "3sigma of N samples"),
    ("row,where,value,unit,netlist\nsupply_current,tt_room,7.0,uA,schematic\n", "no values of row input_offset"),
])
def test_bad_values_fail(sizing_tables, tmp_path, capsys, text, message):
    values = tmp_path / "values.csv"
    if text is not None:
        values.write_text(text)
    assert offset_command(sizing_tables, values) == 2
    error = capsys.readouterr().err
    print(error)
    assert message in error


@pytest.mark.parametrize("other", [["--simulated"], ["--write", "sizes.toml"]])
def test_offset_refuses_other_modes(capsys, other):
    with pytest.raises(SystemExit) as exit_info:
        sizing_command.main(["opamp_nmos", "--offset", *other])
    error = capsys.readouterr().err
    print(error)
    assert exit_info.value.code == 2 and "not allowed with argument" in error
