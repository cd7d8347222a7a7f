import argparse
import json
import math
import sys
from pathlib import Path

from ebpulse.arcs.function import ArcError
from ebpulse.arcs.structure import DATA_FAMILIES, Shipped, StructureError, compare_constraints, family_of, other_differences
from ebpulse.common import load_json, number, write_atomically
from ebpulse.netlists.lef import LefError, cell_area
from ebpulse.views.library import (
    INDENT,
    TEMPLATE_PREFIX,
    LibertyError,
    assemble_header,
    attribute_value,
    check_units,
    common_header,
    finite,
    finite_list,
    need,
    quote,
    table_lines,
    template_lines,
    write_merged,
)

STATUSES = ("measured", "failed", "unconstrained", "excluded")
# a shipped table, or one that the function calls for and the shipped cell lacks or ships wrongly
ORIGINS = ("shipped", "implied")
CONSTRAINT_CRITERIA = ("pushout", "passfail")
CRITERIA = CONSTRAINT_CRITERIA + ("delay", "transition")
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_constraint", "fall_constraint")
# the criterion of each delay table
DELAY_TABLES = {"cell_rise": "delay", "cell_fall": "delay", "rise_transition": "transition", "fall_transition": "transition"}
DELAY_VARIABLES = ("input_net_transition", "total_output_net_capacitance")
# STA wants an output edge's delay and slew together, so neither is written alone
DELAY_PARTNERS = {"cell_rise": "rise_transition", "rise_transition": "cell_rise",
                  "cell_fall": "fall_transition", "fall_transition": "cell_fall"}
INPUT_DIRECTIONS = ("input", "inout")

# The results carry a delay table's index_2, the output load, in farads and every other index in seconds.
TEMPLATE_STEMS = {
    ("related_pin_transition", "constrained_pin_transition"): "constraint",
    ("related_pin_transition", None): "constraint",
    DELAY_VARIABLES: "delay",
}


def to_library_time(seconds, conventions):
    return seconds / conventions["library"]["time_unit_seconds"]


def to_library_capacitance(farads, conventions):
    return farads / conventions["library"]["capacitance_unit_farads"]


# results

def arc_label(arc):
    label = f"{arc.get('pin')} {arc.get('timing_type')} {arc.get('table')} related to {arc.get('related_pin')}"
    if arc.get("when") is not None:
        label += f" when {arc['when']}"
    return label


def increasing(points, where):
    if any(later <= earlier for earlier, later in zip(points, points[1:])):
        raise LibertyError(f"{where}: index points {points!r} are not strictly increasing")


def check_axes(arc, where):
    """A delay table's second index is the load in farads, a constraint table's a slew in seconds."""
    if arc["table"] in DELAY_TABLES:
        if "index_2_seconds" in arc:
            raise LibertyError(f"{where}: a delay table has index_2_seconds, but its index_2 is the load, index_2_farads")
        variables = (need(arc, "variable_1", where), need(arc, "variable_2", where))
        if variables != DELAY_VARIABLES:
            raise LibertyError(f"{where}: variables {variables!r} are not those of a delay table, {DELAY_VARIABLES!r}")
    elif "index_2_farads" in arc:
        raise LibertyError(f"{where}: a constraint table has index_2_farads, but its index_2 is a slew, index_2_seconds")


def measured_table(arc, conventions, where):
    criterion = need(arc, "criterion", where)
    if criterion not in CRITERIA:
        raise LibertyError(f"{where}: criterion {criterion!r} is not one of {', '.join(CRITERIA)}")
    wanted = DELAY_TABLES.get(arc["table"])
    if wanted is not None and criterion != wanted:
        raise LibertyError(f"{where}: a {arc['table']} table is measured to the criterion {wanted}, not {criterion}")
    if wanted is None and criterion not in CONSTRAINT_CRITERIA:
        raise LibertyError(f"{where}: a {arc['table']} table is measured to {' or '.join(CONSTRAINT_CRITERIA)}, not {criterion}")
    variables = (need(arc, "variable_1", where), need(arc, "variable_2", where))
    if variables not in TEMPLATE_STEMS:
        raise LibertyError(f"{where}: variables {variables!r} have no table template in the writer")
    stem = TEMPLATE_STEMS[variables]
    if stem == "delay":
        index_2_key, index_2_unit = "index_2_farads", to_library_capacitance
    else:
        index_2_key, index_2_unit = "index_2_seconds", to_library_time
    index_1 = finite_list(need(arc, "index_1_seconds", where), f"{where} index_1_seconds")
    increasing(index_1, where)
    rows = need(arc, "values_seconds", where)
    if not isinstance(rows, list) or not rows:
        raise LibertyError(f"{where}: values_seconds {rows!r} is not a non-empty list of rows")
    if variables[1] is None:
        if need(arc, "index_2_seconds", where) is not None:
            raise LibertyError(f"{where}: a one-dimensional table has index_2_seconds")
        index_2 = None
        shape = (1, len(index_1))
        name = f"{TEMPLATE_PREFIX}{stem}_{len(index_1)}"
    else:
        index_2 = finite_list(need(arc, index_2_key, where), f"{where} {index_2_key}")
        increasing(index_2, where)
        shape = (len(index_1), len(index_2))
        name = f"{TEMPLATE_PREFIX}{stem}_{len(index_1)}x{len(index_2)}"
    if len(rows) != shape[0] or any(not isinstance(row, list) or len(row) != shape[1] for row in rows):
        raise LibertyError(f"{where}: values_seconds is not {shape[0]} rows of {shape[1]} entries")
    rows = [[finite(value, f"{where} values_seconds") for value in row] for row in rows]
    sizes = [len(index_1)] if index_2 is None else [len(index_1), len(index_2)]
    return {
        "template": name,
        "template_lines": template_lines(name, [variable for variable in variables if variable], sizes),
        "index_1": [to_library_time(point, conventions) for point in index_1],
        "index_2": None if index_2 is None else [index_2_unit(point, conventions) for point in index_2],
        "rows": [[to_library_time(value, conventions) for value in row] for row in rows],
        "criterion": criterion,
    }


def read_arcs(results, conventions, pins, source):
    arcs = {}
    for arc in need(results, "arcs", source):
        where = f"{source}: arc {arc_label(arc) if isinstance(arc, dict) else arc!r}"
        for key in ("pin", "related_pin", "timing_type", "table"):
            if not isinstance(need(arc, key, where), str):
                raise LibertyError(f"{where}: {key} is not a string")
        if arc["pin"] not in pins or arc["related_pin"] not in pins:
            raise LibertyError(f"{where}: pin or related_pin is not a pin of the cell")
        if arc["table"] not in TABLES:
            raise LibertyError(f"{where}: table {arc['table']!r} is not one of {', '.join(TABLES)}")
        check_axes(arc, where)
        when = need(arc, "when", where)
        status = need(arc, "status", where)
        if status not in STATUSES:
            raise LibertyError(f"{where}: status {status!r} is not one of {', '.join(STATUSES)}")
        key = (arc["pin"], arc["related_pin"], arc["timing_type"], when, arc["table"])
        if key in arcs:
            raise LibertyError(f"{where}: the arc appears twice")
        origin = need(arc, "origin", where)
        if origin not in ORIGINS:
            raise LibertyError(f"{where}: origin {origin!r} is not one of {', '.join(ORIGINS)}")
        if status == "measured":
            # a group that the shipped cell lacks would be written without the timing_sense of its delays
            if origin == "implied" and arc["table"] in DELAY_TABLES:
                raise LibertyError(f"{where}: a delay table that no shipped group holds, and the results give no timing_sense for it")
            arcs[key] = {"status": status, "table": measured_table(arc, conventions, where), "where": where, "origin": origin}
            if origin == "implied":
                arcs[key]["replaces"] = arc.get("replaces")
                arcs[key]["degrade_pct"] = need(arc, "degrade_pct", where)
        else:
            reason = need(arc, "reason", where)
            if not isinstance(reason, str) or not reason.strip():
                raise LibertyError(f"{where}: status {status} comes without a reason")
            arcs[key] = {"status": status, "reason": reason, "where": where}
    return arcs


def check_identity(conventions, results, cell, conventions_source, results_source):
    corner = need(conventions, "corner", conventions_source)
    if need(results, "cell", results_source) != cell:
        raise LibertyError(f"{results_source}: results are for cell {results['cell']!r}, not {cell!r}")
    if need(results, "corner", results_source) != corner:
        raise LibertyError(f"{results_source}: results are for corner {results['corner']!r}, not {corner!r}")
    if cell not in need(conventions, "cells", conventions_source):
        raise LibertyError(f"{conventions_source}: no cell {cell!r} in the conventions")
    conditions = need(results, "conditions", results_source)
    for key in ("voltage", "temperature"):
        measured = finite(need(conditions, key, f"{results_source}: conditions"), f"{results_source}: conditions {key}")
        named = finite(need(conventions, key, conventions_source), f"{conventions_source}: {key}")
        if not math.isclose(measured, named, abs_tol=1e-9):
            raise LibertyError(f"{results_source}: {key} {measured!r} differs from {named!r} of corner {corner}")


# cell

def capacitance_attributes(results, pin, conventions, where):
    capacitances = need(results, "capacitance", where)
    if pin not in capacitances:
        raise LibertyError(f"{where}: input pin {pin} has no measured capacitance")
    place = f"{where}: capacitance of {pin}"
    rise = finite(need(capacitances[pin], "rise_farads", place), place)
    fall = finite(need(capacitances[pin], "fall_farads", place), place)
    if rise <= 0 or fall <= 0:
        raise LibertyError(f"{place}: rise {rise!r} and fall {fall!r} must both be positive")
    return {
        "capacitance": to_library_capacitance((rise + fall) / 2, conventions),
        "fall_capacitance": to_library_capacitance(fall, conventions),
        "rise_capacitance": to_library_capacitance(rise, conventions),
    }


def timing_lines(group, tables, where):
    indent = INDENT * 3
    lines = [f"{indent}timing () {{"]
    for key in ("related_pin", "related_output_pin", "timing_type", "timing_sense", "when", "sdf_cond"):
        if group.get(key) is not None:
            lines.append(f"{indent}{INDENT}{key} : {quote(group[key], f'{where} {key}')};")
    criteria = {table["criterion"] for table in tables.values()}
    constraint = criteria & set(CONSTRAINT_CRITERIA)
    if constraint and constraint != criteria:
        raise LibertyError(f"{where}: the group mixes constraint tables with delay or transition tables")
    pushout = criteria == {"pushout"}
    if len(constraint) > 1:
        raise LibertyError(f"{where}: the group mixes pushout and passfail tables, so violation_delay_degrade_pct cannot be written")
    if pushout:
        percent = group.get("violation_delay_degrade_pct")
        if percent is None:
            raise LibertyError(f"{where}: pushout tables but no violation_delay_degrade_pct")
        lines.append(f"{indent}{INDENT}violation_delay_degrade_pct : {number(finite(percent, where))};")
    for kind in TABLES:
        if kind in tables:
            table = tables[kind]
            lines.extend(table_lines(kind, table["template"], table["index_1"], table["index_2"], table["rows"], indent + INDENT))
    lines.append(f"{indent}}}")
    return lines, pushout


def left_out(arcs, families):
    """The arcs with every measured table of the families marked as left out of the library."""
    unknown = sorted(set(families) - set(DATA_FAMILIES))
    if unknown:
        raise LibertyError(f"cannot leave out {', '.join(unknown)}: a library leaves out only {' and '.join(DATA_FAMILIES)} tables")
    marked = {}
    for key, arc in arcs.items():
        if arc["status"] == "measured" and family_of(key[2]) in families:
            arc = {"status": "left out", "where": arc["where"],
                   "reason": f"measured, but the {family_of(key[2])} tables are left out of this library "
                             "(signoff/pending gives their error against the kit)"}
        marked[key] = arc
    return marked


def cell_lines(conventions, results, area, cell, conventions_source, results_source, families=()):
    shipped = need(need(conventions, "cells", conventions_source), cell, conventions_source)
    where = f"{conventions_source}: cell {cell}"
    pins = need(shipped, "pins", where)
    pin_names = [need(pin, "name", where) for pin in pins]
    arcs = left_out(read_arcs(results, conventions, set(pin_names), results_source), families)
    unmeasured = results.get("without", [])
    if not isinstance(unmeasured, list) or any(item not in DATA_FAMILIES for item in unmeasured):
        raise LibertyError(f"{results_source}: without {unmeasured!r} is not a list of {' and '.join(DATA_FAMILIES)}")
    capacitances = need(results, "capacitance", results_source)
    for name in capacitances:
        if name not in pin_names:
            raise LibertyError(f"{results_source}: capacitance of {name!r}, which is not a pin of {cell}")

    indent = INDENT * 2
    lines = [f'{INDENT}cell ({quote(cell, where)}) {{', f"{indent}area : {number(area)};"]
    if need(shipped, "cell_footprint", where) is not None:
        lines.append(f"{indent}cell_footprint : {quote(shipped['cell_footprint'], where)};")

    sequential = need(shipped, "sequential", where)
    if sequential is not None:
        group = need(sequential, "group", f"{where} sequential")
        if group not in ("ff", "latch", "ff_bank", "latch_bank"):
            raise LibertyError(f"{where}: sequential group {group!r} is not ff, latch, ff_bank or latch_bank")
        names = ",".join(attribute_value(name, f"{where} {group}") for name in need(sequential, "names", f"{where} sequential"))
        lines.append(f"{indent}{group} ({names}) {{")
        attributes = need(sequential, "attributes", f"{where} sequential")
        for key in sorted(attributes):
            lines.append(f"{indent}{INDENT}{key} : {attribute_value(attributes[key], f'{where} {group} {key}')};")
        lines.append(f"{indent}}}")

    for pg_pin in need(shipped, "pg_pins", where):
        name = need(pg_pin, "name", f"{where} pg_pins")
        attributes = need(pg_pin, "attributes", f"{where} pg_pin {name}")
        lines.append(f"{indent}pg_pin ({quote(name, where)}) {{")
        for key in sorted(attributes):
            lines.append(f"{indent}{INDENT}{key} : {attribute_value(attributes[key], f'{where} pg_pin {name} {key}')};")
        lines.append(f"{indent}}}")

    defines = {"driver_model"}
    templates = {}
    omitted = []
    carried = set()
    replaced = {arc["replaces"]: dict(arc, arc=dict(zip(("pin", "related_pin", "timing_type", "when", "table"), key)))
                for key, arc in arcs.items() if arc.get("replaces")}
    wrong = wrong_tables(shipped, cell)
    held = set()
    dropped = set()

    def append_group(group, tables, group_place):
        group_lines, pushout = timing_lines(group, tables, group_place)
        lines.extend(group_lines)
        if pushout:
            defines.add("violation_delay_degrade_pct")
        for table in tables.values():
            templates[table["template"]] = table["template_lines"]
    for pin in pins:
        name = pin["name"]
        place = f"{where} pin {name}"
        attributes = dict(need(pin, "attributes", place))
        direction = need(attributes, "direction", place)
        if direction in INPUT_DIRECTIONS:
            attributes.update(capacitance_attributes(results, name, conventions, results_source))
        lines.append(f"{indent}pin ({quote(name, place)}) {{")
        for key in sorted(attributes):
            lines.append(f"{indent}{INDENT}{key} : {attribute_value(attributes[key], f'{place} {key}')};")

        seen = set()
        for group in need(pin, "timing", place):
            base = (name,) + tuple(need(group, key, place) for key in ("related_pin", "timing_type", "when"))
            group_place = f"{place} {base[2]} related to {base[1]}" + (f" when {base[3]}" if base[3] is not None else "")
            if base in seen:
                raise LibertyError(f"{group_place}: two shipped timing groups share pin, related_pin, timing_type and when")
            seen.add(base)
            shipped_tables = need(group, "tables", group_place)
            tables = {}
            for kind in TABLES:
                arc = arcs.get(base + (kind,))
                if arc is None or arc["status"] != "measured":
                    continue
                if kind not in shipped_tables and arc["origin"] != "implied":
                    raise LibertyError(f"{arc['where']}: the shipped timing group has no {kind} table")
                tables[kind] = arc["table"]
                carried.add(base + (kind,))
            unpaired = {}
            for kind, partner in DELAY_PARTNERS.items():
                if kind in tables and partner in shipped_tables and partner not in tables:
                    unpaired[kind] = partner
            for kind in unpaired:
                del tables[kind]
                carried.discard(base + (kind,))
                dropped.add(base + (kind,))
            for kind in shipped_tables:
                arc = arcs.get(base + (kind,))
                if kind in unpaired:
                    label = Shipped(name, base[1], base[2], kind, base[3]).label()
                    held.add(label)
                    omitted.append({"pin": name, "related_pin": base[1], "timing_type": base[2], "when": base[3], "table": kind,
                                    "status": "unpaired", "reason": f"measured, but written only with {unpaired[kind]}, which is not written"})
                    continue
                if kind in tables:
                    continue
                entry = {"pin": name, "related_pin": base[1], "timing_type": base[2], "when": base[3], "table": kind}
                label = Shipped(name, base[1], base[2], kind, base[3]).label()
                held.add(label)
                if label in replaced:
                    replacement = replaced[label]
                    entry.update(status="replaced", reason=f"wrong arc, written as {arc_label(replacement['arc'])}")
                elif label in wrong:
                    entry.update(status="wrong arc", reason=wrong[label])
                elif arc is None and family_of(base[2]) in unmeasured:
                    entry.update(status="absent", reason=f"not measured in this build, which leaves out the {family_of(base[2])} tables")
                elif arc is None:
                    entry.update(status="absent", reason="not built yet")
                else:
                    entry.update(status=arc["status"], reason=arc["reason"])
                omitted.append(entry)
            if tables:
                append_group(group, tables, group_place)
        # tables that the function calls for and no shipped group holds, each group in the order of the results
        added = {}
        for key, arc in arcs.items():
            if key[0] == name and arc["status"] == "measured" and arc["origin"] == "implied" and key not in carried:
                added.setdefault(key[1:4], {})[key[4]] = arc
        for (related_pin, timing_type, when), group_arcs in added.items():
            percents = {arc["degrade_pct"] for arc in group_arcs.values()}
            if len(percents) > 1:
                raise LibertyError(f"{place} {timing_type} related to {related_pin}: tables with different violation_delay_degrade_pct")
            group = {"related_pin": related_pin, "timing_type": timing_type, "when": when, "violation_delay_degrade_pct": percents.pop()}
            append_group(group, {kind: arc["table"] for kind, arc in group_arcs.items()}, f"{place} {timing_type} related to {related_pin}")
            carried.update((name, related_pin, timing_type, when, kind) for kind in group_arcs)
        lines.append(f"{indent}}}")
    lines.append(f"{INDENT}}}")

    for key, arc in arcs.items():
        if arc["status"] == "measured" and key not in carried and key not in dropped:
            raise LibertyError(f"{arc['where']}: measured, but the shipped cell has no such timing group")
    for label, arc in replaced.items():
        if label not in held:
            raise LibertyError(f"{arc['where']}: replaces {label}, which the shipped cell does not hold")
    return lines, defines, templates, omitted


def wrong_tables(shipped, cell):
    """Each shipped table that the cell's function does not give, with the reason."""
    if shipped.get("sequential") is None:
        return {}
    named = dict(shipped, name=cell)
    try:
        _, differences = compare_constraints(named)
        others = other_differences(named)
    except (StructureError, ArcError) as error:
        raise LibertyError(f"{cell}: {error}") from None
    wrong = {}
    for difference in differences + others:
        item = difference.shipped
        if item is None:
            continue
        for table in item.table.split(","):
            label = Shipped(item.pin, item.related_pin, item.timing_type, table, item.when).label()
            wrong[label] = f"wrong arc: {difference.reason}"
    return wrong


def render_cell(conventions, results, area, cell, conventions_source="conventions", results_source="results", families=()):
    check_units(conventions, conventions_source)
    check_identity(conventions, results, cell, conventions_source, results_source)
    area = finite(area, f"area of {cell}")
    if area <= 0:
        raise LibertyError(f"area of {cell} is {area!r}, not positive")
    body, defines, templates, omitted = cell_lines(conventions, results, area, cell, conventions_source, results_source, families)
    header = assemble_header(common_header(conventions, conventions_source), defines, templates, conventions_source)
    return "\n".join(header + [""] + body + ["}"]) + "\n", omitted


# writing

def omitted_path(output):
    output = Path(output)
    return output.with_name(f"{output.stem}.omitted.json")


def write_cell(conventions_path, results_path, lef_path, output_path, families=()):
    output = Path(output_path)
    if output.suffix != ".lib":
        raise LibertyError(f"output {output} does not end in .lib")
    cell = output.stem
    conventions = load_json(conventions_path, "conventions", LibertyError)
    results = load_json(results_path, "results", LibertyError)
    check_identity(conventions, results, cell, str(conventions_path), str(results_path))
    try:
        area = cell_area(lef_path, cell)
    except LefError as error:
        raise LibertyError(str(error)) from error
    text, omitted = render_cell(conventions, results, area, cell, str(conventions_path), str(results_path), families)
    listing = {"cell": cell, "corner": results["corner"], "netlist": need(results, "netlist", str(results_path)), "omitted": omitted}
    write_atomically([(omitted_path(output), json.dumps(listing, indent=2) + "\n"), (output, text)], LibertyError)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ebpulse.views.liberty")
    commands = parser.add_subparsers(dest="command", required=True)
    cell = commands.add_parser("cell", help="write one cell's library and its list of omitted tables")
    cell.add_argument("--conventions", required=True)
    cell.add_argument("--results", required=True)
    cell.add_argument("--lef", required=True)
    cell.add_argument("--output", required=True)
    cell.add_argument("--leave-out", action="append", default=[], choices=DATA_FAMILIES, metavar="FAMILY",
                      help="leave the measured tables of a constraint family out of the library")
    merge = commands.add_parser("merge", help="merge one-cell libraries of one corner and netlist")
    merge.add_argument("--output", required=True)
    merge.add_argument("libraries", nargs="+")
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "cell":
            write_cell(arguments.conventions, arguments.results, arguments.lef, arguments.output, arguments.leave_out)
        else:
            write_merged(arguments.output, arguments.libraries)
    except LibertyError as error:
        print(f"ebpulse.views.liberty: {' '.join(str(error).split())}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
