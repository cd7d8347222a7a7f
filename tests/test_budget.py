import copy
import json

import pytest

from ebpulse import budget
from ebpulse.budget import BudgetError, report, simulations_per_point


def state(passfail, pushout=None, status="found"):
    return {
        "status": status,
        "passfail": {"simulations": passfail},
        "pushout": None if pushout is None else {"simulations": pushout},
    }


def test_a_failed_reference_run_counts_as_push_out():
    results = {"arcs": [{"points": [{"states": [state(9, status="no_reference")]}]}]}
    assert simulations_per_point(results) == {"passfail": [9], "pushout": [1]}


RESULTS = {
    "cell": "sky130_fd_sc_hd__dfrtp_1",
    "corner": "tt_025C_1v80",
    "netlist": "plain",
    "session": {
        "simulations": 77,
        "wall_seconds": 14.2,
        "load_seconds": 7.31,
        "peak_memory_kilobytes": 307200,
        "from_cache": False,
    },
    "arcs": [
        {"timing_type": "recovery_rising", "points": [{"states": [state(14, 11)]}, {"states": [state(9, 6)]}]},
        {"timing_type": "removal_rising", "points": [{"states": [state(13)]}, {"states": [state(16)]}]},
    ],
}


def results(**session):
    copied = copy.deepcopy(RESULTS)
    copied["session"].update(session)
    return copied


# counts


def test_passfail_and_pushout_counted_apart():
    counts = simulations_per_point(RESULTS)
    assert counts["passfail"] == [14, 9, 13, 16]
    # each push-out search carries one reference run with the release far ahead
    assert counts["pushout"] == [12, 7]


def test_delay_points_are_not_searched_and_not_counted():
    delay_state = {"criterion": "delay", "delay": 3.5e-10, "state": "D=0", "status": "found", "transition": 3e-11, "value": 3.5e-10}
    with_delays = copy.deepcopy(RESULTS)
    with_delays["arcs"].append({"kind": "delay", "timing_type": "rising_edge", "points": [{"states": [delay_state]}]})
    assert simulations_per_point(with_delays) == simulations_per_point(RESULTS)


def test_every_state_of_a_point_counts():
    scan = {"arcs": [{"points": [{"states": [state(10, 4), state(12, 5), state(11)]}]}]}
    assert simulations_per_point(scan) == {"passfail": [10, 12, 11], "pushout": [5, 6]}


def test_no_points_gives_empty_counts():
    assert simulations_per_point({"arcs": []}) == {"passfail": [], "pushout": []}


# report


def test_report_figures():
    text = report(RESULTS, "make budget", [("pytest", 41.0), ("characterise", 610.5)])
    assert "run with an empty cache by `make budget`" in text
    assert "| simulations in the session | 77 |" in text
    assert "| pass-fail simulations per point, mean and largest | 13.0 and 16 |" in text
    assert "| push-out simulations per point, mean and largest | 9.5 and 12 |" in text
    assert "| model load (s) | 7.31 |" in text
    assert "| peak memory of ngspice (MB) | 300 |" in text
    assert "| pytest | 41.0 |" in text
    assert "| characterise | 610.5 |" in text


def test_report_without_pushout_leaves_out_its_line():
    removal_only = copy.deepcopy(RESULTS)
    del removal_only["arcs"][0]
    text = report(removal_only, "make budget", [])
    assert "push-out" not in text
    assert "## CI on this machine" not in text


def test_results_from_cache_are_refused():
    with pytest.raises(BudgetError, match="sky130_fd_sc_hd__dfrtp_1: the results came from the cache"):
        report(results(from_cache=True), "make budget", [])


def test_results_without_points_are_refused():
    empty = copy.deepcopy(RESULTS)
    empty["arcs"] = []
    with pytest.raises(BudgetError, match="no constraint point was measured"):
        report(empty, "make budget", [])


def test_session_without_timing_fails():
    untimed = copy.deepcopy(RESULTS)
    del untimed["session"]["load_seconds"]
    with pytest.raises(KeyError, match="load_seconds"):
        report(untimed, "make budget", [])


# command line


def run(tmp_path, content, *extra):
    path = tmp_path / "results.json"
    path.write_text(json.dumps(content))
    output = tmp_path / "budget.md"
    code = budget.main([str(path), "--command", "make budget", "--output", str(output), *extra])
    return code, output


def test_main_writes_stages(tmp_path):
    code, output = run(tmp_path, RESULTS, "--stage", "pytest=41", "--stage", "fault=a=b=12.5")
    assert code == 0
    text = output.read_text()
    assert "| pytest | 41.0 |" in text
    assert "| fault=a=b | 12.5 |" in text


@pytest.mark.parametrize("stage", ["pytest", "=41", "pytest=", "pytest=fast"])
def test_malformed_stage_fails(tmp_path, capsys, stage):
    code, output = run(tmp_path, RESULTS, "--stage", stage)
    assert code == 1
    assert "ebpulse.budget:" in capsys.readouterr().err
    assert not output.exists()


def test_main_refuses_cached_results(tmp_path, capsys):
    code, output = run(tmp_path, results(from_cache=True))
    assert code == 1
    assert "came from the cache" in capsys.readouterr().err
    assert not output.exists()


def test_main_with_garbled_results_fails(tmp_path, capsys):
    path = tmp_path / "results.json"
    path.write_text(json.dumps(RESULTS)[:120])
    output = tmp_path / "budget.md"
    assert budget.main([str(path), "--command", "make budget", "--output", str(output)]) == 1
    assert "ebpulse.budget:" in capsys.readouterr().err
    assert not output.exists()


@pytest.mark.parametrize("stage", ["pytest", "pytest=", "pytest=fast"])
def test_malformed_stage_is_named(tmp_path, capsys, stage):
    run(tmp_path, RESULTS, "--stage", stage)
    assert repr(stage) in capsys.readouterr().err


def test_stage_total_is_the_sum():
    text = report(RESULTS, "make budget", [("tests", 120.5), ("characterisation", 1000.2)])
    assert "| all stages | 1120.7 |" in text


# the CI budget of 45 minutes


@pytest.mark.parametrize("seconds, code, word", [(2700.0, 0, "within"), (2700.1, 1, "over")])
def test_stages_just_inside_and_just_past_the_budget(tmp_path, capsys, seconds, code, word):
    stages = ["--stage", f"tests={seconds - 1000}", "--stage", "characterisation=1000"]
    result, output = run(tmp_path, RESULTS, *stages, "--revision", "0123abc")
    assert result == code
    text = output.read_text()
    assert f"The stages take {seconds / 60:.1f} minutes, {word} the 45 minutes" in text
    assert "on a clean clone of commit 0123abc whose processes" in text
    assert ("more than 45 minutes" in capsys.readouterr().err) == (code == 1)


# push-out closed by halving on verdicts


def located(results):
    copied = copy.deepcopy(results)
    for arc in copied["arcs"]:
        arc.update(pin="RESET_B", table="rise_constraint")
        for number, point in enumerate(arc["points"]):
            point.update(x=0.01e-9 * (number + 1), y=0.5e-9)
    return copied


def halving(*pushouts):
    copied = located(RESULTS)
    for point, simulations in zip(copied["arcs"][0]["points"], pushouts):
        point["states"][0]["pushout"]["simulations"] = simulations
    return copied


def test_report_gives_push_out_before_and_after_false_position():
    text = report(located(RESULTS), "make budget", [], verdicts=halving(19, 16))
    assert "| push-out simulations per point, mean and largest | 9.5 and 12 |" in text
    # the reference run counts in both: (20 + 17) / 2
    assert "| push-out simulations per point, halving on verdicts, mean and largest | 18.5 and 20 |" in text
    assert "reduced to its verdict" in text


def test_halving_session_of_another_cell_fails():
    other = halving(19, 16)
    other["cell"] = "sky130_fd_sc_hd__dfstp_2"
    with pytest.raises(BudgetError, match="cell 'sky130_fd_sc_hd__dfstp_2'"):
        report(located(RESULTS), "make budget", [], verdicts=other)


def test_halving_session_on_other_points_fails():
    other = halving(19, 16)
    other["arcs"][0]["points"][1]["x"] = 0.5e-9
    with pytest.raises(BudgetError, match="other points"):
        report(located(RESULTS), "make budget", [], verdicts=other)


def test_halving_session_from_cache_is_refused():
    other = halving(19, 16)
    other["session"]["from_cache"] = True
    with pytest.raises(BudgetError, match="came from the cache"):
        report(located(RESULTS), "make budget", [], verdicts=other)


def test_main_reads_the_halving_session(tmp_path):
    timed = tmp_path / "timed.json"
    timed.write_text(json.dumps(located(RESULTS)))
    halved = tmp_path / "halved.json"
    halved.write_text(json.dumps(halving(19, 16)))
    output = tmp_path / "budget.md"
    assert budget.main([str(timed), "--command", "make budget", "--verdicts", str(halved), "--output", str(output)]) == 0
    assert "halving on verdicts, mean and largest | 18.5 and 20 |" in output.read_text()
    halved.write_text("{")
    assert budget.main([str(timed), "--command", "make budget", "--verdicts", str(halved), "--output", str(output)]) == 1


COMPARISON = """# Search comparison, tt_025C_1v80

## Runs

| run | how it was made |
|---|---|
| before | make on commit 4c13fba |

## Tables

| netlist | cell |
|---|---|

## Cost

| netlist | cell | run | core-seconds |
|---|---|---|---|
| extracted | sky130_fd_sc_hd__dfrtp_1 | before | 672.3 |
"""


def test_budget_repeats_the_runs_and_cost_of_a_comparison(tmp_path):
    comparison = tmp_path / "comparison.md"
    comparison.write_text(COMPARISON)
    code, output = run(tmp_path, RESULTS, "--comparison", str(comparison))
    assert code == 0
    text = output.read_text()
    assert "### Runs" in text and "| before | make on commit 4c13fba |" in text
    assert "| extracted | sky130_fd_sc_hd__dfrtp_1 | before | 672.3 |" in text
    assert "## Tables" not in text


@pytest.mark.parametrize(
    "text, message",
    [(COMPARISON.replace("## Cost", "## Price"), "no Cost section"), (COMPARISON.split("## Tables")[0], "no Cost section"),
     (COMPARISON.replace("| before | make on commit 4c13fba |", "none"), "the Runs section holds no table")],
    ids=["renamed section", "cut short", "runs without table"],
)
def test_budget_refuses_a_garbled_comparison(tmp_path, capsys, text, message):
    comparison = tmp_path / "comparison.md"
    comparison.write_text(text)
    code, _ = run(tmp_path, RESULTS, "--comparison", str(comparison))
    assert code == 1
    assert message in capsys.readouterr().err


def test_budget_with_a_missing_comparison_fails(tmp_path, capsys):
    code, _ = run(tmp_path, RESULTS, "--comparison", str(tmp_path / "absent.md"))
    assert code == 1
    assert "absent.md" in capsys.readouterr().err
