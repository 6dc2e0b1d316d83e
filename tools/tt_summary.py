#!/usr/bin/env python3
"""Row lines of a `make tt` run, with rows not built yet told apart from failures."""

import pathlib
import re
import sys

from results_table import load_rows

ROW = re.compile(r"^row (\S+), (met|missed|not measured|measured)\b(.*)$")


def pending_rows(path):
    """Rows of the pending list by name: signoff's hogbit:spec:ROW keys and the project's own ROW keys."""
    rows = {}
    for line in pathlib.Path(path).read_text().splitlines():
        words = line.split(None, 1)
        if len(words) != 2:
            continue
        if words[0].startswith("hogbit:spec:"):
            rows[words[0].split(":", 2)[2]] = words[1].strip()
        elif ":" not in words[0]:
            rows[words[0]] = words[1].strip()
    return rows


def stretch_rows(config):
    """Names of the stretch rows of a configuration and the file it includes."""
    return {name for name, spec in load_rows(config).items() if spec.get("stretch")}


def summarise(logs, pending, stretch=frozenset()):
    """Lines to print and the number of failures, from {bench: (exit code, log text)}.

    A missed stretch row, or a row on the pending list, is printed but is no failure.
    """
    lines, failures = [], 0
    for bench, (code, text) in logs.items():
        rows = [ROW.match(line) for line in text.splitlines()]
        rows = [row for row in rows if row]
        if not rows:
            lines.append(f"{bench}: bench failed (exit {code}, no row printed)")
            failures += 1
            continue
        for row in rows:
            name, state, rest = row.groups()
            if state == "not measured" and name in pending:
                lines.append(f"{bench}: {name} not measured yet ({pending[name]})")
            elif state == "not measured":
                lines.append(f"{bench}: {name} FAILED, not measured{rest}")
                failures += 1
            elif state == "missed" and name in stretch:
                lines.append(f"{bench}: {name} missed, a stretch row that gates nothing{rest}")
            elif state == "missed" and name in pending:
                lines.append(f"{bench}: {name} missed, pending ({pending[name]}){rest}")
            else:
                lines.append(f"{bench}: {name} {state}{rest}")
                failures += state == "missed"
        if code != 0 and all(row.group(2) in ("met", "measured") for row in rows):
            lines.append(f"{bench}: signoff sim exited {code}")
            failures += 1
    return lines, failures


def main(folder, pending_path, config):
    logs = {}
    for log in sorted(pathlib.Path(folder).glob("*.log")):
        code = int(log.with_suffix(".rc").read_text())
        logs[log.stem] = (code, log.read_text())
    if not logs:
        print(f"no bench logs in {folder}", file=sys.stderr)
        return 1
    lines, failures = summarise(logs, pending_rows(pending_path), stretch_rows(config))
    print("\n".join(lines))
    print(f"{len(logs)} benches at tt, {failures} failed")
    return 1 if failures else 0


if __name__ == "__main__":
    if len(sys.argv) != 4:
        print("usage: tt_summary.py FOLDER PENDING CONFIG", file=sys.stderr)
        sys.exit(2)
    sys.exit(main(*sys.argv[1:4]))
