import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("model", ROOT / "benches" / "model.py")
model = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model)

LSB = 1.0 / 512


def sine(amplitude, cycles=401, samples=4096, phase=0.3):
    n = np.arange(samples)
    return amplitude * np.sin(2 * np.pi * cycles * n / samples + phase)


def converted(volts, bow_lsb=0.0):
    # ideal 10-bit codes, with a bow of the transfer that is zero at both ends of the range
    bow = bow_lsb * (1 - np.clip(volts, -1, 1) ** 2)
    return np.clip(np.round(512 + volts / LSB + bow), 1, 1023).astype(int)


def test_sndr_of_a_sine_with_known_noise():
    rng = np.random.default_rng(3)
    amplitude, sigma = 400.0, 2.0
    codes = 512 + sine(amplitude) + rng.normal(0, sigma, 4096)
    expected = 10 * math.log10(amplitude ** 2 / 2 / sigma ** 2)
    assert model.sndr_db(codes) == pytest.approx(expected, abs=0.3)
    codes = 512 + sine(amplitude) + rng.normal(0, 2 * sigma, 4096)
    assert model.sndr_db(codes) == pytest.approx(expected - 6.02, abs=0.3)


def test_sndr_of_an_ideal_quantizer_at_minus_one_dbfs():
    codes = converted(sine(10 ** (-1 / 20)))
    assert model.sndr_db(codes) == pytest.approx(6.02 * 10 + 1.76 - 1, abs=0.3)


def test_sndr_counts_a_harmonic_as_distortion():
    clean = 512 + sine(400.0)
    third = sine(4.0, cycles=3 * 401 % 4096)
    assert model.sndr_db(clean + third) == pytest.approx(20 * math.log10(400 / 4), abs=0.1)


def test_sndr_looks_in_the_named_bin():
    codes = converted(sine(0.89, cycles=403))
    assert model.sndr_db(codes, cycles=401) < 0
    assert model.sndr_db(codes, cycles=403) > 55


def test_sndr_rejects_a_garbled_record():
    with pytest.raises(ValueError):
        model.sndr_db(converted(sine(0.89))[:-1])
    with pytest.raises(ValueError):
        model.sndr_db(converted(sine(0.89, cycles=512)), cycles=512)
    with pytest.raises(ValueError):
        model.sndr_db(np.full(4096, 512))
    with pytest.raises(ValueError):
        model.sndr_db([])


def ramp(per_code=16, span=1.05):
    return np.linspace(-span, span, int(2 * span * 512 * per_code))


def test_inl_of_an_ideal_ramp():
    assert model.inl_lsb(converted(ramp())) < 0.07
    assert model.inl_lsb(converted(ramp()[::-1])) < 0.07


def test_inl_of_a_known_bow():
    assert model.inl_lsb(converted(ramp(), bow_lsb=0.8)) == pytest.approx(0.8, abs=0.08)
    assert model.inl_lsb(converted(ramp(), bow_lsb=-1.6)) == pytest.approx(1.6, abs=0.08)


def test_inl_rejects_a_short_or_garbled_ramp():
    with pytest.raises(ValueError):
        model.inl_lsb(converted(ramp(span=0.9)))
    with pytest.raises(ValueError):
        model.inl_lsb(converted(ramp(per_code=2)))
    codes = converted(ramp())
    codes[100] = 1024
    with pytest.raises(ValueError):
        model.inl_lsb(codes)
    with pytest.raises(ValueError):
        model.inl_lsb([])


def gain_log(gain_a, offset_a, gain_b, offset_b, transfer_gain=1.0, transfer_offset=0.0):
    # the residues that mdac_gain reads, for known banks, with D = +1 in every amplify phase
    def a(v):
        return gain_a * v - (gain_a - 1) + offset_a

    def b(v):
        return gain_b * v - (gain_b - 1) + offset_b

    x1, x2, x3 = (transfer_gain * v + transfer_offset for v in (0.5, 1.0, 0.75))
    b1, b2, b3 = b(x1), b(x2), b(x3)
    a1, a2, a3 = a(b1), a(b2), a(b3)
    b4 = b(a3)
    values = dict(x1=x1, b1=b1, a1=a1, x2=x2, b2=b2, a2=a2, b3=b3, a3=a3, b4=b4)
    return "\n".join(f"{name} = {value:.9e}" for name, value in values.items())


def test_bank_parameters_in_both_orders():
    for gains, offsets in (((2.002, 1.997), (0.003, -0.001)), ((1.997, 2.002), (-0.001, 0.003))):
        log = gain_log(gains[0], offsets[0], gains[1], offsets[1], transfer_gain=0.9995, transfer_offset=0.002)
        parameters, fit = model.gain_parameters(model.read_figures(log))
        assert parameters["gain_a"] == pytest.approx(gains[0], abs=1e-7)
        assert parameters["gain_b"] == pytest.approx(gains[1], abs=1e-7)
        assert parameters["offset_a"] == pytest.approx(offsets[0], abs=1e-7)
        assert parameters["offset_b"] == pytest.approx(offsets[1], abs=1e-7)
        assert parameters["transfer_gain"] == pytest.approx(0.9995, abs=1e-7)
        assert parameters["transfer_offset"] == pytest.approx(0.002, abs=1e-7)
        assert fit < 1e-7


def test_bank_parameters_fail_on_a_missing_residue():
    log = gain_log(2.0, 0.0, 2.0, 0.0).replace("a2 =", "a2 garbled")
    with pytest.raises(model.BenchError):
        model.gain_parameters(model.read_figures(log))
    log = gain_log(2.0, 0.0, 2.0, 0.0).replace("b4 = ", "b4 = nan")
    with pytest.raises(model.BenchError):
        model.gain_parameters(model.read_figures(log))


def test_settling_fraction_keeps_its_sign():
    short = model.read_figures("held = -1.0\nearly = 0.9996\nfinal = 1.0\n")
    assert model.settle_parameter(short)["settle_left"] == pytest.approx(2e-4)
    over = model.read_figures("held = 1.0\nearly = -1.0006\nfinal = -1.0\n")
    assert model.settle_parameter(over)["settle_left"] == pytest.approx(-3e-4)
    with pytest.raises(model.BenchError):
        model.settle_parameter(model.read_figures("held = -1.0\nfinal = 1.0\n"))


def test_thresholds_from_trip_points():
    figures = model.read_figures("off_hi_mv = 12.5\noff_lo_mv = -7.5\n")
    thresholds = model.threshold_parameters(figures)
    assert thresholds["threshold_hi"] == pytest.approx(0.2625)
    assert thresholds["threshold_lo"] == pytest.approx(-0.2575)


def test_noise_estimate_refers_one_residue_to_the_input():
    noise = model.noise_parameter(model.read_figures("out_noise_uv = 173.2\n"))
    assert noise["noise_rms"] == pytest.approx(173.2e-6 / math.sqrt(3))
    for log in ("out_noise_uv =\n", "out_noise_uv = -5\n", ""):
        with pytest.raises(model.BenchError):
            model.noise_parameter(model.read_figures(log))
