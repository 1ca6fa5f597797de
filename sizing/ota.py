import math

import numpy as np

import gmid

IBIAS = 10e-6
TYPICAL = {"corner": "tt", "temp": 27}
SLOW = {"corner": "ss", "temp": -40}

# constant-gm bias current at ss_cold relative to typical
SLOW_SCALE = 0.62

TAIL = 45 * IBIAS
BRANCH = TAIL / 2
GM_SLOW = 1.85e-3
UNIT = IBIAS / 2

# drain voltages of the folding sources and the sinks at typical, as the replica bias sets them
V_SOURCE = 0.31
V_SINK = 0.40

# the pmos stack has 0.85 V under a 2.15 V output at 3.0 V, so the folding sources and
# pmos cascodes are twice their gm/id 7 and 8 widths
PMOS_WIDEN = 2.0

# replica bias: the lower replica is wider than its 10 uA share so that it runs just out of
# saturation, and the cascode replica narrower so that its extra overdrive is the margin
REPLICA_LOWER = 1.25
REPLICA_CASCODE_P = 1 / 6
REPLICA_CASCODE_N = 1 / 10


def fingers_of(width, finger):
    count = max(1, round(width / finger))
    return count, count * finger


def vgs_at_density(device, length, density, **conditions):
    table = gmid.curve(device, length, **conditions)
    return float(np.interp(density, table["id_w"], table["vgs"]))


def density_at_vgs(device, length, vgs, **conditions):
    table = gmid.curve(device, length, **conditions)
    return float(np.interp(vgs, table["vgs"], table["id_w"]))


def gm_id_at_density(device, length, density, **conditions):
    table = gmid.curve(device, length, **conditions)
    return float(np.interp(density, table["id_w"], table["gm_id"]))


def row(name, device, width, length, fingers, note):
    print(f"{name:8s} {device} w={width:7.2f}u l={length}u ng={fingers:<3d} {note}")


def size():
    # input pair, sized for its gm at the slow, cold corner where the bias current is lowest
    current = SLOW_SCALE * BRANCH
    gm_id = GM_SLOW / current
    width = gmid.width("nmos", 0.6, gm_id, current, vds=2.0, finger=5.5, **SLOW)
    fingers, width_in = fingers_of(width, 5.5)
    density = BRANCH / (width_in * 1e-6)
    gm_id_typ = gm_id_at_density("nmos", 0.6, density, vds=2.0, finger=5.5, **TYPICAL)
    row("xm1,2", "n", width_in, 0.6, fingers,
        f"gm/id {gm_id:.1f} at ss_cold ({current * 1e6:.0f} uA), {gm_id_typ:.1f} and {gm_id_typ * BRANCH * 1e3:.2f} mS typical")

    # nmos mirror family at l=2, one finger a unit of 5 uA at gm/id 9
    unit = gmid.width("nmos", 2.0, 9.0, UNIT, vds=0.5, finger=5.75, **TYPICAL)
    unit = round(unit * 4) / 4
    for name, count in (("xm0", 90), ("xm11,12", 45), ("xmb0,1,5", 2)):
        row(name, "n", count * unit, 2.0, count, f"{count * UNIT * 1e6:.0f} uA at gm/id 9")
    row("xm9,10", "n", 45 * unit, 2.0, 45, "cascode, same fingers as the sinks for the replica in xmb0c")

    # pmos folding sources: cmc-controlled half at l=0.6 to keep cmc light, fixed half at l=1 for output resistance
    unit_ctrl = gmid.width("pmos", 0.6, 7.0, UNIT, vds=V_SOURCE, finger=2.75, **TYPICAL)
    unit_ctrl = round(unit_ctrl * 4) / 4 * PMOS_WIDEN
    unit_fixed = gmid.width("pmos", 1.0, 7.0, UNIT, vds=V_SOURCE, finger=4.75, **TYPICAL)
    unit_fixed = round(unit_fixed * 20) / 20 * PMOS_WIDEN
    density = UNIT / (unit_fixed * 1e-6)
    gm_id_fold = gm_id_at_density("pmos", 1.0, density, vds=V_SOURCE, finger=unit_fixed, **TYPICAL)
    row("xm5,6", "p", 45 * unit_ctrl, 0.6, 45, "controlled half, 225 uA")
    row("xm3,4", "p", 45 * unit_fixed, 1.0, 45, f"fixed half, 225 uA at gm/id {gm_id_fold:.1f}")
    row("xmb2", "p", 2 * unit_ctrl, 0.6, 2, "vcmref replica of the controlled half")
    row("xmb4,7", "p", 2 * unit_fixed, 1.0, 2, "vbp replica of the fixed half, and the 10 uA of the nmos cascode bias")
    cgg_ctrl = gmid.lookup("pmos", 0.6, 7.0, "cgg_w", vds=V_SOURCE, finger=2.75, **TYPICAL) * 45 * unit_ctrl * 1e-6

    # pmos cascode at l=0.8
    width = gmid.width("pmos", 0.8, 8.0, BRANCH, vds=1.0, finger=5.0, **TYPICAL)
    fingers, width_pc = fingers_of(width, 5.0)
    width_pc *= PMOS_WIDEN
    finger_pc = width_pc / fingers
    gm_id_pc = gm_id_at_density("pmos", 0.8, BRANCH / (width_pc * 1e-6), vds=1.0, finger=finger_pc, **TYPICAL)
    row("xm7,8", "p", width_pc, 0.8, fingers, f"cascode, gm/id {gm_id_pc:.1f}")
    row("xmb2c,4c", "p", 2 * finger_pc, 0.8, 2, "cascode replicas at 10 uA")

    # replica cascode biases at 10 uA
    row("xmb6", "p", round(REPLICA_LOWER * 2 * unit_fixed, 1), 1.0, 2, "lower replica of the folding source")
    row("xmb6c", "p", REPLICA_CASCODE_P * 2 * finger_pc, 0.8, 2, "cascode replica, diode on vbpc")
    row("xmb9", "n", REPLICA_LOWER * 2 * unit, 2.0, 2, "lower replica of the sink")
    row("xmb8", "n", REPLICA_CASCODE_N * 2 * unit, 2.0, 2, "cascode replica, diode on vbnc")

    # folding node pole and dc gain, typical
    gm_pc = gm_id_pc * BRANCH
    c_fold = (gmid.lookup("pmos", 0.8, gm_id_pc, "cgg_w", vds=1.0, finger=finger_pc, **TYPICAL) * width_pc
              + gmid.lookup("pmos", 0.6, gm_id_fold, "cdd_w", vds=V_SOURCE, finger=unit_ctrl, **TYPICAL) * 45 * unit_ctrl
              + gmid.lookup("pmos", 1.0, gm_id_fold, "cdd_w", vds=V_SOURCE, finger=unit_fixed, **TYPICAL) * 45 * unit_fixed
              + gmid.lookup("nmos", 0.6, gm_id_typ, "cdd_w", vds=2.0, finger=5.5, **TYPICAL) * width_in) * 1e-6
    gds = lambda device, length, g, current, vds, finger: g * current / gmid.lookup(
        device, length, g, "gm_gds", vds=vds, finger=finger, **TYPICAL)
    g_fold = (gds("nmos", 0.6, gm_id_typ, BRANCH, 2.0, 5.5) + gds("pmos", 0.6, gm_id_fold, BRANCH, V_SOURCE, unit_ctrl)
              + gds("pmos", 1.0, gm_id_fold, BRANCH, V_SOURCE, unit_fixed))
    r_up = gmid.lookup("pmos", 0.8, gm_id_pc, "gm_gds", vds=1.0, finger=finger_pc, **TYPICAL) / g_fold
    r_down = (gmid.lookup("nmos", 2.0, 9.0, "gm_gds", vds=1.0, finger=5.75, **TYPICAL)
              / gds("nmos", 2.0, 9.0, BRANCH, V_SINK, 5.75))
    r_out = 1 / (1 / r_up + 1 / r_down)
    gain = gm_id_typ * BRANCH * r_out
    print(f"folding node {c_fold * 1e15:.0f} fF, pole {gm_pc / (2 * math.pi * c_fold) / 1e6:.0f} MHz; "
          f"cmc carries {2 * cgg_ctrl * 1e15:.0f} fF of gate; rout {r_out / 1e6:.1f} Mohm, "
          f"dc gain {20 * math.log10(gain):.1f} dB typical")


if __name__ == "__main__":
    size()
