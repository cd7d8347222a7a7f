import itertools
from dataclasses import dataclass

from ebpulse.arcs.function import ArcError, Flop, Latch, evaluate, first_levels, released_levels, sequential
from ebpulse.arcs.trial import NS, PREPARE_SLEW, PREPARE_STEP, judged, placed_edge

# delay and slew of the outputs

DELAY_TYPES = {"rising_edge": "clock", "falling_edge": "clock", "clear": "control", "preset": "control"}
# the output settles in about a nanosecond plus its load's share, 20 ns a picofarad being ample for hd's weakest drives
DELAY_SETTLE = 1.0 * NS
DELAY_SETTLE_PER_FARAD = 20.0 * NS / 1e-12


@dataclass(frozen=True)
class DelayArc:
    """One edge on the clock or a control, timed to one output.

    A capture sets the state that the edge changes, the data pins then take the state's levels,
    and the timed edge follows with the slew of the point. A control edge finds the clock at the
    state's level: the capture leaves it there, so the clock never moves while the data does."""

    pin: str
    output: str
    output_rising: bool
    function: Flop
    state: dict
    kind: str = "delay"

    @property
    def role(self):
        return "clock" if self.pin == self.function.clock else "control"

    @property
    def has_pushout(self):
        return False

    def _released(self):
        return released_levels(self.function)

    def new_state(self):
        if self.role == "clock":
            return evaluate(self.function.next_state, dict(self._data(), **self._released()))
        return self.function.controls[self.pin][1]

    def _data(self):
        return {pin: level for pin, level in self.state.items() if pin != self.function.clock}

    def _captures(self, wanted):
        """Levels of the data pins under which a capture stores the wanted state."""
        levels = first_levels(list(self._data()), self._released(), self.function.next_state, wanted)
        if levels is None:
            raise ArcError(f"no data state stores {int(wanted)} in the flop")
        return levels

    def outputs(self):
        return [{"pin": self.output, "level": self.output_rising, "rising": self.output_rising}]

    def plan(self, slew, load, waveforms):
        clock = self.function.clock
        active = self.function.clock_rising
        old = self._captures(not self.new_state())
        levels = dict(self._released(), **old)
        levels[clock] = not active
        edges = {pin: [] for pin in self.function.inputs}
        time = 0.3 * NS
        edges[clock].append(placed_edge(time, active, PREPARE_SLEW, waveforms))
        # the capture drives the point's load, so the output settles for as long as the timed edge's own does
        time += PREPARE_STEP + load * DELAY_SETTLE_PER_FARAD
        if self.role == "clock" or self.state[clock] != active:
            edges[clock].append(placed_edge(time, not active, PREPARE_SLEW, waveforms))
            time += PREPARE_STEP
        moved = [pin for pin, level in self._data().items() if level != old[pin]]
        for pin in moved:
            edges[pin].append(placed_edge(time, self._data()[pin], PREPARE_SLEW, waveforms))
        if moved:
            time += PREPARE_STEP
        if self.role == "clock":
            rising = active
        else:
            rising = self.function.controls[self.pin][0]
        return _timed(self, levels, edges, placed_edge(time, rising, slew, waveforms), load, waveforms)

    def passes(self, measures, vdd):
        return judged(measures, vdd, [(self.output, self.output_rising)], whole=False)


def _timed(arc, levels, edges, timed, load, waveforms):
    """The trial of a delay arc whose timed edge follows the edges already placed."""
    edges[arc.pin].append(timed)
    sample = waveforms.end(timed) + DELAY_SETTLE + load * DELAY_SETTLE_PER_FARAD
    return {
        "levels": levels,
        "edges": edges,
        "sample": sample,
        "stop": sample + 0.05 * NS,
        "hold_from": waveforms.start(timed),
        "outputs": arc.outputs(),
        "cause_middle": timed.middle,
    }


def delay_arcs(structure, pin, output, timing_type, output_rising, when=None):
    """Every state of the other inputs in which an edge of pin moves output the wanted way."""
    function = sequential(structure)
    if isinstance(function, Latch):
        return latch_delay_arcs(function, pin, output, timing_type, output_rising, when)
    if timing_type not in DELAY_TYPES:
        raise ArcError(f"{timing_type} is not a delay arc of a flop")
    levels = dict(function.outputs(True))
    if output not in levels:
        raise ArcError(f"{output} does not follow the flop's state")
    follows = levels[output]
    data_pins = [name for name in function.inputs if name != function.clock and name not in function.controls]
    released = released_levels(function)
    states = []
    if DELAY_TYPES[timing_type] == "clock":
        if pin != function.clock:
            raise ArcError(f"{timing_type} of {output} is related to {pin}, not to the clock {function.clock}")
        if (timing_type == "rising_edge") != function.clock_rising:
            raise ArcError(f"{timing_type} does not match the flop's clock edge")
        for data in itertools.product((False, True), repeat=len(data_pins)):
            state = dict(zip(data_pins, data))
            stored = evaluate(function.next_state, dict(state, **released))
            if (stored == follows) == output_rising:
                states.append(state)
    else:
        if pin not in function.controls:
            raise ArcError(f"{timing_type} of {output} is related to {pin}, which is no clear or preset pin")
        _, asserted_state = function.controls[pin]
        # clear and preset name the level that the output goes to, so RESET_B presets an inverted output
        driven = asserted_state == follows
        if (timing_type == "preset") != driven:
            raise ArcError(f"{timing_type} of {output} is related to {pin}, which drives {output} to {int(driven)}")
        if driven != output_rising:
            raise ArcError(f"{pin} moves {output} the other way")
        for clock_level in (False, True):
            for data in itertools.product((False, True), repeat=len(data_pins)):
                state = dict(zip(data_pins, data))
                state[function.clock] = clock_level
                states.append(state)
    if when is not None:
        states = [state for state in states if evaluate(when, dict(state, **released))]
    if not states:
        raise ArcError(f"no state moves {output} {'up' if output_rising else 'down'} on an edge of {pin}")
    return [DelayArc(pin, output, output_rising, function, state) for state in states]


@dataclass(frozen=True)
class LatchDelayArc:
    """One edge on a latch's enable, data or control, timed to one output.

    The opening edge of the enable passes the data pins' levels to Q from a latch that stored the
    other state. The data pins' own arc is taken with the latch held open. A control edge finds the
    enable at the state's level, with the other state stored or passed."""

    pin: str
    output: str
    output_rising: bool
    function: Latch
    state: dict
    kind: str = "delay"

    has_pushout = DelayArc.has_pushout
    outputs = DelayArc.outputs
    passes = DelayArc.passes

    @property
    def role(self):
        if self.pin == self.function.enable:
            return "enable"
        return "control" if self.pin in self.function.controls else "data"

    def _data(self):
        return {pin: level for pin, level in self.state.items() if pin != self.function.enable}

    def _stores(self, wanted):
        """Levels of the data pins under which the open latch holds the wanted state."""
        levels = first_levels(list(self._data()), released_levels(self.function), self.function.data_in, wanted)
        if levels is None:
            raise ArcError(f"no data state gives the latch the state {int(wanted)}")
        return levels

    def new_state(self):
        if self.role == "control":
            return self.function.controls[self.pin][1]
        return evaluate(self.function.data_in, dict(released_levels(self.function), **self._data()))

    def plan(self, slew, load, waveforms):
        enable = self.function.enable
        opened = self.function.enable_high
        levels = dict(released_levels(self.function), **self._data())
        edges = {pin: [] for pin in self.function.inputs}
        time = 0.3 * NS
        if self.role == "data":
            levels[enable] = opened
            levels[self.pin] = not self.state[self.pin]
            rising = self.state[self.pin]
        else:
            closed_before = self.role == "enable" or not self.state[enable] == opened
            levels[enable] = opened if not closed_before else not opened
            if closed_before:
                # open on data of the other state, close, then set the state's data
                old = self._stores(not self.new_state())
                levels.update(old)
                edges[enable].append(placed_edge(time, opened, PREPARE_SLEW, waveforms))
                time += PREPARE_STEP + load * DELAY_SETTLE_PER_FARAD
                edges[enable].append(placed_edge(time, not opened, PREPARE_SLEW, waveforms))
                time += PREPARE_STEP
                moved = [pin for pin, level in self._data().items() if level != old[pin]]
                for pin in moved:
                    edges[pin].append(placed_edge(time, self._data()[pin], PREPARE_SLEW, waveforms))
                if moved:
                    time += PREPARE_STEP
            if self.role == "enable":
                rising = opened
            else:
                rising = self.function.controls[self.pin][0]
        return _timed(self, levels, edges, placed_edge(time, rising, slew, waveforms), load, waveforms)


LATCH_DELAY_TYPES = {"rising_edge": "enable", "falling_edge": "enable", "combinational": "data",
                     "clear": "control", "preset": "control"}


def latch_delay_arcs(function, pin, output, timing_type, output_rising, when=None):
    """Every state in which an edge of pin moves a latch's output the wanted way."""
    if timing_type not in LATCH_DELAY_TYPES:
        raise ArcError(f"{timing_type} is not a delay arc of a latch")
    levels = dict(function.outputs(True))
    if output not in levels:
        raise ArcError(f"{output} does not follow the latch's state")
    follows = levels[output]
    released = released_levels(function)
    data_pins = [name for name in function.inputs if name != function.enable and name not in function.controls]
    role = LATCH_DELAY_TYPES[timing_type]
    states = []
    if role == "enable":
        if pin != function.enable:
            raise ArcError(f"{timing_type} of {output} is related to {pin}, not to the enable {function.enable}")
        if (timing_type == "rising_edge") != function.enable_high:
            raise ArcError(f"{timing_type} does not match the latch's opening edge")
        for data in itertools.product((False, True), repeat=len(data_pins)):
            state = dict(zip(data_pins, data))
            if (evaluate(function.data_in, dict(state, **released)) == follows) == output_rising:
                states.append(state)
    elif role == "data":
        if pin not in data_pins:
            raise ArcError(f"{timing_type} of {output} is related to {pin}, which is no data pin of the latch")
        others = [name for name in data_pins if name != pin]
        for data in itertools.product((False, True), repeat=len(others)):
            base = dict(zip(others, data))
            for edge in (True, False):
                before = evaluate(function.data_in, dict(base, **released, **{pin: not edge}))
                after = evaluate(function.data_in, dict(base, **released, **{pin: edge}))
                if before != after and (after == follows) == output_rising:
                    states.append(dict(base, **{pin: edge}))
    else:
        if pin not in function.controls:
            raise ArcError(f"{timing_type} of {output} is related to {pin}, which is no clear or preset pin")
        _, asserted_state = function.controls[pin]
        driven = asserted_state == follows
        if (timing_type == "preset") != driven:
            raise ArcError(f"{timing_type} of {output} is related to {pin}, which drives {output} to {int(driven)}")
        if driven != output_rising:
            raise ArcError(f"{pin} moves {output} the other way")
        for enable_level in (False, True):
            for data in itertools.product((False, True), repeat=len(data_pins)):
                state = dict(zip(data_pins, data))
                # an open latch passes its data, so only data of the other state leaves an edge to time
                if enable_level == function.enable_high and evaluate(function.data_in, dict(state, **released)) == asserted_state:
                    continue
                state[function.enable] = enable_level
                states.append(state)
    if when is not None:
        states = [state for state in states if evaluate(when, dict(state, **released))]
    if not states:
        raise ArcError(f"no state moves {output} {'up' if output_rising else 'down'} on an edge of {pin}")
    return [LatchDelayArc(pin, output, output_rising, function, state) for state in states]


# combinational cells

@dataclass(frozen=True)
class CombinationalArc:
    """One edge on an input of a combinational cell with the other inputs held at the state's levels."""

    pin: str
    output: str
    output_rising: bool
    input_rising: bool
    function: str
    inputs: tuple
    state: dict
    kind: str = "delay"

    has_pushout = DelayArc.has_pushout
    outputs = DelayArc.outputs
    passes = DelayArc.passes

    def plan(self, slew, load, waveforms):
        levels = dict(self.state)
        levels[self.pin] = not self.input_rising
        edges = {pin: [] for pin in self.inputs}
        return _timed(self, levels, edges, placed_edge(0.3 * NS, self.input_rising, slew, waveforms), load, waveforms)


UNATE = {"positive_unate": (True,), "negative_unate": (False,), "non_unate": (True, False)}


def combinational_arcs(structure, pin, output, timing_sense, output_rising, when=None):
    """Every state of the other inputs, and each input edge that the sense allows, that moves the output
    the wanted way."""
    cell = structure.get("name", "the cell")
    if structure.get("sequential"):
        raise ArcError(f"{cell} has a sequential group, so its delays are not combinational")
    pins = {item["name"]: item for item in structure["pins"]}
    function = (pins.get(output) or {}).get("attributes", {}).get("function")
    if function is None:
        raise ArcError(f"{cell}: output {output} has no function")
    inputs = tuple(name for name, item in pins.items() if item["attributes"].get("direction") == "input")
    if pin not in inputs:
        raise ArcError(f"{cell}: {pin} is not an input")
    if timing_sense not in UNATE:
        raise ArcError(f"{cell}: timing_sense {timing_sense!r} is not one of {', '.join(UNATE)}")
    others = [name for name in inputs if name != pin]
    arcs = []
    for levels in itertools.product((False, True), repeat=len(others)):
        state = dict(zip(others, levels))
        if when is not None and not evaluate(when, dict(state, **{pin: True})):
            continue
        for input_rising in (True, False):
            before = evaluate(function, dict(state, **{pin: not input_rising}))
            after = evaluate(function, dict(state, **{pin: input_rising}))
            if before == after or after != output_rising:
                continue
            if (input_rising == output_rising) not in UNATE[timing_sense]:
                continue
            arcs.append(CombinationalArc(pin, output, output_rising, input_rising, function, inputs, state))
    if not arcs:
        raise ArcError(f"{cell}: no state moves {output} {'up' if output_rising else 'down'} on an edge of {pin}")
    return arcs
