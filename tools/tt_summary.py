#!/usr/bin/env python3
"""Row lines of a `make tt` run, with rows not built yet told apart from failures."""

import pathlib
import re
import sys

ROW = re.compile(r"^row (\S+), (met|missed|not measured|measured)\b(.*)$")


def pending_rows(path):
    rows = {}
    for line in pathlib.Path(path).read_text().splitlines():
        words = line.split(None, 1)
        if len(words) == 2 and words[0].startswith("hogbit:spec:"):
            rows[words[0].split(":", 2)[2]] = words[1].strip()
    return rows


def summarise(logs, pending):
    """Lines to print and the number of failures, from {bench: (exit code, log text)}."""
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
            else:
                lines.append(f"{bench}: {name} {state}{rest}")
                failures += state == "missed" and name not in pending
        if code != 0 and all(row.group(2) in ("met", "measured") for row in rows):
            lines.append(f"{bench}: signoff sim exited {code}")
            failures += 1
    return lines, failures


def main(folder, pending_path):
    logs = {}
    for log in sorted(pathlib.Path(folder).glob("*.log")):
        code = int(log.with_suffix(".rc").read_text())
        logs[log.stem] = (code, log.read_text())
    if not logs:
        print(f"no bench logs in {folder}", file=sys.stderr)
        return 1
    lines, failures = summarise(logs, pending_rows(pending_path))
    print("\n".join(lines))
    print(f"{len(logs)} benches at tt, {failures} failed")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:3]))
