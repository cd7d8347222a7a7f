import os
import subprocess
from pathlib import Path

from ebpulse.views.sdf_format import SdfError

SCRIPT = Path(__file__).resolve().parent.parent.parent / "sta" / "read_sdf.tcl"
MARKER = "ebpulse.views.sdf: read-back done"


def run_sta(script, environment, error):
    try:
        process = subprocess.run(
            ["sta", "-no_init", "-no_splash", "-exit", str(script)], env=environment, stdin=subprocess.DEVNULL,
            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
        )
    except FileNotFoundError:
        raise error("OpenSTA (sta) is not on PATH") from None
    return process.returncode, process.stdout


# read-back

def read_back(liberty, netlist, top, sdf, log):
    if not SCRIPT.is_file():
        raise SdfError(f"missing OpenSTA script: {SCRIPT}")
    files = {"EBPULSE_LIBERTY": liberty, "EBPULSE_NETLIST": netlist, "EBPULSE_SDF": sdf}
    for path in files.values():
        if not Path(path).is_file():
            raise SdfError(f"missing file: {path}")
    environment = dict(os.environ, EBPULSE_TOP=top, **{name: str(Path(path).resolve()) for name, path in files.items()})
    log = Path(log)
    log.parent.mkdir(parents=True, exist_ok=True)
    returncode, output = run_sta(SCRIPT, environment, SdfError)
    log.write_text(output)
    lines = output.splitlines()
    complaint = next((line for line in lines if "Warning" in line or "Error" in line), None)
    if returncode != 0:
        raise SdfError(f"OpenSTA read-back of {sdf} ended with exit status {returncode}: {complaint or 'no message'} (log {log})")
    if complaint is not None:
        raise SdfError(f"OpenSTA read-back of {sdf}: {complaint} (log {log})")
    if not lines or lines[-1] != MARKER:
        raise SdfError(f"OpenSTA read-back of {sdf} did not reach its last line {MARKER!r} (log {log})")
