"""Parallel fingers of a netlist merged into one instance each, for simulation."""

from __future__ import annotations

import re
from dataclasses import dataclass

from louver import LouverError

FET = re.compile(r"^sky130_fd_pr__[np]fet_", re.I)
MULTIPLIERS = ("m", "mult")


@dataclass
class Merged:
    text: str
    fingers: int
    instances: int
    shorted: int


def merge_fingers(text: str) -> Merged:
    """Every group of transistor instances in one .subckt that share all four nodes, the model
    and every parameter becomes one instance with m and mult set to the group's size. The
    models scale mismatch by 1/sqrt(mult), so a merged group draws as its fingers would
    together. A transistor whose four nodes are one net carries nothing and is left out."""
    lines = joined(text)
    out, scope, order = [], {}, []
    fingers = instances = shorted = 0

    def flush() -> None:
        nonlocal instances
        for key in order:
            name, count = scope[key]
            extra = [f"m={count}", f"mult={count}"] if count > 1 else []
            out.append(" ".join([name, *key, *extra]))
            instances += 1
        scope.clear()
        order.clear()

    for number, line in lines:
        words = line.split()
        head = words[0].lower() if words else ""
        if head in (".subckt", ".ends", ".end"):
            flush()
            out.append(line)
            continue
        if not head.startswith("x") or not any(FET.match(word) for word in words):
            out.append(line)
            continue
        if len(words) < 6 or not FET.match(words[5]) or any("=" in word for word in words[1:5]):
            raise LouverError(f"netlist line {number}: a transistor that is not X D G S B MODEL "
                              f"PARAMS ({line[:60]})")
        fingers += 1
        if len(set(words[1:5])) == 1:
            shorted += 1
            continue
        if any(word.split("=")[0].lower() in MULTIPLIERS for word in words[6:]):
            out.append(line)
            instances += 1
            continue
        key = tuple(words[1:])
        if key in scope:
            scope[key][1] += 1
        else:
            scope[key] = [words[0], 1]
            order.append(key)
    flush()
    return Merged("\n".join(out) + "\n", fingers, instances, shorted)


def subckt_ports(text: str, cell: str) -> list[str] | None:
    """The ports on the .subckt line of `cell`, continuations joined and parameters left
    out, or None where the text does not define `cell`."""
    for _, line in joined(text):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return [word for word in words[2:] if "=" not in word]
    return None


def joined(text: str) -> list[tuple[int, str]]:
    """(first line number, line) with every '+' continuation joined on."""
    lines: list[tuple[int, str]] = []
    for number, line in enumerate(text.splitlines(), start=1):
        if line.startswith("+"):
            if not lines or lines[-1][1].lstrip().startswith("*"):
                raise LouverError(f"netlist line {number}: a continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines
