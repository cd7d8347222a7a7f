import itertools

from ebpulse.arcs import structure as cell_structure
from ebpulse.arcs.control import RECOVERY, REMOVAL, control_arcs
from ebpulse.arcs.data import HOLD, SETUP, data_arcs
from ebpulse.arcs.delay import DELAY_TYPES, LATCH_DELAY_TYPES, combinational_arcs, delay_arcs
from ebpulse.arcs.function import Latch, evaluate, sequential
from ebpulse.arcs.non_sequential import non_sequential_arcs
from ebpulse.arcs.pulse import pulse_arcs

CONTROL_TYPES = RECOVERY + REMOVAL
DATA_TYPES = SETUP + HOLD
PULSE_TYPE = "min_pulse_width"
PULSE_TABLES = {True: "rise_constraint", False: "fall_constraint"}
DELAY_TABLES = {"cell_rise": ("delay", True), "cell_fall": ("delay", False),
                "rise_transition": ("transition", True), "fall_transition": ("transition", False)}


class CharacteriseError(Exception):
    pass


def seconds(value, conventions):
    return value * conventions["library"]["time_unit_seconds"]


def plan(conventions, cell_name):
    """The constraint tables of one cell: each recovery, removal and non-sequential table that the
    function calls for, and both pulse senses of the clock or enable and of every control pin.

    A shipped table that the function calls for brings its grid and values. A table that the shipped
    cell lacks, or ships on the wrong edge, pin or sense, is measured on a shipped grid and written in
    its place (the missing-arc and wrong-arc rules)."""
    structure = conventions["cells"].get(cell_name)
    if structure is None:
        raise CharacteriseError(f"{cell_name} is not in the conventions of {conventions['corner']}")
    named = dict(structure, name=cell_name)
    if not structure.get("sequential"):
        return delay_specs(conventions, named, None)
    function = sequential(named)
    matched, differences = cell_structure.compare_constraints(named)
    matched = {(item.pin, item.related_pin, item.timing_type, item.table) for item in matched}
    specs = []
    shipped_pulses, wrong_pulses = {}, {}
    for pin in structure["pins"]:
        for group in pin["timing"]:
            timing_type = group["timing_type"]
            if timing_type == PULSE_TYPE:
                # a pulse width related to another pin is a wrong arc, which the pin's own table replaces
                chosen = shipped_pulses if group["related_pin"] == pin["name"] else wrong_pulses
                for table_name, table in group["tables"].items():
                    if table_name in PULSE_TABLES.values():
                        chosen[(pin["name"], table_name)] = (group, table)
                continue
            for table_name, table in sorted(group["tables"].items()):
                if (pin["name"], group["related_pin"], timing_type, table_name) not in matched:
                    continue
                specs.append(
                    constraint_spec(conventions, pin["name"], group["related_pin"], timing_type, table_name, group, table)
                )
                specs[-1]["shipped"] = [[seconds(value, conventions) for value in row] for row in table["values"]]
    for difference in differences:
        wanted = difference.replacement
        if wanted is None:
            continue
        if difference.shipped is not None:
            shipped = difference.shipped
            group = next(
                candidate
                for pin in structure["pins"]
                if pin["name"] == shipped.pin
                for candidate in pin["timing"]
                if (candidate["related_pin"], candidate["timing_type"], candidate["when"])
                == (shipped.related_pin, shipped.timing_type, shipped.when)
            )
            table = group["tables"][shipped.table]
        else:
            group, table = cell_structure.constraint_grid(named, wanted.pin, wanted.family[1])
        spec = constraint_spec(conventions, wanted.pin, wanted.related_pin, wanted.timing_type, wanted.table, group, table)
        spec.update(
            when=None,
            origin="implied",
            replaces=None if difference.shipped is None else difference.shipped.label(),
            rule=difference.rule,
        )
        specs.append(spec)
    specs += delay_specs(conventions, named, function)
    for pin in [function.clock] + sorted(function.controls):
        for high in (True, False):
            table_name = PULSE_TABLES[high]
            group, table = shipped_pulses.get((pin, table_name), (None, None))
            origin, own, replaces = "shipped", None, None
            if table is None:
                # an unshipped sense is measured on the grid of the pin's other sense, of the wrong
                # table it replaces, or of the first pulse table of the cell
                own = shipped_pulses.get((pin, PULSE_TABLES[not high]))
                wrong = wrong_pulses.get((pin, table_name))
                other = own or wrong or next(iter(shipped_pulses.values()), None)
                if other is None:
                    raise CharacteriseError(f"{cell_name} {pin}: no shipped min_pulse_width table to take a grid from")
                group, table = other[0], dict(other[1], values=None)
                origin = "implied"
                if wrong is not None:
                    replaces = cell_structure.Shipped(pin, wrong[0]["related_pin"], PULSE_TYPE, table_name, wrong[0]["when"]).label()
            specs.append(
                {
                    "kind": "pulse",
                    "pin": pin,
                    "related_pin": pin,
                    "timing_type": PULSE_TYPE,
                    "when": group["when"] if origin == "shipped" or own is not None else None,
                    "table": table_name,
                    "high": high,
                    "degrade_pct": group["violation_delay_degrade_pct"],
                    "index_1": [seconds(value, conventions) for value in table["index_1"]],
                    "index_2": None,
                    "shipped": None
                    if table["values"] is None
                    else [[seconds(value, conventions) for value in table["values"][0]]],
                    "origin": origin,
                    "replaces": replaces,
                    "rule": None if origin == "shipped" else "missing arc" if replaces is None else "wrong arc",
                }
            )
    return specs


def delay_specs(conventions, structure, function):
    """The delay and slew tables of each shipped edge, clear and preset group of a flop's or a latch's
    outputs, with a latch's combinational arc from its data, or of each combinational group of a cell
    without a sequential group (function None).

    A table that the function does not give is a wrong arc, which QA reports and no table replaces yet."""
    if function is None:
        kinds = ("combinational",)
    elif isinstance(function, Latch):
        kinds = LATCH_DELAY_TYPES
    else:
        kinds = DELAY_TYPES
    capacitance = conventions["library"]["capacitance_unit_farads"]
    specs = []
    for pin in structure["pins"]:
        for group in pin["timing"]:
            if group["timing_type"] not in kinds:
                continue
            if function is None:
                fitting = sorted(group["tables"])
            else:
                fitting = cell_structure.fitting_tables(structure, pin["name"], group)
            for table_name, table in sorted(group["tables"].items()):
                if table_name not in DELAY_TABLES or table_name not in fitting:
                    continue
                if table["index_2"] is None:
                    raise CharacteriseError(f"{pin['name']} {group['timing_type']} {table_name}: one-dimensional table")
                specs.append({
                    "kind": "delay",
                    "pin": pin["name"],
                    "related_pin": group["related_pin"],
                    "timing_type": group["timing_type"],
                    "when": group["when"],
                    "timing_sense": group["timing_sense"],
                    "table": table_name,
                    "degrade_pct": None,
                    "index_1": [seconds(value, conventions) for value in table["index_1"]],
                    "index_2": [value * capacitance for value in table["index_2"]],
                    "shipped": [[seconds(value, conventions) for value in row] for row in table["values"]],
                    "origin": "shipped",
                    "replaces": None,
                    "rule": None,
                })
    return specs


def constraint_spec(conventions, pin, related_pin, timing_type, table_name, group, table):
    if table["index_2"] is None:
        raise CharacteriseError(f"{pin} {timing_type}: one-dimensional table")
    return {
        "kind": "control" if timing_type in CONTROL_TYPES else "data" if timing_type in DATA_TYPES else "non_seq",
        "pin": pin,
        "related_pin": related_pin,
        "timing_type": timing_type,
        "when": group["when"],
        "table": table_name,
        "degrade_pct": group["violation_delay_degrade_pct"],
        "index_1": [seconds(value, conventions) for value in table["index_1"]],
        "index_2": [seconds(value, conventions) for value in table["index_2"]],
        "shipped": None,
        "origin": "shipped",
        "replaces": None,
        "rule": None,
    }


def family(spec):
    return cell_structure.family_of(spec["timing_type"]) if spec["kind"] == "data" else None


# sessions by arc group

CAPACITANCE_GROUP = "capacitance"


def group_of(spec):
    """The session group of a table: its constrained or output pin and its timing_type."""
    return f"{spec['pin']}.{spec['timing_type']}"


def groups(conventions, cell_name, planned=None):
    """The session groups of a cell, the pin capacitance first, each group's tables in plan order."""
    found = [CAPACITANCE_GROUP]
    for spec in plan(conventions, cell_name) if planned is None else planned:
        if group_of(spec) not in found:
            found.append(group_of(spec))
    return found


def arcs_for(structure, spec):
    degrade = spec["degrade_pct"]
    if spec["kind"] == "delay":
        _, rising = DELAY_TABLES[spec["table"]]
        if spec["timing_type"] == "combinational" and not structure.get("sequential"):
            return combinational_arcs(structure, spec["related_pin"], spec["pin"], spec["timing_sense"], rising, spec["when"])
        return delay_arcs(structure, spec["related_pin"], spec["pin"], spec["timing_type"], rising, spec["when"])
    if spec["kind"] == "control":
        arc_set = control_arcs(structure, spec["timing_type"], spec["pin"], degrade or 0.0)
    elif spec["kind"] == "data":
        arc_set = data_arcs(structure, spec["timing_type"], spec["pin"], spec["table"], degrade or 0.0)
    elif spec["kind"] == "non_seq":
        arc_set = non_sequential_arcs(
            structure, spec["timing_type"], spec["pin"], spec["related_pin"], spec["table"], degrade or 0.0
        )
    else:
        arc_set = pulse_arcs(structure, spec["pin"], spec["high"], degrade or 0.0)
    if arc_set[0].has_pushout and degrade is None:
        raise CharacteriseError(
            f"{structure['name']} {spec['pin']} {spec['timing_type']} {spec['table']}: no violation_delay_degrade_pct"
        )
    return arc_set


# capacitance levels

def capacitance_states(function, inputs):
    """Levels that hold the output still while one input toggles: controls asserted, clock idle."""
    states = {}
    for pin in inputs:
        levels = {}
        for other in inputs:
            if other == function.clock:
                levels[other] = function.idle_clock
            elif other in function.controls:
                active_high, _ = function.controls[other]
                levels[other] = active_high
            else:
                levels[other] = False
        if pin in function.controls:
            # the control toggles while the others hold the state it sets
            _, asserted_state = function.controls[pin]
            for other in inputs:
                if other not in function.controls and other != function.clock:
                    levels[other] = asserted_state
            for other in function.controls:
                if other != pin:
                    active_high, _ = function.controls[other]
                    levels[other] = not active_high
        states[pin] = levels
    return states


def sensitising_states(structure, inputs):
    """Levels of the other inputs under which an input moves the output of a combinational cell, the
    lowest such levels first, so that each pin is measured with the output switching."""
    functions = [pin["attributes"]["function"] for pin in structure["pins"] if pin["attributes"].get("function")]
    if len(functions) != 1:
        raise CharacteriseError(f"{structure['name']}: {len(functions)} outputs with a function, not one")
    states = {}
    for pin in inputs:
        others = [other for other in inputs if other != pin]
        for levels in itertools.product((False, True), repeat=len(others)):
            values = dict(zip(others, levels))
            if evaluate(functions[0], dict(values, **{pin: False})) != evaluate(functions[0], dict(values, **{pin: True})):
                states[pin] = dict(values, **{pin: False})
                break
        else:
            raise CharacteriseError(f"{structure['name']}: no state lets {pin} move the output")
    return states
