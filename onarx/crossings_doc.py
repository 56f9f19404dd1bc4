# ----------------------------------------------------------------------------
# crossings_doc.py: crossing tables from the summary of make crossings
# ----------------------------------------------------------------------------
"""Write the result tables of doc/crossings.rst from build/crossings/summary.json.

    python3 -m onarx.crossings_doc [SUMMARY] [DOCUMENT]

The tables go between the document's '.. generated crossings begin' and
'.. generated crossings end'.  A missing or garbled summary is an error.
"""
import json
import math
import sys
from pathlib import Path

from onarx.bench import BUDGETS, judge, limit_text
from onarx.datasheet import rst_table

ROOT = Path(__file__).resolve().parent.parent
BEGIN, END = ".. generated crossings begin", ".. generated crossings end"
TRIM_TEMPS = ("27", "-40", "125")


class CrossingsError(RuntimeError):
    pass


def load(path):
    try:
        runs = json.loads(Path(path).read_text())
        return [(run["bench"], run["corner"], int(run["exit"]), run["figures"]) for run in runs]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise CrossingsError(f"{path}: no crossing summary ({error})") from None


def number(value):
    return "no value" if value is None or not math.isfinite(value) else f"{value:.4g}"


def block_tables(runs):
    """One table for each block bench: its budgeted figures at each crossing."""
    parts = []
    for bench in sorted({b for b, *_ in runs if not b.startswith("trim_")}):
        figures = [(name, low, high) for name, low, high, _ in BUDGETS[bench]]
        rows = []
        for _, corner, code, values in (r for r in runs if r[0] == bench):
            cells, verdict = [], "met" if code == 0 else "failed"
            for name, low, high in figures:
                found = values.get(name) or []
                cells.append(" / ".join(number(v) for v in found) or "no value")
                if (low is not None or high is not None) and (
                        not found or any(judge(v, low, high) == "missed" for v in found)):
                    verdict = "missed"
            rows.append([corner] + cells + [verdict])
        header = ["Crossing"] + [f"{name} ({limit_text(low, high) or 'no budget'})"
                                 for name, low, high in figures] + ["Verdict"]
        parts.append(f"**{bench}**\n\n" + rst_table(header, rows))
    return parts


def trim_table(runs):
    """The trim at each crossing and temperature, over its mismatch samples."""
    groups = {}
    for bench, corner, code, values in runs:
        if bench.startswith("trim_"):
            crossing = corner.split(" sample ")[0]
            groups.setdefault((crossing, bench[len("trim_"):]), []).append((bench, code, values))
    if not groups:
        raise CrossingsError("the summary holds no trim run")
    rows = []
    for (crossing, temp) in sorted(groups, key=lambda key: (key[0], TRIM_TEMPS.index(key[1]))):
        members = groups[(crossing, temp)]
        failed = sum(code != 0 for _, code, _ in members)
        good = [values for _, code, values in members if code == 0]
        zt = [v for values in good for v in values.get("zt_kohm", [])]
        codes = sorted({int(v) for values in good for key in ("code_a", "code_b")
                        for v in values.get(key, [])})
        headroom = [v for values in good for v in values.get("headroom_codes", [])]
        gates = [v for values in good for v in values.get("gate_vrep_mv", [])]
        bench = members[0][0]
        verdict = "met"
        if failed:
            verdict = "failed"
        for name, low, high, _ in BUDGETS[bench]:
            found = [v for values in good for v in values.get(name, [])]
            if (low is not None or high is not None) and good and (
                    not found or any(judge(v, low, high) == "missed" for v in found)):
                verdict = "missed"
        rows.append([crossing, temp, f"{len(members) - failed} of {len(members)}",
                     ", ".join(map(str, codes)) or "no value",
                     f"{number(min(zt))} to {number(max(zt))}" if zt else "no value",
                     number(min(headroom)) if headroom else "no value",
                     number(max(gates)) if gates else "no value", verdict])
    return rst_table(["Crossing", "Temperature (C)", "Runs with a value", "Codes picked",
                      "Zt after trim (kOhm)", "Fewest codes left", "Largest gate offset (mV)",
                      "Verdict"], rows)


def update(document, runs):
    text = Path(document).read_text()
    if text.count(BEGIN) != 1 or text.count(END) != 1:
        raise CrossingsError(f"{document}: needs one '{BEGIN}' and one '{END}'")
    head, rest = text.split(BEGIN)
    _, tail = rest.split(END)
    body = "\n\n".join(block_tables(runs) + ["**trim**\n\n" + trim_table(runs)])
    Path(document).write_text(f"{head}{BEGIN}\n\n{body}\n\n{END}{tail}")


def main(argv):
    summary = Path(argv[0]) if argv else ROOT / "build" / "crossings" / "summary.json"
    document = Path(argv[1]) if len(argv) > 1 else ROOT / "doc" / "crossings.rst"
    try:
        update(document, load(summary))
    except (CrossingsError, OSError) as error:
        print(f"crossings_doc: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
