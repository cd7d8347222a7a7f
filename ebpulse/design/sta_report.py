import re
from collections import Counter

# OpenSTA lists at most this many rows in a report. A report that fills them fails, as it may
# have left checks out.
ROW_LIMIT = 1000
PASSES = {"slews": ("pins",), "time": ("clocks", "max", "min", "pulse_width")}
DELAYS = {"max": ("max_delay/setup", "setup", "recovery"), "min": ("min_delay/hold", "hold", "removal")}
ASYNCHRONOUS = "asynchronous"

NUMBER = r"-?\d+(?:\.\d+)?"
SECTION = re.compile(r"^ebpulse section (\w+)$")
END = "ebpulse end"
PIN = re.compile(rf"^pin (\S+) (\S+) (\S+) (input|output) ({NUMBER}) ({NUMBER}) ({NUMBER}|none)$")
CLOCK = re.compile(r"^clock (\S+)$")
GROUP = re.compile(r"^(max_delay/setup|min_delay/hold) group (\S+)$")
ENDPOINT = re.compile(rf"^(\S+) \((\S+)\)\s+({NUMBER})\s+({NUMBER})\s+({NUMBER}) \((?:MET|VIOLATED)\)$")
WIDTH = re.compile(rf"^(\S+) \((high|low)\)\s+({NUMBER})\s+({NUMBER})\s+({NUMBER}) \((?:MET|VIOLATED)\)$")
RULE = re.compile(r"^-+$")
COLUMNS = re.compile(r"^\s*Required\s+Actual$")
PATH_HEADING = re.compile(r"^Endpoint\s+Delay\s+Delay\s+Slack$")
WIDTH_HEADING = re.compile(r"^Pin\s+Width\s+Width\s+Slack$")
NO_PATHS = "No paths found."


class CounterError(Exception):
    pass


def sections(text, names, where):
    found = {}
    current = None
    ended = False
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.rstrip()
        if ended:
            if line:
                raise CounterError(f"{where}:{number}: output after the end marker: {line!r}")
            continue
        if line == END:
            ended = True
            continue
        match = SECTION.match(line)
        if match:
            name = match.group(1)
            if name not in names:
                raise CounterError(f"{where}:{number}: section {name} is not one of {', '.join(names)}")
            if name in found:
                raise CounterError(f"{where}:{number}: section {name} appears twice")
            found[name] = []
            current = name
        elif current is not None:
            found[current].append((number, line))
        elif line:
            raise CounterError(f"{where}:{number}: unparsed line before the first section: {line!r}")
    if not ended:
        raise CounterError(f"{where}: no end marker, so OpenSTA stopped before the end of its script")
    missing = [name for name in names if name not in found]
    if missing:
        raise CounterError(f"{where}: no {' or '.join(missing)} section")
    return found


def unparsed(where, number, section, line):
    return CounterError(f"{where}:{number}: unparsed line in the {section} section: {line!r}")


def parse_pins(lines, where):
    pins = []
    seen = set()
    for number, line in lines:
        if not line:
            continue
        match = PIN.match(line)
        if not match:
            raise unparsed(where, number, "pins", line)
        instance, cell, pin, direction, rise, fall, load = match.groups()
        if (direction == "output") != (load != "none"):
            raise CounterError(f"{where}:{number}: {direction} pin {instance}/{pin} has load {load}")
        if (instance, pin) in seen:
            raise CounterError(f"{where}:{number}: pin {instance}/{pin} appears twice")
        seen.add((instance, pin))
        pins.append(
            {
                "instance": instance,
                "cell": cell,
                "pin": pin,
                "direction": direction,
                "rise_transition": float(rise),
                "fall_transition": float(fall),
                "load": None if load == "none" else float(load),
            }
        )
    if not pins:
        raise CounterError(f"{where}: the pins section lists no instance pin")
    return pins


def parse_clocks(lines, where):
    clocks = []
    for number, line in lines:
        match = CLOCK.match(line)
        if not match:
            raise unparsed(where, number, "clocks", line)
        clocks.append(match.group(1))
    return clocks


def parse_paths(lines, delay, clocks, where):
    heading, clocked, asynchronous = DELAYS[delay]
    rows = {clocked: [], asynchronous: []}
    counts = Counter()
    group = None
    seen = set()
    for number, line in lines:
        if not line.strip() or line == NO_PATHS or COLUMNS.match(line) or PATH_HEADING.match(line) or RULE.match(line):
            continue
        match = GROUP.match(line)
        if match:
            if match.group(1) != heading:
                raise CounterError(f"{where}:{number}: a {match.group(1)} group in the {delay} section")
            group = match.group(2)
            if group != ASYNCHRONOUS and group not in clocks:
                raise CounterError(f"{where}:{number}: path group {group} is neither {ASYNCHRONOUS} nor a clock")
            continue
        match = ENDPOINT.match(line)
        if not match or group is None:
            raise unparsed(where, number, delay, line)
        pin, cell, required, arrival, slack = match.groups()
        if (group, pin) in seen:
            raise CounterError(f"{where}:{number}: endpoint {pin} appears twice in path group {group}")
        seen.add((group, pin))
        counts[group] += 1
        kind = asynchronous if group == ASYNCHRONOUS else clocked
        rows[kind].append(
            {"pin": pin, "cell": cell, "required": float(required), "arrival": float(arrival), "slack": float(slack)}
        )
    for name, count in counts.items():
        if count >= ROW_LIMIT:
            raise CounterError(f"{where}: path group {name} of the {delay} section fills the limit of {ROW_LIMIT} rows")
    return rows


def parse_widths(lines, where):
    rows = []
    seen = set()
    for number, line in lines:
        if not line.strip() or COLUMNS.match(line) or WIDTH_HEADING.match(line) or RULE.match(line):
            continue
        match = WIDTH.match(line)
        if not match:
            raise unparsed(where, number, "pulse_width", line)
        pin, level, required, actual, slack = match.groups()
        if (pin, level) in seen:
            raise CounterError(f"{where}:{number}: the {level} pulse of {pin} appears twice")
        seen.add((pin, level))
        rows.append(
            {"pin": pin, "level": level, "required": float(required), "actual": float(actual), "slack": float(slack)}
        )
    if len(rows) >= ROW_LIMIT:
        raise CounterError(f"{where}: the pulse_width section fills the limit of {ROW_LIMIT} rows")
    return rows


def parse_slews(text, where):
    return parse_pins(sections(text, PASSES["slews"], where)["pins"], where)


def parse_timing(text, where):
    found = sections(text, PASSES["time"], where)
    clocks = parse_clocks(found["clocks"], where)
    checks = {}
    for delay in DELAYS:
        checks.update(parse_paths(found[delay], delay, clocks, where))
    checks["clock_pulse_width"] = parse_widths(found["pulse_width"], where)
    return checks
