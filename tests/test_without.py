import json
from pathlib import Path
from types import SimpleNamespace

import pytest

from ebpulse.characterise import cell
from ebpulse.characterise.__main__ import main
from ebpulse.characterise.plan import CharacteriseError, family, plan

CONVENTIONS = Path(__file__).parent / "cases" / "liberty" / "conventions_tt_025C_1v80.json"
CELL = "sky130_fd_sc_hd__dfrtp_1"
VERSION = "ngspice-45 : Circuit level simulation program"


def conventions():
    return json.loads(CONVENTIONS.read_text())


def spec_of(kind, pin, timing_type):
    (spec,) = [spec for spec in plan(conventions(), CELL) if (spec["kind"], spec["pin"], spec["timing_type"], spec["table"])
               == (kind, pin, timing_type, "rise_constraint")]
    return spec


class EmptyRun:
    """A run that builds no deck and whose sessions measure nothing, so that each planned table comes back failed."""

    vdd = 1.8
    asked = []

    def __init__(self, conventions, cell_name, *rest):
        self.structure = dict(conventions["cells"][cell_name], name=cell_name)
        inputs = [pin["name"] for pin in self.structure["pins"] if pin["attributes"]["direction"] == "input"]
        self.cell = SimpleNamespace(inputs=inputs)
        self.sessions = []

    def session(self, name, job, work):
        EmptyRun.asked.append(name)
        self.sessions.append({"name": name, "simulations": 0, "wall_seconds": 0.0, "load_seconds": 0.0,
                              "peak_memory_kilobytes": 0, "from_cache": False})
        return {"capacitance": {}, "tables": [{"known": [], "bend": None} for _ in job["tables"]]}


@pytest.fixture
def empty_run(monkeypatch):
    EmptyRun.asked = []
    monkeypatch.setattr(cell, "Run", EmptyRun)
    monkeypatch.setattr(cell, "ngspice_version", lambda: VERSION)


def measured_without(without):
    return cell.characterise(conventions(), CELL, "plain", "", "runs", "cache", "0" * 64, refine=False,
                             without=without)


# families of the plan

@pytest.mark.parametrize("kind, pin, timing_type, expected", [
    ("data", "D", "setup_rising", "setup"),
    ("data", "D", "hold_rising", "hold"),
    ("control", "RESET_B", "recovery_rising", None),
    ("pulse", "CLK", "min_pulse_width", None),
])
def test_family_of_a_spec(kind, pin, timing_type, expected):
    assert family(spec_of(kind, pin, timing_type)) == expected


# planned tables

def test_full_plan_measures_setup_and_hold(empty_run):
    results = measured_without(())
    assert {family(arc) for arc in results["arcs"]} == {"setup", "hold", None}
    assert results["without"] == []


@pytest.mark.parametrize("without, left", [(("setup",), {"hold", None}), (("hold",), {"setup", None}),
                                           (("hold", "setup"), {None})])
def test_left_out_families_are_not_planned(empty_run, without, left):
    results = measured_without(without)
    assert {family(arc) for arc in results["arcs"]} == left
    assert len(results["arcs"]) == len([spec for spec in plan(conventions(), CELL) if family(spec) not in without])
    assert results["without"] == sorted(without)
    assert EmptyRun.asked == ["grid"]


def test_unknown_family_fails_before_any_session(empty_run):
    with pytest.raises(CharacteriseError, match="cannot measure without recovery: only setup and hold may be left out"):
        measured_without(("setup", "recovery"))
    assert EmptyRun.asked == []


# command line

def test_command_line_passes_each_family(empty_run, tmp_path):
    netlist, digest, output = tmp_path / "dfrtp_1.spice", tmp_path / "digest", tmp_path / "results.json"
    netlist.write_text("")
    digest.write_text("0" * 64 + "  models\n")
    assert main(["--conventions", str(CONVENTIONS), "--cell", "dfrtp_1", "--netlist-kind", "plain", "--netlist", str(netlist),
                 "--digest", str(digest), "--output", str(output), "--grid-only", "--without", "setup", "--without", "hold"]) == 0
    results = json.loads(output.read_text())
    assert results["without"] == ["hold", "setup"]
    assert {family(arc) for arc in results["arcs"]} == {None}


def test_command_line_refuses_an_unknown_family(tmp_path, capsys):
    with pytest.raises(SystemExit) as exit_info:
        main(["--conventions", str(CONVENTIONS), "--cell", "dfrtp_1", "--netlist-kind", "plain", "--netlist", "dfrtp_1.spice",
              "--digest", "digest", "--output", str(tmp_path / "results.json"), "--without", "recovery"])
    assert exit_info.value.code == 2
    assert "invalid choice: 'recovery'" in capsys.readouterr().err
    assert not (tmp_path / "results.json").exists()
