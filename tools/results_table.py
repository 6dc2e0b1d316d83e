#!/usr/bin/env python3
"""Markdown table of a signoff run's rows at every corner, for the README.

Usage: results_table.py signoff/hogbit.toml build/signoff/hogbit/spec/values.csv
"""

import csv
import math
import pathlib
import re
import sys
import tomllib


def load_rows(config):
    """Rows of a configuration and its includes, in order: name -> spec table."""
    path = pathlib.Path(config)
    data = tomllib.loads(path.read_text())
    rows = {}
    if "include" in data:
        rows.update(load_rows(data["include"]))
    for spec in data.get("spec", []):
        rows[spec["name"]] = spec
    return rows


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    text = " and ".join(parts) or "none"
    return f"{text} {spec.get('unit', '')}".strip()


def margin(spec, value):
    """Distance to the nearer bound, positive when the row holds."""
    distances = []
    if "min" in spec:
        distances.append(value - spec["min"])
    if "max" in spec:
        distances.append(spec["max"] - value)
    return min(distances) if distances else math.nan


def worst(spec, values):
    """The value nearest its bound (a stretch row with no bound: the largest)."""
    if "min" in spec or "max" in spec:
        return min(values, key=lambda value: margin(spec, value))
    return max(values)


def read_values(path):
    values = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            row, where = record["row"], record["where"]
            corner = re.match(r"\w+", where)
            if not corner:
                raise SystemExit(f"{path}: {row} has no corner in '{where}'")
            corner = corner.group(0)
            try:
                value = float(record["value"])
            except ValueError:
                raise SystemExit(f"{path}: {row} at {where} is not a number: {record['value']}")
            values.setdefault(row, {}).setdefault(corner, []).append(value)
            values[row].setdefault("_views", set()).add(record.get("netlist", ""))
    if not values:
        raise SystemExit(f"{path}: no values")
    return values


def table(config, values_path, corners=("tt", "ss_cold", "ss_hot", "ff_hot")):
    rows = load_rows(config)
    values = read_values(values_path)
    lines = ["| Row | Bench | Limit | " + " | ".join(corners) + " | Least margin | Samples |",
             "|---|---|---|" + "---|" * len(corners) + "---|---|"]
    for name, spec in rows.items():
        if name not in values:
            continue
        found = values[name]
        cells, margins = [], []
        for corner in corners:
            if corner not in found:
                cells.append("")
                continue
            value = worst(spec, found[corner])
            cells.append(f"{value:.4g}")
            margins.append(margin(spec, value))
        counts = [len(found[corner]) for corner in corners if corner in found]
        if not counts:
            raise SystemExit(f"{values_path}: {name} has no value at {', '.join(corners)}")
        samples = max(counts)
        least = min(margins) if margins and not any(math.isnan(m) for m in margins) else math.nan
        least_text = "" if math.isnan(least) else f"{least:.3g}"
        if spec.get("stretch"):
            least_text += " (stretch)"
        bench = spec["figure"].split(".")[0]
        lines.append(f"| {name} | {bench} | {limit_text(spec)} | " + " | ".join(cells)
                     + f" | {least_text} | {samples if samples > 1 else ''} |")
    return "\n".join(lines)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    print(table(sys.argv[1], sys.argv[2]))
