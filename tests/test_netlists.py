import json

import pytest

from ebpulse import netlists


def results(netlist, recovery, pulse, cell="sky130_fd_sc_hd__dfrtp_1"):
    return {
        "cell": cell,
        "corner": "tt_025C_1v80",
        "netlist": netlist,
        "arcs": [
            {
                "pin": "RESET_B",
                "timing_type": "recovery_rising",
                "table": "rise_constraint",
                "index_1_seconds": [1e-11, 5e-10],
                "index_2_seconds": [1e-11, 5e-10],
                "values_seconds": recovery,
            },
            {
                "pin": "CLK",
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
