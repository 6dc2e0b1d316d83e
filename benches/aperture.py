"""A full-scale input step at the sampling instant on the whole converter."""

import os
import sys

sys.path.insert(0, os.getcwd())

from hogbit import bench, measure  # noqa: E402

HELD_CODE = 900
STEP_CODE = 100
RELEASE = "xcore.sample_top"
MSB_PLATES = [f"xcore.bp_{side}{bit}" for side in "pn" for bit in range(11, 5, -1)]
TOP_PLATES = ["xcore.top_p", "xcore.top_n"]
STEP_TOLERANCE = 50e-12
# The input returns to the held level after frame 0's first trial, well before frame 1 samples
RETURN = 0.4 * bench.FRAME


def top_release(env, time, sample_top, frame):
    """When the top plates open after rise 3 of a frame, taken at mid-supply on sample_top."""
    earliest, latest = bench.clock_rise(frame, 3), bench.clock_rise(frame, 4)
    falls = measure.rising_edges(time, -sample_top, -env.vdd / 2)
    inside = [when for when in falls if earliest < when < latest]
    if len(inside) != 1:
        raise measure.MeasureError(
            f"sample_top fell {len(inside)} times between rise 3 and rise 4 of frame {frame}")
    return inside[0]


def main():
    env = bench.Environment()
    sequencer = os.path.join(env.root, "build/cosim/hogbit_cosim.so")
    if not os.path.exists(sequencer):
        bench.fail(f"{sequencer} is missing; run make cosim")

    # Release time
    # The top plates open some gate delays after rise 3. That lag changes with the
    # corner and can differ by about 0.1 ns between frames of one run, so we run the
    # steady input up to frame 0's release first. The second run follows it point for
    # point until the step, which then starts on the release and not partly ahead of it.
    steady = bench.input_steps([HELD_CODE], env.vcm_in, env.vref, 0.0)
    deck = bench.converter_deck(env, sequencer, bench.clock_rise(0, 4), steady,
                                saved=[RELEASE], output="timing.txt")
    bench.run_deck(env, deck, "aperture_timing")
    time, waves = bench.read_waves(env, "timing.txt", [RELEASE])
    step_start = top_release(env, time, waves[RELEASE], 0)

    # Two conversions: frame 0 stepped at its release, frame 1 holding the same
    # level throughout, so its code is the one that frame 0 should give
    inputs = bench.input_schedule([HELD_CODE, STEP_CODE, HELD_CODE], [step_start, RETURN],
                                  env.vcm_in, env.vref)
    stop = 2.05 * bench.FRAME
    saved = ["valid"] + bench.DATA + [RELEASE] + MSB_PLATES + TOP_PLATES
    deck = bench.converter_deck(env, sequencer, stop, inputs, saved=saved)
    bench.run_deck(env, deck, "aperture")
    time, waves = bench.read_waves(env, "waves.txt", saved)

    release = top_release(env, time, waves[RELEASE], 0)
    if abs(release - step_start) > STEP_TOLERANCE:
        bench.fail(f"the step started {(step_start - release) * 1e12:+.0f} ps from the release "
                   "of frame 0, so it does not test the sampling instant")

    # Frame 0 is the first after rst_n, so valid leaves it out, but data carries
    # its code. The run starts from the operating point at full supply, where
    # the boost capacitors are already charged, so frame 0 samples as any other.
    _, words = measure.decode_words(time, waves["valid"], [waves[name] for name in bench.DATA])
    if len(words) != 1:
        bench.fail(f"valid pulsed {len(words)} times in 2 conversions, the first unmarked")
    code_stepped = bench.data_code(time, waves, bench.clock_rise(1, 0) + bench.DATA_READ)
    code_held = words[0] / 4.0

    window = (release, bench.clock_rise(0, 4))
    bottom, bottom_node = measure.lowest_in_window(
        time, {name: waves[name] for name in MSB_PLATES}, *window)
    top, top_node = measure.lowest_in_window(
        time, {name: waves[name] for name in TOP_PLATES}, *window)

    print(f"# frame 0 (stepped) {code_stepped:.2f}  frame 1 (held) {code_held:.2f}")

    # Equal codes can still hide a shift of the held charge, so we also compare
    # the top plates just before the last decision of each frame
    if code_stepped == code_held:
        before_last = [bench.clock_rise(frame, 15) + 0.4 * bench.CLOCK_PERIOD for frame in (0, 1)]
        residues = [measure.sample_at(time, waves["xcore.top_p"] - waves["xcore.top_n"], when)
                    for when in before_last]
        print(f"# top-plate difference before the last decision {residues[0] * 1e3:+.2f} mV "
              f"in frame 0 (stepped), {residues[1] * 1e3:+.2f} mV in frame 1 (held)")

    lag = release - bench.clock_rise(0, 3)
    print(f"# top plates open {lag * 1e12:.0f} ps after rise 3, step starts "
          f"{(step_start - release) * 1e12:+.1f} ps from it")
    print(f"# lowest MSB bottom plate {bottom_node}, lowest top plate {top_node}")
    print(f"error_lsb = {abs(code_stepped - code_held):.4f}")
    print(f"bottom_min_v = {bottom:.4f}")
    print(f"top_min_v = {top:.4f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        bench.fail(str(error))
