func: Manchester data over 20 uA of ambient light on both inputs
* ----------------------------------------------------------------------------
* func.sp: eye_mv of 1 Mb/s Manchester PRBS-7, 200 nA pp on ina
* ----------------------------------------------------------------------------
* The signal sits at its mean before the data starts, so the operating
* point holds the data mean.
.include benches/cells.inc

.param code_a=8 code_b=8 dac=0 sel=0 test=0 test_end=1 fast=0 high=0
.param iamb=20u iamb_a={iamb} iamb_b={iamb}
.include benches/frontend.inc
.include benches/trim_pins.inc
.include benches/test_pins.inc
.include benches/data/manchester_prbs7.inc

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
* a 50 ns step limit: 40 % fewer points than at 20 ns, and the eye moved
* from 41.096 to 41.115 mV at tt (failure note 45)
option method=gear reltol=1e-4
save outp outn vdd xdut.xcore.xboost_a_dn xdut.xcore.xboost_a_upb xdut.xcore.xboost_b_dn xdut.xcore.xboost_b_upb
tran 10n 138u 0 50n
let vod = v(outp) - v(outn)
wrdata func.txt vod
* each boost's drive: dn high sinks from the gate, upb low sources into it
wrdata boost.txt v(xdut.xcore.xboost_a_dn) v(xdut.xcore.xboost_a_upb) v(xdut.xcore.xboost_b_dn) v(xdut.xcore.xboost_b_upb) v(vdd)
.endc
.end
