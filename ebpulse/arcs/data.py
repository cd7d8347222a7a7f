from dataclasses import dataclass

from ebpulse.arcs.function import (
    ArcError,
    Flop,
    Latch,
    data_state_levels,
    evaluate,
    released_levels,
    sequential,
    steering_states,
)
from ebpulse.arcs.trial import (
    NS,
    PREPARE_SLEW,
    PREPARE_STEP,
    SAMPLE_AFTER,
    held,
    output_lines,
    outputs_pass,
    placed_edge,
    shifted_edges,
    two_edge_trial,
)
from ebpulse.simulation.decks import Edge

# setup and hold of the data pins

SETUP = ("setup_rising", "setup_falling")
HOLD = ("hold_rising", "hold_falling")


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
        return evaluate(self.function.next_state, data_state_levels(self.function, self.state, self.pin, level))

    def outputs(self):
        levels = self.function.outputs(self.captured())
        return output_lines(levels, levels)

    def trial(self, swept, related_slew, constrained_slew, waveforms):
        function = self.function
        clock = function.clock
        active = function.clock_rising
        stored = not self.captured()
        # the prepared capture stores the other level, from the data's level before its edge for setup and after it for hold
        prepared = not self.rising if self.kind == "setup" else self.rising
        levels = dict(released_levels(function), **self.state)
        levels[self.pin] = prepared
        levels[clock] = not active
        if evaluate(function.next_state, data_state_levels(function, self.state, self.pin, prepared)) != stored:
            raise ArcError(f"the capture ahead of {self.kind} of {self.pin} does not store {int(stored)}")
        edges = {pin: [] for pin in function.inputs}
        time = 0.3 * NS
        edges[clock].append(placed_edge(time, active, PREPARE_SLEW, waveforms))
        time += PREPARE_STEP
        edges[clock].append(placed_edge(time, not active, PREPARE_SLEW, waveforms))
        time += PREPARE_STEP
        if prepared == self.rising:
            edges[self.pin].append(placed_edge(time, not self.rising, PREPARE_SLEW, waveforms))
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
        return outputs_pass(self, measures, vdd, whole=False)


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
        return evaluate(self.function.data_in, data_state_levels(self.function, self.state, self.pin, level))

    outputs = DataArc.outputs

    def initial_levels(self):
        levels = dict(released_levels(self.function), **self.state)
        levels[self.pin] = not self.rising
        levels[self.function.enable] = self.function.enable_high
        return levels

    def edges(self, swept, related_slew, constrained_slew, waveforms):
        # setup sweeps data edge to closing edge, hold closing edge to data edge
        closing = Edge(0.0, not self.function.enable_high, related_slew)
        data = Edge(-swept if self.kind == "setup" else swept, self.rising, constrained_slew)
        placed = shifted_edges({self.function.enable: closing, self.pin: data}, waveforms)
        return {pin: [edge] for pin, edge in placed.items()}

    def trial(self, swept, related_slew, constrained_slew, waveforms):
        setup = two_edge_trial(self, swept, related_slew, constrained_slew, waveforms, self.pin)
        return dict(setup, output_rising=self.captured() != self.function.output_inverted)

    def passes(self, measures, vdd):
        return outputs_pass(self, measures, vdd, whole=self.kind == "hold")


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
