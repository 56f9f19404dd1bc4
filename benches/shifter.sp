shifter: level shifter at the highest vdd with the lowest vddd
* ----------------------------------------------------------------------------
* shifter.sp: switching both ways at vdd 3.6 V and vddd 1.08 V
* ----------------------------------------------------------------------------
* The rails are independent, so the pull-downs must overpower PMOS loads
* driven by the full 3.6 V while their own gates see only 1.08 V. The
* supplies are fixed here and the corner sets process and temperature.
.include circuits/level_shifter.sp
.option method=gear

vhigh vdd  0 3.6
vlow  vddd 0 1.08
vin   src  0 pwl(0 0 20n 0 21n 1.08 220n 1.08 221n 0)
rin   src  a 1k

xdut a y yb vddd vdd 0 level_shifter
vsw  sw 0 1.2
xly  sw y  sw 0 sg13_hv_nmos w=20u l=0.45u
xlyb sw yb sw 0 sg13_hv_nmos w=20u l=0.45u

.control
tran 10p 420n
meas tran t_ar when v(a)=0.54 rise=1
meas tran t_yr when v(y)=1.8  rise=1
meas tran t_af when v(a)=0.54 fall=1
meas tran t_yf when v(y)=1.8  fall=1
meas tran t_ybf when v(yb)=1.8 fall=1
meas tran t_ybr when v(yb)=1.8 rise=1
let shift_delay_ns = max(max(t_yr - t_ar, t_yf - t_af), max(t_ybf - t_ar, t_ybr - t_af)) * 1e9
echo "shift_delay_ns = $&shift_delay_ns"
.endc
.end
