"""Sizing command of the op-amps."""

import argparse
import math
import os
import sys

from tiara.sizing import budget as budget_file
from tiara.sizing import compare
from tiara.sizing import corners as corner_list
from tiara.sizing import design as sizing
from tiara.sizing import evaluate, feedback, mismatch, sizes as sizes_file
from tiara.sizing.corners import CornerError
from tiara.sizing.opamp import DesignError
from tiara.sizing.placement import PlacementError
from tiara.sizing.tables import TableError, Tables
from tiara.sizing.sizes import BLOCKS as POLARITY_OF

BLOCKS = tuple(POLARITY_OF)
SIM_VALUES = "build/signoff/{block}.sim.ac+bias/spec/values.csv"
SIM_OFFSET = "build/signoff/{block}.sim.offset/spec/values.csv"
SIM_CROSSINGS = "build/crossings/{block}/ac/spec/values.csv"
PARTS = "build/parts/{block}"


def positive(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise argparse.ArgumentTypeError(f"{text} must be above zero")
    return value


def device_rows(sizes, passives, budget=None):
    units = sizes.ratio
    pair, stage, sink, reference = sizes.pair, sizes.stage, sizes.sink, sizes.reference
    sink_w, reference_w = 2 * sink.w, 2 * reference.w
    sources = "sink" if sizes.polarity == "n" else "source"
    rows = [
        ("M1, M2", "input pair", f"{pair.w * sizes.pair_fingers:g}/{pair.l:g}", f"{sizes.pair_fingers} fingers of {pair.w:g}/{pair.l:g}"),
        ("M3, M4", "load mirror", f"{sizes.load_w:g}/{sizes.load.l:g}", f"one unit of 2 fingers of {sizes.load.w:g}/{sizes.load.l:g}"),
        ("M6", "second stage", f"{stage.w * sizes.stage_fingers:g}/{stage.l:g}", f"{sizes.stage_fingers} fingers of {stage.w:g}/{stage.l:g}"),
        ("M8", "bias diode", f"{reference_w:g}/{reference.l:g}", "one unit of 2 fingers"),
    ]
    if sizes.roles.reference is not None:
        rows += [("M9", "copy of Iref", f"{reference_w:g}/{reference.l:g}", "one unit of 2 fingers"),
                 ("M10", "source diode", f"{sink_w:g}/{sink.l:g}", "one unit of 2 fingers")]
    rows += [
        ("M5", "tail", f"{sink_w * units[1]:g}/{sink.l:g}", f"{units[1]} units"),
        ("M7", f"second-stage {sources}", f"{sink_w * units[2]:g}/{sink.l:g}", f"{units[2]} units"),
        ("Cc", "Miller capacitor", cc_text(sizes, passives, budget),
         f"{sizes.cc_count} units of {sizes.cc_size:g} x {sizes.cc_size:g}"),
        ("Rz", "nulling resistor", f"{passives.resistance(sizes.rz_length, sizes.rz_count) / 1e3:.1f} kohm",
         f"{sizes.rz_count} units of {sizes.rz_length:g}"),
        ("Rref", "bias reference", f"{passives.resistance(sizes.rref_length, sizes.rref_count) / 1e6:.3f} Mohm",
         f"{sizes.rref_count} units of {sizes.rref_length:g}"),
    ]
    return rows


def cc_text(sizes, passives, budget):
    """Cc by the kit's model, and with a budget as extraction gives it."""
    model = passives.capacitance(sizes.cc_size, sizes.cc_count)
    if budget is None:
        return f"{model * 1e12:.3f} pF"
    return f"{model * 1e12:.3f} pF, {budget.cc(model, sizes.cc_size, sizes.cc_count) * 1e12:.3f} extracted"


def print_table(header, rows):
    widths = [max(len(str(row[index])) for row in [header] + rows) for index in range(len(header))]
    for row in [header] + rows:
        print("  " + "  ".join(str(value).rjust(width) for value, width in zip(row, widths)))


def worst_text(point, value):
    """A grid point's voltage in mV with its shifts, or the reason it has none."""
    if point is None:
        return "no point"
    return f"{value * 1e3:.0f} ({point.dvn * 1e3:+.0f}, {point.dvp * 1e3:+.0f})"


def corner_rows(design):
    rows = []
    roles = design.sizes.roles
    for item in design.locked:
        point, devices = item.point, item.point.devices
        worst1, worst5 = item.worst_vds1, item.worst_vds5
        rows.append((item.corner.name, f"{point.total * 1e6:.3f}", f"{devices['M1'].gm * 1e6:.2f}",
                     f"{devices['M6'].gm * 1e6:.2f}", f"{item.gb / 1e6:.3f}", f"{item.ratio:.3f}", f"{item.pm:.1f}",
                     f"{item.gain:.1f}", f"{point.vsg3 * 1e3:.0f}", f"{point.vsg6 * 1e3:.0f}",
                     worst_text(worst1, worst1 and worst1.vds1), worst_text(worst5, worst5 and worst5.vds5),
                     f"{roles.vds_floor(item.corner) * 1e3:.0f}",
                     f"{point.offset * 1e3:+.2f}", f"{mismatch.offset_spread(point, design.sizes).sigma * 1e3:.3f}"))
    return rows


CORNER_HEADER = ("corner", "total uA", "gm1 uS", "gm6 uS", "GB MHz", "p2/GB", "PM deg", "gain dB", "VSG3 mV", "VSG6 mV",
                 "VDS1 mV (dVn, dVp)", "VDS5 mV (dVn, dVp)", "floor mV", "offset mV", "sigma mV")


def corner_header(roles):
    """The corner table's header, with the node voltages named in the sense of the polarity."""
    return tuple(" ".join(roles.label(word) for word in name.split(" ")) for name in CORNER_HEADER)


def crossing_rows(corners, figures, base, listed=(), left_out=()):
    """Each crossing's ratio to the reference total, GB, phase margin and gain, with the rows it misses."""
    at_point = {item.corner.name: item for item in figures}
    rows = []
    for corner in corners:
        item = at_point.get(corner.name)
        if item is None:
            state = "no operating point"
            if corner.name in left_out:
                state = "left out of T_min: GB does not follow the total; " + state
            rows.append((corner.name, "", "", "", "", "", state))
            continue

        # name every row that the crossing misses
        states = []
        if corner.name in left_out:
            states.append("left out of T_min: GB does not follow the total")
        if corner.name in listed:
            states.append("listed: r T_min over 8 uA")
        if item.point.total > evaluate.TOTAL_LIMIT:
            states.append("total over 8 uA")
        if item.gb < evaluate.ROW_GB:
            states.append(f"GB under {evaluate.ROW_GB / 1e6:g} MHz")
        if item.pm < evaluate.ROW_PM:
            states.append(f"PM under {evaluate.ROW_PM:g} deg")
        if item.gain < evaluate.ROW_GAIN:
            states.append(f"gain under {evaluate.ROW_GAIN:g} dB")

        # Print the gain to two places, because a crossing 0.01 dB under the row would read 60.0 at one.
        rows.append((corner.name, f"{item.point.total / base:.3f}", f"{item.point.total * 1e6:.3f}",
                     f"{item.gb / 1e6:.3f}", f"{item.pm:.1f}", f"{item.gain:.2f}", "; ".join(states) or "holds"))
    return rows


CROSSING_HEADER = ("crossing", "ratio", "total uA", "GB MHz", "PM deg", "gain dB", "state")


def report(result, tables):
    design = result.design
    reference = result.reference
    passives = tables.passives(reference.process, reference.temp, reference.passives)

    print("\nSizes")
    print_table(("device", "role", "size (um)", "drawn as"), device_rows(design.sizes, passives, tables.budget))

    roles = design.sizes.roles
    print(f"\nPredicted figures at the locked corners ({roles.label('VDS1')} and {roles.label('VDS5')} at the worst "
          f"grid point, each floor {'80 mV' if roles.floor_ut is None else f'{roles.floor_ut:g} UT'})")
    print_table(corner_header(roles), corner_rows(design))

    print("\nPlacement in the supply and resistor window")
    for item in result.left_out:
        print(f"  left out of T_min, because its GB does not follow the total: {item.describe()}")
    place = result.placement
    if place is None:
        print("  no total from 5 to 8 uA passes every check and design margin")
        total = design.figures(reference.name).point.total
        least = evaluate.least(design.checks + design.margins)
        print(f"  design total {total * 1e6:.3f} uA at {reference.name}, the scan's total of largest least margin; "
              f"least margin: {least.describe()}")

        print("\n  Crossings at the design point")
        print_table(CROSSING_HEADER, crossing_rows(result.crossings, design.crossings, total, (),
                                                   [item.name for item in result.left_out]))
    else:
        basis = "with the crossing rows" if result.t_min_rows else (
            "on the locked corners alone, because no total meets the GB and phase margin rows at every crossing")
        print(f"  T_min {place.t_min * 1e6:.3f} uA, {basis}")
        print(f"  T_max {place.t_max * 1e6:.3f} uA, set by {place.binding}")
        rule = "T_min, because T_min is above T_max" if place.crossed else "the geometric mean"
        print(f"  design total {place.total * 1e6:.3f} uA at {reference.name}, {rule}")

        print("\n  Crossings at the design point")
        base = design.figures(reference.name).point.total
        print_table(CROSSING_HEADER, crossing_rows(result.crossings, design.crossings, base, place.listed,
                                                   [item.name for item in result.left_out]))

    print("\nTotal with the tail ratio doubled")
    print_table(("corner", "total uA"), [(name, f"{value * 1e6:.3f}") for name, value in result.doubled.items()])
    return design


def print_budget(budget):
    """The budget of every net: the primitives' extracted capacitance and the routing allowance apart."""
    drawn = ", ".join(f"{name} {value:g}" if not isinstance(value, str) else f"{name} {value}"
                      for name, value in budget.drawn.written().items())
    print(f"\nParasitic budget (fF): the primitives as drawn at {drawn}, and the routing allowance")
    print_table(("net", "primitives", "routing", "budget"),
                [(name, f"{primitives * 1e15:.1f}", f"{routing * 1e15:.1f}", f"{total * 1e15:.1f}")
                 for name, primitives, routing, total in budget.rows()])
    print("  Only the routing column is the layout's to meet. Cc is carried at the kit's MiM value and the plate term.")


def drawn_elsewhere(budget, chosen):
    """The sizes on which the chosen design differs from the drawing that the budget was extracted from."""
    drawn = budget.drawn.__dict__
    return [f"{name} {value!r} against {drawn[name]!r}" for name, value in chosen.__dict__.items() if drawn[name] != value]


def print_tail_window(tails):
    """Print the tail_current row's window; False when no window catches a doubled tail."""
    try:
        low, high = evaluate.tail_window(tails)
    except DesignError as error:
        print(f"\ntail_current row: no window, because {error}")
        return False
    least, most = min(tails.values()), max(tails.values())
    print(f"\ntail_current row: {low * 1e6:.2f} to {high * 1e6:.2f} uA, from the predicted {least * 1e6:.3f} to "
          f"{most * 1e6:.3f} uA widened by {evaluate.TAIL_MARGIN:.0%}; a doubled tail reads {2 * least * 1e6:.3f} uA "
          f"or more")
    return True


def committed(args, path):
    """Tables, locked corners and committed sizes, for a comparison with the run in path."""
    tables = Tables(args.tables)
    locked = corner_list.locked(args.block)
    sizes = sizes_file.read(args.sizes)
    print(f"{args.block}: {args.sizes} predicted from {args.tables}, simulated in {path}")
    return tables, sizes, locked


def simulated(args):
    """Committed sizes, predicted against a signoff sim run of the ac bench."""
    comparisons = compare.compare(*committed(args, args.simulated), args.simulated)

    print("\nPredicted against simulated figures at the locked corners")
    print_table(compare.HEADER, compare.table_rows(comparisons))
    windowed = print_tail_window({item.corner: item.predicted["tail"] for item in comparisons})

    ratios = [item.gb_ratio for item in comparisons]
    print(f"\nGB predicted over simulated: {min(ratios):.3f} to {max(ratios):.3f}, "
          f"allowed {1 / compare.GB_FACTOR:.3f} to {compare.GB_FACTOR:.3f}")
    misses = compare.gb_misses(comparisons)
    for item in misses:
        print(f"  GB outside the factor at {item.corner}: predicted {item.predicted['gb'] / 1e6:.3f} MHz, "
              f"simulated {item.simulated['gb'] / 1e6:.3f} MHz")
    return 1 if misses or not windowed else 0


def offset(args):
    """Committed sizes' offset spread, predicted against a signoff sim run of the offset bench."""
    comparisons = mismatch.compare(*committed(args, args.offset), args.offset)
    if not comparisons:
        raise mismatch.MismatchError(f"{args.offset}: no corner to compare")

    print("\nPredicted against simulated input offset (sigma by Pelgrom, mean the systematic part)")
    print_table(mismatch.HEADER, mismatch.table_rows(comparisons))
    ratios = [item.ratio for item in comparisons]
    print(f"\nsigma predicted over simulated: {min(ratios):.3f} to {max(ratios):.3f}, "
          f"allowed {1 / mismatch.SIGMA_FACTOR:.3f} to {mismatch.SIGMA_FACTOR:.3f}")
    misses = [item for item in comparisons if not item.within]
    for item in misses:
        print(f"  sigma outside the factor at {item.corner}: predicted {item.predicted.sigma * 1e3:.3f} mV, "
              f"simulated {item.sigma * 1e3:.3f} mV")
    return 1 if misses else 0


def placement_rows(label, result, place):
    if place is None:
        return [(label, "none", "", "", "no total from 5 to 8 uA passes every check and design margin")]
    basis = "crossing rows and locked margins" if result.t_min_rows else "locked margins alone"
    rule = "T_min, above T_max" if place.crossed else "geometric mean"
    return [(label, f"{place.t_min * 1e6:.3f}", f"{place.t_max * 1e6:.3f} ({place.binding})", f"{place.total * 1e6:.3f}",
             f"T_min on the {basis}; design at the {rule}")]


def fed_crossings(args):
    """T_min, T_max and the design point again, with the GB and totals of a crossing run fed back."""
    tables, sizes, locked = committed(args, args.crossings)
    reference = sizing.reference_corner(locked)
    crossing_list = corner_list.crossings(reference.params)
    grid = corner_list.grid(reference.params)
    runs = feedback.corner_runs(tables, sizes, locked, crossing_list, args.crossings)

    print("\nPredicted against simulated total and GB of the committed sizes")
    base = {run.name: run for run in runs}[reference.name]
    print_table(("corner", "total uA", "sim", "ratio", "sim", "GB MHz", "sim", "sim/model"),
                [(run.name, f"{run.predicted_total * 1e6:.3f}", f"{run.total * 1e6:.3f}",
                  f"{run.predicted_total / base.predicted_total:.3f}", f"{run.total / base.total:.3f}",
                  f"{run.predicted_gb / 1e6:.3f}", f"{run.gb / 1e6:.3f}", f"{run.scale:.3f}") for run in runs])

    # size on the model with the budget, then with each corner's GB scaled to the run
    tables = Tables(args.tables, budget_file.load(args.parts.format(block=args.block)))
    progress = lambda text: print(text, flush=True)
    targets = sizing.Targets(gb=args.gb * 1e6, pm=args.pm)
    print("\nSizing on the model")
    polarity = POLARITY_OF[args.block]
    model = sizing.search(tables, locked, crossing_list, grid, progress=progress, jobs=args.jobs, targets=targets,
                          polarity=polarity)
    fed_targets = sizing.Targets(gb=args.gb * 1e6, pm=args.pm, gb_scale=feedback.gb_scales(runs))
    print("\nSizing with the simulated GB")
    fed = sizing.search(tables, locked, crossing_list, grid, progress=progress, jobs=args.jobs, targets=fed_targets,
                        polarity=polarity)
    fed_place = None if fed.t_min is None else feedback.simulated_placement(fed.t_min, runs, reference.name)

    print("\nPlacement (uA at tt_room)")
    print_table(("basis", "T_min", "T_max", "design", "rule"),
                placement_rows("model", model, model.placement)
                + placement_rows("simulated GB and totals", fed, fed_place))
    if model.placement is None or fed_place is None:
        print("\nno design point to compare")
        return 1
    change = feedback.moved(model.placement.total, fed_place.total)
    if change:
        print(f"\nThe design point moves from {model.placement.total * 1e6:.3f} to {fed_place.total * 1e6:.3f} uA "
              f"({change / model.placement.total:+.1%}).")
    else:
        print(f"\nThe design point does not move: {model.placement.total * 1e6:.3f} and {fed_place.total * 1e6:.3f} uA "
              f"are within the scan's step of {sizing.FINE_STEP * 1e6:.2f} uA.")
    if fed_place.listed:
        print(f"Crossings whose simulated ratio takes T_min over 8 uA: {', '.join(fed_place.listed)}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tiara.sizing", description=__doc__)
    parser.add_argument("block", choices=BLOCKS)
    parser.add_argument("--tables", default="build/gmid", help="folder of python -m tiara.sizing.gmid")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)), help="worker processes")
    modes = parser.add_mutually_exclusive_group()
    modes.add_argument("--write", help="write the chosen sizes to this file")
    parser.add_argument("--gb", type=positive, default=evaluate.MARGIN_GB / 1e6, help="GB margin at the locked corners, MHz")
    parser.add_argument("--pm", type=positive, default=evaluate.MARGIN_PM, help="phase margin at the locked corners, deg")
    modes.add_argument("--simulated", nargs="?", const="", metavar="VALUES",
                        help="compare the committed sizes with the spec/values.csv of signoff sim's ac and bias benches (default "
                             f"{SIM_VALUES.format(block='BLOCK')}) instead of sizing")
    modes.add_argument("--offset", nargs="?", const="", metavar="VALUES",
                        help="compare the committed sizes' offset spread with the spec/values.csv of signoff sim's "
                             f"offset bench (default {SIM_OFFSET.format(block='BLOCK')}) instead of sizing")
    modes.add_argument("--crossings", nargs="?", const="", metavar="VALUES",
                       help="place the design again with the totals and GB of make crossings' ac run (default "
                            f"{SIM_CROSSINGS.format(block='BLOCK')}) fed back")
    parser.add_argument("--parts", default=PARTS,
                        help="folder of python -m tiara.sizing.parts, whose capacitance the sizing carries "
                             f"(default {PARTS.format(block='BLOCK')})")
    parser.add_argument("--sizes", default="cells/{block}.toml",
                        help="sizes that --simulated, --offset and --crossings predict")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error(f"--jobs {args.jobs} must be 1 or more")

    # compare the committed sizes with a run
    for name, run, default, refusal in (("simulated", simulated, SIM_VALUES, compare.CompareError),
                                        ("offset", offset, SIM_OFFSET, mismatch.MismatchError),
                                        ("crossings", fed_crossings, SIM_CROSSINGS, feedback.FeedbackError)):
        if getattr(args, name) is None:
            continue
        setattr(args, name, getattr(args, name) or default.format(block=args.block))
        args.sizes = args.sizes.format(block=args.block)
        try:
            return run(args)
        except (TableError, CornerError, DesignError, PlacementError, sizing.SizingError, sizes_file.SizesError,
                budget_file.BudgetError, refusal) as error:
            print(f"error: {error}", file=sys.stderr)
            return 2
    targets = sizing.Targets(gb=args.gb * 1e6, pm=args.pm)

    try:
        budget = budget_file.load(args.parts.format(block=args.block))
        tables = Tables(args.tables, budget)
        locked = corner_list.locked(args.block)
        crossings = corner_list.crossings(sizing.reference_corner(locked).params)
        grid = corner_list.grid(sizing.reference_corner(locked).params)
        for corner in locked + crossings:
            tables.fets(corner.process, corner.temp)
            tables.passives(corner.process, corner.temp, corner.passives)
        print(f"{args.block} sizing from {args.tables} and {args.parts.format(block=args.block)}: {len(locked)} locked "
              f"corners, {len(crossings)} crossings, {len(grid)} grid points")
        print_budget(budget)
        result = sizing.search(tables, locked, crossings, grid, progress=lambda text: print(text, flush=True),
                               jobs=args.jobs, targets=targets, polarity=POLARITY_OF[args.block])
        design = report(result, tables)
        windowed = print_tail_window({item.corner.name: item.point.tail for item in design.locked})
    except (TableError, CornerError, DesignError, PlacementError, sizing.SizingError, sizes_file.SizesError,
            budget_file.BudgetError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    print("\nRefusal checks")
    least = design.least
    if design.passed:
        print(f"  every check passes; least margin: {least.describe()}")
    else:
        print("  no size passes every check; this is the size with the largest least margin, and it misses")
        for check in sorted(design.checks, key=lambda item: item.margin):
            if not check.passed:
                print(f"  {check.describe()}")
    misses = [check for check in design.margins if not check.passed]
    for check in misses:
        print(f"  design margin missed: {check.describe()}")
    if args.write:
        sizes_file.write(args.write, design.sizes, f"{args.block} sizes")
        print(f"\nwrote {args.write}")

    # the budget holds only for the sizes that were drawn
    moved = drawn_elsewhere(budget, design.sizes)
    if moved:
        print(f"\nThe parts were drawn at other sizes ({', '.join(moved)}), so the budget is not yet this design's: "
              f"draw the parts again at these sizes and size again (make sizing).")
    return 0 if design.passed and windowed and not misses and not moved else 1


if __name__ == "__main__":
    sys.exit(main())
