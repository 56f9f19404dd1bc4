# ----------------------------------------------------------------------------
# test_corners.py: corners from the locked limits, crossings, budgets
# ----------------------------------------------------------------------------
import tomllib

import numpy as np
import pytest

from onarx import bench, corners
from onarx.corners import CornerError

CORNER = """
[[corner]]
name = "slow"
process = "ss"
vdd = 3.0
temp = -40
res = "wcs"
cap = "wcs"
params = { vddd = 1.08 }
"""


def write(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    return path


# ---------------------------------------------------------------- limits file
def test_signoff_corners_are_those_of_the_limits_file():
    table = tomllib.loads(corners.LIMITS.read_text())["corner"]
    found = corners.read_limits()
    assert list(found) == [entry["name"] for entry in table]
    for entry in table:
        got = found[entry["name"]]
        assert got["process"] == entry["process"]
        assert got["vdd"] == entry["vdd"]
        assert got["temp"] == entry["temp"]
        assert got["vddd"] == entry["params"]["vddd"]
        assert got["res"] == entry.get("res", "typ")


def test_a_corner_is_read_with_its_values(tmp_path):
    found = corners.read_limits(write(tmp_path, CORNER))
    assert found == {"slow": {"process": "ss", "vdd": 3.0, "temp": -40,
                              "res": "wcs", "cap": "wcs", "vddd": 1.08}}


def test_passives_default_to_typical(tmp_path):
    text = CORNER.replace('res = "wcs"\n', "").replace('cap = "wcs"\n', "")
    found = corners.read_limits(write(tmp_path, text))
    assert found["slow"]["res"] == "typ" and found["slow"]["cap"] == "typ"


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(CornerError, match="missing"):
        corners.read_limits(tmp_path / "absent.toml")


@pytest.mark.parametrize("line", ['process = "ss"\n', "vdd = 3.0\n", "temp = -40\n",
                                  'name = "slow"\n', "params = { vddd = 1.08 }\n"])
def test_corner_without_a_field_fails(tmp_path, line):
    with pytest.raises(CornerError):
        corners.read_limits(write(tmp_path, CORNER.replace(line, "")))


def test_garbled_field_fails(tmp_path):
    with pytest.raises(CornerError):
        corners.read_limits(write(tmp_path, CORNER.replace("vdd = 3.0", 'vdd = "3.0"')))
    with pytest.raises(CornerError):
        corners.read_limits(write(tmp_path, CORNER.replace("temp = -40", "temp = -40 x")))


def test_file_without_corners_fails(tmp_path):
    with pytest.raises(CornerError):
        corners.read_limits(write(tmp_path, 'kind = "models"\n'))


# ---------------------------------------------------------------- crossings
def test_crossings_cover_the_four_cases():
    found = corners.all_corners()
    slow_cold = found["ss_cold"]
    assert (slow_cold["process"], slow_cold["temp"], slow_cold["vdd"]) == ("ss", -40, 3.0)
    fast_hot_low = found["ff_hot_low"]
    assert (fast_hot_low["process"], fast_hot_low["temp"], fast_hot_low["vdd"]) == ("ff", 125, 3.0)
    assert (found["ss_hot_bcs"]["process"], found["ss_hot_bcs"]["res"]) == ("ss", "bcs")
    assert (found["ff_cold_wcs"]["process"], found["ff_cold_wcs"]["res"]) == ("ff", "wcs")
    for name in corners.CROSSING_RUNS:
        assert found[name]["vddd"] == 1.08


def test_crossing_named_as_a_signoff_corner_fails(tmp_path):
    text = CORNER.replace('name = "slow"', 'name = "ff_hot_low"')
    with pytest.raises(CornerError):
        corners.all_corners(write(tmp_path, text))


def test_header_carries_the_corner():
    text = bench.header("ss_hot_bcs")
    assert "mos_ss" in text and "res_bcs" in text and "cap_bcs" in text
    assert ".temp 125" in text and ".param vdd=3.0" in text and ".param vddd=1.08" in text


def test_unknown_corner_fails():
    with pytest.raises(CornerError):
        bench.header("tt_nowhere")


# ---------------------------------------------------------------- budgets
def test_budget_verdicts_in_both_orders():
    assert bench.judge(61.0, 60, None) == "met"
    assert bench.judge(59.0, 60, None) == "missed"
    assert bench.judge(21.0, None, 20) == "missed"
    assert bench.judge(float("nan"), None, 20) == "missed"
    rows, misses = bench.summarise([("tia_half_tb", "tt", 0, {"bw_mhz": [2.0],
                                    "pm_code0_deg": [59.0], "pm_code15_deg": [70.0]})])
    assert misses == 1
    rows, misses = bench.summarise([("tia_half_tb", "tt", 0, {"bw_mhz": [2.0],
                                    "pm_code0_deg": [70.0], "pm_code15_deg": [59.0]})])
    assert misses == 1


def test_failed_run_and_missing_figure_are_misses():
    rows, misses = bench.summarise([("test_dac_tb", "tt", 1, {"fs_err_pct": [0.1]})])
    verdicts = [row[-1] for row in rows]
    assert verdicts.count("failed") == 1 and verdicts.count("missed") == 1
    assert misses == 2


# ---------------------------------------------------------------- loop of the block bench
def test_tia_loop_figures_of_a_known_loop(tmp_path):
    # T = K / (s/p1 (1 + s/p2)) with unity near p2 has 45 deg at f = p2
    freq = np.logspace(3, 9, 601)
    s = 2j * np.pi * freq
    p2 = 2 * np.pi * 1e7
    loop = p2 / s / (1 + s / p2) * np.sqrt(2)
    h = loop / (1 + loop)
    for code in (0, 15):
        rows = np.column_stack([freq, h.real, freq, h.imag, freq, np.ones_like(freq),
                                freq, np.zeros_like(freq)])
        np.savetxt(tmp_path / f"tia_loop_{code}.txt", rows)
    figures = bench.tia_loop_figures(tmp_path)
    assert figures["pm_code0_deg"][0] == pytest.approx(45, abs=0.5)
    assert figures["pm_code15_deg"][0] == pytest.approx(45, abs=0.5)


def test_tia_loop_figures_need_both_files(tmp_path):
    with pytest.raises(bench.measure.MeasurementError):
        bench.tia_loop_figures(tmp_path)


def test_crossing_trim_takes_the_signoff_options(tmp_path):
    config = tmp_path / "front.toml"
    config.write_text('[spice]\noptions = "reltol=1e-4 rshunt=1e12"\n')
    assert bench.signoff_options(config) == "reltol=1e-4 rshunt=1e12"
    config.write_text('[spice]\ninclude = ["models.lib"]\n')
    with pytest.raises(CornerError):
        bench.signoff_options(config)
    with pytest.raises(CornerError):
        bench.signoff_options(tmp_path / "missing.toml")
