import json
from pathlib import Path

import pytest

from ebpulse.arcs.pulse import pulse_arcs
from ebpulse.simulation import search
from ebpulse.characterise.plan import arcs_for, plan
from ebpulse.simulation.decks import Edge
from tests.direct import batch
from tests.sessions import measured_state, waveforms_of

pytestmark = pytest.mark.ngspice

CASES = Path(__file__).parent / "cases" / "pulse"
CELL = "sky130_fd_sc_hd__dfrtp_1"
PS = 1e-12
NS = 1e-9
SLEW = 0.01 * NS
WIDER = 2 * NS
RELEASE_START = 0.3 * NS
PULSE_START = RELEASE_START + 1 * NS
SAMPLE_AFTER = 2 * NS


@pytest.fixture(scope="module")
def conventions():
    return json.loads((CASES / "conventions_dfrtp_1_pulse.json").read_text())


@pytest.fixture(scope="module")
def low_pulse(conventions):
    specs = [spec for spec in plan(conventions, CELL) if spec["pin"] == "CLK" and spec["table"] == "fall_constraint"]
    assert len(specs) == 1
    spec = specs[0]
    assert spec["kind"] == "pulse" and spec["high"] is False
    assert spec["index_1"][0] == pytest.approx(SLEW)
    assert spec["degrade_pct"] == 10.0
    return spec


@pytest.fixture(scope="module")
def measured(conventions, low_pulse, tmp_path_factory):
    """ebpulse's CLK low pulse of dfrtp_1 at the smallest slew, in the state D=1."""
    structure = dict(conventions["cells"][CELL], name=CELL)
    arc_set = arcs_for(structure, low_pulse)
    assert arc_set == pulse_arcs(structure, "CLK", False, low_pulse["degrade_pct"])
    (arc,) = [arc for arc in arc_set if arc.state == {"D": True}]
    # the case ships no values, so the search starts at the full-ramp width as for an unshipped table
    floor = waveforms_of(conventions).ramp(Edge(0.0, False, SLEW))
    folder = tmp_path_factory.mktemp("session") / "run"
    result = measured_state(folder, conventions, CELL, arc, SLEW, None, floor)
    assert result["status"] == search.FOUND
    assert result["criterion"] == "pushout"
    assert not result["ramp_limited"]
    return result


# the test's own deck, where RESET_B is released with CLK high before one low pulse on CLK with D high


def low_pulse_points(width, ramp, vdd, stop):
    fall_middle = PULSE_START + ramp / 2
    rise_middle = fall_middle + width
    points = [
        (0.0, vdd),
        (fall_middle - ramp / 2, vdd),
        (fall_middle + ramp / 2, 0.0),
        (rise_middle - ramp / 2, 0.0),
        (rise_middle + ramp / 2, vdd),
        (stop + NS, vdd),
    ]
    return " ".join(f"{time:.9e} {level}" for time, level in points), rise_middle


def direct_transients(folder, conventions, widths):
    """Final Q and CLK-rise-to-Q delay of one low pulse per width, all in one ngspice batch run."""
    thresholds = conventions["library"]["thresholds"]
    for sense in ("rise", "fall"):
        assert thresholds[f"slew_lower_threshold_pct_{sense}"] == 20.0
        assert thresholds[f"slew_upper_threshold_pct_{sense}"] == 80.0
        assert thresholds[f"input_threshold_pct_{sense}"] == 50.0
    assert conventions["library"]["slew_derate_from_library"] == 1.0
    vdd = conventions["voltage"]
    ramp = SLEW / 0.6
    trials = []
    for width in widths:
        sample = PULSE_START + ramp + width + ramp / 2 + SAMPLE_AFTER
        stop = sample + 0.05 * NS
        points, rise_middle = low_pulse_points(width, ramp, vdd, stop)
        trials.append((points, rise_middle, sample, stop))
    release = f"0 0 {RELEASE_START:.9e} 0 {RELEASE_START + ramp:.9e} {vdd} {trials[-1][3] + NS:.9e} {vdd}"
    sources = {"clk": f"pwl({trials[0][0]})", "d": f"{vdd}", "reset_b": f"pwl({release})"}
    runs = [([("clk", points)], stop, sample, "rise", PULSE_START) for points, _, sample, stop in trials]
    title = f"minimum low pulse of {CELL} on CLK by direct transients"
    measured = batch(folder, title, conventions, CELL, sources, runs)
    return [
        (final, None if cross is None else cross - rise_middle)
        for (final, cross), (_, rise_middle, _, _) in zip(measured, trials)
    ]


def passes(final, delay, reference, vdd, degrade_pct):
    at_rail = abs(final - vdd) < 0.1 * vdd
    return at_rail and delay is not None and delay <= (1 + degrade_pct / 100) * reference


@pytest.fixture(scope="module")
def direct(measured, conventions, tmp_path_factory):
    value = measured["value"]
    widths = {"narrower": value - PS, "wider": value + PS, "reference": SLEW / 0.6 + WIDER}
    results = direct_transients(tmp_path_factory.mktemp("direct") / "run", conventions, list(widths.values()))
    return dict(zip(widths, results))


def test_low_pulse_width_against_direct_transients(direct, conventions, low_pulse):
    vdd = conventions["voltage"]
    final, reference = direct["reference"]
    assert abs(final - vdd) < 0.1 * vdd
    assert reference is not None and reference > 0
    degrade = low_pulse["degrade_pct"]
    assert not passes(*direct["narrower"], reference, vdd, degrade)
    assert passes(*direct["wider"], reference, vdd, degrade)


def test_reference_delay_matches_the_direct_wide_pulse(measured, direct):
    assert measured["reference_delay"] == pytest.approx(direct["reference"][1], abs=1 * PS)
