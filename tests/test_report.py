import copy
import csv
import json
from pathlib import Path

import pytest

from ebpulse.qa import comparison
from ebpulse.conventions import conventions
from ebpulse.qa.comparison import ReportError, arc_summary, class_summary, compare

CASES = Path(__file__).parent / "cases" / "report"
CONVENTIONS = CASES / "conventions_tt_025C_1v80.json"
RESULTS = CASES / "results_dfrtp_1.json"
CELL = "sky130_fd_sc_hd__dfrtp_1"
DELAY_CASES = Path(__file__).parent / "cases" / "delay"
DELAY_RESULTS = DELAY_CASES / "results_dfrtp_1.json"
QA_CASES = Path(__file__).parent / "cases" / "qa" / "base"


def load(path):
    return json.loads(Path(path).read_text())


def entry(rows, timing_type, related_slew_ps, constrained_slew_ps):
    [row] = [
        row
        for row in rows
        if row["timing_type"] == timing_type
        and row["related_slew_ps"] == pytest.approx(related_slew_ps)
        and row["constrained_slew_ps"] == pytest.approx(constrained_slew_ps)
    ]
    return row


def saved(tmp_path, name, content):
    path = tmp_path / name
    path.write_text(json.dumps(content))
    return path


# compare


def test_optimistic_entry_matches_hand_calculation():
    # the cell needs 50 ps more than the shipped -0.2 ns, a quarter of its magnitude
    row = entry(compare(load(CONVENTIONS), load(RESULTS)), "recovery_rising", 10.0, 10.0)
    assert row["kit_ps"] == pytest.approx(-200.0)
    assert row["own_ps"] == pytest.approx(-150.0)
    assert row["error_ps"] == pytest.approx(50.0)
    assert row["error_pct"] == pytest.approx(25.0)


def test_pessimistic_entry_is_negative():
    row = entry(compare(load(CONVENTIONS), load(RESULTS)), "recovery_rising", 10.0, 500.0)
    assert row["error_ps"] == pytest.approx(-20.0)
    assert row["error_pct"] == pytest.approx(20.0)


def test_percentage_on_shipped_magnitude():
    rows = compare(load(CONVENTIONS), load(RESULTS))
    # measured -310 ps against shipped -300 ps is 10 of 300
    assert entry(rows, "recovery_rising", 500.0, 10.0)["error_pct"] == pytest.approx(3.333333)
    # measured 70 ps against shipped 50 ps is 20 of 50
    assert entry(rows, "recovery_rising", 500.0, 500.0)["error_pct"] == pytest.approx(40.0)


def test_points_off_the_shipped_grid_are_left_out():
    rows = compare(load(CONVENTIONS), load(RESULTS))
    assert len(rows) == 8
    assert all(row["constrained_slew_ps"] != pytest.approx(250.0) for row in rows)


def test_point_without_value_has_no_error():
    row = entry(compare(load(CONVENTIONS), load(RESULTS)), "removal_rising", 500.0, 500.0)
    assert row["own_ps"] is None
    assert row["error_ps"] is None
    assert row["error_pct"] is None


def test_shipped_zero_has_no_percentage():
    conventions = load(CONVENTIONS)
    timing = conventions["cells"][CELL]["pins"][1]["timing"][0]
    timing["tables"]["rise_constraint"]["values"][0][0] = 0.0
    row = entry(compare(conventions, load(RESULTS)), "recovery_rising", 10.0, 10.0)
    assert row["error_ps"] == pytest.approx(-150.0)
    assert row["error_pct"] is None


def test_missing_shipped_table_fails():
    results = load(RESULTS)
    results["arcs"][0]["table"] = "fall_constraint"
    with pytest.raises(ReportError, match=f"{CELL} has no shipped recovery_rising fall_constraint of RESET_B"):
        compare(load(CONVENTIONS), results)


def test_missing_shipped_arc_fails():
    results = load(RESULTS)
    results["arcs"][1]["related_pin"] = "CLK_N"
    with pytest.raises(ReportError, match="no shipped removal_rising rise_constraint of RESET_B against CLK_N"):
        compare(load(CONVENTIONS), results)


def test_missing_shipped_cell_fails():
    results = load(RESULTS)
    results["cell"] = "sky130_fd_sc_hd__dfstp_2"
    with pytest.raises(ReportError, match="sky130_fd_sc_hd__dfstp_2 is not in the conventions of tt_025C_1v80"):
        compare(load(CONVENTIONS), results)


# summary


def test_summary_of_the_case():
    summary = arc_summary(compare(load(CONVENTIONS), load(RESULTS)))
    recovery, removal = sorted(summary, key=lambda item: item["timing_type"])
    assert recovery["entries"] == 4
    assert recovery["worst_ps"] == pytest.approx(50.0)
    assert recovery["median_pct"] == pytest.approx(22.5)
    assert recovery["criterion"] == "pushout"
    assert removal["entries"] == 4
    assert removal["worst_ps"] == pytest.approx(-40.0)
    assert removal["median_pct"] == pytest.approx(10.0)


def row(error_ps, error_pct=10.0):
    return {
        "cell": CELL,
        "pin": "RESET_B",
        "related_pin": "CLK",
        "timing_type": "recovery_rising",
        "table": "rise_constraint",
        "class": "recovery",
        "status": "measured",
        "criterion": "pushout",
        "error_ps": error_ps,
        "error_pct": error_pct,
    }


@pytest.mark.parametrize(
    "errors, worst",
    [
        ([12.0, -30.0], -30.0),
        ([-30.0, 12.0], -30.0),
        ([30.0, -12.0], 30.0),
        ([-12.0, 30.0], 30.0),
        ([None, -3.0], -3.0),
    ],
)
def test_worst_error_is_largest_magnitude(errors, worst):
    [summary] = arc_summary([row(error) for error in errors])
    assert summary["worst_ps"] == worst


def test_summary_without_values_has_no_worst():
    [summary] = arc_summary([row(None, None), row(None, None)])
    assert summary["worst_ps"] is None
    assert summary["median_pct"] is None
    assert summary["entries"] == 2


# command line


def arguments(results, corner="tt_025C_1v80", netlist="extracted", output=None):
    line = ["--corner", corner, "--netlist", netlist, "--conventions", str(CONVENTIONS)]
    if output is not None:
        line += ["--output", str(output)]
    return line + [str(path) for path in results]


def test_main_writes_the_report(tmp_path, capsys):
    output = tmp_path / "kit.md"
    assert comparison.main(arguments([RESULTS], output=output)) == 0
    text = output.read_text()
    assert "| sky130_fd_sc_hd__dfrtp_1 | RESET_B | recovery_rising against CLK | rise_constraint " in text
    assert "| 4 | 22.5 | +50.0 |" in text
    assert "| 4 | 10.0 | -40.0 |" in text
    assert "Median over all 7 constraint entries: 10.0 %." in text
    assert "| sky130_fd_sc_hd__dfrtp_1 | 212 | 31.4 |" in text
    assert capsys.readouterr().out == text


@pytest.mark.parametrize("field, other", [("corner", "ss_100C_1v60"), ("netlist", "plain")])
def test_results_of_another_corner_or_netlist_fail(tmp_path, capsys, field, other):
    results = load(RESULTS)
    results[field] = other
    path = saved(tmp_path, "results.json", results)
    output = tmp_path / "kit.md"
    assert comparison.main(arguments([RESULTS, path], output=output)) == 1
    assert f"{path} holds" in capsys.readouterr().err
    assert not output.exists()


def test_main_with_missing_shipped_table_fails(tmp_path, capsys):
    results = load(RESULTS)
    results["arcs"][1]["timing_type"] = "removal_falling"
    path = saved(tmp_path, "results.json", results)
    output = tmp_path / "kit.md"
    assert comparison.main(arguments([path], output=output)) == 1
    assert "no shipped removal_falling" in capsys.readouterr().err
    assert not output.exists()


def test_main_with_garbled_results_fails(tmp_path, capsys):
    path = tmp_path / "results.json"
    path.write_text(RESULTS.read_text()[:200])
    assert comparison.main(arguments([path], output=tmp_path / "kit.md")) == 1
    assert "ebpulse.qa.comparison:" in capsys.readouterr().err


def test_main_with_missing_results_fails(tmp_path, capsys):
    assert comparison.main(arguments([tmp_path / "absent.json"], output=tmp_path / "kit.md")) == 1
    assert "absent.json" in capsys.readouterr().err


def test_main_with_arc_lacking_a_field_fails(tmp_path, capsys):
    results = copy.deepcopy(load(RESULTS))
    del results["arcs"][0]["values_seconds"]
    path = saved(tmp_path, "results.json", results)
    assert comparison.main(arguments([path], output=tmp_path / "kit.md")) == 1
    assert "values_seconds" in capsys.readouterr().err


# delay and slew entries


def delay_record():
    return conventions("tt_025C_1v80", ["dfrtp_1"], liberty=DELAY_CASES / "sky130_fd_sc_hd__tt_025C_1v80.lib")


def delay_row(rows, table, related_slew_ps, load_ff, timing_type="rising_edge"):
    [found] = [
        row
        for row in rows
        if (row["table"], row["timing_type"]) == (table, timing_type)
        and row["related_slew_ps"] == pytest.approx(related_slew_ps)
        and row["load_ff"] == pytest.approx(load_ff)
    ]
    return found


def test_delay_row_matches_hand_calculation(empty_kit_root):
    row = delay_row(compare(delay_record(), load(DELAY_RESULTS)), "cell_rise", 10.0, 0.5)
    # shipped 0.3000 ns at 0.01 ns and 0.0005 pF; measured 3.234e-10 s
    # error 323.4 - 300 = +23.4 ps, 23.4 / 300 = 7.8 % of the shipped magnitude
    assert (row["kit_ps"], row["own_ps"]) == (pytest.approx(300.0), pytest.approx(323.4))
    assert row["error_ps"] == pytest.approx(23.4)
    assert row["error_pct"] == pytest.approx(7.8)
    assert (row["class"], row["criterion"], row["constrained_slew_ps"]) == ("delay", "delay", None)
    assert (row["index_1_position"], row["index_2_position"]) == (0, 0)


def test_slew_row_at_the_largest_load(empty_kit_root):
    rows = compare(delay_record(), load(DELAY_RESULTS))
    row = delay_row(rows, "fall_transition", 500.0, 2.5)
    # shipped 0.0410 ns, measured 3.5e-11 s: -6 ps, 6 / 41 = 14.63 %
    assert row["error_ps"] == pytest.approx(-6.0)
    assert row["error_pct"] == pytest.approx(600.0 / 41.0)
    assert (row["class"], row["index_2_position"]) == ("slew", 1)
    assert delay_row(rows, "cell_fall", 10.0, 10.0, "clear")["class"] == "delay"


def test_constraint_rows_keep_their_values_beside_delays(empty_kit_root):
    rows = compare(delay_record(), load(DELAY_RESULTS))
    base = compare(conventions("tt_025C_1v80", ["dfrtp_1"], liberty=QA_CASES / "sky130_fd_sc_hd__tt_025C_1v80.lib"),
                   load(QA_CASES / "results_dfrtp_1.json"))
    assert [row for row in rows if row["class"] not in ("delay", "slew")] == base
    assert {row["load_ff"] for row in base} == {None}
    assert len(rows) == len(base) + 36


def test_load_a_little_off_the_shipped_grid_is_left_out(empty_kit_root):
    results = load(DELAY_RESULTS)
    [arc] = [arc for arc in results["arcs"] if (arc["timing_type"], arc["table"]) == ("clear", "cell_fall")]
    # 0.7 fF lies 0.2 fF from the shipped 0.5 fF, far within the 1e-15 that matches two slews in seconds
    arc["index_2_farads"] = [7e-16, 2.5e-15, 1e-14]
    rows = [row for row in compare(delay_record(), results) if (row["timing_type"], row["table"]) == ("clear", "cell_fall")]
    assert sorted({row["load_ff"] for row in rows}) == [pytest.approx(2.5), pytest.approx(10.0)]


def class_row(name, error_ps, error_pct):
    return dict(row(error_ps, error_pct), **{"class": name})


@pytest.mark.parametrize("order", [1, -1], ids=["ascending", "descending"])
def test_class_medians_in_both_orders(order):
    rows = [class_row("delay", -30.0, 20.0), class_row("delay", 2.0, 1.0), class_row("delay", 10.0, 5.0),
            class_row("slew", -2.0, 4.0), class_row("slew", 4.0, 10.0), class_row("slew", None, None)][::order]
    summary = {item["class"]: item for item in class_summary(rows)}
    assert [item["class"] for item in class_summary(rows)] == list(comparison.CLASSES)
    assert (summary["delay"]["entries"], summary["delay"]["median_ps"], summary["delay"]["median_pct"]) == (3, 2.0, 5.0)
    # the row without a value counts as an entry and stays out of the medians
    assert (summary["slew"]["entries"], summary["slew"]["median_ps"], summary["slew"]["median_pct"]) == (3, 1.0, 7.0)
    assert (summary["recovery"]["entries"], summary["recovery"]["median_ps"]) == (0, None)


def test_constraint_median_leaves_out_delays():
    rows = [class_row("recovery", 5.0, 3.0), class_row("pulse width", 1.0, 1.0), class_row("removal", 9.0, 30.0),
            class_row("delay", 90.0, 90.0), class_row("slew", 80.0, 80.0)]
    assert comparison.constraint_median(rows) == (3, 3.0)


def test_markdown_gives_the_class_medians():
    rows = [class_row("delay", -30.0, 20.0), class_row("delay", 2.0, 1.0), class_row("delay", 10.0, 5.0)]
    text = comparison.markdown("tt_025C_1v80", "extracted", arc_summary(rows), {}, (), class_summary(rows))
    assert "| delay | 3 | 5.0 | +2.0 |" in text
    assert "| non-sequential | 0 |  |  |" in text


def test_main_reports_delays_and_slews(tmp_path, empty_kit_root):
    record = saved(tmp_path, "conventions.json", delay_record())
    output, table = tmp_path / "kit.md", tmp_path / "kit.csv"
    line = ["--corner", "tt_025C_1v80", "--netlist", "extracted", "--conventions", str(record), "--output", str(output),
            "--csv", str(table), str(DELAY_RESULTS)]
    assert comparison.main(line) == 0
    text = output.read_text()
    assert "| sky130_fd_sc_hd__dfrtp_1 | Q | rising_edge against CLK | cell_rise | delay | measured | 6 |" in text
    # cell_rise, cell_fall and the clear cell_fall: 13 of the 18 errors are within 1e-13 ps of zero
    assert "| delay | 18 | 0.0 | +0.0 |" in text
    assert "| slew | 18 | 0.0 | +0.0 |" in text
    base = comparison.constraint_median(compare(delay_record(), load(DELAY_RESULTS)))
    # 23 recovery, removal and pulse-width entries with a percentage and 36 of D's setup and hold
    assert base[0] == 23 + 36
    assert f"Median over all 59 constraint entries: {base[1]:.1f} %." in text
    with open(table, newline="") as handle:
        rows = list(csv.DictReader(handle))
    [first] = [entry for entry in rows if entry["table"] == "cell_rise" and entry["index_1_position"] == "0"
               and entry["index_2_position"] == "0"]
    assert (first["class"], first["constrained_slew_ps"], float(first["load_ff"])) == ("delay", "", pytest.approx(0.5))
    assert {entry["class"] for entry in rows} == {"recovery", "removal", "pulse width", "setup", "hold", "delay", "slew"}


def garbled_delay(change):
    results = load(DELAY_RESULTS)
    [arc] = [arc for arc in results["arcs"] if (arc["timing_type"], arc["table"]) == ("rising_edge", "cell_rise")]
    change(arc)
    return results


@pytest.mark.parametrize(
    "change, words",
    [
        (lambda arc: arc.update(index_2_seconds=[1e-11, 5e-10, 1.5e-9]), "Q rising_edge cell_rise has index_2_seconds"),
        (lambda arc: arc.update(variable_2="constrained_pin_transition"), "not those of a delay table"),
        (lambda arc: arc.update(index_2_farads=None), "a delay table without loads"),
    ],
)
def test_garbled_delay_arc_fails(empty_kit_root, change, words):
    with pytest.raises(ReportError, match=words):
        compare(delay_record(), garbled_delay(change))


def test_constraint_arc_with_loads_fails(empty_kit_root):
    results = load(DELAY_RESULTS)
    results["arcs"][0]["index_2_farads"] = [5e-16, 2.5e-15, 1e-14]
    with pytest.raises(ReportError, match="RESET_B recovery_rising rise_constraint has index_2_farads"):
        compare(delay_record(), results)


def test_shipped_delay_template_of_other_variables_fails(empty_kit_root):
    record = delay_record()
    record["library"]["lu_table_templates"]["delay_2_3"]["variable_2"] = "input_net_transition"
    with pytest.raises(ReportError, match="shipped template delay_2_3 does not have the variables"):
        compare(record, load(DELAY_RESULTS))


def test_main_with_delay_arc_lacking_its_loads_fails(tmp_path, capsys, empty_kit_root):
    record = saved(tmp_path, "conventions.json", delay_record())
    path = saved(tmp_path, "results.json", garbled_delay(lambda arc: arc.pop("index_2_farads")))
    output = tmp_path / "kit.md"
    line = ["--corner", "tt_025C_1v80", "--netlist", "extracted", "--conventions", str(record), "--output", str(output), str(path)]
    assert comparison.main(line) == 1
    assert "index_2_farads" in capsys.readouterr().err
    assert not output.exists()


# setup and hold of the data pins


def qa_record():
    return conventions("tt_025C_1v80", ["dfrtp_1"], liberty=QA_CASES / "sky130_fd_sc_hd__tt_025C_1v80.lib")


def test_setup_and_hold_rows_are_classed_and_counted(empty_kit_root):
    rows = compare(qa_record(), load(QA_CASES / "results_dfrtp_1.json"))
    assert {(row["timing_type"], row["class"]) for row in rows if row["pin"] == "D"} == {("setup_rising", "setup"),
                                                                                         ("hold_rising", "hold")}
    summary = {item["class"]: item for item in class_summary(rows)}
    # sorted setup errors: the ninth and tenth of 18 are both +1.8 ps, and the hold ones both +1.9 ps
    assert (summary["setup"]["entries"], summary["setup"]["median_ps"]) == (18, pytest.approx(1.8))
    assert (summary["hold"]["entries"], summary["hold"]["median_ps"]) == (18, pytest.approx(1.9))
    assert (summary["non-sequential"]["entries"], summary["recovery"]["entries"]) == (0, 9)
    # shipped -0.495 ns, measured -451.2 ps: +43.8 ps on a magnitude of 495 ps
    row = entry([row for row in rows if row["table"] == "fall_constraint"], "hold_rising", 10.0, 1500.0)
    assert (row["kit_ps"], row["own_ps"], row["error_ps"]) == (pytest.approx(-495.0), pytest.approx(-451.2), pytest.approx(43.8))
    assert row["error_pct"] == pytest.approx(100 * 43.8 / 495.0)


def test_main_reports_setup_and_hold(tmp_path, capsys, empty_kit_root):
    record = saved(tmp_path, "conventions.json", qa_record())
    line = ["--corner", "tt_025C_1v80", "--netlist", "extracted", "--conventions", str(record), str(QA_CASES / "results_dfrtp_1.json")]
    assert comparison.main(line) == 0
    text = capsys.readouterr().out
    assert "| sky130_fd_sc_hd__dfrtp_1 | D | setup_rising against CLK | rise_constraint | pushout | measured | 9 |" in text
    [setup] = [row for row in text.splitlines() if row.startswith("| setup |")]
    [hold] = [row for row in text.splitlines() if row.startswith("| hold |")]
    assert setup.startswith("| setup | 18 | ") and setup.endswith("| +1.8 |")
    assert hold.startswith("| hold | 18 | ") and hold.endswith("| +1.9 |")
    assert "Median over all 59 constraint entries" in text
