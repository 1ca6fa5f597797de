#!/usr/bin/env python3
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import command_bench  # noqa: E402
from command_bench import OUTSIDE_SIGNOFF, read_figures, run_folder, signoff_files, simulate, simulate_shared  # noqa: E402

CODES = range(16)
WORKERS = int(os.environ.get("TRIM_SEARCH_WORKERS", "4"))
STEP_PCT = 0.0808
# the residues that the model and trim_procedure benches read, so that a code run here is the same deck as
# trim_procedure's run at that code
GAIN_PRINTS = "print x1 b1 a1 x2 b2 a2 b3 a3 b4"
HELD = re.compile(r"^\s*\.param\s+trim_a\s*=\s*(\d+)\s+trim_b\s*=\s*(\d+)\s*$", re.MULTILINE)


def best_code(errors):
    """Code whose gain error (in %, signed or absolute) is smallest in magnitude."""
    if sorted(errors) != list(CODES):
        missing = sorted(set(CODES) - set(errors))
        raise ValueError(f"gain errors missing for codes {missing}")
    for code, error in errors.items():
        if not math.isfinite(error):
            raise ValueError(f"gain error of code {code} is {error}")
    return min(CODES, key=lambda code: abs(errors[code]))


def held_codes(text):
    match = HELD.search(text)
    if not match:
        raise ValueError("no '.param trim_a=N trim_b=M' line in the held trim file")
    codes = int(match.group(1)), int(match.group(2))
    if not all(code in CODES for code in codes):
        raise ValueError(f"held codes {codes} outside 0..15")
    return codes


def code_error(best, held):
    return max(abs(b - h) for b, h in zip(best, held))


def deck(template, code, header, netlist, root, code_b=None):
    code_b = code if code_b is None else code_b
    template = template.replace(".include $ROOT/spice/trim_held.sp", f".param trim_a={code} trim_b={code_b}")
    return command_bench.deck(template, f"trim_search codes {code} {code_b}", header, netlist, root, GAIN_PRINTS)


def end_point_error(figures, bank):
    """Signed error in % of the mean of a bank's two end-point gains from two."""
    gains = figures[f"gain_{bank}_hi"], figures[f"gain_{bank}_lo"]
    if not all(math.isfinite(gain) and 1 < gain < 3 for gain in gains):
        raise ValueError(f"bank {bank} end-point gains {gains} are not near two")
    return ((gains[0] + gains[1]) / 4 - 1) * 100


def next_code(code, error, step=STEP_PCT):
    """Code that the nominal trim step predicts from one run; the nearest neighbour when that is the same code."""
    predicted = min(max(code + round(error / step), CODES[0]), CODES[-1])
    if predicted == code:
        predicted = code + 1 if code < CODES[-1] else code - 1
    return predicted


def interpolated_code(first, second):
    """Best code and trim step in % from two (code, signed error) runs of one bank."""
    (code_1, error_1), (code_2, error_2) = first, second
    if code_1 == code_2:
        raise ValueError(f"two runs at the same code {code_1}")
    step = (error_1 - error_2) / (code_2 - code_1)
    if not STEP_PCT / 2 < step < STEP_PCT * 2:
        raise ValueError(f"trim step of {step:.4f} % a code, far from the nominal {STEP_PCT} %")
    return round(code_1 + error_1 / step), step


def mismatch_sample(template, held, header, netlist, root, work):
    """Best code of each bank of one mismatch sample, from the held codes and one predicted pair."""
    runs = []
    codes = held
    for index in range(2):
        folder = work / f"codes{index}"
        run = simulate(folder, deck(template, codes[0], header, netlist, root, codes[1]))
        figures = read_figures(run.log)
        if run.failed:
            raise ValueError(f"simulation at codes {codes} failed, see {folder / 'run.log'}")
        errors = tuple(end_point_error(figures, bank) for bank in "ab")
        runs.append((codes, errors))
        codes = tuple(next_code(code, error) for code, error in zip(codes, errors))
    return [interpolated_code((runs[0][0][k], runs[0][1][k]), (runs[1][0][k], runs[1][1][k])) for k in range(2)]


def main():
    root = Path.cwd()
    files = signoff_files("trim_search")
    if files is None:
        return OUTSIDE_SIGNOFF
    header, netlist, work = files

    template = (root / "benches" / "mdac_gain.sp").read_text()
    held = held_codes((root / "spice" / "trim_held.sp").read_text())

    # one mismatch sample: two runs instead of sixteen
    if sys.argv[1:] == ["--mismatch"]:
        try:
            best = mismatch_sample(template, held, header, netlist, root, work)
        except ValueError as error:
            print(f"trim_search: {error}", file=sys.stderr)
            return 1
        for name, (code, step) in zip("ab", best):
            print(f"best_code_{name} = {code}")
            print(f"step_{name}_pct = {step:.5f}")
        print(f"codes_outside = {sum(code not in CODES[1:-1] for code, _ in best)}")
        return 0

    # runs at codes 0 and 15 are also trim_procedure's, at the same point, and are run once for both
    jobs = {code: deck(template, code, header, netlist, root) for code in CODES}
    with ThreadPoolExecutor(WORKERS) as pool:
        results = dict(zip(jobs, pool.map(lambda text: simulate_shared(work, text), jobs.values())))

    errors = ({}, {})
    for code, run in results.items():
        figures = read_figures(run.log)
        if run.failed or "err_a_pct" not in figures or "err_b_pct" not in figures:
            folder = run_folder(run, work, f"code{code:02d}")
            print(f"trim_search: simulation of code {code} failed, see {folder / 'run.log'}", file=sys.stderr)
            return 1
        errors[0][code] = figures["err_a_pct"]
        errors[1][code] = figures["err_b_pct"]
        print(f"code {code:2d}: bank A {figures['err_a_pct']:.5f} %, bank B {figures['err_b_pct']:.5f} % from a gain of two")

    best = tuple(best_code(bank) for bank in errors)
    print(f"best_code_a = {best[0]}")
    print(f"best_code_b = {best[1]}")
    print(f"code_error = {code_error(best, held)}")
    for name, code in zip("AB", best):
        if code in (CODES[0], CODES[-1]):
            print(f"trim_search: the best code of bank {name} is {code}, at the end of the trim range, "
                  "so the range is too narrow to show a minimum", file=sys.stderr)
            return 3
    return 0


if __name__ == "__main__":
    sys.exit(main())
