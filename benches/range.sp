range: the high-ambient sink beside the half's sink on one gate
* ----------------------------------------------------------------------------
* range.sp: gate headroom, Gm and leakage of the high-ambient sink
* ----------------------------------------------------------------------------
* Both drains are held at the corner's vref by a buffer, since the bias
* mirror's string cannot take the sink current. A second integrator, driven
* to its upper limit, gives the ceiling of the gate. gm_ratio is dI/dVgate
* of both sinks at 51 uA over that of the main sink alone at 21 uA.
.include circuits/bias_mirror.sp
.include circuits/dcr_integrator.sp

* ---------------------------------------------------------------- supply and bias
vsupply  vdd      0        {vdd}
iref     vdd      iref     10u
xbias iref vref vref_dcr vrep vdd vdd ib_dcr vdd vdd vdd vdd vdd 0 bias_mirror

* ---------------------------------------------------------------- sinks
ehold    held     0        vref 0 1
vgate    gate     0        1.5
vmain    held     in_main  0
vrange   held     in_range 0
ven      en       0        {vdd}

* the half's sink, as in tia_half
xmk      in_main  gate     ks       0   sg13_hv_nmos w=10u l=2u
xrs      ks       0        0        rppd w=1u l=96u

xdut     in_range gate     en       0   sink_range

* ---------------------------------------------------------------- integrator at its ceiling
vsense   sense    vref_dcr -0.1
vpark    park     0        0
vparkb   parkb    0        {vdd}
xint     sense    vref_dcr ceiling park parkb vrep ib_dcr vdd 0 dcr_integrator
xmkc     held     ceiling  ksc      0   sg13_hv_nmos w=10u l=2u
xrsc     ksc      0        0        rppd w=1u l=96u

.control
save all @n.xmk.nsg13_hv_nmos[vdss]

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
let gate_margin_v = {$op_plot}.gate_limit_v - gate_51
let gm_ratio = gm_51 / gm_21
let main_ua = i_main_51 * 1e6
let main_margin_v = vds_51 - vdsat_51
echo "gate_51_v = $&gate_51"
echo "gate_margin_v = $&gate_margin_v"
echo "gm_ratio = $&gm_ratio"
echo "main_ua = $&main_ua"
echo "main_vds_v = $&vds_51"
echo "main_vds_margin_v = $&main_margin_v"

* ---------------------------------------------------------------- disabled at the 51 uA gate
alter vgate dc = $&gate_51
alter ven dc = 0
op
let off_na = abs(i(vrange)) * 1e9
echo "off_na = $&off_na"
.endc
.end
