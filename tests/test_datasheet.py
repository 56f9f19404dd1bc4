# ----------------------------------------------------------------------------
# test_datasheet.py: generated datasheet tables
# ----------------------------------------------------------------------------
import pytest

from onarx import datasheet
from onarx.results import ResultsError


def trim_run(folder, name, untrimmed, codes, trimmed):
    run = folder / "trim" / name
    run.mkdir(parents=True)
    lines = [f"zt_test_a_kohm = {untrimmed[0]}", f"code_a = {codes[0]}",
             f"zt_test_b_kohm = {untrimmed[1]}", f"code_b = {codes[1]}",
             "test_settle_us = 0.56", "gate_vrep_mv = 1.2", "gate_vrep_mv = 1.3",
             f"zt_kohm = {trimmed[0]}", f"zt_kohm = {trimmed[1]}", "cmrr_db = 90"]
    (run / "command.log").write_text("ngspice noise\n" + "\n".join(lines) + "\n")


# ---------------------------------------------------------------- spread
def test_spread_of_known_values():
    assert datasheet.spread([3.0, 1.0, 2.0]) == (1.0, 2.0, 3.0)
    with pytest.raises(ResultsError):
        datasheet.spread([])


def test_gain_spread_before_and_after_trim(tmp_path):
    trim_run(tmp_path, "tt_temp_27", (204.5, 204.5), (7, 7), (201.6, 201.6))
    trim_run(tmp_path, "ss_hot_temp_27", (226.7, 226.6), (1, 1), (200.8, 200.9))
    trim_run(tmp_path, "ff_cold_temp_27", (182.6, 182.7), (14, 14), (201.4, 201.3))
    text = datasheet.gain_spread(tmp_path)
    before, after = text.split("before trim")[1], text.split("after trim")[1]
    assert "182.6" in before and "226.7" in before
    assert "200.8" in after and "201.6" in after and "226.7" not in after
    table = datasheet.trim_table(tmp_path)
    assert "1 / 1" in table and "14 / 14" in table


def test_trim_run_without_a_trimmed_figure_fails(tmp_path):
    run = tmp_path / "trim" / "tt_temp_27"
    run.mkdir(parents=True)
    (run / "command.log").write_text("trim: ngspice stopped\n")
    with pytest.raises(ResultsError):
        datasheet.gain_spread(tmp_path)


# ---------------------------------------------------------------- area
AREAS = {"tia_half": 22000.0, "dcr_integrator": 20000.0, "output_stage": 8000.0,
         "bias_mirror": 30000.0, "test_dac": 40000.0, "level_shifter": 200.0,
         "acq_boost": 5000.0, "sink_range": 1000.0, "onarx_core": 200000.0}


def test_area_shares_of_known_blocks():
    text = datasheet.area_table(AREAS)
    # 2 x 22000 + 2 x 20000 + 8000 + 30000 + 40000 + 17 x 200 + 2 x 5000 + 2 x 1000 = 177400
    assert "   * - tia_half\n     - 2\n     - 22000\n     - 44000\n     - 22.0" in text
    assert "   * - level_shifter\n     - 17\n     - 200\n     - 3400\n     - 1.7" in text
    assert "   * - acq_boost\n     - 2\n     - 5000\n     - 10000\n     - 5.0" in text
    assert "   * - wiring, channels and spacing\n     - \n     - \n     - 22600\n     - 11.3" in text
    assert "   * - budget\n     - \n     - \n     - 250000\n     - 125.0" in text


def test_area_of_a_missing_block_fails():
    for cell in AREAS:
        areas = dict(AREAS)
        del areas[cell]
        with pytest.raises(ResultsError):
            datasheet.area_table(areas)


def test_drawn_area_missing_from_a_report_fails(tmp_path):
    spec = tmp_path / "onarx" / "spec"
    spec.mkdir(parents=True)
    for cell in AREAS:
        (tmp_path / cell).mkdir()
        (tmp_path / cell / "report.json").write_text(f'{{"figures": {{"{cell}.area_um2": {AREAS[cell]}}}}}')
    assert datasheet.drawn_areas(spec) == AREAS
    (tmp_path / "test_dac" / "report.json").write_text('{"figures": {}}')
    with pytest.raises(ResultsError):
        datasheet.drawn_areas(spec)
    (tmp_path / "test_dac" / "report.json").write_text('{"figures": {"test_dac.area_um2": "x"}}')
    with pytest.raises(ResultsError):
        datasheet.drawn_areas(spec)


# ---------------------------------------------------------------- flow and file
def test_flow_summary_lines(tmp_path):
    run = tmp_path / "flow" / "tt"
    run.mkdir(parents=True)
    (run / "flow_summary.txt").write_text("cells, fill excluded: 243\nslow corner: setup slack 798.7 ns\n")
    assert "243" in datasheet.flow_table(tmp_path)
    (run / "flow_summary.txt").write_text("cells 243\n")
    with pytest.raises(ResultsError):
        datasheet.flow_table(tmp_path)


def test_missing_flow_run_fails(tmp_path):
    (tmp_path / "flow").mkdir()
    with pytest.raises(ResultsError):
        datasheet.flow_table(tmp_path)


def test_missing_markers_fail(tmp_path):
    sheet = tmp_path / "datasheet.rst"
    sheet.write_text("no markers here\n")
    with pytest.raises(ResultsError):
        datasheet.update(sheet, tmp_path)
