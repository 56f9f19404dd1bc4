* ----------------------------------------------------------------------------
* frontend.inc: supplies, photodiodes and logic around the front end
* ----------------------------------------------------------------------------
* Expects .param code_a code_b dac sel test test_end iamb_a iamb_b. The
* device line of the front end is the deck's own.

* ---------------------------------------------------------------- supplies
vsupply vdd  0 {vdd}
vlogic  vddd 0 {vddd}

* ---------------------------------------------------------------- reference current
* A tester's 10 uA source cannot drive its pin above its own supply. The
* current falls away within 0.25 V of vdd, so the operating-point search
* cannot push iref beyond the rails.
biref vdd iref i = 10u * 0.5 * (1 + tanh((v(vdd) - v(iref) - 0.25) / 0.05))

* ---------------------------------------------------------------- photodiodes
* 5 pF to vdd and the ambient current, which flows into the pin. Both
* ambient currents follow vscale (1), which a bench's first pass sweeps
* from 0 to reach the operating point.
cpd_a vdd ina 5p
cpd_b vdd inb 5p
vscale scale 0 dc 1
gamb_a vdd ina scale 0 {iamb_a}
gamb_b vdd inb scale 0 {iamb_b}

* ---------------------------------------------------------------- output load
cload_p outp 0 0.5p
cload_n outn 0 0.5p

* ---------------------------------------------------------------- logic through 1 kOhm
.param bit_a3={floor(code_a/8)} bit_a2={floor(code_a/4)-2*floor(code_a/8)}
.param bit_a1={floor(code_a/2)-2*floor(code_a/4)} bit_a0={code_a-2*floor(code_a/2)}
.param bit_b3={floor(code_b/8)} bit_b2={floor(code_b/4)-2*floor(code_b/8)}
.param bit_b1={floor(code_b/2)-2*floor(code_b/4)} bit_b0={code_b-2*floor(code_b/2)}
.param bit_d4={floor(dac/16)} bit_d3={floor(dac/8)-2*floor(dac/16)} bit_d2={floor(dac/4)-2*floor(dac/8)}
.param bit_d1={floor(dac/2)-2*floor(dac/4)} bit_d0={dac-2*floor(dac/2)}

vta3 sta3 0 {bit_a3*vddd}
vta2 sta2 0 {bit_a2*vddd}
vta1 sta1 0 {bit_a1*vddd}
vta0 sta0 0 {bit_a0*vddd}
vtb3 stb3 0 {bit_b3*vddd}
vtb2 stb2 0 {bit_b2*vddd}
vtb1 stb1 0 {bit_b1*vddd}
vtb0 stb0 0 {bit_b0*vddd}
vd4 sd4 0 {bit_d4*vddd}
vd3 sd3 0 {bit_d3*vddd}
vd2 sd2 0 {bit_d2*vddd}
vd1 sd1 0 {bit_d1*vddd}
vd0 sd0 0 {bit_d0*vddd}
vsel ssel 0 {sel*vddd}
vtest stest 0 pwl(0 {test*vddd} {test_end} {test*vddd} {test_end+1n} 0)

rta3 sta3 trim_a3 1k
rta2 sta2 trim_a2 1k
rta1 sta1 trim_a1 1k
rta0 sta0 trim_a0 1k
rtb3 stb3 trim_b3 1k
rtb2 stb2 trim_b2 1k
rtb1 stb1 trim_b1 1k
rtb0 stb0 trim_b0 1k
rd4  sd4  dac_code4 1k
rd3  sd3  dac_code3 1k
rd2  sd2  dac_code2 1k
rd1  sd1  dac_code1 1k
rd0  sd0  dac_code0 1k
rsel ssel dac_sel 1k
rtest stest test_en 1k
