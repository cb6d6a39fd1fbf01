"""The cells of this release."""

from designs import deadtime, edges, primitives, rrg

CELLS = {**primitives.CELLS, **rrg.CELLS, **deadtime.CELLS, **edges.CELLS}

__all__ = ["CELLS"]
