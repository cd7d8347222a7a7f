import argparse
import hashlib
import json
import math
import os
import secrets
import sys
from pathlib import Path

from liberty.parser import LibertyParser

from ebpulse import kit
from ebpulse.liberty_values import (
    LibertyProblem,
    attribute,
    group_name,
    number,
    number_list,
    optional_number,
    optional_text,
    text,
    value_rows,
)

TIME_UNITS = {"1ps": 1e-12, "10ps": 1e-11, "100ps": 1e-10, "1ns": 1e-9}
CAPACITANCE_UNITS = {"pf": 1e-12, "ff": 1e-15}
VOLTAGE_UNITS = {"1V": 1.0, "1mV": 1e-3}
TEXT_UNITS = ("current_unit", "leakage_power_unit", "pulling_resistance_unit")
THRESHOLDS = (
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
)
NOMINAL = ("nom_process", "nom_voltage", "nom_temperature")
PIN_ATTRIBUTES = (
    "direction",
    "function",
    "clock",
    "three_state",
    "related_power_pin",
    "related_ground_pin",
    "power_down_function",
    "internal_node",
    "state_function",
    "is_pad",
)
PIN_CAPACITANCES = ("capacitance", "rise_capacitance", "fall_capacitance")
TIMING_TEXT = ("related_pin", "timing_type", "related_output_pin", "timing_sense", "when", "sdf_cond")
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_constraint", "fall_constraint")
SEQUENTIAL_GROUPS = ("ff", "latch", "ff_bank", "latch_bank", "statetable")
# power, leakage and scan test views are not carried into ebpulse's Liberty
IGNORED_CELL_GROUPS = ("leakage_power", "internal_power", "test_cell")
IGNORED_PIN_GROUPS = ("internal_power",)
SCALAR_TEMPLATE = "scalar"


class ConventionsError(Exception):
    """A Liberty file that the conventions stage cannot read or trust."""


# file

def read_liberty(path, cells=None):
    """Parse a Liberty file and return its library group and the SHA-256 of its bytes.

    With cells given, every other cell group is parsed but not built, which saves about a
    quarter of the parse time of the hd file.
    """
    path = Path(path)
    if not path.is_file():
        raise ConventionsError(f"missing Liberty file: {path}")
    try:
        data = path.read_bytes()
    except OSError as error:
        raise ConventionsError(f"{path}: cannot read Liberty file: {error}") from None
    try:
        content = data.decode("utf-8")
    except UnicodeDecodeError as error:
        raise ConventionsError(f"{path}: not a Liberty text file ({error})") from None
    parser = LibertyParser()
    if cells is not None:
        wanted = set(cells)
        parser.set_cell_name_filter(lambda name: text(name, "cell name") in wanted)
    try:
        library = parser.parse_liberty(content)
    except Exception as error:
        # Everything is caught because liberty-parser raises bare assertions as well as its own errors.
        detail = str(error) or type(error).__name__
        raise ConventionsError(f"{path}: garbled or truncated Liberty: {detail}") from None
    if library.group_name != "library":
        raise ConventionsError(f"{path}: top group is {library.group_name!r}, expected library")
    return library, hashlib.sha256(data).hexdigest()


# header

def templates(library):
    found = {}
    for group in library.get_groups("lu_table_template"):
        name = group_name(group, "library")
        where = f"lu_table_template {name}"
        if name in found:
            raise LibertyProblem(f"{where} is defined twice")
        variables = {}
        indices = {}
        for position in (1, 2, 3):
            variable = optional_text(group, f"variable_{position}", where)
            index = attribute(group, f"index_{position}", where, required=False)
            if position == 3 and variable is None and index is None:
                continue
            variables[f"variable_{position}"] = variable
            indices[f"index_{position}"] = None if index is None else number_list(index, f"index_{position} of {where}")
        entry = {**variables, **indices}
        if entry["variable_1"] is None:
            raise LibertyProblem(f"{where} has no variable_1")
        found[name] = entry
    return found


def dimension_of(template):
    return sum(1 for key in ("variable_1", "variable_2", "variable_3") if template.get(key) is not None)


def table(group, lookup, where):
    where = f"{group.group_name} of {where}"
    template_name = group_name(group, where)
    values = attribute(group, "values", where)
    if not isinstance(values, list):
        raise LibertyProblem(f"values of {where} is not a list")
    rows = value_rows(values, f"values of {where}")
    if template_name == SCALAR_TEMPLATE:
        if len(rows) != 1 or len(rows[0]) != 1:
            raise LibertyProblem(f"{where} uses the scalar template but holds more than one value")
        return {"template": template_name, "index_1": None, "index_2": None, "values": rows}
    if template_name not in lookup:
        raise LibertyProblem(f"{where} refers to undefined lu_table_template {template_name}")
    template = lookup[template_name]
    dimension = dimension_of(template)
    if dimension > 2:
        raise LibertyProblem(f"{where} is a {dimension}-dimensional table, which conventions does not read")
    indices = []
    for position in range(1, dimension + 1):
        key = f"index_{position}"
        own = attribute(group, key, where, required=False)
        index = number_list(own, f"{key} of {where}") if own is not None else template[key]
        if index is None:
            raise LibertyProblem(f"{where} has no {key} and neither has template {template_name}")
        indices.append(index)
    for position in range(dimension + 1, 4):
        if attribute(group, f"index_{position}", where, required=False) is not None:
            raise LibertyProblem(f"{where} has index_{position} but template {template_name} has {dimension} variables")
    if dimension == 1:
        shape = (1, len(indices[0]))
    else:
        shape = (len(indices[0]), len(indices[1]))
    if len(rows) != shape[0] or any(len(row) != shape[1] for row in rows):
        raise LibertyProblem(f"values of {where} are not a {shape[0]} by {shape[1]} table like its indices")
    return {
        "template": template_name,
        "index_1": indices[0],
        "index_2": indices[1] if dimension == 2 else None,
        "values": rows,
    }


def unit_text(library, name):
    return text(attribute(library, name, "library header"), name)


def units(library):
    found = {}
    time_unit = unit_text(library, "time_unit")
    if time_unit not in TIME_UNITS:
        raise LibertyProblem(f"time_unit {time_unit!r} is not one of {', '.join(TIME_UNITS)}")
    found["time_unit"] = time_unit
    voltage_unit = unit_text(library, "voltage_unit")
    if voltage_unit not in VOLTAGE_UNITS:
        raise LibertyProblem(f"voltage_unit {voltage_unit!r} is not one of {', '.join(VOLTAGE_UNITS)}")
    found["voltage_unit"] = voltage_unit
    for name in TEXT_UNITS:
        found[name] = unit_text(library, name)
    load = attribute(library, "capacitive_load_unit", "library header")
    if not isinstance(load, list) or len(load) != 2:
        raise LibertyProblem(f"capacitive_load_unit {load!r} is not a (scale, unit) pair")
    scale = number(load[0], "capacitive_load_unit scale")
    suffix = text(load[1], "capacitive_load_unit unit")
    if scale != 1.0 or suffix.lower() not in CAPACITANCE_UNITS:
        raise LibertyProblem(f"capacitive_load_unit ({load[0]}, {suffix}) is not (1, pf) or (1, ff)")
    found["capacitive_load_unit"] = [scale, suffix]
    factors = {
        "time_unit_seconds": TIME_UNITS[time_unit],
        "capacitance_unit_farads": CAPACITANCE_UNITS[suffix.lower()],
        "voltage_unit_volts": VOLTAGE_UNITS[voltage_unit],
    }
    return found, factors


def operating_conditions(library):
    default = text(attribute(library, "default_operating_conditions", "library header"), "default_operating_conditions")
    groups = library.get_groups("operating_conditions")
    if not groups:
        raise LibertyProblem("library header has no operating_conditions")
    named = [group for group in groups if group_name(group, "library") == default]
    if len(named) != 1:
        raise LibertyProblem(
            f"default_operating_conditions names {default} but {len(named)} operating_conditions groups carry that name"
        )
    group = named[0]
    where = f"operating_conditions {default}"
    conditions = {"name": default}
    for name in ("process", "voltage", "temperature"):
        conditions[name] = number(attribute(group, name, where), f"{name} of {where}")
    conditions["tree_type"] = optional_text(group, "tree_type", where)
    return default, conditions


def voltage_map(library):
    entries = library.get_attributes("voltage_map")
    if not entries:
        raise LibertyProblem("library header has no voltage_map")
    found = []
    for entry in entries:
        if not isinstance(entry, list) or len(entry) != 2:
            raise LibertyProblem(f"voltage_map {entry!r} is not a (name, voltage) pair")
        name = text(entry[0], "voltage_map name")
        found.append([name, number(entry[1], f"voltage_map {name}")])
    return found


def driver_waveform(library, lookup):
    groups = library.get_groups("normalized_driver_waveform")
    if not groups:
        raise LibertyProblem("library header has no normalized_driver_waveform")
    if len(groups) > 1:
        raise LibertyProblem(f"library header has {len(groups)} normalized_driver_waveform groups, expected one")
    group = groups[0]
    waveform = table(group, lookup, "library header")
    template = lookup[waveform["template"]]
    if waveform["index_2"] is None:
        raise LibertyProblem("normalized_driver_waveform is not a two-dimensional table")
    return {
        "template": waveform["template"],
        "driver_waveform_name": optional_text(group, "driver_waveform_name", "normalized_driver_waveform"),
        "variable_1": template["variable_1"],
        "variable_2": template["variable_2"],
        "index_1": waveform["index_1"],
        "index_2": waveform["index_2"],
        "values": waveform["values"],
    }


def check_thresholds(thresholds, derate):
    for name, value in thresholds.items():
        if not 0.0 <= value <= 100.0:
            raise LibertyProblem(f"{name} is {value}, outside 0 to 100")
    for edge in ("rise", "fall"):
        lower = thresholds[f"slew_lower_threshold_pct_{edge}"]
        upper = thresholds[f"slew_upper_threshold_pct_{edge}"]
        if lower >= upper:
            raise LibertyProblem(f"slew_lower_threshold_pct_{edge} {lower} is not below slew_upper_threshold_pct_{edge} {upper}")
    if derate <= 0.0:
        raise LibertyProblem(f"slew_derate_from_library is {derate}, not positive")


def header(library):
    where = "library header"
    found_units, factors = units(library)
    lookup = templates(library)
    record = {
        "name": group_name(library, "top"),
        "delay_model": text(attribute(library, "delay_model", where), "delay_model"),
        "units": found_units,
        **factors,
        "thresholds": {name: number(attribute(library, name, where), name) for name in THRESHOLDS},
        "slew_derate_from_library": number(
            attribute(library, "slew_derate_from_library", where), "slew_derate_from_library"
        ),
    }
    check_thresholds(record["thresholds"], record["slew_derate_from_library"])
    default, conditions = operating_conditions(library)
    record["operating_conditions"] = conditions
    record["default_operating_conditions"] = default
    for name in NOMINAL:
        record[name] = number(attribute(library, name, where), name)
    record["voltage_map"] = voltage_map(library)
    record["driver_model"] = text(attribute(library, "driver_model", where), "driver_model")
    record["normalized_driver_waveform"] = driver_waveform(library, lookup)
    record["lu_table_templates"] = lookup
    return record


# cells

def timing_group(group, lookup, where):
    record = {}
    for name in TIMING_TEXT:
        record[name] = optional_text(group, name, where)
    if record["related_pin"] is None:
        raise LibertyProblem(f"{where} has no related_pin")
    record["violation_delay_degrade_pct"] = optional_number(group, "violation_delay_degrade_pct", where)
    tables = {}
    for subgroup in group.groups:
        if subgroup.group_name not in TABLES:
            raise LibertyProblem(f"{where} holds a {subgroup.group_name} group, which conventions does not read")
        if subgroup.group_name in tables:
            raise LibertyProblem(f"{where} has {subgroup.group_name} twice")
        tables[subgroup.group_name] = table(subgroup, lookup, where)
    record["tables"] = tables
    return record


def pin(group, lookup, cell):
    name = group_name(group, f"cell {cell}")
    where = f"pin {name} of {cell}"
    attributes = {}
    for item in group.attributes:
        if item.name in PIN_ATTRIBUTES:
            if item.name in attributes:
                raise LibertyProblem(f"{where} has {item.name} twice")
            attributes[item.name] = text(item.value, f"{item.name} of {where}")
    if "direction" not in attributes:
        raise LibertyProblem(f"{where} has no direction")
    timing = []
    for subgroup in group.groups:
        if subgroup.group_name == "timing":
            timing.append(timing_group(subgroup, lookup, f"timing group {len(timing) + 1} of {where}"))
        elif subgroup.group_name not in IGNORED_PIN_GROUPS:
            raise LibertyProblem(f"{where} holds a {subgroup.group_name} group, which conventions does not read")
    return {
        "name": name,
        "attributes": attributes,
        "shipped_capacitance": {item: optional_number(group, item, where) for item in PIN_CAPACITANCES},
        "timing": timing,
    }


def sequential(cell_group, cell):
    groups = [group for group in cell_group.groups if group.group_name in SEQUENTIAL_GROUPS]
    if not groups:
        return None
    if len(groups) > 1:
        kinds = ", ".join(group.group_name for group in groups)
        raise LibertyProblem(f"cell {cell} has {len(groups)} state groups ({kinds}), expected one")
    group = groups[0]
    where = f"{group.group_name} group of {cell}"
    attributes = {}
    for item in group.attributes:
        if item.name in attributes:
            raise LibertyProblem(f"{where} has {item.name} twice")
        attributes[item.name] = text(item.value, f"{item.name} of {where}")
    return {
        "group": group.group_name,
        "names": [text(argument, f"name of {where}") for argument in group.args],
        "attributes": attributes,
    }


def cell_structure(library, cell, lookup):
    found = [group for group in library.get_groups("cell") if group_name(group, "library") == cell]
    if not found:
        raise LibertyProblem(f"cell {cell} is not in the library")
    if len(found) > 1:
        raise LibertyProblem(f"cell {cell} appears {len(found)} times")
    group = found[0]
    where = f"cell {cell}"
    pg_pins = []
    pins = []
    for subgroup in group.groups:
        kind = subgroup.group_name
        if kind == "pin":
            pins.append(pin(subgroup, lookup, cell))
        elif kind == "pg_pin":
            name = group_name(subgroup, where)
            attributes = {}
            for item in subgroup.attributes:
                attributes[item.name] = text(item.value, f"{item.name} of pg_pin {name} of {cell}")
            pg_pins.append({"name": name, "attributes": attributes})
        elif kind not in SEQUENTIAL_GROUPS and kind not in IGNORED_CELL_GROUPS:
            raise LibertyProblem(f"{where} holds a {kind} group, which conventions does not read")
    if not pins:
        raise LibertyProblem(f"{where} has no pins")
    return {
        "area": optional_number(group, "area", where),
        "cell_footprint": optional_text(group, "cell_footprint", where),
        "sequential": sequential(group, cell),
        "pg_pins": pg_pins,
        "pins": pins,
    }


# corners

def corner_of(name):
    try:
        return kit.parse_corner(name)
    except kit.KitError as error:
        raise ConventionsError(str(error)) from None


def header_matches(conditions, corner):
    return (
        conditions["name"] == corner.name
        and math.isclose(conditions["voltage"], corner.voltage, rel_tol=0.0, abs_tol=1e-9)
        and math.isclose(conditions["temperature"], corner.temperature, rel_tol=0.0, abs_tol=1e-9)
    )


def own_conditions(record, corner):
    """Give an unshipped corner its own operating conditions on top of the base corner's header.

    Supply rails of the base voltage_map move to the corner's voltage and ground rails stay at
    zero. A rail at any other voltage has no rule, so it stops the run.
    """
    base_voltage = record["nom_voltage"]
    rails = []
    for name, voltage in record["voltage_map"]:
        if voltage == 0.0:
            rails.append([name, 0.0])
        elif math.isclose(voltage, base_voltage, rel_tol=0.0, abs_tol=1e-9):
            rails.append([name, corner.voltage])
        else:
            raise LibertyProblem(
                f"voltage_map {name} is {voltage} V, neither ground nor nom_voltage {base_voltage} V,"
                f" so it cannot be moved to {corner.name}"
            )
    record["operating_conditions"] = {
        "name": corner.name,
        "process": 1.0,
        "voltage": corner.voltage,
        "temperature": corner.temperature,
        "tree_type": record["operating_conditions"]["tree_type"],
    }
    record["default_operating_conditions"] = corner.name
    record["nom_process"] = 1.0
    record["nom_voltage"] = corner.voltage
    record["nom_temperature"] = corner.temperature
    record["voltage_map"] = rails


def refuse_shipped(corner, kit_name):
    try:
        shipped = kit.liberty_path(corner.name, kit_name)
    except kit.KitError:
        return
    raise ConventionsError(f"corner {corner.name} is shipped as {shipped}; it takes no base corner")


def conventions(corner_name, cells, liberty=None, base=None, kit_name=kit.KIT):
    """Read the conventions and the structure of the named cells for one corner."""
    corner = corner_of(corner_name)
    base_corner = corner_of(base) if base is not None else corner
    shipped = base_corner.name == corner.name
    if not shipped:
        if base_corner.process != corner.process:
            raise ConventionsError(
                f"base corner {base_corner.name} is of process {base_corner.process}, not {corner.process} like {corner.name}"
            )
        refuse_shipped(corner, kit_name)
    if liberty is None:
        try:
            liberty = kit.liberty_path(base_corner.name, kit_name)
        except kit.KitError as error:
            raise ConventionsError(
                f"missing Liberty file {kit.LIBRARY}__{base_corner.name}.lib of kit {kit_name}: {error}"
            ) from None
    liberty = Path(liberty)
    names = [kit.full_name(cell) for cell in cells]
    if not names:
        raise ConventionsError("no cells named")
    library, digest = read_liberty(liberty, names)
    try:
        record = header(library)
        matches = header_matches(record["operating_conditions"], base_corner)
        if not shipped:
            own_conditions(record, corner)
        structures = {}
        lookup = record["lu_table_templates"]
        for name in names:
            structures[name] = cell_structure(library, name, lookup)
    except LibertyProblem as problem:
        raise ConventionsError(f"{liberty}: {problem}") from None
    return {
        "corner": corner.name,
        "base_corner": base_corner.name,
        "shipped": shipped,
        "extrapolated": corner.extrapolated,
        "process": corner.process,
        "voltage": corner.voltage,
        "temperature": corner.temperature,
        "header_matches_corner": matches,
        "liberty": {"file": liberty.name, "sha256": digest},
        "library": record,
        "cells": structures,
    }


def write_conventions(record, output):
    """Write the record as JSON through a temporary file in the same folder, so a failure leaves no file."""
    output = Path(output)
    try:
        content = json.dumps(record, indent=2, allow_nan=False) + "\n"
    except ValueError as error:
        raise ConventionsError(f"{output}: record cannot be written as JSON: {error}") from None
    # The name is made here because mkstemp would leave the file readable by its owner only.
    temporary = output.with_name(f".{output.name}.{os.getpid()}.{secrets.token_hex(4)}.partial")
    created = False
    try:
        output.parent.mkdir(parents=True, exist_ok=True)
        with open(temporary, "x", encoding="utf-8") as stream:
            created = True
            stream.write(content)
            stream.flush()
            os.fsync(stream.fileno())
        os.replace(temporary, output)
    except BaseException as error:
        if created:
            temporary.unlink(missing_ok=True)
        if isinstance(error, OSError):
            raise ConventionsError(f"{output}: cannot write: {error}") from None
        raise


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m ebpulse.conventions",
        description="Read the units, thresholds, conditions and cell structure of a corner's shipped Liberty.",
    )
    parser.add_argument("corner", help="corner name as in the shipped file name, such as tt_025C_1v80")
    parser.add_argument("cells", nargs="+", help="cells to carry, with or without the library prefix")
    parser.add_argument("--output", required=True, help="JSON file to write")
    parser.add_argument("--liberty", help="Liberty file to read in place of the kit's file of the corner")
    parser.add_argument("--base", help="shipped corner whose Liberty serves an unshipped corner")
    parser.add_argument("--kit", default=kit.KIT, help="kit folder under $PDK_ROOT")
    arguments = parser.parse_args(argv)
    try:
        record = conventions(
            arguments.corner, arguments.cells, liberty=arguments.liberty, base=arguments.base, kit_name=arguments.kit
        )
        write_conventions(record, arguments.output)
    except (ConventionsError, kit.KitError) as error:
        message = " ".join(str(error).split())
        print(f"conventions: {message}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
