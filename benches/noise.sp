noise: input-referred noise of the front end, no ambient
* ----------------------------------------------------------------------------
* noise.sp: in_rms_na from 1 kHz to 2 MHz, reference noise, rppd check
* ----------------------------------------------------------------------------
* The photodiode current source is noiseless, so its shot noise is left out.
* A lone rppd and an ideal resistor are run through .noise first: for a
* resistor that makes thermal noise, output times input noise density is
* 4kT whatever its value, so the two products must agree.
.include benches/cells.inc

.param code_a=8 code_b=8 dac=0 sel=0 test=0 test_end=1 fast=0 high=0
.param iamb=0 iamb_a=0 iamb_b=0
.include benches/frontend.inc
.include benches/trim_pins.inc
.include benches/test_pins.inc

isignal vdd ina dc 0 ac 1

.include benches/onarx_dut.inc


* ---------------------------------------------------------------- resistor check
xrcheck rcheck 0 0 rppd w=2u l=12.9u
icheck 0 rcheck dc 0 ac 1
rideal ideal 0 10k
iideal 0 ideal dc 0 ac 1

* ngspice has no noise analysis with the KLU solver that the configuration
* selects, so this bench keeps Sparse 1.3.
.option sparse

.include benches/release.inc
.control
echo dark pass
* 400 iterations a step: with amb_hi high the extracted core's sweep
* jumped to a railed point near 48 uA with ngspice's default of 100
* (failure note 70)
option itl2=400
dc vscale 0 1 0.05
set filetype=ascii
write continuation.raw all
shell python3 $ROOT/onarx/continuation.py run.sp continuation.raw
source pass2.sp
quit
echo second pass
* the references: their noise is common to both halves, so it reaches Vod
* only through the mismatch of the halves, and sizes their decoupling
noise v(xdut.vref) isignal dec 20 500 4meg
wrdata vref_noise.txt noise1.onoise_spectrum
noise v(xdut.xcore.vref_dcr) isignal dec 20 500 4meg
wrdata vref_dcr_noise.txt noise3.onoise_spectrum
noise v(outp,outn) isignal dec 20 500 4meg
wrdata noise.txt noise5.inoise_spectrum
noise v(rcheck) icheck dec 10 1k 1meg
wrdata rppd_noise.txt noise7.onoise_spectrum noise7.inoise_spectrum
noise v(ideal) iideal dec 10 1k 1meg
wrdata ideal_noise.txt noise9.onoise_spectrum noise9.inoise_spectrum
.endc
.end
