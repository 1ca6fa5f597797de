#!/usr/bin/env python3
import argparse
import re
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
VREF = 1.0
LSB = VREF / 512
CODES = range(16)
STEP = 0.000808
UNIT = 2 * STEP / (1 - 16 * STEP)
HELD = re.compile(r"^\s*\.param\s+trim_a\s*=\s*(\d+)\s+trim_b\s*=\s*(\d+)\s*$", re.MULTILINE)

# stage 1 decides on the input and bank B makes residue 1; stage 2 decides on
# residue 1 and bank A makes residue 2, so a step at a stage 1 threshold weighs
# bank B twice as much as bank A, and a step at a stage 2 threshold the reverse.
# The transitions sit 6 LSB from each threshold, beyond the largest step that
# gains in the trim range make, so that none falls on the step itself.
OFFSETS = (-6, 6)
BISECTIONS = 9
SEARCH = (0.11, 0.39)
OFFSET_GRID = np.arange(-24, 25) * LSB / 8
PROBE_CODES = (0, 15)

# limits of a converter whose gains lie in the trim range
LARGEST_ERROR = 32
LARGEST_PROBE_STEP = 9
LARGEST_MISFIT = 0.25
LARGEST_GAIN_ERROR = 0.01


class TrimError(Exception):
    pass


class Tester:
    """Converts through the given function, checks every code and counts the conversions."""

    def __init__(self, convert, limit=None):
        self.convert = convert
        self.limit = limit
        self.count = 0
        self.codes = {}
        self.lock = threading.Lock()

    def __call__(self, vin, code_a, code_b):
        key = (round(vin, 9), code_a, code_b)
        with self.lock:
            if key in self.codes:
                return self.codes[key]
            if self.limit is not None and self.count >= self.limit:
                raise TrimError(f"stopped after {self.limit} conversions")
            self.count += 1
        where = f"{vin:+.6f} V at codes {code_a} and {code_b}"
        try:
            code = self.convert(vin, code_a, code_b)
        except TrimError:
            raise
        except Exception as error:
            raise TrimError(f"conversion of {where} failed: {error}") from error
        if code is None:
            raise TrimError(f"conversion of {where} returned no code")
        if isinstance(code, (bool, np.bool_)) or not isinstance(code, (int, np.integer)):
            raise TrimError(f"conversion of {where} returned {code!r}, not an integer code")
        code = int(code)
        if not 1 <= code <= 1023:
            raise TrimError(f"conversion of {where} returned {code}, outside 1..1023")
        ideal = 512 + vin / LSB
        if abs(code - ideal) > LARGEST_ERROR:
            raise TrimError(f"conversion of {where} returned {code}, {code - ideal:+.1f} LSB from ideal, "
                            "which no gain in the trim range explains")
        with self.lock:
            self.codes[key] = code
        return code


def gain(code, ratio=1 + 8 * UNIT):
    return 1 + ratio / (1 + code * UNIT)


def best_code(error, code, bank):
    """Trim code nearest a gain of two for a bank measured with `error` (relative) at `code`."""
    ratio = (1 + 2 * error) * (1 + code * UNIT)
    exact = (ratio - 1) / UNIT
    if not CODES[0] - 0.5 <= exact <= CODES[-1] + 0.5:
        raise TrimError(f"bank {bank} measured {100 * error:+.4f} % at code {code}, which needs code "
                        f"{exact:.1f}, outside the trim range")
    return min(CODES, key=lambda candidate: abs(gain(candidate, ratio) - 2))


def conversion(levels, errors, high, low, offset=0.0):
    """Code before the last decision, and its derivatives by the gain errors of banks A and B."""
    residue = np.asarray(levels, float) / VREF + offset
    high, low = high + offset, low + offset
    gains = 2 * (1 + np.asarray(errors, float))
    code = np.full(residue.shape, 512.0)
    slope = np.zeros((2,) + residue.shape)
    for stage in range(1, 9):
        decision = np.where(residue > high, 1.0, np.where(residue < low, -1.0, 0.0))
        code += decision * 2 ** (9 - stage)
        bank = stage % 2
        slope *= gains[bank]
        slope[bank] += 2 * (residue - decision)
        residue = gains[bank] * residue - (gains[bank] - 1) * decision
    return code + 2 * residue, 2 * slope


def fit_at(levels, codes, high, low, offset):
    odd = codes % 2
    errors = np.zeros(2)
    for _ in range(8):
        analog, slope = conversion(levels, errors, high / VREF, low / VREF, offset / VREF)
        target = codes - 0.5 - analog
        design = np.column_stack([1 - odd, odd, levels / LSB, slope[0], slope[1]])
        solution, *_ = np.linalg.lstsq(design, target, rcond=None)
        errors += solution[3:]
        if np.all(np.abs(solution[3:]) < 1e-7):
            break
    return errors, target - design @ solution, solution[2]


def fit(transitions, high=0.25, low=-0.25):
    """Gain errors of banks A and B from (level, code) transitions, with an offset for each code parity and a global gain."""
    levels = np.array([level for level, _ in transitions])
    codes = np.array([code for _, code in transitions])

    # an offset of the residues grows by two a stage, so it moves the later
    # decisions far more than the located stage 1 thresholds show; the offset
    # that fits the transitions best is taken
    fits = [fit_at(levels, codes, high, low, offset) for offset in OFFSET_GRID]
    errors, misfit, scale = min(fits, key=lambda item: np.sum(item[1] ** 2))
    if np.abs(misfit).max() > LARGEST_MISFIT or abs(scale) > LARGEST_GAIN_ERROR:
        raise TrimError(f"the transitions fit no cyclic converter with gains in range (worst misfit "
                        f"{np.abs(misfit).max():.3f} LSB, global gain {100 * scale:+.3f} %)")
    return errors, misfit


def transition(tester, code, guess, codes):
    """Input level at which the output first reaches `code`, by bisection from a 4 LSB bracket."""
    low, high = guess - 2 * LSB, guess + 2 * LSB
    seen = []

    def at(level):
        seen.append((level, tester(level, *codes)))
        return seen[-1][1]

    for _ in range(8):
        if at(low) < code:
            break
        low, high = low - 4 * LSB, low
    else:
        raise TrimError(f"no code below {code} within 32 LSB under {guess:+.6f} V")
    for _ in range(8):
        if at(high) >= code:
            break
        low, high = high, high + 4 * LSB
    else:
        raise TrimError(f"code {code} not reached within 32 LSB above {guess:+.6f} V")

    for _ in range(BISECTIONS):
        middle = (low + high) / 2
        if at(middle) >= code:
            high = middle
        else:
            low = middle

    ordered = sorted(seen)
    for (level_1, code_1), (level_2, code_2) in zip(ordered, ordered[1:]):
        if code_2 < code_1:
            raise TrimError(f"code falls from {code_1} to {code_2} between {level_1:+.6f} and {level_2:+.6f} V, "
                            "where the transfer must rise")
    return (low + high) / 2


def locate(tester, codes, side):
    """Stage 1 threshold in volts, from the step that bank B's extreme codes make across it."""
    sign = 1 if side == "high" else -1

    def beyond(level):
        step = tester(level, codes[0], PROBE_CODES[0]) - tester(level, codes[0], PROBE_CODES[1])
        if abs(step) > LARGEST_PROBE_STEP:
            raise TrimError(f"bank B codes {PROBE_CODES} move the code at {level:+.6f} V by {step}, "
                            "more than any gain in range can")
        return sign * step < -1.5

    inside, outside = sign * SEARCH[0] * VREF, sign * SEARCH[1] * VREF
    if beyond(inside) or not beyond(outside):
        raise TrimError(f"no {side} stage 1 threshold between {inside:+.3f} and {outside:+.3f} V")
    while abs(outside - inside) > LSB / 2:
        middle = (inside + outside) / 2
        if beyond(middle):
            outside = middle
        else:
            inside = middle
    return (inside + outside) / 2


def plan(high, low):
    """Target codes and first guesses around the stage 1 and stage 2 thresholds."""
    points = []
    for centre in (high, low, high / 2, low / 2):
        for offset in OFFSETS:
            code = 512 + round(centre / LSB) + offset
            points.append((code, (code - 512 - 0.5) * LSB))
    return points


def trim(convert, start=(8, 8), nominal=False, workers=1, limit=None):
    """Best trim codes of banks A and B, from conversions at the `start` codes."""
    tester = Tester(convert, limit)
    start = tuple(start)
    if not all(code in CODES for code in start):
        raise TrimError(f"start codes {start} outside the trim range")

    with ThreadPoolExecutor(workers) as pool:
        if nominal:
            high, low = VREF / 4, -VREF / 4
        else:
            high, low = pool.map(lambda side: locate(tester, start, side), ("high", "low"))
        points = plan(high, low)
        levels = list(pool.map(lambda point: transition(tester, point[0], point[1], start), points))

    transitions = list(zip(levels, [code for code, _ in points]))
    errors, misfit = fit(transitions, high, low)
    best = tuple(best_code(error, code, bank) for error, code, bank in zip(errors, start, "AB"))
    misfits = [float(np.abs(misfit).max())]

    # second pass at the predicted codes, because the drawn trim step differs from the
    # design value; the two passes give each bank's own step, and the code nearest two
    # on that line is taken
    if best != start:
        with ThreadPoolExecutor(workers) as pool:
            levels = list(pool.map(lambda point: transition(tester, point[0], point[1], best), points))
        again, misfit = fit(list(zip(levels, [code for code, _ in points])), high, low)
        misfits.append(float(np.abs(misfit).max()))
        best = tuple(measured_code(first, code, second, moved, bank) if moved != code else code
                     for first, code, second, moved, bank in zip(errors, start, again, best, "AB"))

    return {
        "best": best,
        "errors": tuple(errors),
        "start": start,
        "thresholds": (high, low),
        "misfit": max(misfits),
        "conversions": tester.count,
    }


def measured_code(first, code, second, moved, bank):
    """Code nearest a gain of two on the line through the errors measured at two codes."""
    slope = (second - first) / (moved - code)
    if not -2 * STEP < slope < -0.5 * STEP:
        raise TrimError(f"bank {bank} moved by {100 * (second - first):+.4f} % from code {code} to {moved}, "
                        f"outside half to twice the design step of {100 * STEP:.4f} % a code")
    return min(CODES, key=lambda candidate: abs(first + slope * (candidate - code)))


def held_codes(text):
    match = HELD.search(text)
    if not match:
        raise TrimError("no '.param trim_a=N trim_b=M' line in the held trim file")
    return int(match.group(1)), int(match.group(2))


class Transistors:
    """One whole-converter run of adc_dc through signoff sim for each conversion."""

    def __init__(self, folder, corner="tt", temperature=25):
        self.folder = Path(folder)
        self.corner = corner
        self.temperature = temperature
        self.runs = 0
        self.lock = threading.Lock()

    def __call__(self, vin, code_a, code_b):
        with self.lock:
            self.runs += 1
            out = self.folder / f"run{self.runs:03d}"
        command = ["signoff", "sim", "signoff/rajca.toml", "adc_dc", "--corner", self.corner,
                   "--at", f"vin={vin:.6f}", "--at", f"trim_a={code_a}", "--at", f"trim_b={code_b}",
                   "--at", f"temp={self.temperature}", "--out", str(out), "-j", "1"]
        run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, check=False)
        out.mkdir(parents=True, exist_ok=True)
        (out.parent / f"{out.name}.log").write_text(" ".join(command) + "\n" + run.stdout + run.stderr)
        code = read_code(run.stdout, self.corner)
        if code is None:
            raise RuntimeError(f"signoff sim printed no code (exit {run.returncode}), see {out}.log")
        print(f"conversion {self.runs}: vin {vin:+.6f} V, codes {code_a} and {code_b}: {code}", flush=True)
        return code


def read_code(text, corner):
    """Code of the adc_dc line that signoff sim prints, or None."""
    for line in text.splitlines():
        if line.startswith(f"adc_dc {corner} "):
            match = re.search(r"[ ,:]code=(\d+)(?:\.0*)?(?:,|$)", line)
            return int(match.group(1)) if match else None
    return None


def report(result, held):
    lines = [f"start codes: {result['start'][0]} and {result['start'][1]}",
             f"stage 1 thresholds: {result['thresholds'][0]:+.5f} and {result['thresholds'][1]:+.5f} V",
             f"worst misfit of the transitions: {result['misfit']:.3f} LSB"]
    for name, error in zip("ab", result["errors"]):
        lines.append(f"error_{name}_pct = {100 * error:.5f}")
    lines += [f"best_code_a = {result['best'][0]}",
              f"best_code_b = {result['best'][1]}",
              f"code_error = {max(abs(b - h) for b, h in zip(result['best'], held))}",
              f"conversions = {result['conversions']}"]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="trim_procedure.py")
    parser.add_argument("--transistor", action="store_true", help="convert with adc_dc through signoff sim")
    parser.add_argument("--folder", default="build/trim_procedure", help="run folders of the transistor conversions")
    parser.add_argument("--start", type=int, nargs=2, metavar=("A", "B"), help="codes to measure at (default: held)")
    parser.add_argument("--nominal", action="store_true", help="take the stage 1 thresholds at plus and minus Vref/4")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--limit", type=int, help="stop after this many conversions")
    args = parser.parse_args(argv)

    if not args.transistor:
        print("trim_procedure: only --transistor has a converter to run; the tests supply their own", file=sys.stderr)
        return 2
    try:
        held = held_codes((ROOT / "spice" / "trim_held.sp").read_text())
        convert = Transistors(ROOT / args.folder)
        result = trim(convert, args.start or held, args.nominal, args.workers, args.limit)
    except TrimError as error:
        print(f"trim_procedure: {error}", file=sys.stderr)
        return 1
    print(report(result, held))
    return 0


if __name__ == "__main__":
    sys.exit(main())
