from ebpulse.qa import comparison
from ebpulse.qa.rules import PS, femtoseconds

# push-out and pass-fail far apart: a note on the criterion, judging no shipped entry

CRITERIA_LIMIT_PS = 100.0

GAP_COLUMNS = (
    "corner",
    "netlist",
    "cell",
    "pin",
    "timing_type",
    "related_pin",
    "table",
    "related_slew_ps",
    "constrained_slew_ps",
    "pushout_ps",
    "passfail_ps",
    "gap_ps",
    "written",
)
GAP_NUMBERS = ("related_slew_ps", "constrained_slew_ps", "pushout_ps", "passfail_ps", "gap_ps")


def criterion_gaps(results):
    gaps = []
    for arc in results["arcs"]:
        if comparison.is_delay(arc):
            continue
        for point in arc["points"]:
            value, passfail = point.get("value"), point.get("passfail_value")
            if value is None or passfail is None or point.get("criterion") != "pushout":
                continue
            gap = (value - passfail) / PS
            if femtoseconds(abs(gap)) <= CRITERIA_LIMIT_PS:
                continue
            gaps.append({
                "cell": results["cell"],
                **{name: arc[name] for name in ("pin", "timing_type", "related_pin", "table")},
                "related_slew_ps": point["x"] / PS,
                "constrained_slew_ps": None if point.get("y") is None else point["y"] / PS,
                "pushout_ps": value / PS,
                "passfail_ps": passfail / PS,
                "gap_ps": gap,
                "written": point["criterion"],
            })
    return gaps


def gap_counts(gaps):
    """Points with a criterion gap, for each table, in the order of its first gap."""
    counts = {}
    for gap in gaps:
        key = (gap["netlist"], gap["corner"], gap["cell"], gap["pin"], gap["timing_type"], gap["related_pin"], gap["table"])
        entry = counts.setdefault(key, {"first": gap, "points": 0, "least": gap["gap_ps"], "largest": gap["gap_ps"]})
        entry["points"] += 1
        entry["least"] = min(entry["least"], gap["gap_ps"])
        entry["largest"] = max(entry["largest"], gap["gap_ps"])
    return list(counts.values())


def gap_count_lines(gaps, with_corner=False):
    columns = ["cell", "arc", "points", "gap (ps)"]
    if with_corner:
        columns[:0] = ["corner"]
    lines = ["| " + " | ".join(columns) + " |", "|" + "---|" * len(columns)]
    for entry in gap_counts(gaps):
        first = entry["first"]
        cells = [first["cell"], arc_label(first), str(entry["points"]), f"{entry['least']:.1f} to {entry['largest']:.1f}"]
        if with_corner:
            cells[:0] = [first["corner"]]
        lines.append("| " + " | ".join(cells) + " |")
    return lines


def arc_label(item):
    arc = " ".join(part for part in (item["pin"], item["timing_type"], item["table"]) if part)
    if item["related_pin"]:
        arc += f" against {item['related_pin']}"
    return arc


GAP_NOTE = (
    "Push-out and pass-fail lie more than 100 ps apart at these points, and the push-out value is written. On a "
    "recovery table a slow control ramp releases the internal reset well before its 50 % crossing, so pass-fail "
    "accepts a release long after the clock edge while the output is already pushed out. A gap judges no shipped "
    "entry, so it is not a finding and is not ranked."
)


def gap_section(gaps, with_corner=False):
    if not gaps:
        return ["No point has push-out and pass-fail more than 100 ps apart."]
    return [GAP_NOTE, ""] + gap_count_lines(gaps, with_corner)
