* ----------------------------------------------------------------------------
* startup_op.inc: reference operating point of the startup bench
* ----------------------------------------------------------------------------
.nodeset v(xdut.xcore.xtia_a_ks)=0.025 v(xdut.xcore.xtia_b_ks)=0.025 v(xdut.gate_a)=0.64 v(xdut.gate_b)=0.64 v(xdut.xcore.vo_a)=1.3 v(xdut.xcore.vo_b)=1.3 v(ina)=1.2 v(inb)=1.2

* The dark point as a tester reaches it, with the supplies held at full
* value. Its last point starts the reference operating point.
.control
alterparam powerup=0
setcs ROOT = $ROOT
set release_deck = reference.sp
.endc
.include $ROOT/benches/release.inc
.control
echo dark pass
op
let reference = vector(13)
let reference[0]  = v(xdut.xcore.xbias_sref)
let reference[1]  = v(xdut.xcore.xbias_stia1)
let reference[2]  = v(xdut.xcore.xbias_stia2)
let reference[3]  = v(xdut.xcore.xbias_sdcr1)
let reference[4]  = v(xdut.xcore.xbias_sdcr2)
let reference[5]  = v(xdut.xcore.xbias_sout)
let reference[6]  = v(xdut.xcore.xbias_sdac)
let reference[7]  = v(xdut.xcore.xbias_sdcas)
let reference[8]  = v(xdut.xcore.xbias_sfeed)
let reference[9]  = v(xdut.vref)
let reference[10] = v(xdut.xcore.xbias_srep)
let reference[11] = v(xdut.xcore.xtia_a_ks)
let reference[12] = v(xdut.xcore.xtia_b_ks)

* A transient fall-back of the operating point ends at the sources' values
* at t = 0 with the restore loops open, so the supply must be up and each
* TIA output must sit at vref_dcr.
let supply = v(vdd)
let loop_a_mv = abs(v(xdut.xcore.vo_a) - v(xdut.xcore.vref_dcr)) * 1e3
let loop_b_mv = abs(v(xdut.xcore.vo_b) - v(xdut.xcore.vref_dcr)) * 1e3
echo "op_loop_a_mv = $&loop_a_mv"
echo "op_loop_b_mv = $&loop_b_mv"
set closed = 0
if loop_a_mv < 20
  if loop_b_mv < 20
    set closed = 1
  end
end
if supply < 2.9
  set closed = 0
end

* the power-up must have run to its end
let end_us = {$upplot}.end_us
let shortfall_us = {$upplot}.shortfall_us
if shortfall_us > 0.001
  set closed = 0
  echo "the power-up stopped at $&end_us us"
end

* ---------------------------------------------------------------- errors
let error = abs({$upplot}.final / reference - 1) * 100
let k = 0
foreach label $labels
  let value = error[k]
  echo "error_$label = $&value"
  let k = k + 1
end
let bias_error_pct = vecmax(error)
if $closed
  echo "bias_error_pct = $&bias_error_pct"
else
  echo "no DC operating point at full supply with both restore loops closed"
end
.endc
