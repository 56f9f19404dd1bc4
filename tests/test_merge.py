# ----------------------------------------------------------------------------
# test_merge.py: parallel fingers of an extraction
# ----------------------------------------------------------------------------
import pytest

from onarx import merge

FINGERS = """* block, extracted
.subckt block d g s b
X0 d g s b sg13_hv_nmos ad=1p pd=4u as=3p ps=8u w=2u l=1u pre_layout=0
X1 s g d b sg13_hv_nmos ad=5p pd=12u as=7p ps=16u w=2u l=1u pre_layout=0
X2 d g s b sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=4u l=1u pre_layout=0
X3 d g s b sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=2u pre_layout=0
X4 d s b rppd l=10u w=1u b=0
C0 d s 1.5f
.ends block
"""


def parse(line):
    fields = line.split()
    return fields[:6], dict(item.split("=") for item in fields[6:])


def test_two_fingers_one_drawn_the_other_way_round_become_one_device():
    text, before, after = merge.merge_parallel(FINGERS)
    assert (before, after) == (4, 3)
    lines = text.splitlines()
    pins, values = parse(lines[2])
    assert pins == ["X0", "d", "g", "s", "b", "sg13_hv_nmos"]
    assert values["m"] == "2" and values["w"] == "2u" and values["l"] == "1u"
    # X1's drain terms (as=7p, ps=16u) count as X0's drain terms
    assert float(values["ad"]) == pytest.approx(4e-12)
    assert float(values["as"]) == pytest.approx(4e-12)
    assert float(values["pd"]) == pytest.approx(10e-6)
    assert float(values["ps"]) == pytest.approx(10e-6)


def test_other_widths_lengths_and_devices_stay_apart():
    text, _, _ = merge.merge_parallel(FINGERS)
    lines = text.splitlines()
    assert lines[3].startswith("X2 d g s b sg13_hv_nmos") and "m=" not in lines[3]
    assert lines[4].startswith("X3 d g s b sg13_hv_nmos") and "m=" not in lines[4]
    assert lines[5] == "X4 d s b rppd l=10u w=1u b=0"
    assert lines[6] == "C0 d s 1.5f"
    assert lines[0] == "* block, extracted" and lines[-1] == ".ends block"


def test_garbled_or_unscaled_transistors_fail():
    with pytest.raises(merge.MergeError):
        merge.merge_parallel("X0 d g s b sg13_hv_nmos ad=1p pd=4u as=1p w=2u l=1u\n")
    with pytest.raises(merge.MergeError):
        merge.merge_parallel("X0 d g s b sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=one\n")
    with pytest.raises(merge.MergeError):
        merge.merge_parallel("X0 d g s b sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=1u m=2\n")
    with pytest.raises(merge.MergeError):
        merge.merge_parallel("X4 d s b rppd l=10u w=1u b=0\n")


def test_command_line_fails_on_a_missing_file(tmp_path):
    assert merge.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    assert merge.main([]) == 2
