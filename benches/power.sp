power: supply power of the front end in normal mode, no ambient
* ----------------------------------------------------------------------------
* power.sp: power_mw from a transient
* ----------------------------------------------------------------------------
* The 10 uA reference is drawn from vdd, so it is counted.
.include benches/cells.inc

.param code_a=8 code_b=8 dac=0 sel=0 test=0 test_end=1 fast=0 high=0
.param iamb=0 iamb_a=0 iamb_b=0
.include benches/frontend.inc
.include benches/trim_pins.inc
.include benches/test_pins.inc

.include benches/onarx_dut.inc

.include benches/release.inc
.control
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
