import argparse
import sys

from ebpulse.qa.findings import write_findings
from ebpulse.qa.ranking import write_ranked
from ebpulse.qa.rules import QaError


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ebpulse.qa")
    commands = parser.add_subparsers(dest="command", required=True)
    one = commands.add_parser("findings", help="findings and histograms of one corner and netlist")
    one.add_argument("--conventions", required=True)
    one.add_argument("--netlist", required=True)
    one.add_argument("--output", required=True, help="folder for findings.csv, findings.md and the histograms")
    one.add_argument("results", nargs="+")
    ranked = commands.add_parser("rank", help="the findings of every built corner, ranked, with the criterion gaps "
                                 "read from criterion_gaps.csv beside each findings file")
    ranked.add_argument("--output", required=True)
    ranked.add_argument("--csv", required=True)
    ranked.add_argument("--summary", required=True)
    ranked.add_argument("--command", default="make findings")
    ranked.add_argument("findings", nargs="+")
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "findings":
            found = write_findings(arguments.conventions, arguments.netlist, arguments.results, arguments.output)
        else:
            found = write_ranked(arguments.findings, arguments.output, arguments.csv, arguments.summary, arguments.command)
    except (QaError, OSError) as error:
        print(f"ebpulse.qa: {error}", file=sys.stderr)
        return 1
    raised = sum(1 for finding in found if finding["rule"] != "agrees")
    print(f"ebpulse.qa: {raised} findings, {len(found) - raised} entries within the tolerance")
    return 0


if __name__ == "__main__":
    sys.exit(main())
