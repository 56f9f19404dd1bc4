ambient: signal at the output with and without 20 uA of ambient light
* ----------------------------------------------------------------------------
* ambient.sp: dev_db, 200 nA pp at 100 kHz on ina
* ----------------------------------------------------------------------------
.include benches/cells.inc

.param code_a=8 code_b=8 dac=0 sel=0 test=0 test_end=1 fast=0 high=0
.param iamb=20u iamb_a={iamb} iamb_b={iamb}
.include benches/frontend.inc
.include benches/trim_pins.inc
.include benches/test_pins.inc

isignal vdd ina dc 0 sin(0 100n 100k)

.include benches/onarx_dut.inc

* Both runs keep a 100 ns step limit, 100 points in each period of the
* signal; with 20 ns dev_db read 0.03184 dB at tt against 0.03180 dB and the
* run took about twice as long (failure note 45).

.include benches/release.inc
.control
echo dark pass
option method=gear reltol=1e-4

* dark run from the released operating point
alter vscale dc=0
save outp outn
tran 10n 60u 0 100n
let vod = v(outp) - v(outn)
wrdata ambient_0.txt vod

* ambient pass: follow the ambient current up from the dark operating point
alter vscale dc=1
save all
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
option method=gear reltol=1e-4
save outp outn
tran 10n 60u 0 100n
let vod = v(outp) - v(outn)
wrdata ambient_20.txt vod
.endc
.end
