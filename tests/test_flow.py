# -----------------------------------------------------------------------------
# test_flow.py    figures read from the OpenROAD flow's reports
# -----------------------------------------------------------------------------

from pathlib import Path

import pytest

from khoris import flow
from khoris.flow import FlowError

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def report(name):
    return flow.read(CASES / name)


# ---- Routing -----------------------------------------------------------------

def test_drc_report_counts_each_violation():
    assert flow.drc_violations(report("drc_three.rpt")) == 3


def test_empty_drc_report_is_clean():
    assert flow.drc_violations(report("drc_clean.rpt")) == 0


def test_garbled_drc_report_fails():
    with pytest.raises(FlowError):
        flow.drc_violations(report("drc_garbled.rpt"))


def test_missing_drc_report_fails():
    with pytest.raises(FlowError, match="missing report"):
        report("no_such_drc.rpt")


def test_antenna_count_is_the_last_check():
    assert flow.antenna_violations(report("route_log.txt")) == 1


def test_log_without_antenna_check_fails():
    with pytest.raises(FlowError, match="ANT-0002"):
        flow.antenna_violations("[INFO DRT-0199]   Number of violations = 0.\n")


# ---- Timing ------------------------------------------------------------------

def test_slack_known_answers():
    table = flow.slack_table(report("report_slow_worse.txt"))
    assert table["slow"] == pytest.approx((-0.125, 0.21))
    assert table["fast"] == pytest.approx((1.5, 0.045))


def test_worst_setup_at_slow_and_hold_at_fast():
    table = flow.slack_table(report("report_slow_worse.txt"))
    assert flow.worst_slack(table, "setup") == (pytest.approx(-0.125), "slow")
    assert flow.worst_slack(table, "hold") == (pytest.approx(0.045), "fast")


def test_worst_setup_at_fast_and_hold_at_slow():
    table = flow.slack_table(report("report_fast_worse.txt"))
    assert flow.worst_slack(table, "setup") == (pytest.approx(0.25), "fast")
    assert flow.worst_slack(table, "hold") == (pytest.approx(0.03), "slow")


def test_typical_corner_does_not_set_the_worst():
    table = flow.slack_table(report("report_slow_worse.txt"))
    assert table["typ"][0] < flow.worst_slack(table, "setup")[0]
    assert flow.worst_slack(table, "setup")[1] != "typ"


@pytest.mark.parametrize("name", [
    "report_no_fast.txt",
    "report_slack_nan.txt",
    "report_slack_unconstrained.txt",
    "report_slack_garbled.txt",
])
def test_bad_slack_section_fails(name):
    with pytest.raises(FlowError):
        flow.slack_table(report(name))


def test_electrical_violators_counted():
    assert flow.electrical_violations(report("report_slow_worse.txt")) == 2


# ---- Power and size ----------------------------------------------------------

def test_power_known_answer_in_mw():
    assert flow.power_mw(report("report_slow_worse.txt")) == pytest.approx(2.5)


@pytest.mark.parametrize("name", ["report_no_power.txt", "report_no_total.txt", "report_cut.txt"])
def test_missing_power_fails(name):
    with pytest.raises(FlowError):
        flow.power_mw(report(name))


def test_cut_report_loses_its_later_sections():
    with pytest.raises(FlowError):
        flow.size(report("report_cut.txt"))


def test_size_known_answers():
    figures = flow.size(report("report_slow_worse.txt"))
    assert figures == {"cells": 6120, "core_um2": pytest.approx(165019.7), "cell_um2": 80250}
