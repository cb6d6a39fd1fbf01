"""Decide whether a failing `make prelayout` may stand: only when signoff ran to its end and
every row it did not meet is pending and was not measured, because its bench prints no figure
for it yet. A row that a bench measures and misses on the schematic fails, pending or not."""

from __future__ import annotations

import re
import sys
from pathlib import Path

ROW = re.compile(r"^row (\S+), (met|missed|not measured)\b")
RUN = re.compile(r"^\S+ \S+: the command of bench \S+ exited with \d+: (.*)$")
END = "Not a sign-off"

# What the step bench prints when the design gives it no figure, as against a crash
FINDINGS = ("has no final duty", "no level holds a duty", "no level measures a duty")


def pending_rows(text: str) -> set[str]:
    return {line.split()[0] for line in text.splitlines()
            if line.strip() and not line.startswith("#")}


def unexplained(output: str, pending: str, runs: int = 1) -> list[str]:
    """Rows that missed, or were not measured with no pending row to carry them, or the
    reason the output of `runs` signoff runs cannot be judged."""
    lines = [line for line in output.splitlines()
             if line.strip() and not line.startswith(("make:", "make["))]
    ends = sum(line.startswith(END) for line in lines)
    if not lines or not lines[-1].startswith(END) or ends != runs:
        return ["signoff did not run to its end"]
    rows = [ROW.match(line) for line in lines if line.startswith("row ")]
    if not rows or not all(rows):
        return ["a row line could not be read"]
    crashes = [match.group(1) for match in map(RUN.match, lines)
               if match and not any(finding in match.group(1) for finding in FINDINGS)]
    if crashes:
        return [f"a bench failed: {crash}" for crash in crashes]
    listed = pending_rows(pending)
    return [match.group(0) for match in rows
            if match.group(2) == "missed"
            or (match.group(2) == "not measured"
                and f"controller:spec:{match.group(1)}" not in listed)]


def main(argv: list[str]) -> int:
    if len(argv) != 3 or not argv[2].isdigit():
        print("usage: tools/prelayout.py OUTPUT PENDING RUNS", file=sys.stderr)
        return 2
    try:
        output, pending = (Path(name).read_text() for name in argv[:2])
    except OSError as error:
        print(f"prelayout: {error}", file=sys.stderr)
        return 1
    problems = unexplained(output, pending, int(argv[2]))
    for problem in problems:
        print(f"prelayout: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
