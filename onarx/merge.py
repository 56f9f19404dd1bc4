# ----------------------------------------------------------------------------
# merge.py: parallel transistor fingers of an extraction merged
# ----------------------------------------------------------------------------
"""Merge the parallel fingers of every transistor in an extracted netlist.

Magic writes each finger of a drawn transistor as a device of its own, so
the extracted core carries about 1270 transistors where its schematic has
about 500, and every Newton step evaluates each of them.  Fingers with the
same model, gate, bulk, width, length and drain-source pair are one device
of m fingers, as the schematic writes it: the kit's models scale with the
width of a finger, so the fingers keep their own width, and each merged
device takes the mean of its fingers' junction areas and perimeters.  A
finger drawn the other way round counts its drain terms as source terms.
Resistors, capacitors and every other line pass unchanged.

The merged netlist solves the same operating point and small-signal
response.  Its mismatch is the kit's for an m-finger device, as in the
schematic: the threshold and mobility draws scale with the whole gate
area, but the 3 nm width and length draws are shared by the m fingers,
where drawn fingers would each take their own.

    python3 -m onarx.merge EXTRACTED MERGED
"""
import re
import sys
from pathlib import Path

MOS = re.compile(r"^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_\w+_[np]mos)\s+(.*)$", re.I)
VALUE = re.compile(r"^([0-9.]+(?:e[-+]?[0-9]+)?)([munpf]?)$", re.I)
SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
SUMMED = ("ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


class MergeError(RuntimeError):
    pass


def number(text):
    match = VALUE.match(text)
    if not match:
        raise MergeError(f"not a number: {text}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def parameters(text):
    values = {}
    for item in text.split():
        key, equals, value = item.partition("=")
        if not equals:
            raise MergeError(f"not a parameter: {item}")
        values[key.lower()] = value
    for key in ("w", "l", *SUMMED):
        if key not in values:
            raise MergeError(f"transistor without {key}: {text}")
    for key in ("m", "ng", "nf"):
        if key in values:
            raise MergeError(f"transistor with {key}, which this merge does not scale: {text}")
    return values


def merge_parallel(text):
    """The netlist with parallel fingers merged, in the order of each
    device's first finger, and the number of transistors before and after."""
    out, groups = [], {}
    before = 0
    for line in text.splitlines():
        match = MOS.match(line.strip())
        if not match:
            out.append(line)
            continue
        before += 1
        name, drain, gate, source, bulk, model, rest = match.groups()
        values = parameters(rest)
        key = (model.lower(), gate, bulk, frozenset((drain, source)), number(values["w"]),
               number(values["l"]))
        if key not in groups:
            groups[key] = {"name": name, "pins": (drain, gate, source, bulk), "model": model,
                           "values": values, "sums": {k: 0.0 for k in SUMMED}, "count": 0}
            out.append(key)
        group = groups[key]
        group["count"] += 1
        flipped = drain != group["pins"][0]
        for term in SUMMED:
            target = SWAPPED.get(term, term) if flipped else term
            group["sums"][target] += number(values[term])
    lines = []
    for item in out:
        if not isinstance(item, tuple):
            lines.append(item)
            continue
        group = groups[item]
        values = dict(group["values"])
        for term, total in group["sums"].items():
            values[term] = f"{total / group['count']:.6g}"
        if group["count"] > 1:
            values["m"] = str(group["count"])
        rest = " ".join(f"{key}={value}" for key, value in values.items())
        lines.append(f"{group['name']} {' '.join(group['pins'])} {group['model']} {rest}")
    if before == 0:
        raise MergeError("the netlist holds no transistor")
    return "\n".join(lines) + "\n", before, len(groups)


def main(argv):
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        merged, before, after = merge_parallel(Path(argv[0]).read_text())
        Path(argv[1]).write_text(merged)
    except (MergeError, OSError) as error:
        print(f"merge: {error}", file=sys.stderr)
        return 1
    print(f"merge: {before} transistors merged into {after}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
