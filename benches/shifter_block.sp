shifter_block: drawn level shifter at the highest vdd with the lowest vddd
* ----------------------------------------------------------------------------
* shifter_block.sp: delay of the drawn level shifter, both edges, both outputs
* ----------------------------------------------------------------------------
* The rails are independent, so the supplies are fixed here at the worst
* pair (vdd 3.6 V, vddd 1.08 V) and the corner sets process and temperature.
* Each output drives the gate of a 20 um trim switch, as in shifter.sp.
.include circuits/level_shifter.sp
.option method=gear

* ---------------------------------------------------------------- supplies and input
vhigh vdd  0 3.6
vlow  vddd 0 1.08
vin   src  0 pwl(0 0 20n 0 21n 1.08 220n 1.08 221n 0)
rin   src  a 1k

* ---------------------------------------------------------------- shifter and loads
xdut a y yb vddd vdd 0 level_shifter
vsw  sw 0 1.2
xly  sw y  sw 0 sg13_hv_nmos w=20u l=0.45u
xlyb sw yb sw 0 sg13_hv_nmos w=20u l=0.45u

.control
tran 10p 420n
meas tran t_ar  when v(a)=0.54  rise=1
meas tran t_af  when v(a)=0.54  fall=1
meas tran t_yr  when v(y)=1.8   rise=1
meas tran t_yf  when v(y)=1.8   fall=1
meas tran t_ybf when v(yb)=1.8  fall=1
meas tran t_ybr when v(yb)=1.8  rise=1
let delay_ns = max(max(t_yr - t_ar, t_yf - t_af), max(t_ybf - t_ar, t_ybr - t_af)) * 1e9
echo "delay_ns = $&delay_ns"
.endc
.end
