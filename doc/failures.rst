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

13. TIA phase margin low with bcs passives at 125 C
---------------------------------------------------

The first crossing runs read 52.7 deg at ss_hot_bcs and 53.1 deg at
ff_hot_low (code 0), against 60 deg asked of the schematic before layout.
With bcs passives Rf and Cf are small, so the feedback zero 1/(2 pi Rf Cf)
sits high, and at 125 C the input pair gives the least GBW, so the loop
crosses before the zero has returned much phase. More Cf would cost the
bandwidth at ss_hot and code 15. The nulling resistor went from 2 kOhm to
10 kOhm, which puts a left-half-plane zero near 15 MHz, and Cc from
1.45 pF to 1.15 pF. The worst crossing now reads 67.1 deg and the
bandwidth at ss_hot and code 15 fell from 2.03 to 1.87 MHz.

14. A restore loop of the wrong sign read 269 deg of margin
-----------------------------------------------------------

measure.phase_margin aligned the unwrapped phase to its value at the
first frequency, so a loop gain of -K/s read +90 deg there and
180 + 89 deg at its crossing. The crossing phase is now taken in
(-360, 0] deg, that of negative feedback, and such a loop reads about
-91 deg. A known-answer test of T = -K/(s(1 + s/p)) covers it.

15. Swapped integrator inputs leave stab nothing to measure
-----------------------------------------------------------

With the integrator inputs swapped, the dark operating point settles with
each sink gate at the upper rail (2.66 V above vrep at tt), so the loop
gain never reaches unity and the stab post fails the whole run, which
signoff counts as a crash rather than a caught fault. The gate against
vrep is therefore read in a bench of its own (restore), which needs no
loop-gain figure, and the row sink_gate_vrep fails with a value.

16. Extracted half made every bench five times slower
-----------------------------------------------------

With the drawn half in the benches, the ac run at tt went from 6 s to
30 s and the func run from 37 s to 84 s. Magic leaves the body of every
rppd strip (80 in the cell) as a net of its own, joined to the rest only
by coupling capacitance, and the extracted netlist ties each such net to
ground through 1e15 Ohm. Those nearly floating nodes slow every Newton
solve. A shunt of 1e12 Ohm on every node (ngspice option rshunt) brings
the DC sweep of the ac bench back from 24 s to 4 s. It draws at most
3.6 pA from any node, which is 0.02% of the DAC's LSB and under 0.1% of
the integrator's output current at its least.

17. Drawing the half
--------------------

- LVS first found out short of one drain of xm6, because the via stack
  on the drain strap and the out line on metal 4 were 2 um apart. A
  metal-4 jog joins them.
- DRC LU.a failed where p+ active lay more than 20 um from an n-well
  tap, at the right end of the input pair and at the top of xm7. A second
  tail tap and n-tap rows above and below the bias row were added.
- DRC NW.e1 asks 0.62 um of n-well around a tap in thick gate oxide and
  the wells gave 0.60 um. The well boxes were widened.
- The kit's bent rppd PCell applies l to each leg, so one with a bend
  draws twice the length. Rz and Rs are straight strips in series, which
  LVS merges.
- The kit's MOS PCells draw no gate contacts. The script draws a poly
  strap with contacts and a metal-1 strap on each device.
- `raise SystemExit("message")` in a `klayout -zz` script exits 0 and
  prints nothing, so the device script raises RuntimeError instead.

18. The test DAC's unit nodes run away at power-up
--------------------------------------------------

The node between each unit source and its cascode floats while ib_dac,
with about 40 pF of unit gates on it, comes down after the supply ramp.
At ff_cold the long unit sources drag those nodes to -2.4 V between 18
and 22 us, and at 24.5 us they snap back as the units turn on, which is
the stall at node iref of note 9. A lone unit with its cascode shows the
same, and a DC sweep shows no such state. The self-biased cascode bias of
note 10 was replaced by a cascoded output of bias_mirror (ib_dac_cas), and
the bench's 10 uA source got a compliance bounded by the supply, because
with either change alone the ff_cold point still failed. The power-up and
the DAC code steps pass at ff_cold with a truncation tolerance of 1
(trtol=1), which is a simulator setting and leaves the circuit as it is.

19. Start-up reference point
----------------------------

A reference current whose ramp was written as a factor on a node made
the ff_cold operating point fail, and the transient fall-back ended at
the sources' values at t = 0 with vdd at 0 V, which a check on the loops
alone passed because vo and vref_dcr were both 0 V. The startup bench
now also requires vdd above 2.9 V. The sink pedestals settle slowest at
ss_hot, still 0.53% off after 4 ms, so the bench holds 6 ms.

20. Block bench slips
---------------------

tia_half_tb printed Ohm under zt_kohm and Hz under bw_mhz. The --param
option of onarx.bench put its lines ahead of the deck, where the deck's
own .param won, so a long acquisition run went ahead when a short one
was asked for. A relative SIGNOFF_HEADER was not found from the run
folder. Each is mended.

21. Dark point at ff_cold still fails in most benches
-----------------------------------------------------

With notes 16 and 18 in, the startup bench powers up at ff_cold to 6 ms
and its DAC bench passes in all 16 samples, but the dark operating point
by gmin and source stepping still fails at ff_cold in the stab, ac,
noise, ambient, func and startup reference decks, with 'trouble with
node iref'. The restore deck, which has no probe sources, converges
there. Three further attempts were made in a copy of the ff_cold
stab deck. Longer gmin and source stepping (itl1 2000, 200 steps each)
and a gmin of 1e-10 did not converge. A transient operating point of
100 us converged to a false point (vref 0.885 V, both sink gates near
0 V), because the restore loops had not settled, and one of 6 ms with
1 us steps stopped with 'timestep too small', with or without a supply
ramp. A power-up transient as the first pass, as in the startup bench,
stalled at 20.7 us at node iref in the stab deck. The runs that failed
stood in the pending list until note 24 mended them.

22. Power-up stalls again with the extracted half
-------------------------------------------------

On the schematic of every block the startup bench ran to 6 ms at every
corner. With the drawn half extracted, the power-up at tt and ss_cold
stops at 21 to 23 us with 'timestep too small' at node iref, at the
moment the test DAC's units turn on (note 18). The same happened at tt
on the schematic once the 16 estimated trim-line loads of 10 fF were
taken out of the top level, so the run sits at the edge of what the
integrator can carry. A truncation tolerance of 7, a gmin of 1e-10, and
maxord 2 with reltol 1e-3 were tried at ss_cold and all stopped at the
same point. The cause is in the DAC, whose unit nodes float while
ib_dac comes down; note 23 mends it.

23. The test DAC's unit node falls below ground at power-up
----------------------------------------------------------

Note 18 left the node between each unit source and its cascode
floating while ib_dac comes down after the supply ramp. The cause is the
charge that the 100 um long unit source takes as its channel forms: in
the kit's charge model part of it is drawn from the drain, which is that
node, while the unit source is barely on and the cascode is off, so the
node fell to -2.6 V at tt between 16 and 20 us and snapped back as the
units turned on. Each unit now has a clamp, an NMOS from vdd to that
node with its gate on vcas, which holds the node within one threshold
of vcas and sees a Vgs of minus one cascode Vsg in operation (-1.0 V at
ff_cold, 3.6 V). With the clamps the node stays above 0 V through the
power-up, and the startup bench runs to 6 ms at tt and ss_cold on the
extracted half, where it stopped at 21 to 23 us before (note 22). The
truncation tolerance of 1 stays in the startup bench: without it the
ss_cold run stops at 5.6 us in the supply ramp, at node iref. The 31
clamps add devices to the mismatch draw, so each DAC sample is a new
draw; the worst step error at ff_cold moved from 0.273 % to 0.357 %
(limit 0.5 %).

24. Dark point reached as a tester reaches it
---------------------------------------------

Note 21 left the dark point failing at ff_cold. Two facts located the
cause. First, gmin and source stepping fail there with every node of the
last iterate at NaN, after the kit's resistor model has warned that
Rf strips sit far beyond their rated voltage; the same happened at tt
with 3.6 V, where the transient fall-back then ended at a point with
both sink gates near 0 V, which is no operating point (the 20 pF
integrating capacitors still carried 0.7 nA each). Second, the outcome
turned on details that do not change the DC equations at all: the
restore deck at code 0 converged, the same circuit with the ac bench's
signal source of 0 A added did not, and taking out either the DAC or the
output stage made the ac deck converge. Each sink gate is the output of an integrator whose
only DC bound is the balance of two 3 nA currents, so a Newton step from
far away moves the gate by volts, the sink by mA and the TIA nodes out
of range. With test_en high the gate is parked at the replica and the
loop is open, and that point converges at once at ff_cold. A DC sweep of
test_en from high to low then failed at code 0 where the level shifter
flips, because the integrator output jumps from its rail. The benches
therefore start as a tester does: the operating point with test_en
high, a 50 us transient in which test_en falls at 1 us and the loops
settle, and its last point as starting guesses for the dark operating
point, which Newton then solves from there without stepping. At code 0
and ff_cold 30 us and 100 us of release reach the same point (sink gate
655.81 mV, TIA output 1162.79 mV). The final point is a DC solution of
the bench's own circuit with test_en low; the parked point is only its
start. The stab, ac, noise, ambient, func and restore decks and the
startup reference point all start this way, and all give a value at
ff_cold.

25. Test DAC samples stop at a code edge
----------------------------------------

The clamps of note 23 add 31 devices, so every mismatch sample of the
DAC bench became a new draw. With Gear, a truncation tolerance of 1 and
a 20 ns step limit, ss_cold samples 7 and 8 then stopped at 126 us with
'timestep too small' at node a_c0, on a falling edge of bit 0. With the
default tolerance those two ran, as did all of tt and ss_hot, but ff_cold
sample 16 stopped the same way at 42.0003 us, 0.3 ns into a bit-0 edge,
at node iref. In a copy of that sample the stop held with itl4 50,
abstol 1e-13, vntol 1e-7, maxord 2, an ideal 10 uA reference and a
10 pF pin capacitance, so no tolerance or reference node moves it, and
it held with step limits of 20 and 10 ns but not 15 or 5 ns. Trapezoidal
integration ran every sample but rang on the 1 ns edges, so that half of
the samples read full-scale errors of up to 49 %. Without the clamps the
same seed ran, but that is a different draw of every device. The bench
keeps Gear and the default tolerance and uses a step limit of 15 ns. The
stops look like a small chance at each of the 64 code edges of a run
rather than a state of the circuit, so a later change to the DAC can
bring one back.

26. The swapped-integrator fault kept the eye open
--------------------------------------------------

With the dark point of note 24, the benches solve the faulted circuit
from the parked loops, and Newton finds the restore loop's unstable
equilibrium, which is as much a DC solution as the stable one of the
sound circuit. The func bench then starts there and passes signal for
its 138 us (eye 40.9 mV at tt against at least 20 mV), so the fault was
no longer caught by function_typical. The stab bench reads the loop gain
at that point, and with the margin taken against negative feedback
(review finding R15) dcr_pm_deg reads -90.3 to -91.3 deg at every
corner under the fault. The fault is now aimed at the project's row
dcr_loop_sign_typical, the typical corner of dcr_phase_margin, so that
its check runs two stab points.

27. The sequencer's bits arrived in reverse order
--------------------------------------------------

The first d_cosim wrapper put the tester clock on bit 0 of its input
vector and listed the bridge nets from clock to hold[7]. A counter in a
small test deck never counted, and a display in the Verilog showed the
reset on bit 0 and the clock on bit 1. d_cosim with Icarus maps the first
net of each bracket to the top bit of the vector, not to bit 0. The
brackets in benches/trim.inc now list the nets from the top bit down, and
the wrapper says so.

28. An Icarus simulation serves one analysis
--------------------------------------------

An op followed by a tran in one ngspice session left the sequencer's
outputs at zero through the tran, with 'This VVP simulation has already
run and can not be reused' in the log, and a second tran after reset did
the same. The trim bench therefore runs each transient through the
sequence as its own ngspice process, with the operating point of that
transient as its only other analysis. A rerun of one mismatch sample in a
second process read the same four Vod levels to the last digit, so the
draw stays the same between the two runs of a trim.

29. A clean route leaves an empty report
----------------------------------------

When the detailed router ends with no violation, its report
5_route_drc.rpt is an empty file, and an empty file alone does not show
that the count is zero. The flow bench reads the count from the router's
log (its last DRT-0199 figure) and from the report's entries, and fails
when the two disagree. A router stopped after one iteration gave 21
violations in both, which is the test case of the reading.

30. Model tests that fail
-------------------------

Three tests of the model bench fail against the committed bench: the
sink law fitted from a synthetic sweep (gm_sink 5 % high against 2 %),
a failed deck that is not reported as a failure, and the model's gain
and sign in a small deck, which read 0 in place of 200 kOhm. They were
written alongside a later version of the bench that was not finished in
time, and that version read a 15 % model error at tt, so the committed
bench was kept. The tests stayed in as listed misses (strict xfail) until
the bench was mended: the sink law is now fitted with its dark slope from
points above the dark gate only, a deck whose operating point falls back
to a transient one or prints a missing vector now fails, and the model's
sink gates are pins with the integrator's output conductance on them, so
the small deck has a DC path there. All three pass as written.

31. The model's transistor deck lost its logic pins
---------------------------------------------------

The logic sources of benches/frontend.inc were moved into trim_pins.inc
and test_pins.inc for the trim bench, which drives the DAC and test pins
from the sequencer. The model bench, written at the same time, still read
frontend.inc alone, so its whole-front-end deck left every logic pin
floating. It ran at tt, ss_hot and ss_cold, but at ff_cold the operating
point failed at node iref, and the first sign-off run gave no model value
there. The deck now reads all three files, and the model agreed within
0.37 % at tt and 0.52 % at ff_cold.

32. Two fault builds broke each other's PCells
----------------------------------------------

The Cf fault is entered twice, and signoff builds both patched copies at
once. Each build draws the kit's PCells with KLayout, and the kit's PCell
library writes and reads a fixed file in /tmp (bondpad_code_pre.py), so
one build stopped with FileNotFoundError and the fault counted as no
catch. The gds target now runs the PCell script under a lock, so the
builds take turns, as the kit's PCells must run one at a time.

33. A short-channel bias reference two units small
--------------------------------------------------

The first shrunk bias mirror fed the plain outputs from a reference of two
2 um by 2 um units. In six mismatch samples at tt the outputs moved
together by up to 5.9 %, because the reference's own threshold mismatch
reached every output at once. Units of 4 um by 4 um, a reference of four
units and 0.1 V of rppd degeneration in every branch bring the common
error within 1.7 % in the same samples (block testbench,
``python3 -m onarx.bench benches/blocks/bias_mirror_tb.sp --seed N``).

34. The startup bench lost its current readings
-----------------------------------------------

The startup bench reads every bias current as the voltage across its
degeneration resistor. The first short-channel outputs had no resistor,
so the nodes that the bench reads were gone and the run ended with
'RHS invalid' errors. The 0.1 V degeneration of note 33 gives each output
its node again, under the names that the bench reads.

35. A noise probe on a node that does not exist read zero
---------------------------------------------------------

The noise bench's run on vref first named xdut.xcore.vref, but the top
level ties that pin to its own net xdut.vref. ngspice ran the analysis
and gave zero noise rather than an error. The probe now names xdut.vref,
and the noise bench refuses a reference density that is zero at every
frequency.

36. A fourth noise analysis stopped ngspice
-------------------------------------------

With the two reference runs placed after the three existing .noise runs,
the fourth analysis of the session stopped ngspice with an internal error
(incomplete CKTunsetup). With the reference runs ahead of the others all
five analyses run. The cause inside ngspice was not found.

37. The crossing trim ran without the sign-off's simulator options
------------------------------------------------------------------

``make crossings`` writes its own header for the trim procedure, and that
header left out the options of signoff/onarx.toml (reltol=1e-4 and the
1 TOhm rshunt of note 16). At slow transistors with bcs passives and
-40 C, four of eight mismatch samples stopped at the operating point of
the normal-mode run (singular matrix at an rppd node of the output stage,
gmin and source stepping failed, then 'timestep too small'). The header
now carries the sign-off's options, read from the configuration.

38. The drawn output stage broke two well rules
-----------------------------------------------

The first output-stage drawing gave six NW.e1 errors, because its well
ties sat 0.5 um inside their wells where thick oxide needs 0.62 um, and
five LU.a errors, because parts of the 53 um wide tail and of each pair
half lay more than 20 um from an N tie. The ties moved 0.7 um inward, and
tie rows were added below the tail and above its gate strap and on both
sides of every pair well, which cost about 2 um of height.

39. The model's sink law was 25 % steep at the lit point
--------------------------------------------------------

The first model fitted the sink current as a quadratic above the dark
gate voltage. At tt it gave 32.3 uS at the lit point (20 uA) against
25.8 uS on transistors, which moves the high-pass corner at 20 uA by the
same ratio and which the model's old agreement point (dark, code 8) could
not see. The law is now a cubic that meets the current and the slope at
both the dark and the lit point. The model's high-pass corner at 20 uA
agrees within 1.1 % at every corner (row model_highpass).

40. The model records ran without the sign-off's options
--------------------------------------------------------

The first run of the model records (acquisition and gain spread) used the
schematic half and no simulator options. Its core deck fell back to a
transient operating point without a word, and another run was still in
its core deck after 10 minutes, against about 3 with the 1 TOhm rshunt of
note 16. The records now fit on the extraction that signoff writes and
with the [spice] options of signoff/onarx.toml, and the model bench's
deck runner fails on a transient fall-back.

41. The DAC bench stopped again at a code edge
----------------------------------------------

With the shrunk bias mirror, two ff_cold mismatch samples of the DAC bench
(6 and 7) stopped with 'timestep too small' at the code 5 to 4 edge
(54 us, trouble at node iref), so dac_dnl, dac_full_scale and dac_step
had no value there. Run alone, both samples also stopped with a 20 ns
step limit and with gmin at 1e-11, and ran through with a 10 ns limit.
The CI run on 10 ns then stopped ff_cold sample 5 at the code 1 to 0
edge of input B (126 us), again at node iref, while the other 63
samples gave their values. Run alone, sample 5 ran through with 8 ns and
6.7 ns, but 8 ns then stopped sample 7 in a run of all 16 ff_cold
samples. The stops are not monotonic in the limit, and their cause at
node iref (the cascode gate line that the iref pin drives, which the
short-channel outputs of note 33 load further) was not found. The bench
keeps 10 ns, where one sample of 64 gives no value, and the three DAC
rows stay in signoff/pending for that sample.

42. The trim range sits half a code low at fast transistors with wcs passives
-----------------------------------------------------------------------------

``make crossings`` with 8 samples at each crossing picks codes 0 and 1 with
fast transistors and wcs passives, and code 0 in four of eight samples,
while slow transistors with bcs passives pick code 13. The drawn output
stage's unit resistors set 2Rs to 8.75 kOhm against 8.8 kOhm, so Ad rose
0.49 %, which moved every pick down by about 0.3 code. The crossing is
outside the sign-off corners, where the row trim_headroom is met, and it
stays open in the crossing note (section 5) with its remedy.

43. The Cf fault no longer reaches the model's margin
-----------------------------------------------------

The model bench now fits how Cf and Cin change with the trim code and
fails when a fitted step is not positive. With Cf removed the step fit
fails at every corner, the bench prints no figure, and the fault entry
cf_removed_model gives no value where it read 6.7 to 11.5 deg before
(CI run of this issue). signoff counts no value as no catch, so the entry
stays in signoff/pending. The same patch still fails tia_phase_margin on
transistors.

Fix: the model bench computes each loop's margin from the per-code fits
before the code-step law. When no model card can be fitted it prints
those margins alone and says why on its error stream; every figure of the
compiled model stays unprinted, so the rows that read them have no value
and fail. With the patch applied, the model bench at tt printed
tia_pm_deg of 7.1 to 11.8 deg and no other figure (a patched-copy run of
``signoff sim signoff/onarx.toml model --corner tt``). The entry is now
aimed at the typical-corner row model_tia_phase_margin_typical.

44. The DAC bench's code steps became a static sweep
----------------------------------------------------

The transient of notes 25 and 41 kept stopping one mismatch sample or
another at a code edge. Every figure of the DAC bench (DNL, full scale,
the step from code 4 to 28) is static, so the bench now solves the
operating point of each code in a DC sweep: step k sets sel to bit 5 of k
and the code to the Gray code of its low bits, so that one switch pair
moves at each step. The first try drove the switch gates through the
level shifters; each latch that flipped needed a gmin-stepping search,
and the sweep took 116 s for one sample. Driving the gates at the rails,
the static levels that the shifters give, took 6.5 s and gave the same
currents to six digits (ff_cold sample 5, the sample that the transient
stopped, run both ways from the sign-off's deck). The 16 ff_cold samples
now all give values (worst DNL 0.042 LSB, full scale 0.25 %, step
0.27 %), and the cause at node iref was left alone, as no bench now steps
the DAC's codes through the bias mirror in a transient but the trim,
which never stopped there.

45. The trim, ambient, power and func benches ran at a 20 ns step limit
-----------------------------------------------------------------------

Each trim run took about 9 minutes in CI, 17 runs in the sign-off, with
a 20 ns step limit that gave 500 points in each period of the 100 kHz
signal. With 100 ns the run at tt and 27 C took 218 s against 352 s, and
Zt moved from 199.133 to 199.087 kOhm and the common-mode rejection from
101.4 to 100.8 dB (one run each way on the same code). The limit is now
100 ns. The settling figure test_settle_us is read on the run's own time
points and so comes out coarser (0.58 us against 0.50 us); no row holds
it. The normal-mode bursts were cut from five periods to three, with Zt
read from the last two in place of four: with a 100 ns limit both ways
Zt read 199.087 and 199.088 kOhm at tt (the second run also had a hold of
six cycles, which was not kept). The ambient bench's two 60 us runs of the same 100 kHz signal take
the same limit (dev_db 0.03180 dB at tt against 0.03184 dB in the CI run
of the 20 ns bench, in 97 s), and so does the power bench, whose supply
currents are averages (1.82414 mW at tt either way). The func bench's
138 us data run takes 50 ns: its median step had been the 20 ns limit,
and with 50 ns it took 4995 points against 8436, with the eye at 41.115
against 41.096 mV at tt (with 100 ns, 4251 points and 41.135 mV).

46. The sign-off took 81 minutes
--------------------------------

The CI run that ended the previous stop of this issue took 81 minutes on
8 cores against the 30 that the plan allows: the onarx spec check 54
minutes and its faults 25. Summed over runs, the DAC bench's 64
transients took 7656 s, the 17 trim runs about 8700 s, the four model
benches about 2500 s and the func bench 1900 s. The DAC bench became a
static sweep (note 44), the trim, ambient, power and func benches took
wider step limits and the trim shorter bursts (note 45), the trim's clock
slower edges and its runs a looser tolerance (note 48), the power bench a
start from test mode (note 47), and the stab bench ten points a decade.
The model bench's core deck re-solved the operating point before each of
its 27 AC runs from a cold start, each a gmin-stepping search of 5 to
10 s: each fit code now has a deck of its own that solves its point once
and gives the node sets to every AC run after it, and the three core
decks, the sink sweeps and the transistor front end run at once, each
ngspice single-threaded in its own folder. The faults aimed at rows of
every corner (the Cf and second-pole patches) are aimed at typical-corner
rows, as the integrator fault was (note 26), so each runs one or two
benches in place of four to eight.

The final .ci/run took 28.5 minutes: the spec check 1284 s and the faults
297 s, pytest 16 s and the three drawn blocks about a minute. Summed over
runs of the spec check: trim 3120 s (17 runs, longest 217 s), func
1404 s, model 1392 s, stab 998 s, dac 767 s (64 runs), ac 417 s, restore
378 s, startup 358 s, ambient 357 s, noise 318 s, flow 185 s, shifter
50 s, power 41 s. Each fault took 223 to 294 s with its build.

47. The power bench's operating point fell back to a transient
--------------------------------------------------------------

The power bench solved its dark operating point directly. At tt, dynamic
and true gmin stepping and source stepping all failed, and ngspice
ended in its transient operating point, which signoff notes as a point
that may float or be unsettled; the search took about two thirds of the
bench's 202 s in the CI run of this issue. The bench now reaches the
point as the other whole-front-end benches do, released from test mode
(note 24): 46 s at tt, no fall-back, and 1.8237 mW against 1.8241 mW.

48. The tester's clock set the trim's time steps
------------------------------------------------

The trim bench drove the sequencer's 1 MHz clock from an analog pulse
source with 1 ns edges through an input bridge. Each edge is a pair of
breakpoints, after which ngspice cuts its step to a tenth of the gap to
the next one, and with the event-driven devices of the co-simulation it
holds the truncation tolerance at 1: the normal-mode run had a median
step of 1.3 ns, clustered at the clock edges, although the signal needs
100 ns. Tried, each on ``signoff sim`` of the trim bench:

- A digital oscillator (d_osc) as the clock, with no analog breakpoint:
  114 s at tt and 27 C against 220 s, but at tt and -40 C the run stopped
  with 'timestep too small' at node iref where sel and the code switch
  together, and with the pins' edges at 10 ns six of the 17 sign-off runs
  stopped with 'time reversal in Icarus Shim VPI': the analog solver took
  back a step after the co-simulation had passed a clock event.
- The analog clock with 50 ns edges (rising through the threshold where
  the 1 ns edge did, at 0.5 us + k us) and a relative tolerance of 1e-3
  in the trim's runs: all 17 runs of the sign-off's trim points give
  values and meet their rows (Zt 199.09 kOhm at tt and 27 C), and the run
  at tt and 27 C took 185 s alone. Run eight at a time, the 17 took
  9.3 minutes, about 260 s each, against 276 s in the CI run that ended
  the previous stop. This is the bench now; the cause at node iref is still open.

49. The first level shifter layout failed pSD.b and Gat.d
---------------------------------------------------------

The first drawing of the level shifter passed LVS and failed two rules of
the kit's DRC deck. The pSD of the two stacked loads xmp1 and xmp2 was
0.30 um apart against 0.31 um (pSD.b), so the upper load was raised by
0.1 um. Each output buffer's poly line ran from the PMOS gate (0.40 um) to
the NMOS gate (0.45 um) at the NMOS width, which overhung the corners of
the PMOS diffusion by 0.025 um (Gat.d). The line now keeps the PMOS width
up to the gate contact and widens only above it.

50. Abutted level shifters failed NBL.b
---------------------------------------

A single level shifter was clean, but two placed side by side at the 10 um
pitch gave NBL.b errors. The kit's ntap1 draws nBuLay 0.24 um beyond its
diffusion, and the well taps ended 0.3 um and 0.62 um from the cell's
edges, so the nBuLay of neighbours was 0.12 um and 0.76 um apart against
1.5 um. Both taps now stop 1 um short of each side edge. The same scratch
check showed that two cells 0.5 um apart fail NW.b and TGO.e, because
their wells and ThickGateOx neither merge nor keep their spacing, so the
row must abut at 10 um or leave at least 0.86 um between cells.

51. The bias mirror did not fit 300 um by 100 um
------------------------------------------------

The bias mirror's devices need about 29 000 um2 before any wiring: 69
precision units of 96 um2 and 17 PMOS units of the same size, and 9 060
um2 of rppd body at a strip pitch of 1.82 um (the 0.42 um SalBlock
space). The MIM capacitors lie over the mirror and cost no area. The
drawn cell is 299.0 um by 114.6 um. The height over 100 um is the three
substrate tap rows (LU.b) and the cascode row between the precision
mirror and the top row. It is left open for the core's placement.

52. The first bias mirror drawing broke LU.b and tied the replica's gate to nothing
----------------------------------------------------------------------------------

The first drawing had its only substrate tap under the resistor band, so
every NMOS row above 20 um from it broke LU.b (35 places), and the
cascode, short-channel and precision rows were each in a thick-oxide box
of their own less than 0.86 um from the next (TGO.e). LVS found the
replica's gate strap unconnected (its bridge ran up its drain column
beside the strap) and the two halves of xmfeed split, because the feed
cascode riser landed on only one of the two rows. Fixed with a tap row
under, inside and over the precision mirror on one vss riser, thick-oxide
boxes that touch, a metal-1 link from the replica's drain to its strap,
and a via on both feed rows.

53. The first cut of the test DAC failed DRC
--------------------------------------------

The first drawing of the test DAC had four kinds of DRC error. The switch
cells stood 0.6 um apart, which left 0.24 um between their pSD layers
against 0.31 um (pSD.b); they now stand 0.7 um apart. The via pads were
0.29 um squares, below the minimum areas of Metal1 (0.09 um2, M1.d) and
Metal2 (0.144 um2, M2.d) where a pad stands alone; Metal1 pads are now
0.31 um and a Metal2 pad between two vias is 0.5 um long. The Metal2
tracks inside the switch row were 0.45 um apart, so the pads on
neighbouring tracks were 0.16 um apart (M2.b); they are now 0.52 um
apart. LVS matched from the first run.

54. The test DAC coupled the two photodiode inputs
--------------------------------------------------

outa and outb left the switch row side by side on Metal3, 0.3 um apart,
and ran along the whole top of the cell to the left edge. The extraction
gave 56 fF between them and 71 fF on each, a coupling between ina and inb
in every bench of the front end. outa now runs along the bottom of the
top band and outb along its top, 3.1 um apart, with outb crossing the
select switches on Metal4: 5 fF between them and 26 fF and 24 fF on each.

55. The core's first wiring shorted a bias line to an integrator output
-----------------------------------------------------------------------

The first placement script read each block's pins from its GDS and ran
every pin straight into the wiring channel. Its own wiring check found
the vrep line, which rises from the bias mirror's top edge, 0.2 um from
the gate line of integrator A, which comes down at nearly the same x, and
the two overlapped over the height between their tracks. A line that
comes down from the halves may share an x with one that rises from the
bias mirror only if its track lies higher, so the integrator outputs
gate_a and gate_b moved to the third and fourth tracks from the top.

56. The DAC's output pins turned into a Metal3 notch
----------------------------------------------------

The DAC's outa and outb pins are 0.3 um tall and 0.6 um apart on its left
edge. The first fan-out ran each one out, turned it and dropped a 0.4 um
via pad onto the turn and onto the input lane 0.5 um away, which left a
0.1 um gap within net inb and failed M3.b. The turns are now plain 0.4 um
rectangles that end under their pads, the lane sits 4 um from the DAC, and
the script's check also fails a gap under 0.28 um within one net.

57. The core's abstract missed metal past its edge
--------------------------------------------------

The first LEF abstract took its size from the floorplan, but the level
shifters' rails ran 4 um past the last shifter to their bridge risers, and
the lef check found six pieces of metal under no PIN or OBS. Each shifter
group now rises to the bridges at its left end only, and the abstract
takes its size from the drawn cell, which the script requires to start at
the origin.

58. The extracted core slowed the AC analyses twentyfold
--------------------------------------------------------

On the extracted core the ac bench took 98 s a run at tt against 23 s
with three blocks extracted, and 53 s of it went to the 281 points of the
AC sweep (2.6 s before). The core's flat extraction holds 1325 nodes and
5141 capacitors, most of them coupling between nets that cross in the
wiring channel, and Sparse 1.3 filled its matrix nearly dense, about 0.19 s
for each complex factorisation. The KLU solver (``klu`` in the options of
signoff/onarx.toml and signoff/onarx_core.toml) ran the same deck in 45 s,
the AC sweep in 4.5 s, with Zt, the band and the high-pass corner within
2e-4 of the Sparse run. ngspice has no noise analysis with KLU, so the
noise bench selects Sparse 1.3 in its own deck.

59. Inner-net probes lost on the flat core
------------------------------------------

The startup bench stopped with 'argument out of range for divide' on the
extracted core, because v(xdut.xcore.xbias.sref) and the other inner
probes named nets inside the blocks, and the core's flat extraction names
them xbias_sref and xtia_a_ks. The startup bench, its operating-point tail
and the node sets of the harness and the stability bench now use the flat
names.

60. The extracted core ran the sign-off 39 minutes
--------------------------------------------------

With KLU, the first CI run on the extracted core took 39 minutes 27 s
against the 30 allowed, the front end's sign-off alone 1673 s. The trim
runs took 200 s each against 130 s, the 20 uA stability runs up to 470 s,
and the DAC bench, on the extracted DAC and bias mirror, 39 s a sample
against 7 s. The cause is the device count: Magic writes each finger as a
transistor of its own, 1270 in the core against about 500 in the
schematic, and the PSP model is evaluated for each at every Newton step.
onarx/merge.py now merges the parallel fingers into m-finger devices, 367
in the core, which the front end's benches simulate (the core's
``extracted`` netlist in signoff/onarx.toml), and the benches that place
a block alone take its schematic again, as the listed core hides its
blocks. The merged core gives the same trimmed Zt at tt to five digits
(199.267 kOhm), and a trim run at tt took about 70 s of CPU. Its
mismatch draws differ from those of the drawn fingers, and at tt the
trimmed Zt of 8 samples read 199.2 to 202.6 kOhm (199.2 to 199.9
unmerged) and cmrr_stretch 35.8 dB at worst (58.8 dB unmerged); note 62
gives the cause. The block configurations also run side by side.

61. The Cf fault stopped the model bench for 20 minutes
-------------------------------------------------------

In the CI run that ended the previous stop, the fault entry
cf_removed_model gave no value after 1206 s, the longest part of the
fault phase. With Cf removed, the cold operating point of the model's
core decks failed gmin and source stepping under KLU, the solver chosen
for the extracted core (note 58), and fell back to a transient one: a
false point at code 8 (vo_a 1.2006 V against 1.3056 V), from which every
AC run of that deck repeated the search, 12 minutes in all. The same deck
with Sparse 1.3 converged by gmin stepping in 3.8 s, at the right point.
Once the core decks ran, the whole front end on transistors, which the
model bench runs beside its fits, failed its own operating point with Cf
removed, and the bench again printed nothing.

Fix: the decks of the block fits, which place schematic blocks of some
hundred nodes, select Sparse 1.3 in their own options (``BLOCK_OPTIONS``
in onarx/model.py); the front end on transistors keeps KLU. A failure of
the front-end deck no longer hides the fits: the bench prints the loop
margins from its fits alone and says why on its error stream, as note 43
does when no model card can be made, and every figure that compares the
model with the transistors stays unprinted, so its rows have no value
and fail. With the patch applied, ``signoff sim signoff/onarx.toml model
--corner tt`` in a patched copy took 115 s and printed tia_pm_deg of
7.41 to 11.75 deg and no other figure; the unpatched bench at tt took
91 s and met every model row (tia_pm_deg 79.04 deg at worst).

62. Common-mode rejection after trim fell to 36 dB
--------------------------------------------------

On the merged core, the trim bench with 8 mismatch samples at tt read
cmrr_stretch 35.8 dB in sample 7 and 37.0 dB in sample 2, against 58.8 dB
at worst on the unmerged extraction. Note 60 first put this down to the
kit's width and length draws, which the fingers of an m-finger device
share; that cannot be the cause, since 3 nm of width is under 0.08 % of
the current of the 4 to 28 um fingers of the op-amps, mirrors and trim
switches; the 0.3 % of the DAC's 1 um units reaches both halves alike,
and the 0.5 um fingers of the level shifters carry no signal. The runs
show the cause: in
both samples half B took code 7 and half A code 6, with test-mode Zt at
code 8 of 205.26 and 205.10 kOhm (sample 7). The nominal half reads
205.48 kOhm, 0.17 % above the 205.13 kOhm at which the nearest code
changes from 6 to 7, so a small mismatch between the halves puts them on
either side, and one code apart they differ by a whole unit, 1.7 %, which
caps the rejection near 35 dB. The unmerged draws happened to leave all 8
samples on one side.

Fix: the trim procedure (onarx/trim.py, pick_codes) gives both halves one
code when their own codes differ and one of the two leaves each half
within 1.2 % of 200 kOhm by the nominal table, the one with the smaller
worse error; a half alone lands within 0.85 %. With 8 samples at tt
(``signoff sim signoff/onarx.toml trim --corner tt --samples 8 --at
temp=27``) every sample took one code for both halves, cmrr_stretch read
51.6 to 76.7 dB, and the trimmed Zt 199.1 to 203.1 kOhm (limit 196 to
204); the highest is half A of sample 2 at the shared code 7, which
normal mode reads 0.6 % above the table's figure.

63. The power-up acquisition gave no value
------------------------------------------

The first acquire run at tt (schematic) measured the steps, but the
power-up case ended with 'fit window outside the waveform'. The
acquisition measure slides two-period windows from the event to the end
of its segment, and the power-up's segment ends at the last point of the
run, which the last window overshot by a rounding error of the window
sum. The step cases ended at the next step, well inside the run.

Fix: each window ends at the earlier of its own end and the segment's end
(onarx/acquisition.py, lost_time). The power-up then read 0.10 ms at tt.

64. The first second sink put the high-pass corner at 4.99 kHz
--------------------------------------------------------------

The first cut of sink_range copied the half's sink with 40 kOhm of
degeneration. With amb_hi high and 50 uA on each input the ac bench read
3.39 kHz at tt and 4.99 kHz at ff_cold (schematic, code 15), against the
5 kHz row. The corner follows the sinks' total transconductance, and two
sinks at 50 uA had 1.7 times that of the lone sink at 20 uA, whose corner
is 2.87 kHz at ff_cold.

Fix: Rs2 became 56 kOhm (nine 24 um strips of the half's Rs unit) on a
40 um by 1 um device, which keeps its Vdsat low under the 1.1 V across
Rs2. The block's own bench (``signoff run signoff/sink_range.toml``,
extracted) reads a ratio of 1.53 to 1.56 over the corners, held under 1.6
by the row sink_range_gm. The ratio cannot fall much further: a larger
Rs2 moves current into the main sink, whose drain sits at vref, and at
51 uA its drain is only 0.07 to 0.13 V above Vdsat at the sign-off corners.

65. The disabled second sink loaded the input with its channel
--------------------------------------------------------------

With the enable switch between the second sink and its Rs2, the disabled
block still hung the sink's channel on the input, 37 to 58 fF (block
testbench, schematic), against about 4 fF of junction that the plan
allows. At 0.45 um the switch also leaked 0.57 nA at fast, 3.0 V and
125 C.

Fix: the switch moved to the drain side, between the input and the sink,
and to 1 um of length. Disabled, the input sees 4.4 fF, and the leakage is
0.12 nA at the same point (row sink_range_off, 1 nA).

66. The acquire bench stopped at node iref after the step back
--------------------------------------------------------------

With fast acquisition on, the acquire bench's steps ran at tt and ss_hot,
but at ss_cold and ff_cold the transient stopped with 'timestep too small'
at node iref about 60 us after the step from 20 uA back to 0, while both
boosts pulled their gates down at 12 mV/us with the TIA outputs leaving
the upper rail (schematic). The same run went through with a 100 ns step
limit in place of 200 ns, and with a truncation tolerance of 1 (as the
startup bench uses), and both read the same lost times (0.08 and 0.06 ms
at ss_cold).

Fix: the steps' transient takes trtol=1, like the power-up's. The same
stop was met at tt just as vo_a fell through the boost's upper trip, with
the boost's buffers of 1 um by 1 um switching its drive in about a
nanosecond; its buffers became 1 um by 4 um, which give edges of some
20 ns.

67. The boost leaked into the gate and drew 7.8 uA
--------------------------------------------------

In its first cut the boost's gate switches were 0.4 and 0.45 um long and
leaked 105 pA at fast transistors, 3.0 V and 125 C (126 pA with the ff
models at 125 C) into a gate that the integrator drives with nA, and the
enabled block drew 7.8 uA (9.2 uA with its drive on), from its 4 uA tail
and its trip references (block testbench, schematic).

Fix: 2 um switches, which leak 3 to 10 pA inside the window; the tail and
the trip references halved to 2 uA, all of one 0.5 uA replica unit, and Rd
doubled to 200 kOhm, which keeps the window at 218 to 359 mV over the
corners. The block draws 4.3 uA (row acq_boost_inside, 100 pA).

68. The boost's Rd strips broke the implant rules
-------------------------------------------------

The two 200 kOhm chains of the boost's pair were first drawn on a 1 um
pitch, and DRC flagged the rppd implant, salicide-block and EXTBlock
layers between strips (pSD.b, EXTB.b, EXTB.c, Sal.b need 0.31 to 0.42 um).

Fix: the strips sit on a 0.86 um pitch, close enough for those layers to
merge into one shape across the chain; kept apart they would need 1.32 um.

69. The acquisition record found no operating point with the boost on
---------------------------------------------------------------------

``make acquisition`` runs benches/acquisition.sp from a direct operating
point in the dark. With fast_acq high that point failed at tt ('timestep
too small' at the initial time point, node iref), because Newton has to
settle the boost's comparators at their trip levels together with the
restore loops. The same run with fast_acq low solved as before.

Fix: the deck reaches the dark point through benches/release.inc, as the
sign-off's benches do, and the project's Python gives ngspice the
project's root (variable ROOT) for the continuation script. The first
such run repeated its release for half an hour: the project's runner
keeps .include lines as they are, where the sign-off writes them out, so
the continuation copied the include of release.inc into the dark pass,
which released again. A control section ahead of that include now ends
the netlist that the continuation copies.

70. The 50 uA sweep jumped to a railed point on the extracted core
------------------------------------------------------------------

With amb_hi high, the ambient and stab benches on the extracted core
(tt) lost the ambient continuation near 48 uA: between two DC steps the
sink gate fell from 1.93 V to 0.04 V and ina rose to 3.9 V, a railed
point that sink_gate_vrep would fail as a figure. The gate's trend up to
the jump matched the schematic, which reaches 1.98 V at 50 uA, so the
circuit has a point there; the step ran out of Newton iterations.

Fix: the continuation sweeps of the ac, ambient, func, noise and stab
benches allow 400 iterations a step (itl2) in place of 100. The ambient
bench then read dev_db 0.087 dB at 50 uA and the stab bench 81.6 to
87.0 deg (TIA) and 87.5 to 88.1 deg (restore) at tt on the extracted core.

71. Second passes fell back to a wrong transient point
------------------------------------------------------

In the first sign-off run with the modes (``make signoff``), three runs
gave no value: ac at tt and ss_cold with amb_hi high and 50 uA ('response
does not fall 3 dB above the reference', Zt of 74 mV/A at 10 Hz), and
stab at ff_cold with fast_acq high and 20 uA ('loop gain never crosses
unity'). In each, the ambient continuation had ended on the right point
(at tt: sink gate 1.989 V, vo_a 1.305 V), but the second pass's operating
point, solved from those node sets after the netlist was loaded again (or
after each trim code's reset in stab), ran out of ngspice's 100 Newton
iterations, failed gmin and source stepping and became a transient
operating point on a wrong branch.

Fix: benches/frontend.inc allows 500 iterations (.option itl1=500), a
card of the netlist, so that it survives the reload and each reset. The
same runs, repeated from their own decks with that card, solved directly
and read Zt of 233 kOhm in band (ac, tt) and 80.3 to 85.9 deg and 88.2 to
88.7 deg (stab, ff_cold).

72. Metal-3 risers of the bias mirror 0.21 um apart over a long run
-------------------------------------------------------------------

The kit's rule M3.e asks 0.24 um between metal-3 lines where one is
0.39 um wide or more and they run side by side for more than 1 um. In
the bias mirror the 0.4 um risers of sout (x = 23.95 um) and sdcr2
(x = 23.34 um) ran 0.21 um apart from y = 33.8 to 48.2 um, once in the
block and once more where the core places it. The block script's own
wiring check tests 0.21 um on metals 2 to 4, and the DRC of the sign-off
run reported no violation, so neither showed it; a run of the kit's
rule outside the sign-off did.

Fix: the sout riser moved to x = 24.0 um, 0.25 um from sdcr2's. A scan,
made with KLayout's Python outside the project's checks, of every drawn
block and the core for metal-1 to metal-5 spacing beside wide lines
(metal 1: 0.22 um beside 0.3 um; metal 2 to 5: 0.24 um beside 0.39 um;
run over 1 um) then found none.
