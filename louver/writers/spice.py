"""The subcircuit of one cell."""

from __future__ import annotations

from pathlib import Path

from louver.geometry import Drawing


def number(value: float) -> str:
    """Every digit of a size, where :g would round 1000.005 to 1000."""
    text = repr(float(value))
    return text[:-2] if text.endswith(".0") else text


def subcircuit(drawing: Drawing) -> str:
    lines = [f".subckt {drawing.name} {' '.join(drawing.ports)}"]
    for element in drawing.elements:
        params = " ".join(f"{key}={number(value)}" for key, value in element.params)
        lines.append(f"X{element.name} {' '.join(element.nets)} {element.model} {params}".rstrip())
    lines.append(f".ends {drawing.name}")
    return "\n".join(lines) + "\n"


def write(drawing: Drawing, path: Path) -> None:
    """The cell's subcircuit after those of its children, so that the file stands alone."""
    text = "".join(subcircuit(child) for child in drawing.children()) + subcircuit(drawing)
    path.write_text(f"* {drawing.name}, written by louver\n" + text)
