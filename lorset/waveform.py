"""Waveform files and crossings."""

import math
import re
from pathlib import Path

import numpy as np

from lorset.series import series

_OPERATORS = "+-*/^%,<>=&|!"


def _split_header(line, count):
    """Return the `count` vector names of a wrdata header line."""
    spans = [(match.start(), match.end()) for match in re.finditer(r"\S+", line)]
    tokens = [line[start:end] for start, end in spans]
    if len(tokens) == count:
        return tokens
    if len(tokens) < count:
        raise ValueError(f"header names {len(tokens)} vectors but rows hold {count} values")

    # Each name is written as " %-Ws", so a name of W characters or more is
    # followed by a single space, and names of expressions hold single spaces
    # themselves ("v(a) - v(b)").  A name never starts or ends with an
    # operator, because ngspice would have parsed it into its neighbour.
    width = spans[1][0] - 2
    names = [tokens[0]]
    for index in range(1, len(tokens)):
        gap = spans[index][0] - spans[index - 1][1]
        current = names[-1]
        joined = (gap == 1 and (
            len(current) < width
            or current[-1] in _OPERATORS
            or tokens[index][0] in _OPERATORS
            or current.count("(") > current.count(")")))
        if joined:
            names[-1] = f"{current} {tokens[index]}"
        else:
            names.append(tokens[index])
    if len(names) != count:
        raise ValueError(f"cannot split the header into {count} names; "
                         "give the vectors names without spaces with 'let' before 'wrdata'")
    return names


def _parse_row(line, width, number, path):
    parts = line.split()
    try:
        values = [float(part) for part in parts]
    except ValueError:
        values = None

    # Reject digit separators too, which float() accepts
    if values is None or "_" in line:
        raise ValueError(f"{path}, line {number}: non-numeric value in {line.strip()!r}")
    if len(parts) != width:
        raise ValueError(f"{path}, line {number}: {len(parts)} values, expected {width}")
    for part, value in zip(parts, values):
        if math.isnan(value):
            raise ValueError(f"{path}, line {number}: NaN value")
        if math.isinf(value):
            raise ValueError(f"{path}, line {number}: infinite value {part!r}")
    return values


def read_wrdata(path, names):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of numpy arrays holding the scale under "time" and each
    requested name (matched without regard to case, as ngspice lowercases
    vector names).  Rows that repeat the previous time exactly, as ngspice can
    write at breakpoints, are dropped and the first of them is kept.  Raises
    ValueError for a missing, empty or garbled file, a missing name, NaN, or a
    time that is not increasing.
    """
    path = Path(path)
    if isinstance(names, str):
        names = [names]
    names = list(names)
    if not names:
        raise ValueError(f"{path}: no vector names asked for")
    for name in names:
        if not isinstance(name, str) or not name.strip():
            raise ValueError(f"{path}: vector name {name!r} is not a non-empty string")
    if not path.is_file():
        raise ValueError(f"{path}: no such wrdata file")

    # Read the lines
    with path.open() as handle:
        lines = handle.read().splitlines()
    numbered = [(number, line) for number, line in enumerate(lines, 1) if line.strip()]
    if not numbered:
        raise ValueError(f"{path}: file is empty")
    if len(numbered) < 2:
        raise ValueError(f"{path}: header but no data rows")
    header_number, header = numbered[0]

    # Take the row width from the first few rows, so one bad row is reported as such
    widths = [len(line.split()) for _, line in numbered[1:6]]
    width = max(set(widths), key=widths.count)
    if width < 2:
        raise ValueError(f"{path}: rows need the scale and at least one vector")

    # Name the columns
    try:
        columns = [name.lower() for name in _split_header(header, width)]
    except ValueError as error:
        raise ValueError(f"{path}, line {header_number}: {error}") from None
    scale = columns[0]
    if columns.count(scale) > 1:
        raise ValueError(f"{path}: scale {scale!r} is written {columns.count(scale)} times; "
                         "write the file with 'set wr_singlescale'")
    index = {}
    for name in names:
        key = name.lower()
        hits = [position for position, column in enumerate(columns) if column == key]
        if not hits:
            raise ValueError(f"{path}: no vector {name!r}; the file holds {', '.join(columns)}")
        if len(hits) > 1:
            raise ValueError(f"{path}: vector {name!r} is written {len(hits)} times")
        index[name] = hits[0]

    # Parse rows
    table = np.array([_parse_row(line, width, number, path) for number, line in numbered[1:]])
    time = table[:, 0]

    # Drop repeated times and check order
    step = np.diff(time)
    falling = np.flatnonzero(step < 0)
    if falling.size:
        row = numbered[1 + falling[0] + 1][0]
        raise ValueError(f"{path}, line {row}: {scale} decreases from {time[falling[0]]:.6e} "
                         f"to {time[falling[0] + 1]:.6e}")
    keep = np.concatenate(([True], step > 0))
    table = table[keep]

    result = {"time": table[:, 0].copy()}
    for name, position in index.items():
        result[name] = table[:, position].copy()
    return result


def _check_trace(t, v):
    t = series(t, "time", 2)
    v = series(v, "value", 2)
    if t.size != v.size:
        raise ValueError(f"time has {t.size} samples but value has {v.size}")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time must be strictly increasing")
    return t, v


def crossings(t, v, level=0.0, direction="rising"):
    """Return the times at which v crosses level in the given direction.

    The trace counts as high at or above the level, so a sample exactly on
    the level is a rising crossing when it follows a low sample and a falling
    crossing when a low sample follows it.  Rising and falling crossings
    therefore alternate.  Times are found by linear interpolation between the
    two samples either side.
    """
    if direction not in ("rising", "falling"):
        raise ValueError(f"direction must be 'rising' or 'falling', not {direction!r}")
    t, v = _check_trace(t, v)
    level = float(level)
    if not math.isfinite(level):
        raise ValueError("level must be finite")

    # Find sign changes
    offset = v - level
    before, after = offset[:-1], offset[1:]
    if direction == "rising":
        hits = np.flatnonzero((before < 0) & (after >= 0))
    else:
        hits = np.flatnonzero((before >= 0) & (after < 0))

    # Interpolate each crossing
    fraction = -before[hits] / (after[hits] - before[hits])
    return t[hits] + fraction * (t[hits + 1] - t[hits])
