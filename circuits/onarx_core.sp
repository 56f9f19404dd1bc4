* ----------------------------------------------------------------------------
* onarx_core.sp: the front end's drawn core
* ----------------------------------------------------------------------------
* Each loop's closing nets stay separate pins (the op-amp reference of each
* half and the sink gate of each half), so that the stability bench can
* open them; the top level onarx ties them.

.subckt onarx_core vdd vddd vss ina inb outp outn iref
+ trim_a3 trim_a2 trim_a1 trim_a0 trim_b3 trim_b2 trim_b1 trim_b0
+ dac_code4 dac_code3 dac_code2 dac_code1 dac_code0 dac_sel test_en fast_acq amb_hi
+ vref vref_a vref_b gate_a gate_sink_a gate_b gate_sink_b

* ---------------------------------------------------------------- bias
xbias iref vref vref_dcr vrep ib_tia_a ib_tia_b ib_dcr_a ib_dcr_b ib_out ib_dac ib_dac_cas vdd vss bias_mirror

* ---------------------------------------------------------------- half A
xtia_a ina vo_a vref_a gate_sink_a ta3 ta2 ta1 ta0 tab3 tab2 tab1 tab0 ib_tia_a vdd vss tia_half
xdcr_a vo_a vref_dcr gate_a park parkb vrep ib_dcr_a vdd vss dcr_integrator
xboost_a vo_a vref_dcr gate_a vrep fast fastb park parkb vdd vss acq_boost
xrange_a ina gate_sink_a high vss sink_range

* ---------------------------------------------------------------- half B
xtia_b inb vo_b vref_b gate_sink_b tb3 tb2 tb1 tb0 tbb3 tbb2 tbb1 tbb0 ib_tia_b vdd vss tia_half
xdcr_b vo_b vref_dcr gate_b park parkb vrep ib_dcr_b vdd vss dcr_integrator
xboost_b vo_b vref_dcr gate_b vrep fast fastb park parkb vdd vss acq_boost
xrange_b inb gate_sink_b high vss sink_range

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
xls_fast fast_acq fast fastb vddd vdd vss level_shifter
xls_high amb_hi high highb vddd vdd vss level_shifter
.ends onarx_core
