import numpy as np
import pytest

from hogbit import bench
from hogbit.measure import MeasureError


def test_highest_in_window_interpolates_the_ends():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    rising = np.array([-1.0, 0.5, 1.5, 2.0, 3.0])
    # The signal reaches 1.75 at the window's end; the 3 at t = 4 lies outside
    highest, name = bench.highest_in_window(time, {"rising": rising}, 0.5, 2.5)
    assert highest == pytest.approx(1.75)
    assert name == "rising"


def test_highest_in_window_picks_the_higher_peak_in_both_orders():
    time = np.linspace(0.0, 1.0, 11)
    low = np.full_like(time, 0.5)
    low[5] = 0.9
    high = np.full_like(time, 0.2)
    high[3] = 1.3
    waves = {"low": low, "high": high}
    for order in (["low", "high"], ["high", "low"]):
        highest, name = bench.highest_in_window(time, {key: waves[key] for key in order}, 0.1, 0.9)
        assert highest == pytest.approx(1.3)
        assert name == "high"


def test_highest_in_window_keeps_a_negative_maximum():
    time = np.linspace(0.0, 1.0, 11)
    highest, _ = bench.highest_in_window(time, {"a": -0.5 - time}, 0.2, 1.0)
    assert highest == pytest.approx(-0.7)


def test_highest_in_window_refuses_bad_input():
    time = np.linspace(0.0, 1.0, 11)
    garbled = np.zeros_like(time)
    garbled[4] = np.nan
    with pytest.raises(MeasureError):
        bench.highest_in_window(time, {}, 0.1, 0.9)
    with pytest.raises(MeasureError):
        bench.highest_in_window(time, {"a": garbled}, 0.1, 0.9)
    with pytest.raises(MeasureError):
        bench.highest_in_window(time, {"a": np.zeros(5)}, 0.1, 0.9)


def test_reference_ohms():
    assert bench.reference_ohms("100") == pytest.approx(100.0)
    assert bench.reference_ohms("2.2e3") == pytest.approx(2200.0)
    for text in ("", "ohms", "0", "-100", "nan", "inf"):
        with pytest.raises(MeasureError):
            bench.reference_ohms(text)


def calibration_waves(searches, busy=True, vdd=1.8):
    """DAC levels at each read instant of a calibration: searches lists, per weight,
    the lower bits that the up and the down search leave low."""
    reads = []
    for index, (up_low, down_low) in enumerate(searches):
        bit = 6 + index
        read_up, read_down = bench.calibration_reads(index)
        up = {b: int(b not in up_low) for b in range(12)}
        down = {b: int(b not in down_low) for b in range(12)}
        up.update({b: 0 for b in range(bit + 1, 12)})
        down.update({b: 0 for b in range(bit + 1, 12)})
        reads.append((read_up, up, down))
        reads.append((read_down, up, down))
    time = np.array([0.0] + [when for when, _, _ in reads] + [reads[-1][0] + 1e-6])
    waves = {"cal_busy": np.full(time.size, vdd if busy else 0.0)}
    for bit in range(12):
        waves[f"dac_p{bit}"] = np.array([0.0] + [vdd * up[bit] for _, up, _ in reads] + [0.0])
        waves[f"dac_n{bit}"] = np.array([0.0] + [vdd * down[bit] for _, _, down in reads] + [0.0])
    return time, waves


def test_calibration_weights_known_pair():
    # 1r: up leaves 16 + 16 + 1 low (33), down leaves 16 + 8 + 4 + 2 + 1 (31)
    time, waves = calibration_waves([({5, 4, 0}, {5, 3, 2, 1, 0})])
    rows, offset = bench.calibration_weights(time, waves, 1.8, 1)
    assert rows[0][:3] == (6, 33.0, 31.0)
    assert rows[0][3] == pytest.approx(32.5)
    assert offset == pytest.approx(1.0)


def test_calibration_weights_offset_sign_follows_the_frames():
    time, waves = calibration_waves([({5, 3, 2, 1, 0}, {5, 4, 0})])
    _, offset = bench.calibration_weights(time, waves, 1.8, 1)
    assert offset == pytest.approx(-1.0)


def test_calibration_weights_use_the_measured_lower_weight():
    # The second weight counts 1r at its measured 32.5, not at a raw 32
    time, waves = calibration_waves([({5, 4, 0}, {5, 3, 2, 1, 0}), ({6}, {6, 0})])
    rows, _ = bench.calibration_weights(time, waves, 1.8, 2)
    assert rows[1][1] == pytest.approx(32.5)
    assert rows[1][2] == pytest.approx(33.5)
    assert rows[1][3] == pytest.approx(33.5)


def test_calibration_weights_refuse_an_idle_sequencer():
    time, waves = calibration_waves([({5, 4, 0}, {5, 3, 2, 1, 0})], busy=False)
    with pytest.raises(MeasureError):
        bench.calibration_weights(time, waves, 1.8, 1)


def test_calibration_weights_refuse_a_bit_between_levels():
    time, waves = calibration_waves([({5, 4, 0}, {5, 3, 2, 1, 0})])
    waves["dac_p2"][1] = 0.9
    with pytest.raises(MeasureError):
        bench.calibration_weights(time, waves, 1.8, 1)


def test_input_schedule_steps_at_each_change():
    positive, negative = bench.input_schedule([0, 1024, 512], [1e-6, 2e-6], 0.75, 1.5)
    assert positive[0] == pytest.approx((2e-9, 0.0))
    assert negative[0] == pytest.approx((2e-9, 1.5))
    assert positive[1] == pytest.approx((1e-6, 0.0))
    assert positive[2] == pytest.approx((1.002e-6, 1.5))
    assert positive[-1] == pytest.approx((2.002e-6, 0.75))


def test_input_schedule_refuses_changes_out_of_order():
    with pytest.raises(MeasureError):
        bench.input_schedule([0, 1, 2], [2e-6, 1e-6], 0.75, 1.5)
    with pytest.raises(MeasureError):
        bench.input_schedule([0, 1, 2], [1e-6], 0.75, 1.5)


def test_reset_source_adds_later_pulses_in_order():
    assert bench.reset_source(1.8, [(1e-6, 1.03e-6)]).endswith("1e-06 1.8 1.002e-06 0 1.03e-06 0 1.032e-06 1.8)")
    with pytest.raises(MeasureError):
        bench.reset_source(1.8, [(2e-6, 1e-6)])
    with pytest.raises(MeasureError):
        bench.reset_source(1.8, [(10e-9, 20e-9)])


def test_cal_start_pulse_moves_with_its_frame():
    first = bench.cal_start_pulse(1.8)
    fourth = bench.cal_start_pulse(1.8, 3)
    assert first[0] == fourth[0] == (0, 0)
    for (time, level), (later, same) in zip(first[1:], fourth[1:]):
        assert later == pytest.approx(time + 3 * bench.FRAME)
        assert same == level
    assert max(level for _, level in fourth) == pytest.approx(1.8)


class SupplyEnvironment:
    vdd = 1.8
    vref = 1.5
    vcm_top = 0.5
    reference_ohms = 100.0


def source_points(line):
    """Times and values of a pwl source line, in turn."""
    return [float(field) for field in line.split("pwl(")[1].rstrip(")").split()]


def test_supply_lines_ramp_each_source_from_zero():
    lines = bench.supply_lines(SupplyEnvironment(), (7e-9, 20e-9))
    for name, value in (("vdd", 1.8), ("vref", 1.5), ("vcm", 0.5)):
        line = next(text for text in lines if text.startswith(name + " "))
        assert source_points(line) == pytest.approx([0, 0, 7e-9, 0, 27e-9, value], abs=1e-15)


def test_supply_lines_hold_their_level_without_a_ramp():
    lines = bench.supply_lines(SupplyEnvironment())
    assert "vdd vdd 0 1.8" in lines
    assert "vref vref_source 0 1.5" in lines
    assert "rcm vcm_source vcm_top 100" in lines


def test_supply_lines_refuse_an_empty_ramp():
    for ramp in ((7e-9, 0.0), (0.0, 20e-9), (7e-9, -1e-9)):
        with pytest.raises(MeasureError):
            bench.supply_lines(SupplyEnvironment(), ramp)


def data_waves(word, when=1e-6):
    """data bits holding one word around an instant, swinging 0 to 1 V."""
    time = np.array([0.0, when - 1e-9, when + 1e-9, 2 * when])
    waves = {}
    for index, name in enumerate(bench.DATA):
        level = float((word >> (11 - index)) & 1)
        waves[name] = np.array([0.0, level, level, 0.0])
    return time, waves


def test_data_code_known_word_in_both_bit_orders():
    # data11 is the most significant bit, and the two lowest bits are quarters
    time, waves = data_waves(0b100000000001)
    assert bench.data_code(time, waves, 1e-6) == pytest.approx(512.25)
    time, waves = data_waves(0b000000000110)
    assert bench.data_code(time, waves, 1e-6) == pytest.approx(1.5)


def test_data_code_refuses_a_bit_between_levels_or_missing():
    time, waves = data_waves(0b100000000001)
    waves["data3"][1:3] = 0.5
    with pytest.raises(MeasureError):
        bench.data_code(time, waves, 1e-6)
    time, waves = data_waves(0b100000000001)
    del waves["data0"]
    with pytest.raises(KeyError):
        bench.data_code(time, waves, 1e-6)


class DeckEnvironment(SupplyEnvironment):
    header = "header.spice"
    netlist = "cells.spice"
    root = "/project"


def test_converter_deck_from_power_up_has_no_initial_condition():
    inputs = bench.input_schedule([512], [], 0.75, 1.5)
    ramped = bench.converter_deck(DeckEnvironment(), "seq.so", 1e-6, inputs, power_up=True)
    steady = bench.converter_deck(DeckEnvironment(), "seq.so", 1e-6, inputs)
    assert ".ic v(comp)=0" in steady and ".ic" not in ramped
    assert "vdd vdd 0 1.8" in steady
    assert "vdd vdd 0 pwl(0 0 7e-09 0 2.7e-08 1.8)" in ramped
    # rst_n is released after the supplies are full
    ramp_end = sum(bench.SUPPLY_RAMP)
    assert ramp_end < bench.RESET_RELEASE
