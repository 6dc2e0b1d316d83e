"""Eight-level DC staircase on the whole converter, from power-up, then full-scale input changes and a reset.

The supplies ramp up from 0 V, and the top level is converted twice before
the staircase: in the first frame after rst_n, which valid leaves out, and
in the first frame that valid marks. After the staircase the input
alternates between near zero and near full scale in every frame, rst_n
aborts one conversion at rise 8, and one more conversion follows from the
reset state. Every conversion after the first frame is compared with the
model through its effective input.
"""

import argparse
import os
import sys

sys.path.insert(0, os.getcwd())

from hogbit import bench, measure, model_params, model_run  # noqa: E402

LEVELS = measure.staircase_levels(8, 0.9)
POWER_UP = [LEVELS[-1], LEVELS[-1]]
SWITCHING = [1.3, 1022.6]
ABORTED = 2.4
AFTER_RESET = [1021.7]

# rst_n falls 5 ns after rise 8 of the aborted frame and rises before rise 9,
# so the sequencer's next frame starts at that rise 8
RESET_RISE = 8
RESET_ASSERT = 5e-9
RESET_RELEASE = 30e-9

# The input moves 400 ns into each frame, 212 ns after its sampling instant
CHANGE_AFTER_SAMPLE = 0.4 * bench.FRAME - 3 * bench.CLOCK_PERIOD

# Residue read just before clk starts to fall for the last decision
RESIDUE_READ = 30e-9

TOP_PLATES = ["xcore.top_p", "xcore.top_n"]
BRIDGES = ["xcore.lsb_p", "xcore.lsb_n"]
SWITCH_GATE = "xcore.xsp.gate"
ABOVE_VDD = 0.1


def cycle_time(cycle):
    """Mid-edge of the clock's rise that starts a cycle, counted from time zero."""
    return bench.clock_rise(0, cycle)


def frame_starts():
    """First cycle of each conversion frame, the aborted one included, and the abort cycle."""
    converted = len(POWER_UP) + len(LEVELS) + len(SWITCHING)
    starts = [16 * frame for frame in range(converted + 1)]
    abort = starts[-1] + RESET_RISE
    starts += [abort + 16 * frame for frame in range(len(AFTER_RESET))]
    return starts, abort


def extremes(time, waves, names, windows):
    """Lowest and highest value of several nodes over a list of windows."""
    signals = {name: waves[name] for name in names}
    lows = [measure.lowest_in_window(time, signals, *window)[0] for window in windows]
    highs = [bench.highest_in_window(time, signals, *window)[0] for window in windows]
    return min(lows), max(highs)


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

    # Input schedule
    levels = POWER_UP + LEVELS + SWITCHING + [ABORTED] + AFTER_RESET
    starts, abort = frame_starts()
    samples = [cycle_time(start + 3) for start in starts]
    changes = [sample + CHANGE_AFTER_SAMPLE for sample in samples[:-1]]
    if changes[-1] > cycle_time(starts[-1]):
        bench.fail("an input change falls after the tracking of the conversion it feeds")
    inputs = bench.input_schedule(levels, changes, env.vcm_in, env.vref)
    reset = (cycle_time(abort) + RESET_ASSERT, cycle_time(abort) + RESET_RELEASE)
    stop = cycle_time(starts[-1] + 16) + 0.1 * bench.FRAME

    saved = ["valid", "comp"] + bench.DATA + TOP_PLATES + BRIDGES + [SWITCH_GATE]
    deck = bench.converter_deck(env, sequencer, stop, inputs, saved=saved,
                                comp_delay=options.comp_delay, resets=[reset], power_up=True)
    bench.run_deck(env, deck, "staircase")
    time, waves = bench.read_waves(env, "waves.txt", saved)

    # Codes of the marked conversions, each valid at the rise 0 after its frame.
    # The first frame after each rst_n is left out, and so is the aborted one.
    aborted = len(POWER_UP) + len(LEVELS) + len(SWITCHING)
    marked = starts[1:aborted]
    edges, words = measure.decode_words(time, waves["valid"], [waves[name] for name in bench.DATA])
    if len(words) != len(marked):
        bench.fail(f"valid pulsed {len(words)} times where {len(marked)} conversions are marked")
    for edge, start in zip(edges, marked):
        if not 0 < edge - cycle_time(start + 16) < 10e-9:
            bench.fail(f"valid rose at {edge:.4g} s, not at the end of the frame from cycle {start}")

    # The frame after each rst_n leaves its code on data, unmarked
    unmarked = [bench.data_code(time, waves, cycle_time(starts[index] + 16) + bench.DATA_READ)
                for index in (0, aborted + 1)]
    codes = [word / 4.0 for word in words] + unmarked[1:]
    first_valid, repeated = codes[0], codes[len(LEVELS)]
    staircase_codes = codes[1:len(LEVELS) + 1]
    errors = measure.endpoint_fit_errors(LEVELS, staircase_codes)

    power = measure.average_power(time, {
        "vdd": (env.vdd, waves["i(vdd)"]),
        "vref": (env.vref, waves["i(vref)"]),
        "vcm_top": (env.vcm_top, waves["i(vcm)"]),
    }, (len(POWER_UP) + 1) * bench.FRAME, (len(POWER_UP) + len(LEVELS)) * bench.FRAME)

    # Residue at the last latch, and that latch's decision as comp holds it
    difference = waves["xcore.top_p"] - waves["xcore.top_n"]
    completed = marked + starts[aborted + 1:]
    residues = [measure.sample_at(time, difference, cycle_time(start + 15) + RESIDUE_READ)
                for start in completed]
    dropped = [bench.logic_levels(time, waves, ["comp"], cycle_time(start + 16) - 1e-9, env.vdd)[0]
               for start in completed]

    # The model on the same conversions, with this corner's and seed's parameters
    params, _, _, alpha = model_params.write_parameters(env)
    converted = levels[1:aborted] + levels[aborted + 1:]
    differences = [env.vref * (2 * level / 1024 - 1) for level in converted]
    model_codes = model_run.convert(env.root, env.folder, params, differences, False, seed, "model")
    model_residues, model_dropped = model_run.read_residues(
        os.path.join(env.folder, "model_residues.txt"), len(converted))

    effective = measure.effective_inputs(codes, residues, dropped, alpha, env.vref)
    model_effective = measure.effective_inputs(model_codes, model_residues, model_dropped, alpha, env.vref)
    apart = model_effective - effective
    staircase = slice(1, len(LEVELS) + 1)
    switching = slice(len(LEVELS) + 1, None)

    # Nodes before and after each sampling instant: held from the sampling
    # instant to the end of the frame, or to the reset in the aborted frame.
    # Tracking starts as rst_n is released.
    ends = [cycle_time(start + 16) for start in starts]
    ends[aborted] = reset[0]
    tracking = [(cycle_time(start), sample) for start, sample in zip(starts, samples)]
    tracking[0] = (bench.RESET_RELEASE, samples[0])
    tracking[aborted + 1] = (reset[1], samples[aborted + 1])
    holding = list(zip(samples, ends))
    top_tracking = extremes(time, waves, TOP_PLATES, tracking)
    top_holding = extremes(time, waves, TOP_PLATES, holding)
    bridge_tracking = extremes(time, waves, BRIDGES, tracking)
    bridge_holding = extremes(time, waves, BRIDGES, holding)

    gates = [measure.sample_at(time, waves[SWITCH_GATE], samples[frame])
             for frame in (0, 1, len(LEVELS) + 1)]
    print(f"# power-up: first frame after rst_n {unmarked[0]:7.2f} (unmarked), "
          f"first valid {first_valid:7.2f}, same level later {repeated:7.2f}")
    print(f"# vinp switch gate at the sampling instant {gates[0]:.3f} V (first frame), "
          f"{gates[1]:.3f} V (first valid), {gates[2]:.3f} V (same level later)")
    for index, level in enumerate(converted):
        note = f"  error {errors[index - 1]:+.3f} LSB" if staircase.start <= index < staircase.stop else ""
        print(f"# level {level:7.2f}  code {codes[index]:7.2f}  effective {effective[index]:8.3f}"
              f"  model {model_codes[index]:7.2f} effective {model_effective[index]:8.3f}"
              f"  apart {apart[index]:+.3f}{note}")
    print(f"# top plates while tracking {top_tracking[0]:.3f} to {top_tracking[1]:.3f} V, "
          f"held {top_holding[0]:.3f} to {top_holding[1]:.3f} V")
    print(f"# bridge nodes while tracking {bridge_tracking[0]:.3f} to {bridge_tracking[1]:.3f} V, "
          f"held {bridge_holding[0]:.3f} to {bridge_holding[1]:.3f} V")
    print(f"# alpha {alpha:.5f}")
    print(f"error_lsb = {measure.worst_magnitude(errors):.4f}")
    print(f"power_mw = {power * 1e3:.4f}")
    print(f"agree_lsb = {measure.worst_magnitude(model_codes[staircase] - staircase_codes):.4f}")
    print(f"effective_apart_lsb = {measure.worst_magnitude(apart[staircase]):.4f}")
    print(f"switching_apart_lsb = {measure.worst_magnitude(apart[switching]):.4f}")
    print(f"first_valid_apart_lsb = {abs(first_valid - repeated):.4f}")
    print(f"held_top_min_v = {top_holding[0]:.4f}")
    print(f"held_top_high_margin_v = {env.vdd + ABOVE_VDD - top_holding[1]:.4f}")
    print(f"held_bridge_min_v = {bridge_holding[0]:.4f}")
    print(f"held_bridge_high_margin_v = {env.vdd + ABOVE_VDD - bridge_holding[1]:.4f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        bench.fail(str(error))
