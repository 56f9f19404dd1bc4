# ----------------------------------------------------------------------------
# bias_mirror.py: placement and wiring of the bias mirror
# ----------------------------------------------------------------------------
from drawing import METAL, NWELL, PAD, TGO, VIA, Drawing

drawing = Drawing("bias_mirror")
rect, metal, place = drawing.rect, drawing.metal, drawing.place

# Every metal-2 to metal-4 shape drawn here carries its net, so that two nets
# that touch are caught before DRC and LVS.
SHAPES = {2: [], 3: [], 4: []}


def record(level, net, x0, y0, x1, y1):
    if level in SHAPES:
        SHAPES[level].append((min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1), net))


def wire(level, width, net, *points):
    drawing.wire(level, width, *points)
    half = width / 2
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        record(level, net, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)


def stack(x, y, low, high, net):
    drawing.stack(x, y, low, high)
    for level in range(max(low, 2), min(high, 4) + 1):
        half = PAD[level] / 2
        record(level, net, x - half, y - half, x + half, y + half)


def pin(level, net, x0, y0, x1, y1):
    drawing.pin(level, net, x0, y0, x1, y1)
    record(level, net, x0, y0, x1, y1)


def via1(x, y, net):
    """Metal-1 pad and via on a source or drain column."""
    metal(1, x - 0.105, y - 0.155, x + 0.105, y + 0.155)
    rect((VIA[1], 0), x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    metal(2, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    record(2, net, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def route(net, start, end, jog, low=(2, 2)):
    """Metal-3 up or down from start to the jog's y, metal 4 across, metal 3
    to end. start and end are (x, y) on metal low[0] and low[1]."""
    (x0, y0), (x1, y1) = start, end
    stack(x0, y0, low[0], 3, net)
    if abs(x0 - x1) < 1e-6:
        wire(3, 0.4, net, (x0, y0), (x1, y1))
    else:
        wire(3, 0.4, net, (x0, y0), (x0, jog))
        stack(x0, jog, 3, 4, net)
        wire(4, 0.4, net, (x0, jog), (x1, jog))
        stack(x1, jog, 3, 4, net)
        wire(3, 0.4, net, (x1, jog), (x1, y1))
    stack(x1, y1, low[1], 3, net)


def check():
    problems = []
    for level, shapes in SHAPES.items():
        shapes.sort()
        for index, (ax0, ay0, ax1, ay1, anet) in enumerate(shapes):
            for bx0, by0, bx1, by1, bnet in shapes[index + 1:]:
                if bx0 > ax1 + 0.21:
                    break
                if anet != bnet and by0 < ay1 + 0.21 and ay0 < by1 + 0.21 and bx0 < ax1 + 0.21:
                    problems.append(f"metal {level}: {anet} ({ax0:.2f} {ay0:.2f} {ax1:.2f} {ay1:.2f})"
                                    f" against {bnet} ({bx0:.2f} {by0:.2f} {bx1:.2f} {by1:.2f})")
    if problems:
        raise SystemExit("\n".join(problems[:40]))


# ---------------------------------------------------------------- transistors
def mos(cell, x, y, length, fingers, height, columns, straps):
    """Place one kit transistor with a gate strap on top and a metal-2 strap
    for each net of its source and drain columns at the height given.
    Returns the gate strap's ends and y, and each strap's ends and y."""
    pitch, first, last = drawing.transistor(cell, x, y, length, fingers, height)
    gate_left, gate_right = drawing.gate_strap(first, last, length, y + height)
    xs = [x + 0.15 + index * pitch for index in range(fingers + 1)]
    rows = {}
    for net, level in straps.items():
        mine = [column for column, owner in zip(xs, columns) if owner == net]
        for column in mine:
            via1(column, y + level, net)
        wire(2, 0.4, net, (mine[0], y + level), (mine[-1], y + level))
        rows[net] = (mine[0], mine[-1], y + level)
    return (gate_left + 0.13, gate_right - 0.13, y + height + 0.38), xs, rows


def bridge(x, y_column_top, y_strap):
    """Tie a source or drain column to the gate strap above it."""
    metal(1, x - 0.08, y_column_top - 0.1, x + 0.08, y_strap + 0.13)


def dummy(cell, x, y, length, height):
    """One-finger dummy with gate, source and drain tied by metal 1.
    Returns the point where its net is taken off."""
    gate, xs, _ = mos(cell, x, y, length, 1, height, [], {})
    for column in xs:
        bridge(column, y + height, gate[2])
    drawing.wire(1, 0.26, (xs[0] - 0.08, gate[2]), (xs[1] + 0.08, gate[2]))
    return (xs[0] + xs[1]) / 2, gate[2]


def row(items, x, y, length, height, straps, gap=0.6):
    """Place a row of transistors left to right. Each item is (cell, fingers,
    source, drain), a float gap, or ("dummy", cell). Every device starts with
    a source column. Returns the placed devices in order and the row's end."""
    pitch = length + 0.38
    placed = []
    for item in items:
        if isinstance(item, float):
            x += item
            continue
        if item[0] == "dummy":
            placed.append(("dummy", dummy(item[1], x, y, length, height)))
            x += pitch + 0.3 + gap
            continue
        cell, fingers, source, drain = item
        columns = [source if index % 2 == 0 else drain for index in range(fingers + 1)]
        mine = {net: straps[net] for net in (source, drain)}
        gate, xs, rows = mos(cell, x, y, length, fingers, height, columns, mine)
        placed.append((cell, dict(x=x, gate=gate, xs=xs, rows=rows, source=source, drain=drain)))
        x += fingers * pitch + 0.3 + gap
    return placed, x - gap


def join_gates(placed):
    """Metal-1 line over the gate straps of every device of a row but the
    dummies. Returns its ends and y."""
    gates = [info["gate"] for kind, info in placed if kind != "dummy"]
    left, right, y = gates[0][0], gates[-1][1], gates[0][2]
    drawing.wire(1, 0.26, (left, y), (right, y))
    return left, right, y


def join_straps(placed, net):
    """Metal-2 strap of one net across every device of a row that has it."""
    ends = [info["rows"][net] for kind, info in placed if kind != "dummy" and net in info["rows"]]
    left, right, y = min(end[0] for end in ends), max(end[1] for end in ends), ends[0][2]
    wire(2, 0.4, net, (left, y), (right, y))
    return left, right, y


def device(placed, drain):
    return next(info for kind, info in placed if kind != "dummy" and info["drain"] == drain)


# ---------------------------------------------------------------- resistors
def strips(cell, x, y, width, length, count, pitch_gap=0.82):
    """Straight strips left to right from x. Returns each strip's left edge."""
    lefts = []
    for _ in range(count):
        place(cell, x, y)
        lefts.append(x)
        x += width + pitch_gap
    return lefts


def head(strip, side):
    """Centre of a strip's bottom or top head. strip is (left, y, width, length)."""
    left, y, width, length = strip
    return left + width / 2, (y - 0.28 if side == "bottom" else y + length + 0.28)


def chain(members, start):
    """Link strips in series, entering the first at its start side. Returns
    the far end's side."""
    side = start
    for here, there in zip(members, members[1:]):
        side = "top" if side == "bottom" else "bottom"
        (xa, ya), (xb, _) = head(here, side), head(there, side)
        metal(1, here[0] + 0.02, ya - 0.15, there[0] + there[2] - 0.02, ya + 0.15)
    return "top" if side == "bottom" else "bottom"


def short_out(strip):
    """Metal 1 over a dummy strip's body, head to head."""
    left, y, width, length = strip
    metal(1, left + 0.02, y - 0.43, left + width - 0.02, y + length + 0.43)


def to_rail(strip):
    """Metal 1 from a bottom head down to the substrate tap."""
    x, y = head(strip, "bottom")
    drawing.wire(1, 0.3, (x, y), (x, RAIL_Y))


# ---------------------------------------------------------------- floorplan
# Resistors in the bottom band over the substrate tap and vss rail, the
# precision mirror and the vref string above them, the cascodes above those,
# and the short-channel mirror and PMOS mirror along the top edge.
RAIL_Y = 1.7
R_Y, R_Y2 = 4.4, 26.0
T1_Y = (49.6, 63.2, 77.8)
T2_Y = 92.4
S_Y = (98.8, 104.4)
P_Y = 99.4
NTAP_Y = 112.6
HEIGHT = 114.6
PTAP_Y = (48.0, 76.2, 90.8)  # substrate taps under, inside and over the mirror rows (LU.b)

XS = 1.0            # short-channel strips
XR = 62.5           # precision strips
XV, V_Y = 1.0, 50.0 # vref string
XP = 81.5           # precision mirror
XC_SHORT, XC = 1.0, 127.7
XPM = 125.5
X_VDD = None        # set from the width

# ---------------------------------------------------------------- short-channel strips
# Two rows of 19.2 um strips. xrdcr1 starts in the lower row and continues in
# the upper one, over a metal-1 link between the heads at position 11.
SHORT_PITCH = 1.82
LOWER = {"dcr1a": range(1, 12), "rep": range(12, 17), "cas": range(17, 22), "sref": range(22, 27),
         "tia1": range(27, 29), "tia2": range(29, 31), "out": range(31, 32)}
UPPER = {"dcr1b": range(11, 2, -1), "dcr2": range(12, 32)}


def short_strip(row_y, position, cell="bias_r_short", length=19.2):
    left = XS + SHORT_PITCH * position
    place(cell, left, row_y)
    return (left, row_y, 1.0, length)


lower = {name: [short_strip(R_Y, p, *(("bias_r_cas", 19.4) if name == "cas" else ())) for p in positions]
         for name, positions in LOWER.items()}
upper = {name: [short_strip(R_Y2, p) for p in positions] for name, positions in UPPER.items()}
lower_dummies = [short_strip(R_Y, p) for p in (0, 32)]
upper_dummies = [short_strip(R_Y2, p) for p in (2, 32)]

for name, members in lower.items():
    chain(members, "bottom")
for name, members in upper.items():
    chain(members, "bottom")

# vss ends and dummies of the lower row straight down to the tap
for name in ("dcr1a", "rep", "sref", "tia1", "tia2", "out"):
    to_rail(lower[name][0])
for strip in lower_dummies + upper_dummies:
    short_out(strip)
for strip in lower_dummies:
    to_rail(strip)

# xrdcr1 from the lower row into the upper row
x, y0 = head(lower["dcr1a"][-1], "top")
_, y1 = head(upper["dcr1b"][0], "bottom")
drawing.wire(1, 0.3, (x, y0), (x, y1))

# upper dummies: the right one on the lower dummy, the left one on a metal-2
# track down the left edge; the vss end of xrdcr2 down the gap on the right
x, y0 = head(upper_dummies[1], "bottom")
_, y1 = head(lower_dummies[1], "top")
drawing.wire(1, 0.3, (x, y0), (x, y1))
X_VSS_LEFT, X_VSS_GAP = 0.3, 61.4
stack(*head(upper_dummies[0], "bottom"), 1, 2, "vss")
wire(2, 0.4, "vss", (X_VSS_LEFT, head(upper_dummies[0], "bottom")[1]), head(upper_dummies[0], "bottom"))
dcr2_vss = head(upper["dcr2"][-1], "bottom")
stack(*dcr2_vss, 1, 2, "vss")
wire(2, 0.4, "vss", dcr2_vss, (X_VSS_GAP, dcr2_vss[1]), (X_VSS_GAP, RAIL_Y))

# ---------------------------------------------------------------- precision strips
# One row of equal 42.575 um strips for xrfeed, xrdac and xrdcas, and 4 um
# strips for xrref at the end beside xrdcas, each end with a dummy strip.
x = XR
precision = {}
dummy_left = (x, R_Y, 1.0, 42.575)
place("bias_r_prec", x, R_Y)
x += 1.82
for name, count in (("feed", 16), ("dac", 40), ("dcas", 32)):
    lefts = strips("bias_r_prec", x, R_Y, 1.0, 42.575, count)
    precision[name] = [(left, R_Y, 1.0, 42.575) for left in lefts]
    x = lefts[-1] + 1.82
lefts = strips("bias_r_ref", x, R_Y, 4.0, 41.52, 13)
precision["ref"] = [(left, R_Y, 4.0, 41.52) for left in lefts]
x = lefts[-1] + 4.82
dummy_right = (x, R_Y, 4.0, 41.52)
place("bias_r_ref", x, R_Y)
PRECISION_RIGHT = x + 4.0

for name, members in precision.items():
    chain(members, "bottom")
    to_rail(members[0])
for strip in (dummy_left, dummy_right):
    short_out(strip)
    to_rail(strip)

# ---------------------------------------------------------------- substrate tap and vss rail
place("bias_ptap_rail", 0.8, RAIL_Y - 0.5)
RAIL_RIGHT = 0.8 + 294.0
wire(2, 1.6, "vss", (0.8, RAIL_Y), (RAIL_RIGHT, RAIL_Y))
wire(2, 0.4, "vss", (X_VSS_LEFT, RAIL_Y), (X_VSS_LEFT, 49.72))
x = 2.0
while x < RAIL_RIGHT - 1.0:
    drawing.stack(x, RAIL_Y, 1, 2)
    x += 4.0

# ---------------------------------------------------------------- vref string
# 13 units of two 38.5 um strips, from vref_dcr at the top of strip 1 down
# to vss at the top of strip 26, with a dummy strip at each end.
VREF_PITCH = 2.82
vref_strips = []
for position in range(28):
    left = XV + VREF_PITCH * position
    place("bias_r_vref", left, V_Y)
    vref_strips.append((left, V_Y, 2.0, 38.5))
string = vref_strips[1:27]
chain(string, "top")
for strip in (vref_strips[0], vref_strips[27]):
    short_out(strip)
VREF_DCR_TAP = head(string[0], "top")
VREF_TAP = head(string[1], "top")
VSS_TOP = head(string[-1], "top")

# left dummy to the vss track on the left edge
stack(*head(vref_strips[0], "bottom"), 1, 2, "vss")
wire(2, 0.4, "vss", (X_VSS_LEFT, head(vref_strips[0], "bottom")[1]), head(vref_strips[0], "bottom"))

# ---------------------------------------------------------------- precision mirror
# Three rows of 12 um fingers (l = 8 um) on one gate line gn. The middle
# of the bottom row holds xmdac and xmdcas between the xmref units, so the
# two DAC outputs sit beside each other and beside the reference. Every row
# ends in a dummy finger on vss at each side.
P_STRAPS = {"sref": 0.8, "sdac": 2.6, "sdcas": 4.4, "cdcas": 7.6, "cdac": 9.4, "cref": 11.2,
            "sfeed": 2.6, "cfeed": 9.4}
ROW_A = [("dummy", "bias_prec_1"), ("bias_prec_7", 7, "sref", "cref"), ("bias_prec_4", 4, "sdac", "cdac"),
         ("bias_prec_5", 5, "sdcas", "cdcas"), ("bias_prec_7", 7, "sref", "cref"), ("dummy", "bias_prec_1")]
ROW_B = [("dummy", "bias_prec_1"), ("bias_prec_9", 9, "sref", "cref"), ("bias_prec_5", 5, "sfeed", "cfeed"),
         ("bias_prec_9", 9, "sref", "cref"), 0.9, ("dummy", "bias_prec_1")]
precision_rows = []
for items, y in zip((ROW_A, ROW_B, ROW_B), T1_Y):
    placed, right = row(items, XP, y, 8.0, 12.0, P_STRAPS)
    precision_rows.append(placed)
PRECISION_MIRROR_RIGHT = right
rect(TGO, XP - 0.6, PTAP_Y[0] - 0.3, PRECISION_MIRROR_RIGHT + 0.6, PTAP_Y[2] - 0.3)
for y in PTAP_Y[:2]:
    place("bias_ptap_mirror", XP, y)
place("bias_ptap_rail", 0.8, PTAP_Y[2])

ref_end = head(precision["ref"][-1], "top")
gate_lines = []
for placed in precision_rows:
    gate_lines.append(join_gates(placed))
    left, right, y = join_straps(placed, "sref")
    wire(2, 0.4, "sref", (right, y), (ref_end[0], y))
    join_straps(placed, "cref")

# sref from the top of xrref straight up through the three rows
X_SREF = ref_end[0]
stack(X_SREF, ref_end[1], 1, 3, "sref")
wire(3, 0.4, "sref", ref_end, (X_SREF, T1_Y[2] + P_STRAPS["sref"]))
for y in T1_Y:
    stack(X_SREF, y + P_STRAPS["sref"], 2, 3, "sref")

# gn and cref risers near the left end of the rows
first_ref = precision_rows[0][1][1]
X_CREF = first_ref["xs"][1]
X_GN = first_ref["xs"][1] + 3.0
wire(3, 0.4, "cref", (X_CREF, T1_Y[0] + P_STRAPS["cref"]), (X_CREF, T2_Y + 0.6))
for y in T1_Y:
    stack(X_CREF, y + P_STRAPS["cref"], 2, 3, "cref")
wire(3, 0.4, "gn", (X_GN, gate_lines[0][2]), (X_GN, T2_Y + 3.4))
for line in gate_lines:
    stack(X_GN, line[2], 1, 3, "gn")

# dummies to the vss rail at both ends
for side in (0, -1):
    points = [placed[side][1] for placed in precision_rows]
    x = points[0][0]
    for point in points:
        stack(x, point[1], 1, 3, "vss")
    top = points[-1][1]
    if side == 0:
        for y in PTAP_Y:
            stack(x, y + 0.5, 1, 3, "vss")
        top = PTAP_Y[2] + 0.5
    wire(3, 0.4, "vss", (x, RAIL_Y), (x, top))
    stack(x, RAIL_Y, 2, 3, "vss")
X_DUMMY_LEFT = precision_rows[0][0][1][0]
DUMMY_TOP = precision_rows[2][0][1]

# vref string's vss end and right dummy to the left dummy riser
right_top = head(vref_strips[27], "top")
stack(*VSS_TOP, 1, 2, "vss")
stack(*right_top, 1, 2, "vss")
wire(2, 0.4, "vss", VSS_TOP, right_top, (right_top[0], DUMMY_TOP[1]), DUMMY_TOP)

# DAC outputs of the bottom row down to their strips
dac, dcas = device(precision_rows[0], "cdac"), device(precision_rows[0], "cdcas")
feed = device(precision_rows[1], "cfeed")
JOG = {"sdac": 12.0, "sdcas": 14.0, "sfeed": 16.0}
for name, info, net in (("dac", dac, "sdac"), ("dcas", dcas, "sdcas")):
    end = head(precision[name][-1], "bottom")
    left, right, y = info["rows"][net]
    target = min(max(end[0], left), right)
    stack(*end, 1, 3, net)
    wire(3, 0.4, net, end, (end[0], JOG[net]))
    if abs(target - end[0]) > 1e-6:
        stack(end[0], JOG[net], 2, 3, net)
        wire(2, 0.4, net, (end[0], JOG[net]), (target, JOG[net]))
        stack(target, JOG[net], 2, 3, net)
    wire(3, 0.4, net, (target, JOG[net]), (target, y))
    stack(target, y, 2, 3, net)

# xmfeed in rows B and C, down through row A to the end of xrfeed
end = head(precision["feed"][-1], "bottom")
X_SFEED = 171.0
stack(*end, 1, 3, "sfeed")
wire(3, 0.4, "sfeed", end, (end[0], JOG["sfeed"]))
stack(end[0], JOG["sfeed"], 2, 3, "sfeed")
wire(2, 0.4, "sfeed", (end[0], JOG["sfeed"]), (X_SFEED, JOG["sfeed"]))
stack(X_SFEED, JOG["sfeed"], 2, 3, "sfeed")
wire(3, 0.4, "sfeed", (X_SFEED, JOG["sfeed"]), (X_SFEED, T1_Y[2] + P_STRAPS["sfeed"]))
for y in T1_Y[1:]:
    stack(X_SFEED, y + P_STRAPS["sfeed"], 2, 3, "sfeed")

# ---------------------------------------------------------------- cascodes
# One row of l = 2 um precision cascodes and l = 1 um short-channel cascodes
# on the gate line iref, with xmclamp between them.
C_STRAPS = {"cref": 0.6, "gn": 3.4, "cfeed": 1.5, "pgate": 2.5, "cdac": 1.5, "ib_dac": 2.5,
            "cdcas": 1.5, "ib_dac_cas": 2.5}
cascodes, _ = row([("bias_pcas_10", 10, "cfeed", "pgate"), ("bias_pcas_25", 25, "cref", "gn"),
                   ("bias_pcas_4", 4, "cdac", "ib_dac"), ("bias_pcas_5", 5, "cdcas", "ib_dac_cas"),
                   ("bias_pcas_25", 25, "cref", "gn")], XC, T2_Y, 2.0, 4.0, C_STRAPS)
join_straps(cascodes, "cref")
gn_strap = join_straps(cascodes, "gn")

SC_STRAPS = {net: 0.7 for net in ("ctia1", "ctia2", "cdcr1", "cdcr2", "cout", "cslave")}
SC_STRAPS.update({net: 3.3 for net in ("ib_tia_a", "ib_tia_b", "ib_dcr_a", "ib_dcr_b", "ib_out", "sdrain")})
short_cascodes, short_right = row([("bias_scas_10", 10, "ctia1", "ib_tia_a"), ("bias_scas_10", 10, "ctia2", "ib_tia_b"),
                                   ("bias_scas_1", 1, "cdcr1", "ib_dcr_a"), ("bias_scas_1", 1, "cdcr2", "ib_dcr_b"),
                                   ("bias_scas_20", 20, "cout", "ib_out"), ("bias_scas_4", 4, "cslave", "sdrain")],
                                  XC_SHORT, T2_Y, 1.0, 4.0, SC_STRAPS)

# xmclamp, a diode from iref to gn whose gate strap is on the cascode line
CLAMP_X = short_right + 2.0
clamp_gate, clamp_xs, _ = mos("bias_clamp", CLAMP_X, T2_Y + 3.0, 8.0, 1, 1.0, [], {})
bridge(clamp_xs[1], T2_Y + 4.0, clamp_gate[2])
via1(clamp_xs[0], T2_Y + 3.4, "gn")
IREF_Y = clamp_gate[2]
drawing.wire(1, 0.26, (short_cascodes[0][1]["gate"][0], IREF_Y), (cascodes[-1][1]["gate"][1], IREF_Y))
rect(TGO, XC_SHORT - 0.6, PTAP_Y[2] - 0.3, cascodes[-1][1]["x"] + 60.4, T2_Y + 4.8)

# gn from the cref riser and the clamp across to the cascode drains
wire(2, 0.4, "gn", (clamp_xs[0], T2_Y + 3.4), (gn_strap[0], T2_Y + 3.4))
stack(X_GN, T2_Y + 3.4, 2, 3, "gn")
cref_cascode = device(cascodes, "gn")
stack(X_CREF, T2_Y + 0.6, 2, 3, "cref")
wire(2, 0.4, "cref", (X_CREF, T2_Y + 0.6), (cref_cascode["rows"]["cref"][0], T2_Y + 0.6))

# DAC cascode drains and feed cascode up from row A and row B
for net, info in (("cdac", dac), ("cdcas", dcas)):
    left, right, y = info["rows"][net]
    target = device(cascodes, {"cdac": "ib_dac", "cdcas": "ib_dac_cas"}[net])["rows"][net]
    x_up = left + 4.0
    route(net, (x_up, y), (target[0] + 0.5, target[2]), {"cdac": 86.0, "cdcas": 87.0}[net])
left, right, y = feed["rows"]["cfeed"]
target = device(cascodes, "pgate")["rows"]["cfeed"]
route("cfeed", (188.0, y), (target[0] + 0.5, target[2]), 88.0)
stack(188.0, T1_Y[2] + P_STRAPS["cfeed"], 2, 3, "cfeed")

# ---------------------------------------------------------------- short-channel mirror
# Two rows of l = 4 um fingers on the gate line sdrain.
S_STRAPS = {net: 0.7 for net in ("stia1", "stia2", "sslave", "sdcr1", "sout", "sdcr2")}
S_STRAPS.update({net: 3.3 for net in ("ctia1", "ctia2", "cslave", "cdcr1", "cout", "cdcr2")})
short_lower, lower_right = row([("bias_short_10", 10, "stia1", "ctia1"), ("bias_short_10", 10, "stia2", "ctia2"),
                                ("bias_short_4", 4, "sslave", "cslave")], 1.0, S_Y[0], 4.0, 4.0, S_STRAPS)
short_upper, upper_right = row([("bias_short_1", 1, "sdcr1", "cdcr1"), ("bias_short_20", 20, "sout", "cout"),
                                ("bias_short_1", 1, "sdcr2", "cdcr2")], 1.0, S_Y[1], 4.0, 4.0, S_STRAPS)
short_gates = [join_gates(short_lower), join_gates(short_upper)]

# xmrep beside them, a diode on vrep
REP_X = max(lower_right, upper_right) + 2.0
rep_gate, rep_xs, rep_rows = mos("bias_replica", REP_X, S_Y[0], 2.0, 1, 10.0, ["vrep", "srep"],
                                 {"vrep": 8.0, "srep": 1.0})
bridge(rep_xs[0], S_Y[0] + 10.0, rep_gate[2])
drawing.wire(1, 0.26, (rep_xs[0] - 0.08, rep_gate[2]), (rep_gate[1] + 0.13, rep_gate[2]))
rect(TGO, 0.4, T2_Y + 4.8, REP_X + 3.3, S_Y[1] + 4.8)
rect(TGO, REP_X - 0.6, S_Y[0] - 0.8, REP_X + 3.3, S_Y[0] + 10.8)

# ---------------------------------------------------------------- PMOS mirror
P_STRAPS_P = {"vdd": 0.8, "vref_dcr": 11.2, "sdrain": 9.4, "pgate": 7.6, "vrep": 7.6}
pmos, pmos_right = row([("bias_pmos_5", 5, "vdd", "vref_dcr"), ("bias_pmos_2", 2, "vdd", "sdrain"),
                        ("bias_pmos_2", 2, "vdd", "pgate"), ("bias_pmos_2", 2, "vdd", "sdrain"),
                        ("bias_pmos_5", 5, "vdd", "vref_dcr"), ("bias_pmos_1", 1, "vdd", "vrep")],
                       XPM, P_Y, 8.0, 12.0, P_STRAPS_P)
pgate_line = join_gates(pmos)
vdd_strap = join_straps(pmos, "vdd")
vref_dcr_strap = join_straps(pmos, "vref_dcr")
sdrain_strap = join_straps(pmos, "sdrain")
pin_device = device(pmos, "pgate")
bridge(pin_device["xs"][1], P_Y + 12.0, pgate_line[2])

place("bias_ntap_row", XPM, NTAP_Y)
rect(NWELL, XPM - 0.7, P_Y - 0.62, pmos_right + 0.7, NTAP_Y + 1.62)
rect((14, 0), XPM - 0.18, P_Y - 0.4, pmos_right + 0.18, P_Y + 12.4)
rect(TGO, XPM - 1.1, P_Y - 1.0, pmos_right + 1.1, NTAP_Y + 2.0)

# ---------------------------------------------------------------- width, supplies
WIDTH = round(max(PRECISION_MIRROR_RIGHT, PRECISION_RIGHT, RAIL_RIGHT) + 3.2, 1)
X_VDD = WIDTH - 1.2
wire(3, 2.0, "vdd", (X_VDD, 1.0), (X_VDD, NTAP_Y + 0.5))
pin(3, "vdd", X_VDD - 1.0, 0.0, X_VDD + 1.0, 1.0)
for y in (vdd_strap[2], NTAP_Y + 0.5):
    wire(2, 0.4, "vdd", (vdd_strap[0], y), (X_VDD, y))
    stack(X_VDD, y, 2, 3, "vdd")
x = XPM + 2.0
while x < XPM + 145.0:
    drawing.stack(x, NTAP_Y + 0.5, 1, 2)
    x += 6.0

X_VSS_PIN = WIDTH - 5.0
wire(3, 2.0, "vss", (X_VSS_PIN, 1.0), (X_VSS_PIN, RAIL_Y))
stack(X_VSS_PIN, RAIL_Y, 2, 3, "vss")
pin(3, "vss", X_VSS_PIN - 1.0, 0.0, X_VSS_PIN + 1.0, 1.0)

# ---------------------------------------------------------------- iref
# From its pin up to the top of xrcas and on to the cascode gate line.
cas_bottom = head(lower["cas"][0], "bottom")
X_IREF = cas_bottom[0]
stack(*cas_bottom, 1, 3, "iref")
wire(3, 0.4, "iref", (X_IREF, 0.2), (X_IREF, 30.0))
pin(3, "iref", X_IREF - 0.2, 0.0, X_IREF + 0.2, 1.0)
route("iref", (X_IREF, 30.0), (CLAMP_X + 4.5, IREF_Y), 30.0, low=(3, 1))

# gn from the far end of xrcas to the clamp
cas_top = head(lower["cas"][-1], "top")
route("gn", cas_top, (clamp_xs[0], T2_Y + 3.4), 89.6, low=(1, 2))

# ---------------------------------------------------------------- short-channel sources and drains
def short_device(placed, drain):
    return device(placed, drain)


# mirror sources down to the strips, on metal 4 over the vref string
SOURCES = [
    # net      riser   strip end                                 jog
    ("stia1",  9.91,   head(lower["tia1"][-1], "bottom"),        31.0),
    ("stia2",  54.61,  head(lower["tia2"][-1], "bottom"),        32.0),
    ("sslave", 108.07, head(lower["sref"][-1], "top"),           33.0),
    ("sout",   24.0,   head(lower["out"][-1], "top"),            34.0),
    ("sdcr1",  1.15,   head(upper["dcr1b"][-1], "top"),          47.0),
    ("sdcr2",  94.93,  head(upper["dcr2"][0], "bottom"),         48.0),
]
# sout's riser at 24.0 keeps 0.25 um from the sdcr2 riser at 23.34: beside
# a metal-3 line 0.39 um wide or more, over a run of more than 1 um, the
# kit asks 0.24 um (M3.e), not the 0.21 um that check() tests.
mirrors = {info["source"]: info for placed in (short_lower, short_upper) for kind, info in placed}
for net, riser, end, jog in SOURCES:
    y = mirrors[net]["rows"][net][2]
    route(net, end, (riser, y), jog, low=(1, 2))

# mirror drains down to the cascode sources
DRAINS = [
    # net      mirror  cascode  jog
    ("ctia1",  14.29,  14.29,   0.0),
    ("ctia2",  49.93,  22.0,    97.4),
    ("cslave", 103.69, 66.37,   98.2),
    ("cdcr1",  5.53,   30.55,   99.0),
    ("cout",   45.85,  45.85,   0.0),
    ("cdcr2",  99.31,  32.83,   99.8),
]
cascode_rows = {info["source"]: info for kind, info in short_cascodes}
for net, x_mirror, x_cascode, jog in DRAINS:
    y_mirror = mirrors[next(k for k, v in mirrors.items() if v["drain"] == net)]["rows"][net][2]
    y_cascode = cascode_rows[net]["rows"][net][2]
    route(net, (x_mirror, y_mirror), (x_cascode, y_cascode), jog)

# replica source
route("srep", head(lower["rep"][-1], "top"), (rep_xs[1], S_Y[0] + 1.0), 35.0, low=(1, 2))

# ---------------------------------------------------------------- top pins
TOP = ["ib_tia_a", "ib_tia_b", "ib_dcr_a", "ib_dcr_b", "ib_out"]
for net in TOP:
    info = device(short_cascodes, net)
    left, right, y = info["rows"][net]
    x = right
    if net == "ib_dcr_b":
        # moved right so the pin stands over 2 um from ib_dcr_a
        x = right + 0.5
        wire(2, 0.4, net, (right, y), (x, y))
    stack(x, y, 2, 3, net)
    wire(3, 0.4, net, (x, y), (x, HEIGHT - 0.2))
    pin(3, net, x - 0.2, HEIGHT - 1.0, x + 0.2, HEIGHT)

X_PIN = {"vref_dcr": XPM - 10.5, "vrep": XPM - 7.5, "vref": XPM - 4.5}

# vref_dcr from the string and the PMOS drains
wire(2, 0.4, "vref_dcr", (X_PIN["vref_dcr"], vref_dcr_strap[2]), (vref_dcr_strap[0], vref_dcr_strap[2]))
stack(*VREF_DCR_TAP, 1, 4, "vref_dcr")
wire(4, 0.4, "vref_dcr", VREF_DCR_TAP, (X_PIN["vref_dcr"], VREF_DCR_TAP[1]))
stack(X_PIN["vref_dcr"], VREF_DCR_TAP[1], 3, 4, "vref_dcr")
wire(3, 0.4, "vref_dcr", (X_PIN["vref_dcr"], VREF_DCR_TAP[1]), (X_PIN["vref_dcr"], HEIGHT - 0.2))
stack(X_PIN["vref_dcr"], vref_dcr_strap[2], 2, 3, "vref_dcr")

# vref from the string
route("vref", VREF_TAP, (X_PIN["vref"], HEIGHT - 0.2), 90.6, low=(1, 3))

# vrep from xmrep and from the PMOS pedestal
wire(2, 0.4, "vrep", (rep_xs[0], S_Y[0] + 8.0), (X_PIN["vrep"], S_Y[0] + 8.0))
stack(X_PIN["vrep"], S_Y[0] + 8.0, 2, 3, "vrep")
wire(3, 0.4, "vrep", (X_PIN["vrep"], S_Y[0] + 8.0), (X_PIN["vrep"], HEIGHT - 0.2))
prep = device(pmos, "vrep")
route("vrep", (prep["rows"]["vrep"][0], prep["rows"]["vrep"][2]), (X_PIN["vrep"], 111.0), 111.0, low=(2, 3))

for net in ("vref_dcr", "vrep", "vref"):
    pin(3, net, X_PIN[net] - 0.2, HEIGHT - 1.0, X_PIN[net] + 0.2, HEIGHT)

# sdrain: short cascode drain, both short-channel gate lines and the PMOS slaves
srefc = device(short_cascodes, "sdrain")
X_SDRAIN = srefc["rows"]["sdrain"][1]
stack(X_SDRAIN, srefc["rows"]["sdrain"][2], 2, 3, "sdrain")
wire(3, 0.4, "sdrain", (X_SDRAIN, srefc["rows"]["sdrain"][2]), (X_SDRAIN, short_gates[1][2]))
for line in short_gates:
    stack(X_SDRAIN, line[2], 1, 3, "sdrain")
route("sdrain", (X_SDRAIN, short_gates[1][2]), (sdrain_strap[0] + 1.0, sdrain_strap[2]), 112.2, low=(3, 2))

# pgate: feed cascode drain up to the PMOS gate line
cfeed_cascode = device(cascodes, "pgate")
left, right, y = cfeed_cascode["rows"]["pgate"]
route("pgate", (right, y), (right, pgate_line[2]), 0.0, low=(2, 1))

# ib_dac and ib_dac_cas to the right edge on metal 2
for net, y_pin in (("ib_dac", T2_Y - 0.9), ("ib_dac_cas", T2_Y + 2.5)):
    info = device(cascodes, net)
    left, right, y = info["rows"][net]
    if abs(y_pin - y) > 1e-6:
        stack(right, y, 2, 3, net)
        wire(3, 0.4, net, (right, y), (right, y_pin))
        stack(right, y_pin, 2, 3, net)
    wire(2, 0.4, net, (right, y_pin), (WIDTH - 0.2, y_pin))
    pin(2, net, WIDTH - 1.0, y_pin - 0.2, WIDTH, y_pin + 0.2)

# ---------------------------------------------------------------- decoupling
# The MIM capacitors lie over the precision mirror. Their bottom plates (vss)
# are joined on metal 5 and taken down on the left dummy riser. Each top plate
# leaves on a TopMetal1 stub above it and a metal-4 line to its net.
CAP_Y, CAP_GAP = 33.0, 3.0
CAPS = [("bias_cmim_2p", "vref", 36.5), ("bias_cmim_2p", "vref_dcr", 36.5), ("bias_cmim_4p", "vrep", 52.0)]
cap_x = XP + 10.0
caps = {}
for cell, net, side in CAPS:
    place(cell, cap_x, CAP_Y)
    caps[net] = (cap_x, side)
    cap_x += side + CAP_GAP
BAR_Y = CAP_Y + 5.0
stack(X_DUMMY_LEFT, BAR_Y, 3, 5, "vss")
metal(5, X_DUMMY_LEFT - 0.5, BAR_Y - 0.5, cap_x - CAP_GAP + 0.6, BAR_Y + 0.5)


def top_plate(net, x, y_tap, low_net_point=None):
    left, side = caps[net]
    drawing.wire(6, 1.64, (x, CAP_Y + side - 1.0), (x, y_tap))
    stack(x, y_tap, 4, 6, net)


# vref: tap above its plate, metal 4 to its riser, which comes down to meet it
x_tap, y_tap = caps["vref"][0] + 18.0, CAP_Y + 36.5 + 2.1
top_plate("vref", x_tap, y_tap)
wire(4, 0.4, "vref", (x_tap, y_tap), (X_PIN["vref"], y_tap))
stack(X_PIN["vref"], y_tap, 3, 4, "vref")
wire(3, 0.4, "vref", (X_PIN["vref"], y_tap), (X_PIN["vref"], 90.6))

# vref_dcr likewise, one track higher
x_tap, y_tap = caps["vref_dcr"][0] + 9.0, CAP_Y + 36.5 + 3.5
top_plate("vref_dcr", x_tap, y_tap)
wire(4, 0.4, "vref_dcr", (x_tap, y_tap), (X_PIN["vref_dcr"], y_tap))
stack(X_PIN["vref_dcr"], y_tap, 3, 4, "vref_dcr")
wire(3, 0.4, "vref_dcr", (X_PIN["vref_dcr"], y_tap), (X_PIN["vref_dcr"], VREF_DCR_TAP[1]))

# vrep on the metal-4 line from the PMOS pedestal
x_tap = caps["vrep"][0] + 26.0
top_plate("vrep", x_tap, 111.0)

# ---------------------------------------------------------------- write
check()
drawing.write()
print(f"bias_mirror {WIDTH} x {HEIGHT}")
