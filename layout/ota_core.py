# ==============================================================================
# ota_core.py -- layout of the OTA core on SKY130
# ==============================================================================

import csv
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "design"))

import netlist  # noqa: E402

SCHEMATIC = ROOT / "netlist" / "ota_core.spice"

# ------------------------------------------------------------------------------
# Matched groups
# ------------------------------------------------------------------------------
# Instance-name prefixes of the schematic, a side first
GROUPS = {
    "tail":   ["xmt"],
    "pair":   ["xm1a", "xm1b"],
    "sink":   ["xmsa", "xmsb"],
    "casn":   ["xm2a", "xm2b"],
    "source": ["xmpa", "xmpb"],
    "casp":   ["xm3a", "xm3b"],
    "output": ["xm5a", "xm5b", "xm6a", "xm6b"],
    "mirror": ["xm7a", "xm7b", "xm4a", "xm4b"],
    "fixed":  ["xm8a", "xm8b"],
}

# Top plate bar as a fraction of the plate height, towards the devices of
# the top plate's net
#  capacitor   a side   b side  top bar
CAPS = {
    "c2": ("xc2a", "xc2b", 0.7),
    "ca": ("xcaa", "xcab", 0.3),
    "cs": ("xcsa", "xcsb", 0.3),
}

# Trunks from the guard ring outward, signal trunks outermost. The b side
# mirrors the a side.
TRUNKS = "vss vdd tail mira vbn vbnc vbp vbpc n2a outp n1a n3a inp".split()
SIGNALS = 5
MIRROR = {"inp": "inn", "outp": "outn", "n1a": "n1b", "n2a": "n2b",
          "n3a": "n3b", "mira": "mirb"}

# Plate nets whose port is a metal 4 bar at the side edge, so that their
# trunks need not run on to the bottom or top edge
PLATE_PORTS = {"n1a", "n2a", "n3a", "outp", "n1b", "n2b", "n3b", "outn"}

# ------------------------------------------------------------------------------
# Layers and rules
# ------------------------------------------------------------------------------
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "nsdm": (93, 44),
    "psdm": (94, 20), "npc": (95, 20), "met3pin": (70, 16), "met4pin": (71, 16),
}

GRID         = 0.005
SD           = 0.29     # source/drain strip between gates
STRIP_GAP    = 0.60     # diffusion gap between strips of an island
ISLAND_GAP   = 1.70     # ring to ring across two n-wells on different nets
GATE_DROP    = 0.55     # poly below diffusion, holding the gate contact
RING_GAP     = 0.45     # device outline to tap ring
RING_W       = 0.29
TRACK_PITCH  = 0.70
TRACK_W      = 0.30
STUB_W       = 0.26
ROW_MARGIN   = 0.35     # tap ring to the first track
GUARD_GAP    = 1.20     # row rings and capacitors to the guard ring
GUARD_W      = 0.60
TRUNK_START  = 0.60     # guard ring to the first trunk
TRUNK_PITCH  = 0.70     # supplies and bias
SIGNAL_PITCH = 0.90     # from the first signal trunk outward
TRUNK_W      = 0.40
CAP_GAP      = 2.00     # capm to capm, across the axis and between pairs
CAP_TAB      = 1.60     # bottom plate tab beyond the capm edge
VIA3_PITCH   = 1.00     # top plate contacts along a column
STRAP_PITCH  = 12.0     # met4 columns over the top plate
STRAP_W      = 0.50
BAR_W        = 0.60     # met4 bars from the plates to the trunks
SINK_STRIPS  = 2

cell = gdstk.Cell("ota_core")

# Axis of the row being drawn upside down, None for an upright row
mirror_axis = None


def snap(value):
    return round(value / GRID) * GRID


def rect(layer, x0, y0, x1, y1):
    layer_number, datatype = LAYERS[layer]
    if mirror_axis is not None:
        y0, y1 = 2 * mirror_axis - y1, 2 * mirror_axis - y0
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                             layer=layer_number, datatype=datatype))


def square(layer, x, y, size):
    x, y = snap(x), snap(y)
    rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def column(layer, x, y0, y1, size, space):
    count = max(1, int((y1 - y0 + space) / (size + space) + 1e-6))
    start = snap((y0 + y1) / 2 - (count * size + (count - 1) * space) / 2)
    for k in range(count):
        rect(layer, x - size / 2, start + k * (size + space),
             x + size / 2, start + k * (size + space) + size)
    return start, start + count * size + (count - 1) * space


def row_of(layer, x0, x1, y, size, space):
    count = max(1, int((x1 - x0 + space) / (size + space) + 1e-6))
    start = snap((x0 + x1) / 2 - (count * size + (count - 1) * space) / 2)
    for k in range(count):
        rect(layer, start + k * (size + space), y - size / 2,
             start + k * (size + space) + size, y + size / 2)


# ------------------------------------------------------------------------------
# Schematic
# ------------------------------------------------------------------------------
@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    kind: str
    width: float
    length: float
    fingers: int


def read_schematic(path=SCHEMATIC):
    """Transistors and capacitors of the ota_core subcircuit, by instance name."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        sys.exit(f"ota_core.py: cannot read the schematic {path}: {error.strerror}")
    try:
        subckts, _ = netlist.parse(text)
    except netlist.NetlistError as error:
        sys.exit(f"ota_core.py: {path}: {error}")
    if "ota_core" not in subckts:
        sys.exit(f"ota_core.py: {path} holds no subcircuit ota_core")
    devices, caps = {}, {}
    for element in subckts["ota_core"].elements:
        try:
            if element.model.endswith("fet_01v8"):
                params = {key: netlist.spice_number(value) for key, value in element.params.items()}
                devices[element.name] = Device(element.name, *element.nodes,
                                               element.model.split("__")[-1][:4],
                                               params["w"], params["l"], int(params.get("nf", 1)))
            elif element.model.endswith("cap_mim_m3_1"):
                caps[element.name] = (element.nodes[0], element.nodes[1],
                                      netlist.spice_number(element.params["w"]),
                                      netlist.spice_number(element.params["l"]))
        except (KeyError, ValueError, TypeError) as error:
            sys.exit(f"ota_core.py: {path}: cannot read {element.name}: {error}")
    return subckts["ota_core"].ports, devices, caps


def members(devices, prefix):
    """Instances named prefix plus a unit number or nothing, in unit order."""
    found = [name for name in devices
             if name.startswith(prefix) and name[len(prefix):].isdigit() or name == prefix]
    if not found:
        sys.exit(f"ota_core.py: no instance {prefix}* in the schematic")
    return sorted(found, key=lambda name: int(name[len(prefix):] or 0))


# ------------------------------------------------------------------------------
# Fingers and strips
# ------------------------------------------------------------------------------
@dataclass
class Finger:
    instance: str       # schematic instance, "" for a dummy
    group: str
    side: str           # a, b, or "" where the group has no sides
    nets: tuple         # the two source/drain nets
    gate: str
    width: float
    length: float
    x: float = 0.0      # gate centre
    y: float = 0.0
    sa: float = 0.0
    sb: float = 0.0


def unit_fingers(device, group, side, split=1):
    """One finger for each of nf (times split), at the schematic's width over that."""
    count = device.fingers * split
    return [Finger(device.name, group, side, (device.drain, device.source), device.gate,
                   snap(device.width / count), device.length) for _ in range(count)]


def chain(fingers):
    """Source/drain nets along a diffusion on which neighbours share a terminal."""
    for first in (0, 1):
        nets = [fingers[0].nets[first], fingers[0].nets[1 - first]]
        for finger in fingers[1:]:
            if nets[-1] not in finger.nets:
                break
            other = finger.nets[1] if finger.nets[0] == nets[-1] else finger.nets[0]
            nets.append(other)
        else:
            return nets
    sys.exit("ota_core.py: fingers " + " ".join(f.instance for f in fingers)
             + " share no terminal with their neighbours")


class Strip:
    """One diffusion, a dummy at each end and every terminal contacted.

    A dummy's gate is tied to the diffusion it shares with its neighbour, so
    that LVS drops it as shorted. A gate on the rail would make it a device
    between two nets.
    """

    def __init__(self, fingers):
        widths = {finger.width for finger in fingers}
        if len(widths) > 1:
            sys.exit("ota_core.py: one strip holds widths " + str(sorted(widths)))
        nets = chain(fingers)
        ends = []
        for net, neighbour in ((nets[0], fingers[0]), (nets[-1], fingers[-1])):
            ends.append(Finger("", neighbour.group, "", (net, net), net,
                               neighbour.width, neighbour.length))
        self.fingers = [ends[0]] + fingers + [ends[1]]
        self.terminals = [nets[0]] + nets + [nets[-1]]
        self.width = fingers[0].width
        self.size = SD + sum(f.length + SD for f in self.fingers)

    def draw(self, x, y, ups, downs):
        rect("diff", x, y, x + self.size, y + self.width)
        left = x
        for k, net in enumerate(self.terminals):
            cx = left + SD / 2
            bottom, top = column("licon", cx, y + 0.06, y + self.width - 0.06, 0.17, 0.17)
            rect("li", cx - 0.085, bottom - 0.08, cx + 0.085, top + 0.08)
            bottom, _ = column("mcon", cx, bottom - 0.08, top + 0.08, 0.17, 0.19)
            ups.append((cx, bottom - 0.06, net))
            if k == len(self.fingers):
                break
            finger = self.fingers[k]
            gx = left + SD + finger.length / 2
            rect("poly", gx - finger.length / 2, y - GATE_DROP,
                 gx + finger.length / 2, y + self.width + 0.15)
            square("licon", gx, y - 0.385, 0.17)
            rect("li", gx - 0.085, y - 0.57, gx + 0.085, y - 0.20)
            if finger.instance:
                square("mcon", gx, y - 0.385, 0.17)
                downs.append((gx, y - 0.24, finger.gate))
            else:
                # dummy gate tied on li to the end contact beside it, so it needs no track
                end = cx if k == 0 else gx + finger.length / 2 + SD / 2
                rect("li", min(end, gx) - 0.085, y - 0.57, max(end, gx) + 0.085, y - 0.20)
                rect("li", end - 0.085, y - 0.57, end + 0.085, y + 0.20)
            finger.x, finger.y = snap(gx), snap(y + self.width / 2)
            finger.sa = snap(left + SD - x)
            finger.sb = snap(self.size - finger.sa - finger.length)
            left += SD + finger.length
        rect("npc", x, y - 0.57, x + self.size, y - 0.20)


def matched_sides(units, swap=False):
    """Sides along one diffusion of two sides sharing a source, units a side.

    Each finger of side a has a side-b partner at the mirror position, so both
    sides see the same SA and SB. An odd count starts and ends on a single
    finger, and every other slot is two fingers around a shared drain.
    """
    slots = [1] + [2] * (units - 1) + [1] if units % 2 else [2] * units
    sides = [""] * len(slots)
    for k in range(len(slots) // 2):
        near, far = ("a", "b") if (k % 2 == 0) != swap else ("b", "a")
        sides[k], sides[len(slots) - 1 - k] = near, far
    return [side for side, count in zip(sides, slots) for _ in range(count)]


def shared_strip(group, side_a, side_b, swap=False, split=1, part=0):
    """Both sides of a group on one diffusion in the order of matched_sides."""
    pools = {"a": [], "b": []}
    for side, names in (("a", side_a), ("b", side_b)):
        for device in names:
            fingers = unit_fingers(device, group, side, split)
            pools[side] += fingers[part::split]
    if len(pools["a"]) != len(pools["b"]):
        sys.exit(f"ota_core.py: {group} has {len(pools['a'])} fingers on side a "
                 f"and {len(pools['b'])} on side b")
    order = matched_sides(len(pools["a"]), swap)

    # Side b is taken from the far end so that each unit has its partner at
    # the mirror position, and a second strip takes both in reverse so that
    # the two halves of a unit sit at mirror positions too.
    pools["b"].reverse()
    if part % 2:
        pools = {side: pool[::-1] for side, pool in pools.items()}
    return Strip([pools[side].pop(0) for side in order])


def side_strips(group, side_a, side_b, split=1):
    """Side a and its mirror image, side b, on diffusions of their own."""
    strips = []
    for names in (side_a, side_b):
        fingers = [finger for device in names for finger in unit_fingers(device, group, "", split)]
        for finger in fingers:
            finger.side = "a" if names is side_a else "b"
        strips.append(Strip(fingers if names is side_a else fingers[::-1]))
    return strips


# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------
def build_rows(devices):
    def units(prefix):
        return [devices[name] for name in members(devices, prefix)]

    def sides(group):
        prefixes = GROUPS[group]
        return ([device for prefix in prefixes[0::2] for device in units(prefix)],
                [device for prefix in prefixes[1::2] for device in units(prefix)])

    rows = []

    # input pair as two strips, tail between
    pair_a, pair_b = sides("pair")
    tail = [finger for device in units("xmt") for finger in unit_fingers(device, "tail", "")]
    rows.append(("first", [
        ("pfet", "tail", [shared_strip("pair", pair_a, pair_b, split=2, part=0)]),
        ("pfet", "vdd", [Strip(tail)]),
        ("pfet", "tail", [shared_strip("pair", pair_a, pair_b, swap=True, split=2, part=1)]),
    ], False))

    # Sinks folded into strips, each matched by itself. Every second strip is
    # drawn upside down so that two strips share the channel of their drains.
    sink_a, sink_b = sides("sink")
    for part in range(SINK_STRIPS):
        strip = shared_strip("sink", sink_a[part::SINK_STRIPS], sink_b[part::SINK_STRIPS])
        rows.append(("first", [("nfet", "vss", [strip])], part % 2 == 1))

    # M3 and the sources with M2 beside them, M3 in half-width fingers to keep
    # the row low
    casn = side_strips("casn", *sides("casn"))
    casp = side_strips("casp", *sides("casp"), split=2)
    rows.append(("first", [
        ("nfet", "vss", [casn[0]]),
        ("pfet", "vdd", [casp[0], shared_strip("source", *sides("source")), casp[1]]),
        ("nfet", "vss", [casn[1]]),
    ], False))

    # the diode and its copies share a diffusion where their sizes agree
    diode = units("xm7a"), units("xm7b")
    copy = units("xm4a"), units("xm4b")
    if len({(d.width / d.fingers, d.length) for d in diode[0] + copy[0]}) == 1:
        mirror = side_strips("mirror", diode[0] + copy[0], diode[1] + copy[1])
    else:
        first, second = side_strips("mirror", *diode), side_strips("mirror", *copy)
        mirror = [first[0], second[0], second[1], first[1]]
    fixed = side_strips("fixed", *sides("fixed"))
    rows.append(("output", [("nfet", "vss", [fixed[0], *mirror, fixed[1]])], False))

    output = side_strips("output", units("xm5a"), units("xm5b"))
    sense = side_strips("output", units("xm6a"), units("xm6b"))
    rows.append(("output", [("pfet", "vdd", [output[0], sense[0], sense[1], output[1]])],
                 False))
    return rows


def mismatched(fingers):
    """Groups whose sides differ in their set of (SA, SB), each pair sorted
    because the stress term is symmetric in SA and SB."""
    found = {}
    for finger in fingers:
        if finger.side in ("a", "b"):
            key = tuple(sorted((round(finger.sa, 3), round(finger.sb, 3))))
            found.setdefault(finger.group, {"a": [], "b": []})[finger.side].append(key)
    return sorted(group for group, sides in found.items()
                  if sorted(sides["a"]) != sorted(sides["b"]))


def ring(kind, x0, y0, x1, y1, ups, downs, net):
    """Tap ring around an island, strapped on met1 at all four corners."""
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
        ups.append((cx, (y1 + b1) / 2 - 0.145, net))
        square("mcon", cx, (b0 + y0) / 2, 0.17)
        downs.append((cx, (b0 + y0) / 2 + 0.145, net))
    if kind == "pfet":
        rect("nwell", a0 - 0.18, b0 - 0.18, a1 + 0.18, b1 + 0.18)


def island_size(strips):
    return sum(s.size for s in strips) + STRIP_GAP * (len(strips) - 1) + 2 * (RING_GAP + RING_W)


def row_size(islands):
    return sum(island_size(strips) for _, _, strips in islands) + ISLAND_GAP * (len(islands) - 1)


def row_height(islands):
    tallest = max(s.width for _, _, strips in islands for s in strips)
    return 2 * (RING_W + RING_GAP) + GATE_DROP + tallest + 0.15


def trial_downs(islands, flip):
    """Stubs the row takes down into the channel below, from a throwaway
    drawing. Their x does not depend on the row's height."""
    global cell
    kept, cell = cell, gdstk.Cell("trial")
    try:
        return place_row(islands, 0.0, flip)[1]
    finally:
        cell = kept


def place_row(islands, y, flip=False):
    """Islands centred on the axis, with the tap rings starting at y. A flipped
    row is drawn upside down, its terminals going down and its gates up."""
    global mirror_axis
    if flip:
        mirror_axis = y + row_height(islands) / 2
    base = y + RING_W + RING_GAP + GATE_DROP
    ups, downs = [], []
    top = y
    x = -row_size(islands) / 2

    # A flipped row moves by half a contact pitch, so that its terminals fall
    # between those of the row below and their nets can share tracks.
    if flip:
        first = islands[0][2][0].fingers[0]
        x += (first.length + SD) / 2
    for kind, tap_net, strips in islands:
        inner = x + RING_W + RING_GAP
        tallest = max(s.width for s in strips)
        left = inner
        for s in strips:
            s.draw(left, base, ups, downs)
            left += s.size + STRIP_GAP
        right = left - STRIP_GAP
        implant = "psdm" if kind == "pfet" else "nsdm"
        rect(implant, inner - 0.125, base - 0.125, right + 0.125, base + tallest + 0.125)
        ring(kind, inner - RING_GAP, base - GATE_DROP - RING_GAP,
             right + RING_GAP, base + tallest + 0.15 + RING_GAP, ups, downs, tap_net)
        top = max(top, base + tallest + 0.15 + RING_GAP + RING_W)
        x += island_size(strips) + ISLAND_GAP
    if flip:
        axis, mirror_axis = mirror_axis, None
        for _, _, strips in islands:
            for s in strips:
                for finger in s.fingers:
                    finger.y = snap(2 * axis - finger.y)
        ups, downs = ([(px, 2 * axis - py, net) for px, py, net in stubs]
                      for stubs in (downs, ups))
    return ups, downs, top


# ------------------------------------------------------------------------------
# Channels
# ------------------------------------------------------------------------------
def side(net):
    """Track order in a channel, with the shared nets between the sides."""
    if net in MIRROR:
        return 0
    return 2 if net in MIRROR.values() else 1


def crossing(ups, downs, lower, upper):
    """Whether a stub rising to the upper track meets one falling to the lower."""
    rising = [x for x, _, net in ups if net == upper]
    falling = [x for x, _, net in downs if net == lower]
    return any(abs(a - b) < STUB_W + 0.14 for a in rising for b in falling)


def plan_tracks(ups, downs):
    """Track keys from the bottom: nets of the row below, nets of both rows
    on one track, nets of the row above. A net of both rows keeps two tracks
    where its stubs would cross those of another net of both rows."""
    up_nets = sorted(dict.fromkeys(net for _, _, net in ups), key=side)
    down_nets = sorted(dict.fromkeys(net for _, _, net in downs), key=side)
    both = [net for net in up_nets if net in down_nets]
    while True:
        clash = next((upper for k, lower in enumerate(both) for upper in both[k + 1:]
                      if crossing(ups, downs, lower, upper)), None)
        if clash is None:
            break
        both.remove(clash)
    return ([("up", net) for net in up_nets if net not in both]
            + [("both", net) for net in both]
            + [("down", net) for net in down_nets if net not in both])


def channel_height(ups, downs):
    return 2 * ROW_MARGIN + (len(plan_tracks(ups, downs)) - 1) * TRACK_PITCH + TRACK_W


def channel(y, ups, downs, trunk, spans):
    """Tracks of the row below (ups) and of the row above (downs)."""
    track = {}
    ty = y + ROW_MARGIN + TRACK_W / 2
    for key in plan_tracks(ups, downs):
        track[key] = ty
        ty += TRACK_PITCH

    xs = {}
    for part, stubs in (("up", ups), ("down", downs)):
        for x, y0, net in stubs:
            key = ("both", net) if ("both", net) in track else (part, net)
            ty = track[key]
            if part == "up":
                rect("met1", x - STUB_W / 2, y0, x + STUB_W / 2, ty + 0.16)
            else:
                rect("met1", x - STUB_W / 2, ty - 0.16, x + STUB_W / 2, y0)

            # stubs of one net from both rows that nearly meet are joined, with one via
            near = [other for other in xs.get(key, []) if abs(other - x) < STUB_W + 0.14]
            for other in near:
                rect("met1", min(x, other) - STUB_W / 2, ty - 0.16,
                     max(x, other) + STUB_W / 2, ty + 0.16)
            if not any(abs(other - x) < 0.32 for other in near):
                square("via1", x, ty, 0.15)
            xs.setdefault(key, []).append(x)

    for (part, net), ty in track.items():
        ends = xs[(part, net)] + trunk.get(net, [])
        rect("met2", min(ends) - 0.3, ty - TRACK_W / 2, max(ends) + 0.3, ty + TRACK_W / 2)
        for tx in trunk.get(net, []):
            square("via2", tx, ty, 0.2)
        spans.setdefault(net, []).append(ty)


# ------------------------------------------------------------------------------
# MIM capacitors
# ------------------------------------------------------------------------------
def mim(x0, y0, width, length, top, bottom, sign, bars, top_bar):
    """A plate pair whose top (met4) and bottom (met3) leave outward on met4."""
    x1, y1 = x0 + width, y0 + length
    rect("capm", x0, y0, x1, y1)
    rect("met3", x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)
    edge = x0 if sign < 0 else x1
    top_y, bottom_y = y0 + length * top_bar, y0 + length * (1 - top_bar)

    # Metal 4 covers only a few contact columns, joined through the top plate.
    # Magic adds a metal 3 to metal 4 term under every MIM on top of the
    # device's own capacitance, so a full metal 4 plate would count Ca, Cs and
    # C2 a second time over its area.
    count_x = int((width - 0.6) / STRAP_PITCH) + 1
    count_y = int((length - 0.6) / VIA3_PITCH)
    first_x = x0 + (width - (count_x - 1) * STRAP_PITCH) / 2
    for i in range(count_x):
        cx = first_x + i * STRAP_PITCH
        rect("met4", cx - STRAP_W / 2, y0 + 0.195, cx + STRAP_W / 2, y1 - 0.195)
        for j in range(count_y):
            square("via3", cx, y0 + (length - (count_y - 1) * VIA3_PITCH) / 2 + j * VIA3_PITCH, 0.2)
    outer = first_x if sign < 0 else first_x + (count_x - 1) * STRAP_PITCH
    bars.append((outer, top_y, top))
    tab = edge + sign * (0.2 + CAP_TAB)
    rect("met3", min(edge, tab), bottom_y - 0.5, max(edge, tab), bottom_y + 0.5)
    square("via3", tab - sign * 0.5, bottom_y, 0.2)
    bars.append((tab - sign * 0.8, bottom_y, bottom))


def place_caps(caps, names, y, bars):
    first, second, top_bar = names
    top_a, bottom_a, width, length = caps[first]
    top_b, bottom_b, width_b, length_b = caps[second]
    if (width, length) != (width_b, length_b):
        sys.exit(f"ota_core.py: {first} and {second} differ in size")
    mim(-CAP_GAP / 2 - width, y, width, length, top_a, bottom_a, -1, bars, top_bar)
    mim(CAP_GAP / 2, y, width, length, top_b, bottom_b, 1, bars, top_bar)
    return y + length


def cap_half(caps):
    return max(w for _, _, w, _ in caps.values()) + CAP_GAP / 2 + 0.2 + CAP_TAB + 0.3


# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
def guard_ring(x0, y0, x1, y1):
    """p-tap guard ring to vss with met1 over its whole length."""
    a0, b0, a1, b1 = x0 - GUARD_W, y0 - GUARD_W, x1 + GUARD_W, y1 + GUARD_W
    sides = ((a0, b0, a1, y0), (a0, y1, a1, b1), (a0, b0, x0, b1), (x1, b0, a1, b1))
    for layer, grow in (("tap", 0), ("li", 0), ("met1", 0), ("psdm", 0.125)):
        for u0, v0, u1, v1 in sides:
            rect(layer, u0 - grow, v0 - grow, u1 + grow, v1 + grow)
    for cy in ((b0 + y0) / 2, (y1 + b1) / 2):
        row_of("licon", x0, x1, cy, 0.17, 0.17)
        row_of("mcon", x0, x1, cy, 0.17, 0.19)
    for cx in ((a0 + x0) / 2, (x1 + a1) / 2):
        column("licon", cx, y0, y1, 0.17, 0.17)
        column("mcon", cx, y0, y1, 0.17, 0.19)
    return a0, b0, a1, b1


def build(schematic=SCHEMATIC):
    ports, devices, caps = read_schematic(schematic)
    rows = build_rows(devices)
    for first, second, _ in CAPS.values():
        for name in (first, second):
            if name not in caps:
                sys.exit(f"ota_core.py: no capacitor {name} in the schematic")

    half = max(max(row_size(islands) for _, islands, _ in rows) / 2, cap_half(caps)) + GUARD_GAP
    trunk = {}
    offset = half + GUARD_W + TRUNK_START
    for k, net in enumerate(TRUNKS):
        if k:
            offset += SIGNAL_PITCH if k > len(TRUNKS) - SIGNALS else TRUNK_PITCH
        trunk.setdefault(net, []).append(-offset)
        trunk.setdefault(MIRROR.get(net, net), []).append(offset)
    spans = {}

    # Device rows, each above the channel holding its gate tracks. The MIM
    # pairs start above the input pair: C2 over the first stage, then Ca and
    # Cs, each over one row of the output stage.
    y = 0.0
    ups = []
    bars = []
    cap_y = None
    floors = []
    for stage, islands, flip in rows:
        if stage == "output" and not floors:
            c2_top = place_caps(caps, CAPS["c2"], cap_y, bars)
            ca_y = max(c2_top + CAP_GAP, y)
            cs_y = place_caps(caps, CAPS["ca"], ca_y, bars) + CAP_GAP
            place_caps(caps, CAPS["cs"], cs_y, bars)
            floors = [ca_y, cs_y]
        height = channel_height(ups, trial_downs(islands, flip))
        row_y = y + height
        if stage == "output":
            row_y = max(row_y, floors.pop(0) if floors else 0)
        row_ups, downs, top = place_row(islands, row_y, flip)
        channel(row_y - height, ups, downs, trunk, spans)
        ups, y = row_ups, top
        if cap_y is None:
            cap_y = top + GUARD_GAP
    channel(y, ups, [], trunk, spans)
    y += channel_height(ups, [])

    fingers = [finger for _, islands, _ in rows for _, _, strips in islands
               for s in strips for finger in s.fingers]
    bottom = -GUARD_GAP
    top = max(y, max(p.bounding_box()[1][1] for p in cell.polygons if p.layer == 89)) + GUARD_GAP
    a0, b0, a1, b1 = guard_ring(-half, bottom, half, top)

    # met4 bars from the plates to their trunks, the first of each plate port
    # on to the side edge
    edge = offset + TRUNK_W / 2
    pinned = set()
    for x, by, net in bars:
        tx = trunk[net][0] if x < 0 else trunk[net][-1]
        if net in PLATE_PORTS and net in ports and net not in pinned:
            pinned.add(net)
            outer = -edge if x < 0 else edge
            inner_end = x + 0.2 if x < 0 else x - 0.2
            rect("met4", min(inner_end, outer), by - BAR_W / 2, max(inner_end, outer), by + BAR_W / 2)
            inner = outer + 0.6 if x < 0 else outer - 0.6
            rect("met4pin", min(outer, inner), by - BAR_W / 2, max(outer, inner), by + BAR_W / 2)
            cell.add(gdstk.Label(net, (snap((outer + inner) / 2), snap(by)), layer=71, texttype=16))
        else:
            rect("met4", min(x, tx) - 0.2, by - BAR_W / 2, max(x, tx) + 0.2, by + BAR_W / 2)
        square("via3", tx, by, 0.2)
        spans.setdefault(net, []).append(by)

    # guard ring straps to the vss trunks
    for tx in trunk["vss"]:
        for cy in ((b0 + bottom) / 2, (top + b1) / 2):
            inner = -half if tx < 0 else half
            rect("met2", min(tx, inner) - 0.2, cy - 0.15, max(tx, inner) + 0.2, cy + 0.15)
            square("via1", (inner + (a0 if tx < 0 else a1)) / 2, cy, 0.15)
            square("via2", tx, cy, 0.2)
        spans["vss"] += [(b0 + bottom) / 2, (top + b1) / 2]

    # trunks, each port reaching the nearer of the bottom and top edges
    for net, ys in spans.items():
        low, high = min(ys) - 0.5, max(ys) + 0.5
        if net in ports and net not in pinned:
            if low - b0 <= b1 - high:
                low, pin = b0, b0
            else:
                high, pin = b1, b1 - 0.6
        for tx in trunk[net]:
            rect("met3", tx - TRUNK_W / 2, low, tx + TRUNK_W / 2, high)
        if net in ports and net not in pinned:
            tx = trunk[net][0]
            rect("met3pin", tx - TRUNK_W / 2, pin, tx + TRUNK_W / 2, pin + 0.6)
            cell.add(gdstk.Label(net, (snap(tx), snap(pin + 0.3)), layer=70, texttype=16))
        elif net not in pinned:
            # inner nets named by a text label, not a pin, for probes in extracted runs
            tx, ty = trunk[net][0], (min(ys) + max(ys)) / 2
            cell.add(gdstk.Label(net, (snap(tx), snap(ty)), layer=70, texttype=5))
    missing = [net for net in ports if net not in spans]
    if missing:
        sys.exit("ota_core.py: ports without a trunk: " + " ".join(missing))
    return fingers


# ------------------------------------------------------------------------------
# Finger table
# ------------------------------------------------------------------------------
FIELDS = ["instance", "group", "side", "gate", "width", "length", "x", "y", "sa", "sb"]


def write_table(fingers, path):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(FIELDS)
        for f in fingers:
            writer.writerow([f.instance or "dummy", f.group, f.side or "-", f.gate,
                             f"{f.width:.3f}", f"{f.length:.3f}", f"{f.x:.3f}", f"{f.y:.3f}",
                             f"{f.sa:.3f}", f"{f.sb:.3f}"])


if __name__ == "__main__":
    target = sys.argv[1] if len(sys.argv) > 1 else "build/gds/ota_core.gds"
    schematic = sys.argv[2] if len(sys.argv) > 2 else SCHEMATIC
    fingers = build(schematic)
    os.makedirs(os.path.dirname(target) or ".", exist_ok=True)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    library.write_gds(target)
    write_table(fingers, os.path.splitext(target)[0] + ".fingers.csv")
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"{target}: {x1 - x0:.2f} x {y1 - y0:.2f} um, {(x1 - x0) * (y1 - y0):.0f} um2")
