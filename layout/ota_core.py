# ==============================================================================
# ota_core.py -- layout of the OTA core on SKY130
# ==============================================================================

import os
import sys

import gdstk

# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------
# W is the width of one unit in um, split into nf fingers.
#  group       type     W       L     nf  units   instances
DEVICES = {
    "tail":    ("pfet",  7.33,  1.0,  1,   8),    # XMT0..7
    "pair":    ("pfet", 11.05,  0.5,  1,   2),    # XM1a*, XM1b*, units a side
    "sink":    ("nfet",  1.42,  2.0,  1,  11),    # XMSa*, XMSb*
    "casn":    ("nfet",  1.165, 0.5,  1,   4),    # XM2a*, XM2b*
    "source":  ("pfet",  7.33,  1.0,  1,   6),    # XMPa*, XMPb*
    "casp":    ("pfet", 46.45,  0.5,  4,   1),    # XM3a, XM3b
    "output":  ("pfet", 46.79,  0.5,  4,   1),    # XM5a, XM5b
    "sense":   ("pfet", 11.70,  0.5,  1,   1),    # XM6a, XM6b
    "diode":   ("nfet",  1.38,  1.0,  1,   1),    # XM7a, XM7b
    "copy":    ("nfet",  1.38,  1.0,  1,   2),    # XM4a*, XM4b*
    "fixed":   ("nfet",  2.27,  2.0,  1,   1),    # XM8a, XM8b
}

# MIM capacitors, capm W and L in um
#  group       W       L      top   bottom
CAPS = {
    "c2":    (23.90,  23.90,  "n2",  "vdd"),      # XC2a, XC2b
    "cs":    (27.24,  27.24,  "n3",  "out"),      # XCsa, XCsb
    "ca":    (22.21,  22.21,  "n1",  "out"),      # XCaa, XCab
}

PORTS = "vdd vss inp inn outp outn n1a n1b n2a n2b n3a n3b vbp vbpc vbn vbnc".split()

# Trunks from the core outward. The b side mirrors the a side, and the shared
# nets sit between the signal trunks as shields.
TRUNKS = "vdd inp vss n1a vbn n2a vbnc n3a vbp outp vbpc mira tail".split()
MIRROR = {"inp": "inn", "outp": "outn", "n1a": "n1b", "n2a": "n2b",
          "n3a": "n3b", "mira": "mirb"}

# ------------------------------------------------------------------------------
# Layers and rules
# ------------------------------------------------------------------------------
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "nsdm": (93, 44),
    "psdm": (94, 20), "npc": (95, 20), "met3pin": (70, 16),
}

GRID        = 0.005
SD          = 0.29     # source/drain strip between gates
STRIP_GAP   = 0.60     # diffusion gap between strips of a row
GATE_DROP   = 0.55     # poly below diffusion, holding the gate contact
RING_GAP    = 0.45     # device outline to guard ring
RING_W      = 0.29
TRACK_PITCH = 0.70
TRACK_W     = 0.30
STUB_W      = 0.26
TRUNK_PITCH = 1.20
ROW_MARGIN  = 0.60     # guard ring to the first track
CAP_MARGIN  = 1.80     # MIM plate to the nearest track, over the 1.2 um of capm.2b
CAP_GAP     = 2.00     # capm to capm across the axis
VIA3_PITCH  = 1.00     # top plate contacts

cell = gdstk.Cell("ota_core")


def snap(value):
    return round(value / GRID) * GRID


def rect(layer, x0, y0, x1, y1):
    layer_number, datatype = LAYERS[layer]
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                             layer=layer_number, datatype=datatype))


def square(layer, x, y, size):
    rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def column(layer, x, y0, y1, size, space):
    count = max(1, int((y1 - y0 + space) / (size + space) + 1e-6))
    start = (y0 + y1) / 2 - (count * size + (count - 1) * space) / 2
    for k in range(count):
        rect(layer, x - size / 2, start + k * (size + space),
             x + size / 2, start + k * (size + space) + size)
    return start, start + count * size + (count - 1) * space


def row_of(layer, x0, x1, y, size, space):
    count = max(1, int((x1 - x0 + space) / (size + space) + 1e-6))
    start = (x0 + x1) / 2 - (count * size + (count - 1) * space) / 2
    for k in range(count):
        rect(layer, start + k * (size + space), y - size / 2,
             start + k * (size + space) + size, y + size / 2)


# ------------------------------------------------------------------------------
# Transistor strips
# ------------------------------------------------------------------------------
# A strip is one diffusion with len(gates) fingers. Each source or drain is
# carried up on met1 and each gate down, to the tracks of the channels.
class Strip:
    def __init__(self, kind, width, length, terminals, gates):
        self.kind, self.width, self.length = kind, width, length
        self.terminals, self.gates = terminals, gates
        self.size = len(gates) * (SD + length) + SD

    def draw(self, x, y, ups, downs):
        rect("diff", x, y, x + self.size, y + self.width)
        for k, net in enumerate(self.terminals):
            cx = x + SD / 2 + k * (SD + self.length)
            bottom, top = column("licon", cx, y + 0.06, y + self.width - 0.06, 0.17, 0.17)
            rect("li", cx - 0.085, bottom - 0.08, cx + 0.085, top + 0.08)
            bottom, _ = column("mcon", cx, bottom - 0.08, top + 0.08, 0.17, 0.19)
            ups.append((cx, bottom - 0.06, net))
        for k, net in enumerate(self.gates):
            gx = x + SD + k * (SD + self.length) + self.length / 2
            rect("poly", gx - self.length / 2, y - GATE_DROP,
                 gx + self.length / 2, y + self.width + 0.15)
            square("licon", gx, y - 0.385, 0.17)
            rect("li", gx - 0.085, y - 0.57, gx + 0.085, y - 0.20)
            square("mcon", gx, y - 0.385, 0.17)
            downs.append((gx, y - 0.24, net))
        rect("npc", x, y - 0.57, x + self.size, y - 0.20)


def strip(group, terminals, gates=None, gate=None):
    kind, width, length, count, _ = DEVICES[group]
    gates = gates or [gate] * (len(terminals) - 1)
    return Strip(kind, snap(width / count), length, terminals, gates)


def interleave(units):
    """Sides of 2 * units devices on one diffusion, in the order A BB AA BB."""
    sides = ["a"]
    while len(sides) < 2 * units - 1:
        pair = "b" if sides[-1] == "a" else "a"
        sides += [pair, pair]
    sides.append("b" if sides.count("a") == units else "a")
    return sides


def shared_source(sides, drain, source):
    nets = []
    for k in range(len(sides) + 1):
        nets.append(source if k % 2 else drain[sides[min(k, len(sides) - 1)]])
    return nets


def alternate(count, first, second):
    return [first if k % 2 == 0 else second for k in range(count + 1)]


def dummy(group, rail):
    return strip(group, [rail, rail], gate=rail)


# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------
def fingers(group):
    return DEVICES[group][3] * DEVICES[group][4]


def mirror(diode, output):
    """Diode units, then their copies, on one diffusion with sources shared."""
    if DEVICES["diode"][:4] != DEVICES["copy"][:4]:
        sys.exit("the mirror diode and its copies must share one size")
    count = DEVICES["diode"][4]
    nets = alternate(count, diode, "vss") if count % 2 else alternate(count, "vss", diode)
    return nets[:-1] + alternate(DEVICES["copy"][4], "vss", output)


def build_rows():
    rows = []

    sides = interleave(DEVICES["sink"][4])
    rows.append(("nfet", "vss", [
        dummy("sink", "vss"),
        strip("sink", shared_source(sides, {"a": "n1a", "b": "n1b"}, "vss"), gate="vbn"),
        dummy("sink", "vss"),
    ]))

    # cascodes as A, BB, A strips
    units = DEVICES["casn"][4]
    outer = [strip("casn", alternate(units // 2, "n2a", "n1a"), gate="vbnc")] if units > 1 else []
    rows.append(("nfet", "vss", [
        dummy("fixed", "vss"),
        strip("fixed", alternate(fingers("fixed"), "outp", "vss"), gate="vbn"),
        strip("copy", mirror("mira", "outp"), gate="mira"),
        *outer,
        strip("casn", alternate(units, "n2b", "n1b"), gate="vbnc"),
        strip("casn", alternate(units - units // 2, "n2a", "n1a"), gate="vbnc"),
        strip("copy", mirror("mirb", "outn")[::-1], gate="mirb"),
        strip("fixed", alternate(fingers("fixed"), "outn", "vss")[::-1], gate="vbn"),
        dummy("fixed", "vss"),
    ]))

    sides = interleave(DEVICES["pair"][4])
    rows.append(("pfet", "tail", [
        dummy("pair", "tail"),
        strip("pair", shared_source(sides, {"a": "n1a", "b": "n1b"}, "tail"),
              gates=[{"a": "inp", "b": "inn"}[side] for side in sides]),
        dummy("pair", "tail"),
    ]))

    # sources split at a shared source, with the tail between the halves
    sides = interleave(DEVICES["source"][4])
    nets = shared_source(sides, {"a": "n3a", "b": "n3b"}, "vdd")
    split = len(sides) // 2 | 1
    rows.append(("pfet", "vdd", [
        dummy("source", "vdd"),
        strip("source", nets[:split + 1], gate="vbp"),
        strip("tail", alternate(fingers("tail"), "tail", "vdd"), gate="vbp"),
        strip("source", nets[split:], gate="vbp"),
        dummy("source", "vdd"),
    ]))

    rows.append(("pfet", "vdd", [
        dummy("output", "vdd"),
        strip("output", alternate(fingers("output"), "vdd", "outp"), gate="n2a"),
        strip("sense", alternate(fingers("sense"), "vdd", "mirb"), gate="n2a"),
        strip("casp", alternate(fingers("casp"), "n3a", "n2a"), gate="vbpc"),
        strip("casp", alternate(fingers("casp"), "n3b", "n2b"), gate="vbpc"),
        strip("sense", alternate(fingers("sense"), "vdd", "mira")[::-1], gate="n2b"),
        strip("output", alternate(fingers("output"), "vdd", "outn")[::-1], gate="n2b"),
        dummy("output", "vdd"),
    ]))
    return rows


def ring(kind, x0, y0, x1, y1, ups):
    """Tap ring around a row, tied up on met1 at its two top corners."""
    implant = "nsdm" if kind == "pfet" else "psdm"
    a0, b0, a1, b1 = x0 - RING_W, y0 - RING_W, x1 + RING_W, y1 + RING_W
    for layer, grow in (("tap", 0), ("li", 0), (implant, 0.125)):
        rect(layer, a0 - grow, b0 - grow, a1 + grow, y0 + grow)
        rect(layer, a0 - grow, y1 - grow, a1 + grow, b1 + grow)
        rect(layer, a0 - grow, b0 - grow, x0 + grow, b1 + grow)
        rect(layer, x1 - grow, b0 - grow, a1 + grow, b1 + grow)
    row_of("licon", x0 + 0.12, x1 - 0.12, (b0 + y0) / 2, 0.17, 0.17)
    row_of("licon", x0 + 0.12, x1 - 0.12, (y1 + b1) / 2, 0.17, 0.17)
    column("licon", (a0 + x0) / 2, y0 + 0.12, y1 - 0.12, 0.17, 0.17)
    column("licon", (x1 + a1) / 2, y0 + 0.12, y1 - 0.12, 0.17, 0.17)
    for cx in ((a0 + x0) / 2, (x1 + a1) / 2):
        square("mcon", cx, (y1 + b1) / 2, 0.17)
        ups.append((cx, (y1 + b1) / 2 - 0.145, None))
    if kind == "pfet":
        rect("nwell", a0 - 0.18, b0 - 0.18, a1 + 0.18, b1 + 0.18)
    return b0, b1


def place_row(kind, tap_net, strips, y):
    """Strips centred on the axis, with the guard ring starting at y."""
    total = sum(s.size for s in strips) + STRIP_GAP * (len(strips) - 1)
    tallest = max(s.width for s in strips)
    base = y + RING_W + RING_GAP + GATE_DROP
    ups, downs = [], []
    x = -total / 2
    for s in strips:
        s.draw(x, base, ups, downs)
        x += s.size + STRIP_GAP
    implant = "psdm" if kind == "pfet" else "nsdm"
    rect(implant, -total / 2 - 0.125, base - 0.125, total / 2 + 0.125, base + tallest + 0.125)
    corner = []
    b0, b1 = ring(kind, -total / 2 - RING_GAP, base - GATE_DROP - RING_GAP,
                  total / 2 + RING_GAP, base + tallest + 0.15 + RING_GAP, corner)
    ups += [(cx, cy, tap_net) for cx, cy, _ in corner]
    return ups, downs, b1


# ------------------------------------------------------------------------------
# MIM capacitors
# ------------------------------------------------------------------------------
def mim(x0, y0, width, length, top, bottom, sign, downs):
    """The bottom plate leaves on met3 and the top plate on met4."""
    x1, y1 = x0 + width, y0 + length
    rect("capm", x0, y0, x1, y1)
    rect("met3", x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)
    rect("met4", x0 + 0.195, y0 + 0.195, x1 - 0.195, y1 - 0.195)
    count_x = int((width - 0.6) / VIA3_PITCH)
    count_y = int((length - 0.6) / VIA3_PITCH)
    for i in range(count_x):
        for j in range(count_y):
            square("via3", x0 + (width - (count_x - 1) * VIA3_PITCH) / 2 + i * VIA3_PITCH,
                   y0 + (length - (count_y - 1) * VIA3_PITCH) / 2 + j * VIA3_PITCH, 0.2)
    bottom_x = x0 + 1.5 if sign < 0 else x1 - 1.5
    top_x = x1 - 1.5 if sign < 0 else x0 + 1.5
    downs.append((bottom_x, y0 - 0.2, bottom, "met3"))
    downs.append((top_x, y0 + 0.195, top, "met4"))


def place_caps(group, y):
    width, length, top, bottom = CAPS[group]
    downs = []
    for side, sign in (("a", -1), ("b", 1)):
        x0 = -CAP_GAP / 2 - width if sign < 0 else CAP_GAP / 2
        net_bottom = bottom if bottom == "vdd" else bottom + {"a": "p", "b": "n"}[side]
        mim(x0, y, width, length, top + side, net_bottom, sign, downs)
    return downs, y + length


# ------------------------------------------------------------------------------
# Channels and trunks
# ------------------------------------------------------------------------------
def channel(y, ups, downs, trunk, spans, margin_below, margin_above):
    """Tracks of the row below (ups) under those of the row above (downs)."""
    up_nets = sorted(dict.fromkeys(net for _, _, net in ups), key=side)
    down_nets = sorted(dict.fromkeys(item[2] for item in downs), key=side)
    track = {}
    ty = y + margin_below + TRACK_W / 2
    for net in up_nets:
        track[("up", net)] = ty
        ty += TRACK_PITCH
    for net in down_nets:
        track[("down", net)] = ty
        ty += TRACK_PITCH
    top = ty - TRACK_PITCH + TRACK_W / 2 + margin_above

    xs = {}
    for x, y0, net in ups:
        ty = track[("up", net)]
        rect("met1", x - STUB_W / 2, y0, x + STUB_W / 2, ty + 0.16)
        square("via1", x, ty, 0.15)
        xs.setdefault(("up", net), []).append(x)
    for item in downs:
        x, y0, net = item[:3]
        ty = track[("down", net)]
        layer = item[3] if len(item) > 3 else "met1"
        if layer == "met1":
            rect("met1", x - STUB_W / 2, ty - 0.16, x + STUB_W / 2, y0)
            square("via1", x, ty, 0.15)
        elif layer == "met3":
            rect("met3", x - 0.5, ty - 0.3, x + 0.5, y0 + 0.01)
            square("via2", x, ty, 0.2)
        else:
            rect("met4", x - 0.5, ty - 0.3, x + 0.5, y0 + 0.3)
            rect("met3", x - 0.3, ty - 0.3, x + 0.3, ty + 0.3)
            square("via3", x, ty, 0.2)
            square("via2", x, ty, 0.2)
        xs.setdefault(("down", net), []).append(x)

    for (part, net), ty in track.items():
        left = min(xs[(part, net)] + trunk[net]) - 0.3
        right = max(xs[(part, net)] + trunk[net]) + 0.3
        rect("met2", left, ty - TRACK_W / 2, right, ty + TRACK_W / 2)
        for tx in trunk[net]:
            square("via2", tx, ty, 0.2)
        spans.setdefault(net, []).append(ty)
    return top


def side(net):
    """Track order in a channel, with the shared nets between the sides."""
    if net in MIRROR:
        return 0
    return 2 if net in MIRROR.values() else 1


def channel_height(up_nets, down_nets, margin_below, margin_above):
    count = len(dict.fromkeys(up_nets)) + len(dict.fromkeys(down_nets))
    return margin_below + (count - 1) * TRACK_PITCH + TRACK_W + margin_above


def cap_nets(group):
    _, _, top, bottom = CAPS[group]
    if bottom == "vdd":
        return ["vdd", top + "a", top + "b"]
    return [top + "a", bottom + "p", top + "b", bottom + "n"]


def build():
    rows = build_rows()
    half = max(sum(s.size for s in strips) + STRIP_GAP * (len(strips) - 1)
               for _, _, strips in rows) / 2 + RING_GAP + RING_W
    half = max(half, max(w for w, _, _, _ in CAPS.values()) + CAP_GAP / 2 + 0.2)
    trunk = {}
    for k, net in enumerate(TRUNKS):
        offset = half + 2.0 + k * TRUNK_PITCH
        trunk.setdefault(net, []).append(-offset)
        trunk.setdefault(MIRROR.get(net, net), []).append(offset)
    spans = {}

    # device rows, each above the channel holding its gate tracks
    y = 0.0
    ups = []
    for kind, tap_net, strips in rows:
        gates = [net for s in strips for net in s.gates]
        ring_y = y + channel_height([n for _, _, n in ups], gates, ROW_MARGIN, ROW_MARGIN)
        row_ups, downs, top = place_row(kind, tap_net, strips, ring_y)
        channel(y, ups, downs, trunk, spans, ROW_MARGIN, ROW_MARGIN)
        ups, y = row_ups, top

    # capacitor pairs
    margin = ROW_MARGIN
    for group in CAPS:
        cap_y = y + channel_height([n for _, _, n in ups], cap_nets(group), margin, CAP_MARGIN)
        downs, top = place_caps(group, cap_y)
        channel(y, ups, downs, trunk, spans, margin, CAP_MARGIN)
        ups, y, margin = [], top, CAP_MARGIN

    # trunks and port labels
    for net, ys in spans.items():
        for tx in trunk[net]:
            rect("met3", tx - 0.2, min(ys) - 0.5, tx + 0.2, max(ys) + 0.5)
        if net in PORTS:
            tx = trunk[net][0]
            ym = (min(ys) + max(ys)) / 2
            rect("met3pin", tx - 0.2, ym - 0.2, tx + 0.2, ym + 0.2)
            cell.add(gdstk.Label(net, (snap(tx), snap(ym)), layer=70, texttype=16))


if __name__ == "__main__":
    build()
    target = sys.argv[1] if len(sys.argv) > 1 else "build/gds/ota_core.gds"
    os.makedirs(os.path.dirname(target), exist_ok=True)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    library.write_gds(target)
    x0, y0 = cell.bounding_box()[0]
    x1, y1 = cell.bounding_box()[1]
    print(f"{target}: {x1 - x0:.2f} x {y1 - y0:.2f} um")
