import importlib.util
import io
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("trim_procedure_bench", ROOT / "benches" / "trim_procedure.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)
BenchError = bench.BenchError
UNIT = bench.procedure.UNIT


def gain(exact, code):
    """Bank whose gain is exactly two at the code `exact`, with the trim units on Cf."""
    return 1 + (1 + exact * UNIT) / (1 + code * UNIT)


def end_runs(exact_a, exact_b, offsets_a=(0.002, 0.0023), offsets_b=(-0.001, -0.0016)):
    return [
        {"codes": (code, code), "gain_a": gain(exact_a, code), "offset_a": offset_a,
         "gain_b": gain(exact_b, code), "offset_b": offset_b}
        for code, offset_a, offset_b in zip((0, 15), offsets_a, offsets_b)
    ]


COMMON = {"transfer_gain": 0.9995, "transfer_offset": 0.0004, "settle_left": 2e-4,
          "threshold_hi": 0.26, "threshold_lo": -0.24, "vref": 1.0, "noise_rms": 0.0, "seed": 1}


def test_interpolated_gain_follows_the_capacitor_ratio():
    lines = bench.bank_lines(*end_runs(8.4, 6.7))
    for code in range(16):
        assert bench.bank_at(lines["a"], code)[0] == pytest.approx(gain(8.4, code), abs=1e-12)
        assert bench.bank_at(lines["b"], code)[0] == pytest.approx(gain(6.7, code), abs=1e-12)
    assert bench.nearest_code(lines["a"]) == 8
    assert bench.nearest_code(lines["b"]) == 7
    assert bench.trim_step_pct(lines["a"]) == pytest.approx(0.0808, abs=0.0005)


def test_interpolated_offset_is_linear_in_the_code():
    lines = bench.bank_lines(*end_runs(8, 8))
    assert bench.bank_at(lines["a"], 0)[1] == pytest.approx(0.002)
    assert bench.bank_at(lines["a"], 10)[1] == pytest.approx(0.0022)
    assert bench.bank_at(lines["b"], 15)[1] == pytest.approx(-0.0016)


def test_banks_are_not_swapped():
    lines = bench.bank_lines(*end_runs(12.2, 3.1))
    assert (bench.nearest_code(lines["a"]), bench.nearest_code(lines["b"])) == (12, 3)
    parameters = bench.parameters_at(lines, COMMON, 12, 3)
    assert parameters["gain_a"] == pytest.approx(gain(12.2, 12))
    assert parameters["gain_b"] == pytest.approx(gain(3.1, 3))
    assert "gain_a" not in COMMON


def test_parameters_cover_every_plusarg_of_the_model():
    lines = bench.bank_lines(*end_runs(8, 7))
    parameters = bench.parameters_at(lines, COMMON, 8, 7)
    model_source = (ROOT / "rtl" / "rajca_model.sv").read_text()
    for name in parameters:
        assert f'"{name}' in model_source
    for name in ("gain_a", "offset_a", "gain_b", "offset_b", "transfer_gain", "settle_left", "threshold_lo"):
        assert name in parameters


def test_trim_step_far_from_nominal_is_refused():
    flat = end_runs(8, 7)
    flat[1]["gain_a"] = flat[0]["gain_a"] - 0.0002
    with pytest.raises(BenchError):
        bench.bank_lines(*flat)
    reversed_runs = end_runs(8, 7)
    reversed_runs[0]["gain_b"], reversed_runs[1]["gain_b"] = reversed_runs[1]["gain_b"], reversed_runs[0]["gain_b"]
    with pytest.raises(BenchError):
        bench.bank_lines(*reversed_runs)
    with pytest.raises(BenchError):
        bench.bank_line((8, 2.0, 0.0), (8, 2.001, 0.0), "A")


def test_held_run_checks_the_interpolation():
    lines = bench.bank_lines(*end_runs(8.4, 6.7))
    held = {"gain_a": gain(8.4, 8) + 0.00004, "offset_a": 0.0021, "gain_b": gain(6.7, 7), "offset_b": -0.0013}
    check = bench.interpolation_check(lines, held, (8, 7))
    assert check["held_gain_a_diff_pct"] == pytest.approx(-0.002, abs=1e-6)
    assert check["held_gain_b_diff_pct"] == pytest.approx(0, abs=1e-9)
    assert check["held_offset_b_diff_mv"] == pytest.approx(0.02, abs=1e-6)
    held["gain_b"] += 0.0005
    with pytest.raises(BenchError):
        bench.interpolation_check(lines, held, (8, 7))


def test_gain_deck_at_given_codes():
    template = (ROOT / "benches" / "mdac_gain.sp").read_text()
    text = bench.code_deck(template, (0, 15), "header.lib", "cells.spice", ROOT)
    assert ".param trim_a=0 trim_b=15" in text
    assert "trim_held.sp" not in text
    assert "print x1 b1 a1 x2 b2 a2 b3 a3 b4" in text
    with pytest.raises(BenchError):
        bench.code_deck(template.replace(bench.HELD_INCLUDE, ""), (0, 15), "header.lib", "cells.spice", ROOT)


def test_one_code_a_conversion(monkeypatch):
    seen = []

    def run_model(binary, parameters, stimulus):
        seen.append((parameters, stimulus))
        return np.loadtxt(io.StringIO("677\n"), dtype=int, ndmin=1)

    monkeypatch.setattr(bench.model, "run_model", run_model)
    record = io.StringIO()
    convert = bench.ModelConverter(Path("model_tb"), bench.bank_lines(*end_runs(8, 7)), COMMON, record)
    code = convert(0.3203125, 0, 15)
    assert code == 677 and isinstance(code, int)
    parameters, stimulus = seen[0]
    assert stimulus["start"] == stimulus["stop"] == 0.3203125 and stimulus["conversions"] == 1
    assert parameters["gain_a"] == pytest.approx(gain(8, 0))
    assert parameters["gain_b"] == pytest.approx(gain(7, 15))
    assert record.getvalue().split() == ["+0.320312500", "0", "15", "677"]


def test_a_missing_or_extra_code_fails():
    assert bench.read_code(np.array([512])) == 512
    with pytest.raises(BenchError):
        bench.read_code(np.array([], dtype=int))
    with pytest.raises(BenchError):
        bench.read_code(np.array([512, 513]))


def test_report_gives_the_figures_that_signoff_reads():
    result = {"best": (9, 7), "errors": (0.0006, -0.0001), "start": (8, 7), "thresholds": (0.26, -0.24),
              "misfit": 0.01, "conversions": 131}
    figures = bench.model.read_figures(bench.procedure.report(result, (8, 7)))
    assert figures["code_error"] == 1
    assert figures["best_code_a"] == 9 and figures["best_code_b"] == 7
    assert figures["conversions"] == 131
