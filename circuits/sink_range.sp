* ----------------------------------------------------------------------------
* sink_range.sp: second ambient sink of the high-ambient range
* ----------------------------------------------------------------------------
* The gate is shared with the half's own sink, so Rs2 against the half's Rs
* sets both the current split and the restore loop's Gm at 50 uA. A larger
* Rs2 lowers that Gm but moves current into the main sink, whose drain sits
* at vref. The switch is on the drain side, so that with en low the input
* sees its drain junction alone and not xmk2's channel.
.subckt sink_range in gate en vss
xsw   in    en     kd    vss  sg13_hv_nmos w=10u l=1u ng=2     ; 1.5 kOhm at en 3.0 V and ss_hot, l = 1 um keeps its leakage at 125 C near 0.1 nA
xmk2  kd    gate   ks2   vss  sg13_hv_nmos w=40u l=1u ng=4     ; gm/ID 12 to 17 at 19 uA, for a small Vdsat under the 1.1 V on Rs2
xrs2  ks2   vss    vss   rppd w=1u l=216u                      ; Rs2 56 kOhm, nine 24 um strips of the half's Rs unit, Gm ratio 1.56 at ff_cold
.ends sink_range
