import json
import re
from pathlib import Path

import pytest

from ebpulse.netlists import estimate
from ebpulse.netlists import extraction
from ebpulse import kit
from ebpulse.netlists import subcircuit
from ebpulse.netlists.estimate import (
    COEFFICIENTS,
    SAMPLE_CELLS,
    TRAINING_CELLS,
    EstimateError,
    Net,
    cell_errors,
    compare,
    estimated_netlist,
    evaluate,
    extracted_nets,
    features,
    fit,
    load,
    main,
    read_subckt,
    targets,
)

CASES = Path(__file__).parent / "cases" / "estimate"
CELL = "sky130_fd_sc_hd__nandinv_1"
FLOP = "sky130_fd_sc_hd__dfrtp_1"
FEMTOFARAD = 1e-15
# chosen so that the stack node comes out negative and every other net positive
HAND_COEFFICIENTS = [-0.5e-15, 0.8e-15, 0.1e-15, 0.2e-15, 0.05e-15, 0.3e-15]
# all positive, so every synthetic capacitor is positive
TRUE_COEFFICIENTS = [0.1e-15, 0.4e-15, 0.2e-15, 0.15e-15, 0.3e-15, 0.25e-15]


def case(name):
    return (CASES / name).read_text()


def estimate_file(path, values=HAND_COEFFICIENTS, units=None):
    units = units or [unit for _, unit in COEFFICIENTS]
    record = {
        "coefficients": [
            {"name": name, "unit": unit, "value": value} for (name, _), unit, value in zip(COEFFICIENTS, units, values)
        ],
    }
    path.write_text(json.dumps(record))
    return path


def rounded(nets):
    return {
        name: (net.gate_terminals, round(net.gate_width, 9), net.diffusion_terminals, round(net.diffusion_width, 9), net.port)
        for name, net in nets.items()
    }


def synthetic(cell, variant, coefficients=TRUE_COEFFICIENTS, offset=None):
    """The hand-written cell with widths that vary by variant and one capacitor per net to VGND from the coefficients."""
    count = iter(range(100))
    text = re.sub(r"w=\S+", lambda _: f"w={0.42 + 0.01 * ((variant * 7 + next(count) * 3) % 11):g}", case("nand_inv.spice"))
    text = text.replace(CELL, kit.full_name(cell))
    lines = text.splitlines()
    for number, (name, net) in enumerate(features(text, cell).items()):
        value = evaluate(coefficients, net) + (offset or {}).get(name, 0.0)
        lines.insert(-1, f"C{number} {name} VGND {value / FEMTOFARAD:.6f}f")
    return "\n".join(lines) + "\n"


# features

def test_features_of_hand_written_cell():
    found = features(case("nand_inv.spice"), CELL)
    assert list(found) == ["A", "B", "Z", "mid", "stack"]
    assert found["A"] == Net(gate_terminals=2, gate_width=pytest.approx(1.65), port=True)
    assert found["Z"] == Net(diffusion_terminals=2, diffusion_width=pytest.approx(1.06), port=True)
    assert found["mid"] == Net(2, pytest.approx(1.06), 3, pytest.approx(2.65), False)
    assert found["stack"] == Net(diffusion_terminals=2, diffusion_width=pytest.approx(1.3))


def test_extracted_features_equal_schematic_features():
    assert features(case("nand_inv_extracted.spice"), CELL) == features(case("nand_inv.spice"), CELL)


def test_targets_count_coupling_on_both_nets_and_leave_out_supplies():
    assert targets(case("nand_inv_extracted.spice"), CELL) == {
        "A": pytest.approx(0.17e-15), "B": pytest.approx(0.3e-15), "Z": pytest.approx(0.19e-15),
        "mid": pytest.approx(0.29e-15), "stack": pytest.approx(0.01e-15),
    }


# multi-finger and multiplied devices

def test_no_cell_in_use_carries_a_multiplier_or_fingers():
    spice = kit.spice_path()
    parameters = set()
    for cell in SAMPLE_CELLS + TRAINING_CELLS:
        for words in extraction.element_lines(subcircuit.subckt_text(spice, kit.full_name(cell))):
            parameters.update(word.split("=", 1)[0].lower() for word in words if "=" in word)
    assert parameters == {"w", "l"}


@pytest.mark.parametrize("parameter", ["m=2", "mult=2", "nf=2"])
def test_multiplied_device_fails(parameter):
    text = case("nand_inv.spice").replace("w=420000u l=150000u", f"w=420000u l=150000u {parameter}")
    with pytest.raises(EstimateError, match=f"{CELL}: X4 carries {parameter}, which the estimate does not model"):
        features(text, CELL)


# garbled and empty netlists

def test_empty_netlist_fails():
    with pytest.raises(EstimateError, match="empty.spice: no .subckt line"):
        read_subckt(CASES / "empty.spice")
    with pytest.raises(EstimateError, match=f"{CELL}: the subcircuit has no transistor"):
        features(f".subckt {CELL} A VGND\n.ends\n", CELL)


def test_truncated_netlist_fails():
    with pytest.raises(EstimateError, match=f".subckt {CELL} has no .ends"):
        read_subckt(CASES / "truncated.spice")


@pytest.mark.parametrize("old, new, message", [
    ("C3 mid VPWR 0.2f", "C3 mid VPWR 0.2x", "'0.2x' is not a SPICE number"),
    ("C3 mid VPWR 0.2f", "C3 mid VPWR", "is not C NODE NODE VALUE"),
    ("C3 mid VPWR 0.2f", "C3 mid mid 0.2f", "a capacitor joins mid to itself"),
    ("C3 mid VPWR 0.2f", "R3 mid VPWR 10", "element R3 is neither a transistor nor a capacitor"),
    ("X1 stack B VGND VNB", "X1 stack B VNB", "is not X DRAIN GATE SOURCE BULK MODEL"),
    ("X1 stack B VGND VNB", "X1 stack B VGND stack", "X1 has its bulk on stack, not on a supply"),
    ("ps=0.86 w=0.65 l=0.15", "ps=0.86 l=0.15", "X0 has no w"),
])
def test_garbled_extracted_netlist_fails(old, new, message):
    text = case("nand_inv_extracted.spice")
    assert old in text
    with pytest.raises(EstimateError, match=re.escape(message)):
        extracted_nets(CELL, text.replace(old, new, 1))


def test_extraction_without_capacitors_fails():
    text = "\n".join(line for line in case("nand_inv_extracted.spice").splitlines() if not line.startswith("C"))
    with pytest.raises(EstimateError, match="no capacitor, so it was not extracted with capacitance"):
        targets(text, CELL)


# fit

def test_fit_recovers_coefficients_of_synthetic_cells():
    record = fit([(f"nandinv_{variant}", synthetic(f"nandinv_{variant}", variant)) for variant in range(3)])
    assert record["nets"] == 15
    assert [entry["unit"] for entry in record["coefficients"]][:3] == ["F", "F per terminal", "F per um"]
    for entry, value in zip(record["coefficients"], TRUE_COEFFICIENTS):
        assert entry["value"] == pytest.approx(value, rel=1e-4)
    assert abs(record["residual"]["worst"]) < 1e-20


@pytest.mark.parametrize("variant", [0, 2])
def test_fit_names_worst_residual_net(variant):
    training = [
        (f"nandinv_{index}", synthetic(f"nandinv_{index}", index, offset={"mid": 0.3e-15 if index == variant else 0.1e-15}))
        for index in range(3)
    ]
    assert fit(training)["residual"]["worst_net"] == f"sky130_fd_sc_hd__nandinv_{variant} mid"


def test_fewer_training_nets_than_coefficients_fails():
    with pytest.raises(EstimateError, match="5 training nets cannot fit 6 coefficients"):
        fit([(CELL, case("nand_inv_extracted.spice"))])


def test_training_nets_that_leave_coefficients_open_fail():
    text = case("nand_inv_extracted.spice")
    with pytest.raises(EstimateError, match="the 10 training nets determine only 4 of the 6 coefficients"):
        fit([("nandinv_1", text), ("nandinv_2", text.replace(CELL, "sky130_fd_sc_hd__nandinv_2"))])


@pytest.mark.parametrize("cell", ["dfrtp_1", "sky130_fd_sc_hd__sdfrtp_1"])
def test_sample_cell_may_not_enter_the_fit(cell):
    training = [(f"nandinv_{variant}", synthetic(f"nandinv_{variant}", variant)) for variant in range(3)]
    with pytest.raises(EstimateError, match=f"sample cell {kit.full_name(cell)} may not enter the fit"):
        fit(training + [(cell, synthetic(cell, 4))])


def test_training_list_matches_kit_liberty():
    text = kit.liberty_path("tt_025C_1v80").read_text()
    starts = [(match.start(), match.group(1)) for match in re.finditer(r'^\s*cell\s*\(\s*"?(\w+)"?\s*\)', text, re.MULTILINE)]
    sequential = []
    for number, (start, name) in enumerate(starts):
        body = text[start:starts[number + 1][0] if number + 1 < len(starts) else len(text)]
        if re.search(r"^\s*(ff|latch)\s*\(", body, re.MULTILINE) and "clock_gating_integrated_cell" not in body:
            sequential.append(kit.short_name(name))
    assert len(starts) > 400
    assert set(SAMPLE_CELLS) <= set(sequential)
    assert sorted(set(sequential) - set(SAMPLE_CELLS)) == sorted(TRAINING_CELLS)
    assert len(TRAINING_CELLS) == len(set(TRAINING_CELLS)) == 57


def test_cli_prints_training_cells_for_make(capsys):
    assert main(["training"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "# written by ebpulse.netlists.estimate training"
    assert lines[1].split() == ["TRAINING_CELLS", "="] + list(TRAINING_CELLS)
    assert len(lines) == 2


@pytest.fixture(scope="module")
def fitted(tmp_path_factory):
    folder = tmp_path_factory.mktemp("fit")
    paths = []
    for variant, cell in enumerate(TRAINING_CELLS):
        paths.append(folder / f"{kit.full_name(cell)}.spice")
        paths[-1].write_text(synthetic(cell, variant))
    output = folder / "estimate" / "hd.json"
    assert main(["fit", "--output", str(output)] + [str(path) for path in paths]) == 0
    return output, paths


def test_cli_fit_writes_record(fitted):
    output, _ = fitted
    record = json.loads(output.read_text())
    assert record["generator"] == "ebpulse.netlists.estimate fit"
    assert record["nets"] == 5 * 57
    assert record["training_cells"] == [kit.full_name(cell) for cell in TRAINING_CELLS]
    assert load(output) == pytest.approx(TRUE_COEFFICIENTS, rel=1e-4)


def test_cli_fit_without_every_training_cell_fails(fitted, tmp_path, capsys):
    _, paths = fitted
    output = tmp_path / "hd.json"
    output.write_text("left from an earlier run\n")
    assert main(["fit", "--output", str(output)] + [str(path) for path in paths[1:]]) == 1
    message = capsys.readouterr().err
    assert message == f"ebpulse.netlists.estimate: the training set lacks {TRAINING_CELLS[0]}\n"
    assert not output.exists()


def test_cli_fit_of_garbled_file_fails(fitted, tmp_path, capsys):
    _, paths = fitted
    garbled = tmp_path / paths[0].name
    garbled.write_text(paths[0].read_text().replace("C0 A VGND", "C0 A VGND 1f 2f", 1))
    assert main(["fit", "--output", str(tmp_path / "hd.json"), str(garbled)] + [str(path) for path in paths[1:]]) == 1
    assert "is not C NODE NODE VALUE" in capsys.readouterr().err


# coefficients

@pytest.mark.parametrize("change, message", [
    (lambda record: record["coefficients"][2].update(unit="fF per um"), "coefficients are not"),
    (lambda record: record["coefficients"].pop(), "coefficients are not"),
    (lambda record: record["coefficients"][0].update(value="0.1"), "coefficient constant is '0.1'"),
    (lambda record: record.pop("coefficients"), "not an estimate record"),
])
def test_wrong_estimate_record_fails(tmp_path, change, message):
    path = estimate_file(tmp_path / "hd.json")
    record = json.loads(path.read_text())
    change(record)
    path.write_text(json.dumps(record))
    with pytest.raises(EstimateError, match=message):
        load(path)


# estimated netlist

def test_net_estimate_against_hand_calculation(tmp_path):
    coefficients = load(estimate_file(tmp_path / "hd.json"))
    # mid: -0.5 + 2 x 0.8 + 1.06 x 0.1 + 3 x 0.2 + 2.65 x 0.05 = 1.9385 fF
    assert evaluate(coefficients, features(case("nand_inv.spice"), CELL)["mid"]) == pytest.approx(1.9385e-15)
    text = estimated_netlist(case("nand_inv.spice"), coefficients, CELL, "hd.json")
    assert "C3 mid VGND 1.93850f" in text.splitlines()


def test_diffusion_geometry_against_hand_calculation():
    text = estimated_netlist(case("nand_inv.spice"), HAND_COEFFICIENTS, CELL, "hd.json")
    lines = text.splitlines()
    # 0.42 x 0.29 = 0.1218 and 2 (0.42 + 0.29) = 1.42
    assert "X4 Z mid VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15" in lines
    assert "X3 VPWR B mid VPB sky130_fd_pr__pfet_01v8_hvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15" in lines


def test_negative_estimate_writes_comment_and_no_capacitor():
    text = estimated_netlist(case("nand_inv.spice"), HAND_COEFFICIENTS, CELL, "hd.json")
    lines = text.splitlines()
    # stack: -0.5 + 2 x 0.2 + 1.3 x 0.05 = -0.035 fF
    assert "* stack estimated at -0.03500f, not positive, so no capacitor" in lines
    capacitors = [line.split()[1] for line in lines if line.startswith("C")]
    assert capacitors == ["A", "B", "Z", "mid"]


def test_estimated_netlist_keeps_kit_subckt_and_devices():
    schematic = subcircuit.subckt_text(kit.spice_path(), FLOP)
    text = estimated_netlist(schematic, TRUE_COEFFICIENTS, FLOP, "hd.json")
    lines = text.splitlines()
    assert lines[0].startswith("* estimated plain netlist of sky130_fd_sc_hd__dfrtp_1, written by ebpulse.netlists.plain from")
    assert lines[1] == schematic.splitlines()[0] and lines[-1] == ".ends"
    assert subcircuit.ports(text) == subcircuit.ports(schematic)
    extraction.check_devices(text, schematic, FLOP)
    capacitors = [line.split() for line in lines if line.startswith("C")]
    assert len(capacitors) == 17 and all(words[2] == "VGND" for words in capacitors)


# report

def test_cell_errors_pick_worst_in_fF_and_percent_in_either_order():
    rows = [("wide", 3e-15, 2e-15), ("stack", 0.05e-15, 0.01e-15)]
    for ordered in (rows, rows[::-1]):
        found = cell_errors(ordered)
        assert found["worst"] == (pytest.approx(1.0), "wide")
        assert found["worst_percent"][:2] == (pytest.approx(400.0), "stack")
        assert found["median"] == pytest.approx(0.52)
        assert found["median_percent"] == pytest.approx(225.0)


def test_net_in_one_netlist_only_fails():
    extracted = case("nand_inv_extracted.spice")
    with pytest.raises(EstimateError, match=f"{CELL}: net stack of the schematic is not in the extraction"):
        compare(case("nand_inv.spice"), extracted.replace("stack", "a_1_1#"), HAND_COEFFICIENTS, CELL)
    with pytest.raises(EstimateError, match=f"{CELL}: net float of the extraction is not in the schematic"):
        compare(case("nand_inv.spice"), extracted.replace("C8 VGND VNB", "C8 float VNB"), HAND_COEFFICIENTS, CELL)


def test_report_names_negative_estimate_as_zero():
    rows = compare(case("nand_inv.spice"), case("nand_inv_extracted.spice"), HAND_COEFFICIENTS, CELL)
    assert dict((name, estimate) for name, estimate, _ in rows)["stack"] == 0.0
    assert cell_errors(rows)["unwritten"] == 1


@pytest.fixture(scope="module")
def extracted_flop(tmp_path_factory):
    folder = tmp_path_factory.mktemp("extract")
    output = folder / f"{FLOP}.spice"
    extraction.extract("dfrtp_1", output, folder / "run")
    return output


def test_flop_extraction_has_schematic_features(extracted_flop):
    schematic = subcircuit.subckt_text(kit.spice_path(), FLOP)
    extracted = rounded(features(extracted_flop.read_text(), FLOP))
    assert extracted == rounded(features(schematic, FLOP))
    assert len(extracted) == 17


def test_cli_report_of_flop(fitted, extracted_flop, tmp_path):
    output = tmp_path / "reports" / "estimate.md"
    arguments = ["report", "--estimate", str(fitted[0]), "--output", str(output), str(extracted_flop)]
    assert main(arguments + ["--command", "make estimate-report"]) == 0
    text = output.read_text()
    assert "on 285 nets of 57 Magic-extracted cells" in text
    assert re.search(rf"^\| {FLOP} \| 17 \| \d+ \| \d+\.\d{{3}} \| [-+]\d+\.\d{{3}} \| \S+ \|$", text, re.MULTILINE)
    assert "This report was written by `make estimate-report`." in text


def test_cli_report_of_training_cell_fails(fitted, tmp_path, capsys):
    estimate_path, paths = fitted
    arguments = ["report", "--estimate", str(estimate_path), "--output", str(tmp_path / "estimate.md"), str(paths[0])]
    assert main(arguments) == 1
    assert capsys.readouterr().err == f"ebpulse.netlists.estimate: {paths[0]}: {kit.full_name(TRAINING_CELLS[0])} is not a sample cell\n"
    assert not (tmp_path / "estimate.md").exists()


def test_cli_report_of_record_without_fit_figures_fails(tmp_path, capsys):
    record = estimate_file(tmp_path / "hd.json")
    arguments = ["report", "--estimate", str(record), "--output", str(tmp_path / "estimate.md"), str(CASES / "nand_inv_extracted.spice")]
    assert main(arguments) == 1
    assert capsys.readouterr().err == f"ebpulse.netlists.estimate: {record}: the record has no nets, so it was not written by ebpulse.netlists.estimate fit\n"
