# StrongARM latch layout
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from shapes import Sheet, snap, um  # noqa: E402

OUTPUT = "build/gds/strongarm.gds"
PORTS = ["inp", "inn", "clk", "q", "qb", "vddl", "vss"]
PAIRS = {"inp": "inn", "xp": "xn", "outm": "outp", "set": "reset", "qb": "q"}
PAIRS.update({b: a for a, b in list(PAIRS.items())})

# Drawing rules of thumb, um
UNIT_GAP = 0.6
HEAD = 0.395
PAD = 0.145
PAD_HIGH = 0.16
STUB = 0.29
SIDE_TAP = 0.55
TRACK_GAP = 0.6
SPINE_WIDTH = 0.6
SPINE_GAP = 0.6
WIDTHS = {"vss": 0.9, "vddl": 0.9, "clk": 0.9, "tail": 0.9}
NARROW = 0.3
PLATE = 1.0

sheet = Sheet("strongarm")
box = sheet.box


def width_of(net):
    return WIDTHS.get(net, NARROW)


class Unit:
    """One kit device: strips left to right as (net, direction), and the gate taken up or down from its head.

    taps lists the strips under which the gate head is contacted, "sides" for taps beyond both outer strips, or
    "beside" for one tap beyond the first strip, which keeps the gate's stub clear of the drain's.
    A dummy ties every strip and its gate to net on first metal and takes one stub toward gate_dir.
    """

    def __init__(self, kind, w, l, ng, strips, gate, gate_dir, taps, mirror=False, dummy=None):
        self.kind, self.w, self.l, self.ng = kind, w, l, ng
        self.strips, self.gate, self.gate_dir, self.taps = strips, gate, gate_dir, taps
        self.mirror, self.dummy = mirror, dummy
        self.params = {"w": um(w), "l": um(l), "ng": str(ng)}
        cell = sheet.place(kind, self.params)
        self.strip_x = [(b[0] + b[2]) / 2 for b in sheet.outline(cell, "m1")]
        self.fingers = [(b[0], b[2]) for b in sheet.outline(cell, "gatpoly")]
        self.active = sheet.outline(cell, "activ")[0][2]
        self.margin = SIDE_TAP + 0.3 if taps in ("sides", "beside") else 0.0
        self.width = self.active + 2 * self.margin


class Tap:
    """A substrate or well tie, one stub toward direction."""

    def __init__(self, kind, net, direction):
        self.kind, self.net, self.direction = kind, net, direction
        self.w = 1.0
        self.width = 1.0
        self.mirror = False


def swapped(nets):
    return [(PAIRS.get(net, net), side) for net, side in nets]


class Row:
    def __init__(self, name, units):
        self.name = name
        self.units = units
        self.height = max(u.w / (u.ng if isinstance(u, Unit) else 1) for u in units)
        self.below = 0.8
        self.above = 0.8
        self.terminals = []

    def lay_out(self):
        total = sum(u.width for u in self.units) + UNIT_GAP * (len(self.units) - 1)
        x = -total / 2
        for unit in self.units:
            unit.x0 = snap(x)
            x += unit.width + UNIT_GAP
        self.left = -total / 2
        self.right = total / 2

    def draw(self, y0):
        self.y0 = y0
        devices = [u for u in self.units if isinstance(u, Unit)]
        if devices[0].kind == "pmos":
            # Cover the whole row with pSD, since the gaps between units are narrower than its spacing
            left = min(u.x0 + u.margin for u in devices) - 0.18
            right = max(u.x0 + u.margin + u.active for u in devices) + 0.18
            box("psd", left, y0 - 0.3, right, y0 + self.height + 0.3)
        for unit in self.units:
            if isinstance(unit, Tap):
                draw_tap(self, unit, y0)
            else:
                draw_unit(self, unit, y0)


def place_x(unit, x):
    """Global x of a local x of the device."""
    left = unit.x0 + unit.margin
    return left + (unit.active - x if unit.mirror else x)


def draw_tap(row, tap, y0):
    x = tap.x0
    sheet.place(tap.kind, {"w": "1u", "l": "1u"}, x, y0)
    column = (x + 0.5 - PAD, y0 + 0.5 - PAD, x + 0.5 + PAD, y0 + 0.5 + PAD)
    row.terminals.append((x + 0.5, column, tap.net, tap.direction))


def draw_unit(row, unit, y0):
    finger_w = unit.w / unit.ng
    origin = unit.x0 + unit.margin
    if unit.mirror:
        sheet.place(unit.kind, unit.params, origin + unit.active, y0, rotation=2, mirror=True)
    else:
        sheet.place(unit.kind, unit.params, origin, y0)
    xs = [place_x(unit, s) for s in unit.strip_x]
    gates = sorted((min(place_x(unit, a), place_x(unit, b)), max(place_x(unit, a), place_x(unit, b))) for a, b in unit.fingers)

    # Gate head below or above the active area
    head_dir = unit.gate_dir
    if head_dir == "down":
        yc, poly = y0 - HEAD, (y0 - 0.62, y0 - 0.17)
    else:
        yc, poly = y0 + finger_w + HEAD, (y0 + finger_w + 0.17, y0 + finger_w + 0.62)

    if unit.dummy is not None:
        taps = [sum(xs) / len(xs)]
        contacts = [(a + b) / 2 for a, b in gates]
    elif unit.taps == "sides":
        taps = [min(xs) - SIDE_TAP, max(xs) + SIDE_TAP]
        contacts = taps
    elif unit.taps == "beside":
        taps = [place_x(unit, unit.strip_x[0] - SIDE_TAP)]
        contacts = taps
    else:
        taps = [xs[k] for k in unit.taps]
        contacts = taps
    left = min([g[0] - 0.1 for g in gates] + [t - 0.15 for t in contacts])
    right = max([g[1] + 0.1 for g in gates] + [t + 0.15 for t in contacts])
    box("gatpoly", left, poly[0], right, poly[1])
    for t in contacts:
        box("cont", t - 0.08, yc - 0.08, t + 0.08, yc + 0.08)

    if unit.dummy is not None:
        # Tie strips and gate together on first metal
        box("m1", min(xs) - PAD, yc - PAD_HIGH, max(xs) + PAD, yc + PAD_HIGH)
        for x in xs:
            if head_dir == "down":
                box("m1", x - 0.08, yc, x + 0.08, y0 + 0.1)
            else:
                box("m1", x - 0.08, y0 + finger_w - 0.1, x + 0.08, yc)
        pad = (taps[0] - PAD, yc - PAD_HIGH, taps[0] + PAD, yc + PAD_HIGH)
        row.terminals.append((taps[0], pad, unit.dummy, head_dir))
        return

    for t in taps:
        pad = (t - PAD, yc - PAD_HIGH, t + PAD, yc + PAD_HIGH)
        box("m1", *pad)
        row.terminals.append((t, pad, unit.gate, unit.gate_dir))
    for x, (net, direction) in zip(xs, unit.strips):
        column = (x - PAD, y0, x + PAD, y0 + finger_w)
        row.terminals.append((x, column, net, direction))


# Device rows, bottom up
def nmos(*args, **kwargs):
    return Unit("nmos", *args, **kwargs)


def pmos(*args, **kwargs):
    return Unit("pmos", *args, **kwargs)


def ties(kind, net, direction, units):
    return [Tap(kind, net, direction)] + units + [Tap(kind, net, direction)]


def pair_row(name, make_a, make_b, dummy):
    """A and B twice about the axis, with a dummy between the halves and at both ends.

    The inner unit of each half is mirrored, so the two drains face each other and every net of a pair
    has the same kind of neighbour on each side.
    """
    units = [dummy(False), make_a(False), make_b(True), dummy(False), make_b(False), make_a(True), dummy(True)]
    return Row(name, units)


# Tail: sources to vss below, drains up to tail, gate below to clk
tail = Row("tail", ties("ptap1", "vss", "down", [
    nmos(8, 0.13, 4, [("vss", "down"), ("tail", "up"), ("vss", "down"), ("tail", "up"), ("vss", "down")], "clk", "down", [1, 3]),
]))

# Input pair, common centroid
INPUT = (24 / 2, 0.5, 2)
inputs = Row("inputs", ties("ptap1", "vss", "down", pair_row("inputs",
    lambda m: nmos(*INPUT, [("tail", "down"), ("xp", "up"), ("tail", "down")], "inp", "down", [1], mirror=m),
    lambda m: nmos(*INPUT, [("tail", "down"), ("xn", "up"), ("tail", "down")], "inn", "down", [1], mirror=m),
    lambda m: nmos(*INPUT, [("vss", "down")] * 3, "vss", "down", None, mirror=m, dummy="vss")).units))

# Cross-coupled NMOS, common centroid
# Here xcrossnp takes the outer places, while the other pair rows put their xp and outm devices outside, so that
# each of xp, xn, outm and outp has as many connections at the outer places as at the inner ones.
CROSS = (4 / 2, 0.4, 1)
cross_n = Row("cross_n", ties("ptap1", "vss", "down", pair_row("cross_n",
    lambda m: nmos(*CROSS, [("xn", "down"), ("outp", "up")], "outm", "down", [1], mirror=m),
    lambda m: nmos(*CROSS, [("xp", "down"), ("outm", "up")], "outp", "down", [1], mirror=m),
    lambda m: nmos(*CROSS, [("vss", "down")] * 2, "vss", "down", None, mirror=m, dummy="vss")).units))


# Cross-coupled PMOS, common centroid
cross_p = pair_row("cross_p",
    lambda m: pmos(*CROSS, [("vddl", "up"), ("outm", "down")], "outp", "down", "beside", mirror=m),
    lambda m: pmos(*CROSS, [("vddl", "up"), ("outp", "down")], "outm", "down", "beside", mirror=m),
    lambda m: pmos(*CROSS, [("vddl", "up")] * 2, "vddl", "up", None, mirror=m, dummy="vddl"))


# Output buffers and the SR latch, the right half mirrored with the names swapped
def buffers_p(m, nets, name):
    return [
        pmos(0.5, 0.3, 1, nets([("vddl", "down"), ("qb", "up")]), name("q"), "up", "beside", mirror=m),
        pmos(1, 0.13, 1, nets([("vddl", "down"), ("set", "up")]), name("outm"), "up", "beside", mirror=m),
        pmos(0.5, 0.13, 1, nets([("vddl", "down"), ("outm", "up")]), "clk", "up", "beside", mirror=m),
    ]


def buffers_n(m, nets, name):
    return [
        nmos(0.5, 0.13, 1, nets([("vss", "up"), ("qb", "down")]), name("q"), "down", "beside", mirror=m),
        nmos(2, 0.13, 1, nets([("vss", "up"), ("qb", "down")]), name("set"), "down", "beside", mirror=m),
        nmos(1, 0.13, 1, nets([("vss", "up"), ("set", "down")]), name("outm"), "down", "beside", mirror=m),
    ]


def sides(make):
    left = make(False, lambda nets: nets, lambda net: net)
    right = make(True, swapped, lambda net: PAIRS.get(net, net))
    return left + right[::-1]


# The precharge switches sit here, and the equaliser on the axis with a gate tap at each side, so that both
# outputs see the same clock overlap.
equaliser = pmos(0.3, 0.13, 1, [("outm", "up"), ("outp", "up")], "clk", "up", "sides")
buffers = sides(buffers_p)
latch_p = Row("latch_p", buffers[:3] + [equaliser] + buffers[3:])
latch_n = Row("latch_n", ties("ptap1", "vss", "up", sides(buffers_n)))

# Channels between the rows, tracks bottom up, ("plate", net, tap) for a tied supply strip
CHANNELS = [
    [("plate", "vss", "ptap1"), "clk"],
    ["tail", "vss", "inp", "inn", "vss"],
    ["vss", "xp", "xn", "vss", "outm", "vss", "outp", "vss"],
    ["vss", "outm", "vss", "outp", "vss"],
    [("plate", "vddl", "ntap1")],
    ["clk", "vss", "outm", "vss", "outp", "vss", "set", "reset", "vss", "qb", "q", "vss"],
    [("plate", "vss", "ptap1")],
]
ROWS = [tail, inputs, cross_n, cross_p, latch_p, latch_n]
WELLS = [("cross_p", "latch_p")]

for row in ROWS:
    row.lay_out()
edge = max(max(-row.left, row.right) for row in ROWS)


# Stack the channels and rows
class Channel:
    def __init__(self, entries, bottom):
        self.tracks = []
        cursor = bottom + TRACK_GAP
        for entry in entries:
            if isinstance(entry, tuple):
                _, net, tap = entry
                height, plate = PLATE + 0.4, tap
            else:
                net, height, plate = entry, width_of(entry), None
            self.tracks.append({"net": net, "y": cursor + height / 2, "half": height / 2, "plate": plate, "xs": []})
            cursor += height + TRACK_GAP
        self.bottom, self.top = bottom, cursor

    def find(self, net, toward):
        """The track of net nearest the row on side toward."""
        options = [t for t in self.tracks if t["net"] == net]
        if not options:
            raise SystemExit(f"strongarm: no {net} track in the channel {toward} the row")
        return min(options, key=lambda t: t["y"]) if toward == "below" else max(options, key=lambda t: t["y"])


channels = []
cursor = 0.0
for index, entries in enumerate(CHANNELS):
    channel = Channel(entries, cursor)
    channels.append(channel)
    cursor = channel.top
    if index < len(ROWS):
        row = ROWS[index]
        y0 = cursor + row.below
        row.draw(y0)
        cursor = y0 + row.height + row.above

# Join the n-well of neighbouring PMOS rows over the plate between them
for low, high in WELLS:
    rows = {row.name: row for row in ROWS}
    bottom, top = rows[low], rows[high]
    box("nwell", min(bottom.left, top.left) - 0.4, bottom.y0 - 0.5, max(bottom.right, top.right) + 0.4,
        top.y0 + top.height + 0.5)

# Stubs from the rows into their channels
# Stubs run up on M2 and down on M4, so that stubs from the rows on both sides of a channel never meet.
# A stub of one of a pair also crosses its partner's track, so that both see the same crossings.
for index, row in enumerate(ROWS):
    for x, area, net, direction in row.terminals:
        channel = channels[index + 1] if direction == "up" else channels[index]
        track = channel.find(net, "below" if direction == "up" else "above")
        track["xs"].append(x)
        partner = PAIRS.get(net)
        reach = track["y"]
        if partner is not None and any(t["net"] == partner for t in channel.tracks):
            other = channel.find(partner, "below" if direction == "up" else "above")
            reach = max(reach, other["y"]) if direction == "up" else min(reach, other["y"])
        x0, y0, x1, y1 = area
        if y1 - y0 < 0.32:
            box("m1", x0, (y0 + y1) / 2 - 0.16, x1, (y0 + y1) / 2 + 0.16)
        if direction == "up":
            sheet.cuts("via1", *area)
            if track["plate"]:
                box("m2", x - STUB / 2, y1, x + STUB / 2, track["y"])
            else:
                box("m2", x - STUB / 2, y1, x + STUB / 2, reach)
                sheet.cuts("via2", x - STUB / 2, track["y"] - track["half"], x + STUB / 2, track["y"] + track["half"])
        else:
            # Stack up to M4 at the strip's lower end only, since M3 and M4 along a whole strip couple it to its
            # neighbours for no gain
            sheet.cuts("via1", *area)
            end = (x0, y0, x1, min(y1, y0 + 0.77))
            sheet.cuts("via2", *end)
            sheet.cuts("via3", *end)
            for metal in ("m2", "m3"):
                box(metal, x0, min(y0, end[3] - 0.5), x1, end[3])
            box("m4", x - STUB / 2, reach, x + STUB / 2, y0)
            sheet.cuts("via3", x - STUB / 2, track["y"] - track["half"], x + STUB / 2, track["y"] + track["half"])

# Spines join a net's tracks in several channels at the edges, a pair's at mirrored sides
# Each spine clears only the rows that it passes, so the outputs' spines sit close to their rows.
SPINES = {"left": ["outm", "clk", "vss"], "right": ["outp", "clk", "vss"]}
spine_x = {}
for side, nets in SPINES.items():
    x = 0.0
    for net in nets:
        levels = [i for i, c in enumerate(channels) if any(t["net"] == net for t in c.tracks)]
        passed = ROWS[min(levels):max(levels)]
        clear = max(max(-row.left, row.right) for row in passed) + SPINE_GAP
        x = max(x, clear)
        centre = x + SPINE_WIDTH / 2
        spine_x[(side, net)] = -centre if side == "left" else centre
        x += SPINE_WIDTH + SPINE_GAP
outer = x

# Tracks span both halves alike, so that a pair's tracks have equal length
for channel in channels:
    for track in channel.tracks:
        partner = PAIRS.get(track["net"])
        xs = list(track["xs"])
        for other in channel.tracks:
            if other["net"] == partner:
                xs += other["xs"]
        reach = max([abs(x) + 0.5 for x in xs] + [edge if track["plate"] else 0.0])
        track["left"], track["right"] = -reach, reach
        for side in ("left", "right"):
            if (side, track["net"]) in spine_x:
                x = spine_x[(side, track["net"])]
                if side == "left":
                    track["left"] = x - SPINE_WIDTH / 2
                else:
                    track["right"] = x + SPINE_WIDTH / 2

for (side, net), x in spine_x.items():
    levels = [t for c in channels for t in c.tracks if t["net"] == net]
    if len(levels) < 2:
        continue
    low = min(t["y"] - t["half"] for t in levels)
    high = max(t["y"] + t["half"] for t in levels)
    box("m2", x - SPINE_WIDTH / 2, low, x + SPINE_WIDTH / 2, high)
    for t in levels:
        sheet.cuts("via2", x - SPINE_WIDTH / 2, t["y"] - t["half"], x + SPINE_WIDTH / 2, t["y"] + t["half"])

# Draw the tracks, and the tied plates on their taps
for channel in channels:
    for track in channel.tracks:
        y, h = track["y"], track["half"]
        box("m3", track["left"], y - h, track["right"], y + h)
        if track["plate"]:
            left, right = -edge, edge
            sheet.place(track["plate"], {"w": um(right - left), "l": um(PLATE)}, left, y - PLATE / 2)
            sheet.stack("m1", "m3", left + 0.1, y - PLATE / 2 + 0.05, right - 0.1, y + PLATE / 2 - 0.05)
            if track["plate"] == "ntap1":
                box("nwell", left - 0.4, y - PLATE / 2 - 0.4, right + 0.4, y + PLATE / 2 + 0.4)

# Hold capacitors beside the SR latch, q on the right and qb on the left
# Each top plate comes down on TopMetal1 to the end of its track, and each bottom plate reaches the vss spine on M5.
CAP = 6.0
for net, side in (("q", 1), ("qb", -1)):
    track = next(t for t in channels[5].tracks if t["net"] == net)
    land = side * (outer + 1.2)
    if side > 0:
        track["right"] = land + 0.5
    else:
        track["left"] = land - 0.5
    box("m3", track["left"], track["y"] - track["half"], track["right"], track["y"] + track["half"])
    sheet.stack("m3", "m5", land - 0.5, track["y"] - track["half"], land + 0.5, track["y"] + track["half"])
    box("m5", land - 0.62, track["y"] - 0.62, land + 0.62, track["y"] + 0.62)
    for dy in (-0.21,):
        for dx in (-0.21,):
            box("topvia1", land + dx, track["y"] + dy, land + dx + 0.42, track["y"] + dy + 0.42)
    cap_x = land + side * 1.9 if side > 0 else land - 1.9 - CAP
    cap_y = track["y"] - CAP / 2
    sheet.place("cmim", {"w": um(CAP), "l": um(CAP)}, cap_x, cap_y)
    near = cap_x + 0.48 if side > 0 else cap_x + CAP - 0.48
    box("topmetal1", min(land - 0.84 * side, near), track["y"] - 0.9, max(land - 0.84 * side, near), track["y"] + 0.9)

    # Bottom plate to the vss spine, in the band of the row below the track
    spine = spine_x[("right" if side > 0 else "left", "vss")]
    y = latch_n.y0 + latch_n.height / 2
    sheet.stack("m2", "m5", spine - SPINE_WIDTH / 2, y - 0.5, spine + SPINE_WIDTH / 2, y + 0.5)
    plate_edge = cap_x + CAP / 2
    box("m5", min(spine, plate_edge), y - 0.5, max(spine, plate_edge), y + 0.5)
    box("m5", cap_x + 1.0, min(y - 0.5, cap_y), cap_x + CAP - 1.0, max(y + 0.5, cap_y + CAP))

# Label the ports on their tracks
for net in PORTS:
    if net == "vss":
        track = channels[0].tracks[0]
    else:
        track = next(t for c in channels for t in c.tracks if t["net"] == net)
    x = (track["left"] + track["right"]) / 2 if net not in ("q", "qb") else (track["right"] - 1.0 if net == "q" else track["left"] + 1.0)
    sheet.label(net, "m3", x, track["y"])

sheet.write(OUTPUT)
