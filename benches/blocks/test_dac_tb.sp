test_dac from bias_mirror, LSB, full scale and the trim step
* ----------------------------------------------------------------------------
* test_dac_tb.sp: codes 0, 1, 4, 28 and 31 into a source at 1.2 V
* ----------------------------------------------------------------------------
.include circuits/bias_mirror.sp
.include circuits/test_dac.sp

.param code=0
.param b4={floor(code/16)} b3={floor(code/8)-2*floor(code/16)} b2={floor(code/4)-2*floor(code/8)}
.param b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}
.option method=gear reltol=1e-4

* ---------------------------------------------------------------- supply and bias
vsupply vdd  0 {vdd}
iref    vdd  iref 10u
vhold   hold 0 {vdd - 1}

* ib_dac drives the DAC, the other bias outputs sink from a hold 1 V below vdd
xbias iref vref vref_dcr vrep hold hold hold hold hold ib_dac vcas vdd 0 bias_mirror

* ---------------------------------------------------------------- code, sel = 0, en = 1, at vdd level
vc4  code4  0 {b4*vdd}
vc3  code3  0 {b3*vdd}
vc2  code2  0 {b2*vdd}
vc1  code1  0 {b1*vdd}
vc0  code0  0 {b0*vdd}
vcb4 codeb4 0 {(1-b4)*vdd}
vcb3 codeb3 0 {(1-b3)*vdd}
vcb2 codeb2 0 {(1-b2)*vdd}
vcb1 codeb1 0 {(1-b1)*vdd}
vcb0 codeb0 0 {(1-b0)*vdd}
vsel  sel  0 0
vselb selb 0 {vdd}
ven   en   0 {vdd}
venb  enb  0 0

* ---------------------------------------------------------------- outputs held at 1.2 V
vouta outa 0 1.2
voutb outb 0 1.2

xdac code4 code3 code2 code1 code0 codeb4 codeb3 codeb2 codeb1 codeb0
+ sel selb en enb outa outb ib_dac vcas vdd 0 test_dac

.control
* every code from its own operating point, with no node sets
op
let i0 = i(vouta)
set i_code0 = $&i0
alterparam code=1
reset
op
let i1 = i(vouta)
set i_code1 = $&i1
alterparam code=4
reset
op
let i4 = i(vouta)
set i_code4 = $&i4
alterparam code=28
reset
op
let i28 = i(vouta)
set i_code28 = $&i28
alterparam code=31
reset
op
let i31 = i(vouta)
let ib_leak = i(voutb)

let zero_na = $i_code0 * 1e9
let one_lsb_na = ($i_code1 - $i_code0) * 1e9
let lsb_na = (i31 - $i_code0) / 31 * 1e9
let fs_na = i31 * 1e9
let fs_err_pct = abs(i31 / 496n - 1) * 100
let step_err_pct = abs(($i_code28 - $i_code4) / 384n - 1) * 100
let outb_leak_na = abs(ib_leak) * 1e9
echo "zero_na = $&zero_na"
echo "code1_na = $&one_lsb_na"
echo "lsb_na = $&lsb_na"
echo "fs_na = $&fs_na"
echo "fs_err_pct = $&fs_err_pct"
echo "step_err_pct = $&step_err_pct"
echo "outb_leak_na = $&outb_leak_na"
.endc
.end
