"""SNDR of the real-number model with its parameters from this corner's block decks."""

import os
import resource
import sys

sys.path.insert(0, os.getcwd())

from hogbit import bench, measure, model_params, model_run, spectrum  # noqa: E402


def main():
    env = bench.Environment()
    seed = model_params.run_seed(env)

    path, params, comments, alpha = model_params.write_parameters(env)

    # 0 dBFS: plus and minus vref differential at the peaks
    inputs = spectrum.sine_record(env.vref)
    reset = model_run.convert(env.root, env.folder, path, inputs, False, seed, "reset")
    calibrated = model_run.convert(env.root, env.folder, path, inputs, True, seed, "calibrated")
    sndr_reset = spectrum.sndr_db(reset)
    sndr_calibrated = spectrum.sndr_db(calibrated)

    for comment in comments:
        print(f"# {comment}")
    for name in model_params.PARAMETER_NAMES:
        if not name.startswith(("top_", "bridge_")):
            print(f"# {name} {params[name]:.6g}")
    weights = model_run.read_weights(os.path.join(env.folder, "calibrated_weights.txt"))
    print("# calibrated " + ", ".join(f"{name} {value:g}" for name, value in weights.items()))
    print(f"# sndr_reset_db {sndr_reset:.3f}")
    used = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# cpu_s {sum(usage.ru_utime + usage.ru_stime for usage in used):.1f}")
    print(f"sndr_db = {sndr_calibrated:.4f}")
    print(f"gain_db = {sndr_calibrated - sndr_reset:.4f}")
    print(f"alpha = {alpha:.5f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        bench.fail(str(error))
