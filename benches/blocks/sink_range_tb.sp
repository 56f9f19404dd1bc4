sink_range block testbench
* ----------------------------------------------------------------------------
* sink_range_tb.sp: current split, transconductance, headroom and leakage
* ----------------------------------------------------------------------------
* The half's sink and sink_range share one gate, each drain held at vref by
* a buffer, since the bias mirror's string cannot take the sink current. A
* second integrator, driven to its upper limit, gives the gate's ceiling.
.include circuits/bias_mirror.sp
.include circuits/dcr_integrator.sp
.include circuits/sink_range.sp

* ============================================================================
* Supply and bias
* ============================================================================

vsupply  vdd      0        {vdd}
iref     vdd      iref     10u
xbias iref vref vref_dcr vrep vdd vdd ib_dcr vdd vdd vdd vdd vdd 0 bias_mirror

* ============================================================================
* Sinks at the TIA input
* ============================================================================

ehold    held     0        vref 0 1
vgate    gate     0        1.5
vmain    held     in_main  dc 0
vrange   held     in_range dc 0 ac 0
ven      en       0        {vdd}

* the half's sink, as in tia_half
xmk      in_main  gate     ks       0   sg13_hv_nmos w=10u l=2u
xrs      ks       0        0        rppd w=1u l=96u

xdut     in_range gate     en       0   sink_range

* ============================================================================
* Integrator at its upper limit
* ============================================================================
* Sense sits 100 mV under ref with park low, so the output rises to its
* ceiling, loaded by a copy of the half's sink.
vsense   sense    vref_dcr -0.1
vpark    park     0        0
vparkb   parkb    0        {vdd}
xint     sense    vref_dcr ceiling park parkb vrep ib_dcr vdd 0 dcr_integrator
xmkc     held     ceiling  ksc      0   sg13_hv_nmos w=10u l=2u
xrsc     ksc      0        0        rppd w=1u l=96u

.control
save all @n.xmk.nsg13_hv_nmos[vdss] @n.xdut.xmk2.nsg13_hv_nmos[gm]
+ @n.xdut.xmk2.nsg13_hv_nmos[ids] @n.xdut.xmk2.nsg13_hv_nmos[vdss]
+ @n.xdut.xmk2.nsg13_hv_nmos[vds]

* ---------------------------------------------------------------- operating point
op
let vref_v = v(vref)
let gate_limit_v = v(ceiling)
echo "vref_v = $&vref_v"
echo "gate_limit_v = $&gate_limit_v"
set op_plot = $curplot

* ---------------------------------------------------------------- gate sweep
dc vgate 0.8 2.8 1m
let i_main = i(vmain)
let i_both = i(vmain) + i(vrange)
let gm_main = deriv(i_main)
let gm_both = deriv(i_both)
let vds_main = v(held) - v(ks)
let vdsat_main = @n.xmk.nsg13_hv_nmos[vdss]
meas dc gate_21 when i_main=21u
meas dc gm_21 find gm_main at=gate_21
meas dc gate_51 when i_both=51u
meas dc gm_51 find gm_both at=gate_51
meas dc i_main_51 find i_main at=gate_51
meas dc vds_51 find vds_main at=gate_51
meas dc vdsat_51 find vdsat_main at=gate_51
let gm_main_us = gm_21 * 1e6
let gm_both_us = gm_51 * 1e6
let gm_ratio = gm_51 / gm_21
let i_main_ua = i_main_51 * 1e6
let i_range_ua = 51 - i_main_ua
let vds_margin = vds_51 - vdsat_51
let gate_margin = {$op_plot}.gate_limit_v - gate_51
echo "gate_21_v = $&gate_21"
echo "gm_main_us = $&gm_main_us"
echo "gate_51_v = $&gate_51"
echo "gm_both_us = $&gm_both_us"
echo "gm_ratio = $&gm_ratio"
echo "i_main_51_ua = $&i_main_ua"
echo "i_range_51_ua = $&i_range_ua"
echo "main_vds_v = $&vds_51"
echo "main_vdsat_v = $&vdsat_51"
echo "main_vds_margin_v = $&vds_margin"
echo "gate_margin_v = $&gate_margin"

* ---------------------------------------------------------------- second sink at 51 uA
alter vgate dc = $&gate_51
op
let gm_id = @n.xdut.xmk2.nsg13_hv_nmos[gm] / @n.xdut.xmk2.nsg13_hv_nmos[ids]
let range_vds_margin = @n.xdut.xmk2.nsg13_hv_nmos[vds] - @n.xdut.xmk2.nsg13_hv_nmos[vdss]
let switch_ohm = (v(in_range) - v(xdut.kd)) / i(vrange)
let rs2_kohm = v(xdut.ks2) / i(vrange) / 1e3
echo "range_gm_id = $&gm_id"
echo "range_vds_margin_v = $&range_vds_margin"
echo "switch_ohm = $&switch_ohm"
echo "rs2_kohm = $&rs2_kohm"

* ---------------------------------------------------------------- input capacitance
alter @vrange[acmag] = 1
ac lin 1 100k 100k
let cin_on_ff = -imag(i(vrange)) / (2 * pi * 100k) * 1e15
echo "cin_on_ff = $&cin_on_ff"
let rout_mohm = -1 / real(i(vrange)) / 1e6
echo "rout_on_mohm = $&rout_mohm"

* ---------------------------------------------------------------- disabled
alter ven dc = 0
op
let off_na = abs(i(vrange)) * 1e9
echo "off_na = $&off_na"
ac lin 1 100k 100k
let cin_off_ff = -imag(i(vrange)) / (2 * pi * 100k) * 1e15
echo "cin_off_ff = $&cin_off_ff"
.endc
.end
