import itertools
from dataclasses import dataclass

from ebpulse.arcs.function import ArcError, Flop, Latch, evaluate, flop, sequential
from ebpulse.simulation.decks import Edge

NS = 1e-9
SAMPLE_AFTER = 2.0 * NS
FAR_AHEAD = 2.0 * NS
RAIL_BAND = 0.1
STEP = 10e-12
CAPACITANCE_SLEW = 0.05 * NS
CAPACITANCE_SETTLE = 1.0 * NS


def judged(measures, vdd, outputs, whole):
    """Whether every output ends within the rail band of its level, and, where whole is set, stays there."""
    band = RAIL_BAND * vdd
    names = ("final", "highest", "lowest") if whole else ("final",)
    for position, (_, level) in enumerate(outputs):
        target = vdd if level else 0.0
        suffix = measure_suffix(position)
        if any(abs(measures[name + suffix] - target) >= band for name in names):
            return False
    return True


def held(measures, vdd, outputs):
    """Whether every output ends within the rail band of its level and, once there, never leaves it.

    The output starts at the other level, so it leaves the band only by crossing the band's inner
    edge back (the leave measure) or by passing beyond the rail by more than the band."""
    if not judged(measures, vdd, outputs, whole=False):
        return False
    band = RAIL_BAND * vdd
    for position, (_, level) in enumerate(outputs):
        suffix = measure_suffix(position)
        far = measures[("highest" if level else "lowest") + suffix]
        if measures["leave" + suffix] is not None or abs(far - (vdd if level else 0.0)) >= band:
            return False
    return True


def band_edge(level, vdd):
    """The inner edge of the rail band of a level, and the sense in which the output leaves the band there."""
    return (vdd * (1 - RAIL_BAND), "fall") if level else (vdd * RAIL_BAND, "rise")


def measure_suffix(position):
    return "" if position == 0 else f"_{position + 1}"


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


# recovery and removal

RECOVERY = ("recovery_rising", "recovery_falling")
REMOVAL = ("removal_rising", "removal_falling")


def _shifted(edges, waveforms):
    """The edges moved together so that the earliest starts 0.3 ns into the transient."""
    earliest = min(waveforms.start(edge) for edge in edges.values())
    shift = 0.3 * NS - earliest
    return {pin: Edge(edge.middle + shift, edge.rising, edge.slew) for pin, edge in edges.items()}


def _two_edges(arc, swept, related_slew, constrained_slew, waveforms, cause):
    """One trial of an arc that times one edge against another, with the delay taken from the cause's edge."""
    edges = arc.edges(swept, related_slew, constrained_slew, waveforms)
    sample = max(waveforms.end(edge) for edge_list in edges.values() for edge in edge_list) + SAMPLE_AFTER
    outputs = arc.outputs()
    return {
        "levels": arc.initial_levels(),
        "edges": edges,
        "sample": sample,
        "stop": sample + 0.05 * NS,
        "hold_from": 0.2 * NS,
        "output": arc.function.output,
        "output_rising": outputs[0]["level"],
        "outputs": outputs,
        "cause_middle": edges[cause][0].middle,
        "expected": outputs[0]["level"],
    }


def _outputs_pass(arc, measures, vdd, whole):
    return judged(measures, vdd, [(line["pin"], line["level"]) for line in arc.outputs()], whole)


def _output_lines(levels, senses):
    return [{"pin": pin, "level": level, "rising": rising} for (pin, level), (_, rising) in zip(levels, senses)]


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
    def asserted_state(self):
        return self.function.controls[self.control][1]

    @property
    def asserted_output(self):
        return self.asserted_state != self.function.output_inverted

    @property
    def captured_output(self):
        return (not self.asserted_state) != self.function.output_inverted

    @property
    def has_pushout(self):
        return self.kind == "recovery"

    @property
    def clock_level(self):
        """The clock's level before the arc's edges: idle ahead of a flop's edge, open ahead of a latch's closing."""
        return self.function.enable_high if isinstance(self.function, Latch) else self.function.idle_clock

    def initial_levels(self):
        levels = {}
        for pin in self.function.inputs:
            if pin == self.function.clock:
                levels[pin] = self.clock_level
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
        placed = _shifted({self.function.clock: clock, self.control: release}, waveforms)
        return {pin: [edge] for pin, edge in placed.items()}

    def outputs(self):
        state = (not self.asserted_state) if self.kind == "recovery" else self.asserted_state
        return _output_lines(self.function.outputs(state), self.function.outputs(not self.asserted_state))

    def trial(self, swept, related_slew, constrained_slew, waveforms):
        setup = _two_edges(self, swept, related_slew, constrained_slew, waveforms, self.function.clock)
        return dict(setup, output_rising=self.captured_output, clock_middle=setup["cause_middle"])

    def passes(self, measures, vdd):
        return _outputs_pass(self, measures, vdd, whole=self.kind == "removal")


@dataclass(frozen=True)
class LatchControlArc:
    """Recovery and removal of a latch's control against the closing edge of its enable.

    Q is judged after closing on the control's own path: the transparent latch passes the release
    to Q before closing, so the push-out delay runs from the release, never from the enable."""

    kind: str
    control: str
    function: Latch
    state: dict
    degrade_pct: float

    release_rising = ControlArc.release_rising
    asserted_state = ControlArc.asserted_state
    captured_output = ControlArc.captured_output
    has_pushout = ControlArc.has_pushout
    clock_level = ControlArc.clock_level
    initial_levels = ControlArc.initial_levels
    outputs = ControlArc.outputs

    def edges(self, swept, related_slew, constrained_slew, waveforms):
        # recovery sweeps release to closing edge, removal closing edge to release
        closing = Edge(0.0, not self.function.enable_high, related_slew)
        release = Edge(-swept if self.kind == "recovery" else swept, self.release_rising, constrained_slew)
        placed = _shifted({self.function.enable: closing, self.control: release}, waveforms)
        return {pin: [edge] for pin, edge in placed.items()}

    def trial(self, swept, related_slew, constrained_slew, waveforms):
        setup = _two_edges(self, swept, related_slew, constrained_slew, waveforms, self.control)
        return dict(setup, output_rising=self.captured_output)

    def passes(self, measures, vdd):
        return _outputs_pass(self, measures, vdd, whole=self.kind == "removal")


def _released(function):
    return {pin: not active_high for pin, (active_high, _) in function.controls.items()}


def _first_levels(pins, fixed, expression, wanted):
    """The first levels of pins, counting up from all low, under which the expression with the fixed
    levels gives the wanted value, or None."""
    for levels in itertools.product((False, True), repeat=len(pins)):
        values = dict(zip(pins, levels))
        if evaluate(expression, dict(fixed, **values)) == wanted:
            return values
    return None


def control_arcs(structure, timing_type, control, degrade_pct):
    function = sequential(structure)
    if control not in function.controls:
        raise ArcError(f"{control} is not a clear or preset pin of the {'latch' if isinstance(function, Latch) else 'flop'}")
    kind = "recovery" if timing_type in RECOVERY else "removal" if timing_type in REMOVAL else None
    if kind is None:
        raise ArcError(f"{timing_type} is not a recovery or removal arc")
    expected_edge = timing_type.endswith("_rising")
    if isinstance(function, Latch):
        # a latch's controls are timed against its closing edge
        if expected_edge != (not function.enable_high):
            raise ArcError(f"{timing_type} does not match the latch's closing edge")
        arc_class = LatchControlArc
    else:
        if expected_edge != function.clock_rising:
            raise ArcError(f"{timing_type} does not match the flop's clock edge")
        arc_class = ControlArc
    _, asserted_state = function.controls[control]
    fixed = _released(function)
    fixed[function.clock] = True
    states = data_states(function, not asserted_state, fixed)
    arcs = []
    for values in states:
        state = {pin: values[pin] for pin in function.inputs if pin not in fixed}
        arcs.append(arc_class(kind, control, function, state, degrade_pct))
    return arcs


# setup and hold of the data pins

SETUP = ("setup_rising", "setup_falling")
HOLD = ("hold_rising", "hold_falling")


def _levels_of(function, state, pin, level):
    return dict(_released(function), **dict(state, **{pin: level}))


@dataclass(frozen=True)
class DataArc:
    """One edge of a data pin against a flop's capturing edge, with the other data pins at the state's levels.

    Setup captures the level after the data edge and hold the level before it. A capture ahead of
    the timed edges stores the other level, so that Q moves on the timed clock edge and its
    clock-to-Q delay can be pushed out."""

    kind: str
    pin: str
    rising: bool
    function: Flop
    state: dict
    degrade_pct: float

    @property
    def has_pushout(self):
        return True

    def captured(self):
        level = self.rising if self.kind == "setup" else not self.rising
        return evaluate(self.function.next_state, _levels_of(self.function, self.state, self.pin, level))

    def outputs(self):
        levels = self.function.outputs(self.captured())
        return _output_lines(levels, levels)

    def trial(self, swept, related_slew, constrained_slew, waveforms):
        function = self.function
        clock = function.clock
        active = function.clock_rising
        stored = not self.captured()
        # the prepared capture stores the other level, from the data's level before its edge for setup and after it for hold
        prepared = not self.rising if self.kind == "setup" else self.rising
        levels = dict(_released(function), **self.state)
        levels[self.pin] = prepared
        levels[clock] = not active
        if evaluate(function.next_state, _levels_of(function, self.state, self.pin, prepared)) != stored:
            raise ArcError(f"the capture ahead of {self.kind} of {self.pin} does not store {int(stored)}")
        edges = {pin: [] for pin in function.inputs}
        time = 0.3 * NS
        edges[clock].append(PulseArc._placed(time, active, PREPARE_SLEW, waveforms))
        time += PREPARE_STEP
        edges[clock].append(PulseArc._placed(time, not active, PREPARE_SLEW, waveforms))
        time += PREPARE_STEP
        if prepared == self.rising:
            edges[self.pin].append(PulseArc._placed(time, not self.rising, PREPARE_SLEW, waveforms))
            time += PREPARE_STEP
        # setup sweeps data edge to clock edge, hold clock edge to data edge
        timed = {clock: Edge(0.0, active, related_slew),
                 self.pin: Edge(-swept if self.kind == "setup" else swept, self.rising, constrained_slew)}
        shift = time - min(waveforms.start(edge) for edge in timed.values())
        for pin, edge in timed.items():
            edges[pin].append(Edge(edge.middle + shift, edge.rising, edge.slew))
        sample = max(waveforms.end(edge_list[-1]) for edge_list in edges.values() if edge_list) + SAMPLE_AFTER
        outputs = self.outputs()
        return {
            "levels": levels,
            "edges": edges,
            "sample": sample,
            "stop": sample + 0.05 * NS,
            "hold_from": time,
            "output": function.output,
            "output_rising": outputs[0]["level"],
            "outputs": outputs,
            "cause_middle": edges[clock][-1].middle,
            "expected": outputs[0]["level"],
            "guarded": self.kind == "hold",
        }

    def passes(self, measures, vdd):
        if self.kind == "hold":
            return held(measures, vdd, [(line["pin"], line["level"]) for line in self.outputs()])
        return _outputs_pass(self, measures, vdd, whole=False)


@dataclass(frozen=True)
class LatchDataArc:
    """One edge of D against the closing edge of a latch's enable.

    The open latch passes D to Q, so setup is judged by Q after closing and pushed out on D's own
    path to Q. Hold keeps the old D: Q holds it from the start of the trial to the sample."""

    kind: str
    pin: str
    rising: bool
    function: Latch
    state: dict
    degrade_pct: float

    @property
    def has_pushout(self):
        return self.kind == "setup"

    def captured(self):
        level = self.rising if self.kind == "setup" else not self.rising
        return evaluate(self.function.data_in, _levels_of(self.function, self.state, self.pin, level))

    outputs = DataArc.outputs

    def initial_levels(self):
        levels = dict(_released(self.function), **self.state)
        levels[self.pin] = not self.rising
        levels[self.function.enable] = self.function.enable_high
        return levels

    def edges(self, swept, related_slew, constrained_slew, waveforms):
        # setup sweeps data edge to closing edge, hold closing edge to data edge
        closing = Edge(0.0, not self.function.enable_high, related_slew)
        data = Edge(-swept if self.kind == "setup" else swept, self.rising, constrained_slew)
        placed = _shifted({self.function.enable: closing, self.pin: data}, waveforms)
        return {pin: [edge] for pin, edge in placed.items()}

    def trial(self, swept, related_slew, constrained_slew, waveforms):
        setup = _two_edges(self, swept, related_slew, constrained_slew, waveforms, self.pin)
        return dict(setup, output_rising=self.captured() != self.function.output_inverted)

    def passes(self, measures, vdd):
        return _outputs_pass(self, measures, vdd, whole=self.kind == "hold")


def steering_states(function, pin):
    """Every state of the other data pins in which the level of pin changes what is stored."""
    others = [name for name in function.inputs if name not in (pin, function.clock) and name not in function.controls]
    states = []
    for levels in itertools.product((False, True), repeat=len(others)):
        state = dict(zip(others, levels))
        if evaluate(function.next_state, _levels_of(function, state, pin, False)) != evaluate(
            function.next_state, _levels_of(function, state, pin, True)
        ):
            states.append(state)
    return states


def data_arcs(structure, timing_type, pin, table, degrade_pct):
    """Every state of the other data pins in which the constrained edge of pin changes what is stored."""
    function = sequential(structure)
    kind = "setup" if timing_type in SETUP else "hold" if timing_type in HOLD else None
    if kind is None:
        raise ArcError(f"{timing_type} is not a setup or hold arc")
    if table not in ("rise_constraint", "fall_constraint"):
        raise ArcError(f"{table} is not a constraint table")
    if pin == function.clock or pin in function.controls or pin not in function.inputs:
        raise ArcError(f"{pin} is not a data pin of the {'latch' if isinstance(function, Latch) else 'flop'}")
    latch_cell = isinstance(function, Latch)
    capturing = (not function.enable_high) if latch_cell else function.clock_rising
    if timing_type.endswith("_rising") != capturing:
        raise ArcError(f"{timing_type} does not match the {'latch' if latch_cell else 'flop'}'s capturing edge")
    rising = table == "rise_constraint"
    arc_class = LatchDataArc if latch_cell else DataArc
    arcs = [arc_class(kind, pin, rising, function, state, degrade_pct) for state in steering_states(function, pin)]
    if not arcs:
        raise ArcError(f"no state lets an edge of {pin} change what the {'latch' if latch_cell else 'flop'} stores")
    return arcs


# release of one control against the release of the other

NON_SEQUENTIAL = {
    "non_seq_setup_rising": ("setup", True),
    "non_seq_setup_falling": ("setup", False),
    "non_seq_hold_rising": ("hold", True),
    "non_seq_hold_falling": ("hold", False),
}


@dataclass(frozen=True)
class NonSequentialArc:
    """Release of the constrained control against the release of the related one, from both asserted.

    Setup sweeps the constrained release ahead of the related one, so the related control, still
    asserted, sets the final state; hold sweeps it behind, so the constrained control sets it."""

    kind: str
    control: str
    related: str
    function: Flop
    state: dict
    degrade_pct: float

    @property
    def has_pushout(self):
        return False

    def _release_rising(self, pin):
        active_high, _ = self.function.controls[pin]
        return not active_high

    def final_state(self):
        setter = self.related if self.kind == "setup" else self.control
        return self.function.controls[setter][1]

    def initial_levels(self):
        levels = {}
        for pin in self.function.inputs:
            if pin in (self.control, self.related):
                levels[pin] = self.function.controls[pin][0]
            elif pin in self.function.controls:
                levels[pin] = not self.function.controls[pin][0]
            else:
                levels[pin] = self.state[pin]
        return levels

    def edges(self, swept, related_slew, constrained_slew, waveforms):
        related = Edge(0.0, self._release_rising(self.related), related_slew)
        constrained = Edge(-swept if self.kind == "setup" else swept, self._release_rising(self.control), constrained_slew)
        placed = _shifted({self.related: related, self.control: constrained}, waveforms)
        return {pin: [edge] for pin, edge in placed.items()}

    def outputs(self):
        levels = self.function.outputs(self.final_state())
        return _output_lines(levels, levels)

    def trial(self, swept, related_slew, constrained_slew, waveforms):
        return _two_edges(self, swept, related_slew, constrained_slew, waveforms, self.related)

    def passes(self, measures, vdd):
        return _outputs_pass(self, measures, vdd, whole=False)


def non_sequential_arcs(structure, timing_type, control, related, table, degrade_pct):
    function = flop(structure)
    if timing_type not in NON_SEQUENTIAL:
        raise ArcError(f"{timing_type} is not a non-sequential arc")
    kind, related_rising = NON_SEQUENTIAL[timing_type]
    for pin in (control, related):
        if pin not in function.controls:
            raise ArcError(f"{pin} is not a clear or preset pin of the flop")
    if control == related:
        raise ArcError(f"{timing_type} of {control} is related to itself")
    if (not function.controls[related][0]) != related_rising:
        raise ArcError(f"{timing_type} does not match the release of {related}")
    if (not function.controls[control][0]) != (table == "rise_constraint"):
        raise ArcError(f"the {table} of {timing_type} does not match the release of {control}")
    if function.both_asserted is None:
        raise ArcError("the ff group gives no level for both controls asserted (clear_preset_var1 and _var2)")
    # the clock is still, so its level and the data that the master latch sees are the states
    data_pins = [pin for pin in function.inputs if pin not in function.controls]
    arcs = []
    for levels in itertools.product((False, True), repeat=len(data_pins)):
        arcs.append(NonSequentialArc(kind, control, related, function, dict(zip(data_pins, levels)), degrade_pct))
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
        return _released(self.function)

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
            "outputs": self.outputs(),
            "expected": expected,
            "cause_middle": causing.middle,
        }

    def outputs(self):
        levels = self.function.outputs(self.expected_output() != self.function.output_inverted)
        return _output_lines(levels, levels)

    def _data_for(self, wanted):
        """Levels of the data pins under which a capture sets Q to the wanted level."""
        state = wanted != self.function.output_inverted
        levels = _first_levels(list(self._data()), self._deasserted(), self.function.next_state, state)
        if levels is None:
            raise ArcError(f"no data state gives {self.function.output}={int(wanted)}")
        return levels

    def _edge(self, start, rising, waveforms):
        return self._placed(start, rising, PREPARE_SLEW, waveforms)

    @staticmethod
    def _placed(start, rising, slew, waveforms):
        ramp = waveforms.ramp(Edge(0.0, rising, slew))
        return Edge(start + ramp * waveforms.crossing_fraction(rising), rising, slew)

    def passes(self, measures, vdd):
        return _outputs_pass(self, measures, vdd, whole=self.role == "release")


@dataclass(frozen=True)
class LatchPulseArc:
    """A pulse on a latch's enable or control.

    A pulse that opens the latch transfers new data to Q. A pulse that closes it briefly has no
    transfer to complete, so it is judged by Q keeping the data through it. Control pulses are taken
    with the latch closed: while it is open, a release passes D to Q, which is its function."""

    pin: str
    high: bool
    function: Latch
    state: dict
    degrade_pct: float
    kind: str = "pulse"

    @property
    def role(self):
        if self.pin == self.function.enable:
            return "open" if self.high == self.function.enable_high else "keep"
        if self.pin in self.function.controls:
            active_high, _ = self.function.controls[self.pin]
            return "assert" if self.high == active_high else "release"
        raise ArcError(f"{self.pin} is neither the enable nor a control of the latch")

    @property
    def has_pushout(self):
        return self.role in ("open", "assert")

    @property
    def idle_level(self):
        return not self.high

    def data_state(self, data):
        return evaluate(self.function.data_in, dict(data, **_released(self.function)))

    def final_state(self):
        if self.role in ("assert", "release"):
            return self.function.controls[self.pin][1]
        return self.data_state(self.state)

    def expected_output(self):
        return self.final_state() != self.function.output_inverted

    def outputs(self):
        levels = self.function.outputs(self.final_state())
        return _output_lines(levels, levels)

    def _opposite_data(self, wanted):
        """Levels of the data pins under which the open latch holds the wanted state."""
        levels = _first_levels(list(self.state), _released(self.function), self.function.data_in, wanted)
        if levels is None:
            raise ArcError(f"no data state gives {self.function.output} the state {int(wanted)}")
        return levels

    def plan(self, width, slew, waveforms):
        enable = self.function.enable
        opened = self.function.enable_high
        levels = dict(_released(self.function), **self.state)
        edges = {pin: [] for pin in self.function.inputs}
        time = 0.3 * NS
        if self.role == "keep":
            levels[enable] = opened
        elif self.role == "release":
            levels[enable] = not opened
            levels[self.pin] = self.function.controls[self.pin][0]
        else:
            # open the latch on data that gives the other state, close it, then set the data of the state
            old = self._opposite_data(not self.final_state())
            levels.update(old)
            levels[enable] = not opened
            edges[enable].append(PulseArc._placed(time, opened, PREPARE_SLEW, waveforms))
            time += PREPARE_STEP
            edges[enable].append(PulseArc._placed(time, not opened, PREPARE_SLEW, waveforms))
            time += PREPARE_STEP
            moved = [pin for pin in self.state if self.state[pin] != old[pin]]
            for pin in moved:
                edges[pin].append(PulseArc._placed(time, self.state[pin], PREPARE_SLEW, waveforms))
            if moved:
                time += PREPARE_STEP
        first = PulseArc._placed(time, self.high, slew, waveforms)
        second = Edge(first.middle + width, not self.high, slew)
        edges[self.pin] += [first, second]
        sample = waveforms.end(second) + SAMPLE_AFTER
        outputs = self.outputs()
        return {
            "levels": levels,
            "edges": edges,
            "sample": sample,
            "stop": sample + 0.05 * NS,
            "hold_from": waveforms.start(first),
            "output": self.function.output,
            "output_rising": outputs[0]["level"],
            "outputs": outputs,
            "expected": outputs[0]["level"],
            "cause_middle": first.middle,
        }

    def passes(self, measures, vdd):
        return _outputs_pass(self, measures, vdd, whole=self.role in ("keep", "release"))


def latch_pulse_arcs(function, pin, high, degrade_pct):
    data_pins = [name for name in function.inputs if name != function.enable and name not in function.controls]
    if pin != function.enable and pin not in function.controls:
        raise ArcError(f"{pin} is neither the enable nor a control of the latch")
    return [
        LatchPulseArc(pin, high, function, dict(zip(data_pins, levels)), degrade_pct)
        for levels in itertools.product((False, True), repeat=len(data_pins))
    ]


def pulse_arcs(structure, pin, high, degrade_pct):
    function = sequential(structure)
    if isinstance(function, Latch):
        return latch_pulse_arcs(function, pin, high, degrade_pct)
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
        return _released(self.function)

    def new_state(self):
        if self.role == "clock":
            return evaluate(self.function.next_state, dict(self._data(), **self._released()))
        return self.function.controls[self.pin][1]

    def _data(self):
        return {pin: level for pin, level in self.state.items() if pin != self.function.clock}

    def _captures(self, wanted):
        """Levels of the data pins under which a capture stores the wanted state."""
        levels = _first_levels(list(self._data()), self._released(), self.function.next_state, wanted)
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
        edges[clock].append(PulseArc._placed(time, active, PREPARE_SLEW, waveforms))
        # the capture drives the point's load, so the output settles for as long as the timed edge's own does
        time += PREPARE_STEP + load * DELAY_SETTLE_PER_FARAD
        if self.role == "clock" or self.state[clock] != active:
            edges[clock].append(PulseArc._placed(time, not active, PREPARE_SLEW, waveforms))
            time += PREPARE_STEP
        moved = [pin for pin, level in self._data().items() if level != old[pin]]
        for pin in moved:
            edges[pin].append(PulseArc._placed(time, self._data()[pin], PREPARE_SLEW, waveforms))
        if moved:
            time += PREPARE_STEP
        if self.role == "clock":
            rising = active
        else:
            rising = self.function.controls[self.pin][0]
        return _timed(self, levels, edges, PulseArc._placed(time, rising, slew, waveforms), load, waveforms)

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
    released = _released(function)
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
        levels = _first_levels(list(self._data()), _released(self.function), self.function.data_in, wanted)
        if levels is None:
            raise ArcError(f"no data state gives the latch the state {int(wanted)}")
        return levels

    def new_state(self):
        if self.role == "control":
            return self.function.controls[self.pin][1]
        return evaluate(self.function.data_in, dict(_released(self.function), **self._data()))

    def plan(self, slew, load, waveforms):
        enable = self.function.enable
        opened = self.function.enable_high
        levels = dict(_released(self.function), **self._data())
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
                edges[enable].append(PulseArc._placed(time, opened, PREPARE_SLEW, waveforms))
                time += PREPARE_STEP + load * DELAY_SETTLE_PER_FARAD
                edges[enable].append(PulseArc._placed(time, not opened, PREPARE_SLEW, waveforms))
                time += PREPARE_STEP
                moved = [pin for pin, level in self._data().items() if level != old[pin]]
                for pin in moved:
                    edges[pin].append(PulseArc._placed(time, self._data()[pin], PREPARE_SLEW, waveforms))
                if moved:
                    time += PREPARE_STEP
            if self.role == "enable":
                rising = opened
            else:
                rising = self.function.controls[self.pin][0]
        return _timed(self, levels, edges, PulseArc._placed(time, rising, slew, waveforms), load, waveforms)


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
    released = _released(function)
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
        return _timed(self, levels, edges, PulseArc._placed(0.3 * NS, self.input_rising, slew, waveforms), load, waveforms)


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
