boost: window and boost currents of the acquisition boost alone
* ----------------------------------------------------------------------------
* boost.sp: window, boost currents and leakage into a held gate
* ----------------------------------------------------------------------------
* ref sits at vref_dcr and vrep is the sink replica's gate, both from the
* front end's own bias_mirror, whose other outputs sink from vdd. sense is
* swept about ref, and the gate is held at 1.0 V by vgate, whose current
* is the block's output.
.include circuits/bias_mirror.sp
.include circuits/acq_boost.sp

* The inside and off currents are picoamperes, so no gmin may hide them.
.option gmin=1e-15 abstol=1e-15

* ---------------------------------------------------------------- supplies and bias
vsupply vdd   0        {vdd}
vblock  vdd   vdd_boost 0
iref    vdd   iref     10u
xbias iref vref vref_dcr vrep vdd vdd vdd vdd vdd vdd vdd vdd 0 bias_mirror

* ---------------------------------------------------------------- block
voffset offset 0       0
esense  sense  vref_dcr offset 0 1
vgate   gate   0       1.0
ven     en     0       {vdd}
venb    enb    0       0
vpark   park   0       0
vparkb  parkb  0       {vdd}
xdut sense vref_dcr gate vrep en enb park parkb vdd_boost 0 acq_boost

.control
* ---------------------------------------------------------------- supply current inside the window
op
let i_block_ua = i(vblock) * 1e6
let ref_level  = v(vref_dcr)
echo "i_block_ua = $&i_block_ua"
echo "ref_v = $&ref_level"
let supply = v(vdd)
set vdd_level = $&supply

* ---------------------------------------------------------------- enabled
* i(vgate) is the current that the block drives into the gate node
dc voffset -0.6 0.6 1m
wrdata boost.txt i(vgate)

* ---------------------------------------------------------------- enable low
alter ven dc = 0
alter venb dc = $vdd_level
dc voffset -0.6 0.6 5m
wrdata boost_off.txt i(vgate)

* ---------------------------------------------------------------- parked
alter ven dc = $vdd_level
alter venb dc = 0
alter vpark dc = $vdd_level
alter vparkb dc = 0
dc voffset -0.6 0.6 5m
wrdata boost_park.txt i(vgate)
.endc
.end
