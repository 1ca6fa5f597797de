import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "bias_startup.sp"
CASE = ROOT / "tests" / "cases" / "bias_startup_known.sp"

def control_block(text):
    match = re.search(r"^\.control\n.*?^\.endc\n", text, re.MULTILINE | re.DOTALL)
    assert match, "no .control block in the bench"
    return match.group(0)

def run_case(tmp_path, case_text):
    deck = case_text.replace("\n.end\n", "\n" + control_block(BENCH.read_text()) + ".end\n")
    path = tmp_path / "case.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=tmp_path, timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^\s*([a-z_0-9]+) = (\S+)\s*$", line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures, result.stdout + result.stderr

def case(**params):
    text = CASE.read_text()
    for name, value in params.items():
        text = re.sub(rf"\b{name}=\S+", f"{name}={value}", text, count=1)
    return text

def test_time_to_two_percent(tmp_path):
    figures, _ = run_case(tmp_path, case())
    assert figures["t_us"] == pytest.approx(1 + 3.912, abs=0.03)
    assert figures["i_live_ua"] == pytest.approx(10, rel=1e-3)

def test_slower_start_takes_twice_the_settling(tmp_path):
    figures, _ = run_case(tmp_path, case(tau="2u"))
    assert figures["t_us"] == pytest.approx(1 + 2 * 3.912, abs=0.05)

def test_output_below_the_live_current_gives_no_time(tmp_path):
    figures, log = run_case(tmp_path, case(final="9u"))
    assert "t_us" not in figures
    assert "more than 2% from the live" in log

def test_stuck_bias_gives_no_time(tmp_path):
    figures, _ = run_case(tmp_path, case(final="1n"))
    assert "t_us" not in figures

def test_missing_probe_fails(tmp_path):
    text = case().replace("vm1 iout1 ibias 0\n", "rm1 iout1 ibias 1\n")
    figures, _ = run_case(tmp_path, text)
    assert "t_us" not in figures
