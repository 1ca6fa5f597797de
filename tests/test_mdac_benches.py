import importlib.util
import math
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
spec = importlib.util.spec_from_file_location("trim_search", ROOT / "benches" / "trim_search.py")
trim_search = importlib.util.module_from_spec(spec)
spec.loader.exec_module(trim_search)


def control_block(bench):
    """The bench's own .control block, analysis and measurements together."""
    text = (ROOT / "benches" / bench).read_text()
    match = re.search(r"^\.control\n.*?^\.endc\n", text, re.MULTILINE | re.DOTALL)
    assert match, f"no .control block in {bench}"
    return match.group(0)


def run_case(tmp_path, case, bench, params, replace=()):
    """Runs a case deck with the bench's measurements spliced in; returns the exit status and the figures."""
    text = (CASES / case).read_text()
    for name, value in params.items():
        text, count = re.subn(rf"(?<=[ .]){name}=\S+", f"{name}={value}", text, count=1)
        assert count == 1, f"no parameter {name} in {case}"
    for old, new in replace:
        assert old in text, f"no line '{old}' in {case}"
        text = text.replace(old, new)
    deck = tmp_path / "case.sp"
    deck.write_text(text + control_block(bench) + ".end\n")
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    return run.returncode, trim_search.read_figures(run.stdout)


def residues(gain_a_hi, gain_a_lo, gain_b_hi, gain_b_lo):
    # the bench's ten read points for given end-point gains; x are transfers, b and a the banks' outputs
    x1, x2, b1, b3, a3 = 0.5, 1.0, 0.01, 0.49, 0.02
    b2 = b1 + gain_b_hi * (x2 - x1)
    b4 = b1 - gain_b_lo * (x1 - a3)
    a2 = a3 + gain_a_hi * (b2 - b3)
    a1 = a3 - gain_a_lo * (b3 - b1)
    return {"x1": x1, "b1": b1, "a1": a1, "x2": x2, "b2": b2, "a2": a2, "b3": b3, "a3": a3, "b4": b4}


def test_gain_of_two_reads_zero(tmp_path):
    status, figures = run_case(tmp_path, "mdac_gain.sp", "mdac_gain.sp", residues(2, 2, 2, 2))
    assert status == 0
    assert figures["err_a_pct"] == pytest.approx(0, abs=1e-6)
    assert figures["err_b_pct"] == pytest.approx(0, abs=1e-6)
    assert figures["points_per_us"] > 0


@pytest.mark.parametrize("order", ["high end worse", "low end worse"])
def test_gain_takes_the_worse_end_point(tmp_path, order):
    gains = (1.998, 2.006, 2.004, 1.999) if order == "high end worse" else (2.006, 1.998, 1.999, 2.004)
    status, figures = run_case(tmp_path, "mdac_gain.sp", "mdac_gain.sp", residues(*gains))
    assert status == 0
    assert figures["gain_a_hi"] == pytest.approx(gains[0], abs=1e-6)
    assert figures["gain_a_lo"] == pytest.approx(gains[1], abs=1e-6)
    assert figures["gain_b_hi"] == pytest.approx(gains[2], abs=1e-6)
    assert figures["gain_b_lo"] == pytest.approx(gains[3], abs=1e-6)
    assert figures["err_a_pct"] == pytest.approx(0.3, abs=1e-4)
    assert figures["err_b_pct"] == pytest.approx(0.2, abs=1e-4)


def test_gain_of_one_or_four_fails_the_row(tmp_path):
    status, figures = run_case(tmp_path, "mdac_gain.sp", "mdac_gain.sp", residues(1, 1, 2, 4))
    assert status == 0
    assert figures["err_a_pct"] == pytest.approx(50, abs=1e-3)
    assert figures["err_b_pct"] == pytest.approx(100, abs=1e-3)


def test_gain_without_a_top_plate_edge_prints_nothing(tmp_path):
    stuck = ("vb_top b_top 0 pulse(0 3.3 {t0+3n+tclk/2} 0.5n 0.5n {tclk/2 - 0.5n} {tclk})", "vb_top b_top 0 3.3")
    status, figures = run_case(tmp_path, "mdac_gain.sp", "mdac_gain.sp", residues(2, 2, 2, 2), [stuck])
    assert status != 0
    assert "err_a_pct" not in figures and "err_b_pct" not in figures


def test_gain_with_late_top_plate_edges_prints_nothing(tmp_path):
    late = ("pulse(0 3.3 {t0+3n} ", "pulse(0 3.3 {t0+23n} ")
    status, figures = run_case(tmp_path, "mdac_gain.sp", "mdac_gain.sp", residues(2, 2, 2, 2), [late])
    assert status != 0
    assert "err_a_pct" not in figures


def test_gain_of_a_dead_output_prints_nothing(tmp_path):
    flat = {name: 0 for name in residues(2, 2, 2, 2)}
    status, figures = run_case(tmp_path, "mdac_gain.sp", "mdac_gain.sp", flat)
    assert status != 0
    assert "err_a_pct" not in figures and "err_b_pct" not in figures


@pytest.mark.parametrize("tau, held, step", [(10e-9, -1, 2), (8e-9, -1, 2), (10e-9, 1, -2), (6e-9, -0.75, 1.5)])
def test_settle_reads_the_tail_and_the_step(tmp_path, tau, held, step):
    status, figures = run_case(tmp_path, "mdac_settle.sp", "mdac_settle.sp", {"tau": tau, "held": held, "step": step})
    assert status == 0
    # 70 ns after the vrefn switch closes, which is 2.5 ns after the decisions flip; the
    # 1 ns step of the ideal case costs 0.15% in interpolation, and a measure keeps seven
    # digits, 0.1 uV of a 1 V output
    assert figures["err_mv"] == pytest.approx(abs(step) * 1000 * math.exp(-70e-9 / tau), rel=3e-3, abs=2e-4)
    assert figures["step_v"] == pytest.approx(step, rel=1e-4)
    assert figures["points_per_us"] > 0


def test_settle_without_the_switch_edge_prints_nothing(tmp_path):
    stuck = ("va_dn a_dn 0 pwl(0 0 {t_flip+t_close-0.25n} 0 {t_flip+t_close+0.25n} 3.3)", "va_dn a_dn 0 0")
    status, figures = run_case(tmp_path, "mdac_settle.sp", "mdac_settle.sp", {}, [stuck])
    assert status != 0
    assert "err_mv" not in figures and "step_v" not in figures


def test_settle_with_a_late_switch_edge_prints_nothing(tmp_path):
    status, figures = run_case(tmp_path, "mdac_settle.sp", "mdac_settle.sp", {"t_close": 20e-9})
    assert status != 0
    assert "err_mv" not in figures
