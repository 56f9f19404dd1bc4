# ----------------------------------------------------------------------------
# continuation.py: second pass of a bench from an ambient sweep
# ----------------------------------------------------------------------------
"""Turn the last point of a DC sweep into node sets for a second pass.

With 20 uA of ambient light the front end's operating point defeats
ngspice's gmin and source stepping, whose paths jump where the slow
DC-restore loop closes.  A DC sweep of the ambient from zero follows the
solution in small steps instead.  This script, run from the bench by
`shell`, reads that sweep and writes:

  continuation.nodeset  a .nodeset line for every circuit node at the
                        sweep's last point;
  pass2.sp              the bench itself with those node sets in place of
                        its own and its first pass (the control lines up to
                        the line "echo second pass") removed, for the bench
                        to source.

    python3 continuation.py RUN_DECK SWEEP_RAW
"""
import sys
from pathlib import Path

MARKER = "echo second pass"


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


def second_pass(deck_text, include):
    lines = deck_text.splitlines()
    try:
        begin = next(k for k, l in enumerate(lines) if l.strip().lower() == ".control")
        marker = next(k for k, l in enumerate(lines) if l.strip() == MARKER)
    except StopIteration:
        raise ContinuationError(f"the deck needs a .control section and a '{MARKER}' line") from None
    if marker < begin:
        raise ContinuationError(f"'{MARKER}' must stand inside the control section")
    # the bench's own starting guesses give way to the swept point
    netlist = [l for l in lines[:begin] if not l.lower().startswith(".nodeset")]
    return "\n".join(netlist + [f".include {include}", ".control"]
                     + lines[marker + 1:]) + "\n"


def main(argv):
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    deck, raw = (Path(a) for a in argv)
    try:
        names, values = read_ascii_raw(raw)
        Path("continuation.nodeset").write_text(node_sets(names, values))
        Path("pass2.sp").write_text(second_pass(deck.read_text(), "continuation.nodeset"))
    except (ContinuationError, OSError) as error:
        print(f"continuation: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
