# Latch clock gate layout
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from shapes import Sheet, snap, um  # noqa: E402

OUTPUT = "build/gds/clkgate.gds"
PORTS = ["clk", "en", "gclk", "vddl", "vss"]

# Drawing rules of thumb, um
UNIT_GAP = 0.6
HEAD = 0.395
PAD = 0.145
PAD_HIGH = 0.16
STUB = 0.29
SIDE_TAP = 0.55
TRACK_GAP = 0.7
NARROW = 0.3
PLATE = 1.0
CAP = 3.0
CAP_LENGTH = {"ckd": 12.0}  # as circuits/clkgate.spice
CAP_PITCH = 4.6

sheet = Sheet("clkgate")
box = sheet.box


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


# NMOS half, in the order of the clock path: sources down to vss, drains and gates up
lower = Row("lower", [
    Tap("ptap1", "vss", "down"),
    nmos(1, 0.13, 1, [("vss", "down"), ("ckb", "up")], "clk", "up", "beside"),
    nmos(1, 0.13, 1, [("vss", "down"), ("ckd", "up")], "ckb", "up", "beside"),
    nmos(0.5, 0.13, 1, [("en", "up"), ("lat", "up")], "ckb", "up", "sides"),
    nmos(0.5, 0.13, 1, [("enl", "up"), ("lat", "up")], "ckd", "up", "sides"),
    nmos(0.5, 0.13, 1, [("vss", "down"), ("latb", "up")], "lat", "up", "beside"),
    nmos(0.5, 0.13, 1, [("vss", "down"), ("enl", "up")], "latb", "up", "beside"),
    nmos(1, 0.13, 1, [("ckb", "up"), ("gb", "up")], "enl", "up", "sides"),
    nmos(1, 0.13, 1, [("vss", "down"), ("gclk", "up")], "gb", "up", "beside"),
    Tap("ptap1", "vss", "down"),
])

# PMOS half: sources up to vddl, drains and gates down
upper = Row("upper", [
    pmos(2, 0.13, 1, [("vddl", "up"), ("ckb", "down")], "clk", "down", "beside"),
    pmos(2, 0.13, 1, [("vddl", "up"), ("ckd", "down")], "ckb", "down", "beside"),
    pmos(0.5, 0.13, 1, [("en", "down"), ("lat", "down")], "ckd", "down", "sides"),
    pmos(0.5, 0.13, 1, [("enl", "down"), ("lat", "down")], "ckb", "down", "sides"),
    pmos(1, 0.13, 1, [("vddl", "up"), ("latb", "down")], "lat", "down", "beside"),
    pmos(1, 0.13, 1, [("vddl", "up"), ("enl", "down")], "latb", "down", "beside"),
    pmos(2, 0.13, 1, [("ckb", "down"), ("gb", "down")], "latb", "down", "sides"),
    pmos(1, 0.13, 1, [("vddl", "up"), ("gb", "down")], "enl", "down", "beside"),
    pmos(2, 0.13, 1, [("vddl", "up"), ("gclk", "down")], "gb", "down", "beside"),
])

# Channels, tracks bottom up, ("plate", net, tap) for a tied supply strip
SLOWED = ["ckb", "ckd", "lat", "latb", "gb"]
# en and ckb switch as the clock falls, so neither track runs beside ckd
CHANNELS = [
    [("plate", "vss", "ptap1")],
    ["en", "ckb", "clk", "ckd", "gclk", "gb", "latb", "enl", "lat"],
    [("plate", "vddl", "ntap1")],
]
ROWS = [lower, upper]

for row in ROWS:
    row.lay_out()
edge = max(max(-row.left, row.right) for row in ROWS)


class Channel:
    def __init__(self, entries, bottom):
        self.tracks = []
        cursor = bottom + TRACK_GAP
        for entry in entries:
            if isinstance(entry, tuple):
                _, net, tap = entry
                height, plate = PLATE + 0.4, tap
            else:
                net, height, plate = entry, NARROW, None
            self.tracks.append({"net": net, "y": cursor + height / 2, "half": height / 2, "plate": plate, "xs": []})
            cursor += height + TRACK_GAP
        self.bottom, self.top = bottom, cursor

    def find(self, net):
        track = next((t for t in self.tracks if t["net"] == net), None)
        if track is None:
            raise SystemExit(f"clkgate: no {net} track in its channel")
        return track


# Stack the channels and rows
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

# Stubs run up on M2 and down on M4, so that stubs from both rows of the channel never meet
for index, row in enumerate(ROWS):
    for x, area, net, direction in row.terminals:
        channel = channels[index + 1] if direction == "up" else channels[index]
        track = channel.find(net)
        track["xs"].append(x)
        x0, y0, x1, y1 = area
        if y1 - y0 < 0.32:
            box("m1", x0, (y0 + y1) / 2 - 0.16, x1, (y0 + y1) / 2 + 0.16)
        if direction == "up":
            sheet.cuts("via1", *area)
            box("m2", x - STUB / 2, y1, x + STUB / 2, track["y"])
            if not track["plate"]:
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
            box("m4", x - STUB / 2, track["y"], x + STUB / 2, y0)
            sheet.cuts("via3", x - STUB / 2, track["y"] - track["half"], x + STUB / 2, track["y"] + track["half"])

# Tracks run between their outer stubs, plates over the whole rows
for channel in channels:
    for track in channel.tracks:
        if track["plate"]:
            track["left"], track["right"] = -edge, edge
        else:
            track["left"], track["right"] = min(track["xs"]) - 0.3, max(track["xs"]) + 0.3

# Slowing capacitors in a row below, beside the devices
# Each track runs on to its own landing on the side nearer its last stub, where its top plate comes down on
# TopMetal1 from the capacitor below.
vss_plate = channels[0].tracks[0]
caps_bottom = vss_plate["y"] - vss_plate["half"] - 1.5 - CAP - 0.6
caps_low = caps_bottom + CAP - max(CAP_LENGTH.values())
placed = {1: 0, -1: 0}
lands = []
for net in sorted(SLOWED, key=lambda n: -max(abs(x) for x in channels[1].find(n)["xs"])):
    track = channels[1].find(net)
    side = 1 if max(track["xs"]) >= -min(track["xs"]) else -1
    if placed[side] >= 3:
        side = -side
    land = side * (edge + 2.0 + placed[side] * CAP_PITCH)
    placed[side] += 1
    lands.append(land)
    y = track["y"]
    if side > 0:
        track["right"] = land + 0.5
    else:
        track["left"] = land - 0.5
    sheet.stack("m3", "m5", land - 0.5, y - track["half"], land + 0.5, y + track["half"])
    box("m5", land - 0.62, y - 0.62, land + 0.62, y + 0.62)
    box("topvia1", land - 0.21, y - 0.21, land + 0.21, y + 0.21)
    length = CAP_LENGTH.get(net, CAP)
    sheet.place("cmim", {"w": um(CAP), "l": um(length)}, land - CAP / 2, caps_bottom + CAP - length)
    box("topmetal1", land - 0.9, caps_bottom + 0.24, land + 0.9, y + 0.9)

# Join the bottom plates on M5 and take them to the vss plate at both sides
plate_top = vss_plate["y"] + vss_plate["half"]
for side in (1, -1):
    ends = [abs(x) for x in lands if x * side > 0]
    if not ends:
        continue
    inner, outer = edge + 2.0 - CAP / 2 - 0.6, max(ends) + CAP / 2 + 0.6
    box("m5", side * inner, caps_low - 0.6, side * outer, plate_top)
    sheet.stack("m3", "m5", side * (edge + 0.5), vss_plate["y"] - vss_plate["half"], side * outer, vss_plate["y"] + vss_plate["half"])
    if side > 0:
        vss_plate["right"] = outer
    else:
        vss_plate["left"] = -outer

# Draw the tracks, and the tied plates on their taps
for channel in channels:
    for track in channel.tracks:
        y, h = track["y"], track["half"]
        box("m3", track["left"], y - h, track["right"], y + h)
        if track["plate"]:
            sheet.place(track["plate"], {"w": um(2 * edge), "l": um(PLATE)}, -edge, y - PLATE / 2)
            sheet.stack("m1", "m3", -edge + 0.1, y - PLATE / 2 + 0.05, edge - 0.1, y + PLATE / 2 - 0.05)
            if track["plate"] == "ntap1":
                box("nwell", -edge - 0.4, y - PLATE / 2 - 0.4, edge + 0.4, y + PLATE / 2 + 0.4)

# Join the PMOS wells to the tied plate above them
box("nwell", upper.left - 0.4, upper.y0 - 0.5, upper.right + 0.4, channels[2].tracks[0]["y"])

# Label the ports on their tracks
for net in PORTS:
    track = next(t for c in channels for t in c.tracks if t["net"] == net)
    sheet.label(net, "m3", (track["left"] + track["right"]) / 2 if track["plate"] else track["left"] + 0.3, track["y"])

sheet.write(OUTPUT)
