import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "adc_dc.sp"
CASE = ROOT / "tests" / "cases" / "adc_dc_known.sp"

# the resistive loads of the case: every source, averaged over a clock with 50% duty
POWER_MW = 3.3 + 1.2 + 2.15 + 1.15 + (1.775**2 + 1.525**2) / 1e3 + 0.5 * 1.2**2 / 1e3


def measurement(text):
    """The bench's control block up to its print line, which is all that reads the converter."""
    match = re.search(r"^\.control\n.*?^print code[^\n]*\n", text, re.MULTILINE | re.DOTALL)
    assert match, "no .control block ending in 'print code' in the bench"
    return match.group(0) + ".endc\n"


def run_case(tmp_path, **params):
    text = CASE.read_text()
    for name, value in params.items():
        text, count = re.subn(rf"\b{name}=\S+", f"{name}={value}", text, count=1)
        assert count == 1, name
    deck = text.replace("\n.end\n", "\n" + measurement(BENCH.read_text()) + ".end\n")
    path = tmp_path / "case.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=tmp_path, timeout=300)
    figures = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^\s*([a-z_0-9]+) = (\S+)\s*$", line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def test_code_and_error_one_lsb_high(tmp_path):
    figures = run_case(tmp_path)
    assert figures["code"] == 641
    assert figures["err_lsb"] == pytest.approx(1.0, abs=1e-6)


def test_error_is_absolute(tmp_path):
    figures = run_case(tmp_path, code=639)
    assert figures["code"] == 639
    assert figures["err_lsb"] == pytest.approx(1.0, abs=1e-6)


def test_negative_input(tmp_path):
    figures = run_case(tmp_path, vin=-0.5, code=256)
    assert figures["err_lsb"] == pytest.approx(0.0, abs=1e-6)


def test_every_bit_has_its_weight(tmp_path):
    for code in (1, 2, 4, 8, 16, 32, 64, 128, 256, 512, 1023):
        figures = run_case(tmp_path, vin=0, code=code)
        assert figures["code"] == code


def test_power_of_every_source(tmp_path):
    figures = run_case(tmp_path)
    assert figures["power_mw"] == pytest.approx(POWER_MW, rel=2e-3)


def test_no_dvalid_gives_no_code(tmp_path):
    figures = run_case(tmp_path, valid=0)
    assert "code" not in figures
    assert "err_lsb" not in figures
