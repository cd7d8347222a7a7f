import re
from dataclasses import dataclass, field

SDF_VERSION = "3.0"
EDGE_WORDS = {"rise": "posedge", "fall": "negedge"}
WORD_EDGES = {word: edge for edge, word in EDGE_WORDS.items()}
OTHER = {"rise": "fall", "fall": "rise"}
CLOCK_ARCS = {"rising_edge": "rise", "falling_edge": "fall"}
CONTROL_ARCS = {"preset": "rise", "clear": "fall"}
PLAIN = re.compile(r"[A-Za-z0-9_]")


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
