import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("trim_procedure", ROOT / "scripts" / "trim_procedure.py")
trim_procedure = importlib.util.module_from_spec(spec)
spec.loader.exec_module(trim_procedure)
TrimError = trim_procedure.TrimError

# least trim unit over Cf, about 2.1 fF over 1.3 pF
UNIT = 0.00163


def bank(exact):
    """Gain against trim code of a bank whose gain is exactly two at the code `exact`."""
    return lambda code: 1 + (1 + exact * UNIT) / (1 + code * UNIT)


def converter(bank_a, bank_b, high=0.0, low=0.0, offset=0.0):
    """Ideal 1.5-bit-a-cycle cyclic converter, Vref = 1 V: bank A transfers the input and makes the even residues, bank B the odd ones."""

    def convert(vin, code_a, code_b):
        gains = bank_a(code_a), bank_b(code_b)
        residue = vin + offset
        code = 512
        for stage in range(1, 10):
            decision = 1 if residue > 0.25 + high else -1 if residue < -0.25 + low else 0
            code += decision * 2 ** (9 - stage)
            gain = gains[stage % 2]
            residue = gain * residue - (gain - 1) * decision + offset
        return min(max(code, 1), 1023)

    return convert


def test_ideal_converter_gives_the_ideal_code():
    convert = converter(bank(8), bank(8))
    for vin in np.linspace(-0.99, 0.99, 397):
        assert convert(vin, 8, 8) == 512 + round(vin * 512)
    assert convert(1.2, 8, 8) == 1023
    assert convert(-1.2, 8, 8) == 1


def test_gain_of_the_test_banks():
    assert bank(8)(8) == pytest.approx(2)
    assert (bank(8)(0) / 2 - 1) * 100 == pytest.approx(0.65, abs=0.02)
    assert (bank(8)(15) / 2 - 1) * 100 == pytest.approx(-0.56, abs=0.02)


@pytest.mark.parametrize("exact_a, exact_b, best", [
    (11.3, 5.8, (11, 6)),
    (3.6, 12.6, (4, 13)),
    (8.2, 7.7, (8, 8)),
    (9.8, 9.3, (10, 9)),
    (6.3, 10.2, (6, 10)),
])
def test_known_gains_in_both_directions(exact_a, exact_b, best):
    result = trim_procedure.trim(converter(bank(exact_a), bank(exact_b)), nominal=True)
    assert result["best"] == best
    for error, exact, code in zip(result["errors"], (exact_a, exact_b), (8, 8)):
        assert error == pytest.approx(bank(exact)(code) / 2 - 1, abs=0.0002)


def test_bank_a_and_bank_b_are_not_swapped():
    assert trim_procedure.trim(converter(bank(12.2), bank(8.1)), nominal=True)["best"] == (12, 8)
    assert trim_procedure.trim(converter(bank(8.1), bank(12.2)), nominal=True)["best"] == (8, 12)


def test_known_gains_from_the_held_codes():
    assert trim_procedure.trim(converter(bank(11.3), bank(5.8)), start=(8, 7), nominal=True)["best"] == (11, 6)


@pytest.mark.parametrize("high, low, offset", [
    (0.125, -0.125, 0.0),
    (-0.125, 0.125, 0.0),
    (0.09, 0.11, 0.001),
    (-0.1, -0.06, -0.002),
])
def test_comparator_and_residue_offsets(high, low, offset):
    result = trim_procedure.trim(converter(bank(11.3), bank(5.8), high, low, offset))
    assert result["best"] == (11, 6)
    assert result["thresholds"][0] == pytest.approx(0.25 + high - offset, abs=1 / 1024)
    assert result["thresholds"][1] == pytest.approx(-0.25 + low - offset, abs=1 / 1024)


def test_edges_of_the_trim_range():
    assert trim_procedure.trim(converter(bank(0.3), bank(14.7)), nominal=True)["best"] == (0, 15)
    assert trim_procedure.trim(converter(bank(14.6), bank(-0.3)), nominal=True)["best"] == (15, 0)


def test_gain_outside_the_trim_range_fails():
    with pytest.raises(TrimError, match="outside the trim range"):
        trim_procedure.trim(converter(bank(18), bank(8)), nominal=True)
    with pytest.raises(TrimError, match="outside the trim range"):
        trim_procedure.trim(converter(bank(8), bank(-2.5)), nominal=True)


def test_number_of_conversions():
    # codes that move take a second pass of transitions at the predicted codes
    moved = converter(bank(11.3), bank(5.8))
    assert trim_procedure.trim(moved, nominal=True)["conversions"] <= 192
    assert trim_procedure.trim(moved)["conversions"] <= 240
    held = converter(bank(8.1), bank(7.9))
    assert trim_procedure.trim(held, nominal=True)["conversions"] <= 96


def test_second_pass_measures_the_step():
    # the drawn step is 15% larger than the design step that the first pass assumes, and
    # the gain at code 8 lies 0.47 drawn steps from two, so only the measured step keeps code 8
    def drawn(exact):
        return lambda code: 2 * (1 - 1.15 * trim_procedure.STEP * (code - exact))
    result = trim_procedure.trim(converter(drawn(7.53), drawn(8.0)), start=(8, 8), nominal=True)
    assert result["best"] == (8, 8)


def test_limit_stops_the_procedure():
    with pytest.raises(TrimError, match="stopped after 1 conversions"):
        trim_procedure.trim(converter(bank(8), bank(8)), nominal=True, limit=1)


@pytest.mark.parametrize("garble, message", [
    (lambda code, vin: 0, "outside 1..1023"),
    (lambda code, vin: 1024, "outside 1..1023"),
    (lambda code, vin: code + 0.5, "not an integer"),
    (lambda code, vin: str(code), "not an integer"),
    (lambda code, vin: True, "not an integer"),
    (lambda code, vin: code ^ 256, "no gain in the trim range"),
    (lambda code, vin: code - 3 if round(vin * 4096) % 2 else code, "must rise"),
])
def test_garbled_conversions_fail(garble, message):
    ideal = converter(bank(9.2), bank(7.1))
    with pytest.raises(TrimError, match=message):
        trim_procedure.trim(lambda vin, a, b: garble(ideal(vin, a, b), vin), nominal=True)


def test_missing_conversions_fail():
    ideal = converter(bank(9.2), bank(7.1))
    calls = []

    def missing(vin, code_a, code_b):
        calls.append(vin)
        return None if len(calls) == 20 else ideal(vin, code_a, code_b)

    with pytest.raises(TrimError, match="returned no code"):
        trim_procedure.trim(missing, nominal=True)

    def failing(vin, code_a, code_b):
        raise RuntimeError("tester timed out")

    with pytest.raises(TrimError, match="tester timed out"):
        trim_procedure.trim(failing, nominal=True)


def test_a_converter_without_residue_gain_steps_fails():
    # codes from a plain quantiser with its slope 2 % off fit no cyclic converter
    with pytest.raises(TrimError, match="fit no cyclic converter"):
        trim_procedure.trim(lambda vin, a, b: 512 + round(vin * 512 * 1.02), nominal=True)


def test_probe_step_beyond_the_range_fails():
    ideal = converter(bank(8), bank(8))
    with pytest.raises(TrimError, match="more than any gain in range"):
        trim_procedure.trim(lambda vin, a, b: ideal(vin, a, b) + (12 if b == 0 else 0))


def test_best_code_in_both_directions():
    step = trim_procedure.STEP
    assert trim_procedure.best_code(0.0, 8, "A") == 8
    assert trim_procedure.best_code(3.3 * step, 8, "A") == 11
    assert trim_procedure.best_code(-2.7 * step, 8, "A") == 5
    assert trim_procedure.best_code(-2.7 * step, 10, "B") == 7
    with pytest.raises(TrimError):
        trim_procedure.best_code(9 * step, 8, "A")


def test_fit_of_exact_transitions():
    convert = converter(bank(10.4), bank(6.2))
    transitions = []
    for code, guess in trim_procedure.plan(0.25, -0.25):
        low, high = guess - 8 / 512, guess + 8 / 512
        for _ in range(40):
            middle = (low + high) / 2
            low, high = (low, middle) if convert(middle, 8, 8) >= code else (middle, high)
        transitions.append((high, code))
    errors, misfit = trim_procedure.fit(transitions)
    assert errors[0] == pytest.approx(bank(10.4)(8) / 2 - 1, abs=2e-6)
    assert errors[1] == pytest.approx(bank(6.2)(8) / 2 - 1, abs=2e-6)
    assert np.abs(misfit).max() < 0.01


def test_held_codes():
    assert trim_procedure.held_codes(".param trim_a=8 trim_b=7\n") == (8, 7)
    with pytest.raises(TrimError):
        trim_procedure.held_codes(".param trim_a=8\n")


def test_reads_the_code_of_a_conversion():
    text = ("adc_dc tt temp=25.0 trim_a=5.0 trim_b=12.0 vin=0.2519: power_w=0.004995, b0=0, code=640, err_lsb=0.97\n"
            "row conversion_typical, met on the schematic: 0.9728 LSB (at most 1)\n")
    assert trim_procedure.read_code(text, "tt") == 640
    assert trim_procedure.read_code(text.replace("code=640", "code=640.0"), "tt") == 640
    assert trim_procedure.read_code(text.replace("code=640", "code=failed"), "tt") is None
    assert trim_procedure.read_code(text, "ss_hot") is None
    assert trim_procedure.read_code("", "tt") is None


def test_command_line_needs_a_converter(capsys):
    assert trim_procedure.main([]) == 2
