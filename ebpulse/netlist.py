import argparse
import os
import sys
from pathlib import Path

from ebpulse import estimate, kit


class NetlistError(Exception):
    pass


def subckt_text(spice_file, cell):
    lines = Path(spice_file).read_text().splitlines()
    start = None
    for number, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            if start is not None:
                raise NetlistError(f"{spice_file}: {cell} is defined twice")
            start = number
    if start is None:
        raise NetlistError(f"{spice_file}: no .subckt {cell}")
    for end in range(start + 1, len(lines)):
        words = lines[end].split()
        if words and words[0].lower() == ".ends":
            return "\n".join(lines[start:end + 1]) + "\n"
        if words and words[0].lower() == ".subckt":
            break
    raise NetlistError(f"{spice_file}: .subckt {cell} has no .ends")


def ports(text):
    words = None
    for line in text.splitlines():
        stripped = line.strip()
        if words is None:
            if stripped.split() and stripped.split()[0].lower() == ".subckt":
                words = stripped.split()[2:]
        elif stripped.startswith("+"):
            words.extend(stripped[1:].split())
        elif stripped and not stripped.startswith("*"):
            break
    if words is None:
        raise NetlistError("no .subckt line")
    return [word for word in words if "=" not in word]


def write_atomic(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    partial.write_text(text)
    os.replace(partial, path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ebpulse.netlist")
    parser.add_argument("cell")
    parser.add_argument("--output", required=True)
    parser.add_argument("--kit", default=kit.KIT)
    kind = parser.add_mutually_exclusive_group(required=True)
    kind.add_argument("--estimate", help="coefficients of the pre-layout capacitance estimate")
    kind.add_argument("--bare", action="store_true", help="the kit subcircuit as it stands, for the bare study")
    arguments = parser.parse_args(argv)
    try:
        cell = kit.full_name(arguments.cell)
        text = subckt_text(kit.spice_path(arguments.kit), cell)
        if arguments.estimate:
            coefficients = estimate.load(arguments.estimate)
            text = estimate.estimated_netlist(text, coefficients, cell, arguments.estimate)
        write_atomic(arguments.output, text)
    except (kit.KitError, NetlistError, estimate.EstimateError, OSError) as error:
        print(f"ebpulse.netlist: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
