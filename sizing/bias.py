import os
import re
import subprocess
import tempfile
from pathlib import Path

import numpy as np

import gmid

ROOT = Path(__file__).resolve().parents[1]
WORK = ROOT / "build" / "sizing"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"

OUTPUT = 10e-6
VDD = 3.3

# two branches, the outputs and the start-up draw about 61 uA, inside 106 uA (0.35 mW at 3.3 V)
BRANCH = 20e-6
MIRROR_RATIO = 4
LENGTH = 2.0
GM_ID_PAIR = 5.0
GM_ID_MIRROR = 4.0
RESISTOR_WIDTH = 1.0
STARTUP_CURRENT = 1e-6
# the ota's ibias diode, w=11.5u l=2u in two fingers
LOAD_WIDTH = 11.5e-6

DECK = """bias sizing sweep
.lib {models}/cornerMOShv.lib mos_tt
.lib {models}/cornerRES.lib res_{res}
.temp {temp}
{body}
.control
set num_threads=1
{control}
.endc
.end
"""


def ngspice(body, control, res="typ", temp=27):
    WORK.mkdir(parents=True, exist_ok=True)
    deck = DECK.format(models=KIT / "models", res=res, temp=temp, body=body, control=control)
    with tempfile.TemporaryDirectory(dir=WORK) as folder:
        (Path(folder) / ".spiceinit").write_text((KIT / ".spiceinit").read_text())
        (Path(folder) / "sweep.sp").write_text(deck)
        env = dict(os.environ, PDK="ihp-sg13g2")
        run = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, env=env,
                             capture_output=True, text=True, check=False)
    rows = [[float(x) for x in line.split()[1:]] for line in run.stdout.splitlines() if line.startswith("row ")]
    if run.returncode != 0 or not rows:
        raise RuntimeError(f"bias sweep failed:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
    return np.array(rows)


def report(name, device, width, length, count, note):
    size = f"w={width:g}u l={length:g}u" + (f" x{count}" if count > 1 else "")
    print(f"{name:10s} {device:5s} {size:22s} {note}")


def pair_current_table(width, current):
    """Current of the K-times device against its source resistor, gate held by a diode at `current`."""
    body = f"""ib 0 nb dc {current}
xm1 nb nb 0 0 sg13_hv_nmos w={width}u l={LENGTH}u
vd pg 0 1.5
""" + "\n".join(f"xm{2 + k} pg nb rs 0 sg13_hv_nmos w={width}u l={LENGTH}u" for k in range(MIRROR_RATIO)) + """
rs rs 0 1k
"""
    control = """foreach r 4000 5000 6000 7000 8000 9000 10000 11000 12000 14000 16000
alter rs $r
op
let current = -i(vd)
echo row $r $&current
end"""
    return ngspice(body, control)


def rppd_ohm_per_um(res="typ", temp=27):
    """Resistance of a 1 um wide rppd per um of length, and of its two ends."""
    body = f"""va a 0 1
vb b 0 1
xr1 a 0 0 rppd w={RESISTOR_WIDTH}u l=20u b=0
xr2 b 0 0 rppd w={RESISTOR_WIDTH}u l=40u b=0
"""
    control = """op
let r20 = -1 / i(va)
let r40 = -1 / i(vb)
echo row $&r20 $&r40"""
    r20, r40 = ngspice(body, control, res, temp)[0]
    slope = (r40 - r20) / 20
    return slope, r20 - 20 * slope


def cell_output(length):
    """Output current of spice/bias.sp with its resistor at `length` um, after a supply ramp."""
    netlist = []
    for line in (ROOT / "spice" / "bias.sp").read_text().splitlines():
        line = line.split(" ; ")[0]
        if line.startswith("xr1 "):
            line = re.sub(r"\bl=[0-9.]+u", f"l={length}u", line)
        netlist.append(line)
    body = "\n".join(netlist) + f"""
vav avdd 0 pwl(0 0 1u {VDD})
xdut iout1 iout2 avdd 0 bias
vm1 iout1 load1 0
vm2 iout2 load2 0
xl1 load1 load1 0 0 sg13_hv_nmos w={LOAD_WIDTH * 1e6:g}u l=2u ng=2
xl2 load2 load2 0 0 sg13_hv_nmos w={LOAD_WIDTH * 1e6:g}u l=2u ng=2
"""
    control = """tran 10n 5u uic
let current = i(vm1)[length(i(vm1)) - 1]
echo row $&current"""
    return float(ngspice(body, control)[0][0])


def pullup_table(width):
    body = f""".param len=10
vs s 0 {VDD}
vd d 0 0
xm1 d 0 s s sg13_hv_pmos w={width}u l={{len*1e-6}}
"""
    control = """foreach len 10 20 30 40 60 80
alterparam len=$len
reset
op
let current = abs(i(vd))
echo row $len $&current
end"""
    return ngspice(body, control)


def size():
    # diode and k-times pair in strong inversion, where the constant-gm relation holds
    width_pair = round(gmid.width("nmos", LENGTH, GM_ID_PAIR, BRANCH, vds=1.0), 0)
    report("pair", "nmos", width_pair, LENGTH, 1, f"{BRANCH * 1e6:.0f} uA at gm/id {GM_ID_PAIR}")
    report("", "nmos", width_pair, LENGTH, MIRROR_RATIO, f"k = {MIRROR_RATIO}")

    # pmos mirror and the two outputs
    width_mirror = round(gmid.width("pmos", LENGTH, GM_ID_MIRROR, BRANCH, vds=1.5))
    vsg = gmid.lookup("pmos", LENGTH, GM_ID_MIRROR, "vgs", vds=1.5)
    report("mirror", "pmos", width_mirror, LENGTH, 1, f"{BRANCH * 1e6:.0f} uA at gm/id {GM_ID_MIRROR}, vsg {vsg:.2f} V")
    width_out = width_mirror * OUTPUT / BRANCH
    report("output", "pmos", width_out, LENGTH, 1, f"{OUTPUT * 1e6:.0f} uA, same density as the mirror")

    # resistor from the current table, then trimmed on the whole cell
    table = pair_current_table(width_pair, BRANCH)
    resistance = float(np.interp(BRANCH, table[::-1, 1], table[::-1, 0]))
    slope, ends = rppd_ohm_per_um()
    first = round((resistance - ends) / slope)
    gm = 2 * (1 - 1 / np.sqrt(MIRROR_RATIO)) / resistance
    report("resistor", "rppd", RESISTOR_WIDTH, first, 1,
           f"{resistance / 1e3:.2f} kohm for {BRANCH * 1e6:.0f} uA in the pair alone, diode gm {gm * 1e6:.0f} uS")
    lengths = [first + step for step in (-2, 0, 2, 4)]
    currents = [cell_output(length) for length in lengths]
    for length, current in zip(lengths, currents):
        print(f"{'':10s}   l={length}u: {current * 1e6:.2f} uA out")
    length = round(float(np.interp(-OUTPUT, [-current for current in currents], lengths)))
    report("", "rppd", RESISTOR_WIDTH, length, 1, f"{OUTPUT * 1e6:.0f} uA at each output of the whole cell")

    # start-up: weak pull-up, sense and injection
    pullup_width = 0.5
    table = pullup_table(pullup_width)
    pullup_length = float(np.interp(-np.log(STARTUP_CURRENT), -np.log(table[:, 1]), table[:, 0]))
    pullup_length = 10 * round(pullup_length / 10)
    report("pull-up", "pmos", pullup_width, pullup_length, 1, f"about {STARTUP_CURRENT * 1e6:.0f} uA from {VDD} V")
    sense = gmid.curve("nmos", 1.0)
    density = float(np.interp(gmid.lookup("nmos", LENGTH, GM_ID_PAIR, "vgs", vds=1.0), sense["vgs"], sense["id_w"]))
    report("sense", "nmos", 2, 1, 1, f"sinks {density * 2e-6 * 1e6:.0f} uA at the diode voltage, so the pull-up is held down")
    report("inject", "nmos", 1, 1, 1, "under 1 uA from the pmos gate into the diode until the core runs")


if __name__ == "__main__":
    size()
