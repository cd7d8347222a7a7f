import json
import subprocess
import sys
from pathlib import Path

import pytest

from ebpulse.arcs.data import data_arcs
from ebpulse.simulation import search
from ebpulse.characterise.plan import plan
from tests.direct import batch
from tests.sessions import measured_state

pytestmark = pytest.mark.ngspice

ROOT = Path(__file__).resolve().parent.parent
CORNER = "tt_025C_1v80"
CELL = "sky130_fd_sc_hd__dfrtp_1"
PS = 1e-12
NS = 1e-9
SLEW = 0.01 * NS
FAST = 0.01 * NS
FAR_AHEAD = 2 * NS
# the test's own schedule differs from ebpulse's, with a capture at 1 ns, the clock back low at 2 ns and the data set at 3 ns
CAPTURE = 1.0 * NS
TIMED = 5.0 * NS


@pytest.fixture(scope="module")
def conventions(tmp_path_factory):
    output = tmp_path_factory.mktemp("conventions") / f"{CORNER}.json"
    run = subprocess.run(
        [sys.executable, "-m", "ebpulse.conventions", CORNER, CELL, "--output", str(output)],
        cwd=ROOT,
        capture_output=True,
        text=True,
    )
    assert run.returncode == 0, run.stderr
    thresholds = json.loads(output.read_text())["library"]["thresholds"]
    assert thresholds["slew_lower_threshold_pct_rise"] == 20.0
    assert thresholds["slew_upper_threshold_pct_rise"] == 80.0
    assert thresholds["input_threshold_pct_rise"] == 50.0
    return json.loads(output.read_text())


def table_of(conventions, timing_type):
    (entry,) = [
        item
        for item in plan(conventions, CELL)
        if item["timing_type"] == timing_type and item["table"] == "rise_constraint" and item["pin"] == "D"
    ]
    assert entry["index_1"][0] == pytest.approx(SLEW)
    assert entry["index_2"][0] == pytest.approx(SLEW)
    return entry


def measure(conventions, timing_type, folder):
    entry = table_of(conventions, timing_type)
    structure = dict(conventions["cells"][CELL], name=CELL)
    (arc,) = data_arcs(structure, timing_type, "D", "rise_constraint", entry["degrade_pct"])
    result = measured_state(folder, conventions, CELL, arc, SLEW, SLEW, entry["shipped"][0][0])
    assert result["status"] == search.FOUND
    assert result["criterion"] == "pushout"
    return entry, result


@pytest.fixture(scope="module")
def setup_point(conventions, tmp_path_factory):
    return measure(conventions, "setup_rising", tmp_path_factory.mktemp("setup") / "run")


@pytest.fixture(scope="module")
def hold_point(conventions, tmp_path_factory):
    return measure(conventions, "hold_rising", tmp_path_factory.mktemp("hold") / "run")


# the test's own decks, with one rise of D against one rising edge of CLK and Q at the other level before


def pwl(initial, edges, vdd, stop):
    """A PWL text from the initial level and (middle, rising, slew) edges, each a full ramp of slew / 0.6."""
    level = vdd if initial else 0.0
    points = [(0.0, level)]
    for middle, rising, slew in edges:
        ramp = slew / 0.6
        points += [(middle - ramp / 2, level), (middle + ramp / 2, vdd if rising else 0.0)]
        level = vdd if rising else 0.0
    points.append((stop + NS, level))
    return " ".join(f"{time:.9e} {value}" for time, value in points)


def direct_transients(folder, conventions, kind, sweeps, leave=None):
    """Final Q and CLK-to-Q delay of one transient per swept time: setup sweeps D's rise ahead of the
    clock edge with Q low before it, hold sweeps it after the edge with Q high before it. With leave,
    each result also gives the time at which Q crossed that (level, sense) before the sample, or None."""
    vdd = conventions["voltage"]
    trials = []
    for swept in sweeps:
        clock = TIMED + max(0.0, swept)
        data = clock - swept if kind == "setup" else clock + swept
        sample = max(clock, data) + 2.0 * NS
        stop = sample + 0.05 * NS
        clock_edges = [(CAPTURE, True, FAST), (2 * CAPTURE, False, FAST), (clock, True, SLEW)]
        # the capture stores 0 for setup and 1 for hold, then D returns low ahead of the timed edges
        data_edges = [(data, True, SLEW)] if kind == "setup" else [(3 * CAPTURE, False, FAST), (data, True, SLEW)]
        trials.append((clock, sample, stop, clock_edges, data_edges, kind == "hold"))
    runs = [
        (
            [("clk", pwl(False, clock_edges, vdd, stop)), ("d", pwl(initial, data_edges, vdd, stop))],
            stop,
            sample,
            "rise" if kind == "setup" else "fall",
            clock - NS,
        )
        for clock, sample, stop, clock_edges, data_edges, initial in trials
    ]
    _, _, stop, clock_edges, data_edges, initial = trials[0]
    sources = {
        "clk": f"pwl({pwl(False, clock_edges, vdd, stop)})",
        "d": f"pwl({pwl(initial, data_edges, vdd, stop)})",
        "reset_b": f"{vdd}",
    }
    measured = batch(folder, f"{kind} of {CELL} by direct transients", conventions, CELL, sources, runs, leave=leave)
    return [
        (final, None if cross is None else cross - clock, *left)
        for (final, cross, *left), (clock, *_) in zip(measured, trials)
    ]


def passes(final, delay, reference, conventions, degrade_pct, level):
    vdd = conventions["voltage"]
    at_rail = abs(final - (vdd if level else 0.0)) < 0.1 * vdd
    return at_rail and delay is not None and delay <= (1 + degrade_pct / 100) * reference


def sweep(conventions, kind, result, folder):
    value = result["value"]
    sweeps = {"failing": value - PS, "value": value, "passing": value + PS, "far": value + FAR_AHEAD}
    return dict(zip(sweeps, direct_transients(folder, conventions, kind, list(sweeps.values()))))


@pytest.fixture(scope="module")
def setup_direct(conventions, setup_point, tmp_path_factory):
    return sweep(conventions, "setup", setup_point[1], tmp_path_factory.mktemp("setup_direct") / "run")


@pytest.fixture(scope="module")
def hold_direct(conventions, hold_point, tmp_path_factory):
    return sweep(conventions, "hold", hold_point[1], tmp_path_factory.mktemp("hold_direct") / "run")


@pytest.mark.parametrize("kind", ["setup", "hold"])
def test_value_against_direct_transients(kind, conventions, request):
    entry, _ = request.getfixturevalue(f"{kind}_point")
    direct = request.getfixturevalue(f"{kind}_direct")
    # setup captures D's new level 1, hold keeps its old level 0
    level = kind == "setup"
    final, reference = direct["far"]
    assert abs(final - (conventions["voltage"] if level else 0.0)) < 0.1 * conventions["voltage"]
    assert reference is not None
    assert not passes(*direct["failing"], reference, conventions, entry["degrade_pct"], level)
    assert passes(*direct["passing"], reference, conventions, entry["degrade_pct"], level)


# signoff/pending lists this miss. At the written hold the session's 10 ps step reads Q 198.9 ps after the
# clock edge and direct transients at a 1 ps step 197.8 ps, while both give the reference within 0.1 ps.
HOLD_MISS = pytest.mark.xfail(
    strict=True, reason="hold push-out 9.41 % against 8.84 % by direct transients at a 1 ps step, past 0.5 points"
)


@pytest.mark.parametrize("kind", ["setup", pytest.param("hold", marks=HOLD_MISS)])
def test_pushout_against_ratio_of_direct_delays(kind, request):
    _, result = request.getfixturevalue(f"{kind}_point")
    direct = request.getfixturevalue(f"{kind}_direct")
    delay, reference = direct["value"][1], direct["far"][1]
    assert delay is not None and reference is not None
    assert result["pushout"]["pushout_pct"] == pytest.approx(100 * (delay / reference - 1), abs=0.5)
    assert result["reference_delay"] == pytest.approx(reference, abs=1 * PS)


def test_hold_pushout_lies_on_the_passing_side_of_pass_fail(hold_point):
    _, result = hold_point
    assert result["value"] >= result["passfail"]["value"]


# hold pass-fail judged over the interval in which Q must hold


@pytest.fixture(scope="module")
def hold_passfail_direct(conventions, hold_point, tmp_path_factory):
    value = hold_point[1]["passfail"]["value"]
    folder = tmp_path_factory.mktemp("hold_passfail_direct") / "run"
    # Q falls to the captured 0, so it leaves the band by rising through its inner edge
    leave = (0.1 * conventions["voltage"], "rise")
    return direct_transients(folder, conventions, "hold", [value - PS, value + PS], leave=leave)


def test_hold_passfail_against_direct_transients(conventions, hold_passfail_direct):
    vdd = conventions["voltage"]
    (failing_final, _, failing_leave), (passing_final, _, passing_leave) = hold_passfail_direct
    assert not (abs(failing_final) < 0.1 * vdd and failing_leave is None)
    assert abs(passing_final) < 0.1 * vdd and passing_leave is None
