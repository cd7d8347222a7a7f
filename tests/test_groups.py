import copy
import json
from pathlib import Path

import pytest

from ebpulse import kit
from ebpulse.characterise.__main__ import main
from ebpulse.characterise.cell import characterise
from ebpulse.characterise.merge import arc_identity, merge, session_summary
from ebpulse.characterise.plan import CharacteriseError, family, group_of, groups, plan
from ebpulse.netlists.subcircuit import subckt_text

CASES = Path(__file__).parent / "cases"
CELL = "sky130_fd_sc_hd__dfrtp_1"
VERSION = "ngspice-45 : Circuit level simulation program"
PS = 1e-12


def one_point():
    return json.loads((CASES / "runner" / "conventions_one_point.json").read_text())


def full():
    return json.loads((CASES / "liberty" / "conventions_tt_025C_1v80.json").read_text())


# groups of a cell


def test_groups_of_dfrtp_1_follow_the_plan():
    assert groups(full(), CELL) == [
        "capacitance",
        "D.setup_rising",
        "D.hold_rising",
        "RESET_B.recovery_rising",
        "RESET_B.removal_rising",
        "Q.rising_edge",
        "Q.clear",
        "CLK.min_pulse_width",
        "RESET_B.min_pulse_width",
    ]


def test_every_table_of_the_plan_has_one_group():
    specs = plan(full(), CELL)
    assert {group_of(spec) for spec in specs} == set(groups(full(), CELL)) - {"capacitance"}
    assert group_of(specs[0]) == f"{specs[0]['pin']}.{specs[0]['timing_type']}"


def test_unknown_group_fails():
    with pytest.raises(CharacteriseError, match="has no session group Q.falling_edge"):
        characterise(one_point(), CELL, "plain", "", "runs", "cache", "0" * 64, version=VERSION,
                     group="Q.falling_edge")


def test_unknown_table_to_scan_fails():
    with pytest.raises(CharacteriseError, match="has no table RESET_B/CLK/recovery_rising/fall_constraint to scan"):
        characterise(one_point(), CELL, "plain", "", "runs", "cache", "0" * 64, version=VERSION,
                     scanned=["RESET_B/CLK/recovery_rising/fall_constraint"])


def test_groups_command_prints_make_variables(tmp_path, capsys):
    conventions = tmp_path / "conventions.json"
    conventions.write_text(json.dumps(one_point()))
    assert main(["groups", "--conventions", str(conventions), "dfrtp_1"]) == 0
    assert capsys.readouterr().out == (
        f"GROUPS_{CELL} = capacitance RESET_B.recovery_rising RESET_B.removal_rising D.setup_rising D.hold_rising"
        " CLK.min_pulse_width RESET_B.min_pulse_width\n"
    )


# merge of the groups' results


def part(group, arcs, capacitance=None, simulations=10, without=()):
    return {
        "cell": CELL,
        "corner": "tt_025C_1v80",
        "netlist": "plain",
        "conditions": {"voltage": 1.8, "temperature": 25.0, "load_farads": 0.5e-15},
        "capacitance": capacitance or {},
        "arcs": arcs,
        "without": sorted(without),
        "group": group,
        "session": session_summary(VERSION, [
            {"name": "grid", "simulations": simulations, "wall_seconds": 2.0, "load_seconds": 8.4,
             "peak_memory_kilobytes": 80000, "from_cache": False},
        ]),
    }


def arc(spec, value):
    return {"kind": spec["kind"], "pin": spec["pin"], "related_pin": spec["related_pin"], "timing_type": spec["timing_type"],
            "table": spec["table"], "when": spec["when"], "value": value}


def parts_of(conventions, without=()):
    specs = [spec for spec in plan(conventions, CELL) if family(spec) not in without]
    made = [("capacitance.json", part("capacitance", [], capacitance={"CLK": {"rise_farads": 1e-15}}, without=without))]
    for group in groups(conventions, CELL)[1:]:
        chosen = [arc(spec, position) for position, spec in enumerate(specs) if group_of(spec) == group]
        made.append((f"{group}.json", part(group, chosen, without=without)))
    return specs, made


def test_merge_keeps_the_plan_order_from_groups_in_any_order():
    specs, made = parts_of(one_point())
    merged = merge(one_point(), CELL, list(reversed(made)))
    assert [item["value"] for item in merged["arcs"]] == list(range(len(specs)))
    assert [arc_identity(item) for item in merged["arcs"]] == [arc_identity(spec) for spec in specs]
    assert merged["capacitance"] == {"CLK": {"rise_farads": 1e-15}}
    assert "group" not in merged


def test_merge_counts_every_session_under_its_group():
    _, made = parts_of(one_point())
    merged = merge(one_point(), CELL, made)
    names = [record["name"] for record in merged["session"]["sessions"]]
    assert names == [f"{group}/grid" for group in groups(one_point(), CELL)]
    assert merged["session"]["simulations"] == 10 * len(made)
    assert merged["session"]["wall_seconds"] == 2.0 * len(made)
    assert merged["session"]["load_seconds"] == 8.4


def test_merge_of_a_build_without_setup_and_hold():
    specs, made = parts_of(one_point(), without=("hold", "setup"))
    merged = merge(one_point(), CELL, made)
    assert len(merged["arcs"]) == len(specs) == 6
    assert merged["without"] == ["hold", "setup"]


def broken(change):
    _, made = parts_of(one_point())
    made = copy.deepcopy(made)
    return change(made)


@pytest.mark.parametrize(
    "change, message",
    [
        (lambda made: made[1:], "no results of the groups capacitance"),
        (lambda made: made + [made[2]], "group RESET_B.removal_rising is given twice"),
        (lambda made: [(name, dict(item, group="Q.falling_edge") if name.startswith("CLK") else item)
                       for name, item in made], "'Q.falling_edge' is not a session group"),
        (lambda made: [(name, dict(item, cell="sky130_fd_sc_hd__dfstp_2") if name.startswith("CLK") else item)
                       for name, item in made], "cell 'sky130_fd_sc_hd__dfstp_2'"),
        (lambda made: [(name, dict(item, without=["hold"]) if name.startswith("CLK") else item)
                       for name, item in made], "without differs"),
        (lambda made: [(name, dict(item, scanned=["RESET_B/CLK/recovery_rising/rise_constraint"]) if name.startswith("CLK")
                        else item) for name, item in made], "scanned differs"),
        (lambda made: [(name, dict(item, arcs=[]) if name.startswith("CLK") else item)
                       for name, item in made], "no group measured pulse CLK CLK min_pulse_width rise_constraint"),
        (lambda made: [(name, dict(item, arcs=item["arcs"] + made[1][1]["arcs"]) if name.startswith("CLK") else item)
                       for name, item in made], "comes twice"),
    ],
    ids=["missing group", "group twice", "unknown group", "other cell", "other without", "other scanned tables",
         "table missing", "table twice"],
)
def test_merge_refuses_parts_that_do_not_make_the_cell(change, message):
    with pytest.raises(CharacteriseError, match=message):
        merge(one_point(), CELL, broken(change))


def test_merge_command_fails_on_garbled_part(tmp_path, capsys):
    conventions = tmp_path / "conventions.json"
    conventions.write_text(json.dumps(one_point()))
    garbled = tmp_path / "capacitance.json"
    garbled.write_text('{"cell": ')
    assert main(["merge", "--conventions", str(conventions), "--cell", CELL, "--output", str(tmp_path / "out.json"),
                 str(garbled)]) == 1
    assert "ebpulse.characterise merge" in capsys.readouterr().err
    assert not (tmp_path / "out.json").exists()


# one session against sessions by group


@pytest.fixture(scope="module")
def whole_and_merged(tmp_path_factory):
    folder = tmp_path_factory.mktemp("groups")
    subckt = subckt_text(kit.spice_path(), CELL)
    without = ("hold", "setup")
    arguments = dict(refine=False, without=without)
    whole = characterise(one_point(), CELL, "plain", subckt, folder / "runs", folder / "cache", "3" * 64,
                         **arguments)
    parts = [
        (group, characterise(one_point(), CELL, "plain", subckt, folder / "runs", folder / "cache", "3" * 64,
                             group=group, **arguments))
        for group in groups(one_point(), CELL)
    ]
    return whole, merge(one_point(), CELL, parts), parts


@pytest.mark.ngspice
def test_groups_run_in_run_folders_of_their_own(whole_and_merged):
    _, merged, parts = whole_and_merged
    names = [record["name"] for record in merged["session"]["sessions"]]
    assert names == [f"{group}/grid" for group, result in parts if result["session"]["sessions"]]
    assert {group for group, result in parts if not result["session"]["sessions"]} == {"D.setup_rising", "D.hold_rising"}


@pytest.mark.ngspice
def test_merged_results_equal_one_session_point_for_point(whole_and_merged):
    whole, merged, _ = whole_and_merged
    assert merged["capacitance"].keys() == whole["capacitance"].keys()
    for pin, measured in whole["capacitance"].items():
        assert merged["capacitance"][pin] == pytest.approx(measured, rel=1e-9)
    assert [arc_identity(item) for item in merged["arcs"]] == [arc_identity(item) for item in whole["arcs"]]
    for one, split in zip(whole["arcs"], merged["arcs"]):
        assert one["status"] == split["status"]
        assert [point["status"] for point in one["points"]] == [point["status"] for point in split["points"]]
        for first, second in zip(one["points"], split["points"]):
            assert abs(first["value"] - second["value"]) <= 0.5 * PS
    assert {item["status"] for item in whole["arcs"]} == {"measured", "unconstrained"}
