# ----------------------------------------------------------------------------
# test_modes_post.py: known answers of the mode benches' figures
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from onarx import acquisition, measure, post
from onarx.measure import MeasurementError

SUPPLY = 3.3


def pulses(time, edges):
    """A 0/1 wave that toggles at each time in edges, starting at 0."""
    return (np.searchsorted(np.asarray(edges), time, side="right") % 2).astype(float)


# ---------------------------------------------------------------- turn-ons
def test_turn_ons_counts_rising_edges_after_start():
    time = np.linspace(0, 100e-6, 10001)
    drive = SUPPLY * pulses(time, [5e-6, 6e-6, 20e-6, 21e-6, 40e-6, 41e-6, 60e-6, 61e-6])
    assert measure.turn_ons(time, drive, SUPPLY / 2, 10e-6) == 3
    assert measure.turn_ons(time, drive, SUPPLY / 2, 1e-6) == 4


def test_turn_ons_of_an_active_low_drive_count_falling_edges():
    time = np.linspace(0, 100e-6, 10001)
    drive = SUPPLY * (1 - pulses(time, [20e-6, 21e-6, 40e-6, 41e-6]))
    assert measure.turn_ons(time, drive, SUPPLY / 2, 10e-6, active_high=False) == 2
    # read as active high, the same wave is on at the start and turns on twice more
    assert measure.turn_ons(time, drive, SUPPLY / 2, 10e-6) == 3


def test_turn_ons_outside_the_wave_fails():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasurementError):
        measure.turn_ons(time, np.zeros(11), 1.0, 2e-6)


def write_boost(folder, edges_a=(), edges_b=()):
    time = np.linspace(0, 140e-6, 2801)
    dn_a = SUPPLY * pulses(time, list(edges_a))
    upb_b = SUPPLY * (1 - pulses(time, list(edges_b)))
    columns = []
    for vector in (dn_a, np.full_like(time, SUPPLY), np.zeros_like(time), upb_b,
                   np.full_like(time, SUPPLY)):
        columns += [time, vector]
    np.savetxt(folder / "boost.txt", np.column_stack(columns))


def test_boost_toggles_one_figure_a_half_in_order(tmp_path):
    write_boost(tmp_path, edges_a=[30e-6, 31e-6], edges_b=[50e-6, 51e-6, 70e-6, 71e-6])
    assert post.boost_toggles(tmp_path) == [1, 2]
    write_boost(tmp_path, edges_a=[50e-6, 51e-6, 70e-6, 71e-6], edges_b=[30e-6, 31e-6])
    assert post.boost_toggles(tmp_path) == [2, 1]


def test_boost_toggles_quiet_and_before_the_data(tmp_path):
    write_boost(tmp_path, edges_a=[2e-6, 3e-6])
    assert post.boost_toggles(tmp_path) == [0, 0]


def test_boost_toggles_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        post.boost_toggles(tmp_path)
    (tmp_path / "boost.txt").write_text("0 1 0 x\n")
    with pytest.raises(MeasurementError):
        post.boost_toggles(tmp_path)


# ---------------------------------------------------------------- acquire
FREQ = 100e3


def acquire_wave(lost_after, start, stop=500e-6, step=0.2e-6):
    """Vod of 20 mV amplitude that is dead (and a TIA output at the rail)
    from 0 to start + lost_after, with a 10 us supply ramp."""
    time = np.arange(0, stop + step / 2, step)
    back = start + lost_after
    vod = np.where(time >= back, 20e-3 * np.sin(2 * np.pi * FREQ * time), 0.0)
    vo = np.where(time >= back, 1.3, 0.01)
    supply = np.minimum(time / 10e-6, 1.0) * SUPPLY
    return time, vod, vo, vo.copy(), supply


def test_power_up_lost_time_from_the_end_of_the_ramp():
    time, vod, vo_a, vo_b, supply = acquire_wave(95e-6, 10e-6)
    ambient = np.full_like(time, 20e-6)
    figures = acquisition.acquire_figures(time, vod, vo_a, vo_b, ambient, supply)
    assert len(figures["lost_ms"]) == 1
    # resolved to one signal period past the last failing window
    assert 0.095 <= figures["lost_ms"][0] <= 0.12
    assert figures["amp_mv"][0] == pytest.approx(20.0, rel=0.02)


def test_steps_give_one_lost_time_each_in_order():
    step = 0.2e-6
    time = np.arange(0, 1060e-6 + step / 2, step)
    ambient = np.where((time > 60e-6) & (time < 560e-6), 20e-6, 0.0)
    dead = ((time > 60e-6) & (time < 90e-6)) | ((time > 560e-6) & (time < 630e-6))
    vod = np.where(dead, 0.0, 20e-3 * np.sin(2 * np.pi * FREQ * time))
    vo = np.full_like(time, 1.3)
    supply = np.full_like(time, SUPPLY)
    up, down = acquisition.acquire_figures(time, vod, vo, vo, ambient, supply)["lost_ms"]
    assert 0.03 <= up <= 0.05
    assert 0.07 <= down <= 0.09


def test_power_up_without_a_ramp_fails():
    time, vod, vo_a, vo_b, _ = acquire_wave(50e-6, 10e-6)
    with pytest.raises(MeasurementError):
        acquisition.acquire_figures(time, vod, vo_a, vo_b, np.full_like(time, 20e-6),
                                    np.full_like(time, SUPPLY))


def test_acquire_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        post.acquire(tmp_path)
