"""Readers of the OpenROAD flow's logs and of our own timing and power reports."""

import json
import math
import re

from hogbit.measure import MeasureError

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def _last_count(text, pattern, what):
    found = re.findall(pattern, text)
    if not found:
        raise MeasureError(f"no {what} in the report")
    return int(found[-1])


def route_violations(log):
    """Routing DRC violations left after the detailed router's last iteration."""
    return _last_count(log, r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", "detailed-route violation count")


def antenna_violations(log):
    """Nets that break the antenna rule in the final check after routing."""
    return _last_count(log, r"\[INFO ANT-0002\] Found (\d+) net violations\.", "antenna check")


def timing_figures(report):
    """Worst setup and hold slack and each port's clock-to-output time, in ns.

    The report is what flow/sta.tcl prints in timing mode. Every line it reads
    must parse, and setup, hold and at least one port must be there.
    """
    slack = {}
    outputs = {}
    for line in report.splitlines():
        words = line.split()
        if not words or words[0] not in ("setup_slack", "hold_slack", "clock_to_output"):
            continue
        name, values = words[0], words[1:]
        expected = 2 if name == "clock_to_output" else 1
        if len(values) != expected or not re.fullmatch(NUMBER, values[-1]):
            raise MeasureError(f"unreadable line in the timing report: '{line.strip()}'")
        value = float(values[-1])
        if not math.isfinite(value) or abs(value) > 1e6:
            raise MeasureError(f"'{line.strip()}': no constrained path behind this figure")
        key = values[0] if name == "clock_to_output" else name
        table = outputs if name == "clock_to_output" else slack
        if key in table:
            raise MeasureError(f"'{key}' appears twice in the timing report")
        table[key] = value
    for name in ("setup_slack", "hold_slack"):
        if name not in slack:
            raise MeasureError(f"no {name} in the timing report")
    if not outputs:
        raise MeasureError("no clock_to_output lines in the timing report")
    return slack["setup_slack"], slack["hold_slack"], outputs


def worst_slack(setup, hold):
    return min(setup, hold)


def worst_output(outputs):
    """The port with the longest clock-to-output time, and that time."""
    if not outputs:
        raise MeasureError("no output times to compare")
    port = max(outputs, key=lambda name: outputs[name])
    return port, outputs[port]


def total_power_mw(report):
    """Total power from OpenSTA's report_power, in mW."""
    found = re.findall(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s", report, re.M)
    if len(found) != 1:
        raise MeasureError("expected exactly one Total row in the power report")
    internal, switching, leakage, total = (float(value) for value in found[0])
    if total <= 0 or abs(internal + switching + leakage - total) > 0.02 * total:
        raise MeasureError("the power report's Total row does not add up")
    return total * 1e3


def annotated_pins(report):
    """Ports and pins whose activity came from the VCD, and all of them."""
    found = re.findall(r"^vcd_annotated (\d+) (\d+)\s*$", report, re.M)
    if len(found) != 1:
        raise MeasureError("no vcd_annotated line in the power report")
    annotated, total = (int(value) for value in found[0])
    if total == 0 or annotated > total:
        raise MeasureError(f"vcd_annotated {annotated} {total} cannot be right")
    return annotated, total


def design_size(metrics_text):
    """Standard cell count and core area in um2 from the flow's final metrics (6_report.json)."""
    try:
        metrics = json.loads(metrics_text)
        cells = metrics["finish__design__instance__count__stdcell"]
        area = metrics["finish__design__core__area"]
    except (ValueError, KeyError, TypeError) as error:
        raise MeasureError(f"final metrics unreadable: {error}") from None
    if not isinstance(cells, int) or not isinstance(area, (int, float)) or cells <= 0 or area <= 0:
        raise MeasureError("final metrics hold no cell count or core area")
    return cells, float(area)


# Register activity from the logic bench's VCD

TIME_UNITS = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}


def _header_field(tokens, index, keyword):
    """Tokens between a header keyword and its $end, and the index after that $end."""
    try:
        end = tokens.index("$end", index)
    except ValueError:
        raise MeasureError(f"VCD: {keyword} has no $end") from None
    return tokens[index + 1:end], end + 1


def vcd_bit_activity(text, scope):
    """Toggles and time high of every bit of the variables in one scope of a VCD.

    scope is a path such as "logic_tb/model/sequencer"; variables in scopes
    below it are left out. Returns a dict from (variable, bit) to (toggles,
    seconds high), and the seconds from the first time stamp to the last.
    """
    tokens = text.split()
    wanted = scope.split("/")
    path, unit, variables = [], None, {}
    index = 0
    while True:
        if index >= len(tokens):
            raise MeasureError("VCD: no $enddefinitions")
        keyword = tokens[index]
        if keyword == "$enddefinitions":
            index = _header_field(tokens, index, keyword)[1]
            break
        if not keyword.startswith("$"):
            raise MeasureError(f"VCD: unexpected '{keyword}' in the header")
        fields, index = _header_field(tokens, index, keyword)
        if keyword == "$timescale":
            match = re.fullmatch(r"(1|10|100)\s*(s|ms|us|ns|ps|fs)", "".join(fields))
            if not match:
                raise MeasureError(f"VCD: unreadable timescale '{' '.join(fields)}'")
            unit = int(match.group(1)) * TIME_UNITS[match.group(2)]
        elif keyword == "$scope":
            if len(fields) != 2:
                raise MeasureError("VCD: unreadable $scope")
            path.append(fields[1])
        elif keyword == "$upscope":
            if not path:
                raise MeasureError("VCD: $upscope outside any scope")
            path.pop()
        elif keyword == "$var" and path == wanted:
            if len(fields) not in (4, 5) or not fields[1].isdigit():
                raise MeasureError(f"VCD: unreadable $var '{' '.join(fields)}'")
            width, code, name = int(fields[1]), fields[2], fields[3]
            low = 0
            if len(fields) == 5:
                bounds = re.fullmatch(r"\[(\d+)(?::(\d+))?\]", fields[4])
                if not bounds:
                    raise MeasureError(f"VCD: unreadable range '{fields[4]}' of {name}")
                high = int(bounds.group(1))
                low = int(bounds.group(2)) if bounds.group(2) is not None else high
                if high - low + 1 != width:
                    raise MeasureError(f"VCD: range {fields[4]} of {name} is not {width} bits wide")
            variables.setdefault(code, []).append((name, width, low))
    if unit is None:
        raise MeasureError("VCD: no $timescale")
    if not variables:
        raise MeasureError(f"VCD: no variables in scope {scope}")

    # Value changes
    values = {code: None for code in variables}
    since = {}
    toggles = {code: [0] * variables[code][0][1] for code in variables}
    high = {code: [0] * variables[code][0][1] for code in variables}
    now = first = None

    def change(code, value):
        width = variables[code][0][1]
        if len(value) > width:
            raise MeasureError(f"VCD: value {value} wider than its {width} bits")
        value = value.rjust(width, "x" if value[0] in "xz" else "0")
        old = values[code]
        if old is not None:
            for bit, (before, after) in enumerate(zip(old, value)):
                if before == "1":
                    high[code][bit] += now - since[code]
                if before != after and before in "01" and after in "01":
                    toggles[code][bit] += 1
        values[code] = value
        since[code] = now

    while index < len(tokens):
        token = tokens[index]
        index += 1
        if token.startswith("#"):
            if not token[1:].isdigit():
                raise MeasureError(f"VCD: unreadable time stamp '{token}'")
            stamp = int(token[1:])
            if now is not None and stamp < now:
                raise MeasureError("VCD: time runs backwards")
            now = stamp
            first = stamp if first is None else first
        elif token in ("$dumpvars", "$dumpall", "$dumpon", "$dumpoff", "$end"):
            continue
        elif token == "$comment":
            index = _header_field(tokens, index - 1, token)[1]
        elif token[0] in "bB":
            if index >= len(tokens) or not re.fullmatch(r"[01xzXZ]+", token[1:]):
                raise MeasureError(f"VCD: unreadable vector change '{token}'")
            code = tokens[index]
            index += 1
            if code in variables:
                change(code, token[1:].lower())
        elif token[0] in "01xzXZ":
            if len(token) < 2:
                raise MeasureError(f"VCD: scalar change '{token}' has no identifier")
            if token[1:] in variables:
                change(token[1:], token[0].lower())
        else:
            raise MeasureError(f"VCD: unreadable value change '{token}'")
    if now is None or now == first:
        raise MeasureError("VCD: the dump spans no time")

    bits = {}
    for code, names in variables.items():
        width = names[0][1]
        for bit in range(width):
            spent = high[code][bit]
            if values[code] is not None and values[code][bit] == "1":
                spent += now - since[code]
            for name, _, low in names:
                bits[(name, low + width - 1 - bit)] = (toggles[code][bit], spent * unit)
    return bits, (now - first) * unit


OUTPUT_PINS = {"Q", "Q_N", "X", "Y", "SUM", "COUT", "HI", "LO", "GCLK"}


def netlist_drivers(verilog):
    """The instance pin that drives each net of a flat gate-level netlist."""
    drivers = {}
    for instance, connections in re.findall(r"^\s*sky130_\w+\s+(\S+)\s*\((.*?)\);", verilog, re.M | re.S):
        for pin, net in re.findall(r"\.(\w+)\(\s*(\\\S+|[^()\s]*)\s*\)", connections):
            if pin in OUTPUT_PINS and net:
                net = net.removeprefix("\\")
                if net in drivers:
                    raise MeasureError(f"net {net} has two drivers")
                drivers[net] = instance.removeprefix("\\") + "/" + pin
    if not drivers:
        raise MeasureError("no cell outputs in the netlist")
    return drivers


def _vcd_bit(net, widths):
    """The (variable, bit) of the VCD that a net of the synthesised netlist carries, or None.

    A plain name is a one-bit variable and name[i] bit i of a vector. Yosys
    flattens an unpacked array of n words of w bits into one vector with word
    0 at the top, so name[i] is then bit i % w of word n - 1 - i // w.
    """
    match = re.fullmatch(r"(\w+)(?:\[(\d+)\])?", net)
    if not match:
        return None
    name, index = match.group(1), match.group(2)
    if index is None:
        return (name, 0) if widths.get(name) == 1 else None
    index = int(index)
    if name in widths:
        return (name, index) if index < widths[name] else None
    count = 0
    while f"{name}[{count}]" in widths:
        count += 1
    if count == 0 or len({widths[f"{name}[{word}]"] for word in range(count)}) != 1:
        return None
    width = widths[f"{name}[0]"]
    if index >= count * width:
        return None
    return (f"{name}[{count - 1 - index // width}]", index % width)


def register_activity(drivers, bits, duration, period):
    """Activity per clock period and duty of every driven net that the VCD holds.

    Returns (pin, activity, duty) rows, sorted by pin.
    """
    if duration <= 0 or period <= 0:
        raise MeasureError("activity needs a positive duration and clock period")
    widths = {}
    for name, bit in bits:
        widths[name] = max(widths.get(name, 0), bit + 1)
    rows = []
    for net, pin in drivers.items():
        found = _vcd_bit(net, widths)
        if found is None or found not in bits:
            continue
        toggles, spent = bits[found]
        rows.append((pin, toggles * period / duration, spent / duration))
    return sorted(rows)


def activity_script(rows):
    """flow/sta.tcl's annotate calls for (pin, activity, duty) rows, brackets escaped."""
    if not rows:
        raise MeasureError("no register of the netlist is in the VCD")
    lines = []
    for pin, activity, duty in rows:
        if not 0 <= duty <= 1 or activity < 0:
            raise MeasureError(f"{pin}: activity {activity} and duty {duty} cannot be right")
        escaped = pin.replace("[", "\\[").replace("]", "\\]")
        lines.append(f"annotate {{{escaped}}} {activity:.6g} {duty:.6g}")
    return "\n".join(lines) + "\n"
