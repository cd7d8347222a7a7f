import math
import re
from pathlib import Path

from ebpulse.common import number, write_atomically

LIBRARY_PREFIX = "ebpulse__"
TEMPLATE_PREFIX = "ebpulse_"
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

INDENT = "    "


class LibertyError(Exception):
    """A conventions, results or Liberty file that the views stage cannot use."""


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


def write_merged(output_path, paths):
    write_atomically([(Path(output_path), merge_libraries(paths))], LibertyError)
