import argparse
import sys

from ebpulse import kit
from ebpulse.views.opensta import read_back
from ebpulse.views.sdf_format import SdfError
from ebpulse.views.sdf_reader import check_files, read_sdf
from ebpulse.views.sdf_writer import render, write_cells, write_design, write_files, write_harness


def command_text(words):
    return "python -m ebpulse.views.sdf " + " ".join(kit.shown(word) for word in words)


# merging

def merge(paths, output, command):
    if not paths:
        raise SdfError("merge needs at least one SDF file")
    reference = None
    cells = []
    owners = {}
    for path in paths:
        written = read_sdf(path)
        if reference is None:
            reference = written
        elif written.header != reference.header:
            pairs = [(mine, first) for mine, first in zip(written.header, reference.header) if mine != first]
            if not pairs:
                raise SdfError(f"header holds {len(written.header)} entries, where {reference.path} holds {len(reference.header)}", path, 1)
            mine, first = pairs[0]
            raise SdfError(
                f"header differs from that of {reference.path} in {mine[0]} {mine[1]} against {first[0]} {first[1]}",
                path, written.lines[mine[0]],
            )
        for cell in written.cells:
            if cell.instance in owners:
                raise SdfError(f"instance {cell.instance} is given again, also in {owners[cell.instance]}", path, cell.line)
            owners[cell.instance] = path
            cells.append(cell)
    write_files([(output, render(command, reference.header, cells))])


# command line

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ebpulse.views.sdf")
    commands = parser.add_subparsers(dest="command", required=True)
    harness = commands.add_parser("harness", help="write a Verilog harness with one instance of each named cell")
    harness.add_argument("--liberty", required=True)
    harness.add_argument("--output", required=True)
    harness.add_argument("cells", nargs="+")
    cells = commands.add_parser("cells", help="write one SDF for each cell of a library at a stated slew and load")
    cells.add_argument("--liberty", required=True)
    cells.add_argument("--harness", required=True)
    cells.add_argument("--slew", required=True, help="input slew in ns")
    cells.add_argument("--load", required=True, help="output load in pF")
    cells.add_argument("--output", required=True, help="folder for the SDF files and the harness of the library's cells")
    merged = commands.add_parser("merge", help="join the CELL entries of SDF files with one header")
    merged.add_argument("--output", required=True)
    merged.add_argument("sdf", nargs="+")
    design = commands.add_parser("design", help="write the SDF of a mapped design at each instance's own slews")
    design.add_argument("--liberty", required=True)
    design.add_argument("--netlist", required=True)
    design.add_argument("--top", required=True)
    design.add_argument("--slews", required=True)
    design.add_argument("--output", required=True)
    check = commands.add_parser("check", help="read SDF files against a netlist and its library")
    check.add_argument("--liberty", required=True)
    check.add_argument("--netlist", required=True)
    check.add_argument("--top", required=True)
    check.add_argument("sdf", nargs="+")
    readback = commands.add_parser("readback", help="have OpenSTA read an SDF file onto a netlist")
    readback.add_argument("--liberty", required=True)
    readback.add_argument("--netlist", required=True)
    readback.add_argument("--top", required=True)
    readback.add_argument("--sdf", required=True)
    readback.add_argument("--log", required=True)
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "harness":
            command = command_text(["harness", "--liberty", arguments.liberty, "--output", arguments.output, *arguments.cells])
            write_harness(arguments.liberty, arguments.output, arguments.cells, command)
        elif arguments.command == "cells":
            command = command_text([
                "cells", "--liberty", arguments.liberty, "--harness", arguments.harness,
                "--slew", arguments.slew, "--load", arguments.load, "--output", arguments.output,
            ])
            for path in write_cells(arguments.liberty, arguments.harness, arguments.slew, arguments.load, arguments.output, command):
                print(path)
        elif arguments.command == "merge":
            command = command_text(["merge", "--output", arguments.output, *arguments.sdf])
            merge(arguments.sdf, arguments.output, command)
        elif arguments.command == "design":
            command = command_text([
                "design", "--liberty", arguments.liberty, "--netlist", arguments.netlist, "--top", arguments.top,
                "--slews", arguments.slews, "--output", arguments.output,
            ])
            write_design(arguments.liberty, arguments.netlist, arguments.top, arguments.slews, arguments.output, command)
        elif arguments.command == "check":
            failures = check_files(arguments.liberty, arguments.netlist, arguments.top, arguments.sdf)
            for failure in failures:
                print(f"ebpulse.views.sdf: {failure}", file=sys.stderr)
            return 1 if failures else 0
        else:
            read_back(arguments.liberty, arguments.netlist, arguments.top, arguments.sdf, arguments.log)
    except (SdfError, OSError) as error:
        print(f"ebpulse.views.sdf: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
