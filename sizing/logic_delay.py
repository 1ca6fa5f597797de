#!/usr/bin/env python3
import argparse
import csv
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/models"
SPICEINIT = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"

# process, avdd, dvdd, temperature, resistor corner
CORNERS = {
    "tt": ("tt", 3.3, 1.2, 27, "typ"),
    "ss_cold": ("ss", 3.0, 1.08, -40, "wcs"),
    "ss_hot": ("ss", 3.0, 1.08, 125, "wcs"),
    "ff_cold": ("ff", 3.6, 1.32, -40, "bcs"),
}

# gate lengths that keep every gate on avdd within its oxide rating
LN = 0.6
LP = 0.5

INV_WN = [0.5, 1.0, 2.0, 4.0, 8.0]
INV_RATIO = [1.5, 2.0, 3.0]
INV_LOAD_FF = [20, 50, 150]
GATE_WN = [1.0, 2.0, 4.0]
GATE_LOAD_FF = 20
SHIFT_WN = [1.0, 2.0, 4.0]
SHIFT_LP = [0.6, 1.0, 2.0]
SHIFT_LOAD_FF = 20
RC_LENGTH_UM = [20.0, 40.0, 80.0, 160.0, 320.0]
RC_CAP_L_UM = 4.0
# delay element, width of its gate capacitor and load on its output
RC_KINDS = {"early": (0.4, 30), "gap": (1.0, 10), "strobe": (2.0, 60)}

# picking rules, with margin under the 1 ns edge and the 5 ns shifter budget
DRIVER_LOAD_FF = 150
DRIVER_EDGE_NS = 0.7
SHIFT_DELAY_NS = 2.0
# element delays at tt once the drivers and gates around each element are added: the gap in
# its budget, the early edge high in its budget (1.5 ns at tt, 1.8 ns at ss_hot) for room
# between the early-edge switches and the bottom plates, where the strobe falls, and the
# strobe held well past the comparator's 4 ns decision budget
EARLY_ELEMENT_NS = 1.41
GAP_ELEMENT_NS = 2.27
STROBE_FALL_NS = 5.58
# the strobe rises through gates alone, a weak pull-down and four inverters after the early edge
STROBE_PULL_DOWN_WN = 0.45

MEAS_LINE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)", re.I)


def label(value):
    return f"{value:g}".replace(".", "p")


def inverter_cases():
    for wn in INV_WN:
        for ratio in INV_RATIO:
            for load in INV_LOAD_FF:
                yield f"inv_{label(wn)}_{label(ratio)}_{load}", wn, ratio, load


def gate_cases():
    for kind in ("nand2", "nand3", "nor2"):
        for wn in GATE_WN:
            yield f"{kind}_{label(wn)}", kind, wn


def shift_cases():
    for wn in SHIFT_WN:
        for lp in SHIFT_LP:
            yield f"ls_{label(wn)}_{label(lp)}", wn, lp


def rc_cases():
    for kind in RC_KINDS:
        for length in RC_LENGTH_UM:
            yield f"{kind}_{label(length)}", kind, length


def edge_measures(name, trigger, node, swing, inverting=True):
    out_for_rise = "fall" if inverting else "rise"
    out_for_fall = "rise" if inverting else "fall"
    lines = [
        f".meas tran {name}_dr trig v({trigger}) val={{{swing}/2}} rise=1 "
        f"targ v({node}) val={{vdd/2}} {out_for_rise}=1",
        f".meas tran {name}_df trig v({trigger}) val={{{swing}/2}} fall=1 "
        f"targ v({node}) val={{vdd/2}} {out_for_fall}=1",
        f".meas tran {name}_tr trig v({node}) val={{0.1*vdd}} rise=1 targ v({node}) val={{0.9*vdd}} rise=1",
        f".meas tran {name}_tf trig v({node}) val={{0.9*vdd}} fall=1 targ v({node}) val={{0.1*vdd}} fall=1",
    ]
    return lines


def build_deck(corner):
    process, vdd, dvdd, temp, res = CORNERS[corner]
    lines = [
        f"logic delay tables {corner}",
        f".lib {MODELS}/cornerMOShv.lib mos_{process}",
        f".lib {MODELS}/cornerMOSlv.lib mos_{process}",
        f".lib {MODELS}/cornerRES.lib res_{res}",
        f".temp {temp}",
        f".param vdd={vdd} dvdd={dvdd}",
        "vdd avdd 0 {vdd}",
        "vdvdd dvdd 0 {dvdd}",
        "vin in 0 pulse(0 {vdd} 2n 0.5n 0.5n 30n 60n)",
        "vlin lin 0 pulse(0 {dvdd} 2n 1n 1n 30n 60n)",
    ]

    # inverters
    for name, wn, ratio, load in inverter_cases():
        lines += [
            f"xp_{name} {name} in avdd avdd sg13_hv_pmos w={wn * ratio:g}u l={LP}u",
            f"xn_{name} {name} in 0 0 sg13_hv_nmos w={wn:g}u l={LN}u",
            f"c_{name} {name} 0 {load}f",
        ]
        lines += edge_measures(name, "in", name, "vdd")

    # nand and nor gates, the switching input is the one nearest ground or supply
    for name, kind, wn in gate_cases():
        if kind == "nand2":
            lines += [
                f"xpa_{name} {name} in avdd avdd sg13_hv_pmos w={wn:g}u l={LP}u",
                f"xpb_{name} {name} avdd avdd avdd sg13_hv_pmos w={wn:g}u l={LP}u",
                f"xna_{name} {name} avdd m_{name} 0 sg13_hv_nmos w={wn:g}u l={LN}u",
                f"xnb_{name} m_{name} in 0 0 sg13_hv_nmos w={wn:g}u l={LN}u",
            ]
        elif kind == "nand3":
            lines += [
                f"xpa_{name} {name} in avdd avdd sg13_hv_pmos w={wn:g}u l={LP}u",
                f"xpb_{name} {name} avdd avdd avdd sg13_hv_pmos w={wn:g}u l={LP}u",
                f"xpc_{name} {name} avdd avdd avdd sg13_hv_pmos w={wn:g}u l={LP}u",
                f"xna_{name} {name} avdd m1_{name} 0 sg13_hv_nmos w={wn:g}u l={LN}u",
                f"xnb_{name} m1_{name} avdd m2_{name} 0 sg13_hv_nmos w={wn:g}u l={LN}u",
                f"xnc_{name} m2_{name} in 0 0 sg13_hv_nmos w={wn:g}u l={LN}u",
            ]
        else:
            lines += [
                f"xpa_{name} m_{name} 0 avdd avdd sg13_hv_pmos w={3 * wn:g}u l={LP}u",
                f"xpb_{name} {name} in m_{name} avdd sg13_hv_pmos w={3 * wn:g}u l={LP}u",
                f"xna_{name} {name} in 0 0 sg13_hv_nmos w={wn:g}u l={LN}u",
                f"xnb_{name} {name} 0 0 0 sg13_hv_nmos w={wn:g}u l={LN}u",
            ]
        lines.append(f"c_{name} {name} 0 {GATE_LOAD_FF}f")
        lines += edge_measures(name, "in", name, "vdd")

    # level shifter core, pull-downs driven from dvdd
    for name, wn, lp in shift_cases():
        lines += [
            f"xpi_{name} i_{name} lin dvdd dvdd sg13_lv_pmos w=0.6u l=0.13u",
            f"xni_{name} i_{name} lin 0 0 sg13_lv_nmos w=0.3u l=0.13u",
            f"xn1_{name} a_{name} lin 0 0 sg13_hv_nmos w={wn:g}u l=0.45u",
            f"xn2_{name} b_{name} i_{name} 0 0 sg13_hv_nmos w={wn:g}u l=0.45u",
            f"xp1_{name} a_{name} b_{name} avdd avdd sg13_hv_pmos w=0.3u l={lp:g}u",
            f"xp2_{name} b_{name} a_{name} avdd avdd sg13_hv_pmos w=0.3u l={lp:g}u",
            f"xps_{name} o_{name} b_{name} avdd avdd sg13_hv_pmos w=0.3u l={LP}u",
            f"xns_{name} o_{name} b_{name} 0 0 sg13_hv_nmos w=1u l={LN}u",
            f"xpo_{name} {name} o_{name} avdd avdd sg13_hv_pmos w=3u l={LP}u",
            f"xno_{name} {name} o_{name} 0 0 sg13_hv_nmos w=1u l={LN}u",
            f"c_{name} {name} 0 {SHIFT_LOAD_FF}f",
        ]
        lines += edge_measures(name, "lin", name, "dvdd", inverting=False)

    # delay elements as drawn in the clock generator
    for name, kind, length in rc_cases():
        cap_w, load = RC_KINDS[kind]
        cap = f"w={cap_w:g}u l={RC_CAP_L_UM:g}u"
        if kind == "strobe":
            # the strobe rises a few gates after its input, through a weak pull-down, and is
            # released through the resistor; the node feeds an inverter skewed high and the
            # three inverters before the strobe driver
            lines += [
                f"xn_{name} n_{name} in 0 0 sg13_hv_nmos w={STROBE_PULL_DOWN_WN:g}u l={LN}u",
                f"xp_{name} n_{name} in u_{name} avdd sg13_hv_pmos w=2u l={LP}u",
                f"xru_{name} avdd u_{name} 0 rppd w=0.5u l={length:g}u b=0",
                f"xcp_{name} avdd n_{name} avdd avdd sg13_hv_pmos {cap}",
                f"xps_{name} o_{name} n_{name} avdd avdd sg13_hv_pmos w=2u l={LP}u",
                f"xns_{name} o_{name} n_{name} 0 0 sg13_hv_nmos w=0.5u l={LN}u",
                f"xpm_{name} m_{name} o_{name} avdd avdd sg13_hv_pmos w=3u l={LP}u",
                f"xnm_{name} m_{name} o_{name} 0 0 sg13_hv_nmos w=1u l={LN}u",
                f"xpk_{name} k_{name} m_{name} avdd avdd sg13_hv_pmos w=3u l={LP}u",
                f"xnk_{name} k_{name} m_{name} 0 0 sg13_hv_nmos w=1u l={LN}u",
                f"xpb_{name} {name} k_{name} avdd avdd sg13_hv_pmos w=3u l={LP}u",
                f"xnb_{name} {name} k_{name} 0 0 sg13_hv_nmos w=1u l={LN}u",
            ]
        else:
            lines += [
                f"xn_{name} n_{name} in s_{name} 0 sg13_hv_nmos w=2u l={LN}u",
                f"xr_{name} s_{name} 0 0 rppd w=0.5u l={length:g}u b=0",
                f"xc_{name} 0 n_{name} 0 0 sg13_hv_nmos {cap}",
                f"xp_{name} n_{name} in avdd avdd sg13_hv_pmos w=2u l={LP}u",
                f"xps_{name} o_{name} n_{name} avdd avdd sg13_hv_pmos w=1.2u l={LP}u",
                f"xns_{name} o_{name} n_{name} 0 0 sg13_hv_nmos w=2u l={LN}u",
                f"xpb_{name} {name} o_{name} avdd avdd sg13_hv_pmos w=3u l={LP}u",
                f"xnb_{name} {name} o_{name} 0 0 sg13_hv_nmos w=1u l={LN}u",
            ]
        lines.append(f"c_{name} {name} 0 {load}f")
        lines += edge_measures(name, "in", name, "vdd")

    lines += [
        ".tran 10p 64n 0 20p",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def parse_measures(text):
    values = {}
    for line in text.splitlines():
        match = MEAS_LINE.match(line)
        if match and not line.lstrip().startswith(("*", ".")):
            try:
                values[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                continue
    if not values:
        raise ValueError("no measurement found in the ngspice output")
    return values


def run_corner(corner, build):
    folder = build / corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT.read_text() + "\nset num_threads=1\n")
    deck = folder / "logic_delay.sp"
    deck.write_text(build_deck(corner))
    env = dict(os.environ, PDK_ROOT=str(PDK_ROOT), PDK="ihp-sg13g2")
    result = subprocess.run(
        ["ngspice", "-b", deck.name], cwd=folder, env=env,
        capture_output=True, text=True, timeout=900,
    )
    (folder / "logic_delay.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed at {corner}, see {folder / 'logic_delay.log'}")
    return parse_measures(result.stdout)


def edges(values, name):
    keys = [f"{name}_{edge}" for edge in ("dr", "df", "tr", "tf")]
    missing = [key for key in keys if key not in values]
    if missing:
        raise KeyError(f"missing measurement {missing[0]}")
    return [values[key] * 1e9 for key in keys]


def write_tables(results, build):
    rows = []
    for corner, values in results.items():
        for name, wn, ratio, load in inverter_cases():
            rows.append(["inv", corner, wn, wn * ratio, load] + edges(values, name))
        for name, kind, wn in gate_cases():
            wp = 3 * wn if kind == "nor2" else wn
            rows.append([kind, corner, wn, wp, GATE_LOAD_FF] + edges(values, name))
        for name, wn, lp in shift_cases():
            rows.append([f"shift_lp{lp:g}", corner, wn, 0.3, SHIFT_LOAD_FF] + edges(values, name))
        for name, kind, length in rc_cases():
            load = RC_KINDS[kind][1]
            rows.append([f"{kind}_l{length:g}", corner, 2.0, 2.0, load] + edges(values, name))
    path = build / "logic_delay.csv"
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cell", "corner", "wn_um", "wp_um", "load_ff",
                         "rise_delay_ns", "fall_delay_ns", "rise_ns", "fall_ns"])
        writer.writerows(rows)
    return path


def pick_driver(values, load=DRIVER_LOAD_FF, edge_limit=DRIVER_EDGE_NS):
    best = None
    for name, wn, ratio, case_load in inverter_cases():
        if case_load != load:
            continue
        rise_delay, fall_delay, rise, fall = edges(values, name)
        if max(rise, fall) > edge_limit:
            continue
        key = (wn, abs(rise_delay - fall_delay))
        if best is None or key < best[0]:
            best = (key, wn, ratio, rise, fall)
    if best is None:
        raise ValueError(f"no inverter meets {edge_limit} ns into {load} fF")
    return best[1:]


def pick_shifter(corner_values, limit=SHIFT_DELAY_NS):
    best = None
    for name, wn, lp in shift_cases():
        worst = max(max(edges(values, name)[:2]) for values in corner_values)
        if worst > limit:
            continue
        key = (wn, worst)
        if best is None or key < best[0]:
            best = (key, wn, lp, worst)
    if best is None:
        raise ValueError(f"no level shifter meets {limit} ns")
    return best[1:]


def interpolate_length(values, target_ns, kind, edge=0):
    points = sorted((edges(values, name)[edge], length)
                    for name, case_kind, length in rc_cases() if case_kind == kind)
    for (low_delay, low_length), (high_delay, high_length) in zip(points, points[1:]):
        if low_delay <= target_ns <= high_delay:
            share = (target_ns - low_delay) / (high_delay - low_delay)
            return low_length + share * (high_length - low_length)
    raise ValueError(f"{target_ns} ns lies outside the delay element table")


def main():
    parser = argparse.ArgumentParser(description="HV gate delay tables and size picks")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=list(CORNERS))
    parser.add_argument("--build", type=Path, default=ROOT / "build" / "sizing")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()

    args.build.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {corner: pool.submit(run_corner, corner, args.build) for corner in args.corners}
        results = {corner: future.result() for corner, future in futures.items()}
    table = write_tables(results, args.build)

    slow = results["ss_cold"] if "ss_cold" in results else results[args.corners[0]]
    typical = results["tt"] if "tt" in results else slow
    wn, ratio, rise, fall = pick_driver(slow)
    picks = [("driver_wn_um", wn), ("driver_wp_um", wn * ratio), ("driver_edge_ns", max(rise, fall))]
    wn, lp, worst = pick_shifter(list(results.values()))
    picks += [("shift_wn_um", wn), ("shift_lp_um", lp), ("shift_delay_ns", worst)]
    elements = (
        ("early_rppd_l_um", EARLY_ELEMENT_NS, "early", 0),
        ("gap_rppd_l_um", GAP_ELEMENT_NS, "gap", 0),
        ("strobe_fall_rppd_l_um", STROBE_FALL_NS, "strobe", 1),
    )
    for name, target, kind, edge in elements:
        picks.append((name, interpolate_length(typical, target, kind, edge)))

    rise = [edges(typical, name)[0] for name, kind, _ in rc_cases() if kind == "strobe"]
    picks.append(("strobe_rise_ns", max(rise)))

    text = "".join(f"{name} = {value:.3g}\n" for name, value in picks)
    (args.build / "logic_delay_picks.txt").write_text(text)
    print(f"table = {table}")
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
