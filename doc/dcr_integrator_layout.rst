dcr_integrator layout
=====================

.. image:: dcr_integrator_layout.png
   :width: 600

The DC-restore integrator (circuits/dcr_integrator.sp) is drawn on IHP
SG13G2 in a cell of 119.8 um by 169.4 um. Every device is a kit PCell of
the SG13_dev library (pmosHV, nmosHV, cmim, ntap1 and ptap1).
layout/devices.py writes each distinct device of
layout/dcr_integrator_devices.py once, and layout/dcr_integrator.py places
those cells at fixed coordinates and draws the gate straps, wires, vias and
pins. The schematic is unchanged by the drawing, because LVS merges the
split units and drops the shorted dummies.

1 Floorplan
-----------

The cell is divided into the regions listed below. Coordinates are in um
from the lower left corner of the drawing.

======================  ========================  ================================================================================
Region                  Extent (x, y)             Contents
======================  ========================  ================================================================================
NMOS mirrors            4 to 104, 3.5 to 25       xm3 with xm5 and xm4 with xm8, two rows each, substrate taps below and above
park switches           104 to 106, 6 to 40       xm9 and xm11 on the substrate, xm10 in the well
bias row                4 to 97, 28.5 to 34       xmt and xmb in one 11-finger device, well tap below
input pair              6 to 40, 37 to 46         xm1 and xm2 as ABBA units with a dummy at each end
PMOS mirror             48 to 85, 37 to 46        xm6 and xm7 sharing their source, a dummy at each end
integrating capacitor   2 to 120.4, 51 to 169.4   C_int as a 2 by 2 array of 5 pF cmim units
======================  ========================  ================================================================================

The vdd and vss rails run up the left edge on Metal3. vss also runs along
the bottom substrate tap on Metal2, and vdd along the top well tap. One
NWell holds every PMOS device and is tied to vdd.

2 Matching
----------

The input pair is one row of four 8 um units (l = 4 um) in the order xm1,
xm2, xm2, xm1, all with the source on the left, and a unit at each end
whose terminals are all on vdd. The two NMOS mirrors are drawn alike.
Each is two rows of one 8-finger nmosHV of 2 um fingers (l = 8 um) with a
shorted end dummy on either side. The first row holds eight fingers of
the diode (xm3 or xm4). In the second row the first seven columns carry
seven more diode fingers and the last column is the drain of the output
device (xm5 or xm8), so both sides of the 15:1 ratio are fingers of one
cell. The bias row is built the same way, with xmt as the first finger of
the xmb row. The PMOS mirror xm6 and xm7 is one 2-finger device with a dummy
at each end.

C_int is four equal 57.7 um cmim units. Their bottom plates (vss) are
merged on Metal5 and their top plates (gate) are joined on TopMetal1. A
TopMetal1 tab below the array takes the gate node down to the park
switches, so C_int stays on the gate node, on the switch side.

3 Pins
------

Every port is a labelled Metal3 pin on the bottom edge, between y = 0 and
1 um, as listed below.

=========  ==========  ==================================
Pin        x (um)      Note
=========  ==========  ==================================
vdd        1.1         1 um wide, end of the left rail
vss        2.9         1 um wide, end of the left rail
sense      14.04       gates of the xm1 units
ref        22.5        gates of the xm2 units
ibias      35.0        bias row diode
vrep       97.0        xm11
parkb      104.84      gate of xm9
park       111.0       gates of xm10 and xm11
gate       118.0       switches and C_int top plates
=========  ==========  ==================================

4 Results
---------

The figures below come from ``signoff run signoff/dcr_integrator.toml``,
which ends SIGNOFF PASS in about 2.5 minutes on two cores. The bench
benches/restore_loop.sp closes one DC-restore loop through the extracted
integrator (Magic, capacitance only) around the schematic tia_half, its
bias, trim shifters and output stage, with a 5 pF photodiode. The loop is
opened at the sink gate with a series voltage probe and a current probe.
Each margin is the worse of trim codes 0 and 15.

=======================================  ==========  ==========
Figure                                   0 uA        20 uA
=======================================  ==========  ==========
phase margin, tt                         89.5 deg    88.7 deg
phase margin, ss_hot                     89.6 deg    88.8 deg
phase margin, ss_cold                    89.5 deg    88.8 deg
phase margin, ff_cold                    89.4 deg    88.5 deg
=======================================  ==========  ==========

The layout checks gave the values below.

=======================================  ============
Figure                                   Value
=======================================  ============
DRC (kit KLayout deck)                   0 errors
LVS                                      match, 17 devices
dcr_integrator.area_um2                  20294
dcr_integrator.wiring_fF                 302
wiring capacitance on gate               46 fF
=======================================  ============

The planted fault tests/faults/integrator_inputs.patch swaps the pair's
gates in the schematic and in the drawn cell. signoff/dcr_integrator.toml
lists it with ``make gds`` as its build, and the restore loop then reads
about -91 deg at every corner.
