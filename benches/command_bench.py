import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path
from typing import NamedTuple

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
OUTSIDE_SIGNOFF = 2


class BenchError(Exception):
    pass


class Run(NamedTuple):
    failed: bool
    log: str
    cpu_s: float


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
