# ----------------------------------------------------------------------------
# tia_half.py: placement and wiring of the transimpedance half
# ----------------------------------------------------------------------------
from drawing import NWELL, TGO, VIA, Drawing

drawing = Drawing("tia_half")
top, rect, metal, wire = drawing.top, drawing.rect, drawing.metal, drawing.wire
stack, place, pin = drawing.stack, drawing.place, drawing.pin


# ---------------------------------------------------------------- transistors
def mos(name, x, y, length, fingers, width, columns, gate, straps, dummies=False):
    """Place one kit transistor with a gate strap on top and a metal-2 strap
    across it for each net of its source and drain columns. The kit's PCell
    draws no gate contact, so the strap is drawn here. With dummies, the end
    fingers stay off the strap and their gates are tied to the outer columns.
    Returns the gate strap's ends and each strap's ends and y."""
    pitch, first, last = drawing.transistor(name, x, y, length, fingers, width)
    if dummies:
        for centre, column in ((first + length / 2, x + 0.15), (last + length / 2, x + 0.15 + fingers * pitch)):
            metal(1, min(centre, column) - 0.13, y + width + 0.25, max(centre, column) + 0.13, y + width + 0.51)
            bridge(column, y + width, y + width + 0.38)
        first, last = first + pitch, last - pitch
    gate_left, gate_right = drawing.gate_strap(first, last, length, y + width)
    rows = {}
    for net, height in straps.items():
        xs = [x + 0.15 + index * pitch for index, column in enumerate(columns) if column == net]
        for column in xs:
            metal(1, column - 0.105, y + height - 0.155, column + 0.105, y + height + 0.155)
            rect((VIA[1], 0), column - 0.095, y + height - 0.095, column + 0.095, y + height + 0.095)
        wire(2, 0.4, (xs[0], y + height), (xs[-1], y + height))
        rows[net] = (xs[0], xs[-1], y + height)
    return (gate_left + 0.13, gate_right - 0.13, y + width + 0.38), rows


def bridge(x, y_column_top, y_strap):
    """Tie a source or drain column to the gate strap above it (diodes)."""
    metal(1, x - 0.08, y_column_top - 0.1, x + 0.08, y_strap + 0.13)


# ---------------------------------------------------------------- wells, oxide
# layer   x0       y0       x1       y1
BOXES = [
    (NWELL,   4.30,    4.80,   49.30,   39.00),   # bias row, vdd
    (NWELL,  51.80,    7.30,   86.30,   29.30),   # input pair, tail
    (NWELL,  17.30,  133.30,   62.60,  147.20),   # trim switches, vdd
    (TGO,     4.00,    4.40,   49.80,   39.40),   # bias row
    (TGO,    51.40,    6.90,   86.70,   29.70),   # input pair
    (TGO,    87.70,    7.00,  104.50,   27.00),   # mirror, second stage
    (TGO,    18.80,  119.50,   63.20,  131.20),   # NMOS switches
    (TGO,    16.90,  132.90,   63.00,  147.60),   # PMOS switches
    (TGO,    99.00,   75.00,  103.60,   87.20),   # sink
]
for layer, x0, y0, x1, y1 in BOXES:
    rect(layer, x0, y0, x1, y1)

# ---------------------------------------------------------------- taps
# cell            x        y
TAPS = [
    ("ntap",          5.00,   14.00),   # bias row well, vdd
    ("ntap_row",      7.50,    5.50),
    ("ntap_row",      7.50,   37.30),
    ("ntap",         52.50,   14.00),   # input pair well, tail
    ("ntap",         84.60,   14.00),
    ("ntap",         18.00,  139.00),   # switch well, vdd
    ("ntap_row",     19.50,  134.00),
    ("ptap_opamp",   87.00,    4.00),   # substrate, vss
    ("ptap_switch",  17.00,  118.00),
    ("ptap",        114.50,   74.00),
]
for name, x, y in TAPS:
    place(name, x, y)

# ---------------------------------------------------------------- rails
# vdd and vss run up the left edge on metal 3, vss also along the bottom
# and up the right edge.
wire(3, 1.0, (1.1, 0.5), (1.1, 145.0))
wire(3, 1.0, (2.9, 0.5), (2.9, 120.0))
wire(2, 1.0, (2.9, 2.0), (147.0, 2.0))
wire(3, 1.0, (147.0, 2.0), (147.0, 70.0))
for x in (2.9, 147.0):
    stack(x, 2.0, 2, 3)
pin(3, "vdd", 0.6, 0.0, 1.6, 1.0)
pin(3, "vss", 2.4, 0.0, 3.4, 1.0)

# ---------------------------------------------------------------- bias row
# wf 28 um, l 2 um, sources on vdd, gates on ibias
BIAS_Y = 8.0
xm8_gate, xm8 = mos("pmos_bias_1", 7.5, BIAS_Y, 2.0, 1, 28.0,
                    ["vdd", "ibias"], "ibias", {"vdd": 24.0, "ibias": 4.0})
xm5_gate, xm5 = mos("pmos_bias_4", 12.5, BIAS_Y, 2.0, 4, 28.0,
                    ["vdd", "tail"] * 2 + ["vdd"], "ibias", {"vdd": 24.0, "tail": 4.0})
xm7_gate, xm7 = mos("pmos_bias_10", 24.5, BIAS_Y, 2.0, 10, 28.0,
                    ["vdd", "out"] * 5 + ["vdd"], "ibias", {"vdd": 24.0, "out": 4.0})
# ibias gate line, xm8 as diode
wire(1, 0.26, (xm8_gate[0] - 0.13, xm8_gate[2]), (xm7_gate[1] + 0.13, xm7_gate[2]))
bridge(xm8["ibias"][0], BIAS_Y + 28.0, xm8_gate[2])
wire(1, 0.26, (xm8_gate[0], xm8_gate[2]), (xm8["ibias"][0], xm8_gate[2]))

# vdd strap and well taps
wire(2, 0.4, (1.1, 32.0), (xm7["vdd"][1], 32.0))
stack(1.1, 32.0, 2, 3)
stack(5.5, 17.5, 1, 2)
wire(2, 0.4, (5.5, 17.5), (5.5, 32.0))
wire(1, 0.4, (5.5, 14.5), (5.5, 6.0), (7.6, 6.0))
stack(7.9, 37.8, 1, 2)
wire(2, 0.4, (7.9, 37.8), (7.9, 32.0))

stack(xm8["ibias"][0], 12.0, 2, 3)
wire(3, 0.4, (xm8["ibias"][0], 12.0), (xm8["ibias"][0], 0.2))
pin(3, "ibias", xm8["ibias"][0] - 0.2, 0.0, xm8["ibias"][0] + 0.2, 1.0)

# ---------------------------------------------------------------- input pair
# ABBA of 3-finger units, wf 20 um, l 1 um, with a dummy at each end
PAIR_Y = 8.0
PAIR = [
    # cell          x      drain   gate
    ("pmos_dummy", 55.0,  None,   "tail"),
    ("pmos_pair",  58.2,  "d1",   "in"),
    ("pmos_pair",  64.2,  "d2",   "vref"),
    ("pmos_pair",  70.2,  "d2",   "vref"),
    ("pmos_pair",  76.2,  "d1",   "in"),
    ("pmos_dummy", 82.2,  None,   "tail"),
]
DRAIN_ROW = {"d1": 2.0, "d2": 6.0}
pair = []
for name, x, drain, gate in PAIR:
    if drain is None:
        strap, rows = mos(name, x, PAIR_Y, 1.0, 1, 20.0, ["tail", "tail"], gate, {"tail": 16.0})
        stack(strap[0], strap[2], 1, 2)
        wire(2, 0.4, (strap[0], strap[2]), (strap[0], PAIR_Y + 16.0))
    else:
        strap, rows = mos(name, x, PAIR_Y, 1.0, 3, 20.0, ["tail", drain] * 2, gate,
                          {"tail": 16.0, drain: DRAIN_ROW[drain]})
    pair.append((strap, rows))

# tail strap and well taps
wire(2, 0.4, (53.0, 24.0), (85.1, 24.0))
for x in (53.0, 85.1):
    stack(x, 17.5, 1, 2)
    wire(2, 0.4, (x, 17.5), (x, 24.0))
# d1 to the mirror
wire(2, 0.4, (pair[1][1]["d1"][0], 10.0), (86.5, 10.0), (86.5, 8.5), (90.03, 8.5))

# in gates (A units)
a_gates = [(pair[index][0][0] + pair[index][0][1]) / 2 for index in (1, 4)]
for x in a_gates:
    stack(x, pair[1][0][2], 1, 2)
    wire(2, 0.4, (x, pair[1][0][2]), (x, 30.5))
wire(2, 0.4, (a_gates[0], 30.5), (86.0, 30.5))

# vref gates (B units)
wire(1, 0.26, (pair[2][0][0] - 0.13, pair[2][0][2]), (pair[3][0][1] + 0.13, pair[3][0][2]))
stack(69.4, pair[2][0][2], 1, 3)
wire(3, 0.4, (69.4, pair[2][0][2]), (69.4, 0.2))
pin(3, "vref", 69.2, 0.0, 69.6, 1.0)

# tail from xm5
stack(xm5["tail"][0] + 2.38, 12.0, 2, 4)
wire(4, 0.4, (xm5["tail"][0] + 2.38, 12.0), (xm5["tail"][0] + 2.38, 24.0), (54.0, 24.0))
stack(54.0, 24.0, 2, 4)

# ---------------------------------------------------------------- mirror and second stage
NMOS_Y = 8.0
# xm3 and xm4 as ABBA between two end dummies, off with their gates on vss
mirror_gate, mirror = mos("nmos_mirror", 88.5, NMOS_Y, 1.0, 6, 4.0,
                          ["vss", "d1", "vss", "d2", "vss", "d1", "vss"], "d1",
                          {"d1": 0.5, "d2": 2.0, "vss": 3.5}, dummies=True)
bridge(90.03, NMOS_Y + 4.0, mirror_gate[2])
wire(1, 0.26, (89.95, mirror_gate[2]), (mirror_gate[0], mirror_gate[2]))

# xm6 above the mirror, in fingers of the mirror's width
XM6_Y = 21.0
xm6_gate, xm6 = mos("nmos_stage", 88.5, XM6_Y, 1.0, 10, 4.0,
                    ["vss", "out"] * 5 + ["vss"], "d2", {"vss": 3.5, "out": 0.5})

# d2 to the mirror, the xm6 gate and Rz
wire(2, 0.4, (pair[2][1]["d2"][0], 14.0), (106.5, 14.0), (106.5, 7.72))
stack(106.5, 7.72, 1, 2)
stack(92.79, 14.0, 2, 3)
wire(3, 0.4, (92.79, 14.0), (92.79, 10.0))
stack(92.79, 10.0, 2, 3)
stack(96.0, 14.0, 2, 3)
stack(96.0, xm6_gate[2], 1, 3)
wire(3, 0.4, (96.0, 14.0), (96.0, xm6_gate[2]))

# vss to the bottom rail
stack(91.41, 11.5, 2, 3)
wire(3, 0.4, (91.41, 11.5), (91.41, 2.0))
stack(91.41, 2.0, 2, 3)
wire(2, 0.4, (xm6["vss"][1], XM6_Y + 3.5), (103.8, XM6_Y + 3.5))
stack(103.8, XM6_Y + 3.5, 2, 3)
wire(3, 0.4, (103.8, XM6_Y + 3.5), (103.8, 2.0))
stack(103.8, 2.0, 2, 3)
for x in (88.0, 100.0):
    stack(x, 4.5, 1, 2)
    wire(2, 0.4, (x, 4.5), (x, 2.0))

# ---------------------------------------------------------------- output node
stack(36.55, 12.0, 2, 4)
stack(100.71, XM6_Y + 0.5, 2, 4)
wire(4, 0.6, (100.71, XM6_Y + 0.5), (100.71, 12.0))
wire(4, 0.6, (36.55, 12.0), (113.0, 12.0))
stack(85.5, 12.0, 3, 4)
wire(3, 0.4, (85.5, 12.0), (85.5, 0.2))
pin(3, "out", 85.3, 0.0, 85.7, 1.0)

# ---------------------------------------------------------------- compensation
# Rz is drawn as three 13 um strips in series from d2 to cc. A bent PCell
# takes l for each leg, so it would not read as the schematic's 39 um.
RZ = [106.0, 108.0, 110.0]
for x in RZ:
    place("rppd_rz", x, 8.0)
metal(1, 106.02, 21.03, 108.98, 21.33)
metal(1, 108.02, 7.57, 110.98, 7.87)

# Cc from cc (top plate) to out
CC_X, CC_Y, CC_SIDE = 115.0, 6.0, 27.7
CF_X, CF_Y, CF_SIDE = 118.0, 40.0, 23.0
place("cmim_cc", CC_X, CC_Y)
place("cmim_cf", CF_X, CF_Y)

metal(5, 112.5, 11.5, CC_X, 12.5)
stack(113.0, 12.0, 4, 5)
stack(110.5, 21.18, 1, 6)
wire(6, 1.64, (110.5, 21.18), (CC_X + 1.0, 21.18))

# Cf top plate (out) from a tab of the Cc bottom plate (out)
metal(5, 128.0, CC_Y + CC_SIDE, 130.0, 37.4)
rect((VIA[5], 0), 128.79, 36.79, 129.21, 37.21)
metal(6, 128.18, 36.18, 129.82, CF_Y + 1.0)

# Cf bottom plate (in)
metal(5, 115.5, 49.5, CF_X, 50.5)
stack(116.0, 50.0, 4, 5)

# ---------------------------------------------------------------- feedback resistor
# Rf is one chain of 67 unit strips in three rows, each row with a dummy at
# either end. Row 3 holds 6 base strips with the 15 trim strips between them.
PITCH, ROW_X = 3.0, 4.0
ROW_Y = {1: 62.0, 2: 82.0, 3: 102.0}
ROW_LENGTH = {1: 25, 2: 25, 3: 23}


def head(row, position, side):
    return ROW_X + PITCH * position + 1.0, ROW_Y[row] + (13.18 if side == "top" else -0.28)


# row  first  last  entry
CHAIN = [
    (1,   23,    1,  "bottom"),   # from out
    (2,    1,   23,  "bottom"),
    (3,   21,   19,  "top"),
    (3,    1,   18,  "bottom"),   # 3 base strips, then the trim strips 4 to 18
]
for row, length in ROW_LENGTH.items():
    for position in range(length):
        place("rppd_unit", ROW_X + PITCH * position, ROW_Y[row])

for row, first, last, entry in CHAIN:
    step = 1 if last > first else -1
    side = entry
    for position in range(first, last, step):
        side = "top" if side == "bottom" else "bottom"
        x, y = head(row, min(position, position + step), side)
        metal(1, x - 0.98, y - 0.15, x + PITCH + 0.98, y + 0.15)

# dummies, shorted over their body and tied to vss
for row, length in ROW_LENGTH.items():
    for position in (0, length - 1):
        x, y = ROW_X + PITCH * position, ROW_Y[row]
        metal(1, x + 0.5, y - 0.43, x + 1.5, y + 13.33)
    x, y = head(row, 0, "bottom")
    stack(x, y, 1, 2)
    wire(2, 0.4, (x, y), (2.9, y))
    stack(2.9, y, 2, 3)
for x, y in (head(1, 24, "bottom"), head(2, 24, "bottom"), head(3, 22, "bottom")):
    stack(x, y, 1, 3)
    wire(3, 0.4, (x, y), (x, 57.0))
    stack(x, 57.0, 2, 3)
wire(2, 0.4, (2.9, 57.0), (77.0, 57.0))
stack(2.9, 57.0, 2, 3)

# row ends and the hop over the trim strips
stack(*head(1, 23, "bottom"), 1, 4)
wire(4, 0.6, (82.0, 12.0), (82.0, 61.72), (74.0, 61.72))
for end in (head(1, 1, "top"), head(2, 1, "bottom")):
    stack(*end, 1, 2)
wire(2, 0.4, head(1, 1, "top"), head(2, 1, "bottom"))
for end in (head(2, 23, "top"), head(3, 21, "top")):
    stack(*end, 1, 3)
wire(3, 0.4, (74.0, 95.18), (74.0, 116.3), (68.0, 116.3), (68.0, 115.18))
for end in (head(3, 19, "bottom"), head(3, 1, "bottom")):
    stack(*end, 1, 2)
wire(2, 0.4, (62.0, 101.72), (62.0, 100.3), (8.0, 100.3), (8.0, 101.72))

# ---------------------------------------------------------------- input node
stack(*head(3, 18, "bottom"), 1, 4)
wire(4, 0.6, (59.0, 101.72), (86.0, 101.72), (86.0, 30.5))
stack(86.0, 30.5, 2, 4)
wire(4, 0.6, (86.0, 50.0), (116.0, 50.0))
wire(4, 0.6, (86.0, 70.0), (149.7, 70.0))
pin(4, "in", 149.0, 69.7, 150.0, 70.3)

# ---------------------------------------------------------------- trim switches
# Each NMOS switch sits under its PMOS partner. Metal-3 risers on the left
# (a) and right (b) of each pair come down to the taps on the top heads of
# row 3.
SWITCH_Y, SWITCH_PMOS_Y, TAP_Y = 120.0, 136.0, 117.5
# bit  x     a     b     tap of a
SWITCHES = [
    (3,  20.0, "s3", "s2", 15.5),
    (2,  35.0, "s2", "s1", 39.5),
    (1,  47.0, "s1", "s0", 51.5),
    (0,  57.0, "s0", "in", 57.5),
]
segments = {}
for bit, x, a, b, tap in SWITCHES:
    left, right, centre = x - 0.8, x + 6.1, x + 2.64
    gate, rows = mos("nmos_switch", x, SWITCH_Y, 0.45, 6, 10.0, [a, b] * 3 + [a], f"tb{bit}", {a: 7.0, b: 3.0})
    wire(2, 0.4, (left, rows[a][2]), (rows[a][0], rows[a][2]))
    wire(2, 0.4, (rows[b][1], rows[b][2]), (right, rows[b][2]))
    stack(centre, gate[2], 1, 4)
    wire(4, 0.4, (centre, gate[2]), (centre, 149.8))
    pin(4, f"tb{bit}", centre - 0.2, 149.0, centre + 0.2, 150.0)

    gate, rows = mos("pmos_switch", x + 1.66, SWITCH_PMOS_Y, 0.45, 2, 10.0, [a, b, a], f"t{bit}", {a: 7.0, b: 3.0})
    wire(2, 0.4, (left, rows[a][2]), (rows[a][0], rows[a][2]))
    wire(2, 0.4, (rows[b][1], rows[b][2]), (right, rows[b][2]))
    stack(centre, gate[2], 1, 3)
    wire(3, 0.4, (centre, gate[2]), (centre, 149.8))
    pin(3, f"t{bit}", centre - 0.2, 149.0, centre + 0.2, 150.0)

    for riser, top_y in ((left, SWITCH_PMOS_Y + 7.0), (right, SWITCH_PMOS_Y + 3.0)):
        for y in (TAP_Y, top_y - 16.0, top_y):
            stack(riser, y, 2, 3)
        wire(3, 0.4, (riser, TAP_Y), (riser, top_y))
    segments.setdefault(a, []).append(left)
    segments.setdefault(b, []).append(right)
    stack(tap, 115.18, 1, 2)
    wire(2, 0.4, (tap, 115.18), (tap, TAP_Y))
    segments[a].append(tap)
wire(3, 0.4, (59.0, 101.72), (59.0, TAP_Y))
stack(59.0, TAP_Y, 2, 3)
segments["in"].append(59.0)
for net, xs in segments.items():
    wire(2, 0.4, (min(xs), TAP_Y), (max(xs), TAP_Y))

# switch substrate and well taps
wire(1, 0.4, (2.9, 118.5), (17.2, 118.5))
stack(2.9, 118.5, 1, 3)
stack(18.5, 141.0, 1, 2)
wire(2, 0.4, (18.5, 141.0), (1.1, 141.0))
stack(1.1, 141.0, 2, 3)
wire(1, 0.4, (18.5, 139.3), (18.5, 134.5), (19.7, 134.5))

# ---------------------------------------------------------------- ambient sink
# xmk drain on in, gate pin on the right edge
SINK_X, SINK_Y = 100.0, 76.0
gate, rows = mos("nmos_sink", SINK_X, SINK_Y, 2.0, 1, 10.0, ["in", "ks"], "gate", {"in": 7.0, "ks": 3.0})
wire(2, 0.4, (98.5, 83.0), (rows["in"][0], 83.0))
stack(98.5, 83.0, 2, 4)
wire(4, 0.6, (98.5, 83.0), (98.5, 70.0))
wire(1, 0.26, (gate[1], gate[2]), (103.5, gate[2]))
stack(103.5, gate[2], 1, 2)
wire(2, 0.4, (103.5, gate[2]), (149.8, gate[2]))
pin(2, "gate", 149.0, gate[2] - 0.2, 150.0, gate[2] + 0.2)

# Rs in four series strips from ks to vss
RS = [106.0, 108.0, 110.0, 112.0]
for x in RS:
    place("rppd_rs", x, 66.0)
wire(2, 0.4, (rows["ks"][0], 79.0), (106.5, 79.0), (106.5, 65.72))
stack(106.5, 65.72, 1, 2)
metal(1, 106.02, 90.03, 108.98, 90.33)
metal(1, 108.02, 65.57, 110.98, 65.87)
metal(1, 110.02, 90.03, 112.98, 90.33)
stack(112.5, 65.72, 1, 2)
wire(2, 0.4, (112.5, 65.72), (147.0, 65.72))
stack(147.0, 65.72, 2, 3)
stack(115.0, 75.0, 1, 2)
wire(2, 0.4, (115.0, 75.0), (115.0, 65.72))

# ---------------------------------------------------------------- write
drawing.write()
