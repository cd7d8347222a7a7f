import re
from dataclasses import dataclass, field
from pathlib import Path

from ebpulse.views.liberty_cells import read_library
from ebpulse.views.sdf_format import (
    CLOCK_ARCS,
    CONTROL_ARCS,
    OTHER,
    SDF_VERSION,
    WORD_EDGES,
    CellEntry,
    Entry,
    Port,
    SdfError,
    canonical,
    sdf_name,
)
from ebpulse.views.sdf_writer import read_module

DELAY_KINDS = {*CLOCK_ARCS, *CONTROL_ARCS, "combinational"}
SINGLE_CHECKS = ("SETUP", "HOLD", "RECOVERY", "REMOVAL", "WIDTH")
PAIR_CHECKS = {"SETUPHOLD": ("setup", "hold"), "RECREM": ("recovery", "removal")}
CHECK_FAMILIES = {"SETUP": "setup", "HOLD": "hold", "RECOVERY": "recovery", "REMOVAL": "removal"}
HEADER_KEYWORDS = ("SDFVERSION", "DESIGN", "DATE", "VENDOR", "PROGRAM", "VERSION", "DIVIDER", "TIMESCALE")
QUOTED_HEADERS = ("SDFVERSION", "DESIGN", "DATE", "VENDOR", "PROGRAM", "VERSION")
TIMESCALE = re.compile(r"^(1|10|100)(?:\.0*)?(us|ns|ps)$")
NUMBER = re.compile(r"^[-+]?(?:\d+(?:\.\d*)?|\.\d+)$")
TOKEN = re.compile(
    r'(?P<space>\s+)|(?P<comment>//[^\n]*|/\*.*?\*/)|(?P<open>\()|(?P<close>\))|(?P<string>"[^"\n]*")'
    r'|(?P<atom>(?:\\[^\n]|[^\s()"\\/]|/(?![/*]))+)',
    re.DOTALL,
)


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
