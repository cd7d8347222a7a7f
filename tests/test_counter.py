import json
import os
import re
from pathlib import Path

import pytest

from ebpulse.design import counter
from ebpulse.design.counter import low_pulse_tables, main, reset_pulse_checks, slews_csv, summary, worst
from ebpulse.design.sta_report import CounterError, parse_slews, parse_timing

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "counter"
COMMITTED = ROOT / "liberty" / "extracted" / "ebpulse__tt_025C_1v80.lib"
RESET_FLOP = "sky130_fd_sc_hd__dfrtp_1"
TIME_KIT = CASES / "time_kit.txt"
CASE_LIBRARY = CASES / "reset_flop.lib"


def reset_pin(rise, fall):
    return {
        "instance": "_32_",
        "cell": RESET_FLOP,
        "pin": "RESET_B",
        "direction": "input",
        "rise_transition": rise,
        "fall_transition": fall,
        "load": None,
    }


def timing_record(count):
    checks = {}
    for check in counter.CHECKS:
        checks[check] = {"by": "OpenSTA", "count": count, "worst_slack": 0.25 if count else None, "checks": []}
    return {
        "liberty": "liberty/extracted/ebpulse__tt_025C_1v80.lib",
        "netlist": "mapped.v",
        "sdf": None,
        "stated": {
            "clock_period": 10.0, "input_transition": 0.1, "output_load": 0.005, "reset_arrival": 0.5, "reset_pulse_width": 0.5,
        },
        "cells": {RESET_FLOP: 4},
        "checks": checks,
    }


def write_record(path, record):
    path.write_text(json.dumps(record))
    return f"{path.stem}={path}"


def fake_sta(tmp_path, monkeypatch, body):
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    sta = bin_folder / "sta"
    sta.write_text(f"#!/bin/sh\n{body}\n")
    sta.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_folder}{os.pathsep}{os.environ['PATH']}")


# captured OpenSTA output

def test_slews_of_captured_pass():
    pins = parse_slews((CASES / "slews_extracted.txt").read_text(), "slews")
    assert [(pin["instance"], pin["pin"]) for pin in pins] == [
        ("_15_", "A"), ("_15_", "Y"), ("_32_", "CLK"), ("_32_", "D"), ("_32_", "Q"), ("_32_", "RESET_B"),
    ]
    lines = slews_csv(pins).splitlines()
    assert lines[0] == "instance,pin,rise_transition,fall_transition,load"
    assert "_15_,Y,0.065261,0.044509,0.004631" in lines
    assert "_32_,RESET_B,0.1,0.1," in lines


def test_checks_of_captured_kit_pass():
    checks = parse_timing(TIME_KIT.read_text(), TIME_KIT)
    counts = {name: len(rows) for name, rows in checks.items()}
    assert counts == {"setup": 2, "hold": 2, "recovery": 2, "removal": 2, "clock_pulse_width": 4}
    assert worst(checks["setup"])["pin"] == "_13_/D"
    assert summary(checks["hold"], "OpenSTA")["worst_slack"] == 0.4689
    assert summary(checks["removal"], "OpenSTA")["worst_slack"] == 0.1769
    assert worst(checks["clock_pulse_width"]) == {
        "pin": "_10_/CLK", "level": "low", "required": 0.1977, "actual": 5.0, "slack": 4.8023,
    }


def test_library_without_setup_and_hold_has_no_worst_slack():
    checks = parse_timing((CASES / "time_extracted.txt").read_text(), "time")
    assert summary(checks["setup"], "OpenSTA") == {
        "by": "OpenSTA", "count": 0, "worst_slack": None, "worst_pin": None, "checks": [],
    }
    assert summary(checks["recovery"], "OpenSTA")["worst_slack"] == 9.6729


def test_unparsed_line_fails():
    case = CASES / "time_unparsed_line.txt"
    with pytest.raises(CounterError, match=r"time_unparsed_line.txt:11: unparsed line in the max section: 'Startpoint: reset_n"):
        parse_timing(case.read_text(), case)


def test_missing_section_fails():
    case = CASES / "time_missing_section.txt"
    with pytest.raises(CounterError, match=r"time_missing_section.txt: no min section$"):
        parse_timing(case.read_text(), case)


def test_missing_end_marker_fails():
    text = TIME_KIT.read_text()
    with pytest.raises(CounterError, match="no end marker"):
        parse_timing(text[: text.index("ebpulse end")], "time")


def test_warning_before_the_sections_fails():
    warning = "Warning 345: counter.sdc line 9, time scale 1e-12 does not match library scale 1e-09."
    with pytest.raises(CounterError, match=r"time:1: unparsed line before the first section: 'Warning 345"):
        parse_timing(f"{warning}\n{TIME_KIT.read_text()}", "time")


def test_sta_exit_status_fails(tmp_path, monkeypatch):
    fake_sta(tmp_path, monkeypatch, 'echo "Error: cannot read file /nonexist."\necho "ebpulse end"\nexit 1')
    netlist = tmp_path / "mapped.v"
    netlist.write_text("module counter();\nendmodule\n")
    log = tmp_path / "timing.time.log"
    with pytest.raises(CounterError, match=r"exited with 1: Error: cannot read file /nonexist\."):
        counter.run_sta("time", COMMITTED, netlist, log)
    assert log.read_text().startswith("Error: cannot read file")


def test_sta_not_on_path_fails(tmp_path, monkeypatch):
    netlist = tmp_path / "mapped.v"
    netlist.write_text("module counter();\nendmodule\n")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(CounterError, match=r"OpenSTA \(sta\) is not on PATH"):
        counter.run_sta("slews", COMMITTED, netlist, tmp_path / "slews.log")


# worst slack

def test_worst_slack_in_both_orders():
    tight = {"pin": "_33_/RESET_B", "slack": -0.125}
    loose = {"pin": "_32_/RESET_B", "slack": 0.375}
    assert worst([tight, loose]) is tight
    assert worst([loose, tight]) is tight
    assert worst([]) is None


# report

def test_zero_count_fails_report(tmp_path, capsys):
    disabled = timing_record(1)
    disabled["checks"]["recovery"] = {"by": "OpenSTA", "count": 0, "worst_slack": None, "checks": []}
    items = [write_record(tmp_path / "extracted.json", disabled), write_record(tmp_path / "kit.json", timing_record(1))]
    output = tmp_path / "counter.md"
    assert main(["report", "--output", str(output), "--command", "make counter", *items]) == 1
    assert capsys.readouterr().err.splitlines() == [
        "ebpulse.design.counter: extracted (liberty/extracted/ebpulse__tt_025C_1v80.lib): OpenSTA evaluated no recovery check"
    ]
    text = output.read_text()
    assert "| recovery | 0 | 1 |" in text
    assert "`make counter`" in text


def test_count_of_one_passes(tmp_path, capsys):
    items = [write_record(tmp_path / name, timing_record(1)) for name in ("extracted.json", "plain.json", "kit.json")]
    output = tmp_path / "counter.md"
    assert main(["report", "--output", str(output), "--command", "make counter", *items]) == 0
    assert capsys.readouterr().err == ""
    assert "| check | extracted | plain | kit |" in output.read_text()


# reset pulse

@pytest.fixture(scope="module")
def case_tables():
    return low_pulse_tables(CASE_LIBRARY, [RESET_FLOP])


def test_reset_pulse_just_inside_and_past_its_limit(case_tables):
    (limit,) = [row["required"] for row in reset_pulse_checks([reset_pin(0.3, 0.1)], case_tables, 1.0)]
    (inside,) = reset_pulse_checks([reset_pin(0.3, 0.1)], case_tables, limit + 1e-6)
    (past,) = reset_pulse_checks([reset_pin(0.3, 0.1)], case_tables, limit - 1e-6)
    assert inside["slack"] == pytest.approx(1e-6, abs=1e-9)
    assert past["slack"] == pytest.approx(-1e-6, abs=1e-9)


def test_reset_pulse_limit_by_hand(case_tables):
    # the fall_constraint between its first two points, at the fall transition of 0.1 ns
    fraction = (0.1 - 0.0100000000) / (0.2510332031 - 0.0100000000)
    by_hand = 0.2968496654 + fraction * (0.4451883427 - 0.2968496654)
    (row,) = reset_pulse_checks([reset_pin(0.3, 0.1)], case_tables, 0.5)
    assert row["pin"] == "_32_/RESET_B"
    assert row["required"] == pytest.approx(by_hand, rel=1e-9)
    assert row["slack"] == pytest.approx(0.5 - by_hand, rel=1e-9)


def test_flop_pin_without_slew_fails(case_tables):
    clock = dict(reset_pin(0.1, 0.1), pin="CLK")
    with pytest.raises(CounterError, match=rf"pin RESET_B of _32_ \({RESET_FLOP}\) has no slew from OpenSTA"):
        reset_pulse_checks([clock], case_tables, 0.5)


def test_fall_transition_past_the_table_fails(case_tables):
    with pytest.raises(CounterError, match=r"low pulse width of _32_/RESET_B .* lies outside the grid"):
        reset_pulse_checks([reset_pin(0.1, 2.0)], case_tables, 0.5)


# Yosys and OpenSTA

@pytest.mark.opensta
def test_counter_timed_on_committed_extracted_library(tmp_path):
    folder = tmp_path / "extracted"
    assert main(["map", "--liberty", str(COMMITTED), "--output", str(folder)]) == 0
    netlist = folder / "mapped.v"
    assert main(["slews", "--liberty", str(COMMITTED), "--netlist", str(netlist), "--output", str(folder / "slews.csv")]) == 0
    lines = (folder / "slews.csv").read_text().splitlines()
    assert lines[0] == "instance,pin,rise_transition,fall_transition,load"
    assert len([line for line in lines if re.match(r"^\w+,RESET_B,", line)]) == 4
    output = folder / "timing.json"
    assert main(["time", "--liberty", str(COMMITTED), "--netlist", str(netlist), "--output", str(output)]) == 0
    checks = json.loads(output.read_text())["checks"]
    assert checks["recovery"]["count"] == 4
    assert checks["removal"]["count"] == 4
    assert checks["clock_pulse_width"]["count"] == 8
    assert checks["reset_pulse_width"]["count"] == 4
    assert checks["reset_pulse_width"]["by"] == "ebpulse"
