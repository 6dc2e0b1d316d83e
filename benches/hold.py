"""Top-plate and bridge hold over near-zero, near-full-scale and overrange conversions and a 1r calibration pair."""

import os
import sys

sys.path.insert(0, os.getcwd())

from hogbit import bench, measure  # noqa: E402

CAL_BIT = 6
# Near zero, overrange on both sides, then near full scale. The near-full-scale
# frame comes last, so the pair follows the same frame as it always has.
INPUT_CODES = [0.4, -24, 1040, 1015]
BRIDGES = ["xcore.lsb_p", "xcore.lsb_n"]
TOP_PLATES = ["xcore.top_p", "xcore.top_n"]
RESET_NETS = ["xcore.sample_top", "vcm_top"]
HIGH_ABOVE_VDD = 0.1
STRESS_ABOVE_VDD = 0.1

# top_reset's four switches: drain, gate, source
TOP_RESET = {
    "Mtop_p": ("xcore.top_p", "xcore.sample_top", "vcm_top"),
    "Mtop_n": ("xcore.top_n", "xcore.sample_top", "vcm_top"),
    "Mlsb_p": ("xcore.lsb_p", "xcore.sample_top", "vcm_top"),
    "Mlsb_n": ("xcore.lsb_n", "xcore.sample_top", "vcm_top"),
}


def main():
    env = bench.Environment()
    sequencer = os.path.join(env.root, "build/cosim/hogbit_cosim_1r.so")
    if not os.path.exists(sequencer):
        bench.fail(f"{sequencer} is missing; run make cosim")

    # This sequencer measures only the 1r capacitor, with one pair. The request
    # is taken at the end of the last conversion frame, so the two frames after
    # it are the up and down frames.
    last = len(INPUT_CODES) - 1
    cal_start = bench.cal_start_pulse(env.vdd, last)
    inputs = bench.input_steps(INPUT_CODES, env.vcm_in, env.vref, 0.4 * bench.FRAME)
    stop = (last + 3.02) * bench.FRAME
    saved = (["cal_busy", "lift", "valid"] + bench.DAC_P + bench.DAC_N + bench.DATA
             + BRIDGES + TOP_PLATES + RESET_NETS)
    deck = bench.converter_deck(env, sequencer, stop, inputs, cal_start=cal_start, saved=saved)
    bench.run_deck(env, deck, "hold")
    time, waves = bench.read_waves(env, "waves.txt", saved)

    shift = last * bench.FRAME
    read_up, read_down = bench.READ_UP + shift, bench.READ_DOWN + shift
    for when in (read_up, read_down):
        if measure.sample_at(time, waves["lift"], when) < env.vdd / 2:
            bench.fail(f"lift was low at {when:.4g} s in a calibration frame")
    code_up, code_down, measured, expected = bench.calibration_pair(env, time, waves, CAL_BIT, last)

    # Codes of the conversion frames
    # valid stays low after frame 0, the first after rst_n, and after the last,
    # because cal_busy rose during it, but data carries both codes
    _, words = measure.decode_words(time, waves["valid"], [waves[name] for name in bench.DATA])
    if len(words) != last - 1:
        bench.fail(f"valid pulsed {len(words)} times after {last} conversions, the first unmarked")
    first = bench.data_code(time, waves, bench.clock_rise(1, 0) + bench.DATA_READ)
    codes = [first] + [word / 4.0 for word in words] + [bench.data_code(time, waves, read_up)]

    # Extremes from each sampling instant to the end of its frame
    conversions = [(bench.clock_rise(frame, 3), bench.clock_rise(frame + 1, 0)) for frame in range(last + 1)]
    calibration = (bench.clock_rise(last + 1, 0), bench.clock_rise(last + 3, 0))
    bridges = {name: waves[name] for name in BRIDGES}
    tops = {name: waves[name] for name in TOP_PLATES}
    conversion_top_low, conversion_top_high = [], []
    conversion_bridge_low = []
    for frame, (window, code) in enumerate(zip(conversions, codes)):
        low = measure.lowest_in_window(time, tops, *window)
        high = bench.highest_in_window(time, tops, *window)
        conversion_top_low.append(low)
        conversion_top_high.append(high)
        conversion_bridge_low.append(measure.lowest_in_window(time, bridges, *window))
        print(f"# frame {frame} input {INPUT_CODES[frame]:g} code {code:.2f}: top plates "
              f"{low[0]:+.4f} V ({low[1]}) to {high[0]:+.4f} V ({high[1]})")
    top_low, top_node = min(conversion_top_low)
    top_high, top_high_node = max(conversion_top_high)
    bridge_low_conversion, bridge_node_conversion = min(conversion_bridge_low)

    bridge_low, bridge_node = measure.lowest_in_window(time, bridges, *calibration)
    cal_top_low, cal_top_node = measure.lowest_in_window(time, tops, *calibration)
    bridge_high, bridge_high_node = bench.highest_in_window(time, bridges, *calibration)

    # top_reset while it is off, from the sampling instant of every frame,
    # calibration frames included, to the frame's end
    reset_off = conversions + [(bench.clock_rise(frame, 3), bench.clock_rise(frame + 1, 0))
                               for frame in (last + 1, last + 2)]
    stress, device, pair = measure.largest_device_voltage(time, waves, TOP_RESET, reset_off)
    whole = measure.largest_device_voltage(time, waves, TOP_RESET, [(bench.clock_rise(0, 3), stop)])

    print(f"# c_up {code_up:.3f}  c_down {code_down:.3f}  offset {(code_up - code_down) / 2:+.3f} LSB")
    print(f"# 1r weight {measured:.4f} LSB from the pair, {expected:.4f} LSB from the netlist")
    print(f"# lowest in calibration at {bridge_node} and {cal_top_node}")
    print(f"# lowest in conversion at {bridge_node_conversion} and {top_node}, highest at {top_high_node}")
    print(f"# highest bridge node in calibration {bridge_high:.4f} V at {bridge_high_node}")
    print(f"# top_reset {device} {pair} {stress:.4f} V while off, "
          f"{whole[1]} {whole[2]} {whole[0]:.4f} V with tracking and the calibration reset included")
    print(f"bridge_min_v = {bridge_low:.4f}")
    print(f"top_min_v = {cal_top_low:.4f}")
    print(f"weight_error_lsb = {abs(measured - expected):.4f}")
    print(f"conversion_bridge_min_v = {bridge_low_conversion:.4f}")
    print(f"conversion_top_min_v = {top_low:.4f}")
    print(f"conversion_top_max_v = {top_high:.4f}")
    print(f"conversion_top_high_margin_v = {env.vdd + HIGH_ABOVE_VDD - top_high:.4f}")
    print(f"bridge_high_margin_v = {env.vdd + HIGH_ABOVE_VDD - bridge_high:.4f}")
    print(f"top_reset_margin_v = {env.vdd + STRESS_ABOVE_VDD - stress:.4f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        bench.fail(str(error))
