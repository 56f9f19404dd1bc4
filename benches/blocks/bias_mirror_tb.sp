bias_mirror block testbench
* ----------------------------------------------------------------------------
* bias_mirror_tb.sp: bias currents, references and power-up
* ----------------------------------------------------------------------------
.include circuits/bias_mirror.sp

* ============================================================================
* DC copy, every ib pin held 1.0 V below vdd
* ============================================================================

vsup    vdd   0     {vdd}
vhold   hold  0     {vdd - 1}
iiref   vdd   iref  10u

vtiaa   hold  ib_tia_a  0
vtiab   hold  ib_tia_b  0
vdcra   hold  ib_dcr_a  0
vdcrb   hold  ib_dcr_b  0
vout    hold  ib_out    0
vdac    hold  ib_dac    0
vdcas   hold  ib_dac_cas 0

xdut iref vref vref_dcr vrep ib_tia_a ib_tia_b ib_dcr_a ib_dcr_b ib_out ib_dac ib_dac_cas vdd 0 bias_mirror

* ============================================================================
* Power-up copy, supply and reference ramp together in 10 us
* ============================================================================

vsup2   vdd2  0     pwl(0 0 10u {vdd})
iiref2  vdd2  iref2 pwl(0 0 10u 10u)
vhold2  hold2 0     pwl(0 0 10u {vdd - 1})

xup iref2 vref2 vref_dcr2 vrep2 hold2 hold2 hold2 hold2 hold2 hold2 hold2 vdd2 0 bias_mirror

.option method=gear reltol=1e-4

.control
op
let vref_op = v(vref)
set vref_dc = $&vref_op
echo "vref_v = $&v(vref)"
echo "vref_dcr_v = $&v(vref_dcr)"
echo "vrep_v = $&v(vrep)"
let tiaa = i(vtiaa) * 1e6
let tiab = i(vtiab) * 1e6
let dcra = i(vdcra) * 1e6
let dcrb = i(vdcrb) * 1e6
let outc = i(vout) * 1e6
let dacc = i(vdac) * 1e6
let dcasc = i(vdcas) * 1e6
let supply = -i(vsup) * 1e6
echo "ib_tia_a_ua = $&tiaa"
echo "ib_tia_b_ua = $&tiab"
echo "ib_dcr_a_ua = $&dcra"
echo "ib_dcr_b_ua = $&dcrb"
echo "ib_out_ua = $&outc"
echo "ib_dac_ua = $&dacc"
echo "ib_dac_cas_ua = $&dcasc"
echo "i_vdd_ua = $&supply"

* compliance: lowest pin voltage with ib_out and ib_dac within 1 %
dc vhold 0 2 0.005
let last = length(i(vout)) - 1
let ratio_out = i(vout) / i(vout)[last]
let ratio_dac = i(vdac) / i(vdac)[last]
meas dc knee_out when ratio_out = 0.99 rise=1
meas dc knee_dac when ratio_dac = 0.99 rise=1
let knee = knee_out
if knee_dac > knee_out
  let knee = knee_dac
end
echo "compliance_v = $&knee"

* power-up
tran 0.1u 60u
let error = abs(v(vref2) - v(vref)) / v(vref)
meas tran vref_up find v(vref2) at=60u
meas tran settle_time when error = 0.01 fall=last
let settle = settle_time * 1e6
let vref_up_err_pct = abs(vref_up / $vref_dc - 1) * 100
echo "vref_up_v = $&vref_up"
echo "vref_up_err_pct = $&vref_up_err_pct"
echo "settle_us = $&settle"
.endc

.end
