onarx acquisition after an ambient step
=======================================

When the ambient photocurrent steps, each DC-restore loop must move its
sink gate to the new current before the TIA leaves saturation. The
integrator is a weak-inversion OTA, so its output current is bounded at a
few nA and the gate slews on C_int. The output passes no signal while the
gate is on its way. This page gives the time the output is lost after a
step of 20 uA on both inputs and after the step back, at tt and ss_hot.
All figures come from the schematic (transistors with the top level's
estimated wire loads, no extracted layout), run on the circuit of this commit,
with the TIA's nulling resistor and Miller capacitor of failure note 13,
the test DAC's cascode bias from bias_mirror and its unit clamps (failure
notes 18 and 23). The lost times are the same to the digits given as in
the run before those changes, because they are set by the integrator's
slew on C_int, which none of them touches.

1. Bench
--------

benches/acquisition.sp holds the whole front end (benches/cells.inc and
the onarx top level with the harness of benches/frontend.inc) at trim
code 8 in normal mode. The run starts dark from its operating point. The
stimulus and the transient are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - data signal
     - 200 nA pp at 100 kHz into ina
   * - ambient step up
     - 0 to 20 uA on ina and inb at 0.2 ms, 1 us rise
   * - ambient step down
     - 20 uA to 0 at 8.2 ms, 1 us fall
   * - run
     - 16.2 ms, gear, reltol 1e-4, step limit 200 ns (50 points a period)
   * - saved
     - Vod, both TIA outputs, the ambient current, both sink gates

2. Definition
-------------

The output counts as lost from a step until both of the following hold
for the rest of the segment:

- the 100 kHz amplitude of Vod is within 1 dB of its settled value;
- neither TIA output (vo_a, vo_b) is within 0.3 V of vss or vdd.

The amplitude is fitted (sine, offset and linear drift) over windows of
two periods, one period apart, starting at the step. The settled value is
the amplitude over the last ten periods before the next step or the end
of the run. The lost time runs from the step to the end of the last
window that fails, so it is resolved to about one period (10 us). The
measurement (onarx.acquisition) fails when the output is not back before
the settled window, or when an input file is missing or garbled.

3. Results
----------

The run is made by one command, which runs each corner with fast_acq low
and high, four ngspice runs at once, and writes
build/acquisition/summary.txt and the curve doc/acquisition_modes.png::

    make acquisition      # python3 -m onarx.acquisition --corner tt --corner ss_hot ...

The deck reaches its dark point through benches/release.inc, as the
sign-off's benches do (failure note 69). The four runs took 19 minutes
beside a sign-off run. The table below gives fast_acq low; the tt figures
come from ``python3 -m onarx.acquisition --corner tt`` on this commit, the
ss_hot figures from the run before it, whose only difference was the
deck's default truncation tolerance (failure note 66).

.. list-table::
   :header-rows: 1

   * - Corner
     - Lost after 0 to 20 uA (ms)
     - Lost after 20 uA to 0 (ms)
     - Amplitude dark (mV)
     - Amplitude at 20 uA (mV)
     - Amplitude dark again (mV)
   * - tt
     - 1.81
     - 0.97
     - 20.58
     - 20.65
     - 20.58
   * - ss_hot
     - 2.53
     - 2.10
     - 22.67
     - 22.73
     - 22.68

With fast_acq high the boost of each half drives about 0.27 uA into its
sink gate while the TIA output is outside the boost's window, and the
output is back after 0.06 ms (step up) and 0.03 ms (step down) at tt, and
after 0.09 and 0.08 ms at ss_hot. The sign-off's acquire bench holds the
same figures, and the power-up under 20 uA, at every corner (row
fast_acquisition, 0.2 ms).

.. figure:: acquisition_modes.png

   TIA output A and Vod after the step up at tt, fast_acq low and high.

On the step up the TIA outputs fall to 11 mV (tt) and 16 mV (ss_hot) and
stay under 0.3 V for 1.5 ms and 1.9 ms while the gates slew upward, as
read from the waveforms that the run writes. The gates move at 0.35 V/ms at tt and 0.31 V/ms at
ss_hot, which is the integrator's largest output current (6 to 7 nA) on
C_int. A gate needs 2.7 ms (tt) and 3.5 ms (ss_hot) to come within 10 mV
of its final value, from 0.64 V to 1.56 V at tt and from 0.59 V to
1.66 V at ss_hot. The output is back before that, because the TIA leaves
saturation once the sink carries nearly the whole ambient current, and the
loop settles the rest without losing the signal. On the step down the TIA
outputs rise to within 0.3 V of vdd, for 0.4 ms at tt and 1.4 ms at
ss_hot, where the supply is 3.0 V.

The plan's hand figure of about 3 ms for the gate to move 0.75 V agrees
with the gate's settling time above. The lost output is shorter than that
at both corners.
