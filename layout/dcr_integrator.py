# ----------------------------------------------------------------------------
# dcr_integrator.py: placement and wiring of the DC-restore integrator
# ----------------------------------------------------------------------------
from drawing import NWELL, TGO, VIA, Drawing

drawing = Drawing("dcr_integrator")
top, rect, metal, wire = drawing.top, drawing.rect, drawing.metal, drawing.wire
stack, place, pin = drawing.stack, drawing.place, drawing.pin


def bottom_pin(name, x, y_top):
    """Metal-3 riser from a net down to its pin on the bottom edge."""
    wire(3, 0.4, (x, y_top), (x, 0.2))
    pin(3, name, x - 0.2, 0.0, x + 0.2, 1.0)


# ---------------------------------------------------------------- transistors
def mos(name, x, y, length, fingers, width, columns, straps):
    """Place one kit transistor with a gate strap on top and a metal-2 strap
    across it for each net of its source and drain columns. The kit's PCell
    draws no gate contact, so the strap is drawn here.
    Returns the gate strap's ends and y, and each strap's ends and y."""
    pitch, first, last = drawing.transistor(name, x, y, length, fingers, width)
    gate_left, gate_right = drawing.gate_strap(first, last, length, y + width)
    rows = {}
    for net, height in straps.items():
        xs = [x + 0.15 + index * pitch for index, column in enumerate(columns) if column == net]
        for column in xs:
            via1(column, y + height)
        wire(2, 0.4, (xs[0], y + height), (xs[-1], y + height))
        rows[net] = (xs[0], xs[-1], y + height)
    return (gate_left + 0.13, gate_right - 0.13, y + width + 0.38), rows


def via1(x, y):
    """Metal-1 pad and via on a source or drain column."""
    metal(1, x - 0.105, y - 0.155, x + 0.105, y + 0.155)
    rect((VIA[1], 0), x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    metal(2, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def bridge(x, y_column_top, y_strap):
    """Tie a source or drain column to the gate strap above it (diodes)."""
    metal(1, x - 0.08, y_column_top - 0.1, x + 0.08, y_strap + 0.13)


def column(x, length, index):
    return x + 0.15 + index * (length + 0.38)


def dummy(name, x, y, length, width):
    """One-finger end dummy with gate, source and drain tied by metal 1.
    Returns the point where its net is taken off."""
    gate, _ = mos(name, x, y, length, 1, width, [], {})
    left, right = column(x, length, 0), column(x, length, 1)
    for edge in (left, right):
        bridge(edge, y + width, gate[2])
    wire(1, 0.26, (left - 0.08, gate[2]), (right + 0.08, gate[2]))
    return (left + right) / 2, gate[2]


# ---------------------------------------------------------------- floorplan
# y of each row, x of each block
MIRROR_Y = {"a1": 6.0, "a2": 10.5, "b1": 15.0, "b2": 19.5}
MIRROR_X, DUMMY_LEFT, DUMMY_RIGHT = 13.68, 4.0, 82.02
BIAS_X, BIAS_Y = 4.0, 31.0
PMOS_Y = 37.0
PAIR_X = [6.0, 11.7, 17.4, 23.1, 28.8, 34.5]
PMOS_MIRROR_X = [48.0, 57.68, 75.74]
SWITCH_X = 104.0
CAP_X, CAP_Y, CAP_PITCH = 2.0, 51.0, 59.5

# metal-3 risers
X_VDD, X_VSS = 1.1, 2.9
X_TAIL, X_DS, X_DR = 4.15, 20.0, 25.0
X_SENSE, X_REF, X_IBIAS = 14.04, 22.5, 35.0
X_UP, X_OTA = 92.0, 94.0
X_VREP, X_PARKB, X_PARK, X_GATE = 97.0, 104.84, 111.0, 118.0

# ---------------------------------------------------------------- wells, oxide, taps
# layer   x0       y0       x1       y1
BOXES = [
    (NWELL,   3.00,   27.50,  113.00,   49.20),   # every PMOS, vdd
    (TGO,     2.80,   27.30,  113.20,   49.40),
    (TGO,     3.60,    5.30,  107.00,   22.80),   # every NMOS
]
for layer, x0, y0, x1, y1 in BOXES:
    rect(layer, x0, y0, x1, y1)

# cell          x        y
TAPS = [
    ("ptap_row",    4.00,    3.50),   # substrate, vss
    ("ptap_row",    4.00,   24.00),
    ("ntap_row",    4.00,   28.50),   # well, vdd
    ("ntap_row",   10.00,   47.00),
]
for name, x, y in TAPS:
    place(name, x, y)

# ---------------------------------------------------------------- rails
wire(3, 1.0, (X_VDD, 0.5), (X_VDD, 47.5))
wire(3, 1.0, (X_VSS, 0.5), (X_VSS, CAP_Y - 1.6))
pin(3, "vdd", X_VDD - 0.5, 0.0, X_VDD + 0.5, 1.0)
pin(3, "vss", X_VSS - 0.5, 0.0, X_VSS + 0.5, 1.0)

# vss along the bottom tap row
wire(2, 1.0, (X_VSS, 4.0), (104.0, 4.0))
stack(X_VSS, 4.0, 2, 3)
for x in range(8, 104, 6):
    stack(x + 0.5, 4.0, 1, 2)

# vdd across the top tap row and along the bottom one
wire(2, 0.4, (X_VDD, 47.5), (109.0, 47.5))
stack(X_VDD, 47.5, 2, 3)
for x in range(12, 110, 6):
    stack(x + 0.5, 47.5, 1, 2)
wire(1, 0.4, (X_VDD, 29.0), (4.5, 29.0))
stack(X_VDD, 29.0, 1, 3)

# ---------------------------------------------------------------- NMOS mirrors
# Both mirrors are drawn alike, two rows of eight 2 um fingers each, with an
# end dummy on either side. The last column of the second row is the drain
# of the one-finger output device (xm5, xm8).
MIRRORS = [
    # rows          diode  output  riser
    (("a1", "a2"),  "ds",  "up",   X_DS),
    (("b1", "b2"),  "dr",  "ota",  X_DR),
]
dummy_points = {"left": [], "right": []}
mirror_out = {}
for (first, second), diode, output, riser in MIRRORS:
    for row in (first, second):
        y = MIRROR_Y[row]
        last = diode if row == first else output
        gate, rows = mos("nmos_mirror", MIRROR_X, y, 8.0, 8, 2.0,
                         [diode, "vss"] * 4 + [last], {diode: 0.4, "vss": 1.6})
        bridge(rows[diode][0], y + 2.0, gate[2])
        wire(1, 0.26, (rows[diode][0] - 0.08, gate[2]), (gate[0], gate[2]))
        stack(riser, y + 0.4, 2, 3)
        wire(2, 0.4, (DUMMY_LEFT + 4.34, y + 1.6), (rows["vss"][0], y + 1.6))
        stack(DUMMY_LEFT + 4.34, y + 1.6, 2, 3)
        dummy_points["left"].append(dummy("nmos_end", DUMMY_LEFT, y, 8.0, 2.0))
        dummy_points["right"].append(dummy("nmos_end", DUMMY_RIGHT, y, 8.0, 2.0))
    y = MIRROR_Y[second] + 1.0
    x = column(MIRROR_X, 8.0, 8)
    via1(x, y)
    mirror_out[output] = (x, y)
    wire(3, 0.4, (riser, MIRROR_Y[first] + 0.4), (riser, MIRROR_Y[second] + 0.4))

for points in dummy_points.values():
    for x, y in points:
        stack(x, y, 1, 3)
    x = points[0][0]
    wire(3, 0.4, (x, 4.0), (x, 24.5))
    stack(x, 4.0, 2, 3)
    stack(x, 24.5, 1, 3)

# output devices' drains to their risers
wire(2, 0.4, mirror_out["up"], (X_UP, mirror_out["up"][1]))
stack(X_UP, mirror_out["up"][1], 2, 3)
wire(2, 0.4, mirror_out["ota"], (X_OTA, mirror_out["ota"][1]))
stack(X_OTA, mirror_out["ota"][1], 2, 3)

# ---------------------------------------------------------------- bias
# xmt is the first finger (tail), xmb the ten after it
columns = ["tail"] + ["vdd", "ibias"] * 5 + ["vdd"]
gate, bias = mos("pmos_bias", BIAS_X, BIAS_Y, 8.0, 11, 2.0, columns, {"ibias": 0.4, "vdd": 1.6})
bridge(bias["ibias"][0], BIAS_Y + 2.0, gate[2])
wire(1, 0.26, (gate[0], gate[2]), (bias["ibias"][0] + 0.08, gate[2]))
wire(2, 0.4, (X_VDD, BIAS_Y + 1.6), (bias["vdd"][0], BIAS_Y + 1.6))
stack(X_VDD, BIAS_Y + 1.6, 2, 3)
stack(X_IBIAS, BIAS_Y + 0.4, 2, 3)
bottom_pin("ibias", X_IBIAS, BIAS_Y + 0.4)
tail_x = column(BIAS_X, 8.0, 0)
via1(tail_x, BIAS_Y + 0.8)
stack(tail_x, BIAS_Y + 0.8, 2, 3)
wire(3, 0.4, (X_TAIL, BIAS_Y + 0.8), (X_TAIL, PMOS_Y + 1.0))
stack(X_TAIL, PMOS_Y + 1.0, 2, 3)

# ---------------------------------------------------------------- input pair
# ABBA of 8 um fingers, l 4 um, source left and drain right in every unit
PAIR = [None, ("ds", "sense"), ("dr", "ref"), ("dr", "ref"), ("ds", "sense"), None]
PAIR_ROW = {"tail": 1.0, "ds": 3.0, "dr": 5.0}
gates = {"sense": [], "ref": []}
drains = {"ds": [], "dr": []}
for x, unit in zip(PAIR_X, PAIR):
    if unit is None:
        point = dummy("pmos_pair", x, PMOS_Y, 4.0, 8.0)
        stack(*point, 1, 2)
        wire(2, 0.4, point, (point[0], 47.5))
        continue
    drain, gate_net = unit
    gate, rows = mos("pmos_pair", x, PMOS_Y, 4.0, 1, 8.0, ["tail", drain],
                     {"tail": PAIR_ROW["tail"], drain: PAIR_ROW[drain]})
    gates[gate_net].append(gate)
    drains[drain].append(rows[drain][0])
wire(2, 0.4, (X_TAIL, PMOS_Y + 1.0), (column(PAIR_X[4], 4.0, 0), PMOS_Y + 1.0))
for net, riser, low in (("ds", X_DS, MIRROR_Y["a2"]), ("dr", X_DR, MIRROR_Y["b2"])):
    y = PMOS_Y + PAIR_ROW[net]
    wire(2, 0.4, (min(drains[net]), y), (max(drains[net]), y))
    stack(riser, y, 2, 3)
    wire(3, 0.4, (riser, low + 0.4), (riser, y))

# sense gates over metal 2, ref gates joined on metal 1
gate_y = gates["sense"][0][2]
for gate in gates["sense"]:
    stack(gate[0], gate_y, 1, 2)
    wire(2, 0.4, (gate[0], gate_y), (gate[0], gate_y + 1.22))
wire(2, 0.4, (gates["sense"][0][0], gate_y + 1.22), (gates["sense"][1][0], gate_y + 1.22))
stack(X_SENSE, gate_y + 1.22, 2, 3)
bottom_pin("sense", X_SENSE, gate_y + 1.22)
wire(1, 0.26, (gates["ref"][0][0] - 0.13, gate_y), (gates["ref"][1][0] + 0.13, gate_y))
stack(X_REF, gate_y, 1, 3)
bottom_pin("ref", X_REF, gate_y)

# ---------------------------------------------------------------- PMOS mirror
# xm6 (diode on up) and xm7 (ota) share their source column
point = dummy("pmos_end", PMOS_MIRROR_X[0], PMOS_Y, 8.0, 8.0)
stack(*point, 1, 2)
wire(2, 0.4, point, (point[0], 47.5))
gate, rows = mos("pmos_mirror", PMOS_MIRROR_X[1], PMOS_Y, 8.0, 2, 8.0, ["up", "vdd", "ota"],
                 {"up": 1.0, "vdd": 4.0, "ota": 7.0})
bridge(rows["up"][0], PMOS_Y + 8.0, gate[2])
wire(1, 0.26, (rows["up"][0] - 0.08, gate[2]), (gate[0], gate[2]))
stack(rows["vdd"][0], PMOS_Y + 4.0, 2, 3)
wire(3, 0.4, (rows["vdd"][0], PMOS_Y + 4.0), (rows["vdd"][0], 47.5))
stack(rows["vdd"][0], 47.5, 2, 3)
wire(2, 0.4, (rows["up"][0], PMOS_Y + 1.0), (X_UP, PMOS_Y + 1.0))
stack(X_UP, PMOS_Y + 1.0, 2, 3)
wire(3, 0.4, (X_UP, mirror_out["up"][1]), (X_UP, PMOS_Y + 1.0))
wire(2, 0.4, (rows["ota"][0], PMOS_Y + 7.0), (X_OTA, PMOS_Y + 7.0))
stack(X_OTA, PMOS_Y + 7.0, 2, 3)
point = dummy("pmos_end", PMOS_MIRROR_X[2], PMOS_Y, 8.0, 8.0)
stack(*point, 1, 2)
wire(2, 0.4, point, (point[0], 47.5))

# ---------------------------------------------------------------- park switches
# xm9 and xm11 on the substrate, xm10 in the well. Each switch has ota or
# vrep on its left column and gate on its right one.
SWITCHES = [
    # cell           y      left    gate
    ("nmos_switch",   6.0,  "ota",  "parkb"),   # xm9
    ("nmos_switch",  11.0,  "vrep", "park"),    # xm11
    ("pmos_switch",  38.0,  "ota",  "park"),    # xm10
]
for name, y, left, gate_net in SWITCHES:
    gate, _ = mos(name, SWITCH_X, y, 1.0, 1, 1.0, [], {})
    via1(column(SWITCH_X, 1.0, 0), y + 0.5)
    via1(column(SWITCH_X, 1.0, 1), y + 0.5)
    wire(2, 0.4, (column(SWITCH_X, 1.0, 1), y + 0.5), (X_GATE, y + 0.5))
    stack(X_GATE, y + 0.5, 2, 3)
    riser = X_OTA if left == "ota" else X_VREP
    wire(2, 0.4, (riser, y + 0.5), (column(SWITCH_X, 1.0, 0), y + 0.5))
    stack(riser, y + 0.5, 2, 3)
    if gate_net == "parkb":
        stack(gate[0], gate[2], 1, 3)
        bottom_pin("parkb", X_PARKB, gate[2])
    else:
        wire(1, 0.26, (gate[0], gate[2]), (X_PARK, gate[2]))
        stack(X_PARK, gate[2], 1, 3)
wire(3, 0.4, (X_OTA, 6.5), (X_OTA, PMOS_Y + 7.0))
bottom_pin("vrep", X_VREP, 11.5)
bottom_pin("park", X_PARK, 39.38)

# ---------------------------------------------------------------- integrating capacitor
# C_int is one 2 x 2 array of equal cmim units. The bottom plates (vss) are
# joined on metal 5, the top plates (gate) on TopMetal1.
UNIT = 57.7
for row in range(2):
    for col in range(2):
        place("cmim_unit", CAP_X + 0.6 + col * CAP_PITCH, CAP_Y + 0.6 + row * CAP_PITCH)
span = 2 * CAP_PITCH - 0.6
metal(5, CAP_X, CAP_Y, CAP_X + span, CAP_Y + span)
for index in range(2):
    x = CAP_X + 0.6 + index * CAP_PITCH + UNIT / 2
    y = CAP_Y + 0.6 + index * CAP_PITCH + UNIT / 2
    wire(6, 4.0, (CAP_X + 0.6 + UNIT - 1.0, y), (CAP_X + 0.6 + CAP_PITCH + 1.0, y))
    wire(6, 4.0, (x, CAP_Y + 0.6 + UNIT - 1.0), (x, CAP_Y + 0.6 + CAP_PITCH + 1.0))

# gate: a TopMetal1 tab below the array, down to the switches
tab_y = CAP_Y - 1.6
wire(6, 2.0, (X_GATE, tab_y), (X_GATE, CAP_Y + 0.6 + 2.0))
stack(X_GATE, tab_y, 3, 6)
bottom_pin("gate", X_GATE, tab_y)

# vss: a metal-5 tab at the left edge down to the rail
metal(5, X_VSS - 0.5, tab_y, X_VSS + 0.5, CAP_Y)
stack(X_VSS, tab_y, 3, 5)

# ---------------------------------------------------------------- write
drawing.write()
