#!/usr/bin/env python3
"""Layout of the sampling core (sscore), written to build/layout/sscore.gds."""

import itertools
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
    "xrin": ("res_high_po_0p35", 0.35, 14.2, 1),
    "xcin": ("cap_mim_m3_1", 2, 2, 2),
    "xcf": ("cap_mim_m3_1", 1.6, 1.6, 2),
    "xrf": ("res_high_po_0p35", 0.35, 107, 4),
    "xn": ("nfet_01v8_lvt", 1.7, 0.15, 1, 1, 1),
    "xp": ("pfet_01v8_lvt", 2.8, 0.35, 1, 1, 1),
    # sampler, per side
    "xrp": ("res_high_po_0p69", 0.69, 4.2, 1),
    "xnp": ("nfet_01v8_lvt", 8, 0.15, 1, 2, 1),
    "xpp": ("pfet_01v8_lvt", 8, 0.35, 1, 1, 2),
    "xchp_a": ("cap_mim_m3_1", 3.0, 3.0, 1),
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
    "xb1": ("nfet_01v8_lvt", 24, 0.5, 1, 1, 6),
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
        "xdnp": "xnp", "xdpp": "xpp", "xdnn": "xnp", "xdpn": "xpp",
        "xchp_b": "xchp_a", "xchn_a": "xchp_a", "xchn_b": "xchp_a",
        "xrs": "xrp", "xns": "xnp", "xps": "xpp", "xdns": "xnp", "xdps": "xpp",
        "xch_a": "xchp_a", "xch_b": "xchp_a", "xcgate": "xchp_a"}

# Layers (GDS layer, datatype)
LAYERS = {
    "diff": (65, 20), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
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

    def __init__(self, top, template, x, y, mirror=False, rotate=False, flip=False):
        x, y = snap(x), snap(y)
        if rotate:
            trans = db.DCplxTrans(1, 90, mirror, x, y)
        else:
            orientation = {(False, False): db.DTrans.R0, (True, False): db.DTrans.M90,
                           (False, True): db.DTrans.M0, (True, True): db.DTrans.R180}[(mirror, flip)]
            trans = db.DCplxTrans(1, 0, False, x, y) * db.DCplxTrans(orientation)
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
        # a centre off the grid would round one edge out and stretch a via past its size
        x, y = snap(x), snap(y)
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

# Tracks between the transconductor's NMOS and PMOS rows. Both rows reach in, so
# the order keeps a stub from above clear of a stub from below at the same x.
CD_TRACKS = ["vss", "s1", "s2", "nb", "bs", "bm", "dummy", "d1", "out", "vctrl", "pulseb", "pulsed", "vdd"]

# MIM top plates leave on met4 to via3 pads this far out. Other met3 must keep
# 1.2 um from a bottom plate and 1.34 um from capm, and two pads on one side
# are staggered so that the outer riser passes the inner pad.
EXIT_NEAR = 1.6
EXIT_FAR = 2.4


class Channel:
    """Horizontal met2 tracks between two rows. A track holds one net, or a tuple of
    nets whose spans along the track stay apart."""

    def __init__(self, canvas, top, tracks):
        self.canvas = canvas
        self.y = {}
        self.shared = [entry for entry in tracks if isinstance(entry, tuple)]
        for index, entry in enumerate(tracks):
            for net in (entry if isinstance(entry, tuple) else (entry,)):
                self.y[net] = top - 0.6 - index * TRACK_PITCH
        self.bottom = top - 1.2 - (len(tracks) - 1) * TRACK_PITCH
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
        for nets in self.shared:
            for first, second in itertools.combinations(nets, 2):
                if first in self.span and second in self.span:
                    low, high = sorted([self.span[first], self.span[second]])
                    if high[0] - low[1] < 1.0:
                        raise ValueError(f"{first} and {second} meet on their shared track")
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


def wire_mos(device, side, gate_channel, strip_channel, gate, pattern, ring):
    """Gates to one channel, source and drain strips and the guard ring to the other.
    pattern gives the strips' nets from the axis outwards, repeated as needed."""
    canvas = gate_channel.canvas
    gates = device.gates
    left = min(box.left for box in gates)
    right = max(box.right for box in gates)
    canvas.rect("met1", left, gates[0].bottom, right, gates[0].top)
    middle = (left + right) / 2
    gate_channel.drop(gate, db.DBox(middle - 0.13, gates[0].bottom, middle + 0.13, gates[0].top))
    for index, strip in enumerate(outward(device.strips, side)):
        strip_channel.drop(pattern[index % len(pattern)], strip)
    for strip in device.ring:
        strip_channel.drop(ring, strip)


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


def plate_exit(canvas, device, side, reach):
    """Takes a MIM's top plate (met4) out past its own bottom plate to a via3 pad;
    returns the pad's centre on met3."""
    plate = device.plate
    y = plate.center().y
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

    def place(name, x, top_y, mirror=False, bottom_y=None, flip=False):
        y = top_y - kit[name].box.top if bottom_y is None else bottom_y - kit[name].box.bottom
        return Device(top, kit[name], x, y, mirror, flip=flip)

    def row(names, side, cursor, top_y, gaps, bottom_y=None, flip=False):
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
                devices.append(place(name, x, top_y, side > 0, bottom_y, flip))
                cursor = abs(x) + width / 2
        return devices, cursor

    def lowest(devices):
        return min(device.box.bottom for device in devices)

    # rows and channels, top down
    ch_top = Channel(canvas, 0, [("vco_p", "vco_n")])
    top_a = ch_top.bottom - 0.3
    bottom_a = top_a - max(kit[name].box.height() for name in ("xrb", "xrf", "xrin"))
    ch_ab = Channel(canvas, bottom_a - 0.3,
                    ["vss", "nb", ("a_p", "a_n"), ("x_p", "x_n"), "vdd", ("bufp", "bufn"), "ck", "ckb"])

    # hold-cap quad on the axis, each cap's halves on a diagonal. It stands on the foot of
    # row b with the switches, because their series and hold stubs run side by side down to
    # the channel and couple the two nodes in proportion to their length.
    top_b = ch_ab.bottom - 0.3
    hold = kit["xchp_a"].box
    stack_units = ["xcin"] * SIZES["xcin"][3] + ["xcf"] * SIZES["xcf"][3]
    unit = kit["xcin"].box
    stack_bottom = (top_b - unit.height() / 2 - (len(stack_units) - 1) * (unit.height() + 0.6)
                    - kit[stack_units[-1]].box.height() / 2)
    quad_bottom = min(stack_bottom, top_b - kit["xp"].box.height(), top_b - kit["xn"].box.height(),
                      top_b - 2 * hold.height() - 0.6)
    lower_y = quad_bottom + hold.height() / 2
    upper_y = lower_y + hold.height() + 0.6
    quad_top = upper_y + hold.height() / 2
    quad = {
        "holdp_a": Device(top, kit["xchp_a"], -hold.width() / 2, upper_y),
        "holdn_a": Device(top, kit["xchp_a"], hold.width() / 2, upper_y, True),
        "holdn_b": Device(top, kit["xchp_a"], -hold.width() / 2, lower_y),
        "holdp_b": Device(top, kit["xchp_a"], hold.width() / 2, lower_y, True),
    }
    canvas.rect("met3", -hold.width(), quad_bottom, hold.width(), quad_top)
    # the bottom plates' met4 straps of neighbouring caps would sit 40 nm apart, so one strap joins them
    canvas.rect("met4", -0.5, quad_bottom + 0.06, 0.5, quad_top - 0.06)

    # sampler switches and series resistor sit low, next to the quad, so the hold and
    # series nodes reach their tracks in a short run; the isolation inverter sits beyond.
    # The dummy gate goes nearest the quad, where the other hold node's track already ends.
    sides = {}
    for side in (-1, 1):
        part = {}
        switches, cursor = row(["xdpp", "xdnp", "xpp", "xnp", "xrp"], side, hold.width() + EXIT_FAR + 0.8, top_b,
                               [0.5, 1.5, 1.5, 1.5, 0.5], bottom_y=quad_bottom)
        units = SIZES["xnp"][4]
        part["dummy_pmos"], part["dummy_nmos"] = switches[0], switches[1:1 + units]
        part["pmos"], part["nmos"] = switches[1 + units], switches[2 + units:-1]
        part["series"] = switches[-1]
        part["inverter"], cursor = row(["xp", "xn"], side, cursor, top_b, [1.5, 1.5])
        x = side * (cursor + 1.5 + unit.width() / 2)
        part["stack"] = [Device(top, kit[name], x, top_b - unit.height() / 2 - k * (unit.height() + 0.6), side > 0)
                         for k, name in enumerate(stack_units)]
        part["units"] = stack_units
        part["unit_width"] = unit.width()
        canvas.rect("met3", x - unit.width() / 2, part["stack"][-1].box.bottom, x + unit.width() / 2, top_b)

        # balance sampler beyond the stack's plate exits, its caps in a column at the end
        balance, cursor = row(["xrs", "xns", "xps", "xdns", "xdps"], side,
                              abs(x) + unit.width() / 2 + EXIT_FAR + 1.2, top_b,
                              [0.5, 0.5, 1.5, 1.5, 1.5], bottom_y=quad_bottom)
        part["balance_series"] = balance[0]
        part["balance_nmos"] = balance[1:1 + units]
        part["balance_pmos"] = balance[1 + units]
        part["balance_dummy_nmos"] = balance[2 + units:2 + 2 * units]
        part["balance_dummy_pmos"] = balance[-1]
        cap = kit["xch_a"].box
        x = side * (cursor + 1.0 + cap.width() / 2)
        part["balance_caps"] = [Device(top, kit[name], x, top_b - cap.height() / 2 - k * (cap.height() + 0.6), side > 0)
                                for k, name in enumerate(["xch_a", "xch_b", "xcgate"])]
        canvas.rect("met3", x - cap.width() / 2, part["balance_caps"][-1].box.bottom, x + cap.width() / 2, top_b)
        sides[side] = part
    bottom_b = min([quad_bottom] + [lowest(part["inverter"] + part["stack"] + part["balance_caps"])
                                    for part in sides.values()])

    # resistors of the inverters above their own devices, bias resistor on the axis,
    # all standing on the channel so that the inverter nodes drop straight onto it
    bias = place("xrb", 0, top_a, bottom_y=bottom_a)
    for side, part in sides.items():
        inverter_p, inverter_n = part["inverter"]
        part["feedback"] = place("xrf", (inverter_p.box.center().x + inverter_n.box.center().x) / 2,
                                 top_a, side > 0, bottom_a)
        pad_x = part["stack"][0].box.right + EXIT_NEAR if side > 0 else part["stack"][0].box.left - EXIT_NEAR
        part["input"] = place("xrin", pad_x, top_a, side > 0, bottom_a)

    # The balance sampler lies outboard, so its series and hold nodes share the real ones'
    # tracks and reach them in stubs of the same length.
    ch_bc = Channel(canvas, bottom_b - 0.3,
                    [("bufp", "bufn"), ("ap", "an", "balance_ap", "balance_an"), "vdd",
                     ("holdp", "balance_holdp", "balance_holdn"), "vss", "holdn",
                     "nb", "pulsed", "pulseb", "vctrl", "dummy", "pulse"])

    # row a wiring
    first, last = chain(canvas, bias, even=True)
    ch_ab.drop("nb", first)
    ch_ab.drop("vdd", last)
    for strip in bias.ring:
        ch_ab.drop("vss", strip)
    for side, suffix in ((-1, "p"), (1, "n")):
        part = sides[side]
        ch_top.drop("vco_" + suffix, part["input"].top_ends[0])
        ch_ab.drop("a_" + suffix, part["input"].bottom_ends[0])
        inner, outer = outward(chain(canvas, part["feedback"], even=True), side)
        ch_ab.drop("buf" + suffix, inner)
        ch_ab.drop("x_" + suffix, outer)
        for strip in part["input"].ring + part["feedback"].ring:
            ch_ab.drop("vss", strip)

    # row b wiring
    for name, side in (("holdp_a", -1), ("holdn_b", -1), ("holdn_a", 1), ("holdp_b", 1)):
        reach = EXIT_FAR if name.endswith("_a") else EXIT_NEAR
        x, y = plate_exit(canvas, quad[name], side, reach)
        met3_to(canvas, ch_bc, name[:5], x, y)
    met3_to(canvas, ch_bc, "vss", 0, quad_bottom)
    for side, suffix, other in ((-1, "p", "n"), (1, "n", "p")):
        part = sides[side]
        wire_mos(part["pmos"], side, ch_ab, ch_bc, "ckb", ["a" + suffix, "hold" + suffix], "vdd")
        for unit in part["nmos"]:
            wire_mos(unit, side, ch_ab, ch_bc, "ck", ["a" + suffix, "hold" + suffix], "vss")
        wire_mos(part["dummy_pmos"], side, ch_ab, ch_bc, "vdd", ["a" + suffix, "hold" + other], "vdd")
        for unit in part["dummy_nmos"]:
            wire_mos(unit, side, ch_ab, ch_bc, "vss", ["a" + suffix, "hold" + other], "vss")
        series = part["series"]
        ch_ab.drop("buf" + suffix, series.top_ends[0])
        ch_bc.drop("a" + suffix, series.bottom_ends[0])
        for strip in series.ring:
            ch_bc.drop("vss", strip)
        inverter_p, inverter_n = part["inverter"]
        wire_mos(inverter_p, side, ch_ab, ch_bc, "x_" + suffix, ["buf" + suffix, "vdd"], "vdd")
        wire_mos(inverter_n, side, ch_ab, ch_bc, "x_" + suffix, ["buf" + suffix, "vss"], "vss")
        # in the gap between the two devices, clear of the gate stubs (node x)
        riser(canvas, "buf" + suffix, (inverter_p.box.center().x + inverter_n.box.center().x) / 2, ch_ab, ch_bc)
        for device, name in zip(part["stack"], part["units"]):
            net, reach = ("a_" + suffix, EXIT_NEAR) if name == "xcin" else ("buf" + suffix, EXIT_FAR)
            # exits line up on the stack's widest unit, whatever each unit's own size
            reach += (part["unit_width"] - device.box.width()) / 2
            x, y = plate_exit(canvas, device, side, reach)
            met3_to(canvas, ch_ab, net, x, y)
        met3_to(canvas, ch_ab, "x_" + suffix, part["stack"][0].box.center().x, part["stack"][0].box.top)

        # balance sampler: ck and ckb swapped on its gates
        balance_series = part["balance_series"]
        ch_ab.drop("buf" + suffix, balance_series.top_ends[0])
        ch_bc.drop("balance_a" + suffix, balance_series.bottom_ends[0])
        for strip in balance_series.ring:
            ch_bc.drop("vss", strip)
        pattern = ["balance_a" + suffix, "balance_hold" + suffix]
        for unit in part["balance_nmos"]:
            wire_mos(unit, side, ch_ab, ch_bc, "ckb", pattern, "vss")
        wire_mos(part["balance_pmos"], side, ch_ab, ch_bc, "ck", pattern, "vdd")
        for unit in part["balance_dummy_nmos"]:
            wire_mos(unit, side, ch_ab, ch_bc, "vss", pattern, "vss")
        wire_mos(part["balance_dummy_pmos"], side, ch_ab, ch_bc, "vdd", pattern, "vdd")
        caps = part["balance_caps"]
        for device in caps:
            x, y = plate_exit(canvas, device, side, EXIT_NEAR)
        met3_to(canvas, ch_bc, "balance_hold" + suffix, x, caps[0].plate.center().y)
        met3_to(canvas, ch_bc, "vss", caps[-1].box.center().x, caps[-1].box.bottom)

    # transconductor NMOS right under the sampler, so the hold nodes meet the
    # interdigitated input pair (a dummy at each end) on the sampler's own tracks
    top_c = ch_bc.bottom - 0.3
    half = ["xm1" if k % 2 == 0 else "xm2" for k in range(SIZES["xm1"][4])]
    order = ["dummy"] + half + half[::-1] + ["dummy"]
    pitch = 2 * abs(kit["xm1"].ring[0].center().x)
    pair = [(role, place("xm1", (k - (len(order) - 1) / 2) * pitch, top_c)) for k, role in enumerate(order)]
    pair_edge = len(order) * pitch / 2 + 0.2
    left_c, _ = row(["xnb", "xbt"], -1, pair_edge, top_c, [0.5, 0.5])
    right_c, _ = row(["xsn", "xdn", "xb1", "xb2", "xnd", "xni"], 1, pair_edge, top_c, [0.5] * 6)
    bottom_c = lowest([unit for _, unit in pair] + left_c + right_c)

    # transconductor PMOS upside down, drains up against the NMOS drains.
    # Only twins share a guard ring. Unequal cells would put the ring contacts out of step,
    # so they keep the well spacing instead.
    top_d = bottom_c - 0.3 - 0.6 - len(CD_TRACKS) * TRACK_PITCH
    offset = abs(kit["xp1"].ring[0].center().x)
    mirror_p = place("xp1", -offset, top_d, flip=True)
    mirror_n = place("xp2", offset, top_d, True, flip=True)
    right_d, _ = row(["xb4", "xb3", "xdp", "xsp", "xpd", "xpi"], 1, mirror_n.box.right, top_d,
                     [1.4, None, 1.4, None, 1.4, None], flip=True)
    ch_cd = Channel(canvas, bottom_c - 0.3, CD_TRACKS)
    ch_de = Channel(canvas, lowest([mirror_p, mirror_n] + right_d) - 0.3,
                    ["d1", "bm", "pulsed", "pulseb", "pulse", "nb"])

    roles = {"xm1": ("holdp", ["s1", "d1"]), "xm2": ("holdn", ["s2", "out"]), "dummy": ("vss", ["vss", "vss"])}
    for role, unit in pair:
        gate, pattern = roles[role]
        wire_mos(unit, 1, ch_bc, ch_cd, gate, pattern, "vss")
    diode, bias_tail = left_c
    wire_mos(diode, -1, ch_bc, ch_cd, "nb", ["nb", "vss"], "vss")
    wire_mos(bias_tail, -1, ch_bc, ch_cd, "nb", ["bs", "vss"], "vss")
    switch_n, dummy_n, follower_in, follower_dummy, delay_n, buffer_n = right_c
    wire_mos(switch_n, 1, ch_bc, ch_cd, "pulsed", ["out", "vctrl"], "vss")
    wire_mos(dummy_n, 1, ch_bc, ch_cd, "pulseb", ["out", "dummy"], "vss")
    wire_mos(follower_in, 1, ch_bc, ch_cd, "vctrl", ["bs", "bm"], "vss")
    wire_mos(follower_dummy, 1, ch_bc, ch_cd, "dummy", ["bs", "dummy"], "vss")
    wire_mos(delay_n, 1, ch_bc, ch_cd, "pulseb", ["pulsed", "vss"], "vss")
    wire_mos(buffer_n, 1, ch_bc, ch_cd, "pulse", ["pulseb", "vss"], "vss")

    wire_mos(mirror_p, -1, ch_de, ch_cd, "d1", ["vdd", "d1"], "vdd")
    wire_mos(mirror_n, 1, ch_de, ch_cd, "d1", ["vdd", "out"], "vdd")
    follower_n, follower_p, dummy_p, switch_p, delay_p, buffer_p = right_d
    wire_mos(follower_n, 1, ch_de, ch_cd, "bm", ["dummy", "vdd"], "vdd")
    wire_mos(follower_p, 1, ch_de, ch_cd, "bm", ["bm", "vdd"], "vdd")
    wire_mos(dummy_p, 1, ch_de, ch_cd, "pulsed", ["out", "dummy"], "vdd")
    wire_mos(switch_p, 1, ch_de, ch_cd, "pulseb", ["out", "vctrl"], "vdd")
    wire_mos(delay_p, 1, ch_de, ch_cd, "pulseb", ["pulsed", "vdd"], "vdd")
    wire_mos(buffer_p, 1, ch_de, ch_cd, "pulse", ["pulseb", "vdd"], "vdd")

    # tails, a mirrored pair about the axis
    top_e = ch_de.bottom - 0.3
    tail = kit["xt1"].box.width()
    tail_p = place("xt1", -(1.2 + tail / 2), top_e)
    tail_n = place("xt2", 1.2 + tail / 2, top_e, True)
    ch_ef = Channel(canvas, lowest([tail_p, tail_n]) - 0.3, ["vss", ("s1", "s2"), "dummy"])
    wire_mos(tail_p, -1, ch_de, ch_ef, "nb", ["s1", "vss"], "vss")
    wire_mos(tail_n, 1, ch_de, ch_ef, "nb", ["s2", "vss"], "vss")

    # degeneration resistor on its side, follower cap
    top_f = ch_ef.bottom - 0.3
    degeneration = Device(top, kit["xrd"], 0, top_f - kit["xrd"].box.width() / 2, rotate=True)
    cap_width = kit["xcd"].box.width()
    follower_cap = place("xcd", degeneration.box.right + 0.5 + cap_width / 2, top_f, True)
    ch_bottom = Channel(canvas, lowest([degeneration, follower_cap]) - 0.3, ["vss"])
    ch_ef.drop("s1", degeneration.top_ends[0])
    ch_ef.drop("s2", degeneration.bottom_ends[0])
    for strip in degeneration.ring:
        ch_bottom.drop("vss", strip)
    cap_x, cap_y = plate_exit(canvas, follower_cap, 1, EXIT_NEAR)
    met3_to(canvas, ch_ef, "dummy", cap_x, cap_y)
    met3_to(canvas, ch_bottom, "vss", follower_cap.box.center().x, follower_cap.plate_bottom.bottom)

    # risers between channels
    channels = (ch_ab, ch_bc, ch_cd, ch_de, ch_ef)
    left = min(channel.span[net][0] for channel in channels for net in channel.span) - 1.0
    right = max(channel.span[net][1] for channel in channels for net in channel.span) + 1.0
    right = max(right, cap_x + 1.0)
    riser(canvas, "vss", left, ch_ab, ch_bc, ch_cd, ch_ef, ch_bottom)
    riser(canvas, "nb", left - 0.8, ch_ab, ch_bc, ch_cd, ch_de)
    riser(canvas, "vdd", right, ch_ab, ch_bc, ch_cd)
    riser(canvas, "dummy", right + 0.8, ch_bc, ch_cd, ch_ef)
    riser(canvas, "d1", -1.6, ch_cd, ch_de)
    riser(canvas, "bm", follower_p.box.center().x, ch_cd, ch_de)
    riser(canvas, "pulse", buffer_p.box.center().x, ch_bc, ch_de)
    riser(canvas, "pulseb", delay_p.box.center().x, ch_bc, ch_cd, ch_de)
    riser(canvas, "pulsed", dummy_p.box.center().x, ch_bc, ch_cd, ch_de)
    riser(canvas, "vctrl", switch_p.box.center().x, ch_bc, ch_cd)
    riser(canvas, "s1", -0.6, ch_cd, ch_ef)
    riser(canvas, "s2", 0.6, ch_cd, ch_ef)

    for channel in (ch_top, ch_ab, ch_bc, ch_cd, ch_de, ch_ef, ch_bottom):
        channel.draw()

    # ports
    canvas.label("met2", "vco_p", ch_top.span["vco_p"][0], ch_top.y["vco_p"])
    canvas.label("met2", "vco_n", ch_top.span["vco_n"][1], ch_top.y["vco_n"])
    for net, channel in (("vdd", ch_ab), ("vss", ch_ab), ("ck", ch_ab), ("ckb", ch_ab),
                         ("pulse", ch_bc), ("vctrl", ch_bc)):
        canvas.label("met2", net, channel.span[net][0], channel.y[net])

    layout.write(os.path.join(BUILD, "sscore.gds"))
    return layout


if __name__ == "__main__":
    build()
    sys.exit(0)
