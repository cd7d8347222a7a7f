import math

import pytest

from ebpulse.arcs.function import ArcError
from ebpulse.arcs.pulse import LatchPulseArc, pulse_arcs
from ebpulse.arcs.trial import FAR_AHEAD, PREPARE_SLEW, PREPARE_STEP, SAMPLE_AFTER
from ebpulse.simulation import search
from ebpulse.characterise.measure import BEND_CLOSURE, Characterisation, each_output, find_bend, within
from ebpulse.characterise.refinement import assemble
from ebpulse.simulation.decks import Edge, Waveforms
from tests.cells import DFBBN, DLRTP, HD_THRESHOLDS, pin

PS = 1e-12
NS = 1e-9
VDD = 1.8
WAVEFORMS = Waveforms(VDD, HD_THRESHOLDS, 1.0)
DEGRADE = 10.0
WIDE_DELAY = 300 * PS
# width over which the delay of the fake cell falls from its push-out bound to the wide-pulse delay
SETTLING = 50 * PS
SLEWS = [0.01 * NS, 0.5 * NS, 1.5 * NS]


DFRTP = {
    "name": "sky130_fd_sc_hd__test_1",
    "sequential": {
        "group": "ff",
        "names": ["IQ", "IQ_N"],
        "attributes": {"clear": "!RESET_B", "clocked_on": "CLK", "next_state": "D"},
    },
    "pins": [pin("CLK", "input"), pin("D", "input"), pin("Q", "output", "IQ"), pin("RESET_B", "input")],
}


def full_ramp(slew):
    return WAVEFORMS.ramp(Edge(0.0, True, slew))


def arc_for(pin_name, high, **state):
    (arc,) = [arc for arc in pulse_arcs(DFRTP, pin_name, high, DEGRADE) if arc.state == state]
    return arc


# fake cells that work from `need` on, with a delay that reaches the push-out bound at `late`


class FakeCell:
    def __init__(self, need, late=None, dip=None, reference_fails=False, reference_delay=WIDE_DELAY):
        self.need = need
        self.late = need if late is None else late
        self.dip = dip
        self.reference_fails = reference_fails
        self.reference_delay = reference_delay
        self.calls = []

    def __call__(self, arc, swept, related_slew, constrained_slew):
        self.calls.append(swept)
        passed = swept >= self.need and not (self.dip and self.dip[0] <= swept <= self.dip[1])
        if swept >= self.late + 1 * NS:
            return not self.reference_fails and passed, self.reference_delay
        if not passed:
            return False, None
        # at `late` the factor is exactly 1 + DEGRADE / 100, the bound of the push-out criterion
        rise = max(0.0, 1.0 + (self.late - swept) / SETTLING)
        return True, WIDE_DELAY * (1 + DEGRADE / 100.0 * rise)


class ByState:
    """A fake cell for each data state of the clock pulse."""

    def __init__(self, cells):
        self.cells = cells

    def __call__(self, arc, swept, related_slew, constrained_slew):
        return self.cells[arc.state["D"]](arc, swept, related_slew, constrained_slew)


class PointLog:
    def __init__(self):
        self.lines = []

    def point(self, text):
        self.lines.append(text)


def characterisation_with(trial, session=None):
    characterisation = Characterisation(session, DFRTP, WAVEFORMS, VDD)
    characterisation.trial = trial
    return characterisation


def state_of(cell, arc, slew, prediction):
    return characterisation_with(cell).state(arc, slew, None, prediction, None, 20 * PS)


def assert_within_closure(value, boundary):
    assert boundary - 1e-18 <= value <= boundary + search.CLOSURE


# one state of one point


def test_ramp_limited_pulse_takes_the_full_ramp():
    slew = 0.5 * NS
    floor = full_ramp(slew)
    cell = FakeCell(need=0.3 * NS, late=0.4 * NS)
    result = state_of(cell, arc_for("CLK", True, D=True), slew, 0.6 * NS)
    assert floor == pytest.approx(0.8333333 * NS)
    assert result["status"] == search.FOUND
    assert result["value"] == floor
    assert result["ramp_limited"] is True
    assert result["criterion"] == "pushout"
    assert result["passfail"]["simulations"] == 1
    assert result["pushout"] is None
    assert result["reference_delay"] == WIDE_DELAY
    assert cell.calls == [floor, floor + FAR_AHEAD]


def test_pulse_that_works_exactly_at_the_ramp_is_ramp_limited():
    slew = 0.5 * NS
    floor = full_ramp(slew)
    result = state_of(FakeCell(need=floor, late=floor), arc_for("CLK", True, D=True), slew, floor)
    assert result["value"] == floor
    assert result["ramp_limited"] is True


def test_pulse_just_past_the_ramp_is_searched():
    slew = 0.5 * NS
    floor = full_ramp(slew)
    need = floor + 1 * PS
    result = state_of(FakeCell(need=need), arc_for("CLK", True, D=True), slew, floor)
    assert result["status"] == search.FOUND
    assert result["ramp_limited"] is False
    assert_within_closure(result["value"], need)


def test_point_that_needs_more_than_the_ramp():
    slew = 0.01 * NS
    need, late = 150 * PS, 170 * PS
    assert full_ramp(slew) < need
    result = state_of(FakeCell(need=need, late=late), arc_for("CLK", True, D=True), slew, 160 * PS)
    assert result["status"] == search.FOUND
    assert result["ramp_limited"] is False
    assert result["criterion"] == "pushout"
    assert_within_closure(result["passfail"]["value"], need)
    assert_within_closure(result["value"], late)
    # within the closure above the boundary the push-out lies between 9.9 and 10 %
    closest = DEGRADE * (1 - search.CLOSURE / SETTLING)
    assert closest - 1e-9 <= result["pushout"]["pushout_pct"] <= DEGRADE + 1e-9
    assert result["pushout"]["delay"] <= WIDE_DELAY * (1 + DEGRADE / 100)
    low, high = result["pushout"]["bracket"]
    assert high == result["value"] and high - low <= search.CLOSURE


def test_pulse_that_passes_at_the_ramp_but_misses_pushout():
    slew = 0.5 * NS
    floor = full_ramp(slew)
    late = 0.9 * NS
    result = state_of(FakeCell(need=0.8 * NS, late=late), arc_for("CLK", True, D=True), slew, floor)
    assert result["status"] == search.FOUND
    assert result["ramp_limited"] is False
    assert result["criterion"] == "pushout"
    assert result["passfail"]["value"] == floor
    assert result["passfail"]["simulations"] == 1
    assert result["value"] > floor
    assert_within_closure(result["value"], late)


def test_release_sense_has_no_pushout():
    arc = arc_for("RESET_B", True, D=True, CLK=True)
    assert arc.role == "release"
    assert arc.has_pushout is False
    slew = 0.01 * NS
    cell = FakeCell(need=0.0)
    result = state_of(cell, arc, slew, full_ramp(slew))
    assert result["ramp_limited"] is True
    assert result["criterion"] == "passfail"
    assert result["reference_delay"] is None
    assert cell.calls == [full_ramp(slew)]


@pytest.mark.parametrize(
    "cell",
    [
        FakeCell(need=math.inf),
        FakeCell(need=150 * PS, reference_fails=True),
        FakeCell(need=150 * PS, reference_delay=None),
        FakeCell(need=150 * PS, reference_delay=0.0),
    ],
    ids=["never works", "wide pulse fails", "wide pulse gives no delay", "wide pulse gives zero delay"],
)
def test_failed_reference_gives_no_value(cell):
    result = state_of(cell, arc_for("CLK", True, D=True), 0.01 * NS, 160 * PS)
    assert result["status"] == "no_reference"
    assert result["value"] is None
    assert result["reference_delay"] is None
    assert len(cell.calls) == 2


# a point over the data states


def pulse_spec(pin_name, high, shipped=None):
    return {
        "kind": "pulse",
        "pin": pin_name,
        "related_pin": pin_name,
        "timing_type": "min_pulse_width",
        "when": None,
        "table": "rise_constraint" if high else "fall_constraint",
        "high": high,
        "degrade_pct": DEGRADE,
        "index_1": SLEWS,
        "index_2": None,
        "shipped": shipped,
        "origin": "shipped" if shipped is not None else "implied",
        "replaces": None,
        "rule": None if shipped is not None else "missing arc",
    }


def clock_point(cells, prediction):
    arc_set = pulse_arcs(DFRTP, "CLK", True, DEGRADE)
    assert [arc.state for arc in arc_set] == [{"D": False}, {"D": True}]
    log = PointLog()
    characterisation = characterisation_with(ByState(cells), log)
    result = characterisation.point(pulse_spec("CLK", True), arc_set, 0.01 * NS, None, prediction, None, 20 * PS)
    assert len(log.lines) == 2
    return result


@pytest.mark.parametrize("needs", [(150 * PS, 180 * PS), (180 * PS, 150 * PS)], ids=["D=1 wider", "D=0 wider"])
def test_point_takes_the_wider_state(needs):
    result = clock_point({False: FakeCell(needs[0]), True: FakeCell(needs[1])}, 160 * PS)
    assert result["status"] == search.FOUND
    assert_within_closure(result["value"], 180 * PS)
    assert result["value"] == max(state["value"] for state in result["states"])
    assert [state["state"] for state in result["states"]] == ["D=0", "D=1"]
    assert result["ramp_limited"] is False


@pytest.mark.parametrize("wider", [False, True], ids=["D=0 ramp-limited", "D=1 ramp-limited"])
def test_point_is_ramp_limited_only_when_every_state_is(wider):
    floor = full_ramp(0.01 * NS)
    cells = {not wider: FakeCell(need=0.0), wider: FakeCell(need=150 * PS)}
    result = clock_point(cells, 160 * PS)
    assert [state["ramp_limited"] for state in result["states"]] == [wider, not wider]
    assert result["ramp_limited"] is False
    assert_within_closure(result["value"], 150 * PS)
    assert min(state["value"] for state in result["states"]) == floor


def non_monotonic_cell():
    # the scan around 150 ps steps on a failing band just above the boundary
    return FakeCell(need=150 * PS, dip=(154 * PS, 156 * PS))


@pytest.mark.parametrize(
    "cells, status",
    [
        ({False: FakeCell(150 * PS, reference_fails=True), True: non_monotonic_cell()}, "no_reference"),
        ({False: non_monotonic_cell(), True: FakeCell(150 * PS, reference_fails=True)}, search.NON_MONOTONIC),
        ({False: FakeCell(150 * PS), True: FakeCell(150 * PS, reference_fails=True)}, "no_reference"),
        ({False: FakeCell(150 * PS, reference_fails=True), True: FakeCell(150 * PS)}, "no_reference"),
    ],
    ids=["D=0 no reference first", "D=0 non-monotonic first", "D=1 fails", "D=0 fails"],
)
def test_point_takes_the_first_failed_state(cells, status):
    result = clock_point(cells, 150 * PS)
    assert result["status"] == status
    assert result["value"] is None
    assert result["ramp_limited"] is False


# the bend of a pulse table


def clock_table(cell, slews=SLEWS):
    arc_set = pulse_arcs(DFRTP, "CLK", True, DEGRADE)
    spec = dict(pulse_spec("CLK", True), index_1=slews)
    characterisation = characterisation_with(cell, PointLog())
    known = {(slew, None): characterisation.point(spec, arc_set, slew, None, full_ramp(slew), None, 20 * PS) for slew in slews}
    return characterisation, spec, arc_set, known


def test_bend_lies_where_the_full_ramp_meets_the_cells_width():
    need = 150 * PS
    # the full ramp is slew / 0.6, so it meets 150 ps at a slew of 90 ps
    characterisation, spec, arc_set, known = clock_table(FakeCell(need))
    assert [known[(slew, None)]["ramp_limited"] for slew in SLEWS] == [False, True, True]
    bend = find_bend(characterisation, spec, arc_set, known)
    assert bend["status"] == search.FOUND
    assert 90 * PS <= bend["slew"] <= 90 * PS + BEND_CLOSURE
    low, high = bend["bracket"]
    assert high == bend["slew"] and high - low <= BEND_CLOSURE
    assert bend["added"] == [bend["slew"] * 0.9, bend["slew"], bend["slew"] * 1.1]
    below, at, above = (known[(slew, None)] for slew in bend["added"])
    assert not below["ramp_limited"]
    assert_within_closure(below["value"], need)
    assert at["ramp_limited"] and above["ramp_limited"]
    assert at["value"] == full_ramp(bend["slew"])


@pytest.mark.parametrize(
    "cell, slews, statuses, limited",
    [
        (FakeCell(1.0 * NS), SLEWS[:2], [search.FOUND] * 2, [False, False]),
        (FakeCell(0.0), SLEWS, [search.FOUND] * 3, [True, True, True]),
        (FakeCell(150 * PS, reference_fails=True), SLEWS, ["no_reference"] * 3, [False, False, False]),
    ],
    ids=["never ramp-limited", "always ramp-limited", "failed points"],
)
def test_table_without_a_bend(cell, slews, statuses, limited):
    characterisation, spec, arc_set, known = clock_table(cell, slews)
    assert [known[(slew, None)]["status"] for slew in slews] == statuses
    assert [known[(slew, None)]["ramp_limited"] for slew in slews] == limited
    before = dict(known)
    assert find_bend(characterisation, spec, arc_set, known) is None
    assert known == before


# the release sense of a control


def release_state(cell, shipped=None):
    arc_set = pulse_arcs(DFRTP, "RESET_B", True, DEGRADE)
    assert [arc.role for arc in arc_set] == ["release", "release"]
    spec = pulse_spec("RESET_B", True, shipped)
    characterisation = characterisation_with(cell, PointLog())
    known = {(slew, None): characterisation.point(spec, arc_set, slew, None, full_ramp(slew), None, 20 * PS) for slew in SLEWS}
    state = {"known": known, "index_1": SLEWS, "index_2": None, "bend": None, "rounds": [], "settled": True, "unseen": None}
    return spec, state


@pytest.mark.parametrize("refined", [False, True])
def test_release_sense_is_unconstrained_at_every_slew(refined):
    spec, state = release_state(FakeCell(need=0.0))
    assert all(point["ramp_limited"] for point in state["known"].values())
    assert [point["value"] for point in state["known"].values()] == [full_ramp(slew) for slew in SLEWS]
    table = assemble(spec, state, refined)
    assert table["status"] == "unconstrained"
    assert "full-ramp width at every slew" in table["reason"]


def test_release_sense_that_needs_more_at_one_slew_is_constrained():
    need = full_ramp(SLEWS[0]) + 1 * PS
    spec, state = release_state(FakeCell(need=need), shipped=[[0.2 * NS, 0.9 * NS, 2.6 * NS]])
    ramp_limited = [state["known"][(slew, None)]["ramp_limited"] for slew in SLEWS]
    assert ramp_limited == [False, True, True]
    table = assemble(spec, state, False)
    assert table["status"] == "measured"
    assert table["criterion"] == "passfail"


def test_failed_point_fails_the_table_before_the_ramp_rule():
    spec, state = release_state(FakeCell(need=0.0))
    state["known"][(SLEWS[1], None)] = dict(state["known"][(SLEWS[1], None)], status="no_reference", value=None)
    table = assemble(spec, state, False)
    assert table["status"] == "failed"
    assert "no_reference" in table["reason"]


# transients of a pulse


def crossings(waveforms, initial, edges, stop):
    points = waveforms.points(initial, edges, stop)
    middle = waveforms.vdd / 2
    times = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (v0 - middle) * (v1 - middle) < 0:
            times.append(t0 + (middle - v0) * (t1 - t0) / (v1 - v0))
    return times


def test_clock_high_pulse_after_reset():
    arc = arc_for("CLK", True, D=True)
    width = 1.0 * NS
    setup = arc.plan(width, 0.5 * NS, WAVEFORMS)
    levels, edges = setup["levels"], setup["edges"]
    assert levels == {"CLK": False, "D": True, "RESET_B": False}
    assert edges["D"] == []
    (release,) = edges["RESET_B"]
    assert release.rising
    first, second = edges["CLK"]
    assert first.rising and not second.rising
    assert WAVEFORMS.end(release) < WAVEFORMS.start(first)
    assert WAVEFORMS.start(first) - WAVEFORMS.start(release) == pytest.approx(PREPARE_STEP)
    times = crossings(WAVEFORMS, levels["CLK"], edges["CLK"], setup["stop"])
    assert len(times) == 2
    assert times[1] - times[0] == pytest.approx(width, abs=1e-6 * PS)
    assert setup["cause_middle"] == first.middle
    assert setup["expected"] is True and setup["output_rising"] is True
    assert setup["hold_from"] == WAVEFORMS.start(first)
    assert setup["sample"] == pytest.approx(WAVEFORMS.end(second) + SAMPLE_AFTER)


def test_clock_high_pulse_of_zero_clocks_in_the_old_value():
    arc = arc_for("CLK", True, D=False)
    width = 1.0 * NS
    setup = arc.plan(width, 0.5 * NS, WAVEFORMS)
    levels, edges = setup["levels"], setup["edges"]
    assert levels == {"CLK": False, "D": True, "RESET_B": True}
    assert edges["RESET_B"] == []
    capture, idle, first, second = edges["CLK"]
    (data,) = edges["D"]
    assert [capture.rising, idle.rising, first.rising, second.rising] == [True, False, True, False]
    assert not data.rising
    # the old value is clocked in before D changes, and D settles before the pulse
    assert WAVEFORMS.end(capture) < WAVEFORMS.start(data)
    assert WAVEFORMS.end(data) < WAVEFORMS.start(first)
    times = crossings(WAVEFORMS, levels["CLK"], edges["CLK"], setup["stop"])
    assert times[3] - times[2] == pytest.approx(width, abs=1e-6 * PS)
    assert setup["cause_middle"] == first.middle
    assert setup["expected"] is False and setup["output_rising"] is False


def test_clock_low_pulse_is_caused_by_its_second_edge():
    arc = arc_for("CLK", False, D=True)
    width = 0.2 * NS
    setup = arc.plan(width, 0.01 * NS, WAVEFORMS)
    levels, edges = setup["levels"], setup["edges"]
    assert levels["CLK"] is True and levels["RESET_B"] is False
    first, second = edges["CLK"]
    assert not first.rising and second.rising
    times = crossings(WAVEFORMS, levels["CLK"], edges["CLK"], setup["stop"])
    assert times[1] - times[0] == pytest.approx(width, abs=1e-6 * PS)
    assert setup["cause_middle"] == second.middle


def test_reset_low_pulse_with_clock_high():
    arc = arc_for("RESET_B", False, D=True, CLK=True)
    assert arc.role == "assert"
    width = 1.0 * NS
    setup = arc.plan(width, 0.5 * NS, WAVEFORMS)
    levels, edges = setup["levels"], setup["edges"]
    assert levels == {"CLK": False, "D": True, "RESET_B": True}
    (clock,) = edges["CLK"]
    assert clock.rising
    first, second = edges["RESET_B"]
    assert not first.rising and second.rising
    assert WAVEFORMS.end(clock) < WAVEFORMS.start(first)
    times = crossings(WAVEFORMS, levels["RESET_B"], edges["RESET_B"], setup["stop"])
    assert times[1] - times[0] == pytest.approx(width, abs=1e-6 * PS)
    assert setup["cause_middle"] == first.middle
    assert setup["expected"] is False and setup["output_rising"] is False


def test_reset_low_pulse_with_clock_low_returns_the_clock():
    arc = arc_for("RESET_B", False, D=True, CLK=False)
    setup = arc.plan(1.0 * NS, 0.5 * NS, WAVEFORMS)
    rise, fall = setup["edges"]["CLK"]
    assert rise.rising and not fall.rising
    assert WAVEFORMS.end(fall) < WAVEFORMS.start(setup["edges"]["RESET_B"][0])


def test_pulse_arcs_of_a_pin_that_is_neither_clock_nor_control_fail():
    with pytest.raises(ArcError, match="D is neither"):
        pulse_arcs(DFRTP, "D", True, DEGRADE)


# pulses of a latch


def latch_arc(pin_name, high, d):
    (arc,) = [arc for arc in pulse_arcs(DLRTP, pin_name, high, DEGRADE) if arc.state == {"D": d}]
    return arc


@pytest.mark.parametrize(
    "pin_name, high, role, pushout",
    [
        ("GATE", True, "open", True),
        ("GATE", False, "keep", False),
        ("RESET_B", False, "assert", True),
        ("RESET_B", True, "release", False),
    ],
)
def test_latch_pulse_roles(pin_name, high, role, pushout):
    arc_set = pulse_arcs(DLRTP, pin_name, high, DEGRADE)
    assert all(isinstance(arc, LatchPulseArc) for arc in arc_set)
    assert [arc.state for arc in arc_set] == [{"D": False}, {"D": True}]
    assert [arc.role for arc in arc_set] == [role, role]
    assert [arc.has_pushout for arc in arc_set] == [pushout, pushout]


def test_low_enable_opens_on_a_low_pulse_and_keeps_on_a_high_one():
    structure = dict(DLRTP, sequential=dict(DLRTP["sequential"], attributes={"data_in": "D", "enable": "!GATE_N"}))
    structure["pins"] = [pin("D", "input"), pin("GATE_N", "input"), pin("Q", "output", "IQ")]
    assert [arc.role for arc in pulse_arcs(structure, "GATE_N", False, DEGRADE)] == ["open", "open"]
    arc = pulse_arcs(structure, "GATE_N", True, DEGRADE)[1]
    assert arc.role == "keep"
    assert arc.plan(1.0 * NS, 0.5 * NS, WAVEFORMS)["levels"] == {"D": True, "GATE_N": False}


def test_latch_pulse_of_a_data_pin_fails():
    with pytest.raises(ArcError, match="D is neither the enable nor a control of the latch"):
        pulse_arcs(DLRTP, "D", True, DEGRADE)


def test_gate_high_pulse_opens_after_the_opposite_data():
    arc = latch_arc("GATE", True, True)
    width = 1.0 * NS
    setup = arc.plan(width, 0.5 * NS, WAVEFORMS)
    levels, edges = setup["levels"], setup["edges"]
    assert levels == {"D": False, "GATE": False, "RESET_B": True}
    assert edges["RESET_B"] == []
    opening, closing, first, second = edges["GATE"]
    (data,) = edges["D"]
    assert [opening.rising, closing.rising, first.rising, second.rising] == [True, False, True, False]
    assert data.rising
    # the latch takes D=0, closes, D moves to 1, then the pulse, one step apart
    starts = [WAVEFORMS.start(edge) for edge in (opening, closing, data, first)]
    assert starts == pytest.approx([0.3 * NS + step * PREPARE_STEP for step in range(4)])
    assert WAVEFORMS.end(closing) < WAVEFORMS.start(data)
    assert WAVEFORMS.end(data) < WAVEFORMS.start(first)
    # the 0.5 ns pulse edges ramp in 0.8333 ns and cross 50 % half-way, at 3.7167 and 4.7167 ns
    times = crossings(WAVEFORMS, levels["GATE"], edges["GATE"], setup["stop"])
    assert len(times) == 4
    assert times[0] == pytest.approx(0.3 * NS + 0.5 * full_ramp(PREPARE_SLEW))
    assert times[2] == pytest.approx(3.716667 * NS, abs=1e-15)
    assert times[3] == pytest.approx(4.716667 * NS, abs=1e-15)
    assert times[3] - times[2] == pytest.approx(width, abs=1e-6 * PS)
    assert setup["cause_middle"] == first.middle
    assert setup["hold_from"] == WAVEFORMS.start(first)
    assert setup["sample"] == pytest.approx(7.133333 * NS, abs=1e-15)
    assert setup["outputs"] == [{"pin": "Q", "level": True, "rising": True}]
    assert setup["expected"] is True and setup["output_rising"] is True


def test_gate_high_pulse_of_zero_opens_after_a_one():
    arc = latch_arc("GATE", True, False)
    setup = arc.plan(1.0 * NS, 0.5 * NS, WAVEFORMS)
    assert setup["levels"] == {"D": True, "GATE": False, "RESET_B": True}
    (data,) = setup["edges"]["D"]
    assert not data.rising
    assert setup["outputs"] == [{"pin": "Q", "level": False, "rising": False}]


def test_gate_low_pulse_keeps_the_open_latch():
    arc = latch_arc("GATE", False, True)
    width = 0.2 * NS
    setup = arc.plan(width, 0.01 * NS, WAVEFORMS)
    levels, edges = setup["levels"], setup["edges"]
    assert levels == {"D": True, "GATE": True, "RESET_B": True}
    assert edges["D"] == [] and edges["RESET_B"] == []
    first, second = edges["GATE"]
    assert not first.rising and second.rising
    assert WAVEFORMS.start(first) == pytest.approx(0.3 * NS)
    times = crossings(WAVEFORMS, levels["GATE"], edges["GATE"], setup["stop"])
    assert times[1] - times[0] == pytest.approx(width, abs=1e-6 * PS)
    assert setup["outputs"] == [{"pin": "Q", "level": True, "rising": True}]
    # Q must hold D=1 through the pulse, not merely end there
    assert arc.passes({"final": VDD, "highest": VDD, "lowest": VDD - 0.179}, VDD)
    assert not arc.passes({"final": VDD, "highest": VDD, "lowest": VDD - 0.181}, VDD)


@pytest.mark.parametrize("d", [False, True], ids=["D=0", "D=1"])
def test_reset_low_pulse_of_a_latch_is_taken_closed(d):
    arc = latch_arc("RESET_B", False, d)
    width = 1.0 * NS
    setup = arc.plan(width, 0.5 * NS, WAVEFORMS)
    levels, edges = setup["levels"], setup["edges"]
    # Q is set to 1 through the open latch before the reset clears it
    assert levels == {"D": True, "GATE": False, "RESET_B": True}
    opening, closing = edges["GATE"]
    assert opening.rising and not closing.rising
    first, second = edges["RESET_B"]
    assert not first.rising and second.rising
    assert [edge.rising for edge in edges["D"]] == ([] if d else [False])
    steps = 2 if d else 3
    assert WAVEFORMS.start(first) == pytest.approx(0.3 * NS + steps * PREPARE_STEP)
    assert WAVEFORMS.end(closing) < WAVEFORMS.start(first)
    times = crossings(WAVEFORMS, levels["RESET_B"], edges["RESET_B"], setup["stop"])
    assert times[1] - times[0] == pytest.approx(width, abs=1e-6 * PS)
    assert setup["cause_middle"] == first.middle
    assert setup["outputs"] == [{"pin": "Q", "level": False, "rising": False}]
    assert arc.passes({"final": 0.179, "highest": VDD, "lowest": 0.0}, VDD)
    assert not arc.passes({"final": 0.181, "highest": VDD, "lowest": 0.0}, VDD)


def test_reset_high_pulse_of_a_latch_starts_asserted():
    arc = latch_arc("RESET_B", True, True)
    setup = arc.plan(1.0 * NS, 0.5 * NS, WAVEFORMS)
    assert setup["levels"] == {"D": True, "GATE": False, "RESET_B": False}
    assert setup["edges"]["GATE"] == [] and setup["edges"]["D"] == []
    first, second = setup["edges"]["RESET_B"]
    assert first.rising and not second.rising
    assert setup["outputs"] == [{"pin": "Q", "level": False, "rising": False}]
    assert arc.passes({"final": 0.0, "highest": 0.179, "lowest": 0.0}, VDD)
    assert not arc.passes({"final": 0.0, "highest": 0.181, "lowest": 0.0}, VDD)


# delays of two outputs

Q_N_DELAY = 200 * PS


def dfbbn_clock_arc():
    (arc,) = [arc for arc in pulse_arcs(DFBBN, "CLK_N", False, DEGRADE) if arc.state == {"D": True}]
    return arc


def test_each_output():
    assert each_output(WIDE_DELAY) == (WIDE_DELAY,)
    assert each_output(None) == (None,)
    assert each_output((WIDE_DELAY, Q_N_DELAY)) == (WIDE_DELAY, Q_N_DELAY)


@pytest.mark.parametrize(
    "delay, expected",
    [
        ((329 * PS, 219 * PS), True),
        ((331 * PS, 219 * PS), False),
        ((329 * PS, 221 * PS), False),
        ((None, 219 * PS), False),
        ((329 * PS, None), False),
    ],
    ids=["both inside", "Q past", "Q_N past", "no Q delay", "no Q_N delay"],
)
def test_within_the_bound_of_each_output(delay, expected):
    assert within(delay, [330 * PS, 220 * PS]) is expected


def test_within_the_bound_of_one_output():
    assert within(329 * PS, [330 * PS])
    assert not within(331 * PS, [330 * PS])
    assert not within(None, [330 * PS])


class MeasuringSession:
    def __init__(self, measures):
        self.measures = measures
        self.texts = []

    def trial(self, module, text):
        self.texts.append(text)
        return dict(self.measures)


def settled(q, q_n, delay, delay_2):
    levels = {"final": q, "highest": q, "lowest": q, "delay": delay}
    levels.update({"final_2": q_n, "highest_2": q_n, "lowest_2": q_n, "delay_2": delay_2})
    return levels


@pytest.mark.parametrize("missing", [None, "delay", "delay_2"])
def test_trial_gives_a_delay_for_each_output(missing):
    arc = dfbbn_clock_arc()
    cause = arc.plan(1.0 * NS, 0.5 * NS, WAVEFORMS)["cause_middle"]
    measures = settled(VDD, 0.0, cause + WIDE_DELAY, cause + Q_N_DELAY)
    if missing:
        measures[missing] = None
    session = MeasuringSession(measures)
    passed, delay = Characterisation(session, DFBBN, WAVEFORMS, VDD).trial(arc, 1.0 * NS, 0.5 * NS, None)
    assert passed
    expected = [WIDE_DELAY, Q_N_DELAY]
    if missing:
        expected[missing == "delay_2"] = None
    assert isinstance(delay, tuple)
    assert delay == pytest.approx(tuple(expected))
    (text,) = session.texts
    assert "meas tran delay when v(q)=0.9 rise=1" in text
    assert "meas tran delay_2 when v(q_n)=0.9 fall=1" in text


def test_trial_of_one_output_gives_one_delay():
    arc = arc_for("CLK", True, D=True)
    cause = arc.plan(1.0 * NS, 0.5 * NS, WAVEFORMS)["cause_middle"]
    session = MeasuringSession({"final": VDD, "highest": VDD, "lowest": VDD, "delay": cause + WIDE_DELAY})
    passed, delay = Characterisation(session, DFRTP, WAVEFORMS, VDD).trial(arc, 1.0 * NS, 0.5 * NS, None)
    assert passed
    assert delay == pytest.approx(WIDE_DELAY)
    assert "delay_2" not in session.texts[0]


class TwoOutputCell:
    """A fake cell whose Q and Q_N each reach their own push-out bound at their own width."""

    def __init__(self, lates, need=150 * PS, references=(WIDE_DELAY, Q_N_DELAY), missing=None):
        self.lates = lates
        self.need = need
        self.references = references
        self.missing = missing
        self.calls = []

    def delays(self, swept):
        delays = []
        for late, reference in zip(self.lates, self.references):
            rise = max(0.0, 1.0 + (late - swept) / SETTLING)
            delays.append(reference * (1 + DEGRADE / 100.0 * rise))
        # an output may keep its level but lose its delay measure below a width
        if self.missing is not None and swept < self.missing[1]:
            delays[self.missing[0]] = None
        return tuple(delays)

    def __call__(self, arc, swept, related_slew, constrained_slew):
        self.calls.append(swept)
        if swept < self.need:
            return False, (None, None)
        return True, self.delays(swept)


def two_output_state(cell, slew, prediction):
    characterisation = Characterisation(None, DFBBN, WAVEFORMS, VDD)
    characterisation.trial = cell
    return characterisation.state(dfbbn_clock_arc(), slew, None, prediction, None, 20 * PS)


@pytest.mark.parametrize("lates", [(170 * PS, 160 * PS), (160 * PS, 170 * PS)], ids=["Q later", "Q_N later"])
def test_pushout_of_two_outputs_stops_at_the_first_bound(lates):
    cell = TwoOutputCell(lates)
    result = two_output_state(cell, 0.01 * NS, 160 * PS)
    assert result["status"] == search.FOUND
    assert result["criterion"] == "pushout"
    assert_within_closure(result["passfail"]["value"], 150 * PS)
    # narrowing from a wide pulse, the output that is 170 ps late crosses its bound first
    assert_within_closure(result["value"], 170 * PS)
    assert result["reference_delay"] == WIDE_DELAY
    assert result["reference_delays"] == [WIDE_DELAY, Q_N_DELAY]
    assert result["pushout"]["delay"] == cell.delays(result["value"])[0]
    closest = DEGRADE * (1 - search.CLOSURE / SETTLING)
    assert closest - 1e-9 <= result["pushout"]["pushout_pct"] <= DEGRADE + 1e-9


@pytest.mark.parametrize("position", [0, 1], ids=["Q", "Q_N"])
def test_missing_delay_of_either_output_gives_no_margin(position):
    # both outputs are within their bounds from 160 ps, but one loses its delay below 180 ps
    result = two_output_state(TwoOutputCell((160 * PS, 160 * PS), missing=(position, 180 * PS)), 0.01 * NS, 160 * PS)
    assert result["status"] == search.FOUND
    assert_within_closure(result["value"], 180 * PS)


@pytest.mark.parametrize(
    "cell",
    [
        TwoOutputCell((160 * PS, 160 * PS), missing=(0, math.inf)),
        TwoOutputCell((160 * PS, 160 * PS), missing=(1, math.inf)),
        TwoOutputCell((160 * PS, 160 * PS), references=(0.0, Q_N_DELAY)),
        TwoOutputCell((160 * PS, 160 * PS), references=(WIDE_DELAY, 0.0)),
    ],
    ids=["no Q reference", "no Q_N reference", "zero Q reference", "zero Q_N reference"],
)
def test_failed_reference_of_either_output_gives_no_value(cell):
    result = two_output_state(cell, 0.01 * NS, 160 * PS)
    assert result["status"] == "no_reference"
    assert result["value"] is None
    assert len(cell.calls) == 2


@pytest.mark.parametrize(
    "late, limited",
    [(0.0, True), (1 * PS, False)],
    ids=["at the ramp", "just past the ramp"],
)
@pytest.mark.parametrize("position", [0, 1], ids=["Q", "Q_N"])
def test_floor_is_ramp_limited_only_within_both_bounds(late, limited, position):
    slew = 0.5 * NS
    floor = full_ramp(slew)
    lates = [0.4 * NS, 0.4 * NS]
    lates[position] = floor + late
    result = two_output_state(TwoOutputCell(tuple(lates), need=0.3 * NS), slew, floor)
    assert result["status"] == search.FOUND
    assert result["ramp_limited"] is limited
    assert result["passfail"]["value"] == floor
    if limited:
        assert result["value"] == floor
    else:
        assert_within_closure(result["value"], floor + late)
