from ebpulse.characterise import named as named_points, tables
from ebpulse.characterise.starts import starts as warm_starts
from ebpulse.simulation import search

REFINEMENT_ROUNDS = 5


def grid_of(spec, known, index_1, index_2):
    if index_2 is None:
        return [[known[(x, None)]["value"] if (x, None) in known else None for x in index_1]]
    return [[known[(x, y)]["value"] if (x, y) in known else None for y in index_2] for x in index_1]


def failures(known, points):
    return [point for point in points if point in known and known[point]["status"] != search.FOUND]


def usable(state):
    """A table goes on to refinement unless a point failed or every point is ramp-limited."""
    points = [(x, None) for x in state["index_1"]] if state["index_2"] is None else [
        (x, y) for x in state["index_1"] for y in state["index_2"]
    ]
    return not failures(state["known"], points) and not all(
        state["known"][point]["ramp_limited"] for point in points if point in state["known"]
    )


def refinement(states, specs, measure_round, rounds=REFINEMENT_ROUNDS):
    """Rounds of interval midpoints until no midpoint joins an index, at most `rounds` of them."""
    for number in range(1, rounds + 1):
        wanted = []
        for position, state in enumerate(states):
            if state["settled"] or state.get("failed") or not usable(state):
                continue
            values = grid_of(specs[position], state["known"], state["index_1"], state["index_2"])
            points = tables.missing(state["index_1"], state["index_2"], values)
            points += [
                point
                for point in tables.refinement_points(state["index_1"], state["index_2"])
                if point not in state["known"]
            ]
            wanted.append((position, points, [_prediction(state, specs[position], x, y) for x, y in points]))
        if not wanted:
            break
        measured = measure_round(number, wanted)
        for (position, _, _), results in zip(wanted, measured):
            state = states[position]
            for x, y, result in results:
                state["known"][(x, y)] = result
            failed = failures(state["known"], [(x, y) for x, y, _ in results])
            if failed:
                state["rounds"].append({"round": number, "points": len(results), "joined": [], "failed": True})
                state["failed"] = f"{state['known'][failed[0]]['status']} in refinement round {number}"
                continue
            values = grid_of(specs[position], state["known"], state["index_1"], state["index_2"])
            refinement_values = {
                point: state["known"][point]["value"]
                for point in tables.refinement_points(state["index_1"], state["index_2"])
            }
            share = tables.DELAY_REFINEMENT_SHARE if specs[position]["kind"] == "delay" else 1.0
            index_1, index_2, _, joined = tables.refine(
                state["index_1"], state["index_2"], values, refinement_values, share
            )
            state["rounds"].append({"round": number, "points": len(results), "joined": [list(item) for item in joined]})
            state["index_1"], state["index_2"] = index_1, index_2
            if not joined:
                state["settled"] = True
    for state in states:
        state["round_limit"] = rounds


def unseen_check(states, specs, cell_name, measure_unseen, named=None):
    """Four drawn points off the grid of each settled table, and the table's named points, measured directly."""
    named = named or [[] for _ in specs]
    wanted = []
    for position, state in enumerate(states):
        if not state["settled"]:
            continue
        spec = specs[position]
        seed = tables.seed_for(cell_name, spec["pin"], spec["timing_type"], spec["table"])
        named_points.placed(state["index_1"], state["index_2"], named[position])
        draws = [list(point) for point in tables.draw_unseen(state["index_1"], state["index_2"], seed)]
        draws += [list(point) for point in named[position]]
        wanted.append((position, draws, [_prediction(state, spec, x, y) for x, y in draws]))
    if not wanted:
        return
    measured = measure_unseen(wanted)
    for (position, draws, _), results in zip(wanted, measured):
        state = states[position]
        if any(result["status"] != search.FOUND for result in results):
            state["unseen"] = {
                "passed": False,
                "failed_points": [
                    {"x": x, "y": y, "status": result["status"]}
                    for (x, y), result in zip(draws, results)
                    if result["status"] != search.FOUND
                ],
            }
            continue
        values = grid_of(specs[position], state["known"], state["index_1"], state["index_2"])
        state["unseen"] = tables.check(
            state["index_1"], state["index_2"], values, [(x, y, result["value"]) for (x, y), result in zip(draws, results)]
        )
        drawn = len(draws) - len(named[position])
        for number, record in enumerate(state["unseen"]["points"]):
            record["named"] = number >= drawn


def _prediction(state, spec, x, y):
    """A refinement or unseen point starts from the measured points interpolated around it: the
    written value and the pass-fail boundary each from its own table, with the step between the
    neighbours as the last step that sets the window. A delay point is measured directly."""
    if spec["kind"] == "delay":
        return None
    prediction = {name: _interpolated(state, x, y, name) for name in ("value", "passfail_value")}
    prediction["starts"] = warm_starts(state["known"], x, y, state["index_1"], state["index_2"])
    return prediction


def _interpolated(state, x, y, name):
    known = state["known"]
    if state["index_2"] is None:
        index = sorted(point for point, other in known if other is None and known[(point, None)][name] is not None)
        values = [known[(point, None)][name] for point in index]
        lower = max(position for position, point in enumerate(index) if point <= x)
        upper = min(position for position, point in enumerate(index) if point >= x)
        return tables.interpolate(index, None, [values], x), values[upper] - values[lower]
    index_2 = state["index_2"]
    kept, rows = [], []
    for first in sorted({first for first, second in known if first in state["index_1"]}):
        row = [known.get((first, second), {}).get(name) for second in index_2]
        if None not in row:
            kept.append(first)
            rows.append(row)
    prediction = tables.interpolate(kept, index_2, rows, x, y)
    low_1 = max(position for position, point in enumerate(kept) if point <= x)
    high_1 = min(position for position, point in enumerate(kept) if point >= x)
    low_2 = max(position for position, point in enumerate(index_2) if point <= y)
    high_2 = min(position for position, point in enumerate(index_2) if point >= y)
    step = max(
        abs(rows[high_1][low_2] - rows[low_1][low_2]),
        abs(rows[low_1][high_2] - rows[low_1][low_2]),
    )
    return prediction, step


def assemble(spec, state, refined):
    known = state["known"]
    index_1, index_2 = state["index_1"], state["index_2"]
    points = [(x, None) for x in index_1] if index_2 is None else [(x, y) for x in index_1 for y in index_2]
    records = [dict(known[point]) if point in known else {"x": point[0], "y": point[1], "status": "missing"} for point in points]
    values = grid_of(spec, known, index_1, index_2)
    failed = [record for record in records if record["status"] != search.FOUND]
    status, reason = "measured", None
    if failed:
        status = "failed"
        reason = ", ".join(f"{record['status']} at {record['x']:.4e}" + ("" if record["y"] is None else f", {record['y']:.4e}")
                           for record in failed)
    elif spec["kind"] == "pulse" and all(record["ramp_limited"] for record in records):
        status, reason = "unconstrained", "the pulse works at the full-ramp width at every slew"
    elif state.get("failed"):
        status, reason = "failed", state["failed"]
    elif refined and not state["settled"]:
        status = "failed"
        reason = f"refinement did not settle within {state.get('round_limit', REFINEMENT_ROUNDS)} rounds"
    elif refined and state["unseen"] is not None and not state["unseen"]["passed"]:
        status = "excluded"
        worst = state["unseen"].get("worst")
        if worst:
            if spec["kind"] == "delay":
                place = f"slew {worst['x'] * 1e12:.1f} ps and load {worst['y'] * 1e15:.2f} fF"
            else:
                place = f"slews {worst['x'] * 1e12:.1f} ps" + ("" if worst["y"] is None else f" and {worst['y'] * 1e12:.1f} ps")
            reason = (
                f"unseen-point check missed: {worst['miss'] * 1e12:+.2f} ps against a bound of "
                f"{worst['bound'] * 1e12:.2f} ps at {place}"
            )
        else:
            reason = "unseen-point search failed: " + ", ".join(item["status"] for item in state["unseen"]["failed_points"])
    criteria = {record.get("criterion") for record in records if record["status"] == search.FOUND}
    if spec["kind"] == "delay":
        axes = {"variable_1": "input_net_transition", "variable_2": "total_output_net_capacitance",
                "index_1_seconds": index_1, "index_2_farads": index_2}
    else:
        axes = {"variable_1": "related_pin_transition",
                "variable_2": None if index_2 is None else "constrained_pin_transition",
                "index_1_seconds": index_1, "index_2_seconds": index_2}
    return {
        "pin": spec["pin"],
        "related_pin": spec["related_pin"],
        "timing_type": spec["timing_type"],
        "when": spec["when"],
        "table": spec["table"],
        "kind": spec["kind"],
        "origin": spec["origin"],
        "rule": spec["rule"],
        "replaces": spec["replaces"],
        "degrade_pct": spec["degrade_pct"],
        "status": status,
        "reason": reason,
        **axes,
        "values_seconds": values,
        "criterion": criteria.pop() if len(criteria) == 1 else ("mixed" if criteria else None),
        "points": records,
        "bend": state["bend"],
        "rounds": state["rounds"],
        "unseen": state["unseen"],
    }
