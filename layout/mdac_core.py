#!/usr/bin/env python3
import math
import os
import subprocess
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
PCELL_DIR = ROOT / "build" / "pcells"

sys.path.insert(0, str(ROOT / "scripts"))
from gate_lengths import parse_value, read_subckts

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
MIM = (36, 0)
THICK_OXIDE = (44, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOP_VIA1 = (125, 0)
TOP_METAL1 = (126, 0)
TOP_VIA2 = (133, 0)
TOP_METAL2 = (134, 0)
TEXT_TYPE = 25

GRID = 0.005
VIA = 0.19
VIA_PAD = 0.31
TRACK_WIDTH = 0.5
TRACK_PITCH = 0.8
TRUNK_WIDTH = 0.8
TRUNK_PITCH = 1.4
TAP_HEIGHT = 1.0
UNIT_GAP = 0.8
CAP_PITCH = 11.0

PCELL_NAMES = {"sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV"}

# metal3 upwards, for the capacitor trunks
STACK = [(METAL3, 0.4), (VIA3, 0.19), (METAL4, 0.4), (VIA4, 0.19), (METAL5, 0.7), (TOP_VIA1, 0.42),
         (TOP_METAL1, 2.0), (TOP_VIA2, 0.9), (TOP_METAL2, 2.0)]

# the kit's pcells only load inside klayout's python, so each variant is made
# by its own interpreter run and read back as plain gds
PCELL_SCRIPT = """
import os, sys
tech = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[0:0] = [tech, os.path.join(tech, "pycell4klayout-api", "source", "python")]
import klayout.db as db
import sg13g2_pycell_lib
kind, name, out = sys.argv[1:4]
params = dict(item.split("=", 1) for item in sys.argv[4:])
layout = db.Layout()
layout.dbu = 0.001
variant = layout.create_cell(kind, "SG13_dev", params)
top = layout.create_cell(name)
top.insert(db.CellInstArray(variant.cell_index(), db.Trans()))
top.flatten(True)
options = db.SaveLayoutOptions()
options.write_context_info = False
options.clear_cells()
options.add_cell(top.cell_index())
layout.write(out, options)
"""


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via1(cell, x, y):
    square(cell, METAL1, x, y, VIA_PAD)
    square(cell, VIA1, x, y, VIA)
    square(cell, METAL2, x, y, VIA_PAD)


def via2(cell, x, y):
    for dx in (-0.205, 0.205):
        square(cell, VIA2, x + dx, y, VIA)


def stack(cell, x, y, top):
    for layer, size in STACK:
        square(cell, layer, x, y, size)
        if layer == top:
            break


def label(cell, text, x, y, layer=METAL3):
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer[0], texttype=TEXT_TYPE))


def tap(cell, x0, x1, y0, well):
    box(cell, ACTIV, x0, y0, x1, y0 + TAP_HEIGHT)
    if not well:
        box(cell, PSD, x0 - 0.1, y0 - 0.1, x1 + 0.1, y0 + TAP_HEIGHT + 0.1)
    box(cell, METAL1, x0 + 0.1, y0 + 0.1, x1 - 0.1, y0 + TAP_HEIGHT - 0.1)
    x = x0 + 0.3
    while x + 0.3 <= x1:
        square(cell, CONT, x, y0 + TAP_HEIGHT / 2, 0.16)
        x += 0.5


def read_subckt(path, name):
    subckt = read_subckts([path])[name]
    devices = {}
    for words in subckt["body"]:
        if not words[0].lower().startswith("x") or not any(word.lower().startswith("w=") for word in words):
            continue
        nodes = [word for word in words[1:] if "=" not in word]
        sizes = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        terminals = ("d", "g", "s", "b") if "ng" in sizes else ("plus", "minus")
        devices[words[0]] = dict(zip(terminals, nodes[:-1]), model=nodes[-1],
                                 w=round(parse_value(sizes["w"], {}) * 1e6, 6),
                                 l=round(parse_value(sizes["l"], {}) * 1e6, 6), ng=int(sizes.get("ng", 1)))
    return subckt["ports"], devices


class PCells:
    def __init__(self, library):
        self.library = library
        self.cells = {}
        self.devices = {}

    def cell(self, kind, **params):
        name = "_".join([kind] + [f"{key}{value.rstrip('u')}" for key, value in params.items()]).replace(".", "p")
        if name not in self.cells:
            # a variant already in build/pcells is reused, so clear the folder after a kit update
            path = PCELL_DIR / f"{name}.gds"
            if not path.exists():
                PCELL_DIR.mkdir(parents=True, exist_ok=True)
                python = os.environ.get("PYTHON_EXE", sys.executable)
                arguments = [f"{key}={value}" for key, value in params.items()]
                subprocess.run([python, "-c", PCELL_SCRIPT, kind, name, str(path)] + arguments,
                               check=True, capture_output=True, text=True)
            cell = next(c for c in gdstk.read_gds(str(path)).cells if c.name == name)
            self.library.add(cell)
            self.cells[name] = cell
        return self.cells[name]

    def get(self, model, w, l, ng):
        cell = self.cell(PCELL_NAMES[model], w=f"{w:g}u", l=f"{l:g}u", ng=str(ng))
        if cell.name not in self.devices:
            self.devices[cell.name] = Device(cell)
        return self.devices[cell.name]


class Device:
    def __init__(self, cell):
        self.cell = cell
        activ = max((p for p in cell.polygons if (p.layer, p.datatype) == ACTIV), key=lambda p: p.area())
        (self.x0, self.y0), (self.x1, self.y1) = activ.bounding_box()
        strips = [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == METAL1]
        self.strips = sorted({round((a[0] + b[0]) / 2, 4) for a, b in strips})
        fingers = [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == GATPOLY]
        self.fingers = sorted({(round(a[0], 4), round(b[0], 4)) for a, b in fingers})
        self.width = self.x1 - self.x0
        self.height = self.y1 - self.y0


def interleave(first, second, count):
    pattern = [first, second, second, first]
    return [pattern[i % 4] for i in range(count)]


def ota_rows():
    units = {"xm0": 18, "xm1": 18, "xm2": 18}
    units.update({name: 9 for name in ("xm3", "xm4", "xm5", "xm6", "xm7", "xm8", "xm9", "xm10", "xm11", "xm12")})
    rows = [
        ("n", interleave("xm11", "xm12", 9) + ["xmb0", "xmb1", "xmb5"]),
        ("n", interleave("xm12", "xm11", 9) + ["xmb3", "xmb9"]),
        ("n", interleave("xm9", "xm10", 9) + ["xmb0c", "xmb1c", "xmb8"]),
        ("n", interleave("xm10", "xm9", 9)),
        ("n", ["xm0"] * 9),
        ("n", ["xm0"] * 9),
        ("n", ["dummy"] + interleave("xm1", "xm2", 36) + ["dummy"]),
        ("p", interleave("xm7", "xm8", 18) + ["xmb2c", "xmb4c", "xmb6c"]),
        ("p", interleave("xm5", "xm6", 18) + ["xmb2"]),
        ("p", interleave("xm3", "xm4", 18) + ["xmb4", "xmb6", "xmb7"]),
    ]
    return units, rows


def draw_ota(library, pcells):
    ports, devices = read_subckt(ROOT / "spice" / "ota.sp", "ota")
    units, rows = ota_rows()
    top = gdstk.Cell("ota")
    library.add(top)

    # unit cells
    def unit(name):
        if name == "dummy":
            spec = dict(devices["xm1"], w=devices["xm1"]["w"] / units["xm1"], ng=devices["xm1"]["ng"] // units["xm1"])
            spec.update(d="vss", g="vss", s="vss")
            return spec
        count = units.get(name, 1)
        spec = dict(devices[name])
        if spec["ng"] % count:
            raise SystemExit(f"{name}: {spec['ng']} fingers do not split into {count} units")
        spec["w"], spec["ng"] = spec["w"] / count, spec["ng"] // count
        return spec

    placed = {name: 0 for name in devices}
    for row in rows:
        for name in row[1]:
            if name != "dummy":
                placed[name] += 1
    for name in devices:
        if placed[name] != units.get(name, 1):
            raise SystemExit(f"{name}: {placed[name]} units placed, {units.get(name, 1)} expected")

    nets = list(ports)
    for spec in devices.values():
        for key in ("d", "g", "s"):
            if spec[key] not in nets:
                nets.append(spec[key])
    trunk_x = {net: TRUNK_PITCH * (i + 0.5) for i, net in enumerate(nets)}
    left = TRUNK_PITCH * len(nets) + 1.0
    crossings = {net: [] for net in nets}

    y = 0.0
    well_rows = []
    for kind, items in rows:
        specs = [unit(name) for name in items]
        cells = [pcells.get(s["model"], s["w"], s["l"], s["ng"]) for s in specs]
        source_nets, gate_nets = [], []
        for spec in specs:
            for key in ("s", "d"):
                if spec[key] not in source_nets:
                    source_nets.append(spec[key])
            if spec["g"] not in gate_nets:
                gate_nets.append(spec["g"])

        # row frame
        tap_y = y
        track_y = {net: tap_y + TAP_HEIGHT + 0.9 + i * TRACK_PITCH for i, net in enumerate(source_nets)}
        activ_y = tap_y + TAP_HEIGHT + 0.9 + (len(source_nets) - 1) * TRACK_PITCH + 1.2
        tallest = max(c.height for c in cells)
        gate_y = {net: activ_y + tallest + 1.5 + i * TRACK_PITCH for i, net in enumerate(gate_nets)}
        top_y = activ_y + tallest + 1.5 + (len(gate_nets) - 1) * TRACK_PITCH + 0.9

        # devices
        x = left + 1.0
        reach = {}
        for spec, cell in zip(specs, cells):
            origin_x, origin_y = snap(x - cell.x0), snap(activ_y - cell.y0)
            top.add(gdstk.Reference(cell.cell, (origin_x, origin_y)))
            for i, strip in enumerate(cell.strips):
                net = spec["s"] if i % 2 == 0 else spec["d"]
                sx = origin_x + strip
                box(top, METAL1, sx - 0.08, track_y[net], sx + 0.08, activ_y + 0.1)
                via1(top, sx, track_y[net])
                reach[net] = max(reach.get(net, 0), sx)

            # gate strap across the fingers
            bar_y = activ_y + cell.height
            first, last = cell.fingers[0], cell.fingers[-1]
            box(top, GATPOLY, origin_x + first[0], bar_y + 0.15, origin_x + last[1], bar_y + 0.73)
            centres = [origin_x + (a + b) / 2 for a, b in cell.fingers]
            for cx in centres:
                square(top, CONT, cx, bar_y + 0.58, 0.16)
            box(top, METAL1, centres[0] - 0.13, bar_y + 0.45, centres[-1] + 0.13, bar_y + 0.71)
            stub = centres[len(centres) // 2]
            gy = gate_y[spec["g"]]
            box(top, METAL1, stub - 0.15, bar_y + 0.45, stub + 0.15, gy)
            via1(top, stub, gy)
            reach[spec["g"]] = max(reach.get(spec["g"], 0), stub)
            x += cell.width + UNIT_GAP
        right = x - UNIT_GAP

        # implants and wells
        box(top, THICK_OXIDE, left + 0.38, activ_y - 0.62, right + 0.62, activ_y + tallest + 1.1)
        if kind == "p":
            box(top, PSD, left + 0.82, activ_y - 0.4, right + 0.18, activ_y + tallest + 0.4)
            well_rows.append((tap_y, top_y))

        # tracks
        for net, ty in list(track_y.items()) + list(gate_y.items()):
            box(top, METAL2, 0, ty - TRACK_WIDTH / 2, reach[net] + 0.5, ty + TRACK_WIDTH / 2)
            crossings[net].append(ty)

        # tap strip
        supply = "avdd" if kind == "p" else "vss"
        tap(top, 0, right, tap_y, kind == "p")
        via1(top, trunk_x[supply], tap_y + TAP_HEIGHT / 2)
        box(top, METAL2, trunk_x[supply] - 0.45, tap_y + 0.275, trunk_x[supply] + 0.45, tap_y + 0.725)
        crossings[supply].append(tap_y + TAP_HEIGHT / 2)
        y = top_y

    # one well over the pmos rows
    if well_rows:
        box(top, NWELL, -1.0, well_rows[0][0] - 1.0, top.bounding_box()[1][0] + 1.0, well_rows[-1][1] + 0.3)

    # trunks and port labels
    for net in nets:
        if not crossings[net]:
            continue
        low, high = min(crossings[net]), max(crossings[net])
        tx = trunk_x[net]
        box(top, METAL3, tx - TRUNK_WIDTH / 2, low - 0.4, tx + TRUNK_WIDTH / 2, high + 0.4)
        for cy in crossings[net]:
            via2(top, tx, cy)
        if net in ports:
            label(top, net, tx, (low + high) / 2)
    return top


# capacitor arrays

# Offsets run outwards from the unit's edge, top plate side first. The big units carry their top
# plate bus on topmetal2 across their own plates, through one via each, so it passes over no bottom
# plate metal. The least units are too narrow for that via and get stubs and a topmetal1 bus.
BIG = {"w": 10.35, "l": 10.35, "pitch_x": 13.0, "pitch_y": 16.6, "stub": 1.0, "tab": 0.5,
       "top_bus": (-2.2, -0.2), "top_layer": TOP_METAL2, "bottom_buses": [1.0, 1.9], "bottom_width": 0.5}
LEAST = {"w": 1.14, "l": 1.15, "pitch_x": 3.4, "pitch_y": 11.0, "stub": 0.82, "tab": 0.3,
         "top_bus": (1.8, 3.8), "top_layer": TOP_METAL1, "bottom_buses": [0.9, 1.65, 2.4, 3.15, 3.9],
         "bottom_width": 0.5}
PLATE = 0.6
DUMMY_SHORT = 1.2

# unit patterns between the dummy columns, rows p n n p
BIG_ROWS = [("p", "sffssffs"),
            ("n", "sffssffs"),
            ("n", "fssffssf"),
            ("p", "fssffssf")]
LEAST_ROWS = [("p", "x3x320123x3x"),
              ("n", "x3x321d23x3x"),
              ("n", "x3x320123x3x"),
              ("p", "x3x321d23x3x")]
# rows 1 and 2 turn their top plate sides towards each other, and so do rows 3 and 4, so that the p and
# the n rows have the same neighbours on both sides
ROW_FACING = [1, -1, 1, -1]


def unit_net(side, code):
    if code == "d":
        return None
    if code in "sfx":
        return {"s": "bs", "f": "bf", "x": "bs"}[code] + side
    return f"tb{code}{side}"


def draw_array(cell, pcells, spec, rows, x0, y0, trunk_x, tracks, top_exit):
    w, l = spec["w"], spec["l"]
    unit = pcells.cell("cmim", w=f"{w}u", l=f"{l}u")
    columns = len(rows[0][1]) + 2
    centre = w / 2
    trunk_top = {}

    def origin(row, column):
        return x0 + column * spec["pitch_x"], y0 + row * spec["pitch_y"]

    def outwards(y, facing, offset):
        return (y + l + offset) if facing > 0 else (y - offset)

    def stub_edges(column):
        xc = x0 + column * spec["pitch_x"] + centre
        return xc - spec["stub"], xc + spec["stub"]

    def short(xc, y, facing, reach):
        box(cell, TOP_METAL1, xc - spec["stub"], outwards(y, -facing, 0.06), xc + spec["stub"],
            outwards(y, facing, reach))
        box(cell, METAL5, xc - 0.4, y + l / 2, xc + 0.4, outwards(y, facing, DUMMY_SHORT + 0.4))
        square(cell, TOP_VIA1, xc, outwards(y, facing, DUMMY_SHORT), 0.42)

    def dummy(row, column, facing):
        x, y = origin(row, column)
        cell.add(gdstk.Reference(unit, (x, y)))
        short(x + centre, y, facing, DUMMY_SHORT + 0.8)
        if column in (0, columns - 1) and row > 0:
            box(cell, METAL5, x + centre - 0.4, y - PLATE, x + centre + 0.4, y - spec["pitch_y"] + l + PLATE)
        if row in (0, len(rows) + 1) and column < columns - 1:
            box(cell, METAL5, x + w + PLATE, y, x + spec["pitch_x"] - PLATE, y + l)

    # shorted ring of dummies, the outer rows shorted on their outer side
    for row in range(len(rows) + 2):
        facing = -1 if row == 0 else 1 if row == len(rows) + 1 else ROW_FACING[row - 1]
        for column in range(columns):
            if row in (0, len(rows) + 1) or column in (0, columns - 1):
                dummy(row, column, facing)

    # active units, identical stubs and tabs
    near, far = spec["top_bus"]
    for index, (side, pattern) in enumerate(rows):
        row = index + 1
        facing = ROW_FACING[index]
        _, y = origin(row, 0)
        top_net = "top" + side
        nets = []
        for code in pattern:
            net = unit_net(side, code)
            if net and net not in nets:
                nets.append(net)
        nets.sort(key=lambda net: net.startswith("bs"))
        bus_y = dict(zip(nets, spec["bottom_buses"]))
        top_y = outwards(y, facing, (near + far) / 2)
        for column, code in enumerate(pattern, start=1):
            x, _ = origin(row, column)
            xc = x + centre
            cell.add(gdstk.Reference(unit, (x, y)))
            if spec["top_layer"] == TOP_METAL2:
                square(cell, TOP_VIA2, xc, top_y, 0.9)
            else:
                box(cell, TOP_METAL1, xc - spec["stub"], outwards(y, -facing, 0.06), xc + spec["stub"],
                    outwards(y, facing, far))
            net = unit_net(side, code)
            if net is None:
                # both plates of the inner dummy sit on the row's top plate net, so LVS drops it
                short(xc, y, facing, far)
                continue
            end = outwards(y, -facing, bus_y[net])
            box(cell, METAL5, xc - spec["tab"], outwards(y, -facing, PLATE), xc + spec["tab"], end - facing * 0.145)
            square(cell, VIA4, xc, end, 0.19)

        # top plate bus; on topmetal1 it lifts to topmetal2 before the dummy column on its exit side
        first = stub_edges(1)[0]
        last = stub_edges(columns - 2)[1]
        trunk = trunk_x[top_net]
        if spec["top_layer"] == TOP_METAL1:
            if top_exit > 0:
                bus = (first, stub_edges(columns - 1)[0] - 1.7)
                lift_x = bus[1] - 1.0
            else:
                bus = (stub_edges(0)[1] + 1.7, last)
                lift_x = bus[0] + 1.0
            box(cell, TOP_METAL1, bus[0], top_y - 1.0, bus[1], top_y + 1.0)
            square(cell, TOP_VIA2, lift_x, top_y, 0.9)
        else:
            lift_x = last if top_exit < 0 else first
        box(cell, TOP_METAL2, lift_x - top_exit, top_y - 1.0, trunk + top_exit, top_y + 1.0)
        square(cell, TOP_VIA2, trunk, top_y, 0.9)
        trunk_top[top_net] = max(trunk_top.get(top_net, top_y), top_y + 1.0)

        # bottom plate buses to their trunks
        tabs = (first + spec["stub"] - spec["tab"], last - spec["stub"] + spec["tab"])
        for net, offset in bus_y.items():
            half = spec["bottom_width"] / 2
            trunk = trunk_x[net]
            bus = outwards(y, -facing, offset)
            box(cell, METAL4, min(tabs[0], trunk - 0.4), bus - half, max(tabs[1], trunk + 0.4), bus + half)
            square(cell, VIA4, trunk, bus, 0.19)
            trunk_top[net] = max(trunk_top.get(net, bus), bus + 0.4)

    # trunks down to the channel tracks
    for net, top in trunk_top.items():
        x = trunk_x[net]
        y = tracks[net]
        if net.startswith("top"):
            box(cell, TOP_METAL1, x - 1.0, y - 1.0, x + 1.0, top)
            stack(cell, x, y, TOP_METAL1)
        else:
            box(cell, METAL5, x - 0.4, y - 0.35, x + 0.4, top)
            stack(cell, x, y, METAL5)

    # dummy ring to vss
    x, y = origin(0, 0)
    x += centre
    box(cell, METAL5, x - 0.4, tracks["vss"], x + 0.4, y - PLATE)
    stack(cell, x, tracks["vss"], METAL5)


def draw_switch(cell, pcells, spec, x, sd_track, gate_track):
    device = pcells.get(spec["model"], spec["w"], spec["l"], spec["ng"])
    cell.add(gdstk.Reference(device.cell, (x, 0)))

    # source and drain columns up to the channel
    for k, strip in enumerate(device.strips):
        xc = x + strip
        net = spec["s"] if k % 2 == 0 else spec["d"]
        box(cell, METAL1, xc - 0.105, device.height - 0.29, xc + 0.105, device.height)
        square(cell, VIA1, xc, device.height - 0.145, VIA)
        y = sd_track[net]
        box(cell, METAL2, xc - 0.1, device.height - 0.29, xc + 0.1, y + 0.145)
        square(cell, VIA2, xc, y, VIA)

    # gate strap under the fingers
    first, last = device.fingers[0], device.fingers[-1]
    box(cell, GATPOLY, x + first[0], -0.48, x + last[1], -0.18)
    xg = x + (first[0] + first[1]) / 2
    square(cell, CONT, xg, -0.33, 0.16)
    box(cell, METAL1, xg - 0.15, -0.95, xg + 0.15, -0.25)
    square(cell, VIA1, xg, -0.76, VIA)
    y = gate_track[spec["g"]]
    box(cell, METAL2, xg - 0.1, -0.615, xg + 0.1, y - 0.145)
    square(cell, VIA2, xg, y, VIA)
    return device.width


# channel tracks upwards from the switch row: vss, the long tracks with the n side mirroring the p side
# about an empty slot and a reference track between each input and its sampling bottom plate, then the
# summing and top plate tracks, each between vss shields. The core needs the summing tracks above its
# other junction tracks and the outputs twelve pitches apart, for its idle switch row and its output detour.
CHANNEL_TRACKS = ["vss", "vcm", "bfp", "tb0p", "tb1p", "outp", "tb2p", "tb3p", "bsp", "vrefp", "inp", None,
                  "inn", "vrefn", "bsn", "tb3n", "tb2n", "outn", "tb1n", "tb0n", "bfn"]
SENSITIVE_TRACKS = ["vss", "sump", "vss", "sumn", "vss", "topn", "vss", "topp", "vss"]
SHIELD_PITCH = 1.4
# the second bank ties these tracks down at its outer end
FULL_TRACKS = ["vss", "vcm", "inp", "inn"]
# switches nearest the ports, in this order in both the nmos and the pmos groups
FRONT_SWITCHES = ["topp", "sump", "sumn", "topn"]
TOP_TRUNK_PITCH = 4.5
# the least array sits higher by this much, so that its topmetal2 lifts pass clear of the big array's
# top plate buses where both reach the trunks
LEAST_RISE = 2.0


def draw_bank(library, pcells):
    ports, devices = read_subckt(ROOT / "spice" / "mdac_bank.sp", "mdac_bank")
    top = gdstk.Cell("mdac_bank")
    library.add(top)
    front = [f"xm{kind}_{name}" for kind in "np" for name in FRONT_SWITCHES]
    front_nmos = [devices[name] for name in front[:4]]
    pmos = [devices[name] for name in front[4:]]
    # behind them the p side, then the n side mirrored, so that like switches of the two sides meet
    rest = {model: [(name, spec) for name, spec in devices.items() if spec["model"] == model and name not in front]
            for model in ("sg13_hv_nmos", "sg13_hv_pmos")}
    for model, group in rest.items():
        group[:] = [spec for name, spec in group if name.endswith("p")] + \
                   [spec for name, spec in group if name.endswith("n")][::-1]
    pmos += rest["sg13_hv_pmos"]
    nmos = rest["sg13_hv_nmos"]

    # channel tracks
    gate_nets = []
    for spec in front_nmos + pmos + nmos:
        if spec["g"] not in gate_nets:
            gate_nets.append(spec["g"])
    shields = []
    sd_track = {}
    y = 13.5
    for net in CHANNEL_TRACKS:
        if net:
            sd_track[net] = y
        y += TRACK_PITCH
    y += SHIELD_PITCH - TRACK_PITCH
    for net in SENSITIVE_TRACKS:
        if net == "vss":
            shields.append(y)
        else:
            sd_track[net] = y
        y += SHIELD_PITCH
    gate_track = {net: -2.0 - k * TRACK_PITCH for k, net in enumerate(gate_nets)}
    channel_top = shields[-1] + TRACK_WIDTH / 2

    # switch row: the front nmos, all pmos, the other nmos
    points = {net: [] for net in sd_track}
    placed = []

    def place(group, x):
        start = x
        for spec in group:
            device = pcells.get(spec["model"], spec["w"], spec["l"], spec["ng"])
            for k, strip in enumerate(device.strips):
                points[spec["s"] if k % 2 == 0 else spec["d"]].append(x + strip)
            x += draw_switch(top, pcells, spec, x, sd_track, gate_track) + UNIT_GAP
        placed.append((start, x - UNIT_GAP))
        return x - UNIT_GAP

    front_end = place(front_nmos, 12.0)
    pmos_start = front_end + 3.0
    pmos_end = place(pmos, pmos_start)
    nmos_start = pmos_end + 3.0
    nmos_end = place(nmos, nmos_start)
    tallest = max(spec["w"] / spec["ng"] for spec in front_nmos + pmos + nmos)
    for start, end in (placed[0], placed[2]):
        box(top, THICK_OXIDE, start - 0.4, -0.6, end + 0.4, tallest + 0.6)
    box(top, THICK_OXIDE, pmos_start - 0.62, -0.62, pmos_end + 0.62, tallest + 0.62)
    box(top, PSD, pmos_start - 0.18, -0.4, pmos_end + 0.18, tallest + 0.4)

    # taps: the well tap sits above the substrate taps, so the core's avdd strap can run out over the
    # second nmos group
    tap_y = tallest + 1.0
    well_tap_y = tap_y + 1.4
    tap(top, 6.0, front_end, tap_y, False)
    tap(top, nmos_start, nmos_end + 3.0, tap_y, False)
    tap(top, pmos_start, pmos_end, well_tap_y, True)
    box(top, NWELL, pmos_start - 0.9, -0.9, pmos_end + 0.9, well_tap_y + TAP_HEIGHT + 0.9)
    label(top, "avdd", pmos_start + 0.5, well_tap_y + TAP_HEIGHT / 2, METAL1)
    for tie_x, reach in ((8.5, shields[-1]), (nmos_end + 1.8, sd_track["vss"])):
        via1(top, tie_x, tap_y + TAP_HEIGHT / 2)
        box(top, METAL2, tie_x - 0.45, tap_y + 0.275, tie_x + 0.45, reach + 0.225)
        for shield in [sd_track["vss"]] + shields:
            if shield <= reach:
                via2(top, tie_x, shield)

    # capacitor arrays above the channel, the top plate trunks shared between them
    y0 = channel_top + 8.0
    least_x = 18.0
    least_right = least_x + 13 * LEAST["pitch_x"] + LEAST["w"] + PLATE
    trunks = {"topp": least_right + 3.5}
    trunks["topn"] = trunks["topp"] + TOP_TRUNK_PITCH
    nets = ["bsp", "tb0p", "tb1p", "tb2p", "tb3p", "tb3n", "tb2n", "tb1n", "tb0n", "bsn"]
    for k, net in enumerate(nets):
        trunks[net] = least_x - PLATE - 2.0 - 1.5 * k
    draw_array(top, pcells, LEAST, LEAST_ROWS, least_x, y0 + LEAST_RISE, trunks, sd_track, 1)
    for net in nets:
        points[net].append(trunks[net])
    big_x = trunks["topn"] + 5.0
    big_right = big_x + 9 * BIG["pitch_x"] + BIG["w"] + PLATE
    trunks = {"topp": trunks["topp"], "topn": trunks["topn"]}
    for k, net in enumerate(["bsp", "bfp", "bfn", "bsn"]):
        trunks[net] = big_right + 2.0 + 1.5 * k
    draw_array(top, pcells, BIG, BIG_ROWS, big_x, y0, trunks, sd_track, -1)
    for net, x in trunks.items():
        points[net].append(x)

    # track spans, as long on the n side as on the p side
    end = max(nmos_end + 3.0, max(trunks.values())) + 2.0
    for net in sd_track:
        if net in ports:
            points[net].append(0.0)
        if net in FULL_TRACKS:
            points[net].append(end)
    for pair in (("sump", "sumn"), ("topp", "topn")):
        reach = max(max(points[net]) for net in pair)
        for net in pair:
            points[net].append(reach)
    for net, y in sd_track.items():
        start = 0.0 if net in ports else min(points[net]) - 0.35
        box(top, METAL3, start, y - TRACK_WIDTH / 2, max(points[net]) + 0.35, y + TRACK_WIDTH / 2)
    shield_end = max(max(points[net]) for net in ("sump", "topp")) + 1.5
    for y in shields:
        box(top, METAL3, 0.0, y - TRACK_WIDTH / 2, shield_end, y + TRACK_WIDTH / 2)
    for net, y in gate_track.items():
        box(top, METAL3, 0.0, y - TRACK_WIDTH / 2, end, y + TRACK_WIDTH / 2)
    for net, y in list(sd_track.items()) + list(gate_track.items()):
        if net in ports:
            label(top, net, 0.5, y)
    return top


SIDES = (("p", -1), ("n", 1))
SIDE_NETS = ("out", "a1", "b1", "a2", "b2")
SWITCH_COLUMNS = [("b1", "cmc"), ("b2", "cmc"), ("a1", "out"), ("a2", "out"),
                  ("a1", "vcm"), ("a2", "vcm"), ("b1", "vcmref"), ("b2", "vcmref")]
SWITCH_TRACKS = ["vcm", "vcmref", "cmc", "out", "a1", "b1", "a2", "b2"]
CAPACITORS = ["xc", "xc1", "xc2"]


def generic(net):
    return net[:-1] if net[:-1] in SIDE_NETS else net


def draw_cmfb(library, pcells):
    ports, devices = read_subckt(ROOT / "spice" / "cmfb.sp", "cmfb")
    top = gdstk.Cell("cmfb")
    library.add(top)

    # floorplan against the schematic
    names = [f"xm{kind}_{node}{side}_{other + side if other in SIDE_NETS else other}"
             for kind in "np" for side, _ in SIDES for node, other in SWITCH_COLUMNS]
    names += [name + side for name in CAPACITORS for side, _ in SIDES]
    if sorted(names) != sorted(devices):
        raise SystemExit(f"cmfb floorplan and schematic differ: {sorted(set(names) ^ set(devices))}")

    # trunk columns, the p side mirrored onto the n side
    cap_inner = [1.0 + i * CAP_PITCH for i in range(len(CAPACITORS))]
    trunk_x = {"cmc": 0.0, "vcm": -1.4, "vcmref": 1.4, "p1": -4.2, "p2": 4.2,
               "p1_b": -5.6, "p2_b": 5.6, "vss": -7.0, "avdd": 7.0}
    for side, sign in SIDES:
        for name, inner in zip(CAPACITORS, cap_inner):
            spec = devices[name + side]
            trunk_x[spec["plus"]] = sign * (inner + 1.8)
            if spec["minus"] not in trunk_x:
                trunk_x[spec["minus"]] = sign * (inner + 6.9)
    missing = set(ports) - set(trunk_x)
    if missing:
        raise SystemExit(f"cmfb ports without a trunk: {sorted(missing)}")
    crossings = {net: [] for net in trunk_x}
    landings = {net: [] for net in trunk_x}

    switches = [spec for spec in devices.values() if "g" in spec]
    widest = max(pcells.get(s["model"], s["w"], s["l"], s["ng"]).width for s in switches)
    pitch = widest + UNIT_GAP
    extent = 1.0 + len(SWITCH_COLUMNS) * pitch - UNIT_GAP

    def switch_row(kind, y):
        row = {}
        for side, sign in SIDES:
            for column, (node, other) in enumerate(SWITCH_COLUMNS):
                other = other + side if other in SIDE_NETS else other
                spec = devices[f"xm{kind}_{node}{side}_{other}"]
                row[(sign, column)] = (spec, pcells.get(spec["model"], spec["w"], spec["l"], spec["ng"]))
        gate_nets = sorted({spec["g"] for spec, _ in row.values()})

        # row frame
        tap_y = y
        track_y = {net: tap_y + TAP_HEIGHT + 0.9 + i * TRACK_PITCH for i, net in enumerate(SWITCH_TRACKS)}
        activ_y = tap_y + TAP_HEIGHT + 0.9 + (len(SWITCH_TRACKS) - 1) * TRACK_PITCH + 1.2
        tallest = max(cell.height for _, cell in row.values())
        gate_y = {net: activ_y + tallest + 1.5 + i * TRACK_PITCH for i, net in enumerate(gate_nets)}
        top_y = activ_y + tallest + 1.5 + (len(gate_nets) - 1) * TRACK_PITCH + 0.9

        # switches, drain towards the axis on both sides
        points = {}
        for (sign, column), (spec, cell) in row.items():
            inner = 1.0 + column * pitch
            x0 = inner if sign > 0 else -inner - cell.width
            origin_x, origin_y = snap(x0 - cell.x0), snap(activ_y - cell.y0)
            top.add(gdstk.Reference(cell.cell, (origin_x, origin_y)))
            strips = sorted((origin_x + strip for strip in cell.strips), key=abs)
            for sx, net in zip(strips, (spec["d"], spec["s"])):
                ty = track_y[generic(net)]
                box(top, METAL1, sx - 0.08, ty, sx + 0.08, activ_y + 0.1)
                via1(top, sx, ty)
                points.setdefault(net, []).append(sx)

            bar_y = activ_y + cell.height
            finger = cell.fingers[0]
            box(top, GATPOLY, origin_x + finger[0], bar_y + 0.15, origin_x + finger[1], bar_y + 0.73)
            cx = origin_x + sum(finger) / 2
            square(top, CONT, cx, bar_y + 0.58, 0.16)
            box(top, METAL1, cx - 0.15, bar_y + 0.45, cx + 0.15, gate_y[spec["g"]])
            via1(top, cx, gate_y[spec["g"]])
            points.setdefault(spec["g"], []).append(cx)

        # implants and wells
        box(top, THICK_OXIDE, -extent - 0.62, activ_y - 0.62, extent + 0.62, activ_y + tallest + 1.1)
        if kind == "p":
            box(top, PSD, -extent - 0.18, activ_y - 0.4, extent + 0.18, activ_y + tallest + 0.4)

        # tracks
        for net, xs in points.items():
            ty = gate_y[net] if net in gate_y else track_y[generic(net)]
            xs = xs + [trunk_x[net]]
            box(top, METAL2, min(xs) - 0.5, ty - TRACK_WIDTH / 2, max(xs) + 0.5, ty + TRACK_WIDTH / 2)
            crossings[net].append(ty)

        # tap strip
        supply = "avdd" if kind == "p" else "vss"
        tap(top, -extent - 1.0, extent + 1.0, tap_y, kind == "p")
        via1(top, trunk_x[supply], tap_y + TAP_HEIGHT / 2)
        box(top, METAL2, trunk_x[supply] - 0.45, tap_y + 0.275, trunk_x[supply] + 0.45, tap_y + 0.725)
        crossings[supply].append(tap_y + TAP_HEIGHT / 2)
        return top_y

    n_top = switch_row("n", 0.0)
    p_top = switch_row("p", n_top)

    # one well over the pmos row
    box(top, NWELL, -extent - 2.0, n_top - 1.0, extent + 2.0, p_top + 0.3)

    # capacitors, plates reached from below
    cap_y = p_top + 4.5
    for side, sign in SIDES:
        for name, inner in zip(CAPACITORS, cap_inner):
            spec = devices[name + side]
            cell = pcells.cell("cmim", w=f"{spec['w']:g}u", l=f"{spec['l']:g}u")
            left = inner if sign > 0 else -inner - spec["w"]
            top.add(gdstk.Reference(cell, (snap(left), snap(cap_y))))

            # top plate down through an island of metal5
            px, py = trunk_x[spec["plus"]], cap_y - 2.9
            box(top, TOP_METAL1, px - 0.82, cap_y - 3.6, px + 0.82, cap_y + 0.5)
            square(top, TOP_VIA1, px, py, 0.42)
            square(top, METAL5, px, py, 1.0)
            stack(top, px, py, METAL5)
            landings[spec["plus"]].append(py)

            # bottom plate through a tab, or one bridge where both sides share the net
            mx, my = trunk_x[spec["minus"]], cap_y - 1.9
            if mx == 0.0:
                if landings[spec["minus"]]:
                    continue
                box(top, METAL5, -inner, cap_y - 2.4, inner, cap_y)
            else:
                box(top, METAL5, mx - 0.5, cap_y - 2.4, mx + 0.5, cap_y)
            stack(top, mx, my, METAL5)
            landings[spec["minus"]].append(my)

    # trunks and port labels
    for net, tx in trunk_x.items():
        ends = crossings[net] + landings[net]
        low, high = min(ends), max(ends)
        box(top, METAL3, tx - TRUNK_WIDTH / 2, low - 0.4, tx + TRUNK_WIDTH / 2, high + 0.4)
        for cy in crossings[net]:
            via2(top, tx, cy)
        if net in ports:
            label(top, net, tx, (min(crossings[net]) + max(crossings[net])) / 2)
    return top


# core floorplan

GAP = 18.0
BANK_Y = 38.5
CMFB_X = 99.0
JOG_Y = 2.0
EDGE = 8.0
IDLE_TRACKS = ["vss", "avdd", "vcm", "outp", "outn", "sumn", "sump"]

# vertical lines in the opening between the banks, the sum lines innermost
RISERS = {"sumn": -2.6, "sump": 2.6, "outn": -5.4, "outp": 5.4, "vss": -7.4, "vrefp": -9.4, "vrefn": -10.8,
          "inp": -12.2, "inn": -13.6, "avdd": 8.0, "vcm": 10.8, "vss_cmfb": 12.2, "ibias": -20.0,
          "idle": -1.4, "idle_b": 1.4}

# channel between the amplifier and the banks, one metal5 level a line. Each output has a supply
# line 1 um below it and nothing as close above, so that both see the same neighbours.
LEVELS = {"avdd": 3.0, "outn": 4.0, "vss": 6.3, "vcm": 9.3, "cmc": 10.3, "vcmref": 11.3, "p1": 13.3, "p1_b": 14.3,
          "p2": 15.3, "p2_b": 16.3, "vrefp": 4.0, "vrefn": 5.0, "inp": 6.0, "inn": 7.0, "ibias": 8.0}


def port_box(cell, name):
    text = next(item for item in cell.labels if item.text == name)
    x, y = text.origin
    boxes = [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == (text.layer, 0)]
    inside = [b for b in boxes if b[0][0] <= x <= b[1][0] and b[0][1] <= y <= b[1][1]]
    (x0, y0), (x1, y1) = max(inside, key=lambda b: (b[1][0] - b[0][0]) * (b[1][1] - b[0][1]))
    return x0, y0, x1, y1


def wire(cell, layer, x0, y0, x1, y1):
    half = TRACK_WIDTH / 2
    box(cell, layer, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)


def riser(cell, x, y0, y1, down=(), up=()):
    wire(cell, METAL4, x, y0, x, y1)
    for y in down:
        square(cell, VIA3, x, y, VIA)
    for y in up:
        square(cell, VIA4, x, y, VIA)


def tie_down(cell, x, y):
    via1(cell, x, y)
    for layer in (METAL2, METAL3):
        square(cell, layer, x, y, TRACK_WIDTH)
    square(cell, VIA2, x, y, VIA)
    square(cell, VIA3, x, y, VIA)


def instance_nets(body, name, ports):
    words = next(w for w in body if w[0].lower() == name)
    return dict(zip(ports, words[1:-1]))


def idle_row(pcells, devices, track_y, gate_y, landings):
    row = gdstk.Cell("idle_row")
    nmos = [devices[f"xmn_idle_{name}"] for name in ("sn", "o", "sp")]
    pmos = [devices[f"xmp_idle_{name}"] for name in ("sn", "o", "sp")]
    width = sum(pcells.get(s["model"], s["w"], s["l"], s["ng"]).width + UNIT_GAP for s in nmos + pmos)
    x = nmos_start = snap(-(width - 2 * UNIT_GAP + 3.0) / 2)
    for spec in nmos:
        x += draw_switch(row, pcells, spec, x, track_y, gate_y) + UNIT_GAP
    nmos_end = x - UNIT_GAP
    x += 3.0
    pmos_start = x
    for spec in pmos:
        x += draw_switch(row, pcells, spec, x, track_y, gate_y) + UNIT_GAP
    pmos_end = x - UNIT_GAP
    tallest = max(s["w"] / s["ng"] for s in nmos + pmos)
    box(row, THICK_OXIDE, nmos_start - 0.4, -0.6, nmos_end + 0.4, tallest + 0.6)
    box(row, THICK_OXIDE, pmos_start - 0.62, -0.62, pmos_end + 0.62, tallest + 0.62)
    box(row, PSD, pmos_start - 0.18, -0.4, pmos_end + 0.18, tallest + 0.4)

    # taps, each tied to its own track
    tap_y = tallest + 1.0
    tap(row, nmos_start - 3.0, nmos_end, tap_y, False)
    tap(row, pmos_start, pmos_end + 2.0, tap_y, True)
    box(row, NWELL, pmos_start - 0.9, -0.9, pmos_end + 2.9, tap_y + TAP_HEIGHT + 0.9)
    for net, tie_x in (("vss", nmos_start - 2.0), ("avdd", pmos_end + 1.2)):
        via1(row, tie_x, tap_y + TAP_HEIGHT / 2)
        box(row, METAL2, tie_x - 0.45, tap_y + 0.275, tie_x + 0.45, track_y[net] + 0.225)
        via2(row, tie_x, track_y[net])

    # each track from its riser to its last column
    spans = {}
    cuts = [p.bounding_box() for p in row.polygons if (p.layer, p.datatype) == VIA2]
    for net, y in track_y.items():
        xs = [(a[0] + b[0]) / 2 for a, b in cuts if abs((a[1] + b[1]) / 2 - y) < 0.01] + [landings[net]]
        spans[net] = (min(xs) - 0.35, max(xs) + 0.35)
        box(row, METAL3, spans[net][0], y - TRACK_WIDTH / 2, spans[net][1], y + TRACK_WIDTH / 2)
    for net, y in gate_y.items():
        box(row, METAL3, nmos_start - 0.5, y - TRACK_WIDTH / 2, pmos_end + 0.5, y + TRACK_WIDTH / 2)
    return row, spans


def place_flipped(cell, row, y0):
    # the row is drawn as a bank switch row and flipped, so that its gates face away from the sum lines
    for polygon in row.polygons:
        cell.add(polygon.copy().mirror((0, 0), (1, 0)).translate(0, y0))
    for reference in row.references:
        x, y = reference.origin
        cell.add(gdstk.Reference(reference.cell, (x, snap(y0 - y)), x_reflection=True))


def draw_core(library, pcells):
    ota = draw_ota(library, pcells)
    cmfb = draw_cmfb(library, pcells)
    bank = draw_bank(library, pcells)
    top = gdstk.Cell("mdac_core")
    library.add(top)
    subckts = read_subckts([ROOT / "spice" / "mdac_core.sp"])
    body = subckts["mdac_core"]["body"]
    _, devices = read_subckt(ROOT / "spice" / "mdac_core.sp", "mdac_core")
    bank_ports, _ = read_subckt(ROOT / "spice" / "mdac_bank.sp", "mdac_bank")
    nets_a = instance_nets(body, "xbanka", bank_ports)
    nets_b = instance_nets(body, "xbankb", bank_ports)

    # amplifier turned so that its trunk column faces the banks, inputs on the axis
    inp_box = port_box(ota, "inp")
    ota_x = -inp_box[3]
    top.add(gdstk.Reference(ota, (ota_x, 0), rotation=-math.pi / 2))

    def ota_trunk(net):
        x0, y0, x1, y1 = port_box(ota, net)
        return ota_x + y0, ota_x + y1, -(x0 + x1) / 2

    # cmfb turned over, its trunks reached from the channel
    top.add(gdstk.Reference(cmfb, (CMFB_X, 0), rotation=math.pi))

    def cmfb_end(net):
        x0, y0, x1, y1 = port_box(cmfb, net)
        return CMFB_X - (x0 + x1) / 2, -y0 - 0.4

    # banks mirrored about the axis, channels down
    _, (bank_end, bank_top) = bank.bounding_box()
    top.add(gdstk.Reference(bank, (-GAP, BANK_Y), rotation=math.pi, x_reflection=True))
    top.add(gdstk.Reference(bank, (GAP, BANK_Y)))
    track = {name: BANK_Y + next(t.origin[1] for t in bank.labels if t.text == name) for name in bank_ports
             if name != "avdd"}
    left_edge = -GAP - bank_end - EDGE
    right_edge = GAP + bank_end + EDGE
    tie_x = bank_end + 1.5
    supply_x = bank_end + 4.1

    # outp detours to the right to reach the banks as far as outn does
    sumn_y, sump_y = ota_trunk("inp")[2], ota_trunk("inn")[2]
    outp_y, outn_y = ota_trunk("outp")[2], ota_trunk("outn")[2]
    outp_detour = RISERS["outp"] + (track["outn"] - track["outp"]) + (outp_y - outn_y)
    landings = {net: RISERS[net] for net in IDLE_TRACKS}
    landings["outp"] = outp_detour

    # idle tracks placed for equal p and n lengths, taken from a first drawing of the row
    gates = {"idle": -2.0, "idle_b": -2.8}
    _, spans = idle_row(pcells, devices, {net: 13.5 + 2 * k for k, net in enumerate(IDLE_TRACKS)}, gates, landings)
    length = {net: b - a for net, (a, b) in spans.items()}
    idle_y = {"outp": track["sumn"] + 1.0}
    idle_y["vss"] = idle_y["outp"] + TRACK_PITCH
    idle_y["avdd"] = idle_y["vss"] + TRACK_PITCH
    idle_y["outn"] = idle_y["outp"] + track["outn"] - track["outp"] + length["outp"] - length["outn"]
    # sum tracks next to the switches for short columns, vcm midway between them
    idle_y["sump"] = idle_y["outn"] + 2 * TRACK_PITCH
    idle_y["sumn"] = idle_y["sump"] + sumn_y - sump_y + length["sump"] - length["sumn"]
    idle_y["vcm"] = (idle_y["sump"] + idle_y["sumn"]) / 2
    if idle_y["outn"] < idle_y["avdd"] + TRACK_PITCH or idle_y["sumn"] < idle_y["sump"] + 2 * TRACK_PITCH:
        raise SystemExit("idle tracks overlap")
    idle_top = max(idle_y.values()) + 13.5
    local = {net: snap(idle_top - y) for net, y in idle_y.items()}
    row, _ = idle_row(pcells, devices, local, gates, landings)
    place_flipped(top, row, idle_top)

    # junction stubs between the banks
    for name, y in track.items():
        if y < BANK_Y or name not in nets_a:
            continue
        if name in ("sump", "sumn"):
            # the summing junction crosses on metal5, clear of the neighbouring tracks
            inner = GAP - 0.8
            for sign in (-1, 1):
                box(top, METAL3, sign * (GAP + 0.5), y - TRACK_WIDTH / 2, sign * (inner - 0.25), y + TRACK_WIDTH / 2)
                square(top, METAL4, sign * inner, y, TRACK_WIDTH)
                square(top, VIA3, sign * inner, y, VIA)
                square(top, VIA4, sign * inner, y, VIA)
            wire(top, METAL5, -inner, y, inner, y)
        elif nets_a[name] == nets_b[name]:
            box(top, METAL3, -GAP - 0.5, y - TRACK_WIDTH / 2, GAP + 0.5, y + TRACK_WIDTH / 2)
            if name not in ("vrefp", "vrefn"):
                label(top, name, -GAP + 1.0, y)
        else:
            box(top, METAL3, -GAP - 0.5, y - TRACK_WIDTH / 2, RISERS[nets_a[name]] + 0.25, y + TRACK_WIDTH / 2)

    # sum lines from the amplifier through the junction to the idle switches
    for net, trunk_net in (("sumn", "inp"), ("sump", "inn")):
        x0, x1, y = ota_trunk(trunk_net)
        start = (x0 + x1) / 2
        riser(top, start, y, JOG_Y, down=[y], up=[JOG_Y])
        wire(top, METAL5, start, JOG_Y, RISERS[net], JOG_Y)
        riser(top, RISERS[net], JOG_Y, idle_y[net], down=[idle_y[net]], up=[JOG_Y, track[net]])

    # outputs, as long on p as on n to the banks, the cmfb and the idle switches
    outp_x, _ = cmfb_end("outp")
    outn_x, cmfb_y = cmfb_end("outn")
    outp_level = snap(LEVELS["outn"] + ((outn_x - RISERS["outn"]) - (outp_x - RISERS["outp"]) + outp_y - outn_y) / 2)
    jog_level = LEVELS["vcmref"] + 1.0
    riser(top, RISERS["outn"], outn_y, idle_y["outn"], down=[outn_y, track["outn"], idle_y["outn"]],
          up=[LEVELS["outn"]])
    wire(top, METAL5, RISERS["outn"], LEVELS["outn"], outn_x, LEVELS["outn"])
    riser(top, outn_x, cmfb_y, LEVELS["outn"], down=[cmfb_y], up=[LEVELS["outn"]])
    riser(top, RISERS["outp"], outp_y, jog_level, down=[outp_y], up=[outp_level, jog_level])
    wire(top, METAL5, RISERS["outp"], outp_level, outp_x, outp_level)
    riser(top, outp_x, cmfb_y, outp_level, down=[cmfb_y], up=[outp_level])
    wire(top, METAL5, RISERS["outp"], jog_level, outp_detour, jog_level)
    riser(top, outp_detour, jog_level, idle_y["outp"], down=[track["outp"], idle_y["outp"]], up=[jog_level])

    # avdd rail along the channel and up to the bank taps
    y = ota_trunk("avdd")[2]
    riser(top, RISERS["avdd"], y, idle_y["avdd"], down=[y, idle_y["avdd"]], up=[LEVELS["avdd"]])
    x, y = cmfb_end("avdd")
    riser(top, x, y, LEVELS["avdd"], down=[y], up=[LEVELS["avdd"]])
    wire(top, METAL5, -GAP - supply_x, LEVELS["avdd"], GAP + supply_x, LEVELS["avdd"])
    label(top, "avdd", left_edge + 2.0 + EDGE, LEVELS["avdd"], METAL5)
    _, tap_y0, tap_x1, tap_y1 = port_box(bank, "avdd")
    tap_y = BANK_Y + (tap_y0 + tap_y1) / 2
    for sign in (-1, 1):
        edge = GAP + tap_x1 - 0.5
        box(top, METAL1, sign * edge, BANK_Y + tap_y0, sign * (GAP + supply_x + 0.3), BANK_Y + tap_y1)
        tie_down(top, sign * (GAP + supply_x), tap_y)
        riser(top, sign * (GAP + supply_x), LEVELS["avdd"], tap_y, up=[LEVELS["avdd"]])

    y = ota_trunk("vss")[2]
    riser(top, RISERS["vss"], y, idle_y["vss"], down=[y, track["vss"], idle_y["vss"]])
    riser(top, RISERS["vss_cmfb"], LEVELS["vss"], track["vss"], down=[track["vss"]], up=[LEVELS["vss"]])
    x, y = cmfb_end("vss")
    wire(top, METAL5, RISERS["vss_cmfb"], LEVELS["vss"], x, LEVELS["vss"])
    riser(top, x, y, LEVELS["vss"], down=[y], up=[LEVELS["vss"]])

    # vcm from the junction, cmc and vcmref from the amplifier
    riser(top, RISERS["vcm"], LEVELS["vcm"], idle_y["vcm"], down=[track["vcm"], idle_y["vcm"]], up=[LEVELS["vcm"]])
    x, y = cmfb_end("vcm")
    wire(top, METAL5, RISERS["vcm"], LEVELS["vcm"], x, LEVELS["vcm"])
    riser(top, x, y, LEVELS["vcm"], down=[y], up=[LEVELS["vcm"]])
    for net in ("cmc", "vcmref"):
        # vcmref runs on past the cmc trunk and is taken at its end
        x0, x1, y = ota_trunk(net)
        start = x1 - 0.4 if net == "vcmref" else (x0 + x1) / 2
        riser(top, start, y, LEVELS[net], down=[y], up=[LEVELS[net]])
        x, end_y = cmfb_end(net)
        wire(top, METAL5, start, LEVELS[net], x, LEVELS[net])
        riser(top, x, end_y, LEVELS[net], down=[end_y], up=[LEVELS[net]])

    # references, inputs and bias out to the left edge
    for net in ("vrefp", "vrefn", "inp", "inn"):
        riser(top, RISERS[net], LEVELS[net], track[net], down=[track[net]], up=[LEVELS[net]])
        wire(top, METAL5, left_edge, LEVELS[net], RISERS[net], LEVELS[net])
        label(top, net, left_edge + 0.5, LEVELS[net], METAL5)
    y = ota_trunk("ibias")[2]
    riser(top, RISERS["ibias"], y, LEVELS["ibias"], down=[y], up=[LEVELS["ibias"]])
    wire(top, METAL5, left_edge, LEVELS["ibias"], RISERS["ibias"], LEVELS["ibias"])
    label(top, "ibias", left_edge + 0.5, LEVELS["ibias"], METAL5)

    # cmfb phases out to the right edge
    for net in ("p1", "p1_b", "p2", "p2_b"):
        x, y = cmfb_end(net)
        riser(top, x, y, LEVELS[net], down=[y], up=[LEVELS[net]])
        wire(top, METAL5, x, LEVELS[net], right_edge, LEVELS[net])
        label(top, net, right_edge - 0.5, LEVELS[net], METAL5)

    # idle gates up to the top edge
    for net, y in (("idle", idle_top + 2.0), ("idle_b", idle_top + 2.8)):
        riser(top, RISERS[net], y, BANK_Y + bank_top, down=[y])
        label(top, net, RISERS[net], BANK_Y + bank_top - 0.5, METAL4)

    # bank controls at the outer ends
    for name, y in track.items():
        if y > BANK_Y:
            continue
        for sign, nets in ((-1, nets_a), (1, nets_b)):
            net = nets[name]
            if net in ("vss", "avdd"):
                continue
            box(top, METAL3, sign * (GAP + bank_end - 0.5), y - TRACK_WIDTH / 2, sign * (GAP + bank_end + 1.0),
                y + TRACK_WIDTH / 2)
            label(top, net, sign * (GAP + bank_end + 0.6), y)

    # bank b input switches held off, its inputs on vcm
    tied = {name: net for name, net in nets_b.items() if net in ("vss", "avdd", "vcm") and net != name}
    for name in list(tied) + ["vss", "vcm"]:
        end = GAP + (supply_x if tied.get(name) == "avdd" else tie_x)
        box(top, METAL3, GAP + bank_end - 0.5, track[name] - TRACK_WIDTH / 2, end + 0.25, track[name] + TRACK_WIDTH / 2)
        if tied.get(name) == "avdd":
            square(top, VIA3, end, track[name], VIA)
    for net in ("vss", "vcm"):
        ends = [track[name] for name, other in tied.items() if other == net] + [track[net]]
        riser(top, GAP + tie_x, min(ends), max(ends), down=ends)
    return top


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: mdac_core.py CELL OUT.gds")
    cell, out = sys.argv[1:]
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    pcells = PCells(library)
    drawers = {"ota": draw_ota, "cmfb": draw_cmfb, "mdac_bank": draw_bank, "mdac_core": draw_core}
    if cell not in drawers:
        raise SystemExit(f"no drawing for {cell}; known: {', '.join(drawers)}")
    drawers[cell](library, pcells)
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(out)


if __name__ == "__main__":
    main()
