# ----------------------------------------------------------------------------
# test_boost_post.py: figures of the acquisition boost bench
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from onarx import boost_post, post
from onarx.measure import MeasurementError


def write_sweep(path, offset, current):
    path.write_text("".join(f" {x:.9e}  {i:.9e}\n" for x, i in zip(offset, current)))


def window_current(offset, up, down, low, high, leak):
    """up under -low, -down over high, leak inside, 10 mV linear edges."""
    current = np.full_like(offset, leak)
    current = np.where(offset <= -low - 0.005, up, current)
    current = np.where(offset >= high + 0.005, -down, current)
    for trip, level in ((-low, up), (high, -down)):
        edge = np.abs(offset - trip) < 0.005
        outward = np.sign(trip) * (offset[edge] - trip)
        current[edge] = leak + (level - leak) * (outward + 0.005) / 0.01
    return current


def write_bench(folder, up=250e-9, down=270e-9, low=0.22, high=0.31, leak=3e-12):
    offset = np.round(np.arange(-0.6, 0.6005, 0.001), 6)
    write_sweep(folder / "boost.txt", offset, window_current(offset, up, down, low, high, leak))
    coarse = np.round(np.arange(-0.6, 0.6005, 0.005), 6)
    write_sweep(folder / "boost_off.txt", coarse, np.where(coarse > 0.3, -40e-12, 2e-12))
    write_sweep(folder / "boost_park.txt", coarse, np.full_like(coarse, 5e-12))


def test_known_window_and_currents(tmp_path):
    write_bench(tmp_path)
    figures = boost_post.boost(tmp_path)
    assert figures["up_na"] == pytest.approx(250, rel=1e-6)
    assert figures["down_na"] == pytest.approx(270, rel=1e-6)
    assert figures["window_mv"] == pytest.approx([220, 310], abs=0.01)
    assert figures["inside_pa"] == pytest.approx(3, rel=1e-6)
    assert figures["off_pa"] == pytest.approx(40, rel=1e-6)
    assert figures["park_pa"] == pytest.approx(5, rel=1e-6)


def test_swapped_references_read_negative(tmp_path):
    # sense and ref exchanged: the block sinks under ref and sources over it
    write_bench(tmp_path, up=-250e-9, down=-270e-9)
    figures = boost_post.boost(tmp_path)
    assert figures["up_na"] == pytest.approx(-250, rel=1e-6)
    assert figures["down_na"] == pytest.approx(-270, rel=1e-6)
    assert figures["window_mv"] == pytest.approx([220, 310], abs=0.01)


def test_current_inside_the_window_counts(tmp_path):
    write_bench(tmp_path, leak=-80e-12)
    assert boost_post.boost(tmp_path)["inside_pa"] == pytest.approx(80, rel=1e-6)


def test_missing_or_garbled_files_fail(tmp_path):
    with pytest.raises(MeasurementError):
        boost_post.boost(tmp_path)
    write_bench(tmp_path)
    (tmp_path / "boost_off.txt").unlink()
    with pytest.raises(MeasurementError):
        boost_post.boost(tmp_path)
    write_bench(tmp_path)
    (tmp_path / "boost.txt").write_text(" -6e-01  2.7e-07\n -5.99e-01  oops\n")
    with pytest.raises(MeasurementError):
        boost_post.boost(tmp_path)


def test_short_sweep_or_no_window_fail(tmp_path):
    write_bench(tmp_path)
    offset = np.round(np.arange(-0.3, 0.3005, 0.001), 6)
    write_sweep(tmp_path / "boost.txt", offset, np.full_like(offset, 1e-12))
    with pytest.raises(MeasurementError):
        boost_post.boost(tmp_path)
    # a block that drives at ref has no window
    offset = np.round(np.arange(-0.6, 0.6005, 0.001), 6)
    write_sweep(tmp_path / "boost.txt", offset, np.where(offset < 0.2, 250e-9, -250e-9))
    with pytest.raises(MeasurementError):
        boost_post.boost(tmp_path)


def test_main_prints_each_trip(tmp_path, capsys):
    write_bench(tmp_path)
    assert post.main(["boost", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line for line in lines if line.startswith("window_mv")] == ["window_mv = 220", "window_mv = 310"]
    assert post.main(["boost", str(tmp_path / "absent")]) == 2
