"""Study page of both op-amps."""

import math
import re

from tiara import kit
from tiara.sizing import schematic, sizes
from tiara.study import grid, mechanism
from tiara.study.grid import FIGURES, LABELS, UNITS, StudyError
from tiara.views import tid_map
from tiara.views.mc import rst_table

BLOCKS = ("opamp_nmos", "opamp_pmos")
NAMES = {"opamp_nmos": "NMOS-input op-amp", "opamp_pmos": "PMOS-input dual"}
THESIS = "Total ionizing dose effects on operational amplifiers and their basic building blocks"
MIM_FILE = "ngspice/r+c/res_typical__cap_typical__lin.spice"
MIM_KEYS = ("camimc", "cpmimc")

# operating data of a point: column, label, unit and format
QUANTITIES = (("dc_gain", "DC gain", "dB", ".2f"), ("unity_gain_freq", "GB", "MHz", ".3f"),
              ("phase_margin", "phase margin", "deg", ".1f"), ("supply_current", "supply current", "uA", ".3f"),
              ("tail_current", "tail current", "uA", ".3f"), ("gm1", "gm1", "uS", ".2f"),
              ("gm_id1", "gm1/Id1", "1/V", ".2f"), ("gm6", "gm6", "uS", ".1f"), ("vds1", "VDS1", "mV", ".1f"),
              ("vds5", "VDS5", "mV", ".1f"), ("gds2", "gds2", "nS", ".1f"), ("gds4", "gds4", "nS", ".1f"),
              ("gds6", "gds6", "nS", ".0f"), ("gds7", "gds7", "nS", ".0f"))

# a pfet pair's drain-source voltages are read from VDD
SOURCE_FIRST = {"VDS1": "VSD1", "VDS5": "VSD5"}


def voltage_label(block, label):
    return SOURCE_FIRST.get(label, label) if sizes.BLOCKS[block] == "p" else label


def mim_density(root=None):
    """The kit's typical MiM capacitance per um2 and per um of edge, in F."""
    path = (root or kit.tech_dir()) / MIM_FILE
    if not path.is_file():
        raise StudyError(f"kit file missing: {path}")
    text = path.read_text()
    values = []
    for key in MIM_KEYS:
        match = re.search(rf"\b{key}\s*=\s*([-+0-9.eE]+)", text)
        if not match:
            raise StudyError(f"{path}: no {key}")
        values.append(float(match.group(1)))
    return tuple(values)


def miller_capacitance(block, root=None):
    """Cc of the block's committed MiM array from the kit's typical densities, at the drawn unit size, in F."""
    try:
        drawn = sizes.read(schematic.sizes_path(block))
    except sizes.SizesError as error:
        raise StudyError(str(error)) from None
    area, edge = mim_density(root)
    return drawn.cc_count * (area * drawn.cc_size ** 2 + edge * 4 * drawn.cc_size)


def hand_gb(row, cc):
    """gm1 / (2 pi Cc) in MHz."""
    return row["gm1"] * 1e-6 / (2 * math.pi * cc) / 1e6


def shifts(row):
    return f"nfet {row['dvn_mv']:+.0f} mV, pfet {row['dvp_mv']:+.0f} mV"


def point_text(row):
    return f"{row['dvn_mv']:+.0f}, {row['dvp_mv']:+.0f}"


def figure_text(figure, value):
    return f"{value:.3f} {UNITS[figure]}" if figure == "unity_gain_freq" else f"{value:.2f} {UNITS[figure]}"


def quantity(row, column):
    return mechanism.gm_over_id1(row) if column == "gm_id1" else row[column]


def runs_section(runs):
    rows = [(run.block, run.name, f"``{run.command}``") for run in runs]
    return rst_table(("Op-amp", "Run", "Command"), rows)


def ranking_section(ranked, bounds):
    rows = []
    for place, worst in enumerate(ranked, start=1):
        rows.append((str(place), worst.block, worst.corner, point_text(worst.point), LABELS[worst.figure],
                     figure_text(worst.figure, worst.value), f"{bounds[worst.block][worst.figure]:g} {UNITS[worst.figure]}",
                     f"{worst.fraction:.3f}"))
    return rst_table(("Rank", "Op-amp", "Corner", "nfet, pfet (mV)", "Figure", "Value", "Row", "Fraction of row"), rows)


def least_section(grids, bounds):
    rows = []
    for run in grids:
        for figure in FIGURES:
            worst = grid.worst_of(run, figure, bounds[run.block])
            rows.append((run.block, LABELS[figure], figure_text(figure, worst.value), worst.corner,
                         point_text(worst.point), f"{worst.fraction:.3f}"))
    return rst_table(("Op-amp", "Figure", "Least", "Corner", "nfet, pfet (mV)", "Fraction of row"), rows)


def data_table(block, before, after):
    rows = []
    for column, label, unit, form in QUANTITIES:
        rows.append((f"{voltage_label(block, label)} ({unit})", format(quantity(before, column), form),
                     format(quantity(after, column), form)))
    return rst_table(("Quantity", "Unshifted", point_text(after) + " mV"), rows)


def split_table(split):
    rows = [(part.name, mechanism.MECHANISMS[part.mechanism], f"{part.factor:.3f}", f"{part.db:+.2f}")
            for part in split.parts]
    rows.append(("rest, outside the formula", "", "", f"{split.rest:+.2f}"))
    rows.append((f"{LABELS[split.figure]}, as simulated", "", f"{10 ** (split.total / 20):.3f}", f"{split.total:+.2f}"))
    return rst_table(("Factor", "Mechanism", "Shifted over unshifted", "Contribution (dB)"), rows)


def cause_sentence(block, split):
    """What the operating data say about the named mechanism."""
    before, after = split.before, split.after
    if split.mechanism is None:
        return "The worst point is the unshifted one, so no shift moved the figure."
    if split.mechanism == "headroom":
        shares = mechanism.device_shares(before, after)
        device = min(shares, key=lambda name: shares[name] * (1 if split.total < 0 else -1))
        text = (f"Most of it comes through M{device[3:]}, whose output conductance {device} goes from "
                f"{before[device]:.1f} to {after[device]:.1f} nS ({shares[device]:+.2f} dB)")
        if device == "gds2":
            label = voltage_label(block, "VDS1")
            text += f", while {label} falls from {before['vds1']:.0f} to {after['vds1']:.0f} mV"
        return text + "."
    if split.mechanism == "current":
        label = voltage_label(block, "VDS5")
        return (f"The tail current goes from {before['tail_current']:.3f} to {after['tail_current']:.3f} uA, "
                f"while {label} goes from {before['vds5']:.0f} to {after['vds5']:.0f} mV.")
    return (f"gm1/Id1 goes from {quantity(before, 'gm_id1'):.2f} to {quantity(after, 'gm_id1'):.2f} per V at a tail "
            f"current of {before['tail_current']:.3f} and {after['tail_current']:.3f} uA.")


def mechanism_section(worst, cc):
    split = mechanism.split(worst.figure, worst.unshifted, worst.point)
    name = mechanism.MECHANISMS[split.mechanism] if split.mechanism else "none"
    title = f"{worst.block} at {worst.corner}, {shifts(worst.point)}"
    lines = [title, "~" * len(title), "",
             *data_table(worst.block, worst.unshifted, worst.point), "",
             *split_table(split), ""]
    contributions = ", ".join(f"{mechanism.MECHANISMS[key]} {value:+.2f} dB" for key, value in split.mechanisms.items())
    lines.append(f"The {LABELS[worst.figure]} goes from {figure_text(worst.figure, worst.unshifted[worst.figure])} at "
                 f"the unshifted point of {worst.corner} to {figure_text(worst.figure, worst.value)} "
                 f"({split.total:+.2f} dB). "
                 f"By mechanism the parts add up to {contributions}, so the mechanism is {name}. "
                 f"{cause_sentence(worst.block, split)}")
    lines.append("")
    lines += hand_check(worst, cc)
    return lines, split


def hand_check(worst, cc):
    rows = []
    for label, row in (("unshifted", worst.unshifted), (point_text(worst.point) + " mV", worst.point)):
        estimate = hand_gb(row, cc)
        rows.append((label, f"{row['gm1']:.2f}", f"{estimate:.3f}", f"{row['unity_gain_freq']:.3f}",
                     f"{row['unity_gain_freq'] / estimate:.3f}"))
    return [f"Against the hand figure GB = gm1 / (2 pi Cc), with Cc = {cc * 1e12:.3f} pF from the kit's typical MiM "
            "area and edge capacitance at the drawn array:", "",
            *rst_table(("Point", "gm1 (uS)", "gm1 / (2 pi Cc) (MHz)", "GB from the loop (MHz)", "Ratio"), rows)]


def break_text(row, figure):
    if row is None:
        return "holds at every point"
    return f"first breaks at {shifts(row)} ({figure_text(figure, row[figure])})"


def past_section(run, bounds):
    lines = []
    for corner, rows in run.corners.items():
        found = {figure: grid.breaks(rows, figure, bounds[figure]) for figure in FIGURES}
        table = [(f"{dvn:+.0f}", *(("holds" if found[figure][dvn] is None else f"{found[figure][dvn]:+.0f}")
                                   for figure in FIGURES)) for dvn in found[FIGURES[0]]]
        title = f"{run.block} at {corner}"
        lines += [title, "~" * len(title), "",
                  *rst_table(("nfet (mV)", *(f"{LABELS[figure]} under {bounds[figure]:g} {UNITS[figure]} from pfet (mV)"
                                             for figure in FIGURES)), table), ""]
        lines.append(" ".join(f"{LABELS[figure]} {break_text(grid.first_break(rows, figure, bounds[figure]), figure)}."
                              for figure in FIGURES))
        lines.append("")
    return lines


def vcm_section(run, base, bounds):
    rows = []
    for corner, points in run.corners.items():
        frequency, gain = tid_map.least(points, "unity_gain_freq"), tid_map.least(points, "dc_gain")
        rows.append((corner, f"{frequency['unity_gain_freq']:.3f}", point_text(frequency),
                     f"{gain['dc_gain']:.2f}", point_text(gain), f"{tid_map.least(points, 'vds5')['vds5']:.0f}"))
    worst = grid.worst_point(run, bounds)
    reference = grid.worst_point(base, bounds)
    split = mechanism.split(worst.figure, worst.unshifted, worst.point)
    text = (f"At vcm = {grid.VCM['vcm']:g} V the worst point is the {LABELS[worst.figure]} at {worst.corner} "
            f"({shifts(worst.point)}), {figure_text(worst.figure, worst.value)} or {worst.fraction:.3f} of its row, "
            f"against {reference.fraction:.3f} ({LABELS[reference.figure]} at {reference.corner}, "
            f"{shifts(reference.point)}) at the locked common mode.")
    if split.mechanism:
        text += (f" Its mechanism is {mechanism.MECHANISMS[split.mechanism]} "
                 f"({split.mechanisms[split.mechanism]:+.2f} dB of {split.total:+.2f} dB). "
                 f"{cause_sentence(run.block, split)}")
    misses = [f"{LABELS[figure]} at {corner} ({count} of {len(points)} points)"
              for corner, points in run.corners.items() for figure in FIGURES
              for count in [sum(point[figure] < bounds[figure] for point in points)] if count]
    text += (" Points under a row: " + ", ".join(misses) + "." if misses else " Every point holds both rows.")
    table = rst_table(("Corner", "Least GB (MHz)", "at nfet, pfet (mV)", "Least gain (dB)", "at nfet, pfet (mV)",
                       f"Least {voltage_label(run.block, 'VDS5')} (mV)"), rows)
    return [*table, "", text]


def past_text(run, bounds):
    """Where each figure of a run past the grid first falls under its row, as a sentence."""
    clauses = []
    for figure in FIGURES:
        row = grid.run_first_break(run, figure, bounds[figure])
        if row is None:
            clauses.append(f"{LABELS[figure]} holds at every point at {' and '.join(run.corners)}")
        else:
            clauses.append(f"{LABELS[figure]} first falls under its row at {row['corner']}, {shifts(row)} "
                           f"({figure_text(figure, row[figure])})")
    return f"Past the grid, the {NAMES[run.block]}'s {clauses[0]}, and its {clauses[1]}."


def thesis_section(ranked, splits, pasts, bounds):
    first, second = ranked
    holds = all(worst.fraction >= 1 for worst in ranked)
    order = "the same order as in the thesis" if first.block == "opamp_pmos" else "the reverse of the thesis's order"
    text = (f"The thesis {THESIS} (sections 4.1.1 and 6) reports that its NMOS-input op-amp keeps working through "
            f"dose while its PMOS-input one loses function. On this grid the {NAMES[first.block]} comes out worse, "
            f"with {first.fraction:.3f} of its row at its worst point against {second.fraction:.3f} for the "
            f"{NAMES[second.block]}, {order}. ")
    text += ("Both op-amps hold every row at every point of the locked grid, so neither loses function there. "
             if holds else "Not every point of the locked grid holds its row. ")
    text += " ".join(past_text(run, bounds[run.block]) for run in pasts)
    causes = []
    for worst in ranked:
        split = splits[worst.block]
        cause = mechanism.MECHANISMS[split.mechanism] if split.mechanism else "no mechanism, being unshifted"
        causes.append(f"the {NAMES[worst.block]}'s {LABELS[worst.figure]} falls through {cause}")
    text += (f" At their worst points {' and '.join(causes)}. The thesis's process, shift steps and circuit sizes "
             "are its own, so only the order and the mechanisms are compared, not the figures.")
    return [text]


def document(grids, pasts, vcm, commit, ccs=None):
    """The study page from the locked-grid runs of both op-amps, their runs past the grid and the dual's vcm run."""
    by_block = {run.block: run for run in grids}
    if sorted(by_block) != sorted(BLOCKS) or len(grids) != len(BLOCKS):
        raise StudyError(f"the study needs one grid run of each of {', '.join(BLOCKS)}")
    bounds = {block: grid.limits(block) for block in BLOCKS}
    ccs = ccs or {block: miller_capacitance(block) for block in BLOCKS}
    worsts = [grid.worst_point(by_block[block], bounds[block]) for block in BLOCKS]
    ranked = grid.rank(worsts)

    title = "Threshold-shift study"
    lines = [title, "=" * len(title), "",
             ".. Generated by python -m tiara.study from the tid testbench's grid tables; rebuild with make study.", "",
             "Total ionizing dose moves the thresholds of both op-amps. This page ranks the NMOS-input op-amp "
             "(opamp_nmos) and its PMOS-input dual (opamp_pmos) by their worst point on the threshold-shift grid of "
             "the tid testbench, on the extracted layouts, and names the mechanism there from the operating data that "
             f"the testbench prints. It was made by ``make study`` at commit {commit} from the runs below, which "
             "gate nothing and are not part of sign-off or CI.", "",
             *runs_section([*grids, *pasts, vcm]), "",
             "Ranking", "-------", "",
             "A point's fraction of its row is its GB over the 0.5 MHz of tid_unity_gain_freq, or its DC gain in dB "
             "over the 50 dB of tid_dc_gain. The worst point of an op-amp is the one with the least fraction, over both "
             "figures and every locked corner, and the op-amp ranked first is the one most affected.", "",
             *ranking_section(ranked, bounds), "",
             "The least point of each figure:", "",
             *least_section(grids, bounds), "",
             "Mechanism", "---------", "",
             "The change of the worst point's figure from the unshifted point of the same corner is split into "
             "factors. GB is taken as gm1 / (2 pi Cc), and the DC gain as gm1 / (gds2 + gds4) times "
             "gm6 / (gds6 + gds7). gm1 is gm/Id of M1 times half the tail current, and gm6 is gm/Id of M6 times the "
             "second-stage current, which is taken as the supply current less the tail current (M6 and the "
             "reference branch, both mirrored from the reference). Each factor is its shifted value over its "
             "unshifted value, in dB, so the factors add up. What they leave of the simulated change is the rest. "
             "The currents make a tail-current change, the gm/Id factors a gm shift, and the output conductances "
             "headroom. The mechanism named is the one whose factors add up to the largest contribution in the "
             "direction that the figure moved.", ""]
    splits = {}
    for worst in ranked:
        section, splits[worst.block] = mechanism_section(worst, ccs[worst.block])
        lines += section + [""]

    lines += ["Past the grid", "-------------", "",
              f"At the corners of each op-amp's least GB and least gain the grid is run again from nfet "
              f"{grid.PAST['tid_n_low'] * 1000:+.0f} to {grid.PAST['tid_n_high'] * 1000:+.0f} mV and pfet 0 to "
              f"{grid.PAST['tid_p_high'] * 1000:+.0f} mV, 25 mV apart. Each table gives, at each nfet shift, the least "
              "pfet shift at which the figure falls under its row.", ""]
    for run in pasts:
        lines += past_section(run, bounds[run.block])

    title = f"The dual at vcm = {grid.VCM['vcm']:g} V"
    lines += [title, "-" * len(title), "",
              f"The same grid at every locked corner with the common mode at {grid.VCM['vcm']:g} V, which gives the "
              "pfet tail more voltage. These figures gate nothing.", "",
              *vcm_section(vcm, by_block["opamp_pmos"], bounds["opamp_pmos"]), ""]

    lines += ["Against the thesis", "------------------", "", *thesis_section(ranked, splits, pasts, bounds)]
    return "\n".join(lines) + "\n"
