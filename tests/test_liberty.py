import copy
import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from ebpulse.common import number
from ebpulse.views.liberty import main, to_library_capacitance, to_library_time, write_cell
from ebpulse.views.library import LibertyError, merge_libraries, write_merged

CASES = Path(__file__).parent / "cases" / "liberty"
DELAY_ARCS = Path(__file__).parent / "cases" / "delay" / "liberty_arcs.json"
CONVENTIONS = CASES / "conventions_tt_025C_1v80.json"
LEF = CASES / "cells.lef"
RESET_FLOP = "sky130_fd_sc_hd__dfrtp_1"
SET_FLOP = "sky130_fd_sc_hd__dfstp_2"
RESULTS = {RESET_FLOP: CASES / "results_dfrtp_1.json", SET_FLOP: CASES / "results_dfstp_2.json"}


def load(path):
    return json.loads(Path(path).read_text())


def saved(tmp_path, name, content):
    path = tmp_path / name
    path.write_text(json.dumps(content))
    return path


def output_for(tmp_path, cell=RESET_FLOP):
    return tmp_path / "lib" / "tt_025C_1v80" / "plain" / f"{cell}.lib"


def build(tmp_path, cell=RESET_FLOP, conventions=None, results=None, lef=LEF, output=None):
    conventions_path = saved(tmp_path, "conventions.json", conventions) if conventions is not None else CONVENTIONS
    results_path = saved(tmp_path, "results.json", results) if results is not None else RESULTS[cell]
    output = output or output_for(tmp_path, cell)
    write_cell(conventions_path, results_path, lef, output)
    return output


def in_picoseconds(conventions):
    conventions = copy.deepcopy(conventions)
    conventions["library"]["units"]["time_unit"] = "1ps"
    conventions["library"]["time_unit_seconds"] = 1e-12
    return conventions


def library_of(path):
    return parse_liberty(Path(path).read_text())


def cell_of(path, name=RESET_FLOP):
    (cell,) = [cell for cell in library_of(path).get_groups("cell") if cell.args[0] == name]
    return cell


def attribute_names(group):
    return [attribute.name for attribute in group.attributes]


def pin_of(cell, name):
    (pin,) = [pin for pin in cell.get_groups("pin") if pin.args[0] == name]
    return pin


def timing_of(pin, timing_type):
    (group,) = [group for group in pin.get_groups("timing") if group["timing_type"] == timing_type]
    return group


def arc_in(results, pin, timing_type, table):
    (arc,) = [
        arc for arc in results["arcs"]
        if arc["pin"] == pin and arc["timing_type"] == timing_type and arc["table"] == table
    ]
    return arc


def assert_nothing_written(folder):
    assert not folder.exists() or not any(folder.iterdir())


# header

def test_header_matches_conventions(tmp_path):
    output = build(tmp_path)
    library = library_of(output)
    conventions = load(CONVENTIONS)["library"]
    assert library.args == ["ebpulse__tt_025C_1v80"]
    for key in ("time_unit", "voltage_unit", "current_unit", "leakage_power_unit", "pulling_resistance_unit", "delay_model"):
        expected = conventions["units"].get(key, conventions.get(key))
        assert library[key] == expected
    assert library.get_attributes("capacitive_load_unit") == [[1.0, "pf"]]
    for key, value in conventions["thresholds"].items():
        assert library[key] == value
    for key in ("slew_derate_from_library", "nom_process", "nom_voltage", "nom_temperature"):
        assert library[key] == conventions[key]
    assert library["default_operating_conditions"] == "tt_025C_1v80"
    assert library["driver_model"] == "ramp"
    (conditions,) = library.get_groups("operating_conditions")
    assert conditions.args == ["tt_025C_1v80"]
    assert (conditions["process"], conditions["voltage"], conditions["temperature"]) == (1.0, 1.8, 25.0)
    assert library.get_attributes("voltage_map") == conventions["voltage_map"]
    (waveform,) = library.get_groups("normalized_driver_waveform")
    for written, expected in zip(waveform.get_array("values").tolist(), conventions["normalized_driver_waveform"]["values"]):
        assert written == pytest.approx(expected)
    for absent in ("wire_load", "power_lut_template", "vio_3_3_1"):
        assert absent not in output.read_text()


def test_header_order(tmp_path):
    text = build(tmp_path).read_text()
    marks = [
        'library ("ebpulse__tt_025C_1v80")', 'technology("cmos")', "define(driver_model,library,string)",
        "define(violation_delay_degrade_pct,timing,string)", "delay_model", "time_unit", "voltage_unit",
        "leakage_power_unit", "current_unit", "pulling_resistance_unit", "capacitive_load_unit(1.0000000000",
        "default_operating_conditions", "operating_conditions (", 'lu_table_template ("ebpulse_constraint_3")',
        'lu_table_template ("driver_waveform_template")', "normalized_driver_waveform", 'voltage_map("VSS"',
        'voltage_map("VPWR"', "driver_model :", "input_threshold_pct_fall", "slew_upper_threshold_pct_rise",
        "slew_derate_from_library", "nom_process", "nom_voltage", "nom_temperature", "cell (",
    ]
    positions = [text.index(mark) for mark in marks]
    assert positions == sorted(positions)


def test_templates_one_per_shape(tmp_path):
    library = library_of(build(tmp_path))
    templates = {group.args[0].value: group for group in library.get_groups("lu_table_template")}
    assert sorted(templates) == [
        "driver_waveform_template", "ebpulse_constraint_3", "ebpulse_constraint_3x3", "ebpulse_constraint_4",
    ]
    assert templates["ebpulse_constraint_3x3"]["variable_2"] == "constrained_pin_transition"
    assert "variable_2" not in attribute_names(templates["ebpulse_constraint_4"])


# cell

def test_cell_structure(tmp_path):
    cell = cell_of(build(tmp_path))
    assert cell["area"] == pytest.approx(9.5 * 2.8)
    assert cell["cell_footprint"] == "sky130_fd_sc_hd__dfrtp"
    (flop,) = cell.get_groups("ff")
    assert flop.args == ["IQ", "IQ_N"]
    assert (flop["clear"], flop["clocked_on"], flop["next_state"]) == ("!RESET_B", "CLK", "D")
    assert [pg_pin.args[0] for pg_pin in cell.get_groups("pg_pin")] == ["VGND", "VNB", "VPB", "VPWR"]
    vnb = [pg_pin for pg_pin in cell.get_groups("pg_pin") if pg_pin.args[0] == "VNB"][0]
    assert (vnb["pg_type"], vnb["physical_connection"], vnb["voltage_name"]) == ("pwell", "device_layer", "VNB")
    assert [pin.args[0] for pin in cell.get_groups("pin")] == ["CLK", "D", "Q", "RESET_B"]
    clock = pin_of(cell, "CLK")
    assert (clock["direction"], clock["clock"], clock["related_power_pin"]) == ("input", "true", "VPWR")
    output = pin_of(cell, "Q")
    assert (output["function"], output["power_down_function"]) == ("IQ", "(!VPWR + VGND)")
    for key in ("capacitance", "rise_capacitance", "fall_capacitance"):
        assert key not in attribute_names(output)


def test_area_from_lef_not_conventions(tmp_path):
    assert load(CONVENTIONS)["cells"][RESET_FLOP]["area"] != pytest.approx(26.6)
    assert "area : 26.6000000000;" in build(tmp_path).read_text()


@pytest.mark.parametrize("pin, rise, fall", [("CLK", 1.52e-15, 1.44e-15), ("D", 1.71e-15, 1.83e-15)])
def test_capacitance_is_mean(tmp_path, pin, rise, fall):
    written = pin_of(cell_of(build(tmp_path)), pin)
    assert written["rise_capacitance"] == pytest.approx(rise * 1e12, abs=1e-10)
    assert written["fall_capacitance"] == pytest.approx(fall * 1e12, abs=1e-10)
    assert written["capacitance"] == pytest.approx((rise + fall) / 2 * 1e12, abs=1e-10)


def test_capacitance_in_femtofarads(tmp_path):
    conventions = load(CONVENTIONS)
    conventions["library"]["units"]["capacitive_load_unit"] = [1.0, "ff"]
    conventions["library"]["capacitance_unit_farads"] = 1e-15
    assert "capacitance : 1.4800000000;" in build(tmp_path, conventions=conventions).read_text()


def test_recovery_values_in_nanoseconds(tmp_path):
    output = build(tmp_path)
    results = load(RESULTS[RESET_FLOP])
    expected = arc_in(results, "RESET_B", "recovery_rising", "rise_constraint")
    (table,) = timing_of(pin_of(cell_of(output), "RESET_B"), "recovery_rising").get_groups("rise_constraint")
    assert table.args == ["ebpulse_constraint_3x3"]
    for written, row in zip(table.get_array("values").tolist(), expected["values_seconds"]):
        assert written == pytest.approx([value / 1e-9 for value in row], abs=1e-10)
    assert table.get_array("index_2").tolist()[0] == pytest.approx([0.01, 0.5, 1.5])
    assert '"-0.3120000000, 0.2345000000, 0.4010000000"' in output.read_text()


def test_recovery_values_in_picoseconds(tmp_path):
    output = build(tmp_path, conventions=in_picoseconds(load(CONVENTIONS)))
    text = output.read_text()
    assert 'time_unit : "1ps";' in text
    assert '"-312.0000000000, 234.5000000000, 401.0000000000"' in text
    assert 'index_1("10.0000000000, 500.0000000000, 1500.0000000000");' in text


def test_each_table_writes_its_own_index(tmp_path):
    group = timing_of(pin_of(cell_of(build(tmp_path)), "CLK"), "min_pulse_width")
    (fall,) = group.get_groups("fall_constraint")
    assert fall.args == ["ebpulse_constraint_4"]
    assert fall.get_array("index_1").tolist()[0] == pytest.approx([0.01, 0.26, 0.5, 1.5])
    assert group["when"] == "RESET_B"
    assert group["sdf_cond"] == "RESET_B == 1'b1"
    assert group["related_output_pin"] == "Q"


def test_shipped_numbers_are_never_written(tmp_path):
    assert "0.7777" not in build(tmp_path).read_text()


def test_degrade_pct_only_for_pushout(tmp_path):
    reset = pin_of(cell_of(build(tmp_path)), "RESET_B")
    assert timing_of(reset, "recovery_rising")["violation_delay_degrade_pct"] == 10.0
    assert "violation_delay_degrade_pct" not in attribute_names(timing_of(reset, "removal_rising"))


def test_passfail_everywhere_drops_the_define(tmp_path):
    results = load(RESULTS[RESET_FLOP])
    for arc in results["arcs"]:
        if arc["status"] == "measured":
            arc["criterion"] = "passfail"
    text = build(tmp_path, results=results).read_text()
    assert "violation_delay_degrade_pct" not in text
    assert "define(driver_model,library,string);" in text


def test_failed_and_absent_tables_are_listed(tmp_path):
    output = build(tmp_path)
    reset = pin_of(cell_of(output), "RESET_B")
    assert [group["timing_type"] for group in reset.get_groups("timing")] == ["recovery_rising", "removal_rising"]
    listing = load(output.with_name(f"{RESET_FLOP}.omitted.json"))
    assert (listing["cell"], listing["corner"], listing["netlist"]) == (RESET_FLOP, "tt_025C_1v80", "plain")
    entries = {(entry["pin"], entry["timing_type"], entry["table"]): entry for entry in listing["omitted"]}
    failed = entries[("RESET_B", "min_pulse_width", "fall_constraint")]
    assert failed["status"] == "failed"
    assert failed["reason"] == "bisection reached 40 simulations at the 1.5 ns slew"
    assert failed["related_pin"] == "RESET_B" and failed["when"] is None
    assert entries[("D", "setup_rising", "rise_constraint")]["reason"] == "not built yet"
    assert entries[("Q", "clear", "cell_fall")]["reason"] == "not built yet"
    assert ("RESET_B", "min_pulse_width", "rise_constraint") not in entries
    assert len(entries) == 11


# errors

def failing(tmp_path, match, **changes):
    with pytest.raises(LibertyError, match=match):
        build(tmp_path, **changes)
    assert_nothing_written(tmp_path / "lib")


@pytest.mark.parametrize("bad", [None, float("inf"), float("nan")])
def test_bad_value_in_measured_table(tmp_path, bad):
    results = load(RESULTS[RESET_FLOP])
    arc_in(results, "RESET_B", "recovery_rising", "rise_constraint")["values_seconds"][1][1] = bad
    failing(tmp_path, "RESET_B recovery_rising rise_constraint related to CLK", results=results)


def test_null_index_point(tmp_path):
    results = load(RESULTS[RESET_FLOP])
    arc_in(results, "RESET_B", "removal_rising", "rise_constraint")["index_2_seconds"][0] = None
    failing(tmp_path, "RESET_B removal_rising", results=results)


def test_missing_input_capacitance(tmp_path):
    results = load(RESULTS[RESET_FLOP])
    del results["capacitance"]["D"]
    failing(tmp_path, "input pin D has no measured capacitance", results=results)


@pytest.mark.parametrize("rise, allowed", [(0.0, False), (1e-21, True)])
def test_capacitance_must_be_positive(tmp_path, rise, allowed):
    results = load(RESULTS[RESET_FLOP])
    results["capacitance"]["D"]["rise_farads"] = rise
    if allowed:
        assert "rise_capacitance : 0.0000000010;" in build(tmp_path, results=results).read_text()
    else:
        failing(tmp_path, "capacitance of D", results=results)


def test_unwritable_output_leaves_no_partial_file(tmp_path):
    output = output_for(tmp_path)
    output.mkdir(parents=True)
    with pytest.raises(LibertyError, match=rf"cannot write .*{RESET_FLOP}\.lib:"):
        build(tmp_path)
    assert [path.name for path in output.parent.iterdir()] == [output.name]


@pytest.mark.parametrize("key, value", [("cell", SET_FLOP), ("corner", "ss_100C_1v60")])
def test_results_for_another_cell_or_corner(tmp_path, key, value):
    results = load(RESULTS[RESET_FLOP])
    results[key] = value
    failing(tmp_path, f"results are for {key} '{value}'", results=results)


def test_results_at_another_voltage(tmp_path):
    results = load(RESULTS[RESET_FLOP])
    results["conditions"]["voltage"] = 1.6
    failing(tmp_path, "voltage 1.6 differs", results=results)


def test_lef_without_the_macro(tmp_path):
    text = LEF.read_text()
    start = text.index(f"MACRO {RESET_FLOP}")
    end = text.index(f"END {RESET_FLOP}\n") + len(f"END {RESET_FLOP}\n")
    lef = tmp_path / "other.lef"
    lef.write_text(text[:start] + text[end:])
    failing(tmp_path, rf"no MACRO {RESET_FLOP} in .*other\.lef", lef=lef)


def test_measured_arc_without_shipped_group(tmp_path):
    results = load(RESULTS[RESET_FLOP])
    arc = copy.deepcopy(arc_in(results, "RESET_B", "recovery_rising", "rise_constraint"))
    arc.update(pin="D", timing_type="recovery_rising")
    results["arcs"].append(arc)
    failing(tmp_path, "D recovery_rising rise_constraint .* no such timing group", results=results)


def test_measured_table_the_shipped_group_lacks(tmp_path):
    results = load(RESULTS[RESET_FLOP])
    arc = copy.deepcopy(arc_in(results, "RESET_B", "recovery_rising", "rise_constraint"))
    arc["table"] = "fall_constraint"
    results["arcs"].append(arc)
    failing(tmp_path, "shipped timing group has no fall_constraint", results=results)


def test_arc_given_twice(tmp_path):
    results = load(RESULTS[RESET_FLOP])
    results["arcs"].append(copy.deepcopy(results["arcs"][0]))
    failing(tmp_path, "appears twice", results=results)


def test_index_points_must_increase(tmp_path):
    results = load(RESULTS[RESET_FLOP])
    arc_in(results, "RESET_B", "recovery_rising", "rise_constraint")["index_1_seconds"] = [1e-11, 1e-11, 1.5e-9]
    failing(tmp_path, "not strictly increasing", results=results)


def test_index_points_barely_increasing(tmp_path):
    results = load(RESULTS[RESET_FLOP])
    arc_in(results, "RESET_B", "recovery_rising", "rise_constraint")["index_1_seconds"] = [1e-11, 1.0001e-11, 1.5e-9]
    assert "0.0100010000" in build(tmp_path, results=results).read_text()


def test_table_of_wrong_shape(tmp_path):
    results = load(RESULTS[RESET_FLOP])
    arc_in(results, "RESET_B", "recovery_rising", "rise_constraint")["values_seconds"][2].pop()
    failing(tmp_path, "not 3 rows of 3 entries", results=results)


def test_unknown_status(tmp_path):
    results = load(RESULTS[RESET_FLOP])
    arc_in(results, "RESET_B", "recovery_rising", "rise_constraint")["status"] = "done"
    failing(tmp_path, "status 'done'", results=results)


def test_failed_arc_needs_a_reason(tmp_path):
    results = load(RESULTS[RESET_FLOP])
    arc_in(results, "RESET_B", "min_pulse_width", "fall_constraint")["reason"] = None
    failing(tmp_path, "comes without a reason", results=results)


def test_group_mixing_criteria(tmp_path):
    results = load(RESULTS[RESET_FLOP])
    arc_in(results, "CLK", "min_pulse_width", "fall_constraint")["criterion"] = "passfail"
    failing(tmp_path, "mixes pushout and passfail", results=results)


def test_time_unit_factor_must_match_its_name(tmp_path):
    conventions = load(CONVENTIONS)
    conventions["library"]["time_unit_seconds"] = 1e-12
    failing(tmp_path, "does not match time_unit '1ns'", conventions=conventions)


def test_missing_header_attribute(tmp_path):
    conventions = load(CONVENTIONS)
    del conventions["library"]["nom_voltage"]
    failing(tmp_path, "nom_voltage", conventions=conventions)


def test_truncated_results(tmp_path):
    path = tmp_path / "results.json"
    path.write_text(RESULTS[RESET_FLOP].read_text()[:500])
    with pytest.raises(LibertyError, match="not valid JSON"):
        write_cell(CONVENTIONS, path, LEF, output_for(tmp_path))
    assert_nothing_written(tmp_path / "lib")


def test_missing_conventions_file(tmp_path):
    with pytest.raises(LibertyError, match="missing conventions file: .*absent.json"):
        write_cell(tmp_path / "absent.json", RESULTS[RESET_FLOP], LEF, output_for(tmp_path))


def test_command_line_error_is_one_line(tmp_path, capsys):
    results = load(RESULTS[RESET_FLOP])
    del results["capacitance"]["RESET_B"]
    path = saved(tmp_path, "results.json", results)
    output = output_for(tmp_path)
    status = main(["cell", "--conventions", str(CONVENTIONS), "--results", str(path), "--lef", str(LEF), "--output", str(output)])
    message = capsys.readouterr().err
    assert status != 0
    assert message.count("\n") == 1 and "RESET_B" in message
    assert_nothing_written(tmp_path / "lib")


def test_command_line_writes_both_files(tmp_path):
    output = output_for(tmp_path)
    subprocess.run(
        [sys.executable, "-m", "ebpulse.views.liberty", "cell", "--conventions", str(CONVENTIONS),
         "--results", str(RESULTS[RESET_FLOP]), "--lef", str(LEF), "--output", str(output)],
        check=True, cwd=Path(__file__).parent.parent,
    )
    assert sorted(path.name for path in output.parent.iterdir()) == [f"{RESET_FLOP}.lib", f"{RESET_FLOP}.omitted.json"]


# delay tables

def with_delays():
    results = load(RESULTS[RESET_FLOP])
    results["arcs"] += load(DELAY_ARCS)
    return results


def delay_arc(results, timing_type="rising_edge", table="cell_rise"):
    return arc_in(results, "Q", timing_type, table)


def test_delay_table_in_library_units(tmp_path):
    output = build(tmp_path, results=with_delays())
    (table,) = timing_of(pin_of(cell_of(output), "Q"), "rising_edge").get_groups("cell_rise")
    assert table.args == ["ebpulse_delay_2x2"]
    # hand calculation: 1.234e-10 s / 1e-9 s per ns = 0.1234 ns; 2.5e-15 F / 1e-12 F per pF = 0.0025 pF
    assert table.get_array("values").tolist()[0] == pytest.approx([0.1234, 0.15], abs=1e-10)
    assert table.get_array("index_1").tolist()[0] == pytest.approx([0.01, 0.5], abs=1e-10)
    assert table.get_array("index_2").tolist()[0] == pytest.approx([0.0005, 0.0025], abs=1e-10)
    text = output.read_text()
    assert '"0.1234000000, 0.1500000000"' in text
    assert 'index_2("0.0005000000, 0.0025000000");' in text


def test_delay_loads_in_femtofarads(tmp_path):
    conventions = load(CONVENTIONS)
    conventions["library"]["units"]["capacitive_load_unit"] = [1.0, "ff"]
    conventions["library"]["capacitance_unit_farads"] = 1e-15
    assert 'index_2("0.5000000000, 2.5000000000");' in build(tmp_path, conventions=conventions, results=with_delays()).read_text()


def test_delay_templates_name_both_variables(tmp_path):
    library = library_of(build(tmp_path, results=with_delays()))
    templates = {group.args[0].value: group for group in library.get_groups("lu_table_template")}
    for name in ("ebpulse_delay_2x2", "ebpulse_delay_3x2"):
        assert templates[name]["variable_1"] == "input_net_transition"
        assert templates[name]["variable_2"] == "total_output_net_capacitance"


def test_delay_groups_keep_timing_sense_and_carry_no_degrade(tmp_path):
    output = pin_of(cell_of(build(tmp_path, results=with_delays())), "Q")
    edge, clear = timing_of(output, "rising_edge"), timing_of(output, "clear")
    assert (edge["related_pin"], edge["timing_sense"]) == ("CLK", "non_unate")
    assert (clear["related_pin"], clear["timing_sense"]) == ("RESET_B", "positive_unate")
    for group in (edge, clear):
        assert "violation_delay_degrade_pct" not in attribute_names(group)
    assert [table.group_name for table in edge.groups] == ["cell_rise", "rise_transition"]


def test_failed_delay_table_is_listed(tmp_path):
    output = build(tmp_path, results=with_delays())
    listing = load(output.with_name(f"{RESET_FLOP}.omitted.json"))
    entries = {(entry["pin"], entry["timing_type"], entry["table"]): entry for entry in listing["omitted"]}
    assert entries[("Q", "rising_edge", "cell_fall")]["status"] == "failed"
    assert entries[("Q", "rising_edge", "cell_fall")]["reason"] == "no output edge at the 0.5 ns slew"
    assert entries[("Q", "rising_edge", "fall_transition")]["reason"] == "not built yet"
    assert ("Q", "clear", "cell_fall") not in entries


def test_delay_is_written_only_with_its_slew(tmp_path):
    results = with_delays()
    delay_arc(results, table="rise_transition").update(status="excluded", reason="unseen-point check missed")
    output = build(tmp_path, results=results)
    assert not [group for group in pin_of(cell_of(output), "Q").get_groups("timing") if group["timing_type"] == "rising_edge"]
    listing = load(output.with_name(f"{RESET_FLOP}.omitted.json"))
    entries = {(entry["timing_type"], entry["table"]): entry for entry in listing["omitted"] if entry["pin"] == "Q"}
    assert entries[("rising_edge", "cell_rise")]["status"] == "unpaired"
    assert "rise_transition" in entries[("rising_edge", "cell_rise")]["reason"]
    assert entries[("rising_edge", "rise_transition")]["status"] == "excluded"


def without_delay_lines(text):
    """The library text without the delay templates and without the timing groups of Q."""
    kept, skipping, in_output = [], None, False
    for line in text.splitlines():
        if skipping is not None:
            if line == skipping:
                skipping = None
            continue
        if line.startswith(f'{" " * 4}lu_table_template ("ebpulse_delay_'):
            skipping = " " * 4 + "}"
            continue
        if line.startswith(" " * 8 + "pin ("):
            in_output = line == ' ' * 8 + 'pin ("Q") {'
        if in_output and line == " " * 12 + "timing () {":
            skipping = " " * 12 + "}"
            continue
        kept.append(line)
    return "\n".join(kept) + "\n"


def test_constraint_output_is_unchanged_by_delay_tables(tmp_path):
    plain = build(tmp_path).read_text()
    folder = tmp_path / "delays"
    folder.mkdir()
    text = build(folder, results=with_delays()).read_text()
    assert "ebpulse_delay_" in text
    assert without_delay_lines(text) == plain


def put(key, value):
    def change(arc):
        arc[key] = value
    return change


def drop(key):
    def change(arc):
        del arc[key]
    return change


def implied(arc):
    arc.update(origin="implied", rule="missing arc")


@pytest.mark.parametrize(
    "change, words",
    [
        (put("index_2_seconds", [1e-11, 5e-10]), "a delay table has index_2_seconds"),
        (drop("index_2_farads"), "has no 'index_2_farads'"),
        (put("variable_1", "related_pin_transition"), "are not those of a delay table"),
        (put("variable_2", None), "are not those of a delay table"),
        (put("criterion", "pushout"), "is measured to the criterion delay, not pushout"),
        (implied, "no timing_sense"),
    ],
)
def test_garbled_delay_arc_is_refused(tmp_path, change, words):
    results = with_delays()
    change(delay_arc(results))
    with pytest.raises(LibertyError, match="results.json: arc 'Q rising_edge cell_rise related to CLK'") as caught:
        build(tmp_path, results=results)
    assert words in str(caught.value)
    assert_nothing_written(tmp_path / "lib")


@pytest.mark.parametrize(
    "change, words",
    [
        (put("index_2_farads", [5e-16, 2.5e-15, 1e-14]), "a constraint table has index_2_farads"),
        (put("criterion", "delay"), "is measured to pushout or passfail, not delay"),
    ],
)
def test_garbled_constraint_arc_is_refused(tmp_path, change, words):
    results = with_delays()
    change(arc_in(results, "RESET_B", "recovery_rising", "rise_constraint"))
    with pytest.raises(LibertyError, match="results.json: arc 'RESET_B recovery_rising rise_constraint related to CLK'") as caught:
        build(tmp_path, results=results)
    assert words in str(caught.value)
    assert_nothing_written(tmp_path / "lib")


def test_failed_delay_arc_with_index_2_seconds_is_refused(tmp_path):
    results = with_delays()
    delay_arc(results, table="cell_fall")["index_2_seconds"] = None
    failing(tmp_path, "arc 'Q rising_edge cell_fall related to CLK': a delay table has index_2_seconds", results=results)


def test_opensta_reads_delay_tables(tmp_path):
    assert shutil.which("sta"), "OpenSTA (sta) is not on PATH"
    merged = tmp_path / "merged.lib"
    write_merged(merged, [build(tmp_path, results=with_delays()), build(tmp_path, SET_FLOP)])
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {merged}\nreport_lib_cell ebpulse__tt_025C_1v80/{RESET_FLOP}\n")
    run = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True, timeout=120)
    lines = (run.stdout + run.stderr).splitlines()
    assert run.returncode == 0
    assert not [line for line in lines if "Warning" in line or "Error" in line]


# conversion

def test_conversion_functions():
    conventions = load(CONVENTIONS)
    assert number(to_library_time(2.345e-10, conventions)) == "0.2345000000"
    assert number(to_library_time(2.345e-10, in_picoseconds(conventions))) == "234.5000000000"
    assert number(to_library_capacitance(1.33e-15, conventions)) == "0.0013300000"


def test_negative_zero_is_written_as_zero():
    assert number(-1e-14) == "0.0000000000"
    assert number(-1e-10) == "-0.0000000001"


# merge

@pytest.fixture
def two_cells(tmp_path):
    return build(tmp_path, RESET_FLOP), build(tmp_path, SET_FLOP)


def test_merge_orders_cells_and_writes_header_once(tmp_path, two_cells):
    merged = tmp_path / "lib" / "tt_025C_1v80" / "plain" / "ebpulse__tt_025C_1v80.lib"
    write_merged(merged, list(reversed(two_cells)))
    text = merged.read_text()
    assert text.count("library (") == 1 and text.count("technology(") == 1
    assert text.count('lu_table_template ("ebpulse_constraint_3x3")') == 1
    assert 'lu_table_template ("ebpulse_constraint_4")' in text
    library = library_of(merged)
    assert [cell.args[0] for cell in library.get_groups("cell")] == [RESET_FLOP, SET_FLOP]
    assert cell_of(merged, SET_FLOP)["area"] == pytest.approx(28.0)


def test_merge_of_one_file_is_that_file(two_cells):
    assert merge_libraries([two_cells[0]]) == two_cells[0].read_text()


def test_merge_headers_differ(tmp_path, two_cells):
    other = tmp_path / "ps"
    other.mkdir()
    odd = build(other, SET_FLOP, conventions=in_picoseconds(load(CONVENTIONS)))
    merged = tmp_path / "merged.lib"
    with pytest.raises(LibertyError, match=rf"{odd}: header differs .*time_unit"):
        write_merged(merged, [two_cells[0], odd])
    assert not merged.exists()


def test_merge_cell_given_twice(tmp_path, two_cells):
    merged = tmp_path / "merged.lib"
    with pytest.raises(LibertyError, match=f"cell {RESET_FLOP} is given twice"):
        write_merged(merged, [two_cells[0], two_cells[1], two_cells[0]])
    assert not merged.exists()


def test_merge_truncated_input(tmp_path, two_cells):
    cut = tmp_path / "cut.lib"
    text = two_cells[1].read_text()
    cut.write_text(text[: len(text) // 2])
    merged = tmp_path / "merged.lib"
    with pytest.raises(LibertyError, match="cut.lib"):
        write_merged(merged, [two_cells[0], cut])
    assert not merged.exists()


def test_merge_command_line(tmp_path, two_cells, capsys):
    merged = tmp_path / "merged.lib"
    assert main(["merge", "--output", str(merged), str(two_cells[0]), str(two_cells[0])]) != 0
    assert "given twice" in capsys.readouterr().err
    assert not merged.exists()
    assert main(["merge", "--output", str(merged), *map(str, two_cells)]) == 0
    assert merged.exists()


# tools

def test_opensta_reads_merged_library(tmp_path, two_cells):
    assert shutil.which("sta"), "OpenSTA (sta) is not on PATH"
    merged = tmp_path / "merged.lib"
    write_merged(merged, two_cells)
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {merged}\nreport_lib_cell ebpulse__tt_025C_1v80/{RESET_FLOP}\n")
    run = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True, timeout=120)
    lines = (run.stdout + run.stderr).splitlines()
    assert run.returncode == 0
    assert not [line for line in lines if "Warning" in line or "Error" in line]
    assert any("recovery" in line for line in lines)


def test_yosys_reads_merged_library(tmp_path, two_cells):
    assert shutil.which("yosys"), "Yosys is not on PATH"
    merged = tmp_path / "merged.lib"
    write_merged(merged, two_cells)
    run = subprocess.run(["yosys", "-q", "-p", f"read_liberty -lib {merged}"], capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stderr


# constraint families left out of a library


def with_setup_and_hold(results):
    results = copy.deepcopy(results)
    (recovery,) = [arc for arc in results["arcs"] if arc["timing_type"] == "recovery_rising"]
    for timing_type in ("setup_rising", "hold_rising"):
        for table in ("rise_constraint", "fall_constraint"):
            results["arcs"].append(dict(copy.deepcopy(recovery), pin="D", timing_type=timing_type, table=table))
    return results


def built_leaving_out(tmp_path, families):
    results_path = saved(tmp_path, "results.json", with_setup_and_hold(load(RESULTS[RESET_FLOP])))
    output = output_for(tmp_path)
    write_cell(CONVENTIONS, results_path, LEF, output, families)
    return output, load(output.with_name(f"{output.stem}.omitted.json"))["omitted"]


def timing_types_of(path, pin):
    (group,) = [item for item in cell_of(path).get_groups("pin") if item.args[0] == pin]
    return sorted(str(timing["timing_type"]).strip('"') for timing in group.get_groups("timing"))


def test_measured_setup_and_hold_are_written(tmp_path):
    output, omitted = built_leaving_out(tmp_path, [])
    assert timing_types_of(output, "D") == ["hold_rising", "setup_rising"]
    assert not [entry for entry in omitted if entry["pin"] == "D"]


@pytest.mark.parametrize("families, written", [(["setup"], ["hold_rising"]), (["hold"], ["setup_rising"]),
                                               (["setup", "hold"], [])])
def test_left_out_families_are_listed_not_written(tmp_path, families, written):
    output, omitted = built_leaving_out(tmp_path, families)
    assert timing_types_of(output, "D") == written
    listed = sorted((entry["timing_type"], entry["table"]) for entry in omitted if entry["pin"] == "D")
    assert listed == sorted((f"{family}_rising", table) for family in families
                            for table in ("rise_constraint", "fall_constraint"))
    assert all(entry["status"] == "left out" and "signoff/pending" in entry["reason"]
               for entry in omitted if entry["pin"] == "D")
    # the other constraints stay as they were
    assert timing_types_of(output, "RESET_B") == ["recovery_rising", "removal_rising"]


def test_only_setup_and_hold_may_be_left_out(tmp_path):
    with pytest.raises(LibertyError, match="cannot leave out recovery"):
        built_leaving_out(tmp_path, ["recovery"])


def test_command_line_refuses_an_unknown_family(tmp_path, capsys):
    with pytest.raises(SystemExit) as exit_info:
        main(["cell", "--conventions", str(CONVENTIONS), "--results", str(RESULTS[RESET_FLOP]), "--lef", str(LEF),
              "--output", str(output_for(tmp_path)), "--leave-out", "removal"])
    assert exit_info.value.code == 2
    assert "invalid choice: 'removal'" in capsys.readouterr().err
    assert not output_for(tmp_path).exists()


# constraint families left out of the measurement


def omitted_without(tmp_path, without):
    results = dict(load(RESULTS[RESET_FLOP]), without=without)
    output = build(tmp_path, results=results)
    listing = load(output.with_name(f"{RESET_FLOP}.omitted.json"))["omitted"]
    return {(entry["timing_type"], entry["table"]): entry for entry in listing if entry["pin"] == "D"}


def test_unmeasured_families_are_listed_as_such(tmp_path):
    entries = omitted_without(tmp_path, ["setup", "hold"])
    assert sorted(entries) == [(timing_type, table) for timing_type in ("hold_rising", "setup_rising")
                               for table in ("fall_constraint", "rise_constraint")]
    for (timing_type, _), entry in entries.items():
        family = timing_type.split("_")[0]
        assert (entry["status"], entry["reason"]) == (
            "absent", f"not measured in this build, which leaves out the {family} tables")


def test_family_left_in_reads_not_built_yet(tmp_path):
    entries = omitted_without(tmp_path, ["setup"])
    assert entries[("setup_rising", "rise_constraint")]["reason"].startswith("not measured in this build")
    assert {entries[("hold_rising", table)]["reason"] for table in ("rise_constraint", "fall_constraint")} == {"not built yet"}


@pytest.mark.parametrize("without", [
    "setup",
    ["recovery"],
    [["setup"]],
])
def test_garbled_without_names_the_results(tmp_path, without):
    results = dict(load(RESULTS[RESET_FLOP]), without=without)
    with pytest.raises(LibertyError, match=r"results\.json: without .* is not a list of setup and hold"):
        build(tmp_path, results=results)
    assert_nothing_written(output_for(tmp_path).parent)
