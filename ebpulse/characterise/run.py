import argparse
import hashlib
import itertools
import json
import os
import sys
import time
from pathlib import Path

from ebpulse import kit
from ebpulse.arcs import kinds as arcs
from ebpulse.arcs import structure as cell_structure
from ebpulse.characterise import tables
from ebpulse.netlists.subcircuit import ports
from ebpulse.simulation import search
from ebpulse.simulation.decks import DeckError, Waveforms, cell_from_structure, render_session, trial_template
from ebpulse.simulation.ngspice import (
    Session,
    SessionError,
    cache_key,
    cache_read,
    cache_write,
    ngspice_version,
    source_lines,
)

CONTROL_TYPES = arcs.RECOVERY + arcs.REMOVAL
NON_SEQUENTIAL_TYPES = tuple(arcs.NON_SEQUENTIAL)
DATA_TYPES = arcs.SETUP + arcs.HOLD
PULSE_TYPE = "min_pulse_width"
PULSE_TABLES = {True: "rise_constraint", False: "fall_constraint"}
LOAD_FARADS = 0.5e-15
KINDS = ("capacitance", "constraint", "pulse", "delay")
DELAY_TABLES = {"cell_rise": ("delay", True), "cell_fall": ("delay", False),
                "rise_transition": ("transition", True), "fall_transition": ("transition", False)}
# a time step of 5 ps reads a 30 ps transition within 0.3 ps of a 1 ps step, where 10 ps is 1.2 ps off
DELAY_STEP = 5e-12
# the package parts whose code can change a measured value; the Makefile's METHOD names the same files
METHOD_FOLDERS = ("simulation", "arcs", "characterise")
METHOD_MODULES = ("kit.py", "common.py", "netlists/subcircuit.py")
REFINEMENT_ROUNDS = 5
BEND_CLOSURE = 1e-12
BEND_LIMIT = 20
BEND_SIDE = 0.1


class CharacteriseError(Exception):
    pass


def method_files():
    package = Path(__file__).resolve().parent.parent
    files = [path for folder in METHOD_FOLDERS for path in (package / folder).glob("*.py")]
    files += [package / name for name in METHOD_MODULES]
    return sorted(path.relative_to(package).as_posix() for path in files)


def method_digest():
    """The digest of the method's code, each file named by its place in the package, so that a moved file counts."""
    hasher = hashlib.sha256()
    package = Path(__file__).resolve().parent.parent
    for name in method_files():
        hasher.update(name.encode() + b"\0" + (package / name).read_bytes() + b"\0")
    return hasher.hexdigest()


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
    function = arcs.sequential(named)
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
    elif isinstance(function, arcs.Latch):
        kinds = arcs.LATCH_DELAY_TYPES
    else:
        kinds = arcs.DELAY_TYPES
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
            return arcs.combinational_arcs(structure, spec["related_pin"], spec["pin"], spec["timing_sense"], rising, spec["when"])
        return arcs.delay_arcs(structure, spec["related_pin"], spec["pin"], spec["timing_type"], rising, spec["when"])
    if spec["kind"] == "control":
        arc_set = arcs.control_arcs(structure, spec["timing_type"], spec["pin"], degrade or 0.0)
    elif spec["kind"] == "data":
        arc_set = arcs.data_arcs(structure, spec["timing_type"], spec["pin"], spec["table"], degrade or 0.0)
    elif spec["kind"] == "non_seq":
        arc_set = arcs.non_sequential_arcs(
            structure, spec["timing_type"], spec["pin"], spec["related_pin"], spec["table"], degrade or 0.0
        )
    else:
        arc_set = arcs.pulse_arcs(structure, spec["pin"], spec["high"], degrade or 0.0)
    if arc_set[0].has_pushout and degrade is None:
        raise CharacteriseError(
            f"{structure['name']} {spec['pin']} {spec['timing_type']} {spec['table']}: no violation_delay_degrade_pct"
        )
    return arc_set


def each_output(delay):
    """The delay of every judged output: a trial of a one-output cell gives one number."""
    return delay if isinstance(delay, tuple) else (delay,)


def within(delay, bounds):
    delays = each_output(delay)
    return None not in delays and all(value <= bound for value, bound in zip(delays, bounds))


class Characterisation:
    """The measurements of one ngspice session."""

    def __init__(self, session, structure, waveforms, vdd, margins=True):
        self.session = session
        self.margins = margins
        self.structure = structure
        self.waveforms = waveforms
        self.vdd = vdd
        self.modules = {kind: trial_template(kind)[0] for kind in KINDS}
        # the delay and the slew table of one output edge share their trials
        self.delays = {}

    def placed(self, rising, slew, start):
        ramp = self.waveforms.ramp(arcs.Edge(0.0, rising, slew))
        return arcs.Edge(start + ramp * self.waveforms.crossing_fraction(rising), rising, slew)

    # pin capacitance

    def capacitance(self, pin, initial_levels):
        module = self.modules["capacitance"]
        slew = arcs.CAPACITANCE_SLEW
        high = initial_levels[pin]
        first = self.placed(not high, slew, 0.3e-9)
        second = self.placed(high, slew, self.waveforms.end(first) + arcs.CAPACITANCE_SETTLE)
        edges = [first, second]
        rising = first if first.rising else second
        falling = second if first.rising else first
        stop = max(self.waveforms.end(edge) for edge in edges) + arcs.CAPACITANCE_SETTLE
        trial = {
            "sources": source_lines({pin: edges}, initial_levels, self.waveforms, stop),
            "step": f"{arcs.STEP:.3e}",
            "stop": f"{stop:.6e}",
            "pin": pin.lower(),
            "rise_from": f"{self.waveforms.start(rising):.6e}",
            "rise_to": f"{self.waveforms.end(rising) + arcs.CAPACITANCE_SETTLE:.6e}",
            "fall_from": f"{self.waveforms.start(falling):.6e}",
            "fall_to": f"{self.waveforms.end(falling) + arcs.CAPACITANCE_SETTLE:.6e}",
        }
        measures = self.session.trial(module, module.trial(trial))
        # current into a source's positive node is the charge it takes back from the pin
        rise_charge = -measures["rise_charge"]
        fall_charge = measures["fall_charge"]
        if rise_charge <= 0 or fall_charge <= 0:
            raise CharacteriseError(
                f"{self.structure['name']} {pin}: charge of the wrong sign ({rise_charge:.3e}, {fall_charge:.3e} C)"
            )
        result = {"rise_farads": rise_charge / self.vdd, "fall_farads": fall_charge / self.vdd, "slew_seconds": slew}
        self.session.point(
            f"kind=capacitance pin={pin} rise_farads={result['rise_farads']:.6e} fall_farads={result['fall_farads']:.6e}"
        )
        return result

    # delay and slew

    def delay_trial(self, arc, slew, load):
        key = (type(arc).__name__, arc.pin, arc.output, arc.output_rising, getattr(arc, "input_rising", None),
               tuple(sorted(arc.state.items())), slew, load)
        if key in self.delays:
            return self.delays[key]
        setup = arc.plan(slew, load, self.waveforms)
        module = self.modules["delay"]
        thresholds = self.waveforms.thresholds
        sense = "rise" if arc.output_rising else "fall"
        trial = {
            "sources": source_lines(setup["edges"], setup["levels"], self.waveforms, setup["stop"]),
            "load_name": f"cload_{arc.output.lower()}",
            "load": f"{load:.6e}",
            "restore": f"{LOAD_FARADS:.6e}",
            "step": f"{DELAY_STEP:.3e}",
            "stop": f"{setup['stop']:.6e}",
            "node": arc.output.lower(),
            "sample": f"{setup['sample']:.6e}",
            "from": f"{setup['hold_from']:.6e}",
            "sense": sense,
            "middle": f"{self.vdd * thresholds[f'output_threshold_pct_{sense}'] / 100.0:.6g}",
            "lower": f"{self.vdd * thresholds[f'slew_lower_threshold_pct_{sense}'] / 100.0:.6g}",
            "upper": f"{self.vdd * thresholds[f'slew_upper_threshold_pct_{sense}'] / 100.0:.6g}",
        }
        measures = self.session.trial(module, module.trial(trial))
        result = {"status": "no_edge", "delay": None, "transition": None}
        if arc.passes(measures, self.vdd) and None not in (measures["delay"], measures["lower"], measures["upper"]):
            result = {
                "status": search.FOUND,
                "delay": measures["delay"] - setup["cause_middle"],
                "transition": abs(measures["upper"] - measures["lower"]) / self.waveforms.derate,
            }
        self.delays[key] = result
        return result

    def delay_point(self, spec, arc_set, x, y):
        """The slowest state of one point: the largest delay, or the largest transition."""
        measure, _ = DELAY_TABLES[spec["table"]]
        states = []
        for arc in arc_set:
            result = self.delay_trial(arc, x, y)
            states.append(dict(result, state=arcs.state_label(arc.state), value=result[measure], criterion=measure))
            self.session.point(
                f"kind=delay table={spec['pin']}/{spec['related_pin']}/{spec['timing_type']}/{spec['table']} x={x:.6e}"
                f" y={y:.6e} state={states[-1]['state'].replace(' ', ',')} status={result['status']} value={result[measure]!r}"
            )
        failed = [state for state in states if state["status"] != search.FOUND]
        return {
            "x": x,
            "y": y,
            "status": failed[0]["status"] if failed else search.FOUND,
            "value": None if failed else max(state["value"] for state in states),
            "passfail_value": None,
            "criterion": measure,
            "ramp_limited": False,
            "states": states,
        }

    # one transient

    def trial(self, arc, swept, related_slew, constrained_slew):
        if arc.kind == "pulse":
            setup = arc.plan(swept, related_slew, self.waveforms)
            kind = "pulse"
        else:
            setup = arc.trial(swept, related_slew, constrained_slew, self.waveforms)
            kind = "constraint"
        module = self.modules[kind]
        outputs = [
            {"node": line["pin"].lower(), "suffix": arcs.measure_suffix(position), "sense": "rise" if line["rising"] else "fall"}
            for position, line in enumerate(setup["outputs"])
        ]
        if setup.get("guarded"):
            for output, line in zip(outputs, setup["outputs"]):
                level, sense = arcs.band_edge(line["level"], self.vdd)
                output["leave"] = {"level": f"{level:.6g}", "sense": sense}
        trial = {
            "sources": source_lines(setup["edges"], setup["levels"], self.waveforms, setup["stop"]),
            "step": f"{arcs.STEP:.3e}",
            "stop": f"{setup['stop']:.6e}",
            "sample": f"{setup['sample']:.6e}",
            "hold_from": f"{setup['hold_from']:.6e}",
            "output_middle": f"{self.vdd / 2:.6g}",
            "outputs": outputs,
        }
        measures = self.session.trial(module, module.trial(trial))
        cause = setup["cause_middle"]
        delays = tuple(
            None if measures["delay" + output["suffix"]] is None else measures["delay" + output["suffix"]] - cause
            for output in outputs
        )
        return arc.passes(measures, self.vdd), delays[0] if len(delays) == 1 else delays

    # one state of one point

    def state(self, arc, related_slew, constrained_slew, prediction, last_step, pushout_offset, guide=None):
        # a guide from the interpolated tables gives each criterion its own start and window
        if guide is not None:
            prediction, last_step = guide["passfail"]
        floor = None
        floor_passes = None
        floor_delay = None
        reference = None
        record = {"passfail": None, "pushout": None, "reference_delay": None, "ramp_limited": False}
        if arc.kind == "pulse":
            floor = self.waveforms.ramp(arcs.Edge(0.0, arc.high, related_slew))
            floor_passes, floor_delay = self.trial(arc, floor, related_slew, None)
        if arc.has_pushout:
            # the reference sits at a fixed place for each pair of slews, so that every point of a table
            # is pushed out against the same delay
            if floor is not None:
                far = floor + arcs.FAR_AHEAD
            else:
                far = arcs.FAR_AHEAD + sum(
                    self.waveforms.ramp(arcs.Edge(0.0, True, slew)) for slew in (related_slew, constrained_slew)
                )
            passed, reference = self.trial(arc, far, related_slew, constrained_slew)
            references = each_output(reference)
            if not passed or any(delay is None or delay <= 0 for delay in references):
                return dict(record, status="no_reference", value=None, criterion="pushout")
            record["reference_delay"] = references[0]
            if len(references) > 1:
                record["reference_delays"] = list(references)
            bounds = [delay * (1 + arc.degrade_pct / 100.0) for delay in references]
        if floor is not None and floor_passes and (not arc.has_pushout or within(floor_delay, bounds)):
            record.update(status=search.FOUND, value=floor, ramp_limited=True)
            record["criterion"] = "pushout" if arc.has_pushout else "passfail"
            record["passfail"] = {"status": search.FOUND, "value": floor, "bracket": None, "simulations": 1}
            return record
        if floor is not None and floor_passes:
            # the pulse works at its full ramp, and only its push-out asks for more
            passfail = search.Outcome(search.FOUND, value=floor, simulations=1)
        else:
            passfail = search.search(
                lambda swept: self.trial(arc, swept, related_slew, constrained_slew)[0],
                prediction,
                last_step,
                floor=floor,
                floor_passes=floor_passes,
            )
        record["passfail"] = passfail.record()
        if passfail.status != search.FOUND:
            return dict(record, status=passfail.status, value=None, criterion="passfail")
        if not arc.has_pushout:
            return dict(record, status=search.FOUND, value=passfail.value, criterion="passfail")
        delays = {}
        if floor is not None:
            delays[floor] = floor_delay

        # the margin to the push-out bound, which the search closes on by false position
        def margin(swept):
            passed, delay = self.trial(arc, swept, related_slew, constrained_slew)
            delays[swept] = delay
            if not passed or None in each_output(delay):
                return None
            return min(bound - value for bound, value in zip(bounds, each_output(delay)))

        if guide is not None:
            start, step = max(guide["value"][0], passfail.value), guide["value"][1]
        else:
            start, step = passfail.value + pushout_offset, None
        # a study may reduce each margin to its verdict, to count what false position saves
        def verdict(swept):
            value = margin(swept)
            return value is not None and value >= 0.0

        pushout = search.search(
            margin if self.margins else verdict,
            start,
            step,
            floor=floor,
            floor_passes=None if floor is None else False,
            margins=self.margins,
        )
        record["pushout"] = pushout.record()
        if pushout.status != search.FOUND:
            return dict(record, status=pushout.status, value=None, criterion="pushout")
        delay = each_output(delays[pushout.value])
        record["pushout"]["delay"] = delay[0]
        record["pushout"]["pushout_pct"] = (
            None if None in delay else max(100.0 * (value / base - 1.0) for value, base in zip(delay, references))
        )
        return dict(record, status=search.FOUND, value=pushout.value, criterion="pushout")

    def point(self, spec, arc_set, x, y, prediction, last_step, offset, guide=None):
        """The worst state of one point, or the first that failed."""
        if spec["kind"] == "delay":
            return self.delay_point(spec, arc_set, x, y)
        states = []
        for arc in arc_set:
            result = self.state(arc, x, None if spec["kind"] == "pulse" else y, prediction, last_step, offset, guide)
            result["state"] = arcs.state_label(arc.state)
            states.append(result)
            simulations = result["passfail"]["simulations"] if result["passfail"] else 0
            self.session.point(
                f"kind={arc.kind} table={spec['pin']}/{spec['timing_type']}/{spec['table']} x={x:.6e}"
                + ("" if y is None else f" y={y:.6e}")
                + f" state={result['state'].replace(' ', ',')} status={result['status']} value={result['value']!r}"
                + f" simulations={simulations}"
                + (f"+{result['pushout']['simulations']}" if result["pushout"] else "")
            )
        failed = [state for state in states if state["status"] != search.FOUND]
        if failed:
            chosen = failed[0]
        else:
            chosen = max(states, key=lambda state: state["value"])
        return {
            "x": x,
            "y": y,
            "status": chosen["status"],
            "value": None if failed else chosen["value"],
            "passfail_value": None if failed else max(state["passfail"]["value"] for state in states),
            "criterion": chosen["criterion"],
            "ramp_limited": all(state["ramp_limited"] for state in states) if not failed else False,
            "states": states,
        }

    def ramp_limited_at(self, arc_set, slew):
        """Whether every state works at the full-ramp width of the slew."""
        for arc in arc_set:
            floor = self.waveforms.ramp(arcs.Edge(0.0, arc.high, slew))
            passed, delay = self.trial(arc, floor, slew, None)
            if not passed:
                return False
            if arc.has_pushout:
                ok, reference = self.trial(arc, floor + arcs.FAR_AHEAD, slew, None)
                references = each_output(reference)
                if not ok or None in references:
                    return False
                if not within(delay, [value * (1 + arc.degrade_pct / 100.0) for value in references]):
                    return False
        return True


def row_predictions(spec, row, shift):
    shipped = spec["shipped"]
    if shipped is None:
        return None
    return [value + shift for value in shipped[row]]


def measure_grid(characterisation, spec, arc_set, known):
    """Round 0: every point of the shipped grid, a table row at a time."""
    index_1, index_2 = spec["index_1"], spec["index_2"]
    if spec["kind"] == "delay":
        for x in index_1:
            for y in index_2:
                known[(x, y)] = characterisation.delay_point(spec, arc_set, x, y)
        return known
    shift = 0.0
    offset = 20 * search.PS
    for row, x in enumerate(index_1 if index_2 is not None else [None]):
        positions = index_2 if index_2 is not None else index_1
        measured = [None] * len(positions)
        expected = row_predictions(spec, row, shift)
        if expected is None:
            expected = [characterisation.waveforms.ramp(arcs.Edge(0.0, spec.get("high", True), p)) for p in positions]
        for column, position in enumerate(positions):
            prediction, last_step = search.predict(measured, expected, positions, column)
            point_x, point_y = (x, position) if index_2 is not None else (position, None)
            result = characterisation.point(spec, arc_set, point_x, point_y, prediction, last_step, offset)
            known[(point_x, point_y)] = result
            if result["value"] is None:
                continue
            measured[column] = result["value"]
            if column == 0 and spec["shipped"] is not None:
                shift = result["value"] - spec["shipped"][row][0]
            pushout = [state for state in result["states"] if state["pushout"]]
            if pushout and not result["ramp_limited"]:
                offset = max(result["value"] - pushout[0]["passfail"]["value"], 5 * search.PS)
    return known


def find_bend(characterisation, spec, arc_set, known):
    """The slew where the cell's own width meets the full-ramp width, with a point on each side."""
    index = spec["index_1"]
    for low, high in zip(index, index[1:]):
        low_point, high_point = known[(low, None)], known[(high, None)]
        if low_point["value"] is None or high_point["value"] is None:
            return None
        if not low_point["ramp_limited"] and high_point["ramp_limited"]:
            break
    else:
        return None
    evaluations = 0
    while high - low > BEND_CLOSURE:
        if evaluations >= BEND_LIMIT:
            return {"status": search.AT_LIMIT, "bracket": [low, high]}
        middle = (low + high) / 2
        limited = characterisation.ramp_limited_at(arc_set, middle)
        evaluations += 1
        if limited:
            high = middle
        else:
            low = middle
    bend = high
    added = []
    for slew in (bend * (1 - BEND_SIDE), bend, bend * (1 + BEND_SIDE)):
        if all(abs(slew - point) > BEND_CLOSURE for point in index) and index[0] < slew < index[-1]:
            added.append(slew)
    for slew in added:
        prediction = tables.interpolate(index, None, [[known[(point, None)]["value"] for point in index]], slew)
        known[(slew, None)] = characterisation.point(spec, arc_set, slew, None, max(prediction, 0.0), None, 20 * search.PS)
    return {"status": search.FOUND, "slew": bend, "bracket": [low, high], "evaluations": evaluations, "added": added}


def grid_of(spec, known, index_1, index_2):
    if index_2 is None:
        return [[known[(x, None)]["value"] if (x, None) in known else None for x in index_1]]
    return [[known[(x, y)]["value"] if (x, y) in known else None for y in index_2] for x in index_1]


def failures(known, points):
    return [point for point in points if point in known and known[point]["status"] != search.FOUND]


class Run:
    """The sessions of one cell, corner and netlist: the grid, refinement rounds and unseen points."""

    def __init__(self, conventions, cell_name, netlist_kind, subckt, runs, cache, digest, version, margins=True, group=None):
        self.conventions = conventions
        self.cell_name = cell_name
        self.netlist_kind = netlist_kind
        self.structure = dict(conventions["cells"][cell_name], name=cell_name)
        library = conventions["library"]
        self.vdd = conventions["voltage"]
        self.waveforms = Waveforms(self.vdd, library["thresholds"], library["slew_derate_from_library"])
        self.cell = cell_from_structure(cell_name, subckt, ports(subckt), self.structure)
        self.runs = Path(runs) / conventions["corner"] / netlist_kind / cell_name
        if group is not None:
            # the groups of a cell run side by side, each in a run folder of its own
            self.runs = self.runs / group
        self.group = group
        self.cache = cache
        self.digest = digest
        self.version = version
        self.deck = render_session(
            self.cell,
            str(kit.models_path()),
            conventions["process"],
            conventions["temperature"],
            self.vdd,
            LOAD_FARADS,
            {pin: False for pin in self.cell.inputs},
        )
        self.method = method_digest()
        self.margins = margins
        self.sessions = []

    def session(self, name, job, work):
        """Run one ngspice session, or take its results from the cache."""
        job = dict(job, cell=self.cell_name, corner=self.conventions["corner"], netlist=self.netlist_kind,
                   session=name, method=self.method, margins=self.margins, group=self.group)
        spinit = kit.spinit_path()
        key = cache_key(self.deck, KINDS, job, self.version, self.digest, spinit.read_text())
        cached = cache_read(self.cache, key)
        if cached is not None:
            self.sessions.append(dict(cached["session"], from_cache=True))
            return cached["results"]
        started = time.monotonic()
        session = Session(self.runs / name, self.deck, spinit)
        try:
            characterisation = Characterisation(session, self.structure, self.waveforms, self.vdd, self.margins)
            results = work(characterisation)
            session.close()
        except BaseException:
            session.abort()
            raise
        record = {
            "name": name,
            "cache_key": key,
            "simulations": session.simulations,
            "wall_seconds": round(time.monotonic() - started, 1),
            "load_seconds": round(session.load_seconds, 2),
            "peak_memory_kilobytes": session.peak_memory_kilobytes,
            "from_cache": False,
        }
        cache_write(self.cache, key, {"session": record, "results": results})
        self.sessions.append(record)
        return results


def encode(known):
    return [[point[0], point[1], value] for point, value in known.items()]


def decode(items):
    return {(x, y): value for x, y, value in items}


def family(spec):
    return cell_structure.family_of(spec["timing_type"]) if spec["kind"] == "data" else None


def characterise(
    conventions, cell_name, netlist_kind, subckt, runs, cache, digest, version=None, refine=True, margins=True, without=(),
    group=None,
):
    unknown = sorted(set(without) - set(cell_structure.DATA_FAMILIES))
    if unknown:
        raise CharacteriseError(
            f"cannot measure without {', '.join(unknown)}: only {' and '.join(cell_structure.DATA_FAMILIES)} may be left out"
        )
    planned = plan(conventions, cell_name)
    if group is not None and group not in groups(conventions, cell_name, planned):
        raise CharacteriseError(f"{cell_name} has no session group {group}")
    version = version or ngspice_version()
    run = Run(conventions, cell_name, netlist_kind, subckt, runs, cache, digest, version, margins, group)
    specs = [spec for spec in planned if family(spec) not in without and group in (None, group_of(spec))]
    arc_sets = [arcs_for(run.structure, spec) for spec in specs]
    if group not in (None, CAPACITANCE_GROUP):
        capacitance_levels = {}
    elif run.structure.get("sequential"):
        capacitance_levels = capacitance_states(arcs.sequential(run.structure), run.cell.inputs)
    else:
        capacitance_levels = sensitising_states(run.structure, run.cell.inputs)

    # round 0: capacitance, the shipped grid and the bend of each pulse table
    def grid_work(characterisation):
        capacitance = {}
        if capacitance_levels:
            capacitance = {pin: characterisation.capacitance(pin, capacitance_levels[pin]) for pin in run.cell.inputs}
        measured = []
        for spec, arc_set in zip(specs, arc_sets):
            known = measure_grid(characterisation, spec, arc_set, {})
            bend = find_bend(characterisation, spec, arc_set, known) if spec["kind"] == "pulse" else None
            measured.append({"known": encode(known), "bend": bend})
        return {"capacitance": capacitance, "tables": measured}

    if specs or capacitance_levels:
        first = run.session("grid", {"tables": specs, "capacitance": capacitance_levels}, grid_work)
    else:
        # a group whose every table is left unmeasured runs no session
        first = {"capacitance": {}, "tables": []}
    states = []
    for spec, measured in zip(specs, first["tables"]):
        known = decode(measured["known"])
        index_1 = sorted(set(spec["index_1"]) | ({x for x, _ in known} if spec["index_2"] is None else set()))
        states.append(
            {
                "known": known,
                "index_1": index_1,
                "index_2": spec["index_2"],
                "bend": measured["bend"],
                "rounds": [],
                "settled": False,
                "unseen": None,
            }
        )

    if refine:
        def measure_round(number, wanted):
            def work(characterisation):
                return [
                    [
                        [x, y, characterisation.point(specs[position], arc_sets[position], x, y, None, None, None, _guide(start))]
                        for (x, y), start in zip(points, predictions)
                    ]
                    for position, points, predictions in wanted
                ]

            job = {"round": number, "points": [list(item) for item in wanted]}
            return run.session(f"round_{number}", job, work)

        def measure_unseen(wanted):
            def work(characterisation):
                return [
                    [
                        characterisation.point(specs[position], arc_sets[position], x, y, None, None, None, _guide(start))
                        for (x, y), start in zip(draws, predictions)
                    ]
                    for position, draws, predictions in wanted
                ]

            return run.session("unseen", {"unseen": [list(item) for item in wanted]}, work)

        refinement(states, specs, measure_round)
        unseen_check(states, specs, cell_name, measure_unseen)

    arc_results = [
        assemble(spec, state, refine) for spec, state in zip(specs, states)
    ]
    results = {
        "cell": cell_name,
        "corner": conventions["corner"],
        "netlist": netlist_kind,
        "conditions": {"voltage": run.vdd, "temperature": conventions["temperature"], "load_farads": LOAD_FARADS},
        "capacitance": first["capacitance"],
        "arcs": arc_results,
        "without": sorted(without),
        "session": session_summary(version, run.sessions),
    }
    if group is not None:
        results["group"] = group
    return results


def session_summary(version, sessions):
    return {
        "ngspice": version,
        "sessions": sessions,
        "simulations": sum(item["simulations"] for item in sessions),
        "wall_seconds": round(sum(item["wall_seconds"] for item in sessions), 1),
        "load_seconds": max((item["load_seconds"] for item in sessions), default=0.0),
        "peak_memory_kilobytes": max((item["peak_memory_kilobytes"] for item in sessions), default=0),
        "from_cache": bool(sessions) and all(item["from_cache"] for item in sessions),
    }


def arc_identity(item):
    return (item["kind"], item["pin"], item["related_pin"], item["timing_type"], item["table"], item["when"])


def merge(conventions, cell_name, parts):
    """The results of a cell from the results of each of its session groups, in plan order."""
    planned = plan(conventions, cell_name)
    wanted = groups(conventions, cell_name, planned)
    by_group = {}
    for source, part in parts:
        for key, expected in (("cell", cell_name), ("corner", conventions["corner"])):
            if part.get(key) != expected:
                raise CharacteriseError(f"{source}: {key} {part.get(key)!r}, not {expected}")
        group = part.get("group")
        if group not in wanted:
            raise CharacteriseError(f"{source}: {group!r} is not a session group of {cell_name}")
        if group in by_group:
            raise CharacteriseError(f"{source}: group {group} is given twice")
        by_group[group] = (source, part)
    missing = [group for group in wanted if group not in by_group]
    if missing:
        raise CharacteriseError(f"{cell_name}: no results of the groups {', '.join(missing)}")
    ordered = [by_group[group] for group in wanted]
    first_source, first = ordered[0]
    for source, part in ordered[1:]:
        for key in ("netlist", "conditions", "without"):
            if part.get(key) != first.get(key):
                raise CharacteriseError(f"{source}: {key} differs from that of {first_source}")
        if part["session"]["ngspice"] != first["session"]["ngspice"]:
            raise CharacteriseError(f"{source}: ngspice differs from that of {first_source}")
    order = [arc_identity(spec) for spec in planned if family(spec) not in first["without"]]
    found = {}
    for source, part in ordered:
        for item in part["arcs"]:
            identity = arc_identity(item)
            if identity not in order or identity in found:
                raise CharacteriseError(f"{source}: table {' '.join(map(str, identity))} is not one of the plan's or comes twice")
            found[identity] = item
    absent = [" ".join(map(str, identity)) for identity in order if identity not in found]
    if absent:
        raise CharacteriseError(f"{cell_name}: no group measured {'; '.join(absent)}")
    sessions = [
        dict(record, name=f"{group}/{record['name']}")
        for group, (_, part) in zip(wanted, ordered)
        for record in part["session"]["sessions"]
    ]
    return {
        "cell": cell_name,
        "corner": conventions["corner"],
        "netlist": first["netlist"],
        "conditions": first["conditions"],
        "capacitance": by_group[CAPACITANCE_GROUP][1]["capacitance"],
        "arcs": [found[identity] for identity in order],
        "without": first["without"],
        "session": session_summary(first["session"]["ngspice"], sessions),
    }


def usable(state):
    """A table goes on to refinement unless a point failed or every point is ramp-limited."""
    points = [(x, None) for x in state["index_1"]] if state["index_2"] is None else [
        (x, y) for x in state["index_1"] for y in state["index_2"]
    ]
    return not failures(state["known"], points) and not all(
        state["known"][point]["ramp_limited"] for point in points if point in state["known"]
    )


def refinement(states, specs, measure_round, rounds=REFINEMENT_ROUNDS):
    """Rounds of interval midpoints until no midpoint joins an index, at most `rounds` of them."""
    for number in range(1, rounds + 1):
        wanted = []
        for position, state in enumerate(states):
            if state["settled"] or state.get("failed") or not usable(state):
                continue
            values = grid_of(specs[position], state["known"], state["index_1"], state["index_2"])
            points = tables.missing(state["index_1"], state["index_2"], values)
            points += [
                point
                for point in tables.refinement_points(state["index_1"], state["index_2"])
                if point not in state["known"]
            ]
            wanted.append((position, points, [_prediction(state, specs[position], x, y) for x, y in points]))
        if not wanted:
            break
        measured = measure_round(number, wanted)
        for (position, _, _), results in zip(wanted, measured):
            state = states[position]
            for x, y, result in results:
                state["known"][(x, y)] = result
            failed = failures(state["known"], [(x, y) for x, y, _ in results])
            if failed:
                state["rounds"].append({"round": number, "points": len(results), "joined": [], "failed": True})
                state["failed"] = f"{state['known'][failed[0]]['status']} in refinement round {number}"
                continue
            values = grid_of(specs[position], state["known"], state["index_1"], state["index_2"])
            refinement_values = {
                point: state["known"][point]["value"]
                for point in tables.refinement_points(state["index_1"], state["index_2"])
            }
            index_1, index_2, _, joined = tables.refine(state["index_1"], state["index_2"], values, refinement_values)
            state["rounds"].append({"round": number, "points": len(results), "joined": [list(item) for item in joined]})
            state["index_1"], state["index_2"] = index_1, index_2
            if not joined:
                state["settled"] = True
    for state in states:
        state["round_limit"] = rounds


def unseen_check(states, specs, cell_name, measure_unseen):
    """Four drawn points off the grid of each settled table, measured directly."""
    wanted = []
    for position, state in enumerate(states):
        if not state["settled"]:
            continue
        spec = specs[position]
        seed = tables.seed_for(cell_name, spec["pin"], spec["timing_type"], spec["table"])
        draws = [list(point) for point in tables.draw_unseen(state["index_1"], state["index_2"], seed)]
        wanted.append((position, draws, [_prediction(state, spec, x, y) for x, y in draws]))
    if not wanted:
        return
    measured = measure_unseen(wanted)
    for (position, draws, _), results in zip(wanted, measured):
        state = states[position]
        if any(result["status"] != search.FOUND for result in results):
            state["unseen"] = {
                "passed": False,
                "failed_points": [
                    {"x": x, "y": y, "status": result["status"]}
                    for (x, y), result in zip(draws, results)
                    if result["status"] != search.FOUND
                ],
            }
            continue
        values = grid_of(specs[position], state["known"], state["index_1"], state["index_2"])
        state["unseen"] = tables.check(
            state["index_1"], state["index_2"], values, [(x, y, result["value"]) for (x, y), result in zip(draws, results)]
        )


def _prediction(state, spec, x, y):
    """A refinement or unseen point starts from the measured points interpolated around it: the
    written value and the pass-fail boundary each from its own table, with the step between the
    neighbours as the last step that sets the window. A delay point is measured directly."""
    if spec["kind"] == "delay":
        return None
    return {name: _interpolated(state, x, y, name) for name in ("value", "passfail_value")}


def _guide(start):
    return None if start is None else {"value": start["value"], "passfail": start["passfail_value"]}


def _interpolated(state, x, y, name):
    known = state["known"]
    if state["index_2"] is None:
        index = sorted(point for point, other in known if other is None and known[(point, None)][name] is not None)
        values = [known[(point, None)][name] for point in index]
        lower = max(position for position, point in enumerate(index) if point <= x)
        upper = min(position for position, point in enumerate(index) if point >= x)
        return tables.interpolate(index, None, [values], x), values[upper] - values[lower]
    index_2 = state["index_2"]
    kept, rows = [], []
    for first in sorted({first for first, second in known if first in state["index_1"]}):
        row = [known.get((first, second), {}).get(name) for second in index_2]
        if None not in row:
            kept.append(first)
            rows.append(row)
    prediction = tables.interpolate(kept, index_2, rows, x, y)
    low_1 = max(position for position, point in enumerate(kept) if point <= x)
    high_1 = min(position for position, point in enumerate(kept) if point >= x)
    low_2 = max(position for position, point in enumerate(index_2) if point <= y)
    high_2 = min(position for position, point in enumerate(index_2) if point >= y)
    step = max(
        abs(rows[high_1][low_2] - rows[low_1][low_2]),
        abs(rows[low_1][high_2] - rows[low_1][low_2]),
    )
    return prediction, step


def assemble(spec, state, refined):
    known = state["known"]
    index_1, index_2 = state["index_1"], state["index_2"]
    points = [(x, None) for x in index_1] if index_2 is None else [(x, y) for x in index_1 for y in index_2]
    records = [dict(known[point]) if point in known else {"x": point[0], "y": point[1], "status": "missing"} for point in points]
    values = grid_of(spec, known, index_1, index_2)
    failed = [record for record in records if record["status"] != search.FOUND]
    status, reason = "measured", None
    if failed:
        status = "failed"
        reason = ", ".join(f"{record['status']} at {record['x']:.4e}" + ("" if record["y"] is None else f", {record['y']:.4e}")
                           for record in failed)
    elif spec["kind"] == "pulse" and all(record["ramp_limited"] for record in records):
        status, reason = "unconstrained", "the pulse works at the full-ramp width at every slew"
    elif state.get("failed"):
        status, reason = "failed", state["failed"]
    elif refined and not state["settled"]:
        status = "failed"
        reason = f"refinement did not settle within {state.get('round_limit', REFINEMENT_ROUNDS)} rounds"
    elif refined and state["unseen"] is not None and not state["unseen"]["passed"]:
        status = "excluded"
        worst = state["unseen"].get("worst")
        if worst:
            reason = (
                f"unseen-point check missed: {worst['miss'] * 1e12:+.2f} ps against a bound of "
                f"{worst['bound'] * 1e12:.2f} ps at slews {worst['x'] * 1e12:.1f} ps"
                + ("" if worst["y"] is None else f" and {worst['y'] * 1e12:.1f} ps")
            )
        else:
            reason = "unseen-point search failed: " + ", ".join(item["status"] for item in state["unseen"]["failed_points"])
    criteria = {record.get("criterion") for record in records if record["status"] == search.FOUND}
    if spec["kind"] == "delay":
        axes = {"variable_1": "input_net_transition", "variable_2": "total_output_net_capacitance",
                "index_1_seconds": index_1, "index_2_farads": index_2}
    else:
        axes = {"variable_1": "related_pin_transition",
                "variable_2": None if index_2 is None else "constrained_pin_transition",
                "index_1_seconds": index_1, "index_2_seconds": index_2}
    return {
        "pin": spec["pin"],
        "related_pin": spec["related_pin"],
        "timing_type": spec["timing_type"],
        "when": spec["when"],
        "table": spec["table"],
        "kind": spec["kind"],
        "origin": spec["origin"],
        "rule": spec["rule"],
        "replaces": spec["replaces"],
        "degrade_pct": spec["degrade_pct"],
        "status": status,
        "reason": reason,
        **axes,
        "values_seconds": values,
        "criterion": criteria.pop() if len(criteria) == 1 else ("mixed" if criteria else None),
        "points": records,
        "bend": state["bend"],
        "rounds": state["rounds"],
        "unseen": state["unseen"],
    }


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
            if arcs.evaluate(functions[0], dict(values, **{pin: False})) != arcs.evaluate(functions[0], dict(values, **{pin: True})):
                states[pin] = dict(values, **{pin: False})
                break
        else:
            raise CharacteriseError(f"{structure['name']}: no state lets {pin} move the output")
    return states


def write_results(results, output):
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    partial = output.with_name(output.name + ".partial")
    partial.write_text(json.dumps(results, indent=1, sort_keys=True))
    os.replace(partial, output)


def merge_main(argv):
    parser = argparse.ArgumentParser(prog="ebpulse.characterise merge")
    parser.add_argument("--conventions", required=True)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--output", required=True)
    parser.add_argument("parts", nargs="+", metavar="GROUP.json")
    arguments = parser.parse_args(argv)
    try:
        conventions = json.loads(Path(arguments.conventions).read_text())
        cell = kit.full_name(arguments.cell)
        parts = [(path, json.loads(Path(path).read_text())) for path in arguments.parts]
        results = merge(conventions, cell, parts)
        write_results(results, arguments.output)
        session = results["session"]
        print(
            f"ebpulse.characterise: {cell} {conventions['corner']} {results['netlist']}: "
            f"{session['simulations']} simulations in {len(session['sessions'])} sessions of {len(parts)} groups"
        )
    except (CharacteriseError, kit.KitError, OSError, KeyError, TypeError, ValueError) as error:
        print(f"ebpulse.characterise merge: {arguments.cell}: {error}", file=sys.stderr)
        return 1
    return 0


def groups_main(argv):
    parser = argparse.ArgumentParser(prog="ebpulse.characterise groups")
    parser.add_argument("--conventions", required=True)
    parser.add_argument("cells", nargs="+")
    arguments = parser.parse_args(argv)
    try:
        conventions = json.loads(Path(arguments.conventions).read_text())
        for name in arguments.cells:
            cell = kit.full_name(name)
            print(f"GROUPS_{cell} = {' '.join(groups(conventions, cell))}")
    except (CharacteriseError, cell_structure.StructureError, arcs.ArcError, kit.KitError, OSError, KeyError, ValueError) as error:
        print(f"ebpulse.characterise groups: {error}", file=sys.stderr)
        return 1
    return 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    if argv[:1] == ["merge"]:
        return merge_main(argv[1:])
    if argv[:1] == ["groups"]:
        return groups_main(argv[1:])
    parser = argparse.ArgumentParser(prog="ebpulse.characterise")
    parser.add_argument("--conventions", required=True)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--netlist-kind", required=True, choices=["plain", "extracted", "bare"])
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--digest", required=True)
    parser.add_argument("--runs", default="build/runs")
    parser.add_argument("--cache", default="build/cache")
    parser.add_argument("--grid-only", action="store_true", help="measure the shipped grid alone")
    parser.add_argument(
        "--pushout-verdicts",
        action="store_true",
        help="close the push-out bracket by halving on verdicts, for the budget's count of what false position saves",
    )
    parser.add_argument(
        "--without",
        action="append",
        default=[],
        choices=cell_structure.DATA_FAMILIES,
        metavar="FAMILY",
        help="leave the setup or hold tables unmeasured, as CI does for its budget",
    )
    parser.add_argument("--group", help="measure one session group of the cell, for a merge of its groups")
    parser.add_argument("--output", required=True)
    arguments = parser.parse_args(argv)
    try:
        conventions = json.loads(Path(arguments.conventions).read_text())
        cell = kit.full_name(arguments.cell)
        if cell not in conventions["cells"]:
            raise CharacteriseError(f"{cell} is not in the conventions of {conventions['corner']}")
        subckt = Path(arguments.netlist).read_text()
        digest = Path(arguments.digest).read_text().split()[0]
        results = characterise(
            conventions,
            cell,
            arguments.netlist_kind,
            subckt,
            arguments.runs,
            arguments.cache,
            digest,
            refine=not arguments.grid_only,
            margins=not arguments.pushout_verdicts,
            without=arguments.without,
            group=arguments.group,
        )
        write_results(results, arguments.output)
        session = results["session"]
        print(
            f"ebpulse.characterise: {cell} {conventions['corner']} {arguments.netlist_kind}"
            + ("" if arguments.group is None else f" {arguments.group}") + ": "
            f"{session['simulations']} simulations in {len(session['sessions'])} sessions, {session['wall_seconds']} s"
            + (" (cache)" if session["from_cache"] else "")
        )
    except (
        CharacteriseError,
        cell_structure.StructureError,
        SessionError,
        DeckError,
        arcs.ArcError,
        tables.TableError,
        kit.KitError,
        OSError,
        KeyError,
        ValueError,
    ) as error:
        print(f"ebpulse.characterise: {arguments.cell}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
