# ----------------------------------------------------------------------------
# test_results.py: worst value of a row for the README table
# ----------------------------------------------------------------------------
import pytest

from onarx import results


def test_worst_of_a_lower_bound_in_both_orders():
    row = {"min": 1.5}
    assert results.worst([2.0, 1.7], row) == 1.7
    assert results.worst([1.7, 2.0], row) == 1.7


def test_worst_of_an_upper_bound_in_both_orders():
    row = {"max": 5}
    assert results.worst([2.0, 4.0], row) == 4.0
    assert results.worst([4.0, 2.0], row) == 4.0


def test_worst_of_a_window_is_farthest_from_its_middle():
    row = {"min": 196, "max": 204}
    assert results.worst([201.0, 197.5], row) == 197.5
    assert results.worst([197.5, 203.0], row) == 203.0


def test_meets():
    assert results.meets(200, {"min": 196, "max": 204})
    assert not results.meets(205, {"min": 196, "max": 204})
    assert not results.meets(1.4, {"min": 1.5})


def test_missing_markers_fail(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text("no markers here\n")
    with pytest.raises(results.ResultsError):
        results.update(readme, "| table |")


def test_table_written_between_markers(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text(f"head\n{results.BEGIN}\nold\n{results.END}\ntail\n")
    results.update(readme, "| new |")
    text = readme.read_text()
    assert "| new |" in text and "old" not in text and text.endswith("tail\n")


def test_printed_values_at_tt_only(tmp_path):
    for run, value in (("tt_iamb_0.0", "2.5"), ("tt_iamb_2e-05", "2.4"), ("ss_hot_iamb_0.0", "1.1")):
        folder = tmp_path / "ac" / run
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(f"zt_100k_kohm = 229\nbw_mhz = {value}\n")
    assert sorted(results.printed_at_tt(tmp_path, "ac.bw_mhz")) == [2.4, 2.5]
    assert results.printed_at_tt(tmp_path, "noise.in_rms_na") == []


def test_garbled_printed_value_fails(tmp_path):
    folder = tmp_path / "ac" / "tt_iamb_0.0"
    folder.mkdir(parents=True)
    (folder / "post.log").write_text("bw_mhz = fast\n")
    with pytest.raises(results.ResultsError):
        results.printed_at_tt(tmp_path, "ac.bw_mhz")
