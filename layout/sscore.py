#!/usr/bin/env python3
"""Layout of the sampling core (sscore), written to build/layout/sscore.gds."""

import os
import subprocess
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BUILD = os.path.join(ROOT, "build", "layout")

# Sizes, one row a schematic device (spice/isoinv.spice, sampler.spice, tiacp.spice).
# MOSFET: (device, w, l, m, units, fingers). The netlist's w * m is split into
# units drawn apart, each with that many fingers.
# Resistor: (device, w, l, segments). Long bodies are cut into equal straight
# segments in series, so the drawn length adds up to the netlist's l.
# MIM: (device, w, l, m), m units of w x l.
SIZES = {
    # isolation inverter, drawn twice
    "xrin": ("res_high_po_0p35", 0.35, 40, 1),
    "xcin": ("cap_mim_m3_1", 2, 2, 1),
    "xcf": ("cap_mim_m3_1", 2, 2, 2),
    "xrf": ("res_high_po_0p35", 0.35, 107, 4),
    "xn": ("nfet_01v8_lvt", 1.7, 0.15, 1, 1, 1),
    "xp": ("pfet_01v8_lvt", 2.8, 0.35, 1, 1, 1),
    # sampler, per side
    "xrp": ("res_high_po_0p69", 0.69, 5.2, 1),
    "xnp": ("nfet_01v8_lvt", 8, 0.15, 1, 2, 1),
    "xpp": ("pfet_01v8_lvt", 8, 0.35, 1, 1, 2),
    "xchp_a": ("cap_mim_m3_1", 4.9, 4.9, 1),
    # transconductor
    "xrb": ("res_high_po_0p35", 0.35, 355, 8),
    "xnb": ("nfet_01v8_lvt", 2, 2, 1, 1, 1),
    "xt1": ("nfet_01v8_lvt", 2, 2, 9, 1, 9),
    "xbt": ("nfet_01v8_lvt", 2, 2, 6, 1, 6),
    "xm1": ("nfet_01v8_lvt", 12, 0.5, 1, 4, 1),
    "xrd": ("res_high_po_0p69", 0.69, 30, 1),
    "xp1": ("pfet_01v8_lvt", 12, 2, 1, 1, 2),
    "xpi": ("pfet_01v8", 0.84, 0.15, 1, 1, 1),
    "xni": ("nfet_01v8", 0.42, 0.15, 1, 1, 1),
    "xsn": ("nfet_01v8_lvt", 1, 0.15, 1, 1, 1),
    "xsp": ("pfet_01v8_lvt", 2, 0.35, 1, 1, 1),
    "xb1": ("nfet_01v8_lvt", 8, 0.5, 1, 1, 2),
    "xb3": ("pfet_01v8_lvt", 4, 1, 1, 1, 1),
    "xcd": ("cap_mim_m3_1", 7, 7, 1),
}

# Generator settings beyond the defaults. The degeneration resistor lies on its
# side under the tails, so its guard ring gets metal on one side only.
EXTRA = {"xrd": {"viagr": 0}}

# Devices that share a size with a row above
SAME = {"xt2": "xt1", "xm2": "xm1", "xp2": "xp1", "xpd": "xpi", "xnd": "xni",
        "xdn": "xsn", "xdp": "xsp", "xb2": "xb1", "xb4": "xb3",
        "xnn": "xnp", "xpn": "xpp", "xrn": "xrp",
        "xchp_b": "xchp_a", "xchn_a": "xchp_a", "xchn_b": "xchp_a"}

# Layers (GDS layer, datatype)
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44),
    "met4": (71, 20), "capm": (89, 44), "boundary": (235, 4),
}
LABELS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
PINS = {"met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}


def snap(value):
    return round(value / 0.005) * 0.005


def templates():
    """Magic's generator call for every cell that the core uses."""
    cells = {}
    for name, size in SIZES.items():
        device = size[0]
        if device.startswith(("nfet", "pfet")):
            _, w, l, m, units, fingers = size
            params = {"w": snap(w * m / (units * fingers)), "l": l, "nf": fingers,
                      "botc": 0, "viagl": 100, "viagr": 100}
        elif device.startswith("res"):
            _, w, l, segments = size
            params = {"l": snap(l / segments), "nx": segments, "viagl": 100, "viagr": 100}
        else:
            _, w, l, m = size
            params = {"w": w, "l": l}
        params.update(EXTRA.get(name, {}))
        cells["d_" + name] = ("sky130_fd_pr__" + device, params)
    return cells


def draw_devices():
    """Has Magic draw each device cell into build/layout/cells."""
    folder = os.path.join(BUILD, "cells")
    os.makedirs(folder, exist_ok=True)
    # Magic's load would add to a cell saved by an earlier run
    for name in os.listdir(folder):
        os.remove(os.path.join(folder, name))
    lines = ["cd " + folder]
    for cell, (device, params) in templates().items():
        lines.append("load " + cell)
        lines.append(f"set p [sky130::{device}_defaults]")
        for key, value in params.items():
            lines.append(f"dict set p {key} {value}")
        lines.append(f"sky130::{device}_draw $p")
        lines.append("save " + cell)
        lines.append(f"gds write {cell}.gds")
    lines.append("quit -noprompt")
    script = os.path.join(folder, "devices.tcl")
    with open(script, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    rcfile = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "magic", "sky130A.magicrc")
    with open(os.path.join(folder, "magic.log"), "w") as log:
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rcfile, script],
                       cwd=folder, stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, check=True)
    return folder


class Template:
    """A device cell and the metal it offers for wiring, in its own coordinates."""

    def __init__(self, layout, name):
        self.cell = layout.cell(name)
        self.box = self.cell.dbbox()

        def boxes(layer):
            index = layout.find_layer(*LAYERS[layer])
            if index is None:
                return []
            return [shape.dbbox() for shape in self.cell.shapes(index).each()]

        diff = boxes("diff")
        capm = boxes("capm")
        self.strips, self.gates, self.ring, self.top_ends, self.bottom_ends = [], [], [], [], []
        self.plate = self.plate_bottom = None
        if capm:
            self.plate = next(b for b in boxes("met4") if b.overlaps(capm[0]))
            self.plate_bottom = boxes("met3")[0]
            return
        for box in boxes("met1"):
            center = box.center()
            if diff and diff[0].left <= center.x <= diff[0].right:
                if diff[0].bottom < center.y < diff[0].top:
                    self.strips.append(box)
                elif center.y > diff[0].top:
                    self.gates.append(box)
                else:
                    # Magic staggers gate contacts of short multi-finger gates
                    raise ValueError(name + ": gate contact below the channel, draw it as units")
            elif diff or box.height() > 0.8 * self.box.height():
                self.ring.append(box)
            elif center.y > 0:
                self.top_ends.append(box)
            else:
                self.bottom_ends.append(box)


class Device:
    """A placed template; its pins are in the top cell's coordinates."""

    def __init__(self, top, template, x, y, mirror=False, rotate=False):
        if rotate:
            trans = db.DCplxTrans(1, 90, mirror, x, y)
        else:
            trans = db.DCplxTrans(1, 0, False, x, y) * db.DCplxTrans(db.DTrans.M90 if mirror else db.DTrans.R0)
        top.insert(db.DCellInstArray(template.cell.cell_index(), trans))

        def move(boxes):
            return sorted((trans * b for b in boxes), key=lambda b: (b.center().x, b.center().y))

        self.box = trans * template.box
        self.strips = move(template.strips)
        self.gates = move(template.gates)
        self.ring = move(template.ring)
        self.top_ends = move(template.top_ends)
        self.bottom_ends = move(template.bottom_ends)
        self.plate = trans * template.plate if template.plate else None
        self.plate_bottom = trans * template.plate_bottom if template.plate_bottom else None


class Canvas:
    """Shapes of the top cell, with the via stacks that join the metals."""

    def __init__(self, layout, top):
        self.layout = layout
        self.top = top

    def rect(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*LAYERS[layer])
        self.top.shapes(index).insert(db.DBox(snap(min(x1, x2)), snap(min(y1, y2)),
                                              snap(max(x1, x2)), snap(max(y1, y2))))

    def around(self, layer, x, y, half_x, half_y=None):
        half_y = half_x if half_y is None else half_y
        self.rect(layer, x - half_x, y - half_y, x + half_x, y + half_y)

    def via1(self, x, y):
        self.around("via1", x, y, 0.075)
        self.around("met1", x, y, 0.13, 0.165)
        self.around("met2", x, y, 0.165, 0.15)

    def via2(self, x, y):
        self.around("via2", x, y, 0.1)
        self.around("met2", x, y, 0.2, 0.15)
        self.around("met3", x, y, 0.2)

    def via3(self, x, y):
        self.around("via3", x, y, 0.1)
        self.around("met3", x, y, 0.25)
        self.around("met4", x, y, 0.25)

    def label(self, layer, text, x, y):
        self.top.shapes(self.layout.layer(*LABELS[layer])).insert(db.DText(text, snap(x), snap(y)))
        index = self.layout.layer(*PINS[layer])
        self.top.shapes(index).insert(db.DBox(snap(x - 0.1), snap(y - 0.1), snap(x + 0.1), snap(y + 0.1)))


TRACK_PITCH = 0.6
TRACK_WIDTH = 0.3


class Channel:
    """Horizontal met2 tracks between two rows, one a net."""

    def __init__(self, canvas, top, nets):
        self.canvas = canvas
        self.top = top
        self.y = {net: top - 0.6 - i * TRACK_PITCH for i, net in enumerate(nets)}
        self.bottom = top - 1.2 - (len(nets) - 1) * TRACK_PITCH
        self.span = {}
        self.vias = {}

    def reach(self, net, x):
        low, high = self.span.get(net, (x, x))
        self.span[net] = (min(low, x), max(high, x))

    def drop(self, net, pin, width=0.26):
        """Vertical met1 from a pin to the net's track, with its via."""
        x = pin.center().x
        y = self.y[net]
        if y < pin.bottom:
            self.canvas.rect("met1", x - width / 2, y - 0.165, x + width / 2, pin.top)
        else:
            self.canvas.rect("met1", x - width / 2, pin.bottom, x + width / 2, y + 0.165)
        near = [other for other in self.vias.get(net, []) if abs(other - x) < 0.5]
        if near:
            # a via this close would overlap the last one, so the stub joins it on met1
            self.canvas.rect("met1", min(x, near[0]) - 0.13, y - 0.165, max(x, near[0]) + 0.13, y + 0.165)
            return
        self.canvas.via1(x, y)
        self.vias.setdefault(net, []).append(x)
        self.reach(net, x)

    def draw(self):
        for net, (low, high) in self.span.items():
            y = self.y[net]
            self.canvas.rect("met2", low - 0.3, y - TRACK_WIDTH / 2, high + 0.3, y + TRACK_WIDTH / 2)


def riser(canvas, net, x, *channels):
    """Vertical met3 joining a net's tracks in several channels."""
    ys = [channel.y[net] for channel in channels]
    canvas.rect("met3", x - 0.2, min(ys) - 0.2, x + 0.2, max(ys) + 0.2)
    for channel in channels:
        canvas.via2(x, channel.y[net])
        channel.reach(net, x)


def outward(boxes, side):
    """Pins ordered from the axis outwards on the given side (-1 left, +1 right)."""
    return sorted(boxes, key=lambda box: side * box.center().x)


def wire_mos(device, side, upper, lower, gate, pattern, ring):
    """Gates to the channel above, strips and guard ring to the one below.
    pattern gives the strips' nets from the axis outwards, repeated as needed."""
    canvas = upper.canvas
    gates = device.gates
    left = min(box.left for box in gates)
    right = max(box.right for box in gates)
    canvas.rect("met1", left, gates[0].bottom, right, gates[0].top)
    upper.drop(gate, db.DBox((left + right) / 2 - 0.13, gates[0].bottom, (left + right) / 2 + 0.13, gates[0].top))
    for index, strip in enumerate(outward(device.strips, side)):
        lower.drop(pattern[index % len(pattern)], strip)
    for strip in device.ring:
        lower.drop(ring, strip)


def chain(canvas, device, even=False):
    """Joins a resistor's segments in series; returns its two free ends."""
    count = len(device.top_ends)
    if even and count % 2:
        raise ValueError("both ends must come out at the bottom: give an even number of segments")
    for index in range(count - 1):
        ends = device.top_ends if index % 2 == 0 else device.bottom_ends
        first, second = ends[index], ends[index + 1]
        low = first.top - 0.5 if index % 2 == 0 else first.bottom
        canvas.rect("met1", first.left, low, second.right, low + 0.5)
    last = device.bottom_ends[-1] if count % 2 == 0 else device.top_ends[-1]
    return device.bottom_ends[0], last


def plate_exit(canvas, device, side, reach, y=None):
    """Takes a MIM's top plate (met4) out past its own bottom plate to a via3 pad;
    returns the pad's centre on met3."""
    plate = device.plate
    y = plate.center().y if y is None else y
    edge = plate.left if side < 0 else plate.right
    x = (device.box.left - reach) if side < 0 else (device.box.right + reach)
    canvas.rect("met4", edge, y - 0.4, x, y + 0.4)
    canvas.via3(x, y)
    return x, y


def met3_to(canvas, channel, net, x, y):
    """Vertical met3 from a point to a net's track."""
    track = channel.y[net]
    canvas.rect("met3", x - 0.2, min(y, track) - 0.2, x + 0.2, max(y, track) + 0.2)
    canvas.via2(x, track)
    channel.reach(net, x)


def build():
    folder = draw_devices()
    layout = db.Layout()
    layout.dbu = 0.001
    for cell in templates():
        layout.read(os.path.join(folder, cell + ".gds"))
    kit = {name: Template(layout, "d_" + name) for name in SIZES}
    kit.update({name: kit[same] for name, same in SAME.items()})
    top = layout.create_cell("sscore")
    canvas = Canvas(layout, top)

    def place(name, x, top_y, mirror=False):
        return Device(top, kit[name], x, top_y - kit[name].box.top, mirror)

    def row(names, side, cursor, top_y, gaps):
        """Places devices outwards from the axis; returns them and the new cursor."""
        devices = []
        for name, gap in zip(names, gaps):
            size = SIZES[SAME.get(name, name)]
            units = size[4] if len(size) == 6 else 1
            width = kit[name].box.width()
            for _ in range(units):
                if gap is None:
                    # share the guard ring with the device before: their taps and wells overlap
                    outer = max(abs(strip.center().x) for strip in devices[-1].ring)
                    x = side * (outer + abs(kit[name].ring[0].center().x))
                else:
                    x = side * (cursor + gap + width / 2)
                devices.append(place(name, x, top_y, side > 0))
                cursor = abs(x) + width / 2
        return devices, cursor

    # isolation inverter resistors and the bias resistor
    ch_top = Channel(canvas, 0, ["vco_p", "vco_n"])
    top_a = ch_top.bottom - 0.3
    bias = place("xrb", 0, top_a)
    row_a = {}
    for side in (-1, 1):
        row_a[side], _ = row(["xrf", "xrin"], side, kit["xrb"].box.width() / 2, top_a, [0.5, 0.5])
    bottom_a = min(device.box.bottom for device in [bias] + row_a[-1] + row_a[1])

    ch_ab = Channel(canvas, bottom_a - 0.3,
                    ["vss", "vdd", "nb", "a_p", "a_n", "x_p", "x_n", "bufp", "bufn", "ck", "ckb"])
    first, last = chain(canvas, bias, even=True)
    ch_ab.drop("nb", first)
    ch_ab.drop("vdd", last)
    for strip in bias.ring:
        ch_ab.drop("vss", strip)
    for side, suffix in ((-1, "_p"), (1, "_n")):
        feedback, series = row_a[side]
        ch_top.drop("vco" + suffix, series.top_ends[0])
        ch_ab.drop("a" + suffix, series.bottom_ends[0])
        inner, outer = outward(chain(canvas, feedback, even=True), side)
        ch_ab.drop("buf" + suffix[1], inner)
        ch_ab.drop("x" + suffix, outer)
        for strip in series.ring + feedback.ring:
            ch_ab.drop("vss", strip)

    # sampler, hold-cap quad on the axis
    top_b = ch_ab.bottom - 0.3
    hold = kit["xchp_a"].box
    quad_gap = 0.6
    upper_y = top_b - hold.height() / 2
    lower_y = upper_y - hold.height() - quad_gap
    quad = {
        "holdp_a": Device(top, kit["xchp_a"], -hold.width() / 2, upper_y),
        "holdn_a": Device(top, kit["xchp_a"], hold.width() / 2, upper_y, True),
        "holdn_b": Device(top, kit["xchp_a"], -hold.width() / 2, lower_y),
        "holdp_b": Device(top, kit["xchp_a"], hold.width() / 2, lower_y, True),
    }
    quad_bottom = lower_y - hold.height() / 2
    canvas.rect("met3", -hold.width(), quad_bottom, hold.width(), top_b)
    # the bottom plates' met4 straps meet on the axis, so they are drawn as one
    strap = quad["holdp_a"].box.right - 0.5
    canvas.rect("met4", -0.5, quad_bottom + 0.06, 0.5, top_b - 0.06)

    rows_b = {}
    for side, suffix in ((-1, "p"), (1, "n")):
        cursor = hold.width() + 3.2
        switches, cursor = row(["xpp", "xnp", "xrp"], side, cursor, top_b, [0.5, 1.5, 0.5])
        rows_b[side] = {"pmos": switches[0], "nmos": switches[1:-1], "series": switches[-1]}
        # input and feedback MIM units stacked, bottom plates joined (node x)
        units = ["xcin"] * SIZES["xcin"][3] + ["xcf"] * SIZES["xcf"][3]
        unit = kit["xcin"].box
        x = side * (cursor + 0.5 + unit.width() / 2)
        stack = [Device(top, kit[name], x, top_b - unit.height() / 2 - k * (unit.height() + 0.6), side > 0)
                 for k, name in enumerate(units)]
        stack_bottom = stack[-1].box.bottom
        canvas.rect("met3", x - unit.width() / 2, stack_bottom, x + unit.width() / 2, top_b)
        cursor += 0.5 + unit.width() + 3.2
        inverter, cursor = row(["xp", "xn"], side, cursor, top_b, [0.5, 1.5])
        rows_b[side].update(stack=stack, inverter=inverter)
    bottom_b = min(device.box.bottom for parts in rows_b.values()
                   for part in parts.values() for device in (part if isinstance(part, list) else [part]))
    bottom_b = min(bottom_b, quad_bottom)

    ch_bc = Channel(canvas, bottom_b - 0.3,
                    ["vss", "vdd", "bufp", "bufn", "ap", "an", "holdp", "holdn",
                     "d1", "bm", "pulse", "pulseb", "pulsed"])

    for name, side in (("holdp_a", -1), ("holdn_b", -1), ("holdn_a", 1), ("holdp_b", 1)):
        reach = 2.4 if name.endswith("_a") else 1.6
        x, y = plate_exit(canvas, quad[name], side, reach)
        met3_to(canvas, ch_bc, name[:5], x, y)
    met3_to(canvas, ch_bc, "vss", 0, quad_bottom)

    for side, suffix in ((-1, "p"), (1, "n")):
        pmos, nmos, series = rows_b[side]["pmos"], rows_b[side]["nmos"], rows_b[side]["series"]
        stack = rows_b[side]["stack"]
        inverter_p, inverter_n = rows_b[side]["inverter"]
        wire_mos(pmos, side, ch_ab, ch_bc, "ckb", ["a" + suffix, "hold" + suffix], "vdd")
        for unit in nmos:
            wire_mos(unit, side, ch_ab, ch_bc, "ck", ["a" + suffix, "hold" + suffix], "vss")
        ch_ab.drop("buf" + suffix, series.top_ends[0])
        ch_bc.drop("a" + suffix, series.bottom_ends[0])
        for strip in series.ring:
            ch_bc.drop("vss", strip)
        for device, name in zip(stack, ["xcin"] * SIZES["xcin"][3] + ["xcf"] * SIZES["xcf"][3]):
            net, reach = ("a_" + suffix, 1.6) if name == "xcin" else ("buf" + suffix, 2.4)
            x, y = plate_exit(canvas, device, side, reach)
            met3_to(canvas, ch_ab, net, x, y)
        met3_to(canvas, ch_ab, "x_" + suffix, stack[0].box.center().x, stack[0].box.top)
        wire_mos(inverter_p, side, ch_ab, ch_bc, "x_" + suffix, ["buf" + suffix, "vdd"], "vdd")
        wire_mos(inverter_n, side, ch_ab, ch_bc, "x_" + suffix, ["buf" + suffix, "vss"], "vss")
        riser(canvas, "buf" + suffix, inverter_p.box.center().x, ch_ab, ch_bc)

    # transconductor PMOS: mirror pair on the axis, follower, switches, pulse buffers
    top_c = ch_bc.bottom - 0.3
    # Only twins share a guard ring. Unequal cells would put the ring contacts out of step,
    # so they keep the well spacing instead.
    offset = abs(kit["xp1"].ring[0].center().x)
    mirror_p = place("xp1", -offset, top_c)
    mirror_n = place("xp2", offset, top_c, True)
    right_c, _ = row(["xb4", "xb3", "xdp", "xsp", "xpd", "xpi"], 1, mirror_n.box.right, top_c,
                     [1.4, None, 1.4, None, 1.4, None])
    bottom_c = min(device.box.bottom for device in [mirror_p, mirror_n] + right_c)

    ch_cd = Channel(canvas, bottom_c - 0.3,
                    ["vdd", "d1", "out", "bm", "vctrl", "pulseb", "pulsed", "dummy",
                     "pulse", "holdp", "holdn", "vss", "nb"])
    wire_mos(mirror_p, -1, ch_bc, ch_cd, "d1", ["vdd", "d1"], "vdd")
    wire_mos(mirror_n, 1, ch_bc, ch_cd, "d1", ["vdd", "out"], "vdd")
    follower_n, follower_p, dummy_p, switch_p, delay_p, buffer_p = right_c
    wire_mos(follower_n, 1, ch_bc, ch_cd, "bm", ["dummy", "vdd"], "vdd")
    wire_mos(follower_p, 1, ch_bc, ch_cd, "bm", ["bm", "vdd"], "vdd")
    wire_mos(dummy_p, 1, ch_bc, ch_cd, "pulsed", ["out", "dummy"], "vdd")
    wire_mos(switch_p, 1, ch_bc, ch_cd, "pulseb", ["out", "vctrl"], "vdd")
    wire_mos(delay_p, 1, ch_bc, ch_cd, "pulseb", ["pulsed", "vdd"], "vdd")
    wire_mos(buffer_p, 1, ch_bc, ch_cd, "pulse", ["pulseb", "vdd"], "vdd")

    # transconductor NMOS: interdigitated input pair with end dummies
    top_d = ch_cd.bottom - 0.3
    units = SIZES["xm1"][4]
    half = ["xm1" if k % 2 == 0 else "xm2" for k in range(units)]
    order = ["dummy"] + half + half[::-1] + ["dummy"]
    pitch = 2 * abs(kit["xm1"].ring[0].center().x)
    pair = []
    for k, role in enumerate(order):
        x = (k - (len(order) - 1) / 2) * pitch
        pair.append((role, place("xm1", x, top_d)))
    pair_edge = len(order) * pitch / 2 + 0.2
    left_d, _ = row(["xnb", "xbt"], -1, pair_edge, top_d, [0.5, 0.5])
    right_d, _ = row(["xsn", "xdn", "xb1", "xb2", "xnd", "xni"], 1, pair_edge, top_d, [0.5] * 6)
    bottom_d = min(device.box.bottom for device in [unit for _, unit in pair] + left_d + right_d)

    ch_de = Channel(canvas, bottom_d - 0.3,
                    ["vss", "d1", "out", "s1", "s2", "vctrl", "dummy", "bm", "bs",
                     "pulseb", "pulsed", "nb"])
    roles = {"xm1": ("holdp", ["s1", "d1"]), "xm2": ("holdn", ["s2", "out"]),
             "dummy": ("vss", ["vss", "vss"])}
    for role, unit in pair:
        gate, pattern = roles[role]
        wire_mos(unit, 1, ch_cd, ch_de, gate, pattern, "vss")
    diode, bias_tail = left_d
    wire_mos(diode, -1, ch_cd, ch_de, "nb", ["nb", "vss"], "vss")
    wire_mos(bias_tail, -1, ch_cd, ch_de, "nb", ["bs", "vss"], "vss")
    switch_n, dummy_n, follower_in, follower_dummy, delay_n, buffer_n = right_d
    wire_mos(switch_n, 1, ch_cd, ch_de, "pulsed", ["out", "vctrl"], "vss")
    wire_mos(dummy_n, 1, ch_cd, ch_de, "pulseb", ["out", "dummy"], "vss")
    wire_mos(follower_in, 1, ch_cd, ch_de, "vctrl", ["bs", "bm"], "vss")
    wire_mos(follower_dummy, 1, ch_cd, ch_de, "dummy", ["bs", "dummy"], "vss")
    wire_mos(delay_n, 1, ch_cd, ch_de, "pulseb", ["pulsed", "vss"], "vss")
    wire_mos(buffer_n, 1, ch_cd, ch_de, "pulse", ["pulseb", "vss"], "vss")

    # tails, a mirrored pair about the axis
    top_e = ch_de.bottom - 0.3
    tail = kit["xt1"].box.width()
    tail_p = place("xt1", -(1.0 + tail / 2), top_e)
    tail_n = place("xt2", 1.0 + tail / 2, top_e, True)
    bottom_e = min(tail_p.box.bottom, tail_n.box.bottom)

    ch_ef = Channel(canvas, bottom_e - 0.3, ["vss", "s1", "s2", "dummy"])
    wire_mos(tail_p, -1, ch_de, ch_ef, "nb", ["s1", "vss"], "vss")
    wire_mos(tail_n, 1, ch_de, ch_ef, "nb", ["s2", "vss"], "vss")

    # degeneration resistor on its side, follower cap
    top_f = ch_ef.bottom - 0.3
    degeneration = Device(top, kit["xrd"], 0, top_f - kit["xrd"].box.width() / 2, rotate=True)
    cap_width = kit["xcd"].box.width()
    follower_cap = place("xcd", degeneration.box.right + 0.5 + cap_width / 2, top_f, True)
    bottom_f = min(degeneration.box.bottom, follower_cap.box.bottom)

    ch_bottom = Channel(canvas, bottom_f - 0.3, ["vss"])
    ch_ef.drop("s1", degeneration.top_ends[0])
    ch_ef.drop("s2", degeneration.bottom_ends[0])
    for strip in degeneration.ring:
        ch_bottom.drop("vss", strip)
    x, y = plate_exit(canvas, follower_cap, 1, 1.6)
    met3_to(canvas, ch_ef, "dummy", x, y)
    met3_to(canvas, ch_bottom, "vss", follower_cap.box.center().x, follower_cap.plate_bottom.bottom)

    # risers between channels
    left = min(ch.span[net][0] for ch in (ch_ab, ch_bc, ch_cd, ch_de, ch_ef) for net in ch.span) - 1.0
    right = max(ch.span[net][1] for ch in (ch_ab, ch_bc, ch_cd, ch_de, ch_ef) for net in ch.span) + 1.0
    right = max(right, x + 1.0)
    riser(canvas, "vss", left, ch_ab, ch_bc, ch_cd, ch_de, ch_ef, ch_bottom)
    riser(canvas, "nb", left - 0.8, ch_ab, ch_cd, ch_de)
    riser(canvas, "vdd", right, ch_ab, ch_bc, ch_cd)
    riser(canvas, "dummy", right + 0.8, ch_cd, ch_de, ch_ef)
    riser(canvas, "holdp", -3.0, ch_bc, ch_cd)
    riser(canvas, "holdn", 3.0, ch_bc, ch_cd)
    riser(canvas, "d1", -1.2, ch_bc, ch_cd, ch_de)
    riser(canvas, "out", 1.2, ch_cd, ch_de)
    riser(canvas, "bm", follower_p.box.center().x, ch_bc, ch_cd, ch_de)
    riser(canvas, "pulse", buffer_p.box.center().x, ch_bc, ch_cd)
    riser(canvas, "pulseb", delay_p.box.center().x, ch_bc, ch_cd, ch_de)
    riser(canvas, "pulsed", dummy_p.box.center().x, ch_bc, ch_cd, ch_de)
    riser(canvas, "vctrl", switch_p.box.center().x, ch_cd, ch_de)
    riser(canvas, "s1", -0.5, ch_de, ch_ef)
    riser(canvas, "s2", 0.5, ch_de, ch_ef)

    for channel in (ch_top, ch_ab, ch_bc, ch_cd, ch_de, ch_ef, ch_bottom):
        channel.draw()

    # ports
    for net, channel in (("vco_p", ch_top), ("vco_n", ch_top), ("vdd", ch_ab), ("vss", ch_ab),
                         ("ck", ch_ab), ("ckb", ch_ab), ("pulse", ch_bc), ("vctrl", ch_cd)):
        canvas.label("met2", net, channel.span[net][0], channel.y[net])

    layout.write(os.path.join(BUILD, "sscore.gds"))
    return layout


if __name__ == "__main__":
    build()
    sys.exit(0)
