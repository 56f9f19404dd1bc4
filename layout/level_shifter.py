# ----------------------------------------------------------------------------
# level_shifter.py: placement and wiring of the level shifter
# ----------------------------------------------------------------------------
from drawing import CONT, NWELL, POLY, TGO, Drawing

drawing = Drawing("level_shifter")
rect, metal, wire = drawing.rect, drawing.metal, drawing.wire
stack, place, pin = drawing.stack, drawing.place, drawing.pin


def column(x_net, y0, y1):
    """Metal-1 run of one source or drain column, 0.16 um wide."""
    metal(1, x_net - 0.08, y0, x_net + 0.08, y1)


def gate_contact(x, y, poly_x0, poly_x1):
    """Contact on a poly bridge between two gates, with its metal-1 pad."""
    rect(POLY, min(poly_x0, x - 0.15), y - 0.15, max(poly_x1, x + 0.15), y + 0.15)
    rect(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    metal(1, x - 0.13, y - 0.13, x + 0.13, y + 0.13)


# ---------------------------------------------------------------- floorplan
# One 10 um column, logic at the top and outputs at the bottom. From the
# bottom: vdd rail, HV PMOS row in the vdd well, n1 and n2 tracks, HV NMOS
# row, vss rail, thin-oxide inverter, vddd rail. Wells, oxide and rails run
# edge to edge, so neighbours in a row merge them.
WIDTH = 10.0
VDD_Y, PMOS_Y, LOAD_UPPER_Y = 0.62, 2.3, 4.0
TRACK_Y, NMOS_Y = 5.95, 6.6
VSS_Y, INVERTER_N_Y, INVERTER_GATE_Y, INVERTER_P_Y = 11.5, 12.9, 13.85, 14.3
VDDD_Y = 15.9
HEIGHT = VDDD_Y + 1.0 + 0.24
HV_WELL_TOP = PMOS_Y + 3.0 + 0.62
TGO_TOP = 11.2
LV_WELL_BOTTOM = INVERTER_GATE_Y

# ---------------------------------------------------------------- wells, oxide, taps
rect(NWELL, 0.0, 0.0, WIDTH, HV_WELL_TOP)
rect(TGO, 0.0, 0.0, WIDTH, TGO_TOP)
rect(NWELL, 0.0, LV_WELL_BOTTOM, WIDTH, HEIGHT)

# The kit's ntap1 carries nBuLay 0.24 um beyond its active, so each well tap
# stops 1 um short of the cell edges to keep NBL.b (1.5 um) to the next cell.
place("shift_ntap", 1.0, VDD_Y)
place("shift_ptap", 0.3, VSS_Y)
place("shift_ntap", 1.0, VDDD_Y)
for name, y in (("vdd", VDD_Y), ("vss", VSS_Y), ("vddd", VDDD_Y)):
    pin(1, name, 0.0, y, WIDTH, y + 1.0)

# ---------------------------------------------------------------- output buffers
# Each buffer is a PMOS under an NMOS on one poly line, contacted in the gap
# between the rows. The drain columns face the cell edge and the sources the
# centre, so that n1 and n2 reach the gate contacts on metal 1.
BUFFER_P = {"y": 0.62, "yb": WIDTH - 0.62 - 1.08}
drains = {}
for net, x in BUFFER_P.items():
    x_n = x - 0.025
    place("shift_buf_p", x, PMOS_Y)
    place("shift_buf_n", x_n, NMOS_Y)
    left_p, right_p = x + 0.15, x + 0.93
    left_n, right_n = x_n + 0.15, x_n + 0.98
    if net == "y":
        drain_p, source_p, drain_n, source_n = left_p, right_p, left_n, right_n
        contact_x = x + 0.54 + 0.08
    else:
        drain_p, source_p, drain_n, source_n = right_p, left_p, right_n, left_n
        contact_x = x + 0.54 - 0.08
    column(source_p, VDD_Y + 0.5, PMOS_Y + 3.0)
    column(source_n, NMOS_Y, VSS_Y + 0.5)
    metal(1, min(drain_p, drain_n) - 0.08, PMOS_Y, max(drain_p, drain_n) + 0.08, NMOS_Y + 1.0)
    rect(POLY, x + 0.34, PMOS_Y + 3.0, x + 0.74, NMOS_Y)
    rect(POLY, x_n + 0.34, TRACK_Y, x_n + 0.79, NMOS_Y)
    gate_contact(contact_x, TRACK_Y, x_n + 0.34, x_n + 0.79)
    drains[net] = (drain_p, contact_x)

# ---------------------------------------------------------------- pull-downs
# xmn1 under a on the left, xmn2 under ab on the right, both S D S with the
# drain column taken down to its track.
PULL_X = {"n1": 2.2, "n2": WIDTH - 2.2 - 1.96}
pull_gate = {}
for net, x in PULL_X.items():
    pitch, first, last = drawing.transistor("shift_pull", x, NMOS_Y, 0.45, 2, 4.0)
    drawing.gate_strap(first, last, 0.45, NMOS_Y + 4.0)
    for source in (x + 0.15, x + 0.15 + 2 * pitch):
        column(source, NMOS_Y, VSS_Y + 0.5)
    column(x + 0.15 + pitch, TRACK_Y, NMOS_Y)
    pull_gate[net] = (x + 0.15 + pitch, NMOS_Y + 4.0 + 0.38)

# ---------------------------------------------------------------- cross-coupled loads
# The two loads are stacked in the centre, sources on their right columns.
# The upper one drives n1 from its left column and takes n2 on its gate; the
# lower one drives n2, which crosses n1 on metal 2, and takes n1.
LOAD_X = (WIDTH - 2.68) / 2
load_left, load_right = LOAD_X + 0.15, LOAD_X + 2.53
gate_x = LOAD_X + 0.34 + 1.0
for y in (PMOS_Y, LOAD_UPPER_Y):
    _, first, last = drawing.transistor("shift_load", LOAD_X, y, 2.0, 1, 0.5)
    drawing.gate_strap(first, last, 2.0, y + 0.5)
column(load_right, VDD_Y + 0.5, LOAD_UPPER_Y + 0.5)

upper_gate_y, lower_gate_y = LOAD_UPPER_Y + 0.5 + 0.38, PMOS_Y + 0.5 + 0.38
column(load_left, lower_gate_y - 0.13, TRACK_Y)
wire(1, 0.26, (load_left, lower_gate_y), (gate_x, lower_gate_y))
column(gate_x, upper_gate_y, TRACK_Y)

stack(load_left, PMOS_Y + 0.25, 1, 2)
wire(2, 0.4, (load_left, PMOS_Y + 0.25), (load_left, TRACK_Y), (gate_x, TRACK_Y))
stack(gate_x, TRACK_Y, 1, 2)

# ---------------------------------------------------------------- n1 and n2 tracks
wire(1, 0.26, (drains["y"][1], TRACK_Y), (load_left, TRACK_Y))
wire(1, 0.26, (gate_x, TRACK_Y), (drains["yb"][1], TRACK_Y))

# ---------------------------------------------------------------- input inverter
# Thin-oxide NMOS under PMOS on one poly line, contacted left of the gate so
# that the drain line ab passes it. The vddd well starts at the contact, far
# from the vdd well below.
INVERTER_X = 4.6
place("shift_in_n", INVERTER_X, INVERTER_N_Y)
place("shift_in_p", INVERTER_X, INVERTER_P_Y)
in_source, in_drain = INVERTER_X + 0.15, INVERTER_X + 0.66
column(in_source, VSS_Y + 0.5, INVERTER_N_Y + 0.5)
column(in_source, INVERTER_P_Y, VDDD_Y + 0.5)
column(in_drain, INVERTER_N_Y, INVERTER_P_Y + 1.0)
rect(POLY, INVERTER_X + 0.34, INVERTER_N_Y + 0.5, INVERTER_X + 0.47, INVERTER_P_Y)
in_contact = INVERTER_X + 0.25
gate_contact(in_contact, INVERTER_GATE_Y, INVERTER_X + 0.34, INVERTER_X + 0.47)

# ---------------------------------------------------------------- input a and ab
# a comes down on metal 2 from the top edge to the inverter and xmn1, ab
# leaves the inverter's NMOS drain on metal 2 for xmn2.
A_X = 3.2
wire(2, 0.4, (A_X, HEIGHT - 0.2), (A_X, pull_gate["n1"][1]))
stack(A_X, INVERTER_GATE_Y, 1, 2)
wire(1, 0.26, (A_X, INVERTER_GATE_Y), (in_contact, INVERTER_GATE_Y))
stack(A_X, pull_gate["n1"][1], 1, 2)
pin(2, "a", A_X - 0.2, HEIGHT - 1.0, A_X + 0.2, HEIGHT)

ab_y = INVERTER_N_Y + 0.25
stack(in_drain, ab_y, 1, 2)
wire(2, 0.4, (in_drain, ab_y), (pull_gate["n2"][0], ab_y), pull_gate["n2"])
stack(*pull_gate["n2"], 1, 2)

# ---------------------------------------------------------------- outputs
# y and yb leave on metal 3 and metal 4 at the same x on the bottom edge,
# over the vdd rail.
OUT_X, OUT_Y = WIDTH / 2, PMOS_Y + 1.5
for net, level in (("y", 3), ("yb", 4)):
    x = drains[net][0]
    stack(x, OUT_Y, 1, level)
    wire(level, 0.4, (x, OUT_Y), (OUT_X, OUT_Y), (OUT_X, 0.2))
    pin(level, net, OUT_X - 0.2, 0.0, OUT_X + 0.2, 1.0)

# ---------------------------------------------------------------- write
drawing.write()
