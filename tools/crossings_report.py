#!/usr/bin/env python3
"""Write doc/crossings.rst from the logs of `make crossings`.

Usage: crossings_report.py OUTPUT LABEL:FOLDER [LABEL:FOLDER ...]
"""

import pathlib
import re
import sys

ROW = re.compile(r"^row (\S+), (met|missed|not measured|measured)(?: on the (\w+))?: (.*?)"
                 r"(?: \((at (?:most|least) [^)]*|no limit)\))?(?: at (.*))?$")
CORNERS = pathlib.Path(__file__).resolve().parent.parent / "benches" / "crossings.toml"

INTRO = """\
Range crossings
===============

The signed-off corners pair slow transistors with low supply and fast
transistors with high supply. Each block's shortest bench was also run once
at the crossings that the supply and temperature ranges allow, with slow or
fast transistors against the opposite passives, and with the typical process
at both ends of temperature and supply. These runs are not part of CI.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Passives
{corners}

Each bench ran as ``signoff sim benches/crossings.toml BENCH --corner
CORNER`` (``make -j5 crossings``), with the benches settle (bootstrap_switch),
stress (bootstrap_switch and plate_driver), dac (cdac_array, plate_driver and
top_reset), comparator and noise (preamp and strongarm). Every row of
signoff/hogbit.toml that the bench prints is judged at the crossing with its
own limit. This file is written by ``tools/crossings_report.py`` from the run
logs; edit the script, not the tables. Every figure below comes from the
schematic of each block, with the CDAC extracted from its layout in the
second run. A sample figure is the worst of the five fixed-seed mismatch
samples that the comparator's own rows carry.

The first build ran the crossings before the repairs of the corners. Its
StrongARM input pair reached 0.13 to 0.16 V above vdd at 85 C with the
typical process at both supply ends and with the fast process at 1.62 V.
The latch was mended (see the design notes, "Latch pair drain-source above
the limit" and "Latch devices above the limit"), and those three cases stay
in signoff/hogbit.toml as the rows latch_device_voltage_hot_typical,
latch_device_voltage_fast_low_supply and their comparator_device_voltage
twins. A second run, after those repairs, missed one case: at ff, -40 C and
1.98 V with high passives, the StrongARM output reset PMOS was 0.3 mV over
vdd + 0.1 V gate to drain in one mismatch sample, which gate capacitors on
the StrongARM outputs mended (design notes, "Output reset PMOS at the fast
cold crossing"). The table below is the run after the plate drivers were
balanced (design notes, "Top plate kicked above vdd at the second trial")
and the comparator's searches were shortened, with every block as it is
now: every row holds at every crossing. The comparator and noise benches
ran just before the plate-driver change, which neither bench contains. The
logs of the earlier runs are not kept.
"""


def corners():
    text = CORNERS.read_text()
    blocks = text.split("[[corner]]")[1:]
    rows = []
    for block in blocks:
        values = dict(re.findall(r'^(\w+) = "?([^"\n]*)"?$', block, re.M))
        rows.append((values["name"], values["process"], values["vdd"] + " V",
                     values["temp"] + " C", values.get("res", "typical")))
    return rows


def read_rows(folder):
    """{(bench, row): (limit, {corner: cell text})} from one folder of logs."""
    found = {}
    logs = sorted(pathlib.Path(folder).glob("*.log"))
    if not logs:
        raise SystemExit(f"no logs in {folder}")
    for log in logs:
        bench, corner = log.stem.split(".", 1)
        lines = [line for line in log.read_text().splitlines() if line.startswith("row ")]
        if not lines:
            found.setdefault((bench, "(none)"), ("", {}))[1][corner] = "**bench failed**"
        for line in lines:
            match = ROW.match(line)
            if not match:
                raise SystemExit(f"{log}: can't read '{line}'")
            name, state, _, figure, limit, where = match.groups()
            where = where or ""
            # Rows with their own supply or temperature belong to the signed-off corners
            if "temp=" in where or "vdd=" in where:
                continue
            figure = figure.split(" ")[0]
            value = float(figure)
            cell = f"{value:.3g}"
            if "sample" in where:
                cell += " (worst sample)"
            if state in ("missed", "not measured"):
                cell = f"**{cell if state == 'missed' else 'not measured'}, missed**"
            found.setdefault((bench, name), (limit or "no limit", {}))[1][corner] = cell
    return found


def table(rows, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {widths}", ""]
    for row in rows:
        lines.append("   * - " + row[0])
        lines.extend("     - " + cell for cell in row[1:])
    return "\n".join(lines)


def main(output, runs):
    corner_lines = []
    for row in corners():
        corner_lines.append("   * - " + row[0])
        corner_lines.extend("     - " + cell for cell in row[1:])
    parts = [INTRO.format(corners="\n".join(corner_lines))]
    names = [corner[0] for corner in corners()]
    for run in runs:
        label, folder = run.split(":", 1)
        heading = label.strip()
        parts.append(heading + "\n" + "-" * len(heading) + "\n")
        found = read_rows(folder)
        header = ["Bench", "Row", "Limit"] + [name.replace("_", " ") for name in names]
        body = [[bench, row, limit] + [cells.get(name, "") for name in names]
                for (bench, row), (limit, cells) in found.items()]
        parts.append(table([header] + body, "8 16 10" + " 9" * len(names)) + "\n")
    pathlib.Path(output).write_text("\n".join(parts))


if __name__ == "__main__":
    if len(sys.argv) < 3:
        raise SystemExit(__doc__)
    main(sys.argv[1], sys.argv[2:])
