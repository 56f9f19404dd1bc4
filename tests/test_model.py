# ----------------------------------------------------------------------------
# test_model.py: known answers of the model fits and the model itself
# ----------------------------------------------------------------------------
import math
import subprocess

import numpy as np
import pytest

from onarx import fit, model
from onarx.fit import FitError
from onarx.measure import MeasurementError

FREQ = np.logspace(1, 8, 71)


def two_pole(a0, p1, p2, tz=0.0, freq=FREQ):
    return fit.open_loop({"a0": a0, "p1": p1, "p2": p2, "tz": tz}, freq)


# ---------------------------------------------------------------- open-loop gain
def test_two_pole_fitted_back():
    found = fit.fit_open_loop(FREQ, two_pole(5000, 5e3, 40e6), 10e6)
    assert found["a0"] == pytest.approx(5000, rel=1e-4)
    assert found["p1"] == pytest.approx(5e3, rel=1e-4)
    assert found["p2"] == pytest.approx(40e6, rel=1e-3)
    assert abs(found["tz"]) * 2 * math.pi * 40e6 < 1e-3


def test_two_pole_order_either_way_round():
    # the dominant pole is p1 whichever way round the response was built
    for low, high in ((2e3, 60e6), (60e6, 2e3)):
        found = fit.fit_open_loop(FREQ, two_pole(8000, low, high), 10e6)
        assert found["p1"] == pytest.approx(2e3, rel=1e-4)
        assert found["p2"] == pytest.approx(60e6, rel=1e-3)


def test_zero_fitted_back():
    found = fit.fit_open_loop(FREQ, two_pole(6000, 6e3, 50e6, 1 / (2 * math.pi * 15e6)), 10e6)
    assert found["a0"] == pytest.approx(6000, rel=1e-4)
    assert found["p2"] == pytest.approx(50e6, rel=1e-3)
    assert 1 / (2 * math.pi * found["tz"]) == pytest.approx(15e6, rel=1e-3)


def test_complex_poles_fail():
    s = 2j * math.pi * FREQ
    w = 2 * math.pi * 1e6
    ringing = 1000 / (1 + 0.2 * s / w + (s / w) ** 2)
    with pytest.raises(FitError):
        fit.fit_open_loop(FREQ, ringing, 10e6)


def test_open_loop_rejects_garbage():
    gain = two_pole(5000, 5e3, 40e6)
    gain[10] = np.nan
    with pytest.raises(FitError):
        fit.fit_open_loop(FREQ, gain, 10e6)
    with pytest.raises(FitError):
        fit.fit_open_loop(FREQ[:20], two_pole(5000, 5e3, 40e6)[:19], 10e6)
    with pytest.raises(FitError):
        fit.fit_open_loop(FREQ, two_pole(5000, 5e3, 40e6), 30.0)


# ---------------------------------------------------------------- admittance and gain
def test_feedback_admittance_fitted_back():
    y = 1 / 100e3 + 2j * math.pi * FREQ * 0.75e-12
    conductance, capacitance = fit.fit_admittance(FREQ, y, 100e3, (100e3, 10e6))
    assert 1 / conductance == pytest.approx(100e3, rel=1e-9)
    assert capacitance == pytest.approx(0.75e-12, rel=1e-9)


def test_admittance_band_outside_sweep_fails():
    y = 1 / 100e3 + 2j * math.pi * FREQ * 0.75e-12
    with pytest.raises(FitError):
        fit.fit_admittance(FREQ, y, 100e3, (1e9, 1e10))
    with pytest.raises(FitError):
        fit.fit_admittance(FREQ, y, 1e9, (100e3, 10e6))


def test_single_pole_keeps_its_sign():
    gain = -2.0 / (1 + 1j * FREQ / 22e6)
    h0, pole = fit.fit_single_pole(FREQ, gain, 10e6)
    assert h0 == pytest.approx(-2.0, rel=1e-9)
    assert pole == pytest.approx(22e6, rel=1e-9)
    with pytest.raises(FitError):
        fit.fit_single_pole(FREQ, np.conj(gain), 10e6)


# ---------------------------------------------------------------- feedback resistor
def test_feedback_law_fitted_back():
    truth = (88.5e3, 1.70e3, 37.0)
    codes = {code: fit.feedback_resistance(code, *truth) for code in (0, 15, 8)}
    assert codes[0] == pytest.approx(88.5e3 + 4 * 37.0)
    assert codes[8] == pytest.approx(88.5e3 + 8 * 1.70e3 + 3 * 37.0)
    assert fit.fit_feedback_law(codes) == pytest.approx(truth, rel=1e-9)
    assert fit.feedback_resistance(5, *truth) == pytest.approx(88.5e3 + 5 * 1.70e3 + 2 * 37.0)


def test_code_steps_fitted_back():
    # Cin of 1.01 pF at code 8, -2 fF for each unit left in, +134 fF for each switch on
    truth = (1.01e-12, -2e-15, 134e-15)
    values = {code: fit.code_steps_value(code, *truth) for code in (0, 15, 8)}
    assert values[0] == pytest.approx(1.01e-12 + 16e-15 + 134e-15)
    assert values[15] == pytest.approx(1.01e-12 - 14e-15 - 3 * 134e-15)
    assert fit.fit_code_steps(values) == pytest.approx(truth, rel=1e-9)
    assert fit.code_steps_value(3, *truth) == pytest.approx(1.01e-12 + 10e-15 - 134e-15)
    with pytest.raises(FitError):
        fit.fit_code_steps({0: 1e-12, 8: 1e-12})
    with pytest.raises(FitError):
        fit.fit_code_steps({0: 1e-12, 8: float("nan"), 15: 1e-12})


def test_feedback_law_rejects_bad_input():
    with pytest.raises(FitError):
        fit.fit_feedback_law({0: 90e3, 15: 114e3})
    with pytest.raises(FitError):
        fit.fit_feedback_law({0: 90e3, 15: 80e3, 8: 85e3})
    with pytest.raises(FitError):
        fit.fit_feedback_law({0: 90e3, 15: 114e3, 8: float("nan")})


# ---------------------------------------------------------------- sink
VREF, RF, AMBIENT = 1.2, 100e3, 20e-6
LOW, HIGH = 0.01, 3.28


def sink_sweep(ambient, vg_dark=0.64, i_dark=1e-6, gm=11e-6, k=12e-6, c=0.0, top=2.0):
    gate = np.arange(0.3, top, 0.005)
    dv = gate - vg_dark
    current = np.where(dv >= 0, i_dark + gm * dv + k * dv * dv + c * dv ** 3,
                       i_dark * np.exp(np.minimum(gm * dv / i_dark, 0)))
    vo = np.clip(VREF + RF * (current - ambient), LOW, HIGH)
    vin = vo - RF * (current - ambient)
    return gate, vo, vin


def test_sink_law_fitted_back():
    vo_dark = VREF + RF * 1e-6
    found = fit.fit_sink(sink_sweep(0.0), sink_sweep(AMBIENT), AMBIENT, vo_dark, RF, VREF)
    assert found["vg_dark"] == pytest.approx(0.64, abs=1e-6)
    assert found["i_dark"] == pytest.approx(1e-6, rel=1e-4)
    assert found["gm_sink"] == pytest.approx(11e-6, rel=0.02)
    assert found["k_sink"] == pytest.approx(12e-6, rel=0.05)
    assert (found["v_low"], found["v_high"]) == (LOW, HIGH)


def test_sink_law_fails_without_crossing_or_saturation():
    vo_dark = VREF + RF * 1e-6
    gate, vo, vin = sink_sweep(0.0)
    with pytest.raises(FitError):
        fit.fit_sink((gate, vo * 0 + 1.0, vin), sink_sweep(AMBIENT), AMBIENT, vo_dark, RF, VREF)
    short = tuple(a[gate < 1.0] for a in sink_sweep(0.0))
    with pytest.raises(FitError):
        fit.fit_sink(short, sink_sweep(AMBIENT), AMBIENT, vo_dark, RF, VREF)
    with pytest.raises(FitError):
        fit.fit_sink(sink_sweep(0.0, k=-3e-6), sink_sweep(AMBIENT, k=-3e-6), AMBIENT,
                     vo_dark, RF, VREF)


# ---------------------------------------------------------------- integrator
def test_slew_rate_of_a_ramp_both_ways():
    time = np.linspace(0, 300e-6, 601)
    up = 0.64 + 350 * time
    assert fit.slew_rate(time, up, 20e-6, 140e-6) == pytest.approx(350, rel=1e-9)
    assert fit.slew_rate(time, -up, 20e-6, 140e-6) == pytest.approx(-350, rel=1e-9)
    with pytest.raises(FitError):
        fit.slew_rate(time, up, 20e-6, 400e-6)


# ---------------------------------------------------------------- loop margin
def test_phase_margin_of_a_two_pole_loop():
    # with no input capacitance the loop is A itself; |A(fc)| = 1 and the
    # margin is 180 - atan(fc/p1) - atan(fc/p2)
    a0, p1, p2 = 1e4, 1e3, 20e6
    amplifier = {"a0": a0, "p1": p1, "p2": p2, "tz": 0.0}
    low, high = 1e3, 1e9
    for _ in range(200):
        fc = math.sqrt(low * high)
        low, high = (fc, high) if abs(fit.open_loop(amplifier, [fc])[0]) > 1 else (low, fc)
    expected = 180 - math.degrees(math.atan(fc / p1) + math.atan(fc / p2))
    assert 30 < expected < 70
    margin = fit.tia_phase_margin(amplifier, 1e5, 1e-12, 0.0)
    assert margin == pytest.approx(expected, abs=0.05)


def test_phase_margin_falls_without_cf():
    amplifier = {"a0": 6150, "p1": 6.0e3, "p2": 51e6, "tz": 1 / (2 * math.pi * 15e6)}
    with_cf = fit.tia_phase_margin(amplifier, 102e3, 0.755e-12, 6.0e-12)
    without = fit.tia_phase_margin(amplifier, 102e3, 0.0, 6.0e-12)
    assert 70 < with_cf < 90
    assert without < 20


def test_zt_error_is_a_magnitude():
    assert fit.zt_error_pct(1.02 * 200e3, 200e3) == pytest.approx(2.0)
    assert fit.zt_error_pct(0.98 * 200e3, 200e3) == pytest.approx(2.0)
    assert fit.zt_error_pct(200e3 * np.exp(0.02j), 200e3) == pytest.approx(2.0, rel=1e-3)
    with pytest.raises(FitError):
        fit.zt_error_pct(200e3, 0)
    with pytest.raises(FitError):
        fit.zt_error_pct(float("nan"), 200e3)


# ---------------------------------------------------------------- simulator output
def test_levels_must_all_be_there_once():
    log = "junk\nlevel vref = 1.2\nlevel vrep = 0.643\n"
    assert model.read_levels(log, ("vref", "vrep")) == {"vref": 1.2, "vrep": 0.643}
    with pytest.raises(model.ModelError):
        model.read_levels(log, ("vref", "vrep", "vin_a"))
    with pytest.raises(model.ModelError):
        model.read_levels(log + "level vref = 1.3\n", ("vref",))
    with pytest.raises(model.ModelError):
        model.read_levels("level vref = 1.2 1.3\n", ("vref",))


def test_transimpedance_sign_of_each_half(tmp_path):
    (tmp_path / "zt_a.txt").write_text(" 1.0e5 2.0e5 1.0e5 -3.0e3\n")
    (tmp_path / "zt_b.txt").write_text(" 1.0e5 -2.1e5 1.0e5 3.0e3\n")
    found = model.transimpedances(tmp_path)
    assert found["a"] == pytest.approx(2.0e5 - 3.0e3j)
    assert found["b"] == pytest.approx(2.1e5 - 3.0e3j)


def test_transimpedance_rejects_missing_or_garbled(tmp_path):
    with pytest.raises(MeasurementError):
        model.transimpedances(tmp_path)
    (tmp_path / "zt_a.txt").write_text(" 1.0e5 2.0e5 1.0e5 x\n")
    (tmp_path / "zt_b.txt").write_text(" 1.0e5 -2.1e5 1.0e5 3.0e3\n")
    with pytest.raises(MeasurementError):
        model.transimpedances(tmp_path)
    (tmp_path / "zt_a.txt").write_text(" 2.0e5 2.0e5 2.0e5 0\n")
    with pytest.raises(model.ModelError):
        model.transimpedances(tmp_path)


def test_failed_deck_fails(tmp_path):
    with pytest.raises(model.ModelError):
        model.run_deck("broken\nr1 a 0 1k\n.control\nop\nprint v(nowhere)\n.endc\n.end\n",
                       tmp_path, "broken")


# ---------------------------------------------------------------- the Verilog-A model
def nominal_parameters():
    params = {"vref": 1.2, "v_park": 0.64, "vcm_out": 1.0, "ad": -2.0, "f_out": 20e6,
              "lsb": 16e-9}
    for h in model.HALVES:
        params.update({
            f"a0_{h}": 1e6, f"p1_{h}": 1e3, f"p2_{h}": 1e9, f"tz_{h}": 0.0,
            f"v_low_{h}": 0.01, f"v_high_{h}": 3.28,
            f"r_base_{h}": 88e3, f"r_unit_{h}": 1.5e3, f"r_switch_{h}": 0.0,
            f"cf_{h}": 0.1e-12, f"cin_{h}": 1e-12,
            f"vg_dark_{h}": 0.64, f"i_dark_{h}": 1e-6, f"gm_sink_{h}": 11e-6, f"k_sink_{h}": 12e-6,
            f"vo_dark_{h}": 1.3, f"gm_int_{h}": 85e-9, f"c_int_{h}": 20e-12,
            f"i_up_{h}": 7e-9, f"i_down_{h}": 6.5e-9, f"g_park_{h}": 1e-5, f"g_out_{h}": 6e-11,
            f"dac_err_{h}": 0.0,
            f"i_boost_up_{h}": 0.25e-6, f"i_boost_down_{h}": 0.25e-6,
            f"v_boost_low_{h}": 1.05, f"v_boost_high_{h}": 1.55,
            f"vt_range_{h}": 0.8, f"g_range_{h}": 25e-6, f"w_range_{h}": 0.05,
        })
    return params


def simulate_model(folder, params):
    osdi = model.compile_model(folder)
    header = folder / "header.spice"
    header.write_text(".param vdd=3.3\n")
    model.run_deck(model.model_deck(header, params), folder, "model", osdi=[osdi.resolve()])
    return model.transimpedances(folder)


def test_model_gain_and_sign(tmp_path):
    # Rf at code 8 is 88 k + 8 x 1.5 k = 100 kOhm, Vod = +2 Rf I for light into either input
    found = simulate_model(tmp_path, nominal_parameters())
    for h in model.HALVES:
        assert abs(found[h]) == pytest.approx(200e3, rel=2e-3)
        assert found[h].real > 0


def test_model_without_a_parameter_fails(tmp_path):
    params = nominal_parameters()
    del params["cf_b"]
    with pytest.raises(model.ModelError):
        simulate_model(tmp_path, params)


def test_openvaf_failure_fails(tmp_path, monkeypatch):
    broken = tmp_path / "broken.va"
    broken.write_text("module broken(a); endmodule garbage\n")
    monkeypatch.setattr(model, "SOURCE", broken)
    with pytest.raises((model.ModelError, subprocess.SubprocessError)):
        model.compile_model(tmp_path / "out")


# ---------------------------------------------------------------- sink law to the lit point
def cubic_sweep(ambient):
    return sink_sweep(ambient, k=18e-6, c=-7e-6, top=2.2)


def test_sink_law_meets_the_lit_slope():
    vo_dark = VREF + RF * 1e-6
    found = fit.fit_sink(cubic_sweep(0.0), cubic_sweep(AMBIENT), AMBIENT, vo_dark, RF, VREF)
    # 11 dv + 18 dv^2 - 7 dv^3 = 20 (uA) at dv = 0.92363
    step = 0.92363
    assert found["dv_lit"] == pytest.approx(step, abs=1e-4)
    assert found["i_lit"] == pytest.approx(21e-6, rel=1e-3)
    assert found["gm_lit"] == pytest.approx((11 + 36 * step - 21 * step ** 2) * 1e-6, rel=1e-3)
    assert found["k_sink"] == pytest.approx(18e-6, rel=0.01)
    assert found["c_sink"] == pytest.approx(-7e-6, rel=0.02)
    dv = np.array([-0.1, 0.0, 0.5, step, step + 0.2])
    law = fit.sink_current(dv, found)
    assert law[1] == pytest.approx(1e-6, rel=1e-3)
    assert law[2] == pytest.approx((1 + 5.5 + 4.5 - 0.875) * 1e-6, rel=2e-3)
    assert law[4] == pytest.approx(21e-6 + 0.2 * found["gm_lit"], rel=1e-3)
    assert law[0] < 1e-6



# ---------------------------------------------------------------- decks
def test_frontend_deck_fails_without_the_harness(tmp_path, monkeypatch):
    monkeypatch.setattr(model, "ROOT", tmp_path)
    monkeypatch.setattr(model, "HARNESS", [tmp_path / "benches" / "frontend.inc"])
    with pytest.raises(model.ModelError):
        model.frontend_deck("header.spice", "cells.spice")


def test_frontend_deck_includes_the_harness_and_the_release():
    text = model.frontend_deck("header.spice", "cells.spice")
    for path in (*model.HARNESS, model.RELEASE):
        assert f".include {path}" in text
    assert text.index(f".include {model.RELEASE}") < text.index("echo dark pass")
    assert "setcs ROOT" in text and "set release_deck = frontend.sp" in text


# ---------------------------------------------------------------- points, levels and card
def test_check_points_leave_out_the_fit_codes():
    points = model.check_points()
    assert {code for code, _, _ in points} == {3, 12, 15}
    assert not {code for code, _, sweep in points if not sweep} & set(model.FIT_CODES)
    assert sorted(ambient for code, ambient, sweep in points if sweep) == [0.0, 20e-6]
    assert model.point_tag(12, 20e-6) == "_12_20ua"


def test_loop_off_its_branch_fails():
    points = [(3, 0.0, False), (3, 20e-6, False)]
    levels = {"loop_a_3_0ua": 0.002, "loop_b_3_0ua": -0.003,
              "loop_a_3_20ua": 0.001, "loop_b_3_20ua": 0.002}
    model.loop_levels(levels, points)
    levels["loop_b_3_20ua"] = -1.29
    with pytest.raises(model.ModelError):
        model.loop_levels(levels, points)


def test_card_must_set_every_parameter():
    names = model.model_parameter_names()
    assert "g_out_a" in names and "c_sink_b" in names and "trim_a" not in names
    card = {name: 1.0 for name in names}
    model.check_card(card)
    with pytest.raises(model.ModelError):
        model.check_card({name: 1.0 for name in names[1:]})
    with pytest.raises(model.ModelError):
        model.check_card(dict(card, g_leak_a=1.0))


# ---------------------------------------------------------------- band and agreement
BAND_FREQ = np.logspace(1, 8, 281)


def write_band(path, f_low, f_high, gain=200e3):
    s = 1j * BAND_FREQ
    vod = gain * (s / (s + f_low)) / (1 + s / f_high)
    path.write_text("".join(f"{f:.10e} {v.real:.10e} {f:.10e} {v.imag:.10e}\n"
                            for f, v in zip(BAND_FREQ, vod)))


def write_zt(path, value):
    path.write_text(f"1.0e5 {value.real:.10e} 1.0e5 {value.imag:.10e}\n")


def test_band_reads_both_corners(tmp_path):
    write_band(tmp_path / "band_15_0ua.txt", 2e3, 2.3e6)
    upper, lower = model.band(tmp_path, "_15_0ua")
    assert upper == pytest.approx(2.3e6, rel=0.01)
    assert lower == pytest.approx(2e3, rel=0.01)
    with pytest.raises(MeasurementError):
        model.band(tmp_path, "_15_20ua")


def test_agreement_in_either_order(tmp_path):
    points = [(3, 0.0, False), (15, 0.0, True)]
    for side, scale in (("model", 1.02), ("transistor", 1.0)):
        folder = tmp_path / side
        folder.mkdir()
        write_zt(folder / "zt_a_3_0ua.txt", complex(190e3 * scale, 0))
        write_zt(folder / "zt_b_3_0ua.txt", complex(-190e3 * (2 - scale), 0))
        write_band(folder / "band_15_0ua.txt", 2e3 * scale ** 5, 2.3e6 / scale)
    figures = model.agreement(tmp_path / "model", tmp_path / "transistor", points)
    assert figures["zt_err_pct"] == pytest.approx([2.0, 2.0], rel=1e-6)
    assert figures["hp_err_pct"] == pytest.approx([(1.02 ** 5 - 1) * 100], rel=0.02)
    assert figures["bw_err_pct"] == pytest.approx([(1 / 1.02 - 1) * -100], rel=0.05)
    swapped = model.agreement(tmp_path / "transistor", tmp_path / "model", points)
    assert swapped["hp_err_pct"][0] == pytest.approx((1 - 1.02 ** -5) * 100, rel=0.02)
    assert swapped["bw_err_pct"][0] == pytest.approx(2.0, rel=0.05)


# ---------------------------------------------------------------- the model's restore loop
def test_model_high_pass_follows_the_sink_slope(tmp_path):
    # f_HP = Rf Gm_sink gm_int / (2 pi C_int), Rf = 88 k + 15 x 1.5 k at code 15,
    # Gm_sink 11 uS dark and 11 + 2 x 12 x dv_lit uS with 20 uA on the input
    # an op-amp gain near the fitted one, since 1e6 leaves no operating point at 20 uA
    params = dict(nominal_parameters(), c_sink_a=0.0, c_sink_b=0.0, a0_a=6000.0, a0_b=6000.0)
    step = (-11 + math.sqrt(11 ** 2 + 4 * 12 * 20)) / (2 * 12)
    rf = 88e3 + 15 * 1.5e3
    # the dark sink current is i_dark at code 15, so its slope there is gm_sink
    params.update(dv_lit_a=step, dv_lit_b=step, vo_dark_a=1.2 + rf * 1e-6, vo_dark_b=1.2 + rf * 1e-6)
    osdi = model.compile_model(tmp_path)
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=3.3\n")
    points = [(15, 0.0, True), (15, 20e-6, True)]
    model.run_deck(model.model_deck(header, params, points), tmp_path, "model", osdi=[osdi.resolve()])
    for ambient, gm in ((0.0, 11e-6), (20e-6, (11 + 24 * step) * 1e-6)):
        _, lower = model.band(tmp_path, model.point_tag(15, ambient))
        assert lower == pytest.approx(rf * gm * 85e-9 / (2 * math.pi * 20e-12), rel=0.03)
        zt = model.transimpedances(tmp_path, model.point_tag(15, ambient))
        assert abs(zt["a"]) == pytest.approx(2 * rf, rel=0.01)


def test_model_off_its_equations_fails():
    points = [(15, 0.0, True)]
    levels = {"input_a_15_0ua": 1e-5, "input_b_15_0ua": -2e-5, "common_15_0ua": 1e-6}
    model.model_levels(levels, points)
    levels["input_b_15_0ua"] = -0.645
    with pytest.raises(model.ModelError):
        model.model_levels(levels, points)


# ---------------------------------------------------------------- no card, margin still printed
def test_card_fails_on_a_cf_law_that_crosses_zero():
    # Cf read 20 fF at code 0, 5 fF at 8 and -3 fF at 15, as with the capacitor gone
    halves = {}
    for h in model.HALVES:
        codes = {}
        for code, cf in ((0, 20e-15), (model.NOMINAL_CODE, 5e-15), (15, -3e-15)):
            switches_on = 4 - bin(code).count("1")
            codes[code] = {"rf": 88e3 + 1.5e3 * code + 100.0 * switches_on, "cf": cf, "cin": 1e-12,
                           "a0": 1e6, "p1": 1e3, "p2": 1e9, "tz": 0.0}
        halves[h] = {"codes": codes, "g_park": 1e-5}
    with pytest.raises(FitError, match="Cf of the code steps"):
        model.model_parameters({"vref": 1.2, "vrep": 0.64, "vcm_out": 1.0, "vref_dcr": 1.3},
                               halves, {"ad": 2.0, "f_out": 20e6}, {}, {}, {}, {})


def main_with_run(monkeypatch, run):
    """The bench's entry point with its run replaced and the sign-off's variables set."""
    monkeypatch.setattr(model, "run", run)
    monkeypatch.setenv("SIGNOFF_HEADER", "h")
    monkeypatch.setenv("SIGNOFF_NETLIST", "n")
    monkeypatch.setenv("SIGNOFF_DIR", "d")
    return model.main()


def test_fits_only_prints_only_the_margins(monkeypatch, capsys):
    def no_card(header, netlist, folder):
        raise model.FitsOnly({"tia_pm_deg": [12.5, 11.0, 12.75, 11.25]}, FitError("Cf crosses zero"))
    assert main_with_run(monkeypatch, no_card) == 0
    out, err = capsys.readouterr()
    assert out.splitlines() == ["tia_pm_deg = 12.5", "tia_pm_deg = 11", "tia_pm_deg = 12.75",
                                "tia_pm_deg = 11.25"]
    assert "Cf crosses zero" in err and "zt_err_pct" not in out


def test_other_fit_failures_still_fail(monkeypatch, capsys):
    def bad_fit(header, netlist, folder):
        raise FitError("park conductance is not positive")
    assert main_with_run(monkeypatch, bad_fit) == 1
    out, _ = capsys.readouterr()
    assert out == ""


def test_core_decks_one_code_each():
    # each deck sets its own code; only the nominal one prints levels and the park runs
    for code in model.FIT_CODES:
        control = model.core_control(code)
        assert f"wrdata feedback_a{code}.txt" in control and f"wrdata input_b{code}.txt" in control
        assert "alterparam" not in control and "reset" not in control.split()
        assert "core.sp op.raw" in control and "sink_" not in control
        assert ("level vref" in control) == (code == model.NOMINAL_CODE)
        assert ("park_a.txt" in control) == (code == model.NOMINAL_CODE)
    assert len({model.core_name(code) for code in model.FIT_CODES}) == len(model.FIT_CODES)
    sweeps = model.sink_control()
    assert sweeps.count("dc vgate_a") == 2 and sweeps.count("dc vgate_b") == 2


def test_decks_at_once_all_end_before_a_failure(tmp_path):
    good = "good\nr1 a 0 1k\nv1 a 0 1\n.control\nop\necho level a = 1\n.endc\n.end\n"
    bad = "bad\nr1 a 0 1k\n.control\nop\nprint v(nowhere)\n.endc\n.end\n"
    logs = model.first_failure(model.run_each([(good, tmp_path / "one", "one"),
                                               (good, tmp_path / "two", "two")]))
    assert len(logs) == 2 and all("level a = 1" in log for log in logs)
    with pytest.raises(model.ModelError, match="three"):
        model.first_failure(model.run_each([(good, tmp_path / "x", "x"),
                                            (bad, tmp_path / "three", "three")]))
    assert (tmp_path / "x" / "x.log").is_file()


def test_decks_each_keep_their_own_failure(tmp_path):
    # the fit's decks and the front end's run together; a failure stays with its own deck
    good = "good\nr1 a 0 1k\nv1 a 0 1\n.control\nop\necho level a = 1\n.endc\n.end\n"
    bad = "bad\nr1 a 0 1k\n.control\nop\nprint v(nowhere)\n.endc\n.end\n"
    results = model.run_each([(bad, tmp_path / "b", "b"), (good, tmp_path / "g", "g")])
    assert isinstance(results[0], model.ModelError) and "level a = 1" in results[1]
    assert model.first_failure(results[1:]) == results[1:]
    with pytest.raises(model.ModelError, match="b.sp"):
        model.first_failure(results)


# ---------------------------------------------------------------- modes
def test_boost_fit_reads_currents_and_window_in_order():
    sense = np.linspace(0.7, 1.9, 241)
    ref = 1.3
    current = 0.25e-6 / (1 + np.exp((sense - ref + 0.2) / 0.01)) \
        - 0.3e-6 / (1 + np.exp(-(sense - ref - 0.3) / 0.01))
    found = fit.fit_boost(sense, current)
    assert found["i_up"] == pytest.approx(0.25e-6, rel=1e-3)
    assert found["i_down"] == pytest.approx(0.3e-6, rel=1e-3)
    assert found["v_low"] == pytest.approx(ref - 0.2, abs=1e-3)
    assert found["v_high"] == pytest.approx(ref + 0.3, abs=1e-3)


def test_boost_of_the_wrong_sign_fails():
    sense = np.linspace(0.7, 1.9, 241)
    current = -0.25e-6 / (1 + np.exp((sense - 1.1) / 0.01)) \
        + 0.25e-6 / (1 + np.exp(-(sense - 1.5) / 0.01))
    with pytest.raises(FitError, match="wrong way"):
        fit.fit_boost(sense, current)


def test_boost_sweep_garbled_fails():
    with pytest.raises(FitError):
        fit.fit_boost(np.linspace(0, 1, 50), np.full(50, np.nan))


def test_range_fit_returns_the_law_it_was_given():
    gate = np.linspace(0, 2.5, 251)
    law = {"vt": 0.85, "g": 20e-6, "w": 0.06}
    found = fit.fit_range(gate, fit.range_current(gate, law))
    assert found["vt"] == pytest.approx(0.85, abs=0.006)
    assert found["g"] == pytest.approx(20e-6, rel=0.03)


def test_range_that_never_conducts_fails():
    gate = np.linspace(0, 2.5, 251)
    with pytest.raises(FitError, match="never carries"):
        fit.fit_range(gate, np.zeros_like(gate))
