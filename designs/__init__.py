"""The cells of this release."""

from designs import edges, primitives, rrg

CELLS = {**primitives.CELLS, **rrg.CELLS, **edges.CELLS}

__all__ = ["CELLS"]
