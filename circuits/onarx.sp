* ----------------------------------------------------------------------------
* onarx.sp: front end top level
* ----------------------------------------------------------------------------
* onarx_core keeps each loop's closing nets as separate pins, so that the
* stability bench can open them. onarx ties them.

.subckt onarx vdd vddd vss ina inb outp outn iref
+ trim_a3 trim_a2 trim_a1 trim_a0 trim_b3 trim_b2 trim_b1 trim_b0
+ dac_code4 dac_code3 dac_code2 dac_code1 dac_code0 dac_sel test_en fast_acq amb_hi
xcore vdd vddd vss ina inb outp outn iref
+ trim_a3 trim_a2 trim_a1 trim_a0 trim_b3 trim_b2 trim_b1 trim_b0
+ dac_code4 dac_code3 dac_code2 dac_code1 dac_code0 dac_sel test_en fast_acq amb_hi
+ vref vref vref gate_a gate_a gate_b gate_b onarx_core
.ends onarx
