# ----------------------------------------------------------------------------
# flow.py: stock OpenROAD flow of the test-mode sequencer
# ----------------------------------------------------------------------------
"""Stock ORFS flow of the sequencer, run as the flow bench.

The routed block is timed at each corner in a session of its own, with
only that corner's Liberty and the flow's extracted parasitics loaded.

    python3 -m onarx.flow [--out DIR]
"""
import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
CONSTRAINTS = ROOT / "flow" / "constraint.sdc"
STA_SCRIPT = ROOT / "flow" / "sta.tcl"
DESIGN = "onarx_sequencer"
PLATFORM = "ihp-sg13g2"
CORES = 2
CORNER_LIBS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

WORST_SLACK = re.compile(r"worst slack (max|min) (-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)")
ROUTER_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
DIE_AREA = re.compile(r"DIEAREA \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \) ;")
DEF_UNITS = re.compile(r"UNITS DISTANCE MICRONS (\d+) ;")


class FlowError(RuntimeError):
    pass


# ---------------------------------------------------------------- report parsing
def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"{what}: {text!r} is not finite")
    return value


def read_slack(text):
    """Worst setup and hold slack (ns) from one STA log."""
    found = {}
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith("worst slack"):
            continue
        match = WORST_SLACK.fullmatch(line)
        if not match:
            raise FlowError(f"unparsed slack line {line!r}")
        kind, value = match.groups()
        if kind in found:
            raise FlowError(f"worst {kind} slack is reported twice")
        found[kind] = number(value, f"worst {kind} slack")
    for kind in ("max", "min"):
        if kind not in found:
            raise FlowError(f"no worst {kind} slack in the timing log")
    return found["max"], found["min"]


def worst_slack(by_corner):
    """Worst setup and hold slack over the corners, from {corner: (setup, hold)}."""
    if not by_corner:
        raise FlowError("no corner was timed")
    setup = min(slacks[0] for slacks in by_corner.values())
    hold = min(slacks[1] for slacks in by_corner.values())
    return setup, hold


def router_violations(log_text):
    """Violations after the detailed router's last iteration, from its log."""
    counts = []
    for line in log_text.splitlines():
        if "DRT-0199" not in line:
            continue
        match = ROUTER_COUNT.search(line)
        if not match:
            raise FlowError(f"unparsed router line {line.strip()!r}")
        counts.append(int(match.group(1)))
    if not counts:
        raise FlowError("the router log holds no violation count")
    return counts[-1]


def report_violations(report_text):
    """Entries in the detailed router's final DRC report."""
    count = 0
    for line in report_text.splitlines():
        stripped = line.strip()
        if not stripped:
            continue
        if stripped.startswith("violation type:"):
            count += 1
        elif not stripped.startswith(("srcs:", "bbox =")):
            raise FlowError(f"unparsed line in the DRC report {stripped!r}")
    return count


def route_violations(log_text, report_text):
    """Final violation count, which the log and the report must agree on."""
    logged = router_violations(log_text)
    reported = report_violations(report_text)
    if logged != reported:
        raise FlowError(f"the router logs {logged} violations and its report lists {reported}")
    return logged


def die_size(def_text):
    """Die width and height (um) from a DEF."""
    units = DEF_UNITS.search(def_text)
    area = DIE_AREA.search(def_text)
    if not units or not area:
        raise FlowError("no DIEAREA or UNITS in the final DEF")
    scale = int(units.group(1))
    x0, y0, x1, y1 = (int(value) for value in area.groups())
    return (x1 - x0) / scale, (y1 - y0) / scale


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None


# ---------------------------------------------------------------- runs
class Run:
    def __init__(self, out):
        self.out = Path(out).resolve()
        self.work = self.out / "orfs"
        tail = Path(PLATFORM) / DESIGN / "base"
        self.results = self.work / "results" / tail
        self.logs = self.work / "logs" / tail
        self.reports = self.work / "reports" / tail


def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at an ORFS flow folder")
    return Path(home).resolve()


def tool_env():
    env = dict(os.environ)
    # abc writes its scratch files under TMPDIR, which is pinned to /tmp
    # whatever the caller's environment holds.
    env["TMPDIR"] = "/tmp"
    return env


def run_flow(run, home):
    if run.work.is_relative_to(home):
        raise FlowError("the run folder lies inside FLOW_HOME")
    if run.work.exists():
        shutil.rmtree(run.work)
    run.work.mkdir(parents=True)
    command = [
        "make", "-f", str(home / "Makefile"),
        f"DESIGN_CONFIG={CONFIG}",
        f"WORK_HOME={run.work}",
        f"NUM_CORES={CORES}",
    ]
    log = run.out / "flow.log"
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=run.work, env=tool_env(),
                                stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = read_text(log).splitlines()[-20:]
        raise FlowError("the flow failed (exit %d), last lines:\n%s"
                        % (result.returncode, "\n".join(tail)))


def time_corner(run, home, corner):
    env = tool_env()
    env.update({
        "ONARX_LIB": str(home / "platforms" / PLATFORM / "lib" / CORNER_LIBS[corner]),
        "ONARX_ODB": str(run.results / "6_final.odb"),
        "ONARX_SPEF": str(run.results / "6_final.spef"),
        "ONARX_SDC": str(CONSTRAINTS),
    })
    for name in ("ONARX_ODB", "ONARX_SPEF"):
        if not Path(env[name]).is_file():
            raise FlowError(f"the flow left no {Path(env[name]).name}")
    log = run.out / f"sta_{corner}.log"
    command = ["openroad", "-no_init", "-threads", str(CORES), "-exit", str(STA_SCRIPT)]
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=run.out, env=env,
                                stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"timing at the {corner} corner failed (exit {result.returncode}), see {log}")
    return read_slack(read_text(log))


def summary(run, by_corner, seconds):
    metrics_path = run.logs / "6_report.json"
    try:
        metrics = json.loads(read_text(metrics_path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{metrics_path} is not JSON: {error}") from None
    width, height = die_size(read_text(run.results / "6_final.def"))
    lines = []
    for key, label in (("finish__design__instance__count__stdcell", "cells, fill excluded"),
                       ("finish__design__instance__area__stdcell", "cell area (um2)"),
                       ("finish__design__core__area", "core area (um2)"),
                       ("finish__design__die__area", "die area (um2)")):
        if key not in metrics:
            raise FlowError(f"{metrics_path} has no {key}")
        lines.append(f"{label}: {metrics[key]:g}")
    lines.append(f"die size (um): {width:g} x {height:g}")
    for corner, (setup, hold) in by_corner.items():
        lines.append(f"{corner} corner: setup slack {setup:.4f} ns, hold slack {hold:.4f} ns")
    lines.append(f"run time: {seconds:.0f} s")
    text = "\n".join(lines) + "\n"
    (run.out / "flow_summary.txt").write_text(text)
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m onarx.flow")
    parser.add_argument("--out", help="run folder, when SIGNOFF_DIR is unset")
    args = parser.parse_args(argv)
    out = os.environ.get("SIGNOFF_DIR") or args.out
    if not out:
        print("flow: needs SIGNOFF_DIR or --out", file=sys.stderr)
        return 2

    start = time.monotonic()
    try:
        run = Run(out)
        home = flow_home()
        run_flow(run, home)
        by_corner = {corner: time_corner(run, home, corner) for corner in CORNER_LIBS}
        setup, hold = worst_slack(by_corner)
        violations = route_violations(read_text(run.logs / "5_2_route.log"),
                                      read_text(run.reports / "5_route_drc.rpt"))
        print(summary(run, by_corner, time.monotonic() - start), end="", file=sys.stderr)
    except (FlowError, OSError, subprocess.SubprocessError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
