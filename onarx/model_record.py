# ----------------------------------------------------------------------------
# model_record.py: acquisition and gain spread of the fitted model
# ----------------------------------------------------------------------------
"""Records of the Verilog-A model outside CI, written into doc/model.rst.

At each corner the model is fitted by the model bench's own block runs
(onarx.model.fit_model) on the netlists of the sign-off: each drawn block
as `signoff extract` wrote it into build/extracted, every other block as
its schematic.  Then the compiled model is run.

    python3 -m onarx.model_record acquisition --corner tt --corner ss_hot
    python3 -m onarx.model_record spread
"""
import argparse
import re
import statistics
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from onarx import acquisition, bench, measure, model
from onarx.corners import CornerError, corner
from onarx.fit import FitError
from onarx.measure import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
DOCUMENT = ROOT / "doc" / "model.rst"
SPREAD_CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
SPREAD_TEMPS = (-40, 27, 125)
CODES = range(16)
EXTRACTED = ROOT / "build" / "extracted"
CONFIG = ROOT / "signoff" / "onarx.toml"
GATE_SETTLED = 0.01

# ambient steps of benches/acquisition.sp
T_UP = 0.2e-3
T_HOLD = 8e-3
T_RISE = 1e-6
STEP = 200e-9

class RecordError(RuntimeError):
    pass


FAILURES = (model.ModelError, FitError, MeasurementError, CornerError, RecordError, OSError)


# ============================================================================
# Fits
# ============================================================================
def spice_options(config=CONFIG):
    """The options line that the sign-off gives every simulation (rshunt among them)."""
    try:
        options = tomllib.loads(Path(config).read_text())["spice"]["options"]
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise RecordError(f"{config}: no [spice] options ({error})") from None
    return f".option {options}"


def drawn_blocks(folder=ROOT / "signoff"):
    """The blocks signed off as layouts in configurations of their own
    (signoff/NAME.toml with a layout); the records fit on their extractions."""
    drawn = []
    for cell in bench.CELLS:
        config = Path(folder) / f"{cell}.toml"
        if not config.is_file():
            continue
        try:
            text = tomllib.loads(config.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise RecordError(f"{config}: {error}") from None
        cells = [entry for entry in text.get("cell", []) if entry.get("name") == cell]
        if text.get("library", {}).get("layout") or any("layout" in entry for entry in cells):
            drawn.append(cell)
    if not drawn:
        raise RecordError(f"{folder}: no block has a configuration with a layout")
    return tuple(drawn)


def fit_at(name, temp, folder):
    """Model card at a corner and temperature, from the sign-off's netlists of the blocks."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = re.sub(r"^\.temp .*$", f".temp {temp}", bench.header(name), flags=re.MULTILINE)
    (folder / "header.spice").write_text(header + "\n" + spice_options() + "\n")
    cells = []
    drawn = drawn_blocks()
    for cell in bench.CELLS:
        path = EXTRACTED / f"{cell}.spice" if cell in drawn else ROOT / "circuits" / f"{cell}.sp"
        if not path.is_file():
            raise RecordError(f"{path} missing; drawn blocks are extracted first by signoff extract")
        cells.append(f".include {path}\n")
    (folder / "cells.spice").write_text("".join(cells))
    params, _, _ = model.fit_model(folder / "header.spice", folder / "cells.spice", folder)
    return params, folder / "header.spice"


def run_model(deck, folder, name):
    folder = Path(folder)
    osdi = model.compile_model(folder)
    return model.run_deck(deck, folder, name, osdi=[osdi.resolve()])


# ============================================================================
# Acquisition
# ============================================================================
def acquisition_deck(header, params, fast=0):
    t_down = T_UP + T_HOLD
    ramp = f"pwl(0 0 {T_UP:g} 0 {T_UP + T_RISE:g} 20u {t_down:g} 20u {t_down + T_RISE:g} 0)"
    return f"""acquisition: ambient 0 to 20 uA and back, Verilog-A model, trim code 8
.include {header}
vsupply vdd 0 {{vdd}}
cpd_a vdd ina 5p
cpd_b vdd inb 5p
iamb_step_a vdd ina {ramp}
iamb_step_b vdd inb {ramp}
isignal     vdd ina dc 0 sin(0 100n 100k)
* the ambient current again, into 1 Ohm, to be written beside Vod
iamb_copy 0 ambient {ramp}
ramb ambient 0 1
nfe ina inb outp outn gate_a gate_b 0 onarx_fit trim_a=8 trim_b=8 dac_code=0 dac_sel=0 test=0 fast={fast}
cload_p outp 0 0.5p
cload_n outn 0 0.5p
.nodeset v(ina)={params["vref"]:.6g} v(inb)={params["vref"]:.6g} v(outp)={params["vcm_out"]:.6g} v(outn)={params["vcm_out"]:.6g}
{model.model_card(params)}
.control
option method=gear reltol=1e-4
tran {STEP:g} {T_UP + 2 * T_HOLD:g} 0 {STEP:g}
wrdata acquisition.txt v(outp)-v(outn) v(nfe#vo_a) v(nfe#vo_b) v(ambient)
wrdata gates.txt v(gate_a) v(gate_b)
.endc
.end
"""


def gate_settling(time, gate, step, end, tolerance=GATE_SETTLED):
    """Time from step until the gate stays within tolerance of its value at end, and that value.

    The gate must have settled for the last tenth of the segment at least.
    """
    time, gate = measure.check_wave(time, gate)
    if not time[0] <= step < end <= time[-1]:
        raise MeasurementError("step and end outside the waveform")
    final = float(np.interp(end, time, gate))
    inside = (time >= step) & (time <= end)
    away = np.flatnonzero(np.abs(gate[inside] - final) > tolerance)
    if away.size == 0:
        return 0.0, final
    settled = float(time[inside][away[-1] + 1] - step) if away[-1] + 1 < inside.sum() else end - step
    if settled > 0.9 * (end - step):
        raise MeasurementError("gate not settled for the last tenth of its segment")
    return settled, final


def acquisition_figures(folder, vdd):
    folder = Path(folder)
    found = acquisition.measure_run(folder, vdd)
    time, (gate_a, _) = measure.read_wrdata(folder / "gates.txt", 2)
    t_down = T_UP + T_HOLD
    up, lit = gate_settling(time, gate_a, T_UP, t_down)
    down, dark = gate_settling(time, gate_a, t_down, float(time[-1]))
    found.update({"gate_up_ms": up * 1e3, "gate_down_ms": down * 1e3,
                  "gate_dark_v": float(np.interp(T_UP, time, gate_a)), "gate_lit_v": lit})
    return found


def acquisition_record(name, out):
    """Figures with fast acquisition off and on, from one fit."""
    folder = Path(out) / name
    params, header = fit_at(name, corner(name)["temp"], folder / "fit")
    found = {}
    for fast in (0, 1):
        run = folder / ("run_fast" if fast else "run")
        run_model(acquisition_deck(header, params, fast), run, "acquisition")
        found[fast] = acquisition_figures(run, corner(name)["vdd"])
        found[fast]["slew_up_v_per_ms"] = (params["i_up_a"] + fast * params["i_boost_up_a"]) \
            / params["c_int_a"] / 1e3
    return found


# ============================================================================
# Gain spread
# ============================================================================
def spread_record(name, temp, out):
    folder = Path(out) / f"{name}_{temp}"
    params, header = fit_at(name, temp, folder / "fit")
    points = [(code, 0.0, False) for code in CODES]
    log = run_model(model.model_deck(header, params, points), folder / "run", "model")
    model.model_levels(model.read_levels(log, [f"{level}{model.point_tag(code, 0.0)}"
                                               for code in CODES
                                               for level in ("input_a", "input_b", "common")]),
                       points)
    return {code: {h: abs(zt) / 1e3 for h, zt in
                   model.transimpedances(folder / "run", model.point_tag(code, 0.0)).items()}
            for code in CODES}


def spread_summary(results):
    """Min, median, max and spread (% of median) of Zt of one half at each code over the runs."""
    rows = []
    for code in CODES:
        values = [zt[code][h] for zt in results.values() for h in model.HALVES]
        if not values:
            raise RecordError("no run gave a value")
        middle = statistics.median(values)
        rows.append((code, min(values), middle, max(values), (max(values) - min(values)) / middle * 100))
    return rows


# ============================================================================
# Document
# ============================================================================
def replace_block(text, name, body):
    begin, end = f".. generated {name} begin", f".. generated {name} end"
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise RecordError(f"doc/model.rst needs one '{begin}' and one '{end}' line")
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    return head + begin + "\n\n" + body.rstrip() + "\n\n" + end + tail


def table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines)


def write_block(name, body, document=DOCUMENT):
    document = Path(document)
    document.write_text(replace_block(document.read_text(), name, body))


def acquisition_block(command, results):
    rows, failures = [], []
    for name, found, error in results:
        if error:
            failures.append(f"{name}: failed: {error}")
            continue
        for fast, figures in found.items():
            rows.append(acquisition_row(name, fast, figures))
    body = [f"Model, fitted from the extracted {', '.join(drawn_blocks())} and the schematic of every other block: ``{command}``.", ""]
    if rows:
        body.append(table(["Corner", "fast_acq", "Lost after 0 to 20 uA (ms)", "Lost after 20 uA to 0 (ms)",
                           "Gate within 10 mV, up (ms)", "Gate within 10 mV, down (ms)",
                           "Gate, dark to lit (V)", "Fitted slew up (V/ms)",
                           "Amplitude dark / 20 uA (mV)"], rows))
    body += [""] + [f"- {line}" for line in failures]
    return "\n".join(body)


def acquisition_row(name, fast, found):
    return [name, "high" if fast else "low", f"{found['lost_up_ms']:.2f}",
            f"{found['lost_down_ms']:.2f}", f"{found['gate_up_ms']:.2f}",
            f"{found['gate_down_ms']:.2f}",
            f"{found['gate_dark_v']:.3f} to {found['gate_lit_v']:.3f}",
            f"{found['slew_up_v_per_ms']:.3f}",
            f"{found['amp_dark_mv']:.2f} / {found['amp_20ua_mv']:.2f}"]


def spread_block(command, results, failures):
    body = [f"Model, fitted from the extracted {', '.join(drawn_blocks())} and the schematic of every other block: ``{command}``.", ""]
    if results:
        rows = [[str(code), f"{low:.1f}", f"{middle:.1f}", f"{high:.1f}", f"{spread:.1f}"]
                for code, low, middle, high, spread in spread_summary(results)]
        body.append(table(["Code", "Min (kOhm)", "Median (kOhm)", "Max (kOhm)", "Spread (%)"], rows))
        body.append("")
        at_nominal = [[name, f"{zt[8]['a']:.1f}", f"{zt[8]['b']:.1f}", f"{zt[0]['a']:.1f}",
                       f"{zt[15]['a']:.1f}"] for name, zt in results.items()]
        body.append(table(["Run", "Code 8, A (kOhm)", "Code 8, B (kOhm)", "Code 0, A (kOhm)",
                           "Code 15, A (kOhm)"], at_nominal))
    body += [""] + [f"- {line}" for line in failures]
    return "\n".join(body)


# ============================================================================
# Command line
# ============================================================================
def main():
    parser = argparse.ArgumentParser(description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("record", choices=("acquisition", "spread"))
    parser.add_argument("--corner", action="append")
    parser.add_argument("--out", default=str(ROOT / "build" / "model_record"))
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once")
    args = parser.parse_args()
    out = Path(args.out).resolve() / args.record
    command = "python3 -m onarx.model_record " + args.record + "".join(
        f" --corner {name}" for name in args.corner or [])
    failed = False

    if args.record == "acquisition":
        names = args.corner or ["tt", "ss_hot"]

        def one(name):
            try:
                return name, acquisition_record(name, out), None
            except FAILURES as error:
                return name, None, str(error)

        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            results = list(pool.map(one, names))
        failed = any(error for _, _, error in results)
        body = acquisition_block(command, results)
        block = "acquisition"
    else:
        runs = [(name, temp) for name in (args.corner or SPREAD_CORNERS) for temp in SPREAD_TEMPS]

        def one(run):
            name, temp = run
            try:
                return f"{name} {temp} C", spread_record(name, temp, out), None
            except FAILURES as error:
                return f"{name} {temp} C", None, str(error)

        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            outcomes = list(pool.map(one, runs))
        results = {label: found for label, found, error in outcomes if not error}
        failures = [f"{label}: failed: {error}" for label, _, error in outcomes if error]
        failed = bool(failures)
        body = spread_block(command, results, failures)
        block = "spread"

    print(body)
    try:
        write_block(block, body)
    except (RecordError, OSError) as error:
        print(f"model_record: {error}", file=sys.stderr)
        return 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
