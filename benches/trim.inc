* ----------------------------------------------------------------------------
* trim.inc: the test-mode sequencer on the DAC and test pins
* ----------------------------------------------------------------------------
* Expects .param hold force_end amp_a amp_b signal_start burst, and the compiled
* sequencer as 'sequencer' in the run folder. The tester's clock, reset and
* start reach the sequencer through input bridges. Its registered outputs
* drive the pins with the 1 ns edges and 1 kOhm of the static benches.

* ---------------------------------------------------------------- tester
* The clock's 50 ns edges cross the bridge's threshold at 0.5 us + k us.
* With 1 ns edges their breakpoints set the run's time steps (failure
* note 48).
vclock  sclock  0 pulse(0 {vddd} 0.475u 50n 50n 450n 1u)
vreset  sreset  0 pwl(0 0 0.3u 0 0.301u {vddd})
vstart  sstart  0 pwl(0 0 1.2u 0 1.201u {vddd} 2.2u {vddd} 2.201u 0)
vramp   sramp   0 0

.param hold_7={floor(hold/128)} hold_6={floor(hold/64)-2*floor(hold/128)}
.param hold_5={floor(hold/32)-2*floor(hold/64)} hold_4={floor(hold/16)-2*floor(hold/32)}
.param hold_3={floor(hold/8)-2*floor(hold/16)} hold_2={floor(hold/4)-2*floor(hold/8)}
.param hold_1={floor(hold/2)-2*floor(hold/4)} hold_0={hold-2*floor(hold/2)}
vhold7  shold7  0 {hold_7*vddd}
vhold6  shold6  0 {hold_6*vddd}
vhold5  shold5  0 {hold_5*vddd}
vhold4  shold4  0 {hold_4*vddd}
vhold3  shold3  0 {hold_3*vddd}
vhold2  shold2  0 {hold_2*vddd}
vhold1  shold1  0 {hold_1*vddd}
vhold0  shold0  0 {hold_0*vddd}

* ---------------------------------------------------------------- sequencer
ainputs [shold7 shold6 shold5 shold4 shold3 shold2 shold1 shold0 sramp sstart sreset sclock]
+ [dhold7 dhold6 dhold5 dhold4 dhold3 dhold2 dhold1 dhold0 dramp dstart dreset dclock] tester_in
.model tester_in adc_bridge in_low={vddd/2} in_high={vddd/2}

asequencer [dhold7 dhold6 dhold5 dhold4 dhold3 dhold2 dhold1 dhold0 dramp dstart dreset dclock]
+ [ddone dsample dsel dcode4 dcode3 dcode2 dcode1 dcode0 dtest] null sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["sequencer"]

aoutputs [ddone dsample dsel dcode4 dcode3 dcode2 dcode1 dcode0 dtest]
+ [done sample qsel qcode4 qcode3 qcode2 qcode1 qcode0 qtest] pins_out
.model pins_out dac_bridge out_low=0 out_high={vddd} t_rise=1n t_fall=1n

* ---------------------------------------------------------------- pins
* The operating point is solved with test_en held high by the bench, where
* the restore loops are parked, and the bench lets go of it at force_end,
* so the sequencer's reset state drops test_en just after t = 0.
vforce  sforce  0 pwl(0 {vddd} {force_end} {vddd} {force_end+1n} 0)
btest   stest   0 v = max(v(qtest), v(sforce))

rtest  stest  test_en   1k
rd4    qcode4 dac_code4 1k
rd3    qcode3 dac_code3 1k
rd2    qcode2 dac_code2 1k
rd1    qcode1 dac_code1 1k
rd0    qcode0 dac_code0 1k
rsel   qsel   dac_sel   1k

* normal modes: fast acquisition and the high-ambient range off
rfast  0      fast_acq  1k
rhigh  0      amb_hi    1k

* ---------------------------------------------------------------- signal
* A burst on input A, then one on input B, each of a whole number of
* periods (the trim procedure sets burst). Each burst is ended by a
* second source in antiphase, which starts a whole number of periods later.
.param signal_hz=100k
isignal_a  vdd ina dc 0 sin(0 {amp_a}  {signal_hz} {signal_start})
istop_a    vdd ina dc 0 sin(0 {-amp_a} {signal_hz} {signal_start+burst})
isignal_b  vdd inb dc 0 sin(0 {amp_b}  {signal_hz} {signal_start+burst})
istop_b    vdd inb dc 0 sin(0 {-amp_b} {signal_hz} {signal_start+2*burst})
