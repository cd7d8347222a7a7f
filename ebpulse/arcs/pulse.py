import itertools
from dataclasses import dataclass

from ebpulse.arcs.function import ArcError, Flop, Latch, data_states, evaluate, first_levels, released_levels, sequential
from ebpulse.arcs.trial import NS, PREPARE_SLEW, PREPARE_STEP, SAMPLE_AFTER, output_lines, outputs_pass, placed_edge
from ebpulse.simulation.decks import Edge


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
        return released_levels(self.function)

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
        first = placed_edge(time, self.high, slew, waveforms)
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
        return output_lines(levels, levels)

    def _data_for(self, wanted):
        """Levels of the data pins under which a capture sets Q to the wanted level."""
        state = wanted != self.function.output_inverted
        levels = first_levels(list(self._data()), self._deasserted(), self.function.next_state, state)
        if levels is None:
            raise ArcError(f"no data state gives {self.function.output}={int(wanted)}")
        return levels

    def _edge(self, start, rising, waveforms):
        return placed_edge(start, rising, PREPARE_SLEW, waveforms)

    def passes(self, measures, vdd):
        return outputs_pass(self, measures, vdd, whole=self.role == "release")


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
        return evaluate(self.function.data_in, dict(data, **released_levels(self.function)))

    def final_state(self):
        if self.role in ("assert", "release"):
            return self.function.controls[self.pin][1]
        return self.data_state(self.state)

    def expected_output(self):
        return self.final_state() != self.function.output_inverted

    def outputs(self):
        levels = self.function.outputs(self.final_state())
        return output_lines(levels, levels)

    def _opposite_data(self, wanted):
        """Levels of the data pins under which the open latch holds the wanted state."""
        levels = first_levels(list(self.state), released_levels(self.function), self.function.data_in, wanted)
        if levels is None:
            raise ArcError(f"no data state gives {self.function.output} the state {int(wanted)}")
        return levels

    def plan(self, width, slew, waveforms):
        enable = self.function.enable
        opened = self.function.enable_high
        levels = dict(released_levels(self.function), **self.state)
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
            edges[enable].append(placed_edge(time, opened, PREPARE_SLEW, waveforms))
            time += PREPARE_STEP
            edges[enable].append(placed_edge(time, not opened, PREPARE_SLEW, waveforms))
            time += PREPARE_STEP
            moved = [pin for pin in self.state if self.state[pin] != old[pin]]
            for pin in moved:
                edges[pin].append(placed_edge(time, self.state[pin], PREPARE_SLEW, waveforms))
            if moved:
                time += PREPARE_STEP
        first = placed_edge(time, self.high, slew, waveforms)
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
        return outputs_pass(self, measures, vdd, whole=self.role in ("keep", "release"))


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
