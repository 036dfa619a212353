"""Parasitic budget: the primitives' extracted capacitance and the routing allowance."""

import shutil

import pytest

from conftest import ROOT
from follower import run
from tiara.sizing import budget, corners, design, evaluate, parts, sizes
from tiara.sizing.design import ScanPoint
from tiara.sizing.schematic import opamp_nmos
from tiara.sizing.tables import Tables

SIZES = ROOT / "cells" / "opamp_nmos.toml"
FF = 1e-15


def table_copy(parts_folder, tmp_path, change=None):
    """A copy of the parts folder with its capacitance table's lines passed through change."""
    folder = tmp_path / "parts"
    folder.mkdir()
    shutil.copy(parts_folder / "sizes.toml", folder / "sizes.toml")
    lines = (parts_folder / "capacitance.csv").read_text().splitlines()
    (folder / "capacitance.csv").write_text("\n".join(change(lines) if change else lines) + "\n")
    return folder


# table of the extraction

def test_table_holds_every_net_and_the_plate_term(parts_folder):
    found = budget.load(parts_folder)
    for name, primitives, routing, total in found.rows():
        print(f"{name}: primitives {primitives / FF:.1f} fF, routing {routing / FF:.1f} fF")
    print(f"plate term {found.plate / FF:.2f} fF over {found.plate_area:.1f} um2 of met4")

    # the review extraction gave 84.4 fF between the plates of 9 units of 9.7 um, and 36 to 135 fF on the nets
    assert 60 * FF < found.plate < 110 * FF
    assert all(20 * FF < found.primitives(net) < 200 * FF for net in budget.ROUTING)


@pytest.mark.parametrize("first, second", [("CZ", "OUT"), ("OUT", "CZ")])
def test_plate_term_in_either_order(parts_folder, tmp_path, first, second):
    def reorder(lines):
        return [f"cc,{first},{second},{line.split(',')[3]}" if line.startswith("cc,CZ,OUT,") else line
                for line in lines]

    reference = budget.load(parts_folder)
    found = budget.load(table_copy(parts_folder, tmp_path, reorder))
    print(f"plate term written {first} to {second}: {found.plate / FF:.3f} fF")
    assert found.plate == reference.plate
    assert found.terms == reference.terms


def drop_net(net):
    return lambda lines: [line for line in lines if net not in line.split(",")[1:3]]


@pytest.mark.parametrize("label, change, message", [
    ("a missing net", drop_net("TAIL"), "no capacitance on TAIL"),
    ("no plate term", lambda lines: [line for line in lines if not line.startswith("cc,CZ,OUT,")],
     "no capacitance between the MiM plates"),
    ("a garbled value", lambda lines: [line.replace(line.split(",")[3], "4.9x") if line.startswith("pair,INN,N1,")
                                       else line for line in lines], "garbled capacitance '4.9x'"),
    ("a negative value", lambda lines: [line.replace(line.split(",")[3], "-1.0") if line.startswith("pair,INN,N1,")
                                        else line for line in lines], "is not a capacitance"),
    ("a short row", lambda lines: lines + ["pair,INN"], "garbled row"),
    ("an unknown net", lambda lines: lines + ["pair,INN,GATE,1.0"], "unknown net 'GATE'"),
    ("an unknown part", lambda lines: lines + ["opamp,INN,N1,1.0"], "unknown part 'opamp'"),
    ("a term twice", lambda lines: lines + ["cc,OUT,CZ,1.0"], "twice"),
    ("a wrong header", lambda lines: ["part,net,value"] + lines[1:], "header"),
])
def test_bad_table_fails(parts_folder, tmp_path, label, change, message):
    folder = table_copy(parts_folder, tmp_path, change)
    with pytest.raises(budget.BudgetError) as error:
        budget.load(folder)
    print(f"{label}: {error.value}")
    assert message in str(error.value)


def test_missing_table_or_sizes_fails(parts_folder, tmp_path):
    folder = table_copy(parts_folder, tmp_path)
    (folder / "sizes.toml").unlink()
    with pytest.raises(budget.BudgetError, match="sizes file missing"):
        budget.load(folder)
    with pytest.raises(budget.BudgetError, match="capacitance table missing"):
        budget.load(tmp_path / "none")


# reading one extracted part

def rz_part():
    chosen = sizes.read(SIZES)
    return next(part for part in parts.parts(chosen) if part.name == "rz")


def write_extracted(tmp_path, body, ports="P M B"):
    path = tmp_path / "rz.spice"
    path.write_text(f"* rz, extracted by Magic\n.subckt opamp_nmos_rz {ports}\n{body}\n.ends opamp_nmos_rz\n")
    return path


def test_inner_net_splits_half_to_each_end(tmp_path):
    body = "Cw0 B net_1_2__a_3t0 4e-15\nCw1 P__label1xn1 M__label2xn1 1e-15\nCw2 B P__label1xn3 2e-15"
    found = parts.read_extracted(write_extracted(tmp_path, body), rz_part())
    print(f"an inner net's 4 fF to the substrate and 2 fF on P: {found}")
    in_ff = {pair: value / FF for pair, value in found.items()}
    assert in_ff == {("OUT1", "VSS"): pytest.approx(4, abs=1e-9), ("CZ", "VSS"): pytest.approx(2, abs=1e-9),
                     ("CZ", "OUT1"): pytest.approx(1, abs=1e-9)}


@pytest.mark.parametrize("label, body, ports, message", [
    ("a garbled value", "Cw0 B P 1.2ff", "P M B", "garbled capacitance '1.2ff'"),
    ("a short line", "Cw0 B 1e-15", "P M B", "cannot read capacitor line"),
    ("other ports", "Cw0 B P 1e-15", "P B", "are not the part's"),
    ("no capacitance", "Rw0 P M 1.0", "P M B", "no capacitance extracted"),
])
def test_bad_extraction_fails(tmp_path, label, body, ports, message):
    with pytest.raises(parts.PartsError) as error:
        parts.read_extracted(write_extracted(tmp_path, body, ports), rz_part())
    print(f"{label}: {error.value}")
    assert message in str(error.value)


def test_inner_net_of_a_transistor_part_fails(tmp_path):
    chosen = sizes.read(SIZES)
    pair = next(part for part in parts.parts(chosen) if part.name == "pair")
    path = tmp_path / "pair.spice"
    path.write_text(".subckt opamp_nmos_pair D1 G1 D2 G2 S B\nCw0 B a_1_2# 1e-15\n.ends\n")
    with pytest.raises(parts.PartsError, match="neither a port"):
        parts.read_extracted(path, pair)
    with pytest.raises(parts.PartsError, match="missing"):
        parts.read_extracted(tmp_path / "none.spice", pair)


# the budget's arithmetic by hand

def hand_budget():
    drawn = sizes.read(SIZES)
    terms = {("OUT1", "VSS"): 10 * FF, ("N1", "OUT1"): 4 * FF, ("INN", "INP"): 3 * FF, ("BIAS", "OUT"): 2 * FF}
    return budget.Budget(terms, 80 * FF, budget.top_area(drawn.cc_size, drawn.cc_count), drawn)


def test_node_and_branch_caps_by_hand():
    found = hand_budget()
    caps = {node: value / FF for node, value in found.node_caps().items()}
    branches = {(a, b): value / FF for a, b, value in found.branch_caps()}
    print(f"node caps {caps} fF, branches {branches} fF")
    assert caps["out1"] == pytest.approx(25, abs=1e-9)   # 10 to VSS and 15 of routing
    assert caps["inn"] == pytest.approx(13, abs=1e-9)    # 3 to INP, an AC ground, and 10 of routing
    assert caps["out"] == pytest.approx(52, abs=1e-9)    # 2 to BIAS and 50 of routing
    assert caps["n1"] == pytest.approx(15, abs=1e-9) and caps["tail"] == pytest.approx(15, abs=1e-9)
    assert caps["cz"] == pytest.approx(10, abs=1e-9)
    assert branches == {("n1", "out1"): pytest.approx(4, abs=1e-9), ("out", "out1"): pytest.approx(5, abs=1e-9),
                        ("cz", "out"): pytest.approx(5, abs=1e-9)}
    assert found.primitives("CZ") / FF == pytest.approx(80, abs=1e-9)
    assert found.primitives("OUT1") / FF == pytest.approx(14, abs=1e-9)


def test_plate_term_scales_with_the_top_metal():
    found = hand_budget()
    drawn = found.drawn
    print(f"plate term at {drawn.cc_size:g} um: {found.plate_at(drawn.cc_size, 9) / FF:.2f} fF, at 2 x 2 units of "
          f"the same side {found.plate_at(drawn.cc_size, 4) / FF:.2f} fF")
    assert found.plate_at(drawn.cc_size, drawn.cc_count) / FF == pytest.approx(80, abs=1e-9)
    assert found.cc(1.7e-12, drawn.cc_size, drawn.cc_count) / FF == pytest.approx(1780, abs=1e-9)
    assert found.plate_at(drawn.cc_size, 4) / FF == pytest.approx(80 * budget.top_area(drawn.cc_size, 4)
                                                                  / budget.top_area(drawn.cc_size, 9), abs=1e-9)
    assert found.plate_at(drawn.cc_size + 2, drawn.cc_count) > 80 * FF


def test_plate_term_against_a_second_extraction(parts_folder, tmp_path):
    """The plate term scaled to other units, against the extraction of those units.

    Scaling by the met4 area leaves out the fringe along the plates' edges, so it reads a few percent low 2 um
    away. The sizing draws and extracts the array again at the size it chooses, where the term is exact.
    """
    reference = budget.load(parts_folder)
    other = reference.drawn.with_changes(cc_size=round(reference.drawn.cc_size - 2, 2))
    part = next(item for item in parts.parts(other) if item.name == "cc")
    config = parts.draw([part], tmp_path)
    extracted = parts.extract(config, tmp_path / "extracted")
    found = parts.read_extracted(extracted / f"{part.cell.name}.spice", part)[tuple(sorted(budget.PLATES))]
    predicted = reference.plate_at(other.cc_size, other.cc_count)
    print(f"plate term of 9 units of {other.cc_size:g} um: scaled {predicted / FF:.2f} fF, extracted {found / FF:.2f} fF")
    assert predicted / FF == pytest.approx(found / FF, rel=0.05, abs=0)
    assert predicted < found


# the choice of second-stage ratio and total

def point(total, holds, margin, meets=False):
    return ScanPoint(total, False, meets, "", "", margin, {}, holds)


def scans_of(entries, reverse):
    """Scans by ratio from (ratio, point) entries, built in the given or the reversed order."""
    scans = {}
    for units, item in (reversed(entries) if reverse else entries):
        scans.setdefault(units, {})[item.total] = item
    return scans


@pytest.mark.parametrize("reverse", [False, True])
def test_fallback_prefers_totals_that_hold_the_rows(reverse):
    entries = [(11, point(7.4e-6, True, -0.03)), (11, point(7.5e-6, True, -0.01)), (11, point(7.6e-6, False, -0.005))]
    chosen = design.fallback_ratio(scans_of(entries, reverse))
    print(f"fallback, reversed {reverse}: {chosen[0]} Iref at {chosen[1] * 1e6:.2f} uA")
    assert chosen == (11, 7.5e-6)


@pytest.mark.parametrize("reverse", [False, True])
def test_fallback_of_totals_that_all_miss_a_row(reverse):
    entries = [(11, point(7.4e-6, False, -0.03)), (11, point(7.5e-6, False, -0.01)), (11, point(7.6e-6, False, -0.02))]
    chosen = design.fallback_ratio(scans_of(entries, reverse))
    print(f"fallback when every total misses a row: {chosen[1] * 1e6:.2f} uA")
    assert chosen == (11, 7.5e-6)


@pytest.mark.parametrize("reverse", [False, True])
def test_fallback_across_ratios(reverse):
    entries = [(11, point(7.5e-6, True, -0.010)), (12, point(7.5e-6, True, -0.004)), (10, point(7.5e-6, False, 0.0))]
    chosen = design.fallback_ratio(scans_of(entries, reverse))
    print(f"fallback across ratios: {chosen[0]} Iref")
    assert chosen == (12, 7.5e-6)


@pytest.mark.parametrize("reverse", [False, True])
def test_ratio_that_meets_lowest(reverse):
    entries = [(11, point(7.5e-6, True, 0.01, True)), (12, point(7.4e-6, True, 0.01, True)),
               (12, point(7.3e-6, True, -0.01)), (10, point(7.6e-6, True, 0.02, True))]
    units, total = design.lowest_ratio(scans_of(entries, reverse), with_rows=False)
    print(f"lowest meeting ratio: {units} Iref at {total * 1e6:.2f} uA")
    assert (units, total) == (12, 7.4e-6)
    assert design.lowest_ratio(scans_of(entries, reverse), with_rows=True) == (None, None)


# the loop with the budget against ngspice

def budget_capacitors(found):
    """Capacitor cards of every term of the budget between the op-amp's nets, the routing to VSS and the plate."""
    cards = []
    for index, ((a, b), value) in enumerate(sorted(found.terms.items())):
        cards.append(f"CB{index} {a} {b} {value:.6e}")
    for net, value in found.routing.items():
        cards.append(f"CR_{net} {net} VSS {value:.6e}")
    for (a, b), value in found.coupling.items():
        cards.append(f"CK_{a}_{b} {a} {b} {value:.6e}")
    cards.append(f"CPLATE {budget.PLATES[0]} {budget.PLATES[1]} {found.plate:.6e}")
    return cards


def with_capacitors(text, cards):
    """The schematic with the cards inside its subcircuit."""
    assert text.count(".ends opamp_nmos") == 1
    return text.replace(".ends opamp_nmos", "\n".join(cards) + "\n.ends opamp_nmos")


def test_loop_with_budget_against_ngspice(sizing_tables, parts_folder, tmp_path):
    found = budget.load(parts_folder)
    chosen = sizes.read(SIZES)
    corner = {item.name: item for item in corners.locked()}["fs_hot"]
    text = opamp_nmos(chosen).render()

    # predict with and without the budget
    plain = evaluate.corner_figures(Tables(sizing_tables), chosen, corner)
    wired = evaluate.corner_figures(Tables(sizing_tables, found), chosen, corner)

    # simulate the schematic with and without the capacitors
    bare = run(tmp_path / "bare", corner, text)
    loaded = run(tmp_path / "loaded", corner, with_capacitors(text, budget_capacitors(found)))
    print(f"fs_hot GB: model {plain.gb / 1e6:.4f} -> {wired.gb / 1e6:.4f} MHz with the budget, ngspice "
          f"{bare['unity'] / 1e6:.4f} -> {loaded['unity'] / 1e6:.4f} MHz; phase margin model {wired.pm:.2f}, "
          f"ngspice {loaded['phase_margin']:.2f} deg")
    assert wired.gb == pytest.approx(loaded["unity"], rel=0.05, abs=0)

    # the budget's own step, which a term left out or counted twice would move
    model_step, sim_step = wired.gb / plain.gb, loaded["unity"] / bare["unity"]
    print(f"GB step: model {model_step:.4f}, ngspice {sim_step:.4f}")
    assert model_step == pytest.approx(sim_step, abs=0.01)
    assert sim_step < 0.97


def test_extraction_that_cannot_run_fails(tmp_path):
    with pytest.raises(parts.PartsError, match="signoff extract exited"):
        parts.extract(tmp_path / "none.toml", tmp_path / "extracted")
    config = tmp_path / "garbled.toml"
    config.write_text('kind = "analog"\nkit = "nokit"\n')
    with pytest.raises(parts.PartsError, match="signoff extract exited"):
        parts.extract(config, tmp_path / "extracted")
