import math

import pytest

from ebpulse import arcs, search
from ebpulse.characterise import BEND_CLOSURE, Characterisation, assemble, find_bend
from ebpulse.decks import Edge, Waveforms
from tests.cells import HD_THRESHOLDS, pin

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
    (arc,) = [arc for arc in arcs.pulse_arcs(DFRTP, pin_name, high, DEGRADE) if arc.state == state]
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
    assert cell.calls == [floor, floor + arcs.FAR_AHEAD]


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
    }


def clock_point(cells, prediction):
    arc_set = arcs.pulse_arcs(DFRTP, "CLK", True, DEGRADE)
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
    arc_set = arcs.pulse_arcs(DFRTP, "CLK", True, DEGRADE)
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
    arc_set = arcs.pulse_arcs(DFRTP, "RESET_B", True, DEGRADE)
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
    assert WAVEFORMS.start(first) - WAVEFORMS.start(release) == pytest.approx(arcs.PREPARE_STEP)
    times = crossings(WAVEFORMS, levels["CLK"], edges["CLK"], setup["stop"])
    assert len(times) == 2
    assert times[1] - times[0] == pytest.approx(width, abs=1e-6 * PS)
    assert setup["cause_middle"] == first.middle
    assert setup["expected"] is True and setup["output_rising"] is True
    assert setup["hold_from"] == WAVEFORMS.start(first)
    assert setup["sample"] == pytest.approx(WAVEFORMS.end(second) + arcs.SAMPLE_AFTER)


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
    with pytest.raises(arcs.ArcError, match="D is neither"):
        arcs.pulse_arcs(DFRTP, "D", True, DEGRADE)
