import argparse
import csv
import io
import json
import math
import os
import re
import shlex
import sys
from collections import Counter
from pathlib import Path

from ebpulse import conventions, kit
from ebpulse.arcs.function import ArcError, sequential
from ebpulse.characterise import tables
from ebpulse.common import write_text
from ebpulse.design import mapping
from ebpulse.liberty_values import LibertyProblem
from ebpulse.design.sta_report import ROW_LIMIT, CounterError, parse_slews, parse_timing
from ebpulse.views import opensta
from ebpulse.views.verilog import MappingError

ROOT = Path(__file__).resolve().parent.parent.parent
DESIGN = ROOT / "designs" / "counter.v"
TOP = "counter"
SCRIPT = ROOT / "sta" / "counter.tcl"
CONSTRAINTS = ROOT / "sta" / "counter.sdc"
NANOSECOND = 1e-9
SLEW_COLUMNS = ("instance", "pin", "rise_transition", "fall_transition", "load")
CHECKS = ("setup", "hold", "recovery", "removal", "clock_pulse_width", "reset_pulse_width")
COUNTED = ("recovery", "removal", "clock_pulse_width", "reset_pulse_width")
LABELS = {
    "setup": "setup",
    "hold": "hold",
    "recovery": "recovery",
    "removal": "removal",
    "clock_pulse_width": "pulse width of CLK",
    "reset_pulse_width": "low pulse width of RESET_B or SET_B (ebpulse's check)",
}
STATED = ("clock_period", "input_transition", "output_load", "reset_arrival", "reset_pulse_width")

PROBLEM = re.compile(r"^(Error\b.*|ebpulse counter error: .*)$")
STATEMENT = re.compile(r"^set\s+(\w+)\s+(\S+)\s*$")


# stated conditions

def read_constraints(path=CONSTRAINTS):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise CounterError(f"missing constraints: {path}") from None
    stated = {}
    for number, line in enumerate(text.splitlines(), start=1):
        match = STATEMENT.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        if name in stated:
            raise CounterError(f"{path}:{number}: {name} is stated twice")
        try:
            stated[name] = float(value)
        except ValueError:
            raise CounterError(f"{path}:{number}: {name} is {value!r}, not a number") from None
    for name in STATED:
        if name not in stated:
            raise CounterError(f"{path}: {name} is not stated")
        if not math.isfinite(stated[name]) or stated[name] < 0:
            raise CounterError(f"{path}: {name} is {stated[name]!r}, not a finite figure of at least zero")
    return {name: stated[name] for name in STATED}


# OpenSTA

def first_problem(text):
    for line in text.splitlines():
        if PROBLEM.match(line.strip()):
            return line.strip()
    return None


def run_sta(pass_name, liberty, netlist_path, log, sdf=None):
    for what, path in (("Liberty file", liberty), ("netlist", netlist_path), ("SDF", sdf)):
        if path is not None and not Path(path).is_file():
            raise CounterError(f"missing {what}: {path}")
    environment = dict(
        os.environ,
        EBPULSE_PASS=pass_name,
        EBPULSE_LIBERTY=str(liberty),
        EBPULSE_NETLIST=str(netlist_path),
        EBPULSE_CONSTRAINTS=str(CONSTRAINTS),
        EBPULSE_ROW_LIMIT=str(ROW_LIMIT),
    )
    environment.pop("EBPULSE_SDF", None)
    if sdf is not None:
        environment["EBPULSE_SDF"] = str(sdf)
    returncode, output = opensta.run_sta(SCRIPT, environment, CounterError)
    write_text(log, output)
    if returncode != 0:
        problem = first_problem(output) or "no message"
        raise CounterError(f"OpenSTA's {pass_name} pass on {liberty} exited with {returncode}: {problem} (log {log})")
    return output


# worst slack

def worst(rows):
    """The row of least slack, the first of them on a tie, or None for no row."""
    return min(rows, key=lambda row: row["slack"], default=None)


def summary(rows, by):
    least = worst(rows)
    return {
        "by": by,
        "count": len(rows),
        "worst_slack": None if least is None else least["slack"],
        "worst_pin": None if least is None else least["pin"],
        "checks": rows,
    }


# reset pulse

def low_pulse_table(structure, cell, pin, lookup, scale, liberty):
    where = f"{liberty}: pin {pin} of {cell}"
    found = [record for record in structure["pins"] if record["name"] == pin]
    if not found:
        raise CounterError(f"{where} is not in the library")
    groups = [group for group in found[0]["timing"] if group["timing_type"] == "min_pulse_width"]
    if len(groups) != 1:
        raise CounterError(f"{where} has {len(groups)} min_pulse_width groups, where the low pulse check needs one")
    if groups[0]["related_pin"] != pin:
        raise CounterError(f"{where} has a min_pulse_width group related to {groups[0]['related_pin']}")
    table = groups[0]["tables"].get("fall_constraint")
    if table is None:
        raise CounterError(f"{where} has no fall_constraint in its min_pulse_width group, so no low pulse width")
    template = lookup.get(table["template"], {})
    if table["index_1"] is None or table["index_2"] is not None or template.get("variable_1") != "related_pin_transition":
        raise CounterError(f"{where}: the low pulse width is not a table over the pin's own transition alone")
    return {
        "index_1": [point * scale for point in table["index_1"]],
        "values": [[value * scale for value in row] for row in table["values"]],
    }


def low_pulse_tables(liberty, cells):
    """The low pulse width table, in seconds, of each active-low asynchronous pin of the flops among cells."""
    try:
        library, _ = conventions.read_liberty(liberty, cells)
        _, factors = conventions.units(library)
        lookup = conventions.templates(library)
        found = {}
        for cell in sorted(cells):
            structure = conventions.cell_structure(library, cell, lookup)
            if structure["sequential"] is None:
                continue
            for pin, (active_high, _) in sorted(sequential(dict(structure, name=cell)).controls.items()):
                if active_high:
                    raise CounterError(f"{liberty}: {pin} of {cell} is active high, and ebpulse checks only an active-low pin")
                found[(cell, pin)] = low_pulse_table(structure, cell, pin, lookup, factors["time_unit_seconds"], liberty)
    except ArcError as error:
        raise CounterError(f"{liberty}: {error}") from None
    except conventions.ConventionsError as error:
        raise CounterError(str(error)) from None
    except LibertyProblem as error:
        raise CounterError(f"{liberty}: {error}") from None
    return found


def reset_pulse_checks(pins, pulse_tables, width):
    """The low pulse of each flop's asynchronous pin, at the pin's fall transition, against the stated width in ns."""
    present = {(pin["instance"], pin["pin"]): pin for pin in pins}
    instances = sorted({(pin["instance"], pin["cell"]) for pin in pins})
    rows = []
    for instance, cell in instances:
        for (table_cell, name), table in sorted(pulse_tables.items()):
            if table_cell != cell:
                continue
            pin = present.get((instance, name))
            if pin is None:
                raise CounterError(f"pin {name} of {instance} ({cell}) has no slew from OpenSTA")
            try:
                required = tables.interpolate(
                    table["index_1"], None, table["values"], pin["fall_transition"] * NANOSECOND
                ) / NANOSECOND
            except tables.TableError as error:
                raise CounterError(f"the low pulse width of {instance}/{name} ({cell}): {error}") from None
            rows.append(
                {
                    "pin": f"{instance}/{name}",
                    "cell": cell,
                    "fall_transition": pin["fall_transition"],
                    "required": required,
                    "actual": width,
                    "slack": width - required,
                }
            )
    return rows


# subcommands

def map_counter(liberty, folder):
    return mapping.map_design(DESIGN, liberty, TOP, folder)


def log_path(output, pass_name):
    output = Path(output)
    return output.with_name(f"{output.stem}.{pass_name}.log")


def slews(liberty, netlist_path, log):
    text = run_sta("slews", liberty, netlist_path, log)
    return parse_slews(text, log)


def slews_csv(pins):
    buffer = io.StringIO()
    writer = csv.writer(buffer, lineterminator="\n")
    writer.writerow(SLEW_COLUMNS)
    for pin in pins:
        load = "" if pin["load"] is None else repr(pin["load"])
        writer.writerow([pin["instance"], pin["pin"], repr(pin["rise_transition"]), repr(pin["fall_transition"]), load])
    return buffer.getvalue()


def write_slews(liberty, netlist_path, output):
    output = Path(output)
    output.unlink(missing_ok=True)
    pins = slews(liberty, netlist_path, log_path(output, "slews"))
    write_text(output, slews_csv(pins))
    return pins


def timing(liberty, netlist_path, output, sdf=None):
    output = Path(output)
    stated = read_constraints()
    pins = slews(liberty, netlist_path, log_path(output, "slews"))
    log = log_path(output, "time")
    checks = parse_timing(run_sta("time", liberty, netlist_path, log, sdf), log)
    cells = Counter(cell for _, cell in {(pin["instance"], pin["cell"]) for pin in pins})
    pulse_tables = low_pulse_tables(liberty, sorted(cells))
    record = {
        "liberty": str(liberty),
        "netlist": str(netlist_path),
        "sdf": None if sdf is None else str(sdf),
        "stated": stated,
        "cells": dict(sorted(cells.items())),
        "checks": {name: summary(checks[name], "OpenSTA") for name in CHECKS if name != "reset_pulse_width"},
    }
    resets = reset_pulse_checks(pins, pulse_tables, stated["reset_pulse_width"])
    record["checks"]["reset_pulse_width"] = summary(resets, "ebpulse")
    return record


def write_timing(liberty, netlist_path, output, sdf=None):
    output = Path(output)
    output.unlink(missing_ok=True)
    record = timing(liberty, netlist_path, output, sdf)
    write_text(output, json.dumps(record, indent=2) + "\n")
    return record


# report

def load_timing(path):
    path = Path(path)
    try:
        record = json.loads(path.read_text())
    except FileNotFoundError:
        raise CounterError(f"missing timing record: {path}") from None
    except json.JSONDecodeError as error:
        raise CounterError(f"{path}: not a timing record ({error})") from None
    checks = record.get("checks") if isinstance(record, dict) else None
    if not isinstance(checks, dict) or not isinstance(record.get("stated"), dict):
        raise CounterError(f"{path}: not a timing record of ebpulse.design.counter")
    for name in STATED:
        value = record["stated"].get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise CounterError(f"{path}: the stated {name} is {value!r}")
    if not isinstance(record.get("liberty"), str) or not isinstance(record.get("sdf"), (str, type(None))):
        raise CounterError(f"{path}: the record names no Liberty file, or its SDF is not a path")
    if not isinstance(record.get("cells"), dict):
        raise CounterError(f"{path}: the record lists no cells")
    for name in CHECKS:
        check = checks.get(name)
        if not isinstance(check, dict):
            raise CounterError(f"{path}: the record has no {name} check")
        count = check.get("count")
        slack = check.get("worst_slack")
        if isinstance(count, bool) or not isinstance(count, int) or count < 0:
            raise CounterError(f"{path}: the {name} count is {count!r}")
        if (slack is None) != (count == 0) or (slack is not None and not isinstance(slack, (int, float))):
            raise CounterError(f"{path}: the {name} worst slack is {slack!r} over {count} checks")
    return record


def named_timings(items):
    named = []
    for item in items:
        name, separator, path = item.partition("=")
        if not separator or not name or not path:
            raise CounterError(f"{item!r} is not NAME=TIMING.json")
        if name in [known for known, _ in named]:
            raise CounterError(f"library {name} is named twice")
        named.append((name, load_timing(path)))
    if not named:
        raise CounterError("no timing record to report")
    stated = named[0][1]["stated"]
    for name, record in named[1:]:
        if record["stated"] != stated:
            raise CounterError(f"library {name} was timed under other stated conditions than {named[0][0]}")
    return named


def zero_counts(named):
    """A line for each count of zero, naming the library and the check."""
    lines = []
    for name, record in named:
        for check in COUNTED:
            found = record["checks"][check]
            if found["count"] == 0:
                lines.append(f"{name} ({record['liberty']}): {found['by']} evaluated no {LABELS[check]} check")
    return lines


def slack_text(check):
    return "none" if check["worst_slack"] is None else f"{check['worst_slack']:.4f}"


def cells_text(cells):
    return ", ".join(f"{count} {cell}" for cell, count in sorted(cells.items()))


def listing(names):
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def markdown(named, command):
    stated = named[0][1]["stated"]
    names = [name for name, _ in named]
    heading = "| check | " + " | ".join(names) + " |"
    rule = "|---|" + "---|" * len(names)
    lines = [
        f"# The counter timed on {listing(names)}",
        "",
        "The counter is mapped onto each library by Yosys and timed on it by OpenSTA. The clock period is "
        f"{stated['clock_period']:g} ns, reset_n is released {stated['reset_arrival']:g} ns after the clock edge, "
        f"inputs switch in {stated['input_transition']:g} ns and outputs drive {stated['output_load']:g} pF.",
        "",
        "OpenSTA checks pulse width on clock pins only, so ebpulse checks each flop's asynchronous pin itself. It "
        "reads the fall_constraint of the pin's min_pulse_width group in the Liberty file, at the pin's fall "
        f"transition, and sets it against a reset pulse of {stated['reset_pulse_width']:g} ns.",
        "",
    ]
    if any(record["sdf"] for _, record in named):
        lines += [
            "Where an SDF is given, OpenSTA takes its checks from the SDF, while ebpulse's check still reads the "
            "Liberty file.",
            "",
        ]
    lines += [
        "## Worst slack (ns)",
        "",
        heading,
        rule,
    ]
    for check in CHECKS:
        lines.append(f"| {LABELS[check]} | " + " | ".join(slack_text(record["checks"][check]) for _, record in named) + " |")
    lines += [
        "",
        "A slack of none marks a check type for which the library holds no constraint on the counter's cells.",
        "",
        "## Evaluated checks",
        "",
        heading,
        rule,
    ]
    for check in COUNTED:
        lines.append(f"| {LABELS[check]} | " + " | ".join(str(record["checks"][check]["count"]) for _, record in named) + " |")
    lines += ["", "A count of zero fails the report.", "", "## Libraries", "", "| library | Liberty | SDF | cells |", "|---|---|---|---|"]
    for name, record in named:
        lines.append(f"| {name} | {kit.shown(record['liberty'])} | {record['sdf'] or 'none'} | {cells_text(record['cells'])} |")
    lines += ["", f"This report was written by `{command}`.", ""]
    return "\n".join(lines)


def write_report(items, output, command):
    output = Path(output)
    output.unlink(missing_ok=True)
    named = named_timings(items)
    write_text(output, markdown(named, command))
    return zero_counts(named)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(prog="ebpulse.design.counter")
    commands = parser.add_subparsers(dest="action", required=True)
    mapped = commands.add_parser("map", help="map the counter onto a library")
    mapped.add_argument("--liberty", required=True)
    mapped.add_argument("--output", required=True, help="folder for the mapped netlist")
    slewed = commands.add_parser("slews", help="slew and load of every instance pin, from OpenSTA")
    slewed.add_argument("--liberty", required=True)
    slewed.add_argument("--netlist", required=True)
    slewed.add_argument("--output", required=True)
    timed = commands.add_parser("time", help="worst slack and count of each check, from OpenSTA and ebpulse")
    timed.add_argument("--liberty", required=True)
    timed.add_argument("--netlist", required=True)
    timed.add_argument("--sdf")
    timed.add_argument("--output", required=True)
    reported = commands.add_parser("report", help="the libraries' timing side by side")
    reported.add_argument("--output", required=True)
    reported.add_argument("--command", help="command named in the report")
    reported.add_argument("timings", nargs="+", metavar="NAME=TIMING.json")
    arguments = parser.parse_args(argv)
    try:
        if arguments.action == "map":
            counts = map_counter(arguments.liberty, arguments.output)
            for cell, count in sorted(counts.items()):
                print(f"{count} {cell}")
        elif arguments.action == "slews":
            write_slews(arguments.liberty, arguments.netlist, arguments.output)
        elif arguments.action == "time":
            record = write_timing(arguments.liberty, arguments.netlist, arguments.output, arguments.sdf)
            for check in CHECKS:
                found = record["checks"][check]
                print(f"{check} {slack_text(found)} {found['count']}")
        else:
            command = arguments.command or "python -m ebpulse.design.counter " + shlex.join(argv)
            zeros = write_report(arguments.timings, arguments.output, command)
            for line in zeros:
                print(f"ebpulse.design.counter: {line}", file=sys.stderr)
            if zeros:
                return 1
    except (CounterError, MappingError, OSError) as error:
        print(f"ebpulse.design.counter: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
