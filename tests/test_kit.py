"""Kit facts read from the kit's own files."""

import pytest

from tiara import kit
from conftest import CASES

GARBLED = CASES / "kit_garbled" / "sky130A" / "libs.tech"


def test_rules_match_published_values():
    # spot values of the SKY130 periphery rules
    rules = kit.rules()
    assert rules["poly_width"] == pytest.approx(0.15)
    assert rules["licon"] == pytest.approx(0.17)
    assert rules["licon_gate"] == pytest.approx(0.055)
    assert rules["diff_overhang"] == pytest.approx(0.25)
    assert rules["nwell_pdiff"] == pytest.approx(0.18)
    assert rules["met1_width"] == pytest.approx(0.14)
    assert rules["implant_diff"] == pytest.approx(0.125)
    assert rules["lvtn_gate"] == pytest.approx(0.18)


def test_layers_and_grid():
    layers = kit.layers()
    assert layers["diff"] == (65, 20)
    assert layers["lvtn"] == (125, 44)
    assert layers["met1_label"] == (68, 5)
    assert kit.grid() == pytest.approx(0.005)


def test_floors_from_model_bins():
    assert kit.size_floor("n") == (0.15, 0.42)
    assert kit.size_floor("p") == (0.35, 0.42)
    assert kit.floors() == (0.35, 0.42)


def test_unknown_kit_fails(monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(kit.KitError, match="nokit"):
        kit.rules()


def test_missing_kit_folder_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="has no folder"):
        kit.layers()


def test_unknown_device_type_fails():
    with pytest.raises(kit.KitError, match="'q'"):
        kit.size_floor("q")


def test_missing_file_fails():
    with pytest.raises(kit.KitError, match="kit file missing"):
        kit._klayout_deck(GARBLED)


def test_garbled_layer_map_fails():
    with pytest.raises(kit.KitError, match="layer map lacks .*poly.drawing"):
        kit._layers(GARBLED)


def test_rule_without_number_fails():
    with pytest.raises(kit.KitError, match="poly.1a"):
        kit._magic_rule(GARBLED, "poly.1a", None)


def test_conflicting_rule_values_fail():
    with pytest.raises(kit.KitError, match=r"poly.2 .*\[210, 250\]"):
        kit._magic_rule(GARBLED, "poly.2", "allpoly,polyfill")


def test_rule_selector_picks_one_statement():
    assert kit._magic_rule(GARBLED, "poly.8", "*poly allfetsstd,allfetsspecial") == pytest.approx(0.13)
    with pytest.raises(kit.KitError, match="nothing"):
        kit._magic_rule(GARBLED, "poly.8", "*poly allfetscore")


def test_missing_grid_and_growth_fail():
    with pytest.raises(kit.KitError, match="gridlimit"):
        kit._grid(GARBLED)
    with pytest.raises(kit.KitError, match="baseNSDM has no growth"):
        kit._growth(GARBLED, "baseNSDM")


def test_kit_devices_know_the_lvt_fets():
    devices = kit.kit_devices()
    assert devices["sky130_fd_pr__nfet_01v8_lvt"].kind == "n"
    assert devices["sky130_fd_pr__pfet_01v8_lvt"].kind == "p"
    assert devices["sky130_fd_pr__pfet_01v8_lvt"].inner == "msky130_fd_pr__pfet_01v8_lvt"
    assert devices["sky130_fd_pr__cap_mim_m3_1"].kind is None


def test_kit_without_fets_fails():
    with pytest.raises(kit.KitError, match="hold no fet"):
        kit._kit_devices(GARBLED)


def test_kit_without_model_files_fails(tmp_path):
    with pytest.raises(kit.KitError, match="no model files"):
        kit._kit_devices(tmp_path)
