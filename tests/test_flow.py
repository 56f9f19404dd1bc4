# ----------------------------------------------------------------------------
# test_flow.py: slack and violation parsing of the flow bench
# ----------------------------------------------------------------------------
import pytest

from onarx import flow
from onarx.flow import FlowError

STA_LOG = """\
Found 0 partially unannotated drivers.
                              0.431   slack (MET)

worst slack max {setup}
worst slack min {hold}
"""

ROUTE_LOG = """\
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 121.
[INFO DRT-0195] Start 2nd optimization iteration.
[INFO DRT-0199]   Number of violations = {last}.
[INFO DRT-0198] Complete detail routing.
"""

VIOLATION = """\
violation type: Short
\tsrcs: net:_087_ net:step\\[4\\]
\tbbox = (93.0200, 62.4800) - (93.1950, 62.6600) on Layer Metal2
"""


def sta_log(setup, hold):
    return STA_LOG.format(setup=setup, hold=hold)


# ---------------------------------------------------------------- slack
def test_slack_known_answer():
    assert flow.read_slack(sta_log("798.6948", "0.1818")) == (798.6948, 0.1818)


def test_negative_slack_stays_negative():
    setup, hold = flow.read_slack(sta_log("-1.2500", "-0.0420"))
    assert setup == -1.25
    assert hold == -0.042


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worse_corner_is_picked_in_both_orders(order):
    slacks = {"slow": (12.0, 0.40), "fast": (20.0, 0.18)}
    by_corner = {corner: slacks[corner] for corner in order}
    assert flow.worst_slack(by_corner) == (12.0, 0.18)


def test_no_corner_fails():
    with pytest.raises(FlowError):
        flow.worst_slack({})


def test_missing_hold_slack_fails():
    with pytest.raises(FlowError):
        flow.read_slack("worst slack max 798.6948\n")


@pytest.mark.parametrize("value", ["79x.3", "INF", "nan", ""])
def test_garbled_slack_fails(value):
    with pytest.raises(FlowError):
        flow.read_slack(sta_log("798.6948", value))


def test_slack_reported_twice_fails():
    with pytest.raises(FlowError):
        flow.read_slack(sta_log("1.0", "0.2") + "worst slack min 0.5\n")


# ---------------------------------------------------------------- route violations
def test_three_violations_read_three():
    assert flow.route_violations(ROUTE_LOG.format(last=3), VIOLATION * 3) == 3


def test_clean_route_reads_zero():
    assert flow.route_violations(ROUTE_LOG.format(last=0), "") == 0


def test_last_iteration_counts():
    assert flow.router_violations(ROUTE_LOG.format(last=21)) == 21


def test_log_and_report_must_agree():
    with pytest.raises(FlowError):
        flow.route_violations(ROUTE_LOG.format(last=0), VIOLATION)


def test_log_without_count_fails():
    with pytest.raises(FlowError):
        flow.router_violations("[INFO DRT-0198] Complete detail routing.\n")


def test_garbled_count_fails():
    with pytest.raises(FlowError):
        flow.router_violations("[INFO DRT-0199]   Number of violations = many.\n")


def test_garbled_report_fails():
    with pytest.raises(FlowError):
        flow.report_violations(VIOLATION + "truncated vio\n")


def test_missing_report_fails(tmp_path):
    with pytest.raises(FlowError):
        flow.read_text(tmp_path / "5_route_drc.rpt")


# ---------------------------------------------------------------- die
def test_die_size_from_def():
    text = "UNITS DISTANCE MICRONS 1000 ;\nDIEAREA ( 0 0 ) ( 135695 120000 ) ;\n"
    assert flow.die_size(text) == (135.695, 120.0)


def test_def_without_die_fails():
    with pytest.raises(FlowError):
        flow.die_size("UNITS DISTANCE MICRONS 1000 ;\n")


# ---------------------------------------------------------------- command
def test_no_flow_home_fails_and_prints_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.delenv("FLOW_HOME", raising=False)
    assert flow.main(["--out", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


def test_no_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert flow.main([]) == 2
