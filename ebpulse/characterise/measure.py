from ebpulse.arcs.function import state_label
from ebpulse.arcs.trial import CAPACITANCE_SETTLE, CAPACITANCE_SLEW, FAR_AHEAD, STEP, band_edge, measure_suffix
from ebpulse.characterise import tables
from ebpulse.characterise.plan import DELAY_TABLES, CharacteriseError
from ebpulse.characterise.starts import shipped_values, starts as warm_starts
from ebpulse.simulation import search
from ebpulse.simulation.decks import Edge, trial_template
from ebpulse.simulation.ngspice import source_lines

LOAD_FARADS = 0.5e-15
KINDS = ("capacitance", "constraint", "pulse", "delay")
# a time step of 5 ps reads a 30 ps transition within 0.3 ps of a 1 ps step, where 10 ps is 1.2 ps off
DELAY_STEP = 5e-12
BEND_CLOSURE = 1e-12
BEND_LIMIT = 20
BEND_SIDE = 0.1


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
        ramp = self.waveforms.ramp(Edge(0.0, rising, slew))
        return Edge(start + ramp * self.waveforms.crossing_fraction(rising), rising, slew)

    # pin capacitance

    def capacitance(self, pin, initial_levels):
        module = self.modules["capacitance"]
        slew = CAPACITANCE_SLEW
        high = initial_levels[pin]
        first = self.placed(not high, slew, 0.3e-9)
        second = self.placed(high, slew, self.waveforms.end(first) + CAPACITANCE_SETTLE)
        edges = [first, second]
        rising = first if first.rising else second
        falling = second if first.rising else first
        stop = max(self.waveforms.end(edge) for edge in edges) + CAPACITANCE_SETTLE
        trial = {
            "sources": source_lines({pin: edges}, initial_levels, self.waveforms, stop),
            "step": f"{STEP:.3e}",
            "stop": f"{stop:.6e}",
            "pin": pin.lower(),
            "rise_from": f"{self.waveforms.start(rising):.6e}",
            "rise_to": f"{self.waveforms.end(rising) + CAPACITANCE_SETTLE:.6e}",
            "fall_from": f"{self.waveforms.start(falling):.6e}",
            "fall_to": f"{self.waveforms.end(falling) + CAPACITANCE_SETTLE:.6e}",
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
            states.append(dict(result, state=state_label(arc.state), value=result[measure], criterion=measure))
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
            {"node": line["pin"].lower(), "suffix": measure_suffix(position), "sense": "rise" if line["rising"] else "fall"}
            for position, line in enumerate(setup["outputs"])
        ]
        if setup.get("guarded"):
            for output, line in zip(outputs, setup["outputs"]):
                level, sense = band_edge(line["level"], self.vdd)
                output["leave"] = {"level": f"{level:.6g}", "sense": sense}
        trial = {
            "sources": source_lines(setup["edges"], setup["levels"], self.waveforms, setup["stop"]),
            "step": f"{STEP:.3e}",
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

    def state(self, arc, related_slew, constrained_slew, prediction, last_step, pushout_offset, guide=None, start=None):
        # a guide from the interpolated tables gives each criterion its own start and window
        if guide is not None:
            prediction, last_step = guide["passfail"]
        floor = None
        floor_passes = None
        reference = None
        record = {"passfail": None, "pushout": None, "reference_delay": None, "ramp_limited": False}
        # every trial of the state, so that push-out reads the pass-fail search's trials rather than run them again
        trials = {}

        def run(swept):
            if swept not in trials:
                trials[swept] = self.trial(arc, swept, related_slew, constrained_slew)
            return trials[swept]

        if arc.kind == "pulse":
            floor = self.waveforms.ramp(Edge(0.0, arc.high, related_slew))
            floor_passes, floor_delay = run(floor)
        if arc.has_pushout:
            # the reference sits at a fixed place for each pair of slews, so that every point of a table
            # is pushed out against the same delay
            if floor is not None:
                far = floor + FAR_AHEAD
            else:
                far = FAR_AHEAD + sum(
                    self.waveforms.ramp(Edge(0.0, True, slew)) for slew in (related_slew, constrained_slew)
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
        warm = start is not None
        if floor is not None and floor_passes:
            # the pulse works at its full ramp, and only its push-out asks for more
            passfail = search.Outcome(search.FOUND, value=floor, simulations=1)
        else:
            passfail = search.search(
                lambda swept: run(swept)[0],
                start["passfail"] if warm else prediction,
                last_step,
                floor=floor,
                floor_passes=floor_passes,
                window=start["window"] if warm else None,
            )
        record["passfail"] = passfail.record()
        if warm and passfail.bracket is not None:
            record["passfail"]["prediction"] = start["passfail"]
        if passfail.status != search.FOUND:
            return dict(record, status=passfail.status, value=None, criterion="passfail")
        if not arc.has_pushout:
            return dict(record, status=search.FOUND, value=passfail.value, criterion="passfail")

        # the margin to the push-out bound, which the search closes on by false position
        def margin_of(result):
            passed, delay = result
            if not passed or None in each_output(delay):
                return None
            return min(bound - value for bound, value in zip(bounds, each_output(delay)))

        # a study may reduce each margin to its verdict, to count what false position saves
        def judged(result):
            value = margin_of(result)
            return value if self.margins else value is not None and value >= 0.0

        def evaluate(swept):
            return judged(run(swept))

        if warm and start.get("gap") is not None:
            seeds = {swept: judged(result) for swept, result in trials.items()}
            pushout = search.pushout(evaluate, passfail.value, start["gap"], seeds, margins=self.margins)
        else:
            if guide is not None:
                begin, step = max(guide["value"][0], passfail.value), guide["value"][1]
            else:
                begin, step = passfail.value + pushout_offset, None
            pushout = search.search(
                evaluate,
                begin,
                step,
                floor=floor,
                floor_passes=None if floor is None else False,
                margins=self.margins,
            )
        record["pushout"] = pushout.record()
        if pushout.status != search.FOUND:
            return dict(record, status=pushout.status, value=None, criterion="pushout")
        delay = each_output(trials[pushout.value][1])
        record["pushout"]["delay"] = delay[0]
        record["pushout"]["pushout_pct"] = (
            None if None in delay else max(100.0 * (value / base - 1.0) for value, base in zip(delay, references))
        )
        return dict(record, status=search.FOUND, value=pushout.value, criterion="pushout")

    def point(self, spec, arc_set, x, y, prediction, last_step, offset, guide=None, starts=None):
        """The worst state of one point, or the first that failed. starts gives the warm start of
        each state that has one, by its label; a state without one scans."""
        if spec["kind"] == "delay":
            return self.delay_point(spec, arc_set, x, y)
        states = []
        for arc in arc_set:
            label = state_label(arc.state)
            start = (starts or {}).get(label)
            result = self.state(arc, x, None if spec["kind"] == "pulse" else y, prediction, last_step, offset, guide, start)
            result["state"] = label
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
            floor = self.waveforms.ramp(Edge(0.0, arc.high, slew))
            passed, delay = self.trial(arc, floor, slew, None)
            if not passed:
                return False
            if arc.has_pushout:
                ok, reference = self.trial(arc, floor + FAR_AHEAD, slew, None)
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


def measure_grid(characterisation, spec, arc_set, known, warm=True):
    """Round 0: every point of the shipped grid, a table row at a time. A table that is not warm
    scans at every point."""
    index_1, index_2 = spec["index_1"], spec["index_2"]
    if spec["kind"] == "delay":
        for x in index_1:
            for y in index_2:
                known[(x, y)] = characterisation.delay_point(spec, arc_set, x, y)
        return known
    shift = 0.0
    offset = 20 * search.PS
    shipped = shipped_values(spec)
    for row, x in enumerate(index_1 if index_2 is not None else [None]):
        positions = index_2 if index_2 is not None else index_1
        measured = [None] * len(positions)
        expected = row_predictions(spec, row, shift)
        if expected is None:
            expected = [characterisation.waveforms.ramp(Edge(0.0, spec.get("high", True), p)) for p in positions]
        for column, position in enumerate(positions):
            prediction, last_step = search.predict(measured, expected, positions, column)
            point_x, point_y = (x, position) if index_2 is not None else (position, None)
            result = characterisation.point(
                spec, arc_set, point_x, point_y, prediction, last_step, offset,
                starts=warm_starts(known, point_x, point_y, shipped=shipped) if warm else None,
            )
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
        known[(slew, None)] = characterisation.point(
            spec, arc_set, slew, None, max(prediction, 0.0), None, 20 * search.PS,
            starts=warm_starts(known, slew, None, index, None),
        )
    return {"status": search.FOUND, "slew": bend, "bracket": [low, high], "evaluations": evaluations, "added": added}
