restore: each sink gate against the replica gate in normal mode
* ----------------------------------------------------------------------------
* restore.sp: operating point of both DC-restore loops, parameter iamb
* ----------------------------------------------------------------------------
* A restore loop latched at a rail leaves no loop gain for stab to measure,
* so its gate is read here, in a bench that needs no loop-gain figure.
.include benches/cells.inc

.param code_a=0 code_b=0 dac=0 sel=0 test=0 test_end=1 fast=0 high=0
.param iamb_a={iamb} iamb_b={iamb}
.include benches/frontend.inc
.include benches/trim_pins.inc
.include benches/test_pins.inc

.include benches/onarx_dut.inc

.include benches/release.inc
.control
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
