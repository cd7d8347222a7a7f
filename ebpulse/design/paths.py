import argparse
import bisect
import json
import math
import os
import re
import sys
from pathlib import Path

from ebpulse import kit
from ebpulse.arcs.function import ArcError, evaluate
from ebpulse.common import load_json, write_text
from ebpulse.design.counter import CONSTRAINTS, ROOT, read_constraints
from ebpulse.design.path_report import KINDS, LIMIT_PCT, failures, gated, load_record, markdown, worst
from ebpulse.design.sta_report import CounterError
from ebpulse.design.transistor import NANOSECOND, START, SUPPLIES, PathsError, circuit, deck, events, simulate, stimulus
from ebpulse.views import opensta
from ebpulse.views.liberty_cells import read_library, value_at
from ebpulse.views.sdf_format import SdfError
from ebpulse.views.sdf_writer import read_slews

SCRIPT = ROOT / "sta" / "paths.tcl"
# The cell delays of a path are allowed 1 ps a cell against OpenSTA's arrival, because OpenSTA loads a
# rising and a falling output with the pins' rise and fall capacitance where the slews file holds one
# load a pin. A swapped edge or a factor of 2 moves a cell by tens of picoseconds.
SUM_LIMIT_PS_PER_CELL = 1.0
ARCS = {"rising_edge": "rise", "falling_edge": "fall"}
SENSES = {"positive_unate": (True,), "negative_unate": (False,), "non_unate": (True, False)}
RESULT = re.compile(r"^ebpulse path (\S+) (\S+)$")


# paths

def arcs_of(conventions, cell):
    """For each output pin of a cell, its delay arcs as (input pin, timing type or sense, output edges it
    gives), and the function of a combinational output."""
    structure = conventions["cells"].get(cell)
    if structure is None:
        raise PathsError(f"{cell} is not in the conventions")
    sequential = bool(structure.get("sequential"))
    found = {}
    for pin in structure["pins"]:
        if pin["attributes"].get("direction") != "output":
            continue
        arcs = []
        for group in pin["timing"]:
            timing_type = group["timing_type"]
            if timing_type not in ARCS and timing_type not in ("combinational", "clear", "preset"):
                continue
            kind = timing_type if timing_type in ARCS else group.get("timing_sense")
            if kind not in ARCS and kind not in SENSES:
                raise PathsError(f"{cell} pin {pin['name']}: the {timing_type} arc of {group['related_pin']} has timing_sense {kind!r}")
            # an arc moves the output only the ways that its tables give, a clear arc only down
            outputs = tuple(rising for rising, table in ((True, "cell_rise"), (False, "cell_fall")) if table in group["tables"])
            arcs.append((group["related_pin"], kind, outputs))
        function = None if sequential else pin["attributes"].get("function")
        found[pin["name"]] = (arcs, function)
    return found


def input_edges(kind, output_rising):
    if kind in ARCS:
        return (ARCS[kind] == "rise",)
    return tuple(output_rising == same for same in SENSES[kind])


def flop_cause(arcs, instance, net_events, time, rising):
    """The latest clock or control edge before a flop's output event that moves it the way it went."""
    cause = None
    for related, kind, outputs in arcs:
        if rising not in outputs:
            continue
        related_node = instance["pins"][related]
        wanted = input_edges(kind, rising)
        for event_time, event_rising in net_events[related_node]:
            if event_time < time and event_rising in wanted and (cause is None or event_time > cause[0]):
                cause = (event_time, event_rising, related)
    return cause


def gate_cause(arcs, function, instance, net_events, initial, time, rising):
    """The input event before a gate's output event after which the gate's function last took the new level.

    A controlling input decides alone, so its first change does it; the other inputs decide
    together, so the last of them does."""
    pins = [related for related, _, _ in arcs]
    levels = {pin: initial[instance["pins"][pin]] for pin in pins}
    changes = sorted((event_time, event_rising, pin) for pin in pins for event_time, event_rising in net_events[instance["pins"][pin]]
                     if event_time < time)
    value = function_value(function, levels, instance)
    cause = None
    for event_time, event_rising, pin in changes:
        levels[pin] = event_rising
        now = function_value(function, levels, instance)
        if now != value:
            cause = (event_time, event_rising, pin) if now == rising else None
            value = now
    if value != rising:
        return None
    return cause


def function_value(function, levels, instance):
    try:
        return evaluate(function, levels)
    except ArcError as error:
        raise PathsError(f"{instance['instance']} ({instance['cell']}): {error}") from None


def trace(net_events, initial, drivers, arcs, node_name, time, rising):
    """The pins and edges of the path that moved a node, from the primary input that launched it."""
    path = []
    while node_name in drivers:
        instance, pin = drivers[node_name]
        cell_arcs, function = arcs[instance["cell"]][pin]
        if function is None:
            cause = flop_cause(cell_arcs, instance, net_events, time, rising)
        else:
            cause = gate_cause(cell_arcs, function, instance, net_events, initial, time, rising)
        if cause is None:
            raise PathsError(
                f"no input of {instance['instance']} moved its {pin} {edge_word(rising)} at {time / NANOSECOND:.4f} ns"
            )
        event_time, event_rising, related = cause
        path[:0] = [(f"{instance['instance']}/{related}", event_rising), (f"{instance['instance']}/{pin}", rising)]
        time, rising, node_name = event_time, event_rising, instance["pins"][related]
    return node_name, time, rising, path


def edge_word(rising):
    return "rise" if rising else "fall"


def path_kind(path, launch):
    last = path[-1][0].split("/")[1]
    if launch == "clk":
        return KINDS[0] if last == "Q" else KINDS[1]
    return KINDS[2] if last == "Q" else KINDS[3]


def simulated_paths(waves, conventions, instances, nets, window):
    """Every event at a flop's Q or D inside the window, traced back to the clock or reset edge that launched it."""
    drivers, arcs, flops = {}, {}, []
    for instance in instances:
        arcs.setdefault(instance["cell"], arcs_of(conventions, instance["cell"]))
        for pin in arcs[instance["cell"]]:
            drivers[instance["pins"][pin]] = (instance, pin)
        if "Q" in instance["pins"] and "D" in instance["pins"]:
            flops.append(instance)
    if not flops:
        raise PathsError("the counter holds no flop with D and Q")
    nodes = {node_name for instance in instances for node_name in instance["pins"].values()} - set(SUPPLIES.values())
    missing = nodes - set(waves)
    if missing:
        raise PathsError(f"the waveforms lack {', '.join(sorted(missing))}")
    net_events = {name: events(waves, conventions, name, name not in drivers) for name in nodes}
    initial = {name: waves[name][1][0] > conventions["voltage"] / 2 for name in nodes}
    launches = sorted(time for name in nodes - set(drivers) for time, _ in net_events[name])
    found = []
    for flop in flops:
        for pin in ("Q", "D"):
            crossings_in = [event for event in net_events[flop["pins"][pin]] if window[0] < event[0] < window[1]]
            kept = settled(crossings_in, launches)
            for index, (time, rising) in enumerate(crossings_in):
                launch_node, launched, launch_rising, path = trace(net_events, initial, drivers, arcs, flop["pins"][pin], time, rising)
                launch = nets[launch_node]
                if pin == "D":
                    path.append((f"{flop['instance']}/D", rising))
                found.append({
                    "kind": path_kind(path, launch),
                    "launch": launch,
                    "launch_edge": edge_word(launch_rising),
                    "points": [[name, edge_word(edge)] for name, edge in path],
                    "time_ns": time / NANOSECOND,
                    "arrival_ns": (time - launched) / NANOSECOND,
                    "glitch": index not in kept,
                })
    return found


def settled(crossings_in, launches):
    """The crossings that leave a net at a new level until the next launch, the last of an odd count.

    The others belong to a glitch, after which the net stands where it stood before the launch."""
    between = {}
    for index, (time, _) in enumerate(crossings_in):
        between.setdefault(bisect.bisect_right(launches, time), []).append(index)
    return {indices[-1] for indices in between.values() if len(indices) % 2 == 1}


# OpenSTA

def distinct(found):
    """The distinct paths of the events, each once, in a fixed order with a name of its own."""
    keys = sorted({(item["launch"], item["launch_edge"], tuple(map(tuple, item["points"]))) for item in found})
    return {key: f"p{number}" for number, key in enumerate(keys, start=1)}


def queries(names):
    lines = []
    for (launch, launch_edge, points), name in names.items():
        # a clock path starts at the flop's clock pin, which OpenSTA takes as the startpoint
        start, edge, rest = (points[0][0], points[0][1], points[1:]) if launch == "clk" else (launch, launch_edge, points)
        flat = " ".join(f"{pin} {pin_edge}" for pin, pin_edge in rest)
        lines.append(f"path {name} {start} {edge} {{{flat}}}")
    return "\n".join(lines) + "\n"


def parse_arrivals(text, names, where):
    arrivals = {}
    ended = False
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if stripped == "ebpulse end":
            ended = True
            continue
        found = RESULT.match(stripped)
        if not found:
            if stripped.startswith("Error") or stripped.startswith("Warning") or stripped.startswith("ebpulse"):
                raise PathsError(f"{where}:{number}: {stripped}")
            continue
        name, value = found.groups()
        if name not in names:
            raise PathsError(f"{where}:{number}: OpenSTA timed {name}, which was not asked for")
        if name in arrivals:
            raise PathsError(f"{where}:{number}: {name} is timed twice")
        if value == "none":
            raise PathsError(f"{where}:{number}: OpenSTA found no path {name}")
        try:
            arrivals[name] = float(value)
        except ValueError:
            raise PathsError(f"{where}:{number}: the arrival of {name} is {value!r}") from None
        if not math.isfinite(arrivals[name]):
            raise PathsError(f"{where}:{number}: the arrival of {name} is {value!r}")
    if not ended:
        raise PathsError(f"{where}: OpenSTA's output has no end line")
    missing = sorted(set(names) - set(arrivals), key=lambda name: int(name[1:]))
    if missing:
        raise PathsError(f"{where}: OpenSTA gave no arrival of {', '.join(missing)}")
    return arrivals


def timed_paths(liberty, netlist_path, names, folder):
    folder = Path(folder)
    for what, path in (("Liberty file", liberty), ("netlist", netlist_path), ("OpenSTA script", SCRIPT)):
        if not Path(path).is_file():
            raise PathsError(f"missing {what}: {path}")
    query_file = folder / "queries.tcl"
    write_text(query_file, queries(names))
    environment = dict(os.environ, EBPULSE_LIBERTY=str(liberty), EBPULSE_NETLIST=str(netlist_path),
                       EBPULSE_CONSTRAINTS=str(CONSTRAINTS), EBPULSE_QUERIES=str(query_file))
    returncode, output = opensta.run_sta(SCRIPT, environment, PathsError)
    log = folder / "opensta.log"
    write_text(log, output)
    if returncode != 0:
        raise PathsError(f"OpenSTA exited with {returncode} (log {log})")
    return parse_arrivals(output, {name for name in names.values()}, log)


# comparison

def compare(found, names, arrivals, reset_arrival_ns):
    """Each event beside OpenSTA's arrival on its path, with the error of OpenSTA against ngspice."""
    rows = []
    for item in found:
        key = (item["launch"], item["launch_edge"], tuple(map(tuple, item["points"])))
        timed = arrivals[names[key]]
        # a reset path starts at reset_n's stated arrival after the clock edge
        if item["launch"] != "clk":
            timed -= reset_arrival_ns
        if item["arrival_ns"] <= 0.0:
            raise PathsError(f"the event at {item['time_ns']:.4f} ns comes {item['arrival_ns']:.4f} ns after its launch")
        rows.append(dict(item, path=names[key], timed_ns=timed,
                         error_pct=(timed - item["arrival_ns"]) / item["arrival_ns"] * 100.0))
    return rows


# hand calculation

def stages(points):
    """The (input pin, input edge, output pin, output edge) of each cell along a path's points."""
    found = []
    for (first, first_edge), (second, second_edge) in zip(points, points[1:]):
        if first.split("/")[0] == second.split("/")[0]:
            found.append((first, first_edge, second, second_edge))
    return found


def cell_delay_sum(points, cells_of, library, slews):
    """The sum of the cell delays along a path, each from its Liberty table at the slew and load that OpenSTA gives."""
    total = 0.0
    for input_pin, input_edge, output_pin, output_edge in stages(points):
        instance, related = input_pin.split("/")
        pin = output_pin.split("/")[1]
        cell = library.cells.get(cells_of[instance])
        if cell is None:
            raise PathsError(f"the library has no cell {cells_of[instance]}")
        arcs = [arc for arc in cell.arcs if arc.pin == pin and arc.related == related]
        table_name = f"cell_{output_edge}"
        tables = [arc.tables[table_name] for arc in arcs if table_name in arc.tables]
        if len(tables) != 1:
            raise PathsError(f"{cells_of[instance]} has {len(tables)} {table_name} tables from {related} to {pin}")
        slew = (slews.get((instance, related)) or (0, {}))[1].get(f"{input_edge}_transition")
        load = (slews.get((instance, pin)) or (0, {}))[1].get("load")
        if slew is None or load is None:
            raise PathsError(f"OpenSTA gave no {input_edge} slew of {input_pin} or no load of {output_pin}")
        point = {"input_net_transition": slew, "related_pin_transition": slew, "total_output_net_capacitance": load}
        try:
            total += value_at(tables[0], point, library)
        except SdfError as error:
            raise PathsError(str(error)) from None
    return total


# one library

def measure(conventions_path, liberty, netlist_path, cells, slews_path, netlist_kind, run):
    conventions = load_json(conventions_path, "conventions", PathsError)
    stated = read_stated()
    instances, subckts, nets = circuit(netlist_path, cells)
    run = Path(run)
    deck_text, saves = deck(conventions, instances, subckts, stated, netlist_kind, "waves.txt")
    waves = simulate(deck_text, saves, run)
    edges, stop = stimulus(conventions, stated)
    found = simulated_paths(waves, conventions, instances, nets, (START, stop))
    kinds = {item["kind"] for item in found}
    for kind in KINDS:
        if kind not in kinds:
            raise PathsError(f"the transistor-level run gave no path {kind}")
    names = distinct(found)
    arrivals = timed_paths(liberty, netlist_path, names, run)
    rows = compare(found, names, arrivals, stated["reset_arrival"])
    try:
        library = read_library(liberty, sorted({instance["cell"] for instance in instances}))
        slews = read_slews(slews_path)
    except SdfError as error:
        raise PathsError(str(error)) from None
    cells_of = {instance["instance"]: instance["cell"] for instance in instances}
    longest = max(gated(rows), key=lambda row: (len(row["points"]), row["timed_ns"], row["path"]))
    total = cell_delay_sum([tuple(point) for point in longest["points"]], cells_of, library, slews)
    timed = longest["timed_ns"]
    if abs(total - timed) * 1e3 > SUM_LIMIT_PS_PER_CELL * len(stages(longest["points"])):
        raise PathsError(
            f"path {longest['path']}: its cell delays from the Liberty tables add up to {total:.4f} ns,"
            f" where OpenSTA gives {timed:.4f} ns"
        )
    return {
        "netlist": netlist_kind,
        "liberty": kit.shown(liberty),
        "corner": conventions["corner"],
        "stated": stated,
        "rows": rows,
        "hand": {"path": longest["path"], "points": longest["points"], "cell_delay_sum_ns": total, "timed_ns": timed},
    }


def read_stated():
    try:
        return read_constraints()
    except CounterError as error:
        raise PathsError(str(error)) from None


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="ebpulse.design.paths")
    commands = parser.add_subparsers(dest="action", required=True)
    run = commands.add_parser("run", help="simulate the mapped counter in ngspice and time its paths by OpenSTA")
    run.add_argument("--conventions", required=True)
    run.add_argument("--liberty", required=True)
    run.add_argument("--netlist", required=True, help="the counter mapped onto the library")
    run.add_argument("--cells", required=True, help="folder of the cells' SPICE netlists that the library was made from")
    run.add_argument("--slews", required=True, help="OpenSTA's slews and loads of the mapped counter")
    run.add_argument("--netlist-kind", required=True, choices=("extracted", "plain"))
    run.add_argument("--run", required=True, help="run folder of the ngspice and OpenSTA runs")
    run.add_argument("--output", required=True)
    report = commands.add_parser("report", help="write the comparison and fail past the bound")
    report.add_argument("--output", required=True)
    report.add_argument("--command", required=True)
    report.add_argument("records", nargs="+")
    arguments = parser.parse_args(argv)
    try:
        if arguments.action == "run":
            record = measure(arguments.conventions, arguments.liberty, arguments.netlist, arguments.cells,
                             arguments.slews, arguments.netlist_kind, arguments.run)
            write_text(arguments.output, json.dumps(record, indent=1) + "\n")
            least = worst(gated(record["rows"]))
            print(f"ebpulse.design.paths: {arguments.netlist_kind}: {len(record['rows'])} crossings,"
                  f" worst settled transition {least['error_pct']:+.2f} % on {least['path']}")
            return 0
        records = [load_record(path) for path in arguments.records]
        write_text(arguments.output, markdown(records, arguments.command))
        missed = failures(records)
        for record, least in missed:
            print(f"ebpulse.design.paths: {record['netlist']}: path {least['path']} lies {least['error_pct']:+.2f} % from"
                  f" ngspice, past the bound of {LIMIT_PCT:g} %", file=sys.stderr)
        return 1 if missed else 0
    except PathsError as error:
        print(f"ebpulse.design.paths: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
