import math

from ebpulse.common import load_json
from ebpulse.design.transistor import PathsError

# the specification's bound on a timed path against the transistor-level run
LIMIT_PCT = 10.0
KINDS = ("clock to output", "through the incrementer", "reset to output", "reset through the incrementer")


# judgement

def worst(rows):
    """The row of the largest error in magnitude, the first of them on a tie, or None for no row."""
    return max(rows, key=lambda row: abs(row["error_pct"]), default=None)


def gated(rows):
    """The rows that the bound judges, every settled transition and no glitch."""
    return [row for row in rows if not row["glitch"]]


# report

def path_text(points):
    return " ".join(f"{pin} {'^' if edge == 'rise' else 'v'}" for pin, edge in points)


def summary(rows):
    """Per distinct path, its events' arrivals from ngspice, OpenSTA's arrival and the worst error."""
    paths = {}
    for row in rows:
        paths.setdefault(row["path"], []).append(row)
    found = []
    for name, members in paths.items():
        found.append({
            "path": name,
            "kind": members[0]["kind"],
            "points": members[0]["points"],
            "events": len(members),
            "lowest_ns": min(row["arrival_ns"] for row in members),
            "highest_ns": max(row["arrival_ns"] for row in members),
            "timed_ns": members[0]["timed_ns"],
            "error_pct": worst(members)["error_pct"],
        })
    return sorted(found, key=lambda item: (KINDS.index(item["kind"]), -abs(item["error_pct"]), int(item["path"][1:])))


def table_lines(rows):
    lines = ["| path | kind | events | ngspice (ns) | OpenSTA (ns) | worst error (%) | points |",
             "|---|---|---|---|---|---|---|"]
    for item in summary(rows):
        spread = f"{item['lowest_ns']:.4f}"
        if item["highest_ns"] != item["lowest_ns"]:
            spread += f" to {item['highest_ns']:.4f}"
        lines.append(f"| {item['path']} | {item['kind']} | {item['events']} | {spread} | {item['timed_ns']:.4f} |"
                     f" {item['error_pct']:+.2f} | {path_text(item['points'])} |")
    return lines


def markdown(records, command):
    lines = [
        f"# Timed paths of the counter against ngspice, {records[0]['corner']}",
        "",
        f"Made by `{command}`. Yosys's mapping of the counter is simulated in ngspice from the same cell netlists as the"
        " library under test, the extracted library against the extracted cells and the plain library against the plain"
        " cells with their pre-layout estimate. Interconnect is modelled on neither side. The transistor netlist joins the"
        " cells' ports directly and OpenSTA runs with no parasitics and no wire load, so both time the same circuit.",
        "",
        "Each crossing of a flop's D or Q after the first clock edge is traced back to the clock or reset edge that"
        " launched it. At each gate the cause is the input change after which the gate's function last took the new level,"
        " and at each flop the latest clock or reset edge. OpenSTA times that path with the same edges."
        f" The error is OpenSTA's arrival less ngspice's, over ngspice's, and the bound is {LIMIT_PCT:g} % on every settled"
        " transition. A crossing after which the net returns to its level before the next edge belongs to a glitch. Its"
        " path is timed and listed but not held to the bound, because OpenSTA times a transition that settles.",
        "",
        "| library | settled transitions | paths | worst error (%) | worst path | glitch crossings |",
        "|---|---|---|---|---|---|",
    ]
    for record in records:
        judged = gated(record["rows"])
        least = worst(judged)
        lines.append(f"| {record['netlist']} | {len(judged)} | {len({row['path'] for row in judged})} |"
                     f" {least['error_pct']:+.2f} | {least['path']} | {len(record['rows']) - len(judged)} |")
    for record in records:
        lines += ["", f"## {record['netlist'].capitalize()} library", ""] + table_lines(gated(record["rows"]))
        glitches = [row for row in record["rows"] if row["glitch"]]
        if glitches:
            lines += ["", "Glitch crossings, not held to the bound:", ""] + table_lines(glitches)
        hand = record["hand"]
        lines += ["", f"The cell delays of path {hand['path']}, the longest, taken from the library's tables at the slews"
                  f" and loads that OpenSTA reports, add up to {hand['cell_delay_sum_ns']:.4f} ns, where OpenSTA's arrival"
                  f" is {hand['timed_ns']:.4f} ns."]
    return "\n".join(lines) + "\n"


def load_record(path):
    record = load_json(path, "paths", PathsError)
    for key in ("netlist", "corner", "rows", "hand"):
        if key not in record:
            raise PathsError(f"{path} has no {key!r}; it was not written by ebpulse.design.paths run")
    for key in ("path", "cell_delay_sum_ns", "timed_ns"):
        if not isinstance(record["hand"], dict) or key not in record["hand"]:
            raise PathsError(f"{path}: the hand calculation has no {key!r}")
    for row in record["rows"]:
        for key in ("path", "kind", "points", "arrival_ns", "timed_ns", "error_pct", "glitch"):
            if key not in row:
                raise PathsError(f"{path}: a row has no {key!r}")
        if isinstance(row["error_pct"], bool) or not isinstance(row["error_pct"], (int, float)) or not math.isfinite(row["error_pct"]):
            raise PathsError(f"{path}: path {row['path']} has the error {row['error_pct']!r}")
        if row["kind"] not in KINDS:
            raise PathsError(f"{path}: path {row['path']} is of no known kind, {row['kind']!r}")
    if not gated(record["rows"]):
        raise PathsError(f"{path} holds no settled transition")
    return record


def failures(records):
    """The records whose worst settled transition lies past the bound, each with that row."""
    found = []
    for record in records:
        least = worst(gated(record["rows"]))
        if abs(least["error_pct"]) > LIMIT_PCT:
            found.append((record, least))
    return found
