from ebpulse.characterise import tables
from ebpulse.simulation import search


def state_values(known):
    """Each state's pass-fail results, push-out gaps and last prediction error, read from the
    points measured so far in the order they were measured."""
    values = {}
    for point, result in known.items():
        for state in result.get("states", []):
            if state["status"] != search.FOUND or not state.get("passfail"):
                continue
            entry = values.setdefault(state["state"], {"passfail": {}, "gap": {}, "error": None})
            passfail = state["passfail"]["value"]
            entry["passfail"][point] = passfail
            if state.get("pushout"):
                entry["gap"][point] = state["value"] - passfail
            prediction = state["passfail"].get("prediction")
            if prediction is not None:
                entry["error"] = abs(passfail - prediction)
    return values


def shipped_values(spec):
    """The shipped value at each point of the shipped grid, or None for an arc that the kit lacks."""
    if spec.get("shipped") is None:
        return None
    if spec["index_2"] is None:
        table = {(first, None): value for first, value in zip(spec["index_1"], spec["shipped"][0])}
    else:
        table = {
            (first, second): value
            for first, row in zip(spec["index_1"], spec["shipped"])
            for second, value in zip(spec["index_2"], row)
        }
    return lambda x, y: table.get((x, y))


def _line(points, position):
    """Linear through the two points nearest to position, or the nearest alone."""
    nearest = sorted(points, key=lambda item: (abs(item[0] - position), item[0]))[:2]
    if not nearest:
        return None
    if len(nearest) == 1:
        return nearest[0][1]
    (x0, y0), (x1, y1) = sorted(nearest)
    return y0 + (y1 - y0) * (position - x0) / (x1 - x0)


def neighbours(values, x, y, shipped=None):
    """The value that the measured neighbours of a point give.

    Along a table row the row before, shifted by the difference between this row and that one at
    the nearest measured column, follows a table whose rows run parallel. Without such a corner the
    value is linear through the two nearest measured points on the row, then on the column. A point
    with one measured neighbour takes it moved by the shipped table's step between the two, where
    shipped gives the shipped value of both, or the neighbour alone."""
    if y is None:
        line = [(first, value) for (first, _), value in values.items() if first != x]
        if len(line) == 1:
            return _step(line[0][1], shipped, (line[0][0], None), (x, None))
        return _line(line, x)
    row = [(second, value) for (first, second), value in values.items() if first == x and second != y]
    column = [(first, value) for (first, second), value in values.items() if second == y and first != x]
    if row and column:
        nearest_second = min(row, key=lambda item: (abs(item[0] - y), item[0]))[0]
        nearest_first = min(column, key=lambda item: (abs(item[0] - x), item[0]))[0]
        corner = values.get((nearest_first, nearest_second))
        if corner is not None:
            return values[(x, nearest_second)] + values[(nearest_first, y)] - corner
    for line, position in ((row, y), (column, x)):
        if len(line) >= 2:
            return _line(line, position)
    if row:
        nearest = min(row, key=lambda item: (abs(item[0] - y), item[0]))
        return _step(nearest[1], shipped, (x, nearest[0]), (x, y))
    if column:
        nearest = min(column, key=lambda item: (abs(item[0] - x), item[0]))
        return _step(nearest[1], shipped, (nearest[0], y), (x, y))
    return None


def _step(value, shipped, measured, wanted):
    if shipped is None:
        return value
    before, after = shipped(*measured), shipped(*wanted)
    if before is None or after is None:
        return value
    return value + after - before


def interpolated(values, index_1, index_2, x, y):
    """The state's table at a point off its grid, where every index point of the table is measured,
    or its neighbours' value otherwise."""
    points = [(first, None) for first in index_1] if index_2 is None else [
        (first, second) for first in index_1 for second in index_2
    ]
    if all(point in values for point in points):
        rows = [[values[(first, None)] for first in index_1]] if index_2 is None else [
            [values[(first, second)] for second in index_2] for first in index_1
        ]
        return tables.interpolate(index_1, index_2, rows, x, y)
    return neighbours(values, x, y)


def starts(known, x, y, index_1=None, index_2=None, shipped=None):
    """The warm start of each state that has a measured point: the centre and width of its pass-fail
    window and the push-out gap above it. A point of a table's grid takes its neighbours' values,
    and a point off the grid, where the indexes are given, the state's interpolated table."""
    found = {}
    for label, entry in state_values(known).items():
        if index_1 is None:
            centre, gap = neighbours(entry["passfail"], x, y, shipped), neighbours(entry["gap"], x, y)
        else:
            centre = interpolated(entry["passfail"], index_1, index_2, x, y)
            gap = interpolated(entry["gap"], index_1, index_2, x, y)
        if centre is None:
            continue
        window = opening(entry["error"])
        found[label] = {"passfail": centre, "window": window, "gap": None if gap is None else max(gap, 0.0)}
    return found


def opening(error):
    """A warm window twice the last prediction error, at least the narrowest warm window."""
    return search.WARM_WINDOW if error is None else max(search.WARM_WINDOW, 2 * error)


def followed(starts, errors):
    """The starts of a point measured after others of its table in one session, each window opened
    at twice the last prediction error of its state there."""
    if not starts:
        return starts
    return {
        label: dict(start, window=opening(errors[label])) if label in errors else start
        for label, start in starts.items()
    }


def prediction_errors(result, errors):
    """The prediction error of each warm-started state of a measured point, added to errors."""
    for state in result.get("states", []):
        passfail = state.get("passfail") or {}
        if passfail.get("prediction") is not None and passfail.get("value") is not None:
            errors[state["state"]] = abs(passfail["value"] - passfail["prediction"])
    return errors
