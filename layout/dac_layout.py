#!/usr/bin/env python3
"""Draw the DAC in Magic from the kit's device generators, write its GDS and
the merged, capacitance-only netlist that the sign-off simulates."""

import os
import re
import subprocess
import sys
from collections import defaultdict

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BUILD = os.path.join(ROOT, "build", "dac")
PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
MAGICRC = os.path.join(PDK, "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc")

# unit source finger, as in spice/dac.spice
UNIT_W, UNIT_L = 0.15, 5.0
UNITS = {"0": 2, "1": 3, "2": 6, "3": 11, "4": 20, "5": 36, "6": 64,
         "7": 113, "8": 202, "9": 359, "10": 639, "11": 1137, "p": 410}
SMALL_BITS = ["0", "1", "2", "3", "4", "5", "6"]
NETS = ["0", "1", "2", "3", "4", "5", "6", "7", "8", "9", "10", "11", "p"]

# cascodes and steering switches: total width, length, fingers
CASCODE = {"0": (0.15, 0.5, 1), "1": (0.24, 0.5, 1), "2": (0.48, 0.5, 1),
           "3": (0.88, 0.5, 1), "4": (1.6, 0.5, 1), "5": (2.88, 0.5, 1),
           "6": (5.12, 0.5, 2), "7": (9.0, 0.5, 4), "8": (16.0, 0.5, 4),
           "9": (28.8, 0.5, 8), "10": (51.2, 0.5, 16), "11": (91.2, 0.5, 24),
           "p": (32.8, 0.5, 8)}
SWITCH = {"0": (0.15, 0.3, 1), "1": (0.15, 0.3, 1), "2": (0.2, 0.3, 1),
          "3": (0.3, 0.3, 2), "4": (0.6, 0.3, 2), "5": (0.9, 0.3, 2),
          "6": (1.6, 0.3, 2), "7": (2.8, 0.3, 2), "8": (5.0, 0.3, 2),
          "9": (9.0, 0.3, 4), "10": (16.0, 0.3, 4), "11": (28.5, 0.3, 6),
          "p": (10.2, 0.3, 2)}
RL = (2.0, 19.1)
RL_DUMMY_L = 5.0

# array grid: 16 active columns of 188 rows, one dummy finger all round
COLUMNS, ROWS = 16, 188
PITCH_X, PITCH_Y = 6.6, 0.55
GAP_Y = 1.0                     # dummy row to active row, room for the poly cut
TRACK_X0, TRACK_PITCH = 0.95, 0.42
BUS_PITCH = 0.8
STRAP_EVERY = 16                # rows between vdd straps in metal3


def snap(value):
    return round(round(value / 0.005) * 0.005, 3)


class Tcl:
    def __init__(self):
        self.lines = []

    def box(self, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.lines.append(f"box {x0}um {y0}um {x1}um {y1}um")

    def paint(self, layer, x0, y0, x1, y1):
        self.box(x0, y0, x1, y1)
        self.lines.append(f"paint {layer}")

    def via(self, layer, x, y, half=0.1):
        self.paint(layer, x - half, y - half, x + half, y + half)

    def place(self, cell, x, y):
        self.box(x, y, x, y)
        self.lines.append(f"getcell {cell}")

    def label(self, text, layer, x0, y0, x1, y1, port=None):
        self.paint(layer, x0, y0, x1, y1)
        self.lines.append(f"label {text} c {layer}")
        if port is not None:
            self.lines.append(f"port make {port}")

    def write(self, path):
        with open(path, "w") as handle:
            handle.write("\n".join(self.lines) + "\n")


def run_magic(script, cwd):
    result = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, script],
        cwd=cwd, capture_output=True, text=True, timeout=1800)
    log = result.stdout + result.stderr
    with open(script + ".log", "w") as handle:
        handle.write(log)
    if result.returncode != 0 or "Error parsing" in log:
        sys.exit(f"magic failed on {script}, see {script}.log")
    return log


# device cells from the generators

def device_list():
    devices = {"unit": ("pmos", UNIT_W, UNIT_L, 1)}
    for net in NETS:
        width, length, fingers = CASCODE[net]
        devices["casc" + net] = ("pmos", width / fingers, length, fingers)
        width, length, fingers = SWITCH[net]
        devices["sw" + net] = ("pmos", width / fingers, length, fingers)
    devices["rl"] = ("rppd",) + RL
    devices["rld"] = ("rppd", RL[0], RL_DUMMY_L)
    return devices


def generate_devices():
    tcl = Tcl()
    tcl.lines.append("load devices -silent")
    for name, spec in device_list().items():
        tcl.box(0, 0, 0, 0)
        if spec[0] == "pmos":
            _, width, length, fingers = spec
            narrow = name == "unit" or width < 0.3
            contacts = "topc 0 botc 0" if narrow else "topc 1 botc 0 conn_gates 1"
            tcl.lines.append(
                f"magic::gencell sg13g2::sg13_lv_pmos {name} w {width:.3f} l {length} "
                f"nf {fingers} {contacts} viasrc 0 viadrn 0 viagate 0 full_metal 0 guard 0")
        else:
            _, width, length = spec
            tcl.lines.append(
                f"magic::gencell sg13g2::rppd {name} w {width} l {length} bar 0 guard 0")
        tcl.lines.append(f"select cell {name}")
        tcl.lines.append(f'puts "CELL {name} [instance list celldef]"')
        tcl.lines.append("set def [instance list celldef]")
        tcl.lines.append("delete")
        tcl.lines.append("load $def")
        tcl.lines.append(f'gds write {name}_probe.gds')
        tcl.lines.append("writeall force $def")
        tcl.lines.append("load devices")
    tcl.lines.append("quit -noprompt")
    path = os.path.join(BUILD, "devices.tcl")
    tcl.write(path)
    log = run_magic(path, BUILD)
    cells = dict(re.findall(r"^CELL (\S+) (\S+)$", log, re.M))
    return {name: probe(name, cells[name]) for name in cells}


def probe(name, cell):
    layout = db.Layout()
    layout.read(os.path.join(BUILD, f"{name}_probe.gds"))
    top = layout.cell(cell) or layout.top_cell()
    info = {"cell": cell, "metal1": [], "metal2": [], "labels": {}}
    bbox = top.dbbox()
    info["bbox"] = (bbox.left, bbox.bottom, bbox.right, bbox.top)
    for index in layout.layer_indexes():
        layer = layout.get_info(index)
        for shape in top.each_shape(index):
            if shape.is_text():
                point = shape.dtext.trans.disp
                info["labels"].setdefault(shape.dtext.string, []).append((point.x, point.y))
            elif (layer.layer, layer.datatype) in ((8, 0), (10, 0)):
                b = shape.dbbox()
                key = "metal1" if layer.layer == 8 else "metal2"
                info[key].append((b.left, b.bottom, b.right, b.top))
            elif (layer.layer, layer.datatype) == (5, 0):
                b = shape.dbbox()
                info.setdefault("poly", []).append((b.left, b.bottom, b.right, b.top))
            elif (layer.layer, layer.datatype) == (1, 0):
                b = shape.dbbox()
                info.setdefault("active", []).append((b.left, b.bottom, b.right, b.top))
    return info


def pads(info):
    """Source and drain pads of a generated MOS, left to right, as metal1 boxes.

    The generator labels only nf of its nf + 1 pads, so pads are found as the
    metal1 columns over the active area."""
    x0 = min(box[0] for box in info["active"])
    y0 = min(box[1] for box in info["active"])
    x1 = max(box[2] for box in info["active"])
    y1 = max(box[3] for box in info["active"])
    columns = [box for box in info["metal1"]
               if box[0] >= x0 - 0.01 and box[2] <= x1 + 0.01
               and box[1] >= y0 - 0.01 and box[3] <= y1 + 0.01]
    return sorted(set(columns))


def gate_bar(info):
    for box in info["metal1"]:
        for x, y in info["labels"].get("G", []):
            if box[0] <= x <= box[2] and box[1] <= y <= box[3]:
                return box
    return narrow_gate(info)[0]


def narrow_gate(info):
    """Gate contact of a finger under 0.3 um, drawn clear of its pads.

    The generator's top contact on such a finger sits 0.145 um above the
    pad metal (M1.b), so the gate is brought up and contacted here."""
    fingers = sorted(info["poly"])
    top = max(box[3] for box in fingers)
    shapes = []
    centres = []
    for x0, y0, x1, y1 in fingers:
        centre = (x0 + x1) / 2
        half = max((x1 - x0) / 2, 0.15)
        centres.append(centre)
        shapes.append(("poly", (x0, top - 0.05, x1, top + 0.25)))
        shapes.append(("poly", (centre - half, top + 0.2, centre + half, top + 0.5)))
        shapes.append(("pc", (centre - 0.08, top + 0.27, centre + 0.08, top + 0.43)))
    bar = (min(centres) - 0.3, top + 0.27, max(centres) + 0.3, top + 0.43)
    shapes.append(("m1", bar))
    return bar, shapes


def device_top(info):
    if "G" in info["labels"]:
        return info["bbox"][3]
    return max(info["bbox"][3], narrow_gate(info)[0][3] + 0.3)


def strap_pads(tcl, columns, ox, oy, strap_y, bar_y):
    """Odd pads up to a via on a strap at strap_y, even pads down to bar_y; the pads' centres."""
    odd, even = [], []
    for i, box in enumerate(columns):
        bx0, bx1 = ox + box[0], ox + box[2]
        if i % 2:
            tcl.paint("m1", bx0, strap_y - 0.15, bx1, oy + box[3])
            tcl.via("via1", (bx0 + bx1) / 2, strap_y)
            odd.append(ox + (box[0] + box[2]) / 2)
        else:
            tcl.paint("m1", bx0, bar_y - 0.1, bx1, oy + box[3])
            even.append((bx0 + bx1) / 2)
    return odd, even


def draw_gate(tcl, info, ox, oy):
    if "G" not in info["labels"]:
        for layer, (x0, y0, x1, y1) in narrow_gate(info)[1]:
            tcl.paint(layer, ox + x0, oy + y0, ox + x1, oy + y1)


# common-centroid assignment of the array

def assign_array():
    half_x, half_y = COLUMNS // 2, ROWS // 2
    quads = []
    for a in range(half_x):
        for b in range(half_y):
            dx = (a - (COLUMNS - 1) / 2) * PITCH_X
            dy = (b - (ROWS - 1) / 2) * PITCH_Y
            quads.append((dx * dx + dy * dy, a, b))
    quads.sort()
    pairs = []
    for _, a, b in quads:
        pairs.append(((a, b), (COLUMNS - 1 - a, ROWS - 1 - b)))
        pairs.append(((COLUMNS - 1 - a, b), (a, ROWS - 1 - b)))

    grid = {}
    remaining = dict(UNITS)
    singles = [net for net in NETS if remaining[net] % 2]
    for net in singles:
        remaining[net] -= 1
    index = 0

    def schedule(group):
        nonlocal index
        total = sum(remaining[net] for net in group)
        share = {net: remaining[net] / total for net in group}
        placed = {net: 0 for net in group}
        count = 0
        while any(remaining[net] for net in group):
            candidates = [net for net in group if remaining[net]]
            net = max(candidates, key=lambda n: share[n] * (count + 2) - placed[n])
            first, second = pairs[index]
            index += 1
            grid[first] = grid[second] = net
            remaining[net] -= 2
            placed[net] += 2
            count += 2

    # the odd unit of a weight shares a pair with another weight's, next to the small bits
    schedule(SMALL_BITS)
    while singles:
        first, second = pairs[index]
        index += 1
        grid[first] = singles.pop(0)
        grid[second] = singles.pop(0) if singles else "dummy"
    schedule([net for net in NETS if net not in SMALL_BITS])
    for first, second in pairs[index:]:
        grid[first] = grid[second] = "dummy"
    counts = defaultdict(int)
    for net in grid.values():
        counts[net] += 1
    for net in NETS:
        assert counts[net] == UNITS[net], (net, counts[net])
    return grid


# drawing

def draw(devices):
    tcl = Tcl()
    for stale in ("dac.mag", "dac_magic.gds"):
        if os.path.exists(os.path.join(BUILD, stale)):
            os.remove(os.path.join(BUILD, stale))
    tcl.lines += ["drc off", "load dac -silent", "box 0 0 0 0"]
    unit = devices["unit"]
    grid = assign_array()

    total_columns = COLUMNS + 2
    total_rows = ROWS + 2
    row_y = [0.0, GAP_Y] + [GAP_Y + PITCH_Y * r for r in range(1, ROWS)]
    row_y.append(row_y[-1] + GAP_Y)
    pc_bottom, pc_top = row_y[0] - 0.38, row_y[-1] + 0.38
    vbp_bottom, vbp_top = row_y[1] - 0.38, row_y[-2] + 0.38
    width = total_columns * PITCH_X
    left, right = -0.25 - 0.6, width - PITCH_X + 6.05 + 0.6

    # unit fingers; the six slots that the sources do not need stay empty
    for column in range(total_columns):
        x = column * PITCH_X
        for row in range(total_rows):
            inner = 0 < column < total_columns - 1 and 0 < row < total_rows - 1
            if inner and grid[(column - 1, row - 1)] == "dummy":
                continue
            tcl.place(unit["cell"], x, row_y[row] - 0.46)

    slots = {}
    for column in range(total_columns):
        x = column * PITCH_X
        dummy_column = column in (0, total_columns - 1)

        # gate poly: dummies reach vdd through the outer contact rows, the
        # active rows reach vbp through the inner ones
        if dummy_column:
            tcl.paint("poly", x + 0.68, pc_bottom - 0.15, x + 5.68, pc_top + 0.15)
        else:
            tcl.paint("poly", x + 0.68, pc_bottom - 0.15, x + 5.68, row_y[0] + 0.255)
            tcl.paint("poly", x + 0.68, vbp_bottom - 0.15, x + 5.68, vbp_top + 0.15)
            tcl.paint("poly", x + 0.68, row_y[-1] - 0.255, x + 5.68, pc_top + 0.15)
            for y in (vbp_bottom, vbp_top):
                tcl.paint("pc", x + 1.0, y - 0.08, x + 5.36, y + 0.08)
        for y in (pc_bottom, pc_top):
            tcl.paint("pc", x + 1.0, y - 0.08, x + 5.36, y + 0.08)
            tcl.paint("m1", x - 0.25, y - 0.08, x + 5.41, y + 0.08)

        # nwell tie and vdd rail, cut where the vbp strips cross
        tcl.paint("nsd", x - 0.25, pc_bottom - 0.08, x + 0.05, pc_top + 0.08)
        pieces = [(pc_bottom - 0.08, row_y[0] + 0.105),
                  (row_y[1] - 0.08, row_y[-2] + 0.08),
                  (row_y[-1] - 0.105, pc_top + 0.08)]
        for y0, y1 in pieces:
            tcl.paint("nsc", x - 0.18, y0 + 0.05, x - 0.02, y1 - 0.05)
            tcl.paint("m1", x - 0.25, y0, x + 0.61, y1)
        tcl.paint("m2", x - 0.25, pc_bottom - 0.08, x + 0.61, pc_top + 0.08)
        via_rows = [pc_bottom + 0.1, row_y[-1] + 0.1]
        via_rows += [row_y[r] for r in range(2, total_rows - 1, 4)]
        for y in via_rows:
            tcl.via("via1", x + 0.18, y)

        # drains
        for row in range(total_rows):
            y = row_y[row]
            inner = not dummy_column and 0 < row < total_rows - 1
            net = grid[(column - 1, row - 1)] if inner else "dummy"
            if net == "dummy" and inner:
                continue
            if net == "dummy":
                tcl.paint("m1", x + 0.31, y - 0.105, x + 6.05, y + 0.105)
                continue
            track = x + TRACK_X0 + TRACK_PITCH * NETS.index(net)
            tcl.paint("m1", min(track - 0.15, x + 5.55), y - 0.105, max(x + 6.05, track + 0.15), y + 0.105)
            tcl.via("via1", track, y)
            slots.setdefault((column, net), []).append(y)

    bus_y = {net: pc_bottom - 1.6 - BUS_PITCH * i for i, net in enumerate(NETS)}

    # cascodes and steering pairs, one slice a bit
    slice_x = 0.0
    casc_depth = 0.0
    placed = []
    for net in NETS:
        casc = devices["casc" + net]
        switch = devices["sw" + net]
        cx0, cy0, cx1, cy1 = casc["bbox"]
        sx0, sy0, sx1, sy1 = switch["bbox"]
        pair_width = (sx1 - sx0) * (1 if net == "p" else 2) + 0.4 + (1.2 if net == "p" else 0)
        slice_width = max(cx1 - cx0, pair_width) + 0.9
        placed.append((net, slice_x))
        casc_depth = max(casc_depth, device_top(casc) - cy0)
        slice_x += slice_width + 2.2
    slices_right = slice_x - 2.2

    outer_right = max(right, slices_right + 1.0)

    # vbp strips across the array, joined by side bars
    bar_left = (left - 2.0, left - 0.5)
    bar_right = (outer_right + 0.5, outer_right + 2.0)
    for y in (vbp_bottom, vbp_top):
        tcl.paint("m1", bar_left[0], y - 0.08, bar_right[1], y + 0.08)
        for bar in (bar_left, bar_right):
            tcl.paint("m1", bar[0], y - 0.15, bar[1], y + 0.15)
            tcl.paint("via1", bar[0] + 0.1, y - 0.1, bar[1] - 0.1, y + 0.1)
    for bar in (bar_left, bar_right):
        tcl.paint("m2", bar[0], vbp_bottom - 0.2, bar[1], vbp_top + 0.2)
    tcl.label("vbp", "m2", bar_left[0], vbp_bottom - 0.2, bar_left[1], vbp_top + 0.2, port=3)

    # vdd mesh: metal3 straps over the array, metal4 bars at its sides,
    # metal5 straps joining the bars above and below the array
    vdd_left = (bar_left[0] - 5.0, bar_left[0] - 1.0)
    vdd_right = (bar_right[1] + 1.0, bar_right[1] + 5.0)
    vdd_top = (pc_top + 1.0, pc_top + 5.0)
    vdd_bottom = (bus_y[NETS[6]] - 2.0, bus_y[NETS[6]] + 2.0)
    for y0, y1 in (vdd_top, vdd_bottom):
        tcl.paint("m5", vdd_left[0], y0, vdd_right[1], y1)
        for bar in (vdd_left, vdd_right):
            tcl.paint("via4", bar[0] + 0.2, y0 + 0.2, bar[1] - 0.2, y1 - 0.2)
    strap_rows = list(range(1 + STRAP_EVERY // 2, total_rows - 1, STRAP_EVERY))
    for row in strap_rows:
        y = row_y[row] + PITCH_Y / 2
        tcl.paint("m3", vdd_left[0], y - 0.5, vdd_right[1], y + 0.5)
        for column in range(total_columns):
            tcl.via("via2", column * PITCH_X + 0.18, y)
        for bar in (vdd_left, vdd_right):
            tcl.paint("via3", bar[0] + 0.1, y - 0.4, bar[1] - 0.1, y + 0.4)

    # source buses below the array
    casc_top = bus_y[NETS[-1]] - 2.6
    vcp_y = bus_y[NETS[-1]] - 1.4
    casc_bottom = casc_top - casc_depth
    bus_span = {net: [] for net in NETS}
    for (column, net), ys in slots.items():
        track = column * PITCH_X + TRACK_X0 + TRACK_PITCH * NETS.index(net)
        tcl.paint("m2", track - 0.1, bus_y[net] - 0.15, track + 0.1, max(ys) + 0.15)
        tcl.via("via2", track, bus_y[net])
        bus_span[net].append(track)

    casc_ntap_y = casc_bottom - 1.6
    pair_top = casc_ntap_y - 3.0
    pair_bottom = pair_top
    for net, x0 in placed:
        switch = devices["sw" + net]
        pair_bottom = min(pair_bottom, pair_top - (device_top(switch) - switch["bbox"][1]))
    pair_bar_y = pair_bottom - 0.55 - 0.3
    vdac_y = pair_bar_y - 1.0
    vss_y = vdac_y - 2.4

    stubs = []
    for net, x0 in placed:
        casc = devices["casc" + net]
        cx0, cy0, cx1, cy1 = casc["bbox"]
        ox, oy = x0 + 0.8 - cx0, casc_top - device_top(casc)
        tcl.place(casc["cell"], ox + cx0, oy + cy0)
        draw_gate(tcl, casc, ox, oy)
        columns = pads(casc)
        active_bottom = min(box[1] for box in casc["active"]) + oy
        source_y, drain_y = active_bottom - 0.42, active_bottom - 0.92
        # odd pads to the source bus, even pads to x
        odd, even = strap_pads(tcl, columns, ox, oy, source_y, drain_y)
        tcl.paint("m2", min(odd) - 0.4, source_y - 0.1, max(odd) + 0.4, source_y + 0.1)
        riser = odd[0]
        tcl.paint("m3", riser - 0.2, source_y - 0.2, riser + 0.2, source_y + 0.2)
        tcl.via("via2", riser, source_y)
        tcl.via("via3", riser, source_y)
        tcl.paint("m4", riser - 0.15, source_y - 0.15, riser + 0.15, bus_y[net] + 0.15)
        tcl.via("via3", riser, bus_y[net])
        bus_span[net].append(riser)
        x_riser = x0 + 0.3
        tcl.paint("m1", x_riser - 0.15, drain_y - 0.11, max(even) + 0.13, drain_y + 0.11)
        tcl.via("via1", x_riser, drain_y)
        tcl.label("c" + net, "m2", min(odd) - 0.4, source_y - 0.1, max(odd) + 0.4, source_y + 0.1)

        # gate to vcp
        gx0, gy0, gx1, gy1 = gate_bar(casc)
        gx = ox + (gx0 + gx1) / 2
        tcl.paint("m1", gx - 0.15, oy + gy0, gx + 0.15, oy + gy1 + 0.14)
        gy = oy + (gy0 + gy1 + 0.14) / 2
        tcl.via("via1", gx, gy)
        tcl.paint("m2", gx - 0.1, gy - 0.15, gx + 0.1, vcp_y + 0.15)
        tcl.via("via2", gx, vcp_y)

        # steering pair in its own well, tied to x
        switch = devices["sw" + net]
        sx0, sy0, sx1, sy1 = switch["bbox"]
        columns = pads(switch)
        gx0, gy0, gx1, gy1 = gate_bar(switch)
        halves = [("on", x0 + 0.8 - sx0)]
        if net != "p":
            halves.append(("off", x0 + 0.8 - sx0 + sx1 - sx0 + 0.4))
        even_all = []
        oy = pair_top - device_top(switch)
        active_bottom = min(box[1] for box in switch["active"]) + oy
        strap_y, bar_y = active_bottom - 0.42, pair_bar_y
        for side, ox in halves:
            tcl.place(switch["cell"], ox + sx0, oy + sy0)
            draw_gate(tcl, switch, ox, oy)
            odd, even = strap_pads(tcl, columns, ox, oy, strap_y, bar_y)
            even_all += even
            tcl.paint("m2", min(odd) - 0.4, strap_y - 0.1, max(odd) + 0.4, strap_y + 0.1)
            stub = odd[-1]
            stubs.append(stub)
            target = vdac_y if side == "on" else vss_y
            tcl.paint("m2", stub - 0.1, target - 0.15, stub + 0.1, strap_y + 0.1)
            tcl.via("via2", stub, target)
            gate = (ox + gx0, oy + gy0, ox + gx1, oy + gy1)
            if net == "p":
                # the pedestal's switch is always on: gate to vss beside the pair
                gxr = gate[2] + 0.6
                tcl.paint("m1", gate[0], gate[1], gxr + 0.15, gate[3])
                tcl.paint("m1", gxr - 0.15, gate[1], gxr + 0.15, gate[3] + 0.14)
                gyr = (gate[1] + gate[3] + 0.14) / 2
                tcl.via("via1", gxr, gyr)
                tcl.paint("m2", gxr - 0.1, vss_y - 0.15, gxr + 0.1, gyr + 0.15)
                tcl.via("via2", gxr, vss_y)
            else:
                name = f"b{net}_n" if side == "on" else f"b{net}"
                tcl.label(name, "m1", *gate, port=port_index(name))
        tcl.paint("m1", x_riser - 0.15, bar_y - 0.11, max(even_all) + 0.13, bar_y + 0.11)
        tcl.paint("nsd", x_riser - 0.15, bar_y - 0.15, max(even_all) + 0.13, bar_y + 0.15)
        tcl.paint("nsc", x_riser - 0.08, bar_y - 0.08, max(even_all) + 0.06, bar_y + 0.08)
        tcl.via("via1", x_riser, bar_y)
        tcl.paint("m2", x_riser - 0.1, bar_y - 0.15, x_riser + 0.1, drain_y + 0.15)
        tcl.label("x" + net, "m2", x_riser - 0.1, bar_y - 0.15, x_riser + 0.1, drain_y + 0.15)
        well_right = max(ox + sx1 for _, ox in halves) + (1.2 if net == "p" else 0.2)
        tcl.paint("nwell", x0 - 0.3, bar_y - 0.5, well_right, pair_top)

    # source buses in metal3
    for net in NETS:
        xs = bus_span[net]
        tcl.paint("m3", min(xs) - 0.2, bus_y[net] - 0.2, max(xs) + 0.2, bus_y[net] + 0.2)

    # cascode well and its tie to vdd
    tcl.paint("nwell", vdd_left[0], casc_ntap_y - 0.6, outer_right + 0.6, casc_top)
    tcl.paint("nsd", vdd_left[0] + 0.4, casc_ntap_y - 0.15, outer_right, casc_ntap_y + 0.15)
    tcl.paint("nsc", vdd_left[0] + 0.47, casc_ntap_y - 0.08, outer_right - 0.07, casc_ntap_y + 0.08)
    tcl.paint("m1", vdd_left[0], casc_ntap_y - 0.15, vdd_right[1], casc_ntap_y + 0.15)
    for bar in (vdd_left, vdd_right):
        tcl.paint("m1", bar[0], casc_ntap_y - 0.15, bar[1], casc_ntap_y + 0.15)
        tcl.paint("via1", bar[0] + 0.1, casc_ntap_y - 0.1, bar[1] - 0.1, casc_ntap_y + 0.1)
        tcl.paint("m2", bar[0], casc_ntap_y - 0.15, bar[1], casc_ntap_y + 0.15)
        tcl.paint("via2", bar[0] + 0.1, casc_ntap_y - 0.1, bar[1] - 0.1, casc_ntap_y + 0.1)
        tcl.paint("m3", bar[0], casc_ntap_y - 0.15, bar[1], casc_ntap_y + 0.15)
        tcl.paint("via3", bar[0] + 0.1, casc_ntap_y - 0.1, bar[1] - 0.1, casc_ntap_y + 0.1)
        tcl.paint("m4", bar[0], casc_ntap_y - 0.15, bar[1], vdd_top[1])
    tcl.label("vdd", "m5", vdd_left[0], vdd_bottom[0], vdd_right[1], vdd_bottom[1], port=1)

    # array well
    tcl.paint("nwell", -0.85, pc_bottom - 0.6, width - PITCH_X + 6.65, pc_top + 0.6)

    # vcp strap along the cascode gates, open to the bias at both ends
    tcl.paint("m3", vdd_left[0], vcp_y - 0.3, outer_right + 3.0, vcp_y + 0.3)
    tcl.label("vcp", "m3", vdd_left[0], vcp_y - 0.3, vdd_left[1], vcp_y + 0.3, port=4)

    # load resistor with a dummy at each end, beside the vdac output
    rl = devices["rl"]
    dummy = devices["rld"]
    rx = vdd_right[1] + 2.0
    rx0, ry0, rx1, ry1 = rl["bbox"]
    dx0, dy0, dx1, dy1 = dummy["bbox"]
    r_top = vdac_y + 0.3
    ox, oy = rx - rx0, r_top - ry1
    tcl.place(rl["cell"], rx, oy + ry0)
    contacts = sorted(rl["metal2"], key=lambda b: b[1])
    low, high = contacts[0], contacts[-1]
    tcl.paint("m2", ox + high[0], oy + high[1], ox + high[2], vdac_y + 0.15)
    tcl.paint("via2", ox + high[0] + 0.1, vdac_y - 0.1, ox + high[2] - 0.1, vdac_y + 0.1)
    low_y = oy + (low[1] + low[3]) / 2
    tcl.paint("via2", ox + low[0] + 0.1, low_y - 0.1, ox + low[2] - 0.1, low_y + 0.1)
    vss_x = rx + (rx1 - rx0) + 2.0
    tcl.paint("m3", ox + low[0], low_y - 0.3, vss_x + 0.5, low_y + 0.3)
    dummy_below = oy + ry0 - 1.0 - dy1
    dummy_above = r_top + 1.0 - dy0
    for dy in (dummy_below, dummy_above):
        dox = rx - dx0
        tcl.place(dummy["cell"], rx, dy + dy0)
        for b in dummy["metal2"]:
            yc = dy + (b[1] + b[3]) / 2
            tcl.paint("via2", dox + b[0] + 0.1, yc - 0.1, dox + b[2] - 0.1, yc + 0.1)
            tcl.paint("m3", dox + b[0], yc - 0.2, vss_x + 0.5, yc + 0.2)
    tcl.paint("m3", vss_x - 0.5, dummy_below + dy0 - 0.2, vss_x + 0.5, dummy_above + dy1 + 0.2)
    oy = dummy_below + dy0

    # substrate ties to vss around the load
    tie_y = oy - 0.9
    tcl.paint("psd", rx - 0.6, tie_y - 0.15, vss_x + 0.15, tie_y + 0.15)
    tcl.paint("psc", rx - 0.53, tie_y - 0.08, vss_x + 0.08, tie_y + 0.08)
    tcl.paint("m1", rx - 0.6, tie_y - 0.15, vss_x + 0.15, tie_y + 0.15)
    tcl.paint("via1", vss_x - 0.1, tie_y - 0.1, vss_x + 0.1, tie_y + 0.1)
    tcl.paint("m2", vss_x - 0.2, tie_y - 0.2, vss_x + 0.2, tie_y + 0.2)
    tcl.paint("via2", vss_x - 0.1, tie_y - 0.1, vss_x + 0.1, tie_y + 0.1)
    tcl.paint("m3", vss_x - 0.5, tie_y - 0.3, vss_x + 0.5, oy)

    # vdac and vss trunks under the pairs
    x_first = min(stubs) - 0.3
    tcl.label("vdac", "m3", x_first, vdac_y - 0.15, ox + high[2], vdac_y + 0.15, port=5)
    tcl.label("vss", "m3", x_first, vss_y - 0.3, vss_x + 0.5, vss_y + 0.3, port=2)

    tcl.lines += [
        "select top cell",
        "save dac",
        "gds write dac_magic.gds",
        "quit -noprompt",
    ]
    path = os.path.join(BUILD, "dac.tcl")
    tcl.write(path)
    run_magic(path, BUILD)
    return grid


PORTS = ["vdd", "vss", "vbp", "vcp", "vdac"] + [f"b{i}" for i in range(12)] + [f"b{i}_n" for i in range(12)]


def port_index(name):
    return PORTS.index(name) + 1


def add_extblock():
    """Magic writes rppd without EXTBlock, which the kit's DRC and LVS decks need."""
    layout = db.Layout()
    layout.read(os.path.join(BUILD, "dac_magic.gds"))
    psd = layout.layer(14, 0)
    polyres = layout.layer(128, 0)
    extblock = layout.layer(111, 0)
    for cell in layout.each_cell():
        resistors = db.Region(cell.shapes(polyres))
        if resistors.is_empty():
            continue
        implant = db.Region(cell.shapes(psd)).interacting(resistors)
        cell.shapes(extblock).insert(implant)
    layout.write(os.path.join(BUILD, "dac.gds"))


# extraction for simulation

def extract():
    tcl = Tcl()
    tcl.lines += [
        "crashbackups stop",
        "drc off",
        "gds read dac.gds",
        "load dac",
        "flatten dac_flat",
        "load dac_flat",
        "select top cell",
        "extract do local",
        "extract no resistance",
        "extract do aliases",
        "extract all",
        "ext2spice lvs",
        "ext2spice hierarchy off",
        "ext2spice subcircuit top on",
        "ext2spice cthresh 0",
        "ext2spice -o dac_flat.spice",
        "quit -noprompt",
    ]
    path = os.path.join(BUILD, "extract.tcl")
    tcl.write(path)
    run_magic(path, BUILD)
    with open(os.path.join(BUILD, "dac_flat.spice")) as handle:
        text = handle.read().replace("\n+", " ")
    devices, capacitors = [], []
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].startswith("X"):
            params = dict(word.split("=") for word in words if "=" in word)
            nets = [word for word in words[1:] if "=" not in word]
            devices.append((nets[:-1], nets[-1], params))
        elif words[0].startswith("C"):
            capacitors.append((words[1], words[2], value(words[3])))
    return devices, capacitors


def value(text):
    scale = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    if text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text)


def merged_netlist(devices, capacitors):
    """One device a schematic device: bits 0 to 6 keep their units apart, every
    other source, cascode and switch has its fingers merged."""
    # junction areas: Magic lumps a node's area on one finger, so spread it by width
    totals = defaultdict(lambda: [0.0, 0.0, 0.0])
    mos = []
    for nets, model, params in devices:
        if len(set(nets)) == 1:
            continue
        if model != "sg13_lv_pmos":
            mos.append((nets, model, params))
            continue
        width = value(params["w"].rstrip("u") + "u")
        drain, gate, source, bulk = nets
        for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            total = totals[net]
            total[0] += value(params[area])
            total[1] += value(params[perimeter])
            total[2] += width
        mos.append((nets, model, params))

    groups = defaultdict(list)
    for nets, model, params in mos:
        if model == "rppd":
            groups[("XRL", model, tuple(nets))].append(params)
            continue
        drain, gate, source, bulk = nets
        first, second = sorted((drain, source))
        if gate == "vbp" and "vdd" in (drain, source):
            name = "XMs" + (second if first == "vdd" else first)[1:]
        elif gate == "vcp":
            name = "XMc" + (drain if drain.startswith("c") else source)[1:]
        elif "vdac" in (drain, source):
            name = "XMon" + bulk[1:]
        else:
            name = "XMoff" + bulk[1:]
        groups[(name, model, (first, gate, second, bulk) if first != "vdd" else (second, gate, first, bulk))].append(params)

    lines = []
    for (name, model, nets), members in sorted(groups.items()):
        if model == "rppd":
            params = members[0]
            lines.append(f"{name} {' '.join(nets)} rppd w={params['w']} l={params['l']} b=0")
            continue
        length = members[0]["l"]
        finger = value(members[0]["w"].rstrip("u") + "u")
        drain, gate, source, bulk = nets
        share = {net: totals[net] for net in (drain, source)}

        def junction(net, width):
            area, perimeter, total = share[net]
            return area * width / total, perimeter * width / total

        units = [(f"{name}_{i}", finger) for i in range(len(members))]
        if not (name.startswith("XMs") and name[3:] in SMALL_BITS):
            units = [(name, finger * len(members))]
        for unit, width in units:
            ad, pd = junction(drain, width)
            as_, ps = junction(source, width)
            fingers = round(width / finger)
            lines.append(
                f"{unit} {drain} {gate} {source} {bulk} {model} w={width * 1e6:.6g}u l={length} "
                f"ng={fingers} ad={ad:.4g} pd={pd:.4g} as={as_:.4g} ps={ps:.4g}")

    nets = {net for line in lines for net in line.split()[1:5]} | set(PORTS)
    kept = defaultdict(float)
    for first, second, farads in capacitors:
        if first in nets and second in nets and first != second:
            kept[tuple(sorted((first, second)))] += farads
    for index, ((first, second), farads) in enumerate(sorted(kept.items())):
        lines.append(f"C{index} {first} {second} {farads * 1e15:.4g}f")
    return lines, sum(kept.values()), sum(farads for _, _, farads in capacitors)


def write_extracted(lines, kept, total):
    path = os.path.join(BUILD, "dac_extracted.spice")
    with open(path, "w") as handle:
        handle.write("* dac from build/dac/dac.gds, extracted by magic, capacitance only,\n")
        handle.write(f"* fingers merged per schematic device, {kept * 1e15:.1f} of {total * 1e15:.1f} fF kept\n")
        handle.write(".subckt dac " + " ".join(PORTS) + "\n")
        handle.write("\n".join(lines) + "\n.ends\n")
    print(f"dac_extracted.spice: {sum(1 for l in lines if l.startswith('X'))} devices, "
          f"{kept * 1e15:.1f} of {total * 1e15:.1f} fF")


def check_schematic():
    """Stop when the cascode or switch table no longer matches the schematic."""
    sizes = {}
    with open(os.path.join(ROOT, "spice/dac.spice")) as handle:
        for line in handle:
            found = re.match(r"XM(c|on|off)(\w+) .* w=([\d.]+)u l=([\d.]+)u ng=(\d+)", line)
            if found:
                kind, net, width, length, fingers = found.groups()
                sizes[(kind, net)] = (float(width), float(length), int(fingers))
    wrong = []
    for (kind, net), size in sizes.items():
        table = CASCODE if kind == "c" else SWITCH
        if table[net] != size:
            wrong.append(f"XM{kind}{net} is w={size[0]}u l={size[1]}u ng={size[2]} in spice/dac.spice")
    if wrong:
        sys.exit("layout/dac_layout.py needs its size table updated: " + "; ".join(wrong))


def main():
    check_schematic()
    os.makedirs(BUILD, exist_ok=True)
    devices = generate_devices()
    draw(devices)
    add_extblock()
    write_extracted(*merged_netlist(*extract()))


if __name__ == "__main__":
    main()
