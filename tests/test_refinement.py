import pytest

from ebpulse.characterise import cell
from ebpulse.simulation import search
from ebpulse.characterise import tables
from ebpulse.characterise.cell import Run
from ebpulse.characterise.refinement import REFINEMENT_ROUNDS, assemble, grid_of, refinement, unseen_check
from ebpulse.simulation.decks import Waveforms
from tests.cells import HD_THRESHOLDS

PS = 1e-12
NS = 1e-9
INDEX = [0.01 * NS, 0.5 * NS, 1.5 * NS]
CELL = "sky130_fd_sc_hd__dfrtp_1"
FLAT = 20 * PS
# the interpolation misses each joined midpoint by this much, against a bound of 2 ps there
MISS = 3 * PS

RECOVERY_SPEC = {
    "kind": "control",
    "pin": "RESET_B",
    "related_pin": "CLK",
    "timing_type": "recovery_rising",
    "when": None,
    "table": "rise_constraint",
    "degrade_pct": 10.0,
    "index_1": INDEX,
    "index_2": INDEX,
    "shipped": [[-0.2 * NS] * 3] * 3,
    "origin": "shipped",
    "replaces": None,
    "rule": None,
}
PULSE_SPEC = {
    "kind": "pulse",
    "pin": "CLK",
    "related_pin": "CLK",
    "timing_type": "min_pulse_width",
    "when": None,
    "table": "fall_constraint",
    "high": False,
    "degrade_pct": 10.0,
    "index_1": INDEX,
    "index_2": None,
    "shipped": [[0.2 * NS, 0.8 * NS, 2.5 * NS]],
    "origin": "shipped",
    "replaces": None,
    "rule": None,
}
SPECS = [RECOVERY_SPEC, PULSE_SPEC]


# analytic tables


def linear_2d(x, y):
    return 100 * PS + 0.04 * x - 0.03 * y


def linear_1d(x, y):
    return FLAT + 0.05 * x


def bend_past(rounds_joining):
    """Flat up to a bend in the last interval of INDEX, steep after it.

    The bend lies 1/2**n of the last interval below its end, so the midpoints of the interval
    that holds it join one a round for n rounds and the round after joins nothing.
    """
    low, high = INDEX[-2], INDEX[-1]
    bend = high - (high - low) / 2**rounds_joining
    slope = MISS * 2 ** (rounds_joining + 1) / (high - low)

    def value(x, y):
        return FLAT + (0.0 if y is None else 5 * PS / NS * y) + slope * max(0.0, x - bend)

    return value


def measured_point(value, x, y, status=search.FOUND):
    return {
        "x": x,
        "y": y,
        "status": status,
        "value": value if status == search.FOUND else None,
        "passfail_value": value - 10 * PS if status == search.FOUND else None,
        "criterion": "pushout" if status == search.FOUND else "passfail",
        "ramp_limited": False,
        "states": [{"state": "D=1", "status": status, "value": value}],
    }


def grid_points(spec):
    if spec["index_2"] is None:
        return [(x, None) for x in spec["index_1"]]
    return [(x, y) for x in spec["index_1"] for y in spec["index_2"]]


def after_grid(functions):
    """The states of both tables as characterise() leaves them after round 0."""
    states = []
    for spec, function in zip(SPECS, functions):
        known = {point: measured_point(function(*point), *point) for point in grid_points(spec)}
        states.append(
            {
                "known": known,
                "index_1": sorted(spec["index_1"]),
                "index_2": spec["index_2"],
                "bend": None,
                "rounds": [],
                "settled": False,
                "unseen": None,
            }
        )
    return states


class Rounds:
    """A fake measure_round that answers every wanted point from the tables' functions."""

    def __init__(self, functions, failing=None):
        self.functions = functions
        self.failing = failing or {}
        self.asked = []
        self.predictions = []

    def __call__(self, number, wanted):
        self.asked.append((number, [position for position, _, _ in wanted]))
        answers = []
        for position, points, predictions in wanted:
            assert len(predictions) == len(points)
            self.predictions += [(position, x, y, start) for (x, y), start in zip(points, predictions)]
            answers.append(
                [
                    [x, y, measured_point(self.functions[position](x, y), x, y, self.failing.get((number, position), search.FOUND))]
                    for x, y in points
                ]
            )
        return answers


# refinement rounds


def test_linear_tables_settle_in_the_first_round():
    functions = [linear_2d, linear_1d]
    states = after_grid(functions)
    rounds = Rounds(functions)
    refinement(states, SPECS, rounds)
    assert rounds.asked == [(1, [0, 1])]
    assert [state["rounds"] for state in states] == [
        [{"round": 1, "points": 16, "joined": []}],
        [{"round": 1, "points": 2, "joined": []}],
    ]
    assert all(state["settled"] for state in states)
    assert states[0]["index_1"] == INDEX and states[0]["index_2"] == INDEX
    assert states[1]["index_1"] == INDEX
    assert [assemble(spec, state, True)["status"] for spec, state in zip(SPECS, states)] == ["measured", "measured"]
    # a midpoint of a linear table is predicted exactly, for the written value and the pass-fail boundary
    for position, x, y, start in rounds.predictions:
        assert start["value"][0] == pytest.approx(functions[position](x, y), abs=1e-6 * PS)
        assert start["passfail_value"][0] == pytest.approx(functions[position](x, y) - 10 * PS, abs=1e-6 * PS)


@pytest.mark.parametrize("bent", [0, 1], ids=["2-D bends", "1-D bends"])
@pytest.mark.parametrize("joining", [1, 2, 3])
def test_bend_joins_one_midpoint_a_round(bent, joining):
    functions = [linear_2d, linear_1d]
    functions[bent] = bend_past(joining)
    states = after_grid(functions)
    rounds = Rounds(functions)
    refinement(states, SPECS, rounds)
    state = states[bent]
    assert state["settled"]
    assert len(state["rounds"]) == joining + 1
    assert state["rounds"][-1]["joined"] == []
    joined = [item for entry in state["rounds"][:-1] for item in entry["joined"]]
    assert [axis for axis, _, _ in joined] == ["index_1"] * joining
    assert all(miss == pytest.approx(MISS, abs=1e-3 * PS) for _, _, miss in joined)
    assert all(INDEX[-2] < point < INDEX[-1] for _, point, _ in joined)
    assert len(state["index_1"]) == len(INDEX) + joining
    if bent == 0:
        assert state["index_2"] == INDEX
    # the table that settled in round 1 is not measured again
    assert [positions for _, positions in rounds.asked] == [[0, 1]] + [[bent]] * joining
    assert [len(entry["rounds"]) for entry in states] == [joining + 1 if position == bent else 1 for position in (0, 1)]


@pytest.mark.parametrize("bent", [0, 1], ids=["2-D bends", "1-D bends"])
def test_table_that_settles_in_the_last_round_is_kept(bent):
    functions = [linear_2d, linear_1d]
    functions[bent] = bend_past(REFINEMENT_ROUNDS - 1)
    states = after_grid(functions)
    refinement(states, SPECS, Rounds(functions), REFINEMENT_ROUNDS)
    state = states[bent]
    assert state["settled"]
    assert len(state["rounds"]) == REFINEMENT_ROUNDS
    assert assemble(SPECS[bent], state, True)["status"] == "measured"


@pytest.mark.parametrize("bent", [0, 1], ids=["2-D bends", "1-D bends"])
def test_table_still_joining_in_the_last_round_fails(bent):
    functions = [linear_2d, linear_1d]
    functions[bent] = bend_past(REFINEMENT_ROUNDS)
    states = after_grid(functions)
    rounds = Rounds(functions)
    refinement(states, SPECS, rounds, REFINEMENT_ROUNDS)
    state = states[bent]
    assert not state["settled"]
    assert len(state["rounds"]) == REFINEMENT_ROUNDS
    assert state["rounds"][-1]["joined"] != []
    assert len(rounds.asked) == REFINEMENT_ROUNDS
    table = assemble(SPECS[bent], state, True)
    assert table["status"] == "failed"
    assert table["reason"] == f"refinement did not settle within {REFINEMENT_ROUNDS} rounds"


def test_failed_point_in_a_round_fails_the_table():
    functions = [linear_2d, bend_past(2)]
    states = after_grid(functions)
    rounds = Rounds(functions, failing={(1, 0): search.NOT_WORKING})
    refinement(states, SPECS, rounds)
    assert states[0]["failed"] == "not_working in refinement round 1"
    assert states[0]["rounds"] == [{"round": 1, "points": 16, "joined": [], "failed": True}]
    assert not states[0]["settled"]
    assert [positions for _, positions in rounds.asked] == [[0, 1], [1], [1]]
    table = assemble(RECOVERY_SPEC, states[0], True)
    assert table["status"] == "failed"
    assert table["reason"] == "not_working in refinement round 1"
    assert assemble(PULSE_SPEC, states[1], True)["status"] == "measured"


def test_table_with_a_failed_grid_point_is_not_refined():
    functions = [linear_2d, linear_1d]
    states = after_grid(functions)
    point = (INDEX[1], None)
    states[1]["known"][point] = measured_point(None, *point, status=search.NON_MONOTONIC)
    rounds = Rounds(functions)
    refinement(states, SPECS, rounds)
    assert rounds.asked == [(1, [0])]
    table = assemble(PULSE_SPEC, states[1], True)
    assert table["status"] == "failed"
    assert "non_monotonic" in table["reason"]


def test_ramp_limited_table_is_not_refined():
    functions = [linear_2d, linear_1d]
    states = after_grid(functions)
    for point in states[1]["known"].values():
        point["ramp_limited"] = True
    rounds = Rounds(functions)
    refinement(states, SPECS, rounds)
    assert rounds.asked == [(1, [0])]
    assert assemble(PULSE_SPEC, states[1], True)["status"] == "unconstrained"


# a delay table refines to a share of the bound

DELAY_SPEC = dict(RECOVERY_SPEC, kind="delay", pin="Y", related_pin="A", timing_type="combinational", table="cell_fall",
                  degrade_pct=None, shipped=None)


def bulged_midpoint(factor):
    """linear_2d, except on the middle line of the last index_1 interval, which lies below the
    interpolation by factor times its 5 % bound."""
    middle = tables.midpoints(INDEX)[1]

    def value(x, y):
        linear = linear_2d(x, y)
        return linear / (1 + tables.RELATIVE_BOUND * factor) if x == middle else linear

    return value


@pytest.mark.parametrize("factor, delay_joins", [(0.81, True), (0.79, False), (0.99, True)])
def test_a_delay_table_joins_at_its_share_of_the_bound_and_a_constraint_table_at_the_bound(factor, delay_joins):
    specs = [RECOVERY_SPEC, DELAY_SPEC]
    functions = [bulged_midpoint(factor), bulged_midpoint(factor)]
    states = [
        {"known": {point: measured_point(function(*point), *point) for point in grid_points(spec)}, "index_1": INDEX,
         "index_2": INDEX, "bend": None, "rounds": [], "settled": False, "unseen": None}
        for spec, function in zip(specs, functions)
    ]
    refinement(states, specs, Rounds(functions))
    assert all(state["settled"] for state in states)
    middle = tables.midpoints(INDEX)[1]
    assert states[0]["index_1"] == INDEX
    assert states[1]["index_1"] == (sorted(INDEX + [middle]) if delay_joins else INDEX)
    assert len(states[1]["rounds"]) == (2 if delay_joins else 1)


def test_a_delay_table_left_out_names_the_load_of_its_miss():
    specs = [DELAY_SPEC, PULSE_SPEC]
    states = after_grid([linear_2d, linear_1d])
    refinement(states, specs, Rounds([linear_2d, linear_1d]))
    unseen_check(states, specs, CELL, Unseen(states, moved=(0, 1, below_by_bound(1.5))))
    table = assemble(DELAY_SPEC, states[0], True)
    worst = states[0]["unseen"]["worst"]
    assert table["status"] == "excluded"
    assert table["reason"].endswith(f"at slew {worst['x'] * 1e12:.1f} ps and load {worst['y'] * 1e15:.2f} fF")


# the unseen-point check


def settled_linear():
    functions = [linear_2d, linear_1d]
    states = after_grid(functions)
    refinement(states, SPECS, Rounds(functions))
    assert all(state["settled"] for state in states)
    return states


class Unseen:
    """A fake measure_unseen: each draw gets the table's own interpolation, one draw is moved."""

    def __init__(self, states, moved=None, status=search.FOUND):
        self.states = states
        self.moved = moved
        self.status = status
        self.asked = []

    def __call__(self, wanted):
        self.asked.append(wanted)
        answers = []
        for position, draws, predictions in wanted:
            assert len(predictions) == len(draws)
            state = self.states[position]
            values = grid_of(SPECS[position], state["known"], state["index_1"], state["index_2"])
            results = []
            for number, (x, y) in enumerate(draws):
                value = tables.interpolate(state["index_1"], state["index_2"], values, x, y)
                status = search.FOUND
                if self.moved is not None and (position, number) == self.moved[:2]:
                    value = self.moved[2](value)
                    status = self.status
                results.append(measured_point(value, x, y, status))
            answers.append(results)
        return answers


def below_by_bound(factor):
    # the interpolation i misses the direct value d by factor times its 5 % bound, so i - d = 0.05 d factor
    return lambda interpolated: interpolated / (1 + tables.RELATIVE_BOUND * factor)


def test_unseen_draws_four_points_with_one_in_each_last_interval():
    states = settled_linear()
    unseen = Unseen(states)
    unseen_check(states, SPECS, CELL, unseen)
    (wanted,) = unseen.asked
    assert [position for position, _, _ in wanted] == [0, 1]
    draws_2d, draws_1d = wanted[0][1], wanted[1][1]
    assert len(draws_2d) == len(draws_1d) == tables.UNSEEN_COUNT
    assert INDEX[-2] < draws_2d[0][0] < INDEX[-1]
    assert INDEX[-2] < draws_2d[1][1] < INDEX[-1]
    assert INDEX[-2] < draws_1d[0][0] < INDEX[-1]
    assert all(y is None for _, y in draws_1d)
    assert all(state["unseen"]["passed"] for state in states)
    assert [assemble(spec, state, True)["status"] for spec, state in zip(SPECS, states)] == ["measured", "measured"]


@pytest.mark.parametrize("position", [0, 1], ids=["2-D", "1-D"])
def test_unseen_miss_just_over_the_bound_excludes_the_table(position):
    states = settled_linear()
    unseen_check(states, SPECS, CELL, Unseen(states, moved=(position, 2, below_by_bound(1.001))))
    record = states[position]["unseen"]
    assert record["passed"] is False
    worst = record["worst"]
    assert worst["miss"] > worst["bound"] > tables.ABSOLUTE_BOUND
    assert worst == record["points"][2]
    table = assemble(SPECS[position], states[position], True)
    assert table["status"] == "excluded"
    assert f"{worst['miss'] * 1e12:+.2f} ps" in table["reason"]
    assert f"bound of {worst['bound'] * 1e12:.2f} ps" in table["reason"]
    other = 1 - position
    assert states[other]["unseen"]["passed"] is True
    assert assemble(SPECS[other], states[other], True)["status"] == "measured"


@pytest.mark.parametrize("position", [0, 1], ids=["2-D", "1-D"])
def test_unseen_miss_just_inside_the_bound_passes(position):
    states = settled_linear()
    unseen_check(states, SPECS, CELL, Unseen(states, moved=(position, 2, below_by_bound(0.999))))
    record = states[position]["unseen"]
    assert record["passed"] is True
    assert record["worst"] == record["points"][2]
    assert 0.99 < record["worst"]["ratio"] < 1.0
    assert assemble(SPECS[position], states[position], True)["status"] == "measured"


def test_failed_unseen_search_excludes_the_table():
    states = settled_linear()
    unseen_check(states, SPECS, CELL, Unseen(states, moved=(1, 0, lambda value: value), status=search.NON_MONOTONIC))
    record = states[1]["unseen"]
    assert record["passed"] is False
    assert [item["status"] for item in record["failed_points"]] == [search.NON_MONOTONIC]
    table = assemble(PULSE_SPEC, states[1], True)
    assert table["status"] == "excluded"
    assert table["reason"] == "unseen-point search failed: non_monotonic"


NAMED = [[(0.3 * NS, 0.7 * NS), (1.2 * NS, 0.5 * NS)], [(1.1 * NS, None)]]


def test_named_points_follow_the_drawn_ones_and_are_marked():
    states = settled_linear()
    unseen = Unseen(states)
    unseen_check(states, SPECS, CELL, unseen, NAMED)
    (wanted,) = unseen.asked
    for (_, draws, _), named in zip(wanted, NAMED):
        assert len(draws) == tables.UNSEEN_COUNT + len(named)
        assert [tuple(point) for point in draws[tables.UNSEEN_COUNT:]] == named
    for state, named in zip(states, NAMED):
        records = state["unseen"]["points"]
        assert [record["named"] for record in records] == [False] * tables.UNSEEN_COUNT + [True] * len(named)
        assert [(record["x"], record["y"]) for record in records[tables.UNSEEN_COUNT:]] == named


@pytest.mark.parametrize("position", [0, 1], ids=["2-D", "1-D"])
def test_named_point_just_past_the_bound_excludes_the_table(position):
    states = settled_linear()
    moved = (position, tables.UNSEEN_COUNT, below_by_bound(1.001))
    unseen_check(states, SPECS, CELL, Unseen(states, moved=moved), NAMED)
    record = states[position]["unseen"]
    assert record["passed"] is False
    assert record["worst"] == record["points"][tables.UNSEEN_COUNT] and record["worst"]["named"] is True
    assert assemble(SPECS[position], states[position], True)["status"] == "excluded"
    assert assemble(SPECS[1 - position], states[1 - position], True)["status"] == "measured"


def test_named_point_on_a_grid_point_fails_before_the_session():
    states = settled_linear()
    unseen = Unseen(states)
    with pytest.raises(tables.TableError, match="grid point"):
        unseen_check(states, SPECS, CELL, unseen, [[(INDEX[1], INDEX[2])], []])
    assert unseen.asked == []


def test_unsettled_table_gets_no_unseen_points():
    functions = [linear_2d, bend_past(REFINEMENT_ROUNDS)]
    states = after_grid(functions)
    refinement(states, SPECS, Rounds(functions))
    unseen = Unseen(states)
    unseen_check(states, SPECS, CELL, unseen)
    assert [position for position, _, _ in unseen.asked[0]] == [0]
    assert states[1]["unseen"] is None


# sessions of later rounds and the cache


class FakeSession:
    def __init__(self, folder, deck_text, spinit):
        self.folder = folder
        self.simulations = 7
        self.load_seconds = 0.5
        self.peak_memory_kilobytes = 1024
        self.closed = False
        self.aborted = False
        FakeSession.made.append(self)

    def close(self):
        self.closed = True

    def abort(self):
        self.aborted = True


@pytest.fixture
def run(tmp_path, monkeypatch):
    spinit = tmp_path / "kit" / "sky130A" / "libs.tech" / "combined" / "spinit"
    spinit.parent.mkdir(parents=True)
    spinit.write_text("* spinit\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    FakeSession.made = []
    monkeypatch.setattr(cell, "Session", FakeSession)
    run = Run.__new__(Run)
    run.deck = "ebpulse session of a test cell\n.end\n"
    run.cell_name = CELL
    run.conventions = {"corner": "tt_025C_1v80"}
    run.netlist_kind = "plain"
    run.method = "0" * 64
    run.margins = True
    run.group = None
    run.scanned = []
    run.version = "ngspice-45 : Circuit level simulation program"
    run.digest = "3" * 64
    run.cache = tmp_path / "cache"
    run.runs = tmp_path / "runs"
    run.sessions = []
    run.structure = {"name": CELL}
    run.waveforms = Waveforms(1.8, HD_THRESHOLDS, 1.0)
    run.vdd = 1.8
    return run


def work_giving(result, done):
    def work(characterisation):
        assert isinstance(characterisation.session, FakeSession)
        done.append(result)
        return result

    return work


def test_later_round_leaves_the_grid_in_the_cache(run):
    done = []
    grid_job = {"tables": [[0.01e-9, 0.5e-9]]}
    first_round = {"round": 1, "points": [[0, [[0.255e-9, None]], [[0.2e-9, None]]]]}
    assert run.session("grid", grid_job, work_giving({"grid": 1}, done)) == {"grid": 1}
    assert run.session("round_1", first_round, work_giving({"round": 1}, done)) == {"round": 1}
    changed_round = {"round": 1, "points": [[0, [[0.3e-9, None]], [[0.2e-9, None]]]]}
    assert run.session("grid", grid_job, work_giving({"grid": 2}, done)) == {"grid": 1}
    assert run.session("round_1", changed_round, work_giving({"round": 2}, done)) == {"round": 2}
    assert [session.folder.name for session in FakeSession.made] == ["grid", "round_1", "round_1"]
    assert all(session.closed and not session.aborted for session in FakeSession.made)
    assert done == [{"grid": 1}, {"round": 1}, {"round": 2}]
    assert [(record["name"], record["from_cache"]) for record in run.sessions] == [
        ("grid", False),
        ("round_1", False),
        ("grid", True),
        ("round_1", False),
    ]
    assert len(list(run.cache.iterdir())) == 3


def test_failed_session_is_aborted_and_not_cached(run):
    def work(characterisation):
        raise tables.TableError("a failed round")

    with pytest.raises(tables.TableError, match="a failed round"):
        run.session("round_2", {"round": 2}, work)
    (session,) = FakeSession.made
    assert session.aborted and not session.closed
    assert not run.cache.exists() or list(run.cache.iterdir()) == []
    assert run.sessions == []
