#!/usr/bin/env python3
"""Trace of one whole-converter run at every comparator strobe.

Reruns an adc_dc deck that signoff has built (its run.sp and the .spiceinit of
its spice folder) with the OTA output, VCM, the idle drive and both decisions
saved, and prints at each strobe of the conversion that DVALID reports: the
differential output, the residue that the decisions taken so far predict from
the applied input, and the decisions. It also prints VCM while the OTA idles
and the differential output during phase 11.2, the phase that amplifies
residue 8 for D9.

usage: strobe_trace.py RUN_FOLDER > runs/strobe_trace_CORNER.txt
"""
import os
import subprocess
import sys
from pathlib import Path

TCLK = 166.667e-9
VREF = 1.0
SAVE = "save xadc.outp xadc.outn xadc.vcm xadc.idle xadc.strobe xadc.qh xadc.ql dvalid inp_src inn_src xadc.a_top xadc.a_in\n"
COLUMNS = ["outp", "outn", "vcm", "idle", "strobe", "qh", "ql", "dvalid", "inp", "inn", "a_top", "a_in"]
WRITE = ("wrdata trace.txt v(xadc.outp) v(xadc.outn) v(xadc.vcm) v(xadc.idle) v(xadc.strobe)"
         " v(xadc.qh) v(xadc.ql) v(dvalid) v(inp_src) v(inn_src) v(xadc.a_top) v(xadc.a_in)\n")


def crossings(times, values, level, rising=True):
    found = []
    for k in range(1, len(times)):
        a, b = values[k - 1], values[k]
        if (rising and a < level <= b) or (not rising and a > level >= b):
            found.append(times[k - 1] + (level - a) / (b - a) * (times[k] - times[k - 1]))
    return found


def at(times, values, t):
    for k in range(1, len(times)):
        if times[k] >= t:
            f = (t - times[k - 1]) / (times[k] - times[k - 1])
            return values[k - 1] + f * (values[k] - values[k - 1])
    raise ValueError(f"time {t} beyond the run")


def main():
    if len(sys.argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    folder = Path(sys.argv[1]).resolve()
    deck = (folder / "run.sp").read_text()
    if ".control\n" not in deck or "\n.endc" not in deck:
        print("strobe_trace: run.sp has no .control block", file=sys.stderr)
        return 1
    deck = deck.replace(".control\n", ".control\n" + SAVE, 1).replace("\n.endc", "\n" + WRITE + ".endc", 1)
    (folder / "trace.sp").write_text(deck)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder.parent.parent.parent / "spice"))
    run = subprocess.run(["ngspice", "-b", "trace.sp"], cwd=folder, env=env, capture_output=True, text=True)
    (folder / "trace.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or not (folder / "trace.txt").exists():
        print(f"strobe_trace: ngspice failed, see {folder / 'trace.log'}", file=sys.stderr)
        return 1

    rows = [list(map(float, line.split())) for line in (folder / "trace.txt").read_text().splitlines() if line.strip()]
    times = [row[0] for row in rows]
    data = {name: [row[2 * k + 1] for row in rows] for k, name in enumerate(COLUMNS)}
    vd = [p - n for p, n in zip(data["outp"], data["outn"])]
    avdd = max(data["idle"])
    dvdd = max(data["dvalid"])
    vin = at(times, data["inp"], 50e-9) - at(times, data["inn"], 50e-9)

    t_valid = crossings(times, data["dvalid"], dvdd / 2)
    if not t_valid:
        print("strobe_trace: no DVALID edge", file=sys.stderr)
        return 1
    # DVALID rises on the CLK edge that starts cycle 1 of the next conversion, so this
    # conversion's cycle 0 starts 13 cycles earlier
    cycle0 = t_valid[0] - 13 * TCLK
    strobes = [t for t in crossings(times, data["strobe"], avdd / 2) if cycle0 < t < t_valid[0]]

    print(f"strobe trace of {folder}")
    print(f"vin = {vin:.5f} V, ideal code {512 + vin * 512:.2f}, cycle 0 starts at {cycle0 * 1e9:.1f} ns")
    for cycle in range(0, 8):
        span = [(v, i) for t, v, i in zip(times, data["vcm"], data["idle"])
                if cycle0 + cycle * TCLK <= t < cycle0 + (cycle + 1) * TCLK]
        idle = [v for v, i in span if i > avdd / 2]
        if idle:
            print(f"cycle {cycle}: VCM {min(idle):.4f} to {max(idle):.4f} V while the OTA idles")
        else:
            print(f"cycle {cycle}: the OTA does not idle")
    tops = [t for t in crossings(times, data["a_top"], avdd / 2, rising=False) if cycle0 < t < t_valid[0]]
    ins = [t for t in crossings(times, data["a_in"], avdd / 2, rising=False) if cycle0 < t < t_valid[0]]
    for name, edges in (("bank A top plate (a_top)", tops), ("bank A input switches (a_in)", ins)):
        for t in edges:
            ended = t - cycle0
            print(f"{name} opens at {t * 1e9:.1f} ns, {ended / TCLK:.3f} cycles after cycle 0 starts")
    print(" strobe  time_ns  cycle.phase   vd_V     predicted_V  qh ql  D   (predicted: the ideal residue from vin and the decisions before it)")
    residue = vin
    decisions = []
    for index, t in enumerate(strobes):
        # the strobe ends a phase a few ns after its CLK edge, so it is named by the phase 10 ns before it
        ended = t - cycle0 - 10e-9
        cycle = int(ended // TCLK)
        phase = 1 if ended % TCLK < TCLK / 2 else 2
        # the decision is read 10 ns after the strobe, while the latch holds it
        qh = at(times, data["qh"], t + 10e-9) > avdd / 2
        ql = at(times, data["ql"], t + 10e-9) > avdd / 2
        # qh is high above +Vref/4 and ql high above -Vref/4
        d = 1 if qh else (0 if ql else -1)
        v = at(times, vd, t)
        amplifying = (7, 2) <= (cycle, phase) <= (11, 2)
        print(f" {index:5d} {t * 1e9:8.1f}  {cycle:5d}.{phase}    {v:+8.4f}   "
              f"{residue if amplifying else float('nan'):+8.4f}     {int(qh)}  {int(ql)}  {d:+d}")
        if amplifying:
            decisions.append(d)
            residue = 2 * residue - d * VREF
    code = 512 + sum(d * 2 ** (9 - k) for k, d in enumerate(decisions[:9], start=1))
    print(f"decisions D1..D9 {decisions[:9]}, code from them {min(max(code, 1), 1023)}")
    t112 = cycle0 + 11 * TCLK + TCLK / 2
    inside = [abs(v) for t, v in zip(times, vd) if t112 + 10e-9 < t < t112 + TCLK / 2 - 5e-9]
    print(f"largest |vd| in phase 11.2 from 10 ns after its start: {max(inside) if inside else float('nan'):.4f} V")
    return 0


if __name__ == "__main__":
    sys.exit(main())
