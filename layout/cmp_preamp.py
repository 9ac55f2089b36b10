# Comparator preamplifier layout
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from shapes import Sheet, snap, um  # noqa: E402

OUTPUT = "build/gds/cmp_preamp.gds"

# Device sizes, after circuits/cmp_preamp.spice
SRC_FINGER, SRC_L, SRC_PIECE_NG = 16.0, 3.2, 2
FOL_FINGER, FOL_L, FOL_PIECE_NG = 10.0, 0.7, 28
SINK_FINGER, SINK_L, SINK_PIECE_NG = 12.5, 2.0, 2
TAIL_FINGER, TAIL_L, TAIL_NG = 5.0, 0.5, 20
SHSINK_FINGER, SHSINK_L = 8.5, 12.0
LOAD_W, LOAD_L = 4.0, 30.3
SHIFT_W, SHIFT_L = 2.0, 107.5
CAP_SIDE = 41.0

# NPN array: 24 x 16 units inside a ring of dummies
# Pitches are multiples of the cut pitch, so every unit gets the same cuts.
COLUMNS, ROWS = 26, 18
PITCH_X = 7.2
PAIR_PITCH = 15.36
PAIR_OFFSET = 8.16
CENTRE = (COLUMNS - 1) * PITCH_X / 2

# Array verticals on M4, by column boundary; each net's mirror image is its partner's
VERTICALS = {
    "tail": [0, 2, 10, 12, 14, 22, 24],
    "cp": [5, 20], "cn": [4, 19],
    "bp": [8, 17], "bn": [7, 16],
    "vdda": [1, 3, 21, 23],
    "vss": [-1, 25],
}
VERTICAL_W = 1.2

TRACK_GAP = 0.8
WIDTHS = {"tail": 1.6, "vdda": 1.6, "vss": 1.6}
NARROW = 1.0

sheet = Sheet("cmp_preamp")
box = sheet.box


def width_of(net):
    return WIDTHS.get(net, NARROW)


def boundary_x(b):
    return b * PITCH_X + PITCH_X / 2


class Channel:
    """Horizontal M3 tracks, bottom up from y in the order given."""

    def __init__(self, y, nets, rows=None):
        self.rows = dict(rows or {})
        cursor = y + TRACK_GAP
        for net in nets:
            self.rows[net] = (cursor, cursor + width_of(net))
            cursor += width_of(net) + TRACK_GAP
        self.bottom, self.top = y, cursor
        self.span = {}

    def reach(self, net, x0, x1):
        low, high = self.span.get(net, (x0, x1))
        self.span[net] = (min(low, x0), max(high, x1))

    def stub(self, net, x0, x1, y_from, via1=None):
        """M2 from y_from to the net's track, with a via2 array where they cross."""
        if via1 is not None:
            sheet.cuts("via1", *via1)
        y0, y1 = self.rows[net]
        far = y1 if y_from < y0 else y0
        box("m2", x0, y_from, x1, far)
        sheet.cuts("via2", x0, y0, x1, y1)
        self.reach(net, x0, x1)

    def land(self, net, x0, x1):
        """Via3 array from a vertical onto the net's track."""
        y0, y1 = self.rows[net]
        sheet.cuts("via3", x0, y0, x1, y1)
        self.reach(net, x0, x1)

    def draw(self):
        for net, (x0, x1) in self.span.items():
            y0, y1 = self.rows[net]
            box("m3", x0, y0, x1, y1)


# NPN units
def row_origin(row):
    return (row // 2) * PAIR_PITCH + (row % 2) * PAIR_OFFSET


def unit_kind(row, column):
    if row in (0, ROWS - 1) or column in (0, COLUMNS - 1):
        return "dummy"
    flip = ((row - 1) + (row - 1) // 2) % 2
    return "abba"[(column - 1 + 2 * flip) % 4]


UNIT_NETS = {"a": ("cn", "bp"), "b": ("cp", "bn")}
COLLECTOR = (-0.85, 1.01, -0.15, 2.4)
BASE = (-0.85, -2.45, -0.15, -1.02)
BASE_VIA = (-0.85, -2.45, -0.15, -1.3)
EMITTER = (-0.925, -0.785, 0.925, 0.77)


class Unit:
    def __init__(self, row, column):
        self.x = column * PITCH_X
        self.y = row_origin(row)
        self.turned = row % 2 == 1
        self.kind = unit_kind(row, column)

    def rect(self, x0, y0, x1, y1):
        if self.turned:
            return (self.x - x1, self.y - y1, self.x - x0, self.y - y0)
        return (self.x + x0, self.y + y0, self.x + x1, self.y + y1)

    def box(self, layer, *rect):
        box(layer, *self.rect(*rect))

    def cuts(self, name, *rect):
        sheet.cuts(name, *self.rect(*rect))

    def draw(self):
        sheet.place("npn13G2", {"Nx": 1}, self.x, self.y, rotation=2 if self.turned else 0)

        # Contact the substrate ring on both sides
        for side in (-2.9, 2.9):
            for k in range(16):
                yc = -2.9 + 0.4 * k
                self.box("cont", side - 0.08, yc - 0.08, side + 0.08, yc + 0.08)

        if self.kind == "dummy":
            # Tie collector, base and emitter to the ring
            self.box("m1", -3.1, 1.01, -0.925, 1.25)
            self.box("m1", -3.1, -1.26, -0.975, -1.02)
            self.box("m2", -3.1, -0.3, -0.925, 0.3)
            self.cuts("via1", -3.1, -0.3, -2.7, 0.3)
            return

        # Take the emitter up to the row's tail rail
        self.cuts("via2", *EMITTER)

        # Widen the collector and base bars for their via1
        self.box("m1", *COLLECTOR)
        self.cuts("via1", *COLLECTOR)
        self.box("m1", *BASE)
        self.cuts("via1", *BASE_VIA)

    def collector(self):
        """Stub x range and the y where it starts, toward the collector channel."""
        x0, y0, x1, y1 = self.rect(*COLLECTOR)
        return x0, x1, (y0 if self.turned else y1)

    def base(self):
        x0, y0, x1, y1 = self.rect(*BASE_VIA)
        return x0, x1, (y1 if self.turned else y0)


units = [[Unit(row, column) for column in range(COLUMNS)] for row in range(ROWS)]
for row in units:
    for unit in row:
        unit.draw()

array_left = -PITCH_X / 2
array_right = (COLUMNS - 1) * PITCH_X + PITCH_X / 2
array_bottom = row_origin(0) - 3.33
array_top = row_origin(ROWS - 1) + 3.33

# Tail rails along the active rows
for row in range(1, ROWS - 1):
    y = row_origin(row)
    low, high = (-0.77, 0.785) if row % 2 else (-0.785, 0.77)
    box("m3", array_left, y + low, array_right, y + high)

# Collector and base channels between the rows
# The track order alternates from channel to channel, so both nets sit as often next to each row.
array_channels = []
for row in range(0, ROWS - 1):
    y = row_origin(row)
    if row % 2 == 0:
        nets = ["cn", "cp"] if (row // 2) % 2 == 0 else ["cp", "cn"]
        rows = {nets[0]: (y + 2.58, y + 3.58), nets[1]: (y + 4.58, y + 5.58)}
        pick = "collector"
    else:
        nets = ["bp", "bn"] if (row // 2) % 2 == 0 else ["bn", "bp"]
        rows = {nets[0]: (y + 2.1, y + 3.1), nets[1]: (y + 4.1, y + 5.1)}
        pick = "base"
    channel = Channel(y, [], rows)
    channel.kind = pick
    array_channels.append(channel)
    channel.reach(nets[0], array_left, array_right)
    channel.reach(nets[1], array_left, array_right)
    for neighbour in (row, row + 1):
        for unit in units[neighbour]:
            if unit.kind == "dummy":
                continue
            collector, base = UNIT_NETS[unit.kind]
            x0, x1, start = getattr(unit, pick)()
            channel.stub(collector if pick == "collector" else base, x0, x1, start)

# Substrate straps on M1 between the columns, joined above and below the array
VSS_BAR = 1.0
for b in range(-1, COLUMNS):
    x = boundary_x(b)
    box("m1", x - 0.9, array_bottom - 0.6 - VSS_BAR, x + 0.9, array_top + 0.6 + VSS_BAR)
bottom_bar = (array_left - 1.0, array_bottom - 0.6 - VSS_BAR, array_right + 1.0, array_bottom - 0.6)
top_bar = (array_left - 1.0, array_top + 0.6, array_right + 1.0, array_top + 0.6 + VSS_BAR)
box("m1", *bottom_bar)
box("m1", *top_bar)


# MOS helpers
def strips_of(cell):
    return [(b[0] + b[2]) / 2 for b in sheet.outline(cell, "m1")]


def gates_of(cell):
    return [(b[0], b[2]) for b in sheet.outline(cell, "gatpoly")]


def mos(kind, finger, length, ng, x, y):
    params = {"w": um(finger * ng), "l": um(length), "ng": str(ng)}
    cell = sheet.place(kind, params, x, y)
    strips = [x + s for s in strips_of(cell)]
    gates = [(x + g0, x + g1) for g0, g1 in gates_of(cell)]
    for s in strips:
        box("m1", s - 0.145, y, s + 0.145, y + finger)
    return cell, strips, gates


def strip_column(s, y, finger):
    return (s - 0.145, y + 0.1, s + 0.145, y + finger - 0.1)


def gate_bar(gates, strips, y, finger, side, reach=0.9):
    """Join the gates on poly above or below the channel, and return the M1 bar and its two end taps."""
    if side == "top":
        poly = (y + finger + 0.17, y + finger + 0.62)
        metal = (y + finger + 0.28, y + finger + 0.52)
    else:
        poly = (y - 0.62, y - 0.17)
        metal = (y - 0.52, y - 0.28)
    box("gatpoly", gates[0][0], poly[0], gates[-1][1], poly[1])
    for g0, g1 in gates:
        middle = (g0 + g1) / 2
        box("cont", middle - 0.08, poly[0] + 0.15, middle + 0.08, poly[0] + 0.31)
    left, right = strips[0] - reach, strips[-1] + reach
    box("m1", left - 0.2, metal[0], right + 0.2, metal[1])
    taps = []
    for x in (left, right):
        taps.append((x - 0.145, x + 0.145, metal))
    return metal, taps


def tie(kind, x0, x1, y):
    """A 1 um substrate or well tie strip from x0 to x1 at y, with its M1."""
    sheet.place(kind, {"w": um(x1 - x0), "l": "1u"}, x0, y)
    return (x0 + 0.08, y + 0.08, x1 - 0.08, y + 0.92)


# Channel below the array
low_nets = ["vss", "vnb", "vnt", "outn", "outp", "cp", "cn", "vdda", "tail"]
low = Channel(bottom_bar[1] - 0.6 - sum(width_of(n) + TRACK_GAP for n in low_nets) - TRACK_GAP, low_nets)

# Channel above the array: the bases, where the source drains land
upper_base = Channel(top_bar[3] + 0.6, ["bp", "bn"])

# Follower sources
# Pieces of two fingers in the pattern p n n p share one well on vdda.
src_probe = sheet.place("pmos", {"w": um(SRC_FINGER * SRC_PIECE_NG), "l": um(SRC_L), "ng": str(SRC_PIECE_NG)})
src_width = src_probe.dbbox().width() - 0.62
src_pitch = src_width + 2.6
src_y = upper_base.top + 1.5
src_x0 = CENTRE - (4 * src_pitch - 2.6) / 2
src_pieces = []
for i, side in enumerate("pnnp"):
    x = src_x0 + i * src_pitch
    cell, strips, gates = mos("pmos", SRC_FINGER, SRC_L, SRC_PIECE_NG, x, src_y)
    src_pieces.append((side, strips, gates))

# Channel between the sources and the followers
src_gate_top = src_y + SRC_FINGER + 0.62
src_tie_y = src_gate_top + 0.6
src_tie = tie("ntap1", src_x0 - 1.0, src_x0 + 4 * src_pitch - 2.6 + 1.0, src_tie_y)
box("nwell", src_x0 - 1.3, src_y - 0.6, src_x0 + 4 * src_pitch - 2.6 + 1.3, src_tie_y + 1.24)
mid = Channel(src_tie_y + 1.24 + 0.6, ["vdda", "vpb", "bp", "bn"])

for side, strips, gates in src_pieces:
    bias_net = "bp" if side == "p" else "bn"
    for k, s in enumerate(strips):
        x0, x1 = s - 0.145, s + 0.145
        if k % 2:
            upper_base.stub(bias_net, x0, x1, src_y + 0.1, strip_column(s, src_y, SRC_FINGER))
        else:
            sheet.cuts("via1", x0, src_tie[1], x1, src_tie[3])
            mid.stub("vdda", x0, x1, src_y + SRC_FINGER - 0.1, strip_column(s, src_y, SRC_FINGER))
    _, taps = gate_bar(gates, strips, src_y, SRC_FINGER, "top")
    for x0, x1, (m0, m1) in taps:
        mid.stub("vpb", x0, x1, m0, (x0, m0, x1, m1))

# Followers, each half in its own well tied to its source
fol_probe = sheet.place("pmos", {"w": um(FOL_FINGER * FOL_PIECE_NG), "l": um(FOL_L), "ng": str(FOL_PIECE_NG)})
fol_width = fol_probe.dbbox().width() - 0.62
WELL_GAP = 3.0
fol_pitch = fol_width + 2.6 + WELL_GAP
fol_y = mid.top + 2.6
fol_x0 = CENTRE - (4 * fol_pitch - WELL_GAP) / 2 + 1.3
fol_pieces = []
for i, side in enumerate("pnnp"):
    x = fol_x0 + i * fol_pitch
    cell, strips, gates = mos("pmos", FOL_FINGER, FOL_L, FOL_PIECE_NG, x, fol_y)
    well_tie = tie("ntap1", x - 0.5, x + fol_width + 0.5, fol_y - 2.0)
    box("nwell", x - 1.3, fol_y - 2.3, x + fol_width + 1.3, fol_y + FOL_FINGER + 0.7)
    fol_pieces.append((side, strips, gates, well_tie))

top_gate = fol_y + FOL_FINGER + 0.62
drains = Channel(top_gate + 0.6, ["inp", "dp", "dn", "inn"])
for side, strips, gates, well_tie in fol_pieces:
    source_net, drain_net, gate_net = ("bp", "dp", "inp") if side == "p" else ("bn", "dn", "inn")
    for k, s in enumerate(strips):
        x0, x1 = s - 0.145, s + 0.145
        if k % 2:
            drains.stub(drain_net, x0, x1, fol_y + FOL_FINGER - 0.1, strip_column(s, fol_y, FOL_FINGER))
        else:
            sheet.cuts("via1", x0, well_tie[1], x1, well_tie[3])
            mid.stub(source_net, x0, x1, fol_y + 0.1, strip_column(s, fol_y, FOL_FINGER))
    _, taps = gate_bar(gates, strips, fol_y, FOL_FINGER, "top")
    for x0, x1, (m0, m1) in taps:
        drains.stub(gate_net, x0, x1, m0, (x0, m0, x1, m1))

# Diode sinks, p n n p, each gate tied to its drain where the drain stub crosses the gate bar
sink_probe = sheet.place("nmos", {"w": um(SINK_FINGER * SINK_PIECE_NG), "l": um(SINK_L), "ng": str(SINK_PIECE_NG)})
sink_width = sink_probe.dbbox().width()
sink_pitch = sink_width + 1.4
sink_y = drains.top + 1.4
sink_x0 = CENTRE - (4 * sink_pitch - 1.4) / 2
sink_tie_y = sink_y + SINK_FINGER + 0.8
sink_tie = tie("ptap1", sink_x0 - 1.0, sink_x0 + 4 * sink_pitch - 1.4 + 1.0, sink_tie_y)
ground = Channel(sink_tie_y + 1.6, ["vss"])
for i, side in enumerate("pnnp"):
    x = sink_x0 + i * sink_pitch
    cell, strips, gates = mos("nmos", SINK_FINGER, SINK_L, SINK_PIECE_NG, x, sink_y)
    drain_net = "dp" if side == "p" else "dn"
    metal, taps = gate_bar(gates, strips, sink_y, SINK_FINGER, "bottom", reach=0.0)
    for k, s in enumerate(strips):
        x0, x1 = s - 0.145, s + 0.145
        if k % 2:
            sheet.cuts("via1", x0, metal[0], x1, metal[1])
            drains.stub(drain_net, x0, x1, sink_y + 0.1, strip_column(s, sink_y, SINK_FINGER))
        else:
            sheet.cuts("via1", x0, sink_tie[1], x1, sink_tie[3])
            ground.stub("vss", x0, x1, sink_y + SINK_FINGER - 0.1, strip_column(s, sink_y, SINK_FINGER))

# Bottom band: shift sinks, level shift, loads and tail, all reached from the channel above
band_top = low.bottom - 1.0
tie_y = band_top - 1.0


def nmos_piece(finger, length, ng, x, drain_net, gate_net):
    y = tie_y - 0.8 - 0.62 - finger
    cell, strips, gates = mos("nmos", finger, length, ng, x, y)
    _, taps = gate_bar(gates, strips, y, finger, "top")
    tie_box = tie("ptap1", strips[0] - 1.0, strips[-1] + 1.0, tie_y)
    for k, s in enumerate(strips):
        x0, x1 = s - 0.145, s + 0.145
        if k % 2:
            low.stub(drain_net, x0, x1, y + finger - 0.1, strip_column(s, y, finger))
        else:
            sheet.cuts("via1", x0, tie_box[1], x1, tie_box[3])
            low.stub("vss", x0, x1, y + finger - 0.1, strip_column(s, y, finger))
    for x0, x1, (m0, m1) in taps:
        low.stub(gate_net, x0, x1, m0, (x0, m0, x1, m1))
    return cell


shsink_probe = sheet.place("nmos", {"w": um(SHSINK_FINGER), "l": um(SHSINK_L), "ng": "1"})
shsink_width = shsink_probe.dbbox().width()
tail_probe = sheet.place("nmos", {"w": um(TAIL_FINGER * TAIL_NG), "l": um(TAIL_L), "ng": str(TAIL_NG)})
tail_width = tail_probe.dbbox().width()

# Resistor segments, top aligned under the channel; each resistor is two segments joined at the bottom
SEGMENT_GAP = 1.6
res_top = band_top - 0.9
segments = []


def resistor(name, width, length, x, top_net, nets_joint):
    """One segment at x, its top head on top_net and its bottom head on the joint net."""
    y0 = res_top - length
    sheet.place("rppd", {"w": um(width), "l": um(length), "b": 0}, x, y0)
    head = (x + 0.02, res_top + 0.13, x + width - 0.02, res_top + 0.43)
    stub_w = min(width - 0.04, 2.0)
    middle = x + width / 2
    low.stub(top_net, middle - stub_w / 2, middle + stub_w / 2, head[1], head)
    segments.append((name, x, width, y0, nets_joint))


half_length = {"load": snap(LOAD_L / 2), "shift": snap(SHIFT_L / 2)}
half_width = {"load": LOAD_W, "shift": SHIFT_W}
order = [("shift", "p", "cp"), ("shift", "n", "cn"), ("load", "p", "vdda"), ("load", "n", "vdda")]
right_order = [("load", "n", "cn"), ("load", "p", "cp"), ("shift", "n", "outn"), ("shift", "p", "outp")]
group_width = 2 * sum(half_width[k] + SEGMENT_GAP for k, _, _ in order) + tail_width + 2 * 3.0 - SEGMENT_GAP
x = CENTRE - group_width / 2
shsink_left = x - 3.0 - 2 * shsink_width - 3.0
nmos_piece(SHSINK_FINGER, SHSINK_L, 1, shsink_left, "outp", "vnb")
nmos_piece(SHSINK_FINGER, SHSINK_L, 1, shsink_left + shsink_width + 3.0, "outn", "vnb")
for kind, side, net in order:
    resistor(kind, half_width[kind], half_length[kind], x, net, f"{kind}{side}")
    x += half_width[kind] + SEGMENT_GAP
x += 3.0 - SEGMENT_GAP
nmos_piece(TAIL_FINGER, TAIL_L, TAIL_NG, x, "tail", "vnt")
x += tail_width + 3.0
for kind, side, net in right_order:
    resistor(kind, half_width[kind], half_length[kind], x, net, f"{kind}{side}")
    x += half_width[kind] + SEGMENT_GAP
x += 3.0 - SEGMENT_GAP
nmos_piece(SHSINK_FINGER, SHSINK_L, 1, x, "outn", "vnb")
nmos_piece(SHSINK_FINGER, SHSINK_L, 1, x + shsink_width + 3.0, "outp", "vnb")

# Join the segment pairs under their bottom heads
joint_rows = {}
for kind in ("load", "shift"):
    base_y = res_top - half_length[kind] - 0.43
    for k, side in enumerate("pn"):
        y1 = base_y - 0.8 - k * (NARROW + TRACK_GAP)
        joint_rows[f"{kind}{side}"] = (y1 - NARROW, y1)
for net, (y0, y1) in joint_rows.items():
    pair = [s for s in segments if s[4] == net]
    xs = []
    for name, x, width, base, _ in pair:
        head = (x + 0.02, base - 0.43, x + width - 0.02, base - 0.13)
        stub_w = min(width - 0.04, 2.0)
        middle = x + width / 2
        sheet.cuts("via1", *head)
        box("m2", middle - stub_w / 2, y0, middle + stub_w / 2, head[3])
        sheet.cuts("via2", middle - stub_w / 2, y0, middle + stub_w / 2, y1)
        xs += [middle - stub_w / 2, middle + stub_w / 2]
    box("m3", min(xs), y0, max(xs), y1)
band_bottom = min(y0 for y0, _ in joint_rows.values()) - 1.0

# Capacitors: collector, bypass, bypass, collector
cap_y = band_bottom - 2.0 - CAP_SIDE - 0.6
bypass_p = boundary_x(VERTICALS["cp"][0]) + 3.0
bypass_n = 2 * CENTRE - bypass_p - CAP_SIDE
caps = {"collp": bypass_p - 48.0, "bypassp": bypass_p, "bypassn": bypass_n, "colln": bypass_n + 48.0}
for name, x in caps.items():
    sheet.place("cmim", {"w": um(CAP_SIDE), "l": um(CAP_SIDE)}, x, cap_y)


def top_cuts(x0, y0, x1, y1):
    """TopVia1 cuts centred in a zone at least 0.42 um inside its edges, under TopMetal1 over the whole zone."""
    count_x = int((x1 - x0 - 1.26) / 0.84) + 1
    count_y = int((y1 - y0 - 1.26) / 0.84) + 1
    left = (x0 + x1) / 2 - ((count_x - 1) * 0.84 + 0.42) / 2
    bottom = (y0 + y1) / 2 - ((count_y - 1) * 0.84 + 0.42) / 2
    for i in range(count_x):
        for j in range(count_y):
            cx, cy = left + i * 0.84, bottom + j * 0.84
            box("topvia1", cx, cy, cx + 0.42, cy + 0.42)


cap_top = cap_y + CAP_SIDE + 0.6
cap_drops = []
for side in (1, -1):
    collector_net, out_net = ("cp", "outp") if side == 1 else ("cn", "outn")

    def mirror(x0, x1):
        return (x0, x1) if side == 1 else (2 * CENTRE - x1, 2 * CENTRE - x0)

    # Collector node: a tab on the bypass bottom plate, bridged on TopMetal1 to the collector cap's top plate
    tab = mirror(bypass_p - 5.0, bypass_p - 0.6)
    box("m5", tab[0], cap_y - 0.6, tab[1], cap_top)
    via_zone = mirror(bypass_p - 4.9, bypass_p - 1.4)
    top_cuts(via_zone[0], cap_y + 1.0, via_zone[1], cap_y + 28.0)
    plate = mirror(caps["collp"] + 30.0, bypass_p - 1.4)
    box("topmetal1", plate[0], cap_y + 1.0, plate[1], cap_y + 28.0)
    drop = boundary_x(VERTICALS[collector_net][0 if side == 1 else 1])
    sheet.cuts("via4", drop - 0.8, cap_y + 31.0, drop + 0.8, cap_top - 1.0)
    cap_drops.append((collector_net, drop, cap_y + 31.0))

    # Output node: an island beside the bypass cap, reached from its top plate
    island = mirror(bypass_p + CAP_SIDE + 1.6, bypass_p + CAP_SIDE + 4.6)
    box("m5", island[0], cap_y + 1.0, island[1], cap_top)
    top_cuts(island[0], cap_y + 1.0, island[1], cap_y + 28.0)
    plate = mirror(bypass_p + 30.0, bypass_p + CAP_SIDE + 4.6)
    box("topmetal1", plate[0], cap_y + 1.0, plate[1], cap_y + 28.0)
    drop = (island[0] + island[1]) / 2
    sheet.cuts("via4", drop - 0.8, cap_y + 31.0, drop + 0.8, cap_top - 1.0)
    cap_drops.append((out_net, drop, cap_y + 31.0))

    # Ground: a tab on the collector cap's bottom plate
    tab = mirror(caps["collp"] - 5.0, caps["collp"] - 0.6)
    box("m5", tab[0], cap_y - 0.6, tab[1], cap_top)
    drop = (tab[0] + tab[1]) / 2
    sheet.cuts("via4", drop - 0.8, cap_y + 31.0, drop + 0.8, cap_top - 1.0)
    cap_drops.append(("vss", drop, cap_y + 31.0))

# Drops from the channel below the array down to the capacitors
for net, x, y in cap_drops:
    width = 1.6
    box("m4", x - width / 2, y, x + width / 2, low.rows[net][1])
    low.land(net, x - width / 2, x + width / 2)

# Array verticals
top_collector = max(ch.rows[n][1] for ch in array_channels if ch.kind == "collector" for n in ch.rows)
low_base = min(ch.rows[n][0] for ch in array_channels if ch.kind == "base" for n in ch.rows)
for net, places in VERTICALS.items():
    for b in places:
        x = boundary_x(b)
        if net in ("cp", "cn"):
            span = (low.rows[net][0], top_collector)
        elif net == "tail":
            span = (low.rows[net][0], row_origin(ROWS - 2) + 0.785)
        elif net in ("bp", "bn"):
            span = (low_base, mid.rows[net][1])
        elif net == "vdda":
            span = (low.rows[net][0], mid.rows[net][1])
        else:
            span = (low.rows[net][0], ground.rows[net][1])
        box("m4", x - VERTICAL_W / 2, span[0], x + VERTICAL_W / 2, span[1])
        for channel in array_channels + [low, upper_base, mid, drains, ground]:
            if net in channel.rows and span[0] <= channel.rows[net][0] and channel.rows[net][1] <= span[1]:
                channel.land(net, x - VERTICAL_W / 2, x + VERTICAL_W / 2)
        if net == "tail":
            for row in range(1, ROWS - 1):
                y = row_origin(row)
                sheet.cuts("via3", x - VERTICAL_W / 2, y - 0.77, x + VERTICAL_W / 2, y + 0.77)
        if net == "vss":
            for bar in (bottom_bar, top_bar):
                sheet.stack("m1", "m4", x - VERTICAL_W / 2, bar[1], x + VERTICAL_W / 2, bar[3])

for channel in array_channels + [low, upper_base, mid, drains, ground]:
    channel.draw()

# Ports on the channel tracks, and vddl on a pad of its own, since nothing in the block draws from it
ports = {"inp": drains, "inn": drains, "vpb": mid, "vdda": mid, "vss": ground,
         "outp": low, "outn": low, "vnb": low, "vnt": low}
for net, channel in ports.items():
    x0, x1 = channel.span[net]
    y0, y1 = channel.rows[net]
    sheet.label(net, "m3", (x0 + x1) / 2, (y0 + y1) / 2)
pad = (array_right + 12.0, low.rows["vss"][0], array_right + 14.0, low.rows["vss"][0] + 2.0)
box("m3", *pad)
sheet.label("vddl", "m3", (pad[0] + pad[2]) / 2, (pad[1] + pad[3]) / 2)

sheet.write(OUTPUT)
