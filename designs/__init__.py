"""The cells of this release."""

from designs import primitives, rrg

CELLS = {**primitives.CELLS, **rrg.CELLS}

__all__ = ["CELLS"]
