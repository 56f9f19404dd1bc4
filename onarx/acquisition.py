# ----------------------------------------------------------------------------
# acquisition.py: time the output is lost after an ambient step
# ----------------------------------------------------------------------------
"""Acquisition time of the DC-restore loops, from benches/acquisition.sp.

The output counts as lost from an ambient step until the 100 kHz
amplitude of Vod stays within 1 dB of its settled value and neither TIA
output is within 0.3 V of a rail.  The amplitude is fitted over windows
of two signal periods, one period apart, and the settled value is the
amplitude over the last ten periods before the next step (or the end).

    python3 -m onarx.acquisition --corner tt --corner ss_hot

Each corner runs with fast acquisition off and on (fast_acq low and high,
run folders CORNER and CORNER_fast).
"""
import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from onarx import bench, measure
from onarx.corners import CornerError, corner
from onarx.measure import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "acquisition.sp"
SIGNAL_HZ = 100e3
WINDOW_PERIODS = 2
SETTLED_PERIODS = 10
TOLERANCE_DB = 1.0
RAIL_MARGIN = 0.3
STEP_AMPS = 20e-6


def step_edges(time, ambient):
    """Times where the ambient current crosses half its step, rising and falling."""
    time, ambient = measure.check_wave(time, ambient)
    half = STEP_AMPS / 2
    above = ambient > half
    edges = {"rise": [], "fall": []}
    for k in np.flatnonzero(above[1:] != above[:-1]):
        share = (half - ambient[k]) / (ambient[k + 1] - ambient[k])
        edges["rise" if above[k + 1] else "fall"].append(time[k] + share * (time[k + 1] - time[k]))
    if len(edges["rise"]) != 1 or len(edges["fall"]) != 1 or edges["fall"][0] <= edges["rise"][0]:
        raise MeasurementError("need one rising ambient step followed by one falling step")
    return edges["rise"][0], edges["fall"][0]


def lost_time(time, vod, vo_a, vo_b, vdd, step, end, frequency=SIGNAL_HZ):
    """Time from step until the output is back, and the settled amplitude.

    The output is back from the end of the last failing window on.  A
    window fails when its amplitude is more than 1 dB from the settled
    one or a TIA output comes within RAIL_MARGIN of vss or vdd.
    """
    time, vod = measure.check_wave(time, vod)
    _, vo_a = measure.check_wave(time, vo_a)
    _, vo_b = measure.check_wave(time, vo_b)
    period = 1 / frequency
    window = WINDOW_PERIODS * period
    if not time[0] <= step < end - (SETTLED_PERIODS + WINDOW_PERIODS) * period or end > time[-1]:
        raise MeasurementError("step and end leave no room for the windows")
    settled = measure.sine_amplitude(time, vod, frequency, end - SETTLED_PERIODS * period, end)
    if settled <= 0:
        raise MeasurementError("no signal at the output when settled")

    last_bad = None
    start = step
    while start + window <= end + 1e-12 * end:
        stop = min(start + window, end)
        amplitude = measure.sine_amplitude(time, vod, frequency, start, stop)
        inside = (time >= start) & (time <= stop)
        levels = np.concatenate([vo_a[inside], vo_b[inside]])
        saturated = levels.size and (levels.min() < RAIL_MARGIN or levels.max() > vdd - RAIL_MARGIN)
        off = amplitude <= 0 or abs(20 * math.log10(amplitude / settled)) > TOLERANCE_DB
        if saturated or off:
            last_bad = stop
        start += period
    if last_bad is not None and last_bad > end - SETTLED_PERIODS * period:
        raise MeasurementError(f"output not back by {end * 1e3:.3g} ms")
    return (0.0 if last_bad is None else float(last_bad - step)), float(settled)


def figures(time, vod, vo_a, vo_b, ambient, vdd):
    """Lost time after each step (ms) and the amplitudes (mV)."""
    rise, fall = step_edges(time, ambient)
    period = 1 / SIGNAL_HZ
    dark = measure.sine_amplitude(time, vod, SIGNAL_HZ, rise - SETTLED_PERIODS * period, rise)
    up, lit = lost_time(time, vod, vo_a, vo_b, vdd, rise, fall)
    down, back = lost_time(time, vod, vo_a, vo_b, vdd, fall, float(time[-1]))
    return {"lost_up_ms": up * 1e3, "lost_down_ms": down * 1e3,
            "amp_dark_mv": dark * 1e3, "amp_20ua_mv": lit * 1e3, "amp_back_mv": back * 1e3}


def supply_settled(time, supply, share=0.999):
    """First time at which the supply reaches share of its final value."""
    time, supply = measure.check_wave(time, supply)
    final = float(supply[-1])
    if final <= 0:
        raise MeasurementError("the supply never rises")
    reached = np.flatnonzero(supply >= share * final)
    if reached.size == 0 or reached[0] == 0:
        raise MeasurementError("no supply ramp at the start of the run")
    return float(time[reached[0]])


def acquire_figures(time, vod, vo_a, vo_b, ambient, supply):
    """Lost times of the acquire bench (ms): after each ambient step, or
    after the end of the supply ramp when the ambient is on from the start."""
    time, ambient = measure.check_wave(time, ambient)
    vdd = float(supply[-1])
    if np.all(ambient > STEP_AMPS / 2):
        start = supply_settled(time, supply)
        lost, settled = lost_time(time, vod, vo_a, vo_b, vdd, start, float(time[-1]))
        return {"lost_ms": [lost * 1e3], "amp_mv": [settled * 1e3]}
    rise, fall = step_edges(time, ambient)
    up, lit = lost_time(time, vod, vo_a, vo_b, vdd, rise, fall)
    down, back = lost_time(time, vod, vo_a, vo_b, vdd, fall, float(time[-1]))
    return {"lost_ms": [up * 1e3, down * 1e3], "amp_mv": [lit * 1e3, back * 1e3]}


def measure_run(folder, vdd):
    time, (vod, vo_a, vo_b, ambient) = measure.read_wrdata(Path(folder) / "acquisition.txt", 4)
    return figures(time, vod, vo_a, vo_b, ambient, vdd)


def curve(record, out, corner="tt"):
    """TIA output A and Vod after the step up, fast acquisition off and on,
    from the record's run folders CORNER and CORNER_fast."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4.6), sharex=True)
    for tag, label in ((corner, "fast_acq low"), (f"{corner}_fast", "fast_acq high")):
        time, (vod, vo_a, _, ambient) = measure.read_wrdata(Path(record) / tag / "acquisition.txt", 4)
        rise, _ = step_edges(time, ambient)
        shown = (time >= rise - 0.1e-3) & (time <= rise + 2.5e-3)
        upper.plot((time[shown] - rise) * 1e3, vo_a[shown], lw=0.8, label=label)
        lower.plot((time[shown] - rise) * 1e3, vod[shown] * 1e3, lw=0.5, label=label)
    upper.set_ylabel("vo_a (V)")
    lower.set_ylabel("Vod (mV)")
    lower.set_xlabel("time after the 0 to 20 uA step (ms)")
    upper.set_title(f"Acquisition at {corner}, schematic, 200 nA pp at 100 kHz on ina", fontsize=9)
    for axes in (upper, lower):
        axes.grid(True, alpha=0.3)
    upper.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=90, metadata={
        "Description": "acquisition with fast acquisition off and on; generated by "
                       "python3 -m onarx.acquisition from its own runs (make acquisition)"})
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--corner", action="append", required=True)
    parser.add_argument("--out", default=str(ROOT / "build" / "acquisition"))
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once")
    parser.add_argument("--plot", help="PNG of the first corner's step up, mode off and on")
    args = parser.parse_args()
    out = Path(args.out).resolve()
    try:
        supplies = {name: corner(name)["vdd"] for name in args.corner}
    except CornerError as error:
        parser.error(str(error))

    def one(case):
        name, fast = case
        tag = f"{name}_fast" if fast else name
        code, _, folder = bench.run(DECK, name, out=out / tag, extra_params=[f"fast={fast}"])
        if code != 0:
            return tag, None, f"ngspice exit {code}, see {folder / 'run.log'}"
        try:
            return tag, measure_run(folder, supplies[name]), None
        except MeasurementError as error:
            return tag, None, str(error)

    cases = [(name, fast) for name in args.corner for fast in (0, 1)]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(one, cases))
    lines = ["acquisition, schematic: python3 -m onarx.acquisition "
             + " ".join(f"--corner {name}" for name in args.corner)]
    failed = False
    for name, found, error in results:
        if error:
            failed = True
            lines.append(f"{name}: failed: {error}")
            continue
        lines += [f"{name}: {figure} = {value:.4g}" for figure, value in found.items()]
    out.mkdir(parents=True, exist_ok=True)
    (out / "summary.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    if args.plot and not failed:
        curve(out, args.plot, args.corner[0])
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
