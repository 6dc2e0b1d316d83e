"""Whole-converter transient decks for ngspice with the sequencer in d_cosim."""

import os
import subprocess
import sys

import numpy as np

from hogbit import measure
from hogbit.measure import MeasureError, read_wrdata

CLOCK_PERIOD = 62.5e-9
FRAME = 16 * CLOCK_PERIOD
# The reset pulse falls after time zero: the sequencer's flops only see
# an edge, not a level that was low from the start
RESET_RELEASE = 30e-9
CLOCK_DELAY = CLOCK_PERIOD
CLOCK_EDGE = 2e-9

# Sequencer clock to DAC bits and controls. The flow bench's worst
# clock-to-output delay at its slow Liberty corner (ss_n40C_1v60) was 2.667 ns
# before the calibration clock gate and is 2.44 ns with it; the decks keep
# the later figure, which leaves the DAC less time than it has.
CLOCK_TO_OUTPUT = 2.67e-9

BITS = list(range(11, -1, -1))
CONTROLS = ["lift", "comp_en", "drive_en", "convert", "reset_top"]
DAC_P = [f"dac_p{bit}" for bit in BITS]
DAC_N = [f"dac_n{bit}" for bit in BITS]
DATA = [f"data{bit}" for bit in BITS]


class Environment:
    """What signoff hands a command bench, read from the environment."""

    def __init__(self):
        names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD",
                 "SIGNOFF_VREF", "SIGNOFF_VCM_IN", "SIGNOFF_VCM_TOP", "SIGNOFF_CORNER"]
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise MeasureError("not run by signoff: " + ", ".join(missing) + " unset")
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        self.folder = os.environ["SIGNOFF_DIR"]
        self.corner = os.environ["SIGNOFF_CORNER"]
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.vref = float(os.environ["SIGNOFF_VREF"])
        self.vcm_in = float(os.environ["SIGNOFF_VCM_IN"])
        self.vcm_top = float(os.environ["SIGNOFF_VCM_TOP"])
        self.reference_ohms = reference_ohms(os.environ.get("SIGNOFF_REFERENCE_OHMS", "100"))
        self.root = os.getcwd()


def reference_ohms(text):
    """Source resistance of vref and vcm_top, raised with signoff sim ... --at reference_ohms=R."""
    try:
        ohms = float(text)
    except ValueError:
        raise MeasureError(f"reference_ohms: '{text}' is not a number") from None
    if not 0 < ohms < float("inf"):
        raise MeasureError(f"reference_ohms: {text} is not a positive resistance")
    return ohms


def highest_in_window(time, signals, start, stop):
    """Highest value of several waveforms between two times, and the name that reached it."""
    highest, name = measure.lowest_in_window(
        time, {key: -np.asarray(wave, dtype=float) for key, wave in signals.items()}, start, stop)
    return -highest, name


def clock_rise(frame, rise):
    """Time the clock source passes mid-supply at one rise of a frame.

    The first edge, at CLOCK_DELAY, moves the sequencer from cycle 0 to 1, so
    it is rise 1 of frame 0 and rise 0 of frame 0 falls at time zero.
    """
    return CLOCK_DELAY + (16 * frame + rise - 1) * CLOCK_PERIOD + CLOCK_EDGE / 2


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6g} {value:.6g}" for time, value in points) + ")"


def input_steps(levels, vcm, vref, first_change, edge=2e-9):
    """Differential input sources holding one level a frame, stepping mid-conversion."""
    changes = [first_change + index * FRAME for index in range(len(levels) - 1)]
    return input_schedule(levels, changes, vcm, vref, edge)


def input_schedule(levels, changes, vcm, vref, edge=2e-9):
    """Differential input sources: the first level from time zero, each next one from its change time."""
    if len(changes) != len(levels) - 1 or any(b <= a for a, b in zip([0.0] + changes, changes)):
        raise MeasureError("each level after the first needs a later change time")
    positive, negative = [(0.0, 0.0)], [(0.0, 0.0)]
    for index, code in enumerate(levels):
        half = vref * (2.0 * code / 1024.0 - 1.0) / 2.0
        start = 0.0 if index == 0 else changes[index - 1]
        if index:
            positive.append((start, positive[-1][1]))
            negative.append((start, negative[-1][1]))
        positive.append((start + edge, vcm + half))
        negative.append((start + edge, vcm - half))
    return positive[1:], negative[1:]


# hogbit_core's ports in order, with vss on ground
CORE_PORTS = (["vinp", "vinn", "vref", "vcm_top", "clk", "clk_seq", "reset_top", "convert",
               "drive_en", "comp_en", "lift"] + DAC_P + DAC_N + ["comp", "vdd", "0"])


# Power-up: vdd, vref and vcm_top rise from 0 V once rst_n is low, and are
# full 3 ns before rst_n is released
SUPPLY_RAMP = (7e-9, 20e-9)


def supply_lines(env, ramp=None):
    """vdd, and vref and vcm_top through the reference source resistance.

    ramp is a (start, duration) pair: each source then holds 0 V until start
    and rises linearly to its value.
    """
    if ramp is not None and not (ramp[0] > 0 and ramp[1] > 0):
        raise MeasureError("a supply ramp needs a positive start and duration")

    def level(value):
        if ramp is None:
            return f"{value}"
        start, duration = ramp
        return pwl([(0, 0), (start, 0), (start + duration, value)])

    return [
        f"vdd vdd 0 {level(env.vdd)}",
        f"vref vref_source 0 {level(env.vref)}",
        f"rref vref_source vref {env.reference_ohms:g}",
        f"vcm vcm_source 0 {level(env.vcm_top)}",
        f"rcm vcm_source vcm_top {env.reference_ohms:g}",
    ]


def converter_deck(env, sequencer, stop, inputs, cal_start=None, saved=(), output="waves.txt",
                   comp_delay=0.0, resets=(), power_up=False):
    """Deck text: the core with every control from the sequencer through bridges.

    comp_delay holds comp back from the sequencer by that much more than the
    clock, as a slow clock tree or comparator route would. resets lists the
    (assert, release) times of rst_n pulses after the one at the start. With
    power_up the supplies ramp up from 0 V over SUPPLY_RAMP, so the run starts
    with every capacitor empty, and no node is given an initial condition.
    """
    positive, negative = inputs
    vdd = env.vdd
    cal = pwl(cal_start) if cal_start else "0"
    outputs = ["cal_busy_d", "valid_d"] + [f"{name}_d" for name in DATA] + \
        [f"{name}_d" for name in CONTROLS + DAC_N + DAC_P]
    driven = CONTROLS + DAC_N + DAC_P
    probes = ["cal_busy", "valid"] + DATA
    save = " ".join(["i(vdd)", "i(vref)", "i(vcm)"] + [f"v({name})" for name in saved])
    lines = [
        "* Hogbit converter transient",
        f".include {env.header}",
        f".include {env.netlist}",
        f".include {env.root}/spice/comparator.spice",
        f".include {env.root}/spice/hogbit_core.spice",
        "",
        "* Supply, and references through their source resistance",
        *supply_lines(env, SUPPLY_RAMP if power_up else None),
        "",
        "* Clock and input through 100 ohm with 2 ns edges",
        f"vclk clk_source 0 pulse(0 {vdd} {CLOCK_DELAY} {CLOCK_EDGE:.6g} {CLOCK_EDGE:.6g} "
        f"{CLOCK_PERIOD / 2 - CLOCK_EDGE:.6g} {CLOCK_PERIOD})",
        "rclk clk_source clk 100",
        f"vinp_source inp_source 0 {pwl(positive)}",
        f"vinn_source inn_source 0 {pwl(negative)}",
        "rinp inp_source vinp 100",
        "rinn inn_source vinn 100",
        f"vrst rst 0 {reset_source(vdd, resets)}",
        f"vcal cal 0 {cal}",
        "",
        "xcore " + " ".join(CORE_PORTS) + " hogbit_core",
        "",
        "* Sequencer",
        "aclk [cal rst clk_seq] [cal_l rst_l clk_l] to_logic",
        f".model to_logic adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=10p fall_delay=10p)",
        "acomp [comp] [comp_l] comp_to_logic",
        f".model comp_to_logic adc_bridge(in_low={vdd / 2} in_high={vdd / 2} "
        f"rise_delay={10e-12 + comp_delay:.6g} fall_delay={10e-12 + comp_delay:.6g})",
        "aseq [comp_l cal_l rst_l clk_l] [" + " ".join(outputs) + "] sequencer",
        f'.model sequencer d_cosim simulation="{sequencer}" delay={CLOCK_TO_OUTPUT:g}',
        "adrive [" + " ".join(f"{name}_d" for name in driven) + "] [" + " ".join(driven) + "] to_core",
        f".model to_core dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)",
        "aprobe [" + " ".join(f"{name}_d" for name in probes) + "] [" + " ".join(probes) + "] to_probe",
        ".model to_probe dac_bridge(out_low=0 out_high=1 t_rise=100p t_fall=100p)",
        "",
        *([] if power_up else [
            "* The operating point leaves the NAND latch balanced near the bridge threshold",
            "* at the slow corners, so comp starts low",
            ".ic v(comp)=0",
            "",
        ]),
        "* Trapezoidal steps of up to 2 ns let the latch's decision point wander by",
        "* about a millivolt; Gear integration holds it within a few microvolts.",
        "* A 0.1 LSB decision needs reltol 1e-4, and with it device bypass moves",
        "* no residue by more than 0.03 LSB",
        ".option method=gear reltol=1e-4 bypass=1",
        "",
        ".control",
        "set num_threads=1",
        "* ngspice drops trtol from 7 to 1 wherever an XSPICE device sits in the deck,",
        "* which doubles the time points; the block decks all run at 7",
        "set xtrtol=7",
        f"save {save}",
        f"tran 2n {stop:.6g}",
        f"wrdata {output} {save}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def reset_source(vdd, resets=()):
    """rst_n: low from 5 ns to RESET_RELEASE, then low again over each (assert, release) pair."""
    points = [(0, vdd), (5e-9, vdd), (7e-9, 0), (RESET_RELEASE, 0), (RESET_RELEASE + 2e-9, vdd)]
    for low, high in resets:
        if not points[-1][0] < low < high:
            raise MeasureError("rst_n pulses must follow one another")
        points += [(low, vdd), (low + 2e-9, 0), (high, 0), (high + 2e-9, vdd)]
    return pwl(points)


# data is read 10 ns after the rise that ends a frame, once the sequencer's
# outputs have passed their bridges
DATA_READ = 10e-9


def data_code(time, waves, when):
    """Code on data at one instant, in LSB, whether or not valid marks it."""
    word = 0
    for level in logic_levels(time, waves, DATA, when, 1.0):
        word = 2 * word + level
    return word / 4.0


def run_deck(env, text, name):
    """Run a deck in the bench folder; a failed or silent run raises."""
    deck = os.path.join(env.folder, name + ".sp")
    log = os.path.join(env.folder, name + ".log")
    with open(deck, "w") as handle:
        handle.write(text)
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck], cwd=env.folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    text_log = open(log).read()
    if result.returncode != 0:
        raise MeasureError(f"ngspice exited {result.returncode}; see {log}")
    for marker in ("Error", "error:", "simulation(s) aborted", "Timestep too small"):
        if marker in text_log:
            raise MeasureError(f"ngspice reported '{marker}'; see {log}")
    return log


def read_waves(env, output, saved):
    names = ["i(vdd)", "i(vref)", "i(vcm)"] + list(saved)
    return read_wrdata(os.path.join(env.folder, output), names)


def fail(message):
    print(f"bench failed: {message}", file=sys.stderr)
    sys.exit(1)


def logic_levels(time, waves, names, when, high):
    """Logic levels of several waveforms at one instant, in the order named."""
    levels = [measure.sample_at(time, waves[name], when) / high for name in names]
    if any(0.1 < level < 0.9 for level in levels):
        raise MeasureError(f"a bit is between levels at {when:.4g} s")
    return [int(level > 0.5) for level in levels]


# A cal_start pulse inside frame 0: the sequencer takes the request at the
# end of frame 0, so frames 1 and 2 are the up and down frames of the pair.
# Each search is read in the last cycle of its frame.
READ_UP = 2 * FRAME - 0.3 * CLOCK_PERIOD
READ_DOWN = 3 * FRAME - 0.3 * CLOCK_PERIOD


def cal_start_pulse(vdd, frame=0):
    """cal_start pulse inside one conversion frame; the pair follows that frame."""
    shift = frame * FRAME
    return [(0, 0)] + [(shift + time, level) for time, level in
                       ((200e-9, 0), (202e-9, vdd), (400e-9, vdd), (402e-9, 0))]


def pair_bits(time, waves, vdd, cal_bit, read_up, read_down):
    """DAC bits of one up/down pair, bit 0 first, read at the end of each search."""
    if measure.sample_at(time, waves["cal_busy"], read_up) < 0.5:
        raise MeasureError(f"the sequencer was not calibrating at the weight of bit {cal_bit}")

    # DAC names run from bit 11 down to bit 0
    up_bits = logic_levels(time, waves, DAC_P, read_up, vdd)[::-1]
    down_bits = logic_levels(time, waves, DAC_N, read_down, vdd)[::-1]
    if up_bits[cal_bit] != 1 or down_bits[cal_bit] != 1:
        raise MeasureError(f"bit {cal_bit} was not switched high in its frames")
    return up_bits, down_bits


def calibration_pair(env, time, waves, cal_bit, frame=0):
    """One up/down pair on capacitor cal_bit, weighed with the netlist's capacitors.

    frame is the conversion frame that took the cal_start pulse. Returns the
    two search codes, the weight they give and the capacitor's own weight, all
    in LSB-segment units.
    """
    shift = frame * FRAME
    up_bits, down_bits = pair_bits(time, waves, env.vdd, cal_bit, READ_UP + shift, READ_DOWN + shift)

    header = open(env.header).read()
    area, bias = measure.kit_mim_parameters(header, os.environ.get("PDK_ROOT", "/opt/pdk"))
    capacitors = measure.subckt_capacitors(open(env.netlist).read(), "cdac_array", area, bias)
    unit = area * (4 + bias * 1e6) ** 2
    weights_p = measure.cdac_weights(capacitors, "p", unit)
    weights_n = measure.cdac_weights(capacitors, "n", unit)

    code_up = measure.search_code(weights_p, up_bits, range(cal_bit), 0)
    code_down = measure.search_code(weights_n, down_bits, range(cal_bit), 0)
    measured = measure.calibrated_weight(code_up, code_down)
    expected = (weights_p[cal_bit] + weights_n[cal_bit]) / 2
    return code_up, code_down, measured, expected


def calibration_reads(index):
    """Read times of the up and down searches of weight index (0 is 1r)."""
    return READ_UP + 2 * index * FRAME, READ_DOWN + 2 * index * FRAME


def calibration_weights(time, waves, vdd, pairs):
    """Weights and offset from the DAC codes, in the sequencer's own arithmetic.

    Each weight is weighed with the lower weights measured before it; the LSB
    segment counts at its raw values. Returns the rows and the offset.
    """
    raw = [1.0, 2.0, 4.0, 8.0, 16.0, 16.0]
    weights = raw + [0.0] * 6
    rows, offset = [], None
    for index in range(pairs):
        bit = 6 + index
        up_bits, down_bits = pair_bits(time, waves, vdd, bit, *calibration_reads(index))
        code_up = measure.search_code(weights, up_bits, range(bit), 0)
        code_down = measure.search_code(weights, down_bits, range(bit), 0)
        weights[bit] = measure.calibrated_weight(code_up, code_down)
        if index == 0:
            offset = (code_up - code_down) / 2
        rows.append((bit, code_up, code_down, weights[bit]))
    return rows, offset
