* ----------------------------------------------------------------------------
* dcr_integrator.sp: DC-restore integrator with park switch
* ----------------------------------------------------------------------------
.subckt dcr_integrator sense ref gate park parkb vrep ibias vdd vss

* ---------------------------------------------------------------- bias
xmb   ibias ibias vdd   vdd sg13_hv_pmos w=20u l=8u ng=10  ; diode, gm/ID 10, ID/W 0.05 uA/um from the L = 8 um table
xmt   tail  ibias vdd   vdd sg13_hv_pmos w=2u l=8u         ; tail 100 nA, one finger of xmb

* ---------------------------------------------------------------- input pair
* The pair runs in weak inversion without degeneration. Source resistors
* would flatten gm over temperature, but the rppd bcs corner takes most of
* that back at ff_cold, and the input-referred offset of the 15:1 mirrors
* grows by the same factor.
xm1   ds    sense tail  vdd sg13_hv_pmos w=16u l=4u ng=2   ; gm/ID 23, ID/W 0.003 uA/um from the L = 4 um table, gm 1.2 uS
xm2   dr    ref   tail  vdd sg13_hv_pmos w=16u l=4u ng=2   ; matched to xm1

* ---------------------------------------------------------------- mirrors, 15:1 down
xm3   ds    ds    vss   vss sg13_hv_nmos w=30u l=8u ng=15  ; gm/ID 27, ID/W 0.0017 uA/um from the L = 8 um table
xm4   dr    dr    vss   vss sg13_hv_nmos w=30u l=8u ng=15  ; matched to xm3
xm5   up    ds    vss   vss sg13_hv_nmos w=2u l=8u         ; one finger of xm3, 3.3 nA
xm6   up    up    vdd   vdd sg13_hv_pmos w=8u l=8u         ; gm/ID 25, ID/W 0.0004 uA/um from the L = 8 um table
xm7   ota   up    vdd   vdd sg13_hv_pmos w=8u l=8u         ; pull-up, gm/gds 10600 in the same table
xm8   ota   dr    vss   vss sg13_hv_nmos w=2u l=8u         ; pull-down, one finger of xm4, gm/gds 2400

* ---------------------------------------------------------------- park switches
xm9   ota   parkb gate  vss sg13_hv_nmos w=1u l=1u         ; pass gate, Ron irrelevant at nA
xm10  ota   park  gate  vdd sg13_hv_pmos w=1u l=1u         ; covers the gate range above 2 V
xm11  gate  park  vrep  vss sg13_hv_nmos w=1u l=1u         ; Vgs under -0.5 V when open, so leakage stays at fA

* ---------------------------------------------------------------- integrating capacitor
xc1   gate  vss   cap_cmim w=57.7u l=57.7u                 ; 4 x 5 pF, 20 pF total
xc2   gate  vss   cap_cmim w=57.7u l=57.7u
xc3   gate  vss   cap_cmim w=57.7u l=57.7u
xc4   gate  vss   cap_cmim w=57.7u l=57.7u
.ends dcr_integrator
