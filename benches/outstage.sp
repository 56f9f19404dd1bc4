outstage: gain and pole of the output stage into 0.5 pF on each output
* ----------------------------------------------------------------------------
* outstage.sp: pole of the output stage at the dark input level
* ----------------------------------------------------------------------------
* Both inputs sit at vref_dcr, the level at which each restore loop holds its
* TIA output in the dark, and ibias takes ib_out. Both come from the
* front end's own bias_mirror; its other outputs sink from vdd.
.include circuits/bias_mirror.sp
.include circuits/output_stage.sp

* ---------------------------------------------------------------- supplies
vsupply vdd   0       {vdd}
vstage  vdd   vdd_out 0
iref    vdd   iref    10u

* ---------------------------------------------------------------- bias
xbias iref vref vref_dcr vrep vdd vdd vdd vdd ib_out vdd vdd vdd 0 bias_mirror

* ---------------------------------------------------------------- stage
* ad is Vod over V(inb) - V(ina), positive for this stage, as in the block
* testbench.
vdiff diff 0 dc 0 ac 1
eina  ina  vref_dcr diff 0 -0.5
einb  inb  vref_dcr diff 0  0.5
xdut  ina inb outp outn ib_out vdd_out 0 output_stage
cload_p outp 0 0.5p
cload_n outn 0 0.5p

.control
op
let vin = v(vref_dcr)
let vcm_out = (v(outp) + v(outn)) / 2
let i_stage = i(vstage) * 1e6
echo "vin_v = $&vin"
echo "vcm_out_v = $&vcm_out"
echo "i_stage_ua = $&i_stage"

ac dec 50 10k 1g
let vod = v(outp) - v(outn)
let vid = v(inb) - v(ina)
wrdata outstage.txt real(vod) imag(vod) real(vid) imag(vid)
.endc
.end
