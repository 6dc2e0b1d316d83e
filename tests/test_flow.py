"""Readers of the OpenROAD flow's logs and of flow/sta.tcl's reports."""

import os

import pytest

from hogbit import flow
from hogbit.measure import MeasureError

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "flow")


def case(name):
    return open(os.path.join(CASES, name)).read()


# Routing and antenna violations

def test_route_violations_after_the_last_iteration():
    # the router left 6, 6 and then 0
    assert flow.route_violations(case("route_clean.log")) == 0
    assert flow.route_violations(case("route_dirty.log")) == 3


def test_antenna_violations_from_the_final_check():
    assert flow.antenna_violations(case("route_clean.log")) == 0
    assert flow.antenna_violations(case("route_dirty.log")) == 2


def test_route_log_cut_short_fails():
    with pytest.raises(MeasureError):
        flow.route_violations(case("route_cut.log"))
    with pytest.raises(MeasureError):
        flow.antenna_violations(case("route_cut.log"))


# Timing at one corner

def test_timing_known_answer():
    setup, hold, outputs = flow.timing_figures(case("sta_slow.txt"))
    assert setup == pytest.approx(-0.5442, abs=1e-4)
    assert hold == pytest.approx(0.7930, abs=1e-4)
    assert len(outputs) == 29
    assert flow.worst_slack(setup, hold) == pytest.approx(-0.5442, abs=1e-4)
    assert flow.worst_output(outputs) == ("dac_n[8]", pytest.approx(3.444197))


def test_worst_slack_either_order():
    setup, hold, _ = flow.timing_figures(case("sta_hold_worse.txt"))
    assert flow.worst_slack(setup, hold) == pytest.approx(0.042)
    setup, hold, _ = flow.timing_figures(case("sta_last_port_worst.txt"))
    assert flow.worst_slack(setup, hold) == pytest.approx(0.431)


def test_worst_output_first_or_last():
    _, _, outputs = flow.timing_figures(case("sta_hold_worse.txt"))
    assert flow.worst_output(outputs) == ("dac_p[11]", pytest.approx(2.512))
    _, _, outputs = flow.timing_figures(case("sta_last_port_worst.txt"))
    assert flow.worst_output(outputs) == ("lift", pytest.approx(2.469))


@pytest.mark.parametrize("name", ["sta_garbled.txt", "sta_no_hold.txt", "sta_unconstrained.txt"])
def test_bad_timing_report_fails(name):
    with pytest.raises(MeasureError):
        flow.timing_figures(case(name))


def test_empty_timing_report_fails():
    with pytest.raises(MeasureError):
        flow.timing_figures("")
    with pytest.raises(MeasureError):
        flow.worst_output({})


# Power and activity

def test_power_known_answer():
    report = case("power_report.txt")
    assert flow.total_power_mw(report) == pytest.approx(0.524, abs=1e-3)
    assert flow.annotated_pins(report) == (46, 11661)


@pytest.mark.parametrize("name", ["power_no_total.txt", "power_bad_sum.txt"])
def test_bad_power_report_fails(name):
    with pytest.raises(MeasureError):
        flow.total_power_mw(case(name))


def test_missing_annotation_fails():
    with pytest.raises(MeasureError):
        flow.annotated_pins(case("power_no_annotation.txt"))
    with pytest.raises(MeasureError):
        flow.annotated_pins("vcd_annotated 12 0\n")


# Final metrics

def test_design_size():
    assert flow.design_size(case("metrics.json")) == (4215, pytest.approx(69066.2))


@pytest.mark.parametrize("text", ["", "{}", '{"finish__design__instance__count__stdcell": 4215}',
                                  '{"finish__design__instance__count__stdcell": 0, "finish__design__core__area": 5}'])
def test_bad_metrics_fail(text):
    with pytest.raises(MeasureError):
        flow.design_size(text)
