import re
import shutil
import subprocess
from collections import Counter
from pathlib import Path

import pytest

from ebpulse import kit
from ebpulse.netlists import subcircuit
from ebpulse.netlists.extraction import (
    ExtractError,
    capacitors,
    check_devices,
    devices,
    extract,
    layout_well_labels,
    log_problems,
    main,
    run_magic,
    schematic_order,
    spice_number,
)

CASES = Path(__file__).parent / "cases" / "extract"
INVERTER = "sky130_fd_sc_hd__inv_1"
INVERTER_PORTS = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
FLOP = "sky130_fd_sc_hd__dfrtp_1"
FLOP_PORTS = ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"]
ATTOFARAD = 1e-18


def inverter(old=None, new=None):
    text = (CASES / "inv_1.spice").read_text()
    if old is None:
        return text
    assert old in text
    return text.replace(old, new)


def terminal_nodes(text):
    return {word for line in text.splitlines()[1:-1] for word in line.split()[1:3]}


# missing inputs

def test_cell_without_layout_fails_and_removes_output(tmp_path, capsys):
    output = tmp_path / "extracted" / "nocell_1.spice"
    output.parent.mkdir()
    output.write_text("left from an earlier run\n")
    assert main(["nocell_1", "--output", str(output), "--run", str(tmp_path / "run")]) == 1
    message = capsys.readouterr().err
    assert "sky130_fd_sc_hd__nocell_1" in message and "nocell_1.mag" in message
    assert len(message.strip().splitlines()) == 1
    assert not output.exists()


def test_wrong_kit_fails(tmp_path, capsys):
    output = tmp_path / "dfrtp_1.spice"
    assert main(["dfrtp_1", "--output", str(output), "--run", str(tmp_path / "run"), "--kit", "nokit"]) == 1
    assert re.search(rf"{FLOP}: missing kit: .*nokit", capsys.readouterr().err)
    assert not output.exists()


# failed magic runs

def test_layout_of_another_cell_stops_magic(tmp_path):
    layout = tmp_path / "sky130_fd_sc_hd__dfstp_2.mag"
    shutil.copyfile(kit.layout_path(FLOP), layout)
    with pytest.raises(ExtractError, match=rf"{FLOP}: Magic exited with 1: .*does not hold cell {FLOP}"):
        run_magic(FLOP, layout, tmp_path / "run")


def test_garbled_layout_fails(tmp_path):
    layout = tmp_path / f"{FLOP}.mag"
    layout.write_text("garbled\n")
    with pytest.raises(ExtractError, match=rf"{FLOP}: Magic reported .*garbled"):
        run_magic(FLOP, layout, tmp_path / "run")
    assert (tmp_path / "run" / "magic.log").is_file()


def test_log_problems():
    assert log_problems("Extracting x into x.ext:\nexttospice finished.\n", "") == ([], None)
    assert log_problems('Error parsing "extract.tcl": invalid command name "x"\n', "")[1].startswith("Error parsing")
    assert log_problems("", "Total of 2 warnings.\n") == ([], "Total of 2 warnings.")
    shorted = 'Warning:  Ports "VGND" and "VNB" are electrically shorted.\n'
    assert log_problems("", shorted * 2) == ([("VGND", "VNB"), ("VGND", "VNB")], None)


# port order and names

def test_ports_take_schematic_order():
    text = inverter(".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y", ".subckt sky130_fd_sc_hd__inv_1 Y VPWR VPB\n+ VNB VGND A")
    ordered = schematic_order(text, INVERTER_PORTS, INVERTER)
    assert subcircuit.ports(ordered) == INVERTER_PORTS
    assert ordered.splitlines()[1:] == inverter().splitlines()[1:]


def test_missing_port_fails():
    text = inverter(" VPB VPWR Y\n", " VPB Y\n")
    with pytest.raises(ExtractError, match=f"{INVERTER}: extracted netlist lacks port VPWR"):
        schematic_order(text, INVERTER_PORTS, INVERTER)


def test_extra_port_fails():
    with pytest.raises(ExtractError, match=f"{INVERTER}: extracted netlist has port VPB that the schematic lacks"):
        schematic_order(inverter(), ["A", "VGND", "VNB", "VPWR", "Y"], INVERTER)


def test_text_without_subckt_fails():
    with pytest.raises(ExtractError, match=f"{INVERTER}: extracted text has no .subckt line"):
        schematic_order("X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n", INVERTER_PORTS, INVERTER)


def test_substrate_name_maps_onto_pwell_label():
    text = inverter().replace("VNB", "VSUBS")
    ordered = schematic_order(text, INVERTER_PORTS, INVERTER, {"pwell": "VNB", "nwell": "VPB"})
    assert ordered == inverter()


def test_substrate_without_pwell_label_fails():
    with pytest.raises(ExtractError, match=f"{INVERTER}: .*VSUBS"):
        schematic_order(inverter().replace("VNB", "VSUBS"), INVERTER_PORTS, INVERTER, {"nwell": "VPB"})
    internal = inverter(" VNB VPB", " VPB").replace("VNB", "VSUBS")
    with pytest.raises(ExtractError, match=f"{INVERTER}: substrate node VSUBS is tied to no port"):
        schematic_order(internal, INVERTER_PORTS, INVERTER)


def test_well_node_maps_onto_nwell_label():
    text = inverter(" VPB VPWR", " VPWR").replace("VPB", "w_n38_261#")
    ordered = schematic_order(text, INVERTER_PORTS, INVERTER, {"pwell": "VNB", "nwell": "VPB"})
    assert ordered == inverter()
    with pytest.raises(ExtractError, match="lacks port VPB"):
        schematic_order(text, INVERTER_PORTS, INVERTER, {"pwell": "VNB"})


def test_two_well_nodes_are_not_guessed():
    text = inverter(" VPB VPWR", " VPWR").replace("C14 VPB", "C14 w_n38_400#").replace("VPB", "w_n38_261#")
    with pytest.raises(ExtractError, match="lacks port VPB"):
        schematic_order(text, INVERTER_PORTS, INVERTER, {"nwell": "VPB"})


def test_merged_port_with_same_port_number_joins_subckt_line():
    text = inverter(" VGND VNB", " VNB").replace("VGND", "VNB")
    ordered = schematic_order(text, INVERTER_PORTS, INVERTER, port_numbers={"VGND": 2, "VNB": 2, "Y": 6})
    assert subcircuit.ports(ordered) == INVERTER_PORTS
    assert "VGND" not in terminal_nodes(ordered)


def test_merged_port_with_its_own_port_number_fails():
    text = inverter(" VGND VNB", " VNB").replace("VGND", "VNB")
    with pytest.raises(ExtractError, match="lacks port VGND"):
        schematic_order(text, INVERTER_PORTS, INVERTER, port_numbers={"VGND": 2, "VNB": 3})


def test_well_labels_of_layout():
    text = (
        "flabel pwell s 29 -17 63 17 0 FreeSans 200 0 0 0 VNB\n"
        "flabel nwell s 29 527 63 561 0 FreeSans 200 0 0 0 VPB\n"
        "rlabel metal1 s 0 -48 1840 48 1 VGND\n"
    )
    assert layout_well_labels(text) == {"pwell": "VNB", "nwell": "VPB"}
    assert layout_well_labels(text + "rlabel nwell s 0 0 1 1 1 VPWR\n") == {"pwell": "VNB"}


# devices and values

def test_devices_of_case_match_kit_schematic():
    schematic = subcircuit.subckt_text(kit.spice_path(), INVERTER)
    check_devices(inverter(), schematic, INVERTER)
    assert devices(inverter(), INVERTER) == devices(schematic, INVERTER)


@pytest.mark.parametrize("old, new", [("w=0.65 ", "w=0.64 "), ("l=0.15\nX1", "l=0.15u\nX1"), ("sky130_fd_pr__pfet_01v8_hvt", "sky130_fd_pr__pfet_01v8")])
def test_device_size_or_model_mismatch_fails(old, new):
    schematic = subcircuit.subckt_text(kit.spice_path(), INVERTER)
    with pytest.raises(ExtractError, match=f"{INVERTER}: extracted devices differ from the schematic"):
        check_devices(inverter(old, new), schematic, INVERTER)


def test_device_sizes_on_continuation_line_are_read():
    schematic = subcircuit.subckt_text(kit.spice_path(), INVERTER)
    text = inverter(" ps=1.82 w=0.65 l=0.15\n", "\n+ ps=1.82 w=0.65\n+ l=0.15\n")
    check_devices(text, schematic, INVERTER)
    with pytest.raises(ExtractError, match="differ from the schematic"):
        check_devices(text.replace("+ l=0.15", "+ l=0.18"), schematic, INVERTER)


def test_missing_device_fails():
    schematic = subcircuit.subckt_text(kit.spice_path(), INVERTER)
    text = "\n".join(line for line in inverter().splitlines() if not line.startswith("X1")) + "\n"
    with pytest.raises(ExtractError, match="appears 0 times in the layout and 1 in the schematic"):
        check_devices(text, schematic, INVERTER)


@pytest.mark.parametrize("text, value", [("420000u", 0.42), ("1e+06u", 1.0), ("0.65", 0.65), ("0.0476f", 4.76e-17), ("5m", 5e-3), ("0", 0.0)])
def test_spice_number(text, value):
    assert spice_number(text, "case") == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["0.42um", "w", "", "1..2"])
def test_garbled_spice_number_fails(text):
    with pytest.raises(ExtractError, match="case"):
        spice_number(text, "case")


def test_capacitors_of_case():
    found = capacitors(inverter())
    assert len(found) == 15
    assert found[10] == ("VGND", "VNB", pytest.approx(0.24421e-15))
    with pytest.raises(ExtractError, match="C5 Y A"):
        capacitors(inverter("C5 Y A 0.0476f", "C5 Y A"))


# extraction of dfrtp_1

@pytest.fixture(scope="module")
def flop(tmp_path_factory):
    folder = tmp_path_factory.mktemp("extract")
    output = folder / f"{FLOP}.spice"
    text = extract("dfrtp_1", output, folder / "run")
    assert output.read_text() == text
    return text, (folder / "run" / f"{FLOP}.ext").read_text()


def test_flop_ports_in_schematic_order(flop):
    text, _ = flop
    assert subcircuit.ports(text) == FLOP_PORTS
    assert text.startswith(f".subckt {FLOP} ") and text.rstrip().endswith(".ends")
    assert not re.search(r"^\s*\.(end|option|lib|include)\b(?!s)", text, re.IGNORECASE | re.MULTILINE)


def test_flop_transistors_per_model_equal_kit(flop):
    text, _ = flop
    schematic = subcircuit.subckt_text(kit.spice_path(), FLOP)

    def per_model(netlist_text):
        return Counter(line.split()[5] for line in netlist_text.splitlines() if line.startswith("X"))

    assert per_model(text) == per_model(schematic)
    assert sum(per_model(text).values()) == 28


def ext_ground_capacitance(ext_text, net):
    # A node line reads node NAME R C X Y TYPE ..., with C the net's capacitance
    # to substrate in attofarads once multiplied by cscale from the scale line.
    scale = [line.split() for line in ext_text.splitlines() if line.startswith("scale ")]
    nodes = [line.split() for line in ext_text.splitlines() if line.startswith(f'node "{net}" ')]
    assert len(scale) == 1 and len(nodes) == 1
    return float(nodes[0][3]) * float(scale[0][2]) * ATTOFARAD


def test_ground_capacitance_of_q_driver_equals_ext_node_line_without_coupling(flop):
    text, ext_text = flop
    gates = {line.split()[2] for line in text.splitlines() if line.startswith("X") and "Q" in line.split()[1:4:2]}
    assert len(gates) == 1
    driver = gates.pop()
    to_substrate = [value for a, b, value in capacitors(text) if {a, b} == {driver, "VNB"}]
    assert len(to_substrate) == 1
    # ext2spice writes femtofarads with five decimals
    assert to_substrate[0] == pytest.approx(ext_ground_capacitance(ext_text, driver), abs=0.01 * ATTOFARAD)
    assert to_substrate[0] > 100 * ATTOFARAD


DECK = """\
extracted dfrtp_1 captures D on one CLK edge
.lib "{models}" tt
{subckt}
vvpwr vpwr 0 1.8
vvgnd vgnd 0 0
vreset_b reset_b 0 pwl(0 0 0.5n 0 0.6n 1.8)
vd d 0 1.8
vclk clk 0 pwl(0 0 1.5n 0 1.6n 1.8)
xcell clk d reset_b vgnd vgnd vpwr vpwr q {cell}
cload q 0 5f
.tran 1p 3n
.measure tran qbefore find v(q) at=1.5n
.measure tran qafter find v(q) at=3n
.measure tran clock_to_q trig v(clk) val=0.9 rise=1 targ v(q) val=0.9 rise=1
.end
"""


@pytest.mark.ngspice
def test_flop_netlist_captures_in_ngspice(flop, tmp_path):
    text, _ = flop
    deck = tmp_path / "deck.sp"
    deck.write_text(DECK.format(models=kit.models_path(), subckt=text.rstrip(), cell=FLOP))
    shutil.copyfile(kit.spinit_path(), tmp_path / ".spiceinit")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stderr
    measured = dict(re.findall(r"^(\w+)\s+=\s+(\S+)", done.stdout, re.MULTILINE))
    assert float(measured["qbefore"]) < 0.18
    assert float(measured["qafter"]) > 1.62
    assert 50e-12 < float(measured["clock_to_q"]) < 1e-9
