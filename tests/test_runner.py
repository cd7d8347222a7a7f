import ast
import json
import os
import shutil
import signal
from pathlib import Path

import pytest

from ebpulse import kit
from ebpulse.characterise.cell import characterise, method_digest, method_files
from ebpulse.characterise.measure import KINDS
from ebpulse.simulation.decks import Cell, render_session
from ebpulse.netlists.subcircuit import subckt_text
from ebpulse.simulation.ngspice import SessionError, cache_key, model_digest, parse_trial, session_environment

CASES = Path(__file__).parent / "cases" / "runner"
PACKAGE = Path(__file__).resolve().parents[1] / "ebpulse"
CELL = "sky130_fd_sc_hd__dfrtp_1"
CONSTRAINT_MEASURES = ["final", "highest", "lowest", "delay"]

# output of one constraint trial in pipe mode, as ngspice 45 prints it

PASSING_TRIAL = """\
ngspice 10042 -> alter @vreset_b[pwl] = [ 0.000000e+00 0 3.987129e-10 0 4.153796e-10 1.8 3.465380e-09 1.8 ]
ngspice 10043 -> tran 1.000e-11 2.465380e-09
Doing analysis at TEMP = 25.000000 and TNOM = 27.000000

Using SPARSE 1.3 as Direct Linear Solver
 Reference value :  0.00000e+00
No. of Data Rows : 274
ngspice 10044 -> meas tran final find v(q) at=2.415380e-09
final               =  1.800000e+00
ngspice 10045 -> meas tran highest max v(q) from=2.000000e-10 to=2.415380e-09
highest             =  1.800420e+00 at=  6.466784e-10
ngspice 10046 -> meas tran lowest min v(q) from=2.000000e-10 to=2.415380e-09
lowest              =  -6.860897e-02 at=  4.566784e-10
ngspice 10047 -> meas tran delay when v(q)=0.9 rise=1
delay               =  4.872207e-10
ngspice 10048 -> destroy all
"""

DELAY_FAILED = """\
ngspice 10009 -> meas tran delay when v(q)=0.9 rise=1

Error: measure  delay  when(WHEN) : out of interval
 meas tran delay when v(q)=0.9 rise=1 failed!

"""

FAILING_TRIAL = PASSING_TRIAL.split("ngspice 10047")[0] + DELAY_FAILED + "ngspice 10010 -> destroy all\n"


def lines(text):
    return text.splitlines(keepends=True)


# output parser


def test_passing_trial_gives_every_measure():
    values = parse_trial(lines(PASSING_TRIAL), CONSTRAINT_MEASURES, {"delay"})
    assert values == {"final": 1.8, "highest": 1.80042, "lowest": -6.860897e-02, "delay": 4.872207e-10}


def test_allowed_failure_gives_absent_value():
    values = parse_trial(lines(FAILING_TRIAL), CONSTRAINT_MEASURES, {"delay"})
    assert values["delay"] is None
    assert values["final"] == 1.8


def test_unlisted_failure_fails():
    with pytest.raises(SessionError, match="delay failed and is not allowed"):
        parse_trial(lines(FAILING_TRIAL), CONSTRAINT_MEASURES, set())


def test_failure_of_unknown_measure_fails():
    with pytest.raises(SessionError, match="unknown measure"):
        parse_trial(lines(FAILING_TRIAL), ["final", "highest", "lowest"], {"delay"})


@pytest.mark.parametrize(
    "old, new",
    [
        ("final               =  1.800000e+00", "final               =  1.8OOOOOe+00"),
        ("final               =  1.800000e+00", "final               ="),
        ("No. of Data Rows : 274", "Warning: timestep too small; time = 1.2e-10, timestep = 1.25e-22"),
        ("highest             =  1.800420e+00 at=  6.466784e-10", "highest             =  1.800420e+00 at="),
    ],
    ids=["garbled number", "truncated result", "unknown message", "truncated position"],
)
def test_unparsed_line_fails(old, new):
    assert old in PASSING_TRIAL
    with pytest.raises(SessionError, match="unparsed line"):
        parse_trial(lines(PASSING_TRIAL.replace(old, new)), CONSTRAINT_MEASURES, {"delay"})


def test_missing_measure_fails():
    text = PASSING_TRIAL.replace("lowest              =  -6.860897e-02 at=  4.566784e-10\n", "")
    with pytest.raises(SessionError, match="no result for measure lowest"):
        parse_trial(lines(text), CONSTRAINT_MEASURES, {"delay"})


def test_error_without_failure_line_fails():
    text = FAILING_TRIAL.replace(" meas tran delay when v(q)=0.9 rise=1 failed!\n", "")
    with pytest.raises(SessionError, match="delay reported an error"):
        parse_trial(lines(text), CONSTRAINT_MEASURES, {"delay"})


def test_capacitance_trial_with_window_columns():
    text = (
        "ngspice 132 -> meas tran rise_charge integ i(vd) from=3.00000e-10 to=1.38333e-09\n"
        "rise_charge         =  -2.37614e-15 from=  3.00000e-10 to=  1.38333e-09\n"
        "ngspice 133 -> meas tran fall_charge integ i(vd) from=1.50000e-09 to=2.58333e-09\n"
        "fall_charge         =  2.29120e-15 from=  1.50000e-09 to=  2.58333e-09\n"
    )
    values = parse_trial(lines(text), ["rise_charge", "fall_charge"], set())
    assert values == {"rise_charge": -2.37614e-15, "fall_charge": 2.2912e-15}


# cache key

SMALL_CELL = """\
.subckt ebpulse_case_inverter A VGND VPWR Y
X0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X1 Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u
.ends
"""
JOB = {"cell": "ebpulse_case_inverter", "corner": "tt_025C_1v80", "netlist": "plain", "tables": [[-0.2e-9]]}
VERSION = "ngspice-45 : Circuit level simulation program"
DIGEST = "3" * 64
SPINIT = "set ngbehavior=hsa\nset ng_nomodcheck\n"


def deck_of(subckt):
    cell = Cell(
        "ebpulse_case_inverter", subckt, ["A", "VGND", "VPWR", "Y"], ["A"], ["Y"], {"VGND": "vgnd", "VPWR": "vpwr"}
    )
    return render_session(cell, "models/sky130.lib.spice", "tt", 25.0, 1.8, 0.5e-15, {"A": False})


def test_cache_key_is_stable_for_equal_inputs():
    reordered = dict(reversed(list(JOB.items())))
    assert cache_key(deck_of(SMALL_CELL), KINDS, JOB, VERSION, DIGEST, SPINIT) == cache_key(
        deck_of(SMALL_CELL), KINDS, reordered, VERSION, DIGEST, SPINIT
    )


def test_cache_key_follows_netlist_inside_deck():
    wider = SMALL_CELL.replace("w=640000u", "w=650000u")
    assert deck_of(wider) != deck_of(SMALL_CELL)
    assert cache_key(deck_of(wider), KINDS, JOB, VERSION, DIGEST, SPINIT) != cache_key(
        deck_of(SMALL_CELL), KINDS, JOB, VERSION, DIGEST, SPINIT
    )


@pytest.mark.parametrize(
    "job, version, digest, spinit",
    [
        (dict(JOB, tables=[[-0.21e-9]]), VERSION, DIGEST, SPINIT),
        (dict(JOB, netlist="extracted"), VERSION, DIGEST, SPINIT),
        (JOB, "ngspice-44 : Circuit level simulation program", DIGEST, SPINIT),
        (JOB, VERSION, "4" + DIGEST[1:], SPINIT),
        (JOB, VERSION, DIGEST, SPINIT + "set ngbehavior=ps\n"),
    ],
    ids=["job table", "job netlist", "ngspice version", "model digest", "init file"],
)
def test_cache_key_follows_job_version_models_and_init_file(job, version, digest, spinit):
    deck = deck_of(SMALL_CELL)
    assert cache_key(deck, KINDS, job, version, digest, spinit) != cache_key(deck, KINDS, JOB, VERSION, DIGEST, SPINIT)


def test_jobs_on_one_deck_never_share_an_entry():
    # two arc groups of one cell, the two ways of closing push-out and two warm starts of one point
    # render the same deck, and each job must still be simulated
    deck = deck_of(SMALL_CELL)
    jobs = [
        dict(JOB, group="RESET_B.recovery_rising", margins=True),
        dict(JOB, group="RESET_B.removal_rising", margins=True),
        dict(JOB, group="RESET_B.recovery_rising", margins=False),
        dict(JOB, group="RESET_B.recovery_rising", margins=True, points=[[0, [[1e-11, 1e-11]], [{"starts": {"D=1": {"window": 4e-12}}}]]]),
        dict(JOB, group="RESET_B.recovery_rising", margins=True, points=[[0, [[1e-11, 1e-11]], [{"starts": {"D=1": {"window": 8e-12}}}]]]),
    ]
    keys = {cache_key(deck, KINDS, job, VERSION, DIGEST, SPINIT) for job in jobs}
    assert len(keys) == len(jobs)


# model digest


def model_library(folder):
    files = {
        "combined.lib.spice": (
            "* two corners\n"
            ".lib tt\n"
            '.include "corners/tt.spice"\n'
            '.lib "shared.lib.spice" common\n'
            ".endl tt\n"
            "\n"
            ".lib ss\n"
            '.include "corners/ss.spice"\n'
            ".endl ss\n"
        ),
        "shared.lib.spice": (
            ".lib common\n"
            ".include continuous/devices.spice\n"
            ".endl common\n"
            ".lib unused\n"
            ".include continuous/absent.spice\n"
            ".endl unused\n"
        ),
        "corners/tt.spice": ".param corner_shift = 0\n",
        "corners/ss.spice": ".param corner_shift = 0.05\n",
        "continuous/devices.spice": ".model ebpulse_nfet nmos level=1 vto=0.45\n",
    }
    for name, text in files.items():
        path = folder / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return folder / "combined.lib.spice"


def test_model_digest_is_stable(tmp_path):
    models = model_library(tmp_path)
    assert model_digest(models, "tt") == model_digest(models, "tt")
    assert model_digest(models, "tt") != model_digest(models, "ss")


@pytest.mark.parametrize("name", ["corners/tt.spice", "continuous/devices.spice", "shared.lib.spice"])
def test_model_digest_follows_each_loaded_file(tmp_path, name):
    models = model_library(tmp_path)
    before = model_digest(models, "tt")
    path = tmp_path / name
    path.write_text(path.read_text() + "* one more line\n")
    assert model_digest(models, "tt") != before


def test_model_digest_ignores_other_sections(tmp_path):
    models = model_library(tmp_path)
    before = model_digest(models, "tt")
    (tmp_path / "corners" / "ss.spice").write_text(".param corner_shift = 0.06\n")
    assert model_digest(models, "tt") == before


def test_missing_included_model_file_fails(tmp_path):
    models = model_library(tmp_path)
    (tmp_path / "continuous" / "devices.spice").unlink()
    with pytest.raises(SessionError, match="devices.spice"):
        model_digest(models, "tt")


def test_missing_model_library_fails(tmp_path):
    with pytest.raises(SessionError, match="nokit"):
        model_digest(tmp_path / "nokit" / "combined.lib.spice", "tt")


def test_missing_model_section_fails(tmp_path):
    models = model_library(tmp_path)
    with pytest.raises(SessionError, match="ff"):
        model_digest(models, "ff")


# method digest


def imported_modules(path):
    """The files of the ebpulse modules that the import statements of one file name."""
    names = []
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.Import):
            names += [alias.name for alias in node.names]
        elif isinstance(node, ast.ImportFrom) and node.level == 0:
            names += [f"{node.module}.{alias.name}" for alias in node.names]
    found = set()
    for name in names:
        parts = name.split(".")
        # an imported function or class leaves off at its module
        while parts[:1] == ["ebpulse"] and len(parts) > 1:
            module = PACKAGE.joinpath(*parts[1:])
            if module.with_suffix(".py").is_file():
                found.add(module.with_suffix(".py"))
                break
            if (module / "__init__.py").is_file():
                found.add(module / "__init__.py")
                break
            parts.pop()
    return found


def test_method_files_cover_every_module_the_command_imports():
    seen = set()
    waiting = [PACKAGE / "characterise" / "__main__.py"]
    while waiting:
        path = waiting.pop()
        if path not in seen:
            seen.add(path)
            waiting += imported_modules(path)
    names = {path.relative_to(PACKAGE).as_posix() for path in seen}
    assert {"characterise/cell.py", "arcs/function.py", "simulation/decks.py", "netlists/subcircuit.py", "kit.py"} <= names
    assert sorted(names - set(method_files())) == []


def test_method_digest_is_stable():
    assert method_digest() == method_digest()


@pytest.mark.parametrize("moved", ["arcs/trials.py", "characterise/trial.py"], ids=["renamed", "moved"])
def test_method_digest_follows_a_moved_file(tmp_path, moved):
    package = tmp_path / "ebpulse"
    shutil.copytree(PACKAGE, package, ignore=shutil.ignore_patterns("__pycache__"))
    before = method_digest(package)
    assert before == method_digest()
    (package / "arcs" / "trial.py").rename(package / moved)
    assert method_digest(package) != before


# sessions and the cache


def conventions():
    return json.loads((CASES / "conventions_one_point.json").read_text())


def live_ngspice_children():
    children = []
    for stat in Path("/proc").glob("[0-9]*/stat"):
        try:
            text = stat.read_text()
        except OSError:
            continue
        name = text[text.index("(") + 1 : text.rindex(")")]
        state, parent = text[text.rindex(")") + 2 :].split()[:2]
        if name == "ngspice" and int(parent) == os.getpid() and state != "Z":
            children.append(int(stat.parent.name))
    return children


@pytest.fixture(scope="module")
def failed_load(tmp_path_factory):
    folder = tmp_path_factory.mktemp("failed_load")
    cache = folder / "cache"
    cache.mkdir()
    subckt = (CASES / "broken_dfrtp_1.spice").read_text()
    error = None
    running_before = set(live_ngspice_children())
    try:
        characterise(conventions(), CELL, "plain", subckt, folder / "runs", cache, DIGEST)
    except Exception as raised:
        error = raised
    left_running = [process for process in live_ngspice_children() if process not in running_before]
    # stop what the failed session left behind, so that it does not outlive the test
    for process in left_running:
        os.kill(process, signal.SIGKILL)
    return error, cache, left_running


@pytest.mark.ngspice
def test_failed_session_is_not_cached(failed_load):
    error, cache, _ = failed_load
    assert isinstance(error, SessionError)
    assert "while loading the deck" in str(error)
    assert list(cache.iterdir()) == []


@pytest.mark.ngspice
def test_failed_session_stops_ngspice(failed_load):
    _, _, left_running = failed_load
    assert left_running == []


@pytest.fixture(scope="module")
def batch_session(tmp_path_factory):
    """One completed session run as a batch job runs it: no TERM or COLUMNS, and a caller whose
    SPICE_USERINIT_DIR names a foreign init file that would print a line the loader refuses."""
    folder = tmp_path_factory.mktemp("batch")
    foreign = folder / "foreign"
    foreign.mkdir()
    (foreign / ".spiceinit").write_text("echo foreign init file read\nset ngbehavior=ps\n")
    with pytest.MonkeyPatch.context() as patch:
        patch.delenv("TERM", raising=False)
        patch.delenv("COLUMNS", raising=False)
        patch.setenv("SPICE_USERINIT_DIR", str(foreign))
        patch.setenv("NGSPICE_MEAS_PRECISION", "2")
        subckt = subckt_text(kit.spice_path(), CELL)
        results = characterise(conventions(), CELL, "plain", subckt, folder / "runs", folder / "cache", DIGEST, refine=False)
    return folder, subckt, results


@pytest.mark.ngspice
def test_completed_session_is_cached(batch_session):
    folder, subckt, results = batch_session
    cache = folder / "cache"
    assert results["session"]["from_cache"] is False
    assert results["arcs"][0]["status"] == "measured"
    (key,) = [session["cache_key"] for session in results["session"]["sessions"]]
    assert [path.name for path in cache.iterdir()] == [f"{key}.json"]
    again = characterise(conventions(), CELL, "plain", subckt, folder / "runs", cache, DIGEST, refine=False)
    assert again["session"]["from_cache"] is True
    assert again["arcs"] == results["arcs"]


# the session's environment


def test_session_environment_is_an_allow_list(tmp_path):
    caller = {
        "PATH": "/usr/bin",
        "TERM": "xterm",
        "COLUMNS": "80",
        "HOME": "/root",
        "SPICE_USERINIT_DIR": str(tmp_path),
        "NGSPICE_MEAS_PRECISION": "3",
        "LC_ALL": "de_DE.UTF-8",
    }
    environment = session_environment(tmp_path / "run", caller)
    assert environment == {
        "PATH": "/usr/bin",
        "TERM": "dumb",
        "COLUMNS": "1000000",
        "LC_ALL": "C",
        "OMP_NUM_THREADS": "1",
        "HOME": str(tmp_path / "run"),
    }


def test_session_environment_without_path_has_none(tmp_path):
    assert "PATH" not in session_environment(tmp_path, {"TERM": "xterm"})


@pytest.mark.ngspice
def test_session_runs_without_terminal_and_ignores_foreign_init_file(batch_session):
    folder, _, _ = batch_session
    transcripts = list((folder / "runs").rglob("session.out"))
    assert len(transcripts) == 1
    text = transcripts[0].read_text()
    assert "foreign init file read" not in text
    # alter lines longer than an 80-column terminal were echoed whole
    alters = [line for line in text.splitlines() if line.startswith("ngspice") and " alter " in line]
    assert any(len(line) > 80 for line in alters)
    assert all(line.rstrip().endswith("]") for line in alters)
