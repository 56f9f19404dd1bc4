known loop: two-pole loop with a bilateral load, for the Tian probe
* Loop: y -> gain -A(s) -> Ro -> x -> probe -> y, with RL and CL at y.
* Return ratio of the controlled source: T = A(s) RL/(Ro + RL) at DC.
.param vac=1 iac=0
e1 a 0 y 0 -1000
r1 a b 1k
c1 b 0 {1/(2*3.14159265*1k*1e3)}
e2 c 0 b 0 1
r2 c d 1k
c2 d 0 {1/(2*3.14159265*1k*1e6)}
e3 e 0 d 0 1
ro e x 1k
vprobe x y dc 0 ac {vac}
iprobe 0 y dc 0 ac {iac}
rl y 0 9k
cl y 0 1p
.control
ac dec 40 1 1g
let vx = v(x)
let vy = v(y)
alterparam vac=0
alterparam iac=1
reset
ac dec 40 1 1g
let ip = i(vprobe)
wrdata known_loop.txt real(ac1.vx) imag(ac1.vx) real(ac1.vy) imag(ac1.vy) real(ip) imag(ip)
.endc
.end
