# ----------------------------------------------------------------------------
# test_crossings_doc.py: crossing tables from a summary
# ----------------------------------------------------------------------------
import json

import pytest

from onarx import crossings_doc
from onarx.crossings_doc import CrossingsError


def trim(temp, corner, sample, zt, codes, headroom, gate, code=0):
    figures = {"zt_kohm": zt, "code_a": [codes[0]], "code_b": [codes[1]],
               "headroom_codes": headroom, "gate_vrep_mv": gate}
    return {"bench": f"trim_{temp}", "corner": f"{corner} sample {sample}", "exit": code,
            "figures": figures if code == 0 else {}}


def summary(tmp_path, runs):
    path = tmp_path / "summary.json"
    path.write_text(json.dumps(runs))
    return crossings_doc.load(path)


def test_trim_rows_take_the_worst_of_their_samples(tmp_path):
    runs = summary(tmp_path, [
        trim(27, "ss_hot_bcs", 1, [200.1, 201.0], (14, 13), [1, 2], [1.5, 2.5]),
        trim(27, "ss_hot_bcs", 2, [199.0, 203.5], (13, 14), [2, 1], [3.5, 1.0]),
        trim(-40, "ss_hot_bcs", 1, [202.0, 202.0], (14, 14), [1, 1], [1.0, 1.0], code=1),
    ])
    table = crossings_doc.trim_table(runs)
    row, failed = table.split("* - ss_hot_bcs")[1:]
    assert "199 to 203.5" in row and "13, 14" in row and "2 of 2" in row
    assert "- 1\n" in row and "3.5" in row and "met" in row
    assert "0 of 1" in failed and "failed" in failed


def test_trim_below_its_budget_is_missed(tmp_path):
    runs = summary(tmp_path, [trim(27, "ff_cold_wcs", 1, [200.0, 200.0], (0, 1), [0, 1], [1.0, 1.0])])
    assert "missed" in crossings_doc.trim_table(runs)
    runs = summary(tmp_path, [trim(125, "ff_cold_wcs", 1, [200.0, 200.0], (2, 2), [2, 2], [60.0, 1.0])])
    assert "missed" in crossings_doc.trim_table(runs)


def test_block_table_judges_each_figure(tmp_path):
    runs = summary(tmp_path, [
        {"bench": "output_stage_tb", "corner": "ss_cold", "exit": 0,
         "figures": {"ad_dc": [2.05], "pole_mhz": [23.4], "tail_margin_v": [0.67], "i_total_ua": [220]}},
        {"bench": "output_stage_tb", "corner": "ff_hot_low", "exit": 0,
         "figures": {"ad_dc": [1.9], "pole_mhz": [7.5], "tail_margin_v": [0.8], "i_total_ua": [220]}},
    ])
    table = crossings_doc.block_tables(runs)[0]
    assert table.split("* - ss_cold")[1].split("* -")[0].strip().endswith("met")
    assert "missed" in table.split("* - ff_hot_low")[1]


def test_garbled_or_missing_summary_fails(tmp_path):
    (tmp_path / "summary.json").write_text("[{\"bench\": 1}]")
    with pytest.raises(CrossingsError):
        crossings_doc.load(tmp_path / "summary.json")
    with pytest.raises(CrossingsError):
        crossings_doc.load(tmp_path / "none.json")
    with pytest.raises(CrossingsError):
        crossings_doc.trim_table([])
