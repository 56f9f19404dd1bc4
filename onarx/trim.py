# ----------------------------------------------------------------------------
# trim.py: gain trim of each half from the test DAC
# ----------------------------------------------------------------------------
"""Trim procedure of the front end, run as the trim bench.

The test-mode sequencer (logic/onarx_sequencer.sv) runs inside ngspice
through d_cosim and drives the DAC and test pins: at 27 C it steps input
A and then input B from DAC code 4 to code 28 (24 LSB, 384 nA), and Vod is
read at each sample strobe.  Each half's code is picked from the nominal
segment table.  A second run at the run's temperature, with those codes,
goes through the sequence again and leaves test mode when it ends, and
Zt of each half is then measured at 100 kHz in normal mode.  Each run is
its own ngspice process, because an Icarus simulation inside d_cosim
serves one analysis only.  Both runs parse the same netlist with the same
seed, so a mismatch sample is the same in both.

    python3 -m onarx.trim            (as a sign-off command bench)
"""
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from onarx import measure, spice

TARGET_OHM = 200e3
LSB = 16e-9
LOW_CODE, HIGH_CODE = 4, 28
START_CODE = 8
# a code shared by both halves may leave each this far from 200 kOhm by the
# nominal table, against 0.85 % for a half alone; the 27 C rows allow 2 %,
# and at 27 C normal mode read 0.26 to 0.28 % above the table's figure at
# every corner of the datasheet's trim table before shared codes came in
SHARED_TOLERANCE = 0.012
BASE_UNITS = 52
CODES = range(16)
TRIM_TEMP = 27
SIGNAL_HZ = 100e3
SIGNAL_AMPLITUDE = 100e-9

# sequencer timing, as benches/trim.inc drives it
CLOCK = 1e-6
HOLD_CYCLES = 10
FIRST_CODE = 1.5e-6            # first clock edge after the start strobe
FORCE_END = 1e-6
SEQUENCE = ((0, LOW_CODE), (0, HIGH_CODE), (1, LOW_CODE), (1, HIGH_CODE))
SEQUENCE_END = FIRST_CODE + len(SEQUENCE) * HOLD_CYCLES * CLOCK
READ_END = SEQUENCE_END - CLOCK / 2
GATE_DELAY = 0.5e-6
SIGNAL_START = 50e-6
# three periods on each input, Zt read from the last two; with five and four
# Zt agreed to 1 Ohm at tt (failure note 45)
BURST_PERIODS = 3
READ_PERIODS = 2
BURST = BURST_PERIODS / SIGNAL_HZ
RUN_END = SIGNAL_START + 2 * BURST + CLOCK
# largest time step: 100 points in each period of the 100 kHz signal. With
# 20 ns the run took 1.6 times as long and Zt moved by 0.02 % (failure note 45).
MAX_STEP = 100e-9
# relative tolerance of the trim's runs (failure note 48)
RELTOL = 1e-3
ROOT = Path(__file__).resolve().parent.parent


class TrimError(RuntimeError):
    pass


# ---------------------------------------------------------------- code choice
def feedback_units(code):
    """Rf in unit strips: the base plus the segments left in by the code."""
    if code not in CODES:
        raise TrimError(f"trim code {code} out of range")
    return BASE_UNITS + code


def half_transimpedance(vod_low, vod_high, sign):
    """Zt of one half from Vod at DAC codes 4 and 28 (sign -1 for input B)."""
    for value in (vod_low, vod_high):
        if not isinstance(value, float) or not math.isfinite(value):
            raise TrimError(f"Vod reading {value!r} is not a number")
    zt = sign * (vod_high - vod_low) / ((HIGH_CODE - LOW_CODE) * LSB)
    if zt <= 0:
        raise TrimError(f"Vod moved the wrong way between DAC codes ({zt:.4g} Ohm)")
    return zt


def headroom(code):
    """Codes left between a picked code and the nearer end of the range."""
    if code not in CODES:
        raise TrimError(f"trim code {code} out of range")
    return min(code - CODES[0], CODES[-1] - code)


def pick_code(zt_measured, code_measured=START_CODE):
    """Code whose nominal Rf brings Zt closest to 200 kOhm."""
    return min(CODES, key=lambda code: trimmed_error(zt_measured, code, code_measured))


def trimmed_error(zt_measured, code, code_measured=START_CODE):
    """Relative distance from 200 kOhm of a half at a code, by the nominal table."""
    return abs(zt_measured / feedback_units(code_measured) * feedback_units(code) / TARGET_OHM - 1)


def pick_codes(zt_a, zt_b, code_measured=START_CODE):
    """Codes of both halves.

    Each half alone takes its nearest code, within half a unit (0.85 %) of
    200 kOhm.  Two halves a little apart can straddle the point where the
    nearest code changes, and a code apart they differ by a whole unit,
    1.7 %, which is what common-mode rejection after trim reads (failure
    note 62).  So when the halves' own codes differ, both take one of the
    two if it leaves each within SHARED_TOLERANCE of 200 kOhm, the one
    with the smaller worse error."""
    own = (pick_code(zt_a, code_measured), pick_code(zt_b, code_measured))
    if own[0] == own[1]:
        return own
    worse = {code: max(trimmed_error(zt, code, code_measured) for zt in (zt_a, zt_b))
             for code in own}
    shared = [code for code in worse if worse[code] <= SHARED_TOLERANCE]
    if not shared:
        return own
    code = min(shared, key=lambda c: (worse[c], c))
    return code, code


# ---------------------------------------------------------------- ngspice session
class Session:
    """ngspice in pipe mode, one command at a time."""

    MARK = "@@onarx@@"

    def __init__(self, deck, folder, log="session.log"):
        spice.write_spiceinit(folder)
        self.process = subprocess.Popen(
            ["stdbuf", "-oL", "ngspice", "-p", str(deck)], cwd=folder, text=True,
            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.log = open(Path(folder) / log, "w")
        self.command("echo loaded")

    def command(self, text):
        self.process.stdin.write(f"{text}\necho {self.MARK}\n")
        self.process.stdin.flush()
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise TrimError(f"ngspice ended during '{text}'")
            if line.strip() == self.MARK:
                break
            lines.append(line)
        output = "".join(lines)
        self.log.write(output)
        # gmin and source stepping print singular-matrix warnings on the way and
        # are trusted when they complete; a fall-back to a transient operating
        # point is not, since it can leave the slow restore loop unsettled
        for bad in ("error", "no such command", "not available", "too small",
                    "transient op started"):
            if bad in output.lower():
                raise TrimError(f"ngspice: '{text}': {output.strip()[-300:]}")
        return output

    def value(self, expression):
        output = self.command(f"let onarx_value = {expression}\nprint onarx_value")
        for line in output.splitlines():
            if line.strip().startswith("onarx_value ="):
                return float(line.split("=", 1)[1])
        raise TrimError(f"no value printed for {expression}")

    def close(self):
        self.process.stdin.write("quit\n")
        self.process.stdin.flush()
        self.process.wait(timeout=60)
        self.log.close()


def deck_text(header, netlist, code_a, code_b, amplitude):
    return f"""trim: sequencer-driven trim and trimmed transimpedance
.include {header}
.include {netlist}
.include {ROOT / "circuits" / "onarx.sp"}
.param code_a={code_a} code_b={code_b} iamb_a=0 iamb_b=0
.param hold={HOLD_CYCLES} force_end={FORCE_END:g}
.param amp_a={amplitude:g} amp_b={amplitude:g} signal_start={SIGNAL_START:g} burst={BURST:g}
.include {ROOT / "benches" / "frontend.inc"}
.include {ROOT / "benches" / "trim_pins.inc"}
.include {ROOT / "benches" / "trim.inc"}
.include {ROOT / "benches" / "onarx_dut.inc"}
.end
"""


def compile_sequencer(folder):
    sources = [ROOT / "logic" / "onarx_sequencer.sv", ROOT / "benches" / "sequencer_cosim.sv"]
    result = subprocess.run(["iverilog", "-g2012", "-o", "sequencer", *map(str, sources)],
                            cwd=folder, capture_output=True, text=True)
    if result.returncode != 0:
        raise TrimError(f"iverilog: {result.stderr.strip()[-300:]}")


# ---------------------------------------------------------------- waveforms
def rising_edges(time, values, threshold):
    """Times at which values rise through threshold, interpolated."""
    time, values = measure.check_wave(time, values)
    above = values > threshold
    edges = np.nonzero(~above[:-1] & above[1:])[0]
    return [float(time[k] + (threshold - values[k]) * (time[k + 1] - time[k])
                  / (values[k + 1] - values[k])) for k in edges]


def falling_edges(time, values, threshold):
    time, values = measure.check_wave(time, values)
    return rising_edges(time, -values, -threshold)


def strobe_readings(time, vod, sample, select, bits):
    """(dac_sel, dac_code, Vod) at each rising edge of the sample strobe.

    The logic levels are judged against half of the strobe's own high
    level; bits are dac_code[4] down to dac_code[0].
    """
    high = float(np.max(sample))
    if not high > 0.5:
        raise TrimError("the sequencer raised no sample strobe")
    threshold = high / 2
    readings = []
    for instant in rising_edges(time, sample, threshold):
        level = lambda wave: float(np.interp(instant, time, wave)) > threshold
        code = sum(level(bit) << (4 - k) for k, bit in enumerate(bits))
        readings.append((int(level(select)), code, float(np.interp(instant, time, vod))))
    return readings


def trim_levels(readings):
    """Vod at DAC codes 4 and 28 of each half, in the sequencer's order."""
    steps = [(select, code) for select, code, _ in readings]
    if steps != list(SEQUENCE):
        raise TrimError(f"the sequencer strobed {steps}, not {list(SEQUENCE)}")
    vod = [value for _, _, value in readings]
    return {"a": (vod[0], vod[1]), "b": (vod[2], vod[3])}


def settling_time(time, vod, change, strobe, tolerance=1e-3):
    """Time from a code change until Vod stays within tolerance of the
    step that it makes, judged against its level at the strobe."""
    time, vod = measure.check_wave(time, vod)
    if not time[0] < change < strobe <= time[-1]:
        raise TrimError(f"step from {change:g} s to {strobe:g} s lies outside the run")
    final = float(np.interp(strobe, time, vod))
    step = final - float(np.interp(change - 1e-9, time, vod))
    if step == 0:
        raise TrimError(f"Vod did not move at the code change at {change:g} s")
    inside = (time >= change) & (time <= strobe)
    outside = time[inside][np.abs(vod[inside] - final) > tolerance * abs(step)]
    return float(outside[-1] - change) if len(outside) else 0.0


def code_changes(time, sample, test_en):
    """Times at which the sequencer set each code: test_en rising, then
    each fall of the sample strobe."""
    rises = [t for t in rising_edges(time, test_en, float(np.max(test_en)) / 2) if t > FORCE_END]
    if not rises:
        raise TrimError("the sequencer never raised test_en")
    return [rises[0]] + falling_edges(time, sample, float(np.max(sample)) / 2)


# ---------------------------------------------------------------- runs
LOGIC = ("v(outp)-v(outn) v(sample) v(dac_sel) v(dac_code4) v(dac_code3) v(dac_code2) "
         "v(dac_code1) v(dac_code0) v(test_en) v(xdut.gate_a)-v(xdut.xcore.vrep) "
         "v(xdut.gate_b)-v(xdut.xcore.vrep)")


def sequence_run(header, netlist, folder, name, temp, code_a, code_b, amplitude, end):
    """One transient through the sequence; each is its own ngspice process."""
    deck = Path(folder) / f"{name}.sp"
    deck.write_text(deck_text(header, netlist, code_a, code_b, amplitude))
    session = Session(deck.name, folder, log=f"{name}.log")
    try:
        session.command(f"option temp={temp}")
        session.command(f"option reltol={RELTOL:g}")
        session.command(f"tran 10n {end:g} 0 {MAX_STEP:g}")
        session.command(f"wrdata {name}.txt {LOGIC}")
    finally:
        session.close()
    time, waves = measure.read_wrdata(Path(folder) / f"{name}.txt", 11)
    vod, sample, select, *rest = waves
    bits, test_en, gate_a, gate_b = rest[:5], rest[5], rest[6], rest[7]
    readings = strobe_readings(time, vod, sample, select, bits)
    strobes = rising_edges(time, sample, float(np.max(sample)) / 2)
    changes = code_changes(time, sample, test_en)[:len(strobes)]
    settle = max(settling_time(time, vod, change, strobe) for change, strobe in zip(changes, strobes))
    return time, vod, readings, test_en, (gate_a, gate_b), settle


def transimpedance(time, vod, start):
    """Zt at 100 kHz, as a phasor, from the last periods of a burst."""
    stop = start + BURST
    voltage = measure.sine_phasor(time, vod, SIGNAL_HZ, stop - READ_PERIODS / SIGNAL_HZ, stop)
    # each burst starts a whole number of periods after t = 0
    return voltage / SIGNAL_AMPLITUDE


def run(header, netlist, folder, temp):
    compile_sequencer(folder)
    figures = {}

    # sequence at 27 C and the nominal codes
    _, _, readings, _, _, settle = sequence_run(header, netlist, folder, "trim_test", TRIM_TEMP,
                                                START_CODE, START_CODE, 0, READ_END)
    levels = trim_levels(readings)
    figures["test_settle_us"] = settle * 1e6
    zt = {half: half_transimpedance(*levels[half], sign) for half, sign in (("a", 1), ("b", -1))}
    codes = dict(zip("ab", pick_codes(zt["a"], zt["b"])))
    for half in "ab":
        figures[f"zt_test_{half}_kohm"] = zt[half] / 1e3
        figures[f"code_{half}"] = codes[half]
    figures["headroom_codes"] = [headroom(codes[half]) for half in "ab"]

    # sequence again with the codes picked, then normal mode at the run's temperature
    time, vod, readings, test_en, gates, _ = sequence_run(
        header, netlist, folder, "trim_normal", temp, codes["a"], codes["b"],
        SIGNAL_AMPLITUDE, RUN_END)
    trim_levels(readings)
    falls = [t for t in falling_edges(time, test_en, float(np.max(test_en)) / 2) if t > FORCE_END + CLOCK]
    if len(falls) != 1 or not falls[0] < SIGNAL_START:
        raise TrimError(f"test_en fell at {falls} after the sequence, not once before the signal")
    figures["gate_vrep_mv"] = [float(np.interp(falls[0] + GATE_DELAY, time, np.abs(offset))) * 1e3
                               for offset in gates]
    za = transimpedance(time, vod, SIGNAL_START)
    zb = -transimpedance(time, vod, SIGNAL_START + BURST)
    figures["zt_kohm"] = [abs(za) / 1e3, abs(zb) / 1e3]
    common = abs(za - zb)
    if common == 0:
        raise TrimError("the halves read exactly equal, so no common-mode response was read")
    figures["cmrr_db"] = 20 * math.log10(abs(za + zb) / 2 / common)
    return figures


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = os.environ["SIGNOFF_DIR"]
        temp = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        print(f"trim: needs SIGNOFF_HEADER, _NETLIST, _DIR and _TEMP ({error})", file=sys.stderr)
        return 2
    try:
        figures = run(header, netlist, folder, temp)
    except (TrimError, measure.MeasurementError, OSError, subprocess.SubprocessError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    measure.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
