"""Reader for ngspice wrdata files."""

import io
from pathlib import Path

import numpy as np

from .errors import MeasureError

SCALES = ("time", "frequency", "v-sweep")


def _layout(path, header):
    """Group the header into (name, column count) in file order."""
    groups = []
    for name in header:
        if groups and groups[-1][0] == name and name not in SCALES:
            groups[-1][1] += 1
        else:
            groups.append([name, 1])
    for name, count in groups:
        if count > 2:
            raise MeasureError(f"{path}: column '{name}' is named {count} times in a row")
    return groups


def _diagnose(path, lines, first, width):
    """Find the row that numpy refused and say what is wrong with it."""
    for number, line in enumerate(lines[first:], first + 1):
        tokens = line.split()
        if not tokens:
            continue
        if len(tokens) != width:
            raise MeasureError(f"{path}: line {number} has {len(tokens)} values, expected {width}")
        for token in tokens:
            try:
                float(token)
            except ValueError:
                raise MeasureError(f"{path}: line {number}: '{token}' is not a number") from None
    raise MeasureError(f"{path}: unreadable data rows")


def _line_number(lines, first, row):
    """File line number of data row number row (from zero)."""
    for number, line in enumerate(lines[first:], first + 1):
        if line.strip():
            if row == 0:
                return number
            row -= 1
    return len(lines)


def read(path, names):
    """Read the named vectors and the scale from a wrdata file.

    Complex vectors come back as complex arrays. ngspice-45 names the real and
    the imaginary column alike, older releases name the pair once.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read ({error})") from None

    # header
    lines = text.splitlines()
    top = next((index for index, line in enumerate(lines) if line.strip()), None)
    if top is None:
        raise MeasureError(f"{path}: empty file")
    title = lines[top].split()
    header = [name.lower() for name in title]
    scale = header[0]
    if scale not in SCALES:
        raise MeasureError(
            f"{path}: first column is '{title[0]}', expected time, frequency or v-sweep")
    first = top + 1
    body = lines[first:]
    data_line = next((line for line in body if line.strip()), None)
    if data_line is None:
        raise MeasureError(f"{path}: fewer than two data rows")

    # column layout
    groups = _layout(path, header)
    named = sum(count for _, count in groups)
    singles = [index for index, (name, count) in enumerate(groups)
               if count == 1 and name not in SCALES]
    width = len(data_line.split())
    if width == named + len(singles) and singles and scale == "frequency":
        for index in singles:
            groups[index][1] = 2
    elif width != named:
        raise MeasureError(f"{path}: line {_line_number(lines, first, 0)} has {width} values "
                           f"but the header names {named} columns")

    # numbers
    try:
        table = np.loadtxt(io.StringIO("\n".join(body)), dtype=float, comments=None, ndmin=2)
    except ValueError:
        table = None
    if table is None or table.shape[1] != width:
        _diagnose(path, lines, first, width)
    if table.shape[0] < 2:
        raise MeasureError(f"{path}: fewer than two data rows")

    # vectors by name
    columns = {}
    start = 0
    for name, count in groups:
        if count == 2:
            vector = table[:, start] + 1j * table[:, start + 1]
        else:
            vector = table[:, start]
        if name == scale and start > 0 and not np.array_equal(vector, table[:, 0]):
            raise MeasureError(f"{path}: the {scale} columns do not agree")
        columns.setdefault(name, vector)
        start += count

    # wanted vectors
    result = {}
    for name in [scale, *names]:
        key = name.lower()
        if key not in columns:
            raise MeasureError(f"{path}: no column '{name}' (header has {', '.join(title)})")
        vector = columns[key]
        bad = np.flatnonzero(~np.isfinite(vector))
        if bad.size:
            raise MeasureError(
                f"{path}: line {_line_number(lines, first, bad[0])}: '{name}' is not finite")
        result[name] = vector

    # scale order
    bad = np.flatnonzero(np.diff(result[scale]) <= 0)
    if bad.size:
        raise MeasureError(
            f"{path}: line {_line_number(lines, first, bad[0] + 1)}: {scale} does not increase")
    return result
