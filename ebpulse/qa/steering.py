import argparse
import sys

from ebpulse.common import load_json, write_text
from ebpulse.qa.search_comparison import identity, is_number, picoseconds, table_name

FOUND = "found"
# a state is kept for the inner points where, at some corner, it lies within this of the worst state
KEEP_WITHIN = 20e-12


class SteeringError(Exception):
    pass


# one table


def grid_points(arc):
    index_1 = arc["index_1_seconds"]
    index_2 = arc["index_2_seconds"]
    for value in index_1 + ([] if index_2 is None else index_2):
        if not is_number(value):
            raise SteeringError(f"its indexes hold {value!r}")
    if not index_1 or index_2 == []:
        raise SteeringError("an index is empty")
    if index_2 is None:
        return [(x, None) for x in index_1]
    return [(x, y) for x in index_1 for y in index_2]


def corners(arc):
    # Refinement and the bend search join points only inside the shipped grid, so the ends of the
    # arc's own indexes are the shipped grid's ends.
    index_1 = arc["index_1_seconds"]
    index_2 = arc["index_2_seconds"]
    ends_1 = list(dict.fromkeys((index_1[0], index_1[-1])))
    if index_2 is None:
        return [(x, None) for x in ends_1]
    return [(x, y) for x in ends_1 for y in dict.fromkeys((index_2[0], index_2[-1]))]


def table_text(key):
    pin, related_pin, timing_type, when, table = key
    text = f"{pin} against {related_pin}, {timing_type} {table}"
    return text if when is None else f"{text} when {when}"


def place_text(place):
    x, y = place
    text = f"related {picoseconds(x * 1e12)} ps"
    return text if y is None else f"{text}, constrained {picoseconds(y * 1e12)} ps"


def count(record, name):
    value = record[name]
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise SteeringError(f"{name} {value!r} is not a count")
    return value


def state_simulations(state):
    """The simulations of one state's searches at one point, by the state's own counters."""
    total = 0
    for search in ("passfail", "pushout"):
        if state.get(search) is not None:
            total += count(state[search], "simulations")
    # The reference run comes before both searches on every state of a push-out arc, so a state
    # that stopped at the pulse floor or whose reference failed ran one too.
    if state.get("reference_delay") is not None or state["status"] == "no_reference":
        total += 1
    return total


def read_points(arc):
    """The states of each point of a constraint table by label, the labels, and each point where a
    state or the point itself was not found, with why."""
    wanted = grid_points(arc)
    points = {}
    for point in arc["points"]:
        place = (point["x"], point["y"])
        if place in points:
            raise SteeringError(f"the point at {place_text(place)} comes twice")
        points[place] = point
    if set(points) != set(wanted):
        raise SteeringError("its points do not fill its indexes")
    labels = None
    states = {}
    missed = {}
    for place in wanted:
        point = points[place]
        listed = point.get("states") or []
        if not listed:
            if point["status"] == FOUND:
                raise SteeringError(f"the point at {place_text(place)} is found but holds no states")
            missed[place] = f"{point['status']} at {place_text(place)}"
            continue
        by_label = {state["state"]: state for state in listed}
        if len(by_label) != len(listed):
            raise SteeringError(f"a state comes twice at {place_text(place)}")
        if labels is None:
            labels = list(by_label)
        elif set(by_label) != set(labels):
            raise SteeringError(f"the states at {place_text(place)} are {', '.join(by_label)}, not {', '.join(labels)}")
        for label, state in by_label.items():
            if FOUND in (point["status"], state["status"]) and not is_number(state["value"]):
                raise SteeringError(f"state {label} at {place_text(place)} holds the value {state['value']!r}")
        lost = [f"{label} {state['status']}" for label, state in by_label.items() if state["status"] != FOUND]
        if lost or point["status"] != FOUND:
            missed[place] = f"{', '.join(lost) or point['status']} at {place_text(place)}"
        elif point["value"] != max(state["value"] for state in listed):
            raise SteeringError(f"the value at {place_text(place)} is not the largest of its states")
        states[place] = by_label
    if labels is None:
        raise SteeringError("its points hold no states")
    return wanted, states, labels, missed


def kept_states(states, labels, places):
    """The states that lie within KEEP_WITHIN of the worst state at one of the places or more."""
    kept = set()
    for place in places:
        values = {label: state["value"] for label, state in states[place].items()}
        worst = max(values.values())
        kept |= {label for label, value in values.items() if worst - value <= KEEP_WITHIN}
    return [label for label in labels if label in kept]


def study(arc):
    """The table that keeps only the states near the worst at the corners, against the full table,
    and the state searches that keeping them would skip."""
    wanted, states, labels, missed = read_points(arc)
    ends = corners(arc)
    reasons = [missed[place] for place in ends if place in missed]
    reasons += [text for place, text in missed.items() if place not in ends]
    record = {"key": identity(arc), "status": arc["status"], "states": labels, "kept": None, "points": len(wanted),
              "largest": None, "at": None, "searches": None, "simulations": None, "reasons": reasons, "adopt": False}
    if any(place in missed for place in ends):
        return record
    kept = kept_states(states, labels, ends)
    largest, at = 0.0, None
    searches = simulations = 0
    for place in wanted:
        if place not in missed:
            full = max(state["value"] for state in states[place].values())
            reduced = max(states[place][label]["value"] for label in kept)
            if full - reduced > largest:
                largest, at = full - reduced, place
        # the corners are measured in full in the reduced run too
        if place in ends:
            continue
        for label, state in states.get(place, {}).items():
            if label not in kept:
                searches += 1
                simulations += state_simulations(state)
    if largest > 0.0:
        reasons.append("the difference is not nil")
    return dict(record, kept=kept, largest=largest, at=at, searches=searches, simulations=simulations,
                adopt=not reasons)


# results files


def read(path):
    """The study of each constraint table of one results file that holds more than one state, the
    number that hold one, and the cell's simulations."""
    results = load_json(path, "results", SteeringError)
    netlist, cell, key = None, None, None
    try:
        names = {field: results[field] for field in ("corner", "netlist", "cell")}
        for field, value in names.items():
            if not isinstance(value, str) or not value:
                raise SteeringError(f"{field} {value!r} is not a name")
        netlist, cell = names["netlist"], names["cell"]
        sessions = results["session"]["sessions"]
        if not sessions:
            raise SteeringError("no session is recorded")
        total = sum(count(session, "simulations") for session in sessions)
        studied = []
        single = 0
        for arc in results["arcs"]:
            if arc["kind"] == "delay":
                continue
            key = identity(arc)
            record = study(arc)
            if len(record["states"]) > 1:
                studied.append(record)
            else:
                single += 1
        key = None
    except SteeringError as error:
        where = "" if key is None else f" table {table_name(netlist, cell, key)}:"
        raise SteeringError(f"{path}:{where} {error}") from None
    except (KeyError, TypeError, ValueError, AttributeError, IndexError) as error:
        where = "" if key is None else f" in table {table_name(netlist, cell, key)}"
        raise SteeringError(f"{path}: not a results file{where}, {type(error).__name__} {error}") from None
    return dict(names, path=str(path), total=total, arcs=studied, single=single)


def read_all(paths):
    found = []
    seen = {}
    for path in paths:
        item = read(path)
        name = (item["corner"], item["netlist"], item["cell"])
        if name in seen:
            raise SteeringError(f"{path}: {' '.join(name)} is given twice, also by {seen[name]}")
        seen[name] = path
        found.append(item)
    return found


def summary(items):
    arcs = [arc for item in items for arc in item["arcs"]]
    adopted = [arc for arc in arcs if arc["adopt"]]
    return {
        "tables": len(arcs),
        "adopt": len(adopted),
        "largest": max((arc["largest"] for arc in arcs if arc["largest"] is not None), default=None),
        "undecided": sum(1 for arc in arcs if arc["largest"] is None),
        "saved": sum(arc["simulations"] for arc in adopted),
        "total": sum(item["total"] for item in items),
    }


# report


def difference_text(value):
    if value is None:
        return "not decided"
    if value == 0.0:
        return "nil"
    text = picoseconds(value * 1e12)
    return text if text != "0.000" else f"{value * 1e12:.2g}"


def adopt_text(arc):
    if arc["adopt"]:
        return "yes"
    first, *others = arc["reasons"]
    return f"no, {first}" + (f" and {len(others)} more" if others else "")


def share(saved, total):
    return f"{100.0 * saved / total:.1f} %" if total else "none"


def summary_line(name, figures):
    largest = difference_text(figures["largest"]) if figures["tables"] else "none"
    if figures["largest"]:
        largest += " ps"
    undecided = f", {figures['undecided']} not decided" if figures["undecided"] else ""
    return (f"{name}: {figures['tables']} tables studied, {figures['adopt']} may adopt{undecided}, largest difference "
            f"{largest}, adoption saves {figures['saved']} "
            f"of {figures['total']} simulations ({share(figures['saved'], figures['total'])})")


def markdown(items, command):
    lines = [
        "# Steering states",
        "",
        f"`{command}` read {len(items)} results {'file' if len(items) == 1 else 'files'}:",
        "",
    ]
    lines += [f"- `{item['path']}`" for item in items]
    lines += [
        "",
        "## Method",
        "",
        "One Liberty value covers every steering state that an arc allows, so each state is searched at each point "
        "and the largest value is written. The study asks which states a table could leave out. Every state is "
        "measured at the corners of the shipped grid, the four ends of a two-axis table and the two ends of a pulse "
        f"table. A state is kept where at one corner or more it lies within {KEEP_WITHIN * 1e12:.0f} ps of that "
        "corner's worst state.",
        "",
        "Each state of a point is searched on its own, from its own start, so the reduced table is read from the full "
        "run: at each point, the largest value of the kept states. The difference is the full value minus the reduced "
        "one. A table may adopt the reduction where the difference is nil at every point and every state was found. "
        "The searches skipped are those of the dropped states at every point but the corners, each counted as its "
        "pass-fail and push-out simulations plus the reference run where the state ran one.",
        "",
        "The reduced run is taken to measure the full run's grid. A refinement round or bend search that would join "
        "other points with fewer states is not modelled, and the unseen points, where every state is measured, are "
        "left out.",
        "",
        "## Tables",
        "",
        "| netlist | cell | table | status | states measured | states kept | points | largest difference (ps) | at "
        "| searches skipped | simulations skipped | may adopt |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for item in items:
        for arc in item["arcs"]:
            kept = "not decided" if arc["kept"] is None else ", ".join(arc["kept"])
            at = "" if arc["at"] is None else place_text(arc["at"])
            skipped = ["not decided" if arc[field] is None else str(arc[field]) for field in ("searches", "simulations")]
            lines.append(f"| {item['netlist']} | {item['cell']} | {table_text(arc['key'])} | {arc['status']} "
                         f"| {', '.join(arc['states'])} | {kept} | {arc['points']} | {difference_text(arc['largest'])} "
                         f"| {at} | {skipped[0]} | {skipped[1]} | {adopt_text(arc)} |")
    single = sum(item["single"] for item in items)
    if not any(item["arcs"] for item in items):
        lines.append("| none | | | | | | | | | | | |")
    lines += [
        "",
        f"{single} constraint {'table holds' if single == 1 else 'tables hold'} one state and "
        f"{'is' if single == 1 else 'are'} not part of the study.",
        "",
        "## Cells",
        "",
        "The saving counts the skipped simulations of the tables that may adopt, against the sum of the cell's "
        "recorded sessions.",
        "",
        "| corner | netlist | cell | tables studied | may adopt | largest difference (ps) | simulations saved "
        "| simulations of the cell | share |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    rows = [(item["corner"], item["netlist"], item["cell"], summary([item])) for item in items]
    rows.append(("all", "", "", summary(items)))
    for corner, netlist, cell, figures in rows:
        largest = difference_text(figures["largest"]) if figures["tables"] else "none"
        lines.append(f"| {corner} | {netlist} | {cell} | {figures['tables']} | {figures['adopt']} | {largest} "
                     f"| {figures['saved']} | {figures['total']} | {share(figures['saved'], figures['total'])} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ebpulse.qa.steering")
    parser.add_argument("--output", required=True, help="the report, in Markdown")
    parser.add_argument("--command", required=True, help="the command that made the report, as the report names it")
    parser.add_argument("results", nargs="+", help="results files, build/results/CORNER/NETLIST/CELL.json")
    arguments = parser.parse_args(argv)
    try:
        items = read_all(arguments.results)
        write_text(arguments.output, markdown(items, arguments.command))
    except (SteeringError, OSError) as error:
        print(f"ebpulse.qa.steering: {error}", file=sys.stderr)
        return 1
    for item in items:
        print(summary_line(f"{item['corner']} {item['netlist']} {item['cell']}", summary([item])))
    print(summary_line("all", summary(items)))
    print(f"ebpulse.qa.steering: report in {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
