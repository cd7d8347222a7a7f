import copy
import json
from pathlib import Path

import pytest

from ebpulse.arcs.function import ArcError, sequential
from ebpulse.characterise import __main__ as command_line
from ebpulse.characterise import plan as cell_plan
from ebpulse.characterise.plan import CharacteriseError
from ebpulse.conventions import conventions
from ebpulse.views.liberty import render_cell
from ebpulse.views.library import LibertyError
from ebpulse.arcs.structure import (
    Expected,
    StructureError,
    compare_constraints,
    constraint_grid,
    data_pins,
    expected_constraints,
    other_differences,
    shipped_constraints,
)
from tests.cells import DFBBN, DLRTP, pin

CASES = Path(__file__).parent / "cases" / "structure"
LIBRARY = CASES / "cells.lib"
CORNER = "tt_025C_1v80"
FLOP = "sky130_fd_sc_hd__dfrtp_1"
BOTH = "sky130_fd_sc_hd__dfbbn_1"
LATCH = "sky130_fd_sc_hd__dlrtp_1"
NS = 1e-9
AREA = 25.0


@pytest.fixture(scope="module")
def parsed():
    return conventions(CORNER, ["dfrtp_1", "dfbbn_1", "dlrtp_1"], liberty=LIBRARY)


@pytest.fixture
def record(parsed):
    return copy.deepcopy(parsed)


def cell_of(record, cell=FLOP):
    return dict(record["cells"][cell], name=cell)


def pin_of(structure, name):
    (found,) = [entry for entry in structure["pins"] if entry["name"] == name]
    return found


def group_of(structure, pin_name, timing_type):
    (found,) = [group for group in pin_of(structure, pin_name)["timing"] if group["timing_type"] == timing_type]
    return found


def drop(structure, pin_name, timing_type):
    entry = pin_of(structure, pin_name)
    entry["timing"] = [group for group in entry["timing"] if group["timing_type"] != timing_type]


def flop_of(record):
    return record["cells"][FLOP]


def function_of(record, cell):
    return sequential(cell_of(record, cell))


def key(item):
    return (item.pin, item.related_pin, item.timing_type, item.table)


def data_entries(pin_name, related, edge):
    return [
        Expected(pin_name, related, f"{kind}_{edge}", table, "data")
        for kind in ("setup", "hold")
        for table in ("rise_constraint", "fall_constraint")
    ]


# tables the function calls for

def test_expected_of_rising_flop_with_clear(record):
    assert expected_constraints(function_of(record, FLOP)) == [
        Expected("RESET_B", "CLK", "recovery_rising", "rise_constraint", "control"),
        Expected("RESET_B", "CLK", "removal_rising", "rise_constraint", "control"),
        *data_entries("D", "CLK", "rising"),
    ]


def test_expected_of_falling_flop_with_clear_and_preset(record):
    assert expected_constraints(function_of(record, BOTH)) == [
        Expected("RESET_B", "CLK_N", "recovery_falling", "rise_constraint", "control"),
        Expected("RESET_B", "CLK_N", "removal_falling", "rise_constraint", "control"),
        Expected("SET_B", "CLK_N", "recovery_falling", "rise_constraint", "control"),
        Expected("SET_B", "CLK_N", "removal_falling", "rise_constraint", "control"),
        Expected("RESET_B", "SET_B", "non_seq_setup_rising", "rise_constraint", "non_seq"),
        Expected("RESET_B", "SET_B", "non_seq_hold_rising", "rise_constraint", "non_seq"),
        Expected("SET_B", "RESET_B", "non_seq_setup_rising", "rise_constraint", "non_seq"),
        Expected("SET_B", "RESET_B", "non_seq_hold_rising", "rise_constraint", "non_seq"),
        *data_entries("D", "CLK_N", "falling"),
    ]


def test_expected_of_latch_against_closing_edge(record):
    assert expected_constraints(function_of(record, LATCH)) == [
        Expected("RESET_B", "GATE", "recovery_falling", "rise_constraint", "control"),
        Expected("RESET_B", "GATE", "removal_falling", "rise_constraint", "control"),
        *data_entries("D", "GATE", "falling"),
    ]


def test_expected_of_dict_structures_match_the_liberty_cases(record):
    assert expected_constraints(sequential(DFBBN)) == expected_constraints(function_of(record, BOTH))
    assert expected_constraints(sequential(DLRTP)) == expected_constraints(function_of(record, LATCH))


def test_expected_of_low_enable_latch_is_rising():
    structure = copy.deepcopy(DLRTP)
    structure["sequential"]["attributes"]["enable"] = "!GATE_N"
    pin_of(structure, "GATE")["name"] = "GATE_N"
    assert [(item.related_pin, item.timing_type) for item in expected_constraints(sequential(structure))] == [
        ("GATE_N", "recovery_rising"),
        ("GATE_N", "removal_rising"),
        ("GATE_N", "setup_rising"),
        ("GATE_N", "setup_rising"),
        ("GATE_N", "hold_rising"),
        ("GATE_N", "hold_rising"),
    ]


def test_expected_of_active_high_clear_is_fall_table():
    structure = {
        "name": "sky130_fd_sc_hd__dfrtp_1",
        "sequential": {
            "group": "ff",
            "names": ["IQ", "IQ_N"],
            "attributes": {"clear": "RESET", "clocked_on": "CLK", "next_state": "D"},
        },
        "pins": [pin("CLK", "input"), pin("D", "input"), pin("Q", "output", "IQ"), pin("RESET", "input")],
    }
    expected = expected_constraints(sequential(structure))
    assert {item.table for item in expected if item.kind == "control"} == {"fall_constraint"}
    assert [item.table for item in expected if item.kind == "data"] == ["rise_constraint", "fall_constraint"] * 2


def test_two_controls_without_both_asserted_level_have_no_non_sequential_arcs():
    structure = copy.deepcopy(DFBBN)
    del structure["sequential"]["attributes"]["clear_preset_var2"]
    kinds = {item.kind for item in expected_constraints(sequential(structure))}
    assert kinds == {"control", "data"}


def scan_flop(next_state="(D&!SCE) | (SCD&SCE)", data=("D", "SCD", "SCE")):
    return {
        "name": "sky130_fd_sc_hd__sdfrtp_1",
        "sequential": {
            "group": "ff",
            "names": ["IQ", "IQ_N"],
            "attributes": {"clear": "!RESET_B", "clocked_on": "CLK", "next_state": next_state},
        },
        "pins": [pin("CLK", "input"), *(pin(name, "input") for name in data), pin("Q", "output", "IQ"),
                 pin("RESET_B", "input")],
    }


def test_data_pins_of_flop_and_latch(record):
    assert data_pins(function_of(record, FLOP)) == ["D"]
    assert data_pins(function_of(record, BOTH)) == ["D"]
    assert data_pins(function_of(record, LATCH)) == ["D"]


def test_data_pins_of_scan_flop():
    assert data_pins(sequential(scan_flop())) == ["D", "SCD", "SCE"]


@pytest.mark.parametrize(
    "next_state, expected",
    [
        ("D & E & F", ["D", "E", "F"]),
        ("D | (E & !E)", ["D"]),
        ("D | (E & !E & F)", ["D"]),
        ("D", ["D"]),
    ],
    ids=["steers in one state", "named but never steers", "two that never steer", "not named"],
)
def test_data_pins_are_the_inputs_that_steer(next_state, expected):
    assert data_pins(sequential(scan_flop(next_state, ("D", "E", "F")))) == expected


@pytest.mark.parametrize("next_state", ["D &", "D & Z", ""])
def test_data_pins_of_unreadable_next_state_fail(next_state):
    function = sequential(scan_flop(next_state))
    with pytest.raises(ArcError):
        data_pins(function)


def test_expected_of_scan_flop_lists_data_pins_in_name_order():
    structure = scan_flop(data=("SCE", "SCD", "D"))
    expected = expected_constraints(sequential(structure))
    assert [item.kind for item in expected[:2]] == ["control", "control"]
    assert expected[2:] == [entry for name in ("D", "SCD", "SCE") for entry in data_entries(name, "CLK", "rising")]


@pytest.mark.parametrize("clear", ["!(RESET_B)", "!RESET_B & D", ""])
def test_unreadable_control_fails(record, clear):
    flop_of(record)["sequential"]["attributes"]["clear"] = clear
    with pytest.raises(ArcError):
        compare_constraints(cell_of(record))


def test_cell_without_state_group_fails(record):
    flop_of(record)["sequential"] = None
    with pytest.raises(ArcError, match="no ff or latch group"):
        compare_constraints(cell_of(record))


# shipped tables against the function

@pytest.mark.parametrize("cell", [FLOP, BOTH, LATCH])
def test_good_cell_matches_every_shipped_table(record, cell):
    matched, differences = compare_constraints(cell_of(record, cell))
    assert differences == []
    assert matched == shipped_constraints(cell_of(record, cell))
    assert {key(item) for item in matched} == {key(item) for item in expected_constraints(function_of(record, cell))}


def test_recovery_on_wrong_edge_is_replaced(record):
    group_of(flop_of(record), "RESET_B", "recovery_rising")["timing_type"] = "recovery_falling"
    _, (difference,) = compare_constraints(cell_of(record))
    assert difference.rule == "wrong arc"
    assert difference.shipped.label() == "RESET_B recovery_falling rise_constraint against CLK"
    assert difference.replacement == Expected("RESET_B", "CLK", "recovery_rising", "rise_constraint", "control")
    assert difference.reason == "recovery_falling where the flop calls for recovery_rising"


def test_recovery_of_wrong_sense_is_replaced(record):
    tables = group_of(flop_of(record), "RESET_B", "recovery_rising")["tables"]
    tables["fall_constraint"] = tables.pop("rise_constraint")
    _, (difference,) = compare_constraints(cell_of(record))
    assert difference.rule == "wrong arc"
    assert difference.shipped.table == "fall_constraint"
    assert difference.replacement.table == "rise_constraint"
    assert difference.replacement.timing_type == "recovery_rising"
    assert difference.reason == "a fall_constraint table where the release of RESET_B calls for a rise_constraint"


def test_recovery_related_to_wrong_pin_is_replaced(record):
    group_of(flop_of(record), "RESET_B", "recovery_rising")["related_pin"] = "D"
    _, (difference,) = compare_constraints(cell_of(record))
    assert difference.shipped.related_pin == "D"
    assert difference.replacement.related_pin == "CLK"
    assert difference.reason == "related to D where the flop calls for CLK"


def test_latch_recovery_on_opening_edge_names_the_latch(record):
    group_of(record["cells"][LATCH], "RESET_B", "recovery_falling")["timing_type"] = "recovery_rising"
    _, (difference,) = compare_constraints(cell_of(record, LATCH))
    assert difference.replacement.timing_type == "recovery_falling"
    assert difference.reason == "recovery_rising where the latch calls for recovery_falling"


def test_recovery_of_data_pin_has_no_replacement(record):
    recovery = copy.deepcopy(group_of(flop_of(record), "RESET_B", "recovery_rising"))
    pin_of(flop_of(record), "D")["timing"].append(recovery)
    matched, (difference,) = compare_constraints(cell_of(record))
    assert {key(item) for item in matched} == {key(item) for item in expected_constraints(function_of(record, FLOP))}
    assert difference.rule == "wrong arc"
    assert difference.shipped.pin == "D"
    assert difference.replacement is None
    assert difference.reason == "D is not a clear or preset pin of the flop"


def test_setup_on_wrong_edge(record):
    group_of(record["cells"][BOTH], "D", "setup_falling")["timing_type"] = "setup_rising"
    _, differences = compare_constraints(cell_of(record, BOTH))
    assert {difference.shipped.label() for difference in differences} == {
        "D setup_rising rise_constraint against CLK_N",
        "D setup_rising fall_constraint against CLK_N",
    }
    assert all(difference.rule == "wrong arc" for difference in differences)
    assert {difference.replacement for difference in differences} == set(data_entries("D", "CLK_N", "falling")[:2])
    reasons = {difference.reason for difference in differences}
    assert all(reason.startswith("setup_rising where the flop calls for setup_falling") for reason in reasons)
    # setup and hold groups are paired by compare_constraints alone
    assert [item for item in other_differences(cell_of(record, BOTH)) if item.shipped.pin == "D"] == []


@pytest.mark.parametrize(
    "senses",
    [
        ("rise_constraint",),
        ("fall_constraint",),
        ("rise_constraint", "fall_constraint"),
    ],
    ids=["rise alone", "fall alone", "both senses"],
)
def test_setup_on_wrong_edge_keeps_its_sense(record, senses):
    group = group_of(flop_of(record), "D", "setup_rising")
    group["timing_type"] = "setup_falling"
    for name in set(group["tables"]) - set(senses):
        del group["tables"][name]
    _, differences = compare_constraints(cell_of(record))
    wrong = [difference for difference in differences if difference.rule == "wrong arc"]
    assert {(difference.shipped.table, difference.replacement.table) for difference in wrong} == {
        (sense, sense) for sense in senses
    }
    reason = "setup_falling where the flop calls for setup_rising"
    assert [difference.reason for difference in wrong] == [reason] * len(senses)
    missing = [difference.replacement.table for difference in differences if difference.rule == "missing arc"]
    assert missing == [sense for sense in ("rise_constraint", "fall_constraint") if sense not in senses]


@pytest.mark.parametrize(
    "senses",
    [("rise_constraint",), ("rise_constraint", "fall_constraint")],
    ids=["rise alone", "both senses"],
)
def test_hold_related_to_wrong_pin_is_replaced(record, senses):
    group = group_of(flop_of(record), "D", "hold_rising")
    group["related_pin"] = "RESET_B"
    for name in set(group["tables"]) - set(senses):
        del group["tables"][name]
    _, differences = compare_constraints(cell_of(record))
    wrong = [difference for difference in differences if difference.rule == "wrong arc"]
    assert [difference.shipped.related_pin for difference in wrong] == ["RESET_B"] * len(senses)
    assert {difference.replacement for difference in wrong} == {
        Expected("D", "CLK", "hold_rising", sense, "data") for sense in senses
    }
    assert {(difference.shipped.table, difference.replacement.table) for difference in wrong} == {
        (sense, sense) for sense in senses
    }
    assert {difference.reason for difference in wrong} == {"related to RESET_B where the flop calls for CLK"}


def test_setup_of_control_pin_has_no_replacement(record):
    setup = copy.deepcopy(group_of(flop_of(record), "D", "setup_rising"))
    pin_of(flop_of(record), "RESET_B")["timing"].append(setup)
    _, differences = compare_constraints(cell_of(record))
    assert [(difference.shipped.pin, difference.replacement) for difference in differences] == [("RESET_B", None)] * 2
    assert {difference.reason for difference in differences} == {"RESET_B is not a data pin of the flop"}


def test_hold_of_input_that_steers_nothing_has_no_replacement(record):
    hold = copy.deepcopy(group_of(record["cells"][LATCH], "D", "hold_falling"))
    spare = pin("TE", "input")
    spare["timing"].append(hold)
    record["cells"][LATCH]["pins"].append(spare)
    matched, differences = compare_constraints(cell_of(record, LATCH))
    assert len(matched) == 6
    assert [(difference.shipped.pin, difference.replacement) for difference in differences] == [("TE", None)] * 2
    assert {difference.reason for difference in differences} == {"TE is not a data pin of the latch"}


def test_setup_of_data_pin_beside_the_right_one_has_no_replacement(record):
    extra = copy.deepcopy(group_of(flop_of(record), "D", "setup_rising"))
    extra["related_pin"] = "RESET_B"
    pin_of(flop_of(record), "D")["timing"].append(extra)
    _, differences = compare_constraints(cell_of(record))
    assert [difference.replacement for difference in differences] == [None, None]
    assert {difference.reason for difference in differences} == {
        "the flop calls for no setup_rising of D beside the tables it ships"
    }


def test_missing_hold_of_latch(record):
    drop(record["cells"][LATCH], "D", "hold_falling")
    _, differences = compare_constraints(cell_of(record, LATCH))
    assert [difference.rule for difference in differences] == ["missing arc", "missing arc"]
    assert [difference.replacement for difference in differences] == data_entries("D", "GATE", "falling")[2:]
    assert [difference.reason for difference in differences] == [
        "the shipped cell has no hold_falling rise_constraint of D",
        "the shipped cell has no hold_falling fall_constraint of D",
    ]


def test_missing_removal(record):
    drop(flop_of(record), "RESET_B", "removal_rising")
    _, (difference,) = compare_constraints(cell_of(record))
    assert difference.rule == "missing arc"
    assert difference.shipped is None
    assert difference.replacement == Expected("RESET_B", "CLK", "removal_rising", "rise_constraint", "control")
    assert difference.reason == "the shipped cell has no removal_rising rise_constraint of RESET_B"


def test_missing_non_sequential_hold(record):
    drop(record["cells"][BOTH], "SET_B", "non_seq_hold_rising")
    _, (difference,) = compare_constraints(cell_of(record, BOTH))
    assert difference.rule == "missing arc"
    assert difference.replacement == Expected("SET_B", "RESET_B", "non_seq_hold_rising", "rise_constraint", "non_seq")


def test_non_sequential_tables_of_a_latch_are_wrong(record):
    non_sequential = copy.deepcopy(group_of(record["cells"][BOTH], "RESET_B", "non_seq_setup_rising"))
    non_sequential["related_pin"] = "GATE"
    pin_of(record["cells"][LATCH], "RESET_B")["timing"].append(non_sequential)
    _, (difference,) = compare_constraints(cell_of(record, LATCH))
    assert difference.replacement is None
    assert difference.reason == "the latch calls for no non_seq_setup_rising of RESET_B beside the tables it ships"


@pytest.mark.parametrize("sense_first", [True, False], ids=["wrong sense first", "wrong edge and pin first"])
def test_two_wrong_recoveries_share_one_replacement(record, sense_first):
    timing = pin_of(flop_of(record), "RESET_B")["timing"]
    recovery = group_of(flop_of(record), "RESET_B", "recovery_rising")
    far = copy.deepcopy(recovery)
    far.update(timing_type="recovery_falling", related_pin="D")
    recovery["tables"]["fall_constraint"] = recovery["tables"].pop("rise_constraint")
    timing.remove(recovery)
    timing[0:0] = [recovery, far] if sense_first else [far, recovery]
    _, differences = compare_constraints(cell_of(record))
    assert {difference.shipped.label() for difference in differences} == {
        "RESET_B recovery_rising fall_constraint against CLK",
        "RESET_B recovery_falling rise_constraint against D",
    }
    assert all(difference.rule == "wrong arc" for difference in differences)
    (replaced,) = [difference for difference in differences if difference.replacement is not None]
    (left,) = [difference for difference in differences if difference.replacement is None]
    assert replaced.replacement == Expected("RESET_B", "CLK", "recovery_rising", "rise_constraint", "control")
    assert left.reason == f"the flop calls for no {left.shipped.timing_type} of RESET_B beside the tables it ships"


# delay, clear, preset and pulse groups against the function

def test_preset_with_fall_and_clear_with_rise(record):
    found = {(item.shipped.pin, item.shipped.related_pin): item for item in other_differences(cell_of(record, BOTH))}
    assert sorted(found) == [("Q", "SET_B"), ("Q_N", "SET_B")]
    preset = found[("Q", "SET_B")]
    assert preset.rule == "wrong arc" and preset.replacement is None
    assert preset.shipped.timing_type == "preset"
    assert preset.reason == "a preset arc with cell_fall and fall_transition tables, though preset only drives Q high"
    clear = found[("Q_N", "SET_B")]
    assert clear.shipped.timing_type == "clear"
    assert clear.reason == "a clear arc with cell_rise tables, though clear only drives Q_N low"


@pytest.mark.parametrize("cell", [FLOP, LATCH])
def test_correct_groups_are_silent(record, cell):
    assert other_differences(cell_of(record, cell)) == []


def test_rising_edge_arc_on_falling_clock(record):
    group_of(record["cells"][BOTH], "Q", "falling_edge")["timing_type"] = "rising_edge"
    found = [item for item in other_differences(cell_of(record, BOTH)) if item.shipped.timing_type == "rising_edge"]
    assert [item.reason for item in found] == ["rising_edge where the clock CLK_N acts on its falling edge"]


def test_edge_arc_of_latch_on_closing_edge(record):
    group_of(record["cells"][LATCH], "Q", "rising_edge")["timing_type"] = "falling_edge"
    (found,) = other_differences(cell_of(record, LATCH))
    assert found.reason == "falling_edge where the enable GATE acts on its rising edge"


def test_clear_arc_where_control_drives_high(record):
    group_of(flop_of(record), "Q", "clear")["timing_type"] = "preset"
    (found,) = other_differences(cell_of(record))
    assert found.reason == "a preset arc where RESET_B drives Q low"


def test_pulse_width_of_data_pin(record):
    pulse = copy.deepcopy(group_of(flop_of(record), "CLK", "min_pulse_width"))
    pulse["related_pin"] = "D"
    pin_of(flop_of(record), "D")["timing"].append(pulse)
    (found,) = other_differences(cell_of(record))
    assert found.shipped.pin == "D"
    assert found.shipped.table == "fall_constraint,rise_constraint"
    assert found.reason == "a pulse width of D, which is neither the clock nor a clear or preset pin"


def test_pulse_width_related_to_another_pin(record):
    group_of(flop_of(record), "CLK", "min_pulse_width")["related_pin"] = "D"
    (found,) = other_differences(cell_of(record))
    assert found.reason == "a pulse width of CLK related to D"


# grid of a missing table

def table(first, second=None):
    return {"template": "check", "index_1": [first, 2 * first], "index_2": second, "values": [[0.1]]}


def constraint_group(related, timing_type, grid, one_dimensional=False):
    second = None if one_dimensional else [grid, 3 * grid]
    return {"related_pin": related, "timing_type": timing_type, "when": None, "violation_delay_degrade_pct": 10.0,
            "tables": {"rise_constraint": table(grid, second)}}


def grid_cell(reset_groups, set_groups, set_first=False):
    structure = copy.deepcopy(DFBBN)
    pin_of(structure, "RESET_B")["timing"] = reset_groups
    pin_of(structure, "SET_B")["timing"] = set_groups
    if set_first:
        structure["pins"].sort(key=lambda entry: entry["name"] != "SET_B")
    return structure


def grid_of(structure, pin_name, family):
    _, found = constraint_grid(structure, pin_name, family)
    return found["index_1"][0]


@pytest.mark.parametrize("recovery_first", [True, False])
def test_grid_from_pin_own_family(recovery_first):
    groups = [constraint_group("CLK_N", "recovery_falling", 0.02), constraint_group("CLK_N", "removal_falling", 0.05)]
    if not recovery_first:
        groups.reverse()
    structure = grid_cell(groups, [constraint_group("CLK_N", "recovery_falling", 0.07)], set_first=True)
    assert grid_of(structure, "RESET_B", "recovery") == 0.02
    assert grid_of(structure, "RESET_B", "removal") == 0.05


@pytest.mark.parametrize("set_first", [True, False])
def test_grid_from_pin_before_cell(set_first):
    structure = grid_cell(
        [constraint_group("SET_B", "non_seq_setup_rising", 0.03)],
        [constraint_group("CLK_N", "recovery_falling", 0.07)],
        set_first,
    )
    assert grid_of(structure, "RESET_B", "recovery") == 0.03
    assert grid_of(structure, "SET_B", "non_seq_setup") == 0.07


@pytest.mark.parametrize("set_first", [True, False])
def test_grid_from_cell_when_pin_has_none(set_first):
    structure = grid_cell([], [constraint_group("CLK_N", "removal_falling", 0.07)], set_first)
    group, found = constraint_grid(structure, "RESET_B", "recovery")
    assert found["index_1"][0] == 0.07
    assert (group["related_pin"], group["timing_type"]) == ("CLK_N", "removal_falling")


def test_grid_skips_one_dimensional_table():
    structure = grid_cell(
        [constraint_group("CLK_N", "recovery_falling", 0.02, one_dimensional=True),
         constraint_group("CLK_N", "removal_falling", 0.05)],
        [],
    )
    assert grid_of(structure, "RESET_B", "recovery") == 0.05


@pytest.mark.parametrize("setup_first", [True, False])
def test_grid_of_data_pin_from_own_family(setup_first):
    groups = [constraint_group("CLK_N", "setup_falling", 0.02), constraint_group("CLK_N", "hold_falling", 0.05)]
    if not setup_first:
        groups.reverse()
    structure = grid_cell([constraint_group("CLK_N", "recovery_falling", 0.07)], [])
    pin_of(structure, "D")["timing"] = groups
    assert grid_of(structure, "D", "setup") == 0.02
    assert grid_of(structure, "D", "hold") == 0.05


@pytest.mark.parametrize("reset_first", [True, False])
def test_grid_of_data_pin_from_pin_before_cell(reset_first):
    structure = grid_cell([constraint_group("CLK_N", "recovery_falling", 0.07)], [])
    pin_of(structure, "D")["timing"] = [constraint_group("CLK_N", "hold_falling", 0.05)]
    if reset_first:
        structure["pins"].sort(key=lambda entry: entry["name"] != "RESET_B")
    assert grid_of(structure, "D", "setup") == 0.05
    assert grid_of(structure, "RESET_B", "removal") == 0.07


def test_grid_falls_back_to_setup_and_hold_tables(record):
    structure = cell_of(record)
    drop(structure, "RESET_B", "recovery_rising")
    drop(structure, "RESET_B", "removal_rising")
    group, found = constraint_grid(structure, "RESET_B", "removal")
    assert (group["related_pin"], group["timing_type"]) == ("CLK", "setup_rising")
    assert found["index_2"] == pytest.approx([0.01, 0.5, 1.5])


def drop_constraint_grids(structure):
    for pin_name, timing_type in (("RESET_B", "recovery_rising"), ("RESET_B", "removal_rising"),
                                  ("D", "setup_rising"), ("D", "hold_rising")):
        drop(structure, pin_name, timing_type)


def test_grid_ignores_pulse_and_delay_tables(record):
    structure = cell_of(record)
    drop_constraint_grids(structure)
    with pytest.raises(StructureError, match=f"{FLOP}: no shipped two-dimensional constraint table to take a grid from"):
        constraint_grid(structure, "RESET_B", "removal")


# constraint plan

# the constraint tables of the plan; its delay tables have tests of their own
def plan(record, cell):
    return [spec for spec in cell_plan.plan(record, cell) if spec["kind"] != "delay"]


def spec_of(specs, pin_name, timing_type, table_name="rise_constraint"):
    (found,) = [
        spec for spec in specs
        if (spec["pin"], spec["timing_type"], spec["table"]) == (pin_name, timing_type, table_name)
    ]
    return found


def in_seconds(values):
    return pytest.approx([value * NS for value in values])


def test_plan_of_good_cell_is_the_shipped_tables(record):
    specs = plan(record, FLOP)
    assert {spec["origin"] for spec in specs} == {"shipped"}
    assert {spec["rule"] for spec in specs} == {None}
    constraint = {(spec["pin"], spec["related_pin"], spec["timing_type"], spec["table"])
                  for spec in specs if spec["kind"] != "pulse"}
    assert constraint == {key(item) for item in shipped_constraints(cell_of(record))}
    pulses = {(spec["pin"], spec["table"]) for spec in specs if spec["kind"] == "pulse"}
    assert pulses == {(name, sense) for name in ("CLK", "RESET_B") for sense in ("rise_constraint", "fall_constraint")}
    data = {(spec["pin"], spec["timing_type"], spec["table"]) for spec in specs if spec["kind"] == "data"}
    assert data == {(item.pin, item.timing_type, item.table) for item in data_entries("D", "CLK", "rising")}
    removal = spec_of(specs, "RESET_B", "removal_rising")
    assert removal["shipped"][1] == in_seconds([0.42, 0.46, 0.6])


def test_plan_implies_missing_removal(record):
    drop(flop_of(record), "RESET_B", "removal_rising")
    removal = spec_of(plan(record, FLOP), "RESET_B", "removal_rising")
    assert removal["origin"] == "implied"
    assert removal["rule"] == "missing arc"
    assert removal["shipped"] is None
    assert removal["replaces"] is None
    assert (removal["related_pin"], removal["kind"], removal["when"]) == ("CLK", "control", None)
    assert removal["index_1"] == in_seconds([0.02, 0.9])
    assert removal["index_2"] == in_seconds([0.02, 0.45, 0.9])
    assert removal["degrade_pct"] == 12.5


def test_plan_implies_missing_hold_on_the_setup_grid(record):
    drop(flop_of(record), "D", "hold_rising")
    specs = plan(record, FLOP)
    for sense in ("rise_constraint", "fall_constraint"):
        hold = spec_of(specs, "D", "hold_rising", sense)
        assert (hold["origin"], hold["rule"], hold["shipped"]) == ("implied", "missing arc", None)
        assert (hold["related_pin"], hold["kind"], hold["when"]) == ("CLK", "data", None)
        assert hold["index_1"] == in_seconds([0.01, 1.5])
        assert hold["index_2"] == in_seconds([0.01, 0.5, 1.5])
        assert hold["degrade_pct"] == 10.0
    assert spec_of(specs, "D", "setup_rising")["origin"] == "shipped"


def test_plan_replaces_wrong_edge_hold(record):
    group = group_of(flop_of(record), "D", "hold_rising")
    group["timing_type"] = "hold_falling"
    del group["tables"]["fall_constraint"]
    specs = plan(record, FLOP)
    assert not [spec for spec in specs if spec["timing_type"] == "hold_falling"]
    replaced = spec_of(specs, "D", "hold_rising")
    assert (replaced["origin"], replaced["rule"]) == ("implied", "wrong arc")
    assert replaced["replaces"] == "D hold_falling rise_constraint against CLK"
    missing = spec_of(specs, "D", "hold_rising", "fall_constraint")
    assert (missing["origin"], missing["rule"], missing["replaces"]) == ("implied", "missing arc", None)


def test_plan_replaces_wrong_arc(record):
    recovery = group_of(flop_of(record), "RESET_B", "recovery_rising")
    recovery.update(timing_type="recovery_falling", violation_delay_degrade_pct=7.5)
    specs = plan(record, FLOP)
    assert not [spec for spec in specs if spec["timing_type"] == "recovery_falling"]
    implied = spec_of(specs, "RESET_B", "recovery_rising")
    assert implied["origin"] == "implied"
    assert implied["rule"] == "wrong arc"
    assert implied["replaces"] == "RESET_B recovery_falling rise_constraint against CLK"
    assert implied["shipped"] is None
    assert implied["index_1"] == in_seconds([0.02, 0.9])
    assert implied["index_2"] == in_seconds([0.02, 0.45, 0.9])
    assert implied["degrade_pct"] == 7.5
    assert spec_of(specs, "RESET_B", "removal_rising")["origin"] == "shipped"


def test_plan_replaces_wrong_sense_on_its_grid(record):
    tables = group_of(flop_of(record), "RESET_B", "removal_rising")["tables"]
    tables["fall_constraint"] = tables.pop("rise_constraint")
    specs = plan(record, FLOP)
    implied = spec_of(specs, "RESET_B", "removal_rising")
    assert implied["replaces"] == "RESET_B removal_rising fall_constraint against CLK"
    assert implied["index_1"] == in_seconds([0.05, 1.2])
    assert not [spec for spec in specs if spec["pin"] == "RESET_B" and spec["table"] == "fall_constraint"
                and spec["kind"] != "pulse"]


@pytest.mark.parametrize("reset_first", [True, False])
def test_plan_implies_pulse_sense_with_own_when(record, reset_first):
    clock = group_of(flop_of(record), "CLK", "min_pulse_width")
    clock["when"] = "RESET_B"
    del clock["tables"]["fall_constraint"]
    del group_of(flop_of(record), "RESET_B", "min_pulse_width")["tables"]["rise_constraint"]
    if reset_first:
        flop_of(record)["pins"].sort(key=lambda entry: entry["name"] != "RESET_B")
    specs = plan(record, FLOP)
    clock_fall = spec_of(specs, "CLK", "min_pulse_width", "fall_constraint")
    assert (clock_fall["origin"], clock_fall["rule"], clock_fall["shipped"]) == ("implied", "missing arc", None)
    assert clock_fall["when"] == "RESET_B"
    assert clock_fall["index_1"] == in_seconds([0.01, 1.5])
    assert spec_of(specs, "CLK", "min_pulse_width")["when"] == "RESET_B"
    reset_rise = spec_of(specs, "RESET_B", "min_pulse_width")
    assert (reset_rise["origin"], reset_rise["when"]) == ("implied", None)
    assert reset_rise["index_1"] == in_seconds([0.03, 1.1])


def test_plan_pulse_of_pin_without_group_takes_no_when(record):
    group_of(flop_of(record), "CLK", "min_pulse_width")["when"] = "RESET_B"
    drop(flop_of(record), "RESET_B", "min_pulse_width")
    specs = plan(record, FLOP)
    for sense in ("rise_constraint", "fall_constraint"):
        spec = spec_of(specs, "RESET_B", "min_pulse_width", sense)
        assert (spec["origin"], spec["related_pin"], spec["when"]) == ("implied", "RESET_B", None)
        assert spec["index_1"] == in_seconds([0.01, 1.5])


def test_plan_without_pulse_tables_fails(record):
    for name in ("CLK", "RESET_B"):
        drop(flop_of(record), name, "min_pulse_width")
    with pytest.raises(CharacteriseError, match="no shipped min_pulse_width table"):
        plan(record, FLOP)


def test_plan_without_constraint_grid_fails(record):
    drop_constraint_grids(flop_of(record))
    with pytest.raises(StructureError):
        plan(record, FLOP)


def test_plan_of_unknown_cell_fails(record):
    with pytest.raises(CharacteriseError, match="sky130_fd_sc_hd__dfxtp_1 is not in the conventions"):
        plan(record, "sky130_fd_sc_hd__dfxtp_1")


def test_plan_pulse_related_to_another_pin_is_replaced(record):
    group_of(flop_of(record), "CLK", "min_pulse_width")["related_pin"] = "D"
    rise = spec_of(plan(record, FLOP), "CLK", "min_pulse_width")
    assert rise["origin"] == "implied"
    assert rise["rule"] == "wrong arc"
    assert rise["replaces"] == "CLK min_pulse_width rise_constraint against D"


def test_command_line_reports_missing_grid(record, tmp_path, monkeypatch, capsys):
    drop_constraint_grids(flop_of(record))
    conventions_path = tmp_path / "conventions.json"
    conventions_path.write_text(json.dumps(record))
    (tmp_path / "cell.spice").write_text("* netlist\n")
    (tmp_path / "digest").write_text("0" * 64 + "\n")

    # the stand-in stops at the plan, so no ngspice runs
    def stand_in(conventions, cell_name, *rest, **options):
        return plan(conventions, cell_name)

    monkeypatch.setattr(command_line, "characterise", stand_in)
    status = command_line.main([
        "--conventions", str(conventions_path), "--cell", "dfrtp_1", "--netlist-kind", "plain",
        "--netlist", str(tmp_path / "cell.spice"), "--digest", str(tmp_path / "digest"),
        "--output", str(tmp_path / "results.json"),
    ])
    assert status == 1
    assert "no shipped two-dimensional constraint table to take a grid from" in capsys.readouterr().err


# written Liberty

def measured(spec):
    index_2 = spec["index_2"]
    rows = 1 if index_2 is None else len(spec["index_1"])
    columns = len(spec["index_1"]) if index_2 is None else len(index_2)
    return {
        **{name: spec[name] for name in ("pin", "related_pin", "timing_type", "when", "table", "kind", "origin",
                                          "rule", "replaces", "degrade_pct")},
        "status": "measured",
        "reason": None,
        "criterion": "pushout",
        "variable_1": "related_pin_transition",
        "variable_2": None if index_2 is None else "constrained_pin_transition",
        "index_1_seconds": spec["index_1"],
        "index_2_seconds": index_2,
        "values_seconds": [[(0.2 + 0.01 * (row * columns + column)) * NS for column in range(columns)]
                           for row in range(rows)],
    }


def results_for(record, cell=FLOP):
    structure = record["cells"][cell]
    inputs = [entry["name"] for entry in structure["pins"] if entry["attributes"]["direction"] == "input"]
    return {
        "cell": cell,
        "corner": CORNER,
        "netlist": "plain",
        "conditions": {"voltage": 1.8, "temperature": 25.0, "load_farads": 5e-16},
        "capacitance": {name: {"rise_farads": 2.1e-15, "fall_farads": 1.9e-15, "slew_seconds": 5e-11} for name in inputs},
        "arcs": [measured(spec) for spec in plan(record, cell)],
    }


def arc_of(results, pin_name, timing_type, table_name="rise_constraint"):
    (found,) = [
        arc for arc in results["arcs"]
        if (arc["pin"], arc["timing_type"], arc["table"]) == (pin_name, timing_type, table_name)
    ]
    return found


def written(tmp_path, record, results, cell=FLOP):
    text, omitted = render_cell(record, results, AREA, cell)
    path = tmp_path / f"sky130_fd_sc_hd__{CORNER}.lib"
    path.write_text(text)
    return conventions(CORNER, [cell], liberty=path)["cells"][cell], omitted


def assert_values(table_record, arc):
    assert len(table_record["values"]) == len(arc["values_seconds"])
    for row, expected in zip(table_record["values"], arc["values_seconds"]):
        assert row == pytest.approx([value / NS for value in expected])


def omitted_of(omitted, pin_name):
    return [entry for entry in omitted if entry["pin"] == pin_name]


@pytest.mark.parametrize("criterion, percent", [("pushout", 7.5), ("passfail", None)])
def test_implied_removal_written_in_new_group(tmp_path, record, criterion, percent):
    drop(flop_of(record), "RESET_B", "removal_rising")
    results = results_for(record)
    removal = arc_of(results, "RESET_B", "removal_rising")
    removal.update(degrade_pct=7.5, criterion=criterion, values_seconds=[[0.31 * NS, 0.35 * NS, 0.52 * NS],
                                                                          [0.44 * NS, 0.47 * NS, 0.63 * NS]])
    cell, omitted = written(tmp_path, record, results)
    assert [group["timing_type"] for group in pin_of(cell, "RESET_B")["timing"]] == [
        "recovery_rising", "min_pulse_width", "removal_rising"
    ]
    group = group_of(cell, "RESET_B", "removal_rising")
    assert (group["related_pin"], group["when"]) == ("CLK", None)
    assert group["violation_delay_degrade_pct"] == percent
    assert list(group["tables"]) == ["rise_constraint"]
    table_record = group["tables"]["rise_constraint"]
    assert table_record["index_1"] == pytest.approx([0.02, 0.9])
    assert table_record["index_2"] == pytest.approx([0.02, 0.45, 0.9])
    assert_values(table_record, removal)
    assert group_of(cell, "RESET_B", "recovery_rising")["violation_delay_degrade_pct"] == 12.5
    assert omitted_of(omitted, "RESET_B") == []


def test_implied_removal_with_pushout_needs_a_percent(record):
    drop(flop_of(record), "RESET_B", "removal_rising")
    results = results_for(record)
    arc_of(results, "RESET_B", "removal_rising")["degrade_pct"] = None
    with pytest.raises(LibertyError, match="removal_rising related to CLK: pushout tables but no"):
        render_cell(record, results, AREA, FLOP)


def test_implied_pulse_sense_beside_shipped_sense(tmp_path, record):
    del group_of(flop_of(record), "RESET_B", "min_pulse_width")["tables"]["rise_constraint"]
    results = results_for(record)
    rise = arc_of(results, "RESET_B", "min_pulse_width")
    assert (rise["origin"], rise["rule"]) == ("implied", "missing arc")
    rise["values_seconds"] = [[0.26 * NS, 0.61 * NS]]
    cell, omitted = written(tmp_path, record, results)
    group = group_of(cell, "RESET_B", "min_pulse_width")
    assert set(group["tables"]) == {"rise_constraint", "fall_constraint"}
    assert group["violation_delay_degrade_pct"] == 10.0
    assert_values(group["tables"]["rise_constraint"], rise)
    assert omitted_of(omitted, "RESET_B") == []


def test_replaced_table_is_omitted(tmp_path, record):
    group_of(flop_of(record), "RESET_B", "recovery_rising")["timing_type"] = "recovery_falling"
    results = results_for(record)
    recovery = arc_of(results, "RESET_B", "recovery_rising")
    cell, omitted = written(tmp_path, record, results)
    assert "recovery_falling" not in [group["timing_type"] for group in pin_of(cell, "RESET_B")["timing"]]
    group = group_of(cell, "RESET_B", "recovery_rising")
    assert group["related_pin"] == "CLK"
    assert group["violation_delay_degrade_pct"] == 12.5
    assert_values(group["tables"]["rise_constraint"], recovery)
    assert omitted_of(omitted, "RESET_B") == [{
        "pin": "RESET_B",
        "related_pin": "CLK",
        "timing_type": "recovery_falling",
        "when": None,
        "table": "rise_constraint",
        "status": "replaced",
        "reason": "wrong arc, written as RESET_B recovery_rising rise_constraint related to CLK",
    }]


def test_replaced_sense_leaves_its_group_with_the_right_table(tmp_path, record):
    tables = group_of(flop_of(record), "RESET_B", "recovery_rising")["tables"]
    tables["fall_constraint"] = tables.pop("rise_constraint")
    cell, omitted = written(tmp_path, record, results_for(record))
    recoveries = [group for group in pin_of(cell, "RESET_B")["timing"] if group["timing_type"] == "recovery_rising"]
    assert [list(group["tables"]) for group in recoveries] == [["rise_constraint"]]
    (entry,) = omitted_of(omitted, "RESET_B")
    assert (entry["table"], entry["status"]) == ("fall_constraint", "replaced")
    assert "RESET_B recovery_rising rise_constraint related to CLK" in entry["reason"]


def test_shipped_origin_without_shipped_group_fails(record):
    drop(flop_of(record), "RESET_B", "removal_rising")
    results = results_for(record)
    arc_of(results, "RESET_B", "removal_rising")["origin"] = "shipped"
    with pytest.raises(LibertyError, match="RESET_B removal_rising rise_constraint .*no such timing group"):
        render_cell(record, results, AREA, FLOP)


@pytest.mark.parametrize("origin", ["guessed", None, "Implied", "missing"])
def test_unknown_origin_fails(record, origin):
    results = results_for(record)
    arc = arc_of(results, "RESET_B", "removal_rising")
    if origin == "missing":
        del arc["origin"]
    else:
        arc["origin"] = origin
    with pytest.raises(LibertyError, match="origin"):
        render_cell(record, results, AREA, FLOP)


def test_implied_arc_without_degrade_pct_fails(record):
    drop(flop_of(record), "RESET_B", "removal_rising")
    results = results_for(record)
    del arc_of(results, "RESET_B", "removal_rising")["degrade_pct"]
    with pytest.raises(LibertyError, match="degrade_pct"):
        render_cell(record, results, AREA, FLOP)


def test_replaces_naming_no_shipped_table_fails(record):
    group_of(flop_of(record), "RESET_B", "recovery_rising")["timing_type"] = "recovery_falling"
    results = results_for(record)
    arc_of(results, "RESET_B", "recovery_rising")["replaces"] = "RESET_B recovery_falling rise_constraint against D"
    with pytest.raises(LibertyError):
        render_cell(record, results, AREA, FLOP)


@pytest.mark.parametrize("case", ["replacement failed", "no replacement"])
def test_wrong_table_not_written_is_listed_as_wrong(record, case):
    if case == "replacement failed":
        group_of(flop_of(record), "RESET_B", "recovery_rising")["timing_type"] = "recovery_falling"
        results = results_for(record)
        arc_of(results, "RESET_B", "recovery_rising").update(
            status="failed", reason="bisection reached 40 simulations at the 1.5 ns slew"
        )
        wrong = ("RESET_B", "recovery_falling")
    else:
        recovery = copy.deepcopy(group_of(flop_of(record), "RESET_B", "recovery_rising"))
        pin_of(flop_of(record), "D")["timing"].append(recovery)
        results = results_for(record)
        wrong = ("D", "recovery_rising")
    _, omitted = render_cell(record, results, AREA, FLOP)
    (entry,) = [entry for entry in omitted if (entry["pin"], entry["timing_type"]) == wrong]
    assert entry["reason"] != "not built yet"
    assert "wrong arc" in entry["reason"]
