# ----------------------------------------------------------------------------
# bench.py: run a block testbench at one corner
# ----------------------------------------------------------------------------
"""Run a plain deck at one corner, outside sign-off.

The deck's first line is its title.  Includes are resolved from the
project root, so a deck writes `.include circuits/tia_half.sp`.  Figures
printed as `name = value` are echoed.

    python3 -m onarx.bench benches/blocks/level_shifter_tb.sp --corner sf_cold_high
"""
import argparse
import re
import subprocess
import sys
from pathlib import Path

from onarx import spice
from onarx.corners import CORNERS, corner

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")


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


def run(deck, corner_name, seed=None, out=None, extra_params=()):
    deck = Path(deck)
    text = deck.read_text().splitlines()
    tag = corner_name if seed is None else f"{corner_name}_seed{seed}"
    folder = Path(out) if out else ROOT / "build" / "blocks" / deck.stem / tag
    params = "\n".join(f".param {p}" for p in extra_params)
    body = "\n".join([text[0], header(corner_name, seed), params] + text[1:]) + "\n"
    folder.mkdir(parents=True, exist_ok=True)
    spice.write_spiceinit(folder)
    with open(folder / ".spiceinit", "a") as init:
        init.write(f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n")
    (folder / "run.sp").write_text(body)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return result.returncode, figures, folder


def main():
    parser = argparse.ArgumentParser(description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--seed", type=int)
    parser.add_argument("--param", action="append", default=[],
                        help="extra .param, as name=value")
    args = parser.parse_args()
    code, figures, folder = run(args.deck, args.corner, args.seed, extra_params=args.param)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if code != 0 or not figures:
        print(f"run failed or printed no figure, see {folder / 'run.log'}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
