import argparse
import os
import re
import subprocess
import sys
from collections import Counter
from pathlib import Path

from ebpulse import kit
from ebpulse.common import write_text
from ebpulse.netlists import subcircuit

SCRIPT = Path(__file__).resolve().parent.parent.parent / "magic" / "extract.tcl"
# the kit magicrc names the unlabelled substrate through its SUB variable
SUBSTRATE = "VSUBS"
WELL_NODE = re.compile(r"^w_n?\d+_n?\d+#$")
WELL_LAYERS = ("pwell", "nwell")
SHORTED = re.compile(r'^Warning:\s+Ports "([^"]+)" and "([^"]+)" are electrically shorted\.$')
EXT_PORT = re.compile(r'^port\s+"([^"]+)"\s+(\d+)\s')
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?$", re.IGNORECASE)
TWO_TERMINAL = set("CDILRV")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


class ExtractError(Exception):
    pass


def magicrc_path(kit_name=kit.KIT):
    return kit.require(kit.kit_dir(kit_name) / "libs.tech" / "magic" / f"{kit_name}.magicrc")


def spice_number(text, where):
    match = NUMBER.match(text)
    if not match:
        raise ExtractError(f"{where}: {text!r} is not a SPICE number")
    value, suffix = match.groups()
    return float(value) * SCALE.get((suffix or "").lower(), 1.0)


def element_lines(text):
    """Words of each element line, with continuations joined and any trailing $ comment cut off."""
    elements = []
    current = None
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped[0] == "*":
            continue
        if stripped[0] == "+":
            if current is not None:
                current.append(stripped[1:])
        elif stripped[0] == ".":
            current = None
        else:
            current = [stripped]
            elements.append(current)
    return [re.split(r"\s\$", " ".join(parts), maxsplit=1)[0].split() for parts in elements]


def positional(words):
    return [word for word in words[1:] if "=" not in word]


def terminals(words):
    found = positional(words)
    return found[:2] if words[0][0].upper() in TWO_TERMINAL else found[:-1]


def model_name(words):
    found = positional(words)
    if words[0][0].upper() in TWO_TERMINAL:
        return found[2] if len(found) > 2 else None
    return found[-1]


def nodes(text):
    found = set()
    for words in element_lines(text):
        found.update(terminals(words))
    return found


def devices(text, where):
    """Count of each (kind, model, w, l) among the non-capacitor elements."""
    counted = Counter()
    for words in element_lines(text):
        if words[0][0] in "Cc":
            continue
        values = dict(word.split("=", 1) for word in words if "=" in word)
        sizes = tuple(
            round(spice_number(values[name], f"{where} {words[0]} {name}"), 9) if name in values else None
            for name in ("w", "l")
        )
        counted[(words[0][0].upper(), model_name(words)) + sizes] += 1
    return counted


def capacitors(text):
    """(node, node, farads) of every capacitor."""
    found = []
    for words in element_lines(text):
        if words[0][0] in "Cc":
            if len(words) != 4:
                raise ExtractError(f"capacitor line {' '.join(words)!r} is not C NODE NODE VALUE")
            found.append((words[1], words[2], spice_number(words[3], words[0])))
    return found


def layout_well_labels(layout_text):
    """Label text on each well layer of a .mag file, where exactly one name sits there."""
    names = {layer: set() for layer in WELL_LAYERS}
    for line in layout_text.splitlines():
        words = line.split()
        if len(words) > 2 and words[0] in ("flabel", "rlabel") and words[1] in names:
            names[words[1]].add(words[-1])
    return {layer: found.pop() for layer, found in names.items() if len(found) == 1}


def ext_port_numbers(ext_text):
    numbers = {}
    for line in ext_text.splitlines():
        match = EXT_PORT.match(line)
        if match:
            numbers[match.group(1)] = int(match.group(2))
    return numbers


def rename_nodes(text, mapping):
    if not mapping:
        return text
    lines = []
    for line in text.splitlines():
        words = line.split()
        if not words or line.lstrip()[0] in "*":
            lines.append(line)
            continue
        body, comment = (re.split(r"(\s\$.*)$", line, maxsplit=1) + [""])[:2]
        words = body.split()
        if words[0].lower() == ".subckt":
            words = words[:2] + [mapping.get(word, word) for word in words[2:]]
        elif words[0][0] not in ".+":
            words = words[:1] + [mapping.get(word, word) if "=" not in word else word for word in words[1:]]
        lines.append(" ".join(words) + comment)
    return "\n".join(lines) + "\n"


def well_mapping(text, ports, well_labels):
    # Magic falls back to VSUBS for the substrate and w_X_Y# for a well only
    # when no label reaches that node, so where the layout does label the well
    # with a port name the node takes that name, the one the schematic uses.
    present = nodes(text) | set(ports)
    mapping = {}
    target = well_labels.get("pwell")
    if SUBSTRATE in present and target and target not in present:
        mapping[SUBSTRATE] = target
    target = well_labels.get("nwell")
    wells = sorted(node for node in present if WELL_NODE.match(node))
    if len(wells) == 1 and target and target not in present:
        mapping[wells[0]] = target
    return mapping


def schematic_order(text, schematic_ports, cell, well_labels=None, port_numbers=None):
    """The extracted .subckt with Magic's well names mapped and its ports in the schematic's order."""
    try:
        ports = subcircuit.ports(text)
    except subcircuit.NetlistError:
        raise ExtractError(f"{cell}: extracted text has no .subckt line")
    mapping = well_mapping(text, ports, well_labels or {})
    text = rename_nodes(text, mapping)
    ports = [mapping.get(port, port) for port in ports] + [
        target for target in mapping.values() if target not in ports
    ]
    if SUBSTRATE in nodes(text) and SUBSTRATE not in ports:
        raise ExtractError(f"{cell}: substrate node {SUBSTRATE} is tied to no port (no pwell label names it)")
    extra = [port for port in ports if port not in schematic_ports]
    if extra:
        raise ExtractError(f"{cell}: extracted netlist has port {' '.join(extra)} that the schematic lacks")
    numbers = port_numbers or {}
    for port in schematic_ports:
        if port in ports:
            continue
        if port not in numbers or not any(numbers.get(other) == numbers[port] for other in ports):
            raise ExtractError(f"{cell}: extracted netlist lacks port {port} of the schematic")
        # Magic writes one name for two labels that carry the same port number,
        # so the other name goes on the .subckt line with nothing inside, and the
        # deck joins it to its partner as the layout does.
        ports.append(port)
    return replace_subckt_line(text, cell, schematic_ports)


def replace_subckt_line(text, cell, ports):
    lines = text.splitlines()
    for number, line in enumerate(lines):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            end = number + 1
            while end < len(lines) and lines[end].startswith("+"):
                end += 1
            lines[number:end] = [" ".join([".subckt", cell] + list(ports))]
            return "\n".join(lines) + "\n"
    raise ExtractError(f"{cell}: extracted text has no .subckt line")


def check_devices(extracted, schematic, cell):
    found = devices(extracted, f"{cell} extracted")
    expected = devices(schematic, f"{cell} schematic")
    if found != expected:
        differing = sorted(
            (key for key in set(found) | set(expected) if found[key] != expected[key]), key=str
        )[0]
        raise ExtractError(
            f"{cell}: extracted devices differ from the schematic, {differing[1]} w={differing[2]} l={differing[3]}"
            f" appears {found[differing]} times in the layout and {expected[differing]} in the schematic"
        )


def log_problems(stdout, stderr):
    """Ports that Magic reports as shorted, and the first line that reads as an error."""
    shorted = []
    problem = None
    for line in stdout.splitlines():
        if "error" in line.lower() and problem is None:
            problem = line.strip()
    for line in stderr.splitlines():
        match = SHORTED.match(line.strip())
        if match:
            shorted.append(match.groups())
        elif line.strip() and problem is None:
            problem = line.strip()
    return shorted, problem


def run_magic(cell, layout, run_dir, kit_name=kit.KIT):
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    spice = run_dir / f"{cell}.spice"
    ext = run_dir / f"{cell}.ext"
    log = run_dir / "magic.log"
    for stale in (spice, ext, log):
        stale.unlink(missing_ok=True)
    environment = dict(os.environ, EBPULSE_CELL=cell, EBPULSE_LAYOUT=str(layout))
    try:
        magicrc = magicrc_path(kit_name)
    except kit.KitError as error:
        raise ExtractError(f"{cell}: {error}")
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc), str(SCRIPT)]
    # Magic falls back to its prompt when the script stops early, so stdin is
    # closed and the prompt reads end of file and quits.
    try:
        done = subprocess.run(
            command, cwd=run_dir, env=environment, stdin=subprocess.DEVNULL,
            capture_output=True, text=True,
        )
    except FileNotFoundError:
        raise ExtractError(f"{cell}: magic is not on PATH")
    log.write_text(done.stdout + done.stderr)
    shorted, problem = log_problems(done.stdout, done.stderr)
    if done.returncode != 0:
        raise ExtractError(f"{cell}: Magic exited with {done.returncode}: {problem or 'no message'} (log {log})")
    if problem:
        raise ExtractError(f"{cell}: Magic reported {problem!r} (log {log})")
    if not spice.is_file() or not ext.is_file():
        raise ExtractError(f"{cell}: Magic wrote no netlist (log {log})")
    try:
        text = subcircuit.subckt_text(spice, cell)
    except subcircuit.NetlistError as error:
        raise ExtractError(f"{cell}: Magic wrote no subcircuit ({error})")
    return text, ext.read_text(), shorted


def extract(cell, output, run_dir, kit_name=kit.KIT):
    cell = kit.full_name(cell)
    output = Path(output)
    output.unlink(missing_ok=True)
    try:
        layout = kit.layout_path(cell, kit_name)
        schematic = subcircuit.subckt_text(kit.spice_path(kit_name), cell)
    except (kit.KitError, subcircuit.NetlistError) as error:
        raise ExtractError(f"{cell}: {error}")
    text, ext_text, shorted = run_magic(cell, layout, run_dir, kit_name)
    numbers = ext_port_numbers(ext_text)
    for first, second in shorted:
        if numbers.get(first) is None or numbers.get(first) != numbers.get(second):
            raise ExtractError(f"{cell}: the layout shorts ports {first} and {second}, which its labels keep apart")
    text = schematic_order(
        text, subcircuit.ports(schematic), cell, layout_well_labels(layout.read_text()), numbers
    )
    check_devices(text, schematic, cell)
    write_text(output, text)
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ebpulse.netlists.extraction")
    parser.add_argument("cell")
    parser.add_argument("--output", required=True)
    parser.add_argument("--run", required=True, help="run folder for Magic's files")
    parser.add_argument("--kit", default=kit.KIT)
    arguments = parser.parse_args(argv)
    try:
        extract(arguments.cell, arguments.output, arguments.run, arguments.kit)
    except (ExtractError, OSError) as error:
        print(f"ebpulse.netlists.extraction: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
