import copy

import pytest

from ebpulse.simulation.decks import DeckError, Edge, Waveforms, cell_from_structure, full_ramp, trial_template

NS = 1e-9
VDD = 1.8
HD_THRESHOLDS = {
    "input_threshold_pct_rise": 50.0,
    "input_threshold_pct_fall": 50.0,
    "slew_lower_threshold_pct_rise": 20.0,
    "slew_lower_threshold_pct_fall": 20.0,
    "slew_upper_threshold_pct_rise": 80.0,
    "slew_upper_threshold_pct_fall": 80.0,
}
WAVEFORMS = Waveforms(VDD, HD_THRESHOLDS, 1.0)


def thresholds(**changes):
    result = dict(HD_THRESHOLDS)
    result.update(changes)
    return result


# ramps


@pytest.mark.parametrize("rising", [True, False])
def test_full_ramp_of_half_nanosecond(rising):
    assert full_ramp(0.5 * NS, HD_THRESHOLDS, 1.0, rising) == pytest.approx(0.8333333 * NS)


def test_full_ramp_follows_derate_and_thresholds():
    assert full_ramp(0.5 * NS, HD_THRESHOLDS, 0.5, True) == pytest.approx(0.4166667 * NS)
    wide = thresholds(slew_lower_threshold_pct_fall=10.0, slew_upper_threshold_pct_fall=90.0)
    assert full_ramp(0.4 * NS, wide, 1.0, False) == pytest.approx(0.5 * NS)
    assert full_ramp(0.4 * NS, wide, 1.0, True) == pytest.approx(0.6666667 * NS)


@pytest.mark.parametrize("lower, upper", [(80.0, 80.0), (80.0, 20.0)])
def test_thresholds_without_ramp_fail(lower, upper):
    bad = thresholds(slew_lower_threshold_pct_rise=lower, slew_upper_threshold_pct_rise=upper)
    with pytest.raises(DeckError, match="leave no ramp"):
        full_ramp(0.5 * NS, bad, 1.0, True)
    assert full_ramp(0.5 * NS, bad, 1.0, False) == pytest.approx(0.8333333 * NS)


def test_thresholds_just_apart_give_a_ramp():
    close = thresholds(slew_lower_threshold_pct_rise=50.0, slew_upper_threshold_pct_rise=50.5)
    assert full_ramp(0.5 * NS, close, 1.0, True) == pytest.approx(100.0 * NS)


def test_rising_edge_starts_half_ramp_before_middle():
    edge = Edge(1.0 * NS, True, 0.5 * NS)
    assert WAVEFORMS.start(edge) == pytest.approx(1.0 * NS - 0.4166667 * NS)
    assert WAVEFORMS.end(edge) == pytest.approx(1.0 * NS + 0.4166667 * NS)


def test_falling_edge_crosses_after_sixty_percent():
    # a falling ramp reaches 40 % of VDD after 60 % of its length
    waveforms = Waveforms(VDD, thresholds(input_threshold_pct_fall=40.0), 1.0)
    edge = Edge(1.0 * NS, False, 0.5 * NS)
    assert waveforms.crossing_fraction(False) == pytest.approx(0.6)
    assert waveforms.start(edge) == pytest.approx(1.0 * NS - 0.6 * 0.8333333 * NS)
    assert waveforms.end(edge) == pytest.approx(1.0 * NS + 0.4 * 0.8333333 * NS)
    assert waveforms.crossing_fraction(True) == pytest.approx(0.5)


def test_rising_edge_with_other_threshold():
    waveforms = Waveforms(VDD, thresholds(input_threshold_pct_rise=40.0), 1.0)
    edge = Edge(1.0 * NS, True, 0.5 * NS)
    assert waveforms.start(edge) == pytest.approx(1.0 * NS - 0.4 * 0.8333333 * NS)


# piecewise-linear points


def test_points_of_a_pulse():
    rise = Edge(1.0 * NS, True, 0.5 * NS)
    fall = Edge(3.0 * NS, False, 0.5 * NS)
    half = 0.4166667 * NS
    points = WAVEFORMS.points(False, [fall, rise], 5.0 * NS)
    expected = [
        (0.0, 0.0),
        (1.0 * NS - half, 0.0),
        (1.0 * NS + half, VDD),
        (3.0 * NS - half, VDD),
        (3.0 * NS + half, 0.0),
        (6.0 * NS, 0.0),
    ]
    assert len(points) == len(expected)
    for (time, level), (expected_time, expected_level) in zip(points, expected):
        assert time == pytest.approx(expected_time, abs=1e-15)
        assert level == expected_level


def test_points_pad_past_the_last_edge():
    rise = Edge(1.0 * NS, True, 0.5 * NS)
    points = WAVEFORMS.points(False, [rise], 0.5 * NS)
    assert points[-1][0] == pytest.approx(1.0 * NS + 0.4166667 * NS + 1.0 * NS)
    assert points[-1][1] == VDD


@pytest.mark.parametrize("initial_high, rising", [(True, True), (False, False)])
def test_edge_that_keeps_the_level_fails(initial_high, rising):
    with pytest.raises(DeckError, match="does not change the level"):
        WAVEFORMS.points(initial_high, [Edge(1.0 * NS, rising, 0.5 * NS)], 5.0 * NS)


def test_second_edge_of_same_direction_fails():
    edges = [Edge(1.0 * NS, True, 0.1 * NS), Edge(3.0 * NS, True, 0.1 * NS)]
    with pytest.raises(DeckError, match="does not change the level"):
        WAVEFORMS.points(False, edges, 5.0 * NS)


def test_overlapping_edges_fail():
    # each 0.5 ns edge lasts 0.8333 ns, so middles 0.8 ns apart overlap and 0.84 ns apart do not
    with pytest.raises(DeckError, match="starts before the previous one ends"):
        WAVEFORMS.points(False, [Edge(1.0 * NS, True, 0.5 * NS), Edge(1.8 * NS, False, 0.5 * NS)], 5.0 * NS)
    points = WAVEFORMS.points(False, [Edge(1.0 * NS, True, 0.5 * NS), Edge(1.84 * NS, False, 0.5 * NS)], 5.0 * NS)
    assert len(points) == 6


def test_edge_starting_at_time_zero_fails():
    with pytest.raises(DeckError, match="starts before the previous one ends"):
        WAVEFORMS.points(False, [Edge(0.4 * NS, True, 0.5 * NS)], 5.0 * NS)
    points = WAVEFORMS.points(False, [Edge(0.42 * NS, True, 0.5 * NS)], 5.0 * NS)
    assert points[1][0] == pytest.approx(0.0033333 * NS)


# cell from the Liberty structure

STRUCTURE = {
    "pg_pins": [
        {"name": "VGND", "attributes": {"pg_type": "primary_ground"}},
        {"name": "VNB", "attributes": {"pg_type": "pwell"}},
        {"name": "VPB", "attributes": {"pg_type": "nwell"}},
        {"name": "VPWR", "attributes": {"pg_type": "primary_power"}},
    ],
    "pins": [
        {"name": "CLK", "attributes": {"direction": "input"}},
        {"name": "D", "attributes": {"direction": "input"}},
        {"name": "Q", "attributes": {"direction": "output", "function": "IQ"}},
        {"name": "RESET_B", "attributes": {"direction": "input"}},
    ],
}
PORTS = ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"]
NAME = "sky130_fd_sc_hd__test_1"


def test_cell_maps_supplies_by_pg_type():
    cell = cell_from_structure(NAME, ".subckt\n", PORTS, STRUCTURE)
    assert cell.supplies == {"VGND": "vgnd", "VNB": "vgnd", "VPB": "vpwr", "VPWR": "vpwr"}
    assert cell.inputs == ["CLK", "D", "RESET_B"]
    assert cell.outputs == ["Q"]
    assert cell.ports == PORTS
    assert cell.node("VPB") == "vpwr"
    assert cell.node("VNB") == "vgnd"
    assert cell.node("RESET_B") == "reset_b"


def test_inputs_follow_port_order():
    ports = ["RESET_B", "Q", "D", "CLK", "VPWR", "VPB", "VNB", "VGND"]
    cell = cell_from_structure(NAME, ".subckt\n", ports, STRUCTURE)
    assert cell.inputs == ["RESET_B", "D", "CLK"]


def test_port_that_is_no_pin_fails():
    with pytest.raises(DeckError, match=f"{NAME}: port SCD of the netlist"):
        cell_from_structure(NAME, ".subckt\n", PORTS + ["SCD"], STRUCTURE)


@pytest.mark.parametrize("missing", ["D", "VPB"])
def test_pin_missing_from_netlist_fails(missing):
    ports = [port for port in PORTS if port != missing]
    with pytest.raises(DeckError, match=f"{NAME}: Liberty pin {missing} is not a port"):
        cell_from_structure(NAME, ".subckt\n", ports, STRUCTURE)


@pytest.mark.parametrize("pg_type", ["backup_power", None])
def test_unknown_pg_type_fails(pg_type):
    structure = copy.deepcopy(STRUCTURE)
    if pg_type is None:
        del structure["pg_pins"][1]["attributes"]["pg_type"]
    else:
        structure["pg_pins"][1]["attributes"]["pg_type"] = pg_type
    with pytest.raises(DeckError, match=f"{NAME}: supply pin VNB has pg_type"):
        cell_from_structure(NAME, ".subckt\n", PORTS, structure)


# constraint trial


def constraint_trial(leave):
    output = {"node": "q", "suffix": "", "sense": "fall"}
    if leave:
        output["leave"] = {"level": "0.18", "sense": "rise"}
    return {
        "sources": [],
        "step": "1.000e-11",
        "stop": "4.000000e-09",
        "sample": "3.950000e-09",
        "hold_from": "1.200000e-09",
        "output_middle": "0.9",
        "outputs": [output],
    }


def test_constraint_trial_measures_the_leave_only_when_guarded():
    module, _ = trial_template("constraint")
    guarded = module.trial(constraint_trial(True))
    assert "meas tran leave when v(q)=0.18 rise=1 td=1.200000e-09 to=3.950000e-09" in guarded
    assert "leave" not in module.trial(constraint_trial(False))
    assert {"leave", "leave_2"} <= set(module.may_fail)
