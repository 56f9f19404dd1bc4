# ----------------------------------------------------------------------------
# test_dac_post.py: figures of the DAC bench from its sweep table
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from onarx import measure, post
from onarx.measure import MeasurementError

LSB = measure.DAC_LSB


def write_sweep(path, outa, outb):
    """dac.txt as the bench writes it: step, I(outa), I(outb), Gray-coded steps."""
    lines = []
    for step in range(64):
        code = (step ^ (step >> 1)) % 32
        a, b = (outa[code], 1e-13) if step < 32 else (1e-13, outb[code])
        lines.append(f" {step:.9e}  {a:.9e}  {b:.9e}")
    path.write_text("\n".join(lines) + "\n")


def test_dac_figures_of_each_output(tmp_path):
    # outa ideal; outb 1 % low in full scale with code 17 one third of an LSB high
    outa = np.arange(32) * LSB
    outb = np.arange(32) * LSB * 0.99
    outb[17] += LSB / 3
    write_sweep(tmp_path / "dac.txt", outa, outb)
    figures = post.dac(tmp_path)
    assert figures["fs_err_pct"] == pytest.approx([0.0, 1.0], abs=1e-6)
    assert figures["dnl_lsb"][0] == pytest.approx(0.0, abs=1e-6)
    assert figures["dnl_lsb"][1] == pytest.approx(1 / 3 / 0.99, rel=1e-3)
    assert figures["step_err_pct"] == pytest.approx([0.0, 1.0], abs=1e-6)
    assert figures["off_side_na"] == pytest.approx(1e-4)


def test_dac_post_fails_on_missing_or_garbled(tmp_path):
    with pytest.raises(MeasurementError):
        post.dac(tmp_path)
    (tmp_path / "dac.txt").write_text("0 1e-9 oops\n")
    with pytest.raises(MeasurementError):
        post.dac(tmp_path)
    # the old table of 32 codes is not a sweep
    (tmp_path / "dac.txt").write_text("\n".join(f"{k} {k * LSB} {k * LSB}" for k in range(32)) + "\n")
    with pytest.raises(MeasurementError):
        post.dac(tmp_path)


# ---------------------------------------------------------------- drawn DAC alone
def dnl_case(outa_error, outb_error):
    """Ideal outputs with one code off by a share of an LSB on each side."""
    outa = np.arange(32) * LSB
    outb = np.arange(32) * LSB * 1.02
    outa[9] += outa_error * LSB
    outb[22] += outb_error * LSB * 1.02
    return outa, outb


def test_dac_block_takes_the_worse_output_in_its_own_lsb(tmp_path):
    # the 2 % larger outb step is the LSB of outb's own DNL, so both read
    # their error exactly, whichever side holds the larger one
    for outa_error, outb_error, worst in ((0.1, 0.3, 0.3), (0.3, 0.1, 0.3), (-0.45, 0.2, 0.45)):
        write_sweep(tmp_path / "dac_block.txt", *dnl_case(outa_error, outb_error))
        assert post.dac_block(tmp_path)["dnl_lsb"] == pytest.approx(worst, rel=1e-6)


def test_dac_block_reads_its_own_file(tmp_path):
    write_sweep(tmp_path / "dac.txt", *dnl_case(0.1, 0.1))
    with pytest.raises(MeasurementError):
        post.dac_block(tmp_path)


def test_dac_block_fails_on_garbled_or_short_input(tmp_path):
    path = tmp_path / "dac_block.txt"
    path.write_text("0 1e-9 nan\n")
    with pytest.raises(MeasurementError):
        post.dac_block(tmp_path)
    path.write_text("0 1e-9\n")
    with pytest.raises(MeasurementError):
        post.dac_block(tmp_path)
    # one output dead: no span to measure steps in
    write_sweep(path, np.arange(32) * LSB, np.zeros(32))
    with pytest.raises(MeasurementError):
        post.dac_block(tmp_path)
    # a missing row of the sweep
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:40] + lines[41:]) + "\n")
    with pytest.raises(MeasurementError):
        post.dac_block(tmp_path)
