* ----------------------------------------------------------------------------
* frontend.inc: supplies, photodiodes and loads of the front end
* ----------------------------------------------------------------------------
* Expects .param iamb_a iamb_b. The logic pins are driven by
* logic_pins.inc or by the deck's own sources, and the device line of the
* front end is the deck's own.

* 500 Newton iterations for an operating point: with 100, the points
* that a bench's second pass solves from the continuation's node sets
* failed at 50 uA with amb_hi high and at ff_cold with fast_acq high, and
* fell back to a wrong transient point (failure note 71).
.option itl1=500

* ---------------------------------------------------------------- supplies
vsupply vdd  0 {vdd}
vlogic  vddd 0 {vddd}

* ---------------------------------------------------------------- reference current
* A tester's 10 uA source cannot drive its pin above its own supply. The
* current falls away within 0.25 V of vdd, so the operating-point search
* cannot push iref beyond the rails.
biref vdd iref i = 10u * 0.5 * (1 + tanh((v(vdd) - v(iref) - 0.25) / 0.05))

* ---------------------------------------------------------------- photodiodes
* 5 pF to vdd and the ambient current, which flows into the pin. Both
* ambient currents follow vscale (1), which a bench's first pass sweeps
* from 0 to reach the operating point.
cpd_a vdd ina 5p
cpd_b vdd inb 5p
vscale scale 0 dc 1
gamb_a vdd ina scale 0 {iamb_a}
gamb_b vdd inb scale 0 {iamb_b}

* ---------------------------------------------------------------- output load
cload_p outp 0 0.5p
cload_n outn 0 0.5p
