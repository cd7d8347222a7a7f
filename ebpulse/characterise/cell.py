import hashlib
import sys
import time
from pathlib import Path

from ebpulse import kit
from ebpulse.arcs import structure as cell_structure
from ebpulse.arcs.function import sequential
from ebpulse.characterise import named as named_points
from ebpulse.characterise.measure import KINDS, LOAD_FARADS, Characterisation, find_bend, measure_grid
from ebpulse.characterise.merge import session_summary
from ebpulse.characterise.plan import (
    CAPACITANCE_GROUP,
    CharacteriseError,
    arcs_for,
    capacitance_states,
    family,
    group_of,
    groups,
    plan,
    sensitising_states,
)
from ebpulse.characterise.refinement import assemble, refinement, unseen_check
from ebpulse.characterise.starts import followed, prediction_errors
from ebpulse.netlists.subcircuit import ports
from ebpulse.simulation.decks import Waveforms, cell_from_structure, render_session
from ebpulse.simulation.ngspice import Session, cache_key, cache_read, cache_write, ngspice_version

# the package parts whose code can change a measured value; the Makefile's METHOD names the same files
METHOD_FOLDERS = ("simulation", "arcs", "characterise")
METHOD_MODULES = ("kit.py", "common.py", "netlists/subcircuit.py")


def method_files(package=None):
    package = Path(__file__).resolve().parent.parent if package is None else Path(package)
    files = [path for folder in METHOD_FOLDERS for path in (package / folder).glob("*.py")]
    files += [package / name for name in METHOD_MODULES]
    return sorted(path.relative_to(package).as_posix() for path in files)


def method_digest(package=None):
    """The digest of the method's code, each file named by its place in the package, so that a moved file counts."""
    hasher = hashlib.sha256()
    package = Path(__file__).resolve().parent.parent if package is None else Path(package)
    for name in method_files(package):
        hasher.update(name.encode() + b"\0" + (package / name).read_bytes() + b"\0")
    return hasher.hexdigest()


class Run:
    """The sessions of one cell, corner and netlist: the grid, refinement rounds and unseen points."""

    def __init__(self, conventions, cell_name, netlist_kind, subckt, runs, cache, digest, version, margins=True, group=None,
                 scanned=()):
        self.conventions = conventions
        self.cell_name = cell_name
        self.netlist_kind = netlist_kind
        self.structure = dict(conventions["cells"][cell_name], name=cell_name)
        library = conventions["library"]
        self.vdd = conventions["voltage"]
        self.waveforms = Waveforms(self.vdd, library["thresholds"], library["slew_derate_from_library"])
        self.cell = cell_from_structure(cell_name, subckt, ports(subckt), self.structure)
        self.runs = Path(runs) / conventions["corner"] / netlist_kind / cell_name
        if group is not None:
            # the groups of a cell run side by side, each in a run folder of its own
            self.runs = self.runs / group
        self.group = group
        self.cache = cache
        self.digest = digest
        self.version = version
        self.deck = render_session(
            self.cell,
            str(kit.models_path()),
            conventions["process"],
            conventions["temperature"],
            self.vdd,
            LOAD_FARADS,
            {pin: False for pin in self.cell.inputs},
        )
        self.method = method_digest()
        self.margins = margins
        self.scanned = sorted(scanned)
        self.sessions = []

    def session(self, name, job, work):
        """Run one ngspice session, or take its results from the cache."""
        job = dict(job, cell=self.cell_name, corner=self.conventions["corner"], netlist=self.netlist_kind,
                   session=name, method=self.method, margins=self.margins, group=self.group)
        if self.scanned:
            job["scanned"] = self.scanned
        spinit = kit.spinit_path()
        key = cache_key(self.deck, KINDS, job, self.version, self.digest, spinit.read_text())
        cached = cache_read(self.cache, key)
        if cached is not None:
            self.sessions.append(dict(cached["session"], from_cache=True))
            return cached["results"]
        started = time.monotonic()
        session = Session(self.runs / name, self.deck, spinit)
        try:
            characterisation = Characterisation(session, self.structure, self.waveforms, self.vdd, self.margins)
            results = work(characterisation)
            session.close()
        except BaseException:
            session.abort()
            raise
        record = {
            "name": name,
            "cache_key": key,
            "simulations": session.simulations,
            "wall_seconds": round(time.monotonic() - started, 1),
            "load_seconds": round(session.load_seconds, 2),
            "peak_memory_kilobytes": session.peak_memory_kilobytes,
            "from_cache": False,
        }
        cache_write(self.cache, key, {"session": record, "results": results})
        self.sessions.append(record)
        return results


class Progress:
    """One line on standard error for each finished table of a session, so that a long build shows
    where it is."""

    def __init__(self, run, session, spec, characterisation, points=0):
        self.line = f"{run.cell_name} {run.netlist_kind} {session} {spec['pin']}/{spec['related_pin']} {spec['timing_type']} {spec['table']}"
        self.session = characterisation.session
        self.points = points

    def __enter__(self):
        self.simulations = self.session.simulations
        self.started = time.monotonic()
        return self

    def __exit__(self, kind, value, traceback):
        if kind is None:
            print(
                f"ebpulse: {self.line}: {self.points} points, {self.session.simulations - self.simulations} simulations,"
                f" {time.monotonic() - self.started:.1f} s",
                file=sys.stderr,
                flush=True,
            )
        return False


def encode(known):
    return [[point[0], point[1], value] for point, value in known.items()]


def decode(items):
    return {(x, y): value for x, y, value in items}


def table_label(spec):
    return f"{spec['pin']}/{spec['related_pin']}/{spec['timing_type']}/{spec['table']}"


def characterise(
    conventions, cell_name, netlist_kind, subckt, runs, cache, digest, version=None, refine=True, margins=True, without=(),
    group=None, scanned=(), named=(),
):
    unknown = sorted(set(without) - set(cell_structure.DATA_FAMILIES))
    if unknown:
        raise CharacteriseError(
            f"cannot measure without {', '.join(unknown)}: only {' and '.join(cell_structure.DATA_FAMILIES)} may be left out"
        )
    planned = plan(conventions, cell_name)
    if group is not None and group not in groups(conventions, cell_name, planned):
        raise CharacteriseError(f"{cell_name} has no session group {group}")
    unknown = sorted(set(scanned) - {table_label(spec) for spec in planned})
    if unknown:
        raise CharacteriseError(f"{cell_name} has no table {', '.join(unknown)} to scan")
    version = version or ngspice_version()
    run = Run(conventions, cell_name, netlist_kind, subckt, runs, cache, digest, version, margins, group, scanned)
    specs = [spec for spec in planned if family(spec) not in without and group in (None, group_of(spec))]
    named = named_points.for_tables(named, cell_name, planned, specs)
    # a table whose warm-started values missed those of the five-point scan keeps the scan at every point
    warm = [table_label(spec) not in scanned for spec in specs]
    arc_sets = [arcs_for(run.structure, spec) for spec in specs]
    if group not in (None, CAPACITANCE_GROUP):
        capacitance_levels = {}
    elif run.structure.get("sequential"):
        capacitance_levels = capacitance_states(sequential(run.structure), run.cell.inputs)
    else:
        capacitance_levels = sensitising_states(run.structure, run.cell.inputs)

    # round 0: capacitance, the shipped grid and the bend of each pulse table
    def grid_work(characterisation):
        capacitance = {}
        if capacitance_levels:
            capacitance = {pin: characterisation.capacitance(pin, capacitance_levels[pin]) for pin in run.cell.inputs}
        measured = []
        for spec, arc_set, warm_table in zip(specs, arc_sets, warm):
            with Progress(run, "grid", spec, characterisation) as progress:
                known = measure_grid(characterisation, spec, arc_set, {}, warm_table)
                bend = find_bend(characterisation, spec, arc_set, known) if spec["kind"] == "pulse" else None
                progress.points = len(known)
            measured.append({"known": encode(known), "bend": bend})
        return {"capacitance": capacitance, "tables": measured}

    if specs or capacitance_levels:
        first = run.session("grid", {"tables": specs, "capacitance": capacitance_levels}, grid_work)
    else:
        # a group whose every table is left unmeasured runs no session
        first = {"capacitance": {}, "tables": []}
    states = []
    for spec, measured in zip(specs, first["tables"]):
        known = decode(measured["known"])
        index_1 = sorted(set(spec["index_1"]) | ({x for x, _ in known} if spec["index_2"] is None else set()))
        states.append(
            {
                "known": known,
                "index_1": index_1,
                "index_2": spec["index_2"],
                "bend": measured["bend"],
                "rounds": [],
                "settled": False,
                "unseen": None,
            }
        )

    if refine:
        def measure_round(number, wanted):
            def work(characterisation):
                measured = []
                for position, points, predictions in wanted:
                    with Progress(run, f"round_{number}", specs[position], characterisation, len(points)):
                        results = measure_points(
                            characterisation, specs[position], arc_sets[position], points, predictions, warm[position]
                        )
                        measured.append([[x, y, result] for (x, y), result in zip(points, results)])
                return measured

            job = {"round": number, "points": [list(item) for item in wanted]}
            return run.session(f"round_{number}", job, work)

        def measure_unseen(wanted):
            def work(characterisation):
                measured = []
                for position, draws, predictions in wanted:
                    with Progress(run, "unseen", specs[position], characterisation, len(draws)):
                        measured.append(measure_points(
                            characterisation, specs[position], arc_sets[position], draws, predictions, warm[position]
                        ))
                return measured

            return run.session("unseen", {"unseen": [list(item) for item in wanted]}, work)

        refinement(states, specs, measure_round)
        unseen_check(states, specs, cell_name, measure_unseen, named)

    arc_results = [
        assemble(spec, state, refine) for spec, state in zip(specs, states)
    ]
    results = {
        "cell": cell_name,
        "corner": conventions["corner"],
        "netlist": netlist_kind,
        "conditions": {"voltage": run.vdd, "temperature": conventions["temperature"], "load_farads": LOAD_FARADS},
        "capacitance": first["capacitance"],
        "arcs": arc_results,
        "without": sorted(without),
        "scanned": sorted(scanned),
        "session": session_summary(version, run.sessions),
    }
    if group is not None:
        results["group"] = group
    return results


def measure_points(characterisation, spec, arc_set, points, predictions, warm=True):
    """Points off a table's grid, each state's window following its last prediction error in the session."""
    errors = {}
    results = []
    for (x, y), start in zip(points, predictions):
        starts = None if start is None or not warm else followed(start["starts"], errors)
        results.append(characterisation.point(spec, arc_set, x, y, None, None, None, _guide(start), starts))
        prediction_errors(results[-1], errors)
    return results


def _guide(start):
    return None if start is None else {"value": start["value"], "passfail": start["passfail_value"]}
