onarx block crossings
=====================

Each block's shortest bench is run outside CI at the crossings that the
specification's supply and temperature ranges allow but that the four
sign-off corners leave out. The trim procedure is run at both crossings
of transistors and passives, slow transistors with bcs passives and fast
transistors with wcs passives, where the trim range has the least room at
its ends (review findings R5 and R20), at -40, 27 and 125 C with 8
mismatch samples each. Every figure below comes from the schematic
(transistors, kit rppd and cap_cmim, no extracted layout). The block
benches carry none of the top level's wire loads, and the trim runs carry
them as circuits/onarx.sp gives them.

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

    make crossings        # python3 -m onarx.bench --crossings --out build/crossings

It runs every deck in benches/blocks at each crossing, and then the trim
command bench (``python3 -m onarx.trim``) at ss_hot_bcs and ff_cold_wcs,
at 27, -40 and 125 C, with mismatch seeds 1 to 8. Each trim run picks its
codes at 27 C through the test-mode sequence and then reads Zt in normal
mode at its own temperature. Its header carries the simulator options of
signoff/onarx.toml, as the sign-off's does (failure note 37). The command
ends non-zero when a run fails or a budgeted figure misses. The tables of
section 3 are written from summary.json by ``python3 -m
onarx.crossings_doc``. They come from ``python3 -m onarx.bench --crossings
--jobs 8`` on the trim bench of the final CI run of issue 12 (50 ns clock
edges, a relative tolerance of 1e-3 in the trim's runs, three-period
bursts; failure notes 45 and 48), which took 12 minutes on 8 cores and
ended non-zero on the 21 missed headroom figures of section 5.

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

Each table gives the budgeted figures of one bench at each crossing, with
the budget in the column head. The trim table gives, for each crossing and
temperature, how many of the 8 samples gave a value, the codes picked,
the range of Zt after trim over both halves and every sample, the fewest
codes left at the nearer end of the trim range (row trim_headroom, 1 or
more) and the largest sink gate offset from vrep 0.5 us after test mode
(row trim_return_gate, 50 mV or less).

.. generated crossings begin

**bias_mirror_tb**

.. list-table::
   :header-rows: 1

   * - Crossing
     - vref_v (1.05 to 1.35)
     - vref_dcr_v (no budget)
     - vrep_v (no budget)
     - ib_dac_ua (no budget)
     - compliance_v (<= 1)
     - vref_up_err_pct (<= 5)
     - Verdict
   * - ss_cold
     - 1.307
     - 1.416
     - 0.7467
     - 0.7998
     - 0.4399
     - 0.0002296
     - met
   * - sf_cold_high
     - 1.308
     - 1.417
     - 0.724
     - 0.7999
     - 0.4395
     - 0.0003058
     - met
   * - ff_hot_low
     - 1.103
     - 1.195
     - 0.4944
     - 0.7999
     - 0.4274
     - 0.0001813
     - met
   * - ss_hot_bcs
     - 1.103
     - 1.194
     - 0.5851
     - 0.7999
     - 0.4296
     - 0.0002721
     - met
   * - ff_cold_wcs
     - 1.308
     - 1.417
     - 0.6533
     - 0.7999
     - 0.4383
     - 7.643e-05
     - met

**dcr_integrator_tb**

.. list-table::
   :header-rows: 1

   * - Crossing
     - gm_int_ns (no budget)
     - dc_gain_db (>= 40)
     - out_low_v (<= 0.5)
     - out_high_v (>= 2.4)
     - i_total_ua (<= 2)
     - i_source_na (no budget)
     - i_sink_na (no budget)
     - park_err_mv (no budget)
     - Verdict
   * - ss_cold
     - 103.5
     - 64.11
     - 0.09488
     - 2.913
     - 1.107
     - 6.384
     - 6.197
     - 1.513e-08
     - met
   * - sf_cold_high
     - 108.3
     - 64.37
     - 0.09458
     - 3.512
     - 1.107
     - 6.58
     - 6.268
     - 1.982e-07
     - met
   * - ff_hot_low
     - 65.22
     - 59.83
     - 0.1585
     - 2.852
     - 1.107
     - 5.248
     - 4.992
     - 0.0001875
     - met
   * - ss_hot_bcs
     - 63.22
     - 62.41
     - 0.1565
     - 2.852
     - 1.107
     - 5.132
     - 4.915
     - 6.8e-05
     - met
   * - ff_cold_wcs
     - 109.3
     - 64.31
     - 0.0944
     - 3.512
     - 1.107
     - 6.611
     - 6.29
     - 1.112e-06
     - met

**level_shifter_tb**

.. list-table::
   :header-rows: 1

   * - Crossing
     - delay_rise_ns (<= 20)
     - delay_fall_ns (<= 20)
     - ileak_na (<= 100)
     - Verdict
   * - ss_cold
     - 0.6266
     - 2.479
     - 0.002317
     - met
   * - sf_cold_high
     - 0.5813
     - 1.978
     - 0.01418
     - met
   * - ff_hot_low
     - 0.4805
     - 2.919
     - 14.39
     - met
   * - ss_hot_bcs
     - 0.6504
     - 3.577
     - 0.5177
     - met
   * - ff_cold_wcs
     - 0.4684
     - 1.777
     - 0.03169
     - met

**output_stage_tb**

.. list-table::
   :header-rows: 1

   * - Crossing
     - ad_dc (no budget)
     - pole_mhz (>= 8)
     - tail_margin_v (>= 0)
     - i_total_ua (no budget)
     - Verdict
   * - ss_cold
     - 2.058
     - 23.42
     - 0.6697
     - 220
     - met
   * - sf_cold_high
     - 2.06
     - 23.15
     - 1.373
     - 220.8
     - met
   * - ff_hot_low
     - 1.938
     - 27.41
     - 0.9309
     - 220.7
     - met
   * - ss_hot_bcs
     - 1.933
     - 27.79
     - 0.7956
     - 220.4
     - met
   * - ff_cold_wcs
     - 2.061
     - 23.06
     - 1.408
     - 220.9
     - met

**test_dac_tb**

.. list-table::
   :header-rows: 1

   * - Crossing
     - lsb_na (no budget)
     - fs_na (no budget)
     - fs_err_pct (<= 1)
     - step_err_pct (<= 0.5)
     - Verdict
   * - ss_cold
     - 16
     - 495.9
     - 0.02143
     - 0.02143
     - met
   * - sf_cold_high
     - 16
     - 496
     - 0.009321
     - 0.009401
     - met
   * - ff_hot_low
     - 16
     - 496.3
     - 0.0521
     - 0.009531
     - met
   * - ss_hot_bcs
     - 16
     - 496.2
     - 0.03808
     - 0.002812
     - met
   * - ff_cold_wcs
     - 16
     - 496
     - 0.007
     - 0.007135
     - met

**tia_half_tb**

.. list-table::
   :header-rows: 1

   * - Crossing
     - zt_kohm (no budget)
     - bw_mhz (>= 1.5)
     - peaking_db (no budget)
     - pm_code0_deg (>= 60)
     - pm_code15_deg (>= 60)
     - Verdict
   * - ss_cold
     - 124.2
     - 1.862
     - 8.395e-05
     - 93.74
     - 98.91
     - met
   * - sf_cold_high
     - 124.2
     - 1.856
     - 9.095e-05
     - 94.86
     - 100.2
     - met
   * - ff_hot_low
     - 104.7
     - 2.845
     - 0.03469
     - 67.73
     - 73.82
     - met
   * - ss_hot_bcs
     - 104.7
     - 2.84
     - 0.05962
     - 67.15
     - 72.67
     - met
   * - ff_cold_wcs
     - 124.2
     - 1.852
     - 9.095e-05
     - 95.27
     - 100.8
     - met

**trim**

.. list-table::
   :header-rows: 1

   * - Crossing
     - Temperature (C)
     - Runs with a value
     - Codes picked
     - Zt after trim (kOhm)
     - Fewest codes left
     - Largest gate offset (mV)
     - Verdict
   * - ff_cold_wcs
     - 27
     - 8 of 8
     - 0, 1
     - 198.3 to 202.6
     - 0
     - 1.791
     - missed
   * - ff_cold_wcs
     - -40
     - 8 of 8
     - 0, 1
     - 199.7 to 204
     - 0
     - 1.695
     - missed
   * - ff_cold_wcs
     - 125
     - 8 of 8
     - 0, 1
     - 197.3 to 201.5
     - 0
     - 1.994
     - missed
   * - ss_hot_bcs
     - 27
     - 8 of 8
     - 13
     - 198.9 to 199.6
     - 2
     - 1.392
     - met
   * - ss_hot_bcs
     - -40
     - 8 of 8
     - 13
     - 201 to 201.7
     - 2
     - 1.319
     - met
   * - ss_hot_bcs
     - 125
     - 8 of 8
     - 13
     - 196.8 to 197.5
     - 2
     - 1.505
     - met

.. generated crossings end

4. Trim at the transistor and passive crossings
-----------------------------------------------

Every trim run of the table above gave a value, including slow
transistors with bcs passives at -40 C, which failed at the operating
point before the trim went through the sequencer and, with mismatch, until
the crossing header took the sign-off's simulator options (failure note
37). Zt after trim stays inside 196 to 204 kOhm at 27 C and 192 to
208 kOhm at -40 and 125 C in every sample, and every sink gate is within
2 mV of vrep after test mode.

The trim range is not centred on the two crossings. With slow transistors
and bcs passives every sample picks code 13, two codes from the top. With
fast transistors and wcs passives the samples pick codes 0 and 1, and in
four of the eight samples a half picks code 0, so no code is left below
it and the budget of one code (row trim_headroom, held at the sign-off
corners, where ss_hot keeps one code) is missed at this crossing. The
drawn output stage's unit resistors raised Ad by 0.49 % (2.0013 to
2.0110 at tt), which moved every pick down by about 0.3 code (failure
note 42).

5. Open items
-------------

The following case misses its budget.

.. list-table::
   :header-rows: 1

   * - Case
     - Figure
     - Status
   * - trim at ff_cold_wcs, 8 samples, -40, 27 and 125 C
     - fewest codes left 0 in 4 of 8 samples (budget 1)
     - open: the range sits about half a code low; lowering Ad by about
       1 % (the output stage's unit ratio or its bias) or a wider trim
       range would centre it
