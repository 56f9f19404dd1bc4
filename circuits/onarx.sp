* ----------------------------------------------------------------------------
* onarx.sp: front end top level with wire loads
* ----------------------------------------------------------------------------
* onarx_core keeps each loop's closing nets as separate pins (the op-amp
* reference of each half and the sink gate of each half), so that the
* stability bench can open them. onarx ties them.

.subckt onarx vdd vddd vss ina inb outp outn iref
+ trim_a3 trim_a2 trim_a1 trim_a0 trim_b3 trim_b2 trim_b1 trim_b0
+ dac_code4 dac_code3 dac_code2 dac_code1 dac_code0 dac_sel test_en
xcore vdd vddd vss ina inb outp outn iref
+ trim_a3 trim_a2 trim_a1 trim_a0 trim_b3 trim_b2 trim_b1 trim_b0
+ dac_code4 dac_code3 dac_code2 dac_code1 dac_code0 dac_sel test_en
+ vref vref vref gate_a gate_a gate_b gate_b onarx_core
.ends onarx

.subckt onarx_core vdd vddd vss ina inb outp outn iref
+ trim_a3 trim_a2 trim_a1 trim_a0 trim_b3 trim_b2 trim_b1 trim_b0
+ dac_code4 dac_code3 dac_code2 dac_code1 dac_code0 dac_sel test_en
+ vref vref_a vref_b gate_a gate_sink_a gate_b gate_sink_b

* ---------------------------------------------------------------- bias
xbias iref vref vref_dcr vrep ib_tia_a ib_tia_b ib_dcr_a ib_dcr_b ib_out ib_dac ib_dac_cas vdd vss bias_mirror

* ---------------------------------------------------------------- half A
xtia_a ina vo_a vref_a gate_sink_a ta3 ta2 ta1 ta0 tab3 tab2 tab1 tab0 ib_tia_a vdd vss tia_half
xdcr_a vo_a vref_dcr gate_a park parkb vrep ib_dcr_a vdd vss dcr_integrator

* ---------------------------------------------------------------- half B
xtia_b inb vo_b vref_b gate_sink_b tb3 tb2 tb1 tb0 tbb3 tbb2 tbb1 tbb0 ib_tia_b vdd vss tia_half
xdcr_b vo_b vref_dcr gate_b park parkb vrep ib_dcr_b vdd vss dcr_integrator

* ---------------------------------------------------------------- output
xout vo_a vo_b outp outn ib_out vdd vss output_stage

* ---------------------------------------------------------------- test DAC
xdac code4 code3 code2 code1 code0 codeb4 codeb3 codeb2 codeb1 codeb0 sel selb park parkb
+ ina inb ib_dac ib_dac_cas vdd vss test_dac

* ---------------------------------------------------------------- level shifters
xls_ta3 trim_a3 ta3 tab3 vddd vdd vss level_shifter
xls_ta2 trim_a2 ta2 tab2 vddd vdd vss level_shifter
xls_ta1 trim_a1 ta1 tab1 vddd vdd vss level_shifter
xls_ta0 trim_a0 ta0 tab0 vddd vdd vss level_shifter
xls_tb3 trim_b3 tb3 tbb3 vddd vdd vss level_shifter
xls_tb2 trim_b2 tb2 tbb2 vddd vdd vss level_shifter
xls_tb1 trim_b1 tb1 tbb1 vddd vdd vss level_shifter
xls_tb0 trim_b0 tb0 tbb0 vddd vdd vss level_shifter
xls_c4  dac_code4 code4 codeb4 vddd vdd vss level_shifter
xls_c3  dac_code3 code3 codeb3 vddd vdd vss level_shifter
xls_c2  dac_code2 code2 codeb2 vddd vdd vss level_shifter
xls_c1  dac_code1 code1 codeb1 vddd vdd vss level_shifter
xls_c0  dac_code0 code0 codeb0 vddd vdd vss level_shifter
xls_sel dac_sel sel selb vddd vdd vss level_shifter
xls_en  test_en park parkb vddd vdd vss level_shifter

* ---------------------------------------------------------------- wire loads
* Estimated from a floorplan with the two halves side by side and the
* output stage between them, 0.1 fF/um for minimum metal over field.
* Each estimate stands for a route between blocks. The drawn tia_half,
* dcr_integrator and output_stage end their own wiring at pins on their
* cell edges, and their extraction carries it, so none of these loads
* lies inside a drawn cell and all of them remain until the core is
* assembled.
xw_ina    ina       vss cparasitic c=40f
xw_inb    inb       vss cparasitic c=40f
xw_voa    vo_a      vss cparasitic c=30f
xw_vob    vo_b      vss cparasitic c=30f
xw_outp   outp      vss cparasitic c=20f
xw_outn   outn      vss cparasitic c=20f
xw_gsa    gate_sink_a vss cparasitic c=15f
xw_gsb    gate_sink_b vss cparasitic c=15f
xw_vref   vref      vss cparasitic c=40f
xw_vdcr   vref_dcr  vss cparasitic c=40f
xw_vrep   vrep      vss cparasitic c=40f
xw_ibta   ib_tia_a  vss cparasitic c=20f
xw_ibtb   ib_tia_b  vss cparasitic c=20f
xw_ibda   ib_dcr_a  vss cparasitic c=20f
xw_ibdb   ib_dcr_b  vss cparasitic c=20f
xw_ibo    ib_out    vss cparasitic c=20f
xw_ibdac  ib_dac    vss cparasitic c=20f
xw_ibdcas ib_dac_cas vss cparasitic c=20f
xw_park   park      vss cparasitic c=30f
xw_parkb  parkb     vss cparasitic c=30f
xw_ta3    ta3       vss cparasitic c=10f
xw_ta2    ta2       vss cparasitic c=10f
xw_ta1    ta1       vss cparasitic c=10f
xw_ta0    ta0       vss cparasitic c=10f
xw_tab3   tab3      vss cparasitic c=10f
xw_tab2   tab2      vss cparasitic c=10f
xw_tab1   tab1      vss cparasitic c=10f
xw_tab0   tab0      vss cparasitic c=10f
xw_tb3    tb3       vss cparasitic c=10f
xw_tb2    tb2       vss cparasitic c=10f
xw_tb1    tb1       vss cparasitic c=10f
xw_tb0    tb0       vss cparasitic c=10f
xw_tbb3   tbb3      vss cparasitic c=10f
xw_tbb2   tbb2      vss cparasitic c=10f
xw_tbb1   tbb1      vss cparasitic c=10f
xw_tbb0   tbb0      vss cparasitic c=10f
xw_c4     code4     vss cparasitic c=10f
xw_c3     code3     vss cparasitic c=10f
xw_c2     code2     vss cparasitic c=10f
xw_c1     code1     vss cparasitic c=10f
xw_c0     code0     vss cparasitic c=10f
xw_cb4    codeb4    vss cparasitic c=10f
xw_cb3    codeb3    vss cparasitic c=10f
xw_cb2    codeb2    vss cparasitic c=10f
xw_cb1    codeb1    vss cparasitic c=10f
xw_cb0    codeb0    vss cparasitic c=10f
xw_sel    sel       vss cparasitic c=20f
xw_selb   selb      vss cparasitic c=20f
.ends onarx_core
