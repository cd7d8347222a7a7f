import json
import subprocess
import sys
from pathlib import Path

import pytest

from ebpulse.arcs.control import control_arcs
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
FAR_AHEAD = 2 * NS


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
    return json.loads(output.read_text())


@pytest.fixture(scope="module")
def recovery_table(conventions):
    tables = [entry for entry in plan(conventions, CELL) if entry["timing_type"] == "recovery_rising"]
    assert [entry["pin"] for entry in tables] == ["RESET_B"]
    entry = tables[0]
    assert entry["index_1"][0] == pytest.approx(SLEW)
    assert entry["index_2"][0] == pytest.approx(SLEW)
    return entry


@pytest.fixture(scope="module")
def measured(conventions, recovery_table, tmp_path_factory):
    """ebpulse's recovery point of RESET_B against CLK at the smallest slews."""
    structure = dict(conventions["cells"][CELL], name=CELL)
    (arc,) = control_arcs(structure, "recovery_rising", "RESET_B", recovery_table["degrade_pct"])
    prediction = recovery_table["shipped"][0][0]
    folder = tmp_path_factory.mktemp("session") / "run"
    result = measured_state(folder, conventions, CELL, arc, SLEW, SLEW, prediction)
    assert result["status"] == search.FOUND
    assert result["criterion"] == "pushout"
    return result


# the test's own deck: CLK rises once, RESET_B is released the swept time before it, D is high


def rising(middle, ramp, vdd, stop):
    start = middle - ramp / 2
    return f"0 0 {start:.9e} 0 {start + ramp:.9e} {vdd} {stop + NS:.9e} {vdd}"


def direct_transients(folder, conventions, sweeps):
    """Final Q and CLK-to-Q delay of one transient per swept time, all in one ngspice batch run."""
    thresholds = conventions["library"]["thresholds"]
    assert thresholds["slew_lower_threshold_pct_rise"] == 20.0
    assert thresholds["slew_upper_threshold_pct_rise"] == 80.0
    assert thresholds["input_threshold_pct_rise"] == 50.0
    assert conventions["library"]["slew_derate_from_library"] == 1.0
    vdd = conventions["voltage"]
    ramp = SLEW / 0.6
    trials = []
    for swept in sweeps:
        clock = 0.3 * NS + ramp / 2 + max(0.0, swept)
        sample = clock + max(0.0, -swept) + ramp / 2 + 1.0 * NS
        trials.append((swept, clock, sample, sample + 0.05 * NS))
    _, clock, _, stop = trials[0]
    sources = {
        "clk": f"pwl({rising(clock, ramp, vdd, stop)})",
        "d": f"{vdd}",
        "reset_b": f"pwl({rising(clock - sweeps[0], ramp, vdd, stop)})",
    }
    runs = [
        (
            [("clk", rising(clock, ramp, vdd, stop)), ("reset_b", rising(clock - swept, ramp, vdd, stop))],
            stop,
            sample,
            "rise",
            0.0,
        )
        for swept, clock, sample, stop in trials
    ]
    measured = batch(folder, f"recovery of {CELL} by direct transients", conventions, CELL, sources, runs)
    return [
        (final, None if cross is None else cross - clock)
        for (final, cross), (_, clock, _, _) in zip(measured, trials)
    ]


def passes(final, delay, reference, conventions, degrade_pct):
    vdd = conventions["voltage"]
    at_rail = abs(final - vdd) < 0.1 * vdd
    return at_rail and delay is not None and delay <= (1 + degrade_pct / 100) * reference


@pytest.fixture(scope="module")
def direct(measured, conventions, tmp_path_factory):
    value = measured["value"]
    sweeps = {"failing": value - PS, "value": value, "passing": value + PS, "far": value + FAR_AHEAD}
    results = direct_transients(tmp_path_factory.mktemp("direct") / "run", conventions, list(sweeps.values()))
    return dict(zip(sweeps, results))


def test_recovery_value_against_direct_transients(direct, conventions, recovery_table):
    final, reference = direct["far"]
    assert abs(final - conventions["voltage"]) < 0.1 * conventions["voltage"]
    assert reference is not None
    degrade = recovery_table["degrade_pct"]
    assert not passes(*direct["failing"], reference, conventions, degrade)
    assert passes(*direct["passing"], reference, conventions, degrade)


def test_pushout_against_ratio_of_direct_delays(measured, direct):
    delay, reference = direct["value"][1], direct["far"][1]
    assert delay is not None and reference is not None
    assert measured["pushout"]["pushout_pct"] == pytest.approx(100 * (delay / reference - 1), abs=0.5)
    assert measured["reference_delay"] == pytest.approx(reference, abs=1 * PS)
