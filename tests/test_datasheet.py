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
def test_device_terms_of_a_known_circuit(tmp_path):
    circuit = tmp_path / "block.sp"
    circuit.write_text(
        ".subckt block a b\n"
        "xc a b cap_cmim w=10u l=10u        ; 100 um2 plate\n"
        "xr a b b rppd w=1u l=10u\n"
        "xm a b b b sg13_hv_nmos w=2u l=1u m=3\n"
        "* xm9 a b b b sg13_hv_nmos w=100u l=100u\n"
        ".ends block\n")
    areas = datasheet.device_areas_um2(circuit)
    assert areas == pytest.approx({"capacitor": 120.0, "resistor": 20.0, "transistor": 6.0})


def test_area_measured_where_drawn_and_estimated_by_class_elsewhere():
    terms = {cell: datasheet.device_areas_um2(datasheet.ROOT / "circuits" / f"{cell}.sp")
             for cell in datasheet.INSTANCES}
    drawn = {"tia_half": 22410.0, "output_stage": 7774.0}
    text = datasheet.area_table(drawn)
    total = sum(drawn.get(cell, datasheet.estimate_um2(terms[cell])) * count
                for cell, count in datasheet.INSTANCES.items())
    assert f"{total:.0f}" in text
    assert "2 of 6 blocks measured" in text
    caps = terms["dcr_integrator"]["capacitor"]
    assert datasheet.estimate_um2({"capacitor": caps, "resistor": 0.0, "transistor": 0.0}) == \
        pytest.approx(1.2 * caps)


def test_drawn_area_missing_from_a_report_fails(tmp_path):
    spec = tmp_path / "onarx" / "spec"
    spec.mkdir(parents=True)
    (tmp_path / "tia_half").mkdir()
    (tmp_path / "tia_half" / "report.json").write_text('{"figures": {}}')
    with pytest.raises(ResultsError):
        datasheet.drawn_areas(spec)


def test_a_circuit_with_no_sized_device_fails(tmp_path):
    circuit = tmp_path / "empty.sp"
    circuit.write_text(".subckt empty a\n.ends empty\n")
    with pytest.raises(ResultsError):
        datasheet.device_areas_um2(circuit)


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
