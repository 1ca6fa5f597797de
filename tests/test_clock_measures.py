"""Known-answer tests of the clock path measurements: the .meas lines of benches/clock_gen.sp
and the strobe shift at the end of the .control block of benches/adc_dc.sp, taken from the
benches as they stand and run in ngspice on PWL edges with known delays."""
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
CLOCK_BENCH = ROOT / "benches" / "clock_gen.sp"
ADC_BENCH = ROOT / "benches" / "adc_dc.sp"
CONFIG = ROOT / "signoff" / "rajca.toml"
SHIFT_START = "* largest move of the differential OTA output"

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")

VALUE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)", re.I)


def load(name):
    with open(CASES / name, "rb") as handle:
        return tomllib.load(handle)


def edges_pwl(toggles, high, ramp_ns):
    """PWL points of a node that starts at toggles[0] (0 or 1) and toggles at each mid-swing time."""
    level, points = toggles[0], [(0.0, toggles[0])]
    for mid in toggles[1:]:
        points += [(mid - ramp_ns / 2, level), (mid + ramp_ns / 2, 1 - level)]
        level = 1 - level
    return " ".join(f"{t:g}n {value * high:g}" for t, value in points)


def nodes_of(cases, name):
    nodes = dict(cases["nominal"]["nodes"])
    nodes.update(cases[name].get("nodes", {}))
    return nodes


def run_deck(text, folder):
    deck = folder / "case.sp"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                          timeout=300)
    values = {}
    for line in done.stdout.splitlines():
        match = VALUE.match(line)
        if match:
            word = match.group(2)
            try:
                values[match.group(1).lower()] = float(word)
            except ValueError:
                values[match.group(1).lower()] = word
    return values, done.stdout + done.stderr


def check(values, expect, log):
    for name, wanted in expect.items():
        assert name in values, f"{name} not printed\n{log[-3000:]}"
        if wanted == "failed":
            assert values[name] == "failed", f"{name} = {values[name]}, expected to fail"
        else:
            assert values[name] == pytest.approx(wanted, abs=0.01), name


# clock_gen.sp

def clock_measures():
    lines = [line for line in CLOCK_BENCH.read_text().splitlines() if line.lower().startswith(".meas")]
    assert len(lines) > 60, "the bench's .meas lines were not found"
    return lines


def clock_deck(name):
    cases = load("clock_gen_edges.toml")
    ramp, vdd, dvdd = cases["ramp_ns"], cases["vdd"], cases["dvdd"]
    top, inner = [], []
    for node, toggles in nodes_of(cases, name).items():
        high = dvdd if node in cases["on_dvdd"] else vdd
        if node.startswith("xsc."):
            local = node.split(".", 1)[1]
            inner.append(f"v{local} {local} gnd pwl({edges_pwl(toggles, high, ramp)})")
        else:
            top.append(f"v{node} {node} 0 pwl({edges_pwl(toggles, high, ramp)})")
    return "\n".join([
        f"known-answer case {name} of the clock_gen measurements",
        f".param vdd={vdd} dvdd={dvdd}",
        *top,
        ".subckt terms gnd", *inner, ".ends terms",
        "xsc 0 terms",
        # 10 uA from the level shifter's supplies, 0.1 mA from the clock generator's and switch_ctrl's
        "vavdd_ls avdd_ls 0 {vdd}", "rls avdd_ls 0 330k",
        "vdvdd dvdd 0 {dvdd}", "rdvdd dvdd 0 120k",
        "vavdd_cg avdd_cg 0 {vdd}", "rcg avdd_cg 0 33k",
        "vavdd_sc avdd_sc 0 {vdd}", "rsc avdd_sc 0 33k",
        ".tran 0.02n 220n",
        *clock_measures(),
        ".end", "",
    ])


@pytest.mark.parametrize("name", ["nominal", "swapped", "missing"])
def test_clock_gen_measures(name, tmp_path):
    values, log = run_deck(clock_deck(name), tmp_path)
    check(values, load("clock_gen_edges.toml")[name]["expect"], log)


def rows():
    with open(CONFIG, "rb") as handle:
        return {row["name"]: row for row in tomllib.load(handle).get("spec", [])}


def test_swapped_strobe_fails_its_row(tmp_path):
    row = rows()["clock_strobe_before_main"]
    values, _ = run_deck(clock_deck("swapped"), tmp_path)
    assert values["strobe_lead_ns"] < row["min"]


def test_every_clock_row_names_a_printed_figure(tmp_path):
    values, _ = run_deck(clock_deck("nominal"), tmp_path)
    figures = [row["figure"].split(".", 1)[1] for row in rows().values()
               if row["figure"].startswith("clock_gen.")]
    assert len(figures) >= 12
    for figure in figures:
        assert isinstance(values.get(figure), float), figure


# adc_dc.sp, the strobe shift at the end of its .control block

def shift_block():
    text = ADC_BENCH.read_text()
    start = text.index(SHIFT_START)
    return text[start:text.index(".endc", start)]


def shift_deck(name):
    cases = load("strobe_shift_edges.toml")
    ramp, vdd = cases["ramp_ns"], cases["vdd"]
    inner = [f"v{node} {node} gnd pwl({edges_pwl(toggles, vdd, ramp)})"
             for node, toggles in nodes_of(cases, name).items()]
    vd = cases[name].get("vd", cases["nominal"]["vd"])
    outp = " ".join(f"{t:g}n {1.65 + v / 2:g}" for t, v in vd)
    outn = " ".join(f"{t:g}n {1.65 - v / 2:g}" for t, v in vd)
    valid = cases["dvalid_ns"]
    return "\n".join([
        f"known-answer case {name} of the strobe shift of adc_dc",
        f".param vdd={vdd}",
        "vavdd avdd 0 {vdd}",
        f"vdvalid dvalid 0 pwl(0 0 {valid - 0.5:g}n 0 {valid + 0.5:g}n 1)",
        ".subckt nets gnd",
        f"voutp outp gnd pwl({outp})",
        f"voutn outn gnd pwl({outn})",
        *inner,
        ".ends nets",
        "xadc 0 nets",
        ".control",
        "tran 0.05n 900n",
        "meas tran t_valid when v(dvalid)=0.5 rise=1",
        shift_block(),
        ".endc",
        ".end", "",
    ])


@pytest.mark.parametrize("name", ["nominal", "swapped", "missing"])
def test_strobe_shift(name, tmp_path):
    values, log = run_deck(shift_deck(name), tmp_path)
    check(values, load("strobe_shift_edges.toml")[name]["expect"], log)


def test_shift_block_saves_its_nodes():
    text = ADC_BENCH.read_text()
    saved = " ".join(line for line in text.splitlines() if line.startswith("save "))
    for node in re.findall(r"v\((xadc\.\w+)\)", shift_block()):
        assert node in saved.split(), node
