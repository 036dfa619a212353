"""Readers of sign-off results."""

import csv
import math
import re
from dataclasses import dataclass
from pathlib import Path

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
PRINTED = re.compile(r"^\s*([A-Za-z_]\w*)\s*=(.*)$")
SPREAD_WHERE = re.compile(r"^(\w+), 3sigma of (\d+) samples$")


class ResultError(Exception):
    pass


def _text(path):
    path = Path(path)
    if not path.is_file():
        raise ResultError(f"{path}: file missing")
    return path.read_text()


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ResultError(f"{where}: {text.strip()!r} is not a number") from None
    if not math.isfinite(value):
        raise ResultError(f"{where}: {text.strip()!r} is not a finite number")
    return value


def _rows(path):
    """The rows of a spec/values.csv after its header, each with its line number."""
    lines = _text(path).splitlines()
    if not lines:
        raise ResultError(f"{path}: empty")
    try:
        table = list(csv.reader(lines, strict=True))
    except csv.Error as error:
        raise ResultError(f"{path}: {error}") from None
    if table[0] != VALUES_HEADER:
        raise ResultError(f"{path}: header {table[0]}, expected {VALUES_HEADER}")
    for number, fields in enumerate(table[1:], start=2):
        if len(fields) != len(VALUES_HEADER):
            raise ResultError(f"{path}:{number}: {len(fields)} fields, expected {len(VALUES_HEADER)}")
    return list(enumerate(table[1:], start=2))


def read_values(path, row):
    """Values of one row in the spec/values.csv of a signoff run or sim."""
    values = [_number(fields[2], f"{path}:{number}") for number, fields in _rows(path) if fields[0] == row]
    if not values:
        raise ResultError(f"{path}: no values of row {row}")
    return values


def has_row(path, row):
    """Whether a spec/values.csv holds any value of a row; a missing or garbled file fails."""
    return any(fields[0] == row for _, fields in _rows(path))


def read_row_values(path, row, netlist):
    """A row's values at each place of a spec/values.csv, as {where: [values]}; all must be of one netlist."""
    found = {}
    for number, fields in _rows(path):
        if fields[0] != row:
            continue
        if fields[4] != netlist:
            raise ResultError(f"{path}:{number}: row {row} is of the {fields[4] or 'unnamed'} netlist, not the {netlist}")
        found.setdefault(fields[1], []).append(_number(fields[2], f"{path}:{number}"))
    if not found:
        raise ResultError(f"{path}: no values of row {row}")
    return found


def row_netlist(path, row):
    """The one netlist that every value of a row was taken on."""
    kinds = {fields[4] for _, fields in _rows(path) if fields[0] == row}
    if not kinds:
        raise ResultError(f"{path}: no values of row {row}")
    if len(kinds) != 1 or "" in kinds:
        raise ResultError(f"{path}: row {row} was taken on {sorted(kinds)}, not on one named netlist")
    return kinds.pop()


def read_printed(path, names):
    """Figures that a deck printed as "name = number" in its run.log."""
    found = {}
    for number, line in enumerate(_text(path).splitlines(), start=1):
        match = PRINTED.match(line)
        if not match or match.group(1) not in names:
            continue
        name = match.group(1)
        value = _number(match.group(2), f"{path}:{number}: {name}")
        if name in found and found[name] != value:
            raise ResultError(f"{path}:{number}: {name} printed twice, {found[name]} and {value}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ResultError(f"{path}: nothing printed for {', '.join(missing)}")
    return found


def read_corner_values(path, row):
    """One row of a spec/values.csv as a map of each corner to its value; a corner given twice fails."""
    values = {}
    for number, fields in _rows(path):
        if fields[0] != row:
            continue
        if fields[1] in values:
            raise ResultError(f"{path}:{number}: row {row} has a second value at {fields[1]}")
        values[fields[1]] = _number(fields[2], f"{path}:{number}")
    if not values:
        raise ResultError(f"{path}: no values of row {row}")
    return values


def read_corner_rows(path, rows, corners):
    """Each named corner's value of every row, as {corner: {row: value}}; a corner without a value fails."""
    found = {name: {} for name in corners}
    for row in rows:
        values = read_corner_values(path, row)
        missing = [name for name in corners if name not in values]
        if missing:
            raise ResultError(f"{path}: row {row} has no value at {', '.join(missing)}")
        for name in corners:
            found[name][row] = values[name]
    return found


@dataclass(frozen=True)
class Spread:
    """Mean minus and plus three sigma of a row's mismatch samples at one corner."""

    corner: str
    samples: int
    low: float
    high: float

    @property
    def mean(self):
        return (self.low + self.high) / 2

    @property
    def sigma(self):
        return (self.high - self.low) / 6


def read_spreads(path, row):
    """The 3sigma values of a mismatch row at each corner of a spec/values.csv."""
    found = {}
    for number, fields in _rows(path):
        if fields[0] != row:
            continue
        match = SPREAD_WHERE.match(fields[1])
        if not match:
            raise ResultError(f"{path}:{number}: {fields[1]!r} is not 'CORNER, 3sigma of N samples'")
        corner, samples = match.group(1), int(match.group(2))
        value = _number(fields[2], f"{path}:{number}")
        entry = found.setdefault(corner, {"samples": samples, "values": []})
        if entry["samples"] != samples:
            raise ResultError(f"{path}:{number}: {corner} has {samples} samples here and {entry['samples']} above")
        entry["values"].append(value)
    if not found:
        raise ResultError(f"{path}: no values of row {row}")
    spreads = {}
    for corner, entry in found.items():
        if len(entry["values"]) != 2:
            raise ResultError(f"{path}: row {row} holds {len(entry['values'])} values at {corner}, not 2")
        low, high = sorted(entry["values"])
        spreads[corner] = Spread(corner, entry["samples"], low, high)
    return spreads
