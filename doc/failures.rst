onarx design failures
=====================

Each design failure met on the way is kept here with its cause and its
fix. All were seen on the schematic.

1. Bias mirror settled on a false operating point
-------------------------------------------------

The first bias_mirror gave iref near -1e16 V and meaningless currents with
no convergence message. The rppd in series with iref (the wide-swing
cascode lift) can take the whole voltage of the ideal bench current
source, and Newton settled there. A small diode-connected NMOS across that
resistor removes the false point. It carries about 1e-16 A in operation
and its current ends in the mirror input, so the ratios are unchanged.

2. Integrator transconductance came out low
-------------------------------------------

A first integrator with rppd degeneration between the pair's sources gave
75 nS instead of about 90 nS. With the bulk on vdd the degeneration acts
against gm + gmb, so Gm = gm/(1 + (gm + gmb) Rs). The degeneration was
then removed altogether (next note).

3. Degeneration made the integrator offset worse
------------------------------------------------

The degenerated pair gave 13.6 mV of offset sigma and 46 dB of gain,
because degeneration lowers gm_int over the output current, and the
mismatch of the 15:1 weak-inversion mirrors is referred through that
ratio. It barely narrowed the spread either, since the bcs rppd corner
raises Gm at ff_cold. A plain weak-inversion pair gives 3.2 mV sigma and
60 to 65 dB.

4. Test DAC operating point at some mismatch samples
----------------------------------------------------

With level shifters driving the DAC, gmin stepping failed at some samples
and the operating point settled with the cascode bias near vdd, so full
scale read -0.2 nA. The ib_dac node carries about 30 pF of unit gates and
recovers only over milliseconds. Node sets on ib_dac (vdd - 1 V) and on the
DAC cascode bias (vdd - 1.8 V) fix it, in the DAC bench and in every
front-end bench.

5. Front end at 20 uA fell back to a false operating point
----------------------------------------------------------

At 20 uA of ambient the whole front end failed gmin and source stepping,
and the transient fall-back ended with the TIA output at 10 mV, the sink
gate at 20 mV and vref at 0.97 V. The loop gain then read near zero, and
the ambient bench read no signal. The fall-back stops long before the slow
DC-restore loop (6 nA into 20 pF) has settled, so its answer only looks
converged. Node sets on the sink gate and source helped at tt but not at
ss_cold, where even node sets within 20 mV of the true point failed: the
gmin path jumps where the restore loop closes. A DC sweep of the ambient
current from zero follows the solution, and the gate reached 1.683 V at
ss_cold, as a 4 ms transient also showed. The benches now take the settled
point of a first pass and hand every node voltage of it to a second pass as
node sets (onarx.continuation), with which the operating point converges
in two seconds. The trim procedure refuses a transient fall-back and checks
that both TIA outputs sit between 0.5 and 2.5 V in test mode.

6. Noise sweep ended short of 2 MHz
-----------------------------------

A decade sweep from 1 kHz to 2 MHz ends on its last decade point, just
under 2 MHz, so the integration band lay outside the sweep and the
measurement refused it. The sweep now runs from 500 Hz to 4 MHz.

7. Trim failed at 125 C on a converged point
--------------------------------------------

At 125 C the operating point needed source stepping, which printed
singular-matrix warnings on the way and then completed. The trim session
took the warnings for an error. Completed stepping is now trusted, while
the transient fall-back of note 5 is not.

8. Normal-mode operating point failed at ff_cold after trim
-----------------------------------------------------------

At ff_cold the trim session solved every test-mode point, but the fresh
normal-mode point for the AC reading failed. The normal-mode transimpedance
is now read in a transient that starts from the test-mode point, in which
test_en falls at 2 us and a 100 kHz sine on one input follows, fitted over
its last four periods. The sink gates start at vrep, which is the dark
state of the restore loop, so no fresh point is solved.

9. Operating point search at ff_cold stalls at iref
---------------------------------------------------

At ff_cold the dark operating point of some benches (trim code 0 and 8)
fails gmin and source stepping, and the ambient sweep of note 5 then stops
at once with 'trouble with node iref'. A power-up transient from the
unpowered circuit was tried as the first pass instead, and at ff_cold it
stalled at about 25 us with the same message (at tt too, once the DAC
reference of note 10 was in). In a copy whose test DAC was
replaced by a resistor the power-up ran through, and the node voltages just
before the stall show every unit source drain of the DAC jumping from
0.54 V to 1.71 V as its reference comes up. The rppd of the bias mirror's
cascode lift and the clamp across it were ruled out (each replaced in a
copy), and neither 5 pF of cmim on the pin, rshunt nor a larger gmin
helped. The benches went back to the ambient sweep, the cause is not
mended yet, and the runs that stall are listed as open.

10. Test DAC cascode bias forms a self-biased loop
--------------------------------------------------

The test DAC takes its cascode bias from a branch that copies the current
of its own reference diode, while that diode only conducts once the
cascode bias exists. Its operating point needs node sets (note 4), and at
power-up the reference and the 31 units come up abruptly together (note
9). A reference of two stacked diodes, with the unit cascodes on the upper
gate, removes the loop and was tried. With it the ambient sweep of the ac
bench stopped at 14 uA at tt, so it was taken out again until the stall of
note 9 is understood.

11. Test DAC bench stalled at ss_cold code steps
------------------------------------------------

Of the 16 mismatch samples at ss_cold, most stopped at 126 us with
'timestep too small' at node iref, on a code edge late in the sweep, under
the default step limit. A step limit of 20 ns (a hundredth of the 2 us
code step) carries every ss_cold sample through. At ff_cold 5 samples still
stop (note 9).

12. Trimmed Zt read high in one mismatch sample
-----------------------------------------------

The first transient reading of note 8 gave 204.9 kOhm in one tt sample,
against 202 kOhm from the same sample's waveform refitted. After test_en
falls, the restore loop of a sample with integrator offset still drifts by
a few mV across the fit window, and a straight drift projects onto the sine
of a four-period window. The fit now carries an offset and a linear drift
term beside the sine (onarx.measure.sine_phasor), with a test of a sine on
a ramp.
