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
