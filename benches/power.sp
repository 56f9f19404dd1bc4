power: supply power of the front end in normal mode, no ambient
* ----------------------------------------------------------------------------
* power.sp: power_mw from a transient
* ----------------------------------------------------------------------------
* The 10 uA reference is drawn from vdd, so it is counted.
.include benches/cells.inc

.param code_a=8 code_b=8 dac=0 sel=0 test=0 test_end=1
.param iamb=0 iamb_a=0 iamb_b=0
.include benches/frontend.inc
.include benches/trim_pins.inc
.include benches/test_pins.inc

.include benches/onarx_dut.inc


.control
* first pass: the dark point as a tester reaches it, as in the other
* whole-front-end benches. Solved directly, this point failed gmin and
* source stepping at tt and ended in ngspice's transient fall-back
* (failure note 47). The run starts from the operating point with test_en
* high, where each restore loop is parked, releases test_en at 1 us and
* lets the loops settle; its last point starts the next pass.
alterparam test=1
alterparam test_end=1u
reset
tran 5u 50u 0 0.5u
set filetype=ascii
write release.raw all
shell python3 $ROOT/onarx/continuation.py run.sp release.raw release
source dark_pass.sp
quit
echo dark pass
* the supply currents are read as averages, so a 100 ns step limit serves
option method=gear reltol=1e-4
save vsupply#branch vlogic#branch vdd vddd
tran 10n 20u 0 100n
let i_vdd = -i(vsupply)
let i_vddd = -i(vlogic)
wrdata power.txt i_vdd i_vddd v(vdd) v(vddd)
.endc
.end
