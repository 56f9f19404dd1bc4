# ----------------------------------------------------------------------------
# test_model_record.py: known answers of the model records
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from onarx import model_record
from onarx.measure import MeasurementError


# ---------------------------------------------------------------- gate settling
def test_gate_settling_of_a_ramp_either_way():
    time = np.linspace(0, 10e-3, 10001)
    rising = np.clip(0.64 + 350 * (time - 1e-3), 0.64, 1.56)
    settled, final = model_record.gate_settling(time, rising, 1e-3, 9e-3)
    assert final == pytest.approx(1.56)
    assert settled == pytest.approx((0.92 - 0.01) / 350, abs=2e-6)
    falling = 2.2 - rising
    settled, final = model_record.gate_settling(time, falling, 1e-3, 9e-3)
    assert final == pytest.approx(0.64)
    assert settled == pytest.approx((0.92 - 0.01) / 350, abs=2e-6)


def test_gate_settling_fails_outside_or_unsettled():
    time = np.linspace(0, 10e-3, 101)
    with pytest.raises(MeasurementError):
        model_record.gate_settling(time, np.zeros(101), 1e-3, 12e-3)
    ramp = 100 * time
    with pytest.raises(MeasurementError):
        model_record.gate_settling(time, ramp, 1e-3, 10e-3, tolerance=1e-6)


# ---------------------------------------------------------------- spread and document
def test_spread_of_two_runs():
    low = {code: {"a": 180.0 + code, "b": 182.0 + code} for code in model_record.CODES}
    high = {code: {"a": 220.0 + code, "b": 218.0 + code} for code in model_record.CODES}
    rows = model_record.spread_summary({"one": low, "two": high})
    code, minimum, median, maximum, spread = rows[8]
    assert (code, minimum, maximum) == (8, 188.0, 228.0)
    assert median == pytest.approx(208.0)
    assert spread == pytest.approx(40 / 208 * 100)
    with pytest.raises(model_record.RecordError):
        model_record.spread_summary({})


def test_block_replaced_once(tmp_path):
    text = "head\n.. generated spread begin\nold\n.. generated spread end\ntail\n"
    new = model_record.replace_block(text, "spread", "new")
    assert new == "head\n.. generated spread begin\n\nnew\n\n.. generated spread end\ntail\n"
    with pytest.raises(model_record.RecordError):
        model_record.replace_block("no markers\n", "spread", "new")
    with pytest.raises(model_record.RecordError):
        model_record.replace_block(text + text, "spread", "new")


def test_spice_options_of_the_sign_off(tmp_path):
    config = tmp_path / "x.toml"
    config.write_text('[spice]\noptions = "reltol=1e-4 rshunt=1e12"\n')
    assert model_record.spice_options(config) == ".option reltol=1e-4 rshunt=1e12"
    config.write_text('[library]\ncells = []\n')
    with pytest.raises(model_record.RecordError):
        model_record.spice_options(config)


def test_drawn_blocks_are_the_configurations_cells(tmp_path):
    assert model_record.drawn_blocks() == ("tia_half", "dcr_integrator", "output_stage", "test_dac")
    config = tmp_path / "c.toml"
    config.write_text('[[cell]]\nname = "b"\nlayout = "b.gds"\n[[cell]]\nname = "c"\n')
    assert model_record.drawn_blocks(config) == ("b",)
    config.write_text('[[cell]]\nname = "c"\n')
    with pytest.raises(model_record.RecordError):
        model_record.drawn_blocks(config)
    config.write_text("[[cell]\n")
    with pytest.raises(model_record.RecordError):
        model_record.drawn_blocks(config)
