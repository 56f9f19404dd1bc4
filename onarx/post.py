# ----------------------------------------------------------------------------
# post.py: figures of each bench from the data its deck wrote
# ----------------------------------------------------------------------------
"""Print a bench's figures as `name = value` from the files in a run folder.

    python3 -m onarx.post BENCH [FOLDER]

FOLDER defaults to $SIGNOFF_DIR.  Any missing or garbled file is an error
with a non-zero exit.
"""
import math
import os
import sys
from pathlib import Path

import numpy as np

from onarx import acquisition, boost_post, measure
from onarx.measure import MeasurementError

SIGNAL_HZ = 100e3
CHIP_TIME = 0.5e-6
FUNC_START = 10e-6


def ac(folder):
    freq, (zt,) = measure.read_wrdata(folder / "ac.txt", 1)
    band = measure.passband(freq, zt)
    if band["lower_hz"] is None:
        raise MeasurementError("no high-pass corner below the reference")
    return {"zt_100k_kohm": band["reference"] / 1e3,
            "bw_mhz": band["upper_hz"] / 1e6,
            "hp_khz": band["lower_hz"] / 1e3}


def noise(folder):
    freq, (density,) = measure.read_wrdata(folder / "noise.txt", 1)
    _, (out_rppd, in_rppd) = measure.read_wrdata(folder / "rppd_noise.txt", 2)
    _, (out_ideal, in_ideal) = measure.read_wrdata(folder / "ideal_noise.txt", 2)
    ratio = float(np.median(out_rppd * in_rppd / (out_ideal * in_ideal)))
    figures = {"rppd_noise_ratio": ratio,
               "in_rms_na": measure.integrated_noise(freq, density, 1e3, 2e6) * 1e9}
    for node in ("vref", "vref_dcr"):
        freq, (density,) = measure.read_wrdata(folder / f"{node}_noise.txt", 1)
        # ngspice gives a probe on a node that does not exist zero noise
        if not np.any(density):
            raise MeasurementError(f"{node} reads no noise at all, so its probe names no node")
        figures[f"{node}_noise_uv"] = measure.integrated_noise(freq, density, 1e3, 2e6) * 1e6
    return figures


def input_loop_margin(path):
    """Phase margin of an op-amp loop from a run that drives its reference pin.

    The file holds V(in) and V(vref) as real and imaginary parts.
    """
    freq, (vin_re, vin_im, vref_re, vref_im) = measure.read_wrdata(path, 4)
    loop = measure.input_loop_gain(vin_re + 1j * vin_im, vref_re + 1j * vref_im)
    return measure.phase_margin(freq, loop)


def probe_loop_margin(folder, name):
    """Phase margin of a loop opened by a series voltage probe and a current
    probe, from dcrv_NAME.txt (V(x), V(y)) and dcri_NAME.txt (the probe's
    current), both as real and imaginary parts.
    """
    freq, (vx_re, vx_im, vy_re, vy_im) = measure.read_wrdata(folder / f"dcrv_{name}.txt", 4)
    freq_i, (i_re, i_im) = measure.read_wrdata(folder / f"dcri_{name}.txt", 2)
    if not np.array_equal(freq, freq_i):
        raise MeasurementError(f"probe runs of {name} are not on one sweep")
    loop = measure.tian_loop_gain(vx_re + 1j * vx_im, vy_re + 1j * vy_im, i_re + 1j * i_im)
    return measure.phase_margin(freq, loop)


def stab(folder):
    figures = {"tia_pm_deg": [], "dcr_pm_deg": []}
    for half in ("a", "b"):
        for code in (0, 15):
            name = f"{half}{code}"
            figures["tia_pm_deg"].append(input_loop_margin(folder / f"tia_{name}.txt"))
            figures["dcr_pm_deg"].append(probe_loop_margin(folder, name))
    return figures


def tia(folder):
    return {"pm_deg": [input_loop_margin(folder / f"tia_{code}.txt") for code in (0, 15)]}


def restore_loop(folder):
    return {"pm_deg": [probe_loop_margin(folder, str(code)) for code in (0, 15)]}


def outstage(folder):
    """Ad at 100 kHz, signed, and the -3 dB point of Vod against it."""
    freq, (vod_re, vod_im, vid_re, vid_im) = measure.read_wrdata(folder / "outstage.txt", 4)
    with np.errstate(divide="ignore", invalid="ignore"):
        gain = (vod_re + 1j * vod_im) / (vid_re + 1j * vid_im)
    band = measure.passband(freq, np.abs(gain), SIGNAL_HZ)
    nearest = int(np.argmin(np.abs(np.log(freq / SIGNAL_HZ))))
    sign = 1.0 if gain[nearest].real >= 0 else -1.0
    return {"ad": sign * band["reference"], "pole_mhz": band["upper_hz"] / 1e6}


def ambient(folder):
    amplitudes = []
    for name in ("ambient_0.txt", "ambient_20.txt"):
        time, (vod,) = measure.read_wrdata(folder / name, 1)
        amplitudes.append(measure.sine_amplitude(time, vod, SIGNAL_HZ,
                                                 time[-1] - 30e-6, time[-1]))
    if min(amplitudes) <= 0:
        raise MeasurementError("no signal at the output")
    return {"amp_0ua_mv": amplitudes[0] * 1e3, "amp_20ua_mv": amplitudes[1] * 1e3,
            "dev_db": abs(20 * math.log10(amplitudes[1] / amplitudes[0]))}


def acquire(folder):
    time, (vod, vo_a, vo_b, ambient, supply) = measure.read_wrdata(folder / "acquire.txt", 5)
    return acquisition.acquire_figures(time, vod, vo_a, vo_b, ambient, supply)


def power(folder):
    time, (i_vdd, i_vddd, vdd, vddd) = measure.read_wrdata(folder / "power.txt", 4)
    watts = measure.average_power(time, [(i_vdd, float(vdd[-1])), (i_vddd, float(vddd[-1]))],
                                  time[-1] - 5e-6, time[-1])
    return {"power_mw": watts * 1e3}


def func(folder):
    time, (vod,) = measure.read_wrdata(folder / "func.txt", 1)
    chips = measure.manchester(measure.prbs7())
    height = measure.eye_height(time, vod, chips, CHIP_TIME, FUNC_START)
    return {"eye_mv": height * 1e3, "boost_toggles": boost_toggles(folder)}


def boost_toggles(folder):
    """Turn-ons of each half's acquisition boost during the data, one
    figure a half: dn high sinks from the sink gate, upb low sources."""
    time, (dn_a, upb_a, dn_b, upb_b, supply) = measure.read_wrdata(folder / "boost.txt", 5)
    middle = float(supply[-1]) / 2
    return [measure.turn_ons(time, dn, middle, FUNC_START)
            + measure.turn_ons(time, upb, middle, FUNC_START, active_high=False)
            for dn, upb in ((dn_a, upb_a), (dn_b, upb_b))]


def dac(folder):
    outa, outb, away = measure.dac_sweep_currents(measure.read_table(folder / "dac.txt", 3))
    figures = {}
    for currents in (outa, outb):
        for name, value in measure.dac_figures(currents).items():
            figures.setdefault(name, []).append(value)
    figures["off_side_na"] = away * 1e9
    return figures


def dac_block(folder):
    """Worst |DNL| of the drawn DAC alone over both outputs, each in LSB of
    its own average step."""
    outa, outb, _ = measure.dac_sweep_currents(measure.read_table(folder / "dac_block.txt", 3))
    return {"dnl_lsb": max(measure.dac_figures(currents)["dnl_lsb"] for currents in (outa, outb))}


BENCHES = {"ac": ac, "noise": noise, "stab": stab, "tia": tia, "restore_loop": restore_loop,
           "outstage": outstage,
           "ambient": ambient, "acquire": acquire, "power": power, "func": func, "dac": dac,
           "dac_block": dac_block, "boost": boost_post.boost}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] not in BENCHES:
        print(f"usage: python3 -m onarx.post {{{','.join(BENCHES)}}} [FOLDER]", file=sys.stderr)
        return 2
    folder = Path(argv[1]) if len(argv) > 1 else Path(os.environ.get("SIGNOFF_DIR", ""))
    if not folder.is_dir():
        print(f"post: no run folder {folder}", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[argv[0]](folder)
    except MeasurementError as error:
        print(f"post: {argv[0]}: {error}", file=sys.stderr)
        return 1
    measure.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
