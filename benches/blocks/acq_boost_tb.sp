acq_boost alone, window, boost currents, leakage and supply current
* ----------------------------------------------------------------------------
* acq_boost_tb.sp: window, boost currents, leakage and supply current
* ----------------------------------------------------------------------------
.include circuits/acq_boost.sp

.param ref_v  = 1.3
.param hold_v = 1.0

* The inside and off currents are picoamperes beside microamperes.
.option method=gear reltol=1e-5 abstol=1e-15 gmin=1e-15

* ---------------------------------------------------------------- supplies and bias
* vrep from a copy of the bias mirror's sink replica at its 1 uA
vsup   vdd   0     {vdd}
irep   vdd   vrep  1u
xmrep  vrep  vrep  srep  0  sg13_hv_nmos w=10u l=2u
xrrep  srep  0     0     rppd w=1u l=96u
vref   ref   0     {ref_v}
vsense sense 0     {ref_v}
vgate  gate  0     {hold_v}

* ---------------------------------------------------------------- mode pins
ven    en    0     {vdd}
venb   enb   0     0
vpark  park  0     0
vparkb parkb 0     {vdd}

xdut sense ref gate vrep en enb park parkb vdd 0 acq_boost

.control
* ---------------------------------------------------------------- supply current
op
let i_inside = -i(vsup) * 1e6 - 1
echo "i_supply_ua = $&i_inside"
let supply = v(vdd)
set vdd_level = $&supply
alter vsense dc = 0.8
op
let i_up_supply = -i(vsup) * 1e6 - 1
echo "i_supply_up_ua = $&i_up_supply"
alter vsense dc = 1.8
op
let i_down_supply = -i(vsup) * 1e6 - 1
echo "i_supply_down_ua = $&i_down_supply"

* ---------------------------------------------------------------- sense sweep, enabled
* i(vgate) is the current that the block drives into the gate node
dc vsense 0.5 2.1 0.5m
let i_gate = i(vgate)
let ref_level = 1.3
meas dc up_a   find i_gate at=0.8
meas dc down_a find i_gate at=1.8
let half_up   = up_a / 2
let half_down = down_a / 2
meas dc trip_lo when i_gate=half_up   cross=1
meas dc trip_hi when i_gate=half_down cross=last
let up_na       = up_a * 1e9
let down_na     = -down_a * 1e9
let window_lo   = (ref_level - trip_lo) * 1000
let window_hi   = (trip_hi - ref_level) * 1000
echo "up_na = $&up_na"
echo "down_na = $&down_na"
echo "window_lo_mv = $&window_lo"
echo "window_hi_mv = $&window_hi"
let inside = abs(i_gate) * (abs(v(sense) - ref_level) le 0.1)
let inside_pa = vecmax(inside) * 1e12
echo "inside_pa = $&inside_pa"

* ---------------------------------------------------------------- compliance
* boost current at the ends of the integrator's output range
alter vsense dc = 0.8
alter vgate dc = 2.4
op
let up_high_na = i(vgate) * 1e9
echo "up_24_na = $&up_high_na"
alter vsense dc = 1.8
alter vgate dc = 0.5
op
let down_low_na = -i(vgate) * 1e9
echo "down_05_na = $&down_low_na"
alter vgate dc = 1.0

* ---------------------------------------------------------------- off and parked
alter ven dc = 0
alter venb dc = $vdd_level
dc vsense 0.5 2.1 5m
let off_pa = vecmax(abs(i(vgate))) * 1e12
echo "off_pa = $&off_pa"
alter ven dc = $vdd_level
alter venb dc = 0
alter vpark dc = $vdd_level
alter vparkb dc = 0
dc vsense 0.5 2.1 5m
let park_pa = vecmax(abs(i(vgate))) * 1e12
echo "park_pa = $&park_pa"
alter vpark dc = 0
alter vparkb dc = $vdd_level

* ---------------------------------------------------------------- inside at 125 C
option temp = 125
dc vsense 1.2 1.4 1m
let hot_pa = vecmax(abs(i(vgate))) * 1e12
echo "inside_125c_pa = $&hot_pa"
.endc
.end
