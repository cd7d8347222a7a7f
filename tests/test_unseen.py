import json

import pytest

from ebpulse.characterise import tables
from ebpulse.qa.unseen import UnseenError, judge, main, table_label

PS = 1e-12
NS = 1e-9
INDEX = [0.01 * NS, 0.5 * NS, 1.5 * NS]
CELL = "sky130_fd_sc_hd__dfrtp_1"
# one row that is small at the fast slews and large at the slowest one
PULSE_VALUES = [[20 * PS, 22 * PS, 420 * PS]]
RECOVERY_VALUES = [[-150 * PS, -140 * PS, -120 * PS], [-100 * PS, -90 * PS, -70 * PS], [20 * PS, 30 * PS, 50 * PS]]


def direct_for(index_1, index_2, values, x, y, miss):
    return tables.interpolate(index_1, index_2, values, x, y) - miss


def pulse_points(order=1):
    # the 8 ps miss has the smaller ratio against its 10.65 ps bound, so the 1.8 ps miss against 2 ps is the worst
    points = [
        (0.25 * NS, None, direct_for(INDEX, None, PULSE_VALUES, 0.25 * NS, None, 1.8 * PS)),
        (1.0 * NS, None, direct_for(INDEX, None, PULSE_VALUES, 1.0 * NS, None, 8 * PS)),
        (1.2 * NS, None, direct_for(INDEX, None, PULSE_VALUES, 1.2 * NS, None, 0.5 * PS)),
        (1.4 * NS, None, direct_for(INDEX, None, PULSE_VALUES, 1.4 * NS, None, -3 * PS)),
    ]
    return points[::order]


def recovery_points():
    draws = [(1.2 * NS, 0.3 * NS), (0.2 * NS, 1.1 * NS), (0.7 * NS, 0.7 * NS), (0.05 * NS, 0.05 * NS)]
    return [(x, y, direct_for(INDEX, INDEX, RECOVERY_VALUES, x, y, 1 * PS)) for x, y in draws]


def arc(pin, table, index_2, values, points, status="measured", reason=None):
    return {
        "pin": pin,
        "related_pin": "CLK" if pin == "RESET_B" else pin,
        "timing_type": "recovery_rising" if index_2 is not None else "min_pulse_width",
        "table": table,
        "status": status,
        "reason": reason,
        "index_1_seconds": INDEX,
        "index_2_seconds": index_2,
        "values_seconds": values,
        "unseen": None if points is None else tables.check(INDEX, index_2, values, points),
    }


def pulse_arc(order=1, **changes):
    return dict(arc("CLK", "fall_constraint", None, PULSE_VALUES, pulse_points(order)), **changes)


def recovery_arc(**changes):
    return dict(arc("RESET_B", "rise_constraint", INDEX, RECOVERY_VALUES, recovery_points()), **changes)


def results(*arcs):
    return {"cell": CELL, "corner": "tt_025C_1v80", "netlist": "plain", "arcs": list(arcs)}


def write(folder, name, content):
    path = folder / name
    path.write_text(content if isinstance(content, str) else json.dumps(content))
    return str(path)


# judge


def test_written_tables_that_pass_their_unseen_points():
    lines = judge(results(pulse_arc(), recovery_arc()))
    assert [(line["table"], line["status"], line["passed"]) for line in lines] == [
        (f"{CELL} CLK min_pulse_width fall_constraint", "written", True),
        (f"{CELL} RESET_B recovery_rising rise_constraint", "written", True),
    ]


def test_values_changed_after_the_check_fail():
    changed = [row[:] for row in RECOVERY_VALUES]
    # (1.2 ns, 0.3 ns) lies between index_1 0.5 and 1.5 ns and index_2 0.01 and 0.5 ns
    changed[2][0] += 20 * PS
    table = recovery_arc(values_seconds=changed)
    assert table["unseen"]["passed"] is True
    (line,) = judge(results(table))
    assert line["passed"] is False
    assert line["worst"]["x"] == 1.2 * NS and line["worst"]["y"] == 0.3 * NS
    assert line["worst"]["miss"] > line["worst"]["bound"]


def test_written_table_without_unseen_record_fails():
    with pytest.raises(UnseenError, match=f"{CELL} CLK min_pulse_width fall_constraint is written but was never checked"):
        judge(results(pulse_arc(unseen=None)))


def test_written_table_with_a_failed_unseen_search_only_fails():
    unseen = {"passed": False, "failed_points": [{"x": 1.0 * NS, "y": None, "status": "non_monotonic"}]}
    with pytest.raises(UnseenError, match="never checked"):
        judge(results(pulse_arc(unseen=unseen)))


def test_excluded_table_is_left_out_and_does_not_fail():
    missed = arc("CLK", "fall_constraint", None, PULSE_VALUES, [(1.0 * NS, None, 150 * PS)])
    assert missed["unseen"]["passed"] is False
    reason = "unseen-point check missed: +71.0 ps against a bound of 7.5 ps"
    (line,) = judge(results(dict(missed, status="excluded", reason=reason)))
    assert line["status"] == "left out"
    assert line["passed"] is True
    assert line["reason"] == reason
    assert line["worst"]["miss"] == pytest.approx(71 * PS)


def test_unconstrained_table_is_listed_and_does_not_fail():
    table = pulse_arc(status="unconstrained", reason="the pulse works at the full-ramp width at every slew", unseen=None)
    (line,) = judge(results(table))
    assert line["status"] == "unconstrained" and line["passed"] is True and line["worst"] is None


@pytest.mark.parametrize("order", [1, -1], ids=["worst first", "worst second"])
def test_worst_is_the_largest_ratio(order):
    (line,) = judge(results(pulse_arc(order)))
    assert line["passed"] is True
    assert line["worst"]["x"] == 0.25 * NS
    assert line["worst"]["miss"] == pytest.approx(1.8 * PS)
    assert line["worst"]["bound"] == tables.ABSOLUTE_BOUND


# main


@pytest.mark.parametrize("order", [1, -1], ids=["worst first", "worst second"])
def test_main_prints_the_worst_ratio(tmp_path, capsys, order):
    path = write(tmp_path, "dfrtp_1.json", results(pulse_arc(order)))
    assert main([path]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert printed == [
        f"pass  {CELL} CLK min_pulse_width fall_constraint: written, worst +1.80 ps against 2.00 ps at slews 250.0 ps"
    ]


def test_main_passes_written_and_left_out_tables(tmp_path, capsys):
    missed = arc("CLK", "fall_constraint", None, PULSE_VALUES, [(1.0 * NS, None, 150 * PS)])
    path = write(tmp_path, "dfrtp_1.json", results(recovery_arc(), dict(missed, status="excluded", reason="missed")))
    report = tmp_path / "reports" / "unseen.md"
    assert main([path, "--output", str(report)]) == 0
    printed = capsys.readouterr().out
    assert "left out" in printed
    text = report.read_text()
    assert text.startswith("# Unseen-point check, tt_025C_1v80, plain netlist\n")
    assert "| sky130_fd_sc_hd__dfrtp_1 RESET_B recovery_rising rise_constraint | written |" in text


def test_main_fails_when_one_written_table_misses(tmp_path, capsys):
    changed = [row[:] for row in RECOVERY_VALUES]
    changed[2][0] += 20 * PS
    good = write(tmp_path, "dfstp_2.json", dict(results(pulse_arc()), cell="sky130_fd_sc_hd__dfstp_2"))
    bad = write(tmp_path, "dfrtp_1.json", results(recovery_arc(values_seconds=changed)))
    assert main([good, bad]) == 1
    printed = capsys.readouterr().out.splitlines()
    assert printed[0].startswith("pass  sky130_fd_sc_hd__dfstp_2")
    assert printed[1].startswith(f"FAIL  {CELL} RESET_B recovery_rising rise_constraint: written, worst +")


# delay and slew tables

FF = 1e-15
LOADS = [0.5 * FF, 2.5 * FF, 10 * FF]
# every corner differs
DELAY_VALUES = [[300 * PS, 320 * PS, 390 * PS], [340 * PS, 362 * PS, 431 * PS], [420 * PS, 445 * PS, 517 * PS]]


def delay_arc(misses=(0.0, 0.0, 0.0, 0.0), **changes):
    draws = [(1.2 * NS, 6 * FF), (0.2 * NS, 1.1 * FF), (0.7 * NS, 3 * FF), (0.05 * NS, 0.6 * FF)]
    points = [(x, y, direct_for(INDEX, LOADS, DELAY_VALUES, x, y, miss * PS)) for (x, y), miss in zip(draws, misses)]
    arc = {
        "pin": "Q", "related_pin": "CLK", "timing_type": "rising_edge", "table": "cell_rise", "status": "measured",
        "reason": None, "variable_1": "input_net_transition", "variable_2": "total_output_net_capacitance",
        "index_1_seconds": INDEX, "index_2_farads": LOADS, "values_seconds": DELAY_VALUES,
        "unseen": tables.check(INDEX, LOADS, DELAY_VALUES, points),
    }
    return dict(arc, **changes)


def test_delay_table_checked_along_its_load():
    (line,) = judge(results(delay_arc((1.0, -3.0, 25.0, 0.5))))
    assert (line["table"], line["status"], line["passed"]) == (f"{CELL} Q rising_edge cell_rise", "written", False)
    # at (0.7 ns, 3 fF) the miss of 25 ps is past 5 % of the direct value
    assert (line["worst"]["x"], line["worst"]["y"]) == (0.7 * NS, 3 * FF)
    assert line["worst"]["miss"] == pytest.approx(25 * PS)


def test_delay_interpolation_in_the_last_intervals():
    # hand calculation at 1.2 ns and 6 fF, in the last interval of both axes:
    # index_1 fraction (1.2 - 0.5) / (1.5 - 0.5) = 0.7, index_2 fraction (6 - 2.5) / (10 - 2.5) = 7/15
    # along index_2 at 0.5 ns: 362 + 7/15 * (431 - 362) = 394.2 ps; at 1.5 ns: 445 + 7/15 * (517 - 445) = 478.6 ps
    # along index_1: 394.2 + 0.7 * (478.6 - 394.2) = 453.28 ps
    assert tables.interpolate(INDEX, LOADS, DELAY_VALUES, 1.2 * NS, 6 * FF) == pytest.approx(453.28 * PS)
    (line,) = judge(results(delay_arc()))
    assert line["passed"] is True


def test_main_names_the_load_of_a_delay_table(tmp_path, capsys):
    path = write(tmp_path, "dfrtp_1.json", results(delay_arc((1.0, -3.0, 25.0, 0.5)), recovery_arc()))
    report = tmp_path / "unseen.md"
    assert main([path, "--output", str(report)]) == 1
    printed = capsys.readouterr().out.splitlines()
    # interpolated at (0.7 ns, 3 fF): 362 + 69 / 15 = 366.6 ps and 445 + 72 / 15 = 449.8 ps, then
    # 366.6 + 0.2 * 83.2 = 383.24 ps; direct 383.24 - 25 = 358.24 ps, bound 0.05 * 358.24 = 17.91 ps
    assert printed[0] == (f"FAIL  {CELL} Q rising_edge cell_rise: written, worst +25.00 ps against 17.91 ps "
                          "at slew 700.0 ps, load 3.00 fF")
    assert printed[1].startswith(f"pass  {CELL} RESET_B recovery_rising rise_constraint: written, worst +1.00 ps against 2.00 ps at slews")
    text = report.read_text()
    assert f"| {CELL} Q rising_edge cell_rise | written | +25.00 | 17.91 | slew 700.0 ps, load 3.00 fF |" in text


@pytest.mark.parametrize(
    "changes, words",
    [
        ({"index_2_seconds": LOADS}, "has index_2_seconds"),
        ({"variable_2": "constrained_pin_transition"}, "not those of a delay table"),
    ],
)
def test_main_fails_on_a_garbled_delay_table(tmp_path, capsys, changes, words):
    path = write(tmp_path, "dfrtp_1.json", results(delay_arc(**changes)))
    assert main([path]) == 1
    error = capsys.readouterr().err
    assert path in error and words in error


def test_main_fails_on_a_missing_results_file(tmp_path, capsys):
    assert main([str(tmp_path / "nokit" / "dfrtp_1.json")]) == 1
    assert "dfrtp_1.json" in capsys.readouterr().err


GARBLED = {
    "empty file": "",
    "truncated": '{"cell": "sky130_fd_sc_hd__dfrtp_1", "arcs": [',
    "not json": "ebpulse results\n",
    "no arcs": json.dumps({"cell": CELL}),
    "value not a number": json.dumps(results(pulse_arc(values_seconds=[[20 * PS, "22e-12", 420 * PS]]))),
}


@pytest.mark.parametrize("content", GARBLED.values(), ids=GARBLED.keys())
def test_main_fails_on_a_garbled_results_file(tmp_path, capsys, content):
    path = write(tmp_path, "dfrtp_1.json", content)
    assert main([path]) == 1
    assert capsys.readouterr().err.startswith("ebpulse.qa.unseen: ")


@pytest.mark.parametrize("content", GARBLED.values(), ids=GARBLED.keys())
def test_garbled_results_file_is_named_in_the_error(tmp_path, capsys, content):
    path = write(tmp_path, "dfrtp_1.json", content)
    assert main([path]) == 1
    assert path in capsys.readouterr().err


def test_main_fails_on_an_empty_set_of_tables(tmp_path, capsys):
    path = write(tmp_path, "dfrtp_1.json", results())
    assert main([path]) == 1
    assert "no table to check" in capsys.readouterr().err


def test_label_of_a_gate_names_its_input():
    results = {"cell": "sky130_fd_sc_hd__nand2_1"}
    arc = {"pin": "Y", "related_pin": "B", "timing_type": "combinational", "table": "cell_rise"}
    assert table_label(results, arc) == "sky130_fd_sc_hd__nand2_1 Y combinational cell_rise against B"
    flop = {"pin": "Q", "related_pin": "CLK", "timing_type": "rising_edge", "table": "cell_rise"}
    assert table_label({"cell": "sky130_fd_sc_hd__dfrtp_1"}, flop) == "sky130_fd_sc_hd__dfrtp_1 Q rising_edge cell_rise"


# named points

NAMED_HEADER = "cell,pin,related_pin,timing_type,table,index_1,index_2\n"


def named_file(folder, *lines):
    return write(folder, "named.csv", NAMED_HEADER + "".join(line + "\n" for line in lines))


def test_named_point_of_a_written_table_is_reported_with_its_figures(tmp_path, capsys):
    path = write(tmp_path, "dfrtp_1.json", results(delay_arc((1.0, -3.0, 25.0, 0.5)), recovery_arc()))
    named = named_file(tmp_path, f"{CELL},Q,CLK,rising_edge,cell_rise,0.7e-9,3e-15")
    report = tmp_path / "unseen.md"
    assert main([path, "--named", named, "--output", str(report)]) == 1
    printed = capsys.readouterr().out.splitlines()
    # the hand calculation of the delay table's test above: 383.24 ps written, 358.24 ps direct
    assert printed[1] == (f"FAIL  {CELL} Q rising_edge cell_rise at its named point slew 700.0 ps, load 3.00 fF: "
                          "written 383.24 ps, direct 358.24 ps, miss +25.00 ps against 17.91 ps")
    assert (f"| {CELL} Q rising_edge cell_rise | slew 700.0 ps, load 3.00 fF | 383.24 | 358.24 | +25.00 | 17.91 | fail |"
            in report.read_text())


def test_named_point_within_the_bound_passes(tmp_path, capsys):
    path = write(tmp_path, "dfrtp_1.json", results(delay_arc((1.0, -3.0, 0.5, 0.5))))
    named = named_file(tmp_path, f"{CELL},Q,CLK,rising_edge,cell_rise,1.2e-9,6e-15")
    assert main([path, "--named", named]) == 0
    assert capsys.readouterr().out.splitlines()[1].startswith(f"pass  {CELL} Q rising_edge cell_rise at its named point")


def test_written_table_not_measured_at_its_named_point_fails(tmp_path, capsys):
    path = write(tmp_path, "dfrtp_1.json", results(delay_arc()))
    named = named_file(tmp_path, f"{CELL},Q,CLK,rising_edge,cell_rise,0.9e-9,3e-15")
    assert main([path, "--named", named]) == 1
    assert "not measured at its named point" in capsys.readouterr().err


def test_named_point_of_a_table_that_the_results_lack_fails(tmp_path, capsys):
    path = write(tmp_path, "dfrtp_1.json", results(delay_arc()))
    named = named_file(tmp_path, f"{CELL},Q,CLK,rising_edge,cell_fall,0.7e-9,3e-15")
    assert main([path, "--named", named]) == 1
    assert "holds no table Q/CLK/rising_edge/cell_fall" in capsys.readouterr().err


def test_named_point_of_a_cell_without_results_fails(tmp_path, capsys):
    path = write(tmp_path, "dfrtp_1.json", results(delay_arc()))
    named = named_file(tmp_path, "sky130_fd_sc_hd__inv_1,Y,A,combinational,cell_fall,1.358e-9,5.55e-15")
    assert main([path, "--named", named]) == 1
    assert "no results file holds sky130_fd_sc_hd__inv_1" in capsys.readouterr().err


def test_named_point_of_a_left_out_table_misses_without_failing(tmp_path, capsys):
    arc = delay_arc((1.0, -3.0, 25.0, 0.5), status="excluded", reason="unseen-point check missed")
    path = write(tmp_path, "dfrtp_1.json", results(arc))
    named = named_file(tmp_path, f"{CELL},Q,CLK,rising_edge,cell_rise,0.7e-9,3e-15")
    report = tmp_path / "unseen.md"
    assert main([path, "--named", named, "--output", str(report)]) == 0
    assert capsys.readouterr().out.splitlines()[1].startswith(f"miss  {CELL} Q rising_edge cell_rise at its named point")
    assert "| +25.00 | 17.91 | miss |" in report.read_text()


@pytest.mark.parametrize("text", ["", "cell,table\n", NAMED_HEADER + f"{CELL},Q,CLK,rising_edge,cell_rise,fast,3e-15\n"],
                         ids=["empty", "other header", "word for a slew"])
def test_garbled_named_points_fail(tmp_path, capsys, text):
    path = write(tmp_path, "dfrtp_1.json", results(delay_arc()))
    named = write(tmp_path, "named.csv", text)
    assert main([path, "--named", named]) == 1
    assert capsys.readouterr().err.startswith("ebpulse.qa.unseen: ")
