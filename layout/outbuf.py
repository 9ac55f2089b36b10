# Output buffer layout
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from shapes import Sheet, um  # noqa: E402

OUTPUT = "build/gds/outbuf.gds"

# Device sizes, after circuits/outbuf.spice
Q_NX = 2
SINK_W, SINK_L, SINK_NG = 200.0, 1.0, 20
SINK_PIECES = 2
SERIES_W, SERIES_L = 4.0, 0.55

# Follower row: a dummy at each end of A B B A A B B A
# The pitch is a multiple of the cut pitch, so every unit gets the same cuts.
PATTERN = ["dummy", "a", "b", "b", "a", "a", "b", "b", "a", "dummy"]
UNIT_NETS = {"a": ("ep", "inp"), "b": ("en", "inn")}
PITCH = 9.12
FIRST = 3.35

# Sink pieces p n n p with the series resistors between the inner pair
SINK_ORDER = ["ep", "en", "en", "ep"]
SINK_GAP = 2.4
SERIES_GAP = 2.0

TRACK_GAP = 0.8
WIDTHS = {"ep": 2.0, "en": 2.0, "vdda": 2.0, "vss": 2.0}
NARROW = 1.0
STRAP_W = 1.6
EMITTER_STRAP = (-0.375, 2.225)

sheet = Sheet("outbuf")
box = sheet.box


def width_of(net):
    return WIDTHS.get(net, NARROW)


class Channel:
    """Horizontal M3 tracks, bottom up from y in the order given."""

    def __init__(self, y, nets):
        self.rows = {}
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
        """Via3 array from an M4 strap onto the net's track."""
        y0, y1 = self.rows[net]
        sheet.cuts("via3", x0, y0, x1, y1)
        self.reach(net, x0, x1)

    def middle(self, net):
        (x0, x1), (y0, y1) = self.span[net], self.rows[net]
        return (x0 + x1) / 2, (y0 + y1) / 2

    def draw(self):
        for net, (x0, x1) in self.span.items():
            y0, y1 = self.rows[net]
            box("m3", x0, y0, x1, y1)


def unit_x(i):
    return FIRST + i * PITCH


units = len(PATTERN)
centre = (unit_x(0) + unit_x(units - 1)) / 2 + 0.925
row_left, row_right = unit_x(0) - 3.35, unit_x(units - 1) + 5.2

# Place the band of sinks and series resistors about the centre
piece_ng = SINK_NG // SINK_PIECES
finger = SINK_W / SINK_NG
piece_params = {"w": um(finger * piece_ng), "l": um(SINK_L), "ng": str(piece_ng)}
piece_probe = sheet.place("nmos", piece_params)
piece_width = piece_probe.dbbox().width()
piece_strips = [(b[0] + b[2]) / 2 for b in sheet.outline(piece_probe, "m1")]
piece_gates = [(b[0], b[2]) for b in sheet.outline(piece_probe, "gatpoly")]

series_x = {"ep": centre - SERIES_GAP / 2 - SERIES_W, "en": centre + SERIES_GAP / 2}
inner = SERIES_GAP / 2 + SERIES_W + SINK_GAP
piece_x = [centre - inner - 2 * piece_width - SINK_GAP, centre - inner - piece_width,
           centre + inner, centre + inner + piece_width + SINK_GAP]
band_left, band_right = piece_x[0], piece_x[-1] + piece_width

# Tie the substrate under a vss rail along the bottom
vss_left, vss_right = row_left - 3.0, row_right + 3.0
tie_x0, tie_x1 = band_left - 0.5, band_right + 0.5
sheet.place("ptap1", {"w": um(tie_x1 - tie_x0), "l": "1u"}, tie_x0, 0.0)
sheet.stack("m1", "m3", tie_x0 + 0.21, 0.08, tie_x1 - 0.21, 0.92)
vss_rail = (vss_left, 0.0, vss_right, 1.0)
box("m3", *vss_rail)

# Run the gate line under the sinks
gate_line = Channel(1.0, ["vnb"])
sink_y = gate_line.top + 0.9
poly = (sink_y - 0.62, sink_y - 0.17)
gate_bar = (sink_y - 0.52, sink_y - 0.28)

# Run the emitter tracks over the band
band_top = sink_y + finger
emitters = Channel(band_top + 0.2, ["ep", "en"])

# Place the sink pieces, sources down to the rail and drains up to their emitter track
for net, x in zip(SINK_ORDER, piece_x):
    sheet.place("nmos", piece_params, x, sink_y)
    strips = [x + s for s in piece_strips]
    gates = [(x + g0, x + g1) for g0, g1 in piece_gates]
    for k, s in enumerate(strips):
        column = (s - 0.145, sink_y + 0.1, s + 0.145, sink_y + finger - 0.1)
        box("m1", s - 0.145, sink_y, s + 0.145, sink_y + finger)
        if k % 2:
            emitters.stub(net, s - 0.145, s + 0.145, sink_y + 0.1, column)
        else:
            sheet.cuts("via1", *column)
            box("m2", s - 0.145, 0.5, s + 0.145, sink_y + finger - 0.1)

    # Join the gates below the channel and tap the bar at both ends
    box("gatpoly", gates[0][0], poly[0], gates[-1][1], poly[1])
    for g0, g1 in gates:
        middle = (g0 + g1) / 2
        box("cont", middle - 0.08, poly[0] + 0.15, middle + 0.08, poly[0] + 0.31)
    taps = [strips[0] - 0.9, strips[-1] + 0.9]
    box("m1", taps[0] - 0.35, gate_bar[0], taps[1] + 0.35, gate_bar[1])
    for t in taps:
        gate_line.stub("vnb", t - 0.145, t + 0.145, gate_bar[1], (t - 0.145, gate_bar[0], t + 0.145, gate_bar[1]))

# Take each series resistor's emitter end up to its track and its output end to a pad of its own
series_y = band_top - SERIES_L - 0.43
out_pads = {}
for net, port in (("ep", "outp"), ("en", "outn")):
    x = series_x[net]
    sheet.place("rppd", {"w": um(SERIES_W), "l": um(SERIES_L), "b": 0}, x, series_y)
    high_head = (x + 0.02, series_y + SERIES_L + 0.13, x + SERIES_W - 0.02, series_y + SERIES_L + 0.43)
    low_head = (x + 0.02, series_y - 0.43, x + SERIES_W - 0.02, series_y - 0.13)
    emitters.stub(net, high_head[0], high_head[2], high_head[1], high_head)
    pad = (low_head[0], low_head[1] - 2.2, low_head[2], low_head[3])
    sheet.cuts("via1", *low_head)
    box("m2", *pad)
    sheet.cuts("via2", pad[0], pad[1], pad[2], pad[1] + 1.6)
    out_pads[port] = (pad[0], pad[1], pad[2], pad[1] + 1.6)

# Base tracks
# inn runs beside en, its own follower's emitter, which moves with it, rather than beside the other side's.
bases = Channel(emitters.top, ["inn", "inp"])

# Place the follower row
row_y = bases.top + 5.0
ring_top = row_y + 4.3
collector_stubs = []
for i, kind in enumerate(PATTERN):
    x = unit_x(i)
    sheet.place("npn13G2", {"Nx": Q_NX}, x, row_y)

    # Contact the substrate ring on both sides
    for side in (x - 2.9, x + 4.75):
        for k in range(16):
            yc = row_y - 2.9 + 0.4 * k
            box("cont", side - 0.08, yc - 0.08, side + 0.08, yc + 0.08)
        box("m1", side - 0.2, row_y - 3.05, side + 0.2, ring_top)

    if kind == "dummy":
        # Tie collector, base and emitter to the ring
        box("m1", x - 3.1, row_y + 1.02, x - 0.925, row_y + 1.26)
        box("m1", x - 3.1, row_y - 1.26, x - 0.975, row_y - 1.02)
        box("m2", x - 3.1, row_y - 0.3, x - 0.925, row_y + 0.3)
        sheet.cuts("via1", x - 3.1, row_y - 0.3, x - 2.7, row_y + 0.3)
        continue

    emitter, base = UNIT_NETS[kind]

    # Take the emitter strap up to M4 and down over the base to its track
    sheet.stack("m2", "m4", x - 0.925, row_y - 0.785, x + 2.775, row_y + 0.77)
    strap = (x + EMITTER_STRAP[0], x + EMITTER_STRAP[1])
    box("m4", strap[0], emitters.rows[emitter][0], strap[1], row_y + 0.77)
    emitters.land(emitter, *strap)

    # Widen the base bar below the ring and take it down on M2
    box("m1", x + 0.225, row_y - 5.0, x + 1.625, row_y - 1.02)
    bases.stub(base, x + 0.225, x + 1.625, row_y - 3.5, (x + 0.225, row_y - 5.0, x + 1.625, row_y - 3.5))

    # Collector bar up on M2, over the substrate bar
    sheet.cuts("via1", x - 0.925, row_y + 1.02, x + 2.775, row_y + 1.46)
    box("m2", x - 0.075, row_y + 1.02, x + 1.925, row_y + 1.46)
    collector_stubs.append((x - 0.075, x + 1.925))

# Strap the substrate between the units and join the straps over the row
for i in range(units - 1):
    box("m1", unit_x(i) + 4.55, row_y - 3.05, unit_x(i + 1) - 2.7, ring_top)
bar = (row_left - 2.6, ring_top - 0.8, row_right + 2.6, ring_top)
box("m1", *bar)

# Take the collectors up to the supply track
supply = Channel(ring_top + 0.2, ["vdda"])
for x0, x1 in collector_stubs:
    supply.stub("vdda", x0, x1, row_y + 1.46)
supply.reach("vdda", row_left, row_right)

# Take the substrate bar down to the vss rail on M4 past both ends of the row
for x0, x1 in ((bar[0], bar[0] + STRAP_W), (bar[2] - STRAP_W, bar[2])):
    sheet.stack("m1", "m4", x0, bar[1], x1, bar[3])
    box("m4", x0, vss_rail[1], x1, bar[3])
    sheet.cuts("via3", x0, vss_rail[1], x1, vss_rail[3])

for channel in (gate_line, emitters, bases, supply):
    channel.draw()

# Label the ports on their tracks and the output pads
for net, channel in (("vnb", gate_line), ("inp", bases), ("inn", bases), ("vdda", supply)):
    sheet.label(net, "m3", *channel.middle(net))
for port, (x0, y0, x1, y1) in out_pads.items():
    sheet.label(port, "m3", (x0 + x1) / 2, (y0 + y1) / 2)
sheet.label("vss", "m3", centre, 0.5)

sheet.write(OUTPUT)
