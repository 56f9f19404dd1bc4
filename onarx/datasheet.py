# ----------------------------------------------------------------------------
# datasheet.py: generated tables of the datasheet
# ----------------------------------------------------------------------------
"""Write the results tables of doc/datasheet.rst from a sign-off run.

    python3 -m onarx.datasheet [SPEC_FOLDER] [DATASHEET]

SPEC_FOLDER is the spec folder of `signoff run signoff/onarx.toml`
(build/signoff/onarx/spec).  Each table goes between a pair of markers
'.. generated NAME begin' and '.. generated NAME end'.
"""
import json
import re
import statistics
import sys
from pathlib import Path

from onarx import results
from onarx.results import ResultsError

ROOT = Path(__file__).resolve().parent.parent
TRANSISTORS = "extracted core"
VIEWS = {
    "dac": "schematic DAC and bias mirror",
    "shifter": "schematic level shifter",
    "model": "model",
    "seq": "RTL",
    "flow": "routed",
}
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")


def corner_of(where):
    return where.split()[0]


def spread(values):
    """Minimum, typical (median) and maximum of a list of values."""
    if not values:
        raise ResultsError("no values")
    return min(values), statistics.median(values), max(values)


def number(value):
    return f"{value:.4g}"


def rst_table(header, rows):
    """A list-table in reStructuredText."""
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines.extend(f"     - {cell}" for cell in row[1:])
    return "\n".join(lines)


# ---------------------------------------------------------------- electrical
def characteristics(spec_folder, config):
    measured, _ = results.measured_values(spec_folder / "values.csv")
    rows = []
    for row in results.rows_of(config):
        name = row["name"]
        bench = row["figure"].split(".")[0]
        pairs = measured.get(name) or results.printed(spec_folder, row["figure"])
        if not pairs:
            rows.append([name, row.get("about", ""), "", "not measured", "", "",
                         results.limit_text(row), row.get("unit", ""), "", "open"])
            continue
        values = [value for value, _ in pairs]
        typical = [value for value, where in pairs if corner_of(where).startswith("tt")]
        low, _, high = spread(values)
        worst = results.worst(values, row)
        status = "met" if results.meets(worst, row) else "missed"
        if row.get("stretch"):
            status += " (stretch)"
        rows.append([name, row.get("about", ""), str(len(values)), number(low),
                     number(results.worst(typical, row)) if typical else "", number(high),
                     results.limit_text(row), row.get("unit", ""),
                     VIEWS.get(bench, TRANSISTORS), status])
    header = ["Row", "Parameter", "Runs", "Min", "Typ (tt)", "Max", "Limit", "Unit", "View", "Status"]
    return rst_table(header, rows)


# ---------------------------------------------------------------- trim
def run_figures(folder):
    figures = {}
    path = folder / "command.log"
    if not path.is_file():
        raise ResultsError(f"{path}: missing")
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            figures.setdefault(match.group(1), []).append(float(match.group(2)))
    return figures


def trim_runs(spec_folder):
    runs = []
    for folder in sorted((spec_folder / "trim").iterdir()):
        figures = run_figures(folder)
        if "zt_kohm" not in figures:
            raise ResultsError(f"{folder}: no trimmed transimpedance printed")
        runs.append((folder.name, figures))
    if not runs:
        raise ResultsError(f"{spec_folder / 'trim'}: no runs")
    return runs


def trim_table(spec_folder):
    rows = []
    for name, figures in trim_runs(spec_folder):
        rows.append([name.replace("_temp_", " ").replace("_sample_", " sample "),
                     " / ".join(number(v) for v in figures["zt_test_a_kohm"] + figures["zt_test_b_kohm"]),
                     " / ".join(str(int(v)) for v in figures["code_a"] + figures["code_b"]),
                     " / ".join(number(v) for v in figures["zt_kohm"]),
                     " / ".join(number(v) for v in figures["gate_vrep_mv"]),
                     number(figures["test_settle_us"][0])])
    header = ["Run (corner, temperature C)", "Zt at code 8, 27 C, A / B (kOhm)",
              "Codes A / B", "Zt trimmed, A / B (kOhm)", "Gate to vrep after test mode, A / B (mV)",
              "Test-mode settling to 0.1 % (us)"]
    return rst_table(header, rows)


def gain_spread(spec_folder):
    untrimmed, trimmed = [], []
    for _, figures in trim_runs(spec_folder):
        untrimmed += figures["zt_test_a_kohm"] + figures["zt_test_b_kohm"]
        trimmed += figures["zt_kohm"]
    rows = []
    for label, values in (("before trim (code 8, 27 C, test mode)", untrimmed),
                          ("after trim (normal mode, run temperature)", trimmed)):
        low, mid, high = spread(values)
        rows.append([label, str(len(values)), number(low), number(mid), number(high),
                     f"{(high - low) / mid * 100:.3g}"])
    return rst_table(["Zt of one half", "Values", "Min (kOhm)", "Median (kOhm)", "Max (kOhm)",
                      "Spread (% of median)"], rows)


# ---------------------------------------------------------------- area
INSTANCES = {"tia_half": 2, "dcr_integrator": 2, "output_stage": 1, "bias_mirror": 1,
             "test_dac": 1, "level_shifter": 17, "acq_boost": 2, "sink_range": 2}
CORE = "onarx_core"
BUDGET_UM2 = 0.25e6


def area_table(areas):
    """Measured area of each block, its instances' share of the core, and
    the core itself; what the blocks leave is wiring and spacing."""
    missing = [cell for cell in (*INSTANCES, CORE) if cell not in areas]
    if missing:
        raise ResultsError(f"no measured area for {', '.join(missing)}")
    core = areas[CORE]
    rows, placed = [], 0.0
    for cell, count in INSTANCES.items():
        total = areas[cell] * count
        placed += total
        rows.append([cell, str(count), f"{areas[cell]:.0f}", f"{total:.0f}", f"{total / core * 100:.1f}"])
    rows.append(["wiring, channels and spacing", "", "", f"{core - placed:.0f}",
                 f"{(core - placed) / core * 100:.1f}"])
    rows.append([f"core ({CORE})", "1", f"{core:.0f}", f"{core:.0f}", "100.0"])
    rows.append(["budget", "", "", f"{BUDGET_UM2:.0f}", f"{BUDGET_UM2 / core * 100:.1f}"])
    return rst_table(["Block", "Instances", "Area each (um2)", "Area in the core (um2)",
                      "Share of the core (%)"], rows)


def drawn_areas(spec_folder):
    """CELL.area_um2 of every block and of the core, each from the report of
    its own configuration in the same sign-off run."""
    found = {}
    for cell in (*INSTANCES, CORE):
        report = spec_folder.parent.parent / cell / "report.json"
        try:
            found[cell] = float(json.loads(report.read_text())["figures"][f"{cell}.area_um2"])
        except (OSError, KeyError, ValueError) as error:
            raise ResultsError(f"{report}: no {cell}.area_um2 ({error})") from None
    return found


# ---------------------------------------------------------------- flow
def flow_table(spec_folder):
    runs = sorted((spec_folder / "flow").glob("*/flow_summary.txt"))
    if len(runs) != 1:
        raise ResultsError(f"{spec_folder / 'flow'}: expected one flow summary, found {len(runs)}")
    rows = []
    for line in runs[0].read_text().splitlines():
        label, colon, value = line.partition(":")
        if not colon or not value.strip():
            raise ResultsError(f"{runs[0]}: {line!r}")
        rows.append([label.strip(), value.strip()])
    return rst_table(["Figure", "Value"], rows)


# ---------------------------------------------------------------- model
def model_table(spec_folder):
    """Every figure that the model bench printed, one column per corner."""
    runs = sorted((spec_folder / "model").iterdir()) if (spec_folder / "model").is_dir() else []
    if not runs:
        raise ResultsError(f"{spec_folder / 'model'}: no runs")
    columns = [(run.name, run_figures(run)) for run in runs]
    names = list(dict.fromkeys(name for _, figures in columns for name in figures))
    rows = [[name] + [" / ".join(number(v) for v in figures.get(name, [])) or "not printed"
                      for _, figures in columns] for name in names]
    return rst_table(["Figure"] + [name for name, _ in columns], rows)


# ---------------------------------------------------------------- file
GENERATORS = {
    "characteristics": lambda spec: characteristics(spec, ROOT / "signoff" / "onarx.toml"),
    "trim": trim_table,
    "spread": gain_spread,
    "area": lambda spec: area_table(drawn_areas(spec)),
    "flow": flow_table,
    "model": model_table,
}


def update(datasheet, spec_folder):
    text = Path(datasheet).read_text()
    for name, generate in GENERATORS.items():
        begin = f".. generated {name} begin"
        end = f".. generated {name} end"
        if begin not in text or end not in text:
            raise ResultsError(f"{datasheet}: markers of '{name}' missing")
        head, rest = text.split(begin, 1)
        _, tail = rest.split(end, 1)
        text = f"{head}{begin}\n\n{generate(spec_folder)}\n\n{end}{tail}"
    Path(datasheet).write_text(text)


def main(argv):
    spec = Path(argv[0]) if argv else ROOT / "build" / "signoff" / "onarx" / "spec"
    datasheet = Path(argv[1]) if len(argv) > 1 else ROOT / "doc" / "datasheet.rst"
    try:
        update(datasheet, spec)
    except (ResultsError, OSError, KeyError, ValueError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
