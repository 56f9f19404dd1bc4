# ----------------------------------------------------------------------------
# test_noise_post.py: figures of the noise bench
# ----------------------------------------------------------------------------
import math

import numpy as np
import pytest

from onarx import post
from onarx.measure import MeasurementError

FREQ = np.logspace(math.log10(500), math.log10(4e6), 80)


def write(path, *columns):
    lines = []
    for k, f in enumerate(FREQ):
        lines.append(" ".join(f"{f:.9e} {column[k]:.9e}" for column in columns))
    path.write_text("\n".join(lines) + "\n")


def noise_run(folder, vref=1e-7, vref_dcr=2e-7):
    flat = np.ones_like(FREQ)
    write(folder / "noise.txt", flat * 1e-12)
    write(folder / "rppd_noise.txt", flat * 4e-9, flat * 1e-12)
    write(folder / "ideal_noise.txt", flat * 2e-9, flat * 2e-12)
    write(folder / "vref_noise.txt", flat * vref)
    write(folder / "vref_dcr_noise.txt", flat * vref_dcr)


def test_flat_densities_integrate_to_known_values(tmp_path):
    noise_run(tmp_path)
    figures = post.noise(tmp_path)
    band = math.sqrt(2e6 - 1e3)
    assert figures["in_rms_na"] == pytest.approx(1e-12 * band * 1e9, rel=1e-3)
    assert figures["vref_noise_uv"] == pytest.approx(1e-7 * band * 1e6, rel=1e-3)
    assert figures["vref_dcr_noise_uv"] == pytest.approx(2e-7 * band * 1e6, rel=1e-3)
    assert figures["rppd_noise_ratio"] == pytest.approx(1.0)


def test_reference_with_no_noise_fails(tmp_path):
    noise_run(tmp_path, vref=0.0)
    with pytest.raises(MeasurementError):
        post.noise(tmp_path)


def test_missing_reference_file_fails(tmp_path):
    noise_run(tmp_path)
    (tmp_path / "vref_dcr_noise.txt").unlink()
    with pytest.raises(MeasurementError):
        post.noise(tmp_path)
