import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "comp_offset.sp"
IDEAL = ROOT / "tests" / "cases" / "comp_offset_ideal.sp"


def run_case(tmp_path, off_hi, off_lo, bench=None):
    bench = BENCH.read_text() if bench is None else bench
    title, body = bench.split("\n", 1)
    ideal = IDEAL.read_text().replace("off_hi=12m off_lo=-30m", f"off_hi={off_hi}m off_lo={off_lo}m")
    deck = f"{title}\n.param vdd=3.3 dvdd=1.2\n{ideal}\n{body}"
    path = tmp_path / "case.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=tmp_path, timeout=300)
    figures = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^\s*([a-z_0-9]+) = (\S+)\s*$", line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


@pytest.mark.parametrize("off_hi, off_lo", [(12, -30), (-30, 12), (45, 5)])
def test_known_offsets_and_the_larger(tmp_path, off_hi, off_lo):
    figures = run_case(tmp_path, off_hi, off_lo)
    assert figures["off_hi_mv"] == pytest.approx(off_hi, abs=0.5)
    assert figures["off_lo_mv"] == pytest.approx(off_lo, abs=0.5)
    assert figures["max_mv"] == pytest.approx(max(abs(off_hi), abs(off_lo)), abs=0.5)


def test_offset_beyond_the_search_span_fails(tmp_path):
    figures = run_case(tmp_path, 300, 0)
    assert "max_mv" not in figures


def test_missing_comparator_output_fails(tmp_path):
    bench = BENCH.read_text().replace("xhi inp_hi inn_hi vthp vthn strobe q_hi", "xhi inp_hi inn_hi vthp vthn strobe q_gone")
    figures = run_case(tmp_path, 12, -30, bench)
    assert "max_mv" not in figures
