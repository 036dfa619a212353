"""Grid runs of the study."""

from dataclasses import dataclass
from pathlib import Path

from tiara.benches import tid
from tiara.ngspice import BenchError
from tiara.results import ResultError, row_netlist
from tiara.sizing import corners as corner_list
from tiara.sizing.corners import CornerError
from tiara.views import tid_map
from tiara.views.mc import TableError, row_min

FIGURES = ("unity_gain_freq", "dc_gain")
ROWS = {"unity_gain_freq": "tid_unity_gain_freq", "dc_gain": "tid_dc_gain"}
LABELS = {"unity_gain_freq": "GB", "dc_gain": "DC gain"}
UNITS = {"unity_gain_freq": "MHz", "dc_gain": "dB"}
NETLIST = "layout"

# the grid past the specification, and the dual's other common mode
PAST = {"tid_n_low": -0.2, "tid_n_high": 0.1, "tid_p_high": 0.2}
VCM = {"vcm": 0.4}


class StudyError(ValueError):
    """A run, table or limit that the study cannot be made from."""


@dataclass(frozen=True)
class Run:
    """The tid bench of one block at some corners, with its grid points and the command that ran it."""

    block: str
    name: str
    command: str
    corners: dict       # corner name -> grid point rows, in the order the corners were asked for
    params: dict        # the values given with --at


@dataclass(frozen=True)
class Worst:
    """The least point of one figure as a fraction of its row, with the unshifted point of its corner."""

    block: str
    corner: str
    figure: str
    limit: float
    point: dict
    unshifted: dict

    @property
    def value(self):
        return self.point[self.figure]

    @property
    def fraction(self):
        return self.value / self.limit


def folder_suffix(params):
    """The part that signoff sim adds to a corner's folder for values given with --at."""
    return "".join(f"_{name}_{value:g}" for name, value in sorted(params.items()))


def expected_points(corner, params):
    """The (nfet, pfet) shifts in mV of a corner's grid, with any grid value given with --at."""
    values = {key: corner.params.get(key) for key in corner_list.GRID_KEYS}
    values.update({key: value for key, value in params.items() if key in values})
    missing = [key for key, value in values.items() if value is None]
    if missing:
        raise StudyError(f"corner {corner.name} has no {', '.join(missing)}")
    try:
        points = tid.grid(values)
    except BenchError as error:
        raise StudyError(f"corner {corner.name}: {error}") from None
    return {(round(point.dvn * 1000, 3), round(point.dvp * 1000, 3)) for point in points}


def read_command(path):
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path}: file missing")
    text = path.read_text().strip()
    if not text.startswith("signoff sim "):
        raise StudyError(f"{path}: {text[:60]!r} is not a signoff sim command")
    return text


def read_run(block, name, folder, corners, params=None):
    """One run's grid points at the given corners, from signoff sim's --out folder and the command file beside it.

    Each corner's folder must hold the whole grid that its parameters and the --at values give, taken on the
    extracted layout.
    """
    params = dict(params or {})
    folder = Path(folder)
    command = read_command(folder.parent / f"{folder.name}.run")
    values = folder / "spec" / "values.csv"
    try:
        netlist = row_netlist(values, "tid_grid_points")
    except ResultError as error:
        raise StudyError(str(error)) from None
    if netlist != NETLIST:
        raise StudyError(f"{values}: the tid bench ran on the {netlist} netlist, not on the extracted layout")

    # match the corner folders
    tables = folder / "spec" / "tid"
    suffix = folder_suffix(params)
    wanted = {corner.name + suffix: corner for corner in corners}
    found = sorted(path.name for path in tables.iterdir() if path.is_dir()) if tables.is_dir() else []
    missing = [name for name in wanted if name not in found]
    unknown = [name for name in found if name not in wanted]
    if missing or unknown:
        raise StudyError(f"{tables}: corner folders missing {missing}, not asked for {unknown}")

    # read every table
    rows = {}
    for folder_name, corner in wanted.items():
        grid = expected_points(corner, params)
        try:
            points = tid_map.read_points(tables / folder_name / tid.POINTS_FILE, corner.name, len(grid))
        except TableError as error:
            raise StudyError(str(error)) from None
        read = {(round(row["dvn_mv"], 3), round(row["dvp_mv"], 3)) for row in points}
        if read != grid:
            raise StudyError(f"{tables / folder_name}: {len(read - grid)} points off the grid, "
                             f"{len(grid - read)} grid points missing")
        rows[corner.name] = points
    return Run(block, name, command, rows, params)


def locked_corners(block, names=None):
    """The block's locked corners, or those of them named, in the order named."""
    try:
        corners = corner_list.locked(block)
    except CornerError as error:
        raise StudyError(str(error)) from None
    if names is None:
        return corners
    by_name = {corner.name: corner for corner in corners}
    unknown = [name for name in names if name not in by_name]
    if unknown:
        raise StudyError(f"{block} has no locked corner {', '.join(unknown)}")
    return [by_name[name] for name in names]


def limits(block):
    """The least value of each figure's row."""
    try:
        return {figure: row_min(block, ROWS[figure]) for figure in FIGURES}
    except TableError as error:
        raise StudyError(str(error)) from None


def unshifted(rows):
    for row in rows:
        if row["dvn_mv"] == 0 and row["dvp_mv"] == 0:
            return row
    raise StudyError(f"{rows[0]['corner'] if rows else 'a corner'} has no unshifted point")


def worst_of(run, figure, bounds):
    """A figure's least point over every corner of a run, as a fraction of its row."""
    if not run.corners:
        raise StudyError(f"{run.block} {run.name}: no corner")
    found = [Worst(run.block, corner, figure, bounds[figure], tid_map.least(rows, figure), unshifted(rows))
             for corner, rows in run.corners.items()]
    return min(found, key=lambda item: item.fraction)


def worst_point(run, bounds):
    """The point whose GB or gain is least as a fraction of its row, over every corner; GB first of equal ones."""
    return min((worst_of(run, figure, bounds) for figure in FIGURES), key=lambda item: item.fraction)


def rank(worsts):
    """Op-amps from the most to the least affected by their worst point; by name where the fractions are equal."""
    return sorted(worsts, key=lambda item: (item.fraction, item.block))


def study_corners(run, bounds):
    """The corners of the worst point and of each figure's least point, each once."""
    return list(dict.fromkeys([worst_point(run, bounds).corner] + [worst_of(run, figure, bounds).corner
                                                                   for figure in FIGURES]))


def breaks(rows, figure, limit):
    """For each nfet shift, the least pfet shift at which a figure falls under its row, or None where it holds."""
    found = {}
    for row in sorted(rows, key=lambda row: (row["dvn_mv"], row["dvp_mv"])):
        found.setdefault(row["dvn_mv"], None)
        if row[figure] < limit and found[row["dvn_mv"]] is None:
            found[row["dvn_mv"]] = row["dvp_mv"]
    return found


def distance(row):
    """How far a point lies from the unshifted one: its larger shift, then the sum of both."""
    return max(abs(row["dvn_mv"]), abs(row["dvp_mv"])), abs(row["dvn_mv"]) + abs(row["dvp_mv"])


def first_break(rows, figure, limit):
    """The failing point nearest the unshifted one, the lower shifts first of equally near ones; None if none fails."""
    failing = [row for row in rows if row[figure] < limit]
    if not failing:
        return None
    return min(failing, key=lambda row: (*distance(row), row["dvn_mv"], row["dvp_mv"]))


def run_first_break(run, figure, limit):
    """The nearest failing point over every corner of a run, the first corner of equally near ones; None if none."""
    found = [row for row in (first_break(rows, figure, limit) for rows in run.corners.values()) if row is not None]
    return min(found, key=distance) if found else None
