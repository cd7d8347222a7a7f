import json
import subprocess
import sys
from pathlib import Path

import pytest

from ebpulse.arcs.control import ControlArc, LatchControlArc, control_arcs
from ebpulse.arcs.data import LatchDataArc, data_arcs
from ebpulse.arcs.non_sequential import non_sequential_arcs
from ebpulse.simulation import search
from ebpulse.characterise.plan import plan
from tests.direct import batch
from tests.sessions import measured_state, measured_states

pytestmark = pytest.mark.ngspice

ROOT = Path(__file__).resolve().parent.parent
CORNER = "tt_025C_1v80"
FLOP = "sky130_fd_sc_hd__dfbbn_1"
LATCH = "sky130_fd_sc_hd__dlrtp_1"
PS = 1e-12
NS = 1e-9
SLEW = 0.01 * NS
FAR_AHEAD = 2 * NS
FIRST_START = 0.3 * NS
SAMPLE_AFTER = 2 * NS
DEGRADE_PCT = 10.0


@pytest.fixture(scope="module")
def conventions(tmp_path_factory):
    output = tmp_path_factory.mktemp("conventions") / f"{CORNER}.json"
    run = subprocess.run(
        [sys.executable, "-m", "ebpulse.conventions", CORNER, FLOP, LATCH, "--output", str(output)],
        cwd=ROOT,
        capture_output=True,
        text=True,
    )
    assert run.returncode == 0, run.stderr
    return json.loads(output.read_text())


def table_entry(conventions, cell, pin, timing_type, related_pin):
    entries = [
        entry
        for entry in plan(conventions, cell)
        if entry["pin"] == pin and entry["timing_type"] == timing_type and entry["table"] == "rise_constraint"
    ]
    assert len(entries) == 1
    entry = entries[0]
    assert entry["related_pin"] == related_pin
    assert entry["index_1"][0] == pytest.approx(SLEW)
    assert entry["index_2"][0] == pytest.approx(SLEW)
    assert entry["degrade_pct"] == DEGRADE_PCT
    return entry


def structure_of(conventions, cell):
    return dict(conventions["cells"][cell], name=cell)


# the test's own decks, with both edges at the smallest slew


def full_ramp(conventions):
    thresholds = conventions["library"]["thresholds"]
    for sense in ("rise", "fall"):
        assert thresholds[f"slew_lower_threshold_pct_{sense}"] == 20.0
        assert thresholds[f"slew_upper_threshold_pct_{sense}"] == 80.0
        assert thresholds[f"input_threshold_pct_{sense}"] == 50.0
    assert conventions["library"]["slew_derate_from_library"] == 1.0
    return SLEW / 0.6


def edge(middle, rising, ramp, vdd, stop):
    start = middle - ramp / 2
    before, after = (0.0, vdd) if rising else (vdd, 0.0)
    return f"0 {before} {start:.9e} {before} {start + ramp:.9e} {after} {stop + NS:.9e} {after}"


def placed(swept, ramp):
    """Middles of the related and the constrained edge, the constrained one swept ahead, and the sample and stop."""
    related = FIRST_START + ramp / 2 + max(0.0, swept)
    constrained = related - swept
    sample = max(related, constrained) + ramp / 2 + SAMPLE_AFTER
    return related, constrained, sample, sample + 0.05 * NS


def release_against_fall(related, trials, ramp, vdd):
    """The runs of a RESET_B release against the fall of a related pin, and the sources of the first."""
    runs = [
        (
            [(related, edge(fall, False, ramp, vdd, stop)), ("reset_b", edge(release, True, ramp, vdd, stop))],
            stop,
            sample,
            "rise",
            0.0,
        )
        for fall, release, sample, stop in trials
    ]
    fall, release, _, stop = trials[0]
    sources = {
        related: f"pwl({edge(fall, False, ramp, vdd, stop)})",
        "reset_b": f"pwl({edge(release, True, ramp, vdd, stop)})",
    }
    return runs, sources


def at_rail(level, high, vdd):
    return abs(level - (vdd if high else 0.0)) < 0.1 * vdd


def within_pushout(delays, references, degrade_pct):
    if None in delays:
        return False
    return all(delay <= (1 + degrade_pct / 100) * reference for delay, reference in zip(delays, references))


# falling-edge recovery of dfbbn_1, judged on Q and Q_N


@pytest.fixture(scope="module")
def flop_recovery(conventions, tmp_path_factory):
    """ebpulse's recovery point of RESET_B against the fall of CLK_N at the smallest slews."""
    entry = table_entry(conventions, FLOP, "RESET_B", "recovery_falling", "CLK_N")
    (arc,) = control_arcs(structure_of(conventions, FLOP), "recovery_falling", "RESET_B", entry["degrade_pct"])
    assert isinstance(arc, ControlArc) and arc.state == {"D": True}
    assert [line["pin"] for line in arc.outputs()] == ["Q", "Q_N"]
    folder = tmp_path_factory.mktemp("flop_session") / "run"
    result = measured_state(folder, conventions, FLOP, arc, SLEW, SLEW, entry["shipped"][0][0])
    assert result["status"] == search.FOUND
    assert result["criterion"] == "pushout"
    return result


def flop_recovery_transients(folder, conventions, sweeps):
    """Final Q and Q_N and their delays from the CLK_N fall, one transient per swept time."""
    vdd = conventions["voltage"]
    ramp = full_ramp(conventions)
    trials = [placed(swept, ramp) for swept in sweeps]
    runs, sources = release_against_fall("clk_n", trials, ramp, vdd)
    sources.update(d=f"{vdd}", set_b=f"{vdd}")
    title = f"recovery of {FLOP} against CLK_N by direct transients"
    measured = batch(folder, title, conventions, FLOP, sources, runs, others=[("q_n", "fall")])
    results = []
    for (q, q_cross, q_n, q_n_cross), (clock, _, _, _) in zip(measured, trials):
        delays = tuple(None if cross is None else cross - clock for cross in (q_cross, q_n_cross))
        results.append(((q, q_n), delays))
    return results


def flop_passes(result, references, vdd, degrade_pct):
    (q, q_n), delays = result
    return at_rail(q, True, vdd) and at_rail(q_n, False, vdd) and within_pushout(delays, references, degrade_pct)


TIME_STEP_MISS = (
    "listed miss: the 10 ps step of ebpulse's trials puts the far-ahead Q_N delay about 1.1 ps short, so "
    "the written value lies about 1.8 ps above the boundary of the direct transients (signoff/pending)"
)


@pytest.fixture(scope="module")
def flop_direct(flop_recovery, conventions, tmp_path_factory):
    value = flop_recovery["value"]
    sweeps = {"failing": value - PS, "value": value, "passing": value + PS, "far": FAR_AHEAD}
    folder = tmp_path_factory.mktemp("flop_direct") / "run"
    return dict(zip(sweeps, flop_recovery_transients(folder, conventions, list(sweeps.values()))))


@pytest.mark.xfail(strict=True, reason=TIME_STEP_MISS)
def test_falling_edge_recovery_against_direct_transients(flop_direct, conventions):
    vdd = conventions["voltage"]
    (q, q_n), references = flop_direct["far"]
    assert at_rail(q, True, vdd) and at_rail(q_n, False, vdd)
    assert None not in references and min(references) > 0
    assert not flop_passes(flop_direct["failing"], references, vdd, DEGRADE_PCT)
    assert flop_passes(flop_direct["passing"], references, vdd, DEGRADE_PCT)


@pytest.mark.xfail(strict=True, reason=TIME_STEP_MISS)
def test_falling_edge_reference_delays_match_the_direct_release(flop_recovery, flop_direct):
    references = flop_direct["far"][1]
    assert flop_recovery["reference_delay"] == pytest.approx(references[0], abs=1 * PS)
    assert flop_recovery["reference_delays"] == pytest.approx(list(references), abs=1 * PS)


def test_falling_edge_pushout_against_ratio_of_direct_delays(flop_recovery, flop_direct):
    delays, references = flop_direct["value"][1], flop_direct["far"][1]
    assert None not in delays
    # the push-out is that of the output nearer its bound
    ratio = max(100 * (delay / reference - 1) for delay, reference in zip(delays, references))
    assert flop_recovery["pushout"]["pushout_pct"] == pytest.approx(ratio, abs=0.5)


# latch recovery of dlrtp_1 against the closing fall of GATE


@pytest.fixture(scope="module")
def latch_recovery(conventions, tmp_path_factory):
    """ebpulse's recovery point of RESET_B against the fall of GATE at the smallest slews."""
    entry = table_entry(conventions, LATCH, "RESET_B", "recovery_falling", "GATE")
    (arc,) = control_arcs(structure_of(conventions, LATCH), "recovery_falling", "RESET_B", entry["degrade_pct"])
    assert isinstance(arc, LatchControlArc) and arc.state == {"D": True}
    folder = tmp_path_factory.mktemp("latch_session") / "run"
    result = measured_state(folder, conventions, LATCH, arc, SLEW, SLEW, entry["shipped"][0][0])
    assert result["status"] == search.FOUND
    assert result["criterion"] == "pushout"
    return result


def latch_recovery_transients(folder, conventions, sweeps):
    """Final Q and its delay from the RESET_B release, one transient per swept time, the latch open at the start."""
    vdd = conventions["voltage"]
    ramp = full_ramp(conventions)
    trials = [placed(swept, ramp) for swept in sweeps]
    runs, sources = release_against_fall("gate", trials, ramp, vdd)
    sources.update(d=f"{vdd}")
    title = f"recovery of {LATCH} against GATE by direct transients"
    measured = batch(folder, title, conventions, LATCH, sources, runs)
    return [
        (final, None if cross is None else cross - release)
        for (final, cross), (_, release, _, _) in zip(measured, trials)
    ]


def latch_passes(result, reference, vdd, degrade_pct):
    final, delay = result
    return at_rail(final, True, vdd) and within_pushout((delay,), (reference,), degrade_pct)


@pytest.fixture(scope="module")
def latch_direct(latch_recovery, conventions, tmp_path_factory):
    value = latch_recovery["value"]
    # the reference sits where ebpulse puts it, both ramps beyond the far-ahead time
    far = FAR_AHEAD + 2 * full_ramp(conventions)
    sweeps = {"failing": value - PS, "value": value, "passing": value + PS, "far": far}
    folder = tmp_path_factory.mktemp("latch_direct") / "run"
    return dict(zip(sweeps, latch_recovery_transients(folder, conventions, list(sweeps.values()))))


def test_latch_recovery_against_direct_transients(latch_direct, conventions):
    vdd = conventions["voltage"]
    final, reference = latch_direct["far"]
    assert at_rail(final, True, vdd)
    assert reference is not None and reference > 0
    assert not latch_passes(latch_direct["failing"], reference, vdd, DEGRADE_PCT)
    assert latch_passes(latch_direct["passing"], reference, vdd, DEGRADE_PCT)


def test_latch_pushout_against_direct_delays(latch_recovery, latch_direct):
    delay, reference = latch_direct["value"][1], latch_direct["far"][1]
    assert delay is not None
    assert latch_recovery["reference_delay"] == pytest.approx(reference, abs=1 * PS)
    assert latch_recovery["pushout"]["pushout_pct"] == pytest.approx(100 * (delay / reference - 1), abs=0.5)


# latch setup of D against the closing fall of GATE


@pytest.fixture(scope="module")
def latch_setup(conventions, tmp_path_factory):
    """ebpulse's setup point of D's rise against the fall of GATE at the smallest slews."""
    entry = table_entry(conventions, LATCH, "D", "setup_falling", "GATE")
    (arc,) = data_arcs(structure_of(conventions, LATCH), "setup_falling", "D", "rise_constraint", entry["degrade_pct"])
    assert isinstance(arc, LatchDataArc) and arc.state == {}
    folder = tmp_path_factory.mktemp("latch_setup_session") / "run"
    result = measured_state(folder, conventions, LATCH, arc, SLEW, SLEW, entry["shipped"][0][0])
    assert result["status"] == search.FOUND
    assert result["criterion"] == "pushout"
    return result


def latch_setup_transients(folder, conventions, sweeps):
    """Final Q and its delay from D's rise, one transient per swept time, the latch open at the start with D low."""
    vdd = conventions["voltage"]
    ramp = full_ramp(conventions)
    trials = [placed(swept, ramp) for swept in sweeps]
    runs = [
        ([("gate", edge(fall, False, ramp, vdd, stop)), ("d", edge(rise, True, ramp, vdd, stop))], stop, sample, "rise", 0.0)
        for fall, rise, sample, stop in trials
    ]
    fall, rise, _, stop = trials[0]
    sources = {
        "gate": f"pwl({edge(fall, False, ramp, vdd, stop)})",
        "d": f"pwl({edge(rise, True, ramp, vdd, stop)})",
        "reset_b": f"{vdd}",
    }
    measured = batch(folder, f"setup of {LATCH} against GATE by direct transients", conventions, LATCH, sources, runs)
    return [(final, None if cross is None else cross - rise) for (final, cross), (_, rise, _, _) in zip(measured, trials)]


@pytest.fixture(scope="module")
def latch_setup_direct(latch_setup, conventions, tmp_path_factory):
    value = latch_setup["value"]
    far = FAR_AHEAD + 2 * full_ramp(conventions)
    sweeps = {"failing": value - PS, "value": value, "passing": value + PS, "far": far}
    folder = tmp_path_factory.mktemp("latch_setup_direct") / "run"
    return dict(zip(sweeps, latch_setup_transients(folder, conventions, list(sweeps.values()))))


# signoff/pending lists both misses. Q follows D's rise so steeply near the written setup, 4.6 ps of delay for
# 1 ps of swept time, that the session's 10 ps step puts the push-out boundary about 1 ps late.
LATCH_SETUP_MISS = pytest.mark.xfail(
    strict=True, reason="the written setup 156.6 ps also passes 1 ps below by direct transients, where Q follows D's "
    "rise 256.2 ps later against a bound of 256.3 ps"
)
LATCH_SETUP_PUSHOUT_MISS = pytest.mark.xfail(
    strict=True, reason="push-out 9.95 % at the written setup against 7.94 % by direct transients, past 0.5 points; the "
    "session reads Q 256.1 ps after D's rise where direct transients at a 1 ps step read 251.5 ps"
)


@LATCH_SETUP_MISS
def test_latch_setup_against_direct_transients(latch_setup_direct, conventions):
    vdd = conventions["voltage"]
    final, reference = latch_setup_direct["far"]
    assert at_rail(final, True, vdd)
    assert reference is not None and reference > 0
    assert not latch_passes(latch_setup_direct["failing"], reference, vdd, DEGRADE_PCT)
    assert latch_passes(latch_setup_direct["passing"], reference, vdd, DEGRADE_PCT)


@LATCH_SETUP_PUSHOUT_MISS
def test_latch_setup_pushout_against_direct_delays(latch_setup, latch_setup_direct):
    delay, reference = latch_setup_direct["value"][1], latch_setup_direct["far"][1]
    assert delay is not None
    assert latch_setup["reference_delay"] == pytest.approx(reference, abs=1 * PS)
    assert latch_setup["pushout"]["pushout_pct"] == pytest.approx(100 * (delay / reference - 1), abs=0.5)


# non-sequential setup of RESET_B against the release of SET_B on dfbbn_1


@pytest.fixture(scope="module")
def non_sequential(conventions, tmp_path_factory):
    """ebpulse's worst state of the RESET_B release ahead of SET_B's, from both asserted, at the smallest slews."""
    entry = table_entry(conventions, FLOP, "RESET_B", "non_seq_setup_rising", "SET_B")
    structure = structure_of(conventions, FLOP)
    arc_set = non_sequential_arcs(
        structure, "non_seq_setup_rising", "RESET_B", "SET_B", "rise_constraint", entry["degrade_pct"]
    )
    assert [arc.state for arc in arc_set] == [
        {"CLK_N": clock, "D": data} for clock in (False, True) for data in (False, True)
    ]
    assert not arc_set[0].has_pushout
    folder = tmp_path_factory.mktemp("non_sequential_session") / "run"
    results = measured_states(folder, conventions, FLOP, arc_set, SLEW, SLEW, entry["shipped"][0][0])
    for result in results:
        assert result["status"] == search.FOUND
        assert result["criterion"] == "passfail"
    values = [result["value"] for result in results]
    worst = values.index(max(values))
    return {"state": arc_set[worst].state, "value": values[worst], "values": values}


def non_sequential_transients(folder, conventions, state, sweeps):
    """Final Q and Q_N after both controls are released, RESET_B the swept time ahead of SET_B."""
    vdd = conventions["voltage"]
    ramp = full_ramp(conventions)
    trials = [placed(swept, ramp) for swept in sweeps]
    runs = [
        (
            [("set_b", edge(related, True, ramp, vdd, stop)), ("reset_b", edge(constrained, True, ramp, vdd, stop))],
            stop,
            sample,
            "fall",
            0.0,
        )
        for related, constrained, sample, stop in trials
    ]
    related, constrained, _, stop = trials[0]
    sources = {
        "clk_n": f"{vdd if state['CLK_N'] else 0.0}",
        "d": f"{vdd if state['D'] else 0.0}",
        "reset_b": f"pwl({edge(constrained, True, ramp, vdd, stop)})",
        "set_b": f"pwl({edge(related, True, ramp, vdd, stop)})",
    }
    title = f"non-sequential setup of RESET_B to SET_B on {FLOP} by direct transients"
    measured = batch(folder, title, conventions, FLOP, sources, runs, others=[("q_n", "rise")])
    return [(q, q_n) for q, _, q_n, _ in measured]


@pytest.fixture(scope="module")
def non_sequential_direct(non_sequential, conventions, tmp_path_factory):
    value = non_sequential["value"]
    sweeps = {"failing": value - PS, "passing": value + PS}
    folder = tmp_path_factory.mktemp("non_sequential_direct") / "run"
    results = non_sequential_transients(folder, conventions, non_sequential["state"], list(sweeps.values()))
    return dict(zip(sweeps, results))


def test_non_sequential_setup_against_direct_transients(non_sequential_direct, conventions):
    vdd = conventions["voltage"]
    q, _ = non_sequential_direct["failing"]
    assert not at_rail(q, True, vdd)
    q, q_n = non_sequential_direct["passing"]
    assert at_rail(q, True, vdd) and at_rail(q_n, False, vdd)
