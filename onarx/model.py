# ----------------------------------------------------------------------------
# model.py: Verilog-A model fitted at one corner, against transistors
# ----------------------------------------------------------------------------
"""Model bench of the front end, run as a sign-off command bench.

At the run's corner the bench simulates blocks of its own through
$SIGNOFF_HEADER and $SIGNOFF_NETLIST, fits every parameter of
model/onarx.va from them at trim codes 0, 8 and 15, and compiles the
model with OpenVAF in $SIGNOFF_DIR.  The compiled model is then held
against the whole front end on transistors at points that the fit never
used: Zt of each half at 100 kHz at trim codes 3 and 12, and the band of
Vod at code 15, each dark and with 20 uA of ambient on each input.  It
also prints the phase margin of each TIA loop at trim codes 0 and 15
from the fitted parameters.

    python3 -m onarx.model            (as a sign-off command bench)
"""
import json
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from onarx import fit, measure, spice
from onarx.fit import FitError

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "model" / "onarx.va"
CONTINUATION = ROOT / "onarx" / "continuation.py"
# the photodiode harness and device line of the whole-front-end benches, and
# their release from test mode into the dark point
HARNESS = [ROOT / "benches" / name for name in
           ("frontend.inc", "trim_pins.inc", "test_pins.inc", "onarx_dut.inc")]
RELEASE = ROOT / "benches" / "release.inc"

# The block fits place schematic blocks of some hundred nodes, where KLU,
# chosen in the sign-off's options for the extracted core (failure note 58),
# buys nothing; with Cf removed its cold operating point failed gmin and
# source stepping where Sparse 1.3 converges (failure note 61).
BLOCK_OPTIONS = ".option method=gear sparse"

HALVES = ("a", "b")
NOMINAL_CODE = 8
MARGIN_CODES = (0, 15)
FIT_CODES = (0, 15, NOMINAL_CODE)

# points held against the transistors, none of them a fit code
CHECK_CODES = (3, 12)
BAND_CODE = 15
AMBIENTS = (0.0, 20e-6)
BAND_SWEEP = "dec 40 10 100meg"
LOOP_SETTLED = 0.05
MODEL_SETTLED = 0.01
SIGNAL_HZ = 100e3
PHOTODIODE = 5e-12
AMBIENT = 20e-6
LSB = measure.DAC_LSB
DAC_STEP = measure.DAC_STEP

# sweeps and fit bands
AC_SWEEP = "dec 10 10 100meg"
OPEN_LOOP_FMAX = 10e6
CAP_BAND = (100e3, 10e6)
OUTPUT_FMAX = 10e6
GATE_SWEEP = (-0.3, 1.4, 0.02)
BOOST_GATE = 1.0
BOOST_SWEEP = (-0.6, 0.6, 0.005)
RANGE_SWEEP = (0.0, 2.5, 0.01)
CONDUCTANCE_HZ = 10.0
SLEW_SENSE = 0.3
SLEW_SWITCH = 150e-6
SLEW_END = 300e-6
SLEW_SETTLE = 20e-6
HOLD = 1.0
OPEN = 1e-18

PARAMETER = re.compile(r"^\s*parameter\s+(?:real|integer)\s+(\w+)", re.MULTILINE)
LEVEL = re.compile(r"^level (\w+) = (\S+)\s*$")

# ngspice goes on after each of these, with a vector missing, a parameter
# ignored or an operating point that is a transient one
FAILURES = ("error", "aborted", "not available", "no such vector", "unrecognized parameter",
            "source stepping failed", "transient op started")


class ModelError(RuntimeError):
    pass


class FitsOnly(RuntimeError):
    """The blocks were fitted, but the model cannot be held against the
    transistors: no model card could be made from the fits, or the whole
    front end on transistors did not run.

    It carries the figures read from the fits alone (each TIA loop's
    margin, from the fits at codes 0 and 15), which the bench still
    prints: a circuit whose Cf is gone has no Cf law to fit, and its
    whole front end fails its operating point, and its margin is the
    figure that says why.  Every figure of the compiled model stays
    unprinted, so the rows that read them have no value and fail.
    """

    def __init__(self, figures, cause):
        super().__init__(f"figures of the fits only: {cause}")
        self.figures = figures


# ============================================================================
# Running ngspice
# ============================================================================
def run_deck(text, folder, name, osdi=()):
    """Run one deck in batch mode in its own folder; any error fails it."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spice.write_spiceinit(folder)
    with open(folder / ".spiceinit", "a") as init:
        for path in osdi:
            init.write(f"osdi {path}\n")
    (folder / f"{name}.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    lowered = log.lower()
    trouble = next((text for text in FAILURES if text in lowered), None)
    if result.returncode != 0 or trouble:
        why = f"'{trouble}'" if trouble else f"exit {result.returncode}"
        raise ModelError(f"ngspice failed on {folder / name}.sp ({why}), see {name}.log")
    return log


def read_levels(log, names):
    """Values echoed as 'level NAME = VALUE'; every name must be there once."""
    found = {}
    for line in log.splitlines():
        match = LEVEL.match(line.strip())
        if match:
            if match.group(1) in found:
                raise ModelError(f"level {match.group(1)} printed twice")
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise ModelError(f"level {match.group(1)} is not a number") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise ModelError(f"levels not printed: {', '.join(missing)}")
    if not all(math.isfinite(found[name]) for name in names):
        raise ModelError("a level is not finite")
    return found


def echo_levels(levels):
    lines = []
    for name, expression in levels.items():
        lines += [f"let level_{name} = {expression}", f'echo "level {name} = $&level_{name}"']
    return "\n".join(lines)


def read_complex(path, count):
    """Scale and `count` complex vectors written as real and imaginary parts."""
    scale, columns = measure.read_wrdata(path, 2 * count)
    return scale, [columns[2 * k] + 1j * columns[2 * k + 1] for k in range(count)]


def complex_columns(*vectors):
    return " ".join(f"real({v}) imag({v})" for v in vectors)


# ============================================================================
# Block benches
# ============================================================================
TRIM_BITS = """.param b3={floor(code/8)} b2={floor(code/4)-2*floor(code/8)}
.param b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}"""


def core_deck(header, netlist, code, control=None):
    """Both halves at one trim code, their parked integrators, the output
    stage and the idle DAC.

    Each input and each TIA output has a switchable AC hold: a capacitor
    of 1 aF, altered to 1 F, in series with an AC source to ground.  The
    op-amp reference and the sink gate of each half take a series source.
    """
    halves = []
    for h in HALVES:
        halves.append(f"""
* ---------------------------------------------------------------- half {h}
vref_{h}  vref_{h} vref dc 0 ac 0
vgate_{h} gate_sink_{h} gate_{h} dc 0 ac 0
iin_{h}   vdd in{h} dc 0 ac 0
xtia_{h}  in{h} vo_{h} vref_{h} gate_sink_{h} t3 t2 t1 t0 tb3 tb2 tb1 tb0 ib_tia_{h} vdd 0 tia_half
xdcr_{h}  vo_{h} vref_dcr gate_{h} park parkb vrep ib_dcr_{h} vdd 0 dcr_integrator
chin_{h}  in{h} hin_{h} {OPEN}
vhin_{h}  hin_{h} 0 dc 0 ac 0
chout_{h} vo_{h} hout_{h} {OPEN}
vhout_{h} hout_{h} 0 dc 0 ac 0""")
    return f"""core: both halves with open-able loops at trim code {code}
.include {header}
.include {netlist}
.param code={code}
{TRIM_BITS}
{BLOCK_OPTIONS}

* ---------------------------------------------------------------- supply, bias and codes
vsupply vdd 0 {{vdd}}
iiref   vdd iref 10u
xbias iref vref vref_dcr vrep ib_tia_a ib_tia_b ib_dcr_a ib_dcr_b ib_out ib_dac ib_dac_cas vdd 0 bias_mirror
vt3 t3 0 {{b3*vdd}}
vt2 t2 0 {{b2*vdd}}
vt1 t1 0 {{b1*vdd}}
vt0 t0 0 {{b0*vdd}}
vb3 tb3 0 {{(1-b3)*vdd}}
vb2 tb2 0 {{(1-b2)*vdd}}
vb1 tb1 0 {{(1-b1)*vdd}}
vb0 tb0 0 {{(1-b0)*vdd}}
vpark  park  0 {{vdd}}
vparkb parkb 0 0
{"".join(halves)}

* ---------------------------------------------------------------- output stage and idle DAC
xout vo_a vo_b outp outn ib_out vdd 0 output_stage
cload_p outp 0 0.5p
cload_n outn 0 0.5p
xdac 0 0 0 0 0 vdd vdd vdd vdd vdd 0 vdd 0 vdd ina inb ib_dac ib_dac_cas vdd 0 test_dac

.control
{core_control(code) if control is None else control}
.endc
.end
"""


def core_name(code):
    """Folder of the core deck at one trim code."""
    return f"core_{code}"


def core_control(code):
    """Every AC run solves the operating point again, and from a cold start
    each needed a gmin-stepping search; the first point's node sets spare
    them that (onarx/continuation.py)."""
    lines = ["op"]
    if code == NOMINAL_CODE:
        lines.append(echo_levels({
            "vref": "v(vref)", "vref_dcr": "v(vref_dcr)", "vrep": "v(vrep)",
            "vin_a": "v(ina)", "vin_b": "v(inb)", "vcm_out": "(v(outp)+v(outn))/2"}))
    lines += ["set filetype=ascii", "write op.raw all",
              f"shell {sys.executable} {CONTINUATION} core.sp op.raw",
              "source pass2.sp", "quit", "echo second pass"]
    for h in HALVES:
        other = "b" if h == "a" else "a"
        lines += [
            "* feedback admittance and output stage: input held, output driven",
            f"alter chin_{h} capacitance = {HOLD}",
            f"alter chout_{h} capacitance = {HOLD}",
            f"alter vhout_{h} acmag = 1",
            f"ac {AC_SWEEP}",
            f"wrdata feedback_{h}{code}.txt "
            + complex_columns(f"i(vhin_{h})", f"v(vo_{h})", f"v(in{h})", "v(outp)", "v(outn)",
                              f"v(vo_{other})"),
            f"alter vhout_{h} acmag = 0",
            f"alter chout_{h} capacitance = {OPEN}",
            "* open-loop gain: input held, reference driven",
            f"alter vref_{h} acmag = 1",
            f"ac {AC_SWEEP}",
            f"wrdata open_{h}{code}.txt "
            + complex_columns(f"v(vo_{h})", f"v(vref_{h})", f"v(in{h})"),
            f"alter vref_{h} acmag = 0",
            "* input admittance: output held, input driven",
            f"alter chout_{h} capacitance = {HOLD}",
            f"alter vhin_{h} acmag = 1",
            f"ac {AC_SWEEP}",
            f"wrdata input_{h}{code}.txt "
            + complex_columns(f"i(vhin_{h})", f"v(in{h})", f"v(vo_{h})"),
            f"alter vhin_{h} acmag = 0",
            f"alter chout_{h} capacitance = {OPEN}",
        ]
        if code == NOMINAL_CODE:
            lines += [
                "* park admittance: input held, sink gate driven",
                f"alter vgate_{h} acmag = 1",
                f"ac {AC_SWEEP}",
                f"wrdata park_{h}.txt " + complex_columns(f"i(vgate_{h})", f"v(gate_{h})"),
                f"alter vgate_{h} acmag = 0",
            ]
        lines.append(f"alter chin_{h} capacitance = {OPEN}")
    return "\n".join(lines)


def sink_control():
    """The sink law of each half at the nominal code: its gate swept, dark
    and with ambient light, from a cold start (node sets slowed these
    sweeps about threefold)."""
    start, stop, step = GATE_SWEEP
    lines = []
    for h in HALVES:
        lines += [
            f"dc vgate_{h} {start} {stop} {step}",
            f"wrdata sink_dark_{h}.txt v(gate_sink_{h}) v(vo_{h}) v(in{h})",
            f"alter iin_{h} dc = {AMBIENT}",
            f"dc vgate_{h} {start} {stop} {step}",
            f"wrdata sink_lit_{h}.txt v(gate_sink_{h}) v(vo_{h}) v(in{h})",
            f"alter iin_{h} dc = 0",
        ]
    return "\n".join(lines)


def run_each(jobs):
    """Run independent decks at once, each ngspice process single-threaded
    in a folder of its own.  jobs: (text, folder, name) each; returns, in
    order, each deck's log or the error that stopped it."""
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        futures = [pool.submit(run_deck, *job) for job in jobs]
    results = []
    for future in futures:
        try:
            results.append(future.result())
        except (ModelError, OSError, subprocess.SubprocessError) as error:
            results.append(error)
    return results


def first_failure(results):
    """The logs of run_each, or the first error among them raised; every
    deck of the run has ended by then."""
    for result in results:
        if isinstance(result, Exception):
            raise result
    return results


def bias_only(pins):
    """bias_mirror with the named outputs used and the others held 1 V below vdd."""
    outputs = ["ib_tia_a", "ib_tia_b", "ib_dcr_a", "ib_dcr_b", "ib_out", "ib_dac", "ib_dac_cas"]
    nets = [name if name in pins else "hold" for name in outputs]
    return f"""vsupply vdd 0 {{vdd}}
iiref   vdd iref 10u
vhold   hold 0 {{vdd - 1}}
xbias iref vref vref_dcr vrep {" ".join(nets)} vdd 0 bias_mirror"""


def integrator_deck(header, netlist, gate_level):
    """Each half's integrator with its gate held at the dark gate level."""
    parts = []
    control = ["op", echo_levels({f"i_zero_{h}": f"i(vhold_{h})" for h in HALVES})]
    for h in HALVES:
        parts.append(f"""vsense_{h} sense_{h} vref_dcr dc 0 ac 0
xdcr_{h} sense_{h} vref_dcr gate_{h} off on vrep ib_dcr_{h} vdd 0 dcr_integrator
vhold_{h} gate_{h} 0 dc {gate_level[h]:.9g} ac 0""")
        control += [
            f"alter vsense_{h} acmag = 1",
            "ac dec 10 0.1 100k",
            f"wrdata gm_{h}.txt " + complex_columns(f"i(vhold_{h})", f"v(sense_{h})"),
            f"alter vsense_{h} acmag = 0",
            f"alter vhold_{h} acmag = 1",
            "ac dec 10 0.1 100k",
            f"wrdata gate_{h}.txt " + complex_columns(f"i(vhold_{h})", f"v(gate_{h})"),
            f"alter vhold_{h} acmag = 0",
        ]
    return f"""integrator: transconductance, offset and gate capacitance
.include {header}
.include {netlist}
{BLOCK_OPTIONS}
{bias_only(("ib_dcr_a", "ib_dcr_b"))}
voff off 0 0
von  on  0 {{vdd}}
{chr(10).join(parts)}
.control
{chr(10).join(control)}
.endc
.end
"""


def slew_deck(header, netlist):
    """Each integrator released from park with its sense far below, then far above, its reference."""
    parts = []
    for h in HALVES:
        parts.append(f"vsense_{h} sense_{h} vref_dcr pwl(0 {-SLEW_SENSE} {SLEW_SWITCH:g} {-SLEW_SENSE} "
                     f"{SLEW_SWITCH + 0.1e-6:g} {SLEW_SENSE})\n"
                     f"xdcr_{h} sense_{h} vref_dcr gate_{h} park parkb vrep ib_dcr_{h} vdd 0 dcr_integrator")
    return f"""slew: output current limits of each integrator
.include {header}
.include {netlist}
{BLOCK_OPTIONS}
{bias_only(("ib_dcr_a", "ib_dcr_b"))}
vpark  pk  0 pwl(0 {{vdd}} 1u {{vdd}} 1.01u 0)
vparkb pkb 0 pwl(0 0 1u 0 1.01u {{vdd}})
rpark  pk  park  1k
rparkb pkb parkb 1k
{chr(10).join(parts)}
.control
tran 0.5u {SLEW_END:g} 0 0.5u
wrdata slew.txt v(gate_a) v(gate_b)
.endc
.end
"""


def modes_deck(header, netlist, vref):
    """Each half's boost against a sweep of its sense input, with its gate
    held at BOOST_GATE, and each half's second sink against a sweep of its
    gate, with its input held at vref."""
    parts = []
    for h in HALVES:
        parts.append(f"""esense_{h} sense_{h} vref_dcr sweep 0 1
vgate_{h} gate_{h} 0 {BOOST_GATE:g}
xboost_{h} sense_{h} vref_dcr gate_{h} vrep on off off on vdd 0 acq_boost
vin_{h} in_{h} 0 {vref:.9g}
xrange_{h} in_{h} rgate on 0 sink_range""")
    return f"""modes: boost currents and window, second sink law
.include {header}
.include {netlist}
{BLOCK_OPTIONS}
{bias_only(())}
voff  off   0 0
von   on    0 {{vdd}}
vsweep sweep 0 0
vrgate rgate 0 0
{chr(10).join(parts)}
.control
dc vsweep {BOOST_SWEEP[0]} {BOOST_SWEEP[1]} {BOOST_SWEEP[2]}
wrdata boost.txt v(sense_a) i(vgate_a) v(sense_b) i(vgate_b)
dc vrgate {RANGE_SWEEP[0]} {RANGE_SWEEP[1]} {RANGE_SWEEP[2]}
wrdata range.txt v(rgate) i(vin_a) i(vin_b)
.endc
.end
"""


def fit_modes(folder):
    """Boost and second-sink parameters of each half from the modes deck."""
    folder = Path(folder)
    _, (sense_a, current_a, sense_b, current_b) = measure.read_wrdata(folder / "boost.txt", 4)
    # the held inputs' sources deliver the sinks' current, so it reads negative there
    gate, (_, into_a, into_b) = measure.read_wrdata(folder / "range.txt", 3)
    range_a, range_b = -into_a, -into_b
    found = {}
    for h, sense, current, second in (("a", sense_a, current_a, range_a),
                                      ("b", sense_b, current_b, range_b)):
        boost = fit.fit_boost(sense, current)
        law = fit.fit_range(gate, second)
        found[h] = {"i_boost_up": boost["i_up"], "i_boost_down": boost["i_down"],
                    "v_boost_low": boost["v_low"], "v_boost_high": boost["v_high"],
                    "vt_range": law["vt"], "g_range": law["g"], "w_range": law["w"]}
    return found


def dac_deck(header, netlist, input_level):
    """Test DAC on bias_mirror, outputs held at the TIA inputs' level, codes of the trim step."""
    control = []
    for sel, h in ((0, "a"), (1, "b")):
        for code in DAC_STEP:
            control += [f"alterparam sel={sel}", f"alterparam code={code}", "reset", "op",
                        echo_levels({f"i_{h}{code}": f"i(vout_{h})"})]
    return f"""dac: test current at the codes of the trim step
.include {header}
.include {netlist}
.param code=0 sel=0
.param b4={{floor(code/16)}} b3={{floor(code/8)-2*floor(code/16)}} b2={{floor(code/4)-2*floor(code/8)}}
.param b1={{floor(code/2)-2*floor(code/4)}} b0={{code-2*floor(code/2)}}
{BLOCK_OPTIONS}
{bias_only(("ib_dac", "ib_dac_cas"))}
vc4  code4  0 {{b4*vdd}}
vc3  code3  0 {{b3*vdd}}
vc2  code2  0 {{b2*vdd}}
vc1  code1  0 {{b1*vdd}}
vc0  code0  0 {{b0*vdd}}
vcb4 codeb4 0 {{(1-b4)*vdd}}
vcb3 codeb3 0 {{(1-b3)*vdd}}
vcb2 codeb2 0 {{(1-b2)*vdd}}
vcb1 codeb1 0 {{(1-b1)*vdd}}
vcb0 codeb0 0 {{(1-b0)*vdd}}
vsel  sel  0 {{sel*vdd}}
vselb selb 0 {{(1-sel)*vdd}}
ven   en   0 {{vdd}}
venb  enb  0 0
vout_a outa 0 {input_level["a"]:.9g}
vout_b outb 0 {input_level["b"]:.9g}
xdac code4 code3 code2 code1 code0 codeb4 codeb3 codeb2 codeb1 codeb0
+ sel selb en enb outa outb ib_dac ib_dac_cas vdd 0 test_dac
.control
{chr(10).join(control)}
.endc
.end
"""


# ============================================================================
# Whole front end on transistors, and the model
# ============================================================================
def point_tag(code, ambient):
    return f"_{code}_{round(ambient * 1e6)}ua"


def check_points():
    """(code, ambient, band sweep) of every point held against the transistors."""
    points = []
    for ambient in AMBIENTS:
        points += [(code, ambient, False) for code in CHECK_CODES]
        points.append((BAND_CODE, ambient, True))
    return points


def point_control(tag, setting, levels, probe_a, probe_b):
    """One point: its settings, a level check, Zt of each half at 100 kHz, the band sweep."""
    lines = setting + ["op", echo_levels({f"{name}{tag}": value for name, value in levels.items()})]
    lines += [f"ac lin 1 {SIGNAL_HZ:g} {SIGNAL_HZ:g}",
              f"wrdata zt_a{tag}.txt {complex_columns('v(outp)-v(outn)')}",
              f"alter {probe_a} = 0",
              f"alter {probe_b} = 1",
              f"ac lin 1 {SIGNAL_HZ:g} {SIGNAL_HZ:g}",
              f"wrdata zt_b{tag}.txt {complex_columns('v(outp)-v(outn)')}",
              f"alter {probe_b} = 0",
              f"alter {probe_a} = 1"]
    return lines


def frontend_deck(header, netlist):
    """Zt of each half at the check points, and the band at the band code, on transistors.

    The run follows benches/ac.sp: the dark point is reached at the band
    code by a release from test mode, and the lit point by a DC sweep of
    the ambient from there.  The other codes of each pass are solved from
    that pass's node sets after alterparam and reset, which keep the run's
    mismatch draw, and every point's TIA outputs are checked against
    vref_dcr so that a point off the restore loop's branch fails.
    """
    missing = [path for path in (ROOT / "circuits" / "onarx.sp", *HARNESS, RELEASE) if not path.is_file()]
    if missing:
        raise ModelError(f"front end not readable: {', '.join(map(str, missing))}")
    harness = "\n".join(f".include {path}" for path in HARNESS[:-1])
    levels = {f"loop_{h}": f"v(xdut.xcore.vo_{h}) - v(xdut.xcore.vref_dcr)" for h in HALVES}
    passes = {ambient: [] for ambient in AMBIENTS}
    for code, ambient, sweep in check_points():
        tag = point_tag(code, ambient)
        setting = [f"alterparam code_a={code}", f"alterparam code_b={code}", "reset"]
        if ambient == 0:
            setting.append("alter vscale dc=0")
        lines = point_control(tag, setting, levels, "@isignal_a[acmag]", "@isignal_b[acmag]")
        if sweep:
            lines += [f"ac {BAND_SWEEP}", f"wrdata band{tag}.txt {complex_columns('v(outp)-v(outn)')}"]
        passes[ambient] += lines
    dark, lit = (passes[ambient] for ambient in AMBIENTS)
    # the band code comes last in the dark pass, so the ambient sweep runs there
    return f"""frontend: transimpedance and band of the front end on transistors
.include {header}
.include {netlist}
.include {ROOT / "circuits" / "onarx.sp"}
.param code_a={BAND_CODE} code_b={BAND_CODE} dac=0 sel=0 test=0 test_end=1 fast=0 high=0
.param iamb={AMBIENTS[1]:g} iamb_a={{iamb}} iamb_b={{iamb}}
{harness}
isignal_a vdd ina dc 0 ac 1
isignal_b vdd inb dc 0 ac 0
.include {HARNESS[-1]}
.control
setcs ROOT = {ROOT}
set release_deck = frontend.sp
.endc
.include {RELEASE}
.control
echo dark pass
{chr(10).join(dark)}
* the ambient followed up from the dark point at the band code
dc vscale 0 1 0.05
set filetype=ascii
write continuation.raw all
shell {sys.executable} {CONTINUATION} frontend.sp continuation.raw
source pass2.sp
quit
echo second pass
{chr(10).join(lit)}
.endc
.end
"""


def model_card(params):
    lines = [".model onarx_fit onarx"]
    lines += [f"+ {name}={value:.10g}" for name, value in params.items()]
    return "\n".join(lines)


def model_parameter_names(source=None):
    """Names of the model's parameters that a card must set (instance codes left out)."""
    text = Path(source or SOURCE).read_text()
    names = [match.group(1) for line in text.splitlines()
             if "type=\"instance\"" not in line
             for match in [PARAMETER.match(line)] if match]
    if not names:
        raise ModelError("the model declares no parameters")
    return names


def check_card(params, source=None):
    """The bench's own card must set every parameter of the model and nothing else."""
    names = set(model_parameter_names(source))
    missing = sorted(names - set(params))
    extra = sorted(set(params) - names)
    if missing or extra:
        raise ModelError(f"model card misses {', '.join(missing) or 'nothing'} "
                         f"and has unknown {', '.join(extra) or 'nothing'}")


def model_deck(header, params, points=None):
    """The compiled model in the photodiode harness of the ac bench.

    Without points it reads Zt of each half at code 8, dark, into
    zt_a.txt and zt_b.txt; with points, each point's files carry its tag.
    """
    control = []
    levels = {f"input_{h}": f"v(in{h}) - {params['vref']:.10g}" for h in HALVES}
    levels["common"] = f"(v(outp) + v(outn)) / 2 - {params['vcm_out']:.10g}"
    if points is None:
        control = point_control("", [], {}, "@isignal_a[acmag]", "@isignal_b[acmag]")
    else:
        for code, ambient, sweep in points:
            tag = point_tag(code, ambient)
            setting = [f"alterparam code={code}", f"alterparam iamb={ambient:g}", "reset"]
            control += point_control(tag, setting, levels, "@isignal_a[acmag]", "@isignal_b[acmag]")
            if sweep:
                control += [f"ac {BAND_SWEEP}",
                            f"wrdata band{tag}.txt {complex_columns('v(outp)-v(outn)')}"]
    return f"""model: transimpedance and band of the Verilog-A model
.include {header}
.param code={NOMINAL_CODE} iamb=0
vsupply vdd 0 {{vdd}}
cpd_a vdd ina {PHOTODIODE:g}
cpd_b vdd inb {PHOTODIODE:g}
iamb_a vdd ina dc {{iamb}}
iamb_b vdd inb dc {{iamb}}
isignal_a vdd ina dc 0 ac 1
isignal_b vdd inb dc 0 ac 0
nfe ina inb outp outn gate_a gate_b 0 onarx_fit trim_a={{code}} trim_b={{code}} dac_code=0 dac_sel=0 test=0
cload_p outp 0 0.5p
cload_n outn 0 0.5p
* The restore loop's gain is far too high for gmin or source stepping from
* zero, so Newton starts with the inputs at vref.
.nodeset v(ina)={params["vref"]:.6g} v(inb)={params["vref"]:.6g} v(outp)={params["vcm_out"]:.6g} v(outn)={params["vcm_out"]:.6g}
{model_card(params)}
.control
{chr(10).join(control)}
.endc
.end
"""


def compile_model(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    source = folder / "onarx.va"
    source.write_text(SOURCE.read_text())
    target = folder / "onarx.osdi"
    result = subprocess.run(["openvaf", source.name, "-o", target.name], cwd=folder,
                            capture_output=True, text=True)
    (folder / "openvaf.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not target.is_file():
        raise ModelError(f"OpenVAF failed on {source}, see openvaf.log")
    return target


def transimpedances(folder, tag=""):
    """Zt of half A and half B from the two single-point AC runs (sign of B turned)."""
    found = {}
    for h, sign in (("a", 1), ("b", -1)):
        freq, (vod,) = read_complex(Path(folder) / f"zt_{h}{tag}.txt", 1)
        if len(freq) != 1 or not math.isclose(freq[0], SIGNAL_HZ, rel_tol=1e-9):
            raise ModelError(f"zt_{h}{tag}.txt must hold the one point at {SIGNAL_HZ:g} Hz")
        found[h] = sign * complex(vod[0])
    return found


def band(folder, tag):
    """Upper and lower -3 dB frequencies (Hz) of Vod from a band sweep, as the ac bench reads them."""
    freq, (vod,) = read_complex(Path(folder) / f"band{tag}.txt", 1)
    found = measure.passband(freq, np.abs(vod))
    if found["lower_hz"] is None:
        raise measure.MeasurementError(f"band{tag}.txt: no high-pass corner below the reference")
    return found["upper_hz"], found["lower_hz"]


def model_levels(levels, points):
    """The model's inputs must sit at vref and its outputs at their common mode at every point.

    Newton has been seen to stop at a point that breaks the model's own
    equations, with both inputs 0.6 V below vref, so every point is checked.
    """
    for code, ambient, _ in points:
        tag = point_tag(code, ambient)
        for name in [f"input_{h}" for h in HALVES] + ["common"]:
            if abs(levels[f"{name}{tag}"]) > MODEL_SETTLED:
                raise ModelError(f"model at code {code}, {ambient * 1e6:g} uA: {name} is "
                                 f"{levels[f'{name}{tag}'] * 1e3:.1f} mV from its level")


def loop_levels(levels, points=None):
    """Each TIA output at each point must sit at vref_dcr, where its restore loop holds it."""
    for code, ambient, _ in points or check_points():
        tag = point_tag(code, ambient)
        for h in HALVES:
            error = levels[f"loop_{h}{tag}"]
            if abs(error) > LOOP_SETTLED:
                raise ModelError(f"half {h} at code {code}, {ambient * 1e6:g} uA: TIA output is "
                                 f"{error * 1e3:.0f} mV from vref_dcr, off the restore loop")


# ============================================================================
# Fits
# ============================================================================
def fit_core(folder):
    """Op-amp, feedback, input, output stage and park of each half, at each fit code."""
    folder = Path(folder)
    halves = {}
    at = {code: folder / core_name(code) for code in FIT_CODES}
    gains = []
    for h in HALVES:
        codes = {}
        for code in FIT_CODES:
            freq, (i_hold, vo, vin, outp, outn, vo_other) = read_complex(
                at[code] / f"feedback_{h}{code}.txt", 6)
            feedback = i_hold / (vo - vin)
            g_f, c_f = fit.fit_admittance(freq, feedback, SIGNAL_HZ, CAP_BAND)
            if h == "a":
                gain = (outp - outn) / (vo - vo_other)
            else:
                gain = (outp - outn) / (vo_other - vo)
            if code == NOMINAL_CODE:
                gains.append(fit.fit_single_pole(freq, gain, OUTPUT_FMAX))

            freq_open, (vo, vref, vin) = read_complex(at[code] / f"open_{h}{code}.txt", 3)
            amplifier = fit.fit_open_loop(freq_open, vo / (vref - vin), OPEN_LOOP_FMAX)

            freq_in, (i_hold, vin, vo) = read_complex(at[code] / f"input_{h}{code}.txt", 3)
            if not np.array_equal(freq_in, freq):
                raise ModelError(f"runs of half {h} at code {code} are not on one sweep")
            other_admittance = (-i_hold - feedback * (vin - vo)) / vin
            _, c_in = fit.fit_admittance(freq, other_admittance, SIGNAL_HZ, CAP_BAND)
            if g_f <= 0 or c_in <= 0:
                raise FitError(f"half {h}, code {code}: Rf or Cin is not positive")
            codes[code] = {"rf": 1 / g_f, "cf": c_f, "cin": c_in, **amplifier}

        freq, (i_probe, gate) = read_complex(at[NOMINAL_CODE] / f"park_{h}.txt", 2)
        park = i_probe / gate
        g_park = float(np.interp(math.log(CONDUCTANCE_HZ), np.log(freq), park.real))
        if g_park <= 0:
            raise FitError(f"half {h}: park conductance is not positive")
        halves[h] = {"codes": codes, "g_park": g_park}

    (ad_a, pole_a), (ad_b, pole_b) = gains
    if not math.isclose(ad_a, ad_b, rel_tol=0.01) or not math.isclose(pole_a, pole_b, rel_tol=0.05):
        raise FitError(f"output stage reads {ad_a:.4g} at {pole_a:.4g} Hz from half A "
                       f"and {ad_b:.4g} at {pole_b:.4g} Hz from half B")
    return halves, {"ad": (ad_a + ad_b) / 2, "f_out": (pole_a + pole_b) / 2}


def fit_integrator(folder, levels):
    folder = Path(folder)
    found = {}
    time, (gate_a, gate_b) = measure.read_wrdata(folder / "slew.txt", 2)
    gates = {"a": gate_a, "b": gate_b}
    for h in HALVES:
        freq, (current, sense) = read_complex(folder / f"gm_{h}.txt", 2)
        gm = float(np.interp(math.log(CONDUCTANCE_HZ), np.log(freq), (-current / sense).real))
        freq, (current, gate) = read_complex(folder / f"gate_{h}.txt", 2)
        g_out, c_int = fit.fit_admittance(freq, -current / gate, CONDUCTANCE_HZ, (1.0, 1e3))
        if gm <= 0 or c_int <= 0 or g_out <= 0:
            raise FitError(f"half {h}: integrator gm, output conductance or C_int is not positive")
        rise = fit.slew_rate(time, gates[h], SLEW_SETTLE, SLEW_SWITCH - 1e-6)
        fall = fit.slew_rate(time, gates[h], SLEW_SWITCH + SLEW_SETTLE, SLEW_END)
        if rise <= 0 or fall >= 0:
            raise FitError(f"half {h}: integrator slews the wrong way ({rise:.3g}, {fall:.3g} V/s)")
        found[h] = {"gm_int": gm, "g_out": g_out, "c_int": c_int,
                    "i_up": c_int * rise, "i_down": -c_int * fall,
                    "v_off": levels[f"i_zero_{h}"] / gm}
    return found


def fit_dac(levels):
    found = {}
    low, high = DAC_STEP
    for h in HALVES:
        step = levels[f"i_{h}{high}"] - levels[f"i_{h}{low}"]
        if step <= 0:
            raise FitError(f"DAC current into in{h} does not rise with the code")
        found[h] = step / ((high - low) * LSB) - 1
    return found


def fit_sink_law(folder, rf, vo_dark, vref):
    found = {}
    for h in HALVES:
        sweeps = []
        for name in ("dark", "lit"):
            _, (gate, vo, vin) = measure.read_wrdata(Path(folder) / f"sink_{name}_{h}.txt", 3)
            sweeps.append((gate, vo, vin))
        found[h] = fit.fit_sink(sweeps[0], sweeps[1], AMBIENT, vo_dark[h], rf[h], vref)
    return found


def model_parameters(levels, halves, output, integrator, sink, dac, modes, code=NOMINAL_CODE):
    """Model card values, each half's op-amp and input from its fit at `code`."""
    params = {"vref": levels["vref"], "v_park": levels["vrep"], "vcm_out": levels["vcm_out"]}
    for h in HALVES:
        at = halves[h]["codes"][code]
        law = fit.fit_feedback_law({c: halves[h]["codes"][c]["rf"] for c in FIT_CODES})
        cf, cin = (fit.fit_code_steps({c: halves[h]["codes"][c][name] for c in FIT_CODES}, code)
                   for name in ("cf", "cin"))
        for name, steps in (("Cf", cf), ("Cin", cin)):
            if min(fit.code_steps_value(c, *steps, code) for c in range(16)) <= 0:
                raise FitError(f"half {h}: {name} of the code steps is not positive at every code")
        params.update({
            f"a0_{h}": at["a0"], f"p1_{h}": at["p1"], f"p2_{h}": at["p2"], f"tz_{h}": at["tz"],
            f"v_low_{h}": sink[h]["v_low"], f"v_high_{h}": sink[h]["v_high"],
            f"r_base_{h}": law[0], f"r_unit_{h}": law[1], f"r_switch_{h}": law[2],
            f"cf_{h}": cf[0], f"cf_unit_{h}": cf[1], f"cf_switch_{h}": cf[2],
            f"cin_{h}": cin[0], f"cin_unit_{h}": cin[1], f"cin_switch_{h}": cin[2],
            f"vg_dark_{h}": sink[h]["vg_dark"], f"i_dark_{h}": sink[h]["i_dark"],
            f"gm_sink_{h}": sink[h]["gm_sink"], f"k_sink_{h}": sink[h]["k_sink"],
            f"c_sink_{h}": sink[h]["c_sink"], f"dv_lit_{h}": sink[h]["dv_lit"],
            f"vo_dark_{h}": levels["vref_dcr"] + integrator[h]["v_off"],
            f"gm_int_{h}": integrator[h]["gm_int"], f"g_out_{h}": integrator[h]["g_out"],
            f"c_int_{h}": integrator[h]["c_int"],
            f"i_up_{h}": integrator[h]["i_up"], f"i_down_{h}": integrator[h]["i_down"],
            f"g_park_{h}": halves[h]["g_park"],
            f"dac_err_{h}": dac[h],
        })
        params.update({f"{name}_{h}": value for name, value in modes[h].items()})
    params.update({"ad": output["ad"], "f_out": output["f_out"], "lsb": LSB})
    return params


def margins(halves):
    """TIA loop phase margin of each half at codes 0 and 15, from the fitted parameters."""
    found = []
    for h in HALVES:
        for code in MARGIN_CODES:
            at = halves[h]["codes"][code]
            found.append(fit.tia_phase_margin(at, at["rf"], at["cf"], at["cin"] + PHOTODIODE))
    return found


# ============================================================================
# The bench
# ============================================================================
def fit_model(header, netlist, folder, also=()):
    """Every parameter of the model from block runs at the header's corner.

    The core decks of the fit codes, the sink sweeps and the decks in
    `also` (text, folder, name) run at once; returns the parameters, the
    fits of each half and the logs of `also`.  When a deck of `also`
    fails, the fits still run, and FitsOnly carries their margins."""
    folder = Path(folder)
    jobs = [(core_deck(header, netlist, code), folder / core_name(code), "core") for code in FIT_CODES]
    jobs.append((core_deck(header, netlist, NOMINAL_CODE, sink_control()), folder / "sink", "sink"))
    results = run_each(jobs + list(also))
    logs = first_failure(results[:len(jobs)])
    nominal = logs[FIT_CODES.index(NOMINAL_CODE)]
    levels = read_levels(nominal, ("vref", "vref_dcr", "vrep", "vin_a", "vin_b", "vcm_out"))
    halves, output = fit_core(folder)

    gate_level = {h: levels["vrep"] for h in HALVES}
    log = run_deck(integrator_deck(header, netlist, gate_level), folder / "integrator", "integrator")
    levels.update(read_levels(log, [f"i_zero_{h}" for h in HALVES]))
    run_deck(slew_deck(header, netlist), folder / "integrator", "slew")
    integrator = fit_integrator(folder / "integrator", levels)

    rf = {h: halves[h]["codes"][NOMINAL_CODE]["rf"] for h in HALVES}
    vo_dark = {h: levels["vref_dcr"] + integrator[h]["v_off"] for h in HALVES}
    sink = fit_sink_law(folder / "sink", rf, vo_dark, levels["vref"])

    log = run_deck(dac_deck(header, netlist, {h: levels[f"vin_{h}"] for h in HALVES}),
                   folder / "dac", "dac")
    levels.update(read_levels(log, [f"i_{h}{code}" for h in HALVES for code in DAC_STEP]))
    dac = fit_dac(levels)

    run_deck(modes_deck(header, netlist, levels["vref"]), folder / "modes", "modes")
    modes = fit_modes(folder / "modes")

    fitted = {"tia_pm_deg": margins(halves)}
    try:
        params = model_parameters(levels, halves, output, integrator, sink, dac, modes)
    except FitError as error:
        raise FitsOnly(fitted, f"no model card: {error}") from None
    check_card(params)
    (folder / "parameters.json").write_text(json.dumps(params, indent=1) + "\n")
    try:
        also_logs = first_failure(results[len(jobs):])
    except ModelError as error:
        raise FitsOnly(fitted, error) from None
    return params, halves, also_logs


def run(header, netlist, folder):
    folder = Path(folder)
    figures = {}
    # the whole front end on transistors needs no fit, so it runs beside the fit's decks
    params, halves, (frontend_log,) = fit_model(
        header, netlist, folder, also=[(frontend_deck(header, netlist), folder / "frontend", "frontend")])

    points = check_points()
    osdi = compile_model(folder / "model")
    log = run_deck(model_deck(header, params, points), folder / "model", "model", osdi=[osdi.resolve()])
    model_levels(read_levels(log, [f"{name}{point_tag(code, ambient)}" for code, ambient, _ in points
                                   for name in ("input_a", "input_b", "common")]), points)
    loop_levels(read_levels(frontend_log, [f"loop_{h}{point_tag(code, ambient)}" for code, ambient, _ in points
                                  for h in HALVES]))
    figures.update(agreement(folder / "model", folder / "frontend", points))
    figures["tia_pm_deg"] = margins(halves)
    figures.update(parameter_figures(params, halves))
    return figures


def agreement(model_folder, transistor_folder, points):
    """Model against transistors: Zt at every point, band and high-pass corner at the band code."""
    figures = {name: [] for name in ("zt_err_pct", "bw_err_pct", "hp_err_pct", "zt_model_kohm",
                                     "zt_transistor_kohm", "bw_model_mhz", "bw_transistor_mhz",
                                     "hp_model_khz", "hp_transistor_khz")}
    for code, ambient, sweep in points:
        tag = point_tag(code, ambient)
        if sweep:
            (bw_model, hp_model), (bw_transistor, hp_transistor) = (
                band(model_folder, tag), band(transistor_folder, tag))
            figures["bw_err_pct"].append(abs(bw_model / bw_transistor - 1) * 100)
            figures["hp_err_pct"].append(abs(hp_model / hp_transistor - 1) * 100)
            figures["bw_model_mhz"].append(bw_model / 1e6)
            figures["bw_transistor_mhz"].append(bw_transistor / 1e6)
            figures["hp_model_khz"].append(hp_model / 1e3)
            figures["hp_transistor_khz"].append(hp_transistor / 1e3)
            continue
        model, transistor = transimpedances(model_folder, tag), transimpedances(transistor_folder, tag)
        for h in HALVES:
            figures["zt_err_pct"].append(fit.zt_error_pct(model[h], transistor[h]))
            figures["zt_model_kohm"].append(abs(model[h]) / 1e3)
            figures["zt_transistor_kohm"].append(abs(transistor[h]) / 1e3)
    return figures


def parameter_figures(params, halves):
    """Fitted parameters in engineering units, one value for each half."""
    figures = {}

    def each(name, key, scale):
        figures[name] = [params[f"{key}_{h}"] * scale for h in HALVES]

    each("a0", "a0", 1)
    each("p1_khz", "p1", 1e-3)
    each("p2_mhz", "p2", 1e-6)
    figures["zero_mhz"] = [1 / (2 * math.pi * params[f"tz_{h}"]) / 1e6 if params[f"tz_{h}"] else math.inf
                           for h in HALVES]
    for code in FIT_CODES:
        figures[f"rf{code}_kohm"] = [halves[h]["codes"][code]["rf"] / 1e3 for h in HALVES]
    each("r_switch_ohm", "r_switch", 1)
    each("cf_pf", "cf", 1e12)
    each("cin_pf", "cin", 1e12)
    each("gm_sink_us", "gm_sink", 1e6)
    each("i_dark_ua", "i_dark", 1e6)
    figures["gm_lit_us"] = [1e6 * (params[f"gm_sink_{h}"] + params[f"dv_lit_{h}"]
                                   * (2 * params[f"k_sink_{h}"] + 3 * params[f"c_sink_{h}"]
                                      * params[f"dv_lit_{h}"])) for h in HALVES]
    each("gm_int_ns", "gm_int", 1e9)
    each("g_out_ps", "g_out", 1e12)
    each("c_int_pf", "c_int", 1e12)
    each("i_up_na", "i_up", 1e9)
    each("i_down_na", "i_down", 1e9)
    each("dac_err_pct", "dac_err", 100)
    figures["ad"] = params["ad"]
    figures["f_out_mhz"] = params["f_out"] / 1e6
    return figures


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = os.environ["SIGNOFF_DIR"]
    except KeyError as error:
        print(f"model: needs SIGNOFF_HEADER, _NETLIST and _DIR ({error})", file=sys.stderr)
        return 2
    try:
        figures = run(header, netlist, folder)
    except FitsOnly as error:
        # the fits ran; only their figures are printed, and the rows of the model have none
        measure.print_figures(error.figures)
        print(f"model: {error}; printed {', '.join(error.figures)} only", file=sys.stderr)
        return 0
    except (ModelError, FitError, measure.MeasurementError, OSError,
            subprocess.SubprocessError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    measure.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
