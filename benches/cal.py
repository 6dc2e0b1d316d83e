"""Full foreground calibration on the whole converter, one pair a weight, then mid-scale."""

import argparse
import os
import sys

sys.path.insert(0, os.getcwd())

from hogbit import bench, measure, model_params, model_run  # noqa: E402

# Six pairs in frames 1 to 12, then the normaliser's eight divisions (256
# cycles) run through frames 13 to 28 while the conversions stay invalid.
# Frames 29 and 30 give the first two calibrated codes.
FRAMES = 31
MODEL_RUNNER = "build/model/hogbit_run_1r"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--pairs", type=int, default=6,
                        help="weights to measure; 1 stops after the 1r pair and its offset")
    options = parser.parse_args()
    if not 1 <= options.pairs <= 6:
        bench.fail("--pairs must be 1 to 6")
    env = bench.Environment()
    sequencer = os.path.join(env.root, "build/cosim/hogbit_cosim_1r.so")
    if not os.path.exists(sequencer):
        bench.fail(f"{sequencer} is missing; run make cosim")

    whole = options.pairs == 6
    frames = FRAMES if whole else 1 + 2 * options.pairs
    stop = (frames + 0.05) * bench.FRAME
    inputs = bench.input_steps([512], env.vcm_in, env.vref, 0.0)
    saved = ["cal_busy", "valid"] + bench.DATA + bench.DAC_P + bench.DAC_N
    deck = bench.converter_deck(env, sequencer, stop, inputs,
                                cal_start=bench.cal_start_pulse(env.vdd), saved=saved)
    bench.run_deck(env, deck, "cal")
    time, waves = bench.read_waves(env, "waves.txt", saved)

    rows, offset = bench.calibration_weights(time, waves, env.vdd, options.pairs)

    # The same calibration in the model, with this corner's and seed's parameters,
    # then a mid-scale conversion
    path, params, _, _ = model_params.write_parameters(env)
    model_codes = model_run.convert(env.root, env.folder, path, [0.0, 0.0], True,
                                    model_params.run_seed(env), "model", runner=MODEL_RUNNER)
    model = model_run.read_weights(os.path.join(env.folder, "model_weights.txt"))
    missing = [name for name in [f"weight{bit}" for bit in range(6, 12)] + ["offset"] if name not in model]
    if missing:
        bench.fail("the model wrote no " + ", ".join(missing))

    # Netlist weights from the capacitances that ngspice drew for this run
    netlist_p = model_params.parameter_weights(params, "p")
    netlist_n = model_params.parameter_weights(params, "n")

    # Only the weights' ratios matter once the normaliser scales them to 1024,
    # so each error compares the two sets after that scaling
    netlist = {bit: (netlist_p[bit] + netlist_n[bit]) / 2 for bit in range(6, 12)}
    measured_scale = 1024 / sum(weight for _, _, _, weight in rows)
    netlist_scale = 1024 / sum(netlist[bit] for bit, _, _, _ in rows)
    print("# bit  c_up     c_down   weight   netlist  model   (LSB-segment steps)")
    for bit, code_up, code_down, weight in rows:
        modelled = model[f"weight{bit}"]
        print(f"# {bit:3d}  {code_up:7.3f}  {code_down:7.3f}  {weight:7.3f}  {netlist[bit]:7.3f}  {modelled:7.3f}")
        print(f"weight{bit}_lsb = {weight:.4f}")
        if whole:
            error = weight * measured_scale - netlist[bit] * netlist_scale
            print(f"weight{bit}_error_lsb = {error:.4f}")
            print(f"weight{bit}_model_lsb = {modelled:.4f}")
    # A calibration step is half a conversion step, so the converter's own offset is half of it
    print(f"offset_steps = {offset:.4f}")
    print(f"offset_mv = {offset / 2 * measure.LSB_VOLTS * 1e3:.4f}")
    print(f"model_offset_steps = {model['offset']:.4f}")
    if not whole:
        return

    edges, words = measure.decode_words(time, waves["valid"], [waves[name] for name in bench.DATA])
    busy_end = bench.FRAME * 13
    calibrated = [word / 4.0 for edge, word in zip(edges, words)
                  if edge > busy_end and measure.sample_at(time, waves["cal_busy"], edge - 1e-9) < 0.5]
    if not calibrated:
        bench.fail("no valid conversion after the calibration ended")
    midscale = calibrated[0]
    print(f"# calibrated codes at mid-scale: {', '.join(f'{code:.2f}' for code in calibrated)}")
    print(f"midscale_code = {midscale:.2f}")
    print(f"midscale_error_lsb = {abs(midscale - 512):.2f}")
    print(f"model_midscale_code = {model_codes[-1]:.2f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        bench.fail(str(error))
