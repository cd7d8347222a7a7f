import csv
import math
from pathlib import Path

from ebpulse.characterise.tables import TableError, number

COLUMNS = ("cell", "pin", "related_pin", "timing_type", "table", "index_1", "index_2")
TABLE_KEY = ("pin", "related_pin", "timing_type", "table")


def read(path):
    """Points between the grid lines of named tables, each measured directly with the drawn unseen points.
    index_1 is in seconds, index_2 in seconds or farads as the table's second variable is, and empty for a
    table of one axis."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise TableError(f"cannot read the named points {path}: {error}") from None
    lines = list(csv.reader(text.splitlines()))
    if not lines or tuple(lines[0]) != COLUMNS:
        raise TableError(f"{path}: the first line is not the header {','.join(COLUMNS)}")
    rows = []
    for line_number, line in enumerate(lines[1:], start=2):
        if len(line) != len(COLUMNS):
            raise TableError(f"{path}, line {line_number}: {len(line)} fields, not {len(COLUMNS)}")
        row = dict(zip(COLUMNS, (field.strip() for field in line)))
        for name in COLUMNS[:5]:
            if not row[name]:
                raise TableError(f"{path}, line {line_number}: no {name}")
        row["x"] = positive(row.pop("index_1"), f"{path}, line {line_number}: index_1")
        second = row.pop("index_2")
        row["y"] = None if second == "" else positive(second, f"{path}, line {line_number}: index_2")
        rows.append(row)
    if not rows:
        raise TableError(f"{path} names no point")
    return rows


def positive(text, what):
    try:
        value = number(float(text), what)
    except ValueError:
        raise TableError(f"{what} is {text!r}, not a number") from None
    if value <= 0.0:
        raise TableError(f"{what} is {value!r}, where a slew or a load is positive")
    return value


def key(item):
    return tuple(item[name] for name in TABLE_KEY)


def for_tables(rows, cell, planned, specs):
    """The named points of each measured table, in the order of specs. A row of this cell must name a
    table of its plan, and a planned table that this run leaves unmeasured takes none."""
    own = [row for row in rows if row["cell"] == cell]
    known = {key(spec) for spec in planned}
    for row in own:
        if key(row) not in known:
            raise TableError(f"{cell} has no table {'/'.join(key(row))} for its named point")
    points = [[(row["x"], row["y"]) for row in own if key(row) == key(spec)] for spec in specs]
    # refinement adds lines inside the shipped grid only, so a point outside it fails before any simulation
    for spec, table_points in zip(specs, points):
        for x, y in table_points:
            inside(spec["index_1"], spec["index_2"], x, y)
    return points


def inside(index_1, index_2, x, y):
    if (y is None) != (index_2 is None):
        raise TableError(f"the named point ({x!r}, {y!r}) does not have the table's number of axes")
    if not index_1[0] <= x <= index_1[-1] or (y is not None and not index_2[0] <= y <= index_2[-1]):
        raise TableError(f"the named point ({x!r}, {y!r}) lies outside the table's grid")


def placed(index_1, index_2, points):
    """Each named point lies inside the grid and off its grid points, where the table was measured."""
    for x, y in points:
        inside(index_1, index_2, x, y)
        on_1 = any(math.isclose(x, line, rel_tol=1e-9) for line in index_1)
        on_2 = y is None or any(math.isclose(y, line, rel_tol=1e-9) for line in index_2)
        if on_1 and on_2:
            raise TableError(f"the named point ({x!r}, {y!r}) is a grid point of the table, not a point between them")
