import math
import os
import re
import subprocess
import tempfile
from pathlib import Path

import gmid
from bias import rppd_ohm_per_um

ROOT = Path(__file__).resolve().parents[1]
WORK = ROOT / "build" / "sizing"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
NETLIST = ROOT / "spice" / "comparator.sp"

OFFSET_LIMIT = 80e-3
THRESHOLD = 0.25
DECISION_LIMIT = 4e-9
SLOW = {"corner": "ss", "temp": 125}
COLD = {"corner": "ss", "temp": -40}
SLOW_VDD = 3.0

# a quarter of the offset limit is left to the input pairs at 4 sigma
PAIR_SIGMA = OFFSET_LIMIT / 4 / 4
INPUT_LENGTH = 3.0
Q_LOAD = 50e-15
Q_EDGE = 0.3e-9
DOUT_LOAD = 20e-15
DOUT_EDGE = 1e-9
DVDD_MIN = 1.08

LADDER_LIMIT = 10e-6
MIM_DENSITY = 1.5e-3
REFERENCE_CAP = 20e-12
TAIL_SWING = 1.3
TAP_KICK = 25e-3

DECK = """comparator delay sweep
.lib {models}/cornerMOShv.lib mos_ss
.temp 125
{netlist}
vav avdd 0 {vdd}
vdv dvdd 0 {dvdd}
vcm cm 0 1.65
vip inp cm pwl(0 -10m 40n -10m 41n 0.5m)
vin inn cm pwl(0 10m 40n 10m 41n -0.5m)
vstb strobe 0 pwl(0 0 5n 0 5.5n {vdd} 15n {vdd} 15.5n 0 88.5n 0 89n {vdd})
xdut inp inn cm cm strobe q q_b dout avdd dvdd 0 comparator
cq q 0 {q_load}
cqb q_b 0 {q_load}
cdo dout 0 {dout_load}
.control
set num_threads=1
tran 0.1n 100n
meas tran before find v(q) at=85n
meas tran delay trig v(strobe) val={half} rise=2 targ v(q) val={half} rise=1 td=80n
echo row $&before $&delay
.endc
.end
"""


def pelgrom():
    """Threshold matching coefficient of the HV NMOS in V um, read from the kit."""
    text = (KIT / "models" / "sg13g2_moshv_mismatch.lib").read_text()
    return float(re.search(r"sg13g2_hv_nmos_delvto_mm\s*=\s*([0-9.eE+-]+)", text).group(1))


def with_widths(netlist, widths):
    """The comparator netlist with the named devices set to new widths in um."""
    lines = []
    for line in netlist.splitlines():
        name = line.split(" ", 1)[0]
        if name in widths:
            line = re.sub(r"\bw=[0-9.]+u", f"w={widths[name]:g}u", line)
        lines.append(line.split(" ; ")[0])
    return "\n".join(lines)


def decision_time(widths):
    netlist = with_widths(NETLIST.read_text(), widths)
    deck = DECK.format(models=KIT / "models", netlist=netlist, vdd=SLOW_VDD, dvdd=DVDD_MIN,
                       q_load=Q_LOAD, dout_load=DOUT_LOAD, half=SLOW_VDD / 2)
    WORK.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(dir=WORK) as folder:
        (Path(folder) / ".spiceinit").write_text((KIT / ".spiceinit").read_text())
        (Path(folder) / "delay.sp").write_text(deck)
        env = dict(os.environ, PDK="ihp-sg13g2")
        run = subprocess.run(["ngspice", "-b", "delay.sp"], cwd=folder, env=env,
                             capture_output=True, text=True, check=False)
    rows = [line.split()[1:] for line in run.stdout.splitlines() if line.startswith("row ")]
    if run.returncode != 0 or not rows or float(rows[0][0]) > SLOW_VDD / 2:
        raise RuntimeError(f"delay run failed:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
    return float(rows[0][1])


def report(name, device, width, length, note):
    print(f"{name:10s} {device:5s} w={width:g}u l={length:g}u".ljust(36) + note)


def size():
    # input pairs from the offset share, two pairs in every decision
    avt = pelgrom()
    area = (2 * avt / PAIR_SIGMA) ** 2
    width = math.ceil(area / INPUT_LENGTH * 2) / 2
    sigma = 2 * avt / math.sqrt(width * INPUT_LENGTH)
    gm_id = gmid.at_vgs("nmos", INPUT_LENGTH, 1.5, "gm_id", vds=1.0, finger=width)
    report("input", "nmos", width, INPUT_LENGTH,
           f"sigma {sigma * 1e3:.1f} mV for both pairs, gm/id {gm_id:.1f} at 1.5 V keeps "
           f"{2 / gm_id:.2f} V of overdrive against the {THRESHOLD * 1e3:.0f} mV threshold")

    # tails stronger than the pairs, so the source node falls within the strobe edge
    pair_density = gmid.at_vgs("nmos", INPUT_LENGTH, 1.65, "id_w", vds=1.0, finger=width)
    tail_density = gmid.at_vgs("nmos", 0.6, 2.0, "id_w", vds=0.2, finger=2.0)
    tail = math.ceil(2 * 2 * pair_density * width / tail_density * 2) / 2
    report("tail", "nmos", tail, 0.6,
           f"{tail * tail_density / (2 * pair_density * width):.1f} times the pair current with 0.2 V across it")

    # regeneration devices from the delay table at ss_hot, 1 mV of overdrive
    print(f"{'':10s} decision time at ss_hot, 1 mV overdrive, {Q_LOAD * 1e15:.0f} fF on q:")
    delays = {}
    for latch in (1, 2, 4, 8):
        delays[latch] = decision_time({"xm5": latch, "xm6": latch, "xm7": latch, "xm8": latch})
        print(f"{'':10s}   latch w={latch}u: {delays[latch] * 1e9:.2f} ns")
    fastest = min(delays.values())
    chosen = max(latch for latch, delay in delays.items() if delay < 1.05 * fastest)
    if delays[chosen] > 0.75 * DECISION_LIMIT:
        raise RuntimeError("no latch width leaves a quarter of the decision limit")
    report("latch", "nmos", chosen, 0.6, "widest within 5% of the fastest, since its mismatch counts less")
    report("", "pmos", chosen, 0.5, "same width")

    # q and q_b inverters
    current = Q_LOAD * SLOW_VDD / 2 / Q_EDGE
    density = gmid.at_vgs("pmos", 0.5, 2.0, "id_w", vds=1.5, finger=2.0, **SLOW)
    buffer = math.ceil(current / density * 1e6)
    report("q buffer", "pmos", buffer, 0.5, f"{current * 1e6:.0f} uA into {Q_LOAD * 1e15:.0f} fF at ss_hot")
    report("", "nmos", buffer / 2, 0.6, "half the pmos")

    # dout stage on dvdd, gate driven from avdd
    current = DOUT_LOAD * 0.8 * DVDD_MIN / DOUT_EDGE
    density = gmid.at_vgs("pmos", 0.5, DVDD_MIN, "id_w", vds=DVDD_MIN / 2, finger=4.0, **COLD)
    report("dout", "pmos", 2 * math.ceil(current / density * 1e6 / 2), 0.5,
           f"{current * 1e6:.0f} uA at a gate drive of only {DVDD_MIN} V (ss_cold)")

    # strobe load
    cgg_n = gmid.at_vgs("nmos", 0.6, 2.0, "cgg_w", vds=0.2, finger=2.0)
    cgg_p = gmid.at_vgs("pmos", 0.5, 2.0, "cgg_w", vds=0.1, finger=1.0)
    load = 2 * tail * 1e-6 * cgg_n + 4 * 1e-6 * cgg_p
    print(f"{'strobe':10s} about {load * 1e15:.0f} fF of gate")
    return width


def ladder(input_width):
    # segments: 10 uA at most at the lowest resistance (bcs, -40 C), with 10% to spare
    segments = 8
    slope, ends = rppd_ohm_per_um("bcs", -40)
    segment = 1.0 / (0.9 * LADDER_LIMIT) / segments
    length = math.ceil((segment - ends) / slope / 5) * 5
    slope_typical, ends_typical = rppd_ohm_per_um()
    current = 1.0 / (segments * (slope_typical * length + ends_typical))
    report("segment", "rppd", 1, length, f"{current * 1e6:.1f} uA typical, at most {0.9 * LADDER_LIMIT * 1e6:.0f} uA")

    # tap decoupling against the common kick of two comparators' input gates
    cgg = gmid.at_vgs("nmos", INPUT_LENGTH, 1.5, "cgg_w", vds=1.0, finger=input_width) * input_width * 1e-6
    charge = 2 * cgg * TAIL_SWING
    tap = charge / TAP_KICK
    side = math.ceil(math.sqrt(tap / MIM_DENSITY) * 1e6 * 10) / 10
    print(f"{'tap':10s} cmim  w={side:g}u l={side:g}u".ljust(36)
          + f"{tap * 1e12:.1f} pF holds a {charge * 1e15:.0f} fC kick to {TAP_KICK * 1e3:.0f} mV")

    # reference decoupling in four equal parts
    side = math.sqrt(REFERENCE_CAP / 4 / MIM_DENSITY) * 1e6
    print(f"{'reference':10s} cmim  w={side:.1f}u l={side:.1f}u x4".ljust(36)
          + f"{REFERENCE_CAP * 1e12:.0f} pF between vrefp and vrefn")


if __name__ == "__main__":
    ladder(size())
