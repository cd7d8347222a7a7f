import argparse
import contextlib
import os
import shutil
import signal
import subprocess
import sys
import tempfile
from pathlib import Path

from ebpulse.views.liberty_cells import library_cells
from ebpulse.views.verilog import MappingError, netlist_cells

TIME_LIMIT = 300
NETLIST = "mapped.v"
STAT = "stat.txt"
LOG = "yosys.log"
SCRIPT = "map.ys"


def check_cells(counts, cells, liberty):
    foreign = sorted(cell for cell in counts if cell not in cells)
    if foreign:
        listed = ", ".join(f"{cell} x{counts[cell]}" for cell in foreign)
        raise MappingError(f"the mapped netlist holds cells that are not in {liberty}: {listed}")
    if not any(cells[cell] for cell in counts):
        raise MappingError(f"the mapped netlist holds no flop of {liberty}")


def yosys_script(verilog, liberty, top, folder):
    # The netlist is written with -noexpr, so that an internal cell left unmapped, such as $_DFF_PN0_,
    # stays an instance for the cell check instead of becoming an expression or an always block.
    return "\n".join(
        [
            f'read_verilog "{verilog}"',
            f"synth -top {top}",
            f'dfflibmap -liberty "{liberty}"',
            f'abc -liberty "{liberty}"',
            "opt_clean",
            f'tee -o "{folder / STAT}" stat -liberty "{liberty}"',
            f'write_verilog -noattr -noexpr "{folder / NETLIST}"',
            "",
        ]
    )


def first_error(log_text):
    for line in log_text.splitlines():
        if line.startswith("ERROR:"):
            return line.removeprefix("ERROR:").strip()
    return None


def run_yosys(verilog, liberty, top, folder):
    script = folder / SCRIPT
    log = folder / LOG
    script.write_text(yosys_script(verilog, liberty, top, folder))
    # Yosys runs with TERM=xterm and a fresh short TMPDIR under /tmp, as its ABC hangs where TERM is
    # unset or dumb and TMPDIR is long (45 characters).
    # A fresh TMPDIR each run also starts Yosys without the cache it keeps of each Liberty file read for
    # ABC (yosys-liberty-scl-cache-*), an old copy of which gave ABC "status B" failures when a file of
    # the same name changed between runs.
    scratch = tempfile.mkdtemp(prefix="ebpulse.", dir="/tmp")
    environment = dict(os.environ, TERM="xterm", TMPDIR=scratch)
    try:
        with log.open("w") as output:
            try:
                process = subprocess.Popen(
                    ["yosys", "-s", str(script)], cwd=scratch, env=environment, stdin=subprocess.DEVNULL,
                    stdout=output, stderr=subprocess.STDOUT, start_new_session=True,
                )
            except FileNotFoundError:
                raise MappingError(f"cannot map {top} onto {liberty}: yosys is not on PATH") from None
            try:
                returncode = process.wait(timeout=TIME_LIMIT)
            except subprocess.TimeoutExpired:
                # yosys and its abc
                with contextlib.suppress(ProcessLookupError):
                    os.killpg(process.pid, signal.SIGKILL)
                process.wait()
                raise MappingError(
                    f"Yosys did not finish mapping {top} onto {liberty} within its limit of {TIME_LIMIT} s (log {log})"
                ) from None
    finally:
        shutil.rmtree(scratch, ignore_errors=True)
    if returncode != 0:
        problem = first_error(log.read_text(errors="replace")) or f"exit status {returncode}"
        raise MappingError(f"Yosys failed mapping {top} onto {liberty}: {problem} (log {log})")
    for written in (folder / NETLIST, folder / STAT):
        if not written.is_file():
            raise MappingError(f"Yosys wrote no {written.name} mapping {top} onto {liberty} (log {log})")


def map_design(verilog, liberty, top, folder):
    verilog = Path(verilog).resolve()
    liberty = Path(liberty).resolve()
    folder = Path(folder).resolve()
    cells = library_cells(liberty)
    if not verilog.is_file():
        raise MappingError(f"missing Verilog file: {verilog}")
    folder.mkdir(parents=True, exist_ok=True)
    for stale in (NETLIST, STAT, LOG):
        (folder / stale).unlink(missing_ok=True)
    run_yosys(verilog, liberty, top, folder)
    counts = netlist_cells((folder / NETLIST).read_text(), folder / NETLIST)
    check_cells(counts, cells, liberty)
    return counts


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ebpulse.design.mapping")
    parser.add_argument("--liberty", required=True)
    parser.add_argument("--verilog", required=True)
    parser.add_argument("--top", required=True)
    parser.add_argument("--output", required=True, help="folder for the mapped netlist, statistics and log")
    arguments = parser.parse_args(argv)
    try:
        counts = map_design(arguments.verilog, arguments.liberty, arguments.top, arguments.output)
    except (MappingError, OSError) as error:
        print(f"ebpulse.design.mapping: {error}", file=sys.stderr)
        return 1
    for cell, count in sorted(counts.items()):
        print(f"{count} {cell}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
