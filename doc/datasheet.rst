onarx differential photodiode front end
=======================================

1. Description
--------------

onarx is a differential photodiode receiver front end on IHP SG13G2 for the
optical data input of an automotive visible-light receiver. Each photodiode
feeds its own transimpedance amplifier (TIA), a two-stage Miller op-amp with
a trimmed rppd feedback resistor and a MIM feedback capacitor. A gm-C
integrator senses the DC level at each TIA output and drives an NMOS sink at
that TIA input, so up to 20 uA of ambient photocurrent leaves the input node
before it reaches the feedback resistor. A degenerated PMOS pair with a gain
of two takes the difference of the two TIA outputs. A 5-bit test DAC of
16 nA steps, steered into either input, lets a tester trim the gain of each
half in the dark, and a test-mode sequencer in the kit's 1.2 V standard cells
steps that DAC through the tester's codes.

The differential transimpedance is Zt = Ad Rf = 2 x 100 kOhm, with the sign
convention Vod = V(outp) - V(outn) = +Zt (I(ina) - I(inb)) for photocurrent
flowing into the input pins.

2. Block diagram
----------------

The diagram shows half A. Half B is its mirror image and feeds the other
input of the output stage.

::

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
   PD B, tia_half B and dcr_integrator B ----+
   bias_mirror (iref 10 uA) -> vref, vref_dcr, vrep, bias currents
   level_shifter x15 -> trim_a, trim_b, dac_code, dac_sel, test_en
   onarx_sequencer (1.2 V cells) -> dac_code, dac_sel, test_en

3. Pins
-------

The analog IP has the pins below. Logic inputs are at vddd level and are
shifted to vdd inside the IP.

.. list-table::
   :header-rows: 1

   * - Pin
     - Level
     - Function
   * - vdd
     - 3.0 to 3.6 V
     - analog supply
   * - vddd
     - 1.08 to 1.32 V
     - logic side of the level shifters
   * - vss
     - 0 V
     - ground
   * - ina, inb
     - about 1.2 V
     - photodiode anodes, 5 pF each, 0 to 20 uA ambient
   * - outp, outn
     - about 1 V
     - differential output, 0.5 pF load on each pin
   * - iref
     -
     - 10 uA reference current sunk by the pin
   * - trim_a[3:0], trim_b[3:0]
     - vddd
     - feedback trim of each half, 8 is nominal
   * - dac_code[4:0]
     - vddd
     - test current in 16 nA steps
   * - dac_sel
     - vddd
     - 0 steers the test current into ina, 1 into inb
   * - test_en
     - vddd
     - 1 enables the DAC and parks both DC-restore loops

The sequencer has the ports below. All outputs are registers with a reset
value of 0.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - tester clock, 1 MHz
   * - rst_n
     - input
     - asynchronous reset, active low
   * - start
     - input
     - a rising edge while idle starts a sequence, and is ignored while busy
   * - ramp
     - input
     - 1 appends the ramp A0 to A31 to the trim codes, latched at start
   * - hold[7:0]
     - input
     - clock cycles for which each code is held (0 reads as 1), latched at start
   * - test_en, dac_code[4:0], dac_sel
     - output
     - drive the IP's pins of the same names
   * - sample
     - output
     - high in the last cycle of each hold, when the tester reads Vod
   * - done
     - output
     - rises when test_en falls after the last code, held until the next start

4. Operating conditions
-----------------------

Every figure of section 5 is held at the corners below. rppd and MIM
capacitors follow the corner's resistor and capacitor sets, and mismatch runs
use fixed seeds at tt.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - vdd (V)
     - vddd (V)
     - Temperature (C)
   * - tt
     - typical
     - 3.3
     - 1.2
     - 27
   * - ss_hot
     - slow
     - 3.0
     - 1.08
     - 125
   * - ss_cold
     - slow
     - 3.0
     - 1.08
     - -40
   * - ff_cold
     - fast
     - 3.6
     - 1.32
     - -40

5. Electrical characteristics
-----------------------------

The table gives every row of the specification and of the project's own
sign-off configuration, with the minimum, the typical value (worst at tt)
and the maximum over all of its runs (corners, ambient, temperatures and
mismatch samples). Every figure comes from the run ``signoff run
signoff/onarx.toml`` of the code of this commit, and the table is written
from that run by ``python3 -m onarx.datasheet``. The View column names what
was simulated: transistors means the drawn tia_half extracted (capacitance
only) with every other block as its schematic with estimated wire loads,
model means the Verilog-A model fitted at that corner, RTL the sequencer in
Icarus and routed the sequencer after the stock OpenROAD flow.

.. generated characteristics begin

.. generated characteristics end

6. Gain and trim
----------------

In test mode the integrator outputs are opened and each sink gate is held
at vrep, so the DAC current flows through Rf and Vod is defined at DC. The
sequencer raises test_en, holds DAC codes A4, A28, B4 and B28 for 10 clock
cycles each, and raises sample in the last cycle of each hold. The trim
procedure (``onarx.trim``) reads Vod as sample rises, computes Zt of each
half from the 24 LSB (384 nA) step and picks its code from the nominal
segment table, Rf(code) = (52 + code) x 1.7 kOhm. The trim bench runs the
sequencer RTL inside ngspice through d_cosim, so the codes, order and
strobes are those of the logic. A second run at the row's temperature,
with the picked codes, goes through the sequence again, and Zt is read at
100 kHz in normal mode after the sequencer has dropped test_en. The gate
column shows how far each sink gate sits from vrep 0.5 us after test_en
falls, which is the state in which each restore loop restarts, and the
settling column the longest time that Vod took to come within 0.1 % of
each step of the 27 C run, against the 9 us between a code change and its
strobe.

The runs of the trim bench in the sign-off run are listed below.

.. generated trim begin

.. generated trim end

The spread of the gain of one half before and after trim over the same
runs is given below. Before trim it covers the corners and the mismatch
samples at 27 C. The spread over code and temperature before trim, a record
for the model outside CI, has not been run yet.

.. generated spread begin

.. generated spread end

7. Acquisition after ambient steps
----------------------------------

An ambient step moves each sink gate by up to 0.75 V on 20 pF, and the
weak-inversion integrator slews at a few nA, so the output is lost for
milliseconds after a step. The transistor figures come from ``make
acquisition`` (the acquisition note, section 1), which steps the ambient current of both
inputs from 0 to 20 uA and back. The output counts as lost until the
100 kHz signal is back within 1 dB of its settled amplitude. The same
record with the model, whose integrator current is clipped at its fitted
slew limits, has not been run yet, so only the transistor figures stand.

.. list-table::
   :header-rows: 1

   * - Corner
     - Lost after 0 to 20 uA (ms)
     - Lost after 20 to 0 uA (ms)
     - View
   * - tt
     - 1.80
     - 0.97
     - transistors
   * - ss_hot
     - 2.54
     - 2.09
     - transistors

8. Test-mode sequencer
----------------------

The sequencer (logic/onarx_sequencer.sv) runs on the tester's 1 MHz clock.
A full trim sequence with the default hold of 10 cycles takes 40 us, and
the ramp adds 32 holds. Its self-checking bench and reset test run in
Icarus (``python3 -m onarx.seq``), and the stock OpenROAD flow places and
routes it in the kit's standard cells (``python3 -m onarx.flow``), timed at
the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) corners, one Liberty
loaded at a time, with a 5 % derate. The flow figures below come from the
flow bench of the sign-off run.

.. generated flow begin

.. generated flow end

9. Model
--------

The Verilog-A model (model/onarx.va, compiled with OpenVAF) writes each half
as Rf(code) parallel to Cf around a two-pole op-amp with Cin at its input,
the DC-restore loop as an integrator whose current is clipped at its fitted
slew limits, into the sink's transconductance, the output stage as Ad with
one pole, and the DAC as code x LSB x (1 + error). The model bench
(``python3 -m onarx.model``) fits every parameter at each corner from block
runs of the extracted half and the schematic blocks, and compares the
model's Zt at 100 kHz with that of the transistors at the same corner
(zt_err_pct). It also prints the TIA loop phase margin of its fitted
parameters at codes 0 and 15 (tia_pm_deg). The figures below are those
that the model bench printed in the sign-off run, one column per corner.

.. generated model begin

.. generated model end

10. Area
--------

The drawn tia_half is 149.4 um by 150 um (22410 um2, run ``signoff run
signoff/tia_half.toml``). The other blocks are not drawn, so the whole
front end is estimated from the terms of its devices (MIM plates with
20 % for spacing, rppd strips with a 1 um gap, transistors as W x L), scaled
by the ratio of the drawn half's area to its own device terms. That ratio
carries the wiring and spacing of a block of many small devices, so the
estimate is high for blocks of a few large ones. The sequencer's area is
that of its routed die (section 8).

.. generated area begin

.. generated area end

11. Curves
----------

The curves below are drawn by ``python3 -m onarx.plots`` from the same
sign-off run (transistors).

.. figure:: zt_corners.png

   Differential transimpedance against frequency at each corner, trim code
   15 (the ac bench), with no ambient and with 20 uA on each input.

.. figure:: noise_density.png

   Input-referred noise density at each corner with no ambient (noise
   bench). The shaded band is the specification's 1 kHz to 2 MHz.

.. figure:: func_eye.png

   Eye of the func bench at tt: 1 Mb/s Manchester data of 200 nA pp over
   20 uA of ambient on each input.

.. figure:: tia_half_layout.png

   The drawn tia_half.

.. figure:: sequencer_layout.png

   The sequencer after the stock OpenROAD flow.

12. Design review
-----------------

The design review (onarx design review, section 1) keeps each finding with
its failing case and fix. The table below gives the rows and runs of this
datasheet that cover each one.

.. list-table::
   :header-rows: 1

   * - No.
     - Failing case
     - Severity
     - Covered by
   * - R1
     - Cf sized for Q = 1 leaves the TIA loop near 36 deg
     - high
     - tia_phase_margin, bandwidth
   * - R2
     - A 1 to 3 kHz window for the high-pass corner cannot hold over the corners
     - high
     - highpass_corner
   * - R3
     - The DAC's 1 % full-scale row leaves no room in the trim budget
     - medium
     - dac_step, zt_trimmed_27c_mismatch
   * - R4
     - Test mode could end with a restore loop at a rail, and the return was never simulated
     - medium
     - trim bench, gate to vrep after test mode (section 6)
   * - R5
     - No room at the bcs end of the trim range
     - low
     - zt_trimmed_27c and zt_trimmed_temperature at ff_cold
   * - R6
     - The gain drift left out the rppd contact heads
     - low
     - zt_trimmed_temperature
   * - R7
     - A linear model understates acquisition time
     - low
     - model with a clipped integrator current, acquisition (section 7)
   * - R8
     - The DAC bench left out the mismatch of ib_dac
     - medium
     - dac_full_scale, dac_step
   * - R9
     - The level shifters were not checked at vdd 3.6 V with vddd 1.08 V
     - medium
     - shifter_high_vdd
   * - R10
     - No dark operating point at ff_cold
     - high
     - every whole-front-end row at ff_cold
   * - R11
     - Start-up not shown, and the DAC's cascode bias is self-biased
     - high
     - startup
   * - R12
     - TIA margin under 55 deg at fast process, 3.0 V and 125 C
     - medium
     - tia_phase_margin, crossings (outside CI)
   * - R13
     - Test_dac and tia_half never ran at the crossings
     - medium
     - crossings (outside CI), one trim case listed there
   * - R14
     - Acquisition never simulated
     - low
     - section 7
   * - R15
     - The phase-margin measurement passes a loop of the wrong sign
     - high
     - fault integrator_inputs against dcr_loop_sign_typical
   * - R16
     - The startup row cannot pass at ff_cold with the DAC as built
     - high
     - startup at ff_cold
   * - R17
     - Trim through the sequencer needs normal-mode dark points
     - high
     - zt_trimmed_27c, zt_trimmed_temperature, zt_trimmed_27c_mismatch
   * - R18
     - Removing Cf moves no gated figure of the model
     - medium
     - model_tia_phase_margin, faults cf_removed_transistor and cf_removed_model
