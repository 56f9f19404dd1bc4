dac: test DAC codes on both outputs and the leak with en = 0
* ----------------------------------------------------------------------------
* dac.sp: code sweep of the test DAC through its level shifters
* ----------------------------------------------------------------------------
* Codes step downward, 31 to 0 with sel = 0 and again with sel = 1, so the
* bit pulses simply run on and the last step (en = 0) holds code 31 with every
* unit on the bus side. Each step settles within half of its 2 us.
.include circuits/bias_mirror.sp
.include circuits/test_dac.sp
.include circuits/level_shifter.sp

.param tstep=2u
.csparam tstep={tstep}

* ---------------------------------------------------------------- supplies and bias
vsupply vdd  0 {vdd}
vlogic  vddd 0 {vddd}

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

* ---------------------------------------------------------------- logic at vddd, through 1 kOhm
vc4  sc4  0 pulse({vddd} 0 {16*tstep} 1n 1n {16*tstep - 1n} {32*tstep})
vc3  sc3  0 pulse({vddd} 0 {8*tstep}  1n 1n {8*tstep - 1n}  {16*tstep})
vc2  sc2  0 pulse({vddd} 0 {4*tstep}  1n 1n {4*tstep - 1n}  {8*tstep})
vc1  sc1  0 pulse({vddd} 0 {2*tstep}  1n 1n {2*tstep - 1n}  {4*tstep})
vc0  sc0  0 pulse({vddd} 0 {tstep}    1n 1n {tstep - 1n}    {2*tstep})
vsel ssel 0 pwl(0 0 {32*tstep} 0 {32*tstep + 1n} {vddd})
ven  sen  0 pwl(0 {vddd} {64*tstep} {vddd} {64*tstep + 1n} 0)

rc4  sc4  a_c4  1k
rc3  sc3  a_c3  1k
rc2  sc2  a_c2  1k
rc1  sc1  a_c1  1k
rc0  sc0  a_c0  1k
rsel ssel a_sel 1k
ren  sen  a_en  1k

xls_c4  a_c4  code4 codeb4 vddd vdd 0 level_shifter
xls_c3  a_c3  code3 codeb3 vddd vdd 0 level_shifter
xls_c2  a_c2  code2 codeb2 vddd vdd 0 level_shifter
xls_c1  a_c1  code1 codeb1 vddd vdd 0 level_shifter
xls_c0  a_c0  code0 codeb0 vddd vdd 0 level_shifter
xls_sel a_sel sel   selb   vddd vdd 0 level_shifter
xls_en  a_en  en    enb    vddd vdd 0 level_shifter

.option method=gear reltol=1e-4

.control
save i(vouta) i(voutb)
let stop = 65 * tstep
let tprint = tstep / 20
let tlimit = tstep / 200
* Gear with a step limit of 10 ns. Each code edge carries a small chance of
* a 'timestep too small' stop that no tolerance moves (failure notes 25
* and 41): with the bias mirror of today a 15 ns or 20 ns limit stops two
* ff_cold samples at the code 5 to 4 edge, where 10 ns runs through.
tran $&tprint $&stop 0 $&tlimit
linearize i(vouta) i(voutb)

* one sample 5 % before the end of each step, step k holds code 31 - (k mod 32)
let ia = i(vouta)
let ib = i(voutb)
let i_outa = vector(32)
let i_outb = vector(32)
let k = 0
while k < 32
  let code = 31 - k
  let i_outa[code] = ia[20 * (k + 1) - 1]
  let i_outb[code] = ib[20 * (k + 33) - 1]
  let k = k + 1
end

let last = 20 * 65 - 1
let dac_leak_na = max(abs(ia[last]), abs(ib[last])) * 1e9
echo "dac_leak_na = $&dac_leak_na"

set data = $curplot
setplot new
let code = vector(32)
let i_outa = {$data}.i_outa
let i_outb = {$data}.i_outb
setscale code
set wr_singlescale
wrdata dac.txt i_outa i_outb
.endc
.end
