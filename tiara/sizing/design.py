"""Miller sizing of the op-amps."""

import math
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field

from scipy import optimize

from tiara.layout.resistor import length_floor as resistor_floor
from tiara.sizing import evaluate, loop, placement
from tiara.sizing.evaluate import MARGIN_GAIN, MARGIN_GB, MARGIN_PM, ROW_GB, ROW_PM
from tiara.sizing.opamp import DesignError, bias_point, operating_point
from tiara.sizing.sizes import POLARITIES, Sizes

# the NMOS-input op-amp's search
PAIR_FINGERS = (12, 14, 16, 18)
STAGE_FINGERS = (6, 7, 8, 9, 10)
STAGE_UNITS = (10, 11, 12)
TAIL_UNITS = 3
CC_COUNT = 9
CC_SIZES = tuple(round(6 + 0.05 * index, 2) for index in range(161))
RZ_COUNT = 4
RREF_COUNT = 40
LENGTH_STEP = 0.005
TOTAL_LOW, TOTAL_HIGH = 5.0e-6, 8.0e-6
SCAN_STEP, FINE_STEP = 0.1e-6, 0.02e-6

START = Sizes(pair_fingers=12, load_w=20, stage_fingers=8, tail_units=TAIL_UNITS, stage_units=11, cc_size=10.0,
              cc_count=CC_COUNT, rz_length=16.0, rz_count=RZ_COUNT, rref_length=45.0, rref_count=RREF_COUNT)


@dataclass(frozen=True)
class Space:
    """The sizes that the search may choose for one polarity, and where it starts."""

    pair_fingers: tuple
    stage_fingers: tuple
    stage_units: tuple
    start: Sizes

    @property
    def roles(self):
        return self.start.roles


SPACES = {
    "n": Space(PAIR_FINGERS, STAGE_FINGERS, STAGE_UNITS, START),
    "p": Space((24, 32, 40, 48), (8, 10, 12, 14, 16), (10, 11, 12, 13),
               START.with_changes(polarity="p", pair_fingers=32, load_w=40, stage_fingers=12, stage_units=12,
                                  pair_l=1, load_l=1)),
}


class SizingError(ValueError):
    """Targets or corners that the sizing cannot work with."""


@dataclass(frozen=True)
class Targets:
    """Design margins at the locked corners, and the rows at the crossings."""

    gb: float = MARGIN_GB
    pm: float = MARGIN_PM
    gain: float = MARGIN_GAIN
    row_gb: float = ROW_GB
    row_pm: float = ROW_PM
    gb_scale: tuple = ()   # (corner, simulated over predicted GB) pairs; 1 at a corner not named

    def __post_init__(self):
        for name in ("gb", "pm", "gain", "row_gb", "row_pm"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0 or value == float("inf"):
                raise SizingError(f"target {name} = {value!r} must be a number above zero")
        names = [pair[0] for pair in self.gb_scale]
        if len(set(names)) != len(names):
            raise SizingError("a corner has two GB scales")
        for name, value in self.gb_scale:
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 < value < float("inf"):
                raise SizingError(f"GB scale {value!r} at {name} must be a number above zero")

    def scale(self, corner):
        """The factor from the model's GB to the simulated one at a corner."""
        return dict(self.gb_scale).get(corner, 1.0)


DEFAULT_TARGETS = Targets()


@dataclass
class Design:
    sizes: Sizes
    locked: list
    crossings: list
    checks: list
    margins: list
    rows: list
    notes: list = field(default_factory=list)

    @property
    def passed(self):
        return all(check.passed for check in self.checks)

    @property
    def margins_met(self):
        return all(check.passed for check in self.margins)

    @property
    def rows_met(self):
        return all(check.passed for check in self.rows)

    @property
    def least(self):
        return evaluate.least(self.checks)

    def figures(self, name):
        for item in self.locked + self.crossings:
            if item.corner.name == name:
                return item
        raise KeyError(name)


def reference_corner(locked):
    for corner in locked:
        if corner.process == "tt" and corner.temp == 27 and corner.passives == "typical":
            return corner
    raise SizingError("the locked corners hold no typical corner at 27 C")


def snap(value, step=LENGTH_STEP):
    return round(round(value / step) * step, 6)


def length_for(passives, resistance, count):
    """Unit length of a series string of count units with the given resistance."""
    length = snap((resistance / count - passives.res_intercept) / passives.res_slope)
    if length < resistor_floor():
        raise SizingError(f"{resistance:.4g} ohm in {count} units needs units of {length:g} um, "
                          f"below the resistor generator's {resistor_floor():g} um")
    return length


def with_total(tables, sizes, corner, total):
    """Sizes with the Rref that puts the predicted total at the reference corner on target."""
    if not math.isfinite(total) or total <= 0:
        raise SizingError(f"a total of {total!r} A is not a current above zero")

    def error(length):
        point = operating_point(tables, sizes.with_changes(rref_length=length), corner)
        return point.total - total

    low, high = 1.0, 400.0
    try:
        if error(low) < 0 or error(high) > 0:
            raise SizingError(f"no Rref of {RREF_COUNT} units from {low} to {high} um gives {total * 1e6:.3f} uA")
        length = optimize.brentq(error, low, high, xtol=LENGTH_STEP / 10)
    except DesignError as failure:
        raise SizingError(f"the bias cannot be set for {total * 1e6:.3f} uA: {failure}") from None
    return sizes.with_changes(rref_length=snap(length))


def stage_holds(tables, sizes, locked, targets=DEFAULT_TARGETS):
    """VSG6 of 5 UT and the gain margin at every locked corner; a wider M6 lowers both."""
    hottest = sorted(locked, key=lambda corner: -corner.temp)
    for corner in hottest:
        if bias_point(tables, sizes, corner).vsg6 < evaluate.VSG_THERMAL * corner.thermal_voltage:
            return False
    for corner in hottest:
        try:
            if evaluate.dc_gain(tables, sizes, corner) < targets.gain:
                return False
        except DesignError:
            return False
    return True


def widest_stage(tables, sizes, locked, targets=DEFAULT_TARGETS):
    """The widest M6 that holds VSG6 and the gain at every locked corner, or the narrowest."""
    choices = SPACES[sizes.polarity].stage_fingers
    for fingers in sorted(choices, reverse=True):
        trial = sizes.with_changes(stage_fingers=fingers)
        if stage_holds(tables, trial, locked, targets):
            return trial
    return sizes.with_changes(stage_fingers=min(choices))


def screening_grid(grid, roles=POLARITIES["n"]):
    """The grid points where VDS1 and VDS5 are least, by the sign of each shift's effect.

    VDS1 is least with the pair's threshold lowest and the load's highest, and VDS5 with the pair's highest and
    the load's lowest, each shift taken for the type of that role.
    """
    pair_shifts = [roles.shifts(dvn, dvp)[0] for dvn, dvp in grid]
    load_shifts = [roles.shifts(dvn, dvp)[1] for dvn, dvp in grid]
    return [roles.grid_shift(min(pair_shifts), max(load_shifts)),
            roles.grid_shift(max(pair_shifts), min(load_shifts))]


def input_margin(tables, sizes, locked, grid):
    """Least margin of VSG3, VDS1 and VDS5 over the locked corners, on the screening points."""
    margins = []
    for corner in locked:
        floor = sizes.roles.vds_floor(corner)
        try:
            point = operating_point(tables, sizes, corner)
            margins.append(point.vsg3 / (evaluate.VSG_THERMAL * corner.thermal_voltage) - 1)
            for dvn, dvp in screening_grid(grid, sizes.roles):
                shifted = operating_point(tables, sizes, corner, dvn, dvp)
                margins.append(min(shifted.vds1, shifted.vds5) / floor - 1)
        except DesignError:
            margins.append(-1.0)
    return min(margins)


def window_choices(sizes):
    """Every input pair and load mirror that the polarity's search holds, in a fixed order."""
    roles, space = sizes.roles, SPACES[sizes.polarity]
    lengths = [None] if len(roles.pair_lengths) == 1 else list(roles.pair_lengths)
    load_lengths = [None] if len(roles.load_lengths) == 1 else list(roles.load_lengths)
    return [dict(pair_fingers=fingers, load_w=width, pair_l=length, load_l=load_length)
            for length in lengths for fingers in space.pair_fingers
            for width in roles.load_widths for load_length in load_lengths]


def window_margin(tables, sizes, locked, grid, targets=DEFAULT_TARGETS):
    """The window's rank: the gain margin's shortfall where the pair's length is searched, then the headroom margin.

    A shorter pair frees the tail but loses intrinsic gain, so where the length is searched a window that holds the
    gain margin at every locked corner comes before any that frees more headroom. Where the length is fixed the
    window does not trade gain, and only the headroom ranks it.
    """
    headroom = input_margin(tables, sizes, locked, grid)
    if len(sizes.roles.pair_lengths) == 1:
        return (0.0, headroom)
    gains = []
    for corner in locked:
        try:
            gains.append(evaluate.dc_gain(tables, sizes, corner) / targets.gain - 1)
        except DesignError:
            gains.append(-1.0)
    return (min(0.0, min(gains)), headroom)


def input_window(tables, sizes, locked, grid, targets=DEFAULT_TARGETS):
    """The input pair and load mirror of the best window rank; the first of equal ones."""
    best, best_margin = None, None
    for changes in window_choices(sizes):
        trial = sizes.with_changes(**changes)
        margin = window_margin(tables, trial, locked, grid, targets)
        if best_margin is None or margin > best_margin:
            best, best_margin = trial, margin
    return best


def compensation(tables, sizes, locked, crossings, reference, targets=DEFAULT_TARGETS):
    """The largest Cc that meets the GB margin at the locked corners and the row at the crossings, with Rz on p2."""
    corners = list(locked) + list(crossings)
    points = {corner.name: operating_point(tables, sizes, corner) for corner in corners}
    base = points[reference.name]
    passives = tables.passives(reference.process, reference.temp, reference.passives)
    cload = reference.params["cload"]

    def trial(size):
        cc = evaluate.cc_value(tables, passives, size, CC_COUNT)
        rz = loop.nulling_resistor(base.devices["M6"].gm, cc, cload)
        return sizes.with_changes(cc_size=size, cc_count=CC_COUNT, rz_length=length_for(passives, rz, RZ_COUNT),
                                  rz_count=RZ_COUNT)

    def meets(candidate):
        for corner in corners:
            floor = targets.gb if corner in locked else targets.row_gb
            try:
                figures = evaluate.corner_figures(tables, candidate, corner, point=points[corner.name])
                if figures.gb * targets.scale(corner.name) < floor:
                    return False
            except DesignError:
                return False
        return True

    # search the largest size that meets the floors
    low, high = 0, len(CC_SIZES) - 1
    if not meets(trial(CC_SIZES[low])):
        return trial(CC_SIZES[low])
    while low < high:
        middle = (low + high + 1) // 2
        if meets(trial(CC_SIZES[middle])):
            low = middle
        else:
            high = middle - 1
    return trial(CC_SIZES[low])


def assess(tables, sizes, locked, crossings, grid, targets=DEFAULT_TARGETS):
    """Figures at every corner, the refusal checks, the design margins and the crossing rows."""
    locked_figures, crossing_figures, notes = [], [], []
    for corner in locked:
        locked_figures.append(evaluate.corner_figures(tables, sizes, corner, grid=grid))
    for corner in crossings:
        try:
            crossing_figures.append(evaluate.corner_figures(tables, sizes, corner))
        except DesignError as error:
            notes.append(str(error))
    rows = evaluate.goals(crossing_figures, targets.row_gb, targets.row_pm, scale=targets.scale)
    for note in notes:
        rows.append(evaluate.Check("operating point", note.split(":")[0], 0.0, 1.0, "", -1.0, note))
    return Design(sizes, locked_figures, crossing_figures, evaluate.checks(locked_figures, sizes.roles),
                  evaluate.goals(locked_figures, targets.gb, targets.pm, targets.gain, scale=targets.scale), rows, notes)


def size_at(tables, total, locked, crossings, grid, stage_units, window=None, full_grid=False, with_crossings=True,
            targets=DEFAULT_TARGETS, polarity="n", compensated_for=None):
    """Every size for one tt_room total, and its assessment; Cc is set for compensated_for, all crossings if None."""
    sizes = uncompensated(tables, total, locked, grid, stage_units, window, targets, polarity)
    reference = reference_corner(locked)
    rows = crossings if compensated_for is None else compensated_for
    sizes = compensation(tables, sizes, locked, rows if with_crossings else [], reference, targets)
    return assess(tables, sizes, locked, crossings, grid if full_grid else screening_grid(grid, sizes.roles), targets)


def uncompensated(tables, total, locked, grid, stage_units, window=None, targets=DEFAULT_TARGETS, polarity="n"):
    """The bias, input window and second stage for one tt_room total, before Cc and Rz."""
    reference = reference_corner(locked)
    sizes = with_total(tables, SPACES[polarity].start.with_changes(stage_units=stage_units), reference, total)
    if window is None:
        window = input_window(tables, sizes, locked, grid, targets)
    sizes = sizes.with_changes(pair_fingers=window.pair_fingers, load_w=window.load_w, pair_l=window.pair_l,
                               load_l=window.load_l)
    sizes = widest_stage(tables, with_total(tables, sizes, reference, total), locked, targets)
    return with_total(tables, sizes, reference, total)


def feasible(design, with_crossings):
    return design.passed and design.margins_met and (design.rows_met or not with_crossings)


@dataclass(frozen=True)
class ScanPoint:
    """One total of the scan: whether it meets with Cc set for the crossings too, and with Cc for the locked corners."""

    total: float
    meets_rows: bool
    meets_locked: bool
    miss_rows: str
    miss_locked: str
    least_margin: float
    totals: dict
    holds_rows: bool = False   # the design margins and the 8 uA total hold at every locked corner

    def meets(self, with_rows):
        return self.meets_rows if with_rows else self.meets_locked


@dataclass
class Search:
    """The scan over the tt_room total, the placement and the design at its point."""

    stage_units: int
    scan: dict
    t_min: float
    t_min_rows: bool
    placement: object
    design: Design
    doubled: dict
    reference: object
    crossings: list
    left_out: list = field(default_factory=list)   # Follow records of the crossings left out of T_min


def describe_miss(design, with_crossings):
    items = design.checks + design.margins + (design.rows if with_crossings else [])
    worst = evaluate.least(items)
    return "" if worst.passed else worst.describe()


def scan_point(tables, total, locked, crossings, grid, units, window=None, targets=DEFAULT_TARGETS, polarity="n"):
    """Both compensations at one total, on the screening grid; with no window the pair and load are chosen there."""
    reference = reference_corner(locked)
    try:
        sizes = uncompensated(tables, total, locked, grid, units, window, targets, polarity)
        designs = {}
        for with_rows in (True, False):
            compensated = compensation(tables, sizes, locked, crossings if with_rows else [], reference, targets)
            designs[with_rows] = assess(tables, compensated, locked, crossings, screening_grid(grid, sizes.roles),
                                        targets)
    except (SizingError, DesignError) as error:
        return ScanPoint(total, False, False, str(error), str(error), -1.0, {})
    locked_design = designs[False]
    totals = {item.corner.name: item.point.total for item in locked_design.locked + locked_design.crossings}
    holds = locked_design.margins_met and all(check.passed for check in locked_design.checks if check.name == "total")
    return ScanPoint(total, feasible(designs[True], True), feasible(designs[False], False),
                     describe_miss(designs[True], True), describe_miss(designs[False], False),
                     evaluate.least(locked_design.checks + locked_design.margins).margin, totals, holds)


WORKER = {}


def start_worker(folder, budget=None):
    from tiara.sizing.tables import Tables
    WORKER["tables"] = Tables(folder, budget)


def run_scan_point(arguments):
    return scan_point(WORKER["tables"], *arguments)


# Crossings whose GB does not follow the total
# In weak inversion GB follows the tail current, so a crossing whose GB rises by less than half the
# relative rise of its own total, with every size but Rref held, has lost its tail. More current
# cannot bring it to the row, so it is left out of T_min and named.
FOLLOW = 0.5
FOLLOW_TOTALS = (6.0e-6, 7.5e-6)


@dataclass(frozen=True)
class Follow:
    """A crossing's total and GB at two tt_room totals of the same sizes; None where it has no operating point."""

    name: str
    totals: tuple
    gbs: tuple

    @property
    def slope(self):
        """The relative change of GB over the relative change of the crossing's total; None where either has no
        operating point, a GB is not above zero or the total did not move."""
        if None in self.totals or None in self.gbs or min(self.gbs) <= 0 or min(self.totals) <= 0:
            return None
        if self.totals[0] == self.totals[1]:
            return None
        return math.log(self.gbs[1] / self.gbs[0]) / math.log(self.totals[1] / self.totals[0])

    @property
    def follows(self):
        slope = self.slope
        return slope is not None and slope >= FOLLOW

    def describe(self):
        missing = [target for target, total in zip(FOLLOW_TOTALS, self.totals) if total is None]
        if missing:
            return (f"{self.name}: no operating point at "
                    f"{' and '.join(f'{target * 1e6:.1f} uA' for target in missing)} at tt_room")
        if self.slope is None:
            return f"{self.name}: the total did not move, or a GB is not above zero"
        return (f"{self.name}: GB {self.gbs[0] / 1e6:.3f} to {self.gbs[1] / 1e6:.3f} MHz while its total goes "
                f"{self.totals[0] * 1e6:.3f} to {self.totals[1] * 1e6:.3f} uA (slope {self.slope:.2f}, "
                f"{FOLLOW:g} needed)")


def follow(tables, sizes, reference, corner, targets=FOLLOW_TOTALS):
    """A crossing's total and GB with the sizes set, by Rref alone, to each tt_room total."""
    totals, gbs = [], []
    for target in targets:
        try:
            figures = evaluate.corner_figures(tables, with_total(tables, sizes, reference, target), corner)
            totals.append(figures.point.total)
            gbs.append(figures.gb)
        except (DesignError, SizingError):
            totals.append(None)
            gbs.append(None)
    return Follow(corner.name, tuple(totals), tuple(gbs))


def left_out(follows):
    """The crossings whose GB does not follow the total, in their order."""
    return [item for item in follows if not item.follows]


def scan_totals(low=TOTAL_LOW, high=TOTAL_HIGH, step=SCAN_STEP):
    count = round((high - low) / step)
    return [round(low + index * step, 12) for index in range(count + 1)]


def lowest(points, with_rows):
    """The lowest total that meets, or None."""
    for total in sorted(points):
        if points[total].meets(with_rows):
            return total
    return None


def lowest_ratio(scans, with_rows):
    """The second-stage ratio whose scan meets at the lowest total, and that total; the smaller of equal ones."""
    found = {units: lowest(points, with_rows) for units, points in scans.items()}
    found = {units: total for units, total in found.items() if total is not None}
    if not found:
        return None, None
    units = min(sorted(found), key=lambda key: found[key])
    return units, found[units]


def fallback_ratio(scans):
    """The ratio and total with the largest least margin when none meets, among those that hold the design margins
    and the 8 uA total if any do, so that a refusal check is missed before a row; the lowest of equal ones."""
    merged = {(units, total): point for units, points in scans.items() for total, point in points.items()}
    holding = [key for key in merged if merged[key].holds_rows]
    return max(sorted(holding or merged), key=lambda key: merged[key].least_margin)


def doubled_tail(tables, sizes, locked):
    doubled = sizes.with_changes(tail_units=2 * sizes.tail_units)
    return {corner.name: operating_point(tables, doubled, corner).total for corner in locked}


def search(tables, locked, crossings, grid, progress=print, jobs=1, targets=DEFAULT_TARGETS, polarity="n"):
    """T_min, T_max and the design at their geometric mean, by the plan's rule."""
    reference = reference_corner(locked)
    space = SPACES[polarity]
    stage_units = space.stage_units

    # leave out of T_min the crossings whose GB does not follow the total
    probe = uncompensated(tables, FOLLOW_TOTALS[0], locked, grid, stage_units[len(stage_units) // 2], None, targets,
                          polarity)

    # Where the pair's length is searched the window holds hundreds of choices, so it is chosen once, at the probe.
    window = None
    if len(space.roles.pair_lengths) > 1:
        window = probe
        progress(f"input window chosen at {FOLLOW_TOTALS[0] * 1e6:.1f} uA and held for every total: pair of "
                 f"{probe.pair_fingers} fingers of {probe.pair.w:g}/{probe.pair.l:g}, load {probe.load_w:g}/"
                 f"{probe.load.l:g}")
    follows = [follow(tables, probe, reference, corner) for corner in crossings]
    dropped = left_out(follows)
    kept = [corner for corner in crossings if corner.name not in {item.name for item in dropped}]
    for item in dropped:
        progress(f"left out of T_min, GB does not follow the total: {item.describe()}")

    with ProcessPoolExecutor(max_workers=jobs, initializer=start_worker,
                             initargs=(str(tables.folder), tables.budget)) as pool:

        # scan the total for every ratio, with the input window chosen at each total, then refine below the first
        # that meets
        def run(totals, ratios):
            scans = {units: {} for units in ratios}
            arguments = [(total, locked, kept, grid, units, window, targets, polarity) for units in ratios
                         for total in totals]
            for number, point in enumerate(pool.map(run_scan_point, arguments), start=1):
                units = arguments[number - 1][4]
                scans[units][point.total] = point
                if point.meets_rows:
                    state = "meets with the crossing rows"
                elif point.meets_locked:
                    state = f"meets the locked corners only; with Cc for the crossings, {point.miss_rows}"
                else:
                    state = f"misses {point.miss_locked}; with Cc for the crossings, {point.miss_rows}"
                progress(f"  [{number}/{len(arguments)}] {units} Iref, {point.total * 1e6:.2f} uA {state}")
            return scans

        totals = scan_totals()
        progress(f"scanning {len(totals)} totals from {totals[0] * 1e6:.1f} to {totals[-1] * 1e6:.1f} uA "
                 f"for a second stage of {', '.join(map(str, stage_units))} Iref")
        scans = run(totals, stage_units)
        with_rows = any(lowest(points, True) is not None for points in scans.values())
        units, t_min = lowest_ratio(scans, with_rows)
        if t_min is None:
            units, best = fallback_ratio(scans)
        else:
            steps = round(SCAN_STEP / FINE_STEP)
            finer = [round(t_min - step * FINE_STEP, 12) for step in range(steps - 1, 0, -1)
                     if t_min - step * FINE_STEP >= TOTAL_LOW]
            progress(f"second stage of {units} Iref meets lowest; refining below {t_min * 1e6:.2f} uA")
            scans[units] |= run(finer, [units])[units]
            t_min = lowest(scans[units], with_rows)
        points = scans[units]

    if t_min is None:
        basis = "that holds the design margins and 8 uA" if points[best].holds_rows else "of all"
        progress(f"no total meets; sizing at {best * 1e6:.2f} uA with a second stage of {units} Iref, the largest "
                 f"least margin {basis}")
        design = size_at(tables, best, locked, crossings, grid, units, window, full_grid=True, with_crossings=False,
                         targets=targets, polarity=polarity)
        return Search(units, points, None, False, None, design, doubled_tail(tables, design.sizes, locked),
                      reference, list(crossings), dropped)

    # place by the ratios of the T_min design
    found_ratios = placement.ratios(points[t_min].totals, reference.name)
    locked_names = {corner.name for corner in locked}
    place = placement.place(t_min, {name: ratio for name, ratio in found_ratios.items() if name in locked_names},
                            {name: ratio for name, ratio in found_ratios.items() if name not in locked_names})

    # size at the design point on the whole grid
    progress(f"sizing at the design point, {place.total * 1e6:.3f} uA, on all {len(grid)} grid points")
    design = size_at(tables, place.total, locked, crossings, grid, units, window, full_grid=True,
                     with_crossings=with_rows, targets=targets, polarity=polarity, compensated_for=kept)
    return Search(units, points, t_min, with_rows, place, design, doubled_tail(tables, design.sizes, locked),
                  reference, list(crossings), dropped)
