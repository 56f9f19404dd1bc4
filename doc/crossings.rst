onarx block crossings
=====================

Each block's shortest bench is run outside CI at the crossings that the
specification's supply and temperature ranges allow but that the four
sign-off corners leave out. The trim procedure is run at the crossing of
slow transistors and bcs passives, where the plan leaves the least room at
the top of the trim range (review finding R5). Every figure below comes
from the schematic (transistors, kit rppd and cap_cmim, no extracted
layout), and the block benches carry none of the top level's wire loads.

1. Crossings
------------

The sign-off corners are read from the locked limits
(signoff/onarx.limits.toml), and the crossings are listed in
onarx/corners.py. Slow and cold is the sign-off corner ss_cold itself.
Every crossing sets vddd to 1.08 V, the level shifters' weakest drive.
The runs use the corners in the following table.

.. list-table::
   :header-rows: 1

   * - Name
     - Case
     - MOS
     - vdd (V)
     - Temperature (C)
     - rppd, cmim
     - vddd (V)
   * - ss_cold
     - slow and cold
     - ss
     - 3.0
     - -40
     - wcs
     - 1.08
   * - ff_hot_low
     - fast and hot at low supply
     - ff
     - 3.0
     - 125
     - bcs
     - 1.08
   * - ss_hot_bcs
     - slow transistors, low-value passives
     - ss
     - 3.0
     - 125
     - bcs
     - 1.08
   * - ff_cold_wcs
     - fast transistors, high-value passives
     - ff
     - 3.6
     - -40
     - wcs
     - 1.08
   * - sf_cold_high
     - slow NMOS, fast PMOS, high supply
     - sf
     - 3.6
     - -40
     - wcs
     - 1.08

2. Method
---------

All runs are made by one command, which writes build/crossings/summary.txt
(each figure with its budget and verdict) and summary.json::

    make crossings        # python3 -m onarx.bench --crossings

It runs every deck in benches/blocks at each crossing, two ngspice runs at
a time, and then the trim command bench at ss_hot_bcs at 27 C, -40 C and
125 C. It ends non-zero when a run fails or a budgeted figure misses. The
whole set takes about 2 minutes on two cores.

The benches drive each block as follows.

.. list-table::
   :header-rows: 1

   * - Bench
     - Stimulus and load
   * - level_shifter_tb
     - 1.2 V logic edge through 1 kOhm, 20 um gate load on each output
   * - dcr_integrator_tb
     - sense and reference from sources, sink device and Rs at the gate
   * - bias_mirror_tb
     - 10 uA into iref, every output held 1 V below vdd, and a power-up ramp
   * - output_stage_tb
     - differential input at 1.3 V common mode, 0.5 pF on each output
   * - test_dac_tb
     - fed from bias_mirror with 10 uA into iref, codes 0, 1, 4, 28 and 31
       into a source at 1.2 V, each from its own operating point with no
       node sets
   * - tia_half_tb
     - 5 pF photodiode, 0.3 pF load, vref at 1.2 V and the sink gate at
       0.63 V; loop gain from AC on vref, T = H/(1 - H) with H = V(in)/V(vref)

3. Results
----------

3.1 Level shifter
~~~~~~~~~~~~~~~~~

The level shifter switches both ways at every crossing. Its budget is the
project's shifter row (20 ns) and leakage only at rest.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Rise delay (ns)
     - Fall delay (ns)
     - Static current (nA)
     - Budget
   * - ss_cold
     - 0.63
     - 2.48
     - 0.002
     - met
   * - ff_hot_low
     - 0.48
     - 2.92
     - 14.4
     - met
   * - ss_hot_bcs
     - 0.65
     - 3.58
     - 0.52
     - met
   * - ff_cold_wcs
     - 0.47
     - 1.78
     - 0.03
     - met
   * - sf_cold_high
     - 0.58
     - 1.98
     - 0.01
     - met

3.2 DC-restore integrator
~~~~~~~~~~~~~~~~~~~~~~~~~

The budget is a DC gain of 40 dB or more, an output range from 0.5 V to
2.4 V at 3.0 V, and 2 uA. The largest output current sets the slew of the
sink gate after an ambient step (doc/acquisition.rst).

.. list-table::
   :header-rows: 1

   * - Crossing
     - gm_int (nS)
     - DC gain (dB)
     - Output range (V)
     - Current (uA)
     - Largest output current (nA)
     - Budget
   * - ss_cold
     - 103.5
     - 64.1
     - 0.09 to 2.91
     - 1.11
     - 6.4
     - met
   * - ff_hot_low
     - 65.2
     - 59.8
     - 0.16 to 2.85
     - 1.11
     - 5.2
     - met
   * - ss_hot_bcs
     - 63.2
     - 62.4
     - 0.16 to 2.85
     - 1.11
     - 5.1
     - met
   * - ff_cold_wcs
     - 109.3
     - 64.3
     - 0.09 to 3.51
     - 1.11
     - 6.6
     - met
   * - sf_cold_high
     - 108.3
     - 64.4
     - 0.09 to 3.51
     - 1.11
     - 6.6
     - met

3.3 Bias mirror
~~~~~~~~~~~~~~~

The budget is vref at 1.2 V within 0.15 V, a compliance under the 1 V that
the bench leaves across each output, and vref at the end of the power-up
ramp within 5% of the operating point.

.. list-table::
   :header-rows: 1

   * - Crossing
     - vref (V)
     - vref_dcr (V)
     - vrep (V)
     - ib_dac (uA)
     - Compliance (V)
     - Power-up error (%)
     - Budget
   * - ss_cold
     - 1.307
     - 1.416
     - 0.747
     - 0.800
     - 0.44
     - 0.001
     - met
   * - ff_hot_low
     - 1.103
     - 1.195
     - 0.494
     - 0.800
     - 0.43
     - 0.0002
     - met
   * - ss_hot_bcs
     - 1.103
     - 1.194
     - 0.585
     - 0.800
     - 0.43
     - 0.0002
     - met
   * - ff_cold_wcs
     - 1.308
     - 1.417
     - 0.653
     - 0.800
     - 0.44
     - 0.001
     - met
   * - sf_cold_high
     - 1.308
     - 1.417
     - 0.724
     - 0.800
     - 0.44
     - 0.001
     - met

3.4 Output stage
~~~~~~~~~~~~~~~~

The budget is a pole at 8 MHz or more into 0.5 pF and positive tail
headroom with both inputs at 1.45 V. The gain falls about 6% from the cold
crossings to the hot ones. The trim at ss_hot_bcs still lands inside its
rows at 125 C (section 4).

.. list-table::
   :header-rows: 1

   * - Crossing
     - Ad
     - Pole (MHz)
     - Tail headroom (V)
     - Current (uA)
     - Budget
   * - ss_cold
     - 2.048
     - 23.3
     - 0.67
     - 220
     - met
   * - ff_hot_low
     - 1.929
     - 27.3
     - 0.93
     - 221
     - met
   * - ss_hot_bcs
     - 1.924
     - 27.7
     - 0.80
     - 220
     - met
   * - ff_cold_wcs
     - 2.051
     - 23.0
     - 1.41
     - 221
     - met
   * - sf_cold_high
     - 2.050
     - 23.1
     - 1.37
     - 221
     - met

Note that the stage draws about 220 uA at every crossing (and at tt)
against the plan's 200 uA. Power stays far under its limit.

3.5 Test DAC
~~~~~~~~~~~~

The budget is the specification's 1% on full scale and the plan's 0.5% on
the step from code 4 to code 28. Every code reached its operating point
without node sets. The figures come from the run with the unit clamps in
place (failure note 23); before them the full-scale error at ss_hot_bcs
read 0.039%.

.. list-table::
   :header-rows: 1

   * - Crossing
     - LSB (nA)
     - Full scale (nA)
     - Full-scale error (%)
     - Step error (%)
     - Budget
   * - ss_cold
     - 16.0
     - 495.9
     - 0.021
     - 0.021
     - met
   * - ff_hot_low
     - 16.0
     - 496.3
     - 0.052
     - 0.010
     - met
   * - ss_hot_bcs
     - 16.0
     - 496.2
     - 0.038
     - 0.003
     - met
   * - ff_cold_wcs
     - 16.0
     - 496.0
     - 0.007
     - 0.007
     - met
   * - sf_cold_high
     - 16.0
     - 496.0
     - 0.009
     - 0.009
     - met

3.6 Transimpedance half
~~~~~~~~~~~~~~~~~~~~~~~

Transimpedance, bandwidth and peaking are taken at trim code 15, and the
phase margin at codes 0 and 15. The budget is the specification's 1.5 MHz
and the 60 deg that finding R12 asks of the schematic at every corner and
crossing. The specification's own limit is 50 deg.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Zt (kOhm)
     - Bandwidth (MHz)
     - Peaking (dB)
     - PM code 0 (deg)
     - PM code 15 (deg)
     - Budget
   * - ss_cold
     - 124.2
     - 1.86
     - 0.00
     - 93.6
     - 98.7
     - met
   * - ff_hot_low
     - 104.7
     - 2.85
     - 0.03
     - 67.7
     - 73.8
     - met
   * - ss_hot_bcs
     - 104.7
     - 2.84
     - 0.06
     - 67.1
     - 72.7
     - met
   * - ff_cold_wcs
     - 124.2
     - 1.85
     - 0.00
     - 95.1
     - 100.6
     - met
   * - sf_cold_high
     - 124.2
     - 1.86
     - 0.00
     - 94.7
     - 100.0
     - met

The first run of this table, on the half with a 2 kOhm nulling resistor
and a 1.45 pF Miller capacitor, read 52.7 deg at ss_hot_bcs and 53.1 deg
at ff_hot_low (code 0). The margin is lowest with bcs passives at 125 C,
where Rf and Cf are small, so the feedback zero sits high, and the hot
input pair gives the least GBW. No sign-off corner has both. The nulling
resistor was raised to 10 kOhm, which puts a left-half-plane zero near
15 MHz and adds phase at the loop crossing, and Cc went down to 1.15 pF.
The table above is from that circuit. The whole-front-end bandwidth at
ss_hot and code 15 (row bandwidth) went from 2.03 to 1.87 MHz on the
schematic (``signoff sim signoff/onarx.toml ac --corner ss_hot``).

4. Trim with slow transistors and bcs passives
----------------------------------------------

The trim command bench (``python3 -m onarx.trim``) was given a header for
ss_hot_bcs and a netlist that includes the six blocks, and was run at the
temperatures of the two trimmed-gain rows. Both halves read alike because
the run has no mismatch.

.. list-table::
   :header-rows: 1

   * - Temperature (C)
     - Zt at code 8 (kOhm)
     - Code picked
     - Zt after trim (kOhm)
     - Limit (kOhm)
     - Result
   * - 27
     - 182.2
     - 14
     - 200.8
     - 196 to 204
     - met
   * - 125
     - 182.2
     - 14
     - 198.8
     - 192 to 208
     - met
   * - -40
     - no value
     - no value
     - no value
     - 192 to 208
     - failed

At 27 C the trim picks code 14, so one code of range is left above this
crossing. At -40 C the test-mode points at 27 C converge, but the
test-mode operating point at -40 C, from which the transient that leaves
test mode starts, fails gmin and source stepping, and the trim procedure
refuses the transient fall-back. The sign-off benches reach their dark
points from a converged test-mode point (failure note 24), which does not
help here, where the test-mode point is the one that fails. The trim
through the sequencer is to give each temperature a point of its own.

5. Open items
-------------

The following case does not run.

.. list-table::
   :header-rows: 1

   * - Case
     - Figure
     - Status
   * - trim at ss_hot_bcs and -40 C
     - no value
     - test-mode operating point at -40 C fails gmin and source
       stepping
