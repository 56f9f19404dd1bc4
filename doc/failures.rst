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
converged. Node sets that follow the ambient current on the sink gate
(0.64 V + 45 kOhm x iamb) and on the sink source (25 kOhm x iamb), added to
those of note 4, make every run converge by gmin stepping. The trim
procedure now refuses a transient fall-back and checks that both TIA
outputs sit between 0.5 and 2.5 V in test mode.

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
