# ----------------------------------------------------------------------------
# test_post.py: known answers of the bench figures
# ----------------------------------------------------------------------------
import math

import numpy as np
import pytest

from onarx import post
from onarx.measure import MeasurementError

DRIVER_OHMS, LOAD_OHMS = 1e3, 9e3
CROSSING_HZ = 1e3


def write_probe_files(folder, name, loop_sign=1.0, gain_scale=1.0):
    """Probe runs of a loop y -> -A(s) -> Ro -> x -> probe -> y with RL at y.

    The return ratio is T = A RL/(Ro + RL) = w0/(s (1 + s/w0)), whose
    crossing sits at w0 sqrt((sqrt(5) - 1)/2).
    """
    freq = np.logspace(0, 6, 241)
    s = 2j * np.pi * freq
    w0 = 2 * np.pi * CROSSING_HZ
    loop = loop_sign * gain_scale * w0 / (s * (1 + s / w0))
    gain = loop * (DRIVER_OHMS + LOAD_OHMS) / LOAD_OHMS

    # voltage run: V(x) - V(y) = 1
    vy = -1 / (1 + gain + DRIVER_OHMS / LOAD_OHMS)
    vx = vy + 1
    # current run: 1 A into y, i through the probe from x to y
    vy_i = 1 / ((gain + 1) / DRIVER_OHMS + 1 / LOAD_OHMS)
    current = -(gain + 1) * vy_i / DRIVER_OHMS

    def columns(*vectors):
        table = []
        for vector in vectors:
            table += [freq, vector.real, freq, vector.imag]
        return np.column_stack(table)

    np.savetxt(folder / f"dcrv_{name}.txt", columns(vx, vy))
    np.savetxt(folder / f"dcri_{name}.txt", columns(current))


def expected_margin(gain_scale=1.0):
    # |T| = 1 where u + u^2 = gain_scale^2, u = (w/w0)^2
    ratio = math.sqrt((math.sqrt(1 + 4 * gain_scale ** 2) - 1) / 2)
    return 90 - math.degrees(math.atan(ratio))


def test_restore_loop_margin_of_a_known_loop(tmp_path):
    write_probe_files(tmp_path, "0")
    write_probe_files(tmp_path, "15", gain_scale=2.0)
    figures = post.restore_loop(tmp_path)
    assert figures["pm_deg"][0] == pytest.approx(expected_margin(), abs=0.3)
    assert figures["pm_deg"][0] == pytest.approx(51.8, abs=0.3)
    assert figures["pm_deg"][1] == pytest.approx(expected_margin(2.0), abs=0.3)
    assert figures["pm_deg"][1] < figures["pm_deg"][0] - 10


def test_restore_loop_of_the_wrong_sign_reads_negative(tmp_path):
    for name in ("0", "15"):
        write_probe_files(tmp_path, name, loop_sign=-1.0)
    figures = post.restore_loop(tmp_path)
    for margin in figures["pm_deg"]:
        assert margin == pytest.approx(expected_margin() - 180, abs=0.3)


def test_restore_loop_missing_file_fails(tmp_path):
    write_probe_files(tmp_path, "0")
    write_probe_files(tmp_path, "15")
    (tmp_path / "dcri_15.txt").unlink()
    with pytest.raises(MeasurementError):
        post.restore_loop(tmp_path)
    assert post.main(["restore_loop", str(tmp_path)]) == 1


def test_restore_loop_garbled_file_fails(tmp_path):
    write_probe_files(tmp_path, "0")
    write_probe_files(tmp_path, "15")
    (tmp_path / "dcrv_0.txt").write_text("1.0 0.5 1.0\n")
    with pytest.raises(MeasurementError):
        post.restore_loop(tmp_path)


# ---------------------------------------------------------------- output stage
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
