#!/usr/bin/env python3
"""List the sg13_hv transistors of the converter with their gate lengths.

The HV devices are rated for 3.3 V between gate and source at L >= 0.6 um (NMOS)
and L >= 0.5 um (PMOS). Devices below that length are listed as short, and the
net on their gate is printed so that it can be checked to stay below AVDD.
"""
import re
import sys
from pathlib import Path

RATED_LENGTH = {"sg13_hv_nmos": 0.6e-6, "sg13_hv_pmos": 0.5e-6}
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
NUMBER = re.compile(r"(?<![\w.])([0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[fpnumk])?(?![\w(])", re.I)


def parse_value(text, params):
    """Evaluate a SPICE value or {expression} with the given parameters."""
    text = text.strip().lower()
    if text.startswith("{") and text.endswith("}"):
        text = text[1:-1]
    expression = NUMBER.sub(lambda m: repr(float(m.group(1)) * SUFFIX.get((m.group(2) or "").lower(), 1.0)), text)
    try:
        return float(eval(expression, {"__builtins__": {}}, dict(params)))
    except Exception as error:
        raise ValueError(f"cannot read value {text!r}: {error}") from None


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    return lines


def read_subckts(paths):
    subckts = {}
    for path in paths:
        current = None
        for line in logical_lines(Path(path).read_text()):
            words = line.split()
            if words[0].lower() == ".subckt":
                ports = [w for w in words[2:] if "=" not in w]
                defaults = dict(w.lower().split("=", 1) for w in words[2:] if "=" in w)
                current = subckts[words[1].lower()] = {"ports": ports, "defaults": defaults, "body": []}
            elif words[0].lower().startswith(".ends"):
                current = None
            elif current is not None:
                current["body"].append(words)
    return subckts


def walk(subckts, name, params, path, found):
    cell = subckts[name]
    local = dict(params)
    for key, value in cell["defaults"].items():
        local.setdefault(key, parse_value(value, params))
    for words in cell["body"]:
        if not words[0].lower().startswith("x"):
            continue
        positional = [w for w in words[1:] if "=" not in w]
        given = dict(w.lower().split("=", 1) for w in words[1:] if "=" in w)
        model = positional[-1].lower()
        if model in RATED_LENGTH:
            if "w" not in given or "l" not in given:
                raise ValueError(f"{name}.{words[0]} has no w or l")
            found.append((f"{path}{words[0]}", model, positional[1],
                          parse_value(given["w"], local), parse_value(given["l"], local)))
        elif model in subckts:
            child = {key: parse_value(value, local) for key, value in given.items()}
            walk(subckts, model, child, f"{path}{words[0]}.", found)
    return found


def main(arguments):
    paths = sorted(Path("spice").glob("*.sp"))
    subckts = read_subckts(paths)
    top = arguments[0] if arguments else "rajca"
    found = walk(subckts, top, {}, "", [])
    short = 0
    print(f"{'device':40} {'model':13} {'gate':12} {'w_um':>7} {'l_um':>6}  rating")
    for name, model, gate, width, length in found:
        rated = length >= RATED_LENGTH[model] - 1e-12
        short += not rated
        print(f"{name:40} {model:13} {gate:12} {width * 1e6:7.2f} {length * 1e6:6.2f}  {'3.3 V' if rated else 'short'}")
    print(f"devices = {len(found)}")
    print(f"short devices = {short}")


if __name__ == "__main__":
    main(sys.argv[1:])
