import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import overrange  # noqa: E402
from command_bench import BenchError  # noqa: E402


def test_end_codes_beyond_full_scale():
    assert overrange.ideal_code(1.3) == 1023
    assert overrange.ideal_code(-1.3) == 1
    assert overrange.ideal_code(0.0) == 512


def test_errors_against_the_ideal_transfer():
    levels = (1.3, -0.2563, -1.3, 0.7254)
    assert overrange.errors(levels, (1023, 381, 1, 883)) == pytest.approx([0, 0.2256, 0, 0.4048], abs=1e-4)
    assert overrange.errors(levels, (1021, 380, 3, 883)) == pytest.approx([2, 0.7744, 2, 0.4048], abs=1e-4)


def test_missing_code_fails():
    with pytest.raises(BenchError):
        overrange.errors((1.3, -0.2563), (1023,))
