# onarx

onarx is a differential photodiode receiver front end on IHP SG13G2, built
as IP for the optical data input of an automotive visible-light receiver.
Its trimmed differential transimpedance is 200 kOhm over 1.5 MHz or more.
An integrator DC-restore loop at each input removes up to 20 uA of ambient
photocurrent before it reaches the feedback resistor, and a built-in test
DAC lets a tester trim the gain in the dark. Two mode pins add a fast
acquisition, which brings the output back within 0.2 ms of an ambient
step or a power-up in sunlight, and a high-ambient range of 50 uA per
input (doc/datasheet.rst, section 8).

Every block is hand-written SPICE on the kit's high-voltage devices, rppd
resistors and MIM capacitors, sized from gm/ID tables that `onarx.gmid`
builds from ngspice sweeps (doc/gmid.png).

## 1 Block diagram

```
            vdd (photodiode cathodes)
 PD A 5 pF --ina--+----------------+
                  |  +--Rf(trim_a)--+        +--------------+
 test_dac --------+  |     Cf       |        |              +-- outp
                  +--+- tia_half A  +--vo_a->| output_stage |
        sink <----+  |+             |    |   |   Ad = 2     +-- outn
     (in tia_half)   +----vref------+    | +>|              |
          ^ gate_a                       | | +--------------+
          +--- dcr_integrator A <--------+ |
          +--- acq_boost A (fast_acq) <--+ |
 sink_range A (amb_hi) on ina, gate_a      |
 PD B, tia_half B and dcr_integrator B ----+ (mirror image)
 bias_mirror (iref 10 uA) -> vref, vref_dcr, vrep and bias currents
 level_shifter x17 -> trim_a, trim_b, dac_code, dac_sel, test_en, fast_acq, amb_hi at vdd
```

Vod = V(outp) - V(outn) = +Zt (I(ina) - I(inb)), with photocurrent flowing
into the input pins. The blocks are in circuits/, one subcircuit a file.
circuits/onarx_core.sp is the drawn core, whose loop-closing nets are
separate pins, and circuits/onarx.sp is the top level that ties them.

## 2 Pins

The top subcircuit `onarx` has the pins listed below.

| Pin | Level | Function |
|---|---|---|
| vdd | 3.0 to 3.6 V | analog supply |
| vddd | 1.08 to 1.32 V | logic side of the level shifters |
| vss | 0 V | ground |
| ina, inb | about 1.2 V | photodiode anodes, 0 to 20 uA ambient |
| outp, outn | about 1 V | differential output, 0.5 pF load each |
| iref | | 10 uA reference current into the pin |
| trim_a3..0, trim_b3..0 | vddd | feedback trim of each half, 8 is nominal |
| dac_code4..0 | vddd | test current in 16 nA steps |
| dac_sel | vddd | 0 steers the test current into ina, 1 into inb |
| test_en | vddd | 1 enables the DAC and parks both DC-restore loops |
| fast_acq | vddd | 1 selects fast acquisition: a windowed boost restores each loop after an ambient step |
| amb_hi | vddd | 1 selects the high-ambient range: a second sink at each input, 0 to 50 uA |

The drawn core onarx_core, whose GDS and LEF abstract are built, has
these pins and seven more, which keep each loop's closing nets apart for
the stability bench: vref (from the bias mirror), vref_a and vref_b (each
half's op-amp reference), gate_a and gate_b (each integrator's output)
and gate_sink_a and gate_sink_b (each half's sink gate). The top level
onarx ties vref, vref_a and vref_b together and each gate to its sink
gate; the seven pins leave side by side at the core's bottom edge
(doc/layout.rst, section 9.2).

## 3 Results

The table below gives each row of the specification and of the project's
own configuration, as the worst value over that row's runs at the typical
corner (tt, 3.3 V, 27 C) and over every sign-off corner, with the run
where the latter was read. Every figure comes from one run of `signoff
run -j 8 signoff/onarx.toml` within `.ci/run` on a fresh clone of commit
07340c7 (SIGNOFF PASS, spec 47 of 47 in 1438 s, faults 6 of 6 caught in
235 s, the whole of `.ci/run` 28 minutes 52 s on 8 cores), with the GDS
and extraction that `make build` wrote there; the commits after it
change the documents, the acquisition record outside CI and the printing
of the boost bench's figures (one module in place of two); the table
is written from that run's values by `python3 -m onarx.results`. The
whole-front-end benches simulate the drawn core: the flat extraction of
onarx_core (Magic, capacitance only) with its parallel fingers merged,
and no estimated wire load left; signoff labels these values
'configured', the core's `extracted` netlist in signoff/onarx.toml. The
dac and shifter rows take the schematic of the block that they place
alone, because the listed core hides its blocks, and signoff labels them
'schematic'; the model rows are labelled 'schematic' too, since the
model's block fits run on schematics, while the front end that the model
is held against is the extracted core. Each drawn block is held on its
own extraction by its own configuration (table below). Rows whose part
is not built yet read 'not built', and a row some of whose runs gave no
value says so. signoff/pending lists every item that is not met yet with
its reason.

<!-- results begin: generated by onarx.results, do not edit -->
| Row | Figure | Limit | Worst at tt | Worst at any corner | Where | Unit | Status | Netlist |
|---|---|---|---|---|---|---|---|---|
| zt_trimmed_27c | trim.zt_kohm | at least 196, at most 204 | 199.5 | 202.1 | ss_hot temp=27 | kOhm | met | configured |
| zt_trimmed_temperature | trim.zt_kohm | at least 192, at most 208 | 197.9 | 203.5 | ss_hot temp=-40 | kOhm | met | configured |
| zt_trimmed_27c_mismatch | trim.zt_kohm | at least 196, at most 204 | 199.4 | 199.4 | tt temp=27 sample 3 | kOhm | met | configured |
| bandwidth | ac.bw_mhz | at least 1.5 | 2.296 | 1.843 | ss_cold iamb=2e-05 | MHz | met | configured |
| highpass_corner | ac.hp_khz | at most 5 | 1.947 | 2.842 | ff_cold iamb=2e-05 | kHz | met | configured |
| noise | noise.in_rms_na | at most 6 | 1.922 | 2.334 | ss_hot | nA | met | configured |
| noise_stretch | noise.in_rms_na | at most 4 | 1.922 | 2.334 | ss_hot | nA | met (stretch) | configured |
| ambient_rejection | ambient.dev_db | at most 1 | 0.04801 | 0.0643 | ff_cold | dB | met | configured |
| dac_dnl | dac.dnl_lsb | at most 0.5 | 0.0419 | 0.04238 | ff_cold sample 9 | LSB | met | schematic |
| dac_full_scale | dac.fs_err_pct | at most 1 | 0.1864 | 0.2476 | ff_cold sample 3 | % | met | schematic |
| tia_phase_margin | stab.tia_pm_deg | at least 50 | 81.42 | 79.64 | ss_hot iamb=0.0 | deg | met | configured |
| dcr_phase_margin | stab.dcr_pm_deg | at least 50 | 88.42 | 88.24 | ff_cold iamb=2e-05 | deg | met | configured |
| startup | startup.bias_error_pct | at most 5 | 7.259e-05 | 0.001828 | ss_hot | % | met | configured |
| power | power.power_mw | at most 5 | 1.83 | 1.83 | tt | mW | met | configured |
| function_typical | func.eye_mv | at least 20 | 41.28 | 41.28 | tt | mV | met | configured |
| function | func.eye_mv | at least 20 | 41.28 | 37.24 | ff_cold | mV | met | configured |
| model_agreement | model.zt_err_pct | at most 3 | 1.365 | 1.836 | ff_cold | % | met | schematic |
| sequencer_bench | seq.failures | at most 0 | 0 | 0 | tt |  | met | configured |
| sequencer_reset | seq.unknown_outputs | at most 0 | 0 | 0 | tt |  | met | configured |
| sequencer_setup_slack | flow.setup_slack_ns | at least 0 | 798.7 | 798.7 | tt | ns | met | configured |
| sequencer_hold_slack | flow.hold_slack_ns | at least 0 | 0.1818 | 0.1818 | tt | ns | met | configured |
| sequencer_routing | flow.route_violations | at most 0 | 0 | 0 | tt |  | met | configured |
| cmrr_stretch | trim.cmrr_db | at least 40 | 54.57 | 54.57 | tt temp=27 sample 8 | dB | met (stretch) | configured |
| dac_step | dac.step_err_pct | at most 0.5 | 0.2136 | 0.272 | ff_cold sample 9 | % | met | schematic |
| shifter_high_vdd | shifter.shift_delay_ns | at most 20 | 2.303 | 3.125 | ss_hot | ns | met | schematic |
| sink_gate_vrep | restore.gate_vrep_mv | at least -100, at most 1500 | 9.873 | 8.734 | ff_cold iamb=0.0 | mV | met | configured |
| dcr_loop_sign_typical | stab.dcr_pm_deg | at least 50 | 88.42 | 88.42 | tt iamb=2e-05 | deg | met | configured |
| tia_phase_margin_typical | stab.tia_pm_deg | at least 50 | 81.42 | 81.42 | tt iamb=0.0 | deg | met | configured |
| model_tia_phase_margin | model.tia_pm_deg | at least 50 | 79.04 | 77.55 | ss_hot | deg | met | schematic |
| model_tia_phase_margin_typical | model.tia_pm_deg | at least 50 | 79.04 | 79.04 | tt | deg | met | schematic |
| model_bandwidth | model.bw_err_pct | at most 3 | 0.8417 | 1.01 | ss_hot | % | met | schematic |
| model_bandwidth_typical | model.bw_err_pct | at most 3 | 0.8417 | 0.8417 | tt | % | met | schematic |
| model_highpass | model.hp_err_pct | at most 10 | 3.425 | 4.193 | ss_cold | % | met | schematic |
| trim_headroom | trim.headroom_codes | at least 1 | 6 | 1 | ss_hot temp=-40 |  | met | configured |
| trim_headroom_mismatch | trim.headroom_codes | at least 1 | 6 | 6 | tt temp=27 sample 1 |  | met | configured |
| trim_return_gate | trim.gate_vrep_mv | at most 50 | 22.7 | 23.22 | ff_cold temp=125 | mV | met | configured |
| trim_return_gate_typical | trim.gate_vrep_mv | at most 50 | 19.34 | 19.34 | tt temp=27 | mV | met | configured |
| trim_return_gate_mismatch | trim.gate_vrep_mv | at most 50 | 19.65 | 19.65 | tt temp=27 sample 3 | mV | met | configured |
| fast_acquisition | acquire.lost_ms | at most 0.2 | 0.1 | 0.14 | ss_cold powerup=1 | ms | met | configured |
| function_fast | func.eye_mv | at least 20 | 41.28 | 37.24 | ff_cold fast=1 | mV | met | configured |
| boost_toggles | func.boost_toggles | at most 0 | 0 | 0 | tt fast=1 |  | met | configured |
| tia_phase_margin_fast | stab.tia_pm_deg | at least 50 | 81.42 | 79.64 | ss_hot fast=1 iamb=0.0 | deg | met | configured |
| dcr_phase_margin_fast | stab.dcr_pm_deg | at least 50 | 88.42 | 88.24 | ff_cold fast=1 iamb=2e-05 | deg | met | configured |
| ambient_rejection_high | ambient.dev_db | at most 1 | 0.08736 | 0.1158 | ff_cold high=1 iamb=5e-05 | dB | met | configured |
| highpass_corner_high | ac.hp_khz | at most 5 | 3.048 | 4.479 | ff_cold high=1 iamb=5e-05 | kHz | met | configured |
| bandwidth_high | ac.bw_mhz | at least 1.5 | 2.261 | 1.819 | ss_cold high=1 iamb=5e-05 | MHz | met | configured |
| tia_phase_margin_high | stab.tia_pm_deg | at least 50 | 81.08 | 79.33 | ss_hot high=1 iamb=0.0 | deg | met | configured |
| dcr_phase_margin_high | stab.dcr_pm_deg | at least 50 | 87.53 | 87.23 | ff_cold high=1 iamb=5e-05 | deg | met | configured |
| noise_high | noise.in_rms_na | at most 6 | 1.981 | 2.379 | ss_hot high=1 | nA | met | configured |
<!-- results end -->

Every block is drawn, each signed off in a configuration of its own that
runs DRC, LVS and extraction and holds the drawn block to one row on that
block alone, at every corner, and the core assembled from them is signed
off by signoff/onarx_core.toml, which also checks its LEF abstract
(doc/layout.rst). Each of these runs ends SIGNOFF PASS with zero DRC
errors and an LVS match.

| Block | Configuration | Size (um) | Area (um2) | Row on the block alone |
|---|---|---|---|---|
| tia_half | signoff/tia_half.toml | 149.4 x 150 | 22410 | tia_half_phase_margin, tia.pm_deg 50 deg or more |
| dcr_integrator | signoff/dcr_integrator.toml | 119.8 x 169.4 | 20294 | dcr_integrator_phase_margin, restore_loop.pm_deg 50 deg or more |
| output_stage | signoff/output_stage.toml | 96.0 x 81.0 | 7774 | output_stage_pole, outstage.pole_mhz 8 MHz or more |
| bias_mirror | signoff/bias_mirror.toml | 299.0 x 114.6 | 34265 | bias_mirror_startup, bias_startup.bias_error_pct 5 % or less |
| test_dac | signoff/test_dac.toml | 428.9 x 97.0 | 41607 | test_dac_dnl, dac_block.dnl_lsb 0.5 LSB or less (16 samples) |
| level_shifter | signoff/level_shifter.toml | 10.0 x 17.1 | 171 | level_shifter_delay, shifter_block.delay_ns 20 ns or less |
| acq_boost | signoff/acq_boost.toml | 53.3 x 95.9 | 5113 | acq_boost_up, _down, _window, _inside and _off on the boost bench |
| sink_range | signoff/sink_range.toml | 31.5 x 30.0 | 945 | sink_range_headroom, _gm and _off on the range bench |
| onarx_core | signoff/onarx_core.toml | 789.4 x 316.6 | 249918 | onarx_core_power, core_power.power_mw 5 mW or less (tt) |

The following notes apply to the benches.

- The kit's rppd makes thermal noise in ngspice's .noise: the noise bench
  runs a lone rppd beside an ideal resistor, and the product of output and
  input noise densities, which is 4kT for any thermal resistor, agrees
  (rppd_noise_ratio = 1.00 at every corner).
- The TIA loop gain is taken by driving each op-amp's reference pin, where
  V(in)/V(vref) is T/(1 + T). Its error is the op-amp's common-mode gain
  over its differential gain. The DC-restore loop is opened at the sink
  gate with a series voltage probe and a current probe (two AC runs). The
  crossing phase is taken relative to negative feedback, so a loop of the
  wrong sign reads a negative margin.
- The restore bench reads each sink gate against the replica gate vrep,
  so a restore loop latched at a rail fails as a figure (row
  sink_gate_vrep).
- The startup bench ramps the supplies and iref from 0 V in 10 us with
  the logic inputs low and no node sets, holds 6 ms, and compares 13 bias
  currents (every bias_mirror output, the DAC's cascode bias, the vref
  string, vrep and both sink pedestals) with the operating point.
- The bench's 10 uA reference is a source whose compliance is bounded by
  the supply, as a tester's is.
- Every bench reaches the dark operating point as a tester does. It
  starts from the operating point with test_en high, where both restore
  loops are parked with each sink gate tied to vrep, runs 50 us in which
  test_en falls at 1 us, and hands every node voltage of the last point
  to the dark operating point as a starting guess, which Newton then
  solves with test_en low (onarx.continuation, failure note 24). gmin and
  source stepping from scratch fail at ff_cold, because each sink gate is
  an integrator output.
- With 20 uA of ambient the operating point is then reached by a DC sweep
  of the ambient current from the dark point, and every node voltage of
  its last point is handed to the analyses as a node set.
- The trim bench runs the test-mode sequencer (logic/onarx_sequencer.sv)
  inside ngspice through d_cosim, with bridges that give its outputs the
  1 ns edges and 1 kOhm of the static benches. The tester's 1 MHz clock
  has 50 ns edges, and the trim's runs take a relative tolerance of 1e-3
  and a 100 ns step limit (failure notes 45 and 48). At 27 C it reads Vod
  at the sample strobes of codes A4, A28, B4 and B28 and picks each half's
  code, one code for both halves when theirs differ and one of the two
  leaves each within 1.2 % of 200 kOhm (failure note 62). A second run at the row's temperature goes through the sequence
  again with those codes, and Zt is read at 100 kHz in normal mode after
  the sequencer drops test_en, from the last two periods of a
  three-period burst on each input. Each run is its own ngspice process, because an
  Icarus simulation serves one analysis (failure note 28); both parse the
  same netlist with the same seed, so they share one mismatch draw. Their
  operating point is solved with test_en held high by the bench, which
  lets go at 1 us, so the sequencer's reset state drops test_en just after
  t = 0 (review finding R17).
- The whole-front-end benches simulate the core's flat extraction (1325
  nodes, about 5100 capacitors) with its 1270 transistor fingers merged
  into 367 m-finger devices (onarx/merge.py, failure note 60), whose
  mismatch is the kit's for m-finger devices: the threshold and mobility
  draws scale with the fingers' total area, as for drawn fingers, and the
  width and length draws, 3 nm on fingers 0.5 to 28 um wide, are shared
  by the fingers. They run the KLU solver, because
  Sparse 1.3 filled the AC matrix nearly dense (failure note 58); the
  noise bench keeps Sparse 1.3, since ngspice has no noise analysis with
  KLU. Each whole-front-end deck includes one release pass,
  benches/release.inc. The benches that place a block alone (dac,
  shifter, the model's block fits) take its schematic, because the listed
  core hides its blocks; the drawn blocks are held on their extractions
  by their own configurations.
- Every simulation carries a 1 TOhm shunt on each node (rshunt), because
  the extracted rppd bodies are otherwise tied to ground only through
  1e15 Ohm, which slows every solve about fivefold (failure note 16).
- The DAC bench solves each code's operating point in a DC sweep, in Gray
  order so that one switch pair moves at each step, with the switch gates
  at the rails that the level shifters give. Its transient of code steps
  stopped some ff_cold mismatch sample at a code edge with 'timestep too
  small' at node iref, whatever the step limit (failure notes 25, 41
  and 44).

The model bench holds the compiled Verilog-A model against the whole
front end on transistors at points its fit never used (trim codes 3 and
12 with and without ambient, and the band at code 15), and its records
outside CI (acquisition after ambient steps, gain spread over code,
corner and temperature) are in doc/model.rst. The three model tests that
were listed misses (failure note 30) now pass. Its core decks (one for
each fit code, each solving its operating point once and handing it to
its AC runs as node sets), the sink sweeps and the transistor front end
run at once, each ngspice single-threaded in its own folder (failure
note 46); the core decks, which place schematic blocks, run Sparse 1.3
(failure note 61). When the circuit gives no model card, or the front
end on transistors fails its operating point, as both do with Cf
removed, the bench prints the loop margins of its per-code fits alone,
so the rows that read the compiled model have no value and fail (failure
notes 43 and 61).

## 4 Use

`signoff` is a required tool: it runs the benches at every corner and
holds each figure to the specification, and for each drawn block it
runs DRC, LVS and extraction (signoff/BLOCK.toml), and for the core also
the check of its LEF abstract (signoff/onarx_core.toml). Only a last line of SIGNOFF PASS
is signed off. SIGNOFF OPEN means that every failing item is on the list
in signoff/pending, which CI prints.

The tools needed are ngspice 45 with the kit's OSDI models under
$PDK_ROOT (ihp-sg13g2) and its Icarus co-simulation (d_cosim with
ivlng), Icarus Verilog, OpenVAF (the model), OpenROAD-flow-scripts with
OpenROAD and Yosys under $FLOW_HOME (the sequencer's flow), KLayout with
the kit's PCells (layout), Magic and Netgen (used by signoff), Python 3
with the packages of requirements.txt, GNU make and signoff.

Set up and run the main job (build the gm/ID tables, run the tests and the
whole sign-off):

    python3 -m pip install -r requirements.txt && make all

`make build` builds the gm/ID tables and draws the GDS of every drawn
block (build/gds/BLOCK.gds) and of the core assembled from them, with its
LEF abstract (build/lef/onarx_core.lef). Run the tests (this is what .ci/run calls,
followed by `make signoff`, the sign-off of every configuration):

    make test

While designing, one bench runs at one corner with
`make sim BENCH=ac CORNER=tt`, and a block bench with
`python3 -m onarx.bench benches/blocks/NAME_tb.sp --corner tt`. `make seq` runs the sequencer's testbench and reset test in Icarus, and
`make flow` takes the sequencer through the stock OpenROAD flow into
build/flow. Runs outside CI: `make crossings` (every block at the
crossings and the trim at both transistor and passive crossings with
mismatch, doc/crossings.rst), `make acquisition` (doc/acquisition.rst),
and `make model-acquisition` and `make gain-spread` (doc/model.rst);
`make layout-image` and `make flow-image` redraw the layout pictures, and
`make datasheet` redraws the curves and rewrites the generated tables of
doc/datasheet.rst from the last sign-off run.

## 5 Repository

| Folder | Contents |
|---|---|
| circuits | the blocks and the top level |
| layout | the drawing script of each block (kit PCells, then gdstk placement and wiring) and the core's placement script, layout/onarx_core.py |
| benches | sign-off decks; benches/blocks holds the block testbenches |
| onarx | gm/ID tables, bench measurements, trim procedure, model bench, sequencer and flow benches, datasheet tables and curves |
| logic | the test-mode sequencer and its testbenches |
| flow | configuration and constraints of the sequencer's OpenROAD flow |
| signoff | sign-off configuration, locked limits and the pending list |
| tests | tests of the measurements and of the trim procedure; tests/faults holds the planted faults |
| doc | datasheet, design review, failure notes, crossings, acquisition, layout, curves and layout pictures |
