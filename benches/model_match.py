#!/usr/bin/env python3
import math
import os
import re
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model  # noqa: E402
from command_bench import (OUTSIDE_SIGNOFF, BenchError, deck, read_figures, run_folder, signoff_files,  # noqa: E402
                           simulate, simulate_shared)

WORKERS = int(os.environ.get("MODEL_MATCH_WORKERS", "4"))
LIMITS = Path("signoff") / "rajca.limits.toml"
INPUT_ROW = "conversion_corners"
RUNS = 2
CHANGE = re.compile(r"^\.param tchange=([0-9.]+)n$", re.MULTILINE)
SOURCE_P = re.compile(r"^vinp_src inp_src 0 pwl\(.*\)$", re.MULTILINE)
SOURCE_N = re.compile(r"^vinn_src inn_src 0 pwl\(.*\)$", re.MULTILINE)
CONVERSIONS = re.compile(r"^let conversions = \d+$", re.MULTILINE)
COLLAPSE = re.compile(r"Timestep too small; time = ([-+0-9.eE]+)")
CONVERSION_NS = 12 * 166.667
LOWEST_CODE, HIGHEST_CODE = 1, 1023


def corner_inputs(text):
    """The DC inputs of the conversion_corners row, in the order of the limits file."""
    rows = [row for row in tomllib.loads(text).get("spec", []) if row.get("name") == INPUT_ROW]
    if len(rows) != 1:
        raise BenchError(f"{len(rows)} rows named {INPUT_ROW} in the limits")
    inputs = rows[0].get("at", {}).get("vin")
    if not isinstance(inputs, list) or len(inputs) < 2:
        raise BenchError(f"{INPUT_ROW} holds no list of inputs")
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in inputs):
        raise BenchError(f"{INPUT_ROW} has an input that is not a number: {inputs}")
    return [float(value) for value in inputs]


def runs_of(inputs, count=RUNS):
    """Levels of each transistor run: the input before the run's share of the list, then that share.

    The first conversion of a run starts from reset and only sets up the one
    after it, so every input of the list is converted right after the one
    before it, and the first after the last.
    """
    if count < 1 or len(inputs) % count:
        raise BenchError(f"{len(inputs)} inputs do not split into {count} runs")
    size = len(inputs) // count
    return [[inputs[start - 1]] + list(inputs[start:start + size]) for start in range(0, len(inputs), size)]


def model_sequence(inputs):
    """The last input, then the whole list, converted back to back by the model."""
    return [inputs[-1]] + list(inputs)


def change_time(template):
    match = CHANGE.search(template)
    if not match:
        raise BenchError("model_match.sp has no '.param tchange=...n' line")
    return float(match.group(1)) * 1e-9


def source_line(name, node, levels, sign, first_change):
    """PWL input source holding each level for one conversion, stepping 1 ns at the given time of each."""
    points = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        time = first_change + (index - 1) * CONVERSION_NS * 1e-9
        points += [(time, levels[index - 1]), (time + 1e-9, levels[index])]
    values = " ".join(f"{1e9 * time:.3f}n {1.65 + sign * level / 2:.6f}" for time, level in points)
    return f"{name} {node} 0 pwl({values})"


def run_deck(template, levels, header, netlist, root):
    first_change = change_time(template)
    text = template
    for pattern, line in ((SOURCE_P, source_line("vinp_src", "inp_src", levels, 1, first_change)),
                          (SOURCE_N, source_line("vinn_src", "inn_src", levels, -1, first_change)),
                          (CONVERSIONS, f"let conversions = {len(levels)}")):
        text, count = pattern.subn(line, text)
        if count != 1:
            raise BenchError(f"model_match.sp has {count} lines for '{pattern.pattern}'")
    title = f"model_match: {len(levels)} conversions from {levels[0]:+.4f} V to {levels[-1]:+.4f} V"
    return deck(text, title, header, netlist, root)


def valid_code(value, what):
    if not math.isfinite(value) or value != round(value) or not LOWEST_CODE <= value <= HIGHEST_CODE:
        raise BenchError(f"{what} is {value}, not a code from {LOWEST_CODE} to {HIGHEST_CODE}")
    return int(value)


def run_codes(figures, levels, run):
    """Codes of one transistor run, after checking the inputs it applied and the spacing of its DVALID pulses."""
    codes, times = [], []
    for number, level in enumerate(levels, 1):
        names = [f"vin_{number}", f"t_valid_{number}", f"code_{number}"]
        missing = [name for name in names if not math.isfinite(figures.get(name, math.nan))]
        if missing:
            raise BenchError(f"{run} printed no {', '.join(missing)}")
        if abs(figures[names[0]] - level) > 1e-6:
            raise BenchError(f"{run} applied {figures[names[0]]:.6f} V in conversion {number}, not {level:.6f} V")
        times.append(figures[names[1]])
        codes.append(valid_code(figures[names[2]], f"code {number} of {run}"))
    for number, (before, after) in enumerate(zip(times, times[1:]), 1):
        spacing_ns = 1e9 * (after - before)
        if abs(spacing_ns - CONVERSION_NS) > 2:
            raise BenchError(f"{run} has DVALID pulses {number} and {number + 1} {spacing_ns:.1f} ns apart, "
                             "not one conversion")
    if not math.isfinite(figures.get("points_per_us", math.nan)):
        raise BenchError(f"{run} printed no points_per_us")
    return codes


def largest_difference(transistor, modelled):
    if len(transistor) != len(modelled) or not transistor:
        raise BenchError(f"{len(transistor)} transistor codes against {len(modelled)} of the model")
    return max(abs(a - b) for a, b in zip(transistor, modelled))


def failure(name, folder):
    """What stopped a run, with the time of a collapsed time step when the log gives one."""
    log = (folder / "run.log").read_text() if (folder / "run.log").exists() else ""
    match = COLLAPSE.search(log)
    if match:
        return f"the {name} run stopped with a collapsed time step at {1e9 * float(match.group(1)):.1f} ns"
    return f"the {name} run failed"


def main():
    root = Path.cwd()
    files = signoff_files("model_match")
    if files is None:
        return OUTSIDE_SIGNOFF
    header, netlist, work = files

    try:
        inputs = corner_inputs((root / LIMITS).read_text())
        runs = runs_of(inputs)
        template = (root / "benches" / "model_match.sp").read_text()
        decks = {f"run{index}": run_deck(template, levels, header, netlist, root) for index, levels in enumerate(runs)}
        decks.update(model.block_decks(root, header, netlist, noise=False))
    except (OSError, BenchError) as error:
        print(f"model_match: {error}", file=sys.stderr)
        return 1

    # the converter runs first, the longest, then the block runs, which the
    # model bench runs at the same corner: whichever bench asks first runs them
    def run(item):
        name, text = item
        return simulate(work / name, text) if name.startswith("run") else simulate_shared(work, text)

    with ThreadPoolExecutor(WORKERS) as pool:
        results = dict(zip(decks, pool.map(run, decks.items())))
    for name, result in results.items():
        source = "run by another bench" if result.reused else f"{result.cpu_s:.1f} CPU-seconds"
        print(f"{name}: {source}{', failed' if result.failed else ''}")
    print(f"cpu_s = {sum(result.cpu_s for result in results.values()):.1f}")

    failed = [name for name, result in results.items() if result.failed]
    for name in failed:
        folder = run_folder(results[name], work, name)
        print(f"model_match: {failure(name, folder)}, see {folder / 'run.log'}", file=sys.stderr)
    if failed:
        return 1

    try:
        lead, transistor, points = [], [], []
        for index, levels in enumerate(runs):
            figures = read_figures(results[f"run{index}"].log)
            codes = run_codes(figures, levels, f"run{index}")
            lead.append(codes[0])
            transistor.extend(codes[1:])
            points.append(figures["points_per_us"])

        blocks = {name: results[name] for name in decks if not name.startswith("run")}
        parameters, _ = model.block_parameters(blocks, work)

        # the transistors' transient carries no noise, so neither does the model
        parameters["noise_rms"] = 0.0
        parameters["seed"] = model.SEED
        sequence = model_sequence(inputs)
        stimulus = {"name": "levels", "conversions": len(sequence)}
        stimulus.update({f"level{index}": level for index, level in enumerate(sequence)})
        binary = model.build_model(root, work / "model")
        codes = [valid_code(code, "a model code") for code in model.run_model(binary, parameters, stimulus)]
        if len(codes) != len(sequence):
            raise BenchError(f"the model gave {len(codes)} codes for {len(sequence)} conversions")
        modelled = codes[1:]
        modelled_lead = [modelled[inputs.index(levels[0])] for levels in runs]
    except (BenchError, ValueError) as error:
        print(f"model_match: {error}", file=sys.stderr)
        return 1

    for name, value in parameters.items():
        print(f"{name} = {value:.9g}")
    for index, vin in enumerate(inputs):
        print(f"{vin:+.4f} V after {inputs[index - 1]:+.4f} V: transistors {transistor[index]}, "
              f"model {modelled[index]}")
    for levels, on_transistors, in_model in zip(runs, lead, modelled_lead):
        print(f"{levels[0]:+.4f} V from reset: transistors {on_transistors}, model after another input {in_model}")
    print(f"diff_lsb = {largest_difference(transistor, modelled)}")
    print(f"lead_diff_lsb = {largest_difference(lead, modelled_lead)}")
    print(f"points_per_us = {sum(points) / len(points):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
