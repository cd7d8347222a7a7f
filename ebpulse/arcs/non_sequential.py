import itertools
from dataclasses import dataclass

from ebpulse.arcs.function import ArcError, Flop, flop
from ebpulse.arcs.trial import output_lines, outputs_pass, shifted_edges, two_edge_trial
from ebpulse.simulation.decks import Edge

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
        placed = shifted_edges({self.related: related, self.control: constrained}, waveforms)
        return {pin: [edge] for pin, edge in placed.items()}

    def outputs(self):
        levels = self.function.outputs(self.final_state())
        return output_lines(levels, levels)

    def trial(self, swept, related_slew, constrained_slew, waveforms):
        return two_edge_trial(self, swept, related_slew, constrained_slew, waveforms, self.related)

    def passes(self, measures, vdd):
        return outputs_pass(self, measures, vdd, whole=False)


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
