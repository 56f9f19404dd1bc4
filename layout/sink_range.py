# ----------------------------------------------------------------------------
# sink_range.py: placement and wiring of the high-ambient sink
# ----------------------------------------------------------------------------
from drawing import TGO, VIA, Drawing

drawing = Drawing("sink_range")
rect, metal, wire = drawing.rect, drawing.metal, drawing.wire
stack, place, pin = drawing.stack, drawing.place, drawing.pin


# ---------------------------------------------------------------- transistors
def mos(name, x, y, length, fingers, width, columns, straps):
    """Place one kit transistor with a gate strap on top and a metal-2 strap
    for each net of its columns. Returns the gate strap's ends and y, and
    each strap's ends and y."""
    pitch, first, last = drawing.transistor(name, x, y, length, fingers, width)
    gate_left, gate_right = drawing.gate_strap(first, last, length, y + width)
    rows = {}
    for net, height in straps.items():
        xs = [x + 0.15 + index * pitch for index, owner in enumerate(columns) if owner == net]
        for column in xs:
            metal(1, column - 0.105, y + height - 0.155, column + 0.105, y + height + 0.155)
            rect((VIA[1], 0), column - 0.095, y + height - 0.095, column + 0.095, y + height + 0.095)
        wire(2, 0.4, (xs[0], y + height), (xs[-1], y + height))
        rows[net] = (xs[0], xs[-1], y + height)
    return (gate_left + 0.13, gate_right - 0.13, y + width + 0.38), rows


# ---------------------------------------------------------------- floorplan
# The Rs2 row on the left, xmk2 under xsw on the right, the vss rail along
# the bottom edge and the in, gate and en pins on the top edge.
WIDTH, HEIGHT = 31.5, 30.0
RES_X, RES_Y, STRIP_PITCH, STRIP_LENGTH = 1.0, 4.0, 2.0, 24.0
SINK_X, SINK_Y = 24.0, 5.0
SWITCH_X, SWITCH_Y = 24.0, 17.5
RAIL_Y = 2.1

# ---------------------------------------------------------------- vss rail
place("range_ptap", 1.0, RAIL_Y - 0.5)
metal(2, 0.0, 0.0, WIDTH, RAIL_Y + 0.5)
x = 1.5
while x < 30.0:
    stack(x, RAIL_Y, 1, 2)
    x += 3.0
pin(2, "vss", 0.0, 0.0, WIDTH, 1.0)

# ---------------------------------------------------------------- Rs2
# Nine 24 um strips in series, the half's Rs unit, with a dummy strip at
# each end, shorted over its body and tied to vss. The chain enters at the
# top of strip 9, beside xmk2, and leaves at the bottom of strip 1.
TOP_HEAD, BOTTOM_HEAD = RES_Y + STRIP_LENGTH + 0.28, RES_Y - 0.28
STRIPS = 11


def strip_left(index):
    return RES_X + index * STRIP_PITCH


for index in range(STRIPS):
    place("range_rppd", strip_left(index), RES_Y)

for index in range(1, STRIPS - 2):
    head = BOTTOM_HEAD if index % 2 == 0 else TOP_HEAD
    metal(1, strip_left(index) + 0.02, head - 0.15, strip_left(index + 1) + 0.98, head + 0.15)

for index in (0, STRIPS - 1):
    centre = strip_left(index) + 0.5
    metal(1, centre - 0.5, RES_Y - 0.43, centre + 0.5, RES_Y + STRIP_LENGTH + 0.43)
for index in (0, 1, STRIPS - 1):
    centre = strip_left(index) + 0.5
    wire(1, 0.3, (centre, BOTTOM_HEAD), (centre, RAIL_Y))

# ---------------------------------------------------------------- xmk2
# four 10 um fingers, sources ks2 on the outer and centre columns
gate, sink = mos("range_sink", SINK_X, SINK_Y, 1.0, 4, 10.0,
                 ["ks2", "kd", "ks2", "kd", "ks2"], {"ks2": 2.0, "kd": 8.0})
rect(TGO, SINK_X - 0.6, SINK_Y - 0.6, SINK_X + 6.4, SWITCH_Y + 6.3)

# ks2 to the top head of strip 9
entry = strip_left(STRIPS - 2) + 0.5
wire(2, 0.4, (entry, sink["ks2"][2]), (sink["ks2"][0], sink["ks2"][2]))
wire(2, 0.4, (entry, sink["ks2"][2]), (entry, TOP_HEAD))
stack(entry, TOP_HEAD, 1, 2)

# ---------------------------------------------------------------- xsw
# two 5 um fingers around one in column, drains kd on the outer columns
en, switch = mos("range_switch", SWITCH_X, SWITCH_Y, 1.0, 2, 5.0,
                 ["kd", "in", "kd"], {"kd": 1.0, "in": 4.0})
kd_x = sink["kd"][0]
wire(2, 0.4, (kd_x, sink["kd"][2]), (kd_x, switch["kd"][2]))

# ---------------------------------------------------------------- pins
PIN_X = {"in": switch["in"][0], "en": 27.5, "gate": 29.0}
stack(PIN_X["in"], switch["in"][2], 2, 3)
wire(3, 0.4, (PIN_X["in"], switch["in"][2]), (PIN_X["in"], HEIGHT - 0.2))

wire(1, 0.26, (en[1], en[2]), (PIN_X["en"], en[2]))
stack(PIN_X["en"], en[2], 1, 3)
wire(3, 0.4, (PIN_X["en"], en[2]), (PIN_X["en"], HEIGHT - 0.2))

wire(1, 0.26, (gate[1], gate[2]), (PIN_X["gate"], gate[2]))
stack(PIN_X["gate"], gate[2], 1, 3)
wire(3, 0.4, (PIN_X["gate"], gate[2]), (PIN_X["gate"], HEIGHT - 0.2))

for net, x in PIN_X.items():
    pin(3, net, x - 0.2, HEIGHT - 1.0, x + 0.2, HEIGHT)

# ---------------------------------------------------------------- write
drawing.write()
