import argparse
import json
import statistics
import sys
from pathlib import Path

from ebpulse.qa import comparison

# classes of the constraint tables; a delay table is classed by its table
CLASSES = {
    "recovery_rising": "recovery",
    "recovery_falling": "recovery",
    "removal_rising": "removal",
    "removal_falling": "removal",
    "min_pulse_width": "pulse width",
    "non_seq_setup_rising": "non-sequential",
    "non_seq_setup_falling": "non-sequential",
    "non_seq_hold_rising": "non-sequential",
    "non_seq_hold_falling": "non-sequential",
    "setup_rising": "setup",
    "setup_falling": "setup",
    "hold_rising": "hold",
    "hold_falling": "hold",
}


class NetlistsError(Exception):
    pass


def differences(plain, extracted):
    """Extracted minus plain at every index point that both tables hold, by arc class, in ps."""
    if plain["cell"] != extracted["cell"] or plain["corner"] != extracted["corner"]:
        raise NetlistsError(f"{plain['cell']} {plain['corner']} is compared with {extracted['cell']} {extracted['corner']}")
    if plain["netlist"] != "plain" or extracted["netlist"] != "extracted":
        raise NetlistsError(f"{plain['cell']}: the results are {plain['netlist']} and {extracted['netlist']}, not plain and extracted")
    found = {}
    # a gate has one combinational arc from each input, so the related pin is part of the key
    by_key = {_key(arc): arc for arc in extracted["arcs"]}
    for arc in plain["arcs"]:
        other = by_key.get(_key(arc))
        if comparison.is_delay(arc):
            name = comparison.DELAY_CLASSES[arc["table"]]
        else:
            name = CLASSES.get(arc["timing_type"])
            if name is None:
                raise NetlistsError(f"{plain['cell']} {arc['pin']} {arc['timing_type']} {arc['table']} belongs to no arc class")
        if other is None:
            continue
        for point in _points(arc):
            value = _value_at(other, *point[:2])
            if point[2] is None or value is None:
                continue
            found.setdefault(name, []).append((value - point[2]) * 1e12)
    return found


def _key(arc):
    return (arc["pin"], arc["related_pin"], arc["timing_type"], arc["table"])


def _points(arc):
    index_2 = _second_index(arc)
    if index_2 is None:
        return [(x, None, arc["values_seconds"][0][i]) for i, x in enumerate(arc["index_1_seconds"])]
    return [
        (x, y, arc["values_seconds"][i][j])
        for i, x in enumerate(arc["index_1_seconds"])
        for j, y in enumerate(index_2)
    ]


def _second_index(arc):
    try:
        return comparison.second_index(arc)
    except comparison.ReportError as error:
        raise NetlistsError(str(error)) from None


def _value_at(arc, x, y):
    # index_2 holds loads of a delay table, slews otherwise
    tolerance = comparison.LOAD_TOLERANCE if comparison.is_delay(arc) else comparison.SLEW_TOLERANCE
    for other_x, other_y, value in _points(arc):
        if abs(other_x - x) <= comparison.SLEW_TOLERANCE and (y is None or abs(other_y - y) <= tolerance):
            return value
    return None


def markdown(corner, classes, source):
    lines = [
        f"# Extracted against plain netlists, {corner}",
        "",
        f"Each entry is the extracted value minus the plain value at an index point that both tables hold ({source}).",
        "",
        "| arc class | entries | median difference (ps) | worst difference (ps) |",
        "|---|---|---|---|",
    ]
    for name in comparison.CLASSES:
        values = classes.get(name, [])
        if not values:
            lines.append(f"| {name} | 0 | | |")
            continue
        worst = max(values, key=abs)
        lines.append(f"| {name} | {len(values)} | {statistics.median(values):+.1f} | {worst:+.1f} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ebpulse.qa.netlists")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--plain", nargs="+", required=True)
    parser.add_argument("--extracted", nargs="+", required=True)
    parser.add_argument("--output", required=True)
    parser.add_argument("--source", default="make reports")
    arguments = parser.parse_args(argv)
    try:
        extracted = {}
        for path in arguments.extracted:
            results = json.loads(Path(path).read_text())
            extracted[results["cell"]] = results
        classes = {}
        for path in arguments.plain:
            plain = json.loads(Path(path).read_text())
            if plain["cell"] not in extracted:
                raise NetlistsError(f"{path}: {plain['cell']} has no extracted results")
            for name, values in differences(plain, extracted[plain["cell"]]).items():
                classes.setdefault(name, []).extend(values)
        if not classes:
            raise NetlistsError("no index point is held by both netlists")
        Path(arguments.output).parent.mkdir(parents=True, exist_ok=True)
        Path(arguments.output).write_text(markdown(arguments.corner, classes, arguments.source))
    except (NetlistsError, OSError, KeyError, ValueError) as error:
        print(f"ebpulse.qa.netlists: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
