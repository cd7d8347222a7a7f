import argparse
import json
import math
import re
import sys
from pathlib import Path

from ebpulse.arcs.function import ArcError
from ebpulse.arcs.structure import DATA_FAMILIES, Shipped, StructureError, compare_constraints, family_of, other_differences
from ebpulse.common import load_json, number, write_atomically
from ebpulse.netlists.lef import LefError, cell_area

LIBRARY_PREFIX = "ebpulse__"
TEMPLATE_PREFIX = "ebpulse_"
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
THRESHOLDS = (
    "input_threshold_pct_fall",
    "input_threshold_pct_rise",
    "output_threshold_pct_fall",
    "output_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
)
DEFINES = (
    ("driver_model", "define(driver_model,library,string);"),
    ("violation_delay_degrade_pct", "define(violation_delay_degrade_pct,timing,string);"),
)
TIME_UNITS = {"1ps": 1e-12, "10ps": 1e-11, "100ps": 1e-10, "1ns": 1e-9}
CAPACITANCE_UNITS = {"ff": 1e-15, "pf": 1e-12}
INPUT_DIRECTIONS = ("input", "inout")

# The results carry a delay table's index_2, the output load, in farads and every other index in seconds.
TEMPLATE_STEMS = {
    ("related_pin_transition", "constrained_pin_transition"): "constraint",
    ("related_pin_transition", None): "constraint",
    DELAY_VARIABLES: "delay",
}

INDENT = "    "


class LibertyError(Exception):
    """A conventions, results or Liberty file that the views stage cannot use."""


def to_library_time(seconds, conventions):
    return seconds / conventions["library"]["time_unit_seconds"]


def to_library_capacitance(farads, conventions):
    return farads / conventions["library"]["capacitance_unit_farads"]


# formatting

def quote(value, where):
    if not isinstance(value, str) or '"' in value or "\n" in value:
        raise LibertyError(f"{where}: {value!r} cannot be written as a Liberty string")
    return f'"{value}"'


def attribute_value(value, where):
    if isinstance(value, bool):
        raise LibertyError(f"{where}: {value!r} is neither a string nor a number")
    if isinstance(value, (int, float)):
        if not math.isfinite(value):
            raise LibertyError(f"{where}: {value!r} is not a finite number")
        return number(value)
    return quote(value, where)


def joined(values):
    return ", ".join(number(value) for value in values)


def table_lines(kind, template, index_1, index_2, rows, indent):
    lines = [f'{indent}{kind} ("{template}") {{', f'{indent}{INDENT}index_1("{joined(index_1)}");']
    if index_2 is not None:
        lines.append(f'{indent}{INDENT}index_2("{joined(index_2)}");')
    lines.extend(values_lines(rows, indent + INDENT))
    lines.append(f"{indent}}}")
    return lines


def values_lines(rows, indent):
    rows = [joined(row) for row in rows]
    if len(rows) == 1:
        return [f'{indent}values("{rows[0]}");']
    lines = [f'{indent}values("{rows[0]}", \\']
    for row in rows[1:-1]:
        lines.append(f'{indent}{INDENT}"{row}", \\')
    lines.append(f'{indent}{INDENT}"{rows[-1]}");')
    return lines


def template_lines(name, variables, sizes):
    lines = [f'{INDENT}lu_table_template ("{name}") {{']
    for position, variable in enumerate(variables, start=1):
        lines.append(f'{INDENT * 2}variable_{position} : "{variable}";')
    for position, size in enumerate(sizes, start=1):
        placeholders = ", ".join(str(point) for point in range(1, size + 1))
        lines.append(f'{INDENT * 2}index_{position}("{placeholders}");')
    lines.append(f"{INDENT}}}")
    return lines


# reading

def need(mapping, key, where):
    if not isinstance(mapping, dict):
        raise LibertyError(f"{where} is not an object")
    if key not in mapping:
        raise LibertyError(f"{where} has no {key!r}")
    return mapping[key]


def finite(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise LibertyError(f"{where}: {value!r} is not a finite number")
    return float(value)


def finite_list(values, where):
    if not isinstance(values, list) or not values:
        raise LibertyError(f"{where}: {values!r} is not a non-empty list")
    return [finite(value, where) for value in values]


def check_units(conventions, source):
    library = need(conventions, "library", source)
    units = need(library, "units", f"{source}: library")
    time_unit = need(units, "time_unit", f"{source}: units")
    if time_unit not in TIME_UNITS:
        raise LibertyError(f"{source}: time_unit {time_unit!r} is not one of {', '.join(TIME_UNITS)}")
    seconds = finite(need(library, "time_unit_seconds", f"{source}: library"), f"{source}: time_unit_seconds")
    if not math.isclose(seconds, TIME_UNITS[time_unit], rel_tol=1e-9):
        raise LibertyError(f"{source}: time_unit_seconds {seconds!r} does not match time_unit {time_unit!r}")
    load_unit = need(units, "capacitive_load_unit", f"{source}: units")
    if not (isinstance(load_unit, list) and len(load_unit) == 2 and load_unit[1] in CAPACITANCE_UNITS):
        raise LibertyError(f"{source}: capacitive_load_unit {load_unit!r} is not [number, \"pf\" or \"ff\"]")
    scale = finite(load_unit[0], f"{source}: capacitive_load_unit")
    farads = finite(need(library, "capacitance_unit_farads", f"{source}: library"), f"{source}: capacitance_unit_farads")
    if not math.isclose(farads, scale * CAPACITANCE_UNITS[load_unit[1]], rel_tol=1e-9):
        raise LibertyError(f"{source}: capacitance_unit_farads {farads!r} does not match capacitive_load_unit {load_unit!r}")


# header

def common_header(conventions, source):
    library = need(conventions, "library", source)
    where = f"{source}: library"
    units = need(library, "units", where)
    corner = need(conventions, "corner", source)

    def text(mapping, key, place=where):
        return quote(need(mapping, key, place), f"{place} {key}")

    def value(mapping, key, place=where):
        return number(finite(need(mapping, key, place), f"{place} {key}"))

    lines = [
        f'library ("{LIBRARY_PREFIX}{corner}") {{',
        f'{INDENT}technology("cmos");',
        f"{INDENT}delay_model : {text(library, 'delay_model')};",
    ]
    for key in ("time_unit", "voltage_unit", "leakage_power_unit", "current_unit", "pulling_resistance_unit"):
        lines.append(f"{INDENT}{key} : {text(units, key, f'{where} units')};")
    scale, unit = need(units, "capacitive_load_unit", f"{where} units")
    lines.append(f"{INDENT}capacitive_load_unit({number(scale)}, {quote(unit, 'capacitive_load_unit')});")
    lines.append(f"{INDENT}default_operating_conditions : {text(library, 'default_operating_conditions')};")

    conditions = need(library, "operating_conditions", where)
    place = f"{where} operating_conditions"
    lines.append(f"{INDENT}operating_conditions ({text(conditions, 'name', place)}) {{")
    for key in ("process", "voltage", "temperature"):
        lines.append(f"{INDENT * 2}{key} : {value(conditions, key, place)};")
    lines.append(f"{INDENT * 2}tree_type : {text(conditions, 'tree_type', place)};")
    lines.append(f"{INDENT}}}")

    waveform = need(library, "normalized_driver_waveform", where)
    place = f"{where} normalized_driver_waveform"
    name = need(waveform, "template", place)
    if not isinstance(name, str) or name.startswith(TEMPLATE_PREFIX):
        raise LibertyError(f"{place}: template {name!r} is not a name that the writer can carry")
    templates = need(library, "lu_table_templates", where)
    template = need(templates, name, f"{where} lu_table_templates")
    place_template = f"{where} lu_table_templates {name}"
    lines.append(f'{INDENT}lu_table_template ("{name}") {{')
    for key in ("variable_1", "variable_2", "variable_3"):
        if template.get(key) is not None:
            lines.append(f"{INDENT * 2}{key} : {text(template, key, place_template)};")
    for key in ("index_1", "index_2", "index_3"):
        if template.get(key) is not None:
            points = finite_list(template[key], f"{place_template} {key}")
            lines.append(f'{INDENT * 2}{key}("{joined(points)}");')
    lines.append(f"{INDENT}}}")

    index_1 = finite_list(need(waveform, "index_1", place), f"{place} index_1")
    index_2 = finite_list(need(waveform, "index_2", place), f"{place} index_2")
    rows = need(waveform, "values", place)
    if not isinstance(rows, list) or len(rows) != len(index_1):
        raise LibertyError(f"{place}: values do not have one row per index_1 point")
    rows = [finite_list(row, f"{place} values") for row in rows]
    if any(len(row) != len(index_2) for row in rows):
        raise LibertyError(f"{place}: a row of values does not have one entry per index_2 point")
    lines.append(f'{INDENT}normalized_driver_waveform ("{name}") {{')
    lines.append(f'{INDENT * 2}index_1("{joined(index_1)}");')
    lines.append(f'{INDENT * 2}index_2("{joined(index_2)}");')
    if need(waveform, "driver_waveform_name", place) is not None:
        lines.append(f"{INDENT * 2}driver_waveform_name : {text(waveform, 'driver_waveform_name', place)};")
    lines.extend(values_lines(rows, INDENT * 2))
    lines.append(f"{INDENT}}}")

    voltage_map = need(library, "voltage_map", where)
    if not isinstance(voltage_map, list) or not voltage_map:
        raise LibertyError(f"{where}: voltage_map is not a non-empty list")
    for entry in voltage_map:
        if not (isinstance(entry, list) and len(entry) == 2):
            raise LibertyError(f"{where}: voltage_map entry {entry!r} is not [name, voltage]")
        supply = quote(entry[0], f"{where} voltage_map")
        lines.append(f"{INDENT}voltage_map({supply}, {number(finite(entry[1], f'{where} voltage_map'))});")
    lines.append(f"{INDENT}driver_model : {text(library, 'driver_model')};")
    thresholds = need(library, "thresholds", where)
    for key in THRESHOLDS:
        lines.append(f"{INDENT}{key} : {value(thresholds, key, f'{where} thresholds')};")
    for key in ("slew_derate_from_library", "nom_process", "nom_voltage", "nom_temperature"):
        lines.append(f"{INDENT}{key} : {value(library, key)};")
    return lines


def assemble_header(common, defines, templates, source):
    try:
        technology = common.index(f'{INDENT}technology("cmos");')
        conditions = next(number for number, line in enumerate(common) if line.startswith(f"{INDENT}operating_conditions ("))
        conditions_end = common.index(f"{INDENT}}}", conditions)
    except (ValueError, StopIteration):
        raise LibertyError(f"{source}: header lacks technology or operating_conditions in the writer's layout") from None
    lines = list(common[: technology + 1])
    lines.extend(f"{INDENT}{text}" for name, text in DEFINES if name in defines)
    lines.extend(common[technology + 1 : conditions_end + 1])
    for name in sorted(templates):
        lines.extend(templates[name])
    lines.extend(common[conditions_end + 1 :])
    return lines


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


# merge

CELL_START = re.compile(r'^    cell \("([^"]+)"\) \{$')
LIBRARY_START = re.compile(r'^library \("ebpulse__[^"]+"\) \{$')


def split_library(text, source):
    lines = text.splitlines()
    if not lines or not LIBRARY_START.match(lines[0]):
        raise LibertyError(f"{source}: does not start with an ebpulse library line")
    while lines and not lines[-1].strip():
        lines.pop()
    if len(lines) < 2 or lines[-1] != "}":
        raise LibertyError(f"{source}: the library is not closed; the file is truncated")
    header = []
    cells = {}
    position = 0
    body = lines[:-1]
    while position < len(body) and not CELL_START.match(body[position]):
        if body[position].strip():
            header.append(body[position])
        position += 1
    while position < len(body):
        line = body[position]
        if not line.strip():
            position += 1
            continue
        match = CELL_START.match(line)
        if not match:
            raise LibertyError(f"{source}:{position + 1}: expected a cell group, found {line.strip()!r}")
        try:
            end = body.index(f"{INDENT}}}", position)
        except ValueError:
            raise LibertyError(f"{source}: cell {match.group(1)} is not closed") from None
        if match.group(1) in cells:
            raise LibertyError(f"{source}: cell {match.group(1)} appears twice")
        cells[match.group(1)] = body[position : end + 1]
        position = end + 1
    return header, cells


def split_header(header, source):
    common = []
    defines = set()
    templates = {}
    known = {f"{INDENT}{text}": name for name, text in DEFINES}
    position = 0
    while position < len(header):
        line = header[position]
        if line.startswith(f"{INDENT}define("):
            if line not in known:
                raise LibertyError(f"{source}: define line {line.strip()!r} is not one the writer makes")
            defines.add(known[line])
        elif line.startswith(f'{INDENT}lu_table_template ("{TEMPLATE_PREFIX}'):
            try:
                end = header.index(f"{INDENT}}}", position)
            except ValueError:
                raise LibertyError(f"{source}: template group {line.strip()!r} is not closed") from None
            name = line.split('"')[1]
            templates[name] = header[position : end + 1]
            position = end
        else:
            common.append(line)
        position += 1
    return common, defines, templates


def merge_libraries(paths):
    # Headers must agree except for the writer's own table templates and defines, which depend on the
    # tables each cell carries; those are joined so that cells of different table shapes can merge.
    reference = None
    defines = set()
    templates = {}
    cells = {}
    owners = {}
    for path in paths:
        path = Path(path)
        try:
            text = path.read_text()
        except FileNotFoundError:
            raise LibertyError(f"missing Liberty file: {path}") from None
        except (OSError, UnicodeDecodeError) as error:
            raise LibertyError(f"cannot read Liberty file {path}: {error}") from None
        header, found = split_library(text, path)
        common, file_defines, file_templates = split_header(header, path)
        if reference is None:
            reference = (path, common)
        elif common != reference[1]:
            line = next((mine for mine, first in zip(common, reference[1]) if mine != first), None)
            detail = f" at {line.strip()!r}" if line is not None else " in length"
            raise LibertyError(f"{path}: header differs from that of {reference[0]}{detail}")
        defines |= file_defines
        for name, lines in file_templates.items():
            if name in templates and templates[name] != lines:
                raise LibertyError(f"{path}: template {name} differs from the one of the same name in another input")
            templates[name] = lines
        for name, lines in found.items():
            if name in cells:
                raise LibertyError(f"{path}: cell {name} is given twice, also in {owners[name]}")
            cells[name] = lines
            owners[name] = path
    if reference is None:
        raise LibertyError("merge needs at least one Liberty file")
    lines = assemble_header(reference[1], defines, templates, reference[0])
    for name in sorted(cells):
        lines.append("")
        lines.extend(cells[name])
    lines.append("}")
    return "\n".join(lines) + "\n"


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


def write_merged(output_path, paths):
    write_atomically([(Path(output_path), merge_libraries(paths))], LibertyError)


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
