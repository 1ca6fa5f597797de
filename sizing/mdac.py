import json
import math
import os
import subprocess
import tempfile
from pathlib import Path

from gmid import CACHE, KIT

# cap_cmim density from the kit's model card, per um2 and per um of edge
AREA = 1.5e-15
EDGE = 40e-18
LEAST_SIDE = 1.14

SIDE_VOLTAGES = (1.15, 1.4, 1.65, 1.9, 2.15)
PROBE_WIDTH = 10.0

# switches: worst on-resistance at ss_cold over the node voltages each one sees
SWITCHES = {
    "cfo, sum, dp, dz, dn": (400.0, SIDE_VOLTAGES),
    "in, top, cso": (800.0, SIDE_VOLTAGES),
}

# gate width in um that each control input drives: (nmos, pmos); idle is mdac_core's, p1 and p2 the cmfb's
CONTROLS = {
    "in": (40, 80), "top": (20, 40), "cso": (20, 40), "cfo": (40, 80), "sum": (40, 80),
    "dp": (40, 80), "dz": (40, 80), "dn": (40, 80), "idle": (61, 122), "p1, p2": (4, 4),
}

DECK = """switch probe
.lib {models}/cornerMOShv.lib mos_{corner}
.temp {temp}
vg gate 0 {vdd}
vgb gate_b 0 0
vs s 0 1.65
vd d s 1m
xmn d gate s 0 sg13_hv_nmos w={width}u l=0.6u ng=2
xmp d gate_b s gate sg13_hv_pmos w={width}u l=0.5u ng=2
.control
set num_threads=1
foreach v {voltages}
alter vs dc = $v
op
let gn = @n.xmn.nsg13_hv_nmos[ids]/1m
let gp = @n.xmp.nsg13_hv_pmos[ids]/1m
echo row $v $&gn $&gp
end
.endc
.end
"""

CHARGE = """gate charge
.lib {models}/cornerMOShv.lib mos_{corner}
.temp {temp}
vs s 0 1.65
vn gn 0 pwl(0 0 1n 0 2n {vdd})
vp gp 0 pwl(0 {vdd} 1n {vdd} 2n 0)
xmn s gn s 0 sg13_hv_nmos w={width}u l=0.6u ng=2
xmp s gp s {vdd_node} sg13_hv_pmos w={width}u l=0.5u ng=2
vb {vdd_node} 0 {vdd}
.control
set num_threads=1
tran 10p 3n
let qn = -integ(i(vn))
let qp = integ(i(vp))
let last = length(qn) - 1
let charge_n = qn[last]
let charge_p = qp[last]
echo row $&charge_n $&charge_p
.endc
.end
"""


def cap(side):
    return AREA * side * side + EDGE * 4 * side


def unit_side(total, units):
    target = total / units
    return (-4 * EDGE + math.sqrt(16 * EDGE ** 2 + 4 * AREA * target)) / (2 * AREA)


def _ngspice(text):
    with tempfile.TemporaryDirectory(dir=CACHE) as folder:
        (Path(folder) / ".spiceinit").write_text((KIT / ".spiceinit").read_text())
        (Path(folder) / "run.sp").write_text(text)
        env = dict(os.environ, PDK="ihp-sg13g2")
        run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env, capture_output=True, text=True, check=False)
    rows = [[float(x) for x in line.split()[1:]] for line in run.stdout.splitlines() if line.startswith("row ")]
    if run.returncode != 0 or not rows:
        raise RuntimeError(f"switch probe failed:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
    return rows


def conductance(corner="ss", temp=-40, vdd=3.0):
    """On-conductance per um of an nmos (l=0.6) and a pmos (l=0.5) switch against the channel voltage."""
    CACHE.mkdir(parents=True, exist_ok=True)
    path = CACHE / f"switch_{corner}_{temp:g}C_{vdd:g}V.json"
    if path.exists():
        return {float(k): v for k, v in json.loads(path.read_text()).items()}
    rows = _ngspice(DECK.format(models=KIT / "models", corner=corner, temp=temp, vdd=vdd, width=PROBE_WIDTH,
                                voltages=" ".join(str(v) for v in SIDE_VOLTAGES)))
    table = {row[0]: (row[1] / PROBE_WIDTH, row[2] / PROBE_WIDTH) for row in rows}
    path.write_text(json.dumps(table))
    return table


def gate_charge(corner="tt", temp=27, vdd=3.3):
    """Gate capacitance per um (charge over the full swing) of the nmos and the pmos switch, channel at VCM."""
    rows = _ngspice(CHARGE.format(models=KIT / "models", corner=corner, temp=temp, vdd=vdd, width=PROBE_WIDTH,
                                  vdd_node="nw"))
    charge_n, charge_p = rows[0]
    return charge_n / vdd / PROBE_WIDTH, charge_p / vdd / PROBE_WIDTH


def switch_width(target, voltages, table, ratio=2.0, step=10.0):
    """Smallest nmos width (a multiple of step, pmos = ratio times it) that meets target ohms at every voltage."""
    width = step
    while True:
        worst = max(1 / (width * table[v][0] + ratio * width * table[v][1]) for v in voltages)
        if worst <= target:
            return width, ratio * width, worst
        width += step


def size():
    side = unit_side(1.3e-12, 8)
    side = round(side * 20) / 20
    unit = cap(side)
    least = cap(LEAST_SIDE)
    cf = 8 * unit
    gain = lambda code: 1 + (cf + 8 * least) / (cf + code * least)
    print(f"unit cap_cmim {side}u square: {unit * 1e15:.1f} fF, Cs = Cf = {cf * 1e12:.3f} pF a side")
    print(f"least unit {LEAST_SIDE}u square: {least * 1e15:.2f} fF; gain {gain(0):.4f} at code 0, "
          f"{gain(8):.4f} at 8, {gain(15):.4f} at 15, step {100 * (gain(7) - gain(8)) / 2:.3f} %")

    table = conductance()
    for names, (target, voltages) in SWITCHES.items():
        wn, wp, worst = switch_width(target, voltages, table)
        print(f"{names:22s} nmos w={wn:g}u l=0.6u, pmos w={wp:g}u l=0.5u: {worst:.0f} ohm worst at ss_cold")

    per_n, per_p = gate_charge()
    print(f"gate load at tt: nmos {per_n * 1e15:.2f} fF/um, pmos {per_p * 1e15:.2f} fF/um")
    for name, (wn, wp) in CONTROLS.items():
        print(f"{name:8s} {wn * per_n * 1e15:5.0f} fF on the true input, {wp * per_p * 1e15:5.0f} fF on the complement")


if __name__ == "__main__":
    size()
