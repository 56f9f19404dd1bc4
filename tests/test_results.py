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


def test_printed_values_by_corner(tmp_path):
    for run, value in (("tt_iamb_0.0", "2.5"), ("tt_iamb_2e-05", "2.4"), ("ss_hot_iamb_0.0", "1.1")):
        folder = tmp_path / "ac" / run
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(f"zt_100k_kohm = 229\nbw_mhz = {value}\n")
    assert sorted(v for v, _ in results.printed(tmp_path, "ac.bw_mhz", "tt")) == [2.4, 2.5]
    assert sorted(results.printed(tmp_path, "ac.bw_mhz")) == [
        (1.1, "ss_hot_iamb_0.0"), (2.4, "tt_iamb_2e-05"), (2.5, "tt_iamb_0.0")]
    assert results.printed(tmp_path, "noise.in_rms_na") == []


def test_garbled_printed_value_fails(tmp_path):
    folder = tmp_path / "ac" / "tt_iamb_0.0"
    folder.mkdir(parents=True)
    (folder / "post.log").write_text("bw_mhz = fast\n")
    with pytest.raises(results.ResultsError):
        results.printed(tmp_path, "ac.bw_mhz")


def write_case(tmp_path, records):
    config = tmp_path / "case.toml"
    config.write_text('[[spec]]\nname = "bandwidth"\nfigure = "ac.bw_mhz"\nmin = 1.5\nunit = "MHz"\n'
                      '[[spec]]\nname = "noise"\nfigure = "noise.in_rms_na"\nmax = 6\n')
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\n" + "".join(
        f"bandwidth,{where},{value},MHz,schematic\n" for where, value in records))
    return values, config


def table_row(text, name):
    return next(line for line in text.splitlines() if line.startswith(f"| {name} |"))


def test_table_gives_typical_and_worst_corner_in_both_orders(tmp_path):
    records = [("tt iamb=0.0", 2.3), ("ss_hot iamb=0.0", 1.4), ("ff_cold iamb=0.0", 2.9)]
    for order in (records, records[::-1]):
        values, config = write_case(tmp_path, order)
        row = table_row(results.table(values, config), "bandwidth")
        cells = [cell.strip() for cell in row.strip("|").split("|")]
        assert cells[3:8] == ["2.3", "1.4", "ss_hot iamb=0.0", "MHz", "missed"]
        assert "pending" in table_row(results.table(values, config), "noise")


def test_table_rejects_a_garbled_value(tmp_path):
    values, config = write_case(tmp_path, [("tt iamb=0.0", "fast")])
    with pytest.raises(results.ResultsError):
        results.table(values, config)
