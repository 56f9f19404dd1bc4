# ----------------------------------------------------------------------------
# seq.py: sequencer bench and reset test in Icarus
# ----------------------------------------------------------------------------
"""Run the sequencer's self-checking bench and its reset test as the seq bench.

    python3 -m onarx.seq

Both benches are compiled with iverilog into $SIGNOFF_DIR (a temporary
folder when it is unset) and run with vvp.  Each prints one count, which is
printed again here.  A failed compile or run, or a count that is missing,
repeated or garbled, is an error with a non-zero exit.
"""
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "logic" / "onarx_sequencer.sv"
BENCHES = (
    ("failures", "onarx_sequencer_tb", ROOT / "logic" / "tb" / "onarx_sequencer_tb.sv"),
    ("unknown_outputs", "onarx_sequencer_reset_tb",
     ROOT / "logic" / "tb" / "onarx_sequencer_reset_tb.sv"),
)


class SeqError(RuntimeError):
    pass


def read_count(text, name):
    """The count that a bench printed as `name = N`, exactly once."""
    counts = []
    for line in text.splitlines():
        head, equals, value = line.partition("=")
        if head.strip() != name:
            continue
        if not equals or not re.fullmatch(r"\s*\d+\s*", value):
            raise SeqError(f"garbled line {line!r}")
        counts.append(int(value))
    if not counts:
        raise SeqError(f"no line '{name} = N' in the bench output")
    if len(counts) > 1:
        raise SeqError(f"'{name}' printed {len(counts)} times")
    return counts[0]


def tail(text, lines=5):
    return "\n".join(text.strip().splitlines()[-lines:])


def run_bench(top, sources, folder):
    """Compile and run one bench; its output, or SeqError if it did not finish."""
    folder = Path(folder)
    image = folder / f"{top}.vvp"
    build = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(image)] + [str(s) for s in sources],
        capture_output=True, text=True)
    (folder / f"{top}.compile.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        raise SeqError(f"iverilog failed on {top}:\n{tail(build.stderr)}")

    run = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True)
    (folder / f"{top}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or "FATAL" in run.stdout + run.stderr:
        raise SeqError(f"{top} stopped early (vvp exit {run.returncode}):\n"
                       f"{tail(run.stdout + run.stderr)}")
    return run.stdout


def run_all(folder):
    counts = {}
    for name, top, source in BENCHES:
        counts[name] = read_count(run_bench(top, [RTL, source], folder), name)
    return counts


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    try:
        if folder:
            counts = run_all(folder)
        else:
            with tempfile.TemporaryDirectory(prefix="onarx_seq_") as scratch:
                counts = run_all(scratch)
    except (SeqError, OSError) as error:
        print(f"seq: {error}", file=sys.stderr)
        return 1
    for name, count in counts.items():
        print(f"{name} = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
