"""Readers of the OpenROAD flow's logs and of flow/sta.tcl's reports."""

import os
import re
import shutil
import subprocess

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


# Register activity from the logic bench's VCD

SCOPE = "top/sequencer"


def activity(name="activity.vcd"):
    return flow.vcd_bit_activity(case(name), SCOPE)


def test_vcd_activity_known_answer():
    bits, duration = activity()
    assert duration == pytest.approx(40e-9)
    assert bits[("clk", 0)] == pytest.approx((3, 20e-9))
    assert bits[("cycle", 0)] == pytest.approx((3, 20e-9))
    assert bits[("cycle", 1)] == pytest.approx((1, 20e-9))
    assert bits[("cycle", 3)] == pytest.approx((0, 0.0))
    assert bits[("weight[0]", 15)] == pytest.approx((1, 20e-9))
    assert bits[("weight[1]", 0)] == pytest.approx((0, 40e-9))


def test_vcd_activity_keeps_to_its_scope():
    bits, _ = activity()
    names = {name for name, _ in bits}
    assert names == {"clk", "cycle", "weight[0]", "weight[1]"}
    with pytest.raises(MeasureError):
        flow.vcd_bit_activity(case("activity.vcd"), "top/nowhere")


def test_vcd_activity_refuses_garbled_dumps():
    for name in ("activity_backwards.vcd", "activity_garbled.vcd", "activity_no_definitions.vcd"):
        with pytest.raises(MeasureError):
            activity(name)


def test_netlist_drivers_known_answer():
    drivers = flow.netlist_drivers(case("netlist_small.v"))
    assert drivers == {"cycle[1]": "cycle[1]$_DFF_PN0_/Q", "weight[31]": "_12_/Q",
                       "_05_": "_13_/Y", "weight[0]": "_14_/X",
                       "calibration_clock": "calibration_gate.gate.latch/GCLK"}


def test_netlist_drivers_refuse_a_net_driven_twice():
    two_drivers = case("netlist_small.v").replace(".X(\\weight[0] )", ".X(_05_)")
    assert two_drivers != case("netlist_small.v")
    with pytest.raises(MeasureError):
        flow.netlist_drivers(two_drivers)
    with pytest.raises(MeasureError):
        flow.netlist_drivers("module empty (); endmodule")


def test_register_activity_per_clock_period_and_array_words():
    bits, duration = activity()
    rows = flow.register_activity(flow.netlist_drivers(case("netlist_small.v")), bits, duration, 20e-9)
    # weight[31] is bit 15 of word 0, which toggles once; word 1's bit 15 never does.
    # weight[0] is bit 0 of word 1, high throughout.
    assert [pin for pin, _, _ in rows] == ["_12_/Q", "_14_/X", "cycle[1]$_DFF_PN0_/Q"]
    assert rows[0][1:] == pytest.approx((0.5, 0.5))
    assert rows[1][1:] == pytest.approx((0.0, 1.0))
    assert rows[2][1:] == pytest.approx((0.5, 0.5))


def test_register_activity_refuses_no_duration():
    bits, _ = activity()
    with pytest.raises(MeasureError):
        flow.register_activity({"cycle[1]": "a/Q"}, bits, 0.0, 20e-9)


def test_activity_script_escapes_brackets():
    script = flow.activity_script([("cycle[1]$_DFF_PN0_/Q", 0.5, 0.25)])
    assert script == "annotate {cycle\\[1\\]$_DFF_PN0_/Q} 0.5 0.25\n"
    with pytest.raises(MeasureError):
        flow.activity_script([])
    with pytest.raises(MeasureError):
        flow.activity_script([("a/Q", 0.5, 1.5)])


def test_yosys_puts_word_zero_of_an_array_at_the_top(tmp_path):
    # The array rule of register_activity, against the flow's own front end
    if shutil.which("yosys") is None:
        pytest.fail("yosys is not installed")
    source = os.path.join(CASES, "array_order.sv")
    netlist = tmp_path / "array_order.v"
    subprocess.run(["yosys", "-q", "-p", f"read_slang {source}; synth -top array_order; "
                    f"write_verilog -noattr {netlist}"], check=True, timeout=120)
    reset_high = {int(index) for index in
                  re.findall(r"if \(!rst_n\) word\[(\d+)\] <= 1'h1;", netlist.read_text())}
    widths = {"word[0]": 4, "word[1]": 4, "word[2]": 4}
    found = {flow._vcd_bit(f"word[{index}]", widths) for index in reset_high}
    assert found == {("word[0]", 0), ("word[1]", 1), ("word[2]", 2)}
