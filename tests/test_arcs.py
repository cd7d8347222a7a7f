import copy
import re

import pytest

from ebpulse.arcs import ArcError, control_arcs, evaluate, flop
from ebpulse.decks import Edge, Waveforms
from tests.cells import HD_THRESHOLDS, pin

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


def measures(final, highest=None, lowest=None):
    return {
        "final": final,
        "highest": final if highest is None else highest,
        "lowest": final if lowest is None else lowest,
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
