# ----------------------------------------------------------------------------
# test_post.py: known answers of the output stage figures
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from onarx import post
from onarx.measure import MeasurementError


def write_stage(folder, gain, pole_hz, input_scale=0.3):
    """An outstage.txt of a one-pole stage, as the deck writes it."""
    freq = np.logspace(4, 9, 251)
    vid = input_scale * np.exp(0.2j) * np.ones_like(freq)
    vod = vid * gain / (1 + 1j * freq / pole_hz)
    rows = np.column_stack([freq, vod.real, freq, vod.imag, freq, vid.real, freq, vid.imag])
    np.savetxt(folder / "outstage.txt", rows)


def test_one_pole_stage(tmp_path):
    write_stage(tmp_path, 2.0, 25e6)
    figures = post.outstage(tmp_path)
    assert figures["pole_mhz"] == pytest.approx(25.0, rel=0.005)
    assert figures["ad"] == pytest.approx(2.0, rel=1e-4)


def test_pole_and_gain_follow_the_circuit(tmp_path):
    write_stage(tmp_path, 4.0, 8e6)
    figures = post.outstage(tmp_path)
    assert figures["pole_mhz"] == pytest.approx(8.0, rel=0.005)
    assert figures["ad"] == pytest.approx(4.0, rel=1e-4)


def test_inverted_stage_reads_negative_gain(tmp_path):
    write_stage(tmp_path, -2.0, 25e6)
    figures = post.outstage(tmp_path)
    assert figures["ad"] == pytest.approx(-2.0, rel=1e-4)
    assert figures["pole_mhz"] == pytest.approx(25.0, rel=0.005)


def test_pole_beyond_the_sweep_fails(tmp_path):
    write_stage(tmp_path, 2.0, 5e9)
    with pytest.raises(MeasurementError):
        post.outstage(tmp_path)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(MeasurementError):
        post.outstage(tmp_path)
    assert post.main(["outstage", str(tmp_path)]) == 1
    (tmp_path / "outstage.txt").write_text("1e4 2 1e4 0 1e4 1 1e4 nan-ish\n")
    with pytest.raises(MeasurementError):
        post.outstage(tmp_path)
    write_stage(tmp_path, 2.0, 25e6, input_scale=0.0)
    with pytest.raises(MeasurementError):
        post.outstage(tmp_path)
