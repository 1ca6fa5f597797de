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


# runs that benches share

def shared_deck(folder, title, comment="* cells of one bench", r2="3k"):
    """An RC deck that includes a netlist of its own run folder, as a command bench's deck does."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(f"{comment}\nr2 b 0 {r2}\n")
    return f"{title}\n.include {folder / 'cells.spice'}\nv1 a 0 dc 1\nr1 a b 1k\n.control\nop\nlet vb = v(b)\nprint vb\n.endc\n.end\n"


def test_digest_ignores_titles_and_comments_but_not_the_circuit(tmp_path):
    first = shared_deck(tmp_path / "a", "model: a run")
    same = shared_deck(tmp_path / "b", "model_match: the same run", "* cells of another bench")
    other = shared_deck(tmp_path / "c", "model: a run", r2="1k")
    assert command_bench.deck_digest(first) == command_bench.deck_digest(same)
    assert command_bench.deck_digest(first) != command_bench.deck_digest(other)


def test_a_shared_deck_runs_once_and_is_read_by_the_next_bench(tmp_path, monkeypatch):
    spec = tmp_path / "spec"
    runs = []
    real = command_bench.simulate

    def counted(folder, text):
        runs.append(folder)
        return real(folder, text)

    monkeypatch.setattr(command_bench, "simulate", counted)
    first = command_bench.simulate_shared(spec / "model" / "tt", shared_deck(spec / "model" / "tt", "model: a run"))
    again = command_bench.simulate_shared(spec / "model_match" / "tt",
                                          shared_deck(spec / "model_match" / "tt", "model_match: a run"))
    other = command_bench.simulate_shared(spec / "model_match" / "tt",
                                          shared_deck(spec / "model_match" / "tt", "model_match: a run", r2="1k"))
    assert len(runs) == 2 and not first.reused and again.reused and not other.reused
    assert first.folder == again.folder != other.folder and first.folder.parent == spec / "shared"
    assert command_bench.read_figures(again.log)["vb"] == pytest.approx(0.75)
    assert command_bench.read_figures(other.log)["vb"] == pytest.approx(0.5)
    assert again.cpu_s == 0 and first.cpu_s >= 0
    listing = (spec / "model_match" / "tt" / command_bench.SHARED_LIST).read_text().splitlines()
    assert listing == [f"{first.folder} read", f"{other.folder} ran"]
    assert command_bench.run_folder(first, spec / "model" / "tt", "x") == first.folder
    assert command_bench.run_folder(command_bench.Run(False, "", 0.0), spec, "x") == spec / "x"


def test_a_failed_shared_run_fails_for_every_bench(tmp_path):
    spec = tmp_path / "spec"
    text = shared_deck(spec / "model" / "tt", "model: a run").replace("print vb", "print vb\nquit 1")
    first = command_bench.simulate_shared(spec / "model" / "tt", text)
    again = command_bench.simulate_shared(spec / "model_match" / "tt", text)
    assert first.failed and again.failed and again.reused
