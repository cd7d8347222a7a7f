import pytest

from ebpulse.simulation import search
from ebpulse.simulation.search import CLOSURE, LIMIT, NS, PS

# a swept time passes at and above its boundary, as for recovery


def boundary_at(boundary):
    return lambda swept: swept >= boundary


def closed(outcome, boundary):
    """The value is the passing end of a bracket at most CLOSURE wide that holds the boundary."""
    if outcome.status != search.FOUND:
        return False
    failing, passing = outcome.bracket
    return (
        outcome.value == passing
        and failing < boundary <= passing
        and passing - failing <= CLOSURE
        and 0.0 <= outcome.value - boundary <= CLOSURE
    )


# one change


@pytest.mark.parametrize("boundary", [-3.3 * PS, 0.0, 4.1 * PS, 9.7 * PS])
def test_one_change_is_found_within_closure(boundary):
    outcome = search.search(boundary_at(boundary), 0.0)
    assert outcome.status == search.FOUND
    assert closed(outcome, boundary)
    assert outcome.simulations <= LIMIT


def test_one_change_from_scan_takes_four_halvings():
    # the 20 ps window scans at 5 ps spacing, and 5 ps halves to 0.3125 ps in four steps
    outcome = search.search(boundary_at(2.2 * PS), 0.0)
    assert outcome.simulations == 5 + 4
    assert outcome.bracket[1] - outcome.bracket[0] == pytest.approx(5 * PS / 16)


def test_record_of_found_point():
    outcome = search.search(boundary_at(1.1 * PS), 0.0)
    record = outcome.record()
    assert record["status"] == search.FOUND
    assert record["value"] == outcome.value
    assert record["bracket"] == list(outcome.bracket)
    assert record["simulations"] == outcome.simulations


# more than one change, or the wrong direction


@pytest.mark.parametrize(
    "evaluate",
    [
        lambda swept: -7 * PS <= swept < 2 * PS,
        lambda swept: not (-7 * PS <= swept < 2 * PS),
    ],
    ids=["fail-pass-fail", "pass-fail-pass"],
)
def test_two_changes_are_non_monotonic(evaluate):
    outcome = search.search(evaluate, 0.0)
    assert outcome.status == search.NON_MONOTONIC
    assert outcome.value is None
    assert outcome.record()["bracket"] is None


def test_pass_to_fail_as_time_grows_is_non_monotonic():
    outcome = search.search(lambda swept: swept < 3 * PS, 0.0)
    assert outcome.status == search.NON_MONOTONIC
    assert outcome.value is None


def test_record_of_a_window_that_is_not_monotonic():
    # the scan tries -10, -5, 0, 5 and 10 ps around 0, and the cell passes on [-7, 2) ps only
    outcome = search.search(lambda swept: -7 * PS <= swept < 2 * PS, 0.0)
    changes = outcome.record()["changes"]
    assert [passed for _, _, passed in changes] == [True, False]
    assert [(low / PS, high / PS) for low, high, _ in changes] == [(pytest.approx(-10.0), pytest.approx(-5.0)),
                                                                   (pytest.approx(0.0), pytest.approx(5.0))]


def test_record_of_a_single_change_to_fail():
    changes = search.search(lambda swept: swept < 3 * PS, 0.0).record()["changes"]
    assert [(low / PS, high / PS, passed) for low, high, passed in changes] == [
        (pytest.approx(0.0), pytest.approx(5.0), False)]


def test_found_point_records_no_changes():
    assert "changes" not in search.search(boundary_at(1.1 * PS), 0.0).record()


# no change


def test_all_passing_is_unconstrained():
    outcome = search.search(lambda swept: True, 0.0)
    assert outcome.status == search.UNCONSTRAINED
    assert outcome.value is None
    assert outcome.simulations <= 4 * search.SCAN_POINTS
    swept = [time for time, _ in outcome.trials]
    assert min(swept) == pytest.approx(-4 * NS)
    assert max(swept) == pytest.approx(4 * NS)


def test_all_failing_is_not_working():
    outcome = search.search(lambda swept: False, 0.0)
    assert outcome.status == search.NOT_WORKING
    assert outcome.value is None
    assert outcome.simulations <= 4 * search.SCAN_POINTS
    assert max(time for time, _ in outcome.trials) == pytest.approx(4 * NS)


# shift and wide windows


@pytest.mark.parametrize(
    "offset",
    [20.3 * PS, -20.3 * PS, 100.3 * PS, -100.3 * PS, 1.5 * NS, -1.5 * NS, 3.9 * NS, -3.9 * NS],
)
def test_boundary_away_from_prediction_is_found(offset):
    prediction = -0.23 * NS
    boundary = prediction + offset
    outcome = search.search(boundary_at(boundary), prediction)
    assert outcome.status == search.FOUND
    assert closed(outcome, boundary)
    assert outcome.simulations <= LIMIT


def test_shift_alone_finds_a_near_boundary():
    outcome = search.search(boundary_at(24.0 * PS), 0.0)
    assert closed(outcome, 24.0 * PS)
    assert max(time for time, _ in outcome.trials) < 1 * NS


@pytest.mark.parametrize("offset, status", [(4.2 * NS, search.NOT_WORKING), (-4.2 * NS, search.UNCONSTRAINED)])
def test_boundary_beyond_widest_window_is_not_found(offset, status):
    outcome = search.search(boundary_at(offset), 0.0)
    assert outcome.status == status
    assert outcome.value is None


def test_last_step_widens_the_first_window():
    outcome = search.search(boundary_at(70.0 * PS), 0.0, last_step=300 * PS)
    swept = sorted(time for time, _ in outcome.trials)
    assert swept[0] == pytest.approx(-75 * PS)
    assert swept[-1] == pytest.approx(75 * PS)
    assert closed(outcome, 70.0 * PS)


# count limit


def first_bracket_case(halvings_needed):
    # a boundary inside the first window, whose 5-point scan leaves a bracket of one scan step;
    # the step is set so that exactly halvings_needed halvings bring it to the closure
    step = 0.75 * 2**halvings_needed * CLOSURE
    return boundary_at(0.3 * step), 8 * step


def test_forty_simulations_are_allowed():
    evaluate, last_step = first_bracket_case(LIMIT - 5)
    outcome = search.search(evaluate, 0.0, last_step=last_step)
    assert outcome.status == search.FOUND
    assert outcome.simulations == LIMIT
    assert outcome.bracket[1] - outcome.bracket[0] <= CLOSURE


def test_forty_one_simulations_reach_the_limit():
    evaluate, last_step = first_bracket_case(LIMIT - 4)
    outcome = search.search(evaluate, 0.0, last_step=last_step)
    assert outcome.status == search.AT_LIMIT
    assert outcome.value is None
    assert outcome.bracket is None
    assert outcome.simulations == LIMIT
    unlimited = search.search(evaluate, 0.0, last_step=last_step, limit=LIMIT + 1)
    assert unlimited.status == search.FOUND
    assert unlimited.simulations == LIMIT + 1


# closure


def test_bracket_is_never_wider_than_closure():
    for index in range(60):
        boundary = (index - 30) * 97.3 * PS + index * 0.013 * PS
        for prediction, last_step in ((0.0, None), (boundary + 13 * PS, 40 * PS), (boundary - 2 * NS, None)):
            outcome = search.search(boundary_at(boundary), prediction, last_step=last_step)
            assert outcome.status == search.FOUND
            assert outcome.bracket[1] - outcome.bracket[0] <= CLOSURE
            assert closed(outcome, boundary)


def test_closure_check_rejects_a_boundary_shifted_by_more_than_closure():
    boundary = 6.4 * PS
    outcome = search.search(boundary_at(boundary), 0.0)
    assert closed(outcome, boundary)
    # a boundary just above the passing end, or further below it than the closure
    assert not closed(outcome, boundary + 0.6 * PS)
    assert not closed(outcome, boundary - 0.6 * PS)


# prediction

POSITIONS = [0.01 * NS, 0.5 * NS, 1.5 * NS]
SHIPPED = [-0.21 * NS, -0.08 * NS, 0.17 * NS]


def test_first_point_comes_from_shipped_entry():
    prediction, last_step = search.predict([None, None, None], SHIPPED, POSITIONS, 0)
    assert prediction == SHIPPED[0]
    assert last_step is None


def test_second_point_adds_shipped_step_to_measured_point():
    prediction, last_step = search.predict([-0.17 * NS, None, None], SHIPPED, POSITIONS, 1)
    assert prediction == pytest.approx(-0.17 * NS + 0.13 * NS)
    assert last_step is None


def test_third_point_extends_slope_over_unequal_steps():
    measured = [-0.17 * NS, -0.05 * NS, None]
    prediction, last_step = search.predict(measured, SHIPPED, POSITIONS, 2)
    # slope 0.12 ns over 0.49 ns, carried over the next 1.0 ns
    assert prediction == pytest.approx(-0.05 * NS + 0.12 * NS * 1.0 / 0.49)
    assert last_step == pytest.approx(0.12 * NS)


def test_third_point_ignores_shipped_entries():
    measured = [-0.17 * NS, -0.05 * NS, None]
    other = [0.0, 0.0, 5 * NS]
    assert search.predict(measured, other, POSITIONS, 2) == search.predict(measured, SHIPPED, POSITIONS, 2)


def test_no_shipped_entry_and_no_neighbour_fails():
    with pytest.raises(ValueError, match="no prediction"):
        search.predict([None, None, None], None, POSITIONS, 0)


# push-out closed by false position on the margin


def margin_at(boundary, slope=1.0, curve=0.0):
    """Bound minus delay: zero at the boundary, growing with the swept time, bent by curve."""
    return lambda swept: slope * (swept - boundary) + curve * (swept - boundary) ** 2 / NS


def test_linear_margin_closes_in_one_false_position_step_and_half_a_closure():
    # the scan at 5 ps spacing brackets 2.2 ps between 0 and 5 ps; false position lands on the
    # boundary, and the next trial half a closure above it passes
    outcome = search.search(margin_at(2.2 * PS), 0.0, margins=True)
    assert closed(outcome, 2.2 * PS)
    assert outcome.simulations == 5 + 2
    assert outcome.bracket[1] - outcome.bracket[0] == pytest.approx(CLOSURE / 2)


def test_first_false_position_step_against_hand_calculation():
    # the margin u + u^2 / 100 ps with u = swept - 3 ps is -2.91 ps at 0 and +2.04 ps at 5 ps, where
    # the scan brackets it, so the line between them crosses zero at 5 x 2.91 / 4.95 = 2.9394 ps
    trials = []

    def evaluate(swept):
        trials.append(swept)
        offset = swept - 3 * PS
        return offset + offset**2 / (100 * PS)

    outcome = search.search(evaluate, 0.0, margins=True)
    assert trials[5] == pytest.approx(5 * PS * 2.91 / 4.95, rel=1e-9)
    assert closed(outcome, 3 * PS)


@pytest.mark.parametrize("curve", [0.05, -0.05, 0.5], ids=["bent up", "bent down", "steep bend"])
@pytest.mark.parametrize("boundary", [-7.3 * PS, 1.1 * PS, 430 * PS])
def test_curved_margin_closes_with_fewer_simulations_than_halving(curve, boundary):
    by_margin = search.search(margin_at(boundary, curve=curve), 0.0, margins=True)
    by_verdict = search.search(lambda swept: margin_at(boundary, curve=curve)(swept) >= 0.0, 0.0)
    assert closed(by_margin, boundary)
    assert closed(by_verdict, boundary)
    assert by_margin.simulations < by_verdict.simulations


def test_end_without_margin_is_halved():
    # the failing side has no output edge and so no margin, as on the failing side of push-out
    trials = []

    def evaluate(swept):
        trials.append(swept)
        return None if swept < 2.2 * PS else swept - 2.2 * PS

    outcome = search.search(evaluate, 0.0, margins=True)
    assert trials[5] == pytest.approx(2.5 * PS)
    assert closed(outcome, 2.2 * PS)


def test_margin_that_creeps_from_one_side_is_pulled_across():
    # a margin that rises steeply just above the boundary keeps false position on the failing
    # side; the projection toward the middle holds it to one step more than halving
    def evaluate(swept):
        return (swept - 700 * PS) * (1.0 if swept < 700 * PS else 1e4)

    outcome = search.search(evaluate, 0.0, margins=True)
    by_verdict = search.search(lambda swept: evaluate(swept) >= 0.0, 0.0)
    assert closed(outcome, 700 * PS)
    assert outcome.simulations <= by_verdict.simulations + 1


def test_margin_search_stops_at_the_limit():
    outcome = search.search(margin_at(431 * PS), 0.0, limit=13, margins=True)
    assert outcome.status == search.AT_LIMIT
    assert outcome.simulations == 13


def test_verdict_search_never_reads_a_number_as_a_margin():
    # a failing verdict given as 0 must fail, as it did before margins existed
    outcome = search.search(lambda swept: 1 if swept >= 2.2 * PS else 0, 0.0)
    assert closed(outcome, 2.2 * PS)
    assert outcome.simulations == 5 + 4


# warm start


def test_warm_boundary_on_the_prediction_closes_inside_the_first_window():
    # the 4 ps window brackets the boundary at once, halves to 0.5 ps in three steps, and the two
    # guards pass
    outcome = search.search(boundary_at(1.3 * PS), 1.3 * PS, window=search.WARM_WINDOW)
    assert closed(outcome, 1.3 * PS)
    assert outcome.simulations == 2 + 3 + 2


def test_warm_boundary_just_outside_the_first_window_takes_one_doubling():
    trials = []

    def evaluate(swept):
        trials.append(swept)
        return swept >= 2.1 * PS

    outcome = search.search(evaluate, 0.0, window=search.WARM_WINDOW)
    assert closed(outcome, 2.1 * PS)
    assert trials[:3] == [pytest.approx(-2 * PS), pytest.approx(2 * PS), pytest.approx(4 * PS)]


@pytest.mark.parametrize("side", [-1, 1], ids=["below", "above"])
def test_warm_window_doubles_toward_a_far_boundary(side):
    boundary = side * 300 * PS
    outcome = search.search(boundary_at(boundary), 0.0, window=search.WARM_WINDOW)
    assert closed(outcome, boundary)


@pytest.mark.parametrize("warm", [False, True], ids=["five-point scan", "warm start"])
def test_window_that_passes_fails_and_passes_again_is_not_monotonic(warm):
    # fails below b, passes on [b, b + 5 ps), fails on [b + 5 ps, b + 13 ps) and passes above; the
    # warm window around b + 1 ps brackets b alone, and the guard at b + 10 ps fails
    b = 40 * PS
    outcome = search.search(
        lambda swept: b <= swept < b + 5 * PS or swept >= b + 13 * PS,
        b + 1 * PS,
        window=search.WARM_WINDOW if warm else None,
    )
    assert outcome.status == search.NON_MONOTONIC
    assert outcome.value is None


@pytest.mark.parametrize("guard", search.GUARDS)
def test_each_guard_failing_alone_is_not_monotonic(guard):
    b = 2.2 * PS
    outcome = search.search(
        lambda swept: swept >= b and not (b + guard - 1 * PS <= swept < b + guard + 1 * PS),
        b,
        window=search.WARM_WINDOW,
    )
    assert outcome.status == search.NON_MONOTONIC


@pytest.mark.parametrize("verdict, status", [(True, search.UNCONSTRAINED), (False, search.NOT_WORKING)])
def test_warm_window_without_change_up_to_the_widest_scan(verdict, status):
    outcome = search.search(lambda swept: verdict, 0.0, window=search.WARM_WINDOW)
    assert outcome.status == status


def test_warm_pass_below_a_fail_is_not_monotonic():
    outcome = search.search(lambda swept: swept < 0.0, 0.0, window=search.WARM_WINDOW)
    assert outcome.status == search.NON_MONOTONIC


# the limit of 40 with a warm start: a boundary 3 ns from the prediction and this closure take
# exactly 40 simulations, and half the closure one more
WARM_CLOSURE = CLOSURE / 2**12


def test_warm_search_of_forty_simulations_is_allowed():
    outcome = search.search(boundary_at(3.0007 * NS), 0.0, window=search.WARM_WINDOW, closure=WARM_CLOSURE)
    assert outcome.status == search.FOUND
    assert outcome.simulations == LIMIT


def test_warm_search_of_forty_one_simulations_reaches_the_limit():
    outcome = search.search(boundary_at(3.0007 * NS), 0.0, window=search.WARM_WINDOW, closure=WARM_CLOSURE / 2)
    assert outcome.status == search.AT_LIMIT
    assert outcome.simulations == LIMIT


# push-out bracket from the pass-fail result


def test_pushout_on_a_convex_row_doubles_the_gap_until_the_upper_end_passes():
    # the neighbours' gap of 100 ps undershoots a push-out 300 ps above pass-fail: the upper end
    # fails at 100 and 200 ps and passes at 400 ps, and false position closes between 200 and 400 ps
    trials = []
    start, boundary = 50 * PS, 350 * PS

    def margin(swept):
        trials.append(swept)
        return (swept - boundary) * (1 + (swept - start) / (100 * PS))

    outcome = search.pushout(margin, start, 100 * PS, {start - 0.4 * PS: None, start: margin(start)})
    assert closed(outcome, boundary)
    assert trials[1:4] == [pytest.approx(150 * PS), pytest.approx(250 * PS), pytest.approx(450 * PS)]


def test_pushout_reads_seeds_without_running_them():
    runs = []

    def margin(swept):
        runs.append(swept)
        return swept - 12.3 * PS

    seeds = {-0.4 * PS: None, 0.0: -12.3 * PS, 10 * PS: -2.3 * PS, 20 * PS: 7.7 * PS}
    outcome = search.pushout(margin, 0.0, 5 * PS, seeds)
    assert closed(outcome, 12.3 * PS)
    assert all(swept not in seeds for swept in runs)
    assert outcome.simulations == len(runs)


def test_pushout_at_the_pass_fail_result_takes_its_bracket():
    outcome = search.pushout(lambda swept: 1.0, 0.0, 5 * PS, {-0.4 * PS: None, 0.0: 3 * PS})
    assert outcome.status == search.FOUND
    assert outcome.bracket == (-0.4 * PS, 0.0)
    assert outcome.simulations == 0


def test_pushout_that_fails_again_above_a_pass_is_not_monotonic():
    seeds = {-0.4 * PS: None, 0.0: -1 * PS, 10 * PS: 2 * PS, 20 * PS: -3 * PS}
    outcome = search.pushout(lambda swept: 1.0, 0.0, 5 * PS, seeds)
    assert outcome.status == search.NON_MONOTONIC


def test_pushout_that_never_passes_is_not_working():
    outcome = search.pushout(lambda swept: -1.0, 0.0, 5 * PS, {-0.4 * PS: None, 0.0: -1.0})
    assert outcome.status == search.NOT_WORKING


def test_pushout_counts_its_runs_against_the_limit():
    outcome = search.pushout(lambda swept: swept - 5 * NS, 0.0, 1 * PS, {0.0: -5 * NS}, limit=5)
    assert outcome.status == search.AT_LIMIT
    assert outcome.simulations == 5


def test_pushout_on_verdicts_halves_between_the_same_ends():
    seeds = {-0.4 * PS: False, 0.0: False, 10 * PS: False, 20 * PS: True}
    outcome = search.pushout(lambda swept: swept >= 12.3 * PS, 0.0, 5 * PS, seeds, margins=False)
    assert closed(outcome, 12.3 * PS)
    # halving 10 ps down to 0.5 ps takes five trials
    assert outcome.simulations == 5
