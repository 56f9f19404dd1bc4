# ----------------------------------------------------------------------------
# corners.py: sign-off corners and design crossings
# ----------------------------------------------------------------------------
"""Corners for design-time block runs.

The sign-off corners are read from the locked limits.  The crossings are
the extra cases that the specification's ranges allow, at which each
block's shortest bench is run outside CI.
"""
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "onarx.limits.toml"

# A corner of the limits that names no passive corner gets the kit's
# typical one, as the sign-off tool does for tt.
DEFAULT_PASSIVES = "typ"

# ============================================================================
# Crossings
# ============================================================================
# vddd is 1.08 V throughout, the level shifters' weakest drive.
CROSSINGS = {
    # name           process  vdd   temp  res    cap    vddd
    "sf_cold_high": ("sf",    3.6,  -40,  "wcs", "wcs", 1.08),
    "ff_hot_low":   ("ff",    3.0,  125,  "bcs", "bcs", 1.08),
    "ss_hot_bcs":   ("ss",    3.0,  125,  "bcs", "bcs", 1.08),
    "ff_cold_wcs":  ("ff",    3.6,  -40,  "wcs", "wcs", 1.08),
}

# Slow and cold is the sign-off corner ss_cold, so it is run from the limits.
CROSSING_RUNS = ("ss_cold", "sf_cold_high", "ff_hot_low", "ss_hot_bcs", "ff_cold_wcs")


class CornerError(ValueError):
    pass


def _field(table, key, kind, where):
    if key not in table:
        raise CornerError(f"{where}: no {key}")
    value = table[key]
    if kind is float and isinstance(value, (int, float)) and not isinstance(value, bool):
        return float(value)
    if kind is str and isinstance(value, str) and value:
        return value
    raise CornerError(f"{where}: {key} = {value!r} is not a {kind.__name__}")


def read_limits(path=LIMITS):
    """Sign-off corners of a limits file, by name."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise CornerError(f"{path}: missing") from None
    except tomllib.TOMLDecodeError as error:
        raise CornerError(f"{path}: {error}") from None
    tables = data.get("corner")
    if not isinstance(tables, list) or not tables:
        raise CornerError(f"{path}: no [[corner]] table")
    found = {}
    for number, table in enumerate(tables, 1):
        where = f"{path}: corner {number}"
        name = _field(table, "name", str, where)
        where = f"{path}: corner {name}"
        params = table.get("params", {})
        if not isinstance(params, dict):
            raise CornerError(f"{where}: params is not a table")
        found[name] = {
            "process": _field(table, "process", str, where),
            "vdd": _field(table, "vdd", float, where),
            "temp": _field(table, "temp", float, where),
            "res": _field(table, "res", str, where) if "res" in table else DEFAULT_PASSIVES,
            "cap": _field(table, "cap", str, where) if "cap" in table else DEFAULT_PASSIVES,
            "vddd": _field(params, "vddd", float, f"{where}: params"),
        }
        if found[name]["temp"].is_integer():
            found[name]["temp"] = int(found[name]["temp"])
    return found


def all_corners(path=LIMITS):
    """Sign-off corners from the limits, then the crossings."""
    found = read_limits(path)
    for name, (process, vdd, temp, res, cap, vddd) in CROSSINGS.items():
        if name in found:
            raise CornerError(f"crossing {name} repeats a sign-off corner")
        found[name] = {"process": process, "vdd": vdd, "temp": temp,
                       "res": res, "cap": cap, "vddd": vddd}
    return found


def corner(name, path=LIMITS):
    found = all_corners(path)
    if name not in found:
        raise CornerError(f"no corner {name} (known: {', '.join(found)})")
    return found[name]
