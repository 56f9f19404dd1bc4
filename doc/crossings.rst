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
onarx.crossings_doc``.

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

.. generated crossings end
