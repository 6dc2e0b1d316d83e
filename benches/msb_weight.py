"""The 16-unit MSB weight from one up/down calibration pair on the whole converter."""

import os
import sys

sys.path.insert(0, os.getcwd())

from hogbit import bench, measure  # noqa: E402

MSB_BIT = 11
LOWER_BITS = range(MSB_BIT)


def main():
    env = bench.Environment()
    sequencer = os.path.join(env.root, "build/cosim/hogbit_cosim_msb.so")
    if not os.path.exists(sequencer):
        bench.fail(f"{sequencer} is missing; run make cosim")

    # This sequencer measures only the 16-unit capacitor, with one pair. The
    # request is taken at the end of frame 0, so frame 1 is the up frame and
    # frame 2 the down frame; each search is read in the frame's last cycle.
    cal_start = [(0, 0), (200e-9, 0), (202e-9, env.vdd), (400e-9, env.vdd), (402e-9, 0)]
    inputs = bench.input_steps([512], env.vcm_in, env.vref, 0.0)
    stop = 3.05 * bench.FRAME
    saved = ["cal_busy"] + bench.DAC_P + bench.DAC_N
    deck = bench.converter_deck(env, sequencer, stop, inputs, cal_start=cal_start, saved=saved)
    bench.run_deck(env, deck, "msb_weight")
    time, waves = bench.read_waves(env, "waves.txt", saved)

    read_up = 2 * bench.FRAME - 0.3 * bench.CLOCK_PERIOD
    read_down = 3 * bench.FRAME - 0.3 * bench.CLOCK_PERIOD
    if measure.sample_at(time, waves["cal_busy"], read_up) < 0.5:
        bench.fail("the sequencer was not calibrating in the up frame")

    def bits_at(names, when):
        levels = [measure.sample_at(time, waves[name], when) / env.vdd for name in names]
        if any(0.1 < level < 0.9 for level in levels):
            raise measure.MeasureError(f"a DAC bit is between levels at {when:.4g} s")
        # names run from bit 11 down to bit 0
        return [int(level > 0.5) for level in reversed(levels)]

    up_bits = bits_at(bench.DAC_P, read_up)
    down_bits = bits_at(bench.DAC_N, read_down)
    if up_bits[MSB_BIT] != 1 or down_bits[MSB_BIT] != 1:
        bench.fail("the measured capacitor was not switched high in its frame")

    header = open(env.header).read()
    area, bias = measure.kit_mim_parameters(header, os.environ.get("PDK_ROOT", "/opt/pdk"))
    capacitors = measure.subckt_capacitors(open(env.netlist).read(), "cdac_array", area, bias)
    unit = area * (4 + bias * 1e6) ** 2
    weights_p = measure.cdac_weights(capacitors, "p", unit)
    weights_n = measure.cdac_weights(capacitors, "n", unit)

    code_up = measure.search_code(weights_p, up_bits, LOWER_BITS, 0)
    code_down = measure.search_code(weights_n, down_bits, LOWER_BITS, 0)
    measured = measure.calibrated_weight(code_up, code_down)
    expected = (weights_p[MSB_BIT] + weights_n[MSB_BIT]) / 2

    print(f"# c_up {code_up:.3f}  c_down {code_down:.3f}  offset {(code_up - code_down) / 2:+.3f} LSB")
    print(f"weight_lsb = {measured:.4f}")
    print(f"netlist_weight_lsb = {expected:.4f}")
    print(f"error_lsb = {abs(measured - expected):.4f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        bench.fail(str(error))
