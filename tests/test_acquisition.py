# ----------------------------------------------------------------------------
# test_acquisition.py: time lost after an ambient step
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from onarx import acquisition
from onarx.measure import MeasurementError

VDD = 3.3
AMPLITUDE = 20e-3
STEP_UP = 0.2e-3
STEP_DOWN = 5.2e-3
STOP = 10.2e-3


def waves(lost_up=2e-3, lost_down=1e-3, rail_a=0.0, rail_b=0.0):
    """Vod with the sine missing for lost_up and lost_down after each step.

    rail_a and rail_b hold a TIA output at 0.1 V for that long after the
    rising step.
    """
    time = np.arange(0, STOP, 0.2e-6)
    gone = ((time >= STEP_UP) & (time < STEP_UP + lost_up)) | \
           ((time >= STEP_DOWN) & (time < STEP_DOWN + lost_down))
    vod = np.where(gone, 0.0, AMPLITUDE * np.sin(2 * np.pi * 100e3 * time)) + 5e-3
    vo_a = np.full_like(time, 1.3)
    vo_b = np.full_like(time, 1.3)
    vo_a[(time >= STEP_UP) & (time < STEP_UP + rail_a)] = 0.1
    vo_b[(time >= STEP_UP) & (time < STEP_UP + rail_b)] = 0.1
    ambient = np.where((time >= STEP_UP) & (time < STEP_DOWN), 20e-6, 0.0)
    return time, vod, vo_a, vo_b, ambient


# ---------------------------------------------------------------- known answers
def test_lost_time_of_a_known_gap():
    found = acquisition.figures(*waves(lost_up=2e-3, lost_down=1e-3), VDD)
    # the last failing window ends up to one period past the gap
    assert found["lost_up_ms"] == pytest.approx(2.0, abs=0.02)
    assert found["lost_down_ms"] == pytest.approx(1.0, abs=0.02)
    assert found["amp_dark_mv"] == pytest.approx(20, rel=5e-3)
    assert found["amp_20ua_mv"] == pytest.approx(20, rel=5e-3)
    assert found["amp_back_mv"] == pytest.approx(20, rel=5e-3)


def test_no_gap_reads_zero():
    found = acquisition.figures(*waves(lost_up=0, lost_down=0), VDD)
    assert found["lost_up_ms"] == 0 and found["lost_down_ms"] == 0


def test_saturated_tia_output_extends_the_loss_in_both_orders():
    for rail_a, rail_b in ((3e-3, 1e-3), (1e-3, 3e-3)):
        found = acquisition.figures(*waves(lost_up=2e-3, rail_a=rail_a, rail_b=rail_b), VDD)
        assert found["lost_up_ms"] == pytest.approx(3.0, abs=0.02)


def test_output_near_the_upper_rail_counts():
    time, vod, vo_a, vo_b, ambient = waves(lost_up=1e-3)
    vo_a[(time >= STEP_UP) & (time < STEP_UP + 2e-3)] = VDD - 0.1
    found = acquisition.figures(time, vod, vo_a, vo_b, ambient, VDD)
    assert found["lost_up_ms"] == pytest.approx(2.0, abs=0.02)


def test_a_small_amplitude_drop_is_within_one_decibel():
    time, vod, vo_a, vo_b, ambient = waves(lost_up=0, lost_down=0)
    # 0.8 dB low for 1 ms after the step, then 1.5 dB low for the next 1 ms
    early = (time >= STEP_UP) & (time < STEP_UP + 1e-3)
    later = (time >= STEP_UP + 1e-3) & (time < STEP_UP + 2e-3)
    vod = np.where(early, 5e-3 + (vod - 5e-3) * 10 ** (-0.8 / 20), vod)
    vod = np.where(later, 5e-3 + (vod - 5e-3) * 10 ** (-1.5 / 20), vod)
    found = acquisition.figures(time, vod, vo_a, vo_b, ambient, VDD)
    assert found["lost_up_ms"] == pytest.approx(2.0, abs=0.02)


# ---------------------------------------------------------------- steps
def test_step_edges_rising_then_falling():
    time, _, _, _, ambient = waves()
    rise, fall = acquisition.step_edges(time, ambient)
    assert rise == pytest.approx(STEP_UP, abs=0.3e-6)
    assert fall == pytest.approx(STEP_DOWN, abs=0.3e-6)


def test_falling_step_first_fails():
    time, _, _, _, ambient = waves()
    with pytest.raises(MeasurementError):
        acquisition.step_edges(time, 20e-6 - ambient)


# ---------------------------------------------------------------- failures
def test_output_not_back_before_the_next_step_fails():
    with pytest.raises(MeasurementError, match="not back"):
        acquisition.figures(*waves(lost_up=4.95e-3), VDD)


def test_missing_input_fails(tmp_path):
    with pytest.raises(MeasurementError):
        acquisition.measure_run(tmp_path, VDD)


def test_garbled_input_fails(tmp_path):
    (tmp_path / "acquisition.txt").write_text("0 1 0 1.3 0 1.3 0 0\n1e-6 nan\n")
    with pytest.raises(MeasurementError):
        acquisition.measure_run(tmp_path, VDD)


def test_waveform_not_finite_fails():
    time, vod, vo_a, vo_b, ambient = waves()
    vod[100] = np.nan
    with pytest.raises(MeasurementError):
        acquisition.figures(time, vod, vo_a, vo_b, ambient, VDD)
