#!/usr/bin/env python3
import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from command_bench import (OUTSIDE_SIGNOFF, BenchError, deck, read_figures, run_folder, signoff_files,  # noqa: E402
                           simulate_shared)

WORKERS = 3
VREF = 1.0
CODES = 1024
SAMPLES = 4096
CYCLES = 401
LEVEL_DBFS = -1.0
RAMP_SPAN = 1.05
RAMP_PER_CODE = 16
SEED = 20461


def required(figures, names, run):
    values = {}
    for name in names:
        value = figures.get(name)
        if value is None or not math.isfinite(value):
            raise BenchError(f"{run} printed no finite {name}")
        values[name] = value
    return values


# block runs and their parameters

def bank_fit(points, bank):
    """Gain and offset of residue = gain*v - (gain - 1)*D*vref + offset from (v, residue) points at D = +1.

    With D = +1 alone the OTA's finite-gain error on the DAC term cannot be
    told from an offset, so it is carried in the offset.
    """
    v = np.array([point[0] for point in points])
    residue = np.array([point[1] for point in points])
    if np.ptp(v) < 0.25:
        raise BenchError(f"bank {bank} points span only {np.ptp(v):.3f} V")
    gain, intercept = np.polyfit(v, residue, 1)
    if not 1.9 < gain < 2.1:
        raise BenchError(f"bank {bank} gain {gain:.5f} is not near two")
    offset = intercept + (gain - 1) * VREF
    worst = float(np.max(np.abs(residue - (gain * v + intercept))))
    return gain, offset, worst


def gain_parameters(figures):
    """Transfer and bank parameters from the residues of mdac_gain.

    The input is 0.5 V, then 1.0 V, then 0.75 V, converted with D = +1 in
    every amplify phase: x are the transfers, b and a the banks' outputs.
    """
    r = required(figures, ["x1", "b1", "a1", "x2", "b2", "a2", "b3", "a3", "b4"], "mdac_gain")
    transfer_gain = (r["x2"] - r["x1"]) / 0.5
    if not 0.9 < transfer_gain < 1.1:
        raise BenchError(f"transfer gain {transfer_gain:.5f} is not near one")
    transfer_offset = r["x1"] - transfer_gain * 0.5
    gain_b, offset_b, fit_b = bank_fit([(r["x1"], r["b1"]), (r["x2"], r["b2"]), (r["a3"], r["b4"])], "B")
    gain_a, offset_a, fit_a = bank_fit([(r["b1"], r["a1"]), (r["b2"], r["a2"]), (r["b3"], r["a3"])], "A")
    return {
        "transfer_gain": transfer_gain,
        "transfer_offset": transfer_offset,
        "gain_a": gain_a,
        "offset_a": offset_a,
        "gain_b": gain_b,
        "offset_b": offset_b,
    }, max(fit_a, fit_b)


def settle_parameter(figures):
    """Signed fraction of the step still left 70 ns after it starts, from mdac_settle."""
    r = required(figures, ["held", "early", "final"], "mdac_settle")
    step = r["final"] - r["held"]
    if abs(step) < 1.5:
        raise BenchError(f"mdac_settle stepped by {step:.3f} V, not a full-scale step")
    left = (r["final"] - r["early"]) / step
    if abs(left) > 0.01:
        raise BenchError(f"mdac_settle left {left:.4g} of its step, far from settled")
    return {"settle_left": left}


def threshold_parameters(figures):
    r = required(figures, ["off_hi_mv", "off_lo_mv"], "comp_offset")
    return {"threshold_hi": VREF / 4 + r["off_hi_mv"] / 1000, "threshold_lo": -VREF / 4 + r["off_lo_mv"] / 1000}


def noise_deck(template, header, netlist, root):
    """The drawn core of ota_loop amplifying with D = 0 and bank B sampling, as a .noise run at the outputs."""
    match = re.search(r"^\.subckt extracted\n(.*?)^\.ends extracted$", template, re.MULTILINE | re.DOTALL)
    if not match:
        raise BenchError("no extracted subcircuit in ota_loop.sp")
    body = match.group(1).replace("$ROOT", str(root))
    return "\n".join([
        "model: output noise of the drawn core in the amplify phase",
        f".include {header}",
        f".include {netlist}",
        f".include {root}/spice/trim_held.sp",
        ".param mode=0",
        ".param on={vdd} off=0",
        body,
        ".control",
        "set num_threads=1",
        "noise v(outp, outn) izp dec 20 1k 10g",
        "setplot noise2",
        "let out_noise_uv = 1e6*onoise_total",
        "echo out_noise_uv = $&out_noise_uv",
        ".endc",
        ".end",
        "",
    ])


def noise_parameter(figures):
    """Input-referred noise estimate from the sampled output noise of one amplify phase.

    Every residue carries that noise, and residue k is referred to the input
    through a gain of 2**k, so the powers add up to a third of one residue's.
    The transfer phase and the kT/C of the tracking bank are not included.
    """
    out_uv = required(figures, ["out_noise_uv"], "the noise run")["out_noise_uv"]
    if not 0 < out_uv < 10000:
        raise BenchError(f"the noise run gave {out_uv} uV at the output")
    return {"noise_rms": out_uv * 1e-6 / math.sqrt(3)}


def block_decks(root, header, netlist, noise=True):
    decks = {
        "mdac_gain": deck((root / "benches" / "mdac_gain.sp").read_text(), "model: mdac_gain at the held codes",
                          header, netlist, root, "print x1 b1 a1 x2 b2 a2 b3 a3 b4"),
        "mdac_settle": deck((root / "benches" / "mdac_settle.sp").read_text(), "model: mdac_settle",
                            header, netlist, root, "print held early final"),
        "comp_offset": deck((root / "benches" / "comp_offset.sp").read_text(), "model: comparator trip points",
                            header, netlist, root),
    }
    if noise:
        decks["noise"] = noise_deck((root / "benches" / "ota_loop.sp").read_text(), header, netlist, root)
    return decks


def block_parameters(results, work):
    """Model parameters from the runs of block_decks, each a command_bench.Run; the noise only if it was run."""
    for name, run in results.items():
        if run.failed:
            raise BenchError(f"the {name} run failed, see {run_folder(run, work, name) / 'run.log'}")
    figures = {name: read_figures(run.log) for name, run in results.items()}

    parameters, fit_v = gain_parameters(figures["mdac_gain"])
    parameters.update(settle_parameter(figures["mdac_settle"]))
    parameters.update(threshold_parameters(figures["comp_offset"]))
    if "noise" in figures:
        parameters.update(noise_parameter(figures["noise"]))
    parameters["vref"] = VREF
    return parameters, fit_v


def block_runs(root, header, netlist, work):
    """The block runs, shared with model_match at the same corner: the first bench to ask runs each."""
    decks = block_decks(root, header, netlist)
    with ThreadPoolExecutor(WORKERS) as pool:
        results = dict(zip(decks, pool.map(lambda item: simulate_shared(work, item[1]), decks.items())))
    for name, run in results.items():
        source = "run by another bench" if run.reused else f"{run.cpu_s:.1f} CPU-seconds"
        print(f"{name}: {source}, {run_folder(run, work, name)}")
    print(f"cpu_s = {sum(run.cpu_s for run in results.values()):.1f}")
    return block_parameters(results, work)


# measurements on the codes

def sndr_db(codes, cycles=CYCLES):
    """SNDR of a coherently sampled sine, every bin but DC and the signal counted as noise and distortion."""
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or codes.size < 64 or codes.size % 2:
        raise ValueError(f"{codes.size} codes are no coherent record")
    if not 0 < cycles < codes.size // 2:
        raise ValueError(f"{cycles} cycles do not fit {codes.size} samples")
    if math.gcd(cycles, codes.size) != 1:
        raise ValueError(f"{cycles} cycles in {codes.size} samples repeat the same phases")
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    signal = power[cycles]
    rest = power[1:].sum() - signal
    if signal <= 0 or rest <= 0:
        raise ValueError("the record has no signal or no noise")
    return 10 * math.log10(signal / rest)


def inl_lsb(codes, codes_total=CODES):
    """Largest end-point INL of a slow ramp from its code histogram; both end codes must be overdriven."""
    codes = np.asarray(codes)
    if codes.ndim != 1 or codes.size == 0:
        raise ValueError("no codes")
    low, high = 1, codes_total - 1
    if codes.min() < low or codes.max() > high:
        raise ValueError(f"codes outside {low}..{high}")
    counts = np.bincount(codes, minlength=codes_total)
    if counts[low] == 0 or counts[high] == 0:
        raise ValueError("the ramp does not reach both end codes")
    inner = counts[low + 1:high].astype(float)
    if inner.mean() < 4:
        raise ValueError(f"{inner.mean():.1f} samples a code are too few for a histogram")
    widths = inner / inner.mean()
    transitions = np.concatenate(([0.0], np.cumsum(widths)))
    return float(np.max(np.abs(transitions - np.arange(transitions.size))))


# the model in Icarus

def plusargs(parameters):
    return [f"+{name}={value:.9g}" for name, value in parameters.items()]


def build_model(root, folder):
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder / "model_tb"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(root / "benches" / "model_tb.sv"),
                            str(root / "rtl" / "rajca_model.sv"), str(root / "rtl" / "rajca_ctrl.sv")],
                           capture_output=True, text=True, check=False)
    if build.returncode != 0:
        raise BenchError(f"iverilog failed:\n{build.stdout}{build.stderr}")
    return binary


def run_model(binary, parameters, stimulus):
    folder = binary.parent
    codes_file = folder / f"{stimulus['name']}.codes"
    arguments = plusargs(parameters) + [f"+{name}={value}" for name, value in stimulus.items()]
    arguments.append(f"+codes={codes_file}")
    (folder / f"{stimulus['name']}.args").write_text("\n".join(arguments) + "\n")
    run = subprocess.run(["vvp", "-n", str(binary)] + arguments, cwd=folder, capture_output=True, text=True,
                         check=False)
    (folder / f"{stimulus['name']}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or "model_tb: done" not in run.stdout:
        raise BenchError(f"the model run '{stimulus['name']}' failed, see {folder / stimulus['name']}.log")
    return np.loadtxt(codes_file, dtype=int, ndmin=1)


def main():
    root = Path.cwd()
    files = signoff_files("model")
    if files is None:
        return OUTSIDE_SIGNOFF
    header, netlist, work = files

    try:
        parameters, fit_v = block_runs(root, header, netlist, work)
    except BenchError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    # ngspice devices are silent in transient, so the model's noise is an estimate from .noise
    parameters["seed"] = SEED
    for name, value in parameters.items():
        print(f"{'noise_rms_estimate' if name == 'noise_rms' else name} = {value:.9g}")
    print(f"bank_fit_mv = {1000 * fit_v:.4f}")

    amplitude = VREF * 10 ** (LEVEL_DBFS / 20)
    sine = {"name": "sine", "amplitude": amplitude, "cycles": CYCLES, "samples": SAMPLES, "conversions": SAMPLES + 1}
    ramp_count = int(2 * RAMP_SPAN * VREF / (VREF / 512) * RAMP_PER_CODE)
    ramp = {"name": "ramp", "start": -RAMP_SPAN * VREF, "stop": RAMP_SPAN * VREF, "conversions": ramp_count}
    try:
        binary = build_model(root, work / "model")
        with ThreadPoolExecutor(2) as pool:
            sine_codes, ramp_codes = pool.map(lambda stimulus: run_model(binary, parameters, stimulus), [sine, ramp])
        if sine_codes.size < SAMPLES + 1:
            raise BenchError(f"the sine run gave {sine_codes.size} codes, not {SAMPLES + 1}")
        sndr = sndr_db(sine_codes[-SAMPLES:])
        inl = inl_lsb(ramp_codes)
    except (BenchError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    print(f"sndr_db = {sndr:.3f}")
    print(f"inl_lsb = {inl:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
