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
* Input pair and degeneration
* ============================================================================

xmina    outp   ina    sa     sa   sg13_hv_pmos  w=800u  l=0.4u ng=40  ; gm/ID 20, ID/W 0.12 uA/um from the L = 0.4 um table
xminb    outn   inb    sb     sb   sg13_hv_pmos  w=800u  l=0.4u ng=40  ; gm/ID 20, ID/W 0.12 uA/um from the L = 0.4 um table
xrdeg    sa     sb     vss    rppd         w=2u    l=67.8u             ; 2Rs = 8.8 kOhm, 1/(gm Rs) = 0.12 at 1.95 mS

* ============================================================================
* Loads
* ============================================================================

xrloada  outp   vss    vss    rppd         w=2u    l=77.1u             ; 10 kOhm, 1 V common mode at 100 uA
xrloadb  outn   vss    vss    rppd         w=2u    l=77.1u             ; 10 kOhm

.ends output_stage
