"""Parameters of the real-number model from block decks at one corner and seed."""

import math
import os
import re
import resource

import numpy as np

from hogbit import bench, measure
from hogbit.measure import MeasureError

SIDES = ("p", "n")
BITS = range(12)
MSB_BITS = range(6, 12)
TRACKED_BITS = [6, 8, 9, 10, 11]
PARAMETER_FILE = "model_params.txt"

# Core deck timeline, in seconds. The deck starts in reset with one latch
# evaluation, which times the latch clock's gates. The top plates and bridge
# nodes float from RELEASE for one step of two units on each side: the MSB
# unit (bit 7) P up and N down, and the LSB unit (bit 0) P down and N up.
# Tracking starts at TRACK with a full-scale input step that ends as sample
# rises. The unit bits return to their conversion start code at RESTORE,
# while the MSB drivers are off and the bridge nodes held.
START_FALL = 3e-9
START_COMP_EN_END = 8e-9
RELEASE = 12e-9
STEP = 16e-9
TRACK = 24e-9
RESTORE = TRACK + 2e-9
# Tracking lasts three cycles, as from rise 0 to rise 3. At ss_cold a full-scale
# step kicks a top plate to 1.4 V, and top_reset then slews it back for about
# 60 ns before the exponential tail. The hold before the first trial is cut to
# 20 ns from a cycle, since nothing moves in it.
SAMPLE = TRACK + 3 * bench.CLOCK_PERIOD
FIRST_TRIAL = SAMPLE + 20e-9
LATCH_FALL = FIRST_TRIAL + bench.CLOCK_PERIOD / 2
FINAL_READ = FIRST_TRIAL + 92e-9
READ_BEFORE = 0.1e-9
CONTROL_EDGE = 100e-12

# At trtol 7 ngspice crosses the latch clock's first rising edge in one or two steps, which put
# the latch-clock delay up to 0.3 ns short. The clock source carries a breakpoint every
# LATCH_POINT from the middle of its first falling edge to LATCH_WINDOW after it.
LATCH_POINT = 100e-12
LATCH_WINDOW = 1.5e-9

# Settling fit: from the last time the error is above FIT_HIGH of the step
# to the last time it is above FIT_LOW
FIT_HIGH = 1e-2
FIT_LOW = 1e-4

CORE_VECTORS = (
    [f"v(xcore.{net}_{side})" for net in ("top", "lsb") for side in SIDES]
    + [f"v(xcore.bp_{side}{bit})" for side in SIDES for bit in [0] + list(range(6, 12))]
    + ["v(inp_source)", "v(inn_source)", "v(xcore.sample)", "v(xcore.sample_top)",
       "v(xcore.latch_clk)", "v(clk)", "v(drive_en)", "v(reset_top)"]
)

PARAMETER_NAMES = (
    ["vref", "vcm_in", "vcm_top", "temp_k"]
    + [f"top_{side}_bp{bit}" for side in SIDES for bit in BITS]
    + [f"top_{side}_{name}" for side in SIDES for name in ("lift", "ground")]
    + [f"bridge_{side}_top" for side in SIDES]
    + [f"bridge_{side}_bp{bit}" for side in SIDES for bit in BITS]
    + [f"bridge_{side}_{name}" for side in SIDES for name in ("lift", "ground")]
    + ["offset_v", "noise_v", "tau_s", "track_s", "dac_residual"]
)

# Array capacitances

def mim_names(elements):
    return [name for name, _, _, _ in elements if name.lower().startswith("x")]


def mim_values(log_text, names, path="xcore.xcdac"):
    """MIM unit values as ngspice printed them with show, by element name."""
    shown = dict(re.findall(r"device\s+(\S+)\s*\n\s*model\s+\S+\s*\n\s*capacitance\s+(\S+)", log_text))
    values = {}
    for name in names:
        device = f"c.{path}.{name.lower()}.c1"
        if device not in shown:
            raise MeasureError(f"ngspice printed no capacitance for {device}")
        values[name] = measure.spice_number(shown[device])
        if not 0 < values[name] < 1e-12:
            raise MeasureError(f"{device}: {shown[device]} is not a unit capacitance")
    return values


def check_mismatch(elements, values, drawn):
    """With mismatch drawn the units must differ; without, each must equal its nominal value."""
    nominal = {name: value for name, _, _, value in elements if name in values}
    ratios = np.array([values[name] / nominal[name] for name in values])
    if drawn:
        if ratios.std() < 2e-4:
            raise MeasureError(f"MIM units spread by {ratios.std():.2g} with mismatch drawn")
    elif np.max(np.abs(ratios - 1)) > 1e-4:
        raise MeasureError(f"a MIM unit is {np.max(np.abs(ratios - 1)):.2g} off nominal without mismatch")
    return float(ratios.std())


def net_capacitances(capacitors, side):
    """The model's capacitances of one side, summed per net pair from (node, node, farads).

    Capacitance from top_s or lsb_s to a net that the model does not drive on
    this side, the other side's nets included, counts as ground. The second
    result is that share from the other side's nets.
    """
    other = "n" if side == "p" else "p"
    top, bridge = f"top_{side}", f"lsb_{side}"
    driven = {f"bp_{side}[{bit}]": f"bp{bit}" for bit in BITS}
    driven[f"lift_{side}"] = "lift"
    names = {f"top_{side}_{key}": 0.0 for key in list(driven.values()) + ["ground"]}
    names.update({f"bridge_{side}_{key}": 0.0 for key in list(driven.values()) + ["top", "ground"]})
    from_other = 0.0
    for first, second, value in capacitors:
        first, second = first.lower(), second.lower()
        if first == second:
            continue
        for node, prefix in ((top, "top"), (bridge, "bridge")):
            if node not in (first, second):
                continue
            far = second if first == node else first
            if {first, second} == {top, bridge}:
                if prefix == "bridge":
                    names[f"bridge_{side}_top"] += value
            elif far in driven:
                names[f"{prefix}_{side}_{driven[far]}"] += value
            else:
                names[f"{prefix}_{side}_ground"] += value
                if far.endswith(f"_{other}") or f"_{other}[" in far:
                    from_other += value
    if names[f"bridge_{side}_top"] <= 0:
        raise MeasureError(f"no capacitance between {top} and {bridge}")
    return names, from_other


# Charge equations of one side

def _side_terms(caps, side):
    driven_top = sum(caps[f"top_{side}_bp{bit}"] for bit in BITS) + caps[f"top_{side}_lift"]
    driven_bridge = sum(caps[f"bridge_{side}_bp{bit}"] for bit in BITS) + caps[f"bridge_{side}_lift"]
    return driven_top, driven_bridge, caps[f"bridge_{side}_top"]


def node_steps(caps, side, plate_volts):
    """Top-plate and bridge-node moves for the given plate moves ({bit: volts}), from the charge equations."""
    driven_top, driven_bridge, coupling = _side_terms(caps, side)
    top_total = driven_top + coupling + caps[f"top_{side}_ground"]
    bridge_total = driven_bridge + coupling + caps[f"bridge_{side}_ground"]
    on_top = sum(caps[f"top_{side}_bp{bit}"] * volts for bit, volts in plate_volts.items())
    on_bridge = sum(caps[f"bridge_{side}_bp{bit}"] * volts for bit, volts in plate_volts.items())
    determinant = top_total * bridge_total - coupling ** 2
    return ((bridge_total * on_top + coupling * on_bridge) / determinant,
            (top_total * on_bridge + coupling * on_top) / determinant)


def parameter_weights(caps, side):
    """The twelve bit weights of one side in LSB-segment steps, from the charge equations."""
    if not caps[f"bridge_{side}_top"] > 0:
        raise MeasureError(f"side {side}: no bridge capacitance")
    moves = [node_steps(caps, side, {bit: 1.0})[0] for bit in BITS]
    return measure.in_lsb_steps(moves)


def fit_ground(caps, side, plate_volts, top_move, bridge_move):
    """Top-plate and bridge-node ground capacitances that reproduce one measured step.

    With the plates moved by plate_volts ({bit: volts}) and the top plate and
    bridge node seen to move by top_move and bridge_move, each node's charge
    equation gives its total capacitance directly.
    """
    if abs(top_move) < 1e-4 or abs(bridge_move) < 1e-4:
        raise MeasureError(f"side {side}: the step moved the nodes by {top_move:.3g} and {bridge_move:.3g} V")
    driven_top, driven_bridge, coupling = _side_terms(caps, side)
    on_top = sum(caps[f"top_{side}_bp{bit}"] * volts for bit, volts in plate_volts.items())
    on_bridge = sum(caps[f"bridge_{side}_bp{bit}"] * volts for bit, volts in plate_volts.items())
    top_ground = (on_top + coupling * bridge_move) / top_move - driven_top - coupling
    bridge_ground = (on_bridge + coupling * top_move) / bridge_move - driven_bridge - coupling
    if top_ground <= 0 or bridge_ground <= 0:
        raise MeasureError(f"side {side}: fitted ground of {top_ground:.3g} F and {bridge_ground:.3g} F")
    return top_ground, bridge_ground


# Waveform measurements

def crossing(time, signal, level, start, rising):
    """First time after start that a signal crosses level in one direction."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    after = time >= start
    times, values = time[after], signal[after] - level
    if rising:
        found = np.nonzero((values[:-1] < 0) & (values[1:] >= 0))[0]
    else:
        found = np.nonzero((values[:-1] > 0) & (values[1:] <= 0))[0]
    if found.size == 0:
        raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level:g} after {start:.4g} s")
    index = found[0]
    return float(times[index] - values[index] * (times[index + 1] - times[index])
                 / (values[index + 1] - values[index]))


def settling_time_constant(time, error, start, stop):
    """Time constant of an error decaying between FIT_HIGH and FIT_LOW of its value at start."""
    time = np.asarray(time, dtype=float)
    error = np.abs(np.asarray(error, dtype=float))
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 3:
        raise MeasureError("too few points to fit the settling")
    step = float(np.interp(start, time, error))
    times, values = time[inside], error[inside]
    if not np.all(np.isfinite(values)):
        raise MeasureError("the settling error is not a number")
    if values[-1] > FIT_LOW * step:
        raise MeasureError(f"the error is still {values[-1] / step:.2g} of its step at {stop:.4g} s")

    def last_above(share):
        above = np.nonzero(values > share * step)[0]
        if above.size == 0:
            raise MeasureError("the error starts below the fit range")
        index = above[-1]
        # Between the last point above and the next one, in the logarithm
        low, high = np.log(values[index + 1]), np.log(values[index])
        fraction = (high - np.log(share * step)) / (high - low)
        return times[index] + fraction * (times[index + 1] - times[index])

    return float((last_above(FIT_LOW) - last_above(FIT_HIGH)) / math.log(FIT_HIGH / FIT_LOW))


def residual_fraction(before, at_latch, final):
    """Share of a step still unsettled at the latch, signed: negative for an overshoot."""
    step = final - before
    if step == 0:
        raise MeasureError("the DAC step is zero")
    return (final - at_latch) / step


# Decks

def first_fall(vdd, edge):
    """Clock points of the first falling edge, every LATCH_POINT from its middle over the latch window."""
    points = [(START_FALL - edge / 2, vdd)]
    for index in range(round(LATCH_WINDOW / LATCH_POINT) + 1):
        offset = index * LATCH_POINT
        points.append((START_FALL + offset, vdd * max(0.0, 0.5 - offset / edge)))
    return points


def core_deck(env, mim, output):
    """Deck text: the core with its controls from sources and one sequencer flop.

    The first trial's bits and drive_en come from an XSPICE flop on clk_seq
    with the sequencer's clock-to-output delay, so the DAC step starts where
    the logic would start it. comp_en stays low in that trial, as in the dac
    deck, so no kickback from the latch lands in the settled value.
    """
    vdd, vref, vcm_in = env.vdd, env.vref, env.vcm_in
    edge = bench.CLOCK_EDGE

    def steps(start, *changes):
        points, level = [(0.0, start)], start
        for when in changes:
            points += [(when, level), (when + CONTROL_EDGE, 1 - level)]
            level = 1 - level
        return bench.pwl([(time, vdd * value) for time, value in points])

    # Start codes of a conversion: P MSB low and LSB 23, N the complement
    start_p = {bit: 0 for bit in MSB_BITS}
    start_p.update({5: 1, 4: 0, 3: 0, 2: 1, 1: 1, 0: 1})
    sources = {f"dac_{side}{bit}": f"{vdd * (start_p[bit] if side == 'p' else 1 - start_p[bit]):g}"
               for side in SIDES for bit in BITS}
    sources["dac_p7"] = steps(0, STEP, RESTORE)
    sources["dac_n7"] = steps(1, STEP, RESTORE)

    # First trial: P takes bit 11 and the LSB park code 8, N the complement
    flop = {"dac_p11": "q", "dac_n11": "qbar", "dac_p5": "qbar", "dac_n5": "q", "dac_p3": "q",
            "dac_n3": "qbar", "dac_p2": "qbar", "dac_n2": "q", "dac_p1": "qbar", "dac_n1": "q"}
    gated = {"drive_en": "drive_d", "dac_p0": "p0_d", "dac_n0": "n0_d"}
    for name in list(flop) + list(gated):
        sources.pop(name, None)

    clock = [(0, vdd)] + first_fall(vdd, edge) + [
        (FIRST_TRIAL - edge / 2, 0), (FIRST_TRIAL + edge / 2, vdd),
        (LATCH_FALL - edge / 2, vdd), (LATCH_FALL + edge / 2, 0)]
    low, high = vcm_in - vref / 2, vcm_in + vref / 2
    half = vdd / 2
    lines = [
        "* Hogbit core: array parasitics, sampling and first-trial settling",
        f".include {env.header}",
        f".include {env.netlist}",
        f".include {env.root}/spice/comparator.spice",
        f".include {env.root}/spice/hogbit_core.spice",
        "",
        "* Supply, references and input through their source resistance",
        *bench.supply_lines(env),
        f"vinp_source inp_source 0 {bench.pwl([(0, low), (TRACK - edge, low), (TRACK, high)])}",
        f"vinn_source inn_source 0 {bench.pwl([(0, high), (TRACK - edge, high), (TRACK, low)])}",
        "rinp inp_source vinp 100",
        "rinn inn_source vinn 100",
        "",
        "* Clock: one latch evaluation in reset, then rise 4 and fall 4",
        f"vclk clk_source 0 {bench.pwl(clock)}",
        "rclk clk_source clk 100",
        "",
        "* Controls up to the first trial",
        "vreset_top reset_top 0 " + steps(1, RELEASE, TRACK, SAMPLE),
        f"vconvert convert 0 {vdd}",
        "vlift lift 0 0",
        f"vcomp_en comp_en 0 {bench.pwl([(0, vdd), (START_COMP_EN_END, vdd), (START_COMP_EN_END + CONTROL_EDGE, 0)])}",
        "vdrive_early drive_early 0 " + steps(1, TRACK),
        "vp0_early p0_early 0 " + steps(1, STEP, RESTORE),
        "vn0_early n0_early 0 " + steps(0, STEP, RESTORE),
        "varm arm 0 " + steps(0, FIRST_TRIAL - 10e-9),
    ]
    lines += [f"v{name} {name} 0 {value}" for name, value in sources.items()]
    lines += [
        "",
        "* Sequencer flop for the first trial",
        "ato_logic [clk_seq arm drive_early p0_early n0_early] [clock_d arm_d drive_early_d p0_early_d n0_early_d] to_logic",
        f".model to_logic adc_bridge(in_low={half:g} in_high={half:g} rise_delay=1p fall_delay=1p)",
        "aflop arm_d clock_d null null q qbar trial_flop",
        f".model trial_flop d_dff(clk_delay={bench.CLOCK_TO_OUTPUT:g} set_delay=1p reset_delay=1p ic=0)",
        "adrive [drive_early_d q] drive_d or_gate",
        "an0 [n0_early_d q] n0_d or_gate",
        ".model or_gate d_or(rise_delay=1p fall_delay=1p)",
        "ap0 [p0_early_d qbar] p0_d and_gate",
        ".model and_gate d_and(rise_delay=1p fall_delay=1p)",
        "ato_core [" + " ".join(list(flop.values()) + list(gated.values())) + "] ["
        + " ".join(list(flop) + list(gated)) + "] to_core",
        f".model to_core dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)",
        "",
        "xcore " + " ".join(bench.CORE_PORTS) + " hogbit_core",
        "",
        ".control",
        "set num_threads=1",
        "* ngspice drops trtol to 1 beside the XSPICE flop, so it is set back to 7 as in the",
        "* converter decks. KLU only replaces the Sparse solver.",
        "set xtrtol=7",
        "option klu",
        "save " + " ".join(CORE_VECTORS),
        f"tran 2n {FINAL_READ + 1e-9:.6g}",
        f"wrdata {output} " + " ".join(CORE_VECTORS),
    ]
    lines += [f"show c.xcore.xcdac.{name.lower()}.c1 : capacitance" for name in mim]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def latch_instant(time, clock, latch_clock, half):
    """The first trial's latch instant: its clock fall plus the latch-clock delay of the first evaluation."""
    start_fall = crossing(time, clock, half, 0.0, rising=False)
    latch_rise = crossing(time, latch_clock, half, 0.0, rising=True)
    if latch_rise > START_FALL + LATCH_WINDOW:
        raise MeasureError(f"the latch clock rose at {latch_rise:.4g} s, after its finely stepped window")
    trial_fall = crossing(time, clock, half, FIRST_TRIAL + bench.CLOCK_PERIOD / 4, rising=False)
    return trial_fall + latch_rise - start_fall


def read_core(env, time, waves):
    """Unit steps, settling, track time and DAC residual from the core deck's waveforms."""
    def at(name, when):
        return float(np.interp(when, time, waves[f"v({name})"]))

    results = {}
    before, after = STEP - READ_BEFORE, TRACK - READ_BEFORE
    for side in SIDES:
        volts = {bit: at(f"xcore.bp_{side}{bit}", after) - at(f"xcore.bp_{side}{bit}", before) for bit in (7, 0)}
        if min(abs(value) for value in volts.values()) < env.vref / 2:
            raise MeasureError(f"side {side}: the unit plates moved only {volts[7]:.3g} and {volts[0]:.3g} V")
        results[f"step_{side}"] = (volts, at(f"xcore.top_{side}", after) - at(f"xcore.top_{side}", before),
                                   at(f"xcore.lsb_{side}", after) - at(f"xcore.lsb_{side}", before))

    # Sampling: every MSB plate pair against the input, less the top plates' own error.
    # The fit ends as reset_top falls, ahead of the switches' charge injection. Bit 7
    # is left out, since the unit step left its plates where the input takes them.
    half = env.vdd / 2
    sample_on = crossing(time, waves["v(xcore.sample)"], half, TRACK - READ_BEFORE, rising=True)
    reset_off = crossing(time, waves["v(reset_top)"], half, SAMPLE - READ_BEFORE, rising=False)
    sampled = crossing(time, waves["v(xcore.sample_top)"], half, SAMPLE - READ_BEFORE, rising=False)
    top_difference = waves["v(xcore.top_p)"] - waves["v(xcore.top_n)"]
    input_difference = waves["v(inp_source)"] - waves["v(inn_source)"]
    taus = {}
    for bit in TRACKED_BITS:
        error = (waves[f"v(xcore.bp_p{bit})"] - waves[f"v(xcore.bp_n{bit})"]
                 - top_difference - input_difference)
        taus[bit] = settling_time_constant(time, error, sample_on, reset_off)
    results["tau_by_bit"] = taus
    results["track_s"] = sampled - sample_on
    results["sampled_error_v"] = max(
        abs(float(np.interp(reset_off, time, waves[f"v(xcore.bp_p{bit})"] - waves[f"v(xcore.bp_n{bit})"]
                            - top_difference - input_difference))) for bit in TRACKED_BITS)

    latch = latch_instant(time, waves["v(clk)"], waves["v(xcore.latch_clk)"], half)
    difference = top_difference
    before = float(np.interp(FIRST_TRIAL, time, difference))
    at_latch = float(np.interp(latch, time, difference))
    final = float(np.interp(FINAL_READ, time, difference))
    results["dac_residual"] = residual_fraction(before, at_latch, final)
    results["dac_step_v"] = final - before
    results["latch_after_edge_s"] = latch - FIRST_TRIAL
    return results


def _deck_parts(path, root):
    lines = open(path).read().replace("$ROOT", root).splitlines()
    if not lines or not any(line.strip().lower() == ".endc" for line in lines):
        raise MeasureError(f"{path} has no control section")
    return lines


def offset_deck(env):
    """The offset bench's search, then one more evaluation at the threshold it found.

    That run times the latch's integration phase for the noise estimate, with
    the comparator balanced at its own threshold. Without the bench's own
    alpha fixture the comparator takes the bench's mismatch draw.
    """
    search = os.path.join(env.root, "benches/offset_search.inc")
    if not os.path.exists(search):
        raise MeasureError(f"{search} is missing")
    lines = [
        "* Hogbit comparator offset and latch integration time",
        f".include {env.header}",
        f".include {env.netlist}",
        f".include {env.root}/spice/comparator.spice",
        f".include {search}",
        "",
        ".control",
        "* Integration time of the latch at the threshold just found",
        "let input = ($low + $high)/4",
        "let input_n = -input",
        "alter vtop_p dc = $&input",
        "alter vtop_n dc = $&input_n",
        "save v(latch_clk) v(xcomp.arm_p) v(xcomp.arm_n)",
        "* The evaluation lasts until the clock rises again near 33 ns; 30 ns leaves room for the",
        "* slowest draw at ss_cold, whose outputs had not left vdd 5 ns after the latch clock.",
        "* The run stops once an output is below half the supply, where their mean is well past",
        "* the 100 mV drop that ends the integration.",
        f"stop when v(xcomp.arm_p) < {env.vdd / 2:g}",
        f"stop when v(xcomp.arm_n) < {env.vdd / 2:g}",
        "tran 20p 30n",
        "delete all",
        "let arm_cm = (v(xcomp.arm_p) + v(xcomp.arm_n))/2",
        f"meas tran t_clock when v(latch_clk)={env.vdd / 2:g} rise=1",
        f"meas tran t_fall when arm_cm={env.vdd - 0.1:g} fall=1",
        "let latch_t_int = t_fall - t_clock",
        "echo \"latch_t_int = $&latch_t_int\"",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# First line of the noise bench's parts that only the bench uses: the comparator that times T_int,
# the attenuation fixture and the poly resistor check
NOISE_BENCH_ONLY = "* Whole comparator at a balanced input, for T_int"


def noise_deck(env, band):
    """The noise bench's preamplifier and latch circuits with its .noise runs, the latch band given.

    The bench's own T_int, alpha and poly resistor parts are left out. They follow
    the preamplifier and latch in the bench, so those keep their mismatch draws.
    """
    path = os.path.join(env.root, "benches/noise.sp")
    lines = _deck_parts(path, env.root)
    start = next(index for index, line in enumerate(lines) if line.strip().lower() == ".control")
    if NOISE_BENCH_ONLY not in lines[:start]:
        raise MeasureError(f"{path} has no line '{NOISE_BENCH_ONLY}'")
    start = lines.index(NOISE_BENCH_ONLY)
    control = [
        ".control",
        "set num_threads=1",
        "op",
        "let common_mode = (v(pre_p) + v(pre_n))/2",
        "set common_mode = $&common_mode",
        "ac lin 1 1k 1k",
        "let preamp_gain = mag(v(pre_p) - v(pre_n))/mag(v(top_p) - v(top_n))",
        "set preamp_gain = $&preamp_gain",
        "noise v(pre_p, pre_n) vtop_p dec 20 100 100g",
        "set preamp_out = $&onoise_total",
        "alter vlatch_p dc = $common_mode",
        "alter vlatch_n dc = $common_mode",
        f"noise v(sense) vlatch_p dec 20 100 {band:.6g}",
        "set latch_noise = $&inoise_total",
        "let preamp_noise = $preamp_out/$preamp_gain",
        "let comparator_noise_v = sqrt(preamp_noise^2 + ($latch_noise/$preamp_gain)^2)",
        "echo \"preamp_gain = $preamp_gain\"",
        "echo \"comparator_noise_v = $&comparator_noise_v\"",
        ".endc",
        ".end",
    ]
    body = lines[:start]
    return "\n".join([body[0], f".include {env.header}", f".include {env.netlist}"] + body[1:] + control) + "\n"


def printed_figures(text):
    """Figures that a deck echoed as 'name = number'; a name printed twice keeps its last value."""
    figures = {}
    for name, value in re.findall(r"^\s*(\w+)\s*=\s*(\S+)\s*$", text, flags=re.MULTILINE):
        try:
            figures[name] = float(value)
        except ValueError:
            continue
    return figures


def offset_from_flip(flip_mv):
    """The model's offset_v from the input difference, in mV, at which comp turns to 1.

    The model sets comp when (top_p - top_n) + offset_v is positive, so a
    comparator that flips at +2 mV has offset_v = -2 mV.
    """
    return -flip_mv * 1e-3


def figure(figures, name, log):
    if name not in figures or not math.isfinite(figures[name]):
        raise MeasureError(f"no finite {name} in {log}")
    return figures[name]


# Parameter file

def write_parameter_file(path, params, comments=()):
    missing = [name for name in PARAMETER_NAMES if name not in params]
    extra = [name for name in params if name not in PARAMETER_NAMES]
    if missing or extra:
        raise MeasureError(f"parameters missing {missing} or unknown {extra}")
    bad = [name for name in PARAMETER_NAMES if not math.isfinite(params[name])]
    if bad:
        raise MeasureError(f"parameters not finite: {', '.join(bad)}")
    with open(path, "w") as handle:
        for comment in comments:
            handle.write(f"# {comment}\n")
        for name in PARAMETER_NAMES:
            handle.write(f"{name} {params[name]:.10g}\n")


def read_parameter_file(path):
    params = {}
    for number, line in enumerate(open(path), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if len(words) != 2 or words[0] in params:
            raise MeasureError(f"{path}:{number}: expected one new name and a value")
        params[words[0]] = float(words[1])
    missing = [name for name in PARAMETER_NAMES if name not in params]
    if missing:
        raise MeasureError(f"{path}: missing {', '.join(missing)}")
    return params


# Whole measurement

def run_seed(env):
    """The mismatch seed of this run: signoff's for a sample, else the header's own."""
    text = os.environ.get("SIGNOFF_SEED") or ""
    if not text:
        found = re.search(r"^\.option\s+seed\s*=\s*(\S+)", open(env.header).read(), flags=re.MULTILINE)
        text = found.group(1) if found else ""
    if not text.isdigit():
        raise MeasureError(f"the run's seed '{text}' is not a whole number")
    return int(text)


def _children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def measure_parameters(env):
    """Run the block decks and return the parameters and comment lines for the file."""
    cpu = [_children_cpu()]
    if not os.environ.get("SIGNOFF_TEMP"):
        raise MeasureError("not run by signoff: SIGNOFF_TEMP unset")
    seed = run_seed(env)
    header = open(env.header).read()
    netlist = open(env.netlist).read()
    switch = re.search(r"\.param\s+MC_MM_SWITCH\s*=\s*(\d)", header)
    if not switch:
        raise MeasureError("the header does not set MC_MM_SWITCH")
    area, bias = measure.kit_mim_parameters(header, os.environ.get("PDK_ROOT", "/opt/pdk"))
    elements = measure.subckt_elements(netlist, "cdac_array", area, bias)
    mim = mim_names(elements)

    # Core: MIM draws, unit steps, sampling and the first trial
    bench.run_deck(env, core_deck(env, mim, "core.txt"), "model_core")
    cpu.append(_children_cpu())
    log = open(os.path.join(env.folder, "model_core.log")).read()
    values = mim_values(log, mim)
    spread = check_mismatch(elements, values, switch.group(1) == "1")
    capacitors = [(a, b, values.get(name, value)) for name, a, b, value in elements]
    time, waves = measure.read_wrdata(os.path.join(env.folder, "core.txt"), CORE_VECTORS)
    core = read_core(env, time, waves)

    params = {"vref": env.vref, "vcm_in": env.vcm_in, "vcm_top": env.vcm_top,
              "temp_k": float(os.environ["SIGNOFF_TEMP"]) + 273.15}
    comments = [f"corner {env.corner}, seed {seed}, MIM spread {spread * 100:.3f} %"]
    alphas = []
    for side in SIDES:
        caps, from_other = net_capacitances(capacitors, side)
        own_top, own_bridge = caps[f"top_{side}_ground"], caps[f"bridge_{side}_ground"]
        caps[f"top_{side}_ground"], caps[f"bridge_{side}_ground"] = fit_ground(caps, side, *core[f"step_{side}"])
        params.update(caps)
        alpha = node_steps(caps, side, {bit: 1.0 for bit in MSB_BITS})[0]
        alphas.append(alpha)
        comments.append(
            f"side {side}: alpha {alpha:.5f}, top ground {caps[f'top_{side}_ground'] * 1e15:.2f} fF "
            f"({own_top * 1e15:.2f} fF in the array, {from_other * 1e15:.3f} fF of it to side "
            f"{'n' if side == 'p' else 'p'}), bridge ground {caps[f'bridge_{side}_ground'] * 1e15:.2f} fF "
            f"({own_bridge * 1e15:.2f} fF in the array)")
    taus = core["tau_by_bit"]
    params["tau_s"] = max(taus.values())
    params["track_s"] = core["track_s"]
    params["dac_residual"] = core["dac_residual"]
    comments.append("tau by bit: " + ", ".join(f"{bit} {tau * 1e9:.3f} ns" for bit, tau in taus.items()))
    comments.append(f"sampled input error {core['sampled_error_v'] / (2 * env.vref / 1024):.4f} LSB")
    comments.append(f"first trial step {core['dac_step_v']:.4f} V, latch {core['latch_after_edge_s'] * 1e9:.2f} ns "
                    f"after the clock edge")

    # Comparator offset, then noise over the latch's own band
    offset_log = bench.run_deck(env, offset_deck(env), "model_offset")
    cpu.append(_children_cpu())
    figures = printed_figures(open(offset_log).read())
    params["offset_v"] = offset_from_flip(figure(figures, "comparator_offset_mv", offset_log))
    t_int = figure(figures, "latch_t_int", offset_log)
    if not 0 < t_int < 20e-9:
        raise MeasureError(f"latch integration time {t_int:.3g} s")
    noise_log = bench.run_deck(env, noise_deck(env, 1 / (2 * t_int)), "model_noise")
    params["noise_v"] = figure(printed_figures(open(noise_log).read()), "comparator_noise_v", noise_log)
    cpu.append(_children_cpu())
    comments.append(f"latch integration {t_int * 1e9:.3f} ns")
    comments.append("ngspice CPU: " + ", ".join(f"{name} {end - start:.1f} s" for name, start, end in
                                                 zip(("core", "offset", "noise"), cpu, cpu[1:])))
    return params, comments, sum(alphas) / len(alphas)


def write_parameters(env, path=None):
    """Measure and write the parameter file in the bench folder; returns its path and alpha."""
    params, comments, alpha = measure_parameters(env)
    path = path or os.path.join(env.folder, PARAMETER_FILE)
    write_parameter_file(path, params, comments)
    return path, params, comments, alpha
