# onarx

onarx is a differential photodiode receiver front end on IHP SG13G2, built
as IP for the optical data input of an automotive visible-light receiver.
Its trimmed differential transimpedance is 200 kOhm over 1.5 MHz or more.
An integrator DC-restore loop at each input removes up to 20 uA of ambient
photocurrent before it reaches the feedback resistor, and a built-in test
DAC lets a tester trim the gain in the dark.

Every block is hand-written SPICE on the kit's high-voltage devices, rppd
resistors and MIM capacitors, sized from gm/ID tables that `onarx.gmid`
builds from ngspice sweeps (doc/gmid.png).

## 1 Block diagram

```
            vdd (photodiode cathodes)
 PD A 5 pF --ina--+----------------+
                  |  +--Rf(trim_a)--+        +--------------+
 test_dac --------+  |     Cf       |        |              +-- outp
                  +--+- tia_half A  +--vo_a->| output_stage |
        sink <----+  |+             |    |   |   Ad = 2     +-- outn
     (in tia_half)   +----vref------+    | +>|              |
          ^ gate_a                       | | +--------------+
          +--- dcr_integrator A <--------+ |
                 (ref vref_dcr)            |
 PD B, tia_half B and dcr_integrator B ----+ (mirror image)
 bias_mirror (iref 10 uA) -> vref, vref_dcr, vrep and bias currents
 level_shifter x15 -> trim_a, trim_b, dac_code, dac_sel, test_en at vdd
```

Vod = V(outp) - V(outn) = +Zt (I(ina) - I(inb)), with photocurrent flowing
into the input pins. The blocks are in circuits/, one subcircuit a file,
and circuits/onarx.sp is the top level with its estimated wire loads.

## 2 Pins

The top subcircuit `onarx` has the pins listed below.

| Pin | Level | Function |
|---|---|---|
| vdd | 3.0 to 3.6 V | analog supply |
| vddd | 1.08 to 1.32 V | logic side of the level shifters |
| vss | 0 V | ground |
| ina, inb | about 1.2 V | photodiode anodes, 0 to 20 uA ambient |
| outp, outn | about 1 V | differential output, 0.5 pF load each |
| iref | | 10 uA reference current into the pin |
| trim_a3..0, trim_b3..0 | vddd | feedback trim of each half, 8 is nominal |
| dac_code4..0 | vddd | test current in 16 nA steps |
| dac_sel | vddd | 0 steers the test current into ina, 1 into inb |
| test_en | vddd | 1 enables the DAC and parks both DC-restore loops |

## 3 Results at the typical corner

RESULTS_TABLE

## 4 Use

`signoff` is a required tool: it runs the benches at every corner and
holds each figure to the specification. Only a last line of SIGNOFF PASS
is signed off. SIGNOFF OPEN means that every failing item is on the list
in signoff/pending, which CI prints.

The tools needed are ngspice 45 with the kit's OSDI models under
$PDK_ROOT (ihp-sg13g2), Python 3 with the packages of requirements.txt,
GNU make and signoff.

Set up and run the main job (build the gm/ID tables, run the tests and the
whole sign-off):

    python3 -m pip install -r requirements.txt && make all

Run the tests (this is what .ci/run calls, followed by the sign-off):

    make test

While designing, one bench runs at one corner with
`make sim BENCH=ac CORNER=tt`, and a block bench with
`python3 -m onarx.bench benches/blocks/NAME_tb.sp --corner tt`.

## 5 Layout of the repository

| Folder | Contents |
|---|---|
| circuits | the blocks and the top level |
| benches | sign-off decks; benches/blocks holds the block testbenches |
| onarx | gm/ID tables, bench measurements, trim procedure |
| signoff | sign-off configuration, locked limits and the pending list |
| tests | tests of the measurements and of the trim procedure |
| doc | design review, failure notes, gm/ID plot |
