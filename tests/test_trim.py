# ----------------------------------------------------------------------------
# test_trim.py: trim code choice and its failures
# ----------------------------------------------------------------------------
import os
import subprocess
import sys

import numpy as np
import pytest

from onarx import trim
from onarx.trim import TrimError


def levels(zt, sign=1, offset=0.05):
    """Vod at DAC codes 4 and 28 for a half of transimpedance zt."""
    return (offset + sign * 4 * trim.LSB * zt, offset + sign * 28 * trim.LSB * zt)


# ---------------------------------------------------------------- known answers
def test_code_for_a_known_half():
    # 3400 Ohm a unit at code 8 (60 units, 204 kOhm): 59 units give 200.6 kOhm
    zt = trim.half_transimpedance(*levels(204e3), sign=1)
    assert zt == pytest.approx(204e3, rel=1e-9)
    assert trim.pick_code(zt) == 7


def test_code_for_input_b_uses_the_other_sign():
    zt = trim.half_transimpedance(*levels(190e3, sign=-1), sign=-1)
    assert zt == pytest.approx(190e3, rel=1e-9)
    # 3166.7 Ohm a unit: 63 units give 199.5 kOhm
    assert trim.pick_code(zt) == 11


def test_swapped_sign_fails():
    with pytest.raises(TrimError):
        trim.half_transimpedance(*levels(200e3, sign=-1), sign=1)


def test_factor_of_two_moves_the_code_to_an_end():
    assert trim.pick_code(2 * 204e3) == 0
    assert trim.pick_code(204e3 / 2) == 15


def test_codes_at_both_ends_in_both_orders():
    high, low = 60 * 200e3 / 52, 60 * 200e3 / 67
    assert [trim.pick_code(zt) for zt in (high, low)] == [0, 15]
    assert [trim.pick_code(zt) for zt in (low, high)] == [15, 0]


def test_nominal_half_keeps_the_start_code():
    assert trim.pick_code(200e3 * 60 / 60) == 8


def test_halves_that_straddle_a_code_share_one_in_both_orders():
    # 205.255 and 205.104 kOhm at code 8 (a mismatch sample at tt): alone they
    # take codes 6 and 7, 1.7 % apart; code 6 leaves each within 0.86 %
    a, b = 205.255e3, 205.104e3
    assert (trim.pick_code(a), trim.pick_code(b)) == (6, 7)
    assert trim.pick_codes(a, b) == (6, 6)
    assert trim.pick_codes(b, a) == (6, 6)
    assert trim.trimmed_error(b, 6) == pytest.approx(1 - 205.104 / 60 * 58 / 200, rel=1e-9)


def test_halves_apart_keep_their_own_codes_in_both_orders():
    # 2 % apart: code 7 would leave b 1.67 % off and code 8 a 2 %, beyond 1.2 %
    a, b = 204e3, 200e3
    assert trim.pick_codes(a, b) == (7, 8)
    assert trim.pick_codes(b, a) == (8, 7)
    # equal codes stay as they are
    assert trim.pick_codes(200e3, 200.5e3) == (8, 8)


def test_shared_code_is_the_one_with_the_smaller_worse_error():
    # alone 6 and 7; code 7 leaves the worse half 0.94 % off, code 6 1.21 %
    a, b = 205.3e3, 204.4e3
    assert (trim.pick_code(a), trim.pick_code(b)) == (6, 7)
    worse = {c: max(trim.trimmed_error(z, c) for z in (a, b)) for c in (6, 7)}
    assert worse[7] < trim.SHARED_TOLERANCE < worse[6]
    assert trim.pick_codes(a, b) == (7, 7) and trim.pick_codes(b, a) == (7, 7)


def test_headroom_to_the_nearer_end_in_both_orders():
    assert [trim.headroom(code) for code in (1, 14)] == [1, 1]
    assert [trim.headroom(code) for code in (14, 1)] == [1, 1]
    assert [trim.headroom(code) for code in (0, 15, 8, 3)] == [0, 0, 7, 3]
    with pytest.raises(trim.TrimError):
        trim.headroom(16)


def test_garbled_readings_fail():
    with pytest.raises(TrimError):
        trim.half_transimpedance(float("nan"), 0.1, 1)
    with pytest.raises(TrimError):
        trim.half_transimpedance("0.1", 0.2, 1)
    with pytest.raises(TrimError):
        trim.feedback_units(16)


# ---------------------------------------------------------------- simulator failures
def test_missing_environment_exits_non_zero(tmp_path):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "onarx.trim"], env=env,
                            capture_output=True, text=True, cwd=trim.ROOT)
    assert result.returncode == 2
    assert "SIGNOFF_HEADER" in result.stderr


def test_garbled_netlist_exits_non_zero(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* empty header\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("this is not a netlist\n")
    env = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
               SIGNOFF_DIR=str(tmp_path), SIGNOFF_TEMP="27")
    result = subprocess.run([sys.executable, "-m", "onarx.trim"], env=env,
                            capture_output=True, text=True, cwd=trim.ROOT, timeout=120)
    assert result.returncode == 1
    assert "trim:" in result.stderr
    assert "zt_kohm" not in result.stdout


def test_session_rejects_an_unknown_command(tmp_path):
    deck = tmp_path / "small.sp"
    deck.write_text("small\nv1 a 0 1\nr1 a 0 1k\n.end\n")
    session = trim.Session(deck.name, tmp_path)
    try:
        assert session.value("1 + 1") == 2
        with pytest.raises(TrimError):
            session.command("bogus")
    finally:
        session.close()


# ---------------------------------------------------------------- sequencer strobes
def square(time, edges, high=1.2):
    """A logic wave that starts low and toggles at each edge, with 1 ns ramps."""
    wave = np.zeros_like(time)
    for k, edge in enumerate(edges):
        ramp = np.clip((time - edge) / 1e-9 + 0.5, 0, 1)
        wave = wave + (ramp if k % 2 == 0 else -ramp) * high
    return wave


def strobe_case(steps, vods, hold=10e-6):
    """Waveforms of a sequence of (sel, code) steps with Vod read at each strobe."""
    time = np.arange(0, len(steps) * hold + 2e-6, 5e-9)
    sample = square(time, [edge for k in range(len(steps))
                           for edge in ((k + 0.9) * hold, (k + 1) * hold)])
    vod = np.zeros_like(time)
    select = np.zeros_like(time)
    bits = [np.zeros_like(time) for _ in range(5)]
    for k, ((sel, code), level) in enumerate(zip(steps, vods)):
        inside = (time >= k * hold) & (time < (k + 1) * hold)
        vod[inside] = level
        select[inside] = 1.2 * sel
        for bit in range(5):
            bits[4 - bit][inside] = 1.2 * ((code >> bit) & 1)
    return time, vod, sample, select, bits


def test_edges_of_a_known_wave():
    time = np.linspace(0, 10e-6, 10001)
    wave = square(time, [2e-6, 5e-6, 7e-6])
    assert trim.rising_edges(time, wave, 0.6) == pytest.approx([2e-6, 7e-6], abs=2e-9)
    assert trim.falling_edges(time, wave, 0.6) == pytest.approx([5e-6], abs=2e-9)


def test_readings_at_each_strobe():
    vods = [0.013, 0.092, -0.013, -0.092]
    readings = trim.strobe_readings(*strobe_case(trim.SEQUENCE, vods))
    assert [(s, c) for s, c, _ in readings] == list(trim.SEQUENCE)
    assert [v for _, _, v in readings] == pytest.approx(vods, abs=1e-12)
    levels = trim.trim_levels(readings)
    assert levels == {"a": pytest.approx((0.013, 0.092)), "b": pytest.approx((-0.013, -0.092))}


def test_code_read_from_every_bit():
    steps = [(1, 17), (0, 10), (1, 31), (0, 1)]
    readings = trim.strobe_readings(*strobe_case(steps, [0.1, 0.2, 0.3, 0.4]))
    assert [(s, c) for s, c, _ in readings] == steps


def test_wrong_order_or_skipped_step_fails():
    swapped = [trim.SEQUENCE[k] for k in (2, 3, 0, 1)]
    with pytest.raises(TrimError):
        trim.trim_levels(trim.strobe_readings(*strobe_case(swapped, [0.1] * 4)))
    with pytest.raises(TrimError):
        trim.trim_levels(trim.strobe_readings(*strobe_case(trim.SEQUENCE[:3], [0.1] * 3)))


def test_no_strobe_fails():
    time, vod, sample, select, bits = strobe_case(trim.SEQUENCE, [0.1] * 4)
    with pytest.raises(TrimError):
        trim.strobe_readings(time, vod, np.zeros_like(time), select, bits)


# ---------------------------------------------------------------- settling
def test_settling_of_a_known_exponential():
    time = np.linspace(0, 10e-6, 20001)
    tau = 100e-9
    vod = np.where(time < 1e-6, 0.0, 0.08 * (1 - np.exp(-(time - 1e-6) / tau)))
    # 0.1 % of the step is reached after tau ln(1000)
    assert trim.settling_time(time, vod, 1e-6, 9e-6) == pytest.approx(tau * np.log(1000), rel=0.01)
    falling = -vod
    assert trim.settling_time(time, falling, 1e-6, 9e-6) == pytest.approx(tau * np.log(1000), rel=0.01)
    assert trim.settling_time(time, vod, 1e-6, 9e-6, tolerance=0.01) == pytest.approx(
        tau * np.log(100), rel=0.01)


def test_settling_outside_the_run_or_without_a_step_fails():
    time = np.linspace(0, 10e-6, 1001)
    with pytest.raises(TrimError):
        trim.settling_time(time, np.zeros_like(time), 1e-6, 9e-6)
    with pytest.raises(TrimError):
        trim.settling_time(time, time, 9e-6, 11e-6)


def test_code_changes_follow_test_en_and_the_strobe():
    time = np.linspace(0, 30e-6, 30001)
    test_en = square(time, [0.0 - 1e-9, 1e-6, 1.5e-6, 21.5e-6])
    sample = square(time, [10.5e-6, 11.5e-6, 20.5e-6, 21.5e-6])
    assert trim.code_changes(time, sample, test_en) == pytest.approx([1.5e-6, 11.5e-6, 21.5e-6], abs=2e-9)
