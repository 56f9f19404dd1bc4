tia: loop gain of one transimpedance half with its bias and restore loop
* ----------------------------------------------------------------------------
* tia.sp: phase margin of one half at trim codes 0 and 15, parameter iamb
* ----------------------------------------------------------------------------
* The loop is driven at the op-amp's reference pin, where V(in)/V(vref) is
* T/(1 + T). The half's bias, restore loop, trim shifters and load are the
* front end's own blocks.
.include circuits/bias_mirror.sp
.include circuits/dcr_integrator.sp
.include circuits/output_stage.sp
.include circuits/level_shifter.sp
.include circuits/tia_half.sp

.param code=0
.param bit3={floor(code/8)} bit2={floor(code/4)-2*floor(code/8)}
.param bit1={floor(code/2)-2*floor(code/4)} bit0={code-2*floor(code/2)}

* ---------------------------------------------------------------- supplies
vsupply vdd  0 {vdd}
vlogic  vddd 0 {vddd}
iref    vdd  iref 10u

* ---------------------------------------------------------------- photodiode
* 5 pF to vdd and the ambient current, which follows vscale (1); the first
* pass sweeps vscale from 0 to reach the operating point.
cpd    vdd in 5p
vscale scale 0 dc 1
gamb   vdd in scale 0 {iamb}

* ---------------------------------------------------------------- bias
* Outputs that serve the other half sink their current from vdd.
xbias iref vref vref_dcr vrep ib_tia vdd ib_dcr vdd ib_out vdd vdd vdd 0 bias_mirror

* ---------------------------------------------------------------- half under test
vinj  vref_op vref dc 0 ac 1
xdut  in out vref_op gate t3 t2 t1 t0 tb3 tb2 tb1 tb0 ib_tia vdd 0 tia_half
xdcr  out vref_dcr gate 0 vdd vrep ib_dcr vdd 0 dcr_integrator

* ---------------------------------------------------------------- load
* the output stage, its other input at the other half's dark level
xout  out vref_dcr outp outn ib_out vdd 0 output_stage
cload_p outp 0 0.5p
cload_n outn 0 0.5p

* ---------------------------------------------------------------- trim code through 1 kOhm and the shifters
vb3 sb3 0 {bit3*vddd}
vb2 sb2 0 {bit2*vddd}
vb1 sb1 0 {bit1*vddd}
vb0 sb0 0 {bit0*vddd}
rb3 sb3 a3 1k
rb2 sb2 a2 1k
rb1 sb1 a1 1k
rb0 sb0 a0 1k
xls3 a3 t3 tb3 vddd vdd 0 level_shifter
xls2 a2 t2 tb2 vddd vdd 0 level_shifter
xls1 a1 t1 tb1 vddd vdd 0 level_shifter
xls0 a0 t0 tb0 vddd vdd 0 level_shifter

.control
* first pass: follow the ambient current up from the dark operating point
dc vscale 0 1 0.05
set filetype=ascii
write continuation.raw all
shell python3 $ROOT/onarx/continuation.py run.sp continuation.raw
source pass2.sp
quit
echo second pass

alterparam code=0
reset
ac dec 20 1 300meg
wrdata tia_0.txt real(v(in)) imag(v(in)) real(v(vref_op)) imag(v(vref_op))

alterparam code=15
reset
ac dec 20 1 300meg
wrdata tia_15.txt real(v(in)) imag(v(in)) real(v(vref_op)) imag(v(vref_op))
.endc
.end
