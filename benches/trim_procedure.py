#!/usr/bin/env python3
import importlib.util
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from command_bench import (OUTSIDE_SIGNOFF, BenchError, deck, read_figures, run_folder, signoff_files,  # noqa: E402
                           simulate, simulate_shared)


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# the script shares this file's name, so both are loaded from their paths
model = load("model", ROOT / "benches" / "model.py")
procedure = load("trim_procedure_script", ROOT / "scripts" / "trim_procedure.py")

WORKERS = 2
END_CODES = (0, 15)
STEP_PCT = 100 * procedure.STEP
LARGEST_INTERPOLATION_PCT = STEP_PCT / 4
HELD_INCLUDE = ".include $ROOT/spice/trim_held.sp"
GAIN_PRINTS = "print x1 b1 a1 x2 b2 a2 b3 a3 b4"


def code_deck(template, codes, header, netlist, root):
    """mdac_gain with the given trim codes in place of the held ones."""
    if HELD_INCLUDE not in template:
        raise BenchError("mdac_gain.sp no longer includes the held trim codes")
    body = template.replace(HELD_INCLUDE, f".param trim_a={codes[0]} trim_b={codes[1]}")
    return deck(body, f"trim_procedure: mdac_gain at codes {codes[0]} and {codes[1]}", header, netlist, root,
                GAIN_PRINTS)


# bank gain and offset against the trim code

def bank_line(first, second, bank):
    """Line of one bank through two (code, gain, offset) runs.

    A set trim bit joins its units to Cf, so 1/(gain - 1), which is Cf over
    Cs, is interpolated linearly in the code, and the offset as it stands.
    """
    (code_1, gain_1, offset_1), (code_2, gain_2, offset_2) = first, second
    if code_1 == code_2:
        raise BenchError(f"bank {bank} has two runs at the same code {code_1}")
    slope = (1 / (gain_2 - 1) - 1 / (gain_1 - 1)) / (code_2 - code_1)
    line = {
        "code": code_1,
        "ratio": 1 / (gain_1 - 1),
        "slope": slope,
        "offset": offset_1,
        "offset_slope": (offset_2 - offset_1) / (code_2 - code_1),
    }
    step = trim_step_pct(line)
    if not STEP_PCT / 2 < step < STEP_PCT * 2:
        raise BenchError(f"bank {bank} trim step of {step:.4f} % a code, far from the nominal {STEP_PCT:.4f} %")
    return line


def bank_at(line, code):
    ratio = line["ratio"] + line["slope"] * (code - line["code"])
    return 1 + 1 / ratio, line["offset"] + line["offset_slope"] * (code - line["code"])


def trim_step_pct(line):
    """Mean fall of the gain error over one code of the trim range, in %."""
    low, high = (bank_at(line, code)[0] for code in (procedure.CODES[0], procedure.CODES[-1]))
    return 100 * (low - high) / 2 / (len(procedure.CODES) - 1)


def nearest_code(line):
    return min(procedure.CODES, key=lambda code: abs(bank_at(line, code)[0] - 2))


def bank_lines(low, high):
    """Lines of banks A and B from the parameters of mdac_gain at two code pairs."""
    return {
        bank: bank_line((low["codes"][index], low[f"gain_{bank}"], low[f"offset_{bank}"]),
                        (high["codes"][index], high[f"gain_{bank}"], high[f"offset_{bank}"]), bank.upper())
        for index, bank in enumerate("ab")
    }


def interpolation_check(lines, held, codes):
    """Interpolated gain (in %) and offset (in mV) less those of the run at the held codes, for each bank."""
    check = {}
    for index, bank in enumerate("ab"):
        gain, offset = bank_at(lines[bank], codes[index])
        check[f"held_gain_{bank}_diff_pct"] = 100 * (gain - held[f"gain_{bank}"]) / 2
        check[f"held_offset_{bank}_diff_mv"] = 1000 * (offset - held[f"offset_{bank}"])
    for bank in "ab":
        if abs(check[f"held_gain_{bank}_diff_pct"]) > LARGEST_INTERPOLATION_PCT:
            raise BenchError(f"bank {bank.upper()} interpolated to the held code is "
                             f"{check[f'held_gain_{bank}_diff_pct']:+.4f} % off the held run, "
                             f"more than a quarter trim step")
    return check


def parameters_at(lines, common, code_a, code_b):
    parameters = dict(common)
    for bank, code in zip("ab", (code_a, code_b)):
        parameters[f"gain_{bank}"], parameters[f"offset_{bank}"] = bank_at(lines[bank], code)
    return parameters


# block runs

def block_runs(root, header, netlist, work, held):
    template = (root / "benches" / "mdac_gain.sp").read_text()
    gain_runs = {f"mdac_gain_{code:02d}": (code, code) for code in END_CODES}
    runs = {name: code_deck(template, codes, header, netlist, root) for name, codes in gain_runs.items()}
    runs["mdac_gain_held"] = deck(template, "trim_procedure: mdac_gain at the held codes", header, netlist, root,
                                  GAIN_PRINTS)
    runs["mdac_settle"] = deck((root / "benches" / "mdac_settle.sp").read_text(), "trim_procedure: mdac_settle",
                               header, netlist, root, "print held early final")
    runs["comp_offset"] = deck((root / "benches" / "comp_offset.sp").read_text(),
                               "trim_procedure: comparator trip points", header, netlist, root)
    # the runs at the end codes are trim_search's runs at codes 0 and 15, at the
    # same point, and are run once for both benches
    def run(item):
        name, text = item
        return simulate_shared(work, text) if name in gain_runs else simulate(work / name, text)

    with ThreadPoolExecutor(WORKERS) as pool:
        results = dict(zip(runs, pool.map(run, runs.items())))

    for name, result in results.items():
        if result.failed:
            raise BenchError(f"the {name} run failed, see {run_folder(result, work, name) / 'run.log'}")
    figures = {name: read_figures(run.log) for name, run in results.items()}

    ends = []
    for name, codes in gain_runs.items():
        parameters, _ = model.gain_parameters(figures[name])
        ends.append(dict(parameters, codes=codes))
    held_parameters, _ = model.gain_parameters(figures["mdac_gain_held"])
    lines = bank_lines(*ends)
    check = interpolation_check(lines, held_parameters, held)

    # transfer, settling and thresholds as in the model bench, at the held codes
    common = {name: held_parameters[name] for name in ("transfer_gain", "transfer_offset")}
    common.update(model.settle_parameter(figures["mdac_settle"]))
    common.update(model.threshold_parameters(figures["comp_offset"]))
    common["vref"] = model.VREF

    # the procedure bisects to 1/128 LSB and expects a repeatable converter,
    # as adc_dc is, so the model converts without its noise estimate
    common["noise_rms"] = 0.0
    common["seed"] = model.SEED
    return lines, common, check


# conversions in Icarus

class ModelConverter:
    """One Icarus run of the model for each DC conversion, a ramp from vin to vin."""

    def __init__(self, binary, lines, common, record):
        self.binary = binary
        self.lines = lines
        self.common = common
        self.record = record

    def __call__(self, vin, code_a, code_b):
        parameters = parameters_at(self.lines, self.common, code_a, code_b)
        stimulus = {"name": "ramp", "start": vin, "stop": vin, "conversions": 1}
        codes = model.run_model(self.binary, parameters, stimulus)
        code = read_code(codes)
        self.record.write(f"{vin:+.9f} {code_a:2d} {code_b:2d} {code:4d}\n")
        return code


def read_code(codes):
    if codes.size != 1:
        raise BenchError(f"the model gave {codes.size} codes for one conversion")
    return int(codes[0])


def main():
    root = Path.cwd()
    files = signoff_files("trim_procedure")
    if files is None:
        return OUTSIDE_SIGNOFF
    header, netlist, work = files

    try:
        held = procedure.held_codes((root / "spice" / "trim_held.sp").read_text())
        lines, common, check = block_runs(root, header, netlist, work, held)
    except (BenchError, procedure.TrimError) as error:
        print(f"trim_procedure: {error}", file=sys.stderr)
        return 1

    for name, value in check.items():
        print(f"{name} = {value:.5f}")
    for bank in "ab":
        print(f"step_{bank}_pct = {trim_step_pct(lines[bank]):.5f}")
        print(f"model_code_{bank} = {nearest_code(lines[bank])}")

    try:
        binary = model.build_model(root, work / "model")
        with open(work / "conversions.txt", "w") as record:
            record.write("# vin code_a code_b code\n")
            result = procedure.trim(ModelConverter(binary, lines, common, record), start=held)
    except (BenchError, procedure.TrimError) as error:
        print(f"trim_procedure: {error}", file=sys.stderr)
        return 1

    print(procedure.report(result, held))
    return 0


if __name__ == "__main__":
    sys.exit(main())
