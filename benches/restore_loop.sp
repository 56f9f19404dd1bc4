restore_loop: loop gain of one DC-restore loop through the drawn integrator
* ----------------------------------------------------------------------------
* restore_loop.sp: phase margin at trim codes 0 and 15, parameter iamb
* ----------------------------------------------------------------------------
* The loop is opened at the sink gate by a series voltage probe and a
* current probe (two AC runs). The half's bias, trim shifters and load are
* the front end's own blocks.
.include circuits/bias_mirror.sp
.include circuits/dcr_integrator.sp
.include circuits/output_stage.sp
.include circuits/level_shifter.sp
.include circuits/tia_half.sp

.param code=0 test=0 test_end=1
.param bit3={floor(code/8)} bit2={floor(code/4)-2*floor(code/8)}
.param bit1={floor(code/2)-2*floor(code/4)} bit0={code-2*floor(code/2)}

* ---------------------------------------------------------------- supplies
vsupply vdd  0 {vdd}
vlogic  vddd 0 {vddd}
biref   vdd  iref i = 10u * 0.5 * (1 + tanh((v(vdd) - v(iref) - 0.25) / 0.05))

* ---------------------------------------------------------------- photodiode
* 5 pF to vdd and the ambient current, which follows vscale (1)
cpd    vdd in 5p
vscale scale 0 dc 1
gamb   vdd in scale 0 {iamb}

* ---------------------------------------------------------------- bias
* Outputs that serve the other half sink their current from vdd.
xbias iref vref vref_dcr vrep ib_tia vdd ib_dcr vdd ib_out vdd vdd vdd 0 bias_mirror

* ---------------------------------------------------------------- loop under test
vprobe gate gate_sink dc 0 ac 0
iprobe 0    gate_sink dc 0 ac 0
xtia  in out vref gate_sink t3 t2 t1 t0 tb3 tb2 tb1 tb0 ib_tia vdd 0 tia_half
xdcr  out vref_dcr gate park parkb vrep ib_dcr vdd 0 dcr_integrator

* ---------------------------------------------------------------- load
* the output stage, its other input at the other half's dark level
xout  out vref_dcr outp outn ib_out vdd 0 output_stage
cload_p outp 0 0.5p
cload_n outn 0 0.5p

* ---------------------------------------------------------------- trim code and park through 1 kOhm and the shifters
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

vtest stest 0 pwl(0 {test*vddd} {test_end} {test*vddd} {test_end+1n} 0)
rtest stest test_en 1k
xls_en test_en park parkb vddd vdd 0 level_shifter

* starting guesses of the parked operating point
.nodeset v(xtia.ks)=0.025 v(gate)=0.64 v(out)=1.3 v(in)=1.2

.include benches/release.inc
.control
echo dark pass
* ambient pass: follow the ambient current up from the dark point
dc vscale 0 1 0.05
set filetype=ascii
write continuation.raw all
shell python3 $ROOT/onarx/continuation.py run.sp continuation.raw
source pass2.sp
quit
echo second pass

* trim code 0
alterparam code=0
reset
alter @vprobe[acmag] = 1
ac dec 20 1 300meg
wrdata dcrv_0.txt real(v(gate)) imag(v(gate)) real(v(gate_sink)) imag(v(gate_sink))
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 1 300meg
wrdata dcri_0.txt real(i(vprobe)) imag(i(vprobe))
alter @iprobe[acmag] = 0

* trim code 15
alterparam code=15
reset
alter @vprobe[acmag] = 1
ac dec 20 1 300meg
wrdata dcrv_15.txt real(v(gate)) imag(v(gate)) real(v(gate_sink)) imag(v(gate_sink))
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 1 300meg
wrdata dcri_15.txt real(i(vprobe)) imag(i(vprobe))
alter @iprobe[acmag] = 0
.endc
.end
