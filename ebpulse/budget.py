import argparse
import json
import math
import statistics
import sys
from pathlib import Path

from ebpulse.qa.search_comparison import pushout_simulations

# the sum of the CI stages on four cores that the CI sample may take
CI_MINUTES = 45


class BudgetError(Exception):
    pass


def simulations_per_point(results):
    """Simulations of each criterion and point, pass-fail and push-out counted apart."""
    counts = {"passfail": [], "pushout": []}
    for arc in results["arcs"]:
        # a delay point is one transient for each state, with no search to count
        if arc.get("kind") == "delay":
            continue
        for point in arc["points"]:
            for state in point.get("states", []):
                counts["passfail"].append(state["passfail"]["simulations"])
                pushout = pushout_simulations(state)
                if pushout is not None:
                    counts["pushout"].append(pushout)
    return counts


def stage(item):
    name, _, seconds = item.rpartition("=")
    try:
        value = float(seconds)
    except ValueError:
        value = None
    if not name or value is None or not math.isfinite(value) or value < 0:
        raise BudgetError(f"stage {item!r} is not NAME=SECONDS with a time of zero or more")
    return name, value


def within_budget(timed_lines):
    return sum(seconds for _, seconds in timed_lines) <= CI_MINUTES * 60


def counts_of(results):
    if results["session"].get("from_cache"):
        raise BudgetError(f"{results['cell']}: the results came from the cache, so the session was not timed")
    counts = simulations_per_point(results)
    if not counts["passfail"]:
        raise BudgetError(f"{results['cell']}: no constraint point was measured")
    return counts


def check_pair(results, verdicts):
    """The halving session must be the same cell, corner, netlist and points as the timed one."""
    for key in ("cell", "corner", "netlist"):
        if results[key] != verdicts[key]:
            raise BudgetError(f"the halving session is for {key} {verdicts[key]!r}, not {results[key]!r}")
    points = [[(arc["pin"], arc["timing_type"], arc["table"], point["x"], point["y"]) for point in arc["points"]] for arc in results["arcs"]]
    other = [[(arc["pin"], arc["timing_type"], arc["table"], point["x"], point["y"]) for point in arc["points"]] for arc in verdicts["arcs"]]
    if points != other:
        raise BudgetError("the halving session measured other points than the timed one")


def comparison_sections(text, source):
    """The runs and the cost of a search comparison report, whose headings drop one level in the budget."""
    sections = {}
    current = None
    for line in text.splitlines():
        if line.startswith("## "):
            current = line[3:].strip()
            sections[current] = []
        elif current is not None:
            sections[current].append(line)
    missing = [name for name in ("Runs", "Cost") if name not in sections]
    if missing:
        raise BudgetError(f"{source}: no {' or '.join(missing)} section")
    lines = ["## The search before and after the warm start", "", f"From `{source}`.", ""]
    for name in ("Runs", "Cost"):
        # a heading row, its rule and at least one row
        if sum(line.startswith("|") for line in sections[name]) < 3:
            raise BudgetError(f"{source}: the {name} section holds no table")
        lines += [f"### {name}", ""] + sections[name]
    return lines


def report(results, command, timed_lines, revision=None, verdicts=None, comparison=None):
    session = results["session"]
    counts = counts_of(results)
    lines = [
        "# Budget of one characterisation session",
        "",
        f"These figures come from one session of {results['cell']} at {results['corner']} on the "
        f"{results['netlist']} netlist, run with an empty cache by `{command}`."
        + (
            ""
            if verdicts is None
            else " The same session was run again with each push-out margin reduced to its verdict, so that its "
            "bracket closes by halving, to count what false position saves."
        ),
        "",
        "| figure | value |",
        "|---|---|",
        f"| simulations in the session | {session['simulations']} |",
    ]
    for criterion, label in (("passfail", "pass-fail"), ("pushout", "push-out")):
        values = counts[criterion]
        if values:
            lines.append(
                f"| {label} simulations per point, mean and largest | {statistics.mean(values):.1f} and {max(values)} |"
            )
    if verdicts is not None:
        check_pair(results, verdicts)
        before = counts_of(verdicts)["pushout"]
        if not before or not counts["pushout"]:
            raise BudgetError(f"{results['cell']}: no push-out point to compare with the halving session")
        lines.append(
            f"| push-out simulations per point, halving on verdicts, mean and largest | "
            f"{statistics.mean(before):.1f} and {max(before)} |"
        )
    lines += [
        f"| session wall time (s) | {session['wall_seconds']} |",
        f"| model load (s) | {session['load_seconds']} |",
        f"| peak memory of ngspice (MB) | {session['peak_memory_kilobytes'] / 1024:.0f} |",
        "",
    ]
    if timed_lines:
        lines += [
            "## CI on this machine",
            "",
            "Each stage of `make check` was timed alone, in order, on a clean clone"
            + ("" if revision is None else f" of commit {revision}")
            + " whose processes were held to four cores.",
            "",
            "| stage | wall time (s) |",
            "|---|---|",
        ]
        for stage, seconds in timed_lines:
            lines.append(f"| {stage} | {seconds:.1f} |")
        total = sum(seconds for _, seconds in timed_lines)
        lines.append(f"| all stages | {total:.1f} |")
        lines.append("")
        lines.append(
            f"The stages take {total / 60:.1f} minutes, "
            + ("within" if within_budget(timed_lines) else "over")
            + f" the {CI_MINUTES} minutes that the CI sample may take on four cores."
        )
        lines.append("")
    if comparison is not None:
        lines += comparison
    return "\n".join(lines).rstrip("\n") + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ebpulse.budget")
    parser.add_argument("results")
    parser.add_argument("--command", required=True)
    parser.add_argument("--stage", action="append", default=[], help="NAME=SECONDS of a timed CI stage")
    parser.add_argument("--revision", help="commit of the clone whose stages were timed")
    parser.add_argument("--verdicts", help="results of the same session with the push-out closed by halving")
    parser.add_argument("--comparison", help="a search comparison report whose runs and cost the budget repeats")
    parser.add_argument("--output", required=True)
    arguments = parser.parse_args(argv)
    try:
        comparison = None
        if arguments.comparison is not None:
            comparison = comparison_sections(Path(arguments.comparison).read_text(), arguments.comparison)
        results = json.loads(Path(arguments.results).read_text())
        verdicts = None if arguments.verdicts is None else json.loads(Path(arguments.verdicts).read_text())
        stages = []
        for item in arguments.stage:
            stages.append(stage(item))
        Path(arguments.output).write_text(report(results, arguments.command, stages, arguments.revision, verdicts, comparison))
    except (BudgetError, OSError, KeyError, ValueError) as error:
        print(f"ebpulse.budget: {error}", file=sys.stderr)
        return 1
    # the report stays written, so that the stages over the budget can be read
    if not within_budget(stages):
        print(f"ebpulse.budget: the CI stages take more than {CI_MINUTES} minutes on four cores", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
