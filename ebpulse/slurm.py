import argparse
import hashlib
import os
import shutil
import signal
import socket
import subprocess
import sys
import time
from pathlib import Path

from ebpulse.common import write_text

CLUSTER = "ebpulse"
NODE = "ebpulse"
# in the order of starting; they stop in the reverse order
DAEMONS = ("munged", "slurmctld", "slurmd")
COMMANDS = DAEMONS + ("sinfo", "srun")
# slurmd binds a socket for every job step in its spool folder, named after the node, the job and the step,
# and a socket path holds at most 107 bytes
SOCKET_PATH_LIMIT = 107
STEP_SOCKET = f"{NODE}_{2**32 - 1}.{2**32 - 1}"
POLLS = 30
STOP_POLLS = 60
POLL_SECONDS = 0.5


class SlurmError(Exception):
    pass


def munge_socket(folder):
    """munged's socket, in a folder of its own under /tmp named after the Slurm folder.

    munged refuses a socket below any folder that others may not enter, and mktemp -d, where batch
    jobs often clone the project, makes such a folder, so the socket stays out of the project."""
    digest = hashlib.sha256(str(Path(folder).resolve()).encode()).hexdigest()[:12]
    return Path("/tmp") / f"ebpulse-munge-{digest}" / "munge.socket"


def cpus():
    return len(os.sched_getaffinity(0))


def free_ports(count):
    """Ports on which nothing listens now, for the controller and the node daemon."""
    sockets = []
    try:
        for _ in range(count):
            handle = socket.socket(socket.AF_INET, socket.SOCK_STREAM)
            handle.bind(("", 0))
            sockets.append(handle)
        return [handle.getsockname()[1] for handle in sockets]
    finally:
        for handle in sockets:
            handle.close()


def configuration(folder, host, cpus, ports):
    """slurm.conf of one node on this host, every file of it below folder."""
    folder = Path(folder).resolve()
    spool = folder / "spool"
    if len(str(spool / STEP_SOCKET)) > SOCKET_PATH_LIMIT:
        raise SlurmError(f"{spool} is too long a path for slurmd's step sockets; "
                         f"clone the project into a folder of a shorter path")
    controller_port, node_port = ports
    settings = [
        ("ClusterName", CLUSTER),
        ("SlurmctldHost", f"{host}(127.0.0.1)"),
        ("SlurmctldPort", controller_port),
        ("SlurmdPort", node_port),
        ("SlurmUser", "root"),
        ("SlurmdUser", "root"),
        # auth/slurm of Slurm 24.11 hands the commands their tokens through a socket at a fixed place in /run,
        # which a second cluster on the host would take over, so munge runs with a socket of this folder
        ("AuthType", "auth/munge"),
        ("CredType", "cred/munge"),
        ("AuthInfo", f"socket={munge_socket(folder)}"),
        ("StateSaveLocation", folder / "state"),
        ("SlurmdSpoolDir", spool),
        ("SlurmctldPidFile", folder / "slurmctld.pid"),
        ("SlurmdPidFile", folder / "slurmd.pid"),
        ("SlurmctldLogFile", folder / "slurmctld.log"),
        ("SlurmdLogFile", folder / "slurmd.log"),
        # cgroups may be missing or read-only in a container, so processes are tracked by their parents
        # and tasks are left unbound
        ("ProctrackType", "proctrack/linuxproc"),
        ("TaskPlugin", "task/none"),
        ("JobAcctGatherType", "jobacct_gather/none"),
        ("AccountingStorageType", "accounting_storage/none"),
        ("JobCompType", "jobcomp/none"),
        ("MailProg", "/bin/true"),
        ("MpiDefault", "none"),
        ("SelectType", "select/cons_tres"),
        ("SelectTypeParameters", "CR_CPU"),
        ("ReturnToService", 2),
    ]
    lines = [f"{key}={value}" for key, value in settings]
    lines.append(f"NodeName={NODE} NodeAddr=127.0.0.1 CPUs={cpus} State=UNKNOWN")
    lines.append(f"PartitionName={NODE} Nodes={NODE} Default=YES MaxTime=INFINITE State=UP")
    return "\n".join(lines) + "\n"


def command(daemon, folder):
    """The command line of a daemon in the foreground, by which stop also knows it."""
    folder = Path(folder).resolve()
    conf = str(folder / "slurm.conf")
    if daemon == "munged":
        return ["munged", "--foreground", f"--socket={munge_socket(folder)}", f"--key-file={folder / 'munge.key'}",
                f"--pid-file={folder / 'munged.pid'}", f"--seed-file={folder / 'munged.seed'}"]
    if daemon == "slurmctld":
        return ["slurmctld", "-D", "-f", conf]
    return ["slurmd", "-D", "-f", conf, "-N", NODE]


def write_key(path):
    # munged refuses a key that others can read
    path = Path(path)
    path.unlink(missing_ok=True)
    descriptor = os.open(path, os.O_WRONLY | os.O_CREAT | os.O_EXCL, 0o600)
    with os.fdopen(descriptor, "wb") as handle:
        handle.write(os.urandom(1024))


def running(pid):
    """Whether a process lives, a zombie left to a parent that does not reap counting as ended."""
    try:
        fields = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()
    except (FileNotFoundError, ProcessLookupError):
        return False
    return fields[0] != "Z"


def command_line(pid):
    try:
        text = Path(f"/proc/{pid}/cmdline").read_bytes().decode(errors="replace")
    except (FileNotFoundError, ProcessLookupError):
        return []
    return text.split("\0")[:-1]


def stop(folder, polls=STOP_POLLS):
    """Stop the daemons that the pid files of folder name, where each runs on this folder's files."""
    folder = Path(folder).resolve()
    stopped = []
    for daemon in reversed(DAEMONS):
        pid_file = folder / f"{daemon}.pid"
        try:
            pid = int(pid_file.read_text().split()[0])
        except FileNotFoundError:
            continue
        except (ValueError, IndexError):
            raise SlurmError(f"{pid_file} does not hold a process id") from None
        expected = command(daemon, folder)
        found = command_line(pid)
        # a pid file left by a daemon that has ended may name an unrelated process by now
        if not running(pid) or not found or Path(found[0]).name != daemon or found[1:] != expected[1:]:
            pid_file.unlink(missing_ok=True)
            continue
        os.kill(pid, signal.SIGTERM)
        for _ in range(polls):
            if not running(pid):
                break
            time.sleep(POLL_SECONDS)
        else:
            raise SlurmError(f"{daemon} (process {pid}) still runs after {polls} polls since it was told to stop")
        pid_file.unlink(missing_ok=True)
        stopped.append(f"{daemon} (process {pid})")
    return stopped


def logs(folder):
    text = []
    for daemon in DAEMONS:
        path = Path(folder) / f"{daemon}.out"
        if path.exists():
            text.append(f"--- {path}\n{path.read_text(errors='replace')}")
        else:
            text.append(f"--- {path}: not written")
    return "\n".join(text)


def node_state(conf):
    environment = dict(os.environ, SLURM_CONF=str(conf))
    finished = subprocess.run(
        ["sinfo", "--noheader", "--nodes", NODE, "--format", "%t"],
        env=environment, stdin=subprocess.DEVNULL, capture_output=True, text=True,
    )
    return finished.stdout.strip() if finished.returncode == 0 else None


def wait(processes, ready, polls):
    """The poll at which ready() first holds, or None; a daemon that ends before that is an error."""
    for poll in range(1, polls + 1):
        ended = [f"{daemon} exited with status {process.returncode}"
                 for daemon, process in processes.items() if process.poll() is not None]
        if ended:
            raise SlurmError(", ".join(ended))
        if ready():
            return poll
        time.sleep(POLL_SECONDS)
    return None


def end(processes):
    for process in processes.values():
        if process.poll() is None:
            process.terminate()
    for _ in range(STOP_POLLS):
        if all(process.poll() is not None for process in processes.values()):
            return
        time.sleep(POLL_SECONDS)


def start(folder, cpus, polls=POLLS):
    """Start munged, slurmctld and slurmd on fresh files and wait until the node is idle."""
    missing = [name for name in COMMANDS if shutil.which(name) is None]
    if missing:
        raise SlurmError(f"{', '.join(missing)} not on PATH; Debian's slurm-wlm and munge provide them")
    folder = Path(folder).resolve()
    stop(folder)
    for name in ("state", "spool"):
        shutil.rmtree(folder / name, ignore_errors=True)
        (folder / name).mkdir(parents=True)
    conf = folder / "slurm.conf"
    socket_path = munge_socket(folder)
    socket_path.parent.mkdir(exist_ok=True)
    socket_path.parent.chmod(0o755)
    # a socket left by a munged that was killed would pass for the new one's
    for path in [socket_path] + [folder / f"{daemon}{suffix}" for daemon in DAEMONS for suffix in (".out", ".log")]:
        path.unlink(missing_ok=True)
    host = socket.gethostname().split(".")[0]
    write_text(conf, configuration(folder, host, cpus, free_ports(2)))
    write_key(folder / "munge.key")

    states = []

    def idle():
        states.append(node_state(conf))
        return states[-1] == "idle"

    # in the foreground each daemon stays a child, so that one that ends during start-up is seen at once;
    # its own session keeps it out of make's signals, and its output goes to a file rather than make's pipe
    processes = {}
    try:
        for daemon in DAEMONS:
            with open(folder / f"{daemon}.out", "w") as output:
                processes[daemon] = subprocess.Popen(command(daemon, folder), stdin=subprocess.DEVNULL,
                                                     stdout=output, stderr=subprocess.STDOUT, start_new_session=True)
            # Slurm's daemons sign their first messages through munged, so its socket must be there first
            if daemon == "munged" and wait(processes, socket_path.exists, polls) is None:
                raise SlurmError(f"munged made no socket {socket_path} in {polls} polls")
        poll = wait(processes, idle, polls)
        if poll is None:
            raise SlurmError(f"node {NODE} is not idle after {polls} polls (last state: {states[-1] or 'no answer'})")
        return poll
    except SlurmError as error:
        end(processes)
        raise SlurmError(f"{error}\n{logs(folder)}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ebpulse.slurm")
    parser.add_argument("action", choices=["start", "stop"])
    parser.add_argument("--folder", default="build/slurm")
    parser.add_argument("--cpus", type=int, default=cpus())
    parser.add_argument("--polls", type=int, default=POLLS)
    arguments = parser.parse_args(argv)
    try:
        if arguments.action == "start":
            poll = start(arguments.folder, arguments.cpus, arguments.polls)
            conf = Path(arguments.folder).resolve() / "slurm.conf"
            print(f"ebpulse.slurm: node {NODE} with {arguments.cpus} CPUs idle at poll {poll} of {arguments.polls}, "
                  f"SLURM_CONF={conf}")
        else:
            stopped = stop(arguments.folder)
            print(f"ebpulse.slurm: stopped {', '.join(stopped)}" if stopped else "ebpulse.slurm: no daemon was running")
    except (SlurmError, OSError) as error:
        print(f"ebpulse.slurm: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
