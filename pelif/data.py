"""ngspice wrdata tables and input checks shared by the measurements."""

import math
import re
from pathlib import Path

import numpy as np


class MeasurementError(Exception):
    """A figure can't be measured from the data given."""


NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
NOT_FINITE = re.compile(r"[+-]?(nan|inf|infinity)", re.IGNORECASE)


def read_table(path, required=()):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of column name to array, in file order. ngspice writes a
    complex vector as two adjacent columns under the same name (real, then
    imaginary), and such a pair comes back as one complex array. Any other
    repeated name is an error. Names in `required` must be present.
    """
    path = Path(path)
    try:
        text = path.read_text(encoding="ascii")
    except FileNotFoundError as error:
        raise MeasurementError(f"{path}: no such file") from error
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path}: cannot read ({error})") from error

    lines = text.rstrip().splitlines()
    if not lines:
        raise MeasurementError(f"{path}: empty file")

    # header
    names = lines[0].split()
    if not names or all(NUMBER.fullmatch(name) for name in names):
        raise MeasurementError(f"{path}: no header line of vector names (set wr_vecnames)")
    columns = _columns(path, names)
    if len(lines) < 2:
        raise MeasurementError(f"{path}: header without data")

    # rows
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasurementError(
                f"{path}, line {number}: {len(fields)} fields where the header names {len(names)}")
        rows.append(fields)

    # Python's float() also takes forms such as 1_0 that ngspice never
    # writes, so a failed or doubtful conversion is checked field by field.
    try:
        if any("_" in line for line in lines[1:]):
            raise ValueError
        values = np.array(rows, dtype=float)
    except ValueError:
        for number, fields in enumerate(rows, start=2):
            for field in fields:
                if not (NUMBER.fullmatch(field) or NOT_FINITE.fullmatch(field)):
                    raise MeasurementError(f"{path}, line {number}: {field!r} is not a number") from None
        values = np.array(rows, dtype=float)

    bad = np.argwhere(~np.isfinite(values))
    if bad.size:
        row, column = bad[0]
        field = rows[row][column]
        reason = "is not finite" if NOT_FINITE.fullmatch(field) else "overflows a double"
        raise MeasurementError(f"{path}, line {row + 2}: value {field!r} {reason}")

    table = {}
    for name, indices in columns:
        if len(indices) == 2:
            table[name] = values[:, indices[0]] + 1j * values[:, indices[1]]
        else:
            table[name] = values[:, indices[0]].copy()

    missing = [name for name in required if name not in table]
    if missing:
        raise MeasurementError(f"{path}: missing column(s) {', '.join(missing)}")
    return table


def _columns(path, names):
    columns = []
    index = 0
    while index < len(names):
        name = names[index]
        if index + 1 < len(names) and names[index + 1] == name:
            columns.append((name, (index, index + 1)))
            index += 2
        else:
            columns.append((name, (index,)))
            index += 1

    seen = set()
    for name, _ in columns:
        if name in seen:
            raise MeasurementError(f"{path}: column name {name!r} appears more than once")
        seen.add(name)
    return columns


# Input checks

def as_vector(values, name, allow_complex=False):
    try:
        array = np.asarray(values)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"{name} is not an array of numbers") from error
    if array.ndim != 1 or array.size == 0:
        raise MeasurementError(f"{name} must be a non-empty 1-D array")
    if array.dtype == bool or not np.issubdtype(array.dtype, np.number):
        raise MeasurementError(f"{name} is not numeric")
    if np.iscomplexobj(array) and not allow_complex:
        raise MeasurementError(f"{name} must be real")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name} holds NaN or inf")
    return array if np.iscomplexobj(array) else array.astype(float)


def as_axis(values, name, min_points):
    array = as_vector(values, name)
    if array.size < min_points:
        raise MeasurementError(f"{name} has {array.size} points, at least {min_points} are needed")
    if np.any(np.diff(array) <= 0):
        raise MeasurementError(f"{name} is not strictly increasing")
    return array


def as_scalar(value, name, positive=False):
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"{name} is not a number") from error
    if not math.isfinite(number):
        raise MeasurementError(f"{name} is NaN or inf")
    if positive and number <= 0:
        raise MeasurementError(f"{name} must be positive, got {number:g}")
    return number


def same_length(first, second, names):
    if first.size != second.size:
        raise MeasurementError(f"{names[0]} and {names[1]} differ in length "
                               f"({first.size} and {second.size})")
