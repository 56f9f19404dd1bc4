# ----------------------------------------------------------------------------
# corners.py: corners and crossings of the front end
# ----------------------------------------------------------------------------
"""Corners for design-time block runs.

The sign-off corners repeat the locked limits; the crossings are the extra
cases that the specification's ranges allow and that each block's shortest
bench is run at outside CI.
"""

CORNERS = {
    # name        process  vdd   temp  res    cap    vddd
    "tt":      ("tt",   3.3,  27,  "typ", "typ", 1.2),
    "ss_hot":  ("ss",   3.0,  125, "wcs", "wcs", 1.08),
    "ss_cold": ("ss",   3.0,  -40, "wcs", "wcs", 1.08),
    "ff_cold": ("ff",   3.6,  -40, "bcs", "bcs", 1.32),
    # crossings
    "sf_cold_high":  ("sf", 3.6, -40, "wcs", "wcs", 1.08),
    "ff_hot_low":    ("ff", 3.0, 125, "bcs", "bcs", 1.08),
    "ss_hot_bcs":    ("ss", 3.0, 125, "bcs", "bcs", 1.08),
    "ff_cold_wcs":   ("ff", 3.6, -40, "wcs", "wcs", 1.32),
}


def corner(name):
    process, vdd, temp, res, cap, vddd = CORNERS[name]
    return {"process": process, "vdd": vdd, "temp": temp, "res": res,
            "cap": cap, "vddd": vddd}
