import pytest

from ebpulse.characterise import starts
from ebpulse.simulation import search
from ebpulse.simulation.search import PS


def state(label, passfail, value=None, prediction=None, pushout=True, status=search.FOUND):
    record = {"simulations": 9, "value": passfail, "bracket": [passfail - 0.4 * PS, passfail]}
    if prediction is not None:
        record["prediction"] = prediction
    return {
        "state": label,
        "status": status,
        "passfail": record,
        "pushout": {"value": value} if pushout else None,
        "value": value if pushout else passfail,
    }


def point(*states):
    return {"states": list(states)}


# state tables


def test_state_values_keep_each_state_with_its_gap_and_last_error():
    known = {
        (1.0, 1.0): point(state("D=0", 10 * PS, 30 * PS), state("D=1", 50 * PS, 55 * PS)),
        (1.0, 2.0): point(state("D=0", 12 * PS, 33 * PS, prediction=15 * PS), state("D=1", 60 * PS, 66 * PS)),
    }
    values = starts.state_values(known)
    assert values["D=0"]["passfail"] == {(1.0, 1.0): 10 * PS, (1.0, 2.0): 12 * PS}
    assert values["D=0"]["gap"][(1.0, 2.0)] == pytest.approx(21 * PS)
    assert values["D=0"]["error"] == pytest.approx(3 * PS)
    assert values["D=1"]["error"] is None


def test_state_values_skip_a_failed_state_and_keep_no_gap_without_pushout():
    known = {(1.0, None): point(state("CLK=1", 10 * PS, status=search.NON_MONOTONIC), state("CLK=0", 8 * PS, pushout=False))}
    values = starts.state_values(known)
    assert set(values) == {"CLK=0"}
    assert values["CLK=0"]["gap"] == {}


# neighbours


def test_parallel_rows_shift_the_row_before():
    values = {(1.0, 1.0): 10.0, (1.0, 2.0): 14.0, (2.0, 1.0): 30.0}
    assert starts.neighbours(values, 2.0, 2.0) == pytest.approx(34.0)


def test_two_points_on_the_row_extend_their_line():
    values = {(1.0, 1.0): 10.0, (1.0, 2.0): 14.0}
    assert starts.neighbours(values, 1.0, 4.0) == pytest.approx(22.0)


def test_two_points_on_the_column_extend_their_line_where_the_row_is_empty():
    values = {(1.0, 1.0): 10.0, (2.0, 1.0): 13.0}
    assert starts.neighbours(values, 4.0, 1.0) == pytest.approx(19.0)


@pytest.mark.parametrize("near, far", [(2.0, 5.0), (5.0, 2.0)], ids=["near first", "far first"])
def test_one_neighbour_moves_by_the_shipped_step_from_the_nearest(near, far):
    shipped = {(1.0, 2.0): 100.0, (1.0, 3.0): 110.0, (1.0, 5.0): 190.0}
    values = {(1.0, 2.0 if near == 2.0 else 5.0): 20.0}
    result = starts.neighbours(values, 1.0, 3.0, lambda x, y: shipped.get((x, y)))
    assert result == pytest.approx(30.0 if near == 2.0 else -60.0)


def test_one_neighbour_without_a_shipped_table_is_taken_alone():
    assert starts.neighbours({(1.0, 2.0): 20.0}, 1.0, 3.0) == 20.0


@pytest.mark.parametrize("order", [0, 1], ids=["nearer measured first", "nearer measured last"])
def test_line_goes_through_the_two_nearest_of_three(order):
    points = [((1.0, 1.0), 10.0), ((1.0, 2.0), 20.0), ((1.0, 3.0), 40.0)]
    values = dict(points if order == 0 else reversed(points))
    # the two nearest to 3.5 are 3 and 2, whose line gives 50
    assert starts.neighbours(values, 1.0, 3.5) == pytest.approx(50.0)


def test_one_dimensional_table_takes_its_line():
    values = {(1.0, None): 5.0, (2.0, None): 7.0}
    assert starts.neighbours(values, 3.0, None) == pytest.approx(9.0)
    assert starts.neighbours({}, 3.0, None) is None


# interpolated table off its grid

INDEX_1 = [1.0, 2.0, 4.0]
INDEX_2 = [10.0, 20.0]
ROWS = [[1.0, 3.0], [5.0, 11.0], [7.0, 19.0]]


def grid_values():
    return {(x, y): ROWS[i][j] for i, x in enumerate(INDEX_1) for j, y in enumerate(INDEX_2)}


def test_interpolation_off_the_grid_in_both_axes_in_the_last_interval():
    # between x = 2 and 4 and y = 10 and 20 with corners 5, 11, 7 and 19, at x = 3.5 and y = 12.5:
    # 5 + (7 - 5) 0.75 = 6.5 at y = 10, 11 + (19 - 11) 0.75 = 17 at y = 20, and 6.5 + 10.5 x 0.25
    assert starts.interpolated(grid_values(), INDEX_1, INDEX_2, 3.5, 12.5) == pytest.approx(9.125)


def test_interpolation_with_a_missing_index_point_falls_back_to_neighbours():
    values = grid_values()
    del values[(4.0, 20.0)]
    assert starts.interpolated(values, INDEX_1, INDEX_2, 4.0, 20.0) == pytest.approx(11.0 + 7.0 - 5.0)


# starts


def test_window_is_twice_the_last_error_at_least_the_warm_window():
    known = {
        (1.0, None): point(state("D=0", 10 * PS, 20 * PS)),
        (2.0, None): point(state("D=0", 12 * PS, 24 * PS, prediction=12 * PS - 2.01 * PS)),
    }
    found = starts.starts(known, 3.0, None)
    assert found["D=0"]["window"] == pytest.approx(4.02 * PS)
    assert found["D=0"]["passfail"] == pytest.approx(14 * PS)
    assert found["D=0"]["gap"] == pytest.approx(14 * PS)
    known[(2.0, None)]["states"][0]["passfail"]["prediction"] = 12 * PS - 1.99 * PS
    assert starts.starts(known, 3.0, None)["D=0"]["window"] == pytest.approx(search.WARM_WINDOW)


def test_a_state_without_measured_points_has_no_start():
    assert starts.starts({}, 1.0, None) == {}


def test_a_negative_gap_prediction_starts_at_the_pass_fail_result():
    known = {
        (1.0, None): point(state("D=0", 10 * PS, 30 * PS)),
        (2.0, None): point(state("D=0", 10 * PS, 12 * PS)),
    }
    assert starts.starts(known, 4.0, None)["D=0"]["gap"] == 0.0


def test_followed_windows_take_the_session_errors():
    begun = {"D=0": {"passfail": 1.0, "window": 30 * PS, "gap": None}, "D=1": {"passfail": 2.0, "window": 8 * PS, "gap": None}}
    errors = starts.prediction_errors(point(state("D=0", 11 * PS, prediction=10 * PS)), {})
    followed = starts.followed(begun, errors)
    assert followed["D=0"]["window"] == pytest.approx(search.WARM_WINDOW)
    assert followed["D=1"]["window"] == pytest.approx(8 * PS)
    assert starts.followed(None, errors) is None
