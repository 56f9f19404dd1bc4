restore: each sink gate against the replica gate in normal mode
* ----------------------------------------------------------------------------
* restore.sp: operating point of both DC-restore loops, parameter iamb
* ----------------------------------------------------------------------------
* A restore loop latched at a rail leaves no loop gain for stab to measure,
* so its gate is read here, in a bench that needs no loop-gain figure.
.include benches/cells.inc

.param code_a=0 code_b=0 dac=0 sel=0 test=0 test_end=1
.param iamb_a={iamb} iamb_b={iamb}
.include benches/frontend.inc
.include benches/trim_pins.inc
.include benches/test_pins.inc

.include benches/onarx_dut.inc


.control
* first pass: the dark point as a tester reaches it. The run starts from the
* operating point with test_en high, where each restore loop is parked and
* its sink gate tied to the replica, releases test_en at 1 us and lets the
* loops settle; its last point starts the next pass (failure note 24)
alterparam test=1
alterparam test_end=1u
reset
alter vscale dc=0
tran 5u 50u 0 0.5u
set filetype=ascii
write release.raw all
shell python3 $ROOT/onarx/continuation.py run.sp release.raw release
source dark_pass.sp
quit
echo dark pass
* ambient pass: follow the ambient current up from the dark operating point
dc vscale 0 1 0.05
set filetype=ascii
write continuation.raw all
shell python3 $ROOT/onarx/continuation.py run.sp continuation.raw
source pass2.sp
quit
echo second pass
op
let gate_vrep_a = (v(xdut.gate_a) - v(xdut.xcore.vrep)) * 1e3
let gate_vrep_b = (v(xdut.gate_b) - v(xdut.xcore.vrep)) * 1e3
echo "gate_vrep_mv = $&gate_vrep_a"
echo "gate_vrep_mv = $&gate_vrep_b"
.endc
.end
