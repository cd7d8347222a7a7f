import argparse
import math
import statistics
import sys
from pathlib import Path

from ebpulse.common import load_json, write_text
from ebpulse.qa.comparison import LOAD_TOLERANCE, SLEW_TOLERANCE

# two searches agree where every grid point that both tables hold is within this
TOLERANCE_PS = 0.5
RUNS = ("before", "after")


class SearchComparisonError(Exception):
    pass


# results files


def results_files(root, corner):
    """Each results file of a build folder at one corner, by netlist and cell."""
    folder = Path(root) / "results" / corner
    if not folder.is_dir():
        raise SearchComparisonError(f"no results of {corner} under {root}: {folder} is not a folder")
    found = {(path.parent.name, path.stem): path for path in sorted(folder.glob("*/*.json"))}
    if not found:
        raise SearchComparisonError(f"no results file in {folder}")
    return found


def identity(arc):
    return arc["pin"], arc["related_pin"], arc["timing_type"], arc.get("when"), arc["table"]


def table_name(netlist, cell, key):
    pin, related_pin, timing_type, when, table = key
    name = f"{cell}, {netlist}, {pin} against {related_pin}, {timing_type} {table}"
    return name if when is None else f"{name} when {when}"


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def grid(arc):
    """The indexes and values of a measured table, checked to fill each other."""
    index_1 = arc["index_1_seconds"]
    index_2 = arc["index_2_farads"] if arc["kind"] == "delay" else arc["index_2_seconds"]
    values = arc["values_seconds"]
    for value in index_1 + ([] if index_2 is None else index_2):
        if not is_number(value):
            raise SearchComparisonError(f"its indexes hold {value!r}")
    shape = [len(index_1)] if index_2 is None else [len(index_2)] * len(index_1)
    if [len(row) for row in values] != shape:
        raise SearchComparisonError("its values do not fill its indexes")
    for row in values:
        for value in row:
            if not is_number(value):
                raise SearchComparisonError(f"it is measured but holds the value {value!r}")
    return index_1, index_2, values


def pushout_simulations(state):
    # the reference run belongs to the push-out count
    if state["pushout"] is not None:
        return state["pushout"]["simulations"] + 1
    if state.get("status") == "no_reference":
        return 1
    return None


def cost(results):
    """The sessions of one results file and the searches of its constraint points."""
    sessions = results["session"]["sessions"]
    if not sessions:
        raise SearchComparisonError("no session is recorded")
    passfail = []
    pushout = []
    per_table = []
    points = 0
    for arc in results["arcs"]:
        if arc["kind"] == "delay":
            continue
        spent = 0
        for point in arc["points"]:
            points += 1
            for state in point.get("states", []):
                passfail.append(state["passfail"]["simulations"])
                spent += passfail[-1]
                extra = pushout_simulations(state)
                if extra is not None:
                    pushout.append(extra)
                    spent += extra
        per_table.append(spent)
    core_seconds = sum(session["wall_seconds"] for session in sessions)
    if not core_seconds > 0:
        raise SearchComparisonError("its sessions record no wall time")
    return {
        "sessions": len(sessions),
        "from_cache": sum(1 for session in sessions if session["from_cache"]),
        "load_seconds": sum(session["load_seconds"] for session in sessions),
        "core_seconds": core_seconds,
        "simulations": sum(session["simulations"] for session in sessions),
        "points": points,
        "passfail": statistics.mean(passfail) if passfail else None,
        "pushout": statistics.mean(pushout) if pushout else None,
        "per_table": statistics.mean(per_table) if per_table else None,
    }


def read(path, corner, netlist, cell):
    """The tables and the cost of one results file, or an error that names the file."""
    results = load_json(path, "results", SearchComparisonError)
    for key, expected in (("corner", corner), ("netlist", netlist), ("cell", cell)):
        if results.get(key) != expected:
            raise SearchComparisonError(f"{path}: {key} {results.get(key)!r}, not {expected}")
    tables = {}
    key = None
    try:
        for arc in results["arcs"]:
            key = None
            key = identity(arc)
            if key in tables:
                raise SearchComparisonError("it comes twice")
            if arc["status"] == "measured":
                grid(arc)
            tables[key] = arc
        key = None
        figures = cost(results)
    except SearchComparisonError as error:
        where = "" if key is None else f" table {table_name(netlist, cell, key)}:"
        raise SearchComparisonError(f"{path}:{where} {error}") from None
    except (KeyError, TypeError, ValueError, AttributeError) as error:
        where = "" if key is None else f" in table {table_name(netlist, cell, key)}"
        raise SearchComparisonError(f"{path}: not a results file{where}, {type(error).__name__} {error}") from None
    return tables, figures


# tables


def matched(first, second, tolerance):
    """Pairs of positions of two indexes that hold the same point."""
    pairs = []
    for position, value in enumerate(first):
        for other, candidate in enumerate(second):
            if abs(value - candidate) <= tolerance:
                pairs.append((position, other))
                break
    return pairs


def value_at(index_2, values, position_1, position_2):
    return values[0][position_1] if index_2 is None else values[position_1][position_2]


def compare_table(netlist, cell, key, before, after):
    """Grid points that both tables hold, points in one grid only, differences in ps and misses."""
    base = {"cell": cell, "netlist": netlist, "key": key, "kind": before["kind"]}
    if before["kind"] != after["kind"]:
        return 0, 0, [], [dict(base, note=f"a {before['kind']} table before and a {after['kind']} table after")]
    grids = [grid(before), grid(after)]
    if (grids[0][1] is None) != (grids[1][1] is None):
        dimensions = ["one index" if item[1] is None else "two indexes" for item in grids]
        return 0, 0, [], [dict(base, note=f"{dimensions[0]} before and {dimensions[1]} after")]
    tolerance = LOAD_TOLERANCE if before["kind"] == "delay" else SLEW_TOLERANCE
    rows = matched(grids[0][0], grids[1][0], SLEW_TOLERANCE)
    one_axis = grids[0][1] is None
    columns = [(None, None)] if one_axis else matched(grids[0][1], grids[1][1], tolerance)
    sizes = [len(item[0]) * (1 if one_axis else len(item[1])) for item in grids]
    common = len(rows) * len(columns)
    differences = []
    misses = []
    for row_before, row_after in rows:
        for column_before, column_after in columns:
            first = value_at(grids[0][1], grids[0][2], row_before, column_before)
            second = value_at(grids[1][1], grids[1][2], row_after, column_after)
            difference = (second - first) * 1e12
            differences.append(abs(difference))
            if abs(difference) > TOLERANCE_PS:
                misses.append(dict(
                    base,
                    x=grids[0][0][row_before],
                    y=None if one_axis else grids[0][1][column_before],
                    before=first * 1e12,
                    after=second * 1e12,
                    difference=difference,
                ))
    return common, sum(sizes) - 2 * common, differences, misses


def compare_cell(netlist, cell, before, after):
    """The tables of one cell and netlist measured in both runs, and the misses among all of them."""
    summary = {"netlist": netlist, "cell": cell, "tables": 0, "points": 0, "one_grid": 0, "largest": None, "misses": []}
    keys = list(before) + [key for key in after if key not in before]
    for key in keys:
        statuses = ["absent" if tables.get(key) is None else tables[key]["status"] for tables in (before, after)]
        if "measured" not in statuses:
            continue
        if statuses != ["measured", "measured"]:
            arc = before.get(key) or after.get(key)
            summary["misses"].append({"cell": cell, "netlist": netlist, "key": key, "kind": arc["kind"],
                                      "note": f"{statuses[0]} before and {statuses[1]} after"})
            continue
        common, one_grid, differences, misses = compare_table(netlist, cell, key, before[key], after[key])
        summary["tables"] += 1
        summary["points"] += common
        summary["one_grid"] += one_grid
        summary["misses"] += misses
        if differences:
            summary["largest"] = max(differences + ([] if summary["largest"] is None else [summary["largest"]]))
    return summary


def compare_roots(before_root, after_root, corner, cells=()):
    """Each cell and netlist of both roots compared, with what only one root holds and the cost of each run."""
    files = [results_files(root, corner) for root in (before_root, after_root)]
    netlists = sorted({netlist for netlist, _ in files[0]} & {netlist for netlist, _ in files[1]})
    for cell in cells:
        for netlist in netlists:
            for run, found, root in zip(RUNS, files, (before_root, after_root)):
                if (netlist, cell) not in found:
                    path = Path(root) / "results" / corner / netlist / f"{cell}.json"
                    raise SearchComparisonError(f"missing results file of the {run} run: {path}")
    both = [pair for pair in sorted(files[0]) if pair in files[1]]
    if cells:
        both = [pair for pair in both if pair[1] in cells]
    if not both:
        raise SearchComparisonError(f"{before_root} and {after_root} hold no results of the same cell and netlist")
    alone = []
    for run, found, other in ((RUNS[0], files[0], files[1]), (RUNS[1], files[1], files[0])):
        for pair in sorted(found):
            if pair not in other and (not cells or pair[1] in cells):
                alone.append((pair[0], pair[1], run))
    summaries = []
    costs = []
    for netlist, cell in both:
        tables = []
        figures = []
        for found in files:
            table, figure = read(found[(netlist, cell)], corner, netlist, cell)
            tables.append(table)
            figures.append(figure)
        summaries.append(compare_cell(netlist, cell, *tables))
        costs.append((netlist, cell, figures))
    return summaries, alone, costs


# report


def picoseconds(value):
    # float noise of a subtraction would print as -0.000
    return f"{round(value, 3) + 0.0:.3f}"


def place(miss):
    if miss["kind"] == "delay":
        return f"slew {picoseconds(miss['x'] * 1e12)} ps, load {miss['y'] * 1e15:.4f} fF"
    text = f"related slew {picoseconds(miss['x'] * 1e12)} ps"
    return text if miss["y"] is None else f"{text}, constrained slew {picoseconds(miss['y'] * 1e12)} ps"


def miss_line(miss):
    name = table_name(miss["netlist"], miss["cell"], miss["key"])
    if "note" in miss:
        return f"{name}: {miss['note']}"
    return (f"{name}, at {place(miss)}: before {picoseconds(miss['before'])} ps, after {picoseconds(miss['after'])} ps, "
            f"difference {'+' if miss['difference'] >= 0 else ''}{picoseconds(miss['difference'])} ps")


def mean_text(value):
    return "none" if value is None else f"{value:.1f}"


def cost_row(netlist, cell, run, figures, ratio):
    sessions = str(figures["sessions"])
    if figures["from_cache"]:
        sessions += f" ({figures['from_cache']} from the cache)"
    return (f"| {netlist} | {cell} | {run} | {sessions} | {figures['load_seconds']:.2f} | {figures['core_seconds']:.1f} "
            f"| {figures['simulations']} | {figures['points']} | {mean_text(figures['passfail'])} "
            f"| {mean_text(figures['pushout'])} | {mean_text(figures['per_table'])} | {ratio} |")


def markdown(before_root, after_root, corner, command, summaries, alone, costs, runs=()):
    lines = [
        f"# Search comparison, {corner}",
        "",
        f"`{command}` compared the results under `{before_root}` (before) with those under `{after_root}` (after).",
        "",
    ]
    if runs:
        lines += ["## Runs", "", "| run | how it was made |", "|---|---|"]
        lines += [f"| {name} | {text} |" for name, text in runs]
        lines.append("")
    lines += [
        "## Tables",
        "",
        f"A table is compared where it is measured in both runs, at the grid points that both of its indexes hold. "
        f"A point whose values differ by more than {TOLERANCE_PS} ps is a miss, and so is a table measured in one run only.",
        "",
        "| netlist | cell | tables compared | grid points compared | points in one grid only | largest difference (ps) "
        f"| misses past {TOLERANCE_PS} ps |",
        "|---|---|---|---|---|---|---|",
    ]
    for item in summaries:
        largest = "none" if item["largest"] is None else picoseconds(item["largest"])
        lines.append(f"| {item['netlist']} | {item['cell']} | {item['tables']} | {item['points']} | {item['one_grid']} "
                     f"| {largest} | {len(item['misses'])} |")
    if alone:
        lines += ["", "Not compared, as one root alone holds them:", ""]
        lines += [f"- {cell} on the {netlist} netlist, {run} only" for netlist, cell, run in alone]
    misses = [miss for item in summaries for miss in item["misses"]]
    lines += ["", "## Misses", ""]
    lines += [f"- {miss_line(miss)}" for miss in misses] if misses else ["No point differs by more than "
                                                                          f"{TOLERANCE_PS} ps and no table is measured in one run only."]
    lines += [
        "",
        "## Cost",
        "",
        "Core-seconds are the sum of the sessions' wall times and the model load is summed over the sessions, one load "
        "each. Searches are counted at the grid points of the constraint tables, one for each state of a point, and "
        "the push-out count includes its reference run. The unseen-point check and the search for a pulse table's bend "
        "are in the session totals alone.",
        "",
        "| netlist | cell | run | sessions | model load (s) | core-seconds | simulations | constraint points "
        "| pass-fail simulations per point | push-out simulations per point | simulations per constraint table "
        "| core-seconds before over after |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for netlist, cell, (before, after) in costs:
        lines.append(cost_row(netlist, cell, RUNS[0], before, ""))
        lines.append(cost_row(netlist, cell, RUNS[1], after, f"{before['core_seconds'] / after['core_seconds']:.2f}"))
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ebpulse.qa.search_comparison")
    parser.add_argument("--before", required=True, help="build folder of the previous search")
    parser.add_argument("--after", required=True, help="build folder of the changed search")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--output", required=True)
    parser.add_argument("--command", required=True, help="the command that made the report, as the report names it")
    parser.add_argument("--cell", action="append", default=[],
                        help="a cell whose results both roots must hold on each common netlist; only these are compared")
    parser.add_argument("--run", action="append", default=[], metavar="RUN=TEXT",
                        help="how the before or the after run was made: its command, commit, cores, wall time and load")
    arguments = parser.parse_args(argv)
    try:
        runs = []
        for item in arguments.run:
            name, _, text = item.partition("=")
            if name not in RUNS or not text.strip():
                raise SearchComparisonError(f"--run {item!r}: give before=TEXT or after=TEXT")
            runs.append((name, text.strip()))
        summaries, alone, costs = compare_roots(arguments.before, arguments.after, arguments.corner, arguments.cell)
        write_text(arguments.output, markdown(arguments.before, arguments.after, arguments.corner, arguments.command,
                                              summaries, alone, costs, runs))
    except (SearchComparisonError, OSError) as error:
        print(f"ebpulse.qa.search_comparison: {error}", file=sys.stderr)
        return 1
    for item in summaries:
        largest = "no point" if item["largest"] is None else f"largest difference {picoseconds(item['largest'])} ps"
        print(f"{item['netlist']} {item['cell']}: tables compared {item['tables']}, grid points compared {item['points']}, "
              f"points in one grid only {item['one_grid']}, {largest}, misses {len(item['misses'])}")
    for netlist, cell, run in alone:
        print(f"{netlist} {cell}: not compared, {run} only")
    misses = sum(len(item["misses"]) for item in summaries)
    print(f"ebpulse.qa.search_comparison: {misses} {'miss' if misses == 1 else 'misses'} past {TOLERANCE_PS} ps, "
          f"report in {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
