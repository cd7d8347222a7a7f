import copy
import re
from dataclasses import dataclass
from pathlib import Path

import pytest

from ebpulse import kit
from ebpulse.simulation import search
from ebpulse.arcs.function import ArcError, evaluate, sequential, state_label
from ebpulse.arcs.delay import DELAY_SETTLE, DELAY_SETTLE_PER_FARAD, combinational_arcs, delay_arcs
from ebpulse.characterise.measure import LOAD_FARADS, Characterisation, measure_grid
from ebpulse.characterise.plan import CharacteriseError, arcs_for, delay_specs, sensitising_states
from ebpulse.characterise.refinement import _prediction, assemble
from ebpulse.conventions import conventions
from ebpulse.simulation.decks import Waveforms
from ebpulse.simulation.ngspice import measures_of, source_lines
from tests.cells import DFBBN, DLRTP, HD_THRESHOLDS, pin

ROOT = Path(__file__).resolve().parents[1]
LIBERTY = ROOT / "tests" / "cases" / "delay_arcs" / "sky130_fd_sc_hd__tt_025C_1v80.lib"
CORNER = "tt_025C_1v80"
PS = 1e-12
NS = 1e-9
FF = 1e-15
PF = 1e-12
VDD = 1.8
WAVEFORMS = Waveforms(VDD, HD_THRESHOLDS, 1.0)
# with 20 to 80 % thresholds a derate of 0.5 gives a full ramp of 0.5 / 0.6 of the slew
DERATED = Waveforms(VDD, HD_THRESHOLDS, 0.5)
PREPARE_HALF_RAMP = 0.01 * NS / 0.6 / 2

DFRTP = {
    "name": "sky130_fd_sc_hd__dfrtp_1",
    "sequential": {
        "group": "ff",
        "names": ["IQ", "IQ_N"],
        "attributes": {"clear": "!RESET_B", "clocked_on": "CLK", "next_state": "D"},
    },
    "pins": [pin("CLK", "input"), pin("D", "input"), pin("Q", "output", "IQ"), pin("RESET_B", "input")],
}

SDFXTP = {
    "name": "sky130_fd_sc_hd__sdfxtp_1",
    "sequential": {
        "group": "ff",
        "names": ["IQ", "IQ_N"],
        "attributes": {"clocked_on": "CLK", "next_state": "(D&!SCE) | (SCD&SCE)"},
    },
    "pins": [
        pin("CLK", "input"),
        pin("D", "input"),
        pin("Q", "output", "IQ"),
        pin("SCD", "input"),
        pin("SCE", "input"),
    ],
}


def states_of(structure, *arguments, **options):
    return [arc.state for arc in delay_arcs(structure, *arguments, **options)]


def levels(text):
    return [dict(zip(("D", "SCD", "SCE"), (bit == "1" for bit in word))) for word in text.split()]


def one_arc(structure, *arguments, **state):
    (arc,) = [arc for arc in delay_arcs(structure, *arguments) if arc.state == state]
    return arc


# states of each arc


def test_clock_arc_of_a_plain_flop_has_one_state_each_way():
    assert states_of(DFRTP, "CLK", "Q", "rising_edge", True) == [{"D": True}]
    assert states_of(DFRTP, "CLK", "Q", "rising_edge", False) == [{"D": False}]


def test_clear_arc_takes_every_clock_and_data_level():
    states = states_of(DFRTP, "RESET_B", "Q", "clear", False)
    assert sorted(state_label(state) for state in states) == ["CLK=0 D=0", "CLK=0 D=1", "CLK=1 D=0", "CLK=1 D=1"]


@pytest.mark.parametrize(
    "rising, expected",
    [(True, levels("100 110 011 111")), (False, levels("000 010 001 101"))],
    ids=["rise", "fall"],
)
def test_scan_flop_has_four_states_each_way(rising, expected):
    states = states_of(SDFXTP, "CLK", "Q", "rising_edge", rising)
    assert sorted(states, key=state_label) == sorted(expected, key=state_label)


@pytest.mark.parametrize(
    "output, rising, data",
    [("Q", True, True), ("Q", False, False), ("Q_N", True, False), ("Q_N", False, True)],
    ids=["Q rise", "Q fall", "Q_N rise", "Q_N fall"],
)
def test_inverted_output_of_a_falling_edge_flop(output, rising, data):
    assert states_of(DFBBN, "CLK_N", output, "falling_edge", rising) == [{"D": data}]


def test_controls_of_a_two_control_flop():
    assert len(states_of(DFBBN, "RESET_B", "Q", "clear", False)) == 4
    assert len(states_of(DFBBN, "SET_B", "Q", "preset", True)) == 4


@pytest.mark.parametrize(
    "structure, arguments, when, expected",
    [
        (DFRTP, ("RESET_B", "Q", "clear", False), "D", ["CLK=0 D=1", "CLK=1 D=1"]),
        (DFRTP, ("RESET_B", "Q", "clear", False), "CLK&!D", ["CLK=1 D=0"]),
        (SDFXTP, ("CLK", "Q", "rising_edge", True), "SCE", ["D=0 SCD=1 SCE=1", "D=1 SCD=1 SCE=1"]),
        (SDFXTP, ("CLK", "Q", "rising_edge", False), "!SCE&!SCD", ["D=0 SCD=0 SCE=0"]),
    ],
    ids=["clear when D", "clear when CLK&!D", "scan rise when SCE", "scan fall when !SCE&!SCD"],
)
def test_when_keeps_only_its_states(structure, arguments, when, expected):
    states = states_of(structure, *arguments, when=when)
    assert sorted(state_label(state) for state in states) == expected


@pytest.mark.parametrize(
    "structure, arguments, message",
    [
        (DLRTP, ("GATE", "Q", "falling_edge", True), "does not match the latch's opening edge"),
        (DLRTP, ("RESET_B", "Q", "rising_edge", True), "not to the enable GATE"),
        (DLRTP, ("GATE", "Q", "combinational", True), "no data pin of the latch"),
        (DLRTP, ("D", "Q", "clear", False), "no clear or preset pin"),
        (DLRTP, ("RESET_B", "Q", "preset", True), "drives Q to 0"),
        (DLRTP, ("GATE", "Q", "setup_falling", True), "not a delay arc of a latch"),
        (DFBBN, ("CLK_N", "Q", "rising_edge", True), "does not match the flop's clock edge"),
        (DFRTP, ("D", "Q", "rising_edge", True), "not to the clock CLK"),
        (DFBBN, ("SET_B", "Q", "clear", False), "SET_B"),
        (DFRTP, ("D", "Q", "clear", False), "no clear or preset pin"),
        (DFRTP, ("RESET_B", "Q", "clear", True), "the other way"),
        (DFRTP, ("CLK", "Q", "combinational", True), "not a delay arc"),
        (DFRTP, ("CLK", "D", "rising_edge", True), "does not follow the flop's state"),
    ],
    ids=[
        "closing edge of a latch",
        "edge arc of a latch related to its control",
        "latch data arc related to the enable",
        "latch clear related to data",
        "latch preset from a clear pin",
        "constraint type as a latch delay",
        "rising edge of a falling-edge flop",
        "edge arc related to data",
        "clear related to a preset pin",
        "clear related to data",
        "clear that raises Q",
        "unknown timing type",
        "input as output",
    ],
)
def test_arc_that_the_function_does_not_give(structure, arguments, message):
    with pytest.raises(ArcError, match=re.escape(message)):
        delay_arcs(structure, *arguments)


def test_when_that_leaves_no_state():
    with pytest.raises(ArcError, match="no state moves Q up"):
        delay_arcs(DFRTP, "CLK", "Q", "rising_edge", True, when="!D")


@pytest.mark.parametrize(
    "control, timing_type, rising",
    [("RESET_B", "preset", True), ("SET_B", "clear", False)],
    ids=["RESET_B raises Q_N", "SET_B lowers Q_N"],
)
def test_inverted_output_takes_the_timing_type_of_its_own_edge(control, timing_type, rising):
    assert len(states_of(DFBBN, control, "Q_N", timing_type, rising)) == 4


def test_clear_arc_of_an_output_that_the_control_raises_is_refused():
    with pytest.raises(ArcError):
        delay_arcs(DFBBN, "RESET_B", "Q_N", "clear", True)


def test_new_state_and_outputs():
    (rise,) = delay_arcs(DFRTP, "CLK", "Q", "rising_edge", True)
    clear = delay_arcs(DFRTP, "RESET_B", "Q", "clear", False)[0]
    q_n = one_arc(DFBBN, "CLK_N", "Q_N", "falling_edge", True, D=False)
    assert rise.new_state() is True
    assert clear.new_state() is False
    assert q_n.new_state() is False
    assert rise.outputs() == [{"pin": "Q", "level": True, "rising": True}]
    assert q_n.outputs() == [{"pin": "Q_N", "level": True, "rising": True}]
    assert rise.passes({"final": 0.95 * VDD}, VDD)
    assert not rise.passes({"final": 0.85 * VDD}, VDD)
    assert clear.passes({"final": 0.05 * VDD}, VDD)
    assert not clear.passes({"final": 0.15 * VDD}, VDD)


# plan of one trial


def test_plan_of_a_clock_arc():
    (arc,) = delay_arcs(DFRTP, "CLK", "Q", "rising_edge", True)
    plan = arc.plan(0.3 * NS, 5 * FF, WAVEFORMS)
    assert plan["levels"] == {"CLK": False, "D": False, "RESET_B": True}
    clock = plan["edges"]["CLK"]
    # capture of D=0 and 1.1 ns for Q to settle into 5 fF, clock back to idle, D up, then the timed edge
    # with a ramp of 0.5 ns
    assert [edge.rising for edge in clock] == [True, False, True]
    assert clock[0].middle == pytest.approx(0.3 * NS + PREPARE_HALF_RAMP)
    assert clock[1].middle == pytest.approx(1.4 * NS + PREPARE_HALF_RAMP)
    (data,) = plan["edges"]["D"]
    assert data.rising and data.middle == pytest.approx(2.4 * NS + PREPARE_HALF_RAMP)
    assert plan["edges"]["RESET_B"] == []
    timed = clock[2]
    assert timed.slew == 0.3 * NS
    assert timed.middle == pytest.approx(3.65 * NS)
    assert plan["cause_middle"] == timed.middle
    assert plan["hold_from"] == pytest.approx(3.4 * NS)
    assert plan["outputs"] == [{"pin": "Q", "level": True, "rising": True}]


def test_plan_of_a_falling_edge_flop():
    arc = one_arc(DFBBN, "CLK_N", "Q_N", "falling_edge", True, D=False)
    plan = arc.plan(0.3 * NS, 5 * FF, WAVEFORMS)
    assert plan["levels"] == {"CLK_N": True, "D": True, "RESET_B": True, "SET_B": True}
    assert [edge.rising for edge in plan["edges"]["CLK_N"]] == [False, True, False]
    assert [edge.rising for edge in plan["edges"]["D"]] == [False]
    assert plan["cause_middle"] == pytest.approx(3.65 * NS)


def test_plan_of_a_control_arc_with_the_clock_held_active():
    arc = one_arc(DFRTP, "RESET_B", "Q", "clear", False, CLK=True, D=False)
    plan = arc.plan(0.3 * NS, 5 * FF, WAVEFORMS)
    assert plan["levels"] == {"CLK": False, "D": True, "RESET_B": True}
    # the clock stays at its active level from the capture on
    (clock,) = plan["edges"]["CLK"]
    assert clock.rising and clock.middle == pytest.approx(0.3 * NS + PREPARE_HALF_RAMP)
    (data,) = plan["edges"]["D"]
    assert not data.rising and data.middle == pytest.approx(1.4 * NS + PREPARE_HALF_RAMP)
    (timed,) = plan["edges"]["RESET_B"]
    assert not timed.rising
    assert timed.middle == pytest.approx(2.65 * NS)
    assert plan["cause_middle"] == timed.middle


def test_plan_of_a_control_arc_with_the_clock_idle():
    arc = one_arc(DFRTP, "RESET_B", "Q", "clear", False, CLK=False, D=False)
    plan = arc.plan(0.3 * NS, 5 * FF, WAVEFORMS)
    assert [edge.rising for edge in plan["edges"]["CLK"]] == [True, False]
    (data,) = plan["edges"]["D"]
    assert data.middle == pytest.approx(2.4 * NS + PREPARE_HALF_RAMP)
    (timed,) = plan["edges"]["RESET_B"]
    assert timed.middle == pytest.approx(3.65 * NS)


def test_plan_skips_the_data_step_when_the_data_stays():
    arc = one_arc(DFRTP, "RESET_B", "Q", "clear", False, CLK=False, D=True)
    plan = arc.plan(0.3 * NS, 5 * FF, WAVEFORMS)
    assert plan["edges"]["D"] == []
    assert plan["levels"]["D"] is True
    (timed,) = plan["edges"]["RESET_B"]
    assert timed.middle == pytest.approx(2.65 * NS)


@pytest.mark.parametrize(
    "load, settle",
    [(5 * FF, 1.1 * NS), (0.08 * PF, 2.6 * NS)],
    ids=["5 fF", "80 fF"],
)
def test_sample_follows_the_timed_edge_by_the_load_settle(load, settle):
    (arc,) = delay_arcs(DFRTP, "CLK", "Q", "rising_edge", True)
    plan = arc.plan(0.3 * NS, load, WAVEFORMS)
    # the capture waits 1 ns plus the load's share, so the timed edge ends at 3.8 ns plus that share;
    # the sample follows it by 20 ns a picofarad past a nanosecond
    assert DELAY_SETTLE + load * DELAY_SETTLE_PER_FARAD == pytest.approx(settle)
    assert plan["sample"] == pytest.approx(3.8 * NS + load * DELAY_SETTLE_PER_FARAD + settle)
    assert plan["stop"] == pytest.approx(plan["sample"] + 0.05 * NS)


def every_arc():
    found = []
    for structure, arguments in [
        (DFRTP, ("CLK", "Q", "rising_edge", True)),
        (DFRTP, ("CLK", "Q", "rising_edge", False)),
        (DFRTP, ("RESET_B", "Q", "clear", False)),
        (DFBBN, ("CLK_N", "Q", "falling_edge", True)),
        (DFBBN, ("CLK_N", "Q_N", "falling_edge", False)),
        (DFBBN, ("RESET_B", "Q", "clear", False)),
        (DFBBN, ("SET_B", "Q", "preset", True)),
        (SDFXTP, ("CLK", "Q", "rising_edge", True)),
        (SDFXTP, ("CLK", "Q", "rising_edge", False)),
    ]:
        label = f"{kit.short_name(structure['name'])} {' '.join(map(str, arguments))}"
        for arc in delay_arcs(structure, *arguments):
            found.append(pytest.param(arc, id=f"{label} {state_label(arc.state)}"))
    return found


@pytest.mark.parametrize("arc", every_arc())
def test_plan_starts_from_the_opposite_capture_and_ends_at_the_state(arc):
    function = arc.function
    plan = arc.plan(1.5 * NS, 0.09 * PF, WAVEFORMS)
    start = plan["levels"]
    released = {name: not active_high for name, (active_high, _) in function.controls.items()}
    assert {name: start[name] for name in released} == released
    assert start[function.clock] is (not function.clock_rising)
    assert evaluate(function.next_state, start) is (not arc.new_state())
    # each pin's edges alternate, and the timed edge is the last of them
    source_lines(plan["edges"], start, WAVEFORMS, plan["stop"])
    timed = plan["edges"][arc.pin][-1]
    assert all(edge.middle < timed.middle for edges in plan["edges"].values() for edge in edges if edge is not timed)
    final = dict(start)
    for name, edges in plan["edges"].items():
        if edges:
            final[name] = edges[-1].rising
    assert {name: final[name] for name in arc.state} == arc.state
    if arc.pin in function.controls:
        assert final[arc.pin] is function.controls[arc.pin][0]
    else:
        assert final[arc.pin] is function.clock_rising


# one point of a delay or slew table


@dataclass
class Answer:
    """The output's 50 % crossing `after` the start of the timed edge, and its 20 to 80 % span."""

    after: float
    span: float = 40 * PS
    final: float = None
    missing: tuple = ()


class DelaySession:
    def __init__(self, answer):
        self.answer = answer
        self.texts = []
        self.lines = []

    def trial(self, module, text):
        assert measures_of(text) == ["final", "delay", "lower", "upper"]
        self.texts.append(text)
        (node, sense, start) = re.search(r"meas tran delay when v\((\w+)\)=\S+ (rise|fall)=1 td=(\S+)", text).groups()
        load = float(re.search(rf"alter cload_{node} = (\S+)", text).group(1))
        answer = self.answer(load)
        rising = sense == "rise"
        crossing = float(start) + answer.after
        early, late = crossing - answer.span / 2, crossing + answer.span / 2
        measures = {
            "final": (VDD if rising else 0.0) if answer.final is None else answer.final,
            "delay": crossing,
            "lower": early if rising else late,
            "upper": late if rising else early,
        }
        for name in answer.missing:
            measures[name] = None
        return measures

    def point(self, text):
        self.lines.append(text)


def listed(answers):
    remaining = list(answers)
    return lambda load: remaining.pop(0)


def table_spec(table, related_pin="RESET_B", timing_type="clear"):
    return {"kind": "delay", "pin": "Q", "related_pin": related_pin, "timing_type": timing_type, "table": table}


def characterisation_with(answer, waveforms=DERATED, structure=DFRTP):
    session = DelaySession(answer)
    return Characterisation(session, structure, waveforms, VDD), session


def test_trial_text_alters_the_load_and_restores_it():
    (arc,) = delay_arcs(DFRTP, "CLK", "Q", "rising_edge", True)
    characterisation, session = characterisation_with(listed([Answer(0.4 * NS)]))
    characterisation.delay_trial(arc, 0.3 * NS, 5 * FF)
    (text,) = session.texts
    lines = text.splitlines()
    plan = arc.plan(0.3 * NS, 5 * FF, DERATED)
    assert lines.index("alter cload_q = 5.000000e-15") < lines.index(f"tran 5.000e-12 {plan['stop']:.6e}")
    assert lines[-2:] == ["destroy all", f"alter cload_q = {LOAD_FARADS:.6e}"]
    assert f"meas tran final find v(q) at={plan['sample']:.6e}" in lines
    assert f"meas tran delay when v(q)=0.9 rise=1 td={plan['hold_from']:.6e}" in lines
    assert f"meas tran lower when v(q)=0.36 rise=1 td={plan['hold_from']:.6e}" in lines
    assert f"meas tran upper when v(q)=1.44 rise=1 td={plan['hold_from']:.6e}" in lines


@pytest.mark.parametrize(
    "related_pin, timing_type, tables",
    [("CLK", "rising_edge", ("cell_rise", "rise_transition")), ("RESET_B", "clear", ("cell_fall", "fall_transition"))],
    ids=["clock rise", "clear fall"],
)
def test_delay_and_transition_of_a_point(related_pin, timing_type, tables):
    arc_set = delay_arcs(DFRTP, related_pin, "Q", timing_type, tables[0] == "cell_rise")
    characterisation, session = characterisation_with(lambda load: Answer(0.425 * NS, span=60 * PS))
    delay, transition = [
        characterisation.delay_point(table_spec(table, related_pin, timing_type), arc_set, 0.3 * NS, 5 * FF)
        for table in tables
    ]
    # the timed edge ramps over 0.3 * 0.5 / 0.6 = 0.25 ns, so its middle is 0.125 ns after its start
    assert delay["status"] == search.FOUND
    assert delay["value"] == pytest.approx(0.3 * NS)
    assert delay["criterion"] == "delay"
    # 60 ps between 20 and 80 % over a derate of 0.5
    assert transition["status"] == search.FOUND
    assert transition["value"] == pytest.approx(120 * PS)
    assert transition["criterion"] == "transition"
    assert (delay["x"], delay["y"]) == (0.3 * NS, 5 * FF)
    assert delay["passfail_value"] is None and delay["ramp_limited"] is False
    assert len(session.texts) == len(arc_set)


AFTERS = [0.21 * NS, 0.26 * NS, 0.23 * NS, 0.24 * NS]
SPANS = [50 * PS, 30 * PS, 70 * PS, 40 * PS]


@pytest.mark.parametrize("reverse", [False, True], ids=["as listed", "reversed"])
@pytest.mark.parametrize(
    "table, expected",
    [("cell_fall", 0.26 * NS - 0.125 * NS), ("fall_transition", 70 * PS / 0.5)],
    ids=["delay", "transition"],
)
def test_point_takes_the_largest_over_states(reverse, table, expected):
    answers = [Answer(after, span) for after, span in zip(AFTERS, SPANS)]
    if reverse:
        answers.reverse()
    arc_set = delay_arcs(DFRTP, "RESET_B", "Q", "clear", False)
    characterisation, _ = characterisation_with(listed(answers))
    point = characterisation.delay_point(table_spec(table), arc_set, 0.3 * NS, 5 * FF)
    assert point["status"] == search.FOUND
    assert point["value"] == pytest.approx(expected)
    assert [state["state"] for state in point["states"]] == [state_label(arc.state) for arc in arc_set]
    assert len({state["value"] for state in point["states"]}) == 4


@pytest.mark.parametrize(
    "answer",
    [
        Answer(0.25 * NS, missing=("delay",)),
        Answer(0.25 * NS, missing=("lower",)),
        Answer(0.25 * NS, missing=("upper",)),
        Answer(0.25 * NS, final=0.5 * VDD),
        Answer(0.25 * NS, final=0.1 * VDD),
        Answer(0.25 * NS, final=VDD),
    ],
    ids=[
        "no delay",
        "no lower crossing",
        "no upper crossing",
        "final at mid rail",
        "final at the band",
        "final at the other rail",
    ],
)
def test_state_without_an_edge_fails_the_point(answer):
    answers = [Answer(0.25 * NS), answer, Answer(0.25 * NS), Answer(0.25 * NS)]
    arc_set = delay_arcs(DFRTP, "RESET_B", "Q", "clear", False)
    characterisation, _ = characterisation_with(listed(answers))
    for table in ("cell_fall", "fall_transition"):
        point = characterisation.delay_point(table_spec(table), arc_set, 0.3 * NS, 5 * FF)
        assert point["status"] == "no_edge"
        assert point["value"] is None
        assert [state["status"] for state in point["states"]] == [search.FOUND, "no_edge", search.FOUND, search.FOUND]


def test_delay_and_slew_tables_of_one_edge_share_trials():
    arc_set = delay_arcs(DFRTP, "RESET_B", "Q", "clear", False)
    characterisation, session = characterisation_with(lambda load: Answer(0.25 * NS))
    for table in ("cell_fall", "fall_transition"):
        characterisation.delay_point(table_spec(table), arc_set, 0.3 * NS, 5 * FF)
    assert len(session.texts) == 4
    assert len(session.lines) == 8
    characterisation.delay_point(table_spec("cell_fall"), arc_set, 0.3 * NS, 0.08 * PF)
    characterisation.delay_point(table_spec("cell_fall"), arc_set, 1.5 * NS, 5 * FF)
    assert len(session.texts) == 12
    # the other edge of the clock is a trial of its own
    (rise,) = delay_arcs(DFRTP, "CLK", "Q", "rising_edge", True)
    (fall,) = delay_arcs(DFRTP, "CLK", "Q", "rising_edge", False)
    characterisation.delay_point(table_spec("cell_rise", "CLK", "rising_edge"), [rise], 0.3 * NS, 5 * FF)
    characterisation.delay_point(table_spec("rise_transition", "CLK", "rising_edge"), [rise], 0.3 * NS, 5 * FF)
    characterisation.delay_point(table_spec("cell_fall", "CLK", "rising_edge"), [fall], 0.3 * NS, 5 * FF)
    assert len(session.texts) == 14


# tables of the shipped Liberty


def case_conventions(*cells):
    return conventions(CORNER, list(cells), liberty=LIBERTY)


def specs_of(record, cell):
    structure = dict(record["cells"][cell], name=cell)
    return structure, delay_specs(record, structure, sequential(structure))


def test_delay_specs_of_a_flop(empty_kit_root):
    cell = "sky130_fd_sc_hd__dfrtp_1"
    structure, specs = specs_of(case_conventions("dfrtp_1"), cell)
    assert [(spec["related_pin"], spec["timing_type"], spec["table"]) for spec in specs] == [
        ("CLK", "rising_edge", "cell_fall"),
        ("CLK", "rising_edge", "cell_rise"),
        ("CLK", "rising_edge", "fall_transition"),
        ("CLK", "rising_edge", "rise_transition"),
        ("RESET_B", "clear", "cell_fall"),
        ("RESET_B", "clear", "fall_transition"),
    ]
    rise = specs[1]
    assert rise["kind"] == "delay"
    assert rise["pin"] == "Q"
    assert rise["when"] is None
    assert rise["degrade_pct"] is None
    assert (rise["origin"], rise["replaces"], rise["rule"]) == ("shipped", None, None)
    assert rise["index_1"] == pytest.approx([0.01 * NS, 0.5 * NS, 1.5 * NS])
    assert rise["index_2"] == pytest.approx([0.0005 * PF, 0.013 * PF, 0.09 * PF])
    assert rise["shipped"] == [
        pytest.approx([0.3112 * NS, 0.3741 * NS, 0.8020 * NS]),
        pytest.approx([0.3455 * NS, 0.4083 * NS, 0.8367 * NS]),
        pytest.approx([0.4021 * NS, 0.4652 * NS, 0.8941 * NS]),
    ]
    clear = specs[5]
    assert clear["index_1"] == pytest.approx([0.02 * NS, 0.8 * NS])
    assert clear["index_2"] == pytest.approx([0.0017 * PF, 0.06 * PF])
    assert clear["shipped"] == [pytest.approx([0.0402 * NS, 0.3506 * NS]), pytest.approx([0.0431 * NS, 0.3535 * NS])]
    assert [len(arcs_for(structure, spec)) for spec in specs] == [1, 1, 1, 1, 4, 4]
    assert all(_prediction({}, spec, 0.1 * NS, 0.01 * PF) is None for spec in specs)


def test_delay_specs_skip_the_tables_that_the_function_calls_wrong(empty_kit_root):
    # the falling_edge group is wrong whole, the clear group only in its cell_rise
    _, specs = specs_of(case_conventions("dfrtp_2"), "sky130_fd_sc_hd__dfrtp_2")
    assert [(spec["related_pin"], spec["timing_type"], spec["table"]) for spec in specs] == [
        ("CLK", "rising_edge", "cell_fall"),
        ("CLK", "rising_edge", "cell_rise"),
        ("RESET_B", "clear", "cell_fall"),
    ]
    assert specs[1]["shipped"][0] == pytest.approx([0.3521 * NS, 0.4418 * NS])


def test_delay_specs_of_a_latch(empty_kit_root):
    structure, specs = specs_of(case_conventions("dlrtp_1"), "sky130_fd_sc_hd__dlrtp_1")
    assert [(spec["related_pin"], spec["timing_type"], spec["table"]) for spec in specs] == [
        ("D", "combinational", "cell_fall"),
        ("D", "combinational", "cell_rise"),
        ("GATE", "rising_edge", "cell_fall"),
        ("GATE", "rising_edge", "cell_rise"),
        ("RESET_B", "clear", "cell_fall"),
    ]
    assert specs[1]["shipped"][1] == pytest.approx([0.3126 * NS, 0.5731 * NS])
    assert [len(arcs_for(structure, spec)) for spec in specs] == [1, 1, 1, 1, 3]
    assert all(type(arc).__name__ == "LatchDelayArc" for spec in specs for arc in arcs_for(structure, spec))


# latch arcs


def test_states_of_the_latch_arcs():
    assert states_of(DLRTP, "GATE", "Q", "rising_edge", True) == [{"D": True}]
    assert states_of(DLRTP, "GATE", "Q", "rising_edge", False) == [{"D": False}]
    assert states_of(DLRTP, "D", "Q", "combinational", True) == [{"D": True}]
    assert states_of(DLRTP, "D", "Q", "combinational", False) == [{"D": False}]
    # the open latch with D low holds Q low already, so the clear has no edge to time there
    assert sorted(state_label(state) for state in states_of(DLRTP, "RESET_B", "Q", "clear", False)) == [
        "D=0 GATE=0",
        "D=1 GATE=0",
        "D=1 GATE=1",
    ]


LATCH_ARCS = [
    ("GATE", "rising_edge", True, {"D": True}),
    ("GATE", "rising_edge", False, {"D": False}),
    ("D", "combinational", True, {"D": True}),
    ("D", "combinational", False, {"D": False}),
    ("RESET_B", "clear", False, {"D": False, "GATE": False}),
    ("RESET_B", "clear", False, {"D": True, "GATE": False}),
    ("RESET_B", "clear", False, {"D": True, "GATE": True}),
]


def latch_state(levels, stored):
    """The state of a latch after levels hold, from the state stored before them."""
    if not levels["RESET_B"]:
        return False
    return levels["D"] if levels["GATE"] else stored


@pytest.mark.parametrize("pin, timing_type, rising, state", LATCH_ARCS,
                         ids=[f"{pin} {kind} {int(rising)} {state_label(state)}" for pin, kind, rising, state in LATCH_ARCS])
def test_latch_plan_holds_the_other_state_until_the_timed_edge(pin, timing_type, rising, state):
    (arc,) = [arc for arc in delay_arcs(DLRTP, pin, "Q", timing_type, rising) if arc.state == state]
    plan = arc.plan(0.5 * NS, 0.013 * PF, WAVEFORMS)
    source_lines(plan["edges"], plan["levels"], WAVEFORMS, plan["stop"])
    timed = plan["edges"][pin][-1]
    assert all(edge.middle < timed.middle for edges in plan["edges"].values() for edge in edges if edge is not timed)
    # replayed in time order, the edges leave the other state before the timed edge and the wanted one after it
    events = sorted((edge.middle, name, edge.rising) for name, edges in plan["edges"].items() for edge in edges)
    levels = dict(plan["levels"])
    stored = latch_state(levels, not rising)
    for _, name, level in events[:-1]:
        levels[name] = level
        stored = latch_state(levels, stored)
    assert stored is (not rising)
    levels[pin] = timed.rising
    assert latch_state(levels, stored) is rising
    assert {name: levels[name] for name in state} == state
    assert plan["cause_middle"] == timed.middle
    assert plan["hold_from"] == pytest.approx(WAVEFORMS.start(timed))


def test_one_dimensional_delay_table_fails(empty_kit_root):
    record = copy.deepcopy(case_conventions("dfrtp_1"))
    cell = "sky130_fd_sc_hd__dfrtp_1"
    (q,) = [item for item in record["cells"][cell]["pins"] if item["name"] == "Q"]
    q["timing"][1]["tables"]["cell_fall"].update(index_2=None, values=[[0.3301, 0.4105]])
    with pytest.raises(CharacteriseError, match="Q clear cell_fall: one-dimensional table"):
        specs_of(record, cell)


def test_every_planned_delay_table_has_its_arcs(empty_kit_root):
    structure, specs = specs_of(case_conventions("dfrbp_1"), "sky130_fd_sc_hd__dfrbp_1")
    assert [(spec["pin"], spec["timing_type"], spec["table"]) for spec in specs] == [
        ("Q", "clear", "cell_fall"),
        ("Q_N", "preset", "cell_rise"),
        ("Q_N", "preset", "rise_transition"),
    ]
    assert [len(arcs_for(structure, spec)) for spec in specs] == [4, 4, 4]


# the record of one table


def grid_state(spec, known):
    return {
        "known": known,
        "index_1": spec["index_1"],
        "index_2": spec["index_2"],
        "bend": None,
        "rounds": [],
        "settled": False,
        "unseen": None,
    }


def clear_spec(table):
    record = case_conventions("dfrtp_1")
    structure, specs = specs_of(record, "sky130_fd_sc_hd__dfrtp_1")
    (spec,) = [spec for spec in specs if spec["timing_type"] == "clear" and spec["table"] == table]
    return structure, spec


def load_dependent(load):
    # 2 ns a picofarad past 0.5 ns from the start of the timed edge
    return Answer(0.5 * NS + load * 2e3, span=30 * PS + load * 1e3)


def test_assemble_a_delay_table(empty_kit_root):
    structure, spec = clear_spec("cell_fall")
    arc_set = arcs_for(structure, spec)
    characterisation, session = characterisation_with(load_dependent, structure=structure)
    known = measure_grid(characterisation, spec, arc_set, {})
    assert len(session.texts) == 16
    record = assemble(spec, grid_state(spec, known), False)
    assert record["variable_1"] == "input_net_transition"
    assert record["variable_2"] == "total_output_net_capacitance"
    assert record["index_1_seconds"] == pytest.approx([0.02 * NS, 0.8 * NS])
    assert record["index_2_farads"] == pytest.approx([0.0017 * PF, 0.06 * PF])
    assert "index_2_seconds" not in record
    assert (record["kind"], record["pin"], record["related_pin"], record["timing_type"], record["table"]) == (
        "delay", "Q", "RESET_B", "clear", "cell_fall"
    )
    assert (record["status"], record["reason"], record["criterion"]) == ("measured", None, "delay")
    # half ramps of 0.02 and 0.8 ns times 0.5 / 1.2 come off 0.5034 and 0.62 ns
    assert record["values_seconds"] == [
        pytest.approx([0.4950667 * NS, 0.6116667 * NS]),
        pytest.approx([0.1700667 * NS, 0.2866667 * NS]),
    ]
    assert [(point["x"], point["y"]) for point in record["points"]] == [
        (x, y) for x in spec["index_1"] for y in spec["index_2"]
    ]
    assert all(len(point["states"]) == 4 for point in record["points"])


def test_assemble_a_slew_table(empty_kit_root):
    structure, spec = clear_spec("fall_transition")
    characterisation, _ = characterisation_with(load_dependent, structure=structure)
    known = measure_grid(characterisation, spec, arcs_for(structure, spec), {})
    record = assemble(spec, grid_state(spec, known), False)
    assert (record["status"], record["criterion"]) == ("measured", "transition")
    # 31.7 and 90 ps between 20 and 80 % over a derate of 0.5
    assert record["values_seconds"] == [pytest.approx([63.4 * PS, 180 * PS])] * 2


def test_assemble_a_table_with_a_failed_point(empty_kit_root):
    structure, spec = clear_spec("cell_fall")

    def answer(load):
        return Answer(0.3 * NS, missing=("delay",) if load > 0.05 * PF else ())

    characterisation, _ = characterisation_with(answer, structure=structure)
    known = measure_grid(characterisation, spec, arcs_for(structure, spec), {})
    record = assemble(spec, grid_state(spec, known), False)
    assert record["status"] == "failed"
    assert record["reason"] == "no_edge at 2.0000e-11, 6.0000e-14, no_edge at 8.0000e-10, 6.0000e-14"
    assert [row[1] for row in record["values_seconds"]] == [None, None]
    assert None not in [row[0] for row in record["values_seconds"]]
    assert [point["status"] for point in record["points"]] == [search.FOUND, "no_edge", search.FOUND, "no_edge"]


# combinational cells

def gate(name, function, inputs=("A", "B")):
    pins = [{"name": pin, "attributes": {"direction": "input"}, "timing": []} for pin in inputs]
    pins.append({"name": "Y", "attributes": {"direction": "output", "function": function}, "timing": []})
    return {"name": f"sky130_fd_sc_hd__{name}", "sequential": None, "pins": pins}


NAND2 = gate("nand2_1", "!(A&B)")
XOR2 = gate("xor2_1", "(A&!B) | (!A&B)")
INV = gate("inv_1", "(!A)", inputs=("A",))


def edges_and_states(found):
    return sorted((arc.input_rising, tuple(sorted(arc.state.items()))) for arc in found)


@pytest.mark.parametrize(
    "structure, pin, sense, rising, expected",
    [
        (INV, "A", "negative_unate", True, [(False, ())]),
        (INV, "A", "negative_unate", False, [(True, ())]),
        (NAND2, "A", "negative_unate", True, [(False, (("B", True),))]),
        (NAND2, "B", "negative_unate", False, [(True, (("A", True),))]),
        (XOR2, "A", "positive_unate", True, [(True, (("B", False),))]),
        (XOR2, "A", "negative_unate", True, [(False, (("B", True),))]),
        (XOR2, "A", "non_unate", True, [(False, (("B", True),)), (True, (("B", False),))]),
    ],
    ids=["inv rise", "inv fall", "nand2 A rise", "nand2 B fall", "xor2 positive", "xor2 negative", "xor2 non-unate"],
)
def test_combinational_states(structure, pin, sense, rising, expected):
    found = combinational_arcs(structure, pin, "Y", sense, rising)
    assert edges_and_states(found) == expected
    assert {(arc.pin, arc.output, arc.output_rising) for arc in found} == {(pin, "Y", rising)}


def test_combinational_when_keeps_its_states():
    found = combinational_arcs(XOR2, "A", "Y", "non_unate", True, when="!B")
    assert edges_and_states(found) == [(True, (("B", False),))]


@pytest.mark.parametrize(
    "structure, pin, output, sense, words",
    [
        (DFRTP, "CLK", "Q", "non_unate", "has a sequential group"),
        (NAND2, "C", "Y", "negative_unate", "C is not an input"),
        (NAND2, "A", "Z", "negative_unate", "output Z has no function"),
        (NAND2, "A", "Y", "unate", "timing_sense 'unate'"),
        (NAND2, "A", "Y", "positive_unate", "no state moves Y up"),
    ],
    ids=["sequential", "unknown pin", "unknown output", "unknown sense", "sense the function lacks"],
)
def test_combinational_arc_that_the_function_does_not_give(structure, pin, output, sense, words):
    with pytest.raises(ArcError, match=words):
        combinational_arcs(structure, pin, output, sense, True)


def test_plan_of_a_combinational_arc():
    (arc,) = combinational_arcs(NAND2, "B", "Y", "negative_unate", True)
    plan = arc.plan(0.3 * NS, 10 * FF, WAVEFORMS)
    assert plan["levels"] == {"A": True, "B": True}
    assert plan["edges"]["A"] == []
    (timed,) = plan["edges"]["B"]
    # 0.3 ns slew ramps in 0.5 ns from 0.3 ns, crossing 50 % at 0.55 ns; the sample waits 1.2 ns at 10 fF
    assert (timed.rising, timed.slew) == (False, 0.3 * NS)
    assert timed.middle == pytest.approx(0.55 * NS)
    assert plan["sample"] == pytest.approx(0.8 * NS + 1.2 * NS)
    assert plan["outputs"] == [{"pin": "Y", "level": True, "rising": True}]
    assert arc.passes({"final": 1.7}, VDD) and not arc.passes({"final": 1.5}, VDD)


@pytest.mark.parametrize(
    "structure, expected",
    [
        (NAND2, {"A": {"A": False, "B": True}, "B": {"A": True, "B": False}}),
        (XOR2, {"A": {"A": False, "B": False}, "B": {"A": False, "B": False}}),
        (INV, {"A": {"A": False}}),
    ],
    ids=["nand2", "xor2", "inv"],
)
def test_sensitising_states(structure, expected):
    inputs = [pin["name"] for pin in structure["pins"] if pin["attributes"]["direction"] == "input"]
    assert sensitising_states(structure, inputs) == expected


def test_sensitising_state_needs_one_function_that_an_input_moves():
    constant = gate("conb_1", "A | !A")
    with pytest.raises(CharacteriseError, match="no state lets A move the output"):
        sensitising_states(constant, ["A", "B"])
    two = copy.deepcopy(NAND2)
    two["pins"].append({"name": "X", "attributes": {"direction": "output", "function": "A"}, "timing": []})
    with pytest.raises(CharacteriseError, match="2 outputs with a function"):
        sensitising_states(two, ["A", "B"])
