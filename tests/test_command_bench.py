import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import command_bench  # noqa: E402

RC = """rc divider
v1 a 0 dc 1
r1 a b 1k
r2 b 0 3k
.control
op
let vb = v(b)
print vb
{extra}
.endc
.end
"""


def test_run_gives_its_log_and_cpu_time(tmp_path):
    run = command_bench.simulate(tmp_path / "rc", RC.format(extra=""))
    assert not run.failed
    assert command_bench.read_figures(run.log)["vb"] == pytest.approx(0.75)
    assert run.cpu_s >= 0
    assert (tmp_path / "rc" / "run.sp").exists() and "vb" in (tmp_path / "rc" / "run.log").read_text()


def test_collapsed_time_step_counts_as_a_failure(tmp_path):
    run = command_bench.simulate(tmp_path / "rc", RC.format(extra="echo Timestep too small; time = 1e-7"))
    assert run.failed


def test_ngspice_error_exit_counts_as_a_failure(tmp_path):
    run = command_bench.simulate(tmp_path / "rc", RC.format(extra="quit 1"))
    assert run.failed


def test_deck_holds_header_netlist_and_one_thread():
    text = command_bench.deck("old title\n.include $ROOT/spice/x.sp\n.control\nrun\n.endc\n", "new title",
                              "/run/header.spice", "/run/cells.spice", Path("/project"), "print a b")
    lines = text.splitlines()
    assert lines[:3] == ["new title", ".include /run/header.spice", ".include /run/cells.spice"]
    assert ".include /project/spice/x.sp" in lines and "old title" not in text
    assert text.index("set num_threads=1") < text.index("print a b") < text.index(".endc")
    with pytest.raises(command_bench.BenchError):
        command_bench.deck("title\nno control block\n", "t", "h", "n", Path("/p"), "print a")


def test_outside_signoff_gives_no_files(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.setenv(name, "x")
    assert command_bench.signoff_files("bench") == ("x", "x", Path("x"))
    monkeypatch.delenv("SIGNOFF_DIR")
    assert command_bench.signoff_files("bench") is None
