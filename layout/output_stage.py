# ----------------------------------------------------------------------------
# output_stage.py: placement and wiring of the output stage
# ----------------------------------------------------------------------------
from drawing import NWELL, TGO, VIA, Drawing

drawing = Drawing("output_stage")
top, rect, metal, wire = drawing.top, drawing.rect, drawing.metal, drawing.wire
stack, place, pin = drawing.stack, drawing.place, drawing.pin


# ---------------------------------------------------------------- transistors
def mos(name, x, y, length, fingers, width, columns, straps):
    """Place one kit transistor with a gate strap on top and a metal-2 strap
    across it for each net of its source and drain columns. The kit's PCell
    draws no gate contact, so the strap is drawn here.
    Returns the gate strap's ends and y, and the x of every column."""
    pitch, first, last = drawing.transistor(name, x, y, length, fingers, width)
    gate_left, gate_right = drawing.gate_strap(first, last, length, y + width)
    xs = [x + 0.15 + index * pitch for index in range(len(columns))]
    for net, height in straps.items():
        mine = [column for column, owner in zip(xs, columns) if owner == net]
        for column in mine:
            metal(1, column - 0.105, y + height - 0.155, column + 0.105, y + height + 0.155)
            rect((VIA[1], 0), column - 0.095, y + height - 0.095, column + 0.095, y + height + 0.095)
        wire(2, 0.4, (mine[0], y + height), (mine[-1], y + height))
    return (gate_left + 0.13, gate_right - 0.13, y + width + 0.38), xs


def bridge(column, top_of_column, gate):
    """Tie one source or drain column to the gate strap above it."""
    metal(1, column - 0.08, top_of_column - 0.1, column + 0.08, gate[2] + 0.13)
    end = gate[0] if column < gate[0] else gate[1]
    wire(1, 0.26, (min(column, end), gate[2]), (max(column, end), gate[2]))


def snap(value):
    return round(value / 0.005) * 0.005


# ---------------------------------------------------------------- floorplan
# Three rows, resistors at the bottom edge with the outputs, the tail
# sources in the middle, the input pair at the top edge with the inputs.
RES_Y, TAIL_Y, PAIR_Y = 7.0, 23.5, 57.0
HEIGHT = PAIR_Y + 24.0

# ---------------------------------------------------------------- input pair
# xmina as two 20-finger halves either side of xminb (A BB A), each in a well
# of its own source with a dummy finger at each end, so both devices share a
# centroid on the centre line.
PAIR_PITCH = 0.78
PAIR_DRAIN, PAIR_SOURCE = 2.0, 6.0
DUMMY_WIDTH, UNIT_GAP = 1.08, 0.30


def pair_well(x, net, drain, fingers, cell):
    """One pair well from its left edge: tap, dummy, device, dummy, tap.
    Returns the device's gate strap and the well's right edge."""
    left_tap = x + 0.7
    left_dummy = left_tap + 2.5
    unit = left_dummy + DUMMY_WIDTH + UNIT_GAP
    right_dummy = unit + fingers * PAIR_PITCH + 0.30 + UNIT_GAP
    right_tap = right_dummy + DUMMY_WIDTH + 1.5

    gate, dummy_columns = mos("outstage_pair_dummy", left_dummy, PAIR_Y, 0.4, 1, 20.0,
                              [net, net], {net: PAIR_SOURCE})
    bridge(dummy_columns[0], PAIR_Y + 20.0, gate)
    columns = [net if k % 2 == 0 else drain for k in range(fingers + 1)]
    unit_gate, _ = mos(cell, unit, PAIR_Y, 0.4, fingers, 20.0, columns,
                       {net: PAIR_SOURCE, drain: PAIR_DRAIN})
    gate, dummy_columns = mos("outstage_pair_dummy", right_dummy, PAIR_Y, 0.4, 1, 20.0,
                              [net, net], {net: PAIR_SOURCE})
    bridge(dummy_columns[1], PAIR_Y + 20.0, gate)

    # taps, and the source strap across taps, dummies and device
    for tap in (left_tap, right_tap):
        place("outstage_ntap_pair", tap, PAIR_Y)
        stack(tap + 0.5, PAIR_Y + PAIR_SOURCE, 1, 2)
    wire(2, 0.4, (left_tap + 0.5, PAIR_Y + PAIR_SOURCE), (right_tap + 0.5, PAIR_Y + PAIR_SOURCE))
    return unit_gate, right_tap + 1.0 + 0.7


WELL_GAP = 1.9
X0 = 1.0
gate_al, right = pair_well(X0, "sa", "outp", 20, "outstage_pair_a")
well_al = (X0, right)
XB = right + WELL_GAP
gate_b, right = pair_well(XB, "sb", "outn", 40, "outstage_pair_b")
well_b = (XB, right)
XA2 = right + WELL_GAP
gate_ar, right = pair_well(XA2, "sa", "outp", 20, "outstage_pair_a")
well_ar = (XA2, right)
PAIR_RIGHT = right

for x0, x1 in (well_al, well_b, well_ar):
    rect(NWELL, x0, PAIR_Y - 0.8, x1, PAIR_Y + 21.2)
rect(TGO, X0 - 0.4, PAIR_Y - 1.2, PAIR_RIGHT + 0.4, PAIR_Y + 21.6)

CENTRE = snap((X0 + PAIR_RIGHT) / 2)

# ---------------------------------------------------------------- tail sources
# One 22-finger device whose drain columns are shared out A B B A A bias B B
# A B A: both tails have their centroid on the bias column, at the centre
# line, with a dummy finger on vdd at each end.
TAIL_LENGTH, TAIL_PITCH, TAIL_FINGERS = 2.0, 2.38, 22
TAIL_VDD, TAIL_SB, TAIL_SA = 4.0, 20.0, 24.0
DRAINS = ["sa", "sb", "sb", "sa", "sa", "ibias", "sb", "sb", "sa", "sb", "sa"]
tail_x = snap(CENTRE - (TAIL_FINGERS * TAIL_PITCH + 0.30) / 2)
tail_columns = []
for drain in DRAINS:
    tail_columns += ["vdd", drain]
tail_columns.append("vdd")
tail_gate, tail_xs = mos("outstage_tail", tail_x, TAIL_Y, TAIL_LENGTH, TAIL_FINGERS, 28.0,
                         tail_columns, {"vdd": TAIL_VDD, "sb": TAIL_SB, "sa": TAIL_SA})
bias_column = tail_xs[tail_columns.index("ibias")]
bridge(bias_column, TAIL_Y + 28.0, tail_gate)

left_dummy = tail_x - 0.30 - 2.68
right_dummy = tail_x + TAIL_FINGERS * TAIL_PITCH + 0.30 + 0.30
gate, xs = mos("outstage_tail_dummy", left_dummy, TAIL_Y, TAIL_LENGTH, 1, 28.0,
               ["vdd", "vdd"], {"vdd": TAIL_VDD})
bridge(xs[0], TAIL_Y + 28.0, gate)
gate, xs = mos("outstage_tail_dummy", right_dummy, TAIL_Y, TAIL_LENGTH, 1, 28.0,
               ["vdd", "vdd"], {"vdd": TAIL_VDD})
bridge(xs[1], TAIL_Y + 28.0, gate)

# well taps on both sides, and in rows below the well and above the gate
# strap, so that no part of the tail is more than 20 um from a tie (LU.a)
tail_taps = (left_dummy - 2.5, right_dummy + 2.68 + 1.5)
TAP_ROWS = (TAIL_Y - 2.5, TAIL_Y + 29.2)
for x in tail_taps:
    place("outstage_ntap", x, TAIL_Y + 2.0)
    stack(x + 0.5, TAIL_Y + TAIL_VDD, 1, 2)
    wire(1, 0.6, (x + 0.5, TAP_ROWS[0] + 0.5), (x + 0.5, TAP_ROWS[1] + 0.5))
for y in TAP_ROWS:
    place("outstage_ntap_row", tail_taps[0], y)
rect(NWELL, tail_taps[0] - 0.7, TAP_ROWS[0] - 0.7, tail_taps[1] + 1.7, TAP_ROWS[1] + 1.7)
rect(TGO, tail_taps[0] - 1.1, TAP_ROWS[0] - 1.1, tail_taps[1] + 2.1, TAP_ROWS[1] + 2.1)

# ---------------------------------------------------------------- resistors
# RL a, RL b and 2Rs are chains of one rppd strip, interleaved in one row so
# that each has its centroid on the centre line, with a dummy strip on vss at
# each end. Strip p of the row holds the net ORDER[p].
ORDER = "abRabRabRabRbaRbaRbaRba"
STRIP_PITCH, STRIP_LENGTH = 3.0, 9.4
row_x = snap(CENTRE - (len(ORDER) + 1) * STRIP_PITCH / 2 - 1.0)
TOP_HEAD, BOTTOM_HEAD = RES_Y + STRIP_LENGTH + 0.28, RES_Y - 0.28
TOP_TRACK = {"R": TOP_HEAD + 1.0, "a": TOP_HEAD + 1.8, "b": TOP_HEAD + 2.6}
BOTTOM_TRACK = {"R": BOTTOM_HEAD - 1.0, "a": BOTTOM_HEAD - 1.8, "b": BOTTOM_HEAD - 2.6}
PTAP_Y = 1.6


def strip_centre(position):
    return row_x + STRIP_PITCH * (position + 1) + 1.0


for position in range(-1, len(ORDER) + 1):
    place("outstage_rppd", strip_centre(position) - 1.0, RES_Y)

# chains, entered at the bottom head of their first strip
chains = {net: [p for p, owner in enumerate(ORDER) if owner == net] for net in "abR"}
for net, strips in chains.items():
    for index, (here, there) in enumerate(zip(strips, strips[1:])):
        head, track = (TOP_HEAD, TOP_TRACK[net]) if index % 2 == 0 else (BOTTOM_HEAD, BOTTOM_TRACK[net])
        for position in (here, there):
            x = strip_centre(position)
            wire(1, 0.3, (x, head), (x, track))
            stack(x, track, 1, 2)
        wire(2, 0.4, (strip_centre(here), track), (strip_centre(there), track))

# dummies shorted over their body, and the chain ends on vss, down to the
# substrate tap
vss_strips = [chains["a"][-1], chains["b"][0]]
for position in (-1, len(ORDER)):
    x = strip_centre(position)
    metal(1, x - 0.5, RES_Y - 0.43, x + 0.5, RES_Y + STRIP_LENGTH + 0.43)
for position in [-1, len(ORDER)] + vss_strips:
    x = strip_centre(position)
    wire(1, 0.3, (x, BOTTOM_HEAD), (x, PTAP_Y + 0.5))

# substrate tap and vss rail along the bottom edge
place("outstage_ptap", strip_centre(-1) - 2.0, PTAP_Y)
rail_left, rail_right = strip_centre(-1) - 1.5, strip_centre(len(ORDER)) + 1.5
metal(2, rail_left, 0.0, rail_right, PTAP_Y + 1.0)
x = rail_left + 0.5
while x < rail_right - 0.4:
    stack(x, PTAP_Y + 0.5, 1, 2)
    x += 3.0
pin(2, "vss", CENTRE - 0.5, 0.0, CENTRE + 0.5, 1.0)

# ---------------------------------------------------------------- sources
# sa joins both halves of xmina, the tail's sa columns and the 2Rs end at the
# bottom of strip 2. sb joins xminb, the tail's sb columns and the 2Rs end at
# the top of strip 20. Both run on metal 3 into the tail's metal-2 straps.
sa_start, sb_end = chains["R"][0], chains["R"][-1]
sa_riser, sb_riser = strip_centre(sa_start), strip_centre(sb_end)
SA_DROP = 20.5
sa_drops = (SA_DROP, snap(2 * CENTRE - SA_DROP))
sb_drops = (38.0, snap(2 * CENTRE - 38.0))

tail_sa = [x for x, net in zip(tail_xs, tail_columns) if net == "sa"]
tail_sb = [x for x, net in zip(tail_xs, tail_columns) if net == "sb"]
wire(2, 0.4, (min(sa_riser, sa_drops[0]), TAIL_Y + TAIL_SA), (max(tail_sa[-1], sa_drops[1]), TAIL_Y + TAIL_SA))
wire(2, 0.4, (min(tail_sb[0], sb_drops[0]), TAIL_Y + TAIL_SB), (max(sb_riser, sb_drops[1]), TAIL_Y + TAIL_SB))

stack(sa_riser, BOTTOM_HEAD, 1, 3)
wire(3, 0.4, (sa_riser, BOTTOM_HEAD), (sa_riser, TAIL_Y + TAIL_SA))
stack(sa_riser, TAIL_Y + TAIL_SA, 2, 3)
stack(sb_riser, TOP_HEAD, 1, 3)
wire(3, 0.4, (sb_riser, TOP_HEAD), (sb_riser, TAIL_Y + TAIL_SB))
stack(sb_riser, TAIL_Y + TAIL_SB, 2, 3)

for drops, height in ((sa_drops, TAIL_SA), (sb_drops, TAIL_SB)):
    for x in drops:
        stack(x, PAIR_Y + PAIR_SOURCE, 2, 3)
        wire(3, 0.4, (x, PAIR_Y + PAIR_SOURCE), (x, TAIL_Y + height))
        stack(x, TAIL_Y + height, 2, 3)

# ---------------------------------------------------------------- outputs
# outp runs down on metal 4 from the left pair half over the first strip of
# RL a to the bottom edge, and outn from the middle device over the last
# strip of RL b.
OUTP_LINE, OUTN_LINE = PAIR_Y - 1.5, PAIR_Y - 2.5
outp_x, outn_x = strip_centre(chains["a"][0]), strip_centre(chains["b"][-1])
outp_right = snap(2 * CENTRE - outp_x)
for x in (outp_x, outp_right):
    stack(x, PAIR_Y + PAIR_DRAIN, 2, 4)
wire(4, 0.4, (outp_right, PAIR_Y + PAIR_DRAIN), (outp_right, OUTP_LINE), (outp_x, OUTP_LINE))
wire(4, 0.4, (outp_x, PAIR_Y + PAIR_DRAIN), (outp_x, 0.2))
stack(outp_x, BOTTOM_HEAD, 1, 4)
pin(4, "outp", outp_x - 0.2, 0.0, outp_x + 0.2, 1.0)

stack(CENTRE, PAIR_Y + PAIR_DRAIN, 2, 3)
wire(3, 0.4, (CENTRE, PAIR_Y + PAIR_DRAIN), (CENTRE, OUTN_LINE))
stack(CENTRE, OUTN_LINE, 3, 4)
wire(4, 0.4, (CENTRE, OUTN_LINE), (outn_x, OUTN_LINE), (outn_x, 0.2))
stack(outn_x, BOTTOM_HEAD, 1, 4)
pin(4, "outn", outn_x - 0.2, 0.0, outn_x + 0.2, 1.0)

# ---------------------------------------------------------------- inputs
# ina joins the two halves of xmina on metal 3 above the pair, inb leaves the
# middle device on metal 4 and turns right, so ina is at the top left and
# inb at the top right.
INA_LINE, INB_LINE = PAIR_Y + 22.0, PAIR_Y + 23.5
gate_xs = {name: snap((gate[0] + gate[1]) / 2) for name, gate in
           (("al", gate_al), ("b", gate_b), ("ar", gate_ar))}
for name in ("al", "ar"):
    stack(gate_xs[name], gate_al[2], 1, 3)
    wire(3, 0.4, (gate_xs[name], gate_al[2]), (gate_xs[name], INA_LINE))
wire(3, 0.4, (gate_xs["al"], INA_LINE), (gate_xs["ar"], INA_LINE))
wire(3, 0.4, (gate_xs["al"], INA_LINE), (gate_xs["al"], HEIGHT - 0.2))
pin(3, "ina", gate_xs["al"] - 0.2, HEIGHT - 1.0, gate_xs["al"] + 0.2, HEIGHT)

stack(gate_xs["b"], gate_b[2], 1, 4)
wire(4, 0.4, (gate_xs["b"], gate_b[2]), (gate_xs["b"], INB_LINE), (gate_xs["ar"], INB_LINE),
     (gate_xs["ar"], HEIGHT - 0.2))
pin(4, "inb", gate_xs["ar"] - 0.2, HEIGHT - 1.0, gate_xs["ar"] + 0.2, HEIGHT)

# ---------------------------------------------------------------- bias and supply
# ibias and vdd leave on metal 2 at the left edge.
stack(tail_gate[0] + 0.8, tail_gate[2], 1, 2)
wire(2, 0.4, (tail_gate[0] + 0.8, tail_gate[2]), (0.2, tail_gate[2]))
pin(2, "ibias", 0.0, tail_gate[2] - 0.2, 1.0, tail_gate[2] + 0.2)

wire(2, 0.4, (tail_taps[0] + 0.5, TAIL_Y + TAIL_VDD), (tail_taps[1] + 0.5, TAIL_Y + TAIL_VDD))
wire(2, 1.0, (0.5, TAIL_Y + TAIL_VDD), (tail_taps[0] + 0.5, TAIL_Y + TAIL_VDD))
pin(2, "vdd", 0.0, TAIL_Y + TAIL_VDD - 0.5, 1.0, TAIL_Y + TAIL_VDD + 0.5)

# ---------------------------------------------------------------- write
drawing.write()
