import fcntl
import hashlib
import json
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path
from typing import NamedTuple, Optional

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE)
OUTSIDE_SIGNOFF = 2
SHARED = "shared"
# the shared runs that a command bench used, one line each: folder, then ran or read
SHARED_LIST = "shared_runs.txt"


class BenchError(Exception):
    pass


class Run(NamedTuple):
    """An ngspice run: failed, its standard output, its CPU time, and for a shared run its folder
    and whether another bench had run it."""
    failed: bool
    log: str
    cpu_s: float
    folder: Optional[Path] = None
    reused: bool = False


def read_figures(text):
    """Every 'name = number' line of a simulator log; names that repeat keep the last value."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            continue
    return figures


def signoff_files(bench):
    """Corner header, cell netlist and run folder that signoff gives a command bench, or None outside signoff."""
    try:
        return os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        print(f"{bench}: {missing} is not set; run it as a signoff command bench", file=sys.stderr)
        return None


def deck(template, title, header, netlist, root, prints=""):
    """A bench deck made runnable on its own: corner header and cells, one thread, extra figures printed."""
    body = template.split("\n", 1)[1]
    body = body.replace("$ROOT", str(root))
    body = body.replace(".control\n", ".control\nset num_threads=1\n", 1)
    if prints:
        body, count = re.subn(r"^\.endc$", f"{prints}\n.endc", body, count=1, flags=re.MULTILINE)
        if count != 1:
            raise BenchError(f"no .endc line in the deck of {title}")
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


def simulate(folder, text):
    """One ngspice run in its own folder; a collapsed time step counts as a failure.

    The child is reaped with wait4 rather than by subprocess, because only
    wait4 gives the CPU time of that one child while other runs go on in
    other threads.
    """
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    with tempfile.TemporaryFile("w+") as out, tempfile.TemporaryFile("w+") as err:
        process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=out, stderr=err, text=True)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        out.seek(0)
        err.seek(0)
        stdout, stderr = out.read(), err.read()
    (folder / "run.log").write_text(stdout + stderr)
    failed = process.returncode != 0 or "Timestep too small" in stdout + stderr
    return Run(failed, stdout, usage.ru_utime + usage.ru_stime)


def circuit_text(path, seen=()):
    """The lines of a netlist file that the simulator reads, without comments, with its includes in place."""
    path = Path(path)
    if path in seen or len(seen) > 8:
        raise BenchError(f"{path} includes itself or nests too deep")
    lines = []
    for line in path.read_text().splitlines():
        match = INCLUDE.match(line.strip())
        if match:
            lines.append(circuit_text(path.parent / match.group(1), seen + (path,)))
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.rstrip())
    return "\n".join(lines)


def deck_digest(text):
    """Digest of what a deck simulates: its lines but the title and comments, each included file in place.

    Two benches that give the same circuit, corner and commands under other
    titles, or from other run folders whose netlists differ only in their
    comments, get the same digest; a change of a corner, a netlist or a code
    gives another. The kit's .lib sections are named, not read: they do not
    change within a signoff run, the only scope of a shared run.
    """
    lines = []
    for line in text.splitlines()[1:]:
        match = INCLUDE.match(line.strip())
        if match:
            lines.append(circuit_text(match.group(1)))
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.rstrip())
    return hashlib.sha256("\n".join(lines).encode()).hexdigest()


def shared_folder(work):
    """spec/shared of the signoff run that gave a command bench its run folder spec/BENCH/POINT."""
    return Path(work).resolve().parents[1] / SHARED


def simulate_shared(work, text):
    """An ngspice run that the command benches of one signoff run share, run once and read by the others.

    model, model_match, trim_procedure and trim_search run some of the same
    decks at the same point (the block runs of the model, the trim codes at
    the ends). The first bench to ask runs the deck in spec/shared/DIGEST;
    a bench that asks while it runs waits on the folder's lock, then reads
    the log. The reader's run costs it no CPU time, and the run is counted
    once, under shared.
    """
    folder = shared_folder(work) / deck_digest(text)[:16]
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / "lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        record = folder / "run.json"
        if record.is_file():
            done = json.loads(record.read_text())
            run = Run(done["failed"], done["log"], 0.0, folder, True)
        else:
            run = simulate(folder, text)._replace(folder=folder)
            record.write_text(json.dumps({"failed": run.failed, "log": run.log, "cpu_s": run.cpu_s}))
    Path(work).mkdir(parents=True, exist_ok=True)
    with open(Path(work) / SHARED_LIST, "a") as listing:
        listing.write(f"{folder} {'read' if run.reused else 'ran'}\n")
    return run


def run_folder(run, work, name):
    """Where a run's files are: its shared folder, or work/name for a run of the bench's own."""
    return run.folder if run.folder is not None else Path(work) / name
