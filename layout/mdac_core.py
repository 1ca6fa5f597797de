#!/usr/bin/env python3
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
        if not words[0].lower().startswith("x"):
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

BIG = {"w": 10.35, "l": 10.35, "pitch_x": 13.0, "pitch_y": 16.6, "stub": 1.0, "stub_top": 5.0, "tab": 0.5,
       "bus_top": -1.6, "bus_bottom": -3.6, "bottom_buses": [-3.7, -4.7], "bottom_width": 0.6}
LEAST = {"w": 1.14, "l": 1.15, "pitch_x": 3.4, "pitch_y": 9.8, "stub": 0.82, "stub_top": 1.205, "tab": 0.3,
         "bus_top": -1.75, "bus_bottom": -3.75,
         "bottom_buses": [-4.2, -5.0, -5.8, -6.6, -7.4], "bottom_width": 0.5}

# unit patterns between the dummy columns, rows p n n p
BIG_ROWS = [("p", "sffssffs"),
            ("n", "sffssffs"),
            ("n", "fssffssf"),
            ("p", "fssffssf")]
LEAST_ROWS = [("p", "x3x320123x3x"),
              ("n", "x3x321d23x3x"),
              ("n", "x3x320123x3x"),
              ("p", "x3x321d23x3x")]


def unit_net(side, code):
    if code == "d":
        return None
    if code in "sfx":
        return {"s": "bs", "f": "bf", "x": "bs"}[code] + side
    return f"tb{code}{side}"


def draw_array(cell, pcells, spec, rows, x0, y0, trunk_x, tracks, track_x):
    w = spec["w"]
    unit = pcells.cell("cmim", w=f"{w}u", l=f"{spec['l']}u")
    columns = len(rows[0][1]) + 2
    centre = w / 2
    plate = 0.6
    trunk_top = {}

    def origin(row, column):
        return x0 + column * spec["pitch_x"], y0 + row * spec["pitch_y"]

    def dummy(row, column):
        x, y = origin(row, column)
        cell.add(gdstk.Reference(unit, (x, y)))
        xc = x + centre
        box(cell, TOP_METAL1, xc - spec["stub"], y + spec["stub_top"], xc + spec["stub"], y + spec["bus_bottom"])
        reach = y + spec["bus_bottom"] + 0.5
        if column in (0, columns - 1) and row > 0:
            reach = y - spec["pitch_y"] + spec["l"] + plate
        box(cell, METAL5, xc - 0.4, y - plate, xc + 0.4, reach)
        square(cell, TOP_VIA1, xc, y + (spec["bus_top"] + spec["bus_bottom"]) / 2, 0.42)
        if row in (0, len(rows) + 1) and column < columns - 1:
            box(cell, METAL5, x + w + plate, y, x + spec["pitch_x"] - plate, y + spec["l"])

    # shorted ring of dummies
    for row in range(len(rows) + 2):
        for column in range(columns):
            if row in (0, len(rows) + 1) or column in (0, columns - 1):
                dummy(row, column)

    # active units, identical stubs
    for index, (side, pattern) in enumerate(rows):
        row = index + 1
        _, y = origin(row, 0)
        top_net = "top" + side
        nets = []
        for code in pattern:
            net = unit_net(side, code)
            if net and net not in nets:
                nets.append(net)
        bus_y = dict(zip(nets, spec["bottom_buses"]))
        for column, code in enumerate(pattern, start=1):
            x, _ = origin(row, column)
            xc = x + centre
            cell.add(gdstk.Reference(unit, (x, y)))
            box(cell, TOP_METAL1, xc - spec["stub"], y + spec["stub_top"], xc + spec["stub"], y + spec["bus_top"])
            net = unit_net(side, code)
            if net is None:
                # both plates of the inner dummy sit on the row's top plate net, so LVS drops it
                box(cell, METAL5, xc - 0.4, y - plate, xc + 0.4, y + spec["bus_bottom"] + 0.5)
                square(cell, TOP_VIA1, xc, y + (spec["bus_top"] + spec["bus_bottom"]) / 2, 0.42)
                continue
            end = y + bus_y[net]
            box(cell, METAL5, xc - spec["tab"], y - plate, xc + spec["tab"], end - 0.145)
            square(cell, VIA4, xc, end, 0.19)

        # the top plate bus climbs to topmetal2 before the last column, because the dummies there
        # carry their own topmetal1 short
        first_x = origin(row, 1)[0] + centre - spec["stub"]
        last_dummy = origin(row, columns - 1)[0] + centre - spec["stub"]
        bus_right = last_dummy - 1.7
        box(cell, TOP_METAL1, first_x, y + spec["bus_top"], bus_right, y + spec["bus_bottom"])
        lift_x = bus_right - 1.0
        lift_y = y + (spec["bus_top"] + spec["bus_bottom"]) / 2
        square(cell, TOP_VIA2, lift_x, lift_y, 0.9)
        trunk = trunk_x[top_net]
        box(cell, TOP_METAL2, lift_x - 1.0, lift_y - 1.0, trunk + 1.0, lift_y + 1.0)
        square(cell, TOP_VIA2, trunk, lift_y, 0.9)
        trunk_top[top_net] = max(trunk_top.get(top_net, lift_y), lift_y + 1.0)

        # bottom plate buses to their trunks
        for net, offset in bus_y.items():
            width = spec["bottom_width"]
            trunk = trunk_x[net]
            box(cell, METAL4, first_x, y + offset - width / 2, trunk + 0.4, y + offset + width / 2)
            square(cell, VIA4, trunk, y + offset, 0.19)
            trunk_top[net] = max(trunk_top.get(net, y + offset), y + offset + 0.4)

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
        track_x.append(x)

    # dummy ring to vss
    x, y = origin(0, 0)
    x += centre
    box(cell, METAL5, x - 0.4, tracks["vss"], x + 0.4, y - plate)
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


def draw_bank(library, pcells):
    ports, devices = read_subckt(ROOT / "spice" / "mdac_bank.sp", "mdac_bank")
    top = gdstk.Cell("mdac_bank")
    library.add(top)
    nmos = [d for d in devices.values() if d["model"] == "sg13_hv_nmos"]
    pmos = [d for d in devices.values() if d["model"] == "sg13_hv_pmos"]

    # channel tracks
    sd_nets, gate_nets = ["vss"], []
    for spec in nmos + pmos:
        for net in (spec["s"], spec["d"]):
            if net not in sd_nets:
                sd_nets.append(net)
        if spec["g"] not in gate_nets:
            gate_nets.append(spec["g"])
    sd_track = {net: 13.5 + k * TRACK_PITCH for k, net in enumerate(sd_nets)}
    gate_track = {net: -2.0 - k * TRACK_PITCH for k, net in enumerate(gate_nets)}
    channel_top = max(sd_track.values()) + TRACK_WIDTH / 2

    # switch row
    x = nmos_start = 12.0
    for spec in nmos:
        x += draw_switch(top, pcells, spec, x, sd_track, gate_track) + UNIT_GAP
    nmos_end = x - UNIT_GAP
    x += 3.0
    pmos_start = x
    for spec in pmos:
        x += draw_switch(top, pcells, spec, x, sd_track, gate_track) + UNIT_GAP
    pmos_end = x - UNIT_GAP
    tallest = max(spec["w"] / spec["ng"] for spec in nmos + pmos)
    box(top, THICK_OXIDE, nmos_start - 0.4, -0.6, nmos_end + 0.4, tallest + 0.6)
    box(top, THICK_OXIDE, pmos_start - 0.62, -0.62, pmos_end + 0.62, tallest + 0.62)
    box(top, PSD, pmos_start - 0.18, -0.4, pmos_end + 0.18, tallest + 0.4)

    # taps and substrate strap
    tap_y = tallest + 1.0
    tap(top, 6.0, nmos_end, tap_y, False)
    tap(top, pmos_start, pmos_end, tap_y, True)
    box(top, NWELL, pmos_start - 0.9, -0.9, pmos_end + 0.9, tap_y + TAP_HEIGHT + 0.9)
    label(top, "avdd", pmos_start + 0.5, tap_y + TAP_HEIGHT / 2, METAL1)
    tie_x = 8.5
    via1(top, tie_x, tap_y + TAP_HEIGHT / 2)
    box(top, METAL2, tie_x - 0.45, tap_y + 0.275, tie_x + 0.45, sd_track["vss"] + 0.225)
    via2(top, tie_x, sd_track["vss"])

    # capacitor arrays above the channel
    track_x = []
    y0 = channel_top + 8.0
    big_x = 3.0
    big_right = big_x + 9 * BIG["pitch_x"] + BIG["w"] + 0.6
    offsets = {"bsp": 2.0, "bfp": 3.5, "bsn": 5.0, "bfn": 6.5, "topp": 10.0, "topn": 14.0}
    trunks = {net: big_right + offset for net, offset in offsets.items()}
    draw_array(top, pcells, BIG, BIG_ROWS, big_x, y0, trunks, sd_track, track_x)
    least_x = big_right + 20.0
    least_right = least_x + 13 * LEAST["pitch_x"] + LEAST["w"] + 0.6
    nets = ["bsp", "tb0p", "tb1p", "tb2p", "tb3p", "bsn", "tb0n", "tb1n", "tb2n", "tb3n"]
    trunks = {net: least_right + 2.0 + 1.5 * k for k, net in enumerate(nets)}
    trunks["topp"] = least_right + 19.0
    trunks["topn"] = least_right + 23.0
    draw_array(top, pcells, LEAST, LEAST_ROWS, least_x, y0, trunks, sd_track, track_x)

    # tracks and port labels
    end = max(pmos_end, max(track_x)) + 2.0
    for net, y in list(sd_track.items()) + list(gate_track.items()):
        box(top, METAL3, 0.0, y - TRACK_WIDTH / 2, end, y + TRACK_WIDTH / 2)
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


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: mdac_core.py CELL OUT.gds")
    cell, out = sys.argv[1:]
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    pcells = PCells(library)
    drawers = {"ota": draw_ota, "cmfb": draw_cmfb, "mdac_bank": draw_bank}
    if cell not in drawers:
        raise SystemExit(f"no drawing for {cell}; known: {', '.join(drawers)}")
    drawers[cell](library, pcells)
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(out)


if __name__ == "__main__":
    main()
