import bisect
import json
import math
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from ebpulse.design import counter, mapping
from ebpulse.design.path_report import KINDS, failures, gated, load_record, worst
from ebpulse.design.paths import (
    arcs_of,
    cell_delay_sum,
    compare,
    distinct,
    flop_cause,
    gate_cause,
    main,
    parse_arrivals,
    queries,
    settled,
    timed_paths,
)
from ebpulse.design.transistor import PathsError, bits, crossings, net_names, read_waves
from ebpulse.views.liberty_cells import Arc, Cell, Library, Table, read_library
from ebpulse.views.sdf_writer import read_slews
from ebpulse.views.verilog import read_netlist

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "paths"
WAVES = CASES / "waves.txt"
ARRIVALS = CASES / "arrivals.txt"
ASSIGNS = CASES / "assigns.v"
COMMITTED = ROOT / "liberty" / "extracted" / "ebpulse__tt_025C_1v80.lib"
RESET_FLOP = "sky130_fd_sc_hd__dfrtp_1"
INVERTER = "sky130_fd_sc_hd__inv_1"
NAND = "sky130_fd_sc_hd__nand2_1"
NODES = ["n_clk", "n_count_0"]
# a swapped edge or a factor of 2 moves a cell by tens of picoseconds
CELL_BOUND_NS = 0.001

NAND_ARCS = [("A", "negative_unate", (True, False)), ("B", "negative_unate", (True, False))]
NAND_FUNCTION = "(!A) | (!B)"
GATE = {"instance": "_19_", "cell": NAND, "pins": {"A": "n_count_0", "B": "n_count_1", "Y": "n_03"}}
FLOP_ARCS = [("CLK", "rising_edge", (True, False)), ("RESET_B", "positive_unate", (False,))]
FLOP = {"instance": "_32_", "cell": RESET_FLOP,
        "pins": {"CLK": "n_clk", "D": "n_13_0", "Q": "n_count_0", "RESET_B": "n_reset_n"}}
CLOCK_POINTS = [["_32_/CLK", "rise"], ["_32_/Q", "rise"], ["_15_/A", "rise"], ["_15_/Y", "fall"], ["_32_/D", "fall"]]
RESET_POINTS = [["_32_/RESET_B", "fall"], ["_32_/Q", "fall"]]


def waves_with(tmp_path, number, line):
    lines = WAVES.read_text().splitlines()
    lines[number - 1] = line
    path = tmp_path / "waves.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def module_of(text):
    return read_netlist(text, "assigns.v")["counter"]


def with_assign(line):
    return ASSIGNS.read_text().replace("endmodule", f"  {line}\nendmodule")


def event(points, arrival, launch="clk", launch_edge="rise", glitch=False):
    return {"kind": KINDS[0] if launch == "clk" else KINDS[2], "launch": launch, "launch_edge": launch_edge,
            "points": points, "time_ns": 2.0 + arrival, "arrival_ns": arrival, "glitch": glitch}


def key(item):
    return (item["launch"], item["launch_edge"], tuple(map(tuple, item["points"])))


def row(path, error, glitch=False):
    return {"path": path, "kind": KINDS[0], "points": CLOCK_POINTS, "arrival_ns": 0.5,
            "timed_ns": 0.5 * (1 + error / 100), "error_pct": error, "glitch": glitch}


def record(netlist, rows):
    return {
        "netlist": netlist,
        "liberty": f"liberty/{netlist}/ebpulse__tt_025C_1v80.lib",
        "corner": "tt_025C_1v80",
        "stated": {"clock_period": 10.0, "input_transition": 0.1, "output_load": 0.005, "reset_arrival": 0.5,
                   "reset_pulse_width": 0.5},
        "rows": rows,
        "hand": {"path": "p1", "points": CLOCK_POINTS, "cell_delay_sum_ns": 0.475138, "timed_ns": 0.475014},
    }


def without(mapping, name):
    return {key: value for key, value in mapping.items() if key != name}


def saved(tmp_path, name, content):
    path = tmp_path / name
    path.write_text(content if isinstance(content, str) else json.dumps(content))
    return path


def report(tmp_path, *paths):
    return main(["report", "--output", str(tmp_path / "paths.md"), "--command", "make check-paths", *map(str, paths)])


def bilinear(index_1, index_2, values, x, y):
    """A table's value interpolated in the test, between the two points of each index around x and y."""
    row_at = min(bisect.bisect_right(index_1, x), len(index_1) - 1) - 1
    column_at = min(bisect.bisect_right(index_2, y), len(index_2) - 1) - 1
    fx = (x - index_1[row_at]) / (index_1[row_at + 1] - index_1[row_at])
    fy = (y - index_2[column_at]) / (index_2[column_at + 1] - index_2[column_at])
    low = values[row_at][column_at] + fx * (values[row_at + 1][column_at] - values[row_at][column_at])
    high = values[row_at][column_at + 1] + fx * (values[row_at + 1][column_at + 1] - values[row_at][column_at + 1])
    return low + fy * (high - low)


def delay_table(library, cell, pin, related, name):
    (cell_group,) = [group for group in library.get_groups("cell") if group.args[0] == cell]
    (pin_group,) = [group for group in cell_group.get_groups("pin") if group.args[0] == pin]
    (timing,) = [group for group in pin_group.get_groups("timing") if group["related_pin"] == related]
    table = timing.get_group(name)
    return list(table.get_array("index_1")[0]), list(table.get_array("index_2")[0]), table.get_array("values").tolist()


def toggling_flop(text):
    """The flop whose Q drives the inverter that feeds its own D, and that inverter."""
    module = module_of(text)
    names = net_names(text, module, "mapped.v")

    def net(instance, pin):
        return names.get(instance.connections[pin], instance.connections[pin])

    (found,) = [(flop.name, inverter.name) for flop in module.instances if flop.cell == RESET_FLOP
                for inverter in module.instances if inverter.cell == INVERTER
                and net(inverter, "A") == net(flop, "Q") and net(inverter, "Y") == net(flop, "D")]
    return found


# crossings

def test_rising_and_falling_crossings_between_samples():
    found = crossings([0.0, 1e-12, 2e-12, 4e-12], [0.0, 0.5, 1.5, 0.0], 0.9)
    assert [rising for _, rising in found] == [True, False]
    assert found[0][0] == pytest.approx(1.4e-12, rel=1e-12)
    # the fall in the last interval, 0.6 V of its 1.5 V into its 2 ps
    assert found[1][0] == pytest.approx(2.8e-12, rel=1e-12)


def test_sample_at_the_level_is_one_crossing_at_its_time():
    assert crossings([0.0, 1e-12, 2e-12], [0.0, 0.9, 1.8], 0.9) == [(1e-12, True)]
    assert crossings([0.0, 1e-12, 2e-12], [1.8, 0.9, 0.0], 0.9) == [(1e-12, False)]


def test_wave_on_one_side_of_the_level_has_no_crossing():
    assert crossings([0.0, 1e-12, 2e-12], [0.1, 0.8, 0.2], 0.9) == []


# waveforms

def test_waves_of_two_nodes_read_by_column():
    waves = read_waves(WAVES, NODES)
    assert waves["n_clk"] == ([0.0, 1e-12, 2e-12, 3e-12, 4e-12], [0.0, 0.0, 0.9, 1.8, 1.8])
    assert waves["n_count_0"][1] == [1.8, 1.8, 1.8, 0.9, 0.0]


def test_missing_waves_fail(tmp_path):
    with pytest.raises(PathsError, match="missing waveforms: .*waves.txt"):
        read_waves(tmp_path / "waves.txt", NODES)


@pytest.mark.parametrize("number, line, message", [
    (3, "2.0e-12 0.9 2.0e-12", r"waves.txt:3: 3 columns where 4 were written"),
    (2, "1.0e-12 0.0 1.0e-12 1.8V", r"waves.txt:2: a column is not a number"),
    (2, "1.0e-12 0.0 1.5e-12 1.8", r"waves.txt:2: the columns give different times"),
    (3, "1.0e-12 0.9 1.0e-12 1.8", r"waves.txt:3: time does not increase"),
], ids=["wrong number of columns", "not a number", "different times", "time not increasing"])
def test_garbled_waves_fail(tmp_path, number, line, message):
    with pytest.raises(PathsError, match=message):
        read_waves(waves_with(tmp_path, number, line), NODES)


def test_waves_of_one_sample_fail(tmp_path):
    path = saved(tmp_path, "waves.txt", WAVES.read_text().splitlines()[0] + "\n")
    with pytest.raises(PathsError, match="waves.txt: fewer than two samples"):
        read_waves(path, NODES)


# nets

def test_bit_range_single_bit_and_whole_bus():
    declarations = module_of(ASSIGNS.read_text()).declarations
    assert bits("_13_[3:1]", declarations, "assigns.v") == ["_13_[3]", "_13_[2]", "_13_[1]"]
    assert bits("_13_[0]", declarations, "assigns.v") == ["_13_[0]"]
    assert bits("count", declarations, "assigns.v") == ["count[3]", "count[2]", "count[1]", "count[0]"]
    assert bits("_00_", declarations, "assigns.v") == ["_00_"]


def test_joined_nets_take_the_port_name():
    text = ASSIGNS.read_text()
    names = net_names(text, module_of(text), "assigns.v")
    assert {net: names[net] for net in ("_13_[3]", "_13_[1]", "count[1]")} == {
        "_13_[3]": "count[3]", "_13_[1]": "count[1]", "count[1]": "count[1]",
    }
    assert names["_14_[0]"] == "_13_[0]"
    assert "count[0]" not in names


def test_whole_bus_assign_joins_through_to_the_port():
    text = with_assign("assign _14_ = _13_;")
    names = net_names(text, module_of(text), "assigns.v")
    assert names["_14_[2]"] == "count[2]"
    assert names["_14_[0]"] == names["_13_[0]"] == "_13_[0]"


def test_assign_of_unequal_widths_fails():
    text = with_assign("assign _14_[3:1] = count[2:1];")
    with pytest.raises(PathsError, match=r"assigns.v:13: an assign of 2 bits to 3"):
        net_names(text, module_of(text), "assigns.v")


@pytest.mark.parametrize("line", ["assign _00_ = carry;", "assign _14_[3:1] = counts[3:1];"],
                         ids=["whole name", "bit select"])
def test_assign_of_undeclared_net_fails(line):
    text = with_assign(line)
    with pytest.raises(PathsError, match=r"assigns.v:13: '(carry|counts)'"):
        net_names(text, module_of(text), "assigns.v")


# causes

@pytest.mark.parametrize("first, second", [("A", "B"), ("B", "A")])
def test_nand_output_rise_is_caused_by_the_first_input_to_fall(first, second):
    net_events = {GATE["pins"][first]: [(1e-9, False)], GATE["pins"][second]: [(2e-9, False)]}
    initial = {"n_count_0": True, "n_count_1": True}
    assert gate_cause(NAND_ARCS, NAND_FUNCTION, GATE, net_events, initial, 3e-9, True) == (1e-9, False, first)


@pytest.mark.parametrize("first, second", [("A", "B"), ("B", "A")])
def test_nand_output_fall_is_caused_by_the_last_input_to_rise(first, second):
    net_events = {GATE["pins"][first]: [(1e-9, True)], GATE["pins"][second]: [(2e-9, True)]}
    initial = {"n_count_0": False, "n_count_1": False}
    assert gate_cause(NAND_ARCS, NAND_FUNCTION, GATE, net_events, initial, 3e-9, False) == (2e-9, True, second)


def test_nand_output_event_that_no_input_explains_has_no_cause():
    initial = {"n_count_0": True, "n_count_1": True}
    net_events = {"n_count_0": [(4e-9, False)], "n_count_1": []}
    assert gate_cause(NAND_ARCS, NAND_FUNCTION, GATE, net_events, initial, 3e-9, True) is None


@pytest.mark.parametrize("clock, reset, cause", [
    (1e-9, 2e-9, (2e-9, False, "RESET_B")),
    (2e-9, 1e-9, (2e-9, True, "CLK")),
], ids=["reset later", "clock later"])
def test_flop_output_fall_is_caused_by_the_later_of_clock_rise_and_reset_fall(clock, reset, cause):
    net_events = {"n_clk": [(clock, True)], "n_reset_n": [(reset, False)]}
    assert flop_cause(FLOP_ARCS, FLOP, net_events, 3e-9, False) == cause


def test_reset_fall_does_not_explain_a_rising_flop_output():
    net_events = {"n_clk": [(1e-9, True), (1.5e-9, False)], "n_reset_n": [(2e-9, False)]}
    assert flop_cause(FLOP_ARCS, FLOP, net_events, 3e-9, True) == (1e-9, True, "CLK")


def test_clear_arc_moves_the_flop_output_only_down():
    def timing(related, timing_type, sense, tables):
        return {"related_pin": related, "timing_type": timing_type, "timing_sense": sense,
                "tables": dict.fromkeys(tables, {})}

    structure = {"sequential": {"ff": "IQ"}, "pins": [
        {"name": "CLK", "attributes": {"direction": "input"}, "timing": []},
        {"name": "Q", "attributes": {"direction": "output"}, "timing": [
            timing("CLK", "rising_edge", "non_unate", ("cell_rise", "cell_fall", "rise_transition")),
            timing("RESET_B", "clear", "positive_unate", ("cell_fall", "fall_transition")),
        ]},
    ]}
    arcs = arcs_of({"cells": {RESET_FLOP: structure}}, RESET_FLOP)
    assert arcs == {"Q": (FLOP_ARCS, None)}


# settled transitions

LAUNCHES = [10e-9, 20e-9]


def test_odd_count_between_launches_keeps_its_last_crossing():
    assert settled([(11e-9, True), (12e-9, False), (13e-9, True)], LAUNCHES) == {2}


def test_even_count_between_launches_keeps_none():
    assert settled([(11e-9, True), (12e-9, False)], LAUNCHES) == set()


def test_crossings_between_other_launches_are_judged_apart():
    found = [(11e-9, True), (21e-9, False), (22e-9, True), (23e-9, False)]
    assert settled(found, LAUNCHES) == {0, 3}
    assert settled(found[:3], LAUNCHES) == {0}


# OpenSTA

def test_distinct_paths_are_named_once_and_queried_from_their_start():
    clock, reset = event(CLOCK_POINTS, 0.5), event(RESET_POINTS, 0.25, launch="reset_n", launch_edge="fall")
    names = distinct([reset, clock, dict(clock, arrival_ns=0.51)])
    assert names == {key(clock): "p1", key(reset): "p2"}
    # a clock path starts at the flop's clock pin, a reset path at the port
    assert queries(names).splitlines() == [
        "path p1 _32_/CLK rise {_32_/Q rise _15_/A rise _15_/Y fall _32_/D fall}",
        "path p2 reset_n fall {_32_/RESET_B fall _32_/Q fall}",
    ]


def test_arrivals_of_captured_output():
    assert parse_arrivals(ARRIVALS.read_text(), {"p1", "p2"}, "opensta.log") == {"p1": 0.475014, "p2": 0.702311}


@pytest.mark.parametrize("old, new, message", [
    ("ebpulse end\n", "", r"opensta.log: OpenSTA's output has no end line"),
    ("p2 0.702311", "p2 none", r"opensta.log:2: OpenSTA found no path p2"),
    ("p2 0.702311", "p2 0.70x", r"opensta.log:2: the arrival of p2 is '0.70x'"),
    ("p2 0.702311", "p2 nan", r"opensta.log:2: the arrival of p2 is 'nan'"),
    ("p2 0.702311", "p3 0.702311", r"opensta.log:2: OpenSTA timed p3, which was not asked for"),
    ("p2 0.702311", "p1 0.702311", r"opensta.log:2: p1 is timed twice"),
    ("ebpulse path p2 0.702311\n", "", r"opensta.log: OpenSTA gave no arrival of p2$"),
    ("ebpulse end", "Error: counter.v line 3, syntax error\nebpulse end", r"opensta.log:3: Error: counter.v line 3"),
], ids=["no end line", "none", "not a number", "not finite", "not asked for", "given twice", "not given", "error"])
def test_garbled_arrivals_fail(old, new, message):
    text = ARRIVALS.read_text()
    assert old in text
    with pytest.raises(PathsError, match=message):
        parse_arrivals(text.replace(old, new), {"p1", "p2"}, "opensta.log")


# comparison

def test_error_is_opensta_less_ngspice_over_ngspice():
    clock, reset = event(CLOCK_POINTS, 0.5), event(RESET_POINTS, 0.25, launch="reset_n", launch_edge="fall")
    rows = compare([clock, reset], {key(clock): "p1", key(reset): "p2"}, {"p1": 0.46, "p2": 0.8}, 0.5)
    assert [row["path"] for row in rows] == ["p1", "p2"]
    assert rows[0]["error_pct"] == pytest.approx(-8.0, rel=1e-12)
    # OpenSTA counts a reset path from the clock edge, reset_n's stated 0.5 ns before reset_n falls
    assert rows[1]["timed_ns"] == pytest.approx(0.3, rel=1e-12)
    assert rows[1]["error_pct"] == pytest.approx(20.0, rel=1e-12)


@pytest.mark.parametrize("arrival", [0.0, -0.01])
def test_arrival_of_zero_or_less_fails(arrival):
    clock = event(CLOCK_POINTS, arrival)
    with pytest.raises(PathsError, match=rf"the event at {2.0 + arrival:.4f} ns comes {arrival:.4f} ns after its launch"):
        compare([clock], {key(clock): "p1"}, {"p1": 0.46}, 0.5)


@pytest.mark.parametrize("errors, chosen", [
    ((5.0, -8.0), -8.0), ((-8.0, 5.0), -8.0), ((8.0, -5.0), 8.0), ((-5.0, 8.0), 8.0),
])
def test_worst_is_the_larger_error_in_magnitude(errors, chosen):
    assert worst([row(f"p{number}", error) for number, error in enumerate(errors, start=1)])["error_pct"] == chosen


@pytest.mark.parametrize("timed", [0.55005, 0.44995], ids=["above", "below"])
def test_settled_transition_just_past_the_bound_fails(timed):
    clock = event(CLOCK_POINTS, 0.5)
    rows = compare([clock], {key(clock): "p1"}, {"p1": timed}, 0.5)
    ((_, least),) = failures([record("extracted", rows)])
    assert abs(least["error_pct"]) == pytest.approx(10.01, rel=1e-9)


@pytest.mark.parametrize("timed", [0.54995, 0.45005], ids=["above", "below"])
def test_settled_transition_just_within_the_bound_passes(timed):
    clock = event(CLOCK_POINTS, 0.5)
    rows = compare([clock], {key(clock): "p1"}, {"p1": timed}, 0.5)
    assert failures([record("extracted", rows)]) == []


def test_glitch_past_the_bound_does_not_fail():
    rows = [row("p1", 1.0), row("p2", 50.0, glitch=True)]
    assert gated(rows) == rows[:1]
    assert failures([record("extracted", rows)]) == []


# records and report

def test_missing_record_fails(tmp_path, capsys):
    assert report(tmp_path, tmp_path / "paths.json") == 1
    assert "missing paths file" in capsys.readouterr().err


def test_garbled_json_fails(tmp_path, capsys):
    assert report(tmp_path, saved(tmp_path, "paths.json", '{"netlist": "extracted", "rows": [')) == 1
    assert "paths.json is not valid JSON" in capsys.readouterr().err


@pytest.mark.parametrize("content, message", [
    (without(record("extracted", [row("p1", 1.0)]), "rows"), "has no 'rows'"),
    (record("extracted", [without(row("p1", 1.0), "error_pct")]), "a row has no 'error_pct'"),
    (record("extracted", [row("p1", math.nan)]), "path p1 has the error nan"),
    (record("extracted", [row("p1", math.inf)]), "path p1 has the error inf"),
    (record("extracted", [row("p1", 50.0, glitch=True)]), "holds no settled transition"),
    (dict(record("extracted", [row("p1", 1.0)]), hand={"path": "p1"}), "'cell_delay_sum_ns'"),
], ids=["without rows", "row without error", "error not a number", "infinite error", "glitches only",
        "hand without its sum"])
def test_garbled_record_fails(tmp_path, capsys, content, message):
    path = saved(tmp_path, "paths.json", content)
    with pytest.raises(PathsError, match=message):
        load_record(path)
    assert report(tmp_path, path) == 1
    assert message in capsys.readouterr().err


def test_records_within_the_bound_pass(tmp_path, capsys):
    extracted = saved(tmp_path, "extracted.json", record("extracted", [row("p1", 1.0), row("p2", 30.0, glitch=True)]))
    plain = saved(tmp_path, "plain.json", record("plain", [row("p1", -9.5)]))
    assert report(tmp_path, extracted, plain) == 0
    assert capsys.readouterr().err == ""
    text = (tmp_path / "paths.md").read_text()
    assert "| extracted | 1 | 1 | +1.00 | p1 | 1 |" in text
    assert "| plain | 1 | 1 | -9.50 | p1 | 0 |" in text
    assert "`make check-paths`" in text


def test_record_past_the_bound_names_its_path(tmp_path, capsys):
    extracted = saved(tmp_path, "extracted.json", record("extracted", [row("p1", 1.0)]))
    plain = saved(tmp_path, "plain.json", record("plain", [row("p1", 2.0), row("p3", -12.5)]))
    assert report(tmp_path, extracted, plain) == 1
    assert capsys.readouterr().err.splitlines() == [
        "ebpulse.design.paths: plain: path p3 lies -12.50 % from ngspice, past the bound of 10 %",
    ]
    assert "| plain | 2 | 2 | -12.50 | p3 | 0 |" in (tmp_path / "paths.md").read_text()


# hand calculation

def case_library():
    variables = ("input_net_transition", "total_output_net_capacitance")
    fall = Table(variables, [0.01, 0.1, 0.5], [0.001, 0.01, 0.05],
                 [[0.01, 0.02, 0.06], [0.03, 0.05, 0.11], [0.07, 0.12, 0.25]], "cell_fall of the case")
    rise = Table(variables, fall.index_1, fall.index_2, [[2 * value for value in values] for values in fall.values],
                 "cell_rise of the case")
    arc = Arc("Y", "A", "combinational", "negative_unate", {"cell_rise": rise, "cell_fall": fall}, "Y against A")
    cell = Cell(INVERTER, {"A": "input", "Y": "output"}, [arc])
    return Library(Path("case.lib"), "1ns", 1e-9, 1e-12, {INVERTER: cell})


CASE_SLEWS = {
    ("_15_", "A"): (2, {"rise_transition": 0.4, "fall_transition": 0.2, "load": None}),
    ("_15_", "Y"): (3, {"rise_transition": 0.05, "fall_transition": 0.04, "load": 0.02}),
}


def test_cell_delay_sum_off_the_grid_in_the_last_interval():
    points = [("_15_/A", "rise"), ("_15_/Y", "fall")]
    # three quarters into the last slew interval, a quarter into the last load interval
    by_hand = 0.25 * 0.75 * 0.05 + 0.25 * 0.25 * 0.11 + 0.75 * 0.75 * 0.12 + 0.75 * 0.25 * 0.25
    assert by_hand == pytest.approx(0.130625, rel=1e-12)
    assert cell_delay_sum(points, {"_15_": INVERTER}, case_library(), CASE_SLEWS) == pytest.approx(by_hand, rel=1e-12)


def test_cell_delay_sum_without_a_load_fails():
    slews = dict(CASE_SLEWS)
    slews[("_15_", "Y")] = (3, dict(slews[("_15_", "Y")][1], load=None))
    with pytest.raises(PathsError, match="OpenSTA gave no rise slew of _15_/A or no load of _15_/Y"):
        cell_delay_sum([("_15_/A", "rise"), ("_15_/Y", "fall")], {"_15_": INVERTER}, case_library(), slews)


@pytest.mark.opensta
def test_flop_toggle_path_against_cell_delays_by_hand(tmp_path):
    folder = tmp_path / "extracted"
    mapping.map_design(counter.DESIGN, COMMITTED, counter.TOP, folder)
    netlist = folder / "mapped.v"
    pins = {(pin["instance"], pin["pin"]): pin for pin in counter.write_slews(COMMITTED, netlist, folder / "slews.csv")}
    flop, inverter = toggling_flop(netlist.read_text())
    points = ((f"{flop}/CLK", "rise"), (f"{flop}/Q", "rise"), (f"{inverter}/A", "rise"), (f"{inverter}/Y", "fall"),
              (f"{flop}/D", "fall"))
    arrival = timed_paths(COMMITTED, netlist, {("clk", "rise", points): "p1"}, folder)["p1"]

    # the two tables at OpenSTA's slews and loads
    library = parse_liberty(COMMITTED.read_text())
    clock = pins[(flop, "CLK")]["rise_transition"]
    q_load, y_load = pins[(flop, "Q")]["load"], pins[(inverter, "Y")]["load"]
    flop_rise = bilinear(*delay_table(library, RESET_FLOP, "Q", "CLK", "cell_rise"), clock, q_load)
    inverter_fall = bilinear(*delay_table(library, INVERTER, "Y", "A", "cell_fall"), pins[(inverter, "A")]["rise_transition"], y_load)
    assert abs(flop_rise + inverter_fall - arrival) <= 2 * CELL_BOUND_NS

    # a swapped edge at both cells
    flop_fall = bilinear(*delay_table(library, RESET_FLOP, "Q", "CLK", "cell_fall"), clock, q_load)
    inverter_rise = bilinear(*delay_table(library, INVERTER, "Y", "A", "cell_rise"), pins[(inverter, "A")]["fall_transition"], y_load)
    assert abs(flop_fall + inverter_rise - arrival) > 2 * CELL_BOUND_NS

    cells = read_library(COMMITTED, [RESET_FLOP, INVERTER])
    total = cell_delay_sum(points, {flop: RESET_FLOP, inverter: INVERTER}, cells, read_slews(folder / "slews.csv"))
    assert total == pytest.approx(flop_rise + inverter_fall, abs=1e-9)
