import math
import os
import types

import numpy as np
import pytest

from hogbit import measure, model_params
from hogbit.measure import MeasureError

CASES = os.path.join(os.path.dirname(__file__), "cases")
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
UNIT = 10e-15


def ideal_array(side="p"):
    """(node, node, farads) of one side with round numbers, and a few wiring capacitors."""
    other = "n" if side == "p" else "p"
    capacitors = []
    for bit, units in zip(range(11, 5, -1), [16, 8, 4, 2, 1, 1]):
        capacitors.append((f"top_{side}", f"bp_{side}[{bit}]", units * UNIT))
    for bit, units in zip(range(5, -1, -1), [16, 16, 8, 4, 2, 1]):
        capacitors.append((f"lsb_{side}", f"bp_{side}[{bit}]", units * UNIT))
    capacitors += [
        (f"top_{side}", f"lsb_{side}", 2 * UNIT),
        (f"lift_{side}", f"lsb_{side}", 15 * UNIT),
        (f"top_{side}", "vss", 40e-15),
        ("untied_substrate", f"top_{side}", 5e-15),
        (f"top_{side}", f"top_{other}", 1e-15),
        (f"bp_{other}[3]", f"top_{side}", 0.5e-15),
        (f"lsb_{side}", "vss", 12e-15),
        (f"bp_{side}[9]", f"lsb_{side}", 0.25e-15),
        (f"lsb_{side}", f"bp_{side}[9]", 0.25e-15),
        ("vss", "vss", 99e-15),
    ]
    return capacitors


def test_net_capacitances_sum_per_pair():
    caps, from_other = model_params.net_capacitances(ideal_array("p"), "p")
    assert caps["top_p_bp11"] == pytest.approx(160e-15)
    assert caps["top_p_bp6"] == pytest.approx(10e-15)
    assert caps["top_p_bp0"] == 0
    assert caps["bridge_p_top"] == pytest.approx(20e-15)
    assert caps["bridge_p_bp5"] == pytest.approx(160e-15)
    # Both orders of one pair add up
    assert caps["bridge_p_bp9"] == pytest.approx(0.5e-15)
    assert caps["bridge_p_lift"] == pytest.approx(150e-15)
    # vss, the substrate and the other side's nets count as ground
    assert caps["top_p_ground"] == pytest.approx(46.5e-15)
    assert from_other == pytest.approx(1.5e-15)
    assert caps["bridge_p_ground"] == pytest.approx(12e-15)


def test_net_capacitances_keep_the_sides_apart():
    both = ideal_array("p") + [(a, b, 2 * value) for a, b, value in ideal_array("n")]
    p_side, _ = model_params.net_capacitances(both, "p")
    n_side, _ = model_params.net_capacitances(both, "n")
    assert n_side["top_n_bp11"] == pytest.approx(2 * p_side["top_p_bp11"])
    # The 1 fF between the top plates is ground for each side
    assert p_side["top_p_ground"] == pytest.approx(46.5e-15 + 1e-15 + 1e-15)


def test_net_capacitances_need_a_bridge():
    capacitors = [c for c in ideal_array("p") if {c[0], c[1]} != {"top_p", "lsb_p"}]
    with pytest.raises(MeasureError):
        model_params.net_capacitances(capacitors, "p")


def test_net_capacitances_of_the_extracted_case():
    text = open(os.path.join(CASES, "cdac_extracted.spice")).read()
    elements = measure.subckt_elements(text, "cdac_array", 2e-15, 0.0)
    capacitors = [(a, b, value) for _, a, b, value in elements]
    caps, _ = model_params.net_capacitances(capacitors, "p")
    assert caps["top_p_bp11"] == pytest.approx(measure.between(capacitors, "top_p", "bp_p[11]"))
    assert caps["bridge_p_top"] == pytest.approx(measure.between(capacitors, "top_p", "lsb_p"))


def side_caps(top_ground=60e-15, bridge_ground=14e-15):
    caps, _ = model_params.net_capacitances(ideal_array("p"), "p")
    caps["top_p_ground"], caps["bridge_p_ground"] = top_ground, bridge_ground
    return caps


STEP = {7: 1.5, 0: -1.5}


def test_fit_ground_recovers_known_parasitics():
    truth = side_caps(71e-15, 23e-15)
    top_move, bridge_move = model_params.node_steps(truth, "p", STEP)
    start = side_caps(40e-15, 12e-15)
    top_ground, bridge_ground = model_params.fit_ground(start, "p", STEP, top_move, bridge_move)
    assert top_ground == pytest.approx(71e-15, rel=1e-9)
    assert bridge_ground == pytest.approx(23e-15, rel=1e-9)


def test_fit_ground_on_the_other_side_and_direction():
    caps, _ = model_params.net_capacitances(ideal_array("n"), "n")
    caps["top_n_ground"], caps["bridge_n_ground"] = 55e-15, 9e-15
    step = {7: -1.5, 0: 1.5}
    top_move, bridge_move = model_params.node_steps(caps, "n", step)
    assert top_move < 0 < bridge_move
    assert model_params.fit_ground(caps, "n", step, top_move, bridge_move) == \
        (pytest.approx(55e-15, rel=1e-9), pytest.approx(9e-15, rel=1e-9))


def test_fit_ground_larger_step_means_less_ground():
    caps = side_caps()
    top_move, bridge_move = model_params.node_steps(caps, "p", STEP)
    low, _ = model_params.fit_ground(caps, "p", STEP, top_move * 1.01, bridge_move)
    high, _ = model_params.fit_ground(caps, "p", STEP, top_move * 0.99, bridge_move)
    assert low < 60e-15 < high


def test_fit_ground_refuses_a_swapped_or_missing_step():
    caps = side_caps()
    top_move, bridge_move = model_params.node_steps(caps, "p", STEP)
    with pytest.raises(MeasureError):
        model_params.fit_ground(caps, "p", STEP, -top_move, bridge_move)
    with pytest.raises(MeasureError):
        model_params.fit_ground(caps, "p", STEP, top_move, 0.0)
    # Twice the step needs less than no capacitance to ground
    with pytest.raises(MeasureError):
        model_params.fit_ground(caps, "p", STEP, 2 * top_move, bridge_move)


def test_msb_segment_alpha_of_the_ideal_side():
    caps = side_caps(0.0, 0.0)
    caps["bridge_p_bp9"] = 0.0
    # With no parasitics the whole MSB segment moves the top plate by 32 / (32 + bridge share)
    alpha = model_params.node_steps(caps, "p", {bit: 1.0 for bit in model_params.MSB_BITS})[0]
    bridge_share = 2 * 62 / 64
    assert alpha == pytest.approx(32 / (32 + bridge_share), rel=1e-6)


def test_settling_time_constant_of_an_exponential():
    time = np.linspace(0, 60e-9, 6001)
    error = -3.0 * np.exp(-time / 2e-9)
    assert model_params.settling_time_constant(time, error, 0.0, 50e-9) == pytest.approx(2e-9, rel=1e-3)
    assert model_params.settling_time_constant(time, 2 * error, 0.0, 50e-9) == pytest.approx(2e-9, rel=1e-3)


def test_settling_time_constant_takes_the_slow_tail():
    time = np.linspace(0, 60e-9, 6001)
    error = 2.9 * np.exp(-time / 0.3e-9) + 0.1 * np.exp(-time / 3e-9)
    assert model_params.settling_time_constant(time, error, 0.0, 60e-9) == pytest.approx(3e-9, rel=0.02)


def test_settling_time_constant_needs_a_settled_end():
    time = np.linspace(0, 60e-9, 6001)
    with pytest.raises(MeasureError):
        model_params.settling_time_constant(time, np.exp(-time / 10e-9), 0.0, 50e-9)
    garbled = np.exp(-time / 2e-9)
    garbled[300] = np.nan
    with pytest.raises(MeasureError):
        model_params.settling_time_constant(time, garbled, 0.0, 50e-9)


def test_residual_fraction_keeps_its_sign():
    assert model_params.residual_fraction(0.0, 0.99, 1.0) == pytest.approx(0.01)
    assert model_params.residual_fraction(0.0, -0.99, -1.0) == pytest.approx(0.01)
    assert model_params.residual_fraction(0.0, 1.02, 1.0) == pytest.approx(-0.02)
    with pytest.raises(MeasureError):
        model_params.residual_fraction(0.5, 0.5, 0.5)


def test_crossing_in_each_direction():
    time = np.linspace(0, 10, 11)
    ramp = np.concatenate([np.linspace(0, 1, 6), np.linspace(0.8, 0, 5)])
    assert model_params.crossing(time, ramp, 0.5, 0, rising=True) == pytest.approx(2.5)
    assert model_params.crossing(time, ramp, 0.5, 0, rising=False) == pytest.approx(7.5)
    with pytest.raises(MeasureError):
        model_params.crossing(time, ramp, 0.5, 8, rising=True)


def test_offset_sign_follows_the_model():
    offset_v = model_params.offset_from_flip(2.0)
    assert offset_v == pytest.approx(-2e-3)
    # comp is set above the flip and not below it
    assert 2.1e-3 + offset_v > 0
    assert 1.9e-3 + offset_v < 0


def test_printed_figures_and_missing_ones():
    text = "alpha = 0.84\nnoise stuff\ncomparator_offset_mv = -0.615\nlatch_t_int = nan\n"
    figures = model_params.printed_figures(text)
    assert figures["comparator_offset_mv"] == pytest.approx(-0.615)
    assert model_params.figure(figures, "alpha", "log") == pytest.approx(0.84)
    with pytest.raises(MeasureError):
        model_params.figure(figures, "latch_t_int", "log")
    with pytest.raises(MeasureError):
        model_params.figure(figures, "comparator_noise_v", "log")


def test_mim_values_from_show():
    text = open(os.path.join(CASES, "show_mim.log")).read()
    values = model_params.mim_values(text, ["X0", "X2"])
    assert values == {"X0": pytest.approx(3.44952e-14), "X2": pytest.approx(3.44663e-14)}
    with pytest.raises(MeasureError):
        model_params.mim_values(text, ["X0", "X3"])


def test_mismatch_check():
    elements = [(f"X{index}", "a", "b", 34.4e-15) for index in range(40)]
    nominal = {name: value for name, _, _, value in elements}
    drawn = {name: value * (1 + 0.0012 * np.sin(3 * index))
             for index, (name, value) in enumerate(nominal.items())}
    assert model_params.check_mismatch(elements, nominal, drawn=False) == 0
    assert model_params.check_mismatch(elements, drawn, drawn=True) > 5e-4
    with pytest.raises(MeasureError):
        model_params.check_mismatch(elements, nominal, drawn=True)
    with pytest.raises(MeasureError):
        model_params.check_mismatch(elements, drawn, drawn=False)


def full_parameters():
    return model_params.read_parameter_file(os.path.join(CASES, "model_params_ideal.txt"))


def test_parameter_file_round_trip(tmp_path):
    params = full_parameters()
    path = tmp_path / "params.txt"
    model_params.write_parameter_file(path, params, ["a comment"])
    assert model_params.read_parameter_file(path) == params
    assert open(path).readline() == "# a comment\n"
    assert len(params) == len(model_params.PARAMETER_NAMES) == 67


def test_parameter_file_refuses_missing_unknown_and_garbled(tmp_path):
    path = tmp_path / "params.txt"
    params = full_parameters()
    del params["noise_v"]
    with pytest.raises(MeasureError):
        model_params.write_parameter_file(path, params)
    params = full_parameters()
    params["noise"] = 1.0
    with pytest.raises(MeasureError):
        model_params.write_parameter_file(path, params)
    params = full_parameters()
    params["tau_s"] = math.nan
    with pytest.raises(MeasureError):
        model_params.write_parameter_file(path, params)
    path.write_text("vref 1.5\nvref 1.5\n")
    with pytest.raises(MeasureError):
        model_params.read_parameter_file(path)


def fake_env():
    return types.SimpleNamespace(root=ROOT, header="/made/up/header.spice", netlist="/made/up/cells.spice",
                                 vdd=1.8)


def test_offset_deck_shares_the_search_and_adds_the_latch_run():
    text = model_params.offset_deck(fake_env())
    lines = text.splitlines()
    assert lines[1:3] == [".include /made/up/header.spice", ".include /made/up/cells.spice"]
    search = f".include {ROOT}/benches/offset_search.inc"
    assert search in lines
    # The offset bench includes the same search
    assert "$ROOT/benches/offset_search.inc" in open(os.path.join(ROOT, "benches/offset.sp")).read()
    assert lines.index(search) < lines.index(".control")
    assert "tran 20p 30n" in text and "latch_t_int" in text
    # The latch run stops once an output is below half the supply
    assert lines.index("stop when v(xcomp.arm_p) < 0.9") < lines.index("tran 20p 30n")
    assert "stop when v(xcomp.arm_n) < 0.9" in lines
    # No second comparator ahead of the searched one
    assert "xalpha" not in text


def test_noise_deck_keeps_the_circuit_and_sets_the_band():
    text = model_params.noise_deck(fake_env(), 2.2e8)
    assert "xload pre_p pre_n" in text
    assert "xlatch latch_p latch_n" in text
    assert "noise v(sense) vlatch_p dec 20 100 2.2e+08" in text
    assert text.count(".control") == 1
    assert "poly_noise_ratio" not in text
    # The bench's T_int comparator, alpha fixture and poly resistor stay behind
    for instance in ("xcomp ", "xalpha_array", "xpoly"):
        assert instance not in text


def test_noise_deck_needs_the_bench_only_marker(tmp_path):
    (tmp_path / "benches").mkdir()
    bench = open(os.path.join(ROOT, "benches/noise.sp")).read()
    (tmp_path / "benches/noise.sp").write_text(bench.replace(model_params.NOISE_BENCH_ONLY, "* T_int"))
    env = fake_env()
    env.root = str(tmp_path)
    with pytest.raises(MeasureError):
        model_params.noise_deck(env, 2.2e8)


def test_run_seed_from_signoff_or_the_header(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(".param MC_MM_SWITCH=0\n.option seed=7 \n.temp 27\n")
    env = types.SimpleNamespace(header=str(header))
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    assert model_params.run_seed(env) == 7
    monkeypatch.setenv("SIGNOFF_SEED", "12")
    assert model_params.run_seed(env) == 12
    monkeypatch.setenv("SIGNOFF_SEED", "1x")
    with pytest.raises(MeasureError):
        model_params.run_seed(env)
    monkeypatch.delenv("SIGNOFF_SEED")
    header.write_text(".temp 27\n")
    with pytest.raises(MeasureError):
        model_params.run_seed(env)


def test_parameter_weights_of_the_ideal_side():
    caps = side_caps(0.0, 0.0)
    caps["bridge_p_bp9"] = 0.0
    # 47 LSB units, 15 lift units and the 2-unit bridge: one MSB unit weighs 64 / 2 steps
    weights = model_params.parameter_weights(caps, "p")
    assert weights == pytest.approx([1, 2, 4, 8, 16, 16, 32, 32, 64, 128, 256, 512], rel=1e-9)


def test_parameter_weights_follow_the_bridge_node_and_a_doubled_capacitor():
    caps = side_caps(30e-15, 2 * UNIT)
    caps["bridge_p_bp9"] = 0.0
    caps["top_p_bp11"] *= 2
    weights = model_params.parameter_weights(caps, "p")
    assert weights[6] == pytest.approx(33.0, rel=1e-9)
    assert weights[11] == pytest.approx(33.0 * 32, rel=1e-9)
    assert weights[0] == pytest.approx(1.0, rel=1e-9)


def test_parameter_weights_need_a_bridge():
    caps = side_caps(0.0, 0.0)
    caps["bridge_p_top"] = 0.0
    with pytest.raises(MeasureError):
        model_params.parameter_weights(caps, "p")


def test_core_deck_runs_at_trtol_7_and_shows_every_unit():
    env = fake_env()
    env.vref, env.vcm_in, env.vcm_top, env.reference_ohms = 1.5, 0.75, 0.5, 100.0
    lines = model_params.core_deck(env, ["X0", "X17"], "core.txt").splitlines()
    transient = next(index for index, line in enumerate(lines) if line.startswith("tran "))
    assert lines.index("set xtrtol=7") < transient
    assert lines.index("option klu") < transient
    assert "show c.xcore.xcdac.x17.c1 : capacitance" in lines[transient:]


def test_first_fall_follows_the_clock_ramp():
    points = model_params.first_fall(1.8, 2e-9)
    times = [time for time, _ in points]
    assert times == sorted(times)
    assert points[1] == (pytest.approx(model_params.START_FALL), pytest.approx(0.9))
    assert points[-1] == (pytest.approx(model_params.START_FALL + model_params.LATCH_WINDOW), 0.0)
    # Every point lies on the straight 2 ns edge from 1.8 V to 0
    for time, volts in points:
        edge_start = model_params.START_FALL - 1e-9
        assert volts == pytest.approx(max(0.0, 1.8 * (1 - (time - edge_start) / 2e-9)), abs=1e-12)
    assert times[2] - times[1] == pytest.approx(model_params.LATCH_POINT)


def clock_waves(latch_delay):
    time = np.linspace(0, 400e-9, 400001)
    fall, trial_fall = model_params.START_FALL, model_params.LATCH_FALL
    clock = np.interp(time, [0, fall - 1e-9, fall + 1e-9, model_params.FIRST_TRIAL - 1e-9,
                             model_params.FIRST_TRIAL + 1e-9, trial_fall - 1e-9, trial_fall + 1e-9],
                      [1.8, 1.8, 0, 0, 1.8, 1.8, 0])
    latch_clock = np.interp(time, [0, fall + latch_delay - 50e-12, fall + latch_delay + 50e-12, 1],
                            [0, 0, 1.8, 1.8])
    return time, clock, latch_clock


@pytest.mark.parametrize("delay", [0.47e-9, 1.2e-9])
def test_latch_instant_adds_the_latch_clock_delay(delay):
    time, clock, latch_clock = clock_waves(delay)
    latch = model_params.latch_instant(time, clock, latch_clock, 0.9)
    assert latch == pytest.approx(model_params.LATCH_FALL + delay, abs=1e-12)


def test_latch_instant_refuses_a_late_or_missing_latch_clock():
    time, clock, latch_clock = clock_waves(model_params.LATCH_WINDOW + 0.1e-9)
    with pytest.raises(MeasureError):
        model_params.latch_instant(time, clock, latch_clock, 0.9)
    with pytest.raises(MeasureError):
        model_params.latch_instant(time, clock, np.zeros_like(time), 0.9)
