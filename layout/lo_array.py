# Draws lo_array from the netlists in cells/ with the kit's PCells and writes build/layout/lo_array.gds
import os
import re
import sys

import pya

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
OUTPUT = os.environ.get("LO_ARRAY_GDS", os.path.join(ROOT, "build", "layout", "lo_array.gds"))
GRID = 0.005

# layers (GDS layer, datatype)
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUTS = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4", "Metal5": "TopVia1"}

PITCH = 0.8          # track and vertical pitch
WIRE = 0.4           # Metal2 to Metal4 wire width, as wide as a via pad so that no notch forms


def fail(message):
    print("error: " + message)
    sys.exit(1)


def snap(value):
    return round(value / GRID) * GRID


# Netlist

def read_subcircuits(path, found=None):
    found = {} if found is None else found
    text = open(path).read()
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    current = None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".include":
            read_subcircuits(os.path.join(os.path.dirname(path), words[1].strip("\"'")), found)
        elif keyword == ".subckt":
            current = {"ports": words[2:], "lines": []}
            found[words[1]] = current
        elif keyword == ".ends":
            current = None
        elif current is not None:
            current["lines"].append(words)
    return found


def value(text):
    scale = {"u": 1.0, "n": 1e-3, "p": 1e-6, "m": 1e3}
    match = re.match(r"([0-9.eE+-]+)([a-zA-Z]*)", text)
    number = float(match.group(1))
    suffix = match.group(2).lower()
    return number * scale.get(suffix[:1], 1e6) if suffix else number


def flatten(subcircuits, name, prefix="", nets=None):
    nets = nets or {}
    devices = []
    for words in subcircuits[name]["lines"]:
        if not words[0].lower().startswith("x"):
            continue  # ideal elements such as estimated wire capacitors
        positional = [w for w in words[1:] if "=" not in w]
        params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
        model = positional[-1]
        local = [nets.get(n, prefix + n) for n in positional[:-1]]
        path = prefix + words[0]
        if model in subcircuits:
            ports = subcircuits[model]["ports"]
            devices += flatten(subcircuits, model, path + "/", dict(zip(ports, local)))
        else:
            devices.append({"name": path, "model": model, "nets": local,
                            "params": {k: value(v) for k, v in params.items()}})
    return devices


# LO_ARRAY_CELLS points at another copy of the cells, for trials
CELLS = os.environ.get("LO_ARRAY_CELLS", os.path.join(ROOT, "cells"))
subcircuits = read_subcircuits(os.path.join(CELLS, "lo_array.spice"))
PORTS = subcircuits["lo_array"]["ports"]
DEVICES = {d["name"]: d for d in flatten(subcircuits, "lo_array")}


# Drawing with net bookkeeping

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("lo_array")
index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}
drawn = {}           # (layer, net) -> Region, for the short check
pcells = {}
DRY = [False]        # set while pins are placed without drawing


def box(layer, x1, y1, x2, y2, net=None):
    if DRY[0]:
        return
    b = pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    top.shapes(index[layer]).insert(b)
    if net is not None:
        drawn.setdefault((layer, net), pya.Region()).insert(b.to_itype(layout.dbu))


def hwire(layer, x1, x2, y, net, width=WIRE):
    box(layer, min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2, net)


def vwire(layer, x, y1, y2, net, width=WIRE):
    box(layer, x - width / 2, min(y1, y2) - width / 2, x + width / 2, max(y1, y2) + width / 2, net)


def stack(x, y, low, high, net):
    """Vias from metal low up to metal high at (x, y), with pads on every level."""
    levels = METALS[METALS.index(low):METALS.index(high) + 1]
    for lower, upper in zip(levels, levels[1:]):
        cut = CUTS[lower]
        size = 0.42 if cut == "TopVia1" else 0.19
        box(cut, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    for metal in levels:
        pad = {"Metal1": 0.31, "Metal5": 0.62 if "TopMetal1" in levels else 0.4,
               "TopMetal1": 1.64}.get(metal, 0.4)
        box(metal, x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2, net)


def pcell_cell(name, params):
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(name, "SG13_dev", params)
    return pcells[key]


def pcell(name, params, x, y, rotation=0, mirror=False):
    if DRY[0]:
        return None
    cell = pcell_cell(name, params)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(rotation, mirror, snap(x), snap(y))))
    return cell


def um(text):
    return "%gu" % text


def shapes_of(cell, layer):
    region = pya.Region(cell.begin_shapes_rec(index[layer]))
    return [pya.DBox(b.left * layout.dbu, b.bottom * layout.dbu, b.right * layout.dbu,
                     b.top * layout.dbu) for b in (p.bbox() for p in region.merged().each())]


# Macros: each has w and h, and draw(x, y, avoid) returns its pins as (net, x, y, kind)

class Cap:
    """One cap_cmim with both plates led down to pins just below it."""

    def __init__(self, device):
        self.device = device
        self.cw = device["params"]["w"]
        self.cl = device["params"]["l"]
        self.w = max(self.cw + 2.0, 3.6)
        self.h = self.cl + 2.9
        self.plate = shapes_of(pcell_cell("cmim", {"w": um(self.cw), "l": um(self.cl)}), "TopMetal1")[0]
        self.landing = True
        self.bar = None

    def place(self, x, avoid):
        """Left edge of the MIM, its bottom-plate pin and its top-plate pin, clear of other nets' pins."""
        plus_net, minus_net = self.device["nets"][:2]

        def free(c, net):
            return all(abs(c - a) >= PITCH or (n == net and abs(c - a) < 0.001) for a, n in avoid)

        def candidates(low, high, net):
            shared = [a for a, n in avoid if n == net and low <= a <= high]
            return shared + [snap(low + k * 0.05) for k in range(int((high - low) / 0.05) + 1)]

        for step in range(int(self.w / 0.05) * 2):
            mx = snap(x + (self.w - self.cw) / 2 + (step + 1) // 2 * 0.05 * (1 if step % 2 else -1))
            if mx - 0.6 < x + 0.3 or mx + self.cw + 0.6 > x + self.w - 0.3:
                continue
            centre = mx + self.cw / 2
            if min(mx + self.plate.left, centre - 0.82) < x + 0.82:
                continue
            if max(mx + self.plate.right, centre + 0.82) > x + self.w - 0.82:
                continue
            for tx in candidates(x + 0.5, x + self.w - 0.5, minus_net):
                if not free(tx, minus_net):
                    continue
                if not self.landing:
                    return mx, tx, None
                for px in candidates(x + 1.64, x + self.w - 1.64, plus_net):
                    if abs(px - tx) >= 1.0 and free(px, plus_net):
                        return mx, tx, px
        fail("no room for the pins of %s in %.2f..%.2f, pins at %s" % (
            self.device["name"], x, x + self.w, " ".join("%.2f:%s" % (a, n) for a, n in sorted(avoid) if x - 1 < a < x + self.w + 1)))

    def draw(self, x, y, avoid=()):
        plus_net, minus_net = self.device["nets"][:2]
        mx, tx, px = self.place(x, avoid)
        my = y + 2.3
        pin_y = y + 0.5
        pcell("cmim", {"w": um(self.cw), "l": um(self.cl)}, mx, my)
        if not DRY[0]:
            drawn.setdefault(("Metal5", minus_net), pya.Region()).insert(
                pya.DBox(mx - 0.6, my - 0.6, mx + self.cw + 0.6, my + self.cl + 0.6).to_itype(layout.dbu))

        # One TopMetal1 rectangle from the landing over the whole plate. It leaves no notch,
        # and it covers the PCell's own TopMetal1, which is narrower than the 1.64 um
        # minimum on small plates.
        left, right = min(mx + self.plate.left, mx - 0.02), max(mx + self.plate.right, mx + self.cw + 0.02)
        centre = snap((left + right) / 2)
        left, right = min(left, centre - 0.82), max(right, centre + 0.82)
        upper = y + self.bar["top"] if self.bar else my + self.cl + 0.1
        pins = []
        if self.landing:
            box("TopMetal1", min(left, px - 0.82), pin_y - 0.82, max(right, px + 0.82), upper, plus_net)
            stack(px, pin_y, "Metal3", "TopMetal1", plus_net)
            pins.append((plus_net, px, pin_y, "cap"))
        else:
            box("TopMetal1", left, my - 0.1, right, upper, plus_net)
        if self.bar and not DRY[0]:
            self.bar["spans"].append((left, right, upper, plus_net))
        self.placed = {"mx": mx, "my": my, "left": left, "right": right, "upper": upper}

        # bottom plate straight down to its pin, or along a short jog that clears the landing
        jog = pin_y + 0.75
        start = min(max(tx, mx - 0.2), mx + self.cw + 0.2)
        vwire("Metal5", start, jog, my, minus_net, 0.4)
        hwire("Metal5", start, tx, jog, minus_net, 0.4)
        vwire("Metal5", tx, pin_y, jog, minus_net, 0.4)
        stack(tx, pin_y, "Metal3", "Metal5", minus_net)
        return pins + [(minus_net, tx, pin_y, "cap")]


class Resistor:
    """One rppd, turned so that its heads are at the left and right."""

    def __init__(self, device):
        self.device = device
        self.rw = device["params"]["w"]
        self.rl = device["params"]["l"]
        self.w = self.rl + 1.22 + 0.6
        self.h = self.rw + 0.4 + 1.4

    def draw(self, x, y, avoid=()):
        a, b = self.device["nets"][:2]
        # R90 maps (u, v) to (-v, u): the head at v = -0.28 lands at the left
        ox = x + 0.3 + self.rl + 0.61
        oy = y + 0.2
        pcell("rppd", {"w": um(self.rw), "l": um(self.rl), "b": 0}, ox, oy, rotation=1)
        left = ox - self.rl - 0.28
        right = ox + 0.28
        top_y = y + self.h - 0.45
        pins = []
        for net, hx in ((b, left), (a, right)):
            vwire("Metal1", hx, oy + self.rw / 2, top_y, net, 0.3)
            stack(hx, top_y, "Metal1", "Metal3", net)
            pins.append((net, hx, top_y, "up"))
        return pins


class Mos:
    """A MOS with its fingers upright; gate, drain and source all led out at the top."""

    def __init__(self, device):
        self.device = device
        p = device["params"]
        self.kind = "pmos" if "pmos" in device["model"] else "nmos"
        self.params = {"w": um(p["w"]), "l": um(p["l"]), "ng": int(p.get("ng", 1))}
        self.cell = pcell_cell(self.kind, self.params)
        act = shapes_of(self.cell, "Activ")[0]
        self.aw, self.wf = act.width(), act.height()
        poly = shapes_of(self.cell, "GatPoly")
        self.poly_bottom = min(b.bottom for b in poly)
        self.poly_right = max(b.right for b in poly)
        self.strips = sorted(shapes_of(self.cell, "Metal1"), key=lambda b: b.left)
        self.tap = 1.6 if self.kind == "pmos" else 0.0
        self.w = self.aw + 2.9 + self.tap
        self.pin_y = self.wf + 1.05
        self.h = self.pin_y + 0.3 + 1.25 + (0.5 if self.kind == "pmos" else 0)

    def draw(self, x, y, avoid=()):
        d, g, s, bulk = self.device["nets"]
        ox = x + 1.15
        oy = y + 1.25 + (0.25 if self.kind == "pmos" else 0)
        if not DRY[0]:
            top.insert(pya.DCellInstArray(self.cell.cell_index(), pya.DTrans(snap(ox), snap(oy))))
        pin_y = oy + self.pin_y

        # gate strap below the active, contact at the left
        strap_top = oy + min(-0.07, self.poly_bottom + 0.01)
        strap_bottom = strap_top - 0.36
        box("GatPoly", ox - 0.95, strap_bottom, ox + self.poly_right, strap_top)
        cy = (strap_top + strap_bottom) / 2
        box("Cont", ox - 0.75, cy - 0.08, ox - 0.59, cy + 0.08)
        gx = ox - 0.67
        box("Metal1", gx - 0.155, cy - 0.155, gx + 0.155, cy + 0.155, g)
        vwire("Metal1", gx, cy, pin_y, g, 0.2)

        # drains up to a bar, sources down to a bar and round the right side
        drains = self.strips[0::2]
        sources = self.strips[1::2]
        d_bar = oy + self.wf + 0.45
        s_bar = strap_bottom - 0.45
        sx = ox + self.aw + 0.45
        for strip in drains:
            box("Metal1", ox + strip.left, oy + strip.top - 0.05, ox + strip.right, d_bar + 0.13, d)
        box("Metal1", ox + drains[0].left, d_bar - 0.13, ox + drains[-1].right, d_bar + 0.13, d)
        dx = ox + (drains[0].left + drains[0].right) / 2
        vwire("Metal1", dx, d_bar, pin_y, d, 0.16)
        for strip in sources:
            box("Metal1", ox + strip.left, s_bar - 0.13, ox + strip.right, oy + strip.bottom + 0.05, s)
        box("Metal1", ox + sources[0].left, s_bar - 0.13, sx + 0.1, s_bar + 0.13, s)
        vwire("Metal1", sx, s_bar, pin_y, s, 0.2)
        if self.kind == "pmos":
            # p+ over the strap, and a well tap tied to the source
            box("pSD", ox - 1.05, strap_bottom - 0.1, ox + self.aw + 0.18, oy)
            tx = sx + 0.7
            pcell("ntap1", {"w": "1u", "l": "1u"}, tx, oy + 0.2)
            box("Metal1", sx, oy + 0.45, tx + 0.5, oy + 0.75, s)
            box("NWell", ox - 1.15, strap_bottom - 0.35, tx + 1.25, oy + self.wf + 0.31)
        pins = []
        for net, px in ((g, gx), (d, dx), (s, sx)):
            stack(px, pin_y, "Metal1", "Metal3", net)
            pins.append((net, px, pin_y, "up"))
        return pins


class Keeper(Mos):
    """A long narrow NMOS turned upright, so that it is narrow in the row."""

    def __init__(self, device):
        Mos.__init__(self, device)
        self.w = 3.4
        self.h = self.aw + 1.4 + 0.5

    def draw(self, x, y, avoid=()):
        d, g, s, bulk = self.device["nets"]
        # R90 maps (u, v) to (-v, u); the active then spans x from 0 to its height
        ox = x + 1.2 + self.wf
        oy = y + 0.3
        if not DRY[0]:
            top.insert(pya.DCellInstArray(self.cell.cell_index(), pya.DTrans(1, False, snap(ox), snap(oy))))
        ax = ox - self.wf
        pin_y = oy + self.aw + 0.7
        first, last = self.strips[0], self.strips[-1]
        poly = shapes_of(self.cell, "GatPoly")[0]
        gy1, gy2 = oy + poly.left, oy + poly.right
        cy = snap((gy1 + gy2) / 2)
        gate_left = ox - poly.top
        box("GatPoly", ax - 0.95, cy - 0.18, gate_left + 0.01, cy + 0.18)
        box("Cont", ax - 0.75, cy - 0.08, ax - 0.59, cy + 0.08)
        gx = ax - 0.67
        box("Metal1", gx - 0.155, cy - 0.155, gx + 0.155, cy + 0.155, g)
        vwire("Metal1", gx, cy, pin_y, g, 0.2)
        # drain strip at the top, source strip at the bottom
        dx = ax + self.wf / 2
        box("Metal1", ax + 0.0, oy + last.left, ax + self.wf, oy + last.right, d)
        vwire("Metal1", dx, oy + last.right, pin_y, d, 0.2)
        sx = ax + 1.0
        box("Metal1", ax, oy + first.left, sx + 0.1, oy + first.right, s)
        vwire("Metal1", sx, oy + first.left + 0.08, pin_y, s, 0.2)
        pins = []
        for net, px in ((g, gx), (d, dx), (s, sx)):
            stack(px, pin_y, "Metal1", "Metal3", net)
            pins.append((net, px, pin_y, "up"))
        return pins


class Tap:
    """Substrate tie to VSS."""

    w = 2.0
    h = 1.6

    def draw(self, x, y, avoid=()):
        pcell("ptap1", {}, x + 0.31, y + 0.31)
        cx, cy = x + 0.7, y + 0.7
        box("Metal1", x + 0.45, y + 0.4, x + 0.95, y + 1.0, "VSS")
        stack(cx, cy + 0.15, "Metal1", "Metal3", "VSS")
        return [("VSS", cx, cy + 0.15, "up")]


class Gap:
    def __init__(self, w):
        self.w, self.h = w, 0

    def draw(self, x, y, avoid=()):
        return []


# Device groups

def devices(pattern, optional=False):
    found = sorted(n for n in DEVICES if re.fullmatch(pattern, n))
    if not found and not optional:
        fail("no device matches " + pattern)
    return [DEVICES[n] for n in found]


def macro(device):
    if device["model"] == "cap_cmim":
        return Cap(device)
    if device["model"] == "rppd":
        return Resistor(device)
    if device["params"]["l"] > 1.0:
        return Keeper(device)
    return Mos(device)


def tcap_parts(path):
    """The caps and the switch row of one trimmed capacitor: the switches together under the
    fixed part, each bit's cap over its keeper, and the top plates joined in TopMetal1."""
    fixed = [macro(d) for d in devices(re.escape(path) + r"/xfixed") + devices(re.escape(path) + r"/xcap\d+s", True)]
    switches = [Tap()] + [macro(d) for d in devices(re.escape(path) + r"/xsw\d+")] + [Tap()]
    spread(fixed, switches)
    caps, row = fixed, switches
    for cap in devices(re.escape(path) + r"/xcap\d+"):
        bit = cap["name"].rsplit("xcap", 1)[1]
        group_caps = [macro(cap)]
        group_row = [macro(k) for k in devices(re.escape(path) + r"/xkeep" + bit + "s?")]
        spread(group_caps, group_row)
        caps += group_caps
        row += group_row
    row.append(Tap())

    # the plates on the tile's common net share one pin
    common = fixed[0].device["nets"][0]
    joined = [c for c in caps if c.device["nets"][0] == common]
    bar = {"top": 2.3 + max(c.cl for c in joined) + 0.1, "spans": []}
    for c in joined:
        c.bar = bar
    for c in joined[1:]:
        c.landing = False
    return caps, row


def spread(caps, switches):
    """Widens the caps or the switch row of one tile so that both span the same width."""
    extra = sum(m.w for m in switches) - sum(m.w for m in caps)
    if extra > 0:
        for m in caps:
            m.w += extra / len(caps)
    else:
        switches.append(Gap(-extra))


def dummy_unit():
    """A resistor unit with both heads on VSS, which LVS drops as shorted."""
    return Resistor({"name": "dummy", "model": "rppd", "nets": ["VSS", "VSS", "VSS"],
                     "params": DEVICES["xrep_1"]["params"]})


# Channel routing: bands from the bottom up, each a device row with a channel of tracks
# above it, and optionally a row of caps that stands on that channel and covers the rows
# above. Works in the current cell (top) and records nets in the current record (drawn).

def draw_row(row, x0, y, avoid):
    x, pins, avoid = x0, [], list(avoid)
    for m in row:
        new = m.draw(x, y, avoid)
        avoid += [(p[1], p[0]) for p in new]
        pins += new
        x += m.w
    return pins


# Signal nets never lie next to each other: between two of them runs a quiet net (a supply,
# bias, gate line or trim node) or a free track, and their risers keep apart.
SIGNAL = re.compile(r"(xppf_[ab]/[nmo]\d|xshifter/LB[PN]|AP|AN|BP|BN|HP[PN]|LP[PN]|LO[PN]|OUT\d|in|in_prev|m|m_prev|o|out|s1|s2|t2)$")


def pack(intervals, fixed=None, lonely=()):
    """Packs (net, x1, x2) into tracks from the left; returns net -> track and the count.
    A lonely net has free tracks on both sides along its whole run."""
    tracks, used = {}, []
    for net, x1, x2 in sorted(intervals, key=lambda i: (fixed is None or i[0] not in fixed, i[1], i[0])):
        signal = bool(SIGNAL.match(net))
        alone = net in lonely
        t = fixed.get(net, 0) if fixed else 0
        while True:
            while len(used) <= t + 1:
                used.append([])
            clear = all(b + PITCH + 0.2 <= x1 or x2 + PITCH + 0.2 <= a for a, b, s, q in used[t])
            beside = used[t + 1] + (used[t - 1] if t > 0 else [])
            if clear and (signal or alone):
                clear = all(not (s or q or alone) or b + 1.0 <= x1 or x2 + 1.0 <= a for a, b, s, q in beside)
            elif clear:
                clear = all(not q or b + 1.0 <= x1 or x2 + 1.0 <= a for a, b, s, q in beside)
            if clear:
                break
            if fixed and net in fixed:
                fail("track %d taken for %s" % (t, net))
            t += 1
        used[t].append((x1, x2, signal, alone))
        tracks[net] = t
    return tracks, max(tracks.values()) + 1 if tracks else 0


def route(bands, x0, y0, pseudo=None, avoid=None, reserved=(), no_riser=(), fixed=None, floor=None, draw=True, lonely=(),
          skip=()):
    """Places and wires bands. pseudo[i] lists (net, x) points that only stretch a track of
    channel i; avoid[i] lists (x, net) that the caps of band i keep clear of; reserved holds
    x of wires that others draw up through every band; fixed[i] pins nets to tracks. Pins of
    the nets in skip stay out of the channels and are wired by the caller."""
    pseudo = pseudo or {}
    avoid = avoid or {}
    fixed = fixed or {}
    DRY[0] = True
    device_pins, cap_pins = [], []
    for i, (row, caps) in enumerate(bands):
        pins = draw_row(row, x0, 0.0, [])
        device_pins.append(pins)
        extra = [(p[1], p[0]) for p in pins] + avoid.get(i, [])
        cap_pins.append(draw_row(caps, x0, 0.0, extra) if caps else [])
    DRY[0] = False

    channel_pins = [[p for p in device_pins[i] + cap_pins[i] if p[0] not in skip]
                    + [(n, x, 0.0, "pseudo") for n, x in pseudo.get(i, [])] for i in range(len(bands))]
    skipped = [(i, p) for i in range(len(bands)) for p in device_pins[i] + cap_pins[i] if p[0] in skip]
    skipped_x = [p[1] for i, p in skipped]
    for i, pins in enumerate(channel_pins):
        xs = sorted(pins, key=lambda p: p[1])
        for a, b in zip(xs, xs[1:]):
            if b[1] - a[1] < PITCH - 1e-6 and a[0] != b[0]:
                print("warning: pins %s %.2f and %s %.2f too close in channel %d" % (a[0], a[1], b[0], b[1], i))

    # nets in several channels get a Metal4 riser, clear of the pins it meets and of cap pins it passes
    net_channels = {}
    for i, pins in enumerate(channel_pins):
        for p in pins:
            net_channels.setdefault(p[0], set()).add(i)
    width = max(x0 + sum(m.w for m in part) for band in bands for part in band if part)
    risers = {}
    taken = [(x, -1, len(bands), True) for x in reserved]
    for net in sorted(net_channels, key=lambda n: (-len(net_channels[n]), n)):
        used = sorted(net_channels[net])
        if len(used) < 2 or net in no_riser:
            continue
        lo, hi = used[0], used[-1]
        xs = [p[1] for i in used for p in channel_pins[i] if p[0] == net]
        start = snap(sum(xs) / len(xs))
        blocked = [p[1] for i in used for p in channel_pins[i] if p[0] != net]
        blocked += [p[1] for i in range(lo, hi + 1) for p in cap_pins[i] if p[0] != net]
        blocked += [a[0] for i in range(lo, hi + 1) for a in avoid.get(i, []) if a[1] != net]
        blocked += skipped_x
        own = [p[1] for i in used for p in channel_pins[i] if p[0] == net]
        candidates = sorted((snap(x0 + 0.5 + k * 0.05) for k in range(int((width - x0) / 0.05))),
                            key=lambda c: abs(c - start))
        for x in candidates:
            if any(abs(x - b) < 0.65 for b in blocked):
                continue
            if any(0.001 < abs(x - b) < PITCH for b in own):
                continue
            space = 1.6 if SIGNAL.match(net) else PITCH
            if any(abs(x - tx) < (space if signal else PITCH) and not (thi < lo or tlo > hi)
                   for tx, tlo, thi, signal in taken):
                continue
            break
        else:
            fail("no place for the riser of " + net)
        risers[net] = x
        taken.append((x, lo, hi, bool(SIGNAL.match(net))))

    # heights: a band's channel starts clear of the caps of the band below
    row_y, cap_y, track_y = [], [], []
    y, cap_top = y0, -1e9
    for i, (row, caps) in enumerate(bands):
        height = max(m.h for m in row)
        y = max(y, cap_top + 1.5 - height)
        if floor and i in floor:
            y = max(y, floor[i] - height)
        row_y.append(y)
        bottom = y + height
        spans = {}
        for p in channel_pins[i]:
            spans.setdefault(p[0], []).append(p[1])
        for net in spans:
            if net in risers:
                spans[net].append(risers[net])
        tracks, count = pack([(n, min(v), max(v)) for n, v in spans.items()], fixed.get(i), lonely)
        track_y.append({n: bottom + 0.8 + t * PITCH for n, t in tracks.items()})
        cap_y.append(bottom)
        if caps:
            cap_top = bottom + max(m.h for m in caps)
        y = bottom + 0.8 + max(count - 1, 0) * PITCH + 0.5
        print("band %2d y %6.1f row %5.1f tracks %2d width %5.1f caps %5.1f to %6.1f" % (
            i, row_y[i], height, count, x0 + sum(m.w for m in row), x0 + sum(m.w for m in caps or []),
            cap_top if caps else 0))
    top_y = max(y, cap_top)
    result = {"track_y": track_y, "row_y": row_y, "cap_y": cap_y, "channel_pins": channel_pins,
              "net_channels": net_channels, "top": top_y, "width": width, "risers": risers,
              "skipped": [(p[0], p[1], p[2] + (cap_y[i] if p[3] == "cap" else row_y[i])) for i, p in skipped]}
    if not draw:
        return result

    # draw
    for i, (row, caps) in enumerate(bands):
        pins = draw_row(row, x0, row_y[i], [])
        if caps:
            pins += draw_row(caps, x0, cap_y[i], [(p[1], p[0]) for p in pins] + avoid.get(i, []))
        assert [p[:2] for p in pins] == [p[:2] for p in device_pins[i] + cap_pins[i]]

    for i, pins in enumerate(channel_pins):
        spans = {}
        for p in pins:
            ty = track_y[i][p[0]]
            if p[3] != "pseudo":
                py = p[2] + (cap_y[i] if p[3] == "cap" else row_y[i])
                vwire("Metal3", p[1], py, ty, p[0])
                stack(p[1], ty, "Metal2", "Metal3", p[0])
            spans.setdefault(p[0], []).append(p[1])
        for net, xs in spans.items():
            if net in risers:
                xs.append(risers[net])
            hwire("Metal2", min(xs), max(xs), track_y[i][net], net)

    # TopMetal1 bars over the tiles' joined plates
    bars = {id(c.bar): c.bar for band in bands for part in band if part for c in part if getattr(c, "bar", None)}
    for bar in bars.values():
        spans = bar["spans"]
        upper = spans[0][2]
        box("TopMetal1", min(s[0] for s in spans), upper - 1.64, max(s[1] for s in spans), upper, spans[0][3])

    for net, x in risers.items():
        ys = [track_y[i][net] for i in sorted(net_channels[net])]
        for ty in ys:
            stack(x, ty, "Metal2", "Metal4", net)
        vwire("Metal4", x, min(ys), max(ys), net)

    return result


# Filter branch tile: one branch of a polyphase filter drawn once in its own frame and
# placed four times around the block's centre. The bottom edge is the block's edge, the
# left end takes the previous branch's nets and the top edge hands this branch's to the
# next. Bus nets leave at the right end for rings around the block.

# bus nets, innermost ring first; any other net that the filters share with the shifter
# (the keepers' return) gets a ring too
BUS = ["G0", "G1", "G2", "G3", "GB0", "GB1", "GB2", "GB3", "VCM", "VSS"]
SHARED = set(n for d in DEVICES.values() if d["name"].startswith("xshifter/") for n in d["nets"])
BUS[8:8] = sorted(set(n for d in DEVICES.values() if d["name"].startswith("xppf_a/") for n in d["nets"]
                      if "/" not in n and n not in BUS and n in SHARED))
RING = {net: snap(0.8 + 0.8 * i) for i, net in enumerate(BUS)}
RING_WIDTH = 0.8 + 0.8 * len(BUS)
EDGE = 1.2           # tile content keeps this far from the left end and the top edge
LONELY = ("in", "in_prev", "m", "m_prev", "o")
REPLICA = {"rep_a": RING_WIDTH + 0.8, "rep_b": RING_WIDTH + 1.6}   # outside the rings


def branch_nets(path, branch):
    """Role in the tile -> net of one branch."""
    c1 = DEVICES["%s/xc1_%d/xfixed" % (path, branch)]["nets"]
    c2 = DEVICES["%s/xc2_%d/xfixed" % (path, branch)]["nets"]
    r1 = [DEVICES["%s/xr1_%d%s" % (path, branch, s)]["nets"] for s in "ab"]
    r2 = [DEVICES["%s/xr2_%d%s" % (path, branch, s)]["nets"] for s in "abc"]
    out = [d for d in devices(re.escape(path) + r"/xcc_\d") if d["nets"][0] == c2[1]]
    if len(out) != 1:
        fail("no single output capacitor on " + c2[1])
    roles = {"in": r1[0][0], "s1": r1[0][1], "m": c1[1], "in_prev": c1[0], "m_prev": c2[0],
             "o": c2[1], "s2": r2[0][1], "t2": r2[1][1], "out": out[0]["nets"][1]}
    for stage, cell in (("a_", "xc1"), ("b_", "xc2")):
        prefix = "%s/%s_%d/" % (path, cell, branch)
        for d in DEVICES.values():
            for n in d["nets"]:
                if n.startswith(prefix):
                    roles[stage + n[len(prefix):]] = n
    if r1[1][1] != c1[1] or r2[0][0] != c1[1] or r2[2][1] != c2[1]:
        fail("branch %s %d is not wired as the tile expects" % (path, branch))
    return roles


def renamed(device, mapping):
    copy = dict(device)
    copy["nets"] = [mapping.get(n, n) for n in device["nets"]]
    return copy


def tile_devices(path, branch):
    roles = branch_nets(path, branch)
    inverse = {net: role for role, net in roles.items() if net not in BUS}

    def group(pattern, plate=None, start=None):
        found = []
        for d in devices(re.escape(path) + pattern):
            d = renamed(d, inverse)
            if plate and d["model"] == "cap_cmim" and "xcap0s" not in d["name"]:
                d["nets"][0] = plate
            if start:
                d["nets"][0] = start
            found.append(d)
        return found

    return {"c1": group(r"/xc1_%d/.*" % branch, plate="in_prev"),
            "c2": group(r"/xc2_%d/.*" % branch, plate="m_prev"),
            "r1a": group(r"/xr1_%da" % branch, start="in"), "r1b": group(r"/xr1_%db" % branch),
            "r2": group(r"/xr2_%d[abc]" % branch),
            "rep": [renamed(DEVICES["xrep_1"], {n: role for n, role in zip(DEVICES["xrep_1"]["nets"], ("rep_a", "rep_b"))})],
            "cc": [renamed(d, inverse) for d in devices(re.escape(path) + r"/xcc_\d") if d["nets"][0] == roles["o"]]}


def trimmed_cap(group):
    """The fixed cap, and each bit's caps, switch, keepers and hold device, the plates on the common net joined."""
    by = {d["name"].rsplit("/", 1)[1]: d for d in group}
    fixed = Cap(by["xfixed"])
    bits = {}
    for name in sorted(by):
        match = re.fullmatch(r"x(cap|sw|keep|hold)(\d+)s?", name)
        if match:
            bit = bits.setdefault(int(match.group(2)), {"caps": [], "row": [], "hold": []})
            kind = {"cap": "caps", "hold": "hold"}.get(match.group(1), "row")
            bit[kind].append(macro(by[name]))
    common = fixed.device["nets"][0]
    joined = [fixed] + [c for bit in bits.values() for c in bit["caps"] if c.device["nets"][0] == common]
    bar = {"top": 2.3 + max(c.cl for c in joined) + 0.1, "spans": []}
    for c in joined:
        c.bar = bar
    for c in joined[1:]:
        c.landing = False
    return fixed, [bits[k] for k in sorted(bits)]


def tile_bands(parts, turn=0):
    """Stage one below, stage two above. In each row the fixed cap stands over the stage's
    resistor units, and every bit's cap over its own switch and keepers, so that the
    switch nodes stay a few microns long."""
    bands = []
    for stage, units, extra in (("c1", parts["r1a"] + parts["r1b"] + parts["r2"][:1] + parts["rep"], []),
                                ("c2", parts["r2"][1:], [Cap(d) for d in parts["cc"]])):
        fixed, bits = trimmed_cap(parts[stage])
        row = [dummy_unit()] + [Resistor(d) for d in units] + [dummy_unit(), Tap()]
        caps = extra + [fixed]
        for cap in caps:
            cap.w += turn

        # Hold devices go at the end of the gap under the fixed cap, next to bit 0's
        # group, which is the widest in the row and has no room for them.
        holders = [m for bit in bits for m in bit["hold"]]
        row += holders
        spread(caps, row)
        row = [m for m in row if m not in holders] + holders
        for index, bit in enumerate(bits):
            if index == 2:
                row.append(Tap())
                caps.append(Gap(Tap.w))
            for cap in bit["caps"]:
                cap.w = max(cap.w, 4.4) + turn
            spread(bit["caps"], bit["row"])
            row += bit["row"]
            caps += bit["caps"]
        row.append(Tap())
        bands.append((row, caps))
    return bands


def settle(parts, turn, fixed):
    """Plans the tile until the risers of its joints stop moving."""
    lanes = {"in": 0.0, "m": 0.0}
    for attempt in range(8):
        bands = tile_bands(parts, turn)
        width = max(EDGE + sum(m.w for m in part) for band in bands for part in band if part)
        length = snap(width + 1.0)
        pseudo = {0: [("in_prev", 0.5), ("in", lanes["in"]), ("m", lanes["m"])] + [(n, length + RING[n]) for n in BUS]
                  + [(n, length + REPLICA[n]) for n in REPLICA],
                  1: [("m_prev", 0.5)] + [(n, length + RING[n]) for n in BUS]}
        avoid = {0: [(lanes["in"], "in"), (lanes["m"], "m")], 1: [(lanes["in"], "in"), (lanes["m"], "m")]}
        plan = route(bands, EDGE, 1.0, pseudo, avoid, reserved=list(lanes.values()), no_riser=BUS, fixed=fixed, draw=False, lonely=LONELY)
        v_in, v_m = plan["track_y"][0]["in_prev"], plan["track_y"][1]["m_prev"]

        # Each riser goes up in the free place nearest its joint, clear of every pin. Its
        # via beside a pin of its own net would merge with the pin's into a Via2 that is
        # not square (V2.a).
        new = {}
        for net, v in (("in", v_in), ("m", v_m)):
            others = [p[1] for p in plan["channel_pins"][0] if p[3] != "pseudo"]
            goal = snap(length - v)
            for step in range(400):
                x = snap(goal + (step + 1) // 2 * 0.05 * (1 if step % 2 else -1))
                if all(abs(x - o) >= 0.7 for o in others) and EDGE < x < length - 0.5:
                    new[net] = x
                    break
        if new == lanes:
            break
        lanes = new
    else:
        fail("tile lanes do not settle")
    goals = {"in": snap(length - v_in), "m": snap(length - v_m)}
    if v_m <= v_in + 1.0 or goals["m"] < EDGE + 1.0:
        fail("tile joints overlap: in at %.2f, m at %.2f" % (v_in, v_m))
    if min(lanes["in"], goals["in"]) < max(lanes["m"], goals["m"]) + 1.0:
        fail("tile joint jogs cross")
    plan["tile"] = (length, lanes, pseudo, avoid, v_in, v_m)
    return plan


def draw_tile(path, branch):
    """Draws the tile into a new cell; returns the cell, its size and its record of nets."""
    global top, drawn
    parts = tile_devices(path, branch)
    fixed = {0: {"in_prev": 0}, 1: {"m_prev": 0}}
    # the caps of a row are turned round until every one finds room for its pins and
    # clears the risers of the joints
    for turn in (0.0, 0.4, 0.8, 1.2, 1.6, 2.0):
        try:
            plan = settle(parts, turn, fixed)
            break
        except SystemExit:
            continue
    else:
        fail("no order of the tile's caps leaves room for their pins and the joints")
    length, lanes, pseudo, avoid, v_in, v_m = plan["tile"]
    height = snap(plan["top"] + EDGE + 0.6)
    goals = {"in": snap(length - v_in), "m": snap(length - v_m)}

    cell = layout.create_cell("lo_ppf_branch")
    saved = top, drawn
    top, drawn = cell, {}
    bands = tile_bands(parts, turn)
    plan = route(bands, EDGE, 1.0, pseudo, avoid, reserved=list(lanes.values()), no_riser=BUS, fixed=fixed, lonely=LONELY)

    # joints: this branch's nets rise to the top edge, the previous branch's enter at the left end
    jog = height - EDGE
    for net, channel, lane in (("in", 0, lanes["in"]), ("m", 0, lanes["m"])):
        ty = plan["track_y"][channel][net]
        stack(lane, ty, "Metal2", "Metal4", net)
        vwire("Metal4", lane, ty, jog, net)
        hwire("Metal4", lane, goals[net], jog, net)
        vwire("Metal4", goals[net], jog, height + 0.3, net)
    for net, channel in (("in_prev", 0), ("m_prev", 1)):
        ty = plan["track_y"][channel][net]
        stack(0.5, ty, "Metal2", "Metal4", net)
        hwire("Metal4", -0.3, 0.5, ty, net)

    # bus nets leave at the right end onto their rings
    for channel in (0, 1):
        for net in BUS:
            if net in plan["track_y"][channel]:
                stack(length + RING[net], plan["track_y"][channel][net], "Metal2", "Metal3", net)
    for net, reach in REPLICA.items():
        stack(length + reach, plan["track_y"][0][net], "Metal2", "Metal3", net)
    record = drawn
    top, drawn = saved
    print("tile %.1f x %.1f um, joints in %.2f m %.2f" % (length, height, v_in, v_m))
    return {"cell": cell, "length": length, "height": height, "record": record, "v_in": v_in, "v_m": v_m,
            "plan": plan, "lanes": lanes, "goals": goals}


# Filter block: four tiles in rotational symmetry about the block's centre, each tile
# turned a quarter further than the one before, so that branch k hands its nets to
# branch k+1 across their common edge. Rings of the bus nets run round the block, and
# the inputs n1 and n3 leave through their coupling capacitors and bias resistors.

def region_of(record, trans, rename):
    """The tile's or block's record moved by trans, its roles renamed."""
    out = {}
    for (layer, role), region in record.items():
        net = rename(role)
        out.setdefault((layer, net), pya.Region()).insert(region.transformed(pya.DCplxTrans(trans).to_itrans(layout.dbu)))
    return out


def merge_record(into, record):
    for key, region in record.items():
        into.setdefault(key, pya.Region()).insert(region)


def draw_block(tile, path, first_turn=1):
    """Block cell from the tile; roles are 'k:role' for branch k, bus nets keep their names."""
    global top, drawn
    length, height = tile["length"], tile["height"]
    hole = length - height
    half = (length + height) / 2
    cell = layout.create_cell("lo_ppf_block")
    saved = top, drawn
    top, drawn = cell, {}
    origin = pya.DVector(-hole / 2, -hole / 2 - height)
    frames = {}
    for branch in range(1, 5):
        turn = (branch - 1 + first_turn) % 4
        trans = pya.DTrans(turn, False, pya.DTrans(turn, False, 0, 0) * origin)
        frames[branch] = trans
        cell.insert(pya.DCellInstArray(tile["cell"].cell_index(), trans))
        merge_record(drawn, region_of(tile["record"], trans,
                                      lambda role, b=branch: role if role in BUS else "%d:%s" % (b, role)))

    def tbox(trans, layer, x1, y1, x2, y2, net):
        b = trans * pya.DBox(x1, y1, x2, y2)
        box(layer, b.left, b.bottom, b.right, b.top, net)

    def tstack(trans, x, y, low, high, net):
        p = trans * pya.DPoint(x, y)
        stack(p.x, p.y, low, high, net)

    # bus rings
    for net in BUS:
        r = half + RING[net]
        for b in (pya.DBox(-r - 0.2, -r - 0.2, r + 0.2, -r + 0.2), pya.DBox(-r - 0.2, r - 0.2, r + 0.2, r + 0.2),
                  pya.DBox(-r - 0.2, -r - 0.2, -r + 0.2, r + 0.2), pya.DBox(r - 0.2, -r - 0.2, r + 0.2, r + 0.2)):
            box("Metal3", b.left, b.bottom, b.right, b.top, net)

    # input joints: each leads out along the edge between two tiles, to VCM or to its port
    goal = tile["goals"]["in"]
    ports = {}
    for branch in range(1, 5):
        trans = frames[branch]
        net = branch_nets(path, branch)["in"]
        role = "%d:in" % branch
        if net == "VCM":
            end = length + RING["VCM"]
            tbox(trans, "Metal4", goal - 0.2, height - 0.2, end + 0.2, height + 0.2, role)
            tstack(trans, end, height, "Metal3", "Metal4", "VCM")
            continue
        couple = [d for d in devices(re.escape(path) + r"/xcouple_.*") if d["nets"][0] == net]
        bias = [d for d in devices(re.escape(path) + r"/xbias_.*") if d["nets"][0] == net]
        if len(couple) != 1 or len(bias) != 1 or bias[0]["nets"][1] != "VCM":
            fail("input %s needs one coupling capacitor and one bias resistor to VCM" % net)
        port = trans * pya.DTrans(length, height)
        land = RING_WIDTH + 2.2
        tbox(trans, "Metal4", goal - 0.2, height - 0.2, length + land + 0.2, height + 0.2, role)
        tstack(port, land, 0.0, "Metal4", "TopMetal1", role)

        # coupling capacitor beside the landing, its bottom plate the filter input
        cw, cl = couple[0]["params"]["w"], couple[0]["params"]["l"]
        mx, my = land + 1.5, -cl / 2
        cap = pcell_cell("cmim", {"w": um(cw), "l": um(cl)})
        p = port * pya.DPoint(mx, my)
        cell.insert(pya.DCellInstArray(cap.cell_index(), port * pya.DTrans(mx, my)))
        tbox(port, "TopMetal1", land - 0.82, my - 0.1, mx + cw + 0.1, my + cl + 0.1, role)
        tbox(port, "Metal5", mx - 0.6, my - 0.6, mx + cw + 0.6, my + cl + 0.6, "inp%d" % branch)

        # bias resistor under the capacitor, its far end back to the VCM ring
        bw, bl = bias[0]["params"]["w"], bias[0]["params"]["l"]
        res = pcell_cell("rppd", {"w": um(bw), "l": um(bl), "b": 0})
        heads = sorted(shapes_of(res, "Metal1"), key=lambda b: b.bottom)
        bx, by = mx + 1.0, -1.2 - heads[-1].top
        cell.insert(pya.DCellInstArray(res.cell_index(), port * pya.DTrans(bx, by)))
        upper, lower = heads[-1], heads[0]
        ux, uy = bx + (upper.left + upper.right) / 2, by + (upper.bottom + upper.top) / 2
        lx, ly = bx + (lower.left + lower.right) / 2, by + (lower.bottom + lower.top) / 2
        tstack(port, ux, uy, "Metal1", "Metal4", role)
        tbox(port, "Metal4", ux - 0.2, uy - 0.2, ux + 0.2, 0.2, role)
        tbox(port, "Metal4", land - 0.2, -0.2, ux + 0.2, 0.2, role)
        tstack(port, lx, ly, "Metal1", "Metal4", "VCM")
        tbox(port, "Metal4", RING["VCM"] - 0.2, ly - 0.2, lx + 0.2, ly + 0.2, "VCM")
        tstack(port, RING["VCM"], ly, "Metal3", "Metal4", "VCM")
        ports[branch] = {"trans": port, "centre": (mx + cw / 2, 0.0), "net": couple[0]["nets"][1]}

    record = drawn
    top, drawn = saved
    print("block %.1f um square with rings, centre hole %.1f" % (2 * (half + RING_WIDTH), hole))
    return {"cell": cell, "half": half, "frames": frames, "record": record, "ports": ports}


# Shifter, trim drivers, divider and decoupling in three bands below the filter blocks. The
# p half of the shifter starts at the left edge, and the n half is its mirror image about
# the axis between the blocks. The trim drivers, the divider and the decoupling caps sit
# in the middle.

X0 = 1.0
tile = draw_tile("xppf_a", 1)
block = draw_block(tile, "xppf_a")
half = block["half"]
out_reach = half + RING_WIDTH + 2.2 + 1.5 + max(d["params"]["w"] for d in devices(r"xppf_a/xcouple_.*")) + 0.6
AXIS = snap(X0 + 2 * (half + RING_WIDTH) + 3.0)
GATES = {"p": ("HPP", "LPP"), "n": ("HPN", "LPN")}
COLUMN = 4.5         # gap between the low-pass units and the blocking cap


def unit(name, left, right):
    """A resistor of the netlist with the given nets on its left and right heads."""
    d = DEVICES[name]
    if sorted(d["nets"][:2]) != sorted([left, right]):
        fail("%s does not join %s and %s" % (name, left, right))
    return Resistor(dict(d, nets=[right, left] + d["nets"][2:]))


def mirrored(parts):
    """The parts in the opposite order, each resistor's heads swapped."""
    out = []
    for m in reversed(parts):
        if isinstance(m, Resistor):
            d = m.device
            m = Resistor(dict(d, nets=[d["nets"][1], d["nets"][0]] + d["nets"][2:]))
        out.append(m)
    return out


def shifter_half(side):
    """The three bands of one half in the order of the p half, from the outer edge inwards."""
    hp_gate, lp_gate = GATES[side]
    lo_net = DEVICES["xshifter/xbias_lo" + side]["nets"][0]
    mid = DEVICES["xshifter/xrhp_%s1" % side]["nets"][1]

    # high pass, with the return units under the fixed cap so that their gate-side heads
    # rise straight into its plate
    caps, row = tcap_parts("xshifter/xhp_" + side)
    fixed, bits = caps[0], caps[1:]
    switches, keepers = row[:6], row[6:]
    units = [dummy_unit(), unit("xshifter/xrhp_%s2" % side, "VB", mid), unit("xshifter/xrhp_%s1" % side, mid, hp_gate),
             unit("xshifter/xrhp_%s3" % side, hp_gate, "VB"), dummy_unit()]
    fixed.w += sum(m.w for m in units)
    fixed.landing = False
    high = (keepers[::-1] + switches + units,
            [Gap(sum(m.w for m in keepers) - sum(m.w for m in bits))] + bits[::-1] + [fixed])

    # low pass, blocking cap and pin bias
    caps, row = tcap_parts("xshifter/xlp_" + side)
    lp_fixed, lp_bits = caps[0], caps[1:]
    lp_switches, lp_keepers = row[:6], row[6:]
    lp_fixed.landing = False
    blocking = Cap(DEVICES["xshifter/xblock_" + side])
    blocking.landing = False
    bias = unit("xshifter/xbias_lo" + side, lo_net, "VCM")
    low = (lp_keepers[::-1] + lp_switches + [bias, Gap(blocking.w - bias.w)],
           [Gap(sum(m.w for m in lp_keepers) - sum(m.w for m in lp_bits))] + lp_bits[::-1] + [lp_fixed, blocking])

    # gate bias
    gate_bias = ([unit("xshifter/xbias_lp" + side, lp_gate, "VB")], [])
    parts = {"high": fixed, "low": lp_fixed, "blocking": blocking}
    return [high, low, gate_bias], parts


def centred(parts, width):
    extra = width - sum(m.w for m in parts)
    if extra < 0:
        fail("middle of the shifter is %.1f um too narrow" % -extra)
    return [Gap(extra / 2)] + parts + [Gap(extra / 2)]


def shifter_bands():
    p_bands, p_parts = shifter_half("p")
    n_bands, n_parts = shifter_half("n")
    drivers = [Tap()]
    for bit in range(4):
        drivers += [macro(d) for d in devices(r"xdriver/x[np]%d[ab]" % bit)]
        drivers.append(Tap())
    middle = [(drivers, [macro(d) for d in devices(r"xdecouple_vb")]),
              ([macro(d) for d in devices(r"xvcm_\d")], [macro(d) for d in devices(r"xdecouple_vcm")]),
              ([], [])]
    bands = []
    for (p_row, p_caps), (n_row, n_caps), (m_row, m_caps) in zip(p_bands, n_bands, middle):
        width = 2 * (AXIS - X0) - 2 * sum(m.w for m in p_row)
        row = p_row + centred(m_row, width) + mirrored(n_row)
        caps = p_caps + centred(m_caps, 2 * (AXIS - X0) - 2 * sum(m.w for m in p_caps)) + mirrored(n_caps) if p_caps else None
        bands.append((row, caps))
    return bands, {"p": p_parts, "n": n_parts}


def column_x(bands):
    """Left edge of the p half's low-pass units, and its mirror for the n half."""
    x = X0
    for m in bands[1][1]:
        if isinstance(m, Cap) and m.device["name"] == "xshifter/xblock_p":
            width = Resistor(DEVICES["xshifter/xrlp_p1"]).w
            xc = snap(x - COLUMN - width)
            return {"p": xc, "n": snap(2 * AXIS - xc - width)}
        x += m.w
    fail("no blocking cap in the low-pass band")


bands, shifter_parts = shifter_bands()
SKIP = [net for pair in GATES.values() for net in pair]
LO_PINS = [DEVICES["xshifter/xbias_lo" + side]["nets"][0] for side in GATES]
columns = column_x(bands)
# risers keep off the low-pass units and the gate bias leads (0.63 um in from the edge)
reserved = [snap(x + k * 0.4) for x in columns.values() for k in range(-2, 12)]
reserved += [snap(x + k * 0.4) for x in (X0 + 0.63, 2 * AXIS - X0 - 0.63) for k in range(-2, 3)]
plan = route(bands, X0, 1.0, reserved=reserved, skip=SKIP, draw=False, lonely=LO_PINS)

# the filter blocks side by side above the shifter, filter B the mirror image of filter A
centre_y = snap(plan["top"] + 1.5 + out_reach)
centres = {"xppf_a": (snap(X0 + half + RING_WIDTH), centre_y)}
centres["xppf_b"] = (snap(centres["xppf_a"][0] + 2 * (half + RING_WIDTH) + 6.0), centre_y)
placements = {"xppf_a": pya.DTrans(*centres["xppf_a"]),
              "xppf_b": pya.DTrans(pya.DTrans.M90, *centres["xppf_b"])}

# each ring is fed from the top channel of the shifter bands, near the corner away from
# the bias resistor of the block's lower input
feed_channel = len(bands) - 1
feed_start = {"xppf_a": centres["xppf_a"][0] + half - 2.0 - PITCH * len(BUS) - 4.0,
              "xppf_b": centres["xppf_b"][0] - half + 2.0}


def feeds(plan):
    pins = [p[1] for p in plan["channel_pins"][feed_channel] if p[3] != "pseudo"]
    risers = list(plan["risers"].values())
    chosen = {}
    for path, (cx, cy) in centres.items():
        x = feed_start[path]
        for net in BUS:
            while any(abs(x - p) < 0.7 for p in pins) or any(abs(x - r) < PITCH for r in risers):
                x = snap(x + 0.05)
            chosen[path, net] = x
            x = snap(x + PITCH)
    return chosen


feed = feeds(plan)
for attempt in range(10):
    pseudo = {feed_channel: [(net, x) for (path, net), x in feed.items()]}
    avoid = {feed_channel: [(x, net) for (path, net), x in feed.items()]}
    plan = route(bands, X0, 1.0, pseudo, avoid, reserved=reserved, skip=SKIP, draw=False, lonely=LO_PINS)
    again = feeds(plan)
    if again == feed:
        break
    feed = again
else:
    fail("feeds do not settle")
shifter = route(bands, X0, 1.0, pseudo, avoid, reserved=reserved, skip=SKIP, lonely=LO_PINS)
for (path, net), x in feed.items():
    ty = shifter["track_y"][feed_channel][net]
    ring_y = centres[path][1] - half - RING[net]
    stack(x, ty, "Metal2", "Metal4", net)
    vwire("Metal4", x, ty, ring_y, net)
    stack(x, ring_y, "Metal3", "Metal4", net)


# The shifter's gate nodes are drawn in TopMetal1 only, as plates, bars and short leads to
# the heads that rise into them. None of them runs in a channel beside the trim lines.

def tm1(x1, y1, x2, y2, net):
    box("TopMetal1", x1, y1, x2, y2, net)


def bar_of(cap):
    spans = cap.bar["spans"]
    return min(s[0] for s in spans), max(s[1] for s in spans), spans[0][2]


def reach(x, plate_left, plate_right, y1, y2, net):
    """TopMetal1 from a pad at x over to a plate that spans plate_left to plate_right."""
    if x + 0.82 < plate_left + 0.5:
        tm1(x, y1, plate_left + 1.0, y2, net)
    elif x - 0.82 > plate_right - 0.5:
        tm1(plate_right - 1.0, y1, x, y2, net)


heads = {}
for net, x, y in shifter["skipped"]:
    heads.setdefault(net, []).append((x, y))
gate_labels = []
outer = {"p": X0, "n": 2 * AXIS - X0}
for side, parts in shifter_parts.items():
    hp_gate, lp_gate = GATES[side]

    # high-pass return units into the fixed plate
    placed = parts["high"].placed
    xs = [x for x, y in heads[hp_gate]]
    hy = heads[hp_gate][0][1]
    for x in xs:
        stack(x, hy, "Metal3", "TopMetal1", hp_gate)
    tm1(min(xs) - 0.82, hy - 0.82, max(xs) + 0.82, placed["my"] + 1.64, hp_gate)
    reach(min(xs) if side == "p" else max(xs), placed["left"], placed["right"], placed["my"], placed["my"] + 1.64, hp_gate)

    # high-pass lead to the edge along the bar
    left, right, upper = bar_of(parts["high"])
    if side == "p":
        tm1(outer[side], upper - 1.64, left + 1.0, upper, hp_gate)
    else:
        tm1(right - 1.0, upper - 1.64, outer[side], upper, hp_gate)
    gate_labels.append((hp_gate, outer[side] + (0.5 if side == "p" else -0.5), upper - 0.82))

    # gate bias head down the edge to the low-pass bar, with the port
    left, right, upper = bar_of(parts["low"])
    (x, y), = heads[lp_gate]
    stack(x, y, "Metal3", "TopMetal1", lp_gate)
    tm1(x - 0.82, upper - 1.64, x + 0.82, y + 0.82, lp_gate)
    reach(x, left, right, upper - 1.64, upper, lp_gate)
    gate_labels.append((lp_gate, x, upper - 0.82))

    # low-pass units stacked above the low-pass caps, beside the blocking cap
    names = ["xshifter/xrlp_%s%d" % (side, k) for k in (1, 2, 3)]
    lb_net = [n for n in DEVICES[names[0]]["nets"][:2] if n != lp_gate][0]
    channel_top = max(shifter["track_y"][1].values())
    y0 = snap(max(upper, channel_top) + 1.0)
    xc = columns[side]
    near, far = (lp_gate, lb_net) if side == "p" else (lb_net, lp_gate)
    pins = []
    for k, name in enumerate(names):
        pins += unit(name, near, far).draw(xc, y0 + k * 3.8)
    for net in (lp_gate, lb_net):
        own = sorted((p[1], p[2]) for p in pins if p[0] == net)
        vwire("Metal3", own[0][0], min(p[1] for p in own), max(p[1] for p in own), net)
    gx, gy = min((p[1], p[2]) for p in pins if p[0] == lp_gate)[0], min(p[2] for p in pins)
    bx, by = [(p[1], p[2]) for p in pins if p[0] == lb_net][0][0], max(p[2] for p in pins)
    stack(gx, gy, "Metal3", "TopMetal1", lp_gate)
    tm1(gx - 0.82, upper - 1.64, gx + 0.82, gy + 0.82, lp_gate)
    reach(gx, left, right, upper - 1.64, upper, lp_gate)
    stack(bx, by, "Metal3", "TopMetal1", lb_net)
    placed = parts["blocking"].placed
    tm1(bx - 0.82, by - 0.82, bx + 0.82, by + 0.82, lb_net)
    reach(bx, placed["left"], placed["right"], by - 0.82, by + 0.82, lb_net)
    gate_labels.append((lb_net, bx, by))


# the blocks and their nets
REPLICA_ORDER = {"xppf_a": [1, 2, 3, 4], "xppf_b": [4, 1, 2, 3]}


def filter_roles(path):
    roles = {}
    for index, branch in enumerate(REPLICA_ORDER[path]):
        unit = DEVICES["xrep_%d" % (index + 1 + (4 if path == "xppf_b" else 0))]
        roles["%d:rep_a" % branch], roles["%d:rep_b" % branch] = unit["nets"][:2]
    for branch in range(1, 5):
        for role, net in branch_nets(path, branch).items():
            roles["%d:%s" % (branch, role)] = net
        net = branch_nets(path, branch)["in"]
        for d in devices(re.escape(path) + r"/xcouple_.*"):
            if d["nets"][0] == net:
                roles["inp%d" % branch] = d["nets"][1]
    return roles


for path, trans in placements.items():
    top.insert(pya.DCellInstArray(block["cell"].cell_index(), trans))
    roles = filter_roles(path)
    merge_record(drawn, region_of(block["record"], trans, lambda role, r=roles: r.get(role, role)))


# replica chain: round the block's corners outside the rings, from one filter to the other
# between the blocks, and to the VSS ring at its end
length, height = tile["length"], tile["height"]
track = tile["plan"]["track_y"][0]


def replica_end(path, branch, net):
    return placements[path] * block["frames"][branch] * pya.DPoint(length + REPLICA[net], track[net])


for path, order in REPLICA_ORDER.items():
    roles = filter_roles(path)
    for first, second in zip(order, order[1:]):
        frame = placements[path] * block["frames"][first]
        net = roles["%d:rep_b" % first]
        corner = length + height + REPLICA["rep_a"]
        points = [pya.DPoint(length + REPLICA["rep_b"], track["rep_b"]), pya.DPoint(length + REPLICA["rep_b"], corner),
                  pya.DPoint(length - track["rep_a"], corner)]
        for a, b in zip(points, points[1:]):
            a, b = frame * a, frame * b
            box("Metal3", min(a.x, b.x) - 0.2, min(a.y, b.y) - 0.2, max(a.x, b.x) + 0.2, max(a.y, b.y) + 0.2, net)
last = filter_roles("xppf_a")["%d:rep_b" % REPLICA_ORDER["xppf_a"][-1]]
start = replica_end("xppf_a", REPLICA_ORDER["xppf_a"][-1], "rep_b")
end = replica_end("xppf_b", REPLICA_ORDER["xppf_b"][0], "rep_a")
middle = snap((start.x + end.x) / 2)
stack(start.x, start.y, "Metal3", "Metal4", last)
stack(end.x, end.y, "Metal3", "Metal4", last)
hwire("Metal4", start.x, middle, start.y, last)
vwire("Metal4", middle, start.y, end.y, last)
hwire("Metal4", middle, end.x, end.y, last)
tail = REPLICA_ORDER["xppf_b"][-1]
p = placements["xppf_b"] * block["frames"][tail] * pya.DPoint(length + RING["VSS"], track["rep_b"])
stack(p.x, p.y, "Metal2", "Metal3", "VSS")


# Labels: pins for the ports, text for the inner nets that benches probe. An inner net
# carries its flattened schematic name as the extracted netlist spells it (xppf_a/m1
# becomes xppf_a_m1).
PROBED = [p + "/" + n for p in ("xppf_a", "xppf_b")
          for n in ("n1", "n3", "m1", "m2", "m3", "m4", "o1", "o2", "o3", "o4")]
PROBED += ["xshifter/LBP", "xshifter/LBN", "VCM"] + ["G%d" % b for b in range(4)] + ["GB%d" % b for b in range(4)]


def label(net, layer, x, y):
    name = net.replace("/", "_")
    if net in PORTS:
        top.shapes(layout.layer(layer, 2)).insert(pya.DBox(x - 0.15, y - 0.15, x + 0.15, y + 0.15))
        top.shapes(layout.layer(layer, 2)).insert(pya.DText(name, pya.DTrans(x, y)))
    else:
        top.shapes(layout.layer(layer, 25)).insert(pya.DText(name, pya.DTrans(x, y)))
    return name


def tile_track(path, branch, role):
    """A point on the Metal2 track of a role in one placed tile."""
    tplan = tile["plan"]
    for channel, tracks in enumerate(tplan["track_y"]):
        if role in tracks:
            x = [p[1] for p in tplan["channel_pins"][channel] if p[0] == role and p[3] != "pseudo"][0]
            return placements[path] * block["frames"][branch] * pya.DPoint(x, tracks[role])
    fail("no track for " + role)


# gate leads out to the array's edge
edge = top.dbbox()
for position, (net, x, y) in enumerate(gate_labels):
    if net in PORTS:
        end = edge.left if x < AXIS else edge.right
        tm1(min(x, end), y - 0.82, max(x, end), y + 0.82, net)
        gate_labels[position] = (net, end + (0.5 if x < AXIS else -0.5), y)
labelled = [label(net, 126, x, y) for net, x, y in gate_labels]
for net in PORTS + PROBED:
    if net in [g[0] for g in gate_labels]:
        continue
    if net in shifter["net_channels"]:
        channel = min(shifter["net_channels"][net])
        x = [p[1] for p in shifter["channel_pins"][channel] if p[0] == net][0]
        labelled.append(label(net, 10, x, shifter["track_y"][channel][net]))
        continue
    for path in placements:
        roles = filter_roles(path)
        found = [r for r, n in roles.items() if n == net]
        if not found:
            continue
        role = found[0]
        if role.startswith("inp"):
            branch = int(role[3:])
            port = block["ports"][branch]
            p = placements[path] * block["frames"][branch] * pya.DTrans(tile["length"], tile["height"]) * pya.DPoint(*port["centre"])
            labelled.append(label(net, 67, p.x, p.y))
        else:
            branch, inner = role.split(":")
            p = tile_track(path, int(branch), inner)
            labelled.append(label(net, 10, p.x, p.y))
        break
    else:
        fail("nowhere to label " + net)

# short check: no two nets touch or come too close on one metal
SPACE = {"Metal1": 0.18, "Metal2": 0.21, "Metal3": 0.21, "Metal4": 0.21, "Metal5": 0.21, "TopMetal1": 1.64}
problems = 0
for layer, space in SPACE.items():
    nets = {n: r.merged() for (l, n), r in drawn.items() if l == layer}
    for n, r in nets.items():
        others = pya.Region()
        for m, q in nets.items():
            if m != n:
                others += q
        near = r.separation_check(others, int(round(space / layout.dbu)))
        touch = r & others
        if not near.is_empty() or not touch.is_empty():
            problems += 1
            e = (near.bbox() if not near.is_empty() else touch.bbox())
            print("short or spacing: %s net %s near %s" % (layer, n, e.to_dtype(layout.dbu)))
print("short check: %d problems" % problems)

bbox = top.dbbox()
print("lo_array %.1f x %.1f um, filter blocks %.1f um square with rings" % (bbox.width(), bbox.height(), 2 * (half + RING_WIDTH)))
print("labelled: " + " ".join(labelled))
os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
if problems:
    sys.exit(1)
