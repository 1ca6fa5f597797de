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
from command_bench import OUTSIDE_SIGNOFF, BenchError, deck, read_figures, signoff_files, simulate  # noqa: E402

WORKERS = int(os.environ.get("MODEL_MATCH_WORKERS", "4"))
LIMITS = Path("signoff") / "rajca.limits.toml"
INPUT_ROW = "conversion_corners"
PAIR_PARAMETERS = re.compile(r"^\.param vfirst=\S+ vin=\S+$", re.MULTILINE)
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


def back_to_back(inputs):
    """(first, second) pairs in which each input follows the one before it, and the first follows the last."""
    return [(inputs[index - 1], inputs[index]) for index in range(len(inputs))]


def model_sequence(inputs):
    """One conversion a level, so that conversion k + 1 follows conversion k as in pair k."""
    return [inputs[-1]] + list(inputs)


def sequence_pairs(codes, count):
    """(first, second) codes of each pair from the codes of model_sequence."""
    if len(codes) != count + 1:
        raise BenchError(f"the model gave {len(codes)} codes for {count + 1} conversions")
    return [(codes[index], codes[index + 1]) for index in range(count)]


def pair_deck(template, pair, header, netlist, root):
    text, count = PAIR_PARAMETERS.subn(f".param vfirst={pair[0]:.6f} vin={pair[1]:.6f}", template)
    if count != 1:
        raise BenchError("model_match.sp has no single '.param vfirst=... vin=...' line")
    return deck(text, f"model_match: {pair[1]:+.4f} V after {pair[0]:+.4f} V", header, netlist, root)


def valid_code(value, what):
    if not math.isfinite(value) or value != round(value) or not LOWEST_CODE <= value <= HIGHEST_CODE:
        raise BenchError(f"{what} is {value}, not a code from {LOWEST_CODE} to {HIGHEST_CODE}")
    return int(value)


def pair_codes(figures, pair, run):
    """Both codes of one transistor pair, after checking the inputs it applied and the DVALID spacing."""
    names = ["vin_first", "vin_second", "t_first", "t_second", "first_code", "second_code", "points_per_us"]
    missing = [name for name in names if not math.isfinite(figures.get(name, math.nan))]
    if missing:
        raise BenchError(f"{run} printed no {', '.join(missing)}")
    for name, expected in zip(("vin_first", "vin_second"), pair):
        if abs(figures[name] - expected) > 1e-6:
            raise BenchError(f"{run} applied {figures[name]:.6f} V as {name}, not {expected:.6f} V")
    spacing_ns = 1e9 * (figures["t_second"] - figures["t_first"])
    if abs(spacing_ns - CONVERSION_NS) > 2:
        raise BenchError(f"{run} has its DVALID pulses {spacing_ns:.1f} ns apart, not one conversion")
    return (valid_code(figures["first_code"], f"the first code of {run}"),
            valid_code(figures["second_code"], f"the second code of {run}"))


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
        pairs = back_to_back(inputs)
        template = (root / "benches" / "model_match.sp").read_text()
        decks = {f"pair{index}": pair_deck(template, pair, header, netlist, root) for index, pair in enumerate(pairs)}
        decks.update(model.block_decks(root, header, netlist, noise=False))
    except (OSError, BenchError) as error:
        print(f"model_match: {error}", file=sys.stderr)
        return 1

    # pairs first, the longest runs, then the short block runs
    with ThreadPoolExecutor(WORKERS) as pool:
        results = dict(zip(decks, pool.map(lambda item: simulate(work / item[0], item[1]), decks.items())))
    for name, run in results.items():
        print(f"{name}: {run.cpu_s:.1f} CPU-seconds{', failed' if run.failed else ''}")
    print(f"cpu_s = {sum(run.cpu_s for run in results.values()):.1f}")

    failed = [name for name, run in results.items() if run.failed]
    inputs_of = {f"pair{index}": f" ({pair[1]:+.4f} V after {pair[0]:+.4f} V)" for index, pair in enumerate(pairs)}
    for name in failed:
        print(f"model_match: {failure(name, work / name)}{inputs_of.get(name, '')}, see {work / name / 'run.log'}",
              file=sys.stderr)
    if failed:
        return 1

    try:
        transistor = []
        points = []
        for index, pair in enumerate(pairs):
            figures = read_figures(results[f"pair{index}"].log)
            transistor.append(pair_codes(figures, pair, f"pair{index}"))
            points.append(figures["points_per_us"])

        blocks = {name: results[name] for name in decks if not name.startswith("pair")}
        parameters, _ = model.block_parameters(blocks, work)

        # the transistors' transient carries no noise, so neither does the model
        parameters["noise_rms"] = 0.0
        parameters["seed"] = model.SEED
        sequence = model_sequence(inputs)
        stimulus = {"name": "levels", "conversions": len(sequence)}
        stimulus.update({f"level{index}": level for index, level in enumerate(sequence)})
        binary = model.build_model(root, work / "model")
        codes = [valid_code(code, "a model code") for code in model.run_model(binary, parameters, stimulus)]
        modelled = sequence_pairs(codes, len(pairs))
    except (BenchError, ValueError) as error:
        print(f"model_match: {error}", file=sys.stderr)
        return 1

    for name, value in parameters.items():
        print(f"{name} = {value:.9g}")
    for index, (pair, on_transistors, in_model) in enumerate(zip(pairs, transistor, modelled)):
        print(f"pair {index}: {pair[1]:+.4f} V after {pair[0]:+.4f} V, "
              f"transistors {on_transistors[1]} after {on_transistors[0]}, model {in_model[1]} after {in_model[0]}")
    firsts = [[codes[0] for codes in side] for side in (transistor, modelled)]
    seconds = [[codes[1] for codes in side] for side in (transistor, modelled)]
    print(f"transistor codes: {' '.join(map(str, seconds[0]))}")
    print(f"model codes: {' '.join(map(str, seconds[1]))}")
    print(f"diff_lsb = {largest_difference(*seconds)}")
    print(f"first_diff_lsb = {largest_difference(*firsts)}")
    print(f"points_per_us = {sum(points) / len(points):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
