import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from ebpulse import arcs, kit, search
from ebpulse.characterise import LOAD_FARADS, Characterisation, plan
from ebpulse.decks import Waveforms, cell_from_structure, render_session
from ebpulse.netlist import ports, subckt_text
from ebpulse.runner import Session

pytestmark = pytest.mark.ngspice

ROOT = Path(__file__).resolve().parent.parent
CORNER = "tt_025C_1v80"
CELL = "sky130_fd_sc_hd__dfrtp_1"
PS = 1e-12
NS = 1e-9
SLEW = 0.01 * NS
FAR_AHEAD = 2 * NS
# a finer step than the search's, so that the direct transients do not share its time grid
STEP = "1p"
SUPPLY_NODES = {"VGND": "0", "VNB": "0", "VPWR": "vpwr", "VPB": "vpwr"}


@pytest.fixture(scope="module")
def conventions(tmp_path_factory):
    output = tmp_path_factory.mktemp("conventions") / f"{CORNER}.json"
    run = subprocess.run(
        [sys.executable, "-m", "ebpulse.conventions", CORNER, CELL, "--output", str(output)],
        cwd=ROOT,
        capture_output=True,
        text=True,
    )
    assert run.returncode == 0, run.stderr
    return json.loads(output.read_text())


@pytest.fixture(scope="module")
def recovery_table(conventions):
    tables = [entry for entry in plan(conventions, CELL) if entry["timing_type"] == "recovery_rising"]
    assert [entry["pin"] for entry in tables] == ["RESET_B"]
    entry = tables[0]
    assert entry["index_1"][0] == pytest.approx(SLEW)
    assert entry["index_2"][0] == pytest.approx(SLEW)
    return entry


@pytest.fixture(scope="module")
def measured(conventions, recovery_table, tmp_path_factory):
    """ebpulse's recovery point of RESET_B against CLK at the smallest slews."""
    structure = dict(conventions["cells"][CELL], name=CELL)
    library = conventions["library"]
    vdd = conventions["voltage"]
    subckt = subckt_text(kit.spice_path(), CELL)
    cell = cell_from_structure(CELL, subckt, ports(subckt), structure)
    waveforms = Waveforms(vdd, library["thresholds"], library["slew_derate_from_library"])
    deck = render_session(
        cell,
        str(kit.models_path()),
        conventions["process"],
        conventions["temperature"],
        vdd,
        LOAD_FARADS,
        {pin: False for pin in cell.inputs},
    )
    session = Session(tmp_path_factory.mktemp("session") / "run", deck, kit.spinit_path())
    try:
        characterisation = Characterisation(session, structure, waveforms, vdd)
        (arc,) = arcs.control_arcs(structure, "recovery_rising", "RESET_B", recovery_table["degrade_pct"])
        prediction = recovery_table["shipped"][0][0]
        result = characterisation.state(arc, SLEW, SLEW, prediction, None, 20 * PS)
        session.close()
    except BaseException:
        session.abort()
        raise
    assert result["status"] == search.FOUND
    assert result["criterion"] == "pushout"
    return result


# the test's own deck: CLK rises once, RESET_B is released the swept time before it, D is high


def rising(middle, ramp, vdd, stop):
    start = middle - ramp / 2
    return f"0 0 {start:.9e} 0 {start + ramp:.9e} {vdd} {stop + NS:.9e} {vdd}"


def direct_transients(folder, conventions, sweeps):
    """Final Q and CLK-to-Q delay of one transient per swept time, all in one ngspice batch run."""
    thresholds = conventions["library"]["thresholds"]
    assert thresholds["slew_lower_threshold_pct_rise"] == 20.0
    assert thresholds["slew_upper_threshold_pct_rise"] == 80.0
    assert thresholds["input_threshold_pct_rise"] == 50.0
    assert conventions["library"]["slew_derate_from_library"] == 1.0
    vdd = conventions["voltage"]
    ramp = SLEW / 0.6
    trials = []
    for swept in sweeps:
        clock = 0.3 * NS + ramp / 2 + max(0.0, swept)
        sample = clock + max(0.0, -swept) + ramp / 2 + 1.0 * NS
        trials.append((swept, clock, sample, sample + 0.05 * NS))
    subckt = subckt_text(kit.spice_path(), CELL)
    nodes = " ".join(SUPPLY_NODES.get(port, port.lower()) for port in ports(subckt))
    _, clock, _, stop = trials[0]
    lines = [
        f"recovery of {CELL} by direct transients",
        f'.lib "{kit.models_path()}" {conventions["process"]}',
        f".temp {conventions['temperature']}",
        subckt,
        f"vpower vpwr 0 {vdd}",
        f"vclk clk 0 pwl({rising(clock, ramp, vdd, stop)})",
        f"vd d 0 {vdd}",
        f"vreset_b reset_b 0 pwl({rising(clock - sweeps[0], ramp, vdd, stop)})",
        f"xdut {nodes} {CELL}",
        f"cload q 0 {LOAD_FARADS}",
        ".control",
        "save q",
    ]
    for index, (swept, clock, sample, stop) in enumerate(trials):
        lines += [
            f"alter @vclk[pwl] = [ {rising(clock, ramp, vdd, stop)} ]",
            f"alter @vreset_b[pwl] = [ {rising(clock - swept, ramp, vdd, stop)} ]",
            f"tran {STEP} {stop:.9e}",
            f"meas tran final{index} find v(q) at={sample:.9e}",
            f"meas tran cross{index} when v(q)={vdd / 2} rise=1",
            "destroy all",
        ]
    lines += [".endc", ".end"]
    folder.mkdir()
    (folder / "direct.sp").write_text("\n".join(lines) + "\n")
    shutil.copyfile(kit.spinit_path(), folder / ".spiceinit")
    run = subprocess.run(["ngspice", "-b", "direct.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "direct.out").write_text(run.stdout + run.stderr)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    printed = dict(re.findall(r"^((?:final|cross)\d+)\s+=\s+(\S+)", run.stdout, re.MULTILINE))
    results = []
    for index, (_, clock, _, _) in enumerate(trials):
        assert f"final{index}" in printed, f"no final{index} in {folder / 'direct.out'}"
        cross = printed.get(f"cross{index}")
        results.append((float(printed[f"final{index}"]), None if cross is None else float(cross) - clock))
    return results


def passes(final, delay, reference, conventions, degrade_pct):
    vdd = conventions["voltage"]
    at_rail = abs(final - vdd) < 0.1 * vdd
    return at_rail and delay is not None and delay <= (1 + degrade_pct / 100) * reference


@pytest.fixture(scope="module")
def direct(measured, conventions, tmp_path_factory):
    value = measured["value"]
    sweeps = {"failing": value - PS, "value": value, "passing": value + PS, "far": value + FAR_AHEAD}
    results = direct_transients(tmp_path_factory.mktemp("direct") / "run", conventions, list(sweeps.values()))
    return dict(zip(sweeps, results))


def test_recovery_value_against_direct_transients(direct, conventions, recovery_table):
    final, reference = direct["far"]
    assert abs(final - conventions["voltage"]) < 0.1 * conventions["voltage"]
    assert reference is not None
    degrade = recovery_table["degrade_pct"]
    assert not passes(*direct["failing"], reference, conventions, degrade)
    assert passes(*direct["passing"], reference, conventions, degrade)


def test_pushout_against_ratio_of_direct_delays(measured, direct):
    delay, reference = direct["value"][1], direct["far"][1]
    assert delay is not None and reference is not None
    assert measured["pushout"]["pushout_pct"] == pytest.approx(100 * (delay / reference - 1), abs=0.5)
    assert measured["reference_delay"] == pytest.approx(reference, abs=1 * PS)
