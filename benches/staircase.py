"""Eight-level DC staircase on the whole converter, one conversion a level."""

import argparse
import os
import sys

sys.path.insert(0, os.getcwd())

from hogbit import bench, measure, model_params, model_run  # noqa: E402

LEVELS = measure.staircase_levels(8, 0.9)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--comp-delay", type=float, default=0.0,
                        help="extra delay of comp into the sequencer, in seconds")
    options = parser.parse_args()
    env = bench.Environment()
    seed = model_params.run_seed(env)
    sequencer = os.path.join(env.root, "build/cosim/hogbit_cosim.so")
    if not os.path.exists(sequencer):
        bench.fail(f"{sequencer} is missing; run make cosim")

    # The input moves 400 ns into each conversion, well after its sampling instant
    first_change = bench.FRAME * 0.4
    inputs = bench.input_steps(LEVELS, env.vcm_in, env.vref, first_change)
    conversions = len(LEVELS)
    stop = (conversions + 0.1) * bench.FRAME
    saved = ["valid"] + bench.DATA
    deck = bench.converter_deck(env, sequencer, stop, inputs, saved=saved,
                                comp_delay=options.comp_delay)
    bench.run_deck(env, deck, "staircase")
    time, waves = bench.read_waves(env, "waves.txt", saved)

    edges, words = measure.decode_words(time, waves["valid"], [waves[name] for name in bench.DATA])
    if len(words) != conversions:
        bench.fail(f"valid pulsed {len(words)} times in {conversions} conversions")
    codes = [word / 4.0 for word in words]
    errors = measure.endpoint_fit_errors(LEVELS, codes)

    power = measure.average_power(time, {
        "vdd": (env.vdd, waves["i(vdd)"]),
        "vref": (env.vref, waves["i(vref)"]),
        "vcm_top": (env.vcm_top, waves["i(vcm)"]),
    }, bench.FRAME, conversions * bench.FRAME)

    # The model on the same levels with the parameters of this corner and seed
    params, _, _, _ = model_params.write_parameters(env)
    differences = [env.vref * (2 * level / 1024 - 1) for level in LEVELS]
    model_codes = model_run.convert(env.root, env.folder, params, differences, False, seed, "model")

    for level, code, error, model_code in zip(LEVELS, codes, errors, model_codes):
        print(f"# level {level:7.2f}  code {code:8.2f}  error {error:+.3f} LSB  model {model_code:8.2f}")
    print(f"error_lsb = {measure.worst_magnitude(errors):.4f}")
    print(f"power_mw = {power * 1e3:.4f}")
    print(f"agree_lsb = {measure.worst_magnitude(model_codes - codes):.4f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        bench.fail(str(error))
