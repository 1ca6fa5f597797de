#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_match  # noqa: E402
from command_bench import OUTSIDE_SIGNOFF, BenchError, read_figures, signoff_files, simulate  # noqa: E402

# beyond each end of full scale, each followed by an input of conversion_corners
LEVELS = (1.3, -0.2563, -1.3, 0.7254)
LSB = 1.0 / 512


def ideal_code(vin):
    return min(max(512 + round(vin / LSB), 1), 1023)


def errors(levels, codes):
    """Distance of each code from the ideal transfer, in LSB; beyond full scale the ideal code is the end code."""
    if len(levels) != len(codes):
        raise BenchError(f"{len(codes)} codes for {len(levels)} inputs")
    result = []
    for level, code in zip(levels, codes):
        if abs(level) >= 1:
            result.append(abs(code - ideal_code(level)))
        else:
            result.append(abs(code - 512 - level / LSB))
    return result


def main():
    root = Path.cwd()
    files = signoff_files("overrange")
    if files is None:
        return OUTSIDE_SIGNOFF
    header, netlist, work = files

    try:
        template = (root / "benches" / "model_match.sp").read_text()
        text = model_match.run_deck(template, LEVELS, header, netlist, root)
    except (OSError, BenchError) as error:
        print(f"overrange: {error}", file=sys.stderr)
        return 1

    run = simulate(work / "run", text)
    if run.failed:
        print(f"overrange: {model_match.failure('overrange', work / 'run')}, see {work / 'run' / 'run.log'}",
              file=sys.stderr)
        return 1
    try:
        codes = model_match.run_codes(read_figures(run.log), LEVELS, "overrange")
        distances = errors(LEVELS, codes)
    except BenchError as error:
        print(f"overrange: {error}", file=sys.stderr)
        return 1

    for level, code, distance in zip(LEVELS, codes, distances):
        print(f"{level:+.4f} V: code {code}, {distance:.4f} LSB from ideal")
    print(f"overrange_err_lsb = {max(d for level, d in zip(LEVELS, distances) if abs(level) >= 1):.4f}")
    print(f"after_err_lsb = {max(d for level, d in zip(LEVELS, distances) if abs(level) < 1):.4f}")
    print(f"cpu_s = {run.cpu_s:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
