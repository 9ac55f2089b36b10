# Gain stage layout
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from shapes import Sheet, snap, um  # noqa: E402

# Device sizes, after circuits/tia_core.spice
Q_UNITS = 4
Q_NX = 2
RF_W, RF_L, RF_SEGMENTS = 1.0, 6.6, 2
RFR_SEGMENTS = RF_SEGMENTS
RB_W, RB_L, RB_SEGMENTS = 0.5, 16.6, 2
RBR_SEGMENTS = RB_SEGMENTS
RD_W, RD_L, RD_SEGMENTS = 2.0, 8.7, 2
RDR_SEGMENTS = RD_SEGMENTS
MP_W, MP_L, MP_NG = 144.0, 0.2, 24
MP_UNIT_NG = 2
RPD_W, RPD_L = 12.4, 0.5
CPD_W, CPD_L = 28.3, 28.3

# Drawing rules of thumb, um
GAP = 1.0
NPN_PITCH = 8.55
RES_GAP = 1.0
GROUP_GAP = 3.0
TRACK_GAP = 0.8
SPINE_GAP = 0.6
PAD = 1.6

# Track widths: wide where the stage's current or signal flows
WIDTHS = {"sp": 1.6, "spr": 1.6, "out": 1.6, "outr": 1.6, "in": 1.4, "inr": 1.4, "vss": 1.6, "vdda": 1.6, "pdr": 2.4}
NARROW = 1.0

OUTPUT = "build/gds/tia_core.gds"
PORTS = ["in", "fb", "out", "sp", "inr", "fbr", "outr", "spr", "vgp", "vdda", "vss"]
MAIN = {"in", "fb", "out", "sp"}
REPLICA = {"inr", "fbr", "outr", "spr", "pdr"}

sheet = Sheet("tia_core")
box = sheet.box
tracks = {}
straps = {}


def width_of(net):
    return WIDTHS.get(net, NARROW)


class Row:
    """Devices of one row, with the M2 stubs that reach the channels below and above it."""

    def __init__(self, name, bottom, top_edge):
        self.name = name
        self.bottom = bottom
        self.top = top_edge
        self.terminals = []
        self.drawings = []

    def terminal(self, x, y, net, side, width=0.3, via1=None):
        """A stub of the given width from y toward side, with a via1 array over via1 = (x0, y0, x1, y1) if given."""
        self.terminals.append((x, y, net, side, width, via1))


def channel(nets, y):
    """Give each net of a channel its own track, bottom up from y, in the order given."""
    placed = {}
    cursor = y
    for net in nets:
        if net not in placed:
            placed[net] = cursor + TRACK_GAP + width_of(net) / 2
            cursor += TRACK_GAP + width_of(net)
    return placed, cursor + TRACK_GAP - y


def ordered(nets, extra=()):
    """Main nets first, a vss shield, then the replica's, so that no main track runs beside a replica one."""
    nets = list(dict.fromkeys(list(nets) + list(extra)))
    main = [n for n in nets if n in MAIN]
    replica = [n for n in nets if n in REPLICA]
    rest = [n for n in nets if n not in MAIN and n not in REPLICA and n != "vss"]
    middle = ["vss"] if main and replica or "vss" in nets else []
    return rest + main + middle + replica


def track(net, y, x):
    for entry in tracks.setdefault(net, []):
        if abs(entry[0] - y) < 1e-6:
            entry[1] = min(entry[1], x)
            entry[2] = max(entry[2], x)
            return
    tracks[net].append([y, x, x])


def stub(x, y_from, y_to, net, width, via1):
    if via1 is not None:
        sheet.cuts("via1", *via1)
    box("m2", x - width / 2, y_from, x + width / 2, y_to)
    half = width_of(net) / 2
    sheet.cuts("via2", x - width / 2, y_to - half, x + width / 2, y_to + half)
    track(net, y_to, x - width / 2)
    track(net, y_to, x + width / 2)


def interleave(count_a, count_b):
    order = []
    left = {"a": count_a, "b": count_b}
    for step in range(count_a + count_b):
        letter = "abba"[step % 4]
        if left[letter] == 0:
            letter = "b" if letter == "a" else "a"
        order.append(letter)
        left[letter] -= 1
    return order


# NPN row
# Dummies at both ends give every unit the same neighbours. The emitters land on an M3 and M4 rail over the
# row, tapped at every unit onto an M5 plane that carries vss, so the stage's emitters see well under an ohm.
def npn_row():
    row = Row("npn", -2.1, 7.9)
    pattern = ["dummy"] + interleave(Q_UNITS, Q_UNITS) + ["dummy"]
    nets = {"a": ("out", "in"), "b": ("outr", "inr"), "dummy": ("vss", "vss")}
    count = len(pattern)
    centres = [3.35 + i * NPN_PITCH for i in range(count)]

    for x, letter in zip(centres, pattern):
        collector, base = nets[letter]
        row.terminal(x + 0.925, 3.33 + 1.24, collector, "up", 2.0, None)
        row.terminal(x + 0.925, 3.33 - 4.25, base, "down", 1.4, None)

    def draw(y0):
        y = y0 + 3.33
        for x in centres:
            sheet.place("npn13G2", {"Nx": Q_NX}, x, y)

            # Contact the substrate ring on both sides
            for side in (x - 2.9, x + 4.75):
                for k in range(16):
                    yc = y - 2.9 + 0.4 * k
                    box("cont", side - 0.08, yc - 0.08, side + 0.08, yc + 0.08)
                box("m1", side - 0.2, y - 3.05, side + 0.2, y + 3.3)
                sheet.cuts("via1", side - 0.2, y - 0.7, side + 0.2, y + 0.7)
                sheet.cuts("via2", side - 0.2, y - 0.7, side + 0.2, y + 0.7)

            # Land the emitter strap on the rail
            sheet.cuts("via2", x - 0.925, y - 0.785, x + 2.775, y + 0.77)

            # Take the collector bar up on M2
            sheet.cuts("via1", x - 0.925, y + 1.02, x + 2.775, y + 1.46)
            box("m2", x - 0.075, y + 1.02, x + 1.925, y + 1.46)

            # Widen the base bar below the ring and take it down on M2
            box("m1", x + 0.225, y - 5.0, x + 1.625, y - 1.02)
            sheet.cuts("via1", x + 0.225, y - 5.0, x + 1.625, y - 3.5)

        # Strap the rail on M3 and M4 and tap it onto the M5 plane
        left, right = centres[0] - 3.35, centres[-1] + 5.2
        sheet.cuts("via4", left, y - 0.785, right, y + 0.77)
        box("m5", left, y - 3.0, right, y + 3.0)
        track("vss", y, left)
        track("vss", y, right)
        straps["vss_plane"] = (left, y - 3.0, right, y + 3.0)
        straps["rail_y"] = y
    row.drawings.append(draw)
    row.width = centres[-1] + 5.2
    return row


# Resistor row
def segment_chain(name, count, start, end):
    """Nets at the bottom and top of each series segment, from start to end."""
    ends = []
    node = start
    for k in range(count):
        following = end if k == count - 1 else f"{name}_{k + 1}"
        ends.append((node, following) if k % 2 == 0 else (following, node))
        node = following
    return ends


def resistor_row():
    row = Row("resistors", -PAD - 0.5, max(RF_L / RF_SEGMENTS, RB_L / RB_SEGMENTS, RD_L / RD_SEGMENTS, RPD_L) + PAD + 0.5)
    pairs = [
        ("rf", RF_W, RF_L, RF_SEGMENTS, RFR_SEGMENTS, ("fb", "out"), ("fbr", "outr")),
        ("rb", RB_W, RB_L, RB_SEGMENTS, RBR_SEGMENTS, ("in", "vss"), ("inr", "vss")),
        ("rd", RD_W, RD_L, RD_SEGMENTS, RDR_SEGMENTS, ("out", "sp"), ("outr", "spr")),
    ]
    segments = []
    x = 0.0
    for name, width, length, count, count_replica, main, replica in pairs:
        piece = snap(length / count)
        chains = {"a": segment_chain(name, count, *main), "b": segment_chain(name + "r", count_replica, *replica)}
        order = ["dummy"] + interleave(count, count_replica) + ["dummy"]
        for letter in order:
            nets = ("vss", "vss") if letter == "dummy" else chains[letter].pop(0)
            segments.append((x, width, piece, nets))
            x += width + RES_GAP
        x += GROUP_GAP - RES_GAP
    rpd_x = x
    segments.append((x, RPD_W, RPD_L, ("inr", "pdr")))

    # Join the segments of a chain inside the row, neighbours on M1 and others on M3
    joints = {}
    for index, (x, width, length, nets) in enumerate(segments):
        for end, net in (("bottom", nets[0]), ("top", nets[1])):
            if "_" in net:
                joints.setdefault(net, []).append((index, end))
    # Give every head a pad past its end, wide enough for a via array
    pads = []
    for index, (x, width, length, (bottom, upper)) in enumerate(segments):
        head = min(width + 0.4, 2.0)
        below = (x - 0.2, -PAD, x + width + 0.2, -0.13)
        above = (x - 0.2, length + 0.13, x + width + 0.2, length + PAD)
        pads += [below, above]
        if "_" not in bottom:
            row.terminal(x + width / 2, -PAD + 0.3, bottom, "down", head, below)
        if "_" not in upper:
            row.terminal(x + width / 2, length + PAD - 0.3, upper, "up", head, above)

    def draw(y0):
        for x, width, length, nets in segments:
            sheet.place("rppd", {"w": um(width), "l": um(length), "b": 0}, x, y0)
        for x0, y_low, x1, y_high in pads:
            box("m1", x0, y0 + y_low, x1, y0 + y_high)

        # Join neighbours on M1, and the outer pair over them on M3
        for net, ends in joints.items():
            (first, end), (second, _) = sorted(ends)
            x_first, width_first, length_first, _ = segments[first]
            x_second, width_second, _, _ = segments[second]
            y_low, y_high = (y0 - PAD, y0 - 0.13) if end == "bottom" else (y0 + length_first + 0.13, y0 + length_first + PAD)
            if second == first + 1:
                box("m1", x_first - 0.2, y_low, x_second + width_second + 0.2, y_high)
            else:
                for x, width in ((x_first, width_first), (x_second, width_second)):
                    sheet.cuts("via1", x - 0.2, y_low, x + width + 0.2, y_high)
                    sheet.cuts("via2", x - 0.2, y_low, x + width + 0.2, y_high)
                box("m3", x_first - 0.2, y_low, x_second + width_second + 0.2, y_high)
    row.drawings.append(draw)
    row.rpd_x = rpd_x
    return row


# PMOS row
# Sources rise to the supply side and drains fall toward the stage, each strip on its own M2 with a via column.
def pmos_row():
    units = MP_NG // MP_UNIT_NG
    finger = MP_W / MP_NG
    unit = sheet.place("pmos", {"w": um(finger * MP_UNIT_NG), "l": um(MP_L), "ng": str(MP_UNIT_NG)})
    dummy = sheet.place("pmos", {"w": um(finger), "l": um(MP_L), "ng": "1"})
    row = Row("pmos", -1.2, finger + 2.4)
    pattern = interleave(units, units)
    nets = {"a": ("sp", "out"), "b": ("spr", "outr")}

    # Take strips, gates and widths from the kit's cells
    strips = [(b[0] + b[2]) / 2 for b in sheet.outline(unit, "m1")]
    gates = [(b[0], b[2]) for b in sheet.outline(unit, "gatpoly")]
    dummy_strips = [(b[0] + b[2]) / 2 for b in sheet.outline(dummy, "m1")]
    dummy_gate = [(b[0], b[2]) for b in sheet.outline(dummy, "gatpoly")][0]
    unit_width = unit.dbbox().right - 0.31
    dummy_width = dummy.dbbox().right - 0.31
    pitch = unit_width + 0.64
    first = 1.0 + GAP + dummy_width + 0.64
    last = first + (2 * units - 1) * pitch
    right = last + unit_width + 0.64
    ends = (first - 0.64 - dummy_width, right)
    tie_ends = (0.0, right + dummy_width + GAP)

    for i, letter in enumerate(pattern):
        x = first + i * pitch
        source, drain = nets[letter]
        for k, strip in enumerate(strips):
            column = (x + strip - 0.145, 0.1, x + strip + 0.145, finger - 0.1)
            if k % 2:
                row.terminal(x + strip, 0.1, drain, "down", 0.29, column)
            else:
                row.terminal(x + strip, finger - 0.1, source, "up", 0.29, column)
        if i:
            row.terminal(x - 0.32, -0.255, "vgp", "down", 0.2, None)
    for x in ends:
        for strip in dummy_strips:
            row.terminal(x + strip, finger - 0.1, "vdda", "up", 0.29, (x + strip - 0.145, 0.1, x + strip + 0.145, finger - 0.1))
    for x in tie_ends:
        row.terminal(x + 0.5, finger + 1.2, "vdda", "up", 0.6, (x + 0.2, finger + 0.8, x + 0.8, finger + 1.6))

    def draw(y0):
        # Draw the units and join their gates
        for i in range(2 * units):
            x = first + i * pitch
            sheet.place("pmos", {"w": um(finger * MP_UNIT_NG), "l": um(MP_L), "ng": str(MP_UNIT_NG)}, x, y0)
            box("gatpoly", x + gates[0][0] - 0.1, y0 - 0.62, x + gates[-1][1] + 0.1, y0 - 0.17)
            for strip in strips:
                box("m1", x + strip - 0.145, y0, x + strip + 0.145, y0 + finger)
            for left, right_edge in gates:
                middle = x + (left + right_edge) / 2
                box("cont", middle - 0.08, y0 - 0.48, middle + 0.08, y0 - 0.32)
        box("m1", first + gates[0][0] - 0.1, y0 - 0.52, last + gates[-1][1] + 0.1, y0 - 0.28)

        # Tap the gate bar between units, with vias narrow enough for the drain stubs beside them
        for i in range(1, 2 * units):
            x = first + i * pitch - 0.32
            box("via1", x - 0.095, y0 - 0.495, x + 0.095, y0 - 0.305)
            box("m1", x - 0.105, y0 - 0.545, x + 0.105, y0 - 0.255)
            box("m2", x - 0.1, y0 - 0.545, x + 0.1, y0 - 0.255)

        # Tie each dummy's gate to its source
        for x in ends:
            sheet.place("pmos", {"w": um(finger), "l": um(MP_L), "ng": "1"}, x, y0)
            middle = x + sum(dummy_gate) / 2
            box("gatpoly", x + dummy_gate[0] - 0.1, y0 - 0.62, x + dummy_gate[1] + 0.1, y0 - 0.17)
            box("cont", middle - 0.08, y0 - 0.48, middle + 0.08, y0 - 0.32)
            box("m1", x + dummy_strips[0] - 0.08, y0 - 0.52, middle + 0.13, y0 - 0.28)
            box("m1", x + dummy_strips[0] - 0.08, y0 - 0.52, x + dummy_strips[0] + 0.08, y0)
            for strip in dummy_strips:
                box("m1", x + strip - 0.145, y0, x + strip + 0.145, y0 + finger)

        # Tie the shared well along the top
        sheet.place("ntap1", {"w": um(tie_ends[1] + 1.0), "l": "1u"}, 0.0, y0 + finger + 0.7)
        box("psd", ends[0] - 0.18, y0 - 0.3, ends[1] + dummy_width + 0.18, y0 + finger + 0.3)
        box("nwell", -0.24, y0 - 0.31, tie_ends[1] + 1.24, y0 + finger + 2.0)
    row.drawings.append(draw)
    return row


# Rows and their channels, bottom up
rows = [npn_row(), resistor_row(), pmos_row()]
cursor = 0.0
bases, lanes_below, lanes_above = {}, {}, {}


def connect(terminals, lanes, y0):
    """Draw the stubs of one side of a row, and a vss shield track along the channel."""
    for x, y, net, _, width, via1 in terminals:
        via = None if via1 is None else (via1[0], y0 + via1[1], via1[2], y0 + via1[3])
        stub(x, y0 + y, lanes[net], net, width, via)
    xs = [t[0] for t in terminals]
    track("vss", lanes["vss"], min(xs) - 1.0)
    track("vss", lanes["vss"], max(xs) + 1.0)


for row in rows:
    below = [t for t in row.terminals if t[3] == "down"]
    above = [t for t in row.terminals if t[3] == "up"]
    lanes, height = channel(ordered([t[2] for t in below], ["vss"]), cursor)
    y0 = cursor + height + GAP - row.bottom
    for draw in row.drawings:
        draw(y0)
    connect(below, lanes, y0)
    bases[row.name], lanes_below[row.name] = y0, lanes
    cursor = y0 + row.top + GAP
    lanes, height = channel(ordered([t[2] for t in above], ["vss"]), cursor)
    connect(above, lanes, y0)
    lanes_above[row.name] = lanes
    cursor += height + GAP

# Dummy photodiode capacitor right of the rows, its top plate reached over the resistor's own width
cap_x = rows[0].width + 8.0
cap_y = bases["resistors"] - 2.0
sheet.place("cmim", {"w": um(CPD_W), "l": um(CPD_L)}, cap_x, cap_y)

# Bring the bottom plate down to the vss track below the resistors
vss_y = lanes_below["resistors"]["vss"]
half = width_of("vss") / 2
box("m5", cap_x - 3.6, vss_y - half, cap_x + 0.5, cap_y + 6.0)
sheet.cuts("via4", cap_x - 3.6, vss_y - half, cap_x - 0.6, vss_y + half)
track("vss", vss_y, cap_x - 0.6)

# Bring the top plate down to the pdr track on TopMetal1
pdr_y = lanes_above["resistors"]["pdr"]
half = width_of("pdr") / 2
plate = (cap_x - 4.6, pdr_y - half, cap_x - 1.6, pdr_y + half)
sheet.cuts("via4", *plate)
top_cuts = int((plate[2] - plate[0] - 0.2 - 0.42) / 0.84) + 1
for i in range(top_cuts):
    x = plate[0] + 0.1 + i * 0.84
    box("topvia1", x, pdr_y - 0.21, x + 0.42, pdr_y + 0.21)
box("m5", plate[0], pdr_y - 0.52, plate[2], pdr_y + 0.52)
box("topmetal1", plate[0] - 0.32, pdr_y - 0.84, cap_x + 3.0, pdr_y + 0.84)
track("pdr", pdr_y, plate[2])

# Join out and outr down the middle on M5, with a vss strap between them as a shield
middle = rows[0].width / 2
vertical = {"out": (middle - 6.0, 2.5), "vss": (middle, 1.0), "outr": (middle + 6.0, 2.5)}
low = straps["rail_y"] + 3.0
for net, (x, half) in vertical.items():
    levels = [entry[0] for entry in tracks[net]]
    top_level = max(levels)
    bottom_level = min(level for level in levels if level > low) if net != "vss" else low
    box("m5", x - half, bottom_level - width_of(net) / 2, x + half, top_level + width_of(net) / 2)
    for entry in tracks[net]:
        if entry[0] > low:
            entry[1], entry[2] = min(entry[1], x - half), max(entry[2], x + half)
            sheet.cuts("via4", x - half, entry[0] - width_of(net) / 2, x + half, entry[0] + width_of(net) / 2)

# Join every other net's tracks on a spine left of the rows
spine = -2.0
for net in sorted(tracks):
    if net in ("out", "outr") or len(tracks[net]) < 2:
        continue
    width = max(width_of(net), 1.0)
    levels = [entry[0] for entry in tracks[net]]
    box("m2", spine - width, min(levels) - width_of(net) / 2, spine, max(levels) + width_of(net) / 2)
    for entry in tracks[net]:
        sheet.cuts("via2", spine - width, entry[0] - width_of(net) / 2, spine, entry[0] + width_of(net) / 2)
        entry[1] = min(entry[1], spine - width)
    spine -= width + SPINE_GAP

# Draw the tracks, strapped on M4 where they are wide
for net, entries in tracks.items():
    half = width_of(net) / 2
    for y, x0, x1 in entries:
        box("m3", x0, y - half, x1, y + half)
        if width_of(net) > NARROW:
            sheet.cuts("via3", x0, y - half, x1, y + half)

# Label the ports near the devices that carry their current, vss on its plane
lanes_of = {"in": lanes_below["npn"], "inr": lanes_below["npn"], "out": lanes_above["npn"], "outr": lanes_above["npn"],
            "fb": lanes_below["resistors"], "fbr": lanes_below["resistors"], "vgp": lanes_below["pmos"],
            "sp": lanes_above["pmos"], "spr": lanes_above["pmos"], "vdda": lanes_above["pmos"]}
for net in PORTS:
    if net == "vss":
        left, bottom, right, upper = straps["vss_plane"]
        sheet.label("vss", "m5", (left + right) / 2, (bottom + upper) / 2)
        continue
    y, x0, x1 = next(entry for entry in tracks[net] if abs(entry[0] - lanes_of[net][net]) < 1e-6)
    x = vertical.get(net, ((x0 + x1) / 2, 0))[0]
    sheet.label(net, "m3", min(max(x, x0), x1), y)

sheet.write(OUTPUT)
