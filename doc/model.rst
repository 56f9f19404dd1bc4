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
tia_half and the schematic of every other block).

.. list-table::
   :header-rows: 1

   * - Run
     - Circuit
     - Parameters
   * - core, AC
     - both halves with their parked integrators, the output stage, the idle DAC and the top level's wire loads on the core's nets, at trim codes 0, 8 and 15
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
     - 10 %
   * - hp_err_pct
     - high-pass corner of Vod, trim code 15, 0 and 20 uA (2 values)
     - model_highpass
     - 25 %

.. generated agreement begin

.. generated agreement end

3. Acquisition after ambient steps
----------------------------------

``make model-acquisition`` fits the model at tt and ss_hot from the
schematic of every block, runs the ambient steps of benches/acquisition.sp
on the compiled model (0 to 20 uA on both inputs at 0.2 ms, back at
8.2 ms, 200 nA pp at 100 kHz into ina, trim code 8) and reads the lost time
as onarx.acquisition defines it. It also gives the time that the sink gate
of half A needs to come within 10 mV of its final level.

.. generated acquisition begin

.. generated acquisition end

4. Gain spread before trim
--------------------------

``make gain-spread`` fits the model at each sign-off corner's process,
supply and passives, at -40, 27 and 125 C, from the schematic of every
block, and reads Zt of each half at 100 kHz in the dark at every trim code
with the compiled model. The spread is (max - min) over the median of the
runs' values at each code.

.. generated spread begin

.. generated spread end
