bias_startup: bias mirror outputs after a power-up ramp from 0 V
* ----------------------------------------------------------------------------
* bias_startup.sp: power-up of the bias mirror against its operating point
* ----------------------------------------------------------------------------
.include circuits/bias_mirror.sp

* The supply ramps in 10 us and the run ends 90 us later. vref settles to
* 1 % about 2 us after the ramp (block testbench), so 90 us leaves a wide
* margin for the 4 pF replica node.
.param ramp=10u stop=100u
.csparam stop={stop}

* ---------------------------------------------------------------- supply
* Full value as DC for the operating point, a ramp from 0 V in the transient.
vsupply vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})

* ---------------------------------------------------------------- reference current
* The tester's 10 uA source of benches/frontend.inc, whose compliance rail is
* the ramping supply, so it rises with vdd.
biref vdd iref i = 10u * 0.5 * (1 + tanh((v(vdd) - v(iref) - 0.25) / 0.05))

* ---------------------------------------------------------------- held outputs
* Each current output is held at its voltage in the dark front end at tt,
* counted down from vdd as the PMOS diodes it feeds are, and never below 0 V
* during the ramp. The 0 V sources read the currents.
bhold_tiaa  htiaa  0 v = max(v(vdd) - 0.862, 0)
bhold_tiab  htiab  0 v = max(v(vdd) - 0.862, 0)
bhold_dcra  hdcra  0 v = max(v(vdd) - 0.806, 0)
bhold_dcrb  hdcrb  0 v = max(v(vdd) - 0.806, 0)
bhold_out   hout   0 v = max(v(vdd) - 0.862, 0)
bhold_dac   hdac   0 v = max(v(vdd) - 0.597, 0)
bhold_dcas  hdcas  0 v = max(v(vdd) - 1.711, 0)
vtiaa  htiaa  ib_tia_a   0
vtiab  htiab  ib_tia_b   0
vdcra  hdcra  ib_dcr_a   0
vdcrb  hdcrb  ib_dcr_b   0
vout   hout   ib_out     0
vdac   hdac   ib_dac     0
vdcas  hdcas  ib_dac_cas 0

xdut iref vref vref_dcr vrep ib_tia_a ib_tia_b ib_dcr_a ib_dcr_b ib_out ib_dac ib_dac_cas vdd 0 bias_mirror

.option method=gear

.control
set labels = ( tia_a tia_b dcr_a dcr_b out dac dac_cas vref vref_dcr vrep )

* ---------------------------------------------------------------- operating point
op
let reference = vector(10)
let reference[0] = i(vtiaa)
let reference[1] = i(vtiab)
let reference[2] = i(vdcra)
let reference[3] = i(vdcrb)
let reference[4] = i(vout)
let reference[5] = i(vdac)
let reference[6] = i(vdcas)
let reference[7] = v(vref)
let reference[8] = v(vref_dcr)
let reference[9] = v(vrep)
let supply = v(vdd)
set opplot = $curplot

* ---------------------------------------------------------------- power-up
save i(vtiaa) i(vtiab) i(vdcra) i(vdcrb) i(vout) i(vdac) i(vdcas) v(vref) v(vref_dcr) v(vrep)
tran 0.1u $&stop 0 0.2u
let last = length(time) - 1
let final = vector(10)
let final[0] = i(vtiaa)[last]
let final[1] = i(vtiab)[last]
let final[2] = i(vdcra)[last]
let final[3] = i(vdcrb)[last]
let final[4] = i(vout)[last]
let final[5] = i(vdac)[last]
let final[6] = i(vdcas)[last]
let final[7] = v(vref)[last]
let final[8] = v(vref_dcr)[last]
let final[9] = v(vrep)[last]
let end_us = time[last] * 1e6

* ---------------------------------------------------------------- errors
* Every reference must be a real operating point: currents of 0.5 uA or
* more, voltages of 0.3 V or more, the supply up and the ramp run to its end.
let reference = {$opplot}.reference
let supply = {$opplot}.supply
let currents = abs(reference[0, 6])
let voltages = reference[7, 9]
let valid = 1
if supply < 2.9
  let valid = 0
end
if vecmin(currents) < 0.5e-6
  let valid = 0
end
if vecmin(voltages) < 0.3
  let valid = 0
end
if abs(end_us - stop * 1e6) > 0.001
  let valid = 0
end
let error = abs(final / reference - 1) * 100
let k = 0
foreach label $labels
  let value = error[k]
  echo "error_$label = $&value"
  let k = k + 1
end
let bias_error_pct = vecmax(error)
if valid
  echo "bias_error_pct = $&bias_error_pct"
else
  echo "no valid operating point or an unfinished power-up: no figure"
end
.endc
.end
