import math
import os

import numpy as np
import pytest

from hogbit import measure

CASES = os.path.join(os.path.dirname(__file__), "cases")


def test_staircase_levels_span_ninety_percent():
    levels = measure.staircase_levels(8, 0.9)
    assert levels[0] == pytest.approx(51.2)
    assert levels[-1] == pytest.approx(972.8)
    assert len(levels) == 8


def test_endpoint_fit_removes_offset_and_gain():
    levels = [100, 300, 500, 700]
    codes = [2 * level + 7 for level in levels]
    assert np.allclose(measure.endpoint_fit_errors(levels, codes), 0)


def test_endpoint_fit_reports_error_in_input_lsb():
    levels = [0, 100, 200, 300]
    codes = [0, 203, 400, 600]
    errors = measure.endpoint_fit_errors(levels, codes)
    # 3 codes high at a gain of 2 is 1.5 input LSB, not 3 or 0.75
    assert errors[1] == pytest.approx(1.5)
    assert errors[2] == pytest.approx(0.0)


def test_endpoint_fit_keeps_sign():
    errors = measure.endpoint_fit_errors([0, 10, 20], [0, 8, 20])
    assert errors[1] == pytest.approx(-2.0)


def test_endpoint_fit_refuses_falling_codes():
    with pytest.raises(measure.MeasureError):
        measure.endpoint_fit_errors([0, 10, 20], [20, 10, 0])


def test_endpoint_fit_refuses_missing_code():
    with pytest.raises(measure.MeasureError):
        measure.endpoint_fit_errors([0, 10, 20], [0, 10])


def test_worst_magnitude_in_both_orders():
    assert measure.worst_magnitude([0.5, -1.5, 1.0]) == 1.5
    assert measure.worst_magnitude([1.0, -1.5, 0.5][::-1]) == 1.5
    assert measure.worst_magnitude([2.0, -1.0]) == 2.0
    assert measure.worst_magnitude([-1.0, 2.0]) == 2.0


def test_decode_words_reads_after_valid():
    time, waves = measure.read_wrdata(os.path.join(CASES, "waves_ok.txt"), ["valid", "b1", "b0"])
    edges, words = measure.decode_words(time, waves["valid"], [waves["b1"], waves["b0"]], delay=0.5e-9)
    assert len(edges) == 2
    assert edges[0] == pytest.approx(1.5e-9)
    # reads at 2 ns (b1 high, b0 low) and at 6 ns (both low)
    assert words == [0b10, 0b00]


def test_decode_words_refuses_mid_level_bit():
    time = np.array([0, 1e-9, 2e-9, 3e-9])
    valid = np.array([0, 0, 1, 1])
    bit = np.array([0.5, 0.5, 0.5, 0.5])
    with pytest.raises(measure.MeasureError):
        measure.decode_words(time, valid, [bit], delay=0.1e-9)


def test_read_wrdata_refuses_garbled_file():
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(os.path.join(CASES, "waves_garbled.txt"), ["a", "b"])


def test_read_wrdata_refuses_missing_file():
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(os.path.join(CASES, "no_such_file.txt"), ["a"])


def test_read_wrdata_refuses_wrong_column_count():
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(os.path.join(CASES, "waves_ok.txt"), ["valid", "b1"])


def test_average_power_sign_and_value():
    time = np.linspace(0, 1e-6, 101)
    # ngspice gives -1 mA for a 1.8 V supply that delivers 1 mA
    current = np.full_like(time, -1e-3)
    power = measure.average_power(time, {"vdd": (1.8, current)}, 0.2e-6, 0.8e-6)
    assert power == pytest.approx(1.8e-3)


def test_average_power_adds_sources():
    time = np.linspace(0, 1e-6, 11)
    power = measure.average_power(time, {
        "vdd": (1.8, np.full_like(time, -1e-3)),
        "vref": (1.5, np.full_like(time, -2e-3)),
    }, 0.0, 1e-6)
    assert power == pytest.approx(4.8e-3)


def test_average_power_refuses_window_outside_run():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(measure.MeasureError):
        measure.average_power(time, {"vdd": (1.8, np.zeros_like(time))}, 0.5e-6, 2e-6)


def test_spice_numbers():
    assert measure.spice_number("30f") == pytest.approx(30e-15)
    assert measure.spice_number("4") == 4
    assert measure.spice_number("2.5e-15") == pytest.approx(2.5e-15)
    assert measure.spice_number("1meg") == 1e6
    with pytest.raises(measure.MeasureError):
        measure.spice_number("ten")


def small_array_weights(side):
    text = open(os.path.join(CASES, "cdac_small.spice")).read()
    capacitors = measure.subckt_capacitors(text, "cdac_array", 2e-15, 0.0)
    return measure.cdac_weights(capacitors, side, 10e-15)


def test_cdac_weights_from_capacitances():
    weights = small_array_weights("p")
    # bridge node: 16+16+8+4+2+1 + 15 dummy + 1 wire + 2 bridge = 65 units, bridge 2 units
    assert weights[0] == pytest.approx(1.0)
    assert weights[5] == pytest.approx(16.0)
    assert weights[6] == pytest.approx(1 * 65 / 2)
    assert weights[11] == pytest.approx(16 * 65 / 2)


def test_cdac_weights_per_side():
    weights = small_array_weights("n")
    # N has no wire estimate on its bridge node and a 17-unit MSB capacitor
    assert weights[11] == pytest.approx(17 * 64 / 2)


def test_cdac_weights_refuse_missing_subcircuit():
    with pytest.raises(measure.MeasureError):
        measure.subckt_capacitors("* empty\n", "cdac_array", 2e-15, 0.0)


def extracted_weights(text):
    capacitors = measure.subckt_capacitors(text, "cdac_array", 2e-15, 0.0)
    return measure.cdac_weights(capacitors, "p", 10e-15)


def test_cdac_weights_from_an_extraction():
    text = open(os.path.join(CASES, "cdac_extracted.spice")).read()
    weights = extracted_weights(text)
    # C_TB 20 fF; C_BB = 20 bridge + 470 LSB + 150 lift + 10 substrate + 1 from bp_p[9] = 651 fF
    ratio = 651 / 20
    # 0.5 fF from bp_p[5] into top_p counts C_BB / C_TB times: 1.63 units on 16
    assert weights[5] == pytest.approx((0.5 * ratio + 160) / 10)
    assert weights[5] - weights[4] == pytest.approx(1.6275)
    assert weights[11] == pytest.approx(162 * ratio / 10)
    assert weights[9] == pytest.approx((40 * ratio + 1) / 10)
    assert weights[0] == pytest.approx(1.0)


def test_cdac_weights_of_an_extraction_in_either_node_order():
    text = open(os.path.join(CASES, "cdac_extracted.spice")).read()
    swapped = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("Cw"):
            words[1], words[2] = words[2], words[1]
        swapped.append(" ".join(words))
    assert extracted_weights("\n".join(swapped)) == pytest.approx(extracted_weights(text))


def test_cdac_weights_refuse_a_garbled_extraction():
    text = open(os.path.join(CASES, "cdac_extracted.spice")).read()
    with pytest.raises(measure.MeasureError):
        extracted_weights(text.replace("Cw2 bp_p[5] top_p 0.5f", "Cw2 bp_p[5] top_p 0.5x1f"))
    with pytest.raises(measure.MeasureError):
        extracted_weights(text.replace("Cw4 bp_p[9] lsb_p 1f", "Cw4 bp_p[9] lsb_p"))
    with pytest.raises(measure.MeasureError):
        extracted_weights(text.replace("X6 top_p lsb_p", "X6 top_p vss"))


def test_search_code_sums_kept_bits():
    weights = [1, 2, 4, 8]
    assert measure.search_code(weights, [0, 1, 0, 1], range(3), 0) == 5
    assert measure.search_code(weights, [0, 1, 0, 1], range(3), 1) == 2


def test_calibrated_weight_centres_and_cancels_offset():
    # W = 100.3, offset +5: searches end at floor(W + 5) and floor(W - 5)
    code_up = math.floor(100.3 + 5)
    code_down = math.floor(100.3 - 5)
    assert measure.calibrated_weight(code_up, code_down) == pytest.approx(100.5)
    assert measure.calibrated_weight(code_down, code_up) == pytest.approx(100.5)


def test_kit_mim_parameters(tmp_path):
    folder = tmp_path / "sky130A/libs.tech/combined/continuous"
    folder.mkdir(parents=True)
    (folder / "parameters_cap_high.spice").write_text(
        ".param sw_cap_mim_ca = {2e-15+corner_factor*2e-16} + x\n"
        ".param sw_cap_mim_dw = {1.5e-07+corner_factor*1e-07} + y\n")
    area, bias = measure.kit_mim_parameters(".include a/parameters_cap_high.spice", str(tmp_path))
    assert area == pytest.approx(2.2e-15)
    assert bias == pytest.approx(2.5e-7)
    with pytest.raises(measure.MeasureError):
        measure.kit_mim_parameters("* no corner\n", str(tmp_path))


def test_lowest_in_window_interpolates_the_ends():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    falling = np.array([1.0, 0.5, -0.5, -1.0, -2.0])
    # The lowest sample inside is -0.5, but the signal reaches -0.75 at the window's end.
    # The -2 at t = 4 lies outside.
    lowest, name = measure.lowest_in_window(time, {"falling": falling}, 0.5, 2.5)
    assert lowest == pytest.approx(-0.75)
    assert name == "falling"


def test_lowest_in_window_picks_the_deeper_dip_in_both_orders():
    time = np.linspace(0.0, 1.0, 11)
    shallow = np.full_like(time, 0.2)
    shallow[5] = -0.1
    deep = np.full_like(time, 0.4)
    deep[3] = -0.3
    for order in (["shallow", "deep"], ["deep", "shallow"]):
        waves = {"shallow": shallow, "deep": deep}
        lowest, name = measure.lowest_in_window(time, {key: waves[key] for key in order}, 0.1, 0.9)
        assert lowest == pytest.approx(-0.3)
        assert name == "deep"


def test_lowest_in_window_keeps_a_positive_minimum():
    time = np.linspace(0.0, 1.0, 11)
    lowest, _ = measure.lowest_in_window(time, {"a": 0.5 + time, "b": 0.25 + time}, 0.2, 1.0)
    assert lowest == pytest.approx(0.45)


def test_lowest_in_window_refuses_bad_input():
    time = np.linspace(0.0, 1.0, 11)
    good = np.zeros_like(time)
    with pytest.raises(measure.MeasureError):
        measure.lowest_in_window(time, {}, 0.1, 0.9)
    with pytest.raises(measure.MeasureError):
        measure.lowest_in_window(time, {"a": good}, 0.5, 1.5)
    with pytest.raises(measure.MeasureError):
        measure.lowest_in_window(time, {"a": good}, 0.6, 0.4)
    with pytest.raises(measure.MeasureError):
        measure.lowest_in_window(time, {"a": good[:-1]}, 0.1, 0.9)
    garbled = good.copy()
    garbled[5] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.lowest_in_window(time, {"a": good, "b": garbled}, 0.1, 0.9)


def reset_switch_waves():
    time = np.linspace(0.0, 10.0, 101)
    nodes = {
        "gate": np.zeros_like(time),
        "common": np.full_like(time, 0.5),
        "top": np.full_like(time, 0.5),
        "bridge": np.full_like(time, 0.5),
    }
    # top reaches 1.7 V at t = 3 with the gate low: 1.7 V gate to drain, 1.2 V drain to source
    nodes["top"][30] = 1.7
    # bridge dips to -0.4 V at t = 7: 0.9 V drain to source
    nodes["bridge"][70] = -0.4
    devices = {"top_switch": ("top", "gate", "common"), "bridge_switch": ("bridge", "gate", "common")}
    return time, nodes, devices


def test_largest_device_voltage_known_answer():
    time, nodes, devices = reset_switch_waves()
    voltage, device, pair = measure.largest_device_voltage(time, nodes, devices, [(0.5, 9.5)])
    assert voltage == pytest.approx(1.7)
    assert device == "top_switch"
    assert pair == "gate-drain"


def test_largest_device_voltage_picks_the_worst_in_both_orders():
    time, nodes, devices = reset_switch_waves()
    nodes["bridge"][70] = -1.9
    for order in (["top_switch", "bridge_switch"], ["bridge_switch", "top_switch"]):
        ordered = {name: devices[name] for name in order}
        for windows in ([(0.5, 5.0), (5.0, 9.5)], [(5.0, 9.5), (0.5, 5.0)]):
            voltage, device, pair = measure.largest_device_voltage(time, nodes, ordered, windows)
            assert voltage == pytest.approx(2.4)
            assert device == "bridge_switch"
            assert pair == "drain-source"


def test_largest_device_voltage_looks_only_inside_the_windows():
    time, nodes, devices = reset_switch_waves()
    voltage, device, pair = measure.largest_device_voltage(time, nodes, devices, [(5.0, 9.5)])
    assert voltage == pytest.approx(0.9)
    assert (device, pair) == ("bridge_switch", "drain-source")


def test_largest_device_voltage_refuses_bad_input():
    time, nodes, devices = reset_switch_waves()
    with pytest.raises(measure.MeasureError):
        measure.largest_device_voltage(time, nodes, {}, [(0.5, 9.5)])
    with pytest.raises(measure.MeasureError):
        measure.largest_device_voltage(time, nodes, devices, [])
    with pytest.raises(measure.MeasureError):
        measure.largest_device_voltage(time, nodes, {"short": ("top", "gate")}, [(0.5, 9.5)])
    with pytest.raises(measure.MeasureError):
        measure.largest_device_voltage(time, nodes, {"lost": ("top", "gate", "absent")}, [(0.5, 9.5)])
    with pytest.raises(measure.MeasureError):
        measure.largest_device_voltage(time, nodes, devices, [(0.5, 12.0)])
    cut = dict(nodes, top=nodes["top"][:-1])
    with pytest.raises(measure.MeasureError):
        measure.largest_device_voltage(time, cut, devices, [(0.5, 9.5)])
    garbled = dict(nodes, top=nodes["top"].copy())
    garbled["top"][40] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.largest_device_voltage(time, garbled, devices, [(0.5, 9.5)])


def test_clock_rise_counts_the_first_edge_as_rise_one():
    from hogbit import bench

    assert bench.clock_rise(0, 1) == pytest.approx(63.5e-9)
    assert bench.clock_rise(1, 3) == pytest.approx(1188.5e-9)
    assert bench.clock_rise(2, 0) - bench.clock_rise(1, 0) == pytest.approx(1e-6)


def test_in_lsb_steps_rescales_to_the_segment():
    weights = [1.1, 2.2, 4.4, 8.8, 17.6, 17.6, 35.0, 35.0, 70.0, 140.0, 280.0, 560.0]
    steps = measure.in_lsb_steps(weights)
    assert steps[0] == pytest.approx(1.0)
    assert steps[6] == pytest.approx(35.0 / 1.1)
    assert sum(steps[:6]) == pytest.approx(47.0)


def test_in_lsb_steps_refuses_bad_input():
    with pytest.raises(measure.MeasureError):
        measure.in_lsb_steps([1.0] * 11)
    with pytest.raises(measure.MeasureError):
        measure.in_lsb_steps([0.0] * 6 + [1.0] * 6)


def test_effective_inputs_add_the_residue_to_the_last_trial_level():
    step = 0.8 * 2 * 1.5 / 1024
    # kept last bit: the input lies 0.3 above the code; dropped: 0.4 below code plus one
    effective = measure.effective_inputs([10, 10], [-0.3 * step, 0.4 * step], [0, 1], 0.8, 1.5)
    assert effective == pytest.approx([10.3, 10.6])


def test_effective_inputs_refuse_garbled_input():
    with pytest.raises(measure.MeasureError):
        measure.effective_inputs([1, 2], [0.0], [0, 0], 0.8, 1.5)
    with pytest.raises(measure.MeasureError):
        measure.effective_inputs([1], [math.nan], [0], 0.8, 1.5)
    with pytest.raises(measure.MeasureError):
        measure.effective_inputs([1], [0.0], [2], 0.8, 1.5)
    with pytest.raises(measure.MeasureError):
        measure.effective_inputs([1], [0.0], [0], 0.0, 1.5)
    with pytest.raises(measure.MeasureError):
        measure.effective_inputs([], [], [], 0.8, 1.5)
