* ----------------------------------------------------------------------------
* acq_boost.sp: windowed slew boost of one DC-restore loop
* ----------------------------------------------------------------------------
.subckt acq_boost sense ref gate vrep en enb park parkb vdd vss

* ---------------------------------------------------------------- enable
* vb follows vrep only with the mode on and the loop not parked; every
* current of the block is a copy of the sink replica's, so off it is zero.
xe1   vrep  en     ve    vss  sg13_hv_nmos w=1u l=0.45u      ; pass, no DC current
xe2   ve    parkb  vb    vss  sg13_hv_nmos w=1u l=0.45u      ; as xe1
xe3   vb    enb    vss   vss  sg13_hv_nmos w=1u l=0.45u      ; vb to vss when off, minimum HV switch
xe4   vb    park   vss   vss  sg13_hv_nmos w=1u l=0.45u      ; as xe3
xe5   pb    en     vdd   vdd  sg13_hv_pmos w=1u l=0.4u       ; PMOS bias to vdd when off, minimum HV switch
xe6   pb    parkb  vdd   vdd  sg13_hv_pmos w=1u l=0.4u       ; as xe5

* ---------------------------------------------------------------- replica units
* Every NMOS source below is one unit, half of the replica: 5u/2u on its
* own 50 kOhm rppd (0.5u/96u), so 0.5 uA with the replica's 25 mV of
* degeneration.
xmt1  tail  vb     st1   vss  sg13_hv_nmos w=5u l=2u         ; It, four units, 2 uA
xrt1  st1   vss    vss   rppd w=0.5u l=96u                   ; 50 kOhm, 25 mV at 0.5 uA as the replica
xmt2  tail  vb     st2   vss  sg13_hv_nmos w=5u l=2u         ; unit
xrt2  st2   vss    vss   rppd w=0.5u l=96u                   ; as xrt1
xmt3  tail  vb     st3   vss  sg13_hv_nmos w=5u l=2u         ; unit
xrt3  st3   vss    vss   rppd w=0.5u l=96u                   ; as xrt1
xmt4  tail  vb     st4   vss  sg13_hv_nmos w=5u l=2u         ; unit
xrt4  st4   vss    vss   rppd w=0.5u l=96u                   ; as xrt1
xmh1  chi   vb     sh1   vss  sg13_hv_nmos w=5u l=2u         ; 3/4 of It, three units
xrh1  sh1   vss    vss   rppd w=0.5u l=96u                   ; as xrt1
xmh2  chi   vb     sh2   vss  sg13_hv_nmos w=5u l=2u         ; unit
xrh2  sh2   vss    vss   rppd w=0.5u l=96u                   ; as xrt1
xmh3  chi   vb     sh3   vss  sg13_hv_nmos w=5u l=2u         ; unit
xrh3  sh3   vss    vss   rppd w=0.5u l=96u                   ; as xrt1
xml   clo   vb     sl    vss  sg13_hv_nmos w=5u l=2u         ; 1/4 of It, one unit
xrl   sl    vss    vss   rppd w=0.5u l=96u                   ; as xrt1
xmbu  pb    vb     sbu   vss  sg13_hv_nmos w=5u l=2u         ; boost bias, one unit
xrbu  sbu   vss    vss   rppd w=0.5u l=96u                   ; as xrt1

* ---------------------------------------------------------------- window comparator
* One degenerated pair, sense against ref. The current of the sense side,
* copied twice, is compared with 3/4 and 1/4 of the tail, which it crosses
* about 0.27 V either side of ref: (3/4 - 1/4) It Rd plus n Vt ln 3, and
* the channel-length modulation of the units lifts both trips by some 30 mV.
xm1   d1    sense  s1    vss  sg13_hv_nmos w=10u l=1u        ; gm/ID 24 at 1 uA
xm2   vdd   ref    s2    vss  sg13_hv_nmos w=10u l=1u        ; matched to xm1
xrd1  s1    tail   vss   rppd w=0.5u l=384u                  ; Rd 200 kOhm, four units' length
xrd2  s2    tail   vss   rppd w=0.5u l=384u                  ; matched to xrd1
xm3   d1    d1     vdd   vdd  sg13_hv_pmos w=4u l=4u         ; sense-side current, gm/ID 7 for close copies
xm4   chi   d1     vdd   vdd  sg13_hv_pmos w=4u l=4u         ; copy against the upper trip
xm5   clo   d1     vdd   vdd  sg13_hv_pmos w=4u l=4u         ; copy against the lower trip
xoh1  chi   enb    vss   vss  sg13_hv_nmos w=1u l=0.45u      ; chi low when off, minimum HV switch
xoh2  chi   park   vss   vss  sg13_hv_nmos w=1u l=0.45u      ; as xoh1
xol1  clo   en     vdd   vdd  sg13_hv_pmos w=1u l=0.4u       ; clo high when off, minimum HV switch
xol2  clo   parkb  vdd   vdd  sg13_hv_pmos w=1u l=0.4u       ; as xol1

* ---------------------------------------------------------------- buffers
* Long devices keep the crossing current small while a trip node moves, and
* slow the switch edges to some 20 ns: with 1 um devices the ns edge of dn
* stalled the whole front end's transient at the trip (timestep too small).
xbh1n chib  chi    vss   vss  sg13_hv_nmos w=1u l=4u         ; long, see above
xbh1p chib  chi    vdd   vdd  sg13_hv_pmos w=1u l=4u         ; long, see above
xbh2n dn    chib   vss   vss  sg13_hv_nmos w=1u l=4u         ; long, see above
xbh2p dn    chib   vdd   vdd  sg13_hv_pmos w=1u l=4u         ; long, see above
xbl1n clob  clo    vss   vss  sg13_hv_nmos w=1u l=4u         ; long, see above
xbl1p clob  clo    vdd   vdd  sg13_hv_pmos w=1u l=4u         ; long, see above
xbl2n upb   clob   vss   vss  sg13_hv_nmos w=1u l=4u         ; long, see above
xbl2p upb   clob   vdd   vdd  sg13_hv_pmos w=1u l=4u         ; long, see above

* ---------------------------------------------------------------- boost currents
* 0.25 uA each way, about 35 times the integrator's largest output current
xmpd  pb    pb     vdd   vdd  sg13_hv_pmos w=4u l=4u m=2     ; diode, two units
xmpu  pu    pb     vdd   vdd  sg13_hv_pmos w=4u l=4u         ; one unit, 0.25 uA up
xmpn  nb    pb     vdd   vdd  sg13_hv_pmos w=4u l=4u         ; one unit into the NMOS diode
xmnd  nb    nb     vss   vss  sg13_hv_nmos w=2u l=4u         ; long for a copy within a few %
xmnu  pdn   nb     vss   vss  sg13_hv_nmos w=2u l=4u         ; matched to xmnd, 0.25 uA down
xsu   pu    upb    gate  vdd  sg13_hv_pmos w=1u l=2u         ; on under the window, l 2u for picoamperes off
xsd   gate  dn     pdn   vss  sg13_hv_nmos w=1u l=2u         ; on over the window, l 2u for picoamperes off
.ends acq_boost
