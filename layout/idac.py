# Trim DAC layout
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from shapes import Sheet, um  # noqa: E402

# Device sizes, after circuits/idac.spice
BITS = 6
UNIT_W, UNIT_L = 0.4, 15.0
STEER_W = [0.3, 0.3, 0.3, 0.6, 1.2, 2.4]
STEER_L = 0.5
CLAMP_W, CLAMP_L = 0.3, 0.5
DRIVER_PW, DRIVER_NW, DRIVER_L = 0.6, 0.3, 0.13
FILTER_W, FILTER_L = 0.5, 38.0
CAP_SIDE = 3.0

# Floorplan, um
ROW_PITCH = 0.8
DUMMIES = 2
BAND = 9.0
LINE_X0, LINE_PITCH, LINE_W = 16.3, 1.0, 0.5
STEER_X = 26.9
IM_X, IR_X = 26.43, 29.43
CLAMP_X = 30.0
VSS_SHIELD = (23.16, 23.96)
VSS_TRUNK = (31.9, 32.7)
INVERTER_X = {"dt": 33.5, "db": 35.3}
VDDL_TRUNK = (36.8, 37.6)
CAP_X = 38.1
PAD_X = 43.2
FILTER_X = 44.5
STRAP = (-2.0, -1.0)
PTAP_X = -1.6

CUT = 0.19
CUT_PITCH = 0.48

OUTPUT = "build/gds/idac.gds"

sheet = Sheet("idac")
box = sheet.box


def via(name, x, y, columns=1, rows=1):
    """An array of cuts centred on x, y at the cut pitch, without its metals."""
    for i in range(columns):
        for j in range(rows):
            cx = x + (i - (columns - 1) / 2) * CUT_PITCH
            cy = y + (j - (rows - 1) / 2) * CUT_PITCH
            box(name, cx - CUT / 2, cy - CUT / 2, cx + CUT / 2, cy + CUT / 2)


def cut_count(span):
    return max(1, int((span - CUT - 0.02) / CUT_PITCH + 1e-9) + 1)


def line_x(index):
    return LINE_X0 + index * LINE_PITCH + LINE_W / 2


# Common-centroid order of the units
# The centre row holds bit 0, and the pair of rows at distance d from it goes to bit 5 less the number of
# trailing zeros of d, so every group sits symmetric about the centre and spread over the whole column.
def centroid_pattern():
    half = 2 ** (BITS - 1) - 1
    pattern = [None] * (2 * half + 1)
    pattern[half] = 0
    for distance in range(1, half + 1):
        zeros = (distance & -distance).bit_length() - 1
        pattern[half - distance] = pattern[half + distance] = BITS - 1 - zeros
    return pattern


pattern = [None] * DUMMIES + centroid_pattern() + [None] * DUMMIES
rows = len(pattern)
top_row = (rows - 1) * ROW_PITCH

# Unit column
# One poly band gates every unit, so vnbf needs one contact row at the top. Dummies at both ends have source
# and drain on vss.
lines = {"vss": 0}
lines.update({f"s{k}": k + 1 for k in range(BITS)})
reach = {}
for row, bit in enumerate(pattern):
    y = row * ROW_PITCH
    sheet.place("nmos", {"w": um(UNIT_W), "l": um(UNIT_L), "ng": "1"}, 0.0, y)
    box("m1", PTAP_X + 0.92, y, 0.23, y + UNIT_W)
    net = "vss" if bit is None else f"s{bit}"
    x = line_x(lines[net])
    box("m1", 15.45, y, x + LINE_W / 2, y + UNIT_W)
    via("via1", x, y + UNIT_W / 2)
    reach.setdefault(net, []).append(y + UNIT_W / 2)

poly_top = top_row + UNIT_W + 1.1
box("gatpoly", 0.34, -0.18, 0.34 + UNIT_L, poly_top)
contact_y = top_row + UNIT_W + 0.7
for i in range(int((UNIT_L - 0.4) / 0.4) + 1):
    x = 0.34 + 0.2 + i * 0.4
    box("cont", x, contact_y - 0.08, x + 0.16, contact_y + 0.08)
box("m1", 0.34, contact_y - 0.15, 0.34 + UNIT_L, contact_y + 0.15)

# Tie the column's substrate on the left, down to the strap
sheet.place("ptap1", {"w": "1u", "l": um(top_row + UNIT_W - STRAP[0])}, PTAP_X, STRAP[0])

# Gate line filter above the column
filter_y = top_row + UNIT_W + 2.4
sheet.place("rppd", {"w": um(FILTER_W), "l": um(FILTER_L), "b": 0}, 0.8, filter_y, rotation=3)
box("m1", 0.8 - 0.43, contact_y - 0.15, 0.8 - 0.13, filter_y - 0.02)
vnb_x = 0.8 + FILTER_L + 0.28
sheet.cuts("via1", vnb_x - 0.23, filter_y - FILTER_W + 0.02, vnb_x + 0.23, filter_y - 0.02)
sheet.label("vnb", "m2", vnb_x, filter_y - FILTER_W / 2)


# Steering pair, clamp and drivers of one bit
def bit_band(k):
    base = k * BAND
    width = STEER_W[k]
    ys = base + 3.0
    middle = ys + width / 2
    cuts = cut_count(width)
    x_main, x_rep = STEER_X, STEER_X + 0.88

    # Steering pair sharing its common source
    sheet.place("nmos", {"w": um(width), "l": um(STEER_L), "ng": "1"}, x_main, ys)
    sheet.place("nmos", {"w": um(width), "l": um(STEER_L), "ng": "1"}, x_rep, ys)

    # Land the drains on im and ir, mirror images about the common source
    box("m1", IM_X - LINE_W / 2, ys, x_main + 0.23, ys + width)
    box("m1", x_rep + 0.95, ys, IR_X + LINE_W / 2, ys + width)
    via("via1", IM_X, middle, rows=cuts)
    via("via1", IR_X, middle, rows=cuts)

    # Take the common source up to its M3 line
    line_width = 0.3 if width < 0.6 else min(width, 1.0)
    via2_rows = cut_count(line_width)
    source_x = x_main + 1.03
    box("m1", source_x - 0.145, min(ys, middle - 0.18), source_x + 0.145, max(ys + width, middle + 0.18))
    box("m2", source_x - 0.2, min(ys, middle - 0.2), source_x + 0.2, max(ys + width, middle + 0.2))
    via("via1", source_x, middle, rows=cuts)
    via("via2", source_x, middle, rows=via2_rows)

    # Gate pads, dt above the main device and db below the replica's
    dt_y, db_y = ys + width + 0.5, ys - 0.5
    for x, y, poly in ((x_main, dt_y, (ys + width, dt_y + 0.2)), (x_rep, db_y, (db_y - 0.2, ys))):
        box("gatpoly", x + 0.34, poly[0], x + 0.84, poly[1])
        box("cont", x + 0.51, y - 0.08, x + 0.67, y + 0.08)
        box("m1", x + 0.34, y - 0.15, x + 0.84, y + 0.15)
        box("m2", x + 0.39, y - 0.2, x + 0.79, y + 0.2)
        via("via1", x + 0.59, y)
        via("via2", x + 0.59, y)

    # Clamp from the common source to ir, its gate tied to its drain
    yc = middle - CLAMP_W / 2
    sheet.place("nmos", {"w": um(CLAMP_W), "l": um(CLAMP_L), "ng": "1"}, CLAMP_X, yc)
    box("m1", IR_X, yc, CLAMP_X + 0.23, yc + CLAMP_W)
    box("gatpoly", CLAMP_X + 0.34, yc + 0.48, CLAMP_X + 0.84, yc + 1.0)
    box("cont", CLAMP_X + 0.51, yc + 0.72, CLAMP_X + 0.67, yc + 0.88)
    box("m1", CLAMP_X + 0.34, yc + 0.65, CLAMP_X + 1.175, yc + 0.95)
    box("m1", CLAMP_X + 0.885, yc, CLAMP_X + 1.175, yc + 0.95)
    box("m2", CLAMP_X + 0.83, middle - 0.2, CLAMP_X + 1.23, middle + 0.2)
    via("via1", CLAMP_X + 1.03, middle)
    via("via2", CLAMP_X + 1.03, middle)

    # Common-source line on M3 from the unit column's line to the clamp
    line = line_x(lines[f"s{k}"])
    box("m3", line - LINE_W / 2, middle - line_width / 2, CLAMP_X + 1.23, middle + line_width / 2)
    via("via2", line, middle, rows=via2_rows)
    reach[f"s{k}"].append(middle - line_width / 2)
    reach[f"s{k}"].append(middle + line_width / 2)

    # Two inverters from dr to db and db to dt; each source strip is on the right, its drain on the left
    for net, x in INVERTER_X.items():
        sheet.place("nmos", {"w": um(DRIVER_NW), "l": um(DRIVER_L), "ng": "1"}, x, base + 1.8)
        sheet.place("pmos", {"w": um(DRIVER_PW), "l": um(DRIVER_L), "ng": "1"}, x, base + 3.6)
        box("gatpoly", x + 0.34, base + 2.28, x + 0.47, base + 3.42)
        box("gatpoly", x + 0.34, base + 2.6, x + 1.0, base + 2.9)
        box("cont", x + 0.77, base + 2.67, x + 0.93, base + 2.83)
        box("m1", x + 0.65, base + 2.6, x + 1.05, base + 2.9)
        box("m1", x + 0.07, base + 1.8, x + 0.23, base + 4.2)
        box("m1", x + 0.58, base + 0.8, x + 0.74, base + 2.1)
        box("m1", x + 0.58, base + 3.6, x + 0.74, base + 5.3)
    x_dt, x_db = INVERTER_X["dt"], INVERTER_X["db"]
    box("m1", x_dt + 0.65, base + 2.6, x_db + 0.23, base + 2.9)

    # Bring db and dt to the steering gates on M3
    box("m1", x_db + 0.005, db_y - 0.15, x_db + 0.295, db_y + 0.15)
    box("m2", x_db - 0.05, db_y - 0.2, x_db + 0.35, db_y + 0.2)
    via("via1", x_db + 0.15, db_y)
    via("via2", x_db + 0.15, db_y)
    box("m3", x_rep + 0.39, db_y - 0.15, x_db + 0.35, db_y + 0.15)
    tap_y = base + 3.15
    box("m1", x_dt + 0.005, tap_y - 0.15, x_dt + 0.295, tap_y + 0.15)
    box("m2", x_dt - 0.05, tap_y - 0.2, x_dt + 0.35, dt_y + 0.2)
    via("via1", x_dt + 0.15, tap_y)
    via("via2", x_dt + 0.15, dt_y)
    box("m3", x_main + 0.39, dt_y - 0.15, x_dt + 0.35, dt_y + 0.15)

    # Rails: vss on a substrate tap below, vddl on a well tap above
    sheet.place("ptap1", {"w": um(CAP_X + 1.3 - VSS_TRUNK[0]), "l": "1u"}, VSS_TRUNK[0], base + 0.3)
    sheet.cuts("via1", VSS_TRUNK[0], base + 0.35, VSS_TRUNK[1], base + 1.25)
    well_x = INVERTER_X["dt"] - 0.5
    sheet.place("ntap1", {"w": um(VDDL_TRUNK[0] - 0.2 - well_x), "l": "1u"}, well_x, base + 5.0)
    box("nwell", well_x - 0.24, base + 3.2, VDDL_TRUNK[0] - 0.2 + 0.24, base + 6.24)
    box("m1", VDDL_TRUNK[0] - 0.5, base + 5.03, VDDL_TRUNK[1], base + 5.97)
    sheet.cuts("via1", VDDL_TRUNK[0], base + 5.05, VDDL_TRUNK[1], base + 5.95)

    # Filter capacitor, its bottom plate stacked down onto the vss rail
    sheet.place("cmim", {"w": um(CAP_SIDE), "l": um(CAP_SIDE)}, CAP_X + 0.6, base + 3.0)
    box("m5", CAP_X, base + 0.3, CAP_X + 1.2, base + 2.4)
    sheet.stack("m1", "m5", CAP_X, base + 0.35, CAP_X + 1.2, base + 1.25)

    # Top plate over TopMetal1 to a pad, stacked down to dr
    centre = base + 4.5
    box("topmetal1", CAP_X + 0.84, centre - 0.84, PAD_X + 0.84, centre + 0.84)
    box("topvia1", PAD_X - 0.21, centre - 0.21, PAD_X + 0.21, centre + 0.21)
    box("m5", PAD_X - 0.52, centre - 0.52, PAD_X + 0.52, centre + 0.52)
    sheet.stack("m1", "m5", PAD_X - 0.52, centre - 0.52, PAD_X + 0.52, centre + 0.52)
    box("m1", PAD_X - 0.52, base + 2.6, PAD_X + 0.52, centre)
    box("m1", x_db + 0.65, base + 2.6, FILTER_X - 0.13, base + 2.9)

    # Input filter resistor, d at its far end
    sheet.place("rppd", {"w": um(FILTER_W), "l": um(FILTER_L), "b": 0}, FILTER_X, base + 3.0, rotation=3)
    head = FILTER_X + FILTER_L + 0.28
    sheet.cuts("via1", head - 0.23, base + 2.52, head + 0.23, base + 2.98)
    sheet.label(f"d{k}", "m2", head, base + 2.75)
    return ys, width


bands = [bit_band(k) for k in range(BITS)]

# Unit column lines on M2
for net, index in lines.items():
    x = line_x(index)
    low, high = min(reach[net]), max(reach[net])
    if net == "vss":
        low = STRAP[0]
    box("m2", x - LINE_W / 2, low - 0.2, x + LINE_W / 2, high + 0.2)

# im and ir lines on M2, the same length
low = bands[0][0]
high = bands[-1][0] + bands[-1][1]
for net, x in (("im", IM_X), ("ir", IR_X)):
    box("m2", x - LINE_W / 2, low, x + LINE_W / 2, high)
    sheet.label(net, "m2", x, (low + high) / 2)

# Supply trunks and the vss strap along the bottom
# A vss line left of im stands at the same distance as the vss trunk right of ir, so that both inputs see the
# same neighbours and the same wire capacitance.
last = (BITS - 1) * BAND
box("m2", VSS_SHIELD[0], STRAP[0], VSS_SHIELD[1], high)
box("m2", VSS_TRUNK[0], STRAP[0], VSS_TRUNK[1], last + 1.3)
box("m2", VDDL_TRUNK[0], 5.0, VDDL_TRUNK[1], last + 6.0)
box("m1", PTAP_X, STRAP[0], VSS_TRUNK[1], STRAP[1])
box("m2", PTAP_X, STRAP[0], VSS_TRUNK[1], STRAP[1])
sheet.cuts("via1", PTAP_X, STRAP[0], VSS_TRUNK[1], STRAP[1])
sheet.label("vss", "m2", (PTAP_X + VSS_TRUNK[1]) / 2, (STRAP[0] + STRAP[1]) / 2)
sheet.label("vddl", "m2", sum(VDDL_TRUNK) / 2, (5.0 + last + 6.0) / 2)

sheet.write(OUTPUT)
