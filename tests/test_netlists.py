import json

import pytest

from ebpulse.qa import netlists


def results(netlist, recovery, pulse, cell="sky130_fd_sc_hd__dfrtp_1"):
    return {
        "cell": cell,
        "corner": "tt_025C_1v80",
        "netlist": netlist,
        "arcs": [
            {
                "pin": "RESET_B",
                "related_pin": "CLK",
                "timing_type": "recovery_rising",
                "table": "rise_constraint",
                "index_1_seconds": [1e-11, 5e-10],
                "index_2_seconds": [1e-11, 5e-10],
                "values_seconds": recovery,
            },
            {
                "pin": "CLK",
                "related_pin": "CLK",
                "timing_type": "min_pulse_width",
                "table": "rise_constraint",
                "index_1_seconds": [1e-11, 5e-10],
                "index_2_seconds": None,
                "values_seconds": [pulse],
            },
        ],
    }


PLAIN = results("plain", [[-1e-10, 2e-11], [-3e-10, None]], [1.2e-10, 8.333e-10])
EXTRACTED = results("extracted", [[-1.5e-10, 6e-11], [-2e-10, -1e-10]], [1.6e-10, 8.333e-10])


def test_differences_by_class_hand_checked():
    found = netlists.differences(PLAIN, EXTRACTED)
    # extracted minus plain: -50, +40 and +100 ps; the plain point without a value is left out
    assert found["recovery"] == pytest.approx([-50.0, 40.0, 100.0])
    assert found["pulse width"] == pytest.approx([40.0, 0.0])


def test_worst_difference_picks_the_largest_magnitude_in_both_orders():
    for values in ([-120.0, 30.0], [30.0, -120.0]):
        text = netlists.markdown("tt_025C_1v80", {"recovery": values}, "a test")
        assert "| recovery | 2 | -45.0 | -120.0 |" in text


def test_swapped_netlists_fail():
    with pytest.raises(netlists.NetlistsError, match="not plain and extracted"):
        netlists.differences(EXTRACTED, PLAIN)


def test_other_cell_fails():
    other = results("extracted", [[0, 0], [0, 0]], [0, 0], cell="sky130_fd_sc_hd__dfstp_2")
    with pytest.raises(netlists.NetlistsError, match="compared with"):
        netlists.differences(PLAIN, other)


def test_main_writes_and_fails_on_missing_input(tmp_path):
    plain, extracted, output = tmp_path / "plain.json", tmp_path / "extracted.json", tmp_path / "out.md"
    plain.write_text(json.dumps(PLAIN))
    extracted.write_text(json.dumps(EXTRACTED))
    assert netlists.main(["--corner", "tt_025C_1v80", "--plain", str(plain), "--extracted", str(extracted), "--output", str(output)]) == 0
    assert "| pulse width | 2 |" in output.read_text()
    assert netlists.main(["--corner", "tt_025C_1v80", "--plain", str(tmp_path / "absent.json"), "--extracted", str(extracted),
                          "--output", str(output)]) == 1


def test_garbled_input_fails(tmp_path):
    plain = tmp_path / "plain.json"
    plain.write_text("{not json")
    assert netlists.main(["--corner", "tt_025C_1v80", "--plain", str(plain), "--extracted", str(plain),
                          "--output", str(tmp_path / "out.md")]) == 1


# delay and slew tables

FF = 1e-15


def output_arc(table, loads, values):
    return {
        "pin": "Q", "related_pin": "CLK", "timing_type": "rising_edge", "table": table,
        "variable_1": "input_net_transition", "variable_2": "total_output_net_capacitance",
        "index_1_seconds": [1e-11, 5e-10], "index_2_farads": loads, "values_seconds": values,
    }


def with_outputs(netlist, delay, slew, loads=(0.5 * FF, 2.5 * FF)):
    found = results(netlist, [[0, 0], [0, 0]], [0, 0])
    found["arcs"] += [output_arc("cell_rise", list(loads), delay), output_arc("rise_transition", list(loads), slew)]
    return found


def test_delay_and_slew_differences_by_class():
    plain = with_outputs("plain", [[3e-10, 3.2e-10], [3.4e-10, 3.6e-10]], [[3e-11, 5e-11], [3.1e-11, 5.1e-11]])
    extracted = with_outputs("extracted", [[3.1e-10, 3.25e-10], [3.3e-10, 3.6e-10]], [[3.2e-11, 5e-11], [3e-11, None]])
    found = netlists.differences(plain, extracted)
    # extracted minus plain: +10, +5, -10 and 0 ps; +2, 0 and -1 ps, the slew without a value left out
    assert found["delay"] == pytest.approx([10.0, 5.0, -10.0, 0.0])
    assert found["slew"] == pytest.approx([2.0, 0.0, -1.0])
    assert found["recovery"] == pytest.approx([0.0, 0.0, 0.0, 0.0])


def test_loads_apart_by_a_fraction_of_a_femtofarad_are_other_points():
    plain = with_outputs("plain", [[3e-10, 3.2e-10], [3.4e-10, 3.6e-10]], [[3e-11, 5e-11], [3.1e-11, 5.1e-11]])
    extracted = with_outputs("extracted", [[3.1e-10, 3.25e-10], [3.3e-10, 3.6e-10]], [[3.2e-11, 5e-11], [3e-11, 5e-11]],
                             loads=(0.7 * FF, 2.5 * FF))
    found = netlists.differences(plain, extracted)
    assert found["delay"] == pytest.approx([5.0, 0.0])


def test_garbled_delay_table_fails():
    plain = with_outputs("plain", [[3e-10, 3.2e-10], [3.4e-10, 3.6e-10]], [[3e-11, 5e-11], [3.1e-11, 5.1e-11]])
    plain["arcs"][2]["index_2_seconds"] = [1e-11, 5e-10]
    with pytest.raises(netlists.NetlistsError, match="Q rising_edge cell_rise has index_2_seconds"):
        netlists.differences(plain, with_outputs("extracted", [[0, 0], [0, 0]], [[0, 0], [0, 0]]))


@pytest.mark.parametrize("order", [1, -1], ids=["ascending", "descending"])
def test_delay_and_slew_classes_in_the_report(order):
    text = netlists.markdown("tt_025C_1v80", {"delay": [-10.0, 4.0, 30.0][::order], "slew": [2.0, -6.0][::order]}, "a test")
    assert "| delay | 3 | +4.0 | +30.0 |" in text
    assert "| slew | 2 | -2.0 | -6.0 |" in text
    assert "| non-sequential | 0 | | |" in text


# setup and hold tables and the arcs of a gate


def data_arc(timing_type, values):
    return {
        "pin": "D", "related_pin": "CLK", "timing_type": timing_type, "table": "rise_constraint",
        "index_1_seconds": [1e-11, 5e-10], "index_2_seconds": [1e-11, 5e-10], "values_seconds": values,
    }


def with_data(netlist, setup, hold):
    found = results(netlist, [[0, 0], [0, 0]], [0, 0])
    found["arcs"] += [data_arc("setup_rising", setup), data_arc("hold_rising", hold)]
    return found


def test_setup_and_hold_differences_by_class():
    plain = with_data("plain", [[6e-11, 1.7e-10], [-1.4e-11, 9e-11]], [[-3e-11, -1.3e-10], [3.5e-11, -6e-11]])
    extracted = with_data("extracted", [[6.5e-11, 1.7e-10], [-1e-11, 9.8e-11]], [[-2.8e-11, -1.4e-10], [3.5e-11, -5.2e-11]])
    found = netlists.differences(plain, extracted)
    # extracted minus plain: +5, 0, +4 and +8 ps of setup; +2, -10, 0 and +8 ps of hold
    assert found["setup"] == pytest.approx([5.0, 0.0, 4.0, 8.0])
    assert found["hold"] == pytest.approx([2.0, -10.0, 0.0, 8.0])
    text = netlists.markdown("tt_025C_1v80", found, "a test")
    assert "| setup | 4 | +4.5 | +8.0 |" in text
    assert "| hold | 4 | +1.0 | -10.0 |" in text


def test_constraint_arc_of_no_class_fails():
    plain = with_data("plain", [[0, 0], [0, 0]], [[0, 0], [0, 0]])
    plain["arcs"][-1]["timing_type"] = "nochange_high_high"
    with pytest.raises(netlists.NetlistsError, match="D nochange_high_high rise_constraint belongs to no arc class"):
        netlists.differences(plain, with_data("extracted", [[0, 0], [0, 0]], [[0, 0], [0, 0]]))


def gate(netlist, from_a, from_b):
    arcs = []
    for related_pin, values in (("A", from_a), ("B", from_b)):
        arc = output_arc("cell_rise", [0.5 * FF, 2.5 * FF], values)
        arc.update(pin="Y", related_pin=related_pin, timing_type="combinational")
        arcs.append(arc)
    return {"cell": "sky130_fd_sc_hd__nand2_1", "corner": "tt_025C_1v80", "netlist": netlist, "arcs": arcs}


def test_arcs_of_a_gate_are_paired_by_their_input():
    plain = gate("plain", [[4e-11, 6e-11], [8e-11, 1e-10]], [[5e-11, 7e-11], [9e-11, 1.1e-10]])
    extracted = gate("extracted", [[4.2e-11, 6.2e-11], [8.2e-11, 1.02e-10]], [[5.1e-11, 7.1e-11], [9.1e-11, 1.11e-10]])
    # +2 ps from A and +1 ps from B; the plain A arc set against the extracted B arc would give +11 ps
    assert netlists.differences(plain, extracted)["delay"] == pytest.approx([2.0] * 4 + [1.0] * 4)
