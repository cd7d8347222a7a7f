import json

import pytest

from ebpulse.qa.steering import SteeringError, main, read, read_all, study

PS = 1e-12
NS = 1e-9
CORNER = "tt_025C_1v80"
CELL = "sky130_fd_sc_hd__dfrtp_1"
INDEX = [0.01 * NS, 0.5 * NS, 1.5 * NS]
SLEWS = [0.01 * NS, 0.1 * NS, 0.5 * NS, 1.5 * NS]
CORNERS = [(0, 0), (0, 2), (2, 0), (2, 2)]


def state(label, value, passfail=8, pushout=4):
    return {
        "state": label,
        "status": "found",
        "value": value,
        "criterion": "passfail" if pushout is None else "pushout",
        "passfail": {"status": "found", "value": value, "simulations": passfail},
        "pushout": None if pushout is None else {"status": "found", "value": value, "simulations": pushout},
        "reference_delay": None if pushout is None else 320 * PS,
        "ramp_limited": False,
    }


def grid(value, changes=None):
    rows = [[value] * len(INDEX) for _ in INDEX]
    for (row, column), changed in (changes or {}).items():
        rows[row][column] = changed
    return rows


def at_corners(value, default=250.0):
    return grid(default, {corner: value for corner in CORNERS})


def point(x, y, states):
    return {"x": x, "y": y, "status": "found", "value": max(item["value"] for item in states), "states": states}


def control(values, pushout=4):
    """A recovery table of the given states, each a grid of values in ps."""
    points = [
        point(x, y, [state(label, rows[row][column] * PS, pushout=pushout) for label, rows in values.items()])
        for row, x in enumerate(INDEX) for column, y in enumerate(INDEX)
    ]
    return {"pin": "RESET_B", "related_pin": "CLK", "timing_type": "recovery_rising", "when": None,
            "table": "rise_constraint", "kind": "control", "status": "measured", "index_1_seconds": INDEX,
            "index_2_seconds": INDEX, "points": points}


def pulse(values):
    """A CLK high pulse table of the given states, each a list of values in ps."""
    points = [point(x, None, [state(label, row[column] * PS) for label, row in values.items()])
              for column, x in enumerate(SLEWS)]
    return {"pin": "CLK", "related_pin": "CLK", "timing_type": "min_pulse_width", "when": None,
            "table": "rise_constraint", "kind": "pulse", "status": "measured", "index_1_seconds": SLEWS,
            "index_2_seconds": None, "points": points}


def results(*arcs, simulations=(600, 400)):
    sessions = [{"name": name, "simulations": count, "wall_seconds": 60.0, "load_seconds": 6.0, "from_cache": False}
                for name, count in zip(("grid", "round_1"), simulations)]
    return {"cell": CELL, "corner": CORNER, "netlist": "extracted", "arcs": list(arcs),
            "session": {"sessions": sessions, "simulations": sum(simulations)}}


def write(tmp_path, content, name=f"{CELL}.json"):
    path = tmp_path / name
    path.write_text(json.dumps(content))
    return path


# states kept


def test_a_state_within_20_ps_at_one_corner_only_is_kept():
    found = study(control({"D=0": grid(300.0), "D=1": grid(250.0, {(2, 0): 285.0})}))
    assert found["kept"] == ["D=0", "D=1"]
    assert found["largest"] == 0.0 and found["searches"] == 0 and found["adopt"]


@pytest.mark.parametrize("below, kept", [(20.01, ["D=0"]), (19.99, ["D=0", "D=1"])])
def test_the_20_ps_limit_at_the_corners(below, kept):
    at_one = grid(250.0, {corner: 300.0 - 20.01 for corner in CORNERS})
    at_one[0][2] = 300.0 - below
    assert study(control({"D=0": grid(300.0), "D=1": at_one}))["kept"] == kept


def test_a_state_20_01_ps_below_at_every_corner_is_dropped():
    found = study(control({"D=0": grid(300.0), "D=1": at_corners(300.0 - 20.01)}))
    assert found["kept"] == ["D=0"]
    assert found["largest"] == 0.0 and found["adopt"]


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_state_of_a_corner_does_not_follow_the_order_of_the_states(order):
    values = {"D=0": at_corners(300.0), "D=1": at_corners(270.0)}
    found = study(control(dict(list(values.items())[::order])))
    assert found["kept"] == ["D=0"]


@pytest.mark.parametrize("order", [1, -1])
def test_states_worst_at_different_corners_are_both_kept(order):
    values = {"D=0": grid(250.0, {(0, 0): 300.0, (2, 2): 270.0}), "D=1": grid(250.0, {(0, 0): 270.0, (2, 2): 300.0})}
    assert sorted(study(control(dict(list(values.items())[::order])))["kept"]) == ["D=0", "D=1"]


# differences


def test_a_dropped_state_that_is_worst_at_an_inner_point_makes_a_difference():
    found = study(control({"D=0": grid(300.0), "D=1": grid(250.0, {(1, 1): 304.0})}))
    assert found["kept"] == ["D=0"]
    assert found["largest"] == pytest.approx(4.0 * PS)
    assert found["at"] == (INDEX[1], INDEX[1])
    assert not found["adopt"] and found["reasons"] == ["the difference is not nil"]


@pytest.mark.parametrize("first, second", [(3.0, 4.0), (4.0, 3.0)])
def test_the_largest_difference_and_its_point(first, second):
    dropped = grid(250.0, {(1, 1): 300.0 + first, (1, 2): 300.0 + second})
    found = study(control({"D=0": grid(300.0), "D=1": dropped}))
    assert found["largest"] == pytest.approx(4.0 * PS)
    assert found["at"] == ((INDEX[1], INDEX[1]) if first > second else (INDEX[1], INDEX[2]))


def test_a_pulse_table_has_its_first_and_last_slew_as_corners():
    found = study(pulse({"D=0": [160.0, 180.0, 833.3, 2500.0], "D=1": [130.0, 186.0, 800.0, 2470.0]}))
    assert found["kept"] == ["D=0"]
    assert found["largest"] == pytest.approx(6.0 * PS) and found["at"] == (SLEWS[1], None)
    assert (found["points"], found["searches"]) == (4, 2)


def test_a_pulse_state_within_20_ps_at_its_last_slew_is_kept():
    found = study(pulse({"D=0": [160.0, 180.0, 833.3, 2500.0], "D=1": [130.0, 186.0, 800.0, 2485.0]}))
    assert found["kept"] == ["D=0", "D=1"] and found["adopt"]


def test_a_single_state_table_is_not_studied(tmp_path):
    item = read(write(tmp_path, results(control({"D=1": grid(300.0)}), pulse({"D=0": [1.0] * 4, "D=1": [1.0] * 4}))))
    assert [arc["key"][0] for arc in item["arcs"]] == ["CLK"]
    assert item["single"] == 1


# searches skipped


def test_the_skipped_searches_against_a_hand_count(tmp_path):
    table = pulse({"D=0": [160.0, 180.0, 833.3, 2500.0], "D=1": [130.0, 150.0, 800.0, 2470.0]})
    second, third = table["points"][1]["states"][1], table["points"][2]["states"][1]
    second["passfail"]["simulations"], second["pushout"]["simulations"] = 11, 6
    # a state that works at the full-ramp width ran its floor trial and its reference alone
    third.update(pushout=None, ramp_limited=True)
    third["passfail"]["simulations"] = 1
    removal = control({"D=0": grid(300.0), "D=1": grid(250.0)}, pushout=None)
    removal["timing_type"] = "removal_rising"
    failing = control({"D=0": grid(300.0), "D=1": grid(250.0, {(1, 1): 301.0})})
    item = read(write(tmp_path, results(table, removal, failing)))
    found = {arc["key"][2]: arc for arc in item["arcs"]}
    # 11 + 6 + 1 at the second slew and 1 + 1 at the third
    assert (found["min_pulse_width"]["searches"], found["min_pulse_width"]["simulations"]) == (2, 20)
    # 8 pass-fail simulations at each of the five points off the corners, no reference
    assert (found["removal_rising"]["searches"], found["removal_rising"]["simulations"]) == (5, 40)
    # 8 + 4 + 1 at five points, not saved as the table may not adopt
    assert (found["recovery_rising"]["simulations"], found["recovery_rising"]["adopt"]) == (65, False)
    output = tmp_path / "steering.md"
    assert main(["--output", str(output), "--command", "make steering", str(tmp_path / f"{CELL}.json")]) == 0
    assert f"| {CORNER} | extracted | {CELL} | 3 | 2 | 1.000 | 60 | 1000 | 6.0 % |" in output.read_text()


# states that were not found


def test_a_corner_state_not_found_makes_the_table_undecided():
    table = control({"D=0": grid(300.0), "D=1": grid(250.0)})
    corner = table["points"][8]
    corner["status"] = corner["states"][1]["status"] = "non_monotonic"
    corner["value"] = corner["states"][1]["value"] = None
    found = study(table)
    assert found["kept"] is None and found["largest"] is None and not found["adopt"]
    assert found["reasons"] == ["D=1 non_monotonic at related 1500.000 ps, constrained 1500.000 ps"]


def test_an_inner_state_not_found_keeps_the_study_but_not_the_adoption():
    table = control({"D=0": grid(300.0), "D=1": grid(250.0)})
    inner = table["points"][4]
    inner["status"] = inner["states"][0]["status"] = "at_limit"
    inner["value"] = inner["states"][0]["value"] = None
    found = study(table)
    assert found["kept"] == ["D=0"] and found["largest"] == 0.0 and found["searches"] == 5
    assert found["reasons"] == ["D=0 at_limit at related 500.000 ps, constrained 500.000 ps"] and not found["adopt"]


# inputs that must fail


def test_a_missing_results_file_fails(tmp_path, capsys):
    output = tmp_path / "steering.md"
    assert main(["--output", str(output), "--command", "make steering", str(tmp_path / "gone.json")]) == 1
    assert "missing results file" in capsys.readouterr().err
    assert not output.exists()


def test_a_garbled_results_file_fails(tmp_path, capsys):
    path = tmp_path / f"{CELL}.json"
    path.write_text('{"cell": ')
    assert main(["--output", str(tmp_path / "steering.md"), "--command", "make steering", str(path)]) == 1
    assert "is not valid JSON" in capsys.readouterr().err


def test_a_results_file_without_sessions_fails(tmp_path):
    content = results(control({"D=1": grid(300.0)}))
    del content["session"]
    with pytest.raises(SteeringError, match="not a results file"):
        read(write(tmp_path, content))


def test_points_without_states_fail(tmp_path):
    table = control({"D=0": grid(300.0), "D=1": grid(250.0)})
    for item in table["points"]:
        del item["states"]
    with pytest.raises(SteeringError, match="recovery_rising rise_constraint: the point at .* holds no states"):
        read(write(tmp_path, results(table)))


def test_a_state_without_a_value_at_a_found_point_fails(tmp_path):
    table = control({"D=0": grid(300.0), "D=1": grid(250.0)})
    table["points"][4]["states"][1]["value"] = None
    with pytest.raises(SteeringError, match="state D=1 at related 500.000 ps, constrained 500.000 ps holds the value None"):
        read(write(tmp_path, results(table)))


def test_points_that_do_not_fill_the_indexes_fail():
    table = control({"D=0": grid(300.0), "D=1": grid(250.0)})
    table["points"] = table["points"][:-1]
    with pytest.raises(SteeringError, match="do not fill its indexes"):
        study(table)


def test_a_file_given_twice_fails(tmp_path):
    first = write(tmp_path, results(control({"D=1": grid(300.0)})))
    second = write(tmp_path, results(control({"D=1": grid(300.0)})), "copy.json")
    with pytest.raises(SteeringError, match="given twice"):
        read_all([first, second])


def test_an_undecided_table_is_reported_not_skipped(tmp_path, capsys):
    table = control({"D=0": grid(300.0), "D=1": grid(250.0)})
    corner = table["points"][0]
    corner["status"] = corner["states"][0]["status"] = "no_reference"
    corner["value"] = corner["states"][0]["value"] = None
    output = tmp_path / "steering.md"
    assert main(["--output", str(output), "--command", "make steering", str(write(tmp_path, results(table)))]) == 0
    assert "1 tables studied, 0 may adopt, 1 not decided" in capsys.readouterr().out
    assert ("| not decided | 9 | not decided |  | not decided | not decided "
            "| no, D=0 no_reference at related 10.000 ps, constrained 10.000 ps |") in output.read_text()
