tia_half alone, closed-loop transimpedance and loop gain
.include circuits/tia_half.sp
.param code=15
.param b3={floor(code/8)} b2={floor(code/4)-2*floor(code/8)} b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}

vdd vdd 0 {vdd}
vref vref 0 1.2
ibias ibias 0 10u
vgate gate 0 0.63

* trim code at vdd level
vt3 t3 0 {b3*vdd}
vt2 t2 0 {b2*vdd}
vt1 t1 0 {b1*vdd}
vt0 t0 0 {b0*vdd}
vb3 tb3 0 {(1-b3)*vdd}
vb2 tb2 0 {(1-b2)*vdd}
vb1 tb1 0 {(1-b1)*vdd}
vb0 tb0 0 {(1-b0)*vdd}

* photodiode model
cpd in vdd 5p
ipd vdd in dc 0 ac 1

xdut in out vref gate t3 t2 t1 t0 tb3 tb2 tb1 tb0 ibias vdd 0 tia_half
cload out 0 0.3p

.control
op
print v(out) v(in)
ac dec 50 1k 100meg
let zt = abs(v(out))
meas ac zt0 find zt at=10k
let lim = zt0/sqrt(2)
meas ac bw when zt=lim fall=last
meas ac zpk max zt
let peak=zpk/zt0
echo "zt_kohm = $&zt0"
echo "bw_mhz = $&bw"
echo "peaking = $&peak"
.endc
.end
