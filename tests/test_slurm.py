import os
import signal
import subprocess
import sys
from pathlib import Path

import pytest

from ebpulse import slurm


def settings(text):
    found = {}
    for line in text.splitlines():
        key, _, value = line.partition("=")
        found[key] = value
    return found


def test_configuration_keeps_every_file_below_its_folder(tmp_path):
    text = slurm.configuration(tmp_path / "slurm", "node7", 2, [40001, 40002])
    found = settings(text)
    assert found["SlurmctldHost"] == "node7(127.0.0.1)"
    assert (found["SlurmctldPort"], found["SlurmdPort"]) == ("40001", "40002")
    folder = str((tmp_path / "slurm").resolve())
    for key in ("StateSaveLocation", "SlurmdSpoolDir", "SlurmctldPidFile", "SlurmdPidFile", "SlurmctldLogFile",
                "SlurmdLogFile"):
        assert found[key].startswith(folder + "/")
    assert (found["AuthType"], found["CredType"]) == ("auth/munge", "cred/munge")
    assert found["AuthInfo"] == f"socket={slurm.munge_socket(folder)}"
    assert (found["ProctrackType"], found["TaskPlugin"]) == ("proctrack/linuxproc", "task/none")
    assert found["AccountingStorageType"] == "accounting_storage/none"
    assert "NodeName=ebpulse NodeAddr=127.0.0.1 CPUs=2 State=UNKNOWN" in text.splitlines()


def test_munge_socket_lies_where_munged_accepts_it(tmp_path):
    # a folder made by mktemp -d lets no one else in, which munged refuses for its socket
    private = tmp_path / "private"
    private.mkdir(mode=0o700)
    socket_path = slurm.munge_socket(private / "clone" / "build" / "slurm")
    assert socket_path.parent.parent == Path("/tmp")
    assert socket_path != slurm.munge_socket(tmp_path / "other" / "build" / "slurm")


def test_munged_runs_on_the_files_of_its_folder(tmp_path):
    folder = str(tmp_path.resolve())
    assert slurm.command("munged", tmp_path) == [
        "munged", "--foreground", f"--socket={slurm.munge_socket(folder)}", f"--key-file={folder}/munge.key",
        f"--pid-file={folder}/munged.pid", f"--seed-file={folder}/munged.seed",
    ]
    assert slurm.command("slurmd", tmp_path) == ["slurmd", "-D", "-f", f"{folder}/slurm.conf", "-N", "ebpulse"]


def test_a_spool_path_too_long_for_step_sockets_fails(tmp_path):
    with pytest.raises(slurm.SlurmError, match="too long"):
        slurm.configuration(tmp_path / ("x" * 80), "node7", 2, [40001, 40002])


def test_free_ports_differ():
    first, second = slurm.free_ports(2)
    assert first != second and first > 0 and second > 0


def test_key_is_private(tmp_path):
    path = tmp_path / "slurm.key"
    path.write_text("old")
    slurm.write_key(path)
    assert path.stat().st_mode & 0o777 == 0o600
    assert len(path.read_bytes()) == 1024


def test_stop_ends_its_own_daemon_and_leaves_another_process(tmp_path, monkeypatch):
    # a process that names itself slurmd and has the arguments of this folder's slurmd, and one that does not
    monkeypatch.setattr(slurm, "command", lambda daemon, folder: [daemon, "-c", "import time; time.sleep(60)",
                                                                 str(Path(folder).resolve())])
    daemon = subprocess.Popen(slurm.command("slurmd", tmp_path), executable=sys.executable)
    other = subprocess.Popen(["sleep", "60"])
    try:
        (tmp_path / "slurmd.pid").write_text(f"{daemon.pid}\n")
        (tmp_path / "slurmctld.pid").write_text(f"{other.pid}\n")
        assert slurm.stop(tmp_path) == [f"slurmd (process {daemon.pid})"]
        assert daemon.wait() == -signal.SIGTERM
        assert other.poll() is None
        assert not (tmp_path / "slurmd.pid").exists() and not (tmp_path / "slurmctld.pid").exists()
    finally:
        for process in (daemon, other):
            process.kill()
            process.wait()


def test_stop_passes_over_a_pid_file_of_an_ended_process(tmp_path):
    ended = subprocess.Popen(["true"])
    ended.wait()
    (tmp_path / "slurmctld.pid").write_text(f"{ended.pid}\n")
    assert slurm.stop(tmp_path) == []


@pytest.fixture
def commands(tmp_path, monkeypatch):
    """Stand-ins for Slurm's commands on PATH: daemons that run or exit, and sinfo answering a fixed state."""
    folder = tmp_path / "bin"
    folder.mkdir()
    started = tmp_path / "started"
    monkeypatch.setenv("STARTED", str(started))

    def install(exits=None, state="idle"):
        for daemon in slurm.DAEMONS:
            body = f"echo {daemon} cannot start; exit 1" if daemon == exits else 'echo $$ >> "$STARTED"; exec sleep 60'
            # munged's stand-in leaves a file where the socket would be
            socket = 'for argument; do case $argument in --socket=*) : > "${argument#--socket=}";; esac; done\n'
            (folder / daemon).write_text(f"#!/bin/sh\n{socket if daemon == 'munged' else ''}{body}\n")
        (folder / "sinfo").write_text(f"#!/bin/sh\necho {state}\n")
        (folder / "srun").write_text("#!/bin/sh\nexit 1\n")
        for path in folder.iterdir():
            path.chmod(0o755)
        monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")

    yield install
    if started.exists():
        for pid in started.read_text().split():
            try:
                os.kill(int(pid), signal.SIGKILL)
            except ProcessLookupError:
                pass


def test_start_fails_with_the_log_of_a_daemon_that_exits(tmp_path, commands):
    commands(exits="slurmd", state="unk")
    with pytest.raises(slurm.SlurmError, match="(?s)slurmd exited with status 1.*slurmd cannot start"):
        slurm.start(tmp_path / "slurm", 2, polls=20)


def test_start_fails_and_ends_the_daemons_when_the_node_stays_down(tmp_path, commands, monkeypatch):
    commands(state="down")
    monkeypatch.setattr(slurm, "POLL_SECONDS", 0.01)
    with pytest.raises(slurm.SlurmError, match=r"not idle after 3 polls \(last state: down\)"):
        slurm.start(tmp_path / "slurm", 2, polls=3)
    for pid in (tmp_path / "started").read_text().split():
        assert not slurm.running(int(pid))


def test_start_answers_at_an_idle_node(tmp_path, commands):
    commands()
    folder = tmp_path / "slurm"
    assert slurm.start(folder, 2, polls=3) == 1
    assert settings((folder / "slurm.conf").read_text())["SlurmdSpoolDir"] == str(folder.resolve() / "spool")
    assert (folder / "munge.key").stat().st_mode & 0o777 == 0o600


def test_main_fails_without_slurm(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert slurm.main(["start", "--folder", str(tmp_path / "slurm")]) == 1


def test_module_runs_as_a_command(tmp_path):
    finished = subprocess.run([sys.executable, "-m", "ebpulse.slurm", "stop", "--folder", str(tmp_path)],
                              capture_output=True, text=True)
    assert finished.returncode == 0
    assert "no daemon was running" in finished.stdout


def test_start_fails_when_munged_makes_no_socket_though_an_old_one_is_left(tmp_path, commands, monkeypatch):
    commands()
    (tmp_path / "bin" / "munged").write_text('#!/bin/sh\necho $$ >> "$STARTED"\nexec sleep 60\n')
    (tmp_path / "slurm").mkdir()
    socket_path = slurm.munge_socket(tmp_path / "slurm")
    socket_path.parent.mkdir(exist_ok=True)
    socket_path.touch()
    monkeypatch.setattr(slurm, "POLL_SECONDS", 0.01)
    with pytest.raises(slurm.SlurmError, match="munged made no socket .* in 3 polls"):
        slurm.start(tmp_path / "slurm", 2, polls=3)
