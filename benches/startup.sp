startup: bias currents after a power-up ramp from 0 V
* ----------------------------------------------------------------------------
* startup.sp: power-up of the dark front end against its operating point
* ----------------------------------------------------------------------------
.include benches/cells.inc

* The sink pedestals settle through the slow restore loops. At ss_hot they
* are within 1 % after 4 ms, so the run holds 6 ms.
.param ramp=10u stop=6m
.csparam stop={stop}

* powerup=1 ramps the supplies from 0 V; the reference point sets it to 0.
* test=1 holds test_en high until test_end; the power-up keeps it at 0.
.param powerup=1 test=0 test_end=1

* ---------------------------------------------------------------- supplies
* Each source holds its full value as DC for the operating point and ramps
* from 0 V in the transient.
vsupply vdd   0 dc {vdd}  pwl(0 {vdd*(1-powerup)}  {ramp} {vdd})
vlogic  vddd  0 dc {vddd} pwl(0 {vddd*(1-powerup)} {ramp} {vddd})

* ---------------------------------------------------------------- reference current
* A tester's 10 uA source whose compliance rail is the ramping supply, as in
* the other benches. The current falls away within 0.25 V of vdd, so it
* rises with the supply until the pin settles.
biref vdd iref i = 10u * 0.5 * (1 + tanh((v(vdd) - v(iref) - 0.25) / 0.05))

* ---------------------------------------------------------------- dark photodiodes
* The ambient follows vscale as in benches/frontend.inc, here at 0 uA, so
* that the release of benches/release.inc reaches the reference point.
.param iamb_a=0 iamb_b=0
cpd_a vdd ina 5p
cpd_b vdd inb 5p
vscale scale 0 dc 1
gamb_a vdd ina scale 0 {iamb_a}
gamb_b vdd inb scale 0 {iamb_b}

* ---------------------------------------------------------------- output load
cload_p outp 0 0.5p
cload_n outn 0 0.5p

* ---------------------------------------------------------------- logic low through 1 kOhm
* test_en is driven by a source that stays at 0 V in the power-up.
rta3  0 trim_a3   1k
rta2  0 trim_a2   1k
rta1  0 trim_a1   1k
rta0  0 trim_a0   1k
rtb3  0 trim_b3   1k
rtb2  0 trim_b2   1k
rtb1  0 trim_b1   1k
rtb0  0 trim_b0   1k
rd4   0 dac_code4 1k
rd3   0 dac_code3 1k
rd2   0 dac_code2 1k
rd1   0 dac_code1 1k
rd0   0 dac_code0 1k
rsel  0 dac_sel   1k
rfast 0 fast_acq  1k
rhigh 0 amb_hi    1k
vtest stest 0 pwl(0 {test*vddd} {test_end} {test*vddd} {test_end+1n} 0)
rtest stest test_en 1k

xdut vdd vddd 0 ina inb outp outn iref
+ trim_a3 trim_a2 trim_a1 trim_a0 trim_b3 trim_b2 trim_b1 trim_b0
+ dac_code4 dac_code3 dac_code2 dac_code1 dac_code0 dac_sel test_en fast_acq amb_hi onarx

* Gear integration with a truncation tolerance of 1. It first carried the
* run past the test DAC's floating unit nodes (failure note 18), which the
* unit clamps now hold; with the default tolerance the ss_cold run still
* stops in the ramp, at 5.6 us at node iref (failure note 23).
.option method=gear trtol=1

.control
* Each current is read as the voltage across its rppd degeneration, or for
* the vref string as vref itself.
set labels = ( reference tia_a tia_b dcr_a dcr_b out dac dac_cas feed vref_string vrep sink_a sink_b )

* ---------------------------------------------------------------- power-up
save v(xdut.xcore.xbias_sref) v(xdut.xcore.xbias_stia1) v(xdut.xcore.xbias_stia2)
+ v(xdut.xcore.xbias_sdcr1) v(xdut.xcore.xbias_sdcr2) v(xdut.xcore.xbias_sout)
+ v(xdut.xcore.xbias_sdac) v(xdut.xcore.xbias_sdcas) v(xdut.xcore.xbias_sfeed)
+ v(xdut.vref) v(xdut.xcore.xbias_srep) v(xdut.xcore.xtia_a_ks) v(xdut.xcore.xtia_b_ks)
+ v(xdut.xcore.vo_a) v(xdut.xcore.vo_b) v(xdut.xcore.vref_dcr)
tran 1u $&stop 0 20u
let last = length(time) - 1
let final = vector(13)
let final[0]  = v(xdut.xcore.xbias_sref)[last]
let final[1]  = v(xdut.xcore.xbias_stia1)[last]
let final[2]  = v(xdut.xcore.xbias_stia2)[last]
let final[3]  = v(xdut.xcore.xbias_sdcr1)[last]
let final[4]  = v(xdut.xcore.xbias_sdcr2)[last]
let final[5]  = v(xdut.xcore.xbias_sout)[last]
let final[6]  = v(xdut.xcore.xbias_sdac)[last]
let final[7]  = v(xdut.xcore.xbias_sdcas)[last]
let final[8]  = v(xdut.xcore.xbias_sfeed)[last]
let final[9]  = v(xdut.vref)[last]
let final[10] = v(xdut.xcore.xbias_srep)[last]
let final[11] = v(xdut.xcore.xtia_a_ks)[last]
let final[12] = v(xdut.xcore.xtia_b_ks)[last]
let end_us = time[last] * 1e6
let shortfall_us = (stop - time[last]) * 1e6
echo "end_us = $&end_us"

* drift over the last fifth of the run, to show that it has settled
let mark = 0
while time[mark] < 0.8 * time[last]
  let mark = mark + 1
end
let early = vector(13)
let early[0]  = v(xdut.xcore.xbias_sref)[mark]
let early[1]  = v(xdut.xcore.xbias_stia1)[mark]
let early[2]  = v(xdut.xcore.xbias_stia2)[mark]
let early[3]  = v(xdut.xcore.xbias_sdcr1)[mark]
let early[4]  = v(xdut.xcore.xbias_sdcr2)[mark]
let early[5]  = v(xdut.xcore.xbias_sout)[mark]
let early[6]  = v(xdut.xcore.xbias_sdac)[mark]
let early[7]  = v(xdut.xcore.xbias_sdcas)[mark]
let early[8]  = v(xdut.xcore.xbias_sfeed)[mark]
let early[9]  = v(xdut.vref)[mark]
let early[10] = v(xdut.xcore.xbias_srep)[mark]
let early[11] = v(xdut.xcore.xtia_a_ks)[mark]
let early[12] = v(xdut.xcore.xtia_b_ks)[mark]
let drift = abs(final / early - 1) * 100
let settle_drift_pct = vecmax(drift)
echo "settle_drift_pct = $&settle_drift_pct"
set upplot = $curplot

* ---------------------------------------------------------------- operating point
* The reference point is solved in further loads of this netlist, from the
* parked restore loops with the supplies held at full value (startup_op.inc),
* so that nothing of the power-up above reaches it.
shell sh $ROOT/benches/startup_reference.sh run.sp $ROOT/benches/startup_op.inc reference.sp
source reference.sp
.endc
.end
