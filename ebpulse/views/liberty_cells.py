import re
from dataclasses import dataclass
from pathlib import Path

from ebpulse import conventions
from ebpulse.liberty_values import LibertyProblem, group_name
from ebpulse.characterise import tables
from ebpulse.views.sdf_format import SdfError
from ebpulse.views.verilog import MappingError

FLOP_GROUPS = ("ff", "ff_bank")
TOKEN = re.compile(r'/\*.*?(?:\*/|\Z)|"[^"]*(?:"|\Z)|[{};]|[^{};"/]+|/', re.DOTALL)
GROUP_HEADER = re.compile(r"^(\w+)\s*\((.*)\)$", re.DOTALL)
LOAD_VARIABLE = "total_output_net_capacitance"
SECONDS = {"ns": 1e-9, "pf": 1e-12}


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
        found = [group_name(group, "library") for group in library.get_groups("cell")]
        missing = sorted(set(names) - set(found))
        if missing:
            raise LibertyProblem(f"the library has no cell {', '.join(missing)}")
        cells = {name: library_cell(conventions.cell_structure(library, name, lookup), name, lookup, path) for name in found}
    except LibertyProblem as problem:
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
