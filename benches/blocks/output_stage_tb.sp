output_stage block testbench
* ----------------------------------------------------------------------------
* output_stage_tb.sp: gain, pole, common mode, noise and headroom
* ----------------------------------------------------------------------------
.include circuits/output_stage.sp

* ============================================================================
* Supply, bias and inputs
* ============================================================================

vsup     vdd    0     {vdd}
iibias   ibias  0     20u

vcm      cm     0     1.3
vdiff    diff   0     dc 0 ac 1
eina     ina    cm    diff  0  -0.5
einb     inb    cm    diff  0   0.5

xdut ina inb outp outn ibias vdd 0 output_stage

* 0.5 pF per output
cloadp   outp   0     0.5p
cloadn   outn   0     0.5p

.control
save all @n.xdut.xmina.nsg13_hv_pmos[cgg] @n.xdut.xmina.nsg13_hv_pmos[gm]
+ @n.xdut.xmtaila.nsg13_hv_pmos[vds] @n.xdut.xmtaila.nsg13_hv_pmos[vdss]

* operating point
op
let vcm_out = (v(outp) + v(outn)) / 2
let supply = -i(vsup) * 1e6
let cin = @n.xdut.xmina.nsg13_hv_pmos[cgg] * 1e12
let gm_pair = @n.xdut.xmina.nsg13_hv_pmos[gm] * 1e3
echo "vcm_out_v = $&vcm_out"
echo "i_total_ua = $&supply"
echo "cgg_pf = $&cin"
echo "gm_ms = $&gm_pair"

* DC gain over +-10 mV
dc vdiff -0.01 0.01 0.02
let vod = v(outp) - v(outn)
let slope = (vod[1] - vod[0]) / 0.02
echo "ad_dc = $&slope"

* gain and pole
ac dec 50 10k 1g
let gain = mag(v(outp) - v(outn))
meas ac ad find gain at=100k
let corner = ad / sqrt(2)
meas ac pole when gain = corner fall=1
let pole_mhz = pole / 1e6
echo "pole_mhz = $&pole_mhz"

* input-referred noise
noise v(outp, outn) vdiff lin 1 100k 100k
let en_nv = inoise_spectrum * 1e9
echo "en_nv = $&en_nv"

* headroom, inputs at 1.45 V
alter vcm dc = 1.45
op
let tail_margin = abs(@n.xdut.xmtaila.nsg13_hv_pmos[vds]) - abs(@n.xdut.xmtaila.nsg13_hv_pmos[vdss])
echo "tail_margin_v = $&tail_margin"
dc vdiff -0.01 0.01 0.02
let vod_hi = v(outp) - v(outn)
let slope_hi = (vod_hi[1] - vod_hi[0]) / 0.02
echo "ad_dc_145 = $&slope_hi"
alter vcm dc = 1.3

* gain at the temperature ends
option temp = -40
ac lin 1 100k 100k
let ad_cold = mag(v(outp) - v(outn))
echo "ad_m40c = $&ad_cold"
option temp = 125
ac lin 1 100k 100k
let ad_hot = mag(v(outp) - v(outn))
echo "ad_125c = $&ad_hot"
.endc

.end
