* ----------------------------------------------------------------------------
* cells.inc: the front end's blocks and top level
* ----------------------------------------------------------------------------
.include circuits/bias_mirror.sp
.include circuits/tia_half.sp
.include circuits/dcr_integrator.sp
.include circuits/output_stage.sp
.include circuits/test_dac.sp
.include circuits/level_shifter.sp
.include circuits/acq_boost.sp
.include circuits/sink_range.sp
.include circuits/onarx_core.sp
.include circuits/onarx.sp
