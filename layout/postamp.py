# Post-amplifier layout
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from shapes import Sheet, um  # noqa: E402

OUTPUT = "build/gds/postamp.gds"

# Device sizes, after circuits/postamp.spice
Q_NX = 2
TAIL_W, TAIL_L, TAIL_NG = 480.0, 0.5, 96
LOAD_W, LOAD_L = 4.0, 1.2

# Pair row: a dummy at each end of A B B A A B B A
# The pitch is a multiple of the cut pitch, so every unit gets the same cuts.
PATTERN = ["dummy", "a", "b", "b", "a", "a", "b", "b", "a", "dummy"]
UNIT_NETS = {"a": ("outn", "inp"), "b": ("outp", "inn")}
PITCH = 9.12
FIRST = 3.35

TRACK_GAP = 0.8
WIDTHS = {"tail": 2.0, "outp": 1.6, "outn": 1.6, "vdda": 2.0, "vss": 2.0}
NARROW = 1.0
STRAP_W = 1.6

sheet = Sheet("postamp")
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


def boundary_x(i):
    """Middle of the gap between unit i and unit i + 1."""
    return unit_x(i) + (4.95 + PITCH - 3.1) / 2


units = len(PATTERN)
centre = (unit_x(0) + unit_x(units - 1)) / 2 + 0.925
row_left, row_right = unit_x(0) - 3.35, unit_x(units - 1) + 5.2

# Tie the substrate under a vss rail along the bottom
vss_left, vss_right = row_left - 3.0, row_right + 3.0
tail_probe = sheet.place("nmos", {"w": um(TAIL_W), "l": um(TAIL_L), "ng": str(TAIL_NG)})
tail_width = tail_probe.dbbox().width()
tail_x = centre - tail_width / 2
tie_x0, tie_x1 = tail_x - 0.5, tail_x + tail_width + 0.5
sheet.place("ptap1", {"w": um(tie_x1 - tie_x0), "l": "1u"}, tie_x0, 0.0)
sheet.stack("m1", "m3", tie_x0 + 0.21, 0.08, tie_x1 - 0.21, 0.92)
vss_rail = (vss_left, 0.0, vss_right, 1.0)
box("m3", *vss_rail)

# Place the tail, sources down to the rail and drains up to the tail track
finger = TAIL_W / TAIL_NG
tail_y = 1.6
sheet.place("nmos", {"w": um(TAIL_W), "l": um(TAIL_L), "ng": str(TAIL_NG)}, tail_x, tail_y)
strips = [tail_x + (b[0] + b[2]) / 2 for b in sheet.outline(tail_probe, "m1")]
gates = [(tail_x + b[0], tail_x + b[2]) for b in sheet.outline(tail_probe, "gatpoly")]
for s in strips:
    box("m1", s - 0.145, tail_y, s + 0.145, tail_y + finger)

# Join the gates above the channel
poly = (tail_y + finger + 0.17, tail_y + finger + 0.62)
gate_bar = (tail_y + finger + 0.28, tail_y + finger + 0.52)
box("gatpoly", gates[0][0], poly[0], gates[-1][1], poly[1])
for g0, g1 in gates:
    middle = (g0 + g1) / 2
    box("cont", middle - 0.08, poly[0] + 0.15, middle + 0.08, poly[0] + 0.31)
taps = [strips[0] - 0.9, strips[-1] + 0.9]
box("m1", taps[0] - 0.35, gate_bar[0], taps[1] + 0.35, gate_bar[1])

lower = Channel(poly[1] + 0.6, ["tail", "vnt"])
for k, s in enumerate(strips):
    column = (s - 0.145, tail_y + 0.1, s + 0.145, tail_y + finger - 0.1)
    if k % 2:
        lower.stub("tail", s - 0.145, s + 0.145, tail_y + 0.1, column)
    else:
        sheet.cuts("via1", *column)
        box("m2", s - 0.145, 0.5, s + 0.145, tail_y + finger - 0.1)
for x in taps:
    lower.stub("vnt", x - 0.145, x + 0.145, gate_bar[0], (x - 0.145, gate_bar[0], x + 0.145, gate_bar[1]))

# Base tracks
# inp sits next to the row and inn takes the place beside the vnt track, because inp carries out1, whose
# load sets the receiver's bandwidth, while inn sees the reference filter's large capacitor.
bases = Channel(lower.top, ["inn", "inp"])

# Place the pair row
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

    collector, base = UNIT_NETS[kind]

    # Land the emitter strap on the tail rail
    sheet.cuts("via2", x - 0.925, row_y - 0.785, x + 2.775, row_y + 0.77)

    # Widen the base bar below the ring and take it down on M2
    box("m1", x + 0.225, row_y - 5.0, x + 1.625, row_y - 1.02)
    bases.stub(base, x + 0.225, x + 1.625, row_y - 3.5, (x + 0.225, row_y - 5.0, x + 1.625, row_y - 3.5))

    # Collector bar up on M2, over the substrate bar
    sheet.cuts("via1", x - 0.925, row_y + 1.02, x + 2.775, row_y + 1.46)
    box("m2", x - 0.075, row_y + 1.02, x + 1.925, row_y + 1.46)
    collector_stubs.append((collector, x - 0.075, x + 1.925))

# Strap the substrate between the units and join the straps over the row
for i in range(units - 1):
    box("m1", unit_x(i) + 4.55, row_y - 3.05, unit_x(i + 1) - 2.7, ring_top)
bar = (row_left - 2.6, ring_top - 0.8, row_right + 2.6, ring_top)
box("m1", *bar)

# Feed the tail rail over the emitters from the tail track, on M4 between the units
first_active, last_active = 1, units - 2
rail = (boundary_x(first_active - 1) - STRAP_W / 2, row_y - 0.785, boundary_x(last_active) + STRAP_W / 2, row_y + 0.77)
box("m3", *rail)
for i in range(first_active - 1, last_active + 1):
    x = boundary_x(i)
    box("m4", x - STRAP_W / 2, lower.rows["tail"][0], x + STRAP_W / 2, rail[3])
    lower.land("tail", x - STRAP_W / 2, x + STRAP_W / 2)
    sheet.cuts("via3", x - STRAP_W / 2, rail[1], x + STRAP_W / 2, rail[3])

# Run the collector tracks, outn next to the row
collectors = Channel(ring_top + 0.2, ["outn", "outp"])
for net, x0, x1 in collector_stubs:
    collectors.stub(net, x0, x1, row_y + 1.46)

# Place the loads side by side about the centre, outn on the left
load_y = collectors.top + 0.8 + 0.43
load_x = {"outn": centre - 1.0 - LOAD_W, "outp": centre + 1.0}
supply = Channel(load_y + LOAD_L + 0.43 + 0.8 - TRACK_GAP, ["vdda"])
for net, x in load_x.items():
    sheet.place("rppd", {"w": um(LOAD_W), "l": um(LOAD_L), "b": 0}, x, load_y)
    low_head = (x + 0.02, load_y - 0.43, x + LOAD_W - 0.02, load_y - 0.13)
    high_head = (x + 0.02, load_y + LOAD_L + 0.13, x + LOAD_W - 0.02, load_y + LOAD_L + 0.43)
    collectors.stub(net, low_head[0], low_head[2], low_head[3], low_head)
    supply.stub("vdda", high_head[0], high_head[2], high_head[1], high_head)
supply.reach("vdda", row_left, row_right)

# Take the substrate bar down to the vss rail on M4 past both ends of the row
for x0, x1 in ((bar[0], bar[0] + STRAP_W), (bar[2] - STRAP_W, bar[2])):
    sheet.stack("m1", "m4", x0, bar[1], x1, bar[3])
    box("m4", x0, vss_rail[1], x1, bar[3])
    sheet.cuts("via3", x0, vss_rail[1], x1, vss_rail[3])

for channel in (lower, bases, collectors, supply):
    channel.draw()

# Label the ports on their tracks
for net, channel in (("vnt", lower), ("inp", bases), ("inn", bases), ("outp", collectors),
                     ("outn", collectors), ("vdda", supply)):
    sheet.label(net, "m3", *channel.middle(net))
sheet.label("vss", "m3", centre, 0.5)

sheet.write(OUTPUT)
