from dataclasses import dataclass

from ebpulse.arcs.function import ArcError, Flop, Latch, data_states, released_levels, sequential
from ebpulse.arcs.trial import output_lines, outputs_pass, shifted_edges, two_edge_trial
from ebpulse.simulation.decks import Edge

# recovery and removal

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
        placed = shifted_edges({self.function.clock: clock, self.control: release}, waveforms)
        return {pin: [edge] for pin, edge in placed.items()}

    def outputs(self):
        state = (not self.asserted_state) if self.kind == "recovery" else self.asserted_state
        return output_lines(self.function.outputs(state), self.function.outputs(not self.asserted_state))

    def trial(self, swept, related_slew, constrained_slew, waveforms):
        setup = two_edge_trial(self, swept, related_slew, constrained_slew, waveforms, self.function.clock)
        return dict(setup, output_rising=self.captured_output, clock_middle=setup["cause_middle"])

    def passes(self, measures, vdd):
        return outputs_pass(self, measures, vdd, whole=self.kind == "removal")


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
        placed = shifted_edges({self.function.enable: closing, self.control: release}, waveforms)
        return {pin: [edge] for pin, edge in placed.items()}

    def trial(self, swept, related_slew, constrained_slew, waveforms):
        setup = two_edge_trial(self, swept, related_slew, constrained_slew, waveforms, self.control)
        return dict(setup, output_rising=self.captured_output)

    def passes(self, measures, vdd):
        return outputs_pass(self, measures, vdd, whole=self.kind == "removal")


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
    fixed = released_levels(function)
    fixed[function.clock] = True
    states = data_states(function, not asserted_state, fixed)
    arcs = []
    for values in states:
        state = {pin: values[pin] for pin in function.inputs if pin not in fixed}
        arcs.append(arc_class(kind, control, function, state, degrade_pct))
    return arcs
