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
            +--- acq_boost A (fast_acq) <--+ |
   sink_range A (amb_hi) on ina, gate_a      |
   PD B, tia_half B and dcr_integrator B ----+
   bias_mirror (iref 10 uA) -> vref, vref_dcr, vrep, bias currents
   level_shifter x17 -> trim_a, trim_b, dac_code, dac_sel, test_en,
                        fast_acq, amb_hi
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
   * - fast_acq
     - vddd
     - 1 selects fast acquisition (section 8)
   * - amb_hi
     - vddd
     - 1 selects the high-ambient range, 0 to 50 uA per input (section 8)

Both mode pins low select normal operation, to which every other section
refers unless it names a mode.

The drawn core onarx_core has seven more pins, which keep each loop's
closing nets apart for the stability bench: vref, vref_a, vref_b, gate_a,
gate_sink_a, gate_b and gate_sink_b. The top level ties vref, vref_a and
vref_b together and each gate to its sink gate; the seven pins leave side
by side at the core's bottom edge.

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
capacitors follow the corner's passive set (wcs or bcs), and mismatch runs
use fixed seeds.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - Passives
     - vdd (V)
     - vddd (V)
     - Temperature (C)
   * - tt
     - typical
     - typical
     - 3.3
     - 1.2
     - 27
   * - ss_hot
     - slow
     - wcs
     - 3.0
     - 1.08
     - 125
   * - ss_cold
     - slow
     - wcs
     - 3.0
     - 1.08
     - -40
   * - ff_cold
     - fast
     - bcs
     - 3.6
     - 1.32
     - -40

5. Electrical characteristics
-----------------------------

The table gives every row of the specification and of the project's own
sign-off configuration, with the minimum, the typical value (worst at tt)
and the maximum over all of its runs (corners, ambient, temperatures and
mismatch samples). Every figure comes from one run of ``signoff run -j 8
signoff/onarx.toml`` (SIGNOFF PASS) within ``.ci/run`` on a fresh clone
of commit 07340c7, with the GDS and extraction that ``make build`` wrote
there, the same run as the README's results, and the table is written
from that run by ``python3 -m onarx.datasheet``. The View column names what
was simulated: extracted core means the drawn and assembled core,
extracted by Magic (capacitance only) with its parallel transistor fingers
merged into m-finger devices; schematic DAC and bias mirror, and
schematic level shifter, mean the blocks' schematics, which the benches
that place a block alone take (each drawn block is held on its extraction
by its own configuration, doc/layout.rst); model means the Verilog-A
model fitted at that corner on the blocks' schematics, RTL the sequencer
in Icarus and routed the sequencer after the stock OpenROAD flow.

.. generated characteristics begin

.. list-table::
   :header-rows: 1

   * - Row
     - Parameter
     - Runs
     - Min
     - Typ (tt)
     - Max
     - Limit
     - Unit
     - View
     - Status
   * - zt_trimmed_27c
     - differential transimpedance after trim, at 27 C
     - 6
     - 199.5
     - 199.5
     - 202.1
     - at least 196, at most 204
     - kOhm
     - extracted core
     - met
   * - zt_trimmed_temperature
     - differential transimpedance trimmed at 27 C, at -40 C and 125 C
     - 12
     - 197.5
     - 197.9
     - 203.5
     - at least 192, at most 208
     - kOhm
     - extracted core
     - met
   * - zt_trimmed_27c_mismatch
     - differential transimpedance after trim, at 27 C, with mismatch
     - 16
     - 199.4
     - 199.4
     - 200.5
     - at least 196, at most 204
     - kOhm
     - extracted core
     - met
   * - bandwidth
     - -3 dB bandwidth, at zero and 20 uA ambient
     - 8
     - 1.843
     - 2.296
     - 2.907
     - at least 1.5
     - MHz
     - extracted core
     - met
   * - highpass_corner
     - high-pass corner of the DC-restore loop, at zero and 20 uA ambient
     - 8
     - 0.5051
     - 1.947
     - 2.842
     - at most 5
     - kHz
     - extracted core
     - met
   * - noise
     - input-referred noise, 1 kHz to 2 MHz, no ambient, photodiode shot noise excluded
     - 4
     - 1.653
     - 1.922
     - 2.334
     - at most 6
     - nA
     - extracted core
     - met
   * - noise_stretch
     - input-referred noise, stretch
     - 4
     - 1.653
     - 1.922
     - 2.334
     - at most 4
     - nA
     - extracted core
     - met (stretch)
   * - ambient_rejection
     - output change with 20 uA ambient on each input, 200 nA pp at 100 kHz
     - 4
     - 0.03547
     - 0.04801
     - 0.0643
     - at most 1
     - dB
     - extracted core
     - met
   * - dac_dnl
     - test DAC differential nonlinearity, with mismatch
     - 118
     - 0.005585
     - 0.0419
     - 0.04238
     - at most 0.5
     - LSB
     - schematic DAC and bias mirror
     - met
   * - dac_full_scale
     - test DAC full-scale error, with mismatch
     - 126
     - 0.0005305
     - 0.1864
     - 0.2476
     - at most 1
     - %
     - schematic DAC and bias mirror
     - met
   * - tia_phase_margin
     - phase margin of each transimpedance loop, at zero and 20 uA ambient
     - 32
     - 79.64
     - 81.42
     - 98.97
     - at least 50
     - deg
     - extracted core
     - met
   * - dcr_phase_margin
     - phase margin of each DC-restore loop, at zero and 20 uA ambient
     - 32
     - 88.24
     - 88.42
     - 89.55
     - at least 50
     - deg
     - extracted core
     - met
   * - startup
     - largest difference of a bias current, the test DAC's own bias included, between the end of a power-up transient from 0 V and the operating point
     - 4
     - 7.259e-05
     - 7.259e-05
     - 0.001828
     - at most 5
     - %
     - extracted core
     - met
   * - power
     - supply power, no ambient
     - 1
     - 1.83
     - 1.83
     - 1.83
     - at most 5
     - mW
     - extracted core
     - met
   * - function_typical
     - differential eye height, 1 Mb/s Manchester data of 200 nA pp over 20 uA ambient, at typical
     - 1
     - 41.28
     - 41.28
     - 41.28
     - at least 20
     - mV
     - extracted core
     - met
   * - function
     - differential eye height, 1 Mb/s Manchester data of 200 nA pp over 20 uA ambient
     - 4
     - 37.24
     - 41.28
     - 45.98
     - at least 20
     - mV
     - extracted core
     - met
   * - model_agreement
     - model against transistors, in-band transimpedance
     - 32
     - 0.226
     - 1.365
     - 1.836
     - at most 3
     - %
     - model
     - met
   * - sequencer_bench
     - self-checking sequencer bench, failed checks
     - 1
     - 0
     - 0
     - 0
     - at most 0
     - 
     - RTL
     - met
   * - sequencer_reset
     - outputs unknown after reset, in Icarus
     - 1
     - 0
     - 0
     - 0
     - at most 0
     - 
     - RTL
     - met
   * - sequencer_setup_slack
     - setup slack at the slow and fast corners with 5% derate
     - 1
     - 798.7
     - 798.7
     - 798.7
     - at least 0
     - ns
     - routed
     - met
   * - sequencer_hold_slack
     - hold slack at the slow and fast corners with 5% derate
     - 1
     - 0.1818
     - 0.1818
     - 0.1818
     - at least 0
     - ns
     - routed
     - met
   * - sequencer_routing
     - violations left by the router
     - 1
     - 0
     - 0
     - 0
     - at most 0
     - 
     - routed
     - met
   * - cmrr_stretch
     - common-mode photocurrent rejection at 100 kHz after trim, with mismatch, stretch
     - 8
     - 54.57
     - 54.57
     - 77.24
     - at least 40
     - dB
     - extracted core
     - met (stretch)
   * - dac_step
     - error of the test DAC step from code 4 to code 28, which enters the trimmed gain one for one
     - 120
     - 0.0004644
     - 0.2136
     - 0.272
     - at most 0.5
     - %
     - schematic DAC and bias mirror
     - met
   * - shifter_high_vdd
     - level shifter switches both ways with vdd at 3.6 V and vddd at 1.08 V
     - 4
     - 1.777
     - 2.303
     - 3.125
     - at most 20
     - ns
     - schematic level shifter
     - met
   * - sink_gate_vrep
     - each sink gate against the replica gate at trim code 0: near zero in the dark, 21 uA through the sink with Rs at 20 uA, and far outside either bound when a restore loop is latched at a rail
     - 12
     - 8.734
     - 9.873
     - 1081
     - at least -100, at most 1500
     - mV
     - extracted core
     - met
   * - dcr_loop_sign_typical
     - phase margin of each DC-restore loop at the typical corner, read against negative feedback, so that a loop of the wrong sign reads near -90 deg; the short run at which the swapped-integrator fault is aimed
     - 8
     - 88.42
     - 88.42
     - 89.46
     - at least 50
     - deg
     - extracted core
     - met
   * - tia_phase_margin_typical
     - phase margin of each transimpedance loop at the typical corner, at zero and 20 uA ambient; the short run at which the Cf fault is aimed on transistors
     - 8
     - 81.42
     - 81.42
     - 86.96
     - at least 50
     - deg
     - extracted core
     - met
   * - model_tia_phase_margin
     - phase margin of each transimpedance loop at trim codes 0 and 15, computed from the parameters that the model bench fits at that corner, so that a fault of the circuit shows in a figure of the model
     - 16
     - 77.55
     - 79.04
     - 95.32
     - at least 50
     - deg
     - model
     - met
   * - model_tia_phase_margin_typical
     - phase margin of each transimpedance loop at trim codes 0 and 15 from the model bench's fits, at the typical corner; the short run at which the Cf fault is aimed on the model
     - 4
     - 79.04
     - 79.04
     - 83.94
     - at least 50
     - deg
     - model
     - met
   * - model_bandwidth
     - -3 dB bandwidth of the compiled model against the front end on transistors, trim code 15, AC into ina through the photodiode model, with 0 and 20 uA of ambient, one value for each
     - 8
     - 0.0032
     - 0.8417
     - 1.01
     - at most 3
     - %
     - model
     - met
   * - model_bandwidth_typical
     - -3 dB bandwidth of the compiled model against the transistors at the typical corner; the short run at which the second-pole fault is aimed
     - 2
     - 0.0032
     - 0.8417
     - 0.8417
     - at most 3
     - %
     - model
     - met
   * - model_highpass
     - high-pass corner of the compiled model against the front end on transistors, trim code 15, with 0 and 20 uA of ambient, one value for each; it holds the model's restore loop and the sink's slope at the lit point
     - 8
     - 1.876
     - 3.425
     - 4.193
     - at most 10
     - %
     - model
     - met
   * - trim_headroom
     - trim codes left between each half's picked code and the nearer end of the range, so that a slightly larger spread is still trimmed
     - 9
     - 1
     - 6
     - 6
     - at least 1
     - 
     - extracted core
     - met
   * - trim_headroom_mismatch
     - trim codes left at the nearer end of the range, with mismatch
     - 8
     - 6
     - 6
     - 6
     - at least 1
     - 
     - extracted core
     - met
   * - trim_return_gate
     - each sink gate against vrep 0.5 us after test_en falls at the end of the trim sequence, so that leaving test mode kicks no sink current
     - 18
     - 15.59
     - 22.7
     - 23.22
     - at most 50
     - mV
     - extracted core
     - met
   * - trim_return_gate_typical
     - each sink gate against vrep 0.5 us after test_en falls, at the typical corner and 27 C; the short run at which the C_int fault is aimed
     - 2
     - 19.26
     - 19.34
     - 19.34
     - at most 50
     - mV
     - extracted core
     - met
   * - trim_return_gate_mismatch
     - each sink gate against vrep 0.5 us after test_en falls, with mismatch
     - 16
     - 17.85
     - 19.65
     - 19.65
     - at most 50
     - mV
     - extracted core
     - met
   * - fast_acquisition
     - with fast_acq high, time the output is lost after an ambient step of 0 to 20 uA on both inputs and back (powerup 0), and after the end of a 10 us supply ramp under 20 uA (powerup 1): until the 100 kHz amplitude of Vod stays within 1 dB of its settled value and neither TIA output is within 0.3 V of a rail
     - 11
     - 0.05
     - 0.1
     - 0.14
     - at most 0.2
     - ms
     - extracted core
     - met
   * - function_fast
     - eye of the func bench's Manchester data over 20 uA of ambient with fast_acq high
     - 4
     - 37.24
     - 41.28
     - 45.98
     - at least 20
     - mV
     - extracted core
     - met
   * - boost_toggles
     - turn-ons of each half's acquisition boost during the func bench's data with fast_acq high, once the lit point has settled
     - 4
     - 0
     - 0
     - 0
     - at most 0
     - 
     - extracted core
     - met
   * - tia_phase_margin_fast
     - phase margin of each transimpedance loop with fast_acq high, at codes 0 and 15 and at 0 and 20 uA
     - 32
     - 79.64
     - 81.42
     - 98.97
     - at least 50
     - deg
     - extracted core
     - met
   * - dcr_phase_margin_fast
     - phase margin of each DC-restore loop with fast_acq high: the boost is enabled and idle inside its window, so the loop is the linear one
     - 32
     - 88.24
     - 88.42
     - 89.55
     - at least 50
     - deg
     - extracted core
     - met
   * - ambient_rejection_high
     - 200 nA pp at 100 kHz with 50 uA of ambient on each input against the dark case, amb_hi high, the lit point reached by the ambient continuation from the dark point
     - 4
     - 0.06256
     - 0.08736
     - 0.1158
     - at most 1
     - dB
     - extracted core
     - met
   * - highpass_corner_high
     - high-pass corner at trim code 15 with amb_hi high, at 0 and 50 uA of ambient on each input
     - 8
     - 0.5969
     - 3.048
     - 4.479
     - at most 5
     - kHz
     - extracted core
     - met
   * - bandwidth_high
     - -3 dB bandwidth at trim code 15 with amb_hi high, at 0 and 50 uA of ambient on each input
     - 8
     - 1.819
     - 2.261
     - 2.903
     - at least 1.5
     - MHz
     - extracted core
     - met
   * - tia_phase_margin_high
     - phase margin of each transimpedance loop with amb_hi high, at codes 0 and 15 and at 0 and 50 uA
     - 31
     - 79.33
     - 81.08
     - 98.77
     - at least 50
     - deg
     - extracted core
     - met
   * - dcr_phase_margin_high
     - phase margin of each DC-restore loop with amb_hi high, at codes 0 and 15 and at 0 and 50 uA
     - 32
     - 87.23
     - 87.53
     - 89.43
     - at least 50
     - deg
     - extracted core
     - met
   * - noise_high
     - input-referred noise from 1 kHz to 2 MHz with amb_hi high and no ambient, photodiode shot noise excluded
     - 4
     - 1.725
     - 1.981
     - 2.379
     - at most 6
     - nA
     - extracted core
     - met

.. generated characteristics end

6. Gain and trim
----------------

In test mode the integrator outputs are opened and each sink gate is held
at vrep, so the DAC current flows through Rf and Vod is defined at DC. The
sequencer raises test_en, holds DAC codes A4, A28, B4 and B28 for 10 clock
cycles each, and raises sample in the last cycle of each hold. The trim
procedure (``onarx.trim``) reads Vod as sample rises, computes Zt of each
half from the 24 LSB (384 nA) step and picks its code from the nominal
segment table, Rf(code) = (52 + code) x 1.7 kOhm. Each half alone takes
the code that the table puts nearest 200 kOhm; when the two halves'
codes differ, both take one of the two if it leaves each half within
1.2 % of 200 kOhm by the table, because a code apart the halves differ by
a whole 1.7 % unit, which is what the common-mode rejection after trim
reads (failure note 62). The trim bench runs the
sequencer RTL inside ngspice through d_cosim, so the codes, order and
strobes are those of the logic. A second run at the row's temperature,
with the picked codes, goes through the sequence again, and Zt is read at
100 kHz in normal mode after the sequencer has dropped test_en, from the
last two periods of a three-period burst on each input. The gate
column shows how far each sink gate sits from vrep 0.5 us after test_en
falls, which is the state in which each restore loop restarts, and the
settling column the longest time that Vod took to come within 0.1 % of
each step of the 27 C run, against the 9 us between a code change and its
strobe. The project's rows trim_return_gate hold each gate within 50 mV
of vrep at every corner, temperature and sample, and trim_headroom keeps
at least one code between each picked code and the nearer end of the
range (design review R20 and R21).

The runs of the trim bench in the sign-off run are listed below.

.. generated trim begin

.. list-table::
   :header-rows: 1

   * - Run (corner, temperature C)
     - Zt at code 8, 27 C, A / B (kOhm)
     - Codes A / B
     - Zt trimmed, A / B (kOhm)
     - Gate to vrep after test mode, A / B (mV)
     - Test-mode settling to 0.1 % (us)
   * - ff_cold -40
     - 183.5 / 183.5
     - 13 / 13
     - 201.9 / 202
     - 15.59 / 16.7
     - 0.5775
   * - ff_cold 125
     - 183.5 / 183.5
     - 13 / 13
     - 197.5 / 197.7
     - 22.75 / 23.22
     - 0.5775
   * - ff_cold 27
     - 183.5 / 183.5
     - 13 / 13
     - 199.7 / 199.9
     - 18.3 / 19.11
     - 0.5775
   * - ss_hot -40
     - 227.7 / 227.7
     - 1 / 1
     - 203.4 / 203.5
     - 16.5 / 16.68
     - 0.7415
   * - ss_hot 125
     - 227.7 / 227.7
     - 1 / 1
     - 201 / 201
     - 21.23 / 21.39
     - 0.7415
   * - ss_hot 27
     - 227.7 / 227.7
     - 1 / 1
     - 202 / 202.1
     - 18.3 / 18.48
     - 0.7415
   * - tt -40
     - 205.5 / 205.5
     - 6 / 6
     - 201.2 / 201.3
     - 17.03 / 17.39
     - 0.5775
   * - tt 125
     - 205.5 / 205.5
     - 6 / 6
     - 197.9 / 198
     - 22.69 / 22.7
     - 0.5775
   * - tt 27
     - 205.5 / 205.5
     - 6 / 6
     - 199.5 / 199.6
     - 19.26 / 19.34
     - 0.5775
   * - tt 27 sample 1
     - 205.9 / 205.8
     - 6 / 6
     - 200.5 / 200.5
     - 19.46 / 19.59
     - 6.241
   * - tt 27 sample 2
     - 205.4 / 205.4
     - 6 / 6
     - 200.1 / 200.2
     - 19.42 / 19.5
     - 4.941
   * - tt 27 sample 3
     - 205.8 / 206.1
     - 6 / 6
     - 199.4 / 199.6
     - 19.45 / 19.65
     - 6.441
   * - tt 27 sample 4
     - 206.3 / 206.5
     - 6 / 6
     - 199.7 / 199.8
     - 17.85 / 18.42
     - 0.5775
   * - tt 27 sample 5
     - 206.8 / 206.9
     - 6 / 6
     - 200.1 / 200.3
     - 19.01 / 19.6
     - 5.641
   * - tt 27 sample 6
     - 206 / 205.8
     - 6 / 6
     - 199.8 / 199.8
     - 18.15 / 19.62
     - 7.482
   * - tt 27 sample 7
     - 205.7 / 205.9
     - 6 / 6
     - 199.4 / 199.6
     - 19.57 / 19.61
     - 5.577
   * - tt 27 sample 8
     - 205.8 / 205.8
     - 6 / 6
     - 199.4 / 199.8
     - 18.06 / 19.57
     - 6.441

.. generated trim end

The spread of the gain of one half before and after trim over the same
runs is given below. Before trim it covers the corners and the mismatch
samples at 27 C. The spread over code, corner and temperature before trim
comes from the model (``make gain-spread``, the model note, section 3):
181.2 to 228.2 kOhm at code 8, against 182.6 to 226.7 kOhm on the
transistors of the sign-off corners at 27 C.

.. generated spread begin

.. list-table::
   :header-rows: 1

   * - Zt of one half
     - Values
     - Min (kOhm)
     - Median (kOhm)
     - Max (kOhm)
     - Spread (% of median)
   * - before trim (code 8, 27 C, test mode)
     - 34
     - 183.5
     - 205.8
     - 227.7
     - 21.5
   * - after trim (normal mode, run temperature)
     - 34
     - 197.5
     - 199.8
     - 203.5
     - 2.99

.. generated spread end

7. Acquisition after ambient steps
----------------------------------

An ambient step moves each sink gate by up to 0.75 V on 20 pF, and the
weak-inversion integrator slews at a few nA, so with fast_acq low the
output is lost for milliseconds after a step. The transistor figures come
from ``make acquisition`` (the acquisition note), which steps the ambient
current of both inputs from 0 to 20 uA and back, once with fast_acq low
and once high. The output counts as lost until the 100 kHz signal is back
within 1 dB of its settled amplitude and neither TIA output is within
0.3 V of a rail. The same steps with the fitted model (``make
model-acquisition``, the model note) settle the sink gates in the same
time as the transistors with fast_acq low (2.71 against 2.7 ms at tt,
3.59 against 3.5 ms at ss_hot), but give the output back earlier (1.58
and 0.42 ms at tt); with fast_acq high the model gives 0.08 and 0.04 ms at
tt and 0.10 and 0.06 ms at ss_hot. The transistor figures below are the ones that
stand. The tt rows come from ``python3 -m onarx.acquisition --corner tt``
on this commit's circuits, the ss_hot rows from ``make acquisition`` on
the same circuits one commit earlier, whose deck took the default
truncation tolerance (failure note 66); both on the schematic.

.. list-table::
   :header-rows: 1

   * - Corner
     - fast_acq
     - Lost after 0 to 20 uA (ms)
     - Lost after 20 to 0 uA (ms)
     - View
   * - tt
     - low
     - 1.81
     - 0.97
     - schematic
   * - tt
     - high
     - 0.06
     - 0.03
     - schematic
   * - ss_hot
     - low
     - 2.53
     - 2.10
     - schematic
   * - ss_hot
     - high
     - 0.09
     - 0.08
     - schematic

8. Operating modes
------------------

Two static mode pins select a fast acquisition and a high-ambient range.
Both are low in normal operation, and every row of section 5 that names
no mode is met there. Each mode adds one block to each half, which
carries no current while its pin is low, and each block is drawn and
signed off in a configuration of its own (doc/layout.rst).

.. list-table::
   :header-rows: 1

   * - Pin
     - Block
     - Circuit
     - Rows of section 5
   * - fast_acq
     - acq_boost
     - a window comparator on the TIA output around vref_dcr (trip points
       218 to 359 mV from it over the corners) that drives about 0.27 uA
       into the sink gate while the output is under the window and out of
       it while the output is over it, about forty times the integrator's
       largest current; inside the window it carries a few pA, and it is
       off while test_en parks the loops
     - fast_acquisition, function_fast, boost_toggles,
       tia_phase_margin_fast, dcr_phase_margin_fast
   * - amb_hi
     - sink_range
     - a second degenerated NMOS sink (56 kOhm, nine strips of the half's
       Rs unit) from the TIA input to vss on the half's sink gate, behind a
       drain switch; with 50 uA on each input the two sinks carry about
       32 and 19 uA with the gate 0.84 V or more under the integrator's
       limit, and their transconductance is at most 1.56 times that of the
       lone sink at 20 uA, which holds the high-pass corner
     - ambient_rejection_high, highpass_corner_high, bandwidth_high,
       tia_phase_margin_high, dcr_phase_margin_high, noise_high

The output counts as lost after an ambient step until the 100 kHz signal
is back within 1 dB of its settled amplitude and neither TIA output is
within 0.3 V of a rail, as in section 7. With fast_acq high the acquire
bench steps the ambient of both inputs from 0 to 20 uA and back, and
powers the front end up under 20 uA, counted from the end of a 10 us
supply ramp; fast_acquisition holds every lost time at 0.2 ms or less at
every corner. The stab bench reads both loops with the boost enabled,
where it is idle inside its window and the loops are the linear ones of
normal operation. The boost turns on only while the output is off its
operating point by more than the window, so the func bench's data, 20 mV
peak to peak at each TIA output, never turns it on (boost_toggles).

With amb_hi high the benches reach 50 uA per input on the branch that a
sunlit front end follows, by the ambient continuation from the released
dark point in DC steps of 2.5 uA. The range is meant for sunlit use; the
trim runs with both pins low.

The curve below compares the acquisition with fast_acq low and high
(``make acquisition``, schematic, tt).

.. figure:: acquisition_modes.png

   TIA output A and Vod after a step of 0 to 20 uA on both inputs, with
   fast_acq low and high.

9. Test-mode sequencer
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

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - cells, fill excluded
     - 243
   * - cell area (um2)
     - 3764.88
   * - core area (um2)
     - 9859.45
   * - die area (um2)
     - 18413.1
   * - die size (um)
     - 135.695 x 135.695
   * - slow corner
     - setup slack 798.6948 ns, hold slack 0.4309 ns
   * - fast corner
     - setup slack 799.4616 ns, hold slack 0.1818 ns
   * - run time
     - 116 s

.. generated flow end

10. Model
---------

The Verilog-A model (model/onarx.va, compiled with OpenVAF) writes each half
as Rf(code) parallel to Cf around a two-pole op-amp with Cin at its input,
the DC-restore loop as an integrator whose current is clipped at its fitted
slew limits, into the sink's transconductance, the output stage as Ad with
one pole, and the DAC as code x LSB x (1 + error). The model bench
(``python3 -m onarx.model``) fits every parameter at each corner from block
runs of the netlists that the sign-off simulates (the extracted drawn
blocks and the schematic of the rest), and holds the compiled model against
the whole front end on transistors at points the fit never used: Zt at
100 kHz at trim codes 3 and 12 with 0 and 20 uA of ambient (zt_err_pct,
locked at 3 %), and the bandwidth and high-pass corner at code 15 with 0
and 20 uA (bw_err_pct, held at 3 %, and hp_err_pct, held at 10 %, rows of
the project's own; design review R19). It also prints the TIA loop phase
margin of its fitted parameters at codes 0 and 15 (tia_pm_deg). The model
and its fits are described in the model note. The figures below are those
that the model bench printed in the sign-off run, one column per corner.

.. generated model begin

.. list-table::
   :header-rows: 1

   * - Figure
     - ff_cold
     - ss_cold
     - ss_hot
     - tt
   * - zt_err_pct
     - 0.6264 / 0.6763 / 0.7117 / 0.7643 / 1.434 / 1.532 / 1.725 / 1.836
     - 0.4965 / 0.5432 / 0.5767 / 0.6255 / 1.089 / 1.174 / 1.33 / 1.425
     - 0.226 / 0.2653 / 0.2818 / 0.3194 / 0.689 / 0.7662 / 0.8767 / 0.96
     - 0.4134 / 0.4574 / 0.4851 / 0.53 / 1.036 / 1.122 / 1.27 / 1.365
   * - bw_err_pct
     - 0.6768 / 0.4188
     - 0.7866 / 0.2062
     - 1.01 / 0.3677
     - 0.8417 / 0.0032
   * - hp_err_pct
     - 3.483 / 2.561
     - 4.193 / 1.876
     - 3.197 / 3.075
     - 3.425 / 2.836
   * - zt_model_kohm
     - 169.9 / 169.9 / 197.7 / 197.7 / 169.9 / 169.9 / 197.7 / 197.7
     - 210.1 / 210.1 / 244.4 / 244.4 / 210.2 / 210.2 / 244.5 / 244.5
     - 208 / 208 / 241.9 / 241.9 / 208 / 208 / 242 / 242
     - 188.5 / 188.5 / 219.3 / 219.3 / 188.6 / 188.6 / 219.4 / 219.4
   * - zt_transistor_kohm
     - 170.8 / 170.9 / 198.9 / 199 / 172 / 172.2 / 200.5 / 200.8
     - 211.1 / 211.2 / 245.6 / 245.7 / 212.1 / 212.3 / 247.1 / 247.4
     - 208.4 / 208.5 / 242.4 / 242.5 / 209.2 / 209.4 / 243.5 / 243.8
     - 189.2 / 189.3 / 220.2 / 220.3 / 190.1 / 190.3 / 221.5 / 221.8
   * - bw_model_mhz
     - 2.888 / 2.888
     - 1.847 / 1.847
     - 1.855 / 1.854
     - 2.297 / 2.296
   * - bw_transistor_mhz
     - 2.907 / 2.876
     - 1.862 / 1.843
     - 1.873 / 1.861
     - 2.316 / 2.296
   * - hp_model_khz
     - 1.199 / 2.915
     - 1.007 / 2.283
     - 0.489 / 1.302
     - 0.7993 / 2.002
   * - hp_transistor_khz
     - 1.242 / 2.842
     - 1.051 / 2.241
     - 0.5051 / 1.263
     - 0.8276 / 1.947
   * - tia_pm_deg
     - 77.64 / 82.52 / 77.64 / 82.52
     - 90.43 / 95.28 / 90.48 / 95.32
     - 77.55 / 82.9 / 77.6 / 82.95
     - 79.04 / 83.92 / 79.06 / 83.94
   * - a0
     - 6307 / 6307
     - 7433 / 7433
     - 5346 / 5346
     - 6073 / 6073
   * - p1_khz
     - 7.842 / 7.842
     - 5.249 / 5.249
     - 4.929 / 4.929
     - 6.083 / 6.083
   * - p2_mhz
     - 69.82 / 69.82
     - 58.47 / 58.47
     - 43.18 / 43.18
     - 56.51 / 56.51
   * - zero_mhz
     - 20.12 / 20.12
     - 12.81 / 12.81
     - 12.83 / 12.83
     - 15.87 / 15.87
   * - rf0_kohm
     - 79.29 / 79.29
     - 96.57 / 96.57
     - 99.32 / 99.32
     - 88.66 / 88.66
   * - rf15_kohm
     - 102.1 / 102.1
     - 124.2 / 124.2
     - 127.5 / 127.5
     - 114 / 114
   * - rf8_kohm
     - 91.45 / 91.45
     - 111.3 / 111.3
     - 114.5 / 114.5
     - 102.2 / 102.2
   * - r_switch_ohm
     - 21.44 / 21.44
     - 47.82 / 47.82
     - 88.01 / 88.01
     - 37.38 / 37.38
   * - cf_pf
     - 0.6809 / 0.6809
     - 0.8393 / 0.8393
     - 0.8388 / 0.8388
     - 0.7599 / 0.7599
   * - cin_pf
     - 0.9604 / 0.9604
     - 0.9837 / 0.9749
     - 1.017 / 1.005
     - 0.9463 / 0.9418
   * - gm_sink_us
     - 13.53 / 13.53
     - 12.13 / 12.13
     - 9.417 / 9.417
     - 11.57 / 11.57
   * - i_dark_ua
     - 0.9947 / 0.9947
     - 0.9867 / 0.9867
     - 0.9971 / 0.9971
     - 0.992 / 0.992
   * - gm_lit_us
     - 29.45 / 29.45
     - 24.64 / 24.64
     - 22.48 / 22.48
     - 25.97 / 25.97
   * - gm_int_ns
     - 109.8 / 109.8
     - 103.2 / 103.2
     - 62.82 / 62.82
     - 85.02 / 85.02
   * - g_out_ps
     - 85.58 / 85.58
     - 74.88 / 74.88
     - 56.74 / 56.74
     - 57.19 / 57.19
   * - c_int_pf
     - 18.02 / 18.02
     - 22.02 / 22.02
     - 22.03 / 22.03
     - 20.03 / 20.03
   * - i_up_na
     - 7.103 / 7.103
     - 6.913 / 6.913
     - 6.875 / 6.875
     - 6.945 / 6.945
   * - i_down_na
     - 6.645 / 6.645
     - 6.614 / 6.614
     - 6.457 / 6.457
     - 6.589 / 6.589
   * - dac_err_pct
     - 0.006797 / 0.006797
     - -0.0275 / -0.0275
     - -0.01617 / -0.01617
     - -0.02445 / -0.02445
   * - ad
     - -2.027
     - -2.059
     - -1.983
     - -2.012
   * - f_out_mhz
     - 24.69
     - 21.27
     - 20.23
     - 22.42

.. generated model end

11. Area
--------

Every block is drawn, and each area below is the CELL.area_um2 figure of
its own sign-off run (``signoff run signoff/BLOCK.toml``); the core's is
that of ``signoff run signoff/onarx_core.toml``, measured on the
assembled layout (doc/layout.rst, section 9). The core is 789.38 um by
316.60 um against a budget of 0.25 mm2, which the two mode blocks of each
half and the two mode shifters leave with less than 0.1 % to spare. The sequencer's area is that of
its routed die (section 9).

The bottom row sets the core's width: the test DAC (428.9 um wide, set by
its 100 um unit fingers with a ring dummy at each end of every array
row) and the bias mirror (299 um) side by side with the column of input
lanes between them, which is about 95 um wider than the row of halves and
integrators above. Its height is the integrators' 169.4 um, the bias
mirror's 114.6 um and the 20 um wiring channel. Each row of the DAC's
array lies along x, a ring dummy of 100 um at each end of two units and
their cascodes, so the dummies take about 200 um of its width (the array
would be about 228 um wide without them, doc/layout.rst section 5). The
area would shrink most with the array turned so that the fingers stand
along y, where the ring costs one finger pitch at each row end, which
would let the bias mirror and the DAC fit under the row of halves. The
bias mirror's three substrate tap rows (LU.b) set most of its height
above its devices (failure note 51).

.. generated area begin

.. list-table::
   :header-rows: 1

   * - Block
     - Instances
     - Area each (um2)
     - Area in the core (um2)
     - Share of the core (%)
   * - tia_half
     - 2
     - 22410
     - 44820
     - 17.9
   * - dcr_integrator
     - 2
     - 20294
     - 40588
     - 16.2
   * - output_stage
     - 1
     - 7774
     - 7774
     - 3.1
   * - bias_mirror
     - 1
     - 34265
     - 34265
     - 13.7
   * - test_dac
     - 1
     - 41607
     - 41607
     - 16.6
   * - level_shifter
     - 17
     - 171
     - 2914
     - 1.2
   * - acq_boost
     - 2
     - 5113
     - 10226
     - 4.1
   * - sink_range
     - 2
     - 945
     - 1890
     - 0.8
   * - wiring, channels and spacing
     - 
     - 
     - 65833
     - 26.3
   * - core (onarx_core)
     - 1
     - 249918
     - 249918
     - 100.0
   * - budget
     - 
     - 
     - 250000
     - 100.0

.. generated area end

12. Curves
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

13. Design review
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
   * - R19
     - The model's agreement is read where it was fitted
     - high
     - model_agreement at codes 3 and 12, model_bandwidth, model_highpass, fault model_second_pole
   * - R20
     - The trim range leaves one code at each end
     - medium
     - trim_headroom, trim_headroom_mismatch, crossings (outside CI)
   * - R21
     - The return from test mode gates nothing
     - medium
     - trim_return_gate, trim_return_gate_mismatch, fault cint_ota_side
   * - R22
     - The bias mirror is oversized
     - medium
     - power, noise, dac_step, area (section 11)
   * - R23
     - The drawn half's mirror has no dummies
     - low
     - signoff/tia_half.toml (LVS, tia_half_phase_margin)
   * - R24
     - The benches cannot reach a point above about 30 uA of ambient
     - medium
     - the high-ambient range and its rows, fast acquisition and its rows (section 8)
