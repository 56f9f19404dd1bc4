dac_block: the drawn test DAC alone, every code on both outputs
* ----------------------------------------------------------------------------
* dac_block.sp: static code sweep of the test DAC on ideal bias
* ----------------------------------------------------------------------------
* The static sweep of dac.sp (a DC sweep with Gray-coded steps, failure
* notes 25, 41 and 44) on the DAC alone: ib and vcas are ideal sinks of the
* 0.8 uA and 1 uA that bias_mirror gives, so the figure is the DAC's own.
* Step k sets sel to bit 5 of k and the code to the Gray code of k's low
* bits; steps 0 to 31 give each code into outa, 32 to 63 each code into outb.
.include circuits/test_dac.sp

* ---------------------------------------------------------------- supply and bias
vsupply vdd  0 {vdd}
iib     ib   0 0.8u
ivcas   vcas 0 1u

* ---------------------------------------------------------------- outputs held at vref
vouta outa 0 1.2
voutb outb 0 1.2

xdac code4 code3 code2 code1 code0 codeb4 codeb3 codeb2 codeb1 codeb0
+ sel selb en enb outa outb ib vcas vdd 0 test_dac

* ---------------------------------------------------------------- codes
vstep k 0 0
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
ven  en     0 {vdd}
venb enb    0 0

.control
save i(vouta) i(voutb)
dc vstep 0 63 1
set wr_singlescale
wrdata dac_block.txt i(vouta) i(voutb)
.endc
.end
