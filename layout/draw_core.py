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
    "via3": (70, 44), "met4": (71, 20),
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
VIA3_PAD     = 0.50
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


def mim(width, length):
    """Kit MIM capacitor on metal 3, one unit."""
    return ("sky130_fd_pr__cap_mim_m3_1", {"w": width, "l": length})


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

    def via3(self, x, y):
        x, y = snap(x), snap(y)
        self.box("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        for layer in ("met3", "met4"):
            self.box(layer, x - VIA3_PAD / 2, y - VIA3_PAD / 2, x + VIA3_PAD / 2, y + VIA3_PAD / 2)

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
            # the first contact is snapped, so that a strip whose middle is off
            # the grid keeps its contacts a whole pitch apart
            first = snap((middle.x if horizontal else middle.y) - (count - 1) * pitch / 2)
            for k in range(count):
                along = first + k * pitch
                x, y = (along, middle.y) if horizontal else (middle.x, along)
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
# meltot_input_stage
# ==============================================================================

INPUT_STAGE_DEVICES = {
    "plvt_w24_l2_nf40":    mos("pfet_01v8_lvt", 24, 2, 40),
    "plvt_w30_l0p35_nf16": mos("pfet_01v8_lvt", 30, 0.35, 16),
    "plvt_w16_l2_nf4":     mos("pfet_01v8_lvt", 16, 2, 4),
    "plvt_w8_l2":          mos("pfet_01v8_lvt", 8, 2),
    "plvt_w20_l0p5_nf8":   mos("pfet_01v8_lvt", 20, 0.5, 8),
    "plvt_w12_l0p5_nf2":   mos("pfet_01v8_lvt", 12, 0.5, 2),
    "plvt_w12_l0p5":       mos("pfet_01v8_lvt", 12, 0.5),
    "nlvt_w15_l0p5_nf2":   mos("nfet_01v8_lvt", 15, 0.5, 2),
    "nlvt_w15_l0p15_nf4":  mos("nfet_01v8_lvt", 15, 0.15, 4),
    "nlvt_w12_l0p5_nf4":   mos("nfet_01v8_lvt", 12, 0.5, 4),
    "nlvt_w12_l0p5":       mos("nfet_01v8_lvt", 12, 0.5),
    "nfet_w16_l2_nf6":     mos("nfet_01v8", 16, 2, 6),
    "nfet_w16_l2_nf5":     mos("nfet_01v8", 16, 2, 5),
    "nfet_w1_l4":          mos("nfet_01v8", 1, 4),
    "rhpo_0p69_l4p5":      resistor_array("res_high_po_0p69", 4.5, 1),
    "rhpo_0p69_l1":        resistor_array("res_high_po_0p69", 1, 1),
    "rhpo_1p41_l5p3":      resistor_array("res_high_po_1p41", 5.3, 1),
    "mim_15p5":            mim(15.5, 15.5),
}

# mirror row left to right (m: xmmst unit, t: xmtc unit, d: dummy)
MIRROR_ROW   = "dmtmtmtmtmtmtmtmtd"
MIRROR_PITCH = 2.4
WELL_SPACE   = 1.5     # wells on different nets
MIM_PITCH    = (17.36, 16.4)
DEVICE_GAP   = 1.0


def bar(c, devices):
    """met1 bar over the gate contacts of the given devices."""
    box = db.DBox()
    for device in devices:
        box += device.gate
    return c.box("met1", box.left, box.bottom, box.right, box.top)


def drop(c, strips, y):
    """met1 from each strip down (or up) to a rail at y."""
    for strip in strips:
        c.box("met1", strip.left, y, strip.right, strip.bottom if y < strip.bottom else strip.top)


def track(c, y, strips, ends=()):
    """met2 track at y with a via1 on each strip."""
    xs = [x_of(strip) for strip in strips] + list(ends)
    for strip in strips:
        c.via1(x_of(strip), y)
    return c.hwire("met2", y, min(xs), max(xs), M2_WIRE)


def draw_input_stage(c):
    y_n = 1.0
    y_well = 20.2
    y_p = snap(y_well + WELL_OVER + TAP_WIDTH + TAP_GAP)
    y_rail = snap(y_well + WELL_OVER + TAP_WIDTH / 2)
    y_in = 18.4
    y_sub = 17.95
    dummies = []

    # --------------------------------------------------------------------------
    # Miller capacitor: four MIM units, bottom plates on boost
    # --------------------------------------------------------------------------
    y_mim = snap(y_well + 0.4)
    caps = [c.place("mim_15p5", col * MIM_PITCH[0], y_mim + row * MIM_PITCH[1], anchor="bbox")
            for row in range(2) for col in range(2)]
    array = db.DBox()
    for cap in caps:
        array += cap.bbox
    c.box("met3", array.left, array.bottom, array.right, array.top)
    plates = [max((shape.dbox.transformed(cap.trans) for shape in cap.cell.shapes(c.index["met4"]).each()),
                  key=lambda box: box.width()) for cap in caps]

    # top plates: columns joined, then down to the bz bar under the array
    y_bz = snap(y_mim - 1.5)
    for col in range(2):
        lower, upper = plates[col], plates[2 + col]
        c.box("met4", lower.left, y_bz - 0.2, lower.left + 1.5, upper.bottom + 1.0)

    # --------------------------------------------------------------------------
    # NMOS row, booster: load resistor, sink, tail, pair with dummies
    # --------------------------------------------------------------------------
    rbos = c.place("rhpo_1p41_l5p3", 1.0, y_n, anchor="bbox")
    rbz = c.place("rhpo_0p69_l1", rbos.bbox.right + 1.0, 6.0, anchor="bbox")
    sink = c.place("nfet_w16_l2_nf5", rbz.bbox.right + DEVICE_GAP, y_n)
    tail = c.place("nfet_w16_l2_nf6", sink.diff.right + DEVICE_GAP, y_n)
    pair = []
    x = tail.diff.right + DEVICE_GAP
    for kind in "dabd":
        unit = c.place("nlvt_w12_l0p5" if kind == "d" else "nlvt_w12_l0p5_nf4", x, y_n)
        pair.append((kind, unit))
        x = unit.diff.right + 0.6
    pair_in, pair_ref = pair[1][1], pair[2][1]
    booster_n = db.DBox()
    for device in [sink, tail] + [unit for _, unit in pair]:
        booster_n += device.diff
    c.around("nsdm", booster_n, IMPLANT_OVER)
    pair_box = pair[0][1].diff + pair[-1][1].diff
    c.around("lvtn", pair_box, 0.18)

    # sources and dummies to vss
    drop(c, sink.sd[0::2] + tail.sd[0::2], 0.0)
    for kind, unit in pair:
        if kind == "d":
            fill = c.dummy(unit)
            c.box("met1", fill.left, 0.0, fill.right, fill.bottom)
            dummies.append(fill)
    rbos_low, rbos_high = sorted(rbos.met1, key=y_of)
    c.box("met1", rbos_low.left, 0.0, rbos_low.right, rbos_low.top)

    # nbf bar over sink and tail
    nbf = bar(c, [sink, tail])
    c.label("nbf", "met1", nbf.left + 0.3, y_of(nbf))

    # btail, bdio, bout tracks over the pair
    rbz_low, rbz_high = sorted(rbz.met1, key=y_of)
    y_btail, y_bdio, y_bout_n = y_n + 1.5, y_n + 5.0, snap(y_of(rbz_low))
    track(c, y_btail, tail.sd[1::2] + pair_in.sd[0::2] + pair_ref.sd[0::2])
    bdio_n = track(c, y_bdio, pair_in.sd[1::2])
    bout_n = track(c, y_bout_n, pair_ref.sd[1::2])

    # boost: sink drains and the resistor, up to the bottom plates
    y_boost_n = snap(y_of(rbos_high))
    c.via1(x_of(rbos_high), y_boost_n)
    track(c, y_boost_n, sink.sd[1::2], [x_of(rbos_high)])
    x_boost = snap(x_of(sink.diff))
    c.via2(x_boost, y_boost_n)
    c.vwire("met3", x_boost, y_boost_n, y_mim + 1.0, M3_WIRE)

    # in and vreg gate bars
    in_bar, vreg_bar = bar(c, [pair_in]), bar(c, [pair_ref])
    c.label("vreg", "met1", x_of(vreg_bar), y_of(vreg_bar))

    # Miller zero resistor: bz up to the top plates on met4
    x_bz = snap(x_of(rbz_high))
    c.stack(x_bz, y_of(rbz_high))
    c.via3(x_bz, y_of(rbz_high))
    c.vwire("met4", x_bz, y_of(rbz_high), y_bz, 0.6)
    c.hwire("met4", y_bz, plates[0].left + 0.5, plates[1].left + 1.0, 0.6)

    # --------------------------------------------------------------------------
    # Well A: output stage and mirror load of the booster
    # --------------------------------------------------------------------------
    well_a = snap(array.right + 1.6)
    stage = c.place("plvt_w20_l0p5_nf8", well_a + WELL_OVER + TAP_WIDTH + TAP_GAP, y_p)
    booster_load = []
    x = stage.diff.right + 2.0
    for kind in "dabd":
        unit = c.place("plvt_w12_l0p5" if kind == "d" else "plvt_w12_l0p5_nf2", x, y_p)
        booster_load.append((kind, unit))
        x = unit.diff.right + 0.6
    diode, mirror_out = booster_load[1][1], booster_load[2][1]
    gate_top = max(device.gate.top for device in [stage] + [unit for _, unit in booster_load])
    ring_a = c.tap_ring(db.DBox(well_a + WELL_OVER + TAP_WIDTH, y_p - TAP_GAP,
                                snap(booster_load[-1][1].diff.right + TAP_GAP), snap(gate_top + 0.5)), "n")
    rail_a = ring_a[0]
    well_a_right = snap(ring_a[3].right + WELL_OVER - (RAIL_WIDTH - TAP_WIDTH) / 2)
    c.box("nwell", well_a, y_well, well_a_right, ring_a[1].top + WELL_OVER - (RAIL_WIDTH - TAP_WIDTH) / 2)
    devices_a = stage.diff + booster_load[-1][1].diff
    c.around("psdm", devices_a, IMPLANT_OVER)
    c.around("lvtn", devices_a, 0.18)

    drop(c, stage.sd[0::2] + diode.sd[0::2] + mirror_out.sd[0::2], y_of(rail_a))
    for kind, unit in booster_load:
        if kind == "d":
            fill = c.dummy(unit)
            c.box("met1", fill.left, y_of(rail_a), fill.right, fill.bottom)

    # boost: stage drains on met3 into the bottom plates
    y_boost_p = y_p + 1.5
    for strip in stage.sd[1::2]:
        c.stack(x_of(strip), y_boost_p)
    c.hwire("met3", y_boost_p, array.right - 1.0, x_of(stage.sd[-2]), M3_WIRE)
    c.label("boost", "met3", x_of(stage.sd[1]), y_boost_p)

    # bdio: diode, shared gate, down to the pair on met3
    booster_load_bar = bar(c, [diode, mirror_out])
    c.box("met1", diode.sd[1].left, diode.sd[1].top - 0.2, diode.sd[1].right, booster_load_bar.top)
    x_bdio = x_of(diode.sd[1])
    y_bdio_p = y_p + 3.0
    c.stack(x_bdio, y_bdio_p)
    c.via2(x_bdio, y_bdio)
    c.hwire("met2", y_bdio, x_of(bdio_n), x_bdio, M2_WIRE)
    c.vwire("met3", x_bdio, y_bdio, y_bdio_p, M3_WIRE)

    # bout: mirror output, stage gate, pair and zero resistor on one spine beside the stage
    y_bout_p = y_p + 6.0
    stage_bar = bar(c, [stage])
    x_stage_gate = x_of(stage.sd[4])
    x_bout = snap(stage.diff.right + 1.0)
    c.via1(x_of(mirror_out.sd[1]), y_bout_p)
    c.hwire("met2", y_bout_p, x_stage_gate, x_of(mirror_out.sd[1]), M2_WIRE)
    c.via1(x_stage_gate, y_of(stage_bar), across=True)
    c.vwire("met2", x_stage_gate, y_bout_p, y_of(stage_bar), M2_WIRE)
    c.hwire("met2", y_bout_n, x_bout, x_of(bout_n), M2_WIRE)
    c.stack(x_of(rbz_low), y_bout_n)
    c.hwire("met3", y_bout_n, x_of(rbz_low), x_bout, M3_WIRE)
    for y in (y_bout_n, y_bout_p):
        c.via2(x_bout, y)
    c.vwire("met3", x_bout, y_bout_n, y_bout_p, M3_WIRE)

    # --------------------------------------------------------------------------
    # Common gate in its own well, ringed by its tap on in
    # --------------------------------------------------------------------------
    well_cg = snap(well_a_right + WELL_SPACE)
    x_cg = snap(well_cg + WELL_OVER + TAP_WIDTH + TAP_GAP)
    common_gate = c.place("plvt_w30_l0p35_nf16", x_cg, y_p)
    inner = db.DBox(common_gate.diff.left - TAP_GAP, common_gate.diff.bottom - TAP_GAP,
                    common_gate.diff.right + TAP_GAP, snap(common_gate.gate.top + 0.5))
    ring = c.tap_ring(inner, "n")
    well_cg_right = snap(inner.right + TAP_WIDTH + WELL_OVER)
    c.box("nwell", well_cg, inner.bottom - TAP_WIDTH - WELL_OVER, well_cg_right, inner.top + TAP_WIDTH + WELL_OVER)
    c.around("psdm", common_gate.diff, IMPLANT_OVER)
    c.around("lvtn", common_gate.diff, 0.18)
    drop(c, common_gate.sd[0::2], inner.bottom)
    cg_bar = bar(c, [common_gate])
    c.label("cg", "met1", x_of(cg_bar), y_of(cg_bar))

    # --------------------------------------------------------------------------
    # Mirror row under the common gate: master and copy interleaved
    # --------------------------------------------------------------------------
    x = snap(well_cg + 0.5)
    mirror = []
    for kind in MIRROR_ROW:
        mirror.append((kind, c.place("nlvt_w15_l0p5_nf2", x, y_n)))
        x += MIRROR_PITCH
    cascode = c.place("nlvt_w15_l0p15_nf4", mirror[-1][1].diff.right + 0.8, y_n)
    x_ncas = snap(cascode.diff.right + 0.5)
    cascode_diode = c.place("nfet_w1_l4", x_ncas + 0.6, y_n)
    right_n = db.DBox()
    for _, unit in mirror:
        right_n += unit.diff
    right_n += cascode.diff
    c.around("lvtn", right_n, 0.18)
    right_n += cascode_diode.diff
    c.around("nsdm", right_n, IMPLANT_OVER)

    masters = [unit for kind, unit in mirror if kind == "m"]
    copies = [unit for kind, unit in mirror if kind == "t"]
    for kind, unit in mirror:
        if kind == "d":
            fill = c.dummy(unit)
            c.box("met1", fill.left, 0.0, fill.right, fill.bottom)
            dummies.append(fill)
        else:
            drop(c, unit.sd[0::2], 0.0)
    mg_bar = bar(c, masters + copies)
    for unit in masters:
        c.box("met1", unit.sd[1].left, unit.sd[1].top - 0.2, unit.sd[1].right, mg_bar.top)
    c.label("mg", "met1", x_of(mg_bar), y_of(mg_bar))

    # tcd and vt
    y_tcd = y_n + 7.5
    track(c, y_tcd, [unit.sd[1] for unit in copies] + cascode.sd[0::2])

    # mg: common-gate drains down to the mirror bar
    y_mg = y_p + 1.0
    drains = common_gate.sd[1::2]
    track(c, y_mg, drains)
    for strip in drains[1::3]:
        c.vwire("met2", x_of(strip), y_of(mg_bar), y_mg, M2_WIRE)
        c.via1(x_of(strip), y_of(mg_bar), across=True)

    # ncas: cascode gates top and bottom, joined beside it, and the bias diode
    upper = [gate for gate in cascode.gates if y_of(gate) > y_of(cascode.diff)]
    lower = [gate for gate in cascode.gates if y_of(gate) < y_of(cascode.diff)]
    for gates in (upper, lower):
        c.box("met1", gates[0].left, gates[0].bottom, x_ncas + M1_WIRE / 2, gates[0].top)
    c.box("met1", x_ncas - M1_WIRE / 2, lower[0].bottom, x_ncas + M1_WIRE / 2, upper[0].top)
    diode_gate = cascode_diode.gates[0]
    c.box("met1", x_ncas, diode_gate.bottom, diode_gate.right, diode_gate.top)
    c.box("met1", cascode_diode.sd[0].left, cascode_diode.sd[0].top - 0.1, cascode_diode.sd[0].right, diode_gate.top)
    drop(c, cascode_diode.sd[1:], 0.0)

    # timing load resistor, vt at its lower end
    timing_load = c.place("rhpo_0p69_l4p5", cascode_diode.diff.right + DEVICE_GAP, 6.5, anchor="bbox")
    rt_low, rt_high = sorted(timing_load.met1, key=y_of)
    y_vt = snap(y_of(rt_low))
    track(c, y_vt, cascode.sd[1::2], [x_of(rt_low)])
    c.via1(x_of(rt_low), y_vt)
    c.label("vt", "met2", x_of(rt_low), y_vt)

    # --------------------------------------------------------------------------
    # Well B: fixed timing load, cascode bias source, bias source
    # --------------------------------------------------------------------------
    well_b = snap(well_cg_right + WELL_SPACE)
    # bias source in two halves of 24 um fingers: the rail and the top strip
    # of the ring reach every part of them within 15 um, so no tap strip
    # splits them
    top = snap(y_p + 24)
    fixed_load = c.place("plvt_w16_l2_nf4", well_b + WELL_OVER + TAP_WIDTH + TAP_GAP, top - 16)
    cascode_source = c.place("plvt_w8_l2", fixed_load.diff.right + 1.6, top - 8)
    bias_left = c.place("plvt_w24_l2_nf40", cascode_source.diff.right + 1.6, y_p)
    bias_right = c.place("plvt_w24_l2_nf40", bias_left.diff.right + DEVICE_GAP, y_p)
    ring_b = c.tap_ring(db.DBox(well_b + WELL_OVER + TAP_WIDTH, y_p - TAP_GAP,
                                snap(bias_right.diff.right + TAP_GAP), snap(bias_left.gate.top + 0.5)), "n")
    rail_b = ring_b[0]
    well_b_right = snap(ring_b[3].right + WELL_OVER - (RAIL_WIDTH - TAP_WIDTH) / 2)
    c.box("nwell", well_b, y_well, well_b_right, ring_b[1].top + WELL_OVER - (RAIL_WIDTH - TAP_WIDTH) / 2)
    for first, last in ((fixed_load, cascode_source), (bias_left, bias_right)):
        box = first.diff + last.diff
        c.around("psdm", box, IMPLANT_OVER)
        c.around("lvtn", box, 0.18)
    drop(c, fixed_load.sd[0::2] + cascode_source.sd[:1] + bias_left.sd[0::2] + bias_right.sd[0::2], y_of(rail_b))
    c.label("vdd", "met1", well_b_right - 1.0, y_of(rail_b))

    pbf = bar(c, [fixed_load])
    c.label("pbf", "met1", x_of(pbf), y_of(pbf))
    pbs = bar(c, [bias_left, bias_right])
    c.label("pbs", "met1", x_of(pbs), y_of(pbs))
    cascode_source_gate = cascode_source.gates[0]
    c.label("pb", "met1", x_of(cascode_source_gate), y_of(cascode_source_gate))

    # in: common-gate sources and ring, bias source drains, over the loads on
    # met3, booster input
    y_in_p = y_p + 15.0
    left_side, right_side = ring[2], ring[3]
    track(c, y_in_p, common_gate.sd[0::2], [x_of(left_side), x_of(right_side)])
    c.via1(x_of(left_side), y_in_p)
    c.via1(x_of(right_side), y_in_p)
    x_bias_in = x_of(bias_left.sd[1])
    c.via2(x_of(right_side), y_in_p)
    c.stack(x_bias_in, y_in_p)
    c.hwire("met3", y_in_p, x_of(right_side), x_bias_in, M3_WIRE)
    track(c, y_in_p, bias_left.sd[1::2] + bias_right.sd[1::2])
    x_in = snap(x_of(in_bar) + 0.3)
    c.via1(x_in, y_of(in_bar), across=True)
    c.vwire("met2", x_in, y_of(in_bar), y_in, M2_WIRE)
    c.hwire("met2", y_in, x_in, x_of(left_side), M2_WIRE)
    c.vwire("met2", x_of(left_side), y_in, inner.bottom + 0.6, M2_WIRE)
    c.via1(x_of(left_side), inner.bottom + 0.6)
    c.label("in", "met2", x_in + 2.0, y_in)

    # vt: cascode to the fixed load on met3
    y_vt_p = fixed_load.diff.bottom + 3.0
    x_vt = snap(x_of(cascode.diff))
    for strip in fixed_load.sd[1::2]:
        c.stack(x_of(strip), y_vt_p)
    c.via2(x_vt, y_vt)
    c.spine([(x_vt, y_vt), (x_vt, y_vt_p), (x_of(fixed_load.sd[1]), y_vt_p)])

    # ncas from the cascode bias source down to the channel
    y_ncas = y_in
    y_cascode_source = cascode_source.diff.bottom + 1.0
    c.via1(x_of(cascode_source.sd[1]), y_cascode_source)
    c.vwire("met2", x_of(cascode_source.sd[1]), y_cascode_source, y_ncas, M2_WIRE)
    c.hwire("met2", y_ncas, x_ncas, x_of(cascode_source.sd[1]), M2_WIRE)
    c.vwire("met2", x_ncas, y_of(upper[0]), y_ncas, M2_WIRE)
    c.via1(x_ncas, y_of(upper[0]), across=True)

    # vdd: timing resistor and the link between the wells
    x_rt = x_of(rt_high)
    c.stack(x_rt, y_of(rt_high))
    c.stack(x_rt, y_of(rail_b))
    c.vwire("met3", x_rt, y_of(rt_high), y_of(rail_b), M3_WIRE)
    x_link_a = snap(well_a_right - 0.6)
    x_link_b = snap(well_b + 0.6)
    c.stack(x_link_a, y_of(rail_a))
    c.stack(x_link_b, y_of(rail_b))
    c.hwire("met3", y_of(rail_a), x_link_a, x_link_b, M3_WIRE)

    # --------------------------------------------------------------------------
    # vss: rail along the bottom, substrate strip over the NMOS row
    # --------------------------------------------------------------------------
    right_edge = snap(well_b_right)
    c.tap_strip(0.0, -TAP_WIDTH / 2, right_edge, TAP_WIDTH / 2, "p")
    strip = c.tap_strip(0.0, y_sub - TAP_WIDTH / 2, right_edge, y_sub + TAP_WIDTH / 2, "p")
    for x in (RAIL_WIDTH / 2, right_edge - RAIL_WIDTH / 2):
        c.vwire("met1", x, 0.0, y_of(strip), RAIL_WIDTH)
    for unit in dummies:
        c.box("met1", unit.left, unit.top, unit.right, y_of(strip))
    c.label("vss", "met1", RAIL_WIDTH / 2, 1.0)


# ==============================================================================
# Blocks and output
# ==============================================================================

BLOCKS = {
    "meltot_timing_disc": (TIMING_DISC_DEVICES, draw_timing_disc),
    "meltot_input_stage": (INPUT_STAGE_DEVICES, draw_input_stage),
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
    parser.add_argument("--png", metavar="FOLDER", help="also render each block to FOLDER/BLOCK_layout.png")
    parser.add_argument("blocks", nargs="*", default=list(BLOCKS), help="blocks to draw")
    args = parser.parse_args()
    folder = Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)
    for name in args.blocks:
        gds = build(name, folder)
        print(f"draw_core: wrote {gds}")
        if args.png:
            png = Path(args.png) / f"{name.removeprefix('meltot_')}_layout.png"
            render(gds, png)
            print(f"draw_core: wrote {png}")


if __name__ == "__main__":
    main()
