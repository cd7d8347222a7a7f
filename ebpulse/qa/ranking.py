from pathlib import Path

from ebpulse.qa.files import gaps_beside, read_csv, read_gaps, write_csv
from ebpulse.qa.gaps import gap_section
from ebpulse.qa.rules import ACTION_RANK, RULES, QaError


# ranking across corners

def rank_size(finding):
    if finding["rule"] in ("value", "agrees", "ramp floor"):
        return finding["error_ps"]
    if finding["rule"] == "not monotonic":
        return finding["margin_ps"]
    return None


def rank_key(finding):
    """Action, then optimistic error in ps, then names, so that the order is total.

    A finding without a size, such as a missing arc, goes ahead of the sized ones of its action,
    since STA checks nothing there."""
    if finding["action"] not in ACTION_RANK:
        raise QaError(f"action {finding['action']!r} is not one of {', '.join(ACTION_RANK)}")
    size = rank_size(finding)
    return (
        ACTION_RANK[finding["action"]],
        size is not None,
        0.0 if size is None else -abs(size),
        finding["cell"] or "",
        finding["pin"] or "",
        finding["timing_type"] or "",
        finding["related_pin"] or "",
        finding["table"] or "",
        finding["corner"] or "",
        finding["netlist"] or "",
        -1 if finding["index_1"] is None else finding["index_1"],
        -1 if finding["index_2"] is None else finding["index_2"],
        RULES.index(finding["rule"]),
        finding["detail"] or "",
    )


def rank(findings):
    return sorted(findings, key=rank_key)


def _cell(value, digits=1):
    return "" if value is None else f"{value:.{digits}f}"


def findings_table(findings, with_corner=False):
    columns = ["rank", "cell", "pin", "arc", "index point", "shipped (ps)", "measured (ps)", "criterion", "error (ps)",
               "error (%)", "rule", "action", "severity", "note"]
    if with_corner:
        columns[1:1] = ["corner"]
    lines = ["| " + " | ".join(columns) + " |", "|" + "---|" * len(columns)]
    for number, finding in enumerate(findings, start=1):
        arc = " ".join(part for part in (finding["timing_type"], finding["table"]) if part)
        if finding["related_pin"]:
            arc += f" against {finding['related_pin']}"
        point = ""
        if finding["index_1"] is not None:
            point = f"({finding['index_1']}" + ("" if finding["index_2"] is None else f", {finding['index_2']}") + ")"
            point += f" {_cell(finding['related_slew_ps'])}" + (
                "" if finding["constrained_slew_ps"] is None else f", {_cell(finding['constrained_slew_ps'])}"
            ) + " ps"
            if finding["load_ff"] is not None:
                point += f", {_cell(finding['load_ff'], 2)} fF"
        action = finding["action"]
        if finding["margin_ps"] is not None:
            action += f" by {finding['margin_ps']:.0f} ps"
        cells = [str(number), finding["cell"] or "", finding["pin"] or "", arc, point, _cell(finding["shipped_ps"]),
                 _cell(finding["measured_ps"]), finding["criterion"] or "", _cell(finding["error_ps"]),
                 _cell(finding["error_pct"]), finding["rule"], action, finding["severity"], finding["detail"] or ""]
        if with_corner:
            cells[1:1] = [finding["corner"]]
        lines.append("| " + " | ".join(cells) + " |")
    return lines


def grouped(findings):
    """One row for each cell, arc, rule and action, in the order of its first finding."""
    groups = {}
    for finding in findings:
        key = (finding["netlist"], finding["corner"], finding["cell"], finding["pin"], finding["timing_type"],
               finding["related_pin"], finding["table"], finding["rule"], finding["action"])
        group = groups.setdefault(key, {"first": finding, "count": 0, "worst": None})
        group["count"] += 1
        size = rank_size(finding)
        if size is not None and (group["worst"] is None or abs(size) > abs(group["worst"])):
            group["worst"] = size
    return list(groups.values())


def summary(findings, command, ranked_path, gaps):
    lines = [
        "# Findings summary",
        "",
        f"Made by `{command}`. Each row gathers the findings of one arc, rule and action; the largest size is "
        "the largest error in ps, or for a table that turns the margin to its envelope. The full ranked list is "
        f"{ranked_path}.",
    ]
    for netlist, heading in (("extracted", "Extracted netlist"), ("plain", "Plain netlist, beside the extracted findings")):
        chosen = [finding for finding in findings if finding["netlist"] == netlist]
        lines += ["", f"## {heading}", ""]
        if not chosen:
            lines.append("Not built.")
            continue
        raised = [finding for finding in chosen if finding["rule"] != "agrees"]
        compared = sum(1 for finding in chosen if finding["rule"] in ("value", "agrees"))
        lines.append(f"{compared} shipped entries compared, {len(chosen) - len(raised)} within the tolerance, {len(raised)} findings.")
        lines += ["", "| corner | cell | arc | rule | action | findings | largest (ps) |", "|---|---|---|---|---|---|---|"]
        for group in grouped(raised):
            first = group["first"]
            arc = " ".join(part for part in (first["pin"], first["timing_type"], first["table"]) if part)
            if first["related_pin"]:
                arc += f" against {first['related_pin']}"
            worst = "" if group["worst"] is None else f"{group['worst']:+.1f}"
            lines.append(f"| {first['corner']} | {first['cell']} | {arc} | {first['rule']} | {first['action']} "
                         f"| {group['count']} | {worst} |")
        lines += ["", "Criterion gaps, points of each table:", ""]
        lines += gap_section([gap for gap in gaps if gap["netlist"] == netlist], with_corner=True)
    return "\n".join(lines) + "\n"


def summary_lines(findings):
    counts = {}
    for finding in findings:
        key = (finding["rule"], finding["action"])
        counts[key] = counts.get(key, 0) + 1
    lines = ["| rule | action | findings |", "|---|---|---|"]
    for (rule, action), count in sorted(counts.items(), key=lambda item: (ACTION_RANK[item[0][1]], RULES.index(item[0][0]))):
        lines.append(f"| {rule} | {action} | {count} |")
    return lines


def write_ranked(paths, output, csv_output, summary_output, command):
    findings, gaps = [], []
    for path in paths:
        findings += read_csv(path)
        gaps += read_gaps(gaps_beside(path))
    findings = rank(findings)
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    write_csv(findings, csv_output)
    corners = sorted({finding["corner"] for finding in findings})
    lines = [
        "# Ranked findings across corners",
        "",
        f"Made by `{command}` from {len(paths)} findings files, corners {', '.join(corners) or 'none'}. "
        "The findings are ranked by action (avoid the cell, re-characterise an optimistic entry, widen the margin, "
        "re-characterise a pessimistic entry), then by the size of the error in ps, then by cell, pin, arc and "
        "corner names.",
    ]
    for netlist, heading in (("extracted", "Extracted netlist"), ("plain", "Plain netlist, beside the extracted findings")):
        chosen = [finding for finding in findings if finding["netlist"] == netlist]
        raised = [finding for finding in chosen if finding["rule"] != "agrees"]
        agreeing = len(chosen) - len(raised)
        lines += ["", f"## {heading}", ""]
        if not chosen:
            lines.append("Not built.")
            continue
        lines += summary_lines(chosen) + [""]
        lines.append(f"{agreeing} compared entries agree within the tolerance.")
        lines += [""] + (findings_table(raised, with_corner=True) if raised else ["No finding."])
        lines += ["", "Criterion gaps, points of each table:", ""]
        lines += gap_section([gap for gap in gaps if gap["netlist"] == netlist], with_corner=True)
    Path(output).write_text("\n".join(lines) + "\n")
    Path(summary_output).write_text(summary(findings, command, output, gaps))
    return findings
