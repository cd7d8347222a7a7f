import json

import pytest

from ebpulse.netlists import estimate, plain
from ebpulse.netlists.subcircuit import NetlistError, ports, subckt_text

FLOP = "sky130_fd_sc_hd__dfrtp_1"

# two small cells, one port list continued over + lines

SPICE = """\
* small cells
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

.subckt sky130_fd_sc_hd__dfrtp_1 CLK D
+ RESET_B VGND VNB
+ VPB VPWR Q
X0 VGND D a_1_1# VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends

.subckt sky130_fd_sc_hd__dfrtp_12 CLK D RESET_B VGND VNB VPB VPWR Q
.ends
"""


def spice_file(tmp_path, text=SPICE):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    return path


def test_cell_with_continued_ports(tmp_path):
    text = subckt_text(spice_file(tmp_path), FLOP)
    assert text.startswith(".subckt sky130_fd_sc_hd__dfrtp_1 CLK D\n")
    assert text.endswith("w=420000u l=150000u\n.ends\n")
    assert ports(text) == ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"]


def test_cell_on_one_line(tmp_path):
    text = subckt_text(spice_file(tmp_path), "sky130_fd_sc_hd__inv_1")
    assert text.count("\n") == 4
    assert ports(text) == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]


def test_ports_leave_out_parameters():
    text = ".SUBCKT cell A B\n+ Y w=1 l=2\nX0 A B Y model\n.ENDS\n"
    assert ports(text) == ["A", "B", "Y"]


def test_missing_cell_fails(tmp_path):
    with pytest.raises(NetlistError, match="no .subckt sky130_fd_sc_hd__dfrtp_4"):
        subckt_text(spice_file(tmp_path), "sky130_fd_sc_hd__dfrtp_4")


def test_cell_defined_twice_fails(tmp_path):
    path = spice_file(tmp_path, SPICE + ".subckt sky130_fd_sc_hd__inv_1 A Y\n.ends\n")
    with pytest.raises(NetlistError, match="sky130_fd_sc_hd__inv_1 is defined twice"):
        subckt_text(path, "sky130_fd_sc_hd__inv_1")


def test_subckt_without_ends_fails(tmp_path):
    ends = "l=150000u\n.ends\n\n.subckt sky130_fd_sc_hd__dfrtp_12"
    truncated = SPICE.replace(ends, ends.replace(".ends\n", ""))
    assert truncated != SPICE
    with pytest.raises(NetlistError, match=f".subckt {FLOP} has no .ends"):
        subckt_text(spice_file(tmp_path, truncated), FLOP)


def test_subckt_at_end_of_file_without_ends_fails(tmp_path):
    path = spice_file(tmp_path, SPICE + ".subckt sky130_fd_sc_hd__or2_1 A B X\nX0 A B X model\n")
    with pytest.raises(NetlistError, match="has no .ends"):
        subckt_text(path, "sky130_fd_sc_hd__or2_1")


def test_missing_spice_file_fails(tmp_path):
    with pytest.raises(OSError):
        subckt_text(tmp_path / "absent.spice", FLOP)


# command line


def kit_tree(root, kit="sky130A"):
    folder = root / kit / "libs.ref" / "sky130_fd_sc_hd" / "spice"
    folder.mkdir(parents=True)
    (folder / "sky130_fd_sc_hd.spice").write_text(SPICE)


def test_cli_writes_the_cell(tmp_path, monkeypatch):
    kit_tree(tmp_path)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    output = tmp_path / "netlists" / f"{FLOP}.spice"
    assert plain.main(["dfrtp_1", "--output", str(output), "--bare"]) == 0
    assert output.read_text() == subckt_text(spice_file(tmp_path), FLOP)
    assert ports(output.read_text()) == ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"]


def test_cli_with_missing_kit_fails(tmp_path, monkeypatch, capsys):
    kit_tree(tmp_path)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    output = tmp_path / "netlists" / f"{FLOP}.spice"
    assert plain.main(["dfrtp_1", "--output", str(output), "--bare", "--kit", "nokit"]) == 1
    message = capsys.readouterr().err
    assert "missing kit" in message
    assert "nokit" in message
    assert not output.exists()
    assert not output.parent.exists()


def test_cli_with_missing_cell_fails(tmp_path, monkeypatch, capsys):
    kit_tree(tmp_path)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    output = tmp_path / "netlists" / "cell.spice"
    assert plain.main(["dfrtp_4", "--output", str(output), "--bare"]) == 1
    assert "no .subckt sky130_fd_sc_hd__dfrtp_4" in capsys.readouterr().err
    assert not output.exists()


def test_cli_without_pdk_root_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    output = tmp_path / "cell.spice"
    assert plain.main(["dfrtp_1", "--output", str(output), "--bare"]) == 1
    assert "PDK_ROOT is not set" in capsys.readouterr().err
    assert not output.exists()


def estimate_record(path, constant=0.1e-15):
    values = [constant, 0.4e-15, 0.2e-15, 0.15e-15, 0.3e-15, 0.25e-15]
    coefficients = [{"name": name, "unit": unit, "value": value} for (name, unit), value in zip(estimate.COEFFICIENTS, values)]
    path.write_text(json.dumps({"coefficients": coefficients}))
    return path


def test_cli_writes_the_estimated_cell(tmp_path, monkeypatch):
    kit_tree(tmp_path)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    output = tmp_path / "netlists" / f"{FLOP}.spice"
    record = estimate_record(tmp_path / "hd.json")
    assert plain.main(["dfrtp_1", "--output", str(output), "--estimate", str(record)]) == 0
    lines = output.read_text().splitlines()
    assert lines[1:4] == [".subckt sky130_fd_sc_hd__dfrtp_1 CLK D", "+ RESET_B VGND VNB", "+ VPB VPWR Q"]
    assert lines[4] == "X0 VGND D a_1_1# VNB sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15"
    # D: 0.1 + 0.4 + 0.42 x 0.2 + 0.25 = 0.834 fF, a_1_1#: 0.1 + 0.15 + 0.42 x 0.3 = 0.376 fF,
    # and a port without devices 0.1 + 0.25 = 0.35 fF
    assert [line for line in lines if line.startswith("C")] == [
        "C0 CLK VGND 0.35000f", "C1 D VGND 0.83400f", "C2 RESET_B VGND 0.35000f", "C3 Q VGND 0.35000f",
        "C4 a_1_1# VGND 0.37600f",
    ]
    assert lines[-1] == ".ends"


def test_cli_with_garbled_estimate_fails(tmp_path, monkeypatch, capsys):
    kit_tree(tmp_path)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    output = tmp_path / "netlists" / f"{FLOP}.spice"
    record = tmp_path / "hd.json"
    record.write_text("{")
    assert plain.main(["dfrtp_1", "--output", str(output), "--estimate", str(record)]) == 1
    message = capsys.readouterr().err
    assert message.startswith(f"ebpulse.netlists.plain: {record}: not an estimate record") and message.count("\n") == 1
    assert not output.exists()


@pytest.mark.parametrize("choice", [[], ["--bare", "--estimate", "hd.json"]])
def test_cli_needs_exactly_one_of_estimate_and_bare(tmp_path, choice, capsys):
    with pytest.raises(SystemExit) as stopped:
        plain.main(["dfrtp_1", "--output", str(tmp_path / "cell.spice")] + choice)
    assert stopped.value.code == 2
    assert "--estimate" in capsys.readouterr().err
