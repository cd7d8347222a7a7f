import math
from pathlib import Path


class LefError(Exception):
    """A LEF file, or a MACRO in it, that the views stage cannot use."""


def _read_macros(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise LefError(f"missing LEF file: {path}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise LefError(f"cannot read LEF file {path}: {error}") from None

    macros = {}
    current = None
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        where = f"{path}:{number}"
        if words[0] == "MACRO":
            if len(words) != 2:
                raise LefError(f"{where}: MACRO line does not name one macro: {line.strip()!r}")
            if current is not None:
                raise LefError(f"{where}: MACRO {words[1]} starts inside MACRO {current}, which has no END")
            if words[1] in macros:
                raise LefError(f"{where}: MACRO {words[1]} appears twice")
            current = words[1]
            macros[current] = None
        elif current is not None and words == ["END", current]:
            current = None
        elif current is not None and words[0] == "SIZE":
            macros[current] = _size(words, where, current, macros[current])
    if current is not None:
        raise LefError(f"{path}: MACRO {current} has no END; the file is truncated")
    return macros


def _size(words, where, macro, earlier):
    if earlier is not None:
        raise LefError(f"{where}: MACRO {macro} has a second SIZE")
    if len(words) != 5 or words[2] != "BY" or words[4] != ";":
        raise LefError(f"{where}: SIZE of MACRO {macro} is not 'SIZE width BY height ;'")
    try:
        width, height = float(words[1]), float(words[3])
    except ValueError:
        raise LefError(f"{where}: SIZE of MACRO {macro} has a number that does not parse") from None
    if not (math.isfinite(width) and math.isfinite(height) and width > 0 and height > 0):
        raise LefError(f"{where}: SIZE of MACRO {macro} is not a positive finite size")
    return (width, height)


def macro_sizes(path):
    sizes = {}
    for name, size in _read_macros(path).items():
        if size is None:
            raise LefError(f"MACRO {name} in {path} has no SIZE")
        sizes[name] = size
    return sizes


def cell_area(path, cell):
    macros = _read_macros(path)
    if cell not in macros:
        raise LefError(f"no MACRO {cell} in {path}")
    if macros[cell] is None:
        raise LefError(f"MACRO {cell} in {path} has no SIZE")
    width, height = macros[cell]
    return width * height
