acquire: output lost after ambient steps and power-up under light, fast acquisition on
* ----------------------------------------------------------------------------
* acquire.sp: lost_ms, 200 nA pp at 100 kHz on ina, trim code 8
* ----------------------------------------------------------------------------
* powerup=0 steps the ambient of both inputs from 0 to 20 uA and back,
* from the released dark point; powerup=1 ramps the supplies from 0 V in
* 10 us under 20 uA on both inputs.
.include benches/cells.inc

.param code_a=8 code_b=8 dac=0 sel=0 test=0 test_end=1 fast=1 high=0
.param powerup=0 iamb_a=0 iamb_b=0

* ---------------------------------------------------------------- timing
.param ramp=10u t_up=60u t_hold=500u t_rise=1u
.param t_down={t_up + t_hold}
.param t_stop={powerup * 500u + (1 - powerup) * (t_up + 2 * t_hold)}
.csparam t_stop={t_stop}
.csparam powerup={powerup}

* ---------------------------------------------------------------- supplies
* Each source holds its full value as DC, and ramps from 0 V in the
* power-up's transient.
vsupply vdd  0 dc {vdd}  pwl(0 {vdd*(1-powerup)}  {ramp} {vdd})
vlogic  vddd 0 dc {vddd} pwl(0 {vddd*(1-powerup)} {ramp} {vddd})
biref vdd iref i = 10u * 0.5 * (1 + tanh((v(vdd) - v(iref) - 0.25) / 0.05))

* ---------------------------------------------------------------- photodiodes
* vscale and the gamb sources serve the release of the dark point; the
* ambient of the run is the pwl pair, constant 20 uA in the power-up.
cpd_a vdd ina 5p
cpd_b vdd inb 5p
vscale scale 0 dc 1
gamb_a vdd ina scale 0 {iamb_a}
gamb_b vdd inb scale 0 {iamb_b}
.param on={20u*powerup}
iamb_step_a vdd ina pwl(0 {on} {t_up} {on} {t_up + t_rise} 20u {t_down} 20u {t_down + t_rise} {on})
iamb_step_b vdd inb pwl(0 {on} {t_up} {on} {t_up + t_rise} 20u {t_down} 20u {t_down + t_rise} {on})
isignal     vdd ina dc 0 sin(0 100n 100k)

cload_p outp 0 0.5p
cload_n outn 0 0.5p

.include benches/trim_pins.inc
.include benches/test_pins.inc
.include benches/onarx_dut.inc

* ---------------------------------------------------------------- power-up
.control
if powerup > 0.5
  option method=gear reltol=1e-4 trtol=1
  save outp outn xdut.xcore.vo_a xdut.xcore.vo_b vdd @iamb_step_a[current] xdut.gate_a xdut.gate_b
  tran 200n $&t_stop 0 200n
  wrdata acquire.txt v(outp)-v(outn) v(xdut.xcore.vo_a) v(xdut.xcore.vo_b) @iamb_step_a[current] v(vdd)
  wrdata gates.txt v(xdut.gate_a) v(xdut.gate_b)
  quit
end
.endc

* ---------------------------------------------------------------- ambient steps
.include benches/release.inc
.control
echo dark pass
* With the default truncation tolerance the runs at ss_cold and ff_cold
* stopped with 'timestep too small' at node iref while the boost pulled
* the gates down after the step back (failure note 66).
option method=gear reltol=1e-4 trtol=1
save outp outn xdut.xcore.vo_a xdut.xcore.vo_b vdd @iamb_step_a[current] xdut.gate_a xdut.gate_b
* a 200 ns step limit puts 50 points on each period of the 100 kHz sine
tran 200n $&t_stop 0 200n
wrdata acquire.txt v(outp)-v(outn) v(xdut.xcore.vo_a) v(xdut.xcore.vo_b) @iamb_step_a[current] v(vdd)
wrdata gates.txt v(xdut.gate_a) v(xdut.gate_b)
.endc
.end
