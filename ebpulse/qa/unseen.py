import argparse
import json
import sys
from pathlib import Path

from ebpulse.characterise import tables
from ebpulse.qa import comparison


class UnseenError(Exception):
    pass


def table_label(results, arc):
    label = f"{results['cell']} {arc['pin']} {arc['timing_type']} {arc['table']}"
    # a flop's arcs differ in their timing_type, while a gate has one combinational arc from each input
    if arc["timing_type"] == "combinational":
        label += f" against {arc['related_pin']}"
    return label


def judge(results):
    """Each table of one results file: its worst miss at the drawn points and whether it may be written."""
    lines = []
    for arc in results["arcs"]:
        label = table_label(results, arc)
        unseen = arc.get("unseen")
        delay = comparison.is_delay(arc)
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
            lines.append({"table": label, "status": "written", "passed": again["passed"], "worst": again["worst"], "delay": delay})
        elif arc["status"] == "excluded":
            lines.append({"table": label, "status": "left out", "passed": True, "worst": (unseen or {}).get("worst"),
                          "reason": arc["reason"], "delay": delay})
        else:
            lines.append({"table": label, "status": arc["status"], "passed": True, "worst": None, "reason": arc["reason"],
                          "delay": delay})
    return lines


def point_text(line):
    """The worst point: the slews of a constraint table, the input slew and the load of a delay table."""
    worst = line["worst"]
    if line["delay"]:
        return f"slew {worst['x'] * 1e12:.1f} ps, load {worst['y'] * 1e15:.2f} fF"
    return f"slews {worst['x'] * 1e12:.1f} ps" + ("" if worst["y"] is None else f", {worst['y'] * 1e12:.1f} ps")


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
    return "\n".join(rows) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ebpulse.qa.unseen")
    parser.add_argument("results", nargs="+")
    parser.add_argument("--output")
    parser.add_argument("--source", default="make check-unseen")
    arguments = parser.parse_args(argv)
    all_lines = []
    libraries = []
    for path in arguments.results:
        try:
            results = json.loads(Path(path).read_text())
            all_lines += judge(results)
            if (results["corner"], results["netlist"]) not in libraries:
                libraries.append((results["corner"], results["netlist"]))
        except (UnseenError, comparison.ReportError, tables.TableError, OSError, KeyError, TypeError, ValueError) as error:
            print(f"ebpulse.qa.unseen: {path}: {error!s}", file=sys.stderr)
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
