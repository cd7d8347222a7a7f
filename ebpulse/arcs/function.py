import itertools
import re
from dataclasses import dataclass


class ArcError(Exception):
    pass


# boolean functions of Liberty

OPERATORS = set("!&|^*+()'")
TOKEN = re.compile(r"\s*(?:(?P<name>[A-Za-z_][A-Za-z0-9_]*)|(?P<op>[!&|^*+()'])|(?P<const>[01]))")


def evaluate(expression, values):
    tokens = []
    position = 0
    text = expression.strip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            raise ArcError(f"cannot read the function {expression!r}")
        position = match.end()
        tokens.append(match.group("name") or match.group("op") or match.group("const"))
    result, rest = _or(tokens, values, expression)
    if rest:
        raise ArcError(f"cannot read the function {expression!r}")
    return result


# Liberty binds ! first, then ^, then & (or plain juxtaposition), then |
def _or(tokens, values, expression):
    left, tokens = _and(tokens, values, expression)
    while tokens and tokens[0] in ("|", "+"):
        right, tokens = _and(tokens[1:], values, expression)
        left = left or right
    return left, tokens


def _and(tokens, values, expression):
    left, tokens = _xor(tokens, values, expression)
    while tokens and tokens[0] not in ("|", "+", ")"):
        if tokens[0] in ("&", "*"):
            tokens = tokens[1:]
        right, tokens = _xor(tokens, values, expression)
        left = left and right
    return left, tokens


def _xor(tokens, values, expression):
    left, tokens = _not(tokens, values, expression)
    while tokens and tokens[0] == "^":
        right, tokens = _not(tokens[1:], values, expression)
        left = left != right
    return left, tokens


def _not(tokens, values, expression):
    if not tokens:
        raise ArcError(f"cannot read the function {expression!r}")
    if tokens[0] == "!":
        value, tokens = _not(tokens[1:], values, expression)
        return not value, tokens
    if tokens[0] == "(":
        value, tokens = _or(tokens[1:], values, expression)
        if not tokens or tokens[0] != ")":
            raise ArcError(f"cannot read the function {expression!r}")
        tokens = tokens[1:]
    elif tokens[0] in ("0", "1"):
        value, tokens = tokens[0] == "1", tokens[1:]
    elif tokens[0] in OPERATORS:
        raise ArcError(f"cannot read the function {expression!r}: {tokens[0]} where an operand belongs")
    else:
        if tokens[0] not in values:
            raise ArcError(f"the function {expression!r} names {tokens[0]}, which has no value")
        value, tokens = bool(values[tokens[0]]), tokens[1:]
    while tokens and tokens[0] == "'":
        value, tokens = not value, tokens[1:]
    return value, tokens


def single_pin(expression):
    match = re.fullmatch(r"\s*(!?)\s*([A-Za-z_][A-Za-z0-9_]*)\s*", expression)
    if not match:
        raise ArcError(f"{expression!r} is not one pin or its complement")
    return match.group(2), match.group(1) != "!"


# the flop's and the latch's function

@dataclass(frozen=True)
class Flop:
    clock: str
    clock_rising: bool
    next_state: str
    controls: dict
    output: str
    output_inverted: bool
    inputs: tuple
    others: tuple = ()
    both_asserted: tuple = None

    @property
    def idle_clock(self):
        return not self.clock_rising

    def outputs(self, state):
        """Each output that follows the state, with its level when the first state variable is state."""
        return [(self.output, state != self.output_inverted)] + [(pin, state != inverted) for pin, inverted in self.others]

    def asserted_outputs(self):
        """Each output with every control asserted, as clear_preset_var1 and clear_preset_var2 give it."""
        if self.both_asserted is None:
            raise ArcError("the sequential group gives no level for both controls asserted")
        return list(self.both_asserted)


@dataclass(frozen=True)
class Latch:
    enable: str
    enable_high: bool
    data_in: str
    controls: dict
    output: str
    output_inverted: bool
    inputs: tuple
    others: tuple = ()
    both_asserted: tuple = None

    # the enable takes the clock's place wherever a pin is named by its role
    @property
    def clock(self):
        return self.enable

    @property
    def idle_clock(self):
        return not self.enable_high

    @property
    def next_state(self):
        return self.data_in

    outputs = Flop.outputs
    asserted_outputs = Flop.asserted_outputs


PRESET_VARIABLES = {"H": True, "L": False}


def _state_outputs(structure, names, cell):
    """Every output that follows the state, the uninverted one first, with whether it inverts IQ."""
    found = []
    for pin in structure["pins"]:
        function = pin["attributes"].get("function")
        if pin["attributes"].get("direction") != "output" or function is None:
            continue
        if function in (names[0], f"!{names[1]}"):
            found.append((pin["name"], False, function))
        elif function in (names[1], f"!{names[0]}"):
            found.append((pin["name"], True, function))
    if not found:
        raise ArcError(f"{cell}: no output follows the flop's state")
    if len(found) > 2:
        raise ArcError(f"{cell}: more than two outputs follow the state")
    found.sort(key=lambda item: item[1])
    return found


def _both_asserted(attributes, names, outputs):
    variables = (attributes.get("clear_preset_var1"), attributes.get("clear_preset_var2"))
    if variables[0] not in PRESET_VARIABLES or variables[1] not in PRESET_VARIABLES:
        return None
    levels = dict(zip(names, (PRESET_VARIABLES[variable] for variable in variables)))
    both = []
    for pin, _, function in outputs:
        name = function.lstrip("!")
        both.append((pin, levels[name] != function.startswith("!")))
    return tuple(both)


def _controls(attributes):
    controls = {}
    for kind, asserted_state in (("clear", False), ("preset", True)):
        if kind in attributes:
            pin, active_high = single_pin(attributes[kind])
            controls[pin] = (active_high, asserted_state)
    return controls


def sequential(structure):
    """The flop or the latch of a cell's sequential group."""
    cell = structure.get("name", "the cell")
    group = (structure.get("sequential") or {}).get("group")
    if group == "latch":
        return latch(structure)
    if group == "ff":
        return flop(structure)
    raise ArcError(f"{cell} has no ff or latch group")


def _group(structure, group, required):
    """The attributes of the cell's ff or latch group, and the fields that a flop and a latch share."""
    cell = structure.get("name", "the cell")
    sequential_group = structure.get("sequential")
    if not sequential_group or sequential_group["group"] != group:
        raise ArcError(f"{cell} has no {group} group")
    names = sequential_group["names"]
    attributes = sequential_group["attributes"]
    for attribute in required:
        if attribute not in attributes:
            raise ArcError(f"{cell}: the {group} group has no {attribute}")
    outputs = _state_outputs(structure, names, cell)
    (output, inverted, _), *others = outputs
    shared = {
        "controls": _controls(attributes),
        "output": output,
        "output_inverted": inverted,
        "inputs": tuple(pin["name"] for pin in structure["pins"] if pin["attributes"].get("direction") == "input"),
        "others": tuple((pin, flag) for pin, flag, _ in others),
        "both_asserted": _both_asserted(attributes, names, outputs),
    }
    return attributes, shared


def flop(structure):
    attributes, shared = _group(structure, "ff", ("clocked_on", "next_state"))
    clock, clock_rising = single_pin(attributes["clocked_on"])
    return Flop(clock=clock, clock_rising=clock_rising, next_state=attributes["next_state"], **shared)


def latch(structure):
    attributes, shared = _group(structure, "latch", ("enable", "data_in"))
    enable, enable_high = single_pin(attributes["enable"])
    return Latch(enable=enable, enable_high=enable_high, data_in=attributes["data_in"], **shared)


# input states

def data_states(function, wanted, fixed):
    """Every assignment of the data inputs under which next_state gives the wanted value."""
    free = [pin for pin in function.inputs if pin not in fixed]
    states = []
    for levels in itertools.product((False, True), repeat=len(free)):
        values = dict(fixed)
        values.update(zip(free, levels))
        if evaluate(function.next_state, values) == wanted:
            states.append(values)
    if not states:
        raise ArcError(f"no input state makes {function.next_state} equal {int(wanted)}")
    return _minimal(states, function, fixed, wanted)


def _minimal(states, function, fixed, wanted):
    # keep the states whose data pins really steer next_state: flipping one changes the capture
    steering = []
    for values in states:
        for pin in function.inputs:
            if pin in fixed:
                continue
            flipped = dict(values)
            flipped[pin] = not values[pin]
            if evaluate(function.next_state, flipped) != wanted:
                steering.append(values)
                break
    return steering or states


def released_levels(function):
    return {pin: not active_high for pin, (active_high, _) in function.controls.items()}


def first_levels(pins, fixed, expression, wanted):
    """The first levels of pins, counting up from all low, under which the expression with the fixed
    levels gives the wanted value, or None."""
    for levels in itertools.product((False, True), repeat=len(pins)):
        values = dict(zip(pins, levels))
        if evaluate(expression, dict(fixed, **values)) == wanted:
            return values
    return None


def data_state_levels(function, state, pin, level):
    return dict(released_levels(function), **dict(state, **{pin: level}))


def steering_states(function, pin):
    """Every state of the other data pins in which the level of pin changes what is stored."""
    others = [name for name in function.inputs if name not in (pin, function.clock) and name not in function.controls]
    states = []
    for levels in itertools.product((False, True), repeat=len(others)):
        state = dict(zip(others, levels))
        if evaluate(function.next_state, data_state_levels(function, state, pin, False)) != evaluate(
            function.next_state, data_state_levels(function, state, pin, True)
        ):
            states.append(state)
    return states


def state_label(state):
    return " ".join(f"{pin}={int(level)}" for pin, level in sorted(state.items()))
