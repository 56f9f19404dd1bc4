acquisition: output lost after an ambient step of 20 uA and back
* ----------------------------------------------------------------------------
* acquisition.sp: ambient 0 to 20 uA and back on both inputs, trim code 8
* ----------------------------------------------------------------------------
* The run starts dark, so the operating point is the dark one and the
* restore loops acquire both steps in the transient.
.include benches/cells.inc

.param code_a=8 code_b=8 dac=0 sel=0 test=0 test_end=1 fast=0 high=0
.param iamb=0 iamb_a=0 iamb_b=0
.include benches/frontend.inc
.include benches/trim_pins.inc
.include benches/test_pins.inc

* ---------------------------------------------------------------- timing
.param t_up=0.2m t_hold=8m t_rise=1u
.param t_down={t_up + t_hold}
.param t_stop={t_up + 2*t_hold}
.csparam t_stop={t_stop}

* ---------------------------------------------------------------- ambient steps and data
iamb_step_a vdd ina pwl(0 0 {t_up} 0 {t_up + t_rise} 20u {t_down} 20u {t_down + t_rise} 0)
iamb_step_b vdd inb pwl(0 0 {t_up} 0 {t_up + t_rise} 20u {t_down} 20u {t_down + t_rise} 0)
isignal     vdd ina dc 0 sin(0 100n 100k)

.include benches/onarx_dut.inc

* The dark point is reached as the other benches reach it: with fast
* acquisition on, the boost's comparators defeat a direct operating point
* (failure note 69). The control section ahead of the include keeps the
* include out of the netlist that the release's continuation copies.
.control
set release_deck = run.sp
.endc
.include benches/release.inc
.control
echo dark pass
* trtol=1 as in the acquire bench: with fast_acq high the tt run stopped at
* node iref 50 us after the step back (failure note 66)
option method=gear reltol=1e-4 trtol=1
save outp outn xdut.xcore.vo_a xdut.xcore.vo_b @iamb_step_a[current] xdut.gate_a xdut.gate_b
* a 200 ns step limit puts 50 points on each period of the 100 kHz sine
tran 200n $&t_stop 0 200n
wrdata acquisition.txt v(outp)-v(outn) v(xdut.xcore.vo_a) v(xdut.xcore.vo_b) @iamb_step_a[current]
wrdata gates.txt v(xdut.gate_a) v(xdut.gate_b)
.endc
.end
