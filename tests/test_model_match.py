import importlib.util
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "model_match.sp"
CASE = ROOT / "tests" / "cases" / "model_match_known.sp"
spec = importlib.util.spec_from_file_location("model_match", ROOT / "benches" / "model_match.py")
model_match = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model_match)
BenchError = model_match.BenchError
sys.path.insert(0, str(ROOT / "benches"))
from command_bench import Run  # noqa: E402

IDEAL = {"vref": 1.0, "transfer_gain": 1.0, "transfer_offset": 0.0, "gain_a": 2.0, "offset_a": 0.0, "gain_b": 2.0,
         "offset_b": 0.0, "settle_left": 0.0, "threshold_hi": 0.25, "threshold_lo": -0.25, "noise_rms": 0.0, "seed": 1}


def ideal_code(vin):
    return min(max(512 + round(vin * 512), 1), 1023)


def run_log(levels=(0.9548, -0.9613), codes=(1001, 20), drop=(), **changes):
    figures = {"points_per_us": 3200.0}
    for number, (level, code) in enumerate(zip(levels, codes), 1):
        figures.update({f"vin_{number}": level, f"t_valid_{number}": 2510.7e-9 + (number - 1) * 2000e-9,
                        f"code_{number}": code})
    figures.update(changes)
    return "\n".join(f"{name} = {value}" for name, value in figures.items() if name not in drop)


# pairing order

def test_each_input_follows_the_one_before_and_the_first_the_last():
    runs = model_match.runs_of([1, 2, 3, 4, 5, 6, 7, 8])
    assert runs == [[8, 1, 2, 3, 4], [4, 5, 6, 7, 8]]
    assert [level for levels in runs for level in levels[1:]] == [1, 2, 3, 4, 5, 6, 7, 8]
    assert model_match.runs_of([1, 2, 3], 1) == [[3, 1, 2, 3]]


def test_inputs_that_do_not_split_fail():
    with pytest.raises(BenchError):
        model_match.runs_of([1, 2, 3], 2)
    with pytest.raises(BenchError):
        model_match.runs_of([1, 2], 0)


def test_inputs_come_from_the_corner_row_in_its_order():
    text = (ROOT / model_match.LIMITS).read_text()
    row = next(row for row in tomllib.loads(text)["spec"] if row["name"] == "conversion_corners")
    inputs = model_match.corner_inputs(text)
    assert inputs == row["at"]["vin"] and len(inputs) == 8
    assert model_match.runs_of(inputs)[0][:2] == [inputs[-1], inputs[0]]


def test_corner_row_missing_or_garbled_fails():
    with pytest.raises(BenchError):
        model_match.corner_inputs('[[spec]]\nname = "power"\nat = {vin = [0.1, 0.2]}\n')
    with pytest.raises(BenchError):
        model_match.corner_inputs('[[spec]]\nname = "conversion_corners"\nat = {vin = 0.1}\n')
    with pytest.raises(BenchError):
        model_match.corner_inputs('[[spec]]\nname = "conversion_corners"\nat = {vin = [0.1, "x"]}\n')


def test_model_sequence_converts_each_input_after_the_one_before():
    inputs = [-0.9613, -0.7421, 0.1289, 0.9548]
    sequence = model_match.model_sequence(inputs)
    assert sequence == [0.9548, -0.9613, -0.7421, 0.1289, 0.9548]


def test_levels_stimulus_on_the_ideal_model(tmp_path):
    inputs = [-0.9613, 0.9548, -0.2563, 0.7254]
    binary = model_match.model.build_model(ROOT, tmp_path)
    sequence = model_match.model_sequence(inputs)
    stimulus = {"name": "levels", "conversions": len(sequence)}
    stimulus.update({f"level{index}": level for index, level in enumerate(sequence)})
    codes = list(model_match.model.run_model(binary, IDEAL, stimulus))
    assert codes == [ideal_code(level) for level in sequence]


# code difference

def test_difference_with_unequal_codes_in_both_orders():
    transistor, modelled = [20, 132, 1001], [21, 129, 1001]
    assert model_match.largest_difference(transistor, modelled) == 3
    assert model_match.largest_difference(modelled, transistor) == 3
    assert model_match.largest_difference([512, 700], [512, 702]) == 2
    assert model_match.largest_difference([514, 700], [512, 700]) == 2
    assert model_match.largest_difference([512], [512]) == 0


def test_difference_of_unequal_lists_fails():
    with pytest.raises(BenchError):
        model_match.largest_difference([512, 513], [512])
    with pytest.raises(BenchError):
        model_match.largest_difference([], [])


# missing or garbled codes

def test_run_codes_read_from_a_log():
    figures = model_match.read_figures(run_log())
    assert model_match.run_codes(figures, (0.9548, -0.9613), "run0") == [1001, 20]
    levels, codes = (-0.2563, 0.1289, 0.2477), (381, 578, 639)
    figures = model_match.read_figures(run_log(levels, codes))
    assert model_match.run_codes(figures, levels, "run1") == [381, 578, 639]


@pytest.mark.parametrize("changes", [
    {"drop": ("code_2",)},
    {"drop": ("code_1",)},
    {"code_2": "garbled"},
    {"code_2": 512.5},
    {"code_1": 0},
    {"code_2": 1024},
    {"code_1": "nan"},
    {"vin_2": 0.9548},
    {"drop": ("t_valid_2",)},
    {"t_valid_2": 4677.4e-9},
    {"drop": ("points_per_us",)},
])
def test_missing_or_garbled_run_fails(changes):
    figures = model_match.read_figures(run_log(**changes))
    with pytest.raises(BenchError):
        model_match.run_codes(figures, (0.9548, -0.9613), "run0")


def test_model_code_outside_the_range_fails():
    assert model_match.valid_code(1023, "code") == 1023
    for value in (0, 1024, 511.5, float("nan")):
        with pytest.raises(BenchError):
            model_match.valid_code(value, "code")


def test_collapsed_time_step_is_reported_with_its_time(tmp_path):
    (tmp_path / "run.log").write_text(
        'doAnalyses: TRAN:  Timestep too small; time = 1.93822e-06, timestep = 1.25e-19: trouble with node "vrefp"\n')
    assert "collapsed time step at 1938.2 ns" in model_match.failure("pair3", tmp_path)
    assert model_match.failure("pair3", tmp_path / "missing") == "the pair3 run failed"


def test_fails_outside_signoff(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert model_match.main() == 2


# deck of one run

def test_deck_made_for_a_run():
    levels = (-0.2563, 0.1289, 0.9548)
    text = model_match.run_deck(BENCH.read_text(), levels, "/run/header.spice", "/run/cells.spice", Path("/project"))
    assert ("vinp_src inp_src 0 pwl(0.000n 1.521850 2050.000n 1.521850 2051.000n 1.714450 "
            "4050.004n 1.714450 4051.004n 2.127400)") in text
    assert ("vinn_src inn_src 0 pwl(0.000n 1.778150 2050.000n 1.778150 2051.000n 1.585550 "
            "4050.004n 1.585550 4051.004n 1.172600)") in text
    assert text.count("\nlet conversions = 3\n") == 1 and "let conversions = 2" not in text
    assert text.splitlines()[0] == "model_match: 3 conversions from -0.2563 V to +0.9548 V"
    assert text.index("/run/header.spice") < text.index("/run/cells.spice") < text.index("/project/spice/rajca.sp")
    assert "$ROOT" not in text and 'simulation="/project/build/rtl/rajca_ctrl_cosim.so"' in text
    assert text.count(".control\nset num_threads=1\n") == 1
    assert text.count("\nset xtrtol=3\n") == 1


def test_deck_without_its_lines_fails():
    for old, new in ((".param tchange=", ".param change="), ("vinp_src inp_src", "vinp inp_src"),
                     ("let conversions = 2", "let conversions = two")):
        template = BENCH.read_text().replace(old, new)
        with pytest.raises(BenchError):
            model_match.run_deck(template, (0.1, 0.2), "header", "netlist", ROOT)


def test_deck_treats_the_converter_as_adc_dc_does():
    kept = ("xadc", "+ ta0", "abridge", "actl", "+ d_o9", "+ [track1_n", ".model", ".option", "vclk_src",
            "rclk", "vrst_src", "rinp", "rinn", "rrefp", "rrefn", "vt", "vavdd", "vdvdd", "vref", "xmload2", ".include")
    bench = BENCH.read_text().splitlines()
    lines = [line for line in (ROOT / "benches" / "adc_dc.sp").read_text().splitlines() if line.startswith(kept)]
    assert len(lines) > 20
    for line in lines:
        assert line in bench, line


# the deck's reading of the codes

def run_case(tmp_path, **params):
    text = CASE.read_text()
    for name, value in params.items():
        text, count = re.subn(rf"(?<= ){name}=\S+", f"{name}={value}", text, count=1)
        assert count == 1, name
    control = re.search(r"^\.control\n.*?^\.endc\n", BENCH.read_text(), re.MULTILINE | re.DOTALL).group(0)
    path = tmp_path / "case.sp"
    path.write_text(text.replace("\n.end\n", "\n" + control + ".end\n"))
    run = subprocess.run(["ngspice", "-b", path.name], capture_output=True, text=True, cwd=tmp_path, timeout=300)
    return model_match.read_figures(run.stdout)


def test_deck_reads_both_codes(tmp_path):
    figures = run_case(tmp_path)
    assert model_match.run_codes(figures, (0.9548, -0.9613), "case") == [1001, 20]
    assert figures["t_valid_2"] - figures["t_valid_1"] == pytest.approx(2000e-9, abs=1e-9)
    figures = run_case(tmp_path, vfirst=-0.5107, vin=0.2477, first=1, second=1023)
    assert model_match.run_codes(figures, (-0.5107, 0.2477), "case") == [1, 1023]


def test_deck_without_a_second_dvalid_gives_no_second_code(tmp_path):
    figures = run_case(tmp_path, pulses=1)
    assert "code_1" in figures and "code_2" not in figures
    with pytest.raises(BenchError):
        model_match.run_codes(figures, (0.9548, -0.9613), "case")


# the whole command on stand-in runs

def block_logs():
    x = {"x1": 0.5, "x2": 1.0, "x3": 0.75}
    b1, b2, b3 = (2 * x[name] - 1 for name in ("x1", "x2", "x3"))
    a1, a2, a3 = (2 * b - 1 for b in (b1, b2, b3))
    residues = {"x1": 0.5, "b1": b1, "a1": a1, "x2": 1.0, "b2": b2, "a2": a2, "b3": b3, "a3": a3, "b4": 2 * a3 - 1}
    return {
        "mdac_gain": "\n".join(f"{name} = {value}" for name, value in residues.items()),
        "mdac_settle": "held = -1.0\nearly = 0.99998\nfinal = 1.0\n",
        "comp_offset": "off_hi_mv = 0\noff_lo_mv = 0\n",
    }


def run_main(monkeypatch, tmp_path, capsys, shift=0, failed=()):
    inputs = model_match.corner_inputs((ROOT / model_match.LIMITS).read_text())
    logs = block_logs()
    for index, levels in enumerate(model_match.runs_of(inputs)):
        codes = [ideal_code(level) for level in levels]
        if index == 1:
            codes[2] += shift
        logs[f"run{index}"] = run_log(levels, codes)

    def simulate(folder, text):
        return Run(folder.name in failed, logs[folder.name], 1.0)

    # the block runs are shared with the model bench; the stand-in knows them by their titles
    titles = {"model: mdac_gain at the held codes": "mdac_gain", "model: mdac_settle": "mdac_settle",
              "model: comparator trip points": "comp_offset"}

    def simulate_shared(work, text):
        name = titles[text.splitlines()[0]]
        return Run(name in failed, logs[name], 1.0, tmp_path / "shared" / name)

    monkeypatch.setattr(model_match, "simulate", simulate)
    monkeypatch.setattr(model_match, "simulate_shared", simulate_shared)
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.chdir(ROOT)
    status = model_match.main()
    return status, model_match.read_figures(capsys.readouterr().out)


def test_command_on_runs_that_match_the_ideal_model(monkeypatch, tmp_path, capsys):
    status, figures = run_main(monkeypatch, tmp_path, capsys)
    assert status == 0
    assert figures["diff_lsb"] == 0 and figures["lead_diff_lsb"] == 0
    assert figures["points_per_us"] == pytest.approx(3200.0)
    assert figures["cpu_s"] == pytest.approx(5.0)


def test_command_finds_a_code_off_by_two(monkeypatch, tmp_path, capsys):
    status, figures = run_main(monkeypatch, tmp_path, capsys, shift=-2)
    assert status == 0
    assert figures["diff_lsb"] == 2 and figures["lead_diff_lsb"] == 0


def test_command_fails_when_a_run_fails(monkeypatch, tmp_path, capsys):
    status, figures = run_main(monkeypatch, tmp_path, capsys, failed=("run1",))
    assert status == 1 and "diff_lsb" not in figures
    status, figures = run_main(monkeypatch, tmp_path, capsys, failed=("mdac_settle",))
    assert status == 1 and "diff_lsb" not in figures
