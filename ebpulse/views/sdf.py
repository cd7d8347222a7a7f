import argparse
import csv
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from ebpulse import conventions, kit
from ebpulse.characterise import tables
from ebpulse.common import number, write_atomically
from ebpulse.design.mapping import MappingError, library_cells, read_netlist

SDF_VERSION = "3.0"
VENDOR = "ebpulse"
PROGRAM = "ebpulse.views.sdf"
DIVIDER = "/"
INDENT = "  "
HARNESS = "harness"
SCRIPT = Path(__file__).resolve().parent.parent.parent / "sta" / "read_sdf.tcl"
MARKER = "ebpulse.views.sdf: read-back done"
SLEW_HEADER = ["instance", "pin", "rise_transition", "fall_transition", "load"]
SECONDS = {"ns": 1e-9, "pf": 1e-12}

EDGE_WORDS = {"rise": "posedge", "fall": "negedge"}
WORD_EDGES = {word: edge for edge, word in EDGE_WORDS.items()}
OTHER = {"rise": "fall", "fall": "rise"}
CONSTRAINT_EDGES = {"rise_constraint": "rise", "fall_constraint": "fall"}
CLOCK_ARCS = {"rising_edge": "rise", "falling_edge": "fall"}
CONTROL_ARCS = {"preset": "rise", "clear": "fall"}
DELAY_KINDS = {*CLOCK_ARCS, *CONTROL_ARCS, "combinational"}
PAIRED = {"setup": "hold", "recovery": "removal"}
SINGLE = {"setup": "SETUP", "hold": "HOLD", "recovery": "RECOVERY", "removal": "REMOVAL"}
SINGLE_CHECKS = ("SETUP", "HOLD", "RECOVERY", "REMOVAL", "WIDTH")
PAIR_CHECKS = {"SETUPHOLD": ("setup", "hold"), "RECREM": ("recovery", "removal")}
CHECK_FAMILIES = {"SETUP": "setup", "HOLD": "hold", "RECOVERY": "recovery", "REMOVAL": "removal"}
LOAD_VARIABLE = "total_output_net_capacitance"
HEADER_KEYWORDS = ("SDFVERSION", "DESIGN", "DATE", "VENDOR", "PROGRAM", "VERSION", "DIVIDER", "TIMESCALE")
QUOTED_HEADERS = ("SDFVERSION", "DESIGN", "DATE", "VENDOR", "PROGRAM", "VERSION")
TIMESCALE = re.compile(r"^(1|10|100)(?:\.0*)?(us|ns|ps)$")
NUMBER = re.compile(r"^[-+]?(?:\d+(?:\.\d*)?|\.\d+)$")
VERILOG_NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_$]*$")
PLAIN = re.compile(r"[A-Za-z0-9_]")
TOKEN = re.compile(
    r'(?P<space>\s+)|(?P<comment>//[^\n]*|/\*.*?\*/)|(?P<open>\()|(?P<close>\))|(?P<string>"[^"\n]*")'
    r'|(?P<atom>(?:\\[^\n]|[^\s()"\\/]|/(?![/*]))+)',
    re.DOTALL,
)


class SdfError(Exception):
    def __init__(self, message, path=None, line=None):
        super().__init__(message)
        self.message = message
        self.path = path
        self.line = line

    def __str__(self):
        if self.path is None:
            return self.message
        return f"{self.path}:{self.line if self.line is not None else 0}: {self.message}"


# names

def sdf_name(name):
    return "".join(character if PLAIN.fullmatch(character) else "\\" + character for character in name)


def canonical(written):
    """An SDF identifier with the escapes of letters, digits and underscores dropped, as such escapes change nothing."""
    result = []
    position = 0
    while position < len(written):
        character = written[position]
        if character == "\\" and position + 1 < len(written):
            escaped = written[position + 1]
            result.append(escaped if PLAIN.fullmatch(escaped) else "\\" + escaped)
            position += 2
            continue
        result.append(character)
        position += 1
    return "".join(result)


def verilog_name(name):
    return name if VERILOG_NAME.match(name) else f"\\{name} "


def command_text(words):
    return "python -m ebpulse.views.sdf " + " ".join(kit.shown(word) for word in words)


# liberty

@dataclass
class Table:
    variables: tuple
    index_1: list
    index_2: list
    values: list
    where: str


@dataclass
class Arc:
    pin: str
    related: str
    kind: str
    sense: str
    tables: dict
    where: str


@dataclass
class Cell:
    name: str
    directions: dict
    arcs: list


@dataclass
class Library:
    path: Path
    time_unit: str
    time_seconds: float
    capacitance_farads: float
    cells: dict


def read_library(path, names):
    path = Path(path)
    try:
        library, _ = conventions.read_liberty(path, names)
    except conventions.ConventionsError as error:
        raise SdfError(str(error)) from None
    try:
        units, factors = conventions.units(library)
        lookup = conventions.templates(library)
        found = [conventions.group_name(group, "library") for group in library.get_groups("cell")]
        missing = sorted(set(names) - set(found))
        if missing:
            raise conventions.LibertyProblem(f"the library has no cell {', '.join(missing)}")
        cells = {name: library_cell(conventions.cell_structure(library, name, lookup), name, lookup, path) for name in found}
    except conventions.LibertyProblem as problem:
        raise SdfError(f"{path}: {problem}") from None
    return Library(path, units["time_unit"], factors["time_unit_seconds"], factors["capacitance_unit_farads"], cells)


def library_cell(structure, name, lookup, path):
    directions = {}
    arcs = []
    for pin in structure["pins"]:
        direction = pin["attributes"]["direction"]
        if direction not in ("input", "output"):
            raise SdfError(f"{path}: pin {pin['name']} of {name} is {direction}, and ebpulse writes SDF for inputs and outputs only")
        directions[pin["name"]] = direction
        for timing in pin["timing"]:
            kind = timing["timing_type"] or "combinational"
            where = f"{kind} of {pin['name']} against {timing['related_pin']} in {name} of {path}"
            found = {}
            for table_name, table in timing["tables"].items():
                variables = ()
                if table["template"] != conventions.SCALAR_TEMPLATE:
                    template = lookup[table["template"]]
                    variables = (template["variable_1"], template.get("variable_2"))
                found[table_name] = Table(variables, table["index_1"], table["index_2"], table["values"], f"{table_name} of {where}")
            for related in timing["related_pin"].split():
                arcs.append(Arc(pin["name"], related, kind, timing["timing_sense"], found, where))
    return Cell(name, directions, arcs)


def unit_label(variable, library):
    if variable == LOAD_VARIABLE:
        return "pF" if library.capacitance_farads == SECONDS["pf"] else "fF"
    return library.time_unit.removeprefix("1")


def value_at(table, point, library):
    if not table.variables:
        return table.values[0][0]
    coordinates = []
    for variable, index, axis in zip(table.variables, (table.index_1, table.index_2), ("index_1", "index_2")):
        if index is None:
            break
        if variable not in point:
            raise SdfError(f"{table.where}: its {axis} is {variable}, which ebpulse does not look up")
        value = point[variable]
        if not index[0] <= value <= index[-1]:
            unit = unit_label(variable, library)
            raise SdfError(
                f"{table.where}: {variable} {value:.6g} {unit} lies outside the table's {axis},"
                f" {index[0]:g} to {index[-1]:g} {unit}, and ebpulse does not extrapolate"
            )
        coordinates.append(value)
    try:
        return tables.interpolate(table.index_1, table.index_2, table.values, *coordinates)
    except tables.TableError as error:
        raise SdfError(f"{table.where}: {error}") from None


# entries

@dataclass(frozen=True)
class Port:
    pin: str
    edge: str = None

    def text(self):
        return f"({self.edge} {self.pin})" if self.edge else self.pin


@dataclass
class Entry:
    keyword: str
    ports: tuple
    values: tuple
    line: int = 0

    def text(self):
        ports = " ".join(port.text() for port in self.ports)
        values = " ".join("()" if value is None else f"({':'.join(value)})" for value in self.values)
        return f"({self.keyword} {ports} {values})"


@dataclass
class CellEntry:
    celltype: str
    instance: str
    delays: list = field(default_factory=list)
    checks: list = field(default_factory=list)
    line: int = 0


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


def verilog_module(command, name, ports, instances):
    lines = [f"/* Generated by {command} */", "", f"module {verilog_name(name)}({', '.join(verilog_name(port) for port, _ in ports)});"]
    for port, direction in ports:
        lines.append(f"  {direction} {verilog_name(port)};")
        lines.append(f"  wire {verilog_name(port)};")
    for cell, instance, connections in instances:
        lines.append(f"  {verilog_name(cell)} {verilog_name(instance)} (")
        written = [f"    .{pin}({verilog_name(net)})" for pin, net in connections]
        lines.append(",\n".join(written))
        lines.append("  );")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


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


# reading

@dataclass
class Token:
    text: str
    line: int
    quoted: bool = False


@dataclass
class Group:
    line: int
    items: list = field(default_factory=list)


@dataclass
class SdfFile:
    path: Path
    header: list
    lines: dict
    cells: list


def tokens(text, path):
    position = 0
    line = 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if match is None:
            rest = text[position:]
            if rest.startswith("/*"):
                raise SdfError("a comment has no end, so the file is truncated", path, line)
            if rest.startswith('"'):
                raise SdfError("a string has no closing quote", path, line)
            raise SdfError(f"unexpected character {rest[0]!r}", path, line)
        kind = match.lastgroup
        if kind == "open" or kind == "close":
            yield kind, Token(match.group(), line)
        elif kind == "string":
            yield "atom", Token(match.group()[1:-1], line, quoted=True)
        elif kind == "atom":
            yield "atom", Token(match.group(), line)
        line += match.group().count("\n")
        position = match.end()


def tree(text, path):
    stack = []
    top = []
    for kind, token in tokens(text, path):
        if kind == "open":
            stack.append(Group(token.line))
        elif kind == "close":
            if not stack:
                raise SdfError("a closing parenthesis has nothing to close", path, token.line)
            group = stack.pop()
            (stack[-1].items if stack else top).append(group)
        elif stack:
            stack[-1].items.append(token)
        else:
            raise SdfError(f"{token.text!r} stands outside DELAYFILE", path, token.line)
    if stack:
        lines = text.count("\n") + (0 if text.endswith("\n") else 1)
        inner = stack[-1]
        name = inner.items[0].text if inner.items and isinstance(inner.items[0], Token) else "a group"
        raise SdfError(f"the file ends inside {name}, opened at line {inner.line}, so the file is truncated", path, lines)
    if len(top) != 1:
        raise SdfError("the file holds no DELAYFILE" if not top else "a second group follows DELAYFILE", path, top[1].line if top else 1)
    return top[0]


def keyword(group, path):
    if not group.items or not isinstance(group.items[0], Token) or group.items[0].quoted:
        raise SdfError("a group has no keyword", path, group.line)
    return group.items[0].text


def arguments(group, path, wanted):
    found = group.items[1:]
    if len(found) != wanted:
        raise SdfError(f"{keyword(group, path)} holds {len(found)} items, not {wanted}", path, group.line)
    return found


def atom(item, path, line, what):
    if not isinstance(item, Token) or item.quoted:
        raise SdfError(f"{what} is not a name", path, line)
    return item.text


def string(item, path, line, what):
    if not isinstance(item, Token) or not item.quoted:
        raise SdfError(f"{what} is not a quoted string", path, line)
    return item.text


def port(item, path, line):
    if isinstance(item, Token):
        return Port(canonical(atom(item, path, line, "a port")))
    edge = keyword(item, path)
    if edge not in WORD_EDGES:
        raise SdfError(f"port {edge} ... is neither a posedge nor a negedge port, the only kinds that ebpulse reads", path, item.line)
    pin = arguments(item, path, 1)[0]
    return Port(canonical(atom(pin, path, item.line, "an edge's port")), edge)


def value(item, path):
    if not isinstance(item, Group):
        raise SdfError(f"{item.text!r} stands where a value in parentheses belongs", path, item.line)
    if not item.items:
        return None
    if len(item.items) != 1 or not isinstance(item.items[0], Token) or item.items[0].quoted:
        raise SdfError("a value is not a number or a triple of numbers", path, item.line)
    parts = tuple(item.items[0].text.split(":"))
    if len(parts) not in (1, 3) or not all(NUMBER.match(part) for part in parts):
        raise SdfError(f"value {item.items[0].text!r} is not a plain decimal or a triple of plain decimals", path, item.line)
    return parts


def entry(group, path, shapes):
    name = keyword(group, path)
    if name not in shapes:
        raise SdfError(f"{name} is not a construct that ebpulse reads here", path, group.line)
    ports, values = shapes[name]
    items = group.items[1:]
    if name == "IOPATH":
        if not 3 <= len(items) <= 4:
            raise SdfError(f"IOPATH holds {len(items)} items, where ebpulse reads two ports and one or two values", path, group.line)
        values = len(items) - 2
    elif len(items) != ports + values:
        raise SdfError(f"{name} holds {len(items)} items, not {ports + values}", path, group.line)
    found_ports = tuple(port(item, path, group.line) for item in items[:ports])
    if name == "IOPATH" and found_ports[1].edge is not None:
        raise SdfError("an IOPATH output carries an edge", path, group.line)
    found_values = tuple(value(item, path) for item in items[ports:])
    return Entry(name, found_ports, found_values, group.line)


DELAY_ENTRIES = {"IOPATH": (2, None)}
CHECK_ENTRIES = {
    "SETUPHOLD": (2, 2), "RECREM": (2, 2), "SETUP": (2, 1), "HOLD": (2, 1),
    "RECOVERY": (2, 1), "REMOVAL": (2, 1), "WIDTH": (1, 1),
}


def cell_group(group, path):
    items = group.items[1:]
    heads = [keyword(item, path) if isinstance(item, Group) else None for item in items]
    if heads[:2] != ["CELLTYPE", "INSTANCE"]:
        raise SdfError("a CELL does not begin with CELLTYPE and INSTANCE", path, group.line)
    celltype = string(arguments(items[0], path, 1)[0], path, items[0].line, "CELLTYPE")
    instance_items = items[1].items[1:]
    if len(instance_items) != 1:
        raise SdfError("INSTANCE names no single instance, while ebpulse writes one name in each CELL", path, items[1].line)
    instance = atom(instance_items[0], path, items[1].line, "INSTANCE")
    if instance == "*":
        raise SdfError("INSTANCE * is a wildcard, which ebpulse does not read", path, items[1].line)
    cell = CellEntry(celltype, canonical(instance), line=items[1].line)
    for item, head in zip(items[2:], heads[2:]):
        if head == "DELAY":
            for inner in item.items[1:]:
                if not isinstance(inner, Group) or keyword(inner, path) != "ABSOLUTE":
                    raise SdfError("DELAY holds something other than ABSOLUTE, which ebpulse does not read", path, item.line)
                for delay in inner.items[1:]:
                    if not isinstance(delay, Group):
                        raise SdfError(f"{delay.text!r} stands where a delay entry belongs", path, delay.line)
                    cell.delays.append(entry(delay, path, DELAY_ENTRIES))
        elif head == "TIMINGCHECK":
            for check in item.items[1:]:
                if not isinstance(check, Group):
                    raise SdfError(f"{check.text!r} stands where a timing check belongs", path, check.line)
                cell.checks.append(entry(check, path, CHECK_ENTRIES))
        else:
            raise SdfError(f"a CELL holds {head or repr(item.text)}, where ebpulse reads DELAY and TIMINGCHECK", path, item.line)
    return cell


def read_sdf(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise SdfError("missing SDF file", path, 0) from None
    except (OSError, UnicodeDecodeError) as error:
        raise SdfError(f"cannot read SDF file: {error}", path, 0) from None
    top = tree(text, path)
    if keyword(top, path) != "DELAYFILE":
        raise SdfError(f"the file's group is {keyword(top, path)}, not DELAYFILE", path, top.line)
    header = []
    lines = {}
    cells = []
    for item in top.items[1:]:
        if not isinstance(item, Group):
            raise SdfError(f"{item.text!r} stands where a header entry or CELL belongs", path, item.line)
        name = keyword(item, path)
        if name == "CELL":
            cells.append(cell_group(item, path))
            continue
        if cells:
            raise SdfError(f"header entry {name} follows a CELL", path, item.line)
        if name not in HEADER_KEYWORDS:
            raise SdfError(f"{name} is not a header entry that ebpulse reads", path, item.line)
        if any(name == seen for seen, _ in header):
            raise SdfError(f"header entry {name} is given twice", path, item.line)
        if not header and name != "SDFVERSION":
            raise SdfError("the file does not begin with SDFVERSION", path, item.line)
        header.append((name, header_value(item, name, path)))
        lines[name] = item.line
    if not header:
        raise SdfError("DELAYFILE holds no header", path, top.line)
    if header[0][1] != f'"{SDF_VERSION}"':
        raise SdfError(f"SDFVERSION is {header[0][1]}, not \"{SDF_VERSION}\"", path, top.line)
    if "TIMESCALE" not in dict(header):
        raise SdfError("the header has no TIMESCALE", path, top.line)
    return SdfFile(path, header, lines, cells)


def header_value(group, name, path):
    items = group.items[1:]
    if name in QUOTED_HEADERS:
        if len(items) != 1:
            raise SdfError(f"{name} holds {len(items)} items, not one string", path, group.line)
        return f'"{string(items[0], path, group.line, name)}"'
    texts = [atom(item, path, group.line, name) for item in items]
    if name == "DIVIDER":
        if texts not in (["/"], ["."]):
            raise SdfError(f"DIVIDER is {' '.join(texts)!r}, neither / nor .", path, group.line)
        return texts[0]
    joined = "".join(texts)
    if not TIMESCALE.match(joined):
        raise SdfError(f"TIMESCALE {' '.join(texts)!r} is not 1, 10 or 100 us, ns or ps", path, group.line)
    return joined


# checking

def value_parts(values):
    return [float(part) for value in values if value is not None for part in value]


def delay_transitions(arc):
    """The (input edge, output edge) pairs that a delay arc gives a value for."""
    found = set()
    for output in ("rise", "fall"):
        if f"cell_{output}" not in arc.tables:
            continue
        if arc.kind in CLOCK_ARCS:
            found.add((CLOCK_ARCS[arc.kind], output))
        elif arc.kind in CONTROL_ARCS:
            if CONTROL_ARCS[arc.kind] == output and arc.sense in ("positive_unate", "negative_unate"):
                found.add((output if arc.sense == "positive_unate" else OTHER[output], output))
        elif arc.kind == "combinational":
            if arc.sense in ("positive_unate", "non_unate"):
                found.add((output, output))
            if arc.sense in ("negative_unate", "non_unate"):
                found.add((OTHER[output], output))
    return found


def edges(port):
    return {WORD_EDGES[port.edge]} if port.edge else {"rise", "fall"}


def liberty_pin(cell, port, path, line):
    for pin in cell.directions:
        if sdf_name(pin) == port.pin:
            return pin
    raise SdfError(f"{cell.name} has no pin {port.pin}", path, line)


def check_delay(cell, delay, path):
    source = liberty_pin(cell, delay.ports[0], path, delay.line)
    output = liberty_pin(cell, delay.ports[1], path, delay.line)
    given = set()
    for arc in cell.arcs:
        if arc.pin == output and arc.related == source and arc.kind in DELAY_KINDS:
            given |= delay_transitions(arc)
    slots = ("rise", "fall") if len(delay.values) == 2 else (None,)
    for slot, written in zip(slots, delay.values):
        if written is None:
            continue
        outputs = ("rise", "fall") if slot is None else (slot,)
        for output_edge in outputs:
            if not any((edge, output_edge) in given for edge in edges(delay.ports[0])):
                raise SdfError(
                    f"{delay.keyword} {delay.ports[0].text()} {delay.ports[1].text()} gives {output} a {output_edge} delay,"
                    f" which no Liberty arc of {cell.name} gives",
                    path, delay.line,
                )


def check_timing(cell, check, path):
    if check.keyword in SINGLE_CHECKS:
        for part in value_parts(check.values):
            if part < 0:
                raise SdfError(
                    f"{check.keyword} {' '.join(port.text() for port in check.ports)} has the negative limit {part:g},"
                    " and SDF 3.0 allows a negative limit only in SETUPHOLD and RECREM",
                    path, check.line,
                )
    constrained = check.ports[0]
    pin = liberty_pin(cell, constrained, path, check.line)
    if check.keyword == "WIDTH":
        wanted = {f"{edge}_constraint" for edge in edges(constrained)}
        if not any(arc.kind == "min_pulse_width" and arc.pin == pin and wanted & set(arc.tables) for arc in cell.arcs):
            raise SdfError(
                f"WIDTH {constrained.text()} has no min_pulse_width {' or '.join(sorted(wanted))} of {pin} in {cell.name}",
                path, check.line,
            )
        return
    related = check.ports[1]
    related_pin = liberty_pin(cell, related, path, check.line)
    if check.keyword in PAIR_CHECKS:
        families = [family for family, value in zip(PAIR_CHECKS[check.keyword], check.values) if value is not None]
    else:
        families = [CHECK_FAMILIES[check.keyword]]
    if not families:
        raise SdfError(f"{check.keyword} {constrained.text()} {related.text()} carries no value", path, check.line)
    for family in families:
        kinds = {f"{family}_{'rising' if edge == 'rise' else 'falling'}" for edge in edges(related)}
        wanted = {f"{edge}_constraint" for edge in edges(constrained)}
        if not any(arc.kind in kinds and arc.pin == pin and arc.related == related_pin and wanted & set(arc.tables) for arc in cell.arcs):
            raise SdfError(
                f"{check.keyword} {constrained.text()} {related.text()} has no {' or '.join(sorted(kinds))}"
                f" {' or '.join(sorted(wanted))} of {pin} against {related_pin} in {cell.name}",
                path, check.line,
            )


def check_files(liberty, netlist, top, paths):
    module = read_module(netlist, top)
    library = read_library(liberty, {instance.cell for instance in module.instances})
    instances = {sdf_name(instance.name): instance for instance in module.instances}
    failures = []
    for path in paths:
        try:
            written = read_sdf(path)
            design = dict(written.header).get("DESIGN")
            if design is not None and design != f'"{top}"':
                raise SdfError(f"DESIGN is {design}, while the netlist's top is {top}", path, written.lines["DESIGN"])
            for written_cell in written.cells:
                instance = instances.get(written_cell.instance)
                if instance is None:
                    raise SdfError(f"instance {written_cell.instance} is not in {netlist} (module {top})", path, written_cell.line)
                if instance.cell != written_cell.celltype:
                    raise SdfError(
                        f"CELLTYPE is {written_cell.celltype}, while instance {written_cell.instance} of {netlist} is a {instance.cell}",
                        path, written_cell.line,
                    )
                cell = library.cells[instance.cell]
                for delay in written_cell.delays:
                    check_delay(cell, delay, path)
                for check in written_cell.checks:
                    check_timing(cell, check, path)
        except SdfError as error:
            failures.append(error)
    return failures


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


# read-back

def run_sta(environment, log):
    try:
        process = subprocess.run(
            ["sta", "-no_init", "-no_splash", "-exit", str(SCRIPT)], env=environment, stdin=subprocess.DEVNULL,
            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
        )
    except FileNotFoundError:
        raise SdfError("OpenSTA (sta) is not on PATH") from None
    return process.returncode, process.stdout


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
    returncode, output = run_sta(environment, log)
    log.write_text(output)
    lines = output.splitlines()
    complaint = next((line for line in lines if "Warning" in line or "Error" in line), None)
    if returncode != 0:
        raise SdfError(f"OpenSTA read-back of {sdf} ended with exit status {returncode}: {complaint or 'no message'} (log {log})")
    if complaint is not None:
        raise SdfError(f"OpenSTA read-back of {sdf}: {complaint} (log {log})")
    if not lines or lines[-1] != MARKER:
        raise SdfError(f"OpenSTA read-back of {sdf} did not reach its last line {MARKER!r} (log {log})")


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
