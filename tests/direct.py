import re
import shutil
import subprocess

from ebpulse import kit
from ebpulse.characterise.measure import LOAD_FARADS
from ebpulse.netlists.subcircuit import ports, subckt_text

SUPPLY_NODES = {"VGND": "0", "VNB": "0", "VPWR": "vpwr", "VPB": "vpwr"}
# a finer step than the search's, so that the direct transients do not share its time grid
STEP = "1p"


def batch(folder, title, conventions, cell, sources, trials, others=(), leave=None):
    """Final Q and the time of its first crossing of mid-rail, one transient per trial, in one ngspice batch run.

    sources maps each input node to its first PWL text or DC level; a trial is (alterations, stop, sample,
    sense, crossing_from), where alterations are (node, PWL text) pairs. others are further output nodes,
    each with the sense of its own crossing, whose final level and crossing follow Q's in each result.
    leave is a (level, sense) of Q; where given, each result ends with the time of Q's first crossing of
    that level in that sense between crossing_from and the sample, or None.
    """
    vdd = conventions["voltage"]
    subckt = subckt_text(kit.spice_path(), cell)
    nodes = " ".join(SUPPLY_NODES.get(port, port.lower()) for port in ports(subckt))
    lines = [
        title,
        f'.lib "{kit.models_path()}" {conventions["process"]}',
        f".temp {conventions['temperature']}",
        subckt,
        f"vpower vpwr 0 {vdd}",
    ]
    for node, source in sources.items():
        lines.append(f"v{node} {node} 0 {source}")
    # every output carries the load that ebpulse's session gives it
    loaded = [
        pin["name"].lower()
        for pin in conventions["cells"][cell]["pins"]
        if pin["attributes"].get("direction") == "output"
    ]
    lines.append(f"xdut {nodes} {cell}")
    lines += [f"cload_{node} {node} 0 {LOAD_FARADS}" for node in loaded]
    suffixes = [""] + [f"_{position + 2}" for position in range(len(others))]
    lines += [".control", " ".join(["save q"] + [node for node, _ in others])]
    for index, (alterations, stop, sample, sense, crossing_from) in enumerate(trials):
        lines += [f"alter @v{node}[pwl] = [ {points} ]" for node, points in alterations]
        lines.append(f"tran {STEP} {stop:.9e}")
        for (node, output_sense), suffix in zip([("q", sense), *others], suffixes):
            lines += [
                f"meas tran final{index}{suffix} find v({node}) at={sample:.9e}",
                f"meas tran cross{index}{suffix} when v({node})={vdd / 2} {output_sense}=1 td={crossing_from:.9e}",
            ]
        if leave is not None:
            lines.append(f"meas tran leave{index} when v(q)={leave[0]} {leave[1]}=1 td={crossing_from:.9e} to={sample:.9e}")
        lines.append("destroy all")
    lines += [".endc", ".end"]
    folder.mkdir()
    (folder / "direct.sp").write_text("\n".join(lines) + "\n")
    shutil.copyfile(kit.spinit_path(), folder / ".spiceinit")
    run = subprocess.run(["ngspice", "-b", "direct.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "direct.out").write_text(run.stdout + run.stderr)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    printed = dict(re.findall(r"^((?:final|cross|leave)\d+(?:_\d+)?)\s+=\s+(\S+)", run.stdout, re.MULTILINE))
    results = []
    for index in range(len(trials)):
        result = ()
        for suffix in suffixes:
            assert f"final{index}{suffix}" in printed, f"no final{index}{suffix} in {folder / 'direct.out'}"
            cross = printed.get(f"cross{index}{suffix}")
            result += (float(printed[f"final{index}{suffix}"]), None if cross is None else float(cross))
        if leave is not None:
            left = printed.get(f"leave{index}")
            result += (None if left is None else float(left),)
        results.append(result)
    return results
