import argparse
import sys

from ebpulse import kit
from ebpulse.common import write_text
from ebpulse.netlists import estimate
from ebpulse.netlists.subcircuit import NetlistError, subckt_text


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ebpulse.netlists.plain")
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
        write_text(arguments.output, text)
    except (kit.KitError, NetlistError, estimate.EstimateError, OSError) as error:
        print(f"ebpulse.netlists.plain: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
