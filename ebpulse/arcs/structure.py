from dataclasses import dataclass

from ebpulse.arcs.function import Flop, Latch, sequential, steering_states

CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
DELAY_TABLES = {"rise": ("cell_rise", "rise_transition"), "fall": ("cell_fall", "fall_transition")}
PULSE_TYPE = "min_pulse_width"


class StructureError(Exception):
    pass


# the data pins' constraints, which a build may measure or write without
DATA_FAMILIES = ("setup", "hold")
CONSTRAINT_FAMILIES = ("recovery", "removal", "non_seq_setup", "non_seq_hold") + DATA_FAMILIES


def family_of(timing_type):
    """The family of a timing_type without its edge, recovery of recovery_rising."""
    return timing_type.rsplit("_", 1)[0]


@dataclass(frozen=True)
class Expected:
    """One constraint table that the cell's function calls for."""

    pin: str
    related_pin: str
    timing_type: str
    table: str
    kind: str

    @property
    def family(self):
        return (self.pin, family_of(self.timing_type))

    def label(self):
        return f"{self.pin} {self.timing_type} {self.table} against {self.related_pin}"


@dataclass(frozen=True)
class Shipped:
    pin: str
    related_pin: str
    timing_type: str
    table: str
    when: str

    @property
    def family(self):
        return (self.pin, family_of(self.timing_type))

    def label(self):
        text = f"{self.pin} {self.timing_type} {self.table} against {self.related_pin}"
        return text if self.when is None else f"{text} when {self.when}"


@dataclass(frozen=True)
class Difference:
    """A shipped constraint table that the function does not give, or one that the function needs and the
    shipped cell lacks. replacement is the table that the written cell carries in its place."""

    rule: str
    shipped: Shipped
    replacement: Expected
    reason: str


def edge_name(rising):
    return "rising" if rising else "falling"


def capturing_rising(function):
    """The edge that captures data and that the controls are timed against: a latch closes on it."""
    if isinstance(function, Latch):
        return not function.enable_high
    return function.clock_rising


def release_table(function, control):
    active_high, _ = function.controls[control]
    return "fall_constraint" if active_high else "rise_constraint"


def data_pins(function):
    """The inputs that steer the stored state: every input but the clock or enable and the controls
    whose flip changes next_state or data_in in some state of the others."""
    candidates = [pin for pin in function.inputs if pin != function.clock and pin not in function.controls]
    return [pin for pin in candidates if steering_states(function, pin)]


def expected_constraints(function):
    """Recovery and removal of every control against the capturing edge, the non-sequential setup
    and hold of each control against the release of the other where both may be asserted, and setup
    and hold of both edges of every data pin against the capturing edge."""
    edge = edge_name(capturing_rising(function))
    expected = []
    for control in sorted(function.controls):
        table = release_table(function, control)
        for kind in ("recovery", "removal"):
            expected.append(Expected(control, function.clock, f"{kind}_{edge}", table, "control"))
    if isinstance(function, Flop) and len(function.controls) == 2 and function.both_asserted is not None:
        for control in sorted(function.controls):
            (related,) = [pin for pin in function.controls if pin != control]
            related_edge = edge_name(not function.controls[related][0])
            for kind in ("non_seq_setup", "non_seq_hold"):
                expected.append(
                    Expected(control, related, f"{kind}_{related_edge}", release_table(function, control), "non_seq")
                )
    for pin in sorted(data_pins(function)):
        for kind in DATA_FAMILIES:
            for table in CONSTRAINT_TABLES:
                expected.append(Expected(pin, function.clock, f"{kind}_{edge}", table, "data"))
    return expected



def shipped_constraints(structure):
    found = []
    for pin in structure["pins"]:
        for group in pin["timing"]:
            family = family_of(group["timing_type"])
            if family not in CONSTRAINT_FAMILIES:
                continue
            for table in sorted(group["tables"]):
                if table in CONSTRAINT_TABLES:
                    found.append(Shipped(pin["name"], group["related_pin"], group["timing_type"], table, group["when"]))
    return found


def compare_constraints(structure):
    """Pair the shipped recovery, removal, non-sequential, setup and hold tables with the function's.

    Returns the shipped tables that match and the differences: a missing arc for each table of the
    function that the shipped cell lacks, and a wrong arc for each shipped table that the function
    does not give. A wrong table of the right family but the wrong edge, related pin or sense is
    replaced by the function's table of that family."""
    function = sequential(structure)
    expected = expected_constraints(function)
    wanted = {(item.pin, item.related_pin, item.timing_type, item.table): item for item in expected}
    shipped = shipped_constraints(structure)
    matched, unmatched = [], []
    for item in shipped:
        (matched if (item.pin, item.related_pin, item.timing_type, item.table) in wanted else unmatched).append(item)
    taken = {(item.pin, item.related_pin, item.timing_type, item.table) for item in matched}
    open_items = [item for item in expected if (item.pin, item.related_pin, item.timing_type, item.table) not in taken]
    differences = []
    for item in unmatched:
        # a data pin's family holds both senses, so a table of the same sense is taken first
        candidates = sorted(
            (other for other in open_items if other.family == item.family), key=lambda other: other.table != item.table
        )
        replacement = candidates[0] if candidates else None
        if replacement is not None:
            open_items.remove(replacement)
        differences.append(Difference("wrong arc", item, replacement, _wrong_reason(item, replacement, function)))
    missing = [
        Difference("missing arc", None, item, f"the shipped cell has no {item.timing_type} {item.table} of {item.pin}")
        for item in open_items
    ]
    return matched, differences + missing


def _wrong_reason(item, replacement, function):
    if replacement is None:
        if item.family[1] in DATA_FAMILIES:
            if item.pin not in data_pins(function):
                return f"{item.pin} is not a data pin of the {_kind(function)}"
        elif item.pin not in function.controls:
            return f"{item.pin} is not a clear or preset pin of the {_kind(function)}"
        return f"the {_kind(function)} calls for no {item.timing_type} of {item.pin} beside the tables it ships"
    parts = []
    if item.timing_type != replacement.timing_type:
        parts.append(f"{item.timing_type} where the {_kind(function)} calls for {replacement.timing_type}")
    if item.related_pin != replacement.related_pin:
        parts.append(f"related to {item.related_pin} where the {_kind(function)} calls for {replacement.related_pin}")
    if item.table != replacement.table:
        edge = "release" if replacement.kind in ("control", "non_seq") else "data edge"
        parts.append(f"a {item.table} table where the {edge} of {item.pin} calls for a {replacement.table}")
    return ", ".join(parts)


def _kind(function):
    return "latch" if isinstance(function, Latch) else "flop"


def other_differences(structure):
    """Shipped timing groups outside the constraint families that disagree with the function: an edge
    arc on the wrong edge, a clear arc with rise tables or a preset arc with fall tables, a pulse width
    of a pin that is neither clock nor control. A delay group is written with the tables that
    fitting_tables keeps, so these differences are reported only."""
    function = sequential(structure)
    outputs = dict(function.outputs(True))
    found = []
    for pin in structure["pins"]:
        for group in pin["timing"]:
            if family_of(group["timing_type"]) in CONSTRAINT_FAMILIES:
                continue
            item = Shipped(pin["name"], group["related_pin"], group["timing_type"], ",".join(sorted(group["tables"])), group["when"])
            if group["timing_type"] == PULSE_TYPE:
                reason = _pulse_reason(function, pin["name"], group)
            else:
                reason = _delay_reason(function, outputs, pin["name"], group)
            if reason is not None:
                found.append(Difference("wrong arc", item, None, reason))
    return found


def fitting_tables(structure, pin, group):
    """The delay tables of one shipped output group that the function gives: all of them, none where
    the group is on the wrong edge or control, or those of the driven sense where a clear or preset
    group also ships the other sense."""
    function = sequential(structure)
    outputs = dict(function.outputs(True))
    return [
        table
        for table in sorted(group["tables"])
        if _delay_reason(function, outputs, pin, dict(group, tables={table: group["tables"][table]})) is None
    ]


def _delay_reason(function, outputs, pin, group):
    timing_type = group["timing_type"]
    related = group["related_pin"]
    tables = set(group["tables"])
    if pin in outputs and timing_type in ("rising_edge", "falling_edge"):
        opening = function.clock_rising if isinstance(function, Flop) else function.enable_high
        if related != function.clock:
            return f"an edge arc related to {related}, which is not the {_clock_word(function)}"
        if timing_type != f"{edge_name(opening)}_edge":
            return f"{timing_type} where the {_clock_word(function)} {function.clock} acts on its {edge_name(opening)} edge"
        return None
    if pin in outputs and timing_type in ("clear", "preset"):
        if related not in function.controls:
            return f"a {timing_type} arc related to {related}, which is not a clear or preset pin"
        _, asserted_state = function.controls[related]
        level = dict(function.outputs(asserted_state))[pin]
        wanted = "preset" if level else "clear"
        if timing_type != wanted:
            return f"a {timing_type} arc where {related} drives {pin} {'high' if level else 'low'}"
        wrong_sense = "fall" if timing_type == "preset" else "rise"
        extra = sorted(tables & set(DELAY_TABLES[wrong_sense]))
        if extra:
            return f"a {timing_type} arc with {' and '.join(extra)} tables, though {timing_type} only drives {pin} {'high' if level else 'low'}"
        return None
    return None


def _pulse_reason(function, pin, group):
    if pin != function.clock and pin not in function.controls:
        return f"a pulse width of {pin}, which is neither the {_clock_word(function)} nor a clear or preset pin"
    if group["related_pin"] != pin:
        return f"a pulse width of {pin} related to {group['related_pin']}"
    return None


def _clock_word(function):
    return "enable" if isinstance(function, Latch) else "clock"


def constraint_grid(structure, pin, family):
    """The shipped grid that a missing table is measured on: the pin's own table of the family first,
    then any two-dimensional constraint table of the pin, then of the cell."""
    shipped = shipped_constraints(structure)
    tables = {}
    for candidate in structure["pins"]:
        for group in candidate["timing"]:
            for name, table in group["tables"].items():
                tables[(candidate["name"], group["related_pin"], group["timing_type"], group["when"], name)] = (group, table)
    ordered = (
        [item for item in shipped if item.family == (pin, family)]
        + [item for item in shipped if item.pin == pin]
        + shipped
    )
    for item in ordered:
        group, table = tables[(item.pin, item.related_pin, item.timing_type, item.when, item.table)]
        if table["index_2"] is not None:
            return group, table
    raise StructureError(f"{structure.get('name', 'the cell')}: no shipped two-dimensional constraint table to take a grid from")
