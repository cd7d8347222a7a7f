import json
from pathlib import Path

from ebpulse.qa.files import gaps_beside, write_csv, write_rows
from ebpulse.qa.gaps import GAP_COLUMNS, GAP_NOTE, GAP_NUMBERS, arc_label, criterion_gaps, gap_count_lines, gap_counts
from ebpulse.qa.histograms import write_histograms
from ebpulse.qa.ranking import findings_table, rank, summary_lines
from ebpulse.qa.rules import (
    QaError,
    check_results,
    exchange_findings,
    header_findings,
    monotonic_findings,
    structure_findings,
    unstable_findings,
    value_findings,
)


def judge(conventions, named_results, netlist):
    """Every finding of one corner and netlist, the structure differences, the entries not compared,
    the notes and the criterion gaps."""
    corner = conventions["corner"]
    findings, differences, skipped, gaps = [], [], [], []
    notes = []
    seen = set()
    shipped = conventions.get("shipped", True)
    if shipped:
        findings += header_findings(conventions)
    else:
        notes.append(
            f"{corner} has no shipped Liberty; it takes its structure from {conventions['base_corner']}, "
            "so no shipped entry is compared"
        )
    for source, results in named_results:
        check_results(conventions, results, netlist, source)
        if results["cell"] in seen:
            raise QaError(f"{source}: results of {results['cell']} are given twice")
        seen.add(results["cell"])
        try:
            if shipped:
                found, listed = structure_findings(conventions, results, source)
                findings += found
                differences += listed
                found, missed = value_findings(conventions, results, source)
                findings += found
                skipped += missed
                findings += monotonic_findings(conventions, results)
                findings += exchange_findings(conventions, results, source)
            findings += unstable_findings(results, source)
            gaps += criterion_gaps(results)
        except (KeyError, TypeError, IndexError) as error:
            raise QaError(f"{source}: results are not complete: {error!r}") from None
    mark = "yes" if conventions["extrapolated"] else "no"
    for finding in findings:
        finding.update(corner=corner, netlist=netlist, extrapolated=mark)
    for gap in gaps:
        gap.update(corner=corner, netlist=netlist)
    return rank(findings), differences, skipped, notes, gaps


def markdown(corner, netlist, findings, differences, skipped, notes, histograms, cells, gaps):
    raised = [finding for finding in findings if finding["rule"] != "agrees"]
    compared = sum(1 for finding in findings if finding["rule"] in ("value", "agrees"))
    lines = [f"# Findings, {corner}, {netlist} netlist", ""]
    lines.append(
        f"QA compared {compared} shipped entries of {len(cells)} cells ({', '.join(sorted(cells))}) with their "
        f"measurement on the {netlist} netlist and raised {len(raised)} findings. The error is the measured value "
        "minus the shipped one, so a positive error is an optimistic shipped entry. The tolerance is 5 % of the "
        "measured magnitude or 2 ps, whichever is larger."
    )
    if netlist != "extracted":
        lines += ["", "These findings are of the plain netlist. The shipped entries are judged on the extracted netlist, "
                  "whose basis matches the kit's, and the plain findings stand beside them."]
    if findings and findings[0]["extrapolated"] == "yes":
        lines += ["", f"{corner} lies outside -40 to 125 C, so every finding of it is extrapolated."]
    for note in notes:
        lines += ["", note + "."]
    lines += ["", "## Summary", ""] + summary_lines(findings)
    lines += ["", f"{len(gaps)} points of {len(gap_counts(gaps))} tables show a criterion gap:", ""]
    lines += gap_count_lines(gaps) if gaps else ["none."]
    lines += ["", "## Ranked findings", ""]
    lines += findings_table(raised) if raised else ["No finding."]
    lines += ["", "## Criterion gaps", ""]
    if gaps:
        lines += [GAP_NOTE, "", "| cell | arc | point | push-out (ps) | pass-fail (ps) | gap (ps) | written |", "|---|---|---|---|---|---|---|"]
        for gap in gaps:
            point = f"{gap['related_slew_ps']:.1f}" + ("" if gap["constrained_slew_ps"] is None else f", {gap['constrained_slew_ps']:.1f}")
            lines.append(f"| {gap['cell']} | {arc_label(gap)} | {point} ps | {gap['pushout_ps']:.1f} | {gap['passfail_ps']:.1f} "
                         f"| {gap['gap_ps']:.1f} | {gap['written']} |")
    else:
        lines.append("No point has push-out and pass-fail more than 100 ps apart.")
    lines += ["", "## Differences from the shipped structure", ""]
    if differences:
        lines += ["| cell | shipped | rule | reason | written cell |", "|---|---|---|---|---|"]
        for cell, shipped, rule, reason, written in differences:
            lines.append(f"| {cell} | {shipped} | {rule} | {reason} | {written} |")
    else:
        lines.append("The written cells carry the shipped structure of every built arc.")
    lines += ["", "## Entries not compared", ""]
    if skipped:
        lines += ["| cell | arc | point | reason |", "|---|---|---|---|"]
        for cell, arc, point, reason in skipped:
            lines.append(f"| {cell} | {arc} | {point} | {reason} |")
    else:
        lines.append("Every shipped entry of the built arcs was compared.")
    lines += ["", "## Error histograms", "", "| class | entries | file |", "|---|---|---|"]
    for name, count, path in histograms:
        lines.append(f"| {name.replace('_', ' ')} | {count} | {path or 'none, no entry'} |")
    return "\n".join(lines) + "\n"


def load(path, what):
    path = Path(path)
    try:
        content = json.loads(path.read_text())
    except FileNotFoundError:
        raise QaError(f"missing {what} file: {path}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise QaError(f"cannot read {what} file {path}: {error}") from None
    except json.JSONDecodeError as error:
        raise QaError(f"{what} file {path} is not valid JSON: {error}") from None
    if not isinstance(content, dict):
        raise QaError(f"{what} file {path} does not hold a JSON object")
    return content


def write_findings(conventions_path, netlist, result_paths, folder):
    conventions = load(conventions_path, "conventions")
    for key in ("corner", "extrapolated", "library", "liberty", "cells"):
        if key not in conventions:
            raise QaError(f"conventions file {conventions_path} has no {key}")
    named = [(str(path), load(path, "results")) for path in result_paths]
    if not named:
        raise QaError("no results files given")
    findings, differences, skipped, notes, gaps = judge(conventions, named, netlist)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_rows(gaps, gaps_beside(folder / "findings.csv"), GAP_COLUMNS, GAP_NUMBERS)
    write_csv(findings, folder / "findings.csv")
    histograms = write_histograms(findings, folder, conventions["corner"], netlist)
    cells = [results["cell"] for _, results in named]
    text = markdown(conventions["corner"], netlist, findings, differences, skipped, notes, histograms, cells, gaps)
    (folder / "findings.md").write_text(text)
    return findings
