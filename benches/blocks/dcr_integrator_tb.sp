dcr_integrator block testbench
* ----------------------------------------------------------------------------
* dcr_integrator_tb.sp: transconductance, gain, range and park
* ----------------------------------------------------------------------------
.include circuits/dcr_integrator.sp

.param vrep_v = 0.63
.param ref_v  = 1.3
.param hold_v = 0.9

* The gain sweep differences currents of a few nA, so tolerances are tight.
.option method=gear reltol=1e-6 abstol=1e-16 vntol=1e-9 gmin=1e-15

* ---------------------------------------------------------------- shared sources
vdrain  drain  0       1.2
vrefs   ref    0       {ref_v}
vreps   rep    0       {vrep_v}

* ---------------------------------------------------------------- case 1, gate held
vdd1    vdd1   0       {vdd}
iib1    ib1    0       1u
rrep1   rep1   vrp1    10k
vleak1  rep    rep1    0
vsen1   sen1   0       dc {ref_v} ac 1
vhold1  gate1  0       dc {hold_v} ac 0
vpk1    pk1    0       0
rpk1    pk1    park1   1k
vpkb1   pkb1   0       {vdd}
rpkb1   pkb1   parkb1  1k
x1      sen1   ref     gate1 park1 parkb1 vrp1 ib1 vdd1 0 dcr_integrator
xsk1    drain  gate1   sks1 0 sg13_hv_nmos w=10u l=2u
xrsk1   sks1   0       0 rppd w=1u l=96u

* ---------------------------------------------------------------- case 2, gate free above a few Hz
* The 1 TH inductor holds the operating point at hold_v and opens above
* 0.1 Hz, so the AC response shows the integrator with its own 20 pF.
vdd2    vdd2   0       {vdd}
iib2    ib2    0       1u
rrep2   rep    vrp2    10k
vsen2   sen2   0       dc {ref_v} ac 1
vhold2  hold2  0       {hold_v}
lhold2  hold2  gate2   1e12
vpk2    pk2    0       0
rpk2    pk2    park2   1k
vpkb2   pkb2   0       {vdd}
rpkb2   pkb2   parkb2  1k
x2      sen2   ref     gate2 park2 parkb2 vrp2 ib2 vdd2 0 dcr_integrator
xsk2    drain  gate2   sks2 0 sg13_hv_nmos w=10u l=2u
xrsk2   sks2   0       0 rppd w=1u l=96u

* ---------------------------------------------------------------- case 3, park from a high gate
* Sense sits 100 mV under ref, so the gate starts at the top rail.
vdd3    vdd3   0       {vdd}
iib3    ib3    0       1u
rrep3   rep    vrp3    10k
vsen3   sen3   0       {ref_v - 0.1}
vpk3    pk3    0       pulse(0 {vdd} 2u 1n 1n 1 2)
rpk3    pk3    park3   1k
vpkb3   pkb3   0       pulse({vdd} 0 2u 1n 1n 1 2)
rpkb3   pkb3   parkb3  1k
x3      sen3   ref     gate3 park3 parkb3 vrp3 ib3 vdd3 0 dcr_integrator
xsk3    drain  gate3   sks3 0 sg13_hv_nmos w=10u l=2u
xrsk3   sks3   0       0 rppd w=1u l=96u

.control
* ---------------------------------------------------------------- current and offset
op
let i_total_ua = -i(vdd1) * 1e6
let i_zero     = i(vhold1)
let supply     = v(vdd1)
let below      = v(ref) - 1m
let above      = v(ref) + 1m
let far_below  = v(ref) - 0.1
let far_above  = v(ref) + 0.1
set op_plot        = $curplot
set vdd_top        = $&supply
set sense_low      = $&below
set sense_high     = $&above
set sense_far_low  = $&far_below
set sense_far_high = $&far_above
echo "i_total_ua = $&i_total_ua"

* ---------------------------------------------------------------- transconductance and unity gain
ac dec 20 0.1 100k
let gm_curve   = mag(i(vhold1))
let gain_curve = mag(v(gate2))
meas ac gm_int find gm_curve at=1
meas ac f_unity_hz when gain_curve=1 fall=1
set gm_plot    = $curplot
let gm_int_ns = gm_int * 1e9
let offset_mv = {$op_plot}.i_zero / gm_int * 1000
echo "gm_int_ns = $&gm_int_ns"
echo "f_unity_hz = $&f_unity_hz"
echo "offset_mv = $&offset_mv"

* ---------------------------------------------------------------- output conductance
alter @vsen1[acmag] = 0
alter @vsen2[acmag] = 0
alter @vhold1[acmag] = 1
ac lin 1 0.01 0.01
let gout       = -real(i(vhold1))
let dc_gain_db = db({$gm_plot}.gm_int / gout)
echo "dc_gain_db = $&dc_gain_db"

* ---------------------------------------------------------------- output current limits
alter vsen1 dc = $sense_far_low
op
let i_source_na = i(vhold1) * 1e9
echo "i_source_na = $&i_source_na"
alter vsen1 dc = $sense_far_high
op
let i_sink_na = -i(vhold1) * 1e9
echo "i_sink_na = $&i_sink_na"

* ---------------------------------------------------------------- output range, gain of 40 dB or more
alter vsen1 dc = $sense_low
dc vhold1 0 $vdd_top 0.005
let i_below    = i(vhold1)
set sweep_low  = $curplot
alter vsen1 dc = $sense_high
dc vhold1 0 $vdd_top 0.005
let i_above    = i(vhold1)
let gm_sweep   = ({$sweep_low}.i_below - i_above) / 2m
let gout_sweep = -deriv(i_above)
let gain_sweep = db(gm_sweep / gout_sweep)
meas dc out_low  when gain_sweep=40 rise=1
meas dc out_high when gain_sweep=40 fall=last
meas dc leak_a find vleak1#branch at=2.4
let leak_pa = leak_a * 1e12
echo "out_low_v = $&out_low"
echo "out_high_v = $&out_high"
echo "leak_pa = $&leak_pa"

* ---------------------------------------------------------------- park
* The 1 TH inductor and the tight tolerances of the sweeps stall the
* time step, so case 2 is shorted and the tolerances are relaxed.
alter @lhold2[inductance] = 1u
option reltol=1e-4 abstol=1e-14
tran 10n 40u
let park_diff = v(gate3) - v(vrp3)
meas tran gate_start_v find v(gate3) at=1u
meas tran park_err_v find park_diff at=40u
meas tran park_end when park_diff=1m fall=1
let park_err_mv    = park_err_v * 1000
let park_settle_us = (park_end - 2u) * 1e6
echo "gate_start_v = $&gate_start_v"
echo "park_err_mv = $&park_err_mv"
echo "park_settle_us = $&park_settle_us"
.endc
.end
