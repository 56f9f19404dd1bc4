# ----------------------------------------------------------------------------
# test_measure.py: known answers of the bench measurements
# ----------------------------------------------------------------------------
import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from onarx import measure, spice
from onarx.measure import MeasurementError

CASES = Path(__file__).parent / "cases"


# ---------------------------------------------------------------- test DAC
def ideal_dac(scale=1.0):
    return np.arange(32) * measure.DAC_LSB * scale


def test_dac_ideal_is_zero():
    figures = measure.dac_figures(ideal_dac())
    assert figures["dnl_lsb"] < 1e-9
    assert figures["fs_err_pct"] < 1e-9
    assert figures["step_err_pct"] < 1e-9


def test_dac_gain_error():
    figures = measure.dac_figures(ideal_dac(1.02))
    assert figures["fs_err_pct"] == pytest.approx(2.0, rel=1e-6)
    assert figures["step_err_pct"] == pytest.approx(2.0, rel=1e-6)
    assert figures["dnl_lsb"] < 1e-9


def test_dac_low_gain_prints_magnitude():
    assert measure.dac_figures(ideal_dac(0.99))["fs_err_pct"] == pytest.approx(1.0, rel=1e-6)


def test_dac_dnl_of_one_wide_step_either_place():
    for code in (5, 20):
        currents = ideal_dac()
        currents[code:] += 0.3 * measure.DAC_LSB
        dnl = measure.dac_figures(currents)["dnl_lsb"]
        # the end-point LSB grows by 0.3/31, so the wide step reads just under 0.3
        assert dnl == pytest.approx(1.3 / (1 + 0.3 / 31) - 1, rel=1e-6)


def test_dac_step_error_only_between_codes_4_and_28():
    currents = ideal_dac()
    currents[28:] += 0.01 * 384e-9
    assert measure.dac_figures(currents)["step_err_pct"] == pytest.approx(1.0, rel=1e-6)


def test_dac_rejects_garbage():
    with pytest.raises(MeasurementError):
        measure.dac_figures(ideal_dac()[:31])
    with pytest.raises(MeasurementError):
        measure.dac_figures(-ideal_dac())
    bad = ideal_dac()
    bad[3] = math.nan
    with pytest.raises(MeasurementError):
        measure.dac_figures(bad)


def sweep_table(outa, outb, leak=1e-12):
    """The DAC bench's 64 steps: sel is bit 5 of the step, the code its Gray code."""
    rows = []
    for step in range(64):
        code = (step ^ (step >> 1)) % 32
        if step < 32:
            rows.append([step, outa[code], leak])
        else:
            rows.append([step, leak, outb[code]])
    return np.array(rows)


def test_gray_code_moves_one_bit_a_step():
    assert [measure.gray_code(k) for k in range(6)] == [0, 1, 3, 2, 6, 7]
    for k in range(63):
        assert bin(measure.gray_code(k) ^ measure.gray_code(k + 1)).count("1") == 1
    with pytest.raises(MeasurementError):
        measure.gray_code(-1)


def test_dac_sweep_puts_each_code_in_its_place():
    # outa reads the ideal DAC, outb 2 % more: each output must land on its own codes
    outa, outb = ideal_dac(), ideal_dac(1.02)
    found_a, found_b, away = measure.dac_sweep_currents(sweep_table(outa, outb, leak=3e-12))
    assert np.allclose(found_a, outa, rtol=0, atol=1e-18)
    assert np.allclose(found_b, outb, rtol=0, atol=1e-18)
    assert away == pytest.approx(3e-12)
    assert measure.dac_figures(found_b)["fs_err_pct"] == pytest.approx(2.0, rel=1e-6)
    # a current left on the far side is found whichever output it is on
    table = sweep_table(outa, outb)
    table[5, 2] = 2e-9
    assert measure.dac_sweep_currents(table)[2] == pytest.approx(2e-9)
    table = sweep_table(outa, outb)
    table[40, 1] = -4e-9
    assert measure.dac_sweep_currents(table)[2] == pytest.approx(4e-9)


def test_dac_sweep_rejects_garbage():
    table = sweep_table(ideal_dac(), ideal_dac())
    with pytest.raises(MeasurementError):
        measure.dac_sweep_currents(table[:63])
    shuffled = table.copy()
    shuffled[[3, 4]] = shuffled[[4, 3]]
    with pytest.raises(MeasurementError):
        measure.dac_sweep_currents(shuffled)
    bad = table.copy()
    bad[10, 1] = math.nan
    with pytest.raises(MeasurementError):
        measure.dac_sweep_currents(bad)


# ---------------------------------------------------------------- frequency response
def band_pass(freq, low, high, gain):
    s = 1j * freq
    return np.abs(gain * (s / low) / (1 + s / low) / (1 + s / high))


def test_passband_finds_both_corners():
    freq = np.logspace(1, 8, 400)
    band = measure.passband(freq, band_pass(freq, 2e3, 3e6, 2e5))
    assert band["upper_hz"] == pytest.approx(3e6, rel=0.01)
    assert band["lower_hz"] == pytest.approx(2e3, rel=0.01)
    assert band["reference"] == pytest.approx(2e5, rel=0.01)


def test_passband_without_upper_corner_fails():
    freq = np.logspace(1, 5.5, 100)
    with pytest.raises(MeasurementError):
        measure.passband(freq, band_pass(freq, 2e3, 3e6, 1))


def test_passband_rejects_garbage():
    with pytest.raises(MeasurementError):
        measure.passband([1, 2, 3], [1, 2])
    with pytest.raises(MeasurementError):
        measure.passband(np.array([3.0, 2.0, 1.0]), np.ones(3))


def test_phase_margin_of_two_pole_loop():
    freq = np.logspace(0, 9, 900)
    s = 1j * 2 * np.pi * freq
    loop = 1e3 / ((1 + s / (2 * np.pi * 1e3)) * (1 + s / (2 * np.pi * 1e6)))
    # crossing where |T| = 1, PM = 180 - atan(f/1k) - atan(f/1M)
    crossing = freq[np.argmin(np.abs(np.abs(loop) - 1))]
    expected = 180 - math.degrees(math.atan(crossing / 1e3) + math.atan(crossing / 1e6))
    assert measure.phase_margin(freq, loop) == pytest.approx(expected, abs=0.3)
    assert 50 < expected < 60


def test_phase_margin_takes_the_worst_crossing():
    freq = np.logspace(0, 9, 900)
    s = 1j * 2 * np.pi * freq
    good = 1e3 / ((1 + s / (2 * np.pi * 1e3)) * (1 + s / (2 * np.pi * 1e8)))
    bad = 1e3 / ((1 + s / (2 * np.pi * 1e3)) * (1 + s / (2 * np.pi * 1e5)))
    assert measure.phase_margin(freq, bad) < measure.phase_margin(freq, good) - 30


def test_phase_margin_of_a_loop_of_the_wrong_sign_is_negative():
    freq = np.logspace(0, 9, 900)
    s = 1j * 2 * np.pi * freq
    # T = -K/(s (1 + s/p)), crossing near 10 kHz with p at 1 MHz
    loop = -2 * np.pi * 1e4 / (s * (1 + s / (2 * np.pi * 1e6)))
    crossing = freq[np.argmin(np.abs(np.abs(loop) - 1))]
    expected = -90 - math.degrees(math.atan(crossing / 1e6))
    assert measure.phase_margin(freq, loop) == pytest.approx(expected, abs=0.3)
    assert measure.phase_margin(freq, -loop) == pytest.approx(180 + expected, abs=0.3)


def test_phase_margin_of_an_integrator_loop_with_lead():
    freq = np.logspace(0, 9, 900)
    s = 1j * 2 * np.pi * freq
    # T = K/s, PM 90 deg whatever the phase at the first point
    loop = 2 * np.pi * 1e4 / s
    assert measure.phase_margin(freq, loop) == pytest.approx(90, abs=0.1)
    assert measure.phase_margin(freq[100:], loop[100:]) == pytest.approx(90, abs=0.1)


def test_phase_margin_without_crossing_fails():
    freq = np.logspace(0, 3, 30)
    with pytest.raises(MeasurementError):
        measure.phase_margin(freq, 0.5 * np.ones(30, dtype=complex))


def test_input_loop_gain_inverts_closed_loop():
    loop = np.array([100 + 0j, 2 - 1j, 0.5j])
    closed = loop / (1 + loop)
    assert np.allclose(measure.input_loop_gain(closed, np.ones(3)), loop)


def test_tian_probe_on_known_loop(tmp_path):
    """ngspice runs a two-pole loop with a bilateral load through the probe."""
    deck = (CASES / "known_loop.sp").read_text()
    spice.run(deck, tmp_path, "known_loop")
    freq, (vx_re, vx_im, vy_re, vy_im, i_re, i_im) = measure.read_wrdata(
        tmp_path / "known_loop.txt", 6)
    loop = measure.tian_loop_gain(vx_re + 1j * vx_im, vy_re + 1j * vy_im, i_re + 1j * i_im)
    s = 2j * np.pi * freq
    gain = 1000 / ((1 + s / (2 * np.pi * 1e3)) * (1 + s / (2 * np.pi * 1e6)))
    load = 1 / (1 / 9e3 + s * 1e-12)
    expected = gain * load / (1e3 + load)
    assert np.allclose(loop[freq < 1e8], expected[freq < 1e8], rtol=0.01)
    assert measure.phase_margin(freq, loop) == pytest.approx(
        measure.phase_margin(freq, expected), abs=0.2)


# ---------------------------------------------------------------- files
def test_read_table_rejects_missing_and_garbled(tmp_path):
    with pytest.raises(MeasurementError):
        measure.read_table(tmp_path / "none.txt", 2)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("1 2\n3 x\n")
    with pytest.raises(MeasurementError):
        measure.read_table(garbled, 2)
    short = tmp_path / "short.txt"
    short.write_text("1 2\n3\n")
    with pytest.raises(MeasurementError):
        measure.read_table(short, 2)
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(MeasurementError):
        measure.read_table(empty, 2)


def test_read_wrdata_checks_the_scale(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("1 5 1 6\n2 7 2 8\n")
    scale, (first, second) = measure.read_wrdata(good, 2)
    assert list(second) == [6, 8]
    bad = tmp_path / "bad.txt"
    bad.write_text("1 5 1 6\n2 7 3 8\n")
    with pytest.raises(MeasurementError):
        measure.read_wrdata(bad, 2)


# ---------------------------------------------------------------- noise and transient
def test_integrated_noise_of_flat_density():
    freq = np.logspace(2, 7, 60)
    rms = measure.integrated_noise(freq, np.full(60, 1e-12), 1e3, 2e6)
    assert rms == pytest.approx(1e-12 * math.sqrt(2e6 - 1e3), rel=1e-3)


def test_integrated_noise_band_outside_sweep_fails():
    freq = np.logspace(3, 6, 30)
    with pytest.raises(MeasurementError):
        measure.integrated_noise(freq, np.ones(30), 1e3, 2e6)


def test_sine_amplitude():
    time = np.linspace(0, 60e-6, 6001)
    wave = 0.3 + 0.02 * np.sin(2 * np.pi * 100e3 * time + 0.4)
    assert measure.sine_amplitude(time, wave, 100e3, 30e-6, 60e-6) == pytest.approx(0.02, rel=1e-3)


def test_sine_phasor_keeps_the_phase():
    time = np.linspace(0, 60e-6, 6001)
    lagging = 0.02 * np.sin(2 * np.pi * 100e3 * time - 0.5)
    phasor = measure.sine_phasor(time, lagging, 100e3, 20e-6, 60e-6)
    assert abs(phasor) == pytest.approx(0.02, rel=1e-3)
    assert np.angle(phasor) == pytest.approx(-0.5, abs=1e-3)
    inverted = measure.sine_phasor(time, -lagging, 100e3, 20e-6, 60e-6)
    assert inverted == pytest.approx(-phasor, rel=1e-6)


def test_sine_amplitude_ignores_a_drift():
    time = np.linspace(0, 60e-6, 6001)
    wave = 0.02 * np.sin(2 * np.pi * 100e3 * time) + 500 * time
    assert measure.sine_amplitude(time, wave, 100e3, 20e-6, 60e-6) == pytest.approx(0.02, rel=1e-3)


def test_sine_fit_window_outside_fails():
    time = np.linspace(0, 60e-6, 601)
    with pytest.raises(MeasurementError):
        measure.sine_amplitude(time, np.sin(time), 100e3, 30e-6, 70e-6)


def test_average_power():
    time = np.linspace(0, 10e-6, 101)
    current = np.full(101, 1e-3)
    assert measure.average_power(time, [(current, 3.3), (current / 2, 1.2)], 0, 10e-6) == \
        pytest.approx(3.3e-3 + 0.6e-3)


def test_prbs7_is_maximal_length():
    bits = measure.prbs7()
    assert sum(bits) == 64
    assert measure.prbs7(254)[127:] == bits


def chip_wave(chips, chip_time, start, high, low, delay=0.0):
    time = np.linspace(0, start + len(chips) * chip_time, 40 * len(chips) + 1)
    index = np.clip(((time - start - delay) // chip_time).astype(int), 0, len(chips) - 1)
    values = np.where(np.asarray(chips)[index] == 1, high, low)
    values = np.where(time < start + delay, 0.5 * (high + low), values)
    return time, values.astype(float)


def test_eye_height_of_clean_chips():
    chips = measure.manchester(measure.prbs7(40))
    time, wave = chip_wave(chips, 0.5e-6, 10e-6, 0.02, -0.02, delay=0.1e-6)
    assert measure.eye_height(time, wave, chips, 0.5e-6, 10e-6) == pytest.approx(0.04, rel=1e-6)


def test_eye_height_of_inverted_data_is_negative():
    chips = measure.manchester(measure.prbs7(40))
    time, wave = chip_wave(chips, 0.5e-6, 10e-6, -0.02, 0.02)
    assert measure.eye_height(time, wave, chips, 0.5e-6, 10e-6) == pytest.approx(-0.04, rel=1e-6)


def test_eye_height_rejects_short_waveform():
    chips = measure.manchester(measure.prbs7(40))
    time, wave = chip_wave(chips[:20], 0.5e-6, 10e-6, 0.02, -0.02)
    with pytest.raises(MeasurementError):
        measure.eye_height(time, wave, chips, 0.5e-6, 10e-6)
