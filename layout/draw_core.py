#!/usr/bin/env python3
# ==============================================================================
# draw_core.py  Layout of the meltot core from kit device cells
# ==============================================================================

import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent

# ------------------------------------------------------------------------------
# Layers and rules
# ------------------------------------------------------------------------------

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
    "met1_pin": (68, 16), "met2_pin": (69, 16), "met3_pin": (70, 16),
}

GRID         = 0.005
TAP_WIDTH    = 0.41    # licon 0.17 and 0.12 of tap either side
LICON_PITCH  = 0.34
MCON_PITCH   = 0.36
RAIL_WIDTH   = 0.60    # met1 over a tap strip
IMPLANT_OVER = 0.125
WELL_OVER    = 0.18
VIA1_PAD     = (0.26, 0.32)    # 0.055 and 0.085 enclosure of a 0.15 via
VIA2_PAD     = 0.40
M1_WIRE      = 0.23
M2_WIRE      = 0.32
M3_WIRE      = 0.40


def snap(value):
    return round(round(value / GRID) * GRID, 4)


# ------------------------------------------------------------------------------
# Device cells from Magic
# ------------------------------------------------------------------------------

MAGIC_PROC = """\
proc draw {name device params} {
    load $name -force
    box 0 0 0 0
    set p [dict merge [sky130::${device}_defaults] $params]
    set p [sky130::${device}_check $p]
    sky130::${device}_draw $p
    save $name
    gds write $name.gds
}
"""


def mos(device, width, length, fingers=1):
    """Kit MOS device without its own guard ring, gate contacts on top only."""
    return (f"sky130_fd_pr__{device}",
            {"w": width, "l": length, "nf": fingers, "guard": 0, "topc": 1, "botc": 0})


def resistor_array(device, length, count):
    """Parallel kit resistor strips without a guard ring."""
    return (f"sky130_fd_pr__{device}", {"l": length, "nx": count, "guard": 0})


def generate_devices(devices, folder):
    """Draws each device in its own GDS file with Magic in batch mode."""
    # Magic loads an old .mag of the same name and draws over it, so the
    # folder starts empty.
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    lines = [MAGIC_PROC]
    for name, (device, params) in devices.items():
        values = " ".join(f"{key} {value}" for key, value in params.items())
        lines.append(f"draw {name} {device} [dict create {values}]")
    lines.append("quit -noprompt")
    (folder / "draw.tcl").write_text("\n".join(lines) + "\n")
    rcfile = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/magic/sky130A.magicrc"
    with open(folder / "magic.log", "w") as log:
        status = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), "draw.tcl"],
                                cwd=folder, stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    missing = [name for name in devices if not (folder / f"{name}.gds").exists()]
    if status.returncode != 0 or missing:
        sys.exit(f"draw_core: Magic failed to draw {missing or 'the devices'}; see {folder / 'magic.log'}")
    return {name: folder / f"{name}.gds" for name in devices}


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

class Placed:
    """A device instance and its terminals in the coordinates of the block."""

    def __init__(self, canvas, cell, trans):
        self.cell = cell
        self.trans = trans
        boxes = {name: [] for name in ("diff", "met1")}
        for name in boxes:
            for shape in cell.shapes(canvas.index[name]).each():
                boxes[name].append(shape.dbox.transformed(trans))
        self.diff = boxes["diff"][0] if boxes["diff"] else None
        self.bbox = cell.dbbox().transformed(trans)
        if self.diff is not None:
            inside = [box for box in boxes["met1"] if self.diff.top >= box.center().y >= self.diff.bottom]
            self.sd = sorted(inside, key=lambda box: box.center().x)
            self.gates = sorted([box for box in boxes["met1"] if box not in inside],
                                key=lambda box: box.center().x)
        else:
            self.met1 = boxes["met1"]

    @property
    def gate(self):
        """The gate contacts as one box; fingers are joined by a met1 bar."""
        box = db.DBox()
        for gate in self.gates:
            box += gate
        return box


class Canvas:
    def __init__(self, layout, cell, device_cells):
        self.layout = layout
        self.cell = cell
        self.device_cells = device_cells
        self.index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}

    # shapes
    def box(self, layer, x0, y0, x1, y1):
        box = db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
        self.cell.shapes(self.index[layer]).insert(box)
        return box

    def around(self, layer, box, margin):
        return self.box(layer, box.left - margin, box.bottom - margin, box.right + margin, box.top + margin)

    def hwire(self, layer, y, x0, x1, width):
        return self.box(layer, min(x0, x1) - width / 2, y - width / 2, max(x0, x1) + width / 2, y + width / 2)

    def vwire(self, layer, x, y0, y1, width):
        return self.box(layer, x - width / 2, min(y0, y1) - width / 2, x + width / 2, max(y0, y1) + width / 2)

    def label(self, net, layer, x, y):
        """Port label and pin shape on the metal under (x, y)."""
        pin = layer + "_pin"
        self.box(pin, x - 0.07, y - 0.07, x + 0.07, y + 0.07)
        text = db.DText(net, db.DTrans(db.DVector(snap(x), snap(y))))
        self.cell.shapes(self.index[pin]).insert(text)

    # vias
    def via1(self, x, y, across=False):
        """via1 with pads; across=True turns the pads for a horizontal gate strip."""
        x, y = snap(x), snap(y)
        width, height = VIA1_PAD if not across else VIA1_PAD[::-1]
        self.box("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        for layer in ("met1", "met2"):
            self.box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def via2(self, x, y):
        x, y = snap(x), snap(y)
        self.box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        for layer in ("met2", "met3"):
            self.box(layer, x - VIA2_PAD / 2, y - VIA2_PAD / 2, x + VIA2_PAD / 2, y + VIA2_PAD / 2)

    def stack(self, x, y, across=False):
        self.via1(x, y, across)
        self.via2(x, y)

    def spine(self, points):
        """met3 route through the given corners."""
        for (x0, y0), (x1, y1) in zip(points, points[1:]):
            if x0 == x1:
                self.vwire("met3", x0, y0, y1, M3_WIRE)
            else:
                self.hwire("met3", y0, x0, x1, M3_WIRE)

    # taps
    def tap_strip(self, x0, y0, x1, y1, kind):
        """Substrate (kind "p") or well (kind "n") tap with licon, li, mcon and met1."""
        tap = self.box("tap", x0, y0, x1, y1)
        self.around("psdm" if kind == "p" else "nsdm", tap, IMPLANT_OVER)
        horizontal = tap.width() >= tap.height()
        length = tap.width() if horizontal else tap.height()
        middle = tap.center()

        def row(layer, pitch, size, margin):
            count = int((length - 2 * margin - size) // pitch) + 1
            start = -(count - 1) * pitch / 2
            for k in range(count):
                offset = start + k * pitch
                x, y = (middle.x + offset, middle.y) if horizontal else (middle.x, middle.y + offset)
                self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

        row("licon", LICON_PITCH, 0.17, 0.12)
        row("mcon", MCON_PITCH, 0.17, 0.2)
        if horizontal:
            self.box("li", tap.left + 0.04, middle.y - 0.085, tap.right - 0.04, middle.y + 0.085)
            return self.box("met1", tap.left, middle.y - RAIL_WIDTH / 2, tap.right, middle.y + RAIL_WIDTH / 2)
        self.box("li", middle.x - 0.085, tap.bottom + 0.04, middle.x + 0.085, tap.top - 0.04)
        return self.box("met1", middle.x - RAIL_WIDTH / 2, tap.bottom, middle.x + RAIL_WIDTH / 2, tap.top)

    def tap_ring(self, box, kind):
        """Four tap strips around box (the inner edge of the ring)."""
        w = TAP_WIDTH
        sides = [
            self.tap_strip(box.left - w, box.bottom - w, box.right + w, box.bottom, kind),
            self.tap_strip(box.left - w, box.top, box.right + w, box.top + w, kind),
            self.tap_strip(box.left - w, box.bottom, box.left, box.top, kind),
            self.tap_strip(box.right, box.bottom, box.right + w, box.top, kind),
        ]
        # li of the sides runs on into the corners
        for x in (box.left - w / 2, box.right + w / 2):
            self.box("li", x - 0.085, box.bottom - w / 2, x + 0.085, box.top + w / 2)
        return sides

    # devices
    def place(self, name, x, y, mirror=False, rotate=False, anchor="diff"):
        """Places a device with the lower left of its diffusion (or bbox) at (x, y)."""
        cell = self.device_cells[name]
        orient = db.DTrans.R90 if rotate else (db.DTrans.M0 if mirror else db.DTrans.R0)
        base = db.DTrans(orient, db.DVector(0, 0))
        probe = Placed(self, cell, base)
        ref = probe.diff if anchor == "diff" else probe.bbox
        trans = db.DTrans(orient, db.DVector(snap(x - ref.left), snap(y - ref.bottom)))
        self.cell.insert(db.DCellInstArray(cell.cell_index(), trans))
        return Placed(self, cell, trans)

    def dummy(self, device):
        """Ties gate, source and drain of a dummy together in met1."""
        box = db.DBox()
        for part in device.sd + device.gates:
            box += part
        return self.box("met1", box.left, box.bottom, box.right, box.top)


def load_devices(layout, files):
    cells = {}
    for name, path in files.items():
        source = db.Layout()
        source.read(str(path))
        cell = layout.create_cell(name)
        cell.copy_tree(source.cell(name))
        cells[name] = cell
    return cells


# ==============================================================================
# meltot_timing_disc
# ==============================================================================

TIMING_DISC_DEVICES = {
    "nlvt_w6_l1":       mos("nfet_01v8_lvt", 6, 1),
    "nlvt_w4_l0p5":     mos("nfet_01v8_lvt", 4, 0.5),
    "nfet_w8_l2_nf8":   mos("nfet_01v8", 8, 2, 8),
    "nfet_w8_l2_nf4":   mos("nfet_01v8", 8, 2, 4),
    "nfet_w8_l2_nf2":   mos("nfet_01v8", 8, 2, 2),
    "nfet_w1p6_l2":     mos("nfet_01v8", 1.6, 2),
    "nfet_w0p42_l0p15": mos("nfet_01v8", 0.42, 0.15),
    "nfet_w1_l0p15":    mos("nfet_01v8", 1, 0.15),
    "nfet_w2_l0p15":    mos("nfet_01v8", 2, 0.15),
    "plvt_w4_l0p5":     mos("pfet_01v8_lvt", 4, 0.5),
    "pfet_w2_l0p15":    mos("pfet_01v8", 2, 0.15),
    "pfet_w4_l0p15":    mos("pfet_01v8", 4, 0.15),
    "rhpo_0p69_l36_x4": resistor_array("res_high_po_0p69", 36, 4),
}

# input pair units left to right, lower and upper row (a: xmin, b: xmref, d: dummy)
PAIR_ROWS  = ("dabbad", "dbaabd")
PAIR_PITCH = 2.0
UNIT_PITCH = 1.8
TAP_GAP    = 0.55    # tap to diffusion
TRACK      = (0.5, 2.0, 3.5)    # met2 tracks over a row, from its edge away from the gates


def x_of(box):
    return box.center().x


def y_of(box):
    return box.center().y


def draw_timing_disc(c):
    # --------------------------------------------------------------------------
    # Bias row: current sources on nb, hysteresis switch, buffer NMOS
    # --------------------------------------------------------------------------
    y_bias = 0.75
    bias = {}
    x = 1.0
    for name, cell, gap in (("xmt1", "nfet_w8_l2_nf8", 1.0), ("xmt2", "nfet_w8_l2_nf4", 1.0),
                            ("xm3n", "nfet_w8_l2_nf2", 1.0), ("xmhi", "nfet_w1p6_l2", 1.0),
                            ("xmhs", "nfet_w0p42_l0p15", 1.0), ("xmb1n", "nfet_w1_l0p15", 1.6),
                            ("xmb2n", "nfet_w2_l0p15", 0.0)):
        bias[name] = c.place(cell, x, y_bias)
        x = bias[name].diff.right + gap
    right_edge = snap(bias["xmb2n"].diff.right + 1.0)
    c.tap_strip(0.0, -TAP_WIDTH / 2, right_edge, TAP_WIDTH / 2, "p")
    c.around("nsdm", db.DBox(bias["xmt1"].diff.left, y_bias, bias["xmb2n"].diff.right, y_bias + 8.0),
             IMPLANT_OVER)

    # sources down to the vss rail
    for name, device in bias.items():
        if name == "xmhs":
            continue
        for strip in (device.sd[0::2] if len(device.sd) > 2 else device.sd[:1]):
            c.box("met1", strip.left, 0.0, strip.right, strip.bottom)

    # nb gate bar
    hi_gate = bias["xmhi"].gate
    bar = c.box("met1", bias["xmt1"].gate.left, bias["xmt1"].gate.bottom, x_of(hi_gate) + 0.3,
                bias["xmt1"].gate.top)
    c.vwire("met1", x_of(hi_gate), y_of(hi_gate), y_of(bar), M1_WIRE)

    # tail1 and tail2
    y_tail = y_bias + 4.0
    for name in ("xmt1", "xmt2"):
        drains = bias[name].sd[1::2]
        for strip in drains:
            c.via1(x_of(strip), y_tail)
        c.hwire("met2", y_tail, x_of(drains[0]), x_of(drains[-1]), M2_WIRE)

    # hyst
    hyst_drain, hyst_source = bias["xmhi"].sd[1], bias["xmhs"].sd[0]
    c.box("met1", hyst_drain.left, hyst_source.bottom, hyst_source.right, hyst_source.top)

    # out3
    y_out3 = y_bias + 3.5
    x_out3_drain = x_of(bias["xm3n"].sd[1])
    b1_gate = bias["xmb1n"].gate
    c.via1(x_out3_drain, y_out3)
    c.vwire("met1", x_of(b1_gate), y_of(b1_gate), y_out3, M1_WIRE)
    c.via1(x_of(b1_gate), y_out3)
    c.hwire("met2", y_out3, x_out3_drain, x_of(b1_gate), M2_WIRE)

    # out4, on a spine between the two buffer devices
    x_out4 = snap((bias["xmb1n"].diff.right + bias["xmb2n"].diff.left) / 2)
    b1_drain, b2_gate = bias["xmb1n"].sd[1], bias["xmb2n"].gate
    c.via1(x_of(b1_drain), y_bias + 0.5)
    c.hwire("met2", y_bias + 0.5, x_of(b1_drain), x_out4, M2_WIRE)
    c.via2(x_out4, y_bias + 0.5)
    c.via1(x_of(b2_gate), y_of(b2_gate), across=True)
    c.hwire("met2", y_of(b2_gate), x_out4, x_of(b2_gate), M2_WIRE)
    c.via2(x_out4, y_of(b2_gate))

    # t_out
    x_tout = x_of(bias["xmb2n"].sd[1])
    c.stack(x_tout, y_bias + 1.0)
    hs_gate = bias["xmhs"].gate
    y_tout = y_bias + 2.9
    c.vwire("met1", x_of(hs_gate), y_of(hs_gate), y_tout, M1_WIRE)
    c.via1(x_of(hs_gate), y_tout)
    c.hwire("met2", y_tout, x_of(hs_gate), x_tout, M2_WIRE)
    c.via2(x_tout, y_tout)

    # out1b leaves under the row
    hs_drain = bias["xmhs"].sd[1]
    y_under = y_bias - 0.35
    c.via1(x_of(hs_drain), y_of(hs_drain))
    c.vwire("met2", x_of(hs_drain), y_of(hs_drain), y_under, M2_WIRE)

    # --------------------------------------------------------------------------
    # Pair ring: input pair in common centroid, second-stage pair
    # --------------------------------------------------------------------------
    ring_bottom = snap(bar.top + 0.5 + TAP_WIDTH)
    y_row = ring_bottom + TAP_GAP
    x_first = TAP_WIDTH + TAP_GAP
    rows = []
    for row, pattern in enumerate(PAIR_ROWS):
        if row == 0:
            units = [c.place("nlvt_w6_l1", x_first + k * PAIR_PITCH, y_row) for k in range(len(pattern))]
            y_vt = snap(units[0].gate.top + 0.4)
            y_vth = y_vt + 0.7
            y_upper = snap(y_vth + 0.4 + (units[0].gate.top - units[0].diff.top))
        else:
            units = [c.place("nlvt_w6_l1", x_first + k * PAIR_PITCH, y_upper, mirror=True)
                     for k in range(len(pattern))]
        rows.append(list(zip(pattern, units)))
    second = list(zip("dabd", [c.place("nlvt_w4_l0p5", rows[0][-1][1].diff.right + 0.8 + k * UNIT_PITCH, y_row)
                               for k in range(4)]))
    top_diff = rows[1][0][1].diff.top
    ring = db.DBox(TAP_WIDTH, ring_bottom, snap(second[-1][1].diff.right + TAP_GAP), snap(top_diff + TAP_GAP))
    c.tap_ring(ring, "p")
    devices = [unit for row in rows for _, unit in row] + [unit for _, unit in second]
    core = db.DBox()
    for unit in devices:
        core += unit.diff
    c.around("nsdm", core, IMPLANT_OVER)
    c.around("lvtn", core, 0.18)

    # rows: tail1 at the outer edge, then out1a, out1b nearest the gates
    x_out1b = snap(x_of(rows[0][-1][1].diff) - 0.4)
    x_out1a = snap(x_of(rows[0][-1][1].diff) + 0.4)
    x_tail1 = snap((x_of(rows[0][2][1].diff) + x_of(rows[0][3][1].diff)) / 2)
    track_y = {}
    landings = {y_vt: [], y_vth: []}
    for row, units in enumerate(rows):
        place = (lambda k: units[0][1].diff.bottom + TRACK[k]) if row == 0 else \
                (lambda k: units[0][1].diff.top - TRACK[k])
        ys = {"tail1": place(0), "out1a": place(1), "out1b": place(2)}
        track_y[row] = ys
        ends = {"tail1": [x_tail1], "out1a": [x_out1a], "out1b": [x_out1b]}
        for kind, unit in units:
            if kind == "d":
                edge = ring.bottom if row == 0 else ring.top
                fill = c.dummy(unit)
                c.box("met1", fill.left, edge, fill.right, fill.bottom if row == 0 else fill.top)
                continue
            net = "out1a" if kind == "a" else "out1b"
            c.via1(x_of(unit.sd[0]), ys["tail1"])
            c.via1(x_of(unit.sd[1]), ys[net])
            ends["tail1"].append(x_of(unit.sd[0]))
            ends[net].append(x_of(unit.sd[1]))
            # gate stubs: lower row left of centre, upper row right of it
            x_stub = x_of(unit.gate) + (-0.25 if row == 0 else 0.25)
            y_track = y_vt if kind == "a" else y_vth
            c.vwire("met1", x_stub, y_of(unit.gate), y_track, M1_WIRE)
            c.via1(x_stub, y_track)
            landings[y_track].append(x_stub)
        for net in ("tail1", "out1a", "out1b"):
            c.hwire("met2", ys[net], min(ends[net]), max(ends[net]), M2_WIRE)
        for net, x_spine in (("tail1", x_tail1), ("out1a", x_out1a), ("out1b", x_out1b)):
            c.via2(x_spine, ys[net])
    for y_track, stubs in landings.items():
        c.hwire("met2", y_track, 0.0, max(stubs), M2_WIRE)
    c.label("vt", "met2", 0.25, y_vt)
    c.label("vth_t", "met2", 0.25, y_vth)

    # second-stage pair: gates to the out1 spines, tracks on into the PMOS row
    x_tail2 = snap(second[-1][1].diff.right + 0.2)
    y_second = {"tail2": y_row + TRACK[0], "out2": y_row + TRACK[1], "mirror": y_row + TRACK[2]}
    for kind, unit in second:
        if kind == "d":
            fill = c.dummy(unit)
            c.box("met1", fill.left, ring.bottom, fill.right, fill.bottom)
            continue
        c.via1(x_of(unit.sd[0]), y_second["tail2"])
        c.via1(x_of(unit.sd[1]), y_second["out2" if kind == "a" else "mirror"])
        y_track, x_spine = (y_vt, x_out1a) if kind == "a" else (y_vth, x_out1b)
        c.vwire("met1", x_of(unit.gate), y_of(unit.gate), y_track, M1_WIRE)
        c.via1(x_of(unit.gate), y_track)
        c.hwire("met2", y_track, x_spine, x_of(unit.gate), M2_WIRE)
        c.via2(x_spine, y_track)
    c.hwire("met2", y_second["tail2"], x_of(second[1][1].sd[0]), x_tail2, M2_WIRE)
    c.via2(x_tail2, y_second["tail2"])

    # --------------------------------------------------------------------------
    # PMOS row beside the ring: mirror, output stage, buffer PMOS
    # --------------------------------------------------------------------------
    well_left = snap(ring.right + TAP_WIDTH + 1.0)
    x = well_left + WELL_OVER + TAP_GAP
    pmos = {}
    for name in ("dummy_left", "xm2d", "xm2m", "xm3p", "dummy_right"):
        pmos[name] = c.place("plvt_w4_l0p5", x, y_row)
        x += UNIT_PITCH
    for name, cell, under in (("xmb1p", "pfet_w2_l0p15", "xmb1n"), ("xmb2p", "pfet_w4_l0p15", "xmb2n")):
        pmos[name] = c.place(cell, bias[under].diff.left, y_row)
    vdd_rail = c.tap_strip(well_left + WELL_OVER, ring.bottom - TAP_WIDTH, right_edge - WELL_OVER,
                           ring.bottom, "n")
    gate_top = max(device.gate.top for device in pmos.values())
    c.box("nwell", well_left, ring.bottom - TAP_WIDTH - WELL_OVER, right_edge, gate_top + 0.3)
    matched, buffers = db.DBox(), db.DBox()
    for name, device in pmos.items():
        if name.startswith("xmb"):
            buffers += device.diff
        else:
            matched += device.diff
    c.around("lvtn", matched, 0.18)
    c.around("psdm", matched, IMPLANT_OVER)
    c.around("psdm", buffers, IMPLANT_OVER)
    c.label("vdd", "met1", right_edge - 1.0, y_of(vdd_rail))

    # sources and dummies down to the vdd rail
    for name, device in pmos.items():
        if name.startswith("dummy"):
            fill = c.dummy(device)
            c.box("met1", fill.left, ring.bottom - 0.1, fill.right, fill.bottom)
        else:
            strip = device.sd[0]
            c.box("met1", strip.left, ring.bottom - 0.1, strip.right, strip.bottom)

    # mirror: diode and shared gate; the track runs on from the second-stage pair
    diode, mirror_out, stage = pmos["xm2d"], pmos["xm2m"], pmos["xm3p"]
    c.box("met1", x_of(diode.gate), diode.sd[1].top - 0.2, diode.sd[1].right, diode.gate.top)
    c.box("met1", diode.gate.left, diode.gate.bottom, mirror_out.gate.right, diode.gate.top)
    c.via1(x_of(diode.sd[1]), y_second["mirror"])
    c.hwire("met2", y_second["mirror"], x_of(second[2][1].sd[1]), x_of(diode.sd[1]), M2_WIRE)

    # out2
    c.via1(x_of(mirror_out.sd[1]), y_second["out2"])
    c.via1(x_of(stage.gate), y_of(stage.gate), across=True)
    c.vwire("met2", x_of(stage.gate), y_second["out2"], y_of(stage.gate), M2_WIRE)
    c.hwire("met2", y_second["out2"], x_of(second[1][1].sd[1]), x_of(stage.gate), M2_WIRE)

    # out3: low track from the stage drain, gate of the first buffer from above
    buffer1, buffer2 = pmos["xmb1p"], pmos["xmb2p"]
    x_out3 = snap((x_out3_drain + x_of(b1_gate)) / 2)
    y_out3_low, y_out3_high = y_second["tail2"], snap(gate_top + 0.45)
    c.via1(x_of(stage.sd[1]), y_out3_low)
    c.hwire("met2", y_out3_low, x_of(stage.sd[1]), x_out3, M2_WIRE)
    c.via2(x_out3, y_out3_low)
    c.via2(x_out3, y_out3)
    c.vwire("met1", x_of(buffer1.gate), y_of(buffer1.gate), y_out3_high, M1_WIRE)
    c.via1(x_of(buffer1.gate), y_out3_high)
    c.hwire("met2", y_out3_high, x_out3, x_of(buffer1.gate), M2_WIRE)
    c.via2(x_out3, y_out3_high)

    # out4
    y_out4 = y_row + 1.0
    c.via1(x_of(buffer1.sd[1]), y_out4)
    c.hwire("met2", y_out4, x_of(buffer1.sd[1]), x_out4, M2_WIRE)
    c.via2(x_out4, y_out4)
    c.via1(x_of(buffer2.gate), y_of(buffer2.gate), across=True)
    c.hwire("met2", y_of(buffer2.gate), x_out4, x_of(buffer2.gate), M2_WIRE)
    c.via2(x_out4, y_of(buffer2.gate))

    # t_out
    c.stack(x_tout, y_row + 2.0)
    c.label("t_out", "met3", x_tout, y_row + 2.0)

    # --------------------------------------------------------------------------
    # Load resistors: dummy, xrla, xrlb, dummy
    # --------------------------------------------------------------------------
    res_gap = 0.3
    y_res = snap(ring.top + 2 * TAP_WIDTH + 1.6)
    loads = c.place("rhpo_0p69_l36_x4", TAP_WIDTH + res_gap, y_res + TAP_WIDTH + res_gap,
                    rotate=True, anchor="bbox")
    res_ring = loads.bbox.enlarged(res_gap, res_gap)
    c.tap_ring(res_ring, "p")
    c.around("psdm", res_ring, 0.0)
    outer = res_ring.enlarged(TAP_WIDTH, TAP_WIDTH)
    pads = sorted(loads.met1, key=lambda box: (round(y_of(box), 2), x_of(box)))
    strips = [pads[k:k + 2] for k in range(0, len(pads), 2)]
    for end in strips[0] + strips[-1]:
        if x_of(end) < x_of(outer):
            c.box("met1", res_ring.left - TAP_WIDTH / 2, end.bottom, end.right, end.top)
        else:
            c.box("met1", end.left, end.bottom, res_ring.right + TAP_WIDTH / 2, end.top)
    (a_left, a_right), (b_left, b_right) = strips[1], strips[2]

    # vdd ends down to the PMOS rail
    x_vdd = x_of(a_right)
    c.stack(x_vdd, y_of(a_right))
    c.stack(x_vdd, y_of(b_right))
    c.stack(x_vdd, y_of(vdd_rail))

    # out1 ends
    x_land_b = snap(a_left.left + 0.5)
    x_land_a = snap(x_land_b + 1.0)
    c.stack(x_land_a, y_of(a_left))
    c.stack(x_land_b, y_of(b_left))

    # --------------------------------------------------------------------------
    # Spines
    # --------------------------------------------------------------------------
    c.hwire("met2", y_tail, x_tail2, x_of(bias["xmt2"].sd[1]), M2_WIRE)
    c.via2(x_tail1, y_tail)
    c.via2(x_tail2, y_tail)
    c.spine([(x_tail1, y_tail), (x_tail1, track_y[1]["tail1"])])
    c.spine([(x_tail2, y_tail), (x_tail2, y_second["tail2"])])
    c.hwire("met2", y_under, x_out1b, x_of(hs_drain), M2_WIRE)
    c.via2(x_out1b, y_under)
    y_jog = snap(ring.top + TAP_WIDTH + 0.6)
    c.spine([(x_out1b, y_under), (x_out1b, y_jog), (x_land_b, y_jog), (x_land_b, y_of(b_left))])
    c.spine([(x_out1a, track_y[0]["out1a"]), (x_out1a, y_jog + 0.8), (x_land_a, y_jog + 0.8),
             (x_land_a, y_of(a_left))])
    c.spine([(x_out3, y_out3), (x_out3, y_out3_high)])
    c.spine([(x_out4, y_bias + 0.5), (x_out4, y_of(buffer2.gate))])
    c.spine([(x_tout, y_bias + 1.0), (x_tout, y_row + 2.0)])
    c.spine([(x_vdd, y_of(vdd_rail)), (x_vdd, y_of(b_right))])

    # --------------------------------------------------------------------------
    # vss strap and the remaining ports
    # --------------------------------------------------------------------------
    c.box("met1", TAP_WIDTH / 2 - RAIL_WIDTH / 2, 0.0, TAP_WIDTH / 2 + RAIL_WIDTH / 2, outer.bottom + 1.0)
    c.label("vss", "met1", TAP_WIDTH / 2, 1.0)
    c.label("nb", "met1", bar.left + 0.3, y_of(bar))
    c.box("met2", 0.0, y_bias + 6.0, 0.6, y_bias + 6.4)
    c.label("pb", "met2", 0.3, y_bias + 6.2)


# ==============================================================================
# Blocks and output
# ==============================================================================

BLOCKS = {
    "meltot_timing_disc": (TIMING_DISC_DEVICES, draw_timing_disc),
}


def build(name, folder):
    devices, draw = BLOCKS[name]
    layout = db.Layout()
    layout.dbu = 0.001
    files = generate_devices(devices, folder / "devices" / name)
    cells = load_devices(layout, files)
    top = layout.create_cell(name)
    draw(Canvas(layout, top, cells))
    path = folder / f"{name}.gds"
    layout.write(str(path))
    return path


def render(gds, png, width=800):
    """PNG of a block in the kit's layer colours, all levels flattened."""
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    box = view.cellview(0).layout().top_cell().dbbox().enlarged(1.0, 1.0)
    view.zoom_box(box)
    view.save_image(str(png), width, round(width * box.height() / box.width()))


def main():
    parser = argparse.ArgumentParser(description="Draws the meltot core blocks.")
    parser.add_argument("--out", default=str(ROOT / "build" / "layout"), help="output folder")
    parser.add_argument("--png", help="also render the timing discriminator to this PNG file")
    parser.add_argument("blocks", nargs="*", default=list(BLOCKS), help="blocks to draw")
    args = parser.parse_args()
    folder = Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)
    for name in args.blocks:
        gds = build(name, folder)
        print(f"draw_core: wrote {gds}")
        if args.png and name == "meltot_timing_disc":
            render(gds, args.png)
            print(f"draw_core: wrote {args.png}")


if __name__ == "__main__":
    main()
