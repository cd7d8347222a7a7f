import bisect
import hashlib
import json
import math
from collections.abc import Mapping
from numbers import Integral, Real

import numpy

RELATIVE_BOUND = 0.05
ABSOLUTE_BOUND = 2e-12
UNSEEN_COUNT = 4
# A delay or slew table refines until its midpoints and centres lie within this share of the bound. With
# a slow input ramp the output moves before the ramp ends, the table bends off the middle of an interval,
# and it misses most nearer a third of the interval than its middle.
DELAY_REFINEMENT_SHARE = 0.8
INDEX_1 = "index_1"
INDEX_2 = "index_2"

# redraws allowed before a draw that keeps landing on the grid gives up
DRAW_ATTEMPTS = 100


class TableError(Exception):
    pass


# checked inputs


def number(value, what):
    if value is None or isinstance(value, bool) or not isinstance(value, Real):
        raise TableError(f"{what} is {value!r}, not a number")
    value = float(value)
    if not math.isfinite(value):
        raise TableError(f"{what} is {value!r}, not a finite number")
    return value


def listed(items, what):
    if items is None or isinstance(items, (str, bytes, Mapping)):
        raise TableError(f"{what} is {items!r}, not a list")
    try:
        return list(items)
    except TypeError:
        raise TableError(f"{what} is {items!r}, not a list") from None


def checked_index(index, name):
    points = [number(point, f"{name}[{position}]") for position, point in enumerate(listed(index, name))]
    if not points:
        raise TableError(f"{name} is empty")
    for position in range(1, len(points)):
        if points[position] <= points[position - 1]:
            raise TableError(
                f"{name} is not increasing at position {position}: {points[position]!r} follows {points[position - 1]!r}"
            )
    return points


def checked_rows(values, first, second):
    if second is None:
        rows_wanted, columns_wanted = 1, len(first)
        shape = f"one row of {len(first)} values over index_1"
    else:
        rows_wanted, columns_wanted = len(first), len(second)
        shape = f"{len(first)} rows over index_1 of {len(second)} values over index_2"
    rows = listed(values, "values")
    if len(rows) != rows_wanted:
        raise TableError(f"values hold {len(rows)} rows where the indices need {shape}")
    checked = []
    for row_position, row in enumerate(rows):
        cells = listed(row, f"values row {row_position}")
        if len(cells) != columns_wanted:
            raise TableError(f"values row {row_position} holds {len(cells)} values where the indices need {shape}")
        checked.append(
            [None if cell is None else number(cell, f"values[{row_position}][{column}]") for column, cell in enumerate(cells)]
        )
    return checked


def grid(index_1, index_2, values):
    first = checked_index(index_1, INDEX_1)
    second = None if index_2 is None else checked_index(index_2, INDEX_2)
    return first, second, checked_rows(values, first, second)


def place(x, y):
    if y is None:
        return f"index_1 = {x!r} s"
    return f"index_1 = {x!r} s, index_2 = {y!r} s"


def cells(first, second, rows):
    if second is None:
        for position, x in enumerate(first):
            yield (x, None), rows[0][position]
        return
    for row_position, x in enumerate(first):
        for column, y in enumerate(second):
            yield (x, y), rows[row_position][column]


# interpolation


def weights(index, point, name):
    if point < index[0] or point > index[-1]:
        raise TableError(f"{name} = {point!r} s lies outside the grid, which spans {index[0]!r} s to {index[-1]!r} s")
    upper = bisect.bisect_left(index, point)
    if index[upper] == point:
        return [(upper, 1.0)]
    lower = upper - 1
    fraction = (point - index[lower]) / (index[upper] - index[lower])
    return [(lower, 1.0 - fraction), (upper, fraction)]


def lookup(first, second, rows, x, y):
    x = number(x, INDEX_1)
    if second is None:
        if y is not None:
            raise TableError(f"the table has no index_2, yet the interpolation was asked at index_2 = {y!r}")
        terms = [((0, position), weight) for position, weight in weights(first, x, INDEX_1)]
    else:
        if y is None:
            raise TableError(f"the table has index_2, yet the interpolation at index_1 = {x!r} s gave no index_2 value")
        y = number(y, INDEX_2)
        terms = [
            ((row, column), row_weight * column_weight)
            for row, row_weight in weights(first, x, INDEX_1)
            for column, column_weight in weights(second, y, INDEX_2)
        ]
    total = 0.0
    for (row, column), weight in terms:
        value = rows[row][column]
        if value is None:
            cell = (first[column], None) if second is None else (first[row], second[column])
            raise TableError(f"the value at {place(*cell)} is None, and the interpolation at {place(x, y)} needs it")
        total += weight * value
    return total


def interpolate(index_1, index_2, values, x, y=None):
    first, second, rows = grid(index_1, index_2, values)
    return lookup(first, second, rows, x, y)


# the bound of the design


def bound(direct):
    return max(RELATIVE_BOUND * abs(number(direct, "the direct value")), ABSOLUTE_BOUND)


def miss(interpolated, direct):
    return number(interpolated, "the interpolated value") - number(direct, "the direct value")


def within(interpolated, direct, share=1.0):
    return abs(miss(interpolated, direct)) <= share * bound(direct)


def checked_share(share):
    share = number(share, "the share of the bound")
    if not 0.0 < share <= 1.0:
        raise TableError(f"the share of the bound is {share!r}, where refinement takes more than 0 and at most 1")
    return share


# refinement


def midpoints(index):
    points = checked_index(index, "index")
    return [(points[position] + points[position + 1]) / 2 for position in range(len(points) - 1)]


def refinement_points(index_1, index_2):
    first = checked_index(index_1, INDEX_1)
    if index_2 is None:
        return [(x, None) for x in midpoints(first)]
    second = checked_index(index_2, INDEX_2)
    along_first = [(x, y) for x in midpoints(first) for y in second]
    along_second = [(x, y) for x in first for y in midpoints(second)]
    return along_first + along_second + centres(first, second)


def centres(first, second):
    """The middle of every cell, where a bilinear table misses most between its points."""
    return [(x, y) for x in midpoints(first) for y in midpoints(second)]


def measured_values(measured, points):
    if not isinstance(measured, Mapping):
        raise TableError(f"measured is {measured!r}, not a mapping of refinement points to direct values")
    # Points are matched as exact floats, so a caller keys its results by the tuples that
    # refinement_points returned and never by midpoints it computed again.
    wanted = set(points)
    for point in measured:
        if point not in wanted:
            raise TableError(f"measured holds {point!r}, which is not a refinement point of this table")
    direct = {}
    for point in points:
        if point not in measured:
            raise TableError(f"the refinement point at {place(*point)} has no measured value")
        if measured[point] is None:
            raise TableError(f"the measurement at {place(*point)} failed and gave no value")
        direct[point] = number(measured[point], f"the measured value at {place(*point)}")
    return direct


def worst_miss(first, second, rows, line, direct, share):
    """The miss of the line's worst point against its bound, or None when every point is within its share of it."""
    worst = None
    past = False
    for point in line:
        interpolated = lookup(first, second, rows, *point)
        difference = miss(interpolated, direct[point])
        ratio = abs(difference) / bound(direct[point])
        if worst is None or ratio > worst[0]:
            worst = (ratio, difference)
        if not within(interpolated, direct[point], share):
            past = True
    return worst[1] if past else None


def refine(index_1, index_2, values, measured, share=1.0):
    first, second, rows = grid(index_1, index_2, values)
    share = checked_share(share)
    direct = measured_values(measured, refinement_points(first, second))
    joined = []
    for x in midpoints(first):
        line = [(x, None)] if second is None else [(x, y) for y in second]
        worst = worst_miss(first, second, rows, line, direct, share)
        if worst is not None:
            joined.append((INDEX_1, x, worst))
    if second is not None:
        for y in midpoints(second):
            worst = worst_miss(first, second, rows, [(x, y) for x in first], direct, share)
            if worst is not None:
                joined.append((INDEX_2, y, worst))
        joined += centre_joins(first, second, rows, direct, joined, share)

    # new grid
    new_first = sorted(first + [point for axis, point, _ in joined if axis == INDEX_1])
    new_second = None
    if second is not None:
        new_second = sorted(second + [point for axis, point, _ in joined if axis == INDEX_2])
    known = dict(cells(first, second, rows))
    known.update(direct)
    if new_second is None:
        new_values = [[known.get((x, None)) for x in new_first]]
    else:
        new_values = [[known.get((x, y)) for y in new_second] for x in new_first]
    return new_first, new_second, new_values, joined


def centre_joins(first, second, rows, direct, joined, share):
    """Lines that join for a cell whose middle misses while neither of its middle lines joined.

    The middle of a cell misses by about the sum of the misses at the middles of its edges, so a
    cell can miss there while every edge stays within the bound. The line through the middle joins
    along the axis whose edge middles miss further in the same direction as the middle does, and
    index_1 where both miss alike."""
    taken = {(axis, point) for axis, point, _ in joined}
    added = []
    x_lows = dict(zip(midpoints(first), zip(first, first[1:])))
    y_lows = dict(zip(midpoints(second), zip(second, second[1:])))
    for x, y in centres(first, second):
        if (INDEX_1, x) in taken or (INDEX_2, y) in taken:
            continue
        interpolated = lookup(first, second, rows, x, y)
        if within(interpolated, direct[(x, y)], share):
            continue
        difference = miss(interpolated, direct[(x, y)])
        sense = 1.0 if difference > 0 else -1.0
        along_1 = sum(miss(lookup(first, second, rows, x, edge), direct[(x, edge)]) for edge in y_lows[y]) * sense
        along_2 = sum(miss(lookup(first, second, rows, edge, y), direct[(edge, y)]) for edge in x_lows[x]) * sense
        line = (INDEX_1, x) if along_1 >= along_2 else (INDEX_2, y)
        taken.add(line)
        added.append(line + (difference,))
    return added


def missing(index_1, index_2, values):
    first, second, rows = grid(index_1, index_2, values)
    return [point for point, value in cells(first, second, rows) if value is None]


# unseen points


def off_grid(generator, index, last, name):
    low = index[-2] if last else index[0]
    high = index[-1]
    for _ in range(DRAW_ATTEMPTS):
        point = low + float(generator.random()) * (high - low)
        if low < point < high and point not in index:
            return point
    raise TableError(f"no point off the {name} grid between {low!r} s and {high!r} s in {DRAW_ATTEMPTS} draws")


def draw_unseen(index_1, index_2, seed, count=UNSEEN_COUNT):
    first = checked_index(index_1, INDEX_1)
    second = None if index_2 is None else checked_index(index_2, INDEX_2)
    for name, index in ((INDEX_1, first), (INDEX_2, second)):
        if index is not None and len(index) < 2:
            raise TableError(f"{name} holds {len(index)} point, and a point off the grid needs at least two")
    if isinstance(seed, bool) or not isinstance(seed, Integral) or seed < 0:
        raise TableError(f"seed {seed!r} is not a non-negative integer")
    wanted = 1 if second is None else 2
    if isinstance(count, bool) or not isinstance(count, Integral) or count < wanted:
        raise TableError(f"count {count!r} cannot place a point in the last interval of each axis, which takes {wanted}")
    # the first point lies in the last interval of index_1 and the second in the last interval of index_2
    generator = numpy.random.default_rng(int(seed))
    points = []
    for position in range(count):
        x = off_grid(generator, first, position == 0, INDEX_1)
        y = None if second is None else off_grid(generator, second, position == 1, INDEX_2)
        points.append((x, y))
    return points


def seed_for(*names):
    if not names:
        raise TableError("seed_for needs the names of the table")
    for name in names:
        if not isinstance(name, str) or not name:
            raise TableError(f"table name {name!r} is not a non-empty string")
    # JSON keeps the names apart, so ("a_b", "c") and ("a", "b_c") draw differently
    digest = hashlib.sha256(json.dumps(list(names)).encode("utf-8")).digest()
    return int.from_bytes(digest[:8], "big")


def check(index_1, index_2, values, points):
    first, second, rows = grid(index_1, index_2, values)
    points = listed(points, "points")
    if not points:
        raise TableError("there are no unseen points to check the table against")
    records = []
    for position, point in enumerate(points):
        entry = listed(point, f"unseen point {position}")
        if len(entry) != 3:
            raise TableError(f"unseen point {position} is {point!r}, not (index_1, index_2, direct value)")
        x, y, direct = entry
        if direct is None:
            raise TableError(f"the unseen point at {place(x, y)} has no direct value, and a failed measurement never passes")
        interpolated = lookup(first, second, rows, x, y)
        limit = bound(direct)
        difference = miss(interpolated, direct)
        records.append(
            {
                "x": float(x),
                "y": None if y is None else float(y),
                "direct": float(direct),
                "interpolated": interpolated,
                "miss": difference,
                "bound": limit,
                "ratio": abs(difference) / limit,
                "within": abs(difference) <= limit,
            }
        )
    worst = max(records, key=lambda record: record["ratio"])
    return {"worst": worst, "passed": all(record["within"] for record in records), "points": records}
