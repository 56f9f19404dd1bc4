# ----------------------------------------------------------------------------
# fit.py: model parameters from block bench data
# ----------------------------------------------------------------------------
import math

import numpy as np

from onarx import measure

SEGMENT_BITS = 4


class FitError(ValueError):
    pass


def _sweep(freq, values):
    try:
        return measure._check_sweep(freq, np.asarray(values, dtype=complex))
    except measure.MeasurementError as error:
        raise FitError(str(error)) from None


# ---------------------------------------------------------------- op-amp
def open_loop(params, freq):
    """A(s) = A0 (1 + s tz) / ((1 + s/p1)(1 + s/p2)) at the given frequencies."""
    s = 2j * math.pi * np.asarray(freq, dtype=float)
    return (params["a0"] * (1 + s * params["tz"])
            / ((1 + s / (2 * math.pi * params["p1"])) * (1 + s / (2 * math.pi * params["p2"]))))


def fit_open_loop(freq, gain, fmax, iterations=12, tolerance=0.05):
    """A0, p1 and p2 (Hz) and the zero's time constant tz (s) of an open-loop gain.

    The fit is linear in the coefficients of numerator and denominator
    (Levy), reweighted by the last denominator so that the error is
    relative at every frequency (Sanathanan and Koerner).  Points above
    fmax are left out.  The fit fails when the poles are not real and in
    the left half-plane, or when it misses a point by more than
    `tolerance`.
    """
    freq, gain = _sweep(freq, gain)
    keep = freq <= fmax
    if keep.sum() < 6:
        raise FitError("fewer than six points below the fit limit")
    freq, gain = freq[keep], gain[keep]
    reference = math.sqrt(freq[0] * freq[-1])
    s = 1j * freq / reference
    weight = 1 / np.abs(gain)
    for _ in range(iterations):
        # gain (1 + a1 s + a2 s^2) = b0 + b1 s
        columns = np.column_stack([np.ones_like(s), s, -s * gain, -s * s * gain]) * weight[:, None]
        target = gain * weight
        matrix = np.vstack([columns.real, columns.imag])
        scale = np.linalg.norm(matrix, axis=0)
        solution, *_ = np.linalg.lstsq(matrix / scale, np.concatenate([target.real, target.imag]),
                                       rcond=None)
        b0, b1, a1, a2 = solution / scale
        weight = 1 / (np.abs(gain) * np.abs(1 + a1 * s + a2 * s * s))
    if not (b0 > 0 and a1 > 0 and a2 > 0) or a1 * a1 <= 4 * a2:
        raise FitError("open-loop gain does not fit two real left-half-plane poles")
    # 1 + a1 s + a2 s^2 = (1 + s/w1)(1 + s/w2) with w1 + w2 = a1/a2 and w1 w2 = 1/a2
    root = math.sqrt(a1 * a1 - 4 * a2)
    low = reference * (a1 - root) / (2 * a2)
    high = reference * (a1 + root) / (2 * a2)
    params = {"a0": float(b0), "p1": float(low), "p2": float(high),
              "tz": float(b1 / b0 / (2 * math.pi * reference))}
    worst = float(np.max(np.abs(open_loop(params, freq) / gain - 1)))
    if worst > tolerance:
        raise FitError(f"open-loop fit misses a point by {worst * 100:.1f} %")
    return params


# ---------------------------------------------------------------- admittances and gain
def fit_admittance(freq, admittance, conductance_hz, band):
    """Conductance at conductance_hz and capacitance over band of Y = G + jwC.

    The capacitance is the least-squares fit of Im(Y) = w C over the band.
    """
    freq, admittance = _sweep(freq, admittance)
    low, high = band
    inside = (freq >= low) & (freq <= high)
    if inside.sum() < 3 or not freq[0] <= conductance_hz <= freq[-1]:
        raise FitError("admittance band outside the sweep")
    conductance = float(np.interp(math.log(conductance_hz), np.log(freq), admittance.real))
    omega = 2 * math.pi * freq[inside]
    capacitance = float(np.dot(omega, admittance.imag[inside]) / np.dot(omega, omega))
    return conductance, capacitance


def fit_single_pole(freq, gain, fmax):
    """Signed DC gain and pole (Hz) of H = H0 / (1 + jf/fp), from 1/H."""
    freq, gain = _sweep(freq, gain)
    keep = freq <= fmax
    if keep.sum() < 3 or np.any(gain[keep] == 0):
        raise FitError("too few points for a one-pole fit")
    inverse = 1 / gain[keep]
    weight = np.abs(gain[keep])
    # 1/H = a + j b f with a = 1/H0 and b = 1/(H0 fp)
    a = float(np.sum(weight ** 2 * inverse.real) / np.sum(weight ** 2))
    f = freq[keep]
    b = float(np.sum(weight ** 2 * f * inverse.imag) / np.sum(weight ** 2 * f * f))
    if a == 0 or b * a <= 0:
        raise FitError("gain does not fit one left-half-plane pole")
    return 1 / a, a / b


# ---------------------------------------------------------------- feedback resistor
def feedback_resistance(code, r_base, r_unit, r_switch):
    """Rf at a trim code: each segment of 2^k units is in while bit k is 1, else its switch."""
    total = r_base
    for bit in range(SEGMENT_BITS):
        total += (1 << bit) * r_unit if (code >> bit) & 1 else r_switch
    return total


def fit_feedback_law(resistance_by_code):
    """r_base, r_unit and r_switch from Rf at three or more codes (least squares)."""
    if len(resistance_by_code) < 3:
        raise FitError("the feedback law needs Rf at three codes")
    rows, values = [], []
    for code, resistance in sorted(resistance_by_code.items()):
        if not 0 <= code < 1 << SEGMENT_BITS or not resistance > 0:
            raise FitError(f"Rf {resistance!r} at code {code} is not usable")
        units = sum(1 << bit for bit in range(SEGMENT_BITS) if (code >> bit) & 1)
        rows.append([1.0, units, SEGMENT_BITS - bin(code).count("1")])
        values.append(resistance)
    matrix = np.array(rows)
    if np.linalg.matrix_rank(matrix) < 3:
        raise FitError("the codes do not separate base, unit and switch")
    (r_base, r_unit, r_switch), *_ = np.linalg.lstsq(matrix, np.array(values), rcond=None)
    if r_base <= 0 or r_unit <= 0 or r_switch < 0:
        raise FitError(f"feedback law unphysical: base {r_base:.4g}, unit {r_unit:.4g}, "
                       f"switch {r_switch:.4g} Ohm")
    return float(r_base), float(r_unit), float(r_switch)


def fit_code_steps(value_by_code, nominal=8):
    """Value at the nominal code and its step for each unit left in and each switch on.

    value(code) = at_nominal + (code - nominal) unit + (switches on - those at nominal) switch,
    fitted by least squares to three or more codes.
    """
    if len(value_by_code) < 3:
        raise FitError("the code steps need values at three codes")
    def switches(code):
        return SEGMENT_BITS - bin(code).count("1")
    rows, values = [], []
    for code, value in sorted(value_by_code.items()):
        if not 0 <= code < 1 << SEGMENT_BITS or not math.isfinite(value):
            raise FitError(f"value {value!r} at code {code} is not usable")
        rows.append([1.0, code - nominal, switches(code) - switches(nominal)])
        values.append(value)
    matrix = np.array(rows)
    if np.linalg.matrix_rank(matrix) < 3:
        raise FitError("the codes do not separate units and switches")
    (at_nominal, unit, switch), *_ = np.linalg.lstsq(matrix, np.array(values), rcond=None)
    return float(at_nominal), float(unit), float(switch)


def code_steps_value(code, at_nominal, unit, switch, nominal=8):
    on = SEGMENT_BITS - bin(code).count("1")
    return at_nominal + (code - nominal) * unit + (on - (SEGMENT_BITS - bin(nominal).count("1"))) * switch


# ---------------------------------------------------------------- sink
def _crossing(x, y, level):
    """The one x where y rises through level, interpolated."""
    above = y >= level
    found = np.flatnonzero(~above[:-1] & above[1:])
    if len(found) != 1 or np.any(above[:found[0]]) or not np.all(above[found[0] + 1:]):
        raise FitError("the output does not cross its dark level exactly once")
    k = found[0]
    return float(x[k] + (level - y[k]) * (x[k + 1] - x[k]) / (y[k + 1] - y[k]))


def _local_slope(x, y, low, high, at, degree=3):
    """Slope at `at` of a polynomial fitted to the points with low <= x <= high."""
    inside = (x >= low) & (x <= high)
    if inside.sum() < degree + 2:
        raise FitError("too few sweep points to fit the sink's slope")
    coefficients = np.polyfit(x[inside] - at, y[inside], degree)
    return float(coefficients[-2])


def sink_current(dv, law):
    """Sink current of the model's law at gate voltage dv above the dark gate."""
    dv = np.asarray(dv, dtype=float)
    step, i_lit, gm_lit = law["dv_lit"], law["i_lit"], law["gm_lit"]
    cubic = law["i_dark"] + dv * (law["gm_sink"] + dv * (law["k_sink"] + dv * law["c_sink"]))
    below = law["i_dark"] * np.exp(np.maximum(law["gm_sink"] * dv / law["i_dark"], -80))
    above = i_lit + gm_lit * (dv - step)
    return np.where(dv < 0, below, np.where(dv <= step, cubic, above))


def fit_sink(dark, lit, ambient, vo_dark, rf, vref, span=0.12):
    """Sink law from two DC sweeps of its gate, dark and with `ambient` on the input.

    Each sweep is (gate, vo, vin) arrays.  The sink current is the ambient
    plus the current through Rf.  Returns the dark and lit gate voltages
    and currents, where vo is back at vo_dark, and the slope at each.
    Between the two points the law is the cubic that meets both values
    and both slopes.  The dark slope is fitted on the points above the
    dark gate only, since the model's law below it is another branch.
    """
    sweeps = []
    for gate, vo, vin in (dark, lit):
        gate, vo, vin = (np.asarray(a, dtype=float) for a in (gate, vo, vin))
        if not (gate.shape == vo.shape == vin.shape) or len(gate) < 5 or np.any(np.diff(gate) <= 0):
            raise FitError("gate sweeps must be rising and of equal length")
        if not np.all(np.isfinite(np.concatenate([gate, vo, vin]))):
            raise FitError("gate sweep has values that are not finite")
        sweeps.append((gate, vo, vin))
    (gate, vo, vin), (gate_lit, vo_lit, vin_lit) = sweeps

    current = (vo - vin) / rf
    vg_dark = _crossing(gate, vo, vo_dark)
    i_dark = float(np.interp(vg_dark, gate, current))
    gm = _local_slope(gate, current, vg_dark, vg_dark + span, vg_dark)

    current_lit = ambient + (vo_lit - vin_lit) / rf
    vg_lit = _crossing(gate_lit, vo_lit, vo_dark)
    i_lit = float(np.interp(vg_lit, gate_lit, current_lit))
    gm_lit = _local_slope(gate_lit, current_lit, vg_lit - span, vg_lit + span, vg_lit)

    step = vg_lit - vg_dark
    if i_dark <= 0 or gm <= 0 or gm_lit <= 0 or step <= 0 or i_lit <= i_dark:
        raise FitError(f"sink law unphysical: {i_dark:.3g} A and {gm:.3g} S at the dark point, "
                       f"{i_lit:.3g} A and {gm_lit:.3g} S at the lit point")
    secant = (i_lit - i_dark) / step
    law = {"vg_dark": vg_dark, "i_dark": i_dark, "gm_sink": gm,
           "k_sink": float((3 * secant - 2 * gm - gm_lit) / step),
           "c_sink": float((gm + gm_lit - 2 * secant) / step ** 2),
           "vg_lit": vg_lit, "dv_lit": step, "i_lit": i_lit, "gm_lit": gm_lit}
    # the cubic must rise all the way, or the restore loop changes sign on it
    grid = np.linspace(0, step, 201)
    slope = gm + grid * (2 * law["k_sink"] + 3 * law["c_sink"] * grid)
    if np.any(slope <= 0):
        raise FitError("sink law falls between its dark and lit points")

    # saturated ends of the op-amp output: the lit sweep's first point and the
    # dark sweep's last, where the op-amp input must have left vref
    for name, (_, v, i), end in (("low", sweeps[1], 0), ("high", sweeps[0], -1)):
        if abs(i[end] - vref) < 0.1:
            raise FitError(f"the {name} end of the gate sweeps does not saturate the op-amp")
        law[f"v_{name}"] = float(v[end])
    return law


# ---------------------------------------------------------------- integrator
def slew_rate(time, voltage, start, stop):
    """Slope (V/s) of a straight-line fit from start to stop."""
    try:
        time, voltage = measure.check_wave(time, voltage)
    except measure.MeasurementError as error:
        raise FitError(str(error)) from None
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 4 or start < time[0] or stop > time[-1]:
        raise FitError("slew window outside the waveform")
    return float(np.polyfit(time[inside], voltage[inside], 1)[0])


# ---------------------------------------------------------------- loop and agreement
def tia_loop_gain(freq, amplifier, rf, cf, c_total):
    """T = A Yf / (Yf + s C_total), with Yf = 1/Rf + s Cf."""
    s = 2j * math.pi * np.asarray(freq, dtype=float)
    feedback = 1 / rf + s * cf
    return open_loop(amplifier, freq) * feedback / (feedback + s * c_total)


def tia_phase_margin(amplifier, rf, cf, c_total, low=1e3, high=1e10, points=4000):
    freq = np.logspace(math.log10(low), math.log10(high), points)
    try:
        return measure.phase_margin(freq, tia_loop_gain(freq, amplifier, rf, cf, c_total))
    except measure.MeasurementError as error:
        raise FitError(str(error)) from None


def zt_error_pct(model, transistor):
    """Magnitude of the complex error of the model's Zt against the transistors', %."""
    model, transistor = complex(model), complex(transistor)
    if not (math.isfinite(abs(model)) and math.isfinite(abs(transistor))) or transistor == 0:
        raise FitError("transimpedance is zero or not finite")
    return abs(model / transistor - 1) * 100


# ---------------------------------------------------------------- modes
def fit_boost(sense, current):
    """Boost currents and trip points from a sweep of the sense input.

    current is into the gate: positive (up) with sense under the window,
    negative (down) over it.  Returns i_up and i_down (both positive) and
    the sense levels v_low and v_high at which each reaches half its value.
    """
    sense, current = np.asarray(sense, float), np.asarray(current, float)
    if sense.ndim != 1 or sense.shape != current.shape or len(sense) < 20 \
            or np.any(np.diff(sense) <= 0) or not np.all(np.isfinite(current)):
        raise FitError("the boost sweep must rise in sense, with finite currents")
    low, high = current[: len(current) // 10], current[-(len(current) // 10):]
    i_up, i_down = float(np.median(low)), float(-np.median(high))
    if i_up <= 0 or i_down <= 0:
        raise FitError(f"the boost drives the wrong way ({i_up:.3g} A under, {-i_down:.3g} A over)")
    # up falls through half of i_up once, down rises through half of i_down once
    v_low = _crossing(sense, -current, -i_up / 2)
    v_high = _crossing(-sense[::-1], current[::-1], -i_down / 2)
    v_high = -v_high
    if not v_low < v_high:
        raise FitError("the boost's window is empty")
    return {"i_up": i_up, "i_down": i_down, "v_low": v_low, "v_high": v_high}


def softplus(x):
    return np.maximum(x, 0) + np.log1p(np.exp(-np.abs(x)))


def range_current(gate, law):
    """Second sink of the model: g w softplus((gate - vt) / w)."""
    width = law["w"]
    return law["g"] * width * softplus((np.asarray(gate, float) - law["vt"]) / width)


def fit_range(gate, current, share=0.8, least=5e-6):
    """Threshold vt, slope g and knee width w of the second sink, fitted by
    least squares to the sweep points under `share` of its largest current,
    where its input leaves saturation, which must be `least` or more."""
    gate, current = np.asarray(gate, float), np.asarray(current, float)
    if gate.ndim != 1 or gate.shape != current.shape or np.any(np.diff(gate) <= 0) \
            or not np.all(np.isfinite(current)):
        raise FitError("the range sweep must rise in gate, with finite currents")
    used = current <= share * current.max()
    if used.sum() < 20 or current.max() < least:
        raise FitError("the second sink never carries its range")
    gate, current = gate[used], current[used]
    best = None
    for width in np.geomspace(0.005, 0.3, 40):
        for vt in np.arange(gate[0], gate[-1], 0.005):
            shape = width * softplus((gate - vt) / width)
            norm = float(shape @ shape)
            if norm <= 0:
                continue
            g = float(shape @ current) / norm
            error = float(np.sum((g * shape - current) ** 2))
            if g > 0 and (best is None or error < best[0]):
                best = (error, {"vt": float(vt), "g": g, "w": float(width)})
    if best is None:
        raise FitError("no second-sink law fits the sweep")
    return best[1]
