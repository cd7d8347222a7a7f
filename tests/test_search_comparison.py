import copy
import json

import pytest

from ebpulse.qa.search_comparison import SearchComparisonError, compare_roots, cost, main, markdown

PS = 1e-12
NS = 1e-9
FF = 1e-15
CORNER = "tt_025C_1v80"
CELL = "sky130_fd_sc_hd__dfrtp_1"
INDEX = [0.01 * NS, 0.5 * NS, 1.5 * NS]
REFINED = [0.01 * NS, 0.255 * NS, 0.5 * NS, 1.5 * NS]
LOADS = [0.5 * FF, 5.0 * FF]
RECOVERY = [[-150 * PS, -140 * PS, -120 * PS], [-100 * PS, -90 * PS, -70 * PS], [20 * PS, 30 * PS, 50 * PS]]


def state(passfail, pushout=None):
    return {
        "state": "D=1",
        "status": "found",
        "passfail": {"simulations": passfail, "value": 0.0},
        "pushout": None if pushout is None else {"simulations": pushout, "value": 0.0},
        "reference_delay": None if pushout is None else 320 * PS,
    }


def recovery(index_1=INDEX, values=RECOVERY, status="measured"):
    points = [{"x": x, "y": y, "status": "found", "states": [state(8, 4)]} for x in index_1 for y in INDEX]
    return {"pin": "RESET_B", "related_pin": "CLK", "timing_type": "recovery_rising", "when": None,
            "table": "rise_constraint", "kind": "control", "status": status, "index_1_seconds": index_1,
            "index_2_seconds": INDEX, "values_seconds": values, "points": points}


def delay(values=((330 * PS, 450 * PS), (340 * PS, 460 * PS))):
    points = [{"x": x, "y": y, "status": "found", "states": [{"state": "D=0", "status": "found", "delay": 0.0}]}
              for x in INDEX[:2] for y in LOADS]
    return {"pin": "Q", "related_pin": "CLK", "timing_type": "rising_edge", "when": None, "table": "cell_rise",
            "kind": "delay", "status": "measured", "index_1_seconds": INDEX[:2], "index_2_farads": LOADS,
            "values_seconds": [list(row) for row in values], "points": points}


def results(*arcs, netlist="extracted", cell=CELL, wall=(120.0, 60.0)):
    sessions = [{"name": name, "simulations": 400, "wall_seconds": seconds, "load_seconds": 6.0,
                 "peak_memory_kilobytes": 82000, "from_cache": False, "cache_key": name}
                for name, seconds in zip(("grid", "round_1"), wall)]
    return {"cell": cell, "corner": CORNER, "netlist": netlist, "arcs": list(arcs), "capacitance": {},
            "conditions": {}, "without": [], "session": {"from_cache": False, "load_seconds": 6.0, "sessions": sessions}}


def write(root, content):
    path = root / "results" / CORNER / content["netlist"] / f"{content['cell']}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(content))
    return path


def roots(tmp_path, before, after):
    for name, items in (("before", before), ("after", after)):
        for content in items if isinstance(items, list) else [items]:
            write(tmp_path / name, content)
    return tmp_path / "before", tmp_path / "after"


def shifted(values, row, column, picoseconds):
    changed = copy.deepcopy(values)
    changed[row][column] += picoseconds * PS
    return changed


def compared(tmp_path, before, after, cells=()):
    return compare_roots(*roots(tmp_path, before, after), CORNER, cells)


# tables


def test_equal_tables_have_no_miss(tmp_path):
    summaries, alone, _ = compared(tmp_path, results(recovery(), delay()), results(recovery(), delay()))
    [summary] = summaries
    assert (summary["tables"], summary["points"], summary["one_grid"]) == (2, 13, 0)
    assert summary["largest"] == 0.0 and summary["misses"] == [] and alone == []


@pytest.mark.parametrize("sign", [1, -1])
def test_a_point_just_within_the_tolerance_is_no_miss(tmp_path, sign):
    after = results(recovery(values=shifted(RECOVERY, 1, 2, sign * 0.49)))
    [summary], _, _ = compared(tmp_path, results(recovery()), after)
    assert summary["misses"] == []
    assert summary["largest"] == pytest.approx(0.49)


@pytest.mark.parametrize("sign", [1, -1])
def test_a_point_just_past_the_tolerance_is_a_miss(tmp_path, sign):
    after = results(recovery(values=shifted(RECOVERY, 1, 2, sign * 0.51)))
    [summary], _, _ = compared(tmp_path, results(recovery()), after)
    [miss] = summary["misses"]
    assert (miss["x"], miss["y"]) == (INDEX[1], INDEX[2])
    assert miss["before"] == pytest.approx(-70.0)
    assert miss["difference"] == pytest.approx(sign * 0.51)


@pytest.mark.parametrize("order", [1, -1])
def test_the_largest_difference_is_the_greatest_magnitude(tmp_path, order):
    first, second = (0.3, -0.45)[::order]
    after = results(recovery(values=shifted(shifted(RECOVERY, 0, 0, first), 2, 1, second)))
    [summary], _, _ = compared(tmp_path, results(recovery()), after)
    assert summary["largest"] == pytest.approx(0.45)


def test_a_delay_table_past_the_tolerance_is_a_miss_at_its_load(tmp_path):
    after = results(delay(values=((330 * PS, 450.6 * PS), (340 * PS, 460 * PS))))
    [summary], _, _ = compared(tmp_path, results(delay()), after)
    [miss] = summary["misses"]
    assert miss["y"] == LOADS[1] and miss["difference"] == pytest.approx(0.6)


def test_a_refined_index_in_one_run_only_is_counted_not_missed(tmp_path):
    refined = [RECOVERY[0], [-120 * PS, -110 * PS, -95 * PS]] + RECOVERY[1:]
    [summary], _, _ = compared(tmp_path, results(recovery()), results(recovery(index_1=REFINED, values=refined)))
    assert (summary["points"], summary["one_grid"]) == (9, 3)
    assert summary["misses"] == []


@pytest.mark.parametrize("statuses", [("measured", "failed"), ("failed", "measured")])
def test_a_table_measured_in_one_run_only_is_a_miss(tmp_path, statuses):
    before, after = (results(recovery(status=status)) for status in statuses)
    [summary], _, _ = compared(tmp_path, before, after)
    [miss] = summary["misses"]
    assert miss["note"] == f"{statuses[0]} before and {statuses[1]} after"
    assert summary["tables"] == 0


def test_a_cell_in_one_root_only_is_not_compared(tmp_path):
    other = results(delay(), cell="sky130_fd_sc_hd__inv_1")
    summaries, alone, _ = compared(tmp_path, [results(recovery()), other], results(recovery()))
    assert [item["cell"] for item in summaries] == [CELL]
    assert alone == [("extracted", "sky130_fd_sc_hd__inv_1", "before")]


# cost


def test_cost_against_a_hand_count():
    table = recovery()
    table["points"] = [{"x": INDEX[0], "y": INDEX[0], "states": [state(7, 5)]},
                       {"x": INDEX[1], "y": INDEX[0], "states": [state(9, 3)]}]
    figures = cost(results(table, delay()))
    assert figures["points"] == 2
    # 7 and 9 pass-fail, 5 and 3 push-out each with one reference run
    assert (figures["passfail"], figures["pushout"], figures["per_table"]) == (8.0, 5.0, 26.0)
    assert (figures["sessions"], figures["simulations"], figures["core_seconds"], figures["load_seconds"]) == (2, 800, 180.0, 12.0)


def test_a_cell_without_constraint_tables_has_no_search_figures():
    figures = cost(results(delay()))
    assert (figures["points"], figures["passfail"], figures["pushout"], figures["per_table"]) == (0, None, None, None)


# inputs that must fail


def test_a_named_cell_missing_from_one_root_fails(tmp_path):
    before, after = roots(tmp_path, results(recovery()), results(recovery(), cell="sky130_fd_sc_hd__dfstp_2"))
    with pytest.raises(SearchComparisonError, match=f"missing results file of the after run: .*{CELL}.json"):
        compare_roots(before, after, CORNER, [CELL])


def test_a_missing_results_file_fails(tmp_path):
    before, after = roots(tmp_path, results(recovery()), results(recovery()))
    (after / "results" / CORNER / "extracted" / f"{CELL}.json").unlink()
    (after / "results" / CORNER / "extracted" / f"{CELL}.json").symlink_to(tmp_path / "gone.json")
    with pytest.raises(SearchComparisonError, match="missing results file"):
        compare_roots(before, after, CORNER)


def test_a_garbled_results_file_fails(tmp_path):
    before, after = roots(tmp_path, results(recovery()), results(recovery()))
    (after / "results" / CORNER / "extracted" / f"{CELL}.json").write_text('{"cell": ')
    with pytest.raises(SearchComparisonError, match="is not valid JSON"):
        compare_roots(before, after, CORNER)


def test_values_that_do_not_fill_the_grid_fail(tmp_path):
    with pytest.raises(SearchComparisonError, match="values do not fill its indexes"):
        compared(tmp_path, results(recovery()), results(recovery(values=RECOVERY[:2])))


def test_a_measured_table_without_a_value_fails(tmp_path):
    with pytest.raises(SearchComparisonError, match="holds the value None"):
        compared(tmp_path, results(recovery(values=[RECOVERY[0], [None] * 3, RECOVERY[2]])), results(recovery()))


def test_an_index_without_a_value_fails(tmp_path):
    with pytest.raises(SearchComparisonError, match="its indexes hold None"):
        compared(tmp_path, results(recovery()), results(recovery(index_1=[INDEX[0], None, INDEX[2]])))


def test_a_root_without_results_fails(tmp_path):
    before, _ = roots(tmp_path, results(recovery()), [])
    with pytest.raises(SearchComparisonError, match="no results of tt_025C_1v80"):
        compare_roots(before, tmp_path / "after", CORNER)


# command line


def run(tmp_path, before, after, *extra):
    output = tmp_path / "comparison.md"
    before_root, after_root = roots(tmp_path, before, after)
    code = main(["--before", str(before_root), "--after", str(after_root), "--corner", CORNER, "--output", str(output),
                 "--command", "make compare", *extra])
    return code, output


def test_the_report_lists_a_miss_by_name_and_exits_zero(tmp_path):
    code, output = run(tmp_path, results(recovery()), results(recovery(values=shifted(RECOVERY, 2, 0, -0.8)), wall=(60.0, 30.0)))
    text = output.read_text()
    assert code == 0
    assert text.index("## Tables") < text.index("## Misses") < text.index("## Cost")
    assert "`make compare` compared the results under" in text
    assert (f"- {CELL}, extracted, RESET_B against CLK, recovery_rising rise_constraint, at related slew 1500.000 ps, "
            "constrained slew 10.000 ps: before 20.000 ps, after 19.200 ps, difference -0.800 ps") in text
    assert f"| extracted | {CELL} | after | 2 | 12.00 | 90.0 | 800 | 9 | 8.0 | 5.0 | 117.0 | 2.00 |" in text


def test_the_command_fails_on_a_garbled_file(tmp_path, capsys):
    garbled = results(recovery())
    del garbled["session"]["sessions"][0]["wall_seconds"]
    code, output = run(tmp_path, results(recovery()), garbled)
    assert code == 1 and not output.exists()
    assert "not a results file" in capsys.readouterr().err


def test_runs_are_described_in_the_report():
    text = markdown("b", "a", "tt_025C_1v80", "command", [], [], [], [("before", "make -j4 on commit 4c13fba")])
    assert "| before | make -j4 on commit 4c13fba |" in text


@pytest.mark.parametrize("run", ["during=make", "before=", "make -j4"])
def test_a_garbled_run_description_fails(tmp_path, run, capsys):
    assert main(["--before", str(tmp_path), "--after", str(tmp_path), "--corner", "tt_025C_1v80",
                 "--output", str(tmp_path / "report.md"), "--command", "c", "--run", run]) == 1
    assert "give before=TEXT or after=TEXT" in capsys.readouterr().err
