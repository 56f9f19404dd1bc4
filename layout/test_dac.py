# ----------------------------------------------------------------------------
# test_dac.py: placement and wiring of the test DAC
# ----------------------------------------------------------------------------
from drawing import CONT, NWELL, POLY, TGO, VIA, Drawing

drawing = Drawing("test_dac")
rect, metal, wire, place, pin = drawing.rect, drawing.metal, drawing.wire, drawing.place, drawing.pin


def snap(value):
    return round(value / 0.005) * 0.005


# ---------------------------------------------------------------- primitives
def via(x, y, low, high):
    """Vias from metal low up to metal high at one point. The end pads are
    0.29 um (0.31 on metal 1) and land on wires; a pad between two vias
    stands alone, so it is drawn 0.5 um long in x for the minimum area."""
    for level in range(low, high + 1):
        half = 0.155 if level == 1 else 0.145
        long = 0.25 if low < level < high and level > 1 else half
        metal(level, x - long, y - half, x + long, y + half)
    for level in range(low, high):
        rect((VIA[level], 0), x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def gate_contact(x, top, lift=0.0):
    """Poly tab and contact above a finger whose active area ends at top.
    Returns the y of the contact's metal-1 pad."""
    rect(POLY, x - 0.15, top, x + 0.15, top + 0.38 + lift)
    rect(CONT, x - 0.08, top + 0.15 + lift, x + 0.08, top + 0.31 + lift)
    metal(1, x - 0.155, top + 0.075 + lift, x + 0.155, top + 0.385 + lift)
    return top + 0.23 + lift


def gate_bar(left, right, top, lift=0.0):
    """Poly bar that joins the gates of neighbouring fingers above the active area."""
    rect(POLY, left, top + 0.08, right, top + 0.38 + lift)


def column_up(x, top, to):
    """Metal-1 from a source or drain column up to a pad above the device."""
    metal(1, x - 0.08, top - 0.2, x + 0.08, to)


# ---------------------------------------------------------------- unit array
# Each array row holds a left and a right slot, mirrored about the centre
# line. A slot is one dac_pair (an outer dummy finger and the unit finger,
# sharing the vdd column) with its cascode abutted on the unit's drain, so
# that the cascode's source is the unit's drain diffusion. Labels: 4 to 0 a
# unit of that bit, r a reference finger, d a dummy (every terminal on vdd).
# Rows 0 and 43 are the ring's dummy rows; the dummy fingers at the outer
# ends of every row close the ring. The table is point-symmetric about the
# array centre, slot (k, left) against (43 - k, right), except for bit 0 and
# the spare dummy opposite it.
ARRAY = [
    "dd",                                                   # ring
    "dr", "44", "rr", "rr", "33", "rr", "r4", "4r", "rr",   # 1 to 9
    "22", "rr", "rr", "44", "rr", "rr", "33", "rr", "rr",   # 10 to 18
    "44", "rr", "01", "1d", "rr", "44", "rr", "rr", "33",   # 19 to 27
    "rr", "rr", "44", "rr", "rr", "22", "rr", "r4", "4r",   # 28 to 36
    "rr", "33", "rr", "rr", "44", "rd",                     # 37 to 42
    "dd",                                                   # ring
]
ROWS = len(ARRAY)
ROW_PITCH = 1.75
SPLIT = ROWS // 2           # the middle well tie sits below this row
TIE_GAP = 1.7               # extra pitch taken by the middle tie
Y0 = 8.5

XL = 2.0                    # left slot's dummy finger
PAIR, CASCODE = 201.06, 4.68
S = XL + PAIR - 0.30 + CASCODE                          # end of the left slot's active area

# slot geometry from the left edge of its pair
OUTER_COLUMN, VDD_COLUMN, DRAIN_COLUMN = 0.15, 100.53, 200.91
CASCODE_DRAIN = 200.76 + 4.53
DUMMY_GATE, UNIT_GATE, CASCODE_GATE = 50.34, 150.72, 200.76 + 2.34

# spine: bit lines of each side, then the clamps on the centre line
LINES = ["xr", "ib", "d0", "d1", "d2", "d3", "d4"]
LINE_PITCH = 0.7
left_line = {name: snap(S + 0.6 + LINE_PITCH * index) for index, name in enumerate(LINES)}
CLAMP_X = snap(S + 0.6 + LINE_PITCH * len(LINES))
C = snap(CLAMP_X + 1.53)
WIDTH = 2 * C


def mirror(x, side):
    return x if side == 0 else snap(2 * C - x)


def row_y(row):
    return Y0 + ROW_PITCH * row + (TIE_GAP if row >= SPLIT else 0.0)


def position(row, side):
    """Centre of the unit finger of a slot."""
    return mirror(XL + UNIT_GATE, side), row_y(row) + 0.5


# ---------------------------------------------------------------- centroids
# Linear gradients in x and y cancel in the current of code 4 (bit 2) and of
# code 28 (bits 4, 3 and 2) when those units have their centroid at the
# array centre.
def check_centroids():
    count = {label: 0 for label in "43210rd"}
    for labels in ARRAY:
        for label in labels:
            count[label] += 1
    expected = {"4": 16, "3": 8, "2": 4, "1": 2, "0": 1, "r": 50}
    for label, number in expected.items():
        if count[label] != number:
            raise ValueError(f"array holds {count[label]} of {label}, not {number}")
    for row in (0, ROWS - 1):
        if ARRAY[row] != "dd":
            raise ValueError(f"ring row {row} is not all dummies")
    centre = (C, (row_y(0) + row_y(ROWS - 1)) / 2 + 0.5)
    for bits in ("2", "432", "r"):
        slots = [position(row, side) for row, labels in enumerate(ARRAY)
                 for side, label in enumerate(labels) if label in bits]
        x = sum(p[0] for p in slots) / len(slots)
        y = sum(p[1] for p in slots) / len(slots)
        if abs(x - centre[0]) > 1e-6 or abs(y - centre[1]) > 1e-6:
            raise ValueError(f"centroid of {bits} at ({x:.4f}, {y:.4f}), "
                             f"not at the centre ({centre[0]:.4f}, {centre[1]:.4f})")


check_centroids()

# ---------------------------------------------------------------- rows
BOTTOM_TIE, MIDDLE_TIE = 6.8, 47.0
TOP_TIE = row_y(ROWS - 1) + 1.75
TRACK_Y0, TRACK_PITCH = TOP_TIE + 1.6, 0.52
TRACKS = ["ib", "vcas", "xr", "d4", "d3", "d2", "d1", "d0", "vss"]
track = {name: snap(TRACK_Y0 + TRACK_PITCH * index) for index, name in enumerate(TRACKS)}

clamp_rows = []
line_span = {}          # lowest point of every spine line, by (name, side)


def reach(name, side, y):
    key = (name, side)
    line_span[key] = min(line_span.get(key, y), y)


for row, labels in enumerate(ARRAY):
    y = row_y(row)
    top = y + 1.0
    clamps = [False, False]
    for side, label in enumerate(labels):
        m = lambda offset, side=side: mirror(XL + offset, side)
        if side == 0:
            place("dac_pair", XL, y)
            place("dac_cascode", XL + 200.76, y)
        else:
            place("dac_pair", snap(2 * C - XL - PAIR), y)
            place("dac_cascode", snap(2 * C - XL - 200.76 - CASCODE), y)
        gate_contact(m(DUMMY_GATE), top)
        gate_contact(m(UNIT_GATE), top)
        gate_contact(m(CASCODE_GATE), top)
        tab = top + 0.23

        # dummy finger's gate to the vdd column
        wire(1, 0.29, (m(DUMMY_GATE), tab), (m(VDD_COLUMN), tab))
        if label == "d":
            # the whole slot on vdd: unit gate, drain, cascode gate and drain
            wire(1, 0.29, (m(VDD_COLUMN), tab), (m(CASCODE_DRAIN), tab))
            column_up(m(DRAIN_COLUMN), top, tab)
            column_up(m(CASCODE_DRAIN), top, tab)
            continue

        via(m(UNIT_GATE), tab, 1, 2)
        via(m(CASCODE_GATE), tab, 1, 3)

        # drain of the cascode to its line, the unit's drain to its clamp
        # (or to xr for a reference finger)
        drain_line = "ib" if label == "r" else f"d{label}"
        line_x = mirror(left_line[drain_line], side)
        wire(1, 0.2, (m(CASCODE_DRAIN), y + 0.8), (line_x, y + 0.8))
        via(line_x, y + 0.8, 1, 3)
        reach(drain_line, side, y + 0.8)

        via(m(DRAIN_COLUMN), y + 0.2, 1, 2)
        if label == "r":
            target = mirror(left_line["xr"], side)
            via(target, y + 0.2, 2, 3)
            reach("xr", side, y + 0.2)
        else:
            target = mirror(CLAMP_X + 0.15, side)
            via(target, y + 0.2, 1, 2)
            clamps[side] = True
        wire(2, 0.2, (m(DRAIN_COLUMN), y + 0.2), (target, y + 0.2))

    # clamps of this row on one vdd drain, gates joined by a poly bar
    if any(clamps):
        if all(clamps):
            place("dac_clamp_pair", CLAMP_X, y)
        else:
            place("dac_clamp", CLAMP_X if clamps[0] else snap(CLAMP_X + 1.38), y)
        gate_bar(CLAMP_X + 0.34, CLAMP_X + 2.72, top)
        rect(CONT, C - 0.69 - 0.08, top + 0.15, C - 0.69 + 0.08, top + 0.31)
        metal(1, C - 0.69 - 0.155, top + 0.075, C - 0.69 + 0.155, top + 0.385)
        via(C - 0.69, top + 0.23, 1, 3)
        via(C, y + 0.5, 1, 3)
        clamp_rows.append(y)

# vdd columns of every slot, down to the bottom tie and up to the top tie
for side in (0, 1):
    for offset in (OUTER_COLUMN, VDD_COLUMN):
        x = mirror(XL + offset, side)
        wire(1, 0.2, (x, BOTTOM_TIE + 0.5), (x, TOP_TIE + 0.5))

# ---------------------------------------------------------------- ties
# Well ties below, between and above the two halves of the array, so that
# no part of a finger is more than 20 um from one (LU.a); substrate ties
# in the spine for the clamps (LU.b).
for y in (BOTTOM_TIE, MIDDLE_TIE, TOP_TIE):
    place("dac_ntap_half", XL, y)
    place("dac_ntap_half", snap(2 * C - XL - 203.44), y)
    place("dac_ptap_spine", snap(C - 5.75), y)
    via(C + 0.69, y + 0.5, 1, 3)

for side in (0, 1):
    rect(NWELL, mirror(XL - 0.62, side), 6.0, mirror(S + 0.62, side), TOP_TIE + 1.62)

# ---------------------------------------------------------------- spine lines
for (name, side), low in line_span.items():
    x = mirror(left_line[name], side)
    wire(3, 0.2, (x, low), (x, track[name]))
    via(x, track[name], 2, 3)

# unit gates and cascode gates of each half
first_row = row_y(1)
for side in (0, 1):
    x = mirror(XL + UNIT_GATE, side)
    wire(2, 0.2, (x, first_row + 1.23), (x, track["ib"]))
    x = mirror(XL + CASCODE_GATE, side)
    wire(3, 0.2, (x, first_row + 1.23), (x, track["vcas"]))
    via(x, track["vcas"], 2, 3)

# ---------------------------------------------------------------- bias stack
# xmc2 and the two halves of xmc1 in three rows under the array, each one
# multi-finger device centred on the centre line.
STACK_Y = (1.0, 2.75, 4.5)


def stack_row(cell, y, fingers, length, nets, gate_net):
    """One stack device: straps for the even and odd columns' nets and the
    gate bar, contacted above the middle column of gate_net."""
    pitch = length + 0.38
    width = fingers * pitch + 0.30
    x0 = snap(C - width / 2)
    place(cell, x0, y)
    columns = [snap(x0 + 0.15 + k * pitch) for k in range(fingers + 1)]
    for parity, net in enumerate(nets):
        height = 0.25 if net == "c1" else 0.78
        mine = columns[parity::2]
        for x in mine:
            via(x, y + height, 1, 2)
        wire(2, 0.2, (mine[0], y + height), (mine[-1], y + height))
    gate_bar(x0 + 0.34, x0 + fingers * pitch - 0.04, y + 1.0)
    parity = nets.index(gate_net)
    middle = columns[parity::2][len(columns[parity::2]) // 2]
    rect(CONT, middle - 0.08, y + 1.15, middle + 0.08, y + 1.31)
    metal(1, middle - 0.145, y + 0.8, middle + 0.145, y + 1.375)
    return x0, width


stack_row("dac_stack_c2", STACK_Y[0], 62, 4.0, ("c1", "vcas"), "vcas")
c1_left, c1_width = stack_row("dac_stack_c1", STACK_Y[1], 31, 10.0, ("vdd", "c1"), "c1")
stack_row("dac_stack_c1", STACK_Y[2], 31, 10.0, ("vdd", "c1"), "c1")
rect(NWELL, c1_left - 0.62, STACK_Y[0] - 0.62, c1_left + c1_width + 0.62, STACK_Y[2] + 1.62)

# c1 across the three rows; vdd from the bottom tie to both xmc1 rows
for x in (snap(C - 100.0), snap(C + 100.0)):
    for y in STACK_Y:
        via(x, y + 0.25, 2, 3)
    wire(3, 0.2, (x, STACK_Y[0] + 0.25), (x, STACK_Y[2] + 0.25))
for side in (0, 1):
    x = mirror(XL + VDD_COLUMN, side)
    via(x, BOTTOM_TIE + 0.5, 1, 3)
    wire(3, 0.2, (x, BOTTOM_TIE + 0.5), (x, STACK_Y[1] + 0.78))
    for y in STACK_Y[1:]:
        via(x, y + 0.78, 2, 3)

# ---------------------------------------------------------------- spine supply and vcas
# The centre line carries vdd (clamp drains), vcas (clamp gates, xmc2) and
# vss (spine ties, dump) from the bottom edge up the whole array.
last_clamp = max(clamp_rows)
wire(3, 0.2, (C, 0.4), (C, last_clamp + 0.5))
for y in STACK_Y[1:]:
    via(C, y + 0.78, 2, 3)
wire(3, 0.2, (C - 0.69, STACK_Y[0] + 0.78), (C - 0.69, track["vcas"]))
via(C - 0.69, STACK_Y[0] + 0.78, 2, 3)
via(C - 0.69, track["vcas"], 2, 3)
wire(3, 0.2, (C + 0.69, 0.4), (C + 0.69, track["vss"]))
via(C + 0.69, track["vss"], 2, 3)

VDD_PIN, VSS_PIN = snap(C - 5.0), snap(C + 5.0)
wire(3, 0.4, (C, 0.4), (VDD_PIN, 0.4))
wire(3, 0.4, (C + 0.69, 0.4), (VSS_PIN, 0.4))
pin(3, "vdd", VDD_PIN - 1.0, 0.0, VDD_PIN + 1.0, 0.8)
pin(3, "vss", VSS_PIN - 1.0, 0.0, VSS_PIN + 1.0, 0.8)

# ---------------------------------------------------------------- top tracks
# ib and vcas run to the left edge; xr joins the two sides of the spine; the
# bit lines and vss run right to the switches and the dump.
wire(2, 0.2, (0.2, track["ib"]), (mirror(XL + UNIT_GATE, 1), track["ib"]))
wire(2, 0.2, (0.2, track["vcas"]), (mirror(XL + CASCODE_GATE, 1), track["vcas"]))
wire(2, 0.2, (left_line["xr"], track["xr"]), (mirror(left_line["xr"], 1), track["xr"]))
pin(2, "ib", 0.0, track["ib"] - 0.1, 1.0, track["ib"] + 0.1)
pin(2, "vcas", 0.0, track["vcas"] - 0.1, 1.0, track["vcas"] + 0.1)

# ---------------------------------------------------------------- switches
# One row along the top edge, right-hand end: the output pair, the enable
# pair, then each bit's bus and dump switches. S/D nets run on metal-2
# tracks inside the row; each gate goes straight up to its pin.
SWITCH_Y = snap(track["vss"] + 0.64)
HEIGHT = snap(SWITCH_Y + 3.4)
SW_TOP = SWITCH_Y + 2.0
LIFT = 0.1


def track_height(net):
    """Height of a net's metal-2 track inside the switch row."""
    if net.startswith("d") and net not in ("dump", "dm"):
        return 1.78
    return {"bus2": 0.22, "vss": 0.22, "bus": 0.74, "dm": 0.74, "dump": 1.26}[net]


# (cell, columns, gate) from left to right
SWITCHES = [
    ("dac_switch_out", ["bus2", "outa", "bus2"], "sel"),
    ("dac_switch_out", ["bus2", "outb", "bus2"], "selb"),
    ("dac_switch_out", ["bus2", "bus", "bus2"], "enb"),
    ("dac_switch_out", ["dump", "bus", "dump"], "en"),
]
for bit in (4, 3, 2, 1, 0):
    SWITCHES.append(("dac_switch", ["bus", f"d{bit}"], f"codeb{bit}"))
    SWITCHES.append(("dac_switch", [f"d{bit}", "dump"], f"code{bit}"))

DUMP_WIDTH = 2 * 3.06 + 0.6 + 1.0 + 1.0
SWITCH_GAP = 0.7
widths = [1.96 if cell == "dac_switch_out" else 1.13 for cell, _, _ in SWITCHES]
row_width = sum(widths) + SWITCH_GAP * (len(widths) - 1)
SWITCH_X = snap(WIDTH - XL - DUMP_WIDTH - 1.3 - row_width)

spans, outputs = {}, {}
x = SWITCH_X
for (cell, columns, gate), width in zip(SWITCHES, widths):
    place(cell, x, SWITCH_Y)
    xs = [snap(x + 0.15 + k * 0.83) for k in range(len(columns))]
    for column, net in zip(xs, columns):
        if net in ("outa", "outb"):
            outputs[net] = column
            continue
        via(column, SWITCH_Y + track_height(net), 1, 2)
        spans.setdefault(net, []).append(column)
    if len(columns) == 3:
        gate_bar(x + 0.34, x + 1.62, SW_TOP, LIFT)
    gate_x = snap(x + 0.565)
    contact = gate_contact(gate_x, SW_TOP, LIFT)
    via(gate_x, contact, 1, 3)
    wire(3, 0.2, (gate_x, contact), (gate_x, HEIGHT - 0.2))
    pin(3, gate, gate_x - 0.2, HEIGHT - 1.0, gate_x + 0.2, HEIGHT)
    x = snap(x + width + SWITCH_GAP)
SWITCH_END = x - SWITCH_GAP

# outputs to the left edge on metal 3, outa along the bottom of the band and
# outb along its top, 3 um apart: side by side on one pitch they coupled
# the two photodiode inputs by 56 fF. outb passes the select gates on metal 4.
OUTA_Y, OUTB_Y, OUTB_DROP = snap(track["vss"] + 0.49), snap(HEIGHT - 0.45), snap(SWITCH_X - 1.7)
via(outputs["outa"], SWITCH_Y + 1.0, 1, 3)
wire(3, 0.2, (outputs["outa"], SWITCH_Y + 1.0), (outputs["outa"], OUTA_Y), (0.1, OUTA_Y))
via(outputs["outb"], SWITCH_Y + 1.6, 1, 4)
wire(4, 0.2, (outputs["outb"], SWITCH_Y + 1.6), (OUTB_DROP, SWITCH_Y + 1.6))
via(OUTB_DROP, SWITCH_Y + 1.6, 3, 4)
wire(3, 0.2, (OUTB_DROP, SWITCH_Y + 1.6), (OUTB_DROP, OUTB_Y), (0.1, OUTB_Y))
pin(3, "outa", 0.0, OUTA_Y - 0.1, 1.0, OUTA_Y + 0.1)
pin(3, "outb", 0.0, OUTB_Y - 0.1, 1.0, OUTB_Y + 0.1)

# ---------------------------------------------------------------- dump
# xdd1 (dump, dm, dump) and xdd2 (vss, dm, vss) as two 2-finger devices
# outside the well, with a substrate tie on the right.
DUMP_X = snap(SWITCH_END + 1.3)
DUMP2_X = snap(DUMP_X + 3.06 + 0.6)
PTAP_X = snap(DUMP2_X + 3.06 + 1.0)
place("dac_dump", DUMP_X, SWITCH_Y)
place("dac_dump", DUMP2_X, SWITCH_Y)
place("dac_ptap_dump", PTAP_X, SWITCH_Y)
for x, outer, gate_net in ((DUMP_X, "dump", "dump"), (DUMP2_X, "vss", "dm")):
    columns = [snap(x + 0.15 + k * 1.38) for k in range(3)]
    for column, net in zip(columns, (outer, "dm", outer)):
        via(column, SWITCH_Y + track_height(net), 1, 2)
        spans.setdefault(net, []).append(column)
    gate_bar(x + 0.34, x + 2.72, SW_TOP, LIFT)
    contact = gate_contact(x + 0.84, SW_TOP, LIFT)
    bridge = columns[0] if gate_net == outer else columns[1]
    column_up(bridge, SW_TOP, contact + 0.145)
    wire(1, 0.29, (bridge, contact), (x + 0.84, contact))
via(PTAP_X + 0.5, SWITCH_Y + track_height("vss"), 1, 2)
spans["vss"].append(PTAP_X + 0.5)

for net, xs in spans.items():
    height = SWITCH_Y + track_height(net)
    wire(2, 0.2, (min(xs), height), (max(xs), height))

# bit lines and vss from their tracks up into the row
for net in ("d4", "d3", "d2", "d1", "d0", "vss"):
    xs = sorted(spans[net])
    x = snap(PTAP_X - 0.5) if net == "vss" else snap((xs[0] + xs[1]) / 2)
    height = SWITCH_Y + track_height(net)
    via(x, height, 2, 3)
    wire(3, 0.2, (x, track[net]), (x, height))
    via(x, track[net], 2, 3)
    start = C + 0.69 if net == "vss" else left_line[net]
    wire(2, 0.2, (start, track[net]), (x, track[net]))

# wells: the switches join the right half's well
rect(NWELL, SWITCH_X - 0.62, TOP_TIE, SWITCH_END + 0.62, SW_TOP + 0.62)
rect(TGO, 0.0, 0.0, WIDTH, HEIGHT)

# ---------------------------------------------------------------- write
print(f"test_dac: {WIDTH:.2f} x {HEIGHT:.2f} um, centre line x = {C:.2f}")
drawing.write()
