#!/usr/bin/env python3
"""Core layout: comparator, one-shot and reference"""

import argparse
import math
import pathlib

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "npc": (95, 20), "lvtn": (125, 44), "hvtp": (78, 44), "rpm": (86, 20), "polyres": (66, 13),
    "capm": (89, 44),
}
PIN_DATATYPE = 5

# cut size, spacing, and lower and upper enclosure (across, along)
CUTS = {
    "licon": (0.17, 0.17, "poly", (0.05, 0.08), "li", (0.0, 0.08)),
    "mcon": (0.17, 0.19, "li", (0.0, 0.0), "met1", (0.03, 0.06)),
    "via": (0.15, 0.17, "met1", (0.055, 0.085), "met2", (0.055, 0.085)),
    "via2": (0.20, 0.20, "met2", (0.04, 0.085), "met3", (0.065, 0.065)),
    "via3": (0.20, 0.20, "met3", (0.06, 0.09), "met4", (0.065, 0.065)),
}
UPPER = {"li": ("mcon", "met1"), "met1": ("via", "met2"), "met2": ("via2", "met3"), "met3": ("via3", "met4")}
# square pads that meet each metal's minimum area
MIN_PAD = {"met1": 0.29, "met2": 0.28, "met3": 0.5, "met4": 0.5}

# MOS geometry
SD = 0.29          # source or drain strip, one contact column
ENDCAP = 0.13      # poly past the diffusion
BAR_GAP = 0.18     # diffusion to the gate bar, keeps its contacts 0.235 from p diffusion
BAR = 0.33         # gate bar height, contact plus 0.08 each side
STUB = 0.26        # source and drain met1 strips, wide enough for a via
TRACK = 0.26       # source and drain met2 tracks
TRACK_PITCH = 0.55


def snap(value):
    return round(value / 0.005) * 0.005


class Rect:
    """Box in um on a named layer"""

    def __init__(self, layer, x0, y0, x1, y1):
        self.layer = layer
        self.x0, self.y0, self.x1, self.y1 = min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)

    @property
    def cx(self):
        return (self.x0 + self.x1) / 2

    @property
    def cy(self):
        return (self.y0 + self.y1) / 2

    def moved(self, dx, dy):
        return Rect(self.layer, self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)


class Block:
    """One drawn cell, flat, with its ports labelled in the top cell"""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.index = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}
        self.pins = {}
        self.routes = []

    def claim(self, net, rect):
        """Record a routing shape of a net, refusing one that touches another net's"""
        space = {"met1": 0.14, "met2": 0.14, "met3": 0.3, "met4": 0.3}[rect.layer] - 0.001
        for other, shape in self.routes:
            if other != net and shape.layer == rect.layer and \
                    rect.x0 < shape.x1 + space and shape.x0 < rect.x1 + space and \
                    rect.y0 < shape.y1 + space and shape.y0 < rect.y1 + space:
                raise ValueError(f"{net} on {rect.layer} at ({rect.x0:.2f}, {rect.y0:.2f}) to ({rect.x1:.2f}, "
                                 f"{rect.y1:.2f}) comes too close to {other} at ({shape.x0:.2f}, {shape.y0:.2f})")
        self.routes.append((net, rect))
        return rect

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.shapes(self.index[layer]).insert(
            db.Box(round(x0 * 1000), round(y0 * 1000), round(x1 * 1000), round(y1 * 1000)))
        return Rect(layer, x0, y0, x1, y1)

    def add(self, rect):
        return self.box(rect.layer, rect.x0, rect.y0, rect.x1, rect.y1)

    def pin(self, name, rect):
        """Label a port on a drawn shape"""
        number, _ = LAYERS[rect.layer]
        index = self.layout.layer(number, PIN_DATATYPE)
        self.cell.shapes(index).insert(db.Text(name, db.Trans(round(rect.cx * 1000), round(rect.cy * 1000))))
        self.cell.shapes(index).insert(db.Box(round(rect.x0 * 1000), round(rect.y0 * 1000),
                                              round(rect.x1 * 1000), round(rect.y1 * 1000)))
        self.pins[name] = rect

    def cuts(self, cut, x0, y0, x1, y1, size=None, space=None):
        """Fill a box with as many cuts as fit, centred"""
        size = size or CUTS[cut][0]
        space = space or CUTS[cut][1]
        boxes = []
        nx = max(1, int(math.floor((x1 - x0 - size) / (size + space) + 1e-6)) + 1)
        ny = max(1, int(math.floor((y1 - y0 - size) / (size + space) + 1e-6)) + 1)
        startx = snap((x0 + x1) / 2 - (nx * size + (nx - 1) * space) / 2)
        starty = snap((y0 + y1) / 2 - (ny * size + (ny - 1) * space) / 2)
        for i in range(nx):
            for j in range(ny):
                x = startx + i * (size + space)
                y = starty + j * (size + space)
                boxes.append(self.box(cut, x, y, x + size, y + size))
        return boxes

    def via(self, lower, upper, x, y, columns=1, rows=1):
        """Cut stack from one metal to a higher one, centred on a point"""
        order = ["li", "met1", "met2", "met3", "met4"]
        pads = []
        for level in range(order.index(lower), order.index(upper)):
            bottom = order[level]
            cut, top = UPPER[bottom]
            size, space, _, low, _, high = CUTS[cut]
            width = columns * size + (columns - 1) * space
            height = rows * size + (rows - 1) * space
            x0, y0 = snap(x - width / 2), snap(y - height / 2)
            self.cuts(cut, x0, y0, x0 + width, y0 + height)
            for metal, enclosure in ((bottom, low), (top, high)):
                if metal == "li":
                    pads.append(self.box("li", x0, y0 - 0.085, x0 + width, y0 + height + 0.085))
                    continue
                margin = max(enclosure)
                half_x = max(width / 2 + margin, MIN_PAD[metal] / 2)
                half_y = max(height / 2 + margin, MIN_PAD[metal] / 2)
                pads.append(self.box(metal, x - half_x, y - half_y, x + half_x, y + half_y))
        return pads

    def wire(self, layer, points, width=None):
        """Manhattan path through the given points"""
        width = width or {"met1": 0.23, "met2": 0.26, "met3": 0.3, "met4": 0.4, "li": 0.17}[layer]
        half = width / 2
        rects = []
        for (xa, ya), (xb, yb) in zip(points, points[1:]):
            if xa != xb and ya != yb:
                raise ValueError(f"{layer} wire segment is not Manhattan: {(xa, ya)} to {(xb, yb)}")
            rects.append(self.box(layer, min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half))
        return rects

    def write(self, path):
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))

    def area_um2(self):
        box = self.cell.dbbox()
        return box.width() * box.height()


class Device:
    """Terminals of a drawn device"""

    def __init__(self, **terminals):
        self.__dict__.update(terminals)


def mos(block, x, y, kind, w, l, nf=1, lvt=False, flip=False):
    """Transistor with vertical gate fingers, tied by a poly bar beside the diffusion.

    The lower-left corner of the diffusion is at (x, y), and lvt is False, True
    or "hvt" for the threshold implant. Each source and drain
    strip carries one contact column and a met1 strip to two met2 tracks on the
    far side from the gate bar, drains nearer the diffusion. The bar lies above
    the diffusion, or below it with flip.
    """
    finger = snap(w / nf)
    length = nf * l + (nf + 1) * SD

    def box(layer, x0, v0, x1, v1):
        if flip:
            v0, v1 = finger - v0, finger - v1
        return block.box(layer, x0, y + v0, x1, y + v1)

    box("diff", x, 0, x + length, finger)
    box("nsdm" if kind == "n" else "psdm", x - 0.125, -0.125, x + length + 0.125, finger + 0.125)
    if lvt:
        box("hvtp" if lvt == "hvt" else "lvtn", x - 0.18, -0.18, x + length + 0.18, finger + 0.18)

    # gates and the bar that joins them
    bar = finger + BAR_GAP
    gate_x = [x + SD + i * (l + SD) for i in range(nf)]
    for gx in gate_x:
        box("poly", gx, -ENDCAP, gx + l, bar)
    bar_x0, bar_x1 = gate_x[0], gate_x[-1] + l
    if bar_x1 - bar_x0 < 0.33:
        middle = (bar_x0 + bar_x1) / 2
        bar_x0, bar_x1 = middle - 0.165, middle + 0.165
    box("poly", bar_x0, bar, bar_x1, bar + BAR)
    count = max(1, int((bar_x1 - bar_x0 - 0.16 - 0.17) / 0.34 + 1e-6) + 1)
    lx0 = snap((bar_x0 + bar_x1) / 2 - (count * 0.34 - 0.17) / 2)
    for i in range(count):
        box("licon", lx0 + i * 0.34, bar + 0.08, lx0 + i * 0.34 + 0.17, bar + 0.25)
    lx1 = lx0 + count * 0.34 - 0.17
    box("npc", lx0 - 0.1, bar - 0.02, lx1 + 0.1, bar + 0.35)
    box("li", lx0 - 0.08, bar + 0.08, lx1 + 0.08, bar + 0.25)
    count = max(1, int((lx1 - lx0 + 0.16 - 0.17) / 0.36 + 1e-6) + 1)
    mx0 = snap((lx0 + lx1) / 2 - (count * 0.36 - 0.19) / 2)
    for i in range(count):
        box("mcon", mx0 + i * 0.36, bar + 0.08, mx0 + i * 0.36 + 0.17, bar + 0.25)
    gx0, gx1 = mx0 - 0.06, mx0 + count * 0.36 - 0.19 + 0.06
    if gx1 - gx0 < 0.37:
        gx0, gx1 = (gx0 + gx1) / 2 - 0.185, (gx0 + gx1) / 2 + 0.185
    gate = box("met1", gx0, bar + 0.05, gx1, bar + BAR - 0.05)

    # source and drain strips
    drain = -0.3 - TRACK / 2
    source = drain - TRACK_PITCH
    strips = {"s": [], "d": []}
    for i in range(nf + 1):
        sx = x + i * (l + SD) + SD / 2
        count = max(1, int((finger - 0.12 - 0.17) / 0.34 + 1e-6) + 1)
        cy0 = snap(finger / 2 - (count * 0.34 - 0.17) / 2)
        for j in range(count):
            box("licon", sx - 0.085, cy0 + j * 0.34, sx + 0.085, cy0 + j * 0.34 + 0.17)
        ly0, ly1 = cy0 - 0.08, cy0 + count * 0.34 - 0.17 + 0.08
        if ly1 - ly0 < 0.34:
            ly0, ly1 = (ly0 + ly1) / 2 - 0.17, (ly0 + ly1) / 2 + 0.17
        box("li", sx - 0.085, ly0, sx + 0.085, ly1)
        count = max(1, int((ly1 - ly0 - 0.17) / 0.36 + 1e-6) + 1)
        my0 = snap((ly0 + ly1) / 2 - (count * 0.36 - 0.19) / 2)
        for j in range(count):
            box("mcon", sx - 0.085, my0 + j * 0.36, sx + 0.085, my0 + j * 0.36 + 0.17)
        terminal = "s" if i % 2 == 0 else "d"
        track = source if terminal == "s" else drain
        stub = box("met1", sx - STUB / 2, track - 0.16, sx + STUB / 2, my0 + count * 0.36 - 0.19 + 0.06)
        box("via", sx - 0.075, track - 0.075, sx + 0.075, track + 0.075)
        strips[terminal].append(stub)

    tracks = {}
    for terminal, track in (("d", drain), ("s", source)):
        stubs = strips[terminal]
        tracks[terminal] = box("met2", min(stub.x0 for stub in stubs) - 0.03, track - TRACK / 2,
                               max(stub.x1 for stub in stubs) + 0.03, track + TRACK / 2)
    extent = [y + (finger - v if flip else v) for v in (source - TRACK / 2, bar + BAR)]
    pick = bar + BAR / 2 + 0.1
    return Device(g=gate, d=tracks["d"], s=tracks["s"], stubs=strips, x0=x, x1=x + length, flip=flip,
                  y0=min(extent), y1=max(extent), gate_y=y + (finger - pick if flip else pick),
                  diff=Rect("diff", x, y, x + length, y + finger))


def transistor(block, x, y, kind, w, l, nf=1, lvt=False, flip=False, d=None, g=None, s=None):
    """Transistor whose terminals are claimed for their nets"""
    device = mos(block, x, y, kind, w, l, nf, lvt, flip)
    device.nets = {"d": d, "g": g, "s": s}
    block.claim(d, device.d)
    block.claim(s, device.s)
    block.claim(g, device.g)
    for terminal in "sd":
        for stub in device.stubs[terminal]:
            block.claim(device.nets[terminal], stub)
    return device


def lift(block, device, terminal, x=None):
    """Via stack from a device terminal up to met3; returns the point"""
    net = device.nets[terminal]
    if terminal == "g":
        x = device.g.cx if x is None else x
        pads = block.via("met1", "met3", x, device.gate_y)
        y = device.gate_y
    else:
        track = getattr(device, terminal)
        if x is None:
            x = device.x1 + 0.5 if terminal == "d" else device.x0 - 0.5
        if x > track.x1 or x < track.x0:
            block.claim(net, block.box("met2", min(x, track.x1), track.y0, max(x, track.x0), track.y1))
        pads = block.via("met2", "met3", x, track.cy)
        y = track.cy
    for pad in pads:
        block.claim(net, pad)
    return (x, y)


def trunk(block, net, points, y):
    """Join met3 points to one met4 trunk by met3 risers"""
    xs = sorted({round(x, 3) for x, _ in points})
    for left, right in zip(xs, xs[1:]):
        if right - left < 0.799:
            raise ValueError(f"{net} risers at {left:.2f} and {right:.2f} are too close to stand apart")
    for x, py in points:
        for riser in block.wire("met3", [(x, py), (x, y)]):
            block.claim(net, riser)
        for pad in block.via("met3", "met4", x, y):
            block.claim(net, pad)
    xs = [x for x, _ in points]
    return block.claim(net, block.wire("met4", [(min(xs), y), (max(xs), y)])[0])


def connect(block, net, pickups, y, spine=None):
    """Lift each (device, terminal[, x]) of a net and join them on a trunk at y, reaching a spine at x"""
    points = [lift(block, *pickup) for pickup in pickups]
    if spine is not None:
        points.append((spine, y))
    return trunk(block, net, points, y)


def lanes(devices, base, count):
    """Trunk heights above a row, and the base of the row that can follow"""
    top = base + max(device.diff.y1 - device.diff.y0 for device in devices.values())
    return [top + 1.25 + k * 0.8 for k in range(count)], top + 1.25 + (count - 1) * 0.8 + 1.8


def row(block, y, kind, entries, x=0.0, gap=1.8, lvt=(), rail=None):
    """Transistors side by side on one diffusion baseline, with a tap strip below.

    Each entry is (name, w, l, nf, drain, gate, source), with an optional x of
    its own; returns the devices by name and the tap strip.
    """
    devices = {}
    for entry in entries:
        name, w, l, nf, drain, gate, source = entry[:7]
        x = entry[7] if len(entry) > 7 else x
        vt = lvt.get(name, False) if isinstance(lvt, dict) else name in lvt
        devices[name] = transistor(block, x, y, kind, w, l, nf, lvt=vt, d=drain, g=gate, s=source)
        x = devices[name].x1 + gap
    x0 = min(device.x0 for device in devices.values()) - 0.6
    x1 = max(device.x1 for device in devices.values()) + 0.6
    strip = tap(block, "p" if kind == "n" else "n", x0, y - 1.65, x1)
    rail = rail or ("VSS" if kind == "n" else "VCTL")
    block.claim(rail, strip)
    for device in devices.values():
        for terminal in "sd":
            if device.nets[terminal] == rail:
                tie(block, device, terminal, strip)
    return devices, strip


def short(block, device):
    """Join a device's source track to its drain track, for a gate-oxide capacitor"""
    net = device.nets["d"]
    x0 = device.d.x0
    block.claim(net, block.box("met2", device.s.x0, device.s.y0, x0 + 0.3, device.s.y1))
    block.claim(net, block.box("met2", x0, min(device.s.y0, device.d.y0), x0 + 0.3, max(device.s.y1, device.d.y1)))


def tie_gate(block, device, net):
    """Tie a dummy's gate strip to its first source strip"""
    stub = device.stubs["s"][0]
    below = stub.cy < device.g.cy
    block.claim(net, block.box("met1", stub.x0, stub.y1 - 0.1 if below else device.g.y1, stub.x1,
                               device.g.y1 if below else stub.y0 + 0.1))
    block.claim(net, block.box("met1", stub.x0, device.g.y0, device.g.x0 + 0.1, device.g.y1))


def bridge(block, net, left, right):
    """Join the drain of one device to the source of its right neighbour in the gap between them"""
    x = (left.x1 + right.x0) / 2
    block.claim(net, block.box("met2", left.d.x1 - 0.1, left.d.y0, x + 0.13, left.d.y1))
    block.claim(net, block.box("met2", x - 0.13, right.s.y0, right.s.x0 + 0.1, right.s.y1))
    block.claim(net, block.box("met2", x - 0.13, min(left.d.y0, right.s.y0), x + 0.13, max(left.d.y1, right.s.y1)))


def tie(block, device, terminal, rail):
    """Run a terminal's met1 strips straight into a tap strip"""
    for stub in device.stubs[terminal]:
        y0, y1 = (rail.cy, stub.y0) if rail.cy < stub.cy else (stub.y1, rail.cy)
        block.claim(device.nets[terminal], block.box("met1", stub.x0, y0, stub.x1, y1))


def tap(block, kind, x0, y0, x1, height=0.34):
    """Substrate (p) or well (n) tap strip with met1 on top"""
    block.box("tap", x0, y0, x1, y0 + height)
    implant = "psdm" if kind == "p" else "nsdm"
    block.box(implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y0 + height + 0.125)
    block.cuts("licon", x0 + 0.12, y0 + 0.085, x1 - 0.12, y0 + height - 0.085)
    block.box("li", x0, y0 + 0.085, x1, y0 + height - 0.085)
    block.cuts("mcon", x0 + 0.06, y0 + 0.085, x1 - 0.06, y0 + height - 0.085)
    return block.box("met1", x0, y0 + 0.055, x1, y0 + height - 0.055)


RES_HEAD = 2.08      # slot contact 2.0 long plus 0.08 of poly past it
RES_WIDTH = 0.69
RES_PITCH = 1.17


def resistor(block, x, y, l, w=RES_WIDTH):
    """res_high_po unit standing upright, body exactly l long; returns the two heads"""
    top = y + l + 2 * RES_HEAD
    block.box("poly", x, y, x + w, top)
    block.box("polyres", x, y + RES_HEAD, x + w, y + RES_HEAD + l)
    block.box("npc", x - 0.095, y - 0.095, x + w + 0.095, top + 0.095)
    heads = []
    for hy in (y, top - RES_HEAD):
        # the slot sits 0.08 in from the poly's end, and so 0.175 inside the npc around it;
        # li runs 0.08 past the slot's inner end, over the body
        if hy == y:
            c0, c1, l0, l1 = hy + 0.08, hy + RES_HEAD, hy, hy + RES_HEAD + 0.08
        else:
            c0, c1, l0, l1 = hy, top - 0.08, hy - 0.08, top
        block.box("licon", x + w / 2 - 0.095, c0, x + w / 2 + 0.095, c1)
        block.box("li", x, l0, x + w, l1)
        block.cuts("mcon", x + 0.08, hy + 0.1, x + 0.25, hy + RES_HEAD - 0.02)
        block.cuts("mcon", x + w - 0.25, hy + 0.1, x + w - 0.08, hy + RES_HEAD - 0.02)
        heads.append(block.box("met1", x + 0.05, hy + 0.03, x + w - 0.05, hy + RES_HEAD - 0.03))
    return Device(a=heads[0], b=heads[1], x0=x, x1=x + w, y0=y, y1=top)


def resistor_implant(block, x0, y0, x1, y1):
    """Implant and marker around a row of res_high_po units"""
    block.box("rpm", x0 - 0.29, y0 - 0.2, x1 + 0.29, y1 + 0.2)
    block.box("psdm", x0 - 0.11, y0 - 0.11, x1 + 0.11, y1 + 0.11)


def mim(block, x, y, w, l):
    """cap_mim_m3_1 with its lower-left capm corner at (x, y); top plate on met4"""
    block.box("capm", x, y, x + w, y + l)
    bottom = block.box("met3", x - 0.2, y - 0.2, x + w + 0.2, y + l + 0.2)
    block.cuts("via3", x + 0.3, y + 0.3, x + w - 0.3, y + l - 0.3)
    top = block.box("met4", x + 0.195, y + 0.195, x + w - 0.195, y + l - 0.195)
    return Device(top=top, bottom=bottom)

def oneshot():
    """Current-starved one-shot"""
    block = Block("oneshot")

    def join(net, pickups, y, spine=None):
        return connect(block, net, pickups, y, spine)

    # threshold string: 48 units between dummies, VSS at the first top head, VTH at the last
    units = [resistor(block, 1.0 + i * RES_PITCH, 0.0, 10) for i in range(50)]
    resistor_implant(block, units[0].x0, 0.0, units[-1].x1, units[0].y1)
    for i in range(1, 48):
        head = "a" if i % 2 else "b"
        left, right = getattr(units[i], head), getattr(units[i + 1], head)
        block.claim(f"RT{i}", block.box("met1", left.x0, left.cy - 0.25, right.x1, left.cy + 0.25))
    substrate = tap(block, "p", units[0].x0, -2.6, units[-1].x1)
    block.claim("VSS", substrate)
    top = units[0].b.y1
    ground = block.claim("VSS", block.box("met1", units[0].x0, top + 0.3, units[-1].x1, top + 0.6))
    for unit in (units[0], units[-1]):
        block.claim("VSS", block.box("met1", unit.a.x0, substrate.y0, unit.a.x1, unit.a.y1))
    for unit in (units[0], units[1], units[49]):
        block.claim("VSS", block.box("met1", unit.b.x0, unit.b.y0, unit.b.x1, top + 0.6))

    # ramp capacitors, gate oxide to VCTL
    base = 19.0
    caps, caps_tap = row(block, base, "n", [
        ("XCB3", 60, 1.4, 15, "B3", "VCTL", "B3"), ("XCB2", 16, 1.4, 4, "B2", "VCTL", "B2"),
        ("XCB1", 8, 1.4, 2, "B1", "VCTL", "B1"), ("XCB0", 4, 1.4, 1, "B0", "VCTL", "B0"),
        ("XCF", 8, 1.4, 2, "RAMP", "VCTL", "RAMP")], x=1.0, gap=1.2)
    for device in caps.values():
        short(block, device)
    band0, base = lanes(caps, 19.0, 6)

    # code switches, ramp reset and detector sinks
    base1 = base
    switches, switches_tap = row(block, base1, "n", [
        ("XMS3", 15, 0.15, 3, "B3", "TON3", "RAMP"), ("XMBP3", 0.42, 0.15, 1, "B3", "TON3B", "VSS"),
        ("XMBI3N", 0.42, 0.15, 1, "TON3B", "TON3", "VSS"),
        ("XMS2", 4, 0.15, 1, "B2", "TON2", "RAMP"), ("XMBP2", 0.42, 0.15, 1, "B2", "TON2B", "VSS"),
        ("XMBI2N", 0.42, 0.15, 1, "TON2B", "TON2", "VSS"),
        ("XMS1", 2, 0.15, 1, "B1", "TON1", "RAMP"), ("XMBP1", 0.42, 0.15, 1, "B1", "TON1B", "VSS"),
        ("XMBI1N", 0.42, 0.15, 1, "TON1B", "TON1", "VSS"),
        ("XMS0", 1, 0.15, 1, "B0", "TON0", "RAMP"), ("XMBP0", 0.42, 0.15, 1, "B0", "TON0B", "VSS"),
        ("XMBI0N", 0.42, 0.15, 1, "TON0B", "TON0", "VSS"),
        ("XMRR", 2, 0.15, 1, "RAMP", "QB", "VSS"),
        ("XMN1", 2, 1, 1, "DA", "DA", "VSS"), ("XMN2", 2, 1, 1, "DO", "DA", "VSS", 39.71),
        ("XMDR", 0.5, 0.15, 1, "DO", "QB", "VSS"), ("XMC", 2, 0.5, 1, "TIMEOUTB", "DO", "VSS"),
        ("XMZ", 1, 0.15, 1, "TIMEOUTB", "STOP", "VSS")], x=1.0)
    band1, base = lanes(switches, base1, 6)

    # p-channel rows share one well: code inverters, ramp switch and detector pair
    base2 = base
    inverters = [switches[f"XMBI{bit}N"].x0 for bit in "3210"]
    ramp, ramp_tap = row(block, base2, "p", [
        ("XMBI3P", 0.84, 0.15, 1, "TON3B", "TON3", "VCTL", inverters[0]),
        ("XMBI2P", 0.84, 0.15, 1, "TON2B", "TON2", "VCTL", inverters[1]),
        ("XMBI1P", 0.84, 0.15, 1, "TON1B", "TON1", "VCTL", inverters[2]),
        ("XMBI0P", 0.84, 0.15, 1, "TON0B", "TON0", "VCTL", inverters[3]),
        ("XMD1", 8, 0.5, 2, "DA", "RAMP", "TT", switches["XMRR"].x0 + 0.8),
        ("XMD2", 8, 0.5, 2, "DO", "VTH", "TT"), ("XMST", 2, 0.35, 1, "TT", "QB", "TS"),
        ("XMSR", 6.72, 0.5, 16, "RAMP", "QB", "RS")],
        lvt=("XMD1", "XMD2", "XMST", "XMSR"))
    band2, base = lanes(ramp, base2, 4)

    # bias mirrors: threshold, ramp, detector tail and timeout pull-up
    base3 = base
    mirrors, mirrors_tap = row(block, base3, "p", [
        ("XMPB", 2, 0.5, 1, "IBIAS", "IBIAS", "VCTL"), ("XMPT", 2, 0.5, 1, "TS1", "IBIAS", "VCTL"),
        ("XMPTC", 0.42, 0.5, 1, "VTH", "VSS", "TS1"),
        ("XMPR", 32, 0.5, 16, "RS", "IBIAS", "VCTL"), ("XMPD", 32, 0.5, 16, "TS", "IBIAS", "VCTL"),
        ("XMCL", 4, 0.5, 2, "TIMEOUTB", "IBIAS", "VCTL")], x=1.0,
        lvt=("XMPB", "XMPT", "XMPTC", "XMPR", "XMPD", "XMCL"))
    bridge(block, "TS1", mirrors["XMPT"], mirrors["XMPTC"])
    band3, base = lanes(mirrors, base3, 3)

    # latch, set path, trigger delay and arm gate, p-channel half
    base4 = base
    latch_p, latch_p_tap = row(block, base4, "p", [
        ("XMQB3", 4, 0.15, 1, "QB", "READY", "VCTL"), ("XMQB2", 8, 0.15, 2, "QB", "TIMEOUTB", "VCTL"),
        ("XMQB1", 4, 0.15, 1, "QB", "Q", "VCTL"), ("XMQ2", 2, 0.15, 1, "Q", "QB", "VCTL"),
        ("XMQ1", 2, 0.15, 1, "Q", "SETB", "VCTL"), ("XMON2", 4, 0.15, 1, "ON", "QB", "VCTL"),
        ("XMSE3", 1, 0.15, 1, "SETB", "ARMR", "VCTL", 24.0), ("XMSE2", 1, 0.15, 1, "SETB", "TDB", "VCTL"),
        ("XMSE1", 1, 0.15, 1, "SETB", "TRIG", "VCTL"),
        ("XMT1P", 0.84, 0.5, 1, "TD1", "TRIG", "VCTL", 32.0), ("XMT2P", 0.84, 0.5, 1, "TD2", "TD1", "VCTL"),
        ("XMT3P", 0.84, 0.5, 1, "TDB", "TD2", "VCTL"),
        ("XMAA2", 1, 0.15, 1, "ARMB", "READY", "VCTL", 41.0), ("XMAA1", 1, 0.15, 1, "ARMB", "ARM", "VCTL"),
        ("XMAI2", 1, 0.15, 1, "ARMR", "ARMB", "VCTL")], x=1.0)
    band4, base = lanes(latch_p, base4, 7)
    block.box("nwell", 0.0, ramp_tap.y0 - 0.3, max(d.x1 for d in {**ramp, **mirrors, **latch_p}.values()) + 0.9,
              band4[0] - 0.6)

    # n-channel half
    base5 = base
    latch_n, latch_n_tap = row(block, base5, "n", [
        ("XMQB6", 6, 0.15, 2, "QN3", "READY", "VSS", latch_p["XMQB3"].x0),
        ("XMQB5", 6, 0.15, 2, "QN2", "TIMEOUTB", "QN3", latch_p["XMQB2"].x0),
        ("XMQB4", 6, 0.15, 2, "QB", "Q", "QN2", latch_p["XMQB1"].x0),
        ("XMQ4", 2, 0.15, 1, "QN1", "QB", "VSS", latch_p["XMQ2"].x0),
        ("XMQ3", 2, 0.15, 1, "Q", "SETB", "QN1", latch_p["XMQ1"].x0),
        ("XMON1", 2, 0.15, 1, "ON", "QB", "VSS", latch_p["XMON2"].x0),
        ("XMSE6", 2, 0.15, 1, "SN2", "ARMR", "VSS", 24.0),
        ("XMSE5", 2, 0.15, 1, "SN1", "TDB", "SN2"), ("XMSE4", 2, 0.15, 1, "SETB", "TRIG", "SN1"),
        ("XMT1N", 0.42, 0.5, 1, "TD1", "TRIG", "VSS", 32.0),
        ("XMT2N", 0.42, 0.5, 1, "TD2", "TD1", "VSS"), ("XMT3N", 0.42, 0.5, 1, "TDB", "TD2", "VSS"),
        ("XMAA4", 1, 0.15, 1, "AN1", "READY", "VSS", 41.0),
        ("XMAA3", 1, 0.15, 1, "ARMB", "ARM", "AN1"), ("XMAI1", 0.5, 0.15, 1, "ARMR", "ARMB", "VSS")])
    band5, _ = lanes(latch_n, base5, 1)
    devices = {**caps, **switches, **ramp, **mirrors, **latch_p, **latch_n}

    def at(*picks):
        return [(devices[name], *rest) for name, *rest in picks]

    # margins: long nets on the left, rails and the threshold node on the right
    right = max(max(device.x1 for device in devices.values()), units[-1].x1) + 2.6
    spines = {"QB": -0.8, "IBIAS": -2.4, "TIMEOUTB": right - 0.8, "VCTL": right, "VTH": right + 0.8,
              "VSS": right + 1.6}
    pins = {}

    # ramp capacitors to their switches
    for lane, bit in zip(band0[1:], "3210"):
        join(f"B{bit}", at((f"XCB{bit}", "d"), (f"XMS{bit}", "d"), (f"XMBP{bit}", "d")), lane)
    join("RAMP", at(("XCF", "d"), ("XMS3", "s"), ("XMS2", "s"), ("XMS1", "s"), ("XMS0", "s"), ("XMRR", "d")), band0[5])
    join("VCTL", at(*[(name, "g") for name in caps]), band0[0], spines["VCTL"])

    # code inverters, ramp and detector between the switch row and the ramp row
    for bit in "3210":
        pins[f"TON{bit}"] = join(f"TON{bit}", at((f"XMS{bit}", "g"), (f"XMBI{bit}N", "g"), (f"XMBI{bit}P", "g")),
                                  band1[0])
        join(f"TON{bit}B", at((f"XMBP{bit}", "g"), (f"XMBI{bit}N", "d"), (f"XMBI{bit}P", "d")), band1[1])
    join("RAMP", at(("XMRR", "d"), ("XMSR", "d"), ("XMD1", "g", devices["XMRR"].x1 + 0.5)), band1[2])
    join("DA", at(("XMN1", "d"), ("XMN1", "g"), ("XMN2", "g"), ("XMD1", "d", devices["XMN1"].g.cx)), band1[3])
    join("DO", at(("XMN2", "d"), ("XMDR", "d"), ("XMD2", "d"), ("XMC", "g")), band1[5])
    pins["STOP"] = join("STOP", at(("XMZ", "g"),), band1[0])
    join("TIMEOUTB", at(("XMC", "d"), ("XMZ", "d")), band1[1], spines["TIMEOUTB"])
    join("QB", at(("XMRR", "g"), ("XMDR", "g"), ("XMSR", "g"), ("XMST", "g")), band1[4], spines["QB"])

    # ramp row to the mirrors
    join("TT", at(("XMST", "d"), ("XMD1", "s"), ("XMD2", "s", devices["XMD2"].x0 + 0.18)), band2[0])
    join("RS", at(("XMSR", "s"), ("XMPR", "d")), band2[1])
    join("TS", at(("XMST", "s"), ("XMPD", "d", devices["XMPD"].x1 - 2.0)), band2[2])
    join("VTH", at(("XMD2", "g"), ("XMPTC", "d")), band2[3], spines["VTH"])

    # mirror gates and the timeout node
    pins["IBIAS"] = join("IBIAS", at(("XMPB", "d"), ("XMPB", "g"), ("XMPT", "g"), ("XMPR", "g"), ("XMPD", "g"), ("XMCL", "g")),
                         band3[0], spines["IBIAS"])
    join("TIMEOUTB", at(("XMCL", "d"), ("XMQB2", "g")), band3[1], spines["TIMEOUTB"])
    join("VSS", at(("XMPTC", "g"),), band3[2], spines["VSS"])

    # latch, set path, trigger delay and arm gate
    join("QB", at(("XMQB3", "d"), ("XMQB2", "d"), ("XMQB1", "d"), ("XMQ2", "g"), ("XMON2", "g"),
                  ("XMQB4", "d", devices["XMQB1"].x1 + 0.5), ("XMQ4", "g"), ("XMON1", "g")), band4[0], spines["QB"])
    join("TD1", at(("XMT1P", "d"), ("XMT2P", "g"), ("XMT1N", "d"), ("XMT2N", "g")), band4[0])
    join("ARMB", at(("XMAA1", "d"), ("XMAA2", "d"), ("XMAI2", "g"), ("XMAA3", "d"), ("XMAI1", "g")), band4[0])
    join("Q", at(("XMQB1", "g"), ("XMQ2", "d"), ("XMQ1", "d"), ("XMQB4", "g", devices["XMQB1"].g.cx), ("XMQ3", "d")),
         band4[1])
    join("TD2", at(("XMT2P", "d"), ("XMT3P", "g"), ("XMT2N", "d"), ("XMT3N", "g")), band4[1])
    pins["ARM"] = join("ARM", at(("XMAA1", "g"), ("XMAA3", "g")), band4[1])
    pins["ON"] = join("ON", at(("XMON2", "d"), ("XMON1", "d")), band4[2])
    join("TDB", at(("XMSE2", "g"), ("XMSE5", "g"), ("XMT3P", "d"), ("XMT3N", "d")), band4[2])
    join("TIMEOUTB", at(("XMQB2", "g"), ("XMQB5", "g", devices["XMQB2"].g.cx)), band4[3])
    pins["TRIG"] = join("TRIG", at(("XMSE1", "g"), ("XMSE4", "g"), ("XMT1P", "g"), ("XMT1N", "g")), band4[3])
    join("SETB", at(("XMQ1", "g"), ("XMQ3", "g"), ("XMSE3", "d"), ("XMSE2", "d"), ("XMSE1", "d"), ("XMSE4", "d")),
         band4[4])
    join("ARMR", at(("XMSE3", "g"), ("XMSE6", "g"), ("XMAI2", "d"), ("XMAI1", "d")), band4[5])
    pins["READY"] = join("READY", at(("XMQB3", "g"), ("XMQB6", "g", devices["XMQB3"].g.cx), ("XMAA2", "g"), ("XMAA4", "g")), band4[6])

    # series nodes above the n-channel half
    for net, upper, lower in (("QN3", "XMQB6", "XMQB5"), ("QN2", "XMQB5", "XMQB4"), ("QN1", "XMQ4", "XMQ3"),
                              ("SN2", "XMSE6", "XMSE5"), ("SN1", "XMSE5", "XMSE4"), ("AN1", "XMAA4", "XMAA3")):
        bridge(block, net, devices[upper], devices[lower])

    # threshold node: last resistor head and the filter capacitor
    head = units[48].b
    filter_cap = mim(block, right + 4.0, 15.0, 16, 16)
    rise = block.via("met1", "met3", head.cx, head.cy)
    for pad in rise:
        block.claim("VTH", pad)
    trunk(block, "VTH", [(head.cx, head.cy), (spines["VTH"], 16.0)], 16.0)
    block.claim("VTH", block.box("met4", head.cx, 15.8, filter_cap.top.x0 + 0.5, 16.2))

    # rails: every tap strip and the resistor ground to its spine
    heights = {"VCTL": [band0[0]], "VTH": [16.0, band2[3]], "VSS": [band3[2]]}
    for rail, strip in (("VSS", caps_tap), ("VSS", switches_tap), ("VSS", latch_n_tap), ("VSS", substrate),
                        ("VSS", ground), ("VCTL", ramp_tap), ("VCTL", mirrors_tap), ("VCTL", latch_p_tap)):
        block.claim(rail, block.box("met1", strip.x1 - 0.1, strip.y0, spines[rail] + 0.3, strip.y1))
        for pad in block.via("met1", "met3", spines[rail], strip.cy):
            block.claim(rail, pad)
        heights[rail].append(strip.cy)

    # filter capacitor to ground, bias capacitor to VCTL through met2 under the other spines
    block.claim("VSS", block.box("met3", spines["VSS"], 24.0, filter_cap.bottom.x0 + 0.5, 24.6))
    bias_cap = mim(block, right + 4.0, 36.0, 32, 32)
    block.claim("IBIAS", block.box("met4", pins["IBIAS"].x1 - 0.4, pins["IBIAS"].y0, bias_cap.top.x0 + 0.5,
                                   pins["IBIAS"].y1))
    tab = bias_cap.bottom.x0 - 1.0
    for x in (spines["VCTL"], tab):
        for pad in block.via("met2", "met3", x, 37.0):
            block.claim("VCTL", pad)
    block.claim("VCTL", block.wire("met2", [(spines["VCTL"], 37.0), (tab, 37.0)])[0])
    block.claim("VCTL", block.box("met3", tab - 0.25, 36.6, bias_cap.bottom.x0 + 0.5, 37.4))
    heights["VCTL"].append(37.0)

    # spines
    for net, ys in (("QB", [band1[4], band4[0]]), ("TIMEOUTB", [band1[1], band3[1]]), *heights.items()):
        block.claim(net, block.wire("met3", [(spines[net], min(ys)), (spines[net], max(ys))])[0])

    # ports
    for net, rect in pins.items():
        block.pin(net, rect)
    block.pin("VCTL", Rect("met3", spines["VCTL"] - 0.15, heights["VCTL"][0], spines["VCTL"] + 0.15, 37.0))
    block.pin("VSS", Rect("met3", spines["VSS"] - 0.15, 24.0, spines["VSS"] + 0.15, 24.6))
    return block

def reference():
    """Beta-multiplier current reference"""
    block = Block("reference")
    names = ["VSS", "VCTL", "VN", "VP", "SU", "RC", "RB", "READY", "VS", "LOW", "IBOS"]
    spines = {net: -0.8 - 0.8 * k for k, net in enumerate(names)}
    heights = {net: [] for net in spines}
    pins = {}

    def join(net, pickups, y, spine=True):
        if spine and net in spines:
            heights[net].append(y)
        return connect(block, net, pickups, y, spines.get(net) if spine else None)

    def rail(net, strip):
        block.claim(net, block.box("met1", spines[net] - 0.3, strip.y0, strip.x0 + 0.1, strip.y1))
        for pad in block.via("met1", "met3", spines[net], strip.cy):
            block.claim(net, pad)
        heights[net].append(strip.cy)

    # resistor string: 42 units between dummies, VCTL at the first top head, VR at the last
    units = [resistor(block, 1.0 + i * RES_PITCH, 0.0, 10) for i in range(44)]
    resistor_implant(block, units[0].x0, 0.0, units[-1].x1, units[0].y1)
    for i in range(1, 42):
        head = "a" if i % 2 else "b"
        left, right = getattr(units[i], head), getattr(units[i + 1], head)
        block.claim(f"R{i}", block.box("met1", left.x0, left.cy - 0.25, right.x1, left.cy + 0.25))
    substrate = tap(block, "p", units[0].x0, -2.6, units[-1].x1)
    block.claim("VSS", substrate)
    for dummy in (units[0], units[-1]):
        block.claim("VSS", block.box("met1", dummy.a.x0, substrate.y0, dummy.a.x1, dummy.b.y1))
    rail("VSS", substrate)

    # 1:8 pair, common centroid: the unit device in the middle of the eight, dummies at the ends
    base = 19.5
    pitch = 4.87 + 1.0
    left_x = [1.0 + k * pitch for k in range(5)]
    middle_x = left_x[-1] + 4.87 + 2.6
    right_x = [middle_x + 4.87 + 2.6 + k * pitch for k in range(5)]
    pair = {}
    for k, x in enumerate(left_x + right_x):
        name = "DUMMY_L" if k == 0 else "DUMMY_R" if k == 9 else f"XMP2_{k}"
        nets = ("VR", "VR", "VR") if name.startswith("DUMMY") else ("VN", "VP", "VR")
        pair[name] = transistor(block, x, base, "p", 24, 2, 2, lvt=True, d=nets[0], g=nets[1], s=nets[2])
    pair["XMP1"] = transistor(block, middle_x, base, "p", 24, 2, 2, lvt=True, d="VP", g="VP", s="VCTL")
    wells = {}
    for side, xs, net in (("left", left_x, "VR"), ("middle", [middle_x], "VCTL"), ("right", right_x, "VR")):
        x0, x1 = xs[0] - 0.3, xs[-1] + 4.87 + 0.3
        strip = tap(block, "n", x0, base - 1.65, x1)
        block.claim(net, strip)
        block.box("nwell", x0 - 0.3, base - 2.0, x1 + 0.3, base + 12.9)
        wells[side] = strip
    for name, device in pair.items():
        strip = wells["middle"] if name == "XMP1" else wells["left"] if device.x0 < middle_x else wells["right"]
        tie(block, device, "s", strip)
        if name.startswith("DUMMY"):
            tie(block, device, "d", strip)
            tie_gate(block, device, "VR")

    # string ends: VR head to both outer wells, VCTL head and the middle well to VCTL
    band0 = [15.6, 16.4, 17.2]
    vctl_head, vr_head = units[1].b, units[42].b
    for net, head in (("VR", vr_head), ("VCTL", vctl_head)):
        for pad in block.via("met1", "met3", head.cx, head.cy):
            block.claim(net, pad)
    points = {"VR": [(vr_head.cx, vr_head.cy)], "VCTL": [(vctl_head.cx, vctl_head.cy)]}
    for side, net in (("left", "VR"), ("right", "VR"), ("middle", "VCTL")):
        strip = wells[side]
        x = strip.x0 + 3.5 if side == "left" else strip.x1 - 1.2 if side == "right" else strip.cx
        for pad in block.via("met1", "met3", x, strip.cy):
            block.claim(net, pad)
        points[net].append((x, strip.cy))
    trunk(block, "VR", points["VR"], band0[0])
    join("VN", [(device, "d", device.g.cx) for name, device in pair.items() if name.startswith("XMP2")], band0[1])
    heights["VCTL"].append(band0[2])
    trunk(block, "VCTL", points["VCTL"] + [(spines["VCTL"], band0[2])], band0[2])

    # n-channel mirror and the bias outputs
    band1, base = lanes(pair, 19.5, 4)
    join("VP", [(device, "g") for device in pair.values() if device.nets["g"] == "VP"] +
         [(pair["XMP1"], "d", pair["XMP1"].g.cx)], band1[0])
    mirror, mirror_tap = row(block, base, "n", [
        ("XMN1", 2, 10, 1, "VN", "VN", "VSS"), ("XMN2", 2, 10, 1, "VP", "VN", "VSS"),
        ("XMOC1", 2, 10, 1, "IBCMP", "VN", "VSS"), ("XMOC2", 2, 10, 1, "IBCMP", "VN", "VSS"),
        ("XMOS1", 2, 10, 1, "IBOS", "VN", "VSS"), ("XMOS2", 2, 10, 1, "IBOS", "VN", "VSS")], x=1.0)
    rail("VSS", mirror_tap)
    join("VP", [(mirror["XMN2"], "d")], band1[0])
    join("VN", [(mirror["XMN1"], "d"), (mirror["XMN1"], "g")] +
         [(mirror[name], "g") for name in ("XMN2", "XMOC1", "XMOC2", "XMOS1", "XMOS2")], band1[1])
    pins["IBCMP"] = join("IBCMP", [(mirror["XMOC1"], "d"), (mirror["XMOC2"], "d")], band1[2])
    pins["IBOS"] = join("IBOS", [(mirror["XMOS1"], "d"), (mirror["XMOS2"], "d")], band1[3], spine=False)

    # supply sense: a unit sink, and a quarter unit of four in series for hysteresis
    band2, base = lanes(mirror, base, 3)
    sense, sense_tap = row(block, base, "n", [
        ("XMVH", 0.42, 1, 1, "VQ4", "LOW", "VSS"), ("XMVQ4", 2, 10, 1, "VQ3", "VN", "VQ4"),
        ("XMVQ3", 2, 10, 1, "VQ2", "VN", "VQ3"), ("XMVQ2", 2, 10, 1, "VQ1", "VN", "VQ2"),
        ("XMVQ1", 2, 10, 1, "VS", "VN", "VQ1"), ("XMVN", 2, 10, 1, "VS", "VN", "VSS")], x=1.0)
    rail("VSS", sense_tap)
    for left, right, net in (("XMVH", "XMVQ4", "VQ4"), ("XMVQ4", "XMVQ3", "VQ3"), ("XMVQ3", "XMVQ2", "VQ2"),
                             ("XMVQ2", "XMVQ1", "VQ1")):
        bridge(block, net, sense[left], sense[right])
    join("VN", [(sense[name], "g") for name in ("XMVQ4", "XMVQ3", "XMVQ2", "XMVQ1", "XMVN")], band2[0])
    join("VS", [(sense["XMVQ1"], "d"), (sense["XMVN"], "d")], band2[1])
    join("LOW", [(sense["XMVH"], "g")], band2[2])

    # start-up sense and the READY delay's n-channel side
    band3, base = lanes(sense, base, 8)
    delay_n, delay_n_tap = row(block, base, "n", [
        ("XMSD", 2, 10, 1, "SU", "VN", "VSS"), ("XMST", 1, 2, 1, "VP", "SU", "VSS"),
        ("XMRR", 0.42, 1, 1, "RC", "SU", "VSS"), ("XMI1S", 0.42, 4, 1, "NB", "VS", "VSS"),
        ("XMI1N", 0.42, 4, 1, "RB", "RC", "NB"), ("XMI2N", 0.42, 0.15, 1, "READY", "RB", "VSS"),
        ("XMRD", 2, 0.15, 1, "READY", "SU", "VSS"), ("XMVIN", 0.42, 4, 1, "LOW", "VS", "VSS"),
        ("XMRV", 0.42, 1, 1, "RC", "LOW", "VSS"), ("XMRL", 2, 0.15, 1, "READY", "LOW", "VSS")], x=1.0, lvt=("XMRD",))
    rail("VSS", delay_n_tap)
    bridge(block, "NB", delay_n["XMI1S"], delay_n["XMI1N"])
    join("VN", [(delay_n["XMSD"], "g")], band3[0])
    join("SU", [(delay_n["XMSD"], "d"), (delay_n["XMST"], "g"), (delay_n["XMRR"], "g"), (delay_n["XMRD"], "g")],
         band3[1])
    join("VP", [(delay_n["XMST"], "d")], band3[2])
    rc_lane = join("RC", [(delay_n["XMRR"], "d"), (delay_n["XMI1N"], "g"), (delay_n["XMRV"], "d")], band3[3])
    join("RB", [(delay_n["XMI1N"], "d"), (delay_n["XMI2N"], "g")], band3[4])
    join("READY", [(delay_n["XMI2N"], "d"), (delay_n["XMRD"], "d"), (delay_n["XMRL"], "d")], band3[5])
    join("VS", [(delay_n["XMI1S"], "g"), (delay_n["XMVIN"], "g")], band3[6])
    join("LOW", [(delay_n["XMVIN"], "d"), (delay_n["XMRV"], "g"), (delay_n["XMRL"], "g")], band3[7])

    # start-up pull-up chain, gates at VSS
    band4, base = lanes(delay_n, base, 1)
    chain1, chain1_tap = row(block, base, "p", [
        ("XMSU1", 1, 20, 1, "SU1", "VSS", "VCTL"), ("XMSU2", 1, 20, 1, "SU2", "VSS", "SU1"),
        ("XMSU3", 1, 20, 1, "SU3", "VSS", "SU2")], x=1.0)
    bridge(block, "SU1", chain1["XMSU1"], chain1["XMSU2"])
    bridge(block, "SU2", chain1["XMSU2"], chain1["XMSU3"])
    join("VSS", [(device, "g") for device in chain1.values()], band4[0])
    band5, base = lanes(chain1, base, 2)
    chain2, chain2_tap = row(block, base, "p", [
        ("XMSU4", 1, 20, 1, "SU4", "VSS", "SU3"), ("XMSU5", 1, 20, 1, "SU5", "VSS", "SU4"),
        ("XMSU6", 1, 20, 1, "SU", "VSS", "SU5")], x=1.0)
    bridge(block, "SU4", chain2["XMSU4"], chain2["XMSU5"])
    bridge(block, "SU5", chain2["XMSU5"], chain2["XMSU6"])
    join("SU3", [(chain1["XMSU3"], "d"), (chain2["XMSU4"], "s")], band5[0], spine=False)
    join("VSS", [(device, "g") for device in chain2.values()], band5[1])

    # READY delay's p-channel side and the supply sense load
    band6, base = lanes(chain2, base, 7)
    delay_p, delay_p_tap = row(block, base, "p", [
        ("XMRC", 4, 4, 1, "RC", "VP", "VCTL"), ("XMI1P", 0.42, 2, 1, "RB", "RC", "VCTL"),
        ("XMI1Q", 0.42, 2, 1, "RB", "VS", "VCTL"), ("XMFB", 0.42, 0.5, 1, "RC", "RB", "VCTL"),
        ("XMI2P", 0.84, 0.15, 1, "READY", "RB", "VCTL"), ("XMVP", 8, 10, 4, "VS", "VSS", "VCTL"),
        ("XMVIP", 0.42, 2, 1, "LOW", "VS", "VCTL")], x=1.0, lvt=("XMRC", "XMI1Q", "XMVIP"))
    join("SU", [(chain2["XMSU6"], "d")], band6[0])
    join("VP", [(delay_p["XMRC"], "g")], band6[1])
    join("RC", [(delay_p["XMRC"], "d"), (delay_p["XMI1P"], "g"), (delay_p["XMFB"], "d")], band6[2])
    join("RB", [(delay_p["XMI1P"], "d"), (delay_p["XMI1Q"], "d"), (delay_p["XMFB"], "g"), (delay_p["XMI2P"], "g")],
         band6[3])
    join("VS", [(delay_p["XMI1Q"], "g"), (delay_p["XMVP"], "d"), (delay_p["XMVIP"], "g")], band6[4])
    join("LOW", [(delay_p["XMVIP"], "d")], band6[5])
    join("VSS", [(delay_p["XMVP"], "g")], band6[6])
    band7, top = lanes(delay_p, base, 3)
    pins["READY"] = join("READY", [(delay_p["XMI2P"], "d")], band7[0])
    for strip in (chain1_tap, chain2_tap, delay_p_tap):
        rail("VCTL", strip)
    block.box("nwell", chain1_tap.x0 - 0.4, chain1_tap.y0 - 0.3, max(chain1_tap.x1, delay_p_tap.x1) + 0.4,
              band7[0] - 0.6)

    # READY delay capacitor beside the n-channel rows, start-up coupling capacitor beside the chain
    right = max(device.x1 for group in (pair, mirror, sense, delay_n, chain1, chain2, delay_p)
                for device in group.values()) + 1.0
    delay = mim(block, right + 3.0, band3[3] - 6.0, 12, 12)
    block.claim("RC", block.box("met4", rc_lane.x1 - 0.4, band3[3] - 0.2, delay.top.x0 + 0.6, band3[3] + 0.2))
    block.claim("VSS", block.box("met1", delay_n_tap.x1 - 0.1, delay_n_tap.y0, right + 1.0, delay_n_tap.y1))
    for pad in block.via("met1", "met3", right + 1.0, delay_n_tap.cy):
        block.claim("VSS", pad)
    block.claim("VSS", block.box("met3", right + 0.75, delay_n_tap.cy - 0.25, delay.bottom.x0 + 0.5,
                                 delay_n_tap.cy + 0.25))
    coupling = mim(block, right + 3.0, band6[0] + 1.0, 10, 10)
    block.claim("SU", block.box("met4", spines["SU"], band6[0] - 0.2, right + 3.5, band6[0] + 0.2))
    block.claim("SU", block.box("met3", right + 3.2, band6[0] - 0.3, right + 3.8, coupling.bottom.y0 + 0.5))
    for pad in block.via("met3", "met4", right + 3.5, band6[0]):
        block.claim("SU", pad)
    block.claim("VCTL", block.box("met1", delay_p_tap.x1 - 0.1, delay_p_tap.y0, right + 1.0, delay_p_tap.y1))
    for pad in block.via("met1", "met4", right + 1.0, delay_p_tap.cy):
        block.claim("VCTL", pad)
    block.claim("VCTL", block.box("met4", right + 0.75, delay_p_tap.cy - 0.25, coupling.top.x0 + 0.5,
                                  delay_p_tap.cy + 0.25))

    # spines and ports
    for net, x in spines.items():
        ys = heights[net]
        if len(ys) > 1:
            block.claim(net, block.wire("met3", [(x, min(ys)), (x, max(ys))])[0])
    for net, rect in pins.items():
        block.pin(net, rect)
    for net in ("VCTL", "VSS"):
        block.pin(net, Rect("met3", spines[net] - 0.15, min(heights[net]), spines[net] + 0.15, max(heights[net])))
    return block

def comparator():
    """Common-gate zero-crossing comparator"""
    block = Block("comparator")
    names = ["VSS", "VCTL", "G", "T", "B"]
    spines = {net: -0.8 - 0.8 * k for k, net in enumerate(names)}
    heights = {net: [] for net in spines}
    pins = {}

    def join(net, pickups, y, spine=True):
        if spine and net in spines:
            heights[net].append(y)
        return connect(block, net, pickups, y, spines.get(net) if spine else None)

    def rail(net, strip):
        block.claim(net, block.box("met1", spines[net] - 0.3, strip.y0, strip.x0 + 0.1, strip.y1))
        for pad in block.via("met1", "met3", spines[net], strip.cy):
            block.claim(net, pad)
        heights[net].append(strip.cy)

    def lift_head(net, head):
        for pad in block.via("met1", "met3", head.cx, head.cy):
            block.claim(net, pad)
        return (head.cx, head.cy)

    def dummies(devices, net):
        for name, device in devices.items():
            if name.startswith("DUM"):
                tie_gate(block, device, net)

    # input resistors in common centroid (reference units either side of the sense unit),
    # then the string that sets the cascode gate, each group between dummies
    units = [resistor(block, 1.0 + i * RES_PITCH, 0.0, 10) for i in range(26)]
    resistor_implant(block, units[0].x0, 0.0, units[-1].x1, units[0].y1)
    substrate = tap(block, "p", units[0].x0, -2.6, units[-1].x1)
    block.claim("VSS", substrate)
    rail("VSS", substrate)
    for dummy in (units[0], units[4], units[25]):
        block.claim("VSS", block.box("met1", dummy.a.x0, substrate.y0, dummy.a.x1, dummy.b.y1))
    block.claim("VSS", block.box("met1", units[3].b.x0, units[3].b.cy - 0.25, units[4].b.x1, units[3].b.cy + 0.25))
    for end in (units[1].a, units[3].a):
        for pad in block.via("met1", "met2", end.cx, end.cy):
            block.claim("RR1", pad)
    block.claim("RR1", block.wire("met2", [(units[1].a.cx, units[1].a.cy), (units[3].a.cx, units[1].a.cy)])[0])
    for k in range(1, 20):
        head = "a" if k % 2 else "b"
        left, right = getattr(units[4 + k], head), getattr(units[5 + k], head)
        block.claim(f"RT{k}", block.box("met1", left.x0, left.cy - 0.25, right.x1, left.cy + 0.25))
    pins["VC"] = units[2].a

    # input pair and clamp detector, each interdigitated between dummies
    base = 19.4
    inputs, inputs_tap = row(block, base, "n", [
        ("DUM_I1", 10, 1, 2, "VSS", "VSS", "VSS"), ("XNS1", 10, 1, 2, "DS", "G", "SS"),
        ("XNR", 10, 1, 2, "DR", "G", "SR"), ("XNS2", 10, 1, 2, "DS", "G", "SS"),
        ("DUM_I2", 10, 1, 2, "VSS", "VSS", "VSS"),
        ("DUM_D1", 1.5, 0.5, 1, "VSS", "VSS", "VSS"), ("XDN1", 1.5, 0.5, 1, "DD", "G", "SS"),
        ("XDR", 1.5, 0.5, 1, "VCTL", "G", "SR"), ("XDN2", 1.5, 0.5, 1, "DD", "G", "SS"),
        ("DUM_D2", 1.5, 0.5, 1, "VSS", "VSS", "VSS"), ("XNC", 8, 0.15, 2, "VSS", "CG", "SS")], x=1.0)
    dummies(inputs, "VSS")
    rail("VSS", inputs_tap)
    band0 = [14.9, 15.7, 16.5, 17.3]
    heights["T"].append(band0[0])
    trunk(block, "T", [lift_head("T", units[5].b), (spines["T"], band0[0])], band0[0])
    heights["G"].append(band0[1])
    trunk(block, "G", [lift_head("G", units[24].b), (spines["G"], band0[1])], band0[1])
    join("SR", [(inputs["XNR"], "s"), (inputs["XDR"], "s")], band0[2], spine=False)
    trunk(block, "SR", [lift_head("SR", units[1].b), (inputs["XNR"].x0 - 0.5, band0[2])], band0[2])
    join("SS", [(inputs[name], "s") for name in ("XNS1", "XNS2", "XDN1", "XDN2", "XNC")], band0[3], spine=False)
    trunk(block, "SS", [lift_head("SS", units[2].b), (inputs["XNS1"].x0 - 0.5, band0[3])], band0[3])
    # cascodes under the loads' drain gaps, so each sense drain meets its load in one column
    band1, base = lanes(inputs, base, 7)
    load_x = {"DUM_L1": 1.0, "XPS1": 7.38, "XK": 12.96, "XPR": 15.84, "XP2": 21.6, "XPS2": 24.25, "DUM_L2": 30.63,
              "XP3": 37.01, "XP4": 39.54, "XPD": 42.07, "XCP": 48.45, "XPB": 50.98, "XPC": 57.36}
    column_a = load_x["XPS1"] + 4.58 + 0.5
    column_b = load_x["XPS2"] - 0.5
    cascodes, cascodes_tap = row(block, base, "n", [
        ("DUM_C1", 1.25, 0.5, 1, "VSS", "VSS", "VSS", column_a - 0.5 - 1.08 - 1.8 - 1.08),
        ("XNSC1", 1.25, 0.5, 1, "X", "T", "DS", column_a - 0.5 - 1.08),
        ("XNRC", 1.25, 0.5, 1, "G", "T", "DR", (column_a + column_b) / 2 - 0.54),
        ("XNSC2", 1.25, 0.5, 1, "X", "T", "DS", column_b - 0.5 - 1.08),
        ("XH", 0.42, 0.15, 1, "X", "O2", "XHS", column_b + 0.7),
        ("DUM_C2", 1.25, 0.5, 1, "VSS", "VSS", "VSS"),
        ("XN2", 4, 0.5, 2, "O2", "B", "VSS"), ("XN3", 2, 0.15, 1, "O3", "O2", "VSS"),
        ("XN4", 2, 0.15, 1, "CMP", "O3", "VSS"), ("XNB", 0.5, 0.5, 1, "B", "B", "VSS"),
        ("XCK", 0.42, 2, 1, "CG", "B", "VSS"), ("XCN", 0.42, 4, 1, "CG", "CG", "VSS"),
        ("XHL", 0.42, 8, 1, "XHS", "B", "VSS"), ("XNQ", 0.5, 0.5, 1, "Q", "B", "VSS")],
        lvt=("DUM_C1", "XNSC1", "XNRC", "XNSC2", "DUM_C2"))
    dummies(cascodes, "VSS")
    rail("VSS", cascodes_tap)
    join("G", [(inputs[name], "g") for name in ("XNS1", "XNR", "XNS2", "XDN1", "XDR", "XDN2")] +
         [(cascodes["XNRC"], "d")], band1[0])
    join("DS", [(inputs["XNS1"], "d"), (inputs["XNS2"], "d"), (cascodes["XNSC1"], "s"), (cascodes["XNSC2"], "s")],
         band1[1], spine=False)
    join("DR", [(inputs["XNR"], "d"), (cascodes["XNRC"], "s")], band1[2], spine=False)
    join("VCTL", [(inputs["XDR"], "d")], band1[4])
    join("XHS", [(cascodes["XH"], "s", cascodes["XH"].x1 + 0.5), (cascodes["XHL"], "d")], band1[6], spine=False)

    # loads in common centroid between dummies, the ceiling device and second stage in their gaps
    band2, base = lanes(cascodes, base, 7)
    loads, loads_tap = row(block, base, "p", [entry + (load_x[entry[0]],) for entry in [
        ("DUM_L1", 2, 4, 1, "VCTL", "VCTL", "VCTL"), ("XPS1", 2, 4, 1, "X", "IBIAS", "VCTL"),
        ("XK", 2, 0.5, 1, "VSS", "Q", "X"), ("XPR", 2, 4, 1, "T", "IBIAS", "VCTL"),
        ("XP2", 2, 0.15, 1, "O2", "X", "VCTL"), ("XPS2", 2, 4, 1, "X", "IBIAS", "VCTL"),
        ("DUM_L2", 2, 4, 1, "VCTL", "VCTL", "VCTL"),
        ("XP3", 0.84, 0.15, 1, "O3", "O2", "VCTL"), ("XP4", 6, 0.15, 2, "CMP", "O3", "VCTL"),
        ("XPD", 2, 4, 1, "DD", "IBIAS", "VCTL"), ("XCP", 1.5, 0.15, 1, "CG", "DD", "VCTL"),
        ("XPB", 2, 4, 1, "IBIAS", "IBIAS", "VCTL"),
        ("XPC", 0.5, 8, 1, "B", "IBIAS", "VCTL")]],
        lvt={"XK": True, "XP2": "hvt", "DUM_L1": True, "XPS1": True, "XPR": True, "XPS2": True,
             "DUM_L2": True, "XPD": True, "XPB": True, "XPC": True})
    dummies(loads, "VCTL")
    rail("VCTL", loads_tap)
    bridge(block, "X", loads["XPS1"], loads["XK"])

    # clamp loop kept local: the clamp switch sits beside XPD, and DD and CG drop straight to the lower lanes
    join("DD", [(inputs["XDN1"], "d"), (inputs["XDN2"], "d"), (loads["XPD"], "d")], band1[3], spine=False)
    join("CG", [(inputs["XNC"], "g"), (cascodes["XCK"], "d"), (cascodes["XCN"], "d"), (cascodes["XCN"], "g"),
                (loads["XCP"], "d")], band1[5], spine=False)
    join("X", [(cascodes["XNSC1"], "d"), (loads["XPS1"], "d", column_a), (loads["XP2"], "g"),
               (cascodes["XNSC2"], "d"), (cascodes["XH"], "d", column_b), (loads["XPS2"], "d", column_b)],
         band2[6], spine=False)
    join("O3", [(cascodes["XN3"], "d"), (cascodes["XN4"], "g"), (loads["XP3"], "d"), (loads["XP4"], "g")], band2[2])
    pins["CMP"] = join("CMP", [(cascodes["XN4"], "d"), (loads["XP4"], "d")], band2[0], spine=False)
    join("Q", [(cascodes["XNQ"], "d"), (loads["XK"], "g")], band2[5], spine=False)
    join("O2", [(loads["XP2"], "d"), (cascodes["XH"], "g"), (cascodes["XN2"], "d"), (cascodes["XN3"], "g"),
                (loads["XP3"], "g")], band2[4], spine=False)
    lanes_to_caps = {}
    lanes_to_caps["B"] = join("B", [(cascodes["XHL"], "g"), (cascodes["XNB"], "d", cascodes["XNB"].x0 - 0.5), (cascodes["XNB"], "g"),
                                    (cascodes["XCK"], "g"), (cascodes["XNQ"], "g"), (cascodes["XN2"], "g"),
                                    (loads["XPC"], "d", cascodes["XHL"].g.cx)], band2[1])
    lanes_to_caps["T"] = join("T", [(cascodes[name], "g") for name in ("XNSC1", "XNRC", "XNSC2")] +
                              [(loads["XPR"], "d")], band2[3])

    # ceiling replica and the clamp switch
    band3, base = lanes(loads, base, 6)
    output, output_tap = row(block, base, "p", [
        ("XD1", 32, 0.15, 16, "Q1", "Q1", "VCTL"), ("XD2", 0.42, 0.5, 1, "Q", "Q", "Q1"),
        ], x=1.0, lvt={"XD1": "hvt", "XD2": True})
    rail("VCTL", output_tap)
    bridge(block, "Q1", output["XD1"], output["XD2"])
    pins["IBIAS"] = join("IBIAS", [(loads[name], "g") for name in ("XPS1", "XPR", "XPS2", "XPD", "XPB", "XPC")] +
                         [(loads["XPB"], "d", loads["XPB"].d.cx)], band3[1], spine=False)
    join("Q", [(loads["XK"], "g"), (output["XD2"], "d"), (output["XD2"], "g")], band3[2], spine=False)
    join("DD", [(loads["XPD"], "d"), (loads["XCP"], "g")], band3[3], spine=False)
    join("Q1", [(output["XD1"], "g"), (output["XD1"], "d", output["XD1"].x0 + 1.0)], band3[4], spine=False)
    join("VSS", [(loads["XK"], "d")], band3[0])
    band4, top = lanes(output, base, 1)
    block.box("nwell", min(loads_tap.x0, output_tap.x0) - 0.4, loads_tap.y0 - 0.3,
              max(loads_tap.x1, output_tap.x1) + 0.4, band4[0] - 0.6)

    # gate capacitors on the right, their bottom plates on a ground spine of their own
    right = max(device.x1 for group in (inputs, cascodes, loads, output) for device in group.values()) + 2.0
    ground = right + 0.8
    block.claim("VSS", block.box("met1", substrate.x1 - 0.1, substrate.y0, ground + 0.3, substrate.y1))
    for pad in block.via("met1", "met3", ground, substrate.cy):
        block.claim("VSS", pad)
    hold = mim(block, right + 2.5, 0.0, 32, 32)
    block.claim("G", block.box("met4", units[24].b.cx, band0[1] - 0.2, hold.top.x0 + 0.5, band0[1] + 0.2))
    caps = {}
    for net, x in (("T", right + 2.5), ("B", right + 15.0)):
        lane = lanes_to_caps[net]
        cap = mim(block, x, band2[4] + 1.0, 10, 10)
        block.claim(net, block.box("met4", lane.x1 - 0.4, lane.y0, x + 1.5, lane.y1))
        block.claim(net, block.box("met4", x + 1.0, lane.y0, x + 1.5, cap.top.y0 + 0.5))
        caps[net] = cap
    top_ground = caps["T"].bottom.y0 + 5.0
    block.claim("VSS", block.wire("met3", [(ground, substrate.cy), (ground, top_ground)])[0])
    block.claim("VSS", block.box("met3", ground, 4.7, hold.bottom.x0 + 0.5, 5.3))
    block.claim("VSS", block.box("met3", ground, top_ground - 0.3, caps["B"].bottom.x0 + 0.5, top_ground + 0.3))

    # spines and ports
    for net, x in spines.items():
        ys = heights[net]
        if len(ys) > 1:
            block.claim(net, block.wire("met3", [(x, min(ys)), (x, max(ys))])[0])
    for net, rect in pins.items():
        block.pin(net, rect)
    for net in ("VCTL", "VSS"):
        block.pin(net, Rect("met3", spines[net] - 0.15, min(heights[net]), spines[net] + 0.15, max(heights[net])))
    return block

def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gds", help="folder for the GDS files")
    args = parser.parse_args()
    out = pathlib.Path(args.out)
    for draw in DRAWN:
        block = draw()
        block.write(out / f"{block.cell.name}.gds")
        print(f"core.py: wrote {out / block.cell.name}.gds, {block.area_um2():.0f} um2")


DRAWN = [comparator, oneshot, reference]

if __name__ == "__main__":
    main()
