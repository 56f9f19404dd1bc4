* ----------------------------------------------------------------------------
* onarx_dut.inc: the front end on the harness's nets
* ----------------------------------------------------------------------------
xdut vdd vddd 0 ina inb outp outn iref
+ trim_a3 trim_a2 trim_a1 trim_a0 trim_b3 trim_b2 trim_b1 trim_b0
+ dac_code4 dac_code3 dac_code2 dac_code1 dac_code0 dac_sel test_en fast_acq amb_hi onarx

* starting guesses of the dark operating point, on the extracted core's flat
* net names (xtia_a_ks is ks inside xtia_a)
.nodeset v(xdut.xcore.xtia_a_ks)=0.025 v(xdut.xcore.xtia_b_ks)=0.025 v(xdut.gate_a)=0.64 v(xdut.gate_b)=0.64 v(xdut.xcore.vo_a)=1.3 v(xdut.xcore.vo_b)=1.3 v(ina)=1.2 v(inb)=1.2
