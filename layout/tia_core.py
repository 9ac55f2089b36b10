# Gain stage layout
import os

import klayout.db as db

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
GRID = 0.005
PITCH = 0.9
TRACK = 0.4
STUB = 0.3
GAP = 1.0
NPN_PITCH = 8.55
RES_GAP = 1.0
GROUP_GAP = 3.0

OUTPUT = "build/gds/tia_core.gds"
PORTS = ["in", "fb", "out", "sp", "inr", "fbr", "outr", "spr", "vgp", "vdda", "vss"]

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "via1": (19, 0),
    "m2": (10, 0), "via2": (29, 0), "m3": (30, 0), "via3": (49, 0), "m4": (50, 0),
    "via4": (66, 0), "m5": (67, 0), "nwell": (31, 0), "psd": (14, 0), "m3_label": (30, 25),
}
CUTS = {"via1": ("m1", "m2"), "via2": ("m2", "m3"), "via3": ("m3", "m4"), "via4": ("m4", "m5")}

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("tia_core")
pcells = {}
tracks = {}


def snap(value):
    return round(value / GRID) * GRID


def box(layer, x0, y0, x1, y1):
    shape = db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
    top.shapes(layout.layer(*LAYERS[layer])).insert(shape)


def cut(name, x, y, width=0.4, height=0.4):
    lower, upper = CUTS[name]
    box(name, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box(lower, x - width / 2, y - height / 2, x + width / 2, y + height / 2)
    box(upper, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def place(name, params, x=None, y=None):
    """Make the kit's cell once for each set of parameters, and place it when x and y are given."""
    cell = params
    if isinstance(params, dict):
        key = (name, tuple(sorted(params.items())))
        if key not in pcells:
            pcells[key] = layout.create_cell(name, "SG13_dev", params)
        cell = pcells[key]
    if x is not None:
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))
    return cell


def um(value):
    return f"{snap(value):g}u"


class Row:
    """Devices of one row, with the M1 terminals that reach the channels below and above it."""

    def __init__(self, name, bottom, top_edge):
        self.name = name
        self.bottom = bottom
        self.top = top_edge
        self.terminals = []
        self.drawings = []

    def terminal(self, x, y, net, side):
        self.terminals.append((x, y, net, side))


def channel(nets, y):
    """Give each net of a channel its own track, bottom up from y."""
    placed = {}
    for net in nets:
        if net not in placed:
            placed[net] = y + PITCH * (len(placed) + 0.5)
    return placed, PITCH * len(placed)


def track(net, y, x):
    for entry in tracks.setdefault(net, []):
        if abs(entry[0] - y) < 1e-6:
            entry[1] = min(entry[1], x)
            entry[2] = max(entry[2], x)
            return
    tracks[net].append([y, x, x])


def stub(x, y_from, y_to, net, first="via1"):
    if first:
        cut(first, x, y_from, STUB, 0.4)
    box("m2", x - STUB / 2, y_from, x + STUB / 2, y_to)
    cut("via2", x, y_to, STUB, TRACK)
    track(net, y_to, x)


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
def npn_row():
    row = Row("npn", -0.9, 7.2)
    count = 2 * Q_UNITS
    pattern = interleave(Q_UNITS, Q_UNITS)
    nets = {"a": ("out", "in"), "b": ("outr", "inr")}

    def draw(y0):
        for i, letter in enumerate(pattern):
            x = 3.35 + i * NPN_PITCH
            y = y0 + 3.33
            place("npn13G2", {"Nx": Q_NX}, x, y)

            # Contact the substrate ring on both sides
            for side in (x - 2.9, x + 4.75):
                for k in range(16):
                    yc = y - 2.9 + 0.4 * k
                    box("cont", side - 0.08, yc - 0.08, side + 0.08, yc + 0.08)
                box("m1", side - 0.2, y - 3.05, side + 0.2, y + 3.3)
                cut("via1", side, y)
                cut("via2", side, y)

            # Tie the emitter strap to the vss rail
            for dx in (-0.5, 0.925, 2.35):
                cut("via2", x + dx, y)

            # Bring the base out below the ring
            box("m1", x + 0.725, y - 4.1, x + 1.125, y - 1.02)
        box("m3", 0, y0 + 3.33 - 0.5, count * NPN_PITCH, y0 + 3.33 + 0.5)
        track("vss", y0 + 3.33, 0)
        track("vss", y0 + 3.33, count * NPN_PITCH)

    for i, letter in enumerate(pattern):
        x = 3.35 + i * NPN_PITCH + 0.925
        collector, base = nets[letter]
        row.terminal(x, 3.33 + 1.24, collector, "up")
        row.terminal(x, 3.33 - 3.85, base, "down")
    row.drawings.append(draw)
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
    row = Row("resistors", -0.7, max(RF_L / RF_SEGMENTS, RB_L / RB_SEGMENTS, RD_L / RD_SEGMENTS, RPD_L) + 0.7)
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
    segments.append((x, RPD_W, RPD_L, ("inr", "pdr")))

    for x, width, length, (bottom, upper) in segments:
        row.terminal(x + width / 2, -0.28, bottom, "down")
        row.terminal(x + width / 2, length + 0.28, upper, "up")

    def draw(y0):
        for x, width, length, nets in segments:
            place("rppd", {"w": um(width), "l": um(length), "b": 0}, x, y0)
    row.drawings.append(draw)
    return row


# PMOS row
def outline(cell, layer):
    region = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[layer]))).merged()
    return sorted((box.left * layout.dbu, box.right * layout.dbu) for box in (p.bbox() for p in region.each()))


def pmos_row():
    units = MP_NG // MP_UNIT_NG
    finger = MP_W / MP_NG
    unit = place("pmos", {"w": um(finger * MP_UNIT_NG), "l": um(MP_L), "ng": str(MP_UNIT_NG)})
    dummy = place("pmos", {"w": um(finger), "l": um(MP_L), "ng": "1"})
    row = Row("pmos", -0.8, finger + 2.4)
    pattern = interleave(units, units)
    nets = {"a": ("sp", "out"), "b": ("spr", "outr")}
    pad = finger - 0.4

    # Take strips, gates and widths from the kit's cells
    strips = [(a + b) / 2 for a, b in outline(unit, "m1")]
    gates = outline(unit, "poly")
    dummy_strips = [(a + b) / 2 for a, b in outline(dummy, "m1")]
    dummy_gate = outline(dummy, "poly")[0]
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
            row.terminal(x + strip, pad, drain if k % 2 else source, "up")
        row.terminal(x + strips[1], -0.4, "vgp", "down")
    for x in ends:
        for strip in dummy_strips:
            row.terminal(x + strip, pad, "vdda", "up")
    for x in tie_ends:
        row.terminal(x + 0.5, finger + 1.2, "vdda", "up")

    def draw(y0):
        # Draw the units and join their gates
        for i in range(2 * units):
            x = first + i * pitch
            place("pmos", unit, x, y0)
            box("poly", x + gates[0][0] - 0.1, y0 - 0.62, x + gates[-1][1] + 0.1, y0 - 0.17)
            for strip in strips:
                box("m1", x + strip - 0.145, y0 + pad - 0.2, x + strip + 0.145, y0 + pad + 0.2)
            for left, right_edge in gates:
                middle = x + (left + right_edge) / 2
                box("cont", middle - 0.08, y0 - 0.48, middle + 0.08, y0 - 0.32)
        box("m1", first + gates[0][0] - 0.1, y0 - 0.52, last + gates[-1][1] + 0.1, y0 - 0.28)

        # Tie each dummy's gate to its source
        for x in ends:
            place("pmos", dummy, x, y0)
            middle = x + sum(dummy_gate) / 2
            box("poly", x + dummy_gate[0] - 0.1, y0 - 0.62, x + dummy_gate[1] + 0.1, y0 - 0.17)
            box("cont", middle - 0.08, y0 - 0.48, middle + 0.08, y0 - 0.32)
            box("m1", x + dummy_strips[0] - 0.08, y0 - 0.52, middle + 0.13, y0 - 0.28)
            box("m1", x + dummy_strips[0] - 0.08, y0 - 0.52, x + dummy_strips[0] + 0.08, y0)
            for strip in dummy_strips:
                box("m1", x + strip - 0.145, y0 + pad - 0.2, x + strip + 0.145, y0 + pad + 0.2)

        # Tie the shared well along the top
        place("ntap1", {"w": um(tie_ends[1] + 1.0), "l": "1u"}, 0.0, y0 + finger + 0.7)
        box("psd", ends[0] - 0.18, y0 - 0.3, ends[1] + dummy_width + 0.18, y0 + finger + 0.3)
        box("nwell", -0.24, y0 - 0.31, tie_ends[1] + 1.24, y0 + finger + 2.0)
    row.drawings.append(draw)
    return row


# Rows and their channels, bottom up
cursor = 0.0
bases, lanes_below, lanes_above = {}, {}, {}
for row in (npn_row(), resistor_row(), pmos_row()):
    below = [t for t in row.terminals if t[3] == "down"]
    above = [t for t in row.terminals if t[3] == "up"]
    lanes, height = channel([t[2] for t in below], cursor)
    y0 = cursor + height + GAP - row.bottom
    for draw in row.drawings:
        draw(y0)
    for x, y, net, _ in below:
        stub(x, y0 + y, lanes[net], net)
    bases[row.name], lanes_below[row.name] = y0, lanes
    cursor = y0 + row.top + GAP
    lanes, height = channel([t[2] for t in above], cursor)
    for x, y, net, _ in above:
        stub(x, y0 + y, lanes[net], net)
    lanes_above[row.name] = lanes
    cursor += height + GAP

# Dummy photodiode capacitor right of the rows
cap_x = 2 * Q_UNITS * NPN_PITCH + 6.0
cap_y = bases["resistors"]
place("cmim", {"w": um(CPD_W), "l": um(CPD_L)}, cap_x, cap_y)

# Bring the bottom plate to vss through a tab
box("m5", cap_x - 2.2, cap_y - 0.6, cap_x - 0.5, cap_y + 1.0)
tab = (cap_x - 1.5, cap_y + 0.2)
cut("via4", *tab)
cut("via3", *tab)
cut("via2", *tab)
stub(tab[0], tab[1], lanes_below["resistors"]["vss"], "vss", first="")

# Bring the top plate to pdr
plate = (cap_x - 3.5, cap_y + 10.0)
place("via_stack", {"b_layer": "Metal2", "t_layer": "TopMetal1", "vn_columns": 1, "vn_rows": 1}, *plate)
for metal in ("m3", "m4"):
    box(metal, plate[0] - 0.2, plate[1] - 0.2, plate[0] + 0.2, plate[1] + 0.2)
top.shapes(layout.layer(126, 0)).insert(db.DBox(plate[0], plate[1] - 0.82, cap_x + 2.0, plate[1] + 0.82))
stub(plate[0], plate[1], lanes_above["resistors"]["pdr"], "pdr", first="")

# Join each net's tracks on a spine left of the rows
spine = -2.0
for net in sorted(tracks):
    if len(tracks[net]) < 2:
        continue
    levels = [entry[0] for entry in tracks[net]]
    box("m2", spine - STUB / 2, min(levels), spine + STUB / 2, max(levels))
    for entry in tracks[net]:
        cut("via2", spine, entry[0], STUB, TRACK)
        entry[1] = min(entry[1], spine)
    spine -= PITCH

# Draw the tracks and label the ports
for net, entries in tracks.items():
    for y, x0, x1 in entries:
        box("m3", x0 - 0.2, y - TRACK / 2, x1 + 0.2, y + TRACK / 2)
for net in PORTS:
    y, x0, _ = min(tracks[net], key=lambda entry: entry[1])
    label = db.DText(net, db.DTrans(db.DVector(snap(x0), snap(y))))
    top.shapes(layout.layer(*LAYERS["m3_label"])).insert(label)

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
print(f"tia_core: wrote {OUTPUT}, {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")
