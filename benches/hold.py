"""Bridge and top-plate hold through one up/down calibration pair of the 1r capacitor."""

import os
import sys

sys.path.insert(0, os.getcwd())

from hogbit import bench, measure  # noqa: E402

CAL_BIT = 6
INPUT_CODE = 1015
BRIDGES = ["xcore.lsb_p", "xcore.lsb_n"]
TOP_PLATES = ["xcore.top_p", "xcore.top_n"]
BRIDGE_HIGH_ABOVE_VDD = 0.1


def main():
    env = bench.Environment()
    sequencer = os.path.join(env.root, "build/cosim/hogbit_cosim_1r.so")
    if not os.path.exists(sequencer):
        bench.fail(f"{sequencer} is missing; run make cosim")

    # This sequencer measures only the 1r capacitor, with one pair. The request
    # is taken at the end of frame 0, so frame 0 still converts the input and
    # frames 1 and 2 are the up and down frames.
    cal_start = bench.cal_start_pulse(env.vdd)
    inputs = bench.input_steps([INPUT_CODE], env.vcm_in, env.vref, 0.0)
    stop = 3.02 * bench.FRAME
    saved = ["cal_busy", "lift"] + bench.DAC_P + bench.DAC_N + bench.DATA + BRIDGES + TOP_PLATES
    deck = bench.converter_deck(env, sequencer, stop, inputs, cal_start=cal_start, saved=saved)
    bench.run_deck(env, deck, "hold")
    time, waves = bench.read_waves(env, "waves.txt", saved)

    for when in (bench.READ_UP, bench.READ_DOWN):
        if measure.sample_at(time, waves["lift"], when) < env.vdd / 2:
            bench.fail(f"lift was low at {when:.4g} s in a calibration frame")
    code_up, code_down, measured, expected = bench.calibration_pair(env, time, waves, CAL_BIT)

    # Frame 0 code
    # valid stays low because cal_busy rose during frame 0, but data still
    # carries the code through both calibration frames
    word = 0
    for level in bench.logic_levels(time, waves, bench.DATA, bench.READ_UP, 1.0):
        word = 2 * word + level
    code_converted = word / 4.0

    # Lowest nodes
    conversion = (bench.clock_rise(0, 4), bench.clock_rise(1, 0))
    calibration = (bench.clock_rise(1, 0), bench.clock_rise(3, 0))
    bridges = {name: waves[name] for name in BRIDGES}
    tops = {name: waves[name] for name in TOP_PLATES}
    bridge_low, bridge_node = measure.lowest_in_window(time, bridges, *calibration)
    top_low, top_node = measure.lowest_in_window(time, tops, *calibration)
    conversion_bridge_low, conversion_bridge_node = measure.lowest_in_window(time, bridges, *conversion)
    conversion_top_low, conversion_top_node = measure.lowest_in_window(time, tops, *conversion)

    bridge_high, bridge_high_node = bench.highest_in_window(time, bridges, *calibration)

    print(f"# frame 0 code {code_converted:.2f}")
    print(f"# c_up {code_up:.3f}  c_down {code_down:.3f}  offset {(code_up - code_down) / 2:+.3f} LSB")
    print(f"# 1r weight {measured:.4f} LSB from the pair, {expected:.4f} LSB from the netlist")
    print(f"# lowest in calibration at {bridge_node} and {top_node}")
    print(f"# lowest in conversion at {conversion_bridge_node} and {conversion_top_node}")
    print(f"# highest bridge node in calibration {bridge_high:.4f} V at {bridge_high_node}")
    print(f"bridge_min_v = {bridge_low:.4f}")
    print(f"top_min_v = {top_low:.4f}")
    print(f"weight_error_lsb = {abs(measured - expected):.4f}")
    print(f"conversion_bridge_min_v = {conversion_bridge_low:.4f}")
    print(f"conversion_top_min_v = {conversion_top_low:.4f}")
    print(f"bridge_high_margin_v = {env.vdd + BRIDGE_HIGH_ABOVE_VDD - bridge_high:.4f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        bench.fail(str(error))
