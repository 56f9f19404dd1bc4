onarx Verilog-A model
=====================

model/onarx.va is a behavioural model of the whole front end, compiled with
OpenVAF. The model bench (``python3 -m onarx.model``, bench ``model`` of
signoff/onarx.toml) fits every parameter at the run's corner from block runs
of its own, and then holds the compiled model against the whole front end
on transistors at points that the fit never used.

1. Model
--------

Each half is a two-pole op-amp with one zero, A(s) = A0 (1 + s tz) / ((1 +
s/p1)(1 + s/p2)), whose output is clipped softly at its fitted saturation
levels. Rf follows the trim code (a base resistance, each segment left in
or its switch), and Cf and Cin follow the code by a step for each unit left
in and each switch turned on. The sink current is exponential below its
dark gate voltage, a cubic from the dark point to the lit point (20 uA of
ambient) that meets the current and the slope at both, and straight beyond
the lit point. The DC-restore integrator drives the sink gate with gm_int
(vo_dark - vo), clipped by a tanh at its fitted slew currents, into C_int
and the OTA's output conductance g_out. In test mode the gate is tied to
the park level through the park switch. The output stage is a signed gain
Ad with one pole, and the test DAC gives code x LSB x (1 + error) into the
selected input. The sink gates are pins of the model, so that a deck can
read them.

The parameters come from the block runs listed below, all at the run's
corner and on the netlists that the sign-off simulates (the extracted
tia_half, dcr_integrator and output_stage and the schematic of every other
block).

.. list-table::
   :header-rows: 1

   * - Run
     - Circuit
     - Parameters
   * - core, AC
     - both halves with their parked integrators, the output stage and the idle DAC, each block's extraction, at trim codes 0, 8 and 15 (the core's wiring between blocks is not in this deck)
     - A0, p1, p2, tz; Rf law; Cf and Cin with their code steps; Ad and its pole; park conductance
   * - core, DC
     - each sink gate swept, dark and with 20 uA on the input, code 8
     - dark and lit gate voltages, currents and slopes; op-amp saturation levels
   * - integrator, AC
     - each integrator with its gate held at the replica level
     - gm_int, g_out, C_int, offset
   * - slew, transient
     - each integrator released from park with its input 0.3 V off
     - slew currents up and down
   * - dac, DC
     - the test DAC at codes 4 and 28 into each input
     - DAC step error

The three codes of the core runs and the dark point of the sink are fit
points only. Codes 0 and 15 also give the TIA loop phase margin of the
fitted parameters (model.tia_pm_deg).

2. Agreement with the transistors
---------------------------------

The bench runs the compiled model and the whole front end on transistors
in one harness, that of the ac bench (photodiode model of 5 pF, AC current
into the input, Vod read across the 0.5 pF loads). The transistor run
reaches its dark point by the release from test mode and its lit point by
a DC sweep of the ambient from there, both at trim code 15 (benches/ac.sp),
and solves the other codes of each pass in the same ngspice session after
alterparam and reset. Every TIA output is checked against vref_dcr at
every point, and the model's inputs and output common mode against their
own levels, so a point off its branch fails. The points and the figures
are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Figure
     - Points
     - Row
     - Limit
   * - zt_err_pct
     - Zt of each half at 100 kHz, trim codes 3 and 12, 0 and 20 uA of ambient on each input (8 values)
     - model_agreement
     - 3 %
   * - bw_err_pct
     - -3 dB bandwidth of Vod, trim code 15, 0 and 20 uA (2 values)
     - model_bandwidth
     - 3 %
   * - hp_err_pct
     - high-pass corner of Vod, trim code 15, 0 and 20 uA (2 values)
     - model_highpass
     - 10 %

The figures below were printed by the model bench in the sign-off run
inside the final .ci/run of the work that drew the integrator and the
output stage, on the netlists of that sign-off (the extracted tia_half,
dcr_integrator and output_stage and the schematic of every other block),
before the core was assembled; they were not rerun on the extracted core.
The datasheet's model section lists every figure of the latest sign-off
run, on the extracted core. Zt is that of half A at 100 kHz, model
against transistors, and half B reads the same to the digits given.
Zt at each point is listed in the following table.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 3, 0 uA (kOhm)
     - Code 12, 0 uA (kOhm)
     - Code 3, 20 uA (kOhm)
     - Code 12, 20 uA (kOhm)
     - Worst zt_err_pct
   * - tt
     - 188.4 / 188.8
     - 219.2 / 219.7
     - 188.5 / 189.5
     - 219.3 / 220.6
     - 1.05
   * - ss_hot
     - 207.9 / 208.1
     - 241.8 / 242.0
     - 207.9 / 208.5
     - 241.9 / 242.6
     - 0.73
   * - ss_cold
     - 210.0 / 210.7
     - 244.3 / 245.1
     - 210.1 / 211.4
     - 244.4 / 246.2
     - 1.10
   * - ff_cold
     - 169.8 / 170.5
     - 197.6 / 198.4
     - 169.9 / 171.3
     - 197.7 / 199.6
     - 1.43

The band at trim code 15 is given in the following table, model against transistors.

.. list-table::
   :header-rows: 1

   * - Corner
     - Bandwidth, 0 uA (MHz)
     - Bandwidth, 20 uA (MHz)
     - bw_err_pct
     - High-pass, 0 uA (kHz)
     - High-pass, 20 uA (kHz)
     - hp_err_pct
   * - tt
     - 2.307 / 2.317
     - 2.307 / 2.302
     - 0.42 / 0.20
     - 0.795 / 0.835
     - 1.984 / 1.970
     - 4.88 / 0.73
   * - ss_hot
     - 1.862 / 1.874
     - 1.861 / 1.865
     - 0.66 / 0.22
     - 0.487 / 0.509
     - 1.292 / 1.276
     - 4.42 / 1.26
   * - ss_cold
     - 1.859 / 1.864
     - 1.859 / 1.848
     - 0.23 / 0.57
     - 1.001 / 1.060
     - 2.263 / 2.265
     - 5.60 / 0.09
   * - ff_cold
     - 2.902 / 2.909
     - 2.902 / 2.884
     - 0.22 / 0.65
     - 1.191 / 1.256
     - 2.884 / 2.880
     - 5.20 / 0.11

The model's Zt does not move with the ambient, while that of the
transistors rises by 0.2 to 0.7 % from 0 to 20 uA at every code and corner,
so the points at 20 uA carry the largest errors (1.4 % at most). The cause
on the transistor side has not been found. The model's high-pass corner in
the dark is 4 to 6 % low at every corner. At code 15 the dark sink current
is about 0.88 uA against the 0.99 uA of code 8, where the sink law was
fitted, and the model's exponential branch below the dark point lowers the
sink's transconductance in proportion to its current, faster than the
degenerated transistor does. With 20 uA the corner agrees within 1.3 %.

The rows of the model's band hold the bandwidth to 3 % and the high-pass
corner to 10 %, because the band agrees within 0.7 % and the corner within
5.6 % at every corner. With the deliberate test patch
tests/faults/model_second_pole.patch (the op-amp's second pole of each half
at a third of its fitted value) the model's bandwidth is 5.3 to 5.9 % off
the transistors' at tt, which the 3 % row catches (fault
model_second_pole). A 10 % row would pass it.

The bench runs its three core decks (one for each fit code, each solving
its operating point once and handing it to its AC runs as node sets), the
sink sweeps and the transistor run of the front end at once, each ngspice
single-threaded in its own folder. Alone at tt it took 3.3 minutes (the
front end 2.4 minutes of it); in the CI run, eight runs at a time, about
6 minutes a corner.

3. Acquisition after ambient steps
----------------------------------

``make model-acquisition`` fits the model at tt and ss_hot on the
sign-off's netlists (the drawn blocks as ``signoff extract`` writes them,
the schematic of every other block), runs the ambient steps of benches/acquisition.sp
on the compiled model (0 to 20 uA on both inputs at 0.2 ms, back at
8.2 ms, 200 nA pp at 100 kHz into ina, trim code 8) and reads the lost time
as onarx.acquisition defines it. It also gives the time that the sink gate
of half A needs to come within 10 mV of its final level.

.. generated acquisition begin

Model, fitted from the extracted bias_mirror, tia_half, dcr_integrator, output_stage, test_dac, level_shifter, acq_boost, sink_range and the schematic of every other block: ``python3 -m onarx.model_record acquisition --corner tt --corner ss_hot``.

.. list-table::
   :header-rows: 1

   * - Corner
     - fast_acq
     - Lost after 0 to 20 uA (ms)
     - Lost after 20 uA to 0 (ms)
     - Gate within 10 mV, up (ms)
     - Gate within 10 mV, down (ms)
     - Gate, dark to lit (V)
     - Fitted slew up (V/ms)
     - Amplitude dark / 20 uA (mV)
   * - tt
     - low
     - 1.58
     - 0.42
     - 2.71
     - 3.02
     - 0.640 to 1.561
     - 0.345
     - 20.54 / 20.54
   * - tt
     - high
     - 0.08
     - 0.04
     - 0.37
     - 0.88
     - 0.640 to 1.561
     - 13.890
     - 20.54 / 20.54
   * - ss_hot
     - low
     - 2.02
     - 1.44
     - 3.59
     - 4.15
     - 0.589 to 1.666
     - 0.311
     - 22.66 / 22.67
   * - ss_hot
     - high
     - 0.10
     - 0.06
     - 0.56
     - 1.34
     - 0.589 to 1.666
     - 12.344
     - 22.66 / 22.67

.. generated acquisition end

The transistor figures of the same steps, from ``make acquisition``
(the acquisition note, section 3, schematic of every block), are listed in
the following table beside the model's.

.. list-table::
   :header-rows: 1

   * - Corner
     - fast_acq
     - Lost after 0 to 20 uA, model / transistors (ms)
     - Lost after 20 uA to 0, model / transistors (ms)
   * - tt
     - low
     - 1.58 / 1.81
     - 0.42 / 0.97
   * - tt
     - high
     - 0.08 / 0.06
     - 0.04 / 0.03
   * - ss_hot
     - low
     - 2.02 / 2.53
     - 1.44 / 2.10
   * - ss_hot
     - high
     - 0.10 / 0.09
     - 0.06 / 0.08

With fast_acq low the gate takes 2.71 and 3.59 ms to come within 10 mV on
the model, against about 2.7 and 3.5 ms on transistors, from 0.64 to
1.56 V (tt) and 0.59 to 1.66 V (ss_hot). With fast_acq high the model's
boost (its fitted currents and trip points) gives the output back within
0.02 ms of the transistors.

The sink gate moves as on transistors: the model's gate levels agree
within 10 mV and its fitted slew (0.346 and 0.311 V/ms) with the
transistors' 0.35 and 0.31 V/ms, so the gate settles within 0.1 ms of the
transistor figure. The lost time differs. The model gives the output back
0.2 to 0.5 ms early after the step up and 0.6 ms early after the step
down. The model's op-amp is a clipped linear stage with no slewing or
saturation recovery of its own, which is the likely cause; the difference
was not examined further. The transistor figures stand for the datasheet:
1.81 and 0.97 ms at tt, 2.53 and 2.10 ms at ss_hot with fast_acq low.

4. Gain spread before trim
--------------------------

``make gain-spread`` fits the model at each sign-off corner's process,
supply and passives, at -40, 27 and 125 C, on the same netlists, and reads Zt of each half at 100 kHz in the dark at every trim code
with the compiled model. The spread is (max - min) over the median of the
runs' values at each code.

.. generated spread begin

Model, fitted from the extracted tia_half, dcr_integrator, output_stage and the schematic of every other block: ``python3 -m onarx.model_record spread``.

.. list-table::
   :header-rows: 1

   * - Code
     - Min (kOhm)
     - Median (kOhm)
     - Max (kOhm)
     - Spread (%)
   * - 0
     - 157.8
     - 188.3
     - 198.8
     - 21.8
   * - 1
     - 160.7
     - 191.8
     - 202.5
     - 21.8
   * - 2
     - 163.8
     - 195.4
     - 206.3
     - 21.8
   * - 3
     - 166.7
     - 198.9
     - 210.0
     - 21.8
   * - 4
     - 169.8
     - 202.6
     - 213.9
     - 21.8
   * - 5
     - 172.8
     - 206.1
     - 217.6
     - 21.8
   * - 6
     - 175.8
     - 209.7
     - 221.5
     - 21.8
   * - 7
     - 178.7
     - 213.2
     - 225.2
     - 21.8
   * - 8
     - 181.9
     - 217.0
     - 229.2
     - 21.8
   * - 9
     - 184.9
     - 220.5
     - 232.9
     - 21.8
   * - 10
     - 187.9
     - 224.1
     - 236.7
     - 21.8
   * - 11
     - 190.9
     - 227.6
     - 240.4
     - 21.8
   * - 12
     - 194.0
     - 231.3
     - 244.3
     - 21.8
   * - 13
     - 196.9
     - 234.8
     - 248.0
     - 21.8
   * - 14
     - 199.9
     - 238.4
     - 251.8
     - 21.8
   * - 15
     - 202.9
     - 241.9
     - 255.5
     - 21.8

.. list-table::
   :header-rows: 1

   * - Run
     - Code 8, A (kOhm)
     - Code 8, B (kOhm)
     - Code 0, A (kOhm)
     - Code 15, A (kOhm)
   * - tt -40 C
     - 207.1
     - 207.1
     - 179.6
     - 231.1
   * - tt 27 C
     - 205.6
     - 205.6
     - 178.3
     - 229.3
   * - tt 125 C
     - 204.3
     - 204.3
     - 177.2
     - 227.7
   * - ss_hot -40 C
     - 229.2
     - 229.2
     - 198.8
     - 255.5
   * - ss_hot 27 C
     - 227.8
     - 227.8
     - 197.7
     - 253.9
   * - ss_hot 125 C
     - 226.9
     - 226.9
     - 196.9
     - 252.7
   * - ss_cold -40 C
     - 229.2
     - 229.2
     - 198.8
     - 255.5
   * - ss_cold 27 C
     - 227.8
     - 227.8
     - 197.7
     - 253.9
   * - ss_cold 125 C
     - 226.9
     - 226.9
     - 196.9
     - 252.7
   * - ff_cold -40 C
     - 185.3
     - 185.3
     - 160.7
     - 206.8
   * - ff_cold 27 C
     - 183.6
     - 183.6
     - 159.2
     - 204.9
   * - ff_cold 125 C
     - 181.9
     - 181.9
     - 157.8
     - 202.9

.. generated spread end

ss_hot and ss_cold differ only in temperature, so at one temperature they
are the same case and read the same. At 27 C the model spans 183.6 kOhm
(ff_cold) to 227.8 kOhm (ss) at code 8, and the transistors of the
datasheet's spread before trim (code 8, 27 C, test mode, trim bench of the
sign-off run) span 183.5 to 227.6 kOhm, within 0.1 % of the model at both
ends. From -40 C to 125 C the model's Zt falls by 0.9 to 1.1 % at ss,
1.3 to 1.5 % at tt and 1.8 to 1.9 % at ff_cold, over every code. Code 15
lifts the lowest case (ff_cold at 125 C) to 202.9 kOhm and code 0 brings
the highest (ss at -40 C) to 198.8 kOhm, so every case can reach
200 kOhm inside the trim range. These figures were read from the record's
run folders (build/model_record/spread) of the run above.
