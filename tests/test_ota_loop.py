import math
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "ota_loop.sp"
CASE = ROOT / "tests" / "cases" / "ota_loop_known.sp"
FIGURES = ("pm_deg", "cm_pm_deg", "dc_gain_db", "swing_gain_db")
SWING = ("k_m10", "k_m05", "k_0", "k_p05", "k_p10")

BASE = {
    "gm": 2e-3, "ro": 5e6, "co": 0.2e-12, "cl": 1e-12, "cf": 1e-12,
    "cs_a": 1.2222e-12, "cs_t": 0.1111e-12, "c2_a": 2.122e-12, "c2_t": 0.796e-12, "kt": 1.0,
    "gcm": 1e-3, "ccm_a": 1.5e-12, "ccm_t": 1.5e-12,
    "k_m10": 1.0, "k_m05": 1.0, "k_0": 1.0, "k_p05": 1.0, "k_p10": 1.0,
}


def measurement():
    text = BENCH.read_text()
    start = text.index("\n.control") + 1
    end = text.index("\n.endc", start) + len("\n.endc")
    return text[start:end] + "\n"


def deck(params, drop=(), replace=()):
    lines = CASE.read_text().splitlines()
    marker = lines.index("* known answer parameters")
    lines[marker + 1] = ".param " + " ".join(f"{name}={value:.6g}" for name, value in params.items())
    lines = [line for line in lines if not any(line.startswith(name + " ") for name in drop)]
    text = "\n".join(lines) + "\n"
    for old, new in replace:
        assert old in text
        text = text.replace(old, new)
    end = text.rindex("\n.end")
    return text[:end + 1] + measurement() + text[end + 1:]


def simulate(tmp_path, params, **edits):
    path = tmp_path / "ota_loop_known.sp"
    path.write_text(deck(params, **edits))
    run = subprocess.run(["ngspice", "-b", path.name], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    figures = {}
    for name in FIGURES:
        found = re.findall(rf"^{name} = (\S+)\s*$", run.stdout, re.M)
        try:
            figures[name] = float(found[-1]) if found else None
        except ValueError:
            figures[name] = None
    return figures


def passes(value, limit):
    return value is not None and math.isfinite(value) and value >= limit


# the same circuit by hand: output node, feedback divider and the two second poles
def output_impedance(s, p, mode, swing_factor=1.0):
    resistance = p["ro"] * (1 if mode == 0 else p["kt"]) * swing_factor
    cs = p["cs_a"] if mode == 0 else p["cs_t"]
    feedback = 1 / (1 / (s * p["cf"] + 1 / (s * 1e9)) + 1 / (s * cs))
    return 1 / (1 / resistance + s * (p["co"] + p["cl"]) + feedback)


def differential_loop(f, p, mode):
    s = 2j * np.pi * f
    cs = p["cs_a"] if mode == 0 else p["cs_t"]
    top = 1 / (s * p["cf"] + 1 / (s * 1e9))
    beta = (1 / (s * cs)) / (top + 1 / (s * cs))
    pole = 1 / (1 + s * 500 * (p["c2_a"] if mode == 0 else p["c2_t"]))
    return p["gm"] * pole * beta * output_impedance(s, p, mode)


def common_loop(f, p, mode):
    s = 2j * np.pi * f
    pole = 1 / (1 + s * 1e3 * (p["ccm_a"] if mode == 0 else p["ccm_t"]))
    return p["gcm"] * pole * output_impedance(s, p, mode)


def margin(loop, p, mode):
    f = np.logspace(2, 10, 200001)
    t = loop(f, p, mode)
    crossing = np.nonzero((np.abs(t[:-1]) >= 1) & (np.abs(t[1:]) < 1))[0]
    if len(crossing) == 0:
        return 0.0
    phase = np.degrees(np.unwrap(np.angle(t)))
    return 180 + phase[crossing[0]]


def gain_db(p, mode, swing_factor):
    s = 2j * np.pi * 100
    pole = 1 / (1 + s * 500 * (p["c2_a"] if mode == 0 else p["c2_t"]))
    return 20 * math.log10(abs(p["gm"] * pole * output_impedance(s, p, mode, swing_factor)))


def expected(p):
    return {
        "pm_deg": min(margin(differential_loop, p, mode) for mode in (0, 1)),
        "cm_pm_deg": min(margin(common_loop, p, mode) for mode in (0, 1)),
        "dc_gain_db": min(gain_db(p, mode, p["k_0"]) for mode in (0, 1)),
        "swing_gain_db": min(gain_db(p, mode, p[name]) for mode in (0, 1) for name in SWING),
    }


def check(figures, answer):
    assert figures["pm_deg"] == pytest.approx(answer["pm_deg"], abs=0.5)
    assert figures["cm_pm_deg"] == pytest.approx(answer["cm_pm_deg"], abs=0.5)
    assert figures["dc_gain_db"] == pytest.approx(answer["dc_gain_db"], abs=0.05)
    assert figures["swing_gain_db"] == pytest.approx(answer["swing_gain_db"], abs=0.05)


# amplify phase worse differentially, transfer phase worse in common mode and gain
AMPLIFY_WORSE = dict(BASE, c2_a=2.6e-12, c2_t=0.3e-12, ccm_a=0.5e-12, ccm_t=2.5e-12, kt=0.5,
                     k_m10=0.3, k_m05=0.8, k_p05=0.9, k_p10=0.5)
# the opposite order in every pair
TRANSFER_WORSE = dict(BASE, c2_a=1.0e-12, c2_t=1.2e-12, ccm_a=2.5e-12, ccm_t=0.5e-12, kt=2.0,
                      k_m10=0.7, k_m05=0.9, k_p05=0.25, k_p10=0.6)


# every figure clear of its limit, for the cases that break the circuit
PASSING = dict(BASE, c2_a=0.5e-12, c2_t=0.3e-12, ccm_a=0.5e-12, ccm_t=0.5e-12)
LIMITS = {"pm_deg": 60, "cm_pm_deg": 45, "dc_gain_db": 72, "swing_gain_db": 72}


def test_known_loop_amplify_phase_worse(tmp_path):
    answer = expected(AMPLIFY_WORSE)
    assert margin(differential_loop, AMPLIFY_WORSE, 0) < margin(differential_loop, AMPLIFY_WORSE, 1) - 10
    assert margin(common_loop, AMPLIFY_WORSE, 1) < margin(common_loop, AMPLIFY_WORSE, 0) - 10
    assert 50 < answer["pm_deg"] < 70
    check(simulate(tmp_path, AMPLIFY_WORSE), answer)


def test_known_loop_transfer_phase_worse(tmp_path):
    answer = expected(TRANSFER_WORSE)
    assert margin(differential_loop, TRANSFER_WORSE, 1) < margin(differential_loop, TRANSFER_WORSE, 0) - 10
    assert margin(common_loop, TRANSFER_WORSE, 0) < margin(common_loop, TRANSFER_WORSE, 1) - 10
    check(simulate(tmp_path, TRANSFER_WORSE), answer)


@pytest.mark.parametrize("point", SWING)
def test_swing_gain_takes_the_smallest_point(tmp_path, point):
    params = dict(BASE, **{name: 0.8 for name in SWING})
    params["k_0"] = 1.0
    params[point] = 0.2
    figures = simulate(tmp_path, params)
    assert figures["swing_gain_db"] == pytest.approx(gain_db(params, 0, 0.2), abs=0.05)
    assert figures["dc_gain_db"] == pytest.approx(gain_db(params, 0, params["k_0"]), abs=0.05)


def test_known_loop_that_passes(tmp_path):
    figures = simulate(tmp_path, PASSING)
    check(figures, expected(PASSING))
    for figure, limit in LIMITS.items():
        assert passes(figures[figure], limit)


def test_loop_without_crossover_fails(tmp_path):
    figures = simulate(tmp_path, dict(PASSING, gm=1e-9, gcm=1e-9))
    assert not passes(figures["pm_deg"], 60)
    assert not passes(figures["cm_pm_deg"], 45)


@pytest.mark.parametrize("copy, figure", [
    ("xdv", "pm_deg"), ("xdi", "pm_deg"), ("xcv", "cm_pm_deg"), ("xci", "cm_pm_deg"),
    ("xe", "dc_gain_db"), ("xs0", "swing_gain_db"), ("xs4", "swing_gain_db"),
])
def test_missing_copy_fails(tmp_path, copy, figure):
    assert expected(PASSING)[figure] > LIMITS[figure] + 5
    figures = simulate(tmp_path, PASSING, drop=(copy,))
    assert not passes(figures[figure], LIMITS[figure])


def test_missing_output_node_fails(tmp_path):
    figures = simulate(tmp_path, PASSING, replace=(("rop oap 0", "rop oapx 0"), ("vzp outp oap", "vzp outp oapx"),
                                                          ("gop 0 oap", "gop 0 oapx"), ("cop oap 0", "cop oapx 0"),
                                                          ("gcp oap 0", "gcp oapx 0"),
                                                          ("xcore outp outn core", "xcore outpx outn core")))
    for figure, limit in LIMITS.items():
        assert not passes(figures[figure], limit)


def test_output_not_held_at_its_level_fails(tmp_path):
    figures = simulate(tmp_path, PASSING, replace=(("vswn sumn fbn dc {swing/2}", "vswn sumn fbn dc 0"),))
    for figure in ("pm_deg", "cm_pm_deg", "dc_gain_db"):
        assert passes(figures[figure], LIMITS[figure])
    assert not passes(figures["swing_gain_db"], 72)
