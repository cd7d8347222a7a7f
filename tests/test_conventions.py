import hashlib
import json
import re
import subprocess
import sys
from pathlib import Path

import pytest

from ebpulse import kit
from ebpulse.conventions import ConventionsError, conventions, main, write_conventions

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "conventions"
GOOD = CASES / "good.lib"
CELL = "sky130_fd_sc_hd__dfrtp_1"


@pytest.fixture
def good(empty_kit_root):
    return conventions("tt_025C_1v80", ["dfrtp_1"], liberty=GOOD)


def variant(tmp_path, old, new, name="variant.lib"):
    text = GOOD.read_text()
    assert text.count(old) == 1, old
    path = tmp_path / name
    path.write_text(text.replace(old, new))
    return path


def without(tmp_path, attribute):
    text = GOOD.read_text()
    pattern = re.compile(rf"^[ \t]*{attribute}[ \t]*[:(].*\n", re.MULTILINE)
    assert pattern.search(text), attribute
    path = tmp_path / "without.lib"
    path.write_text(pattern.sub("", text))
    return path


def without_group(tmp_path, group):
    text = GOOD.read_text()
    start = text.index(f"    {group} (")
    end = text.index("\n    }\n", start) + len("\n    }\n")
    path = tmp_path / "without.lib"
    path.write_text(text[:start] + text[end:])
    return path


def fails(path, *words, corner="tt_025C_1v80", cells=("dfrtp_1",), base=None):
    with pytest.raises(ConventionsError) as caught:
        conventions(corner, list(cells), liberty=path, base=base)
    message = str(caught.value)
    for word in (str(path), *words):
        assert word in message, message
    return message


def timing(record, pin, timing_type, related_pin):
    cell = record["cells"][CELL]
    groups = [
        group
        for entry in cell["pins"]
        if entry["name"] == pin
        for group in entry["timing"]
        if group["timing_type"] == timing_type and group["related_pin"] == related_pin
    ]
    assert len(groups) == 1, (pin, timing_type, related_pin)
    return groups[0]


# good case

def test_record_names_corner_and_file(good):
    assert good["corner"] == "tt_025C_1v80"
    assert good["base_corner"] == "tt_025C_1v80"
    assert good["shipped"] is True
    assert good["extrapolated"] is False
    assert (good["process"], good["voltage"], good["temperature"]) == ("tt", 1.8, 25.0)
    assert good["header_matches_corner"] is True
    assert good["liberty"] == {"file": "good.lib", "sha256": hashlib.sha256(GOOD.read_bytes()).hexdigest()}


def test_units_and_factors(good):
    library = good["library"]
    assert library["name"] == "ebpulse_case_tt_025C_1v80"
    assert library["delay_model"] == "table_lookup"
    assert library["units"] == {
        "time_unit": "1ns",
        "voltage_unit": "1V",
        "current_unit": "1mA",
        "leakage_power_unit": "1nW",
        "pulling_resistance_unit": "1kohm",
        "capacitive_load_unit": [1.0, "ff"],
    }
    assert library["time_unit_seconds"] == 1e-9
    assert library["capacitance_unit_farads"] == 1e-15
    assert library["voltage_unit_volts"] == 1.0


def test_thresholds_conditions_and_waveform(good):
    library = good["library"]
    assert library["thresholds"]["input_threshold_pct_rise"] == 50.0
    assert library["thresholds"]["slew_lower_threshold_pct_fall"] == 10.0
    assert library["thresholds"]["slew_upper_threshold_pct_rise"] == 90.0
    assert len(library["thresholds"]) == 8
    assert library["slew_derate_from_library"] == 0.8
    assert library["operating_conditions"] == {
        "name": "tt_025C_1v80", "process": 1.0, "voltage": 1.8, "temperature": 25.0, "tree_type": "balanced_tree"
    }
    assert library["default_operating_conditions"] == "tt_025C_1v80"
    assert (library["nom_process"], library["nom_voltage"], library["nom_temperature"]) == (1.0, 1.8, 25.0)
    assert library["voltage_map"] == [["VPWR", 1.8], ["VGND", 0.0], ["VPB", 1.8], ["VNB", 0.0]]
    assert library["driver_model"] == "ramp"
    assert library["normalized_driver_waveform"] == {
        "template": "ramp_2_3",
        "driver_waveform_name": "ramp",
        "variable_1": "input_net_transition",
        "variable_2": "normalized_voltage",
        "index_1": [0.02, 0.9],
        "index_2": [0.0, 0.5, 1.0],
        "values": [[0.0, 0.01, 0.02], [0.0, 0.45, 0.9]],
    }


def test_every_template(good):
    templates = good["library"]["lu_table_templates"]
    assert list(templates) == ["pulse_2", "delay_2_2", "ramp_2_3", "check_2_3"]
    assert templates["check_2_3"] == {
        "variable_1": "related_pin_transition",
        "variable_2": "constrained_pin_transition",
        "index_1": [1.0, 2.0],
        "index_2": [1.0, 2.0, 3.0],
    }
    assert templates["pulse_2"]["variable_2"] is None
    assert templates["pulse_2"]["index_2"] is None


def test_cell_structure(good):
    cell = good["cells"][CELL]
    assert list(good["cells"]) == [CELL]
    assert cell["area"] == 21.5
    assert cell["cell_footprint"] == "sky130_fd_sc_hd__dfrtp"
    assert cell["sequential"] == {
        "group": "ff",
        "names": ["IQ", "IQ_N"],
        "attributes": {"clear": "!RESET_B", "clocked_on": "CLK", "next_state": "D"},
    }
    assert [pin["name"] for pin in cell["pg_pins"]] == ["VGND", "VPWR"]
    assert cell["pg_pins"][1]["attributes"] == {"pg_type": "primary_power", "voltage_name": "VPWR"}
    # file order, not alphabetical
    assert [pin["name"] for pin in cell["pins"]] == ["D", "CLK", "RESET_B", "Q"]


def test_pin_attributes_are_structural_only(good):
    pins = {pin["name"]: pin for pin in good["cells"][CELL]["pins"]}
    assert pins["D"]["attributes"] == {
        "clock": "false", "direction": "input", "related_ground_pin": "VGND", "related_power_pin": "VPWR"
    }
    assert pins["Q"]["attributes"] == {
        "direction": "output",
        "function": "IQ",
        "power_down_function": "(!VPWR + VGND)",
        "related_ground_pin": "VGND",
        "related_power_pin": "VPWR",
    }
    assert pins["D"]["shipped_capacitance"] == {"capacitance": 0.0021, "rise_capacitance": 0.0022, "fall_capacitance": 0.002}
    assert pins["CLK"]["shipped_capacitance"] == {"capacitance": 0.0017, "rise_capacitance": None, "fall_capacitance": None}
    assert pins["Q"]["shipped_capacitance"] == {"capacitance": None, "rise_capacitance": None, "fall_capacitance": None}


def test_timing_groups_in_file_order(good):
    pins = {pin["name"]: pin for pin in good["cells"][CELL]["pins"]}
    assert [group["timing_type"] for group in pins["RESET_B"]["timing"]] == ["recovery_rising", "min_pulse_width"]
    assert [group["related_pin"] for group in pins["Q"]["timing"]] == ["CLK", "RESET_B"]
    assert pins["D"]["timing"] == []


def test_recovery_table(good):
    group = timing(good, "RESET_B", "recovery_rising", "CLK")
    assert group["related_output_pin"] is None
    assert group["timing_sense"] is None
    assert group["when"] is None
    assert group["sdf_cond"] is None
    assert group["violation_delay_degrade_pct"] == 12.5
    assert group["tables"] == {
        "rise_constraint": {
            "template": "check_2_3",
            "index_1": [0.02, 0.9],
            "index_2": [0.02, 0.45, 0.9],
            "values": [[-0.17, -0.08, 0.11], [0.06, 0.13, 0.29]],
        }
    }


def test_pulse_width_tables_and_template_fallback(good):
    group = timing(good, "CLK", "min_pulse_width", "CLK")
    assert group["related_output_pin"] == "Q"
    assert list(group["tables"]) == ["rise_constraint", "fall_constraint"]
    assert group["tables"]["rise_constraint"] == {
        "template": "pulse_2", "index_1": [0.02, 0.9], "index_2": None, "values": [[0.21, 0.64]]
    }
    # the fall table has no index of its own
    assert group["tables"]["fall_constraint"]["index_1"] == [1.0, 2.0]
    assert group["tables"]["fall_constraint"]["values"] == [[0.19, 0.61]]


def test_delay_and_scalar_tables(good):
    edge = timing(good, "Q", "rising_edge", "CLK")
    assert edge["timing_sense"] == "non_unate"
    assert edge["violation_delay_degrade_pct"] is None
    assert set(edge["tables"]) == {"cell_rise", "rise_transition"}
    assert edge["tables"]["cell_rise"]["values"] == [[0.31, 0.52], [0.37, 0.58]]
    assert edge["tables"]["cell_rise"]["index_2"] == [0.001, 0.08]
    clear = timing(good, "Q", "clear", "RESET_B")
    assert clear["tables"]["fall_transition"] == {"template": "scalar", "index_1": None, "index_2": None, "values": [[0.0]]}


def test_short_and_full_cell_names_agree(empty_kit_root):
    short = conventions("tt_025C_1v80", ["dfrtp_1"], liberty=GOOD)
    full = conventions("tt_025C_1v80", [CELL], liberty=GOOD)
    assert short == full


# units

@pytest.mark.parametrize("unit, seconds", [("1ps", 1e-12), ("10ps", 1e-11), ("100ps", 1e-10), ("1ns", 1e-9)])
def test_time_units(tmp_path, empty_kit_root, unit, seconds):
    path = variant(tmp_path, 'time_unit : "1ns";', f'time_unit : "{unit}";')
    record = conventions("tt_025C_1v80", ["dfrtp_1"], liberty=path)
    assert record["library"]["units"]["time_unit"] == unit
    assert record["library"]["time_unit_seconds"] == seconds


@pytest.mark.parametrize("unit", ["1s", "1us", "1fs", "1000ps", "2ns", "10ns"])
def test_unreadable_time_unit(tmp_path, empty_kit_root, unit):
    path = variant(tmp_path, 'time_unit : "1ns";', f'time_unit : "{unit}";')
    fails(path, "time_unit", unit)


def test_unquoted_time_unit(tmp_path, empty_kit_root):
    path = variant(tmp_path, 'time_unit : "1ns";', "time_unit : 1ns;")
    assert conventions("tt_025C_1v80", ["dfrtp_1"], liberty=path)["library"]["time_unit_seconds"] == 1e-9


@pytest.mark.parametrize("written, farads", [('(1, "ff")', 1e-15), ('(1.0, "pf")', 1e-12)])
def test_capacitance_units(tmp_path, empty_kit_root, written, farads):
    path = variant(tmp_path, 'capacitive_load_unit(1, "ff");', f"capacitive_load_unit{written};")
    assert conventions("tt_025C_1v80", ["dfrtp_1"], liberty=path)["library"]["capacitance_unit_farads"] == farads


@pytest.mark.parametrize("written, named", [('(10, "ff")', "10"), ('(1, "nf")', "nf"), ('(1000, "ff")', "1000")])
def test_unreadable_capacitance_unit(tmp_path, empty_kit_root, written, named):
    path = variant(tmp_path, 'capacitive_load_unit(1, "ff");', f"capacitive_load_unit{written};")
    fails(path, "capacitive_load_unit", named)


@pytest.mark.parametrize("unit, volts", [("1V", 1.0), ("1mV", 1e-3)])
def test_voltage_units(tmp_path, empty_kit_root, unit, volts):
    path = variant(tmp_path, 'voltage_unit : "1V";', f'voltage_unit : "{unit}";')
    assert conventions("tt_025C_1v80", ["dfrtp_1"], liberty=path)["library"]["voltage_unit_volts"] == volts


@pytest.mark.parametrize("unit", ["10mV", "1kV", "1uV"])
def test_unreadable_voltage_unit(tmp_path, empty_kit_root, unit):
    path = variant(tmp_path, 'voltage_unit : "1V";', f'voltage_unit : "{unit}";')
    fails(path, "voltage_unit", unit)


# missing or doubled header attributes

HEADER_ATTRIBUTES = [
    "time_unit",
    "voltage_unit",
    "current_unit",
    "leakage_power_unit",
    "pulling_resistance_unit",
    "capacitive_load_unit",
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
    "default_operating_conditions",
    "nom_process",
    "nom_voltage",
    "nom_temperature",
    "voltage_map",
    "driver_model",
    "delay_model",
]


@pytest.mark.parametrize("attribute", HEADER_ATTRIBUTES)
def test_missing_header_attribute(tmp_path, empty_kit_root, attribute):
    fails(without(tmp_path, attribute), attribute)


@pytest.mark.parametrize("group", ["operating_conditions", "normalized_driver_waveform"])
def test_missing_header_group(tmp_path, empty_kit_root, group):
    fails(without_group(tmp_path, group), group)


@pytest.mark.parametrize("attribute", ["voltage", "temperature", "process"])
def test_missing_operating_condition(tmp_path, empty_kit_root, attribute):
    text = GOOD.read_text()
    line = next(line for line in text.splitlines(keepends=True) if line.strip().startswith(f"{attribute} :"))
    fails(variant(tmp_path, line, ""), attribute, "operating_conditions")


def test_doubled_time_unit(tmp_path, empty_kit_root):
    path = variant(tmp_path, 'time_unit : "1ns";', 'time_unit : "1ns";\n    time_unit : "1ps";')
    fails(path, "time_unit", "2 times")


def test_default_conditions_without_group(tmp_path, empty_kit_root):
    path = variant(
        tmp_path, 'default_operating_conditions : "tt_025C_1v80";', 'default_operating_conditions : "tt_100C_1v80";'
    )
    fails(path, "default_operating_conditions", "tt_100C_1v80")


# thresholds and derate

@pytest.mark.parametrize("value", ["0.0", "100.0"])
def test_threshold_at_limit(tmp_path, empty_kit_root, value):
    path = variant(tmp_path, "output_threshold_pct_fall : 50.0;", f"output_threshold_pct_fall : {value};")
    record = conventions("tt_025C_1v80", ["dfrtp_1"], liberty=path)
    assert record["library"]["thresholds"]["output_threshold_pct_fall"] == float(value)


@pytest.mark.parametrize("value", ["-0.5", "100.5"])
def test_threshold_past_limit(tmp_path, empty_kit_root, value):
    path = variant(tmp_path, "output_threshold_pct_fall : 50.0;", f"output_threshold_pct_fall : {value};")
    fails(path, "output_threshold_pct_fall", value)


def test_slew_thresholds_just_apart(tmp_path, empty_kit_root):
    path = variant(tmp_path, "slew_lower_threshold_pct_rise : 10.0;", "slew_lower_threshold_pct_rise : 89.9;")
    assert conventions("tt_025C_1v80", ["dfrtp_1"], liberty=path)["library"]["thresholds"]["slew_lower_threshold_pct_rise"] == 89.9


@pytest.mark.parametrize("lower", ["90.0", "90.1"])
def test_slew_thresholds_not_apart(tmp_path, empty_kit_root, lower):
    path = variant(tmp_path, "slew_lower_threshold_pct_rise : 10.0;", f"slew_lower_threshold_pct_rise : {lower};")
    fails(path, "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise")


@pytest.mark.parametrize("derate", ["0.0", "-0.8"])
def test_derate_not_positive(tmp_path, empty_kit_root, derate):
    path = variant(tmp_path, "slew_derate_from_library : 0.8;", f"slew_derate_from_library : {derate};")
    fails(path, "slew_derate_from_library")


def test_threshold_not_a_number(tmp_path, empty_kit_root):
    path = variant(tmp_path, "input_threshold_pct_rise : 50.0;", 'input_threshold_pct_rise : "half";')
    fails(path, "input_threshold_pct_rise", "half")


# garbled, truncated and missing input

@pytest.mark.parametrize(
    "old, new",
    [
        ("    area : 21.5;\n", "    area : 21.5;\n    @@ ## !!\n"),
        ('pin ("D") {', 'pin ("D")'),
        ('pin ("D") {', 'pin ("D") { } }'),
        ("area : 21.5;", "area : 21.5 21.6;"),
    ],
)
def test_garbled_file(tmp_path, empty_kit_root, old, new):
    fails(variant(tmp_path, old, new), "garbled")


def test_binary_file(tmp_path, empty_kit_root):
    path = tmp_path / "binary.lib"
    path.write_bytes(GOOD.read_bytes()[:400] + b"\xff\xfe\x00" + GOOD.read_bytes()[400:])
    fails(path)


@pytest.mark.parametrize("fraction", [0.1, 0.25, 0.5, 0.75, 0.9])
def test_truncated_file(tmp_path, empty_kit_root, fraction):
    text = GOOD.read_text()
    path = tmp_path / "truncated.lib"
    path.write_text(text[: int(len(text) * fraction)])
    fails(path, "truncated")


def test_file_without_last_brace(tmp_path, empty_kit_root):
    path = tmp_path / "truncated.lib"
    path.write_text(GOOD.read_text().rstrip()[:-1])
    fails(path, "truncated")


def test_top_group_not_library(tmp_path, empty_kit_root):
    path = tmp_path / "cell.lib"
    path.write_text('cell ("sky130_fd_sc_hd__dfrtp_1") {\n    area : 1.5;\n}\n')
    fails(path, "library")


@pytest.mark.parametrize(
    "old, new, words",
    [
        ('values("0.21, 0.64");', 'values("0.21,, 0.64");', ("rise_constraint", "CLK", "empty")),
        ('values("0.21, 0.64");', 'values("0.21, fast");', ("rise_constraint", "fast")),
        ('values("0.21, 0.64");', 'values("0.21, 0.64, 0.97");', ("rise_constraint", "1 by 2")),
        ('"0.06, 0.13, 0.29");', '"0.06, 0.13");', ("rise_constraint", "RESET_B", "2 by 3")),
        ('rise_constraint ("check_2_3")', 'rise_constraint ("check_9_9")', ("check_9_9", "undefined")),
        ('values("0.0");', 'values("0.0, 0.1");', ("fall_transition", "scalar")),
    ],
)
def test_bad_table(tmp_path, empty_kit_root, old, new, words):
    fails(variant(tmp_path, old, new), *words)


def test_pin_without_direction(tmp_path, empty_kit_root):
    text = GOOD.read_text()
    start = text.index('pin ("RESET_B")')
    line = text.index('direction : "input";', start)
    path = tmp_path / "nodirection.lib"
    path.write_text(text[:line] + text[line + len('direction : "input";'):])
    fails(path, "pin RESET_B", "direction")


def test_unread_group_in_timing(tmp_path, empty_kit_root):
    path = variant(
        tmp_path,
        '                timing_type : "recovery_rising";',
        '                timing_type : "recovery_rising";\n                ocv_sigma_rise_constraint ("check_2_3") { values("0.1"); }',
    )
    fails(path, "ocv_sigma_rise_constraint")


def test_missing_file(tmp_path, empty_kit_root):
    path = tmp_path / "absent.lib"
    message = fails(path, "missing")
    assert str(path) in message


def test_missing_cell(tmp_path, empty_kit_root):
    fails(GOOD, "sky130_fd_sc_hd__dfstp_2", "not in the library", cells=("dfrtp_1", "dfstp_2"))


def test_nokit_gives_missing_file(empty_kit_root):
    with pytest.raises(ConventionsError) as caught:
        conventions("tt_025C_1v80", ["dfrtp_1"], kit_name="nokit")
    message = str(caught.value)
    assert "missing" in message
    assert "sky130_fd_sc_hd__tt_025C_1v80.lib" in message
    assert "nokit" in message


# header against corner name

@pytest.mark.parametrize(
    "old, new",
    [
        ("        temperature : 25.0;", "        temperature : 26.0;"),
        ("        temperature : 25.0;", "        temperature : 24.0;"),
        ("        voltage : 1.80;", "        voltage : 1.81;"),
        ("        voltage : 1.80;", "        voltage : 1.79;"),
    ],
)
def test_header_unlike_corner_is_recorded(tmp_path, empty_kit_root, old, new):
    record = conventions("tt_025C_1v80", ["dfrtp_1"], liberty=variant(tmp_path, old, new))
    assert record["header_matches_corner"] is False
    header_value = float(new.split(":")[1].strip(" ;"))
    assert header_value in record["library"]["operating_conditions"].values()
    assert (record["voltage"], record["temperature"]) == (1.8, 25.0)


def test_header_named_for_another_corner(tmp_path, empty_kit_root):
    text = GOOD.read_text().replace('"tt_025C_1v80"', '"tt_100C_1v80"')
    path = tmp_path / "renamed.lib"
    path.write_text(text)
    record = conventions("tt_025C_1v80", ["dfrtp_1"], liberty=path)
    assert record["header_matches_corner"] is False
    assert record["library"]["operating_conditions"]["name"] == "tt_100C_1v80"
    assert record["corner"] == "tt_025C_1v80"


# unshipped corners

def test_unshipped_corner_takes_own_conditions(empty_kit_root):
    record = conventions("tt_150C_1v80", ["dfrtp_1"], liberty=GOOD, base="tt_025C_1v80")
    assert record["corner"] == "tt_150C_1v80"
    assert record["base_corner"] == "tt_025C_1v80"
    assert record["shipped"] is False
    assert record["extrapolated"] is True
    assert (record["process"], record["voltage"], record["temperature"]) == ("tt", 1.8, 150.0)
    library = record["library"]
    assert library["operating_conditions"] == {
        "name": "tt_150C_1v80", "process": 1.0, "voltage": 1.8, "temperature": 150.0, "tree_type": "balanced_tree"
    }
    assert library["default_operating_conditions"] == "tt_150C_1v80"
    assert (library["nom_process"], library["nom_voltage"], library["nom_temperature"]) == (1.0, 1.8, 150.0)
    assert record["header_matches_corner"] is True
    assert library["thresholds"]["slew_upper_threshold_pct_fall"] == 90.0
    assert record["cells"][CELL]["sequential"]["group"] == "ff"


def test_unshipped_corner_moves_supply_rails(empty_kit_root):
    record = conventions("tt_025C_1v60", ["dfrtp_1"], liberty=GOOD, base="tt_025C_1v80")
    assert record["library"]["voltage_map"] == [["VPWR", 1.6], ["VGND", 0.0], ["VPB", 1.6], ["VNB", 0.0]]
    assert record["library"]["operating_conditions"]["voltage"] == 1.6


def test_unshipped_corner_with_odd_rail(tmp_path, empty_kit_root):
    path = variant(tmp_path, 'voltage_map("VPB", 1.80);', 'voltage_map("VPB", 3.30);')
    fails(path, "VPB", "3.3", corner="tt_025C_1v60", base="tt_025C_1v80")


def test_base_of_other_process(empty_kit_root):
    with pytest.raises(ConventionsError, match="process"):
        conventions("ss_150C_1v60", ["dfrtp_1"], liberty=GOOD, base="tt_025C_1v80")


def test_shipped_corner_refuses_base(empty_kit_root):
    folder = empty_kit_root / kit.KIT / "libs.ref" / kit.LIBRARY / "lib"
    folder.mkdir(parents=True)
    (folder / f"{kit.LIBRARY}__tt_100C_1v80.lib").write_text(GOOD.read_text())
    with pytest.raises(ConventionsError, match="shipped"):
        conventions("tt_100C_1v80", ["dfrtp_1"], liberty=GOOD, base="tt_025C_1v80")


@pytest.mark.parametrize(
    "corner, extrapolated",
    [("tt_125C_1v80", False), ("tt_n40C_1v80", False), ("tt_126C_1v80", True), ("tt_n41C_1v80", True)],
)
def test_extrapolated_limits(empty_kit_root, corner, extrapolated):
    assert kit.parse_corner(corner).extrapolated is extrapolated
    record = conventions(corner, ["dfrtp_1"], liberty=GOOD, base="tt_025C_1v80")
    assert record["extrapolated"] is extrapolated


def test_bad_corner_name(empty_kit_root):
    with pytest.raises(ConventionsError, match="tt_25C"):
        conventions("tt_25C", ["dfrtp_1"], liberty=GOOD)


# command line and output

def test_command_writes_record(tmp_path, empty_kit_root, capsys):
    output = tmp_path / "build" / "conventions" / "tt_025C_1v80.json"
    status = main(["tt_025C_1v80", "dfrtp_1", "--output", str(output), "--liberty", str(GOOD)])
    assert status == 0
    assert json.loads(output.read_text()) == conventions("tt_025C_1v80", ["dfrtp_1"], liberty=GOOD)
    assert [path.name for path in output.parent.iterdir()] == [output.name]
    assert capsys.readouterr().err == ""


@pytest.mark.parametrize(
    "arguments",
    [
        ["tt_025C_1v80", "dfrtp_1", "--kit", "nokit"],
        ["tt_025C_1v80", "dfstp_2", "--liberty", str(GOOD)],
        ["tt_025C_1v80", "dfrtp_1", "--liberty", "absent.lib"],
    ],
)
def test_command_failure_leaves_no_output(tmp_path, empty_kit_root, capsys, arguments):
    output = tmp_path / "conventions" / "tt_025C_1v80.json"
    status = main([*arguments, "--output", str(output)])
    assert status != 0
    assert not output.exists()
    assert not output.parent.exists() or list(output.parent.iterdir()) == []
    error = capsys.readouterr().err
    assert error.count("\n") == 1
    assert error.startswith("conventions: ")


def test_write_failure_leaves_nothing(tmp_path):
    blocker = tmp_path / "blocker"
    blocker.write_text("")
    with pytest.raises(ConventionsError, match="cannot write"):
        write_conventions({"corner": "tt_025C_1v80"}, blocker / "tt_025C_1v80.json")
    assert [path.name for path in tmp_path.iterdir()] == ["blocker"]


def test_record_with_nan_is_refused(tmp_path):
    output = tmp_path / "tt_025C_1v80.json"
    with pytest.raises(ConventionsError):
        write_conventions({"voltage": float("nan")}, output)
    assert list(tmp_path.iterdir()) == []


def test_module_runs_as_command(tmp_path, empty_kit_root):
    output = tmp_path / "tt_025C_1v80.json"
    command = [sys.executable, "-m", "ebpulse.conventions", "tt_025C_1v80", "dfstp_2", "--liberty", str(GOOD)]
    result = subprocess.run([*command, "--output", str(output)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "sky130_fd_sc_hd__dfstp_2" in result.stderr
    assert not output.exists()


# shipped kit file

@pytest.fixture(scope="module")
def shipped():
    return conventions("tt_025C_1v80", ["dfrtp_1", "dfstp_2"])


def test_shipped_tt_structure(shipped):
    assert shipped["shipped"] is True
    assert shipped["header_matches_corner"] is True
    assert shipped["liberty"]["file"] == "sky130_fd_sc_hd__tt_025C_1v80.lib"
    library = shipped["library"]
    assert library["time_unit_seconds"] == 1e-9
    assert library["lu_table_templates"]["vio_3_3_1"]["variable_1"] == "related_pin_transition"
    assert library["lu_table_templates"]["vio_3_3_1"]["variable_2"] == "constrained_pin_transition"
    for cell, control in (("sky130_fd_sc_hd__dfrtp_1", "RESET_B"), ("sky130_fd_sc_hd__dfstp_2", "SET_B")):
        pins = {pin["name"]: pin for pin in shipped["cells"][cell]["pins"]}
        arcs = {(group["timing_type"], group["related_pin"]): group for group in pins[control]["timing"]}
        assert ("recovery_rising", "CLK") in arcs, cell
        assert ("removal_rising", "CLK") in arcs, cell
        assert ("min_pulse_width", control) in arcs, cell
        table = arcs[("recovery_rising", "CLK")]["tables"]["rise_constraint"]
        assert table["template"] == "vio_3_3_1"
        assert len(table["values"]) == len(table["index_1"]) == 3
        assert shipped["cells"][cell]["sequential"]["group"] == "ff"


# paths as committed files give them


@pytest.mark.parametrize(
    "path, written",
    [
        ("/data/pdk/sky130A/libs.ref/cell.lib", "$PDK_ROOT/sky130A/libs.ref/cell.lib"),
        ("/data/pdk2/sky130A/cell.lib", "/data/pdk2/sky130A/cell.lib"),
        ("build/lib/cell.lib", "build/lib/cell.lib"),
    ],
    ids=["under the kit", "a sibling folder", "relative"],
)
def test_shown_path_names_the_kit_folder(monkeypatch, path, written):
    monkeypatch.setenv("PDK_ROOT", "/data/pdk/")
    assert kit.shown(path) == written
