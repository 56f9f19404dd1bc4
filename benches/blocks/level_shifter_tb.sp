level_shifter alone, delay and static current
* ----------------------------------------------------------------------------
* level_shifter_tb.sp: switching delay and static current
* ----------------------------------------------------------------------------
.include circuits/level_shifter.sp
.option method=gear reltol=1e-4

* ---------------------------------------------------------------- supplies
vdd  vdd  0 {vdd}
vddd vddd 0 {vddd}

* ---------------------------------------------------------------- input
* vhold lifts a for the static run after the transient
vin  src  hold pwl(0 0 20n 0 21n {vddd} 120n {vddd} 121n 0)
vhold hold 0 0
rin  src  a 1k

* ---------------------------------------------------------------- device and loads
xdut a y yb vddd vdd 0 level_shifter
vsw  sw 0 1.2
xly  sw y  sw 0 sg13_hv_nmos w=20u l=0.45u
xlyb sw yb sw 0 sg13_hv_nmos w=20u l=0.45u

* ---------------------------------------------------------------- analyses
.control
* delay from a to y at half of each supply
tran 10p 220n
meas tran t_ar  when v(a)={vddd/2}  rise=1
meas tran t_yr  when v(y)={vdd/2}   rise=1
meas tran t_af  when v(a)={vddd/2}  fall=1
meas tran t_yf  when v(y)={vdd/2}   fall=1
meas tran y_high_v  find v(y)  at=115n
meas tran yb_high_v find v(yb) at=215n
let rise_ns = (t_yr - t_ar) * 1e9
let fall_ns = (t_yf - t_af) * 1e9
echo "delay_rise_ns = $&rise_ns"
echo "delay_fall_ns = $&fall_ns"

* static current, a low then a high
op
let i_low = abs(i(vdd)) + abs(i(vddd))
set leak_low = $&i_low
let vh = v(vddd)
alter vhold dc = $&vh
op
let i_high = abs(i(vdd)) + abs(i(vddd))
let ileak_na = max(i_high, $leak_low) * 1e9
echo "ileak_na = $&ileak_na"
.endc
.end
