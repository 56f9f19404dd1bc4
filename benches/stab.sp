stab: loop gain of each transimpedance and DC-restore loop
* ----------------------------------------------------------------------------
* stab.sp: phase margins at trim codes 0 and 15, parameter iamb
* ----------------------------------------------------------------------------
* The TIA loop is driven at each op-amp's reference pin, where V(in)/V(vref)
* is T/(1 + T). The DC-restore loop is opened at the sink gate by a series
* voltage probe and a current probe (two AC runs). Ten points a decade:
* every margin of the CI run at twenty points a decade read within 0.1 deg
* from every other point of its own sweeps (failure note 46).
.include benches/cells.inc

.param code_a=0 code_b=0 dac=0 sel=0 test=0 test_end=1 fast=0 high=0
.param iamb_a={iamb} iamb_b={iamb}
.include benches/frontend.inc
.include benches/trim_pins.inc
.include benches/test_pins.inc

* ---------------------------------------------------------------- probes
vinj_a   vref_a vref        dc 0 ac 0
vinj_b   vref_b vref        dc 0 ac 0
vprobe_a gate_a gate_sink_a dc 0 ac 0
vprobe_b gate_b gate_sink_b dc 0 ac 0
iprobe_a 0      gate_sink_a dc 0 ac 0
iprobe_b 0      gate_sink_b dc 0 ac 0

xdut vdd vddd 0 ina inb outp outn iref
+ trim_a3 trim_a2 trim_a1 trim_a0 trim_b3 trim_b2 trim_b1 trim_b0
+ dac_code4 dac_code3 dac_code2 dac_code1 dac_code0 dac_sel test_en fast_acq amb_hi
+ vref vref_a vref_b gate_a gate_sink_a gate_b gate_sink_b onarx_core

* starting guesses of the dark operating point
.nodeset v(xdut.xtia_a_ks)=0.025 v(xdut.xtia_b_ks)=0.025 v(gate_a)=0.64 v(gate_b)=0.64 v(xdut.vo_a)=1.3 v(xdut.vo_b)=1.3 v(ina)=1.2 v(inb)=1.2

.include benches/release.inc
.control
echo dark pass
* ambient pass: follow the ambient current up from the dark operating point
* 400 iterations a step: with amb_hi high the extracted core's sweep
* jumped to a railed point near 48 uA with ngspice's default of 100
* (failure note 70)
option itl2=400
dc vscale 0 1 0.05
set filetype=ascii
write continuation.raw all
shell python3 $ROOT/onarx/continuation.py run.sp continuation.raw
source pass2.sp
quit
echo second pass
* every loop-gain sweep: ten points a decade from 1 Hz to 300 MHz
set acpoints = 10

* trim code 0
alterparam code_a=0
alterparam code_b=0
reset
alter @vinj_a[acmag] = 1
ac dec $acpoints 1 300meg
wrdata tia_a0.txt real(v(ina)) imag(v(ina)) real(v(vref_a)) imag(v(vref_a))
alter @vinj_a[acmag] = 0
alter @vprobe_a[acmag] = 1
ac dec $acpoints 1 300meg
wrdata dcrv_a0.txt real(v(gate_a)) imag(v(gate_a)) real(v(gate_sink_a)) imag(v(gate_sink_a))
alter @vprobe_a[acmag] = 0
alter @iprobe_a[acmag] = 1
ac dec $acpoints 1 300meg
wrdata dcri_a0.txt real(i(vprobe_a)) imag(i(vprobe_a))
alter @iprobe_a[acmag] = 0
alter @vinj_b[acmag] = 1
ac dec $acpoints 1 300meg
wrdata tia_b0.txt real(v(inb)) imag(v(inb)) real(v(vref_b)) imag(v(vref_b))
alter @vinj_b[acmag] = 0
alter @vprobe_b[acmag] = 1
ac dec $acpoints 1 300meg
wrdata dcrv_b0.txt real(v(gate_b)) imag(v(gate_b)) real(v(gate_sink_b)) imag(v(gate_sink_b))
alter @vprobe_b[acmag] = 0
alter @iprobe_b[acmag] = 1
ac dec $acpoints 1 300meg
wrdata dcri_b0.txt real(i(vprobe_b)) imag(i(vprobe_b))
alter @iprobe_b[acmag] = 0

* trim code 15
alterparam code_a=15
alterparam code_b=15
reset
alter @vinj_a[acmag] = 1
ac dec $acpoints 1 300meg
wrdata tia_a15.txt real(v(ina)) imag(v(ina)) real(v(vref_a)) imag(v(vref_a))
alter @vinj_a[acmag] = 0
alter @vprobe_a[acmag] = 1
ac dec $acpoints 1 300meg
wrdata dcrv_a15.txt real(v(gate_a)) imag(v(gate_a)) real(v(gate_sink_a)) imag(v(gate_sink_a))
alter @vprobe_a[acmag] = 0
alter @iprobe_a[acmag] = 1
ac dec $acpoints 1 300meg
wrdata dcri_a15.txt real(i(vprobe_a)) imag(i(vprobe_a))
alter @iprobe_a[acmag] = 0
alter @vinj_b[acmag] = 1
ac dec $acpoints 1 300meg
wrdata tia_b15.txt real(v(inb)) imag(v(inb)) real(v(vref_b)) imag(v(vref_b))
alter @vinj_b[acmag] = 0
alter @vprobe_b[acmag] = 1
ac dec $acpoints 1 300meg
wrdata dcrv_b15.txt real(v(gate_b)) imag(v(gate_b)) real(v(gate_sink_b)) imag(v(gate_sink_b))
alter @vprobe_b[acmag] = 0
alter @iprobe_b[acmag] = 1
ac dec $acpoints 1 300meg
wrdata dcri_b15.txt real(i(vprobe_b)) imag(i(vprobe_b))
alter @iprobe_b[acmag] = 0
.endc
.end
