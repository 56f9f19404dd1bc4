# ----------------------------------------------------------------------------
# bench.py: block testbenches at one corner or at the crossings
# ----------------------------------------------------------------------------
"""Run a plain deck at one corner, outside sign-off.

The deck's first line is its title.  Includes are resolved from the
project root, so a deck writes `.include circuits/tia_half.sp`.  Figures
printed as `name = value` are echoed.

    python3 -m onarx.bench benches/blocks/level_shifter_tb.sp --corner sf_cold_high
    python3 -m onarx.bench --crossings

The second form runs every block bench at every crossing, and the trim
procedure at both crossings of transistors and passives (ss with bcs, ff
with wcs) at -40, 27 and 125 C with 8 mismatch samples, and writes a
summary with each figure held to its block budget under build/crossings.
"""
import argparse
import json
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from onarx import measure, post, spice
from onarx.corners import CROSSING_RUNS, CornerError, all_corners, corner

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ROOT / "benches" / "blocks"
CELLS = ("bias_mirror", "tia_half", "dcr_integrator", "output_stage", "test_dac", "level_shifter",
         "acq_boost", "sink_range")
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")

# the trim at both crossings of transistors and passives, with mismatch
TRIM_CORNERS = ("ss_hot_bcs", "ff_cold_wcs")
TRIM_TEMPS = (27, -40, 125)
TRIM_SEEDS = range(1, 9)


# ============================================================================
# One deck at one corner
# ============================================================================
def header(name, seed=None):
    c = corner(name)
    suffix = "_mismatch" if seed is not None else ""
    process = c["process"]
    lines = [
        f"* run at {name}, {c['vdd']} V, {c['temp']} C",
        f".lib {spice.MODELS / 'cornerMOSlv.lib'} mos_{process}{suffix}",
        f".lib {spice.MODELS / 'cornerMOShv.lib'} mos_{process}{suffix}",
        f".lib {spice.MODELS / 'cornerRES.lib'} res_{c['res']}{suffix}",
        f".lib {spice.MODELS / 'cornerCAP.lib'} cap_{c['cap']}{suffix}",
        f".option seed={seed if seed is not None else 1}",
        f".temp {c['temp']}",
        f".param vdd={c['vdd']}",
        f".param vddd={c['vddd']}",
    ]
    return "\n".join(lines)


def parse_figures(log):
    """Figures printed as `name = value`, a list for each name."""
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            figures.setdefault(match.group(1), []).append(float(match.group(2)))
    return figures


def tia_loop_figures(folder):
    """Phase margin of the TIA loop at codes 0 and 15, from tia_half_tb."""
    return {f"pm_code{code}_deg": [post.input_loop_margin(Path(folder) / f"tia_loop_{code}.txt")]
            for code in (0, 15)}


# figures computed from the files that a deck writes, by deck name
POST = {"tia_half_tb": tia_loop_figures}


def run(deck, corner_name, seed=None, out=None, extra_params=()):
    deck = Path(deck)
    text = deck.read_text().splitlines()
    tag = corner_name if seed is None else f"{corner_name}_seed{seed}"
    folder = Path(out) if out else ROOT / "build" / "blocks" / deck.stem / tag
    # Extra parameters go ahead of the deck, for decks that expect them, and
    # again after its own, since ngspice keeps the last definition.
    split = next((k for k, line in enumerate(text) if k and line.strip().lower()
                  in (".control", ".end")), len(text))
    params = [f".param {p}" for p in extra_params]
    body = "\n".join([text[0], header(corner_name, seed)] + params + text[1:split]
                     + params + text[split:]) + "\n"
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("*.txt"):
        old.unlink()
    spice.write_spiceinit(folder)
    with open(folder / ".spiceinit", "a") as init:
        init.write(f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n")
        # the project's root for decks that call its scripts (benches/release.inc)
        init.write(f"setcs ROOT = {ROOT}\n")
    (folder / "run.sp").write_text(body)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    code = result.returncode
    figures = parse_figures(log)
    if deck.stem in POST and code == 0:
        try:
            figures.update(POST[deck.stem](folder))
        except measure.MeasurementError as error:
            log += f"\npost: {error}\n"
            code = 1
    (folder / "run.log").write_text(log)
    return code, figures, folder


# ============================================================================
# Trim procedure at a crossing
# ============================================================================
def signoff_options(config=ROOT / "signoff" / "onarx.toml"):
    """The [spice] options of the front end's sign-off configuration."""
    try:
        options = tomllib.loads(Path(config).read_text())["spice"]["options"]
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise CornerError(f"{config}: no [spice] options ({error})") from None
    if not isinstance(options, str) or not options.strip():
        raise CornerError(f"{config}: [spice] options must be a string")
    return options.strip()


def run_trim(corner_name, temp, folder, seed=None):
    """The trim command bench with a header and netlist written here."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    # the simulator options of the sign-off, under which the trim bench runs there
    (folder / "header.spice").write_text(
        header(corner_name, seed) + f"\n.option {signoff_options()}\n")
    (folder / "cells.spice").write_text(
        "".join(f".include {ROOT / 'circuits' / cell}.sp\n" for cell in CELLS))
    env = dict(os.environ,
               SIGNOFF_HEADER=str(folder / "header.spice"),
               SIGNOFF_NETLIST=str(folder / "cells.spice"),
               SIGNOFF_DIR=str(folder),
               SIGNOFF_TEMP=str(temp),
               SIGNOFF_CORNER=corner_name)
    result = subprocess.run([sys.executable, "-m", "onarx.trim"], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "trim.log").write_text(log)
    return result.returncode, parse_figures(result.stdout), folder


# ============================================================================
# Block budgets
# ============================================================================
# (figure, min, max, basis); a figure without a limit is only reported
TRIM_ROWS = [
    ("headroom_codes", 1, None, "trim_headroom row, 1 code"),
    ("gate_vrep_mv", None, 50, "trim_return_gate row, 50 mV"),
]
BUDGETS = {
    "level_shifter_tb": [
        ("delay_rise_ns", None, 20, "shifter row, 20 ns"),
        ("delay_fall_ns", None, 20, "shifter row, 20 ns"),
        ("ileak_na", None, 100, "no static current, leakage only"),
    ],
    "dcr_integrator_tb": [
        ("gm_int_ns", None, None, ""),
        ("dc_gain_db", 40, None, "plan 3, 40 dB"),
        ("out_low_v", None, 0.5, "plan 3, output from 0.5 V"),
        ("out_high_v", 2.4, None, "plan 3, output to 2.4 V"),
        ("i_total_ua", None, 2, "plan 3, 2 uA"),
        ("i_source_na", None, None, ""),
        ("i_sink_na", None, None, ""),
        ("park_err_mv", None, None, ""),
    ],
    "bias_mirror_tb": [
        ("vref_v", 1.05, 1.35, "plan 3, 1.2 V within 0.15 V"),
        ("vref_dcr_v", None, None, ""),
        ("vrep_v", None, None, ""),
        ("ib_dac_ua", None, None, ""),
        ("compliance_v", None, 1.0, "pins held 1 V below vdd"),
        ("vref_up_err_pct", None, 5, "start-up row, 5 %"),
    ],
    "output_stage_tb": [
        ("ad_dc", None, None, ""),
        ("pole_mhz", 8, None, "plan 3, 8 MHz"),
        ("tail_margin_v", 0, None, "headroom at 1.45 V inputs"),
        ("i_total_ua", None, None, ""),
    ],
    "test_dac_tb": [
        ("lsb_na", None, None, ""),
        ("fs_na", None, None, ""),
        ("fs_err_pct", None, 1, "specification, 1 %"),
        ("step_err_pct", None, 0.5, "plan 5.1, 0.5 %"),
    ],
    "tia_half_tb": [
        ("zt_kohm", None, None, ""),
        ("bw_mhz", 1.5, None, "specification, 1.5 MHz"),
        ("peaking_db", None, None, ""),
        ("pm_code0_deg", 60, None, "review R12, 60 deg"),
        ("pm_code15_deg", 60, None, "review R12, 60 deg"),
    ],
    "acq_boost_tb": [
        ("up_na", 150, None, "boost row, 150 nA"),
        ("down_na", 150, None, "boost row, 150 nA"),
        ("window_lo_mv", 150, 420, "boost row, 150 to 420 mV"),
        ("window_hi_mv", 150, 420, "boost row, 150 to 420 mV"),
        ("inside_125c_pa", None, 100, "boost row, 100 pA"),
        ("off_pa", None, 100, "boost row, 100 pA"),
    ],
    "sink_range_tb": [
        ("gm_ratio", None, 1.6, "high-pass corner 5 kHz at 50 uA"),
        ("gate_margin_v", 0.3, None, "plan 10.2, 0.3 V under the integrator's limit"),
        ("main_vds_margin_v", 0, None, "main sink out of triode at 51 uA"),
    ],
    "trim_27": [
        ("code_a", None, None, ""),
        ("code_b", None, None, ""),
        ("zt_kohm", 196, 204, "specification, 200 kOhm within 2 %"),
    ] + TRIM_ROWS,
    "trim_-40": [("zt_kohm", 192, 208, "specification, 200 kOhm within 4 %")] + TRIM_ROWS,
    "trim_125": [("zt_kohm", 192, 208, "specification, 200 kOhm within 4 %")] + TRIM_ROWS,
}


def judge(value, low, high):
    if low is None and high is None:
        return ""
    if value != value:
        return "missed"
    if (low is not None and value < low) or (high is not None and value > high):
        return "missed"
    return "met"


def limit_text(low, high):
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if low is not None:
        return f">= {low:g}"
    if high is not None:
        return f"<= {high:g}"
    return ""


def summarise(results):
    """Rows of (bench, corner, figure, value, limit, verdict) and the misses.

    results holds (bench, corner, exit code, figures).  A failed run, or a
    budgeted figure that the run did not print, is a miss.
    """
    rows, misses = [], 0
    for bench, corner_name, code, figures in results:
        if code != 0:
            rows.append((bench, corner_name, "run", "failed", "", "failed"))
            misses += 1
        for figure, low, high, _ in BUDGETS[bench]:
            values = figures.get(figure)
            if not values:
                if low is not None or high is not None:
                    rows.append((bench, corner_name, figure, "missing", limit_text(low, high), "missed"))
                    misses += 1
                continue
            for value in values:
                verdict = judge(value, low, high)
                misses += verdict == "missed"
                rows.append((bench, corner_name, figure, f"{value:.4g}", limit_text(low, high), verdict))
    return rows, misses


def crossings(out, jobs=2):
    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    cases = [(deck, name) for deck in sorted(BLOCKS.glob("*_tb.sp")) for name in CROSSING_RUNS]

    def block(case):
        deck, name = case
        code, figures, folder = run(deck, name, out=out / deck.stem / name)
        print(f"{deck.stem} at {name}: exit {code}, {folder / 'run.log'}", flush=True)
        return deck.stem, name, code, figures

    def trim(case):
        corner_name, temp, seed = case
        code, figures, folder = run_trim(corner_name, temp,
                                         out / "trim" / f"{corner_name}_{temp}_seed{seed}", seed)
        print(f"trim at {corner_name}, {temp} C, sample {seed}: exit {code}, {folder / 'trim.log'}",
              flush=True)
        return f"trim_{temp}", f"{corner_name} sample {seed}", code, figures

    trims = [(name, temp, seed) for name in TRIM_CORNERS for temp in TRIM_TEMPS for seed in TRIM_SEEDS]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(block, cases)) + list(pool.map(trim, trims))

    rows, misses = summarise(results)
    widths = [max(len(str(row[k])) for row in rows + [("bench", "corner", "figure", "value", "budget", "verdict")])
              for k in range(6)]
    lines = [f"crossings, schematic: python3 -m onarx.bench --crossings ({len(results)} runs)", ""]
    for row in [("bench", "corner", "figure", "value", "budget", "verdict")] + rows:
        lines.append("  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip())
    lines += ["", f"{misses} missed or failed"]
    (out / "summary.txt").write_text("\n".join(lines) + "\n")
    (out / "summary.json").write_text(json.dumps(
        [{"bench": b, "corner": c, "exit": code, "figures": f} for b, c, code, f in results], indent=1))
    print("\n".join(lines))
    return misses


# ============================================================================
# Command line
# ============================================================================
def main():
    parser = argparse.ArgumentParser(description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("deck", nargs="?")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--seed", type=int)
    parser.add_argument("--param", action="append", default=[],
                        help="extra .param, as name=value")
    parser.add_argument("--crossings", action="store_true",
                        help="every block bench at every crossing, and the trim")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once")
    parser.add_argument("--out", default=str(ROOT / "build" / "crossings"))
    args = parser.parse_args()
    try:
        known = all_corners()
    except CornerError as error:
        parser.error(str(error))
    if args.crossings:
        sys.exit(1 if crossings(args.out, args.jobs) else 0)
    if not args.deck:
        parser.error("a deck or --crossings is needed")
    if args.corner not in known:
        parser.error(f"unknown corner {args.corner} (known: {', '.join(known)})")
    code, figures, folder = run(args.deck, args.corner, args.seed, extra_params=args.param)
    for name, values in figures.items():
        for value in values:
            print(f"{name} = {value:.6g}")
    if code != 0 or not figures:
        print(f"run failed or printed no figure, see {folder / 'run.log'}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
