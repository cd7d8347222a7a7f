import math

from liberty.types import ArithExpression, EscapedString, NameBitSelection, WithUnit


class LibertyProblem(Exception):
    """A fault inside a parsed Liberty, named with its file by the caller."""


def text(value, item):
    if isinstance(value, EscapedString):
        return value.value
    if isinstance(value, ArithExpression):
        return value.value
    if isinstance(value, WithUnit):
        return f"{value.value:g}{value.unit}"
    if isinstance(value, NameBitSelection):
        return str(value)
    if isinstance(value, bool) or isinstance(value, list):
        raise LibertyProblem(f"{item} is not a single value: {value!r}")
    if isinstance(value, (str, int, float)):
        return str(value)
    raise LibertyProblem(f"{item} has a value of unknown kind: {value!r}")


def number(value, item):
    if isinstance(value, bool) or isinstance(value, list):
        raise LibertyProblem(f"{item} is not a number: {value!r}")
    if isinstance(value, (int, float)):
        result = float(value)
    else:
        written = text(value, item)
        try:
            result = float(written)
        except ValueError:
            raise LibertyProblem(f"{item} is not a number: {written!r}") from None
    if not math.isfinite(result):
        raise LibertyProblem(f"{item} is not a finite number: {value!r}")
    return result


def number_list(arguments, item):
    numbers = []
    for argument in arguments:
        if isinstance(argument, (int, float)) and not isinstance(argument, bool):
            numbers.append(number(argument, item))
            continue
        for part in text(argument, item).split(","):
            if not part.strip():
                raise LibertyProblem(f"{item} has an empty entry")
            numbers.append(number(part.strip(), item))
    if not numbers:
        raise LibertyProblem(f"{item} is empty")
    return numbers


def value_rows(arguments, item):
    if all(isinstance(argument, (int, float)) and not isinstance(argument, bool) for argument in arguments):
        return [number_list(arguments, item)]
    return [number_list([argument], item) for argument in arguments]


def attribute(group, name, where, required=True):
    found = group.get_attributes(name)
    if len(found) > 1:
        raise LibertyProblem(f"{where} has {name} {len(found)} times")
    if not found:
        if required:
            raise LibertyProblem(f"{where} has no {name}")
        return None
    return found[0]


def optional_text(group, name, where):
    value = attribute(group, name, where, required=False)
    return None if value is None else text(value, f"{name} of {where}")


def optional_number(group, name, where):
    value = attribute(group, name, where, required=False)
    return None if value is None else number(value, f"{name} of {where}")


def group_name(group, where):
    if len(group.args) != 1:
        raise LibertyProblem(f"{where} {group.group_name} group has {len(group.args)} names, expected one")
    return text(group.args[0], f"name of {where} {group.group_name} group")
