import pytest

from ebpulse.characterise import tables
from ebpulse.characterise.tables import TableError

NS = 1e-9
PS = 1e-12

# corners all differ and no two rows are parallel
INDEX_1 = [0.1 * NS, 0.5 * NS, 1.5 * NS]
INDEX_2 = [0.1 * NS, 0.3 * NS, 0.7 * NS]
VALUES = [
    [0.20 * NS, 0.26 * NS, 0.35 * NS],
    [0.24 * NS, 0.30 * NS, 0.42 * NS],
    [0.31 * NS, 0.50 * NS, 0.80 * NS],
]


def table_of(function, index_1, index_2):
    return [[function(x, y) for y in index_2] for x in index_1]


def measure(function, index_1, index_2):
    return {point: function(*point) for point in tables.refinement_points(index_1, index_2)}


# interpolation


def test_interpolation_in_the_first_cell():
    # x halfway from 0.1 to 0.5 ns, y a quarter of the way from 0.1 to 0.3 ns:
    # 0.375 * 0.20 + 0.375 * 0.24 + 0.125 * 0.26 + 0.125 * 0.30 = 0.235 ns
    assert tables.interpolate(INDEX_1, INDEX_2, VALUES, 0.3 * NS, 0.15 * NS) == pytest.approx(0.235 * NS, rel=1e-12)


def test_interpolation_in_the_last_interval_of_both_axes():
    # x halfway from 0.5 to 1.5 ns, y three quarters of the way from 0.3 to 0.7 ns:
    # 0.125 * 0.30 + 0.125 * 0.50 + 0.375 * 0.42 + 0.375 * 0.80 = 0.5575 ns
    assert tables.interpolate(INDEX_1, INDEX_2, VALUES, 1.0 * NS, 0.6 * NS) == pytest.approx(0.5575 * NS, rel=1e-12)


def test_interpolation_on_a_grid_point_is_exact():
    for row, x in enumerate(INDEX_1):
        for column, y in enumerate(INDEX_2):
            assert tables.interpolate(INDEX_1, INDEX_2, VALUES, x, y) == VALUES[row][column]


def test_one_dimensional_interpolation_in_the_last_interval():
    # 0.26 + 0.7 * (0.41 - 0.26) = 0.365 ns
    values = [[0.20 * NS, 0.26 * NS, 0.41 * NS]]
    assert tables.interpolate(INDEX_1, None, values, 1.2 * NS) == pytest.approx(0.365 * NS, rel=1e-12)


@pytest.mark.parametrize(
    "index_2, values, x, y",
    [
        (INDEX_2, VALUES, 1.6 * NS, 0.2 * NS),
        (INDEX_2, VALUES, 0.2 * NS, 0.09 * NS),
        (None, [VALUES[0]], 0.05 * NS, None),
    ],
)
def test_a_point_outside_the_grid_fails(index_2, values, x, y):
    with pytest.raises(TableError, match="outside the grid"):
        tables.interpolate(INDEX_1, index_2, values, x, y)


def test_a_none_cell_that_the_interpolation_needs_fails():
    values = [list(row) for row in VALUES]
    values[2][2] = None
    assert tables.interpolate(INDEX_1, INDEX_2, values, 0.3 * NS, 0.15 * NS) == pytest.approx(0.235 * NS, rel=1e-12)
    with pytest.raises(TableError, match="is None"):
        tables.interpolate(INDEX_1, INDEX_2, values, 1.0 * NS, 0.6 * NS)


@pytest.mark.parametrize(
    "index_1, index_2, values, y, message",
    [
        (INDEX_1, INDEX_2, VALUES[:2], 0.2 * NS, "rows"),
        (INDEX_1, INDEX_2, [VALUES[0], VALUES[1][:2], VALUES[2]], 0.2 * NS, "row 1 holds 2 values"),
        (INDEX_1, None, VALUES[:2], None, "rows"),
        (INDEX_1, None, [VALUES[0]], 0.2 * NS, "no index_2"),
        (INDEX_1, INDEX_2, VALUES, None, "no index_2 value"),
        ([0.1 * NS, 0.5 * NS, 0.5 * NS], INDEX_2, VALUES, 0.2 * NS, "not increasing"),
    ],
)
def test_a_table_of_the_wrong_shape_fails(index_1, index_2, values, y, message):
    with pytest.raises(TableError, match=message):
        tables.interpolate(index_1, index_2, values, 0.3 * NS, y)


# bound


@pytest.mark.parametrize("direct, limit", [(1 * NS, 50 * PS), (-1 * NS, 50 * PS), (10 * PS, 2 * PS)])
@pytest.mark.parametrize("sign", [1, -1])
def test_the_bound_holds_just_inside_and_fails_just_past(direct, limit, sign):
    assert tables.bound(direct) == pytest.approx(limit, rel=1e-12)
    assert tables.miss(direct + sign * limit, direct) == pytest.approx(sign * limit, rel=1e-6)
    assert tables.within(direct + sign * 0.998 * limit, direct)
    assert not tables.within(direct + sign * 1.002 * limit, direct)


# refinement


def test_a_linear_table_gains_nothing():
    def linear(x, y):
        return 0.2 * NS + 0.3 * x - 0.1 * y

    values = table_of(linear, INDEX_1, INDEX_2)
    result = tables.refine(INDEX_1, INDEX_2, values, measure(linear, INDEX_1, INDEX_2))
    assert result == (INDEX_1, INDEX_2, values, [])


def test_a_bend_along_index_2_gains_its_midpoint():
    # the bend sits at 0.5 ns, the midpoint of the last index_2 interval, and grows with x
    def bent(x, y):
        return 0.2 * NS + 0.1 * x + (0.5 + x / NS) * max(0.0, y - 0.5 * NS)

    values = table_of(bent, INDEX_1, INDEX_2)
    new_index_1, new_index_2, new_values, joined = tables.refine(INDEX_1, INDEX_2, values, measure(bent, INDEX_1, INDEX_2))
    # worst at x = 1.5 ns: 2.0 * 0.2 ns / 2 = 200 ps against a bound of 17.5 ps
    middle = tables.midpoints(INDEX_2)[1]
    assert middle == pytest.approx(0.5 * NS, rel=1e-12)
    assert joined == [("index_2", middle, pytest.approx(200 * PS, rel=1e-9))]
    assert new_index_1 == INDEX_1
    assert new_index_2 == [INDEX_2[0], INDEX_2[1], middle, INDEX_2[2]]
    assert new_values == table_of(bent, new_index_1, new_index_2)
    assert tables.missing(new_index_1, new_index_2, new_values) == []


def test_joining_both_axes_takes_the_crossing_from_the_measured_centre():
    index_1, index_2 = [0.1 * NS, 0.5 * NS], [0.1 * NS, 0.3 * NS]
    middle_1, middle_2 = tables.midpoints(index_1)[0], tables.midpoints(index_2)[0]
    measured = {point: 1 * NS for point in tables.refinement_points(index_1, index_2)}
    measured[(middle_1, index_2[0])] = 0.8 * NS
    measured[(index_1[1], middle_2)] = 0.8 * NS
    measured[(middle_1, middle_2)] = 0.9 * NS
    values = [[1 * NS, 1 * NS], [1 * NS, 1 * NS]]
    new_index_1, new_index_2, new_values, joined = tables.refine(index_1, index_2, values, measured)
    assert [(axis, point) for axis, point, _ in joined] == [("index_1", middle_1), ("index_2", middle_2)]
    assert new_values[1][0] == 0.8 * NS and new_values[2][1] == 0.8 * NS and new_values[1][1] == 0.9 * NS
    assert tables.missing(new_index_1, new_index_2, new_values) == []


# centres of cells

CENTRE_INDEX = [0.1 * NS, 0.5 * NS]


def centre_case(edge_1, edge_2, centre, share=1.0):
    """A flat 1 ns cell whose edge middles along each axis and whose centre lie the given amounts
    below the interpolation."""
    middle_1, middle_2 = tables.midpoints(CENTRE_INDEX)[0], tables.midpoints(CENTRE_INDEX)[0]
    measured = {point: 1 * NS for point in tables.refinement_points(CENTRE_INDEX, CENTRE_INDEX)}
    for y in CENTRE_INDEX:
        measured[(middle_1, y)] = 1 * NS - edge_1
    for x in CENTRE_INDEX:
        measured[(x, middle_2)] = 1 * NS - edge_2
    measured[(middle_1, middle_2)] = 1 * NS - centre
    values = [[1 * NS, 1 * NS], [1 * NS, 1 * NS]]
    return tables.refine(CENTRE_INDEX, CENTRE_INDEX, values, measured, share)[3], middle_1


def test_refinement_measures_the_centre_of_every_cell():
    points = tables.refinement_points(INDEX_1, INDEX_2)
    centres = [(x, y) for x in tables.midpoints(INDEX_1) for y in tables.midpoints(INDEX_2)]
    assert len(points) == 16 and points[-4:] == centres


# each edge middle misses by 30 ps against a bound of about 48 ps, and the centre by 60 ps
@pytest.mark.parametrize(
    "edge_1, edge_2, axis",
    [(30 * PS, 20 * PS, "index_1"), (20 * PS, 30 * PS, "index_2"), (25 * PS, 25 * PS, "index_1")],
    ids=["index_1 misses more", "index_2 misses more", "tie"],
)
def test_centre_past_the_bound_joins_the_axis_that_misses_more(edge_1, edge_2, axis):
    joined, middle = centre_case(edge_1, edge_2, 60 * PS)
    assert joined == [(axis, middle, pytest.approx(60 * PS, rel=1e-9))]


@pytest.mark.parametrize("centre, joins", [(0.952 * NS, True), (0.953 * NS, False), (1.054 * NS, True), (1.052 * NS, False)])
def test_centre_just_past_the_bound_joins(centre, joins):
    joined, middle = centre_case(0.0, 0.0, 1 * NS - centre)
    assert joined == ([("index_1", middle, pytest.approx(1 * NS - centre, rel=1e-9))] if joins else [])


def test_centre_on_a_joined_line_adds_nothing():
    joined, middle = centre_case(60 * PS, 0.0, 90 * PS)
    assert joined == [("index_1", middle, pytest.approx(60 * PS, rel=1e-9))]


# the constant table interpolates to 1 ns, so 0.952 and 1.054 ns miss by just over 5 %
@pytest.mark.parametrize("direct, joins", [(0.952 * NS, True), (0.953 * NS, False), (1.054 * NS, True), (1.052 * NS, False)])
def test_one_point_just_past_the_bound_makes_its_midpoint_join(direct, joins):
    values = [[1 * NS] * 3 for _ in range(3)]
    measured = {point: 1 * NS for point in tables.refinement_points(INDEX_1, INDEX_2)}
    middle = tables.midpoints(INDEX_1)[0]
    measured[(middle, INDEX_2[1])] = direct
    joined = tables.refine(INDEX_1, INDEX_2, values, measured)[3]
    assert joined == ([("index_1", middle, pytest.approx(1 * NS - direct, rel=1e-9))] if joins else [])


# at a share of 0.8 of the 5 % bound a midpoint joins once it misses by 4 %: the constant table
# interpolates to 1 ns, so 0.9615 ns lies 4.00 % below and 1.0417 ns 4.00 % above it
@pytest.mark.parametrize(
    "direct, joins",
    [(0.9613 * NS, True), (0.9617 * NS, False), (1.0419 * NS, True), (1.0415 * NS, False)],
    ids=["below, just past", "below, just inside", "above, just past", "above, just inside"],
)
def test_a_midpoint_joins_past_its_share_of_the_bound(direct, joins):
    values = [[1 * NS] * 3 for _ in range(3)]
    measured = {point: 1 * NS for point in tables.refinement_points(INDEX_1, INDEX_2)}
    middle = tables.midpoints(INDEX_2)[1]
    measured[(INDEX_1[2], middle)] = direct
    joined = tables.refine(INDEX_1, INDEX_2, values, measured, 0.8)[3]
    assert joined == ([("index_2", middle, pytest.approx(1 * NS - direct, rel=1e-9))] if joins else [])
    # the whole bound keeps every one of them out
    assert tables.refine(INDEX_1, INDEX_2, values, measured)[3] == []


@pytest.mark.parametrize("centre, joins", [(0.9613 * NS, True), (0.9617 * NS, False)])
def test_centre_joins_past_its_share_of_the_bound(centre, joins):
    joined, middle = centre_case(0.0, 0.0, 1 * NS - centre, share=0.8)
    assert joined == ([("index_1", middle, pytest.approx(1 * NS - centre, rel=1e-9))] if joins else [])


@pytest.mark.parametrize("share", [0.0, -0.8, 1.001, float("nan"), "0.8", None])
def test_a_share_outside_the_bound_fails(share):
    values = [[1 * NS] * 3 for _ in range(3)]
    measured = {point: 1 * NS for point in tables.refinement_points(INDEX_1, INDEX_2)}
    with pytest.raises(TableError, match="share"):
        tables.refine(INDEX_1, INDEX_2, values, measured, share)


def test_a_missing_or_failed_measurement_fails_refinement():
    values = [[1 * NS] * 3 for _ in range(3)]
    measured = {point: 1 * NS for point in tables.refinement_points(INDEX_1, INDEX_2)}
    point = (tables.midpoints(INDEX_1)[1], INDEX_2[2])
    measured[point] = None
    with pytest.raises(TableError, match="failed"):
        tables.refine(INDEX_1, INDEX_2, values, measured)
    del measured[point]
    with pytest.raises(TableError, match="no measured value"):
        tables.refine(INDEX_1, INDEX_2, values, measured)


# unseen points


def test_draw_unseen_is_deterministic_off_the_grid_and_reaches_each_last_interval():
    points = tables.draw_unseen(INDEX_1, INDEX_2, 7)
    assert points == tables.draw_unseen(INDEX_1, INDEX_2, 7)
    assert points != tables.draw_unseen(INDEX_1, INDEX_2, 8)
    assert len(points) == 4
    for x, y in points:
        assert INDEX_1[0] < x < INDEX_1[-1] and x not in INDEX_1
        assert INDEX_2[0] < y < INDEX_2[-1] and y not in INDEX_2
    assert any(x > INDEX_1[-2] for x, _ in points)
    assert any(y > INDEX_2[-2] for _, y in points)


def test_draw_unseen_on_a_one_axis_table():
    points = tables.draw_unseen(INDEX_1, None, 7)
    assert all(y is None and INDEX_1[0] < x < INDEX_1[-1] and x not in INDEX_1 for x, y in points)
    assert any(x > INDEX_1[-2] for x, _ in points)


@pytest.mark.parametrize("index_1, index_2", [([0.5 * NS], None), (INDEX_1, [0.5 * NS])])
def test_draw_unseen_needs_two_index_points(index_1, index_2):
    with pytest.raises(TableError, match="at least two"):
        tables.draw_unseen(index_1, index_2, 7)


def test_seed_for_is_stable_and_differs_between_tables():
    names = ("sky130_fd_sc_hd__dfrtp_1", "RESET_B", "recovery_rising")
    assert tables.seed_for(*names, "rise_constraint") == 12441756384720394482
    assert tables.seed_for(*names, "fall_constraint") != tables.seed_for(*names, "rise_constraint")


# unseen check

STEP_INDEX = [0.1 * NS, 0.5 * NS, 1.0 * NS, 1.5 * NS]
STEP_VALUES = [[10 * NS, 10 * NS, 10 * PS, 10 * PS]]


def test_check_picks_the_worst_ratio_in_either_order():
    # 100 ps past 10 ns is a fifth of its bound; 1.9 ps past 10 ps is 95 % of it
    large = (0.3 * NS, None, 10.1 * NS)
    small = (1.2 * NS, None, 11.9 * PS)
    for points in ([large, small], [small, large]):
        result = tables.check(STEP_INDEX, None, STEP_VALUES, points)
        assert result["worst"]["x"] == 1.2 * NS
        assert result["worst"]["miss"] == pytest.approx(-1.9 * PS, rel=1e-6)
        assert result["passed"]
        assert len(result["points"]) == 2


@pytest.mark.parametrize("direct, passed", [(12.01 * PS, False), (11.99 * PS, True)])
def test_check_passes_just_inside_the_bound_only(direct, passed):
    result = tables.check(STEP_INDEX, None, STEP_VALUES, [(0.3 * NS, None, 10 * NS), (1.2 * NS, None, direct)])
    assert result["passed"] is passed


def test_check_refuses_a_failed_measurement():
    with pytest.raises(TableError, match="no direct value"):
        tables.check(STEP_INDEX, None, STEP_VALUES, [(0.3 * NS, None, 10 * NS), (1.2 * NS, None, None)])
