import re
import shutil
import subprocess
from pathlib import Path

from ebpulse import kit
from ebpulse.characterise.measure import DELAY_STEP
from ebpulse.common import write_text
from ebpulse.design.counter import TOP
from ebpulse.netlists.subcircuit import NetlistError, ports, subckt_text
from ebpulse.simulation.decks import DeckError, Edge, Waveforms, environment, pwl_text
from ebpulse.simulation.ngspice import LOADING, QUIET, session_environment
from ebpulse.views.sdf_format import SdfError
from ebpulse.views.sdf_writer import read_module

NANOSECOND = 1e-9
SUPPLIES = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vgnd"}
PRINT_STEP = 1e-12
START = 2e-9
# Every count is passed twice, so that each bit rises and falls on the clock, and the reset then
# clears 15, so that every bit falls on it.
CLOCK_EDGES = 33
RESET_AT_EDGE = 31
RESET_AFTER_EDGE = 0.5
ASSIGN = re.compile(r"^\s*assign\s+(.+?)\s*=\s*(.+?)\s*;\s*$")
BITS = re.compile(r"^(\\?\S+?)\s*\[(\d+)(?::(\d+))?\]$")
WIDTH = re.compile(r"^\[(\d+):(\d+)\]$")
BATCH = [re.compile(pattern) for pattern in (r"^ngspice-\d+ done$",)]


class PathsError(Exception):
    pass


# netlist

def bits(expression, declarations, where):
    """The single-bit nets of one side of an assign, most significant first."""
    expression = expression.strip()
    found = BITS.match(expression)
    if found:
        name, high, low = found.group(1), int(found.group(2)), found.group(3)
        if name not in declarations:
            raise PathsError(f"{where}: {name!r} of {expression!r} is not a declared net")
        low = high if low is None else int(low)
        step = -1 if high >= low else 1
        return [f"{name}[{index}]" for index in range(high, low + step, step)]
    if expression not in declarations:
        raise PathsError(f"{where}: {expression!r} is neither a declared net nor a bit select")
    width = WIDTH.match(declarations[expression][1]) if declarations[expression][1] else None
    if width is None:
        return [expression]
    high, low = int(width.group(1)), int(width.group(2))
    step = -1 if high >= low else 1
    return [f"{expression}[{index}]" for index in range(high, low + step, step)]


def net_names(text, module, where):
    """The one name of every net, a port's where an assign joins it to others."""
    joined = {}

    def root(net):
        while joined.get(net, net) != net:
            net = joined[net]
        return net

    for number, line in enumerate(text.splitlines(), start=1):
        found = ASSIGN.match(line)
        if not found:
            continue
        left = bits(found.group(1), module.declarations, f"{where}:{number}")
        right = bits(found.group(2), module.declarations, f"{where}:{number}")
        if len(left) != len(right):
            raise PathsError(f"{where}:{number}: an assign of {len(right)} bits to {len(left)}")
        for one, other in zip(left, right):
            one, other = root(one), root(other)
            if one != other:
                joined[max(one, other)] = min(one, other)
    port_bits = {bit for port in module.ports for bit in bits(port, module.declarations, where)}
    groups = {}
    for net in set(joined) | set(joined.values()):
        groups.setdefault(root(net), []).append(net)
    names = {}
    for members in groups.values():
        chosen = min(members, key=lambda net: (net not in port_bits, net))
        for net in members:
            names[net] = chosen
    return names


def node(net):
    # Every node takes a prefix, because ngspice reads a name of digits alone as a number and 00 as ground.
    return "n_" + re.sub(r"[^a-z0-9]+", "_", net.lower()).strip("_")


def circuit(netlist_path, netlist_folder):
    """The counter's instances with the nodes of their ports, and the subcircuit text of each cell."""
    try:
        module = read_module(netlist_path, TOP)
    except SdfError as error:
        raise PathsError(str(error)) from None
    where = str(netlist_path)
    names = net_names(Path(netlist_path).read_text(), module, where)
    subckts = {}
    instances = []
    nodes = {}
    for instance in module.instances:
        if instance.cell not in subckts:
            path = Path(netlist_folder) / f"{instance.cell}.spice"
            try:
                subckts[instance.cell] = subckt_text(path, instance.cell)
            except (NetlistError, OSError) as error:
                raise PathsError(f"the netlist of {instance.cell}: {error}") from None
        connected = {}
        for port in ports(subckts[instance.cell]):
            if port in SUPPLIES:
                connected[port] = SUPPLIES[port]
                continue
            if port not in instance.connections:
                raise PathsError(f"{where}:{instance.line}: port {port} of {instance.name} is not connected")
            net = names.get(instance.connections[port], instance.connections[port])
            connected[port] = node(net)
            if nodes.setdefault(connected[port], net) != net:
                raise PathsError(f"nets {nodes[connected[port]]} and {net} take the same node {connected[port]}")
        instances.append({"name": node(instance.name), "instance": instance.name, "cell": instance.cell,
                          "pins": connected, "nodes": list(connected.values())})
    return instances, subckts, nodes


# stimulus

def stimulus(conventions, stated):
    """The clock and reset edges that the counter's stated conditions give, with the time to stop."""
    period = stated["clock_period"] * NANOSECOND
    slew = stated["input_transition"] * NANOSECOND
    clock = []
    for count in range(CLOCK_EDGES):
        rise = START + count * period
        clock += [Edge(rise, True, slew), Edge(rise + period / 2, False, slew)]
    release = START + stated["reset_arrival"] * NANOSECOND
    asserted = START + RESET_AT_EDGE * period + RESET_AFTER_EDGE * period
    reset = [Edge(release, True, slew), Edge(asserted, False, slew)]
    return {"clk": clock, "reset_n": reset}, asserted + period / 2


def deck(conventions, instances, subckts, stated, netlist_kind, waves):
    library = conventions["library"]
    waveforms = Waveforms(conventions["voltage"], library["thresholds"], library["slew_derate_from_library"])
    edges, stop = stimulus(conventions, stated)
    try:
        sources = [{"node": node(pin), "points": pwl_text(waveforms.points(False, pin_edges, stop))}
                   for pin, pin_edges in edges.items()]
    except DeckError as error:
        raise PathsError(f"stimulus: {error}") from None
    outputs = sorted({item["pins"]["Q"] for item in instances if "Q" in item["pins"]})
    saves = sorted({node for item in instances for port, node in item["pins"].items() if port not in SUPPLIES})
    return environment().get_template("counter.sp").render(
        design=TOP,
        netlist=netlist_kind,
        models=str(kit.models_path()),
        section=conventions["process"],
        temperature=conventions["temperature"],
        subckts=[subckts[name] for name in sorted(subckts)],
        vdd=conventions["voltage"],
        sources=sources,
        instances=instances,
        loads=outputs,
        load=f"{stated['output_load'] * 1e-12:.6e}",
        print_step=f"{PRINT_STEP:.6e}",
        stop=f"{stop:.6e}",
        step=f"{DELAY_STEP:.6e}",
        waves=waves,
        saves=saves,
    ), saves


# transistor-level run

def simulate(deck_text, saves, folder):
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    write_text(folder / "deck.sp", deck_text)
    shutil.copyfile(kit.spinit_path(), folder / ".spiceinit")
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=session_environment(folder.resolve()),
                              stdin=subprocess.DEVNULL, capture_output=True, text=True)
    except FileNotFoundError:
        raise PathsError("ngspice is not on PATH") from None
    write_text(folder / "ngspice.out", done.stdout + done.stderr)
    if done.returncode != 0:
        raise PathsError(f"ngspice exited with {done.returncode} in {folder}")
    for line in (done.stdout + done.stderr).splitlines():
        if not any(pattern.match(line.strip()) for pattern in QUIET + LOADING + BATCH):
            raise PathsError(f"{folder}: ngspice printed {line.strip()!r}")
    return read_waves(folder / "waves.txt", saves)


def read_waves(path, names):
    """Each saved node's samples as (times, values), from the columns of ngspice's wrdata."""
    path = Path(path)
    if not path.is_file():
        raise PathsError(f"missing waveforms: {path}")
    times, columns = [], [[] for _ in names]
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if len(words) != 2 * len(names):
            raise PathsError(f"{path}:{number}: {len(words)} columns where {2 * len(names)} were written")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise PathsError(f"{path}:{number}: a column is not a number") from None
        if any(values[0] != values[2 * position] for position in range(len(names))):
            raise PathsError(f"{path}:{number}: the columns give different times")
        if times and values[0] <= times[-1]:
            raise PathsError(f"{path}:{number}: time does not increase")
        times.append(values[0])
        for position, column in enumerate(columns):
            column.append(values[2 * position + 1])
    if len(times) < 2:
        raise PathsError(f"{path}: fewer than two samples")
    return {name: (times, column) for name, column in zip(names, columns)}


def crossings(times, values, level):
    """Every crossing of a level, as (time, rising), the time interpolated between samples."""
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1] - level, values[index] - level
        if (before < 0.0) != (after < 0.0):
            fraction = before / (before - after)
            found.append((times[index - 1] + fraction * (times[index] - times[index - 1]), after > before))
    return found


def events(waves, conventions, node_name, input_pin):
    """The crossings of a node at the library's thresholds, those of an input's at the input ones."""
    thresholds = conventions["library"]["thresholds"]
    word = "input" if input_pin else "output"
    times, values = waves[node_name]
    found = []
    for rising, sense in ((True, "rise"), (False, "fall")):
        level = conventions["voltage"] * thresholds[f"{word}_threshold_pct_{sense}"] / 100.0
        found += [(time, edge) for time, edge in crossings(times, values, level) if edge == rising]
    return sorted(found)
