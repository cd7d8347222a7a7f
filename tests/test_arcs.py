import copy
import re

import pytest

from ebpulse.arcs.function import ArcError, Flop, Latch, evaluate, flop, latch, sequential
from ebpulse.arcs.control import LatchControlArc, control_arcs
from ebpulse.arcs.data import DataArc, LatchDataArc, data_arcs
from ebpulse.arcs.non_sequential import non_sequential_arcs
from ebpulse.arcs.trial import band_edge, judged, measure_suffix
from ebpulse.simulation.decks import Edge, Waveforms
from tests.cells import DFBBN, DLRTP, HD_THRESHOLDS, pin

NS = 1e-9
VDD = 1.8
WAVEFORMS = Waveforms(VDD, HD_THRESHOLDS, 1.0)
HALF_RAMP = 0.5 / 0.6 / 2 * NS


def flop_structure(control_kind="clear", control="!RESET_B", clock="CLK", next_state="D", data=("D",)):
    clock_pin = clock.lstrip("!")
    control_pin = control.lstrip("!")
    pins = [pin(clock_pin, "input"), *(pin(name, "input") for name in data), pin("Q", "output", "IQ")]
    pins.append(pin(control_pin, "input"))
    return {
        "name": "sky130_fd_sc_hd__test_1",
        "sequential": {
            "group": "ff",
            "names": ["IQ", "IQ_N"],
            "attributes": {control_kind: control, "clocked_on": clock, "next_state": next_state},
        },
        "pins": pins,
    }


RESET_FLOP = flop_structure()
SET_FLOP = flop_structure("preset", "!SET_B")
FALLING_FLOP = flop_structure(clock="!CLK_N")
SCAN_FLOP = flop_structure(next_state="(D&!SCE) | (SCD&SCE)", data=("D", "SCD", "SCE"))


# boolean functions


@pytest.mark.parametrize(
    "expression, values, expected",
    [
        ("!A", {"A": 1}, False),
        ("!A", {"A": 0}, True),
        ("A&B", {"A": 1, "B": 1}, True),
        ("A&B", {"A": 1, "B": 0}, False),
        ("A*B", {"A": 0, "B": 1}, False),
        ("A|B", {"A": 0, "B": 1}, True),
        ("A|B", {"A": 0, "B": 0}, False),
        ("A+B", {"A": 1, "B": 0}, True),
        ("A^B", {"A": 1, "B": 1}, False),
        ("A^B", {"A": 0, "B": 1}, True),
        ("A B", {"A": 1, "B": 1}, True),
        ("A B", {"A": 1, "B": 0}, False),
        ("A !B", {"A": 1, "B": 0}, True),
        ("A'", {"A": 1}, False),
        ("A''", {"A": 1}, True),
        ("(A|B)'", {"A": 0, "B": 0}, True),
        ("A'B", {"A": 0, "B": 1}, True),
        ("A&(B|C)", {"A": 1, "B": 0, "C": 1}, True),
        ("(A&B)|C", {"A": 0, "B": 1, "C": 0}, False),
        ("A&B|C", {"A": 0, "B": 0, "C": 1}, True),
        ("!(A&B)", {"A": 1, "B": 1}, False),
        ("1", {}, True),
        ("0", {}, False),
        ("A&1", {"A": 1}, True),
        ("A|0", {"A": 0}, False),
        ("(D&!SCE) | (SCD&SCE)", {"D": 1, "SCD": 0, "SCE": 0}, True),
        ("(D&!SCE) | (SCD&SCE)", {"D": 1, "SCD": 0, "SCE": 1}, False),
    ],
)
def test_evaluate(expression, values, expected):
    assert evaluate(expression, values) is expected


@pytest.mark.parametrize("expression", ["A &", "A |", "(A", "A)", "A $ B", "", "!", "A & & B", "()"])
def test_garbled_function_fails(expression):
    with pytest.raises(ArcError, match=re.escape(f"the function {expression!r}")):
        evaluate(expression, {"A": 1, "B": 0})


@pytest.mark.parametrize(
    "expression, values, expected",
    [
        ("A^B&C", {"A": 1, "B": 0, "C": 0}, False),
        ("A&B^C", {"A": 0, "B": 1, "C": 1}, False),
        ("A|B^C", {"A": 1, "B": 0, "C": 1}, True),
        ("A^B|C", {"A": 1, "B": 1, "C": 1}, True),
    ],
)
def test_xor_binds_tighter_than_and(expression, values, expected):
    # Liberty inverts first, then applies XOR, then AND, then OR
    assert evaluate(expression, values) is expected


def test_unknown_pin_fails():
    with pytest.raises(ArcError, match="names Z"):
        evaluate("A & Z", {"A": 1})


# the flop's function


def test_reset_flop():
    function = flop(RESET_FLOP)
    assert function.clock == "CLK"
    assert function.clock_rising
    assert function.next_state == "D"
    assert function.controls == {"RESET_B": (False, False)}
    assert function.output == "Q"
    assert not function.output_inverted
    assert function.inputs == ("CLK", "D", "RESET_B")


def test_set_flop():
    function = flop(SET_FLOP)
    assert function.controls == {"SET_B": (False, True)}
    assert function.output == "Q"
    assert function.clock_rising


def test_falling_edge_flop():
    function = flop(FALLING_FLOP)
    assert function.clock == "CLK_N"
    assert not function.clock_rising


def test_output_of_the_inverted_state():
    structure = copy.deepcopy(RESET_FLOP)
    structure["pins"][2] = pin("Q_N", "output", "IQ_N")
    function = flop(structure)
    assert function.output == "Q_N"
    assert function.output_inverted


def test_cell_without_ff_group_fails():
    latch = copy.deepcopy(RESET_FLOP)
    latch["sequential"]["group"] = "latch"
    with pytest.raises(ArcError, match="has no ff group"):
        flop(latch)
    combinational = copy.deepcopy(RESET_FLOP)
    del combinational["sequential"]
    with pytest.raises(ArcError, match="sky130_fd_sc_hd__test_1 has no ff group"):
        flop(combinational)


def test_flop_without_state_output_fails():
    structure = copy.deepcopy(RESET_FLOP)
    structure["pins"][2] = pin("Q", "output", "D")
    with pytest.raises(ArcError, match="no output follows"):
        flop(structure)


# the latch's function


def test_sequential_gives_a_flop_or_a_latch():
    assert isinstance(sequential(DFBBN), Flop)
    assert isinstance(sequential(DLRTP), Latch)


def test_latch_of_dlrtp():
    function = latch(DLRTP)
    assert function.enable == "GATE"
    assert function.enable_high
    assert function.data_in == "D"
    assert function.controls == {"RESET_B": (False, False)}
    assert function.output == "Q"
    assert not function.output_inverted
    assert function.others == ()
    assert function.inputs == ("D", "GATE", "RESET_B")
    # the enable stands in for the clock wherever a pin is named by its role
    assert function.clock == "GATE"
    assert function.next_state == "D"
    assert function.idle_clock is False


def test_latch_with_low_enable_and_preset():
    structure = copy.deepcopy(DLRTP)
    structure["sequential"]["attributes"] = {"preset": "!SET_B", "data_in": "D", "enable": "!GATE_N"}
    structure["pins"][1] = pin("GATE_N", "input")
    structure["pins"][3] = pin("SET_B", "input")
    function = latch(structure)
    assert function.enable == "GATE_N"
    assert not function.enable_high
    assert function.idle_clock is True
    assert function.controls == {"SET_B": (False, True)}


@pytest.mark.parametrize("attribute", ["enable", "data_in"])
def test_latch_without_enable_or_data_fails(attribute):
    structure = copy.deepcopy(DLRTP)
    del structure["sequential"]["attributes"][attribute]
    with pytest.raises(ArcError, match=f"the latch group has no {attribute}"):
        latch(structure)


def test_garbled_enable_fails():
    structure = copy.deepcopy(DLRTP)
    structure["sequential"]["attributes"]["enable"] = "GATE & D"
    with pytest.raises(ArcError, match="is not one pin or its complement"):
        latch(structure)


def test_flop_read_as_a_latch_fails():
    with pytest.raises(ArcError, match="sky130_fd_sc_hd__dfbbn_1 has no latch group"):
        latch(DFBBN)


@pytest.mark.parametrize("group", [None, "statetable"])
def test_cell_with_neither_ff_nor_latch_fails(group):
    structure = copy.deepcopy(DLRTP)
    if group is None:
        del structure["sequential"]
    else:
        structure["sequential"]["group"] = group
    with pytest.raises(ArcError, match="sky130_fd_sc_hd__dlrtp_1 has no ff or latch group"):
        sequential(structure)


# two outputs that follow the state


def test_two_outputs_follow_the_state():
    function = flop(DFBBN)
    assert function.clock == "CLK_N"
    assert not function.clock_rising
    assert function.controls == {"RESET_B": (False, False), "SET_B": (False, True)}
    assert function.output == "Q"
    assert function.others == (("Q_N", True),)
    assert function.outputs(True) == [("Q", True), ("Q_N", False)]
    assert function.outputs(False) == [("Q", False), ("Q_N", True)]


def test_uninverted_output_comes_first_whatever_the_pin_order():
    structure = copy.deepcopy(DFBBN)
    pins = structure["pins"]
    pins[2], pins[3] = pins[3], pins[2]
    function = flop(structure)
    assert function.output == "Q"
    assert function.others == (("Q_N", True),)


def test_output_of_the_complement_of_the_state():
    structure = copy.deepcopy(DFBBN)
    structure["pins"][3] = pin("Q_N", "output", "!IQ")
    function = flop(structure)
    assert function.others == (("Q_N", True),)
    # with both controls asserted Q_N follows IQ, not IQ_N
    assert function.both_asserted == (("Q", True), ("Q_N", False))


def test_latch_with_two_outputs():
    structure = copy.deepcopy(DLRTP)
    structure["pins"].append(pin("Q_N", "output", "IQ_N"))
    function = latch(structure)
    assert function.others == (("Q_N", True),)
    assert function.outputs(False) == [("Q", False), ("Q_N", True)]


@pytest.mark.parametrize(
    "variables, expected",
    [
        (("H", "L"), [("Q", True), ("Q_N", False)]),
        (("L", "H"), [("Q", False), ("Q_N", True)]),
        (("H", "H"), [("Q", True), ("Q_N", True)]),
        (("L", "L"), [("Q", False), ("Q_N", False)]),
    ],
)
def test_both_asserted_follows_the_preset_variables(variables, expected):
    structure = copy.deepcopy(DFBBN)
    attributes = structure["sequential"]["attributes"]
    attributes["clear_preset_var1"], attributes["clear_preset_var2"] = variables
    assert flop(structure).asserted_outputs() == expected


@pytest.mark.parametrize(
    "variables",
    [("X", "L"), ("H", "N"), (None, "L"), ("H", None)],
    ids=["var1 X", "var2 N", "no var1", "no var2"],
)
def test_unknown_preset_variable_gives_no_level(variables):
    structure = copy.deepcopy(DFBBN)
    attributes = structure["sequential"]["attributes"]
    for name, variable in zip(("clear_preset_var1", "clear_preset_var2"), variables):
        if variable is None:
            del attributes[name]
        else:
            attributes[name] = variable
    function = flop(structure)
    assert function.both_asserted is None
    with pytest.raises(ArcError, match="no level for both controls asserted"):
        function.asserted_outputs()
    with pytest.raises(ArcError, match="no level for both controls asserted"):
        non_sequential_arcs(structure, "non_seq_setup_rising", "SET_B", "RESET_B", "rise_constraint", 0.0)


def test_three_outputs_fail():
    structure = copy.deepcopy(DFBBN)
    structure["pins"].append(pin("Q2", "output", "IQ"))
    with pytest.raises(ArcError, match="more than two outputs follow the state"):
        flop(structure)


# arcs of a control pin


def test_recovery_of_reset_flop_needs_d_high():
    [arc] = control_arcs(RESET_FLOP, "recovery_rising", "RESET_B", 10.0)
    assert arc.kind == "recovery"
    assert arc.state == {"D": True}
    assert arc.release_rising
    assert arc.captured_output
    assert not arc.asserted_output
    assert arc.has_pushout


def test_recovery_of_set_flop_needs_d_low():
    [arc] = control_arcs(SET_FLOP, "recovery_rising", "SET_B", 10.0)
    assert arc.state == {"D": False}
    assert arc.release_rising
    assert not arc.captured_output
    assert arc.asserted_output


def test_removal_has_no_pushout():
    [arc] = control_arcs(RESET_FLOP, "removal_rising", "RESET_B", 10.0)
    assert arc.kind == "removal"
    assert arc.state == {"D": True}
    assert not arc.has_pushout


def test_scan_flop_gives_every_steering_state():
    states = [arc.state for arc in control_arcs(SCAN_FLOP, "recovery_rising", "RESET_B", 10.0)]
    expected = [
        {"D": True, "SCD": False, "SCE": False},
        {"D": True, "SCD": True, "SCE": False},
        {"D": False, "SCD": True, "SCE": True},
        {"D": True, "SCD": True, "SCE": True},
    ]
    assert len(states) == len(expected)
    for state in expected:
        assert state in states


def test_falling_edge_flop_takes_falling_arcs():
    [arc] = control_arcs(FALLING_FLOP, "recovery_falling", "RESET_B", 10.0)
    assert arc.state == {"D": True}
    with pytest.raises(ArcError, match="does not match the flop's clock edge"):
        control_arcs(FALLING_FLOP, "removal_rising", "RESET_B", 10.0)


def test_falling_arc_of_rising_flop_fails():
    with pytest.raises(ArcError, match="recovery_falling does not match"):
        control_arcs(RESET_FLOP, "recovery_falling", "RESET_B", 10.0)


@pytest.mark.parametrize("control", ["D", "CLK", "SET_B"])
def test_pin_that_is_no_control_fails(control):
    with pytest.raises(ArcError, match=f"{control} is not a clear or preset pin"):
        control_arcs(RESET_FLOP, "recovery_rising", control, 10.0)


def test_arc_that_is_no_recovery_or_removal_fails():
    with pytest.raises(ArcError, match="setup_rising is not a recovery or removal arc"):
        control_arcs(RESET_FLOP, "setup_rising", "RESET_B", 10.0)


def test_initial_levels_assert_the_control():
    [arc] = control_arcs(RESET_FLOP, "recovery_rising", "RESET_B", 10.0)
    assert arc.initial_levels() == {"CLK": False, "D": True, "RESET_B": False}
    [falling] = control_arcs(FALLING_FLOP, "recovery_falling", "RESET_B", 10.0)
    assert falling.initial_levels() == {"CLK_N": True, "D": True, "RESET_B": False}


# pass-fail


def recovery(structure, control):
    [arc] = control_arcs(structure, "recovery_rising", control, 10.0)
    return arc


def removal(structure, control):
    [arc] = control_arcs(structure, "removal_rising", control, 10.0)
    return arc


def measures(final, highest=None, lowest=None, leave=None):
    return {
        "final": final,
        "highest": final if highest is None else highest,
        "lowest": final if lowest is None else lowest,
        "leave": leave,
    }


def test_recovery_of_reset_flop_band():
    arc = recovery(RESET_FLOP, "RESET_B")
    assert arc.passes(measures(VDD - 0.179), VDD)
    assert not arc.passes(measures(VDD - 0.181), VDD)
    assert not arc.passes(measures(0.0), VDD)


def test_recovery_of_set_flop_band():
    arc = recovery(SET_FLOP, "SET_B")
    assert arc.passes(measures(0.179), VDD)
    assert not arc.passes(measures(0.181), VDD)
    assert not arc.passes(measures(VDD), VDD)


def test_recovery_band_follows_vdd():
    arc = recovery(RESET_FLOP, "RESET_B")
    assert arc.passes(measures(1.6 - 0.159), 1.6)
    assert not arc.passes(measures(1.6 - 0.161), 1.6)


def test_removal_of_reset_flop_glitch():
    arc = removal(RESET_FLOP, "RESET_B")
    assert arc.passes(measures(0.0, highest=0.179, lowest=-0.05), VDD)
    assert not arc.passes(measures(0.0, highest=0.181, lowest=-0.05), VDD)
    assert not arc.passes(measures(0.181, highest=0.181, lowest=0.0), VDD)


def test_removal_of_set_flop_glitch():
    arc = removal(SET_FLOP, "SET_B")
    assert arc.passes(measures(VDD, highest=VDD + 0.05, lowest=VDD - 0.179), VDD)
    assert not arc.passes(measures(VDD, highest=VDD + 0.05, lowest=VDD - 0.181), VDD)
    assert not arc.passes(measures(VDD - 0.181, lowest=VDD - 0.181), VDD)


# judging two outputs


def two_outputs(first, second):
    return dict(first, **{name + "_2": value for name, value in second.items()})


DFBBN_Q_HIGH = [("Q", True), ("Q_N", False)]


def test_measure_suffix_follows_the_position():
    assert measure_suffix(0) == ""
    assert measure_suffix(1) == "_2"
    assert measure_suffix(2) == "_3"


@pytest.mark.parametrize(
    "first, second, expected",
    [
        (VDD - 0.179, 0.179, True),
        (VDD - 0.181, 0.179, False),
        (VDD - 0.179, 0.181, False),
        (VDD - 0.181, 0.181, False),
    ],
    ids=["both inside", "first past", "second past", "both past"],
)
def test_judged_final_of_each_output(first, second, expected):
    assert judged(two_outputs(measures(first), measures(second)), VDD, DFBBN_Q_HIGH, whole=False) is expected
    assert judged(two_outputs(measures(first), measures(second)), VDD, DFBBN_Q_HIGH, whole=True) is expected


def test_judged_reads_the_second_output_by_its_position():
    levels = [("Q_N", False), ("Q", True)]
    assert judged(two_outputs(measures(0.179), measures(VDD - 0.179)), VDD, levels, whole=False)
    assert not judged(two_outputs(measures(VDD - 0.179), measures(0.179)), VDD, levels, whole=False)


@pytest.mark.parametrize(
    "first, second, expected",
    [
        (measures(VDD, lowest=VDD - 0.179), measures(0.0, highest=0.179), True),
        (measures(VDD, lowest=VDD - 0.181), measures(0.0, highest=0.179), False),
        (measures(VDD, lowest=VDD - 0.179), measures(0.0, highest=0.181), False),
    ],
    ids=["both inside", "first glitches", "second glitches"],
)
def test_judged_whole_interval_of_each_output(first, second, expected):
    both = two_outputs(first, second)
    assert judged(both, VDD, DFBBN_Q_HIGH, whole=True) is expected
    # a glitch that settles back counts only where the whole interval is judged
    assert judged(both, VDD, DFBBN_Q_HIGH, whole=False)


def test_judged_without_the_second_measures_fails():
    with pytest.raises(KeyError, match="final_2"):
        judged(measures(VDD), VDD, DFBBN_Q_HIGH, whole=False)


# edge times


def test_recovery_edges_match_hand_calculation():
    # 0.5 ns slew over 20 to 80 % ramps in 0.8333 ns and crosses 50 % half-way
    arc = recovery(RESET_FLOP, "RESET_B")
    assert WAVEFORMS.ramp(Edge(0.0, True, 0.5 * NS)) == pytest.approx(0.8333333 * NS)
    edges = arc.edges(0.1 * NS, 0.5 * NS, 0.5 * NS, WAVEFORMS)
    [clock] = edges["CLK"]
    [release] = edges["RESET_B"]
    assert release.rising and clock.rising
    assert release.middle == pytest.approx(0.3 * NS + HALF_RAMP)
    assert release.middle == pytest.approx(0.716667 * NS, abs=1e-15)
    assert clock.middle == pytest.approx(0.816667 * NS, abs=1e-15)
    assert clock.middle - release.middle == pytest.approx(0.1 * NS)
    assert WAVEFORMS.start(release) == pytest.approx(0.3 * NS)


def test_recovery_trial_matches_hand_calculation():
    arc = recovery(RESET_FLOP, "RESET_B")
    trial = arc.trial(0.1 * NS, 0.5 * NS, 0.5 * NS, WAVEFORMS)
    # clock ends at 0.816667 + 0.416667 ns, the sample 2 ns later
    assert trial["sample"] == pytest.approx(3.233333 * NS, abs=1e-15)
    assert trial["stop"] == pytest.approx(3.283333 * NS, abs=1e-15)
    assert trial["clock_middle"] == pytest.approx(0.816667 * NS, abs=1e-15)
    assert trial["output"] == "Q"
    assert trial["expected"] is True
    assert trial["output_rising"] is True


def test_removal_puts_release_after_clock():
    arc = removal(RESET_FLOP, "RESET_B")
    trial = arc.trial(0.1 * NS, 0.5 * NS, 0.5 * NS, WAVEFORMS)
    [clock] = trial["edges"]["CLK"]
    [release] = trial["edges"]["RESET_B"]
    assert release.middle - clock.middle == pytest.approx(0.1 * NS)
    assert WAVEFORMS.start(clock) == pytest.approx(0.3 * NS)
    assert trial["sample"] == pytest.approx(release.middle + HALF_RAMP + 2.0 * NS)
    assert trial["expected"] is False


def test_sample_follows_the_later_end():
    # a slow release that starts after a fast clock edge ends last
    arc = removal(RESET_FLOP, "RESET_B")
    trial = arc.trial(0.5 * NS, 0.1 * NS, 0.5 * NS, WAVEFORMS)
    [clock] = trial["edges"]["CLK"]
    [release] = trial["edges"]["RESET_B"]
    assert WAVEFORMS.start(clock) == pytest.approx(0.3 * NS)
    assert clock.middle == pytest.approx(0.383333 * NS, abs=1e-15)
    assert release.middle == pytest.approx(0.883333 * NS, abs=1e-15)
    assert trial["sample"] == pytest.approx(3.3 * NS)


def test_negative_recovery_puts_release_after_clock():
    arc = recovery(RESET_FLOP, "RESET_B")
    edges = arc.edges(-0.2 * NS, 0.5 * NS, 0.1 * NS, WAVEFORMS)
    [clock] = edges["CLK"]
    [release] = edges["RESET_B"]
    assert release.middle - clock.middle == pytest.approx(0.2 * NS)
    assert WAVEFORMS.start(clock) == pytest.approx(0.3 * NS)


def test_falling_clock_edge():
    [arc] = control_arcs(FALLING_FLOP, "recovery_falling", "RESET_B", 10.0)
    edges = arc.edges(0.1 * NS, 0.5 * NS, 0.5 * NS, WAVEFORMS)
    [clock] = edges["CLK_N"]
    assert not clock.rising
    assert edges["RESET_B"][0].rising
    assert clock.middle - edges["RESET_B"][0].middle == pytest.approx(0.1 * NS)


# arcs of a flop with two outputs


def test_recovery_of_dfbbn_reset():
    [arc] = control_arcs(DFBBN, "recovery_falling", "RESET_B", 10.0)
    assert arc.state == {"D": True}
    assert arc.release_rising
    assert arc.has_pushout
    # CLK_N idles high ahead of its falling edge, and SET_B stays released
    assert arc.initial_levels() == {"CLK_N": True, "D": True, "RESET_B": False, "SET_B": True}
    assert arc.outputs() == [
        {"pin": "Q", "level": True, "rising": True},
        {"pin": "Q_N", "level": False, "rising": False},
    ]
    trial = arc.trial(0.1 * NS, 0.5 * NS, 0.5 * NS, WAVEFORMS)
    assert trial["outputs"] == arc.outputs()
    assert trial["output"] == "Q"
    assert not trial["edges"]["CLK_N"][0].rising


def test_recovery_of_dfbbn_set():
    [arc] = control_arcs(DFBBN, "recovery_falling", "SET_B", 10.0)
    assert arc.state == {"D": False}
    assert arc.initial_levels() == {"CLK_N": True, "D": False, "RESET_B": True, "SET_B": False}
    assert arc.outputs() == [
        {"pin": "Q", "level": False, "rising": False},
        {"pin": "Q_N", "level": True, "rising": True},
    ]


def test_removal_of_dfbbn_reset_keeps_both_outputs_asserted():
    [arc] = control_arcs(DFBBN, "removal_falling", "RESET_B", 10.0)
    assert not arc.has_pushout
    # the levels are those of the asserted reset, the senses those of the capture it blocks
    assert arc.outputs() == [
        {"pin": "Q", "level": False, "rising": True},
        {"pin": "Q_N", "level": True, "rising": False},
    ]


def test_rising_arc_of_dfbbn_fails():
    with pytest.raises(ArcError, match="recovery_rising does not match the flop's clock edge"):
        control_arcs(DFBBN, "recovery_rising", "RESET_B", 10.0)


@pytest.mark.parametrize(
    "q, q_n, expected",
    [
        (VDD - 0.179, 0.179, True),
        (VDD - 0.181, 0.179, False),
        (VDD - 0.179, 0.181, False),
    ],
    ids=["both inside", "Q past", "Q_N past"],
)
def test_recovery_of_dfbbn_judges_both_outputs(q, q_n, expected):
    [arc] = control_arcs(DFBBN, "recovery_falling", "RESET_B", 10.0)
    assert arc.passes(two_outputs(measures(q, lowest=0.0), measures(q_n, highest=VDD)), VDD) is expected


@pytest.mark.parametrize(
    "q_highest, q_n_lowest, expected",
    [
        (0.179, VDD - 0.179, True),
        (0.181, VDD - 0.179, False),
        (0.179, VDD - 0.181, False),
    ],
    ids=["both inside", "Q glitches", "Q_N glitches"],
)
def test_removal_of_dfbbn_judges_both_outputs_throughout(q_highest, q_n_lowest, expected):
    [arc] = control_arcs(DFBBN, "removal_falling", "RESET_B", 10.0)
    both = two_outputs(measures(0.0, highest=q_highest), measures(VDD, lowest=q_n_lowest))
    assert arc.passes(both, VDD) is expected


# arcs of a latch control


def latch_control(kind):
    [arc] = control_arcs(DLRTP, f"{kind}_falling", "RESET_B", 10.0)
    return arc


def test_latch_control_arcs_take_the_closing_edge():
    recovery_arc, removal_arc = latch_control("recovery"), latch_control("removal")
    assert isinstance(recovery_arc, LatchControlArc) and isinstance(removal_arc, LatchControlArc)
    assert recovery_arc.state == {"D": True} and removal_arc.state == {"D": True}
    assert recovery_arc.has_pushout
    assert not removal_arc.has_pushout
    assert recovery_arc.release_rising


@pytest.mark.parametrize("timing_type", ["recovery_rising", "removal_rising"])
def test_rising_arc_of_latch_fails(timing_type):
    with pytest.raises(ArcError, match=f"{timing_type} does not match the latch's closing edge"):
        control_arcs(DLRTP, timing_type, "RESET_B", 10.0)


def test_latch_pin_that_is_no_control_fails():
    with pytest.raises(ArcError, match="GATE is not a clear or preset pin of the latch"):
        control_arcs(DLRTP, "recovery_falling", "GATE", 10.0)


def test_latch_control_starts_open_and_cleared():
    assert latch_control("recovery").initial_levels() == {"D": True, "GATE": True, "RESET_B": False}


def test_latch_recovery_puts_release_before_closing():
    arc = latch_control("recovery")
    trial = arc.trial(0.1 * NS, 0.5 * NS, 0.5 * NS, WAVEFORMS)
    [closing] = trial["edges"]["GATE"]
    [release] = trial["edges"]["RESET_B"]
    assert not closing.rising and release.rising
    assert WAVEFORMS.start(release) == pytest.approx(0.3 * NS)
    assert release.middle == pytest.approx(0.716667 * NS, abs=1e-15)
    assert closing.middle == pytest.approx(0.816667 * NS, abs=1e-15)
    # Q follows the release through the open latch, so the delay runs from the release
    assert trial["cause_middle"] == release.middle
    assert trial["sample"] == pytest.approx(3.233333 * NS, abs=1e-15)
    assert trial["outputs"] == [{"pin": "Q", "level": True, "rising": True}]
    assert trial["expected"] is True


def test_latch_removal_puts_release_after_closing():
    arc = latch_control("removal")
    trial = arc.trial(0.1 * NS, 0.5 * NS, 0.5 * NS, WAVEFORMS)
    [closing] = trial["edges"]["GATE"]
    [release] = trial["edges"]["RESET_B"]
    assert WAVEFORMS.start(closing) == pytest.approx(0.3 * NS)
    assert release.middle - closing.middle == pytest.approx(0.1 * NS)
    assert trial["cause_middle"] == release.middle
    assert trial["outputs"] == [{"pin": "Q", "level": False, "rising": True}]
    assert trial["expected"] is False


def test_latch_recovery_judges_the_final_value_alone():
    arc = latch_control("recovery")
    assert arc.passes(measures(VDD - 0.179, lowest=0.0), VDD)
    assert not arc.passes(measures(VDD - 0.181, lowest=VDD - 0.181), VDD)


def test_latch_removal_judges_the_whole_interval():
    arc = latch_control("removal")
    assert arc.passes(measures(0.0, highest=0.179), VDD)
    assert not arc.passes(measures(0.0, highest=0.181), VDD)
    assert not arc.passes(measures(0.181), VDD)


# release of one control against the other


def non_sequential(timing_type, control="SET_B", related="RESET_B", table="rise_constraint"):
    return non_sequential_arcs(DFBBN, timing_type, control, related, table, 0.0)


def test_non_sequential_arcs_cover_clock_and_data():
    arc_set = non_sequential("non_seq_setup_rising")
    assert [arc.state for arc in arc_set] == [
        {"CLK_N": False, "D": False},
        {"CLK_N": False, "D": True},
        {"CLK_N": True, "D": False},
        {"CLK_N": True, "D": True},
    ]
    assert all(not arc.has_pushout for arc in arc_set)
    # both controls start asserted, whatever the clock and data
    for arc in arc_set:
        assert arc.initial_levels() == dict(arc.state, RESET_B=False, SET_B=False)


def test_non_sequential_setup_puts_the_constrained_release_ahead():
    arc = non_sequential("non_seq_setup_rising")[0]
    trial = arc.trial(0.1 * NS, 0.5 * NS, 0.5 * NS, WAVEFORMS)
    [constrained] = trial["edges"]["SET_B"]
    [related] = trial["edges"]["RESET_B"]
    assert constrained.rising and related.rising
    assert WAVEFORMS.start(constrained) == pytest.approx(0.3 * NS)
    assert related.middle - constrained.middle == pytest.approx(0.1 * NS)
    assert trial["cause_middle"] == related.middle


def test_non_sequential_hold_puts_the_constrained_release_behind():
    arc = non_sequential("non_seq_hold_rising")[0]
    edges = arc.edges(0.1 * NS, 0.5 * NS, 0.5 * NS, WAVEFORMS)
    [constrained] = edges["SET_B"]
    [related] = edges["RESET_B"]
    assert WAVEFORMS.start(related) == pytest.approx(0.3 * NS)
    assert constrained.middle - related.middle == pytest.approx(0.1 * NS)


@pytest.mark.parametrize(
    "timing_type, control, related, q",
    [
        # setup leaves the related control asserted last, hold the constrained one
        ("non_seq_setup_rising", "SET_B", "RESET_B", False),
        ("non_seq_hold_rising", "SET_B", "RESET_B", True),
        ("non_seq_setup_rising", "RESET_B", "SET_B", True),
        ("non_seq_hold_rising", "RESET_B", "SET_B", False),
    ],
)
def test_non_sequential_final_state(timing_type, control, related, q):
    arc = non_sequential(timing_type, control, related)[0]
    assert arc.outputs() == [
        {"pin": "Q", "level": q, "rising": q},
        {"pin": "Q_N", "level": not q, "rising": not q},
    ]
    trial = arc.trial(0.1 * NS, 0.5 * NS, 0.5 * NS, WAVEFORMS)
    assert trial["expected"] is q
    assert trial["output_rising"] is q


@pytest.mark.parametrize(
    "q, q_n, expected",
    [
        (0.179, VDD - 0.179, True),
        (0.181, VDD - 0.179, False),
        (0.179, VDD - 0.181, False),
    ],
    ids=["both inside", "Q past", "Q_N past"],
)
def test_non_sequential_judges_both_final_values(q, q_n, expected):
    arc = non_sequential("non_seq_setup_rising")[0]
    # Q starts high with both controls asserted, so its fall is no glitch
    both = two_outputs(measures(q, highest=VDD), measures(q_n, lowest=0.0))
    assert arc.passes(both, VDD) is expected


@pytest.mark.parametrize(
    "arguments, message",
    [
        (
            ("non_seq_setup_rising", "SET_B", "RESET_B", "fall_constraint"),
            "fall_constraint of non_seq_setup_rising does not match the release of SET_B",
        ),
        (
            ("non_seq_setup_falling", "SET_B", "RESET_B", "rise_constraint"),
            "non_seq_setup_falling does not match the release of RESET_B",
        ),
        (
            ("non_seq_hold_falling", "RESET_B", "SET_B", "rise_constraint"),
            "non_seq_hold_falling does not match the release of SET_B",
        ),
        (
            ("non_seq_setup_rising", "RESET_B", "RESET_B", "rise_constraint"),
            "non_seq_setup_rising of RESET_B is related to itself",
        ),
        (("non_seq_setup_rising", "D", "RESET_B", "rise_constraint"), "D is not a clear or preset pin"),
        (("non_seq_setup_rising", "SET_B", "CLK_N", "rise_constraint"), "CLK_N is not a clear or preset pin"),
        (("setup_falling", "SET_B", "RESET_B", "rise_constraint"), "setup_falling is not a non-sequential arc"),
    ],
    ids=["wrong table", "falling setup", "falling hold", "related to itself", "data pin", "clock pin", "setup arc"],
)
def test_wrong_non_sequential_arc_fails(arguments, message):
    with pytest.raises(ArcError, match=message):
        non_sequential_arcs(DFBBN, *arguments, 0.0)


def test_non_sequential_arc_of_a_latch_fails():
    with pytest.raises(ArcError, match="has no ff group"):
        non_sequential_arcs(DLRTP, "non_seq_setup_rising", "RESET_B", "GATE", "rise_constraint", 0.0)


# setup and hold of the data pins

PREPARE_HALF_RAMP = 0.01 / 0.6 / 2 * NS


def data_arc(structure, timing_type, table="rise_constraint", pin_name="D"):
    [arc] = data_arcs(structure, timing_type, pin_name, table, 10.0)
    return arc


@pytest.mark.parametrize(
    "timing_type, pin_name, table, states, levels",
    [
        ("setup_rising", "SCE", "rise_constraint", [{"D": False, "SCD": True}, {"D": True, "SCD": False}],
         [True, False]),
        ("hold_rising", "SCE", "rise_constraint", [{"D": False, "SCD": True}, {"D": True, "SCD": False}],
         [False, True]),
        ("setup_rising", "SCE", "fall_constraint", [{"D": False, "SCD": True}, {"D": True, "SCD": False}],
         [False, True]),
        ("setup_rising", "D", "rise_constraint", [{"SCD": False, "SCE": False}, {"SCD": True, "SCE": False}],
         [True, True]),
        ("hold_rising", "SCD", "fall_constraint", [{"D": False, "SCE": True}, {"D": True, "SCE": True}],
         [True, True]),
    ],
    ids=["SCE rise setup", "SCE rise hold", "SCE fall setup", "D rise setup", "SCD fall hold"],
)
def test_scan_flop_data_arcs_keep_the_states_that_steer(timing_type, pin_name, table, states, levels):
    arc_set = data_arcs(SCAN_FLOP, timing_type, pin_name, table, 10.0)
    assert all(isinstance(arc, DataArc) for arc in arc_set)
    assert [arc.state for arc in arc_set] == states
    assert [arc.outputs()[0]["level"] for arc in arc_set] == levels
    assert all(arc.has_pushout for arc in arc_set)


def test_data_arcs_of_d_flop_and_latch():
    setup = data_arc(RESET_FLOP, "setup_rising", "fall_constraint")
    assert (setup.kind, setup.pin, setup.rising, setup.state) == ("setup", "D", False, {})
    assert setup.outputs() == [{"pin": "Q", "level": False, "rising": False}]
    latch_hold = data_arc(DLRTP, "hold_falling")
    assert isinstance(latch_hold, LatchDataArc)
    assert (latch_hold.kind, latch_hold.rising, latch_hold.state) == ("hold", True, {})
    assert not latch_hold.has_pushout
    assert data_arc(DLRTP, "setup_falling").has_pushout


@pytest.mark.parametrize(
    "structure, timing_type, pin_name, table, message",
    [
        (RESET_FLOP, "setup_rising", "RESET_B", "rise_constraint", "RESET_B is not a data pin of the flop"),
        (RESET_FLOP, "hold_rising", "CLK", "rise_constraint", "CLK is not a data pin of the flop"),
        (RESET_FLOP, "setup_rising", "Q", "rise_constraint", "Q is not a data pin of the flop"),
        (DLRTP, "setup_falling", "GATE", "rise_constraint", "GATE is not a data pin of the latch"),
        (RESET_FLOP, "setup_falling", "D", "rise_constraint", "setup_falling does not match the flop's capturing edge"),
        (FALLING_FLOP, "hold_rising", "D", "rise_constraint", "hold_rising does not match the flop's capturing edge"),
        (DLRTP, "setup_rising", "D", "rise_constraint", "setup_rising does not match the latch's capturing edge"),
        (RESET_FLOP, "setup_rising", "D", "cell_rise", "cell_rise is not a constraint table"),
        (RESET_FLOP, "setup_rising", "D", None, "None is not a constraint table"),
        (RESET_FLOP, "recovery_rising", "D", "rise_constraint", "recovery_rising is not a setup or hold arc"),
        (RESET_FLOP, "non_seq_setup_rising", "D", "rise_constraint", "non_seq_setup_rising is not a setup or hold arc"),
    ],
    ids=["control", "clock", "output", "latch enable", "flop edge", "falling flop edge", "latch edge",
         "delay table", "no table", "recovery", "non-sequential setup"],
)
def test_wrong_data_arc_fails(structure, timing_type, pin_name, table, message):
    with pytest.raises(ArcError, match=message):
        data_arcs(structure, timing_type, pin_name, table, 10.0)


def test_data_arc_of_input_that_steers_nothing_fails():
    structure = flop_structure(next_state="D", data=("D", "TE"))
    assert len(data_arcs(structure, "setup_rising", "D", "rise_constraint", 10.0)) == 2
    with pytest.raises(ArcError, match="no state lets an edge of TE change what the flop stores"):
        data_arcs(structure, "setup_rising", "TE", "rise_constraint", 10.0)


def test_data_arc_of_unreadable_next_state_fails():
    with pytest.raises(ArcError, match="cannot read the function"):
        data_arcs(flop_structure(next_state="D &"), "setup_rising", "D", "rise_constraint", 10.0)


def test_flop_setup_trial_matches_hand_calculation():
    arc = data_arc(RESET_FLOP, "setup_rising")
    trial = arc.trial(0.1 * NS, 0.5 * NS, 0.5 * NS, WAVEFORMS)
    # D waits low while a capture stores 0, then rises 0.1 ns ahead of the timed clock edge
    assert trial["levels"] == {"CLK": False, "D": False, "RESET_B": True}
    capture_rise, capture_fall, clock = trial["edges"]["CLK"]
    [data] = trial["edges"]["D"]
    assert trial["edges"]["RESET_B"] == []
    assert capture_rise.rising and not capture_fall.rising and clock.rising and data.rising
    assert capture_rise.middle == pytest.approx(0.3 * NS + PREPARE_HALF_RAMP)
    assert capture_fall.middle == pytest.approx(1.3 * NS + PREPARE_HALF_RAMP)
    assert trial["hold_from"] == pytest.approx(2.3 * NS)
    assert WAVEFORMS.start(data) == pytest.approx(2.3 * NS)
    assert WAVEFORMS.end(capture_fall) < trial["hold_from"]
    assert data.middle == pytest.approx(2.716667 * NS, abs=1e-15)
    assert clock.middle == pytest.approx(2.816667 * NS, abs=1e-15)
    assert data.middle - clock.middle == pytest.approx(-0.1 * NS)
    assert trial["cause_middle"] == clock.middle
    assert trial["sample"] == pytest.approx(5.233333 * NS, abs=1e-15)
    assert trial["outputs"] == [{"pin": "Q", "level": True, "rising": True}]
    assert trial["expected"] is True and trial["output_rising"] is True


def test_flop_hold_trial_matches_hand_calculation():
    arc = data_arc(RESET_FLOP, "hold_rising")
    trial = arc.trial(0.1 * NS, 0.5 * NS, 0.5 * NS, WAVEFORMS)
    # a capture of D high stores 1, D falls to its level before the edge, then the clock leads D by 0.1 ns
    assert trial["levels"] == {"CLK": False, "D": True, "RESET_B": True}
    capture_rise, capture_fall, clock = trial["edges"]["CLK"]
    moved, data = trial["edges"]["D"]
    assert not moved.rising and data.rising and clock.rising
    assert capture_fall.middle < moved.middle < trial["hold_from"]
    assert moved.middle == pytest.approx(2.3 * NS + PREPARE_HALF_RAMP)
    assert trial["hold_from"] == pytest.approx(3.3 * NS)
    assert WAVEFORMS.start(clock) == pytest.approx(3.3 * NS)
    assert clock.middle == pytest.approx(3.716667 * NS, abs=1e-15)
    assert data.middle == pytest.approx(3.816667 * NS, abs=1e-15)
    assert data.middle - clock.middle == pytest.approx(0.1 * NS)
    assert trial["cause_middle"] == clock.middle
    assert trial["sample"] == pytest.approx(6.233333 * NS, abs=1e-15)
    assert trial["outputs"] == [{"pin": "Q", "level": False, "rising": False}]
    assert trial["expected"] is False


@pytest.mark.parametrize(
    "related_slew, constrained_slew, first, last",
    [(0.5 * NS, 0.1 * NS, "CLK", "CLK"), (0.1 * NS, 0.5 * NS, "D", "D")],
    ids=["slow clock", "slow data"],
)
def test_negative_setup_puts_data_after_clock(related_slew, constrained_slew, first, last):
    trial = data_arc(RESET_FLOP, "setup_rising").trial(-0.2 * NS, related_slew, constrained_slew, WAVEFORMS)
    timed = {"CLK": trial["edges"]["CLK"][-1], "D": trial["edges"]["D"][-1]}
    assert timed["D"].middle - timed["CLK"].middle == pytest.approx(0.2 * NS)
    starts = {pin_name: WAVEFORMS.start(edge) for pin_name, edge in timed.items()}
    ends = {pin_name: WAVEFORMS.end(edge) for pin_name, edge in timed.items()}
    assert min(starts, key=starts.get) == first
    assert starts[first] == pytest.approx(trial["hold_from"])
    assert max(ends, key=ends.get) == last
    assert trial["sample"] == pytest.approx(ends[last] + 2.0 * NS)


def test_falling_flop_hold_captures_on_falling_edges():
    arc = data_arc(FALLING_FLOP, "hold_falling", "fall_constraint")
    trial = arc.trial(0.1 * NS, 0.5 * NS, 0.5 * NS, WAVEFORMS)
    assert trial["levels"] == {"CLK_N": True, "D": False, "RESET_B": True}
    assert [edge.rising for edge in trial["edges"]["CLK_N"]] == [False, True, False]
    assert [edge.rising for edge in trial["edges"]["D"]] == [True, False]
    assert trial["outputs"] == [{"pin": "Q", "level": True, "rising": True}]


def test_scan_flop_setup_holds_the_other_data_pins_still():
    arc = data_arcs(SCAN_FLOP, "setup_rising", "SCE", "rise_constraint", 10.0)[1]
    trial = arc.trial(0.1 * NS, 0.5 * NS, 0.5 * NS, WAVEFORMS)
    assert trial["levels"] == {"CLK": False, "D": True, "SCD": False, "SCE": False, "RESET_B": True}
    assert trial["edges"]["D"] == [] and trial["edges"]["SCD"] == []
    assert [edge.rising for edge in trial["edges"]["SCE"]] == [True]
    assert trial["expected"] is False


@pytest.mark.parametrize("timing_type", ["setup_rising", "hold_rising"])
def test_flop_data_arcs_judge_the_final_value(timing_type):
    arc = data_arc(RESET_FLOP, timing_type)
    target = VDD if arc.outputs()[0]["level"] else 0.0
    toward_other = -1.0 if target else 1.0
    # a late capture moves Q late but settles, which the push-out judges
    assert arc.passes(measures(target + toward_other * 0.179, highest=VDD, lowest=0.0), VDD)
    assert not arc.passes(measures(target + toward_other * 0.181), VDD)


# flop hold judged over the interval in which Q must hold


@pytest.mark.parametrize("table", ["rise_constraint", "fall_constraint"])
def test_flop_hold_fails_when_q_leaves_the_band_before_the_sample(table):
    arc = data_arc(RESET_FLOP, "hold_rising", table)
    level = arc.outputs()[0]["level"]
    target = VDD if level else 0.0
    # Q comes from the other rail, so its extreme on that side is the rail it left
    start, end = (0.0, VDD) if level else (VDD, 0.0)
    settled = measures(target, highest=max(start, end), lowest=min(start, end))
    assert arc.passes(settled, VDD)
    assert not arc.passes(dict(settled, leave=3.1 * NS), VDD)


@pytest.mark.parametrize("table", ["rise_constraint", "fall_constraint"])
def test_flop_hold_band_beyond_the_rail(table):
    arc = data_arc(RESET_FLOP, "hold_rising", table)
    level = arc.outputs()[0]["level"]
    beyond = 1.0 if level else -1.0
    far = "highest" if level else "lowest"
    near = "lowest" if level else "highest"
    target = VDD if level else 0.0
    inside = measures(target, leave=None)
    inside.update({far: target + beyond * 0.179, near: VDD - target})
    assert arc.passes(inside, VDD)
    assert not arc.passes(dict(inside, **{far: target + beyond * 0.181}), VDD)


def test_flop_hold_guards_its_trial_and_setup_does_not():
    assert data_arc(RESET_FLOP, "hold_rising").trial(0.1 * NS, 0.5 * NS, 0.5 * NS, WAVEFORMS)["guarded"] is True
    assert data_arc(RESET_FLOP, "setup_rising").trial(0.1 * NS, 0.5 * NS, 0.5 * NS, WAVEFORMS)["guarded"] is False


def test_flop_setup_ignores_a_leave_measure():
    arc = data_arc(RESET_FLOP, "setup_rising")
    target = VDD if arc.outputs()[0]["level"] else 0.0
    assert arc.passes(measures(target, highest=VDD, lowest=0.0, leave=3.1 * NS), VDD)


@pytest.mark.parametrize("level, edge, sense", [(True, 1.62, "fall"), (False, 0.18, "rise")])
def test_band_edge_of_each_level(level, edge, sense):
    assert band_edge(level, VDD) == (pytest.approx(edge), sense)


def test_latch_setup_trial_matches_hand_calculation():
    arc = data_arc(DLRTP, "setup_falling")
    trial = arc.trial(0.1 * NS, 0.5 * NS, 0.5 * NS, WAVEFORMS)
    assert trial["levels"] == {"D": False, "GATE": True, "RESET_B": True}
    [closing] = trial["edges"]["GATE"]
    [data] = trial["edges"]["D"]
    assert not closing.rising and data.rising
    assert WAVEFORMS.start(data) == pytest.approx(0.3 * NS)
    assert data.middle == pytest.approx(0.716667 * NS, abs=1e-15)
    assert closing.middle == pytest.approx(0.816667 * NS, abs=1e-15)
    # the open latch passes D to Q, so the delay runs from the data edge
    assert trial["cause_middle"] == data.middle
    assert trial["sample"] == pytest.approx(3.233333 * NS, abs=1e-15)
    assert trial["outputs"] == [{"pin": "Q", "level": True, "rising": True}]
    assert trial["expected"] is True and trial["output_rising"] is True


def test_latch_hold_trial_matches_hand_calculation():
    arc = data_arc(DLRTP, "hold_falling")
    trial = arc.trial(0.1 * NS, 0.5 * NS, 0.5 * NS, WAVEFORMS)
    assert trial["levels"] == {"D": False, "GATE": True, "RESET_B": True}
    [closing] = trial["edges"]["GATE"]
    [data] = trial["edges"]["D"]
    assert WAVEFORMS.start(closing) == pytest.approx(0.3 * NS)
    assert data.middle - closing.middle == pytest.approx(0.1 * NS)
    assert trial["hold_from"] == pytest.approx(0.2 * NS)
    assert trial["outputs"] == [{"pin": "Q", "level": False, "rising": False}]
    assert trial["expected"] is False and trial["output_rising"] is False


def test_latch_setup_judges_the_final_value_alone():
    arc = data_arc(DLRTP, "setup_falling")
    assert arc.passes(measures(VDD - 0.179, lowest=0.0), VDD)
    assert not arc.passes(measures(VDD - 0.181, lowest=0.0), VDD)


def test_latch_hold_judges_the_whole_interval():
    arc = data_arc(DLRTP, "hold_falling")
    assert arc.passes(measures(0.0, highest=0.179), VDD)
    assert not arc.passes(measures(0.0, highest=0.181), VDD)
    assert not arc.passes(measures(0.181, highest=0.181), VDD)
    falling = data_arc(DLRTP, "hold_falling", "fall_constraint")
    assert falling.passes(measures(VDD, lowest=VDD - 0.179), VDD)
    assert not falling.passes(measures(VDD, lowest=VDD - 0.181), VDD)


def test_latch_hold_without_extremes_fails():
    with pytest.raises(KeyError, match="highest"):
        data_arc(DLRTP, "hold_falling").passes({"final": 0.0, "lowest": 0.0}, VDD)
