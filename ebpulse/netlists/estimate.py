import argparse
import json
import shlex
import statistics
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy

from ebpulse import kit
from ebpulse.common import write_text
from ebpulse.netlists import extraction, subcircuit

GENERATOR = "ebpulse.netlists.estimate fit"
SUPPLIES = ("VPWR", "VGND", "VPB", "VNB")
GROUND = "VGND"
# diffusion beside the gate that the kit's schematic symbols give an unlaid-out transistor (um)
DIFFUSION_LENGTH = 0.29
SAMPLE_CELLS = ("dfrtp_1", "dfrtp_4", "dfstp_2", "dfbbn_1", "dlrtp_1", "sdfrtp_1")
# Every ff and latch cell of the hd library outside the sample. The clock gates
# carry a statetable rather than an ff or latch group, so none of them is here.
TRAINING_CELLS = (
    "dfbbn_2", "dfbbp_1", "dfrbp_1", "dfrbp_2", "dfrtn_1", "dfrtp_2", "dfsbp_1", "dfsbp_2",
    "dfstp_1", "dfstp_4", "dfxbp_1", "dfxbp_2", "dfxtp_1", "dfxtp_2", "dfxtp_4",
    "dlrbn_1", "dlrbn_2", "dlrbp_1", "dlrbp_2", "dlrtn_1", "dlrtn_2", "dlrtn_4", "dlrtp_2", "dlrtp_4",
    "dlxbn_1", "dlxbn_2", "dlxbp_1", "dlxtn_1", "dlxtn_2", "dlxtn_4", "dlxtp_1",
    "edfxbp_1", "edfxtp_1", "lpflow_inputisolatch_1",
    "sdfbbn_1", "sdfbbn_2", "sdfbbp_1", "sdfrbp_1", "sdfrbp_2", "sdfrtn_1", "sdfrtp_2", "sdfrtp_4",
    "sdfsbp_1", "sdfsbp_2", "sdfstp_1", "sdfstp_2", "sdfstp_4",
    "sdfxbp_1", "sdfxbp_2", "sdfxtp_1", "sdfxtp_2", "sdfxtp_4",
    "sedfxbp_1", "sedfxbp_2", "sedfxtp_1", "sedfxtp_2", "sedfxtp_4",
)
COEFFICIENTS = (
    ("constant", "F"),
    ("gate_terminals", "F per terminal"),
    ("gate_width", "F per um"),
    ("diffusion_terminals", "F per terminal"),
    ("diffusion_width", "F per um"),
    ("port", "F per port"),
)
# Only sizes and the junction geometry that Magic writes are read. A multiplier or
# finger count (m, mult, nf) would need terms of its own, and no cell in use has one.
TRANSISTOR_PARAMETERS = {"w", "l", "ad", "as", "pd", "ps"}
FEMTOFARAD = 1e-15


class EstimateError(Exception):
    pass


@dataclass
class Net:
    gate_terminals: int = 0
    gate_width: float = 0.0
    diffusion_terminals: int = 0
    diffusion_width: float = 0.0
    port: bool = False

    def row(self):
        return [1.0, self.gate_terminals, self.gate_width, self.diffusion_terminals, self.diffusion_width, float(self.port)]


@dataclass(frozen=True)
class Transistor:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    width: float
    length: float


def number(text, where):
    try:
        return extraction.spice_number(text, where)
    except extraction.ExtractError as error:
        raise EstimateError(str(error))


def transistors(text, where):
    """Every X element as a transistor with W and L in um, refusing any other element but capacitors."""
    found = []
    for words in extraction.element_lines(text):
        kind = words[0][0].upper()
        if kind == "C":
            continue
        if kind != "X":
            raise EstimateError(f"{where}: element {words[0]} is neither a transistor nor a capacitor")
        nodes = extraction.positional(words)
        if len(nodes) != 5:
            raise EstimateError(f"{where}: {' '.join(words)!r} is not X DRAIN GATE SOURCE BULK MODEL")
        values = {}
        for word in words[1:]:
            if "=" not in word:
                continue
            name, value = word.split("=", 1)
            if name.lower() not in TRANSISTOR_PARAMETERS:
                raise EstimateError(f"{where}: {words[0]} carries {word}, which the estimate does not model")
            values[name.lower()] = value
        for name in ("w", "l"):
            if name not in values:
                raise EstimateError(f"{where}: {words[0]} has no {name}")
        drain, gate, source, bulk, model = nodes
        if bulk not in SUPPLIES:
            raise EstimateError(f"{where}: {words[0]} has its bulk on {bulk}, not on a supply")
        found.append(Transistor(
            words[0], drain, gate, source, bulk, model,
            number(values["w"], f"{where} {words[0]} w"), number(values["l"], f"{where} {words[0]} l"),
        ))
    return found


def capacitors(text, where):
    try:
        found = extraction.capacitors(text)
    except extraction.ExtractError as error:
        raise EstimateError(f"{where}: {error}")
    for first, second, _ in found:
        if first == second:
            raise EstimateError(f"{where}: a capacitor joins {first} to itself")
    return found


def subckt_ports(text, where):
    try:
        return subcircuit.ports(text)
    except subcircuit.NetlistError as error:
        raise EstimateError(f"{where}: {error}")


def features(text, where):
    """Features of each net other than the supplies, ports first in port order, then by first use."""
    ports = subckt_ports(text, where)
    found = {port: Net(port=True) for port in ports if port not in SUPPLIES}
    devices = transistors(text, where)
    if not devices:
        raise EstimateError(f"{where}: the subcircuit has no transistor")

    def net(name):
        return found.setdefault(name, Net()) if name not in SUPPLIES else Net()

    for device in devices:
        gate = net(device.gate)
        gate.gate_terminals += 1
        gate.gate_width += device.width
        for name in (device.drain, device.source):
            diffusion = net(name)
            diffusion.diffusion_terminals += 1
            diffusion.diffusion_width += device.width
    for first, second, _ in capacitors(text, where):
        net(first)
        net(second)
    return found


def targets(text, where):
    """Sum of every capacitor on each non-supply net (F), coupling capacitors counted in full on both nets."""
    found = capacitors(text, where)
    if not found:
        raise EstimateError(f"{where}: the netlist has no capacitor, so it was not extracted with capacitance")
    totals = {}
    for first, second, value in found:
        for name in (first, second):
            if name not in SUPPLIES:
                totals[name] = totals.get(name, 0.0) + value
    return totals


def read_subckt(path):
    path = Path(path)
    words = None
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            break
    else:
        raise EstimateError(f"{path}: no .subckt line")
    if len(words) < 2:
        raise EstimateError(f"{path}: the .subckt line names no cell")
    try:
        return words[1], subcircuit.subckt_text(path, words[1])
    except subcircuit.NetlistError as error:
        raise EstimateError(str(error))


def extracted_nets(cell, text):
    """Features and target (F) of each net of an extracted cell."""
    nets = features(text, cell)
    totals = targets(text, cell)
    return {name: (net, totals.get(name, 0.0)) for name, net in nets.items()}


# fit

def fit(training):
    """Least-squares coefficients (F) from (cell, extracted text) pairs."""
    cells = [kit.full_name(cell) for cell, _ in training]
    samples = sorted(cell for cell in cells if kit.short_name(cell) in SAMPLE_CELLS)
    if samples:
        raise EstimateError(f"sample cell {samples[0]} may not enter the fit, its own plain netlist would read its layout")
    repeated = sorted({cell for cell in cells if cells.count(cell) > 1})
    if repeated:
        raise EstimateError(f"{repeated[0]} is given twice")
    rows, values, names = [], [], []
    for cell, text in training:
        for name, (net, target) in extracted_nets(cell, text).items():
            rows.append(net.row())
            values.append(target)
            names.append(f"{kit.full_name(cell)} {name}")
    if len(rows) < len(COEFFICIENTS):
        raise EstimateError(f"{len(rows)} training nets cannot fit {len(COEFFICIENTS)} coefficients")
    matrix = numpy.array(rows)
    target = numpy.array(values)
    solution, _, rank, _ = numpy.linalg.lstsq(matrix, target, rcond=None)
    if rank < len(COEFFICIENTS):
        raise EstimateError(
            f"the {len(rows)} training nets determine only {rank} of the {len(COEFFICIENTS)} coefficients"
        )
    residual = target - matrix @ solution
    worst = int(numpy.argmax(numpy.abs(residual)))
    return {
        "generator": GENERATOR,
        "library": kit.LIBRARY,
        "supplies": list(SUPPLIES),
        "diffusion_length_um": DIFFUSION_LENGTH,
        "coefficients": [
            {"name": name, "unit": unit, "value": float(value)} for (name, unit), value in zip(COEFFICIENTS, solution)
        ],
        "training_cells": cells,
        "nets": len(rows),
        "residual": {
            "unit": "F",
            "rms": float(numpy.sqrt(numpy.mean(residual ** 2))),
            "median_absolute": float(numpy.median(numpy.abs(residual))),
            "worst": float(residual[worst]),
            "worst_net": names[worst],
            "median_target": float(numpy.median(target)),
        },
    }


def check_training_cells(cells):
    given = [kit.short_name(cell) for cell in cells]
    missing = [cell for cell in TRAINING_CELLS if cell not in given]
    if missing:
        raise EstimateError(f"the training set lacks {' '.join(missing)}")
    foreign = [cell for cell in given if cell not in TRAINING_CELLS]
    if foreign:
        raise EstimateError(f"{foreign[0]} is not a training cell")


def load(path):
    """Coefficient values (F) in the order of COEFFICIENTS."""
    try:
        record = json.loads(Path(path).read_text())
        entries = record["coefficients"]
        found = [(entry["name"], entry["unit"], entry["value"]) for entry in entries]
    except (ValueError, KeyError, TypeError) as error:
        raise EstimateError(f"{path}: not an estimate record ({error.__class__.__name__}: {error})")
    if [(name, unit) for name, unit, _ in found] != list(COEFFICIENTS):
        raise EstimateError(f"{path}: coefficients are not {', '.join(name for name, _ in COEFFICIENTS)} in F")
    values = []
    for name, _, value in found:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not numpy.isfinite(value):
            raise EstimateError(f"{path}: coefficient {name} is {value!r}, not a finite number")
        values.append(float(value))
    return values


def evaluate(coefficients, net):
    return float(numpy.dot(coefficients, net.row()))


# apply

def plain_micron(value):
    return f"{round(value, 9):.6g}"


def diffusion_geometry(width):
    """Area (um2) and perimeter (um) of one source or drain of a one-finger transistor."""
    return width * DIFFUSION_LENGTH, 2.0 * (width + DIFFUSION_LENGTH)


def transistor_line(device):
    area, perimeter = diffusion_geometry(device.width)
    nodes = " ".join((device.name, device.drain, device.gate, device.source, device.bulk, device.model))
    sizes = (("ad", area), ("pd", perimeter), ("as", area), ("ps", perimeter), ("w", device.width), ("l", device.length))
    return nodes + " " + " ".join(f"{name}={plain_micron(value)}" for name, value in sizes)


def estimated_capacitances(schematic, coefficients, where):
    return {name: evaluate(coefficients, net) for name, net in features(schematic, where).items()}


def estimated_netlist(schematic, coefficients, cell, source):
    """The kit subcircuit with diffusion geometry on each transistor and one capacitor to ground on each net."""
    lines = schematic.splitlines()
    header = 1
    while header < len(lines) and lines[header].lstrip().startswith("+"):
        header += 1
    if not lines or not lines[0].lower().startswith(".subckt"):
        raise EstimateError(f"{cell}: the subcircuit does not begin with its .subckt line")
    ends = lines[-1]
    if not ends.lower().startswith(".ends"):
        raise EstimateError(f"{cell}: the subcircuit does not end with .ends")
    body = [transistor_line(device) for device in transistors(schematic, cell)]
    number = 0
    for name, value in estimated_capacitances(schematic, coefficients, cell).items():
        # An estimate that is not positive gets no capacitor, because a negative one
        # would take away junction capacitance. A comment keeps the value.
        if value <= 0.0:
            body.append(f"* {name} estimated at {value / FEMTOFARAD:.5f}f, not positive, so no capacitor")
            continue
        body.append(f"C{number} {name} {GROUND} {value / FEMTOFARAD:.5f}f")
        number += 1
    comment = f"* estimated plain netlist of {cell}, written by ebpulse.netlists.plain from {source}"
    return "\n".join([comment] + lines[:header] + body + [ends]) + "\n"


# report

def compare(schematic, extracted_text, coefficients, cell):
    """(net, estimated F as written, extracted F) of each net, matched by name."""
    estimates = estimated_capacitances(schematic, coefficients, f"{cell} schematic")
    extracted = extracted_nets(f"{cell} extracted", extracted_text)
    only_schematic = [name for name in estimates if name not in extracted]
    only_extracted = [name for name in extracted if name not in estimates]
    if only_schematic:
        raise EstimateError(f"{cell}: net {only_schematic[0]} of the schematic is not in the extraction")
    if only_extracted:
        raise EstimateError(f"{cell}: net {only_extracted[0]} of the extraction is not in the schematic")
    rows = []
    for name, value in estimates.items():
        target = extracted[name][1]
        if target <= 0.0:
            raise EstimateError(f"{cell}: net {name} has no extracted capacitance to compare with")
        rows.append((name, max(value, 0.0), target))
    return rows


def cell_errors(rows):
    """Median and worst error of estimated against extracted net capacitance, in fF and in %."""
    errors = [(estimate - target) / FEMTOFARAD for _, estimate, target in rows]
    percents = [100.0 * (estimate - target) / target for _, estimate, target in rows]
    worst = max(range(len(rows)), key=lambda index: abs(errors[index]))
    worst_percent = max(range(len(rows)), key=lambda index: abs(percents[index]))
    return {
        "nets": len(rows),
        "unwritten": sum(1 for _, estimate, _ in rows if estimate == 0.0),
        "median": statistics.median(abs(error) for error in errors),
        "median_percent": statistics.median(abs(percent) for percent in percents),
        "worst": (errors[worst], rows[worst][0]),
        "worst_percent": (percents[worst_percent], rows[worst_percent][0], rows[worst_percent][2] / FEMTOFARAD),
    }


def markdown(record, coefficients, compared, command):
    residual = record["residual"]
    lines = [
        "# Pre-layout capacitance estimate of the plain netlist",
        "",
        f"The coefficients were fitted by least squares on {record['nets']} nets of {len(record['training_cells'])} "
        "Magic-extracted cells, none of them a sample cell. A net's target is the sum of every extracted capacitor "
        "on it, coupling capacitors counted in full on both nets. The plain netlist carries the estimate as one "
        f"capacitor from the net to {GROUND}.",
        "",
        "| coefficient | value | unit |",
        "|---|---|---|",
    ]
    for (name, unit), value in zip(COEFFICIENTS, coefficients):
        lines.append(f"| {name.replace('_', ' ')} | {value / FEMTOFARAD:.4f} | {unit.replace('F', 'fF', 1)} |")
    lines += [
        "",
        f"The residual of the fit is {residual['rms'] / FEMTOFARAD:.3f} fF RMS and "
        f"{residual['median_absolute'] / FEMTOFARAD:.3f} fF at the median, against a median target of "
        f"{residual['median_target'] / FEMTOFARAD:.3f} fF. The worst training net is {residual['worst_net']} "
        f"at {residual['worst'] / FEMTOFARAD:+.3f} fF.",
        "",
        "## Sample cells",
        "",
        "Each sample cell's nets are estimated from its schematic and compared by name with its own extraction. "
        "The error is the estimate minus the extracted value, and the median is taken on its magnitude. A net whose "
        "estimate is not positive gets no capacitor and counts as zero.",
        "",
    ]
    summaries = [(cell, cell_errors(rows)) for cell, rows in compared]
    pooled = [(f"{kit.short_name(cell)} {net}", estimate, target) for cell, rows in compared for net, estimate, target in rows]
    summaries.append(("all sample nets", cell_errors(pooled)))
    lines += [
        "| cell | nets | nets without capacitor | median error (fF) | worst error (fF) | worst net |",
        "|---|---|---|---|---|---|",
    ]
    for cell, found in summaries:
        lines.append(
            f"| {cell} | {found['nets']} | {found['unwritten']} | {found['median']:.3f} | "
            f"{found['worst'][0]:+.3f} | {found['worst'][1]} |"
        )
    lines += [
        "",
        "| cell | median error (%) | worst error (%) | worst net | its extracted capacitance (fF) |",
        "|---|---|---|---|---|",
    ]
    for cell, found in summaries:
        percent, net, extracted = found["worst_percent"]
        lines.append(f"| {cell} | {found['median_percent']:.1f} | {percent:+.1f} | {net} | {extracted:.3f} |")
    lines += ["", f"This report was written by `{command}`.", ""]
    return "\n".join(lines)


def report(estimate_path, extracted_paths, kit_name, command):
    coefficients = load(estimate_path)
    record = json.loads(Path(estimate_path).read_text())
    for key in ("nets", "training_cells", "residual"):
        if key not in record:
            raise EstimateError(f"{estimate_path}: the record has no {key}, so it was not written by {GENERATOR}")
    spice = kit.spice_path(kit_name)
    compared = []
    for path in extracted_paths:
        cell, text = read_subckt(path)
        if kit.short_name(cell) not in SAMPLE_CELLS:
            raise EstimateError(f"{path}: {cell} is not a sample cell")
        if cell in record["training_cells"]:
            raise EstimateError(f"{path}: {cell} was among the training cells")
        schematic = subcircuit.subckt_text(spice, cell)
        compared.append((cell, compare(schematic, text, coefficients, cell)))
    if not compared:
        raise EstimateError("no sample cell to report")
    return markdown(record, coefficients, compared, command)


def training_fragment():
    return f"# written by ebpulse.netlists.estimate training\nTRAINING_CELLS = {' '.join(TRAINING_CELLS)}\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(prog="ebpulse.netlists.estimate")
    commands = parser.add_subparsers(dest="action", required=True)
    fitting = commands.add_parser("fit", help="fit the coefficients on the extracted training cells")
    fitting.add_argument("extracted", nargs="+")
    fitting.add_argument("--output", required=True)
    reporting = commands.add_parser("report", help="error of the estimate on the sample cells' extractions")
    reporting.add_argument("extracted", nargs="+")
    reporting.add_argument("--estimate", required=True)
    reporting.add_argument("--output", required=True)
    reporting.add_argument("--kit", default=kit.KIT)
    reporting.add_argument("--command", help="command named in the report")
    commands.add_parser("training", help="print the training cells as a make variable")
    arguments = parser.parse_args(argv)
    if arguments.action == "training":
        print(training_fragment(), end="")
        return 0
    try:
        Path(arguments.output).unlink(missing_ok=True)
        if arguments.action == "fit":
            training = [read_subckt(path) for path in arguments.extracted]
            check_training_cells([cell for cell, _ in training])
            text = json.dumps(fit(training), indent=2) + "\n"
        else:
            command = arguments.command or "python -m ebpulse.netlists.estimate " + shlex.join(argv)
            text = report(arguments.estimate, arguments.extracted, arguments.kit, command)
        write_text(arguments.output, text)
    except (EstimateError, kit.KitError, subcircuit.NetlistError, OSError, KeyError, ValueError) as error:
        print(f"ebpulse.netlists.estimate: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
