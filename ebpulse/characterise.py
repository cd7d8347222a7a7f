import argparse
import hashlib
import json
import os
import sys
import time
from pathlib import Path

from ebpulse import arcs, kit, search
from ebpulse.decks import DeckError, Waveforms, cell_from_structure, render_session, trial_template
from ebpulse.netlist import ports
from ebpulse.runner import (
    Session,
    SessionError,
    cache_key,
    cache_read,
    cache_write,
    ngspice_version,
    source_lines,
)

CONTROL_TYPES = arcs.RECOVERY + arcs.REMOVAL
LOAD_FARADS = 0.5e-15
KINDS = ("capacitance", "constraint")
METHOD_FILES = ("arcs.py", "search.py", "characterise.py", "decks.py", "runner.py")


class CharacteriseError(Exception):
    pass


def method_digest():
    hasher = hashlib.sha256()
    folder = Path(__file__).resolve().parent
    for name in METHOD_FILES:
        hasher.update((folder / name).read_bytes())
    return hasher.hexdigest()


def seconds(value, conventions):
    return value * conventions["library"]["time_unit_seconds"]


def plan(conventions, cell_name):
    """The measurements of one cell: every input's capacitance and each recovery and removal table."""
    structure = conventions["cells"].get(cell_name)
    if structure is None:
        raise CharacteriseError(f"{cell_name} is not in the conventions of {conventions['corner']}")
    tables = []
    for pin in structure["pins"]:
        for group in pin["timing"]:
            if group["timing_type"] not in CONTROL_TYPES:
                continue
            for table_name, table in sorted(group["tables"].items()):
                if table_name not in ("rise_constraint", "fall_constraint"):
                    continue
                if table["index_2"] is None:
                    raise CharacteriseError(f"{cell_name} {pin['name']} {group['timing_type']}: one-dimensional table")
                tables.append(
                    {
                        "pin": pin["name"],
                        "related_pin": group["related_pin"],
                        "timing_type": group["timing_type"],
                        "when": group["when"],
                        "table": table_name,
                        "degrade_pct": group["violation_delay_degrade_pct"],
                        "template": table["template"],
                        "index_1": [seconds(value, conventions) for value in table["index_1"]],
                        "index_2": [seconds(value, conventions) for value in table["index_2"]],
                        "shipped": [[seconds(value, conventions) for value in row] for row in table["values"]],
                    }
                )
    return tables


class Characterisation:
    def __init__(self, session, conventions, structure, waveforms, vdd):
        self.session = session
        self.conventions = conventions
        self.structure = structure
        self.waveforms = waveforms
        self.vdd = vdd
        self.modules = {kind: trial_template(kind)[0] for kind in KINDS}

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

    def placed(self, rising, slew, start):
        ramp = self.waveforms.ramp(arcs.Edge(0.0, rising, slew))
        return arcs.Edge(start + ramp * self.waveforms.crossing_fraction(rising), rising, slew)

    # recovery and removal

    def constraint_trial(self, arc, swept, related_slew, constrained_slew):
        module = self.modules["constraint"]
        setup = arc.trial(swept, related_slew, constrained_slew, self.waveforms)
        trial = {
            "sources": source_lines(setup["edges"], arc.initial_levels(), self.waveforms, setup["stop"]),
            "step": f"{arcs.STEP:.3e}",
            "stop": f"{setup['stop']:.6e}",
            "sample": f"{setup['sample']:.6e}",
            "hold_from": f"{setup['hold_from']:.6e}",
            "output": setup["output"].lower(),
            "output_middle": f"{self.vdd / 2:.6g}",
            "output_sense": "rise" if setup["output_rising"] else "fall",
        }
        measures = self.session.trial(module, module.trial(trial))
        delay = None if measures["delay"] is None else measures["delay"] - setup["clock_middle"]
        return arc.passes(measures, self.vdd), delay

    def point(self, arc, related_slew, constrained_slew, prediction, last_step, pushout_offset):
        passfail = search.search(
            lambda swept: self.constraint_trial(arc, swept, related_slew, constrained_slew)[0],
            prediction,
            last_step,
        )
        result = {"passfail": passfail.record(), "pushout": None, "reference_delay": None}
        if passfail.status != search.FOUND:
            result.update(status=passfail.status, value=None, criterion="passfail")
            return result
        if not arc.has_pushout:
            result.update(status=search.FOUND, value=passfail.value, criterion="passfail")
            return result
        far = passfail.value + arcs.FAR_AHEAD
        passed, reference = self.constraint_trial(arc, far, related_slew, constrained_slew)
        if not passed or reference is None or reference <= 0:
            result.update(status="no_reference", value=None, criterion="pushout")
            return result
        bound = reference * (1 + arc.degrade_pct / 100.0)

        delays = {}

        def within(swept):
            passed, delay = self.constraint_trial(arc, swept, related_slew, constrained_slew)
            delays[swept] = delay
            return passed and delay is not None and delay <= bound

        pushout = search.search(within, passfail.value + pushout_offset, None)
        record = pushout.record()
        result["reference_delay"] = reference
        result["pushout"] = record
        if pushout.status != search.FOUND:
            result.update(status=pushout.status, value=None, criterion="pushout")
            return result
        delay_at_value = delays[pushout.value]
        record["delay"] = delay_at_value
        record["pushout_pct"] = None if delay_at_value is None else 100.0 * (delay_at_value / reference - 1.0)
        result.update(status=search.FOUND, value=pushout.value, criterion="pushout")
        return result

    def table(self, entry, control_arcs):
        index_1, index_2, shipped = entry["index_1"], entry["index_2"], entry["shipped"]
        values = [[None] * len(index_2) for _ in index_1]
        points = []
        shift = 0.0
        offset = 20 * search.PS
        for row, related_slew in enumerate(index_1):
            measured = [None] * len(index_2)
            # a row starts from the shipped entry moved by the distance the row before it showed
            expected = [value + shift for value in shipped[row]]
            for column, constrained_slew in enumerate(index_2):
                prediction, last_step = search.predict(measured, expected, index_2, column)
                worst = None
                states = []
                for arc in control_arcs:
                    result = self.point(arc, related_slew, constrained_slew, prediction, last_step, offset)
                    result["state"] = arcs.state_label(arc.state)
                    states.append(result)
                    self.session.point(
                        f"kind={arc.kind} pin={entry['pin']} related={entry['related_pin']} "
                        f"index={row},{column} state={result['state'].replace(' ', ',')} status={result['status']} "
                        f"value={result['value']!r} simulations={result['passfail']['simulations']}"
                        + (f"+{result['pushout']['simulations']}" if result["pushout"] else "")
                    )
                    if result["status"] == search.FOUND and (worst is None or result["value"] > worst["value"]):
                        worst = result
                failed = [state for state in states if state["status"] != search.FOUND]
                chosen = failed[0] if failed else worst
                point = {
                    "index": [row, column],
                    "related_slew": related_slew,
                    "constrained_slew": constrained_slew,
                    "status": chosen["status"],
                    "value": None if failed else chosen["value"],
                    "criterion": chosen["criterion"],
                    "states": states,
                }
                points.append(point)
                if not failed:
                    values[row][column] = chosen["value"]
                    measured[column] = chosen["value"]
                    if column == 0:
                        shift = chosen["value"] - shipped[row][0]
                    if chosen["pushout"]:
                        offset = max(chosen["value"] - chosen["passfail"]["value"], 5 * search.PS)
        statuses = {point["status"] for point in points}
        if statuses == {search.FOUND}:
            status, reason = "measured", None
        elif statuses == {search.UNCONSTRAINED}:
            status, reason = "unconstrained", "no failure at any point"
        else:
            status = "failed"
            reason = ", ".join(
                f"{point['status']} at index {point['index'][0]},{point['index'][1]}"
                for point in points
                if point["status"] != search.FOUND
            )
        criteria = {point["criterion"] for point in points}
        return {
            "pin": entry["pin"],
            "related_pin": entry["related_pin"],
            "timing_type": entry["timing_type"],
            "when": entry["when"],
            "table": entry["table"],
            "status": status,
            "reason": reason,
            "variable_1": "related_pin_transition",
            "variable_2": "constrained_pin_transition",
            "index_1_seconds": index_1,
            "index_2_seconds": index_2,
            "values_seconds": values,
            "criterion": criteria.pop() if len(criteria) == 1 else "mixed",
            "points": points,
        }


def characterise(conventions, cell_name, netlist_kind, subckt, runs, cache, digest, version=None):
    structure = dict(conventions["cells"][cell_name], name=cell_name)
    library = conventions["library"]
    vdd = conventions["voltage"]
    waveforms = Waveforms(vdd, library["thresholds"], library["slew_derate_from_library"])
    cell = cell_from_structure(cell_name, subckt, ports(subckt), structure)
    tables = plan(conventions, cell_name)
    first_levels = {}
    control_pins = {}
    arc_sets = []
    for entry in tables:
        arc_set = arcs.control_arcs(structure, entry["timing_type"], entry["pin"], entry["degrade_pct"] or 0.0)
        if arc_set[0].has_pushout and entry["degrade_pct"] is None:
            raise CharacteriseError(f"{cell_name} {entry['pin']} {entry['timing_type']}: no violation_delay_degrade_pct")
        arc_sets.append(arc_set)
        control_pins[entry["pin"]] = arc_set[0]
    function = arcs.flop(structure)
    for pin in cell.inputs:
        first_levels[pin] = False
    capacitance_levels = capacitance_states(function, cell.inputs)
    deck = render_session(
        cell, str(kit.models_path()), conventions["process"], conventions["temperature"], vdd, LOAD_FARADS, first_levels
    )
    job = {
        "cell": cell_name,
        "corner": conventions["corner"],
        "netlist": netlist_kind,
        "tables": tables,
        "capacitance": capacitance_levels,
        "method": method_digest(),
    }
    version = version or ngspice_version()
    key = cache_key(deck, KINDS, job, version, digest)
    cached = cache_read(cache, key)
    if cached is not None:
        cached["session"]["from_cache"] = True
        return cached, key
    folder = Path(runs) / conventions["corner"] / netlist_kind / cell_name
    started = time.monotonic()
    session = Session(folder, deck, kit.spinit_path())
    try:
        characterisation = Characterisation(session, conventions, structure, waveforms, vdd)
        capacitance = {}
        for pin in cell.inputs:
            capacitance[pin] = characterisation.capacitance(pin, capacitance_levels[pin])
        arc_results = []
        for entry, arc_set in zip(tables, arc_sets):
            arc_results.append(characterisation.table(entry, arc_set))
        session.close()
    except BaseException:
        session.abort()
        raise
    results = {
        "cell": cell_name,
        "corner": conventions["corner"],
        "netlist": netlist_kind,
        "conditions": {"voltage": vdd, "temperature": conventions["temperature"], "load_farads": LOAD_FARADS},
        "capacitance": capacitance,
        "arcs": arc_results,
        "session": {
            "cache_key": key,
            "ngspice": version,
            "simulations": session.simulations,
            "wall_seconds": round(time.monotonic() - started, 1),
            "load_seconds": round(session.load_seconds, 2),
            "peak_memory_kilobytes": session.peak_memory_kilobytes,
            "from_cache": False,
        },
    }
    cache_write(cache, key, results)
    return results, key


def capacitance_states(function, inputs):
    """Levels that hold the output still while one input toggles: controls asserted, clock idle."""
    states = {}
    for pin in inputs:
        levels = {}
        for other in inputs:
            if other == function.clock:
                levels[other] = not function.clock_rising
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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ebpulse.characterise")
    parser.add_argument("--conventions", required=True)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--netlist-kind", required=True, choices=["plain", "extracted"])
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--digest", required=True)
    parser.add_argument("--runs", default="build/runs")
    parser.add_argument("--cache", default="build/cache")
    parser.add_argument("--output", required=True)
    arguments = parser.parse_args(argv)
    try:
        conventions = json.loads(Path(arguments.conventions).read_text())
        cell = kit.full_name(arguments.cell)
        subckt = Path(arguments.netlist).read_text()
        digest = Path(arguments.digest).read_text().split()[0]
        results, key = characterise(
            conventions, cell, arguments.netlist_kind, subckt, arguments.runs, arguments.cache, digest
        )
        output = Path(arguments.output)
        output.parent.mkdir(parents=True, exist_ok=True)
        partial = output.with_name(output.name + ".partial")
        partial.write_text(json.dumps(results, indent=1, sort_keys=True))
        os.replace(partial, output)
        session = results["session"]
        print(
            f"ebpulse.characterise: {cell} {conventions['corner']} {arguments.netlist_kind}: "
            f"{session['simulations']} simulations, {session['wall_seconds']} s"
            + (" (cache)" if session["from_cache"] else "")
        )
    except (CharacteriseError, SessionError, DeckError, arcs.ArcError, kit.KitError, OSError, KeyError, ValueError) as error:
        print(f"ebpulse.characterise: {arguments.cell}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
