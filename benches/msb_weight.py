"""The 16-unit MSB weight from one up/down calibration pair on the whole converter."""

import os
import sys

sys.path.insert(0, os.getcwd())

from hogbit import bench, measure  # noqa: E402

MSB_BIT = 11


def main():
    env = bench.Environment()
    sequencer = os.path.join(env.root, "build/cosim/hogbit_cosim_msb.so")
    if not os.path.exists(sequencer):
        bench.fail(f"{sequencer} is missing; run make cosim")

    # This sequencer measures only the 16-unit capacitor, with one pair
    cal_start = bench.cal_start_pulse(env.vdd)
    inputs = bench.input_steps([512], env.vcm_in, env.vref, 0.0)
    stop = 3.05 * bench.FRAME
    saved = ["cal_busy"] + bench.DAC_P + bench.DAC_N
    deck = bench.converter_deck(env, sequencer, stop, inputs, cal_start=cal_start, saved=saved)
    bench.run_deck(env, deck, "msb_weight")
    time, waves = bench.read_waves(env, "waves.txt", saved)

    code_up, code_down, measured, expected = bench.calibration_pair(env, time, waves, MSB_BIT)

    print(f"# c_up {code_up:.3f}  c_down {code_down:.3f}  offset {(code_up - code_down) / 2:+.3f} LSB")
    print(f"weight_lsb = {measured:.4f}")
    print(f"netlist_weight_lsb = {expected:.4f}")
    print(f"error_lsb = {abs(measured - expected):.4f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        bench.fail(str(error))
