import hashlib
import json
import os
import re
import resource
import shutil
import subprocess
import time
from pathlib import Path

from ebpulse.simulation.decks import pwl_text, template_text

PROMPT = re.compile(r"^ngspice \d+ -> ")
RESULT = re.compile(r"^(\w+)\s+=\s+([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s+at=\s*\S+|\s+from=\s*\S+\s+to=\s*\S+)?\s*$")
FAILED = re.compile(r"^meas\s+\w+\s+(\w+)\s.*failed!$")
MEASURE_ERROR = re.compile(r"^Error: measure\s+(\w+)\s")
MEASURE_LINE = re.compile(r"^meas\s+\w+\s+(\w+)\s", re.IGNORECASE)
QUIET = [
    re.compile(pattern)
    for pattern in (
        r"^$",
        r"^Doing analysis at TEMP = \S+ and TNOM = \S+$",
        r"^Using (SPARSE 1\.3|KLU) as Direct Linear Solver$",
        r"^Reference value :\s+\S+$",
        r"^No\. of Data Rows : \d+$",
    )
]
LOADING = [
    re.compile(pattern)
    for pattern in (
        r"^$",
        r"^Note: Compatibility modes selected: .*$",
        r"^Circuit: .*$",
        r"^option SCALE: Scale is set to \S+ for instance and model parameters$",
        r"^set num_threads=1$",
        r"^echo ebpulse_sync_1$",
    )
]


# Batch jobs often run without TERM, and ngspice's line editor then echoes a long command line in a
# scrolled form that the parser refuses. The session gets a dumb terminal wider than any command line,
# and nothing else of the caller's environment but these names, so that neither SPICE_USERINIT_DIR nor
# a measure precision or input folder of the caller's shell reaches ngspice.
INHERITED = ("PATH", "TMPDIR")
SESSION_ENVIRONMENT = {"TERM": "dumb", "COLUMNS": "1000000", "LC_ALL": "C", "OMP_NUM_THREADS": "1"}


class SessionError(Exception):
    pass


def session_environment(folder, caller=None):
    """The environment of an ngspice session in a run folder, with HOME at the folder itself."""
    caller = os.environ if caller is None else caller
    environment = {name: caller[name] for name in INHERITED if name in caller}
    environment.update(SESSION_ENVIRONMENT, HOME=str(folder))
    return environment


def ngspice_version():
    try:
        output = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, check=False).stdout
    except FileNotFoundError:
        raise SessionError("ngspice is not on PATH")
    for line in output.splitlines():
        if "ngspice-" in line:
            return line.strip("* ").strip()
    raise SessionError("ngspice -v printed no version line")


def parse_trial(lines, expected, may_fail):
    """Measures of one trial from ngspice's output; None for an allowed failure."""
    values = {}
    pending_error = None
    for raw in lines:
        line = raw.strip()
        if PROMPT.match(line) or any(pattern.match(line) for pattern in QUIET):
            continue
        error = MEASURE_ERROR.match(line)
        if error:
            pending_error = error.group(1).lower()
            continue
        failed = FAILED.match(line)
        if failed:
            name = failed.group(1).lower()
            if name not in expected:
                raise SessionError(f"failure of an unknown measure: {line}")
            if name not in may_fail:
                raise SessionError(f"measure {name} failed and is not allowed to: {line}")
            if name in values:
                raise SessionError(f"measure {name} reported a value and a failure")
            if pending_error not in (None, name):
                raise SessionError(f"measure error for {pending_error} is followed by failure of {name}")
            values[name] = None
            pending_error = None
            continue
        result = RESULT.match(line)
        if result and result.group(1).lower() in expected:
            name = result.group(1).lower()
            if name in values:
                raise SessionError(f"measure {name} reported twice")
            values[name] = float(result.group(2))
            continue
        raise SessionError(f"unparsed line: {line}")
    if pending_error is not None:
        raise SessionError(f"measure {pending_error} reported an error without failing")
    missing = [name for name in expected if name not in values]
    if missing:
        raise SessionError(f"no result for measure {', '.join(missing)}")
    return values


def measures_of(trial_text):
    names = []
    for line in trial_text.splitlines():
        match = MEASURE_LINE.match(line.strip())
        if match:
            names.append(match.group(1).lower())
    return names


class Session:
    """One ngspice process in pipe mode, fed one trial at a time."""

    def __init__(self, folder, deck_text, spinit):
        self.folder = Path(folder)
        if self.folder.exists():
            shutil.rmtree(self.folder)
        self.folder.mkdir(parents=True)
        (self.folder / "deck.sp").write_text(deck_text)
        shutil.copyfile(spinit, self.folder / ".spiceinit")
        self.commands = open(self.folder / "commands.sp", "w")
        self.transcript = open(self.folder / "session.out", "w")
        self.points = open(self.folder / "points.txt", "w")
        self.count = 0
        self.simulations = 0
        try:
            self.process = subprocess.Popen(
                ["ngspice", "-p", "deck.sp"],
                cwd=self.folder,
                stdin=subprocess.PIPE,
                stdout=subprocess.PIPE,
                stderr=subprocess.STDOUT,
                text=True,
                bufsize=1,
                env=session_environment(self.folder.resolve()),
            )
        except FileNotFoundError:
            raise SessionError("ngspice is not on PATH")
        started = time.monotonic()
        try:
            lines = self.send([])
            for raw in lines:
                line = raw.strip()
                if PROMPT.match(line) or any(pattern.match(line) for pattern in LOADING):
                    continue
                raise SessionError(f"{self.folder}: while loading the deck: {line}")
        except SessionError:
            self.abort()
            raise
        self.load_seconds = time.monotonic() - started

    def send(self, commands):
        self.count += 1
        marker = f"ebpulse_sync_{self.count}"
        text = "\n".join(list(commands) + [f"echo {marker}"]) + "\n"
        self.commands.write(text)
        try:
            self.process.stdin.write(text)
            self.process.stdin.flush()
        except (BrokenPipeError, OSError):
            raise SessionError(f"{self.folder}: ngspice stopped (exit {self.process.poll()})")
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.process.wait()
                raise SessionError(
                    f"{self.folder}: ngspice stopped with exit {self.process.returncode}; last output: "
                    + " | ".join(item.strip() for item in lines[-5:])
                )
            self.transcript.write(line)
            if line.strip() == marker:
                return lines
            lines.append(line)

    def trial(self, module, rendered):
        self.simulations += 1
        commands = [line for line in rendered.splitlines() if line.strip() and not line.startswith("*")]
        lines = self.send(commands)
        return parse_trial(lines, measures_of(rendered), set(module.may_fail))

    def point(self, text):
        self.points.write(f"ebpulse POINT {text}\n")
        self.points.flush()

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
        except (BrokenPipeError, OSError):
            pass
        rest = self.process.stdout.read()
        self.transcript.write(rest)
        code = self.process.wait()
        self.peak_memory_kilobytes = resource.getrusage(resource.RUSAGE_CHILDREN).ru_maxrss
        for handle in (self.commands, self.transcript, self.points):
            handle.close()
        if code != 0:
            raise SessionError(f"{self.folder}: ngspice exited with {code}")

    def abort(self):
        if self.process.poll() is None:
            self.process.kill()
            self.process.wait()
        for handle in (self.commands, self.transcript, self.points):
            if not handle.closed:
                handle.close()


def source_lines(edges_by_pin, initial_levels, waveforms, stop):
    sources = []
    for pin, initial in initial_levels.items():
        points = waveforms.points(initial, edges_by_pin.get(pin, []), stop)
        sources.append({"pin": pin.lower(), "points": pwl_text(points)})
    return sources


# cache

def model_digest(models_file, section):
    """SHA-256 over the model files that one section of the combined library loads."""
    seen = []
    _walk_models(Path(models_file), section, seen, set())
    digest = hashlib.sha256()
    for path in seen:
        digest.update(str(path.name).encode())
        digest.update(path.read_bytes())
    return digest.hexdigest()


INCLUDE = re.compile(r"^\s*\.include\s+\"?([^\"\s]+)\"?", re.IGNORECASE)
LIBRARY = re.compile(r"^\s*\.lib\s+\"?([^\"\s]+)\"?\s+(\S+)", re.IGNORECASE)


def _walk_models(path, section, seen, visited):
    key = (path, section)
    if key in visited:
        return
    visited.add(key)
    if not path.is_file():
        raise SessionError(f"missing model file: {path}")
    if path not in seen:
        seen.append(path)
    inside = section is None
    found = section is None
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if section is not None and words[:1] and words[0].lower() == ".lib" and len(words) == 2:
            inside = words[1] == section
            found = found or inside
            continue
        if section is not None and words[:1] and words[0].lower() == ".endl":
            inside = False
            continue
        if not inside:
            continue
        include = INCLUDE.match(line)
        if include:
            _walk_models(path.parent / include.group(1), None, seen, visited)
            continue
        library = LIBRARY.match(line)
        if library:
            _walk_models(path.parent / library.group(1), library.group(2), seen, visited)
    if not found:
        raise SessionError(f"{path} has no section {section}")


def cache_key(deck_text, kinds, job, version, digest, spinit_text):
    hasher = hashlib.sha256()
    for part in [deck_text, spinit_text] + [template_text(f"{kind}.sp") for kind in kinds]:
        hasher.update(part.encode())
        hasher.update(b"\0")
    hasher.update(json.dumps(job, sort_keys=True).encode())
    hasher.update(b"\0")
    hasher.update(version.encode())
    hasher.update(b"\0")
    hasher.update(digest.encode())
    return hasher.hexdigest()


def cache_read(cache_folder, key):
    path = Path(cache_folder) / f"{key}.json"
    if not path.is_file():
        return None
    return json.loads(path.read_text())


def cache_write(cache_folder, key, results):
    folder = Path(cache_folder)
    folder.mkdir(parents=True, exist_ok=True)
    partial = folder / f"{key}.json.partial"
    partial.write_text(json.dumps(results, indent=1, sort_keys=True))
    os.replace(partial, folder / f"{key}.json")
