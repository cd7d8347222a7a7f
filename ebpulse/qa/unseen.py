import argparse
import json
import math
import sys
from pathlib import Path

from ebpulse.characterise import named as named_points, tables
from ebpulse.qa import comparison


class UnseenError(Exception):
    pass


def table_label(results, arc):
    label = f"{results['cell']} {arc['pin']} {arc['timing_type']} {arc['table']}"
    # a flop's arcs differ in their timing_type, while a gate has one combinational arc from each input
    if arc["timing_type"] == "combinational":
        label += f" against {arc['related_pin']}"
    return label


def same(first, second):
    if first is None or second is None:
        return first is second
    return math.isclose(first, second, rel_tol=1e-9)


def named_records(label, rows, unseen, judged):
    """The record of each named point of a table among its judged unseen points, which must hold them."""
    records = []
    for row in rows:
        for point, record in zip(unseen["points"], judged):
            if same(point["x"], row["x"]) and same(point["y"], row["y"]):
                records.append(record)
                break
        else:
            raise UnseenError(f"{label} was not measured at its named point ({row['x']!r}, {row['y']!r})")
    return records


def judge(results, named=()):
    """Each table of one results file: its worst miss at the drawn and named points and whether it may be written."""
    own = [row for row in named if row["cell"] == results["cell"]]
    tables_held = {named_points.key(arc) for arc in results["arcs"]}
    for row in own:
        if named_points.key(row) not in tables_held:
            raise UnseenError(f"{results['cell']} holds no table {'/'.join(named_points.key(row))} for its named point")
    lines = []
    for arc in results["arcs"]:
        label = table_label(results, arc)
        unseen = arc.get("unseen")
        delay = comparison.is_delay(arc)
        rows = [row for row in own if named_points.key(row) == named_points.key(arc)]
        if arc["status"] == "measured":
            if unseen is None or "points" not in unseen:
                raise UnseenError(f"{label} is written but was never checked at unseen points")
            # the check is done again here on the written grid, so a table changed after the session fails
            again = tables.check(
                arc["index_1_seconds"],
                comparison.second_index(arc),
                arc["values_seconds"],
                [(point["x"], point["y"], point["direct"]) for point in unseen["points"]],
            )
            lines.append({"table": label, "status": "written", "passed": again["passed"], "worst": again["worst"], "delay": delay,
                          "named": named_records(label, rows, unseen, again["points"])})
        elif arc["status"] == "excluded":
            # a table left out is not written, so its named points are reported as the session judged them
            records = named_records(label, rows, unseen, unseen["points"]) if unseen and "points" in unseen else []
            lines.append({"table": label, "status": "left out", "passed": True, "worst": (unseen or {}).get("worst"),
                          "reason": arc["reason"], "delay": delay, "named": records})
        else:
            lines.append({"table": label, "status": arc["status"], "passed": True, "worst": None, "reason": arc["reason"],
                          "delay": delay})
    return lines


def point_text(line, record=None):
    """A point, the worst unless given: the slews of a constraint table, the input slew and the load of a delay table."""
    record = line["worst"] if record is None else record
    if line["delay"]:
        return f"slew {record['x'] * 1e12:.1f} ps, load {record['y'] * 1e15:.2f} fF"
    return f"slews {record['x'] * 1e12:.1f} ps" + ("" if record["y"] is None else f", {record['y'] * 1e12:.1f} ps")


def named_verdict(line, record):
    """A named point of a table that is left out misses without failing the check, as its table does."""
    if record["within"]:
        return "pass"
    return "FAIL" if line["status"] == "written" else "miss"


def describe(line):
    worst = line["worst"]
    if worst is None:
        figure = "no unseen point"
    else:
        figure = (
            f"worst {worst['miss'] * 1e12:+.2f} ps against {worst['bound'] * 1e12:.2f} ps at {point_text(line)}"
        )
    verdict = "pass" if line["passed"] else "FAIL"
    text = f"{verdict}  {line['table']}: {line['status']}, {figure}"
    if line.get("reason"):
        text += f" ({line['reason']})"
    for record in line.get("named", []):
        text += (
            f"\n{named_verdict(line, record)}  {line['table']} at its named point {point_text(line, record)}: "
            f"written {record['interpolated'] * 1e12:.2f} ps, direct {record['direct'] * 1e12:.2f} ps, "
            f"miss {record['miss'] * 1e12:+.2f} ps against {record['bound'] * 1e12:.2f} ps"
        )
    return text


def markdown(all_lines, source, libraries):
    rows = [
        "# Unseen-point check, " + "; ".join(f"{corner}, {netlist} netlist" for corner, netlist in libraries),
        "",
        f"Four points off the grid of each table, drawn with a fixed seed, measured directly by the same search "
        f"and compared with the bilinear interpolation of the written table ({source}). The bound is 5 % of the "
        f"direct result or 2 ps, whichever is larger. A delay or slew table is checked along its input slew and "
        f"its output load.",
        "",
        "| table | status | worst miss (ps) | bound there (ps) | at |",
        "|---|---|---|---|---|",
    ]
    for line in all_lines:
        worst = line["worst"]
        miss = "" if worst is None else f"{worst['miss'] * 1e12:+.2f}"
        limit = "" if worst is None else f"{worst['bound'] * 1e12:.2f}"
        at = "" if worst is None else point_text(line)
        rows.append(f"| {line['table']} | {line['status']} | {miss} | {limit} | {at} |")
    named = [(line, record) for line in all_lines for record in line.get("named", [])]
    if named:
        rows += [
            "",
            "Named points lie between the grid lines of a table, as the named points file lists them. Each is "
            "measured with the drawn points of its table and judged by the same bound.",
            "",
            "| table | at | written (ps) | direct (ps) | miss (ps) | bound there (ps) | verdict |",
            "|---|---|---|---|---|---|---|",
        ]
        for line, record in named:
            rows.append(
                f"| {line['table']} | {point_text(line, record)} | {record['interpolated'] * 1e12:.2f} | "
                f"{record['direct'] * 1e12:.2f} | {record['miss'] * 1e12:+.2f} | {record['bound'] * 1e12:.2f} | "
                f"{named_verdict(line, record).lower()} |"
            )
    return "\n".join(rows) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ebpulse.qa.unseen")
    parser.add_argument("results", nargs="+")
    parser.add_argument("--output")
    parser.add_argument("--source", default="make check-unseen")
    parser.add_argument("--named", metavar="CSV", help="points between grid lines that each written table must have passed")
    arguments = parser.parse_args(argv)
    all_lines = []
    libraries = []
    cells = set()
    try:
        named = named_points.read(arguments.named) if arguments.named else []
    except tables.TableError as error:
        print(f"ebpulse.qa.unseen: {error!s}", file=sys.stderr)
        return 1
    for path in arguments.results:
        try:
            results = json.loads(Path(path).read_text())
            all_lines += judge(results, named)
            cells.add(results["cell"])
            if (results["corner"], results["netlist"]) not in libraries:
                libraries.append((results["corner"], results["netlist"]))
        except (UnseenError, comparison.ReportError, tables.TableError, OSError, KeyError, TypeError, ValueError) as error:
            print(f"ebpulse.qa.unseen: {path}: {error!s}", file=sys.stderr)
            return 1
    absent = sorted({row["cell"] for row in named} - cells)
    if absent:
        print(f"ebpulse.qa.unseen: no results file holds {', '.join(absent)}, whose named points stay unchecked", file=sys.stderr)
        return 1
    for line in all_lines:
        print(describe(line))
    if arguments.output:
        Path(arguments.output).parent.mkdir(parents=True, exist_ok=True)
        Path(arguments.output).write_text(markdown(all_lines, arguments.source, libraries))
    if not all_lines:
        print("ebpulse.qa.unseen: no table to check", file=sys.stderr)
        return 1
    return 0 if all(line["passed"] for line in all_lines) else 1


if __name__ == "__main__":
    sys.exit(main())
