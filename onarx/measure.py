# ----------------------------------------------------------------------------
# measure.py: figures computed from bench data
# ----------------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np

DAC_LSB = 16e-9
DAC_CODES = 32
DAC_FULL_SCALE = (DAC_CODES - 1) * DAC_LSB
DAC_STEP = (4, 28)


class MeasurementError(ValueError):
    pass


def print_figures(figures):
    """Print figures as `name = value`, a list once for each value."""
    for name, values in figures.items():
        for value in values if isinstance(values, list) else [values]:
            print(f"{name} = {value:.6g}")


def read_table(path, columns):
    """Read a whitespace table written by a bench, rejecting anything odd."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        fields = line.split()
        if len(fields) != columns:
            raise MeasurementError(f"{path}:{number}: expected {columns} columns")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasurementError(f"{path}:{number}: {error}") from None
    table = np.array(rows)
    if table.size == 0:
        raise MeasurementError(f"{path}: empty")
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: value not finite")
    return table


# ---------------------------------------------------------------- test DAC
def gray_code(step):
    """Gray code of a sweep step: one bit moves from each step to the next."""
    if isinstance(step, bool) or not isinstance(step, int) or step < 0:
        raise MeasurementError(f"step {step!r} is not a whole number from 0")
    return step ^ (step >> 1)


def dac_sweep_currents(table):
    """Each output's current by code, from the DAC bench's static sweep.

    Row k of the table is step k, I(outa) and I(outb).  Step k sets sel to
    bit 5 of k and the code to the Gray code of its low five bits, so steps
    0 to 31 give each code into outa and steps 32 to 63 each code into outb.
    Returns (outa by code, outb by code, the largest current on the side
    that sel turned away, in A).
    """
    table = np.asarray(table, dtype=float)
    sweep = 2 * DAC_CODES
    if table.shape != (sweep, 3) or not np.all(np.isfinite(table)):
        raise MeasurementError(f"the DAC sweep needs {sweep} rows of step, I(outa), I(outb)")
    if not np.array_equal(table[:, 0], np.arange(sweep)):
        raise MeasurementError("the DAC sweep's steps are not 0 to 63 in order")
    by_output = [np.full(DAC_CODES, np.nan), np.full(DAC_CODES, np.nan)]
    away = 0.0
    for step, current_a, current_b in table:
        code = gray_code(int(step)) % DAC_CODES
        select = int(step) // DAC_CODES
        by_output[select][code] = (current_a, current_b)[select]
        away = max(away, abs((current_b, current_a)[select]))
    return by_output[0], by_output[1], away


def dac_figures(currents):
    """DNL (LSB), full-scale error (%) and step error (%) of 32 output currents.

    currents[k] is the current delivered at code k (A, positive into the
    input).  DNL uses the end-point LSB; full scale and the step from code 4
    to 28 are referred to the ideal 496 nA and 384 nA.
    """
    currents = np.asarray(currents, dtype=float)
    if currents.shape != (DAC_CODES,) or not np.all(np.isfinite(currents)):
        raise MeasurementError("need 32 finite currents, one per code")
    span = currents[-1] - currents[0]
    if span <= 0:
        raise MeasurementError("full-scale current is not above the code 0 current")
    lsb = span / (DAC_CODES - 1)
    dnl = np.diff(currents) / lsb - 1
    low, high = DAC_STEP
    step = currents[high] - currents[low]
    ideal_step = (high - low) * DAC_LSB
    return {
        "dnl_lsb": float(np.max(np.abs(dnl))),
        "fs_err_pct": float(abs(currents[-1] / DAC_FULL_SCALE - 1) * 100),
        "step_err_pct": float(abs(step / ideal_step - 1) * 100),
    }


# ---------------------------------------------------------------- frequency response
def _crossing(freq, values, level, falling):
    """Frequencies where values cross level, interpolated in log f."""
    above = values >= level
    found = []
    for k in range(len(values) - 1):
        if above[k] != above[k + 1] and above[k] == falling:
            share = (values[k] - level) / (values[k] - values[k + 1])
            logf = math.log10(freq[k]) + share * (math.log10(freq[k + 1]) - math.log10(freq[k]))
            found.append(10 ** logf)
    return found


def _check_sweep(freq, values):
    freq = np.asarray(freq, dtype=float)
    values = np.asarray(values)
    if freq.ndim != 1 or freq.shape != values.shape or len(freq) < 3:
        raise MeasurementError("frequency and response must be equal 1-D vectors")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(values))):
        raise MeasurementError("sweep has values that are not finite")
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise MeasurementError("frequencies must rise from above zero")
    return freq, values


def passband(freq, magnitude, reference_hz=100e3):
    """Upper and lower -3 dB frequencies around the in-band reference point."""
    freq, magnitude = _check_sweep(freq, np.abs(magnitude))
    if not freq[0] < reference_hz < freq[-1]:
        raise MeasurementError("reference frequency outside the sweep")
    reference = float(np.interp(math.log10(reference_hz), np.log10(freq), magnitude))
    level = reference / math.sqrt(2)
    split = int(np.searchsorted(freq, reference_hz))
    upper = _crossing(freq[split - 1:], magnitude[split - 1:], level, falling=True)
    lower = _crossing(freq[:split + 1], magnitude[:split + 1], level, falling=False)
    if not upper:
        raise MeasurementError("response does not fall 3 dB above the reference")
    return {"reference": reference, "upper_hz": upper[-1],
            "lower_hz": lower[-1] if lower else None}


def phase_margin(freq, loop_gain):
    """Least phase margin (deg) over every unity-gain crossing of a loop gain.

    loop_gain is T of a negative-feedback loop, closed-loop 1/(1 + T).  The
    phase at each crossing is taken in (-360, 0] deg, that of a negative
    feedback loop, so a loop of the wrong sign (T = -K/s, phase +90 deg)
    reads about -90 deg of margin instead of 270.
    """
    freq, loop_gain = _check_sweep(freq, np.asarray(loop_gain, dtype=complex))
    magnitude = np.abs(loop_gain)
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    margins = []
    for k in range(len(freq) - 1):
        if magnitude[k] >= 1 > magnitude[k + 1]:
            share = math.log(magnitude[k]) / (math.log(magnitude[k]) - math.log(magnitude[k + 1]))
            crossing_phase = phase[k] + share * (phase[k + 1] - phase[k])
            margins.append(180 - (-crossing_phase) % 360)
    if not margins:
        raise MeasurementError("loop gain never crosses unity")
    return float(min(margins))


def tian_loop_gain(vx_voltage_run, vy_voltage_run, i_current_run):
    """Loop gain from the two runs of a series probe (Tian, Middlebrook).

    The probe is a voltage source from x (driver side) to y (load side) and
    a current source into y.  Voltage run: the source carries the AC, and
    V(x), V(y) are read.  Current run: 1 A AC into y, and the current i
    through the probe from x to y is read.
    """
    vx = np.asarray(vx_voltage_run, dtype=complex)
    vy = np.asarray(vy_voltage_run, dtype=complex)
    i = np.asarray(i_current_run, dtype=complex)
    voltage_ratio = -vx / vy
    current_ratio = -i / (i + 1)
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def input_loop_gain(v_input, v_reference):
    """Loop gain of an op-amp loop driven at its non-inverting input.

    With the feedback returned to the inverting input, V(in)/V(ref) is
    T/(1 + T), so T = H/(1 - H).  The error is the op-amp's common-mode
    gain over its differential gain.
    """
    h = np.asarray(v_input, dtype=complex) / np.asarray(v_reference, dtype=complex)
    return h / (1 - h)


def read_wrdata(path, vectors):
    """Read an ngspice wrdata file of `vectors` vectors on one scale.

    Returns the scale and one array per vector.  Complex vectors are
    written as two vectors, real part then imaginary part.
    """
    table = read_table(path, 2 * vectors)
    scale = table[:, 0]
    for k in range(1, vectors):
        if not np.allclose(table[:, 2 * k], scale, rtol=1e-9, atol=0):
            raise MeasurementError(f"{path}: vectors are not on one scale")
    return scale, [table[:, 2 * k + 1] for k in range(vectors)]


# ---------------------------------------------------------------- noise
def integrated_noise(freq, density, low, high):
    """rms of a noise density (per root hertz) from low to high."""
    freq, density = _check_sweep(freq, np.abs(density))
    if low < freq[0] * (1 - 1e-6) or high > freq[-1] * (1 + 1e-6) or low >= high:
        raise MeasurementError("integration band outside the sweep")
    grid = np.logspace(math.log10(low), math.log10(high), 2000)
    power = np.exp(np.interp(np.log(grid), np.log(freq), np.log(density ** 2)))
    return float(math.sqrt(np.trapezoid(power, grid)))


# ---------------------------------------------------------------- transient
def check_wave(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or len(time) < 4:
        raise MeasurementError("time and waveform must be equal 1-D vectors")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasurementError("waveform has values that are not finite")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time must not fall")
    return time, values


def sine_phasor(time, values, frequency, start, stop):
    """Complex amplitude of the sine at `frequency`, fitted from start to stop.

    The phasor p stands for Im(p exp(j w t)), so A sin(w t + phi) gives
    A exp(j phi).  An offset and a linear drift are fitted alongside, so a
    restore loop still settling does not leak into the amplitude.
    """
    time, values = check_wave(time, values)
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasurementError("fit window outside the waveform")
    grid = np.linspace(start, stop, 4000)
    wave = np.interp(grid, time, values)
    phase = 2 * math.pi * frequency * grid
    drift = (grid - start) / (stop - start)
    basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones_like(grid), drift])
    coefficients, *_ = np.linalg.lstsq(basis, wave, rcond=None)
    return complex(coefficients[0], coefficients[1])


def sine_amplitude(time, values, frequency, start, stop):
    """Amplitude of the sine at `frequency`, fitted from start to stop."""
    return abs(sine_phasor(time, values, frequency, start, stop))


def average_power(time, currents_and_volts, start, stop):
    """Mean power drawn from supplies over a window.

    currents_and_volts holds (current into the circuit, supply volts) pairs.
    """
    total = 0.0
    for current, volts in currents_and_volts:
        time, current = check_wave(time, current)
        if start < time[0] or stop > time[-1] or stop <= start:
            raise MeasurementError("power window outside the waveform")
        keep = (time >= start) & (time <= stop)
        total += volts * np.trapezoid(current[keep], time[keep]) / (time[keep][-1] - time[keep][0])
    return float(total)


# ---------------------------------------------------------------- data eye
def prbs7(length=127, seed=0x7F):
    """PRBS-7 bits (x^7 + x^6 + 1), from the given non-zero register."""
    if not 0 < seed < 128:
        raise ValueError("PRBS-7 register must be 1 to 127")
    register = seed
    bits = []
    for _ in range(length):
        bit = ((register >> 6) ^ (register >> 5)) & 1
        register = ((register << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


def manchester(bits):
    """Chips of Manchester code, 1 as high then low (IEEE 802.3 sends 1 as low-high)."""
    chips = []
    for bit in bits:
        chips += [1, 0] if bit else [0, 1]
    return chips


def eye_height(time, values, chips, chip_time, start, skip=8, phases=41):
    """Vertical eye opening of a chip stream, at the best sampling phase.

    Chip k occupies start + k chip_time to start + (k + 1) chip_time; the
    first `skip` chips are left out.  The opening is the lowest sample of
    the high chips minus the highest sample of the low chips, at the
    sampling phase that gives the widest opening; negative when closed.
    """
    time, values = check_wave(time, values)
    chips = np.asarray(chips)
    if chips.ndim != 1 or len(chips) <= skip + 2 or not set(np.unique(chips)) <= {0, 1}:
        raise MeasurementError("chips must be a 0/1 sequence longer than the skip")
    if start + len(chips) * chip_time > time[-1] * (1 + 1e-9) or start < time[0]:
        raise MeasurementError("chip stream runs past the waveform")
    used = np.arange(skip, len(chips))
    high = used[chips[used] == 1]
    low = used[chips[used] == 0]
    if len(high) == 0 or len(low) == 0:
        raise MeasurementError("chips need both levels")
    best = -math.inf
    for share in np.linspace(0.05, 0.95, phases):
        samples = np.interp(start + (np.arange(len(chips)) + share) * chip_time, time, values)
        best = max(best, float(samples[high].min() - samples[low].max()))
    return best


# ---------------------------------------------------------------- logic activity
def turn_ons(time, drive, threshold, start, active_high=True):
    """Times the drive turns on from start on: each crossing of threshold
    into its active level, and once more if it is already active at start."""
    time, drive = check_wave(time, drive)
    if not time[0] <= start < time[-1]:
        raise MeasurementError("start outside the waveform")
    active = drive > threshold if active_high else drive < threshold
    after = time >= start
    first = int(np.argmax(after))
    count = int(active[first])
    count += int(np.count_nonzero(active[first + 1:] & ~active[first:-1]))
    return count
