# ----------------------------------------------------------------------------
# trim.py: gain trim of each half from the test DAC
# ----------------------------------------------------------------------------
"""Trim procedure of the front end, run as the trim bench.

In test mode at 27 C the DAC steps each input from code 4 to code 28
(24 LSB, 384 nA) and Vod is read at both codes.  Each half's code is then
picked from the nominal segment table, test_en is driven low, and Zt of
each half is measured at 100 kHz in normal mode at the run's temperature.  Everything runs in one
ngspice session, so a mismatch sample is the same throughout.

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
BASE_UNITS = 52
CODES = range(16)
TRIM_TEMP = 27
SIGNAL_HZ = 100e3
SIGNAL_AMPLITUDE = 100e-9
TEST_END = 2e-6
SIGNAL_START = 10e-6
RUN_END = 60e-6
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


def pick_code(zt_measured, code_measured=START_CODE):
    """Code whose nominal Rf brings Zt closest to 200 kOhm."""
    scale = zt_measured / feedback_units(code_measured)
    return min(CODES, key=lambda code: abs(scale * feedback_units(code) - TARGET_OHM))


# ---------------------------------------------------------------- ngspice session
class Session:
    """ngspice in pipe mode, one command at a time."""

    MARK = "@@onarx@@"

    def __init__(self, deck, folder):
        spice.write_spiceinit(folder)
        self.process = subprocess.Popen(
            ["stdbuf", "-oL", "ngspice", "-p", str(deck)], cwd=folder, text=True,
            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.log = open(Path(folder) / "session.log", "w")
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


def deck_text(header, netlist):
    top = (ROOT / "circuits" / "onarx.sp").read_text()
    harness = (ROOT / "benches" / "frontend.inc").read_text()
    device = (ROOT / "benches" / "onarx_dut.inc").read_text()
    return f"""trim: test-mode trim and trimmed transimpedance
.include {header}
.include {netlist}
{top}
.param code_a={START_CODE} code_b={START_CODE} dac={LOW_CODE} sel=0 test=1 test_end=1
.param iamb=0 iamb_a=0 iamb_b=0
.param amp_a=0 amp_b=0
{harness}
isignal_a vdd ina dc 0 sin(0 {{amp_a}} {SIGNAL_HZ:g} {SIGNAL_START:g})
isignal_b vdd inb dc 0 sin(0 {{amp_b}} {SIGNAL_HZ:g} {SIGNAL_START:g})
{device}
.end
"""


def settle(session, temp, **params):
    for name, value in params.items():
        session.command(f"alterparam {name}={value}")
    session.command("reset")
    session.command(f"option temp={temp}")


def read_vod(session, temp, **params):
    settle(session, temp, **params)
    session.command("op")
    for half in ("a", "b"):
        level = session.value(f"v(xdut.xcore.vo_{half})")
        if not 0.5 < level < 2.5:
            raise TrimError(f"TIA output {half} sits at {level:.3f} V in test mode")
    return session.value("v(outp) - v(outn)")


def leave_test_mode(session, folder, temp, name, **params):
    """Transient from the test-mode point through test_en falling.

    The normal-mode transimpedance is read from this run, because its
    operating point is the test-mode one, with each sink gate held at
    vrep; a fresh normal-mode point would have to solve the slow restore
    loop from scratch.
    """
    settle(session, temp, test=1, test_end=f"{TEST_END:g}", dac=0, sel=0, **params)
    session.command(f"tran 10n {RUN_END:g} 0 20n")
    session.command(f"wrdata {name} v(outp)-v(outn) v(xdut.gate_a)-v(xdut.xcore.vrep) "
                    "v(xdut.gate_b)-v(xdut.xcore.vrep)")
    time, (vod, gate_a, gate_b) = measure.read_wrdata(Path(folder) / name, 3)
    return time, vod, gate_a, gate_b


def transimpedance(time, vod):
    """Zt at 100 kHz, as a phasor, from the last four signal periods."""
    voltage = measure.sine_phasor(time, vod, SIGNAL_HZ, RUN_END - 4 / SIGNAL_HZ, RUN_END)
    # the source is A sin(w (t - t0)) with t0 a whole number of periods
    return voltage / SIGNAL_AMPLITUDE


def run(header, netlist, folder, temp):
    deck = Path(folder) / "trim.sp"
    deck.write_text(deck_text(header, netlist))
    session = Session(deck.name, folder)
    figures = {}
    try:
        # test mode at 27 C
        codes = {}
        for half, sel, sign in (("a", 0, 1), ("b", 1, -1)):
            low = read_vod(session, TRIM_TEMP, test=1, sel=sel, dac=LOW_CODE)
            high = read_vod(session, TRIM_TEMP, test=1, sel=sel, dac=HIGH_CODE)
            zt = half_transimpedance(low, high, sign)
            codes[half] = pick_code(zt)
            figures[f"zt_test_{half}_kohm"] = zt / 1e3
            figures[f"code_{half}"] = codes[half]

        # return from test mode and normal mode at the run's temperature
        codes_set = {"code_a": codes["a"], "code_b": codes["b"]}
        time, vod, gate_a, gate_b = leave_test_mode(
            session, folder, temp, "normal_a.txt", amp_a=SIGNAL_AMPLITUDE, amp_b=0, **codes_set)
        for half, offset in (("a", gate_a), ("b", gate_b)):
            figures[f"gate_vrep_{half}_mv"] = float(
                np.interp(TEST_END + 0.5e-6, time, np.abs(offset))) * 1e3
        za = transimpedance(time, vod)
        time, vod, _, _ = leave_test_mode(
            session, folder, temp, "normal_b.txt", amp_a=0, amp_b=SIGNAL_AMPLITUDE, **codes_set)
        zb = -transimpedance(time, vod)
    finally:
        session.close()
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
