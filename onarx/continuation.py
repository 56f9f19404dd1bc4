# ----------------------------------------------------------------------------
# continuation.py: next pass of a bench from the last point of a run
# ----------------------------------------------------------------------------
"""Turn the last point of a run into node sets for the next pass.

The dark operating point defeats ngspice's gmin and source stepping at
some corners: each sink gate is the output of an integrator, bound only
by the balance of two nA currents, so Newton steps from far away throw
the loop out of range.  The benches therefore reach it as a tester does.
Their first pass starts from the operating point with test_en high,
where each restore loop is parked and its gate tied to the replica,
releases test_en and lets the loops settle in a short transient (stage
'release').  A bench with ambient light then follows the ambient
current up from that dark point in small DC steps (stage 'ambient'),
because with 20 uA the stepping paths jump where the slow loop closes.
This script, run from the bench by `shell`, reads the last run and
writes, for the stage named:

  release:  release.nodeset and dark_pass.sp, the bench from the line
            "echo dark pass" on;
  ambient:  continuation.nodeset and pass2.sp, the bench from the line
            "echo second pass" on (the default).

Each written deck is the bench's netlist with a .nodeset line for every
circuit node at the run's last point in place of its own node sets,
and with the control lines up to the stage's marker removed, for the
bench to source.

    python3 continuation.py RUN_DECK SWEEP_RAW [release|ambient]
"""
import sys
from pathlib import Path

MARKER = "echo second pass"

# stage: (marker of the next pass, node-set file, deck of the next pass)
STAGES = {
    "release": ("echo dark pass", "release.nodeset", "dark_pass.sp"),
    "ambient": (MARKER, "continuation.nodeset", "pass2.sp"),
}


class ContinuationError(RuntimeError):
    pass


def read_ascii_raw(path):
    """Names and the last point of an ngspice ASCII raw file."""
    lines = Path(path).read_text().splitlines()
    try:
        count = int(next(l for l in lines if l.startswith("No. Variables:")).split(":")[1])
        points = int(next(l for l in lines if l.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise ContinuationError(f"{path}: not an ASCII raw file") from None
    names = [lines[start + k].split()[1] for k in range(count)]
    numbers = [line.split()[-1] for line in lines[values_at:] if line.strip()]
    if points < 1 or len(numbers) != points * count:
        raise ContinuationError(f"{path}: expected {points} points of {count} values")
    try:
        last = [float(value) for value in numbers[-count:]]
    except ValueError as error:
        raise ContinuationError(f"{path}: {error}") from None
    return names, last


def node_sets(names, values):
    lines = []
    for name, value in zip(names, values):
        # device-internal nodes carry a '#', and the sweep's own scale is no node
        if name.startswith("v(") and "#" not in name and name != "v(v-sweep)":
            lines.append(f".nodeset {name}={value:.9g}")
    if not lines:
        raise ContinuationError("the sweep holds no node voltage")
    return "\n".join(lines) + "\n"


def second_pass(deck_text, include, marker_text=MARKER):
    lines = deck_text.splitlines()
    try:
        begin = next(k for k, l in enumerate(lines) if l.strip().lower() == ".control")
        marker = next(k for k, l in enumerate(lines) if l.strip() == marker_text)
    except StopIteration:
        raise ContinuationError(f"the deck needs a .control section and a '{marker_text}' line") from None
    if marker < begin:
        raise ContinuationError(f"'{marker_text}' must stand inside the control section")
    # the bench's own starting guesses give way to the swept point
    netlist = [l for l in lines[:begin] if not l.lower().startswith(".nodeset")]
    return "\n".join(netlist + [f".include {include}", ".control"]
                     + lines[marker + 1:]) + "\n"


def main(argv):
    stage = argv[2] if len(argv) == 3 else "ambient"
    if len(argv) not in (2, 3) or stage not in STAGES:
        print(__doc__, file=sys.stderr)
        return 2
    deck, raw = (Path(a) for a in argv[:2])
    marker, nodeset, next_deck = STAGES[stage]
    try:
        names, values = read_ascii_raw(raw)
        Path(nodeset).write_text(node_sets(names, values))
        Path(next_deck).write_text(second_pass(deck.read_text(), nodeset, marker))
    except (ContinuationError, OSError) as error:
        print(f"continuation: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
