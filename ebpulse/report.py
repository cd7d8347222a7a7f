import argparse
import json
import statistics
import sys
from pathlib import Path


class ReportError(Exception):
    pass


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
    """Each measured entry against the shipped one at the same index point, in ps."""
    unit = conventions["library"]["time_unit_seconds"]
    rows = []
    for arc in results["arcs"]:
        # a table that the shipped cell lacks or ships wrongly, such as a release pulse, has nothing
        # to compare; QA reports it
        if arc["origin"] == "implied":
            continue
        shipped = shipped_table(
            conventions, results["cell"], arc["pin"], arc["related_pin"], arc["timing_type"], arc["table"]
        )
        one_axis = arc["index_2_seconds"] is None
        if one_axis != (shipped["index_2"] is None):
            raise ReportError(f"{results['cell']} {arc['pin']} {arc['timing_type']}: the shipped table has other axes")
        shipped_index_1 = [value * unit for value in shipped["index_1"]]
        shipped_index_2 = [None] if one_axis else [value * unit for value in shipped["index_2"]]
        for row, slew_1 in enumerate([None] if one_axis else arc["index_1_seconds"]):
            for column, slew_2 in enumerate(arc["index_1_seconds"] if one_axis else arc["index_2_seconds"]):
                if one_axis:
                    slew_1, slew_2 = slew_2, None
                    if not _on(slew_1, shipped_index_1):
                        continue
                    position = (_position(slew_1, shipped_index_1), None)
                    kit = shipped["values"][0][position[0]] * unit
                else:
                    if not (_on(slew_1, shipped_index_1) and _on(slew_2, shipped_index_2)):
                        continue
                    position = (_position(slew_1, shipped_index_1), _position(slew_2, shipped_index_2))
                    kit = shipped["values"][position[0]][position[1]] * unit
                own = None if arc["values_seconds"] is None else arc["values_seconds"][row][column]
                rows.append(
                    {
                        "cell": results["cell"],
                        "pin": arc["pin"],
                        "related_pin": arc["related_pin"],
                        "timing_type": arc["timing_type"],
                        "table": arc["table"],
                        "status": arc["status"],
                        "criterion": arc["criterion"],
                        "index_1_position": position[0],
                        "index_2_position": position[1],
                        "related_slew_ps": slew_1 * 1e12,
                        "constrained_slew_ps": None if slew_2 is None else slew_2 * 1e12,
                        "kit_ps": kit * 1e12,
                        "own_ps": None if own is None else own * 1e12,
                        "error_ps": None if own is None else (own - kit) * 1e12,
                        "error_pct": None if own is None or kit == 0 else abs(own - kit) / abs(kit) * 100.0,
                    }
                )
    return rows


def _on(value, index):
    return any(abs(value - point) <= 1e-15 for point in index)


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
                "status": entries[0]["status"],
                "criterion": entries[0]["criterion"],
                "entries": len(entries),
                "median_pct": statistics.median(percents) if percents else None,
                "worst_ps": max(errors, key=abs) if errors else None,
            }
        )
    return summary


def without_constraint(results):
    """Measured senses that get no Liberty arc, with the reason."""
    return [
        (results["cell"], arc["pin"], arc["timing_type"], arc["table"], arc["status"], arc["reason"])
        for arc in results["arcs"]
        if arc["status"] == "unconstrained"
    ]


def markdown(corner, netlist, summaries, sessions, unwritten=()):
    lines = [
        f"# Measured constraints against the kit, {corner}, {netlist} netlist",
        "",
        "The error of an entry is the measured value minus the shipped one at the same index point. "
        "The median percentage is taken on the magnitude of the shipped value, as the kit median goal takes it.",
        "",
        "| cell | pin | arc | table | criterion | status | entries | median error (%) | worst error (ps) |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for item in summaries:
        median = "" if item["median_pct"] is None else f"{item['median_pct']:.1f}"
        worst = "" if item["worst_ps"] is None else f"{item['worst_ps']:+.1f}"
        lines.append(
            f"| {item['cell']} | {item['pin']} | {item['timing_type']} against {item['related_pin']} | {item['table']} "
            f"| {item['criterion']} | {item['status']} | {item['entries']} | {median} | {worst} |"
        )
    compared = [item for item in summaries if item["entries"]]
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
    parser = argparse.ArgumentParser(prog="ebpulse.report")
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
        text = markdown(arguments.corner, arguments.netlist, arc_summary(rows), sessions, unwritten)
        percents = [row["error_pct"] for row in rows if row["error_pct"] is not None]
        if percents:
            text += f"\nMedian over all {len(percents)} entries: {statistics.median(percents):.1f} %.\n"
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
        print(f"ebpulse.report: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
