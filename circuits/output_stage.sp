* ----------------------------------------------------------------------------
* output_stage.sp: degenerated PMOS pair, differential gain of two
* ----------------------------------------------------------------------------

.subckt output_stage ina inb outp outn ibias vdd vss

* ============================================================================
* Tail sources, 10 uA units
* ============================================================================

xmbias   ibias  ibias  vdd    vdd  sg13_hv_pmos  w=28u   l=2u  m=2     ; gm/ID 8, ID/W 0.36 uA/um from the L = 2 um table
xmtaila  sa     ibias  vdd    vdd  sg13_hv_pmos  w=28u   l=2u  m=10    ; 100 uA, Vdsat near 0.2 V for headroom at ss_cold
xmtailb  sb     ibias  vdd    vdd  sg13_hv_pmos  w=28u   l=2u  m=10    ; 100 uA

* ============================================================================
* Input pair
* ============================================================================

xmina    outp   ina    sa     sa   sg13_hv_pmos  w=800u  l=0.4u ng=40  ; gm/ID 20, ID/W 0.12 uA/um from the L = 0.4 um table
xminb    outn   inb    sb     sb   sg13_hv_pmos  w=800u  l=0.4u ng=40  ; gm/ID 20, ID/W 0.12 uA/um from the L = 0.4 um table

* ============================================================================
* Degeneration and loads, 1.25 kOhm rppd units
* ============================================================================
* Every resistor is a series chain of one strip (w = 2 um, l = 9.4 um,
* 1.25 kOhm at tt), so Ad = RL/Rs is set by the unit count, 8 to 3.5, and
* the heads and the corners cancel in the ratio. 2Rs is 8.75 kOhm, which
* puts Ad 0.5 % above the ratio of 10 and 8.8 kOhm.

* 2Rs = 7 units, 8.75 kOhm, 1/(gm Rs) = 0.12 at 1.95 mS
xrdeg1   sa     d1     vss    rppd         w=2u    l=9.4u
xrdeg2   d1     d2     vss    rppd         w=2u    l=9.4u
xrdeg3   d2     d3     vss    rppd         w=2u    l=9.4u
xrdeg4   d3     d4     vss    rppd         w=2u    l=9.4u
xrdeg5   d4     d5     vss    rppd         w=2u    l=9.4u
xrdeg6   d5     d6     vss    rppd         w=2u    l=9.4u
xrdeg7   d6     sb     vss    rppd         w=2u    l=9.4u

* RL = 8 units, 10 kOhm, 1 V common mode at 100 uA
xrloada1 outp   la1    vss    rppd         w=2u    l=9.4u
xrloada2 la1    la2    vss    rppd         w=2u    l=9.4u
xrloada3 la2    la3    vss    rppd         w=2u    l=9.4u
xrloada4 la3    la4    vss    rppd         w=2u    l=9.4u
xrloada5 la4    la5    vss    rppd         w=2u    l=9.4u
xrloada6 la5    la6    vss    rppd         w=2u    l=9.4u
xrloada7 la6    la7    vss    rppd         w=2u    l=9.4u
xrloada8 la7    vss    vss    rppd         w=2u    l=9.4u

xrloadb1 outn   lb1    vss    rppd         w=2u    l=9.4u
xrloadb2 lb1    lb2    vss    rppd         w=2u    l=9.4u
xrloadb3 lb2    lb3    vss    rppd         w=2u    l=9.4u
xrloadb4 lb3    lb4    vss    rppd         w=2u    l=9.4u
xrloadb5 lb4    lb5    vss    rppd         w=2u    l=9.4u
xrloadb6 lb5    lb6    vss    rppd         w=2u    l=9.4u
xrloadb7 lb6    lb7    vss    rppd         w=2u    l=9.4u
xrloadb8 lb7    vss    vss    rppd         w=2u    l=9.4u

.ends output_stage
