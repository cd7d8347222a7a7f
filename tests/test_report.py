import copy
import json
from pathlib import Path

import pytest

from ebpulse import report
from ebpulse.report import ReportError, arc_summary, compare

CASES = Path(__file__).parent / "cases" / "report"
CONVENTIONS = CASES / "conventions_tt_025C_1v80.json"
RESULTS = CASES / "results_dfrtp_1.json"
CELL = "sky130_fd_sc_hd__dfrtp_1"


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
    assert report.main(arguments([RESULTS], output=output)) == 0
    text = output.read_text()
    assert "| sky130_fd_sc_hd__dfrtp_1 | RESET_B | recovery_rising against CLK | rise_constraint " in text
    assert "| 4 | 22.5 | +50.0 |" in text
    assert "| 4 | 10.0 | -40.0 |" in text
    assert "Median over all 7 entries: 10.0 %." in text
    assert "| sky130_fd_sc_hd__dfrtp_1 | 212 | 31.4 |" in text
    assert capsys.readouterr().out == text


@pytest.mark.parametrize("field, other", [("corner", "ss_100C_1v60"), ("netlist", "plain")])
def test_results_of_another_corner_or_netlist_fail(tmp_path, capsys, field, other):
    results = load(RESULTS)
    results[field] = other
    path = saved(tmp_path, "results.json", results)
    output = tmp_path / "kit.md"
    assert report.main(arguments([RESULTS, path], output=output)) == 1
    assert f"{path} holds" in capsys.readouterr().err
    assert not output.exists()


def test_main_with_missing_shipped_table_fails(tmp_path, capsys):
    results = load(RESULTS)
    results["arcs"][1]["timing_type"] = "removal_falling"
    path = saved(tmp_path, "results.json", results)
    output = tmp_path / "kit.md"
    assert report.main(arguments([path], output=output)) == 1
    assert "no shipped removal_falling" in capsys.readouterr().err
    assert not output.exists()


def test_main_with_garbled_results_fails(tmp_path, capsys):
    path = tmp_path / "results.json"
    path.write_text(RESULTS.read_text()[:200])
    assert report.main(arguments([path], output=tmp_path / "kit.md")) == 1
    assert "ebpulse.report:" in capsys.readouterr().err


def test_main_with_missing_results_fails(tmp_path, capsys):
    assert report.main(arguments([tmp_path / "absent.json"], output=tmp_path / "kit.md")) == 1
    assert "absent.json" in capsys.readouterr().err


def test_main_with_arc_lacking_a_field_fails(tmp_path, capsys):
    results = copy.deepcopy(load(RESULTS))
    del results["arcs"][0]["values_seconds"]
    path = saved(tmp_path, "results.json", results)
    assert report.main(arguments([path], output=tmp_path / "kit.md")) == 1
    assert "values_seconds" in capsys.readouterr().err
