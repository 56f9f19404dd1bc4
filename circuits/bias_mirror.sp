* ----------------------------------------------------------------------------
* bias_mirror.sp: bias currents, vref string and sink replica
* ----------------------------------------------------------------------------

.subckt bias_mirror iref vref vref_dcr vrep ib_tia_a ib_tia_b ib_dcr_a ib_dcr_b ib_out ib_dac ib_dac_cas vdd vss

* ============================================================================
* NMOS reference, 0.2 uA units
* ============================================================================
* Every mirror device has 0.35 V of rppd degeneration, which cuts the effect
* of threshold mismatch on ib_dac about fivefold. The resistor in series with
* iref lifts the cascode gates 0.25 V above gn (wide-swing cascode without an
* extra branch).
*
* xmclamp bounds the voltage across xrcas during the operating-point search.
* Without it the r3_cmc resistor absorbs the whole compliance of the iref
* source and ngspice settles on a false solution near -1e16 V. The clamp stays
* below threshold in operation, and its current ends in gn anyway.

xrcas    iref      gn     vss    rppd         w=1u   l=97u          ; 25 kOhm x 10 uA gives the 0.25 V cascode lift
xmclamp  iref      iref   gn     vss  sg13_hv_nmos  w=1u   l=8u     ; off in operation, minimum useful size
xmcref   gn        iref   cref   vss  sg13_hv_nmos  w=4u   l=2u  m=50   ; gm/ID 22, ID/W 0.05 uA/um from the L = 2 um table
xmref    cref      gn     sref   vss  sg13_hv_nmos  w=12u  l=8u  m=50   ; gm/ID 19, ID/W 0.017 uA/um from the L = 8 um table
xrref    sref      vss    vss    rppd         w=4u   l=539.8u       ; 35 kOhm, 4 um wide to keep its mismatch below ib_dac's

* ============================================================================
* Precision outputs
* ============================================================================

* ib_dac, 0.8 uA
* The DAC full scale follows this current directly. Its 384 um2 of gate and
* 1700 um2 of resistor give about 0.1 % sigma against iref.
xmcdac   ib_dac    iref   cdac   vss  sg13_hv_nmos  w=4u   l=2u  m=4    ; reference cascode density
xmdac    cdac      gn     sdac   vss  sg13_hv_nmos  w=12u  l=8u  m=4    ; 4 units
xrdac    sdac      vss    vss    rppd         w=1u   l=1703u        ; 437.5 kOhm

* ib_dac_cas, 1 uA
* Sets the test DAC's cascode bias. Fed from gn, it cannot rest at zero
* current while iref flows.
xmcdcas  ib_dac_cas iref  cdcas  vss  sg13_hv_nmos  w=4u   l=2u  m=5    ; reference cascode density
xmdcas   cdcas     gn     sdcas  vss  sg13_hv_nmos  w=12u  l=8u  m=5    ; 5 units
xrdcas   sdcas     vss    vss    rppd         w=1u   l=1362u        ; 350 kOhm

* PMOS mirror feed, 2 uA
xmcfeed  pgate     iref   cfeed  vss  sg13_hv_nmos  w=4u   l=2u  m=10   ; reference cascode density
xmfeed   cfeed     gn     sfeed  vss  sg13_hv_nmos  w=12u  l=8u  m=10   ; 10 units
xrfeed   sfeed     vss    vss    rppd         w=1u   l=681u         ; 175 kOhm

* ============================================================================
* PMOS mirror, 1 uA units
* ============================================================================

xmpin    pgate     pgate  vdd    vdd  sg13_hv_pmos  w=12u  l=8u  m=2    ; gm/ID 8, ID/W 0.083 uA/um from the L = 8 um table
xmpref   vref_dcr  pgate  vdd    vdd  sg13_hv_pmos  w=12u  l=8u  m=10   ; gm/gds 3200 holds the Vds error near 0.3 %
xmprep   vrep      pgate  vdd    vdd  sg13_hv_pmos  w=12u  l=8u  m=1    ; 1 uA pedestal
xmpslave sdrain    pgate  vdd    vdd  sg13_hv_pmos  w=12u  l=8u  m=4    ; 4 uA into the short-channel reference

* ============================================================================
* Short-channel outputs, 1 uA units of 16 um2
* ============================================================================
* The TIA, integrator and output-stage biases tolerate 1 to 2 % of error, so
* they mirror a short-channel reference of their own rather than the 96 um2
* precision units. Its cascodes share the precision cascode line (iref),
* which holds every mirror device's drain at one voltage. The reference is
* fed from the PMOS mirror, so it has no zero-current state while iref
* flows. Every branch drops 0.1 V on rppd of one 1 um strip width, which
* halves the effect of threshold mismatch and lets the startup bench read
* each current.

xmscref  sdrain    iref   cslave vss  sg13_hv_nmos  w=4u   l=1u  m=4    ; cascode in weak inversion, about 0.5 V under the line
xmsref   cslave    sdrain sslave vss  sg13_hv_nmos  w=4u   l=4u  m=4    ; gm/ID 11, ID/W 0.25 uA/um from the L = 4 um table
xrsref   sslave    vss    vss    rppd         w=1u   l=96u          ; 25 kOhm, 0.1 V at 4 uA

* ib_tia_a, 10 uA
xmctia1  ib_tia_a  iref   ctia1  vss  sg13_hv_nmos  w=4u   l=1u  m=10   ; unit cascode
xmtia1   ctia1     sdrain stia1  vss  sg13_hv_nmos  w=4u   l=4u  m=10   ; 10 units, about 1 % sigma against the reference
xrtia1   stia1     vss    vss    rppd         w=1u   l=38.4u        ; 10 kOhm

* ib_tia_b, 10 uA
xmctia2  ib_tia_b  iref   ctia2  vss  sg13_hv_nmos  w=4u   l=1u  m=10   ; unit cascode
xmtia2   ctia2     sdrain stia2  vss  sg13_hv_nmos  w=4u   l=4u  m=10   ; 10 units
xrtia2   stia2     vss    vss    rppd         w=1u   l=38.4u        ; 10 kOhm

* ib_out, 20 uA
xmcout   ib_out    iref   cout   vss  sg13_hv_nmos  w=4u   l=1u  m=20   ; unit cascode
xmout    cout      sdrain sout   vss  sg13_hv_nmos  w=4u   l=4u  m=20   ; 20 units
xrout    sout      vss    vss    rppd         w=1u   l=19.2u        ; 5 kOhm

* ib_dcr_a, 1 uA
xmcdcr1  ib_dcr_a  iref   cdcr1  vss  sg13_hv_nmos  w=4u   l=1u         ; unit cascode
xmdcr1   cdcr1     sdrain sdcr1  vss  sg13_hv_nmos  w=4u   l=4u         ; one unit, its spread only moves f_HP
xrdcr1   sdcr1     vss    vss    rppd         w=1u   l=384u         ; 100 kOhm

* ib_dcr_b, 1 uA
xmcdcr2  ib_dcr_b  iref   cdcr2  vss  sg13_hv_nmos  w=4u   l=1u         ; unit cascode
xmdcr2   cdcr2     sdrain sdcr2  vss  sg13_hv_nmos  w=4u   l=4u         ; one unit
xrdcr2   sdcr2     vss    vss    rppd         w=1u   l=384u         ; 100 kOhm

* ============================================================================
* vref string, 10 kOhm units
* ============================================================================

xs1      vref      s1     vss    rppd         w=2u   l=77u          ; 10 kOhm
xs2      s1        s2     vss    rppd         w=2u   l=77u          ; 10 kOhm
xs3      s2        s3     vss    rppd         w=2u   l=77u          ; 10 kOhm
xs4      s3        s4     vss    rppd         w=2u   l=77u          ; 10 kOhm
xs5      s4        s5     vss    rppd         w=2u   l=77u          ; 10 kOhm
xs6      s5        s6     vss    rppd         w=2u   l=77u          ; 10 kOhm
xs7      s6        s7     vss    rppd         w=2u   l=77u          ; 10 kOhm
xs8      s7        s8     vss    rppd         w=2u   l=77u          ; 10 kOhm
xs9      s8        s9     vss    rppd         w=2u   l=77u          ; 10 kOhm
xs10     s9        s10    vss    rppd         w=2u   l=77u          ; 10 kOhm
xs11     s10       s11    vss    rppd         w=2u   l=77u          ; 10 kOhm
xs12     s11       vss    vss    rppd         w=2u   l=77u          ; 10 kOhm
xs13     vref_dcr  vref   vss    rppd         w=2u   l=77u          ; 10 kOhm, 100 mV above vref

* decoupling
* Noise on vref and vref_dcr is common to both halves and cancels in Vod
* but for their mismatch, so 2 pF (about 45 uV rms, a 0.6 MHz corner on
* the string) is enough; the noise bench prints both.
xcref    vref      vss           cap_cmim     w=36.5u l=36.5u       ; 2 pF
xcdcr    vref_dcr  vss           cap_cmim     w=36.5u l=36.5u       ; 2 pF

* ============================================================================
* TIA input sink replica
* ============================================================================

xmrep    vrep      vrep   srep   vss  sg13_hv_nmos  w=10u  l=2u         ; copy of the tia_half sink
xrrep    srep      vss    vss    rppd         w=1u   l=96u          ; 25 kOhm, copy of the sink degeneration
xcrep    vrep      vss           cap_cmim     w=52u  l=52u          ; 4 pF

.ends bias_mirror
