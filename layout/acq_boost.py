# ----------------------------------------------------------------------------
# acq_boost.py: placement and wiring of the acquisition boost
# ----------------------------------------------------------------------------
from drawing import NWELL, TGO, VIA, Drawing

drawing = Drawing("acq_boost")
rect, metal, wire = drawing.rect, drawing.metal, drawing.wire
stack, place, pin = drawing.stack, drawing.place, drawing.pin


# ---------------------------------------------------------------- primitives
class Mos:
    """One-finger kit transistor with its gate contact above it."""

    def __init__(self, name, x, y, length, width):
        drawing.transistor(name, x, y, length, 1, width)
        drawing.gate_strap(x + 0.34, x + 0.34, length, y + width)
        self.x, self.y = x, y
        self.left, self.right = x + 0.15, x + length + 0.53
        self.gate = (x + 0.34 + length / 2, y + width + 0.38)
        self.top = y + width


def via1(x, y):
    """Metal-1 pad, via and metal-2 pad on a column or stub."""
    metal(1, x - 0.105, y - 0.155, x + 0.105, y + 0.155)
    rect((VIA[1], 0), x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    metal(2, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def column(x, y0, y1):
    metal(1, x - 0.08, min(y0, y1), x + 0.08, max(y0, y1))


def riser(x, y0, y1):
    """Metal-3 run between two stacks."""
    wire(3, 0.4, (x, y0), (x, y1))


def track(y, x0, x1):
    wire(2, 0.4, (min(x0, x1), y), (max(x0, x1), y))


def tie_off(device, y_net, side="left"):
    """Short a dummy's gate, source and drain and take them to y_net on
    one column. Returns that column's x."""
    gate_y = device.gate[1]
    for x in (device.left, device.right):
        column(x, device.top - 0.1, gate_y + 0.13)
    wire(1, 0.26, (device.left - 0.08, gate_y), (device.right + 0.08, gate_y))
    x = device.left if side == "left" else device.right
    column(x, y_net, device.y + 0.5)
    return x


def mirror_x(x, width=0.0):
    """Left edge of the mirror image about the centre line of a shape of
    that width whose left edge is x."""
    return 2 * CENTRE - x - width


# ---------------------------------------------------------------- floorplan
# From the bottom edge: substrate tap, resistor bank, link channel, replica
# units with the input pair, trip and drain tracks, the PMOS mirrors, and the
# logic (NMOS row, track gap, PMOS row). Pins leave at the top edge.
HEIGHT = 96.5
CENTRE = 28.05
X_VSS, X_VDD, X_VB = 1.0, 53.0, 49.2

BANK_X, RES_Y, STRIP = 4.0, 4.0, 48.0
RD_PITCH = 0.86
BOTTOM_HEAD, TOP_HEAD = RES_Y - 0.28, RES_Y + STRIP + 0.28
PTAP_BOTTOM_Y, BOTTOM_LINK = 0.6, 2.6

# channel above the bank
LINK_1, LINK_2, VSS_TRACK, S1_TRACK, S2_TRACK = 53.3, 54.1, 54.9, 55.7, 56.5

UNIT_Y, UNIT_W = 57.7, 5.0
VB_TRACK, SENSE_TRACK, REF_TRACK = 64.0, 64.8, 65.6
PTAP_UNIT_Y = 66.4
TRACK = {"tail": 68.2, "chi": 69.0, "clo": 69.8, "pb": 70.6, "d1": 71.4}

NTAP_MIRROR_Y, MIRROR_Y = 73.0, 75.0
PTAP_LOGIC_Y, LOGIC_N_Y = 80.8, 82.8
GAP_Y0, GAP_PITCH = 86.0, 0.8
LOGIC_P_Y, NTAP_LOGIC_Y = 92.0, 94.2

# ---------------------------------------------------------------- wells, oxide, taps
# layer   x0      y0      x1      y1
BOXES = [
    (NWELL,   3.40,  72.30,  52.90,  80.00),   # PMOS mirrors, vdd
    (NWELL,   8.10,  91.30,  42.20,  95.90),   # logic PMOS, vdd
    (TGO,     1.90,  57.00,  54.00,  63.70),   # replica units and pair
    (TGO,     3.10,  72.00,  53.20,  80.30),   # PMOS mirrors
    (TGO,     3.60,  82.20,  51.60,  85.60),   # logic NMOS
    (TGO,     7.80,  91.00,  42.50,  96.20),   # logic PMOS
]
for layer, x0, y0, x1, y1 in BOXES:
    rect(layer, x0, y0, x1, y1)

# cell                 x       y
TAPS = [
    ("boost_ptap",         4.05,   PTAP_BOTTOM_Y),
    ("boost_ptap",         4.05,   PTAP_UNIT_Y),
    ("boost_ptap",         4.05,   PTAP_LOGIC_Y),
    ("boost_ntap",         4.20,   NTAP_MIRROR_Y),
    ("boost_ntap_logic",   9.00,   NTAP_LOGIC_Y),
]
for name, x, y in TAPS:
    place(name, x, y)

# ---------------------------------------------------------------- rails
# vss up the left edge, vdd up the right edge above the mirrors, both on
# metal 3 to their pins at the top edge.
riser(X_VSS, PTAP_BOTTOM_Y + 0.5, HEIGHT - 0.2)
for y in (PTAP_BOTTOM_Y, PTAP_UNIT_Y, PTAP_LOGIC_Y):
    wire(1, 0.6, (X_VSS, y + 0.5), (4.5, y + 0.5))
    stack(X_VSS, y + 0.5, 1, 3)
riser(X_VDD, NTAP_MIRROR_Y + 0.5, HEIGHT - 0.2)
for x, y in ((51.2, NTAP_MIRROR_Y), (41.5, NTAP_LOGIC_Y)):
    wire(1, 0.6, (x, y + 0.5), (X_VDD, y + 0.5))
    stack(X_VDD, y + 0.5, 1, 3)
pin(3, "vss", X_VSS - 0.2, HEIGHT - 1.0, X_VSS + 0.2, HEIGHT)
pin(3, "vdd", X_VDD - 0.2, HEIGHT - 1.0, X_VDD + 0.2, HEIGHT)

# ============================================================================
# Resistor bank
# ============================================================================
# Every rppd is a 0.5 um by 48 um strip. A replica unit's 96 um is two
# strips side by side, linked at the bottom, and each Rd is eight strips
# of one chain; the two chains are interleaved A B B A A B B A on each side
# of the centre unit. The right half mirrors the left about the centre
# line, so a unit's source strip is on its outer side there.
#
# The Rd strips sit on a 0.86 um pitch, where their implant and salicide
# blocks merge. Kept apart, those blocks would need a 1.32 um pitch.
strips = {"dummy_left": BANK_X}
for index, unit in enumerate(("l", "t1", "h1", "t2")):
    strips[f"{unit}_s"] = BANK_X + 1.6 + 3.2 * index
    strips[f"{unit}_v"] = BANK_X + 3.2 + 3.2 * index
for index in range(8):
    strips[f"p{index}"] = BANK_X + 14.4 + RD_PITCH * index
MIRROR_UNIT = {"l": "b", "t1": "t4", "h1": "h3", "t2": "t3"}
for name, x in list(strips.items()):
    if name == "dummy_left":
        strips["dummy_right"] = mirror_x(x, 0.5)
    elif name.startswith("p"):
        strips[f"q{7 - int(name[1:])}"] = mirror_x(x, 0.5)
    else:
        unit, end = name.split("_")
        strips[f"{MIRROR_UNIT[unit]}_{end}"] = mirror_x(x, 0.5)
strips["h2_s"], strips["h2_v"] = CENTRE - 1.44, CENTRE + 0.94
order = sorted(strips, key=strips.get)
for name in order:
    place("boost_rppd", strips[name], RES_Y)


def head(name):
    return strips[name] + 0.25


def jumper(first, second, y):
    """Metal-1 bar over the heads of two neighbouring strips."""
    metal(1, strips[first] + 0.02, y - 0.15, strips[second] + 0.48, y + 0.15)


def link(first, second, end, level=None):
    """Join two strips at one end: a metal-1 bar for neighbours, else a
    metal-2 link at level with metal-1 stubs from both heads."""
    y_head = TOP_HEAD if end == "top" else BOTTOM_HEAD
    if level is None:
        jumper(*sorted((first, second), key=strips.get), y_head)
        return
    for name in (first, second):
        column(head(name), y_head, level)
        via1(head(name), level)
    track(level, head(first), head(second))


# units: source strip top to the unit, link at the bottom, other strip to vss
UNITS = ("l", "t1", "h1", "t2", "h2", "t3", "h3", "t4", "b")
for unit in UNITS:
    link(f"{unit}_s", f"{unit}_v", "bottom")
    column(head(f"{unit}_v"), TOP_HEAD, VSS_TRACK)
    via1(head(f"{unit}_v"), VSS_TRACK)

# Rd chains from the pair's sources to tail, links alternately at the bottom
# and the top, the long ones across the centre unit on levels of their own
CHAIN_A = ["p0", "p3", "p4", "p7", "q0", "q3", "q4", "q7"]
CHAIN_B = ["p1", "p2", "p5", "p6", "q1", "q2", "q5", "q6"]
TOP_LEVEL = {("p7", "q0"): LINK_1, ("p2", "p5"): LINK_1, ("q2", "q5"): LINK_1, ("p6", "q1"): LINK_2}
for chain in (CHAIN_A, CHAIN_B):
    for index, (first, second) in enumerate(zip(chain, chain[1:])):
        neighbours = abs(order.index(first) - order.index(second)) == 1
        if index % 2 == 0:
            link(first, second, "bottom", None if neighbours else BOTTOM_LINK)
        else:
            link(first, second, "top", None if neighbours else TOP_LEVEL[(first, second)])

# chain ends: s1 and s2 into the channel, both tails joined and up on metal 3
for name, level in (("p0", S1_TRACK), ("p1", S2_TRACK)):
    column(head(name), TOP_HEAD, level)
    via1(head(name), level)
jumper("q6", "q7", TOP_HEAD)
X_TAIL = head("q7")
stack(X_TAIL, TOP_HEAD, 1, 3)
riser(X_TAIL, TOP_HEAD, TRACK["tail"])
stack(X_TAIL, TRACK["tail"], 2, 3)

# end dummies shorted over their body and tied to the substrate tap
for name in ("dummy_left", "dummy_right"):
    x = strips[name]
    metal(1, x + 0.02, BOTTOM_HEAD - 0.15, x + 0.48, TOP_HEAD + 0.15)
    column(head(name), PTAP_BOTTOM_Y + 0.5, BOTTOM_HEAD)

# vss along the channel, to the left rail
track(VSS_TRACK, X_VSS, 53.45)
stack(X_VSS, VSS_TRACK, 2, 3)

# ============================================================================
# Replica units and input pair
# ============================================================================
# One row over the bank, each unit over its own strips. The pair sits over
# the Rd strips, xm1 and xm2 in two halves each, A B centre B A, with a
# dummy at either end.
units = {}
for unit, strip in (("l", "l_s"), ("t1", "t1_s"), ("h1", "h1_s"), ("t2", "t2_s")):
    units[unit] = Mos("boost_unit", strips[strip] + 0.1, UNIT_Y, 2.0, UNIT_W)
    mirrored = MIRROR_UNIT[unit]
    units[mirrored] = Mos("boost_unit", mirror_x(strips[strip] + 0.1, 2.68), UNIT_Y, 2.0, UNIT_W)
units["h2"] = Mos("boost_unit", CENTRE - 1.34, UNIT_Y, 2.0, UNIT_W)

UNIT_NET = {"l": "clo", "t1": "tail", "h1": "chi", "t2": "tail", "h2": "chi",
            "t3": "tail", "h3": "chi", "t4": "tail", "b": "pb"}
drains = {net: [] for net in TRACK}
drains["tail"].append(X_TAIL)
for unit, device in units.items():
    mirrored = device.x > CENTRE
    source, drain = (device.right, device.left) if mirrored else (device.left, device.right)
    column(source, TOP_HEAD, UNIT_Y + 0.5)
    stack(drain, UNIT_Y + 4.5, 1, 3)
    riser(drain, UNIT_Y + 4.5, TRACK[UNIT_NET[unit]])
    stack(drain, TRACK[UNIT_NET[unit]], 2, 3)
    drains[UNIT_NET[unit]].append(drain)
    column(device.gate[0], device.gate[1], VB_TRACK)
    via1(device.gate[0], VB_TRACK)
track(VB_TRACK, units["l"].gate[0], X_VB)

for x in (2.5, mirror_x(2.5, 2.68)):
    dummy = Mos("boost_unit", x, UNIT_Y, 2.0, UNIT_W)
    via1(tie_off(dummy, VSS_TRACK), VSS_TRACK)

# pair halves: (x of the left half, net of its source, drain, gate)
PAIR = [(21.3, S1_TRACK, "d1", "sense"), (23.6, S2_TRACK, "vdd", "ref")]
pair_gates = {"sense": [], "ref": []}
sources = {S1_TRACK: [head("p0")], S2_TRACK: [head("p1")]}
for x, level, drain_net, gate_net in PAIR:
    for left in (x, mirror_x(x, 1.68)):
        device = Mos("boost_pair", left, UNIT_Y, 1.0, UNIT_W)
        source, drain = (device.left, device.right) if left < CENTRE else (device.right, device.left)
        column(source, level, UNIT_Y + 0.5)
        via1(source, level)
        sources[level].append(source)
        stack(drain, UNIT_Y + 4.5, 1, 3)
        if drain_net == "d1":
            riser(drain, UNIT_Y + 4.5, TRACK["d1"])
            stack(drain, TRACK["d1"], 2, 3)
            drains["d1"].append(drain)
        else:
            riser(drain, UNIT_Y + 4.5, NTAP_MIRROR_Y + 0.5)
            stack(drain, NTAP_MIRROR_Y + 0.5, 1, 3)
        stack(*device.gate, 1, 3)
        pair_gates[gate_net].append(device.gate[0])
for level, xs in sources.items():
    track(level, min(xs), max(xs))
for x, side in ((19.0, "right"), (mirror_x(19.0, 1.68), "left")):
    dummy = Mos("boost_pair", x, UNIT_Y, 1.0, UNIT_W)
    via1(tie_off(dummy, VSS_TRACK, side), VSS_TRACK)

# sense and ref: both halves' gates joined on metal 2, then up to the pins
X_SENSE, X_REF = 27.0, 27.8
for net, level, x_pin in (("sense", SENSE_TRACK, X_SENSE), ("ref", REF_TRACK, X_REF)):
    for x in pair_gates[net]:
        riser(x, UNIT_Y + UNIT_W + 0.38, level)
        stack(x, level, 2, 3)
    track(level, min(pair_gates[net]), max(pair_gates[net]))
    stack(x_pin, level, 2, 3)
    riser(x_pin, level, HEIGHT - 0.2)
    pin(3, net, x_pin - 0.2, HEIGHT - 1.0, x_pin + 0.2, HEIGHT)

# ============================================================================
# PMOS mirrors
# ============================================================================
# One row in the vdd well over its tap: the comparator mirror xm4 xm3 xm5
# side by side, then the boost mirror xmpd xmpu xmpn xmpd around its
# centre, a dummy at each end. Sources go down to the tap, drains leave on
# metal 3, and the gates of each mirror share a metal-1 line.
MIRRORS = ["dummy", "chi", "d1", "clo", "pb", "pu", "nb", "pb", "dummy"]
mirror_drain = {}
mirror_gate = {"d1": [], "pb": []}
for index, net in enumerate(MIRRORS):
    device = Mos("boost_mirror", 4.14 + 5.38 * index, MIRROR_Y, 4.0, 4.0)
    column(device.right, NTAP_MIRROR_Y + 0.5, MIRROR_Y + 0.5)
    if net == "dummy":
        tie_off(device, NTAP_MIRROR_Y + 0.5)
        continue
    stack(device.left, MIRROR_Y + 0.5, 1, 3)
    mirror_drain.setdefault(net, []).append(device.left)
    mirror_gate["d1" if index < 4 else "pb"].append(device.gate[0])
for net, xs in mirror_gate.items():
    xs = xs + mirror_drain[net]
    wire(1, 0.26, (min(xs) - 0.13, MIRROR_Y + 4.38), (max(xs) + 0.13, MIRROR_Y + 4.38))

# diodes: drain to the gate line
for x in mirror_drain["d1"] + mirror_drain["pb"]:
    riser(x, MIRROR_Y + 0.5, MIRROR_Y + 4.38)
    stack(x, MIRROR_Y + 4.38, 1, 3)

# drains down to the trip and drain tracks
for net in ("chi", "d1", "clo", "pb"):
    x = mirror_drain[net][0]
    riser(x, TRACK[net], MIRROR_Y + 0.5)
    stack(x, TRACK[net], 2, 3)
    drains[net].append(x)
for net, xs in drains.items():
    track(TRACK[net], min(xs), max(xs))

# ============================================================================
# Logic
# ============================================================================
# Enable switches, trip-node pulls, the two buffers of each trip, the boost
# switches and the NMOS sink mirror. Each NMOS has its vss column down to
# the tap below and every other terminal up into the track gap; each PMOS
# has its vdd column up to the tap above and every other terminal down.
# A buffer's NMOS and PMOS, and xsd and xsu, are stacked on one x, so their
# drains and gates meet in one metal-1 line across the gap.
#       name     cell               x      length width  left    right   gate
LOGIC_N = [
    ("xoh1", "boost_switch_n",   4.0,  0.45, 1.0, "chi",  "vss",  "enb"),
    ("xoh2", "boost_switch_n",   6.4,  0.45, 1.0, "chi",  "vss",  "park"),
    ("xbh1n", "boost_buffer_n",  8.8,  4.0,  1.0, "chib", "vss",  "chi"),
    ("xbh2n", "boost_buffer_n", 14.2,  4.0,  1.0, "dn",   "vss",  "chib"),
    ("xbl1n", "boost_buffer_n", 19.6,  4.0,  1.0, "clob", "vss",  "clo"),
    ("xbl2n", "boost_buffer_n", 25.0,  4.0,  1.0, "upb",  "vss",  "clob"),
    ("xsd",  "boost_output_n",  30.4,  2.0,  1.0, "gate", "pdn",  "dn"),
    ("xmnu", "boost_sink",      33.8,  4.0,  2.0, "pdn",  "vss",  "nb"),
    ("xmnd", "boost_sink",      39.2,  4.0,  2.0, "nb",   "vss",  "nb"),
    ("xe1",  "boost_switch_n",  44.6,  0.45, 1.0, "vrep", "ve",   "en"),
    ("xe2",  "boost_switch_n",  46.4,  0.45, 1.0, "ve",   "vb",   "parkb"),
    ("xe3",  "boost_switch_n",  48.2,  0.45, 1.0, "vb",   "vss",  "enb"),
    ("xe4",  "boost_switch_n",  50.0,  0.45, 1.0, "vb",   "vss",  "park"),
]
LOGIC_P = [
    ("xbh1p", "boost_buffer_p",  8.8,  4.0,  1.0, "chib", "vdd",  "chi"),
    ("xbh2p", "boost_buffer_p", 14.2,  4.0,  1.0, "dn",   "vdd",  "chib"),
    ("xbl1p", "boost_buffer_p", 19.6,  4.0,  1.0, "clob", "vdd",  "clo"),
    ("xbl2p", "boost_buffer_p", 25.0,  4.0,  1.0, "upb",  "vdd",  "clob"),
    ("xsu",  "boost_output_p",  30.4,  2.0,  1.0, "gate", "pu",   "upb"),
    ("xol1", "boost_switch_p",  34.0,  0.4,  1.0, "clo",  "vdd",  "en"),
    ("xol2", "boost_switch_p",  36.8,  0.4,  1.0, "clo",  "vdd",  "parkb"),
    ("xe5",  "boost_switch_p",  38.6,  0.4,  1.0, "pb",   "vdd",  "en"),
    ("xe6",  "boost_switch_p",  40.4,  0.4,  1.0, "pb",   "vdd",  "parkb"),
]

# track level of each net in the gap; xsd's gate (dn) and xsu's (upb) share
# an x, so dn must run below upb
LEVEL = {"chi": 0, "dn": 0, "nb": 0, "ve": 0, "vb": 0,
         "chib": 1, "clo": 1, "vrep": 1,
         "clob": 2, "pu": 2, "pb": 2,
         "upb": 3, "en": 3,
         "enb": 4, "park": 5, "parkb": 6, "gate": 6}

# Each net's points: metal-1 ends from below or above, and metal-3 ends
# from the mirrors below or the pins above.
points = {net: [] for net in LEVEL}
logic = {}
for rows, y, facing in ((LOGIC_N, LOGIC_N_Y, "up"), (LOGIC_P, LOGIC_P_Y, "down")):
    for name, cell, x, length, width, left, right, gate in rows:
        device = logic[name] = Mos(cell, x, y, length, width)
        for net, x_net, y_end in ((left, device.left, None), (right, device.right, None),
                                  (gate, device.gate[0], device.gate[1])):
            if net == "vss":
                column(x_net, PTAP_LOGIC_Y + 0.5, y + 0.5)
            elif net == "vdd":
                column(x_net, y + 0.5, NTAP_LOGIC_Y + 0.5)
            elif net == "pdn":
                column(x_net, y - 0.45, y + 0.5)
            else:
                if y_end is None:
                    y_end = device.top - 0.1 if facing == "up" else y + 0.1
                points[net].append(("m1", x_net, y_end))

# xsd to xmnu under the row, clear of the gap
wire(1, 0.16, (logic["xsd"].right, LOGIC_N_Y - 0.45), (logic["xmnu"].left, LOGIC_N_Y - 0.45))

# metal 3 from the mirrors below, the pins above and down to vb's track
X_PIN = {"vrep": 43.6, "en": 44.5, "parkb": 45.4, "enb": 46.3, "park": 47.2, "gate": 30.55}
for net in ("chi", "clo"):
    points[net].append(("below", mirror_drain[net][0], TRACK[net]))
for net in ("pu", "nb"):
    points[net].append(("below", mirror_drain[net][0], MIRROR_Y + 0.5))
points["pb"].append(("below", mirror_drain["pb"][1], MIRROR_Y + 4.38))
for net, x in X_PIN.items():
    points[net].append(("above", x, HEIGHT - 0.2))
points["vb"].append(("below", X_VB, VB_TRACK))

m1_runs, m3_runs = [], []
for net, level in LEVEL.items():
    y = GAP_Y0 + GAP_PITCH * level
    xs = [x for _, x, _ in points[net]]
    track(y, min(xs), max(xs))
    for kind, x, y_end in points[net]:
        if kind == "m1":
            column(x, y_end, y)
            via1(x, y)
            m1_runs.append((net, x, min(y, y_end), max(y, y_end)))
        else:
            riser(x, y_end, y)
            stack(x, y, 2, 3)
            m3_runs.append((net, x, min(y, y_end), max(y, y_end)))
stack(X_VB, VB_TRACK, 2, 3)
for net, x in X_PIN.items():
    pin(3, net, x - 0.2, HEIGHT - 1.0, x + 0.2, HEIGHT)

# The gap's lines are placed by hand: stop on any two nets whose metal-1
# or metal-3 runs come too close where both are drawn.
for runs, space in ((m1_runs, 0.37), (m3_runs, 0.65)):
    for index, (net, x, y0, y1) in enumerate(runs):
        for other, x_other, z0, z1 in runs[index + 1:]:
            if net != other and abs(x - x_other) < space and y0 < z1 + 0.3 and z0 < y1 + 0.3:
                raise SystemExit(f"{net} and {other} meet at x {x:.2f} and {x_other:.2f}")

# ---------------------------------------------------------------- write
drawing.write()
