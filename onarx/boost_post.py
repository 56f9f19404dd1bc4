# ----------------------------------------------------------------------------
# boost_post.py: figures of the acquisition boost bench
# ----------------------------------------------------------------------------
"""Print the figures of benches/boost.sp from the sweeps it wrote.

    python3 -m onarx.post boost [FOLDER]

Each file holds the offset of sense from
ref and the current that the block drives into the held gate.
"""
from pathlib import Path

import numpy as np

from onarx import measure
from onarx.measure import MeasurementError

BOOST_OFFSET = 0.5
INSIDE_OFFSET = 0.1


def read_sweep(path):
    offset, (current,) = measure.read_wrdata(path, 1)
    if len(offset) < 3 or np.any(np.diff(offset) <= 0):
        raise MeasurementError(f"{path}: offsets must rise")
    if offset[0] > -BOOST_OFFSET or offset[-1] < BOOST_OFFSET or not offset[0] < 0 < offset[-1]:
        raise MeasurementError(f"{path}: sweep does not reach {BOOST_OFFSET} V either side of ref")
    return offset, current


def crossing(offset, current, level, direction):
    """Offset nearest ref at which the current reaches level, walking from
    ref towards the sweep's end in direction (+1 or -1)."""
    order = np.flatnonzero(offset >= 0) if direction > 0 else np.flatnonzero(offset <= 0)[::-1]
    reached = (current[order] - level) * np.sign(level) >= 0
    if not np.any(reached):
        raise MeasurementError(f"the current never reaches {level:.3g} A on that side of ref")
    first = int(np.argmax(reached))
    if first == 0:
        raise MeasurementError("the block already drives at ref, so no window")
    inner, outer = order[first - 1], order[first]
    share = (level - current[inner]) / (current[outer] - current[inner])
    return float(offset[inner] + share * (offset[outer] - offset[inner]))


def boost(folder):
    """Signed boost currents 0.5 V under and over ref, the two trips at half
    of each, the largest current within 0.1 V of ref, and the largest
    current over the whole sweep with the block disabled or parked."""
    folder = Path(folder)
    offset, current = read_sweep(folder / "boost.txt")
    up = float(np.interp(-BOOST_OFFSET, offset, current))
    down = float(np.interp(BOOST_OFFSET, offset, current))
    if up == 0 or down == 0:
        raise MeasurementError("no boost current at one end of the sweep")
    low = crossing(offset, current, up / 2, -1)
    high = crossing(offset, current, down / 2, +1)
    inside = np.abs(current[np.abs(offset) <= INSIDE_OFFSET + 1e-9])
    figures = {"up_na": up * 1e9, "down_na": -down * 1e9,
               "window_mv": [abs(low) * 1e3, abs(high) * 1e3],
               "inside_pa": float(inside.max()) * 1e12}
    for name, file in (("off_pa", "boost_off.txt"), ("park_pa", "boost_park.txt")):
        _, disabled = read_sweep(folder / file)
        figures[name] = float(np.abs(disabled).max()) * 1e12
    return figures
