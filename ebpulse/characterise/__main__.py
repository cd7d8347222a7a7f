import argparse
import json
import os
import sys
from pathlib import Path

from ebpulse import kit
from ebpulse.arcs import structure as cell_structure
from ebpulse.arcs.function import ArcError
from ebpulse.characterise import named, tables
from ebpulse.characterise.cell import characterise
from ebpulse.characterise.merge import merge
from ebpulse.characterise.plan import CharacteriseError, groups
from ebpulse.simulation.decks import DeckError
from ebpulse.simulation.ngspice import SessionError


def write_results(results, output):
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    partial = output.with_name(output.name + ".partial")
    partial.write_text(json.dumps(results, indent=1, sort_keys=True))
    os.replace(partial, output)


def merge_main(argv):
    parser = argparse.ArgumentParser(prog="ebpulse.characterise merge")
    parser.add_argument("--conventions", required=True)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--output", required=True)
    parser.add_argument("parts", nargs="+", metavar="GROUP.json")
    arguments = parser.parse_args(argv)
    try:
        conventions = json.loads(Path(arguments.conventions).read_text())
        cell = kit.full_name(arguments.cell)
        parts = [(path, json.loads(Path(path).read_text())) for path in arguments.parts]
        results = merge(conventions, cell, parts)
        write_results(results, arguments.output)
        session = results["session"]
        print(
            f"ebpulse.characterise: {cell} {conventions['corner']} {results['netlist']}: "
            f"{session['simulations']} simulations in {len(session['sessions'])} sessions of {len(parts)} groups"
        )
    except (CharacteriseError, kit.KitError, OSError, KeyError, TypeError, ValueError) as error:
        print(f"ebpulse.characterise merge: {arguments.cell}: {error}", file=sys.stderr)
        return 1
    return 0


def groups_main(argv):
    parser = argparse.ArgumentParser(prog="ebpulse.characterise groups")
    parser.add_argument("--conventions", required=True)
    parser.add_argument("cells", nargs="+")
    arguments = parser.parse_args(argv)
    try:
        conventions = json.loads(Path(arguments.conventions).read_text())
        for name in arguments.cells:
            cell = kit.full_name(name)
            print(f"GROUPS_{cell} = {' '.join(groups(conventions, cell))}")
    except (CharacteriseError, cell_structure.StructureError, ArcError, kit.KitError, OSError, KeyError, ValueError) as error:
        print(f"ebpulse.characterise groups: {error}", file=sys.stderr)
        return 1
    return 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    if argv[:1] == ["merge"]:
        return merge_main(argv[1:])
    if argv[:1] == ["groups"]:
        return groups_main(argv[1:])
    parser = argparse.ArgumentParser(prog="ebpulse.characterise")
    parser.add_argument("--conventions", required=True)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--netlist-kind", required=True, choices=["plain", "extracted", "bare"])
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--digest", required=True)
    parser.add_argument("--runs", default="build/runs")
    parser.add_argument("--cache", default="build/cache")
    parser.add_argument("--grid-only", action="store_true", help="measure the shipped grid alone")
    parser.add_argument(
        "--pushout-verdicts",
        action="store_true",
        help="close the push-out bracket by halving on verdicts, for the budget's count of what false position saves",
    )
    parser.add_argument(
        "--without",
        action="append",
        default=[],
        choices=cell_structure.DATA_FAMILIES,
        metavar="FAMILY",
        help="leave the setup or hold tables unmeasured, as CI does for its budget",
    )
    parser.add_argument("--group", help="measure one session group of the cell, for a merge of its groups")
    parser.add_argument(
        "--scan",
        action="append",
        default=[],
        metavar="PIN/RELATED/TIMING_TYPE/TABLE",
        help="a table that scans five points at every point rather than start warm",
    )
    parser.add_argument("--named", metavar="CSV", help="points between grid lines that the unseen check measures too")
    parser.add_argument("--output", required=True)
    arguments = parser.parse_args(argv)
    try:
        conventions = json.loads(Path(arguments.conventions).read_text())
        cell = kit.full_name(arguments.cell)
        if cell not in conventions["cells"]:
            raise CharacteriseError(f"{cell} is not in the conventions of {conventions['corner']}")
        subckt = Path(arguments.netlist).read_text()
        digest = Path(arguments.digest).read_text().split()[0]
        results = characterise(
            conventions,
            cell,
            arguments.netlist_kind,
            subckt,
            arguments.runs,
            arguments.cache,
            digest,
            refine=not arguments.grid_only,
            margins=not arguments.pushout_verdicts,
            without=arguments.without,
            group=arguments.group,
            scanned=arguments.scan,
            named=named.read(arguments.named) if arguments.named else (),
        )
        write_results(results, arguments.output)
        session = results["session"]
        print(
            f"ebpulse.characterise: {cell} {conventions['corner']} {arguments.netlist_kind}"
            + ("" if arguments.group is None else f" {arguments.group}") + ": "
            f"{session['simulations']} simulations in {len(session['sessions'])} sessions, {session['wall_seconds']} s"
            + (" (cache)" if session["from_cache"] else "")
        )
    except (
        CharacteriseError,
        cell_structure.StructureError,
        SessionError,
        DeckError,
        ArcError,
        tables.TableError,
        kit.KitError,
        OSError,
        KeyError,
        ValueError,
    ) as error:
        print(f"ebpulse.characterise: {arguments.cell}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
