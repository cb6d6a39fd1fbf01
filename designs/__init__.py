"""The cells of this release."""

from designs.primitives import CELLS

__all__ = ["CELLS"]
