import argparse
import json
import statistics
import sys
from pathlib import Path

# arc classes: constraint tables by the start of the timing_type, delay tables by the table
# a prefix matches the start of the name and non_seq_ comes first, so non_seq_setup_rising stays
# non-sequential and setup_ and hold_ take the data pins' tables alone
CONSTRAINT_CLASSES = (("recovery", "recovery_"), ("removal", "removal_"), ("pulse width", "min_pulse_width"),
                      ("non-sequential", "non_seq_"), ("setup", "setup_"), ("hold", "hold_"))
DELAY_CLASSES = {"cell_rise": "delay", "cell_fall": "delay", "rise_transition": "slew", "fall_transition": "slew"}
CLASSES = tuple(name for name, _ in CONSTRAINT_CLASSES) + ("delay", "slew")
DELAY_VARIABLES = ("input_net_transition", "total_output_net_capacitance")
# index points of the results and of the shipped table that are the same point
SLEW_TOLERANCE = 1e-15
LOAD_TOLERANCE = 1e-21


class ReportError(Exception):
    pass


def is_delay(arc):
    return arc["table"] in DELAY_CLASSES


def arc_class(timing_type, table):
    if table in DELAY_CLASSES:
        return DELAY_CLASSES[table]
    for name, start in CONSTRAINT_CLASSES:
        if timing_type.startswith(start):
            return name
    raise ReportError(f"{timing_type} {table} belongs to no arc class")


def second_index(arc):
    """index_2 of a results arc, loads in farads for a delay table and slews in seconds otherwise, or None."""
    label = f"{arc['pin']} {arc['timing_type']} {arc['table']}"
    if is_delay(arc):
        if "index_2_seconds" in arc:
            raise ReportError(f"{label} has index_2_seconds, but the index_2 of a delay table is the load, index_2_farads")
        if (arc["variable_1"], arc["variable_2"]) != DELAY_VARIABLES:
            raise ReportError(f"{label} has variables {arc['variable_1']} and {arc['variable_2']}, not those of a delay table")
        if arc["index_2_farads"] is None:
            raise ReportError(f"{label} is a delay table without loads")
        return arc["index_2_farads"]
    if "index_2_farads" in arc:
        raise ReportError(f"{label} has index_2_farads, but the index_2 of a constraint table is a slew, index_2_seconds")
    return arc["index_2_seconds"]


def shipped_table(conventions, cell, pin, related_pin, timing_type, table):
    structure = conventions["cells"].get(cell)
    if structure is None:
        raise ReportError(f"{cell} is not in the conventions of {conventions['corner']}")
    for candidate in structure["pins"]:
        if candidate["name"] != pin:
            continue
        for group in candidate["timing"]:
            if group["related_pin"] == related_pin and group["timing_type"] == timing_type and table in group["tables"]:
                return group["tables"][table]
    raise ReportError(f"{cell} has no shipped {timing_type} {table} of {pin} against {related_pin}")


def compare(conventions, results):
    """Each measured entry against the shipped one at the same index point, in ps.

    A delay or slew entry gives the load in fF where a constraint entry gives the constrained-pin slew."""
    library = conventions["library"]
    unit = library["time_unit_seconds"]
    rows = []
    for arc in results["arcs"]:
        # a table that the shipped cell lacks or ships wrongly, such as a release pulse, has nothing
        # to compare; QA reports it
        if arc["origin"] == "implied":
            continue
        shipped = shipped_table(
            conventions, results["cell"], arc["pin"], arc["related_pin"], arc["timing_type"], arc["table"]
        )
        delay = is_delay(arc)
        index_2 = second_index(arc)
        one_axis = index_2 is None
        if one_axis != (shipped["index_2"] is None):
            raise ReportError(f"{results['cell']} {arc['pin']} {arc['timing_type']}: the shipped table has other axes")
        if delay:
            template = library["lu_table_templates"].get(shipped["template"])
            if template is None or (template["variable_1"], template["variable_2"]) != DELAY_VARIABLES:
                raise ReportError(f"{results['cell']} {arc['pin']} {arc['timing_type']} {arc['table']}: the shipped template "
                                  f"{shipped['template']} does not have the variables {' and '.join(DELAY_VARIABLES)}")
        second_unit, tolerance = (library["capacitance_unit_farads"], LOAD_TOLERANCE) if delay else (unit, SLEW_TOLERANCE)
        shipped_index_1 = [value * unit for value in shipped["index_1"]]
        shipped_index_2 = [None] if one_axis else [value * second_unit for value in shipped["index_2"]]
        for row, point_1 in enumerate([None] if one_axis else arc["index_1_seconds"]):
            for column, point_2 in enumerate(arc["index_1_seconds"] if one_axis else index_2):
                if one_axis:
                    point_1, point_2 = point_2, None
                    if not _on(point_1, shipped_index_1):
                        continue
                    position = (_position(point_1, shipped_index_1), None)
                    kit = shipped["values"][0][position[0]] * unit
                else:
                    if not (_on(point_1, shipped_index_1) and _on(point_2, shipped_index_2, tolerance)):
                        continue
                    position = (_position(point_1, shipped_index_1), _position(point_2, shipped_index_2))
                    kit = shipped["values"][position[0]][position[1]] * unit
                own = None if arc["values_seconds"] is None else arc["values_seconds"][row][column]
                rows.append(
                    {
                        "cell": results["cell"],
                        "pin": arc["pin"],
                        "related_pin": arc["related_pin"],
                        "timing_type": arc["timing_type"],
                        "table": arc["table"],
                        "class": arc_class(arc["timing_type"], arc["table"]),
                        "status": arc["status"],
                        "criterion": arc["criterion"],
                        "index_1_position": position[0],
                        "index_2_position": position[1],
                        "related_slew_ps": point_1 * 1e12,
                        "constrained_slew_ps": None if point_2 is None or delay else point_2 * 1e12,
                        "load_ff": point_2 * 1e15 if delay else None,
                        "kit_ps": kit * 1e12,
                        "own_ps": None if own is None else own * 1e12,
                        "error_ps": None if own is None else (own - kit) * 1e12,
                        "error_pct": None if own is None or kit == 0 else abs(own - kit) / abs(kit) * 100.0,
                    }
                )
    return rows


def _on(value, index, tolerance=SLEW_TOLERANCE):
    return any(abs(value - point) <= tolerance for point in index)


def _position(value, index):
    return min(range(len(index)), key=lambda position: abs(index[position] - value))


def arc_summary(rows):
    groups = {}
    for row in rows:
        key = (row["cell"], row["pin"], row["related_pin"], row["timing_type"], row["table"])
        groups.setdefault(key, []).append(row)
    summary = []
    for key, entries in sorted(groups.items()):
        percents = [entry["error_pct"] for entry in entries if entry["error_pct"] is not None]
        errors = [entry["error_ps"] for entry in entries if entry["error_ps"] is not None]
        summary.append(
            {
                "cell": key[0],
                "pin": key[1],
                "related_pin": key[2],
                "timing_type": key[3],
                "table": key[4],
                "class": entries[0]["class"],
                "status": entries[0]["status"],
                "criterion": entries[0]["criterion"],
                "entries": len(entries),
                "median_pct": statistics.median(percents) if percents else None,
                "worst_ps": max(errors, key=abs) if errors else None,
            }
        )
    return summary


def class_summary(rows):
    """Entries and median errors of each arc class, in the order of CLASSES."""
    summary = []
    for name in CLASSES:
        entries = [row for row in rows if row["class"] == name]
        percents = [row["error_pct"] for row in entries if row["error_pct"] is not None]
        errors = [row["error_ps"] for row in entries if row["error_ps"] is not None]
        summary.append(
            {
                "class": name,
                "entries": len(entries),
                "median_pct": statistics.median(percents) if percents else None,
                "median_ps": statistics.median(errors) if errors else None,
            }
        )
    return summary


def constraint_median(rows):
    """The number of constraint entries with a percentage and their median, as the kit median goal takes it."""
    delays = set(DELAY_CLASSES.values())
    percents = [row["error_pct"] for row in rows if row["class"] not in delays and row["error_pct"] is not None]
    return len(percents), statistics.median(percents) if percents else None


def without_constraint(results):
    """Measured senses that get no Liberty arc, with the reason."""
    return [
        (results["cell"], arc["pin"], arc["timing_type"], arc["table"], arc["status"], arc["reason"])
        for arc in results["arcs"]
        if arc["status"] == "unconstrained"
    ]


def signed(value):
    # float noise of a unit conversion would print as -0.0
    return f"{round(value, 1) + 0.0:+.1f}"


def markdown(corner, netlist, summaries, sessions, unwritten=(), classes=()):
    lines = [
        f"# Measured constraints, delays and slews against the kit, {corner}, {netlist} netlist",
        "",
        "The error of an entry is the measured value minus the shipped one at the same index point. "
        "The median percentage is taken on the magnitude of the shipped value, as the kit median goal takes it. "
        "A delay or slew entry lies at an input slew and an output load of the shipped grid.",
        "",
        "| cell | pin | arc | table | criterion | status | entries | median error (%) | worst error (ps) |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for item in summaries:
        median = "" if item["median_pct"] is None else f"{item['median_pct']:.1f}"
        worst = "" if item["worst_ps"] is None else signed(item["worst_ps"])
        lines.append(
            f"| {item['cell']} | {item['pin']} | {item['timing_type']} against {item['related_pin']} | {item['table']} "
            f"| {item['criterion']} | {item['status']} | {item['entries']} | {median} | {worst} |"
        )
    compared = [item for item in summaries if item["entries"]]
    if classes:
        lines += ["", "| class | entries | median error (%) | median error (ps) |", "|---|---|---|---|"]
        for item in classes:
            median = "" if item["median_pct"] is None else f"{item['median_pct']:.1f}"
            middle = "" if item["median_ps"] is None else signed(item["median_ps"])
            lines.append(f"| {item['class']} | {item['entries']} | {median} | {middle} |")
    lines += ["", "| cell | simulations | wall time (s) |", "|---|---|---|"]
    for cell, session in sorted(sessions.items()):
        lines.append(f"| {cell} | {session['simulations']} | {session['wall_seconds']} |")
    if not compared:
        lines += ["", "No measured entry lies on the shipped grid."]
    if unwritten:
        lines += ["", "Senses that get no Liberty arc:", "", "| cell | pin | arc | table | status | reason |", "|---|---|---|---|---|---|"]
        for cell, pin, timing_type, table, status, reason in unwritten:
            lines.append(f"| {cell} | {pin} | {timing_type} | {table} | {status} | {reason} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ebpulse.qa.comparison")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--conventions", required=True)
    parser.add_argument("--output")
    parser.add_argument("--csv")
    parser.add_argument("results", nargs="+")
    arguments = parser.parse_args(argv)
    try:
        conventions = json.loads(Path(arguments.conventions).read_text())
        rows = []
        sessions = {}
        unwritten = []
        for path in arguments.results:
            results = json.loads(Path(path).read_text())
            if results["corner"] != arguments.corner or results["netlist"] != arguments.netlist:
                raise ReportError(f"{path} holds {results['corner']} {results['netlist']}, not {arguments.corner} {arguments.netlist}")
            if results["cell"] in sessions:
                raise ReportError(f"{path}: results of {results['cell']} are given twice")
            rows += compare(conventions, results)
            unwritten += without_constraint(results)
            sessions[results["cell"]] = results["session"]
        text = markdown(arguments.corner, arguments.netlist, arc_summary(rows), sessions, unwritten, class_summary(rows))
        count, median = constraint_median(rows)
        if count:
            text += f"\nMedian over all {count} constraint entries: {median:.1f} %.\n"
        if arguments.output:
            Path(arguments.output).parent.mkdir(parents=True, exist_ok=True)
            Path(arguments.output).write_text(text)
        if arguments.csv:
            columns = list(rows[0]) if rows else []
            with open(arguments.csv, "w") as handle:
                handle.write(",".join(columns) + "\n")
                for row in rows:
                    handle.write(",".join("" if row[name] is None else str(row[name]) for name in columns) + "\n")
        sys.stdout.write(text)
    except (ReportError, OSError, KeyError, ValueError) as error:
        print(f"ebpulse.qa.comparison: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
