# Draws lo_array from the netlists in cells/ with the kit's PCells and writes build/layout/lo_array.gds
import contextlib
import os
import re
import sys

import pya

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
OUTPUT = os.environ.get("LO_ARRAY_GDS", os.path.join(ROOT, "build", "layout", "lo_array.gds"))
CELLS = os.environ.get("LO_ARRAY_CELLS", os.path.join(ROOT, "cells"))
GRID = 0.005

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUTS = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4", "Metal5": "TopVia1"}
PITCH = 0.8
# spines, trunk and bus
RAIL, RAIL_W = 0.6, 0.3


def fail(message):
    print("error: " + message)
    sys.exit(1)


def snap(value):
    return round(value / GRID) * GRID


# Netlist

def read_subcircuits(path, found):
    text = re.sub(r"\n\+", " ", open(path).read())
    current = None
    for words in (line.split() for line in text.splitlines()):
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".include":
            read_subcircuits(os.path.join(os.path.dirname(path), words[1]), found)
        elif keyword == ".subckt":
            current = found[words[1]] = {"ports": words[2:], "lines": []}
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword.startswith("x"):
            current["lines"].append(words)
    return found


def value(text):
    number, suffix = re.match(r"([0-9.eE+-]+)([a-zA-Z]?)", text).groups()
    return float(number) * {"": 1.0, "u": 1.0, "n": 1e-3, "p": 1e-6, "m": 1e3}[suffix.lower()]


def flatten(subcircuits, name, prefix="", nets={}):
    found = []
    for words in subcircuits[name]["lines"]:
        *pins, model = [w for w in words[1:] if "=" not in w]
        pins = [nets.get(n, prefix + n) for n in pins]
        path = prefix + words[0]
        if model in subcircuits:
            found += flatten(subcircuits, model, path + "/", dict(zip(subcircuits[model]["ports"], pins)))
        else:
            params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
            found.append({"name": path, "model": model, "nets": pins, "params": {k: value(v) for k, v in params.items()}})
    return found


subcircuits = read_subcircuits(os.path.join(CELLS, "lo_array.spice"), {})
PORTS = subcircuits["lo_array"]["ports"]
DEVICES = {d["name"]: d for d in flatten(subcircuits, "lo_array")}
USED = set()


def device(name):
    if name not in DEVICES:
        fail("no device " + name)
    USED.add(name)
    return DEVICES[name]


def devices(pattern):
    return [device(n) for n in sorted(DEVICES) if re.fullmatch(pattern, n)]


# Drawing in the current frame

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("lo_array")
index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}
frame = [pya.DTrans()]
labels = []
pcells = {}


@contextlib.contextmanager
def within(trans):
    frame.insert(0, frame[0] * trans)
    yield
    frame.pop(0)


def shift(x, y):
    return within(pya.DTrans(snap(x), snap(y)))


def box(layer, x1, y1, x2, y2):
    b = pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    top.shapes(index[layer]).insert(frame[0] * b)


def hwire(layer, x1, x2, y, width=0.4):
    box(layer, min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2)


def vwire(layer, x, y1, y2, width=0.4):
    box(layer, x - width / 2, min(y1, y2) - width / 2, x + width / 2, max(y1, y2) + width / 2)


def stack(x, y, low, high):
    levels = METALS[METALS.index(low):METALS.index(high) + 1]
    for lower in levels[:-1]:
        size = 0.42 if lower == "Metal5" else 0.19
        box(CUTS[lower], x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    for metal in levels:
        pad = {"Metal1": 0.31, "Metal5": 0.62 if "TopMetal1" in levels else 0.4, "TopMetal1": 1.64}.get(metal, 0.4)
        box(metal, x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)


def pcell_cell(name, params):
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(name, "SG13_dev", params)
    return pcells[key]


def place(cell, x, y, rotation=0):
    top.insert(pya.DCellInstArray(cell.cell_index(), frame[0] * pya.DTrans(rotation, False, snap(x), snap(y))))


def label(net, layer, x, y):
    """A label in the top cell: ports as pins, inner nets as text with their flattened name."""
    p = frame[0] * pya.DPoint(x, y)
    labels.append((net, layer, p.x, p.y))


def um(number):
    return "%gu" % number


def shapes_of(cell, layer):
    region = pya.Region(cell.begin_shapes_rec(index[layer]))
    return [b.to_dtype(layout.dbu) for b in (p.bbox() for p in region.merged().each())]


# Devices: each has w and h and draws at (x, y), returning its pins as role -> (net, x, y)

class Cap:
    """A cap_cmim; (x, y) is the lower left of its Metal5 plate."""

    def __init__(self, dev):
        self.device = dev
        self.cw, self.cl = dev["params"]["w"], dev["params"]["l"]
        self.w, self.h = self.cw + 1.2, self.cl + 1.2
        self.top_net, self.bottom_net = dev["nets"][:2]

    def draw(self, x, y):
        mx, my = x + 0.6, y + 0.6
        place(pcell_cell("cmim", {"w": um(self.cw), "l": um(self.cl)}), mx, my)
        # TopMetal1 over the whole MIM, at least 1.64 um wide, as MIM.e and TM1.a ask
        cx, cy = mx + self.cw / 2, my + self.cl / 2
        half_w, half_l = max(self.cw / 2 + 0.02, 0.82), max(self.cl / 2 + 0.02, 0.82)
        self.tm1 = (cx - half_w, cy - half_l, cx + half_w, cy + half_l)
        self.plate = (x, y, x + self.w, y + self.h)
        box("TopMetal1", *self.tm1)


class Resistor:
    """One rppd lying along x, heads at the left and right, pins on Metal3 above the heads."""

    def __init__(self, dev, flip=False, parts=1):
        self.device = dev
        self.rw, self.rl = dev["params"]["w"], snap(dev["params"]["l"] / parts)
        self.w, self.h = self.rl + 1.82, self.rw + 1.8
        a, b = dev["nets"][:2]
        self.left, self.right = (a, b) if flip else (b, a)

    def draw(self, x, y):
        # R90 maps (u, v) to (-v, u): the head at v = -0.28 lands at the left
        ox, oy = x + 0.3 + self.rl + 0.61, y + 0.2
        place(pcell_cell("rppd", {"w": um(self.rw), "l": um(self.rl), "b": 0}), ox, oy, rotation=1)
        pin_y = y + self.h - 0.45
        pins = {}
        for role, net, hx in (("left", self.left, ox - self.rl - 0.28), ("right", self.right, ox + 0.28)):
            vwire("Metal1", hx, oy + self.rw / 2, pin_y, 0.2)
            stack(hx, pin_y, "Metal1", "Metal3")
            pins[role] = (net, hx, pin_y)
        return pins


class Mos:
    """A MOS with upright fingers; gate, drain and source led up to Metal3 pins at pin_y."""

    def __init__(self, dev):
        self.device = dev
        p = dev["params"]
        self.kind = "pmos" if "pmos" in dev["model"] else "nmos"
        self.cell = pcell_cell(self.kind, {"w": um(p["w"]), "l": um(p["l"]), "ng": int(p.get("ng", 1))})
        act = shapes_of(self.cell, "Activ")[0]
        self.aw, self.wf = act.width(), act.height()
        poly = shapes_of(self.cell, "GatPoly")
        self.poly_bottom = min(b.bottom for b in poly)
        self.poly_right = max(b.right for b in poly)
        self.strips = sorted(shapes_of(self.cell, "Metal1"), key=lambda b: b.left)
        self.tap = 2.3 if self.kind == "pmos" else 0.0
        self.swap = False
        self.w = self.aw + 2.4 + self.tap
        self.rise = self.wf + 1.05          # pins above the active's bottom
        self.depth = self.rise + 1.11 + (0.35 if self.kind == "pmos" else 0)   # pins above the lowest shape

    def draw(self, x, pin_y):
        d, g, s = self.device["nets"][:3]
        ox, oy = x + 1.15, pin_y - self.rise
        place(self.cell, ox, oy)

        # gate strap below the active, contact at the left
        strap_top = oy + min(-0.07, self.poly_bottom + 0.01)
        strap_bottom = strap_top - 0.36
        box("GatPoly", ox - 0.95, strap_bottom, ox + self.poly_right, strap_top)
        cy = (strap_top + strap_bottom) / 2
        box("Cont", ox - 0.75, cy - 0.08, ox - 0.59, cy + 0.08)
        gx = ox - 0.67
        box("Metal1", gx - 0.155, cy - 0.155, gx + 0.155, cy + 0.155)
        vwire("Metal1", gx, cy, pin_y, 0.16)

        # drains up to a bar, sources down to a bar and round the right side
        drains, sources = self.strips[0::2], self.strips[1::2]
        d_bar, s_bar = oy + self.wf + 0.45, strap_bottom - 0.45
        sx = ox + self.aw + 0.45
        for strip in drains:
            box("Metal1", ox + strip.left, oy + strip.top - 0.05, ox + strip.right, d_bar + 0.13)
        box("Metal1", ox + drains[0].left, d_bar - 0.13, ox + drains[-1].right, d_bar + 0.13)
        dx = ox + (drains[0].left + drains[0].right) / 2
        vwire("Metal1", dx, d_bar, pin_y, 0.16)
        if self.kind == "nmos" and len(drains) == 1:
            # One finger: the source rises beside the drain bar, which keeps the switch side short.
            box("Metal1", ox + sources[0].left, oy + sources[0].top - 0.05, ox + sources[0].right, d_bar + 0.13)
            box("Metal1", ox + sources[0].left, d_bar - 0.13, sx + 0.1, d_bar + 0.13)
            vwire("Metal1", sx, d_bar, pin_y, 0.16)
        else:
            for strip in sources:
                box("Metal1", ox + strip.left, s_bar - 0.13, ox + strip.right, oy + strip.bottom + 0.05)
            box("Metal1", ox + sources[0].left, s_bar - 0.13, sx + 0.1, s_bar + 0.13)
            vwire("Metal1", sx, s_bar, pin_y, 0.16)
        if self.kind == "pmos":
            # p+ over the strap, and a well tap tied to the source
            box("pSD", ox - 1.05, strap_bottom - 0.1, ox + self.aw + 0.18, oy)
            tx = sx + 0.7
            place(pcell_cell("ntap1", {"w": "1u", "l": "1u"}), tx, oy + 0.2)
            box("Metal1", sx, oy + 0.45, tx + 0.5, oy + 0.75)
            box("NWell", ox - 1.15, strap_bottom - 0.35, tx + 1.25, oy + self.wf + 0.31)
        for px in (gx, dx, sx):
            stack(px, pin_y, "Metal1", "Metal3")
        if self.swap and len(drains) > 1:
            # The filter's switch side takes the short path over the top and the bit the long one.
            return {"g": (g, gx, pin_y), "d": (d, sx, pin_y), "s": (s, dx, pin_y)}
        return {"g": (g, gx, pin_y), "d": (d, dx, pin_y), "s": (s, sx, pin_y)}


class Keeper(Mos):
    """A long narrow NMOS turned upright, so that it is narrow in the row."""

    def __init__(self, dev):
        Mos.__init__(self, dev)
        self.w = 2.8
        self.rise = self.aw + 0.7
        self.depth = self.rise + 0.3

    def draw(self, x, pin_y):
        d, g, s = self.device["nets"][:3]
        ox, oy = x + 1.2 + self.wf, pin_y - self.rise
        place(self.cell, ox, oy, rotation=1)
        ax = ox - self.wf
        first, last = self.strips[0], self.strips[-1]
        poly = shapes_of(self.cell, "GatPoly")[0]
        cy = snap(oy + (poly.left + poly.right) / 2)
        box("GatPoly", ax - 0.95, cy - 0.18, ox - poly.top + 0.01, cy + 0.18)
        box("Cont", ax - 0.75, cy - 0.08, ax - 0.59, cy + 0.08)
        gx = ax - 0.67
        box("Metal1", gx - 0.155, cy - 0.155, gx + 0.155, cy + 0.155)
        vwire("Metal1", gx, cy, pin_y, 0.2)
        # drain strip at the top, source strip at the bottom
        dx, sx = ax + self.wf / 2, ax + 1.0
        box("Metal1", ax, oy + last.left, ax + self.wf, oy + last.right)
        vwire("Metal1", dx, oy + last.right, pin_y, 0.2)
        box("Metal1", ax, oy + first.left, sx + 0.1, oy + first.right)
        vwire("Metal1", sx, oy + first.left + 0.08, pin_y, 0.2)
        for px in (gx, dx, sx):
            stack(px, pin_y, "Metal1", "Metal3")
        return {"g": (g, gx, pin_y), "d": (d, dx, pin_y), "s": (s, sx, pin_y)}


class Tap:
    """Substrate tie to VSS, joined by Via1 to the Metal2 line that passes over it at line_y."""

    w = 2.0

    def draw(self, x, line_y):
        y = line_y - 0.7
        place(pcell_cell("ptap1", {}), x + 0.31, y + 0.31)
        box("Metal1", x + 0.45, y + 0.4, x + 0.95, y + 1.0)
        box("Via1", x + 0.605, line_y - 0.095, x + 0.795, line_y + 0.095)


def chain(units, start):
    """Resistor units ordered from the start net, each with its left head on the side met first."""
    seen, current, order, rest = {start}, start, [], list(units)
    while rest:
        pick = next((u for u in rest if current in u.device["nets"][:2]), None)
        pick = pick or next(u for u in rest if set(u.device["nets"][:2]) & seen)
        rest.remove(pick)
        a, b = pick.device["nets"][:2]
        near = current if current in (a, b) else (a if a in seen else b)
        pick.left, pick.right = near, (b if near == a else a)
        if pick.right not in seen:
            current = pick.right
        seen.add(pick.right)
        order.append(pick)
    return order


def join(pins, skip=()):
    """Joins the heads of one row that share a net: neighbours by a Metal3 bar, others by a
    Metal2 track under the row."""
    pins = sorted(pins, key=lambda p: p[1])
    track = 0
    for net in sorted(set(p[0] for p in pins) - set(skip)):
        own = [p for p in pins if p[0] == net]
        if len(own) < 2:
            continue
        xs = [p[1] for p in own]
        between = [p for p in pins if p[0] != net and min(xs) < p[1] < max(xs)]
        if not between:
            hwire("Metal3", min(xs), max(xs), own[0][2], 0.2)
            continue
        track += 1
        y = own[0][2] - PITCH * track
        for p in own:
            vwire("Metal2", p[1], p[2], y, 0.2)
        hwire("Metal2", min(xs), max(xs), y, 0.2)


def macro(dev):
    return Keeper(dev) if dev["params"]["l"] > 1.0 else Mos(dev)


def to_line(pin, line_y):
    """A Metal3 pin down or up to its Metal2 line."""
    net, x, y = pin
    vwire("Metal3", x, y, line_y)
    box("Via2", x - 0.095, line_y - 0.095, x + 0.095, line_y + 0.095)


# Trimmed capacitor: keepers in the lower row, switches in the upper row, the trim lines in
# Metal2 through both rows, each bit's plate over its own switch and keeper, and the fixed
# plate over the resistor units that meet its bottom plate. The top plates are joined by a
# TopMetal1 strap along the top, and the switch sides by a Metal3 strap under the plates.

LOW_LINES = ["GB0", "GB1", "GB2", "GB3", "VKEEP", "VSS"]
HIGH_LINES = ["G0", "G1", "G2", "G3", "VSS"]
GAP = 0.35


class Trimmed:
    def __init__(self, path, upper=(), lower=(), lane=None):
        by = {d["name"].rsplit("/", 1)[1]: d for d in devices(re.escape(path) + r"/x\w+")}
        self.fixed = Cap(by["xfixed"])
        self.upper, self.lower = list(upper), list(lower)
        self.columns = []
        for bit in sorted((int(n[4:]) for n in by if re.fullmatch(r"xcap\d", n)), reverse=True):
            switch = macro(by["xsw%d" % bit])
            switch.swap = self.filter = path.startswith("xppf")
            self.columns.append({"plates": [Cap(by["xcap%d" % bit])], "upper": [switch],
                                 "lower": [macro(by["xkeep%d" % bit])]})
        # a substrate tie in the middle of long rows, which LU.b wants within 20 um
        if sum(max(c["upper"][0].w, c["plates"][0].w) for c in self.columns) + self.fixed.w > 30:
            self.columns.insert(1, {"plates": [], "upper": [Tap()], "lower": [Tap()]})
        self.far = "xcap0s" in by
        if self.far:
            # The LSB's far plate sits apart, its top plate (z0) clear of the strap.
            self.columns.append({"plates": [Cap(by["xcap0s"])], "upper": [Tap()],
                                 "lower": [macro(by["xkeep0s"]), macro(by["xhold0"])], "apart": 2.0})
        else:
            self.columns.append({"plates": [], "upper": [Tap()], "lower": [Tap()]})
        self.side = self.fixed.bottom_net
        self.common = self.fixed.top_net

        self.pin1 = 0.4 + PITCH * (len(LOW_LINES) - 1) + 0.7
        depth = max([m.depth for c in self.columns for m in c["upper"] if isinstance(m, Mos)] + [3.35])
        self.pin2 = snap(self.pin1 + max(depth + 0.45, PITCH * len(HIGH_LINES) + 0.61))
        self.strap_y = self.pin2 + 0.8
        self.z_y = self.pin2 + 1.6
        # lane: the fixed plate is drawn elsewhere, and its column keeps only a lane that wide
        self.lane = lane
        fixed_w = lane if lane else max([self.fixed.w] + [x + m.w for m, x in self.upper + self.lower])
        self.widths = [fixed_w]
        for c in self.columns:
            room = [p.w + (1.5 if "apart" in c else 0.3) for p in c["plates"]]
            self.widths.append(max([sum(m.w for m in c[k]) for k in ("upper", "lower")] + room))
        self.w = sum(self.widths) + GAP * len(self.columns) + sum(c.get("apart", 0) for c in self.columns)
        self.fixed_y = max(0.0, self.strap_y + 0.3 - self.fixed.h)
        tops = [self.pin2 - 0.45 + p.h - 0.6 for c in self.columns if "apart" not in c for p in c["plates"]]
        self.top_plate = snap(max(tops + ([] if lane else [self.fixed_y + self.fixed.h - 0.6])))
        # Plates hang from the top strap, so that no top plate reaches up to it through the air.
        # A fixed plate over a lower row stays down, where its bottom plate meets those units.
        if not self.lower:
            self.fixed_y = snap(self.top_plate - self.fixed.h + 0.6)
        self.h = self.top_plate + 0.5

    def line_y(self, net, upper):
        lines = HIGH_LINES if upper else LOW_LINES
        return (self.pin1 + PITCH + PITCH * lines.index(net)) if upper else (0.4 + PITCH * lines.index(net))

    def wire_pin(self, pin, upper, side_pins, z_pins):
        net, x, y = pin
        if upper and net == "VSS":
            self.high_vss.append(x)
        first, second = (HIGH_LINES, LOW_LINES) if upper else (LOW_LINES, HIGH_LINES)
        if net == self.side and upper:
            side_pins.append((x, y))
            if net in first:
                to_line(pin, self.line_y(net, upper))
        elif net in first:
            to_line(pin, self.line_y(net, upper))
        elif net in second:
            to_line(pin, self.line_y(net, not upper))
        elif net == self.side:
            side_pins.append((x, y))
        elif self.far and net.endswith("/z0"):
            z_pins.append((x, y))

    def draw(self):
        """Draws at the origin; returns the points that the caller wires."""
        out = {"units": []}
        self.high_vss = []

        # fixed column
        fixed_w = self.widths[0]
        fx = (fixed_w - self.fixed.w) / 2
        if not self.lane:
            self.fixed.draw(fx, self.fixed_y)
            out["fixed"] = self.fixed.plate
        for row, pin_y in ((self.upper, self.pin2), (self.lower, self.pin1)):
            for m, x in row:
                pins = m.draw(x, pin_y - (m.h - 0.45))
                out["units"].append(pins)
                for net, px, py in pins.values():
                    if net == self.side:
                        stack(px, py, "Metal3", "Metal5")

        # bit columns
        x = fixed_w + GAP
        joined = [] if self.lane else [self.fixed]
        side_pins, z_pins = [], []
        line_start = x
        for column, width in zip(self.columns, self.widths[1:]):
            x += column.get("apart", 0)
            pins = {"upper": [], "lower": []}
            for key, pin_y, upper in (("upper", self.pin2, True), ("lower", self.pin1, False)):
                mx = x + (width - sum(m.w for m in column[key])) / 2
                for m in column[key]:
                    if isinstance(m, Tap):
                        m.draw(mx, self.line_y("VSS", upper))
                        if upper:
                            self.high_vss.append(mx + 0.7)
                    else:
                        pins[key].append(m.draw(mx, pin_y))
                    mx += m.w
            for plate in column["plates"]:
                px = x + (width - plate.w) / 2
                if "apart" in column:
                    px = x
                py = self.pin2 - 0.45 if "apart" in column else self.top_plate - plate.h + 0.6
                plate.draw(px, py)
                if "apart" not in column:
                    joined.append(plate)
                net = plate.bottom_net
                if net != self.side:
                    # the switch drain rises into the plate, the keeper's joins it in Metal4
                    (dx,) = [p["d"][1] for p in pins["upper"] if p["d"][0] == net]
                    stack(dx, self.pin2, "Metal3", "Metal5")
                    tx = min(max(dx, px + 0.2), px + plate.w - 0.2)
                    hwire("Metal5", dx, tx, self.pin2)
                    vwire("Metal5", tx, self.pin2, max(self.pin2, py + 0.5))
                    for p in pins["lower"]:
                        if p["d"][0] == net:
                            kx = p["d"][1]
                            stack(kx, self.pin1, "Metal3", "Metal4")
                            vwire("Metal4", kx, self.pin1, self.pin2)
                            hwire("Metal4", kx, dx, self.pin2)
                if net == self.side:
                    # at the plate's outer edge, clear of the keepers' Metal4 risers below
                    side_pins.append((px + 0.35, None))
            for key in ("upper", "lower"):
                for p in pins[key]:
                    for role in ("g", "d", "s"):
                        self.wire_pin(p[role], key == "upper", side_pins, z_pins)
            if "apart" in column:
                out["far"] = column["plates"][0]
            x += width + GAP
        line_end = x - GAP

        # trim lines
        # In the filters the upper VSS line starts at its first tap, which keeps it from under
        # the switches.
        for upper, lines in ((True, HIGH_LINES), (False, LOW_LINES)):
            for net in lines:
                start = min(self.high_vss) - 0.6 if self.filter and upper and net == "VSS" else line_start
                hwire("Metal2", start, line_end, self.line_y(net, upper), 0.2)
        out["lines"] = (line_start, line_end)

        # switch side strap into the fixed plate and the far plate
        xs = [p[0] for p in side_pins]
        for px, py in side_pins:
            if py is not None:
                vwire("Metal3", px, py, self.strap_y, 0.2)
            else:
                stack(px, self.strap_y, "Metal3", "Metal5")
        sx = 1.0 if self.lane else fx + self.fixed.w - 0.6
        stack(sx, self.strap_y, "Metal3", "Metal5")
        hwire("Metal3", sx, max(xs), self.strap_y, 0.2)
        out["side"] = (max(xs), self.strap_y)

        # LSB far node: its own strap, up to the far plate's top plate beside it
        if self.far:
            far = out["far"]
            xs = [p[0] for p in z_pins]
            lx = far.plate[2] + 0.6
            # in Metal4, so that it crosses the switch strap
            for px, py in z_pins:
                stack(px, py, "Metal3", "Metal4")
                vwire("Metal4", px, py, self.z_y)
            hwire("Metal4", min(xs), max(xs + [lx]), self.z_y)
            stack(lx, self.z_y, "Metal4", "TopMetal1")
            box("TopMetal1", far.tm1[0], min(far.tm1[1], self.z_y - 0.82), lx + 0.82, max(far.tm1[3], self.z_y + 0.82))

        # top strap over the joined plates
        left = 0.58 if self.lane else min(p.tm1[0] for p in joined)
        right = max(p.tm1[2] for p in joined)
        box("TopMetal1", left, self.top_plate - 1.62, right, self.top_plate + 0.02)
        for p in joined:
            box("TopMetal1", p.tm1[0], p.tm1[1], p.tm1[2], self.top_plate + 0.02)
        out["strap"] = (left, self.top_plate - 1.62, right, self.top_plate + 0.02)
        return out


# Filter branch: stage two at the block's middle line, stage one above it, the output
# capacitor and the first stage's input unit at the top. Each branch is drawn in its own
# frame with the block's centre at the origin, and the four frames are R0, MY, R180 and MX,
# so every rppd keeps one orientation and every branch the same wiring and neighbours.

SPINE = ["GB0", "GB1", "GB2", "GB3", "VKEEP", "VSS", "G0", "G1", "G2", "G3", "VCM"]
CORNER = 8.0             # column beside the pinwheel
OUT_PORT, IN_PORT = 2.2, 5.5   # the pinwheel's ports on the diagonal
FRAMES = [pya.DTrans(0, False, 0, 0), pya.DTrans(pya.DTrans.M90), pya.DTrans(2, False, 0, 0), pya.DTrans(pya.DTrans.M0)]


def branch_nets(path, k):
    c1, c2 = (DEVICES["%s/xc%d_%d/xfixed" % (path, stage, k)]["nets"] for stage in (1, 2))
    return {"in": DEVICES["%s/xr1_%da" % (path, k)]["nets"][0], "m": c1[1], "o": c2[1], "in_prev": c1[0], "m_prev": c2[0]}


class Tile:
    def __init__(self, path, k):
        self.path, self.k = path, k
        self.nets = branch_nets(path, k)
        # Stage one runs from the input unit beside the input capacitor to the units under
        # the first fixed plate; stage two from there (the first half, in the lower row) to
        # the units under the second fixed plate.
        stage1 = chain([Resistor(d) for d in devices(re.escape(path) + r"/xr1_%d\w+" % k)], self.nets["in"])
        stage2 = chain([Resistor(d) for d in devices(re.escape(path) + r"/xr2_%d\w+" % k)], self.nets["m"])
        self.r1a, rest1 = stage1[0], stage1[1:]
        split = (len(stage2) + 1) // 2
        low2, high2 = stage2[:split], stage2[split:]
        w = stage2[0].w
        self.s1 = Trimmed("%s/xc1_%d" % (path, k), upper=[(u, 0.3 + w * i) for i, u in enumerate(rest1)],
                          lower=[(u, 0.3 + w * i) for i, u in enumerate(low2)])
        link = 0.5 + 0.3 + w * len(low2) - 0.63     # x in the tile of the head that the two columns share
        self.s2 = Trimmed("%s/xc2_%d" % (path, k), upper=[(u, link - CORNER - 0.63 + w * i) for i, u in enumerate(high2)])
        self.rows = (len(rest1), len(low2), len(high2))
        (cc,) = [d for d in devices(re.escape(path) + r"/xcc_\d") if d["nets"][0] == self.nets["o"]]
        self.cc = Cap(cc)
        self.driven = self.nets["in"] != "VCM"
        self.y_b = snap(self.s2.h + 2.0)
        self.y_c = snap(self.y_b + self.s1.h + 1.6)
        couple = devices(re.escape(path) + r"/xcouple_\w")[0]
        self.couple_half = Cap(couple).w / 2
        self.w = snap(max(CORNER + self.s2.w, 0.5 + self.s1.w, self.couple_half + 0.9 + self.r1a.w + self.cc.w) + 0.5)
        self.h = snap(self.y_c + max(Cap(couple).h, self.cc.h) + 0.3)
        # the spine keeps 2 um from the output capacitor's plate
        self.spine_x = {net: self.w + 2.0 + RAIL * i for i, net in enumerate(SPINE)}

    def draw(self):
        s2_at, s1_at = (CORNER, 0.0), (0.5, self.y_b)
        with shift(*s2_at):
            s2 = self.s2.draw()
        with shift(*s1_at):
            s1 = self.s1.draw()

        # trim lines out to the spine
        for group, (gx, gy), out in ((self.s2, s2_at, s2), (self.s1, s1_at, s1)):
            for upper, lines in ((True, HIGH_LINES), (False, LOW_LINES)):
                for net in lines:
                    y = gy + group.line_y(net, upper)
                    hwire("Metal2", gx + out["lines"][1], self.spine_x[net] + 0.1, y, 0.2)
                    box("Via2", self.spine_x[net] - 0.095, y - 0.095, self.spine_x[net] + 0.095, y + 0.095)
        # the whole height of the branch, so that the lower branches (whose spine goes on to
        # the bus) and the upper ones see the same lines beside their output capacitors
        for net, x in self.spine_x.items():
            vwire("Metal3", x, 0.0, self.h, RAIL_W)

        # m: the first stage's bottom plate down to the pinwheel
        plate = s1["fixed"]
        vwire("Metal5", OUT_PORT, OUT_PORT, s1_at[1] + plate[1] + 0.5, 0.2)
        stack(OUT_PORT, OUT_PORT, "Metal4", "Metal5")

        # previous m: up from the pinwheel to the second stage's top plates
        strap = s2["strap"]
        sy = s2_at[1] + (strap[1] + strap[3]) / 2
        stack(IN_PORT, IN_PORT, "Metal4", "Metal5")
        vwire("Metal5", IN_PORT, IN_PORT, sy, 0.2)
        stack(IN_PORT, sy, "Metal5", "TopMetal1")
        box("TopMetal1", IN_PORT - 0.82, s2_at[1] + strap[1], s2_at[0] + strap[0] + 1.0, s2_at[1] + strap[3])

        # the units' inner nodes, and the link between the two columns
        n1, n2, n3 = self.rows
        upper, lower, high = s1["units"][:n1], s1["units"][n1:], s2["units"]
        for row, group, at in ((upper, self.s1, s1_at), (lower, self.s1, s1_at), (high, self.s2, s2_at)):
            with shift(*at):
                join([p for u in row for p in u.values()], skip=[group.side])
        net, x, y = lower[-1]["right"]
        vwire("Metal3", s2_at[0] + high[0]["left"][1], s2_at[1] + high[0]["left"][2], s1_at[1] + y)
        first = upper[0]["left"]
        self.s1_head = (s1_at[0] + first[1], s1_at[1] + first[2])
        self.o_end = (s2_at[0] + s2["side"][0], s2_at[1] + s2["side"][1])
        self.s1_strap = [v + s1_at[i % 2] for i, v in enumerate(s1["strap"])]
        self.draw_top()
        return s1, s2

    def draw_top(self):
        y = self.y_c
        vcm_y = y - 0.8
        vcm_x = self.spine_x["VCM"]
        hwire("Metal2", 11.0, vcm_x, vcm_y)
        box("Via2", vcm_x - 0.095, vcm_y - 0.095, vcm_x + 0.095, vcm_y + 0.095)

        # first unit of stage one beside the input capacitor; s1 down to its partner in Metal4
        pins = self.r1a.draw(self.couple_half + 0.6, y)
        net, hx, hy = pins["right"]
        stack(hx, hy, "Metal3", "Metal4")
        sx, sy = self.s1_head
        stack(sx, sy, "Metal3", "Metal4")
        vwire("Metal4", sx, sy, y - 1.6)
        hwire("Metal4", sx, hx, y - 1.6)
        vwire("Metal4", hx, y - 1.6, hy)

        # output capacitor, its top plate fed from the end of stage two's switch strap
        cc_x = self.w - self.cc.w
        self.cc.draw(cc_x, y)
        label(self.cc.bottom_net, "Metal5", cc_x + self.cc.w / 2, y + 0.3)
        ox, oy = self.o_end
        ox = snap(min(max(ox, cc_x + 1.0), self.w - 1.0))
        stack(self.o_end[0], oy, "Metal3", "Metal5")
        hwire("Metal5", self.o_end[0], ox, oy, 0.2)
        vwire("Metal5", ox, oy, y - 1.2, 0.2)
        stack(ox, y - 1.2, "Metal5", "TopMetal1")
        box("TopMetal1", ox - 0.82, y - 2.0, ox + 0.82, self.cc.tm1[1] + 1.0)

        strap_y = (self.s1_strap[1] + self.s1_strap[3]) / 2
        in_net, in_x, in_y = pins["left"]
        if not self.driven:
            stack(in_x, in_y, "Metal2", "Metal3")
            vwire("Metal2", in_x, in_y, vcm_y)

            # A VCM wall between the input capacitor and the output capacitor stands where the
            # driven branches see n1 or n3 on their resistor side, so o faces VCM there instead.
            edge = Cap(devices(re.escape(self.path) + r"/xcouple_\w")[0]).cw / 2 + 0.02
            wall = (edge + 1.64, in_y + 2.46, edge + 3.28, self.cc.tm1[3] + 1.0)
            wx = snap((wall[0] + wall[2]) / 2)
            box("TopMetal1", *wall)
            stack(wx, wall[1] + 0.82, "Metal2", "TopMetal1")
            vwire("Metal2", wx, wall[1] + 0.82, vcm_y)
            return

        # the previous branch's input is VCM: its strap to the VCM line
        vx = self.s1_strap[2] + 1.5
        box("TopMetal1", self.s1_strap[2] - 1.0, self.s1_strap[1], vx + 0.82, self.s1_strap[3])
        stack(vx, strap_y, "Metal2", "TopMetal1")
        vwire("Metal2", vx, strap_y, vcm_y)

        # input coupling capacitor over the middle line, its top plate to the first unit and to
        # the next branch's strap
        (couple,) = [d for d in devices(re.escape(self.path) + r"/xcouple_\w") if d["nets"][0] == self.nets["in"]]
        (bias,) = [d for d in devices(re.escape(self.path) + r"/xbias_\d") if d["nets"][0] == self.nets["in"]]
        cap = Cap(couple)
        cap.draw(-cap.w / 2, y)
        label(cap.bottom_net, "Metal5", 0.0, y + 0.3)
        label(self.nets["in"], "TopMetal1", 0.0, y + cap.h / 2)
        stack(in_x, in_y, "Metal3", "TopMetal1")
        box("TopMetal1", cap.tm1[2] - 1.0, in_y - 0.82, in_x + 0.82, in_y + 0.82)
        box("TopMetal1", -8.0, self.s1_strap[1], -3.0, cap.tm1[1] + 1.0)

        # The bias resistor is folded in four under the input capacitor, whose bottom plate
        # faces the tank. LVS merges the series parts. VCM enters at the lowest row, and the
        # top row's n end leaves beside the capacitor, since a stack under it would meet its
        # bottom plate.
        parts = [Resistor(bias, parts=4) for _ in range(4)]
        left = -parts[0].w / 2
        rows = [part.draw(left, y + 3.2 * r) for r, part in enumerate(parts)]
        for r in range(3):
            side = "left" if r % 2 == 0 else "right"
            vwire("Metal3", rows[r][side][1], rows[r][side][2], rows[r + 1][side][2])
        net, vx, vy = rows[0]["right"]
        stack(vx, vy, "Metal2", "Metal3")
        vwire("Metal2", vx, vy, vcm_y)
        hwire("Metal2", vx, 11.0, vcm_y)
        net, bx, by = rows[3]["right"]
        ex = cap.plate[2] + 1.0
        hwire("Metal3", bx, ex, by)
        stack(ex, by, "Metal3", "TopMetal1")
        box("TopMetal1", cap.tm1[2] - 1.0, by - 0.82, ex + 0.82, by + 0.82)


# Shifter half: the high pass's fixed plate at the outer corner and the blocking capacitor
# beside it, the high-pass bits and the low-pass trimmed capacitor side by side above them,
# and the units and the gate bias resistor in rows above those. The n half is the mirror
# image of the p half about the array's axis. The gate nodes are TopMetal1 straps with short
# leads to the heads.

class ShifterHalf:
    def __init__(self, side):
        self.side = side
        self.hp = Trimmed("xshifter/xhp_" + side, lane=3.0)
        self.fixed = self.hp.fixed
        self.lp = Trimmed("xshifter/xlp_" + side)
        self.block = Cap(device("xshifter/xblock_" + side))
        self.pin_bias = Resistor(device("xshifter/xbias_lo" + side))
        self.gate_bias = Resistor(device("xshifter/xbias_lp" + side))
        self.hp_units = [Resistor(device("xshifter/xrhp_%s%d" % (side, k)), flip=True) for k in (1, 2, 3)]
        self.lp_units = [Resistor(device("xshifter/xrlp_%s%d" % (side, k)), flip=True) for k in (1, 2, 3)]
        self.hp_gate = self.hp.common
        self.lp_gate = self.lp.common
        self.lo = self.block.bottom_net
        self.lb = self.block.top_net
        self.block_x = snap(self.fixed.w + 0.6)
        self.bottom = snap(self.block_x + self.block.w)
        self.y2 = snap(self.block.h + 0.6)
        self.lp_x = snap(self.hp.w + 0.3)
        self.w = snap(self.lp_x + self.lp.w)
        self.y3 = snap(self.y2 + max(self.hp.h, self.lp.h) + 0.4)
        self.y4 = snap(self.y3 + self.hp_units[0].h + 0.3)
        self.h = snap(self.y4 + self.gate_bias.h)

    def draw(self, trunk_x):
        # the high pass's fixed plate and the blocking capacitor, their bottom plates (the pin) joined
        self.fixed.draw(0, self.block.h - self.fixed.h)
        self.block.draw(self.block_x, 0)
        box("Metal5", self.fixed.w - 0.5, 20.0, self.block_x + 0.5, 30.0)
        label(self.lb, "TopMetal1", self.block_x + self.block.w / 2, self.block.h / 2)
        pins = self.pin_bias.draw(0.5, 0.5)
        net, x, y = pins["right"]
        stack(x, y, "Metal3", "Metal5")
        hwire("Metal5", x, self.block_x + 1.0, y)
        net, x, y = pins["left"]
        stack(x, y, "Metal2", "Metal3")
        self.vcm_pin = (x, y)

        with shift(0, self.y2):
            hp = self.hp.draw()
        with shift(self.lp_x, self.y2):
            lp = self.lp.draw()

        # the high pass's lane, the switch side in Metal5 and the top plates in TopMetal1
        vwire("Metal5", 1.0, self.y2 + self.hp.strap_y, self.block.h - 1.0)
        box("TopMetal1", self.fixed.tm1[0], self.fixed.tm1[3] - 1.0, self.fixed.tm1[0] + 1.64, self.y2 + hp["strap"][3])

        # trim lines from the high pass through the low pass's fixed column to the trunk
        for upper, lines in ((True, HIGH_LINES), (False, LOW_LINES)):
            for net in lines:
                y = self.y2 + self.hp.line_y(net, upper)
                hwire("Metal2", hp["lines"][1], self.lp_x + lp["lines"][0], y)
                hwire("Metal2", self.lp_x + lp["lines"][1], trunk_x[net], y)
                box("Via2", trunk_x[net] - 0.095, y - 0.095, trunk_x[net] + 0.095, y + 0.095)

        # high-pass return units over the high-pass strap
        x = 1.0
        heads = []
        for unit in self.hp_units:
            heads.append(unit.draw(x, self.y3))
            x += unit.w
        vwire("Metal3", heads[0]["right"][1], heads[0]["right"][2], heads[0]["right"][2] + 0.8)
        vwire("Metal3", heads[1]["left"][1], heads[1]["left"][2], heads[1]["left"][2] + 0.8)
        hwire("Metal3", heads[0]["right"][1], heads[1]["left"][1], heads[0]["right"][2] + 0.8)
        strap = hp["strap"]
        for p in (heads[0]["left"], heads[2]["left"]):
            stack(p[1], p[2], "Metal3", "TopMetal1")
            box("TopMetal1", p[1] - 0.82, self.y2 + strap[1], p[1] + 0.82, p[2] + 0.82)
        self.vb_pins = [heads[1]["right"], heads[2]["right"]]
        label(self.hp_gate, "TopMetal1", heads[0]["left"][1], heads[0]["left"][2])

        # low-pass units over the low-pass strap, LBP down beside the high pass to the blocking cap
        x = self.lp_x + 1.0
        heads = []
        for unit in self.lp_units:
            heads.append(unit.draw(x, self.y3))
            x += unit.w
        strap = lp["strap"]
        for p in heads:
            net, px, py = p["right"]
            stack(px, py, "Metal3", "TopMetal1")
            box("TopMetal1", px - 0.82, self.y2 + strap[1], px + 0.82, py + 0.82)
        lane = self.lp_x + 0.7
        lx = [p["left"][1] for p in heads]
        ly = heads[0]["left"][2] + 0.8
        for p in heads:
            vwire("Metal3", p["left"][1], p["left"][2], ly)
        hwire("Metal3", lane, max(lx), ly)
        # lands just above the blocking capacitor, clear of its bottom plate
        low = self.block.h + 0.9
        stack(lane, ly, "Metal3", "Metal4")
        vwire("Metal4", lane, ly, low)
        stack(lane, low, "Metal4", "TopMetal1")
        box("TopMetal1", lane - 0.82, self.block.tm1[3] - 1.0, lane + 0.82, low + 0.82)
        label(self.lp_gate, "TopMetal1", heads[0]["right"][1], heads[0]["right"][2])

        # gate bias resistor along the top, its gate end over the low-pass strap
        pins = self.gate_bias.draw(self.lp_x + lp["strap"][2] - self.gate_bias.w - 1.0, self.y4)
        net, px, py = pins["right"] if pins["right"][0] == self.lp_gate else pins["left"]
        stack(px, py, "Metal3", "TopMetal1")
        box("TopMetal1", px - 0.82, self.y2 + strap[1], px + 0.82, py + 0.82)
        self.vb_pins.append(pins["left"] if pins["right"][0] == self.lp_gate else pins["right"])
        return hp, lp


# Trim drivers in a row under the decoupling capacitors, split about the trunk, and the trim
# lines along the row's body in Metal2 to the trunk.

DRIVER_LINES = ["G0", "G1", "G2", "G3", "GB0", "GB1", "GB2", "GB3"]


def draw_drivers(x0, y0, trunk_x, resume):
    parts = [macro(device("xdriver/x%s%d%s" % (kind, bit, stage))) for bit in range(4) for stage, kind in
             (("a", "n"), ("a", "p"), ("b", "n"), ("b", "p"))]
    pin_y = y0 + 0.4 + PITCH * len(DRIVER_LINES) + 0.4
    pin_y = max(pin_y, y0 + max(m.depth for m in parts) + 0.2)
    line = {net: y0 + 0.4 + PITCH * i for i, net in enumerate(DRIVER_LINES)}
    vdd_y, vss_y = pin_y + PITCH, pin_y + 2 * PITCH
    x = x0
    inputs = {}
    for m in parts:
        pins = m.draw(x, pin_y)
        for role, (net, px, py) in pins.items():
            if net in line:
                to_line((net, px, py), line[net])
            elif net in ("VDD", "VSS"):
                to_line((net, px, py), vdd_y if net == "VDD" else vss_y)
            else:
                inputs.setdefault(net, []).append(px)
        x += m.w
        if m.kind == "pmos" and m.device["name"].endswith("b"):
            Tap().draw(x, vss_y)
            x += Tap.w
            if m.device["name"].endswith("1b"):
                x = resume

    # each trim pin drives both gates of its first inverter, joined in Metal4
    for net, xs in inputs.items():
        for px in xs:
            stack(px, pin_y, "Metal3", "Metal4")
        hwire("Metal4", min(xs), max(xs), pin_y)
        label(net, "Metal3", xs[0], pin_y)
    for tx in (x, x0 - Tap.w):
        Tap().draw(tx, vss_y)
    for net, y in line.items():
        hwire("Metal2", x0 - Tap.w, x + Tap.w, y)
        box("Via2", trunk_x[net] - 0.095, y - 0.095, trunk_x[net] + 0.095, y + 0.095)
    hwire("Metal2", x0 - Tap.w, x + Tap.w, vdd_y)
    hwire("Metal2", x0 - Tap.w, x + Tap.w, vss_y)
    box("Via2", trunk_x["VSS"] - 0.095, vss_y - 0.095, trunk_x["VSS"] + 0.095, vss_y + 0.095)
    return x0 - Tap.w, vdd_y


def draw_divider(x0, y0, gap, trunk_x):
    """The four segments in two columns either side of the trunk, two rows each. VDD, VKEEP
    and VSS meet at the trunk and the inner nodes at the outer ends, so that both blocking
    capacitors have the same kind of heads underneath."""
    units = chain([Resistor(d) for d in devices(r"xvcm_\d")], "VDD")
    step = units[0].h + 0.6
    x1 = x0 + units[0].w + gap
    for unit in (units[0], units[3]):
        unit.left, unit.right = unit.right, unit.left
    heads = [units[0].draw(x0, y0 + step), units[1].draw(x0, y0), units[2].draw(x1, y0), units[3].draw(x1, y0 + step)]
    for a, b in ((heads[0]["left"], heads[1]["left"]), (heads[2]["right"], heads[3]["right"])):
        vwire("Metal3", a[1], a[2], b[2])
    a, b = heads[1]["right"], heads[2]["left"]
    stack(a[1], a[2], "Metal3", "Metal4")
    stack(b[1], b[2], "Metal3", "Metal4")
    hwire("Metal4", a[1], b[1], a[2])

    # VSS leaves above the rows, VKEEP and VCM below them
    for net, px, py in (heads[3]["left"], heads[1]["right"], heads[2]["right"]):
        ly = py + 1.0 if net == "VSS" else py - 1.0 - PITCH * (net == "VCM")
        stack(px, py, "Metal2", "Metal3")
        vwire("Metal2", px, py, ly)
        hwire("Metal2", px, trunk_x[net], ly)
        box("Via2", trunk_x[net] - 0.095, ly - 0.095, trunk_x[net] + 0.095, ly + 0.095)
    return heads[0]["right"]


# Filter block: the four branches about the block's centre, and the pinwheel that hands each
# branch's m node to the next. Each jumper runs from a branch's out port up the diagonal's
# side and across to the next branch's in port, and the four are turned by 90 degrees each.

def draw_filter(path):
    tiles = [Tile(path, k) for k in range(1, 5)]
    for k, tile in enumerate(tiles):
        with within(FRAMES[k]):
            tile.draw()
            label(tile.nets["m"], "Metal5", OUT_PORT, OUT_PORT + 3.0)
            label(tile.nets["o"], "Metal5", CORNER + tile.s2.widths[0] / 2, tile.s2.fixed_y + 0.4)
    a, c = OUT_PORT, IN_PORT
    for turn in range(4):
        with within(pya.DTrans(turn, False, 0, 0)):
            vwire("Metal4", a, a, c, 0.2)
            hwire("Metal4", a, -c, c, 0.2)
    return tiles[0]


# The array

sample = Tile("xppf_a", 1)
half = ShifterHalf("p")
TRUNK = SPINE + ["VB"]
X0 = 0.5
decap_vcm = Cap(device("xdecouple_vcm"))
decap_vb = Cap(device("xdecouple_vb"))
# The decoupling capacitors stand side by side over the trunk, between the halves' lower rows.
AXIS = snap(X0 + max(half.w + 1.0 + RAIL * len(TRUNK) / 2, half.bottom + (decap_vcm.w + decap_vb.w + 3.0) / 2))
# shifted by half a pitch, so that each trunk via meets the mirrored spine's on the same net
trunk_x = {net: snap(AXIS - RAIL * (len(TRUNK) - 2) / 2 + RAIL * i) for i, net in enumerate(TRUNK)}
BUS_Y = snap(half.h + 0.8)
bus_y = {net: BUS_Y + RAIL * i for i, net in enumerate(["VB"] + SPINE)}
HALF_WIDTH = snap(sample.spine_x[SPINE[-1]] + 0.4)
# The lower branches' output capacitors keep 4 um from the bus, so that the outputs of the
# upper and lower branches see the same field.
CENTRE_Y = snap(BUS_Y + RAIL * len(TRUNK) + 4.0 + sample.h)
# filter A's right spine is the trunk itself; B's left spine stays clear to the right of it
CENTRES = {"xppf_a": trunk_x[SPINE[0]] - sample.spine_x[SPINE[0]]}
CENTRES["xppf_b"] = CENTRES["xppf_a"] + 2 * HALF_WIDTH + 0.8

# shifter halves, the n half mirrored about the axis
frames = {"p": pya.DTrans(0, False, X0, 0), "n": pya.DTrans(0, False, 2 * AXIS - X0, 0) * pya.DTrans(pya.DTrans.M90)}
local_trunk = {"p": {n: x - X0 for n, x in trunk_x.items()}, "n": {n: 2 * AXIS - X0 - x for n, x in trunk_x.items()}}
halves = {"p": half, "n": ShifterHalf("n")}
for side, sh in halves.items():
    with within(frames[side]):
        sh.draw(local_trunk[side])
        label(sh.lo, "Metal5", sh.block_x + sh.block.w / 2, 1.0)
        x, y = sh.vcm_pin
        vwire("Metal2", x, y, 0.25)
        hwire("Metal2", x, local_trunk[side]["VCM"], 0.25)
        box("Via2", local_trunk[side]["VCM"] - 0.095, 0.155, local_trunk[side]["VCM"] + 0.095, 0.345)
        for net, px, py in sh.vb_pins:
            vwire("Metal3", px, py, bus_y["VB"])
        # one via where two pins come down side by side
        hwire("Metal3", min(p[1] for p in sh.vb_pins), max(p[1] for p in sh.vb_pins), bus_y["VB"])
        box("Via2", sh.vb_pins[0][1] - 0.095, bus_y["VB"] - 0.095, sh.vb_pins[0][1] + 0.095, bus_y["VB"] + 0.095)

# drivers, divider and decoupling in the middle of the lower row
left_x = X0 + half.bottom + 1.0
top_y = half.block.h
# Drivers and divider sit about the axis, so that both blocking capacitors have the same
# amount of them underneath.
bits = sum(macro(d).w for d in devices(r"xdriver/x[np][01][ab]")) + 2 * Tap.w
drivers = draw_drivers(min(trunk_x.values()) - 1.0 - bits, 1.0, trunk_x, max(trunk_x.values()) + 1.0)
gap = max(trunk_x.values()) - min(trunk_x.values()) + 2.0
ends = draw_divider((min(trunk_x.values()) + max(trunk_x.values()) - gap) / 2 - Resistor(device("xvcm_1")).w, 12.0, gap, trunk_x)
# VDD down to the drivers' line beside the divider's VKEEP crossing
net, vx, vy = ends
dy = drivers[1]
hwire("Metal3", vx, vx - 1.0, vy)
stack(vx - 1.0, vy, "Metal3", "Metal4")
vwire("Metal4", vx - 1.0, vy, dy)
stack(vx - 1.0, dy, "Metal2", "Metal4")
label("VDD", "Metal2", vx - 1.0, dy)

decap_vcm.draw(left_x, top_y - decap_vcm.h)
decap_vb.draw(decap_vcm.plate[2] + 1.0, top_y - decap_vb.h)
box("Metal5", decap_vcm.plate[2] - 0.5, 20.0, decap_vb.plate[0] + 0.5, 26.0)
# VCM, VSS and VB reach the plates above the row, clear of the bottom plates over the trunk
x = trunk_x["VCM"]
stack(x, top_y + 1.4, "Metal3", "TopMetal1")
box("TopMetal1", x - 0.82, decap_vcm.tm1[3] - 1.0, x + 0.82, top_y + 2.22)
x = trunk_x["VSS"]
stack(x, top_y + 1.6, "Metal3", "Metal5")
box("Metal5", x - 0.31, top_y - 1.0, x + 0.31, top_y + 1.6)
x, y, edge = trunk_x["VB"], top_y + 5.0, decap_vb.tm1[0]
stack(x, y, "Metal3", "TopMetal1")
box("TopMetal1", x - 0.82, y - 0.82, edge + 1.64, y + 0.82)
box("TopMetal1", edge, decap_vb.tm1[3] - 1.0, edge + 1.64, y + 0.82)

# trunk up to the bus, the bus across the array
for net, x in trunk_x.items():
    vwire("Metal3", x, 0.25 if net == "VCM" else 1.0, bus_y[net], RAIL_W)
    box("Via2", x - 0.095, bus_y[net] - 0.095, x + 0.095, bus_y[net] + 0.095)
for net, y in bus_y.items():
    hwire("Metal2", CENTRES["xppf_a"] - HALF_WIDTH, CENTRES["xppf_b"] + HALF_WIDTH, y, RAIL_W)
label("VB", "Metal2", X0 + 0.5, bus_y["VB"])
label("VSS", "Metal3", trunk_x["VSS"], 2.0)
for net in ("VCM",) + tuple("G%d" % b for b in range(4)) + tuple("GB%d" % b for b in range(4)):
    label(net, "Metal3", trunk_x[net], bus_y[net] - 1.0)

# filter blocks, B the mirror image of A
for path, cx in CENTRES.items():
    trans = pya.DTrans(0, False, cx, CENTRE_Y)
    if path == "xppf_b":
        trans = trans * pya.DTrans(pya.DTrans.M90)
    with within(trans):
        tile = draw_filter(path)
        for sign in (1, -1):
            for net in SPINE:
                x = sign * tile.spine_x[net]
                vwire("Metal3", x, -tile.y_c, bus_y[net] - CENTRE_Y, RAIL_W)
                box("Via2", x - 0.095, bus_y[net] - CENTRE_Y - 0.095, x + 0.095, bus_y[net] - CENTRE_Y + 0.095)


# Replica: four units under the input capacitor of n1 in each filter, beside the folded bias
# resistor, RREP in filter A and VSS in filter B. Both inner ends rise beside the capacitor to a
# Metal4 jumper along the array's top edge, and filter B's VSS end reaches its VSS spine on a
# second track. The risers stay out of the capacitor's outline, where they would load the tank.
edge = CENTRE_Y + sample.h + 0.6
inner = {}
for path, names, flip in (("xppf_a", (1, 2, 3, 4), True), ("xppf_b", (8, 7, 6, 5), False)):
    trans = pya.DTrans(0, False, CENTRES[path], CENTRE_Y)
    if path == "xppf_b":
        trans = trans * pya.DTrans(pya.DTrans.M90)
    with within(trans):
        units = [Resistor(device("xrep_%d" % k), flip=flip) for k in names]
        x = -sum(u.w for u in units) / 2
        pins = []
        for unit in units:
            pins.append(unit.draw(x, sample.y_c + 13.0))
            x += unit.w
        join([p for u in pins for p in u.values()])
        net, x, y = pins[-1]["right"]
        rise = sample.couple_half + 1.1
        hwire("Metal3", x, rise, y)
        stack(rise, y, "Metal3", "Metal4")
        vwire("Metal4", rise, y, sample.h + 0.6)
        inner[path] = (trans * pya.DPoint(rise, 0)).x
        # RREP takes the same track as VSS, so that both filters carry the same wiring
        net, x, y = pins[0]["left"]
        spine = sample.spine_x["VSS"]
        hwire("Metal3", x, -rise, y)
        stack(-rise, y, "Metal3", "Metal4")
        vwire("Metal4", -rise, y, sample.h + 1.4)
        hwire("Metal4", -rise, spine, sample.h + 1.4)
        if net == "RREP":
            label("RREP", "Metal3", x, y)
            continue
        vwire("Metal3", spine, sample.h, sample.h + 1.4, RAIL_W)
        stack(spine, sample.h + 1.4, "Metal3", "Metal4")
hwire("Metal4", inner["xppf_a"], inner["xppf_b"], edge)


# Labels: pins for the ports, text for the inner nets that benches probe. An inner net
# carries its flattened schematic name as the extracted netlist spells it (xppf_a/m1
# becomes xppf_a_m1).
number = {"Metal2": 10, "Metal3": 30, "Metal5": 67, "TopMetal1": 126}
named = set()
for net, layer, x, y in labels:
    name = net.replace("/", "_")
    if net in PORTS:
        top.shapes(layout.layer(number[layer], 2)).insert(pya.DBox(x - 0.15, y - 0.15, x + 0.15, y + 0.15))
        top.shapes(layout.layer(number[layer], 2)).insert(pya.DText(name, pya.DTrans(x, y)))
    else:
        top.shapes(layout.layer(number[layer], 25)).insert(pya.DText(name, pya.DTrans(x, y)))
    named.add(net)
missing = [p for p in PORTS if p not in named]
if missing:
    fail("ports without a label: " + " ".join(missing))
unused = sorted(set(DEVICES) - USED)
if unused:
    fail("devices not drawn: " + " ".join(unused))

bbox = top.dbbox()
print("lo_array %.1f x %.1f um, %.0f um^2; shifter half %.1f x %.1f, tile %.1f x %.1f, axis %.2f" % (
    bbox.width(), bbox.height(), bbox.width() * bbox.height(), half.w, half.h, sample.w, sample.h, AXIS))
os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
