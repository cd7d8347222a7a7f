import csv
import math
import sys
from pathlib import Path

from ebpulse import kit
from ebpulse.common import number, write_atomically
from ebpulse.views.liberty_cells import LOAD_VARIABLE, SECONDS, Cell, library_cells, read_library, value_at
from ebpulse.views.sdf_format import (
    CLOCK_ARCS,
    CONTROL_ARCS,
    EDGE_WORDS,
    OTHER,
    SDF_VERSION,
    CellEntry,
    Entry,
    Port,
    SdfError,
    sdf_name,
)
from ebpulse.views.verilog import MappingError, read_netlist, verilog_module

VENDOR = "ebpulse"
PROGRAM = "ebpulse.views.sdf"
DIVIDER = "/"
INDENT = "  "
HARNESS = "harness"
SLEW_HEADER = ["instance", "pin", "rise_transition", "fall_transition", "load"]
CONSTRAINT_EDGES = {"rise_constraint": "rise", "fall_constraint": "fall"}
PAIRED = {"setup": "hold", "recovery": "removal"}
SINGLE = {"setup": "SETUP", "hold": "HOLD", "recovery": "RECOVERY", "removal": "REMOVAL"}


# entries

def triple(value):
    return (number(value),) * 3


def single(keyword, ports, value, label):
    if value < 0:
        raise SdfError(
            f"{label}: {keyword} {' '.join(port.text() for port in ports)} would be {value:.10f},"
            " and SDF 3.0 allows a negative limit only in SETUPHOLD and RECREM"
        )
    return Entry(keyword, ports, (triple(value),))


def recovery_removal(ports, recovery, removal, label):
    if recovery < 0 or removal < 0:
        return [Entry("RECREM", ports, (triple(recovery), triple(removal)))]
    return [single("RECOVERY", ports, recovery, label), single("REMOVAL", ports, removal, label)]


def setup_hold(ports, setup, hold, label):
    return [Entry("SETUPHOLD", ports, (triple(setup), triple(hold)))]


def delay_entry(arc, slew_of, load_of, library, notes, label):
    if arc.kind in CLOCK_ARCS:
        edge = CLOCK_ARCS[arc.kind]
        port = Port(arc.related, EDGE_WORDS[edge])
        slews = {"rise": slew_of(arc.related, edge), "fall": slew_of(arc.related, edge)}
        outputs = ("rise", "fall")
    elif arc.kind in CONTROL_ARCS:
        output = CONTROL_ARCS[arc.kind]
        if arc.sense not in ("positive_unate", "negative_unate"):
            raise SdfError(f"{arc.where}: a {arc.kind} arc needs a positive_unate or negative_unate timing_sense")
        edge = output if arc.sense == "positive_unate" else OTHER[output]
        port = Port(arc.related, EDGE_WORDS[edge])
        slews = {output: slew_of(arc.related, edge)}
        outputs = (output,)
        for leftover in ("cell_rise", "cell_fall"):
            if leftover in arc.tables and leftover != f"cell_{output}":
                notes.add(
                    f"{leftover} of the {arc.kind} arc of {arc.pin} from {arc.related} in {label} gives no IOPATH value,"
                    f" as a {arc.kind} only {output}s {arc.pin}, and is left out"
                )
    elif arc.kind == "combinational":
        port = Port(arc.related)
        if arc.sense == "positive_unate":
            slews = {"rise": slew_of(arc.related, "rise"), "fall": slew_of(arc.related, "fall")}
        elif arc.sense == "negative_unate":
            slews = {"rise": slew_of(arc.related, "fall"), "fall": slew_of(arc.related, "rise")}
        elif arc.sense == "non_unate":
            larger = max(slew_of(arc.related, "rise"), slew_of(arc.related, "fall"))
            slews = {"rise": larger, "fall": larger}
        else:
            raise SdfError(f"{arc.where}: a combinational arc needs a timing_sense")
        outputs = ("rise", "fall")
    else:
        raise SdfError(f"{arc.where}: timing_type {arc.kind} has no IOPATH form in ebpulse")
    values = []
    for output in ("rise", "fall"):
        table = arc.tables.get(f"cell_{output}")
        if output not in outputs or table is None:
            values.append(None)
            continue
        point = {"input_net_transition": slews[output], LOAD_VARIABLE: load_of(arc.pin)}
        values.append(triple(value_at(table, point, library)))
    if values == [None, None]:
        return None
    return Entry("IOPATH", (port, Port(arc.pin)), tuple(values))


def check_entries(cell, slew_of, library, notes, label):
    order = []
    limits = {}
    for arc in cell.arcs:
        kind = arc.kind
        if kind.startswith("non_seq_"):
            notes.add(f"{kind} of {arc.pin} against {arc.related} in {label} has no SDF check and is left out")
            continue
        if kind == "min_pulse_width":
            family, related_edge = "width", None
        else:
            family, _, suffix = kind.rpartition("_")
            if family not in SINGLE or suffix not in ("rising", "falling"):
                raise SdfError(f"{arc.where}: timing_type {kind} has no SDF check in ebpulse")
            related_edge = "rise" if suffix == "rising" else "fall"
        for table_name, table in arc.tables.items():
            edge = CONSTRAINT_EDGES.get(table_name)
            if edge is None:
                raise SdfError(f"{table.where}: a {kind} group holds {table_name}")
            if family == "width":
                # the pulse's own pin stands on both axes of a min_pulse_width table
                slew = slew_of(arc.pin, edge)
                point = {"related_pin_transition": slew, "constrained_pin_transition": slew}
                key = (arc.pin, edge, None, None, "width")
            else:
                point = {
                    "related_pin_transition": slew_of(arc.related, related_edge),
                    "constrained_pin_transition": slew_of(arc.pin, edge),
                }
                key = (arc.pin, edge, arc.related, related_edge, "recovery" if family in ("recovery", "removal") else "setup")
            if key not in limits:
                limits[key] = {}
                order.append(key)
            if family in limits[key]:
                raise SdfError(f"{table.where}: a second {kind} {table_name} of {arc.pin} against {arc.related}")
            limits[key][family] = value_at(table, point, library)
    entries = []
    for key in order:
        pin, edge, related, related_edge, kind = key
        found = limits[key]
        if kind == "width":
            entries.append(single("WIDTH", (Port(pin, EDGE_WORDS[edge]),), found["width"], label))
            continue
        ports = (Port(pin, EDGE_WORDS[edge]), Port(related, EDGE_WORDS[related_edge]))
        first, second = kind, PAIRED[kind]
        if first in found and second in found:
            joined = recovery_removal if kind == "recovery" else setup_hold
            entries.extend(joined(ports, found[first], found[second], label))
            continue
        for family in (first, second):
            if family not in found:
                continue
            if found[family] < 0:
                # a negative limit whose partner is not written goes into the pair with the partner's value empty
                keyword = "RECREM" if kind == "recovery" else "SETUPHOLD"
                values = (triple(found[family]), None) if family == first else (None, triple(found[family]))
                entries.append(Entry(keyword, ports, values))
            else:
                entries.append(single(SINGLE[family], ports, found[family], label))
    return entries


def cell_entry(cell, instance, slew_of, load_of, library, notes, label):
    delays = []
    taken = {}
    for arc in cell.arcs:
        if arc.pin not in cell.directions or cell.directions[arc.pin] != "output":
            continue
        entry = delay_entry(arc, slew_of, load_of, library, notes, label)
        if entry is None:
            continue
        key = tuple(entry.ports)
        if key in taken:
            raise SdfError(f"{arc.where}: a second timing group gives IOPATH {' '.join(port.text() for port in key)} as {taken[key]} does")
        taken[key] = arc.where
        delays.append(entry)
    checks = check_entries(
        Cell(cell.name, cell.directions, [arc for arc in cell.arcs if cell.directions.get(arc.pin) == "input"]),
        slew_of, library, notes, label,
    )
    return CellEntry(cell.name, sdf_name(instance), delays, checks)


# writing

def header_entries(design, timescale):
    return [
        ("SDFVERSION", f'"{SDF_VERSION}"'),
        ("DESIGN", f'"{design}"'),
        ("VENDOR", f'"{VENDOR}"'),
        ("PROGRAM", f'"{PROGRAM}"'),
        ("DIVIDER", DIVIDER),
        ("TIMESCALE", timescale),
    ]


def render(command, header, cells):
    lines = [f"// Generated by {command}", "(DELAYFILE"]
    lines.extend(f"{INDENT}({keyword} {value})" for keyword, value in header)
    for cell in cells:
        lines.append(f"{INDENT}(CELL")
        lines.append(f'{INDENT * 2}(CELLTYPE "{cell.celltype}")')
        lines.append(f"{INDENT * 2}(INSTANCE {cell.instance})")
        if cell.delays:
            lines.extend([f"{INDENT * 2}(DELAY", f"{INDENT * 3}(ABSOLUTE"])
            lines.extend(f"{INDENT * 4}{entry.text()}" for entry in cell.delays)
            lines.extend([f"{INDENT * 3})", f"{INDENT * 2})"])
        if cell.checks:
            lines.append(f"{INDENT * 2}(TIMINGCHECK")
            lines.extend(f"{INDENT * 3}{entry.text()}" for entry in cell.checks)
            lines.append(f"{INDENT * 2})")
        lines.append(f"{INDENT})")
    lines.append(")")
    return "\n".join(lines) + "\n"


def write_files(files):
    write_atomically([(Path(path), text) for path, text in files], SdfError)


def print_notes(notes):
    for note in sorted(notes):
        print(f"ebpulse.views.sdf: note: {note}", file=sys.stderr)


# netlists

def read_module(path, top, what="netlist"):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise SdfError(f"missing {what}: {path}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise SdfError(f"cannot read {what} {path}: {error}") from None
    try:
        modules = read_netlist(text, path)
    except MappingError as error:
        raise SdfError(str(error)) from None
    if top not in modules:
        raise SdfError(f"{path}: no module {top}")
    module = modules[top]
    names = {}
    for instance in module.instances:
        if instance.name in names:
            raise SdfError(f"instance {instance.name} is written twice", path, instance.line)
        names[instance.name] = instance
    return module


def harness_text(command, library, names):
    ports = []
    instances = []
    seen = set()
    for name in names:
        cell = library.cells[name]
        connections = []
        for direction in ("input", "output"):
            for pin, pin_direction in cell.directions.items():
                if pin_direction != direction:
                    continue
                port = f"{name}_{pin}"
                if port in seen:
                    raise SdfError(f"harness port {port} would be made twice")
                seen.add(port)
                ports.append((port, direction))
                connections.append((pin, port))
        instances.append((name, name, sorted(connections)))
    return verilog_module(command, HARNESS, ports, instances)


def write_harness(liberty, output, cells, command):
    names = list(dict.fromkeys(kit.full_name(cell) for cell in cells))
    library = read_library(liberty, names)
    write_files([(output, harness_text(command, library, names))])


# per-cell views

def check_pins(instance, cell, where):
    connected = set(instance.connections)
    pins = set(cell.directions)
    if connected != pins:
        missing = ", ".join(sorted(pins - connected)) or "none"
        extra = ", ".join(sorted(connected - pins)) or "none"
        raise SdfError(
            f"instance {instance.name} of {cell.name} leaves pins unconnected ({missing})"
            f" or connects pins that the library's cell lacks ({extra})",
            where, instance.line,
        )


def write_cells(liberty, harness, slew, load, output, command):
    slew = finite(slew, "--slew")
    load = finite(load, "--load")
    module = read_module(harness, HARNESS, "harness")
    try:
        listed = library_cells(liberty)
    except MappingError as error:
        raise SdfError(str(error)) from None
    library = read_library(liberty, {instance.cell for instance in module.instances if instance.cell in listed})
    output = Path(output)
    notes = set()
    by_cell = {}
    for instance in module.instances:
        if instance.cell not in library.cells:
            notes.add(f"{library.path} has no {instance.cell}, so {output / 'harness.v'} leaves out its instance")
            continue
        if instance.cell in by_cell:
            raise SdfError(f"a second instance of {instance.cell}, where the harness holds one of each cell", harness, instance.line)
        check_pins(instance, library.cells[instance.cell], harness)
        by_cell[instance.cell] = instance
    unplaced = [name for name in listed if name not in by_cell]
    if unplaced:
        notes.add(f"cells of {library.path} without an instance in {harness} get no SDF: {', '.join(unplaced)}")
    if not by_cell:
        raise SdfError(f"{harness}: no instance of a cell of {library.path}")
    time = slew * SECONDS["ns"] / library.time_seconds
    capacitance = load * SECONDS["pf"] / library.capacitance_farads
    timescale = library.time_unit
    files = []
    for name, instance in by_cell.items():
        entry = cell_entry(
            library.cells[name], instance.name, lambda pin, edge: time, lambda pin: capacitance, library, notes, name
        )
        files.append((output / f"{name}.sdf", render(command, header_entries(module.name, timescale), [entry])))
    ports = []
    kept = set()
    for instance in by_cell.values():
        kept.update(instance.connections.values())
    for port in module.ports:
        if port in kept:
            declared = module.declarations.get(port)
            if declared is None or declared[0] not in ("input", "output"):
                raise SdfError(f"{harness}: port {port} has no input or output declaration")
            ports.append((port, declared[0]))
    missing = kept - {port for port, _ in ports}
    if missing:
        raise SdfError(f"{harness}: nets {', '.join(sorted(missing))} are not ports of {module.name}")
    instances = [(cell, instance.name, sorted(instance.connections.items())) for cell, instance in by_cell.items()]
    files.append((output / "harness.v", verilog_module(command, module.name, ports, instances)))
    write_files(files)
    print_notes(notes)
    return [path for path, _ in files]


def finite(value, what):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise SdfError(f"{what} {value!r} is not a number") from None
    if not math.isfinite(value) or value < 0:
        raise SdfError(f"{what} {value!r} is not a finite non-negative number")
    return value


# design view

def read_slews(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise SdfError(f"missing slews file: {path}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise SdfError(f"cannot read slews file {path}: {error}") from None
    rows = list(csv.reader(text.splitlines()))
    if not rows or rows[0] != SLEW_HEADER:
        raise SdfError(f"missing header {','.join(SLEW_HEADER)}", path, 1)
    found = {}
    for line, row in enumerate(rows[1:], start=2):
        if len(row) != len(SLEW_HEADER):
            raise SdfError(f"row holds {len(row)} fields, not {len(SLEW_HEADER)}", path, line)
        instance, pin = row[0], row[1]
        if (instance, pin) in found:
            raise SdfError(f"pin {pin} of {instance} is given twice", path, line)
        values = {}
        for name, written in zip(SLEW_HEADER[2:], row[2:]):
            if not written.strip():
                values[name] = None
                continue
            try:
                values[name] = finite(written, name)
            except SdfError as error:
                raise SdfError(error.message, path, line) from None
        found[(instance, pin)] = (line, values)
    if not found:
        raise SdfError("no rows", path, 2)
    return found


def write_design(liberty, netlist, top, slews_path, output, command):
    module = read_module(netlist, top)
    library = read_library(liberty, {instance.cell for instance in module.instances})
    slews = read_slews(slews_path)
    named = {instance.name for instance in module.instances}
    for (instance, pin), (line, _) in slews.items():
        if instance not in named:
            raise SdfError(f"instance {instance} is not in {netlist}", slews_path, line)
    listed = {instance for instance, _ in slews}
    time = SECONDS["ns"] / library.time_seconds
    capacitance = SECONDS["pf"] / library.capacitance_farads
    notes = set()
    entries = []
    for instance in module.instances:
        if instance.cell not in library.cells:
            raise SdfError(f"instance {instance.name} is of {instance.cell}, which {library.path} lacks", netlist, instance.line)
        if instance.name not in listed:
            raise SdfError(f"{slews_path}: instance {instance.name} of {netlist} is missing")

        def row(pin, name=instance.name):
            if (name, pin) not in slews:
                raise SdfError(f"{slews_path}: pin {pin} of instance {name} is missing")
            return slews[(name, pin)][1]

        def slew_of(pin, edge, name=instance.name):
            value = row(pin)[f"{edge}_transition"]
            if value is None:
                raise SdfError(f"pin {pin} of {name} has no {edge}_transition", slews_path, slews[(name, pin)][0])
            return value * time

        def load_of(pin, name=instance.name):
            value = row(pin)["load"]
            if value is None:
                raise SdfError(f"output {pin} of {name} has no load", slews_path, slews[(name, pin)][0])
            return value * capacitance

        cell = library.cells[instance.cell]
        entries.append(cell_entry(cell, instance.name, slew_of, load_of, library, notes, f"{instance.name} ({instance.cell})"))
    if not entries:
        raise SdfError(f"{netlist}: module {top} holds no instance")
    write_files([(output, render(command, header_entries(top, library.time_unit), entries))])
    print_notes(notes)
