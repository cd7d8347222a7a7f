import itertools
import re
from dataclasses import dataclass

from ebpulse.decks import Edge

NS = 1e-9
SAMPLE_AFTER = 2.0 * NS
FAR_AHEAD = 2.0 * NS
RAIL_BAND = 0.1
STEP = 10e-12
CAPACITANCE_SLEW = 0.05 * NS
CAPACITANCE_SETTLE = 1.0 * NS


class ArcError(Exception):
    pass


# boolean functions of Liberty

OPERATORS = set("!&|^*+()'")
TOKEN = re.compile(r"\s*(?:(?P<name>[A-Za-z_][A-Za-z0-9_]*)|(?P<op>[!&|^*+()'])|(?P<const>[01]))")


def evaluate(expression, values):
    tokens = []
    position = 0
    text = expression.strip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            raise ArcError(f"cannot read the function {expression!r}")
        position = match.end()
        tokens.append(match.group("name") or match.group("op") or match.group("const"))
    result, rest = _or(tokens, values, expression)
    if rest:
        raise ArcError(f"cannot read the function {expression!r}")
    return result


# Liberty binds ! first, then ^, then & (or plain juxtaposition), then |
def _or(tokens, values, expression):
    left, tokens = _and(tokens, values, expression)
    while tokens and tokens[0] in ("|", "+"):
        right, tokens = _and(tokens[1:], values, expression)
        left = left or right
    return left, tokens


def _and(tokens, values, expression):
    left, tokens = _xor(tokens, values, expression)
    while tokens and tokens[0] not in ("|", "+", ")"):
        if tokens[0] in ("&", "*"):
            tokens = tokens[1:]
        right, tokens = _xor(tokens, values, expression)
        left = left and right
    return left, tokens


def _xor(tokens, values, expression):
    left, tokens = _not(tokens, values, expression)
    while tokens and tokens[0] == "^":
        right, tokens = _not(tokens[1:], values, expression)
        left = left != right
    return left, tokens


def _not(tokens, values, expression):
    if not tokens:
        raise ArcError(f"cannot read the function {expression!r}")
    if tokens[0] == "!":
        value, tokens = _not(tokens[1:], values, expression)
        return not value, tokens
    if tokens[0] == "(":
        value, tokens = _or(tokens[1:], values, expression)
        if not tokens or tokens[0] != ")":
            raise ArcError(f"cannot read the function {expression!r}")
        tokens = tokens[1:]
    elif tokens[0] in ("0", "1"):
        value, tokens = tokens[0] == "1", tokens[1:]
    elif tokens[0] in OPERATORS:
        raise ArcError(f"cannot read the function {expression!r}: {tokens[0]} where an operand belongs")
    else:
        if tokens[0] not in values:
            raise ArcError(f"the function {expression!r} names {tokens[0]}, which has no value")
        value, tokens = bool(values[tokens[0]]), tokens[1:]
    while tokens and tokens[0] == "'":
        value, tokens = not value, tokens[1:]
    return value, tokens


def single_pin(expression):
    match = re.fullmatch(r"\s*(!?)\s*([A-Za-z_][A-Za-z0-9_]*)\s*", expression)
    if not match:
        raise ArcError(f"{expression!r} is not one pin or its complement")
    return match.group(2), match.group(1) != "!"


# the flop's function

@dataclass(frozen=True)
class Flop:
    clock: str
    clock_rising: bool
    next_state: str
    controls: dict
    output: str
    output_inverted: bool
    inputs: tuple


def flop(structure):
    cell = structure.get("name", "the cell")
    sequential = structure.get("sequential")
    if not sequential or sequential["group"] != "ff":
        raise ArcError(f"{cell} has no ff group")
    names = sequential["names"]
    attributes = sequential["attributes"]
    for attribute in ("clocked_on", "next_state"):
        if attribute not in attributes:
            raise ArcError(f"{cell}: the ff group has no {attribute}")
    clock, clock_rising = single_pin(attributes["clocked_on"])
    controls = {}
    for kind, asserted_state in (("clear", False), ("preset", True)):
        if kind in attributes:
            pin, active_high = single_pin(attributes[kind])
            controls[pin] = (active_high, asserted_state)
    output = None
    for pin in structure["pins"]:
        function = pin["attributes"].get("function")
        if pin["attributes"].get("direction") == "output" and function in (names[0], f"!{names[1]}"):
            output, inverted = pin["name"], False
            break
    else:
        for pin in structure["pins"]:
            function = pin["attributes"].get("function")
            if pin["attributes"].get("direction") == "output" and function in (names[1], f"!{names[0]}"):
                output, inverted = pin["name"], True
                break
    if output is None:
        raise ArcError(f"{cell}: no output follows the flop's state")
    inputs = tuple(pin["name"] for pin in structure["pins"] if pin["attributes"].get("direction") == "input")
    return Flop(clock, clock_rising, attributes["next_state"], controls, output, inverted, inputs)


def data_states(function, wanted, fixed):
    """Every assignment of the data inputs under which next_state gives the wanted value."""
    free = [pin for pin in function.inputs if pin not in fixed]
    states = []
    for levels in itertools.product((False, True), repeat=len(free)):
        values = dict(fixed)
        values.update(zip(free, levels))
        if evaluate(function.next_state, values) == wanted:
            states.append(values)
    if not states:
        raise ArcError(f"no input state makes {function.next_state} equal {int(wanted)}")
    return _minimal(states, function, fixed, wanted)


def _minimal(states, function, fixed, wanted):
    # keep the states whose data pins really steer next_state: flipping one changes the capture
    steering = []
    for values in states:
        for pin in function.inputs:
            if pin in fixed:
                continue
            flipped = dict(values)
            flipped[pin] = not values[pin]
            if evaluate(function.next_state, flipped) != wanted:
                steering.append(values)
                break
    return steering or states


# recovery and removal of a flop

RECOVERY = ("recovery_rising", "recovery_falling")
REMOVAL = ("removal_rising", "removal_falling")


@dataclass(frozen=True)
class ControlArc:
    kind: str
    control: str
    function: Flop
    state: dict
    degrade_pct: float

    @property
    def release_rising(self):
        active_high, _ = self.function.controls[self.control]
        return not active_high

    @property
    def asserted_output(self):
        _, asserted_state = self.function.controls[self.control]
        return asserted_state != self.function.output_inverted

    @property
    def captured_output(self):
        return (not self.function.controls[self.control][1]) != self.function.output_inverted

    @property
    def has_pushout(self):
        return self.kind == "recovery"

    def initial_levels(self):
        levels = {}
        for pin in self.function.inputs:
            if pin == self.function.clock:
                levels[pin] = not self.function.clock_rising
            elif pin in self.function.controls:
                active_high, _ = self.function.controls[pin]
                levels[pin] = active_high if pin == self.control else not active_high
            else:
                levels[pin] = self.state[pin]
        return levels

    def edges(self, swept, related_slew, constrained_slew, waveforms):
        # recovery sweeps release to clock edge, removal clock edge to release
        clock = Edge(0.0, self.function.clock_rising, related_slew)
        release_time = -swept if self.kind == "recovery" else swept
        release = Edge(release_time, self.release_rising, constrained_slew)
        earliest = min(waveforms.start(clock), waveforms.start(release))
        shift = 0.3 * NS - earliest
        clock = Edge(clock.middle + shift, clock.rising, clock.slew)
        release = Edge(release.middle + shift, release.rising, release.slew)
        return {self.function.clock: [clock], self.control: [release]}

    def trial(self, swept, related_slew, constrained_slew, waveforms):
        edges = self.edges(swept, related_slew, constrained_slew, waveforms)
        last = max(waveforms.end(edge) for edge_list in edges.values() for edge in edge_list)
        sample = last + SAMPLE_AFTER
        clock_edge = edges[self.function.clock][0]
        expected = self.captured_output if self.kind == "recovery" else self.asserted_output
        return {
            "edges": edges,
            "sample": sample,
            "stop": sample + 0.05 * NS,
            "hold_from": 0.2 * NS,
            "output": self.function.output,
            "output_rising": self.captured_output,
            "clock_middle": clock_edge.middle,
            "expected": expected,
        }

    def passes(self, measures, vdd):
        band = RAIL_BAND * vdd
        if self.kind == "recovery":
            target = vdd if self.captured_output else 0.0
            return abs(measures["final"] - target) < band
        target = vdd if self.asserted_output else 0.0
        return (
            abs(measures["final"] - target) < band
            and abs(measures["highest"] - target) < band
            and abs(measures["lowest"] - target) < band
        )


def control_arcs(structure, timing_type, control, degrade_pct):
    function = flop(structure)
    if control not in function.controls:
        raise ArcError(f"{control} is not a clear or preset pin of the flop")
    kind = "recovery" if timing_type in RECOVERY else "removal" if timing_type in REMOVAL else None
    if kind is None:
        raise ArcError(f"{timing_type} is not a recovery or removal arc")
    expected_edge = timing_type.endswith("_rising")
    if expected_edge != function.clock_rising:
        raise ArcError(f"{timing_type} does not match the flop's clock edge")
    _, asserted_state = function.controls[control]
    fixed = {}
    for pin in function.controls:
        active_high, _ = function.controls[pin]
        fixed[pin] = not active_high
    fixed[function.clock] = True
    states = data_states(function, not asserted_state, fixed)
    arcs = []
    for values in states:
        state = {pin: values[pin] for pin in function.inputs if pin not in fixed}
        arcs.append(ControlArc(kind, control, function, state, degrade_pct))
    return arcs


def state_label(state):
    return " ".join(f"{pin}={int(level)}" for pin, level in sorted(state.items()))


# minimum pulse width

PREPARE_SLEW = 0.01 * NS
PREPARE_STEP = 1.0 * NS
WIDE_PULSE = 2.0 * NS


@dataclass(frozen=True)
class PulseArc:
    pin: str
    high: bool
    function: Flop
    state: dict
    degrade_pct: float
    kind: str = "pulse"

    @property
    def role(self):
        if self.pin == self.function.clock:
            return "clock"
        if self.pin in self.function.controls:
            active_high, _ = self.function.controls[self.pin]
            return "assert" if self.high == active_high else "release"
        raise ArcError(f"{self.pin} is neither the clock nor a control of the flop")

    @property
    def has_pushout(self):
        return self.role != "release"

    @property
    def idle_level(self):
        return not self.high

    def expected_output(self):
        """The level of Q after a pulse that did its work."""
        if self.role == "clock":
            captured = evaluate(self.function.next_state, dict(self.state, **self._deasserted()))
            return captured != self.function.output_inverted
        _, asserted_state = self.function.controls[self.pin]
        return asserted_state != self.function.output_inverted

    def _deasserted(self):
        return {pin: not active_high for pin, (active_high, _) in self.function.controls.items()}

    def _data(self):
        return {pin: level for pin, level in self.state.items() if pin != self.function.clock}

    def plan(self, width, slew, waveforms):
        """Edges of every pin: a preparation that sets Q to the other level, then the pulse."""
        edges = {}
        levels = {}
        time = 0.3 * NS
        expected = self.expected_output()
        old_state = (not expected) != self.function.output_inverted
        for pin in self.function.inputs:
            edges[pin] = []
        for pin, (active_high, _) in self.function.controls.items():
            levels[pin] = not active_high
        data = self._data()
        clock = self.function.clock
        active = self.function.clock_rising
        if self.role == "clock":
            # the control that sets the old state, if any, else a capture of the old data
            setter = next(
                (pin for pin, (_, state) in self.function.controls.items() if state == old_state), None
            )
            levels[clock] = self.idle_level
            for pin, level in data.items():
                levels[pin] = level
            if setter is not None:
                active_high, _ = self.function.controls[setter]
                levels[setter] = active_high
                edges[setter].append(self._edge(time, not active_high, waveforms))
                time += PREPARE_STEP
            else:
                old_data = self._data_for(not expected)
                for pin, level in old_data.items():
                    levels[pin] = level
                levels[clock] = not active
                edges[clock].append(self._edge(time, active, waveforms))
                time += PREPARE_STEP
                for pin in data:
                    if data[pin] != old_data[pin]:
                        edges[pin].append(self._edge(time, data[pin], waveforms))
                time += PREPARE_STEP
                if self.idle_level != active:
                    edges[clock].append(self._edge(time, not active, waveforms))
                    time += PREPARE_STEP
        else:
            active_high, _ = self.function.controls[self.pin]
            for pin, level in data.items():
                levels[pin] = level
            clock_level = self.state[clock]
            if self.role == "assert":
                # capture the level opposite to the one the control sets
                levels[clock] = not active
                edges[clock].append(self._edge(time, active, waveforms))
                time += PREPARE_STEP
                if clock_level != active:
                    edges[clock].append(self._edge(time, not active, waveforms))
                    time += PREPARE_STEP
                levels[self.pin] = not active_high
            else:
                levels[clock] = clock_level
                levels[self.pin] = active_high
        first = self._placed(time, self.high, slew, waveforms)
        second = Edge(first.middle + width, not self.high, slew)
        edges[self.pin].append(first)
        edges[self.pin].append(second)
        end = waveforms.end(second)
        sample = end + SAMPLE_AFTER
        causing = first if self.role in ("assert", "release") else (first if self.high == active else second)
        return {
            "levels": levels,
            "edges": edges,
            "sample": sample,
            "stop": sample + 0.05 * NS,
            "hold_from": waveforms.start(first),
            "output": self.function.output,
            "output_rising": expected,
            "expected": expected,
            "cause_middle": causing.middle,
        }

    def _data_for(self, wanted):
        """Levels of the data pins under which a capture sets Q to the wanted level."""
        free = list(self._data())
        for levels in itertools.product((False, True), repeat=len(free)):
            values = dict(self._deasserted(), **dict(zip(free, levels)))
            if (evaluate(self.function.next_state, values) != self.function.output_inverted) == wanted:
                return dict(zip(free, levels))
        raise ArcError(f"no data state gives {self.function.output}={int(wanted)}")

    def _edge(self, start, rising, waveforms):
        return self._placed(start, rising, PREPARE_SLEW, waveforms)

    @staticmethod
    def _placed(start, rising, slew, waveforms):
        ramp = waveforms.ramp(Edge(0.0, rising, slew))
        return Edge(start + ramp * waveforms.crossing_fraction(rising), rising, slew)

    def passes(self, measures, vdd):
        band = RAIL_BAND * vdd
        target = vdd if self.expected_output() else 0.0
        if self.role == "release":
            return all(abs(measures[name] - target) < band for name in ("final", "highest", "lowest"))
        return abs(measures["final"] - target) < band


def pulse_arcs(structure, pin, high, degrade_pct):
    function = flop(structure)
    if pin == function.clock:
        states = []
        for wanted in (False, True):
            fixed = {other: not active_high for other, (active_high, _) in function.controls.items()}
            fixed[function.clock] = True
            for values in data_states(function, wanted, fixed):
                states.append({name: values[name] for name in function.inputs if name not in fixed})
        return [PulseArc(pin, high, function, state, degrade_pct) for state in states]
    if pin in function.controls:
        _, asserted_state = function.controls[pin]
        data_pins = [name for name in function.inputs if name != function.clock and name not in function.controls]
        arcs = []
        for clock_level in (False, True):
            state = {name: not asserted_state for name in data_pins}
            state[function.clock] = clock_level
            arcs.append(PulseArc(pin, high, function, state, degrade_pct))
        return arcs
    raise ArcError(f"{pin} is neither the clock nor a control of the flop")
