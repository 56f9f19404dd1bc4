* ----------------------------------------------------------------------------
* test_pins.inc: static DAC and test inputs through 1 kOhm
* ----------------------------------------------------------------------------
* Expects .param dac sel test test_end fast high. test_en falls at test_end
* with a 1 ns edge; fast and high (0 or 1) set the mode pins fast_acq and
* amb_hi.

.param bit_d4={floor(dac/16)} bit_d3={floor(dac/8)-2*floor(dac/16)} bit_d2={floor(dac/4)-2*floor(dac/8)}
.param bit_d1={floor(dac/2)-2*floor(dac/4)} bit_d0={dac-2*floor(dac/2)}

vd4 sd4 0 {bit_d4*vddd}
vd3 sd3 0 {bit_d3*vddd}
vd2 sd2 0 {bit_d2*vddd}
vd1 sd1 0 {bit_d1*vddd}
vd0 sd0 0 {bit_d0*vddd}

vsel ssel 0 {sel*vddd}

vtest stest 0 pwl(0 {test*vddd} {test_end} {test*vddd} {test_end+1n} 0)

rd4  sd4  dac_code4 1k
rd3  sd3  dac_code3 1k
rd2  sd2  dac_code2 1k
rd1  sd1  dac_code1 1k
rd0  sd0  dac_code0 1k

rsel ssel dac_sel 1k

rtest stest test_en 1k

vfast sfast 0 {fast*vddd}
vhigh shigh 0 {high*vddd}
rfast sfast fast_acq 1k
rhigh shigh amb_hi 1k
