* ----------------------------------------------------------------------------
* trim_pins.inc: trim codes of both halves through 1 kOhm
* ----------------------------------------------------------------------------
* Expects .param code_a code_b.

.param bit_a3={floor(code_a/8)} bit_a2={floor(code_a/4)-2*floor(code_a/8)}
.param bit_a1={floor(code_a/2)-2*floor(code_a/4)} bit_a0={code_a-2*floor(code_a/2)}
.param bit_b3={floor(code_b/8)} bit_b2={floor(code_b/4)-2*floor(code_b/8)}
.param bit_b1={floor(code_b/2)-2*floor(code_b/4)} bit_b0={code_b-2*floor(code_b/2)}

vta3 sta3 0 {bit_a3*vddd}
vta2 sta2 0 {bit_a2*vddd}
vta1 sta1 0 {bit_a1*vddd}
vta0 sta0 0 {bit_a0*vddd}
vtb3 stb3 0 {bit_b3*vddd}
vtb2 stb2 0 {bit_b2*vddd}
vtb1 stb1 0 {bit_b1*vddd}
vtb0 stb0 0 {bit_b0*vddd}

rta3 sta3 trim_a3 1k
rta2 sta2 trim_a2 1k
rta1 sta1 trim_a1 1k
rta0 sta0 trim_a0 1k
rtb3 stb3 trim_b3 1k
rtb2 stb2 trim_b2 1k
rtb1 stb1 trim_b1 1k
rtb0 stb0 trim_b0 1k
