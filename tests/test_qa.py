import copy
import csv
import json
import random
import re
import subprocess
import sys
from pathlib import Path

import pytest

from ebpulse.conventions import ConventionsError, conventions, write_conventions
from ebpulse.qa.__main__ import main
from ebpulse.qa.files import read_csv, read_gaps, write_csv, write_rows
from ebpulse.qa.findings import judge
from ebpulse.qa.gaps import GAP_COLUMNS, GAP_NUMBERS, criterion_gaps
from ebpulse.qa.histograms import histogram
from ebpulse.qa.ranking import rank
from ebpulse.qa.rules import (
    AVOID,
    NONE,
    PESSIMISTIC,
    RECHARACTERISE,
    WIDEN,
    QaError,
    arc_class,
    blank,
    exchange_verdict,
    header_findings,
    percent,
    ramp_ps,
    tolerance_ps,
    turn,
    value_verdict,
)

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "qa"
RESULTS = CASES / "base" / "results_dfrtp_1.json"
CELL = "sky130_fd_sc_hd__dfrtp_1"
CORNER = "tt_025C_1v80"
SLOW = "ss_100C_1v60"
PS = 1e-12
CHECK = [1e-11, 5e-10, 1.5e-9]
PNG = b"\x89PNG\r\n\x1a\n"
CLASS_STARTS = {"recovery": "recovery_", "removal": "removal_", "pulse_width": "min_pulse_width", "non_sequential": "non_seq_",
                "setup": "setup_", "hold": "hold_"}


def liberty(case, corner=CORNER):
    return CASES / case / f"sky130_fd_sc_hd__{corner}.lib"


def shipped(case, corner=CORNER):
    return conventions(corner, ["dfrtp_1"], liberty=liberty(case, corner))


def measured():
    return json.loads(RESULTS.read_text())


def arc_of(results, timing_type, table, pin="RESET_B"):
    [arc] = [
        arc for arc in results["arcs"]
        if (arc["pin"], arc["timing_type"], arc["table"]) == (pin, timing_type, table)
    ]
    return arc


def set_value(results, timing_type, table, row, column, value_ps, pin="RESET_B"):
    arc_of(results, timing_type, table, pin)["values_seconds"][row][column] = None if value_ps is None else value_ps * PS


def built_arc(pin, related_pin, timing_type, table, index_1, index_2, values_ps, criterion="pushout"):
    values = [[value * PS for value in row] for row in values_ps]
    points = []
    for row, x in enumerate(index_1):
        for column, y in enumerate(index_2 or [None]):
            value = values[row][column] if index_2 else values[0][row]
            points.append({
                "x": x, "y": y, "status": "found", "value": value, "passfail_value": value, "criterion": criterion,
                "ramp_limited": False, "states": [{"state": "D=1", "status": "found", "value": value, "criterion": criterion}],
            })
    return {
        "pin": pin, "related_pin": related_pin, "timing_type": timing_type, "when": None, "table": table,
        "kind": "pulse" if index_2 is None else "control", "origin": "shipped", "rule": None, "replaces": None,
        "degrade_pct": 10.0, "status": "measured", "reason": None, "variable_1": "related_pin_transition",
        "variable_2": None if index_2 is None else "constrained_pin_transition", "index_1_seconds": index_1,
        "index_2_seconds": index_2, "values_seconds": values, "criterion": criterion, "points": points,
    }


def replace_arc(results, new):
    key = (new["pin"], new["timing_type"], new["table"])
    results["arcs"] = [new if (arc["pin"], arc["timing_type"], arc["table"]) == key else arc for arc in results["arcs"]]


def judged(record, results, netlist="extracted"):
    findings, _, _, _, _ = judge(record, [("results_dfrtp_1.json", results)], netlist)
    return findings


def matching(findings, **fields):
    return [finding for finding in findings if all(finding[name] == value for name, value in fields.items())]


def only(findings, **fields):
    found = matching(findings, **fields)
    assert len(found) == 1, (fields, found)
    return found[0]


def finding(**fields):
    defaults = dict(corner=CORNER, netlist="extracted", cell=CELL, pin="RESET_B", timing_type="recovery_rising",
                    related_pin="CLK", table="rise_constraint", rule="value", action=WIDEN, severity="medium",
                    extrapolated="no")
    return blank(**{**defaults, **fields})


def findings_command(record_path, output, *results):
    return main(["findings", "--conventions", str(record_path), "--netlist", "extracted", "--output", str(output),
                 *[str(path) for path in results]])


def record_for(folder, record):
    path = folder / f"conventions_{record['corner']}.json"
    write_conventions(record, path)
    return path


@pytest.fixture
def record_file(tmp_path, empty_kit_root):
    return record_for(tmp_path, shipped("base"))


# value rule

@pytest.mark.parametrize(
    "error, measured_ps, rule, action, margin, severity",
    [
        (2.01, 10.0, "value", WIDEN, 3.0, "medium"),
        (2.0, 10.0, "agrees", NONE, None, "none"),
        (1.99, 10.0, "agrees", NONE, None, "none"),
        (-2.01, 10.0, "value", PESSIMISTIC, None, "low"),
        (-1.99, 10.0, "agrees", NONE, None, "none"),
        (5.01, 100.0, "value", WIDEN, 6.0, "medium"),
        (4.99, 100.0, "agrees", NONE, None, "none"),
        (-5.01, 100.0, "value", PESSIMISTIC, None, "low"),
        (-4.99, 100.0, "agrees", NONE, None, "none"),
        (20.0, 100.0, "value", WIDEN, 20.0, "medium"),
        (20.01, 100.0, "value", RECHARACTERISE, None, "high"),
        (-20.01, 100.0, "value", PESSIMISTIC, None, "low"),
        (3.2, 10.0, "value", WIDEN, 4.0, "medium"),
    ],
)
def test_value_verdict_at_its_limits(error, measured_ps, rule, action, margin, severity):
    assert value_verdict(error, measured_ps) == (rule, action, margin, severity)


@pytest.mark.parametrize(
    "error, measured_ps, action",
    [
        (5.01, -100.0, WIDEN),
        (4.99, -100.0, NONE),
        (-5.01, -100.0, PESSIMISTIC),
        (2.01, 0.0, WIDEN),
        (1.99, 0.0, NONE),
        (-2.01, 0.0, PESSIMISTIC),
        (2.01, 1.0, WIDEN),
        (1.99, 1.0, NONE),
        (-2.01, 1.0, PESSIMISTIC),
    ],
)
def test_negative_zero_and_one_ps_measurements(error, measured_ps, action):
    assert value_verdict(error, measured_ps)[1] == action


@pytest.mark.parametrize("measured_ps, tolerance", [(0.0, 2.0), (1.0, 2.0), (39.99, 2.0), (40.0, 2.0), (41.0, 2.05), (-100.0, 5.0)])
def test_tolerance_on_the_measured_magnitude(measured_ps, tolerance):
    assert tolerance_ps(measured_ps) == pytest.approx(tolerance)


@pytest.mark.parametrize(
    "error, measured_ps, expected",
    [(1.0, 39.99, None), (1.0, -39.99, None), (1.0, 40.0, 2.5), (1.0, -40.0, 2.5), (-1.0, 40.0, -2.5)],
)
def test_percentage_from_40_ps(error, measured_ps, expected):
    found = percent(error, measured_ps)
    assert found == (None if expected is None else pytest.approx(expected))


# value rule on the shipped files

@pytest.mark.parametrize(
    "row, column, measured_ps, action, margin, percent",
    [
        # shipped -0.100 ns; the tolerance is 5 % of the measured magnitude, 4.745 and 4.785 ps
        (0, 0, -94.9, WIDEN, 6.0, 100 * 5.1 / 94.9),
        (0, 0, -95.7, NONE, None, 100 * 4.3 / 95.7),
        # shipped 0.000 ns
        (0, 1, 2.01, WIDEN, 3.0, None),
        (0, 1, 1.99, NONE, None, None),
        (0, 1, -2.01, PESSIMISTIC, None, None),
        # shipped 0.001 ns
        (0, 2, 3.01, WIDEN, 3.0, None),
        (0, 2, 2.99, NONE, None, None),
        (0, 2, -1.01, PESSIMISTIC, None, None),
    ],
)
def test_negative_zero_and_one_ps_entries(empty_kit_root, row, column, measured_ps, action, margin, percent):
    results = measured()
    set_value(results, "recovery_rising", "rise_constraint", row, column, measured_ps)
    rule = "agrees" if action == NONE else "value"
    entry = only(judged(shipped("base"), results), timing_type="recovery_rising", index_1=row, index_2=column, rule=rule)
    assert entry["measured_ps"] == pytest.approx(measured_ps)
    assert entry["action"] == action
    assert entry["margin_ps"] == margin
    assert entry["error_pct"] == (None if percent is None else pytest.approx(percent))


def test_entry_optimistic_by_20_ps_in_the_files_widens(empty_kit_root):
    results = measured()
    # 1.24e-10 as a results file holds it; 124 * 1e-12 is another float
    arc_of(results, "recovery_rising", "rise_constraint")["values_seconds"][1][0] = 1.24e-10
    entry = only(judged(shipped("base"), results), timing_type="recovery_rising", index_1=1, index_2=0)
    assert entry["shipped_ps"] == pytest.approx(104.0)
    assert (entry["action"], entry["margin_ps"]) == (WIDEN, 20.0)


def test_entry_on_the_tolerance_in_the_files_agrees(empty_kit_root):
    record = shipped("base")
    [pin] = [pin for pin in record["cells"][CELL]["pins"] if pin["name"] == "RESET_B"]
    [removal] = [group for group in pin["timing"] if group["timing_type"] == "removal_rising"]
    removal["tables"]["rise_constraint"]["values"][1][2] = 0.475
    results = measured()
    arc_of(results, "removal_rising", "rise_constraint")["values_seconds"][1][2] = 5e-10
    entry = only(judged(record, results), timing_type="removal_rising", index_1=1, index_2=2)
    assert (entry["error_ps"], entry["tolerance_ps"]) == (pytest.approx(25.0), pytest.approx(25.0))
    assert (entry["rule"], entry["action"]) == ("agrees", NONE)


def test_error_against_hand_calculation(empty_kit_root):
    assert 'time_unit : "1ns";' in liberty("base").read_text()
    assert '"0.104, 0.131, 0.150"' in liberty("base").read_text()
    assert arc_of(measured(), "recovery_rising", "rise_constraint")["values_seconds"][1][1] == 1.523e-10
    entry = only(judged(shipped("base"), measured()), timing_type="recovery_rising", index_1=1, index_2=1)
    # shipped 0.131 ns * 1e-9 s/ns = 131 ps; measured 1.523e-10 s = 152.3 ps
    # error 152.3 - 131 = +21.3 ps, optimistic; 21.3 / 152.3 = 13.9856 %
    # tolerance 0.05 * 152.3 = 7.615 ps; 21.3 is past 20 ps, so re-characterise
    assert entry["shipped_ps"] == pytest.approx(131.0, abs=1e-9)
    assert entry["measured_ps"] == pytest.approx(152.3, abs=1e-9)
    assert entry["error_ps"] == pytest.approx(21.3, abs=1e-9)
    assert entry["error_pct"] == pytest.approx(13.985555, abs=1e-5)
    assert entry["tolerance_ps"] == pytest.approx(7.615, abs=1e-9)
    assert (entry["related_slew_ps"], entry["constrained_slew_ps"]) == (pytest.approx(500.0), pytest.approx(500.0))
    assert (entry["rule"], entry["action"], entry["severity"]) == ("value", RECHARACTERISE, "high")


def test_point_without_measured_value_is_listed_not_judged(empty_kit_root):
    results = measured()
    set_value(results, "removal_rising", "rise_constraint", 2, 2, None)
    findings, _, skipped, _, _ = judge(shipped("base"), [("results_dfrtp_1.json", results)], "extracted")
    assert not matching(findings, timing_type="removal_rising", index_1=2, index_2=2)
    assert [(cell, reason) for cell, _, _, reason in skipped] == [(CELL, "no measured value, status measured")]


def test_base_case_has_only_value_rows(empty_kit_root):
    findings = judged(shipped("base"), measured())
    assert {entry["rule"] for entry in findings} == {"value", "agrees"}
    # recovery, removal, three pulse senses, and D's setup and hold in both senses
    assert len(findings) == 9 + 9 + 2 + 2 + 2 + 4 * 9


# structure rules

def test_wrong_timing_type_is_a_wrong_arc(empty_kit_root):
    results = measured()
    recovery = arc_of(results, "recovery_rising", "rise_constraint")
    recovery.update(origin="implied", rule="wrong arc", replaces="RESET_B recovery_falling rise_constraint against CLK")
    findings = judged(shipped("wrong_arc"), results)
    entry = only(findings, rule="wrong arc")
    assert (entry["pin"], entry["timing_type"], entry["related_pin"], entry["table"]) == (
        "RESET_B", "recovery_falling", "CLK", "rise_constraint")
    assert (entry["action"], entry["severity"]) == (RECHARACTERISE, "high")
    assert "recovery_falling where the flop calls for recovery_rising" in entry["detail"]
    assert "written as RESET_B recovery_rising rise_constraint against CLK" in entry["detail"]
    assert not matching(findings, timing_type="recovery_rising")


def test_wrong_arc_without_its_measured_replacement_fails(empty_kit_root):
    with pytest.raises(QaError, match="no measured RESET_B recovery_rising rise_constraint against CLK"):
        judged(shipped("wrong_arc"), measured())


def test_clear_arc_with_rise_table_is_a_wrong_arc(empty_kit_root):
    entry = only(judged(shipped("clear_rise"), measured()), rule="wrong arc")
    assert (entry["pin"], entry["timing_type"], entry["related_pin"], entry["table"]) == ("Q", "clear", "RESET_B", "cell_rise")
    assert entry["action"] == RECHARACTERISE
    assert "a clear arc with cell_rise tables" in entry["detail"]


def test_missing_removal_is_a_missing_arc(empty_kit_root):
    results = measured()
    arc_of(results, "removal_rising", "rise_constraint").update(origin="implied", rule="missing arc")
    findings = judged(shipped("missing_arc"), results)
    entry = only(findings, rule="missing arc")
    assert (entry["pin"], entry["timing_type"], entry["related_pin"], entry["table"]) == (
        "RESET_B", "removal_rising", "CLK", "rise_constraint")
    assert (entry["action"], entry["severity"]) == (RECHARACTERISE, "high")
    assert "the shipped cell has no removal_rising rise_constraint of RESET_B" in entry["detail"]
    assert "written as RESET_B removal_rising rise_constraint against CLK" in entry["detail"]
    assert not matching(findings, timing_type="removal_rising", rule="value")


def test_missing_arc_measured_unconstrained_is_silent(empty_kit_root):
    results = measured()
    arc_of(results, "removal_rising", "rise_constraint").update(origin="implied", rule="missing arc", status="unconstrained")
    assert not matching(judged(shipped("missing_arc"), results), rule="missing arc")


def test_missing_arc_without_measurement_fails(empty_kit_root):
    results = measured()
    results["arcs"].remove(arc_of(results, "removal_rising", "rise_constraint"))
    with pytest.raises(QaError, match="no measured RESET_B removal_rising rise_constraint against CLK"):
        judged(shipped("missing_arc"), results)


def test_missing_pulse_sense_is_a_missing_arc(empty_kit_root):
    results = measured()
    arc_of(results, "min_pulse_width", "rise_constraint").update(status="measured", reason=None)
    entry = only(judged(shipped("base"), results), rule="missing arc")
    assert (entry["pin"], entry["timing_type"], entry["table"]) == ("RESET_B", "min_pulse_width", "rise_constraint")
    assert entry["action"] == RECHARACTERISE


# not monotonic

@pytest.mark.parametrize(
    "values, size, position",
    [([10.0, 7.9, 30.0], 2.1, 1), ([30.0, 7.9, 10.0], 2.1, 2), ([1.0, 2.0, 3.0], 0.0, 0), ([3.0, 2.0, 1.0], 0.0, 0)],
)
def test_turn_of_a_row(values, size, position):
    found = turn(values)
    assert found == (pytest.approx(size), position)


def turning_results():
    results = measured()
    index_1 = [1e-11, 2e-10, 5e-10, 1.5e-9]
    replace_arc(results, built_arc("RESET_B", "CLK", "recovery_rising", "rise_constraint", index_1, CHECK,
                                   [[9.0, 9.5, 31.0], [9.0, 9.5, 31.0], [195.0, 200.0, 262.0], [195.0, 200.0, 262.0]]))
    replace_arc(results, built_arc("RESET_B", "CLK", "removal_rising", "rise_constraint", CHECK, CHECK,
                                   [[30.0, 27.99, 40.0], [30.0, 28.01, 40.0], [262.2, 287.6, 380.8]], "passfail"))
    return results


def test_shipped_table_turning_past_the_tolerance(empty_kit_root):
    findings = matching(judged(shipped("turns"), turning_results()), rule="not monotonic", timing_type="recovery_rising")
    # rows 0 and 1 turn by 2.01 and 1.99 ps against 2 ps; rows 2 and 3 by 10.1 and 9.9 ps against 5 % of 200 ps
    assert [(entry["index_1"], entry["index_2"], entry["margin_ps"]) for entry in findings] == [(2, 1, 11.0), (0, 1, 3.0)]
    assert all(entry["action"] == WIDEN and "the shipped table turns" in entry["detail"] for entry in findings)


def test_measured_table_turning_past_the_tolerance(empty_kit_root):
    findings = matching(judged(shipped("turns"), turning_results()), rule="not monotonic", timing_type="removal_rising")
    # row 0 turns by 2.01 ps and row 1 by 1.99 ps, against 2 ps
    assert [(entry["index_1"], entry["index_2"], entry["margin_ps"]) for entry in findings] == [(0, 1, 3.0)]
    assert "the measured table turns" in findings[0]["detail"]


# header corner

def test_header_temperature_against_file_name(empty_kit_root):
    [entry] = header_findings(shipped("header"))
    assert (entry["rule"], entry["action"]) == ("header corner", RECHARACTERISE)
    assert "temperature 25.01 C against 25 C of the deck's corner" in entry["detail"]
    assert "temperature 25.01 C against 25 C of the file name" in entry["detail"]


def test_header_at_25_C_is_silent(empty_kit_root):
    assert header_findings(shipped("base")) == []


def test_header_against_deck_corner(empty_kit_root):
    record = conventions(SLOW, ["dfrtp_1"], liberty=liberty("base"))
    [entry] = header_findings(record)
    assert f"operating_conditions {CORNER} against {SLOW} of the deck's corner" in entry["detail"]
    assert "of the file name" not in entry["detail"]


@pytest.mark.parametrize("name", ["dfrtp_1.lib", "sky130_fd_sc_hd__typical.lib", "sky130_fd_sc_hd__tt_025C_1v80.lib.txt"])
def test_shipped_file_name_without_corner_fails(tmp_path, empty_kit_root, name):
    path = tmp_path / name
    path.write_bytes(liberty("base").read_bytes())
    record = conventions(CORNER, ["dfrtp_1"], liberty=path)
    with pytest.raises(QaError, match=f"shipped file {name}"):
        judge(record, [("results_dfrtp_1.json", measured())], "extracted")


# ramp floor

def ramp_results(clk_rise_ps, clk_fall_ps=80.3, reset_fall_ps=80.3):
    results = measured()
    set_value(results, "min_pulse_width", "rise_constraint", 0, 0, clk_rise_ps, pin="CLK")
    set_value(results, "min_pulse_width", "fall_constraint", 0, 0, clk_fall_ps, pin="CLK")
    set_value(results, "min_pulse_width", "fall_constraint", 0, 0, reset_fall_ps)
    return results


def test_full_ramp_of_the_case(empty_kit_root):
    # 30 ps slew * 1.0 derate / ((80 - 20) / 100) = 50 ps
    assert ramp_ps(30.0, True, shipped("ramp_floor")["library"]) == pytest.approx(50.0)


def test_pulse_width_on_the_ramp_floor(empty_kit_root):
    findings = judged(shipped("ramp_floor"), ramp_results(80.3))
    floors = matching(findings, rule="ramp floor")
    # CLK high 50.99 ps and RESET_B low 49.01 ps lie 0.99 ps from the 50 ps ramp, CLK low 51.01 ps lies 1.01 ps off
    assert sorted((entry["pin"], entry["table"], entry["index_1"]) for entry in floors) == [
        ("CLK", "rise_constraint", 0), ("RESET_B", "fall_constraint", 0)]
    assert all(entry["action"] == RECHARACTERISE for entry in floors)
    assert only(findings, pin="CLK", table="fall_constraint", index_1=0)["rule"] == "value"


def test_ramp_floor_needs_an_optimistic_entry(empty_kit_root):
    findings = judged(shipped("ramp_floor"), ramp_results(51.5, 48.0, 49.5))
    assert not matching(findings, rule="ramp floor")


# unstable

# passes up to 340 ps, fails from 350 ps and passes again from 370 ps
TWO_CHANGES = [[3.4e-10, 3.5e-10, False], [3.6e-10, 3.7e-10, True]]


def not_monotonic(arc, position, changes=TWO_CHANGES, search="passfail", state=1):
    """One state of a point whose window is not monotonic, written as characterise writes it."""
    point = arc["points"][position]
    window = {"status": "non_monotonic", "value": None, "bracket": None, "simulations": 11, "changes": changes}
    found = {"status": "found", "value": point["passfail_value"], "bracket": None, "simulations": 7}
    point["states"][state].update(
        status="non_monotonic", value=None, criterion=search,
        passfail=window if search == "passfail" else found, pushout=window if search == "pushout" else None,
    )
    point.update(status="non_monotonic", value=None, passfail_value=None)
    row, column = (0, position) if arc["index_2_seconds"] is None else divmod(position, len(arc["index_2_seconds"]))
    arc["values_seconds"][row][column] = None


def removal(results):
    return arc_of(results, "removal_rising", "rise_constraint")


def test_two_verdict_changes_are_unstable(empty_kit_root):
    results = measured()
    not_monotonic(removal(results), 2)
    entry = only(judged(shipped("base"), results), rule="unstable")
    assert (entry["timing_type"], entry["index_1"], entry["index_2"]) == ("removal_rising", 0, 2)
    assert (entry["action"], entry["criterion"], entry["measured_ps"]) == (AVOID, "passfail", None)
    assert entry["detail"] == ("the pass-fail verdict of state D=1 changes 2 times, "
                               "to fail between 340.0 ps and 350.0 ps, to pass between 360.0 ps and 370.0 ps")


def test_two_verdict_changes_of_a_pulse_point(empty_kit_root):
    results = measured()
    not_monotonic(arc_of(results, "min_pulse_width", "fall_constraint", pin="CLK"), 1, state=0)
    entry = only(judged(shipped("base"), results), rule="unstable")
    assert (entry["pin"], entry["index_1"], entry["index_2"], entry["action"]) == ("CLK", 1, None, AVOID)
    assert "state D=0 RESET_B=1 changes 2 times, to fail between 340.0 ps" in entry["detail"]


def test_one_verdict_change_is_not_unstable(empty_kit_root):
    results = measured()
    not_monotonic(removal(results), 2, TWO_CHANGES[:1])
    assert not matching(judged(shipped("base"), results), rule="unstable")


def test_push_out_window_alone_is_not_unstable(empty_kit_root):
    results = measured()
    not_monotonic(removal(results), 2, search="pushout")
    assert not matching(judged(shipped("base"), results), rule="unstable")


def marked_state_without_window(results):
    removal(results)["points"][2]["states"][1]["status"] = "non_monotonic"


def window_with_changes(changes):
    def change(results):
        not_monotonic(removal(results), 2, changes)
    return change


def marked_point_without_state(results):
    point = arc_of(results, "min_pulse_width", "fall_constraint", pin="CLK")["points"][1]
    point.update(status="non_monotonic", value=None, passfail_value=None)


GARBLED_WINDOWS = [
    (marked_state_without_window, "state D=1 is marked not monotonic, but neither of its searches is"),
    (window_with_changes(None), "state D=1 has a pass-fail window that is not monotonic but no verdict changes"),
    (window_with_changes([]), "state D=1 has a pass-fail window that is not monotonic but no verdict changes"),
    (window_with_changes([[3.4e-10, 3.5e-10]]), "state D=1 has a pass-fail window that is not monotonic but no verdict changes"),
    (marked_point_without_state, "a point of CLK min_pulse_width is marked not monotonic, but none of its states is"),
]


@pytest.mark.parametrize("change, words", GARBLED_WINDOWS)
def test_garbled_window_fails_naming_the_file(empty_kit_root, change, words):
    results = measured()
    change(results)
    with pytest.raises(QaError, match=re.escape(f"results_dfrtp_1.json: {words}")):
        judged(shipped("base"), results)


# changes that no search writes
@pytest.mark.parametrize(
    "changes",
    [
        pytest.param([[3.4e-10, 3.5e-10, True]], id="one change to pass"),
        pytest.param([[3.4e-10, 3.5e-10, False], [3.6e-10, 3.7e-10, False]], id="verdicts that do not alternate"),
        pytest.param([[3.6e-10, 3.7e-10, True], [3.4e-10, 3.5e-10, False]], id="changes out of order"),
        pytest.param([[3.5e-10, 3.4e-10, True], [3.6e-10, 3.7e-10, False]], id="a change with its ends reversed"),
        pytest.param([[3.4e-10, "far", True], [3.6e-10, 3.7e-10, False]], id="a swept time that is no number"),
    ],
)
def test_changes_that_no_search_writes_fail(empty_kit_root, changes):
    results = measured()
    not_monotonic(removal(results), 2, changes)
    with pytest.raises(QaError, match="results_dfrtp_1.json"):
        judged(shipped("base"), results)


def test_unstable_ranks_first(empty_kit_root):
    results = measured()
    not_monotonic(removal(results), 2)
    assert judged(shipped("base"), results)[0]["rule"] == "unstable"


# criterion gaps

def recovery(results):
    return arc_of(results, "recovery_rising", "rise_constraint")


def widen(arc, position, gap_ps):
    point = arc["points"][position]
    point["passfail_value"] = point["value"] - gap_ps * PS


@pytest.mark.parametrize("gap_ps, listed", [(100.0, False), (101.0, True), (-100.0, False), (-101.0, True)])
def test_criterion_gap_past_100_ps(empty_kit_root, gap_ps, listed):
    results = measured()
    widen(recovery(results), 4, gap_ps)
    findings, _, _, _, gaps = judge(shipped("base"), [("results_dfrtp_1.json", results)], "extracted")
    assert findings == judged(shipped("base"), measured())
    assert len(gaps) == (1 if listed else 0)
    if listed:
        [gap] = gaps
        assert (gap["timing_type"], gap["related_slew_ps"], gap["constrained_slew_ps"], gap["written"]) == (
            "recovery_rising", pytest.approx(500.0), pytest.approx(500.0), "pushout")
        assert (gap["pushout_ps"], gap["passfail_ps"], gap["gap_ps"]) == (
            pytest.approx(152.3), pytest.approx(152.3 - gap_ps), pytest.approx(gap_ps))


def test_no_gap_where_pass_fail_is_written(empty_kit_root):
    results = measured()
    widen(removal(results), 4, 150.0)
    assert criterion_gaps(results) == []


def test_criterion_gaps_in_the_files(tmp_path, record_file):
    results = measured()
    widen(recovery(results), 4, 101.0)
    widen(recovery(results), 5, -120.0)
    widen(arc_of(results, "min_pulse_width", "rise_constraint", pin="CLK"), 0, 150.0)
    path = tmp_path / "results_dfrtp_1.json"
    path.write_text(json.dumps(results))
    # one corner
    output = tmp_path / CORNER
    assert findings_command(record_file, output, path) == 0
    gaps = read_gaps(output / "criterion_gaps.csv")
    assert [(gap["pin"], gap["timing_type"], gap["gap_ps"]) for gap in gaps] == [
        ("RESET_B", "recovery_rising", 101.0), ("RESET_B", "recovery_rising", -120.0), ("CLK", "min_pulse_width", 150.0)]
    assert {entry["rule"] for entry in read_csv(output / "findings.csv")} == {"value", "agrees"}
    recovery_count = f"| {CELL} | RESET_B recovery_rising rise_constraint against CLK | 2 | -120.0 to 101.0 |"
    text = (output / "findings.md").read_text()
    summary = text[text.index("## Summary"):text.index("## Ranked findings")]
    assert "3 points of 2 tables show a criterion gap:" in summary
    assert recovery_count in summary
    assert f"| {CELL} | CLK min_pulse_width rise_constraint against CLK | 1 | 150.0 to 150.0 |" in summary
    section = text[text.index("## Criterion gaps"):text.index("## Differences from the shipped structure")]
    # push-out 152.3 ps, pass-fail 152.3 - 101 = 51.3 ps
    assert (f"| {CELL} | RESET_B recovery_rising rise_constraint against CLK | 500.0, 500.0 ps | 152.3 | 51.3 | 101.0 "
            "| pushout |") in section
    # ranked
    assert rank_command(tmp_path, output / "findings.csv") == 0
    assert read_csv(tmp_path / "ranked.csv") == rank(read_csv(output / "findings.csv"))
    for written in (tmp_path / "summary.md", tmp_path / "ranked" / "findings.md"):
        assert f"| {CORNER} {recovery_count}" in written.read_text()


# wrong arc by measured behaviour

def reversed_arcs(results):
    results["arcs"].reverse()
    return results


def test_exchanged_timing_types_are_wrong_arcs(empty_kit_root):
    findings = judged(shipped("exchanged"), measured())
    assert judged(shipped("exchanged"), reversed_arcs(measured())) == findings
    wrong = matching(findings, rule="wrong arc")
    assert [entry["timing_type"] for entry in wrong] == ["recovery_rising", "removal_rising"]
    for entry in wrong:
        assert (entry["pin"], entry["related_pin"], entry["table"]) == ("RESET_B", "CLK", "rise_constraint")
        assert (entry["action"], entry["severity"]) == (RECHARACTERISE, "high")
        assert "recovery_rising" in entry["detail"] and "removal_rising" in entry["detail"]
    # removal's values lie 2.2, 2.3, 6.7, 10.8, 12.4 and 12.4 ps from the measured removal, within 5 %;
    # recovery's values agree with the measured recovery at the 5 points where the base case agrees
    assert "agrees with the measured removal_rising at 6 of 9 points" in wrong[0]["detail"]
    assert "agrees with the measured recovery_rising at 5 of 9 points" in wrong[1]["detail"]
    assert len(matching(findings, rule="value", timing_type="recovery_rising")) == 9
    assert len(matching(findings, rule="value", timing_type="removal_rising")) == 9


def test_tables_near_each_other_are_not_exchanged(empty_kit_root):
    results = measured()
    # each shipped table is its own measurement, and the two lie 1.5 ps apart, within the 2 ps floor
    removal(results)["values_seconds"] = [[value + 1.5 * PS for value in row] for row in recovery(results)["values_seconds"]]
    findings = judged(shipped("near_pair"), results)
    assert not matching(findings, rule="wrong arc")
    assert {entry["rule"] for entry in findings if entry["pin"] == "RESET_B" and entry["table"] == "rise_constraint"} == {
        "agrees"}


def test_one_table_exchanged_alone(empty_kit_root):
    findings = judged(shipped("exchanged_alone"), measured())
    entry = only(findings, rule="wrong arc")
    assert entry["timing_type"] == "recovery_rising"
    assert "so it carries the values of removal_rising" in entry["detail"]
    assert len(matching(findings, rule="value", timing_type="recovery_rising")) == 9


def around(errors_ps):
    return [100.0 + error for error in errors_ps]


SHIPPED = around([0.0] * 9)
# 5 % of 300 ps is 15 ps, so no point agrees
FAR = around([200.0] * 9)


@pytest.mark.parametrize(
    "own, other, expected",
    [
        # majority; with 4 of 9 the median 100 ps is still half of 200 ps
        (FAR, around([0.0] * 5 + [100.0] * 4), (True, 0, 5, 200.0, 0.0)),
        (FAR, around([0.0] * 4 + [100.0] * 5), (False, 0, 4, 200.0, 100.0)),
        # own agreements; 4 ps lies within 5 % of 104 ps
        (around([4.0] * 5 + [100.0] * 4), around([0.0] * 6 + [100.0] * 3), (True, 5, 6, 4.0, 0.0)),
        (around([4.0] * 6 + [100.0] * 3), around([0.0] * 6 + [100.0] * 3), (False, 6, 6, 4.0, 0.0)),
        # median ratio, the fifth of nine errors
        (around([0, 0, 0, 0, 2, 50, 50, 50, 50]), around([0, 0, 0, 0, 1, 1, 50, 50, 50]), (True, 5, 6, 2.0, 1.0)),
        (around([0, 0, 0, 0, 2, 50, 50, 50, 50]), around([0, 0, 0, 0, 1.001, 1.001, 50, 50, 50]), (False, 5, 6, 2.0, 1.001)),
    ],
)
def test_exchange_verdict_at_its_limits(own, other, expected):
    assert exchange_verdict(SHIPPED, own, other) == pytest.approx(expected)


def test_exchange_verdict_in_both_orders():
    other = around([0.0] * 5 + [100.0] * 4)
    assert exchange_verdict(SHIPPED, FAR, other) == (True, 0, 5, 200.0, 0.0)
    assert exchange_verdict(SHIPPED, other, FAR) == (False, 5, 0, 0.0, 200.0)


@pytest.mark.parametrize(
    "shipped_ps, own, other", [(SHIPPED, FAR[:8], FAR), (SHIPPED, FAR, FAR[:8]), (SHIPPED[:8], FAR, FAR), ([], [], [])]
)
def test_exchange_verdict_needs_the_same_points(shipped_ps, own, other):
    with pytest.raises(QaError, match="the same points"):
        exchange_verdict(shipped_ps, own, other)


# extrapolated

def test_extrapolated_corner_marks_every_finding(empty_kit_root):
    record = conventions("tt_130C_1v80", ["dfrtp_1"], liberty=liberty("base"), base=CORNER)
    assert record["extrapolated"] is True
    results = measured()
    results["corner"] = "tt_130C_1v80"
    not_monotonic(removal(results), 2)
    findings, _, _, notes, _ = judge(record, [("results_dfrtp_1.json", results)], "extracted")
    assert [(entry["rule"], entry["extrapolated"]) for entry in findings] == [("unstable", "yes")]
    assert notes and "has no shipped Liberty" in notes[0]


def test_qualified_corner_is_not_marked(empty_kit_root):
    findings = judged(shipped("base"), measured())
    assert {entry["extrapolated"] for entry in findings} == {"no"}


def test_extrapolated_corner_is_named_in_the_findings_file(tmp_path, empty_kit_root):
    record = record_for(tmp_path, conventions("tt_130C_1v80", ["dfrtp_1"], liberty=liberty("base"), base=CORNER))
    results = measured()
    results["corner"] = "tt_130C_1v80"
    not_monotonic(removal(results), 2)
    path = tmp_path / "results_dfrtp_1.json"
    path.write_text(json.dumps(results))
    assert findings_command(record, tmp_path / "qa", path) == 0
    assert "tt_130C_1v80 lies outside -40 to 125 C" in (tmp_path / "qa" / "findings.md").read_text()


def test_extrapolated_mark_follows_the_conventions(empty_kit_root):
    record = shipped("base")
    record["extrapolated"] = True
    findings = judged(record, measured())
    assert {entry["extrapolated"] for entry in findings} == {"yes"}


# failures of the inputs

def test_garbled_shipped_liberty_fails(empty_kit_root):
    path = liberty("garbled")
    with pytest.raises(ConventionsError) as caught:
        conventions(CORNER, ["dfrtp_1"], liberty=path)
    assert str(path) in str(caught.value)
    assert "garbled or truncated Liberty" in str(caught.value)


def test_missing_shipped_liberty_fails(tmp_path, empty_kit_root):
    path = tmp_path / f"sky130_fd_sc_hd__{CORNER}.lib"
    with pytest.raises(ConventionsError, match="missing Liberty file"):
        conventions(CORNER, ["dfrtp_1"], liberty=path)


@pytest.mark.parametrize(
    "content, words",
    [
        (None, "missing conventions file"),
        ("library (", "is not valid JSON"),
        ('{"corner": "tt_025C_1v80"}', "has no extrapolated"),
    ],
)
def test_findings_command_fails_on_conventions(tmp_path, content, words):
    path = tmp_path / f"conventions_{CORNER}.json"
    if content is not None:
        path.write_text(content)
    command = [sys.executable, "-m", "ebpulse.qa", "findings", "--conventions", str(path), "--netlist", "extracted",
               "--output", str(tmp_path / "qa"), str(RESULTS)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert done.returncode == 1
    assert str(path) in done.stderr
    assert words in done.stderr
    assert not (tmp_path / "qa").exists()


def without_key(key):
    def change(results):
        del results[key]
    return change


def without_points(results):
    del results["arcs"][0]["points"]


def without_values(results):
    del results["arcs"][1]["values_seconds"]


def other_corner(results):
    results["corner"] = SLOW


def setup_with_loads(results):
    arc_of(results, "setup_rising", "rise_constraint", pin="D")["index_2_farads"] = [5e-16, 2.5e-15, 1e-14]


def setup_without_slews(results):
    del arc_of(results, "setup_rising", "fall_constraint", pin="D")["index_2_seconds"]


@pytest.mark.parametrize(
    "change, words",
    [
        (None, "missing results file"),
        ("{", "is not valid JSON"),
        ("[]", "does not hold a JSON object"),
        (without_key("arcs"), "no arcs"),
        (without_points, "results are not complete"),
        (without_values, "values_seconds"),
        (other_corner, f"holds {SLOW} extracted, not {CORNER} extracted"),
        (setup_with_loads, "D setup_rising rise_constraint has index_2_farads"),
        (setup_without_slews, "index_2_seconds"),
        *GARBLED_WINDOWS,
    ],
)
def test_findings_command_fails_on_results(tmp_path, record_file, capsys, change, words):
    path = tmp_path / "results_dfrtp_1.json"
    if isinstance(change, str):
        path.write_text(change)
    elif change is not None:
        results = measured()
        change(results)
        path.write_text(json.dumps(results))
    assert findings_command(record_file, tmp_path / "qa", path) == 1
    error = capsys.readouterr().err
    assert str(path) in error
    assert words in error
    assert not (tmp_path / "qa" / "findings.csv").exists()


def test_results_given_twice_fail(empty_kit_root):
    results = measured()
    with pytest.raises(QaError, match=f"second.json: results of {CELL} are given twice"):
        judge(shipped("base"), [("first.json", results), ("second.json", results)], "extracted")


def rank_command(tmp_path, *paths):
    return main(["rank", "--output", str(tmp_path / "ranked" / "findings.md"), "--csv", str(tmp_path / "ranked.csv"),
                 "--summary", str(tmp_path / "summary.md"), *[str(path) for path in paths]])


def good_csv(path):
    write_csv([finding(error_ps=3.2, measured_ps=13.2, shipped_ps=10.0, margin_ps=4.0, index_1=0, index_2=1)], path)
    return path.read_text().splitlines()


@pytest.mark.parametrize(
    "garble, words",
    [
        (lambda lines: ["corner,cell"] + lines[1:], "the first line is not the findings header"),
        (lambda lines: lines[:1] + [lines[1].rsplit(",", 3)[0]], "line 2: 21 fields, not 24"),
        (lambda lines: lines[:1] + [lines[1].replace(",3.200,", ",three,")], "error_ps 'three' is not a number"),
        (lambda lines: lines[:1] + [lines[1].replace(",0,1,", ",0,one,")], "index_2 'one' is not a number"),
        (lambda lines: lines[:1] + [lines[1].replace(",value,", ",guess,")], "rule 'guess'"),
        (lambda lines: [], "the first line is not the findings header"),
    ],
)
def test_rank_command_fails_on_garbled_findings(tmp_path, capsys, garble, words):
    path = tmp_path / "findings.csv"
    lines = good_csv(path)
    path.write_text("\n".join(garble(lines)) + "\n")
    assert rank_command(tmp_path, path) == 1
    error = capsys.readouterr().err
    assert str(path) in error
    assert words in error


def test_rank_command_fails_on_missing_findings(tmp_path, capsys):
    path = tmp_path / "findings.csv"
    assert rank_command(tmp_path, path) == 1
    assert f"missing findings file: {path}" in capsys.readouterr().err


def good_gaps(path):
    gap = dict(corner=CORNER, netlist="extracted", cell=CELL, pin="RESET_B", timing_type="recovery_rising", related_pin="CLK",
               table="rise_constraint", related_slew_ps=500.0, constrained_slew_ps=500.0, pushout_ps=152.3, passfail_ps=51.3,
               gap_ps=101.0, written="pushout")
    write_rows([gap], path, GAP_COLUMNS, GAP_NUMBERS)
    return path.read_text().splitlines()


@pytest.mark.parametrize(
    "garble, words",
    [
        (None, "missing criterion gap file"),
        (lambda lines: ["corner,cell"] + lines[1:], "the first line is not the criterion gap header"),
        (lambda lines: lines[:1] + [lines[1].replace(",101.000,", ",wide,")], "gap_ps 'wide' is not a number"),
    ],
)
def test_rank_command_fails_on_criterion_gaps(tmp_path, capsys, garble, words):
    findings = tmp_path / "findings.csv"
    good_csv(findings)
    path = tmp_path / "criterion_gaps.csv"
    if garble is not None:
        path.write_text("\n".join(garble(good_gaps(path))) + "\n")
    assert rank_command(tmp_path, findings) == 1
    error = capsys.readouterr().err
    assert str(path) in error
    assert words in error
    assert not (tmp_path / "ranked.csv").exists()


def test_good_findings_file_reads_back(tmp_path):
    path = tmp_path / "findings.csv"
    good_csv(path)
    [entry] = read_csv(path)
    assert (entry["error_ps"], entry["margin_ps"], entry["index_1"], entry["index_2"]) == (3.2, 4.0, 0, 1)


# ranking

def ranked_list():
    return [
        finding(corner=SLOW, rule="unstable", action=AVOID, severity="high", criterion="passfail", index_1=1, index_2=1),
        finding(corner=CORNER, rule="wrong arc", action=RECHARACTERISE, severity="high", timing_type="recovery_falling"),
        finding(corner=SLOW, rule="wrong arc", action=RECHARACTERISE, severity="high", timing_type="recovery_rising",
                detail="the shipped recovery_rising table agrees with the measured removal_rising at 6 of 9 points"),
        finding(corner=SLOW, rule="missing arc", action=RECHARACTERISE, severity="high", timing_type="removal_rising"),
        finding(corner=CORNER, rule="value", action=RECHARACTERISE, severity="high", error_ps=55.3, index_1=1, index_2=2),
        finding(corner=SLOW, rule="ramp floor", action=RECHARACTERISE, pin="CLK", timing_type="min_pulse_width",
                related_pin="CLK", error_ps=29.7, index_1=0),
        finding(corner=SLOW, rule="value", action=RECHARACTERISE, severity="high", error_ps=23.6, index_1=0, index_2=0),
        finding(corner=SLOW, rule="not monotonic", action=WIDEN, margin_ps=11.0, error_ps=1.0, index_1=2, index_2=1),
        finding(corner=CORNER, rule="value", action=WIDEN, error_ps=3.2, margin_ps=4.0, index_1=0, index_2=1),
        finding(corner=CORNER, rule="value", action=PESSIMISTIC, severity="low", error_ps=-40.5, index_1=0, index_2=2),
        finding(corner=SLOW, rule="value", action=PESSIMISTIC, severity="low", error_ps=-11.4, index_1=2, index_2=0),
        finding(corner=CORNER, rule="agrees", action=NONE, severity="none", error_ps=-6.8, index_1=2, index_2=1),
        finding(corner=SLOW, rule="agrees", action=NONE, severity="none", error_ps=4.3, index_1=0, index_2=0),
    ]


@pytest.mark.parametrize("seed", [1, 2, 3, 4, 5])
def test_rank_of_shuffled_findings(seed):
    expected = ranked_list()
    shuffled = copy.deepcopy(expected)
    random.Random(seed).shuffle(shuffled)
    assert rank(shuffled) == expected


def test_rank_of_reversed_findings():
    expected = ranked_list()
    assert rank(list(reversed(expected))) == expected


@pytest.mark.parametrize("order", [1, -1])
def test_wrong_arc_by_values_ranks_with_the_unsized_re_characterisations(order):
    unstable, structural, exchanged, missing, largest = ranked_list()[:5]
    given = [largest, missing, exchanged, structural, unstable][::order]
    assert rank(given) == [unstable, structural, exchanged, missing, largest]


@pytest.mark.parametrize(
    "name, first, second",
    [
        ("cell", CELL, "sky130_fd_sc_hd__dfstp_2"),
        ("pin", "RESET_B", "SET_B"),
        ("timing_type", "recovery_rising", "removal_rising"),
        ("table", "fall_constraint", "rise_constraint"),
        ("corner", SLOW, CORNER),
        ("netlist", "extracted", "plain"),
        ("index_1", 0, 1),
        ("index_2", 1, 2),
        ("rule", "value", "ramp floor"),
        ("detail", "recovery_falling where the flop calls for recovery_rising", "the shipped recovery_falling table agrees"),
    ],
)
def test_rank_ties_broken_in_key_order(name, first, second):
    fields = dict(error_ps=12.4, margin_ps=13.0, index_1=0, index_2=0)
    earlier = finding(**{**fields, name: first})
    later = finding(**{**fields, name: second})
    assert rank([later, earlier]) == [earlier, later]
    assert rank([earlier, later]) == [earlier, later]


def test_rank_takes_the_magnitude_of_the_size():
    small = finding(rule="agrees", action=NONE, severity="none", error_ps=1.5)
    large = finding(rule="agrees", action=NONE, severity="none", error_ps=-1.9, pin="SET_B")
    assert rank([small, large]) == [large, small]


# histograms

@pytest.mark.parametrize("case", ["base", "ramp_floor"])
def test_histogram_counts_against_findings(tmp_path, empty_kit_root, case):
    results = tmp_path / "results_dfrtp_1.json"
    results.write_text(json.dumps(ramp_results(80.3) if case == "ramp_floor" else measured()))
    output = tmp_path / "qa"
    assert findings_command(record_for(tmp_path, shipped(case)), output, results) == 0
    with open(output / "findings.csv", newline="") as handle:
        rows = [row for row in csv.DictReader(handle) if row["rule"] in ("value", "agrees")]
    assert any(row["rule"] == "agrees" for row in rows)
    for name, start in CLASS_STARTS.items():
        errors = [float(row["error_ps"]) for row in rows if row["timing_type"].startswith(start)]
        if not errors:
            assert not (output / f"hist_{name}.csv").exists()
            assert not (output / f"hist_{name}.png").exists()
            continue
        with open(output / f"hist_{name}.csv", newline="") as handle:
            bins = [(float(row["low_ps"]), float(row["high_ps"]), int(row["entries"])) for row in csv.DictReader(handle)]
        assert [sum(1 for error in errors if low <= error < high) for low, high, _ in bins] == [count for _, _, count in bins]
        assert sum(count for _, _, count in bins) == len(errors)
        assert (output / f"hist_{name}.png").read_bytes()[:8] == PNG
    counted = {name: sum(1 for row in rows if row["timing_type"].startswith(start)) for name, start in CLASS_STARTS.items()}
    assert counted == {"recovery": 9, "removal": 9, "pulse_width": 6, "non_sequential": 0, "setup": 18, "hold": 18}


def test_histogram_value_on_a_bin_edge():
    assert histogram([-1.0, 0.0, 1.0, 1.5]) == [(-1.0, 0.0, 1), (0.0, 1.0, 1), (1.0, 2.0, 2)]


def test_histogram_widens_its_bins_past_40():
    bins = histogram([0.0, 45.0])
    assert (bins[0], bins[-1], len(bins)) == ((0.0, 2.0, 1), (44.0, 46.0, 1), 23)


# delay and slew entries

DELAY_CASE = ROOT / "tests" / "cases" / "delay"
DELAY_CLASSES = {"cell_rise": "delay", "cell_fall": "delay", "rise_transition": "slew", "fall_transition": "slew"}


def delay_shipped():
    return conventions(CORNER, ["dfrtp_1"], liberty=DELAY_CASE / f"sky130_fd_sc_hd__{CORNER}.lib")


def delay_measured():
    return json.loads((DELAY_CASE / "results_dfrtp_1.json").read_text())


def output_arc(results, timing_type, table):
    [arc] = [arc for arc in results["arcs"] if (arc["pin"], arc["timing_type"], arc["table"]) == ("Q", timing_type, table)]
    return arc


def test_delay_entry_against_hand_calculation(empty_kit_root):
    entry = only(judged(delay_shipped(), delay_measured()), table="cell_rise", index_1=0, index_2=0)
    # shipped 0.3000 ns = 300 ps; measured 3.234e-10 s = 323.4 ps; error +23.4 ps, optimistic
    # tolerance 0.05 * 323.4 = 16.17 ps; 23.4 is past 20 ps, so re-characterise; 23.4 / 323.4 = 7.2356 %
    assert (entry["shipped_ps"], entry["measured_ps"]) == (pytest.approx(300.0), pytest.approx(323.4))
    assert entry["error_ps"] == pytest.approx(23.4)
    assert entry["error_pct"] == pytest.approx(7.235622, abs=1e-5)
    assert entry["tolerance_ps"] == pytest.approx(16.17)
    assert (entry["related_slew_ps"], entry["constrained_slew_ps"], entry["load_ff"]) == (pytest.approx(10.0), None, pytest.approx(0.5))
    assert (entry["rule"], entry["action"], entry["criterion"]) == ("value", RECHARACTERISE, "delay")


@pytest.mark.parametrize(
    "timing_type, table, index_1, index_2, error, action, margin",
    [
        # shipped 30 ps, measured 36 ps: past the 2 ps floor, so widen by 6 ps
        ("rising_edge", "rise_transition", 0, 0, 6.0, WIDEN, 6.0),
        # shipped 41 ps, measured 35 ps
        ("rising_edge", "fall_transition", 1, 1, -6.0, PESSIMISTIC, None),
        # shipped 450 ps, measured 420 ps, against 21 ps
        ("rising_edge", "cell_fall", 1, 2, -30.0, PESSIMISTIC, None),
        # shipped 350 ps, measured 362 ps, within 18.1 ps
        ("rising_edge", "cell_fall", 0, 1, 12.0, NONE, None),
        ("clear", "fall_transition", 1, 2, 0.0, NONE, None),
    ],
)
def test_delay_and_slew_verdicts(empty_kit_root, timing_type, table, index_1, index_2, error, action, margin):
    entry = only(judged(delay_shipped(), delay_measured()), timing_type=timing_type, table=table, index_1=index_1, index_2=index_2)
    assert entry["error_ps"] == pytest.approx(error, abs=1e-9)
    assert (entry["action"], entry["margin_ps"]) == (action, margin)


def test_delay_case_has_only_value_rows(empty_kit_root):
    findings, differences, skipped, _, gaps = judge(delay_shipped(), [("results_dfrtp_1.json", delay_measured())], "extracted")
    assert {entry["rule"] for entry in findings} == {"value", "agrees"}
    assert len(findings) == 24 + 36 + 36
    assert (differences, skipped, gaps) == ([], [], [])


def test_delay_classes_by_table(empty_kit_root):
    assert arc_class("rising_edge", "cell_rise") == "delay"
    assert arc_class("clear", "fall_transition") == "slew"
    assert arc_class("non_seq_setup_rising", "rise_constraint") == "non_sequential"
    assert arc_class("non_seq_hold_falling", "fall_constraint") == "non_sequential"
    assert arc_class("setup_rising", "fall_constraint") == "setup"
    assert arc_class("hold_falling", "rise_constraint") == "hold"
    with pytest.raises(QaError, match="nochange_high_high rise_constraint belongs to no arc class"):
        arc_class("nochange_high_high", "rise_constraint")


def test_histogram_counts_of_delays_and_slews(tmp_path, empty_kit_root):
    results = tmp_path / "results_dfrtp_1.json"
    results.write_text(json.dumps(delay_measured()))
    output = tmp_path / "qa"
    assert findings_command(record_for(tmp_path, delay_shipped()), output, results) == 0
    with open(output / "findings.csv", newline="") as handle:
        rows = [row for row in csv.DictReader(handle) if row["rule"] in ("value", "agrees")]
    for name in ("delay", "slew"):
        errors = [float(row["error_ps"]) for row in rows if DELAY_CLASSES.get(row["table"]) == name]
        with open(output / f"hist_{name}.csv", newline="") as handle:
            bins = [(float(row["low_ps"]), float(row["high_ps"]), int(row["entries"])) for row in csv.DictReader(handle)]
        assert [sum(1 for error in errors if low <= error < high) for low, high, _ in bins] == [count for _, _, count in bins]
        assert sum(count for _, _, count in bins) == len(errors) == 18
        assert (output / f"hist_{name}.png").read_bytes()[:8] == PNG
    # slew errors: +6, -6 and 16 near zero; 2 ps bins from -6 to +8
    with open(output / "hist_slew.csv", newline="") as handle:
        slew_bins = [(float(row["low_ps"]), int(row["entries"])) for row in csv.DictReader(handle)]
    assert slew_bins[0] == (-6.0, 1) and slew_bins[-1] == (6.0, 1)
    text = (output / "findings.md").read_text()
    assert "| delay | 18 | hist_delay.png |" in text and "| slew | 18 | hist_slew.png |" in text
    assert "| pulse width | 6 | hist_pulse_width.png |" in text


def test_delay_findings_read_back_with_their_load(tmp_path, empty_kit_root):
    results = tmp_path / "results_dfrtp_1.json"
    results.write_text(json.dumps(delay_measured()))
    output = tmp_path / "qa"
    assert findings_command(record_for(tmp_path, delay_shipped()), output, results) == 0
    entry = only(read_csv(output / "findings.csv"), table="rise_transition", index_1=0, index_2=0)
    assert (entry["load_ff"], entry["constrained_slew_ps"], entry["margin_ps"]) == (0.5, None, 6.0)
    assert only(read_csv(output / "findings.csv"), table="rise_constraint", timing_type="recovery_rising",
                index_1=1, index_2=1)["load_ff"] is None
    assert "| (0, 0) 10.0 ps, 0.50 fF | 30.0 | 36.0 | transition |" in (output / "findings.md").read_text()


def test_delay_tables_that_turn_are_not_judged_for_monotony(empty_kit_root):
    record = delay_shipped()
    [output] = [pin for pin in record["cells"][CELL]["pins"] if pin["name"] == "Q"]
    [edge] = [group for group in output["timing"] if group["timing_type"] == "rising_edge"]
    edge["tables"]["cell_rise"]["values"][0] = [0.3, 0.2, 0.39]
    results = delay_measured()
    output_arc(results, "rising_edge", "rise_transition")["values_seconds"][0] = [3.6e-11, 2e-11, 1.4e-10]
    findings = judged(record, results)
    assert not matching(findings, rule="not monotonic")
    assert only(findings, table="cell_rise", index_1=0, index_2=1)["error_ps"] == pytest.approx(120.0)


def test_delay_points_give_no_criterion_gap(empty_kit_root):
    results = delay_measured()
    for point in output_arc(results, "rising_edge", "cell_rise")["points"]:
        point["passfail_value"] = point["value"] - 150 * PS
    assert criterion_gaps(results) == []


def test_wrong_delay_group_is_left_out(empty_kit_root):
    results = measured()
    entry = only(judged(shipped("clear_rise"), results), rule="wrong arc")
    assert "left out of the written cell; no table replaces a wrong delay group yet" in entry["detail"]


def garbled_delay_arc(change):
    def garble(results):
        change(output_arc(results, "rising_edge", "cell_rise"))
    return garble


@pytest.mark.parametrize(
    "change, words",
    [
        (garbled_delay_arc(lambda arc: arc.update(index_2_seconds=[1e-11, 5e-10, 1.5e-9])), "cell_rise has index_2_seconds"),
        (garbled_delay_arc(lambda arc: arc.pop("index_2_farads")), "index_2_farads"),
        (garbled_delay_arc(lambda arc: arc.update(values_seconds=[[3.234e-10, 3.2e-10]])), "results_dfrtp_1.json"),
    ],
)
def test_findings_command_fails_on_garbled_delay_arcs(tmp_path, empty_kit_root, capsys, change, words):
    path = tmp_path / "results_dfrtp_1.json"
    results = delay_measured()
    change(results)
    path.write_text(json.dumps(results))
    assert findings_command(record_for(tmp_path, delay_shipped()), tmp_path / "qa", path) == 1
    error = capsys.readouterr().err
    assert str(path) in error
    assert words in error
    assert not (tmp_path / "qa" / "findings.csv").exists()


# setup and hold of the data pins

def data_arc(results, timing_type, table):
    return arc_of(results, timing_type, table, pin="D")


def data_group(record, timing_type):
    [pin] = [pin for pin in record["cells"][CELL]["pins"] if pin["name"] == "D"]
    [group] = [group for group in pin["timing"] if group["timing_type"] == timing_type]
    return group


@pytest.mark.parametrize(
    "timing_type, table, index_1, index_2, shipped_ps, measured_ps, error, percent, tolerance, action, margin",
    [
        # shipped 0.085 ns = 85 ps, measured 9.86e-11 s = 98.6 ps: +13.6 ps, 13.6 / 98.6 = 13.7931 %;
        # past 0.05 * 98.6 = 4.93 ps and within 20 ps, so widen by 14 ps
        ("setup_rising", "rise_constraint", 1, 1, 85.0, 98.6, 13.6, 13.793103, 4.93, WIDEN, 14.0),
        # shipped -0.495 ns = -495 ps, measured -4.512e-10 s = -451.2 ps: -451.2 + 495 = +43.8 ps, the shipped hold
        # lets D change 43.8 ps too soon; 43.8 / 451.2 = 9.7074 %, past 20 ps, so re-characterise
        ("hold_rising", "fall_constraint", 0, 2, -495.0, -451.2, 43.8, 9.707447, 22.56, RECHARACTERISE, None),
    ],
)
def test_setup_and_hold_errors_against_hand_calculation(empty_kit_root, timing_type, table, index_1, index_2, shipped_ps,
                                                        measured_ps, error, percent, tolerance, action, margin):
    entry = only(judged(shipped("base"), measured()), pin="D", timing_type=timing_type, table=table, index_1=index_1,
                 index_2=index_2)
    assert (entry["shipped_ps"], entry["measured_ps"]) == (pytest.approx(shipped_ps, abs=1e-9), pytest.approx(measured_ps, abs=1e-9))
    assert entry["error_ps"] == pytest.approx(error, abs=1e-9)
    assert entry["error_pct"] == pytest.approx(percent, abs=1e-5)
    assert entry["tolerance_ps"] == pytest.approx(tolerance, abs=1e-9)
    assert (entry["related_slew_ps"], entry["constrained_slew_ps"]) == (
        pytest.approx([10.0, 500.0, 1500.0][index_1]), pytest.approx([10.0, 500.0, 1500.0][index_2]))
    assert (entry["rule"], entry["action"], entry["margin_ps"], entry["criterion"]) == ("value", action, margin, "pushout")


def test_setup_and_hold_histograms(tmp_path, record_file):
    output = tmp_path / "qa"
    assert findings_command(record_file, output, RESULTS) == 0
    bins = {}
    for name in ("setup", "hold"):
        with open(output / f"hist_{name}.csv", newline="") as handle:
            bins[name] = [(float(row["low_ps"]), float(row["high_ps"]), int(row["entries"])) for row in csv.DictReader(handle)]
        assert sum(count for _, _, count in bins[name]) == 18
        assert (output / f"hist_{name}.png").read_bytes()[:8] == PNG
    # setup errors run from -29.5 to +13.6 ps and hold errors from -1.7 to +43.8 ps, both past 40 bins of 1 ps
    assert (bins["setup"][0], bins["setup"][-1], len(bins["setup"])) == ((-30.0, -28.0, 1), (12.0, 14.0, 1), 22)
    assert (bins["hold"][0], bins["hold"][-1], len(bins["hold"])) == ((-2.0, 0.0, 1), (42.0, 44.0, 1), 23)
    text = (output / "findings.md").read_text()
    assert "| setup | 18 | hist_setup.png |" in text and "| hold | 18 | hist_hold.png |" in text


def test_missing_setup_table_is_a_missing_arc(empty_kit_root):
    results = measured()
    data_arc(results, "setup_rising", "fall_constraint").update(origin="implied", rule="missing arc")
    findings = judged(shipped("missing_setup"), results)
    entry = only(findings, rule="missing arc")
    assert (entry["pin"], entry["timing_type"], entry["related_pin"], entry["table"]) == (
        "D", "setup_rising", "CLK", "fall_constraint")
    assert (entry["action"], entry["severity"]) == (RECHARACTERISE, "high")
    assert "the shipped cell has no setup_rising fall_constraint of D" in entry["detail"]
    assert "written as D setup_rising fall_constraint against CLK" in entry["detail"]
    assert not matching(findings, timing_type="setup_rising", table="fall_constraint", rule="value")
    assert len(matching(findings, timing_type="setup_rising", table="rise_constraint")) == 9


def test_missing_setup_table_without_measurement_fails(empty_kit_root):
    with pytest.raises(QaError, match="no measured D setup_rising fall_constraint against CLK, which the function calls for"):
        judged(shipped("missing_setup"), measured())


def setup_unmeasured(without):
    results = measured()
    results["arcs"] = [arc for arc in results["arcs"] if arc["timing_type"] != "setup_rising"]
    results["without"] = without
    return results


def setup_on_the_falling_edge():
    record = shipped("base")
    data_group(record, "setup_rising")["timing_type"] = "setup_falling"
    return record


def test_missing_setup_table_not_measured_in_this_build(empty_kit_root):
    entry = only(judged(shipped("missing_setup"), setup_unmeasured(["setup", "hold"])), rule="missing arc")
    assert (entry["pin"], entry["timing_type"], entry["table"], entry["action"]) == (
        "D", "setup_rising", "fall_constraint", RECHARACTERISE)
    assert entry["detail"] == ("the shipped cell has no setup_rising fall_constraint of D; D setup_rising fall_constraint "
                               "against CLK not measured in this build, which leaves out the setup tables")


def test_setup_on_the_wrong_edge_not_measured_in_this_build(empty_kit_root):
    wrong = matching(judged(setup_on_the_falling_edge(), setup_unmeasured(["setup"])), rule="wrong arc")
    assert [(entry["timing_type"], entry["table"]) for entry in wrong] == [
        ("setup_falling", "fall_constraint"), ("setup_falling", "rise_constraint")]
    assert all("not measured in this build, which leaves out the setup tables" in entry["detail"] for entry in wrong)


@pytest.mark.parametrize("record", [lambda: shipped("missing_setup"), setup_on_the_falling_edge], ids=["missing", "wrong edge"])
def test_setup_left_in_without_measurement_fails(empty_kit_root, record):
    with pytest.raises(QaError, match="no measured D setup_rising fall_constraint against CLK, which the function calls for"):
        judged(record(), setup_unmeasured(["hold"]))


def test_setup_and_hold_exchanged_are_wrong_arcs(empty_kit_root):
    record = shipped("base")
    setup, hold = data_group(record, "setup_rising"), data_group(record, "hold_rising")
    setup["tables"]["rise_constraint"], hold["tables"]["rise_constraint"] = hold["tables"]["rise_constraint"], setup["tables"]["rise_constraint"]
    wrong = matching(judged(record, measured()), rule="wrong arc")
    assert [(entry["pin"], entry["timing_type"], entry["table"]) for entry in wrong] == [
        ("D", "hold_rising", "rise_constraint"), ("D", "setup_rising", "rise_constraint")]
    # the hold values lie within the tolerance of the measured hold but at (2, 2), 4.8 ps against 4.01 ps, and the
    # setup values within that of the measured setup but at (1, 1), 13.6 ps against 4.93 ps
    assert "agrees with the measured setup_rising at 8 of 9 points" in wrong[0]["detail"]
    assert "agrees with the measured hold_rising at 8 of 9 points" in wrong[1]["detail"]


def test_shipped_setup_table_turning(empty_kit_root):
    record = shipped("base")
    data_group(record, "setup_rising")["tables"]["fall_constraint"]["values"][1] = [0.005, 0.205, 0.150]
    # the row falls by 55 ps from its running maximum, against 5 % of the measured 498.1 ps
    entry = only(judged(record, measured()), rule="not monotonic")
    assert (entry["pin"], entry["timing_type"], entry["table"], entry["index_1"], entry["index_2"]) == (
        "D", "setup_rising", "fall_constraint", 1, 2)
    assert (entry["action"], entry["margin_ps"]) == (WIDEN, 55.0)
    assert "the shipped table turns by 55.0 ps" in entry["detail"]


def test_hold_point_with_two_verdict_changes_is_unstable(empty_kit_root):
    results = measured()
    not_monotonic(data_arc(results, "hold_rising", "rise_constraint"), 4, state=0)
    entry = only(judged(shipped("base"), results), rule="unstable")
    assert (entry["pin"], entry["timing_type"], entry["index_1"], entry["index_2"], entry["action"]) == (
        "D", "hold_rising", 1, 1, AVOID)
    assert entry["detail"].startswith("the pass-fail verdict of the single state changes 2 times, to fail between 340.0 ps")


def test_setup_criterion_gap(empty_kit_root):
    results = measured()
    widen(data_arc(results, "setup_rising", "rise_constraint"), 4, 150.0)
    [gap] = criterion_gaps(results)
    assert (gap["pin"], gap["timing_type"], gap["table"], gap["written"]) == ("D", "setup_rising", "rise_constraint", "pushout")
    assert (gap["pushout_ps"], gap["gap_ps"]) == (pytest.approx(98.6), pytest.approx(150.0))


# ranked findings across corners

def shifted(results, corner, netlist, scale=1.0, offset_ps=0.0):
    results = copy.deepcopy(results)
    results.update(corner=corner, netlist=netlist)
    for arc in results["arcs"]:
        arc["values_seconds"] = [[value * scale + offset_ps * PS for value in row] for row in arc["values_seconds"]]
    return results


def test_rank_command_across_two_corners(tmp_path, empty_kit_root):
    files = []
    for corner, netlist, scale, offset in ((CORNER, "extracted", 1.0, 0.0), (CORNER, "plain", 1.0, 8.0), (SLOW, "extracted", 1.3, 0.0)):
        record = tmp_path / f"conventions_{corner}.json"
        write_conventions(shipped("ss_100C_1v60" if corner == SLOW else "base", corner), record)
        results = tmp_path / f"results_{corner}_{netlist}.json"
        results.write_text(json.dumps(shifted(measured(), corner, netlist, scale, offset)))
        output = tmp_path / corner / netlist
        assert main(["findings", "--conventions", str(record), "--netlist", netlist, "--output", str(output), str(results)]) == 0
        files.append(output / "findings.csv")
    assert rank_command(tmp_path, *files) == 0
    everything = [entry for path in files for entry in read_csv(path)]
    ranked = read_csv(tmp_path / "ranked.csv")
    assert ranked == rank(everything)
    assert {entry["corner"] for entry in ranked} == {CORNER, SLOW}
    text = (tmp_path / "ranked" / "findings.md").read_text()
    extracted = text.index("## Extracted netlist")
    plain = text.index("## Plain netlist, beside the extracted findings")
    assert extracted < plain
    top = [entry for entry in ranked if entry["netlist"] == "extracted" and entry["rule"] != "agrees"][0]
    first_row = next(line for line in text[extracted:plain].splitlines() if line.startswith("| 1 |"))
    assert f"| 1 | {top['corner']} | {top['cell']} | {top['pin']} |" in first_row
    rows = [line for line in text[plain:].splitlines() if re.match(r"\| \d+ \|", line)]
    assert rows and all(line.split(" | ")[1] == CORNER for line in rows)
    summary = (tmp_path / "summary.md").read_text()
    assert summary.index("## Extracted netlist") < summary.index("## Plain netlist, beside the extracted findings")


@pytest.mark.parametrize("without", ["setup", ["recovery"], [["setup"]]], ids=["string", "recovery", "nested"])
def test_garbled_without_fails(empty_kit_root, without):
    with pytest.raises(QaError, match=r"without .* is not a list of setup and hold"):
        judged(shipped("base"), setup_unmeasured(without))
