import json
import math
import os
import subprocess
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
CACHE = ROOT / "build" / "sizing"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice"

DEVICES = {"nmos": "sg13_hv_nmos", "pmos": "sg13_hv_pmos"}
LENGTHS = (0.5, 0.6, 0.8, 1.0, 1.5, 2.0, 3.0)
FIELDS = ("vgs", "id_w", "gm_id", "gm_gds", "ft", "cgg_w", "cdd_w", "vdsat", "vth")

DECK = """gm/id sweep
.lib {models}/cornerMOShv.lib mos_{corner}
.temp {temp}
.param lg=1u
vd d 0 {vd}
vg g 0 0
xm1 d g 0 0 {device} w={width}u l={{lg}} ng={fingers}
.control
set num_threads=1
foreach len {lengths}
alterparam lg=$len
reset
let v = {vstart}
while v < {vstop}
alter vg dc = {sign}v
op
let ids = abs(@n.xm1.n{device}[ids])
let gm = @n.xm1.n{device}[gm]
let gds = @n.xm1.n{device}[gds]
let cgg = @n.xm1.n{device}[cgg] + @n.xm1.n{device}[cgsol] + @n.xm1.n{device}[cgdol]
let cdd = @n.xm1.n{device}[cjd] + @n.xm1.n{device}[cgdol]
let vdsat = abs(@n.xm1.n{device}[vdss])
let vth = abs(@n.xm1.n{device}[vth])
echo row $len $&v $&ids $&gm $&gds $&cgg $&cdd $&vdsat $&vth
let v = v + {vstep}
end
end
.endc
.end
"""


def _cache_file(device, corner, temp, vds, finger):
    return CACHE / f"gmid_{device}_{corner}_{temp:g}C_{vds:g}V_{finger:g}um.json"


def _simulate(device, corner, temp, vds, finger):
    fingers = 2
    sign = "-" if device == "pmos" else ""
    deck = DECK.format(
        models=KIT / "models", corner=corner, temp=temp, vd=f"{sign}{vds}",
        device=DEVICES[device], width=finger * fingers, fingers=fingers,
        lengths=" ".join(f"{length}u" for length in LENGTHS),
        vstart=0.2, vstop=2.0001, vstep=0.01, sign=sign)
    with tempfile.TemporaryDirectory(dir=CACHE) as folder:
        (Path(folder) / ".spiceinit").write_text((KIT / ".spiceinit").read_text())
        (Path(folder) / "sweep.sp").write_text(deck)
        env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT))
        run = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, env=env,
                             capture_output=True, text=True, check=False)
    rows = [line.split()[1:] for line in run.stdout.splitlines() if line.startswith("row ")]
    if run.returncode != 0 or not rows:
        raise RuntimeError(f"gm/id sweep of {device} at {corner} failed:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")

    width = finger * fingers * 1e-6
    tables = {}
    for length in LENGTHS:
        data = np.array([[float(x) for x in row[1:]] for row in rows if row[0] == f"{length}u"])
        vgs, ids, gm, gds, cgg, cdd, vdsat, vth = data.T
        tables[f"{length:g}"] = {
            "vgs": vgs.tolist(),
            "id_w": (ids / width).tolist(),
            "gm_id": (gm / ids).tolist(),
            "gm_gds": (gm / gds).tolist(),
            "ft": (gm / (2 * math.pi * cgg)).tolist(),
            "cgg_w": (cgg / width).tolist(),
            "cdd_w": (cdd / width).tolist(),
            "vdsat": vdsat.tolist(),
            "vth": vth.tolist(),
        }
    return tables


def tables(device, corner="tt", temp=27, vds=1.0, finger=5.0):
    """Sweeps of one device against |VGS| for every length in LENGTHS, cached under build/sizing.

    Widths are per um of total width (A/m, F/m) at fingers of `finger` um, because the narrow-width
    effect of the HV devices moves the current density by a third between 2.5 um and 10 um fingers.
    """
    path = _cache_file(device, corner, temp, vds, finger)
    if path.exists():
        return json.loads(path.read_text())
    CACHE.mkdir(parents=True, exist_ok=True)
    result = _simulate(device, corner, temp, vds, finger)
    path.write_text(json.dumps(result))
    return result


def curve(device, length, corner="tt", temp=27, vds=1.0, finger=5.0):
    table = tables(device, corner, temp, vds, finger)[f"{length:g}"]
    return {name: np.array(table[name]) for name in FIELDS}


def lookup(device, length, gm_id, name, corner="tt", temp=27, vds=1.0, finger=5.0):
    """Value of `name` at a given gm/ID, on the branch above the subthreshold peak."""
    table = curve(device, length, corner, temp, vds, finger)
    peak = int(np.argmax(table["gm_id"]))
    x = table["gm_id"][peak:][::-1]
    y = table[name][peak:][::-1]
    if not x[0] <= gm_id <= x[-1]:
        raise ValueError(f"gm/ID {gm_id} outside {x[0]:.2f}..{x[-1]:.2f} for {device} L={length}")
    return float(np.interp(gm_id, x, y))


def at_vgs(device, length, vgs, name, corner="tt", temp=27, vds=1.0, finger=5.0):
    table = curve(device, length, corner, temp, vds, finger)
    return float(np.interp(vgs, table["vgs"], table[name]))


def width(device, length, gm_id, current, **conditions):
    """Total width in um that carries `current` at the given gm/ID."""
    return current / lookup(device, length, gm_id, "id_w", **conditions) * 1e6


if __name__ == "__main__":
    for device in DEVICES:
        for corner, temp in (("tt", 27), ("ss", -40), ("ss", 125), ("ff", -40)):
            for length in (0.6, 1.0, 2.0):
                table = curve(device, length, corner, temp)
                print(f"{device} {corner} {temp:4d}C L={length}: "
                      + "  ".join(f"gm/id={g:.0f} id/w={lookup(device, length, g, 'id_w', corner, temp):.2f}A/m "
                                  f"ft={lookup(device, length, g, 'ft', corner, temp) / 1e9:.2f}G "
                                  f"gm/gds={lookup(device, length, g, 'gm_gds', corner, temp):.0f}"
                                  for g in (8, 12, 16) if g < table["gm_id"].max()))
