"""Measurements on converter transients: codes, linearity, power, CDAC weights."""

import math
import re

import numpy as np

LSB_VOLTS = 3.0 / 1024


class MeasureError(ValueError):
    """Raised when an input can't give a trustworthy figure."""


def read_wrdata(path, names):
    """Read an ngspice wrdata file holding one time column before each vector."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: can't read wrdata table ({error})") from error
    if table.shape[1] != 2 * len(names):
        raise MeasureError(
            f"{path}: expected {2 * len(names)} columns for {len(names)} vectors, found {table.shape[1]}")
    if table.shape[0] < 2:
        raise MeasureError(f"{path}: fewer than two time points")
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time is not monotonic")
    return time, {name: table[:, 2 * index + 1] for index, name in enumerate(names)}


def rising_edges(time, signal, threshold):
    """Times where a signal crosses the threshold upward, linearly interpolated."""
    above = signal > threshold
    starts = np.nonzero(~above[:-1] & above[1:])[0]
    edges = []
    for index in starts:
        t0, t1 = time[index], time[index + 1]
        v0, v1 = signal[index], signal[index + 1]
        edges.append(t0 + (threshold - v0) * (t1 - t0) / (v1 - v0))
    return np.array(edges)


def lowest_in_window(time, signals, start, stop):
    """Lowest value of several waveforms between two times, and the name that reached it.

    signals maps a name to a waveform on the time grid. The window's ends are
    interpolated, so a dip that is still falling at a boundary counts.
    """
    time = np.asarray(time, dtype=float)
    if not signals:
        raise MeasureError("no waveforms to search")
    if not start < stop:
        raise MeasureError("the window is empty")
    if start < time[0] or stop > time[-1]:
        raise MeasureError("the window lies outside the run")
    inside = (time > start) & (time < stop)
    lowest, where = math.inf, None
    for name, signal in signals.items():
        signal = np.asarray(signal, dtype=float)
        if signal.shape != time.shape:
            raise MeasureError(f"{name}: {signal.size} points against {time.size} times")
        values = np.concatenate((np.interp([start, stop], time, signal), signal[inside]))
        if not np.all(np.isfinite(values)):
            raise MeasureError(f"{name}: a value is not a number")
        if values.min() < lowest:
            lowest, where = float(values.min()), name
    return lowest, where


def largest_device_voltage(time, nodes, devices, windows):
    """Largest gate-source, gate-drain or drain-source voltage over several windows.

    nodes maps a net to its waveform, devices maps a device to its (drain,
    gate, source) nets, and windows lists (start, stop) pairs. Returns the
    voltage, the device and the terminal pair that reached it.
    """
    time = np.asarray(time, dtype=float)
    if not devices:
        raise MeasureError("no devices to check")
    if not windows:
        raise MeasureError("no windows to search")
    across = {}
    for device, terminals in devices.items():
        if len(terminals) != 3:
            raise MeasureError(f"{device}: {len(terminals)} terminals, not drain, gate and source")
        waves = []
        for net in terminals:
            if net not in nodes:
                raise MeasureError(f"{device}: no waveform for {net}")
            wave = np.asarray(nodes[net], dtype=float)
            if wave.shape != time.shape:
                raise MeasureError(f"{net}: {wave.size} points against {time.size} times")
            waves.append(wave)
        drain, gate, source = waves
        across[(device, "gate-source")] = -np.abs(gate - source)
        across[(device, "gate-drain")] = -np.abs(gate - drain)
        across[(device, "drain-source")] = -np.abs(drain - source)
    largest, where = -math.inf, None
    for start, stop in windows:
        lowest, key = lowest_in_window(time, across, start, stop)
        if -lowest > largest:
            largest, where = -lowest, key
    return largest, where[0], where[1]


def sample_at(time, signal, when):
    """Signal values at the given times (linear interpolation)."""
    return np.interp(when, time, signal)


def decode_words(time, valid, bits, high=1.0, delay=5e-9):
    """Words read from bit waveforms a short delay after each rising edge of valid.

    bits is a list of waveforms, most significant first, swinging 0 to high.
    Every bit must sit near a rail at the read instant.
    """
    if not bits:
        raise MeasureError("no bit waveforms")
    edges = rising_edges(time, valid, high / 2)
    words = []
    for edge in edges:
        when = edge + delay
        if when > time[-1]:
            raise MeasureError("a valid pulse came too close to the end of the run to read")
        word = 0
        for bit in bits:
            level = sample_at(time, bit, when) / high
            if 0.1 < level < 0.9:
                raise MeasureError(f"bit at {level * high:.3g} V at {when:.4g} s is not a logic level")
            word = 2 * word + int(level >= 0.5)
        words.append(word)
    return edges, words


def staircase_levels(count=8, span=0.9, full_scale=1024):
    """Input codes of an evenly spread staircase over the given share of full scale."""
    if count < 2:
        raise MeasureError("a staircase needs at least two levels")
    low = full_scale * (1 - span) / 2
    high = full_scale - low
    return [low + (high - low) * k / (count - 1) for k in range(count)]


def endpoint_fit_errors(levels, codes):
    """Code errors in LSB after the straight line through the first and last points."""
    if len(levels) != len(codes):
        raise MeasureError(f"{len(levels)} levels against {len(codes)} codes")
    if len(levels) < 3:
        raise MeasureError("an endpoint fit needs at least three points")
    levels = np.asarray(levels, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if not np.all(np.isfinite(codes)):
        raise MeasureError("a code is not a number")
    span = levels[-1] - levels[0]
    if span == 0:
        raise MeasureError("the first and last levels are equal")
    gain = (codes[-1] - codes[0]) / span
    if gain <= 0:
        raise MeasureError(f"codes do not rise with the input (gain {gain:.3g})")
    fitted = codes[0] + gain * (levels - levels[0])
    return (codes - fitted) / gain


def effective_inputs(codes, residues, dropped, alpha, vref):
    """Each conversion's input in codes, from its code and the residue at its last latch.

    residues are top_p - top_n at the last latch in volts, and dropped is that
    latch's comp (1 when top_p is above top_n, so the last trial bit was
    dropped and its level was the code plus one). The residue is referred to
    the input through alpha: one code moves the top-plate difference by
    alpha x 2 vref / 1024.
    """
    codes = np.asarray(codes, dtype=float)
    residues = np.asarray(residues, dtype=float)
    dropped = np.asarray(dropped)
    if not codes.size or codes.shape != residues.shape or codes.shape != dropped.shape:
        raise MeasureError(f"{codes.size} codes, {residues.size} residues and {dropped.size} decisions")
    if not (np.all(np.isfinite(codes)) and np.all(np.isfinite(residues))):
        raise MeasureError("a code or residue is not a number")
    if not np.all((dropped == 0) | (dropped == 1)):
        raise MeasureError("a decision is neither 0 nor 1")
    if not (0 < alpha <= 1 and vref > 0):
        raise MeasureError(f"alpha {alpha} or vref {vref} is out of range")
    step = alpha * 2 * vref / 1024
    return codes + dropped - residues / step


def worst_magnitude(values):
    """Largest magnitude in a list, whatever its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasureError("no values")
    return float(np.max(np.abs(values)))


def average_power(time, supplies, start, stop):
    """Mean power drawn from sources between two times.

    supplies maps a name to (volts, branch current); ngspice gives a source's
    branch current as positive into its plus node, so power drawn is -V*I.
    """
    if not start < stop:
        raise MeasureError("power window is empty")
    if start < time[0] or stop > time[-1]:
        raise MeasureError("power window lies outside the run")
    inside = (time >= start) & (time <= stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    total = 0.0
    for name, (volts, current) in supplies.items():
        drawn = -volts * np.interp(grid, time, current)
        if not np.all(np.isfinite(drawn)):
            raise MeasureError(f"{name}: current is not a number")
        total += np.trapezoid(drawn, grid)
    return total / (stop - start)


def kit_mim_parameters(header_text, pdk_root):
    """Area capacitance and width bias of cap_mim_m3_1 at the header's corner."""
    match = re.search(r"parameters_cap_(\w+)\.spice", header_text)
    if not match:
        raise MeasureError("the header names no capacitor corner")
    path = f"{pdk_root}/sky130A/libs.tech/combined/continuous/parameters_cap_{match.group(1)}.spice"
    try:
        text = open(path).read()
    except OSError as error:
        raise MeasureError(f"can't read {path}") from error
    values = {}
    for name in ("sw_cap_mim_ca", "sw_cap_mim_dw"):
        found = re.search(name + r"\s*=\s*\{([-+0-9.eE]+)\+corner_factor\*([-+0-9.eE]+)\}", text)
        if not found:
            raise MeasureError(f"{path}: no {name}")
        values[name] = float(found.group(1)) + float(found.group(2))
    return values["sw_cap_mim_ca"], values["sw_cap_mim_dw"]


_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}


def spice_number(text):
    """A SPICE number such as 30f, 4 or 2.5e-15."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)", text.strip("'"))
    if not match:
        raise MeasureError(f"not a number: {text}")
    value = float(match.group(1))
    suffix = match.group(2).lower()
    if suffix.startswith("meg"):
        return value * 1e6
    if suffix:
        if suffix[0] not in _SCALE:
            raise MeasureError(f"unknown scale in {text}")
        value *= _SCALE[suffix[0]]
    return value


def subckt_elements(netlist_text, name, mim_area, mim_bias):
    """Two-terminal capacitors of one subcircuit: (element, node, node, farads) tuples.

    Reads the schematic (MIM units and plain capacitors) and Magic's extraction
    alike: its MIM instances and its wiring capacitors (Cw...). A MIM's value
    is its nominal one. Resistors and other elements are skipped.
    """
    lines = []
    inside = False
    for raw in netlist_text.splitlines():
        line = raw.strip()
        if line.startswith("+") and inside and lines:
            lines[-1] += " " + line[1:]
            continue
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == name
            continue
        if words[0].lower().startswith(".ends"):
            inside = False
            continue
        if inside:
            lines.append(line)
    if not lines:
        raise MeasureError(f"no subcircuit {name} in the netlist")
    elements = []
    for line in lines:
        words = line.split()
        element = words[0].lower()
        if element.startswith("x") and "cap_mim_m3_1" in line.lower():
            if len(words) < 4:
                raise MeasureError(f"MIM without two nodes: {line}")
            parameters = dict(re.findall(r"(\w+)\s*=\s*(\S+)", line.lower()))
            if "w" not in parameters or "l" not in parameters:
                raise MeasureError(f"MIM without w and l: {line}")
            width = spice_number(parameters["w"])
            length = spice_number(parameters["l"])
            copies = spice_number(parameters.get("m", "1")) * spice_number(parameters.get("mf", "1"))
            value = copies * mim_area * (width + mim_bias * 1e6) * (length + mim_bias * 1e6)
            elements.append((words[0], words[1], words[2], value))
        elif element.startswith("c"):
            value_words = [word for word in words[3:] if "=" not in word]
            if len(words) < 4 or not value_words:
                raise MeasureError(f"capacitor without a value: {line}")
            copies = 1.0
            found = re.search(r"\bm\s*=\s*(\S+)", line.lower())
            if found:
                copies = spice_number(found.group(1))
            elements.append((words[0], words[1], words[2], copies * spice_number(value_words[0])))
    if not elements:
        raise MeasureError(f"subcircuit {name} has no capacitors")
    return elements


def subckt_capacitors(netlist_text, name, mim_area, mim_bias):
    """Two-terminal capacitances of one subcircuit: (node, node, farads) triples."""
    return [(a, b, value) for _, a, b, value in subckt_elements(netlist_text, name, mim_area, mim_bias)]


def between(capacitors, first, second):
    """All capacitance between two nets, in whichever order the netlist names them."""
    return math.fsum(c for a, b, c in capacitors if {a, b} == {first, second} and first != second)


def cdac_weights(capacitors, side, unit):
    """Weights of the twelve bits of one side, in LSB-segment units.

    For the charge system of the top plate T and the bridge node B, a bottom
    plate j moves T as much as a capacitance C_Tj * C_BB / C_TB + C_Bj on B,
    where C_Tj and C_Bj are all capacitance from its net to T and to B, C_TB
    all capacitance between T and B, and C_BB all capacitance at B. The top
    plate's own load cancels from this ratio. Extracted wiring counts as it
    comes: coupling of an LSB plate into T weighs C_BB / C_TB, about 32 times
    its value on B.
    """
    top, bridge = f"top_{side}", f"lsb_{side}"
    coupling = between(capacitors, top, bridge)
    bridge_total = math.fsum(c for a, b, c in capacitors if bridge in (a, b) and a != b)
    if coupling <= 0:
        raise MeasureError(f"no bridge capacitor between {top} and {bridge}")
    weights = []
    for bit in range(12):
        plate = f"bp_{side}[{bit}]"
        on_top, on_bridge = between(capacitors, top, plate), between(capacitors, bridge, plate)
        own = on_top if bit >= 6 else on_bridge
        if own <= 0:
            raise MeasureError(f"no capacitor from {plate} to {top if bit >= 6 else bridge}")
        weights.append((on_top * bridge_total / coupling + on_bridge) / unit)
    return weights


def in_lsb_steps(weights):
    """Weights rescaled so that the six LSB-segment bits sum to their raw 47 steps.

    The sequencer counts the LSB segment at 1, 2, 4, 8, 16 and 16, so a
    calibrated MSB weight comes out in that segment's own steps.
    """
    if len(weights) != 12:
        raise MeasureError(f"{len(weights)} weights, not 12")
    segment = math.fsum(weights[:6])
    if not segment > 0:
        raise MeasureError("the LSB segment has no capacitance")
    return [weight * 47.0 / segment for weight in weights]


def search_code(weights, final_bits, bits_searched, kept_level):
    """Sum of the weights of searched bits that the search left at kept_level."""
    if len(final_bits) != len(weights):
        raise MeasureError("bit count differs from weight count")
    return sum(weights[bit] for bit in bits_searched if final_bits[bit] == kept_level)


def calibrated_weight(code_up, code_down):
    """Weight from one up/down pair; each search code is the floor of its residue."""
    return (code_up + code_down + 1.0) / 2.0


def mean(values):
    if not len(values):
        raise MeasureError("no values")
    return math.fsum(values) / len(values)
