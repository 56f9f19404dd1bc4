ac: differential transimpedance of the front end, trim code 15
* ----------------------------------------------------------------------------
* ac.sp: bandwidth and high-pass corner, parameter iamb
* ----------------------------------------------------------------------------
.include benches/cells.inc

.param code_a=15 code_b=15 dac=0 sel=0 test=0 test_end=1 fast=0 high=0
.param iamb_a={iamb} iamb_b={iamb}
.include benches/frontend.inc
.include benches/trim_pins.inc
.include benches/test_pins.inc

isignal vdd ina dc 0 ac 1

.include benches/onarx_dut.inc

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
ac dec 40 10 100meg
let zt = abs(v(outp) - v(outn))
wrdata ac.txt zt
.endc
.end
