tia_half alone, closed-loop transimpedance and loop gain
* ----------------------------------------------------------------------------
* tia_half_tb.sp: transimpedance, bandwidth, peaking and loop gain
* ----------------------------------------------------------------------------
.include circuits/tia_half.sp
.param code=15
.param b3={floor(code/8)} b2={floor(code/4)-2*floor(code/8)} b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}
.option method=gear reltol=1e-4

* ---------------------------------------------------------------- supply and bias
vdd   vdd   0 {vdd}
vref  vref  0 dc 1.2 ac 0
ibias ibias 0 10u
vgate gate  0 0.63

* ---------------------------------------------------------------- trim code at vdd level
vt3 t3  0 {b3*vdd}
vt2 t2  0 {b2*vdd}
vt1 t1  0 {b1*vdd}
vt0 t0  0 {b0*vdd}
vb3 tb3 0 {(1-b3)*vdd}
vb2 tb2 0 {(1-b2)*vdd}
vb1 tb1 0 {(1-b1)*vdd}
vb0 tb0 0 {(1-b0)*vdd}

* ---------------------------------------------------------------- photodiode and load
cpd in vdd 5p
ipd vdd in dc 0 ac 1

xdut in out vref gate t3 t2 t1 t0 tb3 tb2 tb1 tb0 ibias vdd 0 tia_half

* the output stage's gate load
cload out 0 0.3p

.control
* ---------------------------------------------------------------- code 15
op
echo "vout_v = $&v(out)"
echo "vin_v = $&v(in)"
ac dec 50 1k 100meg
let zt = abs(v(out))
meas ac zt0 find zt at=10k
let lim = zt0/sqrt(2)
meas ac bw when zt=lim fall=last
meas ac zpk max zt
let zt_kohm = zt0 / 1e3
let bw_mhz = bw / 1e6
let peaking_db = db(zpk / zt0)
echo "zt_kohm = $&zt_kohm"
echo "bw_mhz = $&bw_mhz"
echo "peaking_db = $&peaking_db"

* ---------------------------------------------------------------- loop gain at codes 15 and 0
* V(in)/V(vref) is T/(1 + T) with the AC on the op-amp's reference pin.
alter @ipd[acmag] = 0
alter @vref[acmag] = 1
ac dec 20 1k 300meg
wrdata tia_loop_15.txt real(v(in)) imag(v(in)) real(v(vref)) imag(v(vref))

alterparam code=0
reset
alter @ipd[acmag] = 0
alter @vref[acmag] = 1
ac dec 20 1k 300meg
wrdata tia_loop_0.txt real(v(in)) imag(v(in)) real(v(vref)) imag(v(vref))
.endc
.end
