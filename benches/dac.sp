dac: test DAC codes on both outputs and the leak with en = 0
* ----------------------------------------------------------------------------
* dac.sp: static code sweep of the test DAC
* ----------------------------------------------------------------------------
* The figures of this bench (DNL, full scale, the step from code 4 to 28)
* are static, so the bench solves one operating point for each code and
* output in a DC sweep rather than stepping the codes in a transient: the
* transient stopped a few mismatch samples with 'timestep too small' at a
* code edge, at a different sample for each step limit (failure notes 25,
* 41 and 44).
*
* Step k of the sweep sets sel to bit 5 of k and the code to the Gray code
* of k's low bits, so that one switch pair moves at each step and every
* step starts from its neighbour's point; steps 0 to 31 give each code into
* outa, 32 to 63 each code into outb. The bench drives the switch gates at
* the rails, the static levels that the level shifters give: driven through
* the shifters the sweep gives the same currents to six digits, but each
* latch that flips costs a gmin-stepping search (failure note 44). The
* shifters have a bench of their own and carry the codes in the trim bench.
.include circuits/bias_mirror.sp
.include circuits/test_dac.sp

* ---------------------------------------------------------------- supplies and bias
vsupply vdd  0 {vdd}

* ---------------------------------------------------------------- reference current
* A tester's 10 uA source cannot drive its pin above its own supply. The
* current falls away within 0.25 V of vdd.
biref   vdd  iref i = 10u * 0.5 * (1 + tanh((v(vdd) - v(iref) - 0.25) / 0.05))

* ---------------------------------------------------------------- bias
* ib_dac and ib_dac_cas drive the DAC, the other bias outputs sink from a
* hold 1 V below vdd
vhold   hold 0 {vdd - 1}
xbias iref vref vref_dcr vrep hold hold hold hold hold ib_dac ib_dac_cas vdd 0 bias_mirror

* ---------------------------------------------------------------- outputs held at vref
vouta outa 0 1.2
voutb outb 0 1.2

xdac code4 code3 code2 code1 code0 codeb4 codeb3 codeb2 codeb1 codeb0
+ sel selb en enb outa outb ib_dac ib_dac_cas vdd 0 test_dac

* ---------------------------------------------------------------- codes
* vstep is the step number k, voff turns en off for the leak point
vstep k   0 0
voff  off 0 0
.func step(x) {floor(x + 0.5)}
.func bit(x, i) {floor(step(x) / 2**i) - 2 * floor(step(x) / 2**(i + 1))}
.func gray(x, i) {bit(x, i) + bit(x, i + 1) - 2 * bit(x, i) * bit(x, i + 1)}
bc4  code4  0 v = {vdd} * gray(v(k), 4)
bc3  code3  0 v = {vdd} * gray(v(k), 3)
bc2  code2  0 v = {vdd} * gray(v(k), 2)
bc1  code1  0 v = {vdd} * gray(v(k), 1)
bc0  code0  0 v = {vdd} * gray(v(k), 0)
bcb4 codeb4 0 v = {vdd} * (1 - gray(v(k), 4))
bcb3 codeb3 0 v = {vdd} * (1 - gray(v(k), 3))
bcb2 codeb2 0 v = {vdd} * (1 - gray(v(k), 2))
bcb1 codeb1 0 v = {vdd} * (1 - gray(v(k), 1))
bcb0 codeb0 0 v = {vdd} * (1 - gray(v(k), 0))
bsel sel    0 v = {vdd} * bit(v(k), 5)
bslb selb   0 v = {vdd} * (1 - bit(v(k), 5))
ben  en     0 v = {vdd} * (1 - v(off))
benb enb    0 v = {vdd} * v(off)

.control
save i(vouta) i(voutb)
dc vstep 0 63 1
set wr_singlescale
wrdata dac.txt i(vouta) i(voutb)

* the leak: step 21 (code 31 into outa) with en turned off
alter vstep dc = 21
dc voff 0 1 1
let ia = i(vouta)
let ib = i(voutb)
let last = length(ia) - 1
let dac_leak_na = max(abs(ia[last]), abs(ib[last])) * 1e9
echo "dac_leak_na = $&dac_leak_na"
.endc
.end
