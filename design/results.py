"""Results table of the main job, from the logs of its signoff sim runs.

Usage: python3 -m design.results PENDING LOG [LOG ...]
Each LOG is the output of `signoff sim CONFIG BENCH --corner tt`, named
BENCH.log. A bench that printed no figures fails the job; a missed row does
not, and the table says whether signoff/pending (PENDING) holds it.
"""

import re
import sys
from pathlib import Path

ROW = re.compile(r"^row (?P<name>\w+), (?P<state>met|missed)\b[^:]*: (?P<figure>.*)$")


class ResultsError(Exception):
    pass


def read_log(path):
    """The bench's figures line and its rows as (name, state, figure)."""
    path = Path(path)
    if not path.exists():
        raise ResultsError(f"{path} is missing")
    bench = path.stem
    figures = None
    rows = []
    for line in path.read_text().splitlines():
        if line.startswith(f"{bench} ") and ": " in line and "=" in line:
            figures = line.split(": ", 1)[1]
        elif line.startswith("row "):
            match = ROW.match(line)
            if not match:
                raise ResultsError(f"{path}: unreadable row line: {line}")
            rows.append((match["name"], match["state"], match["figure"]))
    if figures is None:
        raise ResultsError(f"{bench} printed no figures, so it did not run (see {path})")
    return figures, rows


def pending_rows(path):
    names = set()
    for line in Path(path).read_text().splitlines():
        key = line.split(maxsplit=1)[0] if line.strip() else ""
        if key.count(":") == 2:
            names.add(key.rsplit(":", 1)[1])
    return names


def table(logs, pending):
    lines = ["| row | figure at tt | state |", "|---|---|---|"]
    missed = []
    for log in logs:
        _, rows = read_log(log)
        for name, state, figure in rows:
            if state == "missed":
                where = "in signoff/pending" if name in pending else "NOT in signoff/pending"
                state = f"missed, {where}"
                missed.append(name)
            lines.append(f"| {name} | {figure} | {state} |")
    return lines, missed


def main(argv):
    if len(argv) < 2:
        print(__doc__.split("\n\n")[0], file=sys.stderr)
        return 2
    try:
        lines, missed = table(argv[1:], pending_rows(argv[0]))
    except (ResultsError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    if missed:
        print(f"\n{len(missed)} row(s) missed at tt: {', '.join(missed)}.")
        print("A missed row stands in signoff/pending until it is met; only SIGNOFF PASS from signoff run is a sign-off.")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
