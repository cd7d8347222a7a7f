import argparse
import contextlib
import os
import re
import shutil
import signal
import subprocess
import sys
import tempfile
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

TIME_LIMIT = 300
NETLIST = "mapped.v"
STAT = "stat.txt"
LOG = "yosys.log"
SCRIPT = "map.ys"
FLOP_GROUPS = ("ff", "ff_bank")
TOKEN = re.compile(r'/\*.*?(?:\*/|\Z)|"[^"]*(?:"|\Z)|[{};]|[^{};"/]+|/', re.DOTALL)
GROUP_HEADER = re.compile(r"^(\w+)\s*\((.*)\)$", re.DOTALL)
DECLARATION = re.compile(r"^(input|output|inout|wire)\s+(\[\d+:\d+\]\s*)?(\\?\S+?)\s*;$")
MODULE = re.compile(r"^module\s+(\\?\S+?)\s*\((.*)\);$")
INSTANCE = re.compile(r"^(\\\S+|[A-Za-z_][\w$]*)\s+(\\\S+|[A-Za-z_][\w$]*)\s*(/\*.*?\*/\s*)?\($")
CONNECTION = re.compile(r"^\.(\\\S+|\w+)\s*\((.*)\)\s*,?$")
ASSIGN = re.compile(r"^assign\s+(.+?)\s*=\s*(.+?)\s*;$")
OPERATOR = re.compile(r"[~!&|^?+\-*/%<>=]")
ESCAPED = re.compile(r"\\\S+")


class MappingError(Exception):
    pass


def library_cells(liberty):
    """Each cell of a Liberty file, with whether it holds a flop (an ff group)."""
    liberty = Path(liberty)
    try:
        text = liberty.read_text()
    except FileNotFoundError:
        raise MappingError(f"missing Liberty file: {liberty}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MappingError(f"cannot read Liberty file {liberty}: {error}") from None

    cells = {}
    groups = []
    header = []
    for token in TOKEN.findall(text):
        if token.startswith("/*"):
            if len(token) < 4 or not token.endswith("*/"):
                raise MappingError(f"{liberty}: a comment has no end; the file is truncated")
        elif token.startswith('"'):
            if len(token) < 2 or not token.endswith('"'):
                raise MappingError(f"{liberty}: a string has no closing quote; the file is truncated")
            header.append(token)
        elif token == "{":
            match = GROUP_HEADER.match("".join(header).strip())
            kind, arguments = match.groups() if match else ("", "")
            name = arguments.split(",")[0].strip().strip('"')
            kinds = [group[0] for group in groups]
            if not groups and kind != "library":
                raise MappingError(f"{liberty}: not a Liberty library (no library group at the top)")
            if kind == "cell" and kinds == ["library"]:
                if not name or name in cells:
                    raise MappingError(f"{liberty}: cell group {name!r} is unnamed or appears twice")
                cells[name] = False
            if kind in FLOP_GROUPS and kinds == ["library", "cell"]:
                cells[groups[-1][1]] = True
            groups.append((kind, name))
            header = []
        elif token == "}":
            if not groups:
                raise MappingError(f"{liberty}: a closing brace has no group to close")
            groups.pop()
            header = []
        elif token == ";":
            header = []
        else:
            header.append(token)
    if groups:
        raise MappingError(f"{liberty}: group {groups[-1][0]} {groups[-1][1]!r} has no closing brace; the file is truncated")
    if not cells:
        raise MappingError(f"{liberty}: the library has no cells")
    return cells


@dataclass
class Instance:
    cell: str
    name: str
    line: int
    connections: dict = field(default_factory=dict)


@dataclass
class Module:
    name: str
    ports: list
    line: int
    declarations: dict = field(default_factory=dict)
    instances: list = field(default_factory=list)


def identifier(written):
    """A Verilog name as the netlist means it, without the backslash of an escaped name."""
    return written.removeprefix("\\")


def read_netlist(text, where="mapped netlist"):
    """The modules of a netlist written by Yosys's write_verilog -noattr -noexpr, by name."""
    modules = {}
    module = None
    instance = None
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if instance is not None:
            if stripped == ");":
                instance = None
                continue
            connection = CONNECTION.match(stripped)
            if not connection:
                raise MappingError(f"{where}:{number}: unparsed port connection: {stripped!r}")
            pin = identifier(connection.group(1))
            if pin in instance.connections:
                raise MappingError(f"{where}:{number}: pin {pin} of {instance.name} is connected twice")
            instance.connections[pin] = connection.group(2).strip()
            continue
        if not stripped or (stripped.startswith("/*") and stripped.endswith("*/")):
            continue
        header = MODULE.match(stripped)
        if header:
            if module is not None:
                raise MappingError(f"{where}:{number}: module {header.group(1)} begins inside module {module.name}")
            name = identifier(header.group(1))
            if name in modules:
                raise MappingError(f"{where}:{number}: module {name} is written twice")
            ports = [identifier(port.strip()) for port in header.group(2).split(",") if port.strip()]
            module = Module(name, ports, number)
            modules[name] = module
            continue
        if module is None:
            raise MappingError(f"{where}:{number}: unparsed line outside a module: {stripped!r}")
        if stripped == "endmodule":
            module = None
            continue
        declaration = DECLARATION.match(stripped)
        if declaration:
            kind, width, name = declaration.groups()
            if kind != "wire" or identifier(name) not in module.declarations:
                module.declarations[identifier(name)] = (kind, (width or "").strip())
            continue
        assign = ASSIGN.match(stripped)
        if assign:
            if OPERATOR.search(ESCAPED.sub("", assign.group(2))):
                raise MappingError(f"{where}:{number}: logic left unmapped as an expression: {stripped!r}")
            continue
        found = INSTANCE.match(stripped)
        if found:
            instance = Instance(identifier(found.group(1)), identifier(found.group(2)), number)
            module.instances.append(instance)
            continue
        raise MappingError(f"{where}:{number}: unparsed line: {stripped!r}")
    if instance is not None:
        raise MappingError(f"{where}: the last instance has no closing ');'; the netlist is truncated")
    if module is not None:
        raise MappingError(f"{where}: module {module.name} has no endmodule; the netlist is truncated")
    return modules


def netlist_cells(text, where="mapped netlist"):
    """How many instances of each cell type a netlist written by Yosys's write_verilog -noexpr holds."""
    return Counter(instance.cell for module in read_netlist(text, where).values() for instance in module.instances)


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
